# ------------------------------------------------------------------------------
# verify.test: prediction check against simulated figures
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::verify
package require orpine::mismatch
package require orpine::sizes
package require sha256

set cases     [file join $root tests cases verify]
set output    [file join $root build tests verify]
set open_rows {orpine:study:predictions}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Predictions as rows of key value unit kind tolerance bench
proc predicted {rows} {
    set figures [dict create]
    foreach {key value unit kind tolerance bench} $rows {
        dict set figures $key [dict create value $value unit $unit kind $kind \
            tolerance $tolerance bench $bench]
    }
    return $figures
}

proc run {bench corner figures {settings {}}} {
    return [dict create bench $bench corner $corner settings $settings \
        folder [file join verify ${bench}_$corner] figures $figures]
}

# A trimmed run whose trim bracketed f0
proc tuned {bench corner figures} {
    return [run $bench $corner [dict merge {vtune_trim 0.35 trim_bracketed 1} $figures] \
        {fref 1.59e6}]
}

proc compared {predictions runs {samples {}}} {
    global open_rows
    return [orpine::verify::compare $predictions $runs $samples $open_rows]
}

proc verdicts {result} {
    return [lmap row [dict get $result rows] {
        list [dict get $row name] [dict get $row corner] [dict get $row verdict]
    }]
}

proc Write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc Read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# q at tt against a simulated value, returns the verdict
proc q_verdict {predicted simulated} {
    set result [compared [predicted [list q@tt $predicted "" rel 0.05 tune]] \
        [dict create tune@tt [tuned tune tt [list q $simulated]]]]
    return [lindex [verdicts $result] 0 2]
}

proc gain_verdict {predicted simulated} {
    set result [compared [predicted [list gain_db@tt $predicted dB abs 0.2 tune]] \
        [dict create tune@tt [tuned tune tt [list gain_db $simulated]]]]
    return [lindex [verdicts $result] 0 2]
}

# ------------------------------------------------------------------------------
# Tolerances
# ------------------------------------------------------------------------------

test verify-rel-above {a relative tolerance passes just inside and fails just past, above} -body {
    list [q_verdict 0.70 [expr {0.70 * 1.0499}]] [q_verdict 0.70 [expr {0.70 * 1.0501}]]
} -result {pass fail}

test verify-rel-below {a relative tolerance passes just inside and fails just past, below} -body {
    list [q_verdict 0.70 [expr {0.70 * 0.9501}]] [q_verdict 0.70 [expr {0.70 * 0.9499}]]
} -result {pass fail}

test verify-abs-above {an absolute tolerance passes just inside and fails just past, above} -body {
    list [gain_verdict 0.10 0.2999] [gain_verdict 0.10 0.3001]
} -result {pass fail}

test verify-abs-below {an absolute tolerance passes just inside and fails just past, below} -body {
    list [gain_verdict 0.10 -0.0999] [gain_verdict 0.10 -0.1001]
} -result {pass fail}

test verify-abs-negative-prediction {an absolute tolerance around a negative prediction} -body {
    list [gain_verdict -0.18 0.0199] [gain_verdict -0.18 0.0201] [gain_verdict -0.18 -0.3801]
} -result {pass fail fail}

test verify-supply-microamps {idd_ua in uA is held against a supply prediction in A} -body {
    set verdicts {}
    foreach idd_ua {104.9 105.1 95.1 94.9} {
        set result [compared [predicted {supply@tt 100e-6 A rel 0.05 tune}] \
            [dict create tune@tt [tuned tune tt [list idd_ua $idd_ua]]]]
        lappend verdicts [lindex [verdicts $result] 0 2]
    }
    set verdicts
} -result {pass fail pass fail}

test verify-f0-fixed-vtune {f0 comes from the fixed-vtune run where there is one} -body {
    set predictions [predicted {f0@tt 1.59e6 Hz rel 0.05 tune}]
    set outcomes {}
    foreach error_pct {4.9 5.1 -4.9 -5.1} {
        set runs [dict create \
            tune@tt       [tuned tune tt {f0_error_pct 0.0}] \
            tune_fixed@tt [run tune_fixed tt [list f0_error_pct $error_pct vtune_trim 0.3457 \
                trim_bracketed 0] {fref 1.59e6}]]
        set row [lindex [dict get [compared $predictions $runs] rows] 0]
        lappend outcomes [dict get $row verdict] [format %.0f [dict get $row simulated]]
    }
    list $outcomes [file tail [dict get $row folder]]
} -result {{pass 1667910 fail 1671090 pass 1512090 fail 1508910} tune_fixed_tt}

