#!/usr/bin/env tclsh
# ============================================================================
# sp.tcl    S-parameter bench of cps_5g8_n67, corner and sample runs
# ============================================================================

# signoff runs this once for each corner and each sample, and only a sample
# run carries a seed. There each inductor2 of the extracted netlist takes
# its own 5 % draw of w and d, as the factors wdraw and ddraw. The draw
# comes from the seed and the instance's name, so it does not depend on
# where the line sits in the netlist.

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

# Paths are made whole, because ngspice runs from the run's folder.
set folder [file normalize $env(SIGNOFF_DIR)]
set header [file normalize $env(SIGNOFF_HEADER)]

# Gaussian factor 1 + 5 % of a standard normal. Its two uniforms are read
# from the MD5 of the seed, the spiral's name and which value is drawn,
# so every draw is its own and none leans on another.
package require md5
proc draw {seed name which} {
    set hex [md5::md5 -hex "$seed.$name.$which"]
    scan [string range $hex 0 15] %8x%8x first second
    set u1 [expr {($first + 1.0)/4294967297.0}]
    set u2 [expr {$second/4294967296.0}]
    expr {1.0 + 0.05*sqrt(-2.0*log($u1))*cos(2.0*acos(-1.0)*$u2)}
}

# cells, each SPICE line whole, with the draws added in a sample run
set lines {}
foreach line [split [slurp $env(SIGNOFF_NETLIST)] \n] {
    if {[string match +* $line] && [llength $lines]} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}
set spirals 0
set written {}
foreach line $lines {
    if {[regexp -nocase {\minductor2\M} $line] && ![regexp {^\s*[*.]} $line]} {
        if {![regexp -nocase {^\s*(x\S*)\s} $line -> name]} {
            fail "an inductor2 line is no instance: $line"
        }
        incr spirals
        if {[regexp -nocase {\m(spread|wdraw|ddraw)=} $line]} {
            fail "an inductor2 line already sets its spread: $line"
        }
        if {$sample} {
            append line [format " wdraw=%.9f ddraw=%.9f" [draw $env(SIGNOFF_SEED) [string tolower $name] w] \
                [draw $env(SIGNOFF_SEED) [string tolower $name] d]]
        }
    }
    lappend written $line
}
if {!$spirals} {
    fail "$env(SIGNOFF_NETLIST) holds no inductor2"
}
set cells [file join $folder cells_spread.spice]
set channel [open $cells w]
puts $channel [join $written \n]
close $channel

# deck: the bench's own lines after its title
set bench [split [slurp [file join $root benches sp.sp]] \n]
set deck [file join $folder sp_run.sp]
set channel [open $deck w]
puts $channel [lindex $bench 0]
puts $channel ".include $header"
puts $channel ".include $cells"
puts $channel [join [lrange $bench 1 end] \n]
close $channel

# ngspice runs in the run's own folder, where the deck writes its band
# data. That folder holds no .spiceinit, so the kit's one is still read
# from HOME, as signoff sets it.
set data [file join $folder sp_data.txt]
file delete $data
cd $folder
if {[catch {exec ngspice -b $deck 2>@1} output]} {
    fail "ngspice failed on $deck: [lindex [split $output \n] end]"
}
if {![file exists $data]} {
    fail "ngspice wrote no $data"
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
