# ============================================================================
# floorplan.tcl    placement of the three spirals and their passives
# ============================================================================

namespace eval floorplan {
    # estimates used before the spiral cells exist, um
    variable ind_margin   15.0
    variable ring_extra   6.0
    variable lead_outside 2.0

    # ring to ring clearance along the diagonal, um
    variable ring_gap    4.0

    # Via stack box side and clearances, um. A 5.9 um box holds 3 x 3
    # TopVia2 (0.9 um cuts at 1.06 um, 0.5 um border) and 14 x 14 Via1.
    variable stack       5.9
    variable clear       2.0
    variable bar_width   5.0

    # TopMetal1 spacing, um
    variable tm1_space   1.64

    # longest RF wire piece outside a spiral, um
    variable feed_limit  50.0

    # The NGD cells are placed mirrored, so from LA each winds against the
    # pi-cell spiral and both pi-to-NGD mutuals change sign. The block is
    # then close to the mirror image of the unmirrored one, so S21 barely
    # moves and S11 and S22 trade places.
    variable ngd_orients {left 270v right 90v}
}

# RF feed lengths from the spirals' outer diameters (m): pi (both leads)
# and one NGD branch from the RF node to the IND boundary, where the
# spiral's own path begins
proc floorplan::feed_estimate {dout_pi dout_ngd} {
    variable ind_margin
    variable ring_extra
    variable ring_gap
    variable lead_outside
    set a1 [expr {$dout_pi*1e6/2.0 + $ind_margin}]
    set a2 [expr {$dout_ngd*1e6/2.0 + $ind_margin}]
    set run [expr {sqrt(2.0)*($a1 + $a2 + 2*$ring_extra + $ring_gap) - $a1 - $a2 - 4.0}]
    dict create pi [expr {2*$lead_outside*1e-6}] ngd [expr {($run + $lead_outside)*1e-6}]
}

# ---------------------------------------------------------------- geometry

proc floorplan::point {d key} {
    list [dict get $d $key x] [dict get $d $key y]
}

# Cell to block transform of a point for a Magic orientation. Magic's 90
# turns clockwise, and its 90v and 270v flip the block's y after the turn.
proc floorplan::transform {orient origin p} {
    lassign $p x y
    lassign $origin ox oy
    switch -- $orient {
        0       { list [expr {$ox + $x}] [expr {$oy + $y}] }
        90      { list [expr {$ox + $y}] [expr {$oy - $x}] }
        270     { list [expr {$ox - $y}] [expr {$oy + $x}] }
        90v     { list [expr {$ox + $y}] [expr {$oy + $x}] }
        270v    { list [expr {$ox - $y}] [expr {$oy - $x}] }
        default { error "floorplan: orientation $orient unknown" }
    }
}

# The tiler draws on a 5 nm grid, so a plate's corner is put on it first
# and everything beside the plate is drawn from that corner.
proc floorplan::snap {value} {
    expr {round($value*200.0)/200.0}
}

# where a lead meets the IND boundary, in cell coordinates
proc floorplan::marker_edge {facts key} {
    list [dict get $facts $key x] [expr {-[dict get $facts ind_apothem]}]
}

proc floorplan::grow {box margin} {
    lassign $box x0 y0 x1 y1
    list [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]
}

# box from two x and two y values in any order
proc floorplan::xbox {xa xb ya yb} {
    list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
}

