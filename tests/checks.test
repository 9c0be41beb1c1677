# ------------------------------------------------------------------------------
# checks.test: cell judging and ngspice result parsing
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::cellcheck
package require orpine::ngspice

set cases [file join $root tests cases]
set runs  [file join $root build tests checks]

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Gm tolerance
# ------------------------------------------------------------------------------

test gm-tolerance-high-inside {9.9 % high passes 10 %} -body {
    orpine::cellcheck::within 87.92 80.0 0.10
} -result 1

test gm-tolerance-high-outside {10.1 % high fails 10 %} -body {
    orpine::cellcheck::within 88.08 80.0 0.10
} -result 0

test gm-tolerance-low-inside {9.9 % low passes 10 %} -body {
    orpine::cellcheck::within 72.08 80.0 0.10
} -result 1

test gm-tolerance-low-outside {10.1 % low fails 10 %} -body {
    orpine::cellcheck::within 71.92 80.0 0.10
} -result 0

test gm-tolerance-not-number {a Gm that is not a number is an error} -body {
    orpine::cellcheck::within 8.1e+O1 80.0 0.10
} -returnCodes error -match glob -result {*not a number*}

# expr would read 080 as an octal error and 010 as 8
test gm-tolerance-leading-zero {a Gm of 080 is read as 80 and passes} -body {
    orpine::cellcheck::within 080 80.0 0.10
} -result 1

test gm-tolerance-hexadecimal {a hexadecimal Gm is an error} -body {
    orpine::cellcheck::within 0x50 80.0 0.10
} -returnCodes error -match glob -result {*not a number*}

test gm-tolerance-nan {a NaN Gm is an error} -body {
    orpine::cellcheck::within nan 80.0 0.10
} -returnCodes error -match glob -result {*not a number*}

test gm-tolerance-empty {an empty Gm is an error} -body {
    orpine::cellcheck::within {} 80.0 0.10
} -returnCodes error -match glob -result {*not a number*}

test gm-tolerance-zero-target {a zero target is an error} -body {
    orpine::cellcheck::within 80.0 0.0 0.10
} -returnCodes error -result {target is zero}

# ------------------------------------------------------------------------------
# Headroom
# ------------------------------------------------------------------------------

test headroom-just-short {49.9 mV fails the 50 mV limit} -body {
    orpine::cellcheck::headroom_passes {xa1 120.0 xt1 49.9 xc1 200.0}
} -result 0

test headroom-just-clear {50.1 mV passes the 50 mV limit} -body {
    orpine::cellcheck::headroom_passes {xa1 120.0 xt1 50.1 xc1 200.0}
} -result 1

test headroom-least-last {the least margin is found when it comes last} -body {
    orpine::cellcheck::least_margin {xa1 118.0 xc1 134.0 xt1 52.0}
} -result {xt1 52.0}

test headroom-least-first {the least margin is found when it comes first} -body {
    orpine::cellcheck::least_margin {xt1 52.0 xc1 134.0 xa1 118.0}
} -result {xt1 52.0}

test headroom-least-negative {a negative margin is the least} -body {
    orpine::cellcheck::least_margin {xa1 118.0 xd2 -12.0 xt1 52.0}
} -result {xd2 -12.0}

test headroom-empty {an empty set of margins is an error} -body {
    orpine::cellcheck::headroom_passes {}
} -returnCodes error -result {no device margins given}

test headroom-odd-list {a list that is not a dict is an error} -body {
    orpine::cellcheck::least_margin {xa1 118.0 xt1}
} -returnCodes error -result {no device margins given}

test headroom-not-number {a margin that is not a number is an error} -body {
    orpine::cellcheck::headroom_passes {xa1 118.0 xt1 fifty}
} -returnCodes error -match glob -result {margin of xt1 "fifty" is not a number}

# ------------------------------------------------------------------------------
# Passband gain from the cell gain
# ------------------------------------------------------------------------------

# 1/(1 + x + x^2) = 10^(-0.5/20) gives x = 0.05610, so the cell needs
# A = 2/x = 35.65, or 31.04 dB, for the -0.5 dB end of the gain row. At
# 28.9 dB, A = 27.86 and x = 0.0718, which gives -0.644 dB.
test passband-gain-hand {28.9 dB cells give -0.644 dB by hand} -body {
    format %.3f [orpine::cellcheck::passband_gain_db 28.9]
} -result -0.644

test passband-gain-just-short {31.0 dB cells miss the -0.5 dB end} -body {
    expr {[orpine::cellcheck::passband_gain_db 31.0] >= -0.5}
} -result 0

test passband-gain-just-clear {31.1 dB cells meet the -0.5 dB end} -body {
    expr {[orpine::cellcheck::passband_gain_db 31.1] >= -0.5}
} -result 1

