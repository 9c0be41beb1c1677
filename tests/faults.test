# ------------------------------------------------------------------------------
# faults.test: the planted faults touch only what they claim
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::sizes

set runs [file join $root build tests faults]
set char [file join $root build char]

proc Read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A copy of the sources that the sizer needs, patched when a patch is given,
# sized and written into its own build folder. Returns that folder.
proc sized_copy {name patch} {
    global root runs char
    set copy [file join $runs $name]
    file delete -force $copy
    file mkdir $copy
    foreach folder {bin lib templates spec layout benches} {
        file copy [file join $root $folder] [file join $copy $folder]
    }
    if {$patch ne ""} {
        exec patch -p1 -d $copy -i [file join $root $patch] --quiet
    }
    foreach command {size write} {
        exec tclsh [file join $copy bin orpine-sizer] --build [file join $copy build] --char $char \
            $command [file join $copy spec gmc_biquad.tcl] 2>@1
    }
    return [file join $copy build gmc_biquad]
}

# Subcircuit of every line, "" outside one
proc owners {text} {
    set owner ""
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt (\S+)} $line -> name]} {
            set owner $name
        }
        lappend result $owner
        if {[regexp {^\.ends} $line]} {
            set owner ""
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# pair_width_halved
# ------------------------------------------------------------------------------

test faults-pair-width-halved-netlist {the patched netlist differs from the clean one only inside gm_cell_in} -body {
    set clean  [sized_copy clean ""]
    set halved [sized_copy pair_width_halved tests/faults/pair_width_halved.patch]
    set before [split [Read [file join $clean gmc_biquad.spice]] \n]
    set after  [split [Read [file join $halved gmc_biquad.spice]] \n]
    if {[llength $before] != [llength $after]} {
        error "the patched netlist has [llength $after] lines, the clean one [llength $before]"
    }
    set differing {}
    foreach old $before new $after owner [owners [join $before \n]] {
        if {$old ne $new} {
            lappend differing [list $owner [lindex $new 0]]
        }
    }
    set sizes [orpine::sizes::read [file join $halved sizes.tcl]]
    set pair_w [dict get $sizes cells gm_cell_in sizes pair_w]
    list $differing [expr {[dict get $sizes cells gm_cell_in widths xa1] / $pair_w}]
} -result {{{gm_cell_in xa1}} 0.5}

test faults-pair-width-halved-layout {the patched layout script differs only in the widths of gm_cell_in} -body {
    set clean  [file join $runs clean build gmc_biquad gmc_biquad_layout.tcl]
    set halved [file join $runs pair_width_halved build gmc_biquad gmc_biquad_layout.tcl]
    set differing {}
    foreach old [split [Read $clean] \n] new [split [Read $halved] \n] {
        if {$old ne $new} {
            lappend differing [lrange $new 0 1]
        }
    }
    set differing
} -result {{set widths(gm_cell_in)}}

test faults-patches-marked {every planted fault says that it is a deliberate test bug} -body {
    set unmarked {}
    foreach path [glob -directory [file join $root tests faults] *.patch] {
        if {![string match "Deliberate test bug*" [Read $path]]} {
            lappend unmarked [file tail $path]
        }
    }
    set unmarked
} -result {}

cleanupTests
