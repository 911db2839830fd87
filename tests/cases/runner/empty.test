# ============================================================================
# empty.test    runner case: a file that runs no test
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

cleanupTests
