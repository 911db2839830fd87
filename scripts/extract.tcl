# ============================================================================
# extract.tcl    own R-C extraction of cps_5g8_n67 for sign-off
# ============================================================================

package require Tcl 8.6
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib inductance.tcl]
source [file join $root lib spiral.tcl]
source [file join $root lib coupling.tcl]

# frequency and filament count of the spirals' path values, as the sizing's
set fn 5.8e9
set path_filaments 7

# Each Magic run is stopped past this time-out, some forty times its normal
# run, so the three block runs together stay below the make step's own
# time-out and a hang fails here, with the run's name.
set limit 240

# A spiral terminal closer than this to a pin of its own net shares the
# pin's node, um.
set merge_um 10.0

# Farthest a probe point may lie from the network node that stands for it,
# um. Probes sit on wide TopMetal1 and TopMetal2, where extresist's nodes
# lie up to some 25 um apart; 30 um of an 11 um wide TopMetal1 spine is
# about 50 mohm.
set probe_um 30.0

# largest relative difference of a net's capacitance from the C-only total
set cap_tolerance 0.02

# tie from the GND port to each GND pin, ohm
set pin_tie 1e-3

# rm7 strip that parts a spiral half from its feed in the split view, um
set cut_um 0.05

# extresist resistors below this are taken at this value, ohm
set r_floor 1e-6

# conductance below this after reduction is left open, siemens
set g_floor 1e-9

proc fail {message} {
    if {[info exists ::extract_library]} {
        error "extract: $message"
    }
    puts stderr "extract: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc read_json {path} {
    set text [read_text $path]
    if {[catch {json::json2dict $text} data]} {
        fail "$path is not JSON: $data"
    }
    return $data
}

# SPICE number with an optional scale suffix
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> value suffix]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    expr {$value*[dict get $scales [string tolower $suffix]]}
}

# ---------------------------------------------------------------- magic

# Runs one Magic script in its own folder. The script is wrapped so that an
# error inside it, which Magic would end with status 0, leaves no done file.
proc run_magic {name work body} {
    global env limit
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set rc $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
    file delete [file join $work done]
    set channel [open [file join $work extract.tcl] w]
    puts $channel "if {\[catch {\n$body\n} message\]} {\n    puts \"extract script: \$message\"\n} else {\n    close \[open done w\]\n}\nquit -noprompt"
    close $channel

    set log [file join $work magic.log]
    set command "cd '$work' && exec timeout --kill-after=10 $limit magic -dnull -noconsole -rcfile '$rc' extract.tcl"
    if {[catch {exec sh -c "$command < /dev/null > magic.log 2>&1"} message options]} {
        lassign [dict get $options -errorcode] failure process code
        if {$failure eq "CHILDSTATUS" && $code in {124 137}} {
            fail "magic ran past its $limit s time-out in the $name run, see $log"
        }
        fail "magic failed in the $name run, see $log: $message"
    }
    if {![file exists [file join $work done]]} {
        fail "magic stopped in the $name run, see $log"
    }
    return $log
}

# a fresh copy of the Magic view, so every run writes its .ext files apart
proc copy_view {view work} {
    file delete -force $work
    file mkdir $work
    set cells [glob -nocomplain -directory $view *.mag]
    if {![llength $cells]} {
        fail "no Magic cells in $view"
    }
    foreach cell $cells {
        file copy $cell $work
    }
}

proc ext2spice_lines {out {extresist 0}} {
    set lines "ext2spice format ngspice\next2spice cthresh 0\n"
    append lines [expr {$extresist ? "ext2spice rthresh 0\n" : "ext2spice rthresh infinite\n"}]
    append lines "ext2spice hierarchy off\next2spice subcircuit top on\next2spice scale off\n"
    if {$extresist} {
        append lines "ext2spice extresist on\n"
    }
    append lines "ext2spice -o $out\n"
}

# ---------------------------------------------------------------- magic views

# dict: scale {a b}, labels {text layer x1 y1 x2 y2} in file units,
# uses {cell id transform}
proc read_mag {path} {
    set scale {1 1}
    set labels {}
    set uses {}
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            magscale {
                set scale [lrange $words 1 2]
            }
            use {
                lappend uses [list [lindex $words 1] [lindex $words 2] {1 0 0 0 1 0}]
            }
            transform {
                if {![llength $uses]} {
                    fail "$path: transform before any use"
                }
                lset uses end 2 [lrange $words 1 6]
            }
            rlabel - flabel {
                set rest [lrange $words 2 end]
                if {[lindex $rest 0] eq "s"} {
                    set rest [lrange $rest 1 end]
                }
                lassign $rest x1 y1 x2 y2
                if {![string is integer -strict $x1] || ![string is integer -strict $y2]} {
                    fail "$path: label line not understood: $line"
                }
                lappend labels [list [lindex $words end] [lindex $words 1] $x1 $y1 $x2 $y2]
            }
        }
    }
    dict create scale $scale labels $labels uses $uses
}

