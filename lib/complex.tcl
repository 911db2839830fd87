# ============================================================================
# complex.tcl    complex arithmetic on {re im} pairs
# ============================================================================

namespace eval complex {
    namespace export *
}

proc complex::make {re {im 0.0}} {
    list [expr {double($re)}] [expr {double($im)}]
}

proc complex::re {z} { lindex $z 0 }
proc complex::im {z} { lindex $z 1 }

proc complex::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc complex::sub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc complex::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc complex::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set den [expr {$br*$br + $bi*$bi}]
    if {$den == 0.0} {
        error "complex division by zero"
    }
    list [expr {($ar*$br + $ai*$bi)/$den}] [expr {($ai*$br - $ar*$bi)/$den}]
}

proc complex::scale {a k} {
    lassign $a ar ai
    list [expr {$ar*$k}] [expr {$ai*$k}]
}

proc complex::inv {a} {
    div {1.0 0.0} $a
}

proc complex::neg {a} {
    lassign $a ar ai
    list [expr {-$ar}] [expr {-$ai}]
}

proc complex::abs {a} {
    lassign $a ar ai
    expr {hypot($ar, $ai)}
}

# angle in radians, principal value
proc complex::arg {a} {
    lassign $a ar ai
    expr {atan2($ai, $ar)}
}

proc complex::db {a} {
    expr {20.0*log10([abs $a])}
}

proc complex::deg {a} {
    expr {[arg $a]*180.0/acos(-1.0)}
}

# parallel combination of two impedances
proc complex::par {a b} {
    div [mul $a $b] [add $a $b]
}
