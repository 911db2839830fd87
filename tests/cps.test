# ============================================================================
# cps.test    closed forms, ideal cascade and size report tests
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib cascade.tcl]
source [file join $root lib cps.tcl]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }
proc rel {a b tol} { expr {abs($a - $b) <= $tol*abs($b)} }
proc cnear {a b tol} { expr {[complex::abs [complex::sub $a $b]] <= $tol} }
set pi [expr {acos(-1.0)}]

# ---------------------------------------------------------------- specification

test spec-1.1 {the published example is accepted, B from -20 dB is 0.1} -body {
    set s [cps::spec 850e6 -67 -20]
    list [near [dict get $s b] 0.1 1e-12] [dict get $s r0]
} -result {1 50.0}

test spec-1.2 {-60 deg has one double root and is accepted} -body {
    lassign [cps::lp_roots 850e6 -60 50.0] large small
    set s [cps::spec 850e6 -60 -20]
    list [rel $large $small 1e-6] [rel $large [expr {sqrt(3.0)*50/(4*$pi*850e6)}] 1e-6]
} -result {1 1}

test spec-1.3 {-89.999 deg is just inside the pi-cell range} -body {
    dict get [cps::spec 850e6 -89.999 -20] phase
} -result -89.999

test spec-2.1 {-59.999 deg is just past the pi-cell range} -body {
    cps::spec 850e6 -59.999 -20
} -returnCodes error -result {--phase -59.999 deg lies outside (-90, -60] deg, the pi-cell phase range at f_n}

test spec-2.2 {-90 deg is refused by name, not by a domain error} -body {
    cps::spec 850e6 -90 -20
} -returnCodes error -result {--phase -90 deg lies outside (-90, -60] deg, the pi-cell phase range at f_n}

# tan phi0 of 67, -113 and 120 deg squares to 3 or more, which eq. (24)
# alone does not refuse
test spec-2.3 {phases with |tan| of sqrt(3) or more outside the range fail} -body {
    lmap phase {67 -113 120 -240} {
        list [catch {cps::spec 850e6 $phase -20} message] $message
    }
} -result [list \
    {1 {--phase 67 deg lies outside (-90, -60] deg, the pi-cell phase range at f_n}} \
    {1 {--phase -113 deg lies outside (-90, -60] deg, the pi-cell phase range at f_n}} \
    {1 {--phase 120 deg lies outside (-90, -60] deg, the pi-cell phase range at f_n}} \
    {1 {--phase -240 deg lies outside (-90, -60] deg, the pi-cell phase range at f_n}}]

test spec-3.1 {f_n of 1 MHz and 1 THz are accepted} -body {
    list [dict get [cps::spec 1e6 -67 -20] fn] [dict get [cps::spec 1e12 -67 -20] fn]
} -result {1000000.0 1000000000000.0}

test spec-3.2 {f_n just outside 1 MHz to 1 THz, zero or negative fails} -body {
    lmap fn {999999 1.000001e12 0 -850e6 1e-300} {
        list [catch {cps::spec $fn -67 -20} message] $message
    }
} -result [list \
    {1 {--fn 999999 Hz lies outside 1 MHz to 1 THz}} \
    {1 {--fn 1.000001e12 Hz lies outside 1 MHz to 1 THz}} \
    {1 {--fn 0 Hz lies outside 1 MHz to 1 THz}} \
    {1 {--fn -850e6 Hz lies outside 1 MHz to 1 THz}} \
    {1 {--fn 1e-300 Hz lies outside 1 MHz to 1 THz}}]

test spec-3.3 {f_n past the range of a double is named} -body {
    cps::spec 1e400 -67 -20
} -returnCodes error -result {--fn '1e400' is out of the range of a double}

test spec-4.1 {match of -60 dB and -0.01 dB are accepted} -body {
    list [near [dict get [cps::spec 850e6 -67 -60] b] 0.001 1e-15] \
        [near [dict get [cps::spec 850e6 -67 -0.01] b] [expr {pow(10, -0.0005)}] 1e-12]
} -result {1 1}

test spec-4.2 {match just past -60 dB, at 0 dB or above fails} -body {
    lmap match {-60.001 0 3 -1e6} {
        list [catch {cps::spec 850e6 -67 $match} message] $message
    }
} -result [list \
    {1 {--match-db -60.001 dB lies outside [-60, 0) dB}} \
    {1 {--match-db 0 dB lies outside [-60, 0) dB}} \
    {1 {--match-db 3 dB lies outside [-60, 0) dB}} \
    {1 {--match-db -1e6 dB lies outside [-60, 0) dB}}]

test spec-5.1 {R0 of 1, 75 and 1000 ohm is accepted} -body {
    lmap r0 {1 75 1000} { dict get [cps::spec 850e6 -67 -20 $r0] r0 }
} -result {1.0 75.0 1000.0}

test spec-5.2 {R0 just outside 1 to 1000 ohm fails} -body {
    lmap r0 {0.99 1000.01 0} {
        list [catch {cps::spec 850e6 -67 -20 $r0} message] $message
    }
} -result [list \
    {1 {--r0 0.99 ohm lies outside 1 to 1000 ohm}} \
    {1 {--r0 1000.01 ohm lies outside 1 to 1000 ohm}} \
    {1 {--r0 0 ohm lies outside 1 to 1000 ohm}}]

test spec-6.1 {a non-numeric value fails and is named with its option} -body {
    cps::spec 850MHz -67 -20
} -returnCodes error -result {--fn '850MHz' is not a number}

test spec-6.2 {an empty value fails} -body {
    cps::spec 850e6 "" -20
} -returnCodes error -result {--phase '' is not a number}

test spec-6.3 {infinity is no number here} -body {
    cps::spec 850e6 -67 -Inf
} -returnCodes error -result {--match-db '-Inf' is not a finite number}

test spec-6.4 {hexadecimal and padded values fail} -body {
    list [catch {cps::spec 0x10 -67 -20} a] $a [catch {cps::spec 850e6 -67 -20 " 50"} b] $b
} -result {1 {--fn '0x10' is not a number} 1 {--r0 ' 50' is not a number}}

# ---------------------------------------------------------------- closed forms

# x = 4 pi f_n L_p / R0 solves x^2 - 2|tan phi0| x + 3 = 0; at -67 deg
# |tan| = 2.35585, so x = 3.95264 or 0.75897 and L_p = x 50/(4 pi 850 MHz).
test closed-1.1 {eq. (24): both roots by hand at 850 MHz, -67 deg} -body {
    lassign [cps::lp_roots 850e6 -67 50.0] large small
    list [rel $large 18.5029e-9 1e-4] [rel $small 3.55275e-9 1e-4]
} -result {1 1}

test closed-1.2 {eq. (24) as printed gives two negative values for a negative phase} -body {
    lassign [cps::lp_printed 850e6 -67 50.0] plus minus
    list [expr {$plus < 0}] [expr {$minus < 0}] [rel $plus -3.55275e-9 1e-4]
} -result {1 1 1}