# Children of a spiral cell, by their role in the two derived views.
proc child_role {name} {
    foreach {pattern role} {
        {_quarter_.*$}       core
        {_cross_[0-9]+$}     core
        {_shield_sector_.*$} core
        {_ring_tie$}         tie
        {_ring_metal$}       ring
        {_ring_via$}         ring
        {_lead$}             lead
        {_lb_tie$}           stack
        {_lb_stack$}         stack
    } {
        if {[regexp $pattern $name]} {
            return $role
        }
    }
    return ""
}

# Facts of the block's extraction view: labels, ext-only labels, spirals
# with their lead cuts, and the child cells to drop or add so that a
# spiral cell carries the drawn view's connections.
proc view_facts {view facts_dir block} {
    set ext [read_mag [file join $view ${block}_ext.mag]]
    set drawn [read_mag [file join $view $block.mag]]
    set drawn_texts [lmap label [dict get $drawn labels] {lindex $label 0}]
    set ext_only {}
    set labels {}
    foreach label [dict get $ext labels] {
        if {[lindex $label 0] ni $drawn_texts} {
            lappend ext_only $label
        } else {
            lappend labels $label
        }
    }

    set spirals {}
    set cells {}
    foreach use [dict get $ext uses] {
        lassign $use cell id
        if {![regexp {^(.*)_ext$} $cell -> base]} continue
        set json [file join $facts_dir $base.json]
        if {![file exists $json]} continue
        lappend spirals $id [dict create cell $cell base $base]
        if {[dict exists $cells $cell]} continue
        dict set cells $cell [spiral_cell $view $cell $base [read_json $json]]
    }
    if {![llength $spirals]} {
        fail "no spiral cell with facts in $facts_dir found in ${block}_ext"
    }
    dict create scale [dict get $ext scale] labels $labels ext_only $ext_only \
        spirals $spirals cells $cells
}

proc spiral_cell {view cell base facts} {
    set ext_children [lmap use [dict get [read_mag [file join $view $cell.mag]] uses] {
        list [lindex $use 0] [lindex $use 1]
    }]
    set drawn_uses [dict get [read_mag [file join $view $base.mag]] uses]
    set ext_names [lmap child $ext_children {lindex $child 0}]
    set drawn_names [lmap use $drawn_uses {lindex $use 0}]

    set drop {}
    set add {}
    set core {}
    set lead ""
    foreach child $ext_children {
        lassign $child name id
        set role [child_role $name]
        if {$role eq ""} {
            fail "child $name of spiral cell $cell has no known role"
        }
        if {$role in {core tie}} {
            lappend core $id
        }
        if {$role eq "lead"} {
            if {$lead ne ""} {
                fail "spiral cell $cell holds two lead cells"
            }
            set lead $name
        }
        # the mid-length cut belongs to the extraction view
        if {$name ni $drawn_names && ![string match *_cut $name]} {
            lappend drop $id
        }
    }
    foreach use $drawn_uses {
        lassign $use name id transform
        if {$name in $ext_names || "${name}_cut" in $ext_names} continue
        if {[child_role $name] eq ""} {
            fail "child $name of spiral cell $base has no known role"
        }
        if {$transform ne {1 0 0 0 1 0}} {
            fail "child $name of spiral cell $base is placed with transform $transform, only identity is handled"
        }
        lappend add $name
    }
    if {$lead eq ""} {
        fail "spiral cell $cell holds no lead cell"
    }

    # Both leads leave the IND boundary through its bottom flat.
    set bottom [tcl::mathfunc::min {*}[lmap point [dict get $facts ind] {lindex $point 1}]]
    set flat [lmap point [dict get $facts ind] {
        if {abs([lindex $point 1] - $bottom) > 1e-6} continue
        lindex $point 0
    }]
    set width [dict get $facts lead_width]
    set cuts {}
    foreach side {LA LB} key {la_end lb_end} {
        set x [dict get $facts $key x]
        set y [dict get $facts $key y]
        if {$x - $width/2.0 < [tcl::mathfunc::min {*}$flat] || $x + $width/2.0 > [tcl::mathfunc::max {*}$flat]
                || $y >= $bottom} {
            fail "lead $side of $base does not leave the IND boundary through its bottom flat"
        }
        lappend cuts $side [list $x $width $bottom]
    }
    set box [dict get $facts bbox]
    dict create lead $lead drop $drop add $add core $core cuts $cuts \
        bbox [list [dict get $box x0] [dict get $box y0] [dict get $box x1] [dict get $box y1]]
}

# box command in microns
proc box_um {x0 y0 x1 y1} {
    format "box values %.4fum %.4fum %.4fum %.4fum" $x0 $y0 $x1 $y1
}

# commands that give each spiral cell the drawn view's children
proc swap_lines {cells} {
    set lines ""
    dict for {cell facts} $cells {
        append lines "load $cell -silent\n"
        foreach id [dict get $facts drop] {
            append lines "select cell $id\ndelete\n"
        }
        foreach name [dict get $facts add] {
            append lines "box values 0 0 0 0\ngetcell $name child 0 0 parent 0 0\n"
        }
    }
    return $lines
}

