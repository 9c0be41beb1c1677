# ------------------------------------------------------------------------------
# size_checks.test: the sizer's own checks and choices
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::size

# ------------------------------------------------------------------------------
# Worst and least picks
# ------------------------------------------------------------------------------

test sizecheck-greatest-first {the greatest is found when it comes first} -body {
    orpine::size::greatest {ss_hot 7.7e-12 tt 4.9e-12}
} -result {ss_hot 7.7e-12}

test sizecheck-greatest-last {the greatest is found when it comes last} -body {
    orpine::size::greatest {tt 4.9e-12 ss_hot 7.7e-12}
} -result {ss_hot 7.7e-12}

test sizecheck-least-first {the least is found when it comes first} -body {
    orpine::size::least {ff_cold 1.298 ss_hot 3.175}
} -result {ff_cold 1.298}

test sizecheck-least-last {the least is found when it comes last} -body {
    orpine::size::least {ss_hot 3.175 ff_cold 1.298}
} -result {ff_cold 1.298}

test sizecheck-least-negative {a negative margin is the least} -body {
    orpine::size::least {pair 0.113 pair_peak -0.021 load 0.087}
} -result {pair_peak -0.021}

test sizecheck-greatest-tie {the first of equal values is kept} -body {
    orpine::size::greatest {a 1.0 b 1.0}
} -result {a 1.0}

test sizecheck-greatest-empty {nothing to pick from fails} -body {
    orpine::size::greatest {}
} -returnCodes error -match glob -result {no name and value pairs*}

test sizecheck-greatest-odd {a name without a value fails} -body {
    orpine::size::greatest {tt 1.0 ss_hot}
} -returnCodes error -match glob -result {no name and value pairs*}

test sizecheck-greatest-garbled {a value that is not a number fails} -body {
    orpine::size::greatest {tt 1.0 ss_hot 7,7e-12}
} -returnCodes error -result {value "7,7e-12" of ss_hot is not a number}

# ------------------------------------------------------------------------------
# Supply budget
# ------------------------------------------------------------------------------

proc supply_rows {pairs} {
    lmap {corner total} $pairs {dict create corner $corner total $total}
}

test sizecheck-supply-at-limit {a block at the limit holds the row} -body {
    orpine::size::supply_misses [supply_rows {tt 112e-6 ss_hot 200e-6}] 200e-6
} -result {}

test sizecheck-supply-past-limit {a block just past the limit is a miss} -body {
    orpine::size::supply_misses [supply_rows {tt 112e-6 ss_hot 200.1e-6}] 200e-6
} -result {ss_hot 200.1e-6}

test sizecheck-supply-both-orders {every corner past the limit is named, in either order} -body {
    list [orpine::size::supply_misses [supply_rows {ss_hot 201e-6 sf_hot 205e-6 tt 1e-4}] 200e-6] \
        [orpine::size::supply_misses [supply_rows {tt 1e-4 sf_hot 205e-6 ss_hot 201e-6}] 200e-6]
} -result {{ss_hot 201e-6 sf_hot 205e-6} {sf_hot 205e-6 ss_hot 201e-6}}

test sizecheck-supply-garbled {a row without its total fails} -body {
    orpine::size::supply_misses [list [dict create corner tt]] 200e-6
} -returnCodes error -match glob -result {*total*}

# ------------------------------------------------------------------------------
# Headroom
# ------------------------------------------------------------------------------

proc headroom_row {name margins} {
    dict create name $name margins $margins
}

test sizecheck-headroom-at-limit {a margin of zero holds} -body {
    orpine::size::headroom_misses [list [headroom_row tt {pair 0.0 load 0.1}]]
} -result {}

test sizecheck-headroom-past-limit {a margin just below zero is a miss} -body {
    orpine::size::headroom_misses [list [headroom_row tt {pair -0.0001 load 0.1}]]
} -result {{tt pair -0.0001}}

test sizecheck-headroom-orders {misses are found whatever the device order} -body {
    list [orpine::size::headroom_misses [list [headroom_row sf_hot {pair_peak -0.021 tail 0.09}]]] \
        [orpine::size::headroom_misses [list [headroom_row sf_hot {tail 0.09 pair_peak -0.021}]]]
} -result {{{sf_hot pair_peak -0.021}} {{sf_hot pair_peak -0.021}}}

