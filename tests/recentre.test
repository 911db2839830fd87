# ============================================================================
# recentre.test    worst margins and inputs of the re-centring study
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]

# runs one Python expression on the study module and returns its printed value
proc study {code} {
    global root python
    set script "import sys\nsys.path.insert(0, sys.argv\[1\])\nimport recentre\n$code\n"
    if {[catch {exec $python -c $script [file join $root studies] 2>@1} output]} {
        regsub {\n?child process exited abnormally$} $output {} output
        return [list error [lindex [split [string trim $output] \n] end]]
    }
    return [string trim $output]
}

# ---------------------------------------------------------------- margins

set corner {dict(phase_fn_deg=%s, phase_dev_deg=%s, s21_fn_db=%s, s11_max_db=%s, s22_max_db=%s, s21_ripple_db=%s)}

proc corners {first second} {
    global corner
    format "{'a': $corner, 'b': $corner}" {*}$first {*}$second
}

set good {-67.0 2.0 -6.0 -11.0 -11.0 1.0}
set worse {-69.5 3.5 -7.5 -10.5 -10.2 1.4}

test recentre-1.1 {each row takes the worse corner, in both orders} -body {
    set result {}
    foreach pair [list [list $good $worse] [list $worse $good]] {
        lappend result [study "m = recentre.margins([corners {*}$pair])\nprint(' '.join('%.2f' % m\[k\] for k in sorted(m)))"]
    }
    set result
} -result {{0.50 3.00 0.50 0.50 0.50 0.10 0.20} {0.50 3.00 0.50 0.50 0.50 0.10 0.20}}

test recentre-1.2 {a phase just past either end of the window gives a negative margin} -body {
    list [study "print('%.2f' % recentre.margins([corners {-70.01 2 -6 -11 -11 1} $good])\['phase_low'\])"] \
         [study "print('%.2f' % recentre.margins([corners {-63.99 2 -6 -11 -11 1} $good])\['phase_high'\])"]
} -result {-0.01 -0.01}

# ---------------------------------------------------------------- inputs

set netlist {".subckt cps_5g8_n67 RF_IN RF_OUT GND\nxlp RF_IN RF_OUT GND inductor2 w=10u s=2.1u d=116.02u nr_r=3\nxln1 a GND GND inductor2 w=10u s=2.1u d=117.35u nr_r=3\nxln2 b GND GND inductor2 w=10u s=2.1u d=117.35u nr_r=3\nX1 RF_IN GND cap_cmim l=10u w=10u\nX2 RF_OUT GND cap_cmim l=10u w=10u\nX3 RF_IN c cap_cmim l=14u w=14u\nX4 RF_OUT e cap_cmim l=14u w=14u\nX5 a c GND rppd l=2u w=6u\nX6 b e GND rppd l=2u w=6u\n.ends"}
set shape {dict(pi_d=100.0, ngd_d=110.0, cp=9.0, cn=13.0, rw=5.0, rl=2.0)}

test recentre-2.1 {the shape goes into all nine devices} -body {
    study "print(recentre.apply($netlist, $shape).count('d=100.0000u'), recentre.apply($netlist, $shape).count('w=13.0000u'))"
} -result {1 2}

test recentre-2.2 {a netlist short of a device fails} -body {
    study "recentre.apply($netlist.replace('X6', '*X6'), $shape)"
} -result {error {recentre.StudyError: the netlist does not hold the block's nine devices: {'xlp': 1, 'xln': 2, 'cp': 2, 'cn': 2, 'rppd': 1}}}

test recentre-2.3 {a device without its size fails} -body {
    lindex [study "recentre.apply($netlist.replace('d=116.02u', 'd=big'), $shape)"] 1
} -result {recentre.StudyError: no single d= in: xlp RF_IN RF_OUT GND inductor2 w=10u s=2.1u d=big nr_r=3}

test recentre-2.4 {ngspice output without a figure fails} -body {
    lindex [study "recentre.parse_figures('phase_fn_deg = -67.0\\n', 'typical')"] 1
} -result {recentre.StudyError: typical: ngspice printed no phase_dev_deg}

test recentre-2.5 {a garbled figure fails} -body {
    lindex [study "recentre.parse_figures('phase_fn_deg = -6-7\\n', 'typical')"] 1
} -result {recentre.StudyError: typical: phase_fn_deg is not a number: -6-7}

cleanupTests
