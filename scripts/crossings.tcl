#!/usr/bin/env tclsh
# Crossings run

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config benches/crossings.toml
set benches {bias restart ota_pm rpair cs relax osc}
set corners {slow_cold fast_hot_low slow_rc_low fast_rc_high}
set out [file join $root build crossings]
file mkdir $out

# Run one bench at one crossing and keep what signoff printed
proc run {bench corner} {
    global config out
    puts "crossings: $bench at $corner"
    flush stdout
    set status [catch {exec signoff sim $config $bench --corner $corner --samples 0 2>@1} output]
    set channel [open [file join $out $bench-$corner.txt] w]
    puts $channel $output
    close $channel
    set table [file join build signoff medro-crossings.sim.$bench spec table.md]
    set rows {}
    if {[file exists $table]} {
        set channel [open $table r]
        set rows [lrange [split [string trim [read $channel]] \n] 2 end]
        close $channel
    }
    list $status [lindex [split $output \n] 0] $rows
}

set lines [list "# Crossings" "" \
    "Each block's shortest bench at the crossings of the specification's ranges that the locked corners leave out, from \`make crossings\` (signoff sim on benches/crossings.toml, the drawn core extracted and the other cells schematic), run on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]. The first line of each entry is what the bench printed, and the rows below it are signoff's table for that run. A run that failed is kept with its message. The rows that the specification gives at typical only (osc_typ and idd) are judged at each crossing too, because a corner named on the command line replaces each row's own corners, so their status there says nothing." "" \
    "| Corner | Process | Supply | Temperature | Passives |" "|---|---|---|---|---|" \
    "| slow_cold | ss | 1.4 V | -40 C | typical |" \
    "| fast_hot_low | ff | 1.4 V | 125 C | low |" \
    "| slow_rc_low | ss | 1.4 V | -40 C | low |" \
    "| fast_rc_high | ff | 1.98 V | 125 C | high |" ""]
set failures 0
foreach bench $benches {
    lappend lines "## $bench" ""
    foreach corner $corners {
        lassign [run $bench $corner] status first rows
        if {$status} {
            incr failures
        }
        lappend lines "$corner[expr {$status ? " (failed)" : ""}]: `$first`" ""
        if {[llength $rows]} {
            lappend lines "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |" \
                "|---|---|---|---|---|---|---|---|" {*}$rows ""
        }
    }
}

set channel [open [file join $root doc crossings.md] w]
puts $channel [join $lines \n]
close $channel
puts "crossings: wrote doc/crossings.md, $failures runs failed"
