# ============================================================================
# parasitics.test    parasitics file, comparison and prediction
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib parasitics.tcl]
source [file join $root lib spiral.tcl]
source [file join $root lib floorplan.tcl]
set script [file join $root scripts parasitics.tcl]
set cases [file join $root tests cases]
set work [file join $root build tests parasitics]
file delete -force $work
file mkdir $work

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set schematic_text [slurp [file join $cases parasitics_schematic.spice]]
set extracted_text [slurp [file join $cases parasitics_extracted.spice]]
set devices [parasitics::devices $schematic_text]
set nets [parasitics::nets $devices]
set case [parasitics::from_extracted $extracted_text $devices]
set written [parasitics::format $case "tests/parasitics.test"]

# a copy of a data set with one element's value changed
proc with_value {data key a b value} {
    set found 0
    set elements [lmap element [dict get $data $key] {
        if {[lrange $element 0 1] eq [list $a $b]} {
            set element [list $a $b $value]
            incr found
        }
        set element
    }]
    if {$found != 1} {
        error "no single element $a $b in $key"
    }
    dict set data $key $elements
    return $data
}

# the written case with lines replaced, as a file of its own folder
proc variant {name map} {
    set path [file join $::work $name cps_case.parasitics]
    set text [string map $map $::written]
    if {$text eq $::written} {
        error "variant $name changes nothing"
    }
    write_text $path $text
    return $path
}

# ---------------------------------------------------------------- schematic

test parasitics-1.1 {the schematic's devices with their kinds and nets} -body {
    list [dict get $devices xc2] [dict get $devices xr] [dict get $devices xt] [llength [dict keys $devices]] $nets
} -result {{kind cap_cmim nets {plus RF_OUT minus ngd}} {kind rppd nets {a ngd b ngd_r}} {kind inductor2 nets {la ngd_r lb GND}} 5 {GND RF_IN RF_OUT ngd ngd_r}}

test parasitics-1.2 {a schematic device of unknown kind fails} -body {
    parasitics::devices [string map {"cap_cmim w=10u" "cap_foo w=10u"} $schematic_text]
} -returnCodes error -result {parasitics: schematic line 4: device kind cap_foo of xc1 unknown}

test parasitics-1.3 {a schematic device short of a terminal fails} -body {
    parasitics::devices [string map {"xc1 RF_IN GND cap_cmim" "xc1 RF_IN cap_cmim"} $schematic_text]
} -returnCodes error -result {parasitics: schematic line 4: xc1 has 1 terminals, cap_cmim takes 2}

test parasitics-1.4 {a schematic line that is no device fails} -body {
    parasitics::devices [string map {".ends cps_case" "r1 RF_IN GND 1k\n.ends cps_case"} $schematic_text]
} -returnCodes error -result {parasitics: schematic line 8 not understood: r1 RF_IN GND 1k}

test parasitics-1.5 {a node takes the longest net it starts with, the nets in either order} -body {
    list [lmap node {ngd_r_head2 ngd_head1 ngd ngd_r GND_t0} {parasitics::net_of $node {GND ngd ngd_r}}] \
        [lmap node {ngd_r_head2 ngd_head1 ngd ngd_r GND_t0} {parasitics::net_of $node {ngd_r ngd GND}}]
} -result {{ngd_r ngd ngd ngd_r GND} {ngd_r ngd ngd ngd_r GND}}

test parasitics-1.6 {a node of no net fails naming it} -body {
    parasitics::net_of RFX_1 {GND RF_IN}
} -returnCodes error -result {parasitics: extracted node RFX_1 belongs to no schematic net}

# ---------------------------------------------------------------- extraction

test parasitics-2.1 {nodes of the hand-made extraction, each on its net} -body {
    dict get $case nodes
} -result {GND GND GND_pin1 GND GND_t0 GND GND_xt_lb GND RF_IN RF_IN RF_IN_t0 RF_IN RF_OUT RF_OUT RF_OUT_t0 RF_OUT ngd ngd ngd_head1 ngd ngd_r_head2 ngd_r ngd_r_xt_la ngd_r}

