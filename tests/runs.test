# Parallel run helper tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl medro]
package require medro::runs

test figure-known "a figure is read from the bench's first line" -body {
    medro::runs::figure "midcode tt_low: f_mhz=1.3289, vctrl_v=0.8712\nrow osc_typ" f_mhz
} -result 1.3289

test figure-last "the last figure of the line is read" -body {
    medro::runs::figure "midcode tt_low: f_mhz=1.3289, vctrl_v=0.8712" vctrl_v
} -result 0.8712

test figure-prefix "a name that only ends another name is not taken for it" -body {
    medro::runs::figure "range ss: f_code0_mhz=1.2, headroom_pct=3.5" code0_mhz
} -returnCodes error -match glob -result "runs: no figure code0_mhz*"

test figure-missing "a missing figure fails" -body {
    medro::runs::figure "midcode tt_low: vctrl_v=0.8712" f_mhz
} -returnCodes error -match glob -result "runs: no figure f_mhz*"

test figure-garbled "a figure that is not a number fails" -body {
    medro::runs::figure "midcode tt_low: f_mhz=nan0x, vctrl_v=0.8712" f_mhz
} -returnCodes error -match glob -result "runs: no figure f_mhz*"

test figure-later-line "only the first line is read" -body {
    medro::runs::figure "midcode tt_low: vctrl_v=0.8712\nother: f_mhz=1.0" f_mhz
} -returnCodes error -match glob -result "runs: no figure f_mhz*"

cleanupTests
