# SIZES
set LEG_L     1.36     ;# feed leg length (um), res_high_po_5p73
set LEG_GAP   2.0      ;# between the two legs (um)
set MIM_SIDE  30       ;# decoupling unit side (um)
set ROWS      3        ;# unit rows, two units a row
set PLATE_GAP 1.0      ;# between bottom plates, filled with metal 3 (um)
set HEAD_GAP  1.9      ;# CT heads' metal 3 above the array's MIM (capm.11 asks 1.34 um)
set RING_W    0.6      ;# substrate tap ring (um)

set OUT build/layout
file mkdir $OUT

# HELPERS
source layout/draw.tcl
cellname rename (UNNAMED) dublo_feed


# DECOUPLING ARRAY
# Two columns of three units. The left column is mirrored, so that every bottom-plate contact
# strip (metal 4 on VSS) faces outwards and the top plates join on metal 4 across the middle.
# The bottom plates are merged into one metal 3 sheet on VSS.
lassign [mkdef sky130_fd_pr__cap_mim_m3_1 w $MIM_SIDE l $MIM_SIDE] MDEF mbw mbh
set HPW [expr {$mbw / 2.0}]                 ;# bottom plate, half width
set HPH [expr {$mbh / 2.0}]                 ;# bottom plate, half height
set XU [expr {$HPW + $PLATE_GAP / 2.0}]     ;# unit centres at -XU and XU
set YP [expr {$mbh + $PLATE_GAP}]           ;# row pitch
lassign [measure $MDEF mimcc] - - TOPW TOPH   ;# top plate contact, outer side and half height
for {set r 0} {$r < $ROWS} {incr r} {
    set y [expr {($r - ($ROWS - 1) / 2.0) * $YP}]
    place $MDEF h -$XU $y
    place $MDEF "" $XU $y
}
set YA [expr {($ROWS - 1) / 2.0 * $YP}]     ;# centre of the top row
rect m3 [expr {-$XU - $HPW}] [expr {-$YA - $HPH}] [expr {$XU + $HPW}] [expr {$YA + $HPH}]
set XCT [expr {$XU + $TOPW}]
rect m4 -$XCT [expr {-$YA - $TOPH}] $XCT [expr {$YA + $TOPH}]

# FEED LEGS
# Both legs are one generated device, heads and all, placed twice: the heads carry about 40% of
# each leg's resistance and most of its corner spread.
lassign [mkdef sky130_fd_pr__res_high_po_5p73 l $LEG_L guard 0] RDEF rbw rbh
lassign [measure $RDEF metal1] - - HW HEAD_OUT   ;# head metal 1, half width and outer end
lassign [measure $RDEF ppolyres] - - - BODY
set HEAD_IN [expr {$BODY + 0.1}]            ;# head metal 1 used, inner end
set YR [expr {$YA + $MIM_SIDE / 2.0 + $HEAD_GAP + $HEAD_OUT}]
set XR [expr {$rbw / 2.0 + $LEG_GAP / 2.0}]
foreach s {-1 1} {
    place $RDEF "" [expr {$s * $XR}] $YR
    via_field {1 2 3} [expr {$s * $XR - $HW}] [expr {$YR - $HEAD_OUT}] [expr {$s * $XR + $HW}] [expr {$YR - $HEAD_IN}]
}
# CT from both lower heads down to the top plates
rect m4 [expr {-$XR - $HW}] [expr {$YA + $TOPH - 1.0}] [expr {$XR + $HW}] [expr {$YR - $HEAD_IN}]
# VDDC across both upper heads
rect m1 [expr {-$XR - $HW}] [expr {$YR + $HEAD_IN}] [expr {$XR + $HW}] [expr {$YR + $HEAD_OUT}]

# RING AND PORTS
set RX [expr {$XU + $HPW + 1.5}]
set RB [expr {-$YA - $HPH - 1.5}]
set RT [expr {$YR + $HEAD_OUT + 1.5}]
foreach {x1 y1 x2 y2} [list [expr {-$RX - $RING_W}] [expr {$RB - $RING_W}] [expr {$RX + $RING_W}] $RB \
                            [expr {-$RX - $RING_W}] $RT [expr {$RX + $RING_W}] [expr {$RT + $RING_W}] \
                            [expr {-$RX - $RING_W}] [expr {$RB - $RING_W}] -$RX [expr {$RT + $RING_W}] \
                            $RX [expr {$RB - $RING_W}] [expr {$RX + $RING_W}] [expr {$RT + $RING_W}]] {
    rect psd $x1 $y1 $x2 $y2
    foreach {layer d} {li 0.05 m1 0.1 psc 0.215 mcon 0.215} {
        rect $layer [expr {$x1 + $d}] [expr {$y1 + $d}] [expr {$x2 - $d}] [expr {$y2 - $d}]
    }
}
# bottom plates to the ring on both sides
foreach s {-1 1} {
    rect m3 [expr {$s * ($XU + $HPW)}] [expr {-$YA - $HPH}] [expr {$s * ($RX + $RING_W)}] [expr {$YA + $HPH}]
    set x [expr {$s * ($RX + $RING_W / 2.0)}]
    via_field {1 2} [expr {$x - 0.2}] [expr {-$YA - $HPH + 0.4}] [expr {$x + 0.2}] [expr {$YA + $HPH - 0.4}]
}
draw_vias

lbl VSS m1 0 [expr {$RB - $RING_W / 2.0}]
lbl VDDC m1 0 [expr {$YR + ($HEAD_IN + $HEAD_OUT) / 2.0}]
lbl CT m4 0 0

# OUTPUT
select top cell
lassign [box values] bx1 by1 bx2 by2
puts "DUBLO feed: [format %.2f [expr {$bx2 - $bx1}]] x [format %.2f [expr {$by2 - $by1}]] um, [expr {2 * $ROWS}] units of $MIM_SIDE x $MIM_SIDE um"
gds write $OUT/dublo_feed.gds
quit -noprompt
