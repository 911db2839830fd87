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

# counts of one test file, and its line
proc close_file {tail pass fails skip listed status message} {
    global passed
    incr passed $pass
    if {$skip > 0} {
        fail "$tail skipped $skip tests, and a skip counts as a failure"
    }
    if {$status && $fails == 0} {
        fail "$tail ended with an error: [lindex [split $message \n] 0]"
    }
    puts [format "%-28s %3d passed %3d failed %3d of them listed misses" $tail $pass $fails $listed]
}

# ---------------------------------------------------------------- tcltest files

set patterns [lsearch -all -inline -not $argv --*]
if {![llength $patterns]} {
    set patterns {*.test test_*.py}
}

set files {}
foreach pattern $patterns {
    lappend files {*}[glob -nocomplain -directory $here $pattern]
}
if {![llength $files]} {
    fail "no test file matches $patterns"
}
set files [lsort -unique $files]
set scripts [lsearch -all -inline -glob $files *.py]
set files [lsearch -all -inline -not -glob $files *.py]

foreach file $files {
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
    close_file $tail $pass $fails $skip $listed $status $message
}

# ---------------------------------------------------------------- pytest files

set python [file join $root build venv bin python]
foreach file $scripts {
    set tail [file tail $file]
    set log [file join $root build tests [file rootname $tail].out]
    file mkdir [file dirname $log]
    if {![file executable $python]} {
        fail "$tail: $python is missing, run make venv"
        continue
    }
    set status [catch {exec $python -m pytest [file join tests $tail] -p no:cacheprovider -rA >& $log} message]
    set channel [open $log]
    set text [read $channel]
    close $channel

    # closing line, such as "=== 1 failed, 26 passed in 0.52s ==="
    set closing [regexp -all -inline -line {^=+ (.+) in [0-9.]+s( \([0-9:]+\))? =+$} $text]
    if {![llength $closing]} {
        fail "$tail gave no pytest summary, see $log"
        continue
    }
    set summary [lindex $closing end-1]
    set pass 0
    set fails 0
    set skip 0
    foreach {- count outcome} [regexp -all -inline {(\d+) (\w+)} $summary] {
        switch -- $outcome {
            passed                          {incr pass $count}
            failed - error - errors         {incr fails $count}
            skipped - xfailed - xpassed     {incr skip $count}
            deselected - warning - warnings {}
            default {fail "$tail gave an unknown outcome: $count $outcome"}
        }
    }
    if {$pass + $fails + $skip == 0} {
        fail "$tail ran no test, see $log"
        continue
    }

    # a listed miss matches the whole node name or the part after the file
    set listed 0
    set names [regexp -all -inline -line {^(?:FAILED|ERROR) (\S+)} $text]
    foreach {- name} $names {
        set short [regsub {^.*?::} $name ""]
        if {$name in $misses || $short in $misses} {
            incr missed
            incr listed
            puts "miss  $name (listed in tests/misses)"
        } else {
            fail "$name ($tail)"
        }
    }
    if {[llength $names] / 2 != $fails} {
        fail "$tail lists [expr {[llength $names] / 2}] failures where its summary gives $fails, see $log"
    }

    close_file $tail $pass $fails $skip $listed $status $message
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
