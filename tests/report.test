# ------------------------------------------------------------------------------
# report.test: sizing report figures against hand calculations
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::spec
package require orpine::report

set biquad     [orpine::spec::load [file join $root spec gmc_biquad.tcl]]
set oscillator [orpine::spec::load [file join $root spec pierce_xo.tcl]]
set gain_6db   [orpine::spec::load [file join $root tests cases spec gain_6db.tcl]]
set char       [file join $root build char]

# Figure name to value of every numeric row of a list of steps
proc figures {steps} {
    set result [dict create]
    foreach step $steps {
        foreach row [dict get $step rows] {
            dict set result [dict get $row name] [dict get $row value]
        }
    }
    return $result
}

proc close_to {value target tolerance} {
    return [expr {abs($value / $target - 1.0) <= $tolerance}]
}

# ------------------------------------------------------------------------------
# Biquad figures
# ------------------------------------------------------------------------------

# Hand calculations of the spec/gmc_biquad.tcl figures, each to 0.1 %:
#   w0        = 2 pi 1.59e6 = 9.99026e6 rad/s
#   C1/C2     = 1/0.7071^2 = 2.00003
#   n_band    = 4/(2 pi sqrt 2) (3 pi/sqrt 2 - 0.40067 - 1.26e-4)
#             = 0.450158 x 6.26347 = 2.81955, the tail above 10 f0 being
#               the integral of 4/x^2 + 2/x^4 from 10, less 4/(5 10^5)
#   kT        = 1.380649e-23 x 300.15 = 4.14402e-21 J
#   C2        = 2.81955 x 2 x 4.14402e-21 x 10^6.12/(0.2/(2 sqrt 2))^2
#             = 2.33685e-20 x 1.31826e6/0.005 = 6.1612e-12 F
#   C1        = 2.00003 x 6.1612 pF = 12.3226 pF
#   C2 drawn  = 6.1612 pF - 0.5 pF/2 = 5.9112 pF
#   Gm        = 9.99026e6 sqrt(12.3226e-12 x 6.1612e-12) = 87.047e-6 S
#   Gm/C2     = 87.047e-6/6.1612e-12 = 1.41282e7 1/s
#   sigma_out = 5e-3/3.806 = 1.3137e-3 V
#   A_min     = 1/u with 4u^2 + 2u = 10^(0.35/20) - 1 = 0.041118, u = 0.0197768,
#               A = 50.564
#   Q at A    = 0.70710 sqrt(1 + 0.039554 + 0.0015645)/(1 + 0.059331)
#             = 0.70710 x 1.020352/1.059331 = 0.68108
#   Q loads   = sqrt(5.9112/12.3226) = 0.69261 at no load,
#               sqrt(6.4112/12.3226) = 0.72130 at 1 pF per side,
#               0.707097 x 87.047/(87.047 + 0.5) = 0.70306 at 1 Mohm per side
set hand {
    w0                       9.99026e6
    C1/C2                    2.00003
    Gm1a/Gm1b                1.0
    n_band                   2.81955
    xi                       2.0
    kT                       4.14402e-21
    C2                       6.1612e-12
    C1                       12.3226e-12
    {C2 drawn}               5.9112e-12
    Gm                       87.047e-6
    Gm/C2                    1.41282e7
    k                        3.806
    sigma_out                1.3137e-3
    A_min                    50.564
    {A_min in dB}            34.077
    {Q at A_min}             0.68108
    {Q at C_load min}        0.69261
    {Q at C_load max}        0.72130
    {Q at R_load min}        0.70306
}

set computed [figures [orpine::report::filter_steps $biquad]]

dict for {name value} $hand {
    test report-biquad-[string map {{ } _ / _} $name] "$name agrees with the hand calculation within 0.1 %" -body {
        close_to [dict get $computed $name] $value 0.001
    } -result 1
}

test report-biquad-waiting {the figures that need the tables say so} -body {
    lsort [dict keys [dict filter $computed value "waits for*"]]
} -result [lsort {{C parasitics} {tail current} {tuning span} {pair area} {cell gain}}]

# The root is put back into the Q relation of the equation layer.
test report-biquad-predistortion {C1/C2 for Q at A_min gives Q = 0.7071 at A_min} -body {
    set ratio [dict get $computed {C1/C2 for Q at A_min}]
    set gm 87.047e-6
    set a [dict get $computed A_min]
    set result [orpine::equations::biquad_loaded $gm $gm $gm $gm [expr {$gm / $a}] \
        [expr {$ratio * 5e-12}] 5e-12 0 0]
    list [format %.3f $ratio] [close_to [dict get $result q] 0.7071 1e-6]
} -result {1.850 1}

