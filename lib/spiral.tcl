# ============================================================================
# spiral.tcl    inductor2 spiral pi-model and diameter synthesis
# ============================================================================

package require Tcl 8.6

source [file join [file dirname [info script]] inductance.tcl]

namespace eval spiral {
    # constants
    variable pi       3.14159265358979323846
    variable mu0      [expr {4.0e-7*3.14159265358979323846}]
    variable tan8     [expr {sqrt(2.0) - 1.0}]

    # current sheet, octagon
    variable c1       1.07
    variable c2       2.29
    variable c3       0.0
    variable c4       0.19

    # TopMetal2, TopMetal1, TopVia2
    variable rsh_tm2  0.011
    variable rsh_tm1  0.018
    variable thick    3.0e-6
    variable rvia     1.1
    variable via_size 0.9e-6
    variable via_gap  1.06e-6
    variable via_edge 0.5e-6

    # skin and crowding fit
    variable k_a      0.3702
    variable k_w      0.8584
    variable k_f      0.9135
    variable k_n      0.3897
    variable k_e      0.8713

    # Magic extraction coefficients, aF/um^2 and aF/um
    variable fill     [expr {1.0/1.5}]
    variable area_m1  3.716
    variable area_sub 3.233
    variable fringe   32.318
    variable side_cap 227.323
    variable side_off 1.893

    # drawn cell of layout/spiral.py, nm
    variable grid         5
    variable ind_margin   15000
    variable lead_outside 2000
    variable ring_clear   1000
    variable ring_width   5000

    # grounded LB tie: rows of TopVia2 outside the IND boundary, nm
    variable lb_rows      3
    variable tv2_size     900
    variable tv2_space    1060
    variable tv2_enclose  500

    # synthesis range
    variable d_min    20.0e-6
    variable d_max    400.0e-6
    variable steps    64
}

# ---------------------------------------------------------------- checks

proc spiral::positive {name value} {
    if {![string is double -strict $value] || !($value > 0.0) || $value > 1.0e-3} {
        error "spiral: $name must be a length in metres between 0 and 1 mm, got \"$value\""
    }
}

proc spiral::turns {n} {
    if {![string is integer -strict $n] || $n < 1 || $n > 5} {
        error "spiral: n must be an integer from 1 to 5, got \"$n\""
    }
}

proc spiral::frequency {f} {
    if {![string is double -strict $f] || !($f > 0.0)} {
        error "spiral: f must be a positive frequency in Hz, got \"$f\""
    }
}

# ---------------------------------------------------------------- parts

# resistance ratio at f from skin effect and crowding
proc spiral::kac {w n f} {
    variable k_a
    variable k_w
    variable k_f
    variable k_n
    variable k_e
    expr {1.0 + $k_a*pow($w/8.0e-6, $k_w)*pow($f/5.8e9, $k_f)*(1.0 + $k_n*pow($n - 1.0, $k_e))}
}

# vias per TopVia2 array
proc spiral::via_count {w} {
    variable via_size
    variable via_gap
    variable via_edge
    set m [expr {int(floor(($w - 2.0*$via_edge + $via_gap)/($via_size + $via_gap) + 1.0e-9))}]
    expr {$m*$m}
}

# TopMetal1 underpass length of one crossover
proc spiral::underpass {w s} {
    # Taken between the centres of the two via arrays of the kit crossover:
    # two flats of x_via = w/sqrt2 + (1/2 + tan22.5) s, one w, one 45 deg jog.
    expr {2.0*sqrt(2.0)*$w + (3.0*sqrt(2.0) - 2.0)*$s}
}

# straight feed bar, exactly zero at zero length
proc spiral::feed_bar {w feed f} {
    variable thick
    variable rsh_tm2
    set span [expr {$w + $thick}]
    set guard [expr {max($feed, 1.0e-9)}]
    set lfeed [expr {2.0e-7*$feed*(log(2.0*$guard/$span) + 0.5 + 0.2235*$span/$guard)}]
    set rfeed [expr {[kac $w 1 $f]*$rsh_tm2*$feed/$w}]
    list $lfeed $rfeed
}

