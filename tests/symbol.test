# ============================================================================
# symbol.test    xschem symbol and testbench against the sp bench
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib devices.tcl]

set block     cps_5g8_n67
set library   [file join $root xschem]
set symbol    [file join $library $block.sym]
set testbench [file join $library ${block}_tb.sch]
set schematic [file join $root cells $block.spice]
set pex       [file join $root build pex $block.spice]
set pdk       [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set work      [file join $root build tests symbol]
file delete -force $work
file mkdir $work

# agreement of the two decks in dB
set tolerance 0.01
set figures {s21_fn_db s11_max_db}

# ---------------------------------------------------------------- helpers

proc slurp {path} {
    if {![file isfile $path]} {
        error "[string map [list $::root/ {}] $path] is missing"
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

# The kit's .spiceinit finds its files through $PDK_ROOT and $PDK, which
# need not be set, so a copy with both written out is placed in the deck's
# folder, where ngspice reads it.
proc spiceinit {pdk} {
    set text [slurp [file join $pdk ihp-sg13g2 libs.tech ngspice .spiceinit]]
    string map [list {$PDK_ROOT/$PDK} [file join $pdk ihp-sg13g2] {$PDK_ROOT} $pdk] $text
}

# ---------------------------------------------------------------- pins

# SPICE lines with their continuations joined
proc spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc subckt_pins {text cell} {
    set found {}
    foreach line [spice_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $cell} {
            lappend found [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
        }
    }
    if {[llength $found] != 1} {
        error "the netlist holds [llength $found] .subckt lines of $cell, not one"
    }
    lindex $found 0
}

# Pins are the boxes on xschem's pin layer 5. Every pin must carry a
# sim_pinnumber, because xschem sorts @pinlist by it where pins have one
# and takes the order of the file where they have none.
proc symbol_pins {text} {
    set numbered {}
    foreach line [split $text \n] {
        if {![regexp {^B\s+5\s} $line]} continue
        if {![regexp {^B\s+5(?:\s+[-+0-9.eE]+){4}\s+\{([^\}]*)\}\s*$} $line -> attributes]} {
            error "garbled pin line: $line"
        }
        if {![regexp {(?:^|\s)name=(\S+)} $attributes -> name]} {
            error "a pin without a name: $line"
        }
        if {![regexp {(?:^|\s)sim_pinnumber=(\d+)(?:\s|$)} $attributes -> number]} {
            error "pin $name has no sim_pinnumber"
        }
        lappend numbered [list $number $name]
    }
    if {![llength $numbered]} {
        error "the symbol holds no pin"
    }
    set numbers [lsort -integer [lmap pin $numbered {lindex $pin 0}]]
    set expected {}
    for {set i 1} {$i <= [llength $numbered]} {incr i} {
        lappend expected $i
    }
    if {$numbers ne $expected} {
        error "the sim_pinnumbers are [join $numbers ,], not 1 to [llength $numbered]"
    }
    lmap pin [lsort -integer -index 0 $numbered] {lindex $pin 1}
}

# value of one attribute of the symbol's K block
proc symbol_attribute {text name} {
    if {![regexp {(?:^|\n)K \{(.*?)\n\}} $text -> block]} {
        error "the symbol has no K block"
    }
    if {[regexp "(?:^|\\s)$name=\"(\[^\"\]*)\"" $block -> value]
            || [regexp "(?:^|\\s)$name=(\\S+)" $block -> value]} {
        return $value
    }
    error "the symbol's K block sets no $name"
}

# copy of the symbol with the sim_pinnumbers of two pins exchanged
proc swap_pins {text first second} {
    set pattern {(name=%s\s[^\}]*sim_pinnumber=)(\d+)}
    if {![regexp [format $pattern $first] $text -> - one] || ![regexp [format $pattern $second] $text -> - two]} {
        error "no numbered pins $first and $second"
    }
    regsub [format $pattern $first] $text "\\1$two" text
    regsub [format $pattern $second] $text "\\1$one" text
    return $text
}

proc rename_pin {text old new} {
    if {![regsub "name=$old\\s" $text "name=$new " text]} {
        error "no pin $old"
    }
    return $text
}

# ---------------------------------------------------------------- xschem

# Batch netlist with no X display and no rc file, the symbol's folder
# ahead of xschem's devices. xschem exits 0 when a symbol is not found and
# writes a comment in place of the instance, so that comment fails here.
proc netlist {schematic library folder {command xschem}} {
    global block
    file mkdir $folder
    set name [file rootname [file tail $schematic]].spice
    set path [file join $folder $name]
    file delete $path
    set libraries "[list $library]:\$XSCHEM_SHAREDIR/xschem_library/devices"
    if {[catch {
        exec {*}$command -n -s -q -x -r -i --tcl "set XSCHEM_LIBRARY_PATH $libraries" \
            -o $folder -N $name $schematic < /dev/null 2>@1
    } output]} {
        error "xschem failed on [file tail $schematic]: [lindex [split [string trim $output] \n] end]"
    }
    if {![file isfile $path]} {
        error "xschem wrote no netlist of [file tail $schematic]"
    }
    set text [slurp $path]
    if {[regexp -line {^\*.*IS MISSING.*$} $text line]} {
        error "xschem left out an instance: [string trim $line]"
    }
    set instances [regexp -all -inline -line "^xdut\\s.*\\s$block\\s*$" $text]
    if {[llength $instances] != 1} {
        error "the netlist holds [llength $instances] xdut lines of $block, not one"
    }
    return $text
}

# ---------------------------------------------------------------- decks

proc corner_head {title corner cell} {
    global root pdk
    set models [file join $pdk ihp-sg13g2 libs.tech ngspice models]
    list $title \
        ".lib $models/cornerRES.lib res_[devices::section $corner res]" \
        ".lib $models/cornerCAP.lib cap_[devices::section $corner cap]" \
        ".temp 27" \
        ".include [file join $root models spiral.lib]" \
        ".include $cell"
}

# sp bench, its own lines after the corner libraries and the cell
proc bench_deck {corner cell} {
    global root
    set bench [split [slurp [file join $root benches sp.sp]] \n]
    join [concat [corner_head [lindex $bench 0] $corner $cell] [lrange $bench 1 end]] \n
}

# xschem's netlist with the sp bench's analysis and measurements
proc xschem_deck {corner cell text} {
    global root block
    set bench [split [slurp [file join $root benches sp.sp]] \n]
    set first [lsearch -regexp $bench {^\.control}]
    set last [lsearch -regexp $bench {^\.endc}]
    if {$first < 0 || $last < $first} {
        error "the sp bench holds no .control block"
    }
    set body [lsearch -all -inline -not -regexp [split $text \n] {^\.(?:end|END)\s*$}]
    set head [corner_head "* ${block}_tb S-parameters from the xschem netlist" $corner $cell]
    join [concat $head $body [lrange $bench $first $last] .end] \n
}

# Runs one deck in its own folder, where ngspice reads the .spiceinit.
proc simulate {folder deck} {
    global pdk
    file mkdir $folder
    spill [file join $folder .spiceinit] [spiceinit $pdk]
    set path [file join $folder sp.sp]
    spill $path $deck
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $path 2>@1} output]
    cd $here
    spill [file join $folder sp.out] $output
    if {$status} {
        error "ngspice failed on [file tail $folder]: [lindex [split [string trim $output] \n] end]"
    }
    return $output
}

