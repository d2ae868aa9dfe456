# FLOORPLAN (um)
# The coil edge is the top edge and the transmitter's edge the bottom one. x is measured from the
# core's centre line, y from the bottom edge.
set TOP_GAP   6.0      ;# coil edge to the core, room for the TP, CT and TN pads
set BUF_GAP   2.0      ;# core to each tank buffer
set TRACK_P   0.8      ;# channel and trim-pin track pitch
set CH_GAP    1.0      ;# trim drivers to the first channel track
set BAND_H    5.0      ;# trim drivers to the feed: trim pins and VDDC
set CLK_GAP   2.0      ;# feed to the carrier tracks, and carrier tracks to the divide-by-2
set BOT_GAP   2.0      ;# divide-by-2 to the bottom edge
set SIDE_GAP  1.5      ;# between the blocks of the divider row
set CT_W      8.0      ;# CT strap, metal 5
set PAD_W     4.0      ;# TP and TN pads, metal 5
set CLK_W     0.4      ;# carrier routes
set DUMMY_W   2.4      ;# QN dummy MIM side, the drawn converter's input at 2.44 GHz

# Sites in dublo_buffer's own coordinates that its metal leaves free
set BUF_IN    -8.92                       ;# input's metal 4 strip
set BUF_OUT   {7.5 2.05}                  ;# output's top bar
set BUF_VSS   {-2.82 4.97 7.47 10.0 11.15} ;# VSS rail: its height, then the gaps in its metal 2
set BUF_VDDB  {6.52 0.0 1.72 2.35 4.09}   ;# VDDB rail, the same way

# Channel tracks from the trim drivers (bottom) to the core (top). A driver's pin sits under the
# core pin of G2 (G1's pin) and of S4 (G3's pin), so G1 and G3 take the lowest tracks.
set CHANNEL {G1 G3 G0 S0 S1 G2 S2 S3 G4 S4}
# Trim pins on the left edge, one track each from the top
set TRIM_PINS {TRIM0 TRIM1 TRIM2 TRIM3 TRIM4}

set OUT build/layout
file mkdir $OUT

# HELPERS
source layout/draw.tcl
proc hwire {layer y x1 x2 w} {rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]}
proc vwire {layer x y1 y2 w} {rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2}
# A macro pin: its metal, a label over all of it, and the port for the LEF
set NPORT 0
proc pin {name layer x1 y1 x2 y2 class use} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr ::NPORT]
    port class $class
    port use $use
}
# the block's bounding box, in its own coordinates
proc bbox {def} {
    set here [cellname list self]
    load $def
    select top cell
    set b [box values]
    load $here
    return $b
}
# a label's centre, in the block's own coordinates. findlabel leaves the box where it was when
# the label is missing, so the box is first set outside the block and a box still there is an error.
proc label_at {def name} {
    set here [cellname list self]
    load $def
    select top cell
    lassign [box values] - - bx2 by2
    box [expr {$bx2 + 10}]um [expr {$by2 + 10}]um [expr {$bx2 + 10}]um [expr {$by2 + 10}]um
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    load $here
    if {$x1 > $bx2 || $y1 > $by2} {error "no label $name in $def"}
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}
proc inst {def orient x y name} {
    place $def $orient $x $y
    identify $name
}

# BLOCKS
# Read as they were written, so the macro carries each block's own GDS.
gds readonly true
foreach block {dublo_core dublo_trim dublo_feed dublo_buffer dublo_div2 dublo_div4} {
    gds read $OUT/$block.gds
    set BOX($block) [bbox $block]
}
# the core's start-boost supplies, its BODY bar and its bank lines
foreach name {VDDC VDDB BODY A0 A1 A2 A3 A4 B0 B1 B2 B3 B4} {set CORE_PIN($name) [label_at dublo_core $name]}
load dublo -silent
proc x1 {b} {lindex $::BOX($b) 0}
proc y1 {b} {lindex $::BOX($b) 1}
proc x2 {b} {lindex $::BOX($b) 2}
proc y2 {b} {lindex $::BOX($b) 3}
proc h {b} {expr {[y2 $b] - [y1 $b]}}

# COLUMN OF BLOCKS
# Core, trim drivers (upside down, outputs up), feed, and the divider row, top to bottom.
set NCH [llength $CHANNEL]
set CH_H [expr {$CH_GAP + ($NCH - 1) * $TRACK_P + 2.2}]
set H [expr {$TOP_GAP + [h dublo_core] + $CH_H + [h dublo_trim] + $BAND_H + [h dublo_feed] \
             + 2 * $CLK_GAP + [h dublo_div2] + $BOT_GAP}]
