# Test runner

set testFolder [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set knownMisses 0

# Run each file in its own tclsh, so that one that dies is counted and the rest still run
foreach file [lsort [glob -directory $testFolder *.test]] {
    set name [file tail $file]
    puts "== $name"
    flush stdout
    set pipe [open |[list [info nameofexecutable] $file -verbose pse 2>@1] r]
    set summary 0
    set skipped 0
    set misses 0
    set skipList 0
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout

        # Count results from the verbose lines
        if {[regexp {^\+\+\+\+ \S+ PASSED$} $line]} {
            incr passed
        } elseif {[regexp {^==== \S+ FAILED$} $line]} {
            incr failed
        } elseif {[regexp {Total\s+\d+\s+Passed\s+\d+\s+Skipped\s+(\d+)\s+Failed\s+\d+} $line -> skipped]} {
            set summary 1
        }

        # Read the skip list that follows the summary
        if {[string match "Number of tests skipped for each constraint:*" $line]} {
            set skipList 1
        } elseif {$skipList && [regexp {^\t(\d+)\t(\S+)$} $line -> count constraint]} {
            if {$constraint eq "knownMiss"} {
                incr misses $count
            }
        } else {
            set skipList 0
        }
    }
    set status [catch {close $pipe}]

    # Count a file that dies before its summary, or exits badly, as one more failure
    if {!$summary || $status} {
        puts "== $name: did not finish cleanly, counted as one failure"
        incr failed
    }

    # Only a listed known miss may be skipped
    if {$skipped > $misses} {
        puts "== $name: [expr {$skipped - $misses}] tests skipped, counted as failures"
        incr failed [expr {$skipped - $misses}]
    }
    incr knownMisses $misses
}

if {$knownMisses > 0} {
    puts "known misses: $knownMisses (constraint knownMiss), not counted"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
