# ============================================================================
# extract.test    own R-C extraction of cps_5g8_n67
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib spiral.tcl]
set script [file join $root scripts extract.tcl]
set pex [file join $root build pex cps_5g8_n67.spice]
set pexwork [file join $root build pex work_cps_5g8_n67]
set work [file join $root build tests extract]
file mkdir $work

# the extraction's procedures, without its run
set ::extract_library 1
foreach path [lsort [glob -directory [file join $root lib extract] *.tcl]] {
    source $path
}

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

proc spice_value {text} {
    set scales {k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp {^([-+0-9.eE]+)([kmunpf]?)$} $text -> value suffix] || ![string is double -strict $value]} {
        error "unparsed value \"$text\""
    }
    expr {$value*($suffix eq "" ? 1.0 : [dict get $scales $suffix])}
}

# One "name = value" line of a tool's output. A figure that is missing,
# given twice or not a number fails the test that reads it.
proc figure {output name} {
    set found [regexp -all -inline -line "^$name = (.*)\$" $output]
    if {![llength $found]} {
        error "no $name line in the output"
    }
    if {[llength $found] > 2} {
        error "$name is given [expr {[llength $found] / 2}] times in the output"
    }
    set value [string trim [lindex $found 1]]
    if {![string is double -strict $value]} {
        error "$name = $value is not a number"
    }
    return $value
}

# output of a command, or the error that stopped it
proc output_of {args} {
    if {[catch {exec {*}$args} output]} {
        return "failed: [lindex [split $output \n] end]"
    }
    return $output
}

# inductor2 lines as dicts: name la lb and parameters
proc spirals_of {text} {
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^(x\S+) (\S+) (\S+) (\S+) inductor2 (.*)$} $line -> name la lb sub params]} continue
        set d [dict create name $name la $la lb $lb]
        foreach pair $params {
            lassign [split $pair =] key value
            dict set d $key $value
        }
        lappend result $d
    }
    return $result
}

# dict caps ({a b farad}), resistors ({name a b ohm}) of a netlist text
proc elements_of {text} {
    set caps {}
    set resistors {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^c\S* (\S+) (\S+) (\S+)$} $line -> a b value]} {
            lappend caps [list $a $b [spice_value $value]]
        } elseif {[regexp -nocase {^(r\S*) (\S+) (\S+) (\S+)$} $line -> name a b value]} {
            lappend resistors [list $name $a $b [spice_value $value]]
        }
    }
    dict create caps $caps resistors $resistors
}

# net of a written node: the longest net name it starts with
proc net_of {node nets} {
    set best ""
    foreach net $nets {
        if {($node eq $net || [string match ${net}_* $node]) && [string length $net] > [string length $best]} {
            set best $net
        }
    }
    if {$best eq ""} {
        error "node $node belongs to none of $nets"
    }
    return $best
}

# capacitance between two sets of names: caps with one end in each
proc between {caps in_a in_b} {
    set total 0.0
    foreach cap $caps {
        lassign $cap a b c
        if {([{*}$in_a $a] && [{*}$in_b $b]) || ([{*}$in_a $b] && [{*}$in_b $a])} {
            set total [expr {$total + $c}]
        }
    }
    return $total
}

proc relative {a b} {
    expr {abs($a - $b)/max(abs($b), 1e-30)}
}

set nets {RF_IN RF_OUT GND ngd1_r ngd1_c ngd2_r ngd2_c}
set text [slurp $pex]
set written [elements_of $text]
set reference_caps [dict get [parse_raw [file join $pexwork reference cps_5g8_n67_ext.spice]] caps]
set split_caps [dict get [parse_raw [file join $pexwork split cps_5g8_n67_ext.spice] 1] caps]

# ground in the C-only extraction: GND, the substrate, shield fingers and
# the open LB halves (labels of the extraction view only)
set ext_labels [lmap label [dict get [read_mag [file join $root build mag cps_5g8_n67_ext.mag]] labels] {lindex $label 0}]
set drawn_labels [lmap label [dict get [read_mag [file join $root build mag cps_5g8_n67.mag]] labels] {lindex $label 0}]
set open_halves [lmap name $ext_labels {if {$name in $drawn_labels} continue; set name}]
proc c_only_ground {name} {
    expr {$name in [list GND sub {*}$::open_halves] || [string match *_shield_sector_* $name]}
}
# A C-only capacitor counts only where its other end is a net of the block
# or ground; the rest (rppd bodies, floating pieces) the extraction drops.
proc c_only_other {net name} {
    expr {$name ne $net && ($name in $::nets || [c_only_ground $name])}
}
proc is_name {wanted name} {
    expr {$name eq $wanted}
}
proc written_in {net node} {
    expr {[net_of $node $::nets] eq $net}
}
proc written_other {net node} {
    expr {![written_in $net $node]}
}
proc c_only_ground_other {name} {
    expr {$name in $::nets && ![c_only_ground $name]}
}
proc written_ground {node} {
    written_in GND $node
}

# half-to-half capacitance of each spiral in the split view
proc half_to_half {instance} {
    set total 0.0
    foreach cap $::split_caps {
        lassign $cap a b c
        if {[string match $instance/*/cut_* $a] && [string match $instance/*/cut_* $b]} {
            set total [expr {$total + $c}]
        }
    }
    return $total
}

# ---------------------------------------------------------------- spirals and capacitance

test extract-1.1 {three spirals, each with oxide=0} -body {
    lmap s [spirals_of $text] {dict get $s oxide}
} -result {0 0 0}

# path values of the schematic's spirals, as the sizing wrote them
set schematic_spirals [spirals_of [slurp [file join $root cells cps_5g8_n67.spice]]]

