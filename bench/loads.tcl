# The transistors driven into loads other than 100 ohm, outside CI (make loadpull and make
# stability). Each load is a differential impedance at 45 GHz, R + jX, made of a resistor R/2
# from each pin's load node to ground behind a series inductor or capacitor of X/2 a side. The
# fixture is that of bench/fixture.sp and bench/drive.sp with the load resistors replaced, so
# the source, supply and amplifier are the ones that every bench sees. vout is then the voltage
# across the resistors.
set loads_here [file dirname [file normalize [info script]]]
source [file join $loads_here large.tcl]

# Sets of loads, as {name R X} in ohm, differential, at 45 GHz:
# pull, a few loads around 100 ohm: the series inductances of 62.5, 125 and 177 pH a side and
# the capacitance of 100 fF a side, and 2:1 in either direction along the real axis;
# vswr, 100 ohm and 2:1 (|gamma| = 1/3 against 100 ohm) at the phases 0, 90, 180 and 270 degrees;
# match, 100 ohm alone;
# stress, 100 ohm, 2:1 and 3:1 (|gamma| = 1/2) at the four phases, for the cascodes' peak VCE.
set loads_sets {
    pull {{100 100 0} {100+j35 100 35.343} {100+j71 100 70.686} {100+j100 100 100.0} {100-j71 100 -70.736} {200 200 0} {50 50 0}}
    vswr {{100 100 0} {200 200 0} {80+j60 80 60} {50 50 0} {80-j60 80 -60}}
    match {{100 100 0}}
    stress {{100 100 0} {200 200 0} {80+j60 80 60} {50 50 0} {80-j60 80 -60} {300 300 0} {60+j80 60 80} {33 33.333 0} {60-j80 60 -80}}
}
# Drives, against the one that the small-signal gain into 100 ohm puts at 11 dBm, and the
# length of each record. The load pull takes the grid of large; the stability runs take the
# 11 dBm drive and the top drive of large for 20 ns, as long as the runs that first showed
# the amplifier oscillate under drive, so that a slowly growing tone has time to show.
set loads_drives {
    pull {offsets {-2.0 0.0 3.0 8.0} stop 7e-9}
    vswr {offsets {0.0 8.0} stop 20e-9}
    match {offsets {0.0 8.0} stop 20e-9}
    stress {offsets {0.0} stop 7e-9}
}

# the series element and resistor of one side, from node to ground through the load node
proc loads_side {name from to r x} {
    set omega [expr {2.0 * acos(-1.0) * 45e9}]
    set half [expr {$x / 2.0}]
    if {$half > 0} {
        set series [format "l%s %s %s %.6g" $name $from $to [expr {$half / $omega}]]
    } elseif {$half < 0} {
        set series [format "c%s %s %s %.6g" $name $from $to [expr {-1.0 / ($omega * $half)}]]
    } else {
        set series [format "v%s %s %s 0" $name $from $to]
    }
    list $series [format "r%s %s 0 %.6g" $name $to [expr {$r / 2.0}]]
}

# The fixture of a load {name R X}, from the texts of fixture.sp and drive.sp: the amplifier's
# outputs move to dutp and dutn, and the load resistors, between outp or outn and ground, sit
# behind the series elements. Includes are taken from directory, where both files lie, because
# the result is written elsewhere.
proc loads_fixture {fixture drive load directory} {
    lassign $load name r x
    if {![string is double -strict $r] || $r <= 0 || ![string is double -strict $x]} {
        error "load '$load': expected a name, a positive resistance and a reactance"
    }
    set lines [lmap line [split "$fixture\n$drive" \n] {
        if {[regexp {^\.include (\S+)$} $line -> path]} {
            set line ".include [file normalize [file join $directory $path]]"
        }
        set line
    }]
    foreach {pattern replacement} [list \
        {^rlp outp 0 50$} [join [loads_side loadp dutp outp $r $x] \n] \
        {^rln outn 0 50$} [join [loads_side loadn dutn outn $r $x] \n] \
        {^xdut inp inn outp outn (.*)$} {xdut inp inn dutp dutn \1}] {
        set found [lsearch -all -regexp $lines $pattern]
        if {[llength $found] != 1} {
            error "fixture: [llength $found] lines match '$pattern', expected one"
        }
        set index [lindex $found 0]
        lset lines $index [regsub $pattern [lindex $lines $index] $replacement]
    }
    join $lines \n
}

