# Trim at 27 C and 1.8 V, then frequency at the corner's point

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl medro]
package require medro::bench

# Read the retune table first, so that a missing or garbled one fails before any run
set table [medro::bench::retune_table [file join $medro::bench::root model retune.txt]]

# The corner is trimmed once at 27 C and 1.8 V, by whichever of its points comes first
set trim [medro::bench::factory_trim]
set code [dict get $trim code]
set temp [medro::bench::setting TEMP]
set vdd [medro::bench::setting VDD]

# Measure the factory code at the point, warm-started from the trim's lock
set from [list [dict get $trim vctrl_v] [dict get $trim f_mhz] $medro::bench::trimTemp $medro::bench::trimVdd]
set point [medro::bench::lock_run point $code $temp $vdd \
    [medro::bench::warm_vctrl [dict get $trim f_mhz] $temp $from $vdd]]
set error [expr {100.0 * ([dict get $point f_mhz] / $medro::bench::targetMhz - 1.0)}]

# Retune away from the trim temperature, where the table's correction applies
set retuned $code
set retuneError $error
if {$temp != $medro::bench::trimTemp} {
    set retuned [medro::bench::retune_code $table $code $temp]
    puts "  temperature code [medro::bench::temperature_code $temp], group\
        [medro::bench::retune_group $code]: code $code retuned to $retuned"
    if {$retuned != $code} {
        set zero [dict get [medro::bench::lock_point] zero]
        set frequency [expr {[dict get $point f_mhz] * ($zero + [medro::bench::position $code]) \
            / ($zero + [medro::bench::position $retuned])}]
        set from [list [dict get $point vctrl_v] [dict get $point f_mhz] $temp $vdd]
        set retune [medro::bench::lock_run retune $retuned $temp $vdd \
            [medro::bench::warm_vctrl $frequency $temp $from $vdd]]
        set retuneError [expr {100.0 * ([dict get $retune f_mhz] / $medro::bench::targetMhz - 1.0)}]
    }
}

medro::bench::report [dict create \
    err_pct $error \
    residual_pct [dict get $trim residual_pct] \
    code $code \
    retune_err_pct $retuneError \
    retune_code $retuned]
