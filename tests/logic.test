# Trim logic, retune generator and flow report tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testFolder [file dirname [file normalize [info script]]]
set top [file dirname $testFolder]
source [file join $top benches logic.tcl]
source [file join $top benches flow.tcl]
lappend auto_path [file join $top tcl medro]
package require medro::bench

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] medro-logic-[pid]]
file mkdir $scratch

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

# Settled points of a made-up model: base at code 0 and 27 C, 1% lower for each code, and a
# relative temperature slope per C
proc made_up {base slope temps vdd} {
    set text ""
    set count 0
    for {set code 0} {$code < 64} {incr code} {
        foreach temp $temps {
            set freq [expr {$base * pow(0.99, $code) * (1.0 + $slope * ($temp - 27.0))}]
            append text [format "point %d %.2f %.4f %.9e\n" $code $temp $vdd $freq]
            incr count
        }
    }
    append text "points = $count\n"
    list $text $count
}

# Temperature codes and clamps

test bins-1 {code n stands for -40 + 11 n C} -body {
    list [::medro::retune::bin_temp 0] [::medro::retune::bin_temp 6] [::medro::retune::bin_temp 15]
} -result {-40.0 26.0 125.0}

test bins-2 {the radio's code is the nearest bin, held to 0 to 15} -body {
    lmap temp {-60 -40 -35 -34 27 125 140} {::medro::retune::temp_code $temp}
} -result {0 0 0 1 6 15 15}

test bins-3 {codes are held to 0 to 63} -body {
    lmap code {-5 0 40 63 70} {::medro::retune::clamp $code}
} -result {0 0 40 63 63}

# Errors and the worst of them

test error-1 {error from 1.00 MHz in percent} -body {
    format %.4f [::medro::retune::error_pct 1.0125e6]
} -result 1.2500

test error-2 {a frequency that is not a number fails} -body {
    ::medro::retune::error_pct 1.0e6x
} -returnCodes error -result {not a frequency: 1.0e6x}

test error-3 {a frequency of zero fails} -body {
    ::medro::retune::error_pct 0
} -returnCodes error -result {not a frequency: 0}

test worst-1 {the worst error keeps its sign, larger negative first} -body {
    ::medro::retune::worst {-1.5 0.2 1.1}
} -result -1.5

test worst-2 {the worst error keeps its sign, larger positive last} -body {
    ::medro::retune::worst {-1.1 0.2 1.5}
} -result 1.5

test worst-3 {no errors fail} -body {
    ::medro::retune::worst {}
} -returnCodes error -result {no errors to compare}

test worst-4 {a garbled error fails} -body {
    ::medro::retune::worst {0.1 abc}
} -returnCodes error -result {not a number: abc}

test ranked-1 {a smaller worst error wins, in either order} -body {
    list [::medro::retune::better {0.5 0.4} {0.6 0.1}] [::medro::retune::better {0.6 0.1} {0.5 0.4}]
} -result {1 0}

test ranked-2 {on a tie, the smaller next error wins, in either order} -body {
    list [::medro::retune::better {1.8 0.2} {1.8 0.3}] [::medro::retune::better {1.8 0.3} {1.8 0.2}] \
        [::medro::retune::better {1.8 0.3} {1.8 0.3}]
} -result {1 0 0}

# Corners from the limits file

test corners-1 {corners and supplies are read from [[corner]] tables only} -body {
    ::medro::retune::corners [write_file [file join $scratch limits.toml] {kind = "models"
[[corner]]
name = "tt"
vdd = 1.8
[[corner]]
name = "ss"
vdd = 1.4
temp = -40
[[spec]]
name = "osc_typ"
vdd = 3.3
}]
} -result {tt 1.8 ss 1.4}

test corners-2 {a corner without a supply fails} -body {
    ::medro::retune::corners [write_file [file join $scratch limits.toml] {[[corner]]
name = "tt"
temp = 27
}]
} -returnCodes error -match glob -result {*corner tt has no supply}

test corners-3 {a garbled supply fails} -body {
    ::medro::retune::corners [write_file [file join $scratch limits.toml] {[[corner]]
name = "nokit"
vdd = 1,8
}]
} -returnCodes error -match glob -result {*corner nokit has a supply that is not a number: 1,8}

