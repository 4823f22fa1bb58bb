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

    # Trim DAC map from the design's segment table, filled in below
    variable lsbUnits {}
    variable extensionUnits {}
    variable zeroCapacitance {}

    # Periods that a locked figure averages, and lock runs that one trim search may take
    variable periodCount 20
    variable trimRuns 5

    # Spread below which a record counts as locked
    variable settledSpread 0.05
}

# Effective unit capacitances (fF) from the segment table at the head of the generator. The
# MIM formula is the kit's typical one, and each unit loses the parasitic that its idle
# switches had added, so the sum over the selected units is affine in C_S.
proc ::medro::bench::segment_table {path} {
    if {![file isfile $path]} {
        error "bench: segment table $path: no such file"
    }
    set reader [interp create -safe]
    $reader expose source
    $reader eval {set tableOnly 1}
    if {[catch {$reader eval [list source $path]} message]} {
        interp delete $reader
        error "bench: segment table $path: $message"
    }
    foreach name {lsbSides extensionSides switchOffset zeroCapacitance} {
        if {![$reader eval [list info exists $name]]} {
            interp delete $reader
            error "bench: segment table $path: no $name"
        }
        set $name [$reader eval [list set $name]]
    }
    interp delete $reader
    if {[llength $lsbSides] != 8 || [llength $extensionSides] != 7} {
        error "bench: segment table $path: need 8 LSB sides and 7 extension sides,\
            got [llength $lsbSides] and [llength $extensionSides]"
    }
    foreach value [list {*}$lsbSides {*}$extensionSides $switchOffset $zeroCapacitance] {
        if {![string is double -strict $value] || $value < 0.0} {
            error "bench: segment table $path: \"$value\" is not a size"
        }
    }
    set unit {{side offset} {expr {2.0 * ($side - 0.025) ** 2 + 0.76 * ($side - 0.025) - $offset}}}
    dict create \
        lsb [lmap side $lsbSides {apply $unit $side $switchOffset}] \
        extension [lmap side $extensionSides {apply $unit $side $switchOffset}] \
        zero $zeroCapacitance
}

proc ::medro::bench::use_table {table} {
    variable lsbUnits [dict get $table lsb]
    variable extensionUnits [dict get $table extension]
    variable zeroCapacitance [dict get $table zero]
}

::medro::bench::use_table [::medro::bench::segment_table \
    [file join $::medro::bench::root xschem medro_sc.tcl]]

# Read one variable that signoff sets for a command bench
proc ::medro::bench::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "bench: SIGNOFF_$name is not set; run this bench through signoff"
    }
    return $::env(SIGNOFF_$name)
}

# Write a deck around the oscillator fixture and run ngspice on it
proc ::medro::bench::simulate {name lines {parents 1}} {
    variable root
    set folder [setting DIR]
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]

    set text [list "* MEDRO $name" \
        ".include \"[setting HEADER]\"" \
        ".include \"[setting NETLIST]\""]
    if {$parents} {
        lappend text ".include \"$root/spice/medro_core.spice\"" \
            ".include \"$root/spice/medro_osc.spice\""
    }

    # KLU factors the large trim network faster than the default solver, with the same steps
    lappend text ".option klu"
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

# Drift of a locked record: the last count periods against the count before them, as a
# magnitude. The earlier window must start no sooner than earliest (s).
proc ::medro::bench::drift_figures {path vdd earliest {count {}}} {
    variable periodCount
    if {$count eq ""} {
        set count $periodCount
    }
    set wave [medro::measure::read_waveform $path {time v(clk_out)}]
    set rises [medro::measure::crossings [dict get $wave time] [dict get $wave v(clk_out)] \
        [expr {0.5 * $vdd}] rise [expr {0.1 * $vdd}]]
    set drift [medro::measure::drift [medro::measure::periods $rises] $count]
    set start [lindex $rises end-[expr {2 * $count}]]
    if {$start < $earliest} {
        error "bench: drift windows start at [format %.1f [expr {1e6 * $start}]] us,\
            before [format %.1f [expr {1e6 * $earliest}]] us"
    }
    dict create drift_pct [expr {abs($drift)}] drift_signed_pct $drift \
        drift_start_us [expr {1e6 * $start}]
}

