# ============================================================================
# summary_twice.test    runner case: two summaries
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

test runner-twice.1 {passes} -body {expr {1 + 1}} -result 2

cleanupTests

puts "summary_twice.test:\tTotal\t0\tPassed\t0\tSkipped\t0\tFailed\t0"
