# ------------------------------------------------------------------------------
# hd3.test: spectrum code, hd3 bench and its second sources
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::spectrum
package require orpine::ngspice
package require orpine::spec

set bench_deck [file join $root benches hd3.sp]
set post       [file join $root benches hd3_post.tcl]
set cubic_deck [file join $root tests cases hd3 cubic.sp]
set runs       [file join $root build tests hd3]
set written    [file join $root build gmc_biquad gmc_biquad.spice]
file mkdir $runs

set spec [orpine::spec::load [file join $root spec gmc_biquad.tcl]]
set pi   [expr {acos(-1.0)}]

# ------------------------------------------------------------------------------
# Tolerances
# ------------------------------------------------------------------------------

set window_tolerance_db 1.0
set cubic_tolerance_db  1.0
set phase_tolerance_deg 10.0
set cubic_a1            1.0
set cubic_a3            -4.0
set linear_floor_dbc    -120.0
set second_periods      10
set short_periods       7.5

# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

# Samples a sum of cosines over whole periods, the last sample one span after
# the first as linearize gives it. tones maps a bin of the record (harmonic
# times periods, or any other bin) to {amplitude degrees}.
proc record {frequency periods per_period tones {first 2e-6}} {
    set count [expr {int(round($periods * $per_period))}]
    set span  [expr {double($periods) / $frequency}]
    set times {}
    set values {}
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$first + $index * $span / $count}]
        set value 0.25
        dict for {bin tone} $tones {
            lassign $tone amplitude degrees
            set value [expr {$value + $amplitude
                * cos(2 * $::pi * $bin * ($time - $first) / $span + $degrees * $::pi / 180)}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

proc write_record {name times values frequency} {
    set path [file join $::runs $name hd3.data]
    file mkdir [file dirname $path]
    set channel [open $path w]
    foreach time $times value $values {
        puts $channel [format "% .8e % .8e % .8e " $time $value $frequency]
    }
    close $channel
    return $path
}

proc write_text {name text} {
    set path [file join $::runs $name hd3.data]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc dbc {ratio} {
    return [expr {20.0 * log10(abs($ratio))}]
}

proc verdict {passes text} {
    if {$passes} {
        return ok
    }
    return $text
}

# The tone at 0.01 of the fundamental is -40 dBc.
proc plain_tone {periods per_period} {
    return [record 318e3 $periods $per_period [list $periods {1.0 30} [expr {3 * $periods}] {0.01 90}]]
}

# ------------------------------------------------------------------------------
# Post script and decks
# ------------------------------------------------------------------------------

# Runs the post script on a run folder and returns {status figures output}.
proc run_post {folder} {
    set status [catch {exec env SIGNOFF_DIR=$folder [info nameofexecutable] $::post 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

proc spice_number {text} {
    set scales {meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|k|m|u|n|p)?$} $text \
            -> number suffix]} {
        error "\"$text\" is not a SPICE number"
    }
    scan $number %g value
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# The sampling parameters of the bench, which the cubic deck takes over.
proc bench_sampling {} {
    set channel [open $::bench_deck r]
    set text [read $channel]
    close $channel
    set settings {}
    foreach name {ftone vpeak settle_periods record_periods period_points point_steps tran_reltol} {
        if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" $text -> value]} {
            error "hd3.sp has no .param $name"
        }
        lappend settings $name [spice_number $value]
    }
    return $settings
}

# Runs a deck in its own folder, with the settings of a corner where one is
# given, then the post script, and returns {figures folder}. Each run is made
# once.
proc simulate {name deck corner settings} {
    global spec runs
    if {[info exists ::done($name)]} {
        return $::done($name)
    }
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    set all $settings
    if {$corner ne ""} {
        if {![file isfile $::written]} {
            error "the written netlist is missing; make write builds it"
        }
        set all [concat [orpine::spec::corner_settings $spec $corner] $settings]
    }
    set text [orpine::ngspice::prepare_text $text [file dirname $deck] $all [file tail $deck]]
    set folder [file join $runs $name]
    file delete -force $folder
    set stem [file rootname [file tail $deck]]
    orpine::ngspice::run $text $folder -name $stem -cpu 600 -wall 1200
    if {$corner ne ""} {
        orpine::ngspice::check_temperature [file join $folder $stem.log] [dict get $all temp]
    }
    set ::done($name) [list [run_post $folder] $folder]
    return $::done($name)
}

# Figures of a run whose post script must pass.
proc figures {name deck corner settings} {
    lassign [lindex [simulate $name $deck $corner $settings] 0] status figures output
    if {$status} {
        error "post script of run $name failed: $output"
    }
    return $figures
}

proc bench_tt {} {
    set first [expr {![info exists ::done(bench_tt)]}]
    set figures [figures bench_tt $::bench_deck tt {}]
    if {$first} {
        puts [format "hd3 bench tt: HD3 %s dBc at %s degrees, HD2 %s dBc, fundamental %s mV,\
            %s periods, floor %s dBc" {*}[lmap name {hd3_dbc hd3_phase_deg hd2_dbc h1_mv periods floor_dbc} {
                dict get $figures $name
            }]]
    }
    return $figures
}

proc cubic {name settings} {
    return [figures $name $::cubic_deck "" [dict merge [bench_sampling] $settings]]
}

# HD3 of v = a1 x + a3 x^3 for a tone x of peak A, signed: negative for a
# compressive term, whose harmonic lies at 180 degrees.
proc cubic_hd3 {a1 a3 peak} {
    return [expr {$a3 * $peak ** 2 / 4.0 / ($a1 + 3.0 * $a3 * $peak ** 2 / 4.0)}]
}

proc phase_apart {first second} {
    set apart [expr {fmod(abs($first - $second), 360.0)}]
    return [expr {min($apart, 360.0 - $apart)}]
}

# A figure within tolerance_db of a signed ratio, in magnitude and sign.
proc matches_cubic {figures ratio tolerance_db} {
    set expected_phase [expr {$ratio < 0 ? 180.0 : 0.0}]
    return [expr {abs([dict get $figures hd3_dbc] - [dbc $ratio]) <= $tolerance_db
        && [phase_apart [dict get $figures hd3_phase_deg] $expected_phase] <= $::phase_tolerance_deg}]
}

# ------------------------------------------------------------------------------
# Spectrum code
# ------------------------------------------------------------------------------

test hd3-spectrum-hand {HD2 and HD3 of a written 16-period tone} -body {
    lassign [record 318e3 16 64 {16 {1.0 30} 32 {0.003 0} 48 {0.01 90}}] times values
    set path [write_record hand $times $values 318e3]
    set result [orpine::spectrum::harmonics {*}[orpine::spectrum::read_record $path]]
    list [format %.5f [dict get $result h1]] [format %.2f [dict get $result hd2_dbc]] \
        [format %.3f [dict get $result hd3_dbc]] [format %.2f [dict get $result phase3_deg]] \
        [dict get $result periods] [dict get $result samples_per_period]
} -result {1.00000 -50.46 -40.000 0.00 16 64.0}

test hd3-spectrum-phase-compressive {a compressive cubic term puts the third harmonic at 180 degrees} -body {
    lassign [record 318e3 16 64 {16 {1.0 30} 48 {0.01 270}}] times values
    format %.2f [dict get [orpine::spectrum::harmonics $times $values 318e3] phase3_deg]
} -result 180.00

test hd3-spectrum-whole-just-inside {a span 0.9e-4 periods off 16 whole periods passes} -body {
    lassign [plain_tone 16 64] times values
    format %.2f [dict get [orpine::spectrum::harmonics $times $values [expr {318e3 * (1 + 0.9e-4 / 16)}]] hd3_dbc]
} -result -40.00

test hd3-spectrum-whole-just-past {a span 1.1e-4 periods off 16 whole periods is an error} -body {
    lassign [plain_tone 16 64] times values
    orpine::spectrum::harmonics $times $values [expr {318e3 * (1 + 1.1e-4 / 16)}]
} -returnCodes error -match glob -result {record of * holds 16.00011 periods of * Hz, not a whole number within 0.0001}

test hd3-spectrum-half-period {a record of 15.5 periods is an error} -body {
    lassign [plain_tone 16 64] times values
    orpine::spectrum::harmonics $times $values [expr {318e3 * 15.5 / 16}]
} -returnCodes error -match glob -result {record of * holds 15.5 periods *}

test hd3-spectrum-periods-least {eight periods are enough} -body {
    lassign [plain_tone 8 64] times values
    format %.2f [dict get [orpine::spectrum::harmonics $times $values 318e3] hd3_dbc]
} -result -40.00

test hd3-spectrum-periods-just-past {seven periods are too few} -body {
    lassign [plain_tone 7 64] times values
    orpine::spectrum::harmonics $times $values 318e3
} -returnCodes error -result {record holds 7 periods, needs at least 8}

test hd3-spectrum-samples-least {32 samples a period are enough} -body {
    lassign [plain_tone 16 32] times values
    format %.2f [dict get [orpine::spectrum::harmonics $times $values 318e3] hd3_dbc]
} -result -40.00

test hd3-spectrum-samples-just-past {31 samples a period are too few} -body {
    lassign [plain_tone 16 31] times values
    orpine::spectrum::harmonics $times $values 318e3
} -returnCodes error -result {record holds 31 samples a period, needs at least 32}

test hd3-spectrum-grid-just-inside {a sample 0.9e-3 of a step off the grid passes} -body {
    lassign [plain_tone 16 64] times values
    set step [expr {[lindex $times 1] - [lindex $times 0]}]
    lset times 300 [expr {[lindex $times 300] + 0.9e-3 * $step}]
    format %.2f [dict get [orpine::spectrum::harmonics $times $values 318e3] hd3_dbc]
} -result -40.00

test hd3-spectrum-grid-just-past {a sample 1.1e-3 of a step off the grid is an error} -body {
    lassign [plain_tone 16 64] times values
    set step [expr {[lindex $times 1] - [lindex $times 0]}]
    lset times 300 [expr {[lindex $times 300] + 1.1e-3 * $step}]
    orpine::spectrum::harmonics $times $values 318e3
} -returnCodes error -match glob -result {time grid not uniform at point 300 (0.0011 of a step off, 0.001 allowed)}

# The steps double halfway, as in a transient output that was not linearized,
# and the span still holds 16 whole periods.
test hd3-spectrum-raw-grid {a transient grid whose step doubles is an error} -body {
    set span [expr {16 / 318e3}]
    set times {}
    set values {}
    for {set index 0} {$index <= 1536} {incr index} {
        set time [expr {$index <= 1024 ? $index * $span / 2048 : ($index - 512) * $span / 1024}]
        lappend times $time
        lappend values [expr {cos(2 * $pi * 318e3 * $time)}]
    }
    orpine::spectrum::harmonics $times $values 318e3
} -returnCodes error -match glob -result {time grid not uniform at point *}

test hd3-spectrum-floor-just-inside {a spur at -80.1 dBc between the harmonics passes} -body {
    lassign [record 318e3 16 64 [list 16 {1.0 0} 48 {0.01 0} 21 [list [expr {pow(10, -80.1 / 20)}] 0]]] \
        times values
    set result [orpine::spectrum::harmonics $times $values 318e3]
    list [format %.1f [dict get $result floor_dbc]] [dict get $result floor_bin]
} -result {-80.1 21}

test hd3-spectrum-floor-just-past {a spur at -79.9 dBc between the harmonics is an error} -body {
    lassign [record 318e3 16 64 [list 16 {1.0 0} 48 {0.01 0} 21 [list [expr {pow(10, -79.9 / 20)}] 0]]] \
        times values
    orpine::spectrum::harmonics $times $values 318e3
} -returnCodes error -result {largest bin between the harmonics is -79.9 dBc at bin 21 of 16 periods, above the floor limit of -80 dBc}

foreach {order low high} {lower-first 5 90 higher-first 90 5} {
    test hd3-spectrum-floor-greatest-$order "the floor is the greater of two spurs, $order" -body {
        lassign [record 318e3 16 64 [list 16 {1.0 0} 48 {0.01 0} \
            $low [list [expr {pow(10, -95.0 / 20)}] 0] $high [list [expr {pow(10, -85.0 / 20)}] 0]]] \
            times values
        set result [orpine::spectrum::harmonics $times $values 318e3]
        list [format %.1f [dict get $result floor_dbc]] [dict get $result floor_bin]
    } -result [list -85.0 $high]
}

test hd3-spectrum-flat {a flat record is an error} -body {
    set times {}
    for {set index 0} {$index <= 1024} {incr index} {
        lappend times [expr {$index * 16 / 318e3 / 1024}]
    }
    orpine::spectrum::harmonics $times [lrepeat 1025 0.7] 318e3
} -returnCodes error -result {record is flat}

test hd3-spectrum-no-fundamental {a record with a third harmonic alone is an error} -body {
    lassign [record 318e3 16 64 {48 {0.01 0}}] times values
    orpine::spectrum::harmonics $times $values 318e3
} -returnCodes error -match glob -result {fundamental * is zero against a record of 0.02 peak to peak}

test hd3-spectrum-tone-changes {a tone column that changes is an error} -body {
    lassign [plain_tone 16 64] times values
    set path [write_record tone_changes $times $values 318e3]
    set channel [open $path a]
    puts $channel [format "% .8e % .8e % .8e " 1.0 0.0 319e3]
    close $channel
    orpine::spectrum::read_record $path
} -returnCodes error -match glob -result {*: tone column changes at line 1026 (318000.0 then 319000.0)}

test hd3-spectrum-tone-zero {a zero tone frequency is an error} -body {
    lassign [plain_tone 16 64] times values
    orpine::spectrum::read_record [write_record tone_zero $times $values 0.0]
} -returnCodes error -match glob -result {*: tone frequency 0.0 is not positive}

test hd3-spectrum-missing {a missing record is an error} -body {
    orpine::spectrum::read_record [file join $runs nowhere hd3.data]
} -returnCodes error -match glob -result {wrdata file * not found}

test hd3-spectrum-garbled {a record with a field that is no number is an error} -body {
    orpine::spectrum::read_record [write_text garbled \
        " 0.0e+00  1.0e-01  3.18e+05 \n 1.0e-07  9.9e-02  3.18e+05 \n 2.0e-07  x.9e-02  3.18e+05 \n"]
} -returnCodes error -match glob -result {line 3 of *: field 2 "x.9e-02" is not a number}

test hd3-spectrum-two-columns {a record of two columns is an error} -body {
    orpine::spectrum::read_record [write_text two_columns \
        " 0.0e+00  1.0e-01 \n 1.0e-07  9.9e-02 \n 2.0e-07  9.7e-02 \n"]
} -returnCodes error -match glob -result {line 1 of * has 2 fields, needs 3: *}

# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

test hd3-post-figures {the post script prints the figures of a written record} -body {
    lassign [plain_tone 16 64] times values
    write_record post_figures $times $values 318e3
    lassign [run_post [file join $runs post_figures]] status figures
    list $status [dict get $figures hd3_dbc] [dict get $figures periods] [dict get $figures h1_mv]
} -result {0 -40.000 16 1000.0000}

test hd3-post-missing {the post script fails on a run folder without a record} -body {
    set folder [file join $runs post_missing]
    file delete -force $folder
    file mkdir $folder
    lassign [run_post $folder] status figures output
    list $status [dict size $figures] [string match "hd3_post: wrdata file * not found*" $output]
} -result {1 0 1}

test hd3-post-garbled {the post script fails on a garbled record} -body {
    write_text post_garbled " 0.0e+00  1.0e-01  3.18e+05 \n 1.0e-07  nan  3.18e+05 \n 2.0e-07  9.7e-02  3.18e+05 \n"
    lassign [run_post [file join $runs post_garbled]] status figures output
    list $status [dict size $figures] [string match {hd3_post: line 2 of *: field 2 "nan" is not a number*} $output]
} -result {1 0 1}

test hd3-post-no-folder {the post script fails without SIGNOFF_DIR} -body {
    set status [catch {exec env -u SIGNOFF_DIR [info nameofexecutable] $post 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -result {1 {hd3_post: SIGNOFF_DIR is not set}}

# ------------------------------------------------------------------------------
# Cubic tone
# ------------------------------------------------------------------------------

# The cubic deck runs with the sampling parameters of hd3.sp. The tone peak
# at the cubic term is the differential 2 vpeak.
test hd3-cubic-analytic {HD3 of v = x - 4 x^3 at the bench sampling lies within 1 dB of the analytic value, at 180 degrees} -body {
    set peak [expr {2 * [dict get [bench_sampling] vpeak]}]
    set expected [cubic_hd3 $cubic_a1 $cubic_a3 $peak]
    set figures [cubic cubic [list a1 $cubic_a1 a3 $cubic_a3]]
    puts [format "hd3 cubic: HD3 %s dBc at %s degrees, analytic %.3f dBc at %d degrees" \
        [dict get $figures hd3_dbc] [dict get $figures hd3_phase_deg] [dbc $expected] \
        [expr {$expected < 0 ? 180 : 0}]]
    verdict [matches_cubic $figures $expected $cubic_tolerance_db] \
        "HD3 [dict get $figures hd3_dbc] dBc at [dict get $figures hd3_phase_deg] degrees"
} -result ok

test hd3-cubic-sign-caught {the cubic check fails when the sign of a3 is swapped} -body {
    set peak [expr {2 * [dict get [bench_sampling] vpeak]}]
    set figures [cubic cubic_swapped [list a1 $cubic_a1 a3 [expr {-$cubic_a3}]]]
    matches_cubic $figures [cubic_hd3 $cubic_a1 $cubic_a3 $peak] $cubic_tolerance_db
} -result 0

test hd3-cubic-amplitude-caught {the cubic check fails when the tone is twice as large} -body {
    set vpeak [dict get [bench_sampling] vpeak]
    set figures [cubic cubic_doubled [list a1 $cubic_a1 a3 $cubic_a3 vpeak [expr {2 * $vpeak}]]]
    set peak [expr {2 * $vpeak}]
    matches_cubic $figures [cubic_hd3 $cubic_a1 $cubic_a3 $peak] $cubic_tolerance_db
} -result 0

test hd3-cubic-linear {with a3 = 0 the sampling of the bench reads HD3 below -120 dBc} -body {
    set figures [cubic cubic_linear [list a1 $cubic_a1 a3 0]]
    puts [format "hd3 linear element: HD3 %s dBc, floor %s dBc" \
        [dict get $figures hd3_dbc] [dict get $figures floor_dbc]]
    verdict [expr {[dict get $figures hd3_dbc] <= $linear_floor_dbc}] \
        "HD3 [dict get $figures hd3_dbc] dBc"
} -result ok

# ------------------------------------------------------------------------------
# Biquad at tt
# ------------------------------------------------------------------------------

test hd3-bench-tt {the bench at tt prints HD3 over 16 whole periods} -body {
    set figures [bench_tt]
    verdict [expr {[dict get $figures periods] == 16
            && [string is double -strict [dict get $figures hd3_dbc]]}] \
        "figures $figures"
} -result ok

test hd3-window-tt {HD3 at tt over 10 periods lies within 1 dB and 10 degrees of the bench's 16} -body {
    set bench [bench_tt]
    set second [figures window_tt $bench_deck tt [list record_periods $second_periods]]
    puts [format "hd3 window tt: %s periods HD3 %s dBc at %s degrees, %s periods %s dBc at %s degrees" \
        [dict get $bench periods] [dict get $bench hd3_dbc] [dict get $bench hd3_phase_deg] \
        [dict get $second periods] [dict get $second hd3_dbc] [dict get $second hd3_phase_deg]]
    verdict [expr {[dict get $second periods] == $second_periods
            && abs([dict get $second hd3_dbc] - [dict get $bench hd3_dbc]) <= $window_tolerance_db
            && [phase_apart [dict get $second hd3_phase_deg] [dict get $bench hd3_phase_deg]]
                <= $phase_tolerance_deg}] \
        "second window $second, bench $bench"
} -result ok

# A cubic term lowers HD3 by 20 dB at a tenth of the tone and higher terms by
# more, while a numerical floor within reach would hold it up.
test hd3-tenth-tt {HD3 at tt falls by at least 20 dB at a tenth of the tone} -body {
    set bench [bench_tt]
    set vpeak [dict get [bench_sampling] vpeak]
    set tenth [figures tenth_tt $bench_deck tt [list vpeak [expr {$vpeak / 10}]]]
    set drop [expr {[dict get $bench hd3_dbc] - [dict get $tenth hd3_dbc]}]
    puts [format "hd3 tenth tt: HD3 %s dBc at the tenth, %.1f dB below the bench" \
        [dict get $tenth hd3_dbc] $drop]
    verdict [expr {$drop >= 20.0}] "HD3 falls by $drop dB"
} -result ok

test hd3-short-transient {a transient of 7.5 tone periods fails in the post script} -body {
    lassign [lindex [simulate short_tt $bench_deck tt [list record_periods $short_periods]] 0] \
        status figures output
    list $status [dict size $figures] [string match "*holds 7.* periods of *, not a whole number*" $output]
} -result {1 0 1}

cleanupTests
