# SIZES
set PAIR_L   0.3      ;# pair gate length (um)
set PAIR_WF  5.0      ;# pair finger width (um)
set PAIR_NF  38       ;# fingers a pair device, even
set SW_L     0.15     ;# switch gate length (um)
set SW_W     {2.5 8.6 22 50 105}    ;# switch width, bits 0..4 (um)
set SW_NF    {1 2 4 10 20}          ;# switch fingers, bits 0..4
set RES_L    {60 30 80 160 320}    ;# bias resistor length, bits 0..4 (um)
set SEG_MAX  20.0     ;# longest resistor segment (um)
set MIM_W    2.0      ;# MIM unit side (um)
set NC       4        ;# array columns a side
set NR       8        ;# array rows
set PX       5.1      ;# array column pitch (um)
set RP       3.6      ;# array row pitch (um)
set DRAIN_M1 30       ;# pair drain metal 1, percent of the finger
set SRC_M1   50       ;# pair source metal 1, percent of the finger
set TRACK_W  0.8      ;# pair outer gate tracks (um)
set INNER_W  0.6      ;# pair inner tracks (um)
set STRAP_W  0.4      ;# top-plate straps (um)
set SPINE_W  1.2      ;# TP and TN spines (um)
set BAR_W    0.6      ;# top-plate bar (um)

# Gate resistance of a pair device from the drawn poly (48 ohm/sq, 150 ohm a contact): each
# finger is contacted at both ends, giving R_sq W / (12 L) plus the two contacts in parallel.
proc gate_res {l w nf} {
    return [expr {(48.0 * $w / (12.0 * $l) + 75.0) / $nf}]
}

set OUT build/layout
file mkdir $OUT

# HELPERS
source layout/draw.tcl
cellname rename (UNNAMED) dublo_core

# CROSS-COUPLED PAIR
# One row of two-finger units (source, gate, drain, gate, source) with a dummy at each end. The
# units alternate in pairs (ABBA), which halves the gate-to-gate coupling of XM1 and XM2 across
# their shared sources. The row is point-symmetric, so that TP and TN load it equally: XM1 drains
# rise to the TP track above the row and XM2 drains fall to the TN track below it.
if {$PAIR_NF % 2} {error "PAIR_NF must be even"}
if {$PAIR_L < 0.26} {error "the generator contacts each finger at one end only below L = 0.26 um"}
set NU [expr {$PAIR_NF / 2}]
# The generator calls a unit's middle strip its source, which here is the drain. Drains and
# sources keep metal 1 only near their vias, because full strips would add about 3 fF between TP
# and TN and 14 fF to VSS.
foreach {sy cover} [list 1 -$DRAIN_M1 -1 +$DRAIN_M1 0 20] {
    set PDEF($sy) [mkdef sky130_fd_pr__nfet_01v8_lvt w $PAIR_WF l $PAIR_L nf 2 guard 0 viasrc $cover viadrn $SRC_M1]
}
set pbw [lindex $PDEF(0) 1]
set FP [expr {($pbw - 0.29) / 2.0}]       ;# finger pitch
set UP [expr {2.0 * $FP}]                 ;# unit pitch
set HW [expr {$PAIR_WF / 2.0}]
set YDV [expr {$HW - 0.15}]               ;# drain vias
set YIN [expr {$HW - 0.05}]               ;# inner tracks, metal 4: TP above, TN below
set YOUT [expr {$HW + 2.75}]              ;# outer tracks, metal 3: TN above, TP below
proc ux {i} {expr {($i - (2 * $::NU + 1) / 2.0) * $::UP}}
# device of unit i: 1 for XM1 (drain TP, gate TN), -1 for XM2, 0 for a dummy
proc dev {i} {
    if {$i <= 0 || $i > 2 * $::NU} {return 0}
    expr {$i % 4 < 2 ? 1 : -1}
}
set XT [expr {[ux 0] - $pbw / 2.0 - 0.85}]   ;# substrate tap column, left end
set RT [g [expr {$YOUT + $TRACK_W / 2 + 1.5}]]   ;# tap ring above the pair, tap bar below
set RG [gate_res $PAIR_L $PAIR_WF $PAIR_NF]
puts "DUBLO pair: L $PAIR_L W $PAIR_WF nf $PAIR_NF a device; gate resistance [format %.1f $RG] ohm a device (XM1, XM2)"

