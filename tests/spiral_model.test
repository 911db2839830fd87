# ============================================================================
# spiral_model.test    spiral pi-model, SPICE library and synthesis
# ============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib spiral.tcl]

set work [file join $root build tests spiral_model]
file mkdir $work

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

# ngspice in the repository root so .include models/spiral.lib resolves
proc ngspice {name deck} {
    global root work
    set path [file join $work $name.cir]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set previous [pwd]
    cd $root
    try {
        set output [exec ngspice -b $path 2>@1]
    } finally {
        cd $previous
    }
    set values {}
    foreach {all key real imag} [regexp -all -inline -line \
            {^(\S+) = ([-+0-9.eE]+)(?:,([-+0-9.eE]+))?$} $output] {
        dict set values $key [list $real [expr {$imag eq "" ? 0.0 : $imag}]]
    }
    if {[regexp -line -nocase {^\s*error.*$} $output line]} {
        error "ngspice: $line"
    }
    return $values
}

proc value {values key} {
    if {![dict exists $values $key]} {
        error "ngspice printed no $key"
    }
    dict get $values $key
}

# series R, L and parallel Cw from the DC current and one AC admittance
proc extract {dc ac omega} {
    set r [expr {1.0/[lindex $dc 0]}]
    lassign $ac g b
    set cw [expr {($b + sqrt($g/$r - $g*$g))/$omega}]
    set bl [expr {$b - $omega*$cw}]
    set l [expr {-$bl/($g*$g + $bl*$bl)/$omega}]
    list $r $l $cw
}

# ---------------------------------------------------------------- hand check

# w 8 um, s 2.1 um, d 150 um, n 3, doc/spiral_model.rst section 3
set hand [spiral::model [um 8] [um 2.1] [um 150] 3]

test hand-geometry {dout, davg, rho and path length} -body {
    # dout = 150 + 2*3*8 + 2*2*2.1 = 206.4 um, davg = 178.2 um
    # rho = 56.4/356.4, length = 8 tan22.5 (198.4 + 178.2 + 158.0)
    list [near [dict get $hand dout] 206.4e-6 1e-9] [near [dict get $hand davg] 178.2e-6 1e-9] \
        [near [dict get $hand rho] 0.158249 1e-5] [near [dict get $hand length] 1771.51e-6 1e-5]
} -result {1 1 1 1}

test hand-inductance {current sheet L} -body {
    # mu0 9 178.2u 1.07/2 = 1.078240 nH, ln(14.4709) + 0.19 rho^2 = 2.676898
    near [dict get $hand L] 2.88634e-9 2e-5
} -result 1

test hand-resistance {kac rdc plus vias and underpasses} -body {
    # rdc = 0.011*1771.51/8 = 2.435826, kac = 1 + 0.3702 (1 + 0.3897 2^0.8713)
    # = 1.634109, vias 4x4 so 2*1.1/16 = 0.1375, underpass 27.337 um gives
    # 0.018*27.337/8 = 0.061508, R = 1.634109*2.435826 + 2*(0.1375 + 0.061508)
    list [near [dict get $hand rdc] 2.435826 1e-5] [near [dict get $hand kac] 1.634109 1e-6] \
        [near [dict get $hand rvia] 0.398016 1e-5] [near [dict get $hand R] 4.378424 1e-5]
} -result {1 1 1 1}

test hand-oxide {area and fringe to the shield} -body {
    # 14172.1 um^2 * (2/3 3.716 + 1/3 3.233) + 3543.02 um * 32.318 aF
    near [dict get $hand Cox] 164.884e-15 2e-5
} -result 1

test hand-winding {voltage-weighted sidewall} -body {
    # 56.9304 aF/um, half-turns u = 261.783, 295.251, 328.720 um, b = 33.4685 um
    # pair 0: c0 = 2*261.783 = 523.566, F = 278.517 um, 292017.6 um^2
    # pair 1: c0 = -(523.566 + 295.251 + 328.720) = -1147.537, F = 311.986 um,
    # 1278808.8 um^2, Cw = 2*56.9304*(8.13319e7 + 3.98970e8)/1771.51^2 aF
    near [dict get $hand Cw] 17.4262e-15 1e-4
} -result 1