# voltage-weighted turn-to-turn capacitance
proc spiral::winding {w s d n length} {
    variable tan8
    variable side_cap
    variable side_off

    # half-turn centre-line lengths, inner turn first
    set half {}
    for {set k 0} {$k < $n} {incr k} {
        lappend half [expr {4.0*$tan8*($d + $w + 2.0*$k*($w + $s))}]
    }

    # Path order of layout/spiral.py: LA joins the outer turn, the path runs
    # in on alternating sides, round the inner turn and out on the others to
    # LB. Left halves run bottom to top and right halves top to bottom.
    set order {}
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        lappend order [list $k [expr {($n - 1 - $k) % 2 ? "R" : "L"}]]
    }
    for {set k 0} {$k < $n} {incr k} {
        lappend order [list $k [expr {($n - 1 - $k) % 2 ? "L" : "R"}]]
    }
    set position 0.0
    foreach item $order {
        lassign $item k side
        set start($k,$side) $position
        set position [expr {$position + [lindex $half $k]}]
    }

    # pairs on both sides, offset at the bottom and slope along the half-turn
    set per_um [expr {$side_cap*1.0e-12/($s*1.0e6 + $side_off)}]
    set cw 0.0
    for {set k 0} {$k < $n - 1} {incr k} {
        set j [expr {$k + 1}]
        set facing [expr {4.0*$tan8*($d + 2.0*$w + $s + 2.0*$k*($w + $s))}]
        foreach side {L R} {
            if {$side eq "L"} {
                set p0 $start($k,L)
                set q0 $start($j,L)
                set a [lindex $half $k]
                set b [lindex $half $j]
            } else {
                set p0 [expr {$start($k,R) + [lindex $half $k]}]
                set q0 [expr {$start($j,R) + [lindex $half $j]}]
                set a [expr {-[lindex $half $k]}]
                set b [expr {-[lindex $half $j]}]
            }
            set c0 [expr {($q0 - $p0)/$length}]
            set c1 [expr {($b - $a)/$length}]
            set cw [expr {$cw + $per_um*$facing*($c0*$c0 + $c0*$c1 + $c1*$c1/3.0)}]
        }
    }
    return $cw
}

# ---------------------------------------------------------------- model

proc spiral::model {w s d n {oxide 1} {feed 0} {f 5.8e9}} {
    variable mu0
    variable tan8
    variable c1
    variable c2
    variable c3
    variable c4
    variable rsh_tm2
    variable rsh_tm1
    variable rvia
    variable fill
    variable area_m1
    variable area_sub
    variable fringe

    positive w $w
    positive s $s
    positive d $d
    turns $n
    if {$oxide ni {0 1}} {
        error "spiral: oxide must be 0 or 1, got \"$oxide\""
    }
    if {![string is double -strict $feed] || $feed < 0.0 || $feed > 1.0e-3} {
        error "spiral: feed must be a length in metres from 0 to 1 mm, got \"$feed\""
    }
    frequency $f

    # geometry
    set dout [expr {$d + 2.0*$n*$w + 2.0*($n - 1)*$s}]
    set davg [expr {($dout + $d)/2.0}]
    set rho [expr {($dout - $d)/($dout + $d)}]
    set length 0.0
    for {set k 1} {$k <= $n} {incr k} {
        set length [expr {$length + 8.0*$tan8*($dout - $w - 2.0*($k - 1)*($w + $s))}]
    }

    # inductance
    set L [expr {$mu0*$n*$n*$davg*$c1/2.0*(log($c2/$rho) + $c3*$rho + $c4*$rho*$rho)}]

    # resistance
    set rdc [expr {$rsh_tm2*$length/$w}]
    set kac [kac $w $n $f]
    set crossings [expr {$n - 1}]
    if {$crossings > 0} {
        set vias [via_count $w]
        if {$vias < 1} {
            error "spiral: w = $w leaves no room for a TopVia2 array"
        }
        set r_via [expr {$crossings*(2.0*$rvia/$vias + $rsh_tm1*[underpass $w $s]/$w)}]
    } else {
        set r_via 0.0
    }
    set R [expr {$kac*$rdc + $r_via}]

    # capacitance to the shield
    set area [expr {$length*$w*1.0e12}]
    set perimeter [expr {2.0*$length*1.0e6}]
    set cox [expr {1.0e-18*($area*($fill*$area_m1 + (1.0 - $fill)*$area_sub) + $perimeter*$fringe)}]
    set cw [winding $w $s $d $n $length]

    lassign [feed_bar $w $feed $f] lfeed rfeed

    dict create L $L R $R Cox $cox Cw $cw length $length dout $dout davg $davg \
        rho $rho kac $kac rdc $rdc rvia $r_via lfeed $lfeed rfeed $rfeed
}

