# The behavioural model: its fit to the transistors' drives at one corner, which bench large
# calls on its own records, its runs in ngspice, and the wake-up bench model_wakeup.
set model_here [file dirname [file normalize [info script]]]
set model_root [file dirname $model_here]
source [file join $model_here ngspice.tcl]
source [file join $model_root meas large.tcl]
source [file join $model_root meas wakeup.tcl]
source [file join $model_root model fit.tcl]

# pin where the transistors' output rises through 11 dBm, between neighbouring drives,
# with the output in dB taken as linear in the input in dB between them
proc model_pin_11 {records} {
    set records [lsort -real -index 1 [lmap record $records {list $record [dict get $record pin_dbm]}]]
    set records [lmap entry $records {lindex $entry 0}]
    for {set index 1} {$index < [llength $records]} {incr index} {
        set low [lindex $records $index-1]
        set high [lindex $records $index]
        set pl [dict get $low pout_dbm]
        set ph [dict get $high pout_dbm]
        if {$pl < 11.0 && $ph >= 11.0} {
            set fraction [expr {(11.0 - $pl) / ($ph - $pl)}]
            return [dict create pin [large_between $low $high pin_dbm $fraction] \
                pae [large_between $low $high pae_pct $fraction]]
        }
    }
    set powers [lmap record $records {format %.2f [dict get $record pout_dbm]}]
    error "the transistors' output ([join $powers {, }] dBm) does not rise through 11 dBm between two drives"
}

# model

proc model_compile {folder} {
    file mkdir $folder
    set osdi [file join $folder slokara_pa.osdi]
    if {[catch {exec openvaf -o $osdi [file join $::model_root model slokara_pa.va] 2>@1} message]} {
        error "openvaf: [string trim $message]"
    }
    if {![file isfile $osdi]} {
        error "openvaf wrote no $osdi"
    }
    return $osdi
}

proc model_card {parameters} {
    set words {}
    foreach name {gain_db f0 q kexp vsat p iq kcc kout ecc ipd tau} {
        if {[dict exists $parameters $name]} {
            lappend words [format "%s=%.9g" $name [dict get $parameters $name]]
        }
    }
    return ".model slokara slokara_pa [join $words { }]"
}

# the model in the bench's fixture: 100 ohm differential source and load, host reference
proc model_fixture {osdi parameters vdd enable} {
    list "* Slokara behavioural model" [model_card $parameters] \
        "vcc vcc 0 $vdd" "ven en 0 $enable" "ihost 0 iref 100u" \
        "vsp sp 0 dc 0 sin(0 0 45e9 0 0 0)" "vsn sn 0 dc 0 sin(0 0 45e9 0 0 180)" \
        "rsp sp inp 50" "rsn sn inn 50" "rlp outp 0 50" "rln outn 0 50" \
        "ndut inp inn outp outn en iref vcc 0 slokara" \
        "" .control "pre_osdi $osdi" "set num_threads=1"
}

# One ngspice run drives the model at each power in turn and writes a record each, in the
# same form as the transistors' drives. The model settles within a few periods (its band-pass
# has a time constant of q/(pi f0), near 10 ps), so each drive runs 1.5 ns and its last 1 ns is
# measured. The step is 0.1 ps, because linear interpolation of a 0.5 ps grid loses 0.25% of
# the 45 GHz amplitude.
proc model_sweep_deck {osdi parameters vdd pins {frequency 45e9}} {
    set lines [model_fixture $osdi $parameters $vdd $vdd]
    lappend lines {set filetype=ascii}
    set index 0
    foreach pin $pins {
        set amplitude [expr {sqrt(200.0 * 10.0 ** (($pin - 30.0) / 10.0))}]
        lappend lines [format {alter @vsp[sin] = [ 0 %.9e %.9e 0 0 0 ]} $amplitude $frequency] \
            [format {alter @vsn[sin] = [ 0 %.9e %.9e 0 0 180 ]} $amplitude $frequency] \
            {tran 0.1p 1.5n 0.5n 0.1p} linearize {let vin = v(sp) - v(sn)} \
            {let vout = v(outp) - v(outn)} {let icc = -i(vcc)} {let vcc = v(vcc)} \
            "write model_$index.raw vin vout icc vcc"
        incr index
    }
    join [concat $lines [list .endc .end ""]] \n
}