test hand-q {Q at 5.8 GHz} -body {
    near [spiral::q $hand] [expr {2*3.14159265358979*5.8e9*2.88634e-9/4.378442}] 1e-4
} -result 1

test model-keys {dict holds exactly the documented keys} -body {
    lsort [dict keys $hand]
} -result [lsort {L R Cox Cw length dout davg rho kac rdc rvia lfeed rfeed}]

test model-single-turn {no vias and no winding capacitance at n = 1} -body {
    set one [spiral::model [um 8] [um 2.1] [um 150] 1]
    list [dict get $one rvia] [dict get $one Cw] [near [dict get $one kac] 1.3702 1e-9]
} -result {0.0 0.0 1}

# ---------------------------------------------------------------- feed

test feed-zero {feed 0 gives exactly zero} -body {
    list [dict get $hand lfeed] [dict get $hand rfeed]
} -result {0.0 0.0}

test feed-bar {50 um feed against the bar formula} -body {
    # 2e-7 50u (ln(100/11) + 0.5 + 0.2235*11/50), 1.3702*0.011*50/8
    set fed [spiral::model [um 8] [um 2.1] [um 150] 3 1 [um 50]]
    list [near [dict get $fed lfeed] 27.5644e-12 1e-5] [near [dict get $fed rfeed] 0.0942013 1e-6] \
        [expr {[dict get $fed L] == [dict get $hand L]}]
} -result {1 1 1}

test feed-short {short feeds end on the 0.49 pH bar constant} -body {
    # 2e-7*1n*(ln(2n/11u) + 0.5 + 0.2235*11u/1n) = 0.4901 pH, then linear to
    # zero below the 1 nm guard
    set one [dict get [spiral::model [um 8] [um 2.1] [um 150] 3 1 1e-9] lfeed]
    set half [dict get [spiral::model [um 8] [um 2.1] [um 150] 3 1 0.5e-9] lfeed]
    list [near $one 0.4901e-12 1e-3] [near $half [expr {$one/2}] 1e-6]
} -result {1 1}

# ---------------------------------------------------------------- limits

test input-garbled {negative, zero, non-numeric and out-of-range inputs} -body {
    list [fails {spiral::model [um -8] [um 2.1] [um 150] 3}] \
        [fails {spiral::model [um 8] [um 2.1] [um 150] 0}] \
        [fails {spiral::model [um 8] [um 2.1] [um 150] 6}] \
        [fails {spiral::model [um 8] [um 2.1] [um 150] 2.5}] \
        [fails {spiral::model eight [um 2.1] [um 150] 3}] \
        [fails {spiral::model [um 8] {} [um 150] 3}] \
        [fails {spiral::model 8 [um 2.1] [um 150] 3}] \
        [fails {spiral::model [um 8] [um 2.1] [um 150] 3 2}] \
        [fails {spiral::model [um 8] [um 2.1] [um 150] 3 1 -1e-6}] \
        [fails {spiral::model [um 8] [um 2.1] [um 150] 3 1 0 0}] \
        [fails {spiral::q {R 1.0}}]
} -result {1 1 1 1 1 1 1 1 1 1 1}

test input-turn-range {n = 1 and n = 5 are accepted} -body {
    list [dict exists [spiral::model [um 8] [um 2.1] [um 150] 1] L] \
        [dict exists [spiral::model [um 8] [um 2.1] [um 150] 5] L]
} -result {1 1}

test input-via-width {one via needs w of at least 1.9 um} -body {
    list [fails {spiral::model [um 1.89] [um 2.1] [um 150] 2}] \
        [dict exists [spiral::model [um 1.91] [um 2.1] [um 150] 2] L] \
        [dict exists [spiral::model [um 1.89] [um 2.1] [um 150] 1] L]
} -result {1 1 1}

# ---------------------------------------------------------------- synthesis

