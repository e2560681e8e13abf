package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] slokara-envelope-[pid]]
file mkdir $scratch
source [file join $root bench envelope.tcl]

proc run_script {folder} {
    set error [file join $::scratch stderr.txt]
    set channel [open |[list [info nameofexecutable] [file join $::root meas envelope.tcl] $folder 2> $error]]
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

# 1 to 9.1 ns, as the bench records
proc grid {step} {
    set count [expr {int(round(8.1e-9 / $step))}]
    set times {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend times [expr {1e-9 + $index * $step}]
    }
    return $times
}

proc carrier {times amplitude phase} {
    set omega [expr {2.0 * acos(-1.0) * 45e9}]
    lmap time $times {
        expr {$amplitude * cos($omega * $time + $phase) + 0.1 * $amplitude * cos(2.0 * $omega * $time - 0.4)}
    }
}

# Sidebands at offset either side of 45 GHz from the kick at 3 ns, their envelope falling by
# rate dB/ns (rising for a negative rate). They rise over the first 10 ps, as the kick does.
proc sidebands {times rate offset upper lower {phase 0.3}} {
    set omega [expr {2.0 * acos(-1.0) * 45e9}]
    set shift [expr {2.0 * acos(-1.0) * $offset}]
    set sigma [expr {$rate * 1e9 * log(10.0) / 20.0}]
    lmap time $times {
        set since [expr {$time - 3e-9}]
        if {$since <= 0} {
            expr {0.0}
        } else {
            expr {(1.0 - exp(-$since / 10e-12)) * exp(-$sigma * $since) \
                * ($upper * cos(($omega + $shift) * $since) + $lower * cos(($omega - $shift) * $since + $phase))}
        }
    }
}

# seeded uniform noise in +-amplitude
proc noise {times amplitude seed} {
    lmap time $times {
        set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
        expr {$amplitude * (2.0 * $seed / 2147483648.0 - 1.0)}
    }
}

proc add {args} {
    set sum [lindex $args 0]
    foreach values [lrange $args 1 end] {
        set sum [lmap a $sum b $values {expr {$a + $b}}]
    }
    return $sum
}

proc figure {lines name} {
    lindex [lsearch -inline -glob $lines "$name = *"] end
}

# 20 points a period, enough for the envelope and four times quicker than the bench's 90
set step [expr {1.0 / (45e9 * 20.0)}]
set times [grid $step]
set quiet [dict create vin [carrier $times 0.4 0.0] vout [carrier $times 2.0 0.5] \
    icc [lrepeat [llength $times] 0.1] vcc [lrepeat [llength $times] 1.5]]
foreach k {1 2 3 4} {
    dict set quiet cell$k [carrier $times 1.6 [expr {0.1 * $k}]]
}

# the kicked copy of quiet, with {rate upper lower ?phase?} of sidebands at 0.45 GHz for each
# cell, and noise of hiss a sample
proc kicked {rates {hiss 1e-7}} {
    set record $::quiet
    foreach k {1 2 3 4} sideband $rates {
        set rest [lassign $sideband rate]
        dict set record cell$k [add [dict get $::quiet cell$k] \
            [sidebands $::times $rate 0.45e9 {*}$rest] [noise $::times $hiss $k]]
    }
    return $record
}

# known answers

test envelope-known-rate "sidebands at +-0.45 GHz falling 3 dB/ns give 3 dB/ns and the stronger sideband" -body {
    set result [envelope_figures $times $quiet [kicked [lrepeat 4 {3.0 10e-3 5e-3}]]]
    list [expr {abs([dict get $result decay_db_per_ns] - 3.0) < 0.1}] \
        [expr {abs([dict get $result sideband_hz] - 0.45e9) < 0.02e9}] \
        [dict get $result cell1 windows]
} -result {1 1 10}

test envelope-known-rate-lower "a stronger lower sideband falling 6 dB/ns gives -0.45 GHz" -body {
    set result [envelope_figures $times $quiet [kicked [lrepeat 4 {6.0 4e-3 10e-3}]]]
    list [expr {abs([dict get $result decay_db_per_ns] - 6.0) < 0.2}] \
        [expr {abs([dict get $result sideband_hz] + 0.45e9) < 0.02e9}]
} -result {1 1}

test envelope-beat "equal sidebands that beat to zero still give the rate" -body {
    # the envelope falls to zero every 1.11 ns
    set result [envelope_figures $times $quiet [kicked [lrepeat 4 {3.0 10e-3 10e-3 0.0}]]]
    expr {abs([dict get $result decay_db_per_ns] - 3.0) < 0.1}
} -result 1

test envelope-half-carrier "a steady tone pair about half the carrier leaves the rate alone" -body {
    # A parametric pair at 22.92 and 67.08 GHz, 3 mV each from the kick on, against sidebands
    # that fall from 11 mV to 1.9 mV over the fit. A window of one period passes the pair almost
    # whole and reads 2.05 dB/ns.
    set omega [expr {2.0 * acos(-1.0)}]
    set pair [lmap time $times {
        expr {$time > 3e-9 ? 3e-3 * (cos($omega * 22.92e9 * $time) + cos($omega * 67.08e9 * $time + 1.0)) : 0.0}
    }]
    set record [kicked [lrepeat 4 {3.0 10e-3 5e-3}]]
    foreach k {1 2 3 4} {
        dict set record cell$k [add [dict get $record cell$k] $pair]
    }
    set result [envelope_figures $times $quiet $record]
    expr {abs([dict get $result decay_db_per_ns] - 3.0) < 0.15}
} -result 1

test envelope-growing "a growing tone gives a negative rate" -body {
    set result [envelope_figures $times $quiet [kicked [lrepeat 4 {-2.0 1e-4 0.0}]]]
    list [expr {abs([dict get $result decay_db_per_ns] + 2.0) < 0.06}] [dict get $result cell4 windows]
} -result {1 10}

test envelope-floor "a perturbation falling into the floor is fitted down to it" -body {
    # The noise of 0.1 uV a sample leaves a floor near 0.06 uV. A peak of 1 mV falling 25 dB/ns
    # stands at -85, -97.5, -110, -122.5 and -135 dBV in the windows from 1 ns after the kick, so
    # the first four stand 20 dB over the floor, and a fit past them would flatten.
    set result [envelope_figures $times $quiet [kicked [lrepeat 4 {25.0 1e-3 0.0}]]]
    list [expr {abs([dict get $result decay_db_per_ns] - 25.0) < 1.0}] [dict get $result cell2 windows] \
        [expr {[dict get $result floor_v] > 5e-8 && [dict get $result floor_v] < 1e-7}] \
        [expr {[dict get $result cell2 used_floor] == [dict get $result cell2 floor]}]
} -result {1 4 1 1}

test envelope-least-floor "records that agree up to the kick stop 20 dB over the least floor" -body {
    # -122.5 dBV is 7.5e-7 V, over 10 times 5e-8 V, and -135 dBV is under it
    set result [envelope_figures $times $quiet [kicked [lrepeat 4 {25.0 1e-3 0.0}] 0.0]]
    list [expr {abs([dict get $result decay_db_per_ns] - 25.0) < 1.0}] [dict get $result cell3 windows] \
        [dict get $result floor_v] [dict get $result cell3 used_floor]
} -result {1 4 0.0 5e-8}

# the least of the cells

test envelope-least-first "the slower cell is picked when it comes first" -body {
    set result [envelope_figures $times $quiet [kicked {{2.0 10e-3 0} {5.0 10e-3 0} {5.0 10e-3 0} {5.0 10e-3 0}}]]
    list [format %.1f [dict get $result decay_db_per_ns]] [dict get $result least_cell] \
        [format %.1f [dict get $result cell2 rate]]
} -result {2.0 1 5.0}

test envelope-least-last "the slower cell is picked when it comes last" -body {
    set result [envelope_figures $times $quiet [kicked {{5.0 10e-3 0} {5.0 10e-3 0} {5.0 10e-3 0} {2.0 10e-3 0}}]]
    list [format %.1f [dict get $result decay_db_per_ns]] [dict get $result least_cell] \
        [format %.1f [dict get $result cell1 rate]]
} -result {2.0 4 5.0}

test envelope-powers "drive and output come from the quiet record into 100 ohm" -body {
    # 0.4 V of EMF is 0.2 mW available (-6.99 dBm), 2.0 V across 100 ohm 20 mW (13.01 dBm)
    set result [envelope_figures $times $quiet [kicked [lrepeat 4 {3.0 10e-3 0}]]]
    list [format %.3f [dict get $result pin_dbm]] [format %.3f [dict get $result pout_dbm]] \
        [format %.3f [dict get $result gain_db]] [format %.4f [dict get $result icc_a]]
} -result {-6.990 13.010 20.000 0.1000}

# refused records

test envelope-too-fast "a perturbation that reaches the floor in the third window gives a lower bound" -body {
    # cell 2 at -100, -120 and -140 dBV in the first three windows, 40 dB/ns, under the margin
    # of 5e-7 V over the least floor (-126.02 dBV) by the end of the third; the other cells
    # decay at 5 dB/ns and set the least
    set result [envelope_figures $times $quiet [kicked {{5.0 10e-3 0} {40.0 1e-3 0} {5.0 10e-3 0} {5.0 10e-3 0}}]]
    list [dict get $result least_cell] [dict get $result decay_lower_bound] [dict get $result cell2 lower_bound] \
        [dict get $result cell2 windows] \
        [expr {[dict get $result cell2 rate] > 15.0 && [dict get $result cell2 rate] < 40.0}]
} -result {1 0 1 2 1}

test envelope-too-fast-least "the least rate is printed as a lower bound when every cell falls that fast" -body {
    set result [envelope_figures $times $quiet [kicked [lrepeat 4 {40.0 1e-3 0}]]]
    list [dict get $result decay_lower_bound] [expr {[dict get $result decay_db_per_ns] > 15.0}] \
        [string match "decay_db_per_ns is a lower bound, because cell?'s envelope falls under the floor's margin within fewer than 4 windows" \
        [lindex [envelope_lines $result] end]]
} -result {1 1 1}

test envelope-too-fast-first "a perturbation under the margin from the first window takes the half ns before it" -body {
    # 80 dB/ns from 1 mV: -100 dBV half a ns after the kick, -140 dBV at the fit's first window
    set result [envelope_figures $times $quiet [kicked [lrepeat 4 {80.0 1e-3 0}]]]
    list [dict get $result decay_lower_bound] [dict get $result cell1 windows] \
        [expr {[dict get $result decay_db_per_ns] > 15.0 && [dict get $result decay_db_per_ns] < 80.0}]
} -result {1 0 1}

test envelope-too-fast-bound "the lower bound runs from the first peak to the floor's margin" -body {
    set result [envelope_figures $times $quiet [kicked {{5.0 10e-3 0} {40.0 1e-3 0} {5.0 10e-3 0} {5.0 10e-3 0}}]]
    set first [expr {20.0 * log10([dict get $result cell2 first])}]
    set margin [expr {20.0 * log10($::envelope_margin * [dict get $result cell2 used_floor])}]
    set end [expr {1e9 * ([dict get $result cell2 from] + 3.0 * $::envelope_window)}]
    # the first peak lies within the first window
    set low [expr {($first - $margin) / ($end - 1e9 * [dict get $result cell2 from])}]
    set high [expr {($first - $margin) / ($end - 1e9 * ([dict get $result cell2 from] + $::envelope_window))}]
    expr {[dict get $result cell2 rate] >= $low - 1e-9 && [dict get $result cell2 rate] <= $high + 1e-9}
} -result 1

test envelope-unreached "a cell that the kick leaves at rest is printed and not judged" -body {
    set record [kicked [list {3.0 10e-3 0} {3.0 10e-3 0} {1.0 10e-3 0} {3.0 10e-3 0}]]
    dict set record cell3 [add [dict get $quiet cell3] [noise $times 1e-7 3]]
    set result [envelope_figures $times $quiet $record]
    list [dict get $result cell3 unreached] [expr {abs([dict get $result decay_db_per_ns] - 3.0) < 0.1}] \
        [string match "cell3 is not judged: 0 windows of 0.5 ns *" [lindex [envelope_lines $result] 2]]
} -result {1 1 1}

test envelope-unreached-all "a kick that reaches no cell fails" -body {
    set record $quiet
    foreach k {1 2 3 4} {
        dict set record cell$k [add [dict get $quiet cell$k] [noise $times 1e-7 $k]]
    }
    envelope_figures $times $quiet $record
} -returnCodes error -match glob -result {the kick reaches no cell: cell1: 0 windows of 0.5 ns *}

test envelope-unsettled "a quiet record whose output moves 0.2 dB after the kick is refused, 0.02 dB is not" -body {
    set result {}
    foreach db {0.2 0.02} {
        set end [lindex $times end]
        set drifted $quiet
        dict set drifted vout [lmap time $times value [dict get $quiet vout] {
            expr {$value * 10 ** ($db / 20.0 * max(0.0, ($time - $::envelope_kick_time) / ($end - $::envelope_kick_time)))}
        }]
        lappend result [catch {envelope_figures $times $drifted [kicked [lrepeat 4 {3.0 10e-3 0}]]} message]
        if {$db == 0.2} {
            lappend result [string match "the quiet record's output moved 0.1* dB*" $message]
        }
    }
    set result
} -result {1 1 0}

test envelope-short "a record that ends before the fit does fails" -body {
    set end [expr {int(6.5e-9 / $step)}]
    set short [dict map {name values} $quiet {lrange $values 0 $end}]
    set kicked [dict map {name values} [kicked [lrepeat 4 {3.0 10e-3 0}]] {lrange $values 0 $end}]
    envelope_figures [lrange $times 0 $end] $short $kicked
} -returnCodes error -result {cell1: the record ends before 9.0000 ns, the end of the fit}

test envelope-no-drive "a quiet record without drive fails" -body {
    set record $quiet
    dict set record vin [lrepeat [llength $times] 0.0]
    envelope_figures $times $record [kicked [lrepeat 4 {3.0 10e-3 0}]]
} -returnCodes error -result {no drive, output or supply in the quiet record}

test envelope-not-finite "a perturbation that is not a number fails" -body {
    set record [kicked [lrepeat 4 {3.0 10e-3 0}]]
    dict set record cell1 [lreplace [dict get $record cell1] 3000 3000 NaN]
    catch {envelope_figures $times $quiet $record}
} -result 1

# the script on a folder

proc write_folder {folder {damage {}}} {
    file mkdir [file join $folder quiet] [file join $folder kicked]
    set kicked [kicked {{4.0 10e-3 5e-3} {3.0 10e-3 5e-3} {4.0 10e-3 5e-3} {4.0 10e-3 5e-3}}]
    set kicked_times $::times
    if {$damage eq "grid"} {
        set kicked_times [grid [expr {1.0 / (45e9 * 24.0)}]]
        set kicked [dict map {name values} $kicked {
            lmap time $kicked_times {sample_at $::times $values $time}
        }]
    }
    foreach name {quiet kicked} record [list $::quiet $kicked] grid [list $::times $kicked_times] {
        set names [concat time $::envelope_vectors]
        if {$damage eq "missing" && $name eq "kicked"} {
            set names [lsearch -all -inline -not -exact $names cell3]
        }
        set columns [list $grid]
        foreach vector [lrange $names 1 end] {
            lappend columns [dict get $record $vector]
        }
        raw_write [file join $folder $name envelope.raw] synthetic {Transient Analysis} $names $columns
    }
    if {$damage eq "garbled"} {
        file copy -force [file join $::root tests cases garbled.raw] [file join $folder quiet envelope.raw]
    }
}

test envelope-script "the script prints the least rate of a folder" -setup {
    write_folder [file join $scratch run]
} -body {
    lassign [run_script [file join $scratch run]] code lines message
    list $code [lindex $lines 5] [format %.1f [figure $lines cell1_db_per_ns]] \
        [expr {abs([figure $lines decay_db_per_ns] - 3.0) < 0.1}] [figure $lines sideband_ghz] \
        [expr {[figure $lines floor_uv] < 0.1}] [figure $lines pout_dbm] $message
} -result {0 {least_cell = 2} 4.0 1 0.450 1 13.010 {}}

test envelope-script-grid "records on different grids fail" -setup {
    write_folder [file join $scratch grid] grid
} -body {
    run_script [file join $scratch grid]
} -result {1 {} {envelope: the kicked record holds 8749 points and the quiet one 7291, the deck must linearize both}}

test envelope-script-missing "a missing vector fails" -setup {
    write_folder [file join $scratch missing] missing
} -body {
    run_script [file join $scratch missing]
} -match glob -result {1 {} {envelope: envelope.raw: no vector cell3 *}}

test envelope-script-garbled "a garbled record fails" -setup {
    write_folder [file join $scratch garbled] garbled
} -body {
    run_script [file join $scratch garbled]
} -match glob -result {1 {} {envelope: envelope.raw: *not a number*}}

test envelope-script-empty "a folder without records fails" -setup {
    file mkdir [file join $scratch empty]
} -body {
    run_script [file join $scratch empty]
} -match glob -result {1 {} {envelope: envelope.raw: no such raw file*}}

# the bench's decks and logs

test envelope-decks "the quiet and kicked decks differ only in their title and the kick's size" -body {
    set drive [lindex [large_grid 20.0 {3.0}] 0]
    set quiet [split [envelope_deck /h.lib /n.sp $drive {xdut.x1.t 1.5} 0] \n]
    set kicked [split [envelope_deck /h.lib /n.sp $drive {xdut.x1.t 1.5} 1] \n]
    set differ {}
    foreach a $quiet b $kicked {
        if {$a ne $b} {
            lappend differ [list $a $b]
        }
    }
    list [llength $differ] [lindex $differ 0] [lrange $differ 1 end] [lsearch -inline -glob $kicked .options*] \
        [lsearch -inline -glob $kicked tran*] [lsearch -inline -glob $kicked iquietp*]
} -result {3 {{* quiet record of drive 1 at -6.0000 dBm available} {* kicked record of drive 1 at -6.0000 dBm available}} {{{ikickp 0 xdut.o1p pulse(0 0 3n 1p 1p 3p 1)} {ikickp 0 xdut.o1p pulse(0 0.005 3n 1p 1p 3p 1)}} {{ikickn xdut.o1n 0 pulse(0 0 3n 1p 1p 3p 1)} {ikickn xdut.o1n 0 pulse(0 0.005 3n 1p 1p 3p 1)}}} {.options klu trtol=1e6 reltol=1e-6 vntol=1e-9} {tran 0.2469135802p 9.1n 1n 0.25p} {iquietp 0 quiet pulse(0 0.005 3n 1p 1p 3p 1)}}

proc write_log {name text} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts $channel $text
    close $channel
    return $folder
}

test envelope-steps "the number of steps comes from the record's log" -body {
    lindex [envelope_read [write_log steps "Note: run\nsteps = 3.2413000000e+04\ncpu 1.0 0.1"] 0] 1
} -result 32413

test envelope-steps-missing "a log without its steps, or with an error, fails" -body {
    list [catch {envelope_read [write_log nosteps "cpu 1.0 0.1"] 0} message] $message \
        [catch {envelope_read [write_log aborted "steps = 10\nError: timestep too small"] 0}]
} -result {1 {nosteps: expected one line steps = number in the log} 1}

test envelope-grids-apart "records that took different numbers of steps fail" -body {
    envelope_measure {/q/envelope.raw 36420} {/k/envelope.raw 36421}
} -returnCodes error -result {the kicked record took 36421 steps and the quiet one 36420, so they do not share a time grid after the kick}

cleanupTests
file delete -force $scratch
