# ============================================================================
# cascade.test    complex, two-port, cascade, band figure and network tests
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib cascade.tcl]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }
proc cnear {a b tol} { expr {[complex::abs [complex::sub $a $b]] <= $tol} }

# ---------------------------------------------------------------- two-ports

test twoport-1.1 {series resistor of 50 ohm: S21 = 2/3, S11 = 1/3} -body {
    set s [twoport::to_s [twoport::series {50.0 0.0}] 50.0]
    list [cnear [dict get $s s21] {0.6666666667 0.0} 1e-9] [cnear [dict get $s s11] {0.3333333333 0.0} 1e-9]
} -result {1 1}

test twoport-1.2 {shunt conductance of 1/25 S: S21 = 1/2, S11 = -1/2} -body {
    set s [twoport::to_s [twoport::shunt {0.04 0.0}] 50.0]
    list [cnear [dict get $s s21] {0.5 0.0} 1e-9] [cnear [dict get $s s11] {-0.5 0.0} 1e-9]
} -result {1 1}

# Series 50 ohm then shunt 1/50 S: from port 1, Zin = 50 + 25 = 75 ohm,
# S11 = 0.2; from port 2, Zin = 50 || 100 = 33.3 ohm, S22 = -0.2.
test twoport-1.3 {unequal ports keep their order} -body {
    set m [twoport::cascade [twoport::series {50.0 0.0}] [twoport::shunt {0.02 0.0}]]
    set s [twoport::to_s $m 50.0]
    list [cnear [dict get $s s11] {0.2 0.0} 1e-9] [cnear [dict get $s s22] {-0.2 0.0} 1e-9] \
        [cnear [dict get $s s21] [dict get $s s12] 1e-12]
} -result {1 1 1}

# A 1 nH series inductor lags: S21 = 1/(1 + j w L / 2 Z0), phase negative.
test twoport-1.4 {phase sense of a series inductor} -body {
    set w [expr {2*acos(-1)*5.8e9}]
    set s [twoport::to_s [twoport::series [twoport::zl $w 1e-9]] 50.0]
    set expected [expr {-atan($w*1e-9/100.0)*180/acos(-1)}]
    near [complex::deg [dict get $s s21]] $expected 1e-9
} -result 1

test complex-1.1 {division by zero fails} -body {
    complex::div {1.0 0.0} {0.0 0.0}
} -returnCodes error -result {complex division by zero}

# ---------------------------------------------------------------- figures

# rows with a given phase (deg) and magnitudes (dB) per point
proc rows {fs phases s21 s11 s22} {
    set out {}
    foreach f $fs p $phases a $s21 b $s11 c $s22 {
        set r [expr {pow(10, $a/20.0)}]
        set t [expr {$p*acos(-1)/180.0}]
        lappend out [list $f [list [expr {pow(10, $b/20.0)}] 0.0] \
            [list [expr {$r*cos($t)}] [expr {$r*sin($t)}]] [list [expr {pow(10, $c/20.0)}] 0.0]]
    }
    return $out
}
set fs {5.0e9 5.4e9 5.8e9 6.2e9 6.6e9}

test figures-1.1 {phase at fn and its largest departure, bump early} -body {
    set f [cascade::figures [rows $fs {-60 -66 -67 -67.5 -68} {-7 -7 -7 -7 -7} {-20 -20 -20 -20 -20} {-20 -20 -20 -20 -20}] 5.8e9]
    list [near [dict get $f phase_fn_deg] -67 1e-9] [near [dict get $f phase_dev_deg] 7 1e-9]
} -result {1 1}

test figures-1.2 {largest departure, bump late} -body {
    set f [cascade::figures [rows $fs {-68 -67.5 -67 -66 -60} {-7 -7 -7 -7 -7} {-20 -20 -20 -20 -20} {-20 -20 -20 -20 -20}] 5.8e9]
    near [dict get $f phase_dev_deg] 7 1e-9
} -result 1

test figures-1.3 {phase wraps through 180 deg and stays continuous} -body {
    set f [cascade::figures [rows $fs {170 175 179 -177 -172} {-7 -7 -7 -7 -7} {-20 -20 -20 -20 -20} {-20 -20 -20 -20 -20}] 5.8e9]
    list [near [dict get $f phase_fn_deg] 179 1e-9] [near [dict get $f phase_dev_deg] 9 1e-9]
} -result {1 1}

