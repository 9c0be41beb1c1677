# ------------------------------------------------------------------------------
# gm_cell.tcl: Magic layout of the transconductor cell
# ------------------------------------------------------------------------------
# Sourced after lib.tcl by the written layout script; draws nothing itself.

namespace eval orpine::layout {
    variable gm_cell_sizes {pair_w pair_l load_w load_l trim_w tail_w tail_l}
    variable gm_cell_pair  {xa1 xa2 xb1 xb2}
}

# sizes holds the keys of gm_cell_sizes in um. widths may give a pair unit a
# width of its own, as the planted pair_width_halved fault does for xa1.
proc orpine::layout::gm_cell_layout {name sizes {widths {}}} {
    variable gm_cell_sizes
    variable gm_cell_pair
    variable track_pitch
    variable ring_width
    variable ring_clearance
    variable ring_gap

    check_sizes $name $sizes $gm_cell_sizes
    check_sizes $name $widths [dict keys $widths]
    foreach unit [dict keys $widths] {
        if {$unit ni $gm_cell_pair} {
            error "$name: no pair unit $unit, only $gm_cell_pair"
        }
    }
    foreach key $gm_cell_sizes {
        set $key [dict get $sizes $key]
    }

    open_cell $name

    # --------------------------------------------------------------------------
    # Units
    # --------------------------------------------------------------------------
    set pair_units {}
    foreach {unit role} {xdn1 dummy xa1 A xb1 B xb2 B xa2 A xdn2 dummy} {
        set width $pair_w
        if {[dict exists $widths $unit]} {
            set width [dict get $widths $unit]
        }
        lappend pair_units $unit $role $width
    }
    set pair_top [tcl::mathfunc::max {*}[lmap {unit role width} $pair_units {set width}]]

    set load_units {}
    foreach {unit role} {xdp1 dummy xc1 C xe1 E xd1 D xf1 F \
                         xf2  F     xd2 D xe2 E xc2 C xdp2 dummy} {
        lappend load_units $unit $role [expr {$role in {E F} ? $trim_w : $load_w}]
    }
    set load_top [expr {max($load_w, $trim_w)}]

    set tail_units [list xt1 T $tail_w xt2 T $tail_w]

    # --------------------------------------------------------------------------
    # Pitches
    # --------------------------------------------------------------------------
    # NMOS outlines stand 1 um apart. The PMOS row keeps the same pitch, which
    # leaves 0.38 um between outlines that already hold 0.31 um of well.
    set pair_pitch [expr {$pair_l + 1.68}]
    set load_pitch [expr {$load_l + 1.68}]
    set tail_pitch [expr {$tail_l + 1.68}]

    # --------------------------------------------------------------------------
    # Floor plan
    # --------------------------------------------------------------------------
    # NMOS half inside the substrate ring, bottom to top: tail tracks, tail
    # row, bias track, p+ bar, pair tracks, pair row, input tracks. Each row
    # stands 0.9 um above its last track and has its gate tracks 1.1 um above
    # its widest diffusion.
    #
    # The bar ties the substrate between tail and pair. Without it, 20 um
    # units leave part of their N+ more than 20 um from a tie (LU.b), which the
    # kit's deck passes because it judges each diffusion as a whole. The pair
    # dummies land on the bar directly.
    set y(vss_tail)  [expr {$ring_width + 0.8}]
    set y(tail_low)  [expr {$y(vss_tail) + $track_pitch}]
    set y(tail_row)  [expr {$y(tail_low) + 0.9 + $tail_w / 2.0}]
    set y(nbias)     [expr {$y(tail_row) + $tail_w / 2.0 + 1.1}]
    set y(vss_bar)   [expr {$y(nbias) + $track_pitch}]
    set y(tail_high) [expr {$y(vss_bar) + $track_pitch}]
    set y(outp_low)  [expr {$y(tail_high) + $track_pitch}]
    set y(outn_low)  [expr {$y(outp_low) + $track_pitch}]
    set y(pair_row)  [expr {$y(outn_low) + 0.9 + $pair_top / 2.0}]
    set y(inp)       [expr {$y(pair_row) + $pair_top / 2.0 + 1.1}]
    set y(inn)       [expr {$y(inp) + $track_pitch}]
    set substrate_top [expr {$y(inn) + 1.0 + $ring_width}]

    # PMOS half inside the well ring: load tracks, load row, gate tracks. The
    # PMOS outline holds the device's own well, hence 1.1 um to the row.
    set well_bottom [expr {$substrate_top + $ring_gap}]
    set y(vdd)       [expr {$well_bottom + $ring_width + 0.8}]
    set y(outp_high) [expr {$y(vdd) + $track_pitch}]
    set y(outn_high) [expr {$y(outp_high) + $track_pitch}]
    set y(load_row)  [expr {$y(outn_high) + 1.1 + $load_top / 2.0}]
    set y(pbias)     [expr {$y(load_row) + $load_top / 2.0 + 1.1}]
    set y(cmfb)      [expr {$y(pbias) + $track_pitch}]
    set well_top     [expr {$y(cmfb) + 1.0 + $ring_width}]

    # Both rings share one width, set by the widest row. The output straps run
    # just outside every row.
    set rows_half [expr {max([row_half nmos $pair_l $pair_pitch 6], \
                             [row_half nmos $tail_l $tail_pitch 2], \
                             [row_half pmos $load_l $load_pitch 10])}]
    set strap_x   [expr {$rows_half + $ring_clearance / 2.0}]
    set ring_half [expr {$rows_half + $ring_clearance + $ring_width}]

    set substrate_ring [list -$ring_half 0.0 $ring_half $substrate_top]
    set well_ring      [list -$ring_half $well_bottom $ring_half $well_top]

    # --------------------------------------------------------------------------
    # Tail
    # --------------------------------------------------------------------------
    set tracks [dict create nbias $y(nbias) tail $y(tail_low) vss $y(vss_tail)]
    set roles  [dict create T {nbias tail vss}]
    set tail_spans [row nmos $y(tail_row) $tail_l $tail_pitch \
        $tail_units $roles $tracks]

    # --------------------------------------------------------------------------
    # Input pair
    # --------------------------------------------------------------------------
    set tracks [dict create inp $y(inp) inn $y(inn) outp $y(outp_low) \
        outn $y(outn_low) tail $y(tail_high) vss [list $y(vss_bar) metal1]]
    set roles [dict create \
        A     {inp    outn tail} \
        B     {inn    outp tail} \
        dummy {source vss  vss}]
    set pair_spans [row nmos $y(pair_row) $pair_l $pair_pitch \
        $pair_units $roles $tracks]

    # --------------------------------------------------------------------------
    # Loads
    # --------------------------------------------------------------------------
    set tracks [dict create pbias $y(pbias) cmfb $y(cmfb) \
        outp $y(outp_high) outn $y(outn_high) vdd $y(vdd)]
    set roles [dict create \
        C     {pbias  outn vdd} \
        D     {pbias  outp vdd} \
        E     {cmfb   outn vdd} \
        F     {cmfb   outp vdd} \
        dummy {source vdd  vdd}]
    set load_spans [row pmos $y(load_row) $load_l $load_pitch \
        $load_units $roles $tracks]

    # --------------------------------------------------------------------------
    # Rings
    # --------------------------------------------------------------------------
    substrate_ring {*}$substrate_ring
    substrate_bar [expr {$ring_width - $ring_half}] [expr {$ring_half - $ring_width}] $y(vss_bar)
    well_ring {*}$well_ring

    # --------------------------------------------------------------------------
    # Metal2 tracks
    # --------------------------------------------------------------------------
    supply_track $y(vss_tail) -$ring_half $ring_half
    supply_track $y(vdd)      -$ring_half $ring_half

    track_span $y(tail_low)  [dict get [extend_span $tail_spans tail 0.0] tail]
    track_span $y(nbias)     [dict get $tail_spans nbias]
    track_span $y(tail_high) [dict get [extend_span $pair_spans tail 0.0] tail]
    track_span $y(outp_low)  [dict get [extend_span $pair_spans outp $strap_x] outp]
    track_span $y(outn_low)  [dict get [extend_span $pair_spans outn -$strap_x] outn]
    track_span $y(inp)       [dict get $pair_spans inp]
    track_span $y(inn)       [dict get $pair_spans inn]
    track_span $y(outp_high) [dict get [extend_span $load_spans outp $strap_x] outp]
    track_span $y(outn_high) [dict get [extend_span $load_spans outn -$strap_x] outn]
    track_span $y(pbias)     [dict get $load_spans pbias]
    track_span $y(cmfb)      [dict get $load_spans cmfb]

    # --------------------------------------------------------------------------
    # Metal3 straps
    # --------------------------------------------------------------------------
    strap  0.0      [list $y(tail_low) $y(tail_high)]
    strap  $strap_x [list $y(outp_low) $y(outp_high)]
    strap -$strap_x [list $y(outn_low) $y(outn_high)]

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------
    # Signal labels sit on the outer end of their track, 1 um long.
    set spans [dict merge $tail_spans $pair_spans $load_spans]
    foreach {net end} {inp left inn right nbias left pbias left cmfb right} {
        lassign [dict get $spans $net] x0 x1
        if {$end eq "left"} {
            set x0 [expr {$x0 - 0.3}]
            set x1 [expr {$x0 + 1.0}]
        } else {
            set x1 [expr {$x1 + 0.3}]
            set x0 [expr {$x1 - 1.0}]
        }
        label_box $net metal2 $x0 [expr {$y($net) - 0.2}] $x1 [expr {$y($net) + 0.2}]
    }
    label_box outp metal3 [expr {$strap_x - 0.2}] [expr {$y(outp_low) + 1.0}] \
        [expr {$strap_x + 0.2}] [expr {$y(outp_low) + 2.0}]
    label_box outn metal3 [expr {-$strap_x - 0.2}] [expr {$y(outn_low) + 1.0}] \
        [expr {-$strap_x + 0.2}] [expr {$y(outn_low) + 2.0}]
    label_box vdd metal1 -$ring_half [expr {$well_top - $ring_width}] \
        [expr {-$ring_half + 5.0}] $well_top
    label_box vss metal1 -$ring_half 0.0 [expr {-$ring_half + 5.0}] $ring_width

    finish $name
}
