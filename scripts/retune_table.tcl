# Temperature retune table from the model

namespace eval ::medro::retune {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable target 1.0e6
}

# Take the bins and groups from the trim bench's own reader, so that the table is written
# with the mapping that the transistor check reads it with
lappend auto_path [file join $::medro::retune::root tcl medro]
package require medro::bench

# True for a plain finite number, which Tcl's own test takes nan and inf to be
proc ::medro::retune::finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# Temperature that a code of the radio stands for
proc ::medro::retune::bin_temp {code} {
    expr {-40.0 + 11.0 * $code}
}

# Code that the radio sends at a temperature: the nearest bin
proc ::medro::retune::temp_code {temp} {
    medro::bench::temperature_code $temp
}

proc ::medro::retune::clamp {code} {
    expr {$code < 0 ? 0 : $code > 63 ? 63 : $code}
}

# Error from 1.00 MHz, percent
proc ::medro::retune::error_pct {freq} {
    variable target
    if {![finite $freq] || $freq <= 0} {
        error "not a frequency: $freq"
    }
    expr {100.0 * ($freq / $target - 1.0)}
}

# The error of largest size in a list, with its sign
proc ::medro::retune::worst {errors} {
    if {[llength $errors] == 0} {
        error "no errors to compare"
    }
    set worst [lindex $errors 0]
    foreach value $errors {
        if {![finite $value]} {
            error "not a number: $value"
        }
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# Corners and their supplies from the limits file's [[corner]] tables
proc ::medro::retune::corners {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set corners [dict create]
    set name {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set name {}
            set inside [expr {$line eq {[[corner]]}}]
        } elseif {[info exists inside] && $inside && [regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            dict set corners $name {}
        } elseif {$name ne {} && [regexp {^vdd\s*=\s*(\S+)} $line -> vdd]} {
            if {![finite $vdd]} {
                error "$path: corner $name has a supply that is not a number: $vdd"
            }
            dict set corners $name $vdd
        }
    }
    if {[dict size $corners] == 0} {
        error "$path: no corners"
    }
    dict for {name vdd} $corners {
        if {$vdd eq {}} {
            error "$path: corner $name has no supply"
        }
    }
    return $corners
}

# Settled frequencies from the sweep's output, keyed by "code temp vdd"
proc ::medro::retune::parse_points {text count} {
    set points [dict create]
    set reported -1
    foreach line [split $text \n] {
        if {[string match "point *" $line]} {
            if {![regexp {^point (\d+) (\S+) (\S+) (\S+)$} $line -> code temp vdd freq]
                    || ![finite $temp] || ![finite $vdd] || ![finite $freq] || $freq <= 0} {
                error "unreadable point: $line"
            }
            dict set points [list $code [format %.2f $temp] [format %.4f $vdd]] $freq
        } elseif {[regexp {^points = (\d+)$} $line -> reported]} {
        }
    }
    if {$reported != $count || [dict size $points] != $count} {
        error "the sweep reported $reported points and printed [dict size $points], not $count"
    }
    return $points
}

proc ::medro::retune::lookup {points code temp vdd} {
    set key [list $code [format %.2f $temp] [format %.4f $vdd]]
    if {![dict exists $points $key]} {
        error "no settled frequency at code $code, $temp C, $vdd V"
    }
    dict get $points $key
}

# Compile the sweep testbench around the model once
proc ::medro::retune::compile {work} {
    variable root
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq {}} {
            error "$tool is not installed"
        }
    }
    file mkdir $work
    set image [file join $work sweep.vvp]
    exec iverilog -g2012 -o $image [file join $root model medro_model.sv] \
        [file join $root tests cases medro_retune_sweep_tb.sv] 2>@1
    return $image
}

# Settle the model at each point, a list of {code temp vdd}
proc ::medro::retune::simulate {image work corner points} {
    variable root
    set params [file join $root model params $corner.txt]
    if {![file readable $params]} {
        error "no model parameters for corner $corner: $params"
    }
    set path [file join $work points_$corner.txt]
    set channel [open $path w]
    foreach point $points {
        puts $channel [join $point " "]
    }
    close $channel
    puts "retune: settling the model at [llength $points] points, corner $corner"
    flush stdout
    if {[catch {exec vvp -n $image +points=$path +medro_params=$params 2>@1} output]} {
        error "the sweep at $corner failed: [string range $output end-400 end]"
    }
    parse_points $output [llength [lsort -unique $points]]
}

