# Parallel signoff sim runs

package require Tcl 8.6
package provide medro::runs 1.0

namespace eval ::medro::runs {
    variable running 0
    variable results [dict create]
}

# Run signoff sim for each {bench corner} pair of a configuration, a few at a time, each into a
# folder of its own under out. A third element of a pair adds options (--at temp=27).
# Returns, for each pair, its exit status, what it printed and the rows of signoff's table.
proc ::medro::runs::sims {config pairs out {jobs 2}} {
    variable running
    variable results
    set running 0
    set results [dict create]
    file mkdir $out
    foreach pair $pairs {
        while {$running >= $jobs} {
            vwait ::medro::runs::running
        }
        incr running
        start $config $pair $out
    }
    while {$running > 0} {
        vwait ::medro::runs::running
    }
    return $results
}

# Start one run in the background
proc ::medro::runs::start {config pair out} {
    variable results
    lassign $pair bench corner options
    set folder [file join $out $bench-$corner]
    set channel [open |[list signoff sim $config $bench --corner $corner --samples 0 -j 1 \
        {*}$options --out $folder 2>@1] r]
    fconfigure $channel -blocking 0
    dict set results $pair [dict create status {} output {} rows {} folder $folder]
    fileevent $channel readable [list ::medro::runs::collect $channel $pair]
    puts "runs: $bench at $corner started"
    flush stdout
}

# Keep what a run prints, and at its end its status and table
proc ::medro::runs::collect {channel pair} {
    variable running
    variable results
    dict set results $pair output "[dict get $results $pair output][read $channel]"
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    set folder [dict get $results $pair folder]
    set channel [open [file join $folder output.txt] w]
    puts $channel [dict get $results $pair output]
    close $channel
    set rows {}
    set table [file join $folder spec table.md]
    if {[file exists $table]} {
        set channel [open $table r]
        set rows [lrange [split [string trim [read $channel]] \n] 2 end]
        close $channel
    }
    dict set results $pair status $status
    dict set results $pair rows $rows
    puts "runs: [join [lrange $pair 0 1] { at }] [expr {$status ? "failed" : "done"}]"
    flush stdout
    incr running -1
}

# A figure from the first line of what a bench printed ("bench corner: name=value, ...")
proc ::medro::runs::figure {output name} {
    set first [lindex [split $output \n] 0]
    if {![regexp "(?:^|\[ ,:\])[regsub -all {\W} $name {\\&}]=(\[^,\\s\]+)" $first -> value] \
        || ![string is double -strict $value]} {
        error "runs: no figure $name in \"$first\""
    }
    return $value
}