test parasitics-2.2 {terminals: the swapped rppd ends match, spirals by name, the ports} -body {
    dict get $case terminals
} -result {port {RF_IN RF_IN RF_OUT RF_OUT} xc1 {minus GND_t0 plus RF_IN_t0} xc2 {minus ngd plus RF_OUT_t0} xl {la RF_IN lb RF_OUT} xr {a ngd_head1 b ngd_r_head2} xt {la ngd_r_xt_la lb GND_xt_lb}}

test parasitics-2.3 {resistors and capacitors as extracted, in farad} -body {
    list [dict get $case resistors] [dict get $case capacitors]
} -result {{{GND GND_pin1 0.001} {GND_pin1 GND_t0 0.5} {GND_pin1 GND_xt_lb 0.25} {RF_IN RF_IN_t0 0.1} {RF_OUT RF_OUT_t0 0.2} {ngd ngd_head1 0.3} {ngd_r_head2 ngd_r_xt_la 0.4}} {{GND_pin1 ngd 4.5e-15} {GND_t0 RF_IN 8e-14} {GND_xt_lb ngd_r_xt_la 9e-14} {RF_IN RF_OUT 8e-16}}}

test parasitics-2.4 {an rppd with its ends in the schematic's order matches as well} -body {
    set text [string map {"X2 ngd_r_head2 ngd_head1 GND" "X2 ngd_head1 ngd_r_head2 GND"} $extracted_text]
    dict get [parasitics::from_extracted $text $devices] terminals xr
} -result {a ngd_head1 b ngd_r_head2}

test parasitics-2.5 {a capacitor with its plates swapped matches no schematic device} -body {
    set text [string map {"X0 RF_IN_t0 GND_t0" "X0 GND_t0 RF_IN_t0"} $extracted_text]
    parasitics::from_extracted $text $devices
} -returnCodes error -result {parasitics: extracted device X0 (cap_cmim on GND and RF_IN) matches no schematic device}

test parasitics-2.6 {a schematic device without an extracted one fails naming it} -body {
    set text [string map {"X0 RF_IN_t0 GND_t0 cap_cmim l=10u w=10u\n" ""} $extracted_text]
    parasitics::from_extracted $text $devices
} -returnCodes error -result {parasitics: schematic device xc1 matches no extracted device}

test parasitics-2.7 {a schematic device matched twice fails naming both} -body {
    set text [string map {"r1 " "X9 RF_IN_t0 GND_t0 cap_cmim l=10u w=10u\nr1 "} $extracted_text]
    parasitics::from_extracted $text $devices
} -returnCodes error -result {parasitics: schematic device xc1 is matched twice, by X0 and X9}

test parasitics-2.8 {a spiral under a name the schematic does not have fails} -body {
    set text [string map {"xt ngd_r_xt_la" "xq ngd_r_xt_la"} $extracted_text]
    parasitics::from_extracted $text $devices
} -returnCodes error -result {parasitics: extracted device xq (inductor2 on ngd_r and GND) matches no schematic device}

test parasitics-2.9 {an extracted node of no schematic net fails naming it} -body {
    set text [string map {"c2 RF_IN RF_OUT" "c2 RF_IN stray"} $extracted_text]
    parasitics::from_extracted $text $devices
} -returnCodes error -result {parasitics: extracted node stray belongs to no schematic net}

test parasitics-2.10 {a resistor between two nets fails} -body {
    set text [string map {"r2 RF_OUT RF_OUT_t0" "r2 RF_IN RF_OUT_t0"} $extracted_text]
    parasitics::from_extracted $text $devices
} -returnCodes error -result {parasitics: extracted resistor r2 joins net RF_IN to net RF_OUT}

test parasitics-2.11 {a zero resistor fails} -body {
    set text [string map {"r1 RF_IN RF_IN_t0 0.1" "r1 RF_IN RF_IN_t0 0"} $extracted_text]
    parasitics::from_extracted $text $devices
} -returnCodes error -result {parasitics: extracted r1 has no positive value: 0}

