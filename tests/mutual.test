# ============================================================================
# mutual.test    drawn-block mutuals against the extracted netlist
# ============================================================================

package require Tcl 8.6
package require tcltest 2
package require json
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib coupling.tcl]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set program [file join $root checks mutual.py]
set gds [file join $root build gds cps_5g8_n67.gds]
set facts [file join $root build checks spiral.json]
set place [file join $root build gds cps_5g8_n67.place.json]
set pex [file join $root build pex cps_5g8_n67.spice]
set work [file join $root build tests mutual]
file delete -force $work
file mkdir $work

# allowance of the check: 3 % of the drawn value plus 0.3 pH
set share 0.03
set floor 0.3e-12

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

proc run {args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [string trim $output]]
}

# exit status, verdict line and the pairs named by fail lines of one run
proc check {args} {
    global python program
    lassign [run $python $program {*}$args] status output
    set ::output $output
    set pairs [lsort [lmap {- pair} [regexp -all -inline -line {^fail: (\S+) is } $output] {set pair}]]
    list $status [lindex [split $output \n] end] $pairs
}

# the netlist with every spiral's slot and mutual words rewritten
proc netlist_with {mutuals name} {
    set lines {}
    foreach line [split [slurp $::pex] \n] {
        if {[regexp {^(x\S+) .* inductor2 } $line -> instance]} {
            if {![regsub {slot=\S+ mut1=\S+ mut2=\S+ mut3=\S+} $line [coupling::parameters $instance $mutuals] line]} {
                error "no slot and mutual words on the $instance line"
            }
        }
        lappend lines $line
    }
    set path [file join $::work $name]
    write_text $path [join $lines \n]
    return $path
}

# each pair moved by a multiple of its allowance, signed
proc moved {drawn factors} {
    set result {}
    dict for {pair factor} $factors {
        set m [dict get $drawn $pair]
        dict set result $pair [expr {$m + $factor*($::share*abs($m) + $::floor)}]
    }
    return $result
}

# Python run of the program's own integral on hand cases
proc integral {script} {
    global python root
    lassign [run $python -c "import sys\nsys.path.insert(0, '[file join $root checks]')\nimport mutual\n$script"] \
        status output
    if {$status} {
        error "python: [lindex [split $output \n] end]"
    }
    return $output
}

# ---------------------------------------------------------------- setup

set ready [expr {[file exists $gds] && [file exists $facts] && [file exists $place] && [file exists $pex]}]
testConstraint built $ready
set drawn {}
set extracted {}
if {$ready} {
    lassign [check $gds $facts --netlist $pex --json [file join $work drawn.json]] status last
    set clean [list $status $last]
    set clean_output $::output
    if {[file exists [file join $work drawn.json]]} {
        set drawn [dict get [json::json2dict [slurp [file join $work drawn.json]]] mutuals]
    }

    # the extraction's model on the read-back cores and the placed currents
    set measured [json::json2dict [slurp $facts]]
    set placement [json::json2dict [slurp $place]]
    set cores {}
    foreach spiral [dict get $measured spirals] {
        lassign [dict get $spiral centre] cx cy
        dict for {name origin} [dict get $placement instances] {
            if {hypot($cx - [lindex $origin 0], $cy - [lindex $origin 1]) < 1.0} {
                dict set cores $name [coupling::metres [dict get $spiral path]]
            }
        }
    }
    set currents [dict get $placement currents]
    set extracted [coupling::mutuals [coupling::branches $cores $currents]]

    # every feed and return run backwards
    set reversed [dict map {name runs} $currents {
        lmap item [lreverse $runs] {
            lassign $item x0 y0 x1 y1 width layer
            list $x1 $y1 $x0 $y0 $width $layer
        }
    }]
    set backwards [coupling::mutuals [coupling::branches $cores $reversed]]
}
testConstraint drawn [expr {[dict size $drawn] == 3}]

# ---------------------------------------------------------------- the built block

test mutual-1.1 {the extracted mutuals lie within 3 % plus 0.3 pH of the drawn block's} \
        -constraints {built drawn} -body {
    foreach pair $coupling::pairs {
        puts [format "%-10s drawn %8.3f pH  extracted %8.3f pH  reversed feeds %8.3f pH" $pair \
            [expr {[dict get $drawn $pair]*1e12}] [expr {[dict get $extracted $pair]*1e12}] \
            [expr {[dict get $backwards $pair]*1e12}]]
    }
    set clean
} -result {0 {mutual check PASS}}

