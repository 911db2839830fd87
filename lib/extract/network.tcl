# ============================================================================
# network.tcl    extresist network: drive points, naming and reduction
# ============================================================================

# A spiral terminal closer than this to a pin of its own net shares the
# pin's node, um.
set merge_um 10.0

# Farthest a probe point may lie from the network node that stands for it,
# um. Probes sit on wide TopMetal1 and TopMetal2, where extresist's nodes
# lie up to some 25 um apart; 30 um of an 11 um wide TopMetal1 spine is
# about 50 mohm.
set probe_um 30.0

# extresist resistors below this are taken at this value, ohm
set r_floor 1e-6

# conductance below this after reduction is left open, siemens
set g_floor 1e-9

# ---------------------------------------------------------------- drive points

# Port labels of the resistance view: the block's pins, each spiral
# terminal not within merge_um of a pin of its own net, each rppd head's
# strip end, and the label of every other labelled net. Returns dict drives
# (id -> {net x y}), pins, terminal (instance -> side -> id), probes, heads
# (number -> drive id), the port labels to place and the labels that only
# name the parted heads.
#   heads: the placement's {net x y width outward}; marks: flat_labels' heads
proc drive_points {facts split cuts stubs ports units {heads {}} {marks {}}} {
    global merge_um
    set merge [expr {$merge_um*[dict get $units per_um]}]
    set drives {}
    set port_labels {}
    set terminal {}
    set pins {}
    set pin_count 0
    set top_scale [dict get $facts scale]
    foreach label [dict get $facts labels] {
        lassign $label text layer
        if {$text ni $ports} continue
        if {$text ni [dict get $split ports]} {
            fail "pin $text is no port of the split view, which names its net otherwise"
        }
        set rect [internal_rect $units $top_scale $label]
        set id $text.pin[incr pin_count]
        dict set drives $id [list $text {*}[centre $rect]]
        dict set pins $id $text
        lappend port_labels [list $text $layer {*}$rect]
    }

    # spiral terminals
    set stub_nets {}
    dict for {instance by_side} $cuts {
        dict for {side cut} $by_side {
            set net [dict get $cut feed]
            lassign [dict get $stubs $instance $side] layer x1 y1 x2 y2
            lassign [centre [list $x1 $y1 $x2 $y2]] x y
            set shared ""
            dict for {id drive} $drives {
                lassign $drive dnet dx dy
                if {$dnet eq $net && [string match *.pin* $id] && hypot($x - $dx, $y - $dy) < $merge} {
                    set shared $id
                }
            }
            if {$shared ne ""} {
                dict set terminal $instance $side $shared
                continue
            }
            set id $net.$instance.[string tolower $side]
            dict set drives $id [list $net $x $y]
            dict set terminal $instance $side $id
            lappend port_labels [list $net $layer $x1 $y1 $x2 $y2]
            lappend stub_nets $net
        }
    }

    # rppd head strip ends, each a drive point of its net
    set split_names [split_net_names $split]
    set head_ids {}
    set head_labels {}
    set index 0
    foreach head $heads net [head_nets $heads $split $split_names] {
        incr index
        lassign [dict get $marks $index strip] layer x1 y1 x2 y2
        set id $net.head$index
        dict set drives $id [list $net {*}[centre [list $x1 $y1 $x2 $y2]]]
        dict set head_ids $index $id
        lappend port_labels [list $net $layer $x1 $y1 $x2 $y2]
        lassign [dict get $marks $index head] layer x1 y1 x2 y2
        lappend head_labels [list rhead_$index $layer $x1 $y1 $x2 $y2]
    }

    # A label whose net the split view names otherwise (two labels shorted
    # together) gets no port label: Magic's extresist fails on a net that
    # holds ports of two names.
    foreach label [dict get $facts labels] {
        lassign $label text layer
        if {$text in $ports || $text in $stub_nets || ![dict exists $split_names $text]} continue
        set rect [internal_rect $units $top_scale $label]
        dict set drives $text.label [list $text {*}[centre $rect]]
        lappend port_labels [list $text $layer {*}$rect]
    }

    # Spiral terminals and rppd heads' strip ends need nodes of their own,
    # and the pins keep theirs.
    set fixed $pins
    dict for {index id} $head_ids {
        dict set fixed $id 1
    }
    dict for {instance by_side} $terminal {
        dict for {side id} $by_side {
            dict set fixed $id 1
        }
    }
    set probing [probe_points $port_labels $drives $fixed $pins]
    dict create drives $drives pins $pins terminal $terminal heads $head_ids \
        probes [dict get $probing probes] named [dict get $probing named] \
        port_labels [dict get $probing port_labels] \
        name_labels [concat [dict get $probing name_labels] $head_labels]
}

