package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] slokara-kick-[pid]]
file mkdir $scratch
source [file join $root meas kick.tcl]

proc run_script {folder} {
    set error [file join $::scratch stderr.txt]
    set channel [open |[list [info nameofexecutable] [file join $::root meas kick.tcl] $folder 2> $error]]
    set output [read -nonewline $channel]
    set code 0
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] end]
    }
    set channel [open $error]
    set message [string trim [read $channel]]
    close $channel
    list $code [split $output \n] $message
}

proc grid {step} {
    set count [expr {int(round(11e-9 / $step))}]
    set times {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend times [expr {$index * $step}]
    }
    return $times
}

# A sin(2 pi f t) exp(-t / tau) from the kick at 1 ns, so that 9 ns apart the peaks fall by
# exactly exp(9 ns / tau); a negative tau grows
proc tone {times amplitude frequency tau {offset 0.0}} {
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    lmap time $times {
        set since [expr {$time - 1e-9}]
        if {$since <= 0} {
            expr {$offset}
        } else {
            expr {$offset + $amplitude * sin($omega * $since) * exp(-$since / $tau)}
        }
    }
}

proc drift {times level slope} {
    lmap time $times {expr {$level + $slope * $time}}
}

proc add {first second} {
    lmap a $first b $second {expr {$a + $b}}
}

proc figure {lines name} {
    lindex [lsearch -inline -glob $lines "$name = *"] end
}

proc sentence {lines} {
    lsearch -inline -glob $lines "decay_db is *"
}

set fine [grid 1e-12]
set zero [lrepeat [llength $fine] 0.0]
set slow [drift $fine 1.49 3e7]

# 9 ns at 8.686 dB a time constant: 39.09 dB for 2 ns, 78.18 dB for 1 ns
test kick-known-rate "a 45 GHz tone of 2 ns time constant decays by 39.09 dB" -body {
    lassign [kick_decay $fine $zero [tone $fine 10e-3 45e9 2e-9]] reached decay
    list $reached [expr {abs($decay - 39.09) < 0.5}]
} -result {1 1}

test kick-known-rate-fast "a 1 ns time constant decays by 78.18 dB" -body {
    lassign [kick_decay $fine $zero [tone $fine 10e-3 45e9 1e-9]] reached decay
    expr {abs($decay - 78.18) < 0.5}
} -result 1

test kick-drift "drift and level common to the quiet run drop out" -body {
    # 30 mV/ns of drift would swamp the late peak of 113 uV without the quiet run
    lassign [kick_decay $fine $slow [add $slow [tone $fine 10e-3 45e9 2e-9]]] reached decay
    expr {abs($decay - 39.09) < 0.5}
} -result 1

test kick-offset "an offset of the kicked run before the kick drops out" -body {
    lassign [kick_decay $fine $zero [tone $fine 10e-3 45e9 2e-9 0.2]] reached decay
    expr {abs($decay - 39.09) < 0.5}
} -result 1

test kick-growing "a growing tone gives a negative decay" -body {
    lassign [kick_decay $fine $zero [tone $fine 1e-6 45e9 -2e-9]] reached decay
    list $reached [expr {abs($decay + 39.09) < 0.5}]
} -result {1 1}

test kick-floor "a tone that decays into the floor reads against the floor" -body {
    lassign [kick_decay $fine $zero [tone $fine 10e-3 45e9 0.2e-9]] reached decay early late
    list [expr {$late < 1e-10}] [expr {abs($decay - 20.0 * log10($early / 1e-10)) < 1e-9}] [expr {$decay > 150}]
} -result {1 1 1}

test kick-unreached "a voltage the kick leaves at rest is not reached" -body {
    lrange [kick_decay $fine $zero $zero] 0 1
} -result {0 0.0}

test kick-from-floor "a mode that grows out of the floor is judged" -body {
    # under 2e-11 V in the first ns, 1e-11 exp(5) = 1.5e-9 V in the last
    lassign [kick_decay $fine $zero [tone $fine 1e-11 45e9 -2e-9]] reached decay
    list $reached [expr {$decay < -20}]
} -result {1 1}

# worst of several
set records [dict create \
    slow_mode [tone $fine 10e-3 45e9 2e-9] \
    fast_mode [tone $fine 10e-3 45e9 1e-9] \
    at_rest $zero]
set quiet [dict create slow_mode $zero fast_mode $zero at_rest $zero]

test kick-least-last "the smaller of two decays, found last" -body {
    set lines [kick_figures $fine $quiet [list first [dict create fast_mode [dict get $records fast_mode] slow_mode [dict get $records slow_mode]]]]
    list [figure $lines decay_db] [figure $lines least_voltage] [sentence $lines]
} -result {39.1 2 {decay_db is slow_mode after the first kick}}

test kick-least-first "the smaller of two decays, found first" -body {
    set lines [kick_figures $fine $quiet [list first [dict create slow_mode [dict get $records slow_mode] fast_mode [dict get $records fast_mode]]]]
    list [figure $lines decay_db] [figure $lines least_voltage] [sentence $lines]
} -result {39.1 1 {decay_db is slow_mode after the first kick}}

