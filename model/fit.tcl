# The model's equations (model/slokara_pa.va) once more, so that the fit can evaluate them.
# The enable state is P(8, t/tau), the step response of eight equal first-order sections.

# samples of a cycle for the describing functions; the functions are smooth and periodic, so
# the mid-point rule converges fast (128 points hold the fundamental to 1e-9 relative)
set fit_samples 128

proc fit_positive {name value} {
    if {![string is double -strict $value] || !($value > 0) || $value > 1e300} {
        error "$name must be a positive number, not '$value'"
    }
    return $value
}

# band-pass

# Solves the 3 x 3 system a x = b by Gaussian elimination with partial pivoting.
proc fit_solve3 {a b} {
    set m [lmap row $a value $b {concat $row [list $value]}]
    for {set col 0} {$col < 3} {incr col} {
        set best $col
        for {set row [expr {$col + 1}]} {$row < 3} {incr row} {
            if {abs([lindex $m $row $col]) > abs([lindex $m $best $col])} {
                set best $row
            }
        }
        if {abs([lindex $m $best $col]) < 1e-300} {
            error "singular system"
        }
        set swap [lindex $m $col]
        lset m $col [lindex $m $best]
        lset m $best $swap
        for {set row 0} {$row < 3} {incr row} {
            if {$row == $col} continue
            set factor [expr {[lindex $m $row $col] / [lindex $m $col $col]}]
            for {set k $col} {$k < 4} {incr k} {
                lset m $row $k [expr {[lindex $m $row $k] - $factor * [lindex $m $col $k]}]
            }
        }
    }
    lmap row {0 1 2} {expr {[lindex $m $row 3] / [lindex $m $row $row]}}
}

