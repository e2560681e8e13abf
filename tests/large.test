package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] slokara-large-[pid]]
file mkdir $scratch
source [file join $root bench large.tcl]

# One drive of a piecewise-known gain law: 19 dB small-signal gain less the
# given compression, vcc 1.5 V, a third harmonic on vout and a second
# harmonic ripple on icc and vcc. Drifts are per 5 ns, ending at the record's end.
# Cell 1 swings 0.55 times the output with a second harmonic. A spur is
# {frequency dBc} on the cell or on the output.
proc drive_columns {pin_dbm compression_db current_ma args} {
    set options [dict merge {-gain 19.0 -drift_db 0.0 -drift_current 0.0 -step 1e-12 -start 10e-9 -stop 16e-9 \
        -spur_cell {25.5e9 -200} -spur_pins {96e9 -200}} $args]
    lassign [dict get $options -spur_cell] cell_hz cell_dbc
    lassign [dict get $options -spur_pins] pins_hz pins_dbc
    set cell_spur [expr {10 ** ($cell_dbc / 20.0)}]
    set pins_spur [expr {10 ** ($pins_dbc / 20.0)}]
    set two_pi [expr {2.0 * acos(-1.0)}]
    set omega [expr {2.0 * acos(-1.0) * 45e9}]
    set source [expr {sqrt(8.0 * 100.0 * 1e-3 * 10 ** ($pin_dbm / 10.0))}]
    set pout_dbm [expr {$pin_dbm + [dict get $options -gain] - $compression_db}]
    set output [expr {sqrt(2.0 * 100.0 * 1e-3 * 10 ** ($pout_dbm / 10.0))}]
    set current [expr {$current_ma * 1e-3}]
    set stop [dict get $options -stop]
    set step [dict get $options -step]
    set count [expr {int(round(($stop - [dict get $options -start]) / $step))}]
    foreach name {times vin vout icc vcc vcell} {
        set $name {}
    }
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$stop - ($count - $index) * $step}]
        set angle [expr {$omega * $time}]
        set late [expr {($time - $stop) / 5e-9}]
        set amplitude [expr {$output * 10 ** ([dict get $options -drift_db] * $late / 20.0)}]
        lappend times $time
        lappend vin [expr {$source * cos($angle + 0.3)}]
        lappend vout [expr {$amplitude * (cos($angle - 2.0) + 0.1 * cos(3.0 * $angle) \
            + $pins_spur * cos($two_pi * $pins_hz * $time))}]
        lappend vcell [expr {0.55 * $amplitude * (cos($angle - 2.3) + 0.2 * cos(2.0 * $angle) \
            + $cell_spur * cos($two_pi * $cell_hz * $time + 0.7))}]
        lappend icc [expr {$current * (1.0 + [dict get $options -drift_current] * $late + 0.2 * cos(2.0 * $angle))}]
        lappend vcc [expr {1.5 - 0.01 * cos(2.0 * $angle + 1.0)}]
    }
    list $times $vin $vout $icc $vcc $vcell
}

proc drive_plot {name args} {
    set columns [drive_columns {*}$args]
    set vectors [dict create]
    foreach vector {time vin vout icc vcc vcell} column $columns {
        dict set vectors $vector $column
    }
    dict create path $name title synthetic plotname {Transient Analysis} kind real \
        names {time vin vout icc vcc vcell} points [llength [lindex $columns 0]] vectors $vectors
}

# four drives around a grid centre of -8 dBm at 19 dB small-signal gain, as the bench takes
# them (-2, 0, +3 and +8 dB), and their compression and supply current
set drives {-10 -8 -5 0}
set currents {52 60 72 90}
set nominal {-0.40 -0.20 0.50 2.00}
set mild {0.05 0.10 0.30 0.60}

