# ============================================================================
# inductance.test    partial inductance sums and the filament solve
# ============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib spiral.tcl]

# ---------------------------------------------------------------- helpers

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance*abs($expected)}
}

proc fails {script} {
    expr {[catch {uplevel 1 $script} message] && [llength [split $message \n]] == 1}
}

proc um {value} {
    expr {$value*1.0e-6}
}

proc bar {x0 y0 x1 y1 w {layer TopMetal2}} {
    list [um $x0] [um $y0] [um $x1] [um $y1] [um $w] $layer
}

# square loop of side a, centred, run anticlockwise
proc square {a w} {
    set h [expr {$a/2.0}]
    list [bar -$h -$h $h -$h $w] [bar $h -$h $h $h $w] [bar $h $h -$h $h $w] [bar -$h $h -$h -$h $w]
}

# Grover's straight bar, a by b section, length l (m)
proc grover_bar {l a b} {
    expr {2.0e-7*$l*(log(2.0*$l/($a + $b)) + 0.5 + 0.2235*($a + $b)/$l)}
}

# Grover's parallel filaments of length l, d apart
proc grover_pair {l d} {
    set q [expr {$l/$d}]
    expr {2.0e-7*$l*(log($q + sqrt($q*$q + 1.0)) - sqrt(1.0 + 1.0/($q*$q)) + 1.0/$q)}
}

set lp_json [file join $root build gds cps_5g8_n67_lp.json]
set ln_json [file join $root build gds cps_5g8_n67_ln.json]

