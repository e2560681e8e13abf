set here [file dirname [info script]]
source [file join $here raw.tcl]
source [file join $here tone.tcl]
source [file join $here report.tcl]

set envelope_carrier 45e9
set envelope_vectors {vin vout icc vcc cell1 cell2 cell3 cell4}
set envelope_cells {cell1 cell2 cell3 cell4}
set envelope_kick_time 3e-9
set envelope_window 0.5e-9
set envelope_fewest 4

# The fit spans envelope_span from envelope_skip after the kick. The first ns holds the kick's
# own ring, which falls by over 80 dB within 0.75 ns at tt, far faster than any envelope mode.
set envelope_skip 1e-9
set envelope_span 5e-9

# A window counts while its peak stands envelope_margin over the floor, so that the floor adds
# under 1 dB to it. The two records agree exactly up to the kick, because they share the grid
# and every step, so the floor measured there is normally zero. After the kick their Newton
# iterations part: at fast_cold a 5 mA kick less twice a 2.5 mA kick left a residual of 3e-8 to
# 1.4e-7 V from 1 ns after the kick, the noise of three records, so the floor of one pair is
# taken as at least envelope_least_floor.
set envelope_margin 10.0
set envelope_least_floor 5e-8

# A window whose peak lies more than envelope_trough dB under the line is taken for a trough of a
# beat between sidebands and left out of the next fit, at most envelope_passes times.
set envelope_trough 1.0

# the settling test of large, applied to the quiet record
set envelope_settled_db 0.05
set envelope_settled_pct 1.0
set envelope_passes 5

# The envelope is taken over two carrier periods, stepping by one. A window of one period passes
# tones near half the carrier almost whole, so a parametric pair about 22.5 and 67.5 GHz, which the
# kick can turn in phase, would read as an envelope perturbation that does not decay. Two periods
# put nulls at 22.5 and 67.5 GHz and take a pair 0.4 GHz off them 35 dB down.
set envelope_periods 2

# Complex amplitude at the frequency over each window of periods whole periods, stepping by a
# period, as {centre re im}. Windows start at multiples of the period, and an edge between
# samples is interpolated, so any increasing grid will do.
proc envelope_phasors {times values {frequency 45e9} {periods 1}} {
    set count [llength $times]
    if {$count < 2 || [llength $values] != $count} {
        error [format "times and values differ in length or hold under two points (%d and %d)" $count [llength $values]]
    }
    set period [expr {1.0 / $frequency}]
    set length [expr {$periods * $period}]
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set slack [expr {1e-6 * ([lindex $times end] - [lindex $times 0]) / $count}]
    set first [expr {int(ceil(([lindex $times 0] - $slack) / $period))}]
    set last [expr {int(floor(([lindex $times end] + $slack) / $period)) - $periods}]
    if {$last < $first} {
        error "record is shorter than $periods carrier periods"
    }

    set phasors {}
    set index 0
    for {set n $first} {$n <= $last} {incr n} {
        set start [expr {$n * $period}]
        set stop [expr {$start + $length}]
        while {$index < $count && [lindex $times $index] <= $start + $slack} {
            incr index
        }
        set points [list $start [sample_at $times $values $start]]
        for {set k $index} {$k < $count && [lindex $times $k] < $stop - $slack} {incr k} {
            lappend points [lindex $times $k] [lindex $values $k]
        }
        lappend points $stop [sample_at $times $values $stop]

        set real 0.0
        set imaginary 0.0
        set t0 {}
        foreach {t1 v1} $points {
            set c1 [expr {$v1 * cos($omega * $t1)}]
            set s1 [expr {$v1 * sin($omega * $t1)}]
            if {$t0 ne ""} {
                set real [expr {$real + 0.5 * ($c0 + $c1) * ($t1 - $t0)}]
                set imaginary [expr {$imaginary - 0.5 * ($s0 + $s1) * ($t1 - $t0)}]
            }
            lassign [list $t1 $c1 $s1] t0 c0 s0
        }
        lappend phasors [list [expr {$start + 0.5 * $length}] [expr {2.0 * $real / $length}] \
            [expr {2.0 * $imaginary / $length}]]
    }
    return $phasors
}