test mutual-1.6 {each NGD branch returns to the GND pin beside its own RF port} -constraints {built drawn} -body {
    # RF_IN is on the left of the block and RF_OUT on the right
    set result {}
    foreach name {xln1 xln2} {
        if {![regexp -line "^spiral $name .* (RF_\\S+) to LA .* GND pin at \\((\\S+), " $clean_output -> port x]} {
            error "no branch line for $name"
        }
        lappend result $name $port [expr {$x < 0.0 ? "left" : "right"}]
    }
    set result
} -result {xln1 RF_IN left xln2 RF_OUT right}

test mutual-1.2 {the extraction's model, rebuilt here, gives the netlist's mutuals} -constraints built -body {
    set text [slurp $pex]
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^(x\S+) .* inductor2 } $line -> instance]} continue
        regexp {slot=\S+ mut1=\S+ mut2=\S+ mut3=\S+} $line words
        lappend result $instance [expr {$words eq [coupling::parameters $instance $extracted]}]
    }
    lsort -stride 2 $result
} -result {xln1 1 xln2 1 xlp 1}

test mutual-1.3 {reversed NGD feed and return currents fail on every pair} -constraints {built drawn} -body {
    lassign [check $gds $facts --netlist [netlist_with $backwards reversed.spice]] status last pairs
    list $status [string match {mutual check FAIL: *} $last] $pairs
} -result {1 1 {xln1_xln2 xlp_xln1 xlp_xln2}}

test mutual-1.4 {every pair within its allowance passes} -constraints {built drawn} -body {
    set mutuals [moved $drawn {xlp_xln1 0.98 xlp_xln2 -0.98 xln1_xln2 0.98}]
    lrange [check $gds $facts --netlist [netlist_with $mutuals inside.spice]] 0 1
} -result {0 {mutual check PASS}}

test mutual-1.5 {every pair just past its allowance fails, above and below} -constraints {built drawn} -body {
    set result {}
    foreach {name factors} {
        above {xlp_xln1 1.02 xlp_xln2 -1.02 xln1_xln2 1.02}
        below {xlp_xln1 -1.02 xlp_xln2 1.02 xln1_xln2 -1.02}
    } {
        lassign [check $gds $facts --netlist [netlist_with [moved $drawn $factors] $name.spice]] status last pairs
        lappend result $status [string match {mutual check FAIL: *} $last] $pairs
    }
    set result
} -result {1 1 {xln1_xln2 xlp_xln1 xlp_xln2} 1 1 {xln1_xln2 xlp_xln1 xlp_xln2}}

# ---------------------------------------------------------------- missing and garbled input

# the block's GDS with the labels of one text removed
proc without_label {text name} {
    global python gds work
    set path [file join $work $name]
    lassign [run $python -c [string map [list @in $gds @out $path @text $text] {
import klayout.db as db
layout = db.Layout()
layout.read("@in")
for cell in layout.each_cell():
    for index in layout.layer_indexes():
        doomed = [shape for shape in cell.shapes(index).each() if shape.is_text() and shape.text.string == "@text"]
        for shape in doomed:
            cell.shapes(index).erase(shape)
layout.write("@out")
}]] status output
    if {$status} {
        error "python: [lindex [split $output \n] end]"
    }
    return $path
}

