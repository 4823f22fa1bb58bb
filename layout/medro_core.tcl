# MEDRO core layout

set outdir build/layout
if {[info exists ::env(LAYOUT_DIR)]} {set outdir $::env(LAYOUT_DIR)}
file mkdir $outdir

source [file join [file dirname [file normalize [info script]]] primitives.tcl]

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
        set x [expr {$left + 0.5 + $k * ($right - $left - 1.0) / $n}]
        via1 [expr {round($x * 200.0) / 200.0}] $y
    }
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

    # input pair as eight fingers of W = 4 about shared sources, M1 (a) and M2 (b) in
    # the order a b b a a b b a, so a drains on columns 0, 4, 8 and b drains on 2, 6
    set pair [mos pair sky130_fd_pr__nfet_01v8 0 10 4 8 8 {b}]
    set yp [dict get $pair y]
    foreach k {1 3 5 7} {
        via1 [col $pair $k] $yp
        vwire m2 [col $pair $k] $yp $ytail
        via2 [col $pair $k] $ytail
    }

    # pair's ring to the row's ring
    vwire m1 -7 [dict get $pair ringbottom] [dict get $row ringtop] 0.3

    # M1's gates joined over the top on third metal and out to inn on the left
    set xin [expr {[dict get $pair right] + 1.5}]
    set ygate [expr {[dict get $pair ringtop] + 0.8}]
    gatebar $pair top 3 4
    foreach k {0 3 7} {
        via1 [finger $pair $k] [dict get $pair top]
        vwire m2 [finger $pair $k] [dict get $pair top] $ygate
        via2 [finger $pair $k] $ygate
    }
    hwire m3 [expr {-$xin}] [finger $pair 7] $ygate 0.4

    # M2's gates joined under the bottom on third metal and out to inp on the right
    set ygateb [expr {[dict get $pair ringbottom] - 0.6}]
    gatebar $pair bottom 1 2
    gatebar $pair bottom 5 6
    foreach k {1 5} {
        via1 [finger $pair $k] [dict get $pair bottom]
        vwire m2 [finger $pair $k] [dict get $pair bottom] $ygateb
        via2 [finger $pair $k] $ygateb
    }
    hwire m3 [finger $pair 1] $xin $ygateb 0.4

    # mirror M3 (a) and M4 (b) as two fingers each in the order a b b a
    set mirror [mos mirror sky130_fd_pr__pfet_01v8_lvt 0 31 3.75 5 4 {t}]
    set ym [dict get $mirror y]
    set wm [dict get $mirror w]
    gatebar $mirror top 0 3
    rect m1 [expr {[col $mirror 0] - 0.115}] [expr {$ym + $wm / 2.0 - 0.5}] [expr {[finger $mirror 0]}] [expr {[dict get $mirror top] + 0.115}]

    # M7 beside the mirror with its ring top on the same vdd bus
    set x7 [expr {[dict get $mirror right] + 3.25}]
    set m7 [mos m7 sky130_fd_pr__pfet_01v8_lvt $x7 [expr {[dict get $mirror ringtop] - 4.83}] 8 1 1 {t}]
    set y7 [dict get $m7 y]

    # vdd bus over both rings
    ringbus $mirror top [dict get $mirror left] [dict get $m7 right]
    ringbus $m7 top
    set yvdd [dict get $mirror ringtop]
    foreach k {1 3} {
        via1 [col $mirror $k] [expr {$ym + 1.0}]
        vwire m2 [col $mirror $k] [expr {$ym + 1.0}] $yvdd
    }
    via1 [col $m7 0] [expr {$y7 + 2.0}]
    vwire m2 [col $m7 0] [expr {$y7 + 2.0}] $yvdd

    # The a drains join on second metal. The b drains climb on second metal below that
    # bus and cross it on third metal, so the two buses never meet on one layer.
    set ycross [expr {$ygate + 0.8}]
    set ya [expr {$ycross + 0.8}]
    set yb [expr {$ya + 1.0}]
    foreach k {0 4 8} {
        via1 [col $pair $k] $yp
        vwire m2 [col $pair $k] $yp $ya
    }
    hwire m2 [col $pair 0] [col $pair 8] $ya
    foreach k {2 6} {
        via1 [col $pair $k] $yp
        vwire m2 [col $pair $k] $yp $ycross
        via2 [col $pair $k] $ycross
        vwire m3 [col $pair $k] $ycross $yb 0.4
    }
    hwire m3 [col $pair 2] [col $pair 6] $yb 0.4

    # mirror drains: a to the mirror bus, b and M7's gate to rc_a
    foreach k {0 4} {
        via1 [col $mirror $k] [expr {$ym - 1.0}]
        vwire m2 [col $mirror $k] $ya [expr {$ym - 1.0}]
    }
    via2 [col $mirror 2] $yb
    via1 [col $mirror 2] [expr {$ym - 1.0}]
    vwire m2 [col $mirror 2] $yb [expr {$ym - 1.0}]
    via2 [dict get $m7 x] $yb
    via1 [dict get $m7 x] [dict get $m7 bottom]
    vwire m2 [dict get $m7 x] $yb [dict get $m7 bottom]

    # M7 drain to the out trunk, right of the pair
    set xtrunk [expr {$xin + 1.5}]
    via1 [col $m7 1] $y7
    hwire m2 [col $m7 1] $xtrunk $y7
    vwire m2 $xtrunk $yout $y7 0.4

    # C_C beside M7: top plate rc_b, bottom plate out
    set xc [expr {$xtrunk + 1.5 + 14.43}]
    set yc 21.0
    place cc sky130_fd_pr__cap_mim_m3_1 [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 27 l 27}] $xc $yc
    via2 $xtrunk $yc
    hwire m3 $xtrunk [expr {$xc - 14.6}] $yc 0.6

    # inner nets that benches read
    foreach {net layer x y} [list tail m3 [expr {[col $pair 1] + 1.5}] $ytail mirror m2 [expr {[col $pair 0] + 1.5}] $ya] {
        box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        label $net c $layer
    }

    # ports
    pin vss m2 [expr {[dict get $row left] + 1.0}] $ybus
    pin vdd m2 [expr {[dict get $mirror left] + 1.0}] $yvdd
    pin vbn m1 [finger $row 1] [dict get $row top]
    pin inn m3 [expr {-$xin + 0.3}] $ygate
    pin inp m3 [expr {$xin - 0.3}] $ygateb
    pin out m2 $xtrunk [expr {$yout + 1.0}]
    pin rc_a m3 [expr {[col $pair 2] + 1.0}] $yb
    pin rc_b m4 $xc $yc 1.0

    finish medro_ota
}

