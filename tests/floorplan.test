# ============================================================================
# floorplan.test    placed spiral pins and winding senses
# ============================================================================

package require Tcl 8.6
package require tcltest 2
package require json
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib spiral.tcl]
source [file join $root lib coupling.tcl]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set block cps_5g8_n67
set built [file join $root build gds]
set work [file join $root build tests floorplan]
file delete -force $work
file mkdir $work

# Magic places a cell on its 5 nm grid, and the placement facts hold the
# origin before rounding, so a pin may lie 3.5 nm off.
set tolerance 0.005

# ---------------------------------------------------------------- helpers

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# LA and LB texts of every instance in the top cell, read by KLayout:
# one line each with the cell, the instance origin, the text, and its
# place in cell and in block coordinates, um
set pin_script {
import sys
try:
    import klayout.db as db
    layout = db.Layout()
    layout.read(sys.argv[1])
except Exception as error:
    print(f"cannot read {sys.argv[1]}: {error}")
    sys.exit(1)
top = layout.cell(sys.argv[2])
if top is None:
    print(f"no cell {sys.argv[2]} in {sys.argv[1]}")
    sys.exit(1)
texts = layout.find_layer(27, 25)
for inst in top.each_inst():
    trans = inst.dcplx_trans
    if texts is None:
        break
    for shape in inst.cell.shapes(texts).each():
        if not shape.is_text() or shape.text_string not in ("LA", "LB"):
            continue
        local = shape.dtext.trans.disp
        placed = trans * db.DPoint(local.x, local.y)
        print(inst.cell.name, f"{trans.disp.x:.4f} {trans.disp.y:.4f}", shape.text_string,
              f"{local.x:.4f} {local.y:.4f} {placed.x:.4f} {placed.y:.4f}")
}

proc placed_pins {gds top} {
    global python pin_script
    if {[catch {exec $python -c $pin_script $gds $top 2>@1} output]} {
        error "pins of $gds: [lindex [split $output \n] 0]"
    }
    set pins {}
    foreach line [split [string trim $output] \n] {
        lassign $line cell ox oy text lx ly px py
        lappend pins [dict create cell $cell origin [list $ox $oy] text $text local [list $lx $ly] \
            placed [list $px $py]]
    }
    return $pins
}

proc read_place {path} {
    json::json2dict [slurp $path]
}

# Pins that lie away from where floorplan::transform puts them, with the
# placed instances that miss an LA or LB pin
proc pin_misses {pins place tolerance} {
    set misses {}
    set found {}
    foreach pin $pins {
        lassign [dict get $pin origin] ox oy
        set name ""
        dict for {instance origin} [dict get $place instances] {
            if {hypot([lindex $origin 0] - $ox, [lindex $origin 1] - $oy) <= $tolerance} {
                set name $instance
            }
        }
        if {$name eq ""} {
            lappend misses "no placed instance at $ox $oy"
            continue
        }
        set text [dict get $pin text]
        dict lappend found $name $text
        lassign [floorplan::transform [dict get $place orients $name] [dict get $place instances $name] \
            [dict get $pin local]] ex ey
        lassign [dict get $pin placed] px py
        if {hypot($px - $ex, $py - $ey) > $tolerance} {
            lappend misses [format "%s %s at %.3f %.3f, the floorplan puts it at %.3f %.3f" $name $text $px $py $ex $ey]
        }
    }
    foreach name [dict keys [dict get $place instances]] {
        foreach text {LA LB} {
            if {![dict exists $found $name] || $text ni [dict get $found $name]} {
                lappend misses "$name has no $text pin"
            }
        }
    }
    return $misses
}

# Winding sense of a placed path from its start, about the given centre
proc sense {path centre} {
    lassign $centre cx cy
    set area 0.0
    foreach item $path {
        lassign $item x0 y0 x1 y1
        set area [expr {$area + ($x0*1e6 - $cx)*($y1*1e6 - $cy) - ($x1*1e6 - $cx)*($y0*1e6 - $cy)}]
    }
    if {abs($area) < 1.0} {
        error "a path of no area has no winding sense"
    }
    expr {$area > 0 ? "counter-clockwise" : "clockwise"}
}

