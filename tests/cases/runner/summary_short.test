# ============================================================================
# summary_short.test    runner case: a summary with a count missing
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

test runner-short.1 {passes} -body {expr {1 + 1}} -result 2

puts "summary_short.test:\tTotal\t1\tPassed\t1\tSkipped\t0"
