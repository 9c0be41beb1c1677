# ------------------------------------------------------------------------------
# lib.tcl: Magic drawing procedures for orpine-sizer cells
# ------------------------------------------------------------------------------
# Units are microns. Devices come from the kit's generators (sg13g2::*), every
# other shape is painted here.

namespace eval orpine::layout {
    variable track_width    0.4
    variable track_pitch    0.9
    variable strap_width    0.4
    variable via_size       0.2
    variable ring_width     0.8
    variable ring_inset     0.2
    variable ring_clearance 1.2
    variable ring_gap       2.5
    variable well_margin    0.5
    variable device_cells   {}
    namespace export paint_box label_box via track strap mos row row_half \
        column_to_track gate_to_track gate_to_source gate_to_drain column_x \
        extend_span track_span supply_track substrate_ring substrate_bar well_ring \
        check_sizes open_cell finish
}

# ------------------------------------------------------------------------------
# Sizes and cells
# ------------------------------------------------------------------------------
# Sizes must sit on a 10 nm grid, so that every half width, half length and
# half pitch below lands on the kit's 5 nm grid.
proc orpine::layout::check_sizes {cell sizes keys} {
    foreach key $keys {
        if {![dict exists $sizes $key]} {
            error "$cell: size $key is missing"
        }
        set value [dict get $sizes $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$cell: size $key = $value is not a positive number"
        }
        if {abs($value * 100.0 - round($value * 100.0)) > 1e-6} {
            error "$cell: size $key = $value is not a multiple of 0.01 um"
        }
    }
}

# A cell already in memory or in the folder would be painted over, so the
# folder must be clean and each name drawn once.
proc orpine::layout::open_cell {cell} {
    if {[cellname list exists $cell] != 0 || [file exists $cell.mag]} {
        error "$cell: already drawn in this session or folder"
    }
    drc off
    load $cell -silent
}

# ------------------------------------------------------------------------------
# Primitives
# ------------------------------------------------------------------------------
proc orpine::layout::um {value} {
    return [format %.3fum $value]
}

