#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# gmc_biquad_v2.tcl: the written biquad with gm_cell_v2 cells, on its benches
# ------------------------------------------------------------------------------
# tclsh study/gmc_biquad_v2.tcl ?FOLDER?   build/study/gmc_biquad_v2 by default

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::ngspice
package require orpine::spec
package require orpine::netlist
package require orpine::spectrum
source [file join $root study gm_cell_v2.tcl]

namespace eval ::gmc_biquad_v2 {
    variable root $::root
    variable spec [orpine::spec::load [file join $root spec gmc_biquad.tcl]]

    # Gm1a over Gm1b of the written block, taken by every width of the input
    # cell and the conductance of its degeneration
    variable scale 1.0909

    # cmfb_v2, um: sense tails a sixteenth and the replica tail an eighth of
    # the four tails of a cell; master and replica at the ratios of the loop
    # and tracking units, with source resistors of the same drop
    variable loop_sizes {
        sense_w 2  sense_l 2  sense_tail_w 2.5  replica_tail_w 5
        master_w 6  replica_w 12  rmaster_l 26  rreplica_l 12.8
    }
}

proc ::gmc_biquad_v2::cells {} {
    variable scale
    variable loop_sizes
    set sizes $::gm_cell_v2::sizes
    set input $sizes
    foreach key {pair_w deg_w tail_w load_w trim_w rload_w} {
        dict set input $key [format %.2f [expr {$scale * [dict get $sizes $key]}]]
    }
    dict set input rdeg_l [format %.2f [expr {[dict get $sizes rdeg_l] / $scale}]]
    set loop [dict merge $sizes $loop_sizes]
    return [join [list \
        [::gm_cell_v2::fill gm_cell_v2 gm_cell $sizes] \
        [::gm_cell_v2::fill gm_cell_v2 gm_cell_in $input] \
        [::gm_cell_v2::fill bias_v2 bias_v2 $sizes] \
        [::gm_cell_v2::fill cmfb_v2 cmfb $loop]] \n]
}

# The block of the written netlist with its cells replaced: the cells take
# vtune on their degeneration gates and the tails take nbias from bias_v2,
# which ibias feeds, in place of tune_gen.
proc ::gmc_biquad_v2::netlist {} {
    variable root
    set channel [open [file join $root build gmc_biquad gmc_biquad.spice] r]
    set text [read $channel]
    close $channel
    set start [string first ".subckt gmc_biquad " $text]
    set end [string first ".ends gmc_biquad" $text]
    if {$start < 0 || $end < 0} {
        error "the written netlist holds no block gmc_biquad"
    }
    set block [string range $text $start [expr {$end + [string length ".ends gmc_biquad"] - 1}]]
    set count 0
    incr count [regsub -line {^xtune .*$} $block {xbias  ibias vss bias_v2} block]
    incr count [regsub -all -line {^(xgm\S+\s+(?:\S+\s+){6})nbias(\s+vdd\s+vss\s+gm_cell\S*)$} $block \
        {\1ibias vtune\2} block]
    incr count [regsub -all -line {^(xcm\S+\s+(?:\S+\s+){5})nbias(\s)} $block {\1ibias\2} block]
    if {$count != 7} {
        error "the block changed in $count places, expected 7"
    }
    return "* gmc_biquad with gm_cell_v2, written by study/gmc_biquad_v2.tcl\n[cells]\n\n$block\n"
}

proc ::gmc_biquad_v2::bench {name corner path folder} {
    variable root
    variable spec
    set settings [orpine::spec::corner_settings $spec $corner]
    set deck [file join $root benches $name.sp]
    set text [orpine::ngspice::prepare $deck $settings]
    set text [string map [list [file normalize [file join $root build gmc_biquad gmc_biquad.spice]] \
        $path] $text]
    set run [file join $folder $corner $name]
    set results [orpine::ngspice::run $text $run -name $name]
    orpine::ngspice::check_temperature [file join $run $name.log] [dict get $settings temp]
    if {$name eq "hd3"} {
        lassign [orpine::spectrum::read_record [file join $run hd3.data]] times values frequency
        set spectrum [orpine::spectrum::harmonics $times $values $frequency]
        dict set results hd3_dbc [dict get $spectrum hd3_dbc]
    }
    return $results
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [file join $root build study gmc_biquad_v2]
    if {[llength $argv] >= 1} {
        set folder [file normalize [lindex $argv 0]]
    }
    set corners {tt ss_hot ff_cold sf_hot fs_cold}
    if {[llength $argv] >= 2} {
        set corners [lrange $argv 1 end]
    }
    file mkdir $folder
    set path [file join $folder gmc_biquad_v2.spice]
    set channel [open $path w]
    puts $channel [::gmc_biquad_v2::netlist]
    close $channel
    foreach corner $corners {
        set tune  [::gmc_biquad_v2::bench tune $corner $path $folder]
        set noise [::gmc_biquad_v2::bench noise $corner $path $folder]
        set hd3   [::gmc_biquad_v2::bench hd3 $corner $path $folder]
        puts [format "%-8s vtune %.4f br %g  f0 %+.4f %%  q %.4f  gain %+.3f dB  idd %.1f uA  DR %.2f dB  HD3 %.1f dBc  ends %.3f %.3f" \
            $corner [dict get $tune vtune_trim] [dict get $tune trim_bracketed] \
            [dict get $tune f0_error_pct] [dict get $tune q] [dict get $tune gain_db] \
            [dict get $tune idd_ua] [dict get $noise dr_db] [dict get $hd3 hd3_dbc] \
            [dict get $tune f0_low_ratio] [dict get $tune f0_high_ratio]]
        flush stdout
    }
}
