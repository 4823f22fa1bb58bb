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

    # Polls, a second apart, that a point of the trim bench waits for its corner's factory trim
    variable factoryPolls 3600

    # Lock runs: periods averaged, and the settling time of the supply bench's runs and of a
    # record's default length (us). Lock runs settle for their lock point's time. Cut short to
    # 10 us and 4 periods, the 132 lock records of the trim and range benches in the sign-off
    # run of c96f5e8 (2026-12-26) read within 0.02% rms of their 8-period figures, and within
    # 0.15% at worst (the point runs of ss at 1.4 V).
    variable runCount 4
    variable settleTime 10

    # Drift between the halves of a lock run's window above which it is run again, with a
    # longer settling time (%, us). At ss, 125 C and 1.4 V the period still creeps by 1% with
    # a time constant of about 4.5 us after a warm start at the lock's own vctrl.
    variable settledDrift 0.05
    variable retrySettleTime 25

    # Lock points of the extracted core at 27 C and 1.8 V by process corner, for warm starts
    # and the first code guess: the lock run's settling time (us, by the loop's time constant
    # of 1.7, 3.8 and 1.0 us), frequency at the mid code (MHz), vctrl at 1.00 MHz (V), the
    # change of vctrl with frequency (V/MHz), with temperature (V/K) and with the supply (V/V,
    # growing by supply_tempco each kelvin), and the code 0 capacitance that fits the corner on
    # the design's map (fF)
    variable lockPoints {
        tt {settle 8 f_mid 0.955 vctrl 0.819 slope 0.213 tempco -0.00040 supply 0.034 supply_tempco 0.00028 zero 1278}
        ss {settle 10 f_mid 0.777 vctrl 0.897 slope 0.272 tempco -0.00044 supply 0.034 supply_tempco 0.00028 zero 1176}
        ff {settle 7 f_mid 1.284 vctrl 0.753 slope 0.165 tempco -0.00036 supply 0.034 supply_tempco 0.00028 zero 1372}
    }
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

# Lock point of the process corner being run, typical for a corner not in the table
proc ::medro::bench::lock_point {} {
    variable lockPoints
    set process tt
    if {[info exists ::env(SIGNOFF_PROCESS)] && [dict exists $lockPoints $::env(SIGNOFF_PROCESS)]} {
        set process $::env(SIGNOFF_PROCESS)
    }
    dict get $lockPoints $process
}

# Frequency that the corner's map expects at a code, 27 C and 1.8 V (MHz)
proc ::medro::bench::expected {code} {
    variable midCode
    set point [lock_point]
    set zero [dict get $point zero]
    expr {[dict get $point f_mid] * ($zero + [position $midCode]) / ($zero + [position $code])}
}

# Control voltage at which the core runs at a frequency (MHz), temperature and supply, moved
# from a measured lock (vctrl, frequency, temperature and supply) or else from the corner's
# lock point. Without both supplies, the supply term is left out.
proc ::medro::bench::warm_vctrl {frequency temp {from {}} {vdd {}}} {
    variable trimTemp
    variable trimVdd
    set point [lock_point]
    if {$from eq ""} {
        set from [list [dict get $point vctrl] 1.0 $trimTemp $trimVdd]
    }
    lassign $from vctrl reference referenceTemp referenceVdd
    if {$vdd eq "" || $referenceVdd eq ""} {
        set vdd $trimVdd
        set referenceVdd $trimVdd
    }
    set shift {{point temp vdd} {
        set supply [expr {[dict get $point supply] + [dict get $point supply_tempco] * ($temp - 27.0)}]
        expr {[dict get $point tempco] * ($temp - 27.0) + $supply * ($vdd - 1.8)}
    }}
    format %.4f [expr {$vctrl + [dict get $point slope] * ($frequency - $reference) \
        + [apply $shift $point $temp $vdd] - [apply $shift $point $referenceTemp $referenceVdd]}]
}

