# ============================================================================
# optimize.test    minimiser and worst-margin tests
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib optimize.tcl]
source [file join $root lib limits.tcl]

proc quadratic {point} {
    lassign $point x y z
    expr {($x - 1.5)**2 + 2*($y + 0.75)**2 + 3*($z - 2.25)**2 + 4.0}
}

proc minimax {point} {
    lassign $point x y
    expr {max(($x - 1)**2 + $y**2, ($x + 1)**2 + $y**2)}
}

proc flat {point} {
    return 2.5
}

proc distance {a b} {
    tcl::mathfunc::max {*}[lmap p $a q $b {expr {abs($p - $q)}}]
}

# ---------------------------------------------------------------- minimiser

# The default tolerances are 1e-3 steps, so 1e-4 needs tighter ones. The
# measured errors are 4.2e-6 (tight) and 2.2e-4 (default) on the quadratic,
# 1.1e-6 and 1.6e-4 on the minimax problem.
test optimize-1.1 {shifted quadratic found to 1e-4} -body {
    set result [optimize::nelder_mead quadratic {0 0 0} {1 1 1} -xtol 1e-5 -ftol 1e-10]
    set error [distance [dict get $result x] {1.5 -0.75 2.25}]
    puts [format "quadratic: %d evaluations, %d iterations, error %.2g" \
        [dict get $result evaluations] [dict get $result iterations] $error]
    list [expr {$error < 1e-4}] [expr {abs([dict get $result value] - 4.0) < 1e-8}] \
        [dict get $result restarts]
} -result {1 1 1}

test optimize-1.2 {shifted quadratic to 1e-3 at the default tolerances} -body {
    set result [optimize::nelder_mead quadratic {0 0 0} {1 1 1}]
    set error [distance [dict get $result x] {1.5 -0.75 2.25}]
    puts [format "quadratic, defaults: %d evaluations, error %.2g" [dict get $result evaluations] $error]
    expr {$error < 1e-3}
} -result 1

test optimize-1.3 {minimax of two shifted paraboloids found at (0, 0) with value 1} -body {
    set result [optimize::nelder_mead minimax {2 1.5} {0.5 0.5} -xtol 1e-5 -ftol 1e-10]
    set error [distance [dict get $result x] {0 0}]
    puts [format "minimax: %d evaluations, %d iterations, error %.2g, value %.12f" \
        [dict get $result evaluations] [dict get $result iterations] $error [dict get $result value]]
    list [expr {$error < 1e-4}] [expr {abs([dict get $result value] - 1.0) < 1e-8}]
} -result {1 1}

test optimize-1.4 {minimax from the far side at the default tolerances} -body {
    set result [optimize::nelder_mead minimax {-3 2} {0.5 0.5}]
    set error [distance [dict get $result x] {0 0}]
    puts [format "minimax, defaults: %d evaluations, error %.2g" [dict get $result evaluations] $error]
    list [expr {$error < 1e-3}] [expr {abs([dict get $result value] - 1.0) < 1e-5}]
} -result {1 1}

test optimize-1.5 {one variable} -body {
    set result [optimize::nelder_mead {apply {{point} {expr {([lindex $point 0] - 3)**2}}}} {0} {1}]
    expr {abs([lindex [dict get $result x] 0] - 3) < 1e-3}
} -result 1

test optimize-1.6 {a flat function keeps the start, the first of equal vertices} -body {
    set result [optimize::nelder_mead flat {1 2} {0.5 0.5}]
    list [dict get $result x] [dict get $result value]
} -result {{1.0 2.0} 2.5}

test optimize-1.7 {command prefix with its own arguments} -body {
    proc offset {shift point} {
        expr {([lindex $point 0] - $shift)**2}
    }
    set result [optimize::nelder_mead {offset 7} {0} {2}]
    expr {abs([lindex [dict get $result x] 0] - 7) < 2e-3}
} -result 1

# ---------------------------------------------------------------- cap and determinism

test optimize-2.1 {a cap of 5 is too small and fails} -body {
    optimize::nelder_mead quadratic {0 0 0} {1 1 1} -cap 5
} -returnCodes error -match regexp \
  -result {^optimize: iteration cap 5 reached, simplex size \S+, spread \S+$}

test optimize-2.2 {a cap of exactly the iterations used passes, one fewer fails} -body {
    set used [dict get [optimize::nelder_mead quadratic {0 0 0} {1 1 1}] iterations]
    set exact [catch {optimize::nelder_mead quadratic {0 0 0} {1 1 1} -cap $used}]
    set short [catch {optimize::nelder_mead quadratic {0 0 0} {1 1 1} -cap [expr {$used - 1}]} message]
    list $exact $short [string match "optimize: iteration cap [expr {$used - 1}] reached*" $message]
} -result {0 1 1}

test optimize-2.3 {two runs give the same point and evaluation count} -body {
    set first  [optimize::nelder_mead minimax {2 1.5} {0.5 0.5}]
    set second [optimize::nelder_mead minimax {2 1.5} {0.5 0.5}]
    list [expr {[dict get $first x] eq [dict get $second x]}] \
        [expr {[dict get $first evaluations] == [dict get $second evaluations]}]
} -result {1 1}

# ---------------------------------------------------------------- bad input

test optimize-3.1 {start and steps of different lengths fail} -body {
    optimize::nelder_mead quadratic {0 0 0} {1 1}
} -returnCodes error -result {optimize: start has 3 values and steps 2}

