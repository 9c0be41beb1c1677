# ------------------------------------------------------------------------------
# gm_cell.tcl: Magic layout of the transconductor cell
# ------------------------------------------------------------------------------
# Run by Magic in batch from build/layout/gm_cell (make layout).

source [file join [file dirname [file normalize [info script]]] lib.tcl]
namespace import orpine::layout::*

# generator cell names must repeat from run to run
random seed 20261
drc off
load gm_cell -silent

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
set pair_w   11.0
set pair_l    2.7
set load_w   12.0
set load_l    3.0
set tail_w   10.0
set tail_l    2.0

set pair_pitch 4.38
set load_pitch 4.68
set tail_pitch 3.68

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# NMOS half inside the substrate ring, bottom to top: tail tracks, tail row,
# bias track, pair tracks, pair row, input tracks.
set y(vss_tail)   1.6
set y(tail_low)   2.5
set y(tail_row)   8.4
set y(nbias)     14.5
set y(vss_pair)  15.4
set y(tail_high) 16.3
set y(outp_low)  17.2
set y(outn_low)  18.1
set y(pair_row)  24.5
set y(inp)       31.1
set y(inn)       32.0

# PMOS half inside the well ring: load tracks, load row, common-mode track
set y(vdd)       37.9
set y(outp_high) 38.8
set y(outn_high) 39.7
set y(load_row)  46.8
set y(cmfb)      53.9

set substrate_ring {-15.0 0.0 15.0 33.8}
set well_ring      {-15.8 36.3 15.8 55.7}
set well_margin    0.5

# ------------------------------------------------------------------------------
# Tail
# ------------------------------------------------------------------------------
set tracks [dict create nbias $y(nbias) tail $y(tail_low) vss $y(vss_tail)]
set roles  [dict create T {nbias tail vss}]
row nmos xt $y(tail_row) $tail_w $tail_l $tail_pitch {T T} $roles $tracks

# ------------------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------------------
set tracks [dict create inp $y(inp) inn $y(inn) outp $y(outp_low) \
    outn $y(outn_low) tail $y(tail_high) vss $y(vss_pair)]
set roles [dict create \
    A     {inp    outn tail} \
    B     {inn    outp tail} \
    dummy {source vss  vss}]
row nmos xp $y(pair_row) $pair_w $pair_l $pair_pitch \
    {dummy A B B A dummy} $roles $tracks

# ------------------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------------------
set tracks [dict create cmfb $y(cmfb) outp $y(outp_high) outn $y(outn_high) \
    vdd $y(vdd)]
set roles [dict create \
    C     {cmfb   outn vdd} \
    D     {cmfb   outp vdd} \
    dummy {source vdd  vdd}]
row pmos xl $y(load_row) $load_w $load_l $load_pitch \
    {dummy C D D C dummy} $roles $tracks

# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------
substrate_ring {*}$substrate_ring
well_ring {*}$well_ring $well_margin

# ------------------------------------------------------------------------------
# Metal2 tracks
# ------------------------------------------------------------------------------
# Supply tracks run onto their ring and drop to it through via1 at both ends.
foreach net {vss_tail vss_pair} {
    track metal2 $y($net) -14.9 14.9
    via via1 -14.6 $y($net)
    via via1  14.6 $y($net)
}
track metal2 $y(vdd) -15.7 15.7
via via1 -15.4 $y(vdd)
via via1  15.4 $y(vdd)

track metal2 $y(tail_low)  -3.5  3.5
track metal2 $y(nbias)     -3.0  3.0
track metal2 $y(tail_high) -9.0  9.0
foreach net {outp_low outn_low outp_high outn_high} {
    track metal2 $y($net) -13.9 13.9
}
track metal2 $y(inp)  -9.0 9.0
track metal2 $y(inn)  -9.0 9.0
track metal2 $y(cmfb) -12.0 12.0

# ------------------------------------------------------------------------------
# Metal3 straps
# ------------------------------------------------------------------------------
strap   0.0 [list $y(tail_low) $y(tail_high)]
strap  13.6 [list $y(outp_low) $y(outp_high)]
strap -13.6 [list $y(outn_low) $y(outn_high)]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
label_box inp   metal2 -9.0 [expr {$y(inp) - 0.2}]  -8.0 [expr {$y(inp) + 0.2}]
label_box inn   metal2  8.0 [expr {$y(inn) - 0.2}]   9.0 [expr {$y(inn) + 0.2}]
label_box outp  metal3 13.4 [expr {$y(outp_low) + 1.0}] 13.8 [expr {$y(outp_low) + 2.0}]
label_box outn  metal3 -13.8 [expr {$y(outn_low) + 1.0}] -13.4 [expr {$y(outn_low) + 2.0}]
label_box cmfb  metal2 -12.0 [expr {$y(cmfb) - 0.2}] -11.0 [expr {$y(cmfb) + 0.2}]
label_box nbias metal2 -3.0 [expr {$y(nbias) - 0.2}] -2.0 [expr {$y(nbias) + 0.2}]
label_box vdd   metal1 -15.8 [expr {[lindex $well_ring 3] - 0.8}] -10.0 [lindex $well_ring 3]
label_box vss   metal1 -15.0 0.0 -10.0 0.8

finish gm_cell
quit -noprompt