test extract-1.7 {every spiral carries the sizing's w, s, d and nr_r, and no lsp or rsp} -body {
    set result {}
    foreach s [spirals_of $text] {
        set name [dict get $s name]
        set sized [lindex [lsearch -inline -index 1 [lmap t $schematic_spirals {list $t [dict get $t name]}] $name] 0]
        foreach key {w s d nr_r} {
            lappend result [expr {abs([spice_value [dict get $s $key]]/[spice_value [dict get $sized $key]] - 1.0) < 1e-4}]
        }
        lappend result [expr {![dict exists $s lsp] && ![dict exists $s rsp]}]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

# read-back paths of the spiral check, by the placed instance at their centre
set measured [json::json2dict [slurp [file join $root build checks spiral.json]]]
set placed_at [dict get [json::json2dict [slurp [file join $root build gds cps_5g8_n67.place.json]]] instances]
proc instance_at {centre} {
    dict for {name origin} $::placed_at {
        if {hypot([lindex $centre 0] - [lindex $origin 0], [lindex $centre 1] - [lindex $origin 1]) < 1.0} {
            return $name
        }
    }
    error "no instance at $centre"
}

# The drawn path's L is a printed figure only, but the path read back from
# the layout must give the L of the path the sizing's geometry draws.
test extract-1.8 {the read-back path's L lies within 0.5 % of the sizing's drawn path} -body {
    set sizing [json::json2dict [slurp [file join $root build size cps_5g8_n67.json]]]
    set result {}
    foreach spiral [dict get $measured spirals] {
        set name [instance_at [dict get $spiral centre]]
        set traced [spiral::traced [dict get $spiral path] $fn $path_filaments]
        set geometry [dict get $sizing [expr {$name eq "xlp" ? "pi" : "ngd"}]]
        set sized [spiral::drawn {*}[lmap key {w s d n} {dict get $geometry $key}] $fn $path_filaments]
        puts [format "%s: read-back L %.5f nH R %.4f ohm (%d landings), sizing's drawn path L %.5f nH R %.4f ohm" \
            $name [expr {[dict get $traced L]*1e9}] [dict get $traced R] [dict get $traced joints] \
            [expr {[dict get $sized L]*1e9}] [dict get $sized R]]
        lappend result $name [expr {abs([dict get $traced L]/[dict get $sized L] - 1.0) <= 0.005}]
    }
    lsort -stride 2 -index 0 $result
} -result {xln1 1 xln2 1 xlp 1}

test extract-1.9 {every spiral carries its slot and the mutuals of the sizing's floorplan, within 1 %} -body {
    set result {}
    foreach s [spirals_of $text] {
        set name [dict get $s name]
        set sized [lindex [lsearch -inline -index 1 [lmap t $schematic_spirals {list $t [dict get $t name]}] $name] 0]
        lappend result [expr {[dict get $s slot] eq [dict get $sized slot]}]
        foreach key {mut1 mut2 mut3} {
            set value [spice_value [dict get $s $key]]
            set expected [spice_value [dict get $sized $key]]
            lappend result [expr {$value == 0.0 ? $expected == 0.0 : abs($value/$expected - 1.0) <= 0.01}]
        }
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test extract-1.2 {the RF_IN to RF_OUT capacitance outside the pi-cell spiral's core stays} -body {
    set c_only [between $reference_caps {is_name RF_IN} {is_name RF_OUT}]
    set core [half_to_half xlp]
    set kept [between [dict get $written caps] {written_in RF_IN} {written_in RF_OUT}]
    list [expr {$core > 1e-15 && $core < $c_only}] [expr {$kept > 1e-15}] \
        [expr {[relative $kept [expr {$c_only - $core}]] < 0.02}]
} -result {1 1 1}

foreach index {1 2} {
    test extract-1.2.$index "NGD spiral $index loses exactly its half-to-half capacitance" -body {
        set net ngd${index}_r
        set c_only [between $reference_caps [list is_name $net] [list c_only_other $net]]
        set kept [between [dict get $written caps] [list written_in $net] [list written_other $net]]
        set core [half_to_half xln$index]
        list [expr {$core > 1e-15}] [expr {[relative $kept [expr {$c_only - $core}]] < 0.02}]
    } -result {1 1}
}

test extract-1.3 {every net's capacitance equals the C-only total within 2 %} -body {
    set bad {}
    foreach net $nets {
        if {$net eq "GND"} {
            set c_only [between $reference_caps c_only_ground c_only_ground_other]
            set c_only [expr {$c_only - [half_to_half xln1] - [half_to_half xln2]}]
        } else {
            set c_only [between $reference_caps [list is_name $net] [list c_only_other $net]]
            foreach {instance pair} {xlp {RF_IN RF_OUT} xln1 {ngd1_r} xln2 {ngd2_r}} {
                if {$net in $pair} {
                    set c_only [expr {$c_only - [half_to_half $instance]}]
                }
            }
        }
        set kept [between [dict get $written caps] [list written_in $net] [list written_other $net]]
        if {[relative $kept $c_only] > 0.02} {
            lappend bad [format "%s %.3f %.3f" $net [expr {$kept*1e15}] [expr {$c_only*1e15}]]
        }
    }
    set bad
} -result {}

test extract-1.4 {every spiral's lrun is the sizing's within 1 %, with no feed bar and no run resistance} -body {
    set spirals [spirals_of $text]
    set bad {}
    foreach s $spirals {
        set name [dict get $s name]
        set sized [lindex [lsearch -inline -index 1 [lmap t $schematic_spirals {list $t [dict get $t name]}] $name] 0]
        set lrun [spice_value [dict get $s lrun]]
        if {abs($lrun/[spice_value [dict get $sized lrun]] - 1.0) > 0.01 || [dict exists $s feed]
                || [spice_value [dict get $s rrun]] != 0.0} {
            lappend bad $name
        }
    }
    list [llength $spirals] $bad
} -result {3 {}}

test extract-1.5 {no spiral terminal's net gains grounded capacitance} -body {
    set bad {}
    foreach {net instance} {RF_IN "" RF_OUT "" ngd1_r xln1 ngd2_r xln2} {
        set c_only [between $reference_caps [list is_name $net] c_only_ground]
        if {$instance ne ""} {
            set c_only [expr {$c_only - [half_to_half $instance]}]
        }
        set kept [between [dict get $written caps] [list written_in $net] written_ground]
        if {[relative $kept $c_only] > 0.02} {
            lappend bad [format "%s %.3f %.3f" $net [expr {$kept*1e15}] [expr {$c_only*1e15}]]
        }
    }
    set bad
} -result {}

test extract-1.6 {the GND port reaches every GND pin through its own 1 mOhm tie} -body {
    set resistors [dict get $written resistors]
    set pins [llength [lsearch -all -exact $ext_labels GND]]
    set ties {}
    set other_on_port 0
    foreach r $resistors {
        lassign $r name a b value
        if {[string match rpin* $name]} {
            if {$a eq "GND" && abs($value - 1e-3) < 1e-9} {
                lappend ties $b
            }
        } elseif {"GND" in [list $a $b]} {
            incr other_on_port
        }
    }
    set ends [concat {*}[lmap r $resistors {if {[string match rpin* [lindex $r 0]]} continue; lrange $r 1 2}]]
    set joined [lmap node $ties {llength [lsearch -all -exact $ends $node]}]
    list [expr {$pins >= 1 && [llength $ties] == $pins}] [expr {[llength [lsort -unique $ties]] == $pins}] \
        $other_on_port [expr {0 ni $joined}]
} -result {1 1 0 1}

# ---------------------------------------------------------------- resistance against hand values

# resistance between two written nodes through the written resistors
# skip: pattern of resistor names left out, such as the pin ties
proc written_resistance {a b {skip ""}} {
    set pairs [lmap r [dict get $::written resistors] {
        lassign $r name p q value
        if {$skip ne "" && [string match $skip $name]} continue
        list $p $q [expr {1.0/$value}]
    }]
    effective_resistance $pairs $a $b
}

# node on one net of the device with the given model and length that also
# touches the other net
proc device_node {model size net other {text ""}} {
    if {$text eq ""} {
        set text $::text
    }
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match X* [lindex $words 0]] || $model ni $words || "l=$size" ni $words} continue
        set terminals [lrange $words 1 [expr {[lsearch -exact $words $model] - 1}]]
        set mine [lsearch -inline -all -regexp $terminals "^${net}(_|\$)"]
        set theirs [lsearch -inline -all -regexp $terminals "^${other}(_|\$)"]
        if {[llength $mine] == 1 && [llength $theirs]} {
            return [lindex $mine 0]
        }
    }
    error "no $model with l=$size between $net and $other in the netlist"
}

# Kit values: SG13G2 process specification rev. 1.2 sections 2.13 and 2.14
# (also ihp-sg13g2-extract.tech), cut rules from the kit's Magic cifoutput.
set kit {
    tm2_sheet  0.011    tm1_sheet 0.018    m1_sheet  0.110    m2_sheet  0.088
    tv2        1.1      tv1       2.2      via       9.0     cont_poly 15.0
}
proc cuts {side border size space} {
    expr {int(floor(($side - 2*$border + $space)/($size + $space)))}
}

set size [json::json2dict [slurp [file join $root build size cps_5g8_n67.json]]]
set ln [json::json2dict [slurp [file join $root build gds cps_5g8_n67_ln.json]]]
source [file join $root lib floorplan.tcl]
set lp [json::json2dict [slurp [file join $root build gds cps_5g8_n67_lp.json]]]

set cp_um [expr {[dict get $size cp_plates side]*1e6}]
set cp_len [format %gu $cp_um]
set rw_um [expr {[dict get $size rppd w]*1e6}]

# TopVia2 arrays of the built block: {x0 y0 x1 y1 rows columns cuts}, um
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set via_arrays {}
foreach line [split [exec $python [file join $root tests cases via_stacks.py] [file join $root build gds cps_5g8_n67.gds]] \n] {
    if {![regexp {^array +(\S+) +(\S+) +(\S+) +(\S+) rows (\d+) columns (\d+) cuts (\d+)$} $line -> x0 y0 x1 y1 rows columns cuts]} {
        error "via_stacks.py printed: $line"
    }
    lappend via_arrays [list $x0 $y0 $x1 $y1 $rows $columns $cuts]
}

# the array whose box holds a point, um
proc array_at {x y} {
    foreach array $::via_arrays {
        lassign $array x0 y0 x1 y1
        if {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} {
            return $array
        }
    }
    error "no TopVia2 array at $x $y"
}

set plan [floorplan::place $lp $ln $cp_um [expr {[dict get $size cn_plates side]*1e6}] \
    [list 1 $rw_um [expr {[dict get $size rppd l]*1e6}] parallel]]
set place [json::json2dict [slurp [file join $root build gds cps_5g8_n67.place.json]]]

test extract-6.1 {TopVia2 array onto the pi capacitor against the hand value, with the cuts drawn} -body {
    # via box: plate inset 1 um; TopVia2 0.9 um cuts at 1.06 um in a 0.5 um border
    set n [cuts [expr {$cp_um - 2.0}] 0.5 0.9 1.06]
    set array [expr {[dict get $kit tv2]/($n*$n)}]
    # TopMetal2 leg, 10 um wide, from the RF_IN label 1 um below the lead end
    # to the plate centre 2 um below the ring
    set leg [expr {([dict get $lp la_end y] - 1.0 + [dict get $lp ring_outer_apothem] + 2.0 + $cp_um/2.0)/10.0*[dict get $kit tm2_sheet]}]
    set hand [expr {$array + $leg}]
    set value [written_resistance RF_IN [device_node cap_cmim $cp_len RF_IN GND]]
    set box [lindex [lsearch -inline -index 1 [lmap shape [dict get $plan shapes] {
        lassign $shape layer net box
        if {$layer ne "via6" || $net ne "RF_IN"} continue
        list $box [expr {[lindex $box 3] > -[dict get $lp ring_outer_apothem] - $cp_um - 3.0}]
    }] 1] 0]
    lassign $box x0 y0 x1 y1
    set drawn [array_at [expr {($x0 + $x1)/2.0}] [expr {($y0 + $y1)/2.0}]]
    list [expr {$n >= 3}] [expr {[lindex $drawn 6] == $n*$n}] [expr {$value > 0.75*$hand && $value < 1.33*$hand}]
} -result {1 1 1}

# Via stack of the floorplan: TopVia2 0.9 um at 1.06 um (0.5 um border),
# TopVia1 0.42 um at 0.42 um (0.1 um border), Via1 to Via4 0.19 um at
# 0.22 um. The rppd heads' contacts are the kit model's, so no hand sum
# holds them.
set box $floorplan::stack
set lower [expr {4*[dict get $kit via]/[cuts $box 0.005 0.19 0.22]**2}]
set upper [expr {[dict get $kit tv2]/[cuts $box 0.5 0.9 1.06]**2 + [dict get $kit tv1]/[cuts $box 0.1 0.42 0.42]**2}]
set head [expr {[dict get $kit cont_poly]/[cuts [expr {$rw_um - 0.14}] 0 0.16 0.18]}]

test extract-6.2 {one NGD branch's wiring on both sides of its rppd against the hand value, the heads left out} -body {
    # rppd to LA: Metal1 strip as wide as the stack, its clearance from the
    # head's edge to the stack, the whole stack, and the TopMetal2 feed from
    # the stack's centre to the IND boundary
    lassign [lindex [dict get $place currents xln1] 2] x0 y0 x1 y1 width
    set strip [expr {$floorplan::clear/$box*[dict get $kit m1_sheet]}]
    set feed [expr {hypot($x1 - $x0, $y1 - $y0)/$width*[dict get $kit tm2_sheet]}]
    set hand_r [expr {$strip + $lower + $upper + $feed}]
    set la [dict get [lindex [lmap s [spirals_of $text] {if {[dict get $s name] ne "xln1"} continue; set s}] 0] la]
    set value_r [written_resistance $la [device_node rppd 2u ngd1_r ngd1_c]]

    # capacitor to rppd: the same strip, Via1 to Via4, and the Metal5 pad
    # from the stack's centre to the plate's edge
    set pad [expr {($floorplan::clear + $box/2.0)/$box*[dict get $kit m2_sheet]}]
    set hand_c [expr {$strip + $lower + $pad}]
    set value_c [written_resistance [device_node rppd 2u ngd1_c ngd1_r] [device_node cap_cmim [format %gu [expr {[dict get $size cn_plates side]*1e6}]] ngd1_c RF_IN]]
    puts [format "rppd to LA %.3f ohm, hand %.3f; capacitor to rppd %.3f ohm, hand %.3f; one head %.3f ohm" \
        $value_r $hand_r $value_c $hand_c $head]
    list [cuts $box 0.5 0.9 1.06] [expr {abs($value_r/$hand_r - 1.0) < 0.15}] [expr {abs($value_c/$hand_c - 1.0) < 0.15}] \
        [expr {$value_r + $value_c < $hand_r + $hand_c + $head}]
} -result {3 1 1 1}

test extract-6.4 {each NGD spiral's LB against the hand sum of its tie and return to its side's GND pin} -body {
    set result {}
    foreach name {xln1 xln2} pin {GND_pin2 GND_pin4} {
        lassign [lindex [dict get $place currents $name] 3] x0 y0 x1 y1
        set tie [array_at [expr {($x0 + $x1)/2.0}] [expr {($y0 + $y1)/2.0}]]
        lassign [lindex [dict get $place currents $name] 4] x0 y0 x1 y1 bar
        lassign [lindex [dict get $place currents $name] 5] u0 v0 u1 v1 spine
        set hand [expr {[dict get $kit tv2]/[lindex $tie 6] + hypot($x1 - $x0, $y1 - $y0)/$bar*[dict get $kit tm1_sheet]
            + hypot($u1 - $u0, $v1 - $v0)/$spine*[dict get $kit tm1_sheet]}]
        set lb [dict get [lindex [lmap s [spirals_of $text] {if {[dict get $s name] ne $name} continue; set s}] 0] lb]
        set value [written_resistance $lb $pin rpin*]
        puts [format "%s LB to %s %.3f ohm, hand %.3f ohm, tie %d x %d" $name $pin $value $hand {*}[lrange $tie 4 5]]
        lappend result [expr {min([lindex $tie 4], [lindex $tie 5]) >= 3}] [expr {abs($value/$hand - 1.0) < 0.15}]
    }
    set result
} -result {1 1 1 1}

test extract-6.3 {ground strap from one GND pin to the other against the hand value} -body {
    # TopMetal1 only: down the left spine from its pin to the bar, across the
    # bar between the spines' inner edges, up the right spine to its pin
    set pins [lmap label [dict get $plan labels] {
        if {[lindex $label 0] ne "GND"} continue
        lrange $label 2 3
    }]
    set spine ""
    set bar ""
    foreach shape [dict get $plan shapes] {
        lassign $shape layer net box
        lassign $box x0 y0 x1 y1
        if {$layer ne "m6" || $net ne "GND"} continue
        if {$x1 < 0 && $y1 - $y0 > 30.0} { set spine $box }
        if {$x0 < 0 && $x1 > 0} { set bar $box }
    }
    lassign $spine sx0 sy0 sx1 sy1
    lassign $bar bx0 by0 bx1 by1
    lassign [lindex $pins 0] px py
    set down [expr {($py - ($by0 + $by1)/2.0)/($sx1 - $sx0)}]
    set across [expr {($bx1 - $bx0)/($by1 - $by0)}]
    set hand [expr {(2*$down + $across)*[dict get $kit tm1_sheet]}]
    set value [written_resistance GND_pin2 GND_pin4 rpin*]
    list [llength $pins] [expr {$value > 0.75*$hand && $value < 1.33*$hand}] [format %.3f $hand] [format %.3f $value]
} -match glob -result {2 1 * *}

# ---------------------------------------------------------------- procedures

test extract-7.1 {a garbled line of extresist's patch file fails} -body {
    parse_resext [file join $root tests cases extract_resext_garbled.resext]
} -returnCodes error -result {extract: resistance extraction line not understood: resistor RF_IN RF_IN.t0 0.0774915}

test extract-7.2 {a resistor value that is no number fails} -body {
    parse_resext [file join $root tests cases extract_resext_badvalue.resext]
} -returnCodes error -result {extract: resistance extraction resistor not understood: resist "RF_IN" "RF_IN.t1" 0.0687.5}

test extract-7.3 {a patch file without its scale line fails} -body {
    parse_resext [file join $root tests cases extract_resext_noscale.resext]
} -returnCodes error -match glob -result {extract: *holds 0 scale lines, expected one}

test extract-7.4 {a missing patch file fails} -body {
    parse_resext [file join $work none.res.ext]
} -returnCodes error -match glob -result {extract: cannot read *none.res.ext}

test extract-7.5 {a resistor in a C-only netlist fails} -body {
    parse_raw [file join $root tests cases extract_raw_resistor.spice]
} -returnCodes error -result {extract: resistor in a C-only netlist: R1 RF_IN RF_OUT 1}

test extract-7.6 {a resistor line without its value fails} -body {
    parse_raw [file join $root tests cases extract_split_badresistor.spice] 1
} -returnCodes error -result {extract: resistor line not understood: R1 xlp/cps_5g8_n67_lp_lead_0/cut_LA RF_IN}

# two drive nodes of one name, a resistor end between them
proc drive_case {x {a N.a} {b N.b}} {
    set resext [dict create nodes [dict create N {{1.0 0 0} {1.0 1000 0}} N.n0 [list [list 1.0 $x 0]]] \
        resistors {{N N.n0 1.0}}]
    name_network $resext [list $a {N 0 0} $b {N 1000 0}] 10 {} 0
}

# one drive node and a probe beside a node of the net
proc probe_case {x reach} {
    set resext [dict create nodes [dict create N {{1.0 0 0}} N.n0 {{1.0 1000 0}} N.n1 {{1.0 2000 0}}] \
        resistors {{N N.n0 1.0} {N.n0 N.n1 2.0}}]
    name_network $resext [list N.a {N 0 0} N.p [list N $x 0]] 10 {N.p 1} $reach
}

test extract-7.7 {a resistor end nearer one drive node goes to that node} -body {
    dict get [drive_case 100] edges
} -result {{N.a N.n0 1.0}}

test extract-7.8 {a resistor end as near to two drive nodes fails} -body {
    drive_case 400
} -returnCodes error -result {extract: resistor end N next to N.n0 lies as near to two of its drive nodes}

test extract-7.9 {a drive node that matches no port label fails} -body {
    set resext [dict create nodes [dict create N {{1.0 0 0} {1.0 5000 0}}] resistors {{N N 1.0}}]
    name_network $resext {N.a {N 0 0} N.b {N 1000 0}} 10 {} 0
} -returnCodes error -result {extract: drive node N at (5000, 0) matches no port label placed on it}

test extract-7.17 {a resistor end between two pins of one port goes to the nearer, however near the other} -body {
    dict get [drive_case 480 N.pin1 N.pin2] edges
} -result {{N.pin1 N.n0 1.0}}

test extract-7.18 {a probe takes over the nearest node of its net} -body {
    dict get [probe_case 1900 150] edges
} -result {{N.a N.n0 1.0} {N.n0 N.p 2.0}}

test extract-7.19 {a probe just past its reach fails} -body {
    probe_case 1849 150
} -returnCodes error -match glob -result {extract: probe N.p of net N lies * from no node of the resistance extraction}

# ---------------------------------------------------------------- named points and rppd heads

test extract-7.20 {a fixed point after its net's first becomes a named point, a pin stays a drive, the rest probes} -body {
    set labels {{N m1 0 0 1 1} {N m1 10 0 11 1} {N m1 20 0 21 1} {P m1 30 0 31 1} {P m1 40 0 41 1}}
    set drives {N.a {N 0 0} N.b {N 10 0} N.c {N 20 0} P.pin1 {P 30 0} P.pin2 {P 40 0}}
    set result [probe_points $labels $drives {N.b 1 P.pin1 1 P.pin2 1} {P.pin1 P P.pin2 P}]
    list [dict get $result named] [dict keys [dict get $result probes]] [llength [dict get $result port_labels]] \
        [dict get $result name_labels]
} -result {{N.b point_N_b} N.c 3 {{point_N_b m1 10 0 11 1}}}

test extract-7.21 {a named point's node and its subnodes belong to the point's net} -body {
    set resext [dict create nodes [dict create N {{1.0 0 0}} point_N_b {{1.0 1000 0}} point_N_b.n0 {{1.0 500 0}}] \
        resistors {{N point_N_b.n0 1.0} {point_N_b.n0 point_N_b 2.0}}]
    set network [name_network $resext {N.a {N 0 0} N.b {N 1000 0}} 10 {} 0 {N.b point_N_b}]
    list [dict get $network edges] [lindex [dict get $network nodes point_N_b.n0] 0] [lindex [dict get $network nodes N.b] 0]
} -result {{{N.a point_N_b.n0 1.0} {point_N_b.n0 N.b 2.0}} N N}

# a strip end drive N.head1 beside an rppd head rhead_1 with a resistor inside it
proc head_case {resistors} {
    dict create nodes [dict create N.head1 {N 0 0 1.0} N.n0 {N 100 0 1.0} rhead_1 {rhead_1 -10 0 1.0} \
        rhead_1.t0 {rhead_1 -40 0 1.0}] edges $resistors alias {}
}

test extract-7.22 {an rppd head's nodes stand for its strip end and its own resistors go} -body {
    set merged [merge_heads [head_case {{N.head1 N.n0 0.3} {rhead_1 rhead_1.t0 0.83}}] {1 N.head1}]
    list [dict get $merged edges] [lsort [dict keys [dict get $merged nodes]]] [dict get $merged alias rhead_1.t0]
} -result {{{N.head1 N.n0 0.3}} {N.head1 N.n0} N.head1}

test extract-7.23 {a resistor from outside into an rppd head fails} -body {
    merge_heads [head_case {{N.n9 rhead_1.t0 0.5}}] {1 N.head1}
} -returnCodes error -result {extract: resistor N.n9 - rhead_1.t0 reaches the rppd head rhead_1.t0 from outside it}

test extract-7.24 {a flattened view without one of its rppd head markers fails} -body {
    set flat [dict create scale {1 1} labels {{head_1 m1 0 0 2 2} {rhead_1 poly 4 0 6 2} {head_2 m1 10 0 12 2}}]
    set units [dict create per_um 200 lambda {1 1}]
    list [catch {flat_labels $flat {spirals {}} $units 2} one] $one \
        [catch {flat_labels $flat {spirals {}} $units 1} two] $two
} -result {1 {extract: resistance view holds no head marker of rppd head 2} 1 {extract: resistance view holds markers of 2 rppd heads, not 1}}

# split view with one rppd X1 between nets a and b
proc split_of {a b} {
    dict create ports {RF_IN GND} devices [list [list X1 $a $b sub rppd l=2u w=6u]] caps {} resistors {}
}
set pair {{c 0 0 6 1} {r 3 0 6 -1}}

test extract-7.25 {rppd heads keep their nets, and one renamed by a short takes its rppd's other terminal, in both orders} -body {
    lmap terminals {{c r} {c c} {r r} {GND r} {r GND}} {
        set split [split_of {*}$terminals]
        head_nets $pair $split [split_net_names $split]
    }
} -result {{c r} {c c} {r r} {GND r} {GND r}}

test extract-7.26 {an rppd head matching no rppd of the split view, or an odd count of heads, fails} -body {
    set wrong [split_of x y]
    set right [split_of c r]
    list [catch {head_nets $pair $wrong [split_net_names $wrong]} one] $one \
        [catch {head_nets [lrange $pair 0 0] $right [split_net_names $right]} two] $two
} -result {1 {extract: rppd head on c matches no rppd of the split view} 1 {extract: rppd heads come in pairs, got 1}}

test extract-7.10 {reduction keeps series and parallel resistance and hands weight on by conductance} -body {
    # a -1- m -2- b, and a -4- b beside it; m weighs 3
    set network [dict create nodes [dict create a {n 0 0 0.0} m {n 0 0 3.0} b {n 0 0 0.0}] \
        edges {{a m 1.0} {m b 2.0} {a b 4.0}}]
    set reduced [reduce_network $network {a b}]
    set pairs [dict get $reduced pairs]
    list [format %.6f [effective_resistance $pairs a b]] \
        [format %.3f [dict get $reduced weights a]] [format %.3f [dict get $reduced weights b]]
} -result {1.714286 2.000 1.000}

test extract-7.11 {resistance between unjoined nodes fails} -body {
    effective_resistance {{a b 1.0} {c d 1.0}} a c
} -returnCodes error -result {nodes a and c are not joined}

# a net of 100 fF, 40 fF of it grounded, against written values
proc totals_case {total grounded} {
    check_totals [dict create N [list [expr {$total*1e-15}] [expr {$grounded*1e-15}]]] \
        [dict create N {100e-15 40e-15}] {N}
}

test extract-7.12 {a net's capacitance 1.9 % above the C-only total passes} -body {
    llength [totals_case 101.9 40.0]
} -result 1

test extract-7.13 {a net's capacitance 2.1 % above the C-only total fails} -body {
    totals_case 102.1 40.0
} -returnCodes error -result {extract: net N: total capacitance 102.100 fF against 100.000 fF in the C-only extraction (2.10 %, limit 2 %)}

test extract-7.14 {a net's capacitance 2.1 % below the C-only total fails} -body {
    totals_case 97.9 40.0
} -returnCodes error -match glob -result {extract: net N: total capacitance 97.900 fF against 100.000 fF*}

test extract-7.15 {grounded capacitance 2.5 % above the C-only figure fails at an unchanged total} -body {
    totals_case 100.0 41.0
} -returnCodes error -match glob -result {extract: net N: grounded capacitance 41.000 fF against 40.000 fF*}

test extract-7.16 {a net missing from the netlist fails} -body {
    check_totals {} [dict create N {100e-15 40e-15}] {}
} -returnCodes error -result {extract: net N holds 100.000 fF in the C-only extraction but none in the netlist}

# ---------------------------------------------------------------- runs on changed Magic output

# The Magic outputs of the block's last run, copied so that one can be changed.
proc case_copy {name} {
    set dir [file join $::work cases $name]
    file delete -force $dir
    foreach {sub files} {
        reference {cps_5g8_n67_ext.spice}
        split     {cps_5g8_n67_ext.spice}
        resist    {units.txt cps_5g8_n67_res.mag magic.log cps_5g8_n67_res.spice cps_5g8_n67_res.res.ext}
    } {
        file mkdir [file join $dir $sub]
        foreach file $files {
            file copy [file join $::pexwork $sub $file] [file join $dir $sub $file]
        }
    }
    return $dir
}

# status and last line of a run on a copy; the netlist must exist exactly
# when the run passes
proc run_from {dir args} {
    set out [file join $dir out.spice]
    set status [catch {exec tclsh $::script --from $dir --out $out {*}$args} message]
    list $status [lindex [split $message \n] end] [expr {[file exists $out] != $status}]
}

# keeps the lines of a file for which the filter holds, with replacements
proc filter_file {path filter} {
    set lines [split [slurp $path] \n]
    write_text $path [join [lmap line $lines {apply [list {line} $filter] $line}] \n]
}

test extract-8.1 {the unchanged copy passes} -body {
    lrange [run_from [case_copy same]] 0 0
} -result 0

# the placement facts with one key renamed, so that it is missing
proc place_without {name key} {
    set text [slurp [file join $::root build gds cps_5g8_n67.place.json]]
    if {[string first "\"$key\"" $text] < 0} {
        error "the placement facts hold no $key to take out"
    }
    set path [file join $::work $name.place.json]
    write_text $path [string map [list "\"$key\"" "\"${key}_taken_out\""] $text]
    return $path
}

proc run_place {dir place} {
    set out [file join $dir out.spice]
    set status [catch {exec tclsh $::script --from $dir --place $place --out $out} message]
    list $status [lindex [split $message \n] end] [file exists $out]
}

test extract-8.currents {placement facts without the feed and return currents fail} -body {
    run_place [case_copy currents] [place_without currents currents]
} -match glob -result {1 {*holds no feed and return currents} 0}

test extract-8.2 {a C-only netlist in place of the resistance extraction fails} -body {
    set dir [case_copy c_only]
    filter_file [file join $dir resist cps_5g8_n67_res.res.ext] {if {[string match resist* $line]} {return -code continue}; set line}
    filter_file [file join $dir resist cps_5g8_n67_res.spice] {if {[string match R* $line]} {return -code continue}; set line}
    run_from $dir
} -result {1 {extract: the resistance extraction holds no resistor} 1}

test extract-8.3 {a net whose resistors are gone fails} -body {
    set dir [case_copy no_ngd1_r]
    filter_file [file join $dir resist cps_5g8_n67_res.res.ext] {if {[regexp {^resist .*ngd1_r} $line]} {return -code continue}; set line}
    run_from $dir
} -match glob -result {1 {extract: no resistor joins * on net ngd1_r} 1}

test extract-8.4 {a garbled line of the resistance extraction fails} -body {
    set dir [case_copy garbled]
    set path [file join $dir resist cps_5g8_n67_res.res.ext]
    write_text $path "[slurp $path]resist \"RF_IN\" \"RF_IN.t0\"\n"
    run_from $dir
} -result {1 {extract: resistance extraction line not understood: resist "RF_IN" "RF_IN.t0"} 1}

test extract-8.5 {a missing patch file fails} -body {
    set dir [case_copy missing]
    file delete [file join $dir resist cps_5g8_n67_res.res.ext]
    run_from $dir
} -match glob -result {1 {extract: cannot read *cps_5g8_n67_res.res.ext} 1}

test extract-8.6 {extresist's error on a net in the log fails} -body {
    set dir [case_copy log_error]
    set path [file join $dir resist magic.log]
    write_text $path "[slurp $path]Error in extracting node ngd1_r\n"
    run_from $dir
} -match glob -result {1 {extract: extresist failed on net ngd1_r, see *magic.log} 1}

# RF_IN's pieces in the split view: its feed and the pi-cell spiral's LA half
proc scale_rf_in {dir factor} {
    filter_file [file join $dir split cps_5g8_n67_ext.spice] [string map [list @F@ $factor] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match C* $line] && ([lsearch -regexp [lrange $words 1 2] {^(RF_IN|xlp/.*/cut_LA)$}] >= 0)
                && [lsearch -regexp [lrange $words 1 2] {^(RF_OUT|xlp/.*/cut_LB)$}] < 0} {
            regexp {^([-0-9.eE]+)(\w*)$} [lindex $words 3] -> value suffix
            set line [join [list {*}[lrange $words 0 2] [expr {$value*@F@}]$suffix] " "]
        }
        set line
    }]
}

