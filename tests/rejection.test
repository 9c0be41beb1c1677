# ------------------------------------------------------------------------------
# rejection.test: cmrr and psrr benches against single-ended drives
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::ngspice
package require orpine::spec

set benches [file join $root benches]
set cases   [file join $root tests cases rejection]
set runs    [file join $root build tests rejection]
set netlist [file join $root build gmc_biquad gmc_biquad.spice]
set least   [file join $root bin least-sample]
set spec    [orpine::spec::load [file join $root spec gmc_biquad.tcl]]

# ------------------------------------------------------------------------------
# Tolerances and sample
# ------------------------------------------------------------------------------

set hand_tolerance_db 0.5
set seed              1

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# signoff runs sample N of a row on the mismatch sections of the model
# libraries, with .option seed=N after the title.
proc sample_text {text seed} {
    foreach library {cornerMOSlv cornerCAP cornerRES} {
        set count [regsub -all -line "^(\\.lib\\s+\\S*$library\\.lib\\s+\\w+)\[ \t\]*\$" \
            $text {\1_mismatch} text]
        if {$count != 1} {
            error "deck has $count .lib lines of $library, needs 1"
        }
    }
    return [join [linsert [split $text \n] 1 ".option seed=$seed"] \n]
}

# Runs deck text at tt for one mismatch sample and returns its figures.
# Relative includes are resolved from folder. Each run is made once.
proc simulate {name text folder seed expect {settings {}}} {
    global spec runs netlist
    if {![info exists ::done]} {
        set ::done [dict create]
    }
    if {[dict exists $::done $name]} {
        return [dict get $::done $name]
    }
    if {![file isfile $netlist]} {
        error "build/gmc_biquad/gmc_biquad.spice is missing; make write builds it"
    }
    set all [concat [orpine::spec::corner_settings $spec tt] $settings]
    set text [orpine::ngspice::prepare_text $text $folder $all $name.sp]
    set text [sample_text $text $seed]
    set run [file join $runs $name]
    file delete -force $run
    set figures [orpine::ngspice::run $text $run -name $name -expect $expect]
    orpine::ngspice::check_temperature [file join $run $name.log] [dict get $all temp]
    dict set ::done $name $figures
    return $figures
}

# The bench deck, with each pattern of edits replaced exactly once
proc bench {name bench seed {edits {}}} {
    set text [read_text [file join $::benches $bench.sp]]
    foreach {pattern replacement} $edits {
        if {[regsub -all -line $pattern $text $replacement text] != 1} {
            error "$bench.sp does not hold exactly one line matching $pattern"
        }
    }
    return [simulate $name $text $::benches $seed [list ${bench}_db add_mag vtune_trim]]
}

# The responses to inp, inn and vdd alone at the trim of a bench run
proc single_ended {name seed vtune} {
    set text [read_text [file join $::cases single_ended.sp]]
    set names {}
    foreach drive {hp hn hs} {
        lappend names ${drive}_real ${drive}_imag
    }
    return [simulate $name $text $::cases $seed $names [list vtune [format %.9g $vtune]]]
}

# ------------------------------------------------------------------------------
# Hand arithmetic
# ------------------------------------------------------------------------------

# With inp = vic + vid/2 and inn = vic - vid/2, the differential output is
# vid (Hp - Hn)/2 + vic (Hp + Hn).
proc hand_gains {responses} {
    foreach name {hp_real hp_imag hn_real hn_imag hs_real hs_imag} {
        set $name [dict get $responses $name]
    }
    set add [expr {hypot(($hp_real - $hn_real) / 2.0, ($hp_imag - $hn_imag) / 2.0)}]
    set acd [expr {hypot($hp_real + $hn_real, $hp_imag + $hn_imag)}]
    set avd [expr {hypot($hs_real, $hs_imag)}]
    return [dict create add_mag $add acd_mag $acd avd_mag $avd \
        cmrr_db [expr {20.0 * log10($add / $acd)}] \
        psrr_db [expr {20.0 * log10($add / $avd)}]]
}

# A bench run and the hand figures of the same sample at its trim
proc compare {name bench {edits {}}} {
    set figures [bench $name $bench $::seed $edits]
    set hand [hand_gains [single_ended ${name}_single $::seed [dict get $figures vtune_trim]]]
    return [list $figures $hand]
}

proc apart_db {figures hand name} {
    return [expr {20.0 * log10([dict get $figures $name] / [dict get $hand $name])}]
}

proc verdict {passes text} {
    if {$passes} {
        return ok
    }
    return $text
}

# ------------------------------------------------------------------------------
# Sample settings
# ------------------------------------------------------------------------------

