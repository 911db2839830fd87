# ============================================================================
# all.tcl    runs the tests, the block checks and sign-off
# ============================================================================

package require Tcl 8.6

namespace eval runner {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable misses_name tests/misses

    # time-outs in seconds, far above each step's normal time
    variable limits {
        test        600
        pytest      600
        check       600
        extraction  900
        signoff    1800
    }

    variable passed 0
    variable failed 0
    variable missed 0
    variable misses {}
    variable ran {}
}

proc runner::fail {what} {
    variable failed
    incr failed
    puts "FAIL  $what"
}

proc runner::slurp {path} {
    if {![file exists $path]} {
        return ""
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc runner::relative {path} {
    variable root
    return [string map [list $root/ ""] $path]
}

# ---------------------------------------------------------------- listed misses

# A name that holds a space is written in braces, such as {spaced 1}.
proc runner::read_misses {path} {
    set misses {}
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue

        if {![regexp {^\{([^\}]+)\}\s+(\S.*)$} $line -> name reason]
                && ![regexp {^([^\s\{\}]+)\s+(\S.*)$} $line -> name reason]} {
            error "[relative $path] line $number holds no name and reason: $line"
        }
        if {[dict exists $misses $name]} {
            error "[relative $path] line $number lists $name a second time"
        }
        dict set misses $name $reason
    }
    return $misses
}

# ---------------------------------------------------------------- running a step

# Without --foreground, timeout signals its whole process group, so the
# tools a test file starts (ngspice, Magic, KLayout) end with it.
proc runner::run {command seconds log} {
    file mkdir [file dirname $log]
    set start [clock milliseconds]
    set status [catch {
        exec timeout --kill-after=10 $seconds {*}$command < /dev/null >& $log
    } message options]
    set elapsed [expr {([clock milliseconds] - $start) / 1000.0}]

    set code 0
    if {$status} {
        set code -1
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] eq "CHILDSTATUS"} {
            set code [lindex $errorcode 2]
        }
    }

    # 124 after TERM, 137 after KILL
    set timed_out [expr {$code in {124 137} && $elapsed >= $seconds}]
    return [dict create code $code timed_out $timed_out seconds $seconds \
        message [lindex [split $message \n] 0]]
}

# ---------------------------------------------------------------- tcltest output

# Read from a run with -verbose pse. A failure opens with "==== NAME
# DESCRIPTION FAILED" and closes with "==== NAME FAILED" and a blank line.
# Only the closing line is taken, because a name may hold spaces.
proc runner::read_tcltest {tail text} {
    set result [dict create passed 0 failed 0 skipped 0 passes {} fails {} skips {} problems {}]
    set lines [split $text \n]

    set summaries [regexp -all -inline -line \
        {^(\S+):\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} $text]
    if {![llength $summaries]} {
        dict lappend result problems "$tail gave no tcltest summary"
        return $result
    }
    if {[llength $summaries] > 6} {
        dict lappend result problems "$tail gave [expr {[llength $summaries] / 6}] tcltest summaries"
        return $result
    }
    lassign $summaries - name total passed skipped failed
    if {$name ne $tail} {
        dict lappend result problems "$tail gave a tcltest summary of $name"
        return $result
    }

    set count [llength $lines]
    for {set i 0} {$i < $count} {incr i} {
        set line [lindex $lines $i]
        if {[regexp {^\+\+\+\+ (.+) PASSED$} $line -> name]} {
            dict lappend result passes $name
        } elseif {[regexp {^\+\+\+\+ (.+) SKIPPED: } $line -> name]} {
            dict lappend result skips $name
        } elseif {[regexp {^==== (.+) FAILED$} $line -> name]
                  && $i + 1 < $count && [lindex $lines $i+1] eq ""} {
            dict lappend result fails $name
        }
    }

    dict set result passed $passed
    dict set result failed $failed
    dict set result skipped $skipped
    if {$total != $passed + $skipped + $failed} {
        dict lappend result problems \
            "$tail summary is garbled: Total $total is not Passed $passed, Skipped $skipped and Failed $failed"
    }
    if {$total == 0} {
        dict lappend result problems "$tail ran no test"
    }
    foreach {outcome list} {passed passes skipped skips failed fails} {
        set found [llength [dict get $result $list]]
        if {$found != [dict get $result $outcome]} {
            dict lappend result problems \
                "$tail lists $found tests $outcome where its summary gives [dict get $result $outcome]"
        }
    }
    return $result
}

# ---------------------------------------------------------------- pytest output