test extract-8.7 {RF_IN's capacitance 1.5 % above the C-only total passes} -body {
    set dir [case_copy cap_low]
    scale_rf_in $dir 1.015
    lrange [run_from $dir] 0 0
} -result 0

test extract-8.8 {RF_IN's capacitance 2.5 % above the C-only total fails} -body {
    set dir [case_copy cap_high]
    scale_rf_in $dir 1.025
    run_from $dir
} -match glob -result {1 {extract: net RF_IN: total capacitance * fF against * fF in the C-only extraction (2.* %, limit 2 %)} 1}

test extract-8.9 {a garbled C-only netlist fails} -body {
    set dir [case_copy raw_garbled]
    file copy -force [file join $root tests cases extract_raw_garbled.spice] [file join $dir reference cps_5g8_n67_ext.spice]
    run_from $dir
} -match glob -result {1 {extract: extracted line not understood*} 1}

test extract-8.10 {a C-only capacitor value that is no number fails} -body {
    set dir [case_copy raw_badcap]
    file copy -force [file join $root tests cases extract_raw_badcap.spice] [file join $dir reference cps_5g8_n67_ext.spice]
    run_from $dir
} -match glob -result {1 {extract: capacitor value not understood*} 1}

test extract-8.11 {a C-only netlist without its GND port fails} -body {
    set dir [case_copy raw_noport]
    file copy -force [file join $root tests cases extract_raw_noport.spice] [file join $dir reference cps_5g8_n67_ext.spice]
    run_from $dir
} -match glob -result {1 {extract: port GND missing*} 1}