test passband-gain-simulated {the relation agrees with an ngspice biquad of ideal cells} -body {
    set text [orpine::ngspice::prepare [file join $cases biquad_cell_gain.sp] {cellgain_db 28.9}]
    set results [orpine::ngspice::run $text [file join $runs biquad_cell_gain] -expect gain_db]
    expr {abs([dict get $results gain_db] - [orpine::cellcheck::passband_gain_db 28.9]) < 0.005}
} -result 1

test passband-gain-garbled {a cell gain that is not a number is an error} -body {
    orpine::cellcheck::passband_gain_db 28.9dB
} -returnCodes error -match glob -result {cell gain * is not a number}

test passband-gain-negative {a cell gain below 0 dB is an error} -body {
    orpine::cellcheck::passband_gain_db -3
} -returnCodes error -match glob -result {*gives no integrator}

# 27.8 dB is A = 24.55, so 1 + 2/A + 4/A^2 = 1 + 0.08147 + 0.00664 = 1.0881,
# which is 0.7335 dB.
test gain-correction-hand {the correction for 27.8 dB cells alone is 0.7335 dB by hand} -body {
    format %.4f [orpine::cellcheck::centred_correction_db {27.8}]
} -result 0.7335

test gain-correction-least-first {the correction is centred when the lowest gain comes first} -body {
    format %.4f [orpine::cellcheck::centred_correction_db {26.0 28.0 30.0}]
} -result [format %.4f [expr {-([orpine::cellcheck::passband_gain_db 26.0]
    + [orpine::cellcheck::passband_gain_db 30.0]) / 2.0}]]

test gain-correction-least-last {the correction is centred when the lowest gain comes last} -body {
    format %.4f [orpine::cellcheck::centred_correction_db {30.0 28.0 26.0}]
} -result [format %.4f [expr {-([orpine::cellcheck::passband_gain_db 26.0]
    + [orpine::cellcheck::passband_gain_db 30.0]) / 2.0}]]

test gain-correction-sized {cells of the sized gain leave no error} -body {
    expr {abs([orpine::cellcheck::corrected_gain_error_db 27.8 0.7335]) < 1e-4}
} -result 1

# With 0.7335 dB of correction, 24.53 dB cells give -0.3497 dB and 24.51 dB
# cells -0.3523 dB.
test gain-corrected-just-inside {24.53 dB cells stay within 0.35 dB} -body {
    expr {abs([orpine::cellcheck::corrected_gain_error_db 24.53 0.73353]) <= 0.35}
} -result 1

test gain-corrected-just-past {24.51 dB cells fall outside 0.35 dB} -body {
    expr {abs([orpine::cellcheck::corrected_gain_error_db 24.51 0.73353]) <= 0.35}
} -result 0

test gain-corrected-higher {cells above the sized gain give a positive error} -body {
    expr {[orpine::cellcheck::corrected_gain_error_db 30.0 0.7335] > 0}
} -result 1

test gain-correction-garbled {a cell gain that is not a number is an error} -body {
    orpine::cellcheck::centred_correction_db {27.8dB}
} -returnCodes error -match glob -result {*not a number}

test gain-correction-empty {no cell gain is an error} -body {
    orpine::cellcheck::centred_correction_db {}
} -returnCodes error -result {no cell gains given}

test gain-corrected-garbled {a correction that is not a number is an error} -body {
    orpine::cellcheck::corrected_gain_error_db 27.8 0.7dB
} -returnCodes error -match glob -result {*not a number}

# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

proc linear_gm {slope current} {
    return [expr {$slope * $current}]
}

test bisect-rising {a rising Gm is brought to the target within 1 %} -body {
    set found [orpine::cellcheck::bisect {linear_gm 3.0e6} 17e-6 68e-6 130.0]
    orpine::cellcheck::within [dict get $found result] 130.0 0.01
} -result 1

test bisect-falling {a falling result is brought to the target} -body {
    set found [orpine::cellcheck::bisect {linear_gm -3.0e6} 17e-6 68e-6 -130.0]
    orpine::cellcheck::within [dict get $found value] 43.33e-6 0.01
} -result 1

test bisect-not-bracketed {a target outside the interval is an error} -body {
    orpine::cellcheck::bisect {linear_gm 3.0e6} 17e-6 68e-6 250.0
} -returnCodes error -match glob -result {target 250.0 not bracketed*}

test bisect-step-limit {running out of steps is an error} -body {
    orpine::cellcheck::bisect {linear_gm 3.0e6} 17e-6 68e-6 130.0 -tolerance 1e-9 -steps 4
} -returnCodes error -match glob -result {*not reached within 4 steps*}