test figures-1.4 {ripple is largest less smallest, in both orders} -body {
    set a [cascade::figures [rows $fs {0 0 0 0 0} {-6 -7 -7.5 -8 -9} {-20 -20 -20 -20 -20} {-20 -20 -20 -20 -20}] 5.8e9]
    set b [cascade::figures [rows $fs {0 0 0 0 0} {-9 -8 -7.5 -7 -6} {-20 -20 -20 -20 -20} {-20 -20 -20 -20 -20}] 5.8e9]
    list [near [dict get $a s21_ripple_db] 3 1e-9] [near [dict get $b s21_ripple_db] 3 1e-9] \
        [near [dict get $a s21_fn_db] -7.5 1e-9]
} -result {1 1 1}

test figures-1.5 {worst S11 and S22 are each port's own, in both orders} -body {
    set f [cascade::figures [rows $fs {0 0 0 0 0} {-7 -7 -7 -7 -7} {-30 -9.9 -20 -20 -20} {-20 -20 -20 -20 -10.1}] 5.8e9]
    list [near [dict get $f s11_max_db] -9.9 1e-9] [near [dict get $f s22_max_db] -10.1 1e-9]
} -result {1 1}

test figures-1.6 {fn between two points is interpolated} -body {
    set f [cascade::figures [rows {5.0e9 6.0e9 7.0e9} {-60 -70 -80} {-6 -8 -10} {-20 -20 -20} {-20 -20 -20}] 5.8e9]
    list [near [dict get $f phase_fn_deg] -68 1e-9] [near [dict get $f s21_fn_db] -7.6 1e-9]
} -result {1 1}

test figures-2.1 {too few points fail} -body {
    cascade::figures [lrange [rows $fs {0 0 0 0 0} {0 0 0 0 0} {0 0 0 0 0} {0 0 0 0 0}] 0 1] 5.8e9
} -returnCodes error -match glob -result {band figures need at least three points*}

test figures-2.2 {falling frequencies fail} -body {
    cascade::figures [rows [lreverse $fs] {0 0 0 0 0} {0 0 0 0 0} {0 0 0 0 0} {0 0 0 0 0}] 5.8e9
} -returnCodes error -match glob -result {*frequencies must rise*}

test figures-2.3 {fn outside the sweep fails} -body {
    cascade::figures [rows $fs {0 0 0 0 0} {0 0 0 0 0} {0 0 0 0 0} {0 0 0 0 0}] 7.0e9
} -returnCodes error -match glob -result {*outside the sweep*}

test figures-2.4 {a garbled point fails} -body {
    cascade::figures [list {5e9 {1 0} {1 0}} {5.5e9 {1 0} {1 0} {1 0}} {6e9 {1 0} {1 0} {1 0}}] 5.8e9
} -returnCodes error -match glob -result {*malformed point*}

test figures-2.5 {a non-numeric frequency fails} -body {
    cascade::figures [list {x {1 0} {1 0} {1 0}} {5.5e9 {1 0} {1 0} {1 0}} {6e9 {1 0} {1 0} {1 0}}] 5.8e9
} -returnCodes error -match glob -result {*frequencies must rise*}

# ---------------------------------------------------------------- band

test band-1.1 {175 points land on 4.93, 5.80 and 6.67 GHz} -body {
    set b [cascade::band]
    list [llength $b] [near [lindex $b 0] 4.93e9 1] [near [lindex $b 87] 5.8e9 1] [near [lindex $b end] 6.67e9 1]
} -result {175 1 1 1}

# the plan's lumped Q = 8 set, ideal spirals
test block-1.1 {lumped study reproduces its typical phase} -body {
    set w [expr {2*acos(-1)*5.8e9}]
    set pi [dict create L 2.21e-9 R [expr {$w*2.21e-9/8}] Cox 0 Cw 0]
    set sp [dict create L 2.95e-9 R [expr {$w*2.95e-9/8}] Cox 0 Cw 0]
    set d [dict create cp 0.227e-12 pi $pi ngd [dict create c 0.306e-12 r 84.6 spiral $sp]]
    set f [cascade::figures [cascade::sweep $d] 5.8e9]
    list [near [dict get $f phase_fn_deg] -66.48 0.01] [near [dict get $f s21_fn_db] -7.336 0.01]
} -result {1 1}

