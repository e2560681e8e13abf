set large_here [file dirname [file normalize [info script]]]
source [file join $large_here model.tcl]

# Drives relative to the input that the small-signal gain at 45 GHz puts at 11 dBm: -2 and 0 dB
# bracket the 11 dBm point at every corner (the gain there is 0.4 to 1.4 dB over its small-signal
# value, and large_transistors adds drives under them where it expands more), +3 dB bounds
# OP1dB, and +8 dB takes the model's limit. Each record runs 7 ns from the thermal and bias
# state that a coarse run of the same drive settles to (large_start), so that the settling
# windows at 1 to 2 and 6 to 7 ns see only what that estimate missed.
set large_offsets {-2.0 0.0 3.0 8.0}

proc large_grid {gain_db offsets} {
    set center [expr {11.0 - $gain_db}]
    set index 0
    lmap offset $offsets {
        set pin [expr {$center + $offset}]
        dict create index [incr index] pin_dbm $pin stop 7e-9 start 0.5e-9 \
            amplitude [expr {sqrt(200.0 * 10.0 ** (($pin - 30.0) / 10.0))}]
    }
}

# small-signal sweep and quiescent current, the reference of the drives and the model's band
proc large_ac_deck {header netlist} {
    ngspice_deck "small-signal sweep and quiescent current" $header $netlist {
        {save v(sp) v(sn) v(outp) v(outn) vcc#branch}
        op
        {let icc_q = -i(vcc)}
        {print icc_q}
        {ac lin 21 40e9 50e9}
        {let gain = 2*mag(v(outp)-v(outn))/mag(v(sp)-v(sn))}
        {set filetype=ascii}
        {write large_ac.raw gain}
    }
}

proc large_ac_record {folder status} {
    set text [ngspice_log $folder $status]
    set found [regexp -all -line -inline {^icc_q = (\S+)$} $text]
    if {[llength $found] != 2 || ![raw_number [lindex $found 1]] || !([lindex $found 1] > 0)} {
        error "ac: expected one line icc_q = positive number in the log"
    }
    set plot [raw_read [file join $folder large_ac.raw]]
    raw_expect $plot complex
    set frequencies [raw_real $plot frequency]
    set gains [raw_real $plot gain]
    if {[llength $frequencies] != 21} {
        error "ac: [llength $frequencies] frequencies, expected 21 from 40 to 50 GHz"
    }
    set points [lmap f $frequencies g $gains {list $f $g}]
    set at45 [lsearch -real -exact -index 0 $points 45e9]
    if {$at45 < 0} {
        error "ac: no point at 45 GHz"
    }
    dict create icc_q [lindex $found 1] points $points gain45 [lindex $points $at45 1]
}

# thermal and bias start

# Every npn13G2 below the fixture's xdut as {thermal node, base, collector, emitter}, from the
# subcircuits of the netlist and of the top level. A subcircuit's first definition holds, as in
# ngspice. A net is named as ngspice names it, by the instance path of the subcircuit where it
# is internal, and the top level's gnd is 0, where the fixture ties it.
proc large_devices {paths} {
    set subckts [dict create]
    set current ""
    foreach path $paths {
        set channel [open $path]
        set text [string tolower [read $channel]]
        close $channel
        set lines {}
        foreach line [split $text \n] {
            set line [string trim $line]
            if {[string match +* $line] && [llength $lines]} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } elseif {$line ne "" && ![string match {[*;]*} $line]} {
                lappend lines $line
            }
        }
        foreach line $lines {
            set words [lsearch -all -inline -not [regexp -all -inline {\S+} $line] *=*]
            switch -glob -- [lindex $words 0] {
                .subckt {
                    set current [lindex $words 1]
                    if {[dict exists $subckts $current]} {
                        set current ""
                    } else {
                        dict set subckts $current [dict create ports [lrange $words 2 end] instances {}]
                    }
                }
                .ends {
                    set current ""
                }
                x* {
                    if {$current ne ""} {
                        dict with subckts $current {
                            lappend instances [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end]]
                        }
                    }
                }
            }
        }
    }
    if {![dict exists $subckts slokara_pa]} {
        error "no subcircuit slokara_pa in [join $paths {, }]"
    }
    set ports [dict create]
    foreach port [dict get $subckts slokara_pa ports] {
        dict set ports $port [expr {$port eq "gnd" ? 0 : $port}]
    }
    set devices [large_walk $subckts xdut slokara_pa $ports]
    if {![llength $devices]} {
        error "no npn13G2 in slokara_pa"
    }
    return $devices
}