test bisect-garbled-result {a command that returns no number is an error} -body {
    orpine::cellcheck::bisect {format garbled} 17e-6 68e-6 130.0
} -returnCodes error -match glob -result {result at * is not a number}

test bisect-command-error {an error of the command is passed on} -body {
    orpine::cellcheck::bisect {error "ngspice reported: Error"} 17e-6 68e-6 130.0
} -returnCodes error -result {ngspice reported: Error}

# ------------------------------------------------------------------------------
# ngspice log parsing
# ------------------------------------------------------------------------------

test parse-bench-log {the figures of a gm_cell_gm log are read} -body {
    set results [orpine::ngspice::parse [read_case gm_cell_gm_tt.out]]
    list [dict size $results] [dict get $results gm_us] [dict get $results margin_xt2_mv]
} -result {18 81.04379 263.7939}

test parse-missing-figure {a figure that was not printed is an error} -body {
    set results [orpine::ngspice::parse [read_case gm_cell_gm_tt.out]]
    orpine::ngspice::figure $results gm_tt_us
} -returnCodes error -result {figure gm_tt_us missing}

test parse-error-line {a log with an ngspice error line is an error} -body {
    orpine::ngspice::parse [read_case ngspice_unknown_subckt.out]
} -returnCodes error -result {ngspice reported: Error: unknown subckt: xdut inp inn outp outn cmfb nbias vdd vss gm_cel}

test parse-failed-measure {a log with a failed measure is an error} -body {
    orpine::ngspice::parse [read_case ngspice_measure_failed.out]
} -returnCodes error -match glob -result {ngspice reported: meas ac gain_5meg * failed!}

test parse-missing-vector {a log that prints a missing vector is an error} -body {
    orpine::ngspice::parse [read_case ngspice_missing_vector.out]
} -returnCodes error -match glob -result {ngspice reported: *gm_none is not available*}

test parse-nan {a NaN figure is an error} -body {
    orpine::ngspice::parse [read_case ngspice_garbled_figure.out]
} -returnCodes error -result {unparsed result line: gm_us = -nan}

test parse-trailing-unit {a figure with trailing text is an error} -body {
    orpine::ngspice::parse [read_case ngspice_unit_suffix.out]
} -returnCodes error -result {unparsed result line: gm_us = 8.104379e+01 uS}

test parse-no-figures {a log without figures is an error} -body {
    orpine::ngspice::parse [read_case ngspice_no_figures.out]
} -returnCodes error -result {ngspice printed no figures}

test parse-empty {an empty log is an error} -body {
    orpine::ngspice::parse ""
} -returnCodes error -result {ngspice printed no figures}

test parse-twice {a figure printed twice is an error} -body {
    orpine::ngspice::parse "gm_us = 81.0\ngm_us = 80.2\n"
} -returnCodes error -result {figure gm_us printed twice}

# ------------------------------------------------------------------------------
# Deck preparation
# ------------------------------------------------------------------------------

test prepare-settings {corner, temperature and parameters are rewritten} -body {
    set text [orpine::ngspice::prepare [file join $root benches gm_cell_gm.sp] \
        {process ss temp 125 vdd 1.08 vtune 0.69 res wcs}]
    list [regexp -line {^\.lib cornerMOSlv\.lib mos_ss$} $text] \
        [regexp -line {^\.lib cornerRES\.lib res_wcs$} $text] \
        [regexp -line {^\.temp 125$} $text] \
        [regexp -line {^\.param vdd   = 1\.08$} $text] \
        [regexp -line {^\.param vtune = 0\.69$} $text] \
        [regexp -line "^\\.include [file join $root build gmc_biquad gmc_biquad.spice]\$" $text]
} -result {1 1 1 1 1 1}

test prepare-temp-added {a deck without .temp gets the line after its title} -body {
    set text [orpine::ngspice::prepare_text "title\nv1 a 0 1\n.end" [pwd] {temp 125} t.sp]
    lrange [split $text \n] 0 1
} -result {title {.temp 125}}

test prepare-temp-twice {a deck with two .temp lines is refused} -body {
    orpine::ngspice::prepare_text "title\n.temp 27\n.temp 40\n.end" [pwd] {temp 125} t.sp
} -returnCodes error -result {deck t.sp has 2 lines for setting temp, needs exactly 1}

test prepare-capacitor-corner {the cap corner rewrites the cornerCAP section} -body {
    set text [orpine::ngspice::prepare [file join $root benches cap_unit.sp] {cap bcs}]
    regexp -line {^\.lib cornerCAP\.lib cap_bcs$} $text
} -result 1

test prepare-unknown-passive-corner {a passive corner other than typ, bcs or wcs is an error} -body {
    orpine::ngspice::prepare [file join $root benches cap_unit.sp] {cap worst}
} -returnCodes error -result {unknown cap corner "worst"}

