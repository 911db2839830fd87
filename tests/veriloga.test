# ============================================================================
# veriloga.test    behavioural model, its writer and the model bench
# ============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib size.tcl]
source [file join $root lib veriloga.tcl]

set block  cps_5g8_n67
set pdk    [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set osdi   [file join $root build osdi $block.osdi]
set work   [file join $root build tests veriloga]
file delete -force $work
file mkdir $work

# model against the nodal solve at f_n
set tolerances {db 0.01 deg 0.05}

# the sp bench's sweep
set band {4.93e9 6.67e9 175}

# ---------------------------------------------------------------- helpers

proc slurp {path} {
    if {![file isfile $path]} {
        error "[string map [list $::root/ {}] $path] is missing, run make"
    }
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

proc fails {script pattern} {
    expr {[catch {uplevel 1 $script} message] && [string match $pattern $message]}
}

# The kit's .spiceinit with $PDK_ROOT and $PDK written out, and one osdi
# line for each compiled model, as sign-off loads its [spice] osdi.
proc spiceinit {models} {
    global pdk
    set text [slurp [file join $pdk ihp-sg13g2 libs.tech ngspice .spiceinit]]
    set text [string map [list {$PDK_ROOT/$PDK} [file join $pdk ihp-sg13g2] {$PDK_ROOT} $pdk] $text]
    foreach model $models {
        append text "\nosdi '$model'\n"
    }
    return $text
}

# Runs a deck in its own folder, where ngspice reads the .spiceinit.
#   returns code and output
proc simulate {name deck models} {
    global work
    set folder [file join $work $name]
    file mkdir $folder
    spill [file join $folder .spiceinit] [spiceinit $models]
    set path [file join $folder $name.sp]
    spill $path $deck
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b $path 2>@1} output]
    cd $here
    spill [file join $folder $name.out] $output
    dict create code $code output $output
}

# Each named figure exactly once and as a number, with the frequency that
# meas gives it where it prints one
proc figures {output names} {
    set values {}
    foreach name $names {
        set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)(?:\\s+at=\\s*(\\S+))?" $output]
        if {![llength $found]} {
            error "ngspice printed no $name"
        }
        if {[llength $found] > 3} {
            error "ngspice printed $name [expr {[llength $found]/3}] times"
        }
        lassign $found - value at
        if {![string is double -strict $value]} {
            error "ngspice printed $name as '$value', not a number"
        }
        dict set values $name $value
        if {$at ne ""} {
            dict set values $name.at $at
        }
    }
    return $values
}

# ---------------------------------------------------------------- stand-ins

# Series R, L and C between RF_IN and RF_OUT, whose S21 between 50 ohm
# ports is 100/(100 + Z) exactly.
proc standin {name values} {
    set lines [list ".subckt $name RF_IN RF_OUT GND"]
    set from RF_IN
    set parts [dict keys $values]
    foreach part $parts {
        set to [expr {$part eq [lindex $parts end] ? "RF_OUT" : "n_$part"}]
        lappend lines "${part}1 $from $to [dict get $values $part]"
        set from $to
    }
    lappend lines ".ends $name"
    join $lines \n
}

proc s21_hand {values f} {
    set w [expr {2*acos(-1.0)*$f}]
    set zr 0.0
    set zi 0.0
    dict for {part value} $values {
        switch -- $part {
            r { set zr [expr {$zr + $value}] }
            l { set zi [expr {$zi + $w*$value}] }
            c { set zi [expr {$zi - 1.0/($w*$value)}] }
        }
    }
    complex::div {100.0 0.0} [list [expr {100.0 + $zr}] $zi]
}

