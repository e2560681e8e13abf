set large_here [file dirname [file normalize [info script]]]
source [file join [file dirname $large_here] meas large.tcl]

# line-buffered, so that warnings and results keep their order in the log
set large_ngspice {stdbuf -oL ngspice -b}

# The reference drive sits 20 dB under the input that this corner's small-signal gain puts at
# 11 dBm, not at a fixed -20 dBm, because at fast_cold the gain of 35 dB puts -20 dBm above the
# 11 dBm point. Each drive runs 16 ns so that self-heating settles, and its last 7 ns are kept.
# The five drives from 1 dB under the grid centre up dissipate the most and run 20 ns, because
# at 16 ns the top one still moved 0.065 dB between windows 5 ns apart at slow_hot, and the two
# at and under the centre 0.056 dB at fast_hot.
proc large_grid {gain_db} {
    set center [expr {11.0 - $gain_db}]
    lmap index {0 1 2 3 4 5 6 7} {
        set pin [expr {$index == 0 ? $center - 20.0 : $center + $index - 4.0}]
        set stop [expr {$index > 2 ? 20e-9 : 16e-9}]
        dict create index $index pin_dbm $pin stop $stop start [expr {$stop - 7e-9}] \
            amplitude [expr {sqrt(200.0 * 10.0 ** (($pin - 30.0) / 10.0))}]
    }
}

proc large_deck {title header netlist body} {
    join [list "* $title" ".include $header" ".include $netlist" ".include $::large_here/fixture.sp" \
        ".include $::large_here/drive.sp" "ven enable 0 {vdd}" "" .control "set num_threads=1" {*}$body .endc .end ""] \n
}

proc large_gain_deck {header netlist} {
    large_deck "small-signal gain that sets the large-signal grid" $header $netlist {
        {ac lin 1 45e9 45e9}
        {let gain_ac_db = db(2*mag(v(outp)-v(outn))/mag(v(sp)-v(sn)))}
        {print gain_ac_db}
    }
}

proc large_drive_deck {header netlist drive} {
    dict with drive {}
    large_deck [format "large-signal drive %d at %.4f dBm available" $index $pin_dbm] $header $netlist [list \
        {save v(sp) v(sn) v(outp) v(outn) v(vcc) vcc#branch} \
        [format {alter @vsp[sin] = [ 0 %.9e 45e9 0 0 0 ]} $amplitude] \
        [format {alter @vsn[sin] = [ 0 %.9e 45e9 0 0 180 ]} $amplitude] \
        [format {tran 0.25p %gn %gn 0.5p} [expr {$stop * 1e9}] [expr {$start * 1e9}]] \
        linearize {let vin = v(sp) - v(sn)} {let vout = v(outp) - v(outn)} {let icc = -i(vcc)} \
        {set filetype=ascii} "write large_$index.raw vin vout icc vcc"]
}

proc large_write {folder deck} {
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $deck
    close $channel
    return $folder
}

# runs every folder's run.sp, at most count at once, and returns each folder's exit status
proc large_simulate {folders count} {
    set queue $folders
    set ::large_status [dict create]
    set running 0
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $count} {
            set queue [lassign $queue folder]
            set here [pwd]
            cd $folder
            set pipe [open |[list {*}$::large_ngspice run.sp 2>@1] r]
            cd $here
            set log [open [file join $folder run.log] w]
            fcopy $pipe $log -command [list large_finished $folder $pipe $log]
            incr running
        }
        vwait ::large_status
        set running [expr {[llength $folders] - [llength $queue] - [dict size $::large_status]}]
    }
    return $::large_status
}

proc large_finished {folder pipe log args} {
    close $log
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code end] : $message}]
    }
    dict set ::large_status $folder $status
}

# An aborted analysis leaves ngspice's exit status at 0, so its log is read too.
proc large_log {folder status} {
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

proc large_gain {text} {
    set found [regexp -all -line -inline {^gain_ac_db = (\S+)$} $text]
    if {[llength $found] != 2 || ![raw_number [lindex $found 1]]} {
        error "gain: expected one line gain_ac_db = number in the log"
    }
    lindex $found 1
}

proc large_drive_record {folder drive status} {
    large_log $folder $status
    set plot [raw_read [file join $folder large_[dict get $drive index].raw]]
    set stop [lindex [raw_vector $plot time] end]
    if {abs($stop - [dict get $drive stop]) > 1e-13} {
        error [format "%s: record ends at %.4f ns, not at %.4f ns" [file tail $folder] \
            [expr {$stop * 1e9}] [expr {[dict get $drive stop] * 1e9}]]
    }
    large_record $plot
}

proc large_bench {folder header netlist count} {
    if {![string is integer -strict $count] || $count < 1 || $count > 8} {
        error "the number of parallel runs must be 1 to 8, not '$count'"
    }

    # grid from the small-signal gain
    set gain [large_write [file join $folder gain] [large_gain_deck $header $netlist]]
    set status [dict get [large_simulate [list $gain] 1] $gain]
    set gain_db [large_gain [large_log $gain $status]]
    set grid [large_grid $gain_db]

    # drives
    set folders [lmap drive $grid {
        large_write [file join $folder large_[dict get $drive index]] [large_drive_deck $header $netlist $drive]
    }]
    # highest drives first, because they take longest
    set statuses [large_simulate [lreverse $folders] $count]

    set failures {}
    set records {}
    foreach drive $grid run $folders {
        if {[catch {large_drive_record $run $drive [dict get $statuses $run]} record]} {
            lappend failures $record
        } else {
            lappend records $record
        }
    }
    if {[llength $failures]} {
        error [join $failures "; "]
    }
    concat [list [report_line gain_ac_db $gain_db]] [large_figures [lindex $records 0] [lrange $records 1 end]]
}

if {[report_is_main]} {
    set count [expr {[info exists env(LARGE_RUNS)] ? $env(LARGE_RUNS) : 8}]
    report_run large {large_bench $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $count}
}