test sizecheck-headroom-garbled {a row without margins fails} -body {
    orpine::size::headroom_misses [list [dict create name tt]]
} -returnCodes error -match glob -result {*margins*}

# ------------------------------------------------------------------------------
# Tuning margin
# ------------------------------------------------------------------------------

proc tuning_row {name ends floor ceiling} {
    dict create name $name ends $ends floor_ratio $floor ceiling_ratio $ceiling
}

test sizecheck-tuning-at-limit {ratios at the required value hold} -body {
    orpine::size::tuning_misses [list [tuning_row tt both 1.1 1.1]] 1.1
} -result {}

test sizecheck-tuning-past-floor {a floor ratio just below the required one is a miss} -body {
    orpine::size::tuning_misses [list [tuning_row ff_cold both 1.0999 5.0]] 1.1
} -result {{ff_cold floor 1.0999}}

test sizecheck-tuning-past-ceiling {a ceiling ratio just below the required one is a miss} -body {
    orpine::size::tuning_misses [list [tuning_row ss_hot both 3.0 1.0999]] 1.1
} -result {{ss_hot ceiling 1.0999}}

test sizecheck-tuning-ends {a spread end is judged only at its own end} -body {
    orpine::size::tuning_misses [list [tuning_row tune_low floor 1.5 0.5] \
        [tuning_row tune_high ceiling 0.5 1.5]] 1.1
} -result {}

test sizecheck-tuning-garbled {a row without its ratios fails} -body {
    orpine::size::tuning_misses [list [dict create name tt ends both]] 1.1
} -returnCodes error -match glob -result {*floor_ratio*}

# ------------------------------------------------------------------------------
# Prediction tolerances
# ------------------------------------------------------------------------------

test sizecheck-tolerances {every tolerance is relative or absolute and positive} -body {
    set bad {}
    dict for {name tolerance} [orpine::size::tolerances] {
        lassign $tolerance kind amount
        if {$kind ni {rel abs} || ![string is double -strict $amount] || $amount <= 0} {
            lappend bad $name
        }
    }
    set bad
} -result {}

# ------------------------------------------------------------------------------
# Span choice
# ------------------------------------------------------------------------------

test sizecheck-span-centred {the factor puts the least floor and ceiling ratios equal} -body {
    set factor [orpine::size::span_choice {tt 2.0 ff_cold 1.3} {tt 4.0 ss_hot 1.6} 1.1 0.1]
    list [format %.4f $factor] [format %.4f [expr {1.3 * $factor}]] [format %.4f [expr {1.6 / $factor}]]
} -result {1.1094 1.4422 1.4422}

test sizecheck-span-orders {the least ratios are found in either order} -body {
    list [format %.4f [orpine::size::span_choice {ff_cold 1.3 tt 2.0} {ss_hot 1.6 tt 4.0} 1.1 0.1]] \
        [format %.4f [orpine::size::span_choice {tt 2.0 ff_cold 1.3} {tt 4.0 ss_hot 1.6} 1.1 0.1]]
} -result {1.1094 1.1094}

test sizecheck-span-at-limit {a span of exactly the required ratio at both ends is taken} -body {
    format %.4f [orpine::size::span_choice {ff_cold 1.1} {ss_hot 1.1} 1.1 0.1]
} -result 1.0000

test sizecheck-span-past-limit {a span just short of the required ratio stops the tuning step} -body {
    catch {orpine::size::span_choice {ff_cold 1.1} {ss_hot 1.0999} 1.1 0.1} message details
    list [dict get $details -errorcode] [string match "tuning: the span of tune_gen is 1.210 times*ff_cold floor*ss_hot ceiling*" $message]
} -result {{ORPINE SIZE tuning} 1}

test sizecheck-span-garbled {a ratio that is not positive fails} -body {
    orpine::size::span_choice {ff_cold 0} {ss_hot 1.2} 1.1 0.1
} -returnCodes error -result {tuning ratios must be positive}

# ------------------------------------------------------------------------------
# Sized block
# ------------------------------------------------------------------------------

# Each case of the headroom check of the written sizes, judged by the least
# margin that the sizer predicts for it. The case list is fixed, so that a
# missing figure fails instead of dropping out.
package require orpine::sizes
set sized [file join $root build gmc_biquad sizes.tcl]

