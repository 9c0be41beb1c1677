# ------------------------------------------------------------------------------
# spice.tcl: subcircuits and instances of a SPICE netlist
# ------------------------------------------------------------------------------

package require Tcl 8.6
package provide orpine::spice 1.0

namespace eval ::orpine::spice {
    namespace export lines subcircuits instance body
}

# Logical lines, continuation lines joined
proc ::orpine::spice::lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string trim $rest]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Subcircuit name (lower case) -> ports, first and last line index. A
# subcircuit defined twice is an error, because a reader could not tell
# which copy the simulator takes.
proc ::orpine::spice::subcircuits {lines} {
    set cells [dict create]
    set open ""
    set index 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set card [string tolower [lindex $fields 0]]
        if {$card eq ".subckt"} {
            if {$open ne ""} {
                error "subcircuit [lindex $fields 1] opens inside $open at line [expr {$index + 1}]"
            }
            set open [string tolower [lindex $fields 1]]
            if {[dict exists $cells $open]} {
                error "subcircuit $open is defined twice"
            }
            set ports [lmap field [lrange $fields 2 end] {
                if {[string first = $field] >= 0} break
                string tolower $field
            }]
            dict set cells $open [dict create ports $ports first $index]
        } elseif {$card eq ".ends"} {
            if {$open eq ""} {
                error ".ends without .subckt at line [expr {$index + 1}]"
            }
            dict set cells $open last $index
            set open ""
        }
        incr index
    }
    if {$open ne ""} {
        error "subcircuit $open has no .ends"
    }
    return $cells
}

# An instance line as name, nodes and cell (lower case), or "" for any other line
proc ::orpine::spice::instance {line} {
    set fields [regexp -all -inline {\S+} $line]
    if {![regexp -nocase {^x} [lindex $fields 0]]} {
        return ""
    }
    set names [lmap field [lrange $fields 1 end] {
        if {[string first = $field] >= 0} break
        string tolower $field
    }]
    if {[llength $names] < 2} {
        error "instance line has no cell: $line"
    }
    return [dict create name [string tolower [lindex $fields 0]] \
        nodes [lrange $names 0 end-1] cell [lindex $names end]]
}

# Instances of a subcircuit body, each with its line index
proc ::orpine::spice::body {lines cell} {
    set instances {}
    for {set index [expr {[dict get $cell first] + 1}]} {$index < [dict get $cell last]} {incr index} {
        set instance [instance [lindex $lines $index]]
        if {$instance ne ""} {
            dict set instance index $index
            lappend instances $instance
        }
    }
    return $instances
}
