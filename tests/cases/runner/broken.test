# ------------------------------------------------------------------------------
# broken.test: a test file that stops between its cases
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

test broken-pass {a case that passes before the file stops} -body {
    expr {1 + 1}
} -result 2

error "setup of the second case fails"

test broken-never {a case that is never reached} -body {
    expr {1 + 1}
} -result 2

cleanupTests
