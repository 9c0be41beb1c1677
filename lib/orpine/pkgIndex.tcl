# ------------------------------------------------------------------------------
# pkgIndex.tcl: package index of the orpine library
# ------------------------------------------------------------------------------

package ifneeded orpine::ngspice       1.0 [list source [file join $dir ngspice.tcl]]
package ifneeded orpine::cellcheck     1.0 [list source [file join $dir cellcheck.tcl]]
package ifneeded orpine::measure       1.0 [list source [file join $dir measure.tcl]]
package ifneeded orpine::cellbench     1.0 [list source [file join $dir cellbench.tcl]]
package ifneeded orpine::files         1.0 [list source [file join $dir files.tcl]]
package ifneeded orpine::report        1.0 [list source [file join $dir report.tcl]]
package ifneeded orpine::spec          1.0 [list source [file join $dir spec.tcl]]
package ifneeded orpine::equations     1.0 [list source [file join $dir equations.tcl]]
package ifneeded orpine::tables        1.0 [list source [file join $dir tables.tcl]]
package ifneeded orpine::gmid          1.0 [list source [file join $dir gmid.tcl]]
package ifneeded orpine::noise         1.0 [list source [file join $dir noise.tcl]]
package ifneeded orpine::passives      1.0 [list source [file join $dir passives.tcl]]
package ifneeded orpine::mismatch      1.0 [list source [file join $dir mismatch.tcl]]
package ifneeded orpine::char          1.0 [list source [file join $dir char.tcl]]
package ifneeded orpine::sizes         1.0 [list source [file join $dir sizes.tcl]]
package ifneeded orpine::netlist       1.0 [list source [file join $dir netlist.tcl]]
package ifneeded orpine::size          1.0 [list source [file join $dir size.tcl]]
package ifneeded orpine::sizing_report 1.0 [list source [file join $dir sizing_report.tcl]]
package ifneeded orpine::cmfb          1.0 [list source [file join $dir cmfb.tcl]]
package ifneeded orpine::verify        1.0 [list source [file join $dir verify.tcl]]
