# ============================================================================
# extract.tcl    own R-C extraction of cps_5g8_n67 for sign-off
# ============================================================================

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
foreach path [lsort [glob -directory [file join $root lib extract] *.tcl]] {
    source $path
}

# ---------------------------------------------------------------- options

set block cps_5g8_n67
set view ""
set out ""
set spirals ""
set place ""
set facts_dir ""
set from ""
set spiral ""
foreach {option value} $argv {
    switch -- $option {
        --block   { set block $value }
        --view    { set view $value }
        --out     { set out $value }
        --spirals { set spirals $value }
        --place   { set place $value }
        --facts   { set facts_dir $value }
        --from    { set from $value }
        --spiral  { set spiral $value }
        default   { fail "unknown option $option" }
    }
}
if {[llength $argv] % 2} {
    fail "options come in pairs: $argv"
}

# a spiral cell alone: GDS beside its JSON facts
if {$spiral ne ""} {
    set facts [read_json [file rootname $spiral].json]
    if {![file readable $spiral]} {
        fail "cannot read $spiral"
    }
    spiral_halves $spiral $facts [file join $root build pex work_[dict get $facts name]]
    exit 0
}
if {$view eq ""}      { set view [file join $root build mag] }
if {$out eq ""}       { set out [file join $root build pex $block.spice] }
if {$spirals eq ""}   { set spirals [file join $root build checks spiral.json] }
if {$place eq ""}     { set place [file join $root build gds $block.place.json] }
if {$facts_dir eq ""} { set facts_dir [file join $root build gds] }
set placement [read_json $place]
set measured [read_json $spirals]
if {![dict exists $placement heads] || [llength [dict get $placement heads]] == 0} {
    fail "$place holds no rppd heads"
}
set heads [lmap head [dict get $placement heads] {
    lmap key {net x y width outward} {dict get $head $key}
}]
set view [file normalize $view]
set work [expr {$from ne "" ? [file normalize $from] : [file join [file dirname [file normalize $out]] work_$block]}]
set ports {RF_IN RF_OUT GND}
set ground GND

set facts [view_facts $view $facts_dir $block]
set timings {}
if {$from eq ""} {
    file delete -force $work
}

# ---------------------------------------------------------------- C-only extraction

set reference_dir [file join $work reference]
if {$from eq ""} {
    copy_view $view $reference_dir
    lappend timings reference [timed_magic reference $reference_dir [c_only_script $block]]
}
set reference [parse_raw [file join $reference_dir ${block}_ext.spice]]
foreach port $ports {
    if {$port ni [dict get $reference ports]} {
        fail "port $port missing from the extracted cell (ports: [dict get $reference ports])"
    }
}
if {![llength [dict get $reference devices]]} {
    fail "no devices extracted"
}

# ---------------------------------------------------------------- split view

set split_dir [file join $work split]
if {$from eq ""} {
    copy_view $view $split_dir
    lappend timings split [timed_magic split $split_dir [split_script $facts $block]]
}
set split [parse_raw [file join $split_dir ${block}_ext.spice] 1]
set cuts [split_cuts $split $facts]

# ---------------------------------------------------------------- resistance view

# flattened view without the spiral cores
set resist_dir [file join $work resist]
if {$from eq ""} {
    copy_view $view $resist_dir
    set body [resist_prepare_script $facts $block $heads]
    lappend timings "resistance view" [timed_magic "resistance view" $resist_dir $body]
}

# port labels and probes
set units [read_units [file join $resist_dir units.txt]]
set per_um [dict get $units per_um]
set flat [flat_labels [read_mag [file join $resist_dir ${block}_res.mag]] $facts $units [llength $heads]]
set stubs [dict get $flat stubs]
set points [drive_points $facts $split $cuts $stubs $ports $units $heads [dict get $flat heads]]
set drives [dict get $points drives]
set terminal [dict get $points terminal]
set pins [dict get $points pins]

