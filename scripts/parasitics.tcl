# ============================================================================
# parasitics.tcl    parasitics file from a block's extraction
# ============================================================================

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib parasitics.tcl]

proc fail {message} {
    puts stderr "parasitics: $message"
    exit 1
}

proc slurp {path} {
    if {![file isfile $path] || [catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------- options

set known {--extracted --schematic --out --compare}
set given {}
if {[llength $argv] % 2} {
    fail "options come in pairs: $argv"
}
foreach {option value} $argv {
    if {$option ni $known} {
        fail "unknown option $option"
    }
    if {[dict exists $given $option]} {
        fail "option $option is given twice"
    }
    dict set given $option $value
}
foreach option {--extracted --schematic} {
    if {![dict exists $given $option]} {
        fail "option $option is missing"
    }
}
if {[dict exists $given --out] == [dict exists $given --compare]} {
    fail "give exactly one of --out and --compare"
}

# ---------------------------------------------------------------- extraction

if {[catch {
    set devices [parasitics::devices [slurp [dict get $given --schematic]]]
    set got [parasitics::from_extracted [slurp [dict get $given --extracted]] $devices]
} message]} {
    fail [regsub {^parasitics: } $message ""]
}
set block [dict get $got block]

# ---------------------------------------------------------------- write

if {[dict exists $given --out]} {
    set out [dict get $given --out]
    set text [parasitics::format $got "scripts/parasitics.tcl from the extraction of $block"]
    if {[catch {
        file mkdir [file dirname $out]
        set channel [open $out w]
        puts -nonewline $channel $text
        close $channel
    } message]} {
        fail "cannot write $out: $message"
    }
    puts [format "parasitics: %d nodes, %d resistors, %d capacitors written to %s" \
        [dict size [dict get $got nodes]] [llength [dict get $got resistors]] \
        [llength [dict get $got capacitors]] $out]
    exit 0
}

# ---------------------------------------------------------------- compare

set committed [dict get $given --compare]
if {[catch {
    set expected [parasitics::read $committed [parasitics::nets $devices] $devices]
    set differences [parasitics::compare $expected $got]
} message]} {
    fail [regsub {^parasitics: } $message ""]
}
if {[llength $differences]} {
    foreach difference $differences {
        puts "parasitics: $difference"
    }
    set count [llength $differences]
    puts "parasitics: $committed differs from the extraction in $count [expr {$count == 1 ? "place" : "places"}]"
    exit 1
}
puts "parasitics: $committed current"
