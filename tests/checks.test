# ============================================================================
# checks.test    spiral and shield layout checks on generated cases
# ============================================================================

package require Tcl 8.6
package require tcltest 2
package require json
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib spiral.tcl]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set work [file join $root build tests checks]
set cells [file join $work cells]
file delete -force $work
file mkdir $cells

# ---------------------------------------------------------------- helpers

proc run {args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [string trim $output]]
}

# exit status and last line of one check
proc check {script gds args} {
    global python root work
    lassign [run $python [file join $root checks $script.py] [file join $work $gds] {*}$args] status output
    set ::output $output
    return [list $status [lindex [split $output \n] end]]
}

# exit status, verdict word and whether the output names the reason
proc verdict {script gds pattern args} {
    lassign [check $script $gds {*}$args] status last
    set word [lindex [regexp -inline {check (PASS|FAIL)} $last] 1]
    return [list $status $word [regexp -- $pattern $::output]]
}

proc figures {name} {
    set channel [open [file join $::work $name]]
    set text [read $channel]
    close $channel
    return [json::json2dict $text]
}

proc lines {} {
    return [llength [split $::output \n]]
}

# ---------------------------------------------------------------- cases

# Spiral B is drawn at d 130 um. At the NGD size of d 115 um its leads put
# the path 3.06 % over the closed form, so the pair would fail on length.
set timing {}
set setup {}
foreach {name options} {
    sp_a {--w 8 --s 2.1 --d 150 --turns 3}
    sp_b {--w 6 --s 2.1 --d 130 --turns 3 --ground-lb}
    sp_c {--w 8 --s 2.1 --d 100 --turns 2}
    sp_d {--w 6 --s 2.1 --d 100 --turns 4}
} {
    set start [clock milliseconds]
    lassign [run $python [file join $root layout spiral.py] --name $name {*}$options \
                 --out [file join $cells $name.gds]] status output
    lappend timing $name [expr {[clock milliseconds] - $start}]
    if {$status} {lappend setup "layout/spiral.py $name: [lindex [split $output \n] end]"}
}
set start [clock milliseconds]
lassign [run $python [file join $here cases make_spiral_cases.py] --a [file join $cells sp_a.gds] \
             --b [file join $cells sp_b.gds] --out $work] status output
lappend timing cases [expr {[clock milliseconds] - $start}]
if {$status} {lappend setup "make_spiral_cases.py: [lindex [split $output \n] end]"}
testConstraint cases [expr {$setup eq ""}]

# copies of the built block, which make all writes
set block [file join $root build gds cps_5g8_n67.gds]
set start [clock milliseconds]
lassign [run $python [file join $here cases make_spiral_cases.py] --block $block --out $work] status output
lappend timing block [expr {[clock milliseconds] - $start}]
set block_setup [expr {$status ? "make_spiral_cases.py --block: [lindex [split $output \n] end]" : ""}]
testConstraint blockcases [expr {$block_setup eq ""}]
puts "setup runtimes (ms): $timing"

test checks-0.1 {spiral cells and cases are generated} -body {
    set setup
} -result {}

test checks-0.2 {copies of the built block are generated} -body {
    set block_setup
} -result {}

# ---------------------------------------------------------------- spiral, continuity

test spiral-1.1 {intact flat spiral passes with its own figures} -constraints cases -body {
    set start [clock milliseconds]
    set result [check spiral intact.gds --json [file join $work intact.json]]
    puts "spiral check on intact.gds: [expr {[clock milliseconds] - $start}] ms"
    set spiral [lindex [dict get [figures intact.json] spirals] 0]
    set facts [figures cells/sp_a.json]
    lappend result [dict get $spiral nr_r] [dict get $spiral turns]
    foreach key {w s d} {
        lappend result [expr {abs([dict get $spiral $key] - [dict get $facts $key]) < 0.01}]
    }
    lappend result [expr {abs([dict get $spiral path_length] - [dict get $facts path_length]) < 1.0}]
} -result {0 {spiral check PASS} 3 3 1 1 1 1}

