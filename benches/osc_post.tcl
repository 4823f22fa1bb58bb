# Locked figures of the osc bench

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl medro]
package require medro::bench

lassign $argv folder vdd
if {$folder eq "" || $vdd eq ""} {
    error "usage: osc_post.tcl FOLDER VDD"
}
set path [file join $folder osc.dat]
set figures [medro::bench::lock_figures $path $vdd]

# Drift windows must start ten loop time constants after the warm start
set corner [medro::bench::setting PROCESS]
set tau [dict create tt 1.6e-6 ss 3.5e-6 ff 1.3e-6]
if {![dict exists $tau $corner]} {
    error "osc_post.tcl: no loop time constant for process corner \"$corner\""
}
set drift [medro::bench::drift_figures $path $vdd [expr {10.0 * [dict get $tau $corner]}]]
medro::bench::report [dict merge $figures $drift]