# Initial conditions near lock. The relaxation core starts charging with its ramp halfway
# between the trip points, because from its operating point it stalls for about a microsecond
# while the integrator runs away by 0.1 V, which then takes 10 us to settle.
proc ::medro::bench::warm_start {vctrl vdd} {
    format ".ic v(xosc.vctrl)=%s v(xosc.xrelax.vgate)=%s v(xosc.vx)=%.4f v(xosc.xrelax.ramp)=%.4f\
        v(xosc.xrelax.swb)=0 v(xosc.xrelax.sch)=%s v(xosc.osc)=%s" \
        $vctrl $vctrl [expr {0.7 * $vdd}] [expr {0.525 * $vdd}] $vdd $vdd
}

# Run the oscillator from a warm start and measure it once locked. Without a vctrl, the warm
# start comes from the corner's lock point, and without a stop time (us), the record holds the
# settling time and the averaged periods at the expected frequency with two to spare. A
# record whose window halves still differ is run once more from the control voltage it
# reached, with a longer settling time.
proc ::medro::bench::lock_run {name code temp vdd {vctrl {}} {stop {}} {count {}}} {
    variable runCount
    variable settleTime
    variable settledDrift
    variable retrySettleTime
    if {$count eq ""} {
        set count $runCount
    }
    set frequency [expected $code]
    if {$vctrl eq ""} {
        set vctrl [warm_vctrl $frequency $temp {} $vdd]
    }
    set settle [dict get [lock_point] settle]
    if {$stop eq ""} {
        set stop [record $frequency $settle $count]
    }
    foreach attempt {1 2} {
        set lines [conditions $code $temp $vdd]

        # Cap the step at 5 ns. A 10 ns cap was no faster and left a spurious period pattern
        # of up to 1% at some codes, while 5 ns matched 2 ns to 0.002% (ff, code 61).
        lappend lines [warm_start $vctrl $vdd] .control "set num_threads=1" \
            "save v(clk_out) v(xosc.vctrl) i(vsupply)" "tran 0.5n ${stop}u 0 5n" \
            "set wr_singlescale" "set wr_vecnames" \
            "wrdata $name.dat v(clk_out) v(xosc.vctrl) i(vsupply)" .endc
        simulate $name $lines
        set path [file join [setting DIR] $name.dat]
        set figures [lock_figures $path $vdd $count]
        set drift [dict get [drift_figures $path $vdd 0 [expr {$count / 2}]] drift_pct]
        set start [window_start $path $vdd $count]
        puts "  code $code, $temp C, $vdd V: [format %.5f [dict get $figures f_mhz]] MHz,\
            spread [format %.3f [dict get $figures spread_pct]] %, drift [format %.3f $drift] %,\
            vctrl [format %.4f [dict get $figures vctrl_v]] V from $vctrl V"
        if {$drift <= $settledDrift && $start >= 1e-6 * $settle} {
            break
        }

        # Start again from the lock reached, and settle longer before the window
        set frequency [dict get $figures f_mhz]
        set vctrl [format %.4f [dict get $figures vctrl_v]]
        set settle [expr {max($retrySettleTime, $stop - 1.2 * $count / $frequency)}]
        set stop [record $frequency $settle $count]
    }
    return $figures
}

# Length of a lock run (us): the settling time, then the periods at a frequency (MHz) and two
# more to spare, since the last edge may fall up to a period before the end and the map may
# expect a few percent more than the die gives. With a fifth to spare, 4 periods left the
# window starting inside the settling time, and the run was made again.
proc ::medro::bench::record {frequency {settle {}} {count {}}} {
    if {$settle eq ""} {
        set settle $::medro::bench::settleTime
    }
    if {$count eq ""} {
        set count $::medro::bench::runCount
    }
    expr {int(ceil($settle + ($count + 2.0) / $frequency))}
}

