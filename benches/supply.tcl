# Supply sensitivity after trim

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl medro]
package require medro::bench

set trim [medro::bench::trim_search]
set code [dict get $trim code]
set temp [medro::bench::setting TEMP]

# Measure the trimmed part at the ends and middle of the supply range
set frequencies {}
foreach vdd {1.4 1.8 1.98} {
    lappend frequencies $vdd [dict get [medro::bench::lock_run supply$vdd $code $temp $vdd [dict get $trim vctrl_v]] f_mhz]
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
