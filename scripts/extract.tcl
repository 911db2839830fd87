# ============================================================================
# extract.tcl    own R-C extraction of cps_5g8_n67 for sign-off
# ============================================================================

package require Tcl 8.6
package require json

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "extract: $message"
    exit 1
}

proc read_json {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} data]} {
        fail "$path is not JSON: $data"
    }
    return $data
}

# SPICE number with an optional scale suffix
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> value suffix]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    expr {$value*[dict get $scales [string tolower $suffix]]}
}

# ---------------------------------------------------------------- magic

# Extracts one cell with coupling capacitance and returns the raw netlist.
#   source: {mag FOLDER} or {gds FILE}
proc run_magic {source cell work} {
    global env
    file delete -force $work
    file mkdir $work
    lassign $source kind path
    if {$kind eq "mag"} {
        set path [file normalize $path]
    }
    switch -- $kind {
        mag     { set load "path search $path\nload $cell -silent" }
        script  { set load $path }
        default { fail "unknown source $kind" }
    }
    set channel [open [file join $work extract.tcl] w]
    puts $channel [string map [list @LOAD@ $load @CELL@ $cell] {
@LOAD@
select top cell
extract do capacitance
extract do coupling
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice rthresh infinite
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice scale off
ext2spice -o @CELL@.spice
quit -noprompt
}]
    close $channel
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set rc $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

    # The time-out is some fifty times Magic's normal run and below the make
    # step's own, so a hang fails here, with its name.
    set limit 600
    set log [file join $work magic.log]
    set command "cd '$work' && exec timeout --kill-after=10 $limit magic -dnull -noconsole -rcfile '$rc' extract.tcl"
    if {[catch {exec sh -c "$command < /dev/null > magic.log 2>&1"} message options]} {
        lassign [dict get $options -errorcode] failure process code
        if {$failure eq "CHILDSTATUS" && $code in {124 137}} {
            fail "magic ran past its $limit s time-out, see $log"
        }
        fail "magic failed, see $log: $message"
    }
    set raw [file join $work $cell.spice]
    if {![file readable $raw]} {
        fail "magic wrote no netlist, see $log"
    }
    return $raw
}

# ---------------------------------------------------------------- parse

