# ============================================================================
# spiral_cell.test    geometry and input checks of spiral cells
# ============================================================================

package require Tcl 8.6
package require tcltest 2
package require json
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set build [file join $root build tests spiral]
file delete -force $build
file mkdir $build

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set spiral [file join $root layout spiral.py]
set measure [file join $here cases spiral_facts.py]

# ---------------------------------------------------------------- helpers

proc draw {name args} {
    global python spiral build
    exec $python $spiral --name $name {*}$args --out [file join $build $name.gds] 2>@1
    return [read_json [file join $build $name.json]]
}

proc read_json {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [::json::json2dict $text]
}

# runs a command and returns {status output}
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list [expr {$status ? 1 : 0}] $output]
}

proc within {value target percent} {
    return [expr {abs($value - $target) <= $percent / 100.0 * abs($target)}]
}

proc closed_form {facts} {
    set n    [dict get $facts turns]
    set w    [dict get $facts w]
    set s    [dict get $facts s]
    set dout [dict get $facts dout]
    set sum 0.0
    for {set k 1} {$k <= $n} {incr k} {
        set sum [expr {$sum + 8 * tan(acos(-1) / 8) * ($dout - $w - 2 * ($k - 1) * ($w + $s))}]
    }
    return $sum
}

proc measure {gds cell w} {
    global python measure
    set result {}
    foreach line [split [exec $python $measure --gds $gds --cell $cell --w $w] \n] {
        if {$line eq ""} continue
        dict set result [lindex $line 0] [lrange $line 1 end]
    }
    foreach key {offgrid topvia2 tm2_pieces nets net_lengths} {
        if {![dict exists $result $key]} { error "spiral_facts.py gave no $key" }
    }
    return $result
}

# ---------------------------------------------------------------- cells

set big   [draw sp_big   --w 8 --s 2.1 --d 150 --turns 3]
set small [draw sp_small --w 6 --s 2.1 --d 115 --turns 3 --ground-lb]

# ---------------------------------------------------------------- facts in Tcl

# The sizing places the spirals from spiral::cell before the cells exist,
# so it must give the generator's facts exactly.
source [file join $root lib spiral.tcl]
set odd [draw sp_odd --w 7.35 --s 2.15 --d 101.37 --turns 2]

test spiral-1.1 {spiral::cell equals the generator's facts} -body {
    set misses {}
    foreach facts [list $big $small $odd] {
        set cell [spiral::cell [expr {[dict get $facts w]*1e-6}] [expr {[dict get $facts s]*1e-6}] \
            [expr {[dict get $facts d]*1e-6}] [dict get $facts turns] [dict get $facts ground_lb]]
        foreach key {ind_margin ind_apothem lead_width ring_outer_apothem} {
            if {abs([dict get $cell $key] - [dict get $facts $key]) > 1e-6} {
                lappend misses "[dict get $facts name] $key [dict get $cell $key] [dict get $facts $key]"
            }
        }
        foreach key {la_end lb_end} {
            foreach axis {x y} {
                if {abs([dict get $cell $key $axis] - [dict get $facts $key $axis]) > 1e-6} {
                    lappend misses "[dict get $facts name] $key $axis"
                }
            }
        }
    }
    set misses
} -result {}

# ---------------------------------------------------------------- limit helpers

test spiral-0.1 {within accepts 1 % and refuses just past it, both sides} {
    list [within 101.0 100 1.0] [within 99.0 100 1.0] [within 101.01 100 1.0] [within 98.99 100 1.0]
} {1 1 0 0}

# ---------------------------------------------------------------- geometry facts

test spiral-2.1 {path length within 3 % of the closed form} {
    within [dict get $big path_length] [closed_form $big] 3.0
} 1

test spiral-2.2 {path length without the leads within 1 % of the closed form} {
    set result {}
    foreach facts [list $big $small] {
        set turns [expr {[dict get $facts path_length] - [dict get $facts lead_length]}]
        lappend result [within $turns [closed_form $facts] 1.0]
    }
    set result
} {1 1}

