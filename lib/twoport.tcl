# ============================================================================
# twoport.tcl    ABCD two-ports, cascade and S-parameters
# ============================================================================

source [file join [file dirname [info script]] complex.tcl]

namespace eval twoport {}

# ABCD matrices are flat lists {A B C D} of complex pairs

proc twoport::series {z} {
    list {1.0 0.0} $z {0.0 0.0} {1.0 0.0}
}

proc twoport::shunt {y} {
    list {1.0 0.0} {0.0 0.0} $y {1.0 0.0}
}

proc twoport::cascade {args} {
    set m [list {1.0 0.0} {0.0 0.0} {0.0 0.0} {1.0 0.0}]
    foreach n $args {
        lassign $m a b c d
        lassign $n e f g h
        set m [list \
            [complex::add [complex::mul $a $e] [complex::mul $b $g]] \
            [complex::add [complex::mul $a $f] [complex::mul $b $h]] \
            [complex::add [complex::mul $c $e] [complex::mul $d $g]] \
            [complex::add [complex::mul $c $f] [complex::mul $d $h]]]
    }
    return $m
}

# S-parameters for equal real port impedances z0: dict s11 s12 s21 s22
proc twoport::to_s {m z0} {
    lassign $m a b c d
    set bz [complex::scale $b [expr {1.0/$z0}]]
    set cz [complex::scale $c $z0]
    set den [complex::add [complex::add $a $bz] [complex::add $cz $d]]
    set det [complex::sub [complex::mul $a $d] [complex::mul $b $c]]
    dict create \
        s11 [complex::div [complex::sub [complex::add $a $bz] [complex::add $cz $d]] $den] \
        s12 [complex::div [complex::scale $det 2.0] $den] \
        s21 [complex::div {2.0 0.0} $den] \
        s22 [complex::div [complex::sub [complex::add [complex::neg $a] $bz] [complex::sub $cz $d]] $den]
}

# impedance and admittance of lumped elements at angular frequency w
proc twoport::zl {w l} { list 0.0 [expr {$w*$l}] }
proc twoport::zc {w c} { list 0.0 [expr {-1.0/($w*$c)}] }
proc twoport::yc {w c} { list 0.0 [expr {$w*$c}] }

# group delay of S21 from a central difference of its unwrapped phase
proc twoport::group_delay {s21_of_f f {df 1e6}} {
    set pa [complex::arg [{*}$s21_of_f [expr {$f - $df}]]]
    set pb [complex::arg [{*}$s21_of_f [expr {$f + $df}]]]
    set dp [expr {$pb - $pa}]
    set pi [expr {acos(-1.0)}]
    while {$dp > $pi}  { set dp [expr {$dp - 2*$pi}] }
    while {$dp < -$pi} { set dp [expr {$dp + 2*$pi}] }
    expr {-$dp/(2*$pi*2*$df)}
}

# Shortest %g text that reads back as the same double, with no exponent
# below 1e17 where %g would give one (5e+01). The Touchstone frequencies
# and the ngspice deck's sweep are both written this way, because a sweep
# end rounded to fewer digits than the Touchstone file holds moved the
# ngspice grid 1.1e-9 off the Tcl grid at 2.4 GHz.
proc twoport::exact {value} {
    for {set digits 1} {$digits <= 17} {incr digits} {
        set text [format %.${digits}g $value]
        if {$text == $value && !([string match *e+* $text] && abs($value) < 1e17)} {
            return $text
        }
    }
    format %.17g $value
}

# Touchstone 1.0 text of a two-port, real and imaginary parts
#   points: list of {f s11 s21 s12 s22}; comments: lines without the "!"
proc twoport::touchstone {points z0 comments} {
    set lines [lmap line $comments {string cat "! " $line}]
    lappend lines "# Hz S RI R [format %g $z0]"
    foreach point $points {
        lassign $point f s11 s21 s12 s22
        set line [format %-18s [exact $f]]
        foreach s [list $s11 $s21 $s12 $s22] {
            append line [format " % .12e % .12e" {*}$s]
        }
        lappend lines $line
    }
    join $lines \n
}