# The spiral check's JSON with the pi-cell spiral's path changed: kept,
# taken out, one coordinate a word, or one segment left out.
set spirals_script {
import json, sys
source, target, change, x, y = sys.argv[1:6]
with open(source) as channel:
    data = json.load(channel)
for spiral in data["spirals"]:
    cx, cy = spiral["centre"]
    if abs(cx - float(x)) < 1.0 and abs(cy - float(y)) < 1.0:
        if change == "no_path":
            del spiral["path"]
        elif change == "word":
            spiral["path"][3][2] = "ten"
        elif change == "gap":
            del spiral["path"][5]
with open(target, "w") as channel:
    json.dump(data, channel, indent=2)
}
proc spirals_case {dir change} {
    set path [file join $dir spirals.json]
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
    exec $python -c $::spirals_script [file join $::root build checks spiral.json] $path $change \
        {*}[dict get $::placed_at xlp]
    return $path
}

test extract-8.12 {the unchanged spiral JSON written again passes} -body {
    set dir [case_copy spirals_same]
    lrange [run_from $dir --spirals [spirals_case $dir same]] 0 0
} -result 0

test extract-8.13 {a spiral without its read-back path fails} -body {
    set dir [case_copy spirals_no_path]
    run_from $dir --spirals [spirals_case $dir no_path]
} -match glob -result {1 {extract: spiral xlp: *spirals.json holds no centreline path for it} 1}

