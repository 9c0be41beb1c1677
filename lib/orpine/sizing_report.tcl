# ------------------------------------------------------------------------------
# sizing_report.tcl: report sections of the sized biquad
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require orpine::equations
package require orpine::report
package provide orpine::sizing_report 1.0

namespace eval ::orpine::sizing_report {
    namespace export sections

    variable sources {
        noise   {Analog Filters, Eq. 3.23 and 3.25}
        biquad  {Integrated Analog Filters, slide Gm-C filters: configurable biquadratic cell}
        finite  {orpine-sizer architecture, section 2.4, gain and Q errors}
        gm_cell {gm_cell note, section 3}
        offset  {Design review of the orpine-sizer plan, finding 6}
        tables  {orpine-sizer architecture, section 2.3}
        tuning  {orpine-sizer architecture, section 1.3, tuning generator}
        review  {Design review of the orpine-sizer plan, section 3}
    }
}

# ------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------

proc ::orpine::sizing_report::Number {value {unit ""}} {
    return [::orpine::report::number $value $unit]
}

proc ::orpine::sizing_report::Micro {value {digits 2}} {
    return [format %.${digits}f [expr {$value * 1e6}]]
}

proc ::orpine::sizing_report::Milli {value {digits 0}} {
    return [format %.${digits}f [expr {$value * 1e3}]]
}

proc ::orpine::sizing_report::Table {header rows} {
    return [::orpine::report::Table $header $rows]
}

proc ::orpine::sizing_report::Relations {rows} {
    variable sources
    set lines {}
    foreach {name relation inputs value source} $rows {
        lappend lines [list $name $relation $inputs $value [dict get $sources $source]]
    }
    return [Table {Figure Relation Inputs Value Source} $lines]
}

proc ::orpine::sizing_report::Section {number title text} {
    return "\n## $number $title\n\n$text"
}

# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------

# Markdown of every sizing step, numbered from first
proc ::orpine::sizing_report::sections {result first} {
    set number $first
    set text ""
    foreach step {Noise Parasitics Transconductance Offset Tails Headroom Tuning Supply Loops Predictions} {
        append text [$step $result $number]
        incr number
    }
    return $text
}

proc ::orpine::sizing_report::Noise {result number} {
    set context [dict get $result context]
    set spec    [dict get $context spec]
    set filter  [dict get $spec filter]
    set rows {}
    dict for {corner cell} [dict get $result cells] {
        set temp [dict get $context corners $corner temp]
        lappend rows [list $corner "$temp C" [format %.3f [dict get $cell gamma_pair]] \
            [format %.3f [dict get $cell gamma_load]] [format %.3f [dict get $cell load_ratio]] \
            [format %.3f [dict get $cell xi]] [format %.4f [dict get $context cap_ratio $corner]] \
            [Number [expr {[::orpine::equations::noise_c2 [dict get $cell xi] $temp \
                [dict get $filter dr_db] [dict get $filter swing_vpp] [dict get $result n_band] \
                [dict get $filter noise_margin_db]] / [dict get $context cap_ratio $corner]}] F]]
    }
    set text "The noise factor of one cell is taken from the noise tables at the cell's own\
        trimmed operating point at every corner. Each side adds 4 kT (gamma_pair gm + gamma_load\
        gm_load), and half of it reaches the floating capacitor, so xi = gamma_pair + gamma_load\
        gm_load/gm. The tail noise is common to both sides and does not reach the differential\
        output, so its term is zero. C2 is sized at the corner that needs the most, with\
        the noise margin of the spec, referred to the tt cap_cmim by the unit ratio. The table\
        below gives the need of every corner and crossing.\n\n"
    append text [Table {Corner Temperature gamma_pair gamma_load gm_load/gm xi {Unit ratio} {C2 needed at tt}} $rows]
    append text "\nThe relations are listed below.\n\n"
    append text [Relations [list \
        n_band "vn^2 = n_band xi kT/C2 over the noise band" "" [format %.5g [dict get $result n_band]] noise \
        "worst corner" "greatest C2 need" "" [dict get $result worst] noise \
        "C2 total" "n_band xi kT 10^((DR + margin)/10)/Vs_rms^2 at the worst corner" \
            "DR [dict get $filter dr_db] dB, margin [dict get $filter noise_margin_db] dB" \
            [Number [dict get $result c2_total] F] noise \
        "C1/C2" "pre-distorted for the cell gain, section [expr {$number + 2}]" "" \
            [format %.4f [dict get $result ratio]] finite \
        "C1 total" "(C1/C2) C2" "" [Number [dict get $result c1_total] F] biquad]]
    return [Section $number "Noise factor and capacitors" $text]
}

