# ------------------------------------------------------------------------------
# cm_pole.test: dominant common-mode poles against an op hand sum
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::spec
package require orpine::sizes
package require orpine::ngspice

set spec  [orpine::spec::load [file join $root spec gmc_biquad.tcl]]
set sized [file join $root build gmc_biquad]
set cases [file join $root tests cases cm_pole]
set runs  [file join $root build tests cm_pole]
set pi    [expr {acos(-1.0)}]

# The sizer reads its gm/ID tables at the trim, for a 10 um finger with the
# nodes at vcm, and takes gmb from a step of the VSB axis; the op runs the
# drawn widths at the common mode that the loops settle to. 25 % leaves room
# for that and still catches a factor of 2 on the pole, or the floating units
# counted on each node in place of the units to vss (2.0 to 2.2 times c_node).
set tolerance 0.25

# Node pairs. A driving cell stands on its tail as a cascode, or as a
# follower where its gates sit on the pair that it drives (doc/cmfb.md,
# section 4). gates lists the cells whose pair gates count in c_node.
set loops {
    v1 {
        nodes  {xdut.v1p xdut.v1n}
        cells  {xgm1a cascode xgm1b cascode}
        sense  xcm1
        gates  {}
        array  c1
        loaded 0
    }
    out {
        nodes  {outp outn}
        cells  {xgm2a cascode xgm2b follower}
        sense  xcm2
        gates  {xgm2b}
        array  c2
        loaded 1
    }
}

# devices of gm_cell and cmfb by role
set pair_devices  {xa1 xa2 xb1 xb2}
set tail_devices  {xt1 xt2}
set load_devices  {xc1 xc2 xd1 xd2 xe1 xe2 xf1 xf2}
set sense_devices {xs1 xs3}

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

proc read_outputs {folder} {
    set shown [string map [list $::root/ ""] $folder]
    set found [dict create]
    foreach {key name} {sizes sizes.tcl netlist gmc_biquad.spice report gmc_biquad_report.md} {
        if {![file readable [file join $folder $name]]} {
            error "$shown/$name not found, run make write first"
        }
        dict set found $key [read_text [file join $folder $name]]
    }
    dict set found sizes [orpine::sizes::read [file join $folder sizes.tcl]]
    dict set found subckts [subcircuits [dict get $found netlist]]
    same_sizes [dict get $found subckts] [dict get $found sizes] $shown
    return $found
}

# Stop on a netlist of another sizing, whose op would otherwise be held to
# the poles of sizes.tcl.
proc same_sizes {subckts sizes shown} {
    foreach {cell device width length} {
        gm_cell    xa1  pair_w         pair_l
        gm_cell    xc1  load_w         load_l
        gm_cell    xe1  trim_w         load_l
        gm_cell    xt1  tail_w         tail_l
        gm_cell_in xa1  pair_w         pair_l
        gm_cell_in xc1  load_w         load_l
        gm_cell_in xe1  trim_w         load_l
        gm_cell_in xt1  tail_w         tail_l
        cmfb       xs1  sense_w        sense_l
        cmfb       xts1 sense_tail_w   sense_tail_l
        cmfb       xm1  master_w       load_l
        cmfb       xr1  replica_w      load_l
        cmfb       xr2  replica_tail_w replica_tail_l
    } {
        if {![dict exists $subckts $cell]} {
            error "gmc_biquad.spice has no subcircuit $cell, run make write again"
        }
        set words [lsearch -inline -index 0 [dict get $subckts $cell lines] $device]
        foreach key [list $width $length] letter {w l} {
            set wanted [dict get $sizes cells $cell sizes $key]
            set drawn ""
            regexp "^$letter=(\[0-9.\]+)u\$" [lsearch -inline -glob $words $letter=*] -> drawn
            if {$drawn eq "" || abs($drawn - $wanted) > 1e-9} {
                error "$shown/gmc_biquad.spice draws $cell $device at $letter=${drawn}u,\
                    sizes.tcl has $key $wanted; run make write again"
            }
        }
    }
}

# sized outputs, read once
proc outputs {} {
    if {![info exists ::outputs]} {
        set ::outputs [read_outputs $::sized]
    }
    return $::outputs
}

proc figure {name} {
    set figures [dict get [outputs] sizes figures]
    if {![dict exists $figures $name]} {
        error "sizes.tcl has no figure $name, run make write again"
    }
    return [dict get $figures $name value]
}

