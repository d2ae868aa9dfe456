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
set BOOST_RT  {112 5}     ;# start-boost divider, VDDC to BODY: length (um) and segments, left
set BOOST_RB  {154 7}     ;# start-boost divider, BODY to VSS: length and segments, right
set CLAMP    {40 0.5 8}   ;# each BODY clamp, left and right: W, L (um) and fingers
set OFF     {30 10}  ;# BODY switch, gate on VDDB: W (um) and fingers
set LIFT     {2.4 22}   ;# each VDDC-to-BODY MIM, left and right: W and L (um)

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

# START-BOOST DEVICES
# Generated first, because their gates are contacted below only and the generator then centres
# each a little below its channel: the offset is measured from the drawn contacts.
lassign $CLAMP cw cl cnf
lassign [mkdef sky130_fd_pr__nfet_01v8_lvt w [expr {double($cw) / $cnf}] l $cl nf $cnf guard 0 topc 0 botc 1] CDEF cbw cbh
lassign [measure $CDEF ndiffc] - cy1 - cy2
set cdy [expr {($cy1 + $cy2) / 2}]
lassign $OFF ow onf
lassign [mkdef sky130_fd_pr__nfet_01v8 w [expr {double($ow) / $onf}] l 0.15 nf $onf guard 0] ODEF obw obh
lassign $LIFT lw ll
lassign [mkdef sky130_fd_pr__cap_mim_m3_1 w $lw l $ll] LDEF lbw lbh
lassign [measure $LDEF metal4] lm4a - lm4b -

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
set XT [expr {[ux 0] - $pbw / 2.0 - 0.85}]   ;# VSS column at the left end: dummy gates and sources
# The pair's p-well (BODY) in a deep n-well: a BODY tap column outside each VSS column and a BODY
# tap bar above and below the pair, then the n-well ring on VDDC (1.03 um inside the deep n-well's
# edge and 0.4 um outside it, nwell.5 and nwell.6), then the substrate tap ring and bar on VSS.
set XB [g [expr {$XT - 0.85}]]                          ;# BODY tap column, left
set YBB [g [expr {$YOUT + 0.9}]]                        ;# BODY tap bars, +- YBB
set NWX [g [expr {-$XB + 0.38}]]; set NWY [g [expr {$YBB + 0.38}]]       ;# n-well ring, inner edge
set DNX [g [expr {$NWX + 1.05}]]; set DNY [g [expr {$NWY + 1.05}]]       ;# deep n-well edge
set NOX [g [expr {$DNX + 0.42}]]; set NOY [g [expr {$DNY + 0.42}]]       ;# n-well ring, outer edge
set RT [g [expr {$NOY + 0.15}]]   ;# substrate tap ring above the pair, tap bar below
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
# VSS sources: the bar runs out to the substrate ring at both ends (drawn with the ring)

# VSS columns at the row ends, taking the dummies' gates down to the source bar
foreach xt [list $XT [expr {-$XT}]] {
    rect m1 [expr {$xt - 0.16}] [expr {-$HW - 0.39}] [expr {$xt + 0.16}] [expr {$HW + 0.39}]
    via 1 $xt 0
}

# BODY: p-well tap ring round the pair, inside the deep n-well. The bars above and below stay on
# local interconnect, so that the outer tank tracks see as little of BODY as they saw of the
# substrate ring before.
proc tap_bar {kind x1 y1 x2 y2 {metal 1}} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect [expr {$kind eq "p" ? "psd" : "nsd"}] $x1 $y1 $x2 $y2
    foreach {layer d} [list li 0.05 [expr {$kind eq "p" ? "psc" : "nsc"}] 0.165] {
        rect $layer [expr {$x1 + $d}] [expr {$y1 + $d}] [expr {$x2 - $d}] [expr {$y2 - $d}]
    }
    if {$metal} {
        rect mcon [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
        rect m1 [expr {$x1 + 0.09}] [expr {$y1 + 0.09}] [expr {$x2 - 0.09}] [expr {$y2 - 0.09}]
    }
}
foreach s {-1 1} {
    tap_bar p [expr {$XB - 0.25}] [expr {$s * ($YBB - 0.25)}] [expr {-$XB + 0.25}] [expr {$s * ($YBB + 0.25)}] 0
    tap_bar p [expr {$s * ($XB - 0.25)}] [expr {-$YBB - 0.25}] [expr {$s * ($XB + 0.25)}] [expr {$YBB + 0.25}]
}

