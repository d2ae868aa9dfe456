# SIZES
set XL       2.45     ;# latch centre from the middle (um)
set XT       4.76     ;# tail unit centre from the middle (um)
set LATCH_W  3.0      ;# latch and hold finger width (um)
set CLK_W    2.0      ;# clock pair finger width (um)
set SW_L     0.15     ;# switch gate length (um)
set DP       1.2      ;# latch row device pitch (um)
set CP       1.6      ;# clock pair pitch (um)
set TAIL_W   2.0      ;# tail and bias diode finger width (um)
set TAIL_L   1.0      ;# tail and bias diode gate length (um)
set TAIL_NF  5        ;# tail fingers a row; four rows give the 20 of a tail
set ROWS     4        ;# tail rows, each with one bias diode finger in the middle
set ROW_P    3.3      ;# tail row pitch (um)
set LOAD_L   3.6      ;# load resistor length (um)
set RB_L     10.28    ;# bias resistor leg length (um)
set RB_N     4        ;# bias resistor legs in series
set TRACK_W  0.4      ;# latch-to-latch and clock tracks (um)
set TRACK_P  1.2      ;# track pitch (um)

set OUT build/layout
file mkdir $OUT

# HELPERS
source layout/draw.tcl
cellname rename (UNNAMED) dublo_div2

# Each latch is drawn in its own frame (u, y) with its O1 half at u < 0. The master sits left of
# the middle (s = -1) and the slave is its mirror image (s = 1), so their O2 halves face each other.
proc X {s u} {expr {$s * ($::XL - $u)}}
proc hw {layer s u1 u2 y w} {rect $layer [X $s $u1] [expr {$y - $w / 2.0}] [X $s $u2] [expr {$y + $w / 2.0}]}
proc vw {layer s u y1 y2 w} {rect $layer [expr {[X $s $u] - $w / 2.0}] $y1 [expr {[X $s $u] + $w / 2.0}] $y2}
proc lvia {stack s u y} {via $stack [X $s $u] $y}
# A gate pad alone is under the metal 1 area rule, so both pads of a switch are lengthened.
proc fet {def s u y w} {
    place $def "" [X $s $u] $y
    foreach d {1 -1} {
        rect m1 [expr {[X $s $u] - 0.145}] [expr {$y + $d * ($w / 2 + 0.16)}] [expr {[X $s $u] + 0.145}] [expr {$y + $d * ($w / 2 + 0.47)}]
    }
}

set LATCH [lindex [mkdef sky130_fd_pr__nfet_01v8 w $LATCH_W l $SW_L nf 1 guard 0] 0]
set CLOCK [lindex [mkdef sky130_fd_pr__nfet_01v8 w $CLK_W l $SW_L nf 1 guard 0] 0]
set TAIL [lindex [mkdef sky130_fd_pr__nfet_01v8 w $TAIL_W l $TAIL_L nf $TAIL_NF guard 0] 0]
set DIODE [lindex [mkdef sky130_fd_pr__nfet_01v8 w $TAIL_W l $TAIL_L nf 1 guard 0] 0]
set LOAD [lindex [mkdef sky130_fd_pr__res_high_po_0p69 l $LOAD_L guard 0] 0]
set RBIAS [lindex [mkdef sky130_fd_pr__res_high_po_0p69 l $RB_L nx $RB_N guard 0] 0]

set SD 0.22                                   ;# source or drain strip from its gate
set GA [expr {$LATCH_W / 2 + 0.45}]           ;# gate vias, latch row
set GB [expr {$CLK_W / 2 + 0.45}]             ;# gate vias, clock row
set TP [expr {$TAIL_L + 0.29}]                ;# tail strip pitch
set RP 1.17                                   ;# resistor leg pitch

