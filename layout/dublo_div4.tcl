# SIZES
set PITCH    1.4      ;# column pitch (um)
set L        0.15     ;# gate length (um)
set LEVEL_P  0.7      ;# channel track pitch (um)
set TRACK_W  0.26     ;# channel tracks (um)

set OUT build/layout
file mkdir $OUT

# HELPERS
source layout/draw.tcl
cellname rename (UNNAMED) dublo_div4

# The generator centres a one-ended device on its box, not on its diffusion: these are the
# diffusion centres of its pfet (pad below) and nfet (pad above) at L = 0.15 um.
set PO 0.18
set NO -0.155

# ROWS
# pfets stand on one line with their gate pads below, nfets hang from another with their pads
# above, and the channel between them carries one metal 2 track per net. Gates reach their track
# on metal 1 and drains on metal 3, while sources run on metal 1 straight out to their rail.
set YP 0.0                                    ;# foot of every pfet
set LV [list -0.9 [expr {-0.9 - $LEVEL_P}] [expr {-0.9 - 2 * $LEVEL_P}] [expr {-0.9 - 3 * $LEVEL_P}]]
set YN [expr {[lindex $LV 3] - 0.9}]          ;# head of every nfet
set YVDD [list 1.85 2.45]                     ;# n-tap under the VDDB rail
set YVSS [list [expr {$YN - 1.26 - 0.9}] [expr {$YN - 1.26 - 0.3}]]

# Each column holds a pfet and an nfet, as {name width left-strip right-strip}, and names
# their gate net.
set COLS {
    {XP11 0.84 VDDB a1}  {XN11 0.42 VSS x1}   q1
    {XP12 0.84 a1 x1}    {XN13 0.84 VSS b1}   IN
    {}                   {XN12 0.84 b1 y1}    x1
    {XP13 0.84 VDDB y1}  {XN14 1.26 q1 c1}    IN
    {XP14 1.26 VDDB q1}  {XN15 1.26 c1 VSS}   y1
    {XP21 0.84 VDDB a2}  {XN21 0.42 VSS x2}   q2
    {XP22 0.84 a2 x2}    {XN23 0.84 VSS b2}   q1
    {}                   {XN22 0.84 b2 y2}    x2
    {XP23 0.84 VDDB y2}  {XN24 0.84 q2 c2}    q1
    {XP24 1.26 VDDB q2}  {XN25 0.84 c2 VSS}   y2
    {XP31 1.5 VDDB F8}   {XN31 0.84 VSS F8}   q2
}
# Track of each net. A pfet drain beside an nfet drain (columns 3 and 8) keeps its track above
# the nfet's, so that their metal 3 risers do not meet.
array set LEVEL {y1 0 y2 0 x1 1 x2 1 q1 2 IN 3 q2 3}
# Nodes inside a stack join on metal 1 between neighbouring strips.
set JOINED {a1 a2 b1 b2 c1 c2}

# DEVICES
proc device {type w} {
    if {![info exists ::DEFS($type,$w)]} {
        set ends [expr {$type eq "pfet" ? "topc 0 botc 1" : "topc 1 botc 0"}]
        set ::DEFS($type,$w) [lindex [mkdef sky130_fd_pr__${type}_01v8 w $w l $::L nf 1 guard 0 {*}$ends] 0]
    }
    return $::DEFS($type,$w)
}

