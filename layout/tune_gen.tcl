# ------------------------------------------------------------------------------
# tune_gen.tcl: Magic layout of the tuning current generator
# ------------------------------------------------------------------------------
# Run by Magic in batch from build/layout/tune_gen (make layout).

source [file join [file dirname [file normalize [info script]]] lib.tcl]
namespace import orpine::layout::*

# generator cell names must repeat from run to run
random seed 20262
drc off
load tune_gen -silent

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
set mirror_w  2.0
set mirror_l  4.0
set vi_w      4.0
set vi_l      2.0
set degen_w   1.0
set degen_l  10.0
set ref_w    10.0
set ref_l     8.0
set load_w   10.0
set load_l    2.0

set mirror_pitch 5.28
set load_pitch   3.7

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# NMOS inside the substrate ring, bottom to top: mirror tracks, mirror row,
# bias gate track, V-to-I tracks, V-to-I row with its gate tracks. The devices
# of the upper row share their bottom edge, so each gate track sits just above
# its own device.
set y(vss_mirror)  1.6
set y(pv_mirror)   2.5
set y(mirror_row)  4.4
set y(ibias)       6.5
set y(vss_vi)      7.4
set y(pv_vi)       8.3
set y(sv)          8.3
set y(degen_row)   9.7
set y(vi_row)     11.2
set y(ref_row)    14.2
set y(vdd_gate)   11.3
set y(vtune)      14.3
set y(nbias)      20.3

# PMOS inside the well ring: supply and drain tracks, load row, gate track
set y(vdd)        26.2
set y(pv_load)    27.1
set y(nbias_load) 28.0
set y(load_row)   34.1
set y(pv_gate)    40.2

set x(ref)   -8.48
set x(vi)    -2.0
set x(degen)  6.48

# metal3 strap columns
set x(pv)    -4.0
set x(nbias)  1.5
set x(vdd)    4.5

set substrate_ring {-17.4 0.0 17.4 22.1}
set well_ring      {-6.2 24.6 6.2 42.0}
set well_margin    0.5

# ------------------------------------------------------------------------------
# Bias mirror
# ------------------------------------------------------------------------------
# xn1 takes the third of six places, as the schematic orders the units. Its
# centroid therefore sits 3.2 um left of the centroid of the diode units.
set index 0
foreach name {xn0a xn0b xn1 xn0c xn0d xn0e} {
    set xc [expr {($index - 2.5) * $mirror_pitch}]
    set device [mos nmos $name $xc $y(mirror_row) $mirror_w $mirror_l]
    gate_to_track $device $y(ibias)
    if {$name eq "xn1"} {
        column_to_track $device drain $y(pv_mirror)
        set xn1 $device
    } else {
        gate_to_drain $device
    }
    column_to_track $device source $y(vss_mirror)
    incr index
}

# ------------------------------------------------------------------------------
# V-to-I stage and tail reference
# ------------------------------------------------------------------------------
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

# ------------------------------------------------------------------------------
# PMOS mirror
# ------------------------------------------------------------------------------
set half [expr {$load_pitch / 2.0}]

set xp1 [mos pmos xp1 -$half $y(load_row) $load_w $load_l]
gate_to_track   $xp1 $y(pv_gate)
gate_to_drain   $xp1
column_to_track $xp1 drain  $y(pv_load)
column_to_track $xp1 source $y(vdd)

set xp2 [mos pmos xp2 $half $y(load_row) $load_w $load_l]
gate_to_track   $xp2 $y(pv_gate)
column_to_track $xp2 drain  $y(nbias_load)
column_to_track $xp2 source $y(vdd)

# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------
substrate_ring {*}$substrate_ring
well_ring {*}$well_ring $well_margin

# ------------------------------------------------------------------------------
# Metal2 tracks
# ------------------------------------------------------------------------------
# Supply tracks run onto their ring and drop to it through via1 at both ends.
foreach net {vss_mirror vss_vi} {
    track metal2 $y($net) -17.3 17.3
    via via1 -17.0 $y($net)
    via via1  17.0 $y($net)
}
track metal2 $y(vdd) -6.1 6.1
via via1 -5.8 $y(vdd)
via via1  5.8 $y(vdd)

track metal2 $y(pv_mirror)  [expr {[column_x $xn1 drain] - 0.3}] [expr {$x(pv) + 0.3}]
track metal2 $y(ibias)      -13.5 13.5
track metal2 $y(pv_vi)      [expr {$x(pv) - 0.3}] [expr {[column_x $xmv drain] + 0.3}]
track metal2 $y(sv)         [expr {[column_x $xmv source] - 0.3}] [expr {[column_x $xmr drain] + 0.3}]
track metal2 $y(vtune)      [expr {$x(vi) - 1.3}] [expr {$x(vi) + 0.3}]
track metal2 $y(vdd_gate)   [expr {$x(vdd) - 0.3}] [expr {$x(degen) + 0.3}]
track metal2 $y(nbias)      [expr {$x(ref) - 0.3}] [expr {$x(nbias) + 0.3}]
track metal2 $y(pv_load)    [expr {$x(pv) - 0.3}] [expr {[column_x $xp1 drain] + 0.3}]
track metal2 $y(nbias_load) [expr {[column_x $xp2 drain] - 0.3}] [expr {$x(nbias) + 0.3}]
track metal2 $y(pv_gate)    [expr {-$half - 0.3}] [expr {$half + 0.3}]

# ------------------------------------------------------------------------------
# Metal3 straps
# ------------------------------------------------------------------------------
strap $x(pv)    [list $y(pv_mirror) $y(pv_vi) $y(pv_load)]
strap $x(nbias) [list $y(nbias) $y(nbias_load)]
strap $x(vdd)   [list $y(vdd_gate) $y(vdd)]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
label_box vtune metal2 [expr {$x(vi) - 1.3}] [expr {$y(vtune) - 0.2}] \
    [expr {$x(vi) - 0.3}] [expr {$y(vtune) + 0.2}]
label_box ibias metal2 -13.5 [expr {$y(ibias) - 0.2}] -12.5 [expr {$y(ibias) + 0.2}]
label_box nbias metal2 [expr {$x(ref) - 0.3}] [expr {$y(nbias) - 0.2}] \
    [expr {$x(ref) + 0.7}] [expr {$y(nbias) + 0.2}]
label_box vdd   metal1 [lindex $well_ring 0] [expr {[lindex $well_ring 3] - 0.8}] \
    [expr {[lindex $well_ring 0] + 4.0}] [lindex $well_ring 3]
label_box vss   metal1 -17.4 0.0 -12.4 0.8

finish tune_gen
quit -noprompt
