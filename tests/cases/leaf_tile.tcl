# ============================================================================
# leaf_tile.tcl    Magic batch script that builds the leaf test tile
# ============================================================================
#
# Run at test time by tests/leaf.test; writes only under LEAF_OUT.
#   magic -dnull -noconsole -rcfile <kit magicrc> tests/cases/leaf_tile.tcl
# Environment: LEAF_OUT (directory), LEAF_TILE (tile cell name) and
# LEAF_CELLS (Tcl list of {rppd W L} and {cmim A} entries, um).

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

proc leaf_tile {root} {
    foreach name {LEAF_OUT LEAF_TILE LEAF_CELLS} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set out $::env(LEAF_OUT)
    set tile $::env(LEAF_TILE)
    file mkdir $out

    source [file join $root layout leaf rppd_seg.tcl]
    source [file join $root layout leaf cmim_unit.tcl]

    # caller state seen by the leaf procs
    load $tile -silent
    box values 1um 2um 3um 4um
    set state [open [file join $out state.txt] w]

    # leaves in a row, 4 um apart
    set x 0.0
    set cells {}
    foreach entry $::env(LEAF_CELLS) {
        set args [lassign $entry kind]
        switch -- $kind {
            rppd    { set cell [rppd_seg {*}$args] }
            cmim    { set cell [cmim_unit {*}$args] }
            default { error "unknown leaf kind \"$kind\"" }
        }
        puts $state "cell $kind [list $args] $cell"
        puts $state "after $cell window [cellname list window] box [box values]"
        if {$cell ni $cells} {
            lappend cells $cell
            box values ${x}um 0um ${x}um 0um
            getcell $cell
            select clear
            lassign [box values] x1 y1 x2 y2
            set x [expr {$x2 + 4.0}]
            box values 1um 2um 3um 4um
        }
    }
    close $state

    # netlist of every leaf on its own
    foreach cell $cells {
        load $cell -silent
        extract path $out
        extract all
        ext2spice lvs
        ext2spice -p $out -o [file join $out $cell.spice]
    }

    load $tile -silent
    gds write [file join $out $tile.gds]
}

if {[catch {leaf_tile $root} message]} {
    puts stderr "leaf_tile: [lindex [split $message \n] 0]"
    exit 1
}
exit 0
