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
    if {[dict exists $design coupling]} {
        return [twoport::to_s [coupled_abcd $f $design] $z0]
    }
    twoport::to_s [block_abcd $f $design] $z0
}

# ---------------------------------------------------------------- coupled block

# The spiral cores couple across branches, so the coupled block is solved
# on its nodes: RF_IN, RF_OUT and the three cores' LA ends. design holds
# coupling, a dict of the mutual inductances xlp_xln1, xlp_xln2 and
# xln1_xln2 in henry, signed for currents from LA to LB.
proc cascade::coupled_abcd {f design} {
    set w [expr {2.0*acos(-1.0)*$f}]
    set cnode [expr {[dict exists $design cnode] ? [dict get $design cnode] : 0.0}]
    set out [expr {[dict exists $design ngd2] ? "ngd2" : "ngd"}]
    set branches [list pi [dict get $design pi] ngd1 [dict get $design ngd spiral] \
        ngd2 [dict get $design $out spiral]]

    # nodes 0 RF_IN, 1 RF_OUT, 2 to 4 the LA ends; -1 is ground
    set y [cmatrix 5]
    set ynode [twoport::yc $w [expr {[dict get $design cp] + $cnode}]]
    set y [stamp $y 0 -1 $ynode]
    set y [stamp $y 1 -1 $ynode]
    set ends {pi 2 ngd1 3 ngd2 4}
    set lb {pi 1 ngd1 -1 ngd2 -1}
    set join {pi 0 ngd1 0 ngd2 1}
    foreach {key sp} $branches {
        set a [dict get $ends $key]
        set b [dict get $lb $key]
        set series {0.0 0.0}
        if {[dict exists $sp lfeed]} {
            set series [list [dict get $sp rfeed] [expr {$w*[dict get $sp lfeed]}]]
        }
        if {$key ne "pi"} {
            set cell [dict get $design [expr {$key eq "ngd1" ? "ngd" : $out}]]
            set series [complex::add $series [twoport::zc $w [dict get $cell c]]]
            set series [complex::add $series [list [dict get $cell r] 0.0]]
        }
        # with no feed the core starts at the RF node itself
        if {$series eq {0.0 0.0}} {
            set a [dict get $join $key]
            dict set ends $key $a
        } else {
            set y [stamp $y [dict get $join $key] $a [complex::inv $series]]
        }
        set oxide [expr {[dict exists $sp oxide] ? [dict get $sp oxide] : 1}]
        set half [twoport::yc $w [expr {$oxide ? [dict get $sp Cox]/2.0 : 0.0}]]
        set y [stamp $y $a -1 $half]
        set y [stamp $y $b -1 $half]
        if {[dict get $sp Cw] > 0.0} {
            set y [stamp $y $a $b [twoport::yc $w [dict get $sp Cw]]]
        }
    }

    # coupled cores: their impedance matrix, inverted and stamped
    set keys {pi ngd1 ngd2}
    set names {pi xlp ngd1 xln1 ngd2 xln2}
    set z [cmatrix 3]
    foreach i {0 1 2} {
        set sp [dict get $branches [lindex $keys $i]]
        lset z $i $i [list [dict get $sp R] [expr {$w*[dict get $sp L]}]]
        foreach j {0 1 2} {
            if {$j <= $i} continue
            set pair [dict get $names [lindex $keys $i]]_[dict get $names [lindex $keys $j]]
            if {![dict exists $design coupling $pair]} {
                error "cascade: coupling holds no mutual $pair"
            }
            set m [list 0.0 [expr {$w*[dict get $design coupling $pair]}]]
            lset z $i $j $m
            lset z $j $i $m
        }
    }
    set yc [cinverse $z]
    foreach i {0 1 2} {
        foreach j {0 1 2} {
            set ai [dict get $ends [lindex $keys $i]]
            set bi [dict get $lb [lindex $keys $i]]
            set aj [dict get $ends [lindex $keys $j]]
            set bj [dict get $lb [lindex $keys $j]]
            set v [lindex $yc $i $j]
            set y [add_at $y $ai $aj $v]
            set y [add_at $y $bi $bj $v]
            set y [add_at $y $ai $bj [complex::neg $v]]
            set y [add_at $y $bi $aj [complex::neg $v]]
        }
    }

    # the LA ends reduced away, then Y to ABCD
    set inner {}
    foreach node [dict values $ends] {
        if {$node > 1} {
            lappend inner $node
        }
    }
    set inner [lsort -unique -integer $inner]
    set count [llength $inner]
    set port [lrange [lmap row [lrange $y 0 1] {lrange $row 0 1}] 0 1]
    if {$count} {
        set yii [cmatrix $count]
        for {set i 0} {$i < $count} {incr i} {
            for {set j 0} {$j < $count} {incr j} {
                lset yii $i $j [lindex $y [lindex $inner $i] [lindex $inner $j]]
            }
        }
        set inv [cinverse $yii]
        foreach i {0 1} {
            foreach j {0 1} {
                set v [lindex $port $i $j]
                for {set k 0} {$k < $count} {incr k} {
                    for {set l 0} {$l < $count} {incr l} {
                        set v [complex::sub $v [complex::mul [lindex $y $i [lindex $inner $k]] \
                            [complex::mul [lindex $inv $k $l] [lindex $y [lindex $inner $l] $j]]]]
                    }
                }
                lset port $i $j $v
            }
        }
    }
    lassign [lindex $port 0] y11 y12
    lassign [lindex $port 1] y21 y22
    set det [complex::sub [complex::mul $y11 $y22] [complex::mul $y12 $y21]]
    set minus [complex::neg [complex::inv $y21]]
    list [complex::mul $y22 $minus] $minus [complex::mul $det $minus] [complex::mul $y11 $minus]
}

