# ============================================================================
# magic.tcl    Magic runs of the extraction and the scripts they run
# ============================================================================

# Each Magic run is stopped past this time-out, some forty times its normal
# run, so the three block runs together stay below the make step's own
# time-out and a hang fails here, with the run's name.
set limit 240

# rm7 strip that parts a spiral half from its feed in the split view, um
set cut_um 0.05

# rppd head from the body to its outer edge, um (rppd_seg head)
set head_um 0.43

# ---------------------------------------------------------------- runs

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

# run_magic, giving its time in ms
proc timed_magic {name work body} {
    set start [clock milliseconds]
    run_magic $name $work $body
    expr {[clock milliseconds] - $start}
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

# ---------------------------------------------------------------- scripts

# ext2spice settings and output
proc ext2spice_lines {out {extresist 0}} {
    set lines "ext2spice format ngspice\next2spice cthresh 0\n"
    append lines [expr {$extresist ? "ext2spice rthresh 0\n" : "ext2spice rthresh infinite\n"}]
    append lines "ext2spice hierarchy off\next2spice subcircuit top on\next2spice scale off\n"
    if {$extresist} {
        append lines "ext2spice extresist on\n"
    }
    append lines "ext2spice -o $out\n"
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

# C-only view: the extraction layout as it is, with coupling capacitance
proc c_only_script {block} {
    set body "path search \[pwd\]\nload ${block}_ext -silent\n"
    append body "select top cell\nextract do capacitance\nextract do coupling\nextract all\n"
    append body [ext2spice_lines ${block}_ext.spice]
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
# with a marker label, flattened and saved. Each rppd head loses its
# contacts, because the kit's rppd model holds the heads' resistance, and
# gets a marker label on its poly and on the Metal1 just outside it.
#   heads: {net x y width outward} in um of the block, from the placement
proc resist_prepare_script {facts block {heads {}}} {
    global head_um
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
    append body "load ${block}_ext -silent\nflatten ${block}_res\nload ${block}_res -silent\n"
    # Erasing the Metal1 of a head instead gave extresist nodes of infinite
    # capacitance on every net near it, and ext2spice never ended.
    set index 0
    foreach head $heads {
        lassign $head net x y width outward
        incr index
        set half [expr {$width/2.0 + 0.2}]
        set body_edge [expr {$x - $outward*$head_um}]
        append body [box_um [expr {min($x, $body_edge)}] [expr {$y - $half}] [expr {max($x, $body_edge)}] [expr {$y + $half}]] \
            "\nerase pc\n"
        set strip [expr {$x + $outward*0.15}]
        append body [box_um [expr {$strip - 0.1}] [expr {$y - 0.1}] [expr {$strip + 0.1}] [expr {$y + 0.1}]] "\nlabel head_$index c m1\n"
        set poly [expr {$body_edge + $outward*0.1}]
        append body [box_um [expr {$poly - 0.05}] [expr {$y - 0.05}] [expr {$poly + 0.05}] [expr {$y + 0.05}]] "\nlabel rhead_$index c poly\n"
    }
    append body "save ${block}_res\n"
    append body "set channel \[open units.txt w\]\nunits microns\nbox values 0 0 1um 1um\nunits internal\n"
    append body "puts \$channel \"internal_per_um \[lindex \[box values\] 2\]\"\nputs \$channel \"tech_lambda \[tech lambda\]\"\nclose \$channel\n"
}

# Resistance view, second run: labels replaced by one port label at each
# point that needs a node, then C extraction (for the node weights) and
# extresist of every net but the substrate. A name label names its net
# without making it a port, so each rppd head's poly keeps one node.
proc resist_extract_script {block erase ports {names {}}} {
    set body "path search \[pwd\]\nload ${block}_res -silent\nunits internal\n"
    foreach rect $erase {
        append body "box values $rect\nerase labels\n"
    }
    foreach port $ports {
        lassign $port text layer x1 y1 x2 y2
        append body "box values $x1 $y1 $x2 $y2\nlabel $text c $layer\nport make\n"
    }
    foreach name $names {
        lassign $name text layer x1 y1 x2 y2
        append body "box values $x1 $y1 $x2 $y2\nlabel $text c $layer\n"
    }
    append body "select top cell\nextract do capacitance\nextract do coupling\nextract all\n"
    append body "set channel \[open ${block}_res.ext\]\nset substrate \"\"\n"
    append body "regexp -line {^substrate \"(\[^\"\]+)\"} \[read \$channel\] -> substrate\nclose \$channel\n"
    append body "if {\$substrate ne \"\"} {\n    extresist ignore \$substrate\n}\nextresist all\n"
    append body [ext2spice_lines ${block}_res.spice 1]
}