proc ::orpine::sizing_report::Parasitics {result number} {
    set rows {}
    foreach {node key c_load} [list v1 node1 0.0 out node2 [dict get $result c_load]] {
        set terms [dict get $result $key]
        lappend rows [list $node [Number [dict get $terms drains] F] [Number [dict get $terms gates] F] \
            [Number [dict get $terms sense] F] [Number [dict get $terms wiring] F] \
            [Number [dict get $terms total] F] [Number [expr {[dict get $terms total] / 2.0}] F]]
    }
    set text "Each integrating node carries the drains of the two cells that drive it, the pair\
        gates of the cells that it drives, one common-mode sense gate and a wiring allowance\
        of [Number [dict get $::orpine::size::design wiring] F] per side until extraction gives\
        it. The capacitances per side are taken from the tables at tt (cgg/W of the gates,\
        cdd/W with the junction and the drain overlap of the drains). Half of each counts\
        across the differential pair.\n\n"
    append text [Table {Node Drains Gates Sense Wiring {Per side} Differential} $rows]
    set unit [dict get $result unit]
    set rows {}
    foreach {name array total actual parasitic extra} [list C1 array1 c1_total c1_actual par1 0.0 \
            C2 array2 c2_total c2_actual par2 [dict get $result c_load]] {
        set units [dict get $result $array]
        lappend rows [list $name [Number [dict get $result $total] F] [Number [dict get $result $parasitic] F] \
            [Number $extra F] [dict get $units floating] [dict get $units ground] \
            [Number [dict get $units value] F] [Number [dict get $result $actual] F]]
    }
    append text "\nThe drawn arrays are rounded to whole cap_cmim units of [Number $unit F] at tt.\
        The floating part has an even count, because the bottom plates alternate, and each\
        side keeps a part to vss for the common-mode loop, which counts half across the pair.\n\n"
    append text [Table {Capacitor Needed Parasitic {Output load} {Floating units} {Units per side to vss} Drawn {Total}} $rows]
    set rounding [dict get $result rounding]
    append text [format "\nThe rounding moves f0 by %+.3f %% and Q by %+.3f %% before the trim,\
        which brings f0 back.\n" [expr {100 * [dict get $rounding f0]}] [expr {100 * [dict get $rounding q]}]]
    return [Section $number "Parasitics and drawn capacitors" $text]
}

proc ::orpine::sizing_report::Transconductance {result number} {
    set rows {}
    foreach row [dict get $result filter] {
        set corner [dict get $row corner]
        set cell [dict get $result cells $corner]
        lappend rows [list $corner [Number [dict get $row c1] F] [Number [dict get $row c2] F] \
            [format %.2f [expr {[dict get $row gm] * 1e6}]] [format %.2f [dict get $cell gain_db]] \
            [format %.4f [dict get $row q]] [format %+.3f [dict get $row gain_db]] \
            [format %.2f [dict get $row dr_db]]]
    }
    set text "The trim sets Gm at every corner so that the -90 degree point lies at f0. With cells\
        of gain A on both nodes, w0^2 C1 C2 = Gm^2 (1 + 2/A + 4/A^2). The cell gain gm/(gds_pair\
        + gds_load) comes from the tables at the trim. Gm1a is made larger than the other cells\
        by the centred gain correction of the gm_cell note (section 3) over every corner and\
        crossing, by scaling every width of its own subcircuit, and C1/C2 is pre-distorted for\
        the Q shift of finite gain at the centre gain.\n\n"
    append text [Relations [list \
        Gm "w0 sqrt(C1 C2), drawn capacitors at tt" "" [Number [dict get $result gm] S] biquad \
        "gain correction" "centred passband error over every corner" "" \
            [format "%.3f dB" [dict get $result correction_db]] gm_cell \
        Gm1a/Gm1b "10^((gain_db + correction)/20)" "" [format %.4f [dict get $result scale]] gm_cell \
        "drawn Gm1a scale" "tail current of gm_cell_in over gm_cell at tt, from the mirror run" "" [format %.4f [dict get $result drawn_scale]] gm_cell \
        "centre gain" "sqrt(A_min A_max)" "" [format %.2f [dict get $result gain_centre]] finite \
        "C1/C2" "root of the Q relation at the centre gain" "" [format %.4f [dict get $result ratio]] finite]]
    append text "\nThe figures at the trim of every corner are listed below, Gm in uS and the cell\
        gain in dB. The dynamic range is that of the drawn C2 at the corner with the cell's\
        own noise factor.\n\n"
    append text [Table {Corner C1 C2 Gm {Cell gain} Q {Passband (dB)} {DR (dB)}} $rows]
    return [Section $number "Transconductance, gain correction and Q" $text]
}

