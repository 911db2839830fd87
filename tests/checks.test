# ============================================================================
# checks.test    spiral and shield layout checks on generated cases
# ============================================================================

package require Tcl 8.6
package require tcltest 2
package require json
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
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

proc schematic {name} {
    return [list --schematic [file join $::work $name.spice]]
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
puts "setup runtimes (ms): $timing"

test checks-0.1 {spiral cells and cases are generated} -body {
    set setup
} -result {}

# ---------------------------------------------------------------- spiral, continuity

test spiral-1.1 {intact flat spiral passes with its own figures} -constraints cases -body {
    set start [clock milliseconds]
    set result [check spiral intact.gds {*}[schematic one_a] --json [file join $work intact.json]]
    puts "spiral check on intact.gds: [expr {[clock milliseconds] - $start}] ms"
    set spiral [lindex [dict get [figures intact.json] spirals] 0]
    set facts [figures cells/sp_a.json]
    lappend result [dict get $spiral nr_r] [dict get $spiral turns]
    foreach key {w s d} {
        lappend result [expr {abs([dict get $spiral $key] - [dict get $facts $key]) < 0.01}]
    }
    lappend result [expr {abs([dict get $spiral path_length] - [dict get $facts path_length]) < 1.0}]
} -result {0 {spiral check PASS} 3 3 1 1 1 1}

test spiral-1.2 {hierarchical cell passes when the top is named} -constraints cases -body {
    check spiral cells/sp_a.gds --top sp_a {*}[schematic one_a]
} -result {0 {spiral check PASS}}

test spiral-1.3 {two top cells without --top fail} -constraints cases -body {
    verdict spiral cells/sp_a.gds {several top cells} {*}[schematic one_a]
} -result {1 FAIL 1}

test spiral-1.4 {extraction view, cut at mid-length, fails} -constraints cases -body {
    verdict spiral cells/sp_a.gds {LA does not reach LB} --top sp_a_ext {*}[schematic one_a]
} -result {1 FAIL 1}

test spiral-1.5 {crossover drawn straight through leaves a floating ring} -constraints cases -body {
    verdict spiral cross_straight.gds {TopMetal2 off the LA-LB path} {*}[schematic one_a]
} -result {1 FAIL 1}

test spiral-1.10 {outer underpass shorted on TopMetal2 (an X short) fails} -constraints cases -body {
    verdict spiral x_short.gds {the path makes 3 turns but the deck counts nr_r 1} {*}[schematic one_a]
} -result {1 FAIL 1}

test spiral-1.6 {underpass without its TopVia2 landing is open} -constraints cases -body {
    verdict spiral via_open.gds {LA does not reach LB} {*}[schematic one_a]
} -result {1 FAIL 1}

test spiral-1.7 {stray TopMetal2 island inside the boundary fails} -constraints cases -body {
    verdict spiral stray_piece.gds {TopMetal2 off the LA-LB path at \(0.00, 0.00\) \(100.0 um2\)} {*}[schematic one_a]
} -result {1 FAIL 1}

test spiral-1.8 {TopVia2 on a turn without TopMetal1 below fails} -constraints cases -body {
    verdict spiral stray_via.gds {1 TopVia2 join no TopMetal2-TopMetal1 pair} {*}[schematic one_a]
} -result {1 FAIL 1}

test spiral-1.9 {missing LA text fails} -constraints cases -body {
    verdict spiral no_la_text.gds {0 LA pins} {*}[schematic one_a]
} -result {1 FAIL 1}

# ---------------------------------------------------------------- spiral, length

test spiral-2.1 {path length 2.95 % over the closed form passes} -constraints cases -body {
    set result [check spiral length_under.gds {*}[schematic one_a] --json [file join $work length_under.json]]
    set spiral [lindex [dict get [figures length_under.json] spirals] 0]
    set excess [expr {[dict get $spiral path_length] / [dict get $spiral closed_form_length] - 1}]
    lappend result [expr {$excess > 0.0290 && $excess <= 0.0300}]
} -result {0 {spiral check PASS} 1}

test spiral-2.2 {path length 3.05 % over the closed form fails} -constraints cases -body {
    set result [verdict spiral length_over.gds {path length .* from the closed form} {*}[schematic one_a] \
                    --json [file join $work length_over.json]]
    set spiral [lindex [dict get [figures length_over.json] spirals] 0]
    set excess [expr {[dict get $spiral path_length] / [dict get $spiral closed_form_length] - 1}]
    lappend result [expr {$excess > 0.0300 && $excess < 0.0310}]
} -result {1 FAIL 1 1}

# ---------------------------------------------------------------- spiral, feeds

foreach {index name expected} {1 49p5 {0 PASS 1} 2 50p0 {0 PASS 1} 3 50p5 {1 FAIL 1}} {
    set length [format %.2f [string map {p .} $name]]
    test spiral-3.$index "feed of $length um" -constraints cases -body {
        verdict spiral feed_$name.gds "feed_$name.LA .* length +$length um" {*}[schematic one_a]
    } -result $expected
}

test spiral-3.4 {L-shaped feed of 21 um down and 24 um across} -constraints cases -body {
    verdict spiral feed_bent.gds {feed_bent.LA .* length +45.00 um} {*}[schematic one_a]
} -result {0 PASS 1}

test spiral-3.5 {grounded LB lead is no feed, LA lead is} -constraints cases -body {
    check spiral pair.gds {*}[schematic pair_ab] --json [file join $work pair.json]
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

# ---------------------------------------------------------------- spiral, schematic

foreach {index name expected} {
    1 w_p0p5 {0 PASS 1}  2 w_m0p5 {0 PASS 1}  3 w_p1p5 {1 FAIL 1}  4 w_m1p5 {1 FAIL 1}
    5 d_p0p5 {0 PASS 1}  6 d_m1p5 {1 FAIL 1}  7 s_m0p5 {0 PASS 1}  8 s_p1p5 {1 FAIL 1}
} {
    test spiral-4.$index "schematic $name against the intact spiral" -constraints cases -body {
        verdict spiral intact.gds {PASS|matches no inductor2} {*}[schematic $name]
    } -result $expected
}

test spiral-4.9 {one spiral against two instances fails} -constraints cases -body {
    verdict spiral intact.gds {1 IND boundaries .* but 2 inductor2} {*}[schematic two_a]
} -result {1 FAIL 1}

foreach {index gds name expected} {
    10 pair   pair_ab       {0 PASS 1}
    11 pair   pair_ba       {0 PASS 1}
    12 turned pair_ab       {0 PASS 1}
    13 turned pair_ba       {0 PASS 1}
    14 pair   pair_swapped  {1 FAIL 1}
    15 pair   pair_wrong_ab {1 FAIL 1}
    16 pair   pair_wrong_ba {1 FAIL 1}
} {
    test spiral-4.$index "mirrored and rotated spirals of two sizes, $gds against $name" -constraints cases -body {
        verdict spiral $gds.gds {PASS|matches no inductor2} {*}[schematic $name]
    } -result $expected
}

test spiral-4.17 {pairing finds the one fit whichever order the lists come in} -body {
    set script {
import sys
sys.path.insert(0, sys.argv[1])
import spiral
big = {"w": 8.0, "s": 2.1, "d": 150.0, "nr_r": 3}
small = {"w": 8.05, "s": 2.1, "d": 150.0, "nr_r": 3}
either = dict(small, w=8.06)
only_big = dict(small, w=7.96)
found = []
for spirals in ([big, small], [small, big]):
    for instances in ([either, only_big], [only_big, either]):
        found.append(len(spiral.match_schematic(spirals, instances)))
print(*found)
    }
    run $python -c $script [file join $root checks]
} -result {0 {2 2 2 2}}

# ---------------------------------------------------------------- spiral, garbled input

foreach {index gds name pattern} {
    1 missing.gds   one_a       {cannot read}
    2 empty.gds     one_a       {cannot read}
    3 garbage.gds   one_a       {cannot read}
    4 truncated.gds one_a       {cannot read}
    5 no_ind.gds    one_a       {no IND boundary}
    6 intact.gds    missing     {cannot read schematic}
    7 intact.gds    bad_value   {unparsed value d=1x50u}
    8 intact.gds    bad_missing {without nr_r=}
    9 intact.gds    bad_m       {m= on inductor2}
} {
    test spiral-5.$index "$gds with $name.spice fails on one line" -constraints cases -body {
        concat [verdict spiral $gds $pattern {*}[schematic $name]] [lines]
    } -result {1 FAIL 1 1}
}

test spiral-5.11 {python without the klayout module fails on one line} -body {
    lassign [run $python -S [file join $root checks spiral.py] x.gds --schematic y.spice] status output
    list $status [llength [split $output \n]] [string match "spiral check FAIL: cannot import klayout.db*" $output]
} -result {1 1 1}

test spiral-5.10 {missing --schematic fails on one line} -constraints cases -body {
    concat [verdict spiral intact.gds {required: --schematic}] [lines]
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