proc vtune_trim {} {
    set report [dict get [outputs] report]
    if {![regexp {the trim lies at vtune ([0-9.]+) V} $report -> vtune]} {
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
    if {![dict exists $result gmc_biquad]} {
        error "gmc_biquad.spice has no subcircuit gmc_biquad, run make write again"
    }
    return $result
}

# nodes of an instance line, up to its parameters
proc line_nodes {words} {
    set nodes {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend nodes $word
    }
    return $nodes
}

# MOS devices below an instance
proc devices {subckts cell path nets} {
    set found {}
    foreach words [dict get $subckts $cell lines] {
        set nodes [line_nodes $words]
        set master [lindex $nodes end]
        set mapped [lmap node [lrange $nodes 0 end-1] {
            expr {[dict exists $nets $node] ? [dict get $nets $node] : "$path.$node"}
        }]
        if {[dict exists $subckts $master]} {
            set ports [dict get $subckts $master ports]
            if {[llength $ports] != [llength $mapped]} {
                error "$path.[lindex $words 0] connects [llength $mapped] nets to $master of [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports net $mapped {
                dict set inner $port $net
            }
            lappend found {*}[devices $subckts $master $path.[lindex $words 0] $inner]
        } elseif {[regexp {^sg13_lv_[np]mos$} $master]} {
            lassign $mapped drain gate source bulk
            lappend found [dict create path $path.[lindex $words 0] \
                drain $drain gate $gate source $source bulk $bulk]
        }
    }
    return $found
}

# every MOS device of the block under xdut
proc block_devices {} {
    global block_ports
    set subckts [dict get [outputs] subckts]
    if {[dict get $subckts gmc_biquad ports] ne $block_ports} {
        error "gmc_biquad has ports [dict get $subckts gmc_biquad ports], the deck wires $block_ports"
    }
    set nets [dict create]
    foreach port $block_ports {
        dict set nets $port $port
    }
    return [devices $subckts gmc_biquad xdut $nets]
}

# cap_cmim units of the block from node to other
proc units_between {node other} {
    set inner [lmap name [list $node $other] {
        expr {[string match xdut.* $name] ? [string range $name 5 end] : $name}
    }]
    set count 0
    foreach words [dict get [outputs] subckts gmc_biquad lines] {
        set nodes [line_nodes $words]
        if {[lindex $nodes end] eq "cap_cmim" && [lrange $nodes 0 1] eq $inner} {
            incr count
        }
    }
    return $count
}

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

proc vector {path parameter} {
    set model [expr {[lindex [split $path .] end] in $::load_devices ? "pmos" : "nmos"}]
    return "@n.$path.nsg13_lv_$model\[$parameter\]"
}

proc figure_name {path parameter} {
    return ${parameter}_[string map {. _} $path]
}

# device values that a loop needs, as path and parameters
proc loop_probes {loop} {
    global loops pair_devices tail_devices load_devices sense_devices
    set wanted {}
    set gate_terms {cgg cgsol cgdol}
    foreach {cell kind} [dict get $loops $loop cells] {
        foreach device $pair_devices {
            set terms {gm gmb gds cdd cjd cgdol}
            if {$cell in [dict get $loops $loop gates]} {
                lappend terms cgg cgsol
            }
            lappend wanted xdut.$cell.$device $terms
        }
        foreach device $tail_devices {
            lappend wanted xdut.$cell.$device {gds}
        }
        foreach device $load_devices {
            lappend wanted xdut.$cell.$device {gds cdd cjd cgdol}
        }
    }
    foreach device $sense_devices {
        lappend wanted xdut.[dict get $loops $loop sense].$device $gate_terms
    }
    return $wanted
}

# block at the tt trim, run once
proc block_op {} {
    global cases runs sized spec loops
    if {[info exists ::block_op]} {
        return $::block_op
    }
    outputs
    set probes {}
    set figures {}
    set names {}
    foreach loop [dict keys $loops] {
        foreach {path parameters} [loop_probes $loop] {
            lappend probes "save [join [lmap parameter $parameters {vector $path $parameter}]]"
            foreach parameter $parameters {
                set name [figure_name $path $parameter]
                lappend figures "let $name = [vector $path $parameter]" "print $name"
                lappend names $name
            }
        }
    }
    set folder [file join $runs block_op]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $sized gmc_biquad.spice] $folder
    set text [read_text [file join $cases block_op.sp]]
    set text [orpine::ngspice::replace_section $text probes [join $probes \n]]
    set text [orpine::ngspice::replace_section $text figures [join $figures \n]]
    set settings [list ibias [dict get $spec supply ibias] vtune [vtune_trim]]
    set text [orpine::ngspice::prepare_text $text $folder $settings block_op.sp]
    set started [clock milliseconds]
    set ::block_op [orpine::ngspice::run $text $folder -name block_op \
        -expect [concat vout_cm v1_cm c_unit $names]]
    show "op and ac run" [expr {([clock milliseconds] - $started) / 1000.0}] s
    show "vtune of the trim" [vtune_trim] V
    show "output common mode" [dict get $::block_op vout_cm] V
    show "v1 common mode" [dict get $::block_op v1_cm] V
    return $::block_op
}