proc ::orpine::sizing_report::Offset {result number} {
    set offset [dict get $result offset]
    set coefficients [dict get $result coefficients]
    set rows {}
    foreach key {pair_vt load_vt pair_beta load_beta total} {
        lappend rows [list $key [format %.3f [expr {[dict get $offset $key] * 1e3}]]]
    }
    set text "At DC the node v1 sums Gm1a (vin + Vos1a) and Gm1b (vout + Vos1b), so vout =\
        (Gm1a/Gm1b) Vos1a - Vos1b. The offsets of Gm2a and Gm2b only shift v1, and the\
        common-mode cells move both sides of a node alike. Gm1a and Gm1b therefore reach the\
        output. The terms of one cell, referred to its input in mV, are listed below, from\
        the fitted A_VT of [format %.3f [expr {[dict get $coefficients nmos a_vt] * 1e9}]] mV um (nmos)\
        and [format %.3f [expr {[dict get $coefficients pmos a_vt] * 1e9}]] mV um (pmos) and\
        A_beta of [format %.3f [expr {[dict get $coefficients nmos a_beta] * 1e8}]] and\
        [format %.3f [expr {[dict get $coefficients pmos a_beta] * 1e8}]] % um. The load terms\
        take the tracking and loop units of a side together.\n\n"
    append text [Table {Term {Sigma (mV)}} $rows]
    append text "\n"
    append text [Relations [list \
        k "pass probability over the sample count" "" [format %.4f [dict get $result factor]] offset \
        "sigma_out limit" "offset_3sigma/k" "" [Number [dict get $result sigma_limit] V] offset \
        sigma_out "sigma_cell sqrt(Gm1a/Gm1b + 1), Gm1a's widths scaled" "" [Number [dict get $result sigma_out] V] offset]]
    return [Section $number "Offset" $text]
}

proc ::orpine::sizing_report::Tails {result number} {
    set sizes [dict get $result sizes cells]
    set rows {}
    dict for {cell entry} $sizes {
        dict for {key value} [dict get $entry sizes] {
            if {[string match *_w $key]} {
                set base [string range $key 0 end-2]
                set length [expr {[dict exists $entry sizes ${base}_l] ? [dict get $entry sizes ${base}_l] : "[dict get $entry sizes load_l]"}]
                lappend rows [list $cell $base $value $length]
            }
        }
    }
    set text "The pair side is sized at gm/ID [dict get $::orpine::size::design pair_gm_id] at tt for\
        the Gm above, with two units a side, and every corner is trimmed to its own Gm. The loads\
        and the tails take the least width that keeps VDSsat + headroom + reserve below their\
        drain voltage at the worst corner, the loads at the signal peak. A share of\
        [dict get $::orpine::size::design loop_share] of each load side is set by the common-mode\
        loop. The widths in um are listed below, W = I_D/(I_D/W) at the chosen gm/ID.\n\n"
    append text [Table {Cell Device {W (um)} {L (um)}} $rows]
    set rows {}
    dict for {corner cell} [dict get $result cells] {
        lappend rows [list $corner [Micro [dict get $cell id_tail]] [format %.2f [dict get $cell pair gm_id]] \
            [format %.3f [dict get $cell pair vgs]] [format %.2f [dict get $cell load gm_id]] \
            [format %.2f [dict get $cell tail gm_id]]]
    }
    append text "\nThe tail current of gm_cell at the trim of every corner, in uA, is listed below. Gm1a's tail is [format %.4f [dict get $result drawn_scale]] times larger.\n\n"
    append text [Table {Corner {Tail current} {Pair gm/ID} {Pair VGS} {Load gm/ID} {Tail gm/ID}} $rows]
    return [Section $number "Tail currents and widths" $text]
}

