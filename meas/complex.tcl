# complex numbers as {re im}

proc complex_add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc complex_subtract {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "division by a complex zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc complex_scale {a factor} {
    list [expr {[lindex $a 0] * $factor}] [expr {[lindex $a 1] * $factor}]
}

proc complex_conjugate {a} {
    list [lindex $a 0] [expr {-[lindex $a 1]}]
}

proc complex_magnitude {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}
