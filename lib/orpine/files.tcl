# ------------------------------------------------------------------------------
# files.tcl: output files written whole or not at all
# ------------------------------------------------------------------------------

package require Tcl 8.6
package provide orpine::files 1.0

namespace eval ::orpine::files {
    namespace export write_atomic
}

# The text goes to a temporary file beside the target, which is then renamed
# over it, so a run that stops half way leaves the previous output intact.
proc ::orpine::files::write_atomic {path text} {
    set folder [file dirname $path]
    if {![file isdirectory $folder]} {
        error "output folder $folder does not exist"
    }

    # file rename would move the file into a folder of the target's name
    if {[file isdirectory $path]} {
        error "cannot write $path: it is a folder"
    }
    set temporary [file join $folder .[file tail $path].[pid].tmp]
    if {[catch {
        set channel [open $temporary w]
        fconfigure $channel -translation lf -encoding utf-8
        puts -nonewline $channel $text
        close $channel
        file rename -force $temporary $path
    } message]} {
        catch {close $channel}
        file delete -force $temporary
        error "cannot write $path: $message"
    }
    return $path
}