set sources {}
for {set i 0} {$i <= 2 * $NU + 1} {incr i} {
    set x [ux $i]
    set sy [dev $i]
    lappend sources [g [expr {$x - $FP}]] [g [expr {$x + $FP}]]
    # XM1, XM2: 3.7 ohm gate resistance each at L 0.3, W 5, nf 38 (gate_res, printed by the run)
    place [lindex $PDEF($sy) 0] "" $x 0
    if {$sy == 0} {
        # dummy: drain on VSS, gates to the tap column
        via 1 $x 0
        set xe [expr {$i == 0 ? $XT : -$XT}]
        set xb [expr {$i == 0 ? $x + $FP/2 + 0.145 : $x - $FP/2 - 0.145}]
        foreach s {1 -1} {rect m1 $xe [expr {$s * ($HW + 0.16)}] $xb [expr {$s * ($HW + 0.39)}]}
        continue
    }
    via {1 2 3} $x [expr {$sy * $YDV}]
    # neighbouring units of one device share their gate bars and track connections
    if {[dev [expr {$i + 1}]] == $sy} continue
    set x0 [expr {[dev [expr {$i - 1}]] == $sy ? [ux [expr {$i - 1}]] : $x}]
    set xg [expr {($x0 + $x) / 2}]
    foreach s {1 -1} {
        rect m1 [expr {$x0 - $FP/2 - 0.145}] [expr {$s * ($HW + 0.16)}] [expr {$x + $FP/2 + 0.145}] [expr {$s * ($HW + 0.39)}]
    }
    rect m1 [expr {$xg - 0.1}] [expr {$sy * ($HW + 0.16)}] [expr {$xg + 0.1}] [expr {$sy * $YOUT}]
    via {1 2} $xg [expr {$sy * $YOUT}]
    via {1 2 3} $xg [expr {-$sy * ($HW + 0.275)}]
}
foreach x [lsort -unique -real $sources] {via 1 $x 0}
rect m2 $XT -0.2 [expr {-$XT}] 0.2                          ;# VSS sources

# substrate taps at the row ends
foreach xt [list $XT [expr {-$XT}]] {
    rect psd [expr {$xt - 0.25}] [expr {-$HW - 0.39}] [expr {$xt + 0.25}] [expr {$HW + 0.39}]
    rect li [expr {$xt - 0.165}] [expr {-$HW - 0.28}] [expr {$xt + 0.165}] [expr {$HW + 0.28}]
    rect psc [expr {$xt - 0.085}] [expr {-$HW - 0.2}] [expr {$xt + 0.085}] [expr {$HW + 0.2}]
    rect mcon [expr {$xt - 0.085}] [expr {-$HW - 0.2}] [expr {$xt + 0.085}] [expr {$HW + 0.2}]
    rect m1 [expr {$xt - 0.16}] [expr {-$HW - 0.39}] [expr {$xt + 0.16}] [expr {$HW + 0.39}]
    via 1 $xt 0
}

# SWITCHES AND RESISTORS
set WMAX 0
for {set k 0} {$k < 5} {incr k} {
    set nf [lindex $SW_NF $k]
    set WF($k) [expr {[lindex $SW_W $k] / double($nf)}]
    set SWDEF($k) [mkdef sky130_fd_pr__nfet_01v8 w $WF($k) l $SW_L nf $nf guard 0]
    set WMAX [expr {max($WMAX, $WF($k))}]
    # an even segment count puts both resistor ends next to the switch
    set L [lindex $RES_L $k]
    set RN($k) [expr {2 * int(ceil($L / (2.0 * $SEG_MAX) - 1e-9))}]
    set RL($k) [g [expr {double($L) / $RN($k)}]]
    set RDEF($k) [mkdef sky130_fd_pr__res_high_po_0p35 l $RL($k) nx $RN($k) guard 0]
}
# Bit k owns one metal 3 line a side, carrying A(k) above its row and G(k) below it on the left,
# B(k) and S(k) on the right.
proc xl {k} {expr {$::WMAX / 2 + 2.2 + $k * 0.8}}
set XR_IN [expr {[xl 4] + 1.0}]              ;# inner end of the resistors

# MIM ARRAYS
# The same pattern on both sides, mirrored. Sites are taken in pairs that are point images about
# the array's centre, so every bit but bit 0 has its centroid there. Bit 0 and the one empty
# site share the innermost pair.
lassign [mkdef sky130_fd_pr__cap_mim_m3_1 w $MIM_W l $MIM_W] MDEF mbw mbh
set HMW [expr {$mbw / 2}]; set HMH [expr {$mbh / 2}]
set XA_IN [expr {max([xl 4] + 0.6, -[ux 1] + 0.07 + $SPINE_W / 2 - $HMW - ($NC - 1) * $PX)}]
set XPE [expr {$XA_IN + $HMW + ($NC - 1) * $PX + 0.73}]    ;# spines on the outer columns
set YA0 [expr {-$RT - 2.1 - $HMH}]          ;# top row
proc cx {s c} {expr {$s * ($::XA_IN + $::HMW + $c * $::PX)}}
proc cy {r} {expr {$::YA0 - $r * $::RP}}