# The bench's own trim puts f0 on its target by construction, so where the
# sizer predicts no trim vtune f0 is listed, not compared.
test verify-f0-own-trim {without a predicted trim, f0 is listed as not simulated} -body {
    set result [compared [predicted {f0@ss_hot 1.59e6 Hz rel 0.05 tune}] \
        [dict create tune@ss_hot [tuned tune ss_hot {f0_error_pct 14.6}]]]
    list [llength [dict get $result rows]] [lmap item [dict get $result listed] {dict get $item name}] \
        [dict get $result failures]
} -result {0 f0 {}}

# ------------------------------------------------------------------------------
# Offset sigma
# ------------------------------------------------------------------------------

# The prediction against samples of sigma 1 mV at tt, ss_hot and ff_cold
proc sigma_verdicts {predicted} {
    set samples [dict create]
    foreach corner {tt ss_hot ff_cold} {
        dict set samples $corner [dict create sigma 1e-3 count 30 source values.csv]
    }
    set result [compared [predicted [list offset_sigma@tt $predicted V rel 0.25 offset]] {} $samples]
    return [lsort -unique [lmap row [dict get $result rows] {dict get $row verdict}]]
}

test verify-sigma-above {a predicted sigma just above the 95 % interval fails} -body {
    lassign [orpine::mismatch::sigma_interval 1e-3 29 0.95] low high
    list [sigma_verdicts [expr {$high * 0.9999}]] [sigma_verdicts [expr {$high * 1.0001}]]
} -result {pass fail}

test verify-sigma-below {a predicted sigma just below the 95 % interval fails} -body {
    lassign [orpine::mismatch::sigma_interval 1e-3 29 0.95] low high
    list [sigma_verdicts [expr {$low * 1.0001}]] [sigma_verdicts [expr {$low * 0.9999}]]
} -result {pass fail}

test verify-sigma-corners {the offset prediction is held at each of the three offset corners} -body {
    set samples [dict create \
        tt      {sigma 1.0e-3 count 30 source values.csv} \
        ss_hot  {sigma 1.6e-3 count 30 source values.csv} \
        ff_cold {error "values.csv holds no offset samples at ff_cold" source values.csv}]
    set result [compared [predicted {offset_sigma@tt 1.0e-3 V rel 0.25 offset}] {} $samples]
    list [verdicts $result] [dict get $result failures]
} -result {{{offset_sigma tt pass} {offset_sigma ss_hot fail} {offset_sigma ff_cold {no figure}}}\
{{offset_sigma at ss_hot outside its tolerance: 1.600 mV simulated against 1.000 mV predicted, 184 % of it}\
{offset_sigma at ff_cold: values.csv holds no offset samples at ff_cold}}}

test verify-sigma-no-spread {samples without spread fail instead of stopping the check} -body {
    set samples [dict create \
        tt      {sigma 0.0 count 30 source values.csv} \
        ss_hot  {sigma 1e-3 count 1 source values.csv} \
        ff_cold {sigma 1e-3 count 30 source values.csv}]
    set result [compared [predicted {offset_sigma@tt 1.0e-3 V rel 0.25 offset}] {} $samples]
    list [verdicts $result] [llength [dict get $result failures]]
} -result {{{offset_sigma tt {no figure}} {offset_sigma ss_hot {no figure}} {offset_sigma ff_cold pass}} 2}

# A signoff folder with report.json and spec/values.csv for the netlist
proc signoff_folder {name netlist rows {hash ""}} {
    global output
    set folder [file join $output $name signoff]
    file delete -force $folder
    if {$hash eq ""} {
        set hash [sha2::sha256 -hex -filename $netlist]
    }
    Write [file join $folder report.json] "{\"checks\": {\"spec\": {\"status\": \"fail\"}},\
        \"inputs\": {\"build/gmc_biquad/gmc_biquad.spice\": \"$hash\"}}\n"
    set text "row,where,value,unit,netlist\n"
    foreach {corner low high} $rows {
        append text "offset,\"$corner, 3sigma of 30 samples\",$low,mV,schematic\n"
        append text "offset,\"$corner, 3sigma of 30 samples\",$high,mV,schematic\n"
    }
    append text "q,tt,0.7194,,schematic\n"
    Write [file join $folder spec values.csv] $text
    return $folder
}

