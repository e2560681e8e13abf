set pitch 100.0
set here [file normalize [file dirname [info script]]]
set build [pwd]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# drawing helpers in um
proc um {value} { return "${value}um" }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# via stacks
# Magic's via areas include the enclosure of their cuts, but TopMetal1 must reach 0.42 um past
# TopVia1.
proc stack {x1 y1 x2 y2 from to} {
    set metals {m1 m2 m3 m4 m5 m6 m7}
    lassign [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] x1 y1 x2 y2
    for {set i [lsearch $metals $from]} {$i < [lsearch $metals $to]} {incr i} {
        foreach metal [lrange $metals $i [expr {$i + 1}]] {
            set margin [expr {$metal eq "m6" ? 0.45 : 0.1}]
            rect $metal [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
        }
        rect via[expr {$i + 1}] $x1 $y1 $x2 $y2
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

proc band {y low high} { list [expr {$y + $low}] [expr {$y + $high}] }
proc middle {track} { expr {([lindex $track 0] + [lindex $track 1]) / 2.0} }

# far edge of a track from a row
proc far {track y} {
    lassign $track low high
    expr {abs($low - $y) > abs($high - $y) ? $low : $high}
}

# n side mirrors the p side
proc mirror {side x} { expr {$side eq "p" ? $x : -$x} }

# kit generators, one cell a size
proc generate {type args} {
    load generator_scratch
    box 0 0 0 0
    magic::gencell sg13g2::$type scratch_device {*}$args
    set def [instance list celldef scratch_device]
    select cell scratch_device
    delete
    return $def
}

# npn13G2 from the kit's PCells
gds readonly true
gds flatten false
foreach nx {1 4} {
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
set damping_width 1.0
set bypass_damping [generate rsil w $damping_width l 1 bar 0 guard 0]
set switch [generate sg13_hv_pmos w 10 l 0.4 nf 10 guard 1]
set clamp [generate sg13_hv_nmos w 1 l 0.45 nf 1 guard 1]

load pa_tile

# buses, joined by abutment
set bus(ena) {0.5 1.5}
set bus(enb) {2.5 4.0}
set bus(vcc) {5.0 6.5}
set bus(gnd) {7.5 9.5}
foreach name {ena enb vcc gnd} {
    lassign $bus($name) low high
    rect m5 [expr {-$pitch / 2}] $low [expr {$pitch / 2}] $high
}

proc to_bus {x1 x2 bus from} {
    lassign $bus low high
    rect m4 $x1 $low $x2 $from
    stack [expr {$x1 + 0.1}] [expr {$low + 0.2}] [expr {$x2 - 0.1}] [expr {$high - 0.2}] m4 m5
}

# common-emitter rows
# Rows 1 and 3 are turned, so each pair of rows faces one channel of base tracks and the
# collectors and emitter straps of rows 2 and 3 share the channel between the pairs. The
# pattern is its own mirror image with the sides exchanged, so both sides see equal wiring.
set ce_y {78.8 87.8 97.8 106.8}
set ce_flip {1 0 1 0}
set ce_pattern {dummy p n n p ref n p p n dummy}
lassign $ce_y y1 y2 y3 y4

# tracks of each side
# Bases run on Metal5, collectors on Metal2 under their TopMetal2 emitter straps. The two sides'
# tracks stand 3 um apart, because coupling between them costs gain.
set base_track(1) [list p [band $y1 2.0 3.0] n [band $y2 -3.0 -2.0]]
set base_track(2) [list n [band $y3 2.0 3.0] p [band $y4 -3.0 -2.0]]
set coll_track(0) [list n [band $y1 -3.4 -1.9] p [band $y1 -7.9 -6.4]]
set coll_track(1) [list p [band $y2 1.9 3.4] n [band $y3 -3.4 -1.9]]
set coll_track(2) [list p [band $y4 1.9 3.4] n [band $y4 6.4 7.9]]

# p side x positions
set base_span {-34.5 17.9}
set coll_span {-23.8 26.85}
set strap_span {-31.5 18.35}
set spine_x -34.0
set riser_x 26.1
set join_x -30.5
set gnd_x 29.0
set bundle_base {1.0 1.8 2.6 3.4}
set strip {69.6 70.6}

# dummies shorted on Metal1
proc short_dummy {nx x y sign} {
    for {set i 0} {$i < $nx} {incr i} {
        set e [expr {$x + 1.85 * $i}]
        rect m1 [expr {$e - 0.35}] [expr {$y - $sign * 1.02}] [expr {$e + 0.35}] [expr {$y - $sign * 0.785}]
        rect m1 [expr {$e - 0.35}] [expr {$y + $sign * 0.77}] [expr {$e + 0.35}] [expr {$y + $sign * 1.02}]
    }
}

proc ce_device {x y sb base coll} {
    set sc [expr {-$sb}]
    rect m1 [expr {$x - 0.3}] [expr {$y + $sb * 1.02}] [expr {$x + 0.3}] [far $base $y]
    set mid [middle $base]
    # two to four cuts a level, because one cut is 9 ohm and a side has sixteen bases
    stack [expr {$x - 0.51}] [expr {$mid - 0.41}] [expr {$x + 0.51}] [expr {$mid + 0.41}] m1 m5
    rect m1 [expr {$x - 0.6}] [expr {$y + $sc * 1.01}] [expr {$x + 0.6}] [far $coll $y]
    stack [expr {$x - 0.45}] [expr {[lindex $coll 0] + 0.1}] [expr {$x + 0.45}] [expr {[lindex $coll 1] - 0.1}] m1 m2

    # emitter up to its strap
    set mid [middle $coll]
    stack [expr {$x - 0.45}] [expr {$y - 0.35}] [expr {$x + 0.45}] [expr {$y + 0.35}] m2 m5
    stack [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}] m5 m6
    rect m6 [expr {$x - 0.95}] [expr {$y - $sc * 0.8}] [expr {$x + 0.95}] [expr {$mid + $sc * 0.95}]
    rect via6 [expr {$x - 0.95}] [expr {$mid - 0.95}] [expr {$x + 0.95}] [expr {$mid + 0.95}]
}

# reference connections
# Ground, bias and base lines run down the middle of the rows to the base resistors.
proc ref_device {x y sb xb} {
    set sc [expr {-$sb}]
    stack [expr {$x - 0.2}] [expr {$y - 0.35}] [expr {$x + 0.2}] [expr {$y + 0.35}] m2 m3
    rect m1 [expr {$x - 1.35}] [expr {$y + $sc * 1.01}] [expr {$x - 0.6}] [expr {$y + $sc * 1.6}]
    stack [expr {$x - 1.15}] [expr {$y + $sc * 1.25}] [expr {$x - 0.85}] [expr {$y + $sc * 1.5}] m1 m3
    rect m1 [expr {$x + 0.6}] [expr {$y + $sb * 1.02}] [expr {$xb + 0.35}] [expr {$y + $sb * 1.6}]
    stack [expr {$xb - 0.15}] [expr {$y + $sb * 1.25}] [expr {$xb + 0.15}] [expr {$y + $sb * 1.5}] m1 m3
}

foreach y $ce_y flip $ce_flip row {1 2 3 4} {
    set sb [expr {$flip ? 1.0 : -1.0}]
    set base $base_track([expr {($row + 1) / 2}])
    set coll $coll_track([expr {$row / 2}])
    set i 0
    foreach role $ce_pattern {
        set x [expr {($i - 5) * 5.8}]
        place npn13G2_nx1 $x $y [expr {$flip ? "v" : "0"}]
        switch $role {
            dummy {
                short_dummy 1 $x $y [expr {-$sb}]
                stack [expr {$x - 0.45}] [expr {$y - 0.35}] [expr {$x + 0.45}] [expr {$y + 0.35}] m2 m3
            }
            ref {
                ref_device $x $y $sb [lindex $bundle_base [expr {$row - 1}]]
                lappend base_pad [expr {$y + max($sb * 1.6, $sb * 1.15)}]
            }
            default {
                ce_device $x $y $sb [dict get $base $role] [dict get $coll $role]
            }
        }
        incr i
    }
}

# tracks, spines, risers and joins
foreach side {p n} {
    set high -1e9
    foreach channel {1 2} {
        set track [dict get $base_track($channel) $side]
        rect m5 [mirror $side [lindex $base_span 0]] [lindex $track 0] [mirror $side [lindex $base_span 1]] [lindex $track 1]
        set high [expr {max($high, [lindex $track 1])}]
    }
    set x [mirror $side $spine_x]
    rect m5 [expr {$x - 0.5}] 68.15 [expr {$x + 0.5}] $high

    set low 1e9
    set high -1e9
    foreach channel {0 1 2} {
        set track [dict get $coll_track($channel) $side]
        rect m2 [mirror $side [lindex $coll_span 0]] [lindex $track 0] [mirror $side [lindex $coll_span 1]] [lindex $track 1]
        set mid [middle $track]
        rect m7 [mirror $side [lindex $strap_span 0]] [expr {$mid - 1.0}] [mirror $side [lindex $strap_span 1]] [expr {$mid + 1.0}]
        set low [expr {min($low, $mid)}]
        set high [expr {max($high, $mid)}]
        lappend coll_edges($side) {*}$track
    }
    set x [mirror $side $riser_x]
    rect m2 [expr {$x - 0.75}] [tcl::mathfunc::min {*}$coll_edges($side)] [expr {$x + 0.75}] [tcl::mathfunc::max {*}$coll_edges($side)]
    set x [mirror $side $join_x]
    rect m7 [expr {$x - 1.0}] [expr {$low - 1.0}] [expr {$x + 1.0}] [expr {$high + 1.0}]
}

# bias line and ground band
# The bias line (IBC) crosses the tile on Metal4 and the ground band stays 1.5 um from the lowest
# collector track, because collector coupling into the shared bias line lowers mu_cm.
lassign $strip s1 s2
rect m4 [expr {-$pitch / 2}] $s1 [expr {$pitch / 2}] $s2
rect m2 [expr {-$gnd_x - 0.5}] 68.6 [expr {$gnd_x + 0.5}] 69.4
foreach x [list -$gnd_x 0.0 $gnd_x] {
    stack [expr {$x - 0.3}] 68.7 [expr {$x + 0.3}] 69.3 m2 m3
}
stack -1.15 [expr {$s1 + 0.2}] -0.85 [expr {$s2 - 0.2}] m3 m4

# ballasts to the spine feet
foreach side {p n} {
    set x [mirror $side -36.5]
    place $ballast $x [expr {$s2 + 1.75}]
    rect m1 [expr {$x - 0.3}] [expr {$s1 + 0.1}] [expr {$x + 0.3}] [expr {$s2 + 0.9}]
    stack [expr {$x - 0.2}] [expr {$s1 + 0.2}] [expr {$x + 0.2}] [expr {$s2 - 0.2}] m1 m4
    rect m1 [expr {$x - 0.3}] [expr {$s2 + 2.7}] [expr {$x + 0.3}] [expr {$s2 + 3.6}]
    stack [expr {$x - 0.2}] [expr {$s2 + 3.1}] [expr {$x + 0.2}] [expr {$s2 + 3.5}] m1 m5
    rect m5 $x [expr {$s2 + 3.0}] [mirror $side $spine_x] [expr {$s2 + 3.6}]
}

# cascode row
# Bases face the common-emitter rows, so the emitter risers cross no output. Origins step by
# 1.85 um an emitter plus 5.8 um, which centres the row at -25.6 um.
set cb_y [expr {$y4 + 12.5}]
set cascode_track [band $cb_y -4.0 -1.5]
set out_track(p) [band $cb_y 2.35 4.85]
set out_track(n) [band $cb_y 8.0 10.5]
set out_x(p) -15.75
set out_x(n) 15.75
lassign $cascode_track ct1 ct2
set x -25.6
foreach {nx role} {1 dummy 4 p 4 n 4 n 4 p 1 dummy} {
    place npn13G2_nx$nx $x $cb_y
    set right [expr {$x + 1.85 * ($nx - 1)}]
    if {$role eq "dummy"} {
        short_dummy 1 $x $cb_y 1
        stack [expr {$x - 0.45}] [expr {$cb_y - 0.35}] [expr {$x + 0.45}] [expr {$cb_y + 0.35}] m2 m3
        rect m3 $x [expr {$cb_y - 0.5}] [expr {$x < 0 ? -$gnd_x - 0.5 : $gnd_x + 0.5}] [expr {$cb_y + 0.5}]
    } else {
        rect m1 [expr {$x - 0.6}] [expr {$cb_y - 1.02}] [expr {$right + 0.6}] $ct1
        stack [expr {$x - 0.45}] [expr {$ct1 + 0.2}] [expr {$right + 0.45}] [expr {$ct2 - 0.2}] m1 m2

        # emitters down, outputs up
        set track [dict get $coll_track(2) $role]
        stack [expr {$x - 0.7}] [expr {$cb_y - 0.55}] [expr {$right + 0.7}] [expr {$cb_y + 0.45}] m2 m3
        rect m3 [expr {$x - 0.8}] [expr {$cb_y + 0.55}] [expr {$right + 0.8}] [lindex $track 0]
        stack [expr {$x - 0.7}] [expr {[lindex $track 0] + 0.1}] [expr {$right + 0.7}] [expr {[lindex $track 1] - 0.1}] m2 m3
        lassign $out_track($role) low high
        rect m1 [expr {$x - 0.6}] [expr {$cb_y + 1.02}] [expr {$right + 0.6}] [expr {$high - 0.3}]
        stack [expr {$x - 0.4}] [expr {$low + 0.25}] [expr {$right + 0.4}] [expr {$high - 0.35}] m1 m7
        lappend out_span($role) [expr {$x - 0.6}] [expr {$right + 0.6}]
    }
    set x [expr {$right + 5.8}]
}
foreach side {p n} {
    lassign $out_track($side) low high
    set xs [concat $out_span($side) [expr {$out_x($side) - 1.0}] [expr {$out_x($side) + 1.0}]]
    rect m7 [tcl::mathfunc::min {*}$xs] $low [tcl::mathfunc::max {*}$xs] $high
}
rect m2 -32.3 $ct1 47.2 $ct2

# ground columns over the dummies
foreach x [list -$gnd_x $gnd_x] {
    rect m3 [expr {$x - 0.5}] 68.6 [expr {$x + 0.5}] [expr {$cb_y + 0.5}]
}

# reference lines
rect m3 -0.2 68.6 0.2 [expr {$y4 + 0.35}]
rect m3 -1.2 30.2 -0.8 [expr {$y4 + 1.6}]

# base resistors under the line bypass
set i 0
foreach xb $bundle_base top $base_pad {
    set xr [expr {1.0 + 1.6 * $i}]
    set jog [expr {50.0 + 0.8 * $i}]
    place $base_resistor $xr 40.0
    rect m3 [expr {$xb - 0.2}] [expr {$jog - 0.2}] [expr {$xb + 0.2}] $top
    rect m3 [expr {$xb - 0.2}] [expr {$jog - 0.2}] [expr {$xr + 0.2}] [expr {$jog + 0.2}]
    rect m3 [expr {$xr - 0.2}] 49.3 [expr {$xr + 0.2}] [expr {$jog + 0.2}]
    rect m1 [expr {$xr - 0.25}] 49.05 [expr {$xr + 0.25}] 49.8
    stack [expr {$xr - 0.15}] 49.4 [expr {$xr + 0.15}] 49.7 m1 m3
    rect m1 [expr {$xr - 0.25}] 30.2 [expr {$xr + 0.25}] 30.95
    stack [expr {$xr - 0.15}] 30.3 [expr {$xr + 0.15}] 30.6 m1 m2
    incr i
}
rect m2 -10.5 30.2 6.2 30.7
stack -1.15 30.3 -0.85 30.6 m2 m3

# input dc blocks
set dc_y {27.5 54.5}
lassign $dc_y dc1 dc2
foreach side {p n} {
    set cx [mirror $side -33.4]
    foreach cy $dc_y {
        place $block_cap $cx $cy
    }
    rect m5 [expr {$cx - 13.35}] [expr {$dc1 + 13.0}] [expr {$cx + 13.35}] [expr {$dc2 - 13.0}]
    rect m6 [expr {$cx - 12.55}] [expr {$dc1 + 12.0}] [expr {$cx + 12.55}] [expr {$dc2 - 12.0}]
    rect m5 [expr {$cx - 1.5}] [expr {$dc1 - 16.9}] [expr {$cx + 1.5}] [expr {$dc1 - 13.0}]
    stack [expr {$cx - 0.95}] [expr {$dc1 - 16.7}] [expr {$cx + 0.95}] [expr {$dc1 - 14.8}] m5 m7
    rect m7 [expr {$cx - 1.5}] 0.0 [expr {$cx + 1.5}] [expr {$dc1 - 14.8}]

    # The base feed runs on TopMetal1 over the spine and drops into each base track through two
    # TopVia1 cuts, so the thin Metal5 spine carries no RF current.
    set x [mirror $side $spine_x]
    set drops [lmap channel {1 2} {middle [dict get $base_track($channel) $side]}]
    rect m6 [expr {$x - 1.2}] [expr {$dc2 + 12.0}] [expr {$x + 1.2}] [expr {max(69.4, [tcl::mathfunc::max {*}$drops] + 0.8)}]
    foreach y [list 68.6 {*}$drops] {
        stack [expr {$x - 0.75}] [expr {$y - 0.35}] [expr {$x + 0.75}] [expr {$y + 0.35}] m5 m6
    }
}

# bias-line bypass
set line_y {23.0 50.6}
foreach cy $line_y {
    place $line_cap 0.0 $cy
}
rect m5 -13.5 36.2 13.5 37.4
rect m6 -12.7 35.5 12.7 38.1
rect m5 4.0 63.6 6.0 68.0
stack 4.1 67.4 5.9 67.9 m2 m5
rect m2 4.0 67.3 6.0 69.4
rect m6 -7.0 62.6 -5.0 65.65
stack -6.35 64.5 -5.65 65.2 m4 m6
rect m4 -6.5 64.4 -5.5 $s2

# cascode-base switch and damping resistor
# The drain line runs under the buses and up the tile edge, clear of the input dc blocks.
set sx 5.0
set sy 17.5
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
rect m3 -4.6 [expr {$sy + 1.9}] 16.5 [expr {$sy + 4.6}]
rect m3 [expr {$sx - 4.2}] [expr {$sy - 4.6}] [expr {$sx + 4.2}] [expr {$sy - 1.9}]
rect m1 [expr {$sx - 4.49}] [expr {$sy - 6.6}] [expr {$sx + 4.49}] [expr {$sy - 5.51}]
stack [expr {$sx - 1.0}] [expr {$sy - 6.5}] [expr {$sx + 1.0}] [expr {$sy - 6.1}] m1 m4
rect m3 [expr {$sx - 1.2}] [expr {$sy - 6.6}] [expr {$sx + 1.2}] [expr {$sy - 1.9}]
to_bus [expr {$sx - 1.1}] [expr {$sx + 1.1}] $bus(vcc) [expr {$sy - 6.0}]
stack [expr {$sx - 6.4}] [expr {$sy - 5.65}] [expr {$sx - 5.6}] [expr {$sy - 5.25}] m2 m4
to_bus [expr {$sx - 6.5}] [expr {$sx - 5.5}] $bus(enb) [expr {$sy - 5.15}]
rect m3 15.5 4.2 16.5 [expr {$sy + 4.6}]
rect m3 15.5 4.2 49.8 4.8
rect m3 49.0 4.2 49.8 [expr {$ct1 - 0.7}]

set damp_y [expr {$ct1 + 1.25}]
place $damping 48.9 $damp_y
rect m2 46.9 [expr {$damp_y + 0.5}] 49.33 $ct2
rect m2 48.47 [expr {$ct1 - 1.7}] 49.33 [expr {$damp_y - 0.7}]
stack 48.5 [expr {$ct1 - 1.6}] 49.3 [expr {$ct1 - 0.8}] m2 m3

# power-down clamps
foreach {target cx} {vbb -9.5 vcb -3.6} {
    set cy 14.0
    place $clamp $cx $cy
    rect m2 [expr {$cx - 0.4}] [expr {$cy + 0.7}] [expr {$cx + 0.4}] [expr {$cy + 1.3}]
    rect m2 [expr {$cx - 2.6}] [expr {$cy + 1.0}] [expr {$cx + 0.4}] [expr {$cy + 1.3}]
    rect m2 [expr {$cx - 0.4}] [expr {$cy - 1.0}] [expr {$cx + 0.4}] [expr {$cy - 0.7}]
    stack [expr {$cx - 2.5}] [expr {$cy + 0.9}] [expr {$cx - 1.7}] [expr {$cy + 1.5}] m2 m4
    to_bus [expr {$cx - 2.6}] [expr {$cx - 1.6}] $bus(enb) [expr {$cy + 1.6}]
    rect via2 [expr {$cx - 0.515}] [expr {$cy - 0.3}] [expr {$cx - 0.315}] [expr {$cy + 0.3}]
    rect via2 [expr {$cx + 0.315}] [expr {$cy - 0.3}] [expr {$cx + 0.515}] [expr {$cy + 0.3}]
    rect m3 [expr {$cx + 0.25}] [expr {$cy - 1.9}] [expr {$cx + 1.0}] [expr {$cy + 0.4}]
    rect m1 [expr {$cx - 1.0}] [expr {$cy - 1.9}] [expr {$cx + 1.0}] [expr {$cy - 1.17}]
    stack [expr {$cx + 0.35}] [expr {$cy - 1.8}] [expr {$cx + 0.9}] [expr {$cy - 1.4}] m1 m4
    to_bus [expr {$cx + 0.25}] [expr {$cx + 1.0}] $bus(gnd) [expr {$cy - 1.3}]
    if {$target eq "vbb"} {
        rect m3 [expr {$cx - 0.9}] [expr {$cy - 0.4}] [expr {$cx - 0.3}] 30.7
        stack [expr {$cx - 0.8}] 30.3 [expr {$cx - 0.4}] 30.6 m2 m3
    } else {
        rect m3 [expr {$cx - 0.9}] [expr {$cy - 0.4}] [expr {$cx - 0.3}] [expr {$sy + 2.5}]
    }
}

# cascode-base bypass
# Bottom plates of a row are joined on Metal5, top plates of all six on TopMetal1.
set cap_y [expr {$cb_y + 11.5}]
set top_y [expr {$cap_y + 63.5}]
foreach {side cy} [list p [expr {$cap_y + 15.5}] n [expr {$cap_y + 47.5}]] {
    foreach cx {-31.5 0.0 31.5} {
        place $bypass_cap $cx $cy
    }
    foreach cx {-15.75 15.75} {
        rect m5 [expr {$cx - 0.75}] [expr {$cy - 14.0}] [expr {$cx + 0.75}] [expr {$cy + 14.0}]
    }
    rect m6 -44.0 [expr {$cy - 2.0}] 44.0 [expr {$cy + 2.0}]
}
foreach cx {-31.5 0.0 31.5} {
    rect m6 [expr {$cx - 2.0}] [expr {$cap_y + 3.0}] [expr {$cx + 2.0}] [expr {$cap_y + 60.0}]
}
foreach cx {-31.5 31.5} {
    stack [expr {$cx - 0.8}] [expr {$ct1 + 0.4}] [expr {$cx + 0.8}] [expr {$ct2 - 0.4}] m2 m6
    rect m6 [expr {$cx - 1.5}] $ct1 [expr {$cx + 1.5}] [expr {$cap_y + 5.0}]
}

# bypass damping resistors
# Via4 must stay 0.81 um from a MIM, so a Metal5 tab takes each row's bottom plates out to the
# stack. The p row's resistor sits below the joint of two plates, because the n outputs take the
# space under the middle one. The near head gets two more Via1 rows, because the generator's single
# row is about 0.4 ohm and these cost no length.
foreach {side x edge dir} [list p -15.75 $cap_y -1 n 0.0 [expr {$top_y - 0.5}] 1] {
    foreach {layer low high} {m5 -0.2 1.4 m1 0.15 1.305 m2 2.455 3.0} {
        rect $layer [expr {$x - $damping_width / 2}] [expr {$edge + $dir * $low}] [expr {$x + $damping_width / 2}] [expr {$edge + $dir * $high}]
    }
    foreach {from to high} {m2 m5 1.3 m1 m2 0.86} {
        stack [expr {$x - $damping_width / 2 + 0.1}] [expr {$edge + $dir * 0.25}] [expr {$x + $damping_width / 2 - 0.1}] [expr {$edge + $dir * $high}] $from $to
    }
    place $bypass_damping $x [expr {$edge + $dir * 1.9}]
    set return_pin($side) [list $x [expr {$edge + $dir * 2.7}]]
}

# outputs north on TopMetal2
foreach side {p n} {
    set x $out_x($side)
    rect m7 [expr {$x - 1.0}] [lindex $out_track($side) 0] [expr {$x + 1.0}] $top_y
}

# array of four tiles
# Tiles 3 and 4 are mirrored about the centre line, where the interstage arrives.
load pa_array
set centres {-150.0 -50.0 50.0 150.0}
foreach centre $centres mirror {0 0 1 1} {
    place pa_tile $centre 0.0 [expr {$mirror ? "h" : "0"}]
}

# port positions
set cell 1
foreach centre $centres mirror {0 0 1 1} {
    set s [expr {$mirror ? -1 : 1}]
    foreach side {p n} {
        set name [string toupper $side]
        set port(I$cell$name) [list m7 [expr {$centre + $s * [mirror $side -33.4]}] 0.5]
        set port(O$cell$name) [list m7 [expr {$centre + $s * $out_x($side)}] [expr {$top_y - 0.5}]]
        set port(E$cell$name) [list m7 [expr {$centre + $s * [mirror $side $join_x]}] [middle [dict get $coll_track(1) $side]]]
    }
    foreach side {p n} {
        lassign $return_pin($side) x y
        set port(B$cell[string toupper $side]) [list m2 [expr {$centre + $s * $x}] $y]
    }
    incr cell
}
set port(IBC) [list m4 -190.0 [middle $strip]]
foreach name {ENA ENB VCC GND} {
    set port($name) [list m5 -199.0 [middle $bus([string tolower $name])]]
}

# labels in schematic port order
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
