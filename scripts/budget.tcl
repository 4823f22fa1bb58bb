# Error budget from the model's block parameters

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl medro]
package require medro::model

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build budget]
file mkdir $work
set command [medro::model::build [file join $work icarus] icarus]

# Points of the freq row, against the trim point
set points {-40 1.4 -40 1.98 27 1.4 27 1.98 125 1.4 125 1.98}

# Worst drift from 27 C and 1.8 V at the factory code, with some parameters replaced
proc worst_drift {command text edits code} {
    global work points
    foreach {name value} $edits {
        # Replace the parameter in every temperature's set
        if {![regsub -all -line "^$name\\s+\\S+" $text "$name $value" text]} {
            error "budget: no parameter $name"
        }
    }
    set path [file join $work params.txt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set trimmed [dict get [medro::model::settle $command $path $code 27 1.8] freq_hz]
    set worst 0.0
    foreach {temp vdd} $points {
        set drift [expr {100.0 * ([dict get [medro::model::settle $command $path $code $temp $vdd] freq_hz] / $trimmed - 1.0)}]
        if {abs($drift) > abs($worst)} {
            set worst $drift
        }
    }
    return $worst
}

# Take each block out of the model in turn
puts "| Corner | Factory code | All (%) | Resistor pair alone (%) | Block drift (%) | OTA offset (%) | Dump response (%) | Comparator delay (%) |"
puts "|---|---|---|---|---|---|---|---|"
foreach corner {tt ss ff} {
    set channel [open [file join $root model params $corner.txt]]
    set text [read $channel]
    close $channel
    set path [file join $root model params $corner.txt]

    # Factory code nearest 1.00 MHz at the trim point, settled in the model
    set best {}
    for {set code 0} {$code < 64} {incr code} {
        set error [expr {abs([dict get [medro::model::settle $command $path $code 27 1.8] freq_hz] / 1e6 - 1.0)}]
        if {$best eq "" || $error < [lindex $best 1]} {
            set best [list $code $error]
        }
    }
    set code [lindex $best 0]
    puts stderr "budget: $corner at code $code"

    # Hold every block and C_S at its 27 C values
    set nominal [medro::model::read_params $path]
    set held [medro::model::write_params [file join $work held.txt] [dict get $nominal parameters] \
        [dict get $nominal capacitances] [list "Blocks of $corner held at 27 C"]]
    set channel [open $held]
    set heldText [read $channel]
    close $channel

    set all [worst_drift $command $text {} $code]
    set blocks [expr {$all - [worst_drift $command $heldText {} $code]}]
    set pair [worst_drift $command $heldText {vos 0 kick_gain 0 tail_gain 0} $code]
    set offset [expr {$all - [worst_drift $command $text {vos 0} $code]}]
    set dump [expr {$all - [worst_drift $command $text {kick_gain 0 tail_gain 0} $code]}]
    set delay [expr {$all - [worst_drift $command $text {core_delay 0} $code]}]
    puts [format "| %s | %d | %.2f | %.2f | %+.2f | %+.2f | %+.2f | %+.2f |" $corner $code $all $pair $blocks $offset $dump $delay]
}