# ------------------------------------------------------------------------------------
# Resistor array

# Unit strips of each resistor: generator, parameters, width, head centre and head
# edge from the centre. R_H and R_G are wide enough to take most of the transistor
# corner's poly CD shift out of the locked frequency, and R_T and R_D share one width.
set strip(T) {sky130_fd_pr__res_high_po_1p41 {l 96.5 guard 0} 1.41 49.25 50.3}
set strip(H) {sky130_fd_pr__res_high_po_2p85 {l 94.97 guard 0} 2.85 48.485 49.505}
set strip(G) {sky130_fd_pr__res_generic_po {w 1.13 l 76.6 guard 0} 1.13 39.38 40.43}
set strip(B) {sky130_fd_pr__res_high_po_1p41 {l 96.5 guard 0} 1.41 49.25 50.3}

# Edge-to-edge gap between two neighbouring strips
proc stripgap {left right} {
    if {[lindex $::strip($left) 0] ne "sky130_fd_pr__res_generic_po" &&
        [lindex $::strip($right) 0] ne "sky130_fd_pr__res_generic_po"} {
        return 1.09
    }
    return 1.3
}

# Place a row of n strips of one type centred on (x, y), drawn by one call of the
# generator
proc striprow {name type n x y pitch} {
    global strip
    lassign $strip($type) device params width head edge
    place $name $device [dict merge [sky130::${device}_defaults] $params \
        [list nx $n res_spacing [expr {$pitch - $width}]]] $x $y
    set xs {}
    for {set k 0} {$k < $n} {incr k} {
        lappend xs [expr {$x + ($k - ($n - 1) / 2.0) * $pitch}]
    }
    return [dict create y $y xs $xs heads [lrepeat $n $head] edge $edge]
}