# The generator sums its own centre line, so its path length does not
# depend on the area over width that the check measures.
foreach {index name turns} {11 sp_b 3 12 sp_c 2} {
    test spiral-1.$index "$name passes with $turns turns and the generator's path length" -constraints cases -body {
        set result [check spiral cells/$name.gds --top $name --json [file join $work $name.json]]
        set spiral [lindex [dict get [figures $name.json] spirals] 0]
        set facts [figures cells/$name.json]
        lappend result [dict get $spiral nr_r] [dict get $spiral turns]
        lappend result [expr {abs([dict get $spiral path_length] - [dict get $facts path_length]) < 1.0}]
    } -result [list 0 {spiral check PASS} $turns $turns 1]
}

foreach {index gds} {13 pair 14 turned} {
    test spiral-1.$index "mirrored and rotated spirals of two sizes in $gds.gds pass" -constraints cases -body {
        set result [check spiral $gds.gds --json [file join $work ${gds}_spirals.json]]
        foreach spiral [dict get [figures ${gds}_spirals.json] spirals] {
            lappend result [dict get $spiral turns]
        }
        set result
    } -result {0 {spiral check PASS} 3 3}
}

test spiral-1.2 {hierarchical cell passes when the top is named} -constraints cases -body {
    check spiral cells/sp_a.gds --top sp_a
} -result {0 {spiral check PASS}}

test spiral-1.3 {two top cells without --top fail} -constraints cases -body {
    verdict spiral cells/sp_a.gds {several top cells}
} -result {1 FAIL 1}

test spiral-1.4 {extraction view, cut at mid-length, fails} -constraints cases -body {
    verdict spiral cells/sp_a.gds {LA does not reach LB} --top sp_a_ext
} -result {1 FAIL 1}

test spiral-1.5 {crossover drawn straight through leaves a floating ring} -constraints cases -body {
    verdict spiral cross_straight.gds {TopMetal2 off the LA-LB path}
} -result {1 FAIL 1}

test spiral-1.10 {outer underpass shorted on TopMetal2 (an X short) fails} -constraints cases -body {
    verdict spiral x_short.gds {the path makes 3 turns but the deck counts nr_r 1}
} -result {1 FAIL 1}

test spiral-1.15 {a TopMetal2 bridge across turns 2 and 3 fails} -constraints cases -body {
    check spiral turn_bridge.gds
} -match glob -result {1 {spiral check FAIL: *TopMetal2 branches at (89.10, 4.00)*}}

test spiral-1.6 {underpass without its TopVia2 landing is open} -constraints cases -body {
    verdict spiral via_open.gds {LA does not reach LB}
} -result {1 FAIL 1}

test spiral-1.7 {stray TopMetal2 island inside the boundary fails} -constraints cases -body {
    verdict spiral stray_piece.gds {TopMetal2 off the LA-LB path at \(0.00, 0.00\) \(100.0 um2\)}
} -result {1 FAIL 1}

test spiral-1.8 {TopVia2 on a turn without TopMetal1 below fails} -constraints cases -body {
    verdict spiral stray_via.gds {1 TopVia2 join no TopMetal2-TopMetal1 pair}
} -result {1 FAIL 1}

test spiral-1.9 {missing LA text fails} -constraints cases -body {
    verdict spiral no_la_text.gds {0 LA pins}
} -result {1 FAIL 1}

# ---------------------------------------------------------------- spiral, length

test spiral-2.1 {path length 2.95 % over the closed form passes} -constraints cases -body {
    set result [check spiral length_under.gds --json [file join $work length_under.json]]
    set spiral [lindex [dict get [figures length_under.json] spirals] 0]
    set excess [expr {[dict get $spiral path_length] / [dict get $spiral closed_form_length] - 1}]
    lappend result [expr {$excess > 0.0290 && $excess <= 0.0300}]
} -result {0 {spiral check PASS} 1}

test spiral-2.2 {path length 3.05 % over the closed form fails} -constraints cases -body {
    set result [verdict spiral length_over.gds {path length .* from the closed form} \
                    --json [file join $work length_over.json]]
    set spiral [lindex [dict get [figures length_over.json] spirals] 0]
    set excess [expr {[dict get $spiral path_length] / [dict get $spiral closed_form_length] - 1}]
    lappend result [expr {$excess > 0.0300 && $excess < 0.0310}]
} -result {1 FAIL 1 1}

# ---------------------------------------------------------------- spiral, centreline