# largest envelope of the windows that end before the kick
proc envelope_floor {phasors kick} {
    set floor -1.0
    set half [expr {0.5 * $::envelope_periods / $::envelope_carrier}]
    foreach phasor $phasors {
        lassign $phasor centre real imaginary
        if {$centre + $half <= $kick * (1.0 + 1e-12)} {
            set floor [expr {max($floor, hypot($real, $imaginary))}]
        }
    }
    if {$floor < 0.0} {
        error "no whole window before the kick"
    }
    return $floor
}

# least-squares line, as {slope intercept}, through x y pairs
proc envelope_line {points} {
    if {[catch {least_squares $points} line]} {
        error "the windows' peaks fall at one time"
    }
    lassign $line mx my slope
    list $slope [expr {$my - $slope * $mx}]
}

# Decay of one perturbation after the kick: the peak envelope of each window of the span and its
# time, in dB, a line through them, refitted without the troughs of a beat. The windows are
# taken in order up to the first whose peak no longer stands over the floor.
proc envelope_decay {phasors kick floor} {
    set begin [expr {$kick + $::envelope_skip}]
    set windows [expr {int(round($::envelope_span / $::envelope_window))}]
    set peaks [lrepeat $windows {}]
    foreach phasor $phasors {
        lassign $phasor centre real imaginary
        set k [expr {int(floor(($centre - $begin) / $::envelope_window))}]
        if {$centre <= $begin || $k >= $windows} {
            continue
        }
        set magnitude [expr {hypot($real, $imaginary)}]
        if {[lindex $peaks $k] eq "" || $magnitude > [lindex $peaks $k 1]} {
            lset peaks $k [list $centre $magnitude]
        }
    }
    set points {}
    foreach peak $peaks {
        if {$peak eq ""} {
            error [format "the record ends before %.4f ns, the end of the fit" [expr {($begin + $::envelope_span) * 1e9}]]
        }
        lassign $peak time magnitude
        if {$magnitude <= $::envelope_margin * $floor} {
            break
        }
        lappend points [expr {$time * 1e9}] [expr {20.0 * log10($magnitude)}]
    }
    set used [expr {[llength $points] / 2}]

    # A perturbation that falls under the floor's margin within too few windows to fit decays at
    # least as fast as a line from the first window's peak to that margin at the end of the
    # window where it fell, which is taken as a lower bound. Where even the first window lies
    # under the margin, the peak of the last half ns before the fit stands in for it, the kick's
    # own ring included.
    set from $begin
    if {$used == 0} {
        set before {}
        foreach phasor $phasors {
            lassign $phasor centre real imaginary
            if {$centre > $begin - $::envelope_window && $centre <= $begin} {
                set magnitude [expr {hypot($real, $imaginary)}]
                if {$before eq "" || $magnitude > [lindex $before 1]} {
                    set before [list $centre $magnitude]
                }
            }
        }
        if {$before ne "" && [lindex $before 1] > $::envelope_margin * $floor} {
            set points [list [expr {[lindex $before 0] * 1e9}] [expr {20.0 * log10([lindex $before 1])}]]
            set from [expr {$begin - $::envelope_window}]
        }
    }
    if {[llength $points] && [llength $points] / 2 < $::envelope_fewest} {
        set start [lindex $points 0]
        set end [expr {($begin + ($used + 1) * $::envelope_window) * 1e9}]
        set rate [expr {([lindex $points 1] - 20.0 * log10($::envelope_margin * $floor)) / ($end - $start)}]
        return [dict create rate $rate lower_bound 1 used_floor $floor windows $used kept $used \
            first [expr {10.0 ** ([lindex $points 1] / 20.0)}] \
            from $from until [expr {$begin + max($used, 1) * $::envelope_window}]]
    }
    if {$used < $::envelope_fewest} {
        error [format "%d windows of %.1f ns stand %.0f dB over the floor of %.3g V from %.1f ns after the kick, fewer than %d" \
            $used [expr {$::envelope_window * 1e9}] [expr {20.0 * log10($::envelope_margin)}] $floor \
            [expr {$::envelope_skip * 1e9}] $::envelope_fewest]
    }

    # troughs out
    set kept $points
    for {set pass 0} {$pass < $::envelope_passes} {incr pass} {
        lassign [envelope_line $kept] slope intercept
        set next {}
        foreach {x y} $points {
            if {$y - ($intercept + $slope * $x) >= -$::envelope_trough} {
                lappend next $x $y
            }
        }
        if {[llength $next] / 2 < $::envelope_fewest || $next eq $kept} {
            break
        }
        set kept $next
    }
    lassign [envelope_line $kept] slope
    set rate [expr {-$slope}]
    if {![string is double -strict $rate] || abs($rate) > 1e6} {
        error "decay rate '$rate' is not a finite number"
    }
    dict create rate $rate lower_bound 0 used_floor $floor windows $used kept [expr {[llength $kept] / 2}] \
        first [expr {10.0 ** ([lindex $points 1] / 20.0)}] \
        from $begin until [expr {$begin + $used * $::envelope_window}]
}