# ---------------------------------------------------------------- coupled block

# a sized-looking block with feeds, end and winding capacitance
set w58 [expr {2*acos(-1)*5.8e9}]
set pi_sp [dict create L 1.9e-9 R 3.2 Cox 60e-15 Cw 5e-15 lfeed 30e-12 rfeed 0.05 oxide 1]
set ngd_sp [dict create L 2.6e-9 R 3.6 Cox 70e-15 Cw 6e-15 lfeed 110e-12 rfeed 0.2 oxide 1]
set ngd2_sp [dict replace $ngd_sp L 2.5e-9 lfeed 0.0 rfeed 0.0]
set plain [dict create cp 0.2e-12 cnode 10e-15 pi $pi_sp \
    ngd [dict create c 0.3e-12 r 80.0 spiral $ngd_sp] ngd2 [dict create c 0.31e-12 r 82.0 spiral $ngd2_sp]]
proc with_coupling {design a b c} {
    dict set design coupling [dict create xlp_xln1 $a xlp_xln2 $b xln1_xln2 $c]
}

test coupled-1.1 {no mutuals: the nodal solve equals the cascade} -body {
    set misses {}
    foreach f {4.93e9 5.8e9 6.67e9} {
        set a [twoport::to_s [cascade::block_abcd $f $plain] 50.0]
        set b [cascade::block_s $f [with_coupling $plain 0.0 0.0 0.0]]
        foreach key {s11 s21 s12 s22} {
            if {![cnear [dict get $a $key] [dict get $b $key] 1e-12]} {
                lappend misses "$f $key [dict get $a $key] [dict get $b $key]"
            }
        }
    }
    set misses
} -result {}

test coupled-1.2 {no feed on the pi spiral: the core starts at RF_IN} -body {
    set bare [dict set plain pi [dict remove $pi_sp lfeed rfeed]]
    set a [twoport::to_s [cascade::block_abcd 5.8e9 $bare] 50.0]
    set b [cascade::block_s 5.8e9 [with_coupling $bare 0.0 0.0 0.0]]
    list [cnear [dict get $a s21] [dict get $b s21] 1e-12] [cnear [dict get $a s22] [dict get $b s22] 1e-12]
} -result {1 1}

# Between the two NGD cores alone, with the pi-cell cut off by a huge
# series resistance, a mutual M moves S21 by the coupled pair's closed form.
test coupled-1.3 {NGD-to-NGD mutual against two coupled shunt branches} -body {
    set m 0.05e-9
    set cut [dict replace $plain pi [dict create L 1e-9 R 1e12 Cox 0 Cw 0 oxide 1] cp 0.0 cnode 0.0]
    set z1 [cascade::ngd_impedance $w58 [dict get $cut ngd]]
    set z2 [cascade::ngd_impedance $w58 [dict get $cut ngd2]]
    set s [cascade::block_s 5.8e9 [with_coupling $cut 0.0 0.0 $m]]

    # Each branch seen from its port is its impedance chain, with the
    # cores' transfer jwM taken at their LA ends through the end
    # admittances. Sketched closed form for small M: S21 = 2 z0 Z21 /
    # ((z0 + Z11)(z0 + Z22)), with Z21 = jwM h1 h2, h the ratio of core
    # current to branch current.
    proc ratio {sp w} {
        set core [list [dict get $sp R] [expr {$w*[dict get $sp L]}]]
        set yend [list 0.0 [expr {$w*([dict get $sp Cox]/2.0 + [dict get $sp Cw])}]]
        complex::inv [complex::add {1.0 0.0} [complex::mul $core $yend]]
    }
    set h1 [ratio $ngd_sp $w58]
    set h2 [ratio $ngd2_sp $w58]
    set z21 [complex::mul [list 0.0 [expr {$w58*$m}]] [complex::mul $h1 $h2]]
    set den [complex::mul [complex::add {50.0 0.0} $z1] [complex::add {50.0 0.0} $z2]]
    set expected [complex::div [complex::scale $z21 100.0] $den]
    set got [dict get $s s21]
    list [expr {[complex::abs [complex::sub $got $expected]] < 1e-3*[complex::abs $expected]}] \
        [expr {[complex::abs $expected] > 1e-4}]
} -result {1 1}