# Factory code: the one nearest 1.00 MHz at 27 C and 1.8 V
proc ::medro::retune::factory_code {points} {
    set best {}
    for {set code 0} {$code < 64} {incr code} {
        set error [expr {abs([error_pct [lookup $points $code 27 1.8]])}]
        if {$best eq {} || $error < $bestError} {
            set best $code
            set bestError $error
        }
    }
    return $best
}

# Sizes of errors, largest first
proc ::medro::retune::ranked {errors} {
    lsort -real -decreasing [lmap value $errors {expr {abs($value)}}]
}

# True if one ranked list beats another: a smaller worst error, then a smaller next one
proc ::medro::retune::better {ranked rival} {
    foreach value $ranked other $rival {
        if {$value < $other} {
            return 1
        } elseif {$value > $other} {
            return 0
        }
    }
    return 0
}

# Correction that minimises the worst error over the conditions of one bin. Each condition
# is {points factory vdd}. A corner pinned at a clamp can make the worst error the same for
# many corrections, so a tie goes to the smaller next error, then to the smaller correction.
proc ::medro::retune::pick {conditions temp} {
    set best {}
    foreach correction [lsort -integer -command {apply {{a b} {
            expr {abs($a) == abs($b) ? $a - $b : abs($a) - abs($b)}}}} [range -32 31]] {
        set errors {}
        foreach condition $conditions {
            lassign $condition points factory vdd
            set code [clamp [expr {$factory + $correction}]]
            lappend errors [error_pct [lookup $points $code $temp $vdd]]
        }
        set order [ranked $errors]
        if {$best eq {} || [better $order $bestOrder]} {
            set best $correction
            set bestOrder $order
        }
    }
    list $best [lindex $bestOrder 0]
}

proc ::medro::retune::range {first last} {
    set values {}
    for {set value $first} {$value <= $last} {incr value} {
        lappend values $value
    }
    return $values
}

# Group of a factory code: its top two bits
proc ::medro::retune::group {code} {
    medro::bench::retune_group $code
}

# Corners whose rows each of the four groups is picked over, from the factory codes by
# corner. A group that holds no corner takes the nearest occupied group below it and the
# nearest above it together, so a die that trims into it lies between corners that were seen.
proc ::medro::retune::group_corners {factories} {
    set members [lrepeat 4 {}]
    dict for {corner code} $factories {
        if {$code < 0 || $code > 63} {
            error "factory code $code of $corner is out of 0 to 63"
        }
        set index [group $code]
        lset members $index [concat [lindex $members $index] [list $corner]]
    }
    if {[join $members {}] eq {}} {
        error "no factory codes to group"
    }
    set groups {}
    for {set index 0} {$index < 4} {incr index} {
        set own [lindex $members $index]
        if {[llength $own] == 0} {
            for {set below [expr {$index - 1}]} {$below >= 0} {incr below -1} {
                if {[llength [lindex $members $below]] > 0} {
                    set own [lindex $members $below]
                    break
                }
            }
            for {set above [expr {$index + 1}]} {$above < 4} {incr above} {
                if {[llength [lindex $members $above]] > 0} {
                    set own [concat $own [lindex $members $above]]
                    break
                }
            }
        }
        lappend groups $own
    }
    return $groups
}

# Correction of a factory code at a temperature, from the table of 64 entries (16 g + n)
proc ::medro::retune::correction {table code temp} {
    lindex $table [expr {16 * [group $code] + [temp_code $temp]}]
}

# Signed six-bit literal for the include
proc ::medro::retune::literal {value} {
    if {$value < -32 || $value > 31} {
        error "correction $value does not fit six signed bits"
    }
    expr {$value < 0 ? "-6'sd[expr {-$value}]" : "6'sd$value"}
}

# Names of corners as prose: "tt", "tt and ff", "tt, ss and ff"
proc ::medro::retune::names {corners} {
    if {[llength $corners] < 2} {
        return [join $corners]
    }
    return "[join [lrange $corners 0 end-1] {, }] and [lindex $corners end]"
}

