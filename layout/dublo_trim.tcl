# SIZES
set INV_PW    0.84     ;# gate inverters, pfet width (um)
set INV_NW    0.42     ;# gate inverters and bias nfet, nfet width (um)
set INV_L     0.15
set KEEP_W    0.84     ;# gate keeper XK1
set KEEP_L    0.5
set BIAS_W    1.0      ;# off-state bias pfet XP3
set BIAS_L    0.35
set RES_L     20       ;# divider leg length (um)
set RES_LEGS  {4 1}    ;# legs of XRL1 and XRL2
set PITCH     7.2      ;# driver pitch (um)
set XB        1.4      ;# second inverter, from the first (um)
set XC        2.85     ;# gate keeper
set XD        4.3      ;# bias inverter
set DY        1.55     ;# pfet row above the nfet row (um)
set YM        0.68     ;# wires between the rows
set YS       -1.2      ;# substrate taps and VSS track
set YVDDB     2.85     ;# n-well taps and VDDB track
set YVDDC     3.75     ;# VDDC track
set YLOW     -0.155    ;# LOW track, through the bias nfet's source
set YDIV     -4.7      ;# divider, middle leg
set X0        3.0      ;# first driver

set OUT build/layout
file mkdir $OUT

# HELPERS
source layout/draw.tcl
cellname rename (UNNAMED) dublo_trim

# A generated transistor with its pins: the right contact strip's centre (the left one mirrors
# it), the diffusion's bottom and top, and the gate pad's centre. Gate pads have no metal, so
# the strips' metal 1 can pass over them.
proc fet {gen args} {
    set def [lindex [mkdef $gen {*}$args viagate 0 guard 0] 0]
    lassign [measure $def ndiffc,pdiffc] - - cx2 -
    lassign [measure $def ndiff,pdiff] - d0 - d1
    lassign [measure $def polycont] - p0 - p1
    return [dict create def $def sx [expr {$cx2 - 0.085}] d0 $d0 d1 $d1 pad [expr {($p0 + $p1) / 2.0}]]
}
proc strip {f side x y1 y2} {
    set xs [expr {$x + $side * [dict get $f sx]}]
    rect m1 [expr {$xs - 0.115}] $y1 [expr {$xs + 0.115}] $y2
}
proc mcon {x y} {
    cbox li $x $y 0.33 0.17
    cbox mcon $x $y 0.17 0.17
    cbox m1 $x $y 0.29 0.23
}
proc tap {type x1 y1 x2 y2} {
    rect [expr {$type eq "n" ? "nsd" : "psd"}] $x1 $y1 $x2 $y2
    foreach {layer d} [list li 0.05 m1 0.1 ${type}sc 0.215 mcon 0.215] {
        rect $layer [expr {$x1 + $d}] [expr {$y1 + $d}] [expr {$x2 - $d}] [expr {$y2 - $d}]
    }
}

# DEVICES
# Pfets have their gate pad below, nfets above, so each inverter's gates meet on local
# interconnect in the gap between the rows and the contact strips leave outwards to the rails.
set PF [fet sky130_fd_pr__pfet_01v8 w $INV_PW l $INV_L topc 0 botc 1]
set NF [fet sky130_fd_pr__nfet_01v8 w $INV_NW l $INV_L topc 1 botc 0]
set KF [fet sky130_fd_pr__nfet_01v8_lvt w $KEEP_W l $KEEP_L topc 1 botc 0]
set BF [fet sky130_fd_pr__pfet_01v8_lvt w $BIAS_W l $BIAS_L topc 0 botc 1]

# Inverter at x: gates joined on li with the input contact on the left at YM, drains joined on
# metal 1. Returns the drain wire's right edge.
proc inverter {p n x} {
    global DY YM
    place [dict get $p def] "" $x $DY
    place [dict get $n def] "" $x 0
    rect li [expr {$x - 0.085}] [dict get $n pad] [expr {$x + 0.085}] [expr {$DY + [dict get $p pad]}]
    # the input stub reaches up to the pfet's pad, leaving no li notch under it
    rect li [expr {$x - 0.715}] [expr {$YM - 0.085}] $x [expr {$DY + [dict get $p pad] - 0.085}]
    mcon [expr {$x - 0.55}] $YM
    set xl [expr {$x + min([dict get $p sx], [dict get $n sx]) - 0.115}]
    set xr [expr {$x + max([dict get $p sx], [dict get $n sx]) + 0.115}]
    rect m1 $xl [dict get $n d1] $xr [expr {$DY + [dict get $p d0]}]
    return $xr
}

