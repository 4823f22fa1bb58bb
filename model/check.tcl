# Build the model in both simulators and compare them on each parameter file

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl medro]
package require medro::model

set folder [file join $root build model]
set icarus [medro::model::build [file join $folder icarus] icarus]
set verilator [medro::model::build [file join $folder verilator] verilator]
puts "built the model in Icarus and Verilator"

# Settle both at code 32 at each corner's own point
set failed 0
foreach {corner temp vdd} {tt 27 1.8 ss -40 1.4 ff 125 1.98} {
    set params [file join $root model params $corner.txt]
    set first [dict get [medro::model::settle $icarus $params 32 $temp $vdd] freq_hz]
    set second [dict get [medro::model::settle $verilator $params 32 $temp $vdd] freq_hz]
    set difference [expr {100.0 * abs($second / $first - 1.0)}]
    puts [format "%s, code 32, %g C, %g V: Icarus %.1f Hz, Verilator %.1f Hz, %.2g %%" \
        $corner $temp $vdd $first $second $difference]
    if {$difference > $medro::model::simulatorTolerance} {
        incr failed
    }
}
exit [expr {$failed > 0}]
