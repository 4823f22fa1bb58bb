#!/usr/bin/env tclsh
# Switched-capacitor network generator

# Segment table: unit side of each segment's LSB and extension units (um). Segment k holds
# binary groups of 1, 2 and 4 LSB units, used while the segment number trim5..trim3 equals k
# and kept on above it, and one extension unit that is on above k, so every code adds
# exactly one unit or carries within one segment.
set lsbSides {2.400 2.490 2.585 2.685 2.790 2.895 3.010 3.125}
set extensionSides {2.480 2.575 2.670 2.775 2.880 2.995 3.110}

# Effective share of a unit: selecting a unit adds its MIM less the parasitic that its idle
# switches and switched plate had put on the sampling node (fF, from the C_S bench at tt)
set switchOffset 2.112

# Effective C_S of one half at code 0 (fF, from the C_S bench at tt), for the trim search's
# first guess
set zeroCapacitance 1242.9

# Benches read the table above and nothing else
if {[info exists tableOnly]} {
    return
}

set fixedSide 22.435

# Estimated wire loads (fF). The floorplan is one common-centroid array of 6 um cells, each
# unit with its select and bypass switches beside it, and the figures per um are the kit's
# Magic extraction rules to substrate.
# Sampling node: 11 rows of 72 um, a 72 um spine and 40 um to the fixed plate and switches,
# about 900 um of metal 4 at 0.3 um width and 0.08 fF/um
set topWire 72
# Switched plate, per unit: 12 um of the metal 3 plate's edge at 0.041 fF/um, its 8 um2 at
# 0.012 fF/um2, and 3 um of metal 1 to the switch drains at 0.085 fF/um
set plateWire 0.85

set intSide 29.83
set intCount 11
set shuntSide 28.55
set shuntCount 6

set lines {}
set labelCount 0
proc emit {text} { lappend ::lines $text }
proc wire {x1 y1 x2 y2} { emit "N $x1 $y1 $x2 $y2 {}" }
proc note {x y text} { emit "T {$text} $x $y 0 0 0.2 0.2 {}" }

# Label a net, text to the left or right
proc label {x y net {side left}} {
    set flip [expr {$side eq "right"}]
    emit "C {devices/lab_pin.sym} $x $y 0 $flip {name=l[incr ::labelCount] lab=$net}"
}

# Name a wire
proc wire_name {x y net} {
    emit "C {devices/lab_wire.sym} $x $y 0 0 {name=l[incr ::labelCount] lab=$net}"
}

# MIM unit, top plate at y - 30
proc mim {name x y side {count 1}} {
    emit "C {sky130_fd_pr/cap_mim_m3_1.sym} $x $y 0 0 {name=$name model=cap_mim_m3_1 W=$side L=$side MF=$count spiceprefix=X}"
}

# Estimated wire load from a net to vss
proc wire_load {x y net value} {
    emit "C {devices/capa.sym} $x $y 0 0 {name=cwire_$net value=[format %.4g $value]f}"
    label $x [expr {$y - 30}] $net
    label $x [expr {$y + 30}] vss
}

# MOSFET with its body labelled. A turned PMOS is mirrored top to bottom, so that it has its
# drain on top like the NMOS beside it in a transmission gate.
proc fet {model name x y w l {mult 1} {turned 0}} {
    set orient [expr {$turned ? "2 1" : "0 0"}]
    emit "C {sky130_fd_pr/${model}.sym} $x $y $orient {name=$name model=$model W=$w L=$l nf=1 mult=$mult spiceprefix=X}"
    label [expr {$x + 20}] $y [expr {[string match pfet* $model] ? "vdd" : "vss"}] right
}

# Static gates from minimum kit devices
set logicN {0.42 0.15}
set logicP {0.42 0.35}
proc nmos {name x y} { fet nfet_01v8 $name $x $y {*}$::logicN }
proc pmos {name x y {turned 0}} { fet pfet_01v8_lvt $name $x $y {*}$::logicP 1 $turned }

# Decoder row: rails, pull-up row and first pull-down row
set vddRail -1000
set vssRail -480
set upRow -920
set downRow -780
set columnPitch 260

# Stubs to the decoder rails
proc to_vdd {x y} { wire $x $::vddRail $x $y }
proc to_vss {x y} { wire $x $y $x $::vssRail }