# powers of a model record, over its last 1 ns, which holds whole periods at any whole GHz
proc model_record {path {frequency 45e9}} {
    set plot [raw_read $path]
    raw_expect $plot real
    set times [raw_vector $plot time]
    foreach name {vin vout icc vcc} {
        dict set vectors $name [raw_vector $plot $name]
    }
    set window [large_window $times [uniform_step $times] $vectors [lindex $times end] $frequency]
    if {[dict get $window vin] <= 0 || [dict get $window vout] <= 0} {
        error "[file tail $path]: no tone on vin or vout"
    }
    if {[dict get $window icc] <= 0 || [dict get $window vcc] <= 0} {
        error "[file tail $path]: supply current or voltage is not positive"
    }
    large_powers [file tail $path] $window
}

proc model_run {folder deck} {
    ngspice_write $folder $deck
    set status [dict get [ngspice_simulate [list $folder] 1] $folder]
    if {[catch {ngspice_log $folder $status} text]} {
        set channel [open [file join $folder run.log]]
        set lines [regexp -all -line -inline -nocase {^.*error.*$} [read $channel]]
        close $channel
        error "$text[expr {[llength $lines] ? ": [join [lrange $lines 0 2] {; }]" : ""}]"
    }
    return $text
}

# The fit and the model runs, from the transistors' small-signal sweep and drive records. Every
# figure is printed with the prefix model_.
proc model_fit {folder ac_record records vdd} {
    fit_positive vdd $vdd
    set gain45 [dict get $ac_record gain45]
    set eleven [model_pin_11 $records]

    # band shape from the sweep, gain at 45 GHz from the sweep, AM-AM and then supply from the
    # drives (the quiescent current from the operating point is the supply at no drive)
    set band [fit_bandpass_anchored [dict get $ac_record points] 45e9 $gain45]
    set f0 [dict get $band f0]
    set q [dict get $band q]
    set g [dict get $band peak]
    set errors [lmap point [dict get $ac_record points] {
        lassign $point f gain
        expr {abs(20.0 * log10($g * [fit_bandpass_gain $f0 $q $f] / $gain))}
    }]
    set band_error [tcl::mathfunc::max {*}$errors]
    set amam_points {}
    set supply_points [list [list 0.0 [dict get $ac_record icc_q]]]
    foreach record $records {
        set input [expr {sqrt(200.0 * 1e-3 * 10.0 ** ([dict get $record pin_dbm] / 10.0))}]
        set output [expr {sqrt(200.0 * 1e-3 * 10.0 ** ([dict get $record pout_dbm] / 10.0))}]
        set x [expr {$gain45 * $input}]
        lappend amam_points [list $x $output]
        lappend supply_points [list $x [dict get $record icc_a]]
    }
    set amam [fit_amam_points $amam_points]
    set supply [fit_supply $supply_points $amam]
    set parameters [dict merge [dict create gain_db [expr {20.0 * log10($g)}] f0 $f0 q $q] \
        [dict filter $amam key kexp vsat p] [dict filter $supply key iq kcc kout ecc]]

    # model in ngspice: at the transistors' 11 dBm drive, far under it for the small-signal
    # reference, and in 1 dB steps from 10 dB under to 15 dB over it for saturation and PAE
    set pin11 [dict get $eleven pin]
    set pins [list $pin11 [expr {$pin11 - 30.0}]]
    for {set step -10} {$step <= 15} {incr step} {
        lappend pins [expr {$pin11 + $step}]
    }
    set osdi [model_compile [file join $folder model]]
    model_run [file join $folder model] [model_sweep_deck $osdi $parameters $vdd $pins]
    set model_records [lmap index [lsearch -all $pins *] {
        model_record [file join $folder model model_$index.raw]
    }]
    set at11 [lindex $model_records 0]
    set sweep [lrange $model_records 2 end]
    set psat [tcl::mathfunc::max {*}[lmap record $sweep {dict get $record pout_dbm}]]
    set pae_peak [tcl::mathfunc::max {*}[lmap record $sweep {dict get $record pae_pct}]]
    set error_db [expr {[dict get $at11 pout_dbm] - 11.0}]

    set lines [list \
        [report_line model_pout_error_db [expr {abs($error_db)}]] \
        [report_line model_psat_dbm $psat] \
        [report_line model_pae_peak_pct $pae_peak] \
        [report_line model_pout_11_dbm [dict get $at11 pout_dbm]] \
        [report_line model_pae_11_pct [dict get $at11 pae_pct]]]
    foreach line [large_figures [dict get [lindex $model_records 1] gain_db] $sweep] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            lappend lines "model_sweep_$name = $value"
        } else {
            lappend lines "model sweep: $line"
        }
    }
    lappend lines \
        [report_line model_gain_db [dict get $parameters gain_db]] \
        [report_line model_f0_ghz [expr {$f0 / 1e9}]] \
        [report_line model_q $q] \
        [report_line model_band_error_db $band_error] \
        [report_line model_kexp [dict get $amam kexp] 6] \
        [report_line model_vsat_v [dict get $amam vsat]] \
        [report_line model_p [dict get $amam p]] \
        [report_line model_amam_rms_db [dict get $amam rms_db]] \
        [report_line model_iq_ma [expr {1e3 * [dict get $supply iq]}]] \
        [report_line model_kcc_ma_per_v [expr {1e3 * [dict get $supply kcc]}]] \
        [report_line model_kout_ma_per_v [expr {1e3 * [dict get $supply kout]}]] \
        [report_line model_ecc_v [dict get $supply ecc]] \
        [report_line model_supply_rms_pct [dict get $supply rms_pct]] \
        "model card: [model_card $parameters]"
    return $lines
}

