set large_here [file dirname [file normalize [info script]]]
source [file join $large_here model.tcl]

# Drives relative to the input that the small-signal gain at 45 GHz puts at 11 dBm: -2 and 0 dB
# bracket the 11 dBm point at every corner (the gain there is 0.4 to 1.4 dB over its small-signal
# value), +3 dB bounds OP1dB, and +8 dB takes the model's limit. Each record runs 10 ns from a
# thermal state estimated by a coarse run of the same drive (large_thermal_start), so that only
# the bias network has to settle before the settling windows at 4 to 5 and 9 to 10 ns. At slow_hot
# it settles with a time constant near 1.3 ns (the cascode bases), which moved the centre drive by
# 0.051 dB between the windows of a 9 ns record.
set large_offsets {-2.0 0.0 3.0 8.0}

proc large_grid {gain_db offsets} {
    set center [expr {11.0 - $gain_db}]
    set index 0
    lmap offset $offsets {
        set pin [expr {$center + $offset}]
        dict create index [incr index] pin_dbm $pin stop 10e-9 start 3e-9 \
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

# thermal start

# The thermal node of every npn13G2 below the fixture's xdut, from the subcircuits of the
# netlist and of the top level. A subcircuit's first definition holds, as in ngspice.
proc large_thermal_nodes {paths} {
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
            set words [regexp -all -inline {\S+} $line]
            switch -glob -- [lindex $words 0] {
                .subckt {
                    set current [lindex $words 1]
                    if {[dict exists $subckts $current]} {
                        set current ""
                    } else {
                        dict set subckts $current {}
                    }
                }
                .ends {
                    set current ""
                }
                x* {
                    if {$current ne ""} {
                        set plain [lsearch -all -inline -not $words *=*]
                        dict lappend subckts $current [list [lindex $plain 0] [lindex $plain end]]
                    }
                }
            }
        }
    }
    if {![dict exists $subckts slokara_pa]} {
        error "no subcircuit slokara_pa in [join $paths {, }]"
    }
    set nodes [large_thermal_walk $subckts xdut slokara_pa]
    if {![llength $nodes]} {
        error "no npn13G2 in slokara_pa"
    }
    return $nodes
}

proc large_thermal_walk {subckts path cell} {
    set nodes {}
    foreach instance [dict get $subckts $cell] {
        lassign $instance name child
        if {$child eq "npn13g2"} {
            lappend nodes $path.$name.t
        } elseif {[dict exists $subckts $child]} {
            lappend nodes {*}[large_thermal_walk $subckts $path.$name $child]
        }
    }
    return $nodes
}

# A coarse run of the drive (reltol 1e-3) for 2 ns, by when the supply current is within a few
# percent of its final value, that keeps the thermal nodes of its last 0.4 ns.
proc large_thermal_deck {header netlist drive nodes} {
    dict with drive {}
    ngspice_deck [format "thermal start of drive %d at %.4f dBm available" $index $pin_dbm] $header $netlist [list \
        {option reltol=1e-3} \
        "save [join [lmap node $nodes {format v(%s) $node}]]" \
        [format {alter @vsp[sin] = [ 0 %.9e 45e9 0 0 0 ]} $amplitude] \
        [format {alter @vsn[sin] = [ 0 %.9e 45e9 0 0 180 ]} $amplitude] \
        {tran 0.5p 2n 1.6n 0.5p} {set filetype=ascii} "write thermal_$index.raw"] [list ".options klu"]
}

