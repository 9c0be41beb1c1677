# ------------------------------------------------------------------------------
# spec.test: spec reader and the locked corner tables
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::spec

set specs   [file join $root spec]
set signoff [file join $root signoff]
set cases   [file join $root tests cases spec]
set runs    [file join $root build tests spec]
file mkdir $runs

set biquad     [file join $specs gmc_biquad.tcl]
set oscillator [file join $specs pierce_xo.tcl]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Writes a copy of a real spec with exact line replacements. A replacement
# that does not match exactly once is an error, so that a stale pattern
# cannot leave the real file under test.
proc variant {name source replacements} {
    set text [read_text $source]
    foreach {old new} $replacements {
        set count [regexp -all -line -- "^[RegexpQuote $old]\$" $text]
        if {$count != 1} {
            error "variant $name: line \"$old\" found $count times"
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join $::runs $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc RegexpQuote {text} {
    return [regsub -all {[][{}()*+?.\\^$|]} $text {\\&}]
}

# Returns {errorcode lines message} of a refused load, or the result of an
# accepted one.
proc refusal {path} {
    if {![catch {orpine::spec::load $path} message details]} {
        return [list accepted]
    }
    return [list [dict get $details -errorcode] [llength [split $message \n]] $message]
}

proc crystal_resonance {lm cm} {
    return [expr {1.0 / (2.0 * acos(-1.0) * sqrt($lm * $cm))}]
}

# ------------------------------------------------------------------------------
# Real spec files and the locked tables
# ------------------------------------------------------------------------------

test spec-real-biquad {the biquad spec loads as a filter} -body {
    set spec [orpine::spec::load $biquad]
    list [orpine::spec::kind $spec] [dict get $spec block] [dict get $spec filter f0] \
        [dict size [orpine::spec::corners $spec]]
} -result {filter gmc_biquad 1.59e6 9}

test spec-real-oscillator {the oscillator spec loads as an oscillator} -body {
    set spec [orpine::spec::load $oscillator]
    list [orpine::spec::kind $spec] [dict get $spec block] [dict get $spec crystal f] \
        [dict size [orpine::spec::corners $spec]]
} -result {oscillator pierce_xo 16e6 9}

test spec-real-corner-order {corners keep the file order} -body {
    dict keys [orpine::spec::corners [orpine::spec::load $biquad]]
} -result {tt ss_hot ff_cold sf_hot fs_cold ss_cold ff_hot ss_bcs ff_wcs}

test spec-real-corner-settings {settings of one corner for prepare_text} -body {
    orpine::spec::corner_settings [orpine::spec::load $biquad] ss_hot
} -result {process ss temp 125 vdd 1.08 res wcs cap wcs}

test spec-corner-settings-unknown {an unknown corner name is an error} -body {
    orpine::spec::corner_settings [orpine::spec::load $biquad] ss_warm
} -returnCodes error -result {corners.ss_warm: no such corner in the spec}

test spec-locked-read {the locked biquad table gives five corners, res and cap typ by default} -body {
    set locked [orpine::spec::locked_corners [file join $signoff gmc_biquad.limits.toml]]
    list [dict keys $locked] [dict get $locked tt] [dict get $locked ss_hot]
} -result {{tt ss_hot ff_cold sf_hot fs_cold} {process tt vdd 1.2 temp 27 res typ cap typ} {process ss vdd 1.08 temp 125 res wcs cap wcs}}

test spec-locked-biquad {every locked corner is in the biquad spec unchanged} -body {
    orpine::spec::missing_locked_corners [orpine::spec::load $biquad] \
        [orpine::spec::locked_corners [file join $signoff gmc_biquad.limits.toml]]
} -result {}

test spec-locked-oscillator {every locked corner is in the oscillator spec unchanged} -body {
    orpine::spec::missing_locked_corners [orpine::spec::load $oscillator] \
        [orpine::spec::locked_corners [file join $signoff pierce_xo.limits.toml]]
} -result {}

test spec-locked-dropped {a dropped locked corner is reported} -body {
    set spec [orpine::spec::load $biquad]
    dict unset spec corners ss_hot
    orpine::spec::missing_locked_corners $spec \
        [orpine::spec::locked_corners [file join $signoff gmc_biquad.limits.toml]]
} -result {{ss_hot: locked corner missing from the spec}}

test spec-locked-changed {a changed locked corner is reported} -body {
    set spec [orpine::spec::load $biquad]
    dict set spec corners ff_cold temp -30
    orpine::spec::missing_locked_corners $spec \
        [orpine::spec::locked_corners [file join $signoff gmc_biquad.limits.toml]]
} -result {{ff_cold: temp is -30 in the spec, -40 in the locked table}}

test spec-locked-several {each differing key of a corner gives its own line} -body {
    set spec [orpine::spec::load $biquad]
    dict set spec corners sf_hot {process fs vdd 1.08 temp 125 res typ cap wcs}
    orpine::spec::missing_locked_corners $spec \
        [orpine::spec::locked_corners [file join $signoff gmc_biquad.limits.toml]]
} -result {{sf_hot: process is fs in the spec, sf in the locked table} {sf_hot: cap is wcs in the spec, typ in the locked table}}

test spec-locked-vdd-tolerance {vdd is compared as a number to 1e-9} -body {
    set spec [orpine::spec::load $biquad]
    set locked [orpine::spec::locked_corners [file join $signoff gmc_biquad.limits.toml]]
    set lines {}
    foreach vdd {1.20 1.2000000005 1.200000002} {
        dict set spec corners tt vdd $vdd
        lappend lines [orpine::spec::missing_locked_corners $spec $locked]
    }
    set lines
} -result {{} {} {{tt: vdd is 1.200000002 in the spec, 1.2 in the locked table}}}

test spec-locked-garbled-line {a corner line without an equals sign fails} -body {
    orpine::spec::locked_corners [file join $cases locked_garbled_line.toml]
} -returnCodes error -match glob -result {*locked_garbled_line.toml: line 21: cannot read corner line: temp 125}

test spec-locked-garbled-header {a broken corner header fails} -body {
    orpine::spec::locked_corners [file join $cases locked_garbled_header.toml]
} -returnCodes error -match glob -result {*locked_garbled_header.toml: line 33: garbled corner header: \[\[corner\]}

test spec-locked-no-corner {a table without corners fails} -body {
    orpine::spec::locked_corners [file join $cases locked_no_corner.toml]
} -returnCodes error -match glob -result {*locked_no_corner.toml: file: no \[\[corner\]\] table}

test spec-locked-without-temp {a corner without temp fails} -body {
    orpine::spec::locked_corners [file join $cases locked_corner_without_temp.toml]
} -returnCodes error -match glob -result {*locked_corner_without_temp.toml: corner at line 39: no temp}

test spec-locked-missing-file {a missing limits file fails} -body {
    orpine::spec::locked_corners [file join $cases no_such.limits.toml]
} -returnCodes error -match glob -result {*no_such.limits.toml: file: not found or not readable}

# ------------------------------------------------------------------------------
# Refused specs
# ------------------------------------------------------------------------------

# Case file and the key its refusal must name
set refused {
    refused_unknown_top_key.tcl        title
    refused_unknown_nested_key.tcl     filter.order
    refused_missing_top_key.tcl        tuning
    refused_missing_nested_key.tcl     filter.dr_db
    refused_not_a_number.tcl           supply.idd_max
    refused_f0_in_mhz.tcl              filter.f0
    refused_q_zero.tcl                 filter.q
    refused_load_cap_negative.tcl      load.cap
    refused_vtune_reversed.tcl         tuning.vtune
    refused_vtune_above_vdd.tcl        tuning.vtune
    refused_corner_vdd.tcl             corners.ss_cold.vdd
    refused_corner_temp.tcl            corners.ff_hot.temp
    refused_corner_process.tcl         corners.sf_hot.process
    refused_corner_cap.tcl             corners.ss_bcs.cap
    refused_no_tt_corner.tcl           corners.tt
    refused_kit_nokit.tcl              kit
    refused_noise_band.tcl             filter.noise_band
    refused_vcm_above_vdd.tcl          supply.vcm
    refused_filter_bandpass.tcl        filter.type
    refused_filter_notch.tcl           filter.type
    refused_filter_and_oscillator.tcl  filter
    refused_crystal_f.tcl              crystal.f
    refused_gm_margin.tcl              oscillator.gm_margin
    refused_pair_three.tcl             ranges.temp
    refused_odd_elements.tcl           file
    refused_unbalanced_brace.tcl       file
    refused_oscillator_vcm.tcl         supply.vcm
    refused_block_name.tcl             block
    refused_block_command.tcl          block
    refused_tt_process.tcl             corners.tt.process
    refused_nan.tcl                    filter.dr_db
    refused_hex_number.tcl             load.res_min
    refused_octal_looking.tcl          ranges.temp
    refused_cap_range.tcl              load.cap_range
    refused_supply_vdd.tcl             supply.vdd
    refused_duplicate_key.tcl          filter.q
    refused_corner_name.tcl            corners.SS_cold
    refused_corner_unknown_key.tcl     corners.ff_wcs.mc
    refused_oscillator_type.tcl        oscillator.type
    refused_section_not_dict.tcl       load
    refused_ranges_vdd.tcl             ranges.vdd
    refused_offset_samples_fraction.tcl filter.offset_samples
    refused_gain_tolerance_zero.tcl    filter.gain_tolerance_db
}

test spec-refused-table {every refused case file is in the table} -body {
    set files [lmap path [glob -directory $cases refused_*.tcl] {file tail $path}]
    list [llength $files] [expr {[lsort $files] eq [lsort [dict keys $refused]]}]
} -result [list [dict size $refused] 1]

dict for {name key} $refused {
    set path [file join $cases $name]
    test spec-[file rootname $name] "refused with key $key" -body {
        lassign [refusal $path] code lines message
        list $code $lines [string first "$path: $key: " $message]
    } -result [list [list ORPINE SPEC $key] 1 0]
}

test spec-refused-first-lines {each refused case states its fault on the first line} -body {
    set bare {}
    foreach name [dict keys $refused] {
        set first [lindex [split [read_text [file join $cases $name]] \n] 0]
        if {![string match "# Refused: *" $first]} {
            lappend bare $name
        }
    }
    set bare
} -result {}

test spec-refused-no-eval {a command in the file is never run} -body {
    catch {orpine::spec::load [file join $cases refused_block_command.tcl]}
    info exists ::orpine_spec_probe
} -result 0

test spec-refused-messages {a few refusals in full} -body {
    set lines {}
    foreach name {refused_not_a_number.tcl refused_f0_in_mhz.tcl refused_vcm_above_vdd.tcl
            refused_filter_bandpass.tcl refused_crystal_f.tcl refused_octal_looking.tcl} {
        catch {orpine::spec::load [file join $cases $name]} message
        lappend lines [string range $message [string length $cases/] end]
    }
    join $lines \n
} -result {refused_not_a_number.tcl: supply.idd_max: "200uA" is not a number
refused_f0_in_mhz.tcl: filter.f0: 1.59 Hz is below 1000 Hz
refused_vcm_above_vdd.tcl: supply.vcm: 1.25 V is not below supply.vdd 1.2 V
refused_filter_bandpass.tcl: filter.type: bandpass is not supported yet, only lowpass
refused_crystal_f.tcl: crystal.f: 1.65e+07 Hz is +3.12 % from 1/(2 pi sqrt(lm cm)) = 1.6e+07 Hz, more than 0.5 %
refused_octal_looking.tcl: ranges.temp: high end 155 C is above 150 C}

test spec-refused-scratch {refusals of scratch copies} -body {
    set results {}
    foreach {name replacements} {
        duplicate_top {"kit   ihp-sg13g2" "kit   ihp-sg13g2\nkit   ihp-sg13g2"}
        overflow      {"    res_min   1.0e6" "    res_min   1e999"}
        blank_number  {"    q                 0.7071" "    q                 { 0.7071}"}
        empty_pair    {"    vtune  {0.2 1.0}" "    vtune  {}"}
    } {
        catch {orpine::spec::load [variant $name.tcl $biquad $replacements]} message
        lappend results [string range $message [string length $runs/] end]
    }
    join $results \n
} -result {duplicate_top.tcl: kit: given twice
overflow.tcl: load.res_min: "1e999" is not a number (out of double range)
blank_number.tcl: filter.q: " 0.7071" is not a number
empty_pair.tcl: tuning.vtune: "" holds 0 values, needs a pair of two numbers}

test spec-refused-empty {a file of comments only is refused with key file} -body {
    set path [file join $runs empty.tcl]
    set channel [open $path w]
    puts $channel "# nothing but a comment \{"
    close $channel
    refusal $path
} -result [list {ORPINE SPEC file} 1 "[file join $runs empty.tcl]: file: holds no keys"]

test spec-accepted-comment-brace {a brace in a comment line does not upset the dict} -body {
    set path [variant comment_brace.tcl $biquad {"block gmc_biquad" "# an open brace \{ in a comment\nblock gmc_biquad"}]
    lindex [refusal $path] 0
} -result accepted

test spec-kind-both {kind refuses a dict with both sections} -body {
    set spec [orpine::spec::load $biquad]
    dict set spec oscillator {type pierce}
    list [catch {orpine::spec::kind $spec} message details] $message [dict get $details -errorcode]
} -result {1 {filter: holds both filter and oscillator, needs exactly one} {ORPINE SPEC filter}}

test spec-kind-neither {kind refuses a dict with neither section} -body {
    set spec [orpine::spec::load $biquad]
    dict unset spec filter
    orpine::spec::kind $spec
} -returnCodes error -result {filter: holds neither filter nor oscillator, needs exactly one}

# ------------------------------------------------------------------------------
# Accepted specs
# ------------------------------------------------------------------------------

test spec-accepted-gain {a 6 dB passband gain loads} -body {
    dict get [orpine::spec::load [file join $cases gain_6db.tcl]] filter gain_db
} -result 6.0

test spec-accepted-crossing {an extra crossing corner loads and keeps the locked corners} -body {
    set spec [orpine::spec::load [file join $cases crossing_corner.tcl]]
    list [lindex [dict keys [orpine::spec::corners $spec]] end] \
        [orpine::spec::missing_locked_corners $spec \
            [orpine::spec::locked_corners [file join $signoff gmc_biquad.limits.toml]]]
} -result {fs_hot {}}

test spec-accepted-values {the checked dict keeps the file text} -body {
    set spec [orpine::spec::load $biquad]
    list [dict get $spec filter noise_band] [dict get $spec load cap] [dict get $spec tuning spread]
} -result {{100 15.9e6} 0.5e-12 0.30}

# ------------------------------------------------------------------------------
# Range limits
# ------------------------------------------------------------------------------

# Name, source, line of the real file, accepted and refused replacement,
# key of the refusal, and replacements common to both
set crystal [orpine::spec::load $oscillator]
set resonance [crystal_resonance [dict get $crystal crystal lm] [dict get $crystal crystal cm]]
set limit_cases [list \
    f0 $biquad \
        "    f0                1.59e6" "    f0                1e3" "    f0                999" \
        filter.f0 {} \
    f0_high $biquad \
        "    f0                1.59e6" "    f0                100e6" "    f0                100.1e6" \
        filter.f0 {"    noise_band        {100 15.9e6}" "    noise_band        {100 1e9}"} \
    vcm $biquad \
        "    vcm             0.7" "    vcm             1.1999999" "    vcm             1.2" \
        supply.vcm {} \
    ibias_tolerance $biquad \
        "    ibias_tolerance 0.10" "    ibias_tolerance 0" "    ibias_tolerance -0.001" \
        supply.ibias_tolerance {} \
    ibias_tolerance_high $biquad \
        "    ibias_tolerance 0.10" "    ibias_tolerance 0.4999" "    ibias_tolerance 0.5" \
        supply.ibias_tolerance {} \
    q $biquad \
        "    q                 0.7071" "    q                 0.1" "    q                 0.0999" \
        filter.q {} \
    vtune_high $biquad \
        "    vtune  {0.2 1.0}" "    vtune  {0.2 1.2}" "    vtune  {0.2 1.2001}" \
        tuning.vtune {} \
    vtune_low $biquad \
        "    vtune  {0.2 1.0}" "    vtune  {0 1.0}" "    vtune  {-0.001 1.0}" \
        tuning.vtune {} \
    load_cap $biquad \
        "    cap       0.5e-12" "    cap       0" "    cap       -1e-15" \
        load.cap {} \
    corner_temp $biquad \
        "    ff_hot  {process ff vdd 1.08 temp 125 res typ cap typ}" \
        "    ff_hot  {process ff vdd 1.08 temp -40 res typ cap typ}" \
        "    ff_hot  {process ff vdd 1.08 temp -40.1 res typ cap typ}" \
        corners.ff_hot.temp {} \
    gm_margin $oscillator \
        "    gm_margin 3.0" "    gm_margin 1" "    gm_margin 0.999" \
        oscillator.gm_margin {} \
    crystal_above $oscillator \
        "    f  16e6" \
        [format "    f  %.9g" [expr {$resonance * 1.004}]] \
        [format "    f  %.9g" [expr {$resonance * 1.006}]] \
        crystal.f {} \
    crystal_below $oscillator \
        "    f  16e6" \
        [format "    f  %.9g" [expr {$resonance * 0.996}]] \
        [format "    f  %.9g" [expr {$resonance * 0.994}]] \
        crystal.f {} \
    c0 $oscillator \
        "    c0 3e-12" "    c0 0" "    c0 100.1e-12" \
        crystal.c0 {}]

foreach {name source line accepted rejected key others} $limit_cases {
    test spec-limit-$name-accepted "$key accepted at the limit" -body {
        lindex [refusal [variant ${name}_accepted.tcl $source [list $line $accepted {*}$others]]] 0
    } -result accepted
    test spec-limit-$name-refused "$key refused just past the limit" -body {
        lassign [refusal [variant ${name}_refused.tcl $source [list $line $rejected {*}$others]]] code lines
        list $code $lines
    } -result [list [list ORPINE SPEC $key] 1]
}

test spec-limit-crystal-resonance {the crystal of the oscillator spec is on its resonance} -body {
    set error [expr {100.0 * (16e6 / $resonance - 1.0)}]
    puts [format "pierce_xo crystal: resonance %.6f MHz, f is %+.5f %% off" \
        [expr {$resonance / 1e6}] $error]
    expr {abs($error) < 0.01}
} -result 1

# ------------------------------------------------------------------------------
# Missing file
# ------------------------------------------------------------------------------

test spec-missing-file {a missing spec file is refused with key file} -body {
    set path [file join $cases no_such_spec.tcl]
    lassign [refusal $path] code lines message
    list $code $lines $message
} -result [list {ORPINE SPEC file} 1 "[file join $cases no_such_spec.tcl]: file: not found or not readable"]

test spec-folder {a folder is refused with key file} -body {
    lindex [refusal $cases] 0
} -result {ORPINE SPEC file}

cleanupTests
