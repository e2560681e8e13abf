set ngspice_here [file dirname [file normalize [info script]]]
source [file join [file dirname $ngspice_here] meas raw.tcl]

# line-buffered, so that warnings and results keep their order in the log; time prints the
# run's CPU as the last line
set ngspice_command {/usr/bin/time -f "cpu %U %S" stdbuf -oL ngspice -b}

proc ngspice_deck {title header netlist body {lines {}}} {
    join [list "* $title" ".include $header" ".include $netlist" ".include $::ngspice_here/fixture.sp" \
        ".include $::ngspice_here/drive.sp" "ven enable 0 {vdd}" {*}$lines "" .control "set num_threads=1" \
        {*}$body .endc .end ""] \n
}

proc ngspice_write {folder deck} {
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $deck
    close $channel
    return $folder
}

# runs every folder's run.sp, at most count at once, and returns each folder's exit status
proc ngspice_simulate {folders count} {
    set queue $folders
    set ::ngspice_status [dict create]
    set running 0
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $count} {
            set queue [lassign $queue folder]
            set here [pwd]
            cd $folder
            set pipe [open |[list {*}$::ngspice_command run.sp 2>@1] r]
            cd $here
            set log [open [file join $folder run.log] w]
            fcopy $pipe $log -command [list ngspice_finished $folder $pipe $log]
            incr running
        }
        vwait ::ngspice_status
        set running [expr {[llength $folders] - [llength $queue] - [dict size $::ngspice_status]}]
    }
    return $::ngspice_status
}

proc ngspice_finished {folder pipe log args} {
    close $log
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code end] : $message}]
    }
    dict set ::ngspice_status $folder $status
}

# An aborted analysis leaves ngspice's exit status at 0, so its log is read too.
proc ngspice_log {folder status} {
    set label [file tail $folder]
    if {$status ne "0"} {
        error "$label: ngspice exited with status $status"
    }
    set channel [open [file join $folder run.log]]
    set text [read $channel]
    close $channel
    if {[regexp -line -nocase {^\s*(error|fatal).*$|^.*simulation\(s\) aborted.*$|^.*transient op started.*$} $text line]} {
        error "$label: [string trim $line]"
    }
    return $text
}

# CPU seconds of a finished run, from the last line that time writes
proc ngspice_cpu {folder} {
    set channel [open [file join $folder run.log]]
    set text [read $channel]
    close $channel
    if {![regexp -line {^cpu ([0-9.]+) ([0-9.]+)$} $text -> user system]} {
        error "[file tail $folder]: no CPU time in its log"
    }
    expr {$user + $system}
}

proc ngspice_run {folder deck} {
    ngspice_write $folder $deck
    ngspice_log $folder [dict get [ngspice_simulate [list $folder] 1] $folder]
}
