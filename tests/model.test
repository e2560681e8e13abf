package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] slokara-model-[pid]]
file mkdir $scratch
source [file join $root bench large.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value is not $expected"}
}

proc bandpass_points {f0 q peak frequencies} {
    lmap f $frequencies {list $f [expr {$peak * [fit_bandpass_gain $f0 $q $f]}]}
}

set band [lmap f {40 41 42 43 44 45 46 47 48 49 50} {expr {$f * 1e9}}]

# band-pass

test model-bandpass "a band-pass of centre 46.2 GHz, Q 2.3 and peak 12 comes back" -body {
    set fit [fit_bandpass [bandpass_points 46.2e9 2.3 12.0 $::band]]
    list [near [dict get $fit f0] 46.2e9 1e3] [near [dict get $fit q] 2.3 1e-6] [near [dict get $fit peak] 12.0 1e-6]
} -result {ok ok ok}

test model-bandpass-anchored "anchored at its own gain at 45 GHz, a band-pass comes back, and the peak follows the anchor" -body {
    set points [bandpass_points 46.2e9 2.3 12.0 $::band]
    set at45 [expr {12.0 * [fit_bandpass_gain 46.2e9 2.3 45e9]}]
    set fit [fit_bandpass_anchored $points 45e9 $at45]
    set raised [fit_bandpass_anchored $points 45e9 [expr {2.0 * $at45}]]
    list [near [dict get $fit f0] 46.2e9 1e3] [near [dict get $fit q] 2.3 1e-6] \
        [near [dict get $fit peak] 12.0 1e-6] \
        [near [expr {[dict get $raised peak] * [fit_bandpass_gain [dict get $raised f0] [dict get $raised q] 45e9]}] [expr {2.0 * $at45}] 1e-9]
} -result {ok ok ok ok}

test model-bandpass-gain "the band-pass shape: 1 at f0, 1/sqrt(2) where q (f/f0 - f0/f) = 1" -body {
    # f/f0 - f0/f = 1/q has f/f0 = (1/q + sqrt(1/q^2 + 4)) / 2; q = 2 gives 1.280776
    list [near [fit_bandpass_gain 45e9 2.0 45e9] 1.0 1e-12] \
        [near [fit_bandpass_gain 45e9 2.0 [expr {45e9 * 1.2807764064}]] [expr {sqrt(0.5)}] 1e-9]
} -result {ok ok}

test model-bandpass-order "the fit does not depend on the order of the points" -body {
    set points [bandpass_points 43e9 1.4 20.0 $::band]
    set forward [fit_bandpass $points]
    set backward [fit_bandpass [lreverse $points]]
    lmap key {f0 q peak} {
        expr {abs([dict get $forward $key] / [dict get $backward $key] - 1.0) < 1e-9 ? "same" : "differs"}
    }
} -result {same same same}

test model-bandpass-notch "a gain with a dip at 45 GHz is no band-pass" -body {
    set points [lmap f $::band {list $f [expr {10.0 * (1.0 + 0.5 * (($f - 45e9) / 5e9) ** 2)}]}]
    list [catch {fit_bandpass $points} message] [string match "the gain is not a band-pass*" $message]
} -result {1 1}

test model-bandpass-garbled "a garbled or short list of points fails" -body {
    list [catch {fit_bandpass {{40e9 3.0} {45e9 abc} {50e9 3.0}}}] \
        [catch {fit_bandpass {{40e9 3.0} {45e9} {50e9 3.0}}}] \
        [catch {fit_bandpass {{40e9 3.0} {45e9 4.0}}}] \
        [catch {fit_bandpass {{40e9 3.0} {45e9 -4.0} {50e9 3.0}}}]
} -result {1 1 1 1}

# AM-AM

test model-fundamental-cubic "with no limit, x (1 + k x^2) has fundamental A + 3/4 k A^3" -body {
    # A = 1.2, k = 0.1: 1.2 + 0.75 * 0.1 * 1.728 = 1.3296
    near [fit_fundamental 1.2 0.1 1e9 2.0] 1.3296 1e-6
} -result ok

test model-fundamental-limit "a hard limit gives the square wave's fundamental, 4/pi of the limit" -body {
    # p = 40 is close to a hard limit; 30 times the limit in: 4/pi * 1.5 = 1.909859 less a little
    near [fit_fundamental 45.0 0.0 1.5 40.0] 1.9099 0.005
} -result ok

test model-fundamental-small "far under the limit the fundamental is the drive" -body {
    near [fit_fundamental 1e-3 0.0 2.0 2.0] 1e-3 1e-12
} -result ok

