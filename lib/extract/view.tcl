# ============================================================================
# view.tcl    facts and labels of the Magic extraction views
# ============================================================================

# ---------------------------------------------------------------- cells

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


# ---------------------------------------------------------------- units

# internal units per um and the tech lambda, as the resistance view's first
# run wrote them
proc read_units {path} {
    set units [read_text $path]
    if {![regexp -line {^internal_per_um (\d+)$} $units -> per_um]
            || ![regexp -line {^tech_lambda (\d+) (\d+)$} $units -> lambda_a lambda_b]} {
        fail "units.txt of the resistance view not understood"
    }
    dict create per_um $per_um lambda [list $lambda_a $lambda_b]
}

# file units to internal units of a magscale
proc internal {units scale value} {
    lassign [dict get $units lambda] lambda_a lambda_b
    lassign $scale a b
    expr {round($value*double($a*$lambda_b)/($b*$lambda_a))}
}
proc internal_rect {units scale label} {
    lassign $label text layer x1 y1 x2 y2
    lmap v [list $x1 $y1 $x2 $y2] {internal $units $scale $v}
}
proc centre {rect} {
    lassign $rect x1 y1 x2 y2
    list [expr {($x1 + $x2)/2.0}] [expr {($y1 + $y2)/2.0}]
}

# ---------------------------------------------------------------- flattened view

# Every label rectangle of the flattened resistance view, to be erased, the
# stub ends by spiral and side, and each rppd head's strip end and head by
# the head's number.
proc flat_labels {flat facts units {head_count 0}} {
    set stubs {}
    set erase {}
    set heads {}
    foreach label [dict get $flat labels] {
        set rect [internal_rect $units [dict get $flat scale] $label]
        lappend erase $rect
        if {[regexp {^([^.]+)\..*\.stub_(LA|LB)$} [lindex $label 0] -> instance side]} {
            dict set stubs $instance $side [list [lindex $label 1] {*}$rect]
        } elseif {[regexp {^(r?)head_([0-9]+)$} [lindex $label 0] -> inner index]} {
            dict set heads $index [expr {$inner eq "r" ? "head" : "strip"}] [list [lindex $label 1] {*}$rect]
        }
    }
    for {set index 1} {$index <= $head_count} {incr index} {
        foreach side {strip head} {
            if {![dict exists $heads $index $side]} {
                fail "resistance view holds no $side marker of rppd head $index"
            }
        }
    }
    if {[dict size $heads] != $head_count} {
        fail "resistance view holds markers of [dict size $heads] rppd heads, not $head_count"
    }
    dict for {instance spiral} [dict get $facts spirals] {
        foreach side {LA LB} {
            if {![dict exists $stubs $instance $side]} {
                fail "resistance view holds no stub marker on $side of spiral $instance"
            }
        }
    }
    dict create stubs $stubs erase $erase heads $heads
}
