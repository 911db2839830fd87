# ============================================================================
# runner.test    test runner: counts, misses and time-outs
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases runner]
set scratch [file join $root build tests runner]

# The runner's own cases must not see options meant for the project's tests.
unset -nocomplain env(PYTEST_ADDOPTS)

# ---------------------------------------------------------------- helpers

# A copy of the runner in a project of its own, holding only the given
# cases, so it never reaches the project's tests or sign-off.
proc scratch_project {files {misses misses_empty}} {
    global root cases scratch
    file delete -force $scratch
    file mkdir [file join $scratch tests] [file join $scratch build] [file join $scratch bin]
    file copy [file join $root tests all.tcl] [file join $scratch tests]
    foreach name $files {
        file copy [file join $cases $name] [file join $scratch tests]
    }
    if {$misses ne ""} {
        file copy [file join $cases $misses] [file join $scratch tests misses]
    }
    file link -symbolic [file join $scratch build venv] [file join $root build venv]
}

# pytest replaced by a stored output
proc pytest_stub {output} {
    global cases scratch
    set bin [file join $scratch build venv bin]
    file delete [file join $scratch build venv]
    file mkdir $bin
    file copy [file join $cases pytest_stub] [file join $bin python]
    file copy [file join $cases $output] [file join $bin output.txt]
}

# exit code and output of the copied runner
proc runner {args} {
    global scratch
    set command [list [info nameofexecutable] [file join $scratch tests all.tcl] {*}$args]
    set code [catch {exec {*}$command < /dev/null 2>@1} output options]
    if {$code} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error $output
        }
        set code [lindex $errorcode 2]
        set output [regsub {\nchild process exited abnormally$} $output ""]
    }
    return [list $code $output]
}

proc fail_lines {output} {
    lsearch -all -inline -glob [split $output \n] "FAIL *"
}

proc closing {output} {
    lindex [split [string trimright $output] \n] end
}

# A process that has ended but is not yet reaped counts as ended.
proc alive {pid} {
    if {![string is digit -strict $pid] || [catch {open /proc/$pid/stat} channel]} {
        return 0
    }
    set stat [read $channel]
    close $channel
    expr {![regexp {\) Z } $stat]}
}

# ---------------------------------------------------------------- tcltest counts

test runner-1.1 {a failing test whose name holds a space fails the run} -setup {
    scratch_project spaced.test
} -body {
    lassign [runner] code output
    list $code [fail_lines $output] [closing $output]
} -result {1 {{FAIL  spaced 1 (spaced.test)}} {1 passed, 1 failed}}

test runner-1.2 {a summary with more passes than lines fails} -setup {
    scratch_project summary_more.test
} -body {
    lassign [runner] code output
    list $code [fail_lines $output]
} -result {1 {{FAIL  summary_more.test lists 1 tests passed where its summary gives 2, see build/tests/summary_more.out}}}

test runner-1.3 {a summary with fewer passes than lines fails} -setup {
    scratch_project summary_fewer.test
} -body {
    lassign [runner] code output
    list $code [fail_lines $output]
} -result {1 {{FAIL  summary_fewer.test lists 2 tests passed where its summary gives 1, see build/tests/summary_fewer.out}}}

test runner-1.4 {a total that is not the sum fails} -setup {
    scratch_project summary_total.test
} -body {
    lassign [runner] code output
    list $code [fail_lines $output]
} -result {1 {{FAIL  summary_total.test summary is garbled: Total 2 is not Passed 1, Skipped 0 and Failed 0, see build/tests/summary_total.out}}}

test runner-1.5 {a summary with a count missing fails} -setup {
    scratch_project summary_short.test
} -body {
    lassign [runner] code output
    list $code [fail_lines $output]
} -result {1 {{FAIL  summary_short.test gave no tcltest summary, see build/tests/summary_short.out}}}

test runner-1.6 {two summaries fail} -setup {
    scratch_project summary_twice.test
} -body {
    lassign [runner] code output
    list $code [fail_lines $output]
} -result {1 {{FAIL  summary_twice.test gave 2 tcltest summaries, see build/tests/summary_twice.out}}}

test runner-1.7 {a file that passes passes} -setup {
    scratch_project passing.test
} -body {
    lassign [runner] code output
    list $code [fail_lines $output] [closing $output]
} -result {0 {} {1 passed, 0 failed}}

# ---------------------------------------------------------------- files without tests

test runner-2.1 {a file that runs no test fails} -setup {
    scratch_project empty.test
} -body {
    lassign [runner] code output
    list $code [fail_lines $output] [closing $output]
} -result {1 {{FAIL  empty.test ran no test, see build/tests/empty.out}} {0 passed, 1 failed}}