# 10^(6/20) = 1.99526
test report-gain-6db {a 6 dB spec gives Gm1a/Gm1b = 1.995 and leaves C2 and Gm unchanged} -body {
    set figures [figures [orpine::report::filter_steps $gain_6db]]
    list [format %.3f [dict get $figures Gm1a/Gm1b]] \
        [expr {[dict get $figures C2] == [dict get $computed C2]}] \
        [expr {[dict get $figures Gm] == [dict get $computed Gm]}]
} -result {1.995 1 1}

# ------------------------------------------------------------------------------
# Oscillator figures
# ------------------------------------------------------------------------------

# Hand calculations of the spec/pierce_xo.tcl figures:
#   w       = 2 pi 16e6 = 1.005310e8 rad/s
#   C_L     = 10 pF x 10 pF/20 pF = 5 pF
#   gm_crit = 1.005310e8^2 x 50 x (100e-24 + 3e-12 x 20e-12)^2/100e-24
#           = 1.010648e16 x 50 x 2.56e-22 = 1.29363e-4 S
#   gm      = 3 x 129.363 uS = 388.09 uS
set hand_oscillator {
    w        1.005310e8
    C_L      5e-12
    gm_crit  1.29363e-4
    gm       3.88089e-4
}

set computed_oscillator [figures [orpine::report::oscillator_steps $oscillator]]

dict for {name value} $hand_oscillator {
    test report-oscillator-$name "$name agrees with the hand calculation within 0.1 %" -body {
        close_to [dict get $computed_oscillator $name] $value 0.001
    } -result 1
}

# ------------------------------------------------------------------------------
# Formatting and bad input
# ------------------------------------------------------------------------------

test report-number-prefix {numbers get four figures and an SI prefix} -body {
    list [orpine::report::number 6.1612e-12 F] [orpine::report::number 87.047e-6 S] \
        [orpine::report::number 1.59e6 Hz] [orpine::report::number 2.00003] \
        [orpine::report::number 0.0 F] [orpine::report::number -5e-3 V]
} -result {{6.161 pF} {87.05 uS} {1.590 MHz} 2.000 {0.000 F} {-5.000 mV}}

test report-number-garbled {a value that is not a number fails} -body {
    orpine::report::number 6.1p F
} -returnCodes error -match glob -result {*not a number*}

test report-missing-section {a spec without its load section fails} -body {
    orpine::report::filter_steps [dict remove $biquad load]
} -returnCodes error -match glob -result {*load*}

test report-markdown-sections {the markdown names the spec file, the version and every step} -body {
    set text [orpine::report::markdown $biquad spec/gmc_biquad.tcl v-test $char]
    list [regexp {from spec/gmc_biquad.tcl, tool version v-test} $text] \
        [regexp -all -line {^## [0-9]+ } $text] [regexp -all -line {^### 9\.[0-9]+ } $text]
} -result {1 9 5}

# The unit ratio column of the passives, as {corner ratio} pairs
proc unit_ratios {text} {
    set pairs {}
    foreach {line corner ratio} [regexp -all -inline -line \
            {^\| (\w+) \| (?:typ|wcs|bcs) \| (?:typ|wcs|bcs) \| [^|]+\| [^|]+\| [^|]+\| ([0-9.]+) \|} $text] {
        lappend pairs $corner $ratio
    }
    return $pairs
}

test report-unit-ratio-order {the unit ratio is taken against tt whatever the corner order} -body {
    set corners [dict get $biquad corners]
    set reordered [dict create ss_hot [dict get $corners ss_hot]]
    dict for {name corner} $corners {
        dict set reordered $name $corner
    }
    set first  [unit_ratios [orpine::report::markdown $biquad spec/gmc_biquad.tcl v-test $char]]
    set second [unit_ratios [orpine::report::markdown [dict replace $biquad corners $reordered] \
        spec/gmc_biquad.tcl v-test $char]]
    list [dict get $first tt] [dict get $second tt] [dict get $first ff_cold] [dict get $second ff_cold]
} -result {1.0000 1.0000 0.9008 0.9008}

test report-unit-ratio-no-tt {a spec without a tt corner stops the passives rows} -body {
    orpine::report::PassiveRows [dict replace $biquad corners [dict remove [dict get $biquad corners] tt]] $char
} -returnCodes error -result {the spec has no tt corner, against which the unit ratio is taken}

test report-markdown-no-tables {the markdown stops naming the table when a folder holds none} -body {
    orpine::report::markdown $biquad spec/gmc_biquad.tcl v-test [file join $root build tests report no_tables]
} -returnCodes error -match glob -result {*no_tables/tt/gmid_nmos.csv: table not found, build the tables with bin/orpine-sizer*characterise SPEC (or make char)}

cleanupTests
