# Timing of the routed medro_trim at one corner

set root [file normalize [file join [file dirname [info script]] ..]]
set results [file join $root build flow results sky130hd medro_trim base]
set libs [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set corner $::env(MEDRO_CORNER)
set liberty [dict get {slow sky130_fd_sc_hd__ss_n40C_1v40.lib fast sky130_fd_sc_hd__ff_n40C_1v95.lib} $corner]

# Load the routed design with its extracted parasitics
read_liberty [file join $libs $liberty]
read_db [file join $results 6_final.odb]
read_sdc [file join $results 6_final.sdc]
read_spef [file join $results 6_final.spef]

# Take the slacks with the derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
puts "corner $corner $liberty"
puts "setup"
report_worst_slack -max -digits 4
puts "hold"
report_worst_slack -min -digits 4
report_checks -path_delay min_max -format full_clock_expanded -digits 4
check_setup -verbose