test synth-round-trip {d back within 0.1 um} -body {
    set misses {}
    foreach {w n d} {8 3 30 8 3 150 8 3 390 6 3 115 4 1 60 12 5 200} {
        set target [dict get [spiral::model [um $w] [um 2.1] [um $d] $n] L]
        set found [spiral::synth $target [um $w] [um 2.1] $n]
        if {abs($found - [um $d]) > 0.1e-6} {
            lappend misses "$w $n $d [expr {$found*1e6}]"
        }
    }
    set misses
} -result {}

test synth-range-low {just inside and just below d = 20 um} -body {
    set edge [dict get [spiral::model [um 8] [um 2.1] [um 20] 3] L]
    list [near [spiral::synth [expr {$edge*(1 + 1e-6)}] [um 8] [um 2.1] 3] 20e-6 1e-3] \
        [fails {spiral::synth [expr {$edge*(1 - 1e-6)}] [um 8] [um 2.1] 3}]
} -result {1 1}

test synth-range-high {just inside and just above d = 400 um} -body {
    set edge [dict get [spiral::model [um 8] [um 2.1] [um 400] 3] L]
    list [near [spiral::synth [expr {$edge*(1 - 1e-6)}] [um 8] [um 2.1] 3] 400e-6 1e-3] \
        [fails {spiral::synth [expr {$edge*(1 + 1e-6)}] [um 8] [um 2.1] 3}]
} -result {1 1}

test synth-garbled {bad targets and geometry} -body {
    list [fails {spiral::synth -2.95e-9 [um 8] [um 2.1] 3}] \
        [fails {spiral::synth 0 [um 8] [um 2.1] 3}] \
        [fails {spiral::synth 2.95nH [um 8] [um 2.1] 3}] \
        [fails {spiral::synth 2.95e-9 [um -8] [um 2.1] 3}] \
        [fails {spiral::synth 2.95e-9 [um 8] [um 2.1] 0}] \
        [fails {spiral::synth 2.95e-9 [um 8] [um 2.1] x}]
} -result {1 1 1 1 1 1}

# ---------------------------------------------------------------- ngspice

# one instance per case, each driven from its own source
set omega [expr {2*3.14159265358979323846*1e9}]
set cases {
    n1     {w=8u s=2.1u d=100u nr_r=1 oxide=0}
    n2     {w=8u s=2.1u d=100u nr_r=2 oxide=0}
    n3     {w=8u s=2.1u d=150u nr_r=3 oxide=0}
    n4     {w=6u s=2.1u d=100u nr_r=4 oxide=0}
    n5     {w=12u s=3u d=100u nr_r=5 oxide=0}
    fed    {w=8u s=2.1u d=150u nr_r=3 oxide=0 feed=50u}
    run    {w=8u s=2.1u d=150u nr_r=3 oxide=0 feed=50u lrun=60p rrun=0.4}
    runr0  {w=8u s=2.1u d=150u nr_r=3 oxide=0 lrun=60p rrun=0}
    spread {w=8u s=2.1u d=150u nr_r=3 oxide=0 spread=1}
}
set deck "spiral lib, one instance per case\n.include models/spiral.lib\n.options seed=11\n"
foreach {name params} $cases {
    append deck "x$name a_$name 0 0 inductor2 $params\nv$name a_$name 0 dc 1 ac 1\n"
}
append deck "xboth b_la b_lb 0 inductor2 w=8u s=2.1u d=150u nr_r=3\n"
append deck "vboth_la b_la 0 dc 0 ac 1\nvboth_lb b_lb 0 dc 0 ac 1\n"
append deck "xbare c_la c_lb 0 inductor2 w=8u s=2.1u d=150u nr_r=3 oxide=0\n"
append deck "vbare_la c_la 0 dc 0 ac 1\nvbare_lb c_lb 0 dc 0 ac 1\n"
append deck ".control\nset num_threads=1\nset numdgt=15\nop\n"
foreach {name params} $cases {
    append deck "let dc_$name = -i(v$name)\nprint dc_$name\n"
}
append deck "ac lin 1 1e9 1e9\n"
foreach name [concat [dict keys $cases] both_la both_lb bare_la] {
    append deck "let ac_$name = -i(v$name)\nprint ac_$name\n"
}
append deck ".endc\n.end"
if {[catch {ngspice cases $deck} printed]} {
    puts "ngspice run failed: [lindex [split $printed \n] 0]"
    set printed {}
}