test corners-4 {a missing limits file fails} -body {
    ::medro::retune::corners [file join $scratch absent.toml]
} -returnCodes error -match glob -result {*absent.toml*}

# The sweep's output

test points-1 {settled points are read by code, temperature and supply} -body {
    set points [::medro::retune::parse_points "point 5 27.00 1.8000 1.0e6\npoint 6 -40.00 1.4000 9.9e5\npoints = 2\n" 2]
    list [::medro::retune::lookup $points 5 27 1.8] [::medro::retune::lookup $points 6 -40.0 1.40]
} -result {1.0e6 9.9e5}

test points-2 {fewer points than asked for fail} -body {
    ::medro::retune::parse_points "point 5 27.00 1.8000 1.0e6\npoints = 1\n" 2
} -returnCodes error -result {the sweep reported 1 points and printed 1, not 2}

test points-3 {a sweep that stops before its count fails} -body {
    ::medro::retune::parse_points "point 5 27.00 1.8000 1.0e6\n" 1
} -returnCodes error -result {the sweep reported -1 points and printed 1, not 1}

test points-4 {a garbled point fails} -body {
    ::medro::retune::parse_points "point 5 27.00 1.8000 nan\npoints = 1\n" 1
} -returnCodes error -result {unreadable point: point 5 27.00 1.8000 nan}

test points-5 {a point that was not settled fails} -body {
    set points [::medro::retune::parse_points "point 5 27.00 1.8000 1.0e6\npoints = 1\n" 1]
    ::medro::retune::lookup $points 5 125 1.8
} -returnCodes error -result {no settled frequency at code 5, 125 C, 1.8 V}

# Factory code and corrections

test factory-1 {the factory code is the one nearest 1.00 MHz at 27 C and 1.8 V} -body {
    lassign [made_up 1.25e6 0.0 {27.0} 1.8] text count
    ::medro::retune::factory_code [::medro::retune::parse_points $text $count]
} -result 22

test pick-1 {a corner 2% slow in a bin gets the correction that brings it nearest} -body {
    lassign [made_up 1.25e6 -0.0004 {27.0 77.0} 1.8] text count
    set points [::medro::retune::parse_points $text $count]
    lassign [::medro::retune::pick [list [list $points 22 1.8]] 77.0] correction error
    list $correction [format %.2f $error]
} -result {-2 0.19}

test pick-2 {two corners drifting apart share the correction that splits the worst error} -body {
    lassign [made_up 1.25e6 -0.0004 {27.0 77.0} 1.8] text count
    set slow [::medro::retune::parse_points $text $count]
    lassign [made_up 1.25e6 0.0 {27.0 77.0} 1.8] text count
    set flat [::medro::retune::parse_points $text $count]
    set forward [lindex [::medro::retune::pick [list [list $slow 22 1.8] [list $flat 22 1.8]] 77.0] 0]
    set backward [lindex [::medro::retune::pick [list [list $flat 22 1.8] [list $slow 22 1.8]] 77.0] 0]
    list $forward $backward
} -result {-1 -1}

test pick-3 {a fast corner pinned at code 63 leaves the choice to the others} -body {
    lassign [made_up 1.91746e6 0.0 {27.0} 1.8] text count
    set pinned [::medro::retune::parse_points $text $count]
    lassign [made_up 1.25e6 0.0 {27.0} 1.8] text count
    set other [::medro::retune::parse_points $text $count]
    lindex [::medro::retune::pick [list [list $pinned 63 1.8] [list $other 20 1.8]] 27.0] 0
} -result 2

test literal-1 {corrections are written as signed six-bit literals} -body {
    lmap value {-32 -1 0 31} {::medro::retune::literal $value}
} -result {-6'sd32 -6'sd1 6'sd0 6'sd31}

test literal-2 {a correction outside six signed bits fails} -body {
    ::medro::retune::literal 32
} -returnCodes error -result {correction 32 does not fit six signed bits}

# Groups of the factory code

