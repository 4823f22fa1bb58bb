# Oscillator bench tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testFolder [file dirname [file normalize [info script]]]
set top [file dirname $testFolder]
lappend auto_path [file join $top tcl medro]
package require medro::bench

set cases [file join $testFolder cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] medro-bench-[pid]]
file mkdir $scratch
set start [pwd]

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

proc figures {figures names} {
    lmap name $names {dict get $figures $name}
}

proc rounded {figures names} {
    lmap name $names {format %.4f [dict get $figures $name]}
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Point the signoff settings at a folder of small files
proc signoff_folder {name header netlist} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [write_file [file join $folder header.spice] $header]
    set ::env(SIGNOFF_NETLIST) [write_file [file join $folder netlist.spice] $netlist]

    # Start from a folder of its own, as signoff starts a command in the project root
    file mkdir [file join $::scratch root]
    cd [file join $::scratch root]
    return $folder
}

proc clear_signoff {} {
    foreach name {DIR HEADER NETLIST} {
        unset -nocomplain ::env(SIGNOFF_$name)
    }
    cd $::start
}

# Stand in for the oscillator with f = gain / (zero + position(code)) on a table of units
# near the design's, with zero in fF and the gain set by the frequency at code 32. The search's first guess uses the design's code 0
# capacitance, which a die may differ from (default: the die's own).
proc die {f32 zero {design {}}} {
    set ::savedUnits [list $::medro::bench::lsbUnits $::medro::bench::extensionUnits]
    set ::medro::bench::lsbUnits {11 12 13 14 15 16 17 18}
    set ::medro::bench::extensionUnits {11.7 12.7 13.7 14.7 15.7 16.7 17.7}
    set gain [expr {$f32 * ($zero + [medro::bench::position 32])}]
    set ::die [list $gain $zero]
    set ::runs {}
    set ::savedZero $::medro::bench::zeroCapacitance
    set ::savedPoints $::medro::bench::lockPoints
    set ::medro::bench::zeroCapacitance [expr {$design eq "" ? $zero : $design}]
    dict set ::medro::bench::lockPoints tt zero $::medro::bench::zeroCapacitance
    rename ::medro::bench::lock_run ::savedLockRun
    proc ::medro::bench::lock_run {name code temp vdd {vctrl 0.8} {stop 40} {count 8}} {
        lassign $::die gain zero
        lappend ::runs [list $code $temp $vdd $vctrl]
        dict create f_mhz [expr {$gain / ($zero + [medro::bench::position $code])}] \
            vctrl_v [expr {0.6 + 0.001 * $code}]
    }
}

proc restore {} {
    lassign $::savedUnits ::medro::bench::lsbUnits ::medro::bench::extensionUnits
    set ::medro::bench::zeroCapacitance $::savedZero
    set ::medro::bench::lockPoints $::savedPoints
    rename ::medro::bench::lock_run {}
    rename ::savedLockRun ::medro::bench::lock_run
}

set locked [file join $cases locked.txt]

# Locked figures

test lock-1 {frequency, spread and duty over the last 20 periods} -body {
    figures [medro::bench::lock_figures $locked 1.8] {f_mhz spread_pct duty_pct}
} -match near -result {{0.8 0.0 40.0} 1e-6}

test lock-2 {supply current is averaged over whole periods and comes out positive} -body {
    dict get [medro::bench::lock_figures $locked 1.8] idd_ua
} -match near -result {180.0 1e-3}

test lock-3 {control voltage mean and ripple over the window} -body {
    figures [medro::bench::lock_figures $locked 1.8] {vctrl_v ripple_mv}
} -match near -result {{0.75 10.0} 1e-6}

test lock-4 {a shorter window of steady periods gives the same figures} -body {
    figures [medro::bench::lock_figures $locked 1.8 10] {f_mhz duty_pct idd_ua vctrl_v ripple_mv}
} -match near -result {{0.8 40.0 180.0 0.75 10.0} 1e-6}

test lock-5 {a window of all 30 periods takes in the start-up} -body {
    figures [medro::bench::lock_figures $locked 1.8 30] {f_mhz spread_pct duty_pct}
} -match near -result {{0.8275862 17.241379 41.379310} 1e-5}

test lock-6 {too few periods fail} -body {
    medro::bench::lock_figures $locked 1.8 31
} -returnCodes error -match glob -result {*need at least 31 periods, got 30}

test lock-7 {a missing supply current column fails} -body {
    medro::bench::lock_figures [file join $cases locked_no_supply.txt] 1.8
} -returnCodes error -match glob -result {*locked_no_supply.txt: no column "i(vsupply)"*}

# Segment table and code map

proc write_table {name text} {
    write_file [file join $::scratch $name] $text
}