# Inverter
proc inverter {name x in out} {
    global upRow downRow
    set mid [expr {$upRow + 70}]
    pmos ${name}P $x $upRow
    nmos ${name}N $x $downRow
    to_vdd [expr {$x + 20}] [expr {$upRow - 30}]
    wire [expr {$x + 20}] [expr {$upRow + 30}] [expr {$x + 20}] $mid
    wire [expr {$x + 20}] $mid [expr {$x + 20}] [expr {$downRow - 30}]
    to_vss [expr {$x + 20}] [expr {$downRow + 30}]
    wire [expr {$x - 20}] $upRow [expr {$x - 20}] $mid
    wire [expr {$x - 20}] $mid [expr {$x - 20}] $downRow
    label [expr {$x - 20}] $mid $in
    wire [expr {$x + 20}] $mid [expr {$x + 60}] $mid
    label [expr {$x + 60}] $mid $out right
}

# Parallel pull-ups side by side, series pull-downs stacked under the first
proc nand {name x inputs out} {
    global upRow downRow columnPitch
    set mid [expr {$upRow + 70}]
    set last [expr {[llength $inputs] - 1}]
    set i 0
    foreach in $inputs {
        set column [expr {$x + $columnPitch * $i}]
        set y [expr {$downRow + 110 * $i}]
        pmos ${name}P$i $column $upRow
        nmos ${name}N$i $x $y
        to_vdd [expr {$column + 20}] [expr {$upRow - 30}]
        wire [expr {$column + 20}] [expr {$upRow + 30}] [expr {$column + 20}] $mid
        label [expr {$column - 20}] $upRow $in
        label [expr {$x - 20}] $y $in
        if {$i < $last} {
            wire [expr {$x + 20}] [expr {$y + 30}] [expr {$x + 20}] [expr {$y + 80}]
            wire_name [expr {$x + 20}] [expr {$y + 55}] ${name}_n$i
        } else {
            to_vss [expr {$x + 20}] [expr {$y + 30}]
        }
        incr i
    }
    wire [expr {$x + 20}] $mid [expr {$x + 20}] [expr {$downRow - 30}]
    wire [expr {$x + 20}] $mid [expr {$x + $columnPitch * $last + 60}] $mid
    label [expr {$x + $columnPitch * $last + 60}] $mid $out right
}

# Series pull-ups stacked under vdd, parallel pull-downs side by side
proc nor {name x inputs out} {
    global upRow columnPitch
    set last [expr {[llength $inputs] - 1}]
    set drain [expr {$upRow + 30 + 110 * $last}]
    set mid [expr {$drain + 40}]
    set down [expr {$mid + 70}]
    set i 0
    foreach in $inputs {
        set y [expr {$upRow + 110 * $i}]
        set column [expr {$x + $columnPitch * $i}]
        pmos ${name}P$i $x $y
        nmos ${name}N$i $column $down
        label [expr {$x - 20}] $y $in
        label [expr {$column - 20}] $down $in
        if {$i == 0} {
            to_vdd [expr {$x + 20}] [expr {$y - 30}]
        }
        if {$i < $last} {
            wire [expr {$x + 20}] [expr {$y + 30}] [expr {$x + 20}] [expr {$y + 80}]
            wire_name [expr {$x + 20}] [expr {$y + 55}] ${name}_p$i
        }
        wire [expr {$column + 20}] $mid [expr {$column + 20}] [expr {$down - 30}]
        to_vss [expr {$column + 20}] [expr {$down + 30}]
        incr i
    }
    wire [expr {$x + 20}] $drain [expr {$x + 20}] $mid
    wire [expr {$x + 20}] $mid [expr {$x + $columnPitch * $last + 60}] $mid
    label [expr {$x + $columnPitch * $last + 60}] $mid $out right
}

