# Locked frequency at the mid code, 27 C and 1.8 V

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl medro]
package require medro::bench

set run [medro::bench::lock_run mid $medro::bench::midCode $medro::bench::trimTemp \
    $medro::bench::trimVdd]
medro::bench::report [dict create f_mhz [dict get $run f_mhz] vctrl_v [dict get $run vctrl_v]]
