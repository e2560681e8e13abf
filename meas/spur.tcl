source [file join [file dirname [info script]] tone.tcl]

# Every harmonic of the carrier, DC included, is left out of the search to spur_guard either
# side. A short window widens the guard to the main lobe of the Blackman-Harris window
# (4 bins) plus one bin, so that the skirt of a harmonic never reads as a spur.
set spur_guard 1.5e9
set spur_fewest 4096

# radix-2, in place on the bit-reversed samples
proc spur_fft {samples} {
    set count [llength $samples]
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }
    if {$count < 2 || (1 << $bits) != $count} {
        error "the transform needs a power of two of samples, not $count"
    }

    # bit reversal
    set order {}
    for {set index 0} {$index < $count} {incr index} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | (($index >> $bit) & 1)}]
        }
        lappend order $reversed
    }
    set real [lmap index $order {lindex $samples $index}]
    set imaginary [lrepeat $count 0.0]

    # twiddles
    set angle [expr {-2.0 * acos(-1.0) / $count}]
    set cosines {}
    set sines {}
    for {set index 0} {$index < $count / 2} {incr index} {
        lappend cosines [expr {cos($angle * $index)}]
        lappend sines [expr {sin($angle * $index)}]
    }

    # butterflies
    for {set half 1} {$half < $count} {set half $span} {
        set span [expr {2 * $half}]
        set stride [expr {$count / $span}]
        for {set j 0} {$j < $half} {incr j} {
            set wr [lindex $cosines [expr {$j * $stride}]]
            set wi [lindex $sines [expr {$j * $stride}]]
            for {set i $j} {$i < $count} {incr i $span} {
                set k [expr {$i + $half}]
                set xr [lindex $real $k]
                set xi [lindex $imaginary $k]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $real $i]
                set ui [lindex $imaginary $i]
                lset real $k [expr {$ur - $tr}]
                lset imaginary $k [expr {$ui - $ti}]
                lset real $i [expr {$ur + $tr}]
                lset imaginary $i [expr {$ui + $ti}]
            }
        }
    }
    list $real $imaginary
}

# A parabola through the log magnitudes of a bin and its neighbours reads a tone between
# bins of the Blackman-Harris window to 0.04 dB, where the bin alone may lose 0.8 dB.
proc spur_peak {magnitudes bin} {
    set below [lindex $magnitudes $bin-1]
    set centre [lindex $magnitudes $bin]
    set above [lindex $magnitudes $bin+1]
    if {$below <= 0.0 || $centre <= 0.0 || $above <= 0.0} {
        return [list 0.0 $centre]
    }
    set a [expr {log($below)}]
    set b [expr {log($centre)}]
    set c [expr {log($above)}]
    set curvature [expr {$a - 2.0 * $b + $c}]
    if {$curvature >= 0.0} {
        return [list 0.0 $centre]
    }
    set offset [expr {0.5 * ($a - $c) / $curvature}]
    list $offset [expr {exp($b - 0.25 * ($a - $c) * $offset)}]
}