test spiral-2.3 {TopVia2 count follows the array rule, with three rows on a grounded LB tie} {
    set result {}
    foreach {name facts} [list sp_big $big sp_small $small] {
        set w [dict get $facts w]
        set side [expr {int(floor(($w - 2 * 0.5 + 1.06) / 1.96 + 1e-9))}]
        set expected [expr {2 * ([dict get $facts turns] - 1) * $side * $side}]
        if {[dict get $facts ground_lb]} { incr expected [expr {3*$side}] }
        set measured [dict get [measure [file join $::build $name.gds] $name $w] topvia2]
        lappend result [expr {$measured == $expected}] [expr {[dict get $facts via_count] == $expected}]
    }
    set result
} {1 1 1 1}

test spiral-2.4 {every vertex of both views is on the 5 nm grid} {
    set result {}
    foreach {name facts} [list sp_big $big sp_small $small] {
        foreach cell [list $name ${name}_ext] {
            lappend result [dict get [measure [file join $::build $name.gds] $cell [dict get $facts w]] offgrid]
        }
    }
    set result
} {0 0 0 0}

test spiral-2.5 {the drawn path is one net inside IND} {
    dict get [measure [file join $build sp_big.gds] sp_big 8] nets
} 1

# ---------------------------------------------------------------- extraction view

# The generator sums each half's centre line, so the expected lengths do not
# come from the area over width measured here.
test spiral-3.1 {the extraction view splits the path into two nets of the generator's half lengths} {
    set result {}
    foreach {name facts} [list sp_big $big sp_small $small] {
        set m [measure [file join $build $name.gds] ${name}_ext [dict get $facts w]]
        lappend result [dict get $m nets] [dict get $m tm2_pieces]
        foreach length [dict get $m net_lengths] expected [lsort -real [dict get $facts half_lengths]] {
            lappend result [within $length $expected 0.5]
        }
    }
    set result
} {2 4 1 1 2 4 1 1}

# ---------------------------------------------------------------- garbled input

proc refused {name args} {
    global python spiral build
    set gds [file join $build $name.gds]
    lassign [run $python $spiral --name $name {*}$args --out $gds] status output
    list $status [llength [split [string trim $output] \n]] [file exists $gds] [file exists [file join $build $name.json]]
}

test spiral-4.1 {missing --w is refused} {
    refused bad_w --s 2.1 --d 150 --turns 3
} {1 1 0 0}

test spiral-4.2 {non-numeric --d is refused} {
    refused bad_d --w 8 --s 2.1 --d abc --turns 3
} {1 1 0 0}

test spiral-4.3 {zero turns are refused} {
    refused bad_turns --w 8 --s 2.1 --d 150 --turns 0
} {1 1 0 0}

test spiral-4.4 {a diameter just below the minimum for three turns is refused} {
    lassign [run $python $spiral --name probe --w 8 --s 2.1 --d 10 --turns 3 --out [file join $build probe.gds]] status output
    if {![regexp {minimum ([0-9.]+) um} $output -> minimum]} { error "no minimum in: $output" }
    set below [format %.2f [expr {$minimum - 0.01}]]
    list [refused small_d --w 8 --s 2.1 --d $below --turns 3] \
        [lindex [run $python $spiral --name at_min --w 8 --s 2.1 --d $minimum --turns 3 \
                     --out [file join $build at_min.gds]] 0]
} {{1 1 0 0} 0}

test spiral-4.5 {the measurement refuses a missing GDS with one line} {
    lassign [run $python $measure --gds [file join $build none.gds] --cell none --w 8] status output
    list $status [llength [split [string trim $output] \n]]
} {1 1}

test spiral-4.6 {the measurement refuses a cell that is not there} {
    lassign [run $python $measure --gds [file join $build sp_big.gds] --cell nocell --w 8] status output
    list $status [string match "*holds no cell nocell*" $output]
} {1 1}

::tcltest::cleanupTests