proc ::orpine::sizing_report::Headroom {result number} {
    set rows {}
    set names {}
    foreach row [dict get $result headroom] {
        foreach device [dict keys [dict get $row margins]] {
            if {$device ni $names} {
                lappend names $device
            }
        }
    }
    foreach row [dict get $result headroom] {
        set line [list [dict get $row name]]
        foreach device $names {
            if {[dict exists $row margins $device]} {
                lappend line [Milli [dict get $row margins $device]]
            } else {
                lappend line "not run"
            }
        }
        lappend line [dict get $row least]
        lappend rows $line
    }
    set text "Every device must keep VDS at least VDSsat + [Milli [dict get $::orpine::size::design headroom]] mV.\
        The margins below are what is left above that, in mV, at the trimmed current of every\
        corner and at both vtune ends at tt. The peak columns take the 200 mVpp differential\
        signal with a gate up and its drain down by a quarter of it at once. The tune_gen\
        devices are read from its sweep at the trim, and xmr, in triode by design, is left out.\
        A negative margin is a miss.\n\n"
    append text [Table [concat Case $names Least] $rows]
    set misses [::orpine::size::headroom_misses [dict get $result headroom]]
    if {[llength $misses] == 0} {
        append text "\nEvery margin is positive.\n"
    } else {
        append text "\nThe margins below zero are misses of the check:\
            [join [lmap miss $misses {lassign $miss case device margin; format "%s %s %.0f mV" $case $device [expr {$margin * 1e3}]}] {, }].\n"
    }
    return [Section $number "Headroom" $text]
}

proc ::orpine::sizing_report::Tuning {result number} {
    set tuning [dict get $result tuning]
    set rows {}
    foreach row [dict get $tuning rows] {
        lappend rows [list [dict get $row name] [Micro [dict get $row id_tail]] [Micro [dict get $row igen]] \
            [Micro [dict get $row floor]] [Micro [dict get $row ceiling]] \
            [format %.3f [dict get $row floor_ratio]] [format %.3f [dict get $row ceiling_ratio]] \
            [format %.3f [dict get $row gm_floor]] [format %.3f [dict get $row gm_ceiling]]]
    }
    set text "vtune drives tune_gen, whose output current is mirrored through xnb into every tail.\
        The floor and the ceiling come from a dc sweep of tune_gen at every corner, the floor\
        at the upper end of the ibias tolerance (+-[format %g [expr {100 * [dict get $result context spec supply ibias_tolerance]}]] %,\
        spec key supply.ibias_tolerance) and the ceiling at its lower end, because the floor\
        scales with ibias. The needs are the trims of every corner and crossing and the tt\
        trims at Gm over 1.3 and over 0.7 (tune_low, tune_high). xnb is [dict get $tuning ref_w] um\
        wide, chosen so that the least ratios at the floor and at the ceiling are equal.\
        Currents are in uA, and the last two columns give Gm at the floor and the ceiling\
        over the Gm needed.\n\n"
    append text [Table {Need {Tail} {Generator} Floor Ceiling {Need/floor} {Ceiling/need} {Gm floor} {Gm ceiling}} $rows]
    set ends [dict get $tuning ends]
    append text [format "\nAt tt with nominal ibias the trim lies at vtune %.3f V, and the vtune ends give\
        Gm ratios of %.3f and %.3f (tune_low at most 0.769, tune_high at least 1.429).\n" \
        [dict get $tuning vtune_trim] [dict get $ends low ratio] [dict get $ends high ratio]]
    lassign [dict get $tuning least_floor] floor_name floor_ratio
    lassign [dict get $tuning least_ceiling] ceiling_name ceiling_ratio
    append text [format "The least ratio at the floor is %.3f (%s) and at the ceiling %.3f (%s),\
        against the %.2f that the sizer asks of both." $floor_ratio $floor_name $ceiling_ratio \
        $ceiling_name [dict get $tuning required]]
    set misses [::orpine::size::tuning_misses [dict get $tuning rows] [dict get $tuning required]]
    if {[llength $misses] == 0} {
        append text " Every need lies inside the span with that margin.\n"
    } else {
        append text " Misses: [join [lmap miss $misses {lassign $miss name end ratio; format "%s at the %s %.3f" $name $end $ratio}] {, }].\n"
    }
    set halved [dict get $tuning halved]
    if {$halved ne ""} {
        append text [format "With C2 halved, ff_cold needs Gm at %.3f of its trim, and the floor at the\
            upper ibias end stops at %.3f, so the trim cannot reach f0 there.\n" \
            [dict get $halved need] [dict get $halved floor_low]]
    }
    return [Section $number "Tuning span" $text]
}

