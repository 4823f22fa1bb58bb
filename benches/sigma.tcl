# Frequency mismatch by source

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl medro]
package require medro::bench
source [file join [file dirname [file normalize [info script]]] sigma_sources.tcl]

set sources [chosen_sources MEDRO_SIGMA_SOURCES {ota rh rg rt rd cs all}]
set lines [read_lines [medro::bench::setting NETLIST]]
set members [sources_of $lines]
puts "sources: ota [llength [dict get $members ota]] devices, cs [llength [dict get $members cs]] MIM units,\
    strips rh 13, rt 12, rd 28, rg 41"

# A run without mismatch is the same for every source, so it is run once
if {![mismatched]} {
    set sources {all}
}

# Lock at the mid code, 27 C, 1.8 V, one source at a time. Settle for 6 us and average 4
# periods to keep the sampled runs short. Every start is within a mismatch shift of its lock,
# and the loop's time constant at tt is 1.7 us, so at most 3% of that shift is left.
set medro::bench::settleTime 6
set medro::bench::runCount 4
set folder [medro::bench::setting DIR]
set figures [dict create]
foreach source $sources {
    set path [file join $folder cells_$source.spice]
    write_source $lines $members $source $path
    set env(SIGNOFF_NETLIST) $path
    set run [medro::bench::lock_run sigma_$source $medro::bench::midCode \
        $medro::bench::trimTemp $medro::bench::trimVdd]
    dict set figures f_${source}_mhz [dict get $run f_mhz]
}
if {![mismatched]} {
    foreach source {ota rh rg rt rd cs} {
        dict set figures f_${source}_mhz [dict get $figures f_all_mhz]
    }
}
medro::bench::report $figures
