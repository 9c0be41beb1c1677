#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# all.tcl: tcltest runner of the project's own tests
# ------------------------------------------------------------------------------

package require Tcl 8.6

set tests_folder [file dirname [file normalize [info script]]]
set root         [file dirname $tests_folder]

proc fail {message} {
    puts stderr "all.tcl: $message"
    exit 2
}

# ------------------------------------------------------------------------------
# Known misses
# ------------------------------------------------------------------------------

# One test name per line, each with a # comment giving the reason.
proc read_known_misses {path} {
    if {![file readable $path]} {
        fail "[file tail $path] not found in [file dirname $path]"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set misses [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*(#.*)?$} $line]} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+#\s*(\S.*?)\s*$} $line -> name reason]} {
            fail "known_misses line $number needs a test name and a # reason: $line"
        }
        if {[dict exists $misses $name]} {
            fail "known_misses lists $name twice"
        }
        dict set misses $name $reason
    }
    return $misses
}

set known_misses [read_known_misses [file join $tests_folder known_misses]]

# ------------------------------------------------------------------------------
# Test files
# ------------------------------------------------------------------------------

# Arguments select test files by name (checks or checks.test), all by default.
set files [lsort [glob -nocomplain -directory $tests_folder *.test]]
if {[llength $argv] > 0} {
    set selected {}
    foreach file $files {
        set tail [file tail $file]
        foreach pattern $argv {
            if {[string match $pattern $tail] || [string match $pattern.test $tail]} {
                lappend selected $file
                break
            }
        }
    }
    set files $selected
}
if {[llength $files] == 0} {
    fail "no test files match in $tests_folder"
}

set outcomes [dict create]

proc record {name outcome} {
    global outcomes
    if {[dict exists $outcomes $name]} {
        set outcome failed
        puts "==== $name run twice"
    }
    dict set outcomes $name $outcome
}

# Each file runs in its own interpreter. The test command is wrapped so that
# every case is tallied from the counters of tcltest, which a file resets in
# its cleanupTests.
set wrapper {
    rename ::tcltest::test ::tcltest::OriginalTest
    proc ::tcltest::test {name args} {
        variable numTests
        set before [list $numTests(Failed) $numTests(Skipped) $numTests(Passed)]
        if {[catch {uplevel 1 [list ::tcltest::OriginalTest $name {*}$args]} message details]} {
            ::orpine_record $name failed
            return -options $details $message
        }
        lassign $before failed skipped passed
        if {$numTests(Failed) > $failed} {
            ::orpine_record $name failed
        } elseif {$numTests(Skipped) > $skipped} {
            ::orpine_record $name skipped
        } elseif {$numTests(Passed) > $passed} {
            ::orpine_record $name passed
        } else {
            ::orpine_record $name failed
        }
        return $message
    }
}

file mkdir [file join $root build tests tmp]
foreach file $files {
    set child [interp create]
    interp alias $child ::orpine_record {} record
    interp alias $child ::exit {} error "test file called exit"
    $child eval [list set ::argv {}]
    $child eval [list set ::argc 0]
    $child eval [list set ::argv0 $file]
    $child eval [list lappend ::auto_path [file join $root lib]]
    if {[catch {
        $child eval {package require tcltest}
        $child eval $wrapper
        $child eval [list ::tcltest::configure -tmpdir [file join $root build tests tmp]]
        $child eval [list source $file]
    } message]} {
        puts "==== [file tail $file] stopped: $message"
        record [file tail $file] failed
    }
    interp delete $child
}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

set passed 0
set failed 0
set unlisted 0
dict for {name outcome} $outcomes {
    switch -- $outcome {
        passed {
            incr passed
            if {[dict exists $known_misses $name]} {
                puts "listed miss now passes: $name"
            }
        }
        default {
            # A skipped case did not run, so it counts as failed.
            incr failed
            if {[dict exists $known_misses $name]} {
                puts "known miss: $name ([dict get $known_misses $name])"
            } else {
                incr unlisted
                puts "$outcome: $name"
            }
        }
    }
}
dict for {name reason} $known_misses {
    if {![dict exists $outcomes $name]} {
        puts "listed miss not run: $name"
    }
}

puts "$passed passed, $failed failed"
flush stdout
exit [expr {$unlisted > 0 ? 1 : 0}]