# points: list of {frequency_hz voltage_gain}. A second-order band-pass of peak g has
#   1/G^2 = (1 - 2 q^2)/g^2 + (q^2/(g^2 f0^2)) f^2 + (q^2 f0^2/g^2) / f^2,
# which is linear in 1, f^2 and 1/f^2, so the fit is a linear least-squares one (frequencies in
# units of 45 GHz to keep the system well scaled). Returns a dict of f0, q and peak.
proc fit_bandpass {points} {
    if {[llength $points] < 3} {
        error "a band-pass fit needs at least three frequencies, not [llength $points]"
    }
    set ata {{0 0 0} {0 0 0} {0 0 0}}
    set atb {0 0 0}
    foreach point $points {
        if {[llength $point] != 2} {
            error "band-pass point '$point' is not a frequency and a gain"
        }
        lassign $point frequency gain
        fit_positive frequency $frequency
        fit_positive gain $gain
        set f [expr {$frequency / 45e9}]
        set row [list 1.0 [expr {$f * $f}] [expr {1.0 / ($f * $f)}]]
        set value [expr {1.0 / ($gain * $gain)}]
        foreach i {0 1 2} {
            foreach j {0 1 2} {
                lset ata $i $j [expr {[lindex $ata $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
            lset atb $i [expr {[lindex $atb $i] + [lindex $row $i] * $value}]
        }
    }
    lassign [fit_solve3 $ata $atb] a b c
    if {!($b > 0) || !($c > 0)} {
        error [format "the gain is not a band-pass (terms %.4g in f^2 and %.4g in 1/f^2)" $b $c]
    }
    set f0 [expr {pow($c / $b, 0.25)}]
    set qg [expr {sqrt($b * $c)}]
    set inverse [expr {$a + 2.0 * $qg}]
    if {!($inverse > 0)} {
        error "the band-pass fit has no finite peak"
    }
    set peak [expr {1.0 / sqrt($inverse)}]
    set q [expr {sqrt($qg) * $peak}]

    # The linear fit weights the skirts, where 1/G^2 is large, so it is refined on the error in
    # dB, which is what the model is judged by.
    set start [list [expr {log($f0)}] [expr {log($q)}] [expr {log($peak)}]]
    lassign [fit_simplex [list fit_bandpass_error $points] $start {0.02 0.2 0.05} 300] logs
    lassign $logs lf lq lp
    dict create f0 [expr {exp($lf) * 45e9}] q [expr {exp($lq)}] peak [expr {exp($lp)}]
}

# As fit_bandpass, with the peak set so that the band-pass passes exactly through the gain at
# one frequency, where the model is judged.
proc fit_bandpass_anchored {points frequency gain} {
    fit_positive frequency $frequency
    fit_positive gain $gain
    set free [fit_bandpass $points]
    set start [list [expr {log([dict get $free f0] / 45e9)}] [expr {log([dict get $free q])}]]
    set error [list apply {{points frequency gain logs} {
        lassign $logs lf lq
        if {abs($lf) > 5 || abs($lq) > 10} {
            return 1e30
        }
        set peak [expr {$gain / [fit_bandpass_gain [expr {exp($lf) * 45e9}] [expr {exp($lq)}] $frequency]}]
        fit_bandpass_error $points [list $lf $lq [expr {log($peak)}]]
    }} $points $frequency $gain]
    lassign [fit_simplex $error $start {0.02 0.2} 300] logs
    lassign $logs lf lq
    set f0 [expr {exp($lf) * 45e9}]
    set q [expr {exp($lq)}]
    dict create f0 $f0 q $q peak [expr {$gain / [fit_bandpass_gain $f0 $q $frequency]}]
}

# sum of squared dB errors of a band-pass; f0 in units of 45 GHz, all three as logarithms
proc fit_bandpass_error {points logs} {
    lassign $logs lf lq lp
    if {abs($lf) > 5 || abs($lq) > 10 || abs($lp) > 50} {
        return 1e30
    }
    set sum 0.0
    foreach point $points {
        lassign $point frequency gain
        set model [expr {exp($lp) * [fit_bandpass_gain [expr {exp($lf) * 45e9}] [expr {exp($lq)}] $frequency]}]
        set sum [expr {$sum + (20.0 * log10($model / $gain)) ** 2}]
    }
    return $sum
}

proc fit_bandpass_gain {f0 q frequency} {
    set ratio [expr {$frequency / $f0 - $f0 / $frequency}]
    expr {1.0 / sqrt(1.0 + $q * $q * $ratio * $ratio)}
}

# AM-AM

proc fit_amam {x kexp vsat p} {
    set xe [expr {$x * (1.0 + $kexp * $x * $x)}]
    set r [expr {$xe * $xe / ($vsat * $vsat)}]
    if {$r > 1.0} {
        return [expr {$xe / (sqrt($r) * pow(1.0 + pow($r, -$p), 0.5 / $p))}]
    }
    expr {$xe / pow(1.0 + pow($r, $p), 0.5 / $p)}
}

# amplitude of the fundamental of y when x = amplitude sin(theta)
proc fit_fundamental {amplitude kexp vsat p} {
    set n $::fit_samples
    set sum 0.0
    for {set k 0} {$k < $n} {incr k} {
        set s [expr {sin(2.0 * acos(-1.0) * ($k + 0.5) / $n)}]
        set sum [expr {$sum + [fit_amam [expr {$amplitude * $s}] $kexp $vsat $p] * $s}]
    }
    expr {2.0 * $sum / $n}
}

# cycle mean of sqrt(x^2 + ecc^2) - ecc when x = amplitude sin(theta)
proc fit_supply_mean {amplitude ecc} {
    set n $::fit_samples
    set sum 0.0
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {$amplitude * sin(2.0 * acos(-1.0) * ($k + 0.5) / $n)}]
        set sum [expr {$sum + sqrt($x * $x + $ecc * $ecc) - $ecc}]
    }
    expr {$sum / $n}
}

# Nelder-Mead simplex on a function of a list of numbers; a fixed count of steps
proc fit_simplex {function start scale steps} {
    set dimension [llength $start]
    set simplex [list $start]
    for {set i 0} {$i < $dimension} {incr i} {
        set vertex $start
        lset vertex $i [expr {[lindex $vertex $i] + [lindex $scale $i]}]
        lappend simplex $vertex
    }
    set values [lmap vertex $simplex {{*}$function $vertex}]
    for {set step 0} {$step < $steps} {incr step} {
        set order [lsort -real -indices $values]
        set simplex [lmap i $order {lindex $simplex $i}]
        set values [lmap i $order {lindex $values $i}]
        set worst [lindex $simplex end]
        set centre [lrepeat $dimension 0.0]
        foreach vertex [lrange $simplex 0 end-1] {
            set centre [lmap c $centre v $vertex {expr {$c + $v / $dimension}}]
        }
        set reflected [lmap c $centre w $worst {expr {2.0 * $c - $w}}]
        set fr [{*}$function $reflected]
        if {$fr < [lindex $values 0]} {
            set expanded [lmap c $centre w $worst {expr {3.0 * $c - 2.0 * $w}}]
            set fe [{*}$function $expanded]
            if {$fe < $fr} {
                lset simplex end $expanded
                lset values end $fe
            } else {
                lset simplex end $reflected
                lset values end $fr
            }
        } elseif {$fr < [lindex $values end-1]} {
            lset simplex end $reflected
            lset values end $fr
        } else {
            set contracted [lmap c $centre w $worst {expr {0.5 * ($c + $w)}}]
            set fc [{*}$function $contracted]
            if {$fc < [lindex $values end]} {
                lset simplex end $contracted
                lset values end $fc
            } else {
                set best [lindex $simplex 0]
                for {set i 1} {$i <= $dimension} {incr i} {
                    set vertex [lmap b $best v [lindex $simplex $i] {expr {0.5 * ($b + $v)}}]
                    lset simplex $i $vertex
                    lset values $i [{*}$function $vertex]
                }
            }
        }
    }
    set best [lindex [lsort -real -indices $values] 0]
    list [lindex $simplex $best] [lindex $values $best]
}

# sum of squared dB errors of the fundamental; parameters are logarithms, so each stays positive
proc fit_amam_error {points logs} {
    lassign $logs lk lv lp
    if {$lk > 50 || $lv > 50 || $lp < log(0.5) || $lp > log(20.0)} {
        return 1e30
    }
    set kexp [expr {exp($lk)}]
    set vsat [expr {exp($lv)}]
    set p [expr {exp($lp)}]
    set sum 0.0
    foreach point $points {
        lassign $point x y
        set model [fit_fundamental $x $kexp $vsat $p]
        if {!($model > 0)} {
            return 1e30
        }
        set sum [expr {$sum + (20.0 * log10($model / $y)) ** 2}]
    }
    return $sum
}

# points: list of {x y1}, the amplitude of the linear drive at the output plane and the
# transistors' output fundamental, both differential volts into 100 ohm. Returns a dict of
# kexp, vsat, p and rms_db, the rms error of the fit in dB.
proc fit_amam_points {points} {
    if {[llength $points] < 3} {
        error "an AM-AM fit needs at least three drives, not [llength $points]"
    }
    set largest 0.0
    set expansion 0.0
    foreach point $points {
        if {[llength $point] != 2} {
            error "AM-AM point '$point' is not a drive and an output"
        }
        lassign $point x y
        fit_positive drive $x
        fit_positive output $y
        set largest [expr {max($largest, $y)}]
        # the largest expansion seen sets the start of kexp: gain 1 + 3/4 kexp x^2
        set expansion [expr {max($expansion, 4.0 * ($y / $x - 1.0) / (3.0 * $x * $x))}]
    }
    set kexp [expr {max($expansion, 1e-3 / ($largest * $largest))}]
    set best {}
    foreach p {1.0 2.0 4.0} {
        foreach headroom {1.0 1.5} {
            set start [list [expr {log($kexp)}] [expr {log($headroom * $largest)}] [expr {log($p)}]]
            lassign [fit_simplex [list fit_amam_error $points] $start {0.7 0.3 0.5} 400] logs error
            if {$best eq "" || $error < [lindex $best 1]} {
                set best [list $logs $error]
            }
        }
    }
    lassign $best logs error
    lassign $logs lk lv lp
    dict create kexp [expr {exp($lk)}] vsat [expr {exp($lv)}] p [expr {exp($lp)}] \
        rms_db [expr {sqrt($error / [llength $points])}]
}

# supply

# cycle mean of sqrt(y^2 + ecc^2) - ecc when x = amplitude sin(theta) and y follows the AM-AM law
proc fit_output_mean {amplitude ecc kexp vsat p} {
    set n $::fit_samples
    set sum 0.0
    for {set k 0} {$k < $n} {incr k} {
        set y [fit_amam [expr {$amplitude * sin(2.0 * acos(-1.0) * ($k + 0.5) / $n)}] $kexp $vsat $p]
        set sum [expr {$sum + sqrt($y * $y + $ecc * $ecc) - $ecc}]
    }
    expr {$sum / $n}
}

# least squares of rows . c = 1 for two or three unknowns
proc fit_normal {rows} {
    set size [llength [lindex $rows 0]]
    set ata [lrepeat $size [lrepeat $size 0.0]]
    set atb [lrepeat $size 0.0]
    foreach row $rows {
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                lset ata $i $j [expr {[lindex $ata $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
            lset atb $i [expr {[lindex $atb $i] + [lindex $row $i]}]
        }
    }
    if {$size == 3} {
        return [fit_solve3 $ata $atb]
    }
    lassign $ata first second
    set det [expr {[lindex $first 0] * [lindex $second 1] - [lindex $first 1] * [lindex $second 0]}]
    if {abs($det) < 1e-300} {
        error "singular system"
    }
    list [expr {([lindex $atb 0] * [lindex $second 1] - [lindex $first 1] * [lindex $atb 1]) / $det}] \
        [expr {([lindex $first 0] * [lindex $atb 1] - [lindex $second 0] * [lindex $atb 0]) / $det}]
}

# points: list of {x icc}; amam: the fitted kexp, vsat and p. The current is
#   iq + kcc <sqrt(x^2 + ecc^2) - ecc> + kout <sqrt(y^2 + ecc^2) - ecc>
# over a cycle, a term in the drive and one in the output. Given ecc the law is linear in iq,
# kcc and kout, fitted on the relative error with neither slope negative; ecc is searched on
# a fixed logarithmic grid from 1 mV to 10 V. Returns a dict of iq, kcc, kout, ecc and rms_pct.
proc fit_supply {points amam} {
    if {[llength $points] < 4} {
        error "a supply fit needs at least four drives, not [llength $points]"
    }
    foreach name {kexp vsat p} {
        if {![dict exists $amam $name]} {
            error "the supply fit needs the AM-AM law's $name"
        }
    }
    dict with amam {}
    foreach point $points {
        if {[llength $point] != 2} {
            error "supply point '$point' is not a drive and a current"
        }
        lassign $point x icc
        if {![string is double -strict $x] || $x < 0} {
            error "drive must be a number of at least zero, not '$x'"
        }
        fit_positive current $icc
    }
    set best {}
    for {set step 0} {$step <= 160} {incr step} {
        set ecc [expr {1e-3 * 10.0 ** ($step / 40.0)}]
        set rows [lmap point $points {
            lassign $point x icc
            list [expr {1.0 / $icc}] [expr {[fit_supply_mean $x $ecc] / $icc}] \
                [expr {[fit_output_mean $x $ecc $kexp $vsat $p] / $icc}]
        }]
        # both slopes, and each alone for where the other would turn negative
        foreach keep {{0 1 2} {0 1} {0 2}} {
            if {[catch {fit_normal [lmap row $rows {lmap i $keep {lindex $row $i}}]} solved]} continue
            set coefficients {0.0 0.0 0.0}
            foreach i $keep value $solved {
                lset coefficients $i $value
            }
            lassign $coefficients iq kcc kout
            if {$iq <= 0 || $kcc < 0 || $kout < 0} continue
            set error 0.0
            foreach row $rows {
                set model [expr {$iq * [lindex $row 0] + $kcc * [lindex $row 1] + $kout * [lindex $row 2]}]
                set error [expr {$error + (100.0 * ($model - 1.0)) ** 2}]
            }
            if {$best eq "" || $error < [dict get $best error]} {
                set best [dict create iq $iq kcc $kcc kout $kout ecc $ecc error $error]
            }
        }
    }
    if {$best eq ""} {
        error "no supply fit with a positive quiescent current and rising terms"
    }
    dict set best rms_pct [expr {sqrt([dict get $best error] / [llength $points])}]
    dict unset best error
    return $best
}

# wake-up

# the regularised lower incomplete gamma function P(n, x) for whole n
proc fit_gamma {n x} {
    set term 1.0
    set sum 1.0
    for {set k 1} {$k < $n} {incr k} {
        set term [expr {$term * $x / $k}]
        set sum [expr {$sum + $term}]
    }
    expr {1.0 - exp(-$x) * $sum}
}

# x at which P(n, x) = level, by bisection
proc fit_gamma_quantile {n level} {
    if {!($level > 0 && $level < 1)} {
        error "level must lie between 0 and 1, not $level"
    }
    set low 0.0
    set high [expr {10.0 * $n + 50.0}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[fit_gamma $n $middle] < $level} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {0.5 * ($low + $high)}
}

# time constant of each of the model's eight enable sections, so that the state comes within
# 3% of its final value at the transistors' wake-up time
proc fit_tau {twake} {
    fit_positive "wake-up time" $twake
    expr {$twake / [fit_gamma_quantile 8 0.97]}
}
