# Waveform measurements

package require Tcl 8.6
package provide medro::measure 1.0

namespace eval ::medro::measure {
    namespace export read_waveform crossings periods frequency spread duty_cycle \
        settling_time time_constant worst trim_residual sampling_capacitance dac_figures drift
}

proc ::medro::measure::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Least-squares line through points, as {intercept slope}
proc ::medro::measure::line_fit {xs ys what} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "$what: a line fit needs two or more points, got [llength $xs] and [llength $ys] values"
    }
    set xMean [mean $xs]
    set yMean [mean $ys]
    set numerator 0.0
    set denominator 0.0
    foreach x $xs y $ys {
        set numerator [expr {$numerator + ($x - $xMean) * ($y - $yMean)}]
        set denominator [expr {$denominator + ($x - $xMean) ** 2}]
    }
    if {$denominator == 0.0} {
        error "$what: a line fit needs two different abscissae"
    }
    set slope [expr {$numerator / $denominator}]
    list [expr {$yMean - $slope * $xMean}] $slope
}

# Keep the last count values, failing when there are fewer
proc ::medro::measure::last {values count what} {
    if {![string is integer -strict $count] || $count < 1} {
        error "$what: count must be a positive integer, got \"$count\""
    }
    if {[llength $values] < $count} {
        error "$what: need at least $count periods, got [llength $values]"
    }
    lrange $values end-[expr {$count - 1}] end
}

proc ::medro::measure::read_waveform {path {names {}}} {
    # Read header and rows
    if {![file isfile $path]} {
        error "read_waveform: $path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        error "read_waveform: $path: file is empty"
    }
    set header [lindex $lines 0]
    if {[catch {llength $header}] || [llength $header] == 0} {
        error "read_waveform: $path: unreadable header line"
    }
    foreach name $header {
        if {[string is double -strict $name]} {
            error "read_waveform: $path: first line holds numbers, not column names (set wr_vecnames)"
        }
    }
    if {[llength $lines] == 1} {
        error "read_waveform: $path: header but no data rows"
    }

    # Check every row and collect the columns
    set width [llength $header]
    set columns [lrepeat $width {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "read_waveform: $path: line $number has [llength $fields] fields, expected $width"
        }
        set index 0
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                error "read_waveform: $path: line $number: \"$field\" is not a finite number"
            }
            lset columns $index end+1 [expr {double($field)}]
            incr index
        }
    }

    # Return the requested columns by name
    set result [dict create]
    foreach name $header column $columns {
        dict set result $name $column
    }
    if {[llength $names] == 0} {
        return $result
    }
    set picked [dict create]
    foreach name $names {
        if {![dict exists $result $name]} {
            error "read_waveform: $path: no column \"$name\" (columns: [join $header {, }])"
        }
        dict set picked $name [dict get $result $name]
    }
    return $picked
}

# Crossings are armed only after the signal has been hysteresis beyond the level on the
# other side, so ringing at the level is counted once.
proc ::medro::measure::crossings {times values level edge {hysteresis 0.0}} {
    if {[llength $times] != [llength $values]} {
        error "crossings: [llength $times] times against [llength $values] values"
    }
    switch -- $edge {
        rise {set sign 1.0}
        fall {set sign -1.0}
        default {error "crossings: edge must be rise or fall, got \"$edge\""}
    }
    if {![string is double -strict $hysteresis] || $hysteresis < 0.0} {
        error "crossings: hysteresis must be a number of zero or more, got \"$hysteresis\""
    }

    # Work on a rising signal
    set armed 0
    set result {}
    set previousTime {}
    foreach time $times value $values {
        set value [expr {$sign * ($value - $level)}]
        if {$previousTime ne "" && $armed && $previous < 0.0 && $value >= 0.0} {
            lappend result [expr {$previousTime
                + ($time - $previousTime) * (-$previous) / ($value - $previous)}]
            set armed 0
        }
        if {$value < -$hysteresis} {
            set armed 1
        }
        set previousTime $time
        set previous $value
    }
    return $result
}

proc ::medro::measure::periods {edges} {
    set result {}
    foreach earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
        lappend result [expr {$later - $earlier}]
    }
    return $result
}

proc ::medro::measure::frequency {periods count} {
    expr {1.0 / [mean [last $periods $count frequency]]}
}

# Report the largest deviation from the mean, in percent
proc ::medro::measure::spread {periods count} {
    set window [last $periods $count spread]
    set average [mean $window]
    set largest 0.0
    foreach period $window {
        set largest [expr {max($largest, abs($period - $average))}]
    }
    expr {100.0 * $largest / $average}
}

# Sum high time over whole periods from the first rising edge to the last
proc ::medro::measure::duty_cycle {rises falls} {
    if {[llength $rises] < 2} {
        error "duty_cycle: need at least two rising edges, got [llength $rises]"
    }
    set high 0.0
    foreach start [lrange $rises 0 end-1] stop [lrange $rises 1 end] {
        set fall {}
        foreach candidate $falls {
            if {$candidate > $start && $candidate <= $stop} {
                set fall $candidate
                break
            }
        }
        if {$fall eq ""} {
            error "duty_cycle: no falling edge between rising edges at $start and $stop"
        }
        set high [expr {$high + $fall - $start}]
    }
    expr {100.0 * $high / ([lindex $rises end] - [lindex $rises 0])}
}

