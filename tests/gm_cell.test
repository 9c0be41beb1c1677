# ------------------------------------------------------------------------------
# gm_cell.test: gm_cell Gm and headroom in ngspice
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::cellcheck
package require orpine::ngspice

set bench [file join $root benches gm_cell_gm.sp]
set runs  [file join $root build tests gm_cell]

# ------------------------------------------------------------------------------
# Corners and figures
# ------------------------------------------------------------------------------

set corners {
    tt      {process tt temp 27  vdd 1.2}
    ss_hot  {process ss temp 125 vdd 1.08}
    ff_cold {process ff temp -40 vdd 1.32}
    sf_hot  {process sf temp 125 vdd 1.08}
    fs_cold {process fs temp -40 vdd 1.32}
}
set load          {cload 10e-12 fmeas 1e6}
set nominal_tail  17e-6
set gm_target_us  80.0
set devices       {xa1 xa2 xb1 xb2 xc1 xc2 xd1 xd2 xt1 xt2}

set figures {gm_us gain_db gm_device_us gmid_pair itail_ua gds_pair_us gds_load_us cnode_ff}
foreach device $devices {
    lappend figures margin_${device}_mv
}

proc simulate {corner tail folder name} {
    global bench corners load figures
    set settings [concat [dict get $corners $corner] $load [list itail $tail]]
    set text [orpine::ngspice::prepare $bench $settings]
    return [orpine::ngspice::run $text $folder -name $name -expect $figures]
}

proc margins {results} {
    global devices
    set margins [dict create]
    foreach device $devices {
        dict set margins $device [orpine::ngspice::figure $results margin_${device}_mv]
    }
    return $margins
}

proc headroom_verdict {results} {
    set margins [margins $results]
    lassign [orpine::cellcheck::least_margin $margins] device margin
    if {[orpine::cellcheck::headroom_passes $margins]} {
        return ok
    }
    return [format "least margin %.1f mV at %s" $margin $device]
}

# ------------------------------------------------------------------------------
# Shared runs
# ------------------------------------------------------------------------------

# The nominal tt run and each corner trim are made once and shared by the
# tests below, so a failed run fails every test that needs it.
proc tt_nominal {} {
    global runs nominal_tail
    if {![info exists ::tt_results]} {
        set ::tt_results [simulate tt $nominal_tail [file join $runs tt_nominal] deck]
    }
    return $::tt_results
}

proc corner_gm {corner folder tail} {
    set name [format itail_%.4fu [expr {$tail * 1e6}]]
    set results [simulate $corner $tail $folder $name]
    dict set ::trim_runs $corner $tail $results
    return [orpine::ngspice::figure $results gm_us]
}

# Bisects the tail reference at a corner until Gm equals its tt value within
# 1 %, once per corner, and records the trim in the run folder.
proc corner_trim {corner} {
    global runs nominal_tail
    if {![info exists ::trims]} {
        set ::trims [dict create]
    }
    if {![dict exists $::trims $corner]} {
        set folder [file join $runs ${corner}_trim]
        file delete -force $folder
        dict set ::trim_runs $corner [dict create]
        set target [orpine::ngspice::figure [tt_nominal] gm_us]
        set found [orpine::cellcheck::bisect [list corner_gm $corner $folder] \
            [expr {$nominal_tail / 4}] [expr {4 * $nominal_tail}] $target \
            -tolerance 0.01 -steps 16]
        set tail [dict get $found value]
        set results [dict get $::trim_runs $corner $tail]
        lassign [orpine::cellcheck::least_margin [margins $results]] device margin

        # record of the trim
        set factor [expr {$tail / $nominal_tail}]
        set measured [expr {[dict get $results itail_ua] / [dict get [tt_nominal] itail_ua]}]
        set record [join [list \
            "itail_ua             = [format %.3f [expr {$tail * 1e6}]]" \
            "tail_factor          = [format %.4f $factor]" \
            "tail_factor_measured = [format %.4f $measured]" \
            "gm_us                = [dict get $results gm_us]" \
            "gm_tt_us             = $target" \
            "gain_db              = [dict get $results gain_db]" \
            "least_margin_mv      = [format %.1f $margin]" \
            "least_margin_device  = $device" \
            "steps                = [dict get $found steps]"] \n]
        set channel [open [file join $folder trim.txt] w]
        puts $channel $record
        close $channel
        puts [format "gm_cell %s trim: tail %.2f uA, %.3f times tt, Gm %.2f uS, gain %.2f dB, least margin %.1f mV at %s" \
            $corner [expr {$tail * 1e6}] $factor [dict get $results gm_us] \
            [dict get $results gain_db] $margin $device]

        dict set ::trims $corner [dict create tail $tail factor $factor \
            target $target results $results]
    }
    return [dict get $::trims $corner]
}