# C_p = 1/(8 pi^2 f^2 L_p) = 1/(8 * 9.8696 * 7.225e17 * 18.5029e-9) = 0.94740 pF
test closed-1.3 {eq. (25) by hand, eq. (22) gives f_n back} -body {
    set cp [cps::cp 850e6 18.5029e-9]
    list [rel $cp 0.94740e-12 1e-4] [rel [cps::fn_pi 18.5029e-9 $cp] 850e6 1e-9]
} -result {1 1}

test closed-1.4 {eq. (23): both roots give -67 deg, the matched L_p gives -60 deg} -body {
    lassign [cps::lp_roots 850e6 -67 50.0] large small
    set matched [expr {sqrt(3.0)*50/(4*$pi*850e6)}]
    list [near [cps::pi_phase 850e6 $large 50] -67 1e-9] [near [cps::pi_phase 850e6 $small 50] -67 1e-9] \
        [near [cps::pi_phase 850e6 $matched 50] -60 1e-9]
} -result {1 1 1}

# With x = pi L_p f_n = 13.368 ns*Hz for L_p 18.5029 nH: numerator
# 4*50*18.5029e-9*(7*2500 + 48*178.71) = 9.9505e-2, denominator
# 9*6.25e6 + 256*31937 + 160*2500*178.71 = 1.3400e8 + ... = 5.1081e8
test closed-1.5 {eq. (28) by hand} -body {
    rel [cps::tp 850e6 18.5029e-9 50.0] 0.194803e-9 1e-4
} -result 1

test closed-1.6 {eq. (29), (30) and (31) by hand for B = 0.1} -body {
    set r [cps::r_ngd 0.1 50.0]
    set l [cps::l_ngd 0.2e-9 0.1 50.0]
    set c [cps::c_ngd 850e6 $l]
    list [near $r 275.0 1e-9] [rel $l 275e-9 1e-12] [rel $c [expr {1/(4*$pi*$pi*850e6*850e6*275e-9)}] 1e-12]
} -result {1 1 1}

test closed-1.7 {closed_forms picks the asked root} -body {
    set s [cps::spec 850e6 -67 -20]
    set a [cps::closed_forms $s large]
    set b [cps::closed_forms $s small]
    list [expr {[dict get $a lp] > [dict get $b lp]}] [near [dict get $a lp] [dict get $a lp_large] 0]
} -result {1 1}

test closed-1.8 {an unknown root fails} -body {
    cps::closed_forms [cps::spec 850e6 -67 -20] middle
} -returnCodes error -result {root 'middle' must be large or small}

# ---------------------------------------------------------------- ideal cells

set published [dict filter $cps::published key lp cp r l c]

# eq. (19): S11 = -R0/(R0 + 2Z), S21 = 2Z/(R0 + 2Z)
test ideal-1.1 {NGD cell against eq. (19) at 800 MHz} -body {
    set w [expr {2*$pi*800e6}]
    set z [list 77.0 [expr {$w*25.8e-9 - 1/($w*1.04e-12)}]]
    set den [complex::add {50.0 0.0} [complex::scale $z 2.0]]
    set s [cascade::ideal_s 800e6 $published 50.0 ngd]
    list [near [complex::abs [complex::sub [dict get $s s11] [complex::div {-50.0 0.0} $den]]] 0 1e-12] \
        [near [complex::abs [complex::sub [dict get $s s21] [complex::div [complex::scale $z 2.0] $den]]] 0 1e-12]
} -result {1 1}

# eq. (18) with the denominator R0 (2A + B/R0 + C R0) of the ABCD product:
# 2R0 + Zl + R0 Yc [2 R0 + Zl (2 + R0 Yc)]
test ideal-1.2 {pi-cell against eq. (18) with the corrected denominator} -body {
    set w [expr {2*$pi*800e6}]
    set zl [list 0.0 [expr {$w*7.6e-9}]]
    set yc [list 0.0 [expr {$w*2.33e-12}]]
    set inner [complex::add {100.0 0.0} [complex::mul $zl [complex::add {2.0 0.0} [complex::scale $yc 50.0]]]]
    set d [complex::add {100.0 0.0} [complex::add $zl [complex::mul [complex::scale $yc 50.0] $inner]]]
    set s21 [complex::div {100.0 0.0} $d]
    set s [cascade::ideal_s 800e6 $published 50.0 pgd]
    near [complex::abs [complex::sub [dict get $s s21] $s21]] 0 1e-12
} -result 1

test ideal-1.3 {the printed eq. (20) differs from the ABCD product} -body {
    set printed [cps::s21_printed 800e6 $published 50.0]
    set s [cascade::ideal_s 800e6 $published 50.0 pgd]
    expr {[complex::abs [complex::sub [dict get $s s21] $printed]] > 0.01}
} -result 1

test ideal-1.4 {the matched pi-cell at -60 deg reflects nothing} -body {
    set lp [expr {sqrt(3.0)*50/(4*$pi*850e6)}]
    set s [cascade::ideal_s 850e6 [dict create lp $lp cp [cps::cp 850e6 $lp]] 50.0 pgd]
    list [expr {[complex::abs [dict get $s s11]] < 1e-9}] [near [complex::deg [dict get $s s21]] -60 1e-9]
} -result {1 1}

# At resonance the NGD delay is -2 L R0/(R (R0 + 2R)); for R 225 ohm,
# L 100 nH: -2*100e-9*50/(225*500) = -88.89 ps. The sign is negative.
test ideal-2.1 {NGD group delay at resonance by hand} -body {
    set cell [dict create r 225.0 l 100e-9 c [cps::c_ngd 850e6 100e-9]]
    rel [cascade::ideal_delay $cell 850e6 50.0 ngd] -88.889e-12 1e-4
} -result 1

test ideal-2.2 {pi-cell group delay at f_n equals eq. (28)} -body {
    set lp 18.5029e-9
    set cell [dict create lp $lp cp [cps::cp 850e6 $lp]]
    rel [cascade::ideal_delay $cell 850e6 50.0 pgd] [cps::tp 850e6 $lp 50.0] 1e-5
} -result 1

test ideal-2.3 {an unknown part fails} -body {
    cascade::ideal_s 850e6 $published 50.0 lna
} -returnCodes error -result {part 'lna' must be cps, pgd, ngd or ngd2}

test ideal-3.1 {solve finds R0(1 - B)/2B for NGD |S11| = B} -body {
    set r [cps::solve [list cps::s11_ngd_db $published 850e6 50.0] 1e-3 1e7 -20.0]
    set cell [dict replace $published c [cps::c_ngd 850e6 25.8e-9]]
    set r [cps::solve [list cps::s11_ngd_db $cell 850e6 50.0] 1e-3 1e7 -20.0]
    rel $r 225.0 1e-6
} -result 1

