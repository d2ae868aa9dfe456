tech unlock *
snap internal
units microns

# Coordinates snap to the 5 nm grid.
proc g {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
proc cbox {layer x y w h} {rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]}
# Vias are drawn last, over the finished wires.
set VIAS {}
proc via {stack x y} {foreach n $stack {lappend ::VIAS [list $n $x $y]}}
proc draw_vias {} {
    foreach v $::VIAS {
        lassign $v n x y
        switch $n {
            1 {cbox m1 $x $y 0.32 0.32; cbox m2 $x $y 0.32 0.32; cbox via1 $x $y 0.26 0.26}
            2 {cbox m2 $x $y 0.37 0.37; cbox m3 $x $y 0.37 0.37; cbox via2 $x $y 0.28 0.28}
            3 {cbox m3 $x $y 0.40 0.62; cbox m4 $x $y 0.40 0.40; cbox via3 $x $y 0.32 0.32}
            4 {cbox m4 $x $y 1.20 1.20; cbox m5 $x $y 1.60 1.60; cbox via4 $x $y 1.18 1.18}
        }
    }
}
# Vias of a stack on a square grid inside a rectangle, with each layer's metal over all of it. Each
# via layer keeps its own pitch. The grid starts on the 5 nm grid, or a cut can snap 5 nm short
# and go missing from the GDS.
proc via_field {stack x1 y1 x2 y2 {pitch {1 0.8 2 0.8 3 0.8 4 1.6}}} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    set metals {1 {m1 m2} 2 {m2 m3} 3 {m3 m4} 4 {m4 m5}}
    foreach n $stack {
        foreach layer [dict get $metals $n] {rect $layer $x1 $y1 $x2 $y2}
        set p [dict get $pitch $n]
        set nx [expr {max(1, int(floor(($x2 - $x1) / $p)))}]
        set ny [expr {max(1, int(floor(($y2 - $y1) / $p)))}]
        set x0 [g [expr {($x1 + $x2 - ($nx - 1) * $p) / 2.0}]]
        set y0 [g [expr {($y1 + $y2 - ($ny - 1) * $p) / 2.0}]]
        for {set i 0} {$i < $nx} {incr i} {
            for {set j 0} {$j < $ny} {incr j} {
                via $n [expr {$x0 + $i * $p}] [expr {$y0 + $j * $p}]
            }
        }
    }
}
# generated device: cell, width, height (um)
set NDEF 0
proc mkdef {gen args} {
    set n gen[incr ::NDEF]
    box 0um 0um 0um 0um
    magic::gencell sky130::$gen $n {*}$args
    select cell $n
    set d [instance list celldef $n]
    lassign [box values] x1 y1 x2 y2
    delete
    return [list $d [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}
proc place {def orient x y} {
    if {$orient eq ""} {
        getcell $def child 0 0 parent [g $x]um [g $y]um
    } else {
        getcell $def $orient child 0 0 parent [g $x]um [g $y]um
    }
}
proc lbl {name layer x y} {
    box [g [expr {$x - 0.1}]]um [g [expr {$y - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$y + 0.1}]]um
    label $name c $layer
}

# Bounding box of some layers of a generated cell, in the cell's own coordinates
proc measure {def layers} {
    set here [cellname list self]
    load $def
    select top cell
    select clear
    select area $layers
    set b [select bbox]
    load $here
    return $b
}
