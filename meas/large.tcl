set here [file dirname [info script]]
source [file join $here raw.tcl]
source [file join $here complex.tcl]
source [file join $here tone.tcl]
source [file join $here report.tcl]
source [file join $here spur.tcl]
source [file join $here stress.tcl]

proc large_window {times step vectors stop {frequency 45e9}} {
    lassign [window_span $times $step [expr {$stop - 1e-9}] $stop] begin end
    set window [dict create]
    foreach name {vin vout} {
        set phasor [tone_phasor $times [dict get $vectors $name] $begin $end $frequency]
        dict set window $name [complex_magnitude $phasor]
    }
    foreach name {icc vcc} {
        dict set window $name [window_mean $times [dict get $vectors $name] \
            [lindex $times $begin] [lindex $times $end]]
    }
    return $window
}

# the settled span of a record, from its first settling window to its end
proc large_settled_from {stop} {
    expr {$stop - 5e-9 - 1e-9}
}

proc large_record {plot} {
    set label [file tail [dict get $plot path]]
    raw_expect $plot real
    set times [raw_vector $plot time]
    foreach name {vin vout icc vcc vcell} {
        dict set vectors $name [raw_vector $plot $name]
    }
    set step [uniform_step $times]

    # settled windows
    set stop [lindex $times end]
    set late [large_window $times $step $vectors $stop]
    set early [large_window $times $step $vectors [expr {$stop - 5e-9}]]
    foreach window [list $early $late] {
        if {[dict get $window vin] <= 0 || [dict get $window vout] <= 0} {
            error "$label: no 45 GHz tone on vin or vout"
        }
        if {[dict get $window icc] <= 0 || [dict get $window vcc] <= 0} {
            error "$label: supply current or voltage is not positive"
        }
    }
    set moved [expr {20.0 * log10([dict get $late vout] / [dict get $early vout])}]
    if {abs($moved) > 0.05} {
        error [format "%s refused: output fundamental moved %.3f dB between windows 5 ns apart (limit 0.05 dB)" $label $moved]
    }
    set moved [expr {100.0 * ([dict get $late icc] / [dict get $early icc] - 1.0)}]
    if {abs($moved) > 1.0} {
        error [format "%s refused: supply current moved %.2f%% between windows 5 ns apart (limit 1%%)" $label $moved]
    }

    # cell 1's differential output swing at the carrier in the late window, its load line
    set powers [large_powers $label $late]
    lassign [window_span $times $step [expr {$stop - 1e-9}] $stop] begin end
    dict set powers cell_v [complex_magnitude [tone_phasor $times [dict get $vectors vcell] $begin $end 45e9]]

    # largest tone off the carrier's harmonics, in cell 1 and at the pins
    foreach {name key} {vcell cell vout pins} {
        set spur [spur_largest $times [dict get $vectors $name] [lindex $times 0] $stop]
        dict set powers spur_${key}_dbc [dict get $spur dbc]
        dict set powers spur_${key}_hz [dict get $spur frequency]
    }
    return $powers
}

# the largest spur of any drive, in cell 1 and at the pins
proc large_spurs {records} {
    if {![llength $records]} {
        error "no drives to take spurs from"
    }
    set lines {}
    foreach key {cell pins} {
        set worst [lindex [lsort -real -decreasing -index 1 [lmap record $records {
            list [dict get $record name] [dict get $record spur_${key}_dbc] [dict get $record spur_${key}_hz]
        }]] 0]
        lassign $worst name dbc hz
        lappend lines [report_line spur_${key}_dbc $dbc 3] [format "spur_${key}_dbc is %.1f dBc at %.2f GHz, in %s" $dbc [expr {1e-9 * $hz}] $name]
    }
    return $lines
}

# powers of a window: vin is the source's differential EMF and vout the voltage across the
# 100 ohm load
proc large_powers {label window} {
    set available [expr {[dict get $window vin] ** 2 / (8.0 * 100.0)}]
    set output [expr {[dict get $window vout] ** 2 / (2.0 * 100.0)}]
    set supply [expr {[dict get $window vcc] * [dict get $window icc]}]
    dict create name $label \
        pin_dbm [expr {10.0 * log10($available / 1e-3)}] \
        pout_dbm [expr {10.0 * log10($output / 1e-3)}] \
        gain_db [expr {10.0 * log10($output / $available)}] \
        pae_pct [expr {100.0 * ($output - $available) / $supply}] \
        icc_a [dict get $window icc] vcc_v [dict get $window vcc]
}