test verify-offset-samples {sigma of each corner from signoff's mean and 3 sigma} -body {
    set netlist [file join $cases gmc_biquad.spice]
    set folder [signoff_folder samples $netlist {tt -2.9 3.1 ss_hot -4.0 2.0 ff_cold -3.3 2.7}]
    set samples [orpine::verify::offset_samples $folder $netlist]
    lmap corner {tt ss_hot ff_cold} {
        list [format %.4g [dict get $samples $corner sigma]] [dict get $samples $corner count]
    }
} -result {{0.001 30} {0.001 30} {0.001 30}}

test verify-offset-other-netlist {samples of another netlist fail every offset corner} -body {
    set netlist [file join $cases gmc_biquad.spice]
    set folder [signoff_folder stale $netlist {tt -3 3 ss_hot -3 3 ff_cold -3 3} [string repeat 0 64]]
    set samples [orpine::verify::offset_samples $folder $netlist]
    lmap corner {tt ss_hot ff_cold} {
        string match "*ran on another gmc_biquad.spice*" [dict get $samples $corner error]
    }
} -result {1 1 1}

test verify-offset-no-report {a missing report.json fails every offset corner} -body {
    set folder [file join $output none signoff]
    file delete -force $folder
    set samples [orpine::verify::offset_samples $folder [file join $cases gmc_biquad.spice]]
    lmap corner {tt ss_hot ff_cold} {
        string match "*report.json not found*" [dict get $samples $corner error]
    }
} -result {1 1 1}

test verify-offset-garbled-report {a report.json that is not JSON fails every offset corner} -body {
    set netlist [file join $cases gmc_biquad.spice]
    set folder [signoff_folder garbled $netlist {tt -3 3 ss_hot -3 3 ff_cold -3 3}]
    Write [file join $folder report.json] "checks: spec\n"
    set samples [orpine::verify::offset_samples $folder $netlist]
    lmap corner {tt ss_hot ff_cold} {
        string match "*report.json cannot be read*" [dict get $samples $corner error]
    }
} -result {1 1 1}

test verify-offset-missing-corner {values.csv without ff_cold fails that corner alone} -body {
    set netlist [file join $cases gmc_biquad.spice]
    set folder [signoff_folder partial $netlist {tt -3 3 ss_hot -3 3}]
    set samples [orpine::verify::offset_samples $folder $netlist]
    list [dict exists $samples tt sigma] [dict exists $samples ss_hot sigma] \
        [dict get $samples ff_cold error]
} -result {1 1 {values.csv holds no offset samples at ff_cold}}

# ------------------------------------------------------------------------------
# Bench outputs
# ------------------------------------------------------------------------------

proc from_text {text} {
    return [dict create tune@tt [orpine::verify::outcome $text tune tt {} verify/tune_tt]]
}

set printed "q = 0.71\ngain_db = 0.09\nvtune_trim = 0.336\ntrim_bracketed = 1\n"

test verify-output-good {a complete bench output passes} -body {
    set result [compared [predicted {q@tt 0.7111 "" rel 0.05 tune}] [from_text $printed]]
    list [verdicts $result] [dict get $result failures]
} -result {{{q tt pass}} {}}

test verify-output-missing {a figure that the bench did not print fails} -body {
    set text [string map {"q = 0.71\n" ""} $printed]
    set result [compared [predicted {q@tt 0.7111 "" rel 0.05 tune}] [from_text $text]]
    list [verdicts $result] [dict get $result failures]
} -result {{{q tt {no figure}}} {{q at tt: tune@tt printed no q}}}