# read-back path of one spiral of a JSON the check wrote
proc read_path {name {index 0}} {
    set spiral [lindex [dict get [figures $name] spirals] $index]
    if {![dict exists $spiral path]} {
        error "no path in $name"
    }
    dict get $spiral path
}

# largest vertex and width offsets in nm of a read-back path from
# spiral::path, or why the two cannot be compared
proc path_offsets {path reference} {
    if {[llength $path] != [llength $reference]} {
        return "[llength $path] segments against [llength $reference]"
    }
    set vertex 0.0
    set width 0.0
    foreach one $path two $reference {
        if {[lindex $one 5] ne [lindex $two 5]} {
            return "[lindex $one 5] against [lindex $two 5]"
        }
        foreach i {0 1 2 3} {
            set vertex [expr {max($vertex, abs([lindex $one $i] - [lindex $two $i]*1e6)*1e3)}]
        }
        set width [expr {max($width, abs([lindex $one 4] - [lindex $two 4]*1e6)*1e3)}]
    }
    list $vertex $width
}

# figures of the intact spiral, checked once
proc intact_spiral {} {
    if {![file exists [file join $::work intact_path.json]]} {
        check spiral intact.gds --json [file join $::work intact_path.json]
    }
    lindex [dict get [figures intact_path.json] spirals] 0
}

# The filament count is cut to 3 on both sides to keep the solves short.
foreach {index name w s d n} {
    1 sp_c 8 2.1 100 2
    2 sp_a 8 2.1 150 3
    3 sp_b 6 2.1 130 3
    4 sp_d 6 2.1 100 4
} {
    test spiral-7.$index "$name read back equals spiral::path within 5 nm a vertex and 0.1 % in L" -constraints cases -body {
        set result [check spiral cells/$name.gds --top $name --json [file join $work ${name}_path.json]]
        set path [read_path ${name}_path.json]
        set reference [spiral::path [expr {$w*1e-6}] [expr {$s*1e-6}] [expr {$d*1e-6}] $n]
        lassign [path_offsets $path $reference] vertex width
        set traced [spiral::traced $path 5.8e9 3]
        set drawn [spiral::drawn [expr {$w*1e-6}] [expr {$s*1e-6}] [expr {$d*1e-6}] $n 5.8e9 3]
        puts [format "%s: %d segments, vertices within %.3f nm, widths within %.2f nm, L %.5f nH against %.5f nH" \
            $name [llength $path] $vertex $width [expr {[dict get $traced L]*1e9}] [expr {[dict get $drawn L]*1e9}]]
        lappend result [expr {$vertex <= 5.0}] [expr {$width <= 10.0}] [dict get $traced joints] \
            [expr {abs([dict get $traced L]/[dict get $drawn L] - 1.0) <= 1e-3}]
    } -result [list 0 {spiral check PASS} 1 1 [expr {2*($n - 1)}] 1]
}

test spiral-7.5 {mirrored and rotated spirals read back to the generator's path length} -constraints cases -body {
    set result {}
    foreach case {pair turned} {
        check spiral $case.gds --json [file join $work ${case}_path.json]
        foreach spiral [dict get [figures ${case}_path.json] spirals] {
            set facts [figures cells/[expr {[dict get $spiral w] == 8.0 ? "sp_a" : "sp_b"}].json]
            set joints 0
            set path [dict get $spiral path]
            foreach one [lrange $path 0 end-1] two [lrange $path 1 end] {
                incr joints [expr {[lindex $one 5] ne [lindex $two 5]}]
            }
            lappend result [expr {abs([dict get $spiral centreline_length] - [dict get $facts path_length]) < 0.001}] $joints
        }
    }
    set result
} -result {1 4 1 4 1 4 1 4}

test spiral-7.6 {turn 1 drawn 1 um wider inside keeps w, s, d and nr_r but fails the read-back} -constraints cases -body {
    set result [verdict spiral turn_wide.gds \
        {TopMetal2 edge at \([-0-9.]+, [-0-9.]+\) runs [0-9.]+ um with no facing edge at the trace width 8.00 um} \
        --json [file join $work turn_wide.json]]
    set wide [lindex [dict get [figures turn_wide.json] spirals] 0]
    set intact [intact_spiral]
    foreach key {w s d nr_r} {
        lappend result [expr {[dict get $wide $key] == [dict get $intact $key]}]
    }
    lappend result [dict exists $wide path]
} -result {1 FAIL 1 1 1 1 1 0}