# The temperature rise T of each device obeys tau dT/dt = Rth P - T, so T + tau dT/dt is the
# rise that the power of the moment settles to. tau = rth cth of the kit's npn13G2 lies between
# 4.9 ns (Nx=1) and 5.2 ns (Nx=4); 5 ns is taken for all. T and its slope come from a line
# through the last 0.3 ns of the record, taken at the middle of that span, where a line holds
# the value and slope of the exponential best, and which averages the ripple of the carrier.
proc large_thermal_start {plot nodes} {
    raw_expect $plot real
    set times [raw_vector $plot time]
    set end [lindex $times end]
    set starts {}
    foreach node $nodes {
        set span {}
        foreach time $times value [raw_vector $plot v($node)] {
            if {$time >= $end - 0.3e-9} {
                lappend span $time $value
            }
        }
        set n [expr {[llength $span] / 2}]
        if {$n < 10} {
            error "thermal record: $n samples of $node in its last 0.3 ns"
        }
        set st 0.0
        set sv 0.0
        foreach {time value} $span {
            set st [expr {$st + $time}]
            set sv [expr {$sv + $value}]
        }
        set middle [expr {$st / $n}]
        set mean [expr {$sv / $n}]
        set stt 0.0
        set stv 0.0
        foreach {time value} $span {
            set stt [expr {$stt + ($time - $middle) ** 2}]
            set stv [expr {$stv + ($time - $middle) * ($value - $mean)}]
        }
        set rise [expr {$mean + 5e-9 * $stv / $stt}]
        if {![string is double -strict $rise] || abs($rise) > 1e3} {
            error "thermal record: $node would start at $rise K"
        }
        lappend starts $node $rise
    }
    return $starts
}

# drives

