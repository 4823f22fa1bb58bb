#!/usr/bin/env tclsh
# Crossings run

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
lappend auto_path [file join $root tcl medro]
package require medro::runs

set config benches/crossings.toml
set jobs [expr {[info exists env(CROSSINGS_JOBS)] ? $env(CROSSINGS_JOBS) : 2}]

# Each block's shortest bench at the crossings, and the trim at the crossing dies
set crossings {slow_cold fast_hot_low slow_rc_low fast_rc_high}
set dies {trim_ss_low trim_ff_high trim_tt_low trim_tt_high}
set plan [list {bias restart ota_pm rpair cs relax osc} $crossings {range trim} $dies]

# The trim runs at the dies' own trim point alone, 27 C and 1.8 V
set options {trim {--at temp=27 --at vdd=1.8}}
if {[info exists env(CROSSINGS_ONLY)]} {
    set plan [lrange $plan {*}[expr {$env(CROSSINGS_ONLY) eq "dies" ? {2 3} : {0 1}}]]
}
set pairs {}
foreach {benches corners} $plan {
    foreach bench $benches {
        foreach corner $corners {
            lappend pairs [list $bench $corner [expr {[dict exists $options $bench] && $corner in $dies \
                ? [dict get $options $bench] : {}}]]
        }
    }
}
set results [medro::runs::sims $config $pairs [file join build crossings] $jobs]

set lines [list "# Crossings" "" \
    "Each block's shortest bench at the crossings of the specification's ranges that the locked corners leave out, and the range and trim benches at the dies whose passives lie against their transistors, from \`make crossings\` (signoff sim on benches/crossings.toml, the drawn core extracted and the other cells schematic, nominal sample), run on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]. The first line of each entry is what the bench printed, and the rows below it are signoff's table for that run. A run that failed is kept with its message. The rows that the specification gives at typical only (osc_typ and idd) are judged at each crossing too, because a corner named on the command line replaces each row's own corners, so their status there says nothing." "" \
    "| Corner | Process | Supply | Temperature | Passives |" "|---|---|---|---|---|" \
    "| slow_cold | ss | 1.4 V | -40 C | typical |" \
    "| fast_hot_low | ff | 1.4 V | 125 C | low |" \
    "| slow_rc_low | ss | 1.4 V | -40 C | low |" \
    "| fast_rc_high | ff | 1.98 V | 125 C | high |" \
    "| trim_ss_low | ss | 1.8 V | 27 C | low |" \
    "| trim_ff_high | ff | 1.8 V | 27 C | high |" \
    "| trim_tt_low | tt | 1.8 V | 27 C | low |" \
    "| trim_tt_high | tt | 1.8 V | 27 C | high |" ""]
set failures 0
set bench {}
foreach pair $pairs {
    if {[lindex $pair 0] ne $bench} {
        set bench [lindex $pair 0]
        lappend lines "## $bench" ""
    }
    set corner [lindex $pair 1]
    set status [dict get $results $pair status]
    set rows [dict get $results $pair rows]
    incr failures [expr {$status != 0}]
    set output [split [dict get $results $pair output] \n]
    set first [lindex $output [lsearch -regexp $output "^$bench $corner"]]
    if {$first eq ""} {
        set first [lindex $output 0]
    }
    lappend lines "$corner[expr {$status ? " (failed)" : ""}]: `$first`" ""
    if {[llength $rows]} {
        lappend lines "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |" \
            "|---|---|---|---|---|---|---|---|" {*}$rows ""
    }
}

set channel [open [file join $root doc crossings.md] w]
puts $channel [join $lines \n]
close $channel
puts "crossings: wrote doc/crossings.md, $failures runs failed"