# each named figure as ngspice printed it, exactly once and as a number
proc bench_values {output names} {
    set values {}
    foreach name $names {
        set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $output]
        if {![llength $found]} {
            error "ngspice printed no $name"
        }
        if {[llength $found] > 2} {
            error "ngspice printed $name [expr {[llength $found]/2}] times"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value]} {
            error "ngspice printed $name as '$value', not a number"
        }
        dict set values $name $value
    }
    return $values
}

# ---------------------------------------------------------------- comparison

proc agrees {reference value} {
    global tolerance
    foreach figure [list $reference $value] {
        if {![string is double -strict $figure]} {
            error "'$figure' is not a figure"
        }
    }
    expr {abs($reference - $value) <= $tolerance}
}

proc misses {reference values} {
    global figures
    set missed {}
    foreach name $figures {
        if {![agrees [dict get $reference $name] [dict get $values $name]]} {
            lappend missed $name
        }
    }
    return $missed
}

proc report {label reference values} {
    global figures
    foreach name $figures {
        puts [format "%-10s %-12s sp bench %9.4f dB  xschem %9.4f dB  gap %8.4f dB" $label $name \
            [dict get $reference $name] [dict get $values $name] \
            [expr {[dict get $values $name] - [dict get $reference $name]}]]
    }
}

