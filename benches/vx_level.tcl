# Level of vx by mismatch source

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl medro]
package require medro::bench
source [file join [file dirname [file normalize [info script]]] sigma_sources.tcl]

# Locked, the loop holds vx at vref plus the OTA's offset, so both errors move the frequency
# alike. They are read here from the operating point of the bias, the array and the OTA as a
# unity-gain buffer on vref, one source at a time.
set sources [chosen_sources MEDRO_LEVEL_SOURCES {ota pair mirror rt rd all}]
set lines [read_lines [medro::bench::setting NETLIST]]
set members [sources_of $lines]
if {![mismatched]} {
    set sources {all}
}

set folder [medro::bench::setting DIR]
set temp $medro::bench::trimTemp
set vdd $medro::bench::trimVdd
set figures [dict create]
foreach source $sources {
    set path [file join $folder cells_$source.spice]
    write_source $lines $members $source $path
    set env(SIGNOFF_NETLIST) $path

    # Buffer on vref, supply through 10 ohm
    set deck [list ".temp $temp" ".param vdd=$vdd" "vsupply supply_source 0 $vdd" \
        "rsupply supply_source vdd 10" \
        "xbias vdd 0 rb_top rb_bot vbn vbp medro_bias" \
        "xarray vdd 0 rb_top rb_bot rc_a rc_b vref vx medro_rarray" \
        "xota vdd 0 vref out out rc_a rc_b vbn medro_ota" \
        .control "set num_threads=1" op \
        "let offset_uv = (v(out) - v(vref)) * 1e6" "let vref_mv = v(vref) * 1e3" \
        {echo "level offset $&offset_uv vref $&vref_mv"} .endc]
    set output [medro::bench::simulate level_$source $deck 0]
    if {![regexp {level offset (\S+) vref (\S+)} $output -> offset vref] \
        || ![string is double -strict $offset] || ![string is double -strict $vref]} {
        error "vx_level: $source: no operating point, see [file join $folder level_$source.log]"
    }
    puts "  $source: offset [format %.1f $offset] uV, vref [format %.4f $vref] mV"
    dict set figures offset_${source}_uv $offset
    dict set figures vref_${source}_mv $vref
}
if {![mismatched]} {
    foreach source {ota pair mirror rt rd} {
        dict set figures offset_${source}_uv [dict get $figures offset_all_uv]
        dict set figures vref_${source}_mv [dict get $figures vref_all_mv]
    }
}
medro::bench::report $figures