set P [expr {$NC * $NR}]
set count [dict create 4 16 3 8 2 4 1 2 0 1 E [expr {$P - 31}]]
# distance from the centre, ties to the inner column and lower row
proc dist {i} {
    set c [expr {$i % $::NC}]; set r [expr {$i / $::NC}]
    set d [expr {hypot(($c - ($::NC - 1) / 2.0) * $::PX, ($r - ($::NR - 1) / 2.0) * $::RP)}]
    expr {$d + 1e-6 * min($c - $r, $::NC - $::NR - $c + $r)}
}
set pairs {}
for {set i 0} {$i < $P / 2} {incr i} {lappend pairs [list $i [expr {$P - 1 - $i}] [dist $i]]}
set pairs [lsort -real -increasing -index 2 $pairs]          ;# centre outwards
if {$P % 2} {
    set PAT([expr {$P / 2}]) 0
} else {
    # bit 0 on the site nearer the bank lines
    lassign [lindex $pairs 0] i j
    if {$i % $NC - $i / $NC < $j % $NC - $j / $NC} {lassign [list $j $i] i j}
    set PAT($j) 0; set PAT($i) E
    dict incr count E -1
    set pairs [lrange $pairs 1 end]
}
for {set n 0} {$n < [dict get $count E] / 2} {incr n} {
    lassign [lindex $pairs end] i j
    set pairs [lrange $pairs 0 end-1]
    set PAT($i) E; set PAT($j) E
}
set tot 0
foreach grp {4 3 2 1} {set cur($grp) 0; incr tot [expr {[dict get $count $grp] / 2}]}
foreach pr $pairs {
    set best ""
    foreach grp {4 3 2 1} {
        incr cur($grp) [expr {[dict get $count $grp] / 2}]
        if {$best eq "" || $cur($grp) > $cur($best)} {set best $grp}
    }
    incr cur($best) -$tot
    lassign $pr i j
    set PAT($i) $best; set PAT($j) $best
}

# Each row keeps one metal 2 track a bit under its units, where the bottom plates shield it from
# the top-plate straps. Via 2 sits in the plate's contact end, clear of the MIM (capm.8).
proc track {r k} {expr {[cy $r] + ($k - 2) * 0.48}}
foreach s {-1 1} {
    set orient [expr {$s < 0 ? "" : "h"}]
    for {set i 0} {$i < $P} {incr i} {
        set c [expr {$i % $NC}]; set r [expr {$i / $NC}]
        if {$PAT($i) eq "E"} continue
        place $MDEF $orient [cx $s $c] [cy $r]
        set k $PAT($i)
        set xv [expr {[cx $s $c] - $s * 0.9}]
        via 2 $xv [track $r $k]
        set FAR($s,$r,$k) $xv
        if {![info exists TOPY($s,$k)]} {set TOPY($s,$k) [track $r $k]}
    }
    # column straps and middle bar
    set yb [expr {([cy [expr {$NR / 2 - 1}]] + [cy [expr {$NR / 2}]]) / 2}]
    for {set c 0} {$c < $NC - 1} {incr c} {
        set xs [expr {[cx $s $c] + $s * 0.73}]
        rect m4 [expr {$xs - $STRAP_W / 2}] [expr {[cy 0] + 0.8}] [expr {$xs + $STRAP_W / 2}] [expr {[cy [expr {$NR - 1}]] - 0.8}]
    }
    rect m4 [expr {[cx $s 0] + $s * (0.73 - $STRAP_W / 2)}] [expr {$yb - $BAR_W / 2}] [expr {$s * $XPE}] [expr {$yb + $BAR_W / 2}]
}
foreach key [array names FAR] {
    lassign [split $key ,] s r k
    set y [track $r $k]
    rect m2 [expr {$s * [xl $k]}] [expr {$y - 0.1}] [expr {$FAR($key) + $s * 0.1}] [expr {$y + 0.1}]
    via 2 [expr {$s * [xl $k]}] $y
}

