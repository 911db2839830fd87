# ============================================================================
# tile.tcl    Magic tiler of the cps_5g8_n67 phase shifter
# ============================================================================

package require json
package require json::write

set block cps_5g8_n67
set root [pwd]
source [file join $root lib floorplan.tcl]
source [file join $root layout leaf cmim_unit.tcl]
source [file join $root layout leaf rppd_seg.tcl]
source [file join $root layout gds_stamp.tcl]

proc read_json {path} {
    set channel [open $path]
    set data [json::json2dict [read $channel]]
    close $channel
    return $data
}

proc um {value} {
    format %.3fum [expr {round($value*200.0)/200.0}]
}

proc rect {layer box} {
    lassign $box x0 y0 x1 y1
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc place {cell orient x y name} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

# Magic ends a script that fails with status 0, so every error is caught
# here and ends the run with status 1.
if {[catch {

    # ---------------------------------------------------------------- inputs

    set sized [read_json build/size/$block.json]
    set lp [read_json build/gds/${block}_lp.json]
    set ln [read_json build/gds/${block}_ln.json]
    foreach key {cp_plates cn_plates} {
        if {[dict get $sized $key count] != 1} {
            error "the floorplan holds one plate per capacitor, $key asks for [dict get $sized $key count]"
        }
    }
    if {[dict get $sized rppd count] != 1} {
        error "the floorplan holds one rppd segment per branch, not [dict get $sized rppd count]"
    }
    set cp [expr {[dict get $sized cp_plates side]*1e6}]
    set cn [expr {[dict get $sized cn_plates side]*1e6}]
    set rppd [list 1 [expr {[dict get $sized rppd w]*1e6}] [expr {[dict get $sized rppd l]*1e6}] \
        [dict get $sized rppd mode]]
    set plan [floorplan::place $lp $ln $cp $cn $rppd]

    # ---------------------------------------------------------------- spiral cells

    gds readonly true
    gds rescale false
    gds read build/gds/${block}_lp.gds
    gds read build/gds/${block}_ln.gds
    units microns

    # ---------------------------------------------------------------- block

    # ext: the extraction view, spirals cut at mid-length and NGD LB left open
    proc draw {top ext} {
        global block plan root
        load $top -silent
        set cells [dict create pi ${block}_lp ngd ${block}_ln]
        if {$ext} {
            set cells [dict create pi ${block}_lp_ext ngd ${block}_ln_ext]
        }

        foreach instance [dict get $plan instances] {
            lassign $instance name kind orient origin
            place [dict get $cells $kind] $orient {*}$origin $name
        }

        set serial 0
        foreach shape [dict get $plan shapes] {
            lassign $shape layer net geometry
            switch -- $layer {
                cmim {
                    lassign $geometry side x y
                    place [cmim_unit $side] 0 $x $y xc[incr serial]
                }
                rppd {
                    lassign $geometry w l sign x y
                    set cell [rppd_seg $w $l]
                    if {$sign > 0} {
                        place $cell 90 $x [expr {$y + $w/2.0}] xr[incr serial]
                    } else {
                        place $cell 270 $x [expr {$y - $w/2.0}] xr[incr serial]
                    }
                }
                default {
                    rect $layer $geometry
                }
            }
        }

        set labels [dict get $plan labels]
        if {$ext} {
            lappend labels {*}[dict get $plan ext_labels]
        }
        foreach item $labels {
            lassign $item text layer x y
            # A label attaches only to paint of its own cell, so a patch of the
            # same layer joins it to the subcell metal below.
            box values [um [expr {$x - 0.5}]] [um [expr {$y - 0.5}]] [um [expr {$x + 0.5}]] [um [expr {$y + 0.5}]]
            paint $layer
            label $text c $layer
            if {$text in {RF_IN RF_OUT GND}} {
                port make
            }
        }
    }

    # dates cleared, so the same geometry always gives the same bytes
    draw $block 0
    gds write build/gds/$block.gds
    gds_stamp::clear build/gds/$block.gds
    draw ${block}_ext 1
    gds write build/gds/${block}_ext.gds
    gds_stamp::clear build/gds/${block}_ext.gds

    # Every cell is saved, leaves included, because the extraction reads the
    # Magic view: rppd does not survive a round trip through GDS.
    # The empty startup cell (UNNAMED) has no file name and is not saved.
    catch {cellname delete (UNNAMED)}
    cd [file join $root build mag]
    writeall force
    cd $root

    # ---------------------------------------------------------------- placement facts

    set channel [open build/gds/$block.place.json w]
    set runs {}
    dict for {name value} [dict get $plan runs] {
        lappend runs $name $value
    }
    set origins {}
    set orients {}
    foreach instance [dict get $plan instances] {
        lassign $instance name kind orient origin
        lappend origins $name [json::write array {*}$origin]
        lappend orients $name [json::write string $orient]
    }
    set currents {}
    dict for {name segments} [dict get $plan currents] {
        set items [lmap item $segments {
            lassign $item x0 y0 x1 y1 width layer
            json::write array $x0 $y0 $x1 $y1 $width [json::write string $layer]
        }]
        lappend currents $name [json::write array {*}$items]
    }
    set heads [lmap item [dict get $plan heads] {
        lassign $item net x y width outward
        json::write object net [json::write string $net] x $x y $y width $width outward $outward
    }]
    puts $channel [json::write object \
        outline [json::write array {*}[dict get $plan outline]] \
        instances [json::write object {*}$origins] \
        orients [json::write object {*}$orients] \
        runs [json::write object {*}$runs] \
        currents [json::write object {*}$currents] \
        heads [json::write array {*}$heads]]
    close $channel
} message]} {
    puts stderr "tile: $message"
    exit 1
}

quit -noprompt
