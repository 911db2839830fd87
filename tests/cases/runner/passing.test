# ============================================================================
# passing.test    runner case: one test that passes
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

test runner-passing.1 {passes} -body {expr {1 + 1}} -result 2

cleanupTests
