# ============================================================================
# cps.tcl    closed forms of the constant phase shifter
# ============================================================================

namespace eval cps {
    variable pi [expr {acos(-1.0)}]

    # 850 MHz example of the reference, section 4, tables 1 and 2
    variable published {
        fn       850e6
        phase    -67.0
        match_db -20.0
        lp       7.6e-9
        cp       2.33e-12
        r        77.0
        l        25.8e-9
        c        1.04e-12
        tp       0.224e-9
        f1       730e6
        f2       984e6
        flatness 0.25
    }
}

# ---------------------------------------------------------------- inputs

# Checks one value as given; returns it as a double or raises an error
# that names the option and the value.
proc cps::number {option value} {
    if {[regexp -nocase {^[-+]?(inf(inity)?|nan)$} $value]} {
        error "$option '$value' is not a finite number"
    }
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$option '$value' is not a number"
    }
    set number [expr {double($value)}]
    if {abs($number) > 1.7976931348623157e308} {
        error "$option '$value' is out of the range of a double"
    }
    return $number
}

# Checks a specification as given on the command line; returns the dict
# fn phase match_db b r0. Every error names the option and its value.
proc cps::spec {fn phase match_db {r0 50}} {
    set f [number --fn $fn]
    if {$f < 1e6 || $f > 1e12} {
        error "--fn $fn Hz lies outside 1 MHz to 1 THz"
    }

    # eq. (23) gives -60 deg for the matched pi-cell and nears -90 deg as
    # L_p grows or shrinks, so no other phase can be sized.
    set p [number --phase $phase]
    if {$p <= -90.0 || $p > -60.0} {
        error "--phase $phase deg lies outside (-90, -60\] deg, the pi-cell phase range at f_n"
    }

    # Refuse a match below -60 dB: the NGD cell's Q (w L/R) grows as 1/B
    # and is near 530 at -60 dB, while the delay found by central
    # difference stops rising with L near Q = 5000.
    set m [number --match-db $match_db]
    if {$m < -60.0 || $m >= 0.0} {
        error "--match-db $match_db dB lies outside \[-60, 0) dB"
    }

    set r [number --r0 $r0]
    if {$r < 1.0 || $r > 1000.0} {
        error "--r0 $r0 ohm lies outside 1 to 1000 ohm"
    }
    dict create fn $f phase $p match_db $m b [expr {pow(10.0, $m/20.0)}] r0 $r
}

# Checks an element set as given to --elements and returns the dict lp cp
# r l c, with r2 l2 c2 where eight values are given. Each element's
# impedance at f_n must lie within 1e-12 to 1e12 times R0, which keeps the
# cascade and the searches of the comparisons inside a double.
proc cps::elements {text fn r0} {
    variable pi
    set values [split $text ,]
    if {[llength $values] ni {5 8}} {
        error "--elements '$text' must be five values LP,CP,R,L,C or eight with R2,L2,C2 of the output NGD cell"
    }

    # values of an impedance of R0 at f_n
    set w [expr {2.0*$pi*$fn}]
    set matched [dict create l [expr {$r0/$w}] c [expr {1.0/($w*$r0)}] r $r0]
    set units {l H c F r ohm}

    set elements {}
    foreach key [lrange {lp cp r l c r2 l2 c2} 0 [llength $values]-1] value $values {
        set option "--elements [string toupper $key]"
        set number [number $option $value]
        if {$number <= 0} {
            error "$option $value must be above zero"
        }
        set kind [string index $key 0]
        set low [expr {[dict get $matched $kind]*1e-12}]
        set high [expr {[dict get $matched $kind]*1e12}]
        if {$number < $low || $number > $high} {
            error [format "%s %s lies outside %.4g to %.4g %s, where its impedance at f_n is 1e-12 to 1e12 times R0" \
                $option $value $low $high [dict get $units $kind]]
        }
        dict set elements $key $number
    }
    return $elements
}

# ---------------------------------------------------------------- closed forms

# eq. (24) for a given tan phi0; returns the + and - roots
proc cps::eq24 {fn t r0} {
    variable pi
    set root [expr {sqrt(max(0.0, $t*$t - 3.0))}]
    set k [expr {$r0/(4.0*$pi*$fn)}]
    list [expr {$k*($t + $root)}] [expr {$k*($t - $root)}]
}