test verify-output-garbled {a garbled figure fails the run and its figures} -body {
    set text [string map {"q = 0.71" "q = 0.71x"} $printed]
    set result [compared [predicted {q@tt 0.7111 "" rel 0.05 tune gain_db@tt 0.086 dB abs 0.2 tune}] \
        [from_text $text]]
    list [verdicts $result] [dict get $result failures]
} -result {{{q tt {no figure}} {gain_db tt {no figure}}} {{tune@tt failed: unparsed result line: q = 0.71x}\
{q at tt: tune@tt failed: unparsed result line: q = 0.71x}\
{gain_db at tt: tune@tt failed: unparsed result line: q = 0.71x}}}

test verify-output-duplicated {a figure printed twice fails} -body {
    set result [compared [predicted {q@tt 0.7111 "" rel 0.05 tune}] [from_text "$printed\nq = 0.72\n"]]
    list [verdicts $result] [lindex [dict get $result failures] 0]
} -result {{{q tt {no figure}}} {tune@tt failed: figure q printed twice}}

test verify-output-empty {a bench that printed nothing fails} -body {
    set result [compared [predicted {q@tt 0.7111 "" rel 0.05 tune}] [from_text "no figures here\n"]]
    lindex [dict get $result failures] 0
} -result {tune@tt failed: ngspice printed no figures}

test verify-missing-run {a mapped prediction without its run fails} -body {
    dict get [compared [predicted {dr_db@ss_hot 62.0 dB abs 1.0 noise}] {}] failures
} -result {{dr_db at ss_hot: no run noise@ss_hot}}

# ------------------------------------------------------------------------------
# Trims
# ------------------------------------------------------------------------------

test verify-trim-not-bracketed {a trim that did not bracket fails, naming its corner} -body {
    set runs [dict create \
        tune@tt      [tuned tune tt {q 0.71}] \
        tune@ff_cold [tuned tune ff_cold {q 0.72 trim_bracketed 0 vtune_trim 0.2}]]
    set result [compared [predicted {q@tt 0.7111 "" rel 0.05 tune q@ff_cold 0.7206 "" rel 0.05 tune}] $runs]
    list [verdicts $result] [dict get $result failures]
} -result {{{q tt pass} {q ff_cold pass}} {{trim not bracketed at ff_cold (tune), vtune clamped at 0.200 V}}}

test verify-trim-noise {the noise bench's trim is held as well} -body {
    set runs [dict create noise@sf_hot [tuned noise sf_hot {dr_db 61.5 trim_bracketed 0 vtune_trim 1.0}]]
    dict get [compared [predicted {dr_db@sf_hot 61.6 dB abs 1.0 noise}] $runs] failures
} -result {{trim not bracketed at sf_hot (noise), vtune clamped at 1.000 V}}

test verify-trim-unprinted {a trimmed bench that prints no trim_bracketed fails} -body {
    set runs [dict create tune@tt [run tune tt {q 0.71 vtune_trim 0.336}]]
    dict get [compared [predicted {q@tt 0.7111 "" rel 0.05 tune}] $runs] failures
} -result {{tune@tt printed no trim_bracketed}}

test verify-trim-fixed-exempt {the fixed-vtune run has nothing to bracket} -body {
    set runs [dict create \
        tune@tt       [tuned tune tt {f0_error_pct 0.0}] \
        tune_fixed@tt [run tune_fixed tt {f0_error_pct 3.5 vtune_trim 0.3457 trim_bracketed 0} \
            {fref 1.59e6}]]
    dict get [compared [predicted {f0@tt 1.59e6 Hz rel 0.05 tune}] $runs] failures
} -result {}

# ------------------------------------------------------------------------------
# Listed and unlisted predictions
# ------------------------------------------------------------------------------

test verify-unlisted-gap {a prediction without a bench figure that is not listed fails} -body {
    set result [compared [predicted {hd3_dbc@tt -30.0 dB abs 3.0 hd3}] {}]
    dict get $result failures
} -result {{hd3_dbc@tt has no simulated figure and is not listed as not simulated}}

