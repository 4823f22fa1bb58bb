# Model parameters from the blocks, and the model against the transistors

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl medro]
package require medro::bench
package require medro::model

set vdd [medro::bench::setting VDD]
set temp [medro::bench::setting TEMP]
set corner [medro::bench::setting CORNER]
set folder [medro::bench::setting DIR]
set ratio $medro::model::ratio
set vx [expr {$ratio * $vdd}]
set started [clock seconds]

# Codes compared on transistors, in segments 3 and 5
set codes {24 40}

# vctrl levels of the core, about the locked range of every corner
set levels {0.78 0.92}

# Hold the pair's middle at a vdd and take I_H alone with vdd lowered to vx, then I_H - I_G
set temperatures {-40 27 125}
set lines [list "vsup vdd 0 $vdd" "vvx vx 0 $vx" "xarray vdd 0 0 0 0 0 vref vx medro_rarray" \
    .control "set num_threads=1"]
foreach point $temperatures {
    lappend lines "option temp=$point" "alter vsup = $vx" op "let ih = -i(vvx)" \
        "echo \"high $point \$&ih\"" "destroy all" \
        "alter vsup = $vdd" op "let difference = -i(vvx)" \
        "echo \"difference $point \$&difference\"" "destroy all"
}
lappend lines .endc
set output [medro::bench::simulate model_rpair $lines 0]
set resistances [dict create rh {} rg {}]
foreach point $temperatures {
    if {![regexp -line "^high $point (\\S+)\$" $output -> ih]
            || ![regexp -line "^difference $point (\\S+)\$" $output -> difference]} {
        error "model: the pair run printed no currents at $point C"
    }
    set ig [expr {$ih - $difference}]
    if {![string is double -strict $ih] || ![string is double -strict $ig] || $ih <= 0.0 || $ig <= 0.0} {
        error "model: the pair's currents at $point C read \"$ih\" and \"$ig\""
    }
    puts "  pair at $point C: I_H [format %.5f [expr {1e6 * $ih}]] uA, I_G [format %.5f [expr {1e6 * $ig}]] uA"
    dict lappend resistances rh [expr {$vx / $ih}]
    dict lappend resistances rg [expr {($vdd - $vx) / $ig}]
}
foreach point $temperatures {
    if {[llength [regexp -all -inline "Doing analysis at TEMP = [format %.6f $point]" $output]] != 2} {
        error "model: the pair run did not run twice at $point C"
    }
}

# Fold the contact heads into the fit, so the head terms stay zero
set parameters [dict create tnom $medro::model::tnom]
foreach kind {rh rg} {
    set fit [medro::model::tc_fit $temperatures [dict get $resistances $kind]]
    dict set parameters ${kind}_r0 [dict get $fit r0]
    dict set parameters ${kind}_tc1 [dict get $fit tc1]
    dict set parameters ${kind}_tc2 [dict get $fit tc2]
    dict set parameters ${kind}_head 0.0
}

# Core alone with its loads, from a real source into its filter, at two vctrl levels
lassign $levels low high
set lines [list "xbias vdd 0 rb_top rb_bot vbn vbp medro_bias" \
    "xarray vdd 0 rb_top rb_bot 0 0 vref vx medro_rarray" \
    "vsup vsup 0 pwl(0 0 1u $vdd)" "rsup vsup vdd 10" "vcore vcsup 0 pwl(0 0 1u $vdd)" "rcore vcsup vddc 10" \
    "vctl vcs 0 pwl(0 0 1u $low 18u $low 18.05u $high 32u $high)" "rctl vcs vctrl 10k" "cint vctrl 0 10p" \
    "xrelax vddc 0 vctrl vbn vbp osc medro_relax" "xnonovl vdd 0 osc phi1 phi1b phi2 phi2b medro_nonovl" \
    "xbuf vdd 0 osc clk_out medro_buf" "cclk clk_out 0 1p"]

# Gates of the switched-capacitor network's phase switches
foreach phase {1 2} {
    foreach name {a b} {
        lappend lines "xl$phase$name vdd phi${phase}b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
    }
    foreach name {c d} {
        lappend lines "xl$phase$name vdd phi${phase}b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
    }
    lappend lines "xl${phase}n 0 phi$phase 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
}

# Start from the unpowered state, as the relax bench does, because the latch loop's
# operating point does not converge at ss
lappend lines .control "set num_threads=1" "save v(xrelax.ramp) v(osc)" "tran 1n 32u 0 2n uic" \
    "set wr_singlescale" "set wr_vecnames" "wrdata model_core.dat v(xrelax.ramp) v(osc)" .endc
