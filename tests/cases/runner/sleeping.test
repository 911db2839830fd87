# ============================================================================
# sleeping.test    runner case: a file that hangs, with a child
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

# The child's id is left in the working folder for the test to find.
test runner-sleeping.1 {sleeps half a minute} -body {
    set child [exec sleep 30 &]
    set channel [open child.pid w]
    puts $channel $child
    close $channel
    after 30000
} -result {}

cleanupTests
