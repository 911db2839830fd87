# ============================================================================
# capacitance.tcl    net totals, their check and placing on nodes
# ============================================================================

# largest relative difference of a net's capacitance from the C-only total
set cap_tolerance 0.02

# ---------------------------------------------------------------- totals

# Sums capacitance per net: dict net -> {total grounded}. A capacitor within
# one net counts nowhere; ground is the net named by ground.
proc cap_totals {caps ground} {
    set totals {}
    foreach cap $caps {
        lassign $cap a b c
        if {$a eq $b} continue
        foreach net [list $a $b] other [list $b $a] {
            if {![dict exists $totals $net]} {
                dict set totals $net {0.0 0.0}
            }
            lassign [dict get $totals $net] total grounded
            set total [expr {$total + $c}]
            if {$other eq $ground} {
                set grounded [expr {$grounded + $c}]
            }
            dict set totals $net [list $total $grounded]
        }
    }
    return $totals
}

# Fails unless every net's total (and for the listed nets its grounded part)
# equals the C-only figure within the tolerance.
proc check_totals {written reference grounded_nets} {
    global cap_tolerance
    set report {}
    dict for {net figures} $reference {
        lassign $figures total grounded
        if {![dict exists $written $net]} {
            fail [format "net %s holds %.3f fF in the C-only extraction but none in the netlist" $net [expr {$total*1e15}]]
        }
        lassign [dict get $written $net] wtotal wgrounded
        set checks [list total $total $wtotal]
        if {$net in $grounded_nets} {
            lappend checks grounded $grounded $wgrounded
        }
        foreach {what expected got} $checks {
            if {$expected == 0.0 && $got == 0.0} continue
            set error [expr {abs($got - $expected)/max(abs($expected), 1e-30)}]
            if {$error > $cap_tolerance} {
                fail [format "net %s: %s capacitance %.3f fF against %.3f fF in the C-only extraction (%.2f %%, limit %.0f %%)" \
                    $net $what [expr {$got*1e15}] [expr {$expected*1e15}] [expr {100*$error}] [expr {100*$cap_tolerance}]]
            }
        }
        lappend report [format "%-8s %8.3f fF (C-only %8.3f fF), to GND %8.3f fF (C-only %8.3f fF)" $net \
            [expr {$wtotal*1e15}] [expr {$total*1e15}] [expr {$wgrounded*1e15}] [expr {$grounded*1e15}]]
    }
    dict for {net figures} $written {
        if {![dict exists $reference $net] && [lindex $figures 0] > 0.0} {
            fail [format "net %s holds %.3f fF in the netlist but none in the C-only extraction" $net [expr {[lindex $figures 0]*1e15}]]
        }
    }
    return $report
}

# ---------------------------------------------------------------- placing on nodes

# The procedures below take the reduced network as one nodes dict: network,
# drives, net_of, kept_by_net, weights (of the reduction), terminal (of
# each spiral side) and ground.

# position of a drive point or network node
proc position {nodes id} {
    if {[dict exists $nodes drives $id]} {
        lrange [dict get $nodes drives $id] 1 2
    } else {
        lrange [dict get $nodes network nodes $id] 1 2
    }
}

# split view nets: a spiral half sits at its terminal node, a net of the
# resistance view is spread over its kept nodes, the substrate and shield
# fingers are ground, anything else is dropped
proc split_owner {nodes half_of name} {
    global substrate_names
    if {[dict exists $half_of $name]} {
        lassign [dict get $half_of $name] instance side
        return [list node [dict get $nodes terminal $instance $side]]
    }
    if {$name eq [dict get $nodes ground] || $name in $substrate_names || [string match *_shield_sector_* $name]} {
        return ground
    }
    if {[dict exists $nodes kept_by_net $name]} {
        return [list net $name]
    }
    return drop
}

# weights of a net's kept nodes, normalised
proc net_weights {nodes net} {
    set weights [dict get $nodes weights]
    set ids [dict get $nodes kept_by_net $net]
    set total 0.0
    foreach id $ids {
        set total [expr {$total + [dict get $weights $id]}]
    }
    set result {}
    foreach id $ids {
        dict set result $id [expr {$total > 0.0 ? [dict get $weights $id]/$total : 1.0/[llength $ids]}]
    }
    return $result
}

proc nearest {nodes net point} {
    lassign $point x y
    set best ""
    foreach id [dict get $nodes kept_by_net $net] {
        lassign [position $nodes $id] px py
        set d [expr {hypot($x - $px, $y - $py)}]
        if {$best eq "" || $d < $distance} {
            set best $id
            set distance $d
        }
    }
    return $best
}

