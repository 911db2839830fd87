# ============================================================================
# spread.test    spiral geometry spread of sample runs
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib spiral.tcl]
set work [file join $root build tests spread]
file delete -force $work
file mkdir $work
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set models [file join $pdk ihp-sg13g2 libs.tech ngspice models]

proc write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# ---------------------------------------------------------------- the model's draw

# Two spirals, LB grounded, driven at 1 MHz where Cw is negligible, so
# Im(Z)/omega is the core's L. The drawn w and d are read from the model's
# probe nodes.
proc draw {name seed spread} {
    global root work
    set deck [file join $work $name.sp]
    write $deck [string map [list @SEED@ $seed @SPREAD@ $spread @LIB@ [file join $root models spiral.lib]] {spread draw
.option seed=@SEED@
.include @LIB@
x1 a 0 0 inductor2 w=8u s=2.1u d=113.75u nr_r=3 oxide=0 spread=@SPREAD@
x2 b 0 0 inductor2 w=10u s=2.1u d=112.66u nr_r=3 oxide=0 spread=@SPREAD@
va a 0 dc 0 ac 1
vb b 0 dc 0 ac 1
.control
set num_threads=1
op
print v(x1.xdrawn.draw_w) v(x1.xdrawn.draw_d) v(x2.xdrawn.draw_w) v(x2.xdrawn.draw_d)
ac lin 1 1e6 1e6
print i(va)
.endc
.end}]
    set output [exec ngspice -b $deck 2>@1]
    set result {}
    foreach key {x1.xdrawn.draw_w x1.xdrawn.draw_d x2.xdrawn.draw_w x2.xdrawn.draw_d} {
        if {![regexp "v\\($key\\) = (\\S+)" $output -> value]} {
            error "ngspice printed no v($key)"
        }
        dict set result $key $value
    }
    if {![regexp {i\(va\) = (\S+),(\S+)} $output -> re im]} {
        error "ngspice printed no i(va)"
    }
    # the source's current flows into it, so Y = -I at 1 V
    set den [expr {$re*$re + $im*$im}]
    dict set result L [expr {($im/$den)/(2*acos(-1)*1e6)}]
    return $result
}

# current-sheet L of the NGD spiral, nominal
set nominal_l [dict get [spiral::model 8e-6 2.1e-6 113.75e-6 3 0] L]

test spread-1.1 {a sample's L is the current sheet of its own draw of w and d} -body {
    set drawn [draw seven 7 1]
    set w [dict get $drawn x1.xdrawn.draw_w]
    set d [dict get $drawn x1.xdrawn.draw_d]
    set expected [dict get [spiral::model $w 2.1e-6 $d 3 0] L]
    set ratio [expr {$expected/$nominal_l}]
    puts [format "spread: w %.4f um, d %.3f um, L %.5f nH against %.5f nH by hand (ratio %.5f)" \
        [expr {$w*1e6}] [expr {$d*1e6}] [expr {[dict get $drawn L]*1e9}] [expr {$expected*1e9}] $ratio]
    list [expr {abs([dict get $drawn L]/$expected - 1.0) < 2e-4}] [expr {abs($ratio - 1.0) > 1e-3}]
} -result {1 1}

test spread-1.2 {with the spread off the spiral is the nominal one exactly} -body {
    set drawn [draw off 7 0]
    list [dict get $drawn x1.xdrawn.draw_w] [dict get $drawn x1.xdrawn.draw_d] \
        [expr {abs([dict get $drawn L]/$nominal_l - 1.0) < 2e-4}]
} -result {8.000000e-06 1.137500e-04 1}

test spread-1.3 {one seed gives one draw, another seed another} -body {
    set a [draw again_a 7 1]
    set b [draw again_b 7 1]
    set c [draw other 8 1]
    list [expr {[dict get $a x1.xdrawn.draw_d] eq [dict get $b x1.xdrawn.draw_d] && [dict get $a x2.xdrawn.draw_w] eq [dict get $b x2.xdrawn.draw_w]}] \
        [expr {[dict get $a x1.xdrawn.draw_d] ne [dict get $c x1.xdrawn.draw_d]}]
} -result {1 1}