# eq. (24) with |tan phi0|; returns {large small}
proc cps::lp_roots {fn phase r0} {
    variable pi
    eq24 $fn [expr {abs(tan($phase*$pi/180.0))}] $r0
}

# eq. (24) as printed, with the signed tan phi0; returns {plus minus}
proc cps::lp_printed {fn phase r0} {
    variable pi
    eq24 $fn [expr {tan($phase*$pi/180.0)}] $r0
}

# eq. (25)
proc cps::cp {fn lp} {
    variable pi
    expr {1.0/(8.0*$pi*$pi*$fn*$fn*$lp)}
}

# eq. (22)
proc cps::fn_pi {lp cp} {
    variable pi
    expr {1.0/(2.0*$pi*sqrt(2.0*$lp*$cp))}
}

# eq. (23), degrees
proc cps::pi_phase {fn lp r0} {
    variable pi
    set num [expr {3.0*$r0*$r0 + 16.0*$pi*$pi*$lp*$lp*$fn*$fn}]
    set den [expr {8.0*$pi*$r0*$fn*$lp}]
    expr {atan(-$num/$den)*180.0/$pi}
}

# eq. (28)
proc cps::tp {fn lp r0} {
    variable pi
    set x [expr {$pi*$lp*$fn}]
    set num [expr {4.0*$r0*$lp*(7.0*$r0*$r0 + 48.0*$x*$x)}]
    set den [expr {9.0*pow($r0, 4) + 256.0*pow($x, 4) + 160.0*$r0*$r0*$x*$x}]
    expr {$num/$den}
}

# eq. (29)
proc cps::r_ngd {b r0} {
    expr {$r0*(1.0 + $b)/(2.0*$b)}
}

# eq. (30)
proc cps::l_ngd {tp b r0} {
    expr {$r0*$tp*(1.0 + $b)/(4.0*$b*$b)}
}

# eq. (31)
proc cps::c_ngd {fn l} {
    variable pi
    expr {1.0/(4.0*$pi*$pi*$fn*$fn*$l)}
}

# Every closed form for one specification. root picks the eq. (24)
# root that the element set uses: large or small.
proc cps::closed_forms {spec {root large}} {
    dict with spec {}
    lassign [lp_roots $fn $phase $r0] lp_large lp_small
    switch -- $root {
        large   { set lp $lp_large }
        small   { set lp $lp_small }
        default { error "root '$root' must be large or small" }
    }
    set cp [cp $fn $lp]
    set tp [tp $fn $lp $r0]
    set r [r_ngd $b $r0]
    set l [l_ngd $tp $b $r0]
    set c [c_ngd $fn $l]
    lassign [lp_printed $fn $phase $r0] lp_plus lp_minus
    dict create \
        lp_large $lp_large lp_small $lp_small lp_plus $lp_plus lp_minus $lp_minus \
        root $root lp $lp cp $cp tp $tp r $r l $l c $c \
        phase_pi [pi_phase $fn $lp $r0] fn_pi [fn_pi $lp $cp]
}

# ---------------------------------------------------------------- cascade checks

# Bisection of a monotonic function on a log scale, a fixed 200 steps.
# fn_of_x is a command prefix; returns x where it meets target. A bracket
# without a solution raises the error code CPS NOSOLUTION.
proc cps::solve {fn_of_x lo hi target} {
    set a [expr {[{*}$fn_of_x $lo] - $target}]
    set b [expr {[{*}$fn_of_x $hi] - $target}]
    if {$a*$b > 0.0} {
        return -code error -errorcode {CPS NOSOLUTION} "no solution between $lo and $hi"
    }
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {sqrt($lo*$hi)}]
        set m [expr {[{*}$fn_of_x $mid] - $target}]
        if {$m*$a <= 0.0} {
            set hi $mid
        } else {
            set lo $mid
            set a $m
        }
    }
    expr {sqrt($lo*$hi)}
}

# solve scaled for a comparison row, or empty where the bracket holds no
# solution
proc cps::reach {fn_of_x lo hi target {scale 1.0}} {
    try {
        expr {[solve $fn_of_x $lo $hi $target]*$scale}
    } trap {CPS NOSOLUTION} {} {
        return ""
    }
}