proc orpine::layout::paint_box {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc orpine::layout::label_box {name layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make
}

# via1 joins metal1 and metal2, via2 joins metal2 and metal3
proc orpine::layout::via {cut x y} {
    variable via_size
    set half [expr {$via_size / 2.0}]
    switch -- $cut {
        via1 {set pads {metal1 metal2}}
        via2 {set pads {metal2 metal3}}
        default {error "via: unknown cut $cut"}
    }
    foreach layer $pads {
        paint_box $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    paint_box $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc orpine::layout::track {layer y x0 x1} {
    variable track_width
    set half [expr {$track_width / 2.0}]
    paint_box $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# vertical metal3 strap joining metal2 tracks of one net
proc orpine::layout::strap {x ys} {
    variable strap_width
    set half [expr {$strap_width / 2.0}]
    set ys [lsort -real $ys]
    paint_box metal3 [expr {$x - $half}] [expr {[lindex $ys 0] - 0.2}] \
        [expr {$x + $half}] [expr {[lindex $ys end] + 0.2}]
    foreach y $ys {
        via via2 $x $y
    }
}

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------
# A span is the x range that a net's metal2 track must cover, kept per net in
# a dict and widened by each via or strap that lands on the track.
proc orpine::layout::extend_span {spans net args} {
    foreach x $args {
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x0 x1
            dict set spans $net [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    return $spans
}

proc orpine::layout::track_span {y span} {
    lassign [lsort -real $span] x0 x1
    track metal2 $y [expr {$x0 - 0.3}] [expr {$x1 + 0.3}]
}

# supply track from ring side to ring side, dropped to the ring at both ends
proc orpine::layout::supply_track {y x0 x1} {
    track metal2 $y [expr {$x0 + 0.1}] [expr {$x1 - 0.1}]
    via via1 [expr {$x0 + 0.4}] $y
    via via1 [expr {$x1 - 0.4}] $y
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Bounding box of a generator device around its gate centre: half width to
# each side, depth below and height above.
proc orpine::layout::outline {kind w l} {
    switch -- $kind {
        nmos {return [list [expr {$l / 2.0 + 0.34}] [expr {$w / 2.0 + 0.18}] [expr {$w / 2.0 + 0.37}]]}
        pmos {return [list [expr {$l / 2.0 + 0.65}] [expr {$w / 2.0 + 0.31}] [expr {$w / 2.0 + 0.37}]]}
        default {error "outline: unknown kind $kind"}
    }
}

# The generator places a device with its bounding box at the box corner. The
# outline puts the gate centre at (x, y), and the offsets below give the metal1
# of the drain, source and top gate contact. The bounding box is read back and
# compared, so a change of the generator stops the script instead of shifting
# the wiring.
#
# The generator names a device cell by a hash of its parameters and redraws
# that cell on every call, which renews it under a parent already written. A
# size drawn before is therefore placed again from its cell, and a new size
# whose hash lands on a cell name in use stops the script.
proc orpine::layout::mos {kind name x y w l} {
    variable device_cells
    lassign [outline $kind $w $l] side below above
    box [um [expr {$x - $side}]] [um [expr {$y - $below}]] \
        [um [expr {$x - $side}]] [um [expr {$y - $below}]]

    set size [format "%s w %.3f l %.3f" $kind $w $l]
    set cell [lindex [dict keys [dict filter $device_cells value $size]] 0]
    if {$cell ne ""} {
        getcell $cell
        identify $name
    } else {
        magic::gencell sg13g2::sg13_lv_$kind $name w $w l $l nf 1 guard 0 \
            viasrc 0 viadrn 0 viagate 0 botc 0
        set cell [instance list celldef $name]
        if {[dict exists $device_cells $cell]} {
            error "mos $name: generator cell $cell holds [dict get $device_cells $cell], asked for $size"
        }
        dict set device_cells $cell $size
    }

    select cell $name
    set expected [list [expr {$x - $side}] [expr {$y - $below}] \
        [expr {$x + $side}] [expr {$y + $above}]]
    foreach got [box values] want $expected {
        if {abs($got - $want) > 0.006} {
            error "mos $name: bounding box [box values], expected $expected"
        }
    }
    select clear

    set inner [expr {$l / 2.0 + 0.06}]
    set outer [expr {$l / 2.0 + 0.32}]
    set bottom [expr {$y - $w / 2.0 + 0.07}]
    set top    [expr {$y + $w / 2.0 - 0.07}]
    return [dict create kind $kind x $x y $y w $w l $l \
        drain  [list [expr {$x - $outer}] $bottom [expr {$x - $inner}] $top] \
        source [list [expr {$x + $inner}] $bottom [expr {$x + $outer}] $top] \
        gate   [list [expr {$x - $l / 2.0 + 0.02}] [expr {$y + $w / 2.0 + 0.14}] \
                     [expr {$x + $l / 2.0 - 0.02}] [expr {$y + $w / 2.0 + 0.30}]]]
}

# drain or source column down to a metal2 track, or onto a metal1 bar
proc orpine::layout::column_to_track {device terminal y {layer metal2}} {
    lassign [dict get $device $terminal] x0 y0 x1 y1
    paint_box metal1 $x0 [expr {$y - 0.15}] $x1 $y0
    if {$layer eq "metal2"} {
        via via1 [expr {($x0 + $x1) / 2.0}] $y
    }
}

# gate contact up to a metal2 track
proc orpine::layout::gate_to_track {device y} {
    set x [dict get $device x]
    lassign [dict get $device gate] x0 y0 x1 y1
    paint_box metal1 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] [expr {$y + 0.15}]
    via via1 $x $y
}

# dummy gate tied to its own source
proc orpine::layout::gate_to_source {device} {
    lassign [dict get $device source] sx0 sy0 sx1 sy1
    lassign [dict get $device gate] gx0 gy0 gx1 gy1
    paint_box metal1 [dict get $device x] [expr {$sy1 - 0.5}] $sx1 $gy1
}

# diode: gate tied to its own drain, the mirror image of gate_to_source
proc orpine::layout::gate_to_drain {device} {
    lassign [dict get $device drain] dx0 dy0 dx1 dy1
    lassign [dict get $device gate] gx0 gy0 gx1 gy1
    paint_box metal1 $dx0 [expr {$dy1 - 0.5}] [dict get $device x] $gy1
}

# x of the centre of a drain or source column
proc orpine::layout::column_x {device terminal} {
    lassign [dict get $device $terminal] x0 y0 x1 y1
    return [expr {($x0 + $x1) / 2.0}]
}

# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------
# A row is placed symmetric about x = 0 with one gate length l. units holds a
# name, a role and a width for each device, left to right, and roles maps each
# role to its gate, drain and source nets. A gate net of "source" ties a dummy
# gate to its source. tracks maps each net to the y of its metal2 track, or to
# a y and metal1 for a bar that the columns reach without a via. The spans of
# the nets that the row lands on its tracks are returned.
proc orpine::layout::row {kind y l pitch units roles tracks} {
    set count [expr {[llength $units] / 3}]
    set spans {}
    set index 0
    foreach {name role width} $units {
        set x [expr {($index - ($count - 1) / 2.0) * $pitch}]
        incr index
        lassign [dict get $roles $role] gate drain source
        set device [mos $kind $name $x $y $width $l]

        if {$gate eq "source"} {
            gate_to_source $device
        } else {
            gate_to_track $device [dict get $tracks $gate]
            set spans [extend_span $spans $gate $x]
        }
        foreach terminal {drain source} net [list $drain $source] {
            column_to_track $device $terminal {*}[dict get $tracks $net]
            set spans [extend_span $spans $net [column_x $device $terminal]]
        }
    }
    return $spans
}

# half the width of a row's outline
proc orpine::layout::row_half {kind l pitch count} {
    lassign [outline $kind 0 $l] side
    return [expr {($count - 1) / 2.0 * $pitch + $side}]
}

# ------------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------------
# The contact strip sits inside the diffusion so that Activ encloses every cut.
proc orpine::layout::ring {diffusion contact x0 y0 x1 y1} {
    variable ring_width
    variable ring_inset
    set width $ring_width
    set inset $ring_inset
    set sides [list \
        [list $x0 $y0 $x1 [expr {$y0 + $width}]] \
        [list $x0 [expr {$y1 - $width}] $x1 $y1] \
        [list $x0 $y0 [expr {$x0 + $width}] $y1] \
        [list [expr {$x1 - $width}] $y0 $x1 $y1]]
    foreach side $sides {
        lassign $side a b c d
        paint_box $diffusion $a $b $c $d
        paint_box metal1 $a $b $c $d
    }
    set sides [list \
        [list [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y0 + $width - $inset}]] \
        [list [expr {$x0 + $inset}] [expr {$y1 - $width + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]] \
        [list [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x0 + $width - $inset}] [expr {$y1 - $inset}]] \
        [list [expr {$x1 - $width + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]]]
    foreach side $sides {
        lassign $side a b c d
        paint_box $contact $a $b $c $d
    }
}

proc orpine::layout::substrate_ring {x0 y0 x1 y1} {
    ring psd psc $x0 $y0 $x1 $y1
}

# p+ tie across the substrate ring at height y, abutting both inner sides
proc orpine::layout::substrate_bar {x0 x1 y} {
    variable ring_width
    variable ring_inset
    set y0 [expr {$y - $ring_width / 2.0}]
    set y1 [expr {$y + $ring_width / 2.0}]
    paint_box psd    $x0 $y0 $x1 $y1
    paint_box metal1 $x0 $y0 $x1 $y1
    paint_box psc [expr {$x0 + $ring_inset}] [expr {$y0 + $ring_inset}] \
        [expr {$x1 - $ring_inset}] [expr {$y1 - $ring_inset}]
}

# n+ ring in the well, with the well grown around it
proc orpine::layout::well_ring {x0 y0 x1 y1} {
    variable well_margin
    paint_box nwell [expr {$x0 - $well_margin}] [expr {$y0 - $well_margin}] \
        [expr {$x1 + $well_margin}] [expr {$y1 + $well_margin}]
    ring nsd nsc $x0 $y0 $x1 $y1
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
proc orpine::layout::finish {cell} {
    catch {cellname delete (UNNAMED)}
    select top cell
    writeall force
    gds write $cell.gds
}
