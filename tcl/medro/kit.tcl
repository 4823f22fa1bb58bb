# Kits and corners

package require Tcl 8.6
package provide medro::kit 1.0

namespace eval ::medro::kit {
    namespace export corners corner root model_lines
    variable kits {sky130 sky130A}
}

# Only the [[corner]] tables are read, and only plain strings and numbers in them.
proc ::medro::kit::corners {path} {
    if {![file isfile $path]} {
        error "corners: $path: no such file"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # Collect the key and value lines of each corner table
    set tables {}
    set current {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {[string match {\[*} $text]} {
            if {$inside} {
                lappend tables $current
            }
            set inside [regexp {^\[\[\s*corner\s*\]\]\s*(#.*)?$} $text]
            set current [dict create line $number]
            continue
        }
        if {!$inside || $text eq "" || [string match #* $text]} {
            continue
        }
        if {[regexp {^([A-Za-z_][A-Za-z0-9_-]*)\s*=\s*"([^"\\]*)"\s*(#.*)?$} $text -> key value]
                || ([regexp {^([A-Za-z_][A-Za-z0-9_-]*)\s*=\s*([-+0-9.eE]+)\s*(#.*)?$} $text -> key value]
                    && [string is double -strict $value])} {
            if {[dict exists $current $key]} {
                error "corners: $path line $number: key $key given twice"
            }
            dict set current $key $value
        } else {
            error "corners: $path line $number: cannot read \"$text\" in a \[\[corner\]\] table"
        }
    }
    if {$inside} {
        lappend tables $current
    }

    # Check the keys and fill in typical passives
    set result [dict create]
    foreach table $tables {
        set where "$path line [dict get $table line]"
        foreach key {name process vdd temp} {
            if {![dict exists $table $key]} {
                error "corners: $where: \[\[corner\]\] table has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $table $key]]} {
                error "corners: $where: $key is not a number"
            }
        }
        foreach key {res cap} {
            if {![dict exists $table $key]} {
                dict set table $key typical
            }
            if {[dict get $table $key] ni {typical high low}} {
                error "corners: $where: $key must be typical, high or low"
            }
        }
        set name [dict get $table name]
        if {[dict exists $result $name]} {
            error "corners: $where: corner $name given twice"
        }
        dict set result $name [dict filter $table key process vdd temp res cap]
    }
    if {[dict size $result] == 0} {
        error "corners: $path: no \[\[corner\]\] table"
    }
    return $result
}

proc ::medro::kit::corner {path name} {
    set all [corners $path]
    if {![dict exists $all $name]} {
        error "unknown corner \"$name\" (corners in $path: [join [dict keys $all] {, }])"
    }
    dict get $all $name
}

proc ::medro::kit::root {kit} {
    variable kits
    if {![dict exists $kits $kit]} {
        error "unknown kit \"$kit\" (kits: [join [dict keys $kits] {, }])"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) [dict get $kits $kit]]
    if {![file isdirectory $path]} {
        error "kit $kit: $path is not a directory"
    }
    return $path
}

# The kit's process sections carry typical passives, so the corner's own resistor and
# capacitor files are swapped in here.
proc ::medro::kit::model_lines {kit process {res typical} {cap typical}} {
    set library [file join [root $kit] libs.tech combined sky130.lib.spice]
    set swaps [list \
        parameters_res_nom.spice [string map {typical nom} "parameters_res_$res.spice"] \
        parameters_cap_nom.spice [string map {typical nom} "parameters_cap_$cap.spice"] \
        res_typical__cap_typical "res_${res}__cap_$cap"]
    section $library $process $swaps
}

proc ::medro::kit::section {library name swaps} {
    if {![file isfile $library]} {
        error "model library $library: no such file"
    }
    set channel [open $library r]
    set lines [split [read $channel] \n]
    close $channel
    set folder [file dirname $library]

    # Copy the section, making paths whole and following nested .lib calls
    set inside 0
    set found 0
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$keyword eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $name} {
                set inside 1
                set found 1
            }
            continue
        }
        switch -- $keyword {
            .endl {
                set inside 0
            }
            .include - .inc {
                set file [string map $swaps [string trim [lindex $words 1] {"'}]]
                set file [file normalize [file join $folder $file]]
                if {![file isfile $file]} {
                    error "model library $library section $name: $file: no such file"
                }
                lappend result ".include $file"
            }
            .lib {
                set file [file normalize [file join $folder [string trim [lindex $words 1] {"'}]]]
                lappend result {*}[section $file [lindex $words 2] $swaps]
            }
            default {
                if {$keyword ne "" && ![string match {\**} $keyword]} {
                    lappend result [string trim $line]
                }
            }
        }
    }
    if {!$found} {
        error "model library $library: no section $name"
    }
    return $result
}
