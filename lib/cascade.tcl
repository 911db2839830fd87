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

# ---------------------------------------------------------------- network

# A two-port made of lumped elements between named nodes, solved by
# eliminating every inner node. The elements are
#   r A B OHM, c A B FARAD, rc A B OHM FARAD (series), rl A B OHM HENRY
#   (series) and cores {A1 B1 A2 B2 ..} {R1 R2 ..} {{L11 L12 ..} ..}, a set
#   of coupled inductors.
# The elimination order is fixed once per network, least connected first,
# so every solve of the same network does the same arithmetic. A plan, a
# network of the same nodes prepared before, lends its order.
proc cascade::network {elements ports {ground GND} {plan {}}} {
    if {[llength $ports] != 2} {
        error "network: two ports needed, got '$ports'"
    }
    set index [dict create]
    set compiled {}
    set pairs {}
    foreach element $elements {
        set kind [lindex $element 0]
        switch -- $kind {
            r - c {
                if {[llength $element] != 4} {
                    error "network: element '$element' needs two nodes and a value"
                }
                set values [lrange $element 3 end]
                set nodes [lrange $element 1 2]
            }
            rc - rl {
                if {[llength $element] != 5} {
                    error "network: element '$element' needs two nodes and two values"
                }
                set values [lrange $element 3 end]
                set nodes [lrange $element 1 2]
            }
            cores {
                lassign $element kind nodes resistances inductances
                set count [llength $resistances]
                if {[llength $nodes] != 2*$count || [llength $inductances] != $count} {
                    error "network: coupled cores '$element' do not match in size"
                }
                set values [list $resistances $inductances]
            }
            default {
                error "network: element kind '$kind' unknown"
            }
        }
        foreach value [concat {*}[concat {*}$values]] {
            if {![string is double -strict $value]} {
                error "network: value '$value' of '$element' is not a number"
            }
        }
        set ids {}
        foreach node $nodes {
            if {$node eq $ground} {
                lappend ids -1
                continue
            }
            if {![dict exists $index $node]} {
                dict set index $node [dict size $index]
            }
            lappend ids [dict get $index $node]
        }
        lappend compiled [list $kind $ids {*}$values]
        foreach {a b} $ids {
            lappend pairs [list $a $b]
        }
        if {$kind eq "cores"} {
            foreach {a b} $ids {
                foreach {c d} $ids {
                    lappend pairs [list $a $c] [list $b $d] [list $a $d] [list $b $c]
                }
            }
        }
    }
    foreach port $ports {
        if {![dict exists $index $port]} {
            error "network: port $port joins no element"
        }
    }
    set p1 [dict get $index [lindex $ports 0]]
    set p2 [dict get $index [lindex $ports 1]]

    if {[dict size $plan] && [dict get $plan index] eq $index && [dict get $plan ports] eq [list $p1 $p2]} {
        return [dict create index $index elements $compiled steps [dict get $plan steps] ports [list $p1 $p2] \
            zeros [dict get $plan zeros]]
    }

    # neighbour sets, then the order of elimination with its fill-in
    set neighbours [dict create]
    dict for {node id} $index {
        dict set neighbours $id {}
    }
    foreach pair $pairs {
        lassign $pair a b
        if {$a < 0 || $b < 0 || $a == $b} continue
        dict lappend neighbours $a $b
        dict lappend neighbours $b $a
    }
    dict for {id list} $neighbours {
        dict set neighbours $id [lsort -integer -unique $list]
    }
    set steps {}
    set left [dict keys [dict remove $neighbours $p1 $p2]]
    while {[llength $left]} {
        set best ""
        foreach id $left {
            set degree [llength [dict get $neighbours $id]]
            if {$best eq "" || $degree < $least} {
                set best $id
                set least $degree
            }
        }
        set around [dict get $neighbours $best]
        lappend steps [list $best $around]
        foreach a $around {
            set joined [concat [dict get $neighbours $a] $around]
            set joined [lsearch -all -inline -not -exact [lsort -integer -unique $joined] $a]
            dict set neighbours $a [lsearch -all -inline -not -exact $joined $best]
        }
        dict unset neighbours $best
        set left [lsearch -all -inline -not -exact $left $best]
    }
    # every entry the stamps and the elimination touch, set to zero first
    set keys [list $p1,$p1 $p1,$p2 $p2,$p1 $p2,$p2]
    foreach pair $pairs {
        lassign $pair a b
        if {$a >= 0 && $b >= 0} {
            lappend keys $a,$b $b,$a $a,$a $b,$b
        }
    }
    foreach step $steps {
        lassign $step k around
        foreach a $around {
            lappend keys $a,$k $k,$a
            foreach b $around {
                lappend keys $a,$b
            }
        }
    }
    set zeros {}
    foreach key [lsort -unique $keys] {
        lappend zeros $key 0.0
    }
    dict create index $index elements $compiled steps $steps ports [list $p1 $p2] zeros $zeros
}