# Deep n-well and its n-well ring on VDDC. The ring's n-tap is contacted to metal 1 at one spot
# on its lower side, where VDDC comes in; elsewhere it stays on local interconnect, so that BODY
# and VSS cross it on metal 1.
rect dnwell -$DNX -$DNY $DNX $DNY
foreach {x1 y1 x2 y2} [list -$NOX $NWY $NOX $NOY  -$NOX -$NOY $NOX -$NWY \
                            -$NOX -$NOY -$NWX $NOY  $NWX -$NOY $NOX $NOY] {
    rect nwell $x1 $y1 $x2 $y2
    tap_bar n [expr {$x1 + 0.18}] [expr {$y1 + 0.18}] [expr {$x2 - 0.18}] [expr {$y2 - 0.18}] 0
}
set XVR [expr {$XB + 0.4}]                          ;# VDDC contact on the ring
set YVR [expr {-($NWY + $NOY) / 2}]
rect mcon [expr {$XVR - 0.085}] [expr {$YVR - 0.085}] [expr {$XVR + 0.085}] [expr {$YVR + 0.085}]
via {1 2} $XVR $YVR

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

# START-BOOST NETWORK
# Beside the pair, outside the n-well ring: a BODY clamp each side, mirror images, and the
# divider's two legs below them, VDDC to BODY on the left and BODY to VSS on the right, with the
# BODY switch between the right clamp and its leg. Each clamp's drains and gates join BODY on a
# bar below it and its sources VSS on a bar above it, on metal 1 alone, so that the macro's VSS
# plate can pass over on metal 2 and 3.
set chw [expr {double($cw) / $cnf / 2}]
set cfp [expr {($cbw - 0.29) / $cnf}]                 ;# strip pitch
set XCC [g [expr {$NOX + 0.36 + $cbw / 2}]]         ;# clamp centres, +- XCC
set YBD [expr {$cdy - $chw - 0.275}]               ;# clamp BODY bars
set YVS [expr {$cdy + $chw + 0.275}]               ;# clamp VSS bars
foreach s {-1 1} {
    place $CDEF [expr {$s < 0 ? "h" : ""}] [expr {$s * $XCC}] 0
    rect m1 [expr {$s * ($XCC - $cbw / 2 + 0.1)}] [expr {$YBD - 0.115}] [expr {$s * ($XCC + $cbw / 2 - 0.1)}] [expr {$YBD + 0.115}]
    rect m1 [expr {$s * ($XCC - $cbw / 2 + 0.1)}] [expr {$YVS - 0.115}] [expr {$s * ($XCC + $cbw / 2 + 0.8)}] [expr {$YVS + 0.115}]
    for {set j 0} {$j <= $cnf} {incr j} {
        set x [expr {$s * ($XCC + ($j - $cnf / 2.0) * $cfp)}]
        # even strips are sources, odd ones drains
        if {$j % 2} {
            rect m1 [expr {$x - 0.115}] $YBD [expr {$x + 0.115}] [expr {$cdy - $chw + 0.05}]
        } else {
            rect m1 [expr {$x - 0.115}] [expr {$cdy + $chw - 0.05}] [expr {$x + 0.115}] $YVS
        }
    }
    # BODY from the tap column across the n-well ring to the clamp's bar
    rect m1 [expr {-$s * ($XB + 0.16)}] [expr {$YBD - 0.115}] [expr {$s * ($XCC - $cbw / 2 + 0.2)}] [expr {$YBD + 0.115}]
}
lbl BODY m1 $XCC $YBD

