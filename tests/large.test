package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] slokara-large-[pid]]
file mkdir $scratch
source [file join $root meas large.tcl]

# One drive of a piecewise-known gain law: 19 dB small-signal gain less the
# given compression, vcc 1.5 V, a third harmonic on vout and a second
# harmonic ripple on icc and vcc. Drifts are per 5 ns, ending at the record's end.
proc drive_columns {pin_dbm compression_db current_ma args} {
    set options [dict merge {-gain 19.0 -drift_db 0.0 -drift_current 0.0 -step 2e-12 -start 10e-9 -stop 16e-9} $args]
    set omega [expr {2.0 * acos(-1.0) * 45e9}]
    set source [expr {sqrt(8.0 * 100.0 * 1e-3 * 10 ** ($pin_dbm / 10.0))}]
    set pout_dbm [expr {$pin_dbm + [dict get $options -gain] - $compression_db}]
    set output [expr {sqrt(2.0 * 100.0 * 1e-3 * 10 ** ($pout_dbm / 10.0))}]
    set current [expr {$current_ma * 1e-3}]
    set stop [dict get $options -stop]
    set step [dict get $options -step]
    set count [expr {int(round(($stop - [dict get $options -start]) / $step))}]
    foreach name {times vin vout icc vcc} {
        set $name {}
    }
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$stop - ($count - $index) * $step}]
        set angle [expr {$omega * $time}]
        set late [expr {($time - $stop) / 5e-9}]
        set amplitude [expr {$output * 10 ** ([dict get $options -drift_db] * $late / 20.0)}]
        lappend times $time
        lappend vin [expr {$source * cos($angle + 0.3)}]
        lappend vout [expr {$amplitude * (cos($angle - 2.0) + 0.1 * cos(3.0 * $angle))}]
        lappend icc [expr {$current * (1.0 + [dict get $options -drift_current] * $late + 0.2 * cos(2.0 * $angle))}]
        lappend vcc [expr {1.5 - 0.01 * cos(2.0 * $angle + 1.0)}]
    }
    list $times $vin $vout $icc $vcc
}

proc drive_plot {name args} {
    set columns [drive_columns {*}$args]
    set vectors [dict create]
    foreach vector {time vin vout icc vcc} column $columns {
        dict set vectors $vector $column
    }
    dict create path $name title synthetic plotname {Transient Analysis} kind real \
        names {time vin vout icc vcc} points [llength [lindex $columns 0]] vectors $vectors
}

# drives and their compression, large_0 first
set drives {-20 -11 -10 -9 -8 -7 -6 -5}
set currents {40 52 56 60 64 68 72 76}
set nominal {0 0.05 0.10 0.20 0.40 0.65 0.90 1.30}
set expansion {0 -0.10 -0.25 -0.40 -0.50 -0.45 -0.20 0.30}
set mild {0 0.02 0.05 0.10 0.20 0.30 0.45 0.60}

proc grid_records {compressions {order {1 2 3 4 5 6 7}} args} {
    set records {}
    foreach index [concat 0 $order] {
        lappend records [large_record [drive_plot large_$index.raw [lindex $::drives $index] \
            [lindex $compressions $index] [lindex $::currents $index] {*}$args]]
    }
    return $records
}