test spiral-7.7 {turn 1 moved 0.5 um moves its 8 vertices of the read-back path by 0.5 um} -constraints cases -body {
    set result [check spiral turn_moved.gds --json [file join $work turn_moved.json]]
    set reference [spiral::path 8e-6 2.1e-6 150e-6 3]
    set same 0
    set moved 0
    foreach one [read_path turn_moved.json] two $reference {
        set dx [expr {([lindex $one 0] - [lindex $two 0]*1e6)*1e3}]
        set dy [expr {([lindex $one 1] - [lindex $two 1]*1e6)*1e3}]
        if {hypot($dx, $dy) <= 5.0} {
            incr same
        } elseif {abs($dx - 500.0) <= 5.0 && abs($dy) <= 5.0} {
            incr moved
        }
    }
    lappend result $same $moved
} -result {0 {spiral check PASS} 31 8}

test spiral-7.8 {the crossover drawn straight through reads back as one TopMetal2 turn} -constraints cases -body {
    check spiral cross_straight.gds --json [file join $work cross_straight.json]
    set spiral [lindex [dict get [figures cross_straight.json] spirals] 0]
    set lower [llength [lsearch -all -index 5 [dict get $spiral path] TopMetal1]]
    set intact [intact_spiral]
    list $lower [expr {[dict get $spiral centreline_length] < 0.4*[dict get $intact centreline_length]}]
} -result {0 1}

test spiral-7.9 {a stub off the inner turn is a branch, named where it leaves} -constraints cases -body {
    verdict spiral stub.gds {spiral stub at \(0.00, 0.00\): TopMetal2 branches at \(-79.00, 4.00\)}
} -result {1 FAIL 1}

# Pieces made up in nm, with the trace width 8 um. The route runs up a
# TopMetal2 lead, across on TopMetal1 and down a TopMetal2 lead.
test spiral-7.10 {pair distance, joint overrun and joint offset limits, one short of and one past each} -body {
    set script {
import resource, sys
resource.setrlimit(resource.RLIMIT_AS, (1 << 31, 1 << 31))
sys.path.insert(0, sys.argv[1])
import klayout.db as db
import spiral
from gds_input import CheckError

class Flat:
    dbu = 0.001
    def um(self, value):
        return value * self.dbu

flat = Flat()
W = 8000

def box(x0, y0, x1, y1):
    return db.Polygon(db.Box(x0, y0, x1, y1))

def trace(polygon):
    try:
        found = spiral.piece_trace(flat, polygon, "TopMetal2", W, 10, "case")
        return f"{len(found.vertices) - 1} {found.widths[0]:.0f}"
    except CheckError as error:
        return str(error).split(": ", 1)[1]

def route(overrun, via_x=-30000, via_y=0):
    pieces = [("TopMetal2", box(-34000, -50000, -26000, overrun)),
              ("TopMetal1", box(-34000, -4000, 34000, 4000)),
              ("TopMetal2", box(26000, -50000, 34000, 4000))]
    pairs = {(0, 1): db.Region(db.Box(via_x - 2000, via_y - 2000, via_x + 2000, via_y + 2000)),
             (2, 1): db.Region(db.Box(28000, -2000, 32000, 2000))}
    boundary = box(-100000, -50000, 100000, 50000)
    la, lb = box(-34000, -51000, -26000, -49000), box(26000, -51000, 34000, -49000)
    try:
        path = spiral.read_centreline(flat, boundary, pieces, {0, 1, 2}, pairs, la, lb, W, "case")
        return " ".join(f"{layer}:{start[0]:.0f},{start[1]:.0f}" for start, end, width, layer in path)
    except CheckError as error:
        return str(error).split(": ", 1)[1]

print(trace(box(0, 0, 8010, 50000)))
print(trace(box(0, 0, 8011, 50000)))
print(trace(box(0, 0, 4000, 4000)))
ring = box(0, 0, 50000, 50000)
ring.insert_hole(db.Box(8000, 8000, 42000, 42000))
print(trace(ring))
print(route(8010))
print(route(8011))
print(route(8000, via_y=10))
print(route(8000, via_y=11))
print(route(8000, via_x=-25000, via_y=5000))
}
    lassign [run timeout 60 $python -c $script [file join $root checks]] status output
    list $status {*}[split $output \n]
} -result [list 0 \
    {1 8010} \
    {TopMetal2 edge at (0.00, 25.00) runs 50.00 um with no facing edge at the trace width 8.00 um} \
    {TopMetal2 at (2.00, 2.00) has no mid-line at the trace width 8.00 um} \
    {TopMetal2 at (25.00, 25.00) closes a loop} \
    {TopMetal2:-30000,-50000 TopMetal1:-30000,0 TopMetal2:30000,0} \
    {TopMetal2 runs on 8.01 um past the TopVia2 joint at (-30.00, 0.00)} \
    {TopMetal2:-30000,-50000 TopMetal1:-30000,10 TopMetal2:30000,0} \
    {the TopMetal2 and TopMetal1 mid-lines miss by 0.011 um at the TopVia2 joint (-30.00, 0.01)} \
    {the TopVia2 joint at (-25.00, 5.00) lies 5.00 um off the TopMetal2 mid-line}]