proc large_by_input {records} {
    lmap entry [lsort -real -index 1 [lmap record $records {list $record [dict get $record pin_dbm]}]] {
        lindex $entry 0
    }
}

# the first two neighbouring drives, in order of input, whose output rises through 11 dBm, or
# none
proc large_bracket {records} {
    set grid [large_by_input $records]
    for {set index 1} {$index < [llength $grid]} {incr index} {
        set previous [lindex $grid $index-1]
        set record [lindex $grid $index]
        if {[dict get $previous pout_dbm] < 11.0 && [dict get $record pout_dbm] >= 11.0} {
            return [list $previous $record]
        }
    }
    return {}
}

proc large_between {record next key fraction} {
    set low [dict get $record $key]
    expr {$low + $fraction * ([dict get $next $key] - $low)}
}

# small is the small-signal gain in dB, and the records may come in any order. OP1dB is
# interpolated only between drives at most 2 dB apart in input; across a wider step the output
# of the drive under it is printed as a lower bound.
proc large_figures {small records} {
    if {![string is double -strict $small]} {
        error "small-signal gain '$small' is not a number"
    }
    if {[llength $records] < 2} {
        error "the figures need at least two drives, not [llength $records]"
    }
    set grid [large_by_input $records]
    set lines [list [report_line gain_ss_db $small]]

    # output 1 dB compression
    set compressions [lmap record $grid {expr {$small - [dict get $record gain_db]}}]
    set over [lsearch -exact [lmap c $compressions {expr {$c >= 1.0}}] 1]
    if {$over == 0} {
        lappend lines [format "op1db_dbm is not measured because the lowest drive is already %.2f dB compressed." [lindex $compressions 0]]
    } elseif {$over < 0} {
        set highest [tcl::mathfunc::max {*}[lmap record $grid {dict get $record pout_dbm}]]
        lappend lines [report_line op1db_dbm $highest] [report_line op1db_lower_bound 1 0]
        lappend lines [format "op1db_dbm is a lower bound, the highest output of the drives, because the gain stays within 1 dB of the small-signal gain up to there (%.2f dB compression at the highest drive)." [lindex $compressions end]]
    } else {
        set low [lindex $grid $over-1]
        set high [lindex $grid $over]
        if {[dict get $high pin_dbm] - [dict get $low pin_dbm] <= 2.0 + 1e-9} {
            set before [lindex $compressions $over-1]
            set fraction [expr {(1.0 - $before) / ([lindex $compressions $over] - $before)}]
            lappend lines [report_line op1db_dbm [large_between $low $high pout_dbm $fraction]] \
                [report_line op1db_lower_bound 0 0]
        } else {
            lappend lines [report_line op1db_dbm [dict get $low pout_dbm]] [report_line op1db_lower_bound 1 0] \
                [format "op1db_dbm is a lower bound, the output of the drive under the 1 dB point, because the gain falls 1 dB under its small-signal value between %.2f and %.2f dBm out, drives %.1f dB apart." \
                [dict get $low pout_dbm] [dict get $high pout_dbm] [expr {[dict get $high pin_dbm] - [dict get $low pin_dbm]}]]
        }
    }

    # at 11 dBm output
    set pair [large_bracket $grid]
    if {[llength $pair]} {
        lassign $pair previous record
        set low [dict get $previous pout_dbm]
        set fraction [expr {(11.0 - $low) / ([dict get $record pout_dbm] - $low)}]
        set gain [large_between $previous $record gain_db $fraction]
        lappend lines [report_line compression_db [expr {$small - $gain}]]
        lappend lines [report_line pae_pct [large_between $previous $record pae_pct $fraction]]
        lappend lines [report_line pin_11_dbm [large_between $previous $record pin_dbm $fraction]]
    } else {
        set powers [lmap record $grid {dict get $record pout_dbm}]
        lappend lines [format "compression_db, pae_pct and pin_11_dbm are not measured because the output power of the drives (%.2f to %.2f dBm) does not rise through 11 dBm." \
            [tcl::mathfunc::min {*}$powers] [tcl::mathfunc::max {*}$powers]]
    }

    lappend lines [report_line pout_dbm [dict get [lindex $grid end] pout_dbm]]
    return $lines
}