proc measured {name} {
    global printed omega
    extract [value $printed dc_$name] [value $printed ac_$name] $omega
}

test spice-turns {R, L and Cw of every n against spiral::model} -body {
    set misses {}
    foreach {name w s d n} {n1 8 2.1 100 1 n2 8 2.1 100 2 n3 8 2.1 150 3 n4 6 2.1 100 4 n5 12 3 100 5} {
        set model [spiral::model [um $w] [um $s] [um $d] $n 0]
        lassign [measured $name] r l cw
        if {![near $l [dict get $model L] 1e-6]} {lappend misses "$name L $l"}
        if {![near $r [dict get $model R] 1e-6]} {lappend misses "$name R $r"}
        if {$n == 1} {
            if {abs($cw) > 1e-18} {lappend misses "$name Cw $cw"}
        } elseif {![near $cw [dict get $model Cw] 1e-6]} {
            lappend misses "$name Cw $cw"
        }
    }
    set misses
} -result {}

test spice-run {lrun and rrun replace the feed bar, and rrun=0 adds no resistance} -body {
    set zbare [cdiv {1.0 0.0} [value $printed ac_n3]]
    set result {}
    foreach {name r} {run 0.4 runr0 0.0} {
        set z [cdiv {1.0 0.0} [value $printed ac_$name]]
        set l [expr {([lindex $z 1] - [lindex $zbare 1])/$omega}]
        set dr [expr {1.0/[lindex [value $printed dc_$name] 0] - 1.0/[lindex [value $printed dc_n3] 0]}]
        lappend result [near $l 60e-12 1e-4] [expr {abs($dr - $r) < 1e-6}]
    }
    set result
} -setup {
    proc cdiv {a b} {
        lassign $a ar ai
        lassign $b br bi
        set m [expr {$br*$br + $bi*$bi}]
        list [expr {($ar*$br + $ai*$bi)/$m}] [expr {($ai*$br - $ar*$bi)/$m}]
    }
} -result {1 1 1 1}

test spice-feed {feed L and R in series at LA} -body {
    set model [spiral::model [um 8] [um 2.1] [um 150] 3 0 [um 50]]
    set zbare [cdiv {1.0 0.0} [value $printed ac_n3]]
    set zfed [cdiv {1.0 0.0} [value $printed ac_fed]]
    set lfeed [expr {([lindex $zfed 1] - [lindex $zbare 1])/$omega}]
    set rfeed [expr {1.0/[lindex [value $printed dc_fed] 0] - 1.0/[lindex [value $printed dc_n3] 0]}]
    list [near $lfeed [dict get $model lfeed] 1e-4] [near $rfeed [dict get $model rfeed] 1e-5]
} -setup {
    proc cdiv {a b} {
        lassign $a ar ai
        lassign $b br bi
        set m [expr {$br*$br + $bi*$bi}]
        list [expr {($ar*$br + $ai*$bi)/$m}] [expr {($ai*$br - $ar*$bi)/$m}]
    }
} -result {1 1}

test spice-oxide {oxide=1 puts Cox/2 at each end, oxide=0 none} -body {
    set half [expr {[dict get $hand Cox]/2.0}]
    list [near [expr {[lindex [value $printed ac_both_la] 1]/$omega}] $half 1e-6] \
        [near [expr {[lindex [value $printed ac_both_lb] 1]/$omega}] $half 1e-6] \
        [expr {abs([lindex [value $printed ac_bare_la] 1]) < 1e-18}]
} -result {1 1 1}

test spice-spread {spread=1 with a fixed seed moves L} -body {
    lassign [measured spread] r l cw
    expr {abs($l/[dict get $hand L] - 1.0) > 1e-3}
} -result 1