# S-parameters of a prepared network at f for ports of z0
proc cascade::network_s {network f {z0 50.0}} {
    set w [expr {2.0*acos(-1.0)*$f}]
    array set yr [dict get $network zeros]
    array set yi [dict get $network zeros]

    # stamps
    foreach element [dict get $network elements] {
        lassign $element kind ids
        switch -- $kind {
            r {
                set gr [expr {1.0/[lindex $element 2]}]
                set gi 0.0
            }
            c {
                set gr 0.0
                set gi [expr {$w*[lindex $element 2]}]
            }
            rc {
                # 1/(R + 1/(jwC))
                set zr [lindex $element 2]
                set zi [expr {-1.0/($w*[lindex $element 3])}]
                set den [expr {$zr*$zr + $zi*$zi}]
                set gr [expr {$zr/$den}]
                set gi [expr {-$zi/$den}]
            }
            rl {
                set zr [lindex $element 2]
                set zi [expr {$w*[lindex $element 3]}]
                set den [expr {$zr*$zr + $zi*$zi}]
                set gr [expr {$zr/$den}]
                set gi [expr {-$zi/$den}]
            }
            cores {
                lassign $element kind ids resistances inductances
                set count [llength $resistances]
                set z {}
                for {set i 0} {$i < $count} {incr i} {
                    set row {}
                    for {set j 0} {$j < $count} {incr j} {
                        set re [expr {$i == $j ? [lindex $resistances $i] : 0.0}]
                        lappend row [list $re [expr {$w*[lindex $inductances $i $j]}]]
                    }
                    lappend z $row
                }
                set yc [cinverse $z]
                for {set i 0} {$i < $count} {incr i} {
                    set ai [lindex $ids [expr {2*$i}]]
                    set bi [lindex $ids [expr {2*$i + 1}]]
                    for {set j 0} {$j < $count} {incr j} {
                        set aj [lindex $ids [expr {2*$j}]]
                        set bj [lindex $ids [expr {2*$j + 1}]]
                        lassign [lindex $yc $i $j] vr vi
                        foreach {m n sign} [list $ai $aj 1 $bi $bj 1 $ai $bj -1 $bi $aj -1] {
                            if {$m < 0 || $n < 0} continue
                            set key $m,$n
                            set yr($key) [expr {$yr($key) + $sign*$vr}]
                            set yi($key) [expr {$yi($key) + $sign*$vi}]
                        }
                    }
                }
                continue
            }
        }
        lassign $ids a b
        foreach {m n sign} [list $a $a 1 $b $b 1 $a $b -1 $b $a -1] {
            if {$m < 0 || $n < 0} continue
            set key $m,$n
            set yr($key) [expr {$yr($key) + $sign*$gr}]
            set yi($key) [expr {$yi($key) + $sign*$gi}]
        }
    }

    # Kron reduction onto the ports
    foreach step [dict get $network steps] {
        lassign $step k around
        set pr $yr($k,$k)
        set pi $yi($k,$k)
        set den [expr {$pr*$pr + $pi*$pi}]
        if {$den == 0.0} {
            error "network: node [lindex [dict keys [dict get $network index]] $k] floats at $f Hz"
        }
        set ir [expr {$pr/$den}]
        set ii [expr {-$pi/$den}]
        foreach a $around {
            set ar $yr($a,$k)
            set ai $yi($a,$k)
            set tr [expr {$ar*$ir - $ai*$ii}]
            set ti [expr {$ar*$ii + $ai*$ir}]
            foreach b $around {
                set br $yr($k,$b)
                set bi $yi($k,$b)
                set yr($a,$b) [expr {$yr($a,$b) - ($tr*$br - $ti*$bi)}]
                set yi($a,$b) [expr {$yi($a,$b) - ($tr*$bi + $ti*$br)}]
            }
        }
    }

    # two-port Y to S
    lassign [dict get $network ports] p q
    set y {}
    foreach key [list $p,$p $p,$q $q,$p $q,$q] {
        lappend y [list [expr {$z0*$yr($key)}] [expr {$z0*$yi($key)}]]
    }
    y_to_s {*}$y
}

