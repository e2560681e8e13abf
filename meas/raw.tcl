proc raw_number {text} {
    regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text
}

proc raw_read {path} {
    set label [file tail $path]
    if {![file isfile $path]} {
        error "$label: no such raw file in [file dirname $path]"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # header
    set start [string first "\nValues:" $text]
    if {$start < 0} {
        if {[string first "\nBinary:" $text] >= 0} {
            error "$label: binary raw file, the deck must set filetype=ascii"
        }
        error "$label: no Values: line, not an ngspice ASCII raw file"
    }
    set lines [split [string range $text 0 $start-1] \n]
    if {![string match "Title:*" [lindex $lines 0]]} {
        error "$label: first line is not a Title: line"
    }
    set header [dict create]
    set names {}
    set listing 0
    set number 0
    foreach line $lines {
        if {$listing && [regexp {^\s+([0-9]+)\s+(\S+)\s+(\S+)((?:\s+\S+=\S+)*)\s*$} $line -> index name type extra]} {
            if {$index != $number} {
                error "$label: variable $name is listed as $index, expected $number"
            }
            if {[string match *dims=* $extra]} {
                error "$label: multi-dimensional vector $name is not supported"
            }
            lappend names $name
            incr number
            continue
        }
        if {![regexp {^([A-Za-z][A-Za-z. ]*):\s*(.*?)\s*$} $line -> key value]} {
            error "$label: unreadable header line '$line'"
        }
        set listing [expr {$key eq "Variables"}]
        if {$key eq "Dimensions"} {
            error "$label: multi-dimensional plot is not supported"
        }
        dict set header $key $value
    }
    foreach key {Plotname Flags {No. Variables} {No. Points} Variables} {
        if {![dict exists $header $key]} {
            error "$label: header has no '$key:' line"
        }
    }
    set count [dict get $header {No. Variables}]
    set points [dict get $header {No. Points}]
    if {![string is digit -strict $count] || ![string is digit -strict $points]} {
        error "$label: variable count '$count' or point count '$points' is not a whole number"
    }
    if {[llength $names] != $count} {
        error "$label: header announces $count variables but lists [llength $names]"
    }
    if {$points == 0} {
        error "$label: plot holds no points"
    }
    set flags [dict get $header Flags]
    if {[regexp {^(real|complex)(\s+padded)?$} $flags -> kind] == 0} {
        error "$label: unexpected flags '$flags'"
    }
    if {[llength [lsort -unique [string tolower $names]]] != $count} {
        error "$label: a vector name is listed twice"
    }

    # values
    set tokens [regexp -all -inline {\S+} [string range $text $start+8 end]]
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        if {$position + $count + 1 > [llength $tokens]} {
            error "$label: truncated at point $point of $points"
        }
        set tag [lindex $tokens $position]
        incr position
        if {$tag ne $point} {
            error "$label: point $point is tagged '$tag'"
        }
        for {set index 0} {$index < $count} {incr index} {
            set field [lindex $tokens $position]
            incr position
            if {$kind eq "real"} {
                if {![raw_number $field]} {
                    error "$label: point $point of [lindex $names $index] is not a number: '$field'"
                }
                lappend column($index) $field
            } else {
                set parts [split $field ,]
                if {[llength $parts] != 2 || ![raw_number [lindex $parts 0]] || ![raw_number [lindex $parts 1]]} {
                    error "$label: point $point of [lindex $names $index] is not a complex number: '$field'"
                }
                lappend column($index) $parts
            }
        }
    }
    if {$position < [llength $tokens]} {
        error "$label: text after the last of $points points (one plot a file is supported)"
    }

    set vectors [dict create]
    for {set index 0} {$index < $count} {incr index} {
        dict set vectors [lindex $names $index] $column($index)
    }
    dict create path $path title [string range [lindex $lines 0] 7 end] \
        plotname [dict get $header Plotname] kind $kind names $names \
        points $points vectors $vectors
}

# ngspice writes a let vector of voltage or current type as v(name) or
# i(name), so those spellings are accepted for the bare name.
proc raw_vector {plot name} {
    set vectors [dict get $plot vectors]
    if {[dict exists $vectors $name]} {
        return [dict get $vectors $name]
    }
    set found {}
    foreach candidate [dict keys $vectors] {
        foreach spelling [list $name v($name) i($name)] {
            if {[string equal -nocase $candidate $spelling]} {
                lappend found $candidate
            }
        }
    }
    set label [file tail [dict get $plot path]]
    if {[llength $found] > 1} {
        error "$label: vector $name is ambiguous ([join $found {, }])"
    }
    if {[llength $found] == 0} {
        error "$label: no vector $name (it holds [join [dict get $plot names] {, }])"
    }
    dict get $vectors [lindex $found 0]
}

proc raw_expect {plot kind} {
    if {[dict get $plot kind] ne $kind} {
        error "[file tail [dict get $plot path]]: [dict get $plot plotname] is a [dict get $plot kind] plot, expected $kind"
    }
}

# real part of a complex vector
proc raw_real {plot name} {
    set values {}
    foreach value [raw_vector $plot $name] {
        lappend values [lindex $value 0]
    }
    return $values
}

proc raw_write {path title plotname names columns {kind real}} {
    set channel [open $path w]
    puts $channel "Title: $title"
    puts $channel "Date: none"
    puts $channel "Plotname: $plotname"
    puts $channel "Flags: $kind"
    puts $channel "No. Variables: [llength $names]"
    set points [llength [lindex $columns 0]]
    puts $channel "No. Points: $points"
    puts $channel "Variables:"
    set index 0
    foreach name $names {
        set type voltage
        if {$name in {time frequency}} {
            set type $name
        }
        puts $channel "\t$index\t$name\t$type"
        incr index
    }
    puts $channel "Values:"
    for {set point 0} {$point < $points} {incr point} {
        set lead " $point"
        foreach column $columns {
            set value [lindex $column $point]
            if {$kind eq "real"} {
                puts $channel [format "%s\t%.15e" $lead $value]
            } else {
                puts $channel [format "%s\t%.15e,%.15e" $lead {*}$value]
            }
            set lead ""
        }
        puts $channel ""
    }
    close $channel
}
