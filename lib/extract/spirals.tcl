# ============================================================================
# spirals.tcl    spiral halves, lead cuts and inductor2 lines
# ============================================================================

source [file join [file dirname [info script]] .. spiral.tcl]
source [file join [file dirname [info script]] .. coupling.tcl]

# frequency and filament count of the runs and of the printed path values,
# as the sizing's
set fn             5.8e9
set path_filaments 7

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

# ---------------------------------------------------------------- lead cuts

# Each rm7 strip of the split view is a resistor from a spiral half to its
# feed. Returns dict instance -> side -> {half feed}.
proc split_cuts {split facts} {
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
    return $cuts
}

# Feed net of each ext-only label (an open spiral half), by the nearest
# lead end of the resistance view.
proc open_half_feeds {facts stubs cuts units} {
    set rename {}
    foreach label [dict get $facts ext_only] {
        lassign [centre [internal_rect $units [dict get $facts scale] $label]] x y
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
        if {$best eq "" || $distance > 5.0*[dict get $units per_um]} {
            fail "label [lindex $label 0] of the extraction view lies on no lead end"
        }
        dict set rename [lindex $label 0] [dict get $cuts {*}$best feed]
    }
    return $rename
}

# ---------------------------------------------------------------- inductor2 lines

# One inductor2 line per measured spiral, matched to the placement by
# centre, and the read-back core of each in metres. The model gives the
# core its current-sheet L and its R from the measured w, s, d and nr_r,
# and the L of the read-back path is printed beside it only. The placed
# runs outside each core give lrun; their resistance is in the extracted
# wires, so rrun is zero. Returns dict lines and cores.
proc spiral_lines {measured measured_file placement facts block terminal names ground} {
    global fn path_filaments
    set lines {}
    set instances [dict get $placement instances]
    set matched {}
    set cores {}
    if {![dict exists $measured spirals]} {
        fail "$measured_file holds no spirals"
    }
    if {![dict exists $placement currents]} {
        fail "the placement holds no feed and return currents"
    }
    if {[catch {coupling::runs [dict get $placement currents] $fn} runs]} {
        fail "runs: $runs"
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

        # the centreline read back from the layout carries the mutuals
        if {![dict exists $item path]} {
            fail "spiral $best: $measured_file holds no centreline path for it"
        }
        if {[catch {spiral::traced [dict get $item path] $fn $path_filaments} drawn]} {
            fail "spiral $best: no path value: $drawn"
        }
        puts [format "extract: %-5s drawn path L %.4f nH, R %.4f ohm, printed only" $best \
            [expr {[dict get $drawn L]*1e9}] [dict get $drawn R]]
        dict set cores $best [coupling::metres [dict get $item path]]
        lappend lines [format "%s %s %s %s inductor2 w=%.4gu s=%.4gu d=%.5gu nr_r=%d oxide=0 lrun=%.5gp rrun=0" \
            $best [dict get $names [dict get $terminal $best LA]] [dict get $names [dict get $terminal $best LB]] $ground \
            [dict get $item w] [dict get $item s] [dict get $item d] [dict get $item nr_r] \
            [expr {[dict get $runs $best L]*1e12}]]
    }
    dict for {name spiral} [dict get $facts spirals] {
        if {$name ni $matched} {
            fail "no measured spiral for instance $name"
        }
    }
    dict create lines $lines cores $cores
}

# Each spiral's read-back path, with the placed feeds and returns, gives
# the mutuals written on every inductor2 line. Returns dict lines and
# mutuals.
proc coupled_lines {lines cores placement place_file} {
    if {![dict exists $placement currents]} {
        fail "$place_file holds no feed and return currents"
    }
    if {[catch {
        set mutuals [coupling::mutuals [coupling::branches $cores [dict get $placement currents]]]
        set lines [lmap line $lines {string cat $line " " [coupling::parameters [lindex $line 0] $mutuals]}]
    } message]} {
        fail "coupling: $message"
    }
    dict create lines $lines mutuals $mutuals
}