# Start of the window of the last count periods (s)
proc ::medro::bench::window_start {path vdd count} {
    set wave [medro::measure::read_waveform $path {time v(clk_out)}]
    set rises [medro::measure::crossings [dict get $wave time] [dict get $wave v(clk_out)] \
        [expr {0.5 * $vdd}] rise [expr {0.1 * $vdd}]]
    if {[llength $rises] <= $count} {
        error "bench: $path holds [expr {[llength $rises] - 1}] periods, fewer than $count"
    }
    lindex $rises end-$count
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
    variable trimRuns

    set measured [dict create]
    set controls [dict create]
    set run [lock_run trim$midCode $midCode $trimTemp $trimVdd]
    dict set measured $midCode [dict get $run f_mhz]
    dict set controls $midCode [dict get $run vctrl_v]

    # Predict from the corner's map, 1/f being linear in the capacitance
    set zero [dict get [lock_point] zero]
    set slope [expr {1.0 / ([dict get $run f_mhz] * ($zero + [position $midCode]))}]
    set offset [expr {$slope * $zero}]
    set guess [best $offset $slope]
    if {$guess == $midCode} {
        set guess [partner $midCode 1]
    }

    # Refit on every measured code, since the map holds across segments, and warm-start each
    # run from the last one at the frequency that the fit expects
    set last $midCode
    while {[dict size $measured] < $trimRuns} {
        if {![dict exists $measured $guess]} {
            set from [list [dict get $controls $last] [dict get $measured $last] $trimTemp $trimVdd]
            set vctrl [warm_vctrl [predict $offset $slope $guess] $trimTemp $from $trimVdd]
            set run [lock_run trim$guess $guess $trimTemp $trimVdd $vctrl]
            dict set measured $guess [dict get $run f_mhz]
            dict set controls $guess [dict get $run vctrl_v]
            set last $guess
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
    puts "  trim code $chosen: error [format %.3f $error] %, half step [format %.3f $halfStep] %,\
        [dict size $measured] lock runs"
    dict create code $chosen error_pct $error half_step_pct $halfStep \
        residual_pct [expr {max(abs($error), $halfStep)}] f_mhz [dict get $measured $chosen] \
        vctrl_v [dict get $controls $chosen]
}

# The corner's factory trim, searched once and read by the corner's other points. Each point
# of the trim bench runs in its own folder, and its search's decks differ from another
# point's only in the header's temperature and supply, which the search's own lines set to
# 27 C and 1.8 V. The first point to claim the key runs the search and leaves its record
# beside the points' folders, which every sign-off run empties; the others wait for it. The
# key holds the corner, the netlist and the header without its temperature and supply.
proc ::medro::bench::factory_trim {} {
    variable factoryPolls
    set folder [setting DIR]
    set shared [file join [file dirname $folder] factory_[setting CORNER]_[factory_key]]
    set claim [open_claim $shared.claim]
    if {$claim ne ""} {
        puts $claim [file tail $folder]
        close $claim
        if {[catch {trim_search} trim options]} {
            write_text $shared.failed "[file tail $folder]: $trim"
            return -options $options $trim
        }
        write_text $shared.tmp $trim
        file rename -force $shared.tmp $shared.txt
        return $trim
    }
    set owner [string trim [read_text $shared.claim]]
    for {set poll 0} {$poll < $factoryPolls} {incr poll} {
        if {[file exists $shared.txt]} {
            set trim [string trim [read_text $shared.txt]]
            puts "  factory trim read from the search of $owner: code [dict get $trim code],\
                error [format %.3f [dict get $trim error_pct]] %,\
                half step [format %.3f [dict get $trim half_step_pct]] %"
            return $trim
        }
        if {[file exists $shared.failed]} {
            error "bench: the factory trim search failed: [string trim [read_text $shared.failed]]"
        }
        after 1000
    }
    error "bench: no factory trim from $owner after $factoryPolls polls"
}

# Key of a corner's factory trim: the netlist and the header, less the header's title,
# temperature and supply lines
proc ::medro::bench::factory_key {} {
    package require md5
    set lines {}
    foreach line [split [read_text [setting HEADER]] \n] {
        if {![regexp {^\s*(\*|\.temp\M|\.param\s+vdd\s*=)} $line]} {
            lappend lines $line
        }
    }
    string tolower [md5::md5 -hex "[join $lines \n]\n[read_text [setting NETLIST]]"]
}

# Create a file that must not exist yet; an empty result when it does
proc ::medro::bench::open_claim {path} {
    if {[catch {open $path {WRONLY CREAT EXCL}} channel]} {
        if {[file exists $path]} {
            return ""
        }
        error "bench: cannot create $path: $channel"
    }
    return $channel
}

proc ::medro::bench::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::medro::bench::write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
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
    set positions {}
    set periods {}
    dict for {code frequency} $measured {
        lappend positions [position $code]
        lappend periods [expr {1.0 / $frequency}]
    }
    if {[llength [lsort -unique -real $positions]] < 2} {
        error "bench: a trim fit needs two different codes"
    }
    lassign [medro::measure::line_fit $positions $periods bench] intercept slope
    if {$slope <= 0.0} {
        error "bench: the period does not grow with the trim code"
    }
    list $intercept $slope
}

# Read the retune table: one line "group temp_code temp_c correction" for each of the four
# groups of the factory code (its top two bits) and each of the 16 temperature codes, where
# code n stands for -40 + 11 n C. Returns the corrections by group, then by code.
proc ::medro::bench::retune_table {path} {
    if {![file isfile $path]} {
        error "bench: retune table $path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set table [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*} $line ""]]
        if {$line eq ""} {
            continue
        }
        # Read the integers as decimal, since Tcl takes a leading zero for octal
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields group code temp correction
        if {[llength $fields] != 4 || ![regexp {^\d+$} $group] || ![regexp {^\d+$} $code] \
            || ![string is double -strict $temp] || ![regexp {^[+-]?\d+$} $correction]} {
            error "bench: retune table $path line $number: \"$line\" is not \"group temp_code temp_c correction\""
        }
        scan $group %d group
        scan $code %d code
        scan $correction %d correction
        if {$group > 3} {
            error "bench: retune table $path line $number: group $group is out of 0 to 3"
        }
        if {$code > 15 || [dict exists $table $group $code]} {
            error "bench: retune table $path line $number: temperature code $code of group $group is out of 0 to 15 or repeated"
        }
        if {abs($temp - (-40 + 11 * $code)) > 1e-6} {
            error "bench: retune table $path line $number: code $code stands for [expr {-40 + 11 * $code}] C, not $temp C"
        }
        dict set table $group $code $correction
    }
    set ordered [dict create]
    for {set group 0} {$group < 4} {incr group} {
        set count [expr {[dict exists $table $group] ? [dict size [dict get $table $group]] : 0}]
        if {$count != 16} {
            error "bench: retune table $path: group $group has $count temperature codes, not 16"
        }
        for {set code 0} {$code < 16} {incr code} {
            dict set ordered $group $code [dict get $table $group $code]
        }
    }
    return $ordered
}

# Temperature code nearest a temperature, within 0 to 15
proc ::medro::bench::temperature_code {temp} {
    set code [expr {int(round(($temp + 40.0) / 11.0))}]
    expr {min(max($code, 0), 15)}
}

# Group of a factory code in the retune table: its top two bits
proc ::medro::bench::retune_group {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 63} {
        error "bench: factory code $code is out of 0 to 63"
    }
    expr {$code >> 4}
}