# ROWS
# The four latch-to-latch tracks run above the latch row. Every output rises to its load's foot,
# level with the highest track, and the O2 risers start 1.8 um lower than the O1 risers. Each O1
# track therefore lies two pitches above the O2 track of the same latch, which keeps QP and QN
# (and MP and MN) within 0.2 fF of each other.
set YA 0.0                                    ;# latch and hold row
set YTRK 2.8                                  ;# lowest track
set YH [expr {$YTRK + 3 * $TRACK_P}]          ;# load foot, level with the highest track
set YR [expr {$YH + $LOAD_L / 2 + 1.1}]       ;# loads
set YB -5.6                                   ;# clock row, INP track above it and INN below
set YT0 [expr {$YB - 4.4}]                    ;# first tail row
set YVDD [expr {$YR + 3.2}]                   ;# VDDB bar over the load heads
set YRB [expr {$YR + 7.4}]                    ;# bias resistor, legs across

# Nets of each latch's pins: outputs, data gates, clocks
set NETS(-1) {O1 MN O2 MP D1 QN D2 QP C1 INN C2 INP}
set NETS(1)  {O1 QN O2 QP D1 MP D2 MN C1 INP C2 INN}
foreach net {QP MP QN MN} k {0 1 2 3} {set ytrk($net) [expr {$YTRK + $k * $TRACK_P}]}
set ytrk(INP) [expr {$YB + 2.4}]; set ytrk(INN) [expr {$YB - 2.4}]

set u3 [expr {-1.5 * $DP}]; set u1 [expr {-0.5 * $DP}]
set u2 [expr {0.5 * $DP}];  set u4 [expr {1.5 * $DP}]
set uo 1.3                                    ;# output risers and loads at -uo (O1) and uo (O2)
set c1 [expr {-$CP / 2}]; set c2 [expr {$CP / 2}]

foreach s {-1 1} {
    array set N $NETS($s)

    # LATCH AND HOLD ROW
    # X3 (hold, gate O2), X1 (data D1), X2 (data D2), X4 (hold, gate O1): the data pair inside
    # with its sources ST in the middle, the hold pair outside with its sources SH at the ends.
    foreach u [list $u3 $u1 $u2 $u4] {fet $LATCH $s $u $YA $LATCH_W}
    hw m2 $s [expr {$u3 - $SD}] [expr {$u4 + $SD}] [expr {$YA + 0.3}] 0.32
    lvia 1 $s [expr {$u3 - $SD}] [expr {$YA + 0.3}]
    lvia 1 $s [expr {$u4 + $SD}] [expr {$YA + 0.3}]
    hw m2 $s [expr {$u1 + $SD}] [expr {$u2 - $SD}] [expr {$YA - 0.3}] 0.32
    lvia 1 $s [expr {$u1 + $SD}] [expr {$YA - 0.3}]
    lvia 1 $s [expr {$u2 - $SD}] [expr {$YA - 0.3}]
    # O1 to the X4 gate at its top, O2 to the X3 gate at its foot
    hw m2 $s [expr {$u3 + $SD}] $u4 [expr {$YA + 0.9}] 0.32
    vw m2 $s $u4 [expr {$YA + 0.9}] [expr {$YA + $GA}] 0.32
    lvia 1 $s [expr {$u3 + $SD}] [expr {$YA + 0.9}]
    lvia 1 $s [expr {$u1 - $SD}] [expr {$YA + 0.9}]
    lvia 1 $s $u4 [expr {$YA + $GA}]
    hw m2 $s $u3 [expr {$u4 - $SD}] [expr {$YA - 0.9}] 0.32
    vw m2 $s $u3 [expr {$YA - 0.9}] [expr {$YA - $GA}] 0.32
    lvia 1 $s [expr {$u2 + $SD}] [expr {$YA - 0.9}]
    lvia 1 $s [expr {$u4 - $SD}] [expr {$YA - 0.9}]
    lvia 1 $s $u3 [expr {$YA - $GA}]

    # LOADS AND LATCH-TO-LATCH TRACKS
    # Each output rises on metal 3 from its bar to its load's foot, past the tracks, and the
    # data gates rise from the top of X1 and X2.
    foreach u [list -$uo $uo] o {O1 O2} d {1 -1} {
        place $LOAD "" [X $s $u] $YR
        lvia 1 $s $u $YVDD
        lvia 2 $s $u [expr {$YA + $d * 0.9}]
        vw m3 $s $u [expr {$YA + $d * 0.9}] $YH 0.4
        lvia {1 2} $s $u $YH
        lvia 3 $s $u $ytrk($N($o))
    }
    foreach u [list $u1 $u2] d {D1 D2} {
        lvia {1 2} $s $u [expr {$YA + $GA}]
        vw m3 $s $u [expr {$YA + $GA}] $ytrk($N($d)) 0.4
        lvia 3 $s $u $ytrk($N($d))
    }

    # CLOCK ROW
    # X5 (track, clock C1) and X6 (hold, clock C2), with the tail node T on their outer strips.
    # ST comes down the middle and SH down the O1 side. Each clock gate is taken at the end that
    # faces its track, so that INP and INN have equal risers.
    fet $CLOCK $s $c1 $YB $CLK_W
    fet $CLOCK $s $c2 $YB $CLK_W
    lvia 2 $s 0 [expr {$YA - 0.3}]
    vw m3 $s 0 [expr {$YA - 0.3}] [expr {$YB + 0.5}] 0.4
    lvia 2 $s 0 [expr {$YB + 0.5}]
    hw m2 $s 0 [expr {$c1 + $SD}] [expr {$YB + 0.5}] 0.32
    lvia 1 $s [expr {$c1 + $SD}] [expr {$YB + 0.5}]
    set ush [expr {$u3 - $SD}]
    lvia 2 $s $ush [expr {$YA + 0.3}]
    vw m3 $s $ush [expr {$YA + 0.3}] $YB 0.4
    lvia 2 $s $ush $YB
    hw m2 $s $ush [expr {$c2 - $SD}] $YB 0.32
    lvia 1 $s [expr {$c2 - $SD}] $YB
    set yt [expr {$YB - 0.5}]
    hw m2 $s [expr {$c1 - $SD}] [expr {$c2 + $SD}] $yt 0.32
    lvia 1 $s [expr {$c1 - $SD}] $yt
    lvia 1 $s [expr {$c2 + $SD}] $yt
    foreach u [list $c1 $c2] c {C1 C2} {
        set y [expr {$N($c) eq "INP" ? $YB + $GB : $YB - $GB}]
        lvia {1 2} $s $u $y
        vw m3 $s $u $y $ytrk($N($c)) 0.4
        lvia 3 $s $u $ytrk($N($c))
    }
    # T down to every tail row
    lvia 2 $s 0 $yt
    vw m3 $s 0 [expr {$YT0 - ($ROWS - 1) * $ROW_P + 0.45}] $yt 0.4
}