test ideal-3.2 {solve without a root in the bracket fails} -body {
    cps::solve [list cps::s11_ngd_db $published 850e6 50.0] 1e-3 1e-2 -20.0
} -returnCodes error -match glob -result {no solution between*}

# The matched pi-cell of eq. (7) scales with R0: at 75 ohm ports L_p is
# sqrt(3) 75/(4 pi f_n) and the cell reflects nothing at -60 deg.
test ideal-4.1 {the ports take the given R0} -body {
    set lp [expr {sqrt(3.0)*75/(4*$pi*850e6)}]
    set cell [dict create lp $lp cp [cps::cp 850e6 $lp]]
    set at75 [cascade::ideal_s 850e6 $cell 75.0 pgd]
    set at50 [cascade::ideal_s 850e6 $cell 50.0 pgd]
    list [expr {[complex::abs [dict get $at75 s11]] < 1e-9}] [near [complex::deg [dict get $at75 s21]] -60 1e-9] \
        [expr {[complex::abs [dict get $at50 s11]] > 0.1}]
} -result {1 1 1}

set asymmetric [dict merge $published {r2 120.0 l2 18e-9 c2 1.6e-12}]
set swapped [dict merge $published {r 120.0 l 18e-9 c 1.6e-12 r2 77.0 l2 25.8e-9 c2 1.04e-12}]

test ideal-5.1 {a different output NGD cell makes S11 and S22 differ} -body {
    set s [cascade::ideal_s 850e6 $asymmetric 50.0]
    set d [expr {abs([complex::db [dict get $s s11]] - [complex::db [dict get $s s22]])}]
    list [expr {$d > 1.0}] [cnear [dict get $s s21] [dict get $s s12] 1e-12]
} -result {1 1}

test ideal-5.2 {swapping the two NGD cells swaps S11 and S22 only} -body {
    set a [cascade::ideal_s 850e6 $asymmetric 50.0]
    set b [cascade::ideal_s 850e6 $swapped 50.0]
    list [cnear [dict get $a s11] [dict get $b s22] 1e-12] [cnear [dict get $a s22] [dict get $b s11] 1e-12] \
        [cnear [dict get $a s21] [dict get $b s21] 1e-12]
} -result {1 1 1}

test ideal-5.3 {the output cell alone is the second cell} -body {
    set a [cascade::ideal_s 850e6 $asymmetric 50.0 ngd2]
    set b [cascade::ideal_s 850e6 [dict create r 120.0 l 18e-9 c 1.6e-12] 50.0 ngd]
    cnear [dict get $a s21] [dict get $b s21] 1e-15
} -result 1

test ideal-5.4 {an output cell given in part fails} -body {
    cascade::ideal_s 850e6 [dict merge $published {r2 120.0 l2 18e-9}] 50.0
} -returnCodes error -result {output NGD cell needs all of r2, l2 and c2}

# ---------------------------------------------------------------- flat band

# rows with a given S21 phase (deg) and |S11|, |S21| in dB per point
proc rows {fs phases {s21 {}} {s11 {}}} {
    set out {}
    foreach f $fs p $phases a $s21 b $s11 {
        if {$a eq ""} { set a -3.0 }
        if {$b eq ""} { set b -20.0 }
        set r [expr {pow(10, $a/20.0)}]
        set t [expr {$p*acos(-1)/180.0}]
        lappend out [list $f [list [expr {pow(10, $b/20.0)}] 0.0] \
            [list [expr {$r*cos($t)}] [expr {$r*sin($t)}]] [list [expr {pow(10, $b/20.0)}] 0.0]]
    }
    return $out
}
set fs {700e6 750e6 800e6 850e6 900e6 950e6 1000e6}

# Departures 3, 0.5, 0.2, 0, 0.2, 0.6, 2 deg with a 1 deg tolerance: the
# low edge lies where 0.5 rises to 3, a fifth of the way from 750 MHz
# (740 MHz), the high edge where 0.6 rises to 2, 2/7 of the way from
# 950 MHz (964.29 MHz).
test flat-1.1 {edges fall between the last point inside and the first outside} -body {
    set b [cascade::flat_band [rows $fs {-64 -66.5 -66.8 -67 -67.2 -67.6 -69}] 850e6 1.0]
    list [near [dict get $b f1] 740.0e6 1e3] [near [dict get $b f2] 964.286e6 1e3] \
        [dict get $b low_open] [dict get $b high_open]
} -result {1 1 0 0}

test flat-1.2 {the same profile mirrored gives mirrored edges} -body {
    set b [cascade::flat_band [rows $fs {-69 -67.6 -67.2 -67 -66.8 -66.5 -64}] 850e6 1.0]
    list [near [dict get $b f1] 735.714e6 1e3] [near [dict get $b f2] 960.0e6 1e3]
} -result {1 1}

test flat-1.3 {a departure just past the tolerance ends the band there} -body {
    set b [cascade::flat_band [rows $fs {-67 -67 -67 -67 -67 -68.001 -67}] 850e6 1.0]
    list [expr {[dict get $b f2] < 950e6}] [expr {[dict get $b f2] > 949.9e6}] [dict get $b low_open]
} -result {1 1 1}

test flat-1.4 {a departure just inside keeps the band open to the sweep end} -body {
    set b [cascade::flat_band [rows $fs {-67 -67 -67 -67 -67 -67.999 -67}] 850e6 1.0]
    list [dict get $b f1] [dict get $b f2] [dict get $b low_open] [dict get $b high_open]
} -result {700e6 1000e6 1 1}

# unwrapped: 178 179 179.5 180.2 180.5 181 190, departures from 180.2 of
# 2.2 1.2 0.7 0 0.3 0.8 9.8; edges at 770 MHz and 951.11 MHz
test flat-1.5 {the phase is unwrapped through 180 deg} -body {
    set b [cascade::flat_band [rows $fs {178 179 179.5 -179.8 -179.5 -179 -170}] 850e6 1.0]
    list [near [dict get $b f1] 770.0e6 1e3] [near [dict get $b f2] 951.111e6 1e3] [near [dict get $b phase_fn_deg] 180.2 1e-9]
} -result {1 1 1}

test flat-1.6 {the centre lies between two points when f_n is not on the grid} -body {
    set b [cascade::flat_band [rows {800e6 900e6 1000e6} {-60 -70 -80}] 850e6 20.0]
    near [dict get $b phase_fn_deg] -65 1e-9
} -result 1

test flat-2.1 {f_n outside the sweep fails} -body {
    cascade::flat_band [rows $fs {0 0 0 0 0 0 0}] 1.1e9 1.0
} -returnCodes error -match glob -result {flat band: fn * outside the sweep*}

test flat-2.2 {a zero tolerance fails} -body {
    cascade::flat_band [rows $fs {0 0 0 0 0 0 0}] 850e6 0
} -returnCodes error -match glob -result {*must be a number above zero}

test flat-2.3 {a garbled point fails} -body {
    set r [rows $fs {0 0 0 0 0 0 0}]
    lset r 3 {850e6 {1 0}}
    cascade::flat_band $r 850e6 1.0
} -returnCodes error -match glob -result {*malformed point*}

