# ============================================================================
# size.tcl    sizing of the integrated phase shifter from its specification
# ============================================================================

set here [file dirname [info script]]
source [file join $here cascade.tcl]
source [file join $here inductance.tcl]
source [file join $here spiral.tcl]
source [file join $here devices.tcl]
source [file join $here limits.tcl]
source [file join $here floorplan.tcl]
source [file join $here coupling.tcl]
source [file join $here cps.tcl]
source [file join $here optimize.tcl]
source [file join $here parasitics.tcl]

namespace eval size {
    # centre frequency of the block being sized
    variable fn 5.8e9

    # spiral candidates
    variable turns  {2 3 4}
    variable widths {6e-6 8e-6 10e-6}
    variable space  2.1e-6
    variable dmin   60e-6
    variable dmax   250e-6

    # Larger spirals gain little Q and lengthen the NGD feeds, whose
    # wire pieces must stay within 50 um.
    variable dout_max 200e-6

    # filaments across the width of the drawn path, whose L is printed
    variable filaments 7

    # The lumped start takes both spirals at this Q, below what the sized
    # spirals reach, so the start does not lean on a loss it may not get.
    variable start_q 8.0

    # band of the figures: fn -15 % to +15 % in 175 points, as the sp bench
    variable band_share 0.15
    variable band_points 175
    variable start_points 9

    # search steps of diameter, plate sides and rppd width, m
    variable steps {d_pi 2e-6 d_ngd 2e-6 cp 0.2e-6 cn 0.2e-6 rw 0.05e-6}

    # A pass ends the search when the geometry moved less than this share
    # of each step since the pass before.
    variable settle 0.02
    variable settle_margin 5e-4
    variable passes 6

    # rppd segments stay 2 um long, so the heads, which the kit gives no
    # corner spread, hold a fixed share of R
    variable seg_length 2e-6
    variable head_share_max 0.15

    # Where the search starts from the geometry the parasitics were
    # extracted at, each step away from it costs this much margin squared.
    # The worst margin is nearly flat along a ridge where several rows tie,
    # and without the pull the search would end anywhere on it, so the
    # extraction loop would not settle.
    variable anchor_weight 1e-4

    # relative spread of each spiral's w and d in sample runs
    variable spread 0.05

    # the robust margin scales every spiral's L by these factors together
    variable l_factors {0.97 1.0 1.03}
}
# ---------------------------------------------------------------- spirals

