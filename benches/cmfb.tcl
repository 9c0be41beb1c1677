#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# cmfb.tcl: signoff command of the common-mode loop probe
# ------------------------------------------------------------------------------

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::probe
package require orpine::ngspice

proc fail {message} {
    puts stderr "cmfb: $message"
    exit 1
}

proc read_file {path} {
    if {![file readable $path]} {
        fail "$path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; signoff runs this command"
    }
}
if {[catch {
    orpine::probe::signoff_deck [read_file [file join $root benches cmfb.sp]] $::env(SIGNOFF_HEADER)
} deck]} {
    fail $deck
}
set netlist [read_file $::env(SIGNOFF_NETLIST)]
set folder  [file join $::env(SIGNOFF_DIR) probe]

# The deck includes the written netlist by name; the copy of signoff's
# netlist takes its place.
set deck [string map {../build/gmc_biquad/gmc_biquad.spice cells.spice} $deck]
if {[catch {
    set result [orpine::probe::run $deck $netlist cells.spice gmc_biquad $folder]
    orpine::ngspice::check_temperature [file join $folder cmfb.log] $::env(SIGNOFF_TEMP)
} message]} {
    fail $message
}

# Each loop prints the row figures under their own names, so that signoff
# judges every loop, and then under names of its own.
set figures [dict get $result figures]
foreach loop [dict get $result loops] {
    puts [format "pm_deg = %.3f" [dict get $figures pm_deg_$loop]]
    puts [format "loop_gain_db = %.3f" [dict get $figures loop_gain_db_$loop]]
}
foreach loop [dict get $result loops] {
    foreach {figure format scale} {
        pm_deg       %.3f 1.0
        loop_gain_db %.3f 1.0
        unity_hz     %.6g 1.0
        pole_hz      %.6g 1.0
        cm_error_mv  %.4f 1.0
    } {
        puts [format "${figure}_$loop = $format" [expr {$scale * [dict get $figures ${figure}_$loop]}]]
    }
}
puts [format "vtune_trim = %.6f" [dict get $figures vtune_trim]]
puts [format "trim_bracketed = %g" [dict get $figures trim_bracketed]]