# every net name of the split view, as a dict
proc split_net_names {split} {
    set names [dict create {*}[concat {*}[lmap name [dict get $split ports] {list $name 1}]]]
    foreach words [dict get $split devices] {
        foreach word [lrange $words 1 end] {
            dict set names $word 1
        }
    }
    foreach element [concat [dict get $split caps] [dict get $split resistors]] {
        dict set names [lindex $element 0] 1
        dict set names [lindex $element 1] 1
    }
    return $names
}

# Net of each rppd head as the split view names it. The heads come in
# pairs, one rppd each. A head whose placed net the split view does not
# name, because a short joined it to another, takes the other terminal of
# the split view's rppd that holds its partner's net.
proc head_nets {heads split names} {
    set resistors {}
    foreach words [dict get $split devices] {
        set plain [lmap word [lrange $words 1 end] {if {[string match *=* $word]} continue else {set word}}]
        if {[lindex $plain end] eq "rppd"} {
            lappend resistors [lrange $plain 0 1]
        }
    }
    if {[llength $heads] % 2} {
        fail "rppd heads come in pairs, got [llength $heads]"
    }
    set nets {}
    foreach {one two} $heads {
        set pair [list [lindex $one 0] [lindex $two 0]]
        foreach net $pair partner [lreverse $pair] {
            if {[dict exists $names $net]} {
                lappend nets $net
                continue
            }
            set found ""
            foreach terminals $resistors {
                set at [lsearch -exact $terminals $partner]
                if {$at >= 0} {
                    set found [lindex $terminals [expr {1 - $at}]]
                }
            }
            if {$found eq ""} {
                fail "rppd head on $net matches no rppd of the split view"
            }
            lappend nets $found
        }
    }
    return $nets
}

# Magic's extresist names every drive point of a net after the net, and a
# resistor end on that name is placed by its other end, which fails where
# two drive points lie about as near. So the first point of each net and the
# block's pins are its drive points, each other fixed point is named by a
# label of its own that is no port (two port names on one net crash
# extresist, a plain label gives a node of its name), and every other point
# is a probe, taken as the network node nearest to it. The port labels run
# in step with the drives.
#   fixed: ids that need a node of their own; pins: the block's pins
proc probe_points {port_labels drives fixed pins} {
    set probes {}
    set named {}
    set first_port {}
    set kept_labels {}
    set name_labels {}
    foreach label $port_labels id [dict keys $drives] {
        set net [lindex $label 0]
        if {![dict exists $first_port $net] || [dict exists $pins $id]} {
            dict set first_port $net $id
            lappend kept_labels $label
        } elseif {[dict exists $fixed $id]} {
            set name point_[string map {. _} $id]
            dict set named $id $name
            lappend name_labels [lreplace $label 0 0 $name]
        } else {
            dict set probes $id 1
        }
    }
    dict create probes $probes named $named port_labels $kept_labels name_labels $name_labels
}

# ---------------------------------------------------------------- naming

# net of an extresist node name
proc node_net {name} {
    regsub {\.[nt][0-9]+$} $name ""
}