proc large_walk {subckts path cell ports} {
    set devices {}
    foreach instance [dict get $subckts $cell instances] {
        lassign $instance name nodes child
        set nets [lmap node $nodes {
            expr {[dict exists $ports $node] ? [dict get $ports $node] : $node in {0 gnd} ? 0 : "$path.$node"}
        }]
        if {$child eq "npn13g2"} {
            lappend devices [list $path.$name.t [lindex $nets 1] [lindex $nets 0] [lindex $nets 2]]
        } elseif {[dict exists $subckts $child]} {
            set map [dict create]
            foreach port [dict get $subckts $child ports] net $nets {
                dict set map $port $net
            }
            lappend devices {*}[large_walk $subckts $path.$name $child $map]
        }
    }
    return $devices
}

proc large_thermal_nodes {paths} {
    lmap device [large_devices $paths] {lindex $device 0}
}

# base nets inside the amplifier, each once; a base on ground or on a pin of the top level is
# held by the fixture and is left out
proc large_base_nodes {paths} {
    set nets [lmap device [large_devices $paths] {lindex $device 1}]
    lsort -unique [lsearch -all -inline -glob $nets xdut.*]
}

# The devices under xdut in the groups of the device stress, each as {name collector base
# emitter}. A reference has its collector on a bias line and a cascode its emitter on another
# device's collector, and the driver's devices lie under xdut.xdriver. A dummy, whose collector,
# base and emitter share one net, is left out.
proc large_stress_groups {paths} {
    set devices {}
    foreach device [large_devices $paths] {
        lassign $device thermal base collector emitter
        if {$collector ne $base || $base ne $emitter} {
            lappend devices [list [string range $thermal 0 end-2] $collector $base $emitter]
        }
    }
    set collectors [dict create]
    foreach device $devices {
        dict lappend collectors [lindex $device 1] [lindex $device 0]
    }
    set groups [dict create]
    foreach group [dict keys $::stress_groups] {
        dict set groups $group {}
    }
    foreach device $devices {
        lassign $device name collector base emitter
        set below [expr {[dict exists $collectors $emitter] ? [dict get $collectors $emitter] : {}}]
        if {$collector in {xdut.ibc xdut.ibd}} {
            set group reference
        } else {
            set stage [expr {[string match xdut.xdriver.* $name] ? "driver" : "cell"}]
            set cascode [expr {$emitter ne "0" && [llength [lsearch -all -not -exact $below $name]]}]
            set group ${stage}_[expr {$cascode ? "cascode" : "ce"}]
        }
        dict lappend groups $group $device
    }
    dict for {group members} $groups {
        if {![llength $members]} {
            error "no npn13G2 of the [stress_title $group] group under xdut"
        }
    }
    return $groups
}

# A coarse run of the drive (reltol 1e-3, twice the record's step limit) for 4 ns that keeps the
# thermal nodes and base nets of its last 1.6 ns.
proc large_thermal_deck {header netlist drive nodes} {
    dict with drive {}
    ngspice_deck [format "thermal start of drive %d at %.4f dBm available" $index $pin_dbm] $header $netlist [list \
        {option reltol=1e-3} \
        "save [join [lmap node $nodes {format v(%s) $node}]]" \
        [format {alter @vsp[sin] = [ 0 %.9e 45e9 0 0 0 ]} $amplitude] \
        [format {alter @vsn[sin] = [ 0 %.9e 45e9 0 0 180 ]} $amplitude] \
        {tran 0.5p 4n 2.4n 0.5p} {set filetype=ascii} "write thermal_$index.raw"] [list ".options klu"]
}

# value and slope at the middle of a set of points, by least squares
proc large_line {points} {
    lassign [least_squares $points] middle mean slope
    list $mean $slope
}

