# Loop time constant from a 4 LSB trim step, trimmed

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl medro]
package require medro::bench

set trim [medro::bench::trim_search]
set code [dict get $trim code]
set temp [medro::bench::setting TEMP]
set vdd [medro::bench::setting VDD]

# Step toward the middle of the code range. A segment boundary adds one unit like any other
# code, so the step may cross it.
set next [medro::bench::partner $code 4]
set from [list [dict get $trim vctrl_v] [dict get $trim f_mhz] $medro::bench::trimTemp $medro::bench::trimVdd]
set vctrl [medro::bench::warm_vctrl [dict get $trim f_mhz] $temp $from $vdd]
set lines [medro::bench::conditions $code $temp $vdd next_code $next step_time 15u]
lappend lines [medro::bench::warm_start $vctrl $vdd] \
    .control "set num_threads=1" "save v(clk_out)" "tran 0.5n 60u 0 2n" "set wr_singlescale" \
    "set wr_vecnames" "wrdata lock.dat v(clk_out)" .endc
medro::bench::simulate lock $lines

# Take periods at both edges, since the loop settles within a few periods
set wave [medro::measure::read_waveform [file join [medro::bench::setting DIR] lock.dat] {time v(clk_out)}]
set samples {}
foreach edge {rise fall} {
    set crossings [medro::measure::crossings [dict get $wave time] [dict get $wave v(clk_out)] \
        [expr {0.5 * $vdd}] $edge [expr {0.1 * $vdd}]]
    foreach end [lrange $crossings 1 end] period [medro::measure::periods $crossings] {
        lappend samples [list $end $period]
    }
}
set samples [lsort -real -index 0 $samples]

# Fit the period's approach to its new value
set tau [medro::measure::time_constant [lmap sample $samples {lindex $sample 0}] \
    [lmap sample $samples {lindex $sample 1}] 15e-6 16]
medro::bench::report [dict create tau_us [expr {1e6 * $tau}] code $code next_code $next]