test coupled-1.4 {a mutual moves S21, and its sign moves it the other way} -body {
    set base [complex::deg [dict get [cascade::block_s 5.8e9 [with_coupling $plain 0.0 0.0 0.0]] s21]]
    set plus [complex::deg [dict get [cascade::block_s 5.8e9 [with_coupling $plain 40e-12 0.0 0.0]] s21]]
    set minus [complex::deg [dict get [cascade::block_s 5.8e9 [with_coupling $plain -40e-12 0.0 0.0]] s21]]
    puts [format "coupled: phase at fn %.4f, +40 pH %.4f, -40 pH %.4f deg" $base $plus $minus]
    list [expr {abs($plus - $base) > 0.05}] [expr {($plus - $base)*($minus - $base) < 0}] \
        [expr {abs(($plus - $base) + ($minus - $base)) < 0.2*abs($plus - $base)}]
} -result {1 1 1}

test coupled-1.5 {a missing mutual fails} -body {
    set design $plain
    dict set design coupling [dict create xlp_xln1 0.0 xlp_xln2 0.0]
    list [catch {cascade::block_s 5.8e9 $design} message] $message
} -result {1 {cascade: coupling holds no mutual xln1_xln2}}

# ---------------------------------------------------------------- network

# coupled design with a feed on every branch and unequal NGD branches
set fed [dict create cp 0.2e-12 cnode 10e-15 \
    pi [dict create L 1.9e-9 R 3.2 Cox 60e-15 Cw 5e-15 lfeed 30e-12 rfeed 0.05 oxide 1] \
    ngd [dict create c 0.30e-12 r 80.0 spiral [dict create L 2.6e-9 R 3.6 Cox 70e-15 Cw 6e-15 \
        lfeed 110e-12 rfeed 0.20 oxide 1]] \
    ngd2 [dict create c 0.31e-12 r 84.0 spiral [dict create L 2.5e-9 R 3.4 Cox 66e-15 Cw 7e-15 \
        lfeed 90e-12 rfeed 0.15 oxide 1]] \
    coupling [dict create xlp_xln1 60e-12 xlp_xln2 45e-12 xln1_xln2 -12e-12]]

# The design as nodal elements. An rl element of zero impedance would
# divide by zero, so every branch is given a feed.
proc design_elements {design} {
    set cnode [dict get $design cnode]
    set elements [list [list c RF_IN GND [expr {[dict get $design cp] + $cnode}]] \
        [list c RF_OUT GND [expr {[dict get $design cp] + $cnode}]]]
    set cores {}
    set resistances {}
    set selfs {}
    foreach key {pi ngd ngd2} join {RF_IN RF_IN RF_OUT} lb {RF_OUT GND GND} {
        set sp [expr {$key eq "pi" ? [dict get $design pi] : [dict get $design $key spiral]}]
        set la $key.la
        if {$key eq "pi"} {
            lappend elements [list rl $join $la [dict get $sp rfeed] [dict get $sp lfeed]]
        } else {
            lappend elements [list rl $join $key.feed [dict get $sp rfeed] [dict get $sp lfeed]] \
                [list rc $key.feed $la [dict get $design $key r] [dict get $design $key c]]
        }
        lappend elements [list c $la GND [expr {[dict get $sp Cox]/2.0}]] \
            [list c $lb GND [expr {[dict get $sp Cox]/2.0}]] [list c $la $lb [dict get $sp Cw]]
        lappend cores $la $lb
        lappend resistances [dict get $sp R]
        lappend selfs [dict get $sp L]
    }
    set m [dict get $design coupling]
    set inductances [list \
        [list [lindex $selfs 0] [dict get $m xlp_xln1] [dict get $m xlp_xln2]] \
        [list [dict get $m xlp_xln1] [lindex $selfs 1] [dict get $m xln1_xln2]] \
        [list [dict get $m xlp_xln2] [dict get $m xln1_xln2] [lindex $selfs 2]]]
    lappend elements [list cores $cores $resistances $inductances]
}

# largest distance between the S-parameters of two solves
proc s_apart {a b} {
    set worst 0.0
    foreach key {s11 s21 s12 s22} {
        set worst [expr {max($worst, [complex::abs [complex::sub [dict get $a $key] [dict get $b $key]]])}]
    }
    return $worst
}

set fed_network [cascade::network [design_elements $fed] {RF_IN RF_OUT}]

