# ------------------------------------------------------------------------------
# report.tcl: sizing report of a checked spec
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require orpine::spec
package require orpine::equations
package require orpine::char
package require orpine::gmid
package require orpine::noise
package require orpine::passives
package require orpine::mismatch
package provide orpine::report 1.0

namespace eval ::orpine::report {
    namespace export filter_steps oscillator_steps markdown number

    namespace import ::orpine::equations::*

    # Design choices of the sizer that the spec file does not carry
    variable xi_estimate      2.0
    variable pass_probability 0.95
    variable gain_reserve_db  0.15

    variable prefixes {
        1e-15 f 1e-12 p 1e-9 n 1e-6 u 1e-3 m 1 {} 1e3 k 1e6 M 1e9 G
    }

    variable sources {
        noise      {Analog Filters, Eq. 3.23 and 3.25, with the output noise integral of the biquad}
        biquad     {Integrated Analog Filters, slide Gm-C filters: configurable biquadratic cell}
        gain       {orpine-sizer architecture, section 1.1}
        offset     {Design review of the orpine-sizer plan, finding 6}
        finite     {orpine-sizer architecture, section 2.4, gain and Q errors}
        load       {gmc_biquad design review, section 3, case 3}
        pierce     {orpine-sizer architecture, section 1.4}
        tables     {orpine-sizer architecture, section 2.3}
    }

    # Devices of gm_cell at the gm/ID of its tt trim point (gm_cell note,
    # section 4, tail 17.62 uA), rounded. VDS "supply" is VDD less vcm.
    variable cell_devices {
        pair {type nmos l 2.7e-6 gm_id 18 vds 0.3    vsb 0.4 cells {xa1 xa2 xb1 xb2}}
        load {type pmos l 3e-6   gm_id 11 vds supply vsb 0   cells {xc1 xc2 xd1 xd2}}
        tail {type nmos l 2e-6   gm_id 15 vds 0.4    vsb 0   cells {xt1 xt2}}
    }
}

# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

# Four significant figures with an SI prefix, for example 6.553 pF.
proc ::orpine::report::number {value {unit ""}} {
    variable prefixes
    if {![string is double -strict $value]} {
        error "report value \"$value\" is not a number"
    }
    if {$unit eq "" || $value == 0.0} {
        return [string trim "[format %#.4g $value] $unit"]
    }
    set magnitude [expr {abs($value)}]
    set chosen 1
    set prefix ""
    foreach {scale symbol} $prefixes {
        if {$magnitude >= $scale * 0.9999} {
            set chosen $scale
            set prefix $symbol
        }
    }
    return "[format %#.4g [expr {$value / $chosen}]] $prefix$unit"
}

proc ::orpine::report::Row {rows name relation inputs value unit source} {
    upvar 1 $rows list
    lappend list [dict create name $name relation $relation inputs $inputs \
        value $value unit $unit source $source]
}

proc ::orpine::report::Source {key} {
    variable sources
    return [dict get $sources $key]
}

# ------------------------------------------------------------------------------
# Filter steps
# ------------------------------------------------------------------------------