# ---------------------------------------------------------------- spiral, feeds

foreach {index name expected} {1 49p5 {0 PASS 1} 2 50p0 {0 PASS 1} 3 50p5 {1 FAIL 1}} {
    set length [format %.2f [string map {p .} $name]]
    test spiral-3.$index "feed of $length um" -constraints cases -body {
        verdict spiral feed_$name.gds "feed_$name.LA .* length +$length um"
    } -result $expected
}

test spiral-3.4 {L-shaped feed of 21 um down and 24 um across} -constraints cases -body {
    verdict spiral feed_bent.gds {feed_bent.LA .* length +45.00 um}
} -result {0 PASS 1}

test spiral-3.5 {grounded LB lead is no feed, LA lead is} -constraints cases -body {
    check spiral pair.gds --json [file join $work pair.json]
    set ends {}
    foreach feed [dict get [figures pair.json] feeds] {
        lappend ends {*}[dict get $feed touches]
    }
    lsort $ends
} -result {l_pi.LA l_pi.LB sp_b.LA}

test spiral-3.6 {a text inside the boundary names the spiral, else its cell does} -constraints cases -body {
    set names {}
    foreach spiral [dict get [figures pair.json] spirals] {
        lappend names [dict get $spiral name]
    }
    lsort $names
} -result {l_pi sp_b}

# ---------------------------------------------------------------- spiral, ground returns

foreach {index name expected} {1 49p5 {0 PASS 1} 2 50p0 {0 PASS 1} 3 50p5 {1 FAIL 1}} {
    set length [format %.2f [string map {p .} $name]]
    test spiral-6.$index "TopMetal1 return of $length um" -constraints cases -body {
        verdict spiral return_$name.gds "return TopMetal1 .* length +$length um"
    } -result $expected
}

test spiral-6.4 {the return past the limit is named with its length} -constraints cases -body {
    verdict spiral return_50p5.gds {ground return on TopMetal1 at \(-18.55, -170.20\) is 50.50 um long, limit 50.0 um}
} -result {1 FAIL 1}

# The longer arm of an L is taken whole and the shorter one up to it.
foreach {index name} {5 across 6 down} {
    test spiral-6.$index "L-shaped return, longer arm $name, in the JSON" -constraints cases -body {
        set result [check spiral return_bent_$name.gds --json [file join $work return_bent_$name.json]]
        set lengths {}
        foreach piece [dict get [figures return_bent_$name.json] returns] {
            if {[dict get $piece layer] eq "TopMetal1"} {
                lappend lengths [format %.2f [dict get $piece length]]
            }
        }
        lappend result [lsort -real $lengths]
    } -result {0 {spiral check PASS} {25.00 45.00}}
}

test spiral-6.7 {the LB tie of a cell with a grounded LB is a return, the ring is not} -constraints cases -body {
    check spiral cells/sp_b.gds --top sp_b --json [file join $work sp_b_returns.json]
    set found {}
    foreach piece [dict get [figures sp_b_returns.json] returns] {
        lappend found [dict get $piece layer] [format %.2f [dict get $piece length]]
    }
    set found
} -result {Metal3 4.00 Metal4 4.00 Metal5 4.00 TopMetal1 11.50 TopMetal2 6.00}

