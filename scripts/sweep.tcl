#!/usr/bin/env tclsh
# Transistor-corner sweep

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
lappend auto_path [file join $root tcl medro]
package require medro::runs

set processes {ss tt ff sf fs}
set passives {low typical high}
set jobs [expr {[info exists env(SWEEP_JOBS)] ? $env(SWEEP_JOBS) : 2}]

# Run every corner of benches/sweep.toml
set pairs {}
foreach passive $passives {
    foreach process $processes {
        lappend pairs [list midcode ${process}_$passive]
    }
}
set results [medro::runs::sims benches/sweep.toml $pairs [file join build sweep] $jobs]

# Read each run's frequency; a run without one fails the sweep
set failures 0
foreach pair $pairs {
    set corner [lindex $pair 1]
    set frequency($corner) {}
    if {[dict get $results $pair status] \
        || [catch {medro::runs::figure [dict get $results $pair output] f_mhz} frequency($corner)]} {
        puts "sweep: $corner has no frequency, see [dict get $results $pair folder]"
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
    lassign [list $frequency(ss_$passive) $frequency(ff_$passive) $frequency(tt_$passive)] ss ff tt
    set spread failed
    if {$ss ne "" && $ff ne "" && $tt ne ""} {
        set spread [format %.2f [expr {100.0 * ($ss - $ff) / $tt}]]
    }
    lappend lines "| $passive | [join $cells { | }] | $spread |"
}
set channel [open [file join $root doc sweep.md] w]
puts $channel [join $lines \n]
close $channel
puts [join [lrange $lines 4 end] \n]
puts "sweep: wrote doc/sweep.md, $failures runs failed"
exit [expr {$failures > 0}]
