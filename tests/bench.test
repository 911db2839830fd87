# ============================================================================
# bench.test    sp bench against the Tcl cascade of one netlist
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib cascade.tcl]
set work [file join $root build tests bench]
file mkdir $work

# Lumped shifter with unequal NGD branches, so a swapped port shows in
# S11 against S22; every spiral has loss and winding capacitance.
set w [expr {2*acos(-1)*5.8e9}]
set pi  [dict create L 2.134e-9 R 3.3  Cox 0 Cw 15e-15]
set sp1 [dict create L 3.071e-9 R 4.4  Cox 0 Cw 17e-15]
set sp2 [dict create L 2.95e-9  R 4.0  Cox 0 Cw 17e-15]
set design [dict create cp 0.212e-12 pi $pi \
    ngd  [dict create c 0.300e-12 r 95.1 spiral $sp1] \
    ngd2 [dict create c 0.306e-12 r 84.6 spiral $sp2]]

set channel [open [file join $work cell.sp] w]
puts $channel {.subckt cps_5g8_n67 RF_IN RF_OUT GND
lp  RF_IN a 2.134n
rp  a RF_OUT 3.3
cwp RF_IN RF_OUT 15f
cp1 RF_IN GND 0.212p
cp2 RF_OUT GND 0.212p
c1  RF_IN n1 0.300p
r1  n1 m1 95.1
l1  m1 k1 3.071n
rl1 k1 GND 4.4
cw1 m1 GND 17f
c2  RF_OUT n2 0.306p
r2  n2 m2 84.6
l2  m2 k2 2.95n
rl2 k2 GND 4.0
cw2 m2 GND 17f
.ends}
close $channel

# bench with the cell included after its title line
set channel [open [file join $root benches sp.sp]]
set lines [split [read $channel] \n]
close $channel
set channel [open [file join $work deck.sp] w]
puts $channel [lindex $lines 0]
puts $channel ".include [file join $work cell.sp]"
puts $channel [join [lrange $lines 1 end] \n]
close $channel

proc bench_figures {deck} {
    set output [exec ngspice -b $deck 2>@1]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

set bench [bench_figures [file join $work deck.sp]]
set tcl [cascade::figures [cascade::sweep $design] 5.8e9]

foreach {name tol} {phase_fn_deg 0.01 phase_dev_deg 0.01 s21_fn_db 0.001 s21_ripple_db 0.001 s11_max_db 0.01 s22_max_db 0.01} {
    test bench-1.$name "bench $name equals the Tcl cascade" -body {
        expr {abs([dict get $bench $name] - [dict get $tcl $name]) <= $tol}
    } -result 1
}

test bench-2.1 {the unequal branches give S11 and S22 apart by more than the tolerance} -body {
    expr {abs([dict get $tcl s11_max_db] - [dict get $tcl s22_max_db]) > 0.1}
} -result 1

test bench-2.2 {the phase at fn is a lag between -90 and -40 deg} -body {
    set p [dict get $bench phase_fn_deg]
    expr {$p < -40 && $p > -90}
} -result 1

cleanupTests