test rejection-sample-lines {a sample runs on the mismatch sections that signoff uses, seed after the title} -body {
    set text [orpine::ngspice::prepare [file join $benches cmrr.sp] \
        [orpine::spec::corner_settings $spec tt]]
    set lines [split [sample_text $text 7] \n]
    set found [lmap line [lsearch -all -inline -regexp $lines {^\.(lib|option)\s}] {
        regsub {^(\.lib)\s+\S*/} $line {\1 }
    }]
    list [lindex $lines 1] $found
} -result {{.option seed=7} {{.option seed=7} {.lib cornerMOSlv.lib mos_tt_mismatch} {.lib cornerCAP.lib cap_typ_mismatch} {.lib cornerRES.lib res_typ_mismatch}}}

test rejection-sample-lines-missing {a deck without its cornerCAP line cannot be made a sample} -body {
    set text [regsub -line {^\.lib\s+cornerCAP\.lib.*$} [read_text [file join $benches cmrr.sp]] ""]
    list [catch {sample_text $text 1} message] $message
} -result {1 {deck has 0 .lib lines of cornerCAP, needs 1}}

# ------------------------------------------------------------------------------
# Benches against the hand arithmetic
# ------------------------------------------------------------------------------

test rejection-cmrr-hand-tt {cmrr_db of a tt sample against Hp and Hn of the same sample} -body {
    lassign [compare cmrr cmrr] figures hand
    set apart [expr {[dict get $figures cmrr_db] - [dict get $hand cmrr_db]}]
    puts [format "rejection cmrr tt seed %d: bench %.3f dB, hand %.3f dB (Add %.5f, Acd %.4g),\
        %+.4f dB apart, vtune trim %.5f V" $seed [dict get $figures cmrr_db] \
        [dict get $hand cmrr_db] [dict get $hand add_mag] [dict get $hand acd_mag] $apart \
        [dict get $figures vtune_trim]]
    verdict [expr {abs($apart) <= $hand_tolerance_db}] "cmrr_db $apart dB from the hand figure"
} -result ok

test rejection-cmrr-gains-hand-tt {the printed gains of the cmrr bench against the hand Add and Acd} -body {
    lassign [compare cmrr cmrr] figures hand
    set apart [lmap name {add_mag acd_mag} {apart_db $figures $hand $name}]
    verdict [expr {[tcl::mathfunc::max {*}[lmap value $apart {expr {abs($value)}}]]
            <= $hand_tolerance_db}] "add_mag and acd_mag $apart dB from the hand figures"
} -result ok

test rejection-psrr-hand-tt {psrr_db of a tt sample against Hp, Hn and the vdd response of the same sample} -body {
    lassign [compare psrr psrr] figures hand
    set apart [expr {[dict get $figures psrr_db] - [dict get $hand psrr_db]}]
    puts [format "rejection psrr tt seed %d: bench %.3f dB, hand %.3f dB (Add %.5f, Avd %.4g),\
        %+.4f dB apart" $seed [dict get $figures psrr_db] [dict get $hand psrr_db] \
        [dict get $hand add_mag] [dict get $hand avd_mag] $apart]
    verdict [expr {abs($apart) <= $hand_tolerance_db}] "psrr_db $apart dB from the hand figure"
} -result ok

test rejection-psrr-gains-hand-tt {the printed gains of the psrr bench against the hand Add and Avd} -body {
    lassign [compare psrr psrr] figures hand
    set apart [lmap name {add_mag avd_mag} {apart_db $figures $hand $name}]
    verdict [expr {[tcl::mathfunc::max {*}[lmap value $apart {expr {abs($value)}}]]
            <= $hand_tolerance_db}] "add_mag and avd_mag $apart dB from the hand figures"
} -result ok

# ------------------------------------------------------------------------------
# Broken benches the hand check must catch
# ------------------------------------------------------------------------------

# Without the phase reset, inn keeps 180 degrees and the common-mode run is a
# differential one at twice the amplitude.
test rejection-cmrr-hand-catches-sign {a common-mode drive with inn at 180 degrees is caught} -body {
    lassign [compare cmrr_sign cmrr {{^alter @vinn\[acphase\].*$} ""}] figures hand
    set apart [expr {[dict get $figures cmrr_db] - [dict get $hand cmrr_db]}]
    verdict [expr {abs($apart) > $hand_tolerance_db}] "bench $apart dB from the hand figure"
} -result ok

test rejection-cmrr-hand-catches-half {a common-mode drive of ac 0.5 on each input is caught} -body {
    lassign [compare cmrr_half cmrr {
        {^alter @vinp\[acmag\]\s*=\s*1$} "alter @vinp\[acmag\] = 0.5"
        {^alter @vinn\[acmag\]\s*=\s*1$} "alter @vinn\[acmag\] = 0.5"
    }] figures hand
    set apart [expr {[dict get $figures cmrr_db] - [dict get $hand cmrr_db]}]
    verdict [expr {abs($apart) > $hand_tolerance_db}] "bench $apart dB from the hand figure"
} -result ok

