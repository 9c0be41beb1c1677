# ------------------------------------------------------------------------------
# cmfb.test: common-mode loop model, its limits and the probe study
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::measure
package require orpine::cmfb

set runs [file join $root build tests cmfb]
set pi   [expr {acos(-1.0)}]

proc close_to {value target tolerance} {
    return [expr {abs($value / $target - 1.0) <= $tolerance}]
}

proc show {label value {unit ""}} {
    puts [string trimright [format "    %-44s %.6g %s" $label $value $unit]]
}

# A loop of round numbers: loop_gm 80 uS, T0 = 20, poles at 63.7 kHz,
# 4.97 MHz and 318 MHz
set inputs {
    gm_sense 20e-6  g_master 25e-6  gm_loop 100e-6  g_out 4e-6
    c_node   10e-12 c_cmfb   0.8e-12 c_tail 20e-15
}

proc inputs_with {changes} {
    global inputs
    return [dict merge $inputs $changes]
}

proc point {pm gain cm share} {
    return [dict create pm_deg $pm loop_gain_db $gain cm_error_v $cm share $share]
}

# one point of good figures, with one figure changed
proc single {changes} {
    return [dict create a [dict merge [point 60 35 0.005 0.3] $changes]]
}

# ------------------------------------------------------------------------------
# Loop model, hand values
# ------------------------------------------------------------------------------

# g_out / (2 pi c_node) = 4 uS / (2 pi 10 pF) = 63661.977 Hz
test cmfb-loop-dominant-hand {the dominant pole is g_out over 2 pi c_node} -body {
    set value [dict get [orpine::cmfb::loop $inputs] dominant_hz]
    show "dominant pole" $value Hz
    close_to $value 63661.977 1e-6
} -result 1

# 25 uS / (2 pi 0.8 pF) = 4.9735919 MHz, 40 uS / (2 pi 20 fF) = 318.30989 MHz
test cmfb-loop-second-hand {the second pole is g_master over 2 pi c_cmfb, the third 2 gm_sense over 2 pi c_tail} -body {
    set result [orpine::cmfb::loop $inputs]
    list [close_to [dict get $result second_hz] 4.9735919e6 1e-6] \
        [close_to [dict get $result tail_hz] 318.30989e6 1e-6]
} -result {1 1}

# 20 uS * 100 uS / 25 uS = 80 uS, over 4 uS gives 20, 26.0206 dB
test cmfb-loop-gain-hand {the loop gain is gm_sense gm_loop / (g_master g_out)} -body {
    set result [orpine::cmfb::loop $inputs]
    list [close_to [dict get $result loop_gm] 80e-6 1e-9] \
        [format %.4f [dict get $result loop_gain_db]]
} -result {1 26.0206}

# With a negligible third pole |T| = 1 is a quadratic in f^2, and the margin is
# 180 degrees less the phase of the two poles there.
test cmfb-loop-pm-two-poles {unity and margin agree with the closed form of two poles} -body {
    set result [orpine::cmfb::loop [inputs_with {c_tail 1e-21}]]
    set p1 63661.977
    set p2 4.9735919e6
    set a [expr {1.0 / ($p1 * $p2) ** 2}]
    set b [expr {1.0 / $p1 ** 2 + 1.0 / $p2 ** 2}]
    set c [expr {1.0 - 20.0 ** 2}]
    set unity [expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}]
    set pm [expr {180.0 - (atan($unity / $p1) + atan($unity / $p2)) * 180.0 / $pi}]
    show "unity, model and closed form" [dict get $result unity_hz] Hz
    show "" $unity Hz
    show "margin, model and closed form" [dict get $result pm_deg] deg
    show "" $pm deg
    list [close_to [dict get $result unity_hz] $unity 1e-6] \
        [expr {abs([dict get $result pm_deg] - $pm) < 1e-4}]
} -result {1 1}

