# ------------------------------------------------------------------------------
# gm_cell.test: gm_cell and tune_gen targets at the locked corners
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::cellcheck
package require orpine::ngspice
package require orpine::measure
package require orpine::cellbench
package require orpine::spec
package require orpine::sizes

set benches [file join $root benches]
set runs    [file join $root build tests gm_cell]
set written [file join $root build gmc_biquad]

# ------------------------------------------------------------------------------
# Corners and targets
# ------------------------------------------------------------------------------

# The locked corners, with their settings and vcm taken from the spec file
set spec    [orpine::spec::load [file join $root spec gmc_biquad.tcl]]
set locked  [orpine::spec::locked_corners [file join $root signoff gmc_biquad.limits.toml]]
set corners [dict filter [orpine::spec::corners $spec] script {name corner} {
    dict exists $locked $name
}]
set vcm     [dict get $spec supply vcm]
set ibias   [dict get $spec supply ibias]

# Every corner is trimmed to the Gm that the sizer predicts for it, which
# already holds the cap_cmim corner, as the filter trims f0.
set vtune_range    [dict get $spec tuning vtune]
set tune_margin    0.10
set secant_min     0.95
set hd3_max_db     -40.0
set gain_min_db    34.0
set gain_error_db  0.35
set tune_low_max   0.769
set tune_high_min  1.429
set tail_tolerance 0.05
set gm_tolerance   0.03

# block estimate: DR row with a 0.5 dB margin, supply row, and the currents of
# the parts that are not drawn yet (two common-mode loops of 8 uA and the bias
# input)
set swing_rms      [expr {[dict get $spec filter swing_vpp] / (2 * sqrt(2))}]
set dr_db          [expr {[dict get $spec filter dr_db] + 0.5}]
set supply_max_ua  [expr {1e6 * [dict get $spec supply idd_max]}]
set pending_ua     [expr {16.0 + 1e6 * [dict get $spec supply ibias]}]

# Devices judged for headroom. xmr, the triode degeneration of the V-to-I
# stage, works below VDSsat by design and is left out.
set devices {
    xa1 nmos xa2 nmos xb1 nmos xb2 nmos xc1 pmos xc2 pmos xd1 pmos xd2 pmos
    xe1 pmos xe2 pmos xf1 pmos xf2 pmos xt1 nmos xt2 nmos
    xn0a nmos xn1 nmos xmv nmos xp1 pmos xp2 pmos xnb nmos
}

# ------------------------------------------------------------------------------
# Sizes and netlist of the sizer
# ------------------------------------------------------------------------------

# Every run of the cell asks for both files first, so that without them each
# case that needs the cell fails with the reason instead of passing unrun.
proc sizer_outputs {} {
    global written
    if {![info exists ::sizes]} {
        foreach name {sizes.tcl gmc_biquad.spice} {
            set path [file join $written $name]
            if {![file isfile $path]} {
                error "[orpine::sizes::project_path $path] is missing; make write\
                    builds it from the tables of make char"
            }
        }
        set ::sizes [orpine::sizes::read [file join $written sizes.tcl]]
    }
    return $::sizes
}

