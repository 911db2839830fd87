# ============================================================================
# optimize.tcl    Nelder-Mead minimiser and worst-margin pick
# ============================================================================

namespace eval optimize {
    variable defaults {
        -xtol  1e-3
        -ftol  1e-6
        -cap   1000
    }

    # reflection, expansion, contraction, shrink
    variable alpha  1.0
    variable gamma  2.0
    variable rho    0.5
    variable sigma  0.5
}

proc optimize::finite {value} {
    expr {[string is double -strict $value] && $value == $value
          && $value != Inf && $value != -Inf}
}

# ---------------------------------------------------------------- evaluation

proc optimize::evaluate {command point counter} {
    upvar 1 $counter evaluations
    incr evaluations
    set value [{*}$command $point]
    if {![string is double -strict $value]} {
        error "optimize: command returned '$value' at {$point}, not a number"
    }
    if {$value != $value} {
        error "optimize: command returned NaN at {$point}"
    }
    if {$value == Inf || $value == -Inf} {
        error "optimize: command returned $value at {$point}, not a finite number"
    }
    return [expr {double($value)}]
}

# point a + factor * (b - a)
proc optimize::along {a b factor} {
    lmap p $a q $b {expr {$p + $factor*($q - $p)}}
}

# Sorted by value, a stable sort, so equal values keep their order.
proc optimize::order {points values} {
    set order [lsort -real -indices $values]
    list [lmap i $order {lindex $points $i}] [lmap i $order {lindex $values $i}]
}

# largest |x - x_best| in steps over every vertex and coordinate
proc optimize::size {points steps} {
    set best [lindex $points 0]
    set size 0.0
    foreach point [lrange $points 1 end] {
        foreach x $point b $best step $steps {
            set size [expr {max($size, abs($x - $b)/$step)}]
        }
    }
    return $size
}

# ---------------------------------------------------------------- one run

# Runs from a fresh simplex at start until both tests hold. Iterations
# and evaluations are counted in the caller's variables so the cap holds
# over both runs.
proc optimize::run {command start steps xtol ftol cap iterations_name evaluations_name} {
    variable alpha
    variable gamma
    variable rho
    variable sigma
    upvar 1 $iterations_name iterations $evaluations_name evaluations
    set n [llength $start]

    # first simplex
    set points [list $start]
    set values [list [evaluate $command $start evaluations]]
    for {set i 0} {$i < $n} {incr i} {
        set point [lreplace $start $i $i [expr {[lindex $start $i] + [lindex $steps $i]}]]
        lappend points $point
        lappend values [evaluate $command $point evaluations]
    }

    while 1 {
        lassign [order $points $values] points values
        set size [size $points $steps]
        set spread [expr {[lindex $values end] - [lindex $values 0]}]
        if {$size < $xtol && $spread < $ftol} {
            break
        }
        if {$iterations >= $cap} {
            error [format "optimize: iteration cap %d reached, simplex size %.3g, spread %.3g" \
                $cap $size $spread]
        }
        incr iterations

        # centroid of all but the worst
        set centroid [lrepeat $n 0.0]
        foreach point [lrange $points 0 end-1] {
            set centroid [lmap c $centroid x $point {expr {$c + $x/$n}}]
        }
        set worst [lindex $points end]
        set f_best [lindex $values 0]
        set f_next [lindex $values end-1]
        set f_worst [lindex $values end]

        # reflection
        set reflected [along $centroid $worst [expr {-$alpha}]]
        set f_reflected [evaluate $command $reflected evaluations]
        set replacement {}
        if {$f_reflected < $f_best} {
            set expanded [along $centroid $worst [expr {-$alpha*$gamma}]]
            set f_expanded [evaluate $command $expanded evaluations]
            if {$f_expanded < $f_reflected} {
                set replacement [list $expanded $f_expanded]
            } else {
                set replacement [list $reflected $f_reflected]
            }
        } elseif {$f_reflected < $f_next} {
            set replacement [list $reflected $f_reflected]
        } elseif {$f_reflected < $f_worst} {
            set outside [along $centroid $worst [expr {-$alpha*$rho}]]
            set f_outside [evaluate $command $outside evaluations]
            if {$f_outside <= $f_reflected} {
                set replacement [list $outside $f_outside]
            }
        } else {
            set inside [along $centroid $worst $rho]
            set f_inside [evaluate $command $inside evaluations]
            if {$f_inside < $f_worst} {
                set replacement [list $inside $f_inside]
            }
        }

        if {[llength $replacement]} {
            lset points end [lindex $replacement 0]
            lset values end [lindex $replacement 1]
            continue
        }

        # shrink towards the best
        set best [lindex $points 0]
        for {set i 1} {$i <= $n} {incr i} {
            set point [along $best [lindex $points $i] $sigma]
            lset points $i $point
            lset values $i [evaluate $command $point evaluations]
        }
    }
    list [lindex $points 0] [lindex $values 0]
}