test extract-8.14 {a read-back segment with a word for a coordinate fails} -body {
    set dir [case_copy spirals_word]
    run_from $dir --spirals [spirals_case $dir word]
} -result {1 {extract: spiral xlp: no path value: spiral: read-back segment 3 x1 must be a number in um, got "ten"} 1}

test extract-8.15 {a read-back path with a segment left out fails} -body {
    set dir [case_copy spirals_gap]
    run_from $dir --spirals [spirals_case $dir gap]
} -match glob -result {1 {extract: spiral xlp: no path value: spiral: read-back segment 5 starts * um from the end of segment 4} 1}

# ---------------------------------------------------------------- two GND pins

# The extraction view with a second GND label on the pi-cell ring's west side.
test extract-9.1 {the GND port reaches each of the two GND pins through its own 1 mohm tie} -body {
    set resistors [dict get $written resistors]
    set ties [lmap r $resistors {if {![string match rpin* [lindex $r 0]]} continue; lrange $r 1 3}]
    set far [lmap r $resistors {if {[string match rpin* [lindex $r 0]]} continue; lrange $r 1 2}]
    set ends [lmap tie $ties {lindex $tie 1}]
    list [llength $ties] [lsort -unique [lmap tie $ties {lindex $tie 0}]] [lsort -unique [lmap tie $ties {lindex $tie 2}]] \
        [llength [lsort -unique $ends]] [expr {[lsearch -exact [concat {*}$far] GND] < 0}] \
        [expr {[written_resistance {*}$ends rpin*] > 0.1}]
} -result {2 GND 0.001 2 1 1}