proc least_margin {sized case} {
    if {![file exists $sized]} {
        error "$sized not found, run make write first"
    }
    set figures [dict get [orpine::sizes::read $sized] figures]
    set found {}
    dict for {name figure} $figures {
        if {[regexp {^margin_(\w+)@(\w+)$} $name -> device where] && $where eq $case} {
            lappend found $device [dict get $figure value]
        }
    }
    if {[llength $found] != 2} {
        error "sizes.tcl holds [expr {[llength $found] / 2}] least margins of $case, needs 1"
    }
    return $found
}

foreach case {tt ss_hot ff_cold sf_hot fs_cold ss_cold ff_hot ss_bcs ff_wcs tt_vtune_low tt_vtune_high} {
    test sizecheck-headroom-$case "every device keeps VDSsat + 50 mV at $case" -body {
        lassign [least_margin $sized $case] device margin
        expr {$margin >= 0.0 ? "ok" : [format "%s %.0f mV below" $device [expr {-1e3 * $margin}]]}
    } -result ok
}

# The common-mode error of both loops at every case, against the 20 mV that
# the loop model allows
proc cm_errors {sized} {
    if {![file exists $sized]} {
        error "$sized not found, run make write first"
    }
    set found {}
    dict for {name figure} [dict get [orpine::sizes::read $sized] figures] {
        if {[regexp {^cm_error_(v1|out)@(\w+)$} $name -> loop case]} {
            dict set found $case $loop [dict get $figure value]
        }
    }
    return $found
}

foreach case {tt ss_hot ff_cold sf_hot fs_cold ss_cold ff_hot ss_bcs ff_wcs tt_vtune_low tt_vtune_high} {
    test sizecheck-cm-error-$case "both common-mode loops hold their error within 20 mV at $case" -body {
        set errors [cm_errors $sized]
        if {![dict exists $errors $case v1] || ![dict exists $errors $case out]} {
            error "sizes.tcl holds no common-mode error of both loops at $case"
        }
        set over {}
        dict for {loop value} [dict get $errors $case] {
            if {abs($value) > 0.020} {
                lappend over [format "%s %+.1f mV" $loop [expr {1e3 * $value}]]
            }
        }
        expr {[llength $over] == 0 ? "ok" : [join $over {, }]}
    } -result ok
}

# ------------------------------------------------------------------------------
# Run reuse
# ------------------------------------------------------------------------------

set reuse_folder [file join $root build tests size_checks reuse]
set reuse_deck {divider for the run reuse
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
let half = v(b)
print half
.endc
.end}

proc deck_time {folder} {
    file mtime [file join $folder divider.log]
}

test sizecheck-reuse-same {the same deck in the same folder is not run again} -body {
    file delete -force $reuse_folder
    set first [orpine::size::RunOnce $reuse_deck $reuse_folder divider half {}]
    set stamp [file join $reuse_folder divider.log]
    file mtime $stamp 1000
    set second [orpine::size::RunOnce $reuse_deck $reuse_folder divider half {}]
    list [dict get $first half] [dict get $second half] [file mtime $stamp]
} -result {0.5 0.5 1000}

test sizecheck-reuse-changed {a changed deck is run again} -body {
    set stamp [file join $reuse_folder divider.log]
    file mtime $stamp 1000
    set figures [orpine::size::RunOnce [string map {{r2 b 0 1k} {r2 b 0 3k}} $reuse_deck] \
        $reuse_folder divider half {}]
    list [dict get $figures half] [expr {[file mtime $stamp] != 1000}]
} -result {0.75 1}

test sizecheck-reuse-kit {a run of other kit files is run again} -body {
    orpine::size::RunOnce $reuse_deck $reuse_folder divider half {}
    set stamp [file join $reuse_folder divider.log]
    file mtime $stamp 1000
    set channel [open [file join $reuse_folder kit.hash] w]
    puts $channel nokit
    close $channel
    orpine::size::RunOnce $reuse_deck $reuse_folder divider half {}
    expr {[file mtime $stamp] != 1000}
} -result 1

test sizecheck-reuse-garbled-log {a log that no longer holds the figure is run again} -body {
    orpine::size::RunOnce $reuse_deck $reuse_folder divider half {}
    set channel [open [file join $reuse_folder divider.log] w]
    puts $channel "half = garbled"
    close $channel
    dict get [orpine::size::RunOnce $reuse_deck $reuse_folder divider half {}] half
} -result 0.5

cleanupTests
