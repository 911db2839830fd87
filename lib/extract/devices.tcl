# ============================================================================
# devices.tcl    devices of the resistance view and their comparison
# ============================================================================

# ---------------------------------------------------------------- terminals

# Devices of the resistance view as {name ids model params}, each terminal
# on its network node. The terminals are the words between the name and the
# model.
proc network_devices {resist network drives ground} {
    global substrate_names
    set devices {}
    foreach words [dict get $resist devices] {
        set params [lmap word $words {if {[string match *=* $word]} {set word} else continue}]
        set plain [lmap word [lrange $words 1 end] {if {[string match *=* $word]} continue else {set word}}]
        set model [lindex $plain end]
        set terminals [lrange $plain 0 end-1]
        set ids {}
        foreach name $terminals {
            if {$name in $substrate_names} {
                lappend ids $ground
                continue
            }
            if {[dict exists $network alias $name]} {
                lappend ids [dict get $network alias $name]
            } elseif {[dict exists $network nodes $name]} {
                lappend ids $name
            } else {
                set candidates [lmap id [dict keys $drives] {
                    if {[lindex [dict get $drives $id] 0] ne $name} continue
                    set id
                }]
                if {[llength $candidates] != 1} {
                    fail "device [lindex $words 0] terminal $name is no node of the resistance extraction"
                }
                set ids [linsert $ids end [lindex $candidates 0]]
            }
        }
        lappend devices [list [lindex $words 0] $ids $model $params]
    }
    return $devices
}

# ---------------------------------------------------------------- comparison

# Comparison key of a device. A resistor's two ends may come in either
# order. Capacitors are compared by their summed area on each pair of nets,
# because a plate grown in another cell is a device of its own in the
# hierarchical C-only extraction but one with its plate in the flattened
# resistance view.
proc device_key {model nets params} {
    if {$model in {rppd rsil rhigh}} {
        set nets [list {*}[lsort [lrange $nets 0 1]] {*}[lrange $nets 2 end]]
    }
    if {$model in {cap_cmim cap_rfcmim}} {
        set size {}
        foreach param $params {
            lassign [split $param =] key value
            dict set size $key [parasitics::number $value]
        }
        return [list $model $nets area [expr {[dict get $size w]*[dict get $size l]}]]
    }
    list $model $nets [lsort $params]
}

# devices by key, capacitor areas summed
proc device_summary {keys} {
    set summary {}
    foreach key $keys {
        if {[lindex $key 2] eq "area"} {
            set group [lrange $key 0 1]
            dict set summary $group [expr {([dict exists $summary $group] ? [dict get $summary $group] : 0.0) + [lindex $key 3]}]
        } else {
            dict incr summary $key
        }
    }
    return $summary
}

# same devices, capacitor areas within 0.1 %
proc same_devices {expected found} {
    set a [device_summary $expected]
    set b [device_summary $found]
    if {[lsort [dict keys $a]] ne [lsort [dict keys $b]]} {
        return 0
    }
    dict for {key value} $a {
        set other [dict get $b $key]
        if {abs($value - $other) > 1e-3*max(abs($value), abs($other))} {
            return 0
        }
    }
    return 1
}

# Fails unless the resistance view holds the C-only extraction's devices,
# with each open spiral half's label renamed to its feed.
proc compare_devices {reference devices rename net_of ground} {
    global substrate_names
    set expected {}
    foreach words [dict get $reference devices] {
        set params [lmap word $words {if {[string match *=* $word]} {set word} else continue}]
        set plain [lmap word [lrange $words 1 end] {if {[string match *=* $word]} continue else {set word}}]
        set nets [lmap word [lrange $plain 0 end-1] {
            expr {[dict exists $rename $word] ? [dict get $rename $word] : ($word in $substrate_names ? $ground : $word)}
        }]
        lappend expected [device_key [lindex $plain end] $nets $params]
    }
    set found {}
    foreach device $devices {
        lassign $device name ids model params
        lappend found [device_key $model [lmap id $ids {expr {$id eq $ground ? $ground : [dict get $net_of $id]}}] $params]
    }
    if {![same_devices $expected $found]} {
        fail "devices of the resistance view differ from the C-only extraction: [lsort $found] against [lsort $expected]"
    }
}
