#!/usr/bin/env tclsh
# ============================================================================
# sp.tcl    S-parameter bench of cps_5g8_n67, corner and sample runs
# ============================================================================

# signoff runs this once for each corner and each sample, and only a sample
# run carries a seed. There each inductor2 of the extracted netlist takes
# spread=1, so the spirals draw their own 5 % of w and d from that seed.

proc fail {message} {
    puts stderr "sp.tcl: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set sample [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""}]

# cells, with the spread switched on in a sample run
set lines {}
set spirals 0
foreach line [split [slurp $env(SIGNOFF_NETLIST)] \n] {
    if {[regexp {^\s*x\S*\s.*\minductor2\M} $line]} {
        incr spirals
        if {[regexp {\mspread=} $line]} {
            fail "an inductor2 line already sets spread: $line"
        }
        if {$sample} {
            append line " spread=1"
        }
    }
    lappend lines $line
}
if {!$spirals} {
    fail "$env(SIGNOFF_NETLIST) holds no inductor2"
}
set cells [file join $env(SIGNOFF_DIR) cells_spread.spice]
set channel [open $cells w]
puts $channel [join $lines \n]
close $channel

# deck: the bench's own lines after its title
set bench [split [slurp [file join $root benches sp.sp]] \n]
set deck [file join $env(SIGNOFF_DIR) sp_run.sp]
set channel [open $deck w]
puts $channel [lindex $bench 0]
puts $channel ".include $env(SIGNOFF_HEADER)"
puts $channel ".include $cells"
puts $channel [join [lrange $bench 1 end] \n]
close $channel

if {[catch {exec ngspice -b $deck 2>@1} output]} {
    fail "ngspice failed on $deck: [lindex [split $output \n] end]"
}
set figures {}
foreach line [split $output \n] {
    if {[regexp {^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(\s|$)} $line -> name value]} {
        dict set figures $name $value
    }
}
foreach name {phase_fn_deg phase_dev_deg s21_fn_db s21_ripple_db s11_max_db s22_max_db} {
    if {![dict exists $figures $name]} {
        fail "ngspice printed no $name, see $deck"
    }
}
dict for {name value} $figures {
    puts "$name = $value"
}
puts "spiral_spread = $sample"
