# ------------------------------------------------------------------------------
# sample.test: one passing and one failing case for the runner
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

test sample-pass {a case that passes} -body {
    expr {1 + 1}
} -result 2

test sample-fail {a case that fails} -body {
    expr {1 + 1}
} -result 3

cleanupTests