# Names the nodes of the extresist network. Every port label placed in the
# resistance view is a drive point named after its net, so a net with
# several gets several nodes of one name; each is matched to its label by
# position, and each resistor end on such a name to the nearest of them.
#   drives: id -> {net x y}, in internal units
# Returns dict nodes (id -> {net x y cap}) and edges ({a b ohm}).
proc name_network {resext drives tolerance probes reach {named {}}} {
    set nodes {}
    set by_net {}
    set net_of_name {}
    dict for {id drive} $drives {
        if {[dict exists $probes $id]} continue
        set name [expr {[dict exists $named $id] ? [dict get $named $id] : [lindex $drive 0]}]
        dict lappend by_net $name $id
        dict set net_of_name $name [lindex $drive 0]
    }
    set matched {}
    set at_name {}
    dict for {name places} [dict get $resext nodes] {
        if {![dict exists $by_net $name]} {
            if {[llength $places] > 1} {
                fail "resistance extraction gives node $name [llength $places] times"
            }
            lassign [lindex $places 0] cap x y
            set net [node_net $name]
            if {[dict exists $net_of_name $net]} {
                set net [dict get $net_of_name $net]
            }
            dict set nodes $name [list $net $x $y $cap]
            continue
        }
        foreach place $places {
            lassign $place cap x y
            set best ""
            set distance 0
            foreach id [dict get $by_net $name] {
                lassign [dict get $drives $id] net dx dy
                set d [expr {hypot($x - $dx, $y - $dy)}]
                if {$best eq "" || $d < $distance} {
                    set best $id
                    set distance $d
                }
            }
            if {$distance > $tolerance} {
                fail "drive node $name at ($x, $y) matches no port label placed on it"
            }
            if {[dict exists $matched $best]} {
                fail "two drive nodes of $name match the port label $best"
            }
            dict set matched $best 1
            dict set nodes $best [list [dict get $net_of_name $name] $x $y $cap]
            dict lappend at_name $name $best
        }
    }
    dict for {id drive} $drives {
        if {![dict exists $matched $id] && ![dict exists $probes $id]} {
            fail "port label $id ([lindex $drive 0]) gives no node in the resistance extraction"
        }
    }

    # each probe takes over the nearest node of its net
    set alias {}
    dict for {id drive} $drives {
        if {![dict exists $probes $id]} continue
        lassign $drive net px py
        set best ""
        dict for {name node} $nodes {
            lassign $node node_name x y
            if {[node_net $node_name] ne $net || [dict exists $drives $name] || [dict exists $alias $name]} continue
            set d [expr {hypot($x - $px, $y - $py)}]
            if {$best eq "" || $d < $distance} {
                set best $name
                set distance $d
            }
        }
        if {$best eq "" || $distance > $reach} {
            fail "probe $id of net $net lies [expr {$best eq "" ? "on" : "[format %.2f [expr {$distance/($reach/$::probe_um)}]] um from"}] no node of the resistance extraction"
        }
        dict set nodes $id [dict get $nodes $best]
        dict unset nodes $best
        dict set alias $best $id
        puts [format "extract: probe %-18s at the node %.2f um away" $id [expr {$distance*$::probe_um/$reach}]]
    }

    set edges {}
    foreach resistor [dict get $resext resistors] {
        lassign $resistor a b r
        if {$a eq $b} {
            if {![dict exists $at_name $a] || [llength [dict get $at_name $a]] != 2} {
                fail "resistor $a - $b cannot be placed"
            }
            lappend edges [list {*}[dict get $at_name $a] $r]
            continue
        }
        set ids [lmap end [list $a $b] other [list $b $a] {
            if {[dict exists $alias $other]} {
                set other [dict get $alias $other]
            }
            if {[dict exists $alias $end]} {
                dict get $alias $end
            } else {
                resolve_end $end $other $at_name $nodes $resext
            }
        }]
        lassign $ids ia ib
        if {$ia eq $ib} continue
        if {[lindex [dict get $nodes $ia] 0] ne [lindex [dict get $nodes $ib] 0]} {
            fail "resistor $a - $b joins two nets"
        }
        lappend edges [list $ia $ib $r]
    }
    dict create nodes $nodes edges $edges alias $alias
}

# Each rppd head's poly, parted from its contacts and named rhead_N, stands
# for the strip end beside the head: its nodes become that drive point and
# any resistor inside the head goes, since the kit's model holds the head.
#   heads: number -> drive id of the strip end
proc merge_heads {network heads} {
    set nodes [dict get $network nodes]
    set alias [dict get $network alias]
    dict for {index id} $heads {
        dict set alias rhead_$index $id
        dict for {name node} $nodes {
            if {[node_net [lindex $node 0]] eq "rhead_$index"} {
                dict set alias $name $id
                dict unset nodes $name
            }
        }
    }
    set edges {}
    foreach edge [dict get $network edges] {
        lassign $edge a b r
        set ends [lmap end [list $a $b] {expr {[dict exists $alias $end] ? [dict get $alias $end] : $end}}]
        if {[lindex $ends 0] eq [lindex $ends 1]} continue
        foreach end $ends {
            if {![dict exists $nodes $end]} {
                fail "resistor $a - $b reaches the rppd head [lindex [lsearch -inline -regexp [list $a $b] {^rhead_}] 0] from outside it"
            }
        }
        lappend edges [list {*}$ends $r]
    }
    dict create nodes $nodes edges $edges alias $alias
}

