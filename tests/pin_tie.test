# ============================================================================
# pin_tie.test    inputs of the one-tie study
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]

# runs one Python expression on the study module and returns its printed value
proc study {code} {
    global root python
    set script "import sys\nsys.path.insert(0, sys.argv\[1\])\nimport pin_tie\n$code\n"
    if {[catch {exec $python -c $script [file join $root studies] 2>@1} output]} {
        regsub {\n?child process exited abnormally$} $output {} output
        return [list error [lindex [split [string trim $output] \n] end]]
    }
    return [string trim $output]
}

set netlist {".subckt b RF_IN RF_OUT GND\nr1 GND_pin2 GND_pin4 0.27\nrpin1 GND GND_pin2 0.001\nrpin2 GND GND_pin4 0.001\n.ends"}

test pin_tie-1.1 {the named pin's tie goes and nothing else} -body {
    study "print(repr(pin_tie.without_tie($netlist, 'GND_pin4')))"
} -result {'.subckt b RF_IN RF_OUT GND\nr1 GND_pin2 GND_pin4 0.27\nrpin1 GND GND_pin2 0.001\n.ends\n'}

test pin_tie-1.2 {either pin can be left untied} -body {
    study "print(pin_tie.without_tie($netlist, 'GND_pin2').count('rpin'))"
} -result 1

test pin_tie-1.3 {a pin without a tie fails} -body {
    lindex [study "pin_tie.without_tie($netlist, 'GND_pin9')"] 1
} -result {pin_tie.StudyError: no single tie of pin node GND_pin9 in the netlist}

test pin_tie-1.4 {a netlist with one tie only fails} -body {
    lindex [study "pin_tie.without_tie($netlist.replace('rpin2', '*rpin2'), 'GND_pin2')"] 1
} -result {pin_tie.StudyError: the netlist holds 1 GND pin ties, not two or more}

test pin_tie-2.1 {ngspice output without a figure fails} -body {
    lindex [study "pin_tie.parse_figures('phase_fn_deg = -67.0\\n', 'typical')"] 1
} -result {pin_tie.StudyError: typical: ngspice printed no phase_dev_deg}

test pin_tie-2.2 {a garbled figure fails} -body {
    lindex [study "pin_tie.parse_figures('phase_fn_deg = -6-7\\n', 'typical')"] 1
} -result {pin_tie.StudyError: typical: phase_fn_deg is not a number: -6-7}

test pin_tie-2.3 {each corner's deck takes its own res and cap sections} -body {
    study "d = pin_tie.deck(sys.argv\[1\] + '/..', '/opt/pdk', 'res_wcs_cap_bcs', 'cell.spice')\nprint(' '.join(l.split()\[-1\] for l in d.splitlines() if l.startswith('.lib')))"
} -result {res_wcs cap_bcs}

cleanupTests
