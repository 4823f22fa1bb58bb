# Real-number model: parameters, runs and figures

package require Tcl 8.6
package require medro::measure
package provide medro::model 1.0

namespace eval ::medro::model {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # Divider ratio that the model keeps from the design
    variable ratio 0.70

    # Reference temperature of the resistor fits, C
    variable tnom 27.0

    # Names the model reads, in the order they are written: those of the whole part, then
    # those of the blocks, which a file can give at several temperatures
    variable globalNames {tnom rh_r0 rh_tc1 rh_tc2 rh_head rg_r0 rg_tc1 rg_tc2 rg_head cint}
    variable blockNames {vos kick_gain kick_tau tail_gain tail_tau core_gain core_zero core_delay}
    variable names [concat $globalNames $blockNames]

    # Most temperatures a parameter file can hold
    variable setsMax 4

    # Largest difference allowed between the two simulators' settled frequencies, in percent
    variable simulatorTolerance 1e-4
}

proc ::medro::model::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "$what: \"$value\" is not a finite number"
    }
    return $value
}

# Fit R(T) = R0 (1 + TC1 dT + TC2 dT^2) through resistances at two temperatures or more,
# dT from tnom. Two temperatures give TC2 = 0.
proc ::medro::model::tc_fit {temperatures resistances {reference {}}} {
    variable tnom
    if {$reference eq ""} {
        set reference $tnom
    }
    set count [llength $temperatures]
    if {$count != [llength $resistances]} {
        error "tc_fit: $count temperatures against [llength $resistances] resistances"
    }
    if {$count < 2} {
        error "tc_fit: need two temperatures or more, got $count"
    }
    foreach temperature $temperatures resistance $resistances {
        number $temperature tc_fit
        number $resistance tc_fit
        if {$resistance <= 0.0} {
            error "tc_fit: resistance \"$resistance\" is not positive"
        }
    }
    if {[llength [lsort -unique -real $temperatures]] != $count} {
        error "tc_fit: temperatures repeat"
    }

    # Least squares of R = c0 + c1 dT + c2 dT^2 by the normal equations
    set order [expr {$count == 2 ? 2 : 3}]
    set matrix [lrepeat $order [lrepeat $order 0.0]]
    set vector [lrepeat $order 0.0]
    foreach temperature $temperatures resistance $resistances {
        set dt [expr {$temperature - $reference}]
        set powers [lrange [list 1.0 $dt [expr {$dt * $dt}]] 0 [expr {$order - 1}]]
        for {set row 0} {$row < $order} {incr row} {
            lset vector $row [expr {[lindex $vector $row] + [lindex $powers $row] * $resistance}]
            for {set column 0} {$column < $order} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column]
                    + [lindex $powers $row] * [lindex $powers $column]}]
            }
        }
    }
    set coefficients [solve $matrix $vector]
    lappend coefficients 0.0
    lassign $coefficients c0 c1 c2
    dict create r0 $c0 tc1 [expr {$c1 / $c0}] tc2 [expr {$c2 / $c0}]
}

# Gaussian elimination with partial pivoting
proc ::medro::model::solve {matrix vector} {
    set size [llength $vector]
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {abs([lindex $matrix $best $pivot]) < 1e-300} {
            error "solve: singular system"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $best]
        lset matrix $best $swap
        set swap [lindex $vector $pivot]
        lset vector $pivot [lindex $vector $best]
        lset vector $best $swap
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set column $pivot} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column]
                    - $factor * [lindex $matrix $pivot $column]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $pivot]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $matrix $row $column] * [lindex $result $column]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Period, swing and slopes of a ramp over whole cycles. Each slope is a straight-line fit