# ---------------------------------------------------------------- planted case

# The patch is applied to a copy of the sources, which builds its own
# layout and extraction beside the project's.
test extract-10.1 {one TopVia1 in place of the tower's array raises the pin-to-capacitor return by the hand value} -body {
    set copy [file join $work single_via]
    file delete -force $copy
    file mkdir $copy
    foreach item {Makefile bin lib layout scripts checks signoff cells} {
        file copy [file join $root $item] $copy
    }
    file mkdir [file join $copy build]
    foreach item {size gds} {
        file copy [file join $root build $item] [file join $copy build]
    }
    exec patch -p1 -s -d $copy -i [file join $root tests cases tower_single_via.patch]
    exec timeout --kill-after=10 600 make -C $copy -s pex 2>@1
    set patched_text [slurp [file join $copy build pex cps_5g8_n67.spice]]
    set before [written_resistance GND_pin2 [device_node cap_cmim $cp_len GND RF_IN] rpin*]
    set saved $::written
    set ::written [elements_of $patched_text]
    set after [written_resistance GND_pin2 [device_node cap_cmim $cp_len GND RF_IN $patched_text] rpin*]
    set ::written $saved
    # 7 x 7 TopVia1 in the 5.9 um tower (0.42 um at 0.42 um, 0.1 um border) become one
    set n [cuts $floorplan::stack 0.1 0.42 0.42]
    set hand [expr {[dict get $kit tv1]*(1.0 - 1.0/($n*$n))}]
    set rise [expr {$after - $before}]
    list $n [expr {$rise > 0.75*$hand && $rise < 1.33*$hand}]
} -result {7 1}

