# Supply sensitivity after trim

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl medro]
package require medro::bench

set trim [medro::bench::trim_search]
set code [dict get $trim code]
set temp [medro::bench::setting TEMP]

# Measure the trimmed part at the middle and ends of the supply range, each run warm-started
# from the one before. The slope takes the difference of two runs, so each settles 6 us longer
# than a trim run.
set from [list [dict get $trim vctrl_v] [dict get $trim f_mhz] $medro::bench::trimTemp $medro::bench::trimVdd]
set stop [medro::bench::record [dict get $trim f_mhz] [expr {$medro::bench::settleTime + 6}]]
set frequencies {}
foreach vdd {1.8 1.4 1.98} {
    set run [medro::bench::lock_run supply$vdd $code $temp $vdd \
        [medro::bench::warm_vctrl [lindex $from 1] $temp $from $vdd] $stop]
    dict set frequencies $vdd [dict get $run f_mhz]
    set from [list [dict get $run vctrl_v] [dict get $run f_mhz] $temp $vdd]
}

# Take the steeper of the two segments, relative to 1.8 V
set middle [dict get $frequencies 1.8]
set slopes {}
foreach {low high} {1.4 1.8 1.8 1.98} {
    lappend slopes [expr {100.0 * ([dict get $frequencies $high] - [dict get $frequencies $low]) \
        / $middle / ($high - $low)}]
}
set worst [medro::measure::worst $slopes]
medro::bench::report [dict create sens_pct_per_v [expr {abs($worst)}] slope_pct_per_v $worst code $code]
