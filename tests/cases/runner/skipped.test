# ============================================================================
# skipped.test    runner case: a test skipped by its constraint
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

testConstraint runnerNever 0

test runner-skipped.1 {passes} -body {expr {1 + 1}} -result 2

test runner-skipped.2 {never runs} -constraints runnerNever -body {expr {1 + 1}} -result 2

cleanupTests
