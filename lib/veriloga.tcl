# ============================================================================
# veriloga.tcl    Verilog-A writer of the sized block
# ============================================================================

namespace eval veriloga {
    # keywords that a node name must not take
    variable keywords {
        abs acos analog begin branch case ddt default discipline electrical else end endcase
        enddiscipline endmodule endnature exp for function ground if inout input integer
        log module nature output parameter potential flow real sin sqrt string tan while
    }
}

# ---------------------------------------------------------------- names

proc veriloga::identifier {node} {
    variable keywords
    set name [regsub -all {[^A-Za-z0-9_]} $node _]
    if {![regexp {^[A-Za-z_]} $name] || [string tolower $name] in $keywords} {
        set name n_$name
    }
    return $name
}

# Identifier of every element node, the ports kept as they are. Two nodes
# that map to one word take a numbered suffix, so the mapping stays one to one.
#   returns node -> identifier
proc veriloga::node_names {elements ports} {
    set names {}
    set taken {}
    foreach port $ports {
        dict set names $port $port
        dict set taken $port 1
    }
    foreach element $elements {
        if {[lindex $element 0] eq "cores"} {
            set nodes [lindex $element 1]
        } else {
            set nodes [lrange $element 1 2]
        }
        foreach node $nodes {
            if {[dict exists $names $node]} continue
            set base [identifier $node]
            set name $base
            for {set i 2} {[dict exists $taken $name]} {incr i} {
                set name ${base}_$i
            }
            dict set names $node $name
            dict set taken $name 1
        }
    }
    return $names
}

# a name for an inner node or a branch, free of every name in use
proc veriloga::fresh {stem taken} {
    upvar $taken used
    for {set i 1} {[dict exists $used $stem$i]} {incr i} {}
    dict set used $stem$i 1
    return $stem$i
}

# the series resistance term of a branch, none where it is zero
proc veriloga::resistive {r branch} {
    if {[number $r] < 0} {
        error "veriloga: branch $branch has a negative resistance $r"
    }
    expr {$r == 0 ? "" : "[number $r]*I($branch) + "}
}

proc veriloga::number {value} {
    if {![string is double -strict $value]} {
        error "veriloga: value '$value' is not a number"
    }
    format %.10g $value
}

# ---------------------------------------------------------------- module

# The module of an element list as cascade::network reads it, with GND the
# ground port of the block.
#   header: lines written as comments above the module
proc veriloga::module {name elements header {ports {RF_IN RF_OUT GND}}} {
    set names [node_names $elements $ports]
    set taken {}
    set inner {}
    dict for {node word} $names {
        dict set taken $word 1
        if {$word ni $ports} {
            lappend inner $word
        }
    }

    set resistors {}
    set capacitors {}
    set series {}
    set branches {}
    set contributions {}
    set count 0
    foreach element $elements {
        set kind [lindex $element 0]
        switch -- $kind {
            r {
                lassign $element - a b r
                if {!([number $r] > 0)} {
                    error "veriloga: resistor '$element' is not above zero"
                }
                lappend resistors [format "    I(%s, %s) <+ V(%s, %s)/%s;" \
                    [dict get $names $a] [dict get $names $b] [dict get $names $a] [dict get $names $b] [number $r]]
            }
            c {
                lassign $element - a b c
                lappend capacitors [format "    I(%s, %s) <+ ddt(%s*V(%s, %s));" \
                    [dict get $names $a] [dict get $names $b] [number $c] [dict get $names $a] [dict get $names $b]]
            }
            rc {
                lassign $element - a b r c
                if {!([number $r] > 0)} {
                    error "veriloga: series resistance of '$element' is not above zero"
                }
                set middle [fresh plate taken]
                lappend inner $middle
                lappend series [format "    I(%s, %s) <+ V(%s, %s)/%s;" \
                    [dict get $names $a] $middle [dict get $names $a] $middle [number $r]]
                lappend series [format "    I(%s, %s) <+ ddt(%s*V(%s, %s));" \
                    $middle [dict get $names $b] [number $c] $middle [dict get $names $b]]
            }
            rl {
                lassign $element - a b r l
                set branch [fresh run taken]
                lappend branches [format "    branch (%s, %s) %s;" [dict get $names $a] [dict get $names $b] $branch]
                lappend series [format "    V(%s) <+ %sddt(%s*I(%s));" \
                    $branch [resistive $r $branch] [number $l] $branch]
            }
            cores {
                lassign $element - nodes resistances inductances
                set size [llength $resistances]
                if {[llength $nodes] != 2*$size || [llength $inductances] != $size} {
                    error "veriloga: coupled cores '$element' do not match in size"
                }
                set cores {}
                foreach {a b} $nodes {
                    set branch [fresh core taken]
                    lappend cores $branch
                    lappend branches [format "    branch (%s, %s) %s;" [dict get $names $a] [dict get $names $b] $branch]
                }
                foreach branch $cores r $resistances row $inductances {
                    if {[llength $row] != $size} {
                        error "veriloga: coupled cores '$element' do not match in size"
                    }
                    set flux ""
                    foreach l $row other $cores {
                        set term [format "%s*I(%s)" [number [expr {abs($l)}]] $other]
                        if {$flux eq ""} {
                            set flux [expr {$l < 0 ? "-$term" : $term}]
                        } else {
                            append flux [expr {$l < 0 ? " - " : " + "}] $term
                        }
                    }
                    lappend contributions [format "    V(%s) <+ %sddt(%s);" $branch [resistive $r $branch] $flux]
                }
            }
            default {
                error "veriloga: element kind '$kind' unknown"
            }
        }
        incr count
    }
    if {!$count} {
        error "veriloga: the block holds no element"
    }

    set inner [lsort $inner]
    set lines {}
    foreach line $header {
        lappend lines [string trimright "// $line"]
    }
    lappend lines "" {`include "disciplines.vams"} ""
    lappend lines "module $name\([join $ports {, }]\);"
    lappend lines "    inout [join $ports {, }];"
    lappend lines "    electrical [join $ports {, }];"
    foreach chunk [chunks $inner 6] {
        lappend lines "    electrical [join $chunk {, }];"
    }
    lappend lines "" {*}$branches ""
    lappend lines "    analog begin"
    foreach {label group} [list "wiring and rppd resistors" $resistors "extracted and device capacitance" $capacitors \
            "cap_cmim plates and spiral runs" $series "coupled spiral cores" $contributions] {
        if {![llength $group]} continue
        lappend lines "        // $label"
        foreach line $group {
            lappend lines "    $line"
        }
        lappend lines ""
    }
    lset lines end "    end"
    lappend lines "endmodule"
    join $lines \n
}

proc veriloga::chunks {items size} {
    set result {}
    for {set i 0} {$i < [llength $items]} {incr i $size} {
        lappend result [lrange $items $i [expr {$i + $size - 1}]]
    }
    return $result
}