proc cascade::cmatrix {n} {
    lrepeat $n [lrepeat $n {0.0 0.0}]
}

proc cascade::add_at {m i j v} {
    if {$i < 0 || $j < 0} {
        return $m
    }
    lset m $i $j [complex::add [lindex $m $i $j] $v]
    return $m
}

# admittance y between nodes a and b, -1 being ground
proc cascade::stamp {m a b y} {
    set m [add_at $m $a $a $y]
    set m [add_at $m $b $b $y]
    set m [add_at $m $a $b [complex::neg $y]]
    add_at $m $b $a [complex::neg $y]
}

# Gauss-Jordan inverse of a small complex matrix, largest pivot first
proc cascade::cinverse {m} {
    set n [llength $m]
    set a {}
    for {set i 0} {$i < $n} {incr i} {
        set row [lindex $m $i]
        for {set j 0} {$j < $n} {incr j} {
            lappend row [expr {$i == $j ? {1.0 0.0} : {0.0 0.0}}]
        }
        lappend a $row
    }
    for {set c 0} {$c < $n} {incr c} {
        set best $c
        for {set r $c} {$r < $n} {incr r} {
            if {[complex::abs [lindex $a $r $c]] > [complex::abs [lindex $a $best $c]]} {
                set best $r
            }
        }
        if {[complex::abs [lindex $a $best $c]] == 0.0} {
            error "cascade: singular matrix in the coupled solve"
        }
        set swap [lindex $a $c]
        lset a $c [lindex $a $best]
        lset a $best $swap
        set pivot [complex::inv [lindex $a $c $c]]
        lset a $c [lmap v [lindex $a $c] {complex::mul $v $pivot}]
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c} continue
            set k [lindex $a $r $c]
            if {$k eq {0.0 0.0}} continue
            lset a $r [lmap v [lindex $a $r] p [lindex $a $c] {complex::sub $v [complex::mul $k $p]}]
        }
    }
    lmap row $a {lrange $row $n end}
}

# ---------------------------------------------------------------- band

proc cascade::points {start stop count} {
    set fs {}
    for {set i 0} {$i < $count} {incr i} {
        lappend fs [expr {$start + ($stop - $start)*$i/($count - 1)}]
    }
    return $fs
}

