# Locked figures of the osc bench

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl medro]
package require medro::bench

lassign $argv folder vdd
if {$folder eq "" || $vdd eq ""} {
    error "usage: osc_post.tcl FOLDER VDD"
}
medro::bench::report [medro::bench::lock_figures [file join $folder osc.dat] $vdd]