# Place a row of strips of mixed types, one a position, centred on (x, y) and spaced
# edge to edge
proc mixedrow {types x y} {
    global strip
    set offsets {0.0}
    for {set k 1} {$k < [llength $types]} {incr k} {
        set left [lindex $types [expr {$k - 1}]]
        set right [lindex $types $k]
        lappend offsets [expr {[lindex $offsets end] + ([lindex $strip($left) 2] + \
            [lindex $strip($right) 2]) / 2.0 + [stripgap $left $right]}]
    }
    set shift [expr {$x - [lindex $offsets end] / 2.0}]
    set xs {}
    set heads {}
    set edge 0
    foreach type $types offset $offsets {
        lassign $strip($type) device params width head e
        set xk [expr {round(($shift + $offset) * 200.0) / 200.0}]
        place $type $device [dict merge [sky130::${device}_defaults] $params] $xk $y
        lappend xs $xk
        lappend heads $head
        set edge [expr {max($edge, $e)}]
    }
    return [dict create y $y xs $xs heads $heads edge $edge]
}

# Levels beyond the heads: 1 is the second-metal track, 2 the third-metal track,
# 3 and on the second-metal rails that carry the terminals out
proc level {row end k} {
    set sign [expr {$end eq "top" ? 1 : -1}]
    set off [expr {$k == 1 ? 1.0 : 2.2 + 1.2 * ($k - 2)}]
    expr {[dict get $row y] + $sign * ([dict get $row edge] + $off)}
}

proc head {row k end} {
    set sign [expr {$end eq "top" ? 1 : -1}]
    list [lindex [dict get $row xs] $k] [expr {[dict get $row y] + $sign * [lindex [dict get $row heads] $k]}]
}

proc xpos {row k} { lindex [dict get $row xs] $k }

proc stack {x y layer} {
    via1 $x $y
    if {$layer eq "m3"} {via2 $x $y}
}

proc wirewidth {layer} { expr {$layer eq "m3" ? 0.4 : 0.32} }

# Join two strips' heads at one end over the track of that layer
proc jump {row i j end layer} {
    set yt [level $row $end [expr {$layer eq "m3" ? 2 : 1}]]
    foreach k [list $i $j] {
        lassign [head $row $k $end] x y
        stack $x $y $layer
        vwire $layer $x $y $yt [wirewidth $layer]
    }
    hwire $layer [xpos $row $i] [xpos $row $j] $yt [wirewidth $layer]
}

# Join strips in series in the order given, the first pair at the top, and return
# the end at which the last strip is free (the first is free at the bottom)
proc chain {row order layer} {
    set end top
    for {set k 1} {$k < [llength $order]} {incr k} {
        jump $row [lindex $order [expr {$k - 1}]] [lindex $order $k] $end $layer
        set end [expr {$end eq "top" ? "bottom" : "top"}]
    }
    return $end
}

# Take a free head out to rail k, and run that rail from the strip to x
proc drop {row i end layer k x} {
    lassign [head $row $i $end] xh yh
    set yr [level $row $end $k]
    stack $xh $yh $layer
    vwire $layer $xh $yh $yr [wirewidth $layer]
    if {$layer eq "m3"} {via2 $xh $yr}
    hwire m2 $xh $x $yr
}

# Short a dummy's two heads on first metal, outside the row
proc dummy {row i side} {
    lassign [head $row $i top] x yt
    lassign [head $row $i bottom] x yb
    set xo [expr {$x + $side * 1.3}]
    hwire m1 $x $xo $yt 0.4
    vwire m1 $xo $yb $yt 0.4
    hwire m1 $x $xo $yb 0.4
}

# Substrate tap strip with first metal on it
proc ptap {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect psc [expr {$x1 + 0.2}] [expr {$y - 0.1}] [expr {$x2 - 0.2}] [expr {$y + 0.1}]
    rect li [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.1}] [expr {$x2 - 0.3}] [expr {$y + 0.1}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
}

# Positions in 0 .. n-1 not in a list
proc others {n used} {
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        if {$k ni $used} {lappend out $k}
    }
    return $out
}