test prepare-missing-passive-section {a res setting on a deck without cornerRES is an error} -body {
    orpine::ngspice::prepare [file join $root benches cap_unit.sp] {res wcs}
} -returnCodes error -result {deck cap_unit.sp has 0 lines for setting res, needs exactly 1}

test prepare-unknown-parameter {a setting that the deck lacks is an error} -body {
    orpine::ngspice::prepare [file join $root benches gm_cell_gm.sp] {itail 5e-6}
} -returnCodes error -result {deck gm_cell_gm.sp has 0 lines for setting itail, needs exactly 1}

test prepare-unknown-process {an unknown process corner is an error} -body {
    orpine::ngspice::prepare [file join $root benches gm_cell_gm.sp] {process nokit}
} -returnCodes error -result {unknown MOS process corner "nokit"}

test prepare-missing-deck {a missing deck is an error} -body {
    orpine::ngspice::prepare [file join $root benches no_such_bench.sp] {}
} -returnCodes error -match glob -result {ngspice deck * not found}

test section-replaced {the lines between the markers are replaced} -body {
    orpine::ngspice::replace_section "a\n* cell begin\nold\n* cell end\nb" cell "new\nlines\n"
} -result "a\n* cell begin\nnew\nlines\n* cell end\nb"

test section-missing {a deck without the section is an error} -body {
    orpine::ngspice::replace_section "a\nb" cell new
} -returnCodes error -match glob -result {deck has 0 begin and 0 end lines of section cell*}

test section-twice {a deck with the section twice is an error} -body {
    orpine::ngspice::replace_section "* cell begin\n* cell end\n* cell begin\n* cell end" cell new
} -returnCodes error -match glob -result {deck has 2 begin and 2 end lines of section cell*}

test section-reversed {an end line before the begin line is an error} -body {
    orpine::ngspice::replace_section "* cell end\nx\n* cell begin" cell new
} -returnCodes error -match glob -result {deck has 1 begin and 1 end lines of section cell*}

# ------------------------------------------------------------------------------
# Run failures
# ------------------------------------------------------------------------------

test run-missing-ngspice {a missing ngspice is an error} -setup {
    set path $::env(PATH)
    set ::env(PATH) [file join $runs empty]
    unset -nocomplain ::auto_execs(ngspice)
} -body {
    orpine::ngspice::run "title\n.end" [file join $runs missing_ngspice]
} -cleanup {
    set ::env(PATH) $path
    unset -nocomplain ::auto_execs(ngspice)
} -returnCodes error -result {ngspice not found on PATH}

test run-missing-kit {an unset PDK_ROOT is an error} -setup {
    set kit_root $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    orpine::ngspice::run "title\n.end" [file join $runs missing_kit]
} -cleanup {
    set ::env(PDK_ROOT) $kit_root
} -returnCodes error -result {PDK_ROOT is not set}

test run-exit-status {a deck that stops ngspice with an error is an error} -body {
    orpine::ngspice::run [read_case ngspice_unknown_subckt.sp] [file join $runs exit_status]
} -returnCodes error -match glob -result {ngspice deck.sp exited with status 1 *}

test run-cpu-limit {a run past its CPU limit is an error} -body {
    orpine::ngspice::run [read_case ngspice_endless.sp] [file join $runs cpu_limit] -cpu 1
} -returnCodes error -match glob -result {ngspice deck.sp exceeded 1 s of CPU time *}

test run-time-out {a run past its wall-clock limit is an error} -body {
    orpine::ngspice::run [read_case ngspice_endless.sp] [file join $runs time_out] \
        -cpu 20 -wall 1
} -returnCodes error -match glob -result {ngspice deck.sp timed out after 1 s *}

test run-missing-expected {a run that lacks an expected figure is an error} -body {
    orpine::ngspice::run [read_case ngspice_divider.sp] [file join $runs expected] \
        -expect {vout_v gm_us}
} -returnCodes error -match glob -result {ngspice deck.sp printed no figure gm_us in *}

test run-failed-measure {a run with a failed measure is an error} -body {
    orpine::ngspice::run [read_case ngspice_measure_failed.sp] [file join $runs failed_measure]
} -returnCodes error -match glob -result {ngspice reported: *}

test run-divider {a plain run returns its figures} -body {
    orpine::ngspice::run [read_case ngspice_divider.sp] [file join $runs divider] \
        -expect {vout_v}
} -result {vout_v 0.6}

test run-one-thread {the run folder's .spiceinit sets ngspice to one thread} -body {
    orpine::ngspice::run [read_case ngspice_divider.sp] [file join $runs one_thread]
    set channel [open [file join $runs one_thread .spiceinit] r]
    set text [read $channel]
    close $channel
    regexp -line {^set num_threads=1$} $text
} -result 1

cleanupTests