proc value {path parameter} {
    return [dict get [block_op] [figure_name $path $parameter]]
}

# sum of parameters over devices of one instance
proc device_sum {instance devices parameters} {
    set sum 0.0
    foreach device $devices {
        foreach parameter $parameters {
            set sum [expr {$sum + [value $instance.$device $parameter]}]
        }
    }
    return $sum
}

# ------------------------------------------------------------------------------
# Hand sum
# ------------------------------------------------------------------------------

# Conductance of the node pair to common mode and capacitance of both nodes
# to vss, as named terms:
#   loads            gds of the eight load units of each driving cell
#   pair_CELL        g_tail gm_driven / (gm + gmb + gds + g_tail), sums over
#                    xa1 xa2 xb1 xb2 and over xt1 xt2; gm_driven is gds for a
#                    cascode and gm + gds for a follower
#   units            cap_cmim units to vss on both nodes times one unit
#   drains           cdd + cjd + cgdol of the pair and the loads
#   sense            cgg + cgsol + cgdol of xs1 and xs3
#   gates_CELL       cgg + cgsol + cgdol of the pair of a follower
#   load             the specification's load on each output node
#   f1               (sum of conductances) / (2 pi (sum of capacitances))
proc hand {loop} {
    global loops pair_devices tail_devices load_devices sense_devices spec
    set entry [dict get $loops $loop]
    set conductances [dict create loads 0.0]
    set capacitances [dict create units 0.0 drains 0.0 sense 0.0]

    foreach {cell kind} [dict get $entry cells] {
        set instance xdut.$cell
        set gm     [device_sum $instance $pair_devices gm]
        set gmb    [device_sum $instance $pair_devices gmb]
        set gds    [device_sum $instance $pair_devices gds]
        set g_tail [device_sum $instance $tail_devices gds]
        set driven [expr {$kind eq "follower" ? $gm + $gds : $gds}]
        dict set conductances pair_$cell [expr {$g_tail * $driven / ($gm + $gmb + $gds + $g_tail)}]
        dict set conductances loads [expr {[dict get $conductances loads] \
            + [device_sum $instance $load_devices gds]}]
        dict set capacitances drains [expr {[dict get $capacitances drains] \
            + [device_sum $instance $pair_devices {cdd cjd cgdol}] \
            + [device_sum $instance $load_devices {cdd cjd cgdol}]}]
    }

    set units 0
    foreach node [dict get $entry nodes] {
        incr units [units_between $node vss]
    }
    dict set capacitances units [expr {$units * [dict get [block_op] c_unit]}]
    dict set capacitances sense [device_sum xdut.[dict get $entry sense] $sense_devices {cgg cgsol cgdol}]
    foreach cell [dict get $entry gates] {
        dict set capacitances gates_$cell [device_sum xdut.$cell $pair_devices {cgg cgsol cgdol}]
    }
    if {[dict get $entry loaded]} {
        dict set capacitances load [expr {2.0 * [dict get $spec load cap]}]
    }
    return [dict create conductances $conductances capacitances $capacitances]
}

proc pole {terms} {
    set g_out  [tcl::mathop::+ {*}[dict values [dict get $terms conductances]]]
    set c_node [tcl::mathop::+ {*}[dict values [dict get $terms capacitances]]]
    return [expr {$g_out / (2.0 * $::pi * $c_node)}]
}

proc show_terms {loop terms} {
    dict for {name value} [dict get $terms conductances] {
        show "$loop $name" [expr {1e6 * $value}] uS
    }
    show "$loop g_out" [expr {1e6 * [tcl::mathop::+ {*}[dict values [dict get $terms conductances]]]}] uS
    dict for {name value} [dict get $terms capacitances] {
        show "$loop $name" [expr {1e15 * $value}] fF
    }
    show "$loop c_node" [expr {1e15 * [tcl::mathop::+ {*}[dict values [dict get $terms capacitances]]]}] fF
}

# terms with every capacitance scaled
proc scaled_capacitances {terms factor} {
    dict set terms capacitances [dict map {name value} [dict get $terms capacitances] {
        expr {$factor * $value}
    }]
    return $terms
}

# terms with the floating units on each node in place of the units to vss
proc floating_units {loop terms} {
    set nodes [dict get $::loops $loop nodes]
    set floating [expr {[units_between {*}$nodes] + [units_between {*}[lreverse $nodes]]}]
    dict set terms capacitances units [expr {2.0 * $floating * [dict get [block_op] c_unit]}]
    return $terms
}

# ------------------------------------------------------------------------------
# Missing outputs
# ------------------------------------------------------------------------------