# BIT ROWS
# LSB first below the arrays, so that the smallest bits get the shortest bank lines. The switch
# sits on x = 0 with its fingers along x, its drain strips (A) joined at their left ends and its
# source strips (B) at their right ends. Each bias resistor is a stack of equal segments in
# series, RA left of the switch and RB mirrored.
set ycur [expr {[cy [expr {$NR - 1}]] - $HMH - 1.5}]
for {set k 0} {$k < 5} {incr k} {
    lassign $SWDEF($k) def bw bh
    set nf [lindex $SW_NF $k]
    set wf $WF($k)
    set fps [expr {($bw - 0.29) / $nf}]
    set hs [expr {$bw / 2.0}]
    set N $RN($k); set l $RL($k); set hr [expr {$l / 2.0 + 2.28}]
    set ys0 [expr {($N - 1) / 2.0 * 0.83}]
    set yc [expr {$ycur - max($hs, $ys0) - 0.6}]
    set yA [expr {$yc + min($ys0, max($hs - 0.25, 0))}]
    set yG [expr {$yc - $hs - 0.6}]
    set yS [expr {min($yG - 0.5, $yc - $ys0)}]
    set ycur [expr {min($yS, $yc - $ys0 - 0.3) - 0.8}]
    set YG($k) $yG; set YS($k) $yS; set YA($k) $yA
    place $def 90 0 $yc
    set xa [expr {$wf / 2 - 0.25}]
    for {set j 0} {$j <= $nf} {incr j} {
        via 1 [expr {$j % 2 ? $xa : -$xa}] [expr {$yc + ($nf / 2.0 - $j) * $fps}]
    }
    foreach sx {-1 1} {
        rect m2 [expr {$sx * $xa - 0.16}] [expr {$yc - $hs - 0.015}] [expr {$sx * $xa + 0.16}] [expr {$yc + $hs + 0.015}]
        # gate bars at both finger ends, joined below the switch
        rect m1 [expr {$sx * ($wf / 2 + 0.16)}] [expr {$yc + $hs}] [expr {$sx * ($wf / 2 + 0.39)}] [expr {$yG - 0.16}]
        via 1 [expr {$sx * ($wf / 2 + 0.275)}] $yG
        # substrate tap beside the fingers (LU.2: n-diffusion within 15 um of a p-tap)
        set xt [expr {$sx * ($wf / 2 + 0.95)}]
        rect psd [expr {$xt - 0.25}] [expr {$yc - $hs}] [expr {$xt + 0.25}] [expr {$yc + $hs}]
        rect li [expr {$xt - 0.165}] [expr {$yc - $hs + 0.05}] [expr {$xt + 0.165}] [expr {$yc + $hs - 0.05}]
        rect psc [expr {$xt - 0.085}] [expr {$yc - $hs + 0.13}] [expr {$xt + 0.085}] [expr {$yc + $hs - 0.13}]
        # bias resistor, first segment's inner end on A or B, last one's on S
        set xrc [expr {$sx * ($XR_IN + $hr)}]
        place [lindex $RDEF($k) 0] 90 $xrc $yc
        set xin [expr {$xrc - $sx * ($l / 2 + 1.0)}]
        for {set s 0} {$s < $N - 1} {incr s} {
            set y1 [expr {$yc + $ys0 - $s * 0.83 + 0.125}]
            set y2 [expr {$yc + $ys0 - ($s + 1) * 0.83 - 0.125}]
            set xj [expr {$s % 2 ? -$sx : $sx}]
            rect m1 [expr {$xrc + $xj * ($l / 2 + 1.3)}] $y1 [expr {$xrc + $xj * ($l / 2 + 2.05)}] $y2
        }
        via 1 $xin [expr {$yc + $ys0}]
        rect m2 [expr {$xin - 0.16}] $yA [expr {$xin + 0.16}] [expr {$yc + $ys0}]
        rect m2 [expr {$sx * $xa}] [expr {$yA - 0.16}] $xin [expr {$yA + 0.16}]
        via 2 [expr {$sx * [xl $k]}] $yA
        via 1 $xin [expr {$yc - $ys0}]
        rect m2 [expr {$xin - 0.16}] [expr {$yS - 0.16}] [expr {$xin + 0.16}] [expr {$yc - $ys0}]
        set XIN $xin
    }
    rect m2 [expr {-[xl $k] - 0.2}] [expr {$yG - 0.16}] [expr {$wf / 2 + 0.435}] [expr {$yG + 0.16}]
    via 2 [expr {-[xl $k]}] $yG
    rect m2 [expr {-$XIN}] [expr {$yS - 0.16}] $XIN [expr {$yS + 0.16}]
    via 2 [xl $k] $yS
}
set YLOW0 $ycur

