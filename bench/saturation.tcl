# Transistors driven to saturation at 45 GHz, outside CI (make saturation). The CI bench large
# takes four drives (more only where its lowest drive already gives 11 dBm), up to 8 dB over the drive that its small-signal gain puts at 11 dBm,
# so its OP1dB is a lower bound. This sweep takes twelve, up to 13 dB over.
set saturation_here [file dirname [file normalize [info script]]]
source [file join $saturation_here large.tcl]

# 1 dB steps from 3 dB under to 3 dB over the drive that the small-signal gain puts at 11 dBm,
# then 2 dB steps on to 13 dB over
set saturation_offsets {-3 -2 -1 0 1 2 3 5 7 9 11 13}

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
    set transistors [large_transistors $folder $header $netlist $count $::saturation_offsets]
    set lines {}
    set records {}
    set refused 0
    foreach drive [dict get $transistors grid] outcome [dict get $transistors outcomes] {
        lassign $outcome ok result
        if {$ok} {
            lappend records $result
        } else {
            lappend lines "refused: $result"
            incr refused
        }
        set run [file join $folder large_[dict get $drive index]]
        if {![catch {expr {[ngspice_cpu $run] + [ngspice_cpu [file join $run thermal]]}} seconds]} {
            lappend lines [format "cpu of %s: %.1f min" [file tail $run] [expr {$seconds / 60.0}]]
        } else {
            lappend lines "cpu of [file tail $run]: $seconds"
        }
    }
    if {[llength $records] < 2} {
        error "fewer than two drives were taken: [join $lines {; }]"
    }

    # figures, against the small-signal gain of the sweep at 45 GHz
    set small [expr {20.0 * log10([dict get $transistors ac gain45])}]
    lappend lines {*}[large_figures $small $records] \
        [report_line psat_dbm [tcl::mathfunc::max {*}[lmap record $records {dict get $record pout_dbm}]]] \
        [report_line pae_peak_pct [tcl::mathfunc::max {*}[lmap record $records {dict get $record pae_pct}]]] \
        [report_line expansion_db [saturation_expansion $small $records]] \
        [report_line refused_drives $refused 0]
    if {[dict get $transistors cpu_min] ne ""} {
        lappend lines [format "cpu of the sweep: %.1f min" [dict get $transistors cpu_min]]
    }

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
    set count [expr {[info exists env(LARGE_RUNS)] ? $env(LARGE_RUNS) : 4}]
    report_run saturation {saturation_bench $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $count}
}
