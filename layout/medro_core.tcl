# MEDRO core layout

set outdir build/layout
if {[info exists ::env(LAYOUT_DIR)]} {set outdir $::env(LAYOUT_DIR)}
file mkdir $outdir

# Drawing primitives, in um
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

proc pin {name layer x y {size 0.2}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    label $name c $layer
    port make
}

# Draw a generator's device in a cell of its own and place its centre on (x, y)
proc place {name type params x y} {
    set parent [cellname list self]
    set cell ${parent}_$name
    cellname create $cell
    pushstack $cell
    sky130::${type}_draw $params
    popstack
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
}

# Place one generated MOSFET centred on (x, y) and return its terminal geometry.
# The generator puts the first finger's drain on the left, so even columns are
# drains and odd columns sources. Its guard ring gets first metal on the sides
# named in sides (t, b).
proc mos {name type x y w l nf {sides {}}} {
    set params [dict merge [sky130::${type}_defaults] [list w $w l $l nf $nf topc 1 botc 1 \
        viagt [expr {"t" in $sides ? 100 : 0}] viagb [expr {"b" in $sides ? 100 : 0}]]]
    place $name $type $params $x $y

    set gap [expr {[string match *pfet* $type] ? 0.32 : 0.275}]
    set pitch [expr {$l + 0.29}]
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend cols [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set fingers {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend fingers [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
    }
    set ringx [expr {($nf * $pitch + 0.29 + 0.85) / 2.0}]
    set ringy [expr {$w / 2.0 + $gap + 0.51}]
    return [dict create x $x y $y w $w l $l cols $cols fingers $fingers \
        top [expr {$y + $w / 2.0 + $gap}] bottom [expr {$y - $w / 2.0 - $gap}] \
        left [expr {$x - $ringx}] right [expr {$x + $ringx}] \
        ringtop [expr {$y + $ringy}] ringbottom [expr {$y - $ringy}]]
}

# Join the gate contacts of fingers first to last on one side (top or bottom)
proc gatebar {dev side first last} {
    set f [dict get $dev fingers]
    set h [expr {[dict get $dev l] / 2.0 - 0.02}]
    set y [dict get $dev $side]
    rect m1 [expr {[lindex $f $first] - $h}] [expr {$y - 0.115}] [expr {[lindex $f $last] + $h}] [expr {$y + 0.115}]
}

proc col {dev k} { lindex [dict get $dev cols] $k }
proc finger {dev k} { lindex [dict get $dev fingers] $k }

# Tie a guard ring's metal bar to a second-metal bus lying over it
proc ringbus {dev side {x1 {}} {x2 {}}} {
    set y [dict get $dev ring$side]
    set left [dict get $dev left]
    set right [dict get $dev right]
    if {$x1 eq {}} {set x1 $left}
    if {$x2 eq {}} {set x2 $right}
    hwire m2 $x1 $x2 $y 0.6
    set n [expr {max(1, int(($right - $left) / 4.0))}]
    for {set k 0} {$k <= $n} {incr k} {
        via1 [expr {$left + 0.5 + $k * ($right - $left - 1.0) / $n}] $y
    }
}

proc newcell {name} {
    load $name
    select top cell
    erase *
    box values 0 0 0 0
}

proc finish {name} {
    global outdir
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc listall count total]
    puts "$name: Magic DRC errors $errors"
    if {$errors > 0} {set ::failed 1}
    gds write $outdir/$name.gds
}

# ------------------------------------------------------------------------------------
# OTA

proc draw_ota {} {
    newcell medro_ota

    # tail and sink row: 6 tail and 16 sink units between two dummies
    set row [mos row sky130_fd_pr__nfet_01v8 0 0 2 8 24 {t b}]
    gatebar $row top 1 22
    gatebar $row bottom 1 22
    set tailcols {6 12 18}
    set y0 [dict get $row y]

    # sources and dummies to vss
    ringbus $row bottom
    set ybus [dict get $row ringbottom]
    for {set k 1} {$k <= 23} {incr k 2} {
        via1 [col $row $k] $y0
        vwire m2 [col $row $k] $y0 $ybus
    }
    foreach k {0 24} {
        via1 [col $row $k] $y0
        vwire m2 [col $row $k] $y0 $ybus
    }
    foreach k {0 23} {
        rect m1 [expr {[finger $row $k] - 3.0}] [expr {[dict get $row bottom] - 0.115}] \
            [expr {[finger $row $k] + 3.0}] [expr {[dict get $row bottom] + 0.115}]
        via1 [finger $row $k] [dict get $row bottom]
        vwire m2 [finger $row $k] [dict get $row bottom] $ybus
        via1 [finger $row $k] [dict get $row top]
        vwire m2 [finger $row $k] [dict get $row top] [dict get $row bottom]
    }

    # drains: sink units to the out bus, tail units up on third metal
    set yout 3.3
    set ytail 4.5
    for {set k 2} {$k <= 22} {incr k 2} {
        set x [col $row $k]
        via1 $x $y0
        if {$k in $tailcols} {
            vwire m2 $x $y0 2.5
            via2 $x 2.5
            vwire m3 $x 2.5 $ytail 0.4
        } else {
            vwire m2 $x $y0 $yout
        }
    }
    hwire m2 [col $row 2] [col $row 22] $yout 0.6
    hwire m3 [col $row 6] [col $row 18] $ytail 0.6

    # input pair, M1 on the left and M2 on the right of a shared source
    set pair [mos pair sky130_fd_pr__nfet_01v8 0 15 16 8 2 {b}]
    set yp [dict get $pair y]
    via1 [col $pair 1] [expr {$yp - 6}]
    vwire m2 [col $pair 1] [expr {$yp - 6}] $ytail
    via2 [col $pair 1] $ytail

    # pair's ring to the row's ring
    vwire m1 -7 [dict get $pair ringbottom] [dict get $row ringtop] 0.3

    # gates out to the sides on first metal
    set xin [expr {[dict get $pair right] + 1.5}]
    rect m1 [expr {-$xin}] [expr {[dict get $pair top] - 0.115}] [expr {[finger $pair 0] + 3.98}] [expr {[dict get $pair top] + 0.115}]
    rect m1 [expr {[finger $pair 1] - 3.98}] [expr {[dict get $pair top] - 0.115}] $xin [expr {[dict get $pair top] + 0.115}]

    # mirror M3/M4 and second stage M7
    set mirror [mos mirror sky130_fd_pr__pfet_01v8_lvt 0 31 7.5 5 2 {t}]
    set ym [dict get $mirror y]
    gatebar $mirror top 0 1
    rect m1 [expr {[col $mirror 0] - 0.115}] [expr {$ym + 3.0}] [expr {[finger $mirror 0]}] [expr {[dict get $mirror top] + 0.115}]
    set m7 [mos m7 sky130_fd_pr__pfet_01v8_lvt 9.1 [expr {$ym - 0.25}] 8 1 1 {t}]
    set y7 [dict get $m7 y]

    # vdd bus over both rings
    ringbus $mirror top [dict get $mirror left] [dict get $m7 right]
    ringbus $m7 top
    set yvdd [dict get $mirror ringtop]
    via1 [col $mirror 1] [expr {$ym + 2.0}]
    vwire m2 [col $mirror 1] [expr {$ym + 2.0}] $yvdd
    via1 [col $m7 0] [expr {$y7 + 2.0}]
    vwire m2 [col $m7 0] [expr {$y7 + 2.0}] $yvdd

    # mirror and rc_a between the pair and the mirror
    set yband [expr {[dict get $pair ringtop] + 0.7}]
    via1 [col $pair 0] [expr {$yp + 6}]
    vwire m2 [col $pair 0] [expr {$yp + 6}] $yband
    hwire m2 [col $pair 0] [col $mirror 0] $yband
    via1 [col $mirror 0] [expr {$ym - 3.0}]
    vwire m2 [col $mirror 0] $yband [expr {$ym - 3.0}]

    via1 [col $pair 2] [expr {$yp + 6}]
    vwire m2 [col $pair 2] [expr {$yp + 6}] $yband
    hwire m2 [col $mirror 2] [dict get $m7 x] $yband
    via1 [col $mirror 2] [expr {$ym - 3.0}]
    vwire m2 [col $mirror 2] $yband [expr {$ym - 3.0}]
    via1 [dict get $m7 x] [dict get $m7 bottom]
    vwire m2 [dict get $m7 x] $yband [dict get $m7 bottom]

    # M7 drain to the out trunk
    set xtrunk 12.0
    via1 [col $m7 1] $y7
    hwire m2 [col $m7 1] $xtrunk $y7
    vwire m2 $xtrunk $yout $y7 0.4

    # C_C beside M7: top plate rc_b, bottom plate out
    set xc [expr {$xtrunk + 1.5 + 14.43}]
    set yc 21.0
    place cc sky130_fd_pr__cap_mim_m3_1 [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 27 l 27}] $xc $yc
    via2 $xtrunk $yc
    hwire m3 $xtrunk [expr {$xc - 14.6}] $yc 0.6

    # ports
    pin vss m2 [expr {[dict get $row left] + 1.0}] $ybus
    pin vdd m2 [expr {[dict get $mirror left] + 1.0}] $yvdd
    pin vbn m1 [finger $row 1] [dict get $row top]
    pin inn m1 [expr {-$xin + 0.3}] [dict get $pair top]
    pin inp m1 [expr {$xin - 0.3}] [dict get $pair top]
    pin out m2 $xtrunk [expr {$yout + 1.0}]
    pin rc_a m2 [expr {[col $mirror 2] + 1.0}] $yband
    pin rc_b m4 $xc $yc 1.0

    finish medro_ota
}

set cells {medro_ota}
if {[info exists ::env(LAYOUT_CELLS)]} {set cells $::env(LAYOUT_CELLS)}
set failed 0
foreach cell $cells {
    draw_[string range $cell 6 end]
}
if {$failed} {
    puts "layout: DRC errors, see above"
    exit 1
}
quit -noprompt
