package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] slokara-ports-[pid]]
file mkdir $scratch
source [file join $root meas ports.tcl]

proc run_script {args} {
    set error [file join $::scratch stderr.txt]
    set channel [open |[list [info nameofexecutable] [file join $::root meas ports.tcl] {*}$args 2> $error]]
    set output [read -nonewline $channel]
    set code 0
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] end]
    }
    set channel [open $error]
    set message [string trim [read $channel]]
    close $channel
    list $code [split $output \n] $message
}

proc spread {lines} {
    lindex [lsearch -inline -glob $lines "re_spread_pct = *"] end
}

# worst port below the mean
test ports-below "the worst port below the mean, first and last" -body {
    # real parts 60, 71, 72, 77 ohm: mean 70, worst 10 ohm below, 14.286%
    set first [ports_figures {{60 5} {71 -3} {72 1} {77 2}}]
    set last [ports_figures {{77 2} {72 1} {71 -3} {60 5}}]
    list [spread $first] [spread $last] [lsearch -inline $first "re_mean = *"] [lsearch -inline $first "z1_im = *"]
} -result {14.286 14.286 {re_mean = 70.000} {z1_im = 5.000}}

# worst port above the mean
test ports-above "the worst port above the mean, first and last" -body {
    # real parts 80, 69, 68, 63 ohm: mean 70, worst 10 ohm above, 14.286%
    list [spread [ports_figures {{80 0} {69 0} {68 0} {63 0}}]] \
        [spread [ports_figures {{63 0} {68 0} {69 0} {80 0}}]]
} -result {14.286 14.286}

test ports-negative "a negative real part fails" -body {
    ports_figures {{70 1} {-5 2} {70 0} {70 0}}
} -returnCodes error -result {port 2 real part -5 ohm is not positive}

test ports-count "three ports fail" -body {
    ports_figures {{70 1} {70 2} {70 0}}
} -returnCodes error -result {expected four port impedances, got 3}

# the script on a folder
set folder [file join $scratch run]
file mkdir $folder
set impedances {{77 2} {72 -1.5} {71 3} {60 -4}}
set currents {{0.01 0.002} {0.009 -0.003} {0.011 0.001} {-0.008 0.004}}
set columns [list {{44e9 0} {45e9 0}}]
foreach impedance $impedances current $currents {
    set voltage [complex_multiply $impedance $current]
    lappend columns [list {0.3 0.1} $voltage]
}
foreach current $currents {
    lappend columns [list {0.002 0.0} $current]
}
raw_write [file join $folder ports.raw] synthetic {AC Analysis} {frequency vd1 vd2 vd3 vd4 id1 id2 id3 id4} $columns complex

set expected {0 {{z1_re = 77.000} {z1_im = 2.000} {z2_re = 72.000} {z2_im = -1.500} {z3_re = 71.000} {z3_im = 3.000} {z4_re = 60.000} {z4_im = -4.000} {re_mean = 70.000} {re_spread_pct = 14.286}} {}}

test ports-script "the script divides voltage by current at 45 GHz" -body {
    run_script $folder
} -result $expected

test ports-environment "the folder comes from SIGNOFF_DIR" -setup {
    set env(SIGNOFF_DIR) $folder
} -body {
    run_script
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result $expected

test ports-argument "the argument wins over SIGNOFF_DIR" -setup {
    set env(SIGNOFF_DIR) [file join $scratch nowhere]
} -body {
    run_script $folder
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result $expected

test ports-no-folder "no folder at all fails with one line" -setup {
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    run_script
} -result {1 {} {ports: no run folder, give it as the argument or in SIGNOFF_DIR}}

test ports-script-missing "a folder without ports.raw fails with one line" -body {
    set empty [file join $scratch empty]
    file mkdir $empty
    run_script $empty
} -result [list 1 {} "ports: ports.raw: no such raw file in [file join $scratch empty]"]

test ports-script-frequency "a ports.raw without 45 GHz fails" -body {
    set shifted [file join $scratch shifted]
    file mkdir $shifted
    raw_write [file join $shifted ports.raw] synthetic {AC Analysis} {frequency vd1 vd2 vd3 vd4 id1 id2 id3 id4} \
        [lreplace $columns 0 0 {{44e9 0} {46e9 0}}] complex
    run_script $shifted
} -result {1 {} {ports: ports.raw holds no point at 45 GHz (to 1 ppm)}}

test ports-script-garbled "a garbled ports.raw fails with one line" -body {
    set garbled [file join $scratch garbled]
    file mkdir $garbled
    file copy [file join $root tests cases garbled.raw] [file join $garbled ports.raw]
    run_script $garbled
} -result {1 {} {ports: ports.raw: point 1 of vout is not a number: 'Note:'}}

cleanupTests
file delete -force $scratch