proc predicted {name corner} {
    set figures [dict get [sizer_outputs] figures]
    if {![dict exists $figures $name@$corner]} {
        error "[orpine::sizes::project_path [file join $::written sizes.tcl]] holds no\
            figure $name@$corner"
    }
    return [dict get $figures $name@$corner value]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc simulate {corner vtune bench settings folder} {
    global benches corners vcm ibias
    sizer_outputs
    set all [concat [dict remove [dict get $corners $corner] cap] \
        [list vtune $vtune vcm $vcm ibias $ibias] $settings]
    set text [orpine::ngspice::prepare [file join $benches $bench.sp] $all]
    return [orpine::ngspice::run $text $folder -name $bench]
}

proc small_signal_gm {corner folder vtune} {
    set results [simulate $corner $vtune gm_cell_transfer {} \
        [file join $folder [format vtune_%.5f $vtune]]]
    return [orpine::ngspice::figure $results gm_small_us]
}

# The written gm_cell alone, its tail forced to itail and its outputs held at
# vcm. bnb sets nbias so that the current out of the cell's vss pin, which is
# the tail current, is itail.
set plain_deck {gm_cell at a forced tail current with its outputs held at vcm
* ------------------------------------------------------------------------------
* gm_cell_plain.sp: gm_cell operating point and Gm at a set tail
* ------------------------------------------------------------------------------

.param vdd   = 1.2
.param vcm   = 0.7
.param itail = 20u

.lib cornerMOSlv.lib mos_tt
.temp 27

vdd    vdd   0     {vdd}
vss    vss   0     0
vinp   inp   0     dc {vcm} ac 0.5
vinn   inn   0     dc {vcm} ac 0.5 180

.include ../build/gmc_biquad/gmc_biquad.spice
xdut   inp inn outp outn cmfb cmfb nbias vdd vcell gm_cell
vtail  vcell vss   0

voutp  outp  0     {vcm}
voutn  outn  0     {vcm}
bcm    cmfb  0     v = min(max({vdd/2} + 1e7*(i(voutp) + i(voutn)), 0), {vdd})
bnb    nbias 0     v = min(max(0.5 + 1e9*({itail} - i(vtail)), 0), {vdd})

.control
op
let i_tail_ua = 1e6*(@n.xdut.xt1.nsg13_lv_nmos[ids] + @n.xdut.xt2.nsg13_lv_nmos[ids])
print i_tail_ua
ac lin 1 1k 1k
let gm_plain_us = 1e6*mag(i(voutp) - i(voutn))/2
print gm_plain_us
.endc

.end
}

# Tail current and Gm of the plain run at the tail current that the sizer
# predicts for the corner
proc plain_point {corner} {
    global benches corners vcm plain_deck runs
    if {![info exists ::plains]} {
        set ::plains [dict create]
    }
    if {![dict exists $::plains $corner]} {
        sizer_outputs
        set itail [predicted tail_current $corner]
        set settings [concat [dict remove [dict get $corners $corner] cap res] \
            [list vcm $vcm itail $itail]]
        set text [orpine::ngspice::prepare_text $plain_deck $benches $settings gm_cell_plain.sp]
        set folder [file join $runs plain $corner]
        set results [orpine::ngspice::run $text $folder -name gm_cell_plain \
            -expect {i_tail_ua gm_plain_us}]
        orpine::ngspice::check_temperature [file join $folder gm_cell_plain.log] \
            [dict get $corners $corner temp]
        dict set ::plains $corner $results
    }
    return [dict get $::plains $corner]
}

# The trim at each corner is made once and shared by the tests below, so a
# failed run fails every test that needs it.
proc corner_trim {corner} {
    global runs vtune_range devices corners
    if {![info exists ::trims]} {
        set ::trims [dict create]
    }
    if {![dict exists $::trims $corner]} {
        set folder [file join $runs $corner]
        file delete -force $folder
        set target [expr {1e6 * [predicted gm $corner]}]
        set found [orpine::cellcheck::bisect [list small_signal_gm $corner [file join $folder trim]] \
            {*}$vtune_range $target -tolerance 0.001 -steps 30]
        set vtune [dict get $found value]
        set point [orpine::cellbench::measure_point [list simulate $corner $vtune] $devices \
            $target [dict get $corners $corner temp] [file join $folder point]]
        dict set point vtune $vtune
        dict set point target_us $target
        foreach end {0 1} {
            dict set point end_gm_us $end \
                [small_signal_gm $corner [file join $folder ends] [lindex $vtune_range $end]]
        }
        lassign [dict get $point least_margin] device margin
        puts [format "gm_cell %s trim: vtune %.4f V, Gm %.2f uS, tail %.2f uA, generator %.2f uA,\
            secant %.3f, HD3 %.1f dB, gain %.2f dB, xi %.2f, least margin %.0f mV at %s,\
            Gm at the vtune ends %.3f and %.3f of the target" \
            $corner $vtune [dict get $point gm_small_us] [dict get $point i_cell_ua] \
            [dict get $point i_gen_ua] [dict get $point secant] [dict get $point hd3_db] \
            [dict get $point gain_db] [dict get $point xi] $margin $device \
            [expr {[dict get $point end_gm_us 0] / $target}] \
            [expr {[dict get $point end_gm_us 1] / $target}]]

        # against the sizer
        set tail_ua [expr {1e6 * [predicted tail_current $corner]}]
        set plain [plain_point $corner]
        dict set point predicted_tail_ua $tail_ua
        puts [format "gm_cell %s against the sizer: trimmed tail %.2f uA for %.2f uA\
            predicted (%+.1f %%), Gm %.2f uS for %.2f uS (%+.2f %%); at the predicted\
            tail the plain run gives %.2f uA and Gm %.2f uS (%+.1f %%)" \
            $corner [dict get $point i_cell_ua] $tail_ua \
            [expr {100 * [orpine::cellcheck::relative_error [dict get $point i_cell_ua] $tail_ua]}] \
            [dict get $point gm_small_us] $target \
            [expr {100 * [orpine::cellcheck::relative_error [dict get $point gm_small_us] $target]}] \
            [dict get $plain i_tail_ua] [dict get $plain gm_plain_us] \
            [expr {100 * [orpine::cellcheck::relative_error [dict get $plain gm_plain_us] $target]}]]
        dict set ::trims $corner $point
    }
    return [dict get $::trims $corner]
}

# Gm and headroom at one end of the vtune range at tt
proc tune_end {end} {
    global runs vtune_range devices
    if {![info exists ::tune_ends]} {
        set ::tune_ends [dict create]
    }
    if {![dict exists $::tune_ends $end]} {
        set vtune [lindex $vtune_range [expr {$end eq "high"}]]
        set folder [file join $runs tt_$end]
        set results [simulate tt $vtune gm_cell_transfer {} [file join $folder transfer]]
        set margins [orpine::cellbench::margins \
            [simulate tt $vtune gm_cell_gm {} [file join $folder gm]] $devices]
        dict set ::tune_ends $end [dict create gm_small_us [dict get $results gm_small_us] \
            i_cell_ua [dict get $results i_cell_ua] margins $margins]
        lassign [orpine::measure::worst $margins least] device margin
        puts [format "gm_cell tt vtune %.1f V: Gm %.2f uS, tail %.2f uA, least margin %.0f mV at %s" \
            $vtune [dict get $results gm_small_us] [dict get $results i_cell_ua] $margin $device]
    }
    return [dict get $::tune_ends $end]
}

# Gm1a correction centred on the gains of every locked corner, in dB
proc correction {} {
    global corners
    if {![info exists ::correction]} {
        set gains {}
        foreach corner [dict keys $corners] {
            lappend gains [dict get [corner_trim $corner] gain_db]
        }
        set ::correction [orpine::cellcheck::centred_correction_db $gains]
        puts [format "gm_cell gain correction: %.3f dB, Gm1a over Gm1b %.4f" \
            $::correction [expr {pow(10, $::correction / 20)}]]
    }
    return $::correction
}

# Scale of the cell that holds the DR row at every locked corner
proc block {} {
    global corners swing_rms dr_db
    if {![info exists ::block]} {
        set noises [dict create]
        foreach corner [dict keys $corners] {
            dict set noises $corner [dict get [corner_trim $corner] noise_rms]
        }
        set ::block [orpine::measure::block_scale $noises $swing_rms $dr_db]
        puts [format "gm_cell block: scale %.3f, set by %s" {*}$::block]
    }
    return $::block
}

proc verdict {passes text} {
    if {$passes} {
        return ok
    }
    return $text
}

# ------------------------------------------------------------------------------
# Typical corner
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Spec values in the benches
# ------------------------------------------------------------------------------

test gm_cell-corners-from-spec {the cell is run at exactly the locked corners of the spec file} -body {
    lsort [dict keys $corners]
} -result [lsort [dict keys $locked]]

foreach bench {gm_cell_transfer gm_cell_gm gm_cell_hd3} {
    test gm_cell-$bench-vcm "$bench runs at the vcm of the spec file and follows a change" -body {
        set deck [file join $benches $bench.sp]
        set lines {}
        foreach value [list $vcm 0.65] {
            set text [orpine::ngspice::prepare $deck [list vcm $value]]
            lappend lines [regexp -all -line -inline {^\.param\s+vcm\s*=.*$} $text]
        }
        set lines
    } -result [list [list ".param vcm   = $vcm"] [list ".param vcm   = 0.65"]]
}

test gm_cell-tt-gm-half-device {Gm at the tt trim is half the gm of one pair side within 5 %} -body {
    set results [dict get [corner_trim tt] gm_results]
    orpine::cellcheck::within [dict get $results gm_us] \
        [expr {[dict get $results gm_device_us] / 2.0}] 0.05
} -result 1

# In the differential half circuit of node outn the side current gm vid/2
# flows into the output conductance and into 2 C plus the node capacitance,
# which gives Gm = (gm/2) / |go/(2 w C) + j (1 + Cnode/(2 C))|.
test gm_cell-tt-gm-hand {AC Gm at the tt trim agrees with the op hand calculation within 1 %} -body {
    set results [dict get [corner_trim tt] gm_results]
    set omega_c [expr {2 * acos(-1) * 1e6 * 10e-12}]
    set go      [expr {1e-6 * ([dict get $results gds_pair_us] + [dict get $results gds_load_us])}]
    set cnode   [expr {1e-15 * [dict get $results cnode_ff]}]
    set gm_hand [expr {0.5 * [dict get $results gm_device_us]
        / hypot($go / (2 * $omega_c), 1 + $cnode / (2 * 10e-12))}]
    orpine::cellcheck::within [dict get $results gm_us] $gm_hand 0.01
} -result 1

# Second source of the table prediction: the trim at the predicted Gm draws
# the predicted tail, and the predicted tail gives the predicted Gm.
test gm_cell-tt-predicted-tail {the tt trim draws the tail current that the sizer predicts within 5 %} -body {
    set point [corner_trim tt]
    set current [dict get $point i_cell_ua]
    set expected [dict get $point predicted_tail_ua]
    verdict [orpine::cellcheck::within $current $expected $tail_tolerance] \
        [format "tail %.2f uA for %.2f uA predicted" $current $expected]
} -result ok

test gm_cell-tt-predicted-gm {at the predicted tail current the written cell gives the predicted Gm within 3 %} -body {
    set gm [dict get [plain_point tt] gm_plain_us]
    set expected [expr {1e6 * [predicted gm tt]}]
    verdict [orpine::cellcheck::within $gm $expected $gm_tolerance] \
        [format "Gm %.2f uS for %.2f uS predicted" $gm $expected]
} -result ok

test gm_cell-tt-tune-low {f0 at the lowest vtune is at most 0.769 of the tt trim} -body {
    set ratio [expr {[dict get [tune_end low] gm_small_us] / [dict get [corner_trim tt] gm_small_us]}]
    verdict [orpine::measure::at_most $ratio $tune_low_max] [format "ratio %.3f" $ratio]
} -result ok

test gm_cell-tt-tune-high {f0 at the highest vtune is at least 1.429 of the tt trim} -body {
    set ratio [expr {[dict get [tune_end high] gm_small_us] / [dict get [corner_trim tt] gm_small_us]}]
    verdict [orpine::measure::at_least $ratio $tune_high_min] [format "ratio %.3f" $ratio]
} -result ok

foreach end {low high} {
    test gm_cell-tt-tune-$end-headroom "every device at the $end vtune end has VDSsat + 50 mV" -body {
        set margins [dict get [tune_end $end] margins]
        lassign [orpine::measure::worst $margins least] device margin
        verdict [orpine::cellcheck::headroom_passes $margins] \
            [format "least margin %.1f mV at %s" $margin $device]
    } -result ok
}

# ------------------------------------------------------------------------------
# Every locked corner, trimmed to its predicted Gm
# ------------------------------------------------------------------------------

foreach corner [dict keys $corners] {
    test gm_cell-$corner-trim "vtune at $corner brings Gm to its target within 0.1 %" -body {
        set point [corner_trim $corner]
        orpine::cellcheck::within [dict get $point gm_small_us] [dict get $point target_us] 0.001
    } -result 1

    test gm_cell-$corner-tune-span "the vtune ends at $corner reach 10 % past the trim target" -body {
        set point [corner_trim $corner]
        set target [dict get $point target_us]
        set low  [expr {[dict get $point end_gm_us 0] / $target}]
        set high [expr {[dict get $point end_gm_us 1] / $target}]
        verdict [expr {[orpine::measure::at_most $low [expr {1 - $tune_margin}]]
            && [orpine::measure::at_least $high [expr {1 + $tune_margin}]]}] \
            [format "ends give %.3f and %.3f of the target" $low $high]
    } -result ok

    test gm_cell-$corner-headroom "every device at the $corner trim has VDSsat + 50 mV" -body {
        set point [corner_trim $corner]
        lassign [dict get $point least_margin] device margin
        verdict [orpine::cellcheck::headroom_passes [dict get $point margins]] \
            [format "least margin %.1f mV at %s" $margin $device]
    } -result ok

    test gm_cell-$corner-secant "secant Gm at +-100 mV is at least 0.95 of small-signal at $corner" -body {
        set secant [dict get [corner_trim $corner] secant]
        verdict [orpine::measure::at_least $secant $secant_min] [format "secant %.3f" $secant]
    } -result ok

    test gm_cell-$corner-hd3 "HD3 at 200 mVpp into the floating load is at most -40 dBc at $corner" -body {
        set hd3 [dict get [corner_trim $corner] hd3_db]
        verdict [orpine::measure::at_most $hd3 $hd3_max_db] [format "HD3 %.1f dBc" $hd3]
    } -result ok

    test gm_cell-$corner-gain "open-circuit gain is at least 34 dB at $corner" -body {
        set gain [dict get [corner_trim $corner] gain_db]
        verdict [orpine::measure::at_least $gain $gain_min_db] [format "gain %.2f dB" $gain]
    } -result ok

    # The sizer makes Gm1a larger than Gm1b by the correction centred on the
    # corner gains, so the passband error is what the corner's gain leaves.
    test gm_cell-$corner-gain-corrected "the centred gain correction holds the passband within 0.35 dB at $corner" -body {
        set error [orpine::cellcheck::corrected_gain_error_db \
            [dict get [corner_trim $corner] gain_db] [correction]]
        verdict [expr {abs($error) <= $gain_error_db}] [format "error %.3f dB" $error]
    } -result ok

    # Gm1a carries the correction in its tail current, because in weak inversion
    # Gm follows the current.
    test gm_cell-$corner-block "the block estimate at $corner holds DR 60.5 dB within 200 uA" -body {
        lassign [block] scale binding
        set point [corner_trim $corner]
        set gm1a [expr {pow(10, [correction] / 20)}]
        set current [expr {$scale * ((3 + $gm1a) * [dict get $point i_cell_ua]
            + [dict get $point i_gen_ua]) + $pending_ua}]
        set dr [orpine::measure::dynamic_range_db $swing_rms \
            [expr {[dict get $point noise_rms] / sqrt($scale)}]]
        puts [format "gm_cell %s block: %.1f uA, DR %.2f dB" $corner $current $dr]
        verdict [expr {[orpine::measure::at_most $current $supply_max_ua]
            && [orpine::measure::at_least $dr [expr {$dr_db - 1e-6}]]}] \
            [format "%.1f uA, DR %.2f dB" $current $dr]
    } -result ok
}

# ------------------------------------------------------------------------------
# gm_cell_v2, the constant-current cell with tuned degeneration
# ------------------------------------------------------------------------------

# The study trims the cell onto the Gm of the written sizes by the
# degeneration gate and measures it at the trim (gm_cell note, section 7).
source [file join $root study gm_cell_v2.tcl]
set v2_runs [file join $runs v2]
set v2_hand_tolerance 0.05
set v2_headroom       0.05

proc v2_corner {corner} {
    global v2_results v2_runs
    if {![info exists v2_results($corner)]} {
        set v2_results($corner) [::gm_cell_v2::run_corner $corner $v2_runs]
        set r $v2_results($corner)
        puts [format "gm_cell_v2 %s: vdeg %.4f V, Gm %.2f uS for %.2f uS, tail %.1f uA,\
            gain %.2f dB, HD3 %.1f dBc, ends %.3f and %.3f" $corner \
            [dict get $r vdeg_trim] [dict get $r gm_us] [dict get $r gm_target_us] \
            [dict get $r tail_ua] [dict get $r gain_db] [dict get $r hd3_db] \
            [expr {[dict get $r gm_low_us] / [dict get $r gm_target_us]}] \
            [expr {[dict get $r gm_high_us] / [dict get $r gm_target_us]}]]
    }
    return $v2_results($corner)
}

proc v2_least_margin {results} {
    set margins [dict create]
    dict for {name value} $results {
        if {[regexp {^margin_(.*)_mv$} $name -> device]} {
            dict set margins $device [expr {1e-3 * $value}]
        }
    }
    return [orpine::measure::worst $margins least]
}

# Gm = gm/(2 (1 + gm/(2 g_deg))), with gm of one side of the pair and g_deg
# the triode device beside the rppd of the passives table. With body set,
# the sources that move with the signal also take gmb: the degeneration
# term becomes (gm + gmb)/(2 g_deg).
proc v2_hand_gm {results corner {body 0}} {
    set passives [orpine::passives::read [file join $::root build char $corner passives.tcl]]
    set sizes $::gm_cell_v2::sizes
    set width  [expr {1e-6 * [dict get $sizes rdeg_w]}]
    set length [expr {1e-6 * [dict get $sizes rdeg_l]}]
    set resistance [expr {[dict get $passives rppd_sheet] * $length
        / ($width + [dict get $passives rppd_delta_w]) + 2.0 * [dict get $passives rppd_end]}]
    set g_deg [expr {1e-6 * [dict get $results gds_deg_us] + 1.0 / $resistance}]
    set gm [expr {1e-6 * [dict get $results gm_pair_us]}]
    set moved [expr {$body ? $gm + 1e-6 * [dict get $results gmb_pair_us] : $gm}]
    return [expr {1e6 * $gm / (2.0 * (1.0 + $moved / (2.0 * $g_deg)))}]
}

package require orpine::passives

foreach corner [dict keys $locked] {
    test gm_cell_v2-$corner-trim "gm_cell_v2 trims onto the Gm of the sizes at $corner" -body {
        set r [v2_corner $corner]
        verdict [expr {[dict get $r trim_bracketed] == 1
                && abs([dict get $r gm_us] / [dict get $r gm_target_us] - 1.0) <= 0.005}] \
            [format "bracketed %g, Gm %.2f uS for %.2f uS" [dict get $r trim_bracketed] \
                [dict get $r gm_us] [dict get $r gm_target_us]]
    } -result ok

    test gm_cell_v2-$corner-hd3 "gm_cell_v2 HD3 at 200 mVpp is at most -40 dBc at $corner" -body {
        set hd3 [dict get [v2_corner $corner] hd3_db]
        verdict [orpine::measure::at_most $hd3 $hd3_max_db] [format "HD3 %.1f dBc" $hd3]
    } -result ok

    test gm_cell_v2-$corner-gain "gm_cell_v2 gain is at least 34 dB at $corner" -body {
        set gain [dict get [v2_corner $corner] gain_db]
        verdict [orpine::measure::at_least $gain $gain_min_db] [format "gain %.2f dB" $gain]
    } -result ok

    test gm_cell_v2-$corner-headroom "every gm_cell_v2 device but the triode one keeps VDSsat + 50 mV at $corner" -body {
        lassign [v2_least_margin [v2_corner $corner]] device margin
        verdict [orpine::measure::at_least $margin $v2_headroom] \
            [format "%s %.1f mV above VDSsat" $device [expr {1e3 * $margin}]]
    } -result ok
}

test gm_cell_v2-tt-tune-ends "both gate ends at tt reach the tune rows, x0.769 and x1.429" -body {
    set r [v2_corner tt]
    set low  [expr {[dict get $r gm_low_us] / [dict get $r gm_target_us]}]
    set high [expr {[dict get $r gm_high_us] / [dict get $r gm_target_us]}]
    verdict [expr {$low <= $tune_low_max && $high >= $tune_high_min}] \
        [format "ends %.3f and %.3f" $low $high]
} -result ok

test gm_cell_v2-tt-gm-hand "the degenerated Gm at tt from the operating point against the ac run" -body {
    set r [v2_corner tt]
    set hand [v2_hand_gm $r tt]
    puts [format "gm_cell_v2 tt: Gm %.2f uS by hand, %.2f uS in the ac run" $hand [dict get $r gm_us]]
    verdict [expr {abs($hand / [dict get $r gm_us] - 1.0) <= $v2_hand_tolerance}] \
        [format "hand %.2f uS against %.2f uS" $hand [dict get $r gm_us]]
} -result ok

test gm_cell_v2-tt-gm-hand-body "the degenerated Gm at tt with the body effect of the moving sources" -body {
    set r [v2_corner tt]
    set hand [v2_hand_gm $r tt 1]
    puts [format "gm_cell_v2 tt: Gm %.2f uS by hand with gmb, %.2f uS in the ac run" $hand [dict get $r gm_us]]
    verdict [expr {abs($hand / [dict get $r gm_us] - 1.0) <= $v2_hand_tolerance}] \
        [format "hand %.2f uS against %.2f uS" $hand [dict get $r gm_us]]
} -result ok

test gm_cell_v2-tt-gm-hand-doubled "a hand Gm with twice the pair gm misses the ac run" -body {
    set r [dict replace [v2_corner tt] gm_pair_us [expr {2.0 * [dict get [v2_corner tt] gm_pair_us]}]]
    expr {abs([v2_hand_gm $r tt 1] / [dict get [v2_corner tt] gm_us] - 1.0) > $v2_hand_tolerance}
} -result 1

cleanupTests