test optimize-3.2 {a zero step fails} -body {
    optimize::nelder_mead quadratic {0 0 0} {1 0 1}
} -returnCodes error -result {optimize: step 1 '0' is not a positive number}

test optimize-3.3 {a negative step fails} -body {
    optimize::nelder_mead quadratic {0 0 0} {1 1 -0.5}
} -returnCodes error -result {optimize: step 2 '-0.5' is not a positive number}

test optimize-3.4 {a non-numeric step fails} -body {
    optimize::nelder_mead quadratic {0 0 0} {1 wide 1}
} -returnCodes error -result {optimize: step 1 'wide' is not a positive number}

test optimize-3.5 {an empty start fails} -body {
    optimize::nelder_mead quadratic {} {}
} -returnCodes error -result {optimize: empty start}

test optimize-3.6 {a non-numeric start value fails} -body {
    optimize::nelder_mead quadratic {0 x 0} {1 1 1}
} -returnCodes error -result {optimize: start value 1 'x' is not a finite number}

test optimize-3.7 {a command returning a non-number fails, naming the point} -body {
    optimize::nelder_mead {apply {{point} {return "no result"}}} {0 1} {1 1}
} -returnCodes error -result {optimize: command returned 'no result' at {0.0 1.0}, not a number}

test optimize-3.8 {a command returning NaN fails} -body {
    optimize::nelder_mead {apply {{point} {return NaN}}} {0} {1}
} -returnCodes error -result {optimize: command returned NaN at {0.0}}

test optimize-3.9 {a command error propagates unchanged} -body {
    set status [catch {
        optimize::nelder_mead {apply {{point} {error "bench failed" "" {BENCH FAILED}}}} {0} {1}
    } message options]
    list $status $message [dict get $options -errorcode]
} -result {1 {bench failed} {BENCH FAILED}}

test optimize-3.10 {an unknown option fails} -body {
    optimize::nelder_mead quadratic {0 0 0} {1 1 1} -tol 1e-3
} -returnCodes error -match glob -result {optimize: unknown option -tol*}

test optimize-3.11 {a cap that is not a whole number fails} -body {
    optimize::nelder_mead quadratic {0 0 0} {1 1 1} -cap 2.5
} -returnCodes error -result {optimize: -cap must be a positive whole number, not '2.5'}

# ---------------------------------------------------------------- worst margin

test worst-1.1 {worse corner first} -body {
    optimize::worst {slow {phase_fn 0.2 s11_band 0.5} typical {phase_fn 0.3 s11_band 0.4}}
} -result {0.2 phase_fn slow}

test worst-1.2 {worse corner last} -body {
    optimize::worst {typical {phase_fn 0.3 s11_band 0.4} slow {phase_fn 0.2 s11_band 0.5}}
} -result {0.2 phase_fn slow}

test worst-1.3 {worse row first} -body {
    optimize::worst {typical {s21_fn -0.1 phase_flat 0.6}}
} -result {-0.1 s21_fn typical}

test worst-1.4 {worse row last} -body {
    optimize::worst {typical {phase_flat 0.6 s21_fn -0.1}}
} -result {-0.1 s21_fn typical}

test worst-1.5 {an exact tie keeps the first corner} -body {
    optimize::worst {typical {phase_fn 0.1 s11_band 0.3} fast {phase_fn 0.3 s11_band 0.1}}
} -result {0.1 phase_fn typical}

test worst-1.6 {an exact tie in one corner keeps the first row} -body {
    optimize::worst {fast {s22_band 0.25 s11_band 0.25}}
} -result {0.25 s22_band fast}

test worst-2.1 {a non-numeric margin fails, naming corner and row} -body {
    optimize::worst {typical {phase_fn 0.2} slow {phase_fn n/a}}
} -returnCodes error -result {optimize: margin of row phase_fn at corner slow is not a number: 'n/a'}

test worst-2.2 {an empty corner fails} -body {
    optimize::worst {typical {phase_fn 0.2} fast {}}
} -returnCodes error -result {optimize: corner fast has no rows}

test worst-2.3 {a row missing at the later corner fails} -body {
    optimize::worst {typical {phase_fn 0.2 s11_band 0.1} slow {phase_fn 0.3}}
} -returnCodes error -result {optimize: row s11_band missing at corner slow}

test worst-2.4 {a row missing at the earlier corner fails} -body {
    optimize::worst {typical {phase_fn 0.3} slow {phase_fn 0.2 s11_band 0.1}}
} -returnCodes error -result {optimize: row s11_band missing at corner typical}

test worst-2.5 {an empty corner set fails} -body {
    optimize::worst {}
} -returnCodes error -result {optimize: no corners in the margins}

test worst-2.6 {a NaN margin fails} -body {
    optimize::worst {typical {phase_fn NaN}}
} -returnCodes error -result {optimize: margin of row phase_fn at corner typical is not a number: 'NaN'}

# ---------------------------------------------------------------- binding rows

test binding-1.1 {a limits file of stretch rows only reads, and has no binding row} -body {
    set path [file join $root tests cases limits_no_binding.toml]
    set rows {}
    foreach table [limits::read_file $path] {
        lassign $table kind body
        if {$kind eq "spec"} {
            lappend rows [list [dict get $body name] [dict get $body stretch]]
        }
    }
    list $rows [catch {limits::binding $path cps_5g8_n67 sp} message] \
        [string match "limits: no binding sp rows for cps_5g8_n67 in *" $message]
} -result {{{phase_sigma 1} {chain_nf 1}} 1 1}

cleanupTests
