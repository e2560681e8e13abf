# first upward crossing of values through levels
proc rising_edge {times values levels} {
    set previous [expr {[lindex $values 0] - [lindex $levels 0]}]
    for {set index 1} {$index < [llength $times]} {incr index} {
        set distance [expr {[lindex $values $index] - [lindex $levels $index]}]
        if {$previous < 0 && $distance >= 0} {
            set t0 [lindex $times $index-1]
            set t1 [lindex $times $index]
            return [expr {$t0 + ($t1 - $t0) * (-$previous) / ($distance - $previous)}]
        }
        set previous $distance
    }
    error "no rising edge found"
}

# last time outside final +/- band * final
proc settling_time {times values final band} {
    set limit [expr {$band * abs($final)}]
    set last -1
    for {set index [expr {[llength $values] - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $values $index] - $final) > $limit} {
            set last $index
            break
        }
    }
    if {$last < 0} {
        error "never leaves its settling band"
    }
    if {$last == [llength $values] - 1} {
        error "still outside its settling band at the end of the record"
    }
    set v0 [lindex $values $last]
    set v1 [lindex $values $last+1]
    set level [expr {$v0 > $final ? $final + $limit : $final - $limit}]
    set t0 [lindex $times $last]
    set t1 [lindex $times $last+1]
    expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}
}