# LA and LB of a cell placed by hand, LA moved along x by shift, um
proc hand_pins {orient origin shift} {
    set pins {}
    foreach text {LA LB} local {{-6.05 -109.815} {6.05 -109.815}} move [list $shift 0.0] {
        lassign [floorplan::transform $orient $origin $local] x y
        lappend pins [dict create cell hand origin $origin text $text local $local \
            placed [list [expr {$x + $move}] $y]]
    }
    return $pins
}

set place [read_place [file join $built $block.place.json]]

# ---------------------------------------------------------------- pins of the built views

test floorplan-3.1 {every LA and LB pin of the built block lies where the floorplan puts it} -body {
    set pins [placed_pins [file join $built $block.gds] $block]
    list [llength $pins] [pin_misses $pins $place $tolerance]
} -result {6 {}}

test floorplan-3.2 {the same holds in the extraction view} -body {
    set pins [placed_pins [file join $built ${block}_ext.gds] ${block}_ext]
    list [llength $pins] [pin_misses $pins $place $tolerance]
} -result {6 {}}

test floorplan-3.3 {the NGD cells placed unmirrored miss every NGD pin} -body {
    set rotated $place
    dict set rotated orients xln1 270
    dict set rotated orients xln2 90
    llength [pin_misses [placed_pins [file join $built $block.gds] $block] $rotated $tolerance]
} -result 4

test floorplan-3.4 {the feed of each NGD branch runs over its LA lead end to the IND boundary} -body {
    set ln [json::json2dict [slurp [file join $built ${block}_ln.json]]]
    set result {}
    foreach name {xln1 xln2} {
        set orient [dict get $place orients $name]
        set origin [dict get $place instances $name]
        lassign [floorplan::transform $orient $origin [floorplan::point $ln la_end]] lax lay
        lassign [floorplan::transform $orient $origin [floorplan::marker_edge $ln la_end]] ex ey
        lassign [lindex [dict get $place currents $name] 2] x0 y0 x1 y1
        set along [expr {hypot($lax - $x0, $lay - $y0) + hypot($x1 - $lax, $y1 - $lay) - hypot($x1 - $x0, $y1 - $y0)}]
        lappend result [expr {hypot($x1 - $ex, $y1 - $ey) < 1e-6}] [expr {abs($along) < 1e-6}]
    }
    set result
} -result {1 1 1 1}

# ---------------------------------------------------------------- limits and inputs

test floorplan-3.5 {a pin just within the tolerance passes, one just past it is found} -body {
    set hand [dict create instances {xh {10 20}} orients {xh 270v}]
    list [pin_misses [hand_pins 270v {10 20} 0.0049] $hand $tolerance] \
         [pin_misses [hand_pins 270v {10 20} 0.0051] $hand $tolerance]
} -result {{} {{xh LA at 119.820 26.050, the floorplan puts it at 119.815 26.050}}}

test floorplan-3.6 {an instance missing from the placement facts is named} -body {
    set hand [dict create instances {xh {10 20}} orients {xh 90v}]
    pin_misses [hand_pins 90v {30 20} 0.0] $hand $tolerance
} -result {{no placed instance at 30 20} {no placed instance at 30 20} {xh has no LA pin} {xh has no LB pin}}

test floorplan-3.7 {an unknown orientation in the placement facts fails} -body {
    set hand [dict create instances {xh {10 20}} orients {xh 90h}]
    pin_misses [hand_pins 90v {10 20} 0.0] $hand $tolerance
} -returnCodes error -result {floorplan: orientation 90h unknown}

test floorplan-3.8 {a missing or garbled layout fails} -body {
    write_text [file join $work garbled.gds] "no stream file\n"
    list [catch {placed_pins [file join $work none.gds] $block} one] [string match "*cannot read*" $one] \
         [catch {placed_pins [file join $work garbled.gds] $block} two] [string match "*cannot read*" $two] \
         [catch {placed_pins [file join $built $block.gds] nokit_top} three] [string match "*no cell nokit_top*" $three]
} -result {1 1 1 1 1 1}

