package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] slokara-stress-[pid]]
file mkdir $scratch
source [file join $root meas large.tcl]

# Each net is a level and a carrier of signed amplitude, so the peak of the difference of two
# nets is the difference of their levels plus that of their amplitudes in magnitude. The time
# step is an 80th of a period, so every crest falls on a sample.
set levels {
    xdut.xarray.xcell1.collp {0.60 0.30}
    xdut.xarray.xcell1.basep {0.90 -0.05}
    xdut.xarray.xcell2.collp {0.60 0.20}
    xdut.xarray.xcell2.basep {0.90 -0.02}
    xdut.ge1p {0.02 0.0}
    xdut.o1p {1.50 1.00}
    xdut.xarray.xcell1.cascode {1.35 0.0}
    xdut.xdriver.emitp {0.50 0.10}
    xdut.base_p {0.85 -0.05}
    xdut.drive_p {1.50 0.50}
    xdut.xdriver.cascode {1.30 0.0}
    xdut.ibc {0.86 0.0}
    xdut.xarray.xref1.base1 {0.84 0.0}
}

set groups {
    cell_ce {
        {xdut.xarray.xcell1.xq1p xdut.xarray.xcell1.collp xdut.xarray.xcell1.basep xdut.ge1p}
        {xdut.xarray.xcell2.xq1p xdut.xarray.xcell2.collp xdut.xarray.xcell2.basep xdut.ge1p}
    }
    cell_cascode {{xdut.xarray.xcell1.xq17p xdut.o1p xdut.xarray.xcell1.cascode xdut.xarray.xcell1.collp}}
    driver_ce {{xdut.xdriver.xq1p xdut.xdriver.emitp xdut.base_p 0}}
    driver_cascode {{xdut.xdriver.xq9p xdut.drive_p xdut.xdriver.cascode xdut.xdriver.emitp}}
    reference {{xdut.xarray.xref1.xqref1 xdut.ibc xdut.xarray.xref1.base1 0}}
}

# A record from 0.5 to 2 ns. changes replaces a net's level and amplitude, and spike adds 1 V to
# a net from 0.6 to 0.7 ns, before the settled span.
proc stress_record {name args} {
    set options [dict merge {-changes {} -spike {} -drop {}} $args]
    set nets [dict merge $::levels [dict get $options -changes]]
    set step [expr {1.0 / 45e9 / 80.0}]
    set omega [expr {2.0 * acos(-1.0) * 45e9}]
    set times {}
    for {set k 1800} {$k <= 7200} {incr k} {
        lappend times [expr {$k * $step}]
    }
    set names [list time]
    set columns [list $times]
    dict for {net wave} $nets {
        if {$net in [dict get $options -drop]} {
            continue
        }
        lassign $wave level amplitude
        set bump [expr {$net eq [dict get $options -spike] ? 1.0 : 0.0}]
        lappend names v($net)
        lappend columns [lmap t $times {
            expr {$level + $amplitude * cos($omega * $t) + ($t >= 0.6e-9 && $t < 0.7e-9 ? $bump : 0.0)}
        }]
    }
    set path [file join $::scratch $name]
    raw_write $path synthetic {Transient Analysis (linearized)} $names $columns
    raw_read $path
}

proc near {value expected} {
    expr {abs($value - $expected) < 1e-6 ? "ok" : "$value, expected $expected"}
}

proc peaks {stress group} {
    set worst [dict get $stress $group]
    lassign [dict get $::expected $group] vce vcb vbe
    list [near [dict get $worst vce_v] $vce] [near [dict get $worst vcb_v] $vcb] [near [dict get $worst vbe_v] $vbe]
}

# VCE, VCB and VBE of each group; with collector and emitter swapped the cell cascode would read
# -0.20 V, and with base and collector swapped its VCB would read 0.85 V
set expected {
    cell_ce {0.88 0.05 0.93}
    cell_cascode {1.60 1.15 1.05}
    driver_ce {0.60 -0.20 0.90}
    driver_cascode {1.40 0.70 0.90}
    reference {0.86 0.02 0.84}
}

test stress-nets "each terminal net once, ground left out" -body {
    stress_nets $groups
} -result [lsort [dict keys $levels]]

