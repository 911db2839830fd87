# ============================================================================
# coupling.test    mutual inductance of the placed spirals
# ============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib coupling.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance*abs($expected)}
}

proc fails {script pattern} {
    expr {[catch {uplevel 1 $script} message] && [string match $pattern $message]}
}

# square loop of side a um centred at x0, y0, anticlockwise, one filament
proc square {a x0 y0 {width 1.0}} {
    set h [expr {$a/2.0}]
    set corners [list [list [expr {$x0 - $h}] [expr {$y0 - $h}]] [list [expr {$x0 + $h}] [expr {$y0 - $h}]] \
        [list [expr {$x0 + $h}] [expr {$y0 + $h}]] [list [expr {$x0 - $h}] [expr {$y0 + $h}]]]
    set path {}
    foreach i {0 1 2 3} {
        lassign [lindex $corners $i] xa ya
        lassign [lindex $corners [expr {($i + 1) % 4}]] xb yb
        lappend path [list $xa $ya $xb $yb $width TopMetal2]
    }
    coupling::metres $path
}

proc reversed {path} {
    lreverse [lmap item $path {
        lassign $item x0 y0 x1 y1 width layer
        list $x1 $y1 $x0 $y0 $width $layer
    }]
}

# ---------------------------------------------------------------- placement

test coupling-1.1 {Magic orientations 0, 90, 270, 90v and 270v of one segment} -body {
    set path [list [list 1e-6 2e-6 3e-6 2e-6 1e-6 TopMetal2]]
    lmap orient {0 90 270 90v 270v} {
        lmap v [lrange [lindex [coupling::placed $path $orient {10 20}] 0] 0 3] {format %.3f [expr {$v*1e6}]}
    }
} -result {{11.000 22.000 13.000 22.000} {12.000 19.000 12.000 17.000} {8.000 21.000 8.000 23.000} {12.000 21.000 12.000 23.000} {8.000 19.000 8.000 17.000}}

test coupling-1.2 {an unknown orientation fails} -body {
    fails {coupling::placed [list [list 0 0 1e-6 0 1e-6 TopMetal2]] 180 {0 0}} "*orientation 180*"
} -result 1

test coupling-1.3 {runs of no length are dropped, the rest kept in metres} -body {
    set out [coupling::metres {{0 0 0 0 2 TopMetal1} {0 0 5 0 2 TopMetal1}}]
    list [llength $out] [format %.3g [lindex $out 0 2]] [format %.3g [lindex $out 0 4]]
} -result {1 5e-06 2e-06}

# ---------------------------------------------------------------- mutuals

# Two coplanar squares of 100 um side, centres 200 um apart, both
# anticlockwise. Perpendicular sides have no mutual, so the hand value is
# the sum over the parallel side pairs of Grover's mutual of two parallel
# filaments of lengths l and m, distance d and gap s along them:
# M = mu0/4pi (F(l + m + s) - F(l + s) - F(m + s) + F(s)), with
# F(x) = x asinh(x/d) - sqrt(x^2 + d^2). Collinear sides take d = 1 nm.
proc grover {l m s d} {
    set f [list apply {{x d} {expr {$x*log($x/$d + sqrt($x*$x/($d*$d) + 1)) - sqrt($x*$x + $d*$d)}}}]
    expr {1e-13*([{*}$f [expr {$l + $m + $s}] $d] - [{*}$f [expr {$l + $s}] $d] \
        - [{*}$f [expr {$m + $s}] $d] + [{*}$f $s $d])}
}

test coupling-2.1 {two coplanar squares against Grover's filament pairs} -body {
    set one [square 100.0 0.0 0.0]
    set two [square 100.0 200.0 0.0]
    set m [dict get [coupling::mutuals [dict create xlp $one xln1 $two xln2 [square 10.0 5000.0 0.0]]] xlp_xln1]

    # Vertical sides overlap fully (gap -l): the facing pair runs in
    # opposite senses at 100 um, the far pair at 300 um, and the two
    # same-sense pairs at 200 um. Horizontal sides: two collinear
    # same-sense pairs and two opposite pairs at 100 um, all with a gap
    # of 100 um.
    set a 100.0
    set vertical [expr {2*[grover $a $a -$a 200.0] - [grover $a $a -$a 100.0] - [grover $a $a -$a 300.0]}]
    set horizontal [expr {2*[grover $a $a $a 1e-3] - 2*[grover $a $a $a 100.0]}]
    set hand [expr {$vertical + $horizontal}]
    puts [format "two squares: M %.5f pH, hand %.5f pH" [expr {$m*1e12}] [expr {$hand*1e12}]]
    list [expr {$m < 0}] [near $m $hand 0.005]
} -result {1 1}