# Returns a list of steps, each {title TEXT intro TEXT rows {ROW ...}}, and
# each row a dict of name, relation, inputs, value (a number, or a text when
# the figure waits for the device tables), unit and source.
proc ::orpine::report::filter_steps {spec} {
    variable xi_estimate
    variable pass_probability
    variable gain_reserve_db

    set filter [dict get $spec filter]
    set load   [dict get $spec load]
    set f0     [dict get $filter f0]
    set q      [dict get $filter q]
    set temp   [dict get $spec corners tt temp]
    lassign [dict get $filter noise_band] fmin fmax
    set steps {}

    # pole frequency and capacitor ratio
    set w0 [expr {2.0 * acos(-1) * $f0}]
    set ratio [c1_over_c2 $q]
    set rows {}
    Row rows w0 "w0 = 2 pi f0" "f0 = [number $f0 Hz]" $w0 rad/s [Source biquad]
    Row rows C1/C2 "C1/C2 = Gm1/(Gm2 Q^2), equal cells" "Q = $q" $ratio "" [Source biquad]
    lappend steps [dict create title "Pole frequency and capacitor ratio" rows $rows \
        intro "The loop sets w0 by Gm/C and Q by the capacitor ratio alone, because the four cells are equal."]

    # passband gain
    set gain_db [dict get $filter gain_db]
    set rows {}
    Row rows Gm1a/Gm1b "H(0) = Gm1a/Gm1b = 10^(gain_db/20)" "gain_db = $gain_db dB" \
        [gain_ratio $gain_db] "" [Source gain]
    lappend steps [dict create title "Passband gain" rows $rows \
        intro "The input cell Gm1a is scaled against the feedback cell Gm1b, which leaves w0 and Q unchanged."]

    # capacitors from noise
    set band   [biquad_noise_factor $f0 $fmin $fmax]
    set dr_db  [dict get $filter dr_db]
    set margin [dict get $filter noise_margin_db]
    set swing  [dict get $filter swing_vpp]
    set c2     [noise_c2 $xi_estimate $temp $dr_db $swing $band $margin]
    set c1     [expr {$ratio * $c2}]
    set c_load [dict get $load cap]
    set c_load_diff [dict get [load_per_side $c_load inf] cload]
    set c2_drawn [expr {$c2 - $c_load_diff}]
    set rows {}
    Row rows n_band "vn^2 = n_band xi kT/C2 over the noise band" \
        "f0 = [number $f0 Hz], band [number $fmin Hz] to [number $fmax Hz]" $band "" [Source noise]
    Row rows xi "noise factor of one cell, input density x Gm/(4 kT)" \
        "estimate until characterisation" $xi_estimate "" [Source tables]
    Row rows kT "k (T + 273.15)" "T = $temp C (corner tt)" [kt $temp] J [Source noise]
    Row rows C2 "C2 = n_band xi kT 10^((DR + margin)/10)/Vs_rms^2" \
        "DR = $dr_db dB, margin = $margin dB, Vs = [number $swing V]pp" $c2 F [Source noise]
    Row rows C1 "C1 = (C1/C2) C2" "C1/C2 = [format %.4g $ratio]" $c1 F [Source biquad]
    Row rows "C2 drawn" "C2 - C_load/2, before the cell parasitics" \
        "C_load = [number $c_load F] per side" $c2_drawn F [Source load]
    Row rows "C parasitics" "gates, junctions and wiring on each node" \
        "" "waits for the device tables" "" [Source tables]
    lappend steps [dict create title "Integrating capacitors" rows $rows \
        intro "C2 is set by the dynamic range at the full-scale swing. Its value includes the output load and the parasitics of the node, so the drawn capacitor is smaller."]

    # transconductance
    set gm [gm_for_w0 $w0 $c1 $c2]
    set rows {}
    Row rows Gm "Gm = w0 sqrt(C1 C2)" "C1 = [number $c1 F], C2 = [number $c2 F]" $gm S [Source biquad]
    Row rows Gm/C2 "Gm/C2 = w0 sqrt(C1/C2)" "" [expr {$gm / $c2}] 1/s [Source biquad]
    Row rows "tail current" "I_tail = 4 Gm/(gm/ID)" "" "waits for the device tables" "" [Source tables]
    Row rows "tuning span" "I_tail at every corner and crossing, plus the tuning spread at tt" \
        "spread = [dict get $spec tuning spread]" "waits for the device tables" "" [Source tables]
    lappend steps [dict create title "Transconductance" rows $rows \
        intro "The cells are sized for the Gm that puts the pole at f0 with the capacitors above."]

    # offset
    set samples [dict get $filter offset_samples]
    set factor [offset_sigma_factor $samples $pass_probability]
    set limit [dict get $filter offset_3sigma]
    set rows {}
    Row rows k "P(|mean| + 3 s <= k sigma) = $pass_probability over $samples samples" \
        "samples = $samples" $factor "" [Source offset]
    Row rows sigma_out "sigma_out <= limit/k" "limit = [number $limit V]" \
        [expr {$limit / $factor}] V [Source offset]
    Row rows "pair area" "from sigma_out with the Pelgrom coefficients" "" \
        "waits for the mismatch coefficients" "" [Source tables]
    lappend steps [dict create title "Offset budget" rows $rows \
        intro "The offset row judges the mean and three standard deviations of a short Monte Carlo, so the design sigma is held below the limit by the factor k."]

    # finite cell gain
    set tolerance [dict get $filter gain_tolerance_db]
    set budget [expr {$tolerance - $gain_reserve_db}]
    set a_min [least_cell_gain $budget]
    set finite [biquad_loaded $gm $gm $gm $gm [expr {$gm / $a_min}] $c1 $c2 0.0 0.0]
    set r_corrected [c_ratio_for_q $q $a_min 0.0]
    set rows {}
    Row rows A_min "20 log(1/(1 + 2/A + 4/A^2)) >= -(tolerance - reserve)" \
        "tolerance = $tolerance dB, reserve = $gain_reserve_db dB" $a_min "" [Source finite]
    Row rows "A_min in dB" "20 log A_min" "" [expr {20.0 * log10($a_min)}] dB [Source finite]
    Row rows "Q at A_min" "0.7071 sqrt(1 + 2/A + 4/A^2)/(1 + 3/A)" "C1/C2 = [format %.4g $ratio]" \
        [dict get $finite q] "" [Source finite]
    Row rows "C1/C2 for Q at A_min" "root of the Q relation with finite A" "Q = $q" \
        $r_corrected "" [Source finite]
    Row rows "cell gain" "Gm/g_o of the sized cell" "" "waits for the device tables" "" [Source tables]
    lappend steps [dict create title "Finite cell gain" rows $rows \
        intro "The output conductance of the four cells lowers the DC gain and shifts Q. The reserve is kept for mismatch and the load."]

    # load
    lassign [dict get $load cap_range] cap_low cap_high
    set res_min [dict get $load res_min]
    set rows {}
    foreach {name cap res} [list "Q at C_load min" $cap_low inf "Q at C_load max" $cap_high inf \
            "Q at R_load min" $c_load $res_min] {
        set differential [load_per_side $cap $res]
        set c_diff [dict get $differential cload]
        set g_diff [dict get $differential gload]
        set c2_total [expr {$c2_drawn + $c_diff}]
        set gm_trim [gm_for_w0 $w0 $c1 $c2_total]
        set loaded [biquad_loaded $gm_trim $gm_trim $gm_trim $gm_trim 0.0 $c1 $c2_drawn $g_diff $c_diff]
        Row rows $name "Q of the trimmed biquad with the load across C2" \
            "C_load = [number $cap F], R_load = [expr {$res eq "inf" ? "open" : [number $res ohm]}] per side" \
            [dict get $loaded q] "" [Source load]
    }
    lappend steps [dict create title "Output load" rows $rows \
        intro "The nominal load is part of C2. The trim restores f0 at both ends of the load range, and Q moves with the capacitor ratio and the load conductance."]

    return $steps
}