test stress-peaks "each group's peak VCE, VCB and forward VBE, with a crest before the span left out" -body {
    set stress [stress_peaks [stress_record known.raw -spike xdut.o1p] $groups 1e-9]
    lmap group [dict keys $expected] {peaks $stress $group}
} -result {{ok ok ok} {ok ok ok} {ok ok ok} {ok ok ok} {ok ok ok}}

test stress-span "the spike counts once the span reaches back to it" -body {
    set stress [stress_peaks [stress_record early.raw -spike xdut.o1p] $groups 0.5e-9]
    near [dict get $stress cell_cascode vce_v] 2.60
} -result ok

test stress-devices "the worst device of a group, in either order" -body {
    set plot [stress_record devices.raw]
    set forward [stress_peaks $plot $groups 1e-9]
    dict set groups cell_ce [lreverse [dict get $groups cell_ce]]
    set backward [stress_peaks $plot $groups 1e-9]
    # xq1p of cell 1: VCE 0.88 V, VCB 0.05 V, VBE 0.93 V; cell 2's: 0.78, -0.08 and 0.90 V
    lmap stress [list $forward $backward] {
        list [near [dict get $stress cell_ce vce_v] 0.88] [dict get $stress cell_ce vce_device] \
            [dict get $stress cell_ce vbe_device] [dict get $stress cell_ce devices]
    }
} -result {{ok xdut.xarray.xcell1.xq1p xdut.xarray.xcell1.xq1p 2} {ok xdut.xarray.xcell1.xq1p xdut.xarray.xcell1.xq1p 2}}

test stress-worst-group "the group of the highest VCE, either cascode" -body {
    set cell [stress_peaks [stress_record cell.raw] $groups 1e-9]
    # the driver's cascode at 1.00 + |0.80 - 0.10| = 1.70 V, over the cells' 1.60 V
    set driver [stress_peaks [stress_record driver.raw -changes {xdut.drive_p {1.50 0.80}}] $groups 1e-9]
    lmap stress [list $cell $driver] {
        lassign [stress_worst $stress] group vce
        list $group [format %.3f $vce]
    }
} -result {{cell_cascode 1.600} {driver_cascode 1.700}}

test stress-missing "a net missing from the record or a group with no device fails" -body {
    set plot [stress_record missing.raw -drop xdut.xdriver.cascode]
    set full [stress_record full.raw]
    list [catch {stress_peaks $plot $groups 1e-9} message] $message \
        [catch {stress_peaks $full [dict replace $groups reference {}] 1e-9} message] $message \
        [catch {stress_peaks $full [dict remove $groups driver_ce] 1e-9} message] $message
} -result {1 {missing.raw: no vector v(xdut.xdriver.cascode) for the device stress} 1 {full.raw: no device in the reference group} 1 {full.raw: no device in the driver common-emitter group}}

test stress-garbled "a short vector, a value that is no number or a span outside the record fails" -body {
    set plot [stress_record garbled.raw]
    set short $plot
    dict set short vectors v(xdut.ibc) [lrange [dict get $plot vectors v(xdut.ibc)] 1 end]
    set text $plot
    set values [dict get $plot vectors v(xdut.o1p)]
    lset values 4000 abc
    dict set text vectors v(xdut.o1p) $values
    list [catch {stress_peaks $short $groups 1e-9} message] $message \
        [catch {stress_peaks $text $groups 1e-9} message] $message \
        [catch {stress_peaks $plot $groups 0.1e-9}] [catch {stress_peaks $plot $groups 3e-9}] \
        [catch {stress_peaks $plot $groups later}] [catch {raw_read [file join $root tests cases garbled.raw]}]
} -result {1 {garbled.raw: v(xdut.ibc) holds 5400 points and time 5401} 1 {garbled.raw: v(xdut.o1p) - v(xdut.xarray.xcell1.collp) is not a finite voltage} 1 1 1 1}

# figures of drives with given outputs and peak VCE; the cell cascodes take the peak unless the
# driver's are named
proc drive {name pin pout vce {group cell_cascode}} {
    set stress [dict create]
    foreach {key title} $::stress_groups {
        dict set stress $key [dict create vce_v [expr {$key eq $group ? $vce : 0.5}] vce_device x.$key \
            vcb_v 0.3 vcb_device x.$key vbe_v 0.9 vbe_device x.$key devices 2]
    }
    dict create name $name pin_dbm $pin pout_dbm $pout stress $stress
}

