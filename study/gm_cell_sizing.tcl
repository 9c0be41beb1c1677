# ------------------------------------------------------------------------------
# gm_cell_sizing.tcl: pair candidates of gm_cell at their target gm
# ------------------------------------------------------------------------------
# tclsh study/gm_cell_sizing.tcl, from the repository root. Outside CI.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::ngspice

set deck    [file join $root study gm_cell_pair_sweep.sp]
set folder  [file join $root build study gm_cell_sizing]

# unit width and length in um, two units per side
set candidates {{15 2} {12 2.5} {11 2.7} {10 3} {7.5 4}}
set corners    {{tt 27} {ss 125} {ff -40}}

puts [format "%-6s %-10s %8s %8s %8s %8s %8s" corner "unit W/L" "area" VGS ID gm/ID VDSsat]
foreach corner $corners {
    lassign $corner process temp
    foreach candidate $candidates {
        lassign $candidate width length
        set text [orpine::ngspice::prepare $deck [list process $process temp $temp \
            unit_w ${width}u unit_l ${length}u]]
        set results [orpine::ngspice::run $text \
            [file join $folder ${process}_${width}_$length] \
            -expect {vgs_v id_ua gm_id vdsat_v}]
        puts [format "%-6s %-10s %8.1f %8.3f %8.2f %8.1f %8.3f" $process \
            $width/$length [expr {2 * $width * $length}] \
            [dict get $results vgs_v] [dict get $results id_ua] \
            [dict get $results gm_id] [dict get $results vdsat_v]]
    }
}