test spice-sp {S-parameters at 5.8 GHz against the pi-model} -body {
    set deck "spiral lib, sp analysis\n.include models/spiral.lib\n"
    append deck "x1 p1 p2 0 inductor2 w=8u s=2.1u d=150u nr_r=3\n"
    append deck "vp1 p1 0 dc 0 ac 1 portnum 1 z0 50\nvp2 p2 0 dc 0 ac 0 portnum 2 z0 50\n"
    append deck ".control\nset num_threads=1\nset numdgt=15\nsp lin 1 5.8e9 5.8e9\n"
    append deck "let s11 = S_1_1\nlet s21 = S_2_1\nprint s11\nprint s21\n.endc\n.end"
    set sp [ngspice sp $deck]

    # even and odd mode reflections of the symmetric pi
    set w [expr {2*3.14159265358979323846*5.8e9}]
    set r [dict get $hand R]
    set x [expr {$w*[dict get $hand L]}]
    set m [expr {$r*$r + $x*$x}]
    set ya [expr {$w*[dict get $hand Cox]/2.0}]
    set ysr [expr {$r/$m}]
    set ysi [expr {-$x/$m + $w*[dict get $hand Cw]}]
    set even [gamma 0.0 $ya]
    set odd [gamma [expr {2*$ysr}] [expr {$ya + 2*$ysi}]]
    set s11 [list [expr {([lindex $even 0] + [lindex $odd 0])/2}] [expr {([lindex $even 1] + [lindex $odd 1])/2}]]
    set s21 [list [expr {([lindex $even 0] - [lindex $odd 0])/2}] [expr {([lindex $even 1] - [lindex $odd 1])/2}]]
    set misses {}
    foreach key {s11 s21} {
        lassign [value $sp $key] re im
        lassign [set $key] er ei
        if {hypot($re - $er, $im - $ei) > 1e-6} {
            lappend misses "$key $re $im against $er $ei"
        }
    }
    set misses
} -setup {
    proc gamma {g b} {
        # (1 - 50 Y)/(1 + 50 Y)
        set nr [expr {1.0 - 50*$g}]
        set ni [expr {-50*$b}]
        set dr [expr {1.0 + 50*$g}]
        set di [expr {50*$b}]
        set m [expr {$dr*$dr + $di*$di}]
        list [expr {($nr*$dr + $ni*$di)/$m}] [expr {($ni*$dr - $nr*$di)/$m}]
    }
} -result {}

test spice-missing-section {a missing value fails} -body {
    fails {value $printed ac_nothing}
} -result 1

# ---------------------------------------------------------------- coupling

# Two spirals, each from a port to ground, coupled through their slots or
# through a K element between flat copies of the same elements
proc coupled {name first second} {
    set deck "spiral lib, $name\n.include models/spiral.lib\n"
    append deck "x1 p1 q1 0 inductor2 w=8u s=2.1u d=100u nr_r=2 oxide=0 $first\n"
    append deck "x2 p2 q2 0 inductor2 w=8u s=2.1u d=100u nr_r=2 oxide=0 $second\n"
    append deck [pair_ends]
    ngspice $name $deck
}

proc pair_ends {} {
    set text "r1 q1 0 1e-3\nr2 q2 0 1e-3\n"
    append text "vp1 p1 0 dc 0 ac 1 portnum 1 z0 50\nvp2 p2 0 dc 0 ac 0 portnum 2 z0 50\n"
    append text ".control\nset num_threads=1\nset numdgt=12\nsp lin 1 5e9 5e9\n"
    append text "let s21 = db(S_2_1)\nlet s11 = db(S_1_1)\nlet p21 = cph(S_2_1)*180/pi\n"
    append text "print s21\nprint s11\nprint p21\n.endc\n.end"
}