# Spiral whose inductance seen at fn, with its own winding and end
# capacitance, plus the feed equals the target. L and R are the model's:
# the current sheet and the TopMetal2 sheet resistance with skin effect.
#   grounded: 1 where LB is grounded, so Cox/2 adds to Cw across the core
#   run: L and R of the placed feed and return outside the spiral's path,
#   once the floorplan gives them; the straight feed bar stands in before
proc size::spiral_for {target w n feed grounded {run {}}} {
    variable fn
    variable space
    set f $fn
    set omega [expr {2*acos(-1.0)*$f}]
    set goal $target
    for {set i 0} {$i < 6} {incr i} {
        set d [spiral::synth $goal $w $space $n $f]
        set m [with_run [spiral::model $w $space $d $n 1 $feed $f] $run]
        set c [dict get $m Cw]
        if {$grounded} {
            set c [expr {$c + [dict get $m Cox]/2.0}]
        }
        set lcore [expr {$target - [dict get $m lfeed]}]
        # effective L of the core with c across it is L/(1 - w^2 L c)
        set goal [expr {$lcore/(1.0 + $omega*$omega*$lcore*$c)}]
    }
    # diameter on a 10 nm step, so layout and schematic state the same value
    set d [expr {round([spiral::synth $goal $w $space $n $f]*1e8)/1e8}]
    set m [with_run [spiral::model $w $space $d $n 1 $feed $f] $run]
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

# Highest Q candidate within the diameter range. Where there is none, the
# error names the diameter limit the candidates passed.
proc size::best_spiral {target feed grounded} {
    variable fn
    variable space
    variable turns
    variable widths
    variable dmin
    variable dmax
    variable dout_max
    set best ""
    set large 0
    set small 0
    set nearest ""
    foreach n $turns {
        foreach w $widths {
            if {[catch {spiral_for $target $w $n $feed $grounded} s]} {
                # out of the synthesis range, above or below as the largest diameter tells
                if {[dict get [spiral::model $w $space $dmax $n 0 0 $fn] L] < $target} {
                    incr large
                } else {
                    incr small
                }
                continue
            }
            if {[dict get $s d] < max($dmin, [dfloor $w $space $n])} {
                incr small
                continue
            }
            if {[dict get $s d] > $dmax || [outer $s] > $dout_max} {
                incr large
                if {$nearest eq "" || [dict get $s d] < [dict get $nearest d]} {
                    set nearest $s
                }
                continue
            }
            if {$best eq "" || [dict get $s q] > [dict get $best q]} {
                set best $s
            }
        }
    }
    if {$best ne ""} {
        return $best
    }
    set kinds [format "%s turns and %s um width" [join $turns /] [join [lmap w $widths {format %g [expr {$w*1e6}]}] /]]
    set nh [format %.3f [expr {$target*1e9}]]
    if {$large && !$small} {
        set text [format "size: no spiral of %s reaches %s nH within the largest diameter, d %g um and outer %g um" \
            $kinds $nh [expr {$dmax*1e6}] [expr {$dout_max*1e6}]]
        if {$nearest ne ""} {
            append text [format " (the nearest needs d %.1f um, outer %.1f um)" \
                [expr {[dict get $nearest d]*1e6}] [expr {[outer $nearest]*1e6}]]
        }
        error $text
    }
    if {$small && !$large} {
        error [format "size: every spiral of %s passes %s nH at the smallest diameter, d %g um" \
            $kinds $nh [expr {$dmin*1e6}]]
    }
    error [format "size: no spiral of %s reaches %s nH between the diameters of %g and %g um, outer %g um" \
        $kinds $nh [expr {$dmin*1e6}] [expr {$dmax*1e6}] [expr {$dout_max*1e6}]]
}

# outer flat-to-flat diameter of a sized spiral
proc size::outer {s} {
    expr {[dict get $s d] + 2*[dict get $s n]*[dict get $s w] + 2*([dict get $s n] - 1)*[dict get $s s]}
}

# ---------------------------------------------------------------- specification

# Binding rows of the limits file for one cell, with the band and the
# five corners. The phase window is kept but centred on phi0, and the band
# is fn -15 % to +15 %, so another specification is judged as the limits
# file judges its own block.
proc size::spec {fn phase r0 limits_file cell} {
    variable band_share
    foreach {name value} [list fn $fn phase $phase r0 $r0] {
        if {![string is double -strict $value]} {
            error "size: $name '$value' is not a number"
        }
    }
    if {$fn <= 0 || $r0 <= 0} {
        error "size: fn and r0 must be above zero"
    }
    set rows {}
    foreach row [limits::binding $limits_file $cell sp] {
        if {[lindex [split [dict get $row figure] .] 1] eq "phase_fn_deg" \
                && [dict exists $row min] && [dict exists $row max]} {
            set half [expr {([dict get $row max] - [dict get $row min])/2.0}]
            dict set row min [expr {$phase - $half}]
            dict set row max [expr {$phase + $half}]
        }
        dict set row scale [scale $row]
        lappend rows $row
    }
    set corners [limits::corners $limits_file]
    foreach corner $corners {
        devices::section $corner res
    }
    set match ""
    foreach row $rows {
        if {[lindex [split [dict get $row figure] .] 1] eq "s11_max_db" && [dict exists $row max]} {
            set match [dict get $row max]
        }
    }
    if {$match eq ""} {
        error "size: $limits_file holds no S11 row for $cell, which sets the match of the start"
    }
    dict create fn $fn phase $phase r0 $r0 cell $cell rows $rows corners $corners match $match \
        f1 [expr {$fn*(1.0 - $band_share)}] f2 [expr {$fn*(1.0 + $band_share)}]
}

# Scale of a row's margin: half the window of a two-sided row, else the
# size of its one limit (3 deg, 4 deg, 8 dB, 1.5 dB and 10 dB here)
proc size::scale {row} {
    set name [dict get $row name]
    if {[dict exists $row min] && [dict exists $row max]} {
        set scale [expr {([dict get $row max] - [dict get $row min])/2.0}]
    } elseif {[dict exists $row max]} {
        set scale [expr {abs([dict get $row max])}]
    } elseif {[dict exists $row min]} {
        set scale [expr {abs([dict get $row min])}]
    } else {
        error "size: row $name has no bound"
    }
    if {!($scale > 0)} {
        error "size: row $name gives no scale for its margin"
    }
    return $scale
}

# normalised margins: dict corner -> dict row -> margin
#   figures: dict corner -> figure -> value
proc size::margins {spec figures} {
    set result {}
    dict for {corner values} $figures {
        foreach row [dict get $spec rows] {
            set key [lindex [split [dict get $row figure] .] 1]
            if {![dict exists $values $key]} {
                error "size: corner $corner has no figure $key for row [dict get $row name]"
            }
            dict set result $corner [dict get $row name] \
                [expr {[limits::margin $row [dict get $values $key]]/[dict get $row scale]}]
        }
    }
    return $result
}

# the band's frequencies: the full sweep, or count points with fn
proc size::band {spec {count ""}} {
    variable band_points
    if {$count eq ""} {
        set count $band_points
    }
    set fs [cascade::points [dict get $spec f1] [dict get $spec f2] $count]
    lsort -real -unique [concat $fs [dict get $spec fn]]
}

# ---------------------------------------------------------------- lumped start

# Five-corner search of the lumped shifter from the closed forms, with
# both spirals at the start Q and no parasitics. The closed forms take the
# specification's S11 limit as the match.
proc size::lumped {spec} {
    variable start_q
    variable start_points
    set closed [cps::closed_forms [cps::spec [dict get $spec fn] [dict get $spec phase] \
        [dict get $spec match] [dict get $spec r0]]]
    set start [lmap key {lp cp r l c} {expr {log([dict get $closed $key])}}]
    set fs [band $spec $start_points]
    set result [optimize::nelder_mead [list size::lumped_cost $spec $fs] $start {0.2 0.2 0.2 0.2 0.2} \
        -xtol 2e-2 -ftol 1e-5 -cap 3000]
    set values [lmap v [dict get $result x] {expr {exp($v)}}]
    dict create closed $closed values [dict create {*}[concat {*}[lmap k {lp cp r l c} v $values {list $k $v}]]] \
        margin [expr {-[dict get $result value]}] evaluations [dict get $result evaluations]
}

proc size::lumped_cost {spec fs logs} {
    variable start_q
    lassign [lmap v $logs {expr {exp($v)}}] lp cp r l c
    set w [expr {2.0*acos(-1.0)*[dict get $spec fn]}]
    set figures {}
    foreach corner [dict get $spec corners] {
        set cfactor [dict get $devices::cfactor [devices::section $corner cap]]
        set rfactor [expr {[dict get $devices::rsh [devices::section $corner res]]/[dict get $devices::rsh typ]}]
        set pi [dict create L $lp R [expr {$w*$lp/$start_q}] Cox 0.0 Cw 0.0]
        set ngd [dict create L $l R [expr {$w*$l/$start_q}] Cox 0.0 Cw 0.0]
        set design [dict create cp [expr {$cp*$cfactor}] pi $pi \
            ngd [dict create c [expr {$c*$cfactor}] r [expr {$r*$rfactor}] spiral $ngd]]
        dict set figures $corner [cascade::figures [cascade::sweep $design $fs] [dict get $spec fn]]
    }
    expr {-[lindex [optimize::worst [margins $spec $figures]] 0]}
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

# outer flat-to-flat diameter of a sized spiral
proc size::outer {s} {
    expr {[dict get $s d] + 2*[dict get $s n]*[dict get $s w] + 2*([dict get $s n] - 1)*[dict get $s s]}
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
    variable fn
    set result {}
    dict for {name value} [coupling::runs [dict get $placed currents] $fn] {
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

# ---------------------------------------------------------------- geometry

# The free values of a geometry, in the order of the search steps
proc size::free {geometry} {
    list [dict get $geometry pi d] [dict get $geometry ngd d] \
        [dict get $geometry cp] [dict get $geometry cn] [dict get $geometry rw]
}

proc size::with_free {geometry x} {
    lassign $x d_pi d_ngd cp cn rw
    dict set geometry pi d $d_pi
    dict set geometry ngd d $d_ngd
    dict set geometry cp $cp
    dict set geometry cn $cn
    dict set geometry rw $rw
    return $geometry
}

# the sized dict of the writers (schematic, floorplan) for a geometry
proc size::sized_of {geometry} {
    variable seg_length
    set sized {}
    foreach key {pi ngd} {
        dict set sized $key [dict create w [dict get $geometry $key w] s [dict get $geometry $key s] \
            d [dict get $geometry $key d] n [dict get $geometry $key n] feed 0.0]
    }
    dict set sized cp_plates [list 1 [dict get $geometry cp] 0.0]
    dict set sized cn_plates [list 1 [dict get $geometry cn] 0.0]
    dict set sized rppd [list 1 [dict get $geometry rw] $seg_length parallel 0.0]
    return $sized
}

proc size::anchored {context anchor} {
    if {$anchor ne ""} {
        dict set context anchor $anchor
    }
    return $context
}

# The geometry a parasitics set was extracted at, or empty where it gives
# none (a prediction, or a file without sizes)
proc size::extracted_geometry {source} {
    if {$source eq "predict" || ![dict exists $source sizes]} {
        return ""
    }
    set sizes [dict get $source sizes]
    foreach {device keys} {xlp {w s d n} xln1 {w s d n} xcp1_1 w xcn1_1 w xrn1_1 w} {
        foreach key $keys {
            if {![dict exists $sizes $device $key]} {
                return ""
            }
        }
    }
    set geometry {}
    foreach key {pi ngd} device {xlp xln1} {
        set g [dict get $sizes $device]
        dict set geometry $key [dict create w [dict get $g w] s [dict get $g s] d [dict get $g d] \
            n [expr {int(round([dict get $g n]))}]]
    }
    dict set geometry cp [dict get $sizes xcp1_1 w]
    dict set geometry cn [dict get $sizes xcn1_1 w]
    dict set geometry rw [dict get $sizes xrn1_1 w]
    return $geometry
}

# Start geometry from the lumped values: each spiral synthesised for its
# L with the feed estimate, one plate per capacitor and one rppd segment.
proc size::start {spec lumped} {
    variable fn
    variable seg_length
    set values [dict get $lumped values]
    set pi [best_spiral [dict get $values lp] 0.0 0]
    set ngd [best_spiral [dict get $values l] 0.0 1]
    set feeds [floorplan::feed_estimate [outer $pi] [outer $ngd]]
    set pi [spiral_for [dict get $values lp] [dict get $pi w] [dict get $pi n] [dict get $feeds pi] 0]
    set ngd [spiral_for [dict get $values l] [dict get $ngd w] [dict get $ngd n] [dict get $feeds ngd] 1]

    set cp [expr {[dict get $values cp] - [dict get $pi model Cox]/2.0}]
    set rppd [expr {[dict get $values r] - [dict get $ngd model R] - [dict get $ngd model rfeed]}]
    set geometry {}
    foreach key {pi ngd} {
        set s [expr {$key eq "pi" ? $pi : $ngd}]
        dict set geometry $key [dict create w [dict get $s w] s [dict get $s s] d [dict get $s d] n [dict get $s n]]
    }
    dict set geometry cp [plate_side $cp]
    dict set geometry cn [plate_side [dict get $values c]]
    dict set geometry rw [rppd_width $rppd]
    return $geometry
}

# side of one square plate of capacitance c at typical
proc size::plate_side {c} {
    set area [expr {$devices::carea}]
    set peri $devices::cperi
    set c [devices::positive capacitance $c]
    expr {(-4.0*$peri + sqrt(16.0*$peri*$peri + 4.0*$area*$c))/(2.0*$area)*1e-6}
}

# width of one 2 um rppd segment of resistance r at typical
proc size::rppd_width {r} {
    variable seg_length
    set r [devices::positive resistance $r]
    set sheet [dict get $devices::rsh typ]
    set dw $devices::rppd_dw
    set rz $devices::rppd_rz
    set l [expr {$seg_length*1e6}]
    # r w (w + dw) = sheet l w + 2 rz (w + dw), in um
    set b [expr {$r*$dw - $sheet*$l - 2.0*$rz}]
    set c [expr {-2.0*$rz*$dw}]
    expr {(-$b + sqrt($b*$b - 4.0*$r*$c))/(2.0*$r)*1e-6}
}

# Smallest inner diameter, on a 1 um step from dmin, whose drawn path the
# filament solve of its printed L can take: a tight inner turn of wide
# metal leaves its joints shorter than the width
proc size::dfloor {w s n} {
    variable dmin
    variable dmax
    variable filaments
    variable floors
    set key [list $w $s $n]
    if {[info exists floors] && [dict exists $floors $key]} {
        return [dict get $floors $key]
    }
    set d $dmin
    while {$d < $dmax && [catch {inductance::filaments [spiral::path $w $s $d $n] $filaments}]} {
        set d [expr {$d + 1e-6}]
    }
    dict set floors $key $d
    return $d
}

# A geometry the layout can hold: spirals within their diameter range,
# plates and rppd within the kit and the floorplan. Returns how far out.
proc size::outside {geometry} {
    variable dmin
    variable dmax
    variable dout_max
    set out 0.0
    foreach key {pi ngd} {
        set s [dict get $geometry $key]
        set d [dict get $s d]
        set floor [expr {max($dmin, [dfloor [dict get $s w] [dict get $s s] [dict get $s n]])}]
        set out [expr {$out + max(0.0, $floor - $d)/1e-6 + max(0.0, $d - $dmax)/1e-6}]
        set dout [expr {$d + 2*[dict get $s n]*[dict get $s w] + 2*([dict get $s n] - 1)*[dict get $s s]}]
        set out [expr {$out + max(0.0, $dout - $dout_max)/1e-6}]
    }
    foreach key {cp cn} {
        set side [expr {[dict get $geometry $key]*1e6}]
        set out [expr {$out + max(0.0, $devices::plate_min - $side) + max(0.0, $side - $devices::plate_max)}]
    }
    set rw [expr {[dict get $geometry rw]*1e6}]
    expr {$out + max(0.0, $devices::rppd_wmin - $rw) + max(0.0, $rw - $devices::seg_wmax)}
}

# ---------------------------------------------------------------- context

# What the search holds fixed while it moves the geometry: each spiral's
# placed runs and mutuals, the parasitics, and the floorplan they came from
#   source: a parasitics dict, or "predict" to take them from the floorplan
proc size::context {spec geometry source} {
    variable fn
    set sized [sized_of $geometry]
    set spirals {}
    foreach key {pi ngd} {
        lassign [lmap k {w s d n} {dict get $geometry $key $k}] w s d n
        set model [spiral::model $w $s $d $n 1 0 $fn]
        dict set spirals $key Cox [dict get $model Cox]
        dict set sized $key model $model
    }
    set placed [place $sized]
    set runs [runs $placed]
    set coupling [couple $sized $placed]
    if {$source eq "predict"} {
        set cox [dict create xlp [dict create Cox [dict get $spirals pi Cox]] \
            xln1 [dict create Cox [dict get $spirals ngd Cox]] xln2 [dict create Cox [dict get $spirals ngd Cox]]]
        set parasitics [parasitics::predict $placed $cox]
    } else {
        set parasitics $source
    }
    # The parasitics hold each spiral's oxide capacitance at the diameter
    # they were extracted or predicted at; the model adds the change.
    set cox {}
    foreach key {pi ngd} instance {xlp xln1} {
        if {[dict exists $parasitics sizes $instance]} {
            set g [dict get $parasitics sizes $instance]
            dict set cox $key [dict get [spiral::model [dict get $g w] [dict get $g s] [dict get $g d] \
                [expr {int([dict get $g n])}] 1 0 $fn] Cox]
        } else {
            dict set cox $key [dict get $spirals $key Cox]
        }
    }
    dict create spec $spec geometry $geometry runs $runs \
        coupling $coupling parasitics $parasitics source [expr {$source eq "predict" ? "predicted" : "file"}] \
        fs [band $spec 11] cox $cox
}

# The schematic's devices and their nets, as parasitics::devices gives
# them for the written schematic
proc size::devices {} {
    dict create \
        xlp    {kind inductor2 nets {la RF_IN lb RF_OUT}} \
        xcp1_1 {kind cap_cmim nets {plus RF_IN minus GND}} \
        xcp2_1 {kind cap_cmim nets {plus RF_OUT minus GND}} \
        xcn1_1 {kind cap_cmim nets {plus RF_IN minus ngd1_c}} \
        xrn1_1 {kind rppd nets {a ngd1_c b ngd1_r}} \
        xln1   {kind inductor2 nets {la ngd1_r lb GND}} \
        xcn2_1 {kind cap_cmim nets {plus RF_OUT minus ngd2_c}} \
        xrn2_1 {kind rppd nets {a ngd2_c b ngd2_r}} \
        xln2   {kind inductor2 nets {la ngd2_r lb GND}}
}

proc size::nets {} {
    list RF_IN RF_OUT GND ngd1_c ngd1_r ngd2_c ngd2_r
}

# L, R, Cw and Cox of a spiral of the context's kind at diameter d
proc size::spiral_at {context key d {w ""}} {
    variable fn
    set g [dict get $context geometry $key]
    if {$w eq ""} {
        set w [dict get $g w]
    }
    set model [spiral::model $w [dict get $g s] $d [dict get $g n] 1 0 $fn]
    dict create L [dict get $model L] R [dict get $model R] Cw [dict get $model Cw] Cox [dict get $model Cox]
}

proc size::spiral_values {context geometry} {
    dict create pi [spiral_at $context pi [dict get $geometry pi d]] ngd [spiral_at $context ngd [dict get $geometry ngd d]]
}

# Elements of the block at one corner, as the extracted netlist holds it:
# the spirals without their oxide capacitance, which the parasitics carry,
# the runs' L with their R left to the parasitics' wires, and the kit's
# cap_cmim and rppd with their own parasitic terms.
#   lscale: factor on every spiral inductance, self and mutual
#   spirals: values by key (pi, ngd), and by instance where one differs
#   factors: a factor on the value of a named capacitor or resistor
proc size::elements {context geometry corner {lscale 1.0} {spirals {}} {factors {}}} {
    variable seg_length
    if {![dict size $spirals]} {
        set spirals [spiral_values $context $geometry]
    }
    set parasitics [dict get $context parasitics]
    set terminal [dict get $parasitics terminals]
    set elements {}
    foreach item [dict get $parasitics resistors] {
        lappend elements [list r {*}$item]
    }
    foreach item [dict get $parasitics capacitors] {
        lappend elements [list c {*}$item]
    }

    # capacitors
    foreach {name key} {xcp1_1 cp xcp2_1 cp xcn1_1 cn xcn2_1 cn} {
        set side [dict get $geometry $key]
        set factor [expr {[dict exists $factors $name] ? [dict get $factors $name] : 1.0}]
        lappend elements [list rc [dict get $terminal $name plus] [dict get $terminal $name minus] \
            $devices::cmim_r [expr {$factor*[devices::cmim_c $side $side $corner]}]]
    }

    # resistors
    set rw [dict get $geometry rw]
    set r [devices::rppd_r $rw $seg_length $corner]
    set cend [devices::rppd_c $rw $seg_length]
    foreach name {xrn1_1 xrn2_1} {
        set a [dict get $terminal $name a]
        set b [dict get $terminal $name b]
        set factor [expr {[dict exists $factors $name] ? [dict get $factors $name] : 1.0}]
        lappend elements [list r $a $b [expr {$factor*$r}]] [list c $a GND $cend] [list c $b GND $cend]
    }

    # spirals
    set nodes {}
    set resistances {}
    set selfs {}
    foreach name {xlp xln1 xln2} key {pi ngd ngd} {
        set s [dict get $spirals [expr {[dict exists $spirals $name] ? $name : $key}]]
        set la [dict get $terminal $name la]
        set lb [dict get $terminal $name lb]
        set lrun [dict get $context runs $name L]
        set end $name.end
        lappend elements [list rl $la $end 0.0 $lrun] [list c $end $lb [dict get $s Cw]]
        set change [expr {([dict get $s Cox] - [dict get $context cox $key])/2.0}]
        if {$change != 0.0} {
            lappend elements [list c $la GND $change] [list c $lb GND $change]
        }
        lappend nodes $end $lb
        lappend resistances [dict get $s R]
        lappend selfs [expr {$lscale*[dict get $s L]}]
    }
    set m [dict get $context coupling mutuals]
    set inductances {}
    foreach i {0 1 2} one {xlp xln1 xln2} {
        set row {}
        foreach j {0 1 2} two {xlp xln1 xln2} {
            if {$i == $j} {
                lappend row [lindex $selfs $i]
            } else {
                set pair [expr {$i < $j ? "${one}_$two" : "${two}_$one"}]
                lappend row [expr {$lscale*[dict get $m $pair]}]
            }
        }
        lappend inductances $row
    }
    lappend elements [list cores $nodes $resistances $inductances]
    return $elements
}

# band figures of a geometry at every corner
#   fs: dict corner -> frequencies
proc size::figures {context geometry fs {lscale 1.0}} {
    sweep_figures [dict get $context spec] [sweeps $context $geometry $lscale $fs]
}

# negative worst margin of a free vector, for the minimiser; a geometry
# the layout cannot hold costs its distance outside
proc size::cost {context base x} {
    variable steps
    variable anchor_weight
    set geometry [with_free $base $x]
    set out [outside $geometry]
    if {$out > 0} {
        return [expr {10.0 + $out}]
    }
    set spec [dict get $context spec]
    set cost [expr {-[lindex [optimize::worst [margins $spec [figures $context $geometry [dict get $context fs]]]] 0]}]
    if {[dict exists $context anchor]} {
        foreach value $x held [dict get $context anchor] step [dict values $steps] {
            set cost [expr {$cost + $anchor_weight*(($value - $held)/$step)**2}]
        }
    }
    return $cost
}

# The points the search evaluates at each corner: fn, the band edges and
# the worst points of that corner's full sweep
proc size::worst_points {spec sweeps} {
    set result {}
    dict for {corner rows} $sweeps {
        set fs [list [dict get $spec fn] [dict get $spec f1] [dict get $spec f2]]
        set freqs [lmap row $rows {lindex $row 0}]
        set phases [cascade::phases $rows]
        set at [cascade::at_fn $freqs $phases [dict get $spec fn] "worst points"]
        foreach column {dev s21max s21min s11 s22} {
            set best ""
            foreach row $rows phase $phases {
                lassign $row f s11 s21 s22
                switch -- $column {
                    dev    { set v [expr {abs($phase - $at)}] }
                    s21max { set v [complex::db $s21] }
                    s21min { set v [expr {-[complex::db $s21]}] }
                    s11    { set v [complex::db $s11] }
                    s22    { set v [complex::db $s22] }
                }
                if {$best eq "" || $v > $best} {
                    set best $v
                    set pick $f
                }
            }
            lappend fs $pick
        }
        dict set result $corner [lsort -real -unique $fs]
    }
    return $result
}

# sweeps at every corner: dict corner -> rows
#   fs: dict corner -> frequencies, the full band at a corner it leaves out
proc size::sweeps {context geometry {lscale 1.0} {fs {}}} {
    set spec [dict get $context spec]
    set band {}
    set spirals [spiral_values $context $geometry]
    set ports [list [dict get $context parasitics terminals port RF_IN] \
        [dict get $context parasitics terminals port RF_OUT]]
    set result {}
    set plan {}
    foreach corner [dict get $spec corners] {
        set network [cascade::network [elements $context $geometry $corner $lscale $spirals] $ports GND $plan]
        set plan $network
        if {[dict exists $fs $corner]} {
            set points [dict get $fs $corner]
        } else {
            if {![llength $band]} {
                set band [band $spec]
            }
            set points $band
        }
        dict set result $corner [cascade::network_sweep $network $points [dict get $spec r0]]
    }
    return $result
}

proc size::sweep_figures {spec sweeps} {
    dict map {corner rows} $sweeps {
        cascade::figures $rows [dict get $spec fn]
    }
}

# Search of the free values in a context. The points come from a full
# sweep, and the search runs again while the full sweep finds a worse
# margin than the points did.
#   fixed: indices of free values held
proc size::search {context geometry {fixed {}} {reach 1.0} {xtol 2e-2}} {
    variable steps
    set spec [dict get $context spec]
    set all [dict values $steps]
    set evaluations 0
    for {set round 0} {$round < 4} {incr round} {
        dict set context fs [worst_points $spec [sweeps $context $geometry]]
        set x [free $geometry]
        set moving {}
        set start {}
        set step {}
        foreach value $x s $all i {0 1 2 3 4} {
            if {$i ni $fixed} {
                lappend moving $i
                lappend start $value
                lappend step [expr {$reach*$s}]
            }
        }
        set result [optimize::nelder_mead [list size::partial_cost $context $geometry $moving] $start $step \
            -xtol [expr {$xtol/$reach}] -ftol 1e-5 -cap 4000]
        incr evaluations [dict get $result evaluations]
        foreach i $moving value [dict get $result x] {
            lset x $i $value
        }
        set geometry [with_free $geometry $x]
        set found [expr {-[dict get $result value]}]
        set full [lindex [optimize::worst [margins $spec [sweep_figures $spec [sweeps $context $geometry]]]] 0]
        progress [format "  search round %d: points %.5f, full sweep %.5f, %d evaluations" $round $found $full [dict get $result evaluations]]
        if {abs($full - $found) < 1e-3} {
            break
        }
        set reach [expr {min(1.0, 2*$reach)}]
    }
    dict create geometry $geometry margin $full evaluations $evaluations
}

proc size::partial_cost {context base moving values} {
    set x [free $base]
    foreach i $moving value $values {
        lset x $i $value
    }
    cost $context $base $x
}

# ---------------------------------------------------------------- phase spread

# Phase of S21 at fn in degrees at one corner, with per-instance spiral
# values and device factors as size::elements takes them
proc size::phase_at {context geometry corner spirals factors} {
    set spec [dict get $context spec]
    set ports [list [dict get $context parasitics terminals port RF_IN] \
        [dict get $context parasitics terminals port RF_OUT]]
    set network [cascade::network [elements $context $geometry $corner 1.0 $spirals $factors] $ports]
    set s [cascade::network_s $network [dict get $spec fn] [dict get $spec r0]]
    expr {[complex::arg [dict get $s s21]]*180.0/acos(-1.0)}
}

# Spread of the phase at fn from linear sensitivities, as signoff's sample
# runs draw it: each spiral's w and d by 5 %, which moves its L, R, Cw and
# oxide capacitance and leaves its runs and mutuals as they are, and the
# kit's mismatch of each rppd and cap_cmim. Each sensitivity is a central
# difference of 1 % of the value.
#   returns total, and parts: name -> {sigma sensitivity contribution},
#   sigma and sensitivity relative, contribution in degrees
proc size::phase_sigma {context geometry {corner typical}} {
    variable spread
    variable seg_length
    set step 0.01
    set nominal [spiral_values $context $geometry]
    set parts {}

    # spiral geometry
    foreach name {xlp xln1 xln2} key {pi ngd ngd} {
        set g [dict get $geometry $key]
        foreach which {w d} {
            set phases {}
            foreach sign {1 -1} {
                set w [dict get $g w]
                set d [dict get $g d]
                set $which [expr {[set $which]*(1.0 + $sign*$step)}]
                set values [spiral_at $context $key $d $w]
                lappend phases [phase_at $context $geometry $corner [dict replace $nominal $name $values] {}]
            }
            dict set parts $name.$which [list $spread [expr {([lindex $phases 0] - [lindex $phases 1])/(2*$step)}]]
        }
    }

    # The rppd body takes the kit's 1.5 % of sheet resistance over the
    # square root of its area in um^2, which is what the kit's mismatch
    # model gives in ngspice; the heads take none. A plate takes 1 % of its
    # area term over the square root of its area in um^2.
    set w [expr {[dict get $geometry rw]*1e6}]
    set l [expr {$seg_length*1e6}]
    set r [devices::rppd_r [dict get $geometry rw] $seg_length typical]
    set body [expr {1.0 - 2.0*$devices::rppd_rz/$w/$r}]
    set rsigma [expr {$body*0.015/sqrt($w*$l)}]
    foreach name {xrn1_1 xrn2_1} {
        dict set parts $name [list $rsigma {}]
    }
    foreach name {xcp1_1 xcp2_1 xcn1_1 xcn2_1} key {cp cp cn cn} {
        set side [dict get $geometry $key]
        set area [expr {($side*1e6)**2}]
        set share [expr {$devices::carea*$area/[devices::cmim_c $side $side typical]}]
        dict set parts $name [list [expr {0.01/sqrt($area)*$share}] {}]
    }
    foreach name {xrn1_1 xrn2_1 xcp1_1 xcp2_1 xcn1_1 xcn2_1} {
        set phases {}
        foreach sign {1 -1} {
            lappend phases [phase_at $context $geometry $corner $nominal [dict create $name [expr {1.0 + $sign*$step}]]]
        }
        dict set parts $name [list [lindex [dict get $parts $name] 0] [expr {([lindex $phases 0] - [lindex $phases 1])/(2*$step)}]]
    }

    set total 0.0
    dict for {name part} $parts {
        lassign $part sigma sensitivity
        set contribution [expr {$sigma*$sensitivity}]
        dict set parts $name [list $sigma $sensitivity $contribution]
        set total [expr {$total + $contribution**2}]
    }
    dict create total [expr {sqrt($total)}] parts $parts
}

# ---------------------------------------------------------------- build

# Sizes a block from its specification: the lumped start, passes of the
# search with the floorplan placed again after each until the geometry
# settles, a final search to a finer tolerance, then the plates put on
# the grid and the rest searched again with them held.
#   source: a parasitics dict, or "predict"
proc size::build {spec source} {
    variable fn
    variable steps
    variable settle
    variable passes
    variable settle_margin
    variable filaments
    variable l_factors
    variable seg_length
    variable head_share_max
    set fn [dict get $spec fn]
    set log {}

    # The search starts where the parasitics were extracted, or from the
    # lumped shifter where there is no such layout yet.
    set geometry [extracted_geometry $source]
    set reach 0.3
    set lumped {}
    if {$geometry eq ""} {
        set lumped [lumped $spec]
        progress "lumped: [dict get $lumped margin] after [dict get $lumped evaluations] evaluations"
        lappend log [format "lumped start    margin %7.4f  %4d evaluations" [dict get $lumped margin] [dict get $lumped evaluations]]
        set geometry [start $spec $lumped]
        set reach 1.0
    } else {
        lappend log "start           the geometry the parasitics were extracted at"
    }
    set start $geometry
    set anchor [expr {$lumped eq "" ? [free $geometry] : ""}]

    # passes
    set settled 0
    set previous ""
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set context [anchored [context $spec $geometry $source] $anchor]
        set found [search $context $geometry {} $reach]
        progress "pass $pass: [dict get $found margin] after [dict get $found evaluations] evaluations"
        set moved 0.0
        foreach a [free $geometry] b [free [dict get $found geometry]] step [dict values $steps] {
            set moved [expr {max($moved, abs($a - $b)/$step)}]
        }
        set geometry [dict get $found geometry]
        set margin [dict get $found margin]
        lappend log [format "pass %d          margin %7.4f  %4d evaluations, moved %.3f steps" \
            $pass $margin [dict get $found evaluations] $moved]
        if {$moved < $settle || ($previous ne "" && abs($margin - $previous) < $settle_margin)} {
            set settled 1
            break
        }
        set previous $margin
        set reach 0.3
    }
    if {!$settled} {
        error [format "size: the geometry did not settle in %d passes, the last moved it %.3f steps" $passes $moved]
    }

    # final search
    set context [anchored [context $spec $geometry $source] $anchor]
    set found [search $context $geometry {} 0.3 1e-3]
    set geometry [dict get $found geometry]
    set ceiling [dict get $found margin]
    lappend log [format "final search    margin %7.4f  %4d evaluations" $ceiling [dict get $found evaluations]]

    # plates on the grid, the rest searched with them held
    set rounding {}
    foreach key {cp cn} {
        set side [dict get $geometry $key]
        set grid [expr {round($side*1e9/$devices::grid_nm)*$devices::grid_nm*1e-9}]
        dict set rounding $key [expr {[devices::cmim_c $grid $grid typical] - [devices::cmim_c $side $side typical]}]
        if {abs([dict get $rounding $key]) > $devices::plate_tol} {
            error "size: the $key plate on the grid misses its value by more than 2 fF"
        }
        dict set geometry $key $grid
    }
    set found [search $context $geometry {2 3} 0.3 1e-3]
    set geometry [dict get $found geometry]
    lappend log [format "plates on grid  margin %7.4f  %4d evaluations" [dict get $found margin] [dict get $found evaluations]]

    # diameters on a 10 nm step and the rppd width on the 5 nm grid
    foreach key {pi ngd} {
        dict set geometry $key d [expr {round([dict get $geometry $key d]*1e8)/1e8}]
    }
    dict set geometry rw [expr {round([dict get $geometry rw]*1e9/$devices::grid_nm)*$devices::grid_nm*1e-9}]

    # the block as written, solved again at its own geometry
    set context [context $spec $geometry $source]
    set sweeps [sweeps $context $geometry]
    set figures [sweep_figures $spec $sweeps]
    set margins [margins $spec $figures]
    set worst [optimize::worst $margins]
    set robust {}
    foreach factor $l_factors {
        if {$factor == 1.0} {
            dict set robust $factor $worst
        } else {
            dict set robust $factor [optimize::worst [margins $spec [sweep_figures $spec [sweeps $context $geometry $factor]]]]
        }
    }
    set least [lindex [lsort -real -index 0 [dict values $robust]] 0]
    set sigma [phase_sigma $context $geometry]

    # Written values. The drawn path's L is printed beside the model's and
    # judges nothing.
    set sized [sized_of $geometry]
    foreach key {pi ngd} {
        set g [dict get $geometry $key]
        lassign [lmap k {w s d n} {dict get $g $k}] w s d n
        set model [spiral::model $w $s $d $n 1 0 $fn]
        dict set sized $key model $model
        dict set sized $key q [expr {2*acos(-1.0)*$fn*[dict get $model L]/[dict get $model R]}]
        dict set sized $key drawn_l [dict get [spiral::drawn $w $s $d $n $fn $filaments] L]
    }
    foreach key {cp cn} {
        dict set sized ${key}_plates [list 1 [dict get $geometry $key] [dict get $rounding $key]]
    }
    set r [devices::rppd_r [dict get $geometry rw] $seg_length typical]
    set heads [expr {2.0*$devices::rppd_rz/([dict get $geometry rw]*1e6)/$r}]
    if {$heads > $head_share_max} {
        error [format "size: the rppd heads hold %.1f %% of R, above the %.0f %% allowed" \
            [expr {100*$heads}] [expr {100*$head_share_max}]]
    }
    dict set sized runs [dict get $context runs]
    dict set sized coupling [dict get $context coupling]
    dict set sized rppd_typical $r
    dict set sized head_share $heads

    dict create sized $sized geometry $geometry start $start lumped $lumped figures $figures margins $margins \
        worst $worst robust $robust robust_worst $least ceiling $ceiling log $log sigma $sigma \
        source [dict get $context source] parasitics [dict get $context parasitics] context $context
}

# progress lines on stderr, with the time since the build began
proc size::progress {text} {
    variable verbose
    if {[info exists verbose] && $verbose} {
        puts stderr $text
    }
}

# The sized values handed to the schematic writer and the floorplan, after
# the last search
proc size::handover {sized} {
    return $sized
}