# ---------------------------------------------------------------- spiral alone

# each half of a spiral alone against the model's Cox/2
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
foreach key {lp ln} {
    set gds [file join $root build gds cps_5g8_n67_$key.gds]
    set halves($key) [output_of tclsh $script --spiral $gds]
    set facts [json::json2dict [slurp [file rootname $gds].json]]
    set model [spiral::model [expr {[dict get $facts w]*1e-6}] [expr {[dict get $facts s]*1e-6}] \
        [expr {[dict get $facts d]*1e-6}] [dict get $facts turns] 1]
    set cox_half($key) [expr {[dict get $model Cox]/2.0*1e15}]
    foreach side {la lb} {
        test extract-2.$key.$side "half $side of $key within a factor of 1.5 of Cox/2 ($cox_half($key) fF)" -body {
            set value [figure $halves($key) ${side}_c_ff]
            expr {$value > $cox_half($key)/1.5 && $value < $cox_half($key)*1.5}
        } -result 1
    }
    test extract-2.$key.between "half-to-half capacitance of $key is found and positive" -body {
        expr {[figure $halves($key) between_c_ff] > 0.0}
    } -result 1

    # hand value: facing length of the two halves times the sidewall coefficient
    set hand_output($key) [output_of $python [file join $root studies spiral_facing.py] --w [dict get $facts w] \
        --s [dict get $facts s] --d [dict get $facts d] --turns [dict get $facts turns]]
    test extract-2.$key.hand "half-to-half capacitance of $key within a factor of 2 of the hand value" -body {
        set value [figure $halves($key) between_c_ff]
        set expected [figure $hand_output($key) between_hand_ff]
        puts [format "%s: Magic %.2f fF between the halves, hand %.2f fF" $key $value $expected]
        expr {$value > $expected/2.0 && $value < $expected*2.0}
    } -result 1
}

