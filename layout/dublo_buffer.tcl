# SIZES
# Each stage: nfet generator, w, l, nf, then pfet generator, w, l, nf (w is the total width)
set STAGES {
    {nfet_01v8_lvt 1.26 0.15 1  pfet_01v8_lvt 3.78 0.35 1}
    {nfet_01v8_lvt 0.84 0.15 1  pfet_01v8_lvt 2.52 0.35 1}
    {nfet_01v8_lvt 1.68 0.15 1  pfet_01v8     5.04 0.15 2}
    {nfet_01v8_lvt 5.04 0.15 4  pfet_01v8    15.12 0.15 8}
}
set CC_W     5.0      ;# coupling MIM side (um)
set RF_L     15.6     ;# feedback resistor leg length (um)
set RF_N     8        ;# feedback resistor legs in series, even
set GAP      1.6      ;# nfet diffusion top to pfet diffusion bottom (um)
set SPACE    0.8      ;# stage to the next stage's gate spine (um)
set TAP_H    0.6      ;# tap strip height (um)

set OUT build/layout
file mkdir $OUT

# HELPERS
source layout/draw.tcl
cellname rename (UNNAMED) dublo_buffer

# Narrow via 1 on a 0.23 um source or drain strip, so that neighbouring strips keep 0.14 um of
# metal between their vias. Drawn last with the others.
set SVIAS {}
proc svia {x y} {lappend ::SVIAS [list $x $y]}
proc draw_svias {} {
    foreach v $::SVIAS {
        lassign $v x y
        cbox m1 $x $y 0.26 0.32
        cbox m2 $x $y 0.26 0.32
        cbox via1 $x $y 0.26 0.26
    }
}
proc tap {diff cont x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    foreach {layer d} [list li 0.05 m1 0.1 $cont 0.215 mcon 0.215] {
        rect $layer [expr {$x1 + $d}] [expr {$y1 + $d}] [expr {$x2 - $d}] [expr {$y2 - $d}]
    }
}

# FET GEOMETRY
# The generator puts the source and drain strips at a pitch of l + 0.29 um for one finger and
# l + 0.33 um for several. Strip j is a source for even j, a drain for odd j.
proc pitch {l nf} {expr {$nf == 1 ? $l + 0.29 : $l + 0.33}}
proc strip {l nf j} {expr {($j - $nf / 2.0) * [pitch $l $nf]}}
proc finger {l nf j} {expr {($j + 0.5 - $nf / 2.0) * [pitch $l $nf]}}
proc diff_half {l nf} {expr {$nf / 2.0 * [pitch $l $nf] + ($nf == 1 ? 0.145 : 0.115)}}