test runner-2.2 {a file that exits before its summary fails} -setup {
    scratch_project early_exit.test
} -body {
    lassign [runner] code output
    list $code [fail_lines $output] [closing $output]
} -result {1 {{FAIL  early_exit.test gave no tcltest summary, see build/tests/early_exit.out}} {0 passed, 1 failed}}

test runner-2.3 {a skipped tcltest case fails and is named} -setup {
    scratch_project skipped.test
} -body {
    lassign [runner] code output
    list $code [fail_lines $output]
} -result {1 {{FAIL  skipped.test skipped 1 tests (runner-skipped.2), and a skip counts as a failure}}}

test runner-2.4 {a pytest file that stops before its summary fails} -setup {
    scratch_project test_pytest_stops.py
} -body {
    lassign [runner] code output
    list $code [fail_lines $output]
} -result {1 {{FAIL  test_pytest_stops.py gave no pytest summary, see build/tests/test_pytest_stops.out}}}

test runner-2.5 {a folder without test files fails} -setup {
    scratch_project {}
} -body {
    lassign [runner] code output
    list $code [fail_lines $output]
} -result {1 {{FAIL  no test file matches *.test test_*.py}}}

# ---------------------------------------------------------------- pytest outcomes

test runner-3.1 {deselected pytest cases fail the file} -setup {
    scratch_project test_pytest_skip.py
    set env(PYTEST_ADDOPTS) "-k kept"
} -body {
    lassign [runner] code output
    list $code [fail_lines $output] [closing $output]
} -cleanup {
    unset env(PYTEST_ADDOPTS)
} -result {1 {{FAIL  test_pytest_skip.py deselected 2 tests, and a deselected test counts as a failure, see build/tests/test_pytest_skip.out}} {1 passed, 1 failed}}

test runner-3.2 {a skipped pytest case fails the file} -setup {
    scratch_project test_pytest_skip.py
} -body {
    lassign [runner] code output
    list $code [fail_lines $output] [closing $output]
} -result {1 {{FAIL  test_pytest_skip.py skipped 1 tests, and a skip counts as a failure}} {2 passed, 1 failed}}

test runner-3.3 {a garbled pytest summary fails} -setup {
    scratch_project test_pytest_stub.py
    pytest_stub pytest_garbled.txt
} -body {
    lassign [runner] code output
    list $code [fail_lines $output]
} -result {1 {{FAIL  test_pytest_stub.py summary is garbled: 2 passed, some failed, see build/tests/test_pytest_stub.out}}}

test runner-3.4 {a pytest summary with more passes than names fails} -setup {
    scratch_project test_pytest_stub.py
    pytest_stub pytest_names.txt
} -body {
    lassign [runner] code output
    list $code [fail_lines $output]
} -result {1 {{FAIL  test_pytest_stub.py lists 1 tests passed where its summary gives 2, see build/tests/test_pytest_stub.out}}}

test runner-3.5 {a failing pytest name with a space is kept whole} -setup {
    scratch_project test_pytest_misses.py misses
} -body {
    lassign [runner test_pytest_misses.py] code output
    list $code [fail_lines $output] [closing $output]
} -result {1 {{FAIL  tests/test_pytest_misses.py::test_unlisted[a b] (test_pytest_misses.py)} {FAIL  listed miss test_pytest_misses.py::test_mended passed (test_pytest_misses.py), take it out of tests/misses}} {3 passed, 2 failed}}

# ---------------------------------------------------------------- listed misses

test runner-4.1 {a listed miss that passes fails the run and is named} -setup {
    scratch_project miss_passes.test misses
} -body {
    lassign [runner miss_passes.test] code output
    list $code [fail_lines $output]
} -result {1 {{FAIL  listed miss runner-mended.1 passed (miss_passes.test), take it out of tests/misses}}}

test runner-4.2 {a listed miss that ran nowhere fails a whole run} -setup {
    scratch_project miss_fails.test misses_never
} -body {
    lassign [runner] code output
    list $code [fail_lines $output]
} -result {1 {{FAIL  listed miss runner-never.1 ran in no test file, mend tests/misses}}}

test runner-4.3 {a run of chosen files leaves out misses it did not run} -setup {
    scratch_project miss_fails.test misses_never
} -body {
    lassign [runner miss_fails.test] code output
    list $code [fail_lines $output] [closing $output]
} -result {0 {} {1 passed, 0 failed}}