# quality factor, f as given to spiral::model
proc spiral::q {model {f 5.8e9}} {
    variable pi
    frequency $f
    foreach key {L R} {
        if {![dict exists $model $key]} {
            error "spiral: model dict has no $key"
        }
    }
    expr {2.0*$pi*$f*[dict get $model L]/[dict get $model R]}
}

# ---------------------------------------------------------------- synthesis

# inner diameter for a target inductance
proc spiral::synth {L w s n {f 5.8e9}} {
    variable d_min
    variable d_max
    variable steps

    if {![string is double -strict $L] || !($L > 0.0)} {
        error "spiral: L must be a positive inductance in henry, got \"$L\""
    }
    positive w $w
    positive s $s
    turns $n
    frequency $f

    set low $d_min
    set high $d_max
    set l_low [dict get [model $w $s $low $n 0 0 $f] L]
    set l_high [dict get [model $w $s $high $n 0 0 $f] L]
    if {$L < $l_low || $L > $l_high} {
        error [format "spiral: L = %.4g H is outside %.4g to %.4g H for d from 20 to 400 um" \
            $L $l_low $l_high]
    }

    # L rises with d, so plain bisection
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high)/2.0}]
        if {[dict get [model $w $s $middle $n 0 0 $f] L] < $L} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high)/2.0}
}

# ---------------------------------------------------------------- drawn path

# snapped up to the layout grid, nm
proc spiral::snap_up {value} {
    variable grid
    expr {int(ceil($value/$grid - 1.0e-9))*$grid}
}

# w, s and d checked and rounded to the generator's nm
proc spiral::drawn_nm {w s d n} {
    positive w $w
    positive s $s
    positive d $d
    turns $n
    lmap value [list $w $s $d] {expr {int(round($value*1.0e9))}}
}