test coupling-2.2 {a path run backwards turns the mutual's sign exactly} -body {
    set one [square 100.0 0.0 0.0]
    set two [square 80.0 0.0 150.0]
    set far [square 10.0 5000.0 0.0]
    set forward [coupling::mutuals [dict create xlp $one xln1 $two xln2 $far]]
    set backward [coupling::mutuals [dict create xlp $one xln1 [reversed $two] xln2 $far]]
    list [expr {abs([dict get $forward xlp_xln1] + [dict get $backward xlp_xln1]) < 1e-6*abs([dict get $forward xlp_xln1])}] \
        [expr {[dict get $forward xlp_xln1] != 0.0}]
} -result {1 1}

test coupling-2.3 {a missing branch fails} -body {
    fails {coupling::mutuals [dict create xlp [square 10.0 0 0] xln1 [square 10.0 100 0]]} "*no branch xln2*"
} -result 1

test coupling-2.4 {the feed is added to its spiral's path, and a missing core fails} -body {
    set cores [dict create xlp [square 10.0 0 0] xln1 [square 10.0 100 0] xln2 [square 10.0 200 0]]
    set branches [coupling::branches $cores {xln1 {{100 -10 100 -40 2 TopMetal2}}}]
    list [llength [dict get $branches xlp]] [llength [dict get $branches xln1]] \
        [fails {coupling::branches [dict remove $cores xln2] {}} "*no path for spiral xln2*"]
} -result {4 5 1}

# ---------------------------------------------------------------- runs

# Hand sum of a run's partial inductance: Grover's bar for each piece, and
# Grover's filament pair for each two parallel pieces at the distance of
# their centrelines, layers apart by the SG13G2 stack (TopMetal1 2.0 um,
# TopVia2 2.8 um, TopMetal2 3.0 um thick). Perpendicular pieces have none.
proc hand_run {segments} {
    set middle {TopMetal1 1.0 TopMetal2 5.3}
    set thick {TopMetal1 2.0 TopMetal2 3.0}
    set total 0.0
    set count [llength $segments]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $segments $i] x0 y0 x1 y1 width layer
        set l [expr {hypot($x1 - $x0, $y1 - $y0)}]
        set a [expr {$width + [dict get $thick $layer]}]
        set total [expr {$total + 2.0e-13*$l*(log(2.0*$l/$a) + 0.5 + 0.2235*$a/$l)}]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $segments $j] u0 v0 u1 v1 other layer2
            set height [expr {[dict get $middle $layer] - [dict get $middle $layer2]}]
            if {$y0 == $y1 && $v0 == $v1} {
                lassign [list $x0 $x1 $u0 $u1 [expr {$y0 - $v0}]] a0 a1 b0 b1 apart
            } elseif {$x0 == $x1 && $u0 == $u1} {
                lassign [list $y0 $y1 $v0 $v1 [expr {$x0 - $u0}]] a0 a1 b0 b1 apart
            } else {
                continue
            }
            set sense [expr {($a1 - $a0)*($b1 - $b0) > 0 ? 1 : -1}]
            set p0 [expr {min($a0, $a1)}]
            set p1 [expr {max($a0, $a1)}]
            set q0 [expr {min($b0, $b1)}]
            set q1 [expr {max($b0, $b1)}]
            set d [expr {max(hypot($apart, $height), 1e-3)}]
            set m [grover [expr {$p1 - $p0}] [expr {$q1 - $q0}] [expr {$q0 - $p1}] $d]
            set total [expr {$total + 2.0*$sense*$m}]
        }
    }
    return $total
}

test coupling-5.1 {a straight run's L against Grover's bar, its R against the sheet} -body {
    set run [dict get [coupling::runs [dict create xlp {{0 0 100 0 10 TopMetal2}} xln1 {{0 0 50 0 5 TopMetal1}} \
        xln2 {{0 0 0 80 10 TopMetal2}}] 1.0] xlp]
    set hand [hand_run {{0 0 100 0 10 TopMetal2}}]
    list [near [dict get $run L] $hand 0.01] [near [dict get $run R] [expr {0.011*100/10}] 0.01]
} -result {1 1}

test coupling-5.2 {two antiparallel runs lower the sum by twice their mutual} -body {
    set out {0 0 100 0 10 TopMetal2}
    set back {100 20 0 20 10 TopMetal2}
    set both [dict get [coupling::runs [dict create xlp [list $out $back] xln1 [list $out] xln2 [list $out]] 1.0] xlp L]
    list [near $both [hand_run [list $out $back]] 0.02] [expr {$both < 2*[hand_run [list $out]]}]
} -result {1 1}