test cmfb-loop-pm-falls-with-c_cmfb {a heavier net cmfb lowers the margin} -body {
    set light [dict get [orpine::cmfb::loop $inputs] pm_deg]
    set heavy [dict get [orpine::cmfb::loop [inputs_with {c_cmfb 3.2e-12}]] pm_deg]
    expr {$heavy < $light - 10.0}
} -result 1

test cmfb-loop-no-crossing {a loop gain below one has no unity crossing} -body {
    orpine::cmfb::loop [inputs_with {g_out 100e-6}]
} -returnCodes error -result {loop gain -1.94 dB has no unity crossing}

# ------------------------------------------------------------------------------
# Loop model, inputs
# ------------------------------------------------------------------------------

test cmfb-loop-missing-input {a missing capacitance fails} -body {
    orpine::cmfb::loop [dict remove $inputs c_tail]
} -returnCodes error -result {input c_tail (capacitance of one sense-tail node) missing}

test cmfb-loop-garbled-input {a unit left on a value fails} -body {
    orpine::cmfb::loop [inputs_with {c_node 10pF}]
} -returnCodes error -result {input c_node "10pF" is not a number}

test cmfb-loop-hex-input {a hexadecimal value fails} -body {
    orpine::cmfb::loop [inputs_with {gm_loop 0x10}]
} -returnCodes error -result {input gm_loop "0x10" is not a number}

test cmfb-loop-negative-input {a negative conductance fails} -body {
    orpine::cmfb::loop [inputs_with {g_out -4e-6}]
} -returnCodes error -result {input g_out -4e-6 is not positive}

test cmfb-loop-unknown-input {a misspelt key fails} -body {
    orpine::cmfb::loop [dict merge [dict remove $inputs g_master] {gm_master 25e-6}]
} -returnCodes error -result {input g_master (conductance of net cmfb, gm of xm1 with the gds of xm1, xs2 and xs4) missing}

test cmfb-loop-extra-input {a key the model does not know fails} -body {
    orpine::cmfb::loop [inputs_with {c_load 1e-12}]
} -returnCodes error -match glob -result {unknown input c_load, known: *}

test cmfb-loop-not-a-dict {an odd list fails} -body {
    orpine::cmfb::loop {gm_sense 20e-6 g_master}
} -returnCodes error -match glob -result {inputs are not a dict*}

# ------------------------------------------------------------------------------
# Correction of a tracking error
# ------------------------------------------------------------------------------

# An excess of 0.7 * 40 uA * 0.05 = 1.4 uA over 105 uS gives 13.333 mV. The
# tracking units then carry 0.7 (42 uA - 5 uS * 13.333 mV) = 29.3533 uA of 40 uA.
test cmfb-correction-hand {a 5 % tracking excess lowers the common mode and the share} -body {
    set result [orpine::cmfb::correction {
        loop_gm 100e-6 g_out 5e-6 i_load 40e-6 share_design 0.3 mismatch 0.05
    }]
    list [close_to [dict get $result cm_error_v] 13.3333333e-3 1e-6] \
        [format %.6f [dict get $result share]]
} -result {1 0.266167}

test cmfb-correction-share-one {a design share of 1 leaves nothing to track} -body {
    orpine::cmfb::correction {
        loop_gm 100e-6 g_out 5e-6 i_load 40e-6 share_design 1 mismatch 0.05
    }
} -returnCodes error -result {input share_design 1.0 is not below 1}

test cmfb-correction-missing {a missing mismatch fails} -body {
    orpine::cmfb::correction {loop_gm 100e-6 g_out 5e-6 i_load 40e-6 share_design 0.3}
} -returnCodes error -result {input mismatch (relative error of the tracking current) missing}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

test cmfb-check-pm-just-below {a margin of 44.99 deg fails} -body {
    set verdict [orpine::cmfb::check [single {pm_deg 44.99}] 0.3]
    list [dict get $verdict pass] [dict get $verdict failures]
} -result {0 {{phase margin 44.99 deg at a, at least 45.0}}}

