proc uniform_step {times} {
    set count [llength $times]
    if {$count < 2} {
        error "record holds fewer than two points"
    }
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    if {$step <= 0} {
        error "time does not increase"
    }
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {abs($time - $previous - $step) > 1e-6 * $step} {
            error [format "time step is not uniform near %.6g ns, the record must be linearised" [expr {$time * 1e9}]]
        }
        set previous $time
    }
    return $step
}

# sample indices that bound a window on a uniform grid
proc window_span {times step start stop} {
    set origin [lindex $times 0]
    set begin [expr {int(round(($start - $origin) / $step))}]
    set end [expr {int(round(($stop - $origin) / $step))}]
    if {$begin < 0 || $end > [llength $times] - 1 || $end <= $begin} {
        error [format "window %.4f to %.4f ns lies outside the record (%.4f to %.4f ns)" \
            [expr {$start * 1e9}] [expr {$stop * 1e9}] [expr {$origin * 1e9}] [expr {[lindex $times end] * 1e9}]]
    }
    foreach index [list $begin $end] edge [list $start $stop] {
        if {abs([lindex $times $index] - $edge) > 1e-3 * $step} {
            error [format "window edge %.6f ns falls between samples" [expr {$edge * 1e9}]]
        }
    }
    list $begin $end
}

# Trapezoidal sum over whole periods, so a cosine of amplitude A and
# phase p comes back as A exp(jp), free of DC and harmonics.
proc tone_phasor {times values begin end frequency} {
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set real 0.0
    set imaginary 0.0
    for {set index $begin} {$index <= $end} {incr index} {
        set weight [expr {($index == $begin || $index == $end) ? 0.5 : 1.0}]
        set angle [expr {$omega * [lindex $times $index]}]
        set value [expr {$weight * [lindex $values $index]}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary - $value * sin($angle)}]
    }
    set scale [expr {2.0 / ($end - $begin)}]
    list [expr {$real * $scale}] [expr {$imaginary * $scale}]
}

# largest index whose time is at or before the given time
proc time_index {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0]} {
        return -1
    }
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return $low
}

proc sample_at {times values time} {
    # rounding of the last digit must not push an edge off the record
    set slack [expr {1e-6 * ([lindex $times end] - [lindex $times 0]) / [llength $times]}]
    if {$time < [lindex $times 0] && $time > [lindex $times 0] - $slack} {
        return [lindex $values 0]
    }
    if {$time > [lindex $times end] && $time < [lindex $times end] + $slack} {
        return [lindex $values end]
    }
    set index [time_index $times $time]
    if {$index < 0 || $time > [lindex $times end]} {
        error [format "%.6g ns lies outside the record" [expr {$time * 1e9}]]
    }
    if {$index == [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# time-weighted mean, any grid, edges interpolated
proc window_mean {times values start stop} {
    if {$stop <= $start} {
        error "empty averaging window"
    }
    set points [list [list $start [sample_at $times $values $start]]]
    set first [expr {[time_index $times $start] + 1}]
    set last [time_index $times $stop]
    for {set index $first} {$index <= $last} {incr index} {
        set time [lindex $times $index]
        if {$time > $start && $time < $stop} {
            lappend points [list $time [lindex $values $index]]
        }
    }
    lappend points [list $stop [sample_at $times $values $stop]]
    set area 0.0
    lassign [lindex $points 0] t0 v0
    foreach point [lrange $points 1 end] {
        lassign $point t1 v1
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        set t0 $t1
        set v0 $v1
    }
    expr {$area / ($stop - $start)}
}

# least-squares line through x y pairs, as {mean x, mean y, slope}
proc least_squares {points} {
    set n [expr {[llength $points] / 2}]
    if {$n < 2} {
        error "a line needs at least two points"
    }
    set sx 0.0
    set sy 0.0
    foreach {x y} $points {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach {x y} $points {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx <= 0.0} {
        error "every point lies at one x"
    }
    list $mx $my [expr {$sxy / $sxx}]
}