set sides "set lsbSides {2 2 2 2 3 3 3 3}\nset extensionSides {2 2 2 2 3 3 3}\n"

test table-1 {the design's table gives eight LSB units and seven extension units} -body {
    set table [medro::bench::segment_table [file join $top xschem medro_sc.tcl]]
    list [llength [dict get $table lsb]] [llength [dict get $table extension]] \
        [expr {[dict get $table zero] > 0}]
} -result {8 7 1}

test table-2 {a unit is the kit's typical MIM less the switch offset} -body {
    set path [write_table units.tcl "$sides\nset switchOffset 1.0\nset zeroCapacitance 1000\n"]
    set table [medro::bench::segment_table $path]
    list [lindex [dict get $table lsb] 0] [lindex [dict get $table lsb] 4] \
        [lindex [dict get $table extension] 6] [dict get $table zero]
} -match near -result {{8.30225 18.96225 18.96225 1000} 1e-9}

test table-3 {reading stops before the generator writes anything} -body {
    set path [write_table stop.tcl "$sides\nset switchOffset 1.0\nset zeroCapacitance 1000\nif {\[info exists tableOnly\]} return\nerror written\n"]
    dict get [medro::bench::segment_table $path] zero
} -result 1000

test table-4 {a table with a missing segment fails} -body {
    set path [write_table short.tcl "set lsbSides {2 2 2 2 3 3 3}\nset extensionSides {2 2 2 2 3 3 3}\nset switchOffset 1.0\nset zeroCapacitance 1000\n"]
    medro::bench::segment_table $path
} -returnCodes error -match glob -result {*need 8 LSB sides and 7 extension sides, got 7 and 7}

test table-5 {a garbled size fails} -body {
    set path [write_table garbled.tcl "$sides\nset switchOffset one\nset zeroCapacitance 1000\n"]
    medro::bench::segment_table $path
} -returnCodes error -match glob -result {*: "one" is not a size}

test table-6 {a table without the code 0 capacitance fails} -body {
    set path [write_table partial.tcl "$sides\nset switchOffset 1.0\n"]
    medro::bench::segment_table $path
} -returnCodes error -match glob -result {*: no zeroCapacitance}

test table-7 {a missing file fails} -body {
    medro::bench::segment_table [file join $scratch absent.tcl]
} -returnCodes error -match glob -result {bench: segment table *absent.tcl: no such file}

proc units {lsb extension} {
    set ::savedUnits [list $::medro::bench::lsbUnits $::medro::bench::extensionUnits]
    set ::medro::bench::lsbUnits $lsb
    set ::medro::bench::extensionUnits $extension
}

proc restore_units {} {
    lassign $::savedUnits ::medro::bench::lsbUnits ::medro::bench::extensionUnits
}

test map-1 {codes add LSB units within a segment and an extension unit at its end} -setup {
    units {10 11 12 13 14 15 16 17} {20 21 22 23 24 25 26}
} -body {
    lmap code {0 1 7 8 9 15 16 63} {medro::bench::position $code}
} -cleanup restore_units -result {0.0 10.0 70.0 90.0 101.0 167.0 188.0 917.0}

test map-2 {every code of the design's map adds capacitance} -body {
    set steps {}
    for {set code 1} {$code < 64} {incr code} {
        lappend steps [expr {[medro::bench::position $code] > [medro::bench::position [expr {$code - 1}]]}]
    }
    lsort -unique $steps
} -result 1

test map-3 {a code outside 0 to 63 fails} -body {
    medro::bench::position 64
} -returnCodes error -result {bench: trim code "64" is not in 0 to 63}

# Drift of a locked record

test drift-1 {steady windows of 10 periods show no drift, starting at 11.75 us} -body {
    figures [medro::bench::drift_figures $locked 1.8 5e-6 10] {drift_pct drift_start_us}
} -match near -result {{0.0 11.75} 1e-9}

test drift-2 {windows of 13 periods take in one 1 us start-up period, a rise of 1.538 %} -body {
    figures [medro::bench::drift_figures $locked 1.8 0 13] {drift_pct drift_signed_pct}
} -match near -result {{1.538462 -1.538462} 1e-5}

test drift-3 {windows that start too soon after the warm start fail} -body {
    medro::bench::drift_figures $locked 1.8 20e-6 10
} -returnCodes error -result {bench: drift windows start at 11.8 us, before 20.0 us}

test drift-4 {a record without the clock fails} -body {
    medro::bench::drift_figures [file join $cases triangle.txt] 1.8 0 10
} -returnCodes error -match glob -result {*no column "v(clk_out)"*}

# C_S bench log

