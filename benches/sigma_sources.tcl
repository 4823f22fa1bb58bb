# Mismatch sources of the core

# The kit scales every device's mismatch draw by 1/sqrt(w l mult), and mult enters nothing
# else in the models used here. A huge mult therefore silences one device's mismatch without
# moving its value or the order of the draws, so each sample draws the same numbers for every
# source and only the chosen devices keep theirs.

# Chains of the resistor array by the two ports that they join
set chainPorts {
    rh {sky130_fd_pr__res_high_po_1p41 {vss vx}}
    rt {sky130_fd_pr__res_high_po_1p41 {vdd vref}}
    rd {sky130_fd_pr__res_high_po_1p41 {vref vss}}
    rg {sky130_fd_pr__res_generic_po {vdd vx}}
}

# Read a netlist into lines with continuations joined
proc read_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Kit device and its nodes on an instance line, or nothing
proc device {line} {
    if {![regexp -nocase {^x\S*\s+(.*?)\s(sky130_fd_pr__\S+)} $line -> nodes model]} {
        return {}
    }
    list $model [regexp -all -inline {\S+} $nodes]
}

# Line numbers of every source's instances in the joined netlist
proc classify {lines} {
    global chainPorts
    set members [dict create ota {} pair {} mirror {} cs {} rh {} rg {} rt {} rd {}]
    set reach [dict create]
    set kind [dict create]
    set cell {}
    set ports {}
    set resistors {}
    set index -1
    foreach line $lines {
        incr index
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell rest]} {
            set ports [lmap token [regexp -all -inline {\S+} $rest] {
                if {[string first = $token] >= 0} continue
                set token
            }]
            continue
        }
        set found [device $line]
        if {$found eq ""} {
            continue
        }
        lassign $found model nodes
        switch -- $cell {
            medro_ota {
                dict lappend members ota $index
                set gate [lindex $nodes 1]
                if {[string match *nfet* $model] && $gate in {inp inn}} {
                    dict lappend members pair $index
                } elseif {[string match *pfet* $model] && $gate eq "mirror"} {
                    dict lappend members mirror $index
                }
            }
            medro_sc {
                if {[string match *cap_mim* $model]} {
                    dict lappend members cs $index
                }
            }
            medro_rarray {
                if {[string match *res_* $model]} {
                    lappend resistors [list $index $model [lrange $nodes 0 1] $ports]
                }
            }
        }
    }

    # Join strips that share an inner net, then name each chain by its ports
    set parent [dict create]
    foreach resistor $resistors {
        dict set parent [lindex $resistor 0] [lindex $resistor 0]
    }
    set byNet [dict create]
    foreach resistor $resistors {
        lassign $resistor index model nodes ports
        foreach node $nodes {
            if {[lsearch -exact $ports $node] < 0} {
                dict lappend byNet $node $index
            }
        }
    }
    dict for {net indices} $byNet {
        set root [find_root $parent [lindex $indices 0]]
        foreach other [lrange $indices 1 end] {
            dict set parent [find_root $parent $other] $root
        }
    }
    set chains [dict create]
    foreach resistor $resistors {
        lassign $resistor index model nodes ports
        set root [find_root $parent $index]
        dict lappend chains $root $index
        foreach node $nodes {
            if {[lsearch -exact $ports $node] >= 0} {
                dict set reach $root $node 1
            }
        }
        dict set kind $root $model
    }
    dict for {root indices} $chains {
        set touched [lsort [dict keys [dict get $reach $root]]]
        dict for {source want} $chainPorts {
            lassign $want model pair
            if {[dict get $kind $root] eq $model && $touched eq [lsort $pair]} {
                dict lappend members $source {*}$indices
            }
        }
    }
    return $members
}

# Root of a strip's chain
proc find_root {parent index} {
    while {[dict get $parent $index] ne $index} {
        set index [dict get $parent $index]
    }
    return $index
}

# Write the netlist with the mismatch of every device outside a source silenced
proc write_source {lines members source path} {
    set silent 1e12
    set keep [dict create]
    if {$source ne "all"} {
        foreach index [dict get $members $source] {
            dict set keep $index 1
        }
    }
    set channel [open $path w]
    set index -1
    foreach line $lines {
        incr index
        if {[device $line] ne ""} {
            set line [regsub -all -nocase {\s+mult\s*=\s*\S+} $line ""]
            if {$source eq "all" || [dict exists $keep $index]} {
                append line " mult=1"
            } else {
                append line " mult=$silent"
            }
        }
        puts $channel $line
    }
    close $channel
}

# Sources named in a variable, or all of them
proc chosen_sources {variable known} {
    set sources $known
    if {[info exists ::env($variable)] && [string trim $::env($variable)] ne ""} {
        set sources [regexp -all -inline {\S+} $::env($variable)]
    }
    foreach source $sources {
        if {$source ni $known} {
            error "sigma: unknown source \"$source\", expected one of $known"
        }
    }
    return $sources
}

# Whether signoff switched mismatch on for this run
proc mismatched {} {
    set channel [open [medro::bench::setting HEADER] r]
    set text [read $channel]
    close $channel
    regexp {(?mi)^\.param\s+MC_MM_SWITCH\s*=\s*1\M} $text
}

# Classify a netlist and check the chains against the drawn strip counts
proc sources_of {lines} {
    set members [classify $lines]
    foreach {source count} {rh 13 rt 12 rd 28 rg 41} {
        set found [llength [dict get $members $source]]
        if {$found != $count} {
            error "sigma: $found strips found for $source, expected $count"
        }
    }
    return $members
}
