# Waveform measurement tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testFolder [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $testFolder] tcl medro]
package require medro::measure
namespace import ::medro::measure::*

set cases [file join $testFolder cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] medro-measure-[pid]]
file mkdir $scratch

# Compare numbers, or lists of numbers, within an absolute tolerance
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

proc column {file name} {
    dict get [read_waveform [file join $::cases $file] [list time $name]] $name
}

proc edges {file name level edge {hysteresis 0.0}} {
    set waveform [read_waveform [file join $::cases $file] [list time $name]]
    crossings [dict get $waveform time] [dict get $waveform $name] $level $edge $hysteresis
}

# Build end times from a start time and a list of periods
proc ends {start periods} {
    set time $start
    lmap period $periods {set time [expr {$time + $period}]}
}

# Reading wrdata files

test read-1 {columns come back by name} -body {
    set waveform [read_waveform [file join $cases triangle.txt]]
    list [dict keys $waveform] [llength [dict get $waveform time]] \
        [lindex [dict get $waveform v(up)] 3] [lindex [dict get $waveform v(down)] 3]
} -result {{time v(up) v(down)} 101 0.3 0.7}

test read-2 {only the requested columns are returned} -body {
    dict keys [read_waveform [file join $cases triangle.txt] {v(down) time}]
} -result {v(down) time}

test read-3 {a missing file fails} -body {
    read_waveform [file join $cases absent.txt]
} -returnCodes error -match glob -result {*absent.txt: no such file}

test read-4 {an empty file fails} -body {
    read_waveform [file join $cases empty.txt]
} -returnCodes error -match glob -result {*empty.txt: file is empty}

test read-5 {a header without rows fails} -body {
    read_waveform [file join $cases header_only.txt]
} -returnCodes error -match glob -result {*header_only.txt: header but no data rows}

test read-6 {a file without column names fails} -body {
    read_waveform [file join $cases no_header.txt]
} -returnCodes error -match glob -result {*no_header.txt: first line holds numbers*}

test read-7 {a ragged row fails} -body {
    read_waveform [file join $cases ragged.txt]
} -returnCodes error -match glob -result {*ragged.txt: line 3 has 1 fields, expected 2}

