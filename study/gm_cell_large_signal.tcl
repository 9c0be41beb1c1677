#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# gm_cell_large_signal.tcl: gm_cell compression and HD3 at tt and ff_cold
# ------------------------------------------------------------------------------

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::cellcheck
package require orpine::ngspice

set gm_bench    [file join $root benches gm_cell_gm.sp]
set study_bench [file join $root study gm_cell_large_signal.sp]
set runs        [file join $root build study gm_cell_large_signal]

set corners {
    tt      {process tt temp 27  vdd 1.2}
    ff_cold {process ff temp -40 vdd 1.32}
}
set nominal_tail 17e-6
set vpeak        0.1
set study_figures {gm_small_us gm_eff_us gm_ratio icm_max_na h1_ua hd3_dbc}

# ------------------------------------------------------------------------------
# Tail current for the tt Gm
# ------------------------------------------------------------------------------

proc cell_gm {corner folder tail} {
    global gm_bench corners
    set text [orpine::ngspice::prepare $gm_bench \
        [concat [dict get $corners $corner] [list itail $tail]]]
    set name [format itail_%.4fu [expr {$tail * 1e6}]]
    set results [orpine::ngspice::run $text $folder -name $name -expect gm_us]
    return [dict get $results gm_us]
}

file delete -force $runs
set gm_tt [cell_gm tt [file join $runs tt_gm] $nominal_tail]
set trim [orpine::cellcheck::bisect [list cell_gm ff_cold [file join $runs ff_cold_trim]] \
    [expr {$nominal_tail / 8}] $nominal_tail $gm_tt -tolerance 0.01 -steps 16]
set tails [dict create tt $nominal_tail ff_cold [dict get $trim value]]

# ------------------------------------------------------------------------------
# Quasi-static check from the DC transfer
# ------------------------------------------------------------------------------

# Reads the wrdata file of the sweep (vid, iod per line) into two lists.
proc read_transfer {path} {
    if {![file readable $path]} {
        error "transfer file $path not found"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set inputs {}
    set currents {}
    foreach line $lines {
        if {[llength $line] != 2
                || ![string is double -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 1]]} {
            error "unparsed transfer line in $path: $line"
        }
        lappend inputs [lindex $line 0]
        lappend currents [lindex $line 1]
    }
    if {[llength $inputs] < 3} {
        error "transfer file $path holds [llength $inputs] points"
    }
    return [list $inputs $currents]
}

# Samples the transfer along one period of a sine of the given peak and
# returns the fundamental amplitude and HD3 in dBc from a 1024-point DFT.
proc quasi_static {inputs currents peak} {
    set first [lindex $inputs 0]
    set step  [expr {[lindex $inputs 1] - $first}]
    set last  [expr {[llength $inputs] - 2}]
    set points 1024
    set pi [expr {acos(-1)}]
    foreach harmonic {1 3} {
        set cosine($harmonic) 0.0
        set sine($harmonic)   0.0
    }
    for {set k 0} {$k < $points} {incr k} {
        set phase [expr {2 * $pi * $k / $points}]
        set vid [expr {$peak * sin($phase)}]
        set position [expr {($vid - $first) / $step}]
        set index [expr {min(max(int(floor($position)), 0), $last)}]
        set fraction [expr {$position - $index}]
        set current [expr {[lindex $currents $index] * (1 - $fraction)
            + [lindex $currents $index+1] * $fraction}]
        foreach harmonic {1 3} {
            set cosine($harmonic) [expr {$cosine($harmonic) + $current * cos($harmonic * $phase)}]
            set sine($harmonic)   [expr {$sine($harmonic) + $current * sin($harmonic * $phase)}]
        }
    }
    foreach harmonic {1 3} {
        set amplitude($harmonic) [expr {2.0 / $points * hypot($cosine($harmonic), $sine($harmonic))}]
    }
    return [list $amplitude(1) [expr {20 * log10($amplitude(3) / $amplitude(1))}]]
}

# ------------------------------------------------------------------------------
# Large-signal runs
# ------------------------------------------------------------------------------

set rows {}
dict for {corner tail} $tails {
    set folder [file join $runs $corner]
    set text [orpine::ngspice::prepare $study_bench \
        [concat [dict get $corners $corner] [list itail $tail vpeak $vpeak]]]
    set results [orpine::ngspice::run $text $folder -expect $study_figures]
    lassign [read_transfer [file join $folder transfer.txt]] inputs currents
    lassign [quasi_static $inputs $currents $vpeak] fundamental hd3_static
    set gm_small [dict get $results gm_small_us]
    lappend rows [list $corner [expr {$tail * 1e6}] $gm_small \
        [dict get $results gm_ratio] \
        [expr {[dict get $results h1_ua] / ($vpeak * $gm_small)}] \
        [expr {1e6 * $fundamental / ($vpeak * $gm_small)}] \
        [dict get $results hd3_dbc] $hd3_static [dict get $results icm_max_na]]
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

set lines [list \
    [format "Gm at tt and %.1f uA: %.2f uS, ff_cold tail for it: %.2f uA (%.3f times tt)" \
        [expr {$nominal_tail * 1e6}] $gm_tt [expr {[dict get $tails ff_cold] * 1e6}] \
        [expr {[dict get $tails ff_cold] / $nominal_tail}]] \
    "" \
    [format "%-8s %8s %9s %10s %10s %10s %9s %9s %8s" \
        corner itail_ua gm_us secant_100 fund_tran fund_dc hd3_tran hd3_dc icm_na]]
foreach row $rows {
    lappend lines [format "%-8s %8.2f %9.2f %10.3f %10.3f %10.3f %9.1f %9.1f %8.1f" {*}$row]
}
set report [join $lines \n]
puts $report
set channel [open [file join $runs results.txt] w]
puts $channel $report
close $channel
