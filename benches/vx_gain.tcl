# Frequency change with the level of vx

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl medro]
package require medro::bench

# A small current into vref moves the lock point as an OTA offset would. Its step on vref is
# read from the operating point of the core, and its effect on the frequency from two lock
# runs at the mid code, 27 C and 1.8 V.
set injection 5e-9
set temp $medro::bench::trimTemp
set vdd $medro::bench::trimVdd
set code $medro::bench::midCode

# Step on vref
set levels {}
foreach current [list 0 $injection] {
    set name level_[expr {$current > 0 ? "step" : "rest"}]
    set deck [list ".temp $temp" ".param vdd=$vdd" "vsupply supply_source 0 $vdd" \
        "rsupply supply_source vdd 10" \
        "xbias vdd 0 rb_top rb_bot vbn vbp medro_bias" \
        "xarray vdd 0 rb_top rb_bot rc_a rc_b vref vx medro_rarray" \
        "xota vdd 0 vref out out rc_a rc_b vbn medro_ota" "iinject 0 vref dc $current" \
        .control "set num_threads=1" op {echo "level $&v(vref)"} .endc]
    set output [medro::bench::simulate $name $deck 0]
    if {![regexp {level (\S+)} $output -> level] || ![string is double -strict $level]} {
        error "vx_gain: no operating point in $name"
    }
    lappend levels $level
}
set step [expr {[lindex $levels 1] - [lindex $levels 0]}]
puts "  vref moves by [format %.4f [expr {1e3 * $step}]] mV"

# Lock runs without and with the current. The injection reaches vref inside the oscillator
# by its flattened name, so the oscillator's own netlist stays as it is.
set frequencies {}
foreach current [list 0 $injection] {
    set name lock_[expr {$current > 0 ? "step" : "rest"}]
    set lines [medro::bench::conditions $code $temp $vdd]
    set vctrl [medro::bench::warm_vctrl [medro::bench::expected $code] $temp {} $vdd]
    lappend lines "iinject 0 xosc.xcore.vref dc $current" [medro::bench::warm_start $vctrl $vdd] \
        .control "set num_threads=1" "save v(clk_out) v(xosc.vctrl) i(vsupply)" "tran 0.5n 21u 0 5n" \
        "set wr_singlescale" "set wr_vecnames" "wrdata $name.dat v(clk_out) v(xosc.vctrl) i(vsupply)" .endc
    medro::bench::simulate $name $lines
    set figures [medro::bench::lock_figures [file join [medro::bench::setting DIR] $name.dat] $vdd 8]
    puts "  $name: [format %.5f [dict get $figures f_mhz]] MHz"
    lappend frequencies [dict get $figures f_mhz]
}
lassign $frequencies rest moved
medro::bench::report [dict create vref_step_mv [expr {1e3 * $step}] f_rest_mhz $rest f_step_mhz $moved \
    gain_pct_per_mv [expr {100.0 * ($moved / $rest - 1.0) / (1e3 * $step)}]]