# Split view: the drawn connections, each lead parted from its feed at the
# IND boundary by a thin rm7 strip, with the spiral half above it labelled.
proc split_script {facts block} {
    global cut_um
    set body "path search \[pwd\]\nload ${block}_ext -silent\nunits microns\n"
    append body [swap_lines [dict get $facts cells]]
    dict for {cell spiral} [dict get $facts cells] {
        append body "load [dict get $spiral lead] -silent\n"
        dict for {side cut} [dict get $spiral cuts] {
            lassign $cut x width y
            append body [box_um [expr {$x - $width/2.0}] $y [expr {$x + $width/2.0}] [expr {$y + $cut_um}]] "\npaint rm7\n"
            append body [box_um [expr {$x - 0.1}] [expr {$y + 0.1}] [expr {$x + 0.1}] [expr {$y + 0.3}]] "\nlabel cut_$side c m7\n"
        }
    }
    append body "load ${block}_ext -silent\n" [erase_lines [dict get $facts scale] [dict get $facts ext_only]]
    append body "select top cell\nextract do capacitance\nextract do coupling\nextract all\n"
    append body [ext2spice_lines ${block}_ext.spice]
}

# label erasing commands; label rects in file units of the given magscale
proc erase_lines {scale labels} {
    lassign $scale a b
    set lines "units internal\nlassign \[tech lambda\] l1 l2\nset scale \[expr {double($a*\$l2)/($b*\$l1)}\]\n"
    foreach label $labels {
        lassign $label text layer x1 y1 x2 y2
        append lines "box values \[expr {round($x1*\$scale)}\] \[expr {round($y1*\$scale)}\]" \
            " \[expr {round($x2*\$scale)}\] \[expr {round($y2*\$scale)}\]\nerase labels\n"
    }
    return $lines
}

# Resistance view, first run: the drawn connections without the spiral
# cores, shield fingers and ring ties, each lead ended at the IND boundary
# with a marker label, flattened and saved.
proc resist_prepare_script {facts block} {
    set body "path search \[pwd\]\nload ${block}_ext -silent\nunits microns\n"
    append body [swap_lines [dict get $facts cells]]
    # The fill-blocking markers are erased first: cut into the ring's tiles
    # after flattening, they leave extresist a finer split of the ring's
    # 45 degree sides, which raised the ring's resistance from 4.8 to 10 ohm.
    append body "tech unlock *\n"
    dict for {cell spiral} [dict get $facts cells] {
        append body "load $cell -silent\n"
        lassign [dict get $spiral bbox] x0 y0 x1 y1
        append body [box_um $x0 $y0 $x1 $y1] "\n"
        foreach type {obsactive obspoly obsm1 obsm2 obsm3 obsm4 obsm5 obsm6 obsm7 pblock} {
            append body "erase $type\n"
        }
        foreach id [dict get $spiral core] {
            if {$id in [dict get $spiral drop]} continue
            append body "select cell $id\ndelete\n"
        }
        append body "load [dict get $spiral lead] -silent\n"
        dict for {side cut} [dict get $spiral cuts] {
            lassign $cut x width y
            append body [box_um [expr {$x - $width/2.0}] $y [expr {$x + $width/2.0}] 0.0] "\nerase m7\n"
            append body [box_um [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] $y] "\nlabel stub_$side c m7\n"
        }
    }
    append body "load ${block}_ext -silent\nflatten ${block}_res\nload ${block}_res -silent\nsave ${block}_res\n"
    append body "set channel \[open units.txt w\]\nunits microns\nbox values 0 0 1um 1um\nunits internal\n"
    append body "puts \$channel \"internal_per_um \[lindex \[box values\] 2\]\"\nputs \$channel \"tech_lambda \[tech lambda\]\"\nclose \$channel\n"
}

# Resistance view, second run: labels replaced by one port label at each
# point that needs a node, then C extraction (for the node weights) and
# extresist of every net but the substrate.
proc resist_extract_script {block erase ports} {
    set body "path search \[pwd\]\nload ${block}_res -silent\nunits internal\n"
    foreach rect $erase {
        append body "box values $rect\nerase labels\n"
    }
    foreach port $ports {
        lassign $port text layer x1 y1 x2 y2
        append body "box values $x1 $y1 $x2 $y2\nlabel $text c $layer\nport make\n"
    }
    append body "select top cell\nextract do capacitance\nextract do coupling\nextract all\n"
    append body "set channel \[open ${block}_res.ext\]\nset substrate \"\"\n"
    append body "regexp -line {^substrate \"(\[^\"\]+)\"} \[read \$channel\] -> substrate\nclose \$channel\n"
    append body "if {\$substrate ne \"\"} {\n    extresist ignore \$substrate\n}\nextresist all\n"
    append body [ext2spice_lines ${block}_res.spice 1]
}