test group-1 {the group is the factory code's top two bits} -body {
    lmap code {0 15 16 31 32 47 48 63} {::medro::retune::group $code}
} -result {0 0 1 1 2 2 3 3}

test group-2 {each group is picked over the corners whose factory codes it holds} -body {
    ::medro::retune::group_corners {tt 20 ss 3 ff 40 sf 55}
} -result {ss tt ff sf}

test group-3 {an empty group takes the nearest occupied groups below and above it together} -body {
    ::medro::retune::group_corners {tt 27 ss 7 ff 61}
} -result {ss tt {tt ff} ff}

test group-4 {empty groups at either end take the one nearest occupied group} -body {
    ::medro::retune::group_corners {tt 40 ff 41}
} -result {{tt ff} {tt ff} {tt ff} {tt ff}}

test group-5 {corners sharing a group are picked together, and an empty group between skips to the next} -body {
    ::medro::retune::group_corners {tt 2 ss 9 ff 60}
} -result {{tt ss} {tt ss ff} {tt ss ff} ff}

test group-6 {a factory code outside 0 to 63 fails} -body {
    ::medro::retune::group_corners {tt 64}
} -returnCodes error -result {factory code 64 of tt is out of 0 to 63}

test group-7 {a code's correction is its own group's entry at the nearest bin} -body {
    set table [lrepeat 64 0]
    foreach index {6 22 38 54} value {-1 0 1 2} {
        lset table $index $value
    }
    lmap code {15 16 31 32 47 48} {::medro::retune::correction $table $code 27}
} -result {-1 0 0 1 1 2}

test names-1 {corners are named as prose} -body {
    list [::medro::retune::names tt] [::medro::retune::names {tt ff}] [::medro::retune::names {tt ss ff}]
} -result {tt {tt and ff} {tt, ss and ff}}

# Generated files

# A table of 64 entries whose value tells its group and bin: 10 g + n, less 32
proc sample_table {} {
    lmap index [::medro::retune::range 0 63] {expr {10 * ($index / 16) + $index % 16 - 32}}
}