set YCORE [expr {$H - $TOP_GAP - [y2 dublo_core]}]
set YCB [expr {$YCORE + [y1 dublo_core]}]                     ;# core bottom
set YTT [expr {$YCB - $CH_H}]                                ;# trim top
set YTRIM [expr {$YTT + [y1 dublo_trim]}]                    ;# upside down, y1 is its top
set XTRIM [expr {-([x1 dublo_trim] + [x2 dublo_trim]) / 2.0}]
set YTB [expr {$YTT - [h dublo_trim]}]                       ;# trim bottom
set YFEED [expr {$YTB - $BAND_H - [y2 dublo_feed]}]
set YFB [expr {$YFEED + [y1 dublo_feed]}]                     ;# feed bottom
set YCLK [expr {$YFB - $CLK_GAP}]                            ;# carrier tracks
set YDIV [expr {$YCLK - $CLK_GAP - [y2 dublo_div2]}]

# The tank buffers, mirror images about the centre line, level with the core's top. The left
# one is flipped, so that each buffer's input faces its tank node.
set XBUF [expr {[x2 dublo_core] + $BUF_GAP - [x1 dublo_buffer]}]
set YBUF [expr {$H - $TOP_GAP - [y2 dublo_buffer]}]
set HALF_W [expr {$XBUF + [x2 dublo_buffer] + 0.525}]   ;# room for the carrier column at the edge
set W [expr {2 * $HALF_W}]
set XC $HALF_W
proc X {x} {expr {$::XC + $x}}

inst dublo_core "" [X 0] $YCORE XCORE
inst dublo_buffer h [X -$XBUF] $YBUF XBUFP
inst dublo_buffer "" [X $XBUF] $YBUF XBUFN
inst dublo_trim v [X $XTRIM] $YTRIM XTRIM
inst dublo_feed "" [X 0] $YFEED XFEED

# Divider row: the divide-by-2 on the centre line, the converter and the divide-by-4 on its right,
# each input level with the output that feeds it.
set YCONV [expr {$YDIV + 2.8 - 0.8}]
set XCONV [expr {[x2 dublo_div2] + $SIDE_GAP - [x1 dublo_buffer]}]
set XDIV4 [expr {$XCONV + [x2 dublo_buffer] + $SIDE_GAP - [x1 dublo_div4]}]
set YDIV4 [expr {$YCONV + 0.8 + 3.0}]
inst dublo_div2 "" [X 0] $YDIV XDIV2
inst dublo_buffer "" [X $XCONV] $YCONV XCONV
inst dublo_div4 "" [X $XDIV4] $YDIV4 XDIV4
puts "DUBLO macro: [format %.2f $W] x [format %.2f $H] um, [format %.0f [expr {$W * $H}]] um2"

# TANK PINS AND ROUTES
# TP and TN leave the core's spines at its top, where a metal 4 pad takes a via field to the
# metal 5 pin on the coil edge. Each spine also feeds its buffer's input strip straight across.
set YPAD [expr {$YCORE + [y2 dublo_core] - 0.13}]   ;# the spines' top
foreach s {-1 1} name {TP TN} {
    set x [expr {$s * 26.71}]
    rect m4 [X [expr {$x - 1.5}]] [expr {$YPAD - 1.0}] [X [expr {$x + 1.5}]] [expr {$H - 0.8}]
    foreach dx {-0.8 0.8} {foreach y [list [expr {$H - 1.8}] [expr {$H - 3.4}]] {via 4 [X [expr {$x + $dx}]] $y}}
    pin $name m5 [X [expr {$x - $PAD_W / 2}]] [expr {$H - 4.3}] [X [expr {$x + $PAD_W / 2}]] $H inout analog
    set yb [expr {$YBUF + 0.8}]
    set xin [expr {$s * ($XBUF + $BUF_IN)}]
    hwire m4 $yb [X [expr {$s * 26.5}]] [X $xin] 1.2
}

