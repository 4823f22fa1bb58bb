# Sampling capacitance and leakage of both halves at every trim code

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl medro]
package require medro::bench

set vdd [medro::bench::setting VDD]
set vx [expr {0.7 * $vdd}]

# Measure both halves at every code in one session
set lines [medro::bench::cs_lines $vdd $vx]
set table [medro::bench::cs_table [medro::bench::simulate cs $lines 0] 64]

# Worst half of the span and steps, and of the leakage over every code
set figures [medro::measure::dac_figures [dict get $table capacitance]]
set leak [tcl::mathfunc::max {*}[lmap value [concat {*}[dict get $table leakage]] {expr {abs($value)}}]]
# Narrower half of the spans below and above code 32
set lowerSpan [tcl::mathfunc::min {*}[lmap half [dict get $table capacitance] {expr {[lindex $half 32] / [lindex $half 0]}}]]
set upperSpan [tcl::mathfunc::min {*}[lmap half [dict get $table capacitance] {expr {[lindex $half 63] / [lindex $half 32]}}]]

lassign [dict get $table capacitance] halfA
medro::bench::report [dict create cs_span [dict get $figures span] \
    step_max_pct [dict get $figures step_max_pct] step_min_pct [dict get $figures step_min_pct] \
    leak_na [expr {1e9 * $leak}] c0_pf [expr {1e12 * [lindex $halfA 0]}] \
    c32_pf [expr {1e12 * [lindex $halfA 32]}] c63_pf [expr {1e12 * [lindex $halfA 63]}] \
    lower_span $lowerSpan upper_span $upperSpan]