test network-1.1 {nodal and compiled solves equal the coupled block} -body {
    set result {}
    foreach f {4.93e9 5.8e9 6.67e9} {
        set reference [cascade::block_s $f $fed]
        lappend result [expr {[s_apart [cascade::network_s $fed_network $f] $reference] <= 1e-9}] \
            [expr {[s_apart [cascade::network_fast $fed_network $f] $reference] <= 1e-9}]
    }
    set result
} -result {1 1 1 1 1 1}

# Unequal branches and the mutuals must show in the reference, or the
# comparison above would hold for a swapped port or a lost mutual too.
test network-1.2 {the design is lopsided and coupled enough for a swap to show} -body {
    set s [cascade::block_s 5.8e9 $fed]
    set flat [cascade::block_s 5.8e9 [dict replace $fed coupling {xlp_xln1 0.0 xlp_xln2 0.0 xln1_xln2 0.0}]]
    set swapped [cascade::network [design_elements $fed] {RF_OUT RF_IN}]
    list [expr {[complex::abs [complex::sub [dict get $s s11] [dict get $s s22]]] > 1e-3}] \
        [expr {[s_apart $s $flat] > 1e-3}] \
        [expr {[s_apart [cascade::network_s $swapped 5.8e9] $s] > 1e-3}]
} -result {1 1 1}

# a network of every element kind, with a node reached through capacitors only
set mixed [list \
    {r RF_IN a 12.0} {c a GND 0.4e-12} {rc a b 0.06 0.5e-12} {rl b RF_OUT 1.5 0.8e-9} \
    {c RF_IN island 0.2e-12} {c island RF_OUT 0.3e-12} {r b GND 400.0} \
    {cores {a c RF_OUT GND} {2.0 3.0} {{1.2e-9 0.1e-9} {0.1e-9 1.5e-9}}} {c c GND 20e-15}]

test network-2.1 {the nodal and compiled solves agree on every element kind} -body {
    set network [cascade::network $mixed {RF_IN RF_OUT}]
    set worst 0.0
    foreach f {1e9 4.93e9 5.8e9 6.67e9 20e9} {
        set worst [expr {max($worst, [s_apart [cascade::network_s $network $f] [cascade::network_fast $network $f]])}]
    }
    expr {$worst <= 1e-12}
} -result 1

test network-2.2 {the sweep gives the compiled solve's rows in frequency order} -body {
    set network [cascade::network $mixed {RF_IN RF_OUT}]
    set rows [cascade::network_sweep $network {5.0e9 6.0e9} 50.0]
    set s [cascade::network_fast $network 6.0e9]
    list [llength $rows] [lindex $rows 1 0] \
        [expr {[lrange [lindex $rows 1] 1 end] eq [list [dict get $s s11] [dict get $s s21] [dict get $s s22]]}]
} -result {2 6.0e9 1}

# ---------------------------------------------------------------- network inputs

test network-3.1 {an element of unknown kind fails} -body {
    cascade::network {{r RF_IN RF_OUT 50.0} {x RF_IN GND 1.0}} {RF_IN RF_OUT}
} -returnCodes error -result {network: element kind 'x' unknown}

test network-3.2 {a value that is no number fails} -body {
    cascade::network {{r RF_IN RF_OUT 50.0} {c RF_OUT GND 1p}} {RF_IN RF_OUT}
} -returnCodes error -result {network: value '1p' of 'c RF_OUT GND 1p' is not a number}

test network-3.3 {a coupled inductance that is no number fails} -body {
    cascade::network {{r RF_IN RF_OUT 50.0} {cores {RF_IN GND} {1.0} {{abc}}}} {RF_IN RF_OUT}
} -returnCodes error -result {network: value 'abc' of 'cores {RF_IN GND} {1.0} {{abc}}' is not a number}

test network-3.4 {a port that joins no element fails} -body {
    cascade::network {{r RF_IN a 50.0} {c a GND 1e-12}} {RF_IN RF_OUT}
} -returnCodes error -result {network: port RF_OUT joins no element}

test network-3.5 {an element short of a value fails} -body {
    cascade::network {{r RF_IN RF_OUT} {c RF_OUT GND 1e-12}} {RF_IN RF_OUT}
} -returnCodes error -result {network: element 'r RF_IN RF_OUT' needs two nodes and a value}