# TAIL AND BIAS DIODE
# Each row holds a tail unit of either latch with one diode finger between them. Tail strips
# alternate VSS and T from the outer end, and the diode's strips swap sides from row to row.
# Gates of rows 0 and 1, and of rows 2 and 3, face each other across an NB bar.
set xo [expr {$XT + 2.5 * $TP}]               ;# outermost tail strip
for {set r 0} {$r < $ROWS} {incr r} {
    set y [expr {$YT0 - $r * $ROW_P}]
    foreach s {-1 1} {
        place $TAIL "" [expr {$s * $XT}] $y
        for {set j 0} {$j <= $TAIL_NF} {incr j} {
            set x [expr {$s * ($xo - $j * $TP)}]
            via 1 $x [expr {$j % 2 ? $y + 0.45 : $y - 0.45}]
        }
        rect m2 [expr {$s * ($xo - $TP)}] [expr {$y + 0.29}] [expr {$s * ($xo - $TAIL_NF * $TP)}] [expr {$y + 0.61}]
        via 2 [expr {$s * $XL}] [expr {$y + 0.45}]
    }
    place $DIODE "" 0 $y
    set sv [expr {$r % 2 ? 1 : -1}]
    via 1 [expr {$sv * $TP / 2}] [expr {$y - 0.45}]
    via 1 [expr {-$sv * $TP / 2}] [expr {$y + 0.45}]
    rect m2 [expr {-$sv * $TP / 2}] [expr {$y + 0.29}] 0 [expr {$y + 0.61}]
    via 2 0 [expr {$y + 0.45}]
    if {$r % 2 == 0} {
        set y2 [expr {$y - $ROW_P}]
        rect m1 [expr {-$xo - 0.48}] [expr {$y - 1.16}] [expr {$xo + 0.48}] [expr {$y2 + 1.16}]
        via {1 2} 0 [expr {($y + $y2) / 2}]
    }
}
set YLOW [expr {$YT0 - ($ROWS - 1) * $ROW_P}]