# Each device heats with rth cth near 5 ns, but its current rises with its temperature, so the
# rise settles more slowly, near 12 ns in the cells and 6 ns in the driver at tt. Each thermal
# node is taken as F - A exp(-t / tau) through the means of three 0.5 ns windows at the end of
# the coarse run, which gives its final rise F without assuming tau. A node that turns back is
# taken at its last mean, and tau is held under 30 ns.
# A base net swings at the carrier, so its level comes from a line through the means of the last
# twelve carrier periods instead. Its shift under drive settles through the base ballasts and DC
# blocks and the cascode bypass with time constants near 1 ns, which is taken for all. Note that
# the coarse run rectifies less than the record: at the top drive at tt it leaves the cells'
# bases 25 mV over the record's level, which the record settles with a time constant near 1 ns.
set large_thermal_window 0.5e-9
set large_thermal_slowest 30e-9
set large_bias_tau 1e-9
set large_bias_periods 12

proc large_final {m1 m2 m3} {
    set d1 [expr {$m2 - $m1}]
    set d2 [expr {$m3 - $m2}]
    set slowest [expr {exp(-$::large_thermal_window / $::large_thermal_slowest)}]
    if {$d1 * $d2 <= 0.0} {
        return $m3
    }
    set ratio [expr {min($d2 / $d1, $slowest)}]
    expr {$m3 + $d2 * $ratio / (1.0 - $ratio)}
}

proc large_start {plot thermal bias} {
    raw_expect $plot real
    set times [raw_vector $plot time]
    set end [lindex $times end]
    set starts {}
    set span [expr {3.0 * $::large_thermal_window}]
    if {[llength $thermal] && $end - $span < [lindex $times 0] - 1e-15} {
        error [format "thermal record: %.4f ns long, shorter than three windows of %.2f ns" \
            [expr {($end - [lindex $times 0]) * 1e9}] [expr {$::large_thermal_window * 1e9}]]
    }
    foreach node $thermal {
        set values [raw_vector $plot v($node)]
        set means {}
        foreach k {3 2 1} {
            set from [expr {$end - $k * $::large_thermal_window}]
            lappend means [window_mean $times $values $from [expr {$from + $::large_thermal_window}]]
        }
        set rise [large_final {*}$means]
        if {![string is double -strict $rise] || abs($rise) > 1e3} {
            error "thermal record: $node would start at $rise K"
        }
        lappend starts $node $rise
    }

    set period [expr {1.0 / 45e9}]
    if {[llength $bias] && $end - $::large_bias_periods * $period < [lindex $times 0] - 1e-15} {
        error [format "thermal record: %.4f ns long, shorter than %d carrier periods" \
            [expr {($end - [lindex $times 0]) * 1e9}] $::large_bias_periods]
    }
    foreach node $bias {
        set values [raw_vector $plot v($node)]
        set means {}
        for {set k $::large_bias_periods} {$k > 0} {incr k -1} {
            set from [expr {$end - $k * $period}]
            lappend means [expr {$from + 0.5 * $period}] [window_mean $times $values $from [expr {$from + $period}]]
        }
        lassign [large_line $means] mean slope
        set level [expr {$mean + $::large_bias_tau * $slope}]
        if {![string is double -strict $level] || abs($level) > 10.0} {
            error "thermal record: $node would start at $level V"
        }
        lappend starts $node $level
    }
    return $starts
}

# drives

