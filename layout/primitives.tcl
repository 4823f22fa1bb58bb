# MEDRO drawing primitives

# Boxes, wires, vias and pins, in um
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1,$x2)}]] [format %.3fum [expr {min($y1,$y2)}]] \
        [format %.3fum [expr {max($x1,$x2)}]] [format %.3fum [expr {max($y1,$y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.32}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.32}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc pin {name layer x y {size 0.2}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    label $name c $layer
    port make
}

# Start an empty top cell
proc newcell {name} {
    set ::top $name
    load $::top
    select top cell
    erase *
    box values 0 0 0 0
}

# Write the GDS before the DRC run: a DRC check leaves Magic's derived layers in a
# state in which the GDS loses the high-poly implant of all but one strip in a row.
proc finish {name} {
    global outdir
    gds write $outdir/$name.gds
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc listall count total]
    puts "$name: Magic DRC errors $errors"
    if {$errors > 0} {
        set ::failed 1
        foreach {why boxes} [drc listall why] {
            set first [lmap v [lindex $boxes 0] {format %.3f [expr {$v / 200.0}]}]
            puts "  $why ([llength $boxes]), first at $first um"
        }
    }
}

# Draw a generator's device in a cell of its own and place its centre on (x, y).
# A cell already drawn under that name is placed again.
proc place {name type params x y} {
    set cell ${::top}_$name
    if {[lsearch [cellname list allcells] $cell] < 0} {
        cellname create $cell
        pushstack $cell
        sky130::${type}_draw $params
        popstack
    }
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
}