# out = not((a and b) or c)
proc aoi21 {name x a b c out} {
    global upRow columnPitch
    set second [expr {$x + $columnPitch}]
    set third [expr {$x + 2 * $columnPitch}]
    pmos ${name}Pa $x $upRow
    pmos ${name}Pb $second $upRow
    pmos ${name}Pc $x [expr {$upRow + 120}]
    nmos ${name}Na $x [expr {$upRow + 230}]
    nmos ${name}Nb $x [expr {$upRow + 340}]
    nmos ${name}Nc $third [expr {$upRow + 230}]
    foreach {column y net} [list $x $upRow $a $second $upRow $b $x [expr {$upRow + 120}] $c \
            $x [expr {$upRow + 230}] $a $x [expr {$upRow + 340}] $b $third [expr {$upRow + 230}] $c] {
        label [expr {$column - 20}] $y $net
    }
    set x1 [expr {$x + 20}]
    set x2 [expr {$second + 20}]
    set x3 [expr {$third + 20}]
    to_vdd $x1 [expr {$upRow - 30}]
    to_vdd $x2 [expr {$upRow - 30}]
    set p [expr {$upRow + 60}]
    wire $x1 [expr {$upRow + 30}] $x1 $p
    wire $x2 [expr {$upRow + 30}] $x2 $p
    wire $x1 $p $x2 $p
    wire_name [expr {$x + $columnPitch / 2}] $p ${name}_p
    wire $x1 $p $x1 [expr {$upRow + 90}]
    set mid [expr {$upRow + 180}]
    wire $x1 [expr {$upRow + 150}] $x1 $mid
    wire $x1 $mid [expr {$x3 + 40}] $mid
    wire $x1 $mid $x1 [expr {$upRow + 200}]
    wire $x3 $mid $x3 [expr {$upRow + 200}]
    wire $x1 [expr {$upRow + 260}] $x1 [expr {$upRow + 310}]
    wire_name $x1 [expr {$upRow + 285}] ${name}_n
    to_vss $x1 [expr {$upRow + 370}]
    to_vss $x3 [expr {$upRow + 260}]
    label [expr {$x3 + 40}] $mid $out right
}

# out = not((a or b) and c)
proc oai21 {name x a b c out} {
    global upRow columnPitch
    set second [expr {$x + $columnPitch}]
    pmos ${name}Pa $x $upRow
    pmos ${name}Pb $x [expr {$upRow + 120}]
    pmos ${name}Pc $second $upRow
    nmos ${name}Na $x [expr {$upRow + 230}]
    nmos ${name}Nb $second [expr {$upRow + 230}]
    nmos ${name}Nc $x [expr {$upRow + 340}]
    foreach {column y net} [list $x $upRow $a $x [expr {$upRow + 120}] $b $second $upRow $c \
            $x [expr {$upRow + 230}] $a $second [expr {$upRow + 230}] $b $x [expr {$upRow + 340}] $c] {
        label [expr {$column - 20}] $y $net
    }
    set x1 [expr {$x + 20}]
    set x2 [expr {$second + 20}]
    to_vdd $x1 [expr {$upRow - 30}]
    to_vdd $x2 [expr {$upRow - 30}]
    wire $x1 [expr {$upRow + 30}] $x1 [expr {$upRow + 90}]
    wire_name $x1 [expr {$upRow + 60}] ${name}_p
    set mid [expr {$upRow + 180}]
    wire $x1 [expr {$upRow + 150}] $x1 $mid
    wire $x2 [expr {$upRow + 30}] $x2 $mid
    wire $x1 $mid [expr {$x2 + 40}] $mid
    wire $x1 $mid $x1 [expr {$upRow + 200}]
    wire $x2 $mid $x2 [expr {$upRow + 200}]
    set n [expr {$upRow + 280}]
    wire $x1 [expr {$upRow + 260}] $x1 $n
    wire $x2 [expr {$upRow + 260}] $x2 $n
    wire $x1 $n $x2 $n
    wire_name [expr {$x + $columnPitch / 2}] $n ${name}_n
    wire $x1 $n $x1 [expr {$upRow + 310}]
    to_vss $x1 [expr {$upRow + 370}]
    label [expr {$x2 + 40}] $mid $out right
}

# Header, and the ports at the left edge beside the blocks that use them
emit "v {xschem version=3.4.5 file_version=1.2}"
foreach key {G K V S E} { emit "$key {}" }
emit "T {Switched-capacitor network (generated by medro_sc.tcl, do not edit)} -800 -1600 0 0 0.5 0.5 {}"
set portY [dict create vdd $vddRail vss $vssRail vx -1300 vctrl -1140 phi1 -280 phi1b -240 phi2 -200 phi2b -160]
set y -940
foreach port {trim5 trim4 trim3 trim2 trim1 trim0} {
    dict set portY $port $y
    incr y 40
}
foreach port {vdd vss vx vctrl phi1 phi1b phi2 phi2b trim5 trim4 trim3 trim2 trim1 trim0} {
    if {[string match trim* $port] || [string match phi* $port]} {
        emit "C {devices/ipin.sym} -800 [dict get $portY $port] 0 0 {name=p[incr portCount] lab=$port}"
    } else {
        emit "C {devices/iopin.sym} -800 [dict get $portY $port] 0 1 {name=p[incr portCount] lab=$port}"
    }
}