# ---------------------------------------------------------------- winding senses

proc placed_sense {name facts} {
    global place
    set path [spiral::path [expr {[dict get $facts w]*1e-6}] [expr {[dict get $facts s]*1e-6}] \
        [expr {[dict get $facts d]*1e-6}] [dict get $facts turns]]
    set origin [dict get $place instances $name]
    sense [coupling::placed $path [dict get $place orients $name] $origin] $origin
}

test floorplan-4.1 {from LA the pi-cell spiral winds clockwise and both NGD spirals the other way} -body {
    set lp [json::json2dict [slurp [file join $built ${block}_lp.json]]]
    set ln [json::json2dict [slurp [file join $built ${block}_ln.json]]]
    list [placed_sense xlp $lp] [placed_sense xln1 $ln] [placed_sense xln2 $ln]
} -result {clockwise counter-clockwise counter-clockwise}

test floorplan-4.2 {a mirrored orientation turns the sense, in both orders} -body {
    set path [spiral::path 10e-6 2.1e-6 121e-6 3]
    lmap orient {270 270v 90v 90} {sense [coupling::placed $path $orient {0 0}] {0 0}}
} -result {clockwise counter-clockwise counter-clockwise clockwise}

test floorplan-4.3 {a path of no area fails} -body {
    sense {{0 0 1e-6 0 1e-6 TopMetal2} {1e-6 0 0 0 1e-6 TopMetal2}} {0 0}
} -returnCodes error -result {a path of no area has no winding sense}

# ---------------------------------------------------------------- via stacks

# rows and columns of every TopVia2 array of a layout
proc via_arrays {gds} {
    global python root
    set result {}
    foreach line [split [exec $python [file join $root tests cases via_stacks.py] $gds] \n] {
        if {![regexp {^array +(\S+) +(\S+) +(\S+) +(\S+) rows (\d+) columns (\d+) cuts (\d+)$} $line -> \
                x0 y0 x1 y1 rows columns cuts]} {
            error "via_stacks.py printed: $line"
        }
        lappend result [list $x0 $y0 $x1 $y1 $rows $columns $cuts]
    }
    return $result
}

# arrays with fewer than three rows or columns
proc thin_arrays {arrays} {
    lmap array $arrays {
        lassign $array x0 y0 x1 y1 rows columns
        if {min($rows, $columns) >= 3} continue
        set array
    }
}

test floorplan-5.1 {every TopVia2 array of the built block holds 3 x 3 cuts or more, the LB ties among them} -body {
    set arrays [via_arrays [file join $built $block.gds]]
    set place [json::json2dict [slurp [file join $built $block.place.json]]]
    set ties 0
    foreach name {xln1 xln2} {
        # middle of the LB lead outside the IND boundary
        lassign [lindex [dict get $place currents $name] 3] x0 y0 x1 y1
        set x [expr {($x0 + $x1)/2.0}]
        set y [expr {($y0 + $y1)/2.0}]
        foreach array $arrays {
            lassign $array ax0 ay0 ax1 ay1
            if {$x >= $ax0 && $x <= $ax1 && $y >= $ay0 && $y <= $ay1} {
                incr ties
            }
        }
    }
    list [expr {[llength $arrays] > 10}] [thin_arrays $arrays] $ties
} -result {1 {} 2}

test floorplan-5.2 {a single row of five cuts is found, a 3 x 3 array is not} -body {
    set case [file join $work stacks.gds]
    exec $python [file join $root tests cases via_stacks.py] $case --case
    set thin [thin_arrays [via_arrays $case]]
    list [llength $thin] [lrange [lindex $thin 0] 4 6]
} -result {1 {1 5 5}}

test floorplan-5.3 {a missing layout fails} -body {
    catch {via_arrays [file join $work none.gds]}
} -result 1

cleanupTests
