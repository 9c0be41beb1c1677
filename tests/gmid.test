# ------------------------------------------------------------------------------
# gmid.test: gm/ID tables, lookup and second source
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::gmid
package require orpine::tables
package require orpine::spec

set cases [file join $root tests cases gmid]
set runs  [file join $root build tests gmid]
file mkdir $runs

set spec    [orpine::spec::load [file join $root spec gmc_biquad.tcl]]
set corners {tt ss_hot ff_cold}

# gm_cell pair device: 4.4 uA in 11 um
set pair_id_w 0.4

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Runs one corner and type, writes its table and reads it back.
proc build {corner type} {
    set settings [orpine::spec::corner_settings $::spec $corner]
    set folder [file join $::runs $corner]
    set start [clock milliseconds]
    set body [orpine::gmid::run $settings $type [file join $folder run_$type]]
    set ::seconds($corner,$type) [expr {([clock milliseconds] - $start) / 1000.0}]
    set hash [orpine::tables::content_hash [orpine::gmid::deck $settings $type]]
    set path [file join $folder [orpine::gmid::file_name $type]]
    orpine::tables::write $path [orpine::gmid::kind $type] $corner $hash $body
    set ::tables($corner,$type) [orpine::gmid::read $path]
    return $path
}

# Rewrites a table through a script over its rows, each a list of its
# columns, keeping only the slices at the given lengths and VDS.
proc rewrite {source target lengths vds script} {
    set file [orpine::tables::read $source]
    set lines [split [dict get $file body] \n]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row [split $line ,]
        if {[lsearch -exact -real $lengths [lindex $row 0]] >= 0 && [lindex $row 1] == $vds} {
            lappend rows $row
        }
    }
    set rows [apply [list rows $script] $rows]
    set body [join [concat [list [lindex $lines 0]] [lmap row $rows {join $row ,}]] \n]
    orpine::tables::write $target [dict get $file kind] [dict get $file corner] \
        [dict get $file hash] $body
    return [orpine::gmid::read $target]
}

proc scale_columns {rows factors} {
    lmap row $rows {
        dict for {index factor} $factors {
            lset row $index [expr {[lindex $row $index] * $factor}]
        }
        set row
    }
}

# Columns of point that lie outside the span of the same column in a and b
proc outside {point a b} {
    set names {}
    foreach name {vgs id_w gm_id gds_id vdsat vth cgg_w ft cdd_w} {
        set value [dict get $point $name]
        set low  [expr {min([dict get $a $name], [dict get $b $name])}]
        set high [expr {max([dict get $a $name], [dict get $b $name])}]
        set slack [expr {1e-12 * abs($high)}]
        if {$value < $low - $slack || $value > $high + $slack} {
            lappend names $name
        }
    }
    return $names
}

proc same_axes {a b} {
    foreach name {l vds vsb} {
        if {[llength [dict get $a $name]] != [llength [dict get $b $name]]} {
            return 0
        }
        foreach x [dict get $a $name] y [dict get $b $name] {
            if {$x != $y} {
                return 0
            }
        }
    }
    return 1
}

proc settings {corner} {
    return [orpine::spec::corner_settings $::spec $corner]
}

# ------------------------------------------------------------------------------
# Deck and grid
# ------------------------------------------------------------------------------

test deck-corner-lines {the deck takes process, temp and vdd of the corner} -body {
    set text [orpine::gmid::deck [settings ss_hot] nmos]
    set lines [split $text \n]
    list [lindex $lines 0] \
        [llength [lsearch -all -regexp $lines {^\.lib\s+cornerMOSlv\.lib\s+mos_ss$}]] \
        [llength [lsearch -all -regexp $lines {^\.lib}]] \
        [lsearch -inline -regexp $lines {^\.temp}] \
        [lsearch -inline -regexp $lines {^\.param\s+vdd\M}]
} -result {{gm/ID table sweep of sg13_lv_nmos} 1 1 {.temp 125} {.param vdd            = 1.08}}

test deck-pmos-title {the pmos deck sweeps sg13_lv_pmos} -body {
    lindex [split [orpine::gmid::deck [settings tt] pmos] \n] 0
} -result {gm/ID table sweep of sg13_lv_pmos}

test deck-no-vdd {settings without vdd are refused} -body {
    orpine::gmid::deck [dict remove [settings tt] vdd] nmos
} -returnCodes error -result {corner settings lack vdd}

test deck-bad-vdd {a vdd that is not a number is refused} -body {
    orpine::gmid::deck [dict replace [settings tt] vdd 1.2V] nmos
} -returnCodes error -result {vdd "1.2V" is not a number}

test deck-bad-process {an unknown process is refused} -body {
    orpine::gmid::deck [dict replace [settings tt] process xx] nmos
} -returnCodes error -result {unknown MOS process corner "xx"}

test deck-bad-type {a device type other than nmos or pmos is refused} -body {
    orpine::gmid::deck [settings tt] cmos
} -returnCodes error -result {device type "cmos" is neither nmos nor pmos}

test grid-axes {the grid holds the required lengths, drains and bulks} -body {
    set grid [orpine::gmid::grid]
    set missing {}
    foreach length {0.13 0.3 0.5 1 2 2.7 3 4 6 8 10} {
        if {[lsearch -exact -real [dict get $grid l] [scan ${length}e-6 %g]] < 0} {
            lappend missing $length
        }
    }
    foreach vds {0.1 0.3 0.6} {
        if {$vds ni [dict get $grid vds]} {
            lappend missing vds=$vds
        }
    }
    list $missing [dict get $grid vsb] [dict get [orpine::gmid::grid pmos] vsb]
} -result {{} {0 0.2 0.4 0.6} 0}

