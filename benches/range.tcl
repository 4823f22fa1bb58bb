# Untrimmed trim range at 27 C and 1.8 V

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl medro]
package require medro::bench

# Run both ends of the code range at the trim point
set temp $medro::bench::trimTemp
set vdd $medro::bench::trimVdd
set fastest [dict get [medro::bench::lock_run code0 0 $temp $vdd] f_mhz]
set slowest [dict get [medro::bench::lock_run code63 63 $temp $vdd] f_mhz]

# Headroom on the narrower side of 1.00 MHz
set target $medro::bench::targetMhz
set above [expr {100.0 * ($fastest / $target - 1.0)}]
set below [expr {100.0 * (1.0 - $slowest / $target)}]
medro::bench::report [dict create headroom_pct [expr {min($above, $below)}] \
    f_code0_mhz $fastest f_code63_mhz $slowest]
