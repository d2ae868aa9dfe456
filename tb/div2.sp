div2 bench
.include ../cells/dublo_div2.spice
.include ../cells/dublo_buffer.spice

.param fin=2.44e9
.csparam fin={fin}

* SUPPLY
vvddb vddb_src 0 {vddb}
rvddb vddb_src vddb 1

* CLOCK FROM THE TANK BUFFERS
vinp inp_src 0 pulse(0 {vddb} 0 30p 30p {0.5/fin-30p} {1/fin})
vinn inn_src 0 pulse({vddb} 0 0 30p 30p {0.5/fin-30p} {1/fin})
rinp inp_src inp 200
rinn inn_src inn 200

xdut inp inn qp qn vddb 0 dublo_div2

* OUTPUT LOADS
* As in the macro: the CML-to-CMOS converter on QP, its MIM dummy on QN, and the route estimates.
xconv qp q2 vddb 0 dublo_buffer
xdummy qn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
cqp qp 0 2f
cqn qn 0 2f

* Tilt the operating point to start the loop. The symmetric divider would otherwise sit at its metastable point.
.ic v(qn)={vddb-0.5}

.control
let cycles = 20
let skip = 6
let last = skip+cycles
let tstop = 2*(last+4)/fin
tran 2p $&tstop 0 2p

* DIVISION AT FIN
let qdiff = v(qp)-v(qn)
let tstart_s = -1
let tend_s = -1
meas tran tstart_s when qdiff=0 rise=$&skip
meas tran tend_s when qdiff=0 rise=$&last
if tend_s > 0
  let ratio = fin*(tend_s-tstart_s)/cycles
  let fout_ghz = cycles/(tend_s-tstart_s)/1e9
  print ratio fout_ghz
  let qp_max = -1
  let qp_min = -1
  let supply_a = 1
  meas tran qp_max max v(qp) from=$&tstart_s to=$&tend_s
  meas tran qp_min min v(qp) from=$&tstart_s to=$&tend_s
  meas tran supply_a avg i(vvddb) from=$&tstart_s to=$&tend_s
  let swing_v = qp_max-qp_min
  let current_ma = -1e3*supply_a
  print swing_v current_ma
end

* INPUT CAPACITANCE
* Charge drawn through INP over one high half-cycle, divided by the clock swing.
let qstart = 2*skip/fin
let qend = qstart+0.5/fin
let charge_c = 1
meas tran charge_c integ i(vinp) from=$&qstart to=$&qend
if charge_c < 0
  let cin_ff = -1e15*charge_c/v(vddb)[0]
  print cin_ff
end

* DIVISION AT 3 GHZ
alterparam fin=3e9
reset
let tstop = 2*(last+4)/fin
tran 2p $&tstop 0 2p
let qdiff = v(qp)-v(qn)
let tstart_3g_s = -1
let tend_3g_s = -1
meas tran tstart_3g_s when qdiff=0 rise=$&skip
meas tran tend_3g_s when qdiff=0 rise=$&last
if tend_3g_s > 0
  let ratio_3g = fin*(tend_3g_s-tstart_3g_s)/cycles
  print ratio_3g
end
.endc
.end
