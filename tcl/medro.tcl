# MEDRO main command

package require Tcl 8.6
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here medro]
package require medro::kit

namespace eval ::medro {
    variable top [file dirname $here]
    variable usage "usage: tclsh tcl/medro.tcl run ?--corner tt? ?--kit sky130? ?--bench PATH? ?--out DIR?"
    variable required {f_mhz idd_ua}
}

proc ::medro::options {arguments} {
    variable top
    variable usage
    set options [dict create corner tt kit sky130 \
        bench [file join $top benches osc.sp] out {}]
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] has no value\n$usage"
    }
    foreach {option value} $arguments {
        if {![regexp {^--(corner|kit|bench|out)$} $option -> key]} {
            error "unknown option \"$option\"\n$usage"
        }
        dict set options $key $value
    }
    if {[dict get $options out] eq ""} {
        dict set options out [file join $top build run [dict get $options corner]]
    }
    return $options
}

proc ::medro::write_deck {path corner settings kit bench} {
    variable top

    # Gather the models, the cells and the bench
    set lines [list "* medro run at corner $corner"]
    lappend lines {*}[medro::kit::model_lines $kit [dict get $settings process] \
        [dict get $settings res] [dict get $settings cap]]
    # Use the solver options of signoff/medro.toml, so both runs integrate alike
    lappend lines ".option method=gear reltol=1e-4"
    lappend lines ".temp [dict get $settings temp]" ".param vdd=[dict get $settings vdd]"
    foreach file [lsort [glob -nocomplain -directory [file join $top build netlist] *.spice]] {
        lappend lines ".include [file normalize $file]"
    }

    # Take the bench without its title, its own includes made absolute
    set channel [open $bench r]
    set benchLines [lrange [split [read $channel] \n] 1 end]
    close $channel
    foreach line $benchLines {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]
                && [file pathtype $name] eq "relative"} {
            set line ".include [file normalize [file join [file dirname $bench] $name]]"
        }
        lappend lines $line
    }

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Read the figures, taking the last line for a name printed twice
proc ::medro::figures {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc ::medro::errors {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|\merror:|failed!|simulation\(s\) aborted|timestep too small} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc ::medro::run {arguments} {
    variable top
    variable required
    set options [options $arguments]
    dict with options {}

    # Refuse unknown names before anything runs
    medro::kit::root $kit
    set settings [medro::kit::corner [file join $top signoff medro.limits.toml] $corner]
    if {![file isfile $bench]} {
        error "bench $bench: no such file"
    }
    set bench [file normalize $bench]
    set out [file normalize $out]
    dict with settings {
        puts "medro run: corner $corner ($process, $vdd V, $temp C, res $res, cap $cap), kit $kit"
    }
    puts "medro run: bench $bench"

    # Write the deck and the ngspice settings
    file mkdir $out
    set deck [file join $out deck.sp]
    write_deck $deck $corner $settings $kit $bench
    set channel [open [file join $out .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    puts "medro run: wrote $deck"

    # Run ngspice in the run folder
    puts "medro run: running ngspice"
    set log [file join $out run.log]
    set ::env(SPICE_USERINIT_DIR) $out
    set start [pwd]
    cd $out
    set failed [catch {exec -ignorestderr -- ngspice -b $deck 2>@1} output]
    cd $start
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$failed} {
        error "ngspice failed at corner $corner, see $log: [lindex [split $output \n] end]"
    }
    set problems [errors $output]
    if {[llength $problems] > 0} {
        error "ngspice reported errors at corner $corner, see $log:\n[join $problems \n]"
    }

    # Measure the waveforms with the bench's own script, where it has one
    set post [file rootname $bench]_post.tcl
    if {[file isfile $post]} {
        puts "medro run: measuring with [file tail $post]"
        append output \n [exec -- [info nameofexecutable] $post $out [dict get $settings vdd] 2>@1]
    }

    # Print the figures
    set figures [figures $output]
    foreach name $required {
        if {![dict exists $figures $name]} {
            error "figure $name missing from the ngspice output at corner $corner, see $log"
        }
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
    puts "medro run: corner $corner done"
}

proc ::medro::main {arguments} {
    variable usage
    if {[lindex $arguments 0] ne "run"} {
        puts stderr $usage
        exit 2
    }
    if {[catch {run [lrange $arguments 1 end]} message]} {
        puts stderr "medro: $message"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::medro::main $argv
}
