# Waveform case generator

set folder [file dirname [file normalize [info script]]]

proc write_case {path header rows} {
    set channel [open $path w]
    puts $channel [join [lmap name $header {format %-16s $name}] ""]
    foreach row $rows {
        puts $channel [join [lmap value $row {format {% .8e } $value}] ""]
    }
    close $channel
    puts "wrote $path ([llength $rows] rows)"
}

# Add a 10 ns edge centred on time, from low to high
proc edge {rowsName time low high} {
    upvar 1 $rowsName rows
    lappend rows [list [expr {$time - 5e-9}] $low] [list [expr {$time + 5e-9}] $high]
}

# Write a 1 MHz square wave at 30% duty, rising through 0.9 V at 0.2 us + k us
set clean {}
set ringing {}
lappend clean {0.0 0.0}
lappend ringing {0.0 0.0}
for {set k 0} {$k < 10} {incr k} {
    set rise [expr {0.2e-6 + $k * 1e-6}]
    set fall [expr {$rise + 0.3e-6}]
    edge clean $rise 0.0 1.8
    edge clean $fall 1.8 0.0
    edge ringing $rise 0.0 1.8

    # Dip below the level 20 ns after each rising edge
    lappend ringing [list [expr {$rise + 20e-9}] 1.8] [list [expr {$rise + 25e-9}] 0.8] \
        [list [expr {$rise + 30e-9}] 1.8]
    edge ringing $fall 1.8 0.0
}
lappend clean {10e-6 0.0}
lappend ringing {10e-6 0.0}
write_case [file join $folder square.txt] {time v(out)} $clean
write_case [file join $folder ringing.txt] {time v(out)} $ringing

# Write a 0 to 1 V triangle wave of 2 us period, sampled every 0.1 us
set rows {}
for {set i 0} {$i <= 100} {incr i} {
    set time [expr {$i * 0.1e-6}]
    set phase [expr {fmod($i, 20) / 10.0}]
    set value [expr {$phase <= 1.0 ? $phase : 2.0 - $phase}]
    lappend rows [list $time $value [expr {1.0 - $value}]]
}
write_case [file join $folder triangle.txt] {time v(up) v(down)} $rows

# Solve for the time at which the phase reaches cycles, by Newton's method
proc phase_time {cycles base step delta tau} {
    set time [expr {$cycles / $base}]
    for {set i 0} {$i < 50} {incr i} {
        if {$time <= $step} {
            set phase [expr {$base * $time}]
            set rate $base
        } else {
            set decay [expr {exp(-($time - $step) / $tau)}]
            set phase [expr {$base * $time + $delta * $tau * (1.0 - $decay)}]
            set rate [expr {$base + $delta * $decay}]
        }
        set time [expr {$time - ($phase - $cycles) / $rate}]
    }
    return $time
}

# Write a 1 MHz clock stepped up by 1% at 10 us, decaying back with tau = 5 us
set rows [list {0.0 0.0}]
for {set k 0} {$k < 70} {incr k} {
    edge rows [phase_time [expr {$k + 0.25}] 1e6 10e-6 1e4 5e-6] 0.0 1.8
    edge rows [phase_time [expr {$k + 0.75}] 1e6 10e-6 1e4 5e-6] 1.8 0.0
}
lappend rows {70.1e-6 0.0}
write_case [file join $folder step.txt] {time v(clk)} $rows

# Write a locked oscillator: five 1 us start-up periods, then 0.8 MHz at 40% duty
proc locked_row {time clock} {
    set steady 5.5e-6
    if {$time < $steady} {
        set control [expr {0.5 + 0.245 * $time / $steady}]
        set base 400e-6
    } else {
        set phase [expr {fmod($time - $steady, 1.25e-6) / 1.25e-6}]
        set control [expr {$phase <= 0.4 ? 0.745 + 0.010 * $phase / 0.4
            : 0.755 - 0.010 * ($phase - 0.4) / 0.6}]
        set base 100e-6
    }

    # Let the source current follow the clock, negative as ngspice reports it
    list $time $clock $control [expr {-($base + 200e-6 * $clock / 1.8)}]
}

# Add a 10 ns clock edge with a sample on its 0.9 V crossing
proc locked_edge {rowsName time low high} {
    upvar 1 $rowsName rows
    foreach offset {-5e-9 0.0 5e-9} level [list $low 0.9 $high] {
        lappend rows [locked_row [expr {$time + $offset}] $level]
    }
}

set rows [list [locked_row 0.0 0.0]]
for {set k 0} {$k < 5} {incr k} {
    set rise [expr {0.5e-6 + $k * 1e-6}]
    locked_edge rows $rise 0.0 1.8
    locked_edge rows [expr {$rise + 0.5e-6}] 1.8 0.0
}
for {set k 0} {$k <= 25} {incr k} {
    set rise [expr {5.5e-6 + $k * 1.25e-6}]
    locked_edge rows $rise 0.0 1.8
    locked_edge rows [expr {$rise + 0.5e-6}] 1.8 0.0
}
lappend rows [locked_row 37.6e-6 0.0]
write_case [file join $folder locked.txt] {time v(clk_out) v(xosc.vctrl) i(vsupply)} $rows
write_case [file join $folder locked_no_supply.txt] {time v(clk_out) v(xosc.vctrl)} \
    [lmap row $rows {lrange $row 0 2}]

# Write the broken files
set channel [open [file join $folder empty.txt] w]
close $channel
write_case [file join $folder header_only.txt] {time v(out)} {}
set channel [open [file join $folder no_header.txt] w]
puts $channel " 0.00000000e+00  0.00000000e+00\n 1.00000000e-09  5.00000000e-01"
close $channel
set channel [open [file join $folder ragged.txt] w]
puts $channel "time v(out)\n0.0 0.0\n1e-9\n2e-9 1.0"
close $channel
set channel [open [file join $folder garbled.txt] w]
puts $channel "time v(out)\n0.0 0.0\n1e-9 5.0000e-0x\n2e-9 1.0"
close $channel
set channel [open [file join $folder nan.txt] w]
puts $channel "time v(out)\n0.0 0.0\n1e-9 nan\n2e-9 1.0"
close $channel
puts "done"