proc draw_rarray {} {
    newcell medro_rarray
    set pitch 2.5

    # row A: R_T (12) and R_D (28) interleaved symmetrically, a dummy at each end. Both
    # have one width, so vref stays 28/40 vdd whatever the poly CD.
    set rt {3 6 10 13 16 19 22 25 28 31 35 38}
    set rd [lreverse [lrange [others 41 $rt] 1 end]]
    set a [striprow rowa T 42 0 118 $pitch]

    # row B: R_H (27 of 2.85 um) spread symmetrically through R_G (62 of 1.13 um),
    # a dummy of R_G's size at each end
    set rh {2 6 9 12 16 19 23 26 29 33 36 39 43 45 47 51 54 57 61 64 67 71 74 77 81 84 88}
    set rg [lrange [others 90 $rh] 1 end]
    set types {}
    for {set k 0} {$k < 91} {incr k} {
        lappend types [expr {$k in $rh ? "H" : "G"}]
    }
    set b [mixedrow $types 0 0]

    # straps beside row B
    set xvss [expr {[xpos $b 0] - 4.25}]
    set xvdd [expr {[xpos $b 0] - 5.75}]
    set xref [expr {[xpos $b 90] + 4.25}]
    set xvss2 [expr {[xpos $b 90] + 5.75}]
    set xvx [expr {[xpos $b 90] + 3.0}]

    # row A wiring
    set tend [chain $a $rt m2]
    set dend [chain $a $rd m3]
    drop $a [lindex $rd end] $dend m3 3 $xvss
    drop $a 0 bottom m2 3 $xvss
    dummy $a 0 -1
    drop $a [lindex $rt 0] bottom m2 4 $xvdd
    drop $a [lindex $rt end] $tend m2 4 $xref
    drop $a [lindex $rd 0] bottom m3 4 $xref
    drop $a 41 bottom m2 3 $xvss2
    dummy $a 41 1

    # row B wiring; R_G's chain ends at the bottom and R_H's at the top, so vx is
    # strapped on third metal beside the row
    set gend [chain $b $rg m2]
    set hend [chain $b $rh m3]
    drop $b [lindex $rg 0] bottom m2 3 $xvdd
    drop $b [lindex $rh 0] bottom m3 4 $xvss
    drop $b 0 bottom m3 4 $xvss
    dummy $b 0 -1
    drop $b 90 bottom m3 4 $xvss2
    dummy $b 90 1
    drop $b [lindex $rg end] $gend m2 3 $xvx
    drop $b [lindex $rh end] $hend m3 3 $xvx
    vwire m3 $xvx [level $b $gend 3] [level $b $hend 3] 0.4
    via2 $xvx [level $b $gend 3]
    via2 $xvx [level $b $hend 3]

    # substrate tap under row B
    set ytap [expr {[level $b bottom 5] - 0.2}]
    ptap [expr {[xpos $b 0] + 1.0}] [expr {[xpos $b 90] - 1.0}] $ytap
    hwire m1 $xvss $xvss2 $ytap 0.4

    # row C: R_B (25) beside R_C (4), right of the straps
    set xc0 [expr {$xvss2 + 5.5}]
    set c [striprow rowc B 31 [expr {$xc0 + 15 * $pitch}] 118 $pitch]
    set rb {}
    for {set k 1} {$k <= 25} {incr k} {lappend rb $k}
    chain $c $rb m2
    chain $c {26 27 28 29} m2
    set xcend [expr {[xpos $c 30] + 1.5}]
    set xcvss [expr {[xpos $c 30] + 3.0}]
    drop $c 0 bottom m2 3 $xvss2
    dummy $c 0 -1
    drop $c 1 bottom m2 4 [expr {[xpos $c 0] - 1.5}]
    drop $c 25 top m2 3 $xcend
    drop $c 26 bottom m2 5 $xcend
    drop $c 29 bottom m2 4 $xcend
    drop $c 30 bottom m2 3 $xcvss
    dummy $c 30 1

    # C_REF: four MIM units in a column under row C, top plates on vref, bottom plates
    # joined on fourth metal through their own side contacts
    set xm [expr {$xvss2 + 17.5}]
    set ytop [expr {[level $c bottom 5] - 2.0 - 15.2}]
    set ym {}
    for {set k 0} {$k < 4} {incr k} {
        set yk [expr {$ytop - $k * 32.0}]
        place cref sky130_fd_pr__cap_mim_m3_1 [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 30 l 30}] $xm $yk
        lappend ym $yk
    }
    set ylow [expr {[lindex $ym end] - 17.0}]
    set xtop [expr {$xm - 0.73}]
    set xbot [expr {$xm + 15.67}]
    vwire m4 $xtop [lindex $ym end] [lindex $ym 0] 2.0
    vwire m4 $xbot $ylow [lindex $ym 0] 0.48

    # straps
    set ya [level $a bottom 3]
    vwire m3 $xvss $ytap [level $a $dend 3] 0.4
    vwire m3 $xvdd [level $b bottom 3] [level $a bottom 4] 0.4
    vwire m3 $xref [lindex $ym 0] [level $a $tend 4] 0.4
    vwire m3 $xvss2 [expr {min($ytap, $ylow)}] $ya 0.4
    vwire m3 $xcvss [lindex $ym 0] [level $c bottom 3] 0.4
    foreach {x y} [list $xvss $ya $xvss [level $a $dend 3] $xvss [level $b bottom 4] $xvss $ytap \
                       $xvdd [level $a bottom 4] $xvdd [level $b bottom 3] \
                       $xref [level $a bottom 4] $xref [level $a $tend 4] \
                       $xvss2 $ya $xvss2 [level $b bottom 4] $xvss2 $ytap \
                       $xcvss [level $c bottom 3]] {
        via2 $x $y
    }
    via1 $xvss $ytap
    via1 $xvss2 $ytap
    via3 $xref [lindex $ym 0]
    hwire m4 $xref $xtop [lindex $ym 0] 1.0
    via3 $xvss2 $ylow
    hwire m4 $xvss2 $xbot $ylow 1.0
    via3 $xcvss [lindex $ym 0]
    hwire m4 $xbot $xcvss [lindex $ym 0] 1.0

    # ports
    pin vss m3 $xvss 0
    pin vdd m3 $xvdd 0
    pin vref m3 $xref [expr {[lindex $ym 0] + 5.0}]
    pin vx m2 [expr {$xvx - 1.0}] [level $b $gend 3]
    pin rb_top m2 [expr {[xpos $c 0] - 1.5}] [level $c bottom 4]
    pin rb_bot m2 $xcend [level $c top 3]
    pin rc_a m2 $xcend [level $c bottom 5]
    pin rc_b m2 $xcend [level $c bottom 4]

    finish medro_rarray
}

