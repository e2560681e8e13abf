# Decay of the cells' envelope modes under drive: a driven record runs twice from the coarse
# start of large, quiet and with a short kick into cell 1's output, and meas/envelope.tcl fits
# how fast the difference decays. make envelope sets ENVELOPE_LOADS=sweep for the loads below.
set envelope_here [file dirname [file normalize [info script]]]
source [file join $envelope_here loads.tcl]
source [file join [file dirname $envelope_here] meas envelope.tcl]

# 100 ohm, 2:1 and 3:1 against it at four phases, and 2.6:1 at 63 degrees, as {name R X} in ohm,
# differential, at 45 GHz
set envelope_loads {
    {100 100 0} {200 200 0} {80+j60 80 60} {50 50 0} {80-j60 80 -60}
    {300 300 0} {60+j80 60 80} {33 33.33 0} {60-j80 60 -80} {100+j100 100 100}
}

# drives against the one that the small-signal gain into 100 ohm puts at 11 dBm, and the wider
# set of the corner in ENVELOPE_CORNER
set envelope_offsets {3.0}
set envelope_wide_offsets {0.0 3.0 5.0}

# A differential pulse of 5 mA for 4 ps (20 fC) into cell 1's output, starting at an upward zero
# crossing of the source (vsp), 135 carrier periods into the record. Its middle, 40 degrees of the
# carrier later, falls within 6 degrees of the negative peak of cell 1's differential swing at tt.
set envelope_kick_current 5e-3
set envelope_start 1e-9
set envelope_stop [expr {$envelope_kick_time + $envelope_skip + $envelope_span + 0.1e-9}]

# The quiet record keeps a pulse pair of the same size that cancels in a resistor off the
# circuit, so that both records share their breakpoints. Both run at the fixed step of 0.25 ps
# (trtol 1e6 leaves the step limit in charge) and solve each step to reltol 1e-6 and vntol 1 nV.
# With the defaults, the kicked record's steps at fast_cold left the quiet record's at the sharp
# edges of the swing, and 1 mV of interpolation and Newton error buried the microvolts that the
# kick leaves after its ring.
proc envelope_deck {header netlist drive starts kicked} {
    dict with drive {}
    set current [expr {$kicked ? $::envelope_kick_current : 0.0}]
    set pulse [format "%%g %.6gn 1p 1p 3p 1" [expr {$::envelope_kick_time * 1e9}]]
    set lines [lmap {node level} $starts {format ".ic v(%s)=%.6g" $node $level}]
    lappend lines ".options klu trtol=1e6 reltol=1e-6 vntol=1e-9" \
        [format "ikickp 0 xdut.o1p pulse(0 $pulse)" $current] \
        [format "ikickn xdut.o1n 0 pulse(0 $pulse)" $current] \
        [format "iquietp 0 quiet pulse(0 $pulse)" $::envelope_kick_current] \
        [format "iquietn quiet 0 pulse(0 $pulse)" $::envelope_kick_current] \
        "rquiet quiet 0 1k"

    # 90 points a carrier period, so that every period is a whole window
    set step [expr {1e12 / ($::envelope_carrier * 90.0)}]
    set saved [join [lmap k {1 2 3 4} {format "v(xdut.o%dp) v(xdut.o%dn)" $k $k}]]
    set cells [lmap k {1 2 3 4} {format "let cell%d = v(xdut.o%dp) - v(xdut.o%dn)" $k $k $k}]
    ngspice_deck [format "%s record of drive %d at %.4f dBm available" [expr {$kicked ? "kicked" : "quiet"}] \
        $index $pin_dbm] $header $netlist [list \
        "save v(sp) v(sn) v(outp) v(outn) v(vcc) vcc#branch $saved" \
        [format {alter @vsp[sin] = [ 0 %.9e 45e9 0 0 0 ]} $amplitude] \
        [format {alter @vsn[sin] = [ 0 %.9e 45e9 0 0 180 ]} $amplitude] \
        [format {tran %.10gp %gn %gn 0.25p} $step [expr {$::envelope_stop * 1e9}] [expr {$::envelope_start * 1e9}]] \
        {let steps = length(time)} {print steps} \
        linearize {let vin = v(sp) - v(sn)} {let vout = v(outp) - v(outn)} {let icc = -i(vcc)} {*}$cells \
        {set filetype=ascii} "write envelope.raw $::envelope_vectors"] $lines
}

