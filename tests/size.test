# ------------------------------------------------------------------------------
# size.test: second sources of the sizer's parasitics, offset and mirrors
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::spec
package require orpine::sizes
package require orpine::ngspice
package require orpine::size

set spec   [orpine::spec::load [file join $root spec gmc_biquad.tcl]]
set char   [file join $root build char]
set sized  [file join $root build gmc_biquad]
set cases  [file join $root tests cases size]
set runs   [file join $root build tests size]
set design [orpine::size::design]

set block_ports {inp inn outp outn vtune vcm ibias vdd vss}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc show {label value {unit ""}} {
    puts [string trimright [format "    %-44s %.6g %s" $label $value $unit]]
}

# verdict of one comparison
proc within {label value target tolerance {unit ""} {scale 1.0}} {
    set error [expr {$value / $target - 1.0}]
    if {abs($error) <= $tolerance} {
        return ok
    }
    return [format "%s %.4g%s against %.4g%s, %+.1f %% off, %.1f %% held" $label \
        [expr {$value * $scale}] $unit [expr {$target * $scale}] $unit \
        [expr {100.0 * $error}] [expr {100.0 * $tolerance}]]
}

# ------------------------------------------------------------------------------
# Sized outputs
# ------------------------------------------------------------------------------

# sized outputs, read once
proc outputs {} {
    global sized
    if {![info exists ::outputs]} {
        set found [dict create]
        foreach {key name} {sizes sizes.tcl netlist gmc_biquad.spice report gmc_biquad_report.md} {
            if {![file readable [file join $sized $name]]} {
                error "build/gmc_biquad/$name not found, run make write first"
            }
            dict set found $key [read_text [file join $sized $name]]
        }
        dict set found sizes [orpine::sizes::read [file join $sized sizes.tcl]]
        dict set found subckts [subcircuits [dict get $found netlist]]
        SameWidths [dict get $found subckts] [dict get $found sizes]
        set ::outputs $found
    }
    return $::outputs
}

proc sizes {} {
    return [dict get [outputs] sizes]
}

proc cell_size {cell key} {
    return [dict get [sizes] cells $cell sizes $key]
}

proc figure {name} {
    return [dict get [sizes] figures $name value]
}

# Stop on a netlist older than sizes.tcl, because the runs below would
# otherwise judge one sizing against the figures of another.
proc SameWidths {subckts sizes} {
    foreach {cell device key} {
        gm_cell    xa1 pair_w    gm_cell    xc1 load_w    gm_cell    xe1 trim_w
        gm_cell    xt1 tail_w    gm_cell_in xa1 pair_w    gm_cell_in xc1 load_w
        gm_cell_in xe1 trim_w    gm_cell_in xt1 tail_w    tune_gen   xnb ref_w
        cmfb       xs1 sense_w
    } {
        set wanted [dict get $sizes cells $cell sizes $key]
        set drawn ""
        foreach words [dict get $subckts $cell lines] {
            if {[lindex $words 0] eq $device} {
                regexp {^w=([0-9.]+)u$} [lsearch -inline -glob $words w=*] -> drawn
            }
        }
        if {$drawn eq "" || abs($drawn - $wanted) > 1e-9} {
            error "build/gmc_biquad/gmc_biquad.spice draws $cell $device at w=${drawn}u,\
                sizes.tcl has $key $wanted; run make write again"
        }
    }
}

# report section by number
proc report_section {number} {
    set lines {}
    set inside 0
    foreach line [split [dict get [outputs] report] \n] {
        if {[regexp {^## ([0-9]+) } $line -> found]} {
            set inside [expr {$found == $number}]
            continue
        }
        if {$inside} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        error "gmc_biquad_report.md has no section $number"
    }
    return [join $lines \n]
}

# table row by its first cell
proc report_row {number label} {
    foreach line [split [report_section $number] \n] {
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[lindex $cells 0] eq $label} {
            return $cells
        }
    }
    error "section $number of gmc_biquad_report.md has no row $label"
}

# report figure in SI units
proc quantity {text} {
    set prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1.0 k 1e3 M 1e6}
    if {![regexp {^([-+0-9.eE]+)\s*([fpnumkM]?)[A-Za-z]*$} $text -> number prefix]
            || ![string is double -strict $number]} {
        error "report figure \"$text\" is not a number with a unit"
    }
    return [expr {$number * [dict get $prefixes $prefix]}]
}