# ---------------------------------------------------------------- runs

# reference, the committed symbol and a copy with RF_IN and RF_OUT swapped
set problem ""
set reference {}
set drawn {}
set swapped {}
set netlists {}
if {[catch {
    if {![file isfile $pex]} {
        error "build/pex/$block.spice is missing, run make"
    }
    set reference [bench_values [simulate [file join $work reference] [bench_deck typical $pex]] $figures]

    dict set netlists drawn [netlist $testbench $library [file join $work drawn]]
    set deck [xschem_deck typical $pex [dict get $netlists drawn]]
    set drawn [bench_values [simulate [file join $work drawn] $deck] $figures]

    set copy [file join $work swapped]
    file mkdir $copy
    file copy $testbench $copy
    spill [file join $copy $block.sym] [swap_pins [slurp $symbol] RF_IN RF_OUT]
    dict set netlists swapped [netlist [file join $copy [file tail $testbench]] $copy $copy]
    set deck [xschem_deck typical $pex [dict get $netlists swapped]]
    set swapped [bench_values [simulate $copy $deck] $figures]
} message]} {
    set problem $message
}

proc ran {} {
    if {$::problem ne ""} {
        error $::problem
    }
}

# ---------------------------------------------------------------- symbol pins

test symbol-1.1 {the symbol's pins and their order equal the schematic's .subckt line} -body {
    set pins [symbol_pins [slurp $symbol]]
    set subckt [subckt_pins [slurp $schematic] $block]
    puts "symbol $pins, schematic $subckt"
    expr {$pins eq $subckt}
} -result 1

test symbol-1.2 {the symbol is a subcircuit netlisted by its pin list} -body {
    set text [slurp $symbol]
    list [symbol_attribute $text type] [symbol_attribute $text format]
} -result {subcircuit {@name @pinlist @symname}}

test symbol-1.3 {a symbol with RF_IN and RF_OUT swapped differs from the .subckt line} -body {
    set pins [symbol_pins [swap_pins [slurp $symbol] RF_IN RF_OUT]]
    list $pins [expr {$pins eq [subckt_pins [slurp $schematic] $block]}]
} -result {{RF_OUT RF_IN GND} 0}

test symbol-1.4 {a symbol with a renamed pin differs from the .subckt line} -body {
    set pins [symbol_pins [rename_pin [slurp $symbol] GND VSS]]
    list $pins [expr {$pins eq [subckt_pins [slurp $schematic] $block]}]
} -result {{RF_IN RF_OUT VSS} 0}

test symbol-1.5 {a pin without a sim_pinnumber fails} -body {
    symbol_pins "B 5 -2.5 -2.5 2.5 2.5 {name=A dir=inout sim_pinnumber=1}\nB 5 7.5 -2.5 12.5 2.5 {name=B dir=inout}\n"
} -returnCodes error -result {pin B has no sim_pinnumber}

test symbol-1.6 {a sim_pinnumber given twice fails} -body {
    symbol_pins "B 5 0 0 5 5 {name=A sim_pinnumber=1}\nB 5 10 0 15 5 {name=B sim_pinnumber=1}\n"
} -returnCodes error -result {the sim_pinnumbers are 1,1, not 1 to 2}

test symbol-1.7 {pins are read by number, not by line} -body {
    symbol_pins "B 5 0 0 5 5 {name=B sim_pinnumber=2}\nB 5 10 0 15 5 {name=A sim_pinnumber=1}\n"
} -result {A B}

test symbol-1.8 {a garbled pin line fails} -body {
    symbol_pins "B 5 0 0 5 {name=A sim_pinnumber=1}\n"
} -returnCodes error -result {garbled pin line: B 5 0 0 5 {name=A sim_pinnumber=1}}

test symbol-1.9 {a symbol without pins fails} -body {
    symbol_pins "L 4 0 0 10 0 {}\n"
} -returnCodes error -result {the symbol holds no pin}

test symbol-1.10 {a .subckt line continued on the next line is read whole} -body {
    subckt_pins ".subckt $block RF_IN\n+ RF_OUT GND w=1u\nr1 RF_IN RF_OUT 1\n.ends\n" $block
} -result {RF_IN RF_OUT GND}

