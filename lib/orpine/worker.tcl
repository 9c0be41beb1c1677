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
    foreach key {packages command reader folder output table corner hash} {
        if {![dict exists $job $key]} {
            error "job file [lindex $argv 0] has no $key"
        }
    }

    foreach package [dict get $job packages] {
        package require $package
    }
    set result [{*}[dict get $job command] [dict get $job folder]]

    # A job with a table kind writes a characterisation table and its parsed
    # form, any other its result as it is. The reader checks either, and an
    # output it refuses is taken away again, so that no later run reuses it.
    set output [dict get $job output]
    if {[dict get $job table] ne ""} {
        ::orpine::tables::write $output [dict get $job table] \
            [dict get $job corner] [dict get $job hash] $result
    } else {
        ::orpine::files::write_atomic $output $result
    }
    if {[catch {{*}[dict get $job reader] $output} value]} {
        file delete $output
        error $value
    }
    if {[dict get $job table] ne ""} {
        ::orpine::tables::write_parsed $output $value
    }
} message]} {
    puts stderr [string map {\n { }} $message]
    exit 1
}
exit 0