proc resolve_end {end other at_name nodes resext} {
    if {![dict exists $at_name $end]} {
        if {![dict exists $nodes $end]} {
            fail "resistor end $end is no node of the resistance extraction"
        }
        return $end
    }
    set ids [dict get $at_name $end]
    if {[llength $ids] == 1} {
        return [lindex $ids 0]
    }
    if {[dict exists $at_name $other] && [llength [dict get $at_name $other]] > 1} {
        fail "resistor between drive nodes of $end and $other cannot be placed"
    }
    if {[dict exists $at_name $other]} {
        set other [lindex [dict get $at_name $other] 0]
    }
    lassign [dict get $nodes $other] net x y
    set ranked [lsort -real -index 1 [lmap id $ids {
        lassign [dict get $nodes $id] n dx dy
        list $id [expr {hypot($x - $dx, $y - $dy)}]
    }]]
    lassign [lindex $ranked 0] best near
    set next [lindex $ranked 1 1]
    # Pins of one port are all tied to its node by the ties, so an end
    # placed at the wrong one of them moves by the ties' resistance only.
    set pins_only [expr {[llength [lsearch -all -not -glob $ids *.pin*]] == 0}]
    if {!$pins_only && $next < 3.0*$near} {
        fail "resistor end $end next to $other lies as near to two of its drive nodes"
    }
    return $best
}

# ---------------------------------------------------------------- reduction

# drive points and device terminals
proc kept_nodes {drives devices ground} {
    set kept {}
    dict for {id drive} $drives {
        dict set kept $id 1
    }
    foreach device $devices {
        foreach id [lindex $device 1] {
            dict set kept $id 1
        }
    }
    dict unset kept $ground
    dict keys $kept
}

# net of every node and drive point
proc node_nets {network drives} {
    set net_of {}
    dict for {id node} [dict get $network nodes] {
        dict set net_of $id [lindex $node 0]
    }
    dict for {id drive} $drives {
        dict set net_of $id [lindex $drive 0]
    }
    return $net_of
}

# kept nodes by net
proc group_by_net {kept net_of} {
    set result {}
    foreach id $kept {
        dict lappend result [dict get $net_of $id] $id
    }
    return $result
}

