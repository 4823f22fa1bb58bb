# Main command tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testFolder [file dirname [file normalize [info script]]]
set top [file dirname $testFolder]
set command [file join $top tcl medro.tcl]
set cases [file join $testFolder cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] medro-run-[pid]]
file mkdir $scratch

# Run the command, returning its exit code and output
proc medro {args} {
    set code [catch {exec [info nameofexecutable] $::command {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status eq "CHILDSTATUS"} {
            set code [lindex [dict get $options -errorcode] 2]
        }
    }
    list $code $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return {}
    }
    return $value
}

proc deck_text {corner} {
    set channel [open [file join $::scratch $corner deck.sp] r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_bench {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

set bench [file join $cases rc_divider.sp]

# Refusals before anything runs

test refuse-1 {an unknown kit is refused} -body {
    set result [medro run --kit nokit --bench $bench --out [file join $scratch nokit]]
    list [lindex $result 0] [string match {*unknown kit "nokit"*} [lindex $result 1]] \
        [file exists [file join $scratch nokit]]
} -result {1 1 0}

test refuse-2 {an unknown corner is refused} -body {
    set result [medro run --corner nocorner --bench $bench --out [file join $scratch nocorner]]
    list [lindex $result 0] [string match {*unknown corner "nocorner"*} [lindex $result 1]] \
        [file exists [file join $scratch nocorner]]
} -result {1 1 0}

test refuse-3 {an unknown option is refused} -body {
    medro run --temp 27
} -match glob -result {1 {*unknown option "--temp"*}}

test refuse-4 {a missing bench is refused} -body {
    medro run --bench [file join $scratch absent.sp] --out [file join $scratch absent]
} -match glob -result {1 {*absent.sp: no such file*}}

test refuse-5 {a command other than run is refused} -body {
    lindex [medro simulate] 0
} -result 2

# Runs of the RC divider

test run-1 {typical run prints its figures} -body {
    lassign [medro run --corner tt --bench $bench --out [file join $scratch tt]] code output
    set ::typical [figure $output f_mhz]
    list $code [string is double -strict [figure $output f_mhz]] \
        [string is double -strict [figure $output idd_ua]]
} -result {0 1 1}

test run-2 {typical deck holds models, corner, cells and bench in order} -body {
    set text [deck_text tt]
    set order {}
    foreach pattern {*parameters_res_nom.spice *res_typical__cap_typical.spice {.temp 27} \
            {.param vdd=1.8} {xrtop *}} {
        lappend order [lsearch [split $text \n] $pattern]
    }
    list [expr {$order eq [lsort -integer $order] && -1 ni $order}] \
        [string match {*RC divider of kit devices*} $text] \
        [file exists [file join $scratch tt .spiceinit]]
} -result {1 0 1}

test run-3 {slow corner has high passives and a lower corner frequency} -body {
    lassign [medro run --corner ss --bench $bench --out [file join $scratch ss]] code output
    set text [deck_text ss]
    list $code [string match {*parameters_res_high.spice*} $text] \
        [string match {*res_high__cap_high.spice*} $text] \
        [string match "*\n.temp -40\n.param vdd=1.4\n*" $text] \
        [expr {[figure $output f_mhz] / $::typical < 0.9}]
} -result {0 1 1 1 1}

test run-4 {fast corner has low passives and a higher corner frequency} -body {
    lassign [medro run --corner ff --bench $bench --out [file join $scratch ff]] code output
    set text [deck_text ff]
    list $code [string match {*res_low__cap_low.spice*} $text] \
        [string match "*\n.temp 125\n.param vdd=1.98\n*" $text] \
        [expr {[figure $output f_mhz] / $::typical > 1.1}]
} -result {0 1 1 1}

test run-5 {a missing figure fails} -body {
    medro run --bench [write_bench partial.sp {* partial bench
vsup sup 0 {vdd}
rload sup 0 1k
.control
op
echo "f_mhz = 1.0"
.endc
.end}] --out [file join $scratch partial]
} -match glob -result {1 {*figure idd_ua missing*}}

test run-6 {an ngspice error fails} -body {
    medro run --bench [write_bench broken.sp {* broken bench
vsup sup 0 {vdd}
rload sup 0 1k
.control
op
meas tran late when v(sup)=5
echo "f_mhz = 1.0"
echo "idd_ua = 1.0"
.endc
.end}] --out [file join $scratch broken]
} -match glob -result {1 {*ngspice reported errors*}}

file delete -force $scratch
cleanupTests