test verify-listed-gap {a listed prediction is printed as not simulated and passes} -body {
    set result [compared [predicted {
        margin_sense@ss_hot -0.110 V abs 0.02 cell
        margin_sense@sf_hot -0.041 V abs 0.02 cell
        margin_pair_peak@tt 0.035 V abs 0.02 cell
    }] {}]
    set result [dict merge $result {base .}]
    list [dict get $result failures] [llength [dict get $result listed]] \
        [regexp {not simulated: margin_sense at ss_hot, sf_hot; the headroom margins need [^\n]* \(orpine:study:predictions\)} \
            [orpine::verify::lines $result]] \
        [regexp {not simulated: margin_pair_peak at tt;} [orpine::verify::lines $result]]
} -result {{} 3 1 1}

test verify-listed-closed-row {a listed prediction fails once its pending row is gone} -body {
    set result [orpine::verify::compare [predicted {margin_xmv@tt_vtune_high -0.17 V abs 0.02 cell}] {} {} {}]
    dict get $result failures
} -result {{margin_xmv@tt_vtune_high is listed as not simulated, but signoff/pending has no row orpine:study:predictions}}

test verify-loop-figures "the loop figures are read from the cmfb probe, the error in mV" -body {
    set runs [dict create cmfb@tt [tuned cmfb tt {
        loop_gain_db_v1 35.8 pm_deg_v1 58.5 pole_hz_v1 29.7e3 cm_error_mv_v1 -0.39
    }]]
    set result [compared [predicted {
        loop_gain_db_v1@tt 33.9 dB abs 3.0 cmfb
        pm_deg_v1@tt 54.8 deg abs 10.0 cmfb
        cm_error_v1@tt 0.0007 V abs 0.015 cmfb
        cm_pole_v1@tt 43.4e3 Hz rel 0.25 cmfb
    }] $runs]
    list [verdicts $result] [llength [dict get $result failures]]
} -result {{{loop_gain_db_v1 tt pass} {pm_deg_v1 tt pass} {cm_error_v1 tt pass} {cm_pole_v1 tt fail}} 1}

test verify-listed-miss "a failing figure with a pending row of its own is a listed miss" -body {
    set runs [dict create cmfb@tt [tuned cmfb tt {pole_hz_v1 29.7e3}] \
        cmfb@ss_hot [tuned cmfb ss_hot {pole_hz_v1 120e3}]]
    set result [orpine::verify::compare [predicted {
        cm_pole_v1@tt 43.4e3 Hz rel 0.25 cmfb
        cm_pole_v1@ss_hot 122.1e3 Hz rel 0.25 cmfb
    }] $runs {} {orpine:study:predictions orpine:study:predictions:cm_pole_v1}]
    list [dict get $result failures] [llength [dict get $result misses]] \
        [string match "cm_pole_v1 at tt outside its tolerance:*(orpine:study:predictions:cm_pole_v1)" \
            [lindex [dict get $result misses] 0]]
} -result {{} 1 1}

test verify-listed-miss-other "a pending row of one figure leaves the others failing" -body {
    set runs [dict create cmfb@tt [tuned cmfb tt {pole_hz_v1 29.7e3 pole_hz_out 150e3}]]
    set result [orpine::verify::compare [predicted {
        cm_pole_v1@tt 43.4e3 Hz rel 0.25 cmfb
        cm_pole_out@tt 256.8e3 Hz rel 0.25 cmfb
    }] $runs {} {orpine:study:predictions orpine:study:predictions:cm_pole_v1}]
    list [llength [dict get $result misses]] [llength [dict get $result failures]] \
        [string match "cm_pole_out at tt outside*" [lindex [dict get $result failures] 0]]
} -result {1 1 1}

test verify-listed-miss-met "a pending row of a figure that passes everywhere must be dropped" -body {
    set runs [dict create cmfb@tt [tuned cmfb tt {pole_hz_v1 43.0e3}]]
    set result [orpine::verify::compare [predicted {cm_pole_v1@tt 43.4e3 Hz rel 0.25 cmfb}] $runs {} \
        {orpine:study:predictions orpine:study:predictions:cm_pole_v1}]
    list [dict get $result misses] [dict get $result failures]
} -result {{} {{cm_pole_v1 lies within its tolerance at every corner, so signoff/pending must drop orpine:study:predictions:cm_pole_v1}}}

test verify-garbled-prediction {a prediction without a tolerance kind stops the check} -body {
    compared {q@tt {value 0.71 unit {} tolerance 0.05 bench tune}} {}
} -returnCodes error -result {prediction q@tt has no kind}