test extract-2.core "the pi-cell spiral's core half-to-half capacitance in the block within a factor of 1.5 of the spiral alone" -body {
    set alone [figure $halves(lp) between_c_ff]
    set core [expr {[half_to_half xlp]*1e15}]
    expr {$core > $alone/1.5 && $core < $alone*1.5}
} -result 1

# ---------------------------------------------------------------- figure reader

test extract-4.1 {a figure is read from its own line} -body {
    set output "la_c_ff = 76.243\nlb_c_ff = 74.108\nbetween_c_ff = 5.784"
    list [figure $output la_c_ff] [figure $output lb_c_ff] [figure $output between_c_ff]
} -result {76.243 74.108 5.784}

test extract-4.2 {output with only la_c_ff fails the reading of lb_c_ff} -body {
    figure "la_c_ff = 76.243" lb_c_ff
} -returnCodes error -result {no lb_c_ff line in the output}

test extract-4.3 {a figure given twice fails} -body {
    figure "la_c_ff = 76.243\nla_c_ff = 1.0" la_c_ff
} -returnCodes error -result {la_c_ff is given 2 times in the output}

test extract-4.4 {a garbled figure fails} -body {
    figure "between_c_ff = 5.7.84" between_c_ff
} -returnCodes error -result {between_c_ff = 5.7.84 is not a number}

test extract-4.5 {a name inside a longer one is not read} -body {
    figure "xla_c_ff = 1.0\nla_c_ffx = 2.0" la_c_ff
} -returnCodes error -result {no la_c_ff line in the output}

test extract-4.6 {a failed run gives no figure} -body {
    figure [output_of tclsh $script --spiral [file join $work none.gds]] la_c_ff
} -returnCodes error -result {no la_c_ff line in the output}

# ---------------------------------------------------------------- magic time-out

# A copy of the extraction with a 2 s time-out runs a Magic that only sleeps.
test extract-5.1 {a hung Magic fails the extraction with the run's name} -body {
    set copy [file join $work hang]
    file delete -force $copy
    file mkdir [file join $copy scripts] [file join $copy bin]
    file copy $script [file join $copy scripts]
    file copy [file join $root lib] $copy
    set runs [file join $copy lib extract magic.tcl]
    set source [slurp $runs]
    set shortened [string map {"set limit 240\n" "set limit 2\n"} $source]
    if {$shortened eq $source} {
        error "no time-out of 240 s in lib/extract/magic.tcl"
    }
    write_text $runs $shortened
    write_text [file join $copy bin magic] "#!/bin/sh\nexec sleep 60\n"
    file attributes [file join $copy bin magic] -permissions 0755
    set gds [file join $root build gds cps_5g8_n67_lp.gds]
    set status [catch {exec env PATH=[file join $copy bin]:$::env(PATH) \
        tclsh [file join $copy scripts extract.tcl] --spiral $gds} message]
    list $status [string match "extract: magic ran past its 2 s time-out in the spiral run, see *magic.log" $message]
} -result {1 1}

# ---------------------------------------------------------------- options

test extract-3.missing "a missing placement file fails" -body {
    set status [catch {exec tclsh $script --place [file join $work none.json] --out [file join $work x.spice]} message]
    list $status [string match {*cannot read*none.json*} $message]
} -result {1 1}

test extract-3.odd "an option without its value fails" -body {
    catch {exec tclsh $script --out} message
    string match {*options come in pairs*} $message
} -result 1

cleanupTests