proc drive_records {pins compressions {order {0 1 2 3}} args} {
    lmap index $order {
        large_record [drive_plot large_[expr {$index + 1}].raw [lindex $pins $index] \
            [lindex $compressions $index] [lindex $::currents $index] {*}$args]
    }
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

# record powers
test large-powers "a -10 dBm drive at 19 dB gives 9 dBm out and 10.4577% PAE" -body {
    # PAE = (10^0.9 - 10^-1) mW / (1.5 V * 50 mA) = 7.843282 / 75
    set record [large_record [drive_plot one.raw -10 0 50]]
    list [near $record pin_dbm -10 1e-4] [near $record pout_dbm 9 1e-4] \
        [near $record gain_db 19 1e-4] [near $record pae_pct 10.4577 1e-3]
} -result {ok ok ok ok}

test large-cell-swing "cell 1's swing at the carrier is 0.55 times the output's, its harmonic left out" -body {
    # 9 dBm into 100 ohm is sqrt(2 * 100 ohm * 7.943282 mW) = 1.260420 V, so the cell swings 0.693231 V
    set record [large_record [drive_plot one.raw -10 0 50]]
    near $record cell_v 0.693231 1e-4
} -result ok

# spurs
test large-spur "a record gives the largest spur in cell 1 and at the pins, each against its own carrier" -body {
    set record [large_record [drive_plot spur.raw -10 0 50 -spur_cell {25.5e9 -45} -spur_pins {96e9 -65}]]
    list [near $record spur_cell_dbc -45 0.5] [near $record spur_cell_hz 25.5e9 0.3e9] \
        [near $record spur_pins_dbc -65 0.5] [near $record spur_pins_hz 96e9 0.3e9]
} -result {ok ok ok ok}

test large-spur-none "harmonics alone give no spur over the window's floor" -body {
    set record [large_record [drive_plot clean.raw -10 0 50]]
    list [expr {[dict get $record spur_cell_dbc] < -80}] [expr {[dict get $record spur_pins_dbc] < -80}]
} -result {1 1}

test large-spurs-worst "the worst drive gives each spur figure, in either order" -body {
    set quiet [large_record [drive_plot large_1.raw -10 0 50 -spur_cell {64.5e9 -55} -spur_pins {96e9 -75}]]
    set loud [large_record [drive_plot large_2.raw -8 0 60 -spur_cell {25.5e9 -42} -spur_pins {42.5e9 -68}]]
    set lines [large_spurs [list $quiet $loud]]
    set result [figures $lines]
    list [near $result spur_cell_dbc -42 0.5] [near $result spur_pins_dbc -68 0.5] \
        [expr {[large_spurs [list $loud $quiet]] eq $lines}] \
        [llength [lsearch -all -glob $lines "spur_cell_dbc is -42.* dBc at 25.5* GHz, in large_2.raw"]] \
        [catch {large_spurs {}}]
} -result {ok ok 1 1 1}

# figures of a known law
test large-curve "compression, PAE and input at 11 dBm between the drives 2 dB apart, OP1dB bounded" -body {
    # 11 dBm lies 1.6/1.8 of the way from -10 dBm (9.40 out) to -8 dBm (11.20 out):
    # compression -0.40 + 0.8889 * 0.20 = -0.2222 dB, input -8.2222 dBm
    # PAE (10^0.94 - 10^-1) / 78 = 11.0380% and (10^1.12 - 10^-0.8) / 90 = 14.4712%, so 14.0897%
    # 1 dB compression lies between -5 dBm (13.50 out) and 0 dBm (17.00 out), 5 dB apart
    set lines [large_figures 19.0 [drive_records $drives $nominal]]
    set result [figures $lines]
    list [near $result gain_ss_db 19 1e-9] [near $result op1db_dbm 13.50 0.005] \
        [near $result op1db_lower_bound 1 0] [near $result compression_db -0.2222 0.005] \
        [near $result pae_pct 14.0897 0.005] [near $result pin_11_dbm -8.2222 0.005] \
        [near $result pout_dbm 17.00 0.005] [dict size $result] \
        [llength [lsearch -all -glob $lines "op1db_dbm is a lower bound, the output of the drive under the 1 dB point*between 13.50 and 17.00 dBm out, drives 5.0 dB apart."]]
} -result {ok ok ok ok ok ok ok 7 1}

test large-shuffled "drives in any order give the same lines" -body {
    set sorted [large_figures 19.0 [drive_records $drives $nominal]]
    list [expr {[large_figures 19.0 [drive_records $drives $nominal {2 0 3 1}]] eq $sorted}] \
        [expr {[large_figures 19.0 [drive_records $drives $nominal {3 2 1 0}]] eq $sorted}]
} -result {1 1}

test large-op1db-close "OP1dB is interpolated between drives 2 dB apart" -body {
    # 1 dB lies a quarter of the way from -6 dBm (0.8 dB, 12.2 out) to -4 dBm (1.6 dB, 13.4 out)
    set result [figures [large_figures 19.0 [drive_records {-10 -8 -6 -4} {0.0 0.3 0.8 1.6}]]]
    list [near $result op1db_dbm 12.5 0.005] [near $result op1db_lower_bound 0 0]
} -result {ok ok}

test large-small-reference "the small-signal gain moves compression by as much, and the 1 dB point" -body {
    # at 19.5 dB every drive is 0.5 dB more compressed; 1 dB then lies between -5 dBm (1.0) and
    # 0 dBm, 5 dB apart, so the drive at -5 dBm gives the bound
    set result [figures [large_figures 19.5 [drive_records $drives $nominal]]]
    list [near $result compression_db 0.2778 0.005] [near $result op1db_dbm 13.50 0.005] \
        [near [figures [large_figures 18.5 [drive_records $drives $nominal]]] compression_db -0.7222 0.005]
} -result {ok ok ok}

test large-no-op1db "drives without 1 dB compression print their highest output as a lower bound" -body {
    # the highest drive, 0 dBm, gives 19 - 0.60 = 18.40 dBm out
    set lines [large_figures 19.0 [drive_records $drives $mild]]
    set result [figures $lines]
    list [near $result op1db_dbm 18.40 0.005] [near $result op1db_lower_bound 1 0] \
        [llength [lsearch -all -glob $lines "op1db_dbm is a lower bound, the highest output*"]]
} -result {ok ok 1}

test large-compressed "drives already 1 dB compressed at the lowest print no op1db_dbm" -body {
    set lines [large_figures 19.0 [drive_records $drives {1.5 2.0 2.5 3.0}]]
    list [dict exists [figures $lines] op1db_dbm] \
        [llength [lsearch -all -glob $lines "op1db_dbm is not measured because the lowest drive*"]]
} -result {0 1}

test large-no-11dbm "drives that never reach 11 dBm print none of the 11 dBm figures" -body {
    set lines [large_figures 10.0 [drive_records $drives $nominal {0 1 2 3} -gain 10.0]]
    list [lsort [dict keys [figures $lines]]] \
        [llength [lsearch -all -glob $lines "compression_db, pae_pct and pin_11_dbm are not measured*"]]
} -result {{gain_ss_db op1db_dbm op1db_lower_bound pout_dbm} 1}

test large-figures-garbled "a gain that is no number or a single drive fails" -body {
    set records [drive_records $drives $nominal]
    list [catch {large_figures nan $records}] [catch {large_figures 19.0 [lrange $records 0 0]}]
} -result {1 1}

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

# grid and decks
test large-grid "the drives lie 2 dB under, at, and 3 and 8 dB over the 11 dBm input, 7 ns each" -body {
    # 24 dB of gain puts 11 dBm out at -13 dBm in, 0.100119 V a source
    set grid [large_grid 24.0 $large_offsets]
    list [lmap drive $grid {format %.4f [dict get $drive pin_dbm]}] \
        [format %.6f [dict get [lindex $grid 1] amplitude]] \
        [lmap drive $grid {format %g [expr {[dict get $drive stop] * 1e9}]}] \
        [lmap drive $grid {format %g [expr {[dict get $drive start] * 1e9}]}] \
        [lmap drive [large_grid 35.0 $large_offsets] {format %.4f [dict get $drive pin_dbm]}]
} -result {{-15.0000 -13.0000 -10.0000 -5.0000} 0.100119 {7 7 7 7} {0.5 0.5 0.5 0.5} {-26.0000 -24.0000 -21.0000 -16.0000}}

test large-deck "a drive's deck starts its thermal nodes and base nets, runs 7 ns, keeps 6.5 ns with cell 1 and the terminal nets and writes its record" -body {
    set deck [large_drive_deck /h.spice /n.spice [lindex [large_grid 24.0 $large_offsets] 2] \
        {xdut.xq1.t 3.5 xdut.xq2.t 12.25 xdut.xcell.basep 0.8125} {xdut.o1p xdut.xcell.collp vcc}]
    list [lindex [split $deck \n] 0] [regexp -all {alter @vs[pn]\[sin\] = \[ 0 1.414213562e-01 45e9} $deck] \
        [regexp -line -all {^tran 0.25p 7n 0.5n 0.25p$} $deck] \
        [regexp -line -all {^write large_3.raw vin vout icc vcc vcell v\(xdut.o1p\) v\(xdut.xcell.collp\)$} $deck] \
        [regexp -line -all {^\.ic v\(xdut.xq1.t\)=3.5$|^\.ic v\(xdut.xq2.t\)=12.25$|^\.ic v\(xdut.xcell.basep\)=0.8125$} $deck] \
        [expr {[string first .ic $deck] < [string first .control $deck]}] [regexp -line -all {^\.options klu$} $deck] \
        [regexp -line -all {^save v\(sp\) v\(sn\) v\(outp\) v\(outn\) v\(vcc\) vcc#branch v\(xdut.o1p\) v\(xdut.o1n\) v\(xdut.xcell.collp\)$} $deck] \
        [regexp -line -all {^let vcell = v\(xdut.o1p\) - v\(xdut.o1n\)$} $deck]
} -result {{* large-signal drive 3 at -10.0000 dBm available} 2 1 1 3 1 1 1 1}

test large-thermal-deck "the thermal run is coarse, 4 ns long and keeps every node of its last 1.6 ns" -body {
    set deck [large_thermal_deck /h.spice /n.spice [lindex [large_grid 24.0 $large_offsets] 3] {xdut.xq1.t xdut.xq2.t}]
    list [regexp -line -all {^option reltol=1e-3$} $deck] [regexp -line -all {^save v\(xdut.xq1.t\) v\(xdut.xq2.t\)$} $deck] \
        [regexp -line -all {^tran 0.5p 4n 2.4n 0.5p$} $deck] [regexp -line -all {^write thermal_4.raw$} $deck] \
        [regexp -all {\.ic} $deck] [regexp -line -all {^\.options klu$} $deck] [regexp -line -all {^klu$} $deck]
} -result {1 1 1 1 0 1 0}

# thermal nodes of a netlist
proc spice_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

set top [spice_file top.sp {
.subckt slokara_pa inp inn
xdriver inp inn driver
xarray inp inn pa_array
r1 inp inn 50
.ends slokara_pa
}]

test large-thermal-nodes "every npn13G2 under xdut, nested, continued or with parameters, and the first definition of a cell" -body {
    set netlist [spice_file cells.sp {
* cells
.subckt driver a b
xq1 a b 0 0 npn13G2 Nx=1
xq2 a
+ b 0 0 npn13G2 Nx=2 le=0.9u
xhalf a b half
.ends driver
.subckt half a b
XQ3 a b 0 0 NPN13G2 nx=4
xc a b cap_cmim w=10u l=10u
.ends half
.subckt pa_array a b
x7 a b 0 0 npn13g2 nx=1
.ends pa_array
.subckt pa_array a b
x8 a b 0 0 npn13g2 nx=1
x9 a b 0 0 npn13g2 nx=1
.ends pa_array
}]
    large_thermal_nodes [list $netlist $top]
} -result {xdut.xdriver.xq1.t xdut.xdriver.xq2.t xdut.xdriver.xhalf.xq3.t xdut.xarray.x7.t}

test large-base-nodes "each base net once, through ports, with ground and the top level's pins left out" -body {
    set top2 [spice_file top2.sp {
.subckt slokara_pa inp inn
xdriver inp drv driver2
xcell drv inn cell
.ends slokara_pa
}]
    set netlist [spice_file cells2.sp {
.subckt driver2 a y
xq1 y mid 0 0 npn13G2 Nx=1
r1 a mid 1k
xhalf y mid half2
.ends driver2
.subckt half2 c bb
xq3 c bb 0 0 npn13g2 nx=2
xq4 c 0 0 0 npn13g2 nx=1
.ends half2
.subckt cell x y
xq5 y x 0 0 npn13g2 nx=1
xq6 y inner 0 0 npn13g2 nx=1
r2 inner 0 500
xq7 y y GND GND npn13g2 nx=1
.ends cell
}]
    list [large_base_nodes [list $netlist $top2]] [llength [large_thermal_nodes [list $netlist $top2]]]
} -result {{xdut.drv xdut.xcell.inner xdut.xdriver.mid} 6}

test large-thermal-nodes-missing "no top level or no npn13G2 fails" -body {
    set plain [spice_file plain.sp ".subckt driver a b\nr1 a b 1k\n.ends driver\n.subckt pa_array a b\n.ends pa_array"]
    list [catch {large_thermal_nodes [list $plain]} message] $message \
        [catch {large_thermal_nodes [list $plain $top]} message] $message
} -result {1 {no subcircuit slokara_pa in */plain.sp} 1 {no npn13G2 in slokara_pa}} -match glob

test large-stress-groups "references on a bias line, cascodes on another device's collector, the driver apart, dummies left out" -body {
    set top3 [spice_file top3.sp {
.subckt slokara_pa inp inn outp outn en iref vcc gnd
xdriver inp inn drv drvn ibd driver3
xarray drv drvn outp ibc gnd pa_array
.ends slokara_pa
}]
    # the array as extracted: flat, with generated names and a dummy on ground
    set netlist [spice_file cells3.sp {
.subckt driver3 a b y yn bias
xqref1 bias base1 GND GND npn13G2 Nx=1
xq1p emitp a GND GND npn13G2 Nx=2
xq9p y cascode emitp GND npn13G2 Nx=8
.ends driver3
.subckt pa_array I1P I1N O1P IBC GND
X0 xcell1_collp xcell1_basep E1P GND npn13g2 nx=1
X1 O1P xcell1_cascode xcell1_collp GND npn13g2 nx=4
X2 GND GND GND GND npn13g2 nx=1
X3 IBC well_48_985_79_24 GND GND npn13g2 nx=1
X4 xcell1_colln I1N GND GND npn13g2 nx=1
.ends pa_array
}]
    set groups [large_stress_groups [list $netlist $top3]]
    list [dict keys $groups] {*}[dict values $groups]
} -result {{cell_ce cell_cascode driver_ce driver_cascode reference} {{xdut.xarray.x0 xdut.xarray.xcell1_collp xdut.xarray.xcell1_basep xdut.xarray.e1p} {xdut.xarray.x4 xdut.xarray.xcell1_colln xdut.drvn 0}} {{xdut.xarray.x1 outp xdut.xarray.xcell1_cascode xdut.xarray.xcell1_collp}} {{xdut.xdriver.xq1p xdut.xdriver.emitp inp 0}} {{xdut.xdriver.xq9p xdut.drv xdut.xdriver.cascode xdut.xdriver.emitp}} {{xdut.xdriver.xqref1 xdut.ibd xdut.xdriver.base1 0} {xdut.xarray.x3 xdut.ibc xdut.xarray.well_48_985_79_24 0}}}

test large-stress-groups-empty "a group without a device fails before any run" -body {
    set netlist [spice_file cells4.sp {
.subckt driver a b c d ibd
xq1 e a 0 0 npn13G2 Nx=2
xq9 c k e 0 npn13G2 Nx=8
.ends driver
}]
    list [catch {large_stress_groups [list $netlist [file join $root circuit slokara_pa.sp]]} message] $message
} -result {1 {no npn13G2 of the cell common-emitter group under xdut}}

# thermal start from a warming record
proc warming_plot {name nodes finals starts args} {
    set options [dict merge {-tau 5e-9 -from 2.5e-9 -to 4e-9 -step 0.5e-12 -ripple 0.005 -carrier 0.0} $args]
    set times {}
    for {set t [dict get $options -from]} {$t <= [dict get $options -to] + 1e-15} {set t [expr {$t + [dict get $options -step]}]} {
        lappend times $t
    }
    set columns [list $times]
    foreach final $finals start $starts {
        lappend columns [lmap t $times {
            expr {$final - ($final - $start) * exp(-$t / [dict get $options -tau]) \
                + [dict get $options -ripple] * sin(2.0 * acos(-1.0) * 90e9 * $t) \
                + [dict get $options -carrier] * cos(2.0 * acos(-1.0) * 45e9 * $t + 0.4)}
        }]
    }
    set path [file join $::scratch $name]
    raw_write $path warming {Transient Analysis} [concat time [lmap node $nodes {format v(%s) $node}]] $columns
    raw_read $path
}

test large-thermal-start "each device starts at its final rise whatever its time constant, in either order" -body {
    set plot [warming_plot warm.raw {xdut.xa.t xdut.xb.t} {12.0 4.0} {0.5 6.0} -tau 12e-9]
    set fast [warming_plot fast.raw {xdut.xa.t xdut.xb.t} {12.0 4.0} {0.5 6.0} -tau 5e-9]
    set starts [concat [large_start $plot {xdut.xa.t xdut.xb.t} {}] [large_start $plot {xdut.xb.t xdut.xa.t} {}] \
        [large_start $fast {xdut.xa.t xdut.xb.t} {}]]
    lmap {node rise} $starts expected {12.0 4.0 4.0 12.0 12.0 4.0} {
        expr {abs($rise - $expected) < 0.02 ? $node : "$node $rise"}
    }
} -result {xdut.xa.t xdut.xb.t xdut.xb.t xdut.xa.t xdut.xa.t xdut.xb.t}

test large-thermal-start-slow "a device slower than 30 ns starts where 30 ns would put it, short of its final rise" -body {
    set plot [warming_plot slow.raw {xdut.xa.t} {12.0} {0.0} -tau 60e-9 -ripple 0.0]
    set t {2.75e-9 3.25e-9 3.75e-9}
    # window means of 12 (1 - exp(-t / 60 ns)) over 0.5 ns, as the bench takes them
    set means [lmap centre $t {
        expr {12.0 - 12.0 * 60e-9 / 0.5e-9 * (exp(-($centre - 0.25e-9) / 60e-9) - exp(-($centre + 0.25e-9) / 60e-9))}
    }]
    set ratio [expr {exp(-0.5 / 30.0)}]
    set expected [expr {[lindex $means 2] + ([lindex $means 2] - [lindex $means 1]) * $ratio / (1.0 - $ratio)}]
    set rise [lindex [large_start $plot {xdut.xa.t} {}] 1]
    list [expr {abs($rise - $expected) < 1e-3}] [expr {$rise < 11.0}]
} -result {1 1}

test large-thermal-start-turning "a device whose rise turns back starts at its last mean" -body {
    set plot [warming_plot turning.raw {xdut.xa.t} {3.0} {3.0} -ripple 0.0]
    set times [raw_vector $plot time]
    dict set plot vectors v(xdut.xa.t) [lmap time $times {expr {3.0 + 0.2 * sin(acos(-1.0) * ($time - 2.5e-9) / 1.5e-9)}}]
    set last [expr {3.0 + 0.2 * 1.5 / acos(-1.0) / 0.5 * (cos(acos(-1.0) * 1.0 / 1.5) - cos(acos(-1.0)))}]
    expr {abs([lindex [large_start $plot {xdut.xa.t} {}] 1] - $last) < 1e-3}
} -result 1

test large-thermal-start-garbled "a missing node, a record too short or a huge rise fails" -body {
    set plot [warming_plot warm2.raw {xdut.xa.t} {12.0} {0.5}]
    set short [warming_plot short.raw {xdut.xa.t} {12.0} {0.5} -from 3e-9]
    set wild [warming_plot wild.raw {xdut.xa.t} {5e4} {0.0}]
    list [catch {large_start $plot {xdut.xz.t} {}}] [catch {large_start $short {xdut.xa.t} {}} message] $message \
        [catch {large_start $wild {xdut.xa.t} {}}]
} -result {1 1 {thermal record: 1.0000 ns long, shorter than three windows of 0.50 ns} 1}

test large-bias-start "each base net starts at the level it settles to, through the carrier, in either order" -body {
    set plot [warming_plot bias.raw {xdut.xb xdut.xc} {0.80 1.45} {0.86 1.60} -tau 1e-9 -carrier 0.3]
    set starts [large_start $plot {} {xdut.xb xdut.xc}]
    set reversed [large_start $plot {} {xdut.xc xdut.xb}]
    lmap {node level} [concat $starts $reversed] expected {0.80 1.45 1.45 0.80} {
        expr {abs($level - $expected) < 1e-3 ? $node : "$node $level"}
    }
} -result {xdut.xb xdut.xc xdut.xc xdut.xb}

test large-bias-start-both "thermal nodes come first and base nets after them" -body {
    set plot [warming_plot both.raw {xdut.xa.t xdut.xb} {12.0 0.80} {0.5 0.86} -tau 1e-9 -ripple 0.0]
    set starts [large_start $plot {xdut.xa.t} {xdut.xb}]
    list [lindex $starts 0] [expr {abs([lindex $starts 1] - 12.0) < 0.02}] [lindex $starts 2] [expr {abs([lindex $starts 3] - 0.80) < 1e-3}]
} -result {xdut.xa.t 1 xdut.xb 1}

test large-bias-start-garbled "a record shorter than twelve periods or a wild level fails" -body {
    set short [warming_plot bias_short.raw {xdut.xb} {0.8} {0.86} -from 3.8e-9]
    set wild [warming_plot bias_wild.raw {xdut.xb} {40.0} {0.0} -tau 1e-9]
    list [catch {large_start $short {} {xdut.xb}} message] $message [catch {large_start $wild {} {xdut.xb}} message] $message
} -result {1 {thermal record: 0.2000 ns long, shorter than 12 carrier periods} 1 {thermal record: xdut.xb would start at * V}} -match glob

# A fake ngspice answers the sweep deck with the quiescent current and a band-pass of 19 dB at
# 45 GHz, each thermal deck with a flat record of its nodes at 3 K, and each drive's deck with
# the record of the records folder, unless LARGE_FAKE names that run and what goes wrong in it.
# The record's vectors must be those that the deck's write line names, as ngspice would write
# them. It ends each log with a CPU line, as time(1) does.
set fake [file join $scratch fake.tcl]
set channel [open $fake w]
puts $channel [string map [list @RAW@ [file join $root meas raw.tcl]] {
    source @RAW@
    set channel [open [lindex $argv end]]
    set deck [read $channel]
    close $channel
    set fault [expr {[info exists env(LARGE_FAKE)] ? $env(LARGE_FAKE) : {}}]
    if {[info exists env(LARGE_TRACE)]} {
        set trace [open $env(LARGE_TRACE) a]
        puts $trace +
        close $trace
        after 300
        set trace [open $env(LARGE_TRACE) a]
        puts $trace -
        close $trace
    }
    if {[regexp -line {^write (large_[0-9]+)\.raw (.*)$} $deck -> name wanted]} {
        set kind drive
    } elseif {[regexp -line {^write (thermal_[0-9])\.raw$} $deck -> name]} {
        set kind thermal
    } else {
        set name ac
        set kind ac
    }
    set action [expr {[lindex $fault 0] eq $name ? [lindex $fault 1] : {}}]
    puts "Circuit: $name"
    switch -- $action {
        error {puts "Error: The operating point could not be simulated successfully."}
        fallback {puts "Note: Transient op started"}
        status {exit 3}
        missing {puts "cpu 1.0 0.0"; exit 0}
        garbled {
            file copy [file join $env(LARGE_CASES) garbled.raw] $name.raw
            puts "cpu 1.0 0.0"
            exit 0
        }
        short {
            file copy [file join $env(LARGE_RECORDS) short.raw] $name.raw
            puts "cpu 1.0 0.0"
            exit 0
        }
        nocpu {
            file copy [file join $env(LARGE_RECORDS) $name.raw] $name.raw
            exit 0
        }
        drift {
            file copy [file join $env(LARGE_RECORDS) drift.raw] $name.raw
            puts "cpu 30.0 0.0"
            exit 0
        }
        nonet {
            set plot [raw_read [file join $env(LARGE_RECORDS) $name.raw]]
            set names [lsearch -all -inline -not -exact [dict get $plot names] v(xdut.o1p)]
            raw_write $name.raw synthetic {Transient Analysis (linearized)} $names \
                [lmap vector $names {dict get $plot vectors $vector}]
            puts "cpu 30.0 0.0"
            exit 0
        }
    }
    switch -- $kind {
        ac {
            puts "icc_q = 3.4000000000e-02"
            set frequencies [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20} {expr {40e9 + $k * 0.5e9}}]
            raw_write large_ac.raw ac {AC Analysis} {frequency gain} \
                [list [lmap f $frequencies {list $f 0.0}] [lmap f $frequencies {
                    list [expr {abs($f - 45e9) < 1.0 ? 10.0 ** (19.0 / 20.0) : 8.0}] 0.0
                }]] complex
        }
        thermal {
            regexp -line {^save (.*)$} $deck -> saved
            set times [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20} {expr {2.4e-9 + $k * 0.08e-9}}]
            raw_write $name.raw thermal {Transient Analysis} [concat time $saved] \
                [concat [list $times] [lmap node $saved {lrepeat [llength $times] 3.0}]]
        }
        drive {
            set path [file join $env(LARGE_RECORDS) $name.raw]
            set channel [open $path]
            set header [read $channel 4000]
            close $channel
            set found [regexp -all -line -inline {^\t[0-9]+\t(\S+)\t} [string range $header 0 [string first Values: $header]]]
            set names [lmap {line vector} $found {string map {v( "" i( "" ) ""} $vector}]
            set wanted [lmap vector $wanted {string map {v( "" ) ""} $vector}]
            if {[lsort $names] ne [lsort [concat time $wanted]]} {
                puts "Error: the deck writes [lsort $wanted], the record holds [lsort $names]"
            } else {
                file copy $path $name.raw
            }
        }
    }
    puts "cpu 30.0 0.0"
}]
close $channel
set ngspice_command [list [info nameofexecutable] $fake]

# the test netlist's terminal nets as a level and a carrier in phase with the output, whose
# amplitude on o1p is a quarter of the output's: the cell cascode reaches 0.9 V plus that
set levels {
    xdut.ibd {0.86 0.0} xdut.xdriver.bref {0.84 0.0} xdut.xdriver.emit {0.50 0.10} xdut.base_p {0.85 -0.05}
    xdut.drive_p {1.50 0.40} xdut.xdriver.casc {1.30 0.0} xdut.xarray.coll {0.60 0.0} xdut.in1p {0.90 -0.05}
    xdut.ge1p {0.02 0.0} xdut.xarray.casc {1.35 0.0} xdut.ibc {0.86 0.0} xdut.xarray.bref {0.84 0.0}
}

# A step of 1.5625 ps still gives the spur search its 4096 samples and puts every window edge on
# a sample, with fewer points to read.
proc record_write {folder name pin compression current args} {
    lassign [drive_columns $pin $compression $current -start 0.5e-9 -stop 7e-9 -step 1.5625e-12 {*}$args] times vin vout icc vcc vcell
    set names {time vin vout i(icc) v(vcc) vcell}
    set columns [list $times $vin $vout $icc $vcc $vcell]
    set output [expr {sqrt(2.0 * 100.0 * 1e-3 * 10 ** (($pin + 19.0 - $compression) / 10.0))}]
    set omega [expr {2.0 * acos(-1.0) * 45e9}]
    dict for {net wave} [dict merge $::levels [list xdut.o1p [list 1.50 [expr {0.25 * $output}]]]] {
        lassign $wave level amplitude
        lappend names v($net)
        lappend columns [lmap time $times {expr {$level + $amplitude * cos($omega * $time - 2.0)}}]
    }
    record_raw [file join $folder $name] $names $columns
}

# raw_write's output, faster, for records of many points
proc record_raw {path names columns} {
    set text "Title: synthetic\nDate: none\nPlotname: Transient Analysis (linearized)\nFlags: real\n"
    append text "No. Variables: [llength $names]\nNo. Points: [llength [lindex $columns 0]]\nVariables:\n"
    set index 0
    foreach name $names {
        append text "\t$index\t$name\t[expr {$name eq "time" ? "time" : "voltage"}]\n"
        incr index
    }
    append text "Values:\n"
    set rows [llength [lindex $columns 0]]
    for {set point 0} {$point < $rows} {incr point} {
        append text " $point\t[join [lmap column $columns {lindex $column $point}] \n\t]\n\n"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set records [file join $scratch records]
file mkdir $records
foreach index {1 2 3 4} {
    record_write $records large_$index.raw [lindex $drives $index-1] [lindex $nominal $index-1] [lindex $currents $index-1]
}
record_write $records short.raw -10 0.0 52 -stop 6e-9
record_write $records drift.raw -5 0.5 72 -drift_db 0.2

# Drives of a gain that expands by 2.5, 4.5 or 9 dB at every drive, so that the grid's -10 dBm
# gives 11.5, 13.5 or 18 dBm out, and drives added 2 dB apart under it.
foreach {name expansion count} {over 2.5 5 twice 4.5 6 never 9.0 7} {
    set folder [file join $scratch records_$name]
    file mkdir $folder
    foreach index [lrange {1 2 3 4 5 6 7} 0 $count-1] pin [lrange {-10 -8 -5 0 -12 -14 -16} 0 $count-1] {
        record_write $folder large_$index.raw $pin -$expansion 60
    }
}

set env(LARGE_RECORDS) $records
set env(LARGE_CASES) [file join $root tests cases]
set netlist [spice_file netlist.sp {
.subckt driver inp inn outp outn ibd
xqref1 ibd bref 0 0 npn13G2 Nx=1
xq1 emit inp 0 0 npn13G2 Nx=2
xq9 outp casc emit 0 npn13G2 Nx=8
.ends driver
.subckt pa_array i1p i1n i2p i2n i3p i3n i4p i4n o1p o1n o2p o2n o3p o3n o4p o4n ibc ena enb vcc e1p
xq1 coll i1p e1p 0 npn13G2 Nx=1
xq17 o1p casc coll 0 npn13G2 Nx=4
xqref ibc bref 0 0 npn13G2 Nx=1
.ends pa_array
}]

proc bench_run {name {fault {}} {count 4} {records {}}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set ::env(LARGE_FAKE) $fault
    if {$records ne ""} {
        set ::env(LARGE_RECORDS) $records
    }
    set code [catch {large_transistors $folder /h.spice $::netlist $count $::large_offsets} result]
    unset ::env(LARGE_FAKE)
    set ::env(LARGE_RECORDS) $::records
    list $code $result
}

proc failures {result} {
    lmap outcome [dict get $result outcomes] {
        expr {[lindex $outcome 0] ? "ok" : [lindex $outcome 1]}
    }
}

test large-bench "a good run gives the sweep, four records in grid order and the CPU of nine runs, and no drive under the grid" -body {
    lassign [bench_run good] code result
    set thermal [file join $scratch good large_4 thermal run.sp]
    set channel [open [file join $scratch good large_4 run.sp]]
    set deck [read $channel]
    close $channel
    list $code [format %.4f [expr {20.0 * log10([dict get $result ac gain45])}]] [dict get $result ac icc_q] \
        [lmap outcome [dict get $result outcomes] {dict get [lindex $outcome 1] name}] \
        [format %.2f [dict get $result cpu_min]] [file exists $thermal] \
        [regexp -all -line {^\.ic v\(xdut\.xdriver\.xq1\.t\)=3$} $deck] \
        [llength [dict get $result grid]] [file exists [file join $scratch good large_5]]
} -result {0 19.0000 3.4000000000e-02 {large_1.raw large_2.raw large_3.raw large_4.raw} 4.50 1 1 4 0}

test large-bench-stress "each record holds the peaks of its groups over the settled span" -body {
    # the top drive gives 17 dBm, 3.166 V across 100 ohm, so the cell cascode reaches
    # 0.9 + 3.166 / 4 = 1.692 V and the driver's 1.00 + 0.30 = 1.30 V; each crest may fall
    # between samples 0.22 rad from a sample
    lassign [bench_run stress] code result
    set stress [dict get [lindex [dict get $result outcomes] 3 1] stress]
    list [expr {abs([dict get $stress cell_cascode vce_v] - 1.692) < 0.02}] \
        [expr {abs([dict get $stress driver_cascode vce_v] - 1.30) < 0.01}] \
        [dict get $stress cell_cascode vce_device] [dict get $stress reference devices] \
        [lindex [stress_worst $stress] 0]
} -result {1 1 xdut.xarray.xq17 2 cell_cascode}

test large-bench-net "a record without a device's net fails its drive" -body {
    lindex [failures [lindex [bench_run nonet {large_2 nonet}] 1]] 1
} -result {large_2.raw: no vector v(xdut.o1p) for the device stress}

# drives under the grid
proc extension_run {name} {
    bench_run $name {} 4 [file join $::scratch records_$name]
}

proc extension_figures {result} {
    figures [large_figures 19.0 [lmap outcome [dict get $result outcomes] {lindex $outcome 1}]]
}

test large-bench-under "a grid whose lowest drive gives 11.5 dBm gets one drive 2 dB under it, started and tested as the others" -body {
    # at 2.5 dB of expansion, -12 dBm gives 9.5 dBm out, so 11 dBm lies at -10.5 dBm in
    lassign [extension_run over] code result
    set channel [open [file join $scratch over large_5 run.sp]]
    set deck [read $channel]
    close $channel
    set figures [extension_figures $result]
    list $code [lmap drive [dict get $result grid] {format %.1f [dict get $drive pin_dbm]}] [failures $result] \
        [lindex [split $deck \n] 0] [regexp -all -line {^\.ic v\(xdut\.xdriver\.xq1\.t\)=3$} $deck] \
        [file exists [file join $scratch over large_5 thermal run.sp]] [format %.2f [dict get $result cpu_min]] \
        [near $figures pin_11_dbm -10.5 0.01] [near $figures compression_db -2.5 0.01]
} -result {0 {-10.0 -8.0 -5.0 0.0 -12.0} {ok ok ok ok ok} {* large-signal drive 5 at -12.0000 dBm available} 1 1 5.50 ok ok}

test large-bench-under-twice "a grid whose lowest drive gives 13.5 dBm gets two drives under it" -body {
    lassign [extension_run twice] code result
    list $code [lmap drive [dict get $result grid] {format %.1f [dict get $drive pin_dbm]}] \
        [near [extension_figures $result] pin_11_dbm -12.5 0.01] [file exists [file join $scratch twice large_7]]
} -result {0 {-10.0 -8.0 -5.0 0.0 -12.0 -14.0} ok 0}

test large-bench-under-never "a gain that keeps 11 dBm under the lowest of three added drives fails" -body {
    lassign [extension_run never] code result
    list $code $result [file exists [file join $scratch never large_7 run.sp]] [file exists [file join $scratch never large_8]]
} -result {1 {no two drives bracket 11 dBm: with 3 drives added under the grid, the lowest, -16.000 dBm in, still gives 12.000 dBm out} 1 0}

test large-bench-under-failed "a lowest drive that fails adds no drive under the grid" -body {
    lassign [bench_run failed {large_1 status} 4 [file join $scratch records_over]] code result
    list $code [failures $result] [file exists [file join $scratch failed large_5]]
} -result {0 {{large_1: ngspice exited with status 3} ok ok ok} 0}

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

test large-bench-error "an ngspice error in a drive fails that drive alone" -body {
    failures [lindex [bench_run error {large_3 error}] 1]
} -result {ok ok {large_3: Error: The operating point could not be simulated successfully.} ok}

test large-bench-thermal "a thermal run that fails leaves its drive unrun" -body {
    lassign [bench_run thermal {thermal_2 fallback}] code result
    list [failures $result] [file exists [file join $scratch thermal large_2 run.sp]]
} -result {{ok {large_2 thermal: Note: Transient op started} ok ok} 0}

test large-bench-status "a run that exits non-zero fails its drive" -body {
    failures [lindex [bench_run status {large_1 status}] 1]
} -result {{large_1: ngspice exited with status 3} ok ok ok}

test large-bench-missing "a run without its record fails its drive" -body {
    string match "large_4.raw: no such raw file in *large_4" [lindex [failures [lindex [bench_run missing {large_4 missing}] 1]] 3]
} -result 1

test large-bench-garbled "a garbled record fails its drive" -body {
    lindex [failures [lindex [bench_run garbled {large_2 garbled}] 1]] 1
} -result {large_2.raw: point 1 of vout is not a number: 'Note:'}

test large-bench-short "a record that ends at 6 ns fails its drive" -body {
    lindex [failures [lindex [bench_run short {large_3 short}] 1]] 2
} -result {large_3: record ends at 6.0000 ns, not at 7.0000 ns}

test large-bench-cpu "a run without a CPU line leaves the CPU unknown" -body {
    lassign [bench_run nocpu {large_2 nocpu}] code result
    list $code [failures $result] [dict get $result cpu_min]
} -result {0 {ok ok ok ok} {}}

test large-bench-refused "a refused record fails its drive and runs no second time" -body {
    lassign [bench_run refused {large_3 drift}] code result
    list $code [string match "large_3.raw refused: output fundamental moved 0.200 dB*" [lindex [failures $result] 2]] \
        [format %.2f [dict get $result cpu_min]] [glob -nocomplain -directory [file join $scratch refused large_3] -type d *]
} -result {0 1 4.50 */large_3/thermal} -match glob

test large-bench-ac "a sweep that fails stops the bench before any drive runs" -body {
    list [bench_run noac {ac error}] [glob -nocomplain -directory [file join $scratch noac] large_*]
} -result {{1 {ac: Error: The operating point could not be simulated successfully.}} {}}

test large-bench-figures "the bench fails with every failed drive before the model fit" -body {
    set folder [file join $scratch whole]
    file mkdir $folder
    set env(LARGE_FAKE) {large_2 status}
    set code [catch {large_bench $folder /h.spice $netlist 1.5 4} message]
    unset env(LARGE_FAKE)
    list $code $message [file exists [file join $folder model]]
} -result {1 {large_2: ngspice exited with status 3} 0}

cleanupTests
file delete -force $scratch