proc cps::s11_ngd_db {elements fn r0 r} {
    dict set elements r $r
    complex::db [dict get [cascade::ideal_s $fn $elements $r0 ngd] s11]
}

# NGD delay at fn with C kept resonant at fn by eq. (31)
proc cps::delay_ngd {elements fn r0 l} {
    dict set elements l $l
    dict set elements c [c_ngd $fn $l]
    cascade::ideal_delay $elements $fn $r0 ngd
}

# eq. (18) with eq. (20) as printed, S21 of the pi-cell
proc cps::s21_printed {f elements r0} {
    variable pi
    set zl [list 0.0 [expr {2.0*$pi*$f*[dict get $elements lp]}]]
    set yc [list 0.0 [expr {2.0*$pi*$f*[dict get $elements cp]}]]
    set inner [complex::add [list $r0 0.0] [complex::mul $zl [complex::add {2.0 0.0} [complex::scale $yc $r0]]]]
    set d [complex::add [list [expr {2.0*$r0}] 0.0] [complex::add $zl [complex::mul [complex::scale $yc $r0] $inner]]]
    complex::div [list [expr {2.0*$r0}] 0.0] $d
}

# One row a comparison: element set, equation, item, what the closed
# form (or the published value) says and what the cascade shows. kind
# equal counts a difference over tol as a disagreement, kind most counts
# a cascade value over the closed one by more than tol. An empty cascade
# value is a value the cascade cannot reach, and always disagrees.
proc cps::row {set eq item closed cascade unit tol {kind equal}} {
    switch -- $kind {
        equal   { set differ [expr {$cascade eq "" || abs($closed - $cascade) > $tol}] }
        most    { set differ [expr {$cascade eq "" || $cascade - $closed > $tol}] }
        default { error "comparison kind '$kind' must be equal or most" }
    }
    dict create set $set eq $eq item $item closed $closed cascade $cascade unit $unit \
        tol $tol kind $kind differ $differ
}

proc cps::pgd_phase {fn lp r0} {
    set cell [dict create lp $lp cp [cp $fn $lp]]
    complex::deg [dict get [cascade::ideal_s $fn $cell $r0 pgd] s21]
}

