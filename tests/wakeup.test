package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] slokara-wakeup-[pid]]
file mkdir $scratch
source [file join $root meas wakeup.tcl]

proc run_script {folder} {
    set error [file join $::scratch stderr.txt]
    set channel [open |[list [info nameofexecutable] [file join $::root meas wakeup.tcl] $folder 2> $error]]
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

# Piecewise-linear waveforms in ns, sampled on an uneven grid that holds
# every corner, so that linear interpolation is exact.
proc corners_at {corners times} {
    set values {}
    foreach time $times {
        lassign [lindex $corners 0] t0 v0
        foreach corner [lrange $corners 1 end] {
            lassign $corner t1 v1
            if {$time <= $t1} {
                break
            }
            set t0 $t1
            set v0 $v1
        }
        if {$time >= $t1} {
            lappend values $v1
        } else {
            lappend values [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return $values
}

set edge 20.05
set cells [dict create \
    slow [list {0 0} [list $edge 0] [list [expr {$edge + 10}] 5.4e-3] [list [expr {$edge + 80}] 6e-3] {400 6e-3}] \
    ramp [list {0 0} [list $edge 0] [list [expr {$edge + 30}] 6.2e-3] {400 6.2e-3}] \
    overshoot [list {0 0} [list $edge 0] [list [expr {$edge + 20}] 7.08e-3] [list [expr {$edge + 60}] 5.9e-3] {400 5.9e-3}] \
    fast [list {0 0} [list $edge 0] [list [expr {$edge + 10}] 6.1e-3] {400 6.1e-3}] \
    ripple [list {0 0} [list $edge 0] [list [expr {$edge + 10}] 6e-3] {380 6e-3} {385 6.3e-3} {390 5.7e-3} {395 6.3e-3} {400 6e-3}] \
    late [list {0 0} [list $edge 0] [list [expr {$edge + 10}] 6e-3] {385 6e-3} {386 6.6e-3} {400 6.6e-3}] \
    dead {{0 0} {400 0}}]
set rising [list {0 0} {20 0} {20.1 1.5} {400 1.5}]

set grid {}
for {set index 0} {$index <= 142} {incr index} {
    lappend grid [expr {$index * 0.7}]
}
for {set index 0} {$index <= 96} {incr index} {
    lappend grid [expr {100 + $index * 3.1}]
}
dict for {name corners} $cells {
    lappend grid {*}[lmap corner $corners {lindex $corner 0}]
}
set grid [lsort -real -unique [concat $grid {5 5.1 20 20.1 30 400}]]

proc figures {names {enable {}} {supply 1.5}} {
    if {$enable eq {}} {
        set enable $::rising
    }
    set currents [lmap name $names {corners_at [dict get $::cells $name] $::grid}]
    wakeup_figures [lmap time $::grid {expr {$time * 1e-9}}] [corners_at $enable $::grid] \
        [lrepeat [llength $::grid] $supply] $currents
}

# known settling times
test wakeup-slowest-first "the slowest cell first" -body {
    # from the edge: slow reaches 0.97 of final at 10 + 49 = 59 ns, ramp 0.97 * 30 = 29.1 ns,
    # overshoot falls through 1.03 of final at 20 + 34 = 54 ns, fast 9.7 ns
    figures {slow ramp overshoot fast}
} -result {{twake_ns = 59.000} {slowest_cell = 1} {t1_ns = 59.000} {t2_ns = 29.100} {t3_ns = 54.000} {t4_ns = 9.700}}

test wakeup-slowest-last "the slowest cell last" -body {
    figures {fast overshoot ramp slow}
} -result {{twake_ns = 59.000} {slowest_cell = 4} {t1_ns = 9.700} {t2_ns = 54.000} {t3_ns = 29.100} {t4_ns = 59.000}}

test wakeup-rising "the edge is the rising one, not an earlier fall" -body {
    lindex [figures {fast overshoot ramp slow} {{0 1.5} {5 1.5} {5.1 0} {20 0} {20.1 1.5} {400 1.5}}] 0
} -result {twake_ns = 59.000}

test wakeup-half "the edge is taken at vcc/2" -body {
    # en ramps over 20 to 30 ns on a 1.2 V supply, so it crosses 0.6 V at 25 ns
    lrange [figures {fast overshoot ramp slow} {{0 0} {20 0} {30 1.2} {400 1.2}} 1.2] 2 end
} -result {{t1_ns = 4.750} {t2_ns = 49.050} {t3_ns = 24.150} {t4_ns = 54.050}}

# refused records
test wakeup-no-edge "en that never rises fails" -body {
    figures {fast overshoot ramp slow} {{0 0} {400 0}}
} -returnCodes error -result {en never rises through vcc/2, no enable edge}

test wakeup-ripple "a current still rippling at the end fails" -body {
    figures {fast ripple ramp slow}
} -returnCodes error -match glob -result {ic2 *}

test wakeup-late "a current that steps within the last 20 ns fails" -body {
    figures {fast overshoot late slow}
} -returnCodes error -match glob -result {ic3 is still outside 3% of its final value at * ns, within the last 20 ns}

test wakeup-dead "a cell with no final current fails" -body {
    figures {fast overshoot ramp dead}
} -returnCodes error -match glob -result {ic4 final current * A is not positive}

# the script on a folder
set folder [file join $scratch run]
file mkdir $folder
set columns [list [lmap time $grid {expr {$time * 1e-9}}] [corners_at $rising $grid] [lrepeat [llength $grid] 1.5]]
foreach name {ramp fast slow overshoot} {
    lappend columns [corners_at [dict get $cells $name] $grid]
}
# names as ngspice writes typed vectors
raw_write [file join $folder wakeup.raw] synthetic {Transient Analysis} {time v(en) v(vcc) i(ic1) i(ic2) i(ic3) i(ic4)} $columns

test wakeup-script "the script prints the figures of a wakeup.raw" -body {
    run_script $folder
} -result {0 {{twake_ns = 59.000} {slowest_cell = 3} {t1_ns = 29.100} {t2_ns = 9.700} {t3_ns = 59.000} {t4_ns = 54.000}} {}}

test wakeup-script-missing "a folder without wakeup.raw fails with one line" -body {
    set empty [file join $scratch empty]
    file mkdir $empty
    lrange [run_script $empty] 0 1
} -result {1 {}}

cleanupTests
file delete -force $scratch