# A record taken across R differential, which large_powers reads as 100 ohm: output, gain and
# PAE for the real load.
proc loads_rescale {record r} {
    set shift [expr {10.0 * log10(100.0 / $r)}]
    set output [expr {1e-3 * 10.0 ** (([dict get $record pout_dbm] + $shift) / 10.0)}]
    set available [expr {1e-3 * 10.0 ** ([dict get $record pin_dbm] / 10.0)}]
    set supply [expr {[dict get $record icc_a] * [dict get $record vcc_v]}]
    dict set record pout_dbm [expr {10.0 * log10($output / 1e-3)}]
    dict set record gain_db [expr {[dict get $record gain_db] + $shift}]
    dict set record pae_pct [expr {100.0 * ($output - $available) / $supply}]
}

# the deck of a large-signal run with the fixture of a load in place of fixture.sp and drive.sp
proc loads_deck {deck fixture} {
    set lines [split $deck \n]
    foreach name {fixture.sp drive.sp} {
        set found [lsearch -all -exact $lines ".include $::ngspice_here/$name"]
        if {[llength $found] != 1} {
            error "deck: expected one line '.include $::ngspice_here/$name'"
        }
    }
    set lines [lsearch -all -inline -not -exact $lines ".include $::ngspice_here/drive.sp"]
    join [lreplace $lines [lsearch -exact $lines ".include $::ngspice_here/fixture.sp"] \
        [lsearch -exact $lines ".include $::ngspice_here/fixture.sp"] ".include $fixture"] \n
}

# A row a load and drive, in the order of the loads and then of the input. vce_casc is the peak
# VCE of the cascodes over the settled span, the higher of the cells' and the driver's.
proc loads_table {loads records} {
    set lines [list [format "%-9s %8s %8s %7s %7s %8s %7s %8s %9s %9s" load pin_dbm pout_dbm gain_db pae_pct icc_ma cell_v \
        vce_casc spur_cell spur_pins]]
    foreach load $loads {
        set name [lindex $load 0]
        foreach record [large_by_input [expr {[dict exists $records $name] ? [dict get $records $name] : {}}]] {
            set cascode [expr {max([dict get $record stress cell_cascode vce_v], [dict get $record stress driver_cascode vce_v])}]
            lappend lines [format "%-9s %8.3f %8.3f %7.3f %7.3f %8.2f %7.3f %8.3f %9.1f %9.1f" $name \
                [dict get $record pin_dbm] [dict get $record pout_dbm] [dict get $record gain_db] \
                [dict get $record pae_pct] [expr {1e3 * [dict get $record icc_a]}] [dict get $record cell_v] \
                $cascode [dict get $record spur_cell_dbc] [dict get $record spur_pins_dbc]]
        }
    }
    return $lines
}