# the same pair with the model's elements and a K element of mutual m
proc flat_pair {name m} {
    set model [spiral::model [um 8] [um 2.1] [um 100] 2 0]
    set l [dict get $model L]
    set deck "K reference, $name\n"
    foreach i {1 2} {
        append deck "rc$i p$i m$i [dict get $model R]\nl$i m$i q$i $l\ncw$i p$i q$i [dict get $model Cw]\n"
    }
    append deck "k12 l1 l2 [expr {$m/$l}]\n"
    append deck [pair_ends]
    ngspice $name $deck
}

proc figures_of {values} {
    lmap key {s21 s11 p21} {lindex [value $values $key] 0}
}

test spice-coupling-k {two slots at 0.4 nH against a K element} -body {
    lassign [figures_of [coupled slots "slot=1 mut2=0.4n" "slot=2 mut1=0.4n"]] s21 s11 p21
    lassign [figures_of [flat_pair kref 0.4e-9]] r21 r11 q21
    puts [format "slots: S21 %.6f dB S11 %.6f dB at 5 GHz, K: %.6f dB %.6f dB" $s21 $s11 $r21 $r11]
    list [expr {abs($s21 - $r21) < 1e-5}] [expr {abs($s11 - $r11) < 1e-5}] [expr {abs($p21 - $q21) < 1e-4}]
} -result {1 1 1}

test spice-coupling-sign {a mutual of the wrong sign turns S21 by 180 degrees} -body {
    lassign [figures_of [coupled negative "slot=1 mut2=-0.4n" "slot=2 mut1=-0.4n"]] s21 s11 p21
    lassign [figures_of [flat_pair kplus 0.4e-9]] r21 r11 q21
    set turn [expr {abs(abs($p21 - $q21) - 180.0)}]
    list [expr {abs($s21 - $r21) < 1e-5}] [expr {$turn < 1e-3}]
} -result {1 1}

test spice-coupling-third-slot {an unowned slot and slot 0 leave the pair as it is} -body {
    # slot 3 has no owner, and a third spiral with slot=0 joins no slot
    set deck "spiral lib, third slot\n.include models/spiral.lib\n"
    append deck "x1 p1 q1 0 inductor2 w=8u s=2.1u d=100u nr_r=2 oxide=0 slot=1 mut2=0.4n mut3=0.3n\n"
    append deck "x2 p2 q2 0 inductor2 w=8u s=2.1u d=100u nr_r=2 oxide=0 slot=2 mut1=0.4n\n"
    append deck "x3 p2 0 0 inductor2 w=8u s=2.1u d=100u nr_r=2 oxide=0 mut1=0.4n\n"
    append deck "x4 p2 0 0 inductor2 w=8u s=2.1u d=100u nr_r=2 oxide=0\n"
    append deck [pair_ends]
    set three [figures_of [ngspice third $deck]]
    set deck "spiral lib, two alone\n.include models/spiral.lib\n"
    append deck "x1 p1 q1 0 inductor2 w=8u s=2.1u d=100u nr_r=2 oxide=0 slot=1 mut2=0.4n\n"
    append deck "x2 p2 q2 0 inductor2 w=8u s=2.1u d=100u nr_r=2 oxide=0 slot=2 mut1=0.4n\n"
    append deck "x3 p2 0 0 inductor2 w=8u s=2.1u d=100u nr_r=2 oxide=0\n"
    append deck "x4 p2 0 0 inductor2 w=8u s=2.1u d=100u nr_r=2 oxide=0\n"
    append deck [pair_ends]
    set two [figures_of [ngspice alone $deck]]
    lmap a $three b $two {expr {abs($a - $b) < 1e-6}}
} -result {1 1 1}

set landed {w=10u s=2.1u d=102.41u nr_r=3 oxide=0}
set landed_model [spiral::model [um 10] [um 2.1] [um 102.41] 3 0]

test spice-coupling-zero {slot with no mutual equals slot=0} -body {
    set deck "spiral lib, slot zero\n.include models/spiral.lib\n.options seed=11\n"
    append deck "x1 a 0 0 inductor2 $landed slot=2\nv1 a 0 dc 1 ac 1\n"
    append deck ".control\nset num_threads=1\nset numdgt=15\nop\nlet dc_one = -i(v1)\nprint dc_one\n"
    append deck "ac lin 1 1e9 1e9\nlet ac_one = -i(v1)\nprint ac_one\n.endc\n.end"
    set values [ngspice slot_zero $deck]
    lassign [extract [value $values dc_one] [value $values ac_one] $omega] r l cw
    list [near $l [dict get $landed_model L] 1e-6] [near $r [dict get $landed_model R] 1e-6]
} -result {1 1}