# Divider legs: equal segments in series, joined at alternate ends. Each leg's first segment is
# its inner one, whose top end is BODY.
proc leg {s spec ytop} {
    lassign $spec L N
    set l [g [expr {double($L) / $N}]]
    lassign [mkdef sky130_fd_pr__res_high_po_0p35 l $l nx $N guard 0] def rw rh
    set xc [expr {$s * ($::NOX + 0.6 + $rw / 2)}]
    set yc [expr {$ytop - $rh / 2}]
    place $def "" $xc $yc
    set hy [expr {$l / 2 + 1.0}]                     ;# heads, from the centre
    for {set k 0} {$k < $N} {incr k} {lappend xs [expr {$xc - $s * ($N - 1) / 2.0 * 0.83 + $s * $k * 0.83}]}
    for {set k 0} {$k < $N - 1} {incr k} {
        set y [expr {$k % 2 ? $yc + $hy + 0.9 : $yc - $hy - 0.9}]
        rect m1 [expr {[lindex $xs $k] - 0.125}] [expr {$y - 0.15}] [expr {[lindex $xs [expr {$k + 1}]] + 0.125}] [expr {$y + 0.15}]
    }
    set yend [expr {$N % 2 ? $yc - $hy - 0.9 : $yc + $hy + 0.9}]
    return [list [lindex $xs 0] [expr {$yc + $hy + 0.9}] [lindex $xs end] $yend]
}
set YLEG [expr {-$RT - 1.1}]
lassign [leg -1 $BOOST_RT $YLEG] xbl ybl xvl yvl
# The lift MIMs' bottom plates keep 1.2 um from the arrays' outer plates (capm.2b), and the supply
# lines on metal 4 run outside them, VDDC on the left and VDDB on the right.
set XLM [g [expr {$XPE - 0.73 + $HMW + 1.2 + $lbw / 2}]]
set XLINE [g [expr {$XLM + $lm4b + 0.6}]]
lassign [leg 1 $BOOST_RB $YLEG] xbr ybr xsr ysr
# BODY up to the clamps' bars
foreach xb [list $xbl $xbr] yb [list $ybl $ybr] {
    rect m1 [expr {$xb - 0.125}] $yb [expr {$xb + 0.125}] [expr {$YBD + 0.115}]
}

# BODY switch, between the right clamp and its leg, right of the leg's BODY line. Its gates are
# contacted at both ends, on bars joined at its right end, where VDDB comes in on metal 3 below
# the macro's VSS plate. Drains and sources take metal 2 bars: BODY left to the leg's line, VSS
# right to the ring.
set ohw [expr {double($ow) / $onf / 2}]
set ofp [expr {($obw - 0.29) / $onf}]
set XO [g [expr {$xbr + 0.6 + $obw / 2}]]
set YO -5.7                                         ;# channel centre, metal 2 bars 0.3 um below the plate
place $ODEF "" $XO $YO
set XOR [expr {$XO + $obw / 2 + 0.45}]               ;# gate bars' joint
foreach sy {-1 1} {
    rect m1 [expr {$XO - $obw / 2 + 0.1}] [expr {$YO + $sy * ($ohw + 0.16)}] [expr {$XOR + 0.16}] [expr {$YO + $sy * ($ohw + 0.39)}]
}
rect m1 [expr {$XOR - 0.16}] [expr {$YO - $ohw - 0.39}] [expr {$XOR + 0.16}] [expr {$YO + $ohw + 0.39}]
for {set j 0} {$j <= $onf} {incr j} {
    set x [expr {$XO + ($j - $onf / 2.0) * $ofp}]
    if {$j % 2} {
        via 1 $x [expr {$YO - 0.6}]
    } else {
        via 1 $x [expr {$YO + 0.6}]
        if {$j == 0} {set XOS $x}
    }
}
rect m2 [expr {$xbr - 0.16}] [expr {$YO - 0.76}] [expr {$XO + $onf / 2.0 * $ofp - $ofp + 0.16}] [expr {$YO - 0.44}]
via 1 $xbr [expr {$YO - 0.6}]
set YOG $YO
via {1 2} $XOR $YOG
set YVB [expr {$ysr - 2.0}]                         ;# VDDB enters the right edge here
# on metal 4 as far from the TN spine as VDDC runs from the TP spine on the left
rect m3 [expr {$XOR + 0.2}] [expr {$YOG - 0.2}] [expr {$XLINE - 0.2}] [expr {$YOG + 0.2}]
via 3 $XLINE $YOG
rect m4 [expr {$XLINE - 0.2}] $YVB [expr {$XLINE + 0.2}] [expr {$YOG + 0.2}]

# VDDC: from the bottom edge on metal 4 up the left side, into the leg's end, the n-well ring's
# contact and across on metal 3 to the right
via 1 $xvl $yvl
rect m2 -$XLINE [expr {$yvl - 0.16}] $xvl [expr {$yvl + 0.16}]
via {2 3} -$XLINE $yvl
via 3 -$XLINE $YVR

