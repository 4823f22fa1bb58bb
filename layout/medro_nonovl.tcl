# MEDRO non-overlap generator layout

set outdir build/layout
if {[info exists ::env(LAYOUT_DIR)]} {set outdir $::env(LAYOUT_DIR)}
file mkdir $outdir

source [file join [file dirname [file normalize [info script]]] primitives.tcl]

proc ongrid {v} { expr {round($v * 200.0) / 200.0} }

# Half height of a MOSFET's guard ring, bar centre to bar centre, with its gate contact
# on one side only
proc ringhalf {type w} {
    expr {$w / 2.0 + ([string match *pfet* $type] ? 0.655 : 0.63)}
}

proc ringwidth {l} { expr {($l + 0.29 + 1.14) / 2.0} }

# Place a single-finger MOSFET whose ring centre is (x, y). A PMOS has its gate contact
# below the channel and its ring metal on top, an NMOS the reverse, so the sources run
# straight out to the rails on first metal. The generator centres the ring, so the
# diffusion sits off centre, away from the gate contact.
proc mos {name type x y w l} {
    set pmos [string match *pfet* $type]
    set params [dict merge [sky130::${type}_defaults] [list w $w l $l nf 1 \
        topc [expr {!$pmos}] botc $pmos viagt [expr {$pmos ? 100 : 0}] viagb [expr {$pmos ? 0 : 100}]]]
    place $name $type $params $x $y
    set half [ringhalf $type $w]
    set pitch [expr {$l + 0.29}]
    if {$pmos} {
        set yd [expr {$y + 0.175}]
        set gate [expr {$y - $half + 0.51}]
        set rail [expr {$y + $half}]
    } else {
        set yd [expr {$y - 0.155}]
        set gate [expr {$y + $half - 0.51}]
        set rail [expr {$y - $half}]
    }
    return [dict create x $x yd $yd gate $gate rail $rail w $w \
        left [expr {$x - $pitch / 2.0}] right [expr {$x + $pitch / 2.0}] \
        ringx [ringwidth $l] top [expr {$y + $half}] bottom [expr {$y - $half}]]
}

# Tie a guard ring's metal bar to the supply bus lying over it
proc ringbus {dev} {
    set y [dict get $dev rail]
    set rx [expr {[dict get $dev ringx] - 0.5}]
    set n [expr {max(1, int(2.0 * $rx / 4.0))}]
    for {set k 0} {$k <= $n} {incr k} {
        via1 [ongrid [expr {[dict get $dev x] - $rx + 2.0 * $rx * $k / $n}]] $y
    }
}

# Run a source column out to its rail on first metal
proc torail {dev} {
    set x [dict get $dev right]
    rect m1 [expr {$x - 0.115}] [dict get $dev yd] [expr {$x + 0.115}] [dict get $dev rail]
}

# Tap a net's track on third metal from a second-metal column at x
proc tap {net x} {
    via2 $x $::track($net)
    lappend ::taps($net) $x
}

# Tap a gate's first-metal spine beside it, up through both vias
proc gatetap {net x} {
    set y $::track($net)
    set xt [expr {$x + 0.6}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.13}] $xt [expr {$y + 0.13}]
    via1 $xt $y
    tap $net $xt
}

# ------------------------------------------------------------------------------------

