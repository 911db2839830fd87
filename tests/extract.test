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
    if {![regexp {^([-+0-9.eE]+)([unpf]?)$} $text -> value suffix] || ![string is double -strict $value]} {
        error "unparsed value \"$text\""
    }
    expr {$value*($suffix eq "" ? 1.0 : [dict get $scales $suffix])}
}

# One "name = value" line of a tool's output. A figure that is missing,
# given twice or not a number fails the test that reads it.
proc figure {output name} {
    set found [regexp -all -inline -line "^$name = (.*)\$" $output]
    if {![llength $found]} {
        error "no $name line in the output"
    }
    if {[llength $found] > 2} {
        error "$name is given [expr {[llength $found] / 2}] times in the output"
    }
    set value [string trim [lindex $found 1]]
    if {![string is double -strict $value]} {
        error "$name = $value is not a number"
    }
    return $value
}

# output of a command, or the error that stopped it
proc output_of {args} {
    if {[catch {exec {*}$args} output]} {
        return "failed: [lindex [split $output \n] end]"
    }
    return $output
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
    set caps [caps_of $text]
    set joined [lmap cap $caps {
        if {[lsort [lrange $cap 0 1]] ne {RF_IN RF_OUT}} continue
        set cap
    }]
    list [expr {[llength $caps] > 0}] $joined
} -result {1 {}}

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

test extract-1.4 {every spiral's feed is its placed run} -body {
    package require json
    set place [json::json2dict [read_text [file join $root build gds cps_5g8_n67.place.json]]]
    set spirals [spirals_of $text]
    set bad {}
    foreach s $spirals {
        set name [dict get $s name]
        if {abs([spice_value [dict get $s feed]]*1e6 - [dict get $place runs $name]) > 0.1} {
            lappend bad $name
        }
    }
    list [llength $spirals] $bad
} -result {3 {}}

# each half of a spiral alone against the model's Cox/2
package require json
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
foreach key {lp ln} {
    set gds [file join $root build gds cps_5g8_n67_$key.gds]
    set halves($key) [output_of tclsh $script --spiral $gds]
    set facts [json::json2dict [read_text [file rootname $gds].json]]
    set model [spiral::model [expr {[dict get $facts w]*1e-6}] [expr {[dict get $facts s]*1e-6}] \
        [expr {[dict get $facts d]*1e-6}] [dict get $facts turns] 1]
    set cox_half($key) [expr {[dict get $model Cox]/2.0*1e15}]
    foreach side {la lb} {
        test extract-2.$key.$side "half $side of $key within a factor of 1.5 of Cox/2 ($cox_half($key) fF)" -body {
            set value [figure $halves($key) ${side}_c_ff]
            expr {$value > $cox_half($key)/1.5 && $value < $cox_half($key)*1.5}
        } -result 1
    }
    test extract-2.$key.between "half-to-half capacitance of $key is found and positive" -body {
        expr {[figure $halves($key) between_c_ff] > 0.0}
    } -result 1

    # hand value: facing length of the two halves times the sidewall coefficient
    set hand_output($key) [output_of $python [file join $root studies spiral_facing.py] --w [dict get $facts w] \
        --s [dict get $facts s] --d [dict get $facts d] --turns [dict get $facts turns]]
    test extract-2.$key.hand "half-to-half capacitance of $key within a factor of 2 of the hand value" -body {
        set value [figure $halves($key) between_c_ff]
        set expected [figure $hand_output($key) between_hand_ff]
        expr {$value > $expected/2.0 && $value < $expected*2.0}
    } -result 1
}

# ---------------------------------------------------------------- figure reader

test extract-4.1 {a figure is read from its own line} -body {
    set output "la_c_ff = 76.243\nlb_c_ff = 74.108\nbetween_c_ff = 5.784"
    list [figure $output la_c_ff] [figure $output lb_c_ff] [figure $output between_c_ff]
} -result {76.243 74.108 5.784}

test extract-4.2 {output with only la_c_ff fails the reading of lb_c_ff} -body {
    figure "la_c_ff = 76.243" lb_c_ff
} -returnCodes error -result {no lb_c_ff line in the output}

test extract-4.3 {a figure given twice fails} -body {
    figure "la_c_ff = 76.243\nla_c_ff = 1.0" la_c_ff
} -returnCodes error -result {la_c_ff is given 2 times in the output}

test extract-4.4 {a garbled figure fails} -body {
    figure "between_c_ff = 5.7.84" between_c_ff
} -returnCodes error -result {between_c_ff = 5.7.84 is not a number}

test extract-4.5 {a name inside a longer one is not read} -body {
    figure "xla_c_ff = 1.0\nla_c_ffx = 2.0" la_c_ff
} -returnCodes error -result {no la_c_ff line in the output}

test extract-4.6 {a failed run gives no figure} -body {
    figure [output_of tclsh $script --spiral [file join $work none.gds]] la_c_ff
} -returnCodes error -result {no la_c_ff line in the output}

# ---------------------------------------------------------------- magic time-out

# A copy of the script with a 2 s time-out runs a Magic that only sleeps.
test extract-5.1 {a hung Magic fails the extraction with its name} -body {
    set copy [file join $work hang]
    file delete -force $copy
    file mkdir [file join $copy scripts] [file join $copy bin]
    set source [read_text $script]
    set shortened [string map {"set limit 600\n" "set limit 2\n"} $source]
    if {$shortened eq $source} {
        error "no time-out of 600 s in scripts/extract.tcl"
    }
    set channel [open [file join $copy scripts extract.tcl] w]
    puts -nonewline $channel $shortened
    close $channel
    set channel [open [file join $copy bin magic] w]
    puts $channel "#!/bin/sh\nexec sleep 60"
    close $channel
    file attributes [file join $copy bin magic] -permissions 0755
    set gds [file join $root build gds cps_5g8_n67_lp.gds]
    set status [catch {exec env PATH=[file join $copy bin]:$::env(PATH) \
        tclsh [file join $copy scripts extract.tcl] --spiral $gds} message]
    list $status [string match "extract: magic ran past its 2 s time-out, see *magic.log" $message]
} -result {1 1}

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