# the record's raw file and the number of steps that it took
proc envelope_read {folder status} {
    set text [ngspice_log $folder $status]
    set found [regexp -all -line -inline {^steps = (\S+)$} $text]
    if {[llength $found] != 2 || ![raw_number [lindex $found 1]]} {
        error "[file tail $folder]: expected one line steps = number in the log"
    }
    list [file join $folder envelope.raw] [expr {int(round([lindex $found 1]))}]
}

# A pair whose records took different numbers of steps does not share its grid after the kick,
# and their difference would carry the error of interpolating the swing.
proc envelope_measure {quiet kicked} {
    lassign $quiet quiet_path quiet_steps
    lassign $kicked kicked_path kicked_steps
    if {$quiet_steps != $kicked_steps} {
        error "the kicked record took $kicked_steps steps and the quiet one $quiet_steps, so they do not share a time grid after the kick"
    }
    envelope_pair $quiet_path $kicked_path
}

proc envelope_cpu {folders} {
    set seconds 0.0
    foreach run $folders {
        if {[catch {expr {$seconds + [ngspice_cpu $run]}} seconds]} {
            error "a run has no CPU time in its log: $seconds"
        }
    }
    expr {$seconds / 60.0}
}

# The small-signal sweep of large into 100 ohm, then for each drive and load the coarse start
# and the quiet and kicked records. loads is empty for the fixture of every bench (100 ohm), or
# a list of {name R X}, each then run through its own fixture. Returns the grid, the CPU minutes
# of the sweep and, for each load and drive, {load drive ok result cpu_min}.
proc envelope_runs {folder header netlist count loads offsets} {
    if {![string is integer -strict $count] || $count < 1 || $count > 8} {
        error "the number of parallel runs must be 1 to 8, not '$count'"
    }
    set paths [list $netlist [file join [file dirname $::envelope_here] circuit slokara_pa.sp]]
    set thermal_nodes [large_thermal_nodes $paths]
    set bias_nodes [large_base_nodes $paths]
    set nodes [concat $thermal_nodes $bias_nodes]

    set ac [ngspice_write [file join $folder ac] [large_ac_deck $header $netlist]]
    lassign [lindex [large_batch [list $ac] 1 large_ac_record] 0] ok ac_record
    if {!$ok} {
        error $ac_record
    }
    set grid [large_grid [expr {20.0 * log10([dict get $ac_record gain45])}] $offsets]

    # fixtures
    set fixtures [dict create]
    if {[llength $loads]} {
        foreach name {fixture drive} {
            set channel [open [file join $::ngspice_here $name.sp]]
            set ${name}_text [read $channel]
            close $channel
        }
        foreach load $loads {
            set here [file join $folder load_[lindex $load 0]]
            file mkdir $here
            set path [file join $here fixture.sp]
            set channel [open $path w]
            puts $channel [loads_fixture $fixture_text $drive_text $load $::ngspice_here]
            close $channel
            dict set fixtures [lindex $load 0] $path
        }
    } else {
        set loads {{100 100 0}}
    }

    # coarse starts, the highest drive first
    set jobs {}
    foreach drive [lreverse $grid] {
        foreach load $loads {
            set here $folder
            if {[dict size $fixtures]} {
                set here [file join $folder load_[lindex $load 0]]
            }
            lappend jobs [list $load $drive [file join $here large_[dict get $drive index]]]
        }
    }
    set thermal [lmap job $jobs {
        lassign $job load drive here
        envelope_write [file join $here thermal] \
            [large_thermal_deck $header $netlist $drive $nodes] $fixtures [lindex $load 0]
    }]

    # quiet and kicked records side by side
    set records {}
    set outcomes [dict create]
    foreach job $jobs start [large_batch $thermal $count [list large_thermal_read $thermal_nodes $bias_nodes]] {
        lassign $job load drive here
        lassign $start ok result
        if {!$ok} {
            dict set outcomes $here [list 0 $result]
            continue
        }
        foreach kicked {0 1} name {quiet kicked} {
            lappend records [envelope_write [file join $here $name] \
                [envelope_deck $header $netlist $drive $result $kicked] $fixtures [lindex $load 0]]
        }
    }
    set raws [dict create]
    foreach run $records outcome [large_batch $records $count envelope_read] {
        dict set raws $run $outcome
    }

    set results [lmap job $jobs {
        lassign $job load drive here
        if {![dict exists $outcomes $here]} {
            set quiet [dict get $raws [file join $here quiet]]
            set kicked [dict get $raws [file join $here kicked]]
            if {![lindex $quiet 0]} {
                set outcome $quiet
            } elseif {![lindex $kicked 0]} {
                set outcome $kicked
            } else {
                set outcome [list [expr {![catch {envelope_measure [lindex $quiet 1] [lindex $kicked 1]} result]}] $result]
            }
            dict set outcomes $here $outcome
        }
        set cpu ""
        catch {envelope_cpu [glob -nocomplain -type d -directory $here *]} cpu
        list $load $drive {*}[dict get $outcomes $here] $cpu
    }]
    dict create grid $grid results $results ac_cpu_min [envelope_cpu [list $ac]]
}