proc cs_log {codes} {
    set lines {}
    foreach code $codes {
        lappend lines "leak $code -1.${code}E-12 2.0E-12" "cs $code vx 1.2E-12 1.3E-12" \
            "cs $code mid 1.${code}E-12 1.2E-12" "cs $code vdd 1.0E-12 1.1E-12"
    }
    join $lines \n
}

test cs-1 {each half's capacitance by Simpson's rule and its leakage, in code order, from lines in any order} -body {
    set table [medro::bench::cs_table "ngspice banner\n[cs_log {1 0}]\nend" 2]
    concat {*}[dict get $table capacitance] {*}[dict get $table leakage]
} -match near -result {{1.0333333e-12 1.1e-12 1.2e-12 1.2e-12 -1.0e-12 -1.1e-12 2.0e-12 2.0e-12} 1e-18}

test cs-2 {a missing code fails} -body {
    medro::bench::cs_table [cs_log {0 1}] 3
} -returnCodes error -result {bench: C_S log has no line "leak 2"}

test cs-3 {a garbled value fails} -body {
    medro::bench::cs_table "[cs_log {0}]\ncs 1 vx 1.2E-12 nan(ind)" 2
} -returnCodes error -result {bench: C_S log line "cs 1 vx 1.2E-12 nan(ind)" holds no two numbers}

# Trim fit

proc period_of {offset slope code} {
    expr {1.0 / ($offset + $slope * [medro::bench::position $code])}
}

test fit-1 {two codes of different segments, 1/f linear in the capacitance} -body {
    medro::bench::fit [dict create 32 [period_of 0.68 0.001 32] 45 [period_of 0.68 0.001 45]]
} -match near -result {{0.68 0.001} 1e-9}

test fit-2 {the same codes given in the other order} -body {
    medro::bench::fit [dict create 45 [period_of 0.68 0.001 45] 32 [period_of 0.68 0.001 32]]
} -match near -result {{0.68 0.001} 1e-9}

test fit-3 {three codes by least squares, residuals of +1, -2 and +1 parts in 10^4 cancel} -body {
    set measured [dict create]
    foreach code {31 32 33} residual {1e-4 -2e-4 1e-4} {
        dict set measured $code [expr {1.0 / (0.6 + 0.001 * [medro::bench::position $code] + $residual)}]
    }
    medro::bench::fit $measured
} -match near -result {{0.6 0.001} 2e-5}

test fit-4 {a flat period fails} -body {
    medro::bench::fit {32 1.0 40 1.0}
} -returnCodes error -result {bench: the period does not grow with the trim code}

test fit-5 {a falling period fails} -body {
    medro::bench::fit {32 1.0 40 1.1}
} -returnCodes error -result {bench: the period does not grow with the trim code}

test fit-6 {a single code fails} -body {
    medro::bench::fit {32 1.0}
} -returnCodes error -result {bench: a trim fit needs two different codes}

# Trim search on a synthetic die

test trim-1 {nominal die at 0.998 MHz keeps code 32, checked against code 31} -setup {
    die 0.998 1250
} -body {
    set trim [medro::bench::trim_search]
    list [dict get $trim code] [lmap run $::runs {lindex $run 0}] \
        [rounded $trim {error_pct half_step_pct residual_pct f_mhz}]
} -cleanup restore -result {32 {32 31} {-0.2000 0.4488 0.4488 0.9980}}

test trim-2 {fast die at 1.1 MHz moves up to code 43 in two runs} -setup {
    die 1.10 1250
} -body {
    set trim [medro::bench::trim_search]
    list [dict get $trim code] [lmap run $::runs {lindex $run 0}] \
        [rounded $trim {error_pct half_step_pct residual_pct f_mhz}]
} -cleanup restore -result {43 {32 43} {-0.1878 0.4423 0.4423 0.9981}}

test trim-3 {slow die at 0.9 MHz moves down to code 20} -setup {
    die 0.90 1250
} -body {
    set trim [medro::bench::trim_search]
    list [dict get $trim code] [lmap run $::runs {lindex $run 0}] \
        [rounded $trim {error_pct half_step_pct residual_pct f_mhz}]
} -cleanup restore -result {20 {32 20} {0.0081 0.4409 0.4409 1.0001}}

test trim-3b {a die with more fixed capacitance than the design misses the first guess and refits} -setup {
    die 0.95 1500 1250
} -body {
    set trim [medro::bench::trim_search]
    list [dict get $trim code] [lmap run $::runs {lindex $run 0}] \
        [rounded $trim {error_pct half_step_pct residual_pct f_mhz}]
} -cleanup restore -result {25 {32 26 25} {0.1973 0.3918 0.3918 1.0020}}