# Offset from the carrier of the strongest sideband over the fitted span, with its decay taken
# back out: a coarse scan of the envelope's spectrum to envelope_reach either side, refined by a
# parabola through the peak and its neighbours. Positive offsets lie above the carrier.
set envelope_reach 10e9
set envelope_resolution 0.05e9

proc envelope_sideband {phasors from until rate} {
    set sigma [expr {$rate * 1e9 / (20.0 / log(10.0))}]
    set samples {}
    foreach phasor $phasors {
        lassign $phasor centre real imaginary
        if {$centre > $from && $centre < $until} {
            set gain [expr {exp($sigma * ($centre - $from))}]
            lappend samples $centre [expr {$real * $gain}] [expr {$imaginary * $gain}]
        }
    }
    if {[llength $samples] < 6} {
        error "fewer than two carrier periods to take the sideband from"
    }
    set steps [expr {int(round($::envelope_reach / $::envelope_resolution))}]
    set spectrum {}
    for {set k -$steps} {$k <= $steps} {incr k} {
        set omega [expr {2.0 * acos(-1.0) * $k * $::envelope_resolution}]
        set sr 0.0
        set si 0.0
        foreach {time real imaginary} $samples {
            set angle [expr {$omega * ($time - $from)}]
            set c [expr {cos($angle)}]
            set s [expr {sin($angle)}]
            set sr [expr {$sr + $real * $c + $imaginary * $s}]
            set si [expr {$si + $imaginary * $c - $real * $s}]
        }
        lappend spectrum [expr {hypot($sr, $si)}]
    }
    set best 0
    for {set k 1} {$k < [llength $spectrum]} {incr k} {
        if {[lindex $spectrum $k] > [lindex $spectrum $best]} {
            set best $k
        }
    }
    set shift 0.0
    if {$best > 0 && $best < [llength $spectrum] - 1} {
        set a [lindex $spectrum $best-1]
        set b [lindex $spectrum $best]
        set c [lindex $spectrum $best+1]
        set curvature [expr {$a - 2.0 * $b + $c}]
        if {$curvature < 0.0} {
            set shift [expr {0.5 * ($a - $c) / $curvature}]
        }
    }
    expr {($best - $steps + $shift) * $::envelope_resolution}
}