test runner-4.4 {listed misses that still fail, one in braces, keep a whole run passing} -setup {
    scratch_project miss_fails.test misses_kept
} -body {
    lassign [runner] code output
    lrange [split [string trimright $output] \n] end-4 end
} -result {{miss  runner-kept.1 (listed in tests/misses)} {miss  runner kept 2 (listed in tests/misses)} {miss_fails.test                1 passed   2 failed   2 of them listed misses} {2 listed misses, not counted} {1 passed, 0 failed}}

test runner-4.5 {a listed miss without its reason fails} -setup {
    scratch_project miss_fails.test misses_garbled
} -body {
    lassign [runner] code output
    list $code [lindex [fail_lines $output] 0]
} -result {1 {FAIL  tests/misses line 5 holds no name and reason: runner-kept.1}}

test runner-4.6 {a name listed twice fails} -setup {
    scratch_project miss_fails.test misses_twice
} -body {
    lassign [runner] code output
    list $code [lindex [fail_lines $output] 0]
} -result {1 {FAIL  tests/misses line 7 lists runner-kept.1 a second time}}

test runner-4.7 {a missing misses list fails} -setup {
    scratch_project passing.test {}
} -body {
    lassign [runner] code output
    list $code [fail_lines $output]
} -result {1 {{FAIL  tests/misses is missing}}}

# ---------------------------------------------------------------- time-outs

test runner-5.1 {a hanging file fails on its time-out, and its child ends with it} -setup {
    scratch_project sleeping.test
    set child ""
    set start [clock seconds]
} -body {
    lassign [runner --timeout 2] code output
    set child [string trim [tcltest::viewFile [file join $scratch child.pid]]]
    after 200
    list $code [fail_lines $output] [expr {[clock seconds] - $start < 20}] [alive $child]
} -cleanup {
    if {[alive $child]} {
        exec kill $child
    }
} -result {1 {{FAIL  sleeping.test timed out after 2 s, see build/tests/sleeping.out}} 1 0}

test runner-5.2 {a hanging pytest file fails on its time-out} -setup {
    scratch_project test_pytest_sleeps.py
} -body {
    lassign [runner --timeout 2] code output
    list $code [fail_lines $output]
} -result {1 {{FAIL  test_pytest_sleeps.py timed out after 2 s, see build/tests/test_pytest_sleeps.out}}}

test runner-5.3 {every hanging block step fails on its time-out with its name} -setup {
    scratch_project passing.test
    file mkdir [file join $scratch scripts]
    file copy [file join $cases stall] [file join $scratch scripts extract.tcl]
    file copy [file join $cases stall] [file join $scratch bin signoff]
    set saved [list $env(PATH) [array get env PYTHON_EXE]]
    set env(PYTHON_EXE) [file join $cases stall]
    set env(PATH) [file join $scratch bin]:$env(PATH)
    set start [clock seconds]
} -body {
    lassign [runner --block --timeout 1] code output
    list $code [fail_lines $output] [closing $output] [expr {[clock seconds] - $start < 20}]
} -cleanup {
    lassign $saved env(PATH) python
    unset env(PYTHON_EXE)
    array set env $python
} -result {1 {{FAIL  spiral_check timed out after 1 s, see build/tests/spiral_check.out} {FAIL  shield_check timed out after 1 s, see build/tests/shield_check.out} {FAIL  extraction timed out after 1 s, see build/tests/extraction.out} {FAIL  signoff timed out after 1 s, see build/tests/signoff.out} {FAIL  signoff/pending is missing}} {1 passed, 5 failed} 1}

test runner-5.4 {a missing timeout command fails the file} -setup {
    scratch_project passing.test
    set saved $env(PATH)
    set env(PATH) [file join $scratch bin]
} -body {
    lassign [runner] code output
    list $code [fail_lines $output]
} -cleanup {
    set env(PATH) $saved
} -result {1 {{FAIL  passing.test gave no tcltest summary, see build/tests/passing.out} {FAIL  passing.test ended with exit code -1: couldn't execute "timeout": no such file or directory, see build/tests/passing.out}}}

test runner-5.5 {a garbled time-out fails} -setup {
    scratch_project passing.test
} -body {
    lassign [runner --timeout 2x] code output
    list $code [fail_lines $output] [closing $output]
} -result {1 {{FAIL  --timeout takes a whole number of seconds, not '2x'}} {0 passed, 1 failed}}

test runner-5.6 {an unknown option fails} -setup {
    scratch_project passing.test
} -body {
    lassign [runner --timeouts 2] code output
    list $code [fail_lines $output]
} -result {1 {{FAIL  unknown option --timeouts}}}

file delete -force $scratch
cleanupTests
