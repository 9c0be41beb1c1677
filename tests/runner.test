# ------------------------------------------------------------------------------
# runner.test: tallies and known misses of all.tcl
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases runner]
set runs  [file join $root build tests runner]

# Runs a copy of all.tcl over the given case files in its own folder and
# returns its exit status, its last line and its whole output.
proc run_suite {name files known_misses} {
    global root cases runs
    set folder [file join $runs $name tests]
    file delete -force [file dirname $folder]
    file mkdir $folder
    file copy [file join $root tests all.tcl] $folder
    foreach file $files {
        file copy [file join $cases $file] $folder
    }
    if {$known_misses ne "none"} {
        set channel [open [file join $folder known_misses] w]
        puts $channel $known_misses
        close $channel
    }
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $folder all.tcl] 2>@1} output details]} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "runner copy did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status [lindex [split [string trim $output] \n] end] $output]
}

test runner-known-miss {a listed failing case does not fail the run} -body {
    lassign [run_suite known_miss {sample.test} "sample-fail  # fails on purpose"] status last output
    list $status $last [string match "*known miss: sample-fail (fails on purpose)*" $output]
} -result {0 {1 passed, 1 failed} 1}

test runner-unlisted-failure {an unlisted failing case fails the run} -body {
    lassign [run_suite unlisted {sample.test} "# no misses"] status last output
    list $status $last [string match "*failed: sample-fail*" $output]
} -result {1 {1 passed, 1 failed} 1}

test runner-listed-pass {a listed case that passes is reported and does not fail} -body {
    lassign [run_suite listed_pass {sample.test} \
        "sample-pass  # listed to be pruned\nsample-fail  # fails on purpose"] status last output
    list $status $last [string match "*listed miss now passes: sample-pass*" $output]
} -result {0 {1 passed, 1 failed} 1}

test runner-missing-list {a missing known_misses is an error} -body {
    lassign [run_suite missing_list {sample.test} none] status last output
    list $status [string match "*known_misses not found*" $output] \
        [regexp -line {^\d+ passed, \d+ failed$} $output]
} -result {2 1 0}

test runner-reasonless-miss {a listed name without a reason is an error} -body {
    lassign [run_suite reasonless {sample.test} "sample-fail"] status last output
    list $status [string match "*needs a test name and a # reason*" $output]
} -result {2 1}

test runner-broken-file {a test file that stops counts as a failed case} -body {
    lassign [run_suite broken {broken.test} "# no misses"] status last output
    list $status $last [string match "*failed: broken.test*" $output]
} -result {1 {1 passed, 1 failed} 1}

test runner-skipped-case {a skipped case counts as failed} -body {
    lassign [run_suite skipped {skipped.test} "# no misses"] status last output
    list $status $last [string match "*skipped: skipped-case*" $output]
} -result {1 {0 passed, 1 failed} 1}

test runner-no-files {a folder without test files is an error} -body {
    lassign [run_suite no_files {} "# no misses"] status last output
    list $status [string match "*no test files*" $output]
} -result {2 1}

cleanupTests