proc figures {lines} {
    set result [dict create]
    foreach line $lines {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

set line [list [drive large_1.raw -10 9.0 1.00] [drive large_2.raw -8 10.6 1.24] \
    [drive large_3.raw -5 13.0 1.60 driver_cascode] [drive large_4.raw 0 16.0 2.20]]

test stress-bracket "stress_vce_v is the higher of the two drives that bracket 11 dBm, in any order" -body {
    # 11 dBm lies between -8 dBm (10.6 out, 1.24 V) and -5 dBm (13.0 out, 1.60 V in the driver)
    set lines [stress_figures $line]
    set lower [lreplace $line 1 1 [drive large_2.raw -8 10.6 1.70]]
    list [dict get [figures $lines] stress_vce_v] \
        [expr {[stress_figures [lreverse $line]] eq $lines}] \
        [dict get [figures [stress_figures [list {*}[lrange $lower 2 3] {*}[lrange $lower 0 1]]]] stress_vce_v] \
        [llength [lsearch -all -glob $lines "stress_vce_v is set by the driver cascode group in large_3.raw, of the drives at 10.600 and 13.000 dBm out*"]]
} -result {1.600 1 1.700 1}

test stress-no-bracket "no two drives around 11 dBm print no stress_vce_v" -body {
    set over [lmap record $line {dict set record pout_dbm [expr {[dict get $record pout_dbm] + 3.0}]}]
    set lines [stress_figures $over]
    list [dict exists [figures $lines] stress_vce_v] \
        [llength [lsearch -all -glob $lines "stress_vce_v is not measured because no two drives bracket 11 dBm out (12.00 to 19.00 dBm)."]]
} -result {0 1}

test stress-drive-lines "each drive gives its groups' peaks and the group that sets its peak VCE" -body {
    set lines [stress_figures $line]
    list [llength [lsearch -all -glob $lines "large_3.raw, driver cascode: peak VCE 1.600 V (x.driver_cascode), VCB 0.300 V (x.driver_cascode), VBE 0.900 V (x.driver_cascode), of 2 devices"]] \
        [llength [lsearch -all -glob $lines "large_3.raw, -5.000 dBm in, 13.000 dBm out: peak VCE 1.600 V, in the driver cascode group"]] \
        [llength [lsearch -all -glob $lines "large_1.raw, -10.000 dBm in, 9.000 dBm out: peak VCE 1.000 V, in the cell cascode group"]] \
        [llength [lsearch -all -glob $lines "large_*, *: peak VCE *, of 2 devices"]]
} -result {1 1 1 20}

test stress-pin-2v "the input at 2.0 V on a straight line of peak VCE against input" -body {
    # 1.0 V + 0.12 V/dB above -10 dBm reaches 2.0 V at -1.6667 dBm, between -5 and 0 dBm
    set result [figures [stress_figures [lreverse $line]]]
    list [dict get $result pin_vce2_dbm] [dict get $result pin_vce2_lower_bound]
} -result {-1.667 0}

test stress-pin-2v-bound "every drive under 2.0 V gives the highest drive as a lower bound" -body {
    set low [lreplace $line 3 3 [drive large_4.raw 0 16.0 1.95]]
    set lines [stress_figures $low]
    list [dict get [figures $lines] pin_vce2_dbm] [dict get [figures $lines] pin_vce2_lower_bound] \
        [llength [lsearch -all -glob $lines "pin_vce2_dbm is a lower bound, the highest drive, because the peak VCE stays under 2.0 V up to there (1.950 V)."]]
} -result {0.000 1 1}

test stress-pin-2v-over "a lowest drive already at 2.0 V prints no pin_vce2_dbm" -body {
    set high [lreplace $line 0 0 [drive large_1.raw -10 9.0 2.00]]
    set lines [stress_figures $high]
    list [dict exists [figures $lines] pin_vce2_dbm] \
        [llength [lsearch -all -glob $lines "pin_vce2_dbm is not measured because the lowest drive, -10.000 dBm in, already reaches 2.000 V."]]
} -result {0 1}

test stress-figures-garbled "no drives, or a drive without its stress, fails" -body {
    list [catch {stress_figures {}}] [catch {stress_figures [list [dict remove [lindex $line 0] stress]]}]
} -result {1 1}

cleanupTests
file delete -force $scratch