# ------------------------------------------------------------------------------------
# k'-generator bias

# Half width and half height of a generated device's guard ring, bar centre to bar centre
proc ringsize {type w l nf} {
    set gap [expr {[string match *pfet* $type] ? 0.32 : 0.275}]
    list [expr {($nf * ($l + 0.29) + 0.29 + 0.85) / 2.0}] [expr {$w / 2.0 + $gap + 0.51}]
}

# Place devices left to right from x, each spec {name type w l nf gapbefore}, with ring
# tops (up) or ring bottoms (down) on yedge
proc devrow {specs x yedge align sides} {
    set out {}
    foreach spec $specs {
        lassign $spec name type w l nf gap
        lassign [ringsize $type $w $l $nf] rx ry
        set x [expr {$x + $gap + $rx}]
        set y [expr {$align eq "up" ? $yedge - $ry : $yedge + $ry}]
        dict set out $name [mos $name $type $x $y $w $l $nf $sides]
        set x [expr {$x + $rx}]
    }
    return $out
}

# Take a source or drain column, or a gate contact, down or up to a bus on third metal
proc tobus {net x y} {
    via1 $x $y
    vwire m2 $x $y $::bus($net)
    via2 $x $::bus($net)
    lappend ::taps($net) $x
}

proc draw_bias {} {
    newcell medro_bias
    set p sky130_fd_pr__pfet_01v8_lvt
    set n sky130_fd_pr__nfet_01v8

    # PMOS row: M16A/B, M15, M16C/D with their rings close, then M13 and the sensor stack
    # The stack's drain end faces the start-up devices, because every femtofarad on the sense
    # node slows the start-up: a 200 um sense bus added 19 fF and 5 us at ss.
    set ytop 14.0
    set prow [devrow [list [list m16ab $p 1 13 2 0] [list m15 $p 1 13 1 2.2] [list m16cd $p 1 13 2 2.2] \
                          [list m13 $p 4 13 1 3.0] [list sense $p 0.42 20 8 3.0]] 0 $ytop up {t}]
    foreach name {m16ab m15 m16cd m13 sense} {set [set name] [dict get $prow $name]}

    # NMOS row: M10/M11 and M12 with their rings close, the start-up sink MS2 and injector MS1 apart
    set ybot 0.0
    set nrow [devrow [list [list m1011 $n 2 8 2 0] [list m12 $n 2 8 1 2.2] \
                          [list ms2 $n 2 8 1 3.0] [list ms1 $n 0.42 1 1 3.0]] 4.0 $ybot down {b}]
    foreach name {m1011 m12 ms2 ms1} {set [set name] [dict get $nrow $name]}

    # buses in the channel between the rows
    set ylow [dict get $m13 ringbottom]
    set y1 [expr {$ylow - 1.2}]
    array unset ::bus
    array unset ::taps
    foreach net {vbn rb_top rb_bot vbp sense} {
        set ::bus($net) $y1
        set y1 [expr {$y1 - 1.0}]
    }

    # supply buses over the rings, sources to them
    set yvdd $ytop
    set yvss $ybot
    # Close neighbours leave slivers between their ring metal, so the matched rows get
    # first metal along the whole bar.
    foreach dev [list $m16ab $m15 $m16cd $m13 $sense] {ringbus $dev top}
    hwire m1 [dict get $m16ab left] [dict get $m16cd right] $yvdd 0.3
    hwire m1 [dict get $m1011 left] [dict get $m12 right] $yvss 0.3
    hwire m2 [dict get $m16ab left] [dict get $sense right] $yvdd 0.6
    foreach dev [list $m1011 $m12 $ms2 $ms1] {ringbus $dev bottom}
    hwire m2 [dict get $m1011 left] [dict get $ms1 right] $yvss 0.6
    foreach {dev k} [list $m16ab 1 $m15 1 $m16cd 1 $m13 1 $sense 8] {
        via1 [col $dev $k] [dict get $dev y]
        vwire m2 [col $dev $k] [dict get $dev y] $yvdd
    }
    foreach {dev k} [list $m1011 1 $m12 1 $ms2 1 $ms1 1] {
        via1 [col $dev $k] [dict get $dev y]
        vwire m2 [col $dev $k] [dict get $dev y] $yvss
    }

    # drains to their buses
    foreach {dev k net} [list $m16ab 0 vbn $m16ab 2 vbn $m16cd 0 vbn $m16cd 2 vbn \
                             $m15 0 rb_top $m13 0 vbp $sense 0 sense \
                             $m1011 0 rb_bot $m1011 2 vbn $m12 0 vbp $ms2 0 sense $ms1 0 rb_top] {
        tobus $net [col $dev $k] [dict get $dev y]
    }

    # gates to their buses, PMOS from below and NMOS from above
    gatebar $m16ab bottom 0 1
    gatebar $m16cd bottom 0 1
    gatebar $sense bottom 0 7
    gatebar $m1011 top 0 1
    foreach {dev k side net} [list $m16ab 0 bottom rb_top $m16cd 1 bottom rb_top $m15 0 bottom rb_bot \
                                  $m13 0 bottom vbp $sense 7 bottom vbn \
                                  $m1011 1 top vbn $m12 0 top vbn $ms2 0 top vbn $ms1 0 top sense] {
        tobus $net [finger $dev $k] [dict get $dev $side]
    }

    # buses from the first tap to the last
    foreach net {vbn rb_top rb_bot vbp sense} {
        set xs [lsort -real $::taps($net)]
        hwire m3 [lindex $xs 0] [lindex $xs end] $::bus($net) 0.4
    }

    # inner net that benches read
    set x [lindex [lsort -real $::taps(sense)] 0]
    box values [format %.3fum [expr {$x + 1.0}]] [format %.3fum $::bus(sense)] [format %.3fum [expr {$x + 1.0}]] [format %.3fum $::bus(sense)]
    label sense c m3

    # ports
    pin vdd m2 [expr {[dict get $m16ab left] + 1.0}] $yvdd
    pin vss m2 [expr {[dict get $m1011 left] + 1.0}] $yvss
    foreach net {vbn rb_top rb_bot vbp} {
        set xs [lsort -real $::taps($net)]
        pin $net m3 [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}] $::bus($net)
    }

    finish medro_bias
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