# Places the split view's capacitors on the kept nodes. Returns dict placed
# (node pair -> farad), removed (half-to-half capacitance of each spiral)
# and dropped (farad on nets that reach nothing).
proc place_caps {split spirals cuts nodes} {
    set ground [dict get $nodes ground]
    set net_of [dict get $nodes net_of]
    set half_of {}
    dict for {instance by_side} $cuts {
        dict for {side cut} $by_side {
            dict set half_of [dict get $cut half] [list $instance $side]
        }
    }

    set removed {}
    dict for {instance spiral} $spirals {
        dict set removed $instance 0.0
    }
    set placed {}
    set dropped 0.0
    set dropped_nets {}
    foreach cap [dict get $split caps] {
        lassign $cap a b c
        if {[dict exists $half_of $a] && [dict exists $half_of $b]
                && [lindex [dict get $half_of $a] 0] eq [lindex [dict get $half_of $b] 0]} {
            set instance [lindex [dict get $half_of $a] 0]
            dict set removed $instance [expr {[dict get $removed $instance] + $c}]
            continue
        }
        set oa [split_owner $nodes $half_of $a]
        set ob [split_owner $nodes $half_of $b]
        if {$oa eq "drop" || $ob eq "drop"} {
            set dropped [expr {$dropped + $c}]
            foreach name [list $a $b] owner [list $oa $ob] {
                if {$owner eq "drop"} {
                    dict set dropped_nets $name 1
                }
            }
            continue
        }
        if {$oa eq "ground" && $ob eq "ground"} continue
        if {$oa eq "ground"} {
            lassign [list $ob $oa] oa ob
        }
        # spread side a, the other end at the nearest kept node of its net
        lassign $oa kind what
        set spread [expr {$kind eq "node" ? [dict create $what 1.0] : [net_weights $nodes $what]}]
        dict for {id w} $spread {
            if {$ob eq "ground"} {
                set other [nearest $nodes $ground [position $nodes $id]]
            } elseif {[lindex $ob 0] eq "node"} {
                set other [lindex $ob 1]
            } else {
                set other [nearest $nodes [lindex $ob 1] [position $nodes $id]]
            }
            if {[dict get $net_of $id] eq [dict get $net_of $other]} continue
            set key [lsort [list $id $other]]
            dict set placed $key [expr {([dict exists $placed $key] ? [dict get $placed $key] : 0.0) + $c*$w}]
        }
    }

    # every split view net joined to a device must have found its place
    foreach words [dict get $split devices] {
        foreach word [lrange $words 1 end] {
            if {[dict exists $dropped_nets $word]} {
                fail "net $word of the split view reaches a device but has no place in the resistance view"
            }
        }
    }
    dict create placed $placed removed $removed dropped $dropped
}

# ---------------------------------------------------------------- C-only reference

# The C-only extraction is read as the netlist was before: the substrate,
# shield fingers and each ext-only label (an open spiral half) join the net
# that the drawn layout gives them, nets that reach nothing are dropped, and
# each spiral's half-to-half capacitance goes.
proc c_only_caps {reference rename ports ground removed cuts} {
    global substrate_names
    set reached $ports
    foreach words [dict get $reference devices] {
        foreach word [lrange $words 1 end] {
            if {![string match *=* $word]} {
                lappend reached $word
            }
        }
    }
    set caps {}
    foreach cap [dict get $reference caps] {
        lassign $cap a b c
        set skip 0
        foreach end {a b} {
            set name [set $end]
            if {[dict exists $rename $name]} {
                set name [dict get $rename $name]
            } elseif {$name in $substrate_names || [string match *_shield_sector_* $name]} {
                set name $ground
            } elseif {$name ni $reached} {
                set skip 1
            }
            set $end $name
        }
        if {!$skip} {
            lappend caps [list $a $b $c]
        }
    }
    dict for {instance value} $removed {
        set pair [list [dict get $cuts $instance LA feed] [dict get $cuts $instance LB feed]]
        lappend caps [list {*}$pair [expr {-$value}]]
    }
    return $caps
}

# placed capacitors between nets
proc placed_caps {placed net_of} {
    set caps {}
    dict for {key c} $placed {
        lappend caps [list [dict get $net_of [lindex $key 0]] [dict get $net_of [lindex $key 1]] $c]
    }
    return $caps
}

# nets that feed a spiral, ground aside
proc feed_nets {cuts ground} {
    set nets {}
    dict for {instance by_side} $cuts {
        dict for {side cut} $by_side {
            if {[dict get $cut feed] ne $ground} {
                lappend nets [dict get $cut feed]
            }
        }
    }
    return $nets
}
