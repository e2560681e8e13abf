package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] slokara-sparam-[pid]]
file mkdir $scratch
source [file join $root meas sparam.tcl]

proc rounded {matrix} {
    lmap row $matrix {lmap value $row {lmap part $value {expr {round($part * 1e9) / 1e9}}}}
}

proc run_script {folder} {
    set error [file join $::scratch stderr.txt]
    set channel [open |[list [info nameofexecutable] [file join $::root meas sparam.tcl] $folder 2> $error]]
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

# mixed mode
test sparam-mixed "a pure differential 4-port comes back as its Sdd, with Scc zero" -body {
    # Sdd11 0.2, Sdd12 0.01, Sdd21 4, Sdd22 0.1j, each spread over four single-ended terms
    set single {
        {{0.1 0}     {-0.1 0}    {0.005 0}    {-0.005 0}}
        {{-0.1 0}    {0.1 0}     {-0.005 0}   {0.005 0}}
        {{2 0}       {-2 0}      {0 0.05}     {0 -0.05}}
        {{-2 0}      {2 0}       {0 -0.05}    {0 0.05}}
    }
    set modes [mixed_mode $single]
    list [rounded [dict get $modes differential]] [rounded [dict get $modes common]]
} -result {{{{0.2 0.0} {0.01 0.0}} {{4.0 0.0} {0.0 0.1}}} {{{0.0 0.0} {0.0 0.0}} {{0.0 0.0} {0.0 0.0}}}}

test sparam-common "a common-mode part lands in Scc alone" -body {
    # Scc21 0.5 and Scc11 0.3 added to each of the four terms of their blocks
    set single {
        {{0.25 0}    {0.05 0}    {0.005 0}    {-0.005 0}}
        {{0.05 0}    {0.25 0}    {-0.005 0}   {0.005 0}}
        {{2.25 0}    {-1.75 0}   {0 0.05}     {0 -0.05}}
        {{-1.75 0}   {2.25 0}    {0 -0.05}    {0 0.05}}
    }
    set modes [mixed_mode $single]
    list [rounded [dict get $modes differential]] [rounded [dict get $modes common]]
} -result {{{{0.2 0.0} {0.01 0.0}} {{4.0 0.0} {0.0 0.1}}} {{{0.3 0.0} {0.0 0.0}} {{0.5 0.0} {0.0 0.0}}}}

# stability factor
test sparam-mu-unilateral "unilateral S11 = S22 = 0.5, S21 = 3 gives mu = 2" -body {
    expr {abs([stability_mu {{{0.5 0} {0 0}} {{3 0} {0.5 0}}}] - 2.0) < 1e-12}
} -result 1

test sparam-mu-output "mu follows S22, not S11" -body {
    # unilateral, so mu = 1 / |S22|
    list [expr {abs([stability_mu {{{0.5 0} {0 0}} {{3 0} {0 0.8}}}] - 1.25) < 1e-12}] \
        [expr {abs([stability_mu {{{0 0.8} {0 0}} {{3 0} {0.5 0}}}] - 2.0) < 1e-12}]
} -result {1 1}

test sparam-mu-resistor "a series 50 ohm resistor between 50 ohm ports gives mu = 1" -body {
    # S11 = S22 = 50/150, S21 = S12 = 100/150
    expr {abs([stability_mu {{{0.333333333333333 0} {0.666666666666667 0}} {{0.666666666666667 0} {0.333333333333333 0}}}] - 1.0) < 1e-9}
} -result 1

# a sweep with a known answer
proc sweep {frequencies} {
    set matrices {}
    foreach frequency $frequencies {
        set ghz [expr {$frequency / 1e9}]
        # differential: S22 peaks at 0.8 at 60 GHz, S21 is 3 at 45 GHz
        set d11 {0.5 0}
        set d12 {0 0}
        set d21 [list [expr {3.0 + 0.02 * ($ghz - 45.0)}] 0]
        set d22 [list 0 [expr {0.5 + 0.3 * exp(-pow(($ghz - 60.0) / 10.0, 2))}]]
        set c11 {0.3 0}
        set c12 {0 0}
        set c21 {0.5 0}
        set c22 [list [expr {-0.4 - 0.1 * exp(-pow(($ghz - 20.0) / 5.0, 2))}] 0]
        set matrix {}
        foreach {d1 d2 c1 c2} [list $d11 $d12 $c11 $c12 $d21 $d22 $c21 $c22] {
            set plus1 [complex_scale [complex_add $c1 $d1] 0.5]
            set minus1 [complex_scale [complex_subtract $c1 $d1] 0.5]
            set plus2 [complex_scale [complex_add $c2 $d2] 0.5]
            set minus2 [complex_scale [complex_subtract $c2 $d2] 0.5]
            lappend matrix [list $plus1 $minus1 $plus2 $minus2] [list $minus1 $plus1 $minus2 $plus2]
        }
        lappend matrices $matrix
    }
    return $matrices
}

set grid {}
for {set ghz 1} {$ghz <= 100} {incr ghz} {
    lappend grid [expr {$ghz * 1e9}]
}

proc figures {lines} {
    set result [dict create]
    foreach line $lines {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

test sparam-figures "gain, matches and mu of a known sweep" -body {
    # S22 at 45 GHz is 0.5 + 0.3 exp(-2.25) = 0.531620 (-5.4880 dB), differential mu is least at 60 GHz (1/0.8),
    # common-mode mu is least at 20 GHz (1/0.5); S22 = j 0.531620 looks into
    # 100 (1 + j g) / (1 - j g) = 100 (1 - g^2 + 2 j g) / (1 + g^2) = 55.93 + j 82.90 ohm, inductive
    set result [figures [sparam_figures $grid [sweep $grid]]]
    dict map {name value} $result {format %.4f $value}
} -result {gain_db 9.5424 s11_db -6.0206 s22_db -5.4880 zout_re_ohm 55.9300 zout_im_ohm 82.9000 mu_min 1.2500 mu_min_ghz 60.0000 mu_cm_min 2.0000}

test sparam-no-45 "a sweep that misses 45 GHz by 2.2 ppm fails" -body {
    set shifted [lreplace $grid 44 44 45.0001e9]
    sparam_figures $shifted [sweep $shifted]
} -returnCodes error -result {sweep holds no point at 45 GHz (to 1 ppm)}

test sparam-near-45 "a point 0.2 ppm from 45 GHz is taken" -body {
    set shifted [lreplace $grid 44 44 45.00001e9]
    llength [sparam_figures $shifted [sweep $shifted]]
} -result 8

test sparam-narrow "a sweep that stops at 50 GHz fails" -body {
    set narrow [lrange $grid 0 49]
    sparam_figures $narrow [sweep $narrow]
} -returnCodes error -result {sweep covers 1 to 50 GHz, it must span 1 to 100 GHz}

# the script on a folder
set folder [file join $scratch run]
file mkdir $folder
set names frequency
set columns [list [lmap frequency $grid {list $frequency 0}]]
set matrices [sweep $grid]
foreach row {1 2 3 4} {
    foreach column {1 2 3 4} {
        lappend names s_${row}_$column
        lappend columns [lmap matrix $matrices {lindex $matrix $row-1 $column-1}]
    }
}
raw_write [file join $folder sparam.raw] synthetic {SP Analysis} $names $columns complex

test sparam-script "the script prints the figures of a sparam.raw" -body {
    run_script $folder
} -result {0 {{gain_db = 9.5424} {s11_db = -6.0206} {s22_db = -5.4880} {zout_re_ohm = 55.93} {zout_im_ohm = 82.90} {mu_min = 1.2500} {mu_min_ghz = 60.000} {mu_cm_min = 2.0000}} {}}

test sparam-script-garbled "a garbled raw file fails with one line" -body {
    set garbled [file join $scratch garbled]
    file mkdir $garbled
    file copy [file join $root tests cases garbled.raw] [file join $garbled sparam.raw]
    run_script $garbled
} -result {1 {} {sparam: sparam.raw: point 1 of vout is not a number: 'Note:'}}

cleanupTests
file delete -force $scratch
