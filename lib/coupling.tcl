# ============================================================================
# coupling.tcl    mutual inductance of the placed spirals
# ============================================================================

source [file join [file dirname [info script]] inductance.tcl]
source [file join [file dirname [info script]] floorplan.tcl]

namespace eval coupling {
    # slot of each spiral in models/spiral.lib, and the pairs in slot order
    variable slots {xlp 1 xln1 2 xln2 3}
    variable pairs {xlp_xln1 xlp_xln2 xln1_xln2}

    # Filaments across the width. The spirals lie 80 um and more apart, so
    # three give the mutual to well within 1 %.
    variable filaments 3

    # filaments across the width for the self inductance of a run, as for
    # a spiral's path
    variable run_filaments 7
}

# segments {x0 y0 x1 y1 width layer} in metres, from cell to block by a
# Magic orientation and an origin in um
proc coupling::placed {path orient origin} {
    lmap item $path {
        lassign $item x0 y0 x1 y1 width layer
        lassign [floorplan::transform $orient $origin [list [expr {$x0*1e6}] [expr {$y0*1e6}]]] a0 b0
        lassign [floorplan::transform $orient $origin [list [expr {$x1*1e6}] [expr {$y1*1e6}]]] a1 b1
        list [expr {$a0*1e-6}] [expr {$b0*1e-6}] [expr {$a1*1e-6}] [expr {$b1*1e-6}] $width $layer
    }
}

# segments in um to metres, dropping runs of no length
proc coupling::metres {segments} {
    set result {}
    foreach item $segments {
        lassign $item x0 y0 x1 y1 width layer
        if {hypot($x1 - $x0, $y1 - $y0) < 1e-3} continue
        lappend result [list [expr {$x0*1e-6}] [expr {$y0*1e-6}] [expr {$x1*1e-6}] [expr {$y1*1e-6}] \
            [expr {$width*1e-6}] $layer]
    }
    return $result
}

# Current path of each spiral, LA to LB, with the branch's feed before it
# and its return after it
#   cores: dict name -> core path in block coordinates (metres)
#   currents: the floorplan's currents, um
proc coupling::branches {cores currents} {
    variable slots
    set result {}
    foreach name [dict keys $slots] {
        if {![dict exists $cores $name]} {
            error "coupling: no path for spiral $name"
        }
        set path [dict get $cores $name]
        if {[dict exists $currents $name]} {
            lappend path {*}[metres [dict get $currents $name]]
        }
        dict set result $name $path
    }
    return $result
}

# L and R at f of each spiral's runs outside its read-back path, the feed
# and the return in series
#   currents: the floorplan's currents, um
proc coupling::runs {currents f} {
    variable slots
    variable run_filaments
    set result {}
    foreach name [dict keys $slots] {
        if {![dict exists $currents $name]} {
            error "coupling: no runs for spiral $name"
        }
        set solved [inductance::solve [metres [dict get $currents $name]] $f -filaments $run_filaments]
        dict set result $name [dict create L [dict get $solved L] R [dict get $solved R]]
    }
    return $result
}

# mutual inductance of every pair, henry, for currents from LA to LB
proc coupling::mutuals {branches} {
    variable pairs
    variable filaments
    set result {}
    foreach pair $pairs {
        lassign [split $pair _] one two
        foreach name [list $one $two] {
            if {![dict exists $branches $name]} {
                error "coupling: no branch $name for the pair $pair"
            }
        }
        dict set result $pair [inductance::mutual [dict get $branches $one] [dict get $branches $two] \
            -filaments $filaments]
    }
    return $result
}

# coupling factors M/sqrt(L1 L2) from the mutuals and each spiral's L
proc coupling::factors {mutuals inductances} {
    set result {}
    dict for {pair m} $mutuals {
        lassign [split $pair _] one two
        set l1 [dict get $inductances $one]
        set l2 [dict get $inductances $two]
        if {!($l1 > 0.0) || !($l2 > 0.0)} {
            error "coupling: the pair $pair needs two positive inductances, got $l1 and $l2"
        }
        dict set result $pair [expr {$m/sqrt($l1*$l2)}]
    }
    return $result
}

# slot and mutual parameters of one spiral's netlist line
proc coupling::parameters {name mutuals} {
    variable slots
    if {![dict exists $slots $name]} {
        error "coupling: $name holds no slot"
    }
    set words [list slot=[dict get $slots $name]]
    dict for {other slot} $slots {
        set m 0.0
        if {$other ne $name} {
            if {[dict exists $mutuals ${name}_$other]} {
                set m [dict get $mutuals ${name}_$other]
            } elseif {[dict exists $mutuals ${other}_$name]} {
                set m [dict get $mutuals ${other}_$name]
            } else {
                error "coupling: no mutual between $name and $other"
            }
        }
        lappend words [format "mut%d=%.5gp" $slot [expr {$m*1e12}]]
    }
    join $words " "
}