proc draw_nonovl {} {
    newcell medro_nonovl
    set p sky130_fd_pr__pfet_01v8_lvt
    set n sky130_fd_pr__nfet_01v8

    # Columns left to right: each holds a PMOS over an NMOS on one gate, or a delay MIM.
    # An inverter joins both drains, a stack column sends its NMOS source to the
    # foot column on its right, and a foot column's NMOS drain is that source.
    set columns {
        {inv   phi1  phi1b {MP1O 2 0.35}    {MN1O 1 0.15}}
        {mim   phi1  {}    CD1              {}}
        {inv   a1    phi1  {MP1D 0.84 4}    {MN1D 0.42 4}}
        {stack osc   a1    {MP1A 0.42 0.35} {MN1A 0.84 0.15}}
        {foot  phi2b a1    {MP1B 0.42 0.35} {MN1B 0.84 0.15}}
        {inv   osc   oscb  {MP0 0.84 0.35}  {MN0 0.42 0.15}}
        {stack oscb  a2    {MP2A 0.42 0.35} {MN2A 0.84 0.15}}
        {foot  phi1b a2    {MP2B 0.42 0.35} {MN2B 0.84 0.15}}
        {inv   a2    phi2  {MP2D 0.84 4}    {MN2D 0.42 4}}
        {mim   phi2  {}    CD2              {}}
        {inv   phi2  phi2b {MP2O 2 0.35}    {MN2O 1 0.15}}
    }
    set mimside 4
    set mimhalf 2.93

    # Set the heights: PMOS ring tops on the vdd rail, NMOS ring bottoms on the vss
    # rail, and one third-metal track a net in the channel between them
    set ytop 0.0
    set pdrop 0
    set nrise 0
    foreach column $columns {
        lassign $column kind gate out pdev ndev
        if {$kind eq "mim"} continue
        set pdrop [expr {max($pdrop, 2.0 * [ringhalf $p [lindex $pdev 1]])}]
        set nrise [expr {max($nrise, 2.0 * [ringhalf $n [lindex $ndev 1]])}]
    }
    set nets {phi2b osc a1 phi1 phi1b oscb a2 phi2}
    set y [expr {$ytop - $pdrop - 1.0}]
    array unset ::track
    array unset ::taps
    foreach net $nets {
        set ::track($net) $y
        set y [expr {$y - 0.9}]
    }
    set ybot [expr {$y + 0.9 - 1.0 - $nrise}]

    # Place the columns left to right, 2 um between neighbouring ring bars
    set x 0.0
    set link {}
    set mims {}
    set devices {}
    foreach column $columns {
        lassign $column kind gate out pdev ndev
        if {$kind eq "mim"} {
            set x [expr {$x + 1.0 + $mimhalf}]
            lappend mims $gate $pdev $x
            set x [expr {$x + $mimhalf}]
            continue
        }
        lassign $pdev pname pw pl
        lassign $ndev nname nw nl
        set rx [expr {max([ringwidth $pl], [ringwidth $nl])}]
        set xc [expr {$x + 2.0 + $rx}]
        set x [expr {$xc + $rx}]
        set pm [mos $pname $p $xc [expr {$ytop - [ringhalf $p $pw]}] $pw $pl]
        set nm [mos $nname $n $xc [expr {$ybot + [ringhalf $n $nw]}] $nw $nl]
        lappend devices $pm $nm

        # Run the sources out to the rails
        torail $pm
        if {$kind ne "stack"} {torail $nm}

        # Join the gate contacts by a spine, tapped at the gate's track
        vwire m1 $xc [dict get $nm gate] [dict get $pm gate] 0.23
        gatetap $gate $xc

        # Take the PMOS drain down to its track, and on to the NMOS drain unless it is a foot
        set xd [dict get $pm left]
        via1 $xd [dict get $pm yd]
        if {$kind eq "foot"} {
            vwire m2 $xd [dict get $pm yd] $::track($out)
        } else {
            vwire m2 $xd [dict get $pm yd] [dict get $nm yd]
            via1 [dict get $nm left] [dict get $nm yd]
        }
        tap $out $xd

        # Join a NAND's series node on first metal, across both rings
        if {$kind eq "stack"} {
            set link [dict get $nm right]
        } elseif {$kind eq "foot"} {
            rect m1 [expr {$link - 0.115}] [expr {[dict get $nm yd] - 0.115}] \
                [expr {[dict get $nm left] + 0.115}] [expr {[dict get $nm yd] + 0.115}]
        }
    }
    set xend [expr {$x + 2.0}]

    # Lay the supply rails over the ring bars
    foreach dev $devices {ringbus $dev}
    hwire m2 -1.0 $xend $ytop 0.6
    hwire m2 -1.0 $xend $ybot 0.6

    # Place the delay MIMs beside the slow inverters, bottom plate to the vss rail and top
    # plate up to its phase's track on fourth metal. Unrelated third metal must stand
    # 1.34 um off a top plate, so each MIM sits that far below the lowest track's via pads.
    set ym [expr {$::track([lindex $nets end]) - 0.3 - 1.45 - $mimside / 2.0}]
    foreach {net name xm} $mims {
        place $name sky130_fd_pr__cap_mim_m3_1 \
            [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $mimside l $mimside]] $xm $ym
        via2 [expr {$xm + 1.75}] $ybot
        set xp [expr {$xm - 0.73}]
        vwire m4 $xp $ym $::track($net) 0.6
        via3 $xp $::track($net)
        lappend ::taps($net) $xp
    }

    # Run each track from its first tap to its last
    foreach net $nets {
        set xs [lsort -real $::taps($net)]
        hwire m3 [lindex $xs 0] [lindex $xs end] $::track($net) 0.3
    }

    # Label the ports
    pin vdd m2 -0.5 $ytop
    pin vss m2 -0.5 $ybot
    foreach net {osc phi1 phi1b phi2 phi2b} {
        set xs [lsort -real $::taps($net)]
        pin $net m3 [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}] $::track($net)
    }

    finish medro_nonovl
}

set failed 0
draw_nonovl
if {$failed} {
    puts "layout: DRC errors, see above"
    exit 1
}
quit -noprompt
