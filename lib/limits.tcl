# ============================================================================
# limits.tcl    reads the spec rows of a limits file
# ============================================================================

namespace eval limits {}

# Reads the flat subset of TOML that the specification uses: tables,
# arrays of tables, and key = value with strings, numbers, booleans and
# lists of strings. Anything else is an error, and so is a key given
# twice in one table or a plain table opened twice, because TOML allows
# neither and keeping one of the values would move a limit.
proc limits::read_file {path} {
    if {![file readable $path]} {
        error "limits: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set tables {}
    set current {}
    set kind top
    set opened {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {\s+#.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> name]} {
            lappend tables [list $kind $current]
            set kind $name
            set current {}
            continue
        }
        if {[regexp {^\[(\w+)\]$} $line -> name]} {
            if {$name in $opened} {
                error "limits: $path line $number: table \[$name\] opened twice"
            }
            lappend opened $name
            lappend tables [list $kind $current]
            set kind $name
            set current {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "limits: $path line $number not understood: $line"
        }
        if {[dict exists $current $key]} {
            error "limits: $path line $number: key $key given twice in one table"
        }
        dict set current $key [parse_value $value $path $number]
    }
    lappend tables [list $kind $current]
    return $tables
}

proc limits::parse_value {value path number} {
    if {[regexp {^"([^"]*)"$} $value -> s]} {
        return $s
    }
    if {$value in {true false}} {
        return [expr {$value eq "true"}]
    }
    if {[string is double -strict $value]} {
        return $value
    }
    if {[regexp {^\[(.*)\]$} $value -> inner]} {
        set items {}
        foreach item [split $inner ,] {
            set item [string trim $item]
            if {$item eq ""} continue
            if {![regexp {^"([^"]*)"$} $item -> s]} {
                error "limits: $path line $number: list item $item is not a string"
            }
            lappend items $s
        }
        return $items
    }
    error "limits: $path line $number: value $value not understood"
}

# binding rows of one cell and bench prefix: list of dicts name figure min max
proc limits::binding {path cell prefix} {
    set rows {}
    foreach table [read_file $path] {
        lassign $table kind body
        if {$kind ne "spec"} continue
        if {[dict exists $body stretch] && [dict get $body stretch]} continue
        if {![dict exists $body cell] || [dict get $body cell] ne $cell} continue
        if {![string match "$prefix.*" [dict get $body figure]]} continue
        lappend rows $body
    }
    if {![llength $rows]} {
        error "limits: no binding $prefix rows for $cell in $path"
    }
    return $rows
}

# corner names in file order
proc limits::corners {path} {
    set names {}
    foreach table [read_file $path] {
        lassign $table kind body
        if {$kind eq "corner"} {
            lappend names [dict get $body name]
        }
    }
    if {![llength $names]} {
        error "limits: no corners in $path"
    }
    return $names
}

# signed margin of one figure, positive when met, in the figure's unit
proc limits::margin {row value} {
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    if {![llength $margins]} {
        error "limits: row [dict get $row name] has no bound"
    }
    tcl::mathfunc::min {*}$margins
}
