# ============================================================================
# summary_total.test    runner case: a total that is not the sum
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

test runner-total.1 {passes} -body {expr {1 + 1}} -result 2

puts "summary_total.test:\tTotal\t2\tPassed\t1\tSkipped\t0\tFailed\t0"