test flat-2.4 {too few points fail} -body {
    cascade::flat_band [rows {800e6 900e6} {0 0}] 850e6 1.0
} -returnCodes error -match glob -result {flat band needs at least three points*}

test flat-2.5 {a band narrower than the step round f_n has no edges and the status narrow} -body {
    set b [cascade::flat_band [rows {700e6 800e6 900e6} {-60 -66 -72}] 850e6 1.0]
    list [dict get $b status] [dict get $b f1] [dict get $b f2]
} -result {narrow {} {}}

# About a centre of -66.9 deg the departures less the 1 deg tolerance
# are 1.9 -0.6 -0.9 -0.9 -0.7 -0.3 1.1: edges at 738 and 960.714 MHz.
# About -67.1 deg they are 2.1 -0.4 -0.7 -0.9 -0.9 -0.5 0.9: edges at
# 742 and 967.857 MHz.
test flat-3.1 {a band about a given centre, above and below the phase at f_n} -body {
    set r [rows $fs {-64 -66.5 -66.8 -67 -67.2 -67.6 -69}]
    set a [cascade::flat_band $r 850e6 1.0 -66.9]
    set b [cascade::flat_band $r 850e6 1.0 -67.1]
    list [dict get $a status] [near [dict get $a f1] 738e6 1e3] [near [dict get $a f2] 960.714e6 1e3] \
        [dict get $b status] [near [dict get $b f1] 742e6 1e3] [near [dict get $b f2] 967.857e6 1e3] \
        [near [dict get $a phase_fn_deg] -67 1e-9]
} -result {band 1 1 band 1 1 1}

test flat-3.2 {a phase at f_n just past the tolerance of the centre has no band} -body {
    set r [rows $fs {-67 -67 -67 -67 -67 -67 -67}]
    lmap centre {-68.001 -67.999 -65.999 -66.001} {
        set b [cascade::flat_band $r 850e6 1.0 $centre]
        list [dict get $b status] [dict get $b f1] [dict get $b f2]
    }
} -result {{outside {} {}} {band 700e6 1000e6} {outside {} {}} {band 700e6 1000e6}}

test flat-3.3 {a band about a centre narrower than the step round f_n} -body {
    set b [cascade::flat_band [rows $fs {-64 -66.5 -66.8 -67 -67.2 -67.6 -69}] 850e6 1.0 -67.999]
    list [dict get $b status] [dict get $b f1] [dict get $b f2]
} -result {narrow {} {}}

# 180.4 deg (given as -179.6) against 178 179 179.5 180.2 180.5 181 190:
# departures less 1 deg are 1.4 0.4 -0.1 -0.8 -0.9 -0.4 8.6, so the edges
# lie at 790 and 952.222 MHz.
test flat-3.4 {the centre is taken on the branch of the phase at f_n} -body {
    set b [cascade::flat_band [rows $fs {178 179 179.5 -179.8 -179.5 -179 -170}] 850e6 1.0 -179.6]
    list [near [dict get $b centre_deg] 180.4 1e-9] [near [dict get $b f1] 790e6 1e3] [near [dict get $b f2] 952.222e6 1e3]
} -result {1 1 1}

test flat-3.5 {a garbled centre fails} -body {
    cascade::flat_band [rows $fs {0 0 0 0 0 0 0}] 850e6 1.0 -67x
} -returnCodes error -result {flat band: centre phase '-67x' is not a number}

# ---------------------------------------------------------------- band worst and ripple

test worst-1.1 {worst S11 over the band, worst first and worst last} -body {
    set a [cascade::band_worst [rows $fs {0 0 0 0 0 0 0} {} {-30 -12 -20 -25 -20 -15 -30}] 750e6 950e6]
    set b [cascade::band_worst [rows $fs {0 0 0 0 0 0 0} {} {-30 -15 -20 -25 -20 -12 -30}] 750e6 950e6]
    list [near $a -12 1e-9] [near $b -12 1e-9]
} -result {1 1}

test worst-1.2 {a worse point just outside the band does not count} -body {
    near [cascade::band_worst [rows $fs {0 0 0 0 0 0 0} {} {-5 -12 -20 -25 -20 -15 -30}] 700.001e6 950e6] -12 1e-9
} -result 1

test worst-1.3 {a band holding one point fails} -body {
    cascade::band_worst [rows $fs {0 0 0 0 0 0 0}] 840e6 860e6
} -returnCodes error -match glob -result {band * holds 1 points, at least two are needed}

test ripple-1.1 {ripple is largest less smallest, in both orders} -body {
    set a [cascade::band_ripple [rows $fs {0 0 0 0 0 0 0} {-1 -3 -3.5 -4 -4.2 -5 -9}] 750e6 950e6]
    set b [cascade::band_ripple [rows $fs {0 0 0 0 0 0 0} {-9 -5 -4.2 -4 -3.5 -3 -1}] 750e6 950e6]
    list [near $a 2.0 1e-9] [near $b 2.0 1e-9]
} -result {1 1}

test ripple-1.2 {a garbled point inside the band fails} -body {
    set r [rows $fs {0 0 0 0 0 0 0}]
    lset r 3 {850e6 {1 0} {1 0}}
    cascade::band_ripple $r 750e6 950e6
} -returnCodes error -match glob -result {*malformed point*}

# ---------------------------------------------------------------- study

set study [cps::study [cps::spec 850e6 -67 -20]]

proc finding {study set eq pattern} {
    foreach row [dict get $study comparisons] {
        if {[dict get $row set] eq $set && [dict get $row eq] eq $eq && [string match $pattern [dict get $row item]]} {
            return [dict get $row differ]
        }
    }
    error "no comparison $set $eq $pattern"
}

test study-1.1 {the published example is evaluated beside the closed forms} -body {
    dict keys [dict get $study sets]
} -result {equations published}

test study-1.2 {the published set gives about -74.6 deg at 850 MHz} -body {
    near [dict get $study sets published figures phase_fn_deg] -74.59 0.01
} -result 1

test study-1.3 {the known disagreements are found by computation} -body {
    list [finding $study equations "eq. (24)" "*as printed"] \
        [finding $study equations "eq. (24)" "*with |tan phi0|"] \
        [finding $study equations "eq. (7)" "pi-cell |S11|*"] \
        [finding $study equations "eq. (13)" "NGD group delay*"] \
        [finding $study equations "eq. (27)" "NGD group delay*"] \
        [finding $study equations "eq. (29)" "R against*"] \
        [finding $study equations "eq. (30)" "L against*"] \
        [finding $study equations "eq. (20)" "*"] \
        [finding $study equations "eq. (28)" "*"] \
        [finding $study published "eq. (16)" "*"]
} -result {1 0 1 1 1 1 1 1 0 1}