# ------------------------------------------------------------------------------
# Typical corner
# ------------------------------------------------------------------------------

test gm_cell-tt-gm {Gm at tt and 17 uA is within 10 % of 80 uS} -body {
    orpine::cellcheck::within [orpine::ngspice::figure [tt_nominal] gm_us] $gm_target_us 0.10
} -result 1

test gm_cell-tt-gm-half-device {Gm at tt is half the gm of one pair side within 5 %} -body {
    set results [tt_nominal]
    orpine::cellcheck::within [dict get $results gm_us] \
        [expr {[dict get $results gm_device_us] / 2.0}] 0.05
} -result 1

# In the differential half circuit of node outn the side current gm vid/2
# flows into the output conductance and into 2 C plus the node capacitance,
# which gives Gm = (gm/2) / |go/(2 w C) + j (1 + Cnode/(2 C))|.
test gm_cell-tt-gm-hand {AC Gm at tt agrees with the op hand calculation within 1 %} -body {
    set results [tt_nominal]
    set omega_c [expr {2 * acos(-1) * [dict get $load fmeas] * [dict get $load cload]}]
    set go      [expr {1e-6 * ([dict get $results gds_pair_us] + [dict get $results gds_load_us])}]
    set cnode   [expr {1e-15 * [dict get $results cnode_ff]}]
    set gm_hand [expr {0.5 * [dict get $results gm_device_us]
        / hypot($go / (2 * $omega_c), 1 + $cnode / (2 * [dict get $load cload]))}]
    orpine::cellcheck::within [dict get $results gm_us] $gm_hand 0.01
} -result 1

test gm_cell-tt-headroom {every device at tt has VDS at least VDSsat + 50 mV} -body {
    headroom_verdict [tt_nominal]
} -result ok

# The passband gain row of the biquad needs at least 31.04 dB from every cell,
# because two cells load each integrating node.
proc gain_verdict {results} {
    set cell [orpine::ngspice::figure $results gain_db]
    set passband [orpine::cellcheck::passband_gain_db $cell]
    if {$passband >= -0.5} {
        return ok
    }
    return [format "cell gain %.2f dB gives %.3f dB of passband gain" $cell $passband]
}

test gm_cell-tt-gain {the cell gain at tt holds the biquad passband gain within 0.5 dB} -body {
    gain_verdict [tt_nominal]
} -result ok

# ------------------------------------------------------------------------------
# Extreme corners, tail trimmed to the tt Gm
# ------------------------------------------------------------------------------

foreach corner {ss_hot ff_cold sf_hot fs_cold} {
    test gm_cell-$corner-trim "the $corner tail current brings Gm to the tt value within 1 %" -body {
        set trim [corner_trim $corner]
        orpine::cellcheck::within [dict get $trim results gm_us] [dict get $trim target] 0.01
    } -result 1

    test gm_cell-$corner-headroom "every device at the $corner trim has VDS at least VDSsat + 50 mV" -body {
        headroom_verdict [dict get [corner_trim $corner] results]
    } -result ok

    test gm_cell-$corner-gain "the cell gain at the $corner trim holds the biquad passband gain within 0.5 dB" -body {
        gain_verdict [dict get [corner_trim $corner] results]
    } -result ok
}

cleanupTests
