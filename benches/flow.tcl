# Place and route medro_trim and report its violations and worst slacks

namespace eval ::medro::flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# True for a plain finite number, which Tcl's own test takes nan and inf to be
proc ::medro::flow::finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

proc ::medro::flow::read_text {path} {
    if {![file readable $path]} {
        error "missing report: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Worst setup and hold slack, ns, from one corner's timing log
proc ::medro::flow::slacks {text} {
    set found [dict create]
    foreach check {setup hold} key {max min} {
        set pattern "(?n)^$check\\n\\s*worst slack $key (\\S+)\$"
        if {![regexp $pattern $text -> value] || ![finite $value]} {
            error "no $check slack in the timing log"
        }
        dict set found $check $value
    }
    if {[regexp {(?n)^\[ERROR} $text]} {
        error "the timing log holds an error"
    }
    return $found
}

# Detailed routing's violations and antenna nets, from the route step's metrics
proc ::medro::flow::route_violations {text} {
    set total 0
    foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
        if {![regexp "\"$key\":\\s*(-?\\d+)\[,\\s\}\]" $text -> value]} {
            error "no $key in the route metrics"
        }
        incr total $value
    }
    return $total
}

# The smaller of the two corners' slacks
proc ::medro::flow::worst_slack {corners check} {
    set worst {}
    dict for {corner found} $corners {
        set value [dict get $found $check]
        if {$worst eq {} || $value < $worst} {
            set worst $value
        }
    }
    if {$worst eq {}} {
        error "no corner timed"
    }
    return $worst
}

proc ::medro::flow::main {} {
    variable root
    foreach tool {openroad yosys make} {
        if {[auto_execok $tool] eq {}} {
            error "$tool is not installed"
        }
    }
    cd $root

    # Run the stock flow and time the routed design
    puts "flow: running flow/run.sh"
    flush stdout
    if {[catch {exec bash [file join $root flow run.sh] >@stdout 2>@1} message]} {
        error "the flow failed: $message"
    }

    # Read the route metrics and both corners' slacks
    set work [file join $root build flow]
    set metrics [read_text [file join $work logs sky130hd medro_trim base 5_2_route.json]]
    set violations [route_violations $metrics]
    set corners [dict create]
    foreach corner {slow fast} {
        dict set corners $corner [slacks [read_text [file join $work slack_$corner.log]]]
        puts "flow: $corner corner, setup [dict get $corners $corner setup] ns,\
            hold [dict get $corners $corner hold] ns"
    }
    puts "route_violations = $violations"
    puts "setup_slack_ns = [worst_slack $corners setup]"
    puts "hold_slack_ns = [worst_slack $corners hold]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::medro::flow::main} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