# KLU takes about a quarter off these transients, where it slows the AC analyses of the benches.
proc large_drive_deck {header netlist drive starts} {
    dict with drive {}
    set ic [lmap {node rise} $starts {format ".ic v(%s)=%.6g" $node $rise}]
    lappend ic ".options klu"
    ngspice_deck [format "large-signal drive %d at %.4f dBm available" $index $pin_dbm] $header $netlist [list \
        {save v(sp) v(sn) v(outp) v(outn) v(vcc) vcc#branch} \
        [format {alter @vsp[sin] = [ 0 %.9e 45e9 0 0 0 ]} $amplitude] \
        [format {alter @vsn[sin] = [ 0 %.9e 45e9 0 0 180 ]} $amplitude] \
        [format {tran 0.25p %gn %gn 0.25p} [expr {$stop * 1e9}] [expr {$start * 1e9}]] \
        linearize {let vin = v(sp) - v(sn)} {let vout = v(outp) - v(outn)} {let icc = -i(vcc)} \
        {set filetype=ascii} "write large_$index.raw vin vout icc vcc"] $ic
}

proc large_drive_record {folder drive status} {
    ngspice_log $folder $status
    set plot [raw_read [file join $folder large_[dict get $drive index].raw]]
    set stop [lindex [raw_vector $plot time] end]
    if {abs($stop - [dict get $drive stop]) > 1e-13} {
        error [format "%s: record ends at %.4f ns, not at %.4f ns" [file tail $folder] \
            [expr {$stop * 1e9}] [expr {[dict get $drive stop] * 1e9}]]
    }
    large_record $plot
}

# Runs the folders, at most count at once, and reads each with reader. Returns for each folder
# the reader's result, or the error that it raised, as a list of {ok result}.
proc large_batch {folders count reader} {
    set statuses [ngspice_simulate $folders $count]
    lmap folder $folders {
        list [expr {![catch {{*}$reader $folder [dict get $statuses $folder]} result]}] $result
    }
}

proc large_thermal_read {nodes folder status} {
    set drive [file tail [file dirname $folder]]
    if {[catch {
        ngspice_log $folder $status
        large_thermal_start [raw_read [file join $folder thermal_[string range $drive 6 end].raw]] $nodes
    } result]} {
        error "$drive $result"
    }
    return $result
}

# The small-signal sweep and the drives at offsets from the grid centre. Returns the sweep's
# record, the grid, each drive's outcome ({1 record} or {0 message}) and the CPU minutes of
# every run.
proc large_transistors {folder header netlist count offsets} {
    if {![string is integer -strict $count] || $count < 1 || $count > 8} {
        error "the number of parallel runs must be 1 to 8, not '$count'"
    }
    set nodes [large_thermal_nodes [list $netlist [file join [file dirname $::large_here] circuit slokara_pa.sp]]]

    set ac [ngspice_write [file join $folder ac] [large_ac_deck $header $netlist]]
    lassign [lindex [large_batch [list $ac] 1 large_ac_record] 0] ok ac_record
    if {!$ok} {
        error $ac_record
    }
    set grid [large_grid [expr {20.0 * log10([dict get $ac_record gain45])}] $offsets]

    # highest drives first, because they take longest
    set order [lreverse $grid]
    set thermal [lmap drive $order {
        ngspice_write [file join $folder large_[dict get $drive index] thermal] \
            [large_thermal_deck $header $netlist $drive $nodes]
    }]
    set starts [large_batch $thermal $count [list large_thermal_read $nodes]]
    set drives {}
    set runs [dict create]
    set outcomes [dict create]
    foreach drive $order start $starts {
        lassign $start ok result
        if {$ok} {
            set run [ngspice_write [file join $folder large_[dict get $drive index]] \
                [large_drive_deck $header $netlist $drive $result]]
            lappend drives $run
            dict set runs $run [list $drive $result]
        } else {
            dict set outcomes [dict get $drive index] $start
        }
    }
    set reader [list apply {{runs folder status} {
        large_drive_record $folder [lindex [dict get $runs $folder] 0] $status
    }}]
    foreach run $drives outcome [large_batch $drives $count [list {*}$reader $runs]] {
        dict set outcomes [dict get [lindex [dict get $runs $run] 0] index] $outcome
    }

    # A refused record runs again for 20 ns from the same start, with its windows at 14 to 15 and
    # 19 to 20 ns. At fast_cold the +8 dB drive needs it, because the parametric mode of the
    # cells (design review, W1) takes longer than 10 ns to lock to the carrier.
    set long {}
    set retried {}
    foreach run $drives {
        lassign [dict get $runs $run] drive start
        set outcome [dict get $outcomes [dict get $drive index]]
        if {![lindex $outcome 0] && [string match "* refused: *" [lindex $outcome 1]]} {
            dict set drive stop 20e-9
            dict set drive start 13e-9
            set again [ngspice_write [file join $run long] [large_drive_deck $header $netlist $drive $start]]
            lappend long $again
            dict set runs $again [list $drive $start]
            lappend retried [lindex $outcome 1]
        }
    }
    foreach run $long outcome [large_batch $long $count [list {*}$reader $runs]] {
        dict set outcomes [dict get [lindex [dict get $runs $run] 0] index] $outcome
    }

    # left empty when a run has no CPU time, which only a failed run may lack
    set cpu 0.0
    foreach run [concat [list $ac] $thermal $drives $long] {
        if {[catch {expr {$cpu + [ngspice_cpu $run]}} cpu]} {
            set cpu ""
            break
        }
    }
    dict create ac $ac_record grid $grid cpu_min [expr {$cpu eq "" ? "" : $cpu / 60.0}] \
        outcomes [lmap drive $grid {dict get $outcomes [dict get $drive index]}] retried $retried
}

proc large_bench {folder header netlist vdd count} {
    set transistors [large_transistors $folder $header $netlist $count $::large_offsets]
    # The top drive serves the model fit alone. At fast_hot its output still beats by 0.1 dB
    # after 20 ns (the cells' parametric mode, design review W1), so where its long record is
    # refused too it is left out of the fit and said so; the rows need the other three.
    set failures {}
    set records {}
    set unsettled {}
    foreach drive [dict get $transistors grid] outcome [dict get $transistors outcomes] {
        lassign $outcome ok result
        if {$ok} {
            lappend records $result
        } elseif {[dict get $drive index] == [llength $::large_offsets] && [string match "* refused: *" $result]} {
            lappend unsettled $result
        } else {
            lappend failures $result
        }
    }
    if {[llength $failures]} {
        error [join $failures "; "]
    }
    set ac [dict get $transistors ac]
    set lines [large_figures [expr {20.0 * log10([dict get $ac gain45])}] $records]
    foreach message [dict get $transistors retried] {
        lappend lines "ran 20 ns after its 10 ns record was refused: $message"
    }
    foreach message $unsettled {
        lappend lines "left out of the model fit, because its 20 ns record was refused too: $message"
    }
    lappend lines [report_line unsettled_drives [llength $unsettled] 0]
    foreach record $records {
        lappend lines [format "transistors, %s: %.3f dBm in, %.3f dBm out, %.3f dB, PAE %.3f%%, %.3f mA" \
            [dict get $record name] [dict get $record pin_dbm] [dict get $record pout_dbm] \
            [dict get $record gain_db] [dict get $record pae_pct] [expr {1e3 * [dict get $record icc_a]}]]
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