test cmpole-missing-sizes {a folder without sizes.tcl names make write} -setup {
    set folder [file join $runs missing_sizes]
    file delete -force $folder
    file mkdir $folder
} -body {
    read_outputs $folder
} -returnCodes error -match glob -result {*sizes.tcl not found, run make write first}

test cmpole-missing-netlist {a folder without gmc_biquad.spice names make write} -setup {
    set folder [file join $runs missing_netlist]
    file delete -force $folder
    file mkdir $folder
    close [open [file join $folder sizes.tcl] w]
} -body {
    read_outputs $folder
} -returnCodes error -match glob -result {*gmc_biquad.spice not found, run make write first}

# ------------------------------------------------------------------------------
# Terms against the written netlist
# ------------------------------------------------------------------------------

# The devices that the hand sum names must be every drain on the node pair,
# and its units those of sizes.tcl.
foreach loop [dict keys $loops] {
    test cmpole-devices-$loop "the hand sum of $loop names every drain and unit on its nodes" -body {
        set nodes [dict get $loops $loop nodes]
        set drawn [lmap device [block_devices] {
            expr {[dict get $device drain] in $nodes ? [dict get $device path] : [continue]}
        }]
        set named {}
        foreach {cell kind} [dict get $loops $loop cells] {
            foreach device [concat $pair_devices $load_devices] {
                lappend named xdut.$cell.$device
            }
        }
        set verdicts {}
        if {[lsort $drawn] ne [lsort $named]} {
            lappend verdicts "drains on $nodes: [lsort $drawn], named: [lsort $named]"
        } else {
            lappend verdicts ok
        }
        set array [dict get [outputs] sizes capacitors [dict get $loops $loop array]]
        foreach node $nodes {
            set count [units_between $node vss]
            lappend verdicts [expr {$count == [dict get $array ground] ? "ok"
                : "$count units from $node to vss, sizes.tcl has [dict get $array ground]"}]
        }
        set count [expr {[units_between {*}$nodes] + [units_between {*}[lreverse $nodes]]}]
        lappend verdicts [expr {$count == [dict get $array floating] ? "ok"
            : "$count floating units, sizes.tcl has [dict get $array floating]"}]
    } -result {ok ok ok ok}
}

test cmpole-unit {one cap_cmim unit by ac against cmim_unit of the tt characterisation} -body {
    set path [file join $root build char tt passives.tcl]
    if {![file readable $path]} {
        error "build/char/tt/passives.tcl not found, run make char first"
    }
    set characterised ""
    foreach line [split [read_text $path] \n] {
        regexp {^cmim_unit\s+(\S+)\s*$} $line -> characterised
    }
    set measured [dict get [block_op] c_unit]
    show "unit, ac and characterisation" [expr {1e15 * $measured}] fF
    show "" [expr {1e15 * $characterised}] fF
    within unit $measured $characterised 0.01 " fF" 1e15
} -result ok

# ------------------------------------------------------------------------------
# Dominant poles
# ------------------------------------------------------------------------------

foreach loop [dict keys $loops] {
    test cmpole-$loop "sizer's cm_pole_$loop@tt against the op hand sum" -body {
        set terms [hand $loop]
        show_terms $loop $terms
        set hand [pole $terms]
        set sizer [figure cm_pole_$loop@tt]
        show "$loop f1, hand and sizer" [expr {1e-3 * $hand}] kHz
        show "" [expr {1e-3 * $sizer}] kHz
        show "$loop sizer over hand" [expr {$sizer / $hand}]
        within cm_pole_$loop $sizer $hand $tolerance " kHz" 1e-3
    } -result ok
}

# The hand sum with half its node capacitance, and with the floating units in
# place of the units to vss, must each miss the sizer.
foreach loop [dict keys $loops] {
    test cmpole-$loop-half-capacitance "a pole of half the node capacitance misses the sizer's $loop" -body {
        set hand [pole [scaled_capacitances [hand $loop] 0.5]]
        show "$loop f1 at half c_node" [expr {1e-3 * $hand}] kHz
        within cm_pole_$loop [figure cm_pole_$loop@tt] $hand $tolerance " kHz" 1e-3
    } -match glob -result "cm_pole_$loop * off, 25.0 % held"

    test cmpole-$loop-floating "a pole of the floating units misses the sizer's $loop" -body {
        set terms [floating_units $loop [hand $loop]]
        set hand [pole $terms]
        show "$loop floating units on both nodes" [expr {1e15 * [dict get $terms capacitances units]}] fF
        show "$loop f1 with floating units" [expr {1e-3 * $hand}] kHz
        within cm_pole_$loop [figure cm_pole_$loop@tt] $hand $tolerance " kHz" 1e-3
    } -match glob -result "cm_pole_$loop * off, 25.0 % held"
}

cleanupTests
