# ============================================================================
# faults.test    planted fault patches apply and plant what they say
# ============================================================================

package require Tcl 8.6
package require tcltest 2
package require json
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests faults]
file delete -force $work
file mkdir $work

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set patches [lsort [glob -directory [file join $root tests faults] *.patch]]

# ---------------------------------------------------------------- every patch

test faults-1.1 {every patch says first that it is a deliberate test bug, and applies to the tree} -body {
    set bad {}
    foreach patch $patches {
        set first [lindex [split [slurp $patch] \n] 0]
        if {![string match "*deliberate test bug*" $first]
                || [catch {exec patch -p1 --dry-run --force -F0 -s -d $root < $patch} message]} {
            lappend bad [file tail $patch]
        }
    }
    list [expr {[llength $patches] >= 9}] $bad
} -result {1 {}}

# ---------------------------------------------------------------- files the sizing reads

# Prerequisites of the sizing rule. The sizing's included makefile is held
# old, because make remakes an included makefile even under -n.
proc sizing_inputs {makefile} {
    global root
    set text [exec make -C $root -f $makefile -n -p -o build/size/cps_5g8_n67.mk clean]
    if {![regexp -line {^build/size/cps_5g8_n67\.json:(.*)$} $text -> needs]} {
        error "$makefile names no build/size/cps_5g8_n67.json"
    }
    return $needs
}

# files a patch edits that the sizing reads
proc sizing_edits {text inputs} {
    set result {}
    foreach {- path} [regexp -all -inline -line {^\+\+\+ b/(\S+)} $text] {
        if {$path in $inputs} {
            lappend result $path
        }
    }
    return $result
}

foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain env($name)
}
set inputs [sizing_inputs [file join $root Makefile]]

# Only ngd_cap_small plants its bug in the sizing. Any other patch that
# edits a file the sizing reads makes its copy run the whole sizing again,
# and a time-out in a fault copy counts as a fault not caught.
test faults-1.2 {no patch but ngd_cap_small edits a file the sizing reads} -body {
    set bad {}
    foreach patch $patches {
        set edits [sizing_edits [slurp $patch] $inputs]
        if {[llength $edits] && [file tail $patch] ne "ngd_cap_small.patch"} {
            lappend bad [file tail $patch] $edits
        }
    }
    list [expr {"lib/floorplan.tcl" in $inputs && "layout/tile.tcl" ni $inputs}] $bad
} -result {1 {}}

test faults-1.3 {a patch that edits the floorplan is named} -body {
    sizing_edits "--- a/lib/floorplan.tcl\n+++ b/lib/floorplan.tcl\n--- a/layout/tile.tcl\n+++ b/layout/tile.tcl\n" $inputs
} -result {lib/floorplan.tcl}

test faults-1.4 {a Makefile without the sizing rule fails} -body {
    set path [file join $work Makefile.no_sizing]
    set channel [open $path w]
    puts $channel "clean:\n\trm -rf build"
    close $channel
    sizing_inputs $path
} -returnCodes error -match glob -result {*names no build/size/cps_5g8_n67.json}

# ---------------------------------------------------------------- cmim_w_tolerance

# The Tcl that the patch adds to the tiler, run in its own interpreter on a
# placement from lib/floorplan.tcl.
set added {}
set body 0
foreach line [split [slurp [file join $root tests faults cmim_w_tolerance.patch]] \n] {
    if {[string match "+++ b/layout/tile.tcl" $line]} {
        set body 1
    } elseif {$body && [string index $line 0] eq "+"} {
        lappend added [string range $line 1 end]
    }
}
if {![llength $added]} {
    error "cmim_w_tolerance.patch adds no Tcl to layout/tile.tcl"
}
set added [join $added \n]
set patched [interp create]
$patched eval [list source [file join $root lib floorplan.tcl]]
$patched eval {proc puts args {}}

set lp [json::json2dict [slurp [file join $root build gds cps_5g8_n67_lp.json]]]
set ln [json::json2dict [slurp [file join $root build gds cps_5g8_n67_ln.json]]]
set size [json::json2dict [slurp [file join $root build size cps_5g8_n67.json]]]
set rppd [list 1 [expr {[dict get $size rppd w]*1e6}] 2.0 parallel]

# growth of the left NGD plate in percent of its side
proc growth {cn} {
    global patched added lp ln rppd
    $patched eval [list set plan [$patched eval [list floorplan::place $lp $ln 9.8 $cn $rppd]]]
    $patched eval $added
    foreach shape [$patched eval {dict get $plan shapes}] {
        lassign $shape layer net box
        if {$layer eq "mimcap"} {
            lassign $box x0 y0 x1 y1
            return [expr {100.0*($y1 - $y0)/$cn}]
        }
    }
    error "no grown plate in the placement"
}

test faults-2.1 {the grown plate lands from 1.01 to 1.05 % past its side, for plates of 10 to 30 um and the block's own} -body {
    set outside {}
    set sides [list 10.0 12.345 13.94 17.0 20.005 30.0 [expr {[dict get $size cn_plates side]*1e6}]]
    foreach side $sides {
        set share [growth $side]
        if {$share < 1.01 || $share > 1.05} {
            lappend outside [format "%.3f um: %.3f %%" $side $share]
        }
    }
    puts [format "block plate %.3f um grows %.3f %%" [lindex $sides end] [growth [lindex $sides end]]]
    set outside
} -result {}

test faults-2.2 {a plate too small for the grid to land within 1.05 % stops the build} -body {
    catch {growth 3.0} message
    set message
} -match glob -result {*5 nm step is too coarse for a 3.0 um plate*}

interp delete $patched
cleanupTests