# the cascade needs R0 (1 - B)/2B = 225 ohm and the (1 + 2B) = 1.2 factor on L
test study-1.4 {R and L the cascade needs, against eq. (29) and (30)} -body {
    foreach row [dict get $study comparisons] {
        if {[dict get $row set] ne "equations"} continue
        switch -glob -- [dict get $row item] {
            "R against*"              { set r [dict get $row cascade] }
            "L against*delay -t_p at*" { set ratio [expr {[dict get $row cascade]/[dict get $row closed]}] }
        }
    }
    list [rel $r 225.0 1e-6] [rel $ratio 1.2 1e-3]
} -result {1 1}

test study-1.5 {given elements replace the closed forms and drop the published column} -body {
    set s [cps::study [cps::spec 850e6 -67 -20] large $published]
    list [dict keys [dict get $s sets]] [near [dict get $s sets given figures phase_fn_deg] -74.59 0.01]
} -result {given 1}

test study-1.6 {another specification has no published column} -body {
    dict keys [dict get [cps::study [cps::spec 5.8e9 -67 -20]] sets]
} -result equations

test study-2.1 {comparison kinds: most counts only a worse cascade value} -body {
    list [dict get [cps::row a b c -20 -24 dB 0.1 most] differ] [dict get [cps::row a b c -20 -19.8 dB 0.1 most] differ] \
        [dict get [cps::row a b c 1 1.09 ns 0.1] differ] [dict get [cps::row a b c 1 0.89 ns 0.1] differ]
} -result {0 1 0 1}

test study-2.2 {an unknown comparison kind fails} -body {
    cps::row a b c 1 1 ns 0.1 least
} -returnCodes error -match glob -result {comparison kind 'least'*}

test study-3.1 {at R0 = 75 ohm eq. (23) and eq. (28) agree with the cascade} -body {
    set s [cps::study [cps::spec 850e6 -67 -20 75]]
    list [finding $s equations "eq. (23)" "*"] [finding $s equations "eq. (28)" "*"] \
        [finding $s equations "eq. (24)" "*with |tan phi0|"] \
        [near [dict get $s sets equations figures phase_fn_deg] [dict get $study sets equations figures phase_fn_deg] 1e-6]
} -result {0 0 0 1}

test study-3.2 {the published set has no band about phi0, as its phase at f_n is -74.6 deg} -body {
    dict get $study sets published figures band_phi0 status
} -result outside

test study-3.3 {a set at its own phase has a band about phi0 equal to its own band} -body {
    set phase [dict get $study sets published figures phase_fn_deg]
    set s [cps::study [cps::spec 850e6 $phase -20] large $published]
    set own [dict get $s sets given figures band]
    set about [dict get $s sets given figures band_phi0]
    list [dict get $about status] [near [dict get $about f1] [dict get $own f1] 1e3] \
        [near [dict get $about f2] [dict get $own f2] 1e3]
} -result {band 1 1}

test study-3.4 {the published set's departure from phi0 over the published band is compared} -body {
    finding $study published "section 4.3.2" "phase departure from phi0*"
} -result 1

test name-1.1 {names from f_n and phase} -body {
    list [cps::name 850e6 -67] [cps::name 5.8e9 -67] [cps::name 2.4e9 45] [cps::name 1e9 -67.5]
} -result {cps_850m_n67 cps_5g8_n67 cps_2g4_p45 cps_1g_n67d5}

# ---------------------------------------------------------------- command line

set ferngd [file join $root bin ferngd]
set scratch [file join $root build tests cps]
file delete -force $scratch
file mkdir $scratch

# every name in a folder, hidden ones included
proc left {folder} {
    set names [glob -nocomplain -tails -directory $folder * .*]
    lsort [lsearch -all -inline -not -regexp $names {^\.\.?$}]
}

proc size {out args} {
    global ferngd
    set status [catch {exec tclsh $ferngd size --out $out {*}$args 2>@1} text]
    regsub {\n?child process exited abnormally$} $text "" text
    list $status [llength [split [string trim $text] \n]] $text [file exists $out]
}

foreach {id arguments pattern} {
    1 {--fn 850e6 --phase -50 --match-db -20}  {ferngd: --phase -50 deg lies outside (-90, -60] deg, *}
    2 {--fn 0 --phase -67 --match-db -20}      {ferngd: --fn 0 Hz lies outside 1 MHz to 1 THz}
    3 {--fn 850e6 --phase -67 --match-db 0}    {ferngd: --match-db 0 dB lies outside *}
    4 {--fn 850e6 --phase -67}                 {*--match-db is missing*}
    5 {--fn 850e6 --phase x --match-db -20}    {ferngd: --phase 'x' is not a number}
    6 {--fn 850e6 --phase -67 --match-db}      {*option --match-db needs a value*}
    7 {--fn 850e6 --phase -67 --match-db -20 --elements 1,2,3}      {*must be five values*}
    8 {--fn 850e6 --phase -67 --match-db -20 --elements 1,2,3,4,-5} {ferngd: --elements C -5 must be above zero}
    9 {--fn 850e6 --phase -67 --match-db -20 --root middle}         {*--root 'middle'*}
    10 {--fn 850e6 --phase -67 --match-db -20 --flatness 0}         {*--flatness '0' must be*}
    11 {--fn 850e6 --phase -67 --match-db -20 --name 9x/y}          {*--name '9x/y'*}
    12 {--fn 850e6 --phase -67 --match-db -20 --width 3}            {*unknown option --width*}
    13 {--fn 850e6 --phase -90 --match-db -20}  {ferngd: --phase -90 deg lies outside (-90, -60] deg, *}
    14 {--fn 1e400 --phase -67 --match-db -20}  {ferngd: --fn '1e400' is out of the range of a double}
    15 {--fn 1e-300 --phase -67 --match-db -20} {ferngd: --fn 1e-300 Hz lies outside 1 MHz to 1 THz}
    16 {--fn 850e6 --phase 67 --match-db -20}   {ferngd: --phase 67 deg lies outside (-90, -60] deg, *}
    17 {--fn 850e6 --phase -113 --match-db -20} {ferngd: --phase -113 deg lies outside (-90, -60] deg, *}
    18 {--fn 850e6 --phase 120 --match-db -20}  {ferngd: --phase 120 deg lies outside (-90, -60] deg, *}
    19 {--fn 850e6 --phase -67 --match-db -20 --r0 75 --r0 50}      {ferngd: option --r0 is given twice}
    20 {--fn 850e6 --phase -67 --phase -67 --match-db -20}          {ferngd: option --phase is given twice}
    21 {--fn 850e6 --phase -67 --match-db -20 --elements 1,2,3,4,5,6,7}          {*or eight with R2,L2,C2*}
    22 {--fn 850e6 --phase -67 --match-db -20 --elements 7.6e-9,2.33e-12,77,25.8e-9,1.04e-12,120,0,1.6e-12}  {ferngd: --elements L2 0 must be above zero}
    23 {--fn 850e6 --phase -67 --match-db -20 --elements 1,2,3,,5}               {ferngd: --elements L '' is not a number}
    24 {--fn --phase -67 --match-db -20}                           {ferngd: option --fn needs a value}
    25 {--fn 850e6 --phase -67 --match-db -20 --elements {}}       {ferngd: option --elements has an empty value}
    26 {--fn 850e6 --phase -67 --match-db -20 --name {}}           {ferngd: option --name has an empty value}
    27 {--fn 850e6 --phase -67 --match-db -20 --elements 7.6e-9,2.33e-12,77,1e300,1.04e-12}
       {ferngd: --elements L 1e300 lies outside 9.362e-21 to 9362 H, where its impedance at f_n is 1e-12 to 1e12 times R0}
    28 {--fn 850e6 --phase -67 --match-db -20 --elements 7.6e-9,2.33e-12,77,25.8e-9,1e-320}
       {ferngd: --elements C 1e-320 lies outside 3.745e-24 to 3.745 F, *}
    29 {--fn 850e6 --phase -67 --match-db -20 --elements 7.6e-9,2.33e-12,1e300,25.8e-9,1.04e-12}
       {ferngd: --elements R 1e300 lies outside 5e-11 to 5e+13 ohm, *}
} {
    test cli-1.$id "bad input fails in one line and writes nothing: $arguments" -body {
        lassign [size [file join $scratch bad$id] {*}$arguments] status lines text exists
        list $status $lines [string match $pattern $text] $exists
    } -result {1 1 1 0}
}