test parasitics-2.12 {a negative capacitor fails} -body {
    set text [string map {"c2 RF_IN RF_OUT 0.8f" "c2 RF_IN RF_OUT -0.8f"} $extracted_text]
    parasitics::from_extracted $text $devices
} -returnCodes error -result {parasitics: extracted c2 has no positive value: -0.8f}

test parasitics-2.13 {a garbled value fails} -body {
    set text [string map {"c2 RF_IN RF_OUT 0.8f" "c2 RF_IN RF_OUT 0.8.1f"} $extracted_text]
    parasitics::from_extracted $text $devices
} -returnCodes error -result {parasitics: extracted c2 has no positive value: 0.8.1f}

test parasitics-2.14 {a resistor line short of a field fails} -body {
    set text [string map {"r1 RF_IN RF_IN_t0 0.1" "r1 RF_IN 0.1"} $extracted_text]
    parasitics::from_extracted $text $devices
} -returnCodes error -result {parasitics: extracted line 10 not understood: r1 RF_IN 0.1}

test parasitics-2.15 {an extracted device of unknown kind fails} -body {
    set text [string map {"X1 RF_OUT_t0 ngd cap_cmim" "X1 RF_OUT_t0 ngd cap_foo"} $extracted_text]
    parasitics::from_extracted $text $devices
} -returnCodes error -result {parasitics: extracted device X1 is of unknown kind cap_foo}

test parasitics-2.16 {an extraction without the RF_OUT port fails} -body {
    set text [string map {".subckt cps_case RF_IN RF_OUT GND" ".subckt cps_case RF_IN GND"} $extracted_text]
    parasitics::from_extracted $text $devices
} -returnCodes error -result {parasitics: port RF_OUT missing from the extracted subcircuit cps_case}

# ---------------------------------------------------------------- file

