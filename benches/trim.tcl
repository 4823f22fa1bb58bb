# Trim at 27 C and 1.8 V, then frequency at the corner's point

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl medro]
package require medro::bench

set trim [medro::bench::trim_search]
set temp [medro::bench::setting TEMP]
set vdd [medro::bench::setting VDD]
set point [medro::bench::lock_run point [dict get $trim code] $temp $vdd [dict get $trim vctrl_v]]

medro::bench::report [dict create \
    err_pct [expr {100.0 * ([dict get $point f_mhz] / $medro::bench::targetMhz - 1.0)}] \
    residual_pct [dict get $trim residual_pct] \
    code [dict get $trim code]]
