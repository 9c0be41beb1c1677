# ------------------------------------------------------------------------------
# worker.tcl: one characterisation job in a process of its own
# ------------------------------------------------------------------------------

package require Tcl 8.6

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require orpine::tables
package require orpine::files

if {[llength $argv] != 1} {
    puts stderr "usage: worker.tcl JOB_FILE"
    exit 2
}

if {[catch {
    set channel [open [lindex $argv 0] r]
    set job [read $channel]
    close $channel
    foreach key {packages command folder output table corner hash} {
        if {![dict exists $job $key]} {
            error "job file [lindex $argv 0] has no $key"
        }
    }

    foreach package [dict get $job packages] {
        package require $package
    }
    set result [{*}[dict get $job command] [dict get $job folder]]

    # A job with a table kind writes a characterisation table, any other its
    # result as it is.
    if {[dict get $job table] ne ""} {
        ::orpine::tables::write [dict get $job output] [dict get $job table] \
            [dict get $job corner] [dict get $job hash] $result
    } else {
        ::orpine::files::write_atomic [dict get $job output] $result
    }
} message]} {
    puts stderr [string map {\n { }} $message]
    exit 1
}
exit 0