test spread-1.4 {each spiral of a sample draws its own spread} -body {
    set drawn [draw own 7 1]
    expr {abs([dict get $drawn x1.xdrawn.draw_d]/113.75e-6 - [dict get $drawn x2.xdrawn.draw_d]/112.66e-6) > 1e-6}
} -result 1

test spread-1.5 {a draw given as factors reaches w, d and the current sheet of the drawn geometry} -body {
    set deck [file join $work factors.sp]
    write $deck [string map [list @LIB@ [file join $root models spiral.lib]] {spread factors
.include @LIB@
x1 a 0 0 inductor2 w=8u s=2.1u d=113.75u nr_r=3 oxide=0 wdraw=1.02 ddraw=0.97
va a 0 dc 0 ac 1
.control
set num_threads=1
op
print v(x1.xdrawn.draw_w) v(x1.xdrawn.draw_d)
ac lin 1 1e6 1e6
print i(va)
.endc
.end}]
    set output [exec ngspice -b $deck 2>@1]
    regexp {v\(x1\.xdrawn\.draw_w\) = (\S+)} $output -> w
    regexp {v\(x1\.xdrawn\.draw_d\) = (\S+)} $output -> d
    regexp {i\(va\) = (\S+),(\S+)} $output -> re im
    set l [expr {($im/($re*$re + $im*$im))/(2*acos(-1)*1e6)}]
    set expected [dict get [spiral::model 8.16e-6 2.1e-6 110.3375e-6 3 0] L]
    list $w $d [expr {abs($l/$expected - 1.0) < 2e-4}]
} -result {8.160000e-06 1.103375e-04 1}

# ---------------------------------------------------------------- the bench in sample runs

# Runs a script with some environment variables set, or unset where the
# value is the word unset, and puts every one back; the status is catch's.
proc with_env {settings script resultVar} {
    global env
    upvar 1 $resultVar result
    set saved {}
    foreach {name value} $settings {
        dict set saved $name [expr {[info exists env($name)] ? [list 1 $env($name)] : {0 {}}}]
        if {$value eq "unset"} {
            unset -nocomplain env($name)
        } else {
            set env($name) $value
        }
    }
    set status [catch {uplevel 1 $script} result]
    dict for {name old} $saved {
        lassign $old had value
        if {$had} {
            set env($name) $value
        } else {
            unset -nocomplain env($name)
        }
    }
    return $status
}