# STAGES
# Four inverters in a row, input on the left. The nfets hang below y = 0 and the pfets stand on
# y = GAP, so every stage's gate spine, drain line and link to the next stage cross the same gap.
# Gate bars in metal 1 join the finger contacts to a spine left of the device. A single finger
# is contacted at its gap end only, which keeps gate and mid short and away from the drains. With
# several fingers the generator contacts them at alternate ends, so both ends are joined.
set x 0.0
set k 0
set YN 0; set YP 0
foreach st $STAGES {
    lassign $st ngen nw nl nnf pgen pw pl pnf
    incr k
    set nwf [expr {$nw / $nnf}]
    set pwf [expr {$pw / $pnf}]
    set left [expr {0.53 - min([strip $nl $nnf 0], [strip $pl $pnf 0])}]
    if {$k > 1} {set x [expr {$x + $left}]}
    set SP($k) [expr {$x - $left + 0.13}]
    set NFET [mkdef sky130_fd_pr__$ngen w $nwf l $nl nf $nnf guard 0 botc [expr {$nnf > 1}]]
    set PFET [mkdef sky130_fd_pr__$pgen w $pwf l $pl nf $pnf guard 0 topc [expr {$pnf > 1}]]
    place [lindex $NFET 0] "" $x [expr {-$nwf / 2}]
    place [lindex $PFET 0] "" $x [expr {$GAP + $pwf / 2}]

    # source and drain vias, gate bars
    set drains(n) {}; set drains(p) {}
    foreach dev {n p} wf [list $nwf $pwf] l [list $nl $pl] nf [list $nnf $pnf] {
        set s [expr {$dev eq "n" ? -1 : 1}]
        set ysrc [expr {$dev eq "n" ? -$wf + 0.2 : $GAP + $wf - 0.2}]
        set ydrn [expr {$dev eq "n" ? -min(0.45, $wf / 2) : $GAP + min(0.45, $wf / 2)}]
        set YD($dev) $ydrn
        for {set j 0} {$j <= $nf} {incr j} {
            set xs [expr {$x + [strip $l $nf $j]}]
            if {$j % 2} {
                svia $xs $ydrn
                lappend drains($dev) $xs
            } else {
                svia $xs $ysrc
                lappend SOURCES($dev) [list $xs $ysrc]
            }
        }
        set xb [expr {$x + [finger $l $nf [expr {$nf - 1}]] + 0.155}]
        set yc [expr {$dev eq "n" ? -$wf / 2 : $GAP + $wf / 2}]
        foreach e [expr {$nf > 1 ? {1 -1} : -$s}] {
            rect m1 [expr {$SP($k) - 0.13}] [expr {$yc + $e * ($wf / 2 + 0.2)}] $xb [expr {$yc + $e * ($wf / 2 + 0.39)}]
        }
    }
    set y1 [expr {$nnf > 1 ? -$nwf - 0.39 : 0.2}]
    set y2 [expr {$pnf > 1 ? $GAP + $pwf + 0.39 : $GAP - 0.2}]
    rect m1 [expr {$SP($k) - 0.13}] $y1 [expr {$SP($k) + 0.13}] $y2

    # The drain line crosses the gap right of the drain vias, off the gate contacts, to keep the
    # first stage's gate-to-mid coupling down.
    set DX($k) [expr {max([lindex $drains(n) end], [lindex $drains(p) end]) + 0.26}]
    foreach dev {n p} {
        rect m2 [expr {[lindex $drains($dev) 0] - 0.13}] [expr {$YD($dev) - 0.16}] [expr {$DX($k) + 0.13}] [expr {$YD($dev) + 0.16}]
    }
    rect m2 [expr {$DX($k) - 0.13}] $YD(n) [expr {$DX($k) + 0.13}] $YD(p)
    set XR($k) [expr {max($x + [diff_half $nl $nnf], $x + [diff_half $pl $pnf], $DX($k) + 0.13)}]
    set YN [expr {min($YN, -$nwf - 0.39)}]
    set YP [expr {max($YP, $GAP + $pwf + 0.39)}]
    set x [expr {$XR($k) + $SPACE}]
}
set NST $k
set YG [expr {$GAP / 2}]

# links from each drain line to the next gate spine
for {set k 1} {$k < $NST} {incr k} {
    set n [expr {$k + 1}]
    rect m2 $DX($k) [expr {$YG - 0.13}] $SP($n) [expr {$YG + 0.13}]
    via 1 $SP($n) $YG
}

# RAILS AND TAPS
set XL [expr {$SP(1) - 0.6}]
set XRT [expr {$XR($NST) + 0.6}]
set YVSS [expr {$YN - 0.45 - $TAP_H / 2}]
set YVDD [expr {$YP + 0.45 + $TAP_H / 2}]
tap psd psc $XL [expr {$YVSS - $TAP_H / 2}] $XRT [expr {$YVSS + $TAP_H / 2}]
tap nsd nsc $XL [expr {$YVDD - $TAP_H / 2}] $XRT [expr {$YVDD + $TAP_H / 2}]
rect nwell [expr {$XL - 0.4}] [expr {$GAP - 0.6}] [expr {$XRT + 0.4}] [expr {$YVDD + $TAP_H / 2 + 0.4}]
foreach s $SOURCES(n) {
    lassign $s xs ys
    rect m2 [expr {$xs - 0.13}] $YVSS [expr {$xs + 0.13}] $ys
    via 1 $xs $YVSS
}
foreach s $SOURCES(p) {
    lassign $s xs ys
    rect m2 [expr {$xs - 0.13}] $ys [expr {$xs + 0.13}] $YVDD
    via 1 $xs $YVDD
}

