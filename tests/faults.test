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

# ---------------------------------------------------------------- cmim_w_tolerance

# a copy of lib/ with the patch applied, in its own interpreter
set copy [file join $work cmim]
file mkdir $copy
file copy [file join $root lib] $copy
exec patch -p1 -s -d $copy < [file join $root tests faults cmim_w_tolerance.patch]
set patched [interp create]
$patched eval [list source [file join $copy lib floorplan.tcl]]
$patched eval {proc puts args {}}

set lp [json::json2dict [slurp [file join $root build gds cps_5g8_n67_lp.json]]]
set ln [json::json2dict [slurp [file join $root build gds cps_5g8_n67_ln.json]]]
set size [json::json2dict [slurp [file join $root build size cps_5g8_n67.json]]]
set rppd [list 1 [expr {[dict get $size rppd w]*1e6}] 2.0 parallel]

# growth of the left NGD plate in percent of its side
proc growth {cn} {
    global patched lp ln rppd
    set plan [$patched eval [list floorplan::place $lp $ln 9.8 $cn $rppd]]
    foreach shape [dict get $plan shapes] {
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
