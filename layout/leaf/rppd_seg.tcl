# ============================================================================
# rppd_seg.tcl    one rppd segment leaf cell for Magic
# ============================================================================
#
# The body (pres) runs along y from the cell origin, W wide and L long, with
# a GatPoly head, one row of contacts and a Metal1 terminal at each end.
# Magic derives pSD, SalBlock, PolyRes and HeatRes from pres on GDS output.

source [file join [file dirname [info script]] grid.tcl]

namespace eval rppd_seg {
    # head geometry, um
    variable head        0.43
    variable cont_low    0.20
    variable cont_high   0.36
    variable cont_side   0.07
    variable metal_low   0.13
    variable metal_side  0.02

    # pSD and EXTBlock margin, um
    variable implant     0.18

    variable wmin        0.5
    variable lmin        0.5
    variable lmax        1000.0
}

# ---------------------------------------------------------------- helpers

proc rppd_seg::grid_value {name value low high} {
    leaf::grid_value rppd_seg $name $value $low $high
}

proc rppd_seg::tag {value} {
    string map {. p} [string trimright [string trimright [format %.3f $value] 0] .]
}

proc rppd_seg::snap {args} {
    lmap value $args {expr {round($value*200.0)/200.0}}
}

proc rppd_seg::rect {args} {
    leaf::rect {*}$args
}

# ---------------------------------------------------------------- public

# checked {w l} in um
proc rppd_seg::size {w l} {
    variable wmin
    variable lmin
    variable lmax
    list [grid_value W $w $wmin $lmax] [grid_value L $l $lmin $lmax]
}

proc rppd_seg::name {w l} {
    lassign [size $w $l] w l
    return rppd_seg_w[tag $w]_l[tag $l]
}

# Metal1 terminal boxes {bottom {x1 y1 x2 y2} top {...}} in um
proc rppd_seg::terminals {w l} {
    variable head
    variable metal_low
    variable metal_side
    lassign [size $w $l] w l
    set x1 $metal_side
    set x2 [expr {$w - $metal_side}]
    dict create \
        bottom [snap $x1 [expr {-$head}] $x2 [expr {-$metal_low}]] \
        top    [snap $x1 [expr {$l + $metal_low}] $x2 [expr {$l + $head}]]
}

# draw the cell unless it exists; returns its name
proc rppd_seg {w l} {
    set cell [rppd_seg::name $w $l]
    if {[cellname list exists $cell] ne "0"} {
        return $cell
    }
    lassign [rppd_seg::size $w $l] w l

    # Loading the leaf and then the window root again leaves the root as
    # edit cell, which is the caller's edit cell in a batch session.
    set root [cellname list window]
    set saved_units [units]
    set saved_box {}
    catch {set saved_box [box values]}

    units microns
    load $cell -silent
    set failed [catch {rppd_seg::draw $w $l} message options]
    load $root -silent
    units {*}$saved_units
    if {[llength $saved_box] == 4} {
        box values {*}$saved_box
    }
    if {$failed} {
        return -options $options $message
    }
    return $cell
}

proc rppd_seg::draw {w l} {
    variable head
    variable cont_low
    variable cont_high
    variable cont_side
    variable metal_low
    variable metal_side
    variable implant

    # body
    rect pres 0 0 $w $l

    # heads
    foreach {base sign} [list 0 -1 $l 1] {
        set near [expr {$base + $sign*$cont_low}]
        set far  [expr {$base + $sign*$cont_high}]
        set metal_near [expr {$base + $sign*$metal_low}]
        set edge [expr {$base + $sign*$head}]
        rect poly 0 [expr {min($base, $edge)}] $w [expr {max($base, $edge)}]
        rect pc $cont_side [expr {min($near, $far)}] [expr {$w - $cont_side}] [expr {max($near, $far)}]
        rect m1 $metal_side [expr {min($metal_near, $edge)}] [expr {$w - $metal_side}] [expr {max($metal_near, $edge)}]
    }

    # The kit's EXTBLOCK output rule (bloat-all into (*poly)/a) writes no
    # shape for pres in Magic 8.3.629, so the block is given as a mask hint.
    set x1 [expr {-$implant}]
    set y1 [expr {-$head - $implant}]
    set x2 [expr {$w + $implant}]
    set y2 [expr {$l + $head + $implant}]
    property MASKHINTS_EXTBLOCK [join [lmap value [list $x1 $y1 $x2 $y2] {format %.3f $value}]]
}