# through the samples between 30% and 70% of the swing, so the turns are left out.
proc ::medro::model::ramp_figures {times values} {
    if {[llength $times] != [llength $values]} {
        error "ramp_figures: [llength $times] times against [llength $values] values"
    }
    if {[llength $times] < 10} {
        error "ramp_figures: too few samples"
    }
    set high [tcl::mathfunc::max {*}$values]
    set low [tcl::mathfunc::min {*}$values]
    set swing [expr {$high - $low}]
    if {$swing <= 0.0} {
        error "ramp_figures: the ramp does not move"
    }
    set middle [expr {0.5 * ($high + $low)}]
    set band [expr {0.2 * $swing}]
    set rises [medro::measure::crossings $times $values $middle rise $band]
    set falls [medro::measure::crossings $times $values $middle fall $band]
    if {[llength $rises] < 3 || [llength $falls] < 3} {
        error "ramp_figures: need three rising and three falling crossings,\
            got [llength $rises] and [llength $falls]"
    }
    set start [lindex $rises 0]
    set stop [lindex $rises end]
    set period [expr {($stop - $start) / ([llength $rises] - 1)}]

    # Extremes of each whole cycle, and the samples of each straight stretch
    set peaks {}
    set troughs {}
    set upward {}
    set downward {}
    foreach earlier [lrange $rises 0 end-1] later [lrange $rises 1 end] {
        set top -Inf
        set bottom Inf
        foreach time $times value $values {
            if {$time >= $earlier && $time < $later} {
                set top [expr {max($top, $value)}]
                set bottom [expr {min($bottom, $value)}]
            }
        }
        lappend peaks $top
        lappend troughs $bottom
    }
    set peak [medro::measure::mean $peaks]
    set trough [medro::measure::mean $troughs]
    set lower [expr {$trough + 0.3 * ($peak - $trough)}]
    set upper [expr {$trough + 0.7 * ($peak - $trough)}]
    set rising {}
    set falling {}
    set previous {}
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop && $value > $lower && $value < $upper && $previous ne ""} {
            if {$value > $previous} {
                lappend rising [list $time $value]
            } elseif {$value < $previous} {
                lappend falling [list $time $value]
            }
        }
        set previous $value
    }
    dict create period $period swing [expr {$peak - $trough}] \
        slope_up [slope $rising $period] slope_down [expr {-[slope $falling $period]}]
}

# Mean slope of the straight stretches of a ramp, each stretch fitted on its own
proc ::medro::model::slope {points period} {
    set stretches {}
    set stretch {}
    set last {}
    foreach point $points {
        if {$last ne "" && [lindex $point 0] - $last > 0.25 * $period} {
            lappend stretches $stretch
            set stretch {}
        }
        lappend stretch $point
        set last [lindex $point 0]
    }
    lappend stretches $stretch
    set slopes {}
    foreach stretch $stretches {
        if {[llength $stretch] < 3} {
            continue
        }
        set times [lmap point $stretch {lindex $point 0}]
        set values [lmap point $stretch {lindex $point 1}]
        lappend slopes [lindex [medro::measure::line_fit $times $values ramp_figures] 1]
    }
    if {[llength $slopes] < 2} {
        error "ramp_figures: fewer than two straight stretches in one direction"
    }
    medro::measure::mean $slopes
}

# Core parameters from its ramp at two vctrl levels. The ramp overshoots each threshold by
# its slope times t_d, so swing = window + t_d (up + down), and the period is 1/f_ramp + 4 t_d
# with f_ramp linear in vctrl.
proc ::medro::model::core_fit {levels ramps} {
    if {[llength $levels] != 2 || [llength $ramps] != 2} {
        error "core_fit: need two levels and two ramps"
    }
    lassign $levels level1 level2
    number $level1 core_fit
    number $level2 core_fit
    if {$level1 == $level2} {
        error "core_fit: the two vctrl levels are equal"
    }
    lassign $ramps ramp1 ramp2
    foreach ramp $ramps {
        foreach name {period swing slope_up slope_down} {
            if {![dict exists $ramp $name]} {
                error "core_fit: a ramp has no $name"
            }
            if {[number [dict get $ramp $name] core_fit] <= 0.0} {
                error "core_fit: $name [dict get $ramp $name] is not positive"
            }
        }
    }
    set sum1 [expr {[dict get $ramp1 slope_up] + [dict get $ramp1 slope_down]}]
    set sum2 [expr {[dict get $ramp2 slope_up] + [dict get $ramp2 slope_down]}]
    if {$sum1 == $sum2} {
        error "core_fit: the ramp's slope does not change with vctrl"
    }
    set delay [expr {([dict get $ramp2 swing] - [dict get $ramp1 swing]) / ($sum2 - $sum1)}]
    set delay [expr {max($delay, 0.0)}]
    set frequency1 [expr {1.0 / ([dict get $ramp1 period] - 4.0 * $delay)}]
    set frequency2 [expr {1.0 / ([dict get $ramp2 period] - 4.0 * $delay)}]
    set gain [expr {($frequency2 - $frequency1) / ($level2 - $level1)}]
    if {$gain <= 0.0} {
        error "core_fit: the core does not speed up with vctrl"
    }
    dict create core_gain $gain core_zero [expr {$level1 - $frequency1 / $gain}] core_delay $delay \
        k_hz_per_v [expr {(1.0 / [dict get $ramp2 period] - 1.0 / [dict get $ramp1 period])
            / ($level2 - $level1)}]
}