# ------------------------------------------------------------------------------
# Oscillator steps
# ------------------------------------------------------------------------------

proc ::orpine::report::oscillator_steps {spec} {
    set crystal    [dict get $spec crystal]
    set oscillator [dict get $spec oscillator]
    set f  [dict get $crystal f]
    set rm [dict get $crystal rm]
    set c0 [dict get $crystal c0]
    set c1 [dict get $oscillator c1]
    set c2 [dict get $oscillator c2]
    set margin [dict get $oscillator gm_margin]

    set gm_crit [pierce_gm_crit $f $rm $c0 $c1 $c2]
    set rows {}
    Row rows w "w = 2 pi f" "f = [number $f Hz]" [expr {2.0 * acos(-1) * $f}] rad/s [Source pierce]
    Row rows C_L "C1 C2/(C1 + C2)" "C1 = [number $c1 F], C2 = [number $c2 F]" \
        [expr {$c1 * $c2 / ($c1 + $c2)}] F [Source pierce]
    Row rows gm_crit "w^2 Rm (C1 C2 + C0 (C1 + C2))^2/(C1 C2)" \
        "Rm = [number $rm ohm], C0 = [number $c0 F]" $gm_crit S [Source pierce]
    Row rows gm "gm = margin gm_crit" "margin = $margin" [expr {$margin * $gm_crit}] S [Source pierce]
    Row rows "bias current" "I_D = gm/(gm/ID)" "" "waits for the device tables" "" [Source tables]
    return [list [dict create title "Critical transconductance" rows $rows \
        intro "The amplifier must exceed the critical transconductance of the crystal with its load capacitors by the margin of the spec."]]
}

# ------------------------------------------------------------------------------
# Markdown
# ------------------------------------------------------------------------------

proc ::orpine::report::Table {header rows} {
    set text "| [join $header { | }] |\n"
    append text "|[string repeat ---| [llength $header]]\n"
    foreach row $rows {
        append text "| [join $row { | }] |\n"
    }
    return $text
}