# Run the oscillator from a warm start and measure it once locked. A record whose
# last periods still drift is run once more from the control voltage it reached.
proc ::medro::bench::lock_run {name code temp vdd {vctrl 0.83} {stop 40}} {
    variable settledSpread
    foreach attempt {1 2} {
        set lines [conditions $code $temp $vdd]

        # Cap the step at 10 ns, which cuts the run time by a quarter. At some codes the
        # larger step adds a spurious period pattern of up to 1%, but against 2 ns the mean
        # frequency moved by only 0.005% at code 32 and 0.05% at code 31 (tt).
        lappend lines ".ic v(xosc.vctrl)=$vctrl v(xosc.xrelax.vgate)=$vctrl v(xosc.vx)=[expr {0.7 * $vdd}]" \
            .control "set num_threads=1" "tran 0.5n ${stop}u 0 10n" \
            "set wr_singlescale" "set wr_vecnames" \
            "wrdata $name.dat v(clk_out) v(xosc.vctrl) i(vsupply)" .endc
        simulate $name $lines
        set figures [lock_figures [file join [setting DIR] $name.dat] $vdd]
        puts "  code $code, $temp C, $vdd V: [format %.5f [dict get $figures f_mhz]] MHz,\
            spread [format %.3f [dict get $figures spread_pct]] %"
        if {[dict get $figures spread_pct] <= $settledSpread} {
            break
        }
        set vctrl [format %.4f [dict get $figures vctrl_v]]
    }
    return $figures
}

# Capacitance that a code adds above code 0 (fF): whole segments below its own, each seven
# LSB units and an extension unit, then its own LSB units
proc ::medro::bench::position {code} {
    variable lsbUnits
    variable extensionUnits
    if {![string is integer -strict $code] || $code < 0 || $code > 63} {
        error "bench: trim code \"$code\" is not in 0 to 63"
    }
    set segment [expr {$code >> 3}]
    set sum 0.0
    for {set k 0} {$k < $segment} {incr k} {
        set sum [expr {$sum + 7 * [lindex $lsbUnits $k] + [lindex $extensionUnits $k]}]
    }
    expr {$sum + ($code & 7) * [lindex $lsbUnits $segment]}
}

# Frequency that the fit predicts at a code
proc ::medro::bench::predict {offset slope code} {
    expr {1.0 / ($offset + $slope * [position $code])}
}

# Search the trim code at 27 C and 1.8 V, computing it from the mid-code run
proc ::medro::bench::trim_search {} {
    variable targetMhz
    variable trimTemp
    variable trimVdd
    variable midCode
    variable zeroCapacitance
    variable trimRuns

    set measured [dict create]
    set run [lock_run trim$midCode $midCode $trimTemp $trimVdd]
    set middle [dict get $run f_mhz]
    set vctrl [dict get $run vctrl_v]
    dict set measured $midCode $middle

    # Predict from the design's map, 1/f being linear in the capacitance
    set slope [expr {1.0 / ($middle * ($zeroCapacitance + [position $midCode]))}]
    set guess [best [expr {$slope * $zeroCapacitance}] $slope]
    if {$guess == $midCode} {
        set guess [partner $midCode 1]
    }

    # Refit on every measured code, since the map holds across segments
    while {[dict size $measured] < $trimRuns} {
        if {![dict exists $measured $guess]} {
            dict set measured $guess [dict get [lock_run trim$guess $guess $trimTemp $trimVdd $vctrl] f_mhz]
        }
        lassign [fit $measured] offset slope
        set next [best $offset $slope]
        if {[dict exists $measured $next]} {
            break
        }
        set guess $next
    }

    # Choose the measured code nearest the target, with neighbours from the fit
    set chosen [nearest $measured]
    lassign [fit $measured] offset slope
    set errors [dict create]
    foreach code [list [expr {$chosen - 1}] $chosen [expr {$chosen + 1}]] {
        if {$code < 0 || $code > 63} {
            continue
        }
        if {[dict exists $measured $code]} {
            set frequency [dict get $measured $code]
        } else {
            set frequency [predict $offset $slope $code]
        }
        dict set errors $code [expr {100.0 * ($frequency / $targetMhz - 1.0)}]
    }
    lassign [medro::measure::trim_residual $errors $chosen] error halfStep
    puts "  trim code $chosen: error [format %.3f $error] %, half step [format %.3f $halfStep] %"
    dict create code $chosen error_pct $error half_step_pct $halfStep \
        residual_pct [expr {max(abs($error), $halfStep)}] f_mhz [dict get $measured $chosen] \
        vctrl_v $vctrl
}

