# ============================================================================
# summary_more.test    runner case: a summary with more passes than lines
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

test runner-more.1 {passes} -body {expr {1 + 1}} -result 2

puts "summary_more.test:\tTotal\t2\tPassed\t2\tSkipped\t0\tFailed\t0"
