# Kit and corner tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testFolder [file dirname [file normalize [info script]]]
set top [file dirname $testFolder]
lappend auto_path [file join $top tcl medro]
package require medro::kit

set limits [file join $top signoff medro.limits.toml]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] medro-kit-[pid]]
file mkdir $scratch

proc write_limits {text} {
    set path [file join $::scratch limits.toml]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# Corners from the limits file

test corners-1 {the three corners of the specification} -body {
    medro::kit::corners $limits
} -result {tt {process tt vdd 1.8 temp 27 res typical cap typical} ss {process ss vdd 1.4 temp -40 res high cap high} ff {process ff vdd 1.98 temp 125 res low cap low}}

test corners-2 {an unknown corner is refused} -body {
    medro::kit::corner $limits nocorner
} -returnCodes error -match glob -result {unknown corner "nocorner" (corners in *: tt, ss, ff)}

test corners-3 {other tables are skipped} -body {
    medro::kit::corners [write_limits {
kind = "models"
[[corner]]
name = "hot"  # comment
process = "ff"
vdd = 1.8
temp = 125
[[spec]]
name = "osc"
corners = ["tt", "ss"]
at = {temp = [-40, 27]}
}]
} -result {hot {process ff vdd 1.8 temp 125 res typical cap typical}}

test corners-4 {an unreadable corner line fails} -body {
    medro::kit::corners [write_limits {
[[corner]]
name = "tt"
process = "tt"
vdd = [1.8, 1.9]
temp = 27
}]
} -returnCodes error -match glob -result {*limits.toml line 5: cannot read "vdd = \[1.8, 1.9\]" in a \[\[corner\]\] table}

test corners-5 {a corner without a temperature fails} -body {
    medro::kit::corners [write_limits {
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
}]
} -returnCodes error -match glob -result {*limits.toml line 2: \[\[corner\]\] table has no temp}

test corners-6 {an unknown resistor corner fails} -body {
    medro::kit::corners [write_limits {
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
res = "nominal"
}]
} -returnCodes error -match glob -result {*res must be typical, high or low}

test corners-7 {a file without corners fails} -body {
    medro::kit::corners [write_limits {kind = "models"}]
} -returnCodes error -match glob -result {*limits.toml: no \[\[corner\]\] table}

test corners-8 {a missing limits file fails} -body {
    medro::kit::corners [file join $scratch absent.toml]
} -returnCodes error -match glob -result {*absent.toml: no such file}

# Kit and model lines

test kit-1 {an unknown kit is refused} -body {
    medro::kit::root nokit
} -returnCodes error -result {unknown kit "nokit" (kits: sky130)}

test kit-2 {typical models keep typical passives} -body {
    set lines [medro::kit::model_lines sky130 tt]
    list [llength [lsearch -all $lines {.include /*}]] \
        [llength [lsearch -all $lines *parameters_fet_tt.spice]] \
        [llength [lsearch -all $lines *parameters_res_nom.spice]] \
        [llength [lsearch -all $lines *parameters_cap_nom.spice]] \
        [llength [lsearch -all $lines */res_typical__cap_typical.spice]]
} -result {13 1 1 1 1}

test kit-3 {slow corner swaps in high passives} -body {
    set lines [medro::kit::model_lines sky130 ss high high]
    list [llength [lsearch -all $lines *parameters_fet_ss.spice]] \
        [llength [lsearch -all $lines *parameters_res_high.spice]] \
        [llength [lsearch -all $lines *parameters_cap_high.spice]] \
        [llength [lsearch -all $lines */res_high__cap_high.spice]] \
        [llength [lsearch -all $lines */res_high__cap_high__lin.spice]] \
        [llength [lsearch -all $lines *_nom.spice]] [llength [lsearch -all $lines *typical*]]
} -result {1 1 1 1 1 0 0}

test kit-4 {fast corner swaps in low passives} -body {
    set lines [medro::kit::model_lines sky130 ff low low]
    list [llength [lsearch -all $lines *parameters_fet_ff.spice]] \
        [llength [lsearch -all $lines *parameters_res_low.spice]] \
        [llength [lsearch -all $lines */res_low__cap_low.spice]] \
        [llength [lsearch -all $lines *typical*]]
} -result {1 1 1 0}

test kit-5 {every include names an existing file} -body {
    set missing {}
    foreach line [medro::kit::model_lines sky130 ss high high] {
        if {[regexp {^\.include (.*)$} $line -> path] && ![file isfile $path]} {
            lappend missing $path
        }
    }
    set missing
} -result {}

test kit-6 {a pairing the kit lacks fails} -body {
    medro::kit::model_lines sky130 tt typical high
} -returnCodes error -match glob -result {*res_typical__cap_high.spice: no such file}

test kit-7 {an unknown process section fails} -body {
    medro::kit::model_lines sky130 xx
} -returnCodes error -match glob -result {*sky130.lib.spice: no section xx}

test kit-8 {nested library calls are followed} -body {
    set library [file join $scratch nested.lib.spice]
    file mkdir [file join $scratch inner]
    close [open [file join $scratch inner parameters_res_low.spice] w]
    set channel [open $library w]
    puts $channel "* nested
.lib outer
.param outer=1
.lib 'nested.lib.spice' inner
.endl outer
.lib inner
.include inner/parameters_res_nom.spice
.endl inner"
    close $channel
    medro::kit::section $library outer {parameters_res_nom.spice parameters_res_low.spice}
} -result [list .param\ outer=1 ".include [file join $scratch inner parameters_res_low.spice]"]

file delete -force $scratch
cleanupTests