# ---------------------------------------------------------------- drawn path

test drawn-landed {path L and R of the landed spirals at 5.8 GHz} -body {
    set misses {}
    foreach {name d} {lp 102.41 ln 111.77} {
        set drawn [spiral::drawn [um 10] [um 2.1] [um $d] 3]
        set model [spiral::model [um 10] [um 2.1] [um $d] 3]
        puts [format "%s: L %.4f nH (DC %.4f), R %.3f ohm (DC %.3f); current sheet %.4f nH, fitted R %.3f ohm" \
            $name [expr {[dict get $drawn L]*1e9}] [expr {[dict get $drawn Ldc]*1e9}] \
            [dict get $drawn R] [dict get $drawn Rdc] [expr {[dict get $model L]*1e9}] [dict get $model R]]
        if {!([dict get $drawn L] < [dict get $drawn Ldc]) || !([dict get $drawn R] > [dict get $drawn Rdc])} {
            lappend misses "$name L or R does not move with frequency"
        }
        if {![near [dict get $drawn Ldc] [dict get $model L] 0.10]} {
            lappend misses "$name DC sum [dict get $drawn Ldc] against [dict get $model L]"
        }
    }
    set misses
} -result {}

test drawn-vias {TopVia2 landings add 2 (n - 1) 1.1/vias to R} -body {
    # w 10 um: 5 x 5 vias per landing, 2*2*1.1/25 = 0.176 ohm at n = 3
    set three [spiral::drawn [um 10] [um 2.1] [um 102.41] 3 5.8e9 3]
    set one [spiral::drawn [um 10] [um 2.1] [um 102.41] 1 5.8e9 3]
    list [near [dict get $three rvia] 0.176 1e-9] [dict get $one rvia] \
        [near [dict get $three Rdc] [expr {0.176 + [dict get [inductance::dc \
            [spiral::path [um 10] [um 2.1] [um 102.41] 3] -filaments 3] R]}] 1e-9]
} -result {1 0.0 1}

test drawn-path-layers {the 3-turn path has 39 segments, 6 on TopMetal1} -body {
    set path [spiral::path [um 10] [um 2.1] [um 102.41] 3]
    set lower 0
    foreach segment $path {
        if {[lindex $segment 5] eq "TopMetal1"} {
            incr lower
        }
    }
    list [llength $path] $lower
} -result {39 6}

test drawn-garbled {bad geometry and frequency fail in one line} -body {
    list [fails {spiral::drawn 0 [um 2.1] [um 100] 3}] \
        [fails {spiral::drawn [um 10] [um 2.1] [um 100] 0}] \
        [fails {spiral::drawn [um 10] [um 2.1] [um 100] 3 -5}] \
        [fails {spiral::drawn [um 10] [um 2.1] [um 100] 3 5.8e9 0}] \
        [fails {spiral::path [um 10] two [um 100] 3}]
} -result {1 1 1 1 1}

# ---------------------------------------------------------------- read-back path

# a path in metres as the spiral check writes it, in um
proc in_um {path} {
    lmap segment $path {
        lassign $segment x0 y0 x1 y1 width layer
        list [expr {$x0*1e6}] [expr {$y0*1e6}] [expr {$x1*1e6}] [expr {$y1*1e6}] [expr {$width*1e6}] $layer
    }
}

test traced-drawn {spiral::path given in um solves exactly as spiral::drawn} -body {
    set result {}
    foreach n {1 3} {
        set traced [spiral::traced [in_um [spiral::path [um 10] [um 2.1] [um 102.41] $n]] 5.8e9 3]
        set drawn [spiral::drawn [um 10] [um 2.1] [um 102.41] $n 5.8e9 3]
        foreach key {L R Rdc rvia length} {
            lappend result [near [dict get $traced $key] [dict get $drawn $key] 1e-9]
        }
        lappend result [dict get $traced joints]
    }
    set result
} -result {1 1 1 1 1 0 1 1 1 1 1 4}