# Greatest gaps over the bench's band by hand, and where each sits
proc gaps_hand {block model} {
    global band
    lassign $band start stop count
    set phase 0.0
    set db 0.0
    for {set i 0} {$i < $count} {incr i} {
        set f [expr {$start + $i*($stop - $start)/($count - 1)}]
        set a [s21_hand $block $f]
        set b [s21_hand $model $f]
        set p [expr {abs([complex::arg [complex::div $b $a]])*180.0/acos(-1.0)}]
        set d [expr {abs([complex::db $b] - [complex::db $a])}]
        if {$p > $phase} {
            set phase $p
            set phase_at $f
        }
        if {$d > $db} {
            set db $d
            set db_at $f
        }
    }
    dict create phase_gap_deg $phase phase_gap_deg.at $phase_at s21_gap_db $db s21_gap_db.at $db_at
}

# The model bench with a stand-in for the block and another for the model
# in place of the OSDI instance and its card
proc bench_standins {block model} {
    global root
    set lines [split [slurp [file join $root benches model.sp]] \n]
    set out [list [lindex $lines 0] [standin block_standin $block] [standin model_standin $model]]
    set instances 0
    set cards 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^x\S*\s+(\S+\s+\S+\s+\S+)\s+cps_5g8_n67\s*$} $line -> nodes]} {
            set line "xblock $nodes block_standin"
        } elseif {[regexp -nocase {^n\S*\s+(\S+\s+\S+\s+\S+)\s+\S+\s*$} $line -> nodes]} {
            set line "xmodel $nodes model_standin"
            incr instances
        } elseif {[regexp -nocase {^\.model\s} $line]} {
            incr cards
            continue
        }
        lappend out $line
    }
    if {$instances != 1 || $cards != 1} {
        error "benches/model.sp holds $instances model instances and $cards model cards, not one of each"
    }
    join $out \n
}

proc bench_gaps {name block model} {
    set run [simulate $name [bench_standins $block $model] {}]
    if {[dict get $run code]} {
        error "ngspice failed on $name"
    }
    figures [dict get $run output] {phase_gap_deg s21_gap_db}
}

# simulated and hand gaps agree, and sit at the same point
proc gaps_agree {simulated hand} {
    set result {}
    foreach {name tolerance} {phase_gap_deg 1e-3 s21_gap_db 1e-4} {
        lappend result [expr {abs([dict get $simulated $name] - [dict get $hand $name]) <= $tolerance}] \
            [expr {abs([dict get $simulated $name.at] - [dict get $hand $name.at]) < 1.0}]
    }
    return $result
}

# ---------------------------------------------------------------- model at f_n

# the block's element list at typical, from the sized geometry and the
# committed parasitics, with its network and ports
proc sized_elements {} {
    global root block
    set built [json::json2dict [slurp [file join $root build size $block.json]]]
    set geometry [dict create cp [dict get $built cp_plates side] cn [dict get $built cn_plates side] \
        rw [dict get $built rppd w]]
    foreach key {pi ngd} {
        dict set geometry $key [dict filter [dict get $built $key] key w s d n]
    }
    set spec [size::spec 5.8e9 -67 50 [file join $root signoff rx_5g8.limits.toml] $block]
    set parasitics [parasitics::read [file join $root cells $block.parasitics] [size::nets] [size::devices]]
    set context [size::context $spec $geometry $parasitics]
    set ports [list [dict get $parasitics terminals port RF_IN] [dict get $parasitics terminals port RF_OUT]]
    dict create elements [size::elements $context $geometry typical] ports $ports
}

proc solved {elements ports f} {
    set s [cascade::network_s [cascade::network $elements $ports] $f 50.0]
    set result {}
    foreach key {s11 s21 s22} {
        dict set result $key.db [complex::db [dict get $s $key]]
        dict set result $key.deg [expr {[complex::arg [dict get $s $key]]*180.0/acos(-1.0)}]
    }
    return $result
}