# S-parameters from a two-port's Y already multiplied by z0
proc cascade::y_to_s {y11 y12 y21 y22} {
    set one {1.0 0.0}
    set a11 [complex::add $one $y11]
    set a22 [complex::add $one $y22]
    set det [complex::sub [complex::mul $a11 $a22] [complex::mul $y12 $y21]]
    set s11 [complex::div [complex::add [complex::mul [complex::sub $one $y11] $a22] [complex::mul $y12 $y21]] $det]
    set s22 [complex::div [complex::add [complex::mul $a11 [complex::sub $one $y22]] [complex::mul $y12 $y21]] $det]
    set s21 [complex::div [complex::mul {-2.0 0.0} $y21] $det]
    set s12 [complex::div [complex::mul {-2.0 0.0} $y12] $det]
    dict create s11 $s11 s21 $s21 s12 $s12 s22 $s22
}

# sweep of a prepared network: list of {f s11 s21 s22}
proc cascade::network_sweep {network fs {z0 50.0}} {
    set rows {}
    foreach f $fs {
        set s [network_fast $network $f $z0]
        lappend rows [list $f [dict get $s s11] [dict get $s s21] [dict get $s s22]]
    }
    return $rows
}

# ---------------------------------------------------------------- compiled solve

# The solve of one network shape as straight-line Tcl, every matrix entry
# a local variable, so a search that solves the same shape many thousand
# times spends no time on lookups. Shapes are compiled once and kept.
proc cascade::compiled {network} {
    variable programs
    set shape [list [lmap e [dict get $network elements] {lrange $e 0 1}] [dict get $network steps] \
        [dict get $network ports]]
    if {[info exists programs] && [dict exists $programs $shape]} {
        return [dict get $programs $shape]
    }
    set name ::cascade::program[expr {[info exists programs] ? [dict size $programs] : 0}]
    set body {}
    foreach {key zero} [dict get $network zeros] {
        set v [string map {, _} $key]
        append body "set r$v 0.0; set i$v 0.0\n"
    }
    set k 0
    foreach element [dict get $network elements] {
        lassign $element kind ids
        if {$kind eq "cores"} {
            append body "set yc \[cascade::core_admittance \$w \[lindex \$values $k\]\]\n"
            set count [expr {[llength $ids]/2}]
            for {set i 0} {$i < $count} {incr i} {
                for {set j 0} {$j < $count} {incr j} {
                    append body "lassign \[lindex \$yc $i $j\] vr vi\n"
                    set ai [lindex $ids [expr {2*$i}]]
                    set bi [lindex $ids [expr {2*$i + 1}]]
                    set aj [lindex $ids [expr {2*$j}]]
                    set bj [lindex $ids [expr {2*$j + 1}]]
                    foreach {m n sign} [list $ai $aj + $bi $bj + $ai $bj - $bi $aj -] {
                        if {$m < 0 || $n < 0} continue
                        append body "set r${m}_$n \[expr {\$r${m}_$n $sign \$vr}\]; set i${m}_$n \[expr {\$i${m}_$n $sign \$vi}\]\n"
                    }
                }
            }
        } else {
            switch -- $kind {
                r  { append body "set gr \[expr {1.0/\[lindex \$values $k 0\]}\]; set gi 0.0\n" }
                c  { append body "set gr 0.0; set gi \[expr {\$w*\[lindex \$values $k 0\]}\]\n" }
                rc {
                    append body "lassign \[lindex \$values $k\] zr c; set zi \[expr {-1.0/(\$w*\$c)}\]\n"
                    append body "set den \[expr {\$zr*\$zr + \$zi*\$zi}\]; set gr \[expr {\$zr/\$den}\]; set gi \[expr {-\$zi/\$den}\]\n"
                }
                rl {
                    append body "lassign \[lindex \$values $k\] zr l; set zi \[expr {\$w*\$l}\]\n"
                    append body "set den \[expr {\$zr*\$zr + \$zi*\$zi}\]; set gr \[expr {\$zr/\$den}\]; set gi \[expr {-\$zi/\$den}\]\n"
                }
            }
            lassign $ids a b
            foreach {m n sign} [list $a $a + $b $b + $a $b - $b $a -] {
                if {$m < 0 || $n < 0} continue
                append body "set r${m}_$n \[expr {\$r${m}_$n $sign \$gr}\]; set i${m}_$n \[expr {\$i${m}_$n $sign \$gi}\]\n"
            }
        }
        incr k
    }
    foreach step [dict get $network steps] {
        lassign $step k around
        append body "set den \[expr {\$r${k}_$k*\$r${k}_$k + \$i${k}_$k*\$i${k}_$k}\]\n"
        append body "if {\$den == 0.0} {error \"network: node $k floats at \[expr {\$w/2.0/acos(-1.0)}\] Hz\"}\n"
        append body "set ir \[expr {\$r${k}_$k/\$den}\]; set ii \[expr {-\$i${k}_$k/\$den}\]\n"
        foreach a $around {
            append body "set tr \[expr {\$r${a}_$k*\$ir - \$i${a}_$k*\$ii}\]; set ti \[expr {\$r${a}_$k*\$ii + \$i${a}_$k*\$ir}\]\n"
            foreach b $around {
                append body "set r${a}_$b \[expr {\$r${a}_$b - (\$tr*\$r${k}_$b - \$ti*\$i${k}_$b)}\]; "
                append body "set i${a}_$b \[expr {\$i${a}_$b - (\$tr*\$i${k}_$b + \$ti*\$r${k}_$b)}\]\n"
            }
        }
    }
    lassign [dict get $network ports] p q
    append body "list \[list \$r${p}_$p \$i${p}_$p\] \[list \$r${p}_$q \$i${p}_$q\] \[list \$r${q}_$p \$i${q}_$p\] \[list \$r${q}_$q \$i${q}_$q\]\n"
    proc $name {values w} $body
    dict set programs $shape $name
    return $name
}