# ---------------------------------------------------------------- parse

# dict: ports, devices (word lists), caps ({a b farad}), resistors
# ({a b ohm}); resistors are an error unless allowed
proc parse_raw {raw {allow_resistors 0}} {
    set text [string map {"\n+" " "} [read_text $raw]]
    set ports {}
    set devices {}
    set caps {}
    set resistors {}
    set subckt 0
    foreach line [split $text \n] {
        # Magic marks some nodes with a trailing "$ **FLOATING" comment
        set line [string trim [regsub {\$.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        switch -glob -- $head {
            .subckt { set ports [lrange $words 2 end]; incr subckt }
            .ends   {}
            .end    {}
            c* {
                if {[llength $words] != 4} {
                    fail "capacitor line not understood: $line"
                }
                lassign $words name a b value
                if {[catch {spice_number $value} c]} {
                    fail "capacitor value not understood: $line"
                }
                lappend caps [list $a $b $c]
            }
            r* {
                if {!$allow_resistors} {
                    fail "resistor in a C-only netlist: $line"
                }
                if {[llength $words] != 4} {
                    fail "resistor line not understood: $line"
                }
                lassign $words name a b value
                if {[catch {spice_number $value} r] || $r < 0} {
                    fail "resistor value not understood: $line"
                }
                lappend resistors [list $a $b $r]
            }
            x* { lappend devices $words }
            default {
                fail "extracted line not understood: $line"
            }
        }
    }
    if {$subckt != 1} {
        fail "expected one subcircuit in $raw, found $subckt"
    }
    dict create ports $ports devices $devices caps $caps resistors $resistors
}

# extresist's patch file: dict nodes (name -> list of {cap x y}), resistors
# ({a b ohm})
proc parse_resext {path} {
    set nodes {}
    set resistors {}
    set scale 0
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^scale (\S+) (\S+) (\S+)$} $line]} {
            incr scale
            continue
        }
        if {[regexp {^killnode "[^"]+"$} $line] || [regexp {^device } $line]} continue
        if {[regexp {^rnode "([^"]+)" \S+ (\S+) (-?\d+) (-?\d+) \S+$} $line -> name cap x y]} {
            if {![string is double -strict $cap]} {
                fail "resistance extraction node not understood: $line"
            }
            dict lappend nodes $name [list $cap $x $y]
            continue
        }
        if {[regexp {^resist "([^"]+)" "([^"]+)" (\S+)$} $line -> a b value]} {
            if {![string is double -strict $value] || $value < 0} {
                fail "resistance extraction resistor not understood: $line"
            }
            lappend resistors [list $a $b $value]
            continue
        }
        fail "resistance extraction line not understood: $line"
    }
    if {$scale != 1} {
        fail "$path holds $scale scale lines, expected one"
    }
    dict create nodes $nodes resistors $resistors
}

# net of an extresist node name
proc node_net {name} {
    regsub {\.[nt][0-9]+$} $name ""
}

# ---------------------------------------------------------------- resistor network

# Names the nodes of the extresist network. Every port label placed in the
# resistance view is a drive point named after its net, so a net with
# several gets several nodes of one name; each is matched to its label by
# position, and each resistor end on such a name to the nearest of them.
#   drives: id -> {net x y}, in internal units
# Returns dict nodes (id -> {net x y cap}) and edges ({a b ohm}).
proc name_network {resext drives tolerance probes reach} {
    set nodes {}
    set by_net {}
    dict for {id drive} $drives {
        if {[dict exists $probes $id]} continue
        dict lappend by_net [lindex $drive 0] $id
    }
    set matched {}
    set at_name {}
    dict for {name places} [dict get $resext nodes] {
        if {![dict exists $by_net $name]} {
            if {[llength $places] > 1} {
                fail "resistance extraction gives node $name [llength $places] times"
            }
            lassign [lindex $places 0] cap x y
            dict set nodes $name [list [node_net $name] $x $y $cap]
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
            dict set nodes $best [list $name $x $y $cap]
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
    # only the piece that holds b
    set piece [dict create $b 1]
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
    if {![dict exists $piece $a]} {
        error "nodes $a and $b are not joined"
    }
    set pairs [lmap pair $pairs {
        if {![dict exists $piece [lindex $pair 0]]} continue
        set pair
    }]
    set names $piece
    # conductance matrix with b as reference, solved for a unit current into a
    set index {}
    foreach name [dict keys $names] {
        if {$name ne $b} {
            dict set index $name [dict size $index]
        }
    }
    set n [dict size $index]
    set matrix [lrepeat $n [lrepeat [expr {$n + 1}] 0.0]]
    foreach pair $pairs {
        lassign $pair p q g
        foreach {u v} [list $p $q $q $p] {
            if {$u eq $b} continue
            set i [dict get $index $u]
            lset matrix $i $i [expr {[lindex $matrix $i $i] + $g}]
            if {$v ne $b} {
                set j [dict get $index $v]
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $g}]
            }
        }
    }
    lset matrix [dict get $index $a] $n 1.0
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-30} {
            error "nodes $a and $b are not joined"
        }
        set row [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $k]
        lset matrix $k $row
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set f [expr {[lindex $matrix $i $k]/[lindex $matrix $k $k]}]
            if {$f == 0.0} continue
            for {set j $k} {$j <= $n} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $f*[lindex $matrix $k $j]}]
            }
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $n]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j]*[lindex $x $j]}]
        }
        lset x $i [expr {$sum/[lindex $matrix $i $i]}]
    }
    lindex $x [dict get $index $a]
}

