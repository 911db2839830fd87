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

test spec-2.1 {-59.9 deg is just past the limit: no real root} -body {
    cps::spec 850e6 -59.9 -20
} -returnCodes error -match glob -result {phase -59.9 deg gives |tan| = * below sqrt(3)*}

test spec-2.2 {+30 deg has no real root either} -body {
    cps::spec 850e6 30 -20
} -returnCodes error -match glob -result {phase 30.0 deg*no real root}

test spec-2.3 {f_n of zero fails} -body {
    cps::spec 0 -67 -20
} -returnCodes error -result {f_n 0.0 Hz must be above zero}

test spec-2.4 {a negative f_n fails} -body {
    cps::spec -850e6 -67 -20
} -returnCodes error -match glob -result {f_n -850000000.0 Hz must be above zero}

test spec-2.5 {0 dB match gives B = 1 and fails} -body {
    cps::spec 850e6 -67 0
} -returnCodes error -match glob -result {match 0.0 dB gives B = 1,*between 0 and 1}

test spec-2.6 {a positive match in dB gives B above 1 and fails} -body {
    cps::spec 850e6 -67 3
} -returnCodes error -match glob -result {match 3.0 dB gives B = 1.41*}

test spec-2.7 {-0.01 dB is just inside the match limit} -body {
    near [dict get [cps::spec 850e6 -67 -0.01] b] [expr {pow(10, -0.0005)}] 1e-12
} -result 1

test spec-2.8 {B of zero (match -1e6 dB) fails} -body {
    cps::spec 850e6 -67 -1e6
} -returnCodes error -match glob -result {match -1000000.0 dB gives B = 0,*}

test spec-2.9 {a non-numeric value fails and is named} -body {
    cps::spec 850MHz -67 -20
} -returnCodes error -result {f_n '850MHz' is not a number}

test spec-2.10 {an empty value fails} -body {
    cps::spec 850e6 "" -20
} -returnCodes error -result {phase '' is not a number}

test spec-2.11 {infinity is no number here} -body {
    cps::spec 850e6 -67 -Inf
} -returnCodes error -result {match '-Inf' is not a finite number}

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
    set s [cascade::ideal_s 800e6 $published ngd]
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
    set s [cascade::ideal_s 800e6 $published pgd]
    near [complex::abs [complex::sub [dict get $s s21] $s21]] 0 1e-12
} -result 1

test ideal-1.3 {the printed eq. (20) differs from the ABCD product} -body {
    set printed [cps::s21_printed 800e6 $published 50.0]
    set s [cascade::ideal_s 800e6 $published pgd]
    expr {[complex::abs [complex::sub [dict get $s s21] $printed]] > 0.01}
} -result 1

test ideal-1.4 {the matched pi-cell at -60 deg reflects nothing} -body {
    set lp [expr {sqrt(3.0)*50/(4*$pi*850e6)}]
    set s [cascade::ideal_s 850e6 [dict create lp $lp cp [cps::cp 850e6 $lp]] pgd]
    list [expr {[complex::abs [dict get $s s11]] < 1e-9}] [near [complex::deg [dict get $s s21]] -60 1e-9]
} -result {1 1}

# At resonance the NGD delay is -2 L R0/(R (R0 + 2R)); for R 225 ohm,
# L 100 nH: -2*100e-9*50/(225*500) = -88.89 ps. The sign is negative.
test ideal-2.1 {NGD group delay at resonance by hand} -body {
    set cell [dict create r 225.0 l 100e-9 c [cps::c_ngd 850e6 100e-9]]
    rel [cascade::ideal_delay $cell 850e6 ngd] -88.889e-12 1e-4
} -result 1

test ideal-2.2 {pi-cell group delay at f_n equals eq. (28)} -body {
    set lp 18.5029e-9
    set cell [dict create lp $lp cp [cps::cp 850e6 $lp]]
    rel [cascade::ideal_delay $cell 850e6 pgd] [cps::tp 850e6 $lp 50.0] 1e-5
} -result 1

test ideal-2.3 {an unknown part fails} -body {
    cascade::ideal_s 850e6 $published lna
} -returnCodes error -result {part 'lna' must be cps, pgd or ngd}

test ideal-3.1 {solve finds R0(1 - B)/2B for NGD |S11| = B} -body {
    set r [cps::solve [list cps::s11_ngd_db $published 850e6] 1e-3 1e7 -20.0]
    set cell [dict replace $published c [cps::c_ngd 850e6 25.8e-9]]
    set r [cps::solve [list cps::s11_ngd_db $cell 850e6] 1e-3 1e7 -20.0]
    rel $r 225.0 1e-6
} -result 1

test ideal-3.2 {solve without a root in the bracket fails} -body {
    cps::solve [list cps::s11_ngd_db $published 850e6] 1e-3 1e-2 -20.0
} -returnCodes error -match glob -result {no solution between*}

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

test flat-2.5 {a sweep too coarse round f_n fails} -body {
    cascade::flat_band [rows {700e6 800e6 900e6} {-60 -66 -72}] 850e6 1.0
} -returnCodes error -match glob -result {*refine the sweep}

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

test name-1.1 {names from f_n and phase} -body {
    list [cps::name 850e6 -67] [cps::name 5.8e9 -67] [cps::name 2.4e9 45] [cps::name 1e9 -67.5]
} -result {cps_850m_n67 cps_5g8_n67 cps_2g4_p45 cps_1g_n67d5}

# ---------------------------------------------------------------- command line

set ferngd [file join $root bin ferngd]
set scratch [file join $root build tests cps]
file delete -force $scratch

proc size {out args} {
    global ferngd
    set status [catch {exec tclsh $ferngd size --out $out {*}$args 2>@1} text]
    regsub {\n?child process exited abnormally$} $text "" text
    list $status [llength [split [string trim $text] \n]] $text [file exists $out]
}

foreach {id arguments pattern} {
    1 {--fn 850e6 --phase -50 --match-db -20}  {*phase -50*no real root*}
    2 {--fn 0 --phase -67 --match-db -20}      {*f_n 0.0 Hz must be above zero*}
    3 {--fn 850e6 --phase -67 --match-db 0}    {*match 0.0 dB gives B = 1,*}
    4 {--fn 850e6 --phase -67}                 {*--match-db is missing*}
    5 {--fn 850e6 --phase x --match-db -20}    {*phase 'x' is not a number*}
    6 {--fn 850e6 --phase -67 --match-db}      {*option --match-db needs a value*}
    7 {--fn 850e6 --phase -67 --match-db -20 --elements 1,2,3}      {*must be five values*}
    8 {--fn 850e6 --phase -67 --match-db -20 --elements 1,2,3,4,-5} {*c -5 must be above zero*}
    9 {--fn 850e6 --phase -67 --match-db -20 --root middle}         {*--root 'middle'*}
    10 {--fn 850e6 --phase -67 --match-db -20 --flatness 0}         {*--flatness '0' must be*}
    11 {--fn 850e6 --phase -67 --match-db -20 --name 9x/y}          {*--name '9x/y'*}
    12 {--fn 850e6 --phase -67 --match-db -20 --width 3}            {*unknown option --width*}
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

cleanupTests
