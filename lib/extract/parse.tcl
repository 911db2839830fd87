# ============================================================================
# parse.tcl    reading the extraction's inputs and Magic's netlists
# ============================================================================

package require json

# SPICE numbers and the effective resistance of a network are the
# parasitics file's own
source [file join [file dirname [file dirname [file normalize [info script]]]] parasitics.tcl]

# substrate node of Magic's netlists
set substrate_names {sub}

# ---------------------------------------------------------------- files

# An error when the procedures are loaded as a library (the tests), else
# the message and exit status 1.
proc fail {message} {
    if {[info exists ::extract_library]} {
        error "extract: $message"
    }
    puts stderr "extract: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc read_json {path} {
    set text [read_text $path]
    if {[catch {json::json2dict $text} data]} {
        fail "$path is not JSON: $data"
    }
    return $data
}

# ---------------------------------------------------------------- netlists

# Magic's netlist as a dict of ports, devices (word lists), caps ({a b
# farad}) and resistors ({a b ohm}). A resistor is an error unless allowed.
proc parse_raw {raw {allow_resistors 0}} {
    set text [string map {"\n+" " "} [read_text $raw]]
    set ports {}
    set devices {}
    set caps {}
    set resistors {}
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
                if {[catch {parasitics::number $value} c]} {
                    fail "capacitor value not understood: $line"
                }
                lappend caps [list $a $b $c]
            }
            r* {
                if {!$allow_resistors} {
                    fail "resistor in a C-only netlist: $line"
                }
                if {[llength $words] != 4} {
                    fail "resistor line not understood: $line"
                }
                lassign $words name a b value
                if {[catch {parasitics::number $value} r] || $r < 0} {
                    fail "resistor value not understood: $line"
                }
                lappend resistors [list $a $b $r]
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
    dict create ports $ports devices $devices caps $caps resistors $resistors
}

# extresist's patch file as a dict of nodes (name to a list of {cap x y})
# and resistors ({a b ohm})
proc parse_resext {path} {
    set nodes {}
    set resistors {}
    set scale 0
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^scale (\S+) (\S+) (\S+)$} $line]} {
            incr scale
            continue
        }
        if {[regexp {^killnode "[^"]+"$} $line] || [regexp {^device } $line]} continue
        if {[regexp {^rnode "([^"]+)" \S+ (\S+) (-?\d+) (-?\d+) \S+$} $line -> name cap x y]} {
            if {![string is double -strict $cap]} {
                fail "resistance extraction node not understood: $line"
            }
            dict lappend nodes $name [list $cap $x $y]
            continue
        }
        if {[regexp {^resist "([^"]+)" "([^"]+)" (\S+)$} $line -> a b value]} {
            if {![string is double -strict $value] || $value < 0} {
                fail "resistance extraction resistor not understood: $line"
            }
            lappend resistors [list $a $b $value]
            continue
        }
        fail "resistance extraction line not understood: $line"
    }
    if {$scale != 1} {
        fail "$path holds $scale scale lines, expected one"
    }
    dict create nodes $nodes resistors $resistors
}