# DRIVER
# Bit k: two inverters on VDDB for the switch gate G, the gate keeper pulling G to VSS while VDDC
# is up, and the bias inverter driving S. The bias pfet XP3 has an n-well of its own, apart from
# the gate inverters' VDDB well.
proc driver {k x} {
    global PF NF KF BF XB XC XD DY YM YS YVDDB YVDDC YLOW YTOP YBOT
    set xb [expr {$x + $XB}]; set xc [expr {$x + $XC}]; set xd [expr {$x + $XD}]

    # TRIM in, TRIMB between the inverters, GATE out
    set r1 [inverter $PF $NF $x]
    set r2 [inverter $PF $NF $xb]
    rect m1 [expr {$x - 1.06}] [expr {$YM - 0.115}] [expr {$x - 0.405}] [expr {$YM + 0.115}]
    rect m1 [expr {$r1 - 0.23}] [expr {$YM - 0.115}] [expr {$xb - 0.405}] [expr {$YM + 0.115}]
    rect m1 [expr {$r2 - 0.23}] [expr {$YM - 0.115}] [expr {$xd - 0.405}] [expr {$YM + 0.115}]

    # gate keeper: drain up to GATE, gate up to the VDDC track
    place [dict get $KF def] "" $xc 0
    strip $KF 1 $xc [dict get $KF d1] $YM
    rect li [expr {$xc - 0.085}] [dict get $KF pad] [expr {$xc + 0.085}] $YVDDC
    cbox li $xc $YVDDC 0.33 0.33
    cbox mcon $xc $YVDDC 0.17 0.17
    via 1 $xc $YVDDC

    # bias inverter, BIAS out to the right
    set r3 [inverter $BF $NF $xd]
    rect m1 [expr {$r3 - 0.23}] [expr {$YM - 0.115}] [expr {$xd + 0.91}] [expr {$YM + 0.115}]

    # sources: VSS taps below, LOW track, VDDB taps above
    foreach xs [list $x $xb] {
        strip $NF -1 $xs $YS [dict get $NF d1]
        strip $PF -1 $xs [expr {$DY + [dict get $PF d0]}] $YVDDB
    }
    strip $KF -1 $xc $YS [dict get $KF d1]
    via 1 [expr {$xd - [dict get $NF sx]}] $YLOW

    # n-wells and their taps
    set wtop [expr {$YVDDB + 0.5}]
    rect nwell [expr {$x - 0.745}] [expr {$DY - 0.74}] [expr {$xb + 0.745}] $wtop
    tap n [expr {$x - 0.35}] [expr {$YVDDB - 0.3}] [expr {$xb + 0.35}] [expr {$YVDDB + 0.3}]
    foreach xv [list $x $xb] {via 1 $xv $YVDDB}
    rect nwell [expr {$xd - 0.845}] [expr {$DY - 0.82}] [expr {$xd + 0.845}] $wtop
    tap n [expr {$xd - 0.45}] [expr {$YVDDB - 0.3}] [expr {$xd + 0.45}] [expr {$YVDDB + 0.3}]
    # XP3 source and n-well on VDDC
    set xs [expr {$xd - [dict get $BF sx]}]
    strip $BF -1 $xd [expr {$DY + [dict get $BF d0]}] [expr {$YVDDC + 0.16}]
    via 1 $xs $YVDDC

    # ports: TRIM up, G and S down, on metal 3
    foreach {name xp y1 y2} [list TRIM [expr {$x - 0.9}] $YM $YTOP G [expr {$xb + 0.8}] $YBOT $YM S [expr {$xd + 0.75}] $YBOT $YM] {
        via {1 2} $xp $YM
        rect m3 [expr {$xp - 0.2}] $y1 [expr {$xp + 0.2}] $y2
        lbl $name$k m3 $xp [expr {$name eq "TRIM" ? $YTOP - 0.3 : $YBOT + 0.3}]
    }
}