# extresist
if {$from eq ""} {
    set body [resist_extract_script $block [dict get $flat erase] [dict get $points port_labels] [dict get $points name_labels]]
    lappend timings resistance [timed_magic resistance $resist_dir $body]
}
set log_text [read_text [file join $resist_dir magic.log]]
if {[regexp -line {^Error in extracting node (.*)$} $log_text -> bad]} {
    fail "extresist failed on net $bad, see [file join $resist_dir magic.log]"
}
set resist [parse_raw [file join $resist_dir ${block}_res.spice] 1]
set resext [parse_resext [file join $resist_dir ${block}_res.res.ext]]
if {![llength [dict get $resext resistors]] || ![llength [dict get $resist resistors]]} {
    fail "the resistance extraction holds no resistor"
}
set network [name_network $resext $drives [expr {1.0*$per_um}] [dict get $points probes] [expr {$probe_um*$per_um}] \
    [dict get $points named]]
set network [merge_heads $network [dict get $points heads]]

# ---------------------------------------------------------------- reduction

# kept nodes: drive points and device terminals
set devices [network_devices $resist $network $drives $ground]
set kept [kept_nodes $drives $devices $ground]
set net_of [node_nets $network $drives]
set kept_by_net [group_by_net $kept $net_of]

set start [clock milliseconds]
set reduced [reduce_network $network $kept]
lappend timings reduction [expr {[clock milliseconds] - $start}]
check_joined $kept_by_net [dict get $reduced pairs]

# ---------------------------------------------------------------- node names

set names [node_names $kept $pins $net_of $ground]

# ---------------------------------------------------------------- capacitors

set nodes [dict create network $network drives $drives net_of $net_of kept_by_net $kept_by_net \
    weights [dict get $reduced weights] terminal $terminal ground $ground]
set placing [place_caps $split [dict get $facts spirals] $cuts $nodes]
set placed [dict get $placing placed]
set removed [dict get $placing removed]

# ---------------------------------------------------------------- C-only reference

set rename [open_half_feeds $facts $stubs $cuts $units]
set reference_totals [cap_totals [c_only_caps $reference $rename $ports $ground $removed $cuts] $ground]
set written_totals [cap_totals [placed_caps $placed $net_of] $ground]
set cap_report [check_totals $written_totals $reference_totals [feed_nets $cuts $ground]]

# ---------------------------------------------------------------- devices

compare_devices $reference $devices $rename $net_of $ground

# ---------------------------------------------------------------- spirals

set spiral_set [spiral_lines $measured $spirals $placement $facts $block $terminal $names $ground]

# ---------------------------------------------------------------- coupling

set coupled [coupled_lines [dict get $spiral_set lines] [dict get $spiral_set cores] $placement $place]
set lines [dict get $coupled lines]
dict for {pair mutual} [dict get $coupled mutuals] {
    puts [format "extract: mutual %-10s %8.2f pH" $pair [expr {$mutual*1e12}]]
}

# ---------------------------------------------------------------- write

set written [write_netlist $out $block $ports $lines $devices [dict get $reduced pairs] $pins $names $ground $placed]

# ---------------------------------------------------------------- report

foreach {name ms} $timings {
    puts [format "extract: %-16s %6.1f s" $name [expr {$ms/1000.0}]]
}
dict for {instance value} $removed {
    puts [format "extract: %-5s half-to-half capacitance %.2f fF removed" $instance [expr {$value*1e15}]]
}
puts [format "extract: %.2f fF on nets that reach nothing dropped" [expr {[dict get $placing dropped]*1e15}]]
foreach line $cap_report {
    puts "extract: $line"
}
dict for {net ids} $kept_by_net {
    set ids [lsort $ids]
    set first [lindex $ids 0]
    foreach id [lrange $ids 1 end] {
        puts [format "extract: %-8s %-22s to %-22s %8.4f ohm" $net [dict get $names $first] [dict get $names $id] \
            [effective_resistance [dict get $reduced pairs] $first $id]]
    }
}
puts [format "extract: %d devices, %d resistors from %d extresist resistors, %d ties, %d capacitors, %.1f fF, written to %s" \
    [expr {[llength $devices] + [llength $lines]}] [dict get $written resistors] [llength [dict get $resext resistors]] \
    [dict get $written ties] [dict size $placed] [expr {[dict get $written total]*1e15}] $out]
