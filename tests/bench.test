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

# The deck writes its band data where it runs, so it runs in its own folder.
proc bench_figures {deck} {
    set previous [pwd]
    cd [file dirname $deck]
    try {
        set output [exec ngspice -b $deck 2>@1]
    } finally {
        cd $previous
    }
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

# ---------------------------------------------------------------- coupled cores

# The same cell with K elements between its three inductors, against the
# cascade's nodal solve with the same mutuals. The mutuals are a few times
# the block's, so the coupling moves every figure well past the tolerance.
set mutuals [dict create xlp_xln1 -90e-12 xlp_xln2 -70e-12 xln1_xln2 -20e-12]
set inductance [dict create xlp 2.134e-9 xln1 3.071e-9 xln2 2.95e-9]
set elements {xlp lp xln1 l1 xln2 l2}

proc coupled_deck {name mutuals} {
    global work root inductance elements
    set channel [open [file join $work cell.sp]]
    set cell [read $channel]
    close $channel
    set lines {}
    dict for {pair m} $mutuals {
        lassign [split $pair _] one two
        set k [expr {$m/sqrt([dict get $inductance $one]*[dict get $inductance $two])}]
        lappend lines "k_$pair [dict get $elements $one] [dict get $elements $two] $k"
    }
    set cell [string map [list ".ends" "[join $lines \n]\n.ends"] $cell]
    set channel [open [file join $work $name.cell.sp] w]
    puts $channel $cell
    close $channel
    set channel [open [file join $root benches sp.sp]]
    set bench [split [read $channel] \n]
    close $channel
    set path [file join $work $name.sp]
    set channel [open $path w]
    puts $channel [lindex $bench 0]
    puts $channel ".include [file join $work $name.cell.sp]"
    puts $channel [join [lrange $bench 1 end] \n]
    close $channel
    bench_figures $path
}

set kbench [coupled_deck coupled $mutuals]
set ktcl [cascade::figures [cascade::sweep [dict replace $design coupling $mutuals]] 5.8e9]
set flipped [dict map {pair m} $mutuals {expr {-$m}}]
set ktcl_flipped [cascade::figures [cascade::sweep [dict replace $design coupling $flipped]] 5.8e9]

foreach {name tol} {phase_fn_deg 0.01 phase_dev_deg 0.01 s21_fn_db 0.001 s21_ripple_db 0.001 s11_max_db 0.01 s22_max_db 0.01} {
    test bench-3.$name "coupled bench $name equals the nodal solve" -body {
        expr {abs([dict get $kbench $name] - [dict get $ktcl $name]) <= $tol}
    } -result 1
}

test bench-3.moved {the coupling moves S11, S22 and the flatness past the tolerances} -body {
    puts [format "coupled bench: S11 %.3f against %.3f dB uncoupled, S22 %.3f against %.3f dB, phase_dev %.3f against %.3f deg" \
        [dict get $kbench s11_max_db] [dict get $bench s11_max_db] \
        [dict get $kbench s22_max_db] [dict get $bench s22_max_db] \
        [dict get $kbench phase_dev_deg] [dict get $bench phase_dev_deg]]
    list [expr {abs([dict get $kbench s11_max_db] - [dict get $bench s11_max_db]) > 0.1}] \
        [expr {abs([dict get $kbench s22_max_db] - [dict get $bench s22_max_db]) > 0.1}] \
        [expr {abs([dict get $kbench phase_dev_deg] - [dict get $bench phase_dev_deg]) > 0.05}]
} -result {1 1 1}

test bench-3.sign {the mutuals with their signs turned miss the bench} -body {
    list [expr {abs([dict get $kbench s11_max_db] - [dict get $ktcl_flipped s11_max_db]) > 0.1}] \
        [expr {abs([dict get $kbench s22_max_db] - [dict get $ktcl_flipped s22_max_db]) > 0.1}]
} -result {1 1}

# ---------------------------------------------------------------- band data

# The coupled deck ran last in the folder, so the band data is its own.

proc band_data {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set rows {}
    foreach line [lrange $lines 1 end] {
        lappend rows [regexp -all -inline {\S+} $line]
    }
    list [regexp -all -inline {\S+} [lindex $lines 0]] $rows
}

test bench-4.1 {the band data holds 175 rising frequencies over the band} -body {
    lassign [band_data [file join $work sp_data.txt]] names rows
    set rising 1
    for {set i 1} {$i < [llength $rows]} {incr i} {
        if {[lindex $rows $i 0] <= [lindex $rows $i-1 0]} {
            set rising 0
        }
    }
    list $names [llength $rows] [lsort -unique [lmap row $rows {llength $row}]] $rising \
        [format %.4g [lindex $rows 0 0]] [format %.4g [lindex $rows end 0]]
} -result {{frequency s21_db s21_deg s11_db s22_db} 175 5 1 4.93e+09 6.67e+09}

test bench-4.2 {the band data agrees with the printed figures} -body {
    lassign [band_data [file join $work sp_data.txt]] names rows
    set fn [lsearch -exact -real -index 0 $rows 5.8e9]
    set s11 [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 3}]]
    set s22 [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 4}]]
    set s21 [lmap row $rows {lindex $row 1}]
    set ripple [expr {[tcl::mathfunc::max {*}$s21] - [tcl::mathfunc::min {*}$s21]}]
    list [expr {$fn >= 0}] \
        [expr {abs([lindex $rows $fn 1] - [dict get $kbench s21_fn_db]) < 1e-4}] \
        [expr {abs([lindex $rows $fn 2] - [dict get $kbench phase_fn_deg]) < 1e-3}] \
        [expr {abs($ripple - [dict get $kbench s21_ripple_db]) < 1e-4}] \
        [expr {abs($s11 - [dict get $kbench s11_max_db]) < 1e-4}] \
        [expr {abs($s22 - [dict get $kbench s22_max_db]) < 1e-4}]
} -result {1 1 1 1 1 1}

test bench-4.3 {no band data is left in the project root} -body {
    file exists [file join $root sp_data.txt]
} -result 0

cleanupTests
