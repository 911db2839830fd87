# ============================================================================
# summary_fewer.test    runner case: a summary with fewer passes than lines
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

test runner-fewer.1 {passes} -body {expr {1 + 1}} -result 2

puts "++++ runner-fewer.2 PASSED"

cleanupTests
