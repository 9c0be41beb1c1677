# ------------------------------------------------------------------------------
# skipped.test: a case that its constraint keeps from running
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

test skipped-case {a case under a constraint that never holds} -constraints {
    noSuchConstraint
} -body {
    expr {1 + 1}
} -result 2

cleanupTests
