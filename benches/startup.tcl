# Start-up from a 10 us supply ramp, trimmed

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl medro]
package require medro::bench

set code [dict get [medro::bench::trim_search] code]
set temp [medro::bench::setting TEMP]
set vdd [medro::bench::setting VDD]

# Ramp from zero with every node at zero, so the bias starts from its zero-current state
set lines [medro::bench::conditions $code $temp $vdd ramp 10]
lappend lines .control "set num_threads=1" "tran 0.5n 80u 0 10n" "set wr_singlescale" "set wr_vecnames" \
    "wrdata startup.dat v(clk_out)" .endc
medro::bench::simulate startup $lines

# Time after which every period lies within 2% of the settled period
set wave [medro::measure::read_waveform [file join [medro::bench::setting DIR] startup.dat] {time v(clk_out)}]
set rises [medro::measure::crossings [dict get $wave time] [dict get $wave v(clk_out)] \
    [expr {0.5 * $vdd}] rise [expr {0.1 * $vdd}]]
set periods [medro::measure::periods $rises]
set settle [medro::measure::settling_time [lrange $rises 1 end] $periods 10 2.0]
medro::bench::report [dict create t_settle_us [expr {1e6 * $settle}] code $code \
    f_mhz [expr {1e-6 * [medro::measure::frequency $periods 10]}]]