# A run folder as signoff prepares it: header, cells and the environment
proc bench {name seed {cells ""}} {
    global root work models env
    set folder [file join $work $name]
    file mkdir $folder
    set header [file join $folder header.spice]
    set suffix [expr {$seed eq "" ? "" : "_mismatch"}]
    write $header [join [list "* $name" ".lib [file join $models cornerRES.lib] res_typ$suffix" \
        ".lib [file join $models cornerCAP.lib] cap_typ$suffix" ".option seed=[expr {$seed eq "" ? 1 : $seed}]" \
        ".temp 27" ".include [file join $root models spiral.lib]"] \n]
    if {$cells eq ""} {
        set channel [open [file join $root cells cps_5g8_n67.spice]]
        set cells [read $channel]
        close $channel
    }
    write [file join $folder cells.spice] $cells
    # ngspice finds the kit's .spiceinit in HOME, as signoff arranges it
    set channel [open [file join $::pdk ihp-sg13g2 libs.tech ngspice .spiceinit]]
    set init [read $channel]
    close $channel
    write [file join $folder .spiceinit] [string map [list {$PDK_ROOT/$PDK} [file join $::pdk ihp-sg13g2] \
        {$PDK_ROOT} $::pdk] $init]
    set status [with_env [list HOME $folder SIGNOFF_DIR $folder SIGNOFF_HEADER $header \
        SIGNOFF_NETLIST [file join $folder cells.spice] SIGNOFF_SEED $seed] \
        {exec tclsh [file join $root benches sp.tcl] 2>@1} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    list $status $figures $output $folder
}

proc spread_lines {folder} {
    set channel [open [file join $folder cells_spread.spice]]
    set text [read $channel]
    close $channel
    list [regexp -all -line {inductor2.* wdraw=\S+ ddraw=\S+$} $text] [regexp -all -line {inductor2} $text]
}

test spread-2.1 {a corner run leaves the spirals nominal, a sample run spreads every one} -body {
    lassign [bench corner ""] status figures output folder
    set corner [list $status [dict get $figures spiral_spread] [spread_lines $folder]]
    lassign [bench sample 3] status sampled output folder
    set phase_moved [expr {abs([dict get $figures phase_fn_deg] - [dict get $sampled phase_fn_deg]) > 0.01}]
    puts [format "spread: phase at fn %.3f deg nominal, %.3f deg in sample 3" \
        [dict get $figures phase_fn_deg] [dict get $sampled phase_fn_deg]]
    list $corner [list $status [dict get $sampled spiral_spread] [spread_lines $folder] $phase_moved]
} -result {{0 0 {0 3}} {0 1 {3 3} 1}}

test spread-2.2 {every binding figure is printed} -body {
    lassign [bench printed ""] status figures
    lmap key {phase_fn_deg phase_dev_deg s21_fn_db s21_ripple_db s11_max_db s22_max_db} {dict exists $figures $key}
} -result {1 1 1 1 1 1}

test spread-2.4 {a run leaves its band data in its own folder} -body {
    lassign [bench data ""] status figures output folder
    set channel [open [file join $folder sp_data.txt]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list $status [lindex $lines 0 0] [llength $lines] [file exists [file join $root sp_data.txt]]
} -result {0 frequency 176 0}

test spread-2.3 {a sample's figures do not depend on the order of the spiral lines} -body {
    set channel [open [file join $root build pex cps_5g8_n67.spice]]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    set spirals [lsearch -all -inline -regexp $lines {inductor2}]
    set others [lsearch -all -inline -not -regexp $lines {inductor2}]
    set first [lsearch -regexp $others {^\.subckt}]
    set reordered [join [linsert $others [expr {$first + 1}] {*}[lreverse $spirals]] \n]
    lassign [bench order_a 5 $text] status_a a
    lassign [bench order_b 5 $reordered] status_b b
    puts [format "spread: seed 5, phase at fn %s deg in netlist order, %s deg reversed" \
        [dict get $a phase_fn_deg] [dict get $b phase_fn_deg]]
    list $status_a $status_b [expr {[dict get $a phase_fn_deg] eq [dict get $b phase_fn_deg]}]
} -result {0 0 1}

test spread-3.4 {a spiral in capitals or on a continued line takes its draw too} -body {
    set channel [open [file join $root cells cps_5g8_n67.spice]]
    set text [read $channel]
    close $channel
    set text [regsub -line {^xlp } $text {XLP }]
    set text [regsub -line {^(xln1 \S+ \S+ \S+) inductor2} $text "\\1\n+ inductor2"]
    lassign [bench odd 4 $text] status figures output folder
    list $status [spread_lines $folder]
} -result {0 {3 3}}

test spread-3.1 {a netlist without a spiral, or one that sets spread itself, fails} -body {
    lassign [bench bare "" ".subckt cps_5g8_n67 RF_IN RF_OUT GND\nr1 RF_IN RF_OUT 50\n.ends"] status - output
    set first [list $status [string match "*holds no inductor2*" $output]]
    lassign [bench set 2 ".subckt cps_5g8_n67 RF_IN RF_OUT GND\nxlp RF_IN RF_OUT GND inductor2 spread=0\n.ends"] status - output
    list $first [list $status [string match "*already sets its spread*" $output]]
} -result {{1 1} {1 1}}

test spread-3.2 {a run without its environment fails} -body {
    set status [with_env {SIGNOFF_DIR unset SIGNOFF_HEADER unset SIGNOFF_NETLIST unset SIGNOFF_SEED unset} \
        {exec tclsh [file join $root benches sp.tcl] 2>@1} output]
    list $status [string match "*SIGNOFF_DIR is not set*" $output]
} -result {1 1}

test spread-3.3 {a deck that ngspice cannot run fails} -body {
    lassign [bench broken "" ".subckt cps_5g8_n67 RF_IN RF_OUT GND\nxlp RF_IN RF_OUT GND inductor2 w=8u\nxbad RF_IN GND nokit_device\n.ends"] status - output
    list $status [string match "*sp.tcl: *" $output]
} -result {1 1}

# ---------------------------------------------------------------- the predicted spread

# A second simulation of the build's sensitivities: the extracted netlist at
# typical, without the kit's mismatch, with the spiral spread of one seed.
# The phase change that ngspice gives is held against the sum of each
# sensitivity times the draw that the probes show.
package require json
proc sample_phase {name seed} {
    global root work pdk models
    set folder [file join $work $name]
    file mkdir $folder
    set channel [open [file join $pdk ihp-sg13g2 libs.tech ngspice .spiceinit]]
    set init [read $channel]
    close $channel
    write [file join $folder .spiceinit] [string map [list {$PDK_ROOT/$PDK} [file join $pdk ihp-sg13g2] \
        {$PDK_ROOT} $pdk] $init]
    set channel [open [file join $root build pex cps_5g8_n67.spice]]
    set cells [read $channel]
    close $channel
    if {$seed ne ""} {
        set cells [regsub -all -line {^(x\S+\s.*\minductor2\M.*)$} $cells {\1 spread=1}]
    }
    write [file join $folder cells.spice] $cells
    set channel [open [file join $root benches sp.sp]]
    set bench [split [read $channel] \n]
    close $channel
    set probes {}
    foreach spiral {xlp xln1 xln2} {
        foreach which {w d} {
            lappend probes "v(xdut.$spiral.xdrawn.draw_$which)"
        }
    }
    set deck [file join $folder run.sp]
    write $deck [join [list [lindex $bench 0] \
        ".lib [file join $models cornerRES.lib] res_typ" ".lib [file join $models cornerCAP.lib] cap_typ" \
        ".option seed=[expr {$seed eq "" ? 1 : $seed}]" ".temp 27" ".include [file join $root models spiral.lib]" \
        ".include [file join $folder cells.spice]" \
        [string map [list ".control" ".control\nop\nprint [join $probes]"] [join [lrange $bench 1 end] \n]]] \n]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed on $deck"
    }
    set result {}
    foreach spiral {xlp xln1 xln2} {
        foreach which {w d} {
            if {![regexp "v\\(xdut\\.$spiral\\.xdrawn\\.draw_$which\\) = (\\S+)" $output -> value]} {
                error "ngspice printed no draw of $spiral $which"
            }
            dict set result $spiral.$which $value
        }
    }
    if {![regexp -line {^phase_fn_deg = (\S+)} $output -> phase]} {
        error "ngspice printed no phase_fn_deg"
    }
    dict set result phase $phase
}

test spread-4.1 {the phase change of sampled spiral draws against the build's sensitivities} -body {
    set channel [open [file join $root build size cps_5g8_n67.json]]
    set built [json::json2dict [read $channel]]
    close $channel
    set nominal [sample_phase nominal ""]
    set result {}
    foreach seed {2 5 11} {
        set drawn [sample_phase seed_$seed $seed]
        set predicted 0.0
        foreach spiral {xlp xln1 xln2} key {pi ngd ngd} {
            foreach which {w d} {
                set ratio [expr {[dict get $drawn $spiral.$which]/[dict get $nominal $spiral.$which] - 1.0}]
                set predicted [expr {$predicted + $ratio*[dict get $built phase_sigma parts $spiral.$which sensitivity]}]
            }
        }
        set simulated [expr {[dict get $drawn phase] - [dict get $nominal phase]}]
        puts [format "spread: seed %2d, phase change %7.3f deg in ngspice, %7.3f deg from the sensitivities" \
            $seed $simulated $predicted]
        lappend result [expr {abs($predicted - $simulated) <= 0.2*abs($simulated) + 0.05}]
    }
    set result
} -result {1 1 1}

test spread-4.3 {one sensitivity against a wider finite difference of the cascade} -body {
    source [file join $root lib size.tcl]
    set channel [open [file join $root build size cps_5g8_n67.json]]
    set built [json::json2dict [read $channel]]
    close $channel
    set geometry [dict create cp [dict get $built cp_plates side] cn [dict get $built cn_plates side] \
        rw [dict get $built rppd w]]
    foreach key {pi ngd} {
        dict set geometry $key [dict filter [dict get $built $key] key w s d n]
    }
    set spec [size::spec 5.8e9 -67 50 [file join $root signoff rx_5g8.limits.toml] cps_5g8_n67]
    set parasitics [parasitics::read [file join $root cells cps_5g8_n67.parasitics] [size::nets] [size::devices]]
    set context [size::context $spec $geometry $parasitics]
    set nominal [size::spiral_values $context $geometry]
    set d [dict get $geometry pi d]
    set phases {}
    foreach factor {1.05 0.95} {
        set values [size::spiral_at $context pi [expr {$d*$factor}]]
        lappend phases [size::phase_at $context $geometry typical [dict replace $nominal xlp $values] {}]
    }
    set wide [expr {([lindex $phases 0] - [lindex $phases 1])/0.1}]
    set sensitivity [dict get $built phase_sigma parts xlp.d sensitivity]
    puts [format "spread: xlp.d %.3f deg per unit in the build, %.3f over +-5 %%" $sensitivity $wide]
    expr {abs($wide/$sensitivity - 1.0) < 0.03}
} -result 1

test spread-4.2 {the predicted spread is the root sum of its parts, and the spirals lead it} -body {
    set channel [open [file join $root build size cps_5g8_n67.json]]
    set built [json::json2dict [read $channel]]
    close $channel
    set sum 0.0
    set spirals 0.0
    dict for {name part} [dict get $built phase_sigma parts] {
        set sum [expr {$sum + [dict get $part deg]**2}]
        if {[string match x?*.? $name]} {
            set spirals [expr {$spirals + [dict get $part deg]**2}]
        }
    }
    list [expr {abs(sqrt($sum) - [dict get $built phase_sigma total]) < 1e-9}] [expr {$spirals/$sum > 0.9}]
} -result {1 1}

# The kit's own mismatch of one rppd of the built size, over 30 seeds,
# against the share of R that the build predicts for it
test spread-5.1 {the rppd mismatch of the kit against the build's figure} -body {
    set channel [open [file join $root build size cps_5g8_n67.json]]
    set built [json::json2dict [read $channel]]
    close $channel
    set w [dict get $built rppd w]
    set l [dict get $built rppd l]
    set folder [file join $work rppd]
    file mkdir $folder
    set channel [open [file join $pdk ihp-sg13g2 libs.tech ngspice .spiceinit]]
    set init [read $channel]
    close $channel
    write [file join $folder .spiceinit] [string map [list {$PDK_ROOT/$PDK} [file join $pdk ihp-sg13g2] \
        {$PDK_ROOT} $pdk] $init]
    set values {}
    set here [pwd]
    cd $folder
    for {set seed 1} {$seed <= 30} {incr seed} {
        set deck [file join $folder seed_$seed.sp]
        write $deck [join [list "rppd mismatch" ".lib [file join $models cornerRES.lib] res_typ_mismatch" \
            ".option seed=$seed" "x1 a 0 0 rppd w=$w l=$l" "va a 0 dc 1" \
            ".control" "set num_threads=1" "op" "print i(va)" ".endc" ".end"] \n]
        set status [catch {exec ngspice -b $deck 2>@1} output]
        if {$status || ![regexp {i\(va\) = (\S+)} $output -> current]} {
            cd $here
            error "ngspice gave no current for seed $seed"
        }
        lappend values [expr {-1.0/$current}]
    }
    cd $here
    set mean [expr {[tcl::mathop::+ {*}$values]/[llength $values]}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean)**2}]
    }
    set sampled [expr {sqrt($sum/([llength $values] - 1))/$mean}]
    set predicted [dict get $built phase_sigma parts xrn1_1 sigma]
    puts [format "spread: rppd sigma %.3f %% over 30 seeds, %.3f %% in the build" [expr {100*$sampled}] [expr {100*$predicted}]]
    expr {$sampled > 0.6*$predicted && $sampled < 1.6*$predicted}
} -result 1

cleanupTests
