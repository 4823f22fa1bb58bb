# medro_trim around the model: lint, reset test and self-checking testbench

namespace eval ::medro::logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $::medro::logic::root scripts retune_table.tcl]

# Figures printed as "name = N" by a simulation; each must appear exactly once
proc ::medro::logic::counts {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (.*)$} $line -> name value] && $name in $names} {
            if {[dict exists $found $name]} {
                error "$name printed twice"
            }
            if {![string is integer -strict $value] || $value < 0} {
                error "unreadable count: $line"
            }
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no $name in the output"
        }
    }
    return $found
}

# Warnings and errors in Verilator's lint output
proc ::medro::logic::lint_findings {text} {
    set findings 0
    foreach line [split $text \n] {
        if {[regexp {^%(Warning|Error)} $line]} {
            incr findings
        }
    }
    return $findings
}

proc ::medro::logic::run {args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            error "[lindex $args 0] did not run: $output"
        }
        error "[lindex $args 0] failed:\n[string range $output end-2000 end]"
    }
    return $output
}

proc ::medro::logic::main {} {
    variable root
    foreach tool {iverilog vvp verilator} {
        if {[auto_execok $tool] eq {}} {
            error "$tool is not installed"
        }
    }
    set work [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build logic]}]
    file mkdir $work
    set rtl [file join $root rtl]
    set cases [file join $root tests cases]
    set failures 0

    # Lint the RTL
    puts "logic: linting rtl/medro_trim.sv"
    flush stdout
    set status [catch {exec verilator --lint-only -Wall -I$rtl [file join $rtl medro_trim.sv] 2>@1} lint]
    set findings [lint_findings $lint]
    if {$status && $findings == 0} {
        error "verilator failed with no finding: $lint"
    }
    if {$findings > 0} {
        puts $lint
    }
    puts "logic: $findings lint findings"
    incr failures $findings

    # Run the reset test
    puts "logic: reset test"
    flush stdout
    set image [file join $work reset.vvp]
    run iverilog -g2012 -I$rtl -o $image [file join $rtl medro_trim.sv] \
        [file join $cases medro_trim_reset_tb.sv]
    set output [run vvp -n $image]
    foreach line [lsearch -all -inline [split $output \n] {*: trim*}] {
        puts $line
    }
    set reset [counts $output {samples unknown_outputs reset_failures}]
    if {[dict get $reset samples] == 0} {
        error "the reset test sampled nothing"
    }
    incr failures [dict get $reset reset_failures]

    # Find each corner's factory code in the model at 27 C and 1.8 V
    set sweep [::medro::retune::compile $work]
    set image [file join $work trim.vvp]
    run iverilog -g2012 -I$rtl -o $image [file join $root model medro_model.sv] \
        [file join $rtl medro_trim.sv] [file join $cases medro_trim_tb.sv]
    set corners [::medro::retune::corners [file join $root signoff medro.limits.toml]]
    dict for {corner vdd} $corners {
        set points [lmap code [::medro::retune::range 0 63] {list $code 27.0 1.8}]
        set factory [::medro::retune::factory_code \
            [::medro::retune::simulate $sweep $work $corner $points]]

        # Run the testbench at the corner's factory code and supply
        puts "logic: testbench at $corner, factory code $factory (group [expr {$factory >> 4}]), $vdd V"
        flush stdout
        set output [run vvp -n $image +medro_params=[file join $root model params $corner.txt] \
            +factory=$factory +vdd=$vdd +retune=[file join $root model retune.txt]]
        set lines [split $output \n]
        set failed [lsearch -all -inline $lines {FAIL*}]
        foreach line [lrange $failed 0 19] {
            puts $line
        }
        if {[llength $failed] > 20} {
            puts "logic: [expr {[llength $failed] - 20}] more failures at $corner not printed"
        }
        if {[llength [lsearch -all $lines {sweep *}]] != 32} {
            error "the testbench at $corner did not finish its sweep"
        }
        set boundaries [lsearch -all -inline $lines {boundary *}]
        if {[llength $boundaries] != 3} {
            error "the testbench at $corner did not finish its group boundaries"
        }
        foreach line $boundaries {
            puts "logic: $line"
        }
        set result [counts $output failures]
        puts "logic: $corner, [dict get $result failures] failures"
        incr failures [dict get $result failures]
    }

    puts "failures = $failures"
    puts "unknown_outputs = [dict get $reset unknown_outputs]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::medro::logic::main} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
