proc report_folder {arguments} {
    if {[llength $arguments] > 1} {
        error "expected at most one argument, the run folder"
    }
    if {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        error "no run folder, give it as the argument or in SIGNOFF_DIR"
    }
    if {![file isdirectory $folder]} {
        error "run folder $folder does not exist"
    }
    return $folder
}

proc report_line {name value {digits 4}} {
    if {[catch {expr {abs(double($value)) < 1e300}} finite] || !$finite} {
        error "$name is not a finite number ($value)"
    }
    format "%s = %.*f" $name $digits $value
}

# Figures are printed only once every one of them is known, so that a
# refused run leaves no partial set behind.
proc report_run {label command} {
    if {[catch {uplevel #0 $command} lines]} {
        puts stderr "$label: [string map {\n { }} $lines]"
        exit 1
    }
    puts [join $lines \n]
    exit 0
}

proc report_is_main {} {
    expr {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]}
}
