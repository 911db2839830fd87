# ============================================================================
# miss_passes.test    runner case: a listed miss that passes
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

test runner-mended.1 {listed as a miss, yet passes} -body {expr {1 + 1}} -result 2

cleanupTests