# Comparisons of closed forms and cascade for one element set
proc cps::compare {spec cf elements name} {
    dict with spec {}
    set rows {}
    set pgd [cascade::ideal_s $fn $elements $r0 pgd]
    set ngd [cascade::ideal_s $fn $elements $r0 ngd]
    set ngd2 [cascade::ideal_s $fn $elements $r0 ngd2]
    set cps [cascade::ideal_s $fn $elements $r0 cps]
    set tp_cascade [cascade::ideal_delay $elements $fn $r0 pgd]
    set tn_cascade [cascade::ideal_delay $elements $fn $r0 ngd]
    set ns_tol [expr {abs($tp_cascade)*1e9*0.01}]
    dict with elements {}

    # eq. (24): printed roots, then both roots with |tan phi0|
    if {$name eq "equations"} {
        foreach key {lp_plus lp_minus lp_large lp_small} {
            set value [dict get $cf $key]
            set how [expr {$key in {lp_plus lp_minus} ? "as printed" : "with |tan phi0|"}]
            lappend rows [row $name "eq. (24)" \
                [format "pi-cell phase at f_n, L_p %.3f nH %s" [expr {$value*1e9}] $how] \
                $phase [pgd_phase $fn $value $r0] deg 0.05]
        }
    }

    lappend rows [row $name "eq. (22)" "f_n of L_p and C_p against the specified f_n" \
        [expr {$fn/1e6}] [expr {[fn_pi $lp $cp]/1e6}] MHz [expr {$fn/1e6*0.005}]]
    lappend rows [row $name "eq. (23)" "pi-cell phase at f_n" \
        [pi_phase $fn $lp $r0] [complex::deg [dict get $pgd s21]] deg 0.05]
    lappend rows [row $name "eq. (20)" "pi-cell |S21| at f_n, eq. (18) with eq. (20) as printed" \
        [complex::db [s21_printed $fn $elements $r0]] [complex::db [dict get $pgd s21]] dB 0.01]
    lappend rows [row $name "eq. (7)" "pi-cell |S11| at f_n, at most B" \
        $match_db [complex::db [dict get $pgd s11]] dB 0.1 most]
    if {$name eq "equations"} {
        set lp_matched [expr {sqrt(3.0)*$r0/(4.0*acos(-1.0)*$fn)}]
        lappend rows [row $name "eq. (7)" \
            [format "pi-cell phase at f_n where the cascade finds it matched (L_p %.3f nH)" [expr {$lp_matched*1e9}]] \
            $phase [pgd_phase $fn $lp_matched $r0] deg 0.05]
    }
    lappend rows [row $name "eq. (28)" "t_p against the pi-cell group delay at f_n" \
        [expr {[tp $fn $lp $r0]*1e9}] [expr {$tp_cascade*1e9}] ns $ns_tol]
    lappend rows [row $name "eq. (13)" "NGD group delay at f_n against -t_p/2" \
        [expr {-$tp_cascade/2.0*1e9}] [expr {$tn_cascade*1e9}] ns $ns_tol]
    lappend rows [row $name "eq. (27)" "NGD group delay at f_n against -t_p" \
        [expr {-$tp_cascade*1e9}] [expr {$tn_cascade*1e9}] ns $ns_tol]
    lappend rows [row $name "eq. (12)" "shifter group delay at f_n" \
        0.0 [expr {[cascade::ideal_delay $elements $fn $r0 cps]*1e9}] ns $ns_tol]
    lappend rows [row $name "eq. (29)" "NGD |S11| at f_n against B" \
        $match_db [complex::db [dict get $ngd s11]] dB 0.1]

    set r_needed [reach [list cps::s11_ngd_db $elements $fn $r0] [expr {$r0*1e-12}] [expr {$r0*1e12}] $match_db]
    lappend rows [row $name "eq. (29)" "R against the R that gives NGD |S11| = B" $r $r_needed ohm [expr {$r*0.01}]]

    # The central-difference delay of the NGD cell rises with L only while
    # its Q (w L/R) stays below about 5000, so L is sought up to Q = 2000.
    set l_low [expr {$r*1e-6/(2.0*acos(-1.0)*$fn)}]
    set l_high [expr {$r*2000.0/(2.0*acos(-1.0)*$fn)}]
    set l_tp [reach [list cps::delay_ngd $elements $fn $r0] $l_low $l_high [expr {-$tp_cascade}] 1e9]
    set l_half [reach [list cps::delay_ngd $elements $fn $r0] $l_low $l_high [expr {-$tp_cascade/2.0}] 1e9]
    lappend rows [row $name "eq. (30)" "L against the L that gives NGD delay -t_p at this R" \
        [expr {$l*1e9}] $l_tp nH [expr {$l*1e9*0.01}]]
    lappend rows [row $name "eq. (13)" "L against the L that gives NGD delay -t_p/2 at this R" \
        [expr {$l*1e9}] $l_half nH [expr {$l*1e9*0.01}]]
    lappend rows [row $name "eq. (31)" "NGD resonance of L and C against the specified f_n" \
        [expr {$fn/1e6}] [expr {1.0/(2.0*acos(-1.0)*sqrt($l*$c))/1e6}] MHz [expr {$fn/1e6*0.005}]]
    set phase_sum [expr {[complex::deg [dict get $ngd s21]] + [complex::deg [dict get $pgd s21]]
                         + [complex::deg [dict get $ngd2 s21]]}]
    lappend rows [row $name "eq. (17)" "sum of the three cell phases taken alone against the shifter phase" \
        $phase_sum [complex::deg [dict get $cps s21]] deg 0.5]
    lappend rows [row $name "eq. (16)" "shifter phase at f_n against phi0" $phase [complex::deg [dict get $cps s21]] deg 0.5]
    return $rows
}

# ---------------------------------------------------------------- study