# FEEDBACK RESISTOR
# Legs stand under the first two stages with both chain ends at the top: the rightmost leg under
# the first link (mid), the leftmost under the coupling MIM (gate).
set RDEF [mkdef sky130_fd_pr__res_high_po_0p35 l $RF_L nx $RF_N guard 0]
set RP 0.83                                     ;# leg pitch
# A via off the 5 nm grid loses its cuts in the GDS, so the legs are placed on it.
set XMID [g [expr {($DX(1) + 0.13 + $SP(2) - 0.13) / 2}]]
set XRES [expr {$XMID - ($RF_N - 1) / 2.0 * $RP}]
set HH [expr {[lindex $RDEF 2] / 2}]
set YRES [expr {$YVSS - $TAP_H / 2 - 0.8 - $HH}]
place [lindex $RDEF 0] "" $XRES $YRES
set HEAD_OUT [expr {$HH - 0.03}]               ;# outer end of a head's metal 1, from the centre
proc leg {i} {expr {$::XRES + ($i - ($::RF_N - 1) / 2.0) * $::RP}}
for {set i 0} {$i < $RF_N - 1} {incr i} {
    set e [expr {$i % 2 ? 1 : -1}]
    set y1 [expr {$YRES + $e * $HEAD_OUT}]
    set y2 [expr {$YRES + $e * ($HEAD_OUT - 0.5)}]
    rect m1 [expr {[leg $i] - 0.125}] $y1 [expr {[leg [expr {$i + 1}]] + 0.125}] $y2
}
set YHEAD [expr {$YRES + $HEAD_OUT - 0.25}]
set XGATE [leg 0]
via {1 2 3} $XGATE $YHEAD
via {1 2} $XMID $YHEAD
rect m3 [expr {$XMID - 0.2}] $YHEAD [expr {$XMID + 0.2}] $YG
via 2 $XMID $YG

# COUPLING CAPACITOR
# Top plate on gate, bottom plate on IN. The bottom plate then loads only the tank, and the gate
# metal crosses the bottom plate rather than the substrate. Flipped so that the bottom plate's
# metal 4 contact strip faces away from the stages.
lassign [mkdef sky130_fd_pr__cap_mim_m3_1 w $CC_W l $CC_W] MDEF mw mh
via {1 2 3} $SP(1) $YG
set XCC [expr {$SP(1) - 0.2 - 1.4 - $mw / 2}]       ;# gate via's metal 3 clear of capm.2b and capm.11
place $MDEF h $XCC $YG
rect m4 [expr {$XCC + 1.0}] [expr {$YG - 0.2}] $SP(1) [expr {$YG + 0.2}]
rect m4 [expr {$XGATE - 0.2}] $YHEAD [expr {$XGATE + 0.2}] [expr {$YG - $mh / 2 + 1.0}]

# PORTS
draw_vias
draw_svias
lbl IN m3 [expr {$XCC - $mw / 2 + 0.3}] $YG
lbl gate m4 [expr {$SP(1) - 0.5}] $YG
lbl mid m2 [expr {($DX(1) + $XMID) / 2}] $YG
lbl OUT m2 $DX($NST) $YG
lbl VSS m1 [expr {($XL + $XRT) / 2}] $YVSS
lbl VDDB m1 [expr {($XL + $XRT) / 2}] $YVDD

# OUTPUT
select top cell
lassign [box values] bx1 by1 bx2 by2
puts "DUBLO buffer: [format %.2f [expr {$bx2 - $bx1}]] x [format %.2f [expr {$by2 - $by1}]] um"
gds write $OUT/dublo_buffer.gds
quit -noprompt