proc vtune_trim {} {
    if {![regexp {the trim lies at vtune ([0-9.]+) V} [report_section 15] -> vtune]} {
        error "section 15 of gmc_biquad_report.md gives no vtune of the trim"
    }
    return $vtune
}

# ------------------------------------------------------------------------------
# Netlist walk
# ------------------------------------------------------------------------------

# subcircuits of a netlist
proc subcircuits {text} {
    set result [dict create]
    set name ""
    foreach line [split [string tolower $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        switch -- [lindex $words 0] {
            .subckt {
                set name [lindex $words 1]
                dict set result $name [dict create ports [lrange $words 2 end] lines {}]
            }
            .ends {
                set name ""
            }
            default {
                if {$name ne ""} {
                    dict with result $name {
                        lappend lines $words
                    }
                }
            }
        }
    }
    return $result
}

# MOS devices below an instance
proc devices {subckts cell path nets} {
    set found {}
    foreach words [dict get $subckts $cell lines] {
        set name [lindex $words 0]
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend nodes $word
        }
        set master [lindex $nodes end]
        set mapped [lmap node [lrange $nodes 0 end-1] {
            expr {[dict exists $nets $node] ? [dict get $nets $node] : "$path.$node"}
        }]
        if {[dict exists $subckts $master]} {
            set ports [dict get $subckts $master ports]
            if {[llength $ports] != [llength $mapped]} {
                error "$path.$name connects [llength $mapped] nets to $master of [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports net $mapped {
                dict set inner $port $net
            }
            lappend found {*}[devices $subckts $master $path.$name $inner]
        } elseif {[regexp {^sg13_lv_[np]mos$} $master]} {
            lassign $mapped drain gate source bulk
            lappend found [dict create path $path.$name model $master cell $cell \
                drain $drain gate $gate source $source bulk $bulk]
        }
    }
    return $found
}

# devices on one node, by group
proc node_devices {node} {
    global block_ports
    set subckts [dict get [outputs] subckts]
    if {[dict get $subckts gmc_biquad ports] ne $block_ports} {
        error "gmc_biquad has ports [dict get $subckts gmc_biquad ports], the deck wires $block_ports"
    }
    set nets [dict create]
    foreach port $block_ports {
        dict set nets $port $port
    }
    set groups [dict create drains {} gates {} sense {} other {}]
    foreach device [devices $subckts gmc_biquad xdut $nets] {
        set vector "@n.[dict get $device path].n[dict get $device model]"
        if {[dict get $device drain] eq $node} {
            dict lappend groups drains $vector
        }
        if {[dict get $device gate] eq $node} {
            dict lappend groups [expr {[dict get $device cell] eq "cmfb" ? "sense" : "gates"}] $vector
        }
        if {$node in [list [dict get $device source] [dict get $device bulk]]} {
            dict lappend groups other $vector
        }
    }
    return $groups
}