# Flat band of one element set, with the step round fn that found it and
# the sweep it was found on. While the band is narrower than the step
# round fn, the two steps beside fn and the next one out on each side are
# cut into finer steps, so both edges fall on the fine part.
#   centre: as cascade::flat_band takes it, empty for the phase at fn
#   refinements, steps: at most so many passes, each cutting a step so many times
proc cps::band {values rows fn tol r0 {centre ""} {refinements 3} {steps 300}} {
    for {set pass 0} {1} {incr pass} {
        set band [cascade::flat_band $rows $fn $tol $centre]
        set fs [lmap row $rows {lindex $row 0}]
        set k [cascade::below_fn $fs $fn]
        dict set band step [expr {[lindex $fs $k+1] - [lindex $fs $k]}]
        dict set band refined $pass
        if {[dict get $band status] ne "narrow" || $pass == $refinements} {
            return [list $band $rows]
        }
        set low [expr {max($k - 1, 0)}]
        set high [expr {min($k + 2, [llength $fs] - 1)}]
        set fine [lrange [cascade::points [lindex $fs $low] [lindex $fs $high] \
            [expr {($high - $low)*$steps + 1}]] 1 end-1]
        set rows [concat [lrange $rows 0 $low] [cascade::ideal_sweep $values $fine $r0] [lrange $rows $high end]]
    }
}

# Everything the size report prints for one specification.
#   elements: dict lp cp r l c to evaluate, or {} for the closed forms
proc cps::study {spec {root large} {elements {}} {flatness 0.25} {sweep {}}} {
    variable published
    dict with spec {}
    set cf [closed_forms $spec $root]
    set given [expr {[llength $elements] > 0}]
    if {!$given} {
        set elements [dict filter $cf key lp cp r l c]
    }
    if {![llength $sweep]} {
        set sweep [list [expr {$fn*14.0/17.0}] [expr {$fn*20.0/17.0}] 301]
    }
    set fs [cascade::points {*}$sweep]
    set sets [list [expr {$given ? "given" : "equations"}] $elements]
    set example [expr {$fn == [dict get $published fn] && $phase == [dict get $published phase]
                       && $match_db == [dict get $published match_db] && $r0 == 50.0}]
    if {$example && !$given} {
        lappend sets published [dict filter $published key lp cp r l c]
    }

    set tol [expr {$flatness/100.0*abs($phase)}]
    set results {}
    set comparisons {}
    foreach {name values} $sets {
        set rows [cascade::ideal_sweep $values $fs $r0]
        lassign [band $values $rows $fn $tol $r0] band band_rows
        set f1 [dict get $band f1]
        set f2 [dict get $band f2]
        set s [cascade::ideal_s $fn $values $r0]
        set figures [dict create \
            phase_fn_deg [dict get $band phase_fn_deg] \
            s21_fn_db [complex::db [dict get $s s21]] \
            s11_fn_db [complex::db [dict get $s s11]] \
            delay_fn_s [cascade::ideal_delay $values $fn $r0] \
            band $band \
            band_phi0 [lindex [band $values $rows $fn $tol $r0 $phase] 0]]
        if {[catch {cascade::band_worst $band_rows $f1 $f2 s11} worst]} {
            set worst ""
        }
        dict set figures s11_band_db $worst
        if {[catch {cascade::band_ripple $band_rows $f1 $f2} ripple]} {
            set ripple ""
        }
        dict set figures ripple_band_db $ripple
        dict set results $name [dict create elements $values figures $figures rows $rows]
        lappend comparisons {*}[compare $spec $cf $values $name]
        if {$name eq "published"} {
            foreach edge {f1 f2} {
                lappend comparisons [row $name "section 4.3.2" "flat band edge $edge about the phase at f_n, published against cascade" \
                    [expr {[dict get $published $edge]/1e6}] [expr {[dict get $band $edge]/1e6}] MHz 5.0]
            }

            # departures on the branch the sweep unwraps from its start
            set inside {}
            foreach row $rows p [cascade::phases $rows] {
                set f [lindex $row 0]
                if {$f >= [dict get $published f1] && $f <= [dict get $published f2]} {
                    lappend inside [expr {$p*180.0/acos(-1.0)}]
                }
            }
            foreach {label centre} [list "its value at f_n" [dict get $band phase_fn_deg] \
                                        phi0 [dict get $figures band_phi0 centre_deg]] {
                set deviation 0.0
                foreach p $inside {
                    set deviation [expr {max($deviation, abs($p - $centre))}]
                }
                lappend comparisons [row $name "section 4.3.2" "phase departure from $label over the published band" \
                    $tol $deviation deg 0.0 most]
            }
        }
    }
    dict create spec $spec closed $cf sets $results comparisons $comparisons \
        example $example flatness $flatness tol_deg $tol fs $fs own [lindex $sets 0]
}

