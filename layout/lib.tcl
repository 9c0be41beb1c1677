# ------------------------------------------------------------------------------
# lib.tcl: Magic drawing procedures for orpine-sizer cells
# ------------------------------------------------------------------------------
# Units are microns. Devices come from the kit's generators (sg13g2::*), every
# other shape is painted here.

namespace eval orpine::layout {
    variable track_width 0.4
    variable strap_width 0.4
    variable via_size    0.2
    variable ring_width  0.8
    variable ring_inset  0.2
    namespace export paint_box label_box via track strap mos row \
        substrate_ring well_ring finish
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
# Devices
# ------------------------------------------------------------------------------
# The generator places a device with its bounding box at the box corner. The
# offsets below put the gate centre at (x, y) and give the metal1 of the drain,
# source and top gate contact. The bounding box is read back and compared, so a
# change of the generator stops the script instead of shifting the wiring.
proc orpine::layout::mos {kind name x y w l} {
    switch -- $kind {
        nmos {set side [expr {$l / 2.0 + 0.34}]; set below [expr {$w / 2.0 + 0.18}]}
        pmos {set side [expr {$l / 2.0 + 0.65}]; set below [expr {$w / 2.0 + 0.31}]}
        default {error "mos: unknown kind $kind"}
    }
    set above [expr {$w / 2.0 + 0.37}]
    box [um [expr {$x - $side}]] [um [expr {$y - $below}]] \
        [um [expr {$x - $side}]] [um [expr {$y - $below}]]
    magic::gencell sg13g2::sg13_lv_$kind $name w $w l $l nf 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0 botc 0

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

# drain or source column down to a metal2 track
proc orpine::layout::column_to_track {device terminal y} {
    lassign [dict get $device $terminal] x0 y0 x1 y1
    paint_box metal1 $x0 [expr {$y - 0.15}] $x1 $y0
    via via1 [expr {($x0 + $x1) / 2.0}] $y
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

# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------
# A row is placed symmetric about x = 0. pattern holds one role per unit, and
# roles maps each role to its gate, drain and source nets and, optionally, a
# width of its own. A gate net of "source" ties a dummy gate to its source.
# tracks maps each net to the y of its metal2 track.
proc orpine::layout::row {kind prefix y w l pitch pattern roles tracks} {
    set count [llength $pattern]
    set devices {}
    set index 0
    foreach role $pattern {
        set x [expr {($index - ($count - 1) / 2.0) * $pitch}]
        set name ${prefix}[incr index]
        lassign [dict get $roles $role] gate drain source width
        if {$width eq ""} {
            set width $w
        }
        set device [mos $kind $name $x $y $width $l]

        if {$gate eq "source"} {
            gate_to_source $device
        } else {
            gate_to_track $device [dict get $tracks $gate]
        }
        column_to_track $device drain  [dict get $tracks $drain]
        column_to_track $device source [dict get $tracks $source]
        lappend devices $device
    }
    return $devices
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

# n+ ring in the well, with the well grown around it
proc orpine::layout::well_ring {x0 y0 x1 y1 margin} {
    paint_box nwell [expr {$x0 - $margin}] [expr {$y0 - $margin}] \
        [expr {$x1 + $margin}] [expr {$y1 + $margin}]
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

# ------------------------------------------------------------------------------
# Diodes
# ------------------------------------------------------------------------------
# gate tied to its own drain, the mirror image of gate_to_source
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

namespace eval orpine::layout {
    namespace export gate_to_drain gate_to_track column_to_track column_x
}