# carrier amplitude over the whole periods of a window
proc envelope_amplitude {times values start stop} {
    set sum 0.0
    set count 0
    foreach phasor [envelope_phasors $times $values $::envelope_carrier] {
        lassign $phasor centre real imaginary
        if {$centre > $start && $centre < $stop} {
            set sum [expr {$sum + hypot($real, $imaginary)}]
            incr count
        }
    }
    if {$count == 0} {
        error "no whole carrier period in the window"
    }
    expr {$sum / $count}
}

# Figures of a quiet and a kicked record on one grid, each a dict of the vectors. Powers are
# those of the quiet record in the ns before the kick, into 100 ohm.
proc envelope_figures {times quiet kicked} {
    set kick $::envelope_kick_time
    foreach name $::envelope_vectors {
        foreach record {quiet kicked} {
            if {![dict exists [set $record] $name]} {
                error "the $record record holds no $name"
            }
            if {[llength [dict get [set $record] $name]] != [llength $times]} {
                error "$name of the $record record does not match its time points"
            }
        }
    }
    uniform_step $times
    if {[lindex $times 0] > $kick - 1e-9} {
        error [format "record starts at %.4f ns, less than 1 ns before the kick" [expr {[lindex $times 0] * 1e9}]]
    }

    set result [dict create]
    set least {}
    foreach cell $::envelope_cells {
        set difference [lmap a [dict get $kicked $cell] b [dict get $quiet $cell] {expr {$a - $b}}]
        set phasors [envelope_phasors $times $difference $::envelope_carrier $::envelope_periods]
        set floor [envelope_floor $phasors $kick]
        # a cell that the kick leaves under the floor's margin from half a ns on is not judged
        if {[catch {envelope_decay $phasors $kick [expr {max($floor, $::envelope_least_floor)}]} decay]} {
            if {[string match "0 windows of *" $decay]} {
                dict set result $cell [dict create unreached 1 floor $floor message $decay]
                continue
            }
            error "$cell: $decay"
        }
        dict set decay unreached 0
        dict set decay floor $floor
        dict set decay sideband [envelope_sideband $phasors [dict get $decay from] [dict get $decay until] \
            [dict get $decay rate]]
        dict set result $cell $decay
        if {$least eq "" || [dict get $decay rate] < [lindex $least 1]} {
            set least [list $cell [dict get $decay rate]]
        }
    }

    if {$least eq ""} {
        error "the kick reaches no cell: [join [lmap cell $::envelope_cells {format "%s: %s" $cell [dict get $result $cell message]}] {; }]"
    }

    set from [expr {$kick - 1e-9}]
    set vin [envelope_amplitude $times [dict get $quiet vin] $from $kick]
    set vout [envelope_amplitude $times [dict get $quiet vout] $from $kick]
    set icc [window_mean $times [dict get $quiet icc] $from $kick]
    set vcc [window_mean $times [dict get $quiet vcc] $from $kick]
    if {!($vin > 0.0) || !($vout > 0.0) || !($icc > 0.0) || !($vcc > 0.0)} {
        error "no drive, output or supply in the quiet record"
    }

    # the drive must have settled, as large requires: the quiet record's last ns against the ns
    # before the kick
    set end [lindex $times end]
    set late_vout [envelope_amplitude $times [dict get $quiet vout] [expr {$end - 1e-9}] $end]
    set late_icc [window_mean $times [dict get $quiet icc] [expr {$end - 1e-9}] $end]
    set moved [expr {20.0 * log10($late_vout / $vout)}]
    if {abs($moved) > $::envelope_settled_db} {
        error [format "the quiet record's output moved %.3f dB from the ns before the kick to its last ns (limit %.2f dB)" \
            $moved $::envelope_settled_db]
    }
    set moved [expr {100.0 * ($late_icc / $icc - 1.0)}]
    if {abs($moved) > $::envelope_settled_pct} {
        error [format "the quiet record's supply current moved %.2f%% from the ns before the kick to its last ns (limit %.0f%%)" \
            $moved $::envelope_settled_pct]
    }
    set available [expr {$vin ** 2 / (8.0 * 100.0)}]
    set output [expr {$vout ** 2 / (2.0 * 100.0)}]

    lassign $least cell rate
    set floor [tcl::mathfunc::max {*}[lmap name $::envelope_cells {dict get $result $name floor}]]
    dict merge $result [dict create decay_db_per_ns $rate least_cell [string range $cell 4 end] \
        decay_lower_bound [dict get $result $cell lower_bound] \
        sideband_hz [dict get $result $cell sideband] floor_v $floor \
        pin_dbm [expr {10.0 * log10($available / 1e-3)}] pout_dbm [expr {10.0 * log10($output / 1e-3)}] \
        gain_db [expr {10.0 * log10($output / $available)}] icc_a $icc vcc_v $vcc \
        pae_pct [expr {100.0 * ($output - $available) / ($icc * $vcc)}]]
}