# ---------------------------------------------------------------- report

proc cps::name {fn phase} {
    foreach {scale unit} {1e9 g 1e6 m 1e3 k 1.0 h} {
        if {$fn >= $scale} {
            break
        }
    }
    set value [format %g [expr {$fn/$scale}]]
    if {[string first . $value] >= 0} {
        set value [string map [list . $unit] $value]
    } else {
        append value $unit
    }
    set sense [expr {$phase < 0 ? "n" : "p"}]
    string map {. d} "cps_${value}_$sense[format %g [expr {abs($phase)}]]"
}

# one band edge in MHz, or the band's status where it has no edges
proc cps::edge {band key} {
    if {[dict get $band status] ne "band"} {
        return [dict get $band status]
    }
    set text [format %.3f [expr {[dict get $band $key]/1e6}]]
    set open [dict get $band [expr {$key eq "f1" ? "low_open" : "high_open"}]]
    expr {$open ? "$text*" : $text}
}

proc cps::report {study name} {
    variable published
    set spec [dict get $study spec]
    set cf [dict get $study closed]
    set sets [dict get $study sets]
    set names [dict keys $sets]
    set lines {}
    lappend lines "Constant phase shifter $name"
    lappend lines [format "  f_n %g MHz, phi0 %g deg, match %g dB (B %.4f), R0 %g ohm, L_p root %s" \
        [expr {[dict get $spec fn]/1e6}] [dict get $spec phase] [dict get $spec match_db] \
        [dict get $spec b] [dict get $spec r0] [dict get $cf root]]
    lappend lines ""

    # element values
    set example [dict get $study example]
    lappend lines "1. Element values"
    set header [format "  %-6s %-4s %-6s %12s" value unit eq. "equations"]
    foreach set $names {
        if {$set ni {"equations" published}} {
            append header [format " %12s" $set]
        }
    }
    if {$example} {
        append header [format " %12s" "published"]
    }
    lappend lines $header
    set keys {
        lp L_p nH 1e9 (24)  cp C_p pF 1e12 (25)  tp t_p ns 1e9 (28)
        r R ohm 1.0 (29)  l L nH 1e9 (30)  c C pF 1e12 (31)
    }
    foreach set $names {
        if {[dict exists $sets $set elements r2]} {
            lappend keys r2 R2 ohm 1.0 - l2 L2 nH 1e9 - c2 C2 pF 1e12 -
            break
        }
    }
    foreach {key label unit scale eq} $keys {
        if {[dict exists $cf $key]} {
            set line [format "  %-6s %-4s %-6s %12.4f" $label $unit $eq [expr {[dict get $cf $key]*$scale}]]
        } else {
            set line [format "  %-6s %-4s %-6s %12s" $label $unit $eq -]
        }
        foreach set $names {
            if {$set ne "equations" && $set ne "published"} {
                set elements [dict get $sets $set elements]
                if {[dict exists $elements $key]} {
                    append line [format " %12.4f" [expr {[dict get $elements $key]*$scale}]]
                } else {
                    append line [format " %12s" -]
                }
            }
        }
        if {$example && [dict exists $published $key]} {
            append line [format " %12.4f" [expr {[dict get $published $key]*$scale}]]
        } elseif {$example} {
            append line [format " %12s" -]
        }
        lappend lines $line
    }

    # bands about the phase at f_n and about phi0
    foreach {key band about} {f1 band "at f_n" f2 band "at f_n" f1 band_phi0 phi0 f2 band_phi0 phi0} {
        set line [format "  %-6s %-4s %-6s" $key MHz $about]
        if {"equations" in $names} {
            append line [format " %12s" [edge [dict get $sets equations figures $band] $key]]
        } else {
            append line [format " %12s" -]
        }
        foreach set $names {
            if {$set ne "equations" && $set ne "published"} {
                append line [format " %12s" [edge [dict get $sets $set figures $band] $key]]
            }
        }
        if {$example} {
            if {$band eq "band_phi0"} {
                append line [format " %12.3f" [expr {[dict get $published $key]/1e6}]]
            } else {
                append line [format " %12s" -]
            }
        }
        lappend lines $line
    }
    lappend lines [format "  The eq. (24) roots are %.4f and %.4f nH. A band is where the cascade's phase stays" \
        [expr {[dict get $cf lp_large]*1e9}] [expr {[dict get $cf lp_small]*1e9}]]
    lappend lines [format "  within %.4f deg (%g %% of |phi0|) of its own value at f_n (at f_n) or of phi0 itself," \
        [dict get $study tol_deg] [dict get $study flatness]]
    lappend lines "  as the reference defines it (phi0). An edge marked * lies at the sweep end. A band"
    lappend lines "  narrower than the sweep step round f_n is sought again on a sweep refined there, up"
    lappend lines "  to three times by 300 steps. No band is given where the phase at f_n is already"
    lappend lines "  outside the tolerance (outside) or where the band is narrower than the finest step"
    lappend lines "  (narrow)."
    foreach set $names {
        foreach {band about} {band "at f_n" band_phi0 "about phi0"} {
            set found [dict get $sets $set figures $band]
            if {[dict get $found refined]} {
                lappend lines [format "  The %s band %s was sought with a step of %.4g Hz round f_n." \
                    $set $about [dict get $found step]]
            }
        }
    }
    lappend lines ""

    # cascade figures
    lassign [dict get $study fs] first
    lappend lines [format "2. Cascade figures, %g to %g MHz, %d points" \
        [expr {$first/1e6}] [expr {[lindex [dict get $study fs] end]/1e6}] [llength [dict get $study fs]]]
    set header [format "  %-32s %-4s" figure unit]
    foreach set $names {
        append header [format " %12s" $set]
    }
    lappend lines $header
    foreach {key label unit scale} {
        phase_fn_deg   "phase at f_n"                deg 1.0
        s21_fn_db      "|S21| at f_n"                dB  1.0
        s11_fn_db      "|S11| at f_n"                dB  1.0
        delay_fn_s     "group delay at f_n"          ns  1e9
        s11_band_db    "worst |S11| over the band"   dB  1.0
        ripple_band_db "|S21| ripple over the band"  dB  1.0
    } {
        set line [format "  %-32s %-4s" $label $unit]
        foreach set $names {
            set value [dict get $sets $set figures $key]
            if {$value eq ""} {
                append line [format " %12s" "too narrow"]
            } else {
                append line [format " %12.4f" [expr {$value*$scale}]]
            }
        }
        lappend lines $line
    }
    foreach {key band label} {f1 band "flat band f1 at f_n" f2 band "flat band f2 at f_n"
                              f1 band_phi0 "flat band f1 about phi0" f2 band_phi0 "flat band f2 about phi0"} {
        set line [format "  %-32s %-4s" $label MHz]
        foreach set $names {
            append line [format " %12s" [edge [dict get $sets $set figures $band] $key]]
        }
        lappend lines $line
    }
    lappend lines ""

    # comparisons
    lappend lines "3. Closed forms against the cascade"
    lappend lines [format "  %-11s %-13s %-72s %12s %12s %-4s %s" set source item stated found unit ""]
    set found {}
    foreach row [dict get $study comparisons] {
        dict with row {
            set shown none
            if {$cascade ne ""} {
                set shown [format %.4f $cascade]
            }
            lappend lines [format "  %-11s %-13s %-72s %12.4f %12s %-4s %s" $set $eq $item $closed $shown $unit \
                [expr {$differ ? "differ" : "agree"}]]
            if {$differ} {
                lappend found $row
            }
        }
    }
    lappend lines ""
    lappend lines "4. Disagreements found by computation: [llength $found]"
    set n 0
    foreach row $found {
        dict with row {
            if {$cascade eq ""} {
                lappend lines [format "  %2d. %s, %s, %s: %.4f %s stated, none in the search range" \
                    [incr n] $set $eq $item $closed $unit]
            } else {
                lappend lines [format "  %2d. %s, %s, %s: %.4f %s stated, %.4f %s found" \
                    [incr n] $set $eq $item $closed $unit $cascade $unit]
            }
        }
    }
    lappend lines "  These are printed for the designer and are no pass marks."
    join $lines \n
}