proc cascade::band {{start 4.93e9} {stop 6.67e9} {count 175}} {
    points $start $stop $count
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

# Unwrapped S21 phase of a sweep, radians. Checks that every point has
# four fields and that the frequencies rise.
proc cascade::phases {rows} {
    set pi [expr {acos(-1.0)}]
    set previous ""
    set offset 0.0
    set fprev ""
    set phases {}
    foreach row $rows {
        if {[llength $row] != 4} {
            error "band figures: malformed point '$row'"
        }
        set f [lindex $row 0]
        if {![string is double -strict $f] || ($fprev ne "" && $f <= $fprev)} {
            error "band figures: frequencies must rise, got '$f'"
        }
        set fprev $f
        set p [complex::arg [lindex $row 2]]
        if {$previous ne ""} {
            while {$p + $offset - $previous > $pi}  { set offset [expr {$offset - 2*$pi}] }
            while {$p + $offset - $previous < -$pi} { set offset [expr {$offset + 2*$pi}] }
        }
        set previous [expr {$p + $offset}]
        lappend phases $previous
    }
    return $phases
}

# index of the last point below fn, so fn lies from it to the next
proc cascade::below_fn {fs fn} {
    set k 0
    while {$k < [llength $fs] - 2 && [lindex $fs $k+1] < $fn} {
        incr k
    }
    return $k
}

# value at fn, exact or between two points; what names the caller
proc cascade::at_fn {fs values fn what} {
    set first [lindex $fs 0]
    set last [lindex $fs end]
    if {$fn < $first || $fn > $last} {
        error "$what: fn $fn outside the sweep $first to $last"
    }
    set k [below_fn $fs $fn]
    set fa [lindex $fs $k]
    set fb [lindex $fs $k+1]
    set t [expr {($fn - $fa)/($fb - $fa)}]
    expr {(1 - $t)*[lindex $values $k] + $t*[lindex $values $k+1]}
}

# band figures as the sp bench prints them, from a sweep
proc cascade::figures {rows fn} {
    if {[llength $rows] < 3} {
        error "band figures need at least three points, got [llength $rows]"
    }
    set pi [expr {acos(-1.0)}]
    set phases [phases $rows]
    foreach row $rows {
        lassign $row f s11 s21 s22
        lappend s21db [complex::db $s21]
        lappend s11db [complex::db $s11]
        lappend s22db [complex::db $s22]
        lappend fs $f
    }

    set phase_fn [at_fn $fs $phases $fn "band figures"]
    set s21_fn [at_fn $fs $s21db $fn "band figures"]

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

# ---------------------------------------------------------------- ideal cells, eq. (18) to (21)

# elements: dict lp cp r l c, with r2 l2 c2 where the output NGD cell differs
proc cascade::ideal_pgd {f elements} {
    set w [expr {2.0*acos(-1.0)*$f}]
    set y [twoport::shunt [twoport::yc $w [dict get $elements cp]]]
    twoport::cascade $y [twoport::series [twoport::zl $w [dict get $elements lp]]] $y
}

proc cascade::ideal_ngd {f elements} {
    set w [expr {2.0*acos(-1.0)*$f}]
    set x [expr {$w*[dict get $elements l] - 1.0/($w*[dict get $elements c])}]
    twoport::shunt [complex::inv [list [dict get $elements r] $x]]
}

# elements of the output NGD cell, as r l c
proc cascade::output_cell {elements} {
    set given 0
    foreach key {r2 l2 c2} {
        incr given [dict exists $elements $key]
    }
    switch -- $given {
        0       { return $elements }
        3       { return [dict create r [dict get $elements r2] l [dict get $elements l2] c [dict get $elements c2]] }
        default { error "output NGD cell needs all of r2, l2 and c2" }
    }
}

# part: cps (NGD, PGD, NGD), pgd, ngd (input cell) or ngd2 (output cell);
# r0 is the resistance of both ports
proc cascade::ideal_s {f elements r0 {part cps}} {
    switch -- $part {
        cps {
            set m [twoport::cascade [ideal_ngd $f $elements] [ideal_pgd $f $elements] \
                [ideal_ngd $f [output_cell $elements]]]
        }
        pgd     { set m [ideal_pgd $f $elements] }
        ngd     { set m [ideal_ngd $f $elements] }
        ngd2    { set m [ideal_ngd $f [output_cell $elements]] }
        default { error "part '$part' must be cps, pgd, ngd or ngd2" }
    }
    twoport::to_s $m $r0
}

proc cascade::ideal_sweep {elements fs r0 {part cps}} {
    set rows {}
    foreach f $fs {
        set s [ideal_s $f $elements $r0 $part]
        lappend rows [list $f [dict get $s s11] [dict get $s s21] [dict get $s s22]]
    }
    return $rows
}

proc cascade::ideal_s21 {elements r0 part f} {
    dict get [ideal_s $f $elements $r0 $part] s21
}

# group delay of S21 at f, central difference over f/1e4 each side
proc cascade::ideal_delay {elements f r0 {part cps}} {
    twoport::group_delay [list cascade::ideal_s21 $elements $r0 $part] $f [expr {$f*1e-4}]
}

# ---------------------------------------------------------------- flat band

# Widest band round fn where the S21 phase stays within tol_deg of a
# centre phase, by default its own value at fn. An edge falls between the
# last point inside and the first outside; where the phase stays inside up
# to the end of the sweep, the edge is the sweep end and is marked open.
# A band narrower than the step round fn has no edges and the status
# narrow, so the caller can refine the sweep there. About a given centre,
# a phase at fn already past the tolerance gives the status outside.
proc cascade::flat_band {rows fn tol_deg {centre ""}} {
    if {[llength $rows] < 3} {
        error "flat band needs at least three points, got [llength $rows]"
    }
    if {![string is double -strict $tol_deg] || $tol_deg <= 0.0} {
        error "flat band: tolerance '$tol_deg' must be a number above zero"
    }
    set phases [lmap p [phases $rows] {expr {$p*180.0/acos(-1.0)}}]
    set fs [lmap row $rows {lindex $row 0}]
    set at [at_fn $fs $phases $fn "flat band"]
    set given [expr {$centre ne ""}]
    if {!$given} {
        set centre $at
    } elseif {![string is double -strict $centre]} {
        error "flat band: centre phase '$centre' is not a number"
    }

    # centre on the unwrapped branch of the phase at fn
    set centre [expr {$centre + 360.0*round(($at - $centre)/360.0)}]
    set band [dict create status band f1 "" f2 "" low_open 0 high_open 0 \
        phase_fn_deg $at centre_deg $centre tol_deg $tol_deg]
    if {abs($at - $centre) > $tol_deg} {
        dict set band status outside
        return $band
    }

    set k [below_fn $fs $fn]
    set dev [lmap p $phases {expr {abs($p - $centre) - $tol_deg}}]
    set edges {}
    foreach {start step stop} [list $k -1 -1 [expr {$k + 1}] 1 [llength $fs]] {
        if {[lindex $dev $start] > 0.0} {
            dict set band status narrow
            return $band
        }
        set i $start
        while {$i + $step != $stop && [lindex $dev $i+$step] <= 0.0} {
            incr i $step
        }
        if {$i + $step == $stop} {
            lappend edges [lindex $fs $i] 1
        } else {
            set j [expr {$i + $step}]
            set a [lindex $dev $i]
            set b [lindex $dev $j]
            set u [expr {$a/($a - $b)}]
            lappend edges [expr {[lindex $fs $i] + $u*([lindex $fs $j] - [lindex $fs $i])}] 0
        }
    }
    lassign $edges f1 low_open f2 high_open
    dict merge $band [dict create f1 $f1 f2 $f2 low_open $low_open high_open $high_open]
}

# points of a sweep from f1 to f2, both included
proc cascade::within {rows f1 f2} {
    set inside {}
    foreach row $rows {
        set f [lindex $row 0]
        if {$f >= $f1 && $f <= $f2} {
            lappend inside $row
        }
    }
    if {[llength $inside] < 2} {
        error "band $f1 to $f2 holds [llength $inside] points, at least two are needed"
    }
    return $inside
}

# one column of the points from f1 to f2 in dB: 1 S11, 2 S21, 3 S22
proc cascade::column_db {rows f1 f2 column} {
    set values {}
    foreach row [within $rows $f1 $f2] {
        if {[llength $row] != 4} {
            error "band figures: malformed point '$row'"
        }
        lappend values [complex::db [lindex $row $column]]
    }
    return $values
}

# worst reflection over f1 to f2, dB; port s11 or s22
proc cascade::band_worst {rows f1 f2 {port s11}} {
    tcl::mathfunc::max {*}[column_db $rows $f1 $f2 [dict get {s11 1 s22 3} $port]]
}

# largest less smallest |S21| over f1 to f2, dB
proc cascade::band_ripple {rows f1 f2} {
    set values [column_db $rows $f1 $f2 2]
    expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}
}