# BIAS RESISTOR
# Legs across the top, in series from VDDB at the left end of the lowest leg to NB at the left
# end of the highest. NB comes down the middle on metal 3, between the latches.
place $RBIAS 90 0 $YRB
set xh [expr {$RB_L / 2 + 1.0}]               ;# head centres
for {set i 0} {$i < $RB_N - 1} {incr i} {
    set x [expr {$i % 2 ? -$xh : $xh}]
    set ya [expr {$YRB + ($i - ($RB_N - 1) / 2.0) * $RP}]
    rect m1 [expr {$x - 0.5}] [expr {$ya - 0.29}] [expr {$x + 0.5}] [expr {$ya + $RP + 0.29}]
}
set yl [expr {$YRB - ($RB_N - 1) / 2.0 * $RP}]
set yn [expr {$YRB + ($RB_N - 1) / 2.0 * $RP}]
via 1 -$xh $yl
rect m2 [expr {-$xh - 0.16}] $YVDD [expr {-$xh + 0.16}] $yl
via 1 -$xh $yn
rect m2 -$xh [expr {$yn - 0.16}] 0 [expr {$yn + 0.16}]
via 2 0 $yn
rect m3 -0.2 [expr {$YLOW + 0.45}] 0.2 $yn

# VDDB AND TRACKS
set xv [expr {$xh + 0.5}]
rect m2 -$xv [expr {$YVDD - 0.25}] $xv [expr {$YVDD + 0.25}]
foreach {net y} [array get ytrk] {
    set xw [expr {$XL + ([string match IN* $net] ? $c2 : $uo) + 0.3}]
    rect m4 -$xw [expr {$y - $TRACK_W / 2}] $xw [expr {$y + $TRACK_W / 2}]
}

# RING AND PORTS
draw_vias
set VIAS {}
select top cell
lassign [box values] bx1 by1 bx2 by2
set RX [g [expr {max(-$bx1, $bx2) + 0.8}]]
set RT [g [expr {$by2 + 0.8}]]
set RB [g [expr {$by1 - 0.8}]]
foreach {x1 y1 x2 y2} [list [expr {-$RX - 0.6}] $RT [expr {$RX + 0.6}] [expr {$RT + 0.6}] \
                            [expr {-$RX - 0.6}] [expr {$RB - 0.6}] [expr {$RX + 0.6}] $RB \
                            [expr {-$RX - 0.6}] [expr {$RB - 0.6}] -$RX [expr {$RT + 0.6}] \
                            $RX [expr {$RB - 0.6}] [expr {$RX + 0.6}] [expr {$RT + 0.6}]] {
    rect psd $x1 $y1 $x2 $y2
    foreach {layer d} {li 0.05 m1 0.1 psc 0.215 mcon 0.215} {
        rect $layer [expr {$x1 + $d}] [expr {$y1 + $d}] [expr {$x2 - $d}] [expr {$y2 - $d}]
    }
}
# VSS bars of the tail rows, out to the ring
for {set r 0} {$r < $ROWS} {incr r} {
    set y [expr {$YT0 - $r * $ROW_P - 0.45}]
    rect m2 [expr {-$RX - 0.3}] [expr {$y - 0.16}] [expr {$RX + 0.3}] [expr {$y + 0.16}]
    via 1 [expr {-$RX - 0.3}] $y
    via 1 [expr {$RX + 0.3}] $y
}
draw_vias

lbl VSS m1 0 [expr {$RT + 0.3}]
lbl VDDB m2 0 $YVDD
foreach name {MN QN MP QP INP INN} {lbl $name m4 0 $ytrk($name)}

# OUTPUT
select top cell
lassign [box values] bx1 by1 bx2 by2
puts "DUBLO div2: [format %.2f [expr {$bx2 - $bx1}]] x [format %.2f [expr {$by2 - $by1}]] um"
gds write $OUT/dublo_div2.gds
quit -noprompt