proc ::medro::retune::write_include {path table factories groups} {
    if {[llength $table] != 64} {
        error "the table holds [llength $table] entries, not 64"
    }
    set entries {}
    for {set index 63} {$index >= 0} {incr index -1} {
        lappend entries [literal [lindex $table $index]]
    }
    set occupied [lmap {corner code} $factories {group $code}]
    set picked {}
    for {set index 0} {$index < 4} {incr index} {
        set item "group $index over [names [lindex $groups $index]]"
        if {$index ni $occupied} {
            append item " (it holds no corner's code)"
        }
        lappend picked $item
    }
    set lines {}
    for {set first 0} {$first < 64} {incr first 8} {
        lappend lines [join [lrange $entries $first [expr {$first + 7}]] {, }]
    }
    set channel [open $path w]
    puts $channel "// Retune table, generated by scripts/retune_table.tcl (make retune) from the model's"
    puts $channel "// frequency against temperature; do not edit. Factory codes: [join [lmap {corner code} $factories {string cat $corner " " $code}] {, }]."
    puts $channel "// Group g holds factory codes 16g to 16g+15. The rows were picked over these corners:"
    puts $channel "// [join [lrange $picked 0 1] {, }],"
    puts $channel "// [join [lrange $picked 2 end] {, }]."
    puts $channel "// Entry (g, n), for group g and bin n at [bin_temp 0] + 11 n C, sits in bits 6(16g+n)+5 to"
    puts $channel "// 6(16g+n), so the list starts at group 3, bin 15."
    puts $channel "`define MEDRO_RETUNE_CORRECTIONS \{[join $lines ", \\\n    "]\}"
    close $channel
}

proc ::medro::retune::write_list {path table} {
    if {[llength $table] != 64} {
        error "the table holds [llength $table] entries, not 64"
    }
    set channel [open $path w]
    for {set index 0} {$index < 64} {incr index} {
        set code [expr {$index % 16}]
        puts $channel [format "%d %d %.0f %d" [expr {$index / 16}] $code [bin_temp $code] \
            [lindex $table $index]]
    }
    close $channel
}

proc ::medro::retune::main {} {
    variable root
    set work [file join $root build retune]
    set image [compile $work]
    set corners [corners [file join $root signoff medro.limits.toml]]
    set temps [lmap code [range 0 15] {bin_temp $code}]
    set records [lmap step [range 0 33] {expr {-40.0 + 5.0 * $step}}]
    set supplies {1.4 1.8 1.98}

    # Settle every code at the trim point, the bins and the record's temperatures
    set sweeps [dict create]
    dict for {corner vdd} $corners {
        set points {}
        for {set code 0} {$code < 64} {incr code} {
            lappend points [list $code 27.0 1.8]
            foreach supply [lsort -unique [list $vdd 1.8]] {
                foreach temp $temps {
                    lappend points [list $code $temp $supply]
                }
            }
        }
        dict set sweeps $corner [simulate $image $work $corner [lsort -unique $points]]
    }

    # Find each corner's factory code and group
    set factories {}
    set trimmed {}
    dict for {corner vdd} $corners {
        set factory [factory_code [dict get $sweeps $corner]]
        dict set factories $corner $factory
        dict set trimmed $corner [error_pct [lookup [dict get $sweeps $corner] $factory 27 1.8]]
        puts "retune: factory code $factory at $corner, group [group $factory]"
    }
    set groups [group_corners $factories]

    # Pick each group's corrections over its corners, each at its own supply and at 1.8 V
    set table {}
    for {set index 0} {$index < 4} {incr index} {
        puts "retune: group $index over [names [lindex $groups $index]]"
        foreach temp $temps {
            set conditions {}
            foreach corner [lindex $groups $index] {
                foreach supply [lsort -unique [list [dict get $corners $corner] 1.8]] {
                    lappend conditions [list [dict get $sweeps $corner] [dict get $factories $corner] $supply]
                }
            }
            lassign [pick $conditions $temp] correction error
            lappend table $correction
            puts [format "retune: group %d, %6.1f C correction %3d, worst error %.3f%%" \
                $index $temp $correction $error]
        }
    }
    write_include [file join $root rtl medro_retune_table.svh] $table $factories $groups
    write_list [file join $root model retune.txt] $table

    # Record the frequency with and without the retune in 5 C steps at three supplies
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set summary {}
    file mkdir [file join $root doc records]
    dict for {corner vdd} $corners {
        set factory [dict get $factories $corner]
        set points {}
        foreach supply $supplies {
            foreach temp $records {
                set retuned [clamp [expr {$factory + [correction $table $factory $temp]}]]
                lappend points [list $factory $temp $supply] [list $retuned $temp $supply]
            }
        }
        set settled [simulate $image $work $corner [lsort -unique $points]]
        set channel [open [file join $root doc records retune_$corner.csv] w]
        puts $channel "temp_c,vdd,f_without_hz,f_with_hz"
        foreach supply $supplies {
            set without {}
            set with {}
            foreach temp $records {
                set retuned [clamp [expr {$factory + [correction $table $factory $temp]}]]
                set plain [lookup $settled $factory $temp $supply]
                set tuned [lookup $settled $retuned $temp $supply]
                lappend without [error_pct $plain]
                lappend with [error_pct $tuned]
                puts $channel [format "%.0f,%.2f,%.1f,%.1f" $temp $supply $plain $tuned]
            }
            dict set summary $corner $supply [list [worst $without] [worst $with]]
        }
        close $channel
    }
    write_report [file join $root doc retune.md] $summary $factories $trimmed $table $groups $date
}