test verify-bad-key {a prediction key without a corner stops the check} -body {
    compared [predicted {q 0.71 "" rel 0.05 tune}] {}
} -returnCodes error -result {prediction key "q" is not NAME@CORNER}

# ------------------------------------------------------------------------------
# Worst corner
# ------------------------------------------------------------------------------

proc worst_q {tt ss_hot} {
    set runs [dict create \
        tune@tt     [tuned tune tt     [list q $tt]] \
        tune@ss_hot [tuned tune ss_hot [list q $ss_hot]]]
    set result [compared [predicted {q@tt 0.70 "" rel 0.05 tune q@ss_hot 0.70 "" rel 0.05 tune}] $runs]
    lassign [dict get $result worst q] corner share
    return [list $corner [format %.2f $share]]
}

test verify-worst-second {the greater share is worst when it comes second} -body {
    worst_q 0.707 0.721
} -result {ss_hot 0.60}

test verify-worst-first {the greater share is worst when it comes first} -body {
    worst_q 0.721 0.707
} -result {tt 0.60}

test verify-worst-sign {a shortfall counts as much as an excess} -body {
    worst_q 0.714 0.679
} -result {ss_hot 0.60}

# ------------------------------------------------------------------------------
# Report section
# ------------------------------------------------------------------------------

set report_text "# gmc_biquad sizing report\n\n## 1 Specification\n\nText.\n\n## 19 Characterisation\n\nTables.\n"

test verify-section-append {the section is appended with the next number} -body {
    set path [file join $output section report.md]
    Write $path $report_text
    orpine::verify::write_section $path "Prediction check" "First table.\n"
    string range [Read $path] [string first "## 19" [Read $path]] end
} -result "## 19 Characterisation\n\nTables.\n\n## 20 Prediction check\n\nFirst table.\n"

test verify-section-replace {a second write replaces the section and keeps its number} -body {
    set path [file join $output section report.md]
    Write $path $report_text
    orpine::verify::write_section $path "Prediction check" "First table.\n"
    orpine::verify::write_section $path "Prediction check" "Second table.\n"
    list [regexp -all {Prediction check} [Read $path]] [string match "*## 20 Prediction check\n\nSecond table.\n" [Read $path]]
} -result {1 1}

test verify-section-middle {a section followed by another keeps the one after it} -body {
    set path [file join $output section middle.md]
    Write $path "# r\n\n## 1 A\n\na\n\n## 2 Prediction check\n\nold\n\n## 3 C\n\nc\n"
    orpine::verify::write_section $path "Prediction check" "new\n"
    Read $path
} -result "# r\n\n## 1 A\n\na\n\n## 2 Prediction check\n\nnew\n\n## 3 C\n\nc\n"

# ------------------------------------------------------------------------------
# Runs through ngspice
# ------------------------------------------------------------------------------

set settings {process tt temp 27 vdd 1.2 res typ cap typ}

proc standin {name} {
    global cases output settings
    return [dict create bench tune corner tt deck [file join $cases $name] \
        settings $settings folder [file join $output runs [file rootname $name]]]
}

test verify-run-standin {a stand-in deck runs in a worker and gives its figures} -body {
    set runs [orpine::verify::run_benches [dict create tune@tt [standin standin_tune.sp]] \
        [file join $cases gmc_biquad.spice] 1]
    dict get $runs tune@tt figures
} -result {q 0.7 vtune_trim 0.35 trim_bracketed 1.0}

test verify-run-garbled-duplicated {garbled and duplicated figures fail their runs, the others go on} -body {
    set runs [orpine::verify::run_benches [dict create \
        tune@tt     [standin standin_garbled.sp] \
        tune@ss_hot [dict merge [standin standin_duplicated.sp] {corner ss_hot}] \
        tune@ff_cold [dict merge [standin standin_tune.sp] {corner ff_cold}]] \
        [file join $cases gmc_biquad.spice] 2]
    list [regexp {unparsed result line: q = 0.7x} [dict get $runs tune@tt error]] \
        [regexp {figure q printed twice} [dict get $runs tune@ss_hot error]] \
        [dict exists $runs tune@ff_cold figures]
} -result {1 1 1}