# BANK LINES
for {set k 0} {$k < 5} {incr k} {
    foreach s {-1 1} name [list A$k B$k] {
        set x [expr {$s * [xl $k]}]
        rect m3 [expr {$x - 0.2}] [expr {$YA($k) - 0.2}] [expr {$x + 0.2}] [expr {$TOPY($s,$k) + 0.2}]
        lbl $name m3 $x $TOPY($s,$k)
    }
}

# TANK TRACKS AND SPINES
# TP and TN run on metal 4 from the top edge down the outer array columns, taking in the pair's
# tracks on the way.
set YBOT [expr {[cy [expr {$NR - 1}]] - 0.8}]
foreach s {-1 1} {via 3 [expr {$s * $XPE}] [expr {$s * $YOUT}]}
rect m4 -$XPE [expr {$YIN - $INNER_W / 2}] [expr {[ux [expr {2 * $NU}]] + 0.5}] [expr {$YIN + $INNER_W / 2}]
rect m4 [expr {[ux 1] - 0.5}] [expr {-$YIN - $INNER_W / 2}] $XPE [expr {-$YIN + $INNER_W / 2}]
rect m3 [expr {[ux 1] - 0.2}] [expr {$YOUT - $TRACK_W / 2}] $XPE [expr {$YOUT + $TRACK_W / 2}]
rect m3 -$XPE [expr {-$YOUT - $TRACK_W / 2}] [expr {[ux [expr {2 * $NU}]] + 0.2}] [expr {-$YOUT + $TRACK_W / 2}]

# RING AND PORTS
draw_vias
select top cell
lassign [box values] bx1 by1 bx2 by2
set RX [g [expr {max(-$bx1, $bx2, $XPE + $SPINE_W / 2) + 1.2}]]
set RB [g [expr {min($by1, $YLOW0) - 1.2}]]
# Substrate tap ring. A bar of it also crosses under the pair, so that the lower outer track (TP)
# faces a tap just as the upper one (TN) faces the ring. Without it TN carries 1.7% more
# capacitance to VSS than TP.
foreach {x1 y1 x2 y2} [list [expr {-$RX - 0.6}] $RT [expr {$RX + 0.6}] [expr {$RT + 0.6}] \
                            [expr {-$RX - 0.6}] [expr {$RB - 0.6}] [expr {$RX + 0.6}] $RB \
                            [expr {-$RX - 0.6}] [expr {$RB - 0.6}] -$RX [expr {$RT + 0.6}] \
                            $RX [expr {$RB - 0.6}] [expr {$RX + 0.6}] [expr {$RT + 0.6}] \
                            [expr {-$RX - 0.6}] [expr {-$RT - 0.6}] [expr {$RX + 0.6}] -$RT] {
    rect psd $x1 $y1 $x2 $y2
    foreach {layer d} {li 0.05 m1 0.1 psc 0.215 mcon 0.215} {
        rect $layer [expr {$x1 + $d}] [expr {$y1 + $d}] [expr {$x2 - $d}] [expr {$y2 - $d}]
    }
}
lbl VSS m1 0 [expr {$RT + 0.3}]
foreach s {-1 1} {rect m1 [expr {$s * -$XT}] -0.16 [expr {$s * ($RX + 0.3)}] 0.16}

set YTOP [expr {$RT + 0.6}]
foreach s {-1 1} name {TP TN} {
    set x [expr {$s * $XPE}]
    rect m4 [expr {$x - $SPINE_W / 2}] $YBOT [expr {$x + $SPINE_W / 2}] $YTOP
    lbl $name m4 $x [expr {$YTOP - 0.3}]
}
set YLOW [expr {$RB - 0.6}]
for {set k 0} {$k < 5} {incr k} {
    rect m3 [expr {-[xl $k] - 0.2}] $YLOW [expr {-[xl $k] + 0.2}] [expr {$YG($k) + 0.2}]
    rect m3 [expr {[xl $k] - 0.2}] $YLOW [expr {[xl $k] + 0.2}] [expr {$YS($k) + 0.2}]
    lbl G$k m3 [expr {-[xl $k]}] [expr {$YLOW + 0.3}]
    lbl S$k m3 [xl $k] [expr {$YLOW + 0.3}]
}

# OUTPUT
select top cell
lassign [box values] bx1 by1 bx2 by2
puts "DUBLO core: [format %.2f [expr {$bx2 - $bx1}]] x [format %.2f [expr {$by2 - $by1}]] um, array $NC x $NR a side"
gds write $OUT/dublo_core.gds
quit -noprompt
