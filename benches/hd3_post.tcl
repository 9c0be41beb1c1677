# ------------------------------------------------------------------------------
# hd3_post.tcl: HD3 figures from the record of hd3.sp
# ------------------------------------------------------------------------------

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::spectrum

proc fail {message} {
    puts stderr "hd3_post: $message"
    exit 1
}

# run folder
if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set record [file join $::env(SIGNOFF_DIR) hd3.data]

# spectrum
if {[catch {
    lassign [orpine::spectrum::read_record $record] times values frequency
    orpine::spectrum::harmonics $times $values $frequency
} result]} {
    fail $result
}

# figures
puts [format "hd3_dbc = %.3f" [dict get $result hd3_dbc]]
puts [format "hd2_dbc = %.3f" [dict get $result hd2_dbc]]
puts [format "hd3_phase_deg = %.2f" [dict get $result phase3_deg]]
puts [format "h1_mv = %.4f" [expr {1e3 * [dict get $result h1]}]]
puts [format "periods = %d" [dict get $result periods]]
puts [format "floor_dbc = %.1f" [dict get $result floor_dbc]]