proc spur_largest {times values start stop {carrier 45e9} {top 200e9}} {
    foreach {name value} [list start $start stop $stop carrier $carrier top $top] {
        if {![string is double -strict $value]} {
            error "$name '$value' is not a number"
        }
    }
    if {$carrier <= 0.0 || $top <= 0.0} {
        error "carrier and top must be positive"
    }
    if {[llength $times] != [llength $values]} {
        error [format "times and values differ in length (%d and %d)" [llength $times] [llength $values]]
    }
    set index 0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "point $index of the record is not a number: '$value'"
        }
        incr index
    }
    set step [uniform_step $times]
    lassign [window_span $times $step $start $stop] begin end

    # the largest power of two of samples that fits, ending at stop
    set count 1
    while {2 * $count <= $end - $begin + 1} {
        set count [expr {2 * $count}]
    }
    if {$count < $::spur_fewest} {
        error [format "window %.4f to %.4f ns holds %d samples, fewer than %d" \
            [expr {$start * 1e9}] [expr {$stop * 1e9}] [expr {$end - $begin + 1}] $::spur_fewest]
    }
    set begin [expr {$end - $count + 1}]

    # frequency grid
    set resolution [expr {1.0 / ($count * $step)}]
    set nyquist [expr {0.5 / $step}]
    set reach [expr {max($::spur_guard / $resolution, 5.0)}]
    if {$top > $nyquist} {
        error [format "top %.4g GHz lies above the Nyquist frequency %.4g GHz" [expr {$top * 1e-9}] [expr {$nyquist * 1e-9}]]
    }
    if {$carrier <= $reach * $resolution} {
        error [format "carrier %.4g GHz lies within the guard of DC" [expr {$carrier * 1e-9}]]
    }
    if {$carrier + $reach * $resolution >= $nyquist} {
        error [format "carrier %.4g GHz and its guard reach the Nyquist frequency %.4g GHz" \
            [expr {$carrier * 1e-9}] [expr {$nyquist * 1e-9}]]
    }

    # windowed spectrum
    set a0 0.35875
    set a1 0.48829
    set a2 0.14128
    set a3 0.01168
    set angle [expr {2.0 * acos(-1.0) / $count}]
    set samples {}
    set gain 0.0
    set scale 0.0
    for {set n 0} {$n < $count} {incr n} {
        set weight [expr {$a0 - $a1 * cos($angle * $n) + $a2 * cos(2.0 * $angle * $n) - $a3 * cos(3.0 * $angle * $n)}]
        set value [lindex $values [expr {$begin + $n}]]
        lappend samples [expr {$weight * $value}]
        set gain [expr {$gain + $weight}]
        set scale [expr {max($scale, abs($value))}]
    }
    lassign [spur_fft $samples] real imaginary
    set last [expr {min($count / 2, int(max($top, $carrier) / $resolution) + 6)}]
    set magnitudes {}
    for {set bin 0} {$bin <= $last} {incr bin} {
        lappend magnitudes [expr {2.0 * hypot([lindex $real $bin], [lindex $imaginary $bin]) / $gain}]
    }

    # carrier
    set nearest [expr {int(round($carrier / $resolution))}]
    set centre $nearest
    for {set bin [expr {$nearest - 2}]} {$bin <= $nearest + 2} {incr bin} {
        if {[lindex $magnitudes $bin] > [lindex $magnitudes $centre]} {
            set centre $bin
        }
    }
    set peak [lindex $magnitudes $centre]
    set amplitude [lindex [spur_peak $magnitudes $centre] 1]
    set message [format "no %.4g GHz carrier in the window %.4f to %.4f ns" \
        [expr {$carrier * 1e-9}] [expr {[lindex $times $begin] * 1e9}] [expr {$stop * 1e9}]]
    if {$amplitude <= 1e-12 * $scale} {
        error $message
    }

    # A tone in this window falls at least 22 dB within 3 bins of its peak, and the leakage of
    # a tone elsewhere falls far less, so a peak that falls less than 20 dB is no carrier.
    if {$peak <= [lindex $magnitudes $centre-1] || $peak < [lindex $magnitudes $centre+1] \
            || $peak < 10.0 * [lindex $magnitudes $centre-3] || $peak < 10.0 * [lindex $magnitudes $centre+3]} {
        error $message
    }

    # largest peak off the harmonics
    set highest [expr {min(int($top / $resolution), $count / 2 - 1)}]
    set spur {}
    set floor {}
    for {set bin 1} {$bin <= $highest} {incr bin} {
        set harmonic [expr {round($bin * $resolution / $carrier)}]
        if {abs($bin - $harmonic * $carrier / $resolution) <= $reach} {
            continue
        }
        set magnitude [lindex $magnitudes $bin]
        if {$floor eq {} || $magnitude > [lindex $floor 1]} {
            set floor [list 0.0 $magnitude $bin]
        }
        if {$magnitude <= [lindex $magnitudes $bin-1] || $magnitude < [lindex $magnitudes $bin+1]} {
            continue
        }
        set candidate [concat [spur_peak $magnitudes $bin] $bin]
        if {$spur eq {} || [lindex $candidate 1] > [lindex $spur 1]} {
            set spur $candidate
        }
    }

    # A spectrum without a peak off the harmonics reads its highest bin there, the floor.
    if {$spur eq {}} {
        set spur $floor
    }
    if {$spur eq {}} {
        error [format "no bin between the harmonics below %.4g GHz" [expr {$top * 1e-9}]]
    }
    lassign $spur offset magnitude bin
    dict create frequency [expr {($bin + $offset) * $resolution}] \
        dbc [expr {$magnitude > 0.0 ? 20.0 * log10($magnitude / $amplitude) : -Inf}] \
        carrier $amplitude
}