# admittance matrix of coupled cores: values {resistances inductances}.
# The corners of one search step share their cores, so the last few
# matrices are kept.
proc cascade::core_admittance {w values} {
    variable cores_kept
    set key [list $w $values]
    if {[info exists cores_kept] && [dict exists $cores_kept $key]} {
        return [dict get $cores_kept $key]
    }
    if {![info exists cores_kept] || [dict size $cores_kept] > 64} {
        set cores_kept {}
    }
    lassign $values resistances inductances
    set count [llength $resistances]
    set z {}
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        for {set j 0} {$j < $count} {incr j} {
            lappend row [list [expr {$i == $j ? [lindex $resistances $i] : 0.0}] [expr {$w*[lindex $inductances $i $j]}]]
        }
        lappend z $row
    }
    set yc [cinverse $z]
    dict set cores_kept $key $yc
    return $yc
}

# S-parameters of a prepared network through its compiled solve
proc cascade::network_fast {network f {z0 50.0}} {
    set program [compiled $network]
    set values [lmap e [dict get $network elements] {lrange $e 2 end}]
    set w [expr {2.0*acos(-1.0)*$f}]
    lassign [$program $values $w] y11 y12 y21 y22
    y_to_s [complex::scale $y11 $z0] [complex::scale $y12 $z0] [complex::scale $y21 $z0] [complex::scale $y22 $z0]
}
