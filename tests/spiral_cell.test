# ============================================================================
# spiral_cell.test    kit LVS, geometry and input checks of spiral cells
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
set pdk    [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit    [file join $pdk ihp-sg13g2 libs.tech klayout tech]
set spiral [file join $root layout spiral.py]
set wrap   [file join $here cases spiral_wrap.py]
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

# relative difference of the larger value over the smaller
proc spread {a b} {
    set low  [expr {min($a, $b)}]
    set high [expr {max($a, $b)}]
    if {$low <= 0} { error "spread: non-positive length $low" }
    return [expr {($high - $low) / $low * 100.0}]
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

# kit LVS on a wrapped spiral; returns the outcome and the extracted device
proc kit_lvs {name rotate facts} {
    global python wrap kit build
    set top  lvs_${name}_$rotate
    set gds  [file join $build $top.gds]
    set cir  [file join $build $top.cir]
    set dir  [file join $build $top]
    exec $python $wrap --gds [file join $build $name.gds] --json [file join $build $name.json] \
        --top $top --rotate $rotate --out $gds --netlist $cir
    set options [list --layout=$gds --netlist=$cir --run_dir=$dir --topcell=$top]
    # an LB tied to the ring carries the labels LB and GND on one net
    if {[dict get $facts ground_lb]} { lappend options --ignore_top_ports_mismatch }
    catch {exec $python [file join $kit lvs run_lvs.py] {*}$options >& $dir.log}
    set channel [open $dir.log]
    set log [read $channel]
    close $channel
    if {![regexp {Comparison mode: (\w+)} $log -> outcome]} { error "no LVS outcome in $dir.log" }
    set netlist [file join $dir ${top}_extracted.cir]
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set devices [regexp -all -inline -line {^\S+ .* inductor w=(\S+)u s=(\S+)u d=(\S+)u nr_r=(\d+)$} $text]
    if {[llength $devices] != 5} { error "expected one inductor in $netlist" }
    lassign $devices -> w s d nr
    return [dict create outcome $outcome w $w s $s d $d nr_r $nr]
}

proc params_ok {device facts} {
    foreach key {w s d} {
        if {![within [dict get $device $key] [dict get $facts $key] 1.0]} { return "$key [dict get $device $key]" }
    }
    if {[dict get $device nr_r] != [dict get $facts turns]} { return "nr_r [dict get $device nr_r]" }
    return ok
}

# ---------------------------------------------------------------- cells

set big   [draw sp_big   --w 8 --s 2.1 --d 150 --turns 3]
set small [draw sp_small --w 6 --s 2.1 --d 115 --turns 3 --ground-lb]

# ---------------------------------------------------------------- limit helpers

test spiral-0.1 {within accepts 1 % and refuses just past it, both sides} {
    list [within 101.0 100 1.0] [within 99.0 100 1.0] [within 101.01 100 1.0] [within 98.99 100 1.0]
} {1 1 0 0}

test spiral-0.2 {spread is the same in both orders} {
    list [format %.3f [spread 100 104.9]] [format %.3f [spread 104.9 100]] \
        [expr {[spread 100 105.01] < 5}] [expr {[spread 105.01 100] < 5}]
} {4.900 4.900 0 0}

test spiral-0.3 {spread refuses a zero length} -body {
    spread 0 10
} -returnCodes error -result {spread: non-positive length 0}

test spiral-0.4 {params_ok refuses a width just past 1 %, both sides, and a wrong nr_r} {
    set facts {w 8.0 s 2.1 d 150.0 turns 3}
    list [params_ok {w 8.079 s 2.1 d 150 nr_r 3} $facts] [params_ok {w 7.921 s 2.1 d 150 nr_r 3} $facts] \
        [params_ok {w 8.081 s 2.1 d 150 nr_r 3} $facts] [params_ok {w 7.919 s 2.1 d 150 nr_r 3} $facts] \
        [params_ok {w 8 s 2.1 d 150 nr_r 2} $facts]
} {ok ok {w 8.081} {w 7.919} {nr_r 2}}

test spiral-0.5 {params_ok refuses a diameter past 1 % on both sides} {
    set facts {w 8.0 s 2.1 d 150.0 turns 3}
    list [params_ok {w 8 s 2.1 d 151.6 nr_r 3} $facts] [params_ok {w 8 s 2.1 d 148.4 nr_r 3} $facts]
} {{d 151.6} {d 148.4}}

# ---------------------------------------------------------------- kit LVS

test spiral-1.1 {kit LVS matches w 8 s 2.1 d 150 and measures the request} {
    set device [kit_lvs sp_big 0 $big]
    list [dict get $device outcome] [params_ok $device $big]
} {PASS ok}

test spiral-1.2 {kit LVS matches w 6 s 2.1 d 115 with LB on the ring} {
    set device [kit_lvs sp_small 0 $small]
    list [dict get $device outcome] [params_ok $device $small]
} {PASS ok}

test spiral-1.3 {kit LVS matches the w 6 spiral rotated by 90 degrees} {
    set device [kit_lvs sp_small 90 $small]
    list [dict get $device outcome] [params_ok $device $small]
} {PASS ok}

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

test spiral-2.3 {TopVia2 count follows the array rule} {
    set result {}
    foreach {name facts} [list sp_big $big sp_small $small] {
        set w [dict get $facts w]
        set side [expr {int(floor(($w - 2 * 0.5 + 1.06) / 1.96 + 1e-9))}]
        set expected [expr {2 * ([dict get $facts turns] - 1) * $side * $side}]
        if {[dict get $facts ground_lb]} { incr expected $side }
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

test spiral-3.1 {the extraction view splits the path into two nets of equal length} {
    set result {}
    foreach {name facts} [list sp_big $big sp_small $small] {
        set m [measure [file join $build $name.gds] ${name}_ext [dict get $facts w]]
        lassign [dict get $m net_lengths] a b
        lappend result [dict get $m nets] [dict get $m tm2_pieces] [expr {[spread $a $b] < 5}]
    }
    set result
} {2 4 1 2 4 1}

# ---------------------------------------------------------------- kit DRC

test spiral-5.1 {drawn view with the LB stack is clean on the kit DRC deck} {
    set dir [file join $build drc_small]
    catch {exec $python [file join $kit drc run_drc.py] --path=[file join $build sp_small.gds] \
        --topcell=sp_small --run_dir=$dir --no_density >& $dir.log}
    set reports [glob -nocomplain -directory $dir *.lyrdb]
    if {[llength $reports] != 1} { error "no DRC report in $dir" }
    set channel [open [lindex $reports 0]]
    set text [read $channel]
    close $channel
    if {![regexp {<categories>} $text]} { error "DRC report without categories" }
    regexp -all {<item>} $text
} 0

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
