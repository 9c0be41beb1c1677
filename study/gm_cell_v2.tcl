#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# gm_cell_v2.tcl: gm_cell_v2 trimmed at every corner of the spec file
# ------------------------------------------------------------------------------
# tclsh study/gm_cell_v2.tcl ?FOLDER?   build/study/gm_cell_v2 by default

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::ngspice
package require orpine::spec
package require orpine::sizes
package require orpine::measure
package require orpine::netlist

namespace eval ::gm_cell_v2 {
    variable root $::root
    variable deck [file join $root study gm_cell_v2.sp]
    variable spec [orpine::spec::load [file join $root spec gmc_biquad.tcl]]

    variable hd3_deck [file join $root study gm_cell_v2_hd3.sp]

    # um
    variable sizes {
        pair_w 20  pair_l 2.7  deg_w 60  deg_l 1  rdeg_w 1  rdeg_l 50
        tail_w 10  tail_l 8  load_w 16.8  trim_w 7.2  load_l 4
        rload_w 1  rload_l 3  bias_w 5.4
    }

    # tone of the cell's HD3, as for gm_cell (gm_cell note)
    variable tone      318e3
    variable tone_peak 0.1

    variable nmos {xa1 xa2 xb1 xb2 xta1 xta2 xtb1 xtb2}
    variable pmos {xc1 xc2 xd1 xd2 xe1 xe2 xf1 xf2}
    variable headroom 0.05
}

proc ::gm_cell_v2::fill {template name sizes} {
    variable root
    set channel [open [file join $root templates $template.spice] r]
    set text [read $channel]
    close $channel
    return [orpine::netlist::fill $text $name $sizes {}]
}

proc ::gm_cell_v2::margins {} {
    variable nmos
    variable pmos
    set lines {}
    foreach {type devices} [list nmos $nmos pmos $pmos] {
        foreach device $devices {
            lappend lines "let margin_${device}_mv = 1e3*(abs(@n.xdut.$device.nsg13_lv_$type\[vds\])\
                - abs(@n.xdut.$device.nsg13_lv_$type\[vdss\]))"
            lappend lines "print margin_${device}_mv"
        }
    }
    return [join $lines \n]
}

proc ::gm_cell_v2::run_corner {corner folder {sizes ""}} {
    variable deck
    variable spec
    variable root
    if {$sizes eq ""} {
        set sizes $::gm_cell_v2::sizes
    }
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    set cells [join [list [fill gm_cell_v2 cell $sizes] [fill bias_v2 bias $sizes]] \n]
    set text [orpine::ngspice::replace_section $text cells $cells]
    set text [orpine::ngspice::replace_section $text margins [margins]]

    set figures [dict get [orpine::sizes::read [file join $root build gmc_biquad sizes.tcl]] figures]
    set target [dict get $figures gm@$corner value]
    set settings [dict remove [orpine::spec::corner_settings $spec $corner] cap]
    set settings [dict filter $settings key process temp vdd res]
    lappend settings vcm [dict get $spec supply vcm] ibias [dict get $spec supply ibias] \
        gm_target [format %.6g $target]
    set text [orpine::ngspice::prepare_text $text [file dirname $deck] $settings gm_cell_v2.sp]
    set results [orpine::ngspice::run $text [file join $folder $corner] -name gm_cell_v2]
    orpine::ngspice::check_temperature [file join $folder $corner gm_cell_v2.log] \
        [dict get $settings temp]
    dict set results gm_target_us [expr {1e6 * $target}]

    # tone into the floating capacitor at the trim
    variable hd3_deck
    variable tone
    variable tone_peak
    set channel [open $hd3_deck r]
    set text [read $channel]
    close $channel
    set text [orpine::ngspice::replace_section $text cells $cells]
    set cload [expr {$target / (2 * acos(-1) * $tone)}]
    set hd3_settings [dict merge [dict remove $settings gm_target] [dict create \
        vdeg [format %.6f [dict get $results vdeg_trim]] cload [format %.6g $cload] \
        ftone [format %.6g $tone] vpeak $tone_peak]]
    set text [orpine::ngspice::prepare_text $text [file dirname $hd3_deck] $hd3_settings \
        gm_cell_v2_hd3.sp]
    set hd3_folder [file join $folder $corner hd3]
    orpine::ngspice::run $text $hd3_folder -name gm_cell_v2_hd3
    lassign [orpine::measure::read_columns [file join $hd3_folder capacitor.txt] 2] times values
    set harmonics [orpine::measure::harmonics $times $values $tone]
    dict set results hd3_db [dict get $harmonics hd3_db]
    return $results
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [file join $root build study gm_cell_v2]
    if {[llength $argv] == 1} {
        set folder [file normalize [lindex $argv 0]]
    }
    foreach corner {tt ss_hot ff_cold sf_hot fs_cold ss_cold ff_hot ss_bcs ff_wcs} {
        set r [::gm_cell_v2::run_corner $corner $folder]
        set least 1e9
        set where ""
        dict for {name value} $r {
            if {[regexp {^margin_(.*)_mv$} $name -> device] && $value - 50.0 < $least} {
                set least [expr {$value - 50.0}]
                set where $device
            }
        }
        puts [format "%-8s target %6.2f uS  vdeg %.4f  bracketed %g  cell %.1f uA  tail %.1f uA  gain %.2f dB  gm %.2f  HD3 %.1f dBc  ends %.3f %.3f  least margin %+.1f mV (%s)" \
            $corner [dict get $r gm_target_us] [dict get $r vdeg_trim] [dict get $r trim_bracketed] \
            [dict get $r cell_ua] [dict get $r tail_ua] [dict get $r gain_db] [dict get $r gm_us] \
            [dict get $r hd3_db] \
            [expr {[dict get $r gm_low_us] / [dict get $r gm_target_us]}] \
            [expr {[dict get $r gm_high_us] / [dict get $r gm_target_us]}] $least $where]
    }
}