# Read from a run with -rA. The names come from the short test summary
# only, because captured output is printed above it.
proc runner::read_pytest {tail text} {
    set result [dict create passed 0 failed 0 skipped 0 passes {} fails {} skips {} problems {}]

    # closing line, such as "=== 1 failed, 26 passed in 0.52s ==="
    set closing [regexp -all -inline -line {^=+ (.+) in [0-9.]+s( \([0-9:]+\))? =+$} $text]
    if {![llength $closing]} {
        dict lappend result problems "$tail gave no pytest summary"
        return $result
    }
    set summary [lindex $closing end-1]

    set deselected 0
    if {$summary ne "no tests ran"} {
        foreach part [split $summary ,] {
            set part [string trim $part]
            if {![regexp {^(\d+) (\w+)$} $part -> number outcome]} {
                dict lappend result problems "$tail summary is garbled: $summary"
                return $result
            }
            switch -- $outcome {
                passed                      {dict incr result passed $number}
                failed - error - errors     {dict incr result failed $number}
                skipped - xfailed - xpassed {dict incr result skipped $number}
                deselected                  {incr deselected $number}
                warning - warnings          {}
                default {
                    dict lappend result problems "$tail gave an unknown outcome: $part"
                    return $result
                }
            }
        }
    }

    # A reason follows " - " after the name of a failure.
    set start [lindex [regexp -all -indices -inline -line {^=+ short test summary info =+$} $text] end 1]
    if {$start ne ""} {
        foreach line [split [string range $text $start+1 end] \n] {
            if {[regexp {^PASSED (.+)$} $line -> name]} {
                dict lappend result passes $name
            } elseif {[regexp {^(?:FAILED|ERROR) (.+)$} $line -> name]} {
                dict lappend result fails [lindex [split [string map {" - " \x1f} $name] \x1f] 0]
            } elseif {[regexp {^(?:XFAIL|XPASS) (.+)$} $line -> name]} {
                dict lappend result skips [lindex [split [string map {" - " \x1f} $name] \x1f] 0]
            }
        }
    }

    if {$deselected > 0} {
        dict lappend result problems \
            "$tail deselected $deselected tests, and a deselected test counts as a failure"
    }
    if {[dict get $result passed] + [dict get $result failed] + [dict get $result skipped] == 0} {
        dict lappend result problems "$tail ran no test"
    }
    foreach {outcome list} {passed passes failed fails} {
        set found [llength [dict get $result $list]]
        if {$found != [dict get $result $outcome]} {
            dict lappend result problems \
                "$tail lists $found tests $outcome where its summary gives [dict get $result $outcome]"
        }
    }
    return $result
}

# ---------------------------------------------------------------- judging a file

# A pytest name may be listed as its node name, with or without its
# folder, or as the part after the file.
proc runner::listed_as {name} {
    variable misses
    foreach candidate [list $name [regsub {^[^:]*/} $name ""] [regsub {^.*?::} $name ""]] {
        if {[dict exists $misses $candidate]} {
            return $candidate
        }
    }
    return ""
}

proc runner::close_file {tail result run log} {
    variable passed
    variable missed
    variable misses_name
    variable ran

    if {[dict get $run timed_out]} {
        fail "$tail timed out after [dict get $run seconds] s, see [relative $log]"
        return
    }
    foreach problem [dict get $result problems] {
        fail "$problem, see [relative $log]"
    }

    # failures
    set fails [dict get $result fails]
    set listed 0
    foreach name $fails {
        set key [listed_as $name]
        if {$key eq ""} {
            fail "$name ($tail)"
            continue
        }
        dict set ran $key 1
        incr missed
        incr listed
        puts "miss  $name (listed in $misses_name)"
    }

    # listed misses that pass
    foreach name [lsort -unique [dict get $result passes]] {
        set key [listed_as $name]
        if {$key ne "" && $name ni $fails} {
            dict set ran $key 1
            fail "listed miss $key passed ($tail), take it out of $misses_name"
        }
    }

    # skips
    foreach name [dict get $result skips] {
        set key [listed_as $name]
        if {$key ne ""} {
            dict set ran $key 1
        }
    }
    set skipped [dict get $result skipped]
    if {$skipped > 0} {
        set names [dict get $result skips]
        set which [expr {[llength $names] ? " ([join $names {, }])" : ""}]
        fail "$tail skipped $skipped tests$which, and a skip counts as a failure"
    }

    if {[dict get $run code] != 0 && [dict get $result failed] == 0} {
        fail "$tail ended with exit code [dict get $run code]: [dict get $run message], see [relative $log]"
    }

    incr passed [dict get $result passed]
    puts [format "%-28s %3d passed %3d failed %3d of them listed misses" \
        $tail [dict get $result passed] [dict get $result failed] $listed]
}

