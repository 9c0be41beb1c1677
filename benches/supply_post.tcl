#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# supply_post.tcl: supply-step figures from the supply bench's data
# ------------------------------------------------------------------------------

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::settle

# run folder
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh benches/supply_post.tcl ?RUN_FOLDER?"
    exit 2
}
if {[llength $argv] == 1} {
    set folder [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder $env(SIGNOFF_DIR)
} else {
    puts stderr "supply_post: no run folder given and SIGNOFF_DIR is not set"
    exit 2
}

# figures
if {[catch {orpine::settle::measure [file join $folder supply.data]} figures]} {
    puts stderr "supply_post: $figures"
    exit 1
}
puts [format "diff_peak_mv = %.6e" [dict get $figures diff_peak_mv]]
puts [format "cm_settle_us = %.6e" [dict get $figures cm_settle_us]]
