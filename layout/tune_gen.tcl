# ------------------------------------------------------------------------------
# tune_gen.tcl: Magic layout of the tuning current generator
# ------------------------------------------------------------------------------
# Sourced after lib.tcl by the written layout script; draws nothing itself.

namespace eval orpine::layout {
    variable tune_gen_sizes {bias_w bias_l vi_w vi_l degen_w degen_l \
        mirror_w mirror_l ref_w ref_l}
}

# sizes holds the keys of tune_gen_sizes in um: bias for xn0a to xn0e and
# xn1, vi for xmv, degen for xmr, mirror for xp1 and xp2, ref for xnb.
proc orpine::layout::tune_gen_layout {name sizes} {
    variable tune_gen_sizes
    variable track_pitch
    variable ring_width
    variable ring_clearance
    variable ring_gap

    check_sizes $name $sizes $tune_gen_sizes
    foreach key $tune_gen_sizes {
        set $key [dict get $sizes $key]
    }

    # pv and sv share a track height and end vi_l - 0.22 um apart across xmv,
    # so a short xmv would bring them down to the metal2 spacing.
    if {$vi_l < 0.6} {
        error "$name: vi_l = $vi_l um is under the 0.6 um that parts the pv and sv tracks"
    }

    open_cell $name

    # --------------------------------------------------------------------------
    # Pitches
    # --------------------------------------------------------------------------
    # outlines 0.6 um apart in the bias row, 0.4 um in the mirror, 1 um above
    set bias_pitch   [expr {$bias_l + 1.28}]
    set mirror_pitch [expr {$mirror_l + 1.7}]
    set upper_gap    1.0

    # --------------------------------------------------------------------------
    # Floor plan
    # --------------------------------------------------------------------------
    # NMOS inside the substrate ring, bottom to top: bias tracks, bias row,
    # bias gate track, V-to-I tracks, then xnb, xmv and xmr on one bottom edge
    # with each gate track just above its own device. The nbias track crosses
    # the other two, so it stays a track above both however narrow xnb is.
    set y(vss_bias)  [expr {$ring_width + 0.8}]
    set y(pv_bias)   [expr {$y(vss_bias) + $track_pitch}]
    set y(bias_row)  [expr {$y(pv_bias) + 0.9 + $bias_w / 2.0}]
    set y(ibias)     [expr {$y(bias_row) + $bias_w / 2.0 + 1.1}]
    set y(vss_vi)    [expr {$y(ibias) + $track_pitch}]
    set y(pv_vi)     [expr {$y(vss_vi) + $track_pitch}]
    set y(sv)        $y(pv_vi)
    set upper_bottom [expr {$y(pv_vi) + 0.9}]
    set y(ref_row)   [expr {$upper_bottom + $ref_w / 2.0}]
    set y(vi_row)    [expr {$upper_bottom + $vi_w / 2.0}]
    set y(degen_row) [expr {$upper_bottom + $degen_w / 2.0}]
    set y(vdd_gate)  [expr {$upper_bottom + $degen_w + 1.1}]
    set y(vtune)     [expr {$upper_bottom + $vi_w + 1.1}]
    set y(nbias)     [expr {max($upper_bottom + $ref_w + 1.1, \
                                $y(vtune) + $track_pitch, $y(vdd_gate) + $track_pitch)}]
    set substrate_top [expr {$y(nbias) + 1.0 + $ring_width}]

    # PMOS inside the well ring: supply and drain tracks, mirror row, gate track
    set well_bottom  [expr {$substrate_top + $ring_gap}]
    set y(vdd)        [expr {$well_bottom + $ring_width + 0.8}]
    set y(pv_mirror)  [expr {$y(vdd) + $track_pitch}]
    set y(nbias_load) [expr {$y(pv_mirror) + $track_pitch}]
    set y(mirror_row) [expr {$y(nbias_load) + 1.1 + $mirror_w / 2.0}]
    set y(pv_gate)    [expr {$y(mirror_row) + $mirror_w / 2.0 + 1.1}]
    set well_top      [expr {$y(pv_gate) + 1.0 + $ring_width}]

    # Upper row left to right xnb, xmv, xmr, centred on x = 0
    set ref_side   [lindex [outline nmos $ref_w $ref_l] 0]
    set vi_side    [lindex [outline nmos $vi_w $vi_l] 0]
    set degen_side [lindex [outline nmos $degen_w $degen_l] 0]
    set upper_half [expr {$ref_side + $vi_side + $degen_side + $upper_gap}]
    set x(ref)     [expr {-$upper_half + $ref_side}]
    set x(vi)      [expr {$x(ref) + $ref_side + $upper_gap + $vi_side}]
    set x(degen)   [expr {$x(vi) + $vi_side + $upper_gap + $degen_side}]

    # Strap columns and PMOS mirror. pv runs left of xmv, the mirror starts
    # just right of pv, nbias lands right of the xp2 drain and vdd right of the
    # mirror, so that no strap lands beside a device via of its own track.
    set mirror_side [lindex [outline pmos $mirror_w $mirror_l] 0]
    set x(pv)    [expr {$x(vi) - $vi_l / 2.0 - 0.19 - 0.8}]
    set x(xp1)   [expr {$x(pv) + 0.6 + $mirror_side}]
    set x(xp2)   [expr {$x(xp1) + $mirror_pitch}]
    set x(nbias) [expr {$x(xp2) - $mirror_l / 2.0 - 0.19 + 1.0}]
    set x(vdd)   [expr {max($x(vi) + $vi_side + $upper_gap / 2.0, \
                            $x(xp2) + $mirror_side + 0.6, $x(nbias) + 1.0)}]

    set substrate_half [expr {max([row_half nmos $bias_l $bias_pitch 6], $upper_half, \
        abs($x(pv)), $x(vdd)) + $ring_clearance + $ring_width}]
    set substrate_ring [list -$substrate_half 0.0 $substrate_half $substrate_top]

    set well_left  [expr {$x(pv) - $ring_clearance - $ring_width}]
    set well_right [expr {$x(vdd) + $ring_clearance + $ring_width}]
    set well_ring  [list $well_left $well_bottom $well_right $well_top]

    # --------------------------------------------------------------------------
    # Bias mirror
    # --------------------------------------------------------------------------
    # xn1 takes the third of six places, as the schematic orders the units. Its
    # centroid therefore sits 0.6 pitch left of the centroid of the diode units.
    set index 0
    foreach unit {xn0a xn0b xn1 xn0c xn0d xn0e} {
        set xc [expr {($index - 2.5) * $bias_pitch}]
        set device [mos nmos $unit $xc $y(bias_row) $bias_w $bias_l]
        gate_to_track $device $y(ibias)
        if {$unit eq "xn1"} {
            column_to_track $device drain $y(pv_bias)
            set xn1 $device
        } else {
            gate_to_drain $device
        }
        column_to_track $device source $y(vss_bias)
        incr index
    }

    # --------------------------------------------------------------------------
    # V-to-I stage and tail reference
    # --------------------------------------------------------------------------
    set xnb [mos nmos xnb $x(ref) $y(ref_row) $ref_w $ref_l]
    gate_to_track   $xnb $y(nbias)
    gate_to_drain   $xnb
    column_to_track $xnb source $y(vss_vi)

    set xmv [mos nmos xmv $x(vi) $y(vi_row) $vi_w $vi_l]
    gate_to_track   $xmv $y(vtune)
    column_to_track $xmv drain  $y(pv_vi)
    column_to_track $xmv source $y(sv)

    set xmr [mos nmos xmr $x(degen) $y(degen_row) $degen_w $degen_l]
    gate_to_track   $xmr $y(vdd_gate)
    column_to_track $xmr drain  $y(sv)
    column_to_track $xmr source $y(vss_vi)

    # --------------------------------------------------------------------------
    # PMOS mirror
    # --------------------------------------------------------------------------
    set xp1 [mos pmos xp1 $x(xp1) $y(mirror_row) $mirror_w $mirror_l]
    gate_to_track   $xp1 $y(pv_gate)
    gate_to_drain   $xp1
    column_to_track $xp1 drain  $y(pv_mirror)
    column_to_track $xp1 source $y(vdd)

    set xp2 [mos pmos xp2 $x(xp2) $y(mirror_row) $mirror_w $mirror_l]
    gate_to_track   $xp2 $y(pv_gate)
    column_to_track $xp2 drain  $y(nbias_load)
    column_to_track $xp2 source $y(vdd)

    # --------------------------------------------------------------------------
    # Rings
    # --------------------------------------------------------------------------
    substrate_ring {*}$substrate_ring
    well_ring {*}$well_ring

    # --------------------------------------------------------------------------
    # Metal2 tracks
    # --------------------------------------------------------------------------
    supply_track $y(vss_bias) -$substrate_half $substrate_half
    supply_track $y(vss_vi)   -$substrate_half $substrate_half
    supply_track $y(vdd)      $well_left $well_right

    set ibias_span [list [expr {-2.5 * $bias_pitch}] [expr {2.5 * $bias_pitch}]]
    set vtune_span [list [expr {$x(vi) - 1.0}] $x(vi)]

    track_span $y(pv_bias)    [list [column_x $xn1 drain] $x(pv)]
    track_span $y(ibias)      $ibias_span
    track_span $y(pv_vi)      [list $x(pv) [column_x $xmv drain]]
    track_span $y(sv)         [list [column_x $xmv source] [column_x $xmr drain]]
    track_span $y(vtune)      $vtune_span
    track_span $y(vdd_gate)   [list $x(vdd) $x(degen)]
    track_span $y(nbias)      [list $x(ref) $x(nbias)]
    track_span $y(pv_mirror)  [list $x(pv) [column_x $xp1 drain]]
    track_span $y(nbias_load) [list [column_x $xp2 drain] $x(nbias)]
    track_span $y(pv_gate)    [list $x(xp1) $x(xp2)]

    # --------------------------------------------------------------------------
    # Metal3 straps
    # --------------------------------------------------------------------------
    strap $x(pv)    [list $y(pv_bias) $y(pv_vi) $y(pv_mirror)]
    strap $x(nbias) [list $y(nbias) $y(nbias_load)]
    strap $x(vdd)   [list $y(vdd_gate) $y(vdd)]

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------
    # Signal labels sit on the left end of their track, 1 um long.
    foreach {net x0} [list vtune [lindex $vtune_span 0] ibias [lindex $ibias_span 0] \
                           nbias $x(ref)] {
        set x0 [expr {$x0 - 0.3}]
        label_box $net metal2 $x0 [expr {$y($net) - 0.2}] [expr {$x0 + 1.0}] [expr {$y($net) + 0.2}]
    }
    label_box vdd metal1 $well_left [expr {$well_top - $ring_width}] \
        [expr {$well_left + 4.0}] $well_top
    label_box vss metal1 -$substrate_half 0.0 [expr {-$substrate_half + 5.0}] $ring_width

    finish $name
}