test cmfb-check-pm-just-above {a margin of 45.01 deg passes} -body {
    dict get [orpine::cmfb::check [single {pm_deg 45.01}] 0.3] pass
} -result 1

test cmfb-check-gain-just-below {a loop gain of 29.99 dB misses the stretch row and gates nothing} -body {
    set verdict [orpine::cmfb::check [single {loop_gain_db 29.99}] 0.3]
    list [dict get $verdict pass] [dict get $verdict stretch]
} -result {1 0}

test cmfb-check-gain-just-above {a loop gain of 30.01 dB meets the stretch row} -body {
    dict get [orpine::cmfb::check [single {loop_gain_db 30.01}] 0.3] stretch
} -result 1

test cmfb-check-cm-high-just-past {a common-mode error of +20.01 mV fails} -body {
    dict get [orpine::cmfb::check [single {cm_error_v 0.02001}] 0.3] failures
} -result {{common-mode error +20.01 mV at a, at most 20.0 mV}}

test cmfb-check-cm-high-inside {a common-mode error of +19.99 mV passes} -body {
    dict get [orpine::cmfb::check [single {cm_error_v 0.01999}] 0.3] pass
} -result 1

test cmfb-check-cm-low-just-past {a common-mode error of -20.01 mV fails} -body {
    dict get [orpine::cmfb::check [single {cm_error_v -0.02001}] 0.3] failures
} -result {{common-mode error -20.01 mV at a, at most 20.0 mV}}

test cmfb-check-cm-low-inside {a common-mode error of -19.99 mV passes} -body {
    dict get [orpine::cmfb::check [single {cm_error_v -0.01999}] 0.3] pass
} -result 1

# limits 0.5 and 1.5 times the design share of 0.3: 0.15 and 0.45
test cmfb-check-share-low-just-past {a share of 0.1499 fails} -body {
    dict get [orpine::cmfb::check [single {share 0.1499}] 0.3] failures
} -result {{loop share 0.1499 at a, at least 0.1500}}

test cmfb-check-share-low-inside {a share of 0.1501 passes} -body {
    dict get [orpine::cmfb::check [single {share 0.1501}] 0.3] pass
} -result 1

test cmfb-check-share-high-just-past {a share of 0.4501 fails} -body {
    dict get [orpine::cmfb::check [single {share 0.4501}] 0.3] failures
} -result {{loop share 0.4501 at a, at most 0.4500}}

test cmfb-check-share-high-inside {a share of 0.4499 passes} -body {
    dict get [orpine::cmfb::check [single {share 0.4499}] 0.3] pass
} -result 1

test cmfb-check-share-design {the share limits follow the design share} -body {
    dict get [orpine::cmfb::check [single {share 0.1499}] 0.25] pass
} -result 1

# ------------------------------------------------------------------------------
# Worst points, in both orders
# ------------------------------------------------------------------------------

test cmfb-check-least-pm-first {the least margin is found in the first point} -body {
    dict get [orpine::cmfb::check [dict create \
        a [point 50 35 0 0.3] b [point 60 35 0 0.3]] 0.3] least_pm
} -result {a 50.0}

test cmfb-check-least-pm-second {the least margin is found in the second point} -body {
    dict get [orpine::cmfb::check [dict create \
        a [point 60 35 0 0.3] b [point 50 35 0 0.3]] 0.3] least_pm
} -result {b 50.0}

test cmfb-check-least-gain-first {the least loop gain is found in the first point} -body {
    dict get [orpine::cmfb::check [dict create \
        a [point 60 25 0 0.3] b [point 60 35 0 0.3]] 0.3] least_gain
} -result {a 25.0}

test cmfb-check-least-gain-second {the least loop gain is found in the second point} -body {
    dict get [orpine::cmfb::check [dict create \
        a [point 60 35 0 0.3] b [point 60 25 0 0.3]] 0.3] least_gain
} -result {b 25.0}