# Fill a paragraph to lines of at most 92 characters
proc ::medro::retune::wrap {text} {
    set lines {}
    set line {}
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne {} && [string length "$line $word"] > 92} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend lines $line
    join $lines \n
}

# The block that each cell's sources in xschem/ and spice/ describe, for the report
namespace eval ::medro::retune {
    variable blocks {
        medro_bias "the bias" medro_ota "the OTA" medro_rarray "the resistor array"
        medro_sc "the trim DAC" medro_relax "the relaxation core"
        medro_nonovl "the non-overlap generator" medro_buf "the output buffer"
        medro_core "the core" medro_osc "the oscillator"
    }
}

# Commit of the model's parameter files, or empty where git cannot tell
proc ::medro::retune::params_commit {} {
    variable root
    if {[catch {exec git -C $root log -1 --format=%h -- model/params} commit]} {
        return {}
    }
    return $commit
}

# Blocks whose sources differ between a commit and the working tree
proc ::medro::retune::changed_blocks {commit} {
    variable root
    variable blocks
    set files [exec git -C $root diff --name-only $commit -- xschem spice]
    set cells [lsort -unique [lmap file [split $files \n] {
        expr {$file eq {} ? [continue] : [file rootname [file tail $file]]}}]]
    lmap cell $cells {expr {[dict exists $blocks $cell] ? [dict get $blocks $cell] : $cell}}
}

# The report's first sentence where the design's sources have changed since the parameter
# files' commit: the figures are then the model's of the earlier design
proc ::medro::retune::scope {commit} {
    if {$commit eq {}} {
        return {}
    }
    set changed [changed_blocks $commit]
    if {[llength $changed] == 0} {
        return {}
    }
    return "The figures of this page are the model's for the design before [names $changed]\
        changed, and they do not describe the current design."
}

# Where the model's parameters came from, for the report, with the parameter files' commit
proc ::medro::retune::provenance {corners commit} {
    variable root
    set provisional {}
    foreach corner $corners {
        set channel [open [file join $root model params $corner.txt] r]
        set first [gets $channel]
        close $channel
        if {[string match -nocase "*provisional*" $first]} {
            lappend provisional $corner
        }
    }
    set text ""
    if {$commit ne {}} {
        set text "The parameter files are those of commit $commit. "
    }
    if {[llength $provisional] > 0} {
        append text "The files of [join $provisional {, }] say that they are provisional\
            estimates, so these figures will move when measured parameters replace them."
    }
    return $text
}