# Centreline of the cell that layout/spiral.py draws, from the LA pin round
# to the LB pin, as inductance segments {x0 y0 x1 y1 width layer} in metres.
# The coordinates follow the generator's snapped nm values, so the length
# equals its path_length. Each TopMetal1 arm runs between the centres of its
# two TopVia2 landings and the TopMetal2 turn stops there.
proc spiral::path {w s d n} {
    variable ind_margin
    variable grid
    lassign [drawn_nm $w $s $d $n] wn sn dn
    set pitch [expr {$wn + $sn}]
    set root2 [expr {sqrt(2.0)}]

    # turn radii and octagon corners, k = 1 innermost
    set diagonal [snap_up [expr {($dn/2)*$root2}]]
    for {set k 1} {$k <= $n} {incr k} {
        set inner [expr {$dn/2 + ($k - 1)*$pitch}]
        set radius($k) [expr {double($inner + $wn/2)}]
        set outer [expr {$diagonal + [snap_up [expr {$wn*$root2}]]}]
        set corner($k) [expr {($diagonal + $outer)/2.0 - $radius($k)}]
        set diagonal [expr {$outer + [snap_up [expr {$sn*$root2}]]}]
    }
    set apothem [expr {double($dn/2 + ($n - 1)*$pitch + $wn + $ind_margin)}]
    set lead [expr {double($sn/2 + $wn/2)}]
    set half [expr {$pitch/2.0}]

    # landing centre of the crossover, as the generator places it
    set offset [snap_up [expr {$wn/$root2}]]
    set x_end [expr {[snap_up [expr {$sn*$root2 + $wn/2.0 + $offset - $pitch/2.0}]] + 2*$grid}]
    set landing [expr {$x_end + $wn/2.0}]

    # LA half
    set points [list [list [expr {-$lead}] [expr {-$apothem}]] [list [expr {-$lead}] [expr {-$radius($n)}]]]
    set side -1
    set entry -1
    for {set k $n} {$k >= 1} {incr k -1} {
        lappend points [list [expr {$side*$corner($k)}] [expr {$entry*$radius($k)}]] \
            [list [expr {$side*$radius($k)}] [expr {$entry*$corner($k)}]] \
            [list [expr {$side*$radius($k)}] [expr {-$entry*$corner($k)}]] \
            [list [expr {$side*$corner($k)}] [expr {-$entry*$radius($k)}]]
        if {$k > 1} {
            lappend points [list [expr {$side*$half}] [expr {-$entry*$radius($k)}]] \
                [list [expr {-$side*$half}] [expr {-$entry*$radius([expr {$k - 1}])}]]
            set side [expr {-$side}]
            set entry [expr {-$entry}]
        } else {
            lappend points [list 0.0 [expr {-$entry*$radius($k)}]]
        }
    }

    # LB half is the mirror image, run outwards
    set whole $points
    for {set i [expr {[llength $points] - 2}]} {$i >= 0} {incr i -1} {
        lassign [lindex $points $i] x y
        lappend whole [list [expr {-$x}] $y]
    }

    # Jogs join turns of different radius. The TopMetal2 arm joins the
    # outer turn on the left to the inner turn on the right, the TopMetal1
    # arm the other pair, and the TopMetal1 arm reaches on along both flats
    # to the landing centres.
    set pieces {}
    for {set i 0} {$i < [llength $whole] - 1} {incr i} {
        lassign [lindex $whole $i] x0 y0
        lassign [lindex $whole $i+1] x1 y1
        lappend pieces [list $x0 $y0 $x1 $y1 TopMetal2]
    }
    set count [llength $pieces]
    for {set i 1} {$i < $count - 1} {incr i} {
        lassign [lindex $pieces $i] x0 y0 x1 y1
        if {abs(abs($x0) - $half) > 0.5 || abs($x0 + $x1) > 0.5} continue
        set outer_x [expr {abs($y0) > abs($y1) ? $x0 : $x1}]
        if {$outer_x > 0.0} {
            lset pieces $i 4 TopMetal1
            set cut([expr {$i - 1}]) [list end [expr {$x0 > 0.0 ? $landing : -$landing}]]
            set cut([expr {$i + 1}]) [list start [expr {$x1 > 0.0 ? $landing : -$landing}]]
        }
    }

    # split the flats at the landings
    set split {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $pieces $i] x0 y0 x1 y1 layer
        if {![info exists cut($i)]} {
            lappend split [list $x0 $y0 $x1 $y1 $layer]
            continue
        }
        lassign $cut($i) where x
        if {$where eq "end"} {
            lappend split [list $x0 $y0 $x $y1 TopMetal2] [list $x $y0 $x1 $y1 TopMetal1]
        } else {
            lappend split [list $x0 $y0 $x $y1 TopMetal1] [list $x $y0 $x1 $y1 TopMetal2]
        }
    }

    # straight runs on one layer merged, to metres
    set merged {}
    foreach piece $split {
        lassign $piece x0 y0 x1 y1 layer
        if {[llength $merged]} {
            lassign [lindex $merged end] a0 b0 a1 b1 last
            set cross [expr {($a1 - $a0)*($y1 - $y0) - ($b1 - $b0)*($x1 - $x0)}]
            set along [expr {($a1 - $a0)*($x1 - $x0) + ($b1 - $b0)*($y1 - $y0)}]
            if {$last eq $layer && abs($cross) < 1.0e-6 && $along > 0.0} {
                lset merged end [list $a0 $b0 $x1 $y1 $layer]
                continue
            }
        }
        lappend merged $piece
    }
    set result {}
    foreach piece $merged {
        lassign $piece x0 y0 x1 y1 layer
        lappend result [list [expr {$x0*1.0e-9}] [expr {$y0*1.0e-9}] [expr {$x1*1.0e-9}] \
            [expr {$y1*1.0e-9}] $w $layer]
    }
    return $result
}

# Facts of the cell that layout/spiral.py draws, in um, as the floorplan
# takes them from its JSON
proc spiral::cell {w s d n {ground_lb 0}} {
    variable ind_margin
    variable lead_outside
    variable ring_clear
    variable ring_width
    variable lb_rows
    variable tv2_size
    variable tv2_space
    variable tv2_enclose
    lassign [drawn_nm $w $s $d $n] wn sn dn
    set apothem [expr {$dn/2 + ($n - 1)*($wn + $sn) + $wn + $ind_margin}]
    set lead [expr {$sn/2 + $wn/2}]
    set bottom [expr {-$apothem - $lead_outside}]
    set lb_bottom $bottom
    if {$ground_lb} {
        set rows [expr {$lb_rows*$tv2_size + ($lb_rows - 1)*$tv2_space + 2*$tv2_enclose}]
        set lb_bottom [expr {min($bottom, -$apothem - 50 - $rows)}]
    }
    dict create ind_margin [expr {$ind_margin/1000.0}] lead_width [expr {$wn/1000.0}] \
        ind_apothem [expr {$apothem/1000.0}] \
        ring_outer_apothem [expr {($apothem + $ring_clear + $ring_width)/1000.0}] \
        la_end [dict create x [expr {-$lead/1000.0}] y [expr {$bottom/1000.0}]] \
        lb_end [dict create x [expr {$lead/1000.0}] y [expr {$lb_bottom/1000.0}]]
}