test cli-2.1 {the published example writes its four files} -body {
    set out [file join $scratch good]
    lassign [size $out --fn 850e6 --phase -67 --match-db -20] status lines text
    list $status [lsort [glob -tails -directory $out *]] [string match "*Disagreements found by computation:*" $text]
} -result {0 {cps_850m_n67.json cps_850m_n67.s2p cps_850m_n67.sp cps_850m_n67.txt} 1}

test cli-2.2 {the s2p holds 301 points from 0.7 to 1 GHz} -body {
    set channel [open [file join $scratch good cps_850m_n67.s2p]]
    set data [lsearch -all -inline -regexp [split [read $channel] \n] {^[0-9]}]
    close $channel
    list [llength $data] [expr {[lindex $data 0 0] == 700e6}] [expr {[lindex $data end 0] == 1e9}] [llength [lindex $data 0]]
} -result {301 1 1 9}

test cli-2.3 {a repeated --out is refused} -body {
    lassign [size [file join $scratch twice] --fn 850e6 --phase -67 --match-db -20 --out [file join $scratch twice2]] \
        status lines text
    list $status $lines $text [file exists [file join $scratch twice]] [file exists [file join $scratch twice2]]
} -result {1 1 {ferngd: option --out is given twice} 0 0}

test cli-2.4 {the usage lists only commands that exist} -body {
    set status [catch {exec tclsh $ferngd report x.json 2>@1} text]
    list $status [string match "usage: ferngd size*" $text] [regexp {ferngd report} $text] \
        [regexp -all -line {^\s+ferngd (\w+)} $text]
} -result {1 1 0 1}

test cli-2.5 {--help prints the usage to stdout and exits 0} -body {
    lmap arguments {{size --help} {build --help} {build --fn 5.8e9 --help} {size --fn 850e6 --help} --help} {
        set status [catch {exec tclsh $ferngd {*}$arguments 2>/dev/null} text]
        list $status [string match "usage: ferngd size*" $text]
    }
} -result {{0 1} {0 1} {0 1} {0 1} {0 1}}

test cli-2.6 {an empty --out is refused by name and writes nothing in the working folder} -setup {
    set here [pwd]
    set work [file join $scratch empty_out]
    file mkdir $work
    cd $work
} -body {
    set status [catch {exec tclsh $ferngd size --fn 850e6 --phase -67 --match-db -20 --out "" 2>@1} text]
    regsub {\n?child process exited abnormally$} $text "" text
    list $status $text [left $work]
} -cleanup {
    cd $here
} -result {1 {ferngd: option --out has an empty value} {}}

# ---------------------------------------------------------------- reference resistance