test traced-turned {the path turned by 90 degrees and mirrored keeps L and R} -body {
    set path [in_um [spiral::path [um 10] [um 2.1] [um 102.41] 2]]
    set turned [lmap segment $path {
        lassign $segment x0 y0 x1 y1 width layer
        list [expr {-$y0 + 300.0}] [expr {-$x0}] [expr {-$y1 + 300.0}] [expr {-$x1}] $width $layer
    }]
    set one [spiral::traced $path 5.8e9 3]
    set two [spiral::traced $turned 5.8e9 3]
    list [near [dict get $two L] [dict get $one L] 1e-9] [near [dict get $two R] [dict get $one R] 1e-9]
} -result {1 1}

# The vias of each landing are counted from the narrower segment at the
# change of layer, 5 x 5 at 10 um and 4 x 4 at 9 um.
test traced-joints {each change of layer adds one landing} -body {
    set path {
        {0 0 100 0 10 TopMetal2}
        {100 0 100 100 10 TopMetal1}
        {100 100 0 100 9 TopMetal2}
    }
    set traced [spiral::traced $path 5.8e9 1]
    list [dict get $traced joints] [near [dict get $traced rvia] [expr {1.1/25 + 1.1/16}] 1e-9]
} -result {2 1}

test traced-gap {segments 0.9 nm apart are joined, 1.1 nm apart fail} -body {
    set result {}
    foreach gap {0.0009 0.0011} {
        set path [list {0 0 100 0 10 TopMetal2} [list [expr {100 + $gap}] 0 100 100 10 TopMetal2]]
        lappend result [catch {spiral::traced $path 5.8e9 1} message] $message
    }
    lset result 1 ok
    set result
} -result {0 ok 1 {spiral: read-back segment 1 starts 0.0011 um from the end of segment 0}}

test traced-garbled {missing, garbled and narrow paths fail in one line} -body {
    list [fails {spiral::traced {} 5.8e9 1}] \
        [fails {spiral::traced "\{" 5.8e9 1}] \
        [fails {spiral::traced {{0 0 100 0 10}} 5.8e9 1}] \
        [fails {spiral::traced {{0 0 100 zero 10 TopMetal2}} 5.8e9 1}] \
        [fails {spiral::traced {{0 0 100 0 10 Metal5}} 5.8e9 1}] \
        [fails {spiral::traced {{0 0 100 0 -10 TopMetal2}} 5.8e9 1}] \
        [fails {spiral::traced {{0 0 100 0 1 TopMetal2} {100 0 100 100 1 TopMetal1}} 5.8e9 1}] \
        [fails {spiral::traced {{0 0 100 0 10 TopMetal2}} -1 1}]
} -result {1 1 1 1 1 1 1 1}

# ---------------------------------------------------------------- field study

test study-point {filament solution at w 8 um, n 3 within 10 % of kac} -body {
    set output [exec python3 [file join $root studies spiral_rac.py] --w 8 --n 3]
    if {![regexp {kac_field ([0-9.]+)} $output -> field]} {
        error "spiral_rac printed no kac_field: $output"
    }
    near [spiral::kac [um 8] 3 5.8e9] $field 0.10
} -result 1

test study-garbled {negative and non-numeric widths fail in one line} -body {
    set results {}
    set log [file join $work study.err]
    foreach arguments {{--w -8 --n 3} {--w eight --n 3} {--n 3}} {
        set status [catch {exec python3 [file join $root studies spiral_rac.py] {*}$arguments 2> $log}]
        set channel [open $log]
        set message [string trim [read $channel]]
        close $channel
        lappend results [expr {$status && $message ne "" && [llength [split $message \n]] == 1}]
    }
    set results
} -result {1 1 1}

cleanupTests