proc ::orpine::sizing_report::Supply {result number} {
    set rows {}
    foreach row [dict get $result supply] {
        lappend rows [list [dict get $row corner] [Micro [dict get $row cells] 1] [Micro [dict get $row loops] 1] \
            [Micro [dict get $row tune] 1] [Micro [dict get $row ibias] 1] [Micro [dict get $row total] 1] \
            [Micro [dict get $row margin] 1]]
    }
    set text "The block current at the trim of every corner and crossing, in uA, is listed\
        below against the supply row of [Micro [dict get $result context spec supply idd_max] 0] uA: the four\
        cells with the larger Gm1a, both common-mode cells, tune_gen's two mirror branches\
        and the ibias input.\n\n"
    append text [Table {Corner Cells {Common-mode cells} tune_gen ibias Total Margin} $rows]
    return [Section $number "Supply current" $text]
}

proc ::orpine::sizing_report::Loops {result number} {
    set cmfb [dict get $result cmfb]
    set rows {}
    foreach row [dict get $cmfb loops] {
        lappend rows [list [dict get $row case] [dict get $row loop] \
            [format %.1f [dict get $row loop_gain_db]] [format %.1f [dict get $row pm_deg]] \
            [Number [dict get $row unity_hz] Hz] [Number [dict get $row dominant_hz] Hz] \
            [Number [dict get $row second_hz] Hz] [Number [dict get $row tail_hz] Hz] \
            [format %+.1f [expr {100 * [dict get $row mismatch]}]] \
            [format %+.1f [expr {1e3 * [dict get $row cm_error_v]}]] [format %.3f [dict get $row share]]]
    }
    set text "Each node pair has its own loop (cmfb note). The sense tails are mirrored from\
        nbias at [dict get $::orpine::size::design sense_tail] of a cell tail each and the replica\
        at [dict get $::orpine::size::design replica_tail], so the loop sets only the loop units,\
        a share of [format %.3f [expr {[dict get $result trim_w] / ([dict get $result load_w] + [dict get $result trim_w])}]]\
        of the load width. The loop figures below come from the three-pole model of the cmfb\
        note, fed with the table points of the sense devices, the master, the loads, the pairs\
        and the tails at every trim and at both vtune ends at tt. The tracking error is the\
        current of the tracking units, set by the replica, against their share of the\
        tails, and the loop takes it up with the common-mode error and the loop share\
        given. The phase margin row asks 45 degrees and the stretch row 30 dB of loop gain.\n\n"
    append text [Table {Case Loop {Loop gain (dB)} {Phase margin (deg)} {Unity gain} {Node pole} {cmfb pole} {Tail pole} {Tracking error (%)} {CM error (mV)} {Loop share}} $rows]
    set check [dict get $cmfb check]
    lassign [dict get $check least_pm] name value
    append text [format "\nThe least phase margin is %.1f degrees (%s) and the least loop gain %.1f dB (%s)." \
        $value $name [lindex [dict get $check least_gain] 1] [lindex [dict get $check least_gain] 0]]
    if {[dict get $check pass]} {
        append text " The margin holds at every case."
    } else {
        append text " Misses: [join [dict get $check failures] {, }]."
    }
    if {![dict get $check stretch]} {
        append text " The stretch loop gain is not reached everywhere."
    }
    lassign [dict get $check worst_cm_error] name value
    append text [format " The greatest common-mode error is %+.1f mV (%s).\n" [expr {1e3 * $value}] $name]
    return [Section $number "Common-mode loops" $text]
}

proc ::orpine::sizing_report::Predictions {result number} {
    set rows {}
    foreach row [dict get $result predictions] {
        set value [dict get $row value]
        set unit [dict get $row unit]
        set shown [expr {$unit in {dB deg ""} ? [format %.4g $value] : [Number $value $unit]}]
        if {$unit in {dB deg}} {
            append shown " $unit"
        }
        set tolerance [expr {[dict get $row kind] eq "rel" ? \
            "[format %g [expr {100 * [dict get $row tolerance]}]] %" : \
            "[format %g [dict get $row tolerance]] [expr {$unit eq "" ? "" : $unit}]"}]
        lappend rows [list [dict get $row name] [dict get $row corner] $shown [string trim $tolerance] \
            [dict get $row bench]]
    }
    set text "The figures below are predicted by the sizer, each with the tolerance within\
        which the prediction check (bin/orpine-sizer verify) must re-simulate it. This\
        command simulates none of them. The check holds f0 at the predicted vtune of the\
        trim at tt, the one corner where the sizer predicts that vtune. Elsewhere the\
        bench's own trim puts f0 on its target, and the check lists it as not\
        simulated.\n\n"
    append text [Table {Figure Corner Predicted Tolerance Bench} $rows]
    return [Section $number "Predicted figures" $text]
}
