# ============================================================================
# netlist.tcl    writer of the extracted netlist
# ============================================================================

# tie from the GND port to each GND pin, ohm
set pin_tie 1e-3

# Writes the subcircuit: inductor2 lines, devices, reduced resistors, pin
# ties and placed capacitors. Returns dict resistors and ties (counts) and
# total (farad placed).
proc write_netlist {out block ports lines devices pairs pins names ground placed} {
    global pin_tie
    set resistor_lines {}
    foreach pair [lsort -index 0 [lsort -index 1 $pairs]] {
        lassign $pair a b g
        lappend resistor_lines [list [dict get $names $a] [dict get $names $b] [expr {1.0/$g}]]
    }
    set tie_lines {}
    dict for {id net} $pins {
        if {$net eq $ground} {
            lappend tie_lines [list $ground [dict get $names $id] $pin_tie]
        }
    }
    if {![llength $tie_lines]} {
        fail "no pin of $ground in the layout"
    }

    file mkdir [file dirname $out]
    set channel [open $out w]
    puts $channel "* [string repeat = 76]"
    puts $channel "* [file tail $out]    extracted $block for sign-off"
    puts $channel "* [string repeat = 76]"
    puts $channel "* Written by scripts/extract.tcl from the Magic view ${block}_ext: resistors from"
    puts $channel "* extresist outside the spiral cores, capacitors from the C-only extraction."
    puts $channel ""
    puts $channel ".subckt $block [join $ports " "]"
    foreach line $lines {
        puts $channel $line
    }
    foreach device $devices {
        lassign $device name ids model params
        puts $channel [join [list $name {*}[lmap id $ids {dict get $names $id}] $model {*}$params] " "]
    }
    set k 0
    foreach line $resistor_lines {
        lassign $line a b r
        puts $channel [format "r%d %s %s %.6g" [incr k] $a $b $r]
    }
    set k 0
    foreach line $tie_lines {
        lassign $line a b r
        puts $channel [format "rpin%d %s %s %.6g" [incr k] $a $b $r]
    }
    set k 0
    set total 0.0
    dict for {key c} $placed {
        puts $channel [format "c%d %s %s %.6gf" [incr k] [dict get $names [lindex $key 0]] [dict get $names [lindex $key 1]] [expr {$c*1e15}]]
        set total [expr {$total + $c}]
    }
    puts $channel ".ends $block"
    close $channel
    dict create resistors [llength $resistor_lines] ties [llength $tie_lines] total $total
}
