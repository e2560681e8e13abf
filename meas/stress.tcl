# device groups, in the order that they are printed
set stress_groups {
    cell_ce {cell common-emitter}
    cell_cascode {cell cascode}
    driver_ce {driver common-emitter}
    driver_cascode {driver cascode}
    reference reference
}

# the end of the kit card's fitted VCE range
set stress_vce_limit 2.0

# every net that a device of a group lies on, each once, ground (net 0) left out
proc stress_nets {groups} {
    set nets {}
    dict for {group devices} $groups {
        foreach device $devices {
            lappend nets {*}[lrange $device 1 3]
        }
    }
    lsearch -all -inline -not -exact [lsort -unique $nets] 0
}

proc stress_peak {high low} {
    set peak -Inf
    foreach a $high b $low {
        if {$a - $b > $peak} {
            set peak [expr {$a - $b}]
        }
    }
    return $peak
}

# Peak VCE, VCB and forward VBE of each group from the time from to the record's end, each with
# the device that sets it. groups maps each group to its devices as {name collector base
# emitter}, and a terminal on net 0 is at 0 V.
proc stress_peaks {plot groups from} {
    set label [file tail [dict get $plot path]]
    raw_expect $plot real
    set times [raw_vector $plot time]
    if {![string is double -strict $from] || $from < [lindex $times 0] - 1e-15} {
        error [format "%s: the span from %s s starts before the record at %.4f ns" $label $from [expr {[lindex $times 0] * 1e9}]]
    }
    set first 0
    while {$first < [llength $times] && [lindex $times $first] < $from - 1e-15} {
        incr first
    }
    set count [expr {[llength $times] - $first}]
    if {$count < 2} {
        error [format "%s: fewer than two points from %.4f ns on" $label [expr {$from * 1e9}]]
    }

    # terminal nets over the span
    set spans [dict create 0 [lrepeat $count 0.0]]
    foreach net [stress_nets $groups] {
        if {[catch {raw_vector $plot v($net)} values]} {
            error "$label: no vector v($net) for the device stress"
        }
        if {[llength $values] != [llength $times]} {
            error "$label: v($net) holds [llength $values] points and time [llength $times]"
        }
        dict set spans $net [lrange $values $first end]
    }

    # worst device of each group, each junction taken once a pair of nets
    set peaks [dict create]
    set result [dict create]
    foreach {group title} $::stress_groups {
        if {![dict exists $groups $group] || ![llength [dict get $groups $group]]} {
            error "$label: no device in the $title group"
        }
        set worst [dict create devices [llength [dict get $groups $group]]]
        foreach device [dict get $groups $group] {
            lassign $device name collector base emitter
            foreach {key high low} [list vce $collector $emitter vcb $collector $base vbe $base $emitter] {
                set pair [list $high $low]
                if {![dict exists $peaks $pair]} {
                    if {[catch {stress_peak [dict get $spans $high] [dict get $spans $low]} peak] || !(abs($peak) < 1e3)} {
                        error "$label: v($high) - v($low) is not a finite voltage"
                    }
                    dict set peaks $pair $peak
                }
                set peak [dict get $peaks $pair]
                if {![dict exists $worst ${key}_v] || $peak > [dict get $worst ${key}_v]} {
                    dict set worst ${key}_v $peak
                    dict set worst ${key}_device $name
                }
            }
        }
        dict set result $group $worst
    }
    return $result
}

# the group of the highest peak VCE of a record's stress, and that peak
proc stress_worst {stress} {
    set best {}
    foreach {group title} $::stress_groups {
        set vce [dict get $stress $group vce_v]
        if {$best eq "" || $vce > [lindex $best 1]} {
            set best [list $group $vce]
        }
    }
    return $best
}

proc stress_title {group} {
    dict get $::stress_groups $group
}

# Each record holds name, pin_dbm, pout_dbm and stress, in any order. stress_vce_v is taken at
# the two drives that the 11 dBm figures interpolate between, and pin_vce2_dbm where the peak
# VCE of the drives first rises through the limit, linear in the input in dBm between them.
proc stress_figures {records} {
    if {![llength $records]} {
        error "no drives to take the device stress from"
    }
    set grid [large_by_input $records]
    set limit $::stress_vce_limit
    set lines {}

    # every group at every drive
    set peaks {}
    foreach record $grid {
        set stress [dict get $record stress]
        foreach {group title} $::stress_groups {
            set worst [dict get $stress $group]
            lappend lines [format "%s, %s: peak VCE %.3f V (%s), VCB %.3f V (%s), VBE %.3f V (%s), of %d devices" \
                [dict get $record name] $title [dict get $worst vce_v] [dict get $worst vce_device] \
                [dict get $worst vcb_v] [dict get $worst vcb_device] [dict get $worst vbe_v] [dict get $worst vbe_device] \
                [dict get $worst devices]]
        }
        lassign [stress_worst $stress] group vce
        lappend peaks $vce
        lappend lines [format "%s, %.3f dBm in, %.3f dBm out: peak VCE %.3f V, in the %s group" [dict get $record name] \
            [dict get $record pin_dbm] [dict get $record pout_dbm] $vce [stress_title $group]]
    }

    # at the drives that bracket 11 dBm
    set pair [large_bracket $grid]
    if {[llength $pair]} {
        set best {}
        foreach record $pair {
            lassign [stress_worst [dict get $record stress]] group vce
            if {$best eq "" || $vce > [lindex $best 1]} {
                set best [list $record $vce $group]
            }
        }
        lassign $best record vce group
        lappend lines [report_line stress_vce_v $vce 3] \
            [format "stress_vce_v is set by the %s group in %s, of the drives at %.3f and %.3f dBm out that bracket 11 dBm." \
            [stress_title $group] [dict get $record name] [dict get [lindex $pair 0] pout_dbm] [dict get [lindex $pair 1] pout_dbm]]
    } else {
        set powers [lmap record $grid {dict get $record pout_dbm}]
        lappend lines [format "stress_vce_v is not measured because no two drives bracket 11 dBm out (%.2f to %.2f dBm)." \
            [tcl::mathfunc::min {*}$powers] [tcl::mathfunc::max {*}$powers]]
    }

    # input power at the limit
    if {[lindex $peaks 0] >= $limit} {
        lappend lines [format "pin_vce2_dbm is not measured because the lowest drive, %.3f dBm in, already reaches %.3f V." \
            [dict get [lindex $grid 0] pin_dbm] [lindex $peaks 0]]
        return $lines
    }
    for {set index 1} {$index < [llength $grid]} {incr index} {
        set low [lindex $peaks $index-1]
        set high [lindex $peaks $index]
        if {$low < $limit && $high >= $limit} {
            set fraction [expr {($limit - $low) / ($high - $low)}]
            lappend lines [report_line pin_vce2_dbm [large_between [lindex $grid $index-1] [lindex $grid $index] pin_dbm $fraction] 3] \
                [report_line pin_vce2_lower_bound 0 0]
            return $lines
        }
    }
    lappend lines [report_line pin_vce2_dbm [dict get [lindex $grid end] pin_dbm] 3] [report_line pin_vce2_lower_bound 1 0] \
        [format "pin_vce2_dbm is a lower bound, the highest drive, because the peak VCE stays under %.1f V up to there (%.3f V)." \
        $limit [lindex $peaks end]]
}