proc ::orpine::report::SpecRows {spec} {
    set rows {}
    dict for {section value} $spec {
        if {$section in {block kit corners}} {
            continue
        }
        dict for {key entry} $value {
            lappend rows [list $section.$key $entry]
        }
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

# Drain voltage of a cell device at a corner
proc ::orpine::report::DeviceVds {spec device corner} {
    set vds [dict get $device vds]
    if {$vds eq "supply"} {
        set vdd [dict get [::orpine::spec::corners $spec] $corner vdd]
        set vds [expr {$vdd - [dict get $spec supply vcm]}]
    }
    return $vds
}

# Operating point of one cell device at one corner: the gm/ID table values
# at the chosen gm/ID, and gamma and the flicker corner from the noise table.
proc ::orpine::report::DevicePoint {spec folder device corner} {
    set type [dict get $device type]
    set l    [dict get $device l]
    set vds  [DeviceVds $spec $device $corner]
    set gmid  [::orpine::char::load_table $spec $folder $corner gmid $type]
    set noise [::orpine::char::load_table $spec $folder $corner noise $type]
    set point [::orpine::gmid::lookup $gmid gm_id [dict get $device gm_id] $l $vds \
        [dict get $device vsb]]
    set excess [::orpine::noise::lookup $noise [dict get $device gm_id] [expr {$l * 1e6}] $vds \
        [dict get $device vsb]]
    dict set point gamma   [dict get $excess gamma]
    dict set point fcorner [dict get $excess fcorner]
    return $point
}

proc ::orpine::report::DeviceRows {spec folder device} {
    set rows {}
    foreach corner [dict keys [::orpine::spec::corners $spec]] {
        set point [DevicePoint $spec $folder $device $corner]
        lappend rows [list $corner \
            [number [dict get $point vds] V] \
            [number [dict get $point id_w] A/m] \
            [number [dict get $point vgs] V] \
            [number [dict get $point vth] V] \
            [number [dict get $point vdsat] V] \
            [format %.1f [expr {[dict get $point gm_id] / [dict get $point gds_id]}]] \
            [number [dict get $point ft] Hz] \
            [format %.3f [dict get $point gamma]] \
            [number [dict get $point fcorner] Hz]]
    }
    return $rows
}

proc ::orpine::report::PassiveRows {spec folder} {
    set rows {}
    set corners [::orpine::spec::corners $spec]
    if {![dict exists $corners tt]} {
        error "the spec has no tt corner, against which the unit ratio is taken"
    }
    set nominal [::orpine::char::load_table $spec $folder tt passives all]
    foreach corner [dict keys $corners] {
        set table [::orpine::char::load_table $spec $folder $corner passives all]
        lappend rows [list $corner [dict get $corners $corner cap] [dict get $corners $corner res] \
            [format %.4f [expr {[dict get $table cmim_area] * 1e3}]] \
            [format %.2f [expr {[dict get $table cmim_perimeter] * 1e12}]] \
            [number [dict get $table cmim_unit] F] \
            [format %.4f [::orpine::passives::ratio $table $nominal cmim_unit]] \
            [number [dict get $table rppd_sheet] ohm] \
            [number [dict get $table rhigh_sheet] ohm]]
    }
    return $rows
}

proc ::orpine::report::MismatchRows {coefficients} {
    set rows {}
    dict for {type fit} $coefficients {
        dict for {name point} [dict get $fit points] {
            lappend rows [list $type [dict get $fit samples] \
                [format "%.3f (%.3f to %.3f)" [expr {[dict get $fit a_vt] * 1e9}] \
                    [expr {[dict get $fit a_vt_low] * 1e9}] [expr {[dict get $fit a_vt_high] * 1e9}]] \
                [format "%.3f (%.3f to %.3f)" [expr {[dict get $fit a_beta] * 1e8}] \
                    [expr {[dict get $fit a_beta_low] * 1e8}] [expr {[dict get $fit a_beta_high] * 1e8}]] \
                [format "%g/%g" [expr {[dict get $point w] * 1e6}] [expr {[dict get $point l] * 1e6}]] \
                [number [dict get $point sigma_vt] V] \
                [format "%.3f %%" [expr {[dict get $point sigma_beta] * 100}]]]
        }
    }
    return $rows
}

# Markdown of the characterisation in folder, numbered from section
proc ::orpine::report::characterisation {spec folder section} {
    variable cell_devices
    set text "\n## $section Characterisation\n\n"
    append text "The figures below were read from the tables in $folder, which\
        orpine-sizer characterise built with ngspice for every corner of the spec file\
        ([Source tables]).\n"

    set header {Corner VDS ID/W VGS VTH VDSsat gm/gds fT gamma {Flicker corner}}
    set number 0

    # Only the filter has drawn cells so far. The oscillator core follows in
    # step 9 of the release plan.
    if {[::orpine::spec::kind $spec] ne "filter"} {
        set devices {}
        incr number
        append text "\n### $section.$number Devices\n\n"
        append text "No cell of [dict get $spec block] is drawn yet (step 9 of the release\
            plan), so no device operating point is given here.\n"
    } else {
        set devices $cell_devices
    }
    dict for {name device} $devices {
        incr number
        set vsb [dict get $device vsb]
        set vds [dict get $device vds]
        set drain [expr {$vds eq "supply" ? "VDD less vcm" : [number $vds V]}]
        append text "\n### $section.$number Device $name\n\n"
        append text [format "The gm_cell %s devices (%s) are sg13_lv_%s of L %s, at gm/ID %g\
            with VDS %s and VSB %s at every corner.\n\n" $name [join [dict get $device cells] {, }] [dict get $device type] \
            [number [dict get $device l] m] [dict get $device gm_id] $drain [number $vsb V]]
        append text [Table $header [DeviceRows $spec $folder $device]]
    }

    incr number
    append text "\n### $section.$number Passives\n\n"
    append text "The cap_cmim figures below come from three capacitor sizes and the unit\
        of benches/cap_unit.sp, and the sheet resistances from four bars of each resistor.\
        The unit ratio is taken against tt.\n\n"
    append text [Table {Corner Capacitors Resistors {C per area (fF/um2)} {C per perimeter (aF/um)} \
        {cap_cmim unit} {Unit ratio} {rppd sheet} {rhigh sheet}} [PassiveRows $spec $folder]]

    incr number
    set coefficients [::orpine::char::load_mismatch $folder]
    append text "\n### $section.$number Mismatch\n\n"
    append text "The Pelgrom coefficients below were fitted from a Monte Carlo of single\
        pairs at tt, one ngspice run per sample with a fixed seed. A_VT is in mV um and\
        A_beta in % um, each with its 95 % interval. Sigma is taken over the pair\
        difference.\n\n"
    append text [Table {Type Samples A_VT A_beta {Pair W/L (um)} {Sigma VT} {Sigma beta}} \
        [MismatchRows $coefficients]]
    return $text
}

# sizing is the result of orpine::size::size, or "" where nothing is sized
proc ::orpine::report::markdown {spec path version folder {sizing ""}} {
    set block [dict get $spec block]
    switch -- [::orpine::spec::kind $spec] {
        filter     {set steps [filter_steps $spec]}
        oscillator {set steps [oscillator_steps $spec]}
    }

    set text "# $block sizing report\n\n"
    append text "Generated by orpine-sizer report from $path, tool version $version.\n"
    if {$sizing eq "" || [dict exists $sizing stopped]} {
        append text "Numbers are in SI units. A row that waits for the device tables names what it needs.\n\n"
    } else {
        append text "Numbers are in SI units. Sections 2 to [expr {[llength $steps] + 1}] hold the first\
            estimates from the equations alone, and the sizing from the tables follows them.\n\n"
    }

    append text "## 1 Specification\n\n"
    append text "The values below were read from the spec file for kit [dict get $spec kit].\n\n"
    append text [Table {Key Value} [SpecRows $spec]]
    append text "\nThe corners below are sized for. They hold the locked corners of the specification and the crossings of its ranges.\n\n"
    set rows {}
    dict for {name corner} [::orpine::spec::corners $spec] {
        lappend rows [list $name [dict get $corner process] "[dict get $corner vdd] V" \
            "[dict get $corner temp] C" [dict get $corner res] [dict get $corner cap]]
    }
    append text [Table {Corner MOS VDD Temperature Resistors Capacitors} $rows]

    set number 1
    set sized [expr {$sizing eq "" ? "" : 2 + [llength $steps]}]
    if {$sizing ne "" && [dict exists $sizing stopped]} {
        set sized ""
    }
    foreach step $steps {
        incr number
        append text "\n## $number [dict get $step title]\n\n"
        append text "[dict get $step intro] The relations are listed below.\n\n"
        set rows {}
        foreach row [dict get $step rows] {
            set value [dict get $row value]
            if {[string is double -strict $value]} {
                set value [number $value [dict get $row unit]]
            } elseif {$sized ne ""} {
                set value "sized from section $sized on"
            }
            lappend rows [list [dict get $row name] [dict get $row relation] \
                [dict get $row inputs] $value [dict get $row source]]
        }
        append text [Table {Figure Relation Inputs Value Source} $rows]
    }
    if {$sizing ne "" && [dict exists $sizing stopped]} {
        append text "\n## [incr number] Sizing\n\n"
        append text "The sizer stopped at step [dict get $sizing stopped]. No sizes were written.\n"
    } elseif {$sizing ne ""} {
        package require orpine::sizing_report
        append text [::orpine::sizing_report::sections $sizing [incr number]]
        incr number 9
    }
    append text [characterisation $spec $folder [incr number]]
    return $text
}
