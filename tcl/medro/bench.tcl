# Oscillator bench runs

package require Tcl 8.6
package require medro::measure
package provide medro::bench 1.0

namespace eval ::medro::bench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # Trim point and target
    variable targetMhz 1.0
    variable trimTemp 27
    variable trimVdd 1.8
    variable midCode 32

    # One trim LSB as a share of C_S at code 32: 14.8 fF against 1.65 pF in each half
    variable unitShare 0.0090

    # Periods that a locked figure averages
    variable periodCount 20
}

# Read one variable that signoff sets for a command bench
proc ::medro::bench::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "bench: SIGNOFF_$name is not set; run this bench through signoff"
    }
    return $::env(SIGNOFF_$name)
}

# Write a deck around the oscillator fixture and run ngspice on it
proc ::medro::bench::simulate {name lines} {
    variable root
    set folder [setting DIR]
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]

    set text [list "* MEDRO $name" \
        ".include \"[setting HEADER]\"" \
        ".include \"[setting NETLIST]\"" \
        ".include \"$root/spice/medro_core.spice\"" \
        ".include \"$root/spice/medro_osc.spice\""]
    lappend text {*}$lines .end
    set channel [open $deck w]
    puts $channel [join $text \n]
    close $channel

    puts "running $name"
    flush stdout
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    set channel [open $log r]
    set output [read $channel]
    close $channel

    # Refuse a run that ngspice did not finish cleanly
    foreach pattern {{(?m)^\s*Error\M} {(?i)timestep too small} {simulation\(s\) aborted} {(?m)failed!} {no such command}} {
        if {[regexp -- $pattern $output line]} {
            error "bench: $name: ngspice reported an error, see $log"
        }
    }
    if {$status && ![string match "*Note: Simulation executed*" $output] && ![regexp {Total elapsed time} $output]} {
        error "bench: $name: ngspice failed ($message), see $log"
    }
    return $output
}

# Lines that set the trim code, temperature and supply of one run
proc ::medro::bench::conditions {code temp vdd args} {
    set options [dict merge {next_code {} step_time 1 ramp 0} $args]
    set next [dict get $options next_code]
    if {$next eq ""} {
        set next $code
    }
    set lines [list ".param code=$code next_code=$next step_time=[dict get $options step_time]" \
        ".temp $temp" ".param vdd=$vdd"]

    # Supply through 10 ohm, held or ramped from zero
    if {[dict get $options ramp] > 0} {
        lappend lines "vsupply supply_source 0 pwl(0 0 [dict get $options ramp]u $vdd)"
    } else {
        lappend lines "vsupply supply_source 0 $vdd"
    }
    lappend lines "rsupply supply_source vdd 10" \
        ".include \"$::medro::bench::root/benches/osc_fixture.spice\""
}

# Figures of a locked oscillator over its last whole periods
proc ::medro::bench::lock_figures {path vdd {count {}}} {
    variable periodCount
    if {$count eq ""} {
        set count $periodCount
    }
    set wave [medro::measure::read_waveform $path {time v(clk_out) v(xosc.vctrl) i(vsupply)}]
    set times [dict get $wave time]
    set clock [dict get $wave v(clk_out)]
    set rises [medro::measure::crossings $times $clock [expr {0.5 * $vdd}] rise [expr {0.1 * $vdd}]]
    set falls [medro::measure::crossings $times $clock [expr {0.5 * $vdd}] fall [expr {0.1 * $vdd}]]
    set periods [medro::measure::periods $rises]
    set frequency [medro::measure::frequency $periods $count]
    set spread [medro::measure::spread $periods $count]

    # Average over the window of whole periods
    set start [lindex $rises end-$count]
    set stop [lindex $rises end]
    set windowRises [lrange $rises end-$count end]
    set windowFalls {}
    foreach fall $falls {
        if {$fall > $start && $fall < $stop} {
            lappend windowFalls $fall
        }
    }
    set duty [medro::measure::duty_cycle $windowRises $windowFalls]
    set charge 0.0
    set control 0.0
    set low Inf
    set high -Inf
    set previous {}
    foreach time $times current [dict get $wave i(vsupply)] level [dict get $wave v(xosc.vctrl)] {
        if {$time < $start || $time > $stop} {
            continue
        }
        if {$previous ne ""} {
            lassign $previous lastTime lastCurrent lastLevel
            set step [expr {$time - $lastTime}]
            set charge [expr {$charge + 0.5 * ($current + $lastCurrent) * $step}]
            set control [expr {$control + 0.5 * ($level + $lastLevel) * $step}]
        }
        set low [expr {min($low, $level)}]
        set high [expr {max($high, $level)}]
        set previous [list $time $current $level]
    }
    set span [expr {$stop - $start}]

    # The source current flows out of its positive node, so it reads negative
    dict create f_mhz [expr {$frequency * 1e-6}] spread_pct $spread duty_pct $duty \
        idd_ua [expr {-1e6 * $charge / $span}] vctrl_v [expr {$control / $span}] \
        ripple_mv [expr {1e3 * ($high - $low)}]
}