# Reduces the network of every net to its kept nodes by eliminating the
# others one by one, fewest neighbours first (exact for resistance between
# kept nodes). Each eliminated node hands its weight to its neighbours in
# proportion to their conductance to it.
#   kept: list of node ids
# Returns dict pairs ({a b siemens}) and weights (id -> weight).
proc reduce_network {network kept} {
    global r_floor g_floor
    array set adjacent {}
    array set weight {}
    dict for {id node} [dict get $network nodes] {
        set adjacent($id) {}
        set weight($id) [expr {max(0.0, [lindex $node 3])}]
    }
    foreach edge [dict get $network edges] {
        lassign $edge a b r
        set g [expr {1.0/max($r, $r_floor)}]
        dict set adjacent($a) $b [expr {[dict exists $adjacent($a) $b] ? [dict get $adjacent($a) $b] + $g : $g}]
        dict set adjacent($b) $a [expr {[dict exists $adjacent($b) $a] ? [dict get $adjacent($b) $a] + $g : $g}]
    }
    array set keep {}
    foreach id $kept {
        if {![info exists adjacent($id)]} {
            set adjacent($id) {}
            set weight($id) 0.0
        }
        set keep($id) 1
    }

    array set bucket {}
    foreach id [array names adjacent] {
        if {![info exists keep($id)]} {
            lappend bucket([dict size $adjacent($id)]) $id
        }
    }
    while 1 {
        set victim ""
        foreach degree [lsort -integer [array names bucket]] {
            while {[llength $bucket($degree)]} {
                set id [lindex $bucket($degree) end]
                set bucket($degree) [lrange $bucket($degree) 0 end-1]
                if {[info exists adjacent($id)] && [dict size $adjacent($id)] == $degree} {
                    set victim $id
                    break
                }
            }
            if {![llength $bucket($degree)]} {
                unset bucket($degree)
            }
            if {$victim ne ""} break
        }
        if {$victim eq ""} break

        set around $adjacent($victim)
        unset adjacent($victim)
        set total 0.0
        dict for {u g} $around {
            set total [expr {$total + $g}]
            dict unset adjacent($u) $victim
        }
        set others [dict keys $around]
        if {$total > 0.0} {
            foreach u $others {
                set weight($u) [expr {$weight($u) + $weight($victim)*[dict get $around $u]/$total}]
            }
        }
        set count [llength $others]
        for {set i 0} {$i < $count} {incr i} {
            set a [lindex $others $i]
            set ga [dict get $around $a]
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set b [lindex $others $j]
                set g [expr {$ga*[dict get $around $b]/$total}]
                dict set adjacent($a) $b [expr {[dict exists $adjacent($a) $b] ? [dict get $adjacent($a) $b] + $g : $g}]
                dict set adjacent($b) $a [expr {[dict exists $adjacent($b) $a] ? [dict get $adjacent($b) $a] + $g : $g}]
            }
        }
        foreach u $others {
            if {![info exists keep($u)]} {
                lappend bucket([dict size $adjacent($u)]) $u
            }
        }
        unset weight($victim)
    }

    set pairs {}
    foreach a $kept {
        dict for {b g} $adjacent($a) {
            if {[string compare $a $b] < 0 && $g >= $g_floor} {
                lappend pairs [list $a $b $g]
            }
        }
    }
    set weights {}
    foreach id $kept {
        dict set weights $id $weight($id)
    }
    dict create pairs $pairs weights $weights
}

# nodes joined to a start node through the pairs, as a dict
proc joined_piece {pairs start} {
    set piece [dict create $start 1]
    set grown 1
    while {$grown} {
        set grown 0
        foreach pair $pairs {
            lassign $pair p q
            if {[dict exists $piece $p] != [dict exists $piece $q]} {
                dict set piece $p 1
                dict set piece $q 1
                set grown 1
            }
        }
    }
    return $piece
}

# Every net must be one piece through its resistors: a net whose points the
# resistance extraction leaves apart has no resistor where the layout has one.
proc check_joined {kept_by_net pairs} {
    dict for {net ids} $kept_by_net {
        if {[llength $ids] < 2} continue
        set group [joined_piece $pairs [lindex $ids 0]]
        foreach id $ids {
            if {![dict exists $group $id]} {
                fail "no resistor joins $id to [lindex $ids 0] on net $net"
            }
        }
    }
}

# resistance between two nodes of a network of {a b siemens} pairs
proc effective_resistance {pairs a b} {
    set names {}
    foreach pair $pairs {
        lassign $pair p q
        dict set names $p 1
        dict set names $q 1
    }
    foreach node [list $a $b] {
        if {![dict exists $names $node]} {
            error "node $node is not in the network"
        }
    }
    if {$a eq $b} {
        return 0.0
    }
    if {![dict exists [joined_piece $pairs $b] $a]} {
        error "nodes $a and $b are not joined"
    }
    parasitics::effective [lmap pair $pairs {
        lassign $pair p q g
        if {$g == 0.0} continue
        list $p $q [expr {1.0/$g}]
    }] $a $b
}

# ---------------------------------------------------------------- node names

proc clean_name {name} {
    string map {. _ / _ # ""} $name
}

# Written name of every kept node: a pin takes its port's name, a net's own
# label the net's, and any other node its id with dots and slashes turned
# to underscores and hashes dropped.
proc node_names {kept pins net_of ground} {
    set names [dict create $ground $ground]
    set used [dict create $ground 1]
    foreach id [lsort $kept] {
        if {[dict exists $pins $id] && [dict get $pins $id] ne $ground} {
            set name [dict get $pins $id]
        } elseif {[string match *.label $id]} {
            set name [dict get $net_of $id]
        } else {
            set name [clean_name $id]
        }
        if {[dict exists $used $name]} {
            fail "two nodes are named $name"
        }
        dict set used $name 1
        dict set names $id $name
    }
    return $names
}