# CHANNEL DIVIDER
# XRL1 and XRL2 as five equal legs in series, so LOW sits at exactly a fifth of VDDC, heads and
# all. The legs run along x below the drivers: VDDC enters the top leg on the left, LOW is the
# left joint of the two bottom legs and the bottom leg ends on VSS at the right.
lassign $RES_LEGS N1 N2
set NL [expr {$N1 + $N2}]
set RDEF [lindex [mkdef sky130_fd_pr__res_high_po_0p35 l $RES_L nx $NL guard 0] 0]
set XDIV [expr {$RES_L / 2.0 + 3.5}]
set XLOW 0.0                                  ;# LOW, metal 3 up to its track
set XVDDC [expr {$XLOW + 0.9}]                ;# VDDC, metal 3 up to its track
set XVSS [expr {$XDIV + $RES_L / 2.0 + 2.6}]  ;# VSS, metal 1 up to the taps
set YTOP [expr {$YVDDC + 0.85}]
set YBOT [expr {$YDIV - ($NL - 1) / 2.0 * 0.83 - 0.8}]
place $RDEF 90 $XDIV $YDIV
proc leg {i} {expr {$::YDIV + (($::NL - 1) / 2.0 - $i) * 0.83}}
proc head {side} {expr {$::XDIV + $side * ($::RES_L / 2.0 + 1.3)}}
proc head_end {side} {expr {$::XDIV + $side * ($::RES_L / 2.0 + 2.05)}}
for {set i 0} {$i < $NL - 1} {incr i} {
    set side [expr {$i % 2 ? -1 : 1}]
    rect m1 [head $side] [expr {[leg $i] + 0.125}] [head_end $side] [expr {[leg [expr {$i + 1}]] - 0.125}]
}
rect m1 [expr {$XVDDC - 0.16}] [expr {[leg 0] - 0.16}] [head -1] [expr {[leg 0] + 0.16}]
via {1 2} $XVDDC [leg 0]
rect m3 [expr {$XVDDC - 0.2}] [leg 0] [expr {$XVDDC + 0.2}] $YVDDC
via 2 $XVDDC $YVDDC
set ylow [expr {([leg [expr {$N1 - 1}]] + [leg $N1]) / 2.0}]
rect m1 [expr {$XLOW - 0.16}] [expr {$ylow - 0.16}] [head -1] [expr {$ylow + 0.16}]
via {1 2} $XLOW $ylow
rect m3 [expr {$XLOW - 0.2}] $ylow [expr {$XLOW + 0.2}] $YLOW
via 2 $XLOW $YLOW
set ylast [leg [expr {$NL - 1}]]
rect m1 [head 1] [expr {$ylast - 0.16}] [expr {$XVSS + 0.16}] [expr {$ylast + 0.16}]
rect m1 [expr {$XVSS - 0.16}] [expr {$ylast - 0.16}] [expr {$XVSS + 0.16}] $YS

# DRIVERS
for {set k 0} {$k < 5} {incr k} {driver $k [expr {$X0 + $k * $PITCH}]}
set XEND [expr {$X0 + 4 * $PITCH + $XD + 1.3}]

# RAILS AND PORTS
tap p [expr {$XLOW - 0.5}] [expr {$YS - 0.3}] $XEND [expr {$YS + 0.3}]
for {set x $XLOW} {$x < $XEND - 0.3} {set x [expr {$x + 1.2}]} {via 1 $x $YS}
rect m2 [expr {$XLOW - 0.5}] [expr {$YS - 0.25}] $XEND [expr {$YS + 0.25}]
rect m2 [expr {$XLOW - 0.2}] [expr {$YLOW - 0.16}] [expr {$X0 + 4 * $PITCH + $XD}] [expr {$YLOW + 0.16}]
rect m2 [expr {$X0 - 1.0}] [expr {$YVDDB - 0.25}] $XEND [expr {$YVDDB + 0.25}]
rect m2 [expr {$XVDDC - 0.2}] [expr {$YVDDC - 0.25}] $XEND [expr {$YVDDC + 0.25}]
lbl VSS m2 [expr {$XEND - 0.5}] $YS
lbl LOW m2 [expr {$XLOW + 0.5}] $YLOW
lbl VDDB m2 [expr {$XEND - 0.5}] $YVDDB
lbl VDDC m2 [expr {$XEND - 0.5}] $YVDDC
draw_vias

# OUTPUT
select top cell
lassign [box values] bx1 by1 bx2 by2
puts "DUBLO trim: [format %.2f [expr {$bx2 - $bx1}]] x [format %.2f [expr {$by2 - $by1}]] um, divider $N1 + $N2 legs of $RES_L um"
gds write $OUT/dublo_trim.gds
quit -noprompt
