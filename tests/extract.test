# ============================================================================
# extract.test    own extraction of cps_5g8_n67
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib spiral.tcl]
set script [file join $root scripts extract.tcl]
set pex [file join $root build pex cps_5g8_n67.spice]
set work [file join $root build tests extract]
file mkdir $work

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spice_value {text} {
    set scales {u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    regexp {^([-+0-9.eE]+)([unpf]?)$} $text -> value suffix
    expr {$value*($suffix eq "" ? 1.0 : [dict get $scales $suffix])}
}

# inductor2 lines as dicts: name la lb and parameters
proc spirals_of {text} {
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^(x\S+) (\S+) (\S+) (\S+) inductor2 (.*)$} $line -> name la lb sub params]} continue
        set d [dict create name $name la $la lb $lb]
        foreach pair $params {
            lassign [split $pair =] key value
            dict set d $key $value
        }
        lappend result $d
    }
    return $result
}

set text [read_text $pex]

test extract-1.1 {three spirals, each with oxide=0} -body {
    lmap s [spirals_of $text] {dict get $s oxide}
} -result {0 0 0}

# caps as {a b farad} from a netlist text
proc caps_of {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^c\S* (\S+) (\S+) (\S+)} $line -> a b value]} {
            regsub {f$} $value {e-15} value
            lappend result [list $a $b $value]
        }
    }
    return $result
}

proc total_on {caps net {except ""}} {
    set total 0.0
    foreach cap $caps {
        lassign $cap a b c
        if {$net ni [list $a $b] || ($except ne "" && $except in [list $a $b])} continue
        set total [expr {$total + $c}]
    }
    return $total
}

test extract-1.2 {no capacitor joins the two terminals of the pi-cell spiral} -body {
    lmap cap [caps_of $text] {
        if {[lsort [lrange $cap 0 1]] ne {RF_IN RF_OUT}} continue
        set cap
    }
} -result {}

# An NGD spiral's LB is GND, so its half-to-half capacitance is checked
# against the raw extraction, where the LB half is a net of its own.
set raw [read_text [file join $root build pex work_cps_5g8_n67 cps_5g8_n67_ext.spice]]
foreach index {1 2} {
    test extract-1.2.$index "NGD spiral $index loses exactly its half-to-half capacitance" -body {
        set rawcaps [caps_of $raw]
        set pair [total_on $rawcaps ngd${index}_r]
        set half [expr {$pair - [total_on $rawcaps ngd${index}_r xln${index}_lb]}]
        set kept [total_on [caps_of $text] ngd${index}_r]
        # capacitors to floating nets (under 0.5 fF here) are dropped too
        list [expr {$half > 1e-15}] [expr {abs($kept - ($pair - $half)) < 0.5e-15}]
    } -result {1 1}
}

test extract-1.3 {measured geometry equals the schematic's within 1 %} -body {
    set schematic [spirals_of [read_text [file join $root cells cps_5g8_n67.spice]]]
    set bad {}
    foreach s [spirals_of $text] {
        set name [dict get $s name]
        set ref [lsearch -inline -index 1 $schematic $name]
        foreach key {w s d} {
            set a [spice_value [dict get $s $key]]
            set b [spice_value [dict get $ref $key]]
            if {abs($a/$b - 1.0) > 0.01} {
                lappend bad "$name $key $a $b"
            }
        }
        if {[dict get $s nr_r] != [dict get $ref nr_r]} {
            lappend bad "$name nr_r"
        }
    }
    set bad
} -result {}

test extract-1.4 {every spiral's feed is its placed run} -body {
    package require json
    set place [json::json2dict [read_text [file join $root build gds cps_5g8_n67.place.json]]]
    set bad {}
    foreach s [spirals_of $text] {
        set name [dict get $s name]
        if {abs([spice_value [dict get $s feed]]*1e6 - [dict get $place runs $name]) > 0.1} {
            lappend bad $name
        }
    }
    set bad
} -result {}

# each half of a spiral alone against the model's Cox/2
foreach key {lp ln} {
    set gds [file join $root build gds cps_5g8_n67_$key.gds]
    set output [exec tclsh $script --spiral $gds]
    package require json
    set facts [json::json2dict [read_text [file rootname $gds].json]]
    set model [spiral::model [expr {[dict get $facts w]*1e-6}] [expr {[dict get $facts s]*1e-6}] \
        [expr {[dict get $facts d]*1e-6}] [dict get $facts turns] 1]
    set half [expr {[dict get $model Cox]/2.0*1e15}]
    foreach side {la lb} {
        regexp "${side}_c_ff = (\\S+)" $output -> value
        test extract-2.$key.$side "half $side of $key within a factor of 1.5 of Cox/2 ($half fF)" -body {
            expr {$value > $half/1.5 && $value < $half*1.5}
        } -result 1
    }
    test extract-2.$key.between "half-to-half capacitance of $key is found and positive" -body {
        regexp {between_c_ff = (\S+)} $output -> value
        expr {$value > 0.0}
    } -result 1

    # hand value: facing length of the two halves times the sidewall coefficient
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
    set hand [exec $python [file join $root studies spiral_facing.py] --w [dict get $facts w] \
        --s [dict get $facts s] --d [dict get $facts d] --turns [dict get $facts turns]]
    test extract-2.$key.hand "half-to-half capacitance of $key within a factor of 2 of the hand value" -body {
        regexp {between_c_ff = (\S+)} $output -> value
        regexp {between_hand_ff = (\S+)} $hand -> expected
        expr {$value > $expected/2.0 && $value < $expected*2.0}
    } -result 1
}

# ---------------------------------------------------------------- bad input

foreach {name file message} {
    garbled extract_raw_garbled.spice {extracted line not understood*}
    badcap  extract_raw_badcap.spice  {capacitor value not understood*}
    noport  extract_raw_noport.spice  {port GND missing*}
} {
    test extract-3.$name "raw netlist $file fails" -body {
        set status [catch {exec tclsh $script --raw [file join $root tests cases $file] \
            --out [file join $work $name.spice]} message]
        list $status [string match "*$message" [lindex [split $message \n] end]] \
            [file exists [file join $work $name.spice]]
    } -result {1 1 0}
}

test extract-3.missing "a missing placement file fails" -body {
    set status [catch {exec tclsh $script --place [file join $work none.json] --out [file join $work x.spice]} message]
    list $status [string match {*cannot read*none.json*} $message]
} -result {1 1}

test extract-3.odd "an option without its value fails" -body {
    catch {exec tclsh $script --out} message
    string match {*options come in pairs*} $message
} -result 1

cleanupTests