medro::bench::simulate model_core $lines 0
set wave [medro::measure::read_waveform [file join $folder model_core.dat] {time v(xrelax.ramp)}]
set ramps {}
foreach level $levels window {{10e-6 18e-6} {24e-6 32e-6}} {
    lassign $window start stop
    set times {}
    set values {}
    foreach time [dict get $wave time] value [dict get $wave v(xrelax.ramp)] {
        if {$time >= $start && $time <= $stop} {
            lappend times $time
            lappend values $value
        }
    }
    set ramp [medro::model::ramp_figures $times $values]
    puts "  core at $level V: period [format %.2f [expr {1e9 * [dict get $ramp period]}]] ns,\
        swing [format %.4f [dict get $ramp swing]] V, slopes [format %.4g [dict get $ramp slope_up]]\
        and [format %.4g [dict get $ramp slope_down]] V/s"
    lappend ramps $ramp
}
set core [medro::model::core_fit $levels $ramps]
foreach name {core_gain core_zero core_delay} {
    dict set parameters $name [dict get $core $name]
}

# OTA offset: sweep vx about vref with the loop open and read vx - vref where vctrl
# crosses the middle of the core's levels. Then its unity-gain frequency from the gain at
# 100 kHz, far above the first pole, with the core's input as its load.
set target [expr {0.5 * ($low + $high)}]
set lines [list "vsupply supply_source 0 $vdd" "rsupply supply_source vdd 10" "vvx vx 0 dc $vx ac 1" \
    "xcore vdd 0 vx vctrl vbn vbp medro_core" "xrelax vdd 0 vctrl vbn vbp osc medro_relax" \
    "cwire vctrl 0 30f" .control "set num_threads=1" \
    op "let start = v(xcore.vref) - 0.01" "let stop = v(xcore.vref) + 0.01" \
    "dc vvx \$&start \$&stop 10u" \
    "let vx_at = -1" "let vref_at = -1" \
    "meas dc vx_at find v(vx) when v(vctrl)=$target" \
    "meas dc vref_at find v(xcore.vref) when v(vctrl)=$target" \
    "let offset = vx_at - vref_at" \
    "let vctrl_low = vecmin(v(vctrl))" "let vctrl_high = vecmax(v(vctrl))" \
    "echo \"offset \$&offset \$&vx_at \$&vctrl_low \$&vctrl_high\"" \
    "alter @vvx\[dc\] = vx_at" "ac lin 1 100k 100k" "let ugf = mag(v(vctrl)) * 1e5" "echo \"ugf \$&ugf\"" .endc]
set output [medro::bench::simulate model_offset $lines]
if {![regexp -line {^offset (\S+) (\S+) (\S+) (\S+)$} $output -> offset vxAt vctrlLow vctrlHigh]} {
    error "model: the offset run printed no offset"
}
if {$vxAt < 0 || $vctrlLow > $target || $vctrlHigh < $target} {
    error "model: vctrl never crossed $target V in the offset sweep ($vctrlLow to $vctrlHigh V)"
}
if {![regexp -line {^ugf (\S+)$} $output -> ugf]} {
    error "model: the OTA's gain run printed no unity-gain frequency"
}
foreach value [list $offset $ugf] {
    medro::model::number $value model
}
dict set parameters vos $offset
set smallSignalUgf $ugf
puts "  OTA: offset [format %.4f [expr {1e3 * $offset}]] mV, unity-gain frequency\
    [format %.3f [expr {1e-6 * $ugf}]] MHz"

# C_int from the design, eleven 29.83 um MIM units
dict set parameters cint 20e-12

# C_S of both halves at every code, as the C_S bench measures it
set lines [medro::bench::cs_lines $vdd $vx]
set table [medro::bench::cs_table [medro::bench::simulate model_cs $lines 0] 64]

# Each half dumps once a period, so the lock equation's C_S is the sum of the halves
lassign [dict get $table capacitance] halfA halfB
set capacitances [lmap a $halfA b $halfB {expr {$a + $b}}]

# OTA's recovery from one dump: with the phases held, one half joins vx from vdd at 3 us,
# and vx's deviation from its level before the kick is fitted as a fast kick and a slow
# tail. Both shape vx at the end of each dump, which sets the charge that a dump delivers.
set code [lindex $codes 0]
set half [expr {0.5 * [lindex $capacitances $code]}]
set lines [list "vsupply supply_source 0 $vdd" "rsupply supply_source vdd 10" "rcore supply_source vdd_core 10" \
    "vclock clock_source 0 pwl(0 $vdd 3u $vdd 3.002u 0)" "rclock clock_source osc 1k" \
    "xcore vdd 0 vx vctrl vbn vbp medro_core" \
    "xsc vdd 0 vx vctrl phi1 phi1b phi2 phi2b trim5 trim4 trim3 trim2 trim1 trim0 medro_sc" \
    "xnonovl vdd 0 osc phi1 phi1b phi2 phi2b medro_nonovl" \
    "xrelax vdd_core 0 vctrl vbn vbp core_osc medro_relax" "cwire vctrl 0 30f"]
