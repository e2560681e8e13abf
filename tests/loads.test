package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench loads.tcl]

set fixture "* amplifier
.include ../circuit/pa_array.sp
xdut inp inn outp outn en iref vcc 0 slokara_pa
"
set drive "* source and load
rsp sp inp 50
rlp outp 0 50
rln outn 0 50
"

proc value {lines prefix} {
    set line [lsearch -inline -glob $lines "$prefix *"]
    lindex $line end
}

test loads-inductive "+j70.686 ohm differential is 125 pH a side ahead of 50 ohm" -body {
    set lines [split [loads_fixture $fixture $drive {100+j71 100 70.686} /work/bench] \n]
    list [expr {abs([value $lines "lloadp dutp outp"] - 125e-12) < 0.01e-12}] [value $lines "rloadp outp 0"] \
        [expr {abs([value $lines "lloadn dutn outn"] - 125e-12) < 0.01e-12}] [value $lines "rloadn outn 0"] \
        [lsearch -inline -glob $lines xdut*] [lsearch -inline -glob $lines .include*] \
        [lsearch -exact $lines "rlp outp 0 50"]
} -result {1 50 1 50 {xdut inp inn dutp dutn en iref vcc 0 slokara_pa} {.include /work/circuit/pa_array.sp} -1}

test loads-capacitive "-j70.736 ohm differential is 100 fF a side" -body {
    set lines [split [loads_fixture $fixture $drive {100-j71 100 -70.736} /work/bench] \n]
    list [expr {abs([value $lines "cloadp dutp outp"] - 100e-15) < 0.01e-15}] \
        [expr {abs([value $lines "cloadn dutn outn"] - 100e-15) < 0.01e-15}] [llength [lsearch -all -glob $lines l*]]
} -result {1 1 0}

test loads-real "200 ohm is 100 ohm a side behind a 0 V source" -body {
    set lines [split [loads_fixture $fixture $drive {200 200 0} /work/bench] \n]
    list [value $lines "rloadp outp 0"] [value $lines "vloadp dutp outp"] [value $lines "rloadn outn 0"]
} -result {100 0 100}

test loads-vswr "each load of the 2:1 set lies at |gamma| 1/3 against 100 ohm, at 0, 90, 180 and 270 degrees" -body {
    lmap load [lrange [dict get $loads_sets vswr] 1 end] {
        lassign $load name r x
        # gamma = (z - 100) / (z + 100)
        set dr [expr {$r + 100.0}]
        set den [expr {$dr * $dr + $x * $x}]
        set re [expr {(($r - 100.0) * $dr + $x * $x) / $den}]
        set im [expr {($x * $dr - ($r - 100.0) * $x) / $den}]
        format "%.4f %.1f" [expr {hypot($re, $im)}] [expr {atan2($im, $re) * 180.0 / acos(-1.0)}]
    }
} -result {{0.3333 0.0} {0.3333 90.0} {0.3333 180.0} {0.3333 -90.0}}

test loads-fixture-garbled "a fixture without its load resistor, or with two, or a bad load, fails" -body {
    list [catch {loads_fixture [string map {"rlp outp 0 50\n" ""} $fixture] {100 100 0} /w}] \
        [catch {loads_fixture "$fixture\nrln outn 0 50\n" {100 100 0} /w}] \
        [catch {loads_fixture $fixture $drive {100 -5 0} /w}] [catch {loads_fixture $fixture $drive {100 100 j} /w}] \
        [catch {loads_fixture [string map {"xdut inp inn outp" "xdut inp inn out"} $fixture] {100 100 0} /w}]
} -result {1 1 1 1 1}

test loads-rescale "a record read as 100 ohm into 200 ohm gives 3.01 dB less and its PAE" -body {
    # 12 dBm read across 100 ohm is 12 - 3.0103 = 8.9897 dBm into 200 ohm, 7.92447 mW; PAE with
    # 0.1 mW in and 1.5 V at 50 mA is (7.92447 - 0.1) / 75 = 10.4326%
    set record [loads_rescale {pin_dbm -10.0 pout_dbm 12.0 gain_db 22.0 pae_pct 0 icc_a 0.05 vcc_v 1.5} 200]
    list [format %.4f [dict get $record pout_dbm]] [format %.4f [dict get $record gain_db]] \
        [format %.4f [dict get $record pae_pct]] \
        [format %.4f [dict get [loads_rescale {pin_dbm -10.0 pout_dbm 12.0 gain_db 22.0 pae_pct 0 icc_a 0.05 vcc_v 1.5} 50] pout_dbm]]
} -result {8.9897 18.9897 10.4326 15.0103}

test loads-deck "the load's fixture takes the place of fixture.sp and drive.sp, and a deck without them fails" -body {
    set deck [ngspice_deck title /h.lib /n.sp {op}]
    set changed [split [loads_deck $deck /run/load_200/fixture.sp] \n]
    list [llength [lsearch -all -glob $changed "*drive.sp"]] [llength [lsearch -all -glob $changed "*fixture.sp"]] \
        [expr {[lsearch -exact $changed ".include /run/load_200/fixture.sp"] == [lsearch -glob [split $deck \n] "*fixture.sp"]}] \
        [catch {loads_deck [string map [list drive.sp other.sp] $deck] /x.sp}] \
        [catch {loads_deck [string map [list fixture.sp other.sp] $deck] /x.sp}]
} -result {0 1 1 1 1}

# a record of a load's table with the given peak VCE of the cell and driver cascodes
proc table_record {name pin pout cell driver} {
    set stress [dict create]
    foreach {key title} $::stress_groups {
        dict set stress $key [dict create vce_v 0.5 vce_device x vcb_v 0.3 vcb_device x vbe_v 0.9 vbe_device x devices 1]
    }
    dict set stress cell_cascode vce_v $cell
    dict set stress driver_cascode vce_v $driver
    dict create name $name pin_dbm $pin pout_dbm $pout gain_db [expr {$pout - $pin}] pae_pct 12.5 icc_a 0.08 \
        cell_v 1.25 spur_cell_dbc -70.0 spur_pins_dbc -90.0 stress $stress
}

test loads-table "a row a load and drive in order of input, with the higher peak VCE of either cascode" -body {
    set records [dict create 200 [list [table_record b -8 13.1 2.104 1.2] [table_record a -10 11.4 1.874 1.2]] \
        100 [list [table_record c -10 10.9 1.50 1.62]]]
    loads_table {{100 100 0} {200 200 0} {50 50 0}} $records
} -result {{load       pin_dbm pout_dbm gain_db pae_pct   icc_ma  cell_v vce_casc spur_cell spur_pins} {100        -10.000   10.900  20.900  12.500    80.00   1.250    1.620     -70.0     -90.0} {200        -10.000   11.400  21.400  12.500    80.00   1.250    1.874     -70.0     -90.0} {200         -8.000   13.100  21.100  12.500    80.00   1.250    2.104     -70.0     -90.0}}

test loads-table-garbled "a record without its stress fails" -body {
    catch {loads_table {{100 100 0}} [dict create 100 [list [dict remove [table_record c -10 10.9 1.5 1.2] stress]]]}
} -result 1

test loads-set-unknown "an unknown set of loads fails" -body {
    list [catch {loads_bench /nowhere h n 4 nokit} message] $message
} -result {1 {no set of loads 'nokit', expected one of pull, vswr, match, stress}}

cleanupTests