# Integrating capacitor, bottom plate on the driven vctrl side
set pitch 180
set bus -1300
set bottom -1140
note -500 [expr {$bus - 100}] "C_int: 20 pF in 30 um units holds the loop tau near 2 periods or more\nBottom plate on vctrl keeps its substrate load off vx"
for {set i 0} {$i < $intCount} {incr i} {
    set x [expr {-500 + $pitch * $i}]
    mim CINT$i $x [expr {$bus + 80}] $intSide
    wire $x $bus $x [expr {$bus + 50}]
    wire $x [expr {$bus + 110}] $x $bottom
}
wire -800 $bottom $x $bottom

# Shunt capacitance on vx, so a dump moves vx and vctrl by tens of millivolts, not hundreds
set shuntStart [expr {$x + 2 * $pitch}]
note $shuntStart [expr {$bus - 100}] "C_VX: 10 pF to vss against\nthe 1.6 pF of a dumping half"
for {set i 0} {$i < $shuntCount} {incr i} {
    set x [expr {$shuntStart + $pitch * $i}]
    mim CVX$i $x [expr {$bus + 80}] $shuntSide
    wire $x $bus $x [expr {$bus + 50}]
    wire $x [expr {$bus + 110}] $x $bottom
}
wire -800 $bus $x $bus
wire [expr {$shuntStart - 60}] $bottom $x $bottom
label [expr {$shuntStart - 60}] $bottom vss

# Segment decoder, shared by both halves: eK is high while the segment number trim5..trim3
# exceeds K, from gates on the inverted bits (e3 is trim5 itself)
note -500 [expr {$vddRail - 80}] "Segment decoder: eK is high while the segment number trim5..trim3 exceeds K\nStatic gates of minimum devices; they switch only when the code changes"
wire -800 $vddRail 5300 $vddRail
wire -800 $vssRail 5300 $vssRail
for {set bit 0} {$bit < 6} {incr bit} {
    inverter XIB$bit [expr {-500 + 300 * $bit}] trim$bit trimb$bit
}
nand XE0 1300 {trimb5 trimb4 trimb3} e0
nand XE1 2100 {trimb5 trimb4} e1
oai21 XE2 2640 trimb4 trimb3 trimb5 e2
aoi21 XE4 3240 trimb4 trimb3 trimb5 e4
nor XE5 4060 {trimb5 trimb4} e5
nor XE6 4600 {trimb5 trimb4 trimb3} e6

# Rows: the switches of each half on a header, then one row for each segment with the
# select gates of that segment between half A (left) and half B (right)
set header 0
set rowPitch 340
proc row_top {k} { expr {200 + $::rowPitch * $k} }
set halfX [dict create A -500 B 5400]
set selectX 2150
set cellPitch 1100

# Segment number above k
proc segment_above {k} {
    expr {$k == 3 ? "trim5" : "e$k"}
}

# Group selects: segment k's bit j is on above segment k, or in segment k with the bit set,
# which is e(k-1) while the bit is high and e(k) while it is low
note $selectX [expr {[row_top 0] - 140}] "selKJ = trimJ ? e(K-1) : eK, by a pair of transmission gates; e(-1) is vdd and e7 is vss"

# Transmission gate from the select wire above to the net below, NMOS gate on the left
proc pass {name x y net gate gateb} {
    nmos ${name}N $x $y
    pmos ${name}P [expr {$x + 260}] $y 1
    label [expr {$x - 20}] $y $gate
    label [expr {$x + 240}] $y $gateb
    foreach column [list [expr {$x + 20}] [expr {$x + 280}]] {
        wire $column [expr {$y - 30}] $column [expr {$y - 60}]
        wire $column [expr {$y + 30}] $column [expr {$y + 60}]
    }
    wire [expr {$x + 20}] [expr {$y + 60}] [expr {$x + 320}] [expr {$y + 60}]
    label [expr {$x + 320}] [expr {$y + 60}] $net right
}

