# ============================================================================
# size.tcl    first sizing of the integrated phase shifter
# ============================================================================

set here [file dirname [info script]]
source [file join $here cascade.tcl]
source [file join $here inductance.tcl]
source [file join $here spiral.tcl]
source [file join $here devices.tcl]
source [file join $here limits.tcl]
source [file join $here floorplan.tcl]
source [file join $here coupling.tcl]

namespace eval size {
    # Lumped targets. The first set came from a five-corner study of the
    # lumped shifter with both spirals at Q = 8 (lp 2.21 nH, cp 0.227 pF,
    # rn 84.6 ohm, ln 2.95 nH, cn 0.306 pF). They are re-centred by
    # studies/recentre.py on the extracted netlist at the five corners, in
    # passes with a new layout and extraction between them: two on the
    # C-only extraction, two on the R-C one, two more once the spirals
    # took their path values and one once they were coupled.
    variable plan {
        fn    5.8e9
        lp    1.8919e-9
        cp    0.21871e-12
        rn    84.885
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

    # filaments across the width: for the path value of a sized spiral, and
    # for the ratio that steers the diameter (within 1 % of it)
    variable filaments       7
    variable steer_filaments 3
}

# ---------------------------------------------------------------- spirals

# Spiral whose inductance seen at fn, with its own winding and end
# capacitance, plus the feed equals the target. L and R are those of the
# drawn path solved at fn (lsp and rsp of the model); the current-sheet
# expression only steers the diameter, through its ratio to the path value.
#   grounded: 1 where LB is grounded, so Cox/2 adds to Cw across the core
#   final: filaments of the path value written for the spiral; the candidate
#   search takes the steering count
#   run: L and R of the placed feed and return outside the spiral's path,
#   once the floorplan gives them; the straight feed bar stands in before
proc size::spiral_for {target w n feed grounded {final ""} {run {}}} {
    variable plan
    variable space
    variable steer_filaments
    variable filaments
    if {$final eq ""} {
        set final $filaments
    }
    set f [dict get $plan fn]
    set omega [expr {2*acos(-1.0)*$f}]
    set goal $target
    set ratio 1.0
    for {set i 0} {$i < 6} {incr i} {
        set d [spiral::synth [expr {$goal/$ratio}] $w $space $n]
        set m [with_run [spiral::model $w $space $d $n 1 $feed] $run]
        set ratio [expr {[dict get [spiral::drawn $w $space $d $n $f $steer_filaments] L]/[dict get $m L]}]
        set c [dict get $m Cw]
        if {$grounded} {
            set c [expr {$c + [dict get $m Cox]/2.0}]
        }
        set lcore [expr {$target - [dict get $m lfeed]}]
        # effective L of the core with c across it is L/(1 - w^2 L c)
        set goal [expr {$lcore/(1.0 + $omega*$omega*$lcore*$c)}]
    }
    # diameter on a 10 nm step, so layout and schematic state the same value
    set d [expr {round([spiral::synth [expr {$goal/$ratio}] $w $space $n]*1e8)/1e8}]
    set m [with_run [path_model $w $space $d $n 1 $feed $f $final] $run]
    dict create w $w s $space d $d n $n feed $feed model $m \
        q [expr {$omega*[dict get $m L]/[dict get $m R]}]
}

# a spiral's model with the L and R of its placed runs in place of the bar's
proc size::with_run {m run} {
    if {[dict size $run]} {
        dict set m lfeed [dict get $run L]
        dict set m rfeed [dict get $run R]
    }
    return $m
}

# spiral::model with L and R of the drawn path at f
proc size::path_model {w s d n oxide feed f filaments} {
    set m [spiral::model $w $s $d $n $oxide $feed]
    set drawn [spiral::drawn $w $s $d $n $f $filaments]
    dict set m L [dict get $drawn L]
    dict set m R [dict get $drawn R]
    dict set m lsp [dict get $drawn L]
    dict set m rsp [dict get $drawn R]
    return $m
}

# highest Q candidate within the diameter range
proc size::best_spiral {target feed grounded} {
    variable steer_filaments
    variable turns
    variable widths
    variable dmin
    variable dmax
    variable dout_max
    set best ""
    foreach n $turns {
        foreach w $widths {
            if {[catch {spiral_for $target $w $n $feed $grounded $steer_filaments} s]} {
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

# pick: optional dict pi {w n} ngd {w n}, which skips the candidate search
proc size::first {{pick {}}} {
    variable plan

    # spirals with the floorplan's feed estimate
    if {[dict size $pick]} {
        variable steer_filaments
        set pi [spiral_for [dict get $plan lp] [dict get $pick pi w] [dict get $pick pi n] 0.0 0 $steer_filaments]
        set ngd [spiral_for [dict get $plan ln] [dict get $pick ngd w] [dict get $pick ngd n] 0.0 1 $steer_filaments]
    } else {
        set pi [best_spiral [dict get $plan lp] 0.0 0]
        set ngd [best_spiral [dict get $plan ln] 0.0 1]
    }
    set feeds [floorplan::feed_estimate [outer $pi] [outer $ngd]]
    set pi [spiral_for [dict get $plan lp] [dict get $pi w] [dict get $pi n] [dict get $feeds pi] 0]
    set ngd [spiral_for [dict get $plan ln] [dict get $ngd w] [dict get $ngd n] [dict get $feeds ngd] 1]
    set sized [passives $pi $ngd]
    dict set sized feeds $feeds

    # Sized again with the placed runs, whose L replaces the feed bar's and
    # holds the NGD returns as well. The NGD spiral takes the mean of its
    # two placed branches.
    set runs [runs [place $sized]]
    set ngd_run {}
    foreach key {L R} {
        dict set ngd_run $key [expr {([dict get $runs xln1 $key] + [dict get $runs xln2 $key])/2.0}]
    }
    set pi [spiral_for [dict get $plan lp] [dict get $pi w] [dict get $pi n] \
        [dict get $runs xlp length] 0 "" [dict get $runs xlp]]
    set ngd [spiral_for [dict get $plan ln] [dict get $ngd w] [dict get $ngd n] \
        [dict get $runs xln1 length] 1 "" $ngd_run]
    set sized [dict merge $sized [passives $pi $ngd]]

    set placed [place $sized]
    dict set sized runs [runs $placed]
    dict set sized coupling [couple $sized $placed]
    return $sized
}

# NGD resistor and pi-cell capacitor for two sized spirals, quantised
proc size::passives {pi ngd} {
    variable plan
    set omega [expr {2*acos(-1.0)*[dict get $plan fn]}]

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
        cp_plates $cp_plates cn_plates $cn_plates rppd $res
}

# floorplan of a sized block from the spirals' cell facts
proc size::place {sized} {
    set facts {}
    foreach key {pi ngd} grounded {0 1} {
        set s [dict get $sized $key]
        dict set facts $key [spiral::cell [dict get $s w] [dict get $s s] [dict get $s d] [dict get $s n] $grounded]
    }
    set cp [expr {[lindex [dict get $sized cp_plates] 1]*1e6}]
    set cn [expr {[lindex [dict get $sized cn_plates] 1]*1e6}]
    lassign [dict get $sized rppd] count w l mode
    floorplan::place [dict get $facts pi] [dict get $facts ngd] $cp $cn \
        [list $count [expr {$w*1e6}] [expr {$l*1e6}] $mode]
}

# length, L and R at fn of each spiral's placed runs
proc size::runs {placed} {
    variable plan
    set result {}
    dict for {name value} [coupling::runs [dict get $placed currents] [dict get $plan fn]] {
        dict set result $name [dict replace $value length [expr {[dict get $placed runs $name]*1e-6}]]
    }
    return $result
}

# Mutual inductances and coupling factors of the three spirals as the
# floorplan places them, each with its feed and return
proc size::couple {sized placed} {
    set paths {}
    foreach key {pi ngd} {
        set s [dict get $sized $key]
        dict set paths $key [spiral::path [dict get $s w] [dict get $s s] [dict get $s d] [dict get $s n]]
    }
    set cores {}
    foreach instance [dict get $placed instances] {
        lassign $instance name kind orient origin
        dict set cores $name [coupling::placed [dict get $paths $kind] $orient $origin]
    }
    set mutuals [coupling::mutuals [coupling::branches $cores [dict get $placed currents]]]
    set inductances [dict create xlp [dict get $sized pi model L] xln1 [dict get $sized ngd model L] \
        xln2 [dict get $sized ngd model L]]
    dict create mutuals $mutuals factors [coupling::factors $mutuals $inductances]
}

# lumped design dict of a sized block at one corner
#   oxide 0 drops the spirals' Cox, as in the extracted netlist
proc size::design {sized corner {oxide 1} {cnode 0.0}} {
    set parts {}
    foreach key {pi ngd ngd2} source {pi ngd ngd} instance {xlp xln1 xln2} {
        set s [dict get $sized $source]
        set m [spiral::model [dict get $s w] [dict get $s s] [dict get $s d] [dict get $s n] $oxide [dict get $s feed]]
        # the sized spiral's path values, as the netlist's lsp and rsp give them
        foreach quantity {L R} {
            dict set m $quantity [dict get $s model $quantity]
        }
        if {[dict exists $sized runs $instance]} {
            set m [with_run $m [dict get $sized runs $instance]]
        }
        dict set m oxide $oxide
        dict set parts $key $m
    }
    lassign [dict get $sized cp_plates] count side
    set cp [expr {$count*[devices::cmim_c $side $side $corner]}]
    lassign [dict get $sized cn_plates] count side
    set cn [expr {$count*[devices::cmim_c $side $side $corner]}]
    set r [rppd_total [dict get $sized rppd] $corner]
    set design [dict create cp $cp cnode $cnode pi [dict get $parts pi] \
        ngd [dict create c $cn r $r spiral [dict get $parts ngd]] \
        ngd2 [dict create c $cn r $r spiral [dict get $parts ngd2]]]
    if {[dict exists $sized coupling]} {
        dict set design coupling [dict get $sized coupling mutuals]
    }
    return $design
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