# CT runs on metal 5 down the centre line, over the core and the trim drivers, to a via field on
# the feed's top-plate metal 4 between its feed legs.
pin CT m5 [X [expr {-$CT_W / 2}]] [expr {$H - 4.3}] [X [expr {$CT_W / 2}]] $H inout analog
rect m5 [X [expr {-$CT_W / 2}]] [expr {$YFEED + 45.0}] [X [expr {$CT_W / 2}]] $H
foreach dx {-2.4 -0.8 0.8 2.4} {foreach dy {45.8 47.4 49.0} {via 4 [X $dx] [expr {$YFEED + $dy}]}}

# TRIM CHANNEL
# Each gate and channel line takes one metal 2 track between the drivers' pins (metal 3, below)
# and the core's (metal 3, above).
proc trim_x {name} {
    set k [string index $name 1]
    expr {$::XTRIM + 7.2 * $k + ([string index $name 0] eq "G" ? 5.2 : 8.05)}
}
proc core_x {name} {
    set k [string index $name 1]
    expr {([string index $name 0] eq "G" ? -1 : 1) * (4.95 + 0.8 * $k)}
}
set n 0
foreach name $CHANNEL {
    set y [expr {$YTT + $CH_GAP + $n * $TRACK_P}]
    set xb [trim_x $name]; set xt [core_x $name]
    vwire m3 [X $xb] $YTT [expr {$y + 0.2}] 0.4
    vwire m3 [X $xt] [expr {$y - 0.2}] [expr {$YCB + 0.2}] 0.4
    # where the two metal 3 lines overlap, they need no track
    if {abs($xb - $xt) >= 0.4} {
        hwire m2 $y [X [expr {min($xb, $xt) - 0.185}]] [X [expr {max($xb, $xt) + 0.185}]] 0.32
        via 2 [X $xb] $y
        via 2 [X $xt] $y
    }
    incr n
}

# TRIM PINS
# Metal 2 tracks under the drivers, out to the left edge
set n 0
foreach name $TRIM_PINS {
    set y [expr {$YTB - 1.0 - $n * $TRACK_P}]
    set x [expr {$XTRIM + 2.1 + 7.2 * $n}]
    vwire m3 [X $x] [expr {$y - 0.2}] [expr {$YTB + 0.5}] 0.4
    via 2 [X $x] $y
    hwire m2 $y 0 [X [expr {$x + 0.185}]] 0.32
    pin $name m2 0 [expr {$y - 0.16}] 0.8 [expr {$y + 0.16}] input signal
    incr n
}

# SUPPLIES
# The straps, buses and via fields are sized for under 5 mV of drop at the worst currents
# (Recorded runs, Supply drop). VSS takes the outer and VDDB the inner metal 5 strap of each side,
# over the tank buffers and down to the bottom edge, where they are pinned. Every via field has
# its own pitch per layer, denser than the blocks' default.
set FINE {1 0.5 2 0.6 3 0.6 4 1.6}
set VSS_IN [expr {$XBUF + 4.0}]
set VDDB_IN [expr {$XBUF - 1.6}]
set VDDB_OUT [expr {$XBUF + 2.4}]
set XSV [expr {$XBUF + 10.57}]               ;# VSS stacks, inside the VSS strap
set XVDDB [expr {$XBUF + 0.4}]               ;# VDDB stacks, on the VDDB strap's centre
foreach s {-1 1} {
    rect m5 [X [expr {$s * $VSS_IN}]] 0 [X [expr {$s * $HALF_W}]] $H
    rect m5 [X [expr {$s * $VDDB_IN}]] 0 [X [expr {$s * $VDDB_OUT}]] [expr {$H - 4.0}]
}
pin VSS m5 [X [expr {-$HALF_W}]] 0 [X [expr {-$VSS_IN}]] 1.6 inout ground
pin VDDB m5 [X [expr {-$VDDB_OUT}]] 0 [X [expr {-$VDDB_IN}]] 1.6 inout power

# A rail of metal 1 taken up to metal 4: via 1 within the rail, via 2 and 3 on wider metal
proc rail_field {x1 x2 y h} {
    via_field {1} [X $x1] [expr {$y - $h / 2}] [X $x2] [expr {$y + $h / 2}] $::FINE
    via_field {2 3} [X $x1] [expr {$y - 0.55}] [X $x2] [expr {$y + 0.55}] $::FINE
}

