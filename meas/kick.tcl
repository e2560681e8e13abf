set here [file dirname [info script]]
source [file join $here raw.tcl]
source [file join $here report.tcl]

# kicks and voltages of bench/kick.sp
set kick_names {cell_output cell_input driver_output driver_input}
set kick_voltages {
    o1_dm o1_cm o2_dm o2_cm o3_dm o3_cm o4_dm o4_cm
    in1_dm in1_cm in2_dm in2_cm in3_dm in3_cm in4_dm in4_cm
    drive_dm drive_cm base_dm base_cm
}
set kick_time 1e-9

# Every voltage is read as the kicked run less the quiet run, so the drift that the transient
# shows from its operating point (up to 3e-10 V on the collectors over 10 ns at tt) cancels.
# What is left where no kick reaches stayed under 3e-11 V at tt and fast_cold, far under the
# 150 uV that reltol 1e-4 allows a 1.5 V node, because Newton converges well inside its
# tolerance. A peak under kick_floor is read as kick_floor, so a decay reads at most
# 20 log10(first-ns peak / 1e-10 V), and a mode stays visible down to 0.1 nV.
set kick_floor 1e-10

# A voltage under kick_reached in its first ns and under the floor in its last is not reached
# by the kick (the differential voltages under a common-mode kick of a symmetrical schematic).
# It is printed and not judged. A voltage that is reached shows at least 60 dB once it has
# decayed into the floor.
set kick_reached 1e-7

# peaks about the value before the kick, first and last ns of the 10 ns after it
proc kick_decay {times quiet kicked} {
    set start $::kick_time
    set slack 1e-15
    if {[lindex $times end] < $start + 10e-9 - $slack} {
        error [format "record ends at %.4f ns, before the end of the window at %.4f ns" \
            [expr {[lindex $times end] * 1e9}] [expr {($start + 10e-9) * 1e9}]]
    }

    set sum 0.0
    set count 0
    foreach time $times base $quiet value $kicked {
        if {$time >= $start - 0.5e-9 - $slack && $time < $start - $slack} {
            set sum [expr {$sum + $value - $base}]
            incr count
        }
    }
    if {$count == 0} {
        error "record holds no sample in the half ns before the kick"
    }
    set reference [expr {$sum / $count}]

    set before 0.0
    set early 0.0
    set late 0.0
    foreach time $times base $quiet value $kicked {
        set deviation [expr {abs($value - $base - $reference)}]
        if {$time < $start - $slack} {
            set before [expr {max($before, $deviation)}]
        } elseif {$time <= $start + 1e-9 + $slack} {
            set early [expr {max($early, $deviation)}]
        } elseif {$time >= $start + 9e-9 - $slack && $time <= $start + 10e-9 + $slack} {
            set late [expr {max($late, $deviation)}]
        }
    }
    if {$before > $::kick_floor} {
        error [format "moves by %.3g V against the quiet run before the kick" $before]
    }
    set reached [expr {$early >= $::kick_reached || $late >= $::kick_floor}]
    set decay [expr {20.0 * log10(max($early, $::kick_floor) / max($late, $::kick_floor))}]
    list $reached $decay $early $late
}

# largest move of the quiet run in the last ns, from its value before the kick time
proc kick_quiet_drift {times quiet} {
    set start $::kick_time
    set slack 1e-15
    set drift 0.0
    dict for {voltage values} $quiet {
        set sum 0.0
        set count 0
        foreach time $times value $values {
            if {$time >= $start - 0.5e-9 - $slack && $time < $start - $slack} {
                set sum [expr {$sum + $value}]
                incr count
            }
        }
        if {$count == 0} {
            error "quiet record holds no sample in the half ns before the kick time"
        }
        set reference [expr {$sum / $count}]
        foreach time $times value $values {
            if {$time >= $start + 9e-9 - $slack && $time <= $start + 10e-9 + $slack} {
                set drift [expr {max($drift, abs($value - $reference))}]
            }
        }
    }
    return $drift
}

# quiet: voltage name to values; kicks: kick name and its dict of voltages, in order
proc kick_figures {times quiet kicks} {
    if {[llength $kicks] == 0} {
        error "no kicked record"
    }
    set lines {}
    set unreached 0
    set least {}
    set kick_index 0
    foreach {kick record} $kicks {
        incr kick_index
        set judged 0
        set voltage_index 0
        dict for {voltage kicked} $record {
            incr voltage_index
            if {![dict exists $quiet $voltage]} {
                error "the quiet run holds no $voltage"
            }
            if {[catch {kick_decay $times [dict get $quiet $voltage] $kicked} result]} {
                error "$kick $voltage: $result"
            }
            lassign $result reached decay early late
            if {!$reached} {
                lappend lines [format "%s %s is not reached by the kick (%.2g V in the first ns, %.2g V in the last)" \
                    $kick $voltage $early $late]
                incr unreached
                continue
            }
            lappend lines [report_line ${kick}_${voltage}_db $decay 1]
            incr judged
            if {$least eq {} || $decay < [lindex $least 0]} {
                set least [list $decay $kick $voltage $kick_index $voltage_index $late]
            }
        }
        if {$judged == 0} {
            error "the $kick kick reaches none of the voltages"
        }
    }
    lassign $least decay kick voltage kick_index voltage_index late
    set which "decay_db is $voltage after the $kick kick"
    if {$late < $::kick_floor} {
        append which ", whose last ns lies under the floor, so it is a lower bound"
    }
    linsert $lines 0 \
        [report_line decay_db $decay 1] \
        [report_line least_kick $kick_index 0] \
        [report_line least_voltage $voltage_index 0] \
        [report_line unreached $unreached 0] \
        [report_line quiet_drift_nv [expr {[kick_quiet_drift $times $quiet] * 1e9}] 4] \
        $which
}

proc kick_record {path} {
    set plot [raw_read $path]
    raw_expect $plot real
    set record [dict create]
    foreach voltage $::kick_voltages {
        dict set record $voltage [raw_vector $plot $voltage]
    }
    list [raw_vector $plot time] $record
}

proc kick_folder {folder} {
    lassign [kick_record [file join $folder kick_quiet.raw]] times quiet
    set kicks {}
    foreach kick $::kick_names {
        lassign [kick_record [file join $folder kick_$kick.raw]] kicked_times record
        if {[llength $kicked_times] != [llength $times]} {
            error "kick_$kick.raw holds [llength $kicked_times] points and kick_quiet.raw [llength $times], the deck must linearize both"
        }
        foreach time $times kicked_time $kicked_times {
            if {abs($time - $kicked_time) > 1e-15} {
                error [format "kick_%s.raw is off the grid of kick_quiet.raw at %.6g ns" $kick [expr {$time * 1e9}]]
            }
        }
        lappend kicks $kick $record
    }
    kick_figures $times $quiet $kicks
}

if {[report_is_main]} {
    report_run kick {kick_folder [report_folder $argv]}
}