# ---------------------------------------------------------------- block steps

proc runner::step {name kind command ok_pattern} {
    variable root
    variable limits
    variable passed
    set log [file join $root build tests $name.out]
    set seconds [dict get $limits $kind]
    set run [run $command $seconds $log]
    set last [lindex [split [string trimright [slurp $log]] \n] end]

    if {[dict get $run timed_out]} {
        fail "$name timed out after $seconds s, see [relative $log]"
    } elseif {[dict get $run code] == 0 && [regexp $ok_pattern $last]} {
        incr passed
        puts [format "%-28s passed   %s" $name $last]
    } else {
        fail "$name: $last (see [relative $log])"
    }
}

# ---------------------------------------------------------------- command line

proc runner::usage {problem} {
    puts "FAIL  $problem"
    puts "usage: tclsh tests/all.tcl ?--block? ?--timeout SECONDS? ?PATTERN ...?"
    puts "0 passed, 1 failed"
    exit 1
}

proc runner::main {argv} {
    variable here
    variable root
    variable limits
    variable misses
    variable misses_name
    variable passed
    variable failed
    variable missed
    variable ran
    cd $root

    # options
    set block 0
    set patterns {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set argument [lindex $argv $i]
        switch -glob -- $argument {
            --block {
                set block 1
            }
            --timeout {
                set value [lindex $argv [incr i]]
                if {![regexp {^[1-9][0-9]{0,5}$} $value]} {
                    usage "--timeout takes a whole number of seconds, not '$value'"
                }
                foreach kind [dict keys $limits] {
                    dict set limits $kind $value
                }
            }
            -* {
                usage "unknown option $argument"
            }
            default {
                lappend patterns $argument
            }
        }
    }
    set logs [file join $root build tests]

    # misses
    set misses_path [file join $root $misses_name]
    if {![file exists $misses_path]} {
        fail "$misses_name is missing"
    } elseif {[catch {set misses [read_misses $misses_path]} message]} {
        fail $message
    }

    # block steps
    if {$block} {
        set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
        file mkdir [file join $root build checks]
        step spiral_check check [list $python checks/spiral.py build/gds/cps_5g8_n67.gds --top cps_5g8_n67 \
            --json build/checks/spiral.json] {^spiral check PASS$}
        step shield_check check [list $python checks/shield.py build/gds/cps_5g8_n67.gds --top cps_5g8_n67] \
            {^shield check PASS$}
        step extraction extraction {tclsh scripts/extract.tcl} {^extract: .* written to }
    }

    # test files
    set whole_set [expr {![llength $patterns]}]
    if {$whole_set} {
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

    # tcltest files
    foreach file [lsearch -all -inline -not -glob $files *.py] {
        set tail [file tail $file]
        set log [file join $logs [file rootname $tail].out]
        set run [run [list [info nameofexecutable] $file -verbose pse] [dict get $limits test] $log]
        close_file $tail [read_tcltest $tail [slurp $log]] $run $log
    }

    # pytest files
    set python [file join $root build venv bin python]
    foreach file [lsearch -all -inline -glob $files *.py] {
        set tail [file tail $file]
        set log [file join $logs [file rootname $tail].out]
        if {![file executable $python]} {
            fail "$tail: [relative $python] is missing, run make venv"
            continue
        }
        set command [list $python -m pytest [relative $file] -p no:cacheprovider -rA --color=no]
        set run [run $command [dict get $limits pytest] $log]
        close_file $tail [read_pytest $tail [slurp $log]] $run $log
    }

    # misses that ran nowhere
    if {$whole_set} {
        foreach name [dict keys $misses] {
            if {![dict exists $ran $name]} {
                fail "listed miss $name ran in no test file, mend $misses_name"
            }
        }
    }

    # sign-off
    if {$block} {
        step signoff signoff {signoff run signoff/rx_5g8.toml} {^SIGNOFF (PASS|OPEN)}
        set pending [file join $root signoff pending]
        if {[file exists $pending]} {
            puts ""
            puts "signoff/pending:"
            foreach line [split [slurp $pending] \n] {
                if {[regexp {^\w} $line]} {
                    puts "  $line"
                }
            }
        } else {
            fail "signoff/pending is missing"
        }
    }

    if {$missed} {
        puts "$missed listed misses, not counted"
    }
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

runner::main $::argv
