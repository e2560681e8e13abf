set here [file dirname [info script]]
source [file join $here raw.tcl]
source [file join $here complex.tcl]
source [file join $here report.tcl]

# S as a list of rows, ports 1 and 2 the input pair, 3 and 4 the output pair
proc mixed_mode {matrix} {
    set pairs {{0 1} {2 3}}
    set differential {}
    set common {}
    foreach row $pairs {
        lassign $row positive negative
        set differential_row {}
        set common_row {}
        foreach column $pairs {
            lassign $column plus minus
            set pp [lindex $matrix $positive $plus]
            set pm [lindex $matrix $positive $minus]
            set mp [lindex $matrix $negative $plus]
            set mm [lindex $matrix $negative $minus]
            lappend differential_row [complex_scale [complex_add [complex_subtract [complex_subtract $pp $pm] $mp] $mm] 0.5]
            lappend common_row [complex_scale [complex_add [complex_add [complex_add $pp $pm] $mp] $mm] 0.5]
        }
        lappend differential $differential_row
        lappend common $common_row
    }
    dict create differential $differential common $common
}

# Edwards-Sinsky mu, returns Inf for a unilateral two-port with S22 = 0
proc stability_mu {matrix} {
    lassign [lindex $matrix 0] s11 s12
    lassign [lindex $matrix 1] s21 s22
    set delta [complex_subtract [complex_multiply $s11 $s22] [complex_multiply $s12 $s21]]
    set numerator [expr {1.0 - [complex_magnitude $s11] ** 2}]
    set denominator [expr {[complex_magnitude [complex_subtract $s22 [complex_multiply $delta [complex_conjugate $s11]]]] \
        + [complex_magnitude [complex_multiply $s12 $s21]]}]
    if {$denominator == 0.0} {
        return Inf
    }
    expr {$numerator / $denominator}
}

proc decibels {value} {
    set magnitude [complex_magnitude $value]
    if {$magnitude <= 0} {
        error "zero magnitude has no decibel value"
    }
    expr {20.0 * log10($magnitude)}
}

proc sparam_figures {frequencies matrices} {
    set lowest [tcl::mathfunc::min {*}$frequencies]
    set highest [tcl::mathfunc::max {*}$frequencies]
    if {$lowest > 1e9 * (1 + 1e-6) || $highest < 100e9 * (1 - 1e-6)} {
        error [format "sweep covers %.6g to %.6g GHz, it must span 1 to 100 GHz" [expr {$lowest / 1e9}] [expr {$highest / 1e9}]]
    }
    set centre -1
    set index 0
    foreach frequency $frequencies {
        if {abs($frequency - 45e9) <= 45e9 * 1e-6} {
            set centre $index
        }
        incr index
    }
    if {$centre < 0} {
        error "sweep holds no point at 45 GHz (to 1 ppm)"
    }

    # stability over the sweep
    set worst Inf
    set worst_cm Inf
    foreach frequency $frequencies matrix $matrices {
        set modes [mixed_mode $matrix]
        set mu [stability_mu [dict get $modes differential]]
        if {$mu < $worst} {
            set worst $mu
            set where $frequency
        }
        set mu [stability_mu [dict get $modes common]]
        if {$mu < $worst_cm} {
            set worst_cm $mu
        }
    }
    if {![info exists where]} {
        error "differential mu is unbounded at every point"
    }

    # the output impedance at 45 GHz, differential, from S22 against 100 ohm: the load line
    # retune moves it
    set differential [dict get [mixed_mode [lindex $matrices $centre]] differential]
    set s22 [lindex $differential 1 1]
    set zout [complex_scale [complex_divide [complex_add {1 0} $s22] [complex_subtract {1 0} $s22]] 100.0]
    list \
        [report_line gain_db [decibels [lindex $differential 1 0]]] \
        [report_line s11_db [decibels [lindex $differential 0 0]]] \
        [report_line s22_db [decibels $s22]] \
        [report_line zout_re_ohm [lindex $zout 0] 2] \
        [report_line zout_im_ohm [lindex $zout 1] 2] \
        [report_line mu_min $worst] \
        [report_line mu_min_ghz [expr {$where / 1e9}] 3] \
        [report_line mu_cm_min $worst_cm]
}

# frequencies and one 4 x 4 matrix a frequency from a plot of s_1_1 to s_4_4
proc sparam_matrices {plot} {
    raw_expect $plot complex
    set frequencies [raw_real $plot frequency]
    foreach row {1 2 3 4} {
        foreach column {1 2 3 4} {
            set vector($row,$column) [raw_vector $plot s_${row}_$column]
        }
    }
    set matrices {}
    for {set point 0} {$point < [llength $frequencies]} {incr point} {
        set matrix {}
        foreach row {1 2 3 4} {
            lappend matrix [lmap column {1 2 3 4} {lindex $vector($row,$column) $point}]
        }
        lappend matrices $matrix
    }
    list $frequencies $matrices
}

proc sparam_folder {folder} {
    sparam_figures {*}[sparam_matrices [raw_read [file join $folder sparam.raw]]]
}

if {[report_is_main]} {
    report_run sparam {sparam_folder [report_folder $argv]}
}