# Tank buffers: fields on each rail where the buffer's metal 2 leaves room, joined on metal 4 under
# their strap. Returns the two rails' heights.
proc buffer_rails {s xb yb} {
    set ys [expr {$yb + [lindex $::BUF_VSS 0]}]
    set yd [expr {$yb + [lindex $::BUF_VDDB 0]}]
    foreach {x1 x2} [lrange $::BUF_VSS 1 end] {rail_field [expr {$s * ($xb + $x1)}] [expr {$s * ($xb + $x2)}] $ys 0.4}
    foreach {x1 x2} [lrange $::BUF_VDDB 1 end] {rail_field [expr {$s * ($xb + $x1)}] [expr {$s * ($xb + $x2)}] $yd 0.4}
    rect m4 [X [expr {$s * ($xb + 4.97)}]] [expr {$ys - 0.6}] [X [expr {$s * ($xb + 11.15)}]] [expr {$ys + 0.6}]
    rect m4 [X [expr {$s * ($xb - 0.6)}]] [expr {$yd - 0.6}] [X [expr {$s * ($xb + 4.09)}]] [expr {$yd + 0.6}]
    return [list $ys $yd]
}
foreach s {-1 1} {
    lassign [buffer_rails $s $XBUF $YBUF] yvss yvddb
    foreach x {6.0 10.3} {via 4 [X [expr {$s * ($XBUF + $x)}]] $yvss}
    foreach x {0.0 1.6} {via 4 [X [expr {$s * ($XBUF + $x)}]] $yvddb}
}

# Core: the pair's source bar carries the core's whole current. It leaves at both ends of the bar
# under the TP and TN spines, on a short metal 2 neck that keeps the spines' load to VSS small, for
# a metal 2 and 3 plate beside them. The plate joins a bus above the core, and that bus reaches the
# VSS straps over the buffers.
set YPL [expr {$YCORE - 4.5}]
set YBT1 [expr {$H - 5.4}]
set YBT2 [expr {$H - 2.0}]
foreach s {-1 1} {
    rect m2 [X [expr {$s * 24.5}]] [expr {$YCORE - 1.0}] [X [expr {$s * 28.0}]] [expr {$YCORE + 1.0}]
    rect m2 [X [expr {$s * 27.6}]] $YPL [X [expr {$s * 34.4}]] $YBT2
    rect m3 [X [expr {$s * 27.6}]] $YPL [X [expr {$s * 34.4}]] $YBT2
    via_field {2} [X [expr {$s * 27.8}]] [expr {$YPL + 0.2}] [X [expr {$s * 34.2}]] [expr {$YBT2 - 0.2}] $FINE
    rect m2 [X [expr {$s * 34.4}]] $YBT1 [X [expr {$s * ($HALF_W - 0.2)}]] $YBT2
    rect m3 [X [expr {$s * 34.4}]] $YBT1 [X [expr {$s * ($HALF_W - 0.2)}]] $YBT2
    via_field {3 4} [X [expr {$s * ($VSS_IN + 0.2)}]] $YBT1 [X [expr {$s * ($HALF_W - 0.2)}]] $YBT2 $FINE
}

# Core and feed rings, out to the VSS straps below the buffers
foreach s {-1 1} {
    foreach y [list [expr {$YCORE - 45.0}] [expr {$YCORE - 70.0}] [expr {$YFEED - 30.0}] [expr {$YFEED + 30.0}]] {
        hwire m1 $y [X [expr {$s * 34.2}]] [X [expr {$s * $XSV}]] 0.6
        via {1 2 3 4} [X [expr {$s * $XSV}]] $y
    }
}

# Trim drivers: VSS at both ends, VDDB at the right end
set YTS [expr {$YTRIM + 1.2}]
set YTD [expr {$YTRIM - 2.85}]
foreach s {-1 1} {
    hwire m2 $YTS [X [expr {$s * ($XTRIM + 37.0)}]] [X [expr {$s * $XSV}]] 0.5
    via {2 3 4} [X [expr {$s * $XSV}]] $YTS
}
hwire m2 $YTD [X [expr {$XTRIM + 37.0}]] [X $XVDDB] 0.5
via {2 3 4} [X $XVDDB] $YTD