proc grid_lines {compressions {order {1 2 3 4 5 6 7}} args} {
    set records [grid_records $compressions $order {*}$args]
    large_figures [lindex $records 0] [lrange $records 1 end]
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

proc near {figures name expected tolerance} {
    if {![dict exists $figures $name]} {
        return "$name missing"
    }
    set value [dict get $figures $name]
    if {abs($value - $expected) > $tolerance} {
        return "$name = $value, expected $expected"
    }
    return ok
}

proc run_script {folder} {
    set error [file join $::scratch stderr.txt]
    set channel [open |[list [info nameofexecutable] [file join $::root meas large.tcl] $folder 2> $error]]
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

# record powers
test large-powers "a -10 dBm drive at 19 dB gives 9 dBm out and 10.4577% PAE" -body {
    # PAE = (10^0.9 - 10^-1) mW / (1.5 V * 50 mA) = 7.843282 / 75
    set record [large_record [drive_plot one.raw -10 0 50]]
    list [near $record pin_dbm -10 1e-4] [near $record pout_dbm 9 1e-4] \
        [near $record gain_db 19 1e-4] [near $record pae_pct 10.4577 1e-3]
} -result {ok ok ok ok}

# known compression law
test large-curve "op1db, compression, PAE and input at 11 dBm on the plan's grid" -body {
    # 11 dBm out lies 0.40/0.75 of the way from -8 dBm (10.60 out) to -7 dBm (11.35 out)
    # compression 0.40 + 0.5333 * 0.25 = 0.5333 dB, input -7.4667 dBm
    # PAE 11.7948% at -8 dBm and 13.1827% at -7 dBm, so 12.5350% between
    # 1 dB compression lies a quarter of the way from -6 dBm (12.10 out) to -5 dBm (12.70 out)
    set result [figures [grid_lines $nominal]]
    list [near $result gain_ss_db 19 0.01] [near $result op1db_dbm 12.25 0.01] \
        [near $result compression_db 0.5333 0.01] [near $result pae_pct 12.535 0.01] \
        [near $result pin_11_dbm -7.4667 0.01] [near $result pout_dbm 12.70 0.01] \
        [near $result op1db_lower_bound 0 0] [dict size $result]
} -result {ok ok ok ok ok ok ok 7}

test large-shuffled "records in shuffled order give the same lines" -body {
    set sorted [grid_lines $nominal]
    list [expr {[grid_lines $nominal {5 2 7 1 4 6 3}] eq $sorted}] \
        [expr {[grid_lines $nominal {7 6 5 4 3 2 1}] eq $sorted}]
} -result {1 1}

test large-expansion "gain expansion gives a negative compression" -body {
    # 11 dBm out lies 0.6/1.1 of the way from -9 dBm (10.40 out) to -8 dBm (11.50 out)
    # compression -0.40 - 0.5455 * 0.10 = -0.4545 dB, PAE 12.0432% to 14.5488%
    set result [figures [grid_lines $expansion]]
    list [near $result compression_db -0.4545 0.01] [near $result pae_pct 13.4099 0.01] \
        [near $result pin_11_dbm -8.4545 0.01] [near $result pout_dbm 13.70 0.01]
} -result {ok ok ok ok}

test large-no-op1db "a grid without 1 dB compression prints its highest output as a lower bound" -body {
    # 11 dBm out lies 0.2/0.9 of the way from -8 dBm (10.80 out) to -7 dBm (11.70 out)
    # the highest drive, -5 dBm, gives 19 - 0.60 - 5 = 13.40 dBm out
    set lines [grid_lines $mild]
    set result [figures $lines]
    list [near $result op1db_dbm 13.40 0.01] [near $result op1db_lower_bound 1 0] \
        [near $result compression_db 0.2222 0.01] \
        [llength [lsearch -all -glob $lines "op1db_dbm is a lower bound*"]] \
        [llength [lsearch -all -glob $lines "*=*"]]
} -result {ok ok ok 1 7}

test large-compressed-grid "a grid already 1 dB compressed at its first drive prints no op1db_dbm" -body {
    set lines [grid_lines {0 1.5 2.0 2.5 3.0 3.5 4.0 4.5}]
    list [dict exists [figures $lines] op1db_dbm] \
        [llength [lsearch -all -glob $lines "op1db_dbm is not measured because the first drive*"]]
} -result {0 1}

test large-no-reference-step "11 dBm is not taken between the reference and the grid" -body {
    # at 30 dB gain the reference gives 10 dBm and the first grid drive 19 dBm
    set lines [grid_lines $nominal {1 2 3 4 5 6 7} -gain 30.0]
    list [dict exists [figures $lines] compression_db] \
        [llength [lsearch -all -glob $lines "compression_db, pae_pct and pin_11_dbm are not measured*"]]
} -result {0 1}

test large-no-11dbm "a grid that never reaches 11 dBm prints none of its figures" -body {
    set lines [grid_lines $nominal {1 2 3 4 5 6 7} -gain 5.0]
    set result [figures $lines]
    list [lsort [dict keys $result]] \
        [llength [lsearch -all -glob $lines "compression_db, pae_pct and pin_11_dbm are not measured*"]]
} -result {{gain_ss_db op1db_dbm op1db_lower_bound pout_dbm} 1}

# settled records only
test large-drift-output "a fundamental that moves 0.2 dB is refused" -body {
    large_record [drive_plot large_3.raw -9 0.2 60 -drift_db 0.2]
} -returnCodes error -match glob -result {large_3.raw refused: output fundamental moved 0.200 dB*}

test large-drift-edge "0.06 dB of drift is refused and 0.04 dB is not" -body {
    list [catch {large_record [drive_plot large_3.raw -9 0.2 60 -drift_db -0.06]}] \
        [catch {large_record [drive_plot large_3.raw -9 0.2 60 -drift_db 0.04]}]
} -result {1 0}

test large-drift-current "a supply current that moves 3% is refused and 0.5% is not" -body {
    # the late window averages I (1 - 0.003), the early one I (1 - 0.033)
    list [catch {large_record [drive_plot large_5.raw -7 0.65 68 -drift_current 0.03]} message] $message \
        [catch {large_record [drive_plot large_5.raw -7 0.65 68 -drift_current 0.005]}]
} -result {1 {large_5.raw refused: supply current moved 3.10% between windows 5 ns apart (limit 1%)} 0}

test large-short "a record shorter than both windows fails" -body {
    large_record [drive_plot large_1.raw -11 0 52 -start 12e-9]
} -returnCodes error -match glob -result {window 10.0000 to 11.0000 ns lies outside the record*}

test large-uneven "a record that is not linearised fails" -body {
    set plot [drive_plot large_1.raw -11 0 52]
    set times [raw_vector $plot time]
    lset times 100 [expr {[lindex $times 100] + 0.3e-12}]
    dict set plot vectors time $times
    large_record $plot
} -returnCodes error -match glob -result {time step is not uniform*}

test large-reference "large_0 above another drive fails" -body {
    set records [grid_records $nominal]
    set low [lindex $records 1]
    large_figures $low [lreplace $records 1 1 [lindex $records 0]]
} -returnCodes error -result {large_1.raw is not the lowest drive of the grid}

# the script on a folder, with names as ngspice writes typed vectors
set folder [file join $scratch run]
file mkdir $folder
foreach index {0 1 2 3 4 5 6 7} drive {0 4 1 7 2 6 3 5} {
    raw_write [file join $folder large_$index.raw] synthetic {Transient Analysis (linearized)} \
        {time vin vout i(icc) v(vcc)} [drive_columns [lindex $drives $drive] [lindex $nominal $drive] \
        [lindex $currents $drive] -step 0.25e-12 -start 9e-9]
}

test large-script "the script prints the figures of a shuffled folder" -body {
    lassign [run_script $folder] code lines message
    set result [figures $lines]
    list $code $message [llength $lines] [near $result op1db_dbm 12.25 0.01] \
        [near $result compression_db 0.5333 0.01] [near $result pae_pct 12.535 0.01] \
        [near $result pin_11_dbm -7.4667 0.01] [near $result gain_ss_db 19 0.01] \
        [near $result pout_dbm 12.70 0.01]
} -result {0 {} 7 ok ok ok ok ok ok}

test large-script-missing "a folder without large_0.raw fails with one line" -body {
    set partial [file join $scratch partial]
    file mkdir $partial
    foreach index {1 2 3 4 5 6 7} {
        file copy -force [file join $folder large_$index.raw] $partial
    }
    lassign [run_script $partial] code lines message
    list $code $lines [llength [split $message \n]] [string match "large: large_0.raw: no such raw file*" $message]
} -result {1 {} 1 1}

test large-script-extra "a stray record beside the grid fails" -body {
    set extra [file join $scratch extra]
    file mkdir $extra
    foreach index {0 1 2 3 4 5 6 7} {
        file copy -force [file join $folder large_$index.raw] $extra
    }
    file copy [file join $folder large_7.raw] [file join $extra large_8.raw]
    lassign [run_script $extra] code lines message
    list $code $message
} -result {1 {large: unexpected record large_8.raw, the grid is large_0.raw to large_7.raw}}

cleanupTests
file delete -force $scratch
