# Transistors driven to saturation at 45 GHz, outside CI (make saturation). The CI bench large
# stops 3 dB over the drive that its small-signal gain puts at 11 dBm, where the gain has not
# yet fallen 1 dB, so its OP1dB is a lower bound. This sweep goes 13 dB over.
set saturation_here [file dirname [file normalize [info script]]]
source [file join $saturation_here large.tcl]

# ngspice under time(1), so that each run's log ends with its CPU seconds
set large_ngspice {/usr/bin/time -f "cpu %U %S" stdbuf -oL ngspice -b}

proc saturation_grid {gain_db} {
    set center [expr {11.0 - $gain_db}]
    set index -1
    lmap offset {-20 -3 -2 -1 0 1 2 3 5 7 9 11 13} {
        set pin [expr {$center + $offset}]
        dict create index [incr index] pin_dbm $pin stop 20e-9 start 13e-9 \
            amplitude [expr {sqrt(200.0 * 10.0 ** (($pin - 30.0) / 10.0))}]
    }
}

proc saturation_cpu {folder} {
    set channel [open [file join $folder run.log]]
    set text [read $channel]
    close $channel
    if {![regexp -line {^cpu (\S+) (\S+)$} $text -> user system]} {
        error "[file tail $folder]: no CPU time in its log"
    }
    expr {$user + $system}
}

# largest gain over the small-signal gain below 11 dBm out, the 11 dBm point included
proc saturation_expansion {small records} {
    set sorted [lmap entry [lsort -real -index 1 [lmap record $records {list $record [dict get $record pin_dbm]}]] {
        lindex $entry 0
    }]
    set largest -Inf
    set previous {}
    foreach record $sorted {
        set pout [dict get $record pout_dbm]
        if {$pout < 11.0} {
            set largest [expr {max($largest, [dict get $record gain_db] - $small)}]
        } else {
            if {$previous ne ""} {
                set low [dict get $previous pout_dbm]
                set fraction [expr {(11.0 - $low) / ($pout - $low)}]
                set largest [expr {max($largest, [large_between $previous $record gain_db $fraction] - $small)}]
            }
            break
        }
        set previous $record
    }
    if {$largest == -Inf} {
        error "no drive below 11 dBm out"
    }
    return $largest
}

proc saturation_bench {folder header netlist count} {
    set gain [large_write [file join $folder gain] [large_gain_deck $header $netlist]]
    set status [dict get [large_simulate [list $gain] 1] $gain]
    set gain_db [large_gain [large_log $gain $status]]
    set grid [saturation_grid $gain_db]
    set folders [lmap drive $grid {
        large_write [file join $folder drive_[dict get $drive index]] [large_drive_deck $header $netlist $drive]
    }]
    set statuses [large_simulate [lreverse $folders] $count]

    set lines {}
    set records {}
    set refused 0
    set cpu [saturation_cpu $gain]
    foreach drive $grid run $folders {
        if {[catch {large_drive_record $run $drive [dict get $statuses $run]} record]} {
            lappend lines "refused: $record"
            incr refused
        } else {
            lappend records $record
        }
        if {![catch {saturation_cpu $run} seconds]} {
            set cpu [expr {$cpu + $seconds}]
            lappend lines [format "cpu of %s: %.1f min" [file tail $run] [expr {$seconds / 60.0}]]
        } else {
            lappend lines "cpu of [file tail $run]: $seconds"
        }
    }
    if {[llength $records] < 2 || [dict get [lindex $records 0] name] ne "large_0.raw"} {
        error "the small-signal drive or every other drive was refused: [join $lines {; }]"
    }

    # figures
    set reference [lindex $records 0]
    set small [dict get $reference gain_db]
    set curve [lrange $records 1 end]
    lappend lines {*}[large_figures $reference $curve] \
        [report_line psat_dbm [tcl::mathfunc::max {*}[lmap record $curve {dict get $record pout_dbm}]]] \
        [report_line pae_peak_pct [tcl::mathfunc::max {*}[lmap record $curve {dict get $record pae_pct}]]] \
        [report_line expansion_db [saturation_expansion $small $curve]] \
        [report_line refused_drives $refused 0] \
        [format "cpu of the sweep: %.1f min" [expr {$cpu / 60.0}]]

    # curve for the datasheet
    set channel [open [file join $folder saturation.csv] w]
    puts $channel pin_dbm,pout_dbm,gain_db,pae_pct
    foreach record $records {
        puts $channel [join [lmap key {pin_dbm pout_dbm gain_db pae_pct} {format %.4f [dict get $record $key]}] ,]
    }
    close $channel
    if {$refused} {
        error "[join $lines \n]\n$refused drives refused"
    }
    return $lines
}

if {[report_is_main]} {
    set count [expr {[info exists env(LARGE_RUNS)] ? $env(LARGE_RUNS) : 8}]
    report_run saturation {saturation_bench $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $count}
}