# One switch from the select wire to a rail
proc tie {x y gate rail} {
    wire [expr {$x + 20}] [expr {$y - 30}] [expr {$x + 20}] [expr {$y - 60}]
    wire [expr {$x + 20}] [expr {$y + 30}] [expr {$x + 20}] [expr {$y + 60}]
    wire [expr {$x + 20}] [expr {$y + 60}] [expr {$x + 60}] [expr {$y + 60}]
    label [expr {$x - 20}] $y $gate
    label [expr {$x + 60}] [expr {$y + 60}] $rail right
}

# Select gates of each segment
for {set k 0} {$k < 8} {incr k} {
    set y [expr {[row_top $k] + 130}]
    for {set bit 0} {$bit < 3} {incr bit} {
        set x [expr {$selectX + $cellPitch * $bit}]
        set out sel$k$bit
        set lower [expr {$k == 0 ? "vdd" : [segment_above [expr {$k - 1}]]}]
        set upper [expr {$k == 7 ? "vss" : [segment_above $k]}]
        set start [expr {$x + 20}]
        if {$k == 0} {
            pmos XS${k}${bit}LP [expr {$x + 260}] $y 1
            tie [expr {$x + 260}] $y trimb$bit vdd
            set start [expr {$x + 280}]
        } else {
            pass XS${k}${bit}L $x $y $lower trim$bit trimb$bit
        }
        if {$k == 7} {
            nmos XS${k}${bit}UN [expr {$x + 520}] $y
            tie [expr {$x + 520}] $y trimb$bit vss
        } else {
            pass XS${k}${bit}U [expr {$x + 520}] $y $upper trimb$bit trim$bit
        }
        wire $start [expr {$y - 60}] [expr {$x + 880}] [expr {$y - 60}]
        label [expr {$x + 880}] [expr {$y - 60}] $out right
    }
}

# One unit group: its own select NMOS to vss and bypass PMOS to the top plate, both repeated
# once a unit, so the group's parasitics scale with its weight as its capacitance does.
# Returns where the next group starts.
proc group {half name x y top select units side} {
    set bottom bot$half$name
    fet nfet_01v8 MS$half$name $x [expr {$y + 180}] 0.42 1 $units
    fet pfet_01v8 MB$half$name $x [expr {$y + 60}] 0.42 0.15 $units
    set drain [expr {$x + 20}]
    wire $drain $y $drain [expr {$y + 30}]
    wire $drain [expr {$y + 90}] $drain [expr {$y + 120}]
    wire $drain [expr {$y + 120}] $drain [expr {$y + 150}]
    wire $drain [expr {$y + 210}] $drain [expr {$y + 260}]
    wire [expr {$x - 20}] [expr {$y + 60}] [expr {$x - 20}] [expr {$y + 120}]
    wire [expr {$x - 20}] [expr {$y + 120}] [expr {$x - 20}] [expr {$y + 180}]
    label [expr {$x - 20}] [expr {$y + 120}] $select
    for {set unit 0} {$unit < $units} {incr unit} {
        set plate [expr {$x + 220 + $::pitch * $unit}]
        mim CU$half${name}_$unit $plate [expr {$y + 60}] $side
        wire $plate $y $plate [expr {$y + 30}]
        wire $plate [expr {$y + 90}] $plate [expr {$y + 120}]
    }
    wire $drain [expr {$y + 120}] $plate [expr {$y + 120}]
    wire_name [expr {$x + 100}] [expr {$y + 120}] $bottom
    wire_load [expr {$x + 120}] [expr {$y + 180}] $bottom [expr {$units * $::plateWire}]
    expr {$plate + $::pitch}
}