# dict: ports, devices (word lists), caps ({a b farad})
proc parse_raw {raw} {
    set channel [open $raw]
    set text [read $channel]
    close $channel
    set text [string map {"\n+" " "} $text]
    set ports {}
    set devices {}
    set caps {}
    set subckt 0
    foreach line [split $text \n] {
        # Magic marks some nodes with a trailing "$ **FLOATING" comment
        set line [string trim [regsub {\$.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        switch -glob -- $head {
            .subckt { set ports [lrange $words 2 end]; incr subckt }
            .ends   {}
            .end    {}
            c* {
                if {[llength $words] != 4} {
                    fail "capacitor line not understood: $line"
                }
                lassign $words name a b value
                if {[catch {spice_number $value} c]} {
                    fail "capacitor value not understood: $line"
                }
                lappend caps [list $a $b $c]
            }
            x* { lappend devices $words }
            default {
                fail "extracted line not understood: $line"
            }
        }
    }
    if {$subckt != 1} {
        fail "expected one subcircuit in $raw, found $subckt"
    }
    dict create ports $ports devices $devices caps $caps
}

# ---------------------------------------------------------------- spiral alone

# One spiral's extraction view in a labelled wrapper: prints each half's
# capacitance to everything but the other half, and half to half, in fF.
proc spiral_halves {gds facts work} {
    set name [dict get $facts name]
    set la [dict get $facts la_end]
    set lb [dict get $facts lb_end]
    set ring [expr {([dict get $facts ring_inner_apothem] + [dict get $facts ring_outer_apothem])/2.0}]
    set body "gds readonly true\ngds read [file normalize $gds]\nunits microns\nload ${name}_wrap -silent\n"
    append body "box values 0um 0um 0um 0um\ngetcell ${name}_ext 0 child 0 0 parent 0um 0um\n"
    foreach {text layer x y} [list LA m7 [dict get $la x] [dict get $la y] LB m7 [dict get $lb x] [dict get $lb y] \
            GND m2 0.0 $ring] {
        append body [format "box values %.3fum %.3fum %.3fum %.3fum\npaint %s\nlabel %s c %s\nport make\n" \
            [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}] $layer $text $layer]
    }
    set netlist [parse_raw [run_magic [list script $body] ${name}_wrap $work]]
    set result [dict create LA 0.0 LB 0.0 between 0.0]
    foreach cap [dict get $netlist caps] {
        lassign $cap a b c
        if {[lsort [list $a $b]] eq {LA LB}} {
            dict set result between [expr {[dict get $result between] + $c}]
            continue
        }
        foreach half {LA LB} {
            if {$half in [list $a $b]} {
                dict set result $half [expr {[dict get $result $half] + $c}]
            }
        }
    }
    foreach key {LA LB between} {
        puts [format "%s_c_ff = %.3f" [string tolower $key] [expr {[dict get $result $key]*1e15}]]
    }
    return $result
}

# ---------------------------------------------------------------- block

set block cps_5g8_n67
set view ""
set out ""
set spirals ""
set place ""
set raw ""
set spiral ""
foreach {option value} $argv {
    switch -- $option {
        --block   { set block $value }
        --view    { set view $value }
        --out     { set out $value }
        --spirals { set spirals $value }
        --place   { set place $value }
        --raw     { set raw $value }
        --spiral  { set spiral $value }
        default   { fail "unknown option $option" }
    }
}
if {[llength $argv] % 2} {
    fail "options come in pairs: $argv"
}

# a spiral cell alone: GDS beside its JSON facts
if {$spiral ne ""} {
    set facts [read_json [file rootname $spiral].json]
    if {![file readable $spiral]} {
        fail "cannot read $spiral"
    }
    spiral_halves $spiral $facts [file join $root build pex work_[dict get $facts name]]
    exit 0
}
if {$view eq ""}    { set view [file join $root build mag] }
if {$out eq ""}     { set out [file join $root build pex $block.spice] }
if {$spirals eq ""} { set spirals [file join $root build checks spiral.json] }
if {$place eq ""}   { set place [file join $root build gds $block.place.json] }
set placement [read_json $place]
set measured [read_json $spirals]

if {$raw eq ""} {
    if {![file readable [file join $view ${block}_ext.mag]]} {
        fail "cannot read [file join $view ${block}_ext.mag]"
    }
    set raw [run_magic [list mag $view] ${block}_ext [file join [file dirname $out] work_$block]]
} elseif {![file readable $raw]} {
    fail "cannot read $raw"
}
set netlist [parse_raw $raw]
foreach port {RF_IN RF_OUT GND} {
    if {$port ni [dict get $netlist ports]} {
        fail "port $port missing from the extracted cell (ports: [dict get $netlist ports])"
    }
}
if {![llength [dict get $netlist devices]]} {
    fail "no devices extracted"
}

# terminal nets of each spiral in the extraction view; an open LB is
# labelled and joins GND here
set spiral_nets {
    xlp  {RF_IN RF_OUT}
    xln1 {ngd1_r xln1_lb}
    xln2 {ngd2_r xln2_lb}
}

# The substrate is tied to GND by the rings' ties, which the kit deck
# sees; Magic leaves its substrate node apart, so it joins GND here.
set rename {xln1_lb GND xln2_lb GND sub GND}

# half-to-half capacitance of each spiral goes, because the model's Cw holds it
set kept {}
set removed {}
foreach name [dict keys $spiral_nets] {
    dict set removed $name 0.0
}
foreach cap [dict get $netlist caps] {
    lassign $cap a b c
    set drop ""
    dict for {name nets} $spiral_nets {
        if {[lsort $nets] eq [lsort [list $a $b]]} {
            set drop $name
        }
    }
    if {$drop ne ""} {
        dict set removed $drop [expr {[dict get $removed $drop] + $c}]
        continue
    }
    if {[dict exists $rename $a]} { set a [dict get $rename $a] }
    if {[dict exists $rename $b]} { set b [dict get $rename $b] }
    if {$a eq $b} continue
    lappend kept [list $a $b $c]
}
# Nets that reach no device or port: shield fingers whose 45 degree join to
# the ring Magic loses (checks/shield.py checks the join in the drawn
# layout) go to GND; anything else is dropped and reported.
set reached [list RF_IN RF_OUT GND]
foreach words [dict get $netlist devices] {
    foreach word [lrange $words 1 end] {
        if {![string match *=* $word]} {
            lappend reached [expr {[dict exists $rename $word] ? [dict get $rename $word] : $word}]
        }
    }
}
dict for {name nets} $spiral_nets {
    foreach net $nets {
        lappend reached [expr {[dict exists $rename $net] ? [dict get $rename $net] : $net}]
    }
}
set tied 0
set dropped 0.0
set connected {}
foreach cap $kept {
    lassign $cap a b c
    set skip 0
    foreach end {a b} {
        set net [set $end]
        if {$net in $reached} continue
        if {[string match *_shield_sector_* $net]} {
            set $end GND
            incr tied
        } else {
            set skip 1
        }
    }
    if {$skip} {
        set dropped [expr {$dropped + $c}]
        continue
    }
    if {$a ne $b} {
        lappend connected [list $a $b $c]
    }
}
set kept $connected
puts [format "extract: %d floating shield finger ends tied to GND, %.2f fF on other floating nets dropped" $tied [expr {$dropped*1e15}]]

dict for {name value} $removed {
    puts [format "extract: %-5s half-to-half capacitance %.2f fF removed" $name [expr {$value*1e15}]]
}

# measured geometry of each spiral, matched to the placement by centre
set lines {}
set instances [dict get $placement instances]
set found {}
if {![dict exists $measured spirals]} {
    fail "$spirals holds no spirals"
}
foreach item [dict get $measured spirals] {
    lassign [dict get $item centre] cx cy
    set best ""
    dict for {name origin} $instances {
        if {hypot($cx - [lindex $origin 0], $cy - [lindex $origin 1]) < 1.0} {
            set best $name
        }
    }
    if {$best eq ""} {
        fail "spiral at $cx $cy matches no placed instance"
    }
    if {$best in $found} {
        fail "two spirals measured at instance $best"
    }
    if {![dict exists $spiral_nets $best]} {
        fail "placed instance $best is no spiral of $block"
    }
    lappend found $best
    lassign [dict get $spiral_nets $best] la lb
    if {[dict exists $rename $lb]} { set lb [dict get $rename $lb] }
    lappend lines [format "%s %s %s GND inductor2 w=%.4gu s=%.4gu d=%.5gu nr_r=%d oxide=0 feed=%.4gu" \
        $best $la $lb [dict get $item w] [dict get $item s] [dict get $item d] [dict get $item nr_r] \
        [dict get $placement runs $best]]
}
foreach name [dict keys $spiral_nets] {
    if {$name ni $found} {
        fail "no measured spiral for instance $name"
    }
}

# ---------------------------------------------------------------- write

file mkdir [file dirname $out]
set channel [open $out w]
puts $channel "* [string repeat = 76]"
puts $channel "* [file tail $out]    extracted $block for sign-off"
puts $channel "* [string repeat = 76]"
puts $channel "* Written by scripts/extract.tcl from the Magic view ${block}_ext."
puts $channel ""
puts $channel ".subckt $block RF_IN RF_OUT GND"
foreach line $lines {
    puts $channel $line
}
foreach words [dict get $netlist devices] {
    set mapped {}
    foreach word $words {
        if {[dict exists $rename $word]} { set word [dict get $rename $word] }
        lappend mapped $word
    }
    puts $channel [join $mapped " "]
}
set k 0
set total 0.0
foreach cap $kept {
    lassign $cap a b c
    puts $channel [format "c%d %s %s %.4gf" [incr k] $a $b [expr {$c*1e15}]]
    set total [expr {$total + $c}]
}
puts $channel ".ends $block"
close $channel
puts [format "extract: %d devices, %d capacitors, %.1f fF, written to %s" \
    [expr {[llength [dict get $netlist devices]] + [llength $lines]}] [llength $kept] [expr {$total*1e15}] $out]
