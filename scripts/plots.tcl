# Datasheet plots

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl medro]
package require medro::measure

set root [file normalize [file join [file dirname [info script]] ..]]
set width 640
set height 360
set margin {left 70 right 20 top 36 bottom 50}
set colours {tt #1f4e9c ss #b03a2e ff #2e7d32}

# Round a span to ticks of 1, 2 or 5 times a power of ten
proc ticks {low high {count 6}} {
    set raw [expr {($high - $low) / double($count)}]
    set power [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 5 10} {
        set step [expr {$factor * $power}]
        if {$step >= $raw} {
            break
        }
    }
    set values {}
    for {set value [expr {ceil($low / $step) * $step}]} {$value <= $high + 1e-9 * $step} \
            {set value [expr {$value + $step}]} {
        lappend values [expr {abs($value) < 1e-9 * $step ? 0.0 : $value}]
    }
    return $values
}

# Label a power of ten with its SI prefix
proc engineering {value} {
    foreach {scale prefix} {1e9 G 1e6 M 1e3 k 1 ""} {
        if {$value >= $scale} {
            return [format %g%s [expr {$value / $scale}] $prefix]
        }
    }
    format %g $value
}

# Draw one panel of curves into an SVG fragment
# Each curve is a dict of label, colour, dash and points (x y x y ...).
proc panel {top bottom xRange yRange xLabel yLabel curves {logX 0} {guides {}}} {
    global width margin
    lassign $xRange xLow xHigh
    lassign $yRange yLow yHigh
    set left [dict get $margin left]
    set right [expr {$width - [dict get $margin right]}]
    if {$logX} {
        set mapX [list {x} [format {expr {%g + (%g) * (log10($x) - %g) / (%g)}} \
            $left [expr {$right - $left}] [expr {log10($xLow)}] [expr {log10($xHigh) - log10($xLow)}]]]
    } else {
        set mapX [list {x} [format {expr {%g + (%g) * ($x - (%g)) / (%g)}} \
            $left [expr {$right - $left}] $xLow [expr {$xHigh - $xLow}]]]
    }
    set mapY [list {y} [format {expr {%g - (%g) * ($y - (%g)) / (%g)}} \
        $bottom [expr {$bottom - $top}] $yLow [expr {$yHigh - $yLow}]]]
    set svg ""

    # Grid and tick labels
    if {$logX} {
        set xTicks {}
        for {set decade [expr {int(ceil(log10($xLow)))}]} {$decade <= int(floor(log10($xHigh)))} {incr decade} {
            lappend xTicks [expr {10.0 ** $decade}]
        }
    } else {
        set xTicks [ticks $xLow $xHigh]
    }
    foreach x $xTicks {
        set px [apply $mapX $x]
        append svg [format {<line x1="%.1f" y1="%.1f" x2="%.1f" y2="%.1f" stroke="#dddddd"/>} $px $top $px $bottom] \n
        set text [expr {$logX ? [engineering $x] : [format %g $x]}]
        append svg [format {<text x="%.1f" y="%.1f" text-anchor="middle" font-size="12">%s</text>} \
            $px [expr {$bottom + 16}] $text] \n
    }
    foreach y [ticks $yLow $yHigh 5] {
        set py [apply $mapY $y]
        append svg [format {<line x1="%.1f" y1="%.1f" x2="%.1f" y2="%.1f" stroke="#dddddd"/>} $left $py $right $py] \n
        append svg [format {<text x="%.1f" y="%.1f" text-anchor="end" font-size="12">%g</text>} \
            [expr {$left - 6}] [expr {$py + 4}] $y] \n
    }
    foreach y $guides {
        set py [apply $mapY $y]
        append svg [format {<line x1="%.1f" y1="%.1f" x2="%.1f" y2="%.1f" stroke="#888888" stroke-dasharray="2,3"/>} \
            $left $py $right $py] \n
    }
    append svg [format {<rect x="%.1f" y="%.1f" width="%.1f" height="%.1f" fill="none" stroke="black"/>} \
        $left $top [expr {$right - $left}] [expr {$bottom - $top}]] \n
    append svg [format {<text x="%.1f" y="%.1f" text-anchor="middle" font-size="13">%s</text>} \
        [expr {0.5 * ($left + $right)}] [expr {$bottom + 34}] $xLabel] \n
    set middle [expr {0.5 * ($top + $bottom)}]
    append svg [format {<text x="16" y="%.1f" text-anchor="middle" font-size="13" transform="rotate(-90 16 %.1f)">%s</text>} \
        $middle $middle $yLabel] \n

    # Curves, clipped to the panel, with a legend at the top right
    set row 0
    foreach curve $curves {
        set path ""
        foreach {x y} [dict get $curve points] {
            if {$x < $xLow || $x > $xHigh} {
                continue
            }
            set y [expr {min(max($y, $yLow), $yHigh)}]
            append path [expr {$path eq "" ? "M" : " L"}] [format " %.1f %.1f" [apply $mapX $x] [apply $mapY $y]]
        }
        set dash [expr {[dict exists $curve dash] ? [dict get $curve dash] : "none"}]
        append svg [format {<path d="%s" fill="none" stroke="%s" stroke-width="1.8" stroke-dasharray="%s"/>} \
            $path [dict get $curve colour] $dash] \n
        if {[dict get $curve label] ne ""} {
            set ly [expr {$top + 16 + 16 * $row}]
            append svg [format {<line x1="%.1f" y1="%.1f" x2="%.1f" y2="%.1f" stroke="%s" stroke-width="1.8" stroke-dasharray="%s"/>} \
                [expr {$right - 150}] [expr {$ly - 4}] [expr {$right - 124}] [expr {$ly - 4}] [dict get $curve colour] $dash] \n
            append svg [format {<text x="%.1f" y="%.1f" font-size="12">%s</text>} [expr {$right - 118}] $ly \
                [dict get $curve label]] \n
            incr row
        }
    }
    return $svg
}

# Write the SVG and turn it into a PNG
proc figure {name title body {height 360}} {
    global root width
    set svgPath [file join $root build plots $name.svg]
    set channel [open $svgPath w]
    puts $channel [format {<svg xmlns="http://www.w3.org/2000/svg" width="%d" height="%d" font-family="DejaVu Sans">} $width $height]
    puts $channel [format {<rect width="%d" height="%d" fill="white"/>} $width $height]
    puts $channel [format {<text x="%d" y="22" text-anchor="middle" font-size="15">%s</text>} [expr {$width / 2}] $title]
    puts $channel $body
    puts $channel </svg>
    close $channel
    exec rsvg-convert $svgPath -o [file join $root doc plots $name.png]
    puts "plots: doc/plots/$name.png"
}

# Read a table of numbers with a header line, as columns by name
proc table {path} {
    if {![file isfile $path]} {
        error "plots: $path: no such file"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set lines [lmap line $lines {expr {[string match #* $line] ? [continue] : $line}}]
    set names [split [string map {, " "} [lindex $lines 0]]]
    set names [lmap name $names {expr {$name eq "" ? [continue] : $name}}]
    set columns [dict create]
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} [string map {, " "} $line]]
        if {[llength $values] != [llength $names]} {
            error "plots: $path: \"$line\" does not match the header"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "plots: $path: \"$value\" is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# Find the one run folder of a bench under build/plots
proc run_file {bench file} {
    global root
    set found [glob -nocomplain [file join $root build plots $bench spec $bench * $file]]
    if {[llength $found] != 1} {
        error "plots: expected one $file of the $bench run under build/plots/$bench, found [llength $found]"
    }
    lindex $found 0
}

file mkdir [file join $root build plots] [file join $root doc plots]

# Frequency against temperature, with and without the retune, each corner at its own supply
set curves {}
foreach {corner supply} {tt 1.80 ss 1.40 ff 1.98} {
    set columns [table [file join $root doc records retune_$corner.csv]]
    foreach {column label dash} {f_without_hz "factory trim" none f_with_hz "retuned" 6,4} {
        set points {}
        foreach temp [dict get $columns temp_c] vdd [dict get $columns vdd] frequency [dict get $columns $column] {
            if {abs($vdd - $supply) < 1e-6} {
                lappend points $temp [expr {100.0 * ($frequency / 1e6 - 1.0)}]
            }
        }
        if {[llength $points] == 0} {
            error "plots: retune_$corner.csv has no rows at $supply V"
        }
        lappend curves [dict create label "$corner, $label" colour [dict get $colours $corner] dash $dash points $points]
    }
}
figure freq_temp "Frequency error against temperature (model, each corner at its own supply)" \
    [panel 36 310 {-40 125} {-3 3} "temperature (C)" "error from 1.00 MHz (%)" $curves 0 {-1 1}]

# Loop gain and phase of the OTA as a unity-gain buffer, worst corner
set columns [table [run_file ota_pm loop.dat]]
set gain {}
set phase {}
foreach frequency [dict get $columns frequency] decibels [dict get $columns loop_db] degrees [dict get $columns loop_deg] {
    lappend gain $frequency $decibels
    lappend phase $frequency $degrees
}
set body [panel 36 240 {0.1 1e9} {-40 120} "" "loop gain (dB)" \
    [list [dict create label "" colour #1f4e9c points $gain]] 1 {0}]
append body [panel 280 480 {0.1 1e9} {-270 0} "frequency (Hz)" "loop phase (deg)" \
    [list [dict create label "" colour #b03a2e points $phase]] 1 {-125}]
figure ota_loop "OTA loop gain and phase, unity-gain buffer, ff, 125 C, 1.98 V (extracted)" $body 540

# Start-up from the supply ramp: frequency of each period
set wave [medro::measure::read_waveform [run_file startup startup.dat] {time v(clk_out)}]
set rises [medro::measure::crossings [dict get $wave time] [dict get $wave v(clk_out)] 0.9 rise 0.18]
set points {}
foreach end [lrange $rises 1 end] period [medro::measure::periods $rises] {
    lappend points [expr {1e6 * $end}] [expr {1e-6 / $period}]
}
figure startup "Start-up from a 10 us supply ramp, tt, 27 C, 1.8 V (extracted core)" \
    [panel 36 310 {0 80} {0 3} "time (us)" "frequency of each period (MHz)" \
        [list [dict create label "" colour #1f4e9c points $points]] 0 {0.98 1.02}]
