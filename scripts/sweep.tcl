#!/usr/bin/env tclsh
# Transistor-corner sweep

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config benches/sweep.toml
set processes {ss tt ff sf fs}
set passives {low typical high}
set jobs [expr {[info exists env(SWEEP_JOBS)] ? $env(SWEEP_JOBS) : 3}]
set out [file join $root build sweep]
file mkdir $out

# Start one corner's run in the background, into a folder of its own
proc start {corner} {
    global config out
    set log [file join $out $corner.txt]
    set channel [open |[list signoff sim $config midcode --corner $corner --samples 0 \
        --out [file join $out $corner] 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel $corner $log]
    puts "sweep: $corner started"
    flush stdout
}

# Keep what a run prints, and close it at its end
proc collect {channel corner log} {
    global output running
    append output($corner) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set file [open $log w]
    puts $file $output($corner)
    close $file
    if {$status} {
        puts "sweep: $corner failed, see $log"
    } else {
        puts "sweep: $corner done"
    }
    flush stdout
    incr running -1
}

# Run every corner, a few at a time
set queue {}
foreach passive $passives {
    foreach process $processes {
        lappend queue ${process}_$passive
    }
}
set running 0
foreach corner $queue {
    while {$running >= $jobs} {
        vwait running
    }
    set output($corner) ""
    incr running
    start $corner
}
while {$running > 0} {
    vwait running
}

# Read each run's frequency; a run without one fails the sweep
set failures 0
foreach corner $queue {
    if {[regexp {f_mhz=([-0-9.eE+]+)} $output($corner) -> value]} {
        set frequency($corner) $value
    } else {
        set frequency($corner) {}
        incr failures
    }
}

# Table of frequencies, and the spread from ss to ff against tt
set lines [list "# Transistor-corner sweep" "" \
    "The locked frequency at code 100000, 27 C and 1.8 V, at each transistor corner with the passives held at one corner (\`make sweep\`: the midcode bench through signoff sim on benches/sweep.toml, the drawn core extracted and the other cells schematic, nominal sample), run on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]. The spread is (f(ss) - f(ff)) / f(tt)." "" \
    "| Passives | [join $processes { | }] | Spread ss to ff (%) |" \
    "|---|[string repeat ---| [llength $processes]]---|"]
foreach passive $passives {
    set cells {}
    foreach process $processes {
        set value $frequency(${process}_$passive)
        lappend cells [expr {$value eq "" ? "failed" : [format %.4f $value]}]
    }
    set ss $frequency(ss_$passive)
    set ff $frequency(ff_$passive)
    set tt $frequency(tt_$passive)
    set spread [expr {$ss eq "" || $ff eq "" || $tt eq "" ? "failed" : [format %.2f [expr {100.0 * ($ss - $ff) / $tt}]]}]
    lappend lines "| $passive | [join $cells { | }] | $spread |"
}
set channel [open [file join $root doc sweep.md] w]
puts $channel [join $lines \n]
close $channel
puts [join [lrange $lines 4 end] \n]
puts "sweep: wrote doc/sweep.md, $failures runs failed"
exit [expr {$failures > 0}]
