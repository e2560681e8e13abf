set here [file dirname [info script]]
source [file join $here raw.tcl]
source [file join $here complex.tcl]
source [file join $here report.tcl]

# impedances as a list of {re im}, port 1 first
proc ports_figures {impedances} {
    if {[llength $impedances] != 4} {
        error "expected four port impedances, got [llength $impedances]"
    }
    set lines {}
    set sum 0.0
    set port 1
    foreach impedance $impedances {
        lassign $impedance real imaginary
        if {$real <= 0} {
            error [format "port %d real part %.4g ohm is not positive" $port $real]
        }
        lappend lines [report_line z${port}_re $real 3] [report_line z${port}_im $imaginary 3]
        set sum [expr {$sum + $real}]
        incr port
    }

    # worst distance from the mean
    set mean [expr {$sum / 4.0}]
    set spread 0.0
    foreach impedance $impedances {
        set spread [expr {max($spread, abs([lindex $impedance 0] - $mean))}]
    }
    lappend lines [report_line re_mean $mean 3] [report_line re_spread_pct [expr {100.0 * $spread / $mean}] 3]
}

proc ports_folder {folder} {
    set plot [raw_read [file join $folder ports.raw]]
    raw_expect $plot complex
    set point -1
    set index 0
    foreach frequency [raw_real $plot frequency] {
        if {abs($frequency - 45e9) <= 45e9 * 1e-6} {
            set point $index
        }
        incr index
    }
    if {$point < 0} {
        error "ports.raw holds no point at 45 GHz (to 1 ppm)"
    }
    set impedances {}
    foreach port {1 2 3 4} {
        set voltage [lindex [raw_vector $plot vd$port] $point]
        set current [lindex [raw_vector $plot id$port] $point]
        if {[complex_magnitude $current] == 0.0} {
            error "port $port carries no current"
        }
        lappend impedances [complex_divide $voltage $current]
    }
    ports_figures $impedances
}

if {[report_is_main]} {
    report_run ports {ports_folder [report_folder $argv]}
}