test trim-3c {a die with less fixed capacitance overshoots the other way and refits} -setup {
    die 1.05 1100 1250
} -body {
    set trim [medro::bench::trim_search]
    list [dict get $trim code] [lmap run $::runs {lindex $run 0}] \
        [rounded $trim {error_pct half_step_pct residual_pct f_mhz}]
} -cleanup restore -result {37 {32 38 37} {0.0089 0.4800 0.4800 1.0001}}

# The second run starts 0.632 + 0.213 * (1.00132 - 0.95) V, from the mid-code run toward the
# 1.00132 MHz that the design's map expects at code 26, and the third from code 26's run
# (0.626 V, 0.99425 MHz) toward the 1.00197 MHz that the refit expects at code 25
test trim-4 {every run is at 27 C and 1.8 V, later runs start from the last one moved by the core's slope} -setup {
    die 0.95 1500 1250
} -body {
    set trim [medro::bench::trim_search]
    list [lmap run $::runs {lrange $run 0 2}] [lmap run $::runs {format %.3f [lindex $run 3]}] \
        [format %.3f [dict get $trim vctrl_v]]
} -cleanup restore -result {{{32 27 1.8} {26 27 1.8} {25 27 1.8}} {0.800 0.643 0.628} 0.625}

test trim-5 {a die far too fast ends on code 63 with a large error} -setup {
    die 2.0 1250
} -body {
    set trim [medro::bench::trim_search]
    list [dict get $trim code] [lmap run $::runs {lindex $run 0}] \
        [rounded $trim {error_pct half_step_pct residual_pct}]
} -cleanup restore -result {63 {32 63} {52.6907 0.6401 52.6907}}

test trim-6 {a die far too slow ends on code 0 with a large error} -setup {
    die 0.6 1250
} -body {
    set trim [medro::bench::trim_search]
    list [dict get $trim code] [lmap run $::runs {lindex $run 0}] \
        [rounded $trim {error_pct half_step_pct residual_pct}]
} -cleanup restore -result {0 {32 0} {-20.6656 0.3460 20.6656}}

test trim-7 {the real lock run is back in place} -body {
    info args ::medro::bench::lock_run
} -result {name code temp vdd vctrl stop count}

test partner-1 {the partner code lies toward the middle of the code range} -body {
    lmap code {0 31 32 63} {medro::bench::partner $code 4}
} -result {4 35 28 59}

# Warm starts from the corner's lock point

test warm-1 {the map expects the mid-code frequency at code 32 and more at code 0, per corner} -setup {
    set ::env(SIGNOFF_PROCESS) ff
} -body {
    set point [medro::bench::lock_point]
    set zero [dict get $point zero]
    set ratio [expr {($zero + [medro::bench::position 32]) / $zero}]
    list [medro::bench::expected 32] [expr {[medro::bench::expected 0] / $ratio}]
} -cleanup {
    unset ::env(SIGNOFF_PROCESS)
} -match near -result {{1.284 1.284} 1e-9}

test warm-2 {a corner not in the table, or none, takes the typical lock point} -setup {
    set ::env(SIGNOFF_PROCESS) sf
} -body {
    set other [medro::bench::lock_point]
    unset ::env(SIGNOFF_PROCESS)
    expr {$other eq [medro::bench::lock_point] && $other eq [dict get $::medro::bench::lockPoints tt]}
} -result 1

# At ss, 0.897 V at 1 MHz, 27 C and 1.8 V: 0.9 MHz adds -0.1 MHz * 0.272 V/MHz = -27.2 mV,
# -40 C adds 67 K * 0.44 mV/K = +29.5 mV, 1.4 V adds -0.4 V * 34 mV/V = -13.6 mV, and 125 C at
# 1.98 V adds -98 K * 0.44 mV/K + 0.18 V * (34 + 98 * 0.28) mV/V = -32.1 mV
test warm-3 {control voltage for a frequency, temperature and supply from the corner's lock point} -setup {
    set ::env(SIGNOFF_PROCESS) ss
} -body {
    list [medro::bench::warm_vctrl 1.0 27] [medro::bench::warm_vctrl 0.9 27] \
        [medro::bench::warm_vctrl 1.0 -40] [medro::bench::warm_vctrl 1.0 27 {} 1.4] \
        [medro::bench::warm_vctrl 1.0 125 {} 1.98]
} -cleanup {
    unset ::env(SIGNOFF_PROCESS)
} -result {0.8970 0.8698 0.9265 0.8834 0.8649}

