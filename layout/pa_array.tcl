# cascode devices of one cell side: count and Nx
lassign {2 8} cascode_count cascode_nx

set pitch 100.0
set here [file normalize [file dirname [info script]]]
set build [pwd]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# drawing helpers, in um
proc um {value} { return "${value}um" }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc stack {x1 y1 x2 y2 from to} {
    set metals {m1 m2 m3 m4 m5 m6 m7}
    set vias {via1 via2 via3 via4 via5 via6}
    for {set i [lsearch $metals $from]} {$i < [lsearch $metals $to]} {incr i} {
        foreach metal [lrange $metals $i [expr {$i + 1}]] {
            # TopMetal1 must enclose TopVia1 by 0.42 um
            set margin [expr {$metal eq "m6" ? 0.45 : 0.1}]
            rect $metal [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
        }
        rect [lindex $vias $i] $x1 $y1 $x2 $y2
    }
}

proc pin {name layer x y} {
    rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

proc place {def x y {orient 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    if {$orient eq "0"} {
        getcell $def child 0 0
    } else {
        getcell $def $orient child 0 0
    }
}

# one cell definition a device size, from the kit's generators
proc generate {type args} {
    load generator_scratch
    box 0 0 0 0
    magic::gencell sg13g2::$type scratch_device {*}$args
    set def [instance list celldef scratch_device]
    select cell scratch_device
    delete
    return $def
}

# npn13G2 from the kit's PCells, one process each
gds readonly true
gds flatten false
foreach nx [lsort -unique -integer [list 1 2 $cascode_nx]] {
    set gds [file join $build npn13G2_nx$nx.gds]
    exec $python [file join $here npn_cell.py] $nx $gds
    gds read $gds
}

set block_cap [generate cap_cmim w 25.5 l 25.5]
set line_cap [generate cap_cmim w 25.8 l 25.8]
set bypass_cap [generate cap_cmim w 29.8 l 29.8]
set ballast [generate rppd w 1 l 1.67 bar 0 vias 0 guard 0]
set base_resistor [generate rppd w 0.5 l 17.7 bar 0 vias 0 guard 0]
set damping [generate rsil w 1 l 1 bar 0 guard 0]
set switch [generate sg13_hv_pmos w 10 l 0.4 nf 10 guard 1]
set clamp [generate sg13_hv_nmos w 1 l 0.45 nf 1 guard 1]

load pa_tile

# npn13G2 rows
# Devices share their substrate rings, so origins step by 1.85 um an emitter plus 5.8 um. A row
# is a list of {nx role}; the origin is the first emitter and y the emitter centre line.
proc row_extent {devices} {
    set span 0.0
    foreach device [lrange $devices 0 end-1] {
        set span [expr {$span + 1.85 * ([lindex $device 0] - 1) + 5.8}]
    }
    return [expr {$span + 1.85 * ([lindex $devices end 0] - 1)}]
}

proc place_row {devices y flip} {
    set x [expr {-[row_extent $devices] / 2.0}]
    set placed {}
    foreach device $devices {
        lassign $device nx role
        place npn13G2_nx$nx $x $y [expr {$flip ? "v" : "0"}]
        lappend placed [list $nx $role $x]
        set x [expr {$x + 1.85 * ($nx - 1) + 5.8}]
    }
    return $placed
}

# terminal bars of a placed device, mirrored in y when the row is flipped
proc bar {y flip low high} {
    if {$flip} {
        return [list [expr {$y - $high}] [expr {$y - $low}]]
    }
    return [list [expr {$y + $low}] [expr {$y + $high}]]
}

# a dummy has collector, base and emitters joined on Metal1 beside each emitter stripe
proc short_dummy {nx x y flip} {
    for {set i 0} {$i < $nx} {incr i} {
        set e [expr {$x + 1.85 * $i}]
        lassign [bar $y $flip -1.02 -0.785] low high
        rect m1 [expr {$e - 0.35}] $low [expr {$e + 0.35}] $high
        lassign [bar $y $flip 0.77 1.02] low high
        rect m1 [expr {$e - 0.35}] $low [expr {$e + 0.35}] $high
    }
}

# Metal1 stub from a device bar to a Metal2 track, with Via1 on the track
proc stub {x1 x2 from track} {
    lassign $track low high
    rect m1 $x1 [expr {min($from, $low)}] $x2 [expr {max($from, $high)}]
    stack [expr {$x1 + 0.1}] [expr {$low + 0.1}] [expr {$x2 - 0.1}] [expr {$high - 0.1}] m1 m2
}

proc track {track x1 x2} {
    lassign $track low high
    rect m2 $x1 $low $x2 $high
}

# Metal4 riser from one Metal2 track to others, with Via2 and Via3 on each
proc riser {x width tracks} {
    set low 1e9
    set high -1e9
    foreach track $tracks {
        lassign $track bottom top
        stack [expr {$x - $width / 2 + 0.1}] [expr {$bottom + 0.1}] [expr {$x + $width / 2 - 0.1}] [expr {$top - 0.1}] m2 m4
        set low [expr {min($low, $bottom)}]
        set high [expr {max($high, $top)}]
    }
    rect m4 [expr {$x - $width / 2}] $low [expr {$x + $width / 2}] $high
}

proc shift {track dy} {
    return [list [expr {[lindex $track 0] + $dy}] [expr {[lindex $track 1] + $dy}]]
}

# common-emitter row with its references at the middle, dummies at the ends
# Sides interleave p n n p so that a gradient along the row moves both sides alike.
set ce_row {{2 dummy} {2 p} {2 n} {2 n} {2 p} {1 ref} {1 ref} {2 p} {2 n} {2 n} {2 p} {2 dummy}}

# tracks below a row (bases) and above it (collectors), relative to the emitter line
# The two sides' tracks stand 3 um apart, because coupling between them costs gain.
set south_gnd {-5.0 -4.0}
set south_base(n) {-7.5 -6.5}
set south_base(p) {-11.5 -10.5}
set south_line {-27.1 -26.1}
set north_line {4.3 5.3}
set north_coll(p) {8.0 9.5}
set north_coll(n) {13.0 14.5}

set row_y {92.1 134.7}
set track_end 46.0
set base_riser(p) -36.15
set base_riser(n) 36.15

# extent of the stubs of one role in a placed row, widened to reach the given x
proc span {placed role args} {
    set low 1e9
    set high -1e9
    foreach device $placed {
        lassign $device nx kind x
        if {$kind ne $role} continue
        set low [expr {min($low, $x - 1.0)}]
        set high [expr {max($high, $x + 1.85 * ($nx - 1) + 1.0)}]
    }
    foreach x $args {
        set low [expr {min($low, $x - 1.0)}]
        set high [expr {max($high, $x + 1.0)}]
    }
    return [list $low $high]
}

proc ce_row {y ballasts} {
    global ce_row south_gnd south_base south_line north_line north_coll
    global track_end base_resistor ballast base_riser
    set placed [place_row $ce_row $y 0]
    set gnd [shift $south_gnd $y]
    set line [shift $south_line $y]
    set upper_line [shift $north_line $y]
    foreach side {p n} {
        set base($side) [shift $south_base($side) $y]
        set coll($side) [shift $north_coll($side) $y]
        set ballast_x [expr {$side eq "p" ? -28.75 : 28.75}]
        track $base($side) {*}[span $placed $side $base_riser($side) $ballast_x]
        track $coll($side) {*}[span $placed $side]
    }
    track $gnd -$track_end $track_end
    track $upper_line -$track_end $track_end
    track $line -$track_end $track_end

    # emitter straps on Metal3, p above the emitter line and n below
    rect m3 -44.3 [expr {$y + 1.05}] 44.3 [expr {$y + 3.3}]
    rect m3 -44.3 [expr {$y - 3.3}] 44.3 [expr {$y - 1.05}]
    stack -7.5 [expr {$y + 1.15}] -3.75 [expr {$y + 3.2}] m3 m4
    stack 3.75 [expr {$y - 3.2}] 7.5 [expr {$y - 1.15}] m3 m4

    foreach device $placed {
        lassign $device nx role x
        set right [expr {$x + 1.85 * ($nx - 1)}]
        set centre [expr {($x + $right) / 2.0}]
        switch $role {
            dummy {
                short_dummy $nx $x $y 0
                stub [expr {$centre - 0.5}] [expr {$centre + 0.5}] [expr {$y - 1.02}] $gnd
            }
            ref {
                # collector to the line above, base to its own resistor below, emitter to ground
                stub [expr {$x - 0.5}] [expr {$x + 0.5}] [expr {$y + 1.01}] $upper_line
                place $base_resistor $x [expr {$y - 13.5}]
                rect m1 [expr {$x - 0.5}] [expr {$y - 4.7}] [expr {$x + 0.5}] [expr {$y - 1.02}]
                stub [expr {$x - 0.3}] [expr {$x + 0.3}] [expr {$y - 22.3}] $line
                stack [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}] m2 m4
                riser $x 1.0 [list $gnd [list [expr {$y - 0.5}] [expr {$y + 0.5}]]]
            }
            default {
                set left [expr {$x - 0.6}]
                set end [expr {$right + 0.6}]
                stub $left $end [expr {$y + 1.02}] $coll($role)
                stub [expr {$centre - 0.5}] [expr {$centre + 0.5}] [expr {$y - 1.02}] $base($role)
                if {$role eq "p"} {
                    stack [expr {$x - 0.7}] [expr {$y - 0.55}] [expr {$right + 0.7}] [expr {$y + 0.5}] m2 m3
                    rect m3 [expr {$x - 0.8}] [expr {$y - 0.65}] [expr {$right + 0.8}] [expr {$y + 1.05}]
                } else {
                    stack [expr {$x - 0.7}] [expr {$y - 0.5}] [expr {$right + 0.7}] [expr {$y + 0.55}] m2 m3
                    rect m3 [expr {$x - 0.8}] [expr {$y - 1.05}] [expr {$right + 0.8}] [expr {$y + 0.65}]
                }
            }
        }
    }

    # ballast resistors from the bias line to each side's bases
    if {$ballasts} {
        foreach {side x} {p -28.75 n 28.75} {
            place $ballast $x [expr {$y - 12.0}]
            stub [expr {$x - 0.4}] [expr {$x + 0.4}] [expr {$y - 11.0}] $base($side)
            stub [expr {$x - 0.4}] [expr {$x + 0.4}] [expr {$y - 13.0}] $line
        }
    }
}

foreach y $row_y first {1 0} {
    ce_row $y $first
}
lassign $row_y y1 y2

# collectors of the lower row joined to those of the upper row
foreach {role x} {p -26.0 n -11.0 n 11.0 p 26.0} {
    riser $x 3.0 [list [shift $north_coll($role) $y1] [shift $north_coll($role) $y2]]
}

# emitter straps of both rows joined beside the references, p left of the centre and n right
# The ports sit halfway, so that both rows see the same return.
set emitter_y [expr {($y1 + $y2) / 2.0}]
rect m4 -7.6 [expr {$y1 + 1.05}] -3.65 [expr {$y2 + 3.3}]
rect m4 3.65 [expr {$y1 - 3.3}] 7.6 [expr {$y2 - 1.05}]

# cascode rows, bases toward the common-emitter rows so that the emitter risers cross no output
set cascode_per_row $cascode_count
while {[row_extent [concat {{1 dummy}} [lrepeat [expr {2 * $cascode_per_row}] [list $cascode_nx p]] {{1 dummy}}]] > 82.0} {
    set cascode_per_row [expr {$cascode_per_row / 2}]
}
set cascode_rows [expr {$cascode_count / $cascode_per_row}]
set cascode_row {{1 dummy}}
for {set i 0} {$i < $cascode_per_row} {incr i} {
    lappend cascode_row [list $cascode_nx [expr {$i % 2 ? "n" : "p"}]] [list $cascode_nx [expr {$i % 2 ? "p" : "n"}]]
}
lappend cascode_row {1 dummy}

set out_track(p) {4.3 6.8}
set out_track(n) {8.8 11.3}
set out_x(p) -12.9
set out_x(n) 12.9
set cascode_gnd {-5.0 -4.0}
set cascode_track {-8.1 -5.6}
# Metal4 that the cascode emitter risers must clear: ground risers, output and cascode stacks
set cascode_obstacles {{-16.1 -14.9} {14.9 16.1} {-14.6 -11.2} {11.2 14.6} {-33.0 -30.0} {30.0 33.0}}

# the centre nearest the middle of low..high where a riser of this width clears every obstacle
proc clear_x {low high width obstacles} {
    set best {}
    set middle [expr {($low + $high) / 2.0}]
    for {set i 0} {$i <= 200} {incr i} {
        set x [expr {$low + $width / 2.0 + ($high - $low - $width) * $i / 200.0}]
        set free 1
        foreach obstacle $obstacles {
            lassign $obstacle left right
            if {$x + $width / 2.0 + 0.3 > $left && $x - $width / 2.0 - 0.3 < $right} {
                set free 0
            }
        }
        if {$free && ($best eq "" || abs($x - $middle) < abs($best - $middle))} {
            set best $x
        }
    }
    if {$best eq ""} {
        error "no room for a riser between $low and $high um"
    }
    return $best
}

set cb_y {}
for {set r 0} {$r < $cascode_rows} {incr r} {
    lappend cb_y [expr {$y2 + 23.6 + 20.4 * $r}]
}

foreach yc $cb_y {
    set placed [place_row $cascode_row $yc 0]
    foreach side {p n} {
        set out($side) [shift $out_track($side) $yc]
        track $out($side) {*}[span $placed $side $out_x($side)]
    }
    set gnd [shift $cascode_gnd $yc]
    set cas [shift $cascode_track $yc]
    track $gnd -44.0 44.0
    track $cas -44.0 44.0
    foreach device $placed {
        lassign $device nx role x
        set right [expr {$x + 1.85 * ($nx - 1)}]
        set centre [expr {($x + $right) / 2.0}]
        if {$role eq "dummy"} {
            short_dummy $nx $x $yc 0
            stub [expr {$centre - 0.5}] [expr {$centre + 0.5}] [expr {$yc - 1.02}] $gnd
            continue
        }
        stub [expr {$x - 0.6}] [expr {$right + 0.6}] [expr {$yc + 1.02}] $out($role)
        stub [expr {$x - 0.6}] [expr {$right + 0.6}] [expr {$yc - 1.02}] $cas

        # emitters down to the collector tracks of the upper common-emitter row
        stack [expr {$x - 0.7}] [expr {$yc - 0.6}] [expr {$right + 0.7}] [expr {$yc + 0.2}] m2 m3
        set tracks [list [list [expr {$yc - 0.7}] [expr {$yc + 0.3}]] [shift $north_coll($role) $y2]]
        foreach width {3.0 2.0 1.2} {
            if {![catch {clear_x [expr {$x + 0.7}] [expr {$right - 0.7}] $width $cascode_obstacles} riser_x]} {
                break
            }
        }
        riser $riser_x $width $tracks
    }
}
set cb_first [lindex $cb_y 0]
set cb_last [lindex $cb_y end]

# outputs, on TopMetal2 over the cascode rows and the bypass to the top edge
set cap_y [expr {$cb_last + 12.8}]
set top_y [expr {$cap_y + 63.5}]
foreach side {p n} {
    set x $out_x($side)
    foreach yc $cb_y {
        lassign [shift $out_track($side) $yc] low high
        stack [expr {$x - 1.4}] [expr {$low + 0.1}] [expr {$x + 1.4}] [expr {$high - 0.1}] m2 m7
    }
    lassign [shift $out_track($side) $cb_first] low high
    rect m7 [expr {$x - 1.5}] $low [expr {$x + 1.5}] $top_y
}

# cascode-base bypass, three pieces a side, p row nearest the devices
# Bottom plates of a row are joined on Metal5, top plates of all six on TopMetal1.
foreach {side cy} [list p [expr {$cap_y + 15.5}] n [expr {$cap_y + 47.5}]] {
    foreach cx {-31.5 0.0 31.5} {
        place $bypass_cap $cx $cy
    }
    foreach cx {-15.75 15.75} {
        rect m5 [expr {$cx - 0.75}] [expr {$cy - 14.0}] [expr {$cx + 0.75}] [expr {$cy + 14.0}]
    }
}
foreach cx {-31.5 0.0 31.5} {
    rect m6 [expr {$cx - 2.0}] [expr {$cap_y + 3.0}] [expr {$cx + 2.0}] [expr {$cap_y + 60.0}]
}
foreach cy [list [expr {$cap_y + 15.5}] [expr {$cap_y + 47.5}]] {
    rect m6 -44.0 [expr {$cy - 2.0}] 44.0 [expr {$cy + 2.0}]
}
foreach cx {-31.5 31.5} {
    foreach yc $cb_y {
        lassign [shift $cascode_track $yc] low high
        stack [expr {$cx - 1.2}] [expr {$low + 0.2}] [expr {$cx + 1.2}] [expr {$high - 0.2}] m2 m6
    }
    lassign [shift $cascode_track $cb_first] low high
    rect m6 [expr {$cx - 1.5}] $low [expr {$cx + 1.5}] [expr {$cap_y + 5.0}]
}

# cascode-base damping resistor beside the first cascode row
lassign [shift $cascode_track $cb_first] low high
set damp_y [expr {$low + 1.25}]
place $damping 45.5 $damp_y
rect m2 43.5 [expr {$damp_y + 0.5}] 45.93 $high
rect m2 45.07 [expr {$low - 1.7}] 45.93 [expr {$damp_y - 0.7}]
stack 45.1 [expr {$low - 1.6}] 45.9 [expr {$low - 0.8}] m2 m4
set damp_riser_top [expr {$low - 0.7}]

# input dc blocks, two pieces a side, and the bias-line bypass between them
foreach {side cx} {p -36.15 n 36.15} {
    place $block_cap $cx 14.35
    place $block_cap $cx 41.55
    rect m5 [expr {$cx - 4.0}] 27.5 [expr {$cx + 4.0}] 28.4
    rect m6 [expr {$cx - 2.0}] 0.0 [expr {$cx + 2.0}] 50.0
    rect m5 [expr {$cx - 1.0}] 54.5 [expr {$cx + 1.0}] 56.4
    stack [expr {$cx - 0.6}] 55.2 [expr {$cx + 0.6}] 56.2 m4 m5
    set tracks {}
    foreach y $row_y {
        lappend tracks [shift $south_base($side) $y]
    }
    riser $cx 1.2 $tracks
    rect m4 [expr {$cx - 0.6}] 55.1 [expr {$cx + 0.6}] [lindex [shift $south_base($side) $y1] 1]
}
place $line_cap 0.0 14.5
place $line_cap 0.0 42.0
rect m5 -5.0 27.5 5.0 29.0
rect m5 -13.5 55.0 13.5 57.5
rect m6 -2.0 5.0 2.0 50.0
rect m6 -21.8 40.0 -1.0 43.0
stack -21.1 40.9 -19.9 42.1 m4 m6

# supply, enable and ground buses across the whole tile, joined by abutment
set bus(gnd) {57.0 59.0}
set bus(vcc) {60.0 61.5}
set bus(enb) {62.5 64.0}
set bus(ena) {65.0 66.0}
foreach name {gnd vcc enb ena} {
    lassign $bus($name) low high
    rect m5 [expr {-$pitch / 2}] $low [expr {$pitch / 2}] $high
}
lassign [shift $south_line $y1] low high
rect m2 [expr {-$pitch / 2}] $low [expr {$pitch / 2}] $high

proc to_bus {x1 x2 bus from} {
    lassign $bus low high
    rect m4 $x1 $low $x2 $from
    stack [expr {$x1 + 0.1}] [expr {$low + 0.2}] [expr {$x2 - 0.1}] [expr {$high - 0.2}] m4 m5
}

# bias line: both common-emitter rows and the line bypass
set tracks {}
foreach y $row_y {
    lappend tracks [shift $south_line $y] [shift $north_line $y]
}
riser -20.5 1.0 $tracks
rect m4 -21.0 40.8 -20.0 [lindex [shift $south_line $y1] 1]

# ground risers to every ground track and the bus
foreach x {-15.5 15.5} {
    set tracks {}
    foreach y $row_y {
        lappend tracks [shift $south_gnd $y]
    }
    foreach yc $cb_y {
        lappend tracks [shift $cascode_gnd $yc]
    }
    riser $x 1.2 $tracks
    to_bus [expr {$x - 0.6}] [expr {$x + 0.6}] $bus(gnd) [lindex [shift $south_gnd $y1] 0]
}

# cascode-base switch from VCC, drains on a Metal3 line to the damping resistor
set sx -13.0
set sy 73.4
place $switch $sx $sy
rect m2 [expr {$sx - 3.7}] [expr {$sy + 5.2}] [expr {$sx + 3.7}] [expr {$sy + 5.7}]
rect m2 [expr {$sx - 6.5}] [expr {$sy - 5.7}] [expr {$sx + 3.7}] [expr {$sy - 5.2}]
for {set k 0} {$k <= 10} {incr k} {
    set x [expr {$sx - 3.9 + 0.78 * $k}]
    if {$k % 2 == 0} {
        rect via2 [expr {$x - 0.1}] [expr {$sy + 2.0}] [expr {$x + 0.1}] [expr {$sy + 4.5}]
    } else {
        rect via2 [expr {$x - 0.1}] [expr {$sy - 4.5}] [expr {$x + 0.1}] [expr {$sy - 2.0}]
    }
}
rect m3 [expr {$sx - 4.2}] [expr {$sy + 1.9}] [expr {$sx + 4.2}] [expr {$sy + 4.6}]
rect m3 [expr {$sx - 4.2}] [expr {$sy - 4.6}] [expr {$sx + 4.2}] [expr {$sy - 1.9}]
rect m1 [expr {$sx - 4.49}] [expr {$sy - 6.6}] [expr {$sx + 4.49}] [expr {$sy - 5.51}]
stack [expr {$sx - 1.0}] [expr {$sy - 6.5}] [expr {$sx + 1.0}] [expr {$sy - 6.1}] m1 m4
rect m3 [expr {$sx - 1.2}] [expr {$sy - 6.6}] [expr {$sx + 1.2}] [expr {$sy - 1.9}]
to_bus [expr {$sx - 1.1}] [expr {$sx + 1.1}] $bus(vcc) [expr {$sy - 6.0}]
stack [expr {$sx - 6.4}] [expr {$sy - 5.65}] [expr {$sx - 5.6}] [expr {$sy - 5.25}] m2 m4
to_bus [expr {$sx - 6.5}] [expr {$sx - 5.5}] $bus(enb) [expr {$sy - 5.15}]
set vcb_line {76.0 77.5}
lassign $vcb_line low high
rect m3 [expr {$sx + 4.2}] $low 46.1 $high
stack 45.1 [expr {$low + 0.1}] 45.9 [expr {$high - 0.1}] m3 m4
rect m4 45.0 $low 46.0 $damp_riser_top

# power-down clamps on the bias line and on the cascode-base line
foreach {target cx} {line 8.0 vcb 19.0} {
    set cy 71.0
    place $clamp $cx $cy
    rect m2 [expr {$cx - 0.4}] [expr {$cy + 0.7}] [expr {$cx + 0.4}] [expr {$cy + 1.3}]
    rect m2 [expr {$cx - 2.6}] [expr {$cy + 1.0}] [expr {$cx + 0.4}] [expr {$cy + 1.3}]
    rect m2 [expr {$cx - 0.4}] [expr {$cy - 1.0}] [expr {$cx + 0.4}] [expr {$cy - 0.7}]
    stack [expr {$cx - 2.5}] [expr {$cy + 0.9}] [expr {$cx - 1.7}] [expr {$cy + 1.5}] m2 m4
    to_bus [expr {$cx - 2.6}] [expr {$cx - 1.6}] $bus(enb) [expr {$cy + 1.6}]
    rect via2 [expr {$cx - 0.515}] [expr {$cy - 0.3}] [expr {$cx - 0.315}] [expr {$cy + 0.3}]
    rect via2 [expr {$cx + 0.315}] [expr {$cy - 0.3}] [expr {$cx + 0.515}] [expr {$cy + 0.3}]
    rect m3 [expr {$cx - 0.9}] [expr {$cy - 0.4}] [expr {$cx - 0.25}] [expr {$cy + 0.4}]
    rect m3 [expr {$cx + 0.25}] [expr {$cy - 1.9}] [expr {$cx + 1.0}] [expr {$cy + 0.4}]
    rect m1 [expr {$cx - 1.0}] [expr {$cy - 1.9}] [expr {$cx + 1.0}] [expr {$cy - 1.17}]
    stack [expr {$cx + 0.35}] [expr {$cy - 1.8}] [expr {$cx + 0.9}] [expr {$cy - 1.4}] m1 m4
    to_bus [expr {$cx + 0.25}] [expr {$cx + 1.0}] $bus(gnd) [expr {$cy - 1.3}]
    if {$target eq "line"} {
        lassign [shift $south_line $y1] low high
        rect m3 [expr {$cx - 0.9}] [expr {$low + 0.1}] [expr {$cx - 0.3}] [expr {$cy + 0.4}]
        stack [expr {$cx - 0.8}] [expr {$low + 0.3}] [expr {$cx - 0.4}] [expr {$high - 0.3}] m2 m3
    } else {
        rect m3 [expr {$cx - 0.9}] [expr {$cy - 0.4}] [expr {$cx - 0.3}] [lindex $vcb_line 1]
    }
}

# array: four tiles in a row, mirrored about the centre line where the interstage arrives
load pa_array
set centres {-150.0 -50.0 50.0 150.0}
foreach centre $centres mirror {0 0 1 1} {
    place pa_tile $centre 0.0 [expr {$mirror ? "h" : "0"}]
}

# port positions on metal of the top cell
set cell 1
foreach centre $centres mirror {0 0 1 1} {
    set s [expr {$mirror ? -1 : 1}]
    foreach {side sign} {P -1 N 1} {
        set port(I$cell$side) [list m6 [expr {$centre + $s * $sign * 36.15}] 0.5]
        set port(O$cell$side) [list m7 [expr {$centre + $s * $sign * 12.9}] [expr {$top_y - 0.5}]]
        set port(E$cell$side) [list m4 [expr {$centre + $s * $sign * 5.625}] $emitter_y]
    }
    set port(B${cell}P) [list m5 $centre [expr {$cap_y + 0.3}]]
    set port(B${cell}N) [list m5 $centre [expr {$top_y - 0.8}]]
    incr cell
}
set port(IBC) [list m2 -190.0 [expr {[lindex [shift $south_line $y1] 0] + 0.6}]]
foreach name {ENA ENB VCC GND} {
    lassign $bus([string tolower $name]) low high
    set port($name) [list m5 -199.0 [expr {($low + $high) / 2}]]
}

# labels in the port order of the schematic, each port exactly once
set handle [open [file join $here .. circuit pa_array.sp]]
set deck [string map {"\n+" " "} [read $handle]]
close $handle
if {![regexp -line {^\.subckt\s+pa_array\s+(.*)$} $deck -> ports]} {
    error "circuit/pa_array.sp has no pa_array subcircuit"
}
foreach name $ports {
    if {![info exists port($name)]} {
        error "port $name of the schematic has no place in the layout"
    }
    pin $name {*}$port($name)
    unset port($name)
}
if {[array size port] > 0} {
    error "layout ports missing from the schematic: [array names port]"
}

select top cell
gds write [file join $build pa_array_raw.gds]
exec $python [file join $here resistor_block.py] [file join $build pa_array_raw.gds] [file join $build pa_array.gds]
quit -noprompt