# The larger error is negative in one order and positive in the other, so a
# pick by sign alone fails one of the two.
test cmfb-check-worst-cm-first {the largest common-mode error is found by size in the first point} -body {
    dict get [orpine::cmfb::check [dict create \
        a [point 60 35 -0.015 0.3] b [point 60 35 0.012 0.3]] 0.3] worst_cm_error
} -result {a -0.015}

test cmfb-check-worst-cm-second {the largest common-mode error is found by size in the second point} -body {
    dict get [orpine::cmfb::check [dict create \
        a [point 60 35 -0.012 0.3] b [point 60 35 0.015 0.3]] 0.3] worst_cm_error
} -result {b 0.015}

test cmfb-check-share-ends-first {the least and greatest share, least first} -body {
    set verdict [orpine::cmfb::check [dict create \
        a [point 60 35 0 0.2] b [point 60 35 0 0.4]] 0.3]
    list [dict get $verdict least_share] [dict get $verdict greatest_share]
} -result {{a 0.2} {b 0.4}}

test cmfb-check-share-ends-second {the least and greatest share, greatest first} -body {
    set verdict [orpine::cmfb::check [dict create \
        a [point 60 35 0 0.4] b [point 60 35 0 0.2]] 0.3]
    list [dict get $verdict least_share] [dict get $verdict greatest_share]
} -result {{b 0.2} {a 0.4}}

# ------------------------------------------------------------------------------
# Limits, inputs
# ------------------------------------------------------------------------------

test cmfb-check-missing-figure {a point without its share fails} -body {
    orpine::cmfb::check [dict create a [dict remove [point 60 35 0 0.3] share]] 0.3
} -returnCodes error -result {point a has no figure share}

test cmfb-check-garbled-figure {a margin given as text fails} -body {
    orpine::cmfb::check [single {pm_deg sixty}] 0.3
} -returnCodes error -result {pm_deg of point a "sixty" is not a number}

test cmfb-check-no-points {an empty set of points fails} -body {
    orpine::cmfb::check {} 0.3
} -returnCodes error -result {no points given}

test cmfb-check-share-design-out-of-range {a design share of 1 fails} -body {
    orpine::cmfb::check [single {}] 1
} -returnCodes error -result {share_design 1.0 is not between 0 and 1}

# ------------------------------------------------------------------------------
# Model against the Tian probe
# ------------------------------------------------------------------------------

# The output pair at the least load of the spec's range holds the least margin
# of the study. The model leaves out the coupling of the load gates through
# pbias, which adds node capacitance below the replica's pole, so it lies up
# to 5 deg under the probe.
source [file join $root study cmfb_loop.tcl]

proc probe_run {point} {
    global runs
    if {![info exists ::probe_runs($point)]} {
        set ::probe_runs($point) [::cmfb_loop::run_point out 0.0 $point $runs]
    }
    return $::probe_runs($point)
}

foreach point {tt ff_cold} {
    test cmfb-probe-$point-margin "the probe margin of the output pair at $point, 0 pF, is at least 45 deg" -body {
        set run [probe_run $point]
        show "probe margin at $point" [dict get $run probe pm_deg] deg
        show "model margin at $point" [dict get $run model pm_deg] deg
        expr {[dict get $run probe pm_deg] >= $orpine::cmfb::pm_min_deg}
    } -result 1

    test cmfb-probe-$point-model "the model's loop gain and margin at $point lie within 1 dB and 5 deg of the probe" -body {
        set run [probe_run $point]
        show "probe loop gain at $point" [dict get $run probe loop_gain_db] dB
        show "model loop gain at $point" [dict get $run model loop_gain_db] dB
        list [expr {abs([dict get $run model loop_gain_db] - [dict get $run probe loop_gain_db]) <= 1.0}] \
            [expr {abs([dict get $run model pm_deg] - [dict get $run probe pm_deg]) <= 5.0}]
    } -result {1 1}
}

cleanupTests