# Sampling halves: A dumps on phi1, B on phi2
foreach half {A B} dump {1 2} charge {2 1} {
    set top top$half
    set x0 [dict get $halfX $half]
    set y $header

    note $x0 [expr {$y - 400}] "Half $half: precharged to vdd on phi$charge, dumped into vx on phi$dump
MD${half}P lvt W/L 2/1: over 10 tau a phase at ss, -40 C, 1.4 V
MD${half}N W/L 4/0.5: NMOS half of equal gate area, so the two channel charges scale together with vdd
MC$half W/L 4/0.5: precharge to vdd, full gate drive; L=0.5 for leakage at 125 C
CF$half $fixedSide um: fixed part of C_S, one plate. The cap corners move a large plate by about 12% and the small trim units by 18%,
but small MIMs here would move all of C_S by 19% and widen the untrimmed spread past the trim range
cwire_top$half $topWire fF and cwire_bot$half* $plateWire fF a unit: estimated wire loads until the network is drawn"

    # Dump switch from vx, precharge switch from vdd and the fixed plate, on the top wire
    fet pfet_01v8_lvt MD${half}P [expr {$x0 + 300}] [expr {$y - 60}] 2 1 1 1
    fet nfet_01v8 MD${half}N [expr {$x0 + 100}] [expr {$y - 60}] 4 0.5
    fet pfet_01v8 MC${half} [expr {$x0 + 500}] [expr {$y - 60}] 4 0.5
    mim CF${half} [expr {$x0 + 700}] [expr {$y + 80}] $fixedSide
    label [expr {$x0 + 80}] [expr {$y - 60}] phi${dump}
    label [expr {$x0 + 280}] [expr {$y - 60}] phi${dump}b
    label [expr {$x0 + 480}] [expr {$y - 60}] phi${charge}b
    foreach column [list [expr {$x0 + 120}] [expr {$x0 + 320}] [expr {$x0 + 520}]] {
        wire $column [expr {$y - 90}] $column [expr {$y - 120}]
        wire $column [expr {$y - 30}] $column $y
    }
    wire [expr {$x0 + 60}] [expr {$y - 120}] [expr {$x0 + 320}] [expr {$y - 120}]
    label [expr {$x0 + 60}] [expr {$y - 120}] vx
    label [expr {$x0 + 520}] [expr {$y - 120}] vdd right
    wire $x0 $y [expr {$x0 + 700}] $y
    wire [expr {$x0 + 700}] $y [expr {$x0 + 700}] [expr {$y + 50}]
    wire [expr {$x0 + 700}] [expr {$y + 110}] [expr {$x0 + 700}] [expr {$y + 140}]
    label [expr {$x0 + 700}] [expr {$y + 140}] vss right
    wire $x0 $y $x0 [row_top 7]
    wire_name $x0 [expr {$y + 100}] $top
    wire_load [expr {$x0 + 900}] [expr {$y + 80}] $top $topWire

    note [expr {$x0 + 900}] [expr {$y - 100}] "Trim units: a selected unit has its bottom plate on vss; an idle unit has both plates on the sampling node through its bypass PMOS
Select NMOS L=1: the idle units' leakage path from vx, 17 pA a unit at ff, 125 C
Bypass standard PMOS 0.42/0.15: an lvt bypass leaks 0.7 uA at Vgs=0 while the half precharges at ff, 125 C"

    # Segment rows, each between its top wire and its own vss rail
    set rail [expr {$x0 + 2450}]
    for {set k 0} {$k < 8} {incr k} {
        set y [expr {[row_top $k]}]
        set x [expr {$x0 + 120}]
        set sides "Segment $k: units [lindex $lsbSides $k] um"
        if {$k < 7} {
            append sides ", extension [lindex $extensionSides $k] um"
        }
        note [expr {$x0 + 40}] [expr {$y - 60}] $sides
        for {set bit 0} {$bit < 3} {incr bit} {
            set x [group $half $k$bit $x $y $top sel$k$bit [expr {1 << $bit}] [lindex $lsbSides $k]]
        }
        if {$k < 7} {
            set x [group $half ${k}x $x $y $top [segment_above $k] 1 [lindex $extensionSides $k]]
        }
        wire $x0 $y [expr {$x - $pitch}] $y
        wire [expr {$x0 + 140}] [expr {$y + 260}] $rail [expr {$y + 260}]
    }
    wire $rail [expr {[row_top 0] + 260}] $rail [expr {[row_top 7] + 260}]
    label $rail [expr {[row_top 0] + 260}] vss right
}

# Write to the given path, or beside this script
set path [lindex $argv 0]
if {$path eq ""} {
    set path [file join [file dirname [info script]] medro_sc.sch]
}
set out [open $path w]
puts $out [join $lines \n]
close $out
puts "wrote $path, [llength $lines] lines"