test model-amam "an expanding and compressing law comes back from six drives" -body {
    # gain expands by 3/4 * 0.08 * 1.8^2 = 0.19, about 1.6 dB, then the limit of 2.2 V bends it
    set points [lmap x {0.3 1.0 1.5 1.8 2.5 4.0} {list $x [fit_fundamental $x 0.08 2.2 1.7]}]
    set fit [fit_amam_points $points]
    list [near [dict get $fit kexp] 0.08 0.002] [near [dict get $fit vsat] 2.2 0.02] \
        [near [dict get $fit p] 1.7 0.05] [expr {[dict get $fit rms_db] < 0.01}]
} -result {ok ok ok 1}

test model-amam-expansion "the fit holds an output above the linear drive, which a Rapp law alone cannot" -body {
    set points [lmap x {0.5 1.0 1.5 2.0} {list $x [fit_fundamental $x 0.1 3.0 2.0]}]
    set fit [fit_amam_points $points]
    # at x = 1.5 the law is 1.1844 dB over its linear gain
    set gain [expr {20.0 * log10([fit_fundamental 1.5 [dict get $fit kexp] [dict get $fit vsat] [dict get $fit p]] / 1.5)}]
    list [near $gain 1.1844 0.02] [expr {[dict get $fit rms_db] < 0.02}]
} -result {ok 1}

test model-amam-garbled "a garbled, short or negative drive list fails" -body {
    list [catch {fit_amam_points {{0.5 0.6} {1.0 x} {2.0 2.1}}}] \
        [catch {fit_amam_points {{0.5 0.6} {1.0 1.1}}}] \
        [catch {fit_amam_points {{0.5 0.6} {1.0} {2.0 2.1}}}] \
        [catch {fit_amam_points {{0.5 0.6} {-1.0 1.1} {2.0 2.1}}}]
} -result {1 1 1 1}

# supply

test model-supply-mean "far over ecc the mean is 2/pi of the amplitude less ecc" -body {
    near [fit_supply_mean 2.0 1e-6] [expr {4.0 / acos(-1.0)}] 5e-4
} -result ok

test model-output-mean "the output term follows the drive under the limit and the limit over it" -body {
    list [near [fit_output_mean 0.8 0.3 0.0 1e3 2.0] [fit_supply_mean 0.8 0.3] 1e-9] \
        [near [fit_output_mean 50.0 1e-6 0.0 1.0 20.0] 1.0 0.01]
} -result {ok ok}

set law {kexp 0.02 vsat 2.0 p 2.0}

proc supply_points {iq kcc kout ecc} {
    lmap x {0.0 0.4 1.0 2.0 3.0 5.0 8.0} {
        list $x [expr {$iq + $kcc * [fit_supply_mean $x $ecc] + $kout * [fit_output_mean $x $ecc 0.02 2.0 2.0]}]
    }
}

test model-supply "iq 35 mA, kcc 8 mA/V, kout 15 mA/V and ecc 0.3 V come back" -body {
    set fit [fit_supply [supply_points 0.035 0.008 0.015 0.3] $law]
    list [near [dict get $fit iq] 0.035 1e-4] [near [dict get $fit kcc] 0.008 2e-4] \
        [near [dict get $fit kout] 0.015 2e-4] [near [dict get $fit ecc] 0.3 0.02] \
        [expr {[dict get $fit rms_pct] < 0.2}]
} -result {ok ok ok ok 1}

test model-supply-one-term "a law in the drive alone or in the output alone comes back as such" -body {
    set drive [fit_supply [supply_points 0.035 0.020 0.0 0.3] $law]
    set output [fit_supply [supply_points 0.035 0.0 0.020 0.3] $law]
    list [near [dict get $drive kcc] 0.020 3e-4] [near [dict get $drive kout] 0.0 3e-4] \
        [near [dict get $output kcc] 0.0 3e-4] [near [dict get $output kout] 0.020 3e-4]
} -result {ok ok ok ok}

test model-supply-garbled "a garbled current, a short list or a missing law fails" -body {
    list [catch {fit_supply {{0 0.03} {1 0.04} {2 0.05} {3 bad}} $law}] \
        [catch {fit_supply {{0 0.03} {1 0.04} {2 0.05}} $law}] \
        [catch {fit_supply {{0 0.03} {1 -0.04} {2 0.05} {3 0.06}} $law}] \
        [catch {fit_supply [supply_points 0.035 0.008 0.015 0.3] {kexp 0.02 vsat 2.0}}]
} -result {1 1 1 1}

# wake-up