test parasitics-3.1 {the file opens with its generator, and every body line is sorted} -body {
    set lines [split [string trimright $written \n] \n]
    set body [lrange $lines 3 end]
    list [lindex $lines 0] [expr {$body eq [lsort $body]}] [llength $body] [lindex $body 0]
} -result {{# cps_case.parasitics    written by tests/parasitics.test; edit the layout, not this file} 1 50 {block cps_case}}

test parasitics-3.4 {each device's extracted sizes are kept, the rppd's too} -body {
    list [dict get $case sizes xr] [llength [regexp -all -inline -line {^size .*$} $written]]
} -result {{l 2e-06 w 6e-06} 14}

test parasitics-3.5 {a size the device does not have, or a size given twice, fails} -body {
    set path [file join $work sizes cps_case.parasitics]
    set result {}
    foreach extra {{size xr d 1e-6} {size xr w 1e-6}} {
        write_text $path "$written$extra\n"
        lappend result [catch {parasitics::read $path $nets $devices} message] [lindex [split $message :] end]
    }
    set result
} -result {1 { rppd xr has no size d} 1 { size w of xr is given twice}}

test parasitics-3.2 {the two nodes of a line are in sorted order, values in %.6g} -body {
    regexp -all -line {^[rc] \S+ \S+ \S+$} $written
    lmap line [regexp -all -inline -line {^[rc] .*$} $written] {
        lassign $line - a b value
        expr {[lsort [list $a $b]] eq [list $a $b] && $value eq [format %.6g $value]}
    }
} -result {1 1 1 1 1 1 1 1 1 1 1}

test parasitics-3.3 {a read of the written file gives the same set back} -body {
    set path [file join $work same cps_case.parasitics]
    write_text $path $written
    set back [parasitics::read $path $nets $devices]
    list [expr {$back eq $case}] [parasitics::compare $case $back]
} -result {1 {}}

# ---------------------------------------------------------------- reading

test parasitics-4.1 {a missing file fails} -body {
    parasitics::read [file join $work none cps_case.parasitics] $nets $devices
} -returnCodes error -match glob -result {parasitics: cannot read */none/cps_case.parasitics}

test parasitics-4.2 {a line short of a field fails naming file and line} -body {
    parasitics::read [variant short {"r RF_IN RF_IN_t0 0.1\n" "r RF_IN RF_IN_t0\n"}] $nets $devices
} -returnCodes error -match glob -result {parasitics: */short/cps_case.parasitics line 24: r takes 3 fields: r RF_IN RF_IN_t0}

test parasitics-4.3 {an unknown keyword fails} -body {
    parasitics::read [variant keyword {"r RF_IN RF_IN_t0 0.1\n" "resistor RF_IN RF_IN_t0 0.1\n"}] $nets $devices
} -returnCodes error -match glob -result {parasitics: */keyword/cps_case.parasitics line *: unknown keyword resistor}

test parasitics-4.4 {a value that is no number fails} -body {
    parasitics::read [variant number {"r RF_IN RF_IN_t0 0.1\n" "r RF_IN RF_IN_t0 0.1f\n"}] $nets $devices
} -returnCodes error -match glob -result {parasitics: */number/cps_case.parasitics line *: value 0.1f is no positive number}

test parasitics-4.5 {a zero value fails} -body {
    parasitics::read [variant zero {"c RF_IN RF_OUT 8e-16\n" "c RF_IN RF_OUT 0\n"}] $nets $devices
} -returnCodes error -match glob -result {parasitics: */zero/cps_case.parasitics line *: value 0 is no positive number}

test parasitics-4.6 {a node on a net the floorplan does not have fails} -body {
    parasitics::read [variant stray {"node ngd ngd\n" "node ngd ngd\nnode stray_1 stray\n"}] $nets $devices
} -returnCodes error -match glob -result {parasitics: */stray/cps_case.parasitics line *: node stray_1 lies on net stray, which the floorplan does not have}

test parasitics-4.7 {a floorplan net without a node fails} -body {
    parasitics::read [variant no_net {"node ngd ngd\n" "" "node ngd_head1 ngd\n" ""}] $nets $devices
} -returnCodes error -match glob -result {parasitics: */no_net/cps_case.parasitics holds no node of net ngd}

test parasitics-4.8 {a missing device terminal fails} -body {
    parasitics::read [variant no_terminal {"terminal xc1 minus GND_t0\n" ""}] $nets $devices
} -returnCodes error -match glob -result {parasitics: */no_terminal/cps_case.parasitics holds no terminal xc1 minus}

test parasitics-4.9 {a terminal of an unknown device fails} -body {
    parasitics::read [variant unknown {"terminal xc1 minus GND_t0\n" "terminal xc1 minus GND_t0\nterminal xq minus GND_t0\n"}] $nets $devices
} -returnCodes error -match glob -result {parasitics: */unknown/cps_case.parasitics line *: device xq unknown}

test parasitics-4.10 {a terminal on another net than the schematic's fails} -body {
    parasitics::read [variant wrong_net {"terminal xc1 minus GND_t0\n" "terminal xc1 minus RF_IN_t0\n"}] $nets $devices
} -returnCodes error -match glob -result {parasitics: */wrong_net/cps_case.parasitics line *: terminal xc1 minus on node RF_IN_t0 of net RF_IN, the schematic puts it on GND}

test parasitics-4.11 {a capacitor on an undeclared node fails} -body {
    parasitics::read [variant undeclared {"c RF_IN RF_OUT 8e-16\n" "c RF_IN RF_OUT_t9 8e-16\n"}] $nets $devices
} -returnCodes error -match glob -result {parasitics: */undeclared/cps_case.parasitics line *: node RF_OUT_t9 is not declared}

test parasitics-4.12 {a terminal on an undeclared node fails} -body {
    parasitics::read [variant undeclared_terminal {"terminal xc1 minus GND_t0\n" "terminal xc1 minus GND_t9\n"}] $nets $devices
} -returnCodes error -match glob -result {parasitics: */undeclared_terminal/cps_case.parasitics line *: terminal xc1 minus on node GND_t9, which is not declared}

test parasitics-4.13 {a resistor joining two nets fails} -body {
    parasitics::read [variant short_circuit {"r RF_OUT RF_OUT_t0 0.2\n" "r RF_IN_t0 RF_OUT_t0 0.2\n"}] $nets $devices
} -returnCodes error -match glob -result {parasitics: */short_circuit/cps_case.parasitics line *: resistor joins net RF_IN to net RF_OUT}

test parasitics-4.14 {a file without its block line fails} -body {
    parasitics::read [variant no_block {"block cps_case\n" ""}] $nets $devices
} -returnCodes error -match glob -result {parasitics: */no_block/cps_case.parasitics holds no block line}

test parasitics-4.15 {a file naming another block fails} -body {
    parasitics::read [variant other_block {"block cps_case\n" "block cps_other\n"}] $nets $devices
} -returnCodes error -match glob -result {parasitics: */other_block/cps_case.parasitics line 4: names block cps_other, the file is of cps_case}

test parasitics-4.16 {every failure is one line} -body {
    set lines {}
    foreach name {short keyword number zero stray no_net no_terminal unknown wrong_net undeclared short_circuit no_block other_block} {
        catch {parasitics::read [file join $work $name cps_case.parasitics] $nets $devices} message
        lappend lines [llength [split $message \n]]
    }
    lsort -unique $lines
} -result 1

# ---------------------------------------------------------------- effective resistance

test parasitics-5.1 {series pair: 1 + 2 ohm} -body {
    set r [parasitics::effective {{a m 1.0} {m b 2.0}} a b]
    puts [format "series: %.6f ohm, hand 3.000000 ohm" $r]
    expr {abs($r - 3.0) < 1e-12}
} -result 1 -output "series: 3.000000 ohm, hand 3.000000 ohm\n"

test parasitics-5.2 {parallel pair: 2 ohm beside 3 ohm is 1.2 ohm} -body {
    set r [parasitics::effective {{a b 2.0} {b a 3.0}} a b]
    puts [format "parallel: %.6f ohm, hand 1.200000 ohm" $r]
    expr {abs($r - 1.2) < 1e-12}
} -result 1 -output "parallel: 1.200000 ohm, hand 1.200000 ohm\n"

# a to c 1, a to d 2, c to b 2, d to b 1, bridge c to d 1: with a at V
# and b at 0, node equations give Vc = 4V/7, Vd = 3V/7, so the current is
# 3V/7 + 2V/7 and R = 7/5 ohm
test parasitics-5.3 {Wheatstone bridge against the hand value of 1.4 ohm, in both directions} -body {
    set bridge {{a c 1.0} {a d 2.0} {c b 2.0} {d b 1.0} {c d 1.0}}
    set forward [parasitics::effective $bridge a b]
    set backward [parasitics::effective $bridge b a]
    puts [format "bridge: %.6f ohm, %.6f ohm back, hand 1.400000 ohm" $forward $backward]
    list [expr {abs($forward - 1.4) < 1e-12}] [expr {abs($backward - 1.4) < 1e-12}]
} -result {1 1} -output "bridge: 1.400000 ohm, 1.400000 ohm back, hand 1.400000 ohm\n"

test parasitics-5.4 {a piece not joined to the other fails} -body {
    parasitics::effective {{a b 1.0} {c d 1.0}} a d
} -returnCodes error -result {parasitics: no resistor joins a to d}

test parasitics-5.5 {a node to itself is no resistance} -body {
    parasitics::effective {{a b 1.0}} a a
} -result 0.0

# ---------------------------------------------------------------- comparison

test parasitics-6.1 {two equal sets agree} -body {
    parasitics::compare $case $case
} -result {}

test parasitics-6.2 {a net pair 1.01 fF apart differs, in both orders} -body {
    set other [with_value $case capacitors RF_IN RF_OUT 1.81e-15]
    list [parasitics::compare $case $other] [parasitics::compare $other $case]
} -result {{{capacitance RF_IN to RF_OUT: expected 0.800 fF, got 1.810 fF}} {{capacitance RF_IN to RF_OUT: expected 1.810 fF, got 0.800 fF}}}

test parasitics-6.3 {a net pair 0.99 fF apart agrees, in both orders} -body {
    set other [with_value $case capacitors RF_IN RF_OUT 1.79e-15]
    list [parasitics::compare $case $other] [parasitics::compare $other $case]
} -result {{} {}}

test parasitics-6.4 {a pair present in one set only counts with 0 in the other} -body {
    set other $case
    dict lappend other capacitors {RF_OUT_t0 ngd 1.2e-15}
    list [parasitics::compare $case $other] [parasitics::compare $other $case]
} -result {{{capacitance RF_OUT to ngd: expected 0.000 fF, got 1.200 fF}} {{capacitance RF_OUT to ngd: expected 1.200 fF, got 0.000 fF}}}

test parasitics-6.5 {a branch 0.051 ohm apart differs, in both orders} -body {
    set other [with_value $case resistors ngd ngd_head1 0.351]
    list [parasitics::compare $case $other] [parasitics::compare $other $case]
} -result {{{resistance on ngd from xc2.minus to xr.a: expected 0.3000 ohm, got 0.3510 ohm}} {{resistance on ngd from xc2.minus to xr.a: expected 0.3510 ohm, got 0.3000 ohm}}}

test parasitics-6.6 {a branch 0.049 ohm apart agrees, in both orders} -body {
    set other [with_value $case resistors ngd ngd_head1 0.349]
    list [parasitics::compare $case $other] [parasitics::compare $other $case]
} -result {{} {}}

test parasitics-6.7 {the ground's labels reach the bench ground through the pin tie} -body {
    set other [with_value $case resistors GND GND_pin1 0.052]
    parasitics::compare $case $other
} -result {{resistance on GND from GND to xc1.minus: expected 0.5010 ohm, got 0.5520 ohm} {resistance on GND from GND to xt.lb: expected 0.2510 ohm, got 0.3020 ohm}}

test parasitics-6.8 {a terminal missing in one set differs, in both orders} -body {
    set other $case
    dict unset other terminals xc1 minus
    list [parasitics::compare $case $other] [parasitics::compare $other $case]
} -result {{{terminal xc1.minus on GND: in expected, missing from got}} {{terminal xc1.minus on GND: in got, missing from expected}}}

test parasitics-6.9 {two labels no resistor joins fail naming the net and both} -body {
    set other $case
    dict set other resistors [lsearch -all -inline -not -exact [dict get $case resistors] {GND_pin1 GND_t0 0.5}]
    parasitics::compare $case $other
} -returnCodes error -result {parasitics: no resistor joins GND to xc1.minus on net GND in the got set}

test parasitics-6.10 {another block differs} -body {
    set other $case
    dict set other block cps_other
    parasitics::compare $case $other
} -result {{block: expected cps_case, got cps_other}}

# ---------------------------------------------------------------- prediction

# today's block, placed from the committed schematic's sizes
set block_text [slurp [file join $root cells cps_5g8_n67.spice]]
set block_devices [parasitics::devices $block_text]
proc parameter {instance key} {
    if {![regexp -line "^$instance \[^\n\]* $key=(\\S+)" $::block_text -> value]} {
        error "cells/cps_5g8_n67.spice gives no $key of $instance"
    }
    parasitics::number $value
}
set sizes {}
foreach instance {xlp xln1} {
    dict set sizes $instance [list {*}[lmap key {w s d} {parameter $instance $key}] [expr {int([parameter $instance nr_r])}]]
}
set lp [spiral::cell {*}[dict get $sizes xlp] 0]
set ln [spiral::cell {*}[dict get $sizes xln1] 1]
set placed [floorplan::place $lp $ln [expr {[parameter xcp1_1 w]*1e6}] [expr {[parameter xcn1_1 w]*1e6}] \
    [list 1 [expr {[parameter xrn1_1 w]*1e6}] [expr {[parameter xrn1_1 l]*1e6}] parallel]]
set spirals {}
foreach name {xlp xln1 xln2} size {xlp xln1 xln1} {
    dict set spirals $name [spiral::model {*}[dict get $sizes $size]]
}
set predicted [parasitics::predict $placed $spirals]

test parasitics-7.1 {the prediction holds every net and terminal of the schematic} -body {
    set result [list [lsort -unique [dict values [dict get $predicted nodes]]]]
    set wrong {}
    dict for {name device} $block_devices {
        dict for {pin net} [dict get $device nets] {
            if {![dict exists $predicted terminals $name $pin]
                    || [dict get $predicted nodes [dict get $predicted terminals $name $pin]] ne $net} {
                lappend wrong $name.$pin
            }
        }
    }
    lappend result $wrong [dict get $predicted terminals port]
} -result {{GND RF_IN RF_OUT ngd1_c ngd1_r ngd2_c ngd2_r} {} {RF_IN RF_IN RF_OUT RF_OUT}}

test parasitics-7.2 {each spiral terminal carries Cox/2 to ground within 1 %} -body {
    set nodes [dict get $predicted nodes]
    set result {}
    foreach name {xlp xln1 xln2} {
        foreach pin {la lb} {
            set node [dict get $predicted terminals $name $pin]
            set c 0.0
            foreach capacitor [dict get $predicted capacitors] {
                lassign $capacitor a b value
                if {($a eq $node && [dict get $nodes $b] eq "GND") || ($b eq $node && [dict get $nodes $a] eq "GND")} {
                    set c [expr {$c + $value}]
                }
            }
            set half [expr {[dict get $spirals $name Cox]/2.0}]
            lappend result [expr {abs($c/$half - 1.0) < 0.01}]
        }
    }
    set result
} -result {1 1 1 1 1 1}

test parasitics-7.3 {the prediction is a valid file of the block} -body {
    set path [file join $work predicted cps_5g8_n67.parasitics]
    write_text $path [parasitics::format $predicted "tests/parasitics.test from the floorplan"]
    set back [parasitics::read $path [parasitics::nets $block_devices] $block_devices]
    list [expr {$back eq $predicted}] [parasitics::compare $predicted $back]
} -result {1 {}}

test parasitics-7.4 {every net joins its terminals in the prediction} -body {
    set labels [parasitics::labels $predicted]
    set result {}
    dict for {net by_label} $labels {
        set nodes [dict values $by_label]
        set resistors [parasitics::net_resistors $predicted $net]
        set worst 0.0
        foreach a $nodes {
            foreach b $nodes {
                set worst [expr {max($worst, [parasitics::effective $resistors $a $b])}]
            }
        }
        lappend result $net [expr {$worst > 0.0 && $worst < 1.0}]
    }
    set result
} -result {GND 1 RF_IN 1 RF_OUT 1 ngd1_c 1 ngd2_c 1 ngd1_r 1 ngd2_r 1}

test parasitics-7.5 {each plate's ground is reached from the nearer GND pin, the pins in either order} -body {
    set reversed [parasitics::predict [dict replace $placed labels [lreverse [dict get $placed labels]]] $spirals]
    set nodes [lmap name {xcp1_1 xcp2_1} {dict get $predicted terminals $name minus}]
    set values [lmap resistor [dict get $predicted resistors] {
        if {[lindex $resistor 1] ni $nodes} continue
        lindex $resistor 2
    }]
    list [expr {$reversed eq $predicted}] [llength $values] [expr {[lindex $values 0] < 0.2}]
} -result {1 2 1}

test parasitics-7.6 {a floorplan without a net fails} -body {
    set shapes [lmap shape [dict get $placed shapes] {
        if {[lindex $shape 1] eq "ngd2_r"} continue
        set shape
    }]
    parasitics::predict [dict replace $placed shapes $shapes] $spirals
} -returnCodes error -result {parasitics: the floorplan has no net ngd2_r}

test parasitics-7.7 {a floorplan without a spiral fails} -body {
    set instances [lrange [dict get $placed instances] 0 1]
    parasitics::predict [dict replace $placed instances $instances] $spirals
} -returnCodes error -result {parasitics: the floorplan has no spiral xln2}

test parasitics-7.8 {a spiral without its Cox fails} -body {
    parasitics::predict $placed [dict remove $spirals xln1]
} -returnCodes error -result {parasitics: no Cox of spiral xln1}

# ---------------------------------------------------------------- command

set schematic_path [file join $cases parasitics_schematic.spice]
set extracted_path [file join $cases parasitics_extracted.spice]

test parasitics-8.1 {the command writes the file of the extraction} -body {
    set out [file join $work command cps_case.parasitics]
    set printed [exec tclsh $script --extracted $extracted_path --schematic $schematic_path --out $out]
    list $printed [expr {[slurp $out] eq [parasitics::format $case "scripts/parasitics.tcl from the extraction of cps_case"]}]
} -match glob -result {{parasitics: 12 nodes, 7 resistors, 4 capacitors written to */command/cps_case.parasitics} 1}

test parasitics-8.2 {the command finds its own file current} -body {
    set out [file join $work command cps_case.parasitics]
    exec tclsh $script --extracted $extracted_path --schematic $schematic_path --compare $out
} -match glob -result {parasitics: */command/cps_case.parasitics current}

test parasitics-8.3 {the command prints every difference and exits 1} -body {
    set committed [variant command_differs {"r ngd ngd_head1 0.3\n" "r ngd ngd_head1 0.36\n" "c RF_IN RF_OUT 8e-16\n" "c RF_IN RF_OUT 2e-15\n"}]
    set status [catch {exec tclsh $script --extracted $extracted_path --schematic $schematic_path --compare $committed 2>@1} output]
    list $status [lrange [split $output \n] 0 2]
} -match glob -result {1 {{parasitics: capacitance RF_IN to RF_OUT: expected 2.000 fF, got 0.800 fF} {parasitics: resistance on ngd from xc2.minus to xr.a: expected 0.3600 ohm, got 0.3000 ohm} {parasitics: */command_differs/cps_case.parasitics differs from the extraction in 2 places}}}

test parasitics-8.4 {a missing option fails with one line} -body {
    set status [catch {exec tclsh $script --extracted $extracted_path --out [file join $work x.parasitics] 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -result {1 {parasitics: option --schematic is missing}}

test parasitics-8.5 {neither --out nor --compare fails} -body {
    set status [catch {exec tclsh $script --extracted $extracted_path --schematic $schematic_path 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -result {1 {parasitics: give exactly one of --out and --compare}}

test parasitics-8.6 {a missing extraction fails with one line} -body {
    set missing [file join $work none.spice]
    set status [catch {exec tclsh $script --extracted $missing --schematic $schematic_path --out [file join $work x.parasitics] 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -match glob -result {1 {parasitics: cannot read */none.spice}}

test parasitics-8.7 {a missing committed file fails with one line} -body {
    set missing [file join $work none cps_case.parasitics]
    set status [catch {exec tclsh $script --extracted $extracted_path --schematic $schematic_path --compare $missing 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -match glob -result {1 {parasitics: cannot read */none/cps_case.parasitics}}

test parasitics-8.8 {a garbled extraction fails with one line} -body {
    set garbled [file join $work garbled.spice]
    write_text $garbled [string map {"r1 RF_IN RF_IN_t0 0.1" "r1 RF_IN 0.1"} $extracted_text]
    set status [catch {exec tclsh $script --extracted $garbled --schematic $schematic_path --out [file join $work x.parasitics] 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -result {1 {parasitics: extracted line 10 not understood: r1 RF_IN 0.1}}

# ---------------------------------------------------------------- built block

test parasitics-current {the committed parasitics agree with the built extraction} -body {
    set committed [file join $root cells cps_5g8_n67.parasitics]
    if {![file exists $committed]} {
        error "cells/cps_5g8_n67.parasitics is missing: write it with tclsh scripts/parasitics.tcl --extracted build/pex/cps_5g8_n67.spice --schematic build/size/cps_5g8_n67.spice --out cells/cps_5g8_n67.parasitics"
    }
    set pex [file join $root build pex cps_5g8_n67.spice]
    set built [file join $root build size cps_5g8_n67.spice]
    foreach path [list $pex $built] {
        if {![file exists $path]} {
            error "[string map [list $root/ ""] $path] is missing, run make"
        }
    }
    set status [catch {exec tclsh $script --extracted $pex --schematic $built --compare $committed 2>@1} output]
    list $status $output
} -result [list 0 "parasitics: [file join $root cells cps_5g8_n67.parasitics] current"]

cleanupTests