test coupling-5.3 {a spiral without runs fails} -body {
    fails {coupling::runs {xlp {{0 0 1 0 1 TopMetal2}} xln1 {{0 0 1 0 1 TopMetal2}}} 5.8e9} "*no runs for spiral xln2*"
} -result 1

# ---------------------------------------------------------------- factors and parameters

test coupling-3.1 {factors in both orders of unequal inductances} -body {
    set k1 [dict get [coupling::factors {xlp_xln1 -2e-11} {xlp 1e-9 xln1 4e-9}] xlp_xln1]
    set k2 [dict get [coupling::factors {xlp_xln1 -2e-11} {xlp 4e-9 xln1 1e-9}] xlp_xln1]
    list [format %.4f $k1] [format %.4f $k2]
} -result {-0.0100 -0.0100}

test coupling-3.2 {a zero or negative inductance fails} -body {
    list [fails {coupling::factors {xlp_xln1 1e-11} {xlp 0.0 xln1 1e-9}} "*two positive*"] \
        [fails {coupling::factors {xlp_xln1 1e-11} {xlp 1e-9 xln1 -1e-9}} "*two positive*"]
} -result {1 1}

test coupling-3.3 {each spiral's slot and the mutual of every other slot} -body {
    set m {xlp_xln1 -3.5e-11 xlp_xln2 -3.7e-11 xln1_xln2 -6.6e-12}
    lmap name {xlp xln1 xln2} {coupling::parameters $name $m}
} -result {{slot=1 mut1=0p mut2=-35p mut3=-37p} {slot=2 mut1=-35p mut2=0p mut3=-6.6p} {slot=3 mut1=-37p mut2=-6.6p mut3=0p}}

test coupling-3.4 {a missing mutual or an unknown spiral fails} -body {
    list [fails {coupling::parameters xlp {xlp_xln1 1e-11}} "*no mutual between xlp and xln2*"] \
        [fails {coupling::parameters xln9 {}} "*xln9 holds no slot*"]
} -result {1 1}

# ---------------------------------------------------------------- extracted netlist

# The extracted netlist with its coupled spiral models, against a flat copy
# in which each inductor2 is written out as the model's elements and the
# mutuals as K elements, at the typical corner.
source [file join $root lib spiral.tcl]
set work [file join $root build tests coupling]
file delete -force $work
file mkdir $work
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc spice_number {word} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9}
    if {![regexp -nocase {^([-+0-9.eE]+)([fpnumkg]?)$} $word -> number suffix] || ![string is double -strict $number]} {
        error "no SPICE number: $word"
    }
    expr {$number*($suffix eq "" ? 1.0 : [dict get $scale [string tolower $suffix]])}
}

# inductor2 lines of a netlist: name -> dict nodes and parameters
proc spirals_of {text} {
    set found {}
    foreach line [split $text \n] {
        if {[lindex $line 4] ne "inductor2"} continue
        set params {}
        foreach word [lrange $line 5 end] {
            lassign [split $word =] key value
            dict set params $key [spice_number $value]
        }
        dict set found [lindex $line 0] [dict create nodes [lrange $line 1 3] params $params]
    }
    if {[dict size $found] != 3} {
        error "the netlist holds [dict size $found] inductor2 instances, not 3"
    }
    return $found
}

# flat copy; sense 1 keeps the mutuals, -1 turns their sign, 0 leaves them out
proc flatten {text sense} {
    set spirals [spirals_of $text]
    set slots {}
    set lines {}
    foreach line [split $text \n] {
        set name [lindex $line 0]
        if {![dict exists $spirals $name]} {
            if {[string match -nocase .ends* $line]} {
                lappend lines {*}[couplings $spirals $sense]
            }
            lappend lines $line
            continue
        }
        lassign [dict get $spirals $name nodes] la lb sub
        set p [dict get $spirals $name params]
        if {[dict get $p oxide] != 0} {
            error "$name has oxide=[dict get $p oxide]; the flat copy holds no Cox"
        }
        set feed [expr {[dict exists $p feed] ? [dict get $p feed] : 0.0}]
        set m [spiral::model [dict get $p w] [dict get $p s] [dict get $p d] [expr {int([dict get $p nr_r])}] 0 $feed]
        if {[dict exists $p lrun] && [dict get $p lrun] > 0} {
            dict set m lfeed [dict get $p lrun]
            dict set m rfeed [expr {[dict exists $p rrun] ? [dict get $p rrun] : 0.0}]
        }
        set end $la
        if {[dict get $m lfeed] > 0} {
            set end ${name}_end
            if {[dict get $m rfeed] > 0} {
                lappend lines "r${name}_feed $la ${name}_fa [dict get $m rfeed]" "l${name}_feed ${name}_fa $end [dict get $m lfeed]"
            } else {
                lappend lines "l${name}_feed $la $end [dict get $m lfeed]"
            }
        }
        lappend lines "r${name}_core $end ${name}_mid [dict get $m R]" "l${name}_core ${name}_mid $lb [dict get $m L]" \
            "c${name}_w $end $lb [dict get $m Cw]"
    }
    join $lines \n
}