test spiral-6.8 {a GND text on no metal fails} -constraints cases -body {
    verdict spiral gnd_text_alone.gds {GND label at \(0.00, -134.20\) lies on no TopMetal1}
} -result {1 FAIL 1}

test spiral-6.9 {every ground return of the built block is at most 50 um} -constraints blockcases -body {
    verdict spiral $block {return TopMetal1 } --top cps_5g8_n67
} -result {0 PASS 1}

# ---------------------------------------------------------------- spiral, garbled input

foreach {index gds pattern} {
    1 missing.gds   {cannot read}
    2 empty.gds     {cannot read}
    3 garbage.gds   {cannot read}
    4 truncated.gds {cannot read}
    5 no_ind.gds    {no IND boundary}
} {
    test spiral-5.$index "$gds fails on one line" -constraints cases -body {
        concat [verdict spiral $gds $pattern] [lines]
    } -result {1 FAIL 1 1}
}

test spiral-5.11 {python without the klayout module fails on one line} -body {
    lassign [run $python -S [file join $root checks spiral.py] x.gds] status output
    list $status [llength [split $output \n]] [string match "spiral check FAIL: cannot import klayout.db*" $output]
} -result {1 1 1}

# Sizes are compared with the schematic by sign-off, on the extracted netlist.
test spiral-5.10 {--schematic is refused on one line} -constraints cases -body {
    concat [verdict spiral intact.gds {unrecognized arguments: --schematic} --schematic [file join $work x.spice]] [lines]
} -result {1 FAIL 1 1}

# ---------------------------------------------------------------- shield

foreach {index gds options} {
    1 intact.gds     {}
    2 cells/sp_a.gds {--top sp_a}
    3 cells/sp_b.gds {--top sp_b}
    4 pair.gds       {}
    5 turned.gds     {}
    6 strap_one.gds  {}
    7 slot_0p04.gds  {}
    8 ties_55.gds    {}
    9 ring_cover_51.gds    {}
   10 ring_m2_cover_51.gds {}
   11 ties_gap_0p00.gds    {}
} {
    test shield-1.$index "$gds passes" -constraints cases -body {
        set start [clock milliseconds]
        set result [check shield $gds {*}$options]
        puts "shield check on $gds: [expr {[clock milliseconds] - $start}] ms"
        set result
    } -result {0 {shield check PASS}}
}

foreach {index gds pattern} {
    1 finger_missing.gds     {sector N: slot of 2.000 um .* finger missing}
    2 finger_end_missing.gds {sector N holds 63 fingers, 1 short of a full sector}
    3 slot_0p10.gds          {slot of 0.600 um}
   11 finger_by_gap.gds      {sector S: slot of 21.6.. um}
    4 ring_cut.gds           {Metal1 ring has 2 gaps}
    5 ring_segment.gds       {Metal1 ring segment N missing}
   16 ring_metal_segment.gds {Metal1 ring segment N missing \(0 % present\)}
   17 ring_m2_missing.gds    {no Metal2 ground ring found}
   18 ties_gap_0p10.gds      {Activ of the substrate ties bridges the ring gap}
   19 ties_bridge.gds        {Activ of the substrate ties bridges the ring gap}
   14 ring_cover_49.gds      {Metal1 ring segment S missing \(49 % present\)}
   15 ring_m2_cover_49.gds   {Metal2 ring segment S missing \(49 % present\)}
    6 ring_closed.gds        {Metal1 ring is closed}
    7 ring_m2_closed.gds     {Metal2 ring is closed}
    8 ties_missing.gds       {no substrate tie .* segment N}
    9 strap_two.gds          {ground metal closes a loop round spiral sp_a}
   10 ties_45.gds            {substrate ties run along 4[4-6] % of ring segment N}
} {
    test shield-2.$index "$gds fails" -constraints cases -body {
        verdict shield $gds $pattern
    } -result {1 FAIL 1}
}

test shield-2.13 {a Metal3 strap across the ring gap closes a ground loop} -constraints cases -body {
    verdict shield ring_m3_bridge.gds {ground metal closes a loop round spiral ring_m3_bridge}
} -result {1 FAIL 1}

