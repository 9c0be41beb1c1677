# ------------------------------------------------------------------------------
# pkgIndex.tcl: package index of the orpine library
# ------------------------------------------------------------------------------

package ifneeded orpine::ngspice   1.0 [list source [file join $dir ngspice.tcl]]
package ifneeded orpine::cellcheck 1.0 [list source [file join $dir cellcheck.tcl]]