test network-3.6 {coupled cores of unequal sizes fail} -body {
    cascade::network {{r RF_IN RF_OUT 50.0} {cores {RF_IN GND RF_OUT GND} {1.0} {{1e-9}}}} {RF_IN RF_OUT}
} -returnCodes error -result {network: coupled cores 'cores {RF_IN GND RF_OUT GND} {1.0} {{1e-9}}' do not match in size}

test network-3.7 {one port fails} -body {
    cascade::network {{r RF_IN RF_OUT 50.0}} {RF_IN}
} -returnCodes error -result {network: two ports needed, got 'RF_IN'}

# A node held only by capacitors floats at DC but not at RF, so it solves.
test network-4.1 {a node reached through capacitors only solves at RF} -body {
    set network [cascade::network {{r RF_IN RF_OUT 50.0} {c RF_IN x 1e-12} {c x y 1e-12} {c y GND 1e-12}} {RF_IN RF_OUT}]
    set s [cascade::network_s $network 5.8e9]
    list [expr {[complex::abs [dict get $s s21]] > 0.1}] \
        [expr {[s_apart $s [cascade::network_fast $network 5.8e9]] <= 1e-12}]
} -result {1 1}

# A node joined by a capacitor of zero alone has no admittance at any frequency.
test network-4.2 {a node of zero admittance fails in the nodal solve} -body {
    set network [cascade::network {{r RF_IN RF_OUT 50.0} {c RF_OUT GND 1e-12} {c RF_IN lost 0.0}} {RF_IN RF_OUT}]
    cascade::network_s $network 5.8e9
} -returnCodes error -result {network: node lost floats at 5.8e9 Hz}

test network-4.3 {a node of zero admittance fails in the compiled solve} -body {
    set network [cascade::network {{r RF_IN RF_OUT 50.0} {c RF_OUT GND 1e-12} {c RF_IN lost 0.0}} {RF_IN RF_OUT}]
    cascade::network_fast $network 5.8e9
} -returnCodes error -match glob -result {network: node 2 floats at 58000000*Hz}

# ---------------------------------------------------------------- plan

# A plan with its order of elimination emptied shows whether it was
# taken: a network that takes it has no steps and solves wrongly.
set plan_elements [list {r RF_IN a 12.0} {c a GND 0.4e-12} {rl a b 1.5 0.8e-9} {c b GND 0.3e-12} \
    {r b RF_OUT 20.0} {c RF_OUT GND 0.2e-12}]
set emptied [dict replace [cascade::network $plan_elements {RF_IN RF_OUT}] steps {}]

test network-5.1 {a plan of the same nodes lends its order, not its values} -body {
    set plan [cascade::network $plan_elements {RF_IN RF_OUT}]
    set other [lreplace $plan_elements 0 0 {r RF_IN a 30.0}]
    set taken [cascade::network $other {RF_IN RF_OUT} GND $plan]
    set fresh [cascade::network $other {RF_IN RF_OUT}]
    list [expr {[dict get $taken steps] eq [dict get $plan steps]}] \
        [expr {[s_apart [cascade::network_s $taken 5.8e9] [cascade::network_s $fresh 5.8e9]] <= 1e-12}] \
        [expr {[s_apart [cascade::network_s $taken 5.8e9] [cascade::network_s $plan 5.8e9]] > 1e-3}] \
        [llength [dict get [cascade::network $plan_elements {RF_IN RF_OUT} GND $emptied] steps]]
} -result {1 1 1 0}

test network-5.2 {a plan of other nodes, another numbering or swapped ports is not taken} -body {
    set cases [list \
        renamed  [string map {" b " " d "} $plan_elements] {RF_IN RF_OUT} \
        added    [concat $plan_elements {{c b e 0.1e-12} {r e GND 100.0}}] {RF_IN RF_OUT} \
        numbered [lreverse $plan_elements] {RF_IN RF_OUT} \
        swapped  $plan_elements {RF_OUT RF_IN}]
    set result {}
    foreach {name elements ports} $cases {
        set network [cascade::network $elements $ports GND $emptied]
        set fresh [cascade::network $elements $ports]
        lappend result $name [expr {[llength [dict get $network steps]] > 0}] \
            [expr {[s_apart [cascade::network_s $network 5.8e9] [cascade::network_s $fresh 5.8e9]] <= 1e-12}]
    }
    set result
} -result {renamed 1 1 added 1 1 numbered 1 1 swapped 1 1}

cleanupTests
