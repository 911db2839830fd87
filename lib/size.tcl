# ============================================================================
# size.tcl    first sizing of the integrated phase shifter
# ============================================================================

set here [file dirname [info script]]
source [file join $here cascade.tcl]
source [file join $here spiral.tcl]
source [file join $here devices.tcl]
source [file join $here limits.tcl]
source [file join $here floorplan.tcl]

namespace eval size {
    # Lumped targets. The first set came from a five-corner study of the
    # lumped shifter with both spirals at Q = 8 (lp 2.21 nH, cp 0.227 pF,
    # rn 84.6 ohm, ln 2.95 nH, cn 0.306 pF). They are re-centred by
    # studies/recentre.py on the extracted netlist at the five corners, in
    # passes with a new layout and extraction between them: two on the
    # C-only extraction, two on the R-C one.
    variable plan {
        fn    5.8e9
        lp    1.8114e-9
        cp    0.23115e-12
        rn    86.292
        ln    2.7187e-9
        cn    0.29376e-12
        q     8.0
    }

    # spiral candidates
    variable turns  {2 3 4}
    variable widths {6e-6 8e-6 10e-6}
    variable space  2.1e-6
    variable dmin   60e-6
    variable dmax   250e-6

    # Larger spirals gain little Q and lengthen the NGD feeds, whose
    # wire pieces must stay within 50 um.
    variable dout_max 200e-6
}

# ---------------------------------------------------------------- spirals

# Spiral whose inductance seen at fn, with its own winding and end
# capacitance, plus the feed equals the target.
#   grounded: 1 where LB is grounded, so Cox/2 adds to Cw across the core
proc size::spiral_for {target w n feed grounded} {
    variable plan
    variable space
    set omega [expr {2*acos(-1.0)*[dict get $plan fn]}]
    set goal $target
    for {set i 0} {$i < 6} {incr i} {
        set d [spiral::synth $goal $w $space $n]
        set m [spiral::model $w $space $d $n 1 $feed]
        set c [dict get $m Cw]
        if {$grounded} {
            set c [expr {$c + [dict get $m Cox]/2.0}]
        }
        set lcore [expr {$target - [dict get $m lfeed]}]
        # effective L of the core with c across it is L/(1 - w^2 L c)
        set goal [expr {$lcore/(1.0 + $omega*$omega*$lcore*$c)}]
    }
    # diameter on a 10 nm step, so layout and schematic state the same value
    set d [expr {round([spiral::synth $goal $w $space $n]*1e8)/1e8}]
    set m [spiral::model $w $space $d $n 1 $feed]
    dict create w $w s $space d $d n $n feed $feed model $m \
        q [expr {$omega*[dict get $m L]/[dict get $m R]}]
}

# highest Q candidate within the diameter range
proc size::best_spiral {target feed grounded} {
    variable turns
    variable widths
    variable dmin
    variable dmax
    variable dout_max
    set best ""
    foreach n $turns {
        foreach w $widths {
            if {[catch {spiral_for $target $w $n $feed $grounded} s]} {
                continue
            }
            if {[dict get $s d] < $dmin || [dict get $s d] > $dmax || [outer $s] > $dout_max} {
                continue
            }
            if {$best eq "" || [dict get $s q] > [dict get $best q]} {
                set best $s
            }
        }
    }
    if {$best eq ""} {
        error "size: no spiral of $turns turns and widths $widths reaches [expr {$target*1e9}] nH"
    }
    return $best
}

# outer flat-to-flat diameter of a sized spiral
proc size::outer {s} {
    expr {[dict get $s d] + 2*[dict get $s n]*[dict get $s w] + 2*([dict get $s n] - 1)*[dict get $s s]}
}

# ---------------------------------------------------------------- block

# resistance of a picked rppd array at one corner
proc size::rppd_total {pick corner} {
    lassign $pick count w l mode
    set r [devices::rppd_r $w $l $corner]
    switch -- $mode {
        parallel { expr {$r/$count} }
        series   { expr {$r*$count} }
        default  { error "size: rppd mode $mode unknown" }
    }
}

proc size::first {} {
    variable plan
    set omega [expr {2*acos(-1.0)*[dict get $plan fn]}]

    # spirals with the floorplan's feed estimate
    set pi [best_spiral [dict get $plan lp] 0.0 0]
    set ngd [best_spiral [dict get $plan ln] 0.0 1]
    set feeds [floorplan::feed_estimate [outer $pi] [outer $ngd]]
    set pi [spiral_for [dict get $plan lp] [dict get $pi w] [dict get $pi n] [dict get $feeds pi] 0]
    set ngd [spiral_for [dict get $plan ln] [dict get $ngd w] [dict get $ngd n] [dict get $feeds ngd] 1]

    # NGD series resistance kept at the lumped study's total
    set rtotal [expr {[dict get $plan rn] + $omega*[dict get $plan ln]/[dict get $plan q]}]
    set model [dict get $ngd model]
    set rppd [expr {$rtotal - [dict get $model R] - [dict get $model rfeed]}]

    # pi-cell capacitor less the spiral's own end capacitance
    set cp [expr {[dict get $plan cp] - [dict get $pi model Cox]/2.0}]

    # quantise
    set cp_plates [devices::plates $cp]
    set cn_plates [devices::plates [dict get $plan cn]]
    set res [devices::rppd_pick $rppd]

    dict create plan $plan pi $pi ngd $ngd rppd_target $rppd cp_target $cp \
        cp_plates $cp_plates cn_plates $cn_plates rppd $res feeds $feeds
}

# lumped design dict of a sized block at one corner
#   oxide 0 drops the spirals' Cox, as in the extracted netlist
proc size::design {sized corner {oxide 1} {cnode 0.0}} {
    set parts {}
    foreach key {pi ngd} {
        set s [dict get $sized $key]
        set m [spiral::model [dict get $s w] [dict get $s s] [dict get $s d] [dict get $s n] $oxide [dict get $s feed]]
        dict set m oxide $oxide
        dict set parts $key $m
    }
    lassign [dict get $sized cp_plates] count side
    set cp [expr {$count*[devices::cmim_c $side $side $corner]}]
    lassign [dict get $sized cn_plates] count side
    set cn [expr {$count*[devices::cmim_c $side $side $corner]}]
    set r [rppd_total [dict get $sized rppd] $corner]
    dict create cp $cp cnode $cnode pi [dict get $parts pi] \
        ngd [dict create c $cn r $r spiral [dict get $parts ngd]]
}

# Least margin of each limits row over the corners, and the corner that
# gives it; the first corner is kept where two tie.
#   figures: dict corner -> dict figure -> value
proc size::worst_margins {rows figures} {
    if {![dict size $figures]} {
        error "size: no corner figures to take a worst margin over"
    }
    set worst {}
    foreach row $rows {
        set name [dict get $row name]
        set key [lindex [split [dict get $row figure] .] 1]
        dict for {corner values} $figures {
            if {![dict exists $values $key]} {
                error "size: corner $corner has no figure $key for row $name"
            }
            set margin [limits::margin $row [dict get $values $key]]
            if {![dict exists $worst $name] || $margin < [lindex [dict get $worst $name] 0]} {
                dict set worst $name [list $margin $corner]
            }
        }
    }
    return $worst
}

# figures at every corner: dict corner -> figures
proc size::corners {sized limits_file {oxide 1}} {
    set result {}
    foreach corner [limits::corners $limits_file] {
        set figures [cascade::figures [cascade::sweep [design $sized $corner $oxide]] 5.8e9]
        dict set result $corner $figures
    }
    return $result
}
