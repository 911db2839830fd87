# ============================================================================
# miss_fails.test    runner case: listed misses that still fail
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

test runner-kept.1 {listed as a miss, and fails} -body {expr {1 + 1}} -result 3

test {runner kept 2} {listed in braces, and fails} -body {expr {1 + 1}} -result 3

test runner-kept.3 {passes} -body {expr {1 + 1}} -result 2

cleanupTests
