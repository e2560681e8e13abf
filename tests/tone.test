package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas complex.tcl]
source [file join $root meas tone.tcl]

# one window of 45 periods, 0.25 ps step
proc test_wave {offset amplitude phase} {
    set omega [expr {2.0 * acos(-1.0) * 45e9}]
    set times {}
    set values {}
    for {set index 0} {$index <= 4000} {incr index} {
        set time [expr {15e-9 + $index * 0.25e-12}]
        lappend times $time
        lappend values [expr {$offset + $amplitude * cos($omega * $time + $phase) \
            + 0.2 * cos(2.0 * $omega * $time - 0.4) + 0.05 * cos(3.0 * $omega * $time + 1.1)}]
    }
    list $times $values
}

test tone-amplitude "amplitude and phase come back to 1e-4 past DC and harmonics" -body {
    lassign [test_wave 0.3 0.8 0.7] times values
    set step [uniform_step $times]
    lassign [window_span $times $step 15e-9 16e-9] begin end
    set phasor [tone_phasor $times $values $begin $end 45e9]
    list $begin $end \
        [expr {abs([complex_magnitude $phasor] - 0.8) < 1e-4}] \
        [expr {abs(atan2([lindex $phasor 1], [lindex $phasor 0]) - 0.7) < 1e-4}]
} -result {0 4000 1 1}

test tone-sign "a negative phase keeps its sign" -body {
    lassign [test_wave 0.0 0.05 -2.0] times values
    set phasor [tone_phasor $times $values 0 4000 45e9]
    list [expr {abs([complex_magnitude $phasor] - 0.05) < 1e-4}] \
        [expr {abs(atan2([lindex $phasor 1], [lindex $phasor 0]) + 2.0) < 1e-4}]
} -result {1 1}

test tone-mean "the window mean is the DC offset" -body {
    lassign [test_wave 0.3 0.8 0.7] times values
    expr {abs([window_mean $times $values 15e-9 16e-9] - 0.3) < 1e-6}
} -result 1

test tone-mean-uneven "the window mean on an uneven grid interpolates its edges" -body {
    # a ramp v = t on points 0, 1, 3, 4, 10, mean over 0.5 to 3.5 is 2
    window_mean {0 1 3 4 10} {0 1 3 4 10} 0.5 3.5
} -result 2.0

test tone-outside "a window before the record fails" -body {
    lassign [test_wave 0.3 0.8 0.7] times values
    window_span $times [uniform_step $times] 14e-9 15e-9
} -returnCodes error -match glob -result {window 14.0000 to 15.0000 ns lies outside the record*}

test tone-between "a window edge between samples fails" -body {
    lassign [test_wave 0.3 0.8 0.7] times values
    window_span $times [uniform_step $times] 15.0001e-9 16e-9
} -returnCodes error -match glob -result {window edge 15.000100 ns falls between samples}

test tone-uneven "an uneven time step fails" -body {
    uniform_step {0 1e-12 2e-12 3.5e-12 4e-12}
} -returnCodes error -match glob -result {time step is not uniform*}

test least-squares "a line through three points on y = 2x + 1, in either order" -body {
    list [least_squares {0 1 1 3 2 5}] [least_squares {2 5 0 1 1 3}]
} -result {{1.0 3.0 2.0} {1.0 3.0 2.0}}

test least-squares-garbled "one point, or every point at one x, fails" -body {
    list [catch {least_squares {1 2}}] [catch {least_squares {1 2 1 3}}]
} -result {1 1}

cleanupTests