proc counts {groups} {
    return [dict map {group vectors} $groups {llength $vectors}]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# one run in its own folder
proc simulate {deck name settings sections expect} {
    global cases runs sized
    set folder [file join $runs $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $sized gmc_biquad.spice] $folder
    set text [read_text [file join $cases $deck]]
    dict for {section lines} $sections {
        set text [orpine::ngspice::replace_section $text $section [join $lines \n]]
    }
    set text [orpine::ngspice::prepare_text $text $folder $settings [file tail $deck]]
    return [orpine::ngspice::run $text $folder -name [file rootname $deck] -expect $expect]
}

proc figure_name {kind vector} {
    regexp {^@n\.(.*)\.n[^.]+$} $vector -> path
    return ${kind}_[string map {. _} $path]
}

# block at the tt trim
proc biquad_op {} {
    if {![info exists ::biquad_op]} {
        set probes {}
        set figures {}
        set names {}
        foreach node {outp xdut.v1p} {
            dict for {group vectors} [node_devices $node] {
                set kind [expr {$group eq "drains" ? "drain" : "gate"}]
                set terms [expr {$kind eq "drain" ? {cdd cjd cgdol} : {cgg cgsol cgdol}}]
                foreach vector $vectors {
                    set name [figure_name $kind $vector]
                    if {$name in $names} {
                        continue
                    }
                    lappend names $name
                    lappend probes "save [join [lmap term $terms {string cat $vector \[$term\]}]]"
                    lappend figures "let $name = [join [lmap term $terms {string cat $vector \[$term\]}] { + }]" \
                        "print $name"
                }
            }
        }
        set settings [list ibias [dict get $::spec supply ibias] vtune [vtune_trim]]
        set ::biquad_op [simulate biquad_op.sp biquad_op $settings \
            [dict create probes $probes figures $figures] [concat vout_cm v1_cm $names]]
        show "output common mode" [dict get $::biquad_op vout_cm] V
        show "v1 common mode" [dict get $::biquad_op v1_cm] V
    }
    return $::biquad_op
}

# group sums on one node
proc node_capacitance {node} {
    set figures [biquad_op]
    set result [dict create]
    dict for {group vectors} [node_devices $node] {
        set kind [expr {$group eq "drains" ? "drain" : "gate"}]
        set sum 0.0
        foreach vector $vectors {
            set sum [expr {$sum + [dict get $figures [figure_name $kind $vector]]}]
        }
        dict set result $group $sum
    }
    return $result
}

# tune_gen with one tail pair
proc tune_op {name vtune ibias {vtail 0.4} {tail {}}} {
    set settings [list ibias $ibias vtune $vtune vtail [format %.6f $vtail]]
    set figures [simulate tune_op.sp $name $settings [dict create tail $tail] {igen itail}]
    show "$name generator" [expr {1e6 * [dict get $figures igen]}] uA
    return $figures
}

# xt1 and xt2 of gm_cell
proc tail_lines {} {
    set lines {}
    foreach words [dict get [outputs] subckts gm_cell lines] {
        if {[lindex $words 0] in {xt1 xt2}} {
            lappend lines [join $words]
        }
    }
    if {[llength $lines] != 2} {
        error "gm_cell of the written netlist has [llength $lines] of the tail devices xt1 and xt2"
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Sizer context
# ------------------------------------------------------------------------------

proc context {} {
    if {![info exists ::context]} {
        set ::context [orpine::size::Context $::spec $::char]
    }
    return $::context
}

# gm_cell widths of one side
proc widths {} {
    return [dict create \
        pair [expr {2e-6 * [cell_size gm_cell pair_w]}] \
        load [expr {2e-6 * ([cell_size gm_cell load_w] + [cell_size gm_cell trim_w])}] \
        tail [expr {2e-6 * [cell_size gm_cell tail_w]}]]
}

# tt cell at the trim
proc tt_cell {} {
    if {![info exists ::tt_cell]} {
        set ::tt_cell [orpine::size::CellAt [context] tt [figure gm@tt] [widths]]
    }
    return $::tt_cell
}

# Pelgrom fit from mismatch.tcl
proc coefficients {} {
    set path [file join $::char mismatch.tcl]
    if {![file readable $path]} {
        error "build/char/mismatch.tcl not found, run make char first"
    }
    set lines [lsearch -all -inline -not -regexp [split [read_text $path] \n] {^\s*#}]
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Parasitics of the integrating nodes
# ------------------------------------------------------------------------------

# The sizer reads the tt tables at the trim, for a 10 um finger at the table
# bias; the op runs at the drawn widths and at the common mode that the loops
# settle to. Each group is held to 10 % and the sum to 5 %, which a factor of
# 2 on any group or a drain term of the wrong sign exceeds.
foreach {node row count} {outp out {drains 12 gates 4 sense 1 other 0}
                          xdut.v1p v1 {drains 12 gates 2 sense 1 other 0}} {
    test size-parasitic-$row "parasitic capacitance of $node against the sizer's per-side figure" -body {
        set sizer [report_row 10 $row]
        set predicted [dict create \
            drains [quantity [lindex $sizer 1]] \
            gates  [quantity [lindex $sizer 2]] \
            sense  [quantity [lindex $sizer 3]]]
        set simulated [node_capacitance $node]
        set verdicts [list [counts [node_devices $node]]]
        set sum(predicted) 0.0
        set sum(simulated) 0.0
        foreach group {drains gates sense} {
            set value [dict get $simulated $group]
            set target [dict get $predicted $group]
            show "$row $group, op and sizer" [expr {1e15 * $value}] fF
            show "" [expr {1e15 * $target}] fF
            lappend verdicts [within $group $value $target 0.10 " fF" 1e15]
            set sum(predicted) [expr {$sum(predicted) + $target}]
            set sum(simulated) [expr {$sum(simulated) + $value}]
        }
        show "$row per side without wiring, op and sizer" [expr {1e15 * $sum(simulated)}] fF
        show "" [expr {1e15 * $sum(predicted)}] fF
        lappend verdicts [within total $sum(simulated) $sum(predicted) 0.05 " fF" 1e15]
    } -result [list $count ok ok ok ok]
}

# ------------------------------------------------------------------------------
# Offset from the Pelgrom terms
# ------------------------------------------------------------------------------

# Input-referred offset of one cell, sigma of the difference of the sides:
#   pair_vt   = A_VT,n / sqrt(W_pair L_pair)
#   load_vt   = (gm_load / gm_pair) A_VT,p / sqrt(W_load L_load)
#   pair_beta = A_beta,n / sqrt(W_pair L_pair) / (gm/ID)_pair
#   load_beta = A_beta,p / sqrt(W_load L_load) / (gm/ID)_pair
# W is one side, two pair units, or two load and two trim units. gm/ID is
# that of the tt trim in section 13 of the report.
proc hand_offset {} {
    set fit [coefficients]
    set a_vt_n   [dict get $fit nmos a_vt]
    set a_vt_p   [dict get $fit pmos a_vt]
    set a_beta_n [dict get $fit nmos a_beta]
    set a_beta_p [dict get $fit pmos a_beta]

    set pair_area [expr {2.0 * [cell_size gm_cell pair_w] * [cell_size gm_cell pair_l] * 1e-12}]
    set load_area [expr {2.0 * ([cell_size gm_cell load_w] + [cell_size gm_cell trim_w]) \
        * [cell_size gm_cell load_l] * 1e-12}]
    set row [report_row 13 tt]
    set pair_gm_id [lindex $row 2]
    set load_gm_id [lindex $row 4]

    set terms [dict create \
        pair_vt   [expr {$a_vt_n / sqrt($pair_area)}] \
        load_vt   [expr {($load_gm_id / $pair_gm_id) * $a_vt_p / sqrt($load_area)}] \
        pair_beta [expr {$a_beta_n / sqrt($pair_area) / $pair_gm_id}] \
        load_beta [expr {$a_beta_p / sqrt($load_area) / $pair_gm_id}]]
    dict set terms total [expr {sqrt([dict get $terms pair_vt] ** 2 + [dict get $terms load_vt] ** 2 \
        + [dict get $terms pair_beta] ** 2 + [dict get $terms load_beta] ** 2)}]
    return [dict create terms $terms pair_area $pair_area load_area $load_area \
        pair_gm_id $pair_gm_id load_ratio [expr {$load_gm_id / $pair_gm_id}]]
}

test size-offset-cell {CellOffset gives the terms of the hand relation} -body {
    set hand [hand_offset]
    set sizer [orpine::size::CellOffset [coefficients] [dict get $hand pair_area] \
        [dict get $hand load_area] [dict get $hand pair_gm_id] [dict get $hand load_ratio]]
    set verdicts {}
    dict for {term value} [dict get $hand terms] {
        show "$term, hand and CellOffset" [expr {1e3 * $value}] mV
        show "" [expr {1e3 * [dict get $sizer $term]}] mV
        lappend verdicts [within $term [dict get $sizer $term] $value 1e-9 " mV" 1e3]
    }
    set verdicts
} -result {ok ok ok ok ok}

# report terms to 1 uV
test size-offset-report {the offset terms of the report equal the hand relation} -body {
    set verdicts {}
    dict for {term value} [dict get [hand_offset] terms] {
        set reported [lindex [report_row 12 $term] 1]
        set error [expr {1e3 * $value - $reported}]
        lappend verdicts [expr {abs($error) <= 0.001 ? "ok" : [format "%s %.4f mV against %.3f mV" \
            $term [expr {1e3 * $value}] $reported]}]
    }
    set verdicts
} -result {ok ok ok ok ok}

# vout = (Gm1a/Gm1b) Vos1a - Vos1b, with Gm1a/Gm1b from section 11 to four
# figures
# Gm1a has every width scaled, so its own offset is sigma_cell/sqrt(scale),
# and vout = scale Vos1a - Vos1b gives sigma_cell sqrt(scale + 1).
test size-offset-out {sigma_out is sigma_cell sqrt(scale + 1)} -body {
    set scale [lindex [report_row 11 Gm1a/Gm1b] 3]
    set sigma_cell [dict get [hand_offset] terms total]
    set hand [expr {$sigma_cell * sqrt($scale + 1.0)}]
    show "Gm1a/Gm1b" $scale
    show "sigma_out, hand and sizes.tcl" [expr {1e3 * $hand}] mV
    show "" [expr {1e3 * [figure offset_sigma@tt]}] mV
    within sigma_out [figure offset_sigma@tt] $hand 0.005 " mV" 1e3
} -result ok

# ------------------------------------------------------------------------------
# tune_gen floor and ceiling
# ------------------------------------------------------------------------------

# The floor is taken at the upper ibias end and the ceiling at the lower, as
# the sizer sweeps them. The report gives both to three or four figures, so
# 1 % holds the rounding.
foreach {end column index sign} {floor 3 0 1 ceiling 4 1 -1} {
    test size-tune-$end "tune_gen $end at tt against an operating point at its vtune end" -body {
        set ibias [expr {[dict get $spec supply ibias] \
            * (1.0 + $sign * [dict get $spec supply ibias_tolerance])}]
        set vtune [lindex [dict get $spec tuning vtune] $index]
        set sizer [expr {1e-6 * [lindex [report_row 15 tt] $column]}]
        set simulated [dict get [tune_op tune_$end $vtune $ibias] igen]
        show "$end at vtune $vtune V, op and sizer" [expr {1e6 * $simulated}] uA
        show "" [expr {1e6 * $sizer}] uA
        within $end $simulated $sizer 0.01 " uA" 1e6
    } -result ok
}

# ------------------------------------------------------------------------------
# Mirror from tune_gen to the tail
# ------------------------------------------------------------------------------

test size-mirror-tail {TailFromGenerator at tt against tune_gen and one tail pair} -body {
    set cell [tt_cell]
    set vds [dict get $cell tail_vds]
    set figures [tune_op mirror [vtune_trim] [dict get $spec supply ibias] $vds [tail_lines]]
    set igen [dict get $figures igen]
    set predicted [orpine::size::TailFromGenerator [context] tt $igen \
        [cell_size tune_gen ref_w] [dict get [widths] tail] $vds]
    show "tail VDS of the tt cell" $vds V
    show "tail current of the tt cell" [expr {1e6 * [dict get $cell id_tail]}] uA
    show "tail, op and TailFromGenerator" [expr {1e6 * [dict get $figures itail]}] uA
    show "" [expr {1e6 * $predicted}] uA
    list [within "tt cell" [dict get $cell id_tail] [figure tail_current@tt] 1e-9] \
        [within tail [dict get $figures itail] $predicted 0.05 " uA" 1e6]
} -result {ok ok}

# ------------------------------------------------------------------------------
# Headroom width
# ------------------------------------------------------------------------------

# lookup at the returned width
foreach {type l current vds} {nmos 2.0 20e-6 0.30 pmos 3.0 10e-6 0.45} {
    test size-headroom-width-$type "WidthForHeadroom puts VDSsat of $type at its target" -body {
        set width [orpine::size::WidthForHeadroom [context] tt $type $l $current $vds "$type at tt"]
        set point [orpine::size::Point [context] tt $type id_w [expr {$current / $width}] $l $vds]
        set target [expr {$vds - [dict get $design headroom] - [dict get $design tail_reserve]}]
        show "$type width" [expr {1e6 * $width}] um
        show "$type VDSsat and target" [dict get $point vdsat] V
        show "" $target V
        expr {abs([dict get $point vdsat] - $target) <= 1e-3 ? "ok" \
            : "VDSsat [dict get $point vdsat] V, target $target V"}
    } -result ok
}

test size-headroom-refused {a drain below headroom and reserve stops the step headroom} -body {
    list [catch {orpine::size::WidthForHeadroom [context] tt nmos 2.0 20e-6 0.07 "tail at tt"} \
        message details] [dict get $details -errorcode] $message
} -result {1 {ORPINE SIZE headroom} {headroom: tail at tt has 70 mV of VDS at tt, no room above VDSsat}}

# ------------------------------------------------------------------------------
# Capacitor units and the grid
# ------------------------------------------------------------------------------

# drawn 4 to 60 units
proc units_sweep {} {
    set rows {}
    for {set step 0} {$step <= 560} {incr step} {
        set drawn [expr {4.0 + 0.1 * $step}]
        lappend rows $drawn [orpine::size::Units $drawn 1.0]
    }
    return $rows
}

# The ground count may move by one from its share, so that the even floating
# count still lands on the nearest unit.
test size-units-even {the floating count is even, the ground part holds its share within one unit} -body {
    set share [dict get $design ground_share]
    set faults {}
    foreach {drawn array} [units_sweep] {
        dict with array {
            if {$floating % 2 != 0 || $floating < 2
                    || abs($ground - round(2.0 * $share * $drawn)) > 1
                    || abs($value - ($floating + $ground / 2.0)) > 1e-12} {
                lappend faults [list $drawn $array]
            }
        }
    }
    lrange $faults 0 4
} -result {}

test size-units-nearest {the drawn value is rounded to the nearest unit} -body {
    set worst {0.0 {}}
    foreach {drawn array} [units_sweep] {
        set error [expr {abs([dict get $array value] - $drawn)}]
        if {$error > [lindex $worst 0]} {
            set worst [list $error $drawn $array]
        }
    }
    lassign $worst error drawn array
    show "largest rounding, units" $error
    expr {$error <= 0.5 ? "ok" : "$drawn units drawn as [dict get $array value]: $array"}
} -result ok

test size-units-refused {fewer than two floating units stop the step capacitors} -body {
    list [catch {orpine::size::Units 0.5 1.0} message details] [dict get $details -errorcode] $message
} -result {1 {ORPINE SIZE capacitors} {capacitors: fewer than two floating units}}

test size-grid {widths round to the nearest 0.05 um, at least one step} -body {
    lmap value {1.234 1.224 13.649 0.01 2} {orpine::size::Grid $value}
} -result {1.25 1.20 13.65 0.05 2.00}

# ------------------------------------------------------------------------------
# Coupling of the two common-mode loops
# ------------------------------------------------------------------------------

# loop_gm of other = 10 uS * 100 uS / 20 uS = 50 uS, held = 10 + 50 = 60 uS,
# coupling = 5 uS * 6 uS / 60 uS = 0.5 uS
set coupled_other {gm_sense 10e-6 g_master 20e-6 gm_loop 100e-6 g_out 10e-6
    c_node 7e-12 c_cmfb 0.2e-12 c_tail 0.1e-12 i_load 40e-6 mismatch 0.0 g_cm 6e-6}
set coupled_inputs {gm_sense 10e-6 g_master 20e-6 gm_loop 100e-6 g_out 3e-6
    c_node 10e-12 c_cmfb 0.2e-12 c_tail 0.1e-12 i_load 40e-6 mismatch 0.0 g_cm 5e-6}

test coupled-conductance-hand "the other loop's return path takes g_cm^2 over its held conductance" -body {
    format %.4f [expr {1e6 * [orpine::size::CoupledConductance $coupled_inputs $coupled_other]}]
} -result 2.5000

test coupled-conductance-order "the node's own conductance is kept, not the other's" -body {
    # held by the first loop: 3 + 10 * 100 / 20 = 53 uS, 10 - 30/53 uS
    format %.4f [expr {1e6 * [orpine::size::CoupledConductance $coupled_other $coupled_inputs]}]
} -result 9.4340

test coupled-conductance-negative "a return path larger than the node conductance fails" -body {
    orpine::size::CoupledConductance [dict replace $coupled_inputs g_cm 30.1e-6] $coupled_other
} -returnCodes error -match glob -result {common-mode conductance * with the other loop closed is not positive}

test coupled-conductance-just-positive "a return path just below the node conductance passes" -body {
    expr {[orpine::size::CoupledConductance [dict replace $coupled_inputs g_cm 29.9e-6] $coupled_other] > 0.0}
} -result 1

cleanupTests