# At tt from 0.8 V at 1 MHz: 1.1 MHz adds 21.3 mV, 125 C adds -98 K * 0.4 mV/K = -39.2 mV,
# 1.98 V adds 0.18 V * 34 mV/V = 6.1 mV at 27 C and 0.58 V * 61.4 mV/V = 35.6 mV from 1.4 V
# at 125 C
test warm-4 {control voltage moved from a measured lock, up for a higher frequency and supply, down when hot} -body {
    list [medro::bench::warm_vctrl 1.1 27 {0.8 1.0 27}] [medro::bench::warm_vctrl 1.0 125 {0.8 1.0 27}] \
        [medro::bench::warm_vctrl 1.0 27 {0.8 1.0 27 1.8} 1.98] [medro::bench::warm_vctrl 1.0 27 {0.8 1.0 27} 1.98] \
        [medro::bench::warm_vctrl 1.0 125 {0.8 1.0 125 1.4} 1.98]
} -result {0.8213 0.7608 0.8061 0.8000 0.8356}

test warm-5 {the core starts charging from halfway up its ramp, the loop at its lock} -body {
    medro::bench::warm_start 0.85 1.4
} -result {.ic v(xosc.vctrl)=0.85 v(xosc.xrelax.vgate)=0.85 v(xosc.vx)=0.9800 v(xosc.xrelax.ramp)=0.7350 v(xosc.xrelax.swb)=0 v(xosc.xrelax.sch)=1.4 v(xosc.osc)=1.4}

test record-1 {a lock run holds 10 us to settle and 4 periods with two to spare, rounded up} -body {
    list [medro::bench::record 1.0] [medro::bench::record 0.6] [medro::bench::record 1.25 16] \
        [medro::bench::record 1.0 10 20]
} -result {16 20 21 32}

test window-1 {the window of the last 10 periods of the locked case starts 12.5 us before its end, at 24.25 us} -body {
    medro::bench::window_start $locked 1.8 10
} -match near -result {24.25e-6 1e-9}

test window-2 {a record shorter than the window fails} -body {
    medro::bench::window_start $locked 1.8 31
} -returnCodes error -match glob -result {bench: *locked.txt holds 30 periods, fewer than 31}

# Temperature retune table

set retune [file join $cases retune.txt]