test symbol-1.11 {a netlist without the cell's .subckt line fails} -body {
    subckt_pins ".subckt other A B\n.ends\n" $block
} -returnCodes error -result "the netlist holds 0 .subckt lines of $block, not one"

test symbol-1.12 {a missing symbol fails} -body {
    slurp [file join $library nosuch.sym]
} -returnCodes error -result {xschem/nosuch.sym is missing}

# ---------------------------------------------------------------- testbench against the sp bench

test symbol-2.1 {xschem places the block between the two ports} -body {
    ran
    lindex [regexp -inline -line {^xdut\s.*$} [dict get $netlists drawn]] 0
} -result "xdut rf_in rf_out GND $block"

test symbol-2.2 "S21 at 5.8 GHz of the xschem testbench agrees with the sp bench within $tolerance dB" -body {
    ran
    report drawn $reference $drawn
    agrees [dict get $reference s21_fn_db] [dict get $drawn s21_fn_db]
} -result 1

test symbol-2.3 "the in-band peak of S11 of the xschem testbench agrees with the sp bench within $tolerance dB" -body {
    ran
    agrees [dict get $reference s11_max_db] [dict get $drawn s11_max_db]
} -result 1

# The block is passive and so reciprocal, so S21 is blind to swapped RF
# pins. S11 is not, because the two NGD branches differ in their runs.
test symbol-2.4 {a copy with RF_IN and RF_OUT swapped connects the ports the other way} -body {
    ran
    lindex [regexp -inline -line {^xdut\s.*$} [dict get $netlists swapped]] 0
} -result "xdut rf_out rf_in GND $block"

test symbol-2.5 {the comparison misses on the swapped copy by S11, ten times its tolerance or more} -body {
    ran
    report swapped $reference $swapped
    set gap [expr {abs([dict get $swapped s11_max_db] - [dict get $reference s11_max_db])}]
    list [misses $reference $swapped] [expr {$gap >= 10*$tolerance}]
} -result {s11_max_db 1}

# ---------------------------------------------------------------- failures

test symbol-3.1 {a gap just past the tolerance fails, in both orders} -body {
    list [agrees -6.0 -6.01] [agrees -6.0 -6.0101] [agrees -6.0101 -6.0]
} -result {1 0 0}

test symbol-3.2 {the comparison names each figure that misses, taking either side first} -body {
    set low  {s21_fn_db -6.00 s11_max_db -12.0}
    set high {s21_fn_db -6.00 s11_max_db -11.9}
    list [misses $low $high] [misses $high $low]
} -result {s11_max_db s11_max_db}

test symbol-3.3 {a garbled figure fails} -body {
    agrees -6.0 -6-0
} -returnCodes error -result {'-6-0' is not a figure}

test symbol-3.4 {ngspice output without a figure fails} -body {
    bench_values "s21_fn_db = -6.1\n" {s21_fn_db s11_max_db}
} -returnCodes error -result {ngspice printed no s11_max_db}

test symbol-3.5 {a figure printed twice fails} -body {
    bench_values "s21_fn_db = -6.1\ns21_fn_db = -6.2\n" {s21_fn_db}
} -returnCodes error -result {ngspice printed s21_fn_db 2 times}

test symbol-3.6 {an xschem failure fails} -body {
    netlist $testbench $library [file join $work failing] false
} -returnCodes error -match glob -result "xschem failed on ${block}_tb.sch*"

test symbol-3.7 {an xschem run that writes no netlist fails} -body {
    netlist $testbench $library [file join $work silent] true
} -returnCodes error -result "xschem wrote no netlist of ${block}_tb.sch"

test symbol-3.8 {a testbench whose symbol is not found fails} -body {
    set copy [file join $work unfound]
    file mkdir $copy
    file copy -force $testbench $copy
    netlist [file join $copy [file tail $testbench]] $copy $copy
} -returnCodes error -result "xschem left out an instance: *  xdut -  $block  IS MISSING !!!!"

test symbol-3.9 {a missing testbench fails} -body {
    netlist [file join $library nosuch_tb.sch] $library [file join $work absent]
} -returnCodes error -match glob -result {xschem failed on nosuch_tb.sch*}

test symbol-3.10 {an ngspice failure fails} -body {
    simulate [file join $work broken] "* broken\nxbad a b nosuchcell\n.end\n"
} -returnCodes error -match glob -result {ngspice failed on broken: *}

cleanupTests
