# ------------------------------------------------------------------------------
# pkgIndex.tcl: package index of the orpine library
# ------------------------------------------------------------------------------

package ifneeded orpine::ngspice   1.0 [list source [file join $dir ngspice.tcl]]
package ifneeded orpine::cellcheck 1.0 [list source [file join $dir cellcheck.tcl]]
package ifneeded orpine::measure   1.0 [list source [file join $dir measure.tcl]]
package ifneeded orpine::cellbench 1.0 [list source [file join $dir cellbench.tcl]]
