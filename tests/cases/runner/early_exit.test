# ============================================================================
# early_exit.test    runner case: a file that exits before its summary
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

test runner-early.1 {passes} -body {expr {1 + 1}} -result 2

exit 0

cleanupTests