test verify-run-no-temp {a deck without a .temp line runs at the corner temperature} -body {
    set run [dict merge [standin standin_no_temp.sp] \
        [list settings [dict merge $settings {process ss temp 125 vdd 1.08}]]]
    set runs [orpine::verify::run_benches [dict create tune@ss_hot $run] \
        [file join $cases gmc_biquad.spice] 1]
    list [dict get $runs tune@ss_hot figures] \
        [regexp {Doing analysis at TEMP = 125} [Read [file join $output runs standin_no_temp standin_no_temp.log]]]
} -result {{q 0.7 vtune_trim 0.35 trim_bracketed 1.0} 1}

test verify-run-missing-deck {a missing deck fails its run} -body {
    set runs [orpine::verify::run_benches [dict create tune@tt [standin no_such_deck.sp]] \
        [file join $cases gmc_biquad.spice] 1]
    regexp {ngspice deck \S+no_such_deck.sp not found} [dict get $runs tune@tt error]
} -result 1

test verify-run-two-includes {a deck that includes the netlist twice fails} -body {
    set runs [orpine::verify::run_benches [dict create tune@tt [standin standin_two_includes.sp]] \
        [file join $cases gmc_biquad.spice] 1]
    dict get $runs tune@tt error
} -result {standin_two_includes.sp includes gmc_biquad.spice 2 times, needs exactly 1}

test verify-run-include-replaced {the deck's include points at the netlist under check} -body {
    set text [orpine::verify::Deck [file join $cases standin_tune.sp] $settings \
        [file join $cases gmc_biquad.spice]]
    regexp -line -all "^\\.include [file join $cases gmc_biquad.spice]\$" $text
} -result 1

# ------------------------------------------------------------------------------
# The real outputs
# ------------------------------------------------------------------------------