test kick-least-kick "the smaller of two kicks, in both orders" -body {
    set slower [dict create slow_mode [dict get $records slow_mode]]
    set faster [dict create slow_mode [dict get $records fast_mode]]
    set one [kick_figures $fine $quiet [list cell $faster driver $slower]]
    set two [kick_figures $fine $quiet [list driver $slower cell $faster]]
    list [figure $one decay_db] [figure $one least_kick] [sentence $one] \
        [figure $two decay_db] [figure $two least_kick] [sentence $two]
} -result {39.1 2 {decay_db is slow_mode after the driver kick} 39.1 1 {decay_db is slow_mode after the driver kick}}

test kick-listed "every voltage is printed, one not reached as a sentence" -body {
    set lines [kick_figures $fine $quiet [list cell $records]]
    lrange $lines 3 end
} -result {{unreached = 1} {quiet_drift_nv = 0.0000} {decay_db is slow_mode after the cell kick} {cell_slow_mode_db = 39.1} {cell_fast_mode_db = 78.2} {cell at_rest is not reached by the kick (0 V in the first ns, 0 V in the last)}}

test kick-quiet-drift "the drift of the quiet run is printed" -body {
    # 30 mV/ns from the mean of 0.5 to 1 ns (0.7495 ns) to 11 ns is 307.5 mV
    set kicked [add $slow [tone $fine 10e-3 45e9 2e-9]]
    set lines [kick_figures $fine [dict create slow_mode $slow] [list cell [dict create slow_mode $kicked]]]
    list [figure $lines decay_db] [figure $lines quiet_drift_nv]
} -result {39.1 307515000.0000}

test kick-least-floor "a least decay read against the floor says so" -body {
    set lines [kick_figures $fine $quiet [list cell [dict create fast_mode [tone $fine 10e-3 45e9 0.2e-9]]]]
    sentence $lines
} -result {decay_db is fast_mode after the cell kick, whose last ns lies under the floor, so it is a lower bound}

# refused records
test kick-nothing-reached "a kick that reaches no voltage fails" -body {
    kick_figures $fine $quiet [list cell [dict create at_rest $zero]]
} -returnCodes error -result {the cell kick reaches none of the voltages}

test kick-short "a record that ends inside the window fails" -body {
    set short [lrange $fine 0 10000]
    kick_decay $short [lrange $zero 0 10000] [lrange [dict get $records slow_mode] 0 10000]
} -returnCodes error -result {record ends at 10.0000 ns, before the end of the window at 11.0000 ns}

test kick-early-move "a kicked run that leaves the quiet run before the kick fails" -body {
    kick_decay $fine $zero [drift $fine 0 1e3]
} -returnCodes error -match glob -result {moves by * V against the quiet run before the kick}

# the script on a folder
proc write_folder {folder {damage {}}} {
    file mkdir $folder
    set times [grid 10e-12]
    set rest [lrepeat [llength $times] 0.0]
    foreach kick [concat quiet $::kick_names] {
        set columns [list $times]
        foreach voltage $::kick_voltages {
            set column [drift $times 1.2 1e6]
            if {$kick eq "cell_input" && $voltage eq "in2_cm"} {
                set column [add $column [tone $times 10e-3 5e9 2e-9]]
            } elseif {$kick ne "quiet" && $voltage eq "o1_dm"} {
                set column [add $column [tone $times 10e-3 5e9 1e-9]]
            }
            lappend columns $column
        }
        raw_write [file join $folder kick_$kick.raw] synthetic {Transient Analysis} [concat time $::kick_voltages] $columns
    }
    if {$damage eq "garbled"} {
        file copy -force [file join $::root tests cases garbled.raw] [file join $folder kick_cell_input.raw]
    } elseif {$damage eq "missing"} {
        file delete [file join $folder kick_driver_input.raw]
    }
}

# 1 mV/ns of drift from the mean of 0.5 to 0.99 ns (0.745 ns) to 11 ns is 10.255 mV
test kick-script "the script prints the least decay of a folder" -setup {
    write_folder [file join $scratch run]
} -body {
    lassign [run_script [file join $scratch run]] code lines message
    list $code [lrange $lines 0 5] [figure $lines cell_input_in2_cm_db] [figure $lines driver_output_o1_dm_db] $message
} -result {0 {{decay_db = 39.1} {least_kick = 2} {least_voltage = 12} {unreached = 75} {quiet_drift_nv = 10255000.0000} {decay_db is in2_cm after the cell_input kick}} 39.1 78.2 {}}

test kick-script-garbled "a garbled raw file fails" -setup {
    write_folder [file join $scratch garbled] garbled
} -body {
    run_script [file join $scratch garbled]
} -match glob -result {1 {} {kick: kick_cell_input.raw: *not a number*}}

test kick-script-missing "a missing raw file fails" -setup {
    write_folder [file join $scratch missing] missing
} -body {
    run_script [file join $scratch missing]
} -match glob -result {1 {} {kick: kick_driver_input.raw: no such raw file*}}

cleanupTests
file delete -force $scratch
