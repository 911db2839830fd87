# ============================================================================
# limits.test    specification reader and margin tests
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib limits.tcl]
set spec [file join $root signoff rx_5g8.limits.toml]

test limits-1.1 {six binding sp rows of the shifter} -body {
    lmap row [limits::binding $spec cps_5g8_n67 sp] {dict get $row name}
} -result {phase_fn phase_flat s21_fn s21_ripple s11_band s22_band}

test limits-1.2 {five corners in file order} -body {
    limits::corners $spec
} -result {typical slow fast res_wcs_cap_bcs res_bcs_cap_wcs}

test limits-1.3 {stretch rows are left out} -body {
    lsearch [lmap row [limits::binding $spec cps_5g8_n67 sp] {dict get $row name}] phase_sigma
} -result -1

set phase [dict create name phase_fn min -70 max -64]
set s11 [dict create name s11_band max -10]
set s21 [dict create name s21_fn min -8]

test margin-1.1 {phase just inside and just past each edge} -body {
    list [expr {[limits::margin $phase -69.99] > 0}] [expr {[limits::margin $phase -70.01] < 0}] \
         [expr {[limits::margin $phase -64.01] > 0}] [expr {[limits::margin $phase -63.99] < 0}]
} -result {1 1 1 1}

test margin-1.2 {lone max and lone min just past} -body {
    list [expr {[limits::margin $s11 -10.01] > 0}] [expr {[limits::margin $s11 -9.99] < 0}] \
         [expr {[limits::margin $s21 -7.99] > 0}] [expr {[limits::margin $s21 -8.01] < 0}]
} -result {1 1 1 1}

test margin-1.3 {the nearer edge sets the margin} -body {
    list [limits::margin $phase -69.0] [limits::margin $phase -65.0]
} -result {1.0 1.0}

test margin-1.4 {a row without a bound fails} -body {
    limits::margin [dict create name x] 1.0
} -returnCodes error -result {limits: row x has no bound}

test limits-2.1 {a missing file fails} -body {
    limits::read_file [file join $root tests cases no_such.toml]
} -returnCodes error -match glob -result {limits: cannot read*}

test limits-2.2 {a garbled line fails with its number} -body {
    limits::read_file [file join $root tests cases limits_garbled.toml]
} -returnCodes error -match glob -result {*line 7*}

test limits-2.4 {a key given twice in one row fails, naming the second line} -body {
    limits::read_file [file join $root tests cases limits_duplicate.toml]
} -returnCodes error -match glob -result {*limits_duplicate.toml line 9: key max given twice in one table}

test limits-2.5 {a plain table opened twice fails} -body {
    limits::read_file [file join $root tests cases limits_table_twice.toml]
} -returnCodes error -match glob -result {*limits_table_twice.toml line 7: table \[vars\] opened twice}

test limits-2.6 {the same key in two rows is no repeat} -body {
    lmap row [limits::binding [file join $root tests cases limits_two_rows.toml] cps_5g8_n67 sp] {
        list [dict get $row name] [dict get $row max]
    }
} -result {{phase_flat 4}}

test limits-2.3 {no rows for an unknown cell fails} -body {
    limits::binding $spec no_such_cell sp
} -returnCodes error -match glob -result {limits: no binding sp rows*}

cleanupTests