set k 0
foreach {p n gate} $COLS {
    set x [expr {$k * $PITCH}]
    # gate line from the pad(s) to the gate's track
    set y [lindex $LV $LEVEL($gate)]
    set top [expr {$p eq "" ? $y : $YP - 0.3}]
    set bot [expr {$YN + 0.3}]
    rect m1 [expr {$x - 0.145}] $bot [expr {$x + 0.145}] $top
    via 1 $x $y
    lappend PINS($gate) $x
    foreach dev [list $p $n] type {pfet nfet} {
        if {$dev eq ""} continue
        lassign $dev name w left right
        if {$type eq "pfet"} {
            place [device pfet $w] "" $x [expr {$YP + $w / 2 - $PO}]
            set y1 $YP; set y2 [expr {$YP + $w}]; set yv [expr {$YP + 0.25}]
        } else {
            place [device nfet $w] "" $x [expr {$YN - $w / 2 - $NO}]
            set y1 [expr {$YN - $w}]; set y2 $YN; set yv [expr {$YN - 0.21}]
        }
        foreach net [list $left $right] xs [list [expr {$x - 0.22}] [expr {$x + 0.22}]] {
            if {$net eq "VDDB"} {
                rect m1 [expr {$xs - 0.115}] [expr {$y2 - 0.05}] [expr {$xs + 0.115}] [expr {[lindex $YVDD 0] + 0.2}]
            } elseif {$net eq "VSS"} {
                rect m1 [expr {$xs - 0.115}] [expr {[lindex $YVSS 1] - 0.2}] [expr {$xs + 0.115}] [expr {$y1 + 0.05}]
            } elseif {$net in $JOINED} {
                lappend JOIN($net) $xs
            } elseif {$net eq "F8"} {
                via {1 2} $xs $yv
                lappend F8 $xs $yv
            } else {
                via {1 2} $xs $yv
                set yl [lindex $LV $LEVEL($net)]
                rect m3 [expr {$xs - 0.15}] $yl [expr {$xs + 0.15}] $yv
                via 2 $xs $yl
                lappend PINS($net) $xs
            }
        }
    }
    incr k
}

# stack nodes
foreach net $JOINED {
    lassign [lsort -real $JOIN($net)] xa xb
    set y [expr {[string index $net 0] eq "a" ? $YP + 0.58 : $YN - 0.58}]
    rect m1 [expr {$xa - 0.115}] [expr {$y - 0.1}] [expr {$xb + 0.115}] [expr {$y + 0.1}]
}

# output inverter drains
lassign $F8 xa ya xb yb
rect m3 [expr {$xa - 0.15}] $yb [expr {$xa + 0.15}] $ya

# CHANNEL TRACKS
set PINS(IN) [concat $PINS(IN) -0.8]
foreach net [array names PINS] {
    set xs [lsort -real $PINS($net)]
    set y [lindex $LV $LEVEL($net)]
    rect m2 [lindex $xs 0] [expr {$y - $TRACK_W / 2}] [lindex $xs end] [expr {$y + $TRACK_W / 2}]
}

# TAPS AND RAILS
set xl -1.0
set xr [expr {($k - 1) * $PITCH + 1.0}]
rect nwell [expr {$xl - 0.3}] [expr {$YP - 0.6}] [expr {$xr + 0.3}] [expr {[lindex $YVDD 1] + 0.4}]
foreach {y1 y2} [concat $YVDD $YVSS] diff {nsd psd} cont {nsc psc} {
    rect $diff $xl $y1 $xr $y2
    foreach {layer d} [list li 0.05 m1 0.05 $cont 0.215 mcon 0.215] {
        rect $layer [expr {$xl + $d}] [expr {$y1 + $d}] [expr {$xr - $d}] [expr {$y2 - $d}]
    }
}
draw_vias

# PORTS
lbl VDDB m1 [expr {$xr - 0.5}] [expr {([lindex $YVDD 0] + [lindex $YVDD 1]) / 2}]
lbl VSS m1 [expr {$xr - 0.5}] [expr {([lindex $YVSS 0] + [lindex $YVSS 1]) / 2}]
lbl IN m2 -0.6 [lindex $LV $LEVEL(IN)]
lbl F8 m3 $xa [expr {($ya + $yb) / 2}]

# OUTPUT
select top cell
lassign [box values] bx1 by1 bx2 by2
puts "DUBLO div4: [format %.2f [expr {$bx2 - $bx1}]] x [format %.2f [expr {$by2 - $by1}]] um"
gds write $OUT/dublo_div4.gds
quit -noprompt