# Response of vx to one dump of a charge, as a fast kick and a slow tail of opposite sign,
# each decaying exponentially: e(t) = charge (kick_gain exp(-t/kick_tau) - tail_gain
# exp(-t/tail_tau)) after the kick's start. The samples are vx less its level before the
# kick. The tail comes from the deviation at 500 and 1000 ns, and the kick from the peak
# and the whole area, which the two parts must share.
proc ::medro::model::kick_fit {times deviations charge} {
    if {[llength $times] != [llength $deviations] || [llength $times] < 10} {
        error "kick_fit: need matching times and deviations, got [llength $times] and [llength $deviations]"
    }
    if {[number $charge kick_fit] <= 0.0} {
        error "kick_fit: charge \"$charge\" is not positive"
    }
    set peak -Inf
    foreach time $times deviation $deviations {
        number $deviation kick_fit
        if {$deviation > $peak} {
            set peak $deviation
            set peakTime $time
        }
    }
    if {$peak <= 0.0} {
        error "kick_fit: vx never rises after the dump"
    }

    # Start of the kick, where vx first passes a tenth of its peak
    set start {}
    foreach time $times deviation $deviations {
        if {$deviation >= 0.1 * $peak} {
            set start $time
            break
        }
    }
    set area 0.0
    set previous {}
    foreach time $times deviation $deviations {
        if {$time < $start} {
            continue
        }
        if {$previous ne ""} {
            lassign $previous lastTime lastDeviation
            set area [expr {$area + 0.5 * ($deviation + $lastDeviation) * ($time - $lastTime)}]
        }
        set previous [list $time $deviation]
    }
    if {[lindex $times end] < $start + 1.5e-6} {
        error "kick_fit: the record ends less than 1.5 us after the kick"
    }

    # Tail from two points late enough that the kick has died away. A sag under a hundredth
    # of the peak is left out.
    set early [value_at $times $deviations [expr {$start + 500e-9}]]
    set late [value_at $times $deviations [expr {$start + 1000e-9}]]
    if {$early < -0.01 * $peak && $late < 0.0 && $late > $early} {
        set tailTau [expr {500e-9 / log($early / $late)}]
        set tailGain [expr {-$early * exp(500e-9 / $tailTau) / $charge}]
    } else {
        lassign [undershoot $times $deviations $start $peakTime $peak] tailGain tailTau
        set tailGain [expr {$tailGain / $charge}]
    }

    # Kick from its area and its peak, refined a few times since each depends on the other
    set kickArea [expr {$area / $charge + $tailGain * $tailTau}]
    if {$kickArea <= 0.0} {
        error "kick_fit: the kick's area is not positive"
    }
    set delay [expr {$peakTime - $start}]
    set kickGain [expr {$peak / $charge + $tailGain * exp(-$delay / $tailTau)}]
    for {set pass 0} {$pass < 20} {incr pass} {
        set kickTau [expr {$kickArea / $kickGain}]
        set kickGain [expr {($peak / $charge + $tailGain * exp(-$delay / $tailTau)) * exp($delay / $kickTau)}]
        if {$kickGain > 1e30} {
            error "kick_fit: the kick's peak and area fit no exponential"
        }
    }
    set kickTau [expr {$kickArea / $kickGain}]
    dict create kick_gain $kickGain kick_tau $kickTau tail_gain $tailGain tail_tau $tailTau \
        area $area start $start
}

