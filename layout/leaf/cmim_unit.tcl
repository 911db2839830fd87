# ============================================================================
# cmim_unit.tcl    one square cap_cmim plate leaf cell for Magic
# ============================================================================
#
# The MIM plate is A by A with its lower left corner at the cell origin.
# The Metal5 bottom plate overlaps it by 0.6 um on every side and the
# TopMetal1 top plate sits 0.2 um inside it, joined to MIM by the Vmim
# array that Magic writes for mimcc (0.42 um cuts at 0.84 um spacing).

source [file join [file dirname [info script]] grid.tcl]

namespace eval cmim_unit {
    # plate margins, um
    variable bottom_over 0.6
    variable top_inset   0.2

    # Smallest side whose top plate still meets the 1.64 um TopMetal1 width;
    # the largest keeps one plate under the 5625 um^2 MIM area limit.
    variable side_min    2.04
    variable side_max    75.0
}

# ---------------------------------------------------------------- helpers

proc cmim_unit::side {value} {
    variable side_min
    variable side_max
    leaf::grid_value cmim_unit A $value $side_min $side_max
}

proc cmim_unit::snap {args} {
    lmap value $args {expr {round($value*200.0)/200.0}}
}

proc cmim_unit::rect {args} {
    leaf::rect {*}$args
}

# ---------------------------------------------------------------- public

proc cmim_unit::name {a} {
    set a [side $a]
    return cmim_unit_[string map {. p} [string trimright [string trimright [format %.3f $a] 0] .]]
}

# plate boxes {top {x1 y1 x2 y2} bottom {...}} in um
proc cmim_unit::terminals {a} {
    variable bottom_over
    variable top_inset
    set a [side $a]
    dict create \
        top    [snap $top_inset $top_inset [expr {$a - $top_inset}] [expr {$a - $top_inset}]] \
        bottom [snap [expr {-$bottom_over}] [expr {-$bottom_over}] \
                    [expr {$a + $bottom_over}] [expr {$a + $bottom_over}]]
}

# draw the cell unless it exists; returns its name
proc cmim_unit {a} {
    set cell [cmim_unit::name $a]
    if {[cellname list exists $cell] ne "0"} {
        return $cell
    }
    set a [cmim_unit::side $a]

    # Loading the leaf and then the window root again leaves the root as
    # edit cell, which is the caller's edit cell in a batch session.
    set root [cellname list window]
    set saved_units [units]
    set saved_box {}
    catch {set saved_box [box values]}

    units microns
    load $cell -silent
    set failed [catch {cmim_unit::draw $a} message options]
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

proc cmim_unit::draw {a} {
    variable bottom_over
    variable top_inset

    # bottom plate
    set low [expr {-$bottom_over}]
    set high [expr {$a + $bottom_over}]
    rect m5 $low $low $high $high

    # dielectric
    rect mimcap 0 0 $a $a

    # top plate and Vmim
    set low $top_inset
    set high [expr {$a - $top_inset}]
    rect mimcc $low $low $high $high
    rect m6 $low $low $high $high
}