test retune-1 {the table's corrections by group and temperature code} -body {
    set table [medro::bench::retune_table $retune]
    list [dict keys $table] [dict keys [dict get $table 2]] \
        [dict values [dict get $table 1]] [dict values [dict get $table 3]]
} -result {{0 1 2 3} {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {-3 -3 -2 -2 -1 0 0 0 1 1 2 2 3 3 4 4} {-1 -1 0 0 1 2 2 2 3 3 4 4 5 5 6 6}}

test retune-2 {the nearest temperature code, each code standing for -40 + 11 n C} -body {
    lmap temp {-40 -34.6 -34.4 26 27 31.4 31.6 114 125} {medro::bench::temperature_code $temp}
} -result {0 0 1 6 6 6 7 14 15}

test retune-3 {temperatures beyond the table take its end codes} -body {
    lmap temp {-55 -46 136 150} {medro::bench::temperature_code $temp}
} -result {0 0 15 15}

test retune-4 {factory code plus the correction, down when cold and up when hot} -body {
    set table [medro::bench::retune_table $retune]
    lmap temp {-40 27 59 125} {medro::bench::retune_code $table 27 $temp}
} -result {24 27 28 31}

test retune-5 {the retuned code is clamped to 0 and 63} -body {
    set table [medro::bench::retune_table $retune]
    list [medro::bench::retune_code $table 1 -40] [medro::bench::retune_code $table 2 -40] \
        [medro::bench::retune_code $table 61 125] [medro::bench::retune_code $table 59 125]
} -result {0 0 63 63}

test retune-6 {a missing table fails} -body {
    medro::bench::retune_table [file join $scratch absent.txt]
} -returnCodes error -match glob -result {bench: retune table *absent.txt: no such file}

test retune-7 {a garbled line fails with its number} -body {
    medro::bench::retune_table [file join $cases retune_garbled.txt]
} -returnCodes error -match glob -result {bench: retune table *retune_garbled.txt line 28: "1 9 59 +1 x" is not "group temp_code temp_c correction"}

test retune-7b {a line of the old format without its group fails} -body {
    set path [write_file [file join $scratch old.txt] \
        [string map {"\n1 8 48 1\n" "\n8 48 1\n"} [read_file $retune]]]
    medro::bench::retune_table $path
} -returnCodes error -result "bench: retune table [file join $scratch old.txt] line 27: \"8 48 1\" is not \"group temp_code temp_c correction\""

test retune-8 {a fractional correction fails} -body {
    set path [write_file [file join $scratch fraction.txt] \
        [string map {"\n1 8 48 1\n" "\n1 8 48 0.5\n"} [read_file $retune]]]
    medro::bench::retune_table $path
} -returnCodes error -result "bench: retune table [file join $scratch fraction.txt] line 27: \"1 8 48 0.5\" is not \"group temp_code temp_c correction\""

test retune-8b {groups, codes and corrections with leading zeros read as decimal} -body {
    set path [write_file [file join $scratch zeros.txt] \
        [string map {"\n1 8 48 1\n" "\n01 08 48 +09\n"} [read_file $retune]]]
    dict get [medro::bench::retune_table $path] 1 8
} -result 9

test retune-9 {a group short of a code fails} -body {
    medro::bench::retune_table [file join $cases retune_short.txt]
} -returnCodes error -match glob -result {bench: retune table *retune_short.txt: group 1 has 15 temperature codes, not 16}

test retune-10 {a repeated code fails} -body {
    set path [write_file [file join $scratch repeated.txt] "[read_file $retune]3 15 125 6\n"]
    medro::bench::retune_table $path
} -returnCodes error -match glob -result {*line 67: temperature code 15 of group 3 is out of 0 to 15 or repeated}

test retune-10b {a code repeated in another group is that group's own} -body {
    set table [medro::bench::retune_table $retune]
    lmap group {0 1 2 3} {dict get $table $group 15}
} -result {3 4 5 6}

test retune-11 {a temperature that its code does not stand for fails} -body {
    set path [write_file [file join $scratch shifted.txt] \
        [string map {"\n1 3 -7 -2\n" "\n1 3 -8 -2\n"} [read_file $retune]]]
    medro::bench::retune_table $path
} -returnCodes error -match glob -result {*line 22: code 3 stands for -7 C, not -8 C}

test retune-12 {a table without one group fails and names it} -body {
    medro::bench::retune_table [file join $cases retune_missing_group.txt]
} -returnCodes error -match glob -result {bench: retune table *retune_missing_group.txt: group 2 has 0 temperature codes, not 16}

test retune-13 {a group out of 0 to 3 fails with its line} -body {
    medro::bench::retune_table [file join $cases retune_group_range.txt]
} -returnCodes error -match glob -result {bench: retune table *retune_group_range.txt line 51: group 4 is out of 0 to 3}

test retune-14 {the group is the factory code's top two bits} -body {
    lmap code {0 15 16 31 32 47 48 63} {medro::bench::retune_group $code}
} -result {0 0 1 1 2 2 3 3}

test retune-15 {codes on either side of a group boundary take their own groups' corrections} -body {
    set table [medro::bench::retune_table $retune]
    lmap code {15 16 31 32 47 48} {medro::bench::retune_code $table $code 27}
} -result {14 16 31 33 48 50}

test retune-16 {a factory code outside 0 to 63 fails} -body {
    set table [medro::bench::retune_table $retune]
    medro::bench::retune_code $table 64 27
} -returnCodes error -result {bench: factory code 64 is out of 0 to 63}

# Run conditions

set fixture ".include \"[file join $top benches osc_fixture.spice]\""

test conditions-1 {held supply at one code} -body {
    medro::bench::conditions 40 27 1.8
} -result [list {.param code=40 next_code=40 step_time=1} {.temp 27} {.param vdd=1.8} \
    {vsupply supply_source 0 1.8} {rsupply supply_source vdd 10} $fixture]

test conditions-2 {supply ramped from zero over 10 us} -body {
    medro::bench::conditions 12 -40 1.4 ramp 10
} -result [list {.param code=12 next_code=12 step_time=1} {.temp -40} {.param vdd=1.4} \
    {vsupply supply_source 0 pwl(0 0 10u 1.4)} {rsupply supply_source vdd 10} $fixture]

test conditions-3 {code step from 20 to 24 at 15 us} -body {
    lrange [medro::bench::conditions 20 125 1.98 next_code 24 step_time 15u] 0 3
} -result {{.param code=20 next_code=24 step_time=15u} {.temp 125} {.param vdd=1.98} {vsupply supply_source 0 1.98}}

test conditions-4 {the fixture that the lines include exists} -body {
    regexp {"(.*)"} [lindex [medro::bench::conditions 32 27 1.8] end] -> path
    file isfile $path
} -result 1

# Signoff settings

test setting-1 {a set variable is returned} -setup {
    set ::env(SIGNOFF_TEMP) 27
} -body {
    medro::bench::setting TEMP
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_TEMP)
} -result 27

test setting-2 {a missing variable fails with a clear message} -setup {
    unset -nocomplain ::env(SIGNOFF_TEMP)
} -body {
    medro::bench::setting TEMP
} -returnCodes error -result {bench: SIGNOFF_TEMP is not set; run this bench through signoff}

test setting-3 {an empty variable fails the same way} -setup {
    set ::env(SIGNOFF_VDD) ""
} -body {
    medro::bench::setting VDD
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_VDD)
} -returnCodes error -result {bench: SIGNOFF_VDD is not set; run this bench through signoff}

# Runs of a small resistor deck

