# The fitted model's compression and PAE from 40 to 50 GHz, outside CI (make model-sweeps):
#   tclsh bench/model_sweeps.tcl RUN OUT
# RUN is the folder of a large bench run at one corner (its command.log holds the model card
# and its header.spice the supply), OUT the folder for the CSV files.
set sweeps_here [file dirname [file normalize [info script]]]
source [file join $sweeps_here model.tcl]

proc sweeps_card {run} {
    set channel [open [file join $run command.log]]
    set text [read $channel]
    close $channel
    set cards [regexp -all -line -inline {^model card: \.model slokara slokara_pa (.*)$} $text]
    if {[llength $cards] != 2} {
        error "[file join $run command.log]: expected one model card, found [expr {[llength $cards] / 2}]"
    }
    set parameters [dict create]
    foreach word [lindex $cards 1] {
        if {![regexp {^(\w+)=(\S+)$} $word -> name value] || ![raw_number $value]} {
            error "model card word '$word' is not name=number"
        }
        dict set parameters $name $value
    }
    foreach name {gain_db f0 q kexp vsat p iq kcc kout ecc} {
        if {![dict exists $parameters $name]} {
            error "the model card has no $name"
        }
    }
    return $parameters
}

proc sweeps_vdd {run} {
    set channel [open [file join $run header.spice]]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param vdd=(\S+)$} $text -> vdd] || ![raw_number $vdd]} {
        error "[file join $run header.spice]: no .param vdd line"
    }
    return $vdd
}

# at each whole GHz: a small-signal reference 30 dB under the drive that the model's own gain
# puts at 11 dBm, and 1 dB steps from 10 dB under it to 20 dB over
proc sweeps_pins {parameters frequency} {
    set shape [fit_bandpass_gain [dict get $parameters f0] [dict get $parameters q] $frequency]
    set center [expr {11.0 - [dict get $parameters gain_db] - 20.0 * log10($shape)}]
    set pins [list [expr {$center - 30.0}]]
    for {set step -10} {$step <= 20} {incr step} {
        lappend pins [expr {$center + $step}]
    }
    return $pins
}

proc sweeps_corner {run out count} {
    set parameters [sweeps_card $run]
    set vdd [sweeps_vdd $run]
    set corner [file tail $run]
    set work [file join $out model_$corner]
    set osdi [model_compile $work]
    set frequencies [lmap step {0 1 2 3 4 5 6 7 8 9 10} {expr {40e9 + $step * 1e9}}]
    set folders [lmap frequency $frequencies {
        set pins [sweeps_pins $parameters $frequency]
        ngspice_write [file join $work [format f%02d [expr {round($frequency / 1e9)}]]] \
            [model_sweep_deck $osdi $parameters $vdd $pins $frequency]
    }]
    set statuses [ngspice_simulate $folders $count]

    set rows {}
    set lines {}
    set cpu 0.0
    foreach frequency $frequencies folder $folders {
        ngspice_log $folder [dict get $statuses $folder]
        set cpu [expr {$cpu + [ngspice_cpu $folder]}]
        set pins [sweeps_pins $parameters $frequency]
        set records [lmap index [lsearch -all $pins *] {
            model_record [file join $folder model_$index.raw] $frequency
        }]
        set figures [dict create]
        foreach line [large_figures [dict get [lindex $records 0] gain_db] [lrange $records 1 end]] {
            if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
                dict set figures $name $value
            }
        }
        if {![dict exists $figures op1db_dbm] || [dict get $figures op1db_lower_bound] != 0} {
            error [format "%g GHz: the model does not reach 1 dB compression on its sweep" [expr {$frequency / 1e9}]]
        }
        set sweep [lrange $records 1 end]
        set row [list [expr {$frequency / 1e9}] [dict get $figures gain_ss_db] [dict get $figures op1db_dbm] \
            [tcl::mathfunc::max {*}[lmap record $sweep {dict get $record pout_dbm}]] \
            [tcl::mathfunc::max {*}[lmap record $sweep {dict get $record pae_pct}]]]
        lappend rows $row
        lappend lines [format "%s %4.0f GHz: gain %6.2f dB, OP1dB %6.2f dBm, Psat %6.2f dBm, peak PAE %5.2f%%" $corner {*}$row]
        if {abs($frequency - 45e9) < 1.0} {
            set curve $records
        }
    }

    set channel [open [file join $out model_sweep_$corner.csv] w]
    puts $channel freq_ghz,gain_db,op1db_dbm,psat_dbm,pae_peak_pct
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.4f $value}] ,]
    }
    close $channel
    set channel [open [file join $out model_curve_$corner.csv] w]
    puts $channel pin_dbm,pout_dbm,gain_db,pae_pct
    foreach record $curve {
        puts $channel [join [lmap key {pin_dbm pout_dbm gain_db pae_pct} {format %.4f [dict get $record $key]}] ,]
    }
    close $channel
    lappend lines [format "%s: cpu of the model sweep %.1f s in %d ngspice runs" $corner $cpu [llength $folders]]
    return $lines
}

if {[report_is_main]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh bench/model_sweeps.tcl RUN OUT"
        exit 1
    }
    set count [expr {[info exists env(LARGE_RUNS)] ? $env(LARGE_RUNS) : 8}]
    lassign $argv run out
    file mkdir $out
    report_run model_sweeps {sweeps_corner [file normalize $run] [file normalize $out] $count}
}