# ---------------------------------------------------------------- capacitance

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

# ---------------------------------------------------------------- spiral alone

# One spiral's extraction view in a labelled wrapper: prints each half's
# capacitance to everything but the other half, and half to half, in fF.
proc spiral_halves {gds facts work} {
    set name [dict get $facts name]
    set la [dict get $facts la_end]
    set lb [dict get $facts lb_end]
    set ring [expr {([dict get $facts ring_inner_apothem] + [dict get $facts ring_outer_apothem])/2.0}]
    set body "gds readonly true\ngds read [file normalize $gds]\nunits microns\nload ${name}_wrap -silent\n"
    append body "box values 0um 0um 0um 0um\ngetcell ${name}_ext 0 child 0 0 parent 0um 0um\n"
    foreach {text layer x y} [list LA m7 [dict get $la x] [dict get $la y] LB m7 [dict get $lb x] [dict get $lb y] \
            GND m2 0.0 $ring] {
        append body [format "box values %.3fum %.3fum %.3fum %.3fum\npaint %s\nlabel %s c %s\nport make\n" \
            [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}] $layer $text $layer]
    }
    append body "select top cell\nextract do capacitance\nextract do coupling\nextract all\n"
    append body [ext2spice_lines ${name}_wrap.spice]
    file delete -force $work
    file mkdir $work
    run_magic spiral $work $body
    set netlist [parse_raw [file join $work ${name}_wrap.spice]]
    set result [dict create LA 0.0 LB 0.0 between 0.0]
    foreach cap [dict get $netlist caps] {
        lassign $cap a b c
        if {[lsort [list $a $b]] eq {LA LB}} {
            dict set result between [expr {[dict get $result between] + $c}]
            continue
        }
        foreach half {LA LB} {
            if {$half in [list $a $b]} {
                dict set result $half [expr {[dict get $result $half] + $c}]
            }
        }
    }
    foreach key {LA LB between} {
        puts [format "%s_c_ff = %.3f" [string tolower $key] [expr {[dict get $result $key]*1e15}]]
    }
    return $result
}

if {[info exists ::extract_library]} {
    return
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
    set start [clock milliseconds]
    run_magic reference $reference_dir "path search \[pwd\]\nload ${block}_ext -silent\nselect top cell\nextract do capacitance\nextract do coupling\nextract all\n[ext2spice_lines ${block}_ext.spice]"
    lappend timings reference [expr {[clock milliseconds] - $start}]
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
    set start [clock milliseconds]
    run_magic split $split_dir [split_script $facts $block]
    lappend timings split [expr {[clock milliseconds] - $start}]
}
set split [parse_raw [file join $split_dir ${block}_ext.spice] 1]

# Each rm7 strip is a resistor from a spiral half to its feed.
set cuts {}
foreach resistor [dict get $split resistors] {
    lassign $resistor a b r
    set half ""
    foreach end [list $a $b] other [list $b $a] {
        if {[regexp {^([^/]+)/.*/cut_(LA|LB)$} $end -> instance side]} {
            set half $end
            set feed $other
        }
    }
    if {$half eq ""} {
        fail "resistor $a - $b in the split view is no lead cut"
    }
    if {[dict exists $cuts $instance $side]} {
        fail "spiral $instance has two cuts on $side"
    }
    dict set cuts $instance $side [dict create half $half feed $feed]
}
dict for {instance spiral} [dict get $facts spirals] {
    foreach side {LA LB} {
        if {![dict exists $cuts $instance $side]} {
            fail "split view gives no cut on $side of spiral $instance"
        }
    }
}

# ---------------------------------------------------------------- resistance view

set resist_dir [file join $work resist]
if {$from eq ""} {
    copy_view $view $resist_dir
    set start [clock milliseconds]
    run_magic "resistance view" $resist_dir [resist_prepare_script $facts $block]
    lappend timings "resistance view" [expr {[clock milliseconds] - $start}]
}
set units [read_text [file join $resist_dir units.txt]]
if {![regexp -line {^internal_per_um (\d+)$} $units -> per_um]
        || ![regexp -line {^tech_lambda (\d+) (\d+)$} $units -> lambda_a lambda_b]} {
    fail "units.txt of the resistance view not understood"
}
set flat [read_mag [file join $resist_dir ${block}_res.mag]]

