package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] slokara-sweeps-[pid]]
file mkdir $scratch
source [file join $root bench saturation.tcl]
source [file join $root bench model_sweeps.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value is not $expected"}
}

proc record {pin pout} {
    dict create name d$pin pin_dbm $pin pout_dbm $pout gain_db [expr {$pout - $pin}] pae_pct 10.0
}

# gain 22 dB small-signal, rising to 23.5 dB at 11 dBm and 24 dB past it
set curve [list [record -14 8.6] [record -13 9.9] [record -12 11.4] [record -10 14.0] [record -8 15.0]]

test sweeps-expansion "the largest expansion below 11 dBm takes the 11 dBm point between drives" -body {
    # 11 dBm lies 1.1/1.5 of the way from 9.9 dBm (22.9 dB) to 11.4 dBm (23.4 dB): 23.2667 dB
    list [near [saturation_expansion 22.0 $curve] 1.2667 1e-4] \
        [near [saturation_expansion 22.0 [lreverse $curve]] 1.2667 1e-4]
} -result {ok ok}

test sweeps-expansion-peak "a gain that peaks under 11 dBm gives the peak, in either order" -body {
    set peaked [list [record -14 9.0] [record -13 10.3] [record -12 10.9] [record -10 13.0]]
    # 23.3 dB at -13 dBm in, over 23.0, 22.9 and the 11 dBm point between 10.9 and 13.0 dBm
    list [near [saturation_expansion 22.0 $peaked] 1.3 1e-9] \
        [near [saturation_expansion 22.0 [lreverse $peaked]] 1.3 1e-9]
} -result {ok ok}

test sweeps-expansion-none "no drive under 11 dBm out fails" -body {
    catch {saturation_expansion 22.0 [list [record -10 12.0] [record -8 14.0]]}
} -result 1

test sweeps-grid "the saturation drives run from 3 dB under the 11 dBm drive to 13 dB over" -body {
    set grid [large_grid 22.0 $saturation_offsets]
    list [llength $grid] [near [dict get [lindex $grid 0] pin_dbm] -14.0 1e-12] \
        [near [dict get [lindex $grid end] pin_dbm] 2.0 1e-12] [dict get [lindex $grid end] index]
} -result {12 ok ok 12}

proc run_folder {name log {header ".param vdd=1.425"}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set channel [open [file join $folder command.log] w]
    puts $channel $log
    close $channel
    set channel [open [file join $folder header.spice] w]
    puts $channel $header
    close $channel
    return $folder
}

set card "model card: .model slokara slokara_pa gain_db=15.2 f0=4.6e10 q=1.8 kexp=0.07 vsat=2.4 p=1.9 iq=0.035 kcc=0.02 kout=0.01 ecc=0.3"

test sweeps-card "the model card and the supply come back from a run folder" -body {
    set folder [run_folder card1 "pout_error_db = 0.1\n$card"]
    set parameters [sweeps_card $folder]
    list [dict get $parameters gain_db] [dict get $parameters f0] [dict size $parameters] [sweeps_vdd $folder]
} -result {15.2 4.6e10 10 1.425}

test sweeps-card-garbled "a garbled, doubled or partial card, or no supply, fails" -body {
    list [catch {sweeps_card [run_folder card2 [string map {q=1.8 q=x} $card]]}] \
        [catch {sweeps_card [run_folder card3 "$card\n$card"]}] \
        [catch {sweeps_card [run_folder card4 [string map {" vsat=2.4" ""} $card]]}] \
        [catch {sweeps_vdd [run_folder card5 $card "* no parameters"]}] \
        [catch {sweeps_card [file join $::scratch missing]}]
} -result {1 1 1 1 1}

test sweeps-pins "the model sweep centres on the drive that its own gain puts at 11 dBm" -body {
    set parameters [dict create gain_db 20.0 f0 45e9 q 2.0]
    set at45 [sweeps_pins $parameters 45e9]
    set at40 [sweeps_pins $parameters 40e9]
    # q (40/45 - 45/40) = -0.4722, so the gain at 40 GHz is 0.9042 of the peak, 0.8742 dB less
    list [llength $at45] [near [lindex $at45 0] -39.0 1e-9] [near [lindex $at45 11] -9.0 1e-9] \
        [near [expr {[lindex $at40 11] - [lindex $at45 11]}] 0.8742 1e-3]
} -result {32 ok ok ok}

file delete -force $scratch
cleanupTests