# bench model_wakeup

proc model_wakeup_deck {header netlist} {
    join [list "* wake-up of the transistors for the model fit" ".include $header" ".include $netlist" \
        ".include $::ngspice_here/fixture.sp" ".include $::ngspice_here/drive.sp" \
        "ven enable 0 pwl(0 0 20n 0 20.1n {vdd})" "" .control "set num_threads=1" \
        "save v(en) v(vcc) vcc#branch l.xdut.xcombiner.lfeed1#branch l.xdut.xcombiner.lfeed2#branch l.xdut.xcombiner.lfeed3#branch l.xdut.xcombiner.lfeed4#branch" \
        "tran 50p 400n 0 0.5n" \
        "let ic1 = i(l.xdut.xcombiner.lfeed1)" "let ic2 = i(l.xdut.xcombiner.lfeed2)" \
        "let ic3 = i(l.xdut.xcombiner.lfeed3)" "let ic4 = i(l.xdut.xcombiner.lfeed4)" \
        "let icc = -i(vcc)" "set filetype=ascii" "write wakeup.raw en vcc icc ic1 ic2 ic3 ic4" \
        .endc .end ""] \n
}

proc model_wakeup_model_deck {osdi parameters vdd} {
    set lines [model_fixture $osdi $parameters $vdd "pwl(0 0 20n 0 20.1n $vdd)"]
    lappend lines {tran 50p 400n 0 0.5n} {let icc = -i(vcc)} {let en = v(en)} {let vcc = v(vcc)} \
        {set filetype=ascii} {write model_wakeup.raw en vcc icc} .endc .end ""
    join $lines \n
}

# mean of values over the samples whose time lies in [start, stop]
proc model_mean {times values start stop} {
    set sum 0.0
    set count 0
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0} {
        error [format "no samples from %.1f to %.1f ns" [expr {$start * 1e9}] [expr {$stop * 1e9}]]
    }
    expr {$sum / $count}
}

proc model_wakeup_bench {folder header netlist vdd} {
    fit_positive vdd $vdd
    set run [file join $folder wakeup]
    model_run $run [model_wakeup_deck $header $netlist]
    set plot [raw_read [file join $run wakeup.raw]]
    raw_expect $plot real
    set times [raw_vector $plot time]
    set transistors [wakeup_figures $times [raw_vector $plot en] [raw_vector $plot vcc] \
        [lmap cell {1 2 3 4} {raw_vector $plot ic$cell}]]
    if {![regexp -line {^twake_ns = (\S+)$} [join $transistors \n] -> twake_ns]} {
        error "no wake-up time of the transistors"
    }
    # power-down current before the edge, once the start-up of the record has passed; its
    # magnitude, as bench powerdown takes it, because leakage can flow out of vcc
    set ipd [expr {abs([model_mean $times [raw_vector $plot icc] 10e-9 19e-9])}]
    set tau [fit_tau [expr {$twake_ns * 1e-9}]]

    set osdi [model_compile [file join $folder model]]
    set parameters [dict create tau $tau ipd $ipd]
    model_run [file join $folder model] [model_wakeup_model_deck $osdi $parameters $vdd]
    set plot [raw_read [file join $folder model model_wakeup.raw]]
    raw_expect $plot real
    set model [wakeup_figures [raw_vector $plot time] [raw_vector $plot en] [raw_vector $plot vcc] \
        [list [raw_vector $plot icc]]]
    if {![regexp -line {^twake_ns = (\S+)$} [join $model \n] -> model_twake_ns]} {
        error "no wake-up time of the model"
    }
    list [report_line model_twake_ns $model_twake_ns 3] [report_line twake_ns $twake_ns 3] \
        [report_line tau_ns [expr {$tau * 1e9}] 4] [report_line ipd_na [expr {$ipd * 1e9}] 3] \
        "model card: [model_card $parameters]"
}

if {[report_is_main]} {
    report_run model_wakeup {model_wakeup_bench $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) \
        $env(SIGNOFF_NETLIST) $env(SIGNOFF_VDD)}
}