proc envelope_write {folder deck fixtures name} {
    if {[dict exists $fixtures $name]} {
        set deck [loads_deck $deck [dict get $fixtures $name]]
    }
    ngspice_write $folder $deck
}

# the row's bench, into 100 ohm
proc envelope_bench {folder header netlist count} {
    set runs [envelope_runs $folder $header $netlist $count {} $::envelope_offsets]
    lassign [lindex [dict get $runs results] 0] load drive ok result cpu
    if {!$ok} {
        error $result
    }
    if {![string is double -strict $cpu]} {
        error $cpu
    }
    set lines [envelope_lines $result]
    lappend lines [report_line cpu_min [expr {$cpu + [dict get $runs ac_cpu_min]}] 2]
}

# make envelope: a table a load and drive, with the output taken across the load's resistance
proc envelope_sweep {folder header netlist count corner wide} {
    set offsets [expr {$corner eq $wide ? $::envelope_wide_offsets : $::envelope_offsets}]
    set runs [envelope_runs $folder $header $netlist $count $::envelope_loads $offsets]
    set lines [list [format "%-9s %8s %8s %8s %4s %9s %9s %8s" load pin_dbm pout_dbm db_per_ns cell \
        sideband_ghz floor_uv cpu_min]]
    set failures {}
    set least {}
    set cpu [dict get $runs ac_cpu_min]
    set results {}
    foreach load $::envelope_loads {
        set own [lmap result [lsearch -all -inline -exact -index 0 [dict get $runs results] $load] {
            list [dict get [lindex $result 1] pin_dbm] $result
        }]
        lappend results {*}[lmap entry [lsort -real -index 0 $own] {lindex $entry 1}]
    }
    foreach result $results {
        lassign $result load drive ok record minutes
        set name [lindex $load 0]
        if {[string is double -strict $minutes]} {
            set cpu [expr {$cpu + $minutes}]
        } else {
            lappend failures "load $name, drive [dict get $drive index]: $minutes"
        }
        if {!$ok} {
            lappend failures "load $name, drive [dict get $drive index]: $record"
            continue
        }
        set rescaled [loads_rescale $record [lindex $load 1]]
        set rate [dict get $record decay_db_per_ns]
        lappend lines [format "%-9s %8.3f %8.3f %1s%7.2f %4d %+9.3f %9.3f %8.1f" $name [dict get $record pin_dbm] \
            [dict get $rescaled pout_dbm] [expr {[dict get $record decay_lower_bound] ? ">" : ""}] $rate \
            [dict get $record least_cell] \
            [expr {1e-9 * [dict get $record sideband_hz]}] [expr {1e6 * [dict get $record floor_v]}] $minutes]
        if {$least eq "" || $rate < [lindex $least 0]} {
            set least [list $rate $name [dict get $record pin_dbm] [dict get $record least_cell]]
        }
    }
    if {$least ne ""} {
        lassign $least rate name pin cell
        lappend lines [report_line decay_db_per_ns $rate 3] [report_line least_cell $cell 0] \
            [format "decay_db_per_ns at %s is cell %d's into %s ohm at %.3f dBm available" $corner $cell $name $pin]
    }
    lappend lines [report_line cpu_min $cpu 1] \
        [format "cpu_min is the set's, %d load and drive pairs" [llength [dict get $runs results]]]
    if {[llength $failures]} {
        error "[join $lines \n]\n[join $failures \n]"
    }
    return $lines
}

if {[report_is_main]} {
    set count [expr {[info exists env(LARGE_RUNS)] ? $env(LARGE_RUNS) : 2}]
    if {[info exists env(ENVELOPE_LOADS)]} {
        if {$env(ENVELOPE_LOADS) ne "sweep"} {
            puts stderr "envelope: ENVELOPE_LOADS is 'sweep' or unset, not '$env(ENVELOPE_LOADS)'"
            exit 1
        }
        set wide [expr {[info exists env(ENVELOPE_CORNER)] ? $env(ENVELOPE_CORNER) : "fast_cold"}]
        report_run envelope {envelope_sweep $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
            $count $env(SIGNOFF_CORNER) $wide}
    } else {
        report_run envelope {envelope_bench $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $count}
    }
}