# file units to internal units of a magscale
proc internal {scale value} {
    global lambda_a lambda_b
    lassign $scale a b
    expr {round($value*double($a*$lambda_b)/($b*$lambda_a))}
}
proc internal_rect {scale label} {
    lassign $label text layer x1 y1 x2 y2
    lmap v [list $x1 $y1 $x2 $y2] {internal $scale $v}
}
proc centre {rect} {
    lassign $rect x1 y1 x2 y2
    list [expr {($x1 + $x2)/2.0}] [expr {($y1 + $y2)/2.0}]
}

# stub ends by spiral and side
set stubs {}
set erase {}
foreach label [dict get $flat labels] {
    set rect [internal_rect [dict get $flat scale] $label]
    lappend erase $rect
    if {[regexp {^([^.]+)\..*\.stub_(LA|LB)$} [lindex $label 0] -> instance side]} {
        dict set stubs $instance $side [list [lindex $label 1] {*}$rect]
    }
}
dict for {instance spiral} [dict get $facts spirals] {
    foreach side {LA LB} {
        if {![dict exists $stubs $instance $side]} {
            fail "resistance view holds no stub marker on $side of spiral $instance"
        }
    }
}

# Port labels: the block's pins, each spiral terminal not within merge_um
# of a pin of its own net, and the label of every other labelled net.
set merge [expr {$merge_um*$per_um}]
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
    set rect [internal_rect $top_scale $label]
    set id $text.pin[incr pin_count]
    dict set drives $id [list $text {*}[centre $rect]]
    dict set pins $id $text
    lappend port_labels [list $text $layer {*}$rect]
}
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
# A label whose net the split view names otherwise (two labels shorted
# together) gets no port label: Magic's extresist fails on a net that
# holds ports of two names.
set split_names [dict create {*}[concat {*}[lmap name [dict get $split ports] {list $name 1}]]]
foreach words [dict get $split devices] {
    foreach word [lrange $words 1 end] {
        dict set split_names $word 1
    }
}
foreach element [concat [dict get $split caps] [dict get $split resistors]] {
    dict set split_names [lindex $element 0] 1
    dict set split_names [lindex $element 1] 1
}
foreach label [dict get $facts labels] {
    lassign $label text layer
    if {$text in $ports || $text in $stub_nets || ![dict exists $split_names $text]} continue
    set rect [internal_rect $top_scale $label]
    dict set drives $text.label [list $text {*}[centre $rect]]
    lappend port_labels [list $text $layer {*}$rect]
}

# Magic's extresist names every drive point of a net after the net, and a
# resistor end on that name is placed by its other end, which fails where
# two drive points lie about as near. The block's pins stay drive points,
# far apart; every other point after the first of its net is a probe, taken
# as the network node nearest to it.
set probes {}
set first_port {}
set kept_labels {}
foreach label $port_labels id [dict keys $drives] {
    set net [lindex $label 0]
    if {[dict exists $first_port $net] && ![dict exists $pins $id]} {
        dict set probes $id 1
        continue
    }
    dict set first_port $net $id
    lappend kept_labels $label
}
set port_labels $kept_labels

if {$from eq ""} {
    set start [clock milliseconds]
    set log [run_magic resistance $resist_dir [resist_extract_script $block $erase $port_labels]]
    lappend timings resistance [expr {[clock milliseconds] - $start}]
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
set network [name_network $resext $drives [expr {1.0*$per_um}] $probes [expr {$probe_um*$per_um}]]

# ---------------------------------------------------------------- reduction

# kept nodes: drive points and device terminals
set substrate_names {sub}
set kept {}
dict for {id drive} $drives {
    dict set kept $id 1
}
# device terminals are the words between the name and the model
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
        dict set kept [lindex $ids end] 1
    }
    lappend devices [list [lindex $words 0] $ids $model $params]
}
dict unset kept $ground

# nets of the network
set net_of {}
dict for {id node} [dict get $network nodes] {
    dict set net_of $id [lindex $node 0]
}
dict for {id drive} $drives {
    dict set net_of $id [lindex $drive 0]
}
set kept_by_net {}
foreach id [dict keys $kept] {
    dict lappend kept_by_net [dict get $net_of $id] $id
}

set start [clock milliseconds]
set reduced [reduce_network $network [dict keys $kept]]
lappend timings reduction [expr {[clock milliseconds] - $start}]

# Every net must be one piece through its resistors: a net whose points the
# resistance extraction leaves apart has no resistor where the layout has one.
dict for {net ids} $kept_by_net {
    if {[llength $ids] < 2} continue
    set group [dict create [lindex $ids 0] 1]
    set grown 1
    while {$grown} {
        set grown 0
        foreach pair [dict get $reduced pairs] {
            lassign $pair a b
            if {[dict exists $group $a] != [dict exists $group $b]} {
                dict set group $a 1
                dict set group $b 1
                set grown 1
            }
        }
    }
    foreach id $ids {
        if {![dict exists $group $id]} {
            fail "no resistor joins $id to [lindex $ids 0] on net $net"
        }
    }
}

# ---------------------------------------------------------------- node names