# ---------------------------------------------------------------- minimiser

proc optimize::nelder_mead {command start steps args} {
    variable defaults

    # options
    if {[llength $args] % 2} {
        error "optimize: option [lindex $args end] has no value"
    }
    set options $defaults
    foreach {name value} $args {
        if {![dict exists $defaults $name]} {
            error "optimize: unknown option $name, expected [join [dict keys $defaults] {, }]"
        }
        dict set options $name $value
    }
    set xtol [dict get $options -xtol]
    set ftol [dict get $options -ftol]
    set cap  [dict get $options -cap]
    foreach name {-xtol -ftol} {
        set value [dict get $options $name]
        if {![finite $value] || $value <= 0} {
            error "optimize: $name must be a positive number, not '$value'"
        }
    }
    if {![string is entier -strict $cap] || $cap < 1} {
        error "optimize: -cap must be a positive whole number, not '$cap'"
    }

    # start and steps
    if {![llength $start]} {
        error "optimize: empty start"
    }
    if {[llength $start] != [llength $steps]} {
        error "optimize: start has [llength $start] values and steps [llength $steps]"
    }
    set index 0
    foreach x $start step $steps {
        if {![finite $x]} {
            error "optimize: start value $index '$x' is not a finite number"
        }
        if {![finite $step] || $step <= 0} {
            error "optimize: step $index '$step' is not a positive number"
        }
        incr index
    }
    set start [lmap x $start {expr {double($x)}}]
    set steps [lmap step $steps {expr {double($step)}}]

    # first run, then one restart from its best vertex
    set iterations 0
    set evaluations 0
    lassign [run $command $start $steps $xtol $ftol $cap iterations evaluations] x value
    lassign [run $command $x $steps $xtol $ftol $cap iterations evaluations] x_restart value_restart
    if {$value_restart < $value} {
        set x $x_restart
        set value $value_restart
    }

    dict create x $x value $value evaluations $evaluations \
        iterations $iterations restarts 1
}

# ---------------------------------------------------------------- worst margin

# least margin of corner -> row -> margin, as {margin row corner}; on an
# exact tie the first in corner order, then row order, is kept
proc optimize::worst {margins} {
    if {[catch {dict size $margins} corners] || $corners == 0} {
        error "optimize: no corners in the margins"
    }

    # rows of every corner, in order of first appearance
    set rows {}
    dict for {corner table} $margins {
        if {[catch {dict size $table} count]} {
            error "optimize: corner $corner holds no row table: $table"
        }
        if {$count == 0} {
            error "optimize: corner $corner has no rows"
        }
        foreach row [dict keys $table] {
            if {$row ni $rows} {
                lappend rows $row
            }
        }
    }

    set least {}
    dict for {corner table} $margins {
        foreach row $rows {
            if {![dict exists $table $row]} {
                error "optimize: row $row missing at corner $corner"
            }
        }
        dict for {row margin} $table {
            if {![finite $margin]} {
                error "optimize: margin of row $row at corner $corner is not a number: '$margin'"
            }
            if {![llength $least] || $margin < [lindex $least 0]} {
                set least [list $margin $row $corner]
            }
        }
    }
    return $least
}