# KLU takes about a quarter off these transients, where it slows the AC analyses of the benches.
# Cell 1's output is kept beside the pins, because a mode of the cells against one another does
# not reach the pins, and the devices' terminal nets (stress_nets) for their junction voltages.
proc large_drive_deck {header netlist drive starts nets} {
    dict with drive {}
    set ic [lmap {node level} $starts {format ".ic v(%s)=%.6g" $node $level}]
    lappend ic ".options klu"
    set saved {v(sp) v(sn) v(outp) v(outn) v(vcc) vcc#branch v(xdut.o1p) v(xdut.o1n)}

    # vcc is written already, and a vector written twice makes the record unreadable
    set written [lmap net [lsearch -all -inline -not -exact $nets vcc] {format v(%s) $net}]
    foreach vector $written {
        if {$vector ni $saved} {
            lappend saved $vector
        }
    }
    ngspice_deck [format "large-signal drive %d at %.4f dBm available" $index $pin_dbm] $header $netlist [list \
        "save [join $saved]" \
        [format {alter @vsp[sin] = [ 0 %.9e 45e9 0 0 0 ]} $amplitude] \
        [format {alter @vsn[sin] = [ 0 %.9e 45e9 0 0 180 ]} $amplitude] \
        [format {tran 0.25p %gn %gn 0.25p} [expr {$stop * 1e9}] [expr {$start * 1e9}]] \
        linearize {let vin = v(sp) - v(sn)} {let vout = v(outp) - v(outn)} {let icc = -i(vcc)} \
        {let vcell = v(xdut.o1p) - v(xdut.o1n)} \
        {set filetype=ascii} "write large_$index.raw [join [concat {vin vout icc vcc vcell} $written]]"] $ic
}

# the record's powers and spurs, and its device stress over the settled span
proc large_drive_record {folder drive groups status} {
    ngspice_log $folder $status
    set plot [raw_read [file join $folder large_[dict get $drive index].raw]]
    set stop [lindex [raw_vector $plot time] end]
    if {abs($stop - [dict get $drive stop]) > 1e-13} {
        error [format "%s: record ends at %.4f ns, not at %.4f ns" [file tail $folder] \
            [expr {$stop * 1e9}] [expr {[dict get $drive stop] * 1e9}]]
    }
    set record [large_record $plot]
    dict set record stress [stress_peaks $plot $groups [large_settled_from $stop]]
}

# Runs the folders, at most count at once, and reads each with reader. Returns for each folder
# the reader's result, or the error that it raised, as a list of {ok result}.
proc large_batch {folders count reader} {
    set statuses [ngspice_simulate $folders $count]
    lmap folder $folders {
        list [expr {![catch {{*}$reader $folder [dict get $statuses $folder]} result]}] $result
    }
}

proc large_thermal_read {thermal bias folder status} {
    set drive [file tail [file dirname $folder]]
    if {[catch {
        ngspice_log $folder $status
        large_start [raw_read [file join $folder thermal_[string range $drive 6 end].raw]] $thermal $bias
    } result]} {
        error "$drive $result"
    }
    return $result
}

# Each drive's coarse start and then its record, the highest drives first because they take
# longest. devices holds the thermal nodes, base nets and stress groups. Returns each drive's
# outcome by index and every run folder.
proc large_drives {folder header netlist count drives devices} {
    dict with devices {}
    set thermal [lmap drive $drives {
        ngspice_write [file join $folder large_[dict get $drive index] thermal] \
            [large_thermal_deck $header $netlist $drive [concat $thermal_nodes $bias_nodes]]
    }]
    set starts [large_batch $thermal $count [list large_thermal_read $thermal_nodes $bias_nodes]]
    set records {}
    set runs [dict create]
    set outcomes [dict create]
    foreach drive $drives start $starts {
        lassign $start ok result
        if {$ok} {
            set run [ngspice_write [file join $folder large_[dict get $drive index]] \
                [large_drive_deck $header $netlist $drive $result [stress_nets $groups]]]
            lappend records $run
            dict set runs $run $drive
        } else {
            dict set outcomes [dict get $drive index] $start
        }
    }
    set reader [list apply {{runs groups folder status} {
        large_drive_record $folder [dict get $runs $folder] $groups $status
    }}]
    foreach run $records outcome [large_batch $records $count [list {*}$reader $runs $groups]] {
        dict set outcomes [dict get [dict get $runs $run] index] $outcome
    }
    list $outcomes [concat $thermal $records]
}

# drives that may be added under the grid
set large_extra_drives 3

# The small-signal sweep and the drives at offsets from the grid centre. Returns the sweep's
# record, the grid, each drive's outcome ({1 record} or {0 message}) and the CPU minutes of
# every run. Where the gain expands more than the lowest offset, the lowest drive already gives
# 11 dBm or more and no two drives bracket it, so a drive 2 dB under the lowest is added, one
# at a time, until a settled record comes under 11 dBm. The grid then holds them too.
proc large_transistors {folder header netlist count offsets} {
    if {![string is integer -strict $count] || $count < 1 || $count > 8} {
        error "the number of parallel runs must be 1 to 8, not '$count'"
    }
    set paths [list $netlist [file join [file dirname $::large_here] circuit slokara_pa.sp]]
    set devices [dict create thermal_nodes [large_thermal_nodes $paths] bias_nodes [large_base_nodes $paths] \
        groups [large_stress_groups $paths]]

    set ac [ngspice_write [file join $folder ac] [large_ac_deck $header $netlist]]
    lassign [lindex [large_batch [list $ac] 1 large_ac_record] 0] ok ac_record
    if {!$ok} {
        error $ac_record
    }
    set gain_db [expr {20.0 * log10([dict get $ac_record gain45])}]
    set grid [large_grid $gain_db $offsets]
    lassign [large_drives $folder $header $netlist $count [lreverse $grid] $devices] outcomes runs

    # Drives under the grid. A lowest drive that failed adds none, because the bench fails on it.
    set lowest [tcl::mathfunc::min {*}$offsets]
    for {set extra 0} {$extra <= $::large_extra_drives} {incr extra} {
        set bottom [lindex [lsort -real -index 1 [lmap drive $grid {list [dict get $drive index] [dict get $drive pin_dbm]}]] 0 0]
        lassign [dict get $outcomes $bottom] ok record
        if {!$ok || [dict get $record pout_dbm] < 11.0} {
            break
        }
        if {$extra == $::large_extra_drives} {
            error [format "no two drives bracket 11 dBm: with %d drives added under the grid, the lowest, %.3f dBm in, still gives %.3f dBm out" \
                $extra [dict get $record pin_dbm] [dict get $record pout_dbm]]
        }
        set lowest [expr {$lowest - 2.0}]
        set drive [lindex [large_grid $gain_db [list $lowest]] 0]
        dict set drive index [expr {[llength $grid] + 1}]
        lappend grid $drive
        lassign [large_drives $folder $header $netlist $count [list $drive] $devices] more folders
        set outcomes [dict merge $outcomes $more]
        lappend runs {*}$folders
    }

    # left empty when a run has no CPU time, which only a failed run may lack
    set cpu 0.0
    foreach run [concat [list $ac] $runs] {
        if {[catch {expr {$cpu + [ngspice_cpu $run]}} cpu]} {
            set cpu ""
            break
        }
    }
    dict create ac $ac_record grid $grid cpu_min [expr {$cpu eq "" ? "" : $cpu / 60.0}] \
        outcomes [lmap drive $grid {dict get $outcomes [dict get $drive index]}]
}

proc large_bench {folder header netlist vdd count} {
    set transistors [large_transistors $folder $header $netlist $count $::large_offsets]
    set failures {}
    set records {}
    foreach outcome [dict get $transistors outcomes] {
        lassign $outcome ok result
        if {$ok} {
            lappend records $result
        } else {
            lappend failures $result
        }
    }
    if {[llength $failures]} {
        error [join $failures "; "]
    }
    set ac [dict get $transistors ac]
    set lines [large_figures [expr {20.0 * log10([dict get $ac gain45])}] $records]
    lappend lines {*}[large_spurs $records] {*}[stress_figures $records]
    foreach record $records {
        lappend lines [format "transistors, %s: %.3f dBm in, %.3f dBm out, %.3f dB, PAE %.3f%%, %.3f mA, spur %.1f dBc at %.2f GHz in cell 1 and %.1f dBc at %.2f GHz at the pins" \
            [dict get $record name] [dict get $record pin_dbm] [dict get $record pout_dbm] \
            [dict get $record gain_db] [dict get $record pae_pct] [expr {1e3 * [dict get $record icc_a]}] \
            [dict get $record spur_cell_dbc] [expr {1e-9 * [dict get $record spur_cell_hz]}] \
            [dict get $record spur_pins_dbc] [expr {1e-9 * [dict get $record spur_pins_hz]}]]
    }
    lappend lines {*}[model_fit $folder $ac $records $vdd]
    if {[dict get $transistors cpu_min] eq ""} {
        error "a run of the drives has no CPU time in its log"
    }
    set cpu [expr {[dict get $transistors cpu_min] + [ngspice_cpu [file join $folder model]] / 60.0}]
    lappend lines [report_line cpu_min $cpu 2]
}

if {[report_is_main]} {
    set count [expr {[info exists env(LARGE_RUNS)] ? $env(LARGE_RUNS) : 1}]
    report_run large {large_bench $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
        $env(SIGNOFF_VDD) $count}
}