proc clean_name {name} {
    string map {. _ / _ # ""} $name
}
set names [dict create $ground $ground]
set used [dict create $ground 1]
foreach id [lsort [dict keys $kept]] {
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
proc named {id} {
    dict get $::names $id
}
proc position {id} {
    global network drives
    if {[dict exists $drives $id]} {
        lrange [dict get $drives $id] 1 2
    } else {
        lrange [dict get $network nodes $id] 1 2
    }
}

# ---------------------------------------------------------------- capacitors

# split view nets: a spiral half sits at its terminal node, a net of the
# resistance view is spread over its kept nodes, the substrate and shield
# fingers are ground, anything else is dropped
set half_of {}
dict for {instance by_side} $cuts {
    dict for {side cut} $by_side {
        dict set half_of [dict get $cut half] [list $instance $side]
    }
}
proc split_owner {name} {
    global half_of terminal kept_by_net ground substrate_names
    if {[dict exists $half_of $name]} {
        lassign [dict get $half_of $name] instance side
        return [list node [dict get $terminal $instance $side]]
    }
    if {$name eq $ground || $name in $substrate_names || [string match *_shield_sector_* $name]} {
        return ground
    }
    if {[dict exists $kept_by_net $name]} {
        return [list net $name]
    }
    return drop
}

# weights of a net's kept nodes, normalised
proc net_weights {net} {
    global kept_by_net reduced
    set ids [dict get $kept_by_net $net]
    set total 0.0
    foreach id $ids {
        set total [expr {$total + [dict get $reduced weights $id]}]
    }
    set result {}
    foreach id $ids {
        dict set result $id [expr {$total > 0.0 ? [dict get $reduced weights $id]/$total : 1.0/[llength $ids]}]
    }
    return $result
}

proc nearest {net point} {
    global kept_by_net
    lassign $point x y
    set best ""
    foreach id [dict get $kept_by_net $net] {
        lassign [position $id] px py
        set d [expr {hypot($x - $px, $y - $py)}]
        if {$best eq "" || $d < $distance} {
            set best $id
            set distance $d
        }
    }
    return $best
}

set removed {}
dict for {instance spiral} [dict get $facts spirals] {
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
    set oa [split_owner $a]
    set ob [split_owner $b]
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
    set spread [expr {$kind eq "node" ? [dict create $what 1.0] : [net_weights $what]}]
    dict for {id w} $spread {
        if {$ob eq "ground"} {
            set other [nearest $ground [position $id]]
        } elseif {[lindex $ob 0] eq "node"} {
            set other [lindex $ob 1]
        } else {
            set other [nearest [lindex $ob 1] [position $id]]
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

# ---------------------------------------------------------------- C-only reference

# The C-only extraction is read as the netlist was before: the substrate,
# shield fingers and each ext-only label (an open spiral half) join the net
# that the drawn layout gives them, nets that reach nothing are dropped, and
# each spiral's half-to-half capacitance goes.
set rename {}
foreach label [dict get $facts ext_only] {
    lassign [centre [internal_rect $top_scale $label]] x y
    set best ""
    dict for {instance by_side} $stubs {
        dict for {side stub} $by_side {
            lassign [centre [lrange $stub 1 4]] sx sy
            set d [expr {hypot($x - $sx, $y - $sy)}]
            if {$best eq "" || $d < $distance} {
                set best [list $instance $side]
                set distance $d
            }
        }
    }
    if {$best eq "" || $distance > 5.0*$per_um} {
        fail "label [lindex $label 0] of the extraction view lies on no lead end"
    }
    dict set rename [lindex $label 0] [dict get $cuts {*}$best feed]
}
set reached $ports
foreach words [dict get $reference devices] {
    foreach word [lrange $words 1 end] {
        if {![string match *=* $word]} {
            lappend reached $word
        }
    }
}
set reference_caps {}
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
        lappend reference_caps [list $a $b $c]
    }
}
dict for {instance value} $removed {
    set pair [list [dict get $cuts $instance LA feed] [dict get $cuts $instance LB feed]]
    lappend reference_caps [list {*}$pair [expr {-$value}]]
}
set reference_totals [cap_totals $reference_caps $ground]

set written_caps {}
dict for {key c} $placed {
    lappend written_caps [list [dict get $net_of [lindex $key 0]] [dict get $net_of [lindex $key 1]] $c]
}
set written_totals [cap_totals $written_caps $ground]
set terminal_nets {}
dict for {instance by_side} $cuts {
    dict for {side cut} $by_side {
        if {[dict get $cut feed] ne $ground} {
            lappend terminal_nets [dict get $cut feed]
        }
    }
}
set cap_report [check_totals $written_totals $reference_totals $terminal_nets]

# ---------------------------------------------------------------- devices

# The resistance view must hold the C-only extraction's devices.
# A resistor's two ends may come in either order. Capacitors are compared
# by their summed area on each pair of nets, because a plate grown in
# another cell is a device of its own in the hierarchical C-only extraction
# but one with its plate in the flattened resistance view.
proc device_key {model nets params} {
    if {$model in {rppd rsil rhigh}} {
        set nets [list {*}[lsort [lrange $nets 0 1]] {*}[lrange $nets 2 end]]
    }
    if {$model in {cap_cmim cap_rfcmim}} {
        set size {}
        foreach param $params {
            lassign [split $param =] key value
            dict set size $key [spice_number $value]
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

# ---------------------------------------------------------------- spirals

# measured spirals, matched to the placement by centre
set lines {}
set instances [dict get $placement instances]
set matched {}
set cores {}
if {![dict exists $measured spirals]} {
    fail "$spirals holds no spirals"
}
foreach item [dict get $measured spirals] {
    lassign [dict get $item centre] cx cy
    set best ""
    dict for {name origin} $instances {
        if {hypot($cx - [lindex $origin 0], $cy - [lindex $origin 1]) < 1.0} {
            set best $name
        }
    }
    if {$best eq ""} {
        fail "spiral at $cx $cy matches no placed instance"
    }
    if {$best in $matched} {
        fail "two spirals measured at instance $best"
    }
    if {![dict exists $facts spirals $best]} {
        fail "placed instance $best is no spiral of $block"
    }
    lappend matched $best

    # L and R at fn of the centreline read back from the layout
    if {![dict exists $item path]} {
        fail "spiral $best: $spirals holds no centreline path for it"
    }
    if {[catch {spiral::traced [dict get $item path] $fn $path_filaments} drawn]} {
        fail "spiral $best: no path value: $drawn"
    }
    dict set cores $best [coupling::metres [dict get $item path]]
    lappend lines [format "%s %s %s %s inductor2 w=%.4gu s=%.4gu d=%.5gu nr_r=%d oxide=0 feed=%.4gu lsp=%.5gn rsp=%.5g" \
        $best [named [dict get $terminal $best LA]] [named [dict get $terminal $best LB]] $ground \
        [dict get $item w] [dict get $item s] [dict get $item d] [dict get $item nr_r] \
        [dict get $placement runs $best] [expr {[dict get $drawn L]*1e9}] [dict get $drawn R]]
}
dict for {name spiral} [dict get $facts spirals] {
    if {$name ni $matched} {
        fail "no measured spiral for instance $name"
    }
}

# ---------------------------------------------------------------- coupling

# Each spiral's read-back path, with the placed feeds and returns, gives
# the mutuals written on every inductor2 line.
if {![dict exists $placement currents]} {
    fail "$place holds no feed and return currents"
}
if {[catch {
    set mutuals [coupling::mutuals [coupling::branches $cores [dict get $placement currents]]]
    set lines [lmap line $lines {string cat $line " " [coupling::parameters [lindex $line 0] $mutuals]}]
} message]} {
    fail "coupling: $message"
}
foreach pair [dict keys $mutuals] {
    puts [format "extract: mutual %-10s %8.2f pH" $pair [expr {[dict get $mutuals $pair]*1e12}]]
}

# ---------------------------------------------------------------- write

set resistor_lines {}
foreach pair [lsort -index 0 [lsort -index 1 [dict get $reduced pairs]]] {
    lassign $pair a b g
    lappend resistor_lines [list [named $a] [named $b] [expr {1.0/$g}]]
}
set tie_lines {}
dict for {id net} $pins {
    if {$net eq $ground} {
        lappend tie_lines [list $ground [named $id] $pin_tie]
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
    puts $channel [join [list $name {*}[lmap id $ids {named $id}] $model {*}$params] " "]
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
    puts $channel [format "c%d %s %s %.6gf" [incr k] [named [lindex $key 0]] [named [lindex $key 1]] [expr {$c*1e15}]]
    set total [expr {$total + $c}]
}
puts $channel ".ends $block"
close $channel

# ---------------------------------------------------------------- report

foreach {name ms} $timings {
    puts [format "extract: %-16s %6.1f s" $name [expr {$ms/1000.0}]]
}
dict for {instance value} $removed {
    puts [format "extract: %-5s half-to-half capacitance %.2f fF removed" $instance [expr {$value*1e15}]]
}
puts [format "extract: %.2f fF on nets that reach nothing dropped" [expr {$dropped*1e15}]]
foreach line $cap_report {
    puts "extract: $line"
}
dict for {net ids} $kept_by_net {
    set ids [lsort $ids]
    set first [lindex $ids 0]
    foreach id [lrange $ids 1 end] {
        puts [format "extract: %-8s %-22s to %-22s %8.4f ohm" $net [named $first] [named $id] \
            [effective_resistance [dict get $reduced pairs] $first $id]]
    }
}
puts [format "extract: %d devices, %d resistors from %d extresist resistors, %d ties, %d capacitors, %.1f fF, written to %s" \
    [expr {[llength $devices] + [llength $lines]}] [llength $resistor_lines] [llength [dict get $resext resistors]] \
    [llength $tie_lines] [dict size $placed] [expr {$total*1e15}] $out]
