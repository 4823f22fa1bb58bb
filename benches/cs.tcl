# Sampling capacitance and leakage of both halves at every trim code

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl medro]
package require medro::bench

set vdd [medro::bench::setting VDD]
set vx [expr {0.7 * $vdd}]
set levels [list vx $vx mid [expr {0.5 * ($vx + $vdd)}] vdd $vdd]

# Hold every phase switch off and drive each sampling node from a probe of its own
set lines [list "vsupply vdd 0 $vdd" "vvx vx 0 $vx" "vvctrl vctrl 0 0.8" \
    "vphi1 phi1 0 0" "vphi1b phi1b 0 $vdd" "vphi2 phi2 0 0" "vphi2b phi2b 0 $vdd"]
foreach bit {5 4 3 2 1 0} {
    lappend lines "vtrim$bit trim$bit 0 0"
}
lappend lines "xsc vdd 0 vx vctrl phi1 phi1b phi2 phi2b trim5 trim4 trim3 trim2 trim1 trim0 medro_sc" \
    "vprobea xsc.topa 0 dc $vx ac 1" "vprobeb xsc.topb 0 dc $vx ac 1" \
    .control "set num_threads=1"

# Step through the codes in one session: leakage at vx, then C at the three levels
for {set code 0} {$code < 64} {incr code} {
    foreach bit {5 4 3 2 1 0} {
        lappend lines "alter @vtrim$bit\[dc\] = [expr {($code >> $bit) & 1 ? $vdd : 0}]"
    }
    lappend lines "alter @vprobea\[dc\] = $vx" "alter @vprobeb\[dc\] = $vx" op \
        "let leaka = i(vprobea)" "let leakb = i(vprobeb)" "echo \"leak $code \$&leaka \$&leakb\"" \
        "destroy all"
    foreach {level value} $levels {
        lappend lines "alter @vprobea\[dc\] = $value" "alter @vprobeb\[dc\] = $value" \
            "ac lin 1 10k 10k" \
            "let capa = -imag(i(vprobea)) / (2 * pi * 1e4)" \
            "let capb = -imag(i(vprobeb)) / (2 * pi * 1e4)" \
            "echo \"cs $code $level \$&capa \$&capb\"" "destroy all"
    }
}
lappend lines .endc
set table [medro::bench::cs_table [medro::bench::simulate cs $lines 0] 64]

# Worst half of the span and steps, and of the leakage over every code
set figures [medro::measure::dac_figures [dict get $table capacitance]]
set leak [tcl::mathfunc::max {*}[lmap value [concat {*}[dict get $table leakage]] {expr {abs($value)}}]]
lassign [dict get $table capacitance] halfA
medro::bench::report [dict create cs_span [dict get $figures span] \
    step_max_pct [dict get $figures step_max_pct] step_min_pct [dict get $figures step_min_pct] \
    leak_na [expr {1e9 * $leak}] c0_pf [expr {1e12 * [lindex $halfA 0]}] \
    c32_pf [expr {1e12 * [lindex $halfA 32]}] c63_pf [expr {1e12 * [lindex $halfA 63]}]]