proc ::medro::measure::settling_time {ends periods count percent} {
    if {[llength $ends] != [llength $periods]} {
        error "settling_time: [llength $ends] end times against [llength $periods] periods"
    }
    set settled [mean [last $periods $count settling_time]]

    # Find the last period outside the band
    set outside -1
    set index 0
    foreach period $periods {
        if {abs($period - $settled) > 0.01 * $percent * $settled} {
            set outside $index
        }
        incr index
    }

    # Refuse a record that leaves the band inside its own averaging window
    if {$outside >= [llength $periods] - $count} {
        error "settling_time: not settled within $percent % by the end of the record"
    }
    if {$outside < 0} {
        return [expr {[lindex $ends 0] - [lindex $periods 0]}]
    }
    lindex $ends $outside
}

# The peak deviation after the step is the reference, since the loop can take a period
# or two to respond. Only the stretch between upper and lower times the peak is fitted.
proc ::medro::measure::time_constant {ends periods step count {upper 0.7} {lower 0.05}} {
    if {[llength $ends] != [llength $periods]} {
        error "time_constant: [llength $ends] end times against [llength $periods] periods"
    }
    set settled [mean [last $periods $count time_constant]]

    # Collect periods that start after the step
    set times {}
    set deviations {}
    foreach end $ends period $periods {
        if {$end - $period >= $step} {
            lappend times [expr {$end - 0.5 * $period}]
            lappend deviations [expr {$period - $settled}]
        }
    }
    if {[llength $deviations] == 0} {
        error "time_constant: no whole period after the step at $step"
    }

    # Locate the peak deviation
    set peakIndex 0
    set index 0
    foreach deviation $deviations {
        if {abs($deviation) > abs([lindex $deviations $peakIndex])} {
            set peakIndex $index
        }
        incr index
    }
    set peak [lindex $deviations $peakIndex]
    if {$peak == 0.0} {
        error "time_constant: no deviation after the step at $step"
    }

    # Refuse a record that ends before the deviation has died away
    foreach deviation [lrange $deviations end-[expr {$count - 1}] end] {
        if {abs($deviation) >= $lower * abs($peak)} {
            error "time_constant: record ends before the deviation settles below $lower of its peak"
        }
    }

    # Take the contiguous stretch between the bounds
    set fitTimes {}
    set fitLogs {}
    foreach time [lrange $times $peakIndex end] deviation [lrange $deviations $peakIndex end] {
        set ratio [expr {$deviation / $peak}]
        if {$ratio < $lower} {
            break
        }
        if {$ratio <= $upper} {
            lappend fitTimes $time
            lappend fitLogs [expr {log($ratio)}]
        }
    }
    if {[llength $fitTimes] < 3} {
        error "time_constant: deviation does not decay from $upper to $lower of its peak\
            over three periods or more"
    }

    # Fit a line to the log of the deviation
    set slope [lindex [line_fit $fitTimes $fitLogs time_constant] 1]
    if {$slope >= 0.0} {
        error "time_constant: deviation does not decay after the step at $step"
    }
    expr {-1.0 / $slope}
}

# Pick the value of largest magnitude, keeping its sign
proc ::medro::measure::worst {values} {
    if {[llength $values] == 0} {
        error "worst: no values"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

# Return the error at the code and half the larger step to a neighbouring code
proc ::medro::measure::trim_residual {errors code} {
    if {![dict exists $errors $code]} {
        error "trim_residual: no error given for code $code"
    }
    set center [dict get $errors $code]
    set steps {}
    foreach neighbour [list [expr {$code - 1}] [expr {$code + 1}]] {
        if {[dict exists $errors $neighbour]} {
            lappend steps [expr {abs([dict get $errors $neighbour] - $center)}]
        }
    }
    if {[llength $steps] == 0} {
        error "trim_residual: no neighbouring code of $code"
    }
    list $center [expr {0.5 * [tcl::mathfunc::max {*}$steps]}]
}

# Charge per volt of a node over its swing, by Simpson's rule from three small-signal values
proc ::medro::measure::sampling_capacitance {low middle high} {
    foreach value [list $low $middle $high] {
        if {![string is double -strict $value] || $value <= 0.0} {
            error "sampling_capacitance: \"$value\" is not a positive capacitance"
        }
    }
    expr {($low + 4.0 * $middle + $high) / 6.0}
}

# Span and relative steps of a trim DAC, the worst of its halves. Each half is a list of
# capacitances in code order.
proc ::medro::measure::dac_figures {halves} {
    if {[llength $halves] == 0} {
        error "dac_figures: no halves"
    }
    set span Inf
    set largest -Inf
    set smallest Inf
    foreach half $halves {
        if {[llength $half] < 2} {
            error "dac_figures: a half needs two codes or more, got [llength $half]"
        }
        foreach value $half {
            if {![string is double -strict $value] || $value <= 0.0} {
                error "dac_figures: \"$value\" is not a positive capacitance"
            }
        }
        set span [expr {min($span, [lindex $half end] / double([lindex $half 0]))}]
        foreach lower [lrange $half 0 end-1] upper [lrange $half 1 end] {
            set step [expr {100.0 * ($upper - $lower) / $lower}]
            set largest [expr {max($largest, $step)}]
            set smallest [expr {min($smallest, $step)}]
        }
    }
    dict create span $span step_max_pct $largest step_min_pct $smallest
}

# Change of the mean frequency of the last count periods against the count before them,
# in percent of the earlier window
proc ::medro::measure::drift {periods count} {
    set window [last $periods [expr {2 * $count}] drift]
    set earlier [mean [lrange $window 0 [expr {$count - 1}]]]
    set later [mean [lrange $window $count end]]
    expr {100.0 * ($earlier / $later - 1.0)}
}