# Lift: a MIM from VDDC (bottom plate) to BODY (top plate) on each side, over the divider leg
# between the tank spine and the supply's metal 4 line, mirror images, so that a fast rail lifts
# BODY at once, as the deep n-well's own capacitance to the p-well does but no extraction shows.
set YLM [expr {$YLEG - 1.6 - $lbh / 2}]
set YLB [expr {$YLEG + 1.05}]                       ;# BODY's via stack above the leg
# The generator puts the top plate's metal 4 on one side and the bottom plate's contact strip on
# the other: each MIM is placed with its strip outward. BODY leaves the top plate inward to the
# leg's BODY line; the left strip joins the VDDC line, the right one the VDDC track above.
foreach s {-1 1} xb [list $xbl $xbr] {
    place $LDEF [expr {$s < 0 ? "h" : ""}] [expr {$s * $XLM}] $YLM
    set ym [expr {$YLM + $lbh / 2 - 0.5}]
    rect m4 [expr {$xb - 0.2}] [expr {$ym - 0.2}] [expr {$s * ($XLM + $lm4a + 0.3)}] [expr {$ym + 0.2}]
    rect m4 [expr {$xb - 0.2}] [expr {$ym - 0.2}] [expr {$xb + 0.2}] $YLB
    via {1 2 3} $xb $YLB
}
set XLS [expr {$XLM + $lm4b - 0.24}]                ;# bottom plates' contact strips, +- XLS
rect m4 -$XLINE [expr {$YLM - 0.2}] -$XLS [expr {$YLM + 0.2}]
rect m4 [expr {$XLS - 0.24}] $YLM [expr {$XLS + 0.24}] [expr {$YVR + 0.2}]
via 3 $XLS $YVR
rect m3 [expr {-$XLINE - 0.2}] [expr {$YVR - 0.2}] [expr {$XLS + 0.2}] [expr {$YVR + 0.2}]

draw_vias
set VIAS {}

# RING AND PORTS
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
                            $RX [expr {$RB - 0.6}] [expr {$RX + 0.6}] [expr {$RT + 0.6}]] {
    tap_bar p $x1 $y1 $x2 $y2
}
# The bar below the pair spans the n-well ring only, because the start-boost network sits beside it.
tap_bar p -$NOX [expr {-$RT - 0.6}] $NOX -$RT
lbl VSS m1 0 [expr {$RT + 0.3}]
rect m2 [expr {-$RX - 0.3}] -0.2 [expr {$RX + 0.3}] 0.2
foreach s {-1 1} {
    via 1 [expr {$s * ($RX + 0.3)}] 0
    # clamps' sources, the switch's and the right leg's end out to the ring
    rect m1 [expr {$s * ($XCC + $cbw / 2)}] [expr {$YVS - 0.115}] [expr {$s * ($RX + 0.1)}] [expr {$YVS + 0.115}]
}
via 1 [expr {$RX + 0.3}] [expr {$YO + 0.6}]
rect m2 [expr {$XOS - 0.16}] [expr {$YO + 0.44}] [expr {$RX + 0.3}] [expr {$YO + 0.76}]
rect m1 [expr {$xsr - 0.125}] [expr {$ysr - 0.15}] [expr {$RX + 0.1}] [expr {$ysr + 0.15}]

# Supplies of the start-boost network: VDDB on the right edge, VDDC on the bottom edge
rect m4 [expr {$XLINE - 0.2}] [expr {$YVB - 0.2}] [expr {$RX + 0.6}] [expr {$YVB + 0.2}]
lbl VDDB m4 [expr {$RX + 0.3}] $YVB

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
rect m4 [expr {-$XLINE - 0.2}] $YLOW [expr {-$XLINE + 0.2}] [expr {$YVR + 0.2}]
lbl VDDC m4 -$XLINE [expr {$YLOW + 0.3}]

# OUTPUT
draw_vias
select top cell
lassign [box values] bx1 by1 bx2 by2
puts "DUBLO core: [format %.2f [expr {$bx2 - $bx1}]] x [format %.2f [expr {$by2 - $by1}]] um, array $NC x $NR a side"
gds write $OUT/dublo_core.gds
quit -noprompt