set header ".param vdd=1.8\n"
set netlist ".subckt medro_load a b\nrload a b 2k\n.ends medro_load\n"
set control [list .control "set num_threads=1" op "let load_ua = -i(vsupply) * 1e6" \
    {echo "load_ua = $&load_ua"} .endc]

test simulate-1 {a clean run returns its log} -setup {
    set folder [signoff_folder clean $header $netlist]
} -body {
    set output [medro::bench::simulate clean [list "vsupply a 0 {vdd}" "xload a 0 medro_load" {*}$control]]
    list [regexp -line {^load_ua = (\S+)$} $output -> current] $current \
        [expr {$output eq [read_file [file join $folder clean.log]]}]
} -cleanup clear_signoff -match near -result {{1 900.0 1} 1e-6}

test simulate-2 {the deck holds its title, the includes and the lines in order} -setup {
    set folder [signoff_folder order $header $netlist]
} -body {
    medro::bench::simulate order [list "vsupply a 0 {vdd}" "xload a 0 medro_load" {*}$control]
    set lines [split [string trim [read_file [file join $folder order.sp]]] \n]
    list [lrange $lines 0 5] [lrange $lines 6 7] [lindex $lines end]
} -cleanup clear_signoff -result [list [list {* MEDRO order} \
    ".include \"[file join $scratch order header.spice]\"" \
    ".include \"[file join $scratch order netlist.spice]\"" \
    ".include \"[file join $top spice medro_core.spice]\"" \
    ".include \"[file join $top spice medro_osc.spice]\"" .option\ klu] \
    {{vsupply a 0 {vdd}} {xload a 0 medro_load}} .end]

test simulate-2b {a deck of one cell leaves the parents out} -setup {
    set folder [signoff_folder alone $header $netlist]
} -body {
    medro::bench::simulate alone [list "vsupply a 0 {vdd}" "xload a 0 medro_load" {*}$control] 0
    set lines [split [string trim [read_file [file join $folder alone.sp]]] \n]
    lrange $lines 3 4
} -cleanup clear_signoff -result {{.option klu} {vsupply a 0 {vdd}}}

test simulate-3 {a file that ngspice writes by a relative name lands in SIGNOFF_DIR} -setup {
    set folder [signoff_folder relative $header $netlist]
} -body {
    medro::bench::simulate relative [list "vsupply a 0 {vdd}" "xload a 0 medro_load" \
        .control "set num_threads=1" "tran 1n 20n" "set wr_singlescale" "set wr_vecnames" \
        "wrdata probe.dat v(a)" .endc]
    list [file exists [file join $folder probe.dat]] \
        [file exists [file join $scratch root probe.dat]]
} -cleanup clear_signoff -result {1 0}

test simulate-4 {an unknown subcircuit fails} -setup {
    set folder [signoff_folder unknown $header $netlist]
} -body {
    medro::bench::simulate unknown [list "vsupply a 0 {vdd}" "xload a 0 medro_absent" {*}$control]
} -cleanup clear_signoff -returnCodes error \
    -match glob -result {bench: unknown: ngspice reported an error, see */unknown/unknown.log}

test simulate-5 {a missing vector fails although ngspice exits cleanly} -setup {
    set folder [signoff_folder vector $header $netlist]
} -body {
    medro::bench::simulate vector [list "vsupply a 0 {vdd}" "xload a 0 medro_load" \
        .control "set num_threads=1" "tran 1n 20n" "wrdata vector.dat v(a) v(absent)" .endc]
} -cleanup clear_signoff -returnCodes error \
    -match glob -result {bench: vector: ngspice reported an error, see */vector/vector.log}

test simulate-6 {a measure that finds no crossing fails} -setup {
    set folder [signoff_folder measure $header $netlist]
} -body {
    medro::bench::simulate measure [list "vsupply a 0 {vdd}" "xload a 0 medro_load" \
        .control "set num_threads=1" "tran 1n 20n" "meas tran late when v(a)=5" .endc]
} -cleanup clear_signoff -returnCodes error \
    -match glob -result {bench: measure: ngspice reported an error, see */measure/measure.log}

test simulate-7 {a misspelled control command fails} -setup {
    set folder [signoff_folder command $header $netlist]
} -body {
    medro::bench::simulate command [list "vsupply a 0 {vdd}" "xload a 0 medro_load" \
        .control "set num_threads=1" "tran 1n 20n" "wrdat command.dat v(a)" .endc]
} -cleanup clear_signoff -returnCodes error -match glob -result {bench: command: ngspice *}

test simulate-8 {a missing netlist file fails} -setup {
    set folder [signoff_folder absent $header $netlist]
    set ::env(SIGNOFF_NETLIST) [file join $folder absent.spice]
} -body {
    medro::bench::simulate absent [list "vsupply a 0 {vdd}" {*}$control]
} -cleanup clear_signoff -returnCodes error -match glob -result {bench: absent: ngspice *}