test include-1 {the include lists group 3, bin 15 first and says it is generated} -body {
    set path [file join $scratch table.svh]
    ::medro::retune::write_include $path [sample_table] {tt 28 ss 3 ff 61} {ss tt {tt ff} ff}
    set text [read_file $path]
    list [string match "*generated by scripts/retune_table.tcl*" $text] \
        [regexp {MEDRO_RETUNE_CORRECTIONS \{6'sd13, 6'sd12, } $text] [regexp -- {-6'sd31, -6'sd32\}} $text] \
        [string match "*tt 28, ss 3, ff 61*" $text] \
        [string match "*group 2 over tt and ff (it holds no corner's code)*" $text] \
        [regexp -all {6'sd\d+} $text]
} -result {1 1 1 1 1 64}

test include-2 {a table that is not 64 entries long fails} -body {
    ::medro::retune::write_include [file join $scratch table.svh] [lrepeat 16 0] {tt 28} {tt tt tt tt}
} -returnCodes error -result {the table holds 16 entries, not 64}

test list-1 {model/retune.txt holds one line "group temp_code temp_c correction" per entry} -body {
    set path [file join $scratch retune.txt]
    ::medro::retune::write_list $path [sample_table]
    set lines [split [string trim [read_file $path]] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 15] [lindex $lines 16] [lindex $lines 63]
} -result {64 {0 0 -40 -32} {0 15 125 -17} {1 0 -40 -22} {3 15 125 13}}

test list-2 {the list reads back through the bench's reader entry by entry} -body {
    set path [file join $scratch retune.txt]
    ::medro::retune::write_list $path [sample_table]
    set table [medro::bench::retune_table $path]
    set read {}
    dict for {group codes} $table {
        lappend read {*}[dict values $codes]
    }
    expr {$read eq [sample_table]}
} -result 1

test report-1 {the report gives the table by temperature code and group and says how groups are filled} -body {
    set path [file join $scratch retune.md]
    set summary {tt {1.8 {-1.5 0.4}} ss {1.8 {-2.0 0.5}} ff {1.8 {-1.6 0.4}}}
    ::medro::retune::write_report $path $summary {tt 27 ss 7 ff 61} {tt 0.1 ss 0.2 ff 0.3} \
        [sample_table] {ss tt {tt ff} ff} 2026-12-25
    set text [read_file $path]
    list [regexp {(?n)^\| 0 \| -40 \| -32 \| -22 \| -12 \| -2 \|$} $text] \
        [regexp {(?n)^\| 15 \| 125 \| -17 \| -7 \| \+3 \| \+13 \|$} $text] \
        [regexp {(?n)^\| ff \| 61 \| 3 \| 1\.80 \| -1\.60 \| \+0\.40 \|$} $text] \
        [string match "*Group 2 holds no corner's factory code, so it is picked over tt and ff,*" \
            [regsub -all {\s+} $text { }]] \
        [regexp {Group 2, codes 32 to 47 \(tt and ff\)} $text]
} -result {1 1 1 1 1}

# Simulation output of the logic bench

test counts-1 {counts are read by name} -body {
    ::medro::logic::counts "FAIL something\nfailures = 3\nunknown_outputs = 0\n" {failures unknown_outputs}
} -result {failures 3 unknown_outputs 0}

test counts-2 {a missing count fails} -body {
    ::medro::logic::counts "samples = 9\n" {samples unknown_outputs}
} -returnCodes error -result {no unknown_outputs in the output}

test counts-3 {a count printed twice fails} -body {
    ::medro::logic::counts "failures = 0\nfailures = 2\n" failures
} -returnCodes error -result {failures printed twice}

test counts-4 {a garbled count fails} -body {
    ::medro::logic::counts "failures = x\n" failures
} -returnCodes error -result {unreadable count: failures = x}

test lint-1 {lint warnings and errors are counted} -body {
    ::medro::logic::lint_findings "%Warning-WIDTH: a.sv:3: width\n  text\n%Error: a.sv:4: oops\n- V e r i l a t i o n\n"
} -result 2

test run-1 {a tool that is missing fails} -body {
    ::medro::logic::run nokit-simulator -V
} -returnCodes error -match glob -result {nokit-simulator did not run*}

# Flow reports

set timing "corner slow lib\nsetup\nworst slack max 55.9607\nhold\nworst slack min 1.7277\nStartpoint: x\n"

test slack-1 {setup and hold slacks are read from a timing log} -body {
    ::medro::flow::slacks $timing
} -result {setup 55.9607 hold 1.7277}

test slack-2 {a log without its hold slack fails} -body {
    ::medro::flow::slacks "setup\nworst slack max 55.9607\n"
} -returnCodes error -result {no hold slack in the timing log}

test slack-3 {a garbled slack fails} -body {
    ::medro::flow::slacks "setup\nworst slack max INF\nhold\nworst slack min 1.0\n"
} -returnCodes error -result {no setup slack in the timing log}

test slack-4 {a log holding an error fails} -body {
    ::medro::flow::slacks "$timing\[ERROR STA-0562\] bad\n"
} -returnCodes error -result {the timing log holds an error}

test slack-5 {the worst slack is the smaller corner's, in either order} -body {
    list [::medro::flow::worst_slack {slow {setup 55.9 hold 1.7} fast {setup 58.5 hold 0.5}} hold] \
        [::medro::flow::worst_slack {fast {setup 58.5 hold 0.5} slow {setup 55.9 hold 1.7}} setup]
} -result {0.5 55.9}

test slack-6 {a missing report fails} -body {
    ::medro::flow::read_text [file join $scratch slack_slow.log]
} -returnCodes error -match glob -result {missing report: *slack_slow.log}

test route-1 {routing violations add the route errors and the antenna nets} -body {
    ::medro::flow::route_violations {{"detailedroute__route__drc_errors__iter:0": 7, "detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1}}
} -result 3

test route-2 {route metrics without the error count fail} -body {
    ::medro::flow::route_violations {{"detailedroute__route__drc_errors__iter:1": 0, "detailedroute__antenna__violating__nets": 0}}
} -returnCodes error -result {no detailedroute__route__drc_errors in the route metrics}

file delete -force $scratch
cleanupTests