test model-gamma "one section reaches 97% at -ln 0.03 time constants" -body {
    list [near [fit_gamma_quantile 1 0.97] [expr {-log(0.03)}] 1e-9] \
        [near [fit_gamma 2 1.0] [expr {1.0 - 2.0 * exp(-1.0)}] 1e-12]
} -result {ok ok}

test model-tau "eight sections: the state reaches 97% at the wake-up time" -body {
    set tau [fit_tau 37e-9]
    near [fit_gamma 8 [expr {37e-9 / $tau}]] 0.97 1e-9
} -result ok

test model-tau-garbled "a wake-up time that is not a positive number fails" -body {
    list [catch {fit_tau -3e-9}] [catch {fit_tau abc}] [catch {fit_tau 0}]
} -result {1 1 1}

# the transistors' 11 dBm point

proc record {name pin pout pae} {
    dict create name $name pin_dbm $pin pout_dbm $pout pae_pct $pae
}

test model-pin-11 "11 dBm lies a third of the way from 10.4 to 12.2 dBm out, in either order" -body {
    set records [list [record d1 -14 8.4 5] [record d2 -12 10.4 9] [record d3 -10 12.2 12] [record d4 -6 15.0 16]]
    set forward [model_pin_11 $records]
    set backward [model_pin_11 [lreverse $records]]
    list [near [dict get $forward pin] [expr {-12.0 + 2.0 / 3.0}] 1e-9] \
        [near [dict get $forward pae] 10.0 1e-9] [expr {$forward eq $backward}]
} -result {ok ok 1}

test model-pin-11-missing "drives that never reach 11 dBm fail" -body {
    list [catch {model_pin_11 [list [record d1 -14 8.4 5] [record d2 -12 10.4 9]]} message] \
        [string match "*does not rise through 11 dBm*" $message]
} -result {1 1}

# small-signal record

proc ac_folder {name log {points 21} {gain {}}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts $channel $log
    close $channel
    set frequencies [lmap k [lsearch -all [lrepeat $points x] x] {expr {40e9 + $k * 10e9 / ($points - 1)}}]
    set gains [lmap f $frequencies {expr {$gain eq "" ? 10.0 * [fit_bandpass_gain 45e9 2.0 $f] : $gain}}]
    raw_write [file join $folder large_ac.raw] "ac" "AC Analysis" {frequency gain} \
        [list [lmap f $frequencies {list $f 0.0}] [lmap g $gains {list $g 0.0}]] complex
    return $folder
}

test model-ac "the sweep record gives the quiescent current and the gain at 45 GHz" -body {
    set record [large_ac_record [ac_folder ac1 "icc_q = 3.5e-02"] 0]
    list [near [dict get $record icc_q] 0.035 1e-12] [near [dict get $record gain45] 10.0 1e-9] \
        [llength [dict get $record points]]
} -result {ok ok 21}

test model-ac-garbled "a missing current, a short sweep or a missing record fails" -body {
    set missing [ac_folder ac2 "no current here"]
    set short [ac_folder ac3 "icc_q = 3.5e-02" 11]
    set gone [ac_folder ac4 "icc_q = 3.5e-02"]
    file delete [file join $gone large_ac.raw]
    list [catch {large_ac_record $missing 0}] [catch {large_ac_record $short 0}] \
        [catch {large_ac_record $gone 0}] [catch {large_ac_record [ac_folder ac5 "icc_q = 3.5e-02"] 1}]
} -result {1 1 1 1}

# the model in ngspice against its equations

test model-ngspice "the compiled model gives the fundamental and supply that its equations give" -body {
    set parameters [dict create gain_db 20.0 f0 45e9 q 2.0 kexp 0.05 vsat 2.0 p 2.0 iq 0.035 kcc 0.02 kout 0.01 ecc 0.3]
    set folder [file join $::scratch ngspice]
    set osdi [model_compile $folder]
    # -10 dBm available: u = sqrt(200 * 1e-4) = 0.1414 V, x = 1.414 V
    model_run $folder [model_sweep_deck $osdi $parameters 1.5 {-10.0}]
    set measured [model_record [file join $folder model_0.raw]]
    set x [expr {10.0 * sqrt(200.0 * 1e-4)}]
    set y [fit_fundamental $x 0.05 2.0 2.0]
    set pout [expr {10.0 * log10($y * $y / 200.0 / 1e-3)}]
    set icc [expr {0.035 + 10e-9 + 0.02 * [fit_supply_mean $x 0.3] + 0.01 * [fit_output_mean $x 0.3 0.05 2.0 2.0]}]
    list [near [dict get $measured pout_dbm] $pout 0.01] [near [dict get $measured icc_a] $icc [expr {1e-3 * $icc}]]
} -result {ok ok}

file delete -force $scratch
cleanupTests