# L and R of the drawn path at f from the filament solve, with the TopVia2
# landings of the crossovers added to R
proc spiral::drawn {w s d n {f 5.8e9} {filaments 7}} {
    variable rvia
    frequency $f
    set segments [path $w $s $d $n]
    set solved [inductance::solve $segments $f -filaments $filaments]
    set r_via 0.0
    if {$n > 1} {
        set vias [via_count $w]
        if {$vias < 1} {
            error "spiral: w = $w leaves no room for a TopVia2 array"
        }
        set r_via [expr {($n - 1)*2.0*$rvia/$vias}]
    }
    dict create L [dict get $solved L] R [expr {[dict get $solved R] + $r_via}] \
        Ldc [dict get $solved Ldc] Rdc [expr {[dict get $solved Rdc] + $r_via}] rvia $r_via \
        length [inductance::length $segments] segments [llength $segments] \
        filaments $filaments f $f
}

# ---------------------------------------------------------------- read-back path

# L and R at f of a centreline read back from the layout, as the spiral
# check writes it: segments {x0 y0 x1 y1 width layer} in um from LA to LB.
# Each change of layer is one TopVia2 landing, whose array is sized by the
# width of the narrower segment there.
proc spiral::traced {segments {f 5.8e9} {filaments 7}} {
    variable rvia
    frequency $f
    if {[catch {llength $segments} count] || $count == 0} {
        error "spiral: the read-back path must be a list of segments, got \"$segments\""
    }

    # checked, joined end to end, to metres
    set path {}
    set index 0
    foreach segment $segments {
        if {[catch {llength $segment} size] || $size != 6} {
            error "spiral: read-back segment $index must be {x0 y0 x1 y1 width layer}, got \"$segment\""
        }
        lassign $segment x0 y0 x1 y1 width layer
        foreach what {x0 y0 x1 y1 width} {
            if {![string is double -strict [set $what]]} {
                error "spiral: read-back segment $index $what must be a number in um, got \"[set $what]\""
            }
        }
        if {$layer ni {TopMetal2 TopMetal1}} {
            error "spiral: read-back segment $index layer must be TopMetal2 or TopMetal1, got \"$layer\""
        }
        if {$index > 0} {
            lassign [lindex $segments $index-1] - - a1 b1
            set gap [expr {hypot($x0 - $a1, $y0 - $b1)}]
            if {$gap > 1.0e-3} {
                error [format "spiral: read-back segment %d starts %.4f um from the end of segment %d" \
                    $index $gap [expr {$index - 1}]]
            }
        }
        lappend path [list [expr {$x0*1.0e-6}] [expr {$y0*1.0e-6}] [expr {$x1*1.0e-6}] \
            [expr {$y1*1.0e-6}] [expr {$width*1.0e-6}] $layer]
        incr index
    }

    # TopVia2 landings at the changes of layer
    set joints 0
    set r_via 0.0
    for {set i 1} {$i < [llength $path]} {incr i} {
        set before [lindex $path $i-1]
        set after [lindex $path $i]
        if {[lindex $before 5] eq [lindex $after 5]} continue
        set vias [via_count [expr {min([lindex $before 4], [lindex $after 4])}]]
        if {$vias < 1} {
            error "spiral: read-back segment $i is too narrow for a TopVia2 array"
        }
        incr joints
        set r_via [expr {$r_via + $rvia/$vias}]
    }

    set solved [inductance::solve $path $f -filaments $filaments]
    dict create L [dict get $solved L] R [expr {[dict get $solved R] + $r_via}] \
        Ldc [dict get $solved Ldc] Rdc [expr {[dict get $solved Rdc] + $r_via}] rvia $r_via \
        joints $joints length [inductance::length $path] segments [llength $path] \
        filaments $filaments f $f
}