proc loads_bench {folder header netlist count set} {
    if {![dict exists $::loads_sets $set]} {
        error "no set of loads '$set', expected one of [join [dict keys $::loads_sets] {, }]"
    }
    if {![string is integer -strict $count] || $count < 1 || $count > 8} {
        error "the number of parallel runs must be 1 to 8, not '$count'"
    }
    set loads [dict get $::loads_sets $set]
    dict with ::loads_drives $set {}
    set paths [list $netlist [file join [file dirname $::loads_here] circuit slokara_pa.sp]]
    set nodes [large_thermal_nodes $paths]
    set bias [large_base_nodes $paths]
    set groups [large_stress_groups $paths]
    foreach name {fixture drive} {
        set channel [open [file join $::ngspice_here $name.sp]]
        set ${name}_text [read $channel]
        close $channel
    }

    # small-signal sweep into each load; the drives are those of 100 ohm at every load
    set fixtures [dict create]
    set sweeps {}
    foreach load $loads {
        set name [lindex $load 0]
        set here [file join $folder load_$name]
        file mkdir $here
        set path [file join $here fixture.sp]
        set channel [open $path w]
        puts $channel [loads_fixture $fixture_text $drive_text $load $::ngspice_here]
        close $channel
        dict set fixtures $name $path
        lappend sweeps [ngspice_write [file join $here ac] [loads_deck [large_ac_deck $header $netlist] $path]]
    }
    set small [dict create]
    foreach load $loads outcome [large_batch $sweeps $count large_ac_record] {
        lassign $outcome ok result
        if {!$ok} {
            error "load [lindex $load 0]: $result"
        }
        dict set small [lindex $load 0] [expr {20.0 * log10([dict get $result gain45]) + 10.0 * log10(100.0 / [lindex $load 1])}]
    }
    set reference [lsearch -exact -index 0 $loads 100]
    if {$reference < 0 || [lindex $loads $reference 1] != 100 || [lindex $loads $reference 2] != 0} {
        error "the set $set has no load of 100 ohm to take the drives from"
    }
    set grid [lmap drive [large_grid [dict get $small 100] $offsets] {dict set drive stop $stop}]

    # coarse starts, then the records, every load's drives in one batch, the highest first
    set jobs {}
    foreach drive [lreverse $grid] {
        foreach load $loads {
            lappend jobs [list $load $drive]
        }
    }
    set thermal [lmap job $jobs {
        lassign $job load drive
        set here [file join $folder load_[lindex $load 0] large_[dict get $drive index]]
        ngspice_write [file join $here thermal] [loads_deck [large_thermal_deck $header $netlist $drive \
            [concat $nodes $bias]] [dict get $fixtures [lindex $load 0]]]
    }]
    set runs [dict create]
    set records [dict create]
    set failures {}
    foreach job $jobs start [large_batch $thermal $count [list large_thermal_read $nodes $bias]] {
        lassign $job load drive
        lassign $start ok result
        if {!$ok} {
            lappend failures "load [lindex $load 0] $result"
            continue
        }
        set here [file join $folder load_[lindex $load 0] large_[dict get $drive index]]
        dict set runs [ngspice_write $here [loads_deck [large_drive_deck $header $netlist $drive $result \
            [stress_nets $groups]] [dict get $fixtures [lindex $load 0]]]] $job
    }
    set reader [list apply {{runs groups folder status} {
        large_drive_record $folder [lindex [dict get $runs $folder] 1] $groups $status
    }}]
    foreach run [dict keys $runs] outcome [large_batch [dict keys $runs] $count [list {*}$reader $runs $groups]] {
        lassign [dict get $runs $run] load drive
        lassign $outcome ok result
        if {$ok} {
            dict set result name "load [lindex $load 0], [dict get $result name]"
            dict lappend records [lindex $load 0] [loads_rescale $result [lindex $load 1]]
        } else {
            lappend failures "load [lindex $load 0]: $result"
        }
    }

    # a table a load and drive, then each load's figures against its own small-signal gain
    set lines [loads_table $loads $records]
    foreach load $loads {
        set name [lindex $load 0]
        if {![dict exists $records $name] || [llength [dict get $records $name]] < 2} {
            lappend lines "load $name: fewer than two drives were taken"
            continue
        }
        lappend lines {*}[lmap line [large_figures [dict get $small $name] [dict get $records $name]] {
            string cat "load $name: " $line
        }]
        lappend lines {*}[lmap line [large_spurs [dict get $records $name]] {string cat "load $name: " $line}]
    }
    # the worst tones of every load and drive, the figures that signoff reads
    if {[dict size $records]} {
        lappend lines {*}[large_spurs [concat {*}[dict values $records]]]
    }
    set cpu 0.0
    foreach run [concat $sweeps $thermal [dict keys $runs]] {
        if {[catch {expr {$cpu + [ngspice_cpu $run]}} cpu]} {
            error "a run has no CPU time in its log: $cpu"
        }
    }
    lappend lines [format "cpu of the set: %.1f min in %d runs" [expr {$cpu / 60.0}] \
        [expr {[llength $sweeps] + [llength $thermal] + [dict size $runs]}]]
    if {[llength $failures]} {
        error "[join $lines \n]\n[join $failures \n]"
    }
    return $lines
}

if {[report_is_main]} {
    set count [expr {[info exists env(LARGE_RUNS)] ? $env(LARGE_RUNS) : 8}]
    if {![info exists env(LOADS)]} {
        puts stderr "loads: give the set of loads in LOADS ([join [dict keys $loads_sets] {, }])"
        exit 1
    }
    report_run loads {loads_bench $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $count $env(LOADS)}
}