test grid-template-lengths {every length of the written cells is on the grid} -body {
    set path [file join $root build gmc_biquad gmc_biquad.spice]
    if {![file isfile $path]} {
        error "build/gmc_biquad/gmc_biquad.spice is missing; make write builds it"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # MOS instances by subcircuit
    set cell ""
    set count 0
    set off {}
    foreach line $lines {
        if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {
            set cell $name
            continue
        }
        if {![regexp {^x(\S+)\s.*\msg13_lv_([np]mos)\s.*\ml=([0-9.]+)u\M} $line -> \
                instance type length]} {
            continue
        }
        incr count
        if {[lsearch -exact -real [dict get [orpine::gmid::grid $type] l] \
                [scan ${length}e-6 %g]] < 0} {
            lappend off "$cell x$instance l=${length}u"
        }
    }
    if {$count == 0} {
        error "build/gmc_biquad/gmc_biquad.spice holds no MOS instance"
    }
    set off
} -result {}

test grid-bad-type {grid refuses an unknown type} -body {
    orpine::gmid::grid cmos
} -returnCodes error -result {device type "cmos" is neither nmos nor pmos}

# ------------------------------------------------------------------------------
# Sweep files
# ------------------------------------------------------------------------------

test sweep-good {a wrdata file of three points is read} -body {
    set rows [orpine::gmid::ReadSweep [file join $cases sweep_good.txt] nmos 3]
    list [llength $rows] [llength [lindex $rows 0]] [lindex $rows 2 0]
} -result {3 15 0.01}

test sweep-short {a file with fewer points than the sweep is an error} -body {
    orpine::gmid::ReadSweep [file join $cases sweep_short.txt] nmos 3
} -returnCodes error -match glob -result {*sweep_short.txt: holds 2 points, needs 3}

test sweep-long {a file with more points than the sweep is an error} -body {
    orpine::gmid::ReadSweep [file join $cases sweep_good.txt] nmos 2
} -returnCodes error -match glob -result {*sweep_good.txt: holds 3 points, needs 2}

test sweep-garbled {a letter in a number is an error} -body {
    orpine::gmid::ReadSweep [file join $cases sweep_garbled.txt] nmos 3
} -returnCodes error -match glob -result {*sweep_garbled.txt: line 3 field 6 "4.26267635e-O9" is not a number}

test sweep-short-line {a line missing a field is an error} -body {
    orpine::gmid::ReadSweep [file join $cases sweep_short_line.txt] nmos 3
} -returnCodes error -match glob -result {*sweep_short_line.txt: line 4 has 14 fields, needs 15}

test sweep-header {a header without the gds vector is an error} -body {
    orpine::gmid::ReadSweep [file join $cases sweep_header.txt] nmos 3
} -returnCodes error -match glob -result {*sweep_header.txt: header is not *}

test sweep-other-type {an nmos file read as pmos is an error} -body {
    orpine::gmid::ReadSweep [file join $cases sweep_good.txt] pmos 3
} -returnCodes error -match glob -result {*sweep_good.txt: header is not *}

test sweep-missing {a missing file is an error} -body {
    orpine::gmid::ReadSweep [file join $cases no_such_sweep.txt] nmos 3
} -returnCodes error -match glob -result {sweep file *no_such_sweep.txt not found}

# ------------------------------------------------------------------------------
# Tables of three corners
# ------------------------------------------------------------------------------

foreach corner $corners {
    foreach type {nmos pmos} {
        test build-$corner-$type "the $corner $type table is built and read back" -body {
            build $corner $type
            set table $tables($corner,$type)
            list [dict get $table type] [dict get $table corner] \
                [same_axes [dict get $table axes] [orpine::gmid::grid $type]]
        } -result [list $type $corner 1]
    }
    if {[info exists seconds($corner,nmos)] && [info exists seconds($corner,pmos)]} {
        puts [format "gmid %s run: nmos %.2f s, pmos %.2f s, corner %.2f s" $corner \
            $seconds($corner,nmos) $seconds($corner,pmos) \
            [expr {$seconds($corner,nmos) + $seconds($corner,pmos)}]]
    }
}

foreach corner $corners {
    test sweep-end-$corner "the $corner sweep holds the weak-inversion peak and runs to vdd in 5 mV steps" -body {
        set vdd [dict get [settings $corner] vdd]
        set slice [orpine::gmid::slice $tables($corner,nmos) 2.7e-6 0.3 0.4]
        set vgs [dict get $slice vgs]
        set gm_id [dict get $slice gm_id]
        set step 0.0
        foreach a [lrange $vgs 0 end-1] b [lrange $vgs 1 end] {
            set step [expr {max($step, $b - $a)}]
        }
        set peak [lsearch -exact -real $gm_id [tcl::mathfunc::max {*}$gm_id]]
        list [expr {$peak > 0}] [expr {abs([lindex $vgs end] - $vdd) < 1e-9}] \
            [expr {$step <= 0.005 + 1e-9}]
    } -result {1 1 1}
}

test hash-of-deck {the table carries the hash of its deck} -body {
    string equal [dict get $tables(tt,nmos) hash] \
        [orpine::tables::content_hash [orpine::gmid::deck [settings tt] nmos]]
} -result 1

# ------------------------------------------------------------------------------
# Second source
# ------------------------------------------------------------------------------

foreach corner $corners {
    foreach type {nmos pmos} {
        test check-$corner-$type "ID, gm, gds and cgg of the $corner $type table agree with a second run" -body {
            set result [orpine::gmid::check_point [settings $corner] $type $tables($corner,$type) \
                [file join $runs $corner check_$type]]
            set agree {}
            set line "gmid $corner $type check:"
            foreach {name unit} {ID A gm S gds S cgg F} {table_value check_value} $result {
                append line [format " %s %.5g %s table, %.5g %s second run (%+.3f %%)," $name \
                    $table_value $unit $check_value $unit [expr {100 * ($table_value / $check_value - 1)}]]
                lappend agree [expr {abs($table_value / $check_value - 1) < 0.01}]
            }
            puts [string trimright $line ,]
            set agree
        } -result {1 1 1 1}
    }
}

# The faults are written into a copy of the slices at the check point only,
# which keeps the reads short.
set source [file join $runs tt [orpine::gmid::file_name nmos]]
set faults [file join $runs faults]
file mkdir $faults

test check-copy {the copied slices alone pass the check} -body {
    set table [rewrite $source [file join $faults copy.csv] 2.7e-06 0.3 {set rows}]
    llength [orpine::gmid::check_point [settings tt] nmos $table [file join $faults run_copy]]
} -result 8

test check-id-doubled {an ID column twice too large fails} -body {
    set table [rewrite $source [file join $faults doubled.csv] 2.7e-06 0.3 {
        scale_columns $rows {4 2.0}
    }]
    orpine::gmid::check_point [settings tt] nmos $table [file join $faults run_doubled]
} -returnCodes error -match glob -result {*doubled.csv: ID * from the table and * from the check run differ by more than 1 %*}

test check-id-halved {an ID column half too small fails} -body {
    set table [rewrite $source [file join $faults halved.csv] 2.7e-06 0.3 {
        scale_columns $rows {4 0.5}
    }]
    orpine::gmid::check_point [settings tt] nmos $table [file join $faults run_halved]
} -returnCodes error -match glob -result {*halved.csv: ID * differ by more than 1 %*}

test check-id-just-past {an ID column 2 % high fails} -body {
    set table [rewrite $source [file join $faults high_2.csv] 2.7e-06 0.3 {
        scale_columns $rows {4 1.02}
    }]
    orpine::gmid::check_point [settings tt] nmos $table [file join $faults run_high_2]
} -returnCodes error -match glob -result {*high_2.csv: ID * differ by more than 1 %*}

test check-id-just-inside {an ID column 0.5 % high passes} -body {
    set table [rewrite $source [file join $faults high_05.csv] 2.7e-06 0.3 {
        scale_columns $rows {4 1.005}
    }]
    llength [orpine::gmid::check_point [settings tt] nmos $table [file join $faults run_high_05]]
} -result 8

test check-gm-only {a gm/ID column 5 % low fails on gm} -body {
    set table [rewrite $source [file join $faults gm_low.csv] 2.7e-06 0.3 {
        scale_columns $rows {5 0.95}
    }]
    orpine::gmid::check_point [settings tt] nmos $table [file join $faults run_gm_low]
} -returnCodes error -match glob -result {*gm_low.csv: gm * differ by more than 1 %*}

test check-gds-doubled {a gds/ID column twice too large fails on gds} -body {
    set table [rewrite $source [file join $faults gds_doubled.csv] 2.7e-06 0.3 {
        scale_columns $rows {6 2.0}
    }]
    orpine::gmid::check_point [settings tt] nmos $table [file join $faults run_gds_doubled]
} -returnCodes error -match glob -result {*gds_doubled.csv: gds * differ by more than 1 %*}

test check-gds-just-past {a gds/ID column 2 % low fails on gds} -body {
    set table [rewrite $source [file join $faults gds_low.csv] 2.7e-06 0.3 {
        scale_columns $rows {6 0.98}
    }]
    orpine::gmid::check_point [settings tt] nmos $table [file join $faults run_gds_low]
} -returnCodes error -match glob -result {*gds_low.csv: gds * differ by more than 1 %*}

test check-cgg-halved {a cgg/W column half too small fails on cgg} -body {
    set table [rewrite $source [file join $faults cgg_halved.csv] 2.7e-06 0.3 {
        scale_columns $rows {9 0.5}
    }]
    orpine::gmid::check_point [settings tt] nmos $table [file join $faults run_cgg_halved]
} -returnCodes error -match glob -result {*cgg_halved.csv: cgg * differ by more than 1 %*}

# The intrinsic PSP cgg alone, without the two gate overlaps, is 8 % low.
test check-cgg-just-past {a cgg/W column 2 % high fails on cgg} -body {
    set table [rewrite $source [file join $faults cgg_high.csv] 2.7e-06 0.3 {
        scale_columns $rows {9 1.02}
    }]
    orpine::gmid::check_point [settings tt] nmos $table [file join $faults run_cgg_high]
} -returnCodes error -match glob -result {*cgg_high.csv: cgg * differ by more than 1 %*}

test check-vsb-swapped {a table with VSB 0.4 read as 0 fails} -body {
    set table [rewrite $source [file join $faults swapped.csv] 2.7e-06 0.3 {
        set blocks [dict create]
        foreach row $rows {
            dict lappend blocks [lindex $row 2] $row
        }
        set swapped {}
        foreach {label from} {0 0.4 0.2 0.2 0.4 0 0.6 0.6} {
            foreach row [dict get $blocks $from] {
                lappend swapped [lreplace $row 2 2 $label]
            }
        }
        set swapped
    }]
    orpine::gmid::check_point [settings tt] nmos $table [file join $faults run_swapped]
} -returnCodes error -match glob -result {*swapped.csv: ID * differ by more than 1 %*}

test check-wrong-type {an nmos table is refused by the pmos check} -body {
    orpine::gmid::check_point [settings tt] pmos $tables(tt,nmos) [file join $faults run_type]
} -returnCodes error -match glob -result {*gmid_nmos.csv: holds a nmos table, not pmos}

# ------------------------------------------------------------------------------
# Second source between grid lengths
# ------------------------------------------------------------------------------

# The table at a length between two grid lengths against a gate sweep of one
# device at that length, both at the same gm/ID: ID/W and gm within 0.5 %,
# VGS within 1 mV. A straight line in log(L) through ID/W runs about 2 % high
# halfway from 4 to 6 um and 1 % from 2 to 2.7 um, so it fails.
set length_points {
    nmos-5um    nmos 5e-6    0.3  0.4 18
    nmos-2.35um nmos 2.35e-6 0.3  0.4 18
    pmos-5um    pmos 5e-6    0.45 0   10
}
foreach {name type l vds vsb gm_id} $length_points {
    test length-$name "the tt $type table at L $l m agrees with a gate sweep at that length" -body {
        set table $tables(tt,$type)
        set result [orpine::gmid::check_length [settings tt] $type $table \
            [file join $runs length_$name] $l $vds $vsb $gm_id]
        lassign $result id_w_table id_w_found gm_table gm_found vgs_table vgs_found

        # The old interpolation, a straight line in log(L) through ID/W
        set axis [dict get $table axes l]
        set index [lsearch -bisect -real $axis $l]
        set low  [lindex $axis $index]
        set high [lindex $axis $index+1]
        set fraction [expr {log($l / $low) / log($high / $low)}]
        set linear [expr {(1 - $fraction) * [dict get [orpine::gmid::lookup $table gm_id $gm_id $low $vds $vsb] id_w]
            + $fraction * [dict get [orpine::gmid::lookup $table gm_id $gm_id $high $vds $vsb] id_w]}]
        set linear_error [expr {$linear / $id_w_found - 1}]
        puts [format "gmid tt %s L %g um, VDS %g V, VSB %g V, gm/ID %g: ID/W %+.3f %%, gm %+.3f %%,\
            VGS %+.3f mV against the sweep; straight ID/W %+.3f %%" $type [expr {$l * 1e6}] \
            $vds $vsb $gm_id [expr {100 * ($id_w_table / $id_w_found - 1)}] \
            [expr {100 * ($gm_table / $gm_found - 1)}] [expr {1e3 * ($vgs_table - $vgs_found)}] \
            [expr {100 * $linear_error}]]
        expr {abs($linear_error) > $orpine::gmid::length_tolerance}
    } -result 1
}

set length_source [file join $runs tt [orpine::gmid::file_name nmos]]

test length-id-just-past {an ID/W column 0.6 % high at 4 and 6 um fails at 5 um} -body {
    set table [rewrite $length_source [file join $faults length_high.csv] {4e-06 6e-06} 0.3 {
        scale_columns $rows {4 1.006}
    }]
    orpine::gmid::check_length [settings tt] nmos $table [file join $faults run_length_high] \
        5e-6 0.3 0.4 18
} -returnCodes error -match glob -result {*length_high.csv: ID/W * from the table and * from the sweep differ by more than 0.5 %*}

test length-id-just-inside {an ID/W column 0.4 % high at 4 and 6 um passes at 5 um} -body {
    set table [rewrite $length_source [file join $faults length_inside.csv] {4e-06 6e-06} 0.3 {
        scale_columns $rows {4 1.004}
    }]
    llength [orpine::gmid::check_length [settings tt] nmos $table [file join $faults run_length_inside] \
        5e-6 0.3 0.4 18]
} -result 6

# The table VGS sits 0.1 mV above the sweep at this point.
test length-vgs-just-past {a VGS column 1.2 mV high at 4 and 6 um fails at 5 um} -body {
    set table [rewrite $length_source [file join $faults length_vgs.csv] {4e-06 6e-06} 0.3 {
        lmap row $rows {lset row 3 [expr {[lindex $row 3] + 0.0012}]}
    }]
    orpine::gmid::check_length [settings tt] nmos $table [file join $faults run_length_vgs] \
        5e-6 0.3 0.4 18
} -returnCodes error -match glob -result {*length_vgs.csv: VGS * V from the table and * V from the sweep differ by more than 1 mV*}

test length-vgs-just-inside {a VGS column 0.8 mV high at 4 and 6 um passes at 5 um} -body {
    set table [rewrite $length_source [file join $faults length_vgs_inside.csv] {4e-06 6e-06} 0.3 {
        lmap row $rows {lset row 3 [expr {[lindex $row 3] + 0.0008}]}
    }]
    llength [orpine::gmid::check_length [settings tt] nmos $table [file join $faults run_length_vgs_inside] \
        5e-6 0.3 0.4 18]
} -result 6

test length-outside-window {a table VGS 40 mV off leaves the gm/ID outside the gate sweep} -body {
    set table [rewrite $length_source [file join $faults length_far.csv] {4e-06 6e-06} 0.3 {
        lmap row $rows {lset row 3 [expr {[lindex $row 3] + 0.04}]}
    }]
    orpine::gmid::check_length [settings tt] nmos $table [file join $faults run_length_far] \
        5e-6 0.3 0.4 18
} -returnCodes error -match glob -result {*point_sweep.txt: gm/ID 18 is not met within 0.03 V of VGS * V}

test length-wrong-type {a pmos table is refused by the nmos length check} -body {
    orpine::gmid::check_length [settings tt] nmos $tables(tt,pmos) [file join $faults run_length_type] \
        5e-6 0.3 0 10
} -returnCodes error -match glob -result {*gmid_pmos.csv: holds a pmos table, not nmos}

test length-bad-process {an unknown process stops the gate sweep before ngspice} -body {
    orpine::gmid::operating_point [dict replace [settings tt] process xx] nmos 5e-6 0.3 0.4 18 0.28 \
        [file join $faults run_length_bad]
} -returnCodes error -result {unknown MOS process corner "xx"}

# ------------------------------------------------------------------------------
# Lookup at the table edges
# ------------------------------------------------------------------------------

set edge_cases {
    l-below     {vgs 0.5 0.129e-6 0.3 0}    {L 1.29e-7 m lies outside the table, *}
    l-above     {vgs 0.5 10.01e-6 0.3 0}    {L 1.001e-5 m lies outside the table, *}
    vds-below   {vgs 0.5 1e-6 0.099 0}      {VDS 0.099 V lies outside the table, *}
    vds-above   {vgs 0.5 1e-6 0.901 0}      {VDS 0.901 V lies outside the table, *}
    vsb-below   {vgs 0.5 1e-6 0.3 -0.001}   {VSB -0.001 V lies outside the table, *}
    vsb-above   {vgs 0.5 1e-6 0.3 0.601}    {VSB 0.601 V lies outside the table, *}
    vgs-above   {vgs 1.201 1e-6 0.3 0}      {vgs 1.201 lies above the sweep end 1.2 *}
    id-w-above  {id_w 1e4 1e-6 0.3 0}       {id_w 10000.0 lies above the sweep end *}
    key-unknown {vth 0.3 1e-6 0.3 0}        {lookup key "vth" is not one of vgs gm_id id_w}
    value-bad   {vgs 0.5V 1e-6 0.3 0}       {vgs "0.5V" is not a number}
    l-bad       {vgs 0.5 2.7u 0.3 0}        {L "2.7u" is not a number}
}
foreach {name arguments message} $edge_cases {
    test lookup-$name "lookup refuses $name" -body {
        orpine::gmid::lookup $tables(tt,nmos) {*}$arguments
    } -returnCodes error -match glob -result $message
}

test lookup-vgs-below {vgs 1 mV below the first sweep point is refused} -body {
    set first [lindex [dict get [orpine::gmid::slice $tables(tt,nmos) 1e-6 0.3 0] vgs] 0]
    orpine::gmid::lookup $tables(tt,nmos) vgs [expr {$first - 0.001}] 1e-6 0.3 0
} -returnCodes error -match glob -result {vgs * lies below the least vgs *}

test lookup-edges-inside {the first and last grid values are inside} -body {
    set table $tables(tt,nmos)
    set first [lindex [dict get [orpine::gmid::slice $table 0.13e-6 0.1 0] vgs] 0]
    llength [list \
        [orpine::gmid::lookup $table vgs $first 0.13e-6 0.1 0] \
        [orpine::gmid::lookup $table vgs 1.2 10e-6 0.9 0.6]]
} -result 2

test lookup-pmos-vsb {the pmos table holds VSB 0 only} -body {
    orpine::gmid::lookup $tables(tt,pmos) vgs 0.5 1e-6 0.3 0.01
} -returnCodes error -match glob -result {VSB 0.01 V lies outside the table, 0.0 to 0.0 V}

test lookup-id-w-below {id_w below the first sweep point is refused} -body {
    set first [lindex [dict get [orpine::gmid::slice $tables(tt,nmos) 2.7e-6 0.3 0.4] id_w] 0]
    orpine::gmid::lookup $tables(tt,nmos) id_w [expr {0.999 * $first}] 2.7e-6 0.3 0.4
} -returnCodes error -match glob -result {id_w * lies below the least id_w *}

test lookup-id-w-first {id_w at the first sweep point is found at the first VGS} -body {
    set slice [orpine::gmid::slice $tables(tt,nmos) 2.7e-6 0.3 0.4]
    set first [lindex [dict get $slice id_w] 0]
    expr {[dict get [orpine::gmid::lookup $tables(tt,nmos) id_w $first 2.7e-6 0.3 0.4] vgs]
        == [lindex [dict get $slice vgs] 0]}
} -result 1

test lookup-gm-id-above-peak {gm/ID just above the weak-inversion peak is refused} -body {
    set peak [tcl::mathfunc::max {*}[dict get [orpine::gmid::slice $tables(tt,nmos) 2.7e-6 0.3 0.4] gm_id]]
    orpine::gmid::lookup $tables(tt,nmos) gm_id [expr {$peak + 0.01}] 2.7e-6 0.3 0.4
} -returnCodes error -match glob -result {gm_id * lies above the peak * of the slice at L 2.7e-06 m, VDS 0.3 V, VSB 0.4 V in *gmid_nmos.csv}

test lookup-gm-id-at-peak {gm/ID at the peak is found} -body {
    set peak [tcl::mathfunc::max {*}[dict get [orpine::gmid::slice $tables(tt,nmos) 2.7e-6 0.3 0.4] gm_id]]
    dict get [orpine::gmid::lookup $tables(tt,nmos) gm_id $peak 2.7e-6 0.3 0.4] gm_id
} -match glob -result {3*}

test lookup-gm-id-below-end {gm/ID below its value at VGS = vdd is refused} -body {
    set last [lindex [dict get [orpine::gmid::slice $tables(tt,nmos) 2.7e-6 0.3 0.4] gm_id] end]
    orpine::gmid::lookup $tables(tt,nmos) gm_id [expr {0.99 * $last}] 2.7e-6 0.3 0.4
} -returnCodes error -match glob -result {gm_id * lies below the least gm_id *}

# The 0.13 um slice peaks near VGS 0.22 V, so a gm/ID between its value at
# VGS 0 and the peak is met twice.
test lookup-gm-id-branch {gm/ID met on both sides of the peak is taken above it} -body {
    set slice [orpine::gmid::slice $tables(tt,nmos) 0.13e-6 0.3 0]
    set gm_id [dict get $slice gm_id]
    set peak [lsearch -exact -real $gm_id [tcl::mathfunc::max {*}$gm_id]]
    set value [expr {([lindex $gm_id 0] + [lindex $gm_id $peak]) / 2}]
    set vgs [dict get [orpine::gmid::lookup $tables(tt,nmos) gm_id $value 0.13e-6 0.3 0] vgs]
    list [expr {$peak > 0}] [expr {$vgs > [lindex [dict get $slice vgs] $peak]}]
} -result {1 1}

test slice-off-grid {slice refuses a point off the grid} -body {
    orpine::gmid::slice $tables(tt,nmos) 2.5e-6 0.3 0.4
} -returnCodes error -match glob -result {l 2.5e-6 m is not on the grid of *}

# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

test lookup-between-l {a length between 2 and 2.7 um lies between them} -body {
    set table $tables(tt,nmos)
    outside [orpine::gmid::lookup $table vgs 0.4 2.35e-6 0.3 0.4] \
        [orpine::gmid::lookup $table vgs 0.4 2e-6 0.3 0.4] \
        [orpine::gmid::lookup $table vgs 0.4 2.7e-6 0.3 0.4]
} -result {}

# At the geometric mean of two lengths a column interpolated in its
# logarithm takes the geometric mean of its two values, any other column
# the arithmetic mean.
test lookup-log-l {L is interpolated in log(L), ID/W, gds/ID, cgg/W and fT in their logarithms} -body {
    set table $tables(tt,nmos)
    set a [orpine::gmid::lookup $table vgs 0.4 2e-6 0.3 0.4]
    set b [orpine::gmid::lookup $table vgs 0.4 2.7e-6 0.3 0.4]
    set middle [orpine::gmid::lookup $table vgs 0.4 [expr {sqrt(2e-6 * 2.7e-6)}] 0.3 0.4]
    set wrong {}
    foreach name {id_w gm_id gds_id vdsat vth cgg_w ft cdd_w} {
        set x [dict get $a $name]
        set y [dict get $b $name]
        set mean [expr {$name in {id_w gds_id cgg_w ft} ? sqrt($x * $y) : ($x + $y) / 2}]
        if {abs([dict get $middle $name] / $mean - 1) > 1e-9} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

test lookup-between-vds {a VDS between 0.2 and 0.3 V lies between them} -body {
    set table $tables(tt,nmos)
    outside [orpine::gmid::lookup $table vgs 0.4 2.7e-6 0.25 0.4] \
        [orpine::gmid::lookup $table vgs 0.4 2.7e-6 0.2 0.4] \
        [orpine::gmid::lookup $table vgs 0.4 2.7e-6 0.3 0.4]
} -result {}

test lookup-between-vsb {a VSB between 0.2 and 0.4 V lies between them} -body {
    set table $tables(tt,nmos)
    outside [orpine::gmid::lookup $table vgs 0.4 2.7e-6 0.3 0.3] \
        [orpine::gmid::lookup $table vgs 0.4 2.7e-6 0.3 0.2] \
        [orpine::gmid::lookup $table vgs 0.4 2.7e-6 0.3 0.4]
} -result {}

test lookup-between-vgs {a VGS between two sweep points lies between them} -body {
    set table $tables(tt,nmos)
    outside [orpine::gmid::lookup $table vgs 0.4025 2.7e-6 0.3 0.4] \
        [orpine::gmid::lookup $table vgs 0.4 2.7e-6 0.3 0.4] \
        [orpine::gmid::lookup $table vgs 0.405 2.7e-6 0.3 0.4]
} -result {}

test lookup-between-all {a point off the grid on every axis lies inside its corners} -body {
    set table $tables(tt,nmos)
    set point [orpine::gmid::lookup $table id_w 0.4 2.35e-6 0.25 0.3]
    set low  [dict create]
    set high [dict create]
    foreach l {2e-6 2.7e-6} {
        foreach vds {0.2 0.3} {
            foreach vsb {0.2 0.4} {
                set corner [orpine::gmid::lookup $table id_w 0.4 $l $vds $vsb]
                dict for {name value} $corner {
                    if {![dict exists $low $name] || $value < [dict get $low $name]} {
                        dict set low $name $value
                    }
                    if {![dict exists $high $name] || $value > [dict get $high $name]} {
                        dict set high $name $value
                    }
                }
            }
        }
    }
    outside $point $low $high
} -result {}

test lookup-on-grid {a lookup on a grid point returns the row of the file} -body {
    set channel [open [dict get $tables(tt,nmos) path] r]
    set text [read $channel]
    close $channel
    regexp -line {^2\.7e-06,0\.3,0\.4,0\.4,(.*)$} $text -> rest
    set row [lmap value [split $rest ,] {scan $value %g}]
    set point [orpine::gmid::lookup $tables(tt,nmos) vgs 0.4 2.7e-6 0.3 0.4]
    set found [lmap name {id_w gm_id gds_id vdsat vth cgg_w ft cdd_w} {dict get $point $name}]
    set back [orpine::gmid::lookup $tables(tt,nmos) gm_id [lindex $row 1] 2.7e-6 0.3 0.4]
    list [expr {$found == $row}] [dict get $back vgs] [dict get $point l] [dict get $point vsb]
} -result {1 0.4 2.7e-6 0.4}

# ------------------------------------------------------------------------------
# Hand-made tables
# ------------------------------------------------------------------------------

test valid-read {a hand-made table is read} -body {
    set table [orpine::gmid::read [file join $cases valid_nmos.csv]]
    list [dict get $table type] [dict get $table corner] [dict get $table axes] \
        [dict get $table count]
} -result {nmos tt {l {1e-6 4e-6} vds 0.3 vsb {0.0 0.4}} {2 1 2}}

test valid-exact {synthetic values come back exactly} -body {
    set table [orpine::gmid::read [file join $cases valid_nmos.csv]]
    set point [orpine::gmid::lookup $table vgs 0.15 2e-6 0.3 0.2]

    # log weights 1/2 in L, 1/2 in VSB, rows 0.1 and 0.2 halved
    set gm_id [expr {((30 + 20) / 2.0 + (29 + 19) / 2.0 + (32 + 22) / 2.0 + (31 + 21) / 2.0) / 4}]
    set vth   [expr {(0.3 + 0.35 + 0.32 + 0.37) / 4}]
    set cdd_w [expr {((9.5 + 9.6) / 2 + (9.1 + 9.2) / 2 + (9.5 + 9.7) / 2 + (9.1 + 9.3) / 2) / 4 * 1e-10}]
    list [expr {abs([dict get $point gm_id] - $gm_id) < 1e-12}] \
        [expr {abs([dict get $point vth] - $vth) < 1e-12}] \
        [expr {abs([dict get $point cdd_w] / $cdd_w - 1) < 1e-12}]
} -result {1 1 1}

test valid-exact-log {ID/W comes back as the hand interpolation in log(L) of log(ID/W)} -body {
    set table [orpine::gmid::read [file join $cases valid_nmos.csv]]
    set point [orpine::gmid::lookup $table vgs 0.15 2e-6 0.3 0.2]

    # halfway between the rows of VGS 0.1 and 0.2 V, VSB 0 and 0.4 V
    set short [expr {((0.01 + 0.1) / 2 + (0.005 + 0.05) / 2) / 2}]
    set long  [expr {((0.002 + 0.02) / 2 + (0.001 + 0.01) / 2) / 2}]
    expr {abs([dict get $point id_w] / sqrt($short * $long) - 1) < 1e-12}
} -result 1

# The line is written at test time, so that it follows the column set.
test file-negative-gds {a gds/ID that is not positive fails naming the line} -body {
    set text [read [set channel [open [file join $cases valid_nmos.csv] r]]]
    close $channel
    set lines [split $text \n]
    set fields [split [lindex $lines 4] ,]
    lset lines 4 [join [lreplace $fields 6 6 -0.5] ,]
    set path [file join $runs negative_gds.csv]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    orpine::gmid::read $path
} -returnCodes error -match glob -result {*negative_gds.csv: line 5 has gds_id -0.5 and ft *, needs both positive}

test valid-type {a nmos table read as pmos is refused} -body {
    orpine::gmid::read [file join $cases valid_nmos.csv] pmos
} -returnCodes error -match glob -result {*valid_nmos.csv: holds a gmid_nmos table, not gmid_pmos}

# gm/ID rises to a peak inside the sweep, falls from the first point, or
# holds its peak over two points, where the branch starts at the second.
set peak_cases {
    valid_nmos.csv  0.1 30  0.1
    peak_first.csv  0.0 35  0.0
    peak_tie.csv    0.2 30  0.2
}
foreach {file vgs peak found} $peak_cases {
    test peak-$file "the gm/ID peak of $file is at VGS $vgs" -body {
        set table [orpine::gmid::read [file join $cases $file]]
        set result [dict get [orpine::gmid::lookup $table gm_id $peak 1e-6 0.3 0] vgs]
        list $result [catch {orpine::gmid::lookup $table gm_id [expr {$peak + 0.001}] 1e-6 0.3 0}]
    } -result [list $found 1]
}

test peak-tie-branch {below a tied peak the branch falls from the second point} -body {
    set table [orpine::gmid::read [file join $cases peak_tie.csv]]
    format %.4f [dict get [orpine::gmid::lookup $table gm_id 29 1e-6 0.3 0] vgs]
} -result 0.2050

set file_cases {
    garbled_line.csv     {*garbled_line.csv: line 6 has 7 fields, needs 12}
    no_end_line.csv      {*no_end_line.csv: truncated, no end line}
    dropped_row.csv      {*dropped_row.csv: truncated, 16 lines where the end line counts 17}
    short_slice.csv      {*short_slice.csv: slice at L 1e-6, VDS 0.3, VSB 0.4 (line 8): VGS points differ from the first slice}
    not_a_number.csv     {*not_a_number.csv: line 5 vgs "0.1O" is not a number}
    nan_field.csv        {*nan_field.csv: line 9 gm_id "nan" is not a number}
    out_of_range.csv     {*out_of_range.csv: line 12 cgg_w "1e999" is out of range}
    extra_field.csv      {*extra_field.csv: line 8 has 13 fields, needs 12}
    missing_column.csv   {*missing_column.csv: column line is "l,vds,vsb,vgs,id_w,gm_id,gds_id,vdsat,vth,cgg_w,cdd_w", needs *}
    other_kind.csv       {*other_kind.csv: holds a noise table, not gmid_nmos or gmid_pmos}
    negative_current.csv {*negative_current.csv: line 4 has id_w -0.001, cgg_w 1e-*8 and cdd_w 9.4e-10, needs all positive}
    negative_cdd.csv     {*negative_cdd.csv: line 4 has id_w 0.001, cgg_w 1e-*8 and cdd_w -9.4e-10, needs all positive}
    gm_id_flat.csv       {*gm_id_flat.csv: slice at L 1e-6, VDS 0.3, VSB 0.0 (line 4): gm/ID above its peak not falling (20.0 then 20.0)}
    peak_at_end.csv      {*peak_at_end.csv: slice at L 4e-6, VDS 0.3, VSB 0.0 (line 12): gm/ID peaks at the sweep end}
    id_w_falling.csv     {*id_w_falling.csv: slice at L 1e-6, VDS 0.3, VSB 0.4 (line 8): id_w not rising (0.005 then 0.004)}
    missing_slice.csv    {*missing_slice.csv: 3 slices do not fill the grid of 2 L by 1 VDS by 2 VSB}
    slice_order.csv      {*slice_order.csv: slice 1 is at L, VDS, VSB 4e-6 0.3 0.0, needs 1e-6 0.3 0.0}
    cdd_w_garbled.csv    {*cdd_w_garbled.csv: line 10 cdd_w "9.2e-1O" is not a number}
    no_such_table.csv    {*no_such_table.csv: table not found}
}
foreach {file message} $file_cases {
    test file-[file rootname $file] "reading $file fails naming the file" -body {
        orpine::gmid::read [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

# ------------------------------------------------------------------------------
# Device physics at tt
# ------------------------------------------------------------------------------

foreach type {nmos pmos} {
    test physics-peak-$type "the $type gm/ID peak at L = 2.7 um lies between 20 and 35 1/V" -body {
        set peak [tcl::mathfunc::max {*}[dict get [orpine::gmid::slice $tables(tt,$type) 2.7e-6 0.3 0] gm_id]]
        puts [format "gmid tt %s peak gm/ID at L 2.7 um, VDS 0.3 V: %.2f 1/V" $type $peak]
        expr {$peak > 20 && $peak < 35}
    } -result 1

    test physics-strong-$type "the $type gm/ID falls as VGS rises above VTH" -body {
        set table $tables(tt,$type)
        set vth [dict get [orpine::gmid::lookup $table vgs 0.5 2.7e-6 0.3 0] vth]
        set values {}
        for {set vgs $vth} {$vgs <= 1.2} {set vgs [expr {$vgs + 0.1}]} {
            lappend values [dict get [orpine::gmid::lookup $table vgs $vgs 2.7e-6 0.3 0] gm_id]
        }
        list [expr {[llength $values] >= 8}] [expr {$values eq [lsort -real -decreasing -unique $values]}]
    } -result {1 1}

    test physics-ft-$type "the $type fT at gm/ID 15 falls as L rises" -body {
        set values [lmap l [dict get [orpine::gmid::grid $type] l] {
            dict get [orpine::gmid::lookup $tables(tt,$type) gm_id 15 $l 0.3 0] ft
        }]
        puts [format "gmid tt %s fT at gm/ID 15: %.3g Hz at 0.13 um, %.3g Hz at 10 um" $type \
            [lindex $values 0] [lindex $values end]]
        expr {$values eq [lsort -real -decreasing -unique $values]}
    } -result 1
}

test physics-vth-vsb {the nmos VTH rises with VSB} -body {
    set values [lmap vsb {0 0.2 0.4} {
        dict get [orpine::gmid::lookup $tables(tt,nmos) vgs 0.5 2.7e-6 0.3 $vsb] vth
    }]
    puts [format "gmid tt nmos VTH at L 2.7 um, VDS 0.3 V: %.4f, %.4f, %.4f V at VSB 0, 0.2, 0.4 V" {*}$values]
    expr {$values eq [lsort -real -increasing -unique $values]}
} -result 1

test physics-id-vsb {the nmos ID at VSB 0.4 V is below that at VSB 0 for the same VGS} -body {
    set low  [dict get [orpine::gmid::lookup $tables(tt,nmos) vgs 0.5 2.7e-6 0.3 0.4] id_w]
    set high [dict get [orpine::gmid::lookup $tables(tt,nmos) vgs 0.5 2.7e-6 0.3 0] id_w]
    expr {$low < $high}
} -result 1

# ------------------------------------------------------------------------------
# Second source of VTH and VDSsat
# ------------------------------------------------------------------------------

# VTH by linear extrapolation at VDS 0.1 V from a deck of its own
# (tests/cases/gmid/vth_elr.sp). The extrapolation takes in the mobility
# fall-off above threshold, so at tt it lies 39 mV (nmos) and 14 mV (pmos)
# above the PSP VTH; the limit is 50 mV, and the body-effect shift from VSB 0
# to 0.4 V must agree within 10 %.
proc elr {vsb} {
    set text [orpine::ngspice::prepare [file join $::cases vth_elr.sp] \
        [list process tt temp 27 vsb $vsb lval 2.7u]]
    return [orpine::ngspice::run $text [file join $::runs elr_$vsb] \
        -name vth_elr -expect {vth_nmos vth_pmos}]
}

proc within {label value target limit} {
    if {abs($value - $target) > $limit} {
        error [format "%s %.4f is %+.4f from %.4f, more than %g" $label $value \
            [expr {$value - $target}] $target $limit]
    }
    return ok
}

proc table_vth {type vsb} {
    dict get [orpine::gmid::lookup $::tables(tt,$type) vgs 0.5 2.7e-6 0.1 $vsb] vth
}

if {[info exists tables(tt,nmos)] && [info exists tables(tt,pmos)]} {
    set elr_0  [elr 0]
    set elr_04 [elr 0.4]
}

foreach {type vsb} {nmos 0 nmos 0.4 pmos 0} {
    test vth-elr-$type-$vsb "the tt $type VTH at VSB $vsb V lies within 50 mV of the extrapolated VTH" -body {
        set figures [expr {$vsb == 0 ? $elr_0 : $elr_04}]
        set extrapolated [dict get $figures vth_$type]
        set table [table_vth $type $vsb]
        puts [format "gmid tt %s L 2.7 um, VDS 0.1 V, VSB %s V: VTH %.4f V table, %.4f V extrapolated" \
            $type $vsb $table $extrapolated]
        within "$type VTH" $table $extrapolated 0.05
    } -result ok
}

test vth-elr-body {the VTH shift from VSB 0 to 0.4 V agrees with the extrapolated shift within 10 %} -body {
    set table [expr {[table_vth nmos 0.4] - [table_vth nmos 0]}]
    set extrapolated [expr {[dict get $elr_04 vth_nmos] - [dict get $elr_0 vth_nmos]}]
    puts [format "gmid tt nmos VTH shift from VSB 0 to 0.4 V: %.4f V table, %.4f V extrapolated" \
        $table $extrapolated]
    within "VTH shift" $table $extrapolated [expr {0.1 * $extrapolated}]
} -result ok

test vth-elr-just-past {a table VTH 51 mV above the extrapolated one fails} -body {
    within "nmos VTH" [expr {[dict get $elr_0 vth_nmos] + 0.051}] [dict get $elr_0 vth_nmos] 0.05
} -returnCodes error -match glob -result {nmos VTH * is +0.0510 from *, more than 0.05}

test vth-elr-doubled {a doubled table VTH fails} -body {
    within "nmos VTH" [expr {2 * [table_vth nmos 0]}] [dict get $elr_0 vth_nmos] 0.05
} -returnCodes error -match glob -result {nmos VTH * more than 0.05}

test vth-elr-body-swapped {a VSB axis of the wrong sense fails the shift check} -body {
    set table [expr {[table_vth nmos 0] - [table_vth nmos 0.4]}]
    set extrapolated [expr {[dict get $elr_04 vth_nmos] - [dict get $elr_0 vth_nmos]}]
    within "VTH shift" $table $extrapolated [expr {0.1 * $extrapolated}]
} -returnCodes error -match glob -result {VTH shift -0.04* more than *}

test vth-elr-no-figures {a deck that prints no VTH fails naming its folder} -body {
    set text [orpine::ngspice::prepare [file join $::root tests cases noise no_figures.sp] {}]
    orpine::ngspice::run $text [file join $runs elr_none] -name vth_elr -expect {vth_nmos vth_pmos}
} -returnCodes error -match glob -result {ngspice printed no figures (in *elr_none)}

# VDSsat against the square law, 2 / (gm/ID), at gm/ID 10 and 15, where the
# loads and the tail sit. At tt, L 2.7 um and VDS 0.3 V the table lies 4 %
# to 9 % off it (the square law holds in strong inversion only); the limit is
# 15 %.
foreach type {nmos pmos} {
    foreach gm_id {10 15} {
        test vdsat-hand-$type-$gm_id "the tt $type VDSsat at gm/ID $gm_id is 2 / (gm/ID) within 15 %" -body {
            set vdsat [dict get [orpine::gmid::lookup $tables(tt,$type) gm_id $gm_id 2.7e-6 0.3 0] vdsat]
            set hand [expr {2.0 / $gm_id}]
            puts [format "gmid tt %s L 2.7 um, VDS 0.3 V, gm/ID %s: VDSsat %.4f V table, %.4f V by hand" \
                $type $gm_id $vdsat $hand]
            within "$type VDSsat" $vdsat $hand [expr {0.15 * $hand}]
        } -result ok
    }
}

test vdsat-hand-just-past {a VDSsat 16 % above 2 / (gm/ID) fails} -body {
    within "nmos VDSsat" [expr {1.16 * 0.2}] 0.2 [expr {0.15 * 0.2}]
} -returnCodes error -match glob -result {nmos VDSsat 0.2320 is +0.0320 from 0.2000, more than 0.03}

test vdsat-hand-halved {a halved table VDSsat fails} -body {
    set vdsat [dict get [orpine::gmid::lookup $tables(tt,nmos) gm_id 10 2.7e-6 0.3 0] vdsat]
    within "nmos VDSsat" [expr {0.5 * $vdsat}] 0.2 [expr {0.15 * 0.2}]
} -returnCodes error -match glob -result {nmos VDSsat * more than 0.03}

# ------------------------------------------------------------------------------
# Pair device of gm_cell
# ------------------------------------------------------------------------------

foreach corner $corners {
    test pair-$corner "the gm_cell pair device at $corner" -body {
        set table $tables($corner,nmos)
        set at_gm_id [orpine::gmid::lookup $table gm_id 18 2.7e-6 0.3 0.4]
        set at_id_w  [orpine::gmid::lookup $table id_w $pair_id_w 2.7e-6 0.3 0.4]
        puts [format "gmid %s nmos L 2.7 um, VDS 0.3 V, VSB 0.4 V: gm/ID 18 at ID/W %.4f A/m,\
            VGS %.4f V; ID/W %.1f A/m at gm/ID %.2f, VGS %.4f V" $corner \
            [dict get $at_gm_id id_w] [dict get $at_gm_id vgs] $pair_id_w \
            [dict get $at_id_w gm_id] [dict get $at_id_w vgs]]
        list [dict get $at_gm_id gm_id] [dict get $at_id_w id_w]
    } -result [list 18.0 $pair_id_w]
}

# ------------------------------------------------------------------------------
# Leakage cut
# ------------------------------------------------------------------------------

# Rows as run builds them: position, ids, four fields, gm at index 6, cdd
# before cgg, cgg last
proc leak_slice {points} {
    set slice {}
    set position 0
    foreach {ids gm cgg} $points {
        lappend slice [list $position $ids 1e-6 0.3 0 0.0 $gm 1e-9 0.3 0.1 1e-14 $cgg]
        incr position
    }
    return $slice
}

set clean [leak_slice {1e-9 1e-8 1e-15  2e-9 2e-8 1e-15  4e-9 4e-8 1e-15  8e-9 8e-8 1e-15}]
set leak_cases {
    clean         {}                                               0
    gm-negative   {1e-12 -1e-12 1e-15  2e-9 2e-8 1e-15  4e-9 4e-8 1e-15  8e-9 8e-8 1e-15}  1
    gm-zero-later {1e-12 1e-12 1e-15  2e-9 0.0 1e-15  4e-9 4e-8 1e-15  8e-9 8e-8 1e-15}    2
    ids-falling   {2e-12 1e-12 1e-15  1e-12 1e-12 1e-15  4e-9 4e-8 1e-15  8e-9 8e-8 1e-15} 1
    ids-equal     {1e-12 1e-12 1e-15  1e-12 1e-12 1e-15  4e-9 4e-8 1e-15  8e-9 8e-8 1e-15} 1
    cgg-zero      {1e-12 1e-12 0.0  2e-9 2e-8 1e-15  4e-9 4e-8 1e-15  8e-9 8e-8 1e-15}     1
}
foreach {name points start} $leak_cases {
    test leakage-$name "the table starts at point $start for $name" -body {
        set slices [list $clean]
        if {$points ne ""} {
            lappend slices [leak_slice $points]
        }
        orpine::gmid::LeakageEnd $slices
    } -result $start
}

test leakage-greatest-first {the later cut wins when it comes in the first slice} -body {
    orpine::gmid::LeakageEnd [list \
        [leak_slice {1e-12 1e-12 1e-15  2e-9 0.0 1e-15  4e-9 4e-8 1e-15  8e-9 8e-8 1e-15}] \
        [leak_slice {1e-12 -1e-12 1e-15  2e-9 2e-8 1e-15  4e-9 4e-8 1e-15  8e-9 8e-8 1e-15}]]
} -result 2

test leakage-greatest-last {the later cut wins when it comes in the last slice} -body {
    orpine::gmid::LeakageEnd [list \
        [leak_slice {1e-12 -1e-12 1e-15  2e-9 2e-8 1e-15  4e-9 4e-8 1e-15  8e-9 8e-8 1e-15}] \
        [leak_slice {1e-12 1e-12 1e-15  2e-9 0.0 1e-15  4e-9 4e-8 1e-15  8e-9 8e-8 1e-15}]]
} -result 2

test leakage-half-kept {a cut that keeps exactly half of the sweep passes} -body {
    orpine::gmid::LeakageEnd [list \
        [leak_slice {1e-12 1e-12 1e-15  2e-9 -1e-8 1e-15  4e-9 4e-8 1e-15  8e-9 8e-8 1e-15}]]
} -result 2

# Five points: a start at 2 keeps three, a start at 3 keeps two, fewer than
# half, which integer halving of 5 would let pass.
test leakage-odd-kept {a cut that keeps three of five points passes} -body {
    orpine::gmid::LeakageEnd [list \
        [leak_slice {1e-12 1e-12 1e-15  2e-9 -2e-8 1e-15  4e-9 4e-8 1e-15  8e-9 8e-8 1e-15  1.6e-8 1.6e-7 1e-15}]]
} -result 2

test leakage-odd-over-half {a cut that keeps two of five points fails} -body {
    orpine::gmid::LeakageEnd [list \
        [leak_slice {1e-12 1e-12 1e-15  2e-9 2e-8 1e-15  4e-9 -4e-8 1e-15  8e-9 8e-8 1e-15  1.6e-8 1.6e-7 1e-15}]]
} -returnCodes error -match glob -result {leakage leads up to VGS * V, over half of the sweep}

test leakage-over-half {a cut past half of the sweep fails} -body {
    orpine::gmid::LeakageEnd [list \
        [leak_slice {1e-12 1e-12 1e-15  2e-9 2e-8 1e-15  4e-9 -4e-8 1e-15  8e-9 8e-8 1e-15}]]
} -returnCodes error -match glob -result {leakage leads up to VGS * V, over half of the sweep}

cleanupTests
