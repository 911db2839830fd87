# ============================================================================
# all.tcl    runs the tests, the block checks and sign-off
# ============================================================================

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

# ---------------------------------------------------------------- listed misses

set misses {}
if {[file exists [file join $here misses]]} {
    set channel [open [file join $here misses]]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $channel
}

set passed 0
set failed 0
set missed 0

proc fail {what} {
    global failed
    incr failed
    puts "FAIL  $what"
}

# ---------------------------------------------------------------- block steps

proc step {name command ok_pattern} {
    global root passed
    set log [file join $root build tests $name.out]
    file mkdir [file dirname $log]
    set status [catch {exec {*}$command >& $log} message]
    set channel [open $log]
    set text [read $channel]
    close $channel
    set last [lindex [split [string trimright $text] \n] end]
    if {$status == 0 && [regexp $ok_pattern $last]} {
        incr passed
        puts [format "%-28s passed   %s" $name $last]
    } else {
        fail "$name: $last (see $log)"
    }
}

set block [expr {"--block" in $argv}]
if {$block} {
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
    file mkdir [file join $root build checks]
    step spiral_check [list $python checks/spiral.py build/gds/cps_5g8_n67.gds --top cps_5g8_n67 \
        --schematic cells/cps_5g8_n67.spice --json build/checks/spiral.json] {^spiral check PASS$}
    step shield_check [list $python checks/shield.py build/gds/cps_5g8_n67.gds --top cps_5g8_n67] \
        {^shield check PASS$}
    step extraction {tclsh scripts/extract.tcl} {^extract: .* written to }
}

# ---------------------------------------------------------------- tcltest files

set patterns [lsearch -all -inline -not $argv --*]
if {![llength $patterns]} {
    set patterns {*.test}
}

set files {}
foreach pattern $patterns {
    lappend files {*}[glob -nocomplain -directory $here $pattern]
}
if {![llength $files]} {
    fail "no test file matches $patterns"
}

foreach file [lsort -unique $files] {
    set tail [file tail $file]
    set log [file join $root build tests [file rootname $tail].out]
    file mkdir [file dirname $log]
    set status [catch {exec [info nameofexecutable] $file -verbose e >& $log} message]
    set channel [open $log]
    set text [read $channel]
    close $channel

    # a listed miss is counted apart and does not fail the run
    set listed 0
    foreach name [lsort -unique [regexp -all -inline -line {^==== \S+ FAILED$} $text]] {
        set name [lindex $name 1]
        if {$name in $misses} {
            incr missed
            incr listed
            puts "miss  $name (listed in tests/misses)"
        } else {
            fail "$name ($tail)"
        }
    }
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total pass skip fails]} {
        fail "$tail gave no tcltest summary, see $log"
        continue
    }
    incr passed $pass
    if {$skip > 0} {
        fail "$tail skipped $skip tests, and a skip counts as a failure"
    }
    if {$status && $fails == 0} {
        fail "$tail ended with an error: [lindex [split $message \n] 0]"
    }
    puts [format "%-28s %3d passed %3d failed %3d of them listed misses" $tail $pass $fails $listed]
}

# ---------------------------------------------------------------- sign-off

if {$block} {
    step signoff {signoff run signoff/rx_5g8.toml} {^SIGNOFF (PASS|OPEN)}
    puts ""
    puts "signoff/pending:"
    set channel [open [file join $root signoff pending]]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\w} $line]} {
            puts "  $line"
        }
    }
    close $channel
}

if {$missed} {
    puts "$missed listed misses, not counted"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