# current-sheet L of a spiral's core, as the model gives it
proc core_l {p} {
    dict get [spiral::model [dict get $p w] [dict get $p s] [dict get $p d] [expr {int([dict get $p nr_r])}] 0] L
}

proc couplings {spirals sense} {
    set lines {}
    set names [dict keys $spirals]
    foreach one $names {
        foreach two $names {
            if {[string compare $one $two] >= 0} continue
            set slot [expr {int([dict get $spirals $two params slot])}]
            set m [dict get $spirals $one params mut$slot]
            set back [dict get $spirals $two params mut[expr {int([dict get $spirals $one params slot])}]]
            if {$m != $back} {
                error "$one and $two hold unequal mutuals $m and $back"
            }
            set k [expr {$sense*$m/sqrt([core_l [dict get $spirals $one params]]*[core_l [dict get $spirals $two params]])}]
            lappend lines "k_${one}_$two l${one}_core l${two}_core $k"
        }
    }
    return $lines
}

proc corner_figures {name cell} {
    global root work pdk
    set init [slurp [file join $pdk ihp-sg13g2 libs.tech ngspice .spiceinit]]
    spill [file join $work .spiceinit] [string map [list {$PDK_ROOT/$PDK} [file join $pdk ihp-sg13g2] {$PDK_ROOT} $pdk] $init]
    spill [file join $work $name.cell.spice] $cell
    set models [file join $pdk ihp-sg13g2 libs.tech ngspice models]
    set bench [split [slurp [file join $root benches sp.sp]] \n]
    set deck [list [lindex $bench 0] ".lib $models/cornerRES.lib res_typ" ".lib $models/cornerCAP.lib cap_typ" \
        ".temp 27" ".include [file join $root models spiral.lib]" ".include [file join $work $name.cell.spice]"]
    spill [file join $work $name.sp] [join [concat $deck [lrange $bench 1 end]] \n]
    set previous [pwd]
    cd $work
    try {
        set output [exec ngspice -b $name.sp 2>@1]
    } finally {
        cd $previous
    }
    set figures {}
    foreach key {phase_fn_deg phase_dev_deg s21_fn_db s21_ripple_db s11_max_db s22_max_db} {
        if {![regexp -line "^\\s*$key\\s*=\\s*(\[-+0-9.eE\]+)" $output -> value]} {
            error "$name: ngspice printed no $key"
        }
        dict set figures $key $value
    }
    return $figures
}

# worst departure of two figure sets: dB and deg apart
proc departure {a b} {
    set db 0.0
    set deg 0.0
    foreach key {s21_fn_db s21_ripple_db s11_max_db s22_max_db} {
        set db [expr {max($db, abs([dict get $a $key] - [dict get $b $key]))}]
    }
    foreach key {phase_fn_deg phase_dev_deg} {
        set deg [expr {max($deg, abs([dict get $a $key] - [dict get $b $key]))}]
    }
    list $db $deg
}

set extracted [file join $root build pex cps_5g8_n67.spice]
if {[catch {
    set text [slurp $extracted]
    set model [corner_figures model $text]
    set flat [corner_figures flat [flatten $text 1]]
    set turned [corner_figures turned [flatten $text -1]]
    set bare [corner_figures bare [flatten $text 0]]
} message]} {
    puts "coupling: the extracted comparison cannot run: $message"
    set model {}
}

test coupling-4.1 {the coupled model equals the flat copy with K elements} -body {
    lassign [departure $model $flat] db deg
    puts [format "extracted, typical: model phase %.4f deg S11 %.4f S22 %.4f dB, flat K %.4f deg %.4f %.4f dB" \
        [dict get $model phase_fn_deg] [dict get $model s11_max_db] [dict get $model s22_max_db] \
        [dict get $flat phase_fn_deg] [dict get $flat s11_max_db] [dict get $flat s22_max_db]]
    list [expr {$db < 0.01}] [expr {$deg < 0.05}]
} -result {1 1}