# Factory code plus its group's correction at a temperature, within 0 to 63
proc ::medro::bench::retune_code {table code temp} {
    set correction [dict get $table [retune_group $code] [temperature_code $temp]]
    expr {min(max($code + $correction, 0), 63)}
}

# Deck lines of the C_S measurement: every phase switch held off and each sampling node
# driven from a probe of its own, then, code by code in one session, the leakage at vx and
# the capacitance at vx, midway to vdd and at vdd
proc ::medro::bench::cs_lines {vdd vx} {
    set levels [list vx $vx mid [expr {0.5 * ($vx + $vdd)}] vdd $vdd]
    set lines [list "vsupply vdd 0 $vdd" "vvx vx 0 $vx" "vvctrl vctrl 0 0.8" \
        "vphi1 phi1 0 0" "vphi1b phi1b 0 $vdd" "vphi2 phi2 0 0" "vphi2b phi2b 0 $vdd"]
    foreach bit {5 4 3 2 1 0} {
        lappend lines "vtrim$bit trim$bit 0 0"
    }
    lappend lines "xsc vdd 0 vx vctrl phi1 phi1b phi2 phi2b trim5 trim4 trim3 trim2 trim1 trim0 medro_sc" \
        "vprobea xsc.topa 0 dc $vx ac 1" "vprobeb xsc.topb 0 dc $vx ac 1" \
        .control "set num_threads=1"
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