# VDDC: a metal 4 strap across the macro over the feed's VDDC head, pinned at both side edges, and
# a via field from the head up into it. The trim drivers' VDDC track comes down to it on one metal
# 3 line between the pins of bits 2 and 3.
set YVS1 [expr {$YTB - $BAND_H - 4.9}]
set YVS2 [expr {$YTB - $BAND_H + 0.1}]
pin VDDC m4 0 $YVS1 $W $YVS2 inout power
via_field {1 2 3} [X -6.4] [expr {$YFEED + 51.75}] [X 6.4] [expr {$YFEED + 53.6}] $FINE
set XV [expr {$XTRIM + 20.1}]
set YVT [expr {$YTRIM - 3.75}]
vwire m3 [X $XV] [expr {$YVS2 - 0.6}] [expr {$YVT + 0.2}] 0.4
via 2 [X $XV] $YVT
via 3 [X $XV] [expr {$YVS2 - 0.6}]

# The core's start-boost network: VDDC up from the strap to the core's bottom edge on metal 4, and
# VDDB from the right-hand strap to the core's right edge on metal 4, below the tank buffer
lassign $CORE_PIN(VDDC) xc yc
vwire m4 [X $xc] [expr {$YVS2 - 0.6}] [expr {$YCORE + $yc}] 0.4
lassign $CORE_PIN(VDDB) xb yb
hwire m4 [expr {$YCORE + $yb}] [X $xb] [X $XVDDB] 0.4
via 4 [X $XVDDB] [expr {$YCORE + $yb}]

# DIVIDER ROW
# Carriers: each buffer output drops on metal 3 along the side edge to the bottom edge. At the
# carrier track each takes a metal 4 branch to a metal 3 drop just outside the divide-by-2's own
# lines, then a metal 4 jog of the same shape into its input bar. INP lies 4.8 um above INN, so CLKP
# jogs up and CLKN down, and both branches keep one length and one layer.
set XOUT [expr {$XBUF + [lindex $BUF_OUT 0]}]
set YOUT [expr {$YBUF + [lindex $BUF_OUT 1]}]
set XCOL [expr {$HALF_W - 0.55}]            ;# carrier column, under the VSS strap's outer edge
set YJOG [expr {$YDIV - 5.6}]
foreach s {-1 1} name {CLKP CLKN} yin [list [expr {$YDIV - 3.2}] [expr {$YDIV - 8.0}]] {
    via 2 [X [expr {$s * $XOUT}]] $YOUT
    hwire m3 $YOUT [X [expr {$s * ($XCOL - 0.2)}]] [X [expr {$s * ($XOUT + 0.185)}]] $CLK_W
    vwire m3 [X [expr {$s * $XCOL}]] 0 [expr {$YOUT + 0.2}] $CLK_W
    pin $name m3 [X [expr {$s * $XCOL - $CLK_W / 2}]] 0 [X [expr {$s * $XCOL + $CLK_W / 2}]] 1.0 output signal
    hwire m4 $YCLK [X [expr {$s * $XCOL}]] [X [expr {$s * 5.5}]] $CLK_W
    via 3 [X [expr {$s * $XCOL}]] $YCLK
    via 3 [X [expr {$s * 5.5}]] $YCLK
    vwire m3 [X [expr {$s * 5.5}]] $YJOG $YCLK $CLK_W
    via 3 [X [expr {$s * 5.5}]] $YJOG
    hwire m4 $YJOG [X [expr {$s * 4.6}]] [X [expr {$s * 5.5}]] $CLK_W
    vwire m4 [X [expr {$s * 4.6}]] [expr {min($yin, $YJOG) - $CLK_W / 2}] [expr {max($yin, $YJOG) + $CLK_W / 2}] $CLK_W
    hwire m4 $yin [X [expr {$s * 3.4}]] [X [expr {$s * 4.6}]] $CLK_W
}

# Q2 from the converter's output to the divide-by-4's input, on metal 2
hwire m2 [expr {$YCONV + 0.8}] [X [expr {$XCONV + 10.44}]] [X [expr {$XDIV4 - 0.5}]] 0.32

# QP to the converter's input strip, QN to its dummy load on the left, both on metal 4
hwire m4 [expr {$YDIV + 2.8}] [X 3.9] [X [expr {$XCONV - 8.9}]] 0.4
lassign [mkdef sky130_fd_pr__cap_mim_m3_1 w $DUMMY_W l $DUMMY_W] MDEF mw mh
set XDUM [expr {[x1 dublo_div2] - $SIDE_GAP - $mw / 2}]
place $MDEF h [X $XDUM] [expr {$YDIV + 5.2}]
hwire m4 [expr {$YDIV + 5.2}] [X [expr {$XDUM + 0.2}]] [X -3.9] 0.4