test simulate-9 {a run outside signoff fails before ngspice starts} -setup {
    clear_signoff
} -body {
    medro::bench::simulate outside {}
} -returnCodes error -result {bench: SIGNOFF_DIR is not set; run this bench through signoff}

# The corner's factory trim, searched once and read at its other points

# Point the settings at one point's folder under a bench folder, with the header's title,
# temperature and supply of that point
proc trim_point {bench point temp vdd {netlist "* cells\n"}} {
    set folder [file join $::scratch $bench $point]
    file mkdir $folder
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_CORNER) ss
    set ::env(SIGNOFF_HEADER) [write_file [file join $folder header.spice] \
        "* ss temp=$temp vdd=$vdd\n.option seed=1\n.temp $temp\n.param vdd=$vdd\n"]
    set ::env(SIGNOFF_NETLIST) [write_file [file join $folder cells.spice] $netlist]
}

# Count the searches, and answer each with a fixed trim, or fail when ::searchFails is set
proc stub_search {} {
    set ::searches 0
    rename ::medro::bench::trim_search ::savedTrimSearch
    proc ::medro::bench::trim_search {} {
        incr ::searches
        if {[info exists ::searchFails]} {
            error "bench: trim15: ngspice reported an error"
        }
        dict create code 6 error_pct -0.071 half_step_pct 0.454 residual_pct 0.454 \
            f_mhz 0.99929 vctrl_v 0.8961
    }
}

proc unstub_search {} {
    rename ::medro::bench::trim_search {}
    rename ::savedTrimSearch ::medro::bench::trim_search
    unset -nocomplain ::searchFails ::env(SIGNOFF_CORNER)
    clear_signoff
}

test factory-1 {the first point searches and the corner's other points read its record} -setup {
    stub_search
} -body {
    trim_point factory1 ss_temp_-40_vdd_1.4 -40 1.4
    set first [medro::bench::factory_trim]
    trim_point factory1 ss_temp_125_vdd_1.98 125 1.98
    set second [medro::bench::factory_trim]
    list $::searches [expr {$first eq $second}] [dict get $second code] \
        [llength [glob -directory [file join $::scratch factory1] -tails factory_ss_*.txt]]
} -cleanup unstub_search -result {1 1 6 1}

test factory-2 {another netlist is another key, and searches again} -setup {
    stub_search
} -body {
    trim_point factory2 ss_temp_-40_vdd_1.4 -40 1.4
    medro::bench::factory_trim
    trim_point factory2 ss_temp_27_vdd_1.4 27 1.4 "* other cells\n"
    medro::bench::factory_trim
    set ::searches
} -cleanup unstub_search -result 2

test factory-3 {a failed search fails the points that wait for it} -setup {
    stub_search
    set ::searchFails 1
} -body {
    trim_point factory3 ss_temp_-40_vdd_1.4 -40 1.4
    catch {medro::bench::factory_trim}
    trim_point factory3 ss_temp_125_vdd_1.4 125 1.4
    medro::bench::factory_trim
} -cleanup unstub_search -returnCodes error \
    -result {bench: the factory trim search failed: ss_temp_-40_vdd_1.4: bench: trim15: ngspice reported an error}

test factory-4 {a claim whose record never comes fails after the polls} -setup {
    stub_search
    set savedPolls $::medro::bench::factoryPolls
    set ::medro::bench::factoryPolls 2
} -body {
    trim_point factory4 ss_temp_-40_vdd_1.4 -40 1.4
    set key [medro::bench::factory_key]
    write_file [file join $::scratch factory4 factory_ss_$key.claim] "ss_temp_27_vdd_1.98\n"
    medro::bench::factory_trim
} -cleanup {
    set ::medro::bench::factoryPolls $savedPolls
    unstub_search
} -returnCodes error -result {bench: no factory trim from ss_temp_27_vdd_1.98 after 2 polls}

test factory-5 {the key leaves out the header's title, temperature and supply, and keeps its seed} -body {
    trim_point factory5 a -40 1.4
    set first [medro::bench::factory_key]
    trim_point factory5 b 125 1.98
    set second [medro::bench::factory_key]
    set ::env(SIGNOFF_HEADER) [write_file [file join $::scratch factory5 b header.spice] \
        "* ss temp=125 vdd=1.98\n.option seed=2\n.temp 125\n.param vdd=1.98\n"]
    list [expr {$first eq $second}] [expr {$first eq [medro::bench::factory_key]}]
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_CORNER)
    clear_signoff
} -result {1 0}

cd $start
file delete -force $scratch
cleanupTests