test coupling-4.2 {the mutuals with their signs turned miss the model} -body {
    lassign [departure $model $turned] db deg
    puts [format "turned: %.4f dB %.4f deg apart" $db $deg]
    expr {$db >= 0.01 || $deg >= 0.05}
} -result 1

test coupling-4.3 {the mutuals left out miss the model} -body {
    lassign [departure $model $bare] db deg
    puts [format "left out: %.4f dB %.4f deg apart" $db $deg]
    expr {$db >= 0.01 || $deg >= 0.05}
} -result 1

test coupling-4.4 {a netlist without its three spirals or with a garbled value fails} -body {
    list [catch {spirals_of "x1 a b c rppd w=1u l=2u"}] \
        [catch {spirals_of [string map {mut1= mut1=x} $text]}] [catch {spice_number 3.3q}]
} -result {1 1 1}

test coupling-4.5 {every inductor2 of the extracted netlist carries its slot and mutuals, and no lsp or rsp} -body {
    set misses {}
    dict for {name spiral} [spirals_of $text] {
        foreach key {slot mut1 mut2 mut3} {
            if {![dict exists $spiral params $key]} {
                lappend misses "$name $key"
            }
        }
        foreach key {lsp rsp} {
            if {[dict exists $spiral params $key]} {
                lappend misses "$name $key"
            }
        }
    }
    set misses
} -result {}

# ---------------------------------------------------------------- runs of the block

# The placement facts give each branch's run as the tiler drew it; the spiral
# check reads the TopMetal2 feed onto each NGD LA back from the GDS.
package require json
set placement [json::json2dict [slurp [file join $root build gds cps_5g8_n67.place.json]]]
set checked [json::json2dict [slurp [file join $root build checks spiral.json]]]

test coupling-6.1 {each NGD run's feed ends where the drawn TopMetal2 feed meets the IND boundary} -body {
    set result {}
    foreach name {xln1 xln2} {
        lassign [lindex [dict get $placement currents $name] 2] x0 y0 x1 y1
        set hits 0
        foreach feed [dict get $checked feeds] {
            lassign [dict get $feed bbox] bx0 by0 bx1 by1
            if {[lsearch -glob [dict get $feed touches] *_ln.LA] < 0} continue
            if {$y1 < $by0 || $y1 > $by1} continue
            if {abs($x1 - $bx0) < 0.05 || abs($x1 - $bx1) < 0.05} {
                incr hits
            }
        }
        lappend result $hits
    }
    set result
} -result {1 1}

# The hand sum is a DC sum; at f_n the current crowds to the runs' near
# edges and lowers L by some 5 %.
test coupling-6.2 {each spiral's runs at DC within 3 % of the hand sum of its placed run, and lrun at fn within 8 %} -body {
    set result {}
    set dc [coupling::runs [dict get $placement currents] 1.0]
    dict for {name spiral} [spirals_of $text] {
        set hand [hand_run [dict get $placement currents $name]]
        set lrun [dict get $spiral params lrun]
        set low [dict get $dc $name L]
        puts [format "%s: lrun %.2f pH at fn, %.2f pH at DC, hand %.2f pH" $name [expr {$lrun*1e12}] [expr {$low*1e12}] \
            [expr {$hand*1e12}]]
        if {$name eq "xlp"} {
            lappend result [expr {abs($low - $hand) < 0.5e-12 && abs($lrun - $hand) < 0.5e-12}]
        } else {
            lappend result [expr {[near $low $hand 0.03] && [near $lrun $hand 0.08]}]
        }
    }
    set result
} -result {1 1 1}

test coupling-6.3 {the NGD run with the 15 um lead inside the IND boundary counted again misses the extracted lrun} -body {
    # the TopMetal2 lead piece runs on into the boundary by the IND margin
    set segments [dict get $placement currents xln1]
    lassign [lindex $segments 2] x0 y0 x1 y1 width layer
    set step [expr {$x1 > $x0 ? 15.0 : -15.0}]
    lset segments 2 [list $x0 $y0 [expr {$x1 + $step}] $y1 $width $layer]
    set lrun [dict get [spirals_of $text] xln1 params lrun]
    expr {![near $lrun [hand_run $segments] 0.08]}
} -result 1

test coupling-6.4 {the extracted netlist carries no feed bar and no run resistance} -body {
    set result {}
    dict for {name spiral} [spirals_of $text] {
        lappend result [expr {![dict exists $spiral params feed] || [dict get $spiral params feed] == 0.0}] \
            [expr {[dict get $spiral params rrun] == 0.0}]
    }
    set result
} -result {1 1 1 1 1 1}

cleanupTests