# Divider-row supplies: a metal 4 bus each, joined to the straps by via 4 fields and to each
# block's rail by via fields
set YBV [expr {$YDIV + 12.5}]
set YBS [expr {$YDIV - 22.44}]
rect m4 [X [expr {-$VDDB_OUT}]] [expr {$YBV - 1.0}] [X $VDDB_OUT] [expr {$YBV + 1.0}]
rect m4 [X [expr {-$HALF_W + 0.2}]] [expr {$YBS - 1.0}] [X [expr {$HALF_W - 0.2}]] [expr {$YBS + 1.0}]
foreach s {-1 1} {
    via_field {4} [X [expr {$s * ($VDDB_IN + 0.2)}]] [expr {$YBV - 1.0}] [X [expr {$s * ($VDDB_OUT - 0.2)}]] [expr {$YBV + 1.0}] $FINE
    via_field {4} [X [expr {$s * ($VSS_IN + 0.2)}]] [expr {$YBS - 1.0}] [X [expr {$s * ($HALF_W - 0.2)}]] [expr {$YBS + 1.0}] $FINE
    via_field {2 3} [X [expr {$s * 0.6}]] [expr {$YBV - 0.55}] [X [expr {$s * 4.9}]] [expr {$YBV + 0.55}] $FINE
    rail_field [expr {$s * 0.6}] [expr {$s * 9.2}] $YBS 0.4
}
lassign [buffer_rails 1 $XCONV $YCONV] yvss yvddb
rect m4 [X [expr {$XCONV + 4.97}]] $YBS [X [expr {$XCONV + 11.15}]] $yvss
rect m4 [X [expr {$XCONV + 0.0}]] $yvddb [X [expr {$XCONV + 4.09}]] $YBV
rail_field [expr {$XDIV4 + 0.5}] [expr {$XDIV4 + 13.5}] [expr {$YDIV4 + 2.15}] 0.5
rail_field [expr {$XDIV4 + 0.5}] [expr {$XDIV4 + 13.5}] [expr {$YDIV4 - 5.76}] 0.5
rect m4 [X [expr {$XDIV4 + 0.5}]] [expr {$YDIV4 + 1.9}] [X [expr {$XDIV4 + 13.5}]] $YBV
rect m4 [X [expr {$XDIV4 + 0.5}]] $YBS [X [expr {$XDIV4 + 13.5}]] [expr {$YDIV4 - 5.51}]
# the dummy's bottom plate, from its metal 4 strip on the outer side
vwire m4 [X [expr {$XDUM - $mw / 2 + 0.26}]] $YBS [expr {$YDIV + 5.2}] 0.48

# F8 straight down to the bottom edge
set XF8 [expr {$XDIV4 + 14.22}]
vwire m3 [X $XF8] 0 [expr {$YDIV4 - 4.0}] 0.37
pin F8 m3 [X [expr {$XF8 - 0.185}]] 0 [X [expr {$XF8 + 0.185}]] 1.0 output signal

# PROBED NETS
# Benches probe the bank nodes, the switch gates and channels, and the pair's body. Under a layout
# fault only the top cell's labels name nets, so they are labelled here as the schematic names
# them, with the underscore that signoff puts for the hierarchy's dot (Magic writes no label with
# a slash into the GDS). Each sits where the core labels the same net.
for {set k 0} {$k < 5} {incr k} {
    set x [expr {4.95 + 0.8 * $k}]
    foreach name [list A$k B$k] {
        lassign $CORE_PIN($name) xa ya
        lbl XCORE_$name m3 [X $xa] [expr {$YCORE + $ya}]
    }
    lbl G$k m3 [X -$x] [expr {$YCB + 0.1}]
    lbl S$k m3 [X $x] [expr {$YCB + 0.1}]
}
lassign $CORE_PIN(BODY) x y
lbl XCORE_BODY m1 [X $x] [expr {$YCORE + $y}]

# OUTPUT
draw_vias
select top cell
lassign [box values] bx1 by1 bx2 by2
puts "DUBLO bounding box $bx1 $by1 $bx2 $by2"
gds write $OUT/dublo.gds
lef write $OUT/dublo.lef -hide
set f [open $OUT/dublo.lef]
set lef [read $f]
close $f
set f [open $OUT/dublo.lef w]
puts -nonewline $f "# Generated by Magic's lef write from layout/dublo.tcl (make layout, then make lef); not edited by hand\n$lef"
close $f
quit -noprompt