# Tail of a response that rings back over zero before 1 us, as {amplitude tau}: an
# exponential through the points where the undershoot has decayed by e and by e squared
# from its deepest, where the kick has died away, taken back to the kick's start. An
# undershoot under a hundredth of the peak gives no tail.
proc ::medro::model::undershoot {times deviations start peakTime peak} {
    set deepest 0.0
    foreach time $times deviation $deviations {
        if {$time > $peakTime && $deviation < $deepest} {
            set deepest $deviation
            set deepestTime $time
        }
    }
    if {$deepest >= -0.01 * $peak} {
        return [list 0.0 100e-9]
    }
    set points {}
    set level [expr {$deepest / exp(1.0)}]
    foreach time $times deviation $deviations {
        if {$time > $deepestTime && $deviation >= $level && $deviation < 0.0} {
            lappend points $time $deviation
            if {[llength $points] == 4} {
                break
            }
            set level [expr {$deviation / exp(1.0)}]
        }
    }
    if {[llength $points] < 4} {
        error "kick_fit: the undershoot never decays twice by e within the record"
    }
    lassign $points first firstLevel second secondLevel
    set tau [expr {($second - $first) / log($firstLevel / $secondLevel)}]
    list [expr {-$firstLevel * exp(($first - $start) / $tau)}] $tau
}

# Linear interpolation of a sampled signal at a time inside the record
proc ::medro::model::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "value_at: time $time lies outside the record"
    }
    foreach before [lrange $times 0 end-1] after [lrange $times 1 end] \
        low [lrange $values 0 end-1] high [lrange $values 1 end] {
        if {$time >= $before && $time <= $after} {
            if {$after == $before} {
                return $low
            }
            return [expr {$low + ($high - $low) * ($time - $before) / ($after - $before)}]
        }
    }
    error "value_at: time $time not found"
}

# Write a parameter file: a comment header, the named parameters, then C_S of each code
proc ::medro::model::write_params {path parameters capacitances comments} {
    variable names
    if {[llength $capacitances] != 64} {
        error "write_params: need C_S at 64 codes, got [llength $capacitances]"
    }
    set lines [lmap comment $comments {string cat "# " $comment}]
    lappend lines {*}[name_lines $parameters $names write_params] {*}[cs_lines $capacitances]
    write_lines $path $lines
}

# Write a file with the block parameters and C_S at several temperatures. Each set is a
# dict of temp, parameters and capacitances, as read_params returns them.
proc ::medro::model::write_sets {path parameters sets comments} {
    variable globalNames
    variable blockNames
    variable setsMax
    if {[llength $sets] < 2 || [llength $sets] > $setsMax} {
        error "write_sets: need 2 to $setsMax temperatures, got [llength $sets]"
    }
    set lines [lmap comment $comments {string cat "# " $comment}]
    lappend lines {*}[name_lines $parameters $globalNames write_sets]
    set last {}
    foreach set $sets {
        set temp [number [dict get $set temp] write_sets]
        if {$last ne {} && $temp <= $last} {
            error "write_sets: temperatures out of order at $temp C"
        }
        set last $temp
        lappend lines "" [format "temp        %g" $temp] \
            {*}[name_lines [dict get $set parameters] $blockNames "write_sets at $temp C"]
        if {[llength [dict get $set capacitances]] != 64} {
            error "write_sets: need C_S at 64 codes at $temp C"
        }
        lappend lines {*}[cs_lines [dict get $set capacitances]]
    }
    write_lines $path $lines
}

# Lines "name value" of the named parameters, in the order given
proc ::medro::model::name_lines {parameters names what} {
    set lines {}
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "$what: no parameter $name"
        }
        lappend lines [format "%-11s %.9g" $name [number [dict get $parameters $name] $what]]
    }
    return $lines
}

proc ::medro::model::cs_lines {capacitances} {
    set lines {}
    set code 0
    foreach capacitance $capacitances {
        lappend lines [format "cs %2d %.9g" $code [number $capacitance write_params]]
        incr code
    }
    return $lines
}