proc floorplan::box_around {x y hx hy} {
    list [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# ---------------------------------------------------------------- placement

# lp, ln: spiral cell facts (JSON of layout/spiral.py), um
# cp, cn: plate sides, um; rppd: {count w l mode}, um
# Returns a dict: instances, shapes {layer net box}, labels, runs, returns,
# currents {x0 y0 x1 y1 width layer}, rppd heads and outline.
proc floorplan::place {lp ln cp cn rppd} {
    variable ring_gap
    variable stack
    variable clear
    variable bar_width
    variable tm1_space
    variable feed_limit
    variable ngd_orients

    set rr1 [dict get $lp ring_outer_apothem]
    set rr2 [dict get $ln ring_outer_apothem]
    set wl [dict get $lp lead_width]
    set wn [dict get $ln lead_width]
    set separation [expr {sqrt(2.0)*($rr1 + $rr2 + $ring_gap)}]

    # The down leg from each RF node ends at the NGD capacitor, and as one
    # TopMetal piece it must stay within the feed limit, so its drop is
    # fixed first and the NGD spiral slides outward along the diagonal.
    set drop [expr {$feed_limit - 4.0 - $cn/2.0}]
    set nodes [dict create left [point $lp la_end] right [point $lp lb_end]]

    # Each NGD cell's height and the run across follow from where its
    # orientation puts LA. The run across is the larger of the two sides.
    set heights {}
    set offsets {}
    set across 0.0
    foreach side {left right} sign {-1 1} {
        lassign [dict get $nodes $side] nx ny
        lassign [transform [dict get $ngd_orients $side] {0 0} [point $ln la_end]] dx dy
        dict set heights $side [expr {$drop - $ny + $dy}]
        dict set offsets $side [list $dx $dy]
        set across [expr {max($across, $separation - [dict get $heights $side] - $sign*$nx + $sign*$dx)}]
    }
    set origins {}
    foreach side {left right} sign {-1 1} {
        lassign [dict get $nodes $side] nx ny
        lassign [dict get $offsets $side] dx dy
        dict set origins $side [list [expr {$nx + $sign*$across - $dx}] [expr {-[dict get $heights $side]}]]
    }
    set run [expr {$drop + $across}]

    set instances [list \
        [list xlp pi 0 {0 0}] \
        [list xln1 ngd [dict get $ngd_orients left] [dict get $origins left]] \
        [list xln2 ngd [dict get $ngd_orients right] [dict get $origins right]]]

    set shapes {}
    set labels {}
    set ext_labels {}
    set runs {}
    set returns {}
    set spines {}
    set currents {}
    set heads {}
    foreach side {left right} sign {-1 1} index {1 2} {
        lassign [dict get $nodes $side] nx ny
        set orient [dict get $ngd_orients $side]
        set origin [dict get $origins $side]

        # Wide TopMetal2 lines running side by side for over 50 um need
        # 5 um of space (TM2.bR), so each down leg steps outward.
        set spacing [expr {2*abs($nx) - $wl}]
        set nx [expr {$nx + $sign*max(0.0, (5.1 - $spacing)/2.0)}]
        set port [expr {$side eq "left" ? "RF_IN" : "RF_OUT"}]
        set la [transform $orient $origin [point $ln la_end]]
        set lb [transform $orient $origin [point $ln lb_end]]
        lassign $la lax lay
        lassign $lb lbx lby
        lassign [transform $orient $origin [marker_edge $ln la_end]] la_in_x la_in_y
        lassign [transform $orient $origin [marker_edge $ln lb_end]] lb_in_x lb_in_y
        set cnet ngd${index}_c
        set rnet ngd${index}_r

        # pi-cell capacitor under the node, below the ring
        set cp_top [expr {-$rr1 - $clear}]
        set cp_x0 [snap [expr {$nx - $cp/2.0}]]
        set cp_box [list $cp_x0 [expr {$cp_top - $cp}] [expr {$cp_x0 + $cp}] $cp_top]
        lappend shapes [list cmim $port [list $cp [lindex $cp_box 0] [lindex $cp_box 1]]]

        # NGD capacitor at the corner of the feed
        # moved outward where it would meet the other branch's plate
        set cn_x [expr {$sign*max(abs($nx), $cn/2.0 + 1.2)}]
        set cn_x0 [snap [expr {$cn_x - $cn/2.0}]]
        set cn_y0 [snap [expr {$lay - $cn/2.0}]]
        set cn_box [list $cn_x0 $cn_y0 [expr {$cn_x0 + $cn}] [expr {$cn_y0 + $cn}]]
        lappend shapes [list cmim $port [list $cn [lindex $cn_box 0] [lindex $cn_box 1]]]

        # down leg from the node over both capacitors, TopMetal2
        set x0 [expr {$nx - $wl/2.0}]
        set x1 [expr {$nx + $wl/2.0}]
        lappend shapes [list m7 $port [list $x0 [expr {$lay - $cn/2.0 + 1.0}] $x1 [expr {$ny + 0.5}]]]
        foreach plate [list $cp_box $cn_box] {
            lassign $plate px0 py0 px1 py1
            lappend shapes [list via6 $port [list [expr {max($x0, $px0) + 1.0}] [expr {$py0 + 1.0}] \
                [expr {min($x1, $px1) - 1.0}] [expr {$py1 - 1.0}]]]
        }
        lappend labels [list $port m7 $nx [expr {$ny - 1.0}]]

        # pi capacitor ground: Metal5 pad on the outer side, up to TopMetal1,
        # where the GND pin of this side sits beside the RF node
        set gx1 [expr {$sign < 0 ? [lindex $cp_box 0] - 0.6 : [lindex $cp_box 2] + 0.6}]
        set gx_far [expr {$gx1 + $sign*(2*$clear + $stack + 2.0)}]
        set gy [expr {($cp_top - $cp/2.0)}]
        set pad [list [expr {min($gx1, $gx_far)}] [expr {$gy - $stack/2.0 - 1.0}] \
                      [expr {max($gx1, $gx_far)}] [expr {$gy + $stack/2.0 + 1.0}]]
        lappend shapes [list m5 GND $pad]
        set tower_x [expr {$gx_far - $sign*($stack/2.0 + 1.0)}]
        set tower [box_around $tower_x $gy [expr {$stack/2.0}] [expr {$stack/2.0}]]
        foreach via {via2 via3 via4 via5} {
            lappend shapes [list $via GND $tower]
        }
        # Magic sets the TopVia1 cuts on its own grid, so at some positions
        # they come closer than 0.42 um (TV1.d) to the contact's edge; the
        # TopMetal1 cap reaches past it.
        lappend shapes [list m6 GND [grow $tower 0.6]]
        lassign $tower tx0 ty0 tx1 ty1
        lappend labels [list GND m6 $tower_x $gy]

        # The pi-cell ring is tied to ground on the left of its cut only, so
        # no ground path spans the cut when the integrator joins both pins.
        if {$side eq "left"} {
            lappend shapes [list m2 GND [list $tx0 $ty0 $tx1 [expr {-$rr1 + 2.5}]]]
        }

        # NGD capacitor bottom to the resistor, resistor to the spiral lead
        lassign $rppd count rw rl mode
        set half [expr {$stack/2.0}]
        set strip [expr {min($rw, $stack)/2.0}]
        set cn_edge [expr {$sign < 0 ? [lindex $cn_box 0] - 0.6 : [lindex $cn_box 2] + 0.6}]
        set down_x [expr {$cn_edge + $sign*($clear + $half)}]
        set down [box_around $down_x $lay $half $half]
        lappend shapes [list m5 $cnet [xbox [expr {$cn_edge - $sign}] [expr {$down_x + $sign*$half}] \
            [expr {$lay - $half}] [expr {$lay + $half}]]]
        foreach via {via1 via2 via3 via4} {
            lappend shapes [list $via $cnet $down]
        }
        lappend labels [list $cnet m5 $down_x $lay]

        # resistor body along the feed, Metal1 terminals 0.43 um beyond each end
        set r_near [expr {$down_x + $sign*($half + $clear)}]
        set r_far [expr {$r_near + $sign*($rl + 2*0.43)}]
        lappend shapes [list rppd $rnet [list $rw $rl $sign [expr {$r_near + $sign*0.43}] $lay]]
        lappend shapes [list m1 $cnet [xbox $down_x [expr {$r_near + $sign*0.3}] \
            [expr {$lay - $strip}] [expr {$lay + $strip}]]]
        # The kit's rppd model holds the resistance of both heads, so the
        # extraction starts each branch at the heads' outer edges, given as
        # {net x y width outward}.
        lappend heads [list $cnet $r_near $lay $rw [expr {-$sign}]] [list $rnet $r_far $lay $rw $sign]

        set up_x [expr {$r_far + $sign*($clear + $half)}]
        set up [box_around $up_x $lay $half $half]
        lappend shapes [list m1 $rnet [xbox [expr {$r_far - $sign*0.3}] $up_x \
            [expr {$lay - $strip}] [expr {$lay + $strip}]]]
        foreach via {via1 via2 via3 via4 via5 via6} {
            lappend shapes [list $via $rnet $up]
        }
        lappend shapes [list m6 $rnet [grow $up 0.6]]
        lappend shapes [list m7 $rnet [xbox [expr {$up_x - $sign*$half}] $lax \
            [expr {$lay - $wn/2.0}] [expr {$lay + $wn/2.0}]]]
        lappend labels [list $rnet m7 [expr {($up_x + $lax)/2.0}] $lay]

        # Ground spine, TopMetal1, from the pin down past the feed to the
        # channel between the NGD spirals, where the integrator lands. It
        # crosses the feed where only the resistor and the lower metals lie.
        set spine_inner [expr {$sign < 0 ? [lindex $cn_box 0] + 0.2 - $tm1_space - 0.05 : [lindex $cn_box 2] - 0.2 + $tm1_space + 0.05}]
        set up_pad [grow $up 0.6]
        set spine_outer [expr {$sign < 0 ? [lindex $up_pad 2] + $tm1_space + 0.05 : [lindex $up_pad 0] - $tm1_space - 0.05}]
        set bottom [expr {min($lay - $cn/2.0 - 0.6 - $clear - $bar_width, $lby - $bar_width/2.0)}]
        lappend shapes [list m6 GND [xbox $spine_inner $spine_outer $bottom [expr {$ty1 + 0.6}]]]
        dict set spines $side [list $spine_inner $bottom]

        # NGD return: one TopMetal1 bar from the LB tie to the spine. It
        # starts over the tie's TopVia2 rows next to the IND boundary, which
        # the TopMetal1 may not enter.
        set bar_start [expr {$lb_in_x - $sign*0.05}]
        lappend shapes [list m6 GND [xbox $bar_start $spine_outer \
            [expr {$lby - $bar_width/2.0}] [expr {$lby + $bar_width/2.0}]]]
        dict set returns xln$index [expr {abs($bar_start - $spine_outer)}]

        # Centrelines of the branch current outside the spiral's read-back
        # path, um, which begins at the IND boundary: down the leg, along
        # the feed on TopMetal1 up to the resistor's far stack and on
        # TopMetal2 through the lead to the boundary; from the boundary
        # along the LB lead, the bar and up the spine beside this side's
        # GND pin.
        set spine_x [expr {($spine_inner + $spine_outer)/2.0}]
        dict set currents xln$index [list \
            [list $nx $ny $nx $lay $wl TopMetal2] \
            [list $nx $lay $up_x $lay [expr {2*$strip}] TopMetal1] \
            [list $up_x $lay $la_in_x $la_in_y $wn TopMetal2] \
            [list $lb_in_x $lb_in_y $lbx $lby $wn TopMetal2] \
            [list $lbx $lby $spine_x $lby $bar_width TopMetal1] \
            [list $spine_x $lby $spine_x $gy [expr {abs($spine_outer - $spine_inner)}] TopMetal1]]
        dict set returns xcp$index [expr {abs($gy - $bottom)}]
        lappend ext_labels [list xln${index}_lb m7 [expr {($lbx + $lb_in_x)/2.0}] [expr {($lby + $lb_in_y)/2.0}]]

        # feed from the node to the IND boundary: both legs, the resistor and the lead
        dict set runs xln$index [expr {($ny - $lay) + abs($nx - $la_in_x)}]
    }

    # The pi-cell spiral's runs are its two leads from the RF nodes to the
    # IND boundary.
    set pi_runs {}
    set pi_length 0.0
    foreach key {la_end lb_end} {
        lassign [point $lp $key] x y
        set edge [lindex [marker_edge $lp $key] 1]
        lappend pi_runs [expr {$key eq "la_end" ? [list $x $y $x $edge $wl TopMetal2] : [list $x $edge $x $y $wl TopMetal2]}]
        set pi_length [expr {$pi_length + abs($edge - $y)}]
    }
    dict set currents xlp $pi_runs
    dict set runs xlp $pi_length

    # The two spines meet below the RF legs, so the block's ground is one
    # net. The bar closes no loop round a spiral, because the pi-cell ring
    # is tied on one side only.
    lassign [dict get $spines left] left_x bottom
    lassign [dict get $spines right] right_x
    lappend shapes [list m6 GND [list $left_x $bottom $right_x [expr {$bottom + $bar_width}]]]

    set outline [list [expr {[lindex [dict get $origins left] 0] - $rr2}] \
                      [expr {-max([dict get $heights left], [dict get $heights right]) - $rr2}] \
                      [expr {[lindex [dict get $origins right] 0] + $rr2}] $rr1]
    dict create instances $instances shapes $shapes labels $labels ext_labels $ext_labels runs $runs \
        returns $returns currents $currents heads $heads outline $outline run $run
}