# The compiled model alone between two ports, its S11, S21 and S22 at f_n
#   nodes: the instance's RF_IN, RF_OUT and GND
proc model_at_fn {name models {nodes {rf_in rf_out 0}}} {
    set deck [join [list \
        "* cps_5g8_n67 Verilog-A model alone at 5.8 GHz" \
        ".model cps_5g8_n67_va cps_5g8_n67" \
        "nmodel $nodes cps_5g8_n67_va" \
        "vp1 rf_in  0 dc 0 ac 1 portnum 1 z0 50" \
        "vp2 rf_out 0 dc 0 ac 0 portnum 2 z0 50" \
        ".control" \
        "set num_threads=1" \
        "sp lin 3 5.7e9 5.9e9" \
        "let s11db = db(S_1_1)" \
        "let s21db = db(S_2_1)" \
        "let s22db = db(S_2_2)" \
        "let s11deg = ph(S_1_1)*180/pi" \
        "let s21deg = ph(S_2_1)*180/pi" \
        "let s22deg = ph(S_2_2)*180/pi" \
        "meas sp s11_db find s11db at=5.8e9" \
        "meas sp s21_db find s21db at=5.8e9" \
        "meas sp s22_db find s22db at=5.8e9" \
        "meas sp s11_deg find s11deg at=5.8e9" \
        "meas sp s21_deg find s21deg at=5.8e9" \
        "meas sp s22_deg find s22deg at=5.8e9" \
        ".endc" \
        ".end"] \n]
    set run [simulate $name $deck $models]
    if {[dict get $run code]} {
        error "ngspice failed on $name"
    }
    set values [figures [dict get $run output] {s11_db s21_db s22_db s11_deg s21_deg s22_deg}]
    set result {}
    foreach key {s11 s21 s22} {
        dict set result $key.db [dict get $values ${key}_db]
        dict set result $key.deg [dict get $values ${key}_deg]
    }
    return $result
}

# Keys whose simulated value misses the solve, phase differences taken on
# the circle
proc misses {simulated solved} {
    global tolerances
    set result {}
    foreach key [lsort [dict keys $solved]] {
        set unit [lindex [split $key .] 1]
        set difference [expr {[dict get $simulated $key] - [dict get $solved $key]}]
        if {$unit eq "deg"} {
            set difference [expr {$difference - 360.0*round($difference/360.0)}]
        }
        if {!(abs($difference) <= [dict get $tolerances $unit])} {
            lappend result $key
        }
    }
    return $result
}

proc compile {name text} {
    global work
    set source [file join $work $name.va]
    spill $source $text
    set target [file join $work $name.osdi]
    exec timeout --kill-after=10 120 openvaf $source -o $target 2>@1
    return $target
}

# ---------------------------------------------------------------- greatest gap

# a series 48 pH gives 1.05 deg at the upper edge, past the 1 deg row
set plain   {r 10}
set lagging {r 10 l 48p}
set lagging_hand {r 10 l 48e-12}

# a series 1.07 pF gives 0.315 dB at the lower edge, past the 0.3 dB row
set leading {r 10 c 1.07p}
set leading_hand {r 10 c 1.07e-12}

test veriloga-1.1 {a model lagging the block gives its phase gap, just past 1 deg, at the upper edge} -body {
    set simulated [bench_gaps lag $plain $lagging]
    set hand [gaps_hand $plain $lagging_hand]
    puts [format "lag: phase gap %.5f deg at %.4g Hz, hand %.5f deg" [dict get $simulated phase_gap_deg] \
        [dict get $simulated phase_gap_deg.at] [dict get $hand phase_gap_deg]]
    list {*}[gaps_agree $simulated $hand] [expr {[dict get $simulated phase_gap_deg] > 1.0}] \
        [expr {[dict get $hand phase_gap_deg.at] == 6.67e9}]
} -result {1 1 1 1 1 1}

test veriloga-1.2 {a model leading the block by the same gives the same gap} -body {
    set simulated [bench_gaps lead $lagging $plain]
    set hand [gaps_hand $lagging_hand $plain]
    list {*}[gaps_agree $simulated $hand] [expr {abs([dict get $simulated phase_gap_deg] \
        - [dict get [bench_gaps lag_again $plain $lagging] phase_gap_deg]) < 1e-9}]
} -result {1 1 1 1 1}

