# Model tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testFolder [file dirname [file normalize [info script]]]
set top [file dirname $testFolder]
lappend auto_path [file join $top tcl medro]
package require medro::model

set cases [file join $testFolder cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] medro-model-[pid]]
file mkdir $scratch

proc near {expected actual} {
    lassign $expected values tolerance
    if {[llength $actual] != [llength $values]} {
        return 0
    }
    foreach value $values number $actual {
        if {![string is double -strict $number] || abs($number - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch near near

# Compare with a tolerance relative to each expected value
proc relative {expected actual} {
    lassign $expected values tolerance
    if {[llength $actual] != [llength $values]} {
        return 0
    }
    foreach value $values number $actual {
        if {![string is double -strict $number] || abs($number - $value) > $tolerance * abs($value)} {
            return 0
        }
    }
    return 1
}
customMatch relative relative

proc figures {figures names} {
    lmap name $names {dict get $figures $name}
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Resistance on a known curve at the bench's three temperatures
proc curve {r0 tc1 tc2 temperatures} {
    lmap temperature $temperatures {
        set dt [expr {$temperature - 27.0}]
        expr {$r0 * (1.0 + $tc1 * $dt + $tc2 * $dt * $dt)}
    }
}

# Resistor fit

test tc-1 {three temperatures give R0, TC1 and TC2 back} -body {
    figures [medro::model::tc_fit {-40 27 125} [curve 292.5e3 514e-6 1.22e-6 {-40 27 125}]] {r0 tc1 tc2}
} -match relative -result {{292.5e3 514e-6 1.22e-6} 1e-9}

test tc-2 {a falling resistance gives a negative TC1} -body {
    figures [medro::model::tc_fit {-40 27 125} [curve 1e3 -2e-3 0.0 {-40 27 125}]] {tc1}
} -match near -result {-2e-3 1e-12}

test tc-3 {two temperatures give a straight line} -body {
    figures [medro::model::tc_fit {27 127} {1000.0 1100.0}] {r0 tc1 tc2}
} -match near -result {{1000.0 1e-3 0.0} 1e-9}

test tc-4 {the fit is about tnom, not about the first temperature} -body {
    figures [medro::model::tc_fit {-40 125} [curve 1e3 1e-3 0.0 {-40 125}]] {r0}
} -match near -result {1000.0 1e-6}

test tc-5 {one temperature fails} -body {
    medro::model::tc_fit {27} {1000.0}
} -returnCodes error -match glob -result {*need two temperatures or more*}

test tc-6 {unequal lists fail} -body {
    medro::model::tc_fit {-40 27 125} {1000.0 1100.0}
} -returnCodes error -match glob -result {*3 temperatures against 2 resistances*}

test tc-7 {a garbled resistance fails} -body {
    medro::model::tc_fit {-40 27 125} {1000.0 nan 1200.0}
} -returnCodes error -match glob -result {*"nan" is not a finite number*}

test tc-8 {a negative resistance fails} -body {
    medro::model::tc_fit {-40 27 125} {1000.0 -1100.0 1200.0}
} -returnCodes error -match glob -result {*is not positive*}

test tc-9 {a repeated temperature fails} -body {
    medro::model::tc_fit {27 27 125} {1000.0 1000.0 1200.0}
} -returnCodes error -match glob -result {*temperatures repeat*}

# Agreement

test agree-1 {a model 2% high reads 2} -body {
    medro::model::agree_pct {1.02e6} {1.0e6}
} -match near -result {2.0 1e-9}

test agree-2 {a model 2% low also reads 2} -body {
    medro::model::agree_pct {0.98e6} {1.0e6}
} -match near -result {2.0 1e-9}

test agree-3 {the larger difference is taken, first code worse} -body {
    medro::model::agree_pct {0.97e6 1.01e6} {1.0e6 1.0e6}
} -match near -result {3.0 1e-9}

test agree-4 {the larger difference is taken, second code worse} -body {
    medro::model::agree_pct {1.01e6 0.97e6} {1.0e6 1.0e6}
} -match near -result {3.0 1e-9}

test agree-5 {the difference is a share of the transistors' frequency} -body {
    medro::model::agree_pct {1.0e6} {0.8e6}
} -match near -result {25.0 1e-9}

test agree-6 {unequal lists fail} -body {
    medro::model::agree_pct {1.0e6 1.0e6} {1.0e6}
} -returnCodes error -match glob -result {*2 model values against 1 transistor values*}

test agree-7 {no values fail} -body {
    medro::model::agree_pct {} {}
} -returnCodes error -match glob -result {*0 model values against 0*}

test agree-8 {a zero frequency fails} -body {
    medro::model::agree_pct {1.0e6} {0.0}
} -returnCodes error -match glob -result {*is not positive*}

test agree-9 {a garbled frequency fails} -body {
    medro::model::agree_pct {1.0e6} {1.0MHz}
} -returnCodes error -match glob -result {*"1.0MHz" is not a finite number*}

# Model output

set settled "settled code 24 temp 27.00 vdd 1.8000 freq_hz 1.026076700e+06 vctrl 0.806100\ndone\n"

test parse-1 {a settled line is read by name} -body {
    figures [lindex [medro::model::parse $settled settled] 0] {code temp vdd freq_hz vctrl}
} -match near -result {{24 27.0 1.8 1026076.7 0.8061} 1e-6}

test parse-2 {every point of a sweep is read in order} -body {
    set text "point temp -40.00 freq_hz 1.0e6\npoint temp -35.00 freq_hz 1.1e6\ndone\n"
    lmap row [medro::model::parse $text point] {dict get $row freq_hz}
} -match near -result {{1.0e6 1.1e6} 1e-6}

test parse-3 {a run that did not finish fails} -body {
    medro::model::parse "settled code 24 freq_hz 1.0e6\n" settled
} -returnCodes error -match glob -result {*did not finish*}

test parse-4 {no line of the kind fails} -body {
    medro::model::parse "done\n" settled
} -returnCodes error -match glob -result {*printed no settled line*}

test parse-5 {a garbled value fails} -body {
    medro::model::parse "settled code 24 freq_hz x1.0e6\ndone\n" settled
} -returnCodes error -match glob -result {*"x1.0e6" is not a finite number*}

test parse-6 {a name without a value fails} -body {
    medro::model::parse "settled code 24 freq_hz\ndone\n" settled
} -returnCodes error -match glob -result {*garbled line*}

test parse-7 {a line without a frequency fails} -body {
    medro::model::parse "settled code 24\ndone\n" settled
} -returnCodes error -match glob -result {*no frequency*}

# Core ramp

test ramp-1 {a 1 V triangle of 2 us has slopes of 1 V/us} -body {
    set wave [medro::measure::read_waveform [file join $cases triangle.txt] {time v(up)}]
    figures [medro::model::ramp_figures [dict get $wave time] [dict get $wave v(up)]] \
        {period swing slope_up slope_down}
} -match relative -result {{2e-6 1.0 1e6 1e6} 1e-6}

# Write a ramp that rises in 0.6 us and falls in 0.4 us between 0.2 and 0.8 V
proc uneven_ramp {} {
    set times {}
    set values {}
    for {set k 0} {$k <= 8000} {incr k} {
        set time [expr {$k * 1e-9}]
        set phase [expr {fmod($time, 1e-6)}]
        if {$phase < 0.6e-6} {
            set value [expr {0.2 + 0.6 * $phase / 0.6e-6}]
        } else {
            set value [expr {0.8 - 0.6 * ($phase - 0.6e-6) / 0.4e-6}]
        }
        lappend times $time
        lappend values $value
    }
    list $times $values
}

test ramp-2 {rising and falling slopes are told apart} -body {
    lassign [uneven_ramp] times values
    figures [medro::model::ramp_figures $times $values] {period swing slope_up slope_down}
} -match relative -result {{1e-6 0.6 1e6 1.5e6} 1e-3}

test ramp-3 {a flat record fails} -body {
    medro::model::ramp_figures {0 1 2 3 4 5 6 7 8 9 10} {1 1 1 1 1 1 1 1 1 1 1}
} -returnCodes error -match glob -result {*does not move*}

test ramp-4 {too few cycles fail} -body {
    lassign [uneven_ramp] times values
    medro::model::ramp_figures [lrange $times 0 1500] [lrange $values 0 1500]
} -returnCodes error -match glob -result {*need three rising and three falling crossings*}

# Ramp figures of a core with f_ramp = 5 MHz/V (vctrl - 0.6 V), a 0.5 V window and 20 ns delay
proc core_ramp {level} {
    set frequency [expr {5e6 * ($level - 0.6)}]
    set slope [expr {2.0 * 0.5 * $frequency}]
    dict create period [expr {1.0 / $frequency + 4 * 20e-9}] swing [expr {0.5 + 20e-9 * 2 * $slope}] \
        slope_up $slope slope_down $slope
}

test core-1 {gain, zero and delay come back from two levels} -body {
    figures [medro::model::core_fit {0.78 0.92} [list [core_ramp 0.78] [core_ramp 0.92]]] \
        {core_gain core_zero core_delay}
} -match relative -result {{5e6 0.6 20e-9} 1e-9}

test core-2 {the levels may come in either order} -body {
    figures [medro::model::core_fit {0.92 0.78} [list [core_ramp 0.92] [core_ramp 0.78]]] \
        {core_gain core_zero core_delay}
} -match relative -result {{5e6 0.6 20e-9} 1e-9}

test core-3 {equal levels fail} -body {
    medro::model::core_fit {0.8 0.8} [list [core_ramp 0.8] [core_ramp 0.8]]
} -returnCodes error -match glob -result {*levels are equal*}

test core-4 {a ramp without a slope fails} -body {
    medro::model::core_fit {0.78 0.92} [list [dict remove [core_ramp 0.78] slope_up] [core_ramp 0.92]]
} -returnCodes error -match glob -result {*has no slope_up*}

# Kick of vx after one dump

# Write vx less its level: zero until 1 us, then a kick and a tail for a charge of 1 pC
proc kick_wave {kickGain kickTau tailGain tailTau} {
    set times {}
    set deviations {}
    for {set k 0} {$k <= 3000} {incr k} {
        set time [expr {$k * 1e-9}]
        set deviation 0.0
        if {$time >= 1e-6} {
            set t [expr {$time - 1e-6}]
            set deviation [expr {1e-12 * ($kickGain * exp(-$t / $kickTau) - $tailGain * exp(-$t / $tailTau))}]
        }
        lappend times $time
        lappend deviations $deviation
    }
    list $times $deviations
}

test kick-1 {a kick and a sag come back from the record} -body {
    lassign [kick_wave 1.3e11 60e-9 2.7e10 200e-9] times deviations
    figures [medro::model::kick_fit $times $deviations 1e-12] {kick_gain kick_tau tail_gain tail_tau}
} -match relative -result {{1.3e11 60e-9 2.7e10 200e-9} 0.03}

test kick-2 {a kick without a sag leaves the tail at zero} -body {
    lassign [kick_wave 1.0e11 80e-9 0.0 200e-9] times deviations
    figures [medro::model::kick_fit $times $deviations 1e-12] {kick_gain kick_tau tail_gain}
} -match relative -result {{1.0e11 80e-9 0.0} 0.02}

test kick-3 {twice the charge halves the gains} -body {
    lassign [kick_wave 1.3e11 60e-9 2.7e10 200e-9] times deviations
    figures [medro::model::kick_fit $times $deviations 2e-12] {kick_gain tail_gain}
} -match relative -result {{0.65e11 1.35e10} 0.03}

test kick-4 {a record in which vx never rises fails} -body {
    lassign [kick_wave -1.0e11 80e-9 0.0 200e-9] times deviations
    medro::model::kick_fit $times $deviations 1e-12
} -returnCodes error -match glob -result {*never rises*}

test kick-5 {a record that ends soon after the kick fails} -body {
    lassign [kick_wave 1.3e11 60e-9 2.7e10 200e-9] times deviations
    medro::model::kick_fit [lrange $times 0 2000] [lrange $deviations 0 2000] 1e-12
} -returnCodes error -match glob -result {*ends less than 1.5 us after the kick*}

test kick-6 {a response that rings back over zero takes its tail from the undershoot} -body {
    lassign [kick_wave 6.0e10 30e-9 2.5e10 150e-9] times deviations
    set deviations [lmap time $times deviation $deviations {
        expr {$deviation + 0.6e-3 * exp(-pow(($time - 1.8e-6) / 200e-9, 2))}
    }]
    figures [medro::model::kick_fit $times $deviations 1e-12] {tail_gain tail_tau}
} -match relative -result {{2.5e10 150e-9} 0.1}

test kick-7 {a ringing response keeps a kick of the right size} -body {
    lassign [kick_wave 6.0e10 30e-9 2.5e10 150e-9] times deviations
    set deviations [lmap time $times deviation $deviations {
        expr {$deviation + 0.6e-3 * exp(-pow(($time - 1.8e-6) / 200e-9, 2))}
    }]
    figures [medro::model::kick_fit $times $deviations 1e-12] {kick_gain kick_tau}
} -match relative -result {{6.0e10 30e-9} 0.15}

# Parameter files

set plain [file join $cases model_params.txt]

test params-1 {a file is read and written back unchanged} -body {
    set params [medro::model::read_params $plain]
    set copy [medro::model::read_params [medro::model::write_params [file join $scratch copy.txt] \
        [dict get $params parameters] [dict get $params capacitances] {copy}]]
    set changed 0
    dict for {name value} [dict get $params parameters] {
        if {$value != [dict get $copy parameters $name]} {
            incr changed
        }
    }
    foreach value [dict get $params capacitances] other [dict get $copy capacitances] {
        if {$value != $other} {
            incr changed
        }
    }
    set changed
} -result 0

test params-2 {C_S of each code is read by its code} -body {
    lrange [dict get [medro::model::read_params $plain] capacitances] 9 11
} -match near -result {{2.27e-12 2.30e-12 2.33e-12} 1e-18}

test params-3 {a missing parameter fails} -body {
    set text [string map {"vos 0" ""} [read [open $plain]]]
    medro::model::read_params [write_file [file join $scratch no_vos.txt] $text]
} -returnCodes error -match glob -result {*no parameter vos*}

test params-4 {a missing code fails} -body {
    set text [regsub -line {^cs 40 .*$} [read [open $plain]] ""]
    medro::model::read_params [write_file [file join $scratch no_code.txt] $text]
} -returnCodes error -match glob -result {*C_S missing at code 40*}

test params-5 {an unknown name fails} -body {
    medro::model::read_params [write_file [file join $scratch unknown.txt] "gain 1\n"]
} -returnCodes error -match glob -result {*garbled line "gain 1"*}

test params-6 {a missing file fails} -body {
    medro::model::read_params [file join $scratch none.txt]
} -returnCodes error -match glob -result {*no such file*}

# Lock equation by hand: R_H 310 kohm and R_G 200 kohm at 27 C, C_S 2.3 pF at code 10,
# vx 1.26 V, so f = (1.26/310e3 - 0.54/200e3) / (2.3e-12 * 0.54)
set byHand27 [expr {(1.26 / 310e3 - 0.54 / 200e3) / (2.3e-12 * 0.54)}]

# At 77 C the bodies move by 2.75% and 4.5%, and the head stays
set byHand77 [expr {(1.26 / (300e3 * 1.0275 + 10e3) - 0.54 / (200e3 * 1.045)) / (2.3e-12 * 0.54)}]

test equation-1 {the lock equation at 27 C} -body {
    medro::model::lock_frequency [medro::model::read_params $plain] 10 27 1.8
} -match relative -result [list $byHand27 1e-9]

test equation-2 {the lock equation at 77 C with the heads} -body {
    medro::model::lock_frequency [medro::model::read_params $plain] 10 77 1.8
} -match relative -result [list $byHand77 1e-9]

# Block parameters at two temperatures: C_S as in the plain file at -40 C and 10% larger
# at 125 C, so at 27 C it lies 67/165 of the way between
set base [medro::model::read_params $plain]
proc scaled {capacitances factor} {
    lmap value $capacitances {expr {$value * $factor}}
}
set twoSets [medro::model::write_sets [file join $scratch sets.txt] [dict get $base parameters] [list \
    [dict create temp -40 parameters [dict get $base parameters] capacitances [dict get $base capacitances]] \
    [dict create temp 125 parameters [dict get $base parameters] \
        capacitances [scaled [dict get $base capacitances] 1.1]]] {{two temperatures}}]
set weight27 [expr {67.0 / 165.0}]
set weight77 [expr {117.0 / 165.0}]

test sets-1 {the top level holds C_S at tnom, between the two temperatures} -body {
    lindex [dict get [medro::model::read_params $twoSets] capacitances] 10
} -match relative -result [list [expr {2.3e-12 * (1.0 + 0.1 * $weight27)}] 1e-9]

test sets-2 {the lock equation takes C_S at its temperature, held beyond the ends} -body {
    set params [medro::model::read_params $twoSets]
    list [medro::model::lock_frequency $params 10 77 1.8] [medro::model::lock_frequency $params 10 150 1.8] \
        [medro::model::lock_frequency $params 10 -60 1.8]
} -match relative -result [list [list [expr {$byHand77 / (1.0 + 0.1 * $weight77)}] \
    [expr {(1.26 / (300e3 * (1.0 + 5e-4 * 123 + 1e-6 * 123 * 123) + 10e3) - 0.54 / (200e3 * (1.0 + 9e-4 * 123)))
        / (1.1 * 2.3e-12 * 0.54)}] \
    [expr {(1.26 / (300e3 * (1.0 - 5e-4 * 87 + 1e-6 * 87 * 87) + 10e3) - 0.54 / (200e3 * (1.0 - 9e-4 * 87)))
        / (2.3e-12 * 0.54)}]] 1e-9]

test sets-3 {a file is written back with its sets unchanged} -body {
    set params [medro::model::read_params $twoSets]
    set copy [medro::model::read_params [medro::model::write_sets [file join $scratch sets_copy.txt] \
        [dict get $params parameters] [dict get $params sets] {copy}]]
    expr {[dict get $copy sets] eq [dict get $params sets]}
} -result 1

test sets-4 {temperatures out of order fail} -body {
    set text [string map {"temp        125" "temp        -50"} [read [open $twoSets]]]
    medro::model::read_params [write_file [file join $scratch disorder.txt] $text]
} -returnCodes error -match glob -result {*temperatures out of order*}

test sets-5 {a parameter of the whole part after a temp line fails} -body {
    medro::model::read_params [write_file [file join $scratch late.txt] "[read [open $twoSets]]\ncint 20e-12\n"]
} -returnCodes error -match glob -result {*cint after a temp line*}

test sets-6 {block parameters before the first temp line fail} -body {
    set text [string map {"temp        -40" "vos 0\ntemp        -40"} [read [open $twoSets]]]
    medro::model::read_params [write_file [file join $scratch early.txt] $text]
} -returnCodes error -match glob -result {*block parameters before the first temp line*}

test sets-7 {a set short of a parameter fails with its temperature} -body {
    set text [regsub {(temp +125\n(?:.*\n)*?)core_gain[^\n]*\n} [read [open $twoSets]] {\1}]
    medro::model::read_params [write_file [file join $scratch short.txt] $text]
} -returnCodes error -match glob -result {*no parameter core_gain at 125 C*}

test sets-8 {one temperature is not a set file} -body {
    medro::model::write_sets [file join $scratch one.txt] [dict get $base parameters] \
        [lrange [dict get [medro::model::read_params $twoSets] sets] 0 0] {one}
} -returnCodes error -match glob -result {*need 2 to 4 temperatures, got 1*}

# The model in Icarus

set icarus [medro::model::build [file join $scratch icarus] icarus]
puts "built the model in Icarus"

test model-1 {with no kick the model settles on the lock equation at 27 C} -body {
    dict get [medro::model::settle $icarus $plain 10 27 1.8] freq_hz
} -match relative -result [list $byHand27 1e-5]

test model-2 {with no kick the model settles on the lock equation at 77 C} -body {
    dict get [medro::model::settle $icarus $plain 10 77 1.8] freq_hz
} -match relative -result [list $byHand77 1e-5]

test model-3 {vdd cancels} -body {
    expr {[dict get [medro::model::settle $icarus $plain 10 27 1.4] freq_hz] / $byHand27}
} -match near -result {1.0 1e-5}

# With a kick and a sag, vx ends each dump below vref by the lag, less the sag still left
# from the dumps before. The half period is found by repeating the sum from the lock equation.
proc kicked_by_hand {frequency} {
    set current [expr {1.26 / 310e3 - 0.54 / 200e3}]
    set lag [expr {-$current * (1.3e11 * 50e-9 - 2.7e10 * 200e-9)}]
    for {set pass 0} {$pass < 50} {incr pass} {
        set half [expr {0.5 / $frequency}]
        set charge [expr {$current * $half}]
        set left 0.0
        foreach gain {1.3e11 -2.7e10} tau {50e-9 200e-9} {
            set ratio [expr {exp(-$half / $tau)}]
            set left [expr {$left + $gain * $charge * $ratio / (1.0 - $ratio)}]
        }
        set frequency [expr {$current / (2.3e-12 * (1.8 - 1.26 - $lag - $left))}]
    }
    return $frequency
}

test model-4 {the kick lowers the frequency as worked by hand} -body {
    dict get [medro::model::settle $icarus [file join $cases model_params_kick.txt] 10 27 1.8] freq_hz
} -match relative -result [list [kicked_by_hand $byHand27] 1e-4]

test model-5 {a higher code lowers the frequency} -body {
    expr {[dict get [medro::model::settle $icarus $plain 40 27 1.8] freq_hz]
        < [dict get [medro::model::settle $icarus $plain 39 27 1.8] freq_hz]}
} -result 1

test model-6 {a missing parameter stops the model} -body {
    set text [string map {"core_delay 20e-9" ""} [read [open $plain]]]
    medro::model::settle $icarus [write_file [file join $scratch no_delay.txt] $text] 10 27 1.8
} -returnCodes error -match glob -result {*parameter core_delay missing*}

test model-7 {an unknown name stops the model} -body {
    medro::model::settle $icarus [write_file [file join $scratch extra.txt] \
        "[read [open $plain]]\nbogus 1\n"] 10 27 1.8
} -returnCodes error -match glob -result {*unknown parameter bogus*}

test model-8 {a missing file stops the model} -body {
    medro::model::settle $icarus [file join $scratch none.txt] 10 27 1.8
} -returnCodes error -match glob -result {*cannot open parameter file*}

test model-9 {a missing code stops the model} -body {
    set text [regsub -line {^cs 63 .*$} [read [open $plain]] ""]
    medro::model::settle $icarus [write_file [file join $scratch no_63.txt] $text] 10 27 1.8
} -returnCodes error -match glob -result {*cs of code 63 missing*}

test model-10 {with two sets the model settles on the lock equation between them} -body {
    dict get [medro::model::settle $icarus $twoSets 10 77 1.8] freq_hz
} -match relative -result [list [expr {$byHand77 / (1.0 + 0.1 * $weight77)}] 1e-5]

test model-11 {temperatures out of order stop the model} -body {
    set text [string map {"temp        125" "temp        -50"} [read [open $twoSets]]]
    medro::model::settle $icarus [write_file [file join $scratch disorder.txt] $text] 10 27 1.8
} -returnCodes error -match glob -result {*temperatures out of order*}

test model-12 {a set short of a code stops the model} -body {
    set text [regsub {(temp +125\n(?:.*\n)*?)cs 63[^\n]*\n?} [read [open $twoSets]] {\1}]
    medro::model::settle $icarus [write_file [file join $scratch short_cs.txt] $text] 10 27 1.8
} -returnCodes error -match glob -result {*cs of code 63 missing from set 1*}

file delete -force $scratch
cleanupTests