test read-8 {a garbled number fails} -body {
    read_waveform [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt: line 3: "5.0000e-0x" is not a finite number}

test read-9 {a NaN sample fails} -body {
    read_waveform [file join $cases nan.txt]
} -returnCodes error -match glob -result {*nan.txt: line 3: "nan" is not a finite number}

test read-10 {an absent column fails} -body {
    read_waveform [file join $cases square.txt] {time v(missing)}
} -returnCodes error -match glob -result {*square.txt: no column "v(missing)" (columns: time, v(out))}

# Crossings

test crossings-1 {rising edges of the square wave} -body {
    edges square.txt v(out) 0.9 rise
} -match near -result {{0.2e-6 1.2e-6 2.2e-6 3.2e-6 4.2e-6 5.2e-6 6.2e-6 7.2e-6 8.2e-6 9.2e-6} 1e-15}

test crossings-2 {falling edges of the square wave} -body {
    edges square.txt v(out) 0.9 fall
} -match near -result {{0.5e-6 1.5e-6 2.5e-6 3.5e-6 4.5e-6 5.5e-6 6.5e-6 7.5e-6 8.5e-6 9.5e-6} 1e-15}

test crossings-3 {interpolated between samples of a triangle, rising} -body {
    edges triangle.txt v(up) 0.25 rise
} -match near -result {{0.25e-6 2.25e-6 4.25e-6 6.25e-6 8.25e-6} 1e-15}

test crossings-4 {interpolated between samples of a triangle, falling} -body {
    edges triangle.txt v(up) 0.25 fall
} -match near -result {{1.75e-6 3.75e-6 5.75e-6 7.75e-6 9.75e-6} 1e-15}

test crossings-5 {ringing is counted twice without hysteresis} -body {
    llength [edges ringing.txt v(out) 0.9 rise]
} -result 20

test crossings-6 {hysteresis counts each ringing edge once} -body {
    edges ringing.txt v(out) 0.9 rise 0.2
} -match near -result {{0.2e-6 1.2e-6 2.2e-6 3.2e-6 4.2e-6 5.2e-6 6.2e-6 7.2e-6 8.2e-6 9.2e-6} 1e-15}

test crossings-7 {an unknown edge fails} -body {
    crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*edge must be rise or fall*}

test crossings-8 {unequal lengths fail} -body {
    crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {*3 times against 2 values}

# Periods, frequency and spread

test periods-1 {periods of the square wave} -body {
    periods [edges square.txt v(out) 0.9 rise]
} -match near -result {{1e-6 1e-6 1e-6 1e-6 1e-6 1e-6 1e-6 1e-6 1e-6} 1e-15}

test frequency-1 {frequency of the square wave} -body {
    frequency [periods [edges square.txt v(out) 0.9 rise]] 5
} -match near -result {1e6 1e-3}

test frequency-2 {only the last periods count} -body {
    frequency {2e-6 2e-6 0.5e-6 0.5e-6} 2
} -match near -result {2e6 1e-3}

test frequency-3 {too few periods fail} -body {
    frequency [periods [edges square.txt v(out) 0.9 rise]] 20
} -returnCodes error -match glob -result {*need at least 20 periods, got 9}

test spread-1 {one long period in the window} -body {
    spread [concat [lrepeat 5 2e-6] [lrepeat 19 1e-6] 1.002e-6] 20
} -match near -result {0.189981 1e-5}

test spread-2 {one short period in the window} -body {
    spread [concat 1e-6 0.998e-6 [lrepeat 19 1e-6]] 20
} -match near -result {0.190019 1e-5}

test spread-3 {a clean square wave has none} -body {
    spread [periods [edges square.txt v(out) 0.9 rise]] 9
} -match near -result {0.0 1e-6}

test spread-4 {too few periods fail} -body {
    spread {1e-6 1e-6} 3
} -returnCodes error -match glob -result {spread: need at least 3 periods, got 2}

# Duty cycle

test duty-1 {square wave at 30%} -body {
    duty_cycle [edges square.txt v(out) 0.9 rise] [edges square.txt v(out) 0.9 fall]
} -match near -result {30.0 1e-6}

test duty-2 {swapped edges give the complement} -body {
    duty_cycle [edges square.txt v(out) 0.9 fall] [edges square.txt v(out) 0.9 rise]
} -match near -result {70.0 1e-6}

test duty-3 {triangle above a quarter} -body {
    duty_cycle [edges triangle.txt v(up) 0.25 rise] [edges triangle.txt v(up) 0.25 fall]
} -match near -result {75.0 1e-6}

test duty-4 {one rising edge fails} -body {
    duty_cycle {1e-6} {1.5e-6}
} -returnCodes error -match glob -result {*need at least two rising edges, got 1}

# Settling time

test settling-1 {ten long periods, then settled} -body {
    set periods [concat [lrepeat 10 1.2e-6] [lrepeat 30 1e-6]]
    settling_time [ends 0.0 $periods] $periods 20 1.0
} -match near -result {12e-6 1e-12}

test settling-2 {ripple inside the band is ignored} -body {
    set periods [concat [lrepeat 10 0.8e-6] {*}[lrepeat 15 {1e-6 1.004e-6}]]
    settling_time [ends 1e-6 $periods] $periods 20 1.0
} -match near -result {9e-6 1e-12}

test settling-3 {a record settled from the start} -body {
    set periods [lrepeat 30 1e-6]
    settling_time [ends 2e-6 $periods] $periods 20 0.5
} -match near -result {2e-6 1e-12}

test settling-4 {frequency step settles to 0.1%} -body {
    set clock [edges step.txt v(clk) 0.9 rise]
    settling_time [lrange $clock 1 end] [periods $clock] 20 0.1
} -match near -result {21.5e-6 0.55e-6}

test settling-5 {frequency step settles to 0.2%} -body {
    set clock [edges step.txt v(clk) 0.9 rise]
    settling_time [lrange $clock 1 end] [periods $clock] 20 0.2
} -match near -result {18.05e-6 0.55e-6}

test settling-6 {a record still moving fails} -body {
    set periods [concat [lrepeat 30 1e-6] [lrepeat 10 1.1e-6]]
    settling_time [ends 0.0 $periods] $periods 20 1.0
} -returnCodes error -match glob -result {*not settled within 1.0 % by the end of the record}

test settling-7 {a short record fails} -body {
    set periods [lrepeat 10 1e-6]
    settling_time [ends 0.0 $periods] $periods 20 1.0
} -returnCodes error -match glob -result {*need at least 20 periods, got 10}

# Least-squares line

test line-1 {a line through exact points} -body {
    medro::measure::line_fit {1 2 3 4} {5 7 9 11} test
} -result {3.0 2.0}

test line-2 {points with one abscissa fail} -body {
    medro::measure::line_fit {2 2 2} {1 2 3} test
} -returnCodes error -result {test: a line fit needs two different abscissae}

test line-3 {one point fails} -body {
    medro::measure::line_fit {2} {1} test
} -returnCodes error -result {test: a line fit needs two or more points, got 1 and 1 values}

# Loop time constant

test tau-1 {frequency step up with tau of 5 us} -body {
    set clock [edges step.txt v(clk) 0.9 rise]
    time_constant [lrange $clock 1 end] [periods $clock] 10e-6 20
} -match near -result {5e-6 0.1e-6}

test tau-2 {period step up with tau of 3 us} -body {
    set periods {}
    set time 0.0
    for {set k 0} {$k < 60} {incr k} {
        set deviation [expr {$time < 10e-6 ? 0.0 : 0.02 * exp(-($time - 10e-6) / 3e-6)}]
        lappend periods [expr {1e-6 * (1.0 + $deviation)}]
        set time [expr {$time + [lindex $periods end]}]
    }
    time_constant [ends 0.0 $periods] $periods 10e-6 20
} -match near -result {3e-6 0.06e-6}

test tau-3 {a deviation that never decays fails} -body {
    set periods [concat [lrepeat 10 1e-6] [lrepeat 10 1.01e-6] [lrepeat 30 1e-6]]
    time_constant [ends 0.0 $periods] $periods 10e-6 20
} -returnCodes error -match glob -result {*deviation does not decay*}

test tau-4 {a record too short for the loop fails} -body {
    set periods {}
    for {set k 0} {$k < 60} {incr k} {
        lappend periods [expr {1e-6 * (1.0 + ($k < 10 ? 0.0 : 0.01 * exp(-($k - 10) / 100.0)))}]
    }
    time_constant [ends 0.0 $periods] $periods 10e-6 20
} -returnCodes error -match glob -result {*record ends before the deviation settles*}

test tau-5 {no period after the step fails} -body {
    set periods [lrepeat 30 1e-6]
    time_constant [ends 0.0 $periods] $periods 40e-6 20
} -returnCodes error -match glob -result {*no whole period after the step*}

# Worst value and trim residual

test worst-1 {negative first} -body {worst {-3.0 2.0}} -result -3.0
test worst-2 {negative last} -body {worst {2.0 -3.0}} -result -3.0
test worst-3 {positive first} -body {worst {3.0 -2.0}} -result 3.0
test worst-4 {positive last} -body {worst {-2.0 1.0 3.0}} -result 3.0

test worst-5 {no values fail} -body {
    worst {}
} -returnCodes error -result {worst: no values}

test residual-1 {larger step above the code} -body {
    trim_residual {31 -0.9 32 0.1 33 1.3} 32
} -match near -result {{0.1 0.6} 1e-12}

test residual-2 {larger step below the code} -body {
    trim_residual {31 -1.1 32 0.1 33 0.9} 32
} -match near -result {{0.1 0.6} 1e-12}

test residual-3 {negative error keeps its sign} -body {
    trim_residual {31 0.9 32 -0.1 33 -1.3} 32
} -match near -result {{-0.1 0.6} 1e-12}

test residual-4 {end code with one neighbour} -body {
    trim_residual {62 -0.4 63 0.5} 63
} -match near -result {{0.5 0.45} 1e-12}

test residual-5 {a code without results fails} -body {
    trim_residual {31 -0.9 32 0.1} 40
} -returnCodes error -result {trim_residual: no error given for code 40}

test residual-6 {a code without neighbours fails} -body {
    trim_residual {32 0.1} 32
} -returnCodes error -result {trim_residual: no neighbouring code of 32}

# Sampling capacitance by Simpson's rule

test simpson-1 {a capacitance that falls linearly with voltage gives its mean} -body {
    sampling_capacitance 1.2e-12 1.1e-12 1.0e-12
} -match near -result {1.1e-12 1e-20}

test simpson-2 {the middle value weighs four times an end} -body {
    sampling_capacitance 1.0e-12 2.0e-12 1.0e-12
} -match near -result {1.6666667e-12 1e-19}

test simpson-3 {a missing or garbled value fails} -body {
    sampling_capacitance 1.0e-12 {} 1.0e-12
} -returnCodes error -result {sampling_capacitance: "" is not a positive capacitance}

test simpson-4 {a negative value fails} -body {
    sampling_capacitance 1.0e-12 -1.0e-12 1.0e-12
} -returnCodes error -result {sampling_capacitance: "-1.0e-12" is not a positive capacitance}

# Trim DAC span and steps

test dac-1 {one half: span and the largest and smallest relative steps} -body {
    set figures [dac_figures {{100.0 101.0 103.0 104.0}}]
    list [dict get $figures span] [dict get $figures step_max_pct] [dict get $figures step_min_pct]
} -match near -result {{1.04 1.980198 0.970874} 1e-6}

test dac-2 {the narrower span and the wider steps come from different halves} -body {
    set figures [dac_figures {{100.0 101.0 102.0 110.0} {100.0 100.5 103.0 105.0}}]
    list [dict get $figures span] [dict get $figures step_max_pct] [dict get $figures step_min_pct]
} -match near -result {{1.05 7.843137 0.5} 1e-6}

test dac-3 {the same halves in the other order} -body {
    set figures [dac_figures {{100.0 100.5 103.0 105.0} {100.0 101.0 102.0 110.0}}]
    list [dict get $figures span] [dict get $figures step_max_pct] [dict get $figures step_min_pct]
} -match near -result {{1.05 7.843137 0.5} 1e-6}

test dac-4 {a falling code shows as a negative smallest step} -body {
    dict get [dac_figures {{100.0 102.0 101.0 103.0}}] step_min_pct
} -match near -result {-0.980392 1e-6}

test dac-5 {a garbled capacitance fails} -body {
    dac_figures {{100.0 abc 102.0}}
} -returnCodes error -result {dac_figures: "abc" is not a positive capacitance}

test dac-6 {a half of one code fails} -body {
    dac_figures {{100.0}}
} -returnCodes error -result {dac_figures: a half needs two codes or more, got 1}

test dac-7 {no halves fail} -body {
    dac_figures {}
} -returnCodes error -result {dac_figures: no halves}

# Drift between two windows of periods

test drift-1 {later periods longer: the frequency falls} -body {
    drift {0.5 1.0 1.0 1.01 1.01} 2
} -match near -result {-0.990099 1e-6}

test drift-2 {later periods shorter: the frequency rises} -body {
    drift {0.5 1.01 1.01 1.0 1.0} 2
} -match near -result {1.0 1e-9}

test drift-3 {steady periods give no drift} -body {
    drift {1.0 1.0 1.0 1.0} 2
} -result 0.0

test drift-4 {too few periods for two windows fail} -body {
    drift {1.0 1.0 1.0} 2
} -returnCodes error -result {drift: need at least 4 periods, got 3}

# Real ngspice output

test ngspice-1 {a 25% pulse written by wrdata} -body {
    set deck [file join $scratch pulse.sp]
    set data [file join $scratch pulse.txt]
    set channel [open $deck w]
    puts $channel "* pulse for wrdata
vpulse out 0 pulse(0 1.8 0.1u 10n 10n 240n 1u)
rload out 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 10u
wrdata $data v(out)
.endc
.end"
    close $channel
    exec ngspice -b $deck 2>@1
    set waveform [read_waveform $data {time v(out)}]
    set rises [crossings [dict get $waveform time] [dict get $waveform v(out)] 0.9 rise]
    set falls [crossings [dict get $waveform time] [dict get $waveform v(out)] 0.9 fall]
    list [expr {[frequency [periods $rises] 8] / 1e6}] [duty_cycle $rises $falls]
} -match near -result {{1.0 25.0} 1e-3}

file delete -force $scratch
cleanupTests