foreach bit {5 4 3 2 1 0} {
    lappend lines "vtrim$bit trim$bit 0 [expr {($code >> $bit) & 1 ? $vdd : 0}]"
}
lappend lines ".ic v(vctrl)=0.55 v(xrelax.vgate)=0.55 v(vx)=$vxAt" .control "set num_threads=1" \
    "save v(vx) v(vctrl)" "tran 1n 5u 0 2n" \
    "meas tran before avg v(vx) from=2.5u to=2.998u" \
    "meas tran low min v(vctrl) from=2.5u to=5u" "meas tran high max v(vctrl) from=2.5u to=5u" \
    "echo \"kick \$&before \$&low \$&high\"" \
    "set wr_singlescale" "set wr_vecnames" "wrdata model_kick.dat v(vx)" .endc
set output [medro::bench::simulate model_kick $lines]
if {![regexp -line {^kick (\S+) (\S+) (\S+)$} $output -> before vctrlLow vctrlHigh]} {
    error "model: the kick run printed no levels"
}
foreach value [list $before $vctrlLow $vctrlHigh] {
    medro::model::number $value model
}
if {$vctrlLow < 0.1 || $vctrlHigh > $vdd - 0.1} {
    error "model: vctrl left the OTA's range in the kick run ($vctrlLow to $vctrlHigh V)"
}
set wave [medro::measure::read_waveform [file join $folder model_kick.dat] {time v(vx)}]
set times {}
set deviations {}
foreach time [dict get $wave time] level [dict get $wave v(vx)] {
    if {$time >= 2.9e-6} {
        lappend times $time
        lappend deviations [expr {$level - $before}]
    }
}
set final [lindex [dict get $wave v(vx)] end]
set charge [expr {$half * ($vdd - $final)}]
set kick [medro::model::kick_fit $times $deviations $charge]
foreach name {kick_gain kick_tau tail_gain tail_tau} {
    dict set parameters $name [dict get $kick $name]
}
puts "  kick of [format %.3f [expr {1e12 * $charge}]] pC: [format %.1f [expr {1e3 * [tcl::mathfunc::max {*}$deviations]}]] mV peak,\
    fast [format %.1f [expr {1e9 * [dict get $kick kick_tau]}]] ns, tail [format %.1f [expr {1e3 * $charge * [dict get $kick tail_gain]}]] mV\
    over [format %.1f [expr {1e9 * [dict get $kick tail_tau]}]] ns, lag [format %.2f [expr {1e3 * ($before - $vxAt)}]] mV"

# Write the parameters
set params [file join $folder medro_params.txt]
medro::model::write_params $params $parameters $capacitances [list \
    "Generated by benches/model.tcl from block simulations at the $corner corner" \
    "($vdd V, $temp C, [clock format $started -format %Y-%m-%d -gmt 1]); the heads are folded into the resistor fits"]
set channel [open $params r]
puts [string trimright [read $channel]]
close $channel

# Build the model in both simulators
set icarus [medro::model::build [file join $folder icarus] icarus]
set verilator [medro::model::build [file join $folder verilator] verilator]

# Transistors and both simulators at each code
set transistors {}
set model {}
set simulatorDifference 0.0
foreach code $codes {
    set first [medro::model::settle $icarus $params $code $temp $vdd]
    set second [medro::model::settle $verilator $params $code $temp $vdd]
    set difference [expr {100.0 * abs([dict get $second freq_hz] / [dict get $first freq_hz] - 1.0)}]
    set simulatorDifference [expr {max($simulatorDifference, $difference)}]
    lappend model [dict get $first freq_hz]

    # Start the transistors from the model's vctrl
    set run [medro::bench::lock_run model_lock$code $code $temp $vdd [format %.4f [dict get $first vctrl]]]
    lappend transistors [expr {1e6 * [dict get $run f_mhz]}]
    set equation [medro::model::lock_frequency [medro::model::read_params $params] $code $temp $vdd]
    puts "  code $code: transistors [format %.1f [lindex $transistors end]] Hz,\
        Icarus [format %.1f [dict get $first freq_hz]] Hz, Verilator [format %.1f [dict get $second freq_hz]] Hz,\
        lock equation [format %.1f $equation] Hz, vctrl [format %.4f [dict get $run vctrl_v]] V\
        against [format %.4f [dict get $first vctrl]] V in the model"
}
if {$simulatorDifference > $medro::model::simulatorTolerance} {
    error "model: Icarus and Verilator differ by [format %.3g $simulatorDifference] %"
}

# Figures
set figures [dict create agree_pct [medro::model::agree_pct $model $transistors] \
    simulator_diff_pct $simulatorDifference]
foreach code $codes ours $model theirs $transistors {
    dict set figures model_code${code}_mhz [expr {1e-6 * $ours}]
    dict set figures transistor_code${code}_mhz [expr {1e-6 * $theirs}]
}
dict set figures k_hz_per_v [dict get $core k_hz_per_v]
dict set figures ota_ugf_ac $smallSignalUgf
dict for {name value} $parameters {
    dict set figures $name $value
}
foreach code $codes {
    dict set figures cs${code}_f [lindex $capacitances $code]
}
dict set figures bench_s [expr {[clock seconds] - $started}]
medro::bench::report $figures