test veriloga-2.1 {a gap greatest at the lower edge, just past 0.3 dB, is found there} -body {
    set simulated [bench_gaps lower $plain $leading]
    set hand [gaps_hand $plain $leading_hand]
    puts [format "lower: S21 gap %.5f dB at %.4g Hz, hand %.5f dB" [dict get $simulated s21_gap_db] \
        [dict get $simulated s21_gap_db.at] [dict get $hand s21_gap_db]]
    list {*}[gaps_agree $simulated $hand] [expr {[dict get $simulated s21_gap_db] > 0.3}] \
        [expr {[dict get $hand s21_gap_db.at] == 4.93e9}]
} -result {1 1 1 1 1 1}

test veriloga-2.2 {the same gap with block and model exchanged} -body {
    gaps_agree [bench_gaps lower_swapped $leading $plain] [gaps_hand $leading_hand $plain]
} -result {1 1 1 1}

test veriloga-2.3 {a gap greatest at the upper edge, with the model on both sides of the block} -body {
    set simulated [bench_gaps upper {r 10 l 1n} {r 10 l 1.2n}]
    set hand [gaps_hand {r 10 l 1e-9} {r 10 l 1.2e-9}]
    list {*}[gaps_agree $simulated $hand] [expr {[dict get $hand phase_gap_deg.at] == 6.67e9}] \
        [expr {[dict get $hand s21_gap_db.at] == 6.67e9}]
} -result {1 1 1 1 1 1}

# ---------------------------------------------------------------- model not loaded

test veriloga-3.1 {the bench prints no figure where the compiled model is missing} -body {
    set deck [slurp [file join $root benches model.sp]]
    set lines [split $deck \n]
    set deck [join [linsert $lines 1 [standin cps_5g8_n67 $plain]] \n]
    set run [simulate missing $deck [list [file join $work nowhere $block.osdi]]]
    expr {[dict get $run code] != 0 || [catch {figures [dict get $run output] {phase_gap_deg}}]}
} -result 1

test veriloga-3.2 {the bench prints no figure where no model is loaded at all} -body {
    set lines [split [slurp [file join $root benches model.sp]] \n]
    set run [simulate unloaded [join [linsert $lines 1 [standin cps_5g8_n67 $plain]] \n] {}]
    expr {[dict get $run code] != 0 || [catch {figures [dict get $run output] {phase_gap_deg}}]}
} -result 1

test veriloga-3.3 {the same bench with the built model loaded prints both figures} -body {
    set lines [split [slurp [file join $root benches model.sp]] \n]
    set run [simulate loaded [join [linsert $lines 1 [standin cps_5g8_n67 $plain]] \n] [list $osdi]]
    list [dict get $run code] [dict size [figures [dict get $run output] {phase_gap_deg s21_gap_db}]]
} -result {0 4}

# ---------------------------------------------------------------- model against the nodal solve

test veriloga-4.1 {the compiled model at f_n against the nodal solve of its elements} -body {
    set sized [sized_elements]
    set expected [solved [dict get $sized elements] [dict get $sized ports] 5.8e9]
    set simulated [model_at_fn alone [list $osdi]]
    foreach key {s11 s21 s22} {
        puts [format "%s: model %.4f dB %.3f deg, solve %.4f dB %.3f deg" $key \
            [dict get $simulated $key.db] [dict get $simulated $key.deg] \
            [dict get $expected $key.db] [dict get $expected $key.deg]]
    }
    misses $simulated $expected
} -result {}

test veriloga-4.2 {the model with RF_IN and RF_OUT exchanged misses the solve on S11 and S22} -body {
    set sized [sized_elements]
    set expected [solved [dict get $sized elements] [dict get $sized ports] 5.8e9]
    misses [model_at_fn swapped [list $osdi] {rf_out rf_in 0}] $expected
} -result {s11.db s11.deg s22.db s22.deg}