test mutual-2.1 {missing or garbled input fails with one line naming it} -constraints built -body {
    write_text [file join $work garbled.gds] "no GDS here\n"
    write_text [file join $work garbled.json] "{\"spirals\": \[{\"name\": \"cps_5g8_n67_lp\", \"centre\": \[0, 0\]}\]}\n"
    set text [slurp $pex]
    write_text [file join $work no_mut.spice] [regsub {(xlp .* )mut3=\S+} $text {\1}]
    set result {}
    foreach {arguments expected} [list \
        [list [file join $work none.gds] $facts] {cannot read .*none.gds} \
        [list [file join $work garbled.gds] $facts] {cannot read .*garbled.gds} \
        [list $gds [file join $work none.json]] {cannot read .*none.json} \
        [list $gds [file join $work garbled.json]] {.*garbled.json: the spiral \S+ holds no readable centre} \
        [list [without_label RF_IN no_rf_in.gds] $facts] {no RF_IN label on any metal} \
        [list [without_label GND no_gnd.gds] $facts] {no GND label on any metal} \
        [list [without_label LB no_lb.gds] $facts] {spiral at .*: 0 LB pins, expected 1} \
        [list $gds $facts --netlist [file join $work none.spice]] {cannot read .*none.spice} \
        [list $gds $facts --netlist [file join $work no_mut.spice]] {.*no_mut.spice: xlp carries no mut3 for xln2} \
    ] {
        lassign [check {*}$arguments] status last
        lappend result [expr {$status == 1 && [regexp "^mutual check FAIL: $expected" $last]
            && ![string match *Traceback* $::output]}]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1}

# ---------------------------------------------------------------- hand cases of the integral

test mutual-3.1 {parallel filaments 100 um long, 20 um apart, against Grover within 0.1 %} -body {
    # M = 2e-7 l (asinh(l/d) - sqrt(1 + (d/l)^2) + d/l), l/d = 5:
    # asinh 5 = 2.312438, sqrt 1.04 = 1.019804, bracket 1.492634,
    # M = 2e-7 * 100e-6 * 1.492634 = 29.8527 pH
    set output [integral {
one = mutual.ribbon(0, 0, 100, 0, 0.0, 0.0, 1, 0.25)
along = mutual.ribbon(0, 20, 100, 20, 0.0, 0.0, 1, 0.25)
against = mutual.ribbon(100, 20, 0, 20, 0.0, 0.0, 1, 0.25)
print(mutual.neumann(one, along), mutual.neumann(one, against))
}]
    lassign $output along against
    list [expr {abs($along/29.8527e-12 - 1.0) < 0.001}] [expr {abs($against/-29.8527e-12 - 1.0) < 0.001}]
} -result {1 1}

test mutual-3.2 {collinear filaments 3 um apart end to end against the closed form within 0.2 %} -body {
    # 20 um and 45 um filaments, gap 3 um, both run +x:
    # M = 1e-7 (68 ln 68 - 23 ln 23 - 48 ln 48 + 3 ln 3) um
    #   = 1e-7 (286.9265 - 72.1164 - 185.8176 + 3.2958) um = 3.2288 pH
    set output [integral {
one = mutual.ribbon(0, 0, 20, 0, 0.0, 0.0, 1, 0.25)
two = mutual.ribbon(23, 0, 68, 0, 0.0, 0.0, 1, 0.25)
print(mutual.neumann(one, two))
}]
    expr {abs($output/3.2288e-12 - 1.0) < 0.002}
} -result 1

test mutual-3.3 {a ribbon's filaments across its width leave a far mutual unchanged} -body {
    # 10 um wide ribbons 100 um apart: the width moves the far mutual by
    # (w^2/12)/d^2 terms, under 0.1 % here
    set output [integral {
one = mutual.ribbon(0, 0, 200, 0, 0.0, 0.0, 1, 1.0)
two = mutual.ribbon(0, 100, 200, 100, 0.0, 0.0, 1, 1.0)
wide_one = mutual.ribbon(0, 0, 200, 0, 10.0, 0.0, 5, 1.0)
wide_two = mutual.ribbon(0, 100, 200, 100, 10.0, 0.0, 5, 1.0)
print(mutual.neumann(one, two), mutual.neumann(wide_one, wide_two))
}]
    lassign $output thin wide
    expr {abs($wide/$thin - 1.0) < 0.001}
} -result 1

test mutual-3.4 {the same double sum over the placed runs agrees with the extraction's model} -constraints built -body {
    # within 1 % plus 0.1 pH: the cores and runs are the extraction's, only
    # the integral differs
    set output [integral [string map [list @facts $facts @place $place] {
import json
import numpy as np
with open("@place") as channel:
    place = json.load(channel)
cores = mutual.read_cores("@facts")
elements = {}
for name, (x, y) in place["instances"].items():
    segments = [path for (cx, cy), path in cores if abs(cx - x) < 1.0 and abs(cy - y) < 1.0][0]
    parts = [mutual.core_elements(segments)]
    for x0, y0, x1, y1, width, layer in place["currents"].get(name, []):
        height = mutual.HEIGHT[mutual.SPIRAL_LAYERS[layer]]
        parts.append(mutual.ribbon(x0, y0, x1, y1, width, height, mutual.CORE_FILAMENTS, mutual.CORE_STEP_UM))
    elements[name] = np.concatenate(parts)
values = mutual.mutuals(elements)
print(" ".join(f"{pair} {values[pair]!r}" for pair in mutual.PAIRS))
}]]
    set result {}
    foreach {pair value} $output {
        set expected [dict get $extracted $pair]
        puts [format "%-10s placed runs %8.3f pH  extraction's model %8.3f pH" $pair [expr {$value*1e12}] \
            [expr {$expected*1e12}]]
        lappend result $pair [expr {abs($value - $expected) <= 0.01*abs($expected) + 0.1e-12}]
    }
    set result
} -result {xlp_xln1 1 xlp_xln2 1 xln1_xln2 1}

cleanupTests