test shield-2.12 {ring without gap also shows as a ground loop} -constraints cases -body {
    verdict shield ring_closed.gds {ground metal closes a loop round spiral ring_closed}
} -result {1 FAIL 1}

# ---------------------------------------------------------------- shield, Metal1 and Metal2 cuts

# The Metal2 cut of spiral A is moved along the bottom segment. The cuts are
# 20.1 um wide, so at 10 um they still overlap and the ring is open, while at
# 30 um the merged ground metal closes round the spiral as well.
foreach {index gds offset} {
    1 ring_offset_p0p045.gds +0.045
    2 ring_offset_m0p045.gds -0.045
} {
    test shield-7.$index "$gds passes with its offset read" -constraints cases -body {
        set result [check shield $gds]
        lappend result [regexp -line "^ring .* offset \\$offset  gap " $::output]
    } -result {0 {shield check PASS} 1}
}

foreach {index gds pattern} {
    3 ring_offset_p0p055.gds {Metal1 middle 0.055 um anticlockwise of the Metal2 one \(0.050 um allowed\)}
    4 ring_offset_m0p055.gds {Metal1 middle 0.055 um clockwise of the Metal2 one \(0.050 um allowed\)}
    5 ring_offset_p10.gds    {Metal1 middle 10.000 um anticlockwise of the Metal2 one}
    6 ring_offset_m10.gds    {Metal1 middle 10.000 um clockwise of the Metal2 one}
} {
    test shield-7.$index "$gds fails on the cut offset alone" -constraints cases -body {
        set result [verdict shield $gds "ring gaps are at different places, the $pattern"]
        lappend result [regexp -all -line {^fail: } $::output]
    } -result {1 FAIL 1 1}
}

foreach {index gds pattern} {
    7 ring_offset_p30.gds {Metal1 middle 30.000 um anticlockwise of the Metal2 one}
    8 ring_offset_m30.gds {Metal1 middle 30.000 um clockwise of the Metal2 one}
} {
    test shield-7.$index "$gds fails on the cut offset first, then on the loop" -constraints cases -body {
        set result [verdict shield $gds "check FAIL: .*ring gaps are at different places, the $pattern .* \\(and 1 more\\)$"]
        lappend result [regexp -all -line {^fail: } $::output] \
            [regexp -line {^fail: ground metal closes a loop round spiral ring_offset_[pm]30$} $::output]
    } -result {1 FAIL 1 2 1}
}

test shield-7.9 {the cut offset is taken the short way round the ring, gaps given in either order} -body {
    set script {
import resource, sys
resource.setrlimit(resource.RLIMIT_AS, (1 << 31, 1 << 31))
sys.path.insert(0, sys.argv[1])
import shield
pairs = [((10, 20), (30, 40)), ((30, 40), (10, 20)), ((990, 1010), (5, 15)), ((5, 15), (990, 1010))]
print(*(f"{shield.cut_offset(first, second, 1000):+g}" for first, second in pairs))
}
    run timeout 60 $python -c $script [file join $root checks]
} -result {0 {-20 +20 -10 +10}}

# ---------------------------------------------------------------- shield, GND pins joined

test shield-6.1 {two GND pins and a ring tied at one of them pass} -constraints cases -body {
    verdict shield gnd_one_tie.gds {pin +GND TopMetal1 +at \(16.05, -133.20\) +to the bottom edge, 2.95 um}
} -result {0 PASS 1}

# Without the pins joined the ring is open, so the loop is only the joined one.
test shield-6.2 {a ring tied on both sides of its cut to two GND pins fails} -constraints cases -body {
    set result [verdict shield gnd_two_ties.gds {closes a loop round spiral gnd_two_ties with the 2 GND pins joined}]
    lappend result [regexp -line {round spiral gnd_two_ties$} $::output]
} -result {1 FAIL 1 0}

foreach {index turn side} {3 r90 right 4 r180 top 5 r270 left} {
    test shield-6.$index "the same turned $turn leaves by the $side edge and fails" -constraints cases -body {
        set result [verdict shield gnd_two_ties_$turn.gds "round spiral gnd_two_ties_$turn with the 2 GND pins joined"]
        lappend result [regexp -all -line "^pin .* to the $side edge, 2.95 um\$" $::output]
    } -result {1 FAIL 1 2}
}