proc envelope_record {path} {
    set plot [raw_read $path]
    raw_expect $plot real
    set record [dict create]
    foreach name $::envelope_vectors {
        dict set record $name [raw_vector $plot $name]
    }
    list [raw_vector $plot time] $record
}

proc envelope_pair {quiet_path kicked_path} {
    lassign [envelope_record $quiet_path] times quiet
    lassign [envelope_record $kicked_path] kicked_times kicked
    if {[llength $kicked_times] != [llength $times]} {
        error "the kicked record holds [llength $kicked_times] points and the quiet one [llength $times], the deck must linearize both"
    }
    foreach time $times kicked_time $kicked_times {
        if {abs($time - $kicked_time) > 1e-15} {
            error [format "the kicked record is off the grid of the quiet one at %.6g ns" [expr {$time * 1e9}]]
        }
    }
    envelope_figures $times $quiet $kicked
}

proc envelope_lines {result} {
    set lines {}
    foreach cell $::envelope_cells {
        if {[dict get $result $cell unreached]} {
            lappend lines "$cell is not judged: [dict get $result $cell message]"
        } else {
            lappend lines [report_line ${cell}_db_per_ns [dict get $result $cell rate] 3]
        }
    }
    set cell cell[dict get $result least_cell]
    set decay [dict get $result $cell]
    lappend lines [report_line decay_db_per_ns [dict get $result decay_db_per_ns] 3] \
        [report_line least_cell [dict get $result least_cell] 0] \
        [report_line decay_lower_bound [dict get $result decay_lower_bound] 0] \
        [report_line sideband_ghz [expr {1e-9 * [dict get $result sideband_hz]}] 3] \
        [report_line floor_uv [expr {1e6 * [dict get $result floor_v]}] 4] \
        [report_line pin_dbm [dict get $result pin_dbm] 3] \
        [report_line pout_dbm [dict get $result pout_dbm] 3] \
        [format "decay_db_per_ns is %s's, a line through %d of the %d windows of %.1f ns from %.1f ns after the kick that stand over the floor of %.3g V, the first at %.3g V, and its strongest sideband lies %.3f GHz %s the carrier" \
            $cell [dict get $decay kept] [dict get $decay windows] [expr {$::envelope_window * 1e9}] \
            [expr {$::envelope_skip * 1e9}] [dict get $decay used_floor] [dict get $decay first] \
            [expr {1e-9 * abs([dict get $decay sideband])}] [expr {[dict get $decay sideband] >= 0 ? "above" : "below"}]]
    if {[dict get $result decay_lower_bound]} {
        lappend lines "decay_db_per_ns is a lower bound, because $cell's envelope falls under the floor's margin within fewer than $::envelope_fewest windows"
    }
    return $lines
}

if {[report_is_main]} {
    report_run envelope {
        set folder [report_folder $argv]
        envelope_lines [envelope_pair [file join $folder quiet envelope.raw] [file join $folder kicked envelope.raw]]
    }
}
