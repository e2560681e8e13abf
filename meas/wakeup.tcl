set here [file dirname [info script]]
source [file join $here raw.tcl]
source [file join $here tone.tcl]
source [file join $here settle.tcl]
source [file join $here report.tcl]

# times in seconds, currents a list of four sample lists
proc wakeup_figures {times enable supply currents} {
    set previous [lindex $times 0]
    foreach time $times {
        if {$time < $previous} {
            error [format "time runs backwards at %.6g ns" [expr {$time * 1e9}]]
        }
        set previous $time
    }

    set levels [lmap value $supply {expr {0.5 * $value}}]
    if {[catch {rising_edge $times $enable $levels} edge]} {
        error "en never rises through vcc/2, no enable edge"
    }

    set stop [lindex $times end]
    set start [expr {$stop - 20e-9}]
    if {$start <= $edge} {
        error "record ends less than 20 ns after the enable edge"
    }
    set lines {}
    set slowest 0
    set cell 1
    foreach current $currents {
        set final [window_mean $times $current $start $stop]
        if {$final <= 0} {
            error [format "ic%d final current %.4g A is not positive" $cell $final]
        }
        if {[catch {settling_time $times $current $final 0.03} settled]} {
            error "ic$cell $settled"
        }
        if {$settled > $start} {
            error [format "ic%d is still outside 3%% of its final value at %.3f ns, within the last 20 ns" $cell [expr {$settled * 1e9}]]
        }
        set delay [expr {$settled - $edge}]
        if {$delay < 0} {
            error "ic$cell was settled before the enable edge"
        }
        lappend lines [report_line t${cell}_ns [expr {$delay * 1e9}] 3]
        if {$slowest == 0 || $delay > $longest} {
            set slowest $cell
            set longest $delay
        }
        incr cell
    }
    linsert $lines 0 [report_line twake_ns [expr {$longest * 1e9}] 3] [report_line slowest_cell $slowest 0]
}

proc wakeup_folder {folder} {
    set plot [raw_read [file join $folder wakeup.raw]]
    raw_expect $plot real
    set currents [lmap cell {1 2 3 4} {raw_vector $plot ic$cell}]
    wakeup_figures [raw_vector $plot time] [raw_vector $plot en] [raw_vector $plot vcc] $currents
}

if {[report_is_main]} {
    report_run wakeup {wakeup_folder [report_folder $argv]}
}