proc facts {path} {
    if {![file exists $path]} {
        error "no spiral facts at $path, run make first"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set facts {}
    foreach key {w s d turns path_length} {
        if {![regexp "\"$key\": (\[-0-9.eE+\]+)" $text -> value]} {
            error "$path holds no $key"
        }
        dict set facts $key $value
    }
    return $facts
}

proc facts_path {facts} {
    spiral::path [um [dict get $facts w]] [um [dict get $facts s]] [um [dict get $facts d]] \
        [dict get $facts turns]
}

# ---------------------------------------------------------------- closed forms

test bar-self {straight bar against Grover within 0.5 %} -body {
    set misses {}
    foreach {l w filaments} {100 10 1 500 10 1 500 10 5 2000 8 7 300 2 3} {
        set found [dict get [inductance::dc [list [bar 0 0 $l 0 $w]] -filaments $filaments] L]
        set expected [grover_bar [um $l] [um $w] [um 3]]
        if {![near $found $expected 0.005]} {
            lappend misses "l $l w $w: $found against $expected"
        }
    }
    set misses
} -result {}

test bar-split {splitting a bar into filaments leaves its DC value} -body {
    set one [dict get [inductance::dc [list [bar 0 0 500 0 10]] -filaments 1] L]
    set nine [dict get [inductance::dc [list [bar 0 0 500 0 10]] -filaments 9] L]
    near $nine $one 1e-9
} -result 1

test bars-mutual {parallel bars against Grover within 0.5 %, both directions} -body {
    # 500 um bars 50 um apart, 10 x 3 um
    set expected [grover_pair [um 500] [um 50]]
    set along [inductance::mutual [list [bar 0 0 500 0 10]] [list [bar 0 50 500 50 10]]]
    set against [inductance::mutual [list [bar 0 0 500 0 10]] [list [bar 500 50 0 50 10]]]
    list [near $along $expected 0.005] [near $against [expr {-$expected}] 0.005]
} -result {1 1}

test bars-hand {two bars 20 um apart against a hand calculation} -body {
    # 200 um long, 10 x 3 um, centres 20 um apart in one plane. GMD from the
    # second moments: ln g = ln 20 - (2*100/12 - 2*9/12)/(2*20^2) = ln 20
    # - 0.018958, g = 19.6244 um. l/g = 10.19140, asinh = 3.017089,
    # sqrt(1 + (g/l)^2) = 1.004802, g/l = 0.098122, bracket 2.110409,
    # M = 2e-7 * 200e-6 * 2.110409 = 84.416 pH.
    set found [inductance::mutual [list [bar 0 0 200 0 10]] [list [bar 0 20 200 20 10]]]
    near $found 84.416e-12 0.005
} -result 1

test mutual-orders {mutual of two paths is the same in both orders} -body {
    set first [list [bar 0 0 200 0 10] [bar 200 0 300 100 10]]
    set second [list [bar 50 40 250 40 6 TopMetal1] [bar 250 40 250 140 6 TopMetal1]]
    set one [inductance::mutual $first $second]
    set two [inductance::mutual $second $first]
    list [near $one $two 1e-12] [expr {$one != 0.0}]
} -result {1 1}

test square-loop {square loop against Grover within 0.5 %} -body {
    # L = 8e-7 a (ln(a/(w + t)) + 0.2235 (w + t)/a + 0.726)
    set misses {}
    foreach {a w filaments} {200 10 1 500 10 5 1000 5 3} {
        set found [dict get [inductance::dc [square $a $w] -filaments $filaments] L]
        set side [um $a]
        set section [um [expr {$w + 3.0}]]
        set expected [expr {8.0e-7*$side*(log($side/$section) + 0.2235*$section/$side + 0.726)}]
        if {![near $found $expected 0.005]} {
            lappend misses "a $a w $w: $found against $expected"
        }
    }
    set misses
} -result {}

test skew-corner {filaments meeting at 45 deg against Grover's closed form} -body {
    # M = 2e-7 cos e (l atanh(m/(l + R)) + m atanh(l/(m + R))), with the
    # directions taken away from the common point
    set l 50.0
    set m 30.0
    set angle [expr {acos(-1.0)/4.0}]
    set r [expr {sqrt($l*$l + $m*$m - 2.0*$l*$m*cos($angle))}]
    set atanh_a [expr {0.5*log((1.0 + $m/($l + $r))/(1.0 - $m/($l + $r)))}]
    set atanh_b [expr {0.5*log((1.0 + $l/($m + $r))/(1.0 - $l/($m + $r)))}]
    set expected [expr {2.0*cos($angle)*($l*$atanh_a + $m*$atanh_b)}]
    set found [inductance::skew {0 0 0} {1.0 0.0} $l {0 0 0} [list [expr {cos($angle)}] [expr {sin($angle)}]] $m]
    near $found $expected 1e-9
} -result 1

test skew-numeric {skew filaments in two planes against a numerical double sum} -body {
    # 50 um along x at height 0, 40 um at 45 deg from (10, 20) 5.3 um up;
    # midpoint sum on 400 x 400 cells
    set v [list [expr {sqrt(0.5)}] [expr {sqrt(0.5)}]]
    set found [inductance::skew {0 0 0} {1.0 0.0} 50.0 {10.0 20.0 5.3} $v 40.0]
    set cells 400
    set sum 0.0
    for {set i 0} {$i < $cells} {incr i} {
        set x [expr {50.0*($i + 0.5)/$cells}]
        for {set j 0} {$j < $cells} {incr j} {
            set t [expr {40.0*($j + 0.5)/$cells}]
            set dx [expr {$x - 10.0 - $t*[lindex $v 0]}]
            set dy [expr {-20.0 - $t*[lindex $v 1]}]
            set sum [expr {$sum + 1.0/sqrt($dx*$dx + $dy*$dy + 28.09)}]
        }
    }
    set expected [expr {[lindex $v 0]*$sum*50.0*40.0/($cells*$cells)}]
    near $found $expected 1e-5
} -result 1

# ---------------------------------------------------------------- DC resistance

# Hand values use the targets of the SG13G2 Process Specification Rev. 1.2:
# RSTM2 11 mohm/sq and RSTM1 18 mohm/sq (section 2.13, Resistances, Line
# Width Deltas, Temperature Coefficients) and RTV2 1.1 ohm per via
# (section 2.14, Contact & Via Resistances).

test dc-r-topmetal2 {straight TopMetal2 bar: R is sheet x length / width within 1 %} -body {
    # 0.011 ohm/sq * 300 um / 10 um = 0.3300 ohm
    set found [dict get [inductance::dc [list [bar 0 0 300 0 10 TopMetal2]] -filaments 5] R]
    near $found 0.3300 0.01
} -result 1

test dc-r-topmetal1 {straight TopMetal1 bar: R is sheet x length / width within 1 %} -body {
    # 0.018 ohm/sq * 200 um / 5.9 um = 0.6102 ohm
    set found [dict get [inductance::dc [list [bar 0 0 200 0 5.9 TopMetal1]] -filaments 3] R]
    near $found 0.6102 0.01
} -result 1

test dc-r-landing {one TopVia2 landing: both bars and the via array within 1 %} -body {
    # 100 um of 10 um TopMetal2 down to 50 um of 10 um TopMetal1 at one
    # landing. SG13G2 Layout Rules Rev. 0.4 section 5.24 gives TV2.a 0.90 um
    # cuts, TV2.b 1.06 um space and TV2.c, TV2.d 0.50 um enclosure, so the
    # 10 um landing holds 5 cuts a side (5*0.90 + 4*1.06 = 8.74 um of the
    # 9 um inside the enclosure), 25 cuts.
    #   TopMetal2 0.011 * 100/10 = 0.1100 ohm
    #   TopMetal1 0.018 * 50/10  = 0.0900 ohm
    #   TopVia2   1.1/25         = 0.0440 ohm
    # inductance::dc charges nothing at a change of layer, so it gives the
    # two bars; the read-back path of the extraction adds the via array.
    set segments {{0 0 100 0 10 TopMetal2} {100 0 100 50 10 TopMetal1}}
    set path [lmap item $segments {
        lassign $item x0 y0 x1 y1 w layer
        bar $x0 $y0 $x1 $y1 $w $layer
    }]
    set bars [dict get [inductance::dc $path] R]
    set traced [spiral::traced $segments]
    list [near $bars 0.2000 0.01] [near [dict get $traced Rdc] 0.2440 0.01] [dict get $traced joints]
} -result {1 1 1}

# ---------------------------------------------------------------- solve

set lp_path [facts_path [facts $lp_json]]

test solve-low {the solve at 1 kHz and at 0 Hz equals the DC sum} -body {
    set dc [inductance::dc $lp_path -filaments 3]
    set low [inductance::solve $lp_path 1.0e3 -filaments 3]
    set zero [inductance::solve $lp_path 0 -filaments 3]
    list [near [dict get $low L] [dict get $dc L] 1e-6] [near [dict get $low R] [dict get $dc R] 1e-6] \
        [expr {[dict get $zero L] == [dict get $dc L]}] [expr {[dict get $zero R] == [dict get $dc R]}]
} -result {1 1 1 1}

test solve-fn {at 5.8 GHz the spiral's L falls and its R rises} -body {
    set solved [inductance::solve $lp_path 5.8e9 -filaments 3]
    set ratio [expr {[dict get $solved L]/[dict get $solved Ldc]}]
    list [expr {$ratio < 0.99 && $ratio > 0.9}] [expr {[dict get $solved R] > 1.3*[dict get $solved Rdc]}]
} -result {1 1}

test solve-study {three bars in series against studies/spiral_rac.py within 3 %} -body {
    # the 2-D cross-section of the study: w 8 um, s 2.1 um, three turns
    # carrying one current the same way, here 2 mm long
    set output [exec timeout --kill-after=10 300 python3 [file join $root studies spiral_rac.py] --w 8 --n 3]
    if {![regexp {kac_field ([0-9.]+)} $output -> field]} {
        error "spiral_rac printed no kac_field: $output"
    }
    set path {}
    foreach k {0 1 2} {
        set y [expr {$k*10.1}]
        lappend path [bar 0 $y 2000 $y 8]
    }
    set solved [inductance::solve $path 5.8e9 -filaments 7]
    set ratio [expr {[dict get $solved R]/[dict get $solved Rdc]}]
    puts "three bars: R(fn)/Rdc $ratio, spiral_rac $field"
    near $ratio $field 0.03
} -result 1

# ---------------------------------------------------------------- drawn paths

test path-built {spiral::path length equals path_length of both built cells} -body {
    set misses {}
    foreach json [list $lp_json $ln_json] {
        set facts [facts $json]
        set length [expr {[inductance::length [facts_path $facts]]*1.0e6}]
        if {abs($length - [dict get $facts path_length]) > 1.0e-4} {
            lappend misses "[file tail $json]: $length against [dict get $facts path_length]"
        }
    }
    set misses
} -result {}

test path-generated {path length equals the generator's for other geometries} -body {
    set work [file join $root build tests inductance]
    file mkdir $work
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
    set misses {}
    foreach {w s d n} {8 2.1 150 1 6 2.1 115.27 2 8 3 120 4 12 2.5 200 5} {
        set gds [file join $work turns_$n.gds]
        exec timeout --kill-after=10 120 $python [file join $root layout spiral.py] --name turns_$n \
            --w $w --s $s --d $d --turns $n --out $gds
        set facts [facts [file rootname $gds].json]
        set length [expr {[inductance::length [spiral::path [um $w] [um $s] [um $d] $n]]*1.0e6}]
        if {abs($length - [dict get $facts path_length]) > 1.0e-4} {
            lappend misses "$w $s $d $n: $length against [dict get $facts path_length]"
        }
    }
    set misses
} -result {}

test path-sheet {DC sums of the built spirals within 10 % of the current sheet} -body {
    set misses {}
    foreach json [list $lp_json $ln_json] {
        set facts [facts $json]
        set sum [dict get [inductance::dc [facts_path $facts]] L]
        set sheet [dict get [spiral::model [um [dict get $facts w]] [um [dict get $facts s]] \
            [um [dict get $facts d]] [dict get $facts turns]] L]
        puts [format "%s: path %.4f nH, current sheet %.4f nH, %+.2f %%" [file tail $json] \
            [expr {$sum*1e9}] [expr {$sheet*1e9}] [expr {100.0*($sum/$sheet - 1.0)}]]
        if {![near $sum $sheet 0.10]} {
            lappend misses "[file tail $json] $sum against $sheet"
        }
    }
    set misses
} -result {}

test path-reversed {one segment's current reversed gives a clearly other L} -body {
    set nominal [dict get [inductance::dc $lp_path -filaments 1] L]
    lassign [lindex $lp_path 3] x0 y0 x1 y1 w layer
    set reversed [lreplace $lp_path 3 3 [list $x1 $y1 $x0 $y0 $w $layer]]
    set changed [dict get [inductance::dc $reversed -filaments 1] L]
    expr {abs($changed/$nominal - 1.0) > 0.05}
} -result 1

test path-missing {one segment left out gives a clearly other L} -body {
    set nominal [dict get [inductance::dc $lp_path -filaments 1] L]
    set changed [dict get [inductance::dc [lreplace $lp_path 3 3] -filaments 1] L]
    expr {abs($changed/$nominal - 1.0) > 0.05}
} -result 1

# ---------------------------------------------------------------- bad input

test input-bad {zero width, empty path and garbled segments fail in one line} -body {
    list [fails {inductance::dc [list [bar 0 0 100 0 0]]}] \
        [fails {inductance::dc {}}] \
        [fails {inductance::dc [list {0 0 1e-4 0 1e-5}]}] \
        [fails {inductance::dc [list {0 0 1e-4 zero 1e-5 TopMetal2}]}] \
        [fails {inductance::dc [list [bar 0 0 100 0 10 nokit]]}] \
        [fails {inductance::dc [list [bar 0 0 0 0 10]]}] \
        [fails {inductance::dc [list [bar 0 0 100 0 -10]]}] \
        [fails {inductance::dc [list "0 0 \{1e-4 0 1e-5 TopMetal2"]}] \
        [fails {inductance::dc [list [bar 0 0 100 0 10] [bar 100 0 0 0 10]]}] \
        [fails {inductance::dc [list [bar 0 0 100 0 10]] -filaments 0}] \
        [fails {inductance::dc [list [bar 0 0 100 0 10]] -filaments 16}] \
        [fails {inductance::dc [list [bar 0 0 100 0 10]] -filaments 2.5}] \
        [fails {inductance::dc [list [bar 0 0 100 0 10]] -turns 3}] \
        [fails {inductance::solve [list [bar 0 0 100 0 10]] -1}] \
        [fails {inductance::solve [list [bar 0 0 100 0 10]] 5.8GHz}] \
        [fails {inductance::solve [list [bar 0 0 100 0 10]] NaN}] \
        [fails {inductance::dc [list {0 0 1e-4 NaN 1e-5 TopMetal2}]}] \
        [fails {inductance::mutual {} [list [bar 0 0 100 0 10]]}]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test input-edges {one filament and fifteen are accepted} -body {
    list [dict exists [inductance::dc [list [bar 0 0 100 0 10]] -filaments 1] L] \
        [dict exists [inductance::dc [list [bar 0 0 100 0 10]] -filaments 15] L]
} -result {1 1}

cleanupTests