test shield-6.6 {TopMetal1 under the cut joining ties on both sides fails with one pin} -constraints cases -body {
    verdict shield gnd_bridge.gds {ground metal closes a loop round spiral gnd_bridge}
} -result {1 FAIL 1}

test shield-6.7 {a pin whose nearest edge is behind ground metal leaves by the next} -constraints cases -body {
    verdict shield gnd_blocked.gds {pin +GND TopMetal1 +at \(139.20, 40.00\) +to the bottom edge, 164.20 um}
} -result {0 PASS 1}

test shield-6.8 {a pin with ground metal or a spiral on every way out fails} -constraints cases -body {
    verdict shield gnd_on_ring.gds {GND pin on TopMetal1 at \(0.00, 121.70\) reaches no edge of the block through a free channel}
} -result {1 FAIL 1}

test shield-6.9 {a GND text on no metal fails} -constraints cases -body {
    verdict shield gnd_text_alone.gds {GND label at \(0.00, -134.20\) lies on no TopMetal1}
} -result {1 FAIL 1}

# The two GND pins of the built block lie on one TopMetal1 piece, spines and
# bar, so the check takes them as one pin.
test shield-6.10 {the built block passes with its GND pin leaving by the bottom edge} -constraints blockcases -body {
    set result [verdict shield $block {shield check PASS} --top cps_5g8_n67]
    lappend result [regexp -all -line {^pin +GND TopMetal1 .* to the bottom edge, [0-9.]+ um$} $::output] \
        [regexp -all -line {^pin } $::output]
} -result {0 PASS 1 1 1}

test shield-6.11 {the built block with its pi-cell ring tied at both GND pins fails} -constraints blockcases -body {
    verdict shield block_two_ties.gds {ground metal closes a loop round spiral cps_5g8_n67_lp}
} -result {1 FAIL 1}

test shield-6.12 {the frame opens in the longest stretch, exits given in either order} -body {
    set script {
import resource, sys
resource.setrlimit(resource.RLIMIT_AS, (1 << 31, 1 << 31))
sys.path.insert(0, sys.argv[1])
import shield
print(*(shield.frame_opening(exits, 1000) for exits in ([400, 600], [600, 400], [10, 990], [990, 10], [250])))
}
    run timeout 60 $python -c $script [file join $root checks]
} -result {0 {0 0 500 500 750}}

test shield-4.1 {the ring band read equals the drawn one, though the fingers run into it} -constraints cases -body {
    check shield intact.gds
    set facts [figures cells/sp_a.json]
    regexp {ring +intact +apothem +([-0-9.]+) to +([-0-9.]+)} $::output -> inner outer
    list [format %.2f [expr {$inner - [dict get $facts ring_inner_apothem]}]] \
         [format %.2f [expr {$outer - [dict get $facts ring_outer_apothem]}]]
} -result {0.00 0.00}

test shield-5.1 {an arc across the segment 4 to 5 corner splits in two pieces} -body {
    set script {
import math, resource, sys
resource.setrlimit(resource.RLIMIT_AS, (1 << 31, 1 << 31))
sys.path.insert(0, sys.argv[1])
import shield
side = 2 * 121.7 * math.tan(math.radians(22.5))
pieces = shield.arc_in_frames(4.5 * side, 5.5 * side, side)
print(len(pieces), *(f"{index} {low / side:.2f} {high / side:.2f}" for index, low, high in pieces))
}
    run timeout 60 $python -c $script [file join $root checks]
} -result {0 {2 4 0.00 0.50 5 -0.50 0.00}}

test shield-3.6 {python without the klayout module fails on one line} -body {
    lassign [run $python -S [file join $root checks shield.py] x.gds] status output
    list $status [llength [split $output \n]] [string match "shield check FAIL: cannot import klayout.db*" $output]
} -result {1 1 1}

foreach {index gds pattern} {
    1 missing.gds   {cannot read}
    2 empty.gds     {cannot read}
    3 garbage.gds   {cannot read}
    4 truncated.gds {cannot read}
    5 no_ind.gds    {no IND boundary}
} {
    test shield-3.$index "$gds fails on one line" -constraints cases -body {
        concat [verdict shield $gds $pattern] [lines]
    } -result {1 FAIL 1 1}
}

cleanupTests
