# ============================================================================
# grid.tcl    size checks and painting shared by the leaf cells
# ============================================================================

namespace eval leaf {}

# a length in um on the 5 nm grid and within low to high, or an error
# naming the cell kind and the argument
proc leaf::grid_value {kind name value low high} {
    if {![string is double -strict $value]} {
        error "$kind: $name must be a number in um, got \"$value\""
    }
    set steps [expr {$value*200.0}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$kind: $name = $value um is off the 5 nm grid"
    }
    if {$value < $low - 1e-9 || $value > $high + 1e-9} {
        error "$kind: $name = $value um is outside $low to $high um"
    }
    expr {round($steps)/200.0}
}

proc leaf::rect {type x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    paint $type
}