# Another code a distance away, toward the middle of the code range
proc ::medro::bench::partner {code {distance 3}} {
    variable midCode
    expr {$code < $midCode ? $code + $distance : $code - $distance}
}

# Measured code whose frequency lies nearest the target
proc ::medro::bench::nearest {measured} {
    variable targetMhz
    set chosen {}
    set least Inf
    dict for {code frequency} $measured {
        if {abs($frequency - $targetMhz) < $least} {
            set least [expr {abs($frequency - $targetMhz)}]
            set chosen $code
        }
    }
    return $chosen
}

# Code whose predicted frequency lies nearest the target
proc ::medro::bench::best {offset slope} {
    variable targetMhz
    set chosen 0
    set least Inf
    for {set code 0} {$code < 64} {incr code} {
        set distance [expr {abs([predict $offset $slope $code] - $targetMhz)}]
        if {$distance < $least} {
            set least $distance
            set chosen $code
        }
    }
    return $chosen
}

# Fit 1/f = offset + slope * position through the measured codes
proc ::medro::bench::fit {measured} {
    set count [dict size $measured]
    set sumPosition 0.0
    set sumPeriod 0.0
    dict for {code frequency} $measured {
        set sumPosition [expr {$sumPosition + [position $code]}]
        set sumPeriod [expr {$sumPeriod + 1.0 / $frequency}]
    }
    set meanPosition [expr {$sumPosition / $count}]
    set meanPeriod [expr {$sumPeriod / $count}]
    set numerator 0.0
    set denominator 0.0
    dict for {code frequency} $measured {
        set offset [expr {[position $code] - $meanPosition}]
        set numerator [expr {$numerator + $offset * (1.0 / $frequency - $meanPeriod)}]
        set denominator [expr {$denominator + $offset ** 2}]
    }
    if {$denominator == 0.0} {
        error "bench: a trim fit needs two different codes"
    }
    set slope [expr {$numerator / $denominator}]
    if {$slope <= 0.0} {
        error "bench: the period does not grow with the trim code"
    }
    list [expr {$meanPeriod - $slope * $meanPosition}] $slope
}

# Read the C_S bench's log: a leakage line and three capacitance lines for each code, each
# with one value a half. Returns the capacitance by Simpson's rule and the leakage, a list
# for each half in code order.
proc ::medro::bench::cs_table {output count} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(leak|cs)\s} $line]} {
            set fields [regexp -all -inline {\S+} $line]
            set key [lrange $fields 0 end-2]
            lassign [lrange $fields end-1 end] first second
            if {![string is double -strict $first] || ![string is double -strict $second]} {
                error "bench: C_S log line \"$line\" holds no two numbers"
            }
            dict set found $key [list $first $second]
        }
    }
    set capacitance {{} {}}
    set leakage {{} {}}
    for {set code 0} {$code < $count} {incr code} {
        foreach key [list [list leak $code] [list cs $code vx] [list cs $code mid] [list cs $code vdd]] {
            if {![dict exists $found $key]} {
                error "bench: C_S log has no line \"$key\""
            }
        }
        foreach half {0 1} {
            lset leakage $half end+1 [lindex [dict get $found [list leak $code]] $half]
            set values [lmap level {vx mid vdd} {lindex [dict get $found [list cs $code $level]] $half}]
            lset capacitance $half end+1 [medro::measure::sampling_capacitance {*}$values]
        }
    }
    dict create capacitance $capacitance leakage $leakage
}

# Print figures as name = value lines for signoff
proc ::medro::bench::report {figures} {
    dict for {name value} $figures {
        puts "$name = [format %.6g $value]"
    }
}