test rejection-psrr-hand-catches-double {a supply drive of ac 2 is caught} -body {
    lassign [compare psrr_double psrr {{^alter @vdd\[acmag\]\s*=\s*1$} "alter @vdd\[acmag\] = 2"}] \
        figures hand
    set apart [expr {[dict get $figures psrr_db] - [dict get $hand psrr_db]}]
    verdict [expr {abs($apart) > $hand_tolerance_db}] "bench $apart dB from the hand figure"
} -result ok

# ------------------------------------------------------------------------------
# Decks that print no usable figure
# ------------------------------------------------------------------------------

proc run_case {deck} {
    set folder [file join $::runs runner $deck]
    file delete -force $folder
    set text [read_text [file join $::cases $deck.sp]]
    if {[catch {orpine::ngspice::run $text $folder -name $deck -expect cmrr_db} message]} {
        return [list 1 [regsub { \(?in /.*$} $message ""]]
    }
    return [list 0 $message]
}

test rejection-runner-silent {a deck that prints nothing fails} -body {
    run_case silent
} -result {1 {ngspice printed no figures}}

test rejection-runner-complex {a ratio printed as a complex pair fails} -body {
    lassign [run_case complex] status message
    list $status [string match "unparsed result line: cmrr_db = *,*" $message]
} -result {1 1}

test rejection-runner-unnamed {a figure printed under an expression fails} -body {
    lassign [run_case unnamed] status message
    list $status [string match "unparsed result line: mag(v(out)) = *" $message]
} -result {1 1}

test rejection-runner-zero {a ratio over a zero gain fails although the deck prints cmrr_db} -body {
    lassign [run_case zero] status message
    list $status [string match "ngspice reported: Error: argument out of range*" $message]
} -result {1 1}

test rejection-runner-no-ratio {a deck that prints the gains but not cmrr_db fails} -body {
    lassign [run_case magnitudes] status message
    list $status [string match "ngspice magnitudes.sp printed no figure cmrr_db*" $message]
} -result {1 1}

# ------------------------------------------------------------------------------
# Least sample of make mc
# ------------------------------------------------------------------------------

# Returns the exit status and the output of bin/least-sample.
proc least_sample {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::least {*}$args 2>@1} output details]} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "least-sample did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status [string map [list $::cases/ ""] $output]]
}

set summary [join {
    "cmrr: least 60.250 dB at tt sample 2, mean 65.583, sigma 8.179 over 3 samples"
    "psrr: least 50.750 dB at tt sample 1, mean 53.750, sigma 4.161 over 3 samples"
} \n]

test rejection-least-forward {least, mean and sigma of each row, the psrr least first} -body {
    least_sample --samples 3 [file join $cases samples_forward.csv] cmrr psrr
} -result [list 0 $summary]

test rejection-least-reversed {least, mean and sigma of each row, the psrr least last} -body {
    least_sample --samples 3 [file join $cases samples_reversed.csv] cmrr psrr
} -result [list 0 $summary]

test rejection-least-missing-file {a missing values file fails} -body {
    least_sample [file join $cases samples_none.csv] cmrr
} -result {1 {least-sample: samples_none.csv not found}}

test rejection-least-empty-value {a sample without a value fails} -body {
    least_sample [file join $cases samples_empty_value.csv] cmrr
} -result {1 {least-sample: samples_empty_value.csv line 3 gives "", not a number}}

test rejection-least-truncated {a truncated line fails} -body {
    least_sample [file join $cases samples_truncated.csv] cmrr
} -result {1 {least-sample: samples_truncated.csv line 4 does not parse: cmrr,tt sample 3,7}}

test rejection-least-header {a file with another header fails} -body {
    least_sample [file join $cases samples_header.csv] cmrr
} -result {1 {least-sample: samples_header.csv has the header "row,where,value"}}

test rejection-least-statistic {a row given as a statistic, not as samples, fails} -body {
    least_sample [file join $cases samples_statistic.csv] cmrr
} -result {1 {least-sample: samples_statistic.csv line 2 gives row cmrr at "tt, 3sigma of 3 samples", not at a sample}}

test rejection-least-repeated {a sample given twice fails} -body {
    least_sample [file join $cases samples_repeated.csv] cmrr
} -result {1 {least-sample: samples_repeated.csv gives row cmrr at tt sample 2 twice}}

test rejection-least-count {fewer samples than make mc asked for fail} -body {
    least_sample --samples 4 [file join $cases samples_forward.csv] cmrr
} -result {1 {least-sample: samples_forward.csv holds 3 samples of row cmrr, not 4}}

test rejection-least-absent-row {a row without samples fails} -body {
    least_sample [file join $cases samples_forward.csv] cmrr offset
} -result {1 {least-sample: samples_forward.csv holds no samples of row offset}}

test rejection-least-single {a row of one sample fails, because it has no sigma} -body {
    least_sample [file join $cases samples_single.csv] psrr
} -result {1 {least-sample: samples_single.csv holds 1 sample of row psrr, a sigma needs 2}}

cleanupTests
