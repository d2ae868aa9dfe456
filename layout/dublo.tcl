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
set STRAP_W   3.0      ;# VSS and VDDB straps, metal 5
set VDDC_W    2.4      ;# VDDC strap, metal 4
set BUS_W     1.0      ;# VSS and VDDB buses of the divider row, metal 4
set CLK_W     0.4      ;# carrier routes
set DUMMY_W   2.4      ;# QN dummy MIM side, the drawn converter's input at 2.44 GHz

# Sites in dublo_buffer's own coordinates that its metal leaves free
set BUF_IN    -8.92             ;# input's metal 4 strip
set BUF_VSS   {10.57 -2.82}     ;# VSS rail, clear of its metal 2
set BUF_VDDB  {3.22 6.52}       ;# VDDB rail, clear of its metal 2
set BUF_OUT   {7.5 2.05}        ;# output's top bar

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
set HALF_W [expr {$XBUF + [x2 dublo_buffer]}]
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
set YPAD [expr {$YCORE + 7.75}]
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

# VDDC
# One metal 3 line joins the trim drivers' VDDC track to the feed's VDDC head, between the pins of
# bits 2 and 3, and takes the metal 4 strap that runs to both side edges.
set XV [expr {$XTRIM + 20.1}]
set YVT [expr {$YTRIM - 3.75}]
set YVH [expr {$YFEED + 52.7}]
set YVS [expr {$YTB - 1.0 - 2 * $TRACK_P}]
vwire m3 [X $XV] [expr {$YVH - 0.2}] [expr {$YVT + 0.2}] 0.4
via 2 [X $XV] $YVT
via {1 2} [X $XV] $YVH
via 3 [X $XV] $YVS
pin VDDC m4 0 [expr {$YVS - $VDDC_W / 2}] $W [expr {$YVS + $VDDC_W / 2}] inout power

# SUPPLY STRAPS
# VSS on the outer and VDDB on the inner metal 5 strap of each side, from the buffers to the
# bottom edge, where they are pinned.
set XVSS [expr {$HALF_W - $STRAP_W / 2}]
lassign $BUF_VSS XBS YBS0
lassign $BUF_VDDB XBD YBD
set XVDDB [expr {$XBUF + $XBD}]
set YSTRAP [expr {$YBUF + [y2 dublo_buffer]}]
foreach s {-1 1} {
    rect m5 [X [expr {$s * $XVSS - $STRAP_W / 2}]] 0 [X [expr {$s * $XVSS + $STRAP_W / 2}]] $YSTRAP
    rect m5 [X [expr {$s * $XVDDB - $STRAP_W / 2}]] 0 [X [expr {$s * $XVDDB + $STRAP_W / 2}]] $YSTRAP
}
pin VSS m5 [X [expr {-$HALF_W}]] 0 [X [expr {-$HALF_W + $STRAP_W}]] 1.6 inout ground
pin VDDB m5 [X [expr {-$XVDDB - $STRAP_W / 2}]] 0 [X [expr {-$XVDDB + $STRAP_W / 2}]] 1.6 inout power

# Buffer rails: a stack on each, where the buffer's own metal 2 leaves room
foreach s {-1 1} {
    via {1 2 3 4} [X [expr {$s * ($XBUF + $XBS)}]] [expr {$YBUF + $YBS0}]
    via {1 2 3 4} [X [expr {$s * $XVDDB}]] [expr {$YBUF + $YBD}]
}
# Core and feed rings, out to the VSS straps below the buffers
set XSV [expr {$XBUF + $XBS}]
foreach s {-1 1} {
    foreach y [list [expr {$YCORE - 45.0}] [expr {$YCORE - 70.0}]] {
        hwire m1 $y [X [expr {$s * 35.0}]] [X [expr {$s * $XSV}]] 0.6
        via {1 2 3 4} [X [expr {$s * $XSV}]] $y
    }
    foreach y [list [expr {$YFEED - 30.0}] [expr {$YFEED + 30.0}]] {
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

# DIVIDER ROW
# Carriers: each buffer output drops on metal 3 to the bottom edge, in the gap between the straps. At the carrier track each
# takes a metal 4 branch to a metal 3 drop just outside the divide-by-2's own lines, then a metal 4
# jog of the same shape into its input bar; INP lies 4.8 um above INN, so CLKP jogs up and CLKN
# down, and both branches keep one length and one layer.
set XOUT [expr {$XBUF + [lindex $BUF_OUT 0]}]
set YOUT [expr {$YBUF + [lindex $BUF_OUT 1]}]
set XCOL [expr {$XBUF + 6.8}]                ;# carrier column, between the VDDB and VSS straps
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

# Divider-row supplies: a metal 4 bus each, joined to the straps
set YBV [expr {$YDIV + 12.5}]
set YBS [expr {$YDIV - 22.44}]
hwire m4 $YBV [X [expr {-$XVDDB}]] [X $XVDDB] $BUS_W
hwire m4 $YBS [X [expr {-$XSV}]] [X $XSV] $BUS_W
foreach s {-1 1} {
    via 4 [X [expr {$s * $XVDDB}]] $YBV
    via 4 [X [expr {$s * $XSV}]] $YBS
    via {2 3} [X [expr {$s * 3.0}]] $YBV
    via {1 2 3} [X [expr {$s * 3.0}]] $YBS
}
foreach {x y ybus stack} [list [expr {$XCONV + $XBD}] [expr {$YCONV + $YBD}] $YBV {1 2 3} \
                               [expr {$XCONV + $XBS}] [expr {$YCONV + $YBS0}] $YBS {1 2 3} \
                               [expr {$XDIV4 + 7.0}] [expr {$YDIV4 + 1.9}] $YBV {1 2 3} \
                               [expr {$XDIV4 + 7.0}] [expr {$YDIV4 - 5.4}] $YBS {1 2 3}] {
    via $stack [X $x] $y
    vwire m4 [X $x] [expr {min($y, $ybus) - 0.2}] [expr {max($y, $ybus) + 0.2}] 0.4
}
# the dummy's bottom plate, from its metal 4 strip on the outer side
vwire m4 [X [expr {$XDUM - $mw / 2 + 0.26}]] $YBS [expr {$YDIV + 5.2}] 0.48

# F8 straight down to the bottom edge
set XF8 [expr {$XDIV4 + 14.22}]
vwire m3 [X $XF8] 0 [expr {$YDIV4 - 4.0}] 0.37
pin F8 m3 [X [expr {$XF8 - 0.185}]] 0 [X [expr {$XF8 + 0.185}]] 1.0 output signal

# PROBED NETS
# Benches probe the bank nodes and the switch gates and channels. Under a layout fault only the
# top cell's labels name nets, so they are labelled here as the schematic names them.
for {set k 0} {$k < 5} {incr k} {
    set x [expr {4.95 + 0.8 * $k}]
    lbl XCORE/A$k m3 [X -$x] [expr {$YCORE - 26.0}]
    lbl XCORE/B$k m3 [X $x] [expr {$YCORE - 26.0}]
    lbl G$k m3 [X -$x] [expr {$YCB + 0.1}]
    lbl S$k m3 [X $x] [expr {$YCB + 0.1}]
}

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
