# Generates doc/gain_s11.png, doc/wakeup.png, doc/pout_pae.png and doc/model_sweeps.png (run `make plots`):
#   tclsh doc/plots.tcl -sparam build/signoff/slokara.sim.sparam/spec/sparam/tt/sparam.raw \
#       -wakeup build/signoff/slokara.sim.wakeup/spec/wakeup/tt/wakeup.raw -sweeps build/sweeps
package require Tcl 8.6
package require csv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas sparam.tcl]

set usage "usage: tclsh doc/plots.tcl ?-sparam RAW? ?-wakeup RAW? ?-sweeps FOLDER?\
    ?-drive_corners LIST? ?-sweep_corners LIST? ?-out FOLDER?"

set corner_colours {tt #1f5fa8 slow_cold #2a9d8f slow_hot #c0392b fast_cold #8e44ad fast_hot #d68910}
set spare_colours {#1f5fa8 #c0392b #2a9d8f #d68910 #8e44ad #555555}

proc corner_colour {corner index} {
    if {[dict exists $::corner_colours $corner]} {
        return [dict get $::corner_colours $corner]
    }
    lindex $::spare_colours [expr {$index % [llength $::spare_colours]}]
}

# signoff writes the netlist of every run into cells.spice beside the raw, and an extracted cell
# is announced there by a comment line
proc run_label {path plot} {
    if {![regexp {run at ([^,\s]+),} [dict get $plot title] -> corner]} {
        error "[file tail $path]: title '[dict get $plot title]' names no corner"
    }
    set cells [file join [file dirname $path] cells.spice]
    if {![file isfile $cells]} {
        error "no cells.spice beside $path, so its netlist is unknown"
    }
    set channel [open $cells]
    set text [read $channel]
    close $channel
    set netlist schematic
    if {[regexp -line {^\* pa_array, extracted by } $text]} {
        set netlist "extracted array"
    }
    return "$netlist, $corner"
}

proc sparam_curves {path} {
    set plot [raw_read $path]
    lassign [sparam_matrices $plot] frequencies matrices

    # span and 45 GHz point checked as the bench checks them
    set figures [dict create]
    foreach line [sparam_figures $frequencies $matrices] {
        lassign $line name -> value
        dict set figures $name $value
    }

    set rows {}
    foreach frequency $frequencies matrix $matrices {
        set differential [dict get [mixed_mode $matrix] differential]
        lappend rows [format "%.6g %.6g %.6g" [expr {$frequency / 1e9}] \
            [decibels [lindex $differential 1 0]] [decibels [lindex $differential 0 0]]]
    }
    dict create label [run_label $path $plot] rows $rows \
        gain [dict get $figures gain_db] s11 [dict get $figures s11_db]
}

proc wakeup_curves {path} {
    set plot [raw_read $path]
    raw_expect $plot real
    set times [raw_vector $plot time]
    set columns [list [raw_vector $plot en]]
    foreach cell {1 2 3 4} {
        lappend columns [raw_vector $plot ic$cell]
    }
    set rows {}
    foreach time $times enable [lindex $columns 0] ic1 [lindex $columns 1] ic2 [lindex $columns 2] \
        ic3 [lindex $columns 3] ic4 [lindex $columns 4] {
        lappend rows [format "%.6g %.6g %.6g %.6g %.6g %.6g" [expr {$time * 1e9}] $enable \
            [expr {$ic1 * 1e3}] [expr {$ic2 * 1e3}] [expr {$ic3 * 1e3}] [expr {$ic4 * 1e3}]]
    }
    dict create label [run_label $path $plot] rows $rows
}

proc csv_table {path header} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [string map {\r {}} [read $channel]]
    close $channel
    set lines [split [string trimright $text] \n]
    if {[string trim [lindex $lines 0]] eq ""} {
        error "$path: empty file"
    }
    set found [lmap field [csv::split [lindex $lines 0]] {string trim $field}]
    if {$found ne $header} {
        error "$path: header is '[join $found ,]', expected '[join $header ,]'"
    }

    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [lmap field [csv::split $line] {string trim $field}]
        if {[llength $fields] != [llength $header]} {
            error "$path line $number: [llength $fields] fields, expected [llength $header]"
        }
        foreach field $fields name $header {
            if {![raw_number $field]} {
                error "$path line $number: $name '$field' is not a number"
            }
        }
        if {[llength $rows] && [lindex $fields 0] <= [lindex $rows end 0]} {
            error "$path line $number: [lindex $header 0] does not increase"
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "$path: fewer than two rows of data"
    }
    return $rows
}

# a 1, 2 or 5 step that gives about four intervals
proc tic_step {values} {
    set span [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    if {$span <= 0} {
        return 1
    }
    set decade [expr {10.0 ** floor(log10($span / 4.0))}]
    foreach factor {1 2 5 10} {
        if {$span / ($factor * $decade) <= 5} {
            break
        }
    }
    expr {$factor * $decade}
}

proc datablock {name rows} {
    return "\$$name << EOD\n[join $rows \n]\nEOD\n"
}

# gnuplot reports bad data on stderr and may still write a picture, so anything on stderr fails
# the plot and the partial file is removed
proc gnuplot_draw {png size commands {font 10}} {
    set part $png.part
    file delete $part
    set script "set terminal pngcairo size $size font ',$font' background rgb 'white' noenhanced\n"
    append script "set grid linetype 1 linecolor rgb '#e4e4e4' linewidth 1\n"
    append script "set output '$part'\n$commands\nunset output\n"
    if {[catch {exec gnuplot << $script} message]} {
        file delete $part
        error "gnuplot failed on [file tail $png]: [string trim $message]"
    }
    if {![file isfile $part] || [file size $part] == 0} {
        file delete $part
        error "gnuplot wrote no [file tail $png]"
    }
    file rename -force $part $png
    puts [format "wrote %s (%.0f kB)" $png [expr {[file size $png] / 1024.0}]]
}

proc draw_gain_s11 {png curves} {
    set commands [datablock sparam [dict get $curves rows]]
    append commands [format {
set title 'Differential small-signal gain and input match, %s'
set xlabel 'frequency (GHz)'
set ylabel 'magnitude (dB)'
set xrange [0:100]
set xtics 10
set key right center box opaque
set arrow from 45, graph 0 to 45, graph 1 nohead dashtype 2 linecolor rgb '#777777'
set label '45 GHz: |S21dd| %.1f dB, |S11dd| %.1f dB' at 46, graph 0.94 left
plot $sparam using 1:2 with lines linewidth 2 linecolor rgb '#1f5fa8' title '|S21dd|', \
     $sparam using 1:3 with lines linewidth 2 linecolor rgb '#c0392b' title '|S11dd|'
} [dict get $curves label] [dict get $curves gain] [dict get $curves s11]]
    gnuplot_draw $png 640,420 $commands
}

proc draw_wakeup {png curves} {
    set commands [datablock wakeup [dict get $curves rows]]
    append commands [format {
set multiplot title 'Wake-up from the EN edge, %s'
set lmargin 10
set rmargin 3
set xrange [0:*]
set format x ''
set ylabel 'EN (V)'
set yrange [-0.2:1.8]
set ytics 0.5
set tmargin 2.5
set bmargin 0
set size 1, 0.3
set origin 0, 0.68
plot $wakeup using 1:2 with lines linewidth 2 linecolor rgb '#333333' notitle
set format x '%%g'
set xlabel 'time (ns)'
set ylabel 'collector current (mA)'
set autoscale y
set ytics autofreq
set tmargin 0.5
set bmargin 3.5
set size 1, 0.68
set origin 0, 0
set key right center box opaque
plot $wakeup using 1:3 with lines linewidth 2 linecolor rgb '#1f5fa8' title 'ic1', \
     $wakeup using 1:4 with lines linewidth 2 dashtype 2 linecolor rgb '#c0392b' title 'ic2', \
     $wakeup using 1:5 with lines linewidth 2 dashtype 3 linecolor rgb '#2a9d8f' title 'ic3', \
     $wakeup using 1:6 with lines linewidth 2 dashtype 4 linecolor rgb '#d68910' title 'ic4'
unset multiplot
} [dict get $curves label]]
    gnuplot_draw $png 640,420 $commands
}

# points are the extracted array, lines the model, and the colour is the corner
proc draw_pout_pae {png tables} {
    set commands ""
    set power {}
    set efficiency {}
    set index 0
    dict for {corner pair} $tables {
        set colour "linecolor rgb '[corner_colour $corner $index]'"
        foreach source {array model} {
            append commands [datablock ${source}_$index [lmap row [dict get $pair $source] {join $row " "}]]
        }
        lappend power "keyentry with linespoints pointtype 7 linewidth 2 $colour title '$corner'"
        foreach column {2 3} point {7 6} dash {1 2} {
            lappend power \
                "\$array_$index using 1:$column with points pointtype $point pointsize 0.8 $colour notitle" \
                "\$model_$index using 1:$column with lines linewidth 2 dashtype $dash $colour notitle"
        }
        lappend efficiency \
            "\$array_$index using 1:4 with points pointtype 7 pointsize 0.8 $colour notitle" \
            "\$model_$index using 1:4 with lines linewidth 2 $colour notitle"
        incr index
    }
    append commands [format {
set multiplot layout 1,2 title 'Drive at 45 GHz, extracted array (points) and model (lines), %s' \
    margins 0.09, 0.98, 0.12, 0.85 spacing 0.11, 0
set xlabel 'available input power (dBm)'
set ylabel 'Pout (dBm, solid), gain (dB, dashed)'
set key at screen 0.5, 0.93 center top horizontal
plot %s
unset key
set ylabel 'PAE (%%)'
plot %s
unset multiplot
} [join [dict keys $tables] " and "] [join $power ", \\\n     "] [join $efficiency ", \\\n     "]]
    gnuplot_draw $png 640,420 $commands
}

proc draw_model_sweeps {png tables} {
    set commands ""
    set keys {}
    set lines [dict create]
    set index 0
    dict for {corner rows} $tables {
        set colour "linecolor rgb '[corner_colour $corner $index]'"
        append commands [datablock sweep_$index [lmap row $rows {join $row " "}]]
        lappend keys "keyentry with lines linewidth 2 $colour title '$corner'"
        foreach column {2 3 4 5} {
            dict lappend lines $column "\$sweep_$index using 1:$column with lines linewidth 1.5 $colour notitle"
        }
        incr index
    }
    append commands [format {
set multiplot title 'Behavioural model over the band, %s'
set xlabel 'frequency (GHz)'
set xrange [40:50]
set xtics 2
unset key
} [join [dict keys $tables] ", "]]

    # panels
    foreach {column label left right bottom top} {
        2 {gain (dB)} 0.12 0.47 0.55 0.86
        3 {OP1dB (dBm)} 0.62 0.97 0.55 0.86
        4 {Psat (dBm)} 0.12 0.47 0.11 0.42
        5 {peak PAE (%)} 0.62 0.97 0.11 0.42
    } {
        append commands "set lmargin at screen $left\nset rmargin at screen $right\n"
        append commands "set bmargin at screen $bottom\nset tmargin at screen $top\n"
        set values {}
        dict for {corner rows} $tables {
            lappend values {*}[lmap row $rows {lindex $row $column-1}]
        }
        append commands "set ylabel '$label'\nset ytics [tic_step $values]\n"
        append commands "plot [join [dict get $lines $column] {, }]\n"
    }

    # A key is held within the width of its own panel, which wraps three corners, so the key
    # gets an empty plot across the top. gnuplot fails on a plot of keyentry alone, hence the
    # constant drawn outside the range.
    append commands [format {
set lmargin at screen 0.12
set rmargin at screen 0.97
set bmargin at screen 0.88
set tmargin at screen 0.94
unset border
unset tics
unset grid
unset xlabel
unset ylabel
set yrange [0:1]
set key center center horizontal samplen 2
plot 2 notitle, %s
unset multiplot
} [join $keys {, }]]
    gnuplot_draw $png 640,440 $commands 9
}

proc main {arguments} {
    set options [dict create -sparam "" -wakeup "" -sweeps "" -drive_corners {tt slow_hot} \
        -sweep_corners {tt slow_cold slow_hot} -out [file join $::root doc]]
    if {[llength $arguments] % 2} {
        error $::usage
    }
    set given {}
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "unknown option $name\n$::usage"
        }
        if {$name in {-sparam -wakeup -sweeps -out} && $value eq ""} {
            error "$name is given an empty path"
        }
        dict set options $name $value
        lappend given $name
    }
    if {("-drive_corners" in $given || "-sweep_corners" in $given) && "-sweeps" ni $given} {
        error "corners are named but no -sweeps folder is given"
    }
    foreach name {-drive_corners -sweep_corners} {
        set corners [dict get $options $name]
        foreach corner $corners {
            if {![regexp {^[a-z0-9_]+$} $corner]} {
                error "$name: '$corner' is not a corner name"
            }
        }
        if {[llength [lsort -unique $corners]] != [llength $corners]} {
            error "$name names a corner twice"
        }
    }
    set output [dict get $options -out]
    if {![file isdirectory $output]} {
        error "output folder $output does not exist"
    }

    # every input is read before the first plot, so a bad one leaves the old set alone
    set plots {}
    if {"-sparam" in $given} {
        lappend plots draw_gain_s11 [file join $output gain_s11.png] [sparam_curves [dict get $options -sparam]]
    }
    if {"-wakeup" in $given} {
        lappend plots draw_wakeup [file join $output wakeup.png] [wakeup_curves [dict get $options -wakeup]]
    }
    if {"-sweeps" in $given} {
        set folder [dict get $options -sweeps]
        if {![file isdirectory $folder]} {
            error "sweep folder $folder does not exist"
        }
        set header {pin_dbm pout_dbm gain_db pae_pct}
        set tables [dict create]
        foreach corner [dict get $options -drive_corners] {
            dict set tables $corner [dict create \
                array [csv_table [file join $folder saturation_$corner.csv] $header] \
                model [csv_table [file join $folder model_curve_$corner.csv] $header]]
        }
        if {[dict size $tables]} {
            lappend plots draw_pout_pae [file join $output pout_pae.png] $tables
        }
        set header {freq_ghz gain_db op1db_dbm psat_dbm pae_peak_pct}
        set tables [dict create]
        foreach corner [dict get $options -sweep_corners] {
            dict set tables $corner [csv_table [file join $folder model_sweep_$corner.csv] $header]
        }
        if {[dict size $tables]} {
            lappend plots draw_model_sweeps [file join $output model_sweeps.png] $tables
        }
    }
    if {![llength $plots]} {
        error "nothing to draw\n$::usage"
    }

    foreach {command png data} $plots {
        $command $png $data
    }
}

if {[catch {main $argv} message]} {
    puts stderr "plots: $message"
    exit 1
}