proc ::medro::retune::write_report {path summary factories trimmed table groups date} {
    set rows {}
    set worstWith {}
    dict for {corner supplies} $summary {
        dict for {supply pair} $supplies {
            lassign $pair without with
            lappend worstWith $with
            set factory [dict get $factories $corner]
            lappend rows [format "| %s | %d | %d | %.2f | %+.2f | %+.2f |" $corner $factory \
                [group $factory] $supply $without $with]
        }
    }
    set entries [join [lmap code [range 0 15] {
        set cells [lmap index {0 1 2 3} {format %+d [lindex $table [expr {16 * $index + $code}]]}]
        format "| %d | %.0f | %s |" $code [bin_temp $code] [join $cells { | }]}] \n]
    set heads [join [lmap index {0 1 2 3} {
        format "Group %d, codes %d to %d (%s)" $index [expr {16 * $index}] [expr {16 * $index + 15}] \
            [names [lindex $groups $index]]}] { | }]

    # Say how each group was filled
    set occupied [lsort -unique [lmap {corner code} $factories {group $code}]]
    set pairs {}
    set empty {}
    for {set index 0} {$index < 4} {incr index} {
        if {$index in $occupied} {
            set own [dict keys [dict filter $factories script {corner code} {
                expr {[group $code] == $index}}]]
            lappend pairs [expr {$pairs eq {} ? "Group $index is picked over [names $own]"
                : "group $index over [names $own]"}]
            continue
        }
        set sides {}
        if {[lindex $occupied 0] < $index} {
            lappend sides below
        }
        if {[lindex $occupied end] > $index} {
            lappend sides above
        }
        set where [expr {[llength $sides] == 2 ? "groups below and above it"
            : "group [lindex $sides 0] it"}]
        lappend empty "Group $index holds no corner's factory code, so it is picked over\
            [names [lindex $groups $index]], the corners of the nearest occupied $where."
    }
    set filled [join [concat [list "[names $pairs], the corners whose factory codes they hold."] \
        $empty] " "]
    set verdict [expr {abs([worst $worstWith]) <= 1.0
        ? "In the model, with the retune, every corner holds within 1% at all three supplies."
        : "In the model, with the retune, the worst error is [format %+.2f [worst $worstWith]]%,\
            over the 1% aim."}]

    # A finding on transistors, not on the model: with the table of 2026-12-25 the slow
    # corner's factory code lies in group 0, whose entry for -29 C is 0, and near -30 C the
    # retuned frequency is more than 1% low. A new table needs it checked again on
    # transistors.
    set cold [expr {[dict exists $factories ss] && [group [dict get $factories ss]] == 0
        && [correction $table [dict get $factories ss] [bin_temp 1]] == 0
        ? "On transistors, at the slow corner near -30 C, where group 0's entry is 0, the\
            retuned frequency is more than 1% low." : ""}]
    set limits {}
    dict for {corner code} $factories {
        if {$code == 0 || $code == 63} {
            lappend limits [format "The factory code of %s is %d, at the end of the trim range,\
                where it runs %+.2f%% from 1.00 MHz at 27 C and 1.8 V. No correction moves it\
                further that way, so it can set the worst error of many corrections at once.\
                The generator then breaks the tie with the next worst error, and then with the\
                smaller correction." $corner $code [dict get $trimmed $corner]]
        }
    }
    set limits [join $limits " "]
    set commit [params_commit]

    set channel [open $path w]
    puts $channel "# Temperature retune

[wrap "The radio sends medro_trim a temperature code (code n stands for -40 + 11 n C), and the
trim register adds a signed correction to the factory code from a table of 64 entries. The
table is indexed by the factory code's group (its top two bits, so group g holds codes 16g to
16g + 15) and by the temperature code, because the factory code tells the process corners
apart and they drift differently with temperature. The table is generated by
`scripts/retune_table.tcl` (run `make retune`) from the real-number model. For each group
and bin it picks the one correction that minimises the worst error from 1.00 MHz over the
corners whose factory code (the code nearest 1.00 MHz at 27 C and 1.8 V) lies in the group,
each at the bin's temperature, at the corner's own supply and at 1.8 V. The generator also
writes `model/retune.txt`, which lists the same table for the transistor check."]

## Results

[wrap "[scope $commit] $verdict $cold The figures below come from the model, run by `make retune`
on $date, in 5 C steps from -40 to 125 C at 1.4, 1.8 and 1.98 V, with the code that the
radio sends at each temperature taken as the nearest bin, so they include the temperatures
between the bins. Each corner is retuned with the row of its own factory code's group.
[provenance [dict keys $factories] $commit] The records for plotting are in
`doc/records/retune_CORNER.csv`."]

| Corner | Factory code | Group | Supply (V) | Worst error without retune (%) | Worst error with retune (%) |
|---|---|---|---|---|---|
[join $rows \n]
[expr {$limits eq {} ? {} : "\n[wrap $limits]\n"}]
## Table

[wrap "The corrections are in trim codes. $filled"]

| Temperature code | Temperature (C) | $heads |
|---|---|---|---|---|---|
$entries

This page and its records are generated. Edit the generator, not the page."
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::medro::retune::main} message]} {
        puts stderr "retune: $message"
        exit 1
    }
}
