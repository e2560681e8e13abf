set here [file dirname [file normalize [info script]]]
cd [file dirname $here]

# listed misses
set misses [dict create]
set path [file join $here misses]
if {[file exists $path]} {
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
            puts "tests/misses: '$line' gives no reason"
            exit 1
        }
        dict set misses $name $reason
    }
    close $channel
}

# Each file runs in its own tclsh, so that one that dies is counted as
# broken instead of taking the others down with it. Its own summary line
# must agree with the names that it reported.
set passed {}
set failed {}
set skipped {}
set broken {}
foreach file [lsort [glob -directory $here *.test]] {
    set label [file tail $file]
    set channel [open |[list [info nameofexecutable] $file -verbose {body pass skip error} 2>@1]]
    set output [read $channel]
    set status [catch {close $channel}]
    set totals {}
    array set count {pass 0 skip 0 fail 0}
    foreach line [split [string trimright $output] \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            lappend passed $name
            incr count(pass)
            continue
        }
        if {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> name]} {
            lappend skipped $name
            incr count(skip)
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            lappend failed $name
            incr count(fail)
        } elseif {[regexp {\tPassed\t([0-9]+)\tSkipped\t([0-9]+)\tFailed\t([0-9]+)$} $line -> pass skip fail]} {
            set totals [list $pass $skip $fail]
        }
        puts $line
    }
    if {$status || $totals ne [list $count(pass) $count(skip) $count(fail)]} {
        lappend broken $label
        puts "$label: did not run to an agreeing summary"
    }
}

# summary
puts ""
puts [format "%d tests: %d passed, %d failed, %d skipped" \
    [expr {[llength $passed] + [llength $failed] + [llength $skipped]}] \
    [llength $passed] [llength $failed] [llength $skipped]]
set faults 0
foreach name $failed {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name failed, [dict get $misses $name]"
    } else {
        puts "FAILED: $name"
        incr faults
    }
}
foreach name $skipped {
    puts "SKIPPED: $name, and no test here is meant to be skipped"
    incr faults
}
foreach name [dict keys $misses] {
    if {$name ni $failed} {
        puts "STALE MISS: $name is listed in tests/misses but did not fail"
        incr faults
    }
}
foreach label $broken {
    puts "BROKEN: $label"
    incr faults
}
if {$faults} {
    puts "tests failed"
    exit 1
}
puts "tests passed"