# Run the oscillator from a warm start and measure it once locked
proc ::medro::bench::lock_run {name code temp vdd {vctrl 0.8} {stop 40}} {
    set lines [conditions $code $temp $vdd]
    lappend lines ".ic v(xosc.vctrl)=$vctrl v(xosc.xrelax.vgate)=$vctrl v(xosc.vx)=[expr {0.7 * $vdd}]" \
        .control "tran 0.5n ${stop}u 0 2n" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata $name.dat v(clk_out) v(xosc.vctrl) i(vsupply)" .endc
    simulate $name $lines
    set figures [lock_figures [file join [setting DIR] $name.dat] $vdd]
    puts "  code $code, $temp C, $vdd V: [format %.5f [dict get $figures f_mhz]] MHz"
    return $figures
}

# Clamp a code to the 6-bit range
proc ::medro::bench::clamp {code} {
    expr {max(0, min(63, $code))}
}

# Search the trim code at 27 C and 1.8 V, computing it from the mid-code run
proc ::medro::bench::trim_search {} {
    variable targetMhz
    variable trimTemp
    variable trimVdd
    variable midCode
    variable unitShare

    set measured [dict create]
    set run [lock_run trim$midCode $midCode $trimTemp $trimVdd]
    set middle [dict get $run f_mhz]
    set vctrl [dict get $run vctrl_v]
    dict set measured $midCode $middle

    # Predict from the design's unit share, 1/f being linear in the code
    set first [clamp [expr {round($midCode + ($middle / $targetMhz - 1.0) / $unitShare)}]]
    if {$first == $midCode} {
        set first [expr {$midCode + 1}]
    }
    dict set measured $first [dict get [lock_run trim$first $first $trimTemp $trimVdd $vctrl] f_mhz]

    # Fit the two runs and confirm the fitted code
    lassign [fit $measured] offset slope
    set chosen [clamp [expr {round((1.0 / $targetMhz - $offset) / $slope)}]]
    if {![dict exists $measured $chosen]} {
        dict set measured $chosen [dict get [lock_run trim$chosen $chosen $trimTemp $trimVdd $vctrl] f_mhz]
    }

    # Express every code as its error, with neighbours from the fit
    set errors [dict create]
    foreach code [list [expr {$chosen - 1}] $chosen [expr {$chosen + 1}]] {
        if {$code < 0 || $code > 63} {
            continue
        }
        if {[dict exists $measured $code]} {
            set frequency [dict get $measured $code]
        } else {
            set frequency [expr {1.0 / ($offset + $slope * $code)}]
        }
        dict set errors $code [expr {100.0 * ($frequency / $targetMhz - 1.0)}]
    }
    lassign [medro::measure::trim_residual $errors $chosen] error halfStep
    puts "  trim code $chosen: error [format %.3f $error] %, half step [format %.3f $halfStep] %"
    dict create code $chosen error_pct $error half_step_pct $halfStep \
        residual_pct [expr {max(abs($error), $halfStep)}] f_mhz [dict get $measured $chosen] \
        vctrl_v $vctrl
}

# Fit 1/f = offset + slope * code through the measured codes
proc ::medro::bench::fit {measured} {
    set codes [dict keys $measured]
    set count [llength $codes]
    set sumCode 0.0
    set sumPeriod 0.0
    dict for {code frequency} $measured {
        set sumCode [expr {$sumCode + $code}]
        set sumPeriod [expr {$sumPeriod + 1.0 / $frequency}]
    }
    set meanCode [expr {$sumCode / $count}]
    set meanPeriod [expr {$sumPeriod / $count}]
    set numerator 0.0
    set denominator 0.0
    dict for {code frequency} $measured {
        set numerator [expr {$numerator + ($code - $meanCode) * (1.0 / $frequency - $meanPeriod)}]
        set denominator [expr {$denominator + ($code - $meanCode) ** 2}]
    }
    if {$denominator == 0.0} {
        error "bench: a trim fit needs two different codes"
    }
    set slope [expr {$numerator / $denominator}]
    if {$slope <= 0.0} {
        error "bench: the period does not grow with the trim code"
    }
    list [expr {$meanPeriod - $slope * $meanCode}] $slope
}

# Print figures as name = value lines for signoff
proc ::medro::bench::report {figures} {
    dict for {name value} $figures {
        puts "$name = [format %.6g $value]"
    }
}