proc ::medro::model::write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Read a parameter file back: a dict of parameters, C_S by code and the sets of block
# parameters by temperature. A file with no temp line has one set, whose temp is empty.
# The parameters and C_S at the top level are those at tnom.
proc ::medro::model::read_params {path} {
    variable globalNames
    variable blockNames
    variable setsMax
    if {![file isfile $path]} {
        error "read_params: $path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set parameters [dict create]
    set sets {}
    set set [dict create temp {} parameters {} capacitances [lrepeat 64 {}]]
    set started 0
    foreach line [split $text \n] {
        set line [regsub {#.*} $line ""]
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set name [lindex $words 0]
        if {$name eq "temp" && [llength $words] == 2} {
            set temp [number [lindex $words 1] read_params]
            if {$started} {
                lappend sets $set
                if {$temp <= [dict get $set temp]} {
                    error "read_params: $path: temperatures out of order at \"$line\""
                }
            } elseif {[dict size [dict get $set parameters]] > 0 || [lsearch -not [dict get $set capacitances] {}] >= 0} {
                error "read_params: $path: block parameters before the first temp line"
            }
            set started 1
            set set [dict create temp $temp parameters {} capacitances [lrepeat 64 {}]]
        } elseif {$name eq "cs"} {
            lassign $words - code value
            if {[llength $words] != 3 || ![string is integer -strict $code] || $code < 0 || $code > 63} {
                error "read_params: $path: garbled line \"$line\""
            }
            dict set set capacitances [lreplace [dict get $set capacitances] $code $code \
                [number $value read_params]]
        } elseif {$name in $globalNames && [llength $words] == 2} {
            if {$started} {
                error "read_params: $path: $name after a temp line"
            }
            dict set parameters $name [number [lindex $words 1] read_params]
        } elseif {$name in $blockNames && [llength $words] == 2} {
            dict set set parameters $name [number [lindex $words 1] read_params]
        } else {
            error "read_params: $path: garbled line \"$line\""
        }
    }
    lappend sets $set
    if {[llength $sets] > $setsMax} {
        error "read_params: $path: more than $setsMax temperatures"
    }
    foreach name $globalNames {
        if {![dict exists $parameters $name]} {
            error "read_params: $path: no parameter $name"
        }
    }
    foreach set $sets {
        set where [expr {[dict get $set temp] eq {} ? {} : " at [dict get $set temp] C"}]
        foreach name $blockNames {
            if {![dict exists $set parameters $name]} {
                error "read_params: $path: no parameter $name$where"
            }
        }
        if {"" in [dict get $set capacitances]} {
            error "read_params: $path: C_S missing at code [lsearch [dict get $set capacitances] {}]$where"
        }
    }
    set params [dict create parameters $parameters sets $sets]
    set nominal [blocks_at $params [dict get $parameters tnom]]
    dict set params parameters [dict merge $parameters [dict get $nominal parameters]]
    dict set params capacitances [dict get $nominal capacitances]
    return $params
}

# Block parameters and C_S at a temperature, straight between the measured temperatures
# and held beyond the ends, as the model takes them
proc ::medro::model::blocks_at {params temp} {
    set sets [dict get $params sets]
    set low [lindex $sets 0]
    set high $low
    set weight 0.0
    if {[llength $sets] > 1} {
        if {$temp >= [dict get [lindex $sets end] temp]} {
            set low [lindex $sets end-1]
            set high [lindex $sets end]
            set weight 1.0
        } elseif {$temp > [dict get $low temp]} {
            set index 0
            while {$temp > [dict get [lindex $sets [expr {$index + 1}]] temp]} {
                incr index
            }
            set low [lindex $sets $index]
            set high [lindex $sets [expr {$index + 1}]]
            set weight [expr {($temp - [dict get $low temp]) / double([dict get $high temp] - [dict get $low temp])}]
        }
    }
    set parameters [dict create]
    dict for {name value} [dict get $low parameters] {
        dict set parameters $name [expr {(1.0 - $weight) * $value + $weight * [dict get $high parameters $name]}]
    }
    set capacitances [lmap first [dict get $low capacitances] second [dict get $high capacitances] {
        expr {(1.0 - $weight) * $first + $weight * $second}
    }]
    dict create parameters $parameters capacitances $capacitances
}

# Settled frequency from the lock equation, the model's vx at a vdd + vos
proc ::medro::model::lock_frequency {params code temp vdd} {
    variable ratio
    set blocks [blocks_at $params $temp]
    set values [dict merge [dict get $params parameters] [dict get $blocks parameters]]
    dict with values {
        set vx [expr {$ratio * $vdd + $vos}]
        set dt [expr {$temp - $tnom}]
        set rh [expr {$rh_r0 * (1.0 + $rh_tc1 * $dt + $rh_tc2 * $dt * $dt) + $rh_head}]
        set rg [expr {$rg_r0 * (1.0 + $rg_tc1 * $dt + $rg_tc2 * $dt * $dt) + $rg_head}]
    }
    set current [expr {$vx / $rh - ($vdd - $vx) / $rg}]
    expr {$current / ([lindex [dict get $blocks capacitances] $code] * ($vdd - $vx))}
}

# Read the model testbench's result lines of one kind into a list of dicts
proc ::medro::model::parse {output kind} {
    set rows {}
    foreach line [split $output \n] {
        if {[lindex $line 0] ne $kind} {
            continue
        }
        set fields [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $fields] % 2} {
            error "parse: garbled line \"$line\""
        }
        set row [dict create]
        foreach {name value} $fields {
            dict set row $name [number $value parse]
        }
        if {![dict exists $row freq_hz] || [dict get $row freq_hz] <= 0.0} {
            error "parse: no frequency in \"$line\""
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "parse: the model printed no $kind line"
    }
    if {![regexp {(?m)^done$} $output]} {
        error "parse: the model run did not finish"
    }
    return $rows
}

# Larger difference of the model from the transistors, in percent of the transistors'
proc ::medro::model::agree_pct {model transistors} {
    if {[llength $model] != [llength $transistors] || [llength $model] == 0} {
        error "agree_pct: [llength $model] model values against [llength $transistors] transistor values"
    }
    set worst 0.0
    foreach ours $model theirs $transistors {
        foreach value [list $ours $theirs] {
            if {[number $value agree_pct] <= 0.0} {
                error "agree_pct: frequency \"$value\" is not positive"
            }
        }
        set worst [expr {max($worst, abs(100.0 * ($ours / $theirs - 1.0)))}]
    }
    return $worst
}

# Compile the model and its testbench in a folder; returns the command that runs it
proc ::medro::model::build {folder simulator} {
    variable root
    set sources [list [file join $root model medro_model.sv] [file join $root model medro_model_tb.sv]]
    file mkdir $folder
    switch -- $simulator {
        icarus {
            set image [file join $folder medro_model.vvp]
            exec iverilog -g2012 -o $image {*}$sources >& [file join $folder icarus_build.log]
            return [list vvp -n $image]
        }
        verilator {
            set objects [file join $folder verilator]
            exec verilator --binary --timing -j 2 -Wno-ZERODLY --top-module medro_model_tb \
                -Mdir $objects -o medro_model {*}$sources >& [file join $folder verilator_build.log]
            return [list [file join $objects medro_model]]
        }
        default {
            error "build: unknown simulator \"$simulator\""
        }
    }
}

# Run a built model with a parameter file and plusargs given as a dict
proc ::medro::model::run {command params arguments} {
    set plusargs [list +medro_params=$params]
    dict for {name value} $arguments {
        lappend plusargs +$name=$value
    }
    # Stop a run that hangs, since a model run takes well under a minute
    if {[catch {exec timeout 300 {*}$command {*}$plusargs 2>@1} output]} {
        error "run: the model failed: [string trim $output]"
    }
    if {[regexp -nocase {fatal|error} $output]} {
        error "run: the model failed: [string trim $output]"
    }
    return $output
}

# Settled frequency of the model at one point
proc ::medro::model::settle {command params code temp vdd {vctrl 0.8}} {
    set output [run $command $params [dict create mode settle code $code temp $temp vdd $vdd \
        medro_vctrl $vctrl]]
    lindex [parse $output settled] 0
}
