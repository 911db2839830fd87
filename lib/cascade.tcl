# ============================================================================
# cascade.tcl    NGD, PGD, NGD cascade of the integrated shifter
# ============================================================================

source [file join [file dirname [info script]] twoport.tcl]

namespace eval cascade {
    variable z0 50.0
}

# ---------------------------------------------------------------- elements

# spiral pi-model as a two-port, LA on the left
#   sp: dict with L R Cox Cw and optional lfeed rfeed oxide
proc cascade::spiral_abcd {w sp} {
    set core [list [dict get $sp R] [expr {$w*[dict get $sp L]}]]
    if {[dict get $sp Cw] > 0.0} {
        set core [complex::par $core [twoport::zc $w [dict get $sp Cw]]]
    }
    set parts {}
    if {[dict exists $sp lfeed]} {
        lappend parts [twoport::series [list [dict get $sp rfeed] [expr {$w*[dict get $sp lfeed]}]]]
    }
    set oxide [expr {[dict exists $sp oxide] ? [dict get $sp oxide] : 1}]
    set half [twoport::yc $w [expr {$oxide ? [dict get $sp Cox]/2.0 : 0.0}]]
    lappend parts [twoport::shunt $half] [twoport::series $core] [twoport::shunt $half]
    twoport::cascade {*}$parts
}

# input impedance of a spiral with LB grounded
proc cascade::spiral_grounded {w sp} {
    lassign [spiral_abcd $w $sp] a b c d
    complex::div $b $d
}

# NGD branch: cap, resistor, spiral to ground
#   ngd: dict c r spiral
proc cascade::ngd_impedance {w ngd} {
    set z [twoport::zc $w [dict get $ngd c]]
    set z [complex::add $z [list [dict get $ngd r] 0.0]]
    complex::add $z [spiral_grounded $w [dict get $ngd spiral]]
}

# ---------------------------------------------------------------- block

# design: dict cp (per node), cnode (per node, optional), pi (spiral dict),
# ngd (branch dict) and ngd2 (output side, optional, else as ngd)
proc cascade::block_abcd {f design} {
    set w [expr {2.0*acos(-1.0)*$f}]
    set cnode [expr {[dict exists $design cnode] ? [dict get $design cnode] : 0.0}]
    set ynode [twoport::yc $w [expr {[dict get $design cp] + $cnode}]]
    set yin [complex::inv [ngd_impedance $w [dict get $design ngd]]]
    set out [expr {[dict exists $design ngd2] ? "ngd2" : "ngd"}]
    set yout [complex::inv [ngd_impedance $w [dict get $design $out]]]
    twoport::cascade [twoport::shunt [complex::add $ynode $yin]] \
        [spiral_abcd $w [dict get $design pi]] \
        [twoport::shunt [complex::add $ynode $yout]]
}

proc cascade::block_s {f design} {
    variable z0
    twoport::to_s [block_abcd $f $design] $z0
}

# ---------------------------------------------------------------- band

proc cascade::band {{start 4.93e9} {stop 6.67e9} {points 175}} {
    set fs {}
    for {set i 0} {$i < $points} {incr i} {
        lappend fs [expr {$start + ($stop - $start)*$i/($points - 1)}]
    }
    return $fs
}

# sweep: list of {f s11 s21 s22}, complex pairs
proc cascade::sweep {design {fs {}}} {
    if {![llength $fs]} {
        set fs [band]
    }
    set rows {}
    foreach f $fs {
        set s [block_s $f $design]
        lappend rows [list $f [dict get $s s11] [dict get $s s21] [dict get $s s22]]
    }
    return $rows
}

# band figures as the sp bench prints them, from a sweep
proc cascade::figures {rows fn} {
    if {[llength $rows] < 3} {
        error "band figures need at least three points, got [llength $rows]"
    }
    set pi [expr {acos(-1.0)}]
    set previous ""
    set phases {}
    set offset 0.0
    set fprev ""
    foreach row $rows {
        if {[llength $row] != 4} {
            error "band figures: malformed point '$row'"
        }
        lassign $row f s11 s21 s22
        if {![string is double -strict $f] || ($fprev ne "" && $f <= $fprev)} {
            error "band figures: frequencies must rise, got '$f'"
        }
        set fprev $f
        set p [complex::arg $s21]
        if {$previous ne ""} {
            while {$p + $offset - $previous > $pi}  { set offset [expr {$offset - 2*$pi}] }
            while {$p + $offset - $previous < -$pi} { set offset [expr {$offset + 2*$pi}] }
        }
        set previous [expr {$p + $offset}]
        lappend phases $previous
        lappend s21db [complex::db $s21]
        lappend s11db [complex::db $s11]
        lappend s22db [complex::db $s22]
        lappend fs $f
    }

    # point at fn, exact or between two points
    set first [lindex $fs 0]
    set last [lindex $fs end]
    if {$fn < $first || $fn > $last} {
        error "band figures: fn $fn outside the sweep $first to $last"
    }
    set k 0
    while {$k < [llength $fs] - 2 && [lindex $fs [expr {$k + 1}]] < $fn} {
        incr k
    }
    set fa [lindex $fs $k]
    set fb [lindex $fs [expr {$k + 1}]]
    set t [expr {($fn - $fa)/($fb - $fa)}]
    set phase_fn [expr {(1 - $t)*[lindex $phases $k] + $t*[lindex $phases $k+1]}]
    set s21_fn [expr {(1 - $t)*[lindex $s21db $k] + $t*[lindex $s21db $k+1]}]

    # principal value of the phase at fn
    set phase_fn_deg [expr {$phase_fn*180.0/$pi}]
    while {$phase_fn_deg > 180.0}   { set phase_fn_deg [expr {$phase_fn_deg - 360.0}] }
    while {$phase_fn_deg <= -180.0} { set phase_fn_deg [expr {$phase_fn_deg + 360.0}] }

    set dev 0.0
    foreach p $phases {
        set dev [expr {max($dev, abs($p - $phase_fn)*180.0/$pi)}]
    }
    dict create \
        phase_fn_deg  $phase_fn_deg \
        phase_dev_deg $dev \
        s21_fn_db     $s21_fn \
        s21_ripple_db [expr {[tcl::mathfunc::max {*}$s21db] - [tcl::mathfunc::min {*}$s21db]}] \
        s11_max_db    [tcl::mathfunc::max {*}$s11db] \
        s22_max_db    [tcl::mathfunc::max {*}$s22db]
}