# Runs verify on copies of build/gmc_biquad, about 70 s on 2 cores. Every
# figure that verify simulates itself must be within its tolerance. The
# offset rows also need signoff's report of the same netlist, which make
# signoff writes after these tests, so make verify holds them.
test verify-real-outputs {verify on the written biquad, every bench figure within tolerance} -body {
    set build [file join $output real]
    file delete -force $build
    file mkdir [file join $build gmc_biquad]
    foreach name {sizes.tcl gmc_biquad.spice gmc_biquad_report.md} {
        file copy [file join $root build gmc_biquad $name] [file join $build gmc_biquad $name]
    }
    file mkdir [file join $build signoff gmc_biquad spec]
    foreach name {report.json spec/values.csv} {
        set source [file join $root build signoff gmc_biquad $name]
        if {[file exists $source]} {
            file copy $source [file join $build signoff gmc_biquad $name]
        }
    }
    set status 0
    if {[catch {exec tclsh [file join $root bin orpine-sizer] --jobs 2 --build $build \
            verify [file join $root spec gmc_biquad.tcl] 2>@1} text details]} {
        set status [lindex [dict get $details -errorcode] 2]
    }
    set failures [lmap line [split $text \n] {
        if {![string match "failed: *" $line] || [string match "failed: offset_sigma at *" $line]} {
            continue
        }
        set line
    }]

    # every prediction that is not listed is compared, the offset at three
    # corners, f0 only where the sizer predicts the trim vtune
    set figures [dict get [orpine::sizes::read [file join $build gmc_biquad sizes.tcl]] figures]
    set expected 0
    dict for {key entry} $figures {
        set name [lindex [split $key @] 0]
        set corner [lindex [split $key @] 1]
        if {$name eq "offset_sigma"} {
            incr expected 3
        } elseif {$name eq "f0" && ![dict exists $figures vtune_trim@$corner]} {
            continue
        } elseif {[orpine::verify::listed $name] eq ""} {
            incr expected
        }
    }
    set report [Read [file join $build gmc_biquad gmc_biquad_report.md]]
    set compared [regexp -all -line {^\| \S+ \| \S+ \| [^|]+ \| [^|]+ \| [^|]+ \| (pass|fail|no figure) \|} $report]
    set missed 0
    foreach {line name} [regexp -all -inline -line {^\| (\S+) \| \S+ \| [^|]+ \| [^|]+ \| [^|]+ \| (?:fail|no figure) \|} $report] {
        if {$name ne "offset_sigma" && "orpine:study:predictions:$name" ni [orpine::verify::OpenRows [file join $root signoff pending]]} {
            incr missed
        }
    }
    list [expr {$status in {0 1}}] $failures [expr {$compared == $expected}] $missed \
        [regexp {\n## 20 Prediction check\n} $report] \
        [regexp {not simulated: margin_sense at } $text] \
        [file isdirectory [file join $build gmc_biquad verify tune_tt]]
} -result {1 {} 1 0 1 1 1}

# ------------------------------------------------------------------------------
# Samples of make mc
# ------------------------------------------------------------------------------

# One values.csv per corner with mean +- 3 sigma of 100 samples at sigma
proc mc_folder {name netlist sigmas} {
    global output
    set folder [file join $output mc $name]
    file delete -force $folder
    file mkdir $folder
    dict for {corner sigma} $sigmas {
        set low  [expr {-0.3 - 3.0 * $sigma}]
        set high [expr {-0.3 + 3.0 * $sigma}]
        set text "row,where,value,unit,netlist\n"
        append text "offset,\"$corner, 3sigma of 100 samples\",$low,mV,schematic\n"
        append text "offset,\"$corner, 3sigma of 100 samples\",$high,mV,schematic\n"
        Write [file join $folder $corner.csv] $text
    }
    return $folder
}

proc mc_netlist {} {
    global output
    set path [file join $output mc gmc_biquad.spice]
    Write $path "* netlist\n"
    file mtime $path [expr {[clock seconds] - 100}]
    return $path
}

test verify-mc-tolerance {100 samples are held to the 25 % of the prediction, just inside and past} -body {
    set netlist [mc_netlist]
    set folder [mc_folder edges $netlist {tt 1.249 ss_hot 1.251 ff_cold 0.751}]
    set samples [orpine::verify::mc_samples $folder $netlist]
    verdicts [compared [predicted {offset_sigma@tt 1.0e-3 V rel 0.25 offset}] {} $samples]
} -result {{offset_sigma tt pass} {offset_sigma ss_hot fail} {offset_sigma ff_cold pass}}

test verify-mc-low {a sigma just below 75 % of the prediction fails} -body {
    set netlist [mc_netlist]
    set folder [mc_folder low $netlist {tt 0.749 ss_hot 1.0 ff_cold 1.0}]
    set samples [orpine::verify::mc_samples $folder $netlist]
    verdicts [compared [predicted {offset_sigma@tt 1.0e-3 V rel 0.25 offset}] {} $samples]
} -result {{offset_sigma tt fail} {offset_sigma ss_hot pass} {offset_sigma ff_cold pass}}

test verify-mc-missing {a corner without its file has no figure and fails} -body {
    set netlist [mc_netlist]
    set folder [mc_folder missing $netlist {tt 1.0 ss_hot 1.0}]
    set samples [orpine::verify::mc_samples $folder $netlist]
    dict get [compared [predicted {offset_sigma@tt 1.0e-3 V rel 0.25 offset}] {} $samples] failures
} -result {{offset_sigma at ff_cold: ff_cold.csv not found, run make mc}}

test verify-mc-stale {samples older than the netlist fail} -body {
    set netlist [mc_netlist]
    set folder [mc_folder stale $netlist {tt 1.0 ss_hot 1.0 ff_cold 1.0}]
    file mtime $netlist [clock seconds]
    file mtime [file join $folder tt.csv] [expr {[clock seconds] - 200}]
    set samples [orpine::verify::mc_samples $folder $netlist]
    dict get $samples tt error
} -result {tt.csv is older than the netlist, run make mc again}

test verify-mc-garbled {a garbled values file fails its corner} -body {
    set netlist [mc_netlist]
    set folder [mc_folder garbled $netlist {tt 1.0 ss_hot 1.0 ff_cold 1.0}]
    Write [file join $folder tt.csv] "row,where,value,unit,netlist\noffset,\"tt, 3sigma of 100 samples\",-3.O,mV,schematic\n"
    set samples [orpine::verify::mc_samples $folder $netlist]
    string match {*"-3.O"*} [dict get $samples tt error]
} -result 1

cleanupTests
