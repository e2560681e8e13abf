package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] slokara-large-[pid]]
file mkdir $scratch
source [file join $root bench large.tcl]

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

# the bench on fake ngspice runs
test large-grid "the grid lies 20 dB under and 3 dB either side of the 11 dBm input, the upper five drives for 20 ns" -body {
    # 24 dB of gain puts 11 dBm out at -13 dBm in, 0.100119 V a source
    set grid [large_grid 24.0]
    list [lmap drive $grid {format %.4f [dict get $drive pin_dbm]}] \
        [format %.6f [dict get [lindex $grid 4] amplitude]] \
        [lmap drive $grid {format %g [expr {[dict get $drive stop] * 1e9}]}] \
        [lmap drive $grid {format %g [expr {[dict get $drive start] * 1e9}]}]
} -result {{-33.0000 -16.0000 -15.0000 -14.0000 -13.0000 -12.0000 -11.0000 -10.0000} 0.100119 {16 16 16 20 20 20 20 20} {9 9 9 13 13 13 13 13}}

test large-grid-gain "more gain moves every drive down by as much" -body {
    lmap drive [large_grid 35.0] {format %.4f [dict get $drive pin_dbm]}
} -result {-44.0000 -27.0000 -26.0000 -25.0000 -24.0000 -23.0000 -22.0000 -21.0000}

test large-deck "a high drive's deck runs 20 ns, keeps 7 ns and writes its own record" -body {
    set deck [large_drive_deck /h.spice /n.spice [lindex [large_grid 24.0] 6]]
    list [lindex [split $deck \n] 0] [regexp -all {alter @vs[pn]\[sin\] = \[ 0 1.260419164e-01 45e9} $deck] \
        [regexp -line -all {^tran 0.25p 20n 13n 0.5p$} $deck] [regexp -line -all {^write large_6.raw } $deck]
} -result {{* large-signal drive 6 at -11.0000 dBm available} 2 1 1}

# A fake ngspice answers the gain deck with 19 dB and copies each drive's record from the
# records folder, unless LARGE_FAKE names that run and what goes wrong in it.
set fake [file join $scratch fake.tcl]
set channel [open $fake w]
puts $channel {
    set channel [open [lindex $argv end]]
    set deck [read $channel]
    close $channel
    set fault [expr {[info exists env(LARGE_FAKE)] ? $env(LARGE_FAKE) : {}}]
    if {[info exists env(LARGE_TRACE)]} {
        set trace [open $env(LARGE_TRACE) a]
        puts $trace +
        close $trace
        after 500
        set trace [open $env(LARGE_TRACE) a]
        puts $trace -
        close $trace
    }
    if {![regexp {write (large_[0-9])\.raw} $deck -> name]} {
        set name gain
    }
    set action [expr {[lindex $fault 0] eq $name ? [lindex $fault 1] : {}}]
    puts "Circuit: $name"
    if {$name eq "gain"} {
        puts [expr {$action eq "garbled" ? "gain_ac_db = nan" : "gain_ac_db = 1.9000000000e+01"}]
        exit 0
    }
    switch -- $action {
        error {puts "Error: The operating point could not be simulated successfully."}
        fallback {puts "Note: Transient op started"}
        status {exit 3}
        missing {exit 0}
        garbled {
            file copy [file join $env(LARGE_CASES) garbled.raw] $name.raw
            exit 0
        }
        short {
            file copy [file join $env(LARGE_RECORDS) large_1.raw] $name.raw
            exit 0
        }
    }
    file copy [file join $env(LARGE_RECORDS) $name.raw] $name.raw
}
close $channel
set large_ngspice [list [info nameofexecutable] $fake]

set records [file join $scratch records]
file mkdir $records
foreach index {0 1 2 3 4 5 6 7} {
    set stop [expr {$index > 2 ? 20e-9 : 16e-9}]
    raw_write [file join $records large_$index.raw] synthetic {Transient Analysis (linearized)} \
        {time vin vout i(icc) v(vcc)} [drive_columns [lindex $drives $index] [lindex $nominal $index] \
        [lindex $currents $index] -step 0.5e-12 -start [expr {$stop - 7e-9}] -stop $stop]
}
set env(LARGE_RECORDS) $records
set env(LARGE_CASES) [file join $root tests cases]

proc bench_run {name {fault {}} {count 8}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set ::env(LARGE_FAKE) $fault
    set code [catch {large_bench $folder /h.spice /n.spice $count} result]
    unset ::env(LARGE_FAKE)
    list $code $result
}

test large-bench "eight good runs give the gain and the figures of their records" -body {
    lassign [bench_run good] code lines
    set result [figures $lines]
    list $code [near $result gain_ac_db 19 1e-9] [near $result op1db_dbm 12.25 0.01] \
        [near $result compression_db 0.5333 0.01] [near $result pae_pct 12.535 0.01] \
        [near $result pin_11_dbm -7.4667 0.01] [dict size $result] \
        [file exists [file join $scratch good large_6 run.sp]] [file exists [file join $scratch good large_6 run.log]]
} -result {0 ok ok ok ok ok 8 1 1}

test large-bench-count "no more runs than the count are ever under way" -body {
    set trace [file join $scratch trace.txt]
    set env(LARGE_TRACE) $trace
    lassign [bench_run counted {} 3] code
    unset env(LARGE_TRACE)
    set channel [open $trace]
    set running 0
    set most 0
    foreach mark [split [string trim [read $channel]] \n] {
        incr running [expr {$mark eq "+" ? 1 : -1}]
        set most [expr {max($most, $running)}]
    }
    close $channel
    list $code $most $running
} -result {0 3 0}

test large-bench-count-range "a count outside 1 to 8 fails" -body {
    list [lindex [bench_run zero {} 0] 1] [lindex [bench_run nine {} 9] 0] [lindex [bench_run two {} two] 0]
} -result {{the number of parallel runs must be 1 to 8, not '0'} 1 1}

test large-bench-error "an ngspice error in one run fails the bench" -body {
    bench_run error {large_3 error}
} -result {1 {large_3: Error: The operating point could not be simulated successfully.}}

test large-bench-fallback "an operating point taken from a transient fails the bench" -body {
    bench_run fallback {large_5 fallback}
} -result {1 {large_5: Note: Transient op started}}

test large-bench-status "a run that exits non-zero fails the bench" -body {
    bench_run status {large_0 status}
} -result {1 {large_0: ngspice exited with status 3}}

test large-bench-missing "a run without its record fails the bench" -body {
    lassign [bench_run missing {large_7 missing}] code message
    list $code [string match "large_7.raw: no such raw file in *large_7" $message]
} -result {1 1}

test large-bench-garbled "a garbled record fails the bench" -body {
    bench_run garbled {large_2 garbled}
} -result {1 {large_2.raw: point 1 of vout is not a number: 'Note:'}}

test large-bench-short "a high drive's record that ends at 16 ns fails the bench" -body {
    bench_run short {large_6 short}
} -result {1 {large_6: record ends at 16.0000 ns, not at 20.0000 ns}}

test large-bench-gain "a gain line that is not a number fails before any drive runs" -body {
    list [bench_run gainless {gain garbled}] [glob -nocomplain -directory [file join $scratch gainless] large_*]
} -result {{1 {gain: expected one line gain_ac_db = number in the log}} {}}

cleanupTests
file delete -force $scratch
