package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas spur.tcl]

# 0 to 6 ns at 0.25 ps, a sum of cosines given as frequency and amplitude, each at its own phase
proc spur_record {tones} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    for {set index 0} {$index <= 24000} {incr index} {
        set time [expr {$index * 0.25e-12}]
        set value 0.0
        set phase 0.0
        foreach {frequency amplitude} $tones {
            set value [expr {$value + $amplitude * cos(2.0 * $pi * $frequency * $time + $phase)}]
            set phase [expr {$phase + 0.7}]
        }
        lappend times $time
        lappend values $value
    }
    list $times $values
}

proc volts {dbc {carrier 0.8}} {
    expr {$carrier * 10 ** ($dbc / 20.0)}
}

proc near {result name expected tolerance} {
    set value [dict get $result $name]
    if {abs($value - $expected) > $tolerance} {
        return "$name = $value, expected $expected"
    }
    return ok
}

proc spur_of {tones args} {
    lassign [spur_record $tones] times values
    spur_largest $times $values 1e-9 6e-9 {*}$args
}

# spurs against the carrier
test spur-tone "a spur at 25.5 GHz, -55 dBc, stands out of the carrier, its harmonics and DC" -body {
    set result [spur_of [list 45e9 0.8 0.0 0.3 90e9 [volts -20] 135e9 [volts -25] 25.5e9 [volts -55]]]
    list [near $result frequency 25.5e9 0.25e9] [near $result dbc -55.0 0.5] [near $result carrier 0.8 0.008]
} -result {ok ok ok}

test spur-between "a spur between bins at 64.62 GHz, -40 dBc, reads to 0.5 dB" -body {
    # bins are 244.14 MHz apart, so the spur lies 0.68 of a bin past bin 264
    set result [spur_of [list 45e9 0.8 90e9 [volts -20] 64.62e9 [volts -40]]]
    list [near $result frequency 64.62e9 0.25e9] [near $result dbc -40.0 0.5] [near $result carrier 0.8 0.008]
} -result {ok ok ok}

test spur-harmonics "harmonics alone leave no spur over the window's floor" -body {
    set result [spur_of [list 45e9 0.8 90e9 [volts -15] 135e9 [volts -20] 180e9 [volts -30]]]
    expr {[dict get $result dbc] < -80.0 ? "ok" : $result}
} -result ok

test spur-order "the larger of two spurs is reported, in either order" -body {
    set high [spur_of [list 45e9 0.8 25e9 [volts -50] 65e9 [volts -40]]]
    set low [spur_of [list 45e9 0.8 25e9 [volts -40] 65e9 [volts -50]]]
    list [near $high frequency 65e9 0.25e9] [near $high dbc -40.0 0.5] \
        [near $low frequency 25e9 0.25e9] [near $low dbc -40.0 0.5]
} -result {ok ok ok ok}

test spur-subharmonic "a tone at half the carrier is a spur" -body {
    set result [spur_of [list 45e9 0.8 90e9 [volts -20] 22.5e9 [volts -45]]]
    list [near $result frequency 22.5e9 0.25e9] [near $result dbc -45.0 0.5]
} -result {ok ok}

test spur-carrier-scale "twice the carrier under the same spur in volts reads 6.02 dB lower" -body {
    set spur [volts -50]
    set single [spur_of [list 45e9 0.8 30e9 $spur]]
    set double [spur_of [list 45e9 1.6 30e9 $spur]]
    list [near $double carrier 1.6 0.016] \
        [format %.2f [expr {[dict get $double dbc] - [dict get $single dbc]}]]
} -result {ok -6.02}

test spur-top "a spur above top is not searched" -body {
    set result [spur_of [list 45e9 0.8 150e9 [volts -30] 25e9 [volts -60]] 45e9 100e9]
    list [near $result frequency 25e9 0.25e9] [near $result dbc -60.0 0.5]
} -result {ok ok}

# refused records
test spur-no-carrier "a record with a 25 GHz tone and no carrier fails" -body {
    spur_of [list 25e9 0.8]
} -returnCodes error -match glob -result {no 45 GHz carrier in the window*}

test spur-silent "a record of zeros fails" -body {
    spur_of [list 45e9 0.0]
} -returnCodes error -match glob -result {no 45 GHz carrier in the window*}

test spur-lengths "times and values of unequal length fail" -body {
    lassign [spur_record [list 45e9 0.8]] times values
    spur_largest $times [lrange $values 1 end] 1e-9 6e-9
} -returnCodes error -match glob -result {times and values differ in length (24001 and 24000)}

test spur-garbled "a value that is no number fails" -body {
    lassign [spur_record [list 45e9 0.8]] times values
    lset values 9000 Note:
    spur_largest $times $values 1e-9 6e-9
} -returnCodes error -match glob -result {point 9000 of the record is not a number: 'Note:'}

test spur-uneven "a record that is not linearised fails" -body {
    lassign [spur_record [list 45e9 0.8]] times values
    lset times 100 [expr {[lindex $times 100] + 0.1e-12}]
    spur_largest $times $values 1e-9 6e-9
} -returnCodes error -match glob -result {time step is not uniform*}

test spur-outside "a window that runs past the record fails" -body {
    lassign [spur_record [list 45e9 0.8]] times values
    spur_largest $times $values 2e-9 7e-9
} -returnCodes error -match glob -result {window 2.0000 to 7.0000 ns lies outside the record*}

test spur-short "a window of 4000 samples fails" -body {
    lassign [spur_record [list 45e9 0.8]] times values
    spur_largest $times $values 5e-9 6e-9
} -returnCodes error -match glob -result {window 5.0000 to 6.0000 ns holds 4001 samples, fewer than 4096}

test spur-nyquist "a top or a carrier above the Nyquist frequency fails" -body {
    # 0.25 ps puts the Nyquist frequency at 2 THz
    lassign [spur_record [list 45e9 0.8]] times values
    list [catch {spur_largest $times $values 1e-9 6e-9 45e9 2.1e12} message] $message \
        [catch {spur_largest $times $values 1e-9 6e-9 2.5e12} message] $message
} -match glob -result {1 {top 2100 GHz lies above the Nyquist frequency 2000 GHz} 1 {carrier 2500 GHz and its guard reach the Nyquist frequency 2000 GHz}}

cleanupTests
