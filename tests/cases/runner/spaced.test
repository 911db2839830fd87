# ============================================================================
# spaced.test    runner case: a failing test whose name holds a space
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

test runner-spaced.1 {passes} -body {expr {1 + 1}} -result 2

test {spaced 1} {fails, and its name holds a space} -body {expr {1 + 1}} -result 3

cleanupTests