test veriloga-4.3 {a model written with twice the pi-cell spiral's Cw misses the solve} -body {
    set sized [sized_elements]
    set elements [dict get $sized elements]
    set doubled {}
    set hits 0
    foreach element $elements {
        if {[lindex $element 0] eq "c" && [lindex $element 1] eq "xlp.end"} {
            lset element 3 [expr {2.0*[lindex $element 3]}]
            incr hits
        }
        lappend doubled $element
    }
    set model [compile doubled [veriloga::module $block $doubled {doubled}]]
    set expected [solved $elements [dict get $sized ports] 5.8e9]
    list $hits [expr {"s21.deg" in [misses [model_at_fn doubled [list $model]] $expected]}]
} -result {1 1}

test veriloga-4.4 {the comparison holds a difference just inside each tolerance and refuses one just past} -body {
    set solve {s21.db -6.0 s21.deg -66.0}
    set result {}
    foreach step {0.99 1.01} {
        foreach sign {1 -1} {
            lappend result [misses [dict create s21.db [expr {-6.0 + $sign*$step*0.01}] \
                s21.deg [expr {-66.0 + $sign*$step*0.05}]] $solve]
        }
    }
    lappend result [misses {s21.db -6.0 s21.deg 294.0} $solve]
} -result {{} {} {s21.db s21.deg} {s21.db s21.deg} {}}

test veriloga-4.5 {the committed model names its generator and matches the build} -body {
    set committed [slurp [file join $root models $block.va]]
    list [regexp {^// cps_5g8_n67\.va    written by `bin/ferngd build [^`]*`; edit the sizing, not this file\n} $committed] \
        [string equal $committed [slurp [file join $root build size $block.va]]]
} -result {1 1}

# ---------------------------------------------------------------- writer

test veriloga-5.1 {node names become identifiers, one to one} -body {
    set names [veriloga::node_names {{r xlp.end a_b 1} {r a.b 1x 2} {c end GND 1e-15}} {RF_IN RF_OUT GND}]
    lmap node {xlp.end a_b a.b 1x end GND} {dict get $names $node}
} -result {xlp_end a_b a_b_2 n_1x n_end GND}

test veriloga-5.2 {every element kind is written as its contribution} -body {
    set text [veriloga::module block {
        {r RF_IN a 2.0} {c a GND 1e-15} {rc a b 0.5 2e-15} {rl b RF_OUT 0.0 1e-12}
        {cores {RF_IN x.y RF_OUT GND} {1.5 2.5} {{1e-9 -2e-11} {-2e-11 3e-9}}}
    } {title}]
    list [regexp -line {^        I\(RF_IN, a\) <\+ V\(RF_IN, a\)/2;$} $text] \
        [regexp -line {^        I\(a, GND\) <\+ ddt\(1e-15\*V\(a, GND\)\);$} $text] \
        [regexp -line {^        I\(plate1, b\) <\+ ddt\(2e-15\*V\(plate1, b\)\);$} $text] \
        [regexp -line {^        V\(run1\) <\+ ddt\(1e-12\*I\(run1\)\);$} $text] \
        [regexp -line {^        V\(core1\) <\+ 1.5\*I\(core1\) \+ ddt\(1e-09\*I\(core1\) - 2e-11\*I\(core2\)\);$} $text] \
        [regexp -line {^    branch \(RF_IN, x_y\) core1;$} $text] \
        [regexp -line {^module block\(RF_IN, RF_OUT, GND\);$} $text]
} -result {1 1 1 1 1 1 1}

test veriloga-5.3 {a garbled element list is refused} -body {
    list [fails {veriloga::module b {{q a b 1}} {}} "*kind 'q' unknown"] \
        [fails {veriloga::module b {{r a b one}} {}} "*'one' is not a number"] \
        [fails {veriloga::module b {{r a b 0}} {}} "*is not above zero"] \
        [fails {veriloga::module b {{rl a b -1 1e-9}} {}} "*negative resistance*"] \
        [fails {veriloga::module b {{cores {a b c} {1} {{1e-9}}}} {}} "*do not match in size"] \
        [fails {veriloga::module b {} {}} "*holds no element"]
} -result {1 1 1 1 1 1}

cleanupTests