# S-parameters of the written files against the cascade at 75 ohm, at
# the first and the last point
test cli-3.1 {--r0 75 reaches the Touchstone data, the deck and the report} -body {
    set out [file join $scratch r75]
    lassign [size $out --fn 850e6 --phase -67 --match-db -20 --r0 75] status lines text
    package require json
    set channel [open [file join $out cps_850m_n67.json]]
    set elements [dict get [json::json2dict [read $channel]] elements]
    close $channel
    set channel [open [file join $out cps_850m_n67.s2p]]
    set lines [split [read $channel] \n]
    close $channel
    set data [lsearch -all -inline -regexp $lines {^[0-9]}]
    set gaps {}
    foreach point [list [lindex $data 0] [lindex $data end]] {
        lassign $point f a b c d e g h k
        set s [cascade::ideal_s $f $elements 75.0]
        foreach key {s11 s21 s12 s22} re [list $a $c $e $h] im [list $b $d $g $k] {
            lappend gaps [complex::abs [complex::sub [dict get $s $key] [list $re $im]]]
        }
    }
    set channel [open [file join $out cps_850m_n67.sp]]
    set deck [read $channel]
    close $channel
    list $status [lsearch -inline $lines "#*"] [expr {[tcl::mathfunc::max {*}$gaps] < 1e-9}] \
        [regexp -all -line {^vp[12] .* z0 75$} $deck] [regexp {R0 75 ohm} $text] \
        [regexp {eq. \(23\)\s+pi-cell phase at f_n\s+\S+\s+\S+ deg\s+agree} $text]
} -result {0 {# Hz S RI R 75} 1 2 1 1}

# ---------------------------------------------------------------- output cell and band about phi0

test cli-3.2 {eight elements write a different output NGD cell to the deck} -body {
    set out [file join $scratch asymmetric]
    lassign [size $out --fn 850e6 --phase -67 --match-db -20 --name asymmetric \
        --elements 7.6e-9,2.33e-12,77,25.8e-9,1.04e-12,120,18e-9,1.6e-12] status lines text
    set channel [open [file join $out asymmetric.sp]]
    set deck [read $channel]
    close $channel
    list $status [regexp -all -line {^(rn1 in n1r 77|ln1 n1r n1l 2.58e-08|cn1 n1l 0 1.04e-12)$} $deck] \
        [regexp -all -line {^(rn2 out n2r 120|ln2 n2r n2l 1.8e-08|cn2 n2l 0 1.6e-12)$} $deck] \
        [regexp -line {^\s+R2\s+ohm\s+-\s+-\s+120.0000} $text]
} -result {0 3 3 1}

test cli-3.3 {the report gives the band about phi0 beside the band about the phase at f_n} -body {
    set phase [format %.4f [dict get $study sets published figures phase_fn_deg]]
    lassign [size [file join $scratch phi0] --fn 850e6 --phase $phase --match-db -20 --name phi0 \
        --elements 7.6e-9,2.33e-12,77,25.8e-9,1.04e-12] status lines text
    regexp -line {flat band f1 at f_n\s+MHz\s+(\S+)} $text -> own
    regexp -line {flat band f1 about phi0\s+MHz\s+(\S+)} $text -> about
    list $status [string is double -strict $own] [string is double -strict $about] [near $own $about 0.01]
} -result {0 1 1 1}

test cli-3.4 {the example prints no band about phi0, with its reason} -body {
    set channel [open [file join $scratch good cps_850m_n67.txt]]
    set text [read $channel]
    close $channel
    list [regexp -line {^  f1\s+MHz\s+phi0\s+outside\s+730.000$} $text] \
        [regexp -line {^  f1\s+MHz\s+at f_n\s+848.532\s+-$} $text]
} -result {1 1}

# ---------------------------------------------------------------- output folder

test cli-4.1 {an --out that is a file fails in one line and writes nothing} -body {
    set file [file join $scratch plain]
    close [open $file w]
    lassign [size $file --fn 850e6 --phase -67 --match-db -20] status lines text
    list $status $lines [string match "ferngd: --out: cannot write */plain/cps_850m_n67.txt: */plain is a file, not a folder" $text] \
        [file size $file]
} -result {1 1 1 0}

test cli-4.2 {an --out under a file fails in one line and makes no folder} -body {
    set file [file join $scratch plain2]
    close [open $file w]
    lassign [size [file join $file sub] --fn 850e6 --phase -67 --match-db -20] status lines text
    list $status $lines [string match "ferngd: --out: cannot write */plain2/sub/cps_850m_n67.txt: */plain2 is a file, not a folder" $text] \
        [file size $file]
} -result {1 1 1 0}

test cli-4.3 {a failure at the third file leaves neither the first two nor a hidden part} -body {
    set out [file join $scratch third]
    file mkdir [file join $out cps_850m_n67.sp]
    lassign [size $out --fn 850e6 --phase -67 --match-db -20] status lines text
    list $status $lines [string match "ferngd: --out: cannot write */third/cps_850m_n67.sp: a folder of that name exists" $text] \
        [left $out]
} -result {1 1 1 cps_850m_n67.sp}

test cli-4.4 {a folder made for a build that fails at its last file is removed} -body {
    set file [file join $scratch plain3]
    close [open $file w]
    set status [catch {exec tclsh $ferngd build --fn 5.8e9 --phase -67 --name cps_5g8_n67 \
        --parasitics [file join $root cells cps_5g8_n67.parasitics] --out [file join $scratch made a] \
        --schematic [file join $scratch made a s.spice] --veriloga [file join $file s.va] 2>@1} text]
    regsub {\n?child process exited abnormally$} $text "" text
    list $status [llength [split [string trim $text] \n]] \
        [string match "ferngd: --out, --schematic or --veriloga: cannot write */plain3/s.va: */plain3 is a file, not a folder" $text] \
        [file exists [file join $scratch made]]
} -result {1 1 1 0}

test cli-4.6 {a dangling link as --out, or above it, is refused in one line and kept} -body {
    set link [file join $scratch dangling]

    # file link refuses a target that does not exist
    exec ln -s [file join $scratch nowhere] $link
    set result {}
    foreach target [list $link [file join $link sub]] {
        lassign [size $target --fn 850e6 --phase -67 --match-db -20] status lines text
        lappend result $status $lines \
            [string equal $text "ferngd: --out: cannot write $target/cps_850m_n67.txt: $link is a link to nothing, not a folder"]
    }
    lappend result [file type $link] [file exists [file join $scratch nowhere]]
} -result {1 1 1 1 1 1 link 0}

test cli-4.7 {a link to a file as --out is refused and both are kept} -body {
    set file [file join $scratch linked_file]
    set channel [open $file w]
    puts $channel kept
    close $channel
    set link [file join $scratch file_link]
    file link -symbolic $link $file
    lassign [size $link --fn 850e6 --phase -67 --match-db -20] status lines text
    list $status $lines [string match "*: $link is a link to a file, not a folder" $text] [file type $link] [file size $file]
} -result {1 1 1 link 5}

test cli-4.8 {a link to a folder is a folder} -body {
    set folder [file join $scratch linked_folder]
    file mkdir $folder
    set link [file join $scratch folder_link]
    file link -symbolic $link $folder
    lassign [size $link --fn 850e6 --phase -67 --match-db -20] status
    list $status [file type $link] [left $folder]
} -result {0 link {cps_850m_n67.json cps_850m_n67.s2p cps_850m_n67.sp cps_850m_n67.txt}}

# A read-only folder does not stop root, so the command runs as nobody
# where the tests run as root. Nobody may not reach a checkout under a
# private folder, so the command and its library are copied to an open one.
test cli-4.5 {a read-only --out, or a folder to make in one, fails in one line and writes nothing} -setup {
    set open [exec mktemp -d]
    file attributes $open -permissions 0755
    file copy [file join $root bin] [file join $root lib] $open
    set out [file join $open readonly]
    file mkdir $out
    file attributes $out -permissions 0555
} -body {
    set result {}
    foreach target [list $out [file join $out sub]] {
        set command [list tclsh [file join $open bin ferngd] size --fn 850e6 --phase -67 --match-db -20 --out $target]
        if {[exec id -u] == 0} {
            set command [list setpriv --reuid=65534 --regid=65534 --clear-groups {*}$command]
        }
        set status [catch {exec {*}$command 2>@1} text]
        regsub {\n?child process exited abnormally$} $text "" text
        lappend result $status [llength [split [string trim $text] \n]] \
            [string match "ferngd: --out: cannot write $target/cps_850m_n67.txt: permission denied" $text]
    }
    lappend result [left $out]
} -cleanup {
    file attributes $out -permissions 0755
    file delete -force $open
} -result {1 1 1 1 1 1 {}}

# ---------------------------------------------------------------- narrow bands

# columns of one report line from its label on, as numbers or words
proc columns {text label} {
    regexp -line "^  $label\\s+MHz\\s+(.*)$" $text -> values
    return $values
}

foreach {id label arguments} {
    1 {the published example at a flatness of 0.05 %} {--fn 850e6 --phase -67 --match-db -20 --flatness 0.05}
    2 {the published example at a flatness of 0.01 %} {--fn 850e6 --phase -67 --match-db -20 --flatness 0.01}
    3 {an asymmetric set at 5.8 GHz and 75 ohm}
      {--fn 5.8e9 --phase -67 --match-db -20 --r0 75 --name asymmetric_5g8
       --elements 4.0674e-9,0.0926e-12,412.5,58.88e-9,0.0128e-12,412.5,100e-9,7.53e-15}
} {
    test cli-5.$id "$label reports a band round f_n narrower than the sweep step" -body {
        lassign [size [file join $scratch narrow$id] {*}$arguments] status lines text
        set fn [lindex $arguments 1]
        set result $status
        foreach f1 [columns $text "flat band f1 at f_n"] f2 [columns $text "flat band f2 at f_n"] {
            lappend result [expr {$f1 < $fn/1e6 && $f2 > $fn/1e6}]
        }
        lappend result [regexp {sought with a step of} $text]
    } -result [expr {$id < 3 ? {0 1 1 1} : {0 1 1}}]
}

# the published set at 0.01 % has a band of about 430 kHz on a 1 MHz step
test band-1.1 {a narrow band is found on the refined sweep, both edges as on a fine sweep} -body {
    set tol [expr {0.01/100.0*67.0}]
    set rows [cascade::ideal_sweep $published [cascade::points 700e6 1e9 301] 50.0]
    lassign [cps::band $published $rows 850e6 $tol 50.0] band
    set fine [cascade::flat_band [cascade::ideal_sweep $published [cascade::points 849e6 851e6 4001] 50.0] 850e6 $tol]
    list [dict get $band status] [dict get $band refined] [near [dict get $band step] [expr {1e6/300}] 1e-3] \
        [near [dict get $band f1] [dict get $fine f1] 50.0] [near [dict get $band f2] [dict get $fine f2] 50.0]
} -result {band 1 1 1 1}

test band-1.2 {a band narrower than the finest step stays narrow} -body {
    set rows [cascade::ideal_sweep $published [cascade::points 700e6 1e9 301] 50.0]
    lassign [cps::band $published $rows 850e6 1e-12 50.0] band
    list [dict get $band status] [dict get $band refined] [dict get $band f1]
} -result {narrow 3 {}}

test band-1.3 {a band wider than the step is not refined} -body {
    set rows [cascade::ideal_sweep $published [cascade::points 700e6 1e9 301] 50.0]
    lassign [cps::band $published $rows 850e6 0.1675 50.0] band refined
    list [dict get $band refined] [expr {$refined eq $rows}]
} -result {0 1}

# ---------------------------------------------------------------- element range

test elements-1.1 {elements just inside either end of their range give a report} -body {
    set w [expr {2*$pi*850e6}]
    set result {}
    foreach scale {1.000001e-12 0.999999e12} {
        set values [list [expr {50*$scale/$w}] [expr {1/($w*50*$scale)}] [expr {50*$scale}] \
            [expr {50*$scale/$w}] [expr {1/($w*50*$scale)}]]
        set elements [cps::elements [join $values ,] 850e6 50.0]
        set text [cps::report [cps::study [cps::spec 850e6 -67 -20] large $elements] ends]
        lappend result [regexp -nocase {\m-?(nan|inf)\M} $text]
    }
    set result
} -result {0 0}

test elements-1.2 {an element just past its range is named with its value} -body {
    set w [expr {2*$pi*850e6}]
    cps::elements [join [list 7.6e-9 2.33e-12 77 [expr {50e12/$w*1.001}] 1.04e-12] ,] 850e6 50.0
} -returnCodes error -match glob -result {--elements L * lies outside 9.362e-21 to 9362 H, *}

# With C a thousandth of the published value the NGD cell is far from
# resonance, so no R gives |S11| = B: the row says so.
test study-4.1 {a value the cascade cannot reach is a disagreement, not an error} -body {
    set s [cps::study [cps::spec 850e6 -67 -20] large [dict replace $published c 1.04e-15]]
    set text [cps::report $s unreached]
    foreach row [dict get $s comparisons] {
        if {[string match "R against*" [dict get $row item]]} {
            set found [list [dict get $row cascade] [dict get $row differ]]
        }
    }
    list $found [regexp -line {R against the R that gives NGD \|S11\| = B: 77.0000 ohm stated, none in the search range$} $text]
} -result {{{} 1} 1}

# ---------------------------------------------------------------- other specifications

proc json_of {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

test cli-6.1 {a run at another R0 under the same name keeps the first run's files} -body {
    set out [file join $scratch respec]
    size $out --fn 850e6 --phase -67 --match-db -20
    set before [json_of [file join $out cps_850m_n67.json]]
    lassign [size $out --fn 850e6 --phase -67 --match-db -20 --r0 75] status lines text
    list $status $lines [string equal $text "ferngd: --out: $out/cps_850m_n67.json holds another specification\
        (R0 50.0 against 75.0 ohm), give another --name or --out"] \
        [string equal $before [json_of [file join $out cps_850m_n67.json]]] [llength [left $out]]
} -result {1 1 1 1 4}

test cli-6.2 {phases that %g prints alike are told apart} -body {
    set out [file join $scratch rephase]
    size $out --fn 850e6 --phase -60 --match-db -20
    lassign [size $out --fn 850e6 --phase -60.0000001 --match-db -20] status lines text
    list $status [string match "*holds another specification (phi0 -60.0 against -60.0000001 deg)*" $text]
} -result {1 1}

test cli-6.3 {the same specification run again replaces its own files} -body {
    set out [file join $scratch rerun]
    lassign [size $out --fn 850e6 --phase -67 --match-db -20] first
    lassign [size $out --fn 850e6 --phase -67 --match-db -20 --flatness 0.5] second
    list $first $second [regexp {0.5 % of} [json_of [file join $out cps_850m_n67.txt]]]
} -result {0 0 1}

test cli-6.4 {a NAME.json that holds no specification is kept} -body {
    set out [file join $scratch foreign]
    file mkdir $out
    set channel [open [file join $out cps_850m_n67.json] w]
    puts $channel {{"owner": "someone else"}}
    close $channel
    lassign [size $out --fn 850e6 --phase -67 --match-db -20] status lines text
    list $status [string match "*holds no specification of ferngd size*" $text] [left $out]
} -result {1 1 cps_850m_n67.json}

# ---------------------------------------------------------------- sweep digits

# At 2.4 GHz the sweep ends are no round numbers, 1976470588.235294 and
# 2823529411.7647057 Hz.
test cli-7.1 {the deck's sweep ends are exactly those of the Touchstone file and the json} -body {
    set out [file join $scratch g2g4]
    lassign [size $out --fn 2.4e9 --phase -67 --match-db -20] status
    regexp -line {^sp lin (\d+) (\S+) (\S+)$} [json_of [file join $out cps_2g4_n67.sp]] -> count start stop
    set data [lsearch -all -inline -regexp [split [json_of [file join $out cps_2g4_n67.s2p]] \n] {^[0-9]}]
    package require json
    set sweep [dict get [json::json2dict [json_of [file join $out cps_2g4_n67.json]]] sweep]
    list $status $count [llength $data] [expr {$start == [lindex $data 0 0]}] [expr {$stop == [lindex $data end 0]}] \
        [expr {$start == [lindex $sweep 0]}] [expr {$stop == [lindex $sweep 1]}] \
        [expr {$start == 2.4e9*14.0/17.0}] [expr {$stop == 2.4e9*20.0/17.0}]
} -result {0 301 301 1 1 1 1 1 1}

cleanupTests
