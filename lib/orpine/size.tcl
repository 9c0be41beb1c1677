# ------------------------------------------------------------------------------
# size.tcl: gmc_biquad sizing from the corner tables
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require orpine::spec
package require orpine::equations
package require orpine::measure
package require orpine::cellcheck
package require orpine::char
package require orpine::gmid
package require orpine::noise
package require orpine::passives
package require orpine::ngspice
package require orpine::netlist
package require orpine::cmfb
package require orpine::tables
package provide orpine::size 1.0

namespace eval ::orpine::size {
    namespace export size design tolerances greatest least supply_misses \
        headroom_misses tuning_misses span_choice

    namespace import ::orpine::equations::*

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Design choices that the spec file does not carry. Lengths and widths in
    # um, capacitances in F, voltages in V.
    variable design {
        pair_l          2.7
        pair_gm_id      18.0
        pair_w_max      20.0
        load_l          3.0
        loop_share      0.30
        tail_l          2.0
        tail_reserve    0.03
        headroom        0.05
        wiring          60e-15
        ground_share    0.175
        unit_w          10
        unit_l          10
        grid            0.05
        tune_margin     0.10
        sense_l         2.0
        sense_gm_id     12.0
        sense_tail      0.0625
        mirror_l        4.0
        mirror_w_min    2.5
        sense_w_min     2.0
        replica_tail    0.125
        pass_probability 0.95
        passes          6
    }

    # tune_gen keeps its hand-drawn V-to-I stage. Only the tail reference
    # width ref_w is sized, for the tuning span.
    variable tune_sizes {
        bias_w 2 bias_l 4 vi_w 4 vi_l 2 degen_w 1 degen_l 10 mirror_w 10 mirror_l 2 ref_l 8
    }
    variable tune_step 0.01

    # Tolerances of the prediction check: relative (rel), or absolute in the
    # figure's unit (abs).
    variable tolerances {
        tail_current  {rel 0.05}
        gm            {rel 0.03}
        cell_gain_db  {abs 1.0}
        f0            {rel 0.05}
        q             {rel 0.05}
        gain_db       {abs 0.2}
        dr_db         {abs 1.0}
        offset_sigma  {rel 0.25}
        supply        {rel 0.05}
        f0_ratio      {rel 0.10}
        margin        {abs 0.02}
        loop_gain_db  {abs 3.0}
        pm_deg        {abs 10.0}
        cm_error      {abs 0.015}
        cm_pole       {rel 0.25}
        vtune         {abs 0.02}
    }

    variable tables
    variable points
    array set tables {}
    array set points {}
}

# ------------------------------------------------------------------------------
# Errors and numbers
# ------------------------------------------------------------------------------

# A step that cannot be met stops the sizer with the step's name.
proc ::orpine::size::Stop {step text} {
    return -code error -errorcode [list ORPINE SIZE $step] "$step: $text"
}

proc ::orpine::size::Grid {value} {
    variable design
    set grid [dict get $design grid]
    set steps [expr {round($value / $grid)}]
    if {$steps < 1} {
        set steps 1
    }
    return [format %.2f [expr {$steps * $grid}]]
}

# The name and value of the greatest (or least) of name value pairs. The
# first of equal values wins.
proc ::orpine::size::greatest {pairs} {
    return [Extreme $pairs 1]
}

proc ::orpine::size::least {pairs} {
    return [Extreme $pairs -1]
}

proc ::orpine::size::Extreme {pairs sense} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "no name and value pairs to pick from: \"$pairs\""
    }
    set chosen ""
    foreach {name value} $pairs {
        if {![string is double -strict $value]} {
            error "value \"$value\" of $name is not a number"
        }
        if {$chosen eq "" || $sense * ($value - $best) > 0} {
            set chosen $name
            set best $value
        }
    }
    return [list $chosen $best]
}

proc ::orpine::size::design {} {
    variable design
    return $design
}

proc ::orpine::size::tolerances {} {
    variable tolerances
    return $tolerances
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

# Each table is taken once per sizing from the characterisation cache.
proc ::orpine::size::Table {context corner kind type} {
    variable tables
    set key [list [dict get $context folder] $corner $kind $type]
    if {![info exists tables($key)]} {
        set tables($key) [::orpine::char::load_table [dict get $context spec] \
            [dict get $context folder] $corner $kind $type]
    }
    return $tables($key)
}

proc ::orpine::size::Setting {context corner key} {
    return [dict get $context corners $corner $key]
}

# Device point by key (gm_id, id_w or vgs), L in um. The bisections ask the
# same points many times, so every point is kept.
proc ::orpine::size::Point {context corner type key value l vds {vsb 0}} {
    variable points
    set name [list [dict get $context folder] $corner $type $key $value $l $vds $vsb]
    if {![info exists points($name)]} {
        set table [Table $context $corner gmid $type]
        set points($name) [::orpine::gmid::lookup $table $key $value [expr {$l * 1e-6}] $vds $vsb]
    }
    return $points($name)
}

proc ::orpine::size::Gamma {context corner type gm_id l vds {vsb 0}} {
    set table [Table $context $corner noise $type]
    return [dict get [::orpine::noise::lookup $table $gm_id $l $vds $vsb] gamma]
}

# Least gm/ID at which the pair leaves the tail 0.1 V, upward in steps of 0.5
proc ::orpine::size::PairLeastGmId {context corner} {
    set vcm [dict get $context vcm]
    for {set value 4.0} {$value <= 30.0} {set value [expr {$value + 0.5}]} {
        if {![catch {PairAt $context $corner $value} point]
                && $vcm - [dict get $point vgs] >= 0.1} {
            return $value
        }
    }
    Stop tables "the pair leaves the tail no room at any gm/ID at $corner"
}

# Greatest gm/ID of the pair in its own bias, found downward in steps of 0.5
proc ::orpine::size::PairPeakGmId {context corner} {
    for {set value 40.0} {$value >= 2.0} {set value [expr {$value - 0.5}]} {
        if {![catch {PairAt $context $corner $value}]} {
            return $value
        }
    }
    Stop tables "the pair reaches no gm/ID at $corner"
}

# ------------------------------------------------------------------------------
# Device points
# ------------------------------------------------------------------------------

# Pair device at gm/ID, with its drain at vcm and its source at the tail node,
# so that VDS equals VGS and VSB is vcm less VGS.
proc ::orpine::size::PairAt {context corner gm_id} {
    return [PairSettled $context $corner gm_id $gm_id]
}

# The pair point where key (gm_id or id_w) has value, VGS settled against the
# VDS and VSB that it sets
proc ::orpine::size::PairSettled {context corner key value} {
    variable design
    set vcm [dict get $context vcm]
    set l   [dict get $design pair_l]
    set vgs 0.35
    for {set step 0} {$step < 20} {incr step} {
        set point [Point $context $corner nmos $key $value $l $vgs [expr {$vcm - $vgs}]]
        set next [dict get $point vgs]
        if {abs($next - $vgs) < 1e-6} {
            return $point
        }
        set vgs $next
    }
    Stop pair "VGS does not settle at $key $value at $corner"
}

# Pair side of width w_side (m) that gives the side transconductance gm_side
# (S). Returns the pair point with id_side and gm_side.
proc ::orpine::size::PairFor {context corner gm_side w_side} {
    variable design
    set vcm [dict get $context vcm]
    set l   [dict get $design pair_l]
    set high [PairPeakGmId $context $corner]
    set low [PairLeastGmId $context $corner]
    set gm_of [list apply {{context corner w_side gm_id} {
        set point [::orpine::size::PairAt $context $corner $gm_id]
        expr {$gm_id * $w_side * [dict get $point id_w]}
    }} $context $corner $w_side]
    if {[{*}$gm_of $high] > $gm_side} {
        Stop pair [format "gm %.4g uS a side needs gm/ID above %.1f at %s" [expr {$gm_side * 1e6}] $high $corner]
    }
    if {[{*}$gm_of $low] < $gm_side} {
        Stop pair [format "gm %.4g uS a side needs gm/ID below %.1f at %s" [expr {$gm_side * 1e6}] $low $corner]
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$gm_of $middle] > $gm_side} {
            set low $middle
        } else {
            set high $middle
        }
        if {$high - $low < 1e-6} {
            break
        }
    }
    set gm_id [expr {($low + $high) / 2.0}]
    set point [PairAt $context $corner $gm_id]
    dict set point id_side [expr {$w_side * [dict get $point id_w]}]
    dict set point gm_side [expr {$gm_id * [dict get $point id_side]}]
    return $point
}

# Pair point at the side current id_side (A)
proc ::orpine::size::PairAtCurrent {context corner id_side w_side} {
    return [PairSettled $context $corner id_w [expr {$id_side / $w_side}]]
}

proc ::orpine::size::PairGm {context corner id_side w_side} {
    set point [PairAtCurrent $context $corner $id_side $w_side]
    return [expr {[dict get $point gm_id] * $id_side}]
}

# PMOS loads of one side at the side current, source at vdd, drain at vcm
proc ::orpine::size::LoadAt {context corner id_side w_side {drain_shift 0.0}} {
    variable design
    set vsd [expr {[Setting $context $corner vdd] - [dict get $context vcm] - $drain_shift}]
    return [Point $context $corner pmos id_w [expr {$id_side / $w_side}] \
        [dict get $design load_l] $vsd]
}

proc ::orpine::size::TailAt {context corner id_tail w_tail vds} {
    variable design
    return [Point $context $corner nmos id_w [expr {$id_tail / $w_tail}] \
        [dict get $design tail_l] $vds]
}

# Diode-connected device carrying current, VDS equal to VGS
proc ::orpine::size::DiodeAt {context corner type current w l} {
    set vgs 0.5
    for {set step 0} {$step < 20} {incr step} {
        set point [Point $context $corner $type id_w [expr {$current / $w}] $l $vgs]
        set next [dict get $point vgs]
        if {abs($next - $vgs) < 1e-6} {
            return $point
        }
        set vgs $next
    }
    Stop bias "diode VGS does not settle at $corner"
}

# The pair at the signal peak: gate A up and gate B down by the peak, drain A
# down by the peak, the tail current shared. Returns VDS, VDSsat and the
# source voltage.
proc ::orpine::size::PairPeak {context corner id_tail w_side peak} {
    variable design
    set vcm [dict get $context vcm]
    set l   [dict get $design pair_l]
    set low  0.05
    set high [expr {$vcm - 0.05}]
    for {set step 0} {$step < 50} {incr step} {
        set source [expr {($low + $high) / 2.0}]
        set vds_a [expr {$vcm - $peak - $source}]
        set vds_b [expr {$vcm + $peak - $source}]
        set a [Point $context $corner nmos vgs [expr {$vcm + $peak - $source}] $l \
            [expr {max($vds_a, 0.1)}] $source]
        set b [Point $context $corner nmos vgs [expr {$vcm - $peak - $source}] $l $vds_b $source]
        set total [expr {$w_side * ([dict get $a id_w] + [dict get $b id_w])}]
        if {$total > $id_tail} {
            set low $source
        } else {
            set high $source
        }
    }
    return [dict create source $source vds $vds_a vdsat [dict get $a vdsat] \
        id_a [expr {$w_side * [dict get $a id_w]}]]
}

# Width of a device group, in m, whose saturation voltage keeps the headroom
# and the reserve at the drain voltage vds with the current, at one corner.
proc ::orpine::size::WidthForHeadroom {context corner type l current vds what} {
    variable design
    set target [expr {$vds - [dict get $design headroom] - [dict get $design tail_reserve]}]
    if {$target <= 0.0} {
        Stop headroom [format "%s has %.0f mV of VDS at %s, no room above VDSsat" $what \
            [expr {$vds * 1e3}] $corner]
    }
    # VDSsat falls as gm/ID rises. The bisection runs on gm/ID.
    set low 3.0
    set high 30.0
    while {[catch {Point $context $corner $type gm_id $high $l $vds} point]} {
        set high [expr {$high - 0.5}]
        if {$high <= $low} {
            Stop headroom "$what has no gm/ID on the table at $corner"
        }
    }
    if {[dict get $point vdsat] > $target} {
        Stop headroom [format "%s needs VDSsat %.0f mV at %s, the table reaches %.0f mV" $what \
            [expr {$target * 1e3}] $corner [expr {[dict get $point vdsat] * 1e3}]]
    }
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[catch {Point $context $corner $type gm_id $middle $l $vds} point]} {
            set low $middle
            continue
        }
        if {[dict get $point vdsat] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set point [Point $context $corner $type gm_id $high $l $vds]
    return [expr {$current / [dict get $point id_w]}]
}

# ------------------------------------------------------------------------------
# Context
# ------------------------------------------------------------------------------

proc ::orpine::size::Context {spec folder} {
    if {[::orpine::spec::kind $spec] ne "filter"} {
        error "size: [dict get $spec block] is not a filter spec"
    }
    set corners [::orpine::spec::corners $spec]
    if {![dict exists $corners tt]} {
        Stop corners "the spec has no tt corner"
    }
    set context [dict create spec $spec folder $folder corners $corners \
        vcm [dict get $spec supply vcm]]

    # The locked corners are those of the signoff limits; the others are the
    # crossings. Every corner is sized for.
    set filter [dict get $spec filter]
    set swing [dict get $filter swing_vpp]
    dict set context swing_rms [expr {$swing / (2.0 * sqrt(2.0))}]
    dict set context peak [expr {$swing / 4.0}]

    # cap_cmim unit per corner
    set nominal [dict get [Table $context tt passives all] cmim_unit]
    dict for {corner settings} $corners {
        set unit [dict get [Table $context $corner passives all] cmim_unit]
        dict set context cap_unit $corner $unit
        dict set context cap_ratio $corner [expr {$unit / $nominal}]
    }
    return $context
}

# ------------------------------------------------------------------------------
# Cell at one corner
# ------------------------------------------------------------------------------

# The cell trimmed to its transconductance gm at one corner. widths holds the
# pair side, the load side (tracking and loop units) and the two tail units,
# in m.
proc ::orpine::size::CellAt {context corner gm widths} {
    variable design
    set pair [PairFor $context $corner [expr {2.0 * $gm}] [dict get $widths pair]]
    set id_side [dict get $pair id_side]
    set id_tail [expr {2.0 * $id_side}]
    set load [LoadAt $context $corner $id_side [dict get $widths load]]
    set tail_vds [expr {[dict get $context vcm] - [dict get $pair vgs]}]
    set tail [TailAt $context $corner $id_tail [dict get $widths tail] $tail_vds]

    set gamma_pair [Gamma $context $corner nmos [dict get $pair gm_id] [dict get $design pair_l] \
        [dict get $pair vds] [dict get $pair vsb]]
    set gamma_load [Gamma $context $corner pmos [dict get $load gm_id] [dict get $design load_l] \
        [dict get $load vds]]
    set load_ratio [expr {[dict get $load gm_id] / [dict get $pair gm_id]}]
    set xi [expr {$gamma_pair + $gamma_load * $load_ratio}]
    set gain [expr {[dict get $pair gm_id] / ([dict get $pair gds_id] + [dict get $load gds_id])}]

    return [dict create gm $gm pair $pair load $load tail $tail id_side $id_side \
        id_tail $id_tail tail_vds $tail_vds gamma_pair $gamma_pair gamma_load $gamma_load \
        load_ratio $load_ratio xi $xi gain $gain gain_db [expr {20.0 * log10($gain)}]]
}

# Offset of one cell referred to its input, from the Pelgrom fit. Areas are
# those of one side in m^2.
proc ::orpine::size::CellOffset {coefficients pair_area load_area pair_gm_id load_ratio} {
    set nmos [dict get $coefficients nmos]
    set pmos [dict get $coefficients pmos]
    set terms [dict create \
        pair_vt   [expr {[dict get $nmos a_vt] / sqrt($pair_area)}] \
        load_vt   [expr {$load_ratio * [dict get $pmos a_vt] / sqrt($load_area)}] \
        pair_beta [expr {[dict get $nmos a_beta] / sqrt($pair_area) / $pair_gm_id}] \
        load_beta [expr {[dict get $pmos a_beta] / sqrt($load_area) / $pair_gm_id}]]
    set sum 0.0
    dict for {name value} $terms {
        set sum [expr {$sum + $value ** 2}]
    }
    dict set terms total [expr {sqrt($sum)}]
    return $terms
}

# Output offset of Gm1a and Gm1b. vout = scale Vos1a - Vos1b, and Gm1a has
# every width scaled, so its own offset is sigma_cell/sqrt(scale).
proc ::orpine::size::OutputOffset {sigma_cell scale} {
    return [expr {$sigma_cell * sqrt($scale + 1.0)}]
}

# Capacitance of one side of an integrating node to ground, from the drains
# of the cells that drive it and the gates on it. drivers and gates are lists
# of cell width dicts.
proc ::orpine::size::NodeCapacitance {context drivers inputs senses} {
    variable design
    set terms [dict create drains 0.0 gates 0.0 sense 0.0 wiring [dict get $design wiring]]
    foreach cell $drivers {
        set pair [dict get $cell point pair]
        set load [dict get $cell point load]
        dict set terms drains [expr {[dict get $terms drains] \
            + [dict get $cell widths pair] * [dict get $pair cdd_w] \
            + [dict get $cell widths load] * [dict get $load cdd_w]}]
    }
    foreach cell $inputs {
        set pair [dict get $cell point pair]
        dict set terms gates [expr {[dict get $terms gates] \
            + [dict get $cell widths pair] * [dict get $pair cgg_w]}]
    }
    foreach sense $senses {
        dict set terms sense [expr {[dict get $terms sense] + $sense}]
    }
    set total 0.0
    dict for {name value} $terms {
        set total [expr {$total + $value}]
    }
    dict set terms total $total
    return $terms
}

# ------------------------------------------------------------------------------
# tune_gen transfer
# ------------------------------------------------------------------------------

# The generator's output current into nbias over vtune at one corner, from a
# dc sweep of the filled template. Returns vtune, igen (A), vdd_current (A)
# and the saturation margin of every device but xmr, which works in triode.
proc ::orpine::size::TuneSweep {context corner sizes ibias folder} {
    variable root
    variable tune_step
    set spec [dict get $context spec]
    lassign [dict get $spec tuning vtune] low high
    set settings [dict get $context corners $corner]

    set path [file join $root templates tune_gen.spice]
    set channel [open $path r]
    set template [read $channel]
    close $channel
    set cell [::orpine::netlist::fill $template tune_gen $sizes {}]

    set devices {xn0a nmos xn1 nmos xmv nmos xp1 pmos xp2 pmos xnb nmos}
    set saves {}
    foreach {device type} $devices {
        foreach name {vds vdss} {
            lappend saves "@n.xgen.$device.nsg13_lv_$type\[$name\]"
        }
    }
    set text [string map [list @CELL $cell @LOW $low @HIGH $high @STEP $tune_step \
        @SAVES [join $saves] @P2 {@n.xgen.xp2.nsg13_lv_pmos[ids]}] {tune_gen sweep at one corner
* ------------------------------------------------------------------------------
* tune_gen_sweep.sp: generator current over vtune
* ------------------------------------------------------------------------------

.param vdd   = 1.2
.param ibias = 5u

.lib cornerMOSlv.lib mos_tt
.temp 27

vdd    vdd   0      {vdd}
vss    vss   0      0
iin    vdd   ibias  {ibias}
vtune  vtune 0      @LOW

@CELL

xgen   vtune ibias nbias vdd vss tune_gen

.control
set wr_singlescale
save @P2 i(vdd) @SAVES
dc vtune @LOW @HIGH @STEP
wrdata tune_sweep.txt @P2 i(vdd) @SAVES
let points = length(i(vdd))
print points
.endc

.end
}]
    set used [dict create process [dict get $settings process] temp [dict get $settings temp] \
        vdd [dict get $settings vdd] ibias $ibias]
    set text [::orpine::ngspice::prepare_text $text $folder $used tune_gen_sweep.sp]
    file mkdir $folder
    set printed [RunOnce $text $folder tune_gen_sweep points tune_sweep.txt]
    ::orpine::ngspice::check_temperature [file join $folder tune_gen_sweep.log] \
        [dict get $settings temp]

    set count [expr {2 + [llength $saves]}]
    set columns [::orpine::measure::read_columns [file join $folder tune_sweep.txt] [expr {$count + 1}]]
    set vtune [lindex $columns 0]
    set points [expr {round(($high - $low) / $tune_step) + 1}]
    if {[llength $vtune] != $points || round([dict get $printed points]) != $points} {
        Stop tuning "tune_gen sweep at $corner holds [llength $vtune] points, needs $points"
    }
    set result [dict create vtune $vtune \
        igen [lmap value [lindex $columns 1] {expr {abs($value)}}] \
        vdd_current [lmap value [lindex $columns 2] {expr {abs($value)}}]]
    set index 3
    foreach {device type} $devices {
        set vds  [lindex $columns $index]
        set vdss [lindex $columns [expr {$index + 1}]]
        dict set result margins $device [lmap a $vds b $vdss {expr {abs($a) - abs($b)}}]
        incr index 2
    }
    return $result
}

# Runs a deck in its folder, or takes the figures of the last run there when
# the deck is the same text for the same kit files and its logs and outputs
# are in place, so that size and report do not repeat the same runs.
proc ::orpine::size::RunOnce {text folder name expect outputs} {
    set deck [file join $folder $name.sp]
    set logs [list [file join $folder $name.log] [file join $folder $name.err]]
    set stamp [file join $folder kit.hash]
    set kit [::orpine::tables::kit_hash]
    set present [expr {[file readable $deck] && [file readable $stamp]}]
    if {$present} {
        set channel [open $stamp r]
        set present [expr {[string trim [read $channel]] eq $kit}]
        close $channel
    }
    foreach path [concat $logs [lmap output $outputs {file join $folder $output}]] {
        if {![file readable $path]} {
            set present 0
        }
    }
    if {$present} {
        set channel [open $deck r]
        set old [read $channel]
        close $channel
        if {$old eq "$text\n"} {
            set logged ""
            foreach path $logs {
                set channel [open $path r]
                append logged [read $channel] \n
                close $channel
            }
            if {![catch {::orpine::ngspice::parse $logged} figures]
                    && [llength [lmap figure $expect {expr {[dict exists $figures $figure] ? [continue] : $figure}}]] == 0} {
                return $figures
            }
        }
    }
    foreach output [concat $outputs kit.hash] {
        file delete [file join $folder $output]
    }
    set figures [::orpine::ngspice::run $text $folder -name $name -expect $expect]
    set channel [open $stamp w]
    puts $channel $kit
    close $channel
    return $figures
}

# Linear interpolation of ys at x over rising xs
proc ::orpine::size::Interpolate {xs ys x} {
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$x lies outside [lindex $xs 0] to [lindex $xs end]"
    }
    return [::orpine::measure::Interpolate $xs $ys $x]
}

# vtune at which the generator gives current, or "" outside the sweep
proc ::orpine::size::TrimPoint {sweep current} {
    set igen [dict get $sweep igen]
    if {$current < [lindex $igen 0] || $current > [lindex $igen end]} {
        return ""
    }
    ::orpine::measure::Increasing $igen "tune_gen current"
    return [Interpolate $igen [dict get $sweep vtune] $current]
}

# Tail current of a cell whose tail mirrors the generator current igen
# through the reference xnb, at the tail drain voltage vds.
proc ::orpine::size::TailFromGenerator {context corner igen ref_w tail_w vds} {
    variable tune_sizes
    set ref_l [dict get $tune_sizes ref_l]
    set reference [DiodeAt $context $corner nmos $igen [expr {$ref_w * 1e-6}] $ref_l]
    set tail [Point $context $corner nmos vgs [dict get $reference vgs] \
        [dict get $::orpine::size::design tail_l] $vds]
    return [expr {$tail_w * [dict get $tail id_w]}]
}

# Generator current that a tail current needs through xnb of width ref_w (um)
proc ::orpine::size::GeneratorFor {context corner id_tail ref_w tail_w vds} {
    variable tune_sizes
    set tail [TailAt $context $corner $id_tail $tail_w $vds]
    set vgs [dict get $tail vgs]
    set reference [Point $context $corner nmos vgs $vgs [dict get $tune_sizes ref_l] $vgs]
    return [expr {$ref_w * 1e-6 * [dict get $reference id_w]}]
}


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

# Returns a dict: sizes (cells and capacitors, um), figures (per corner and
# the block), predictions and steps for the report. runs is the folder of
# the sizer's own ngspice runs.
proc ::orpine::size::size {spec folder runs} {
    variable design
    variable tune_sizes

    set context [Context $spec $folder]
    set corners [dict keys [dict get $context corners]]
    set filter [dict get $spec filter]
    set f0     [dict get $filter f0]
    set q      [dict get $filter q]
    set dr_db  [dict get $filter dr_db]
    set margin [dict get $filter noise_margin_db]
    set swing  [dict get $filter swing_vpp]
    lassign [dict get $filter noise_band] fmin fmax
    set w0     [expr {2.0 * acos(-1) * $f0}]
    set n_band [biquad_noise_factor $f0 $fmin $fmax]
    set c_load [dict get [load_per_side [dict get $spec load cap] inf] cload]
    set unit   [dict get $context cap_unit tt]
    set coefficients [::orpine::char::load_mismatch $folder]
    set samples [dict get $filter offset_samples]
    set factor [offset_sigma_factor $samples [dict get $design pass_probability]]
    set sigma_limit [expr {[dict get $filter offset_3sigma] / $factor}]
    set gain_target [gain_ratio [dict get $filter gain_db]]

    # first guesses, refined pass by pass
    set xi      [dict create]
    foreach corner $corners {
        dict set xi $corner 1.6
    }
    set ratio   [c1_over_c2 $q]
    set scale   $gain_target
    set par1    0.0
    set par2    0.0
    set c2_last 0.0

    for {set pass 1} {$pass <= [dict get $design passes]} {incr pass} {

        # capacitors from the dynamic range at the worst corner
        set needs {}
        foreach corner $corners {
            set temp [Setting $context $corner temp]
            lappend needs $corner [expr {[noise_c2 [dict get $xi $corner] $temp $dr_db $swing \
                $n_band $margin] / [dict get $context cap_ratio $corner]}]
        }
        lassign [greatest $needs] worst c2_total
        set c1_total [expr {$ratio * $c2_total}]
        set gm [gm_for_w0 $w0 $c1_total $c2_total]

        # pair side from gm/ID at tt, then the offset budget
        set pair_point [PairAt $context tt [dict get $design pair_gm_id]]
        set id_side [expr {2.0 * $gm / [dict get $design pair_gm_id]}]
        set pair_side [expr {$id_side / [dict get $pair_point id_w]}]
        set pair_l [expr {[dict get $design pair_l] * 1e-6}]

        # loads and tails from headroom at the worst corner, after the trims
        set trims [dict create]
        foreach corner $corners {
            set target [expr {$gm * [dict get $context cap_ratio $corner]}]
            dict set trims $corner [PairFor $context $corner [expr {2.0 * $target}] $pair_side]
        }
        set loads {}
        set tails {}
        foreach corner $corners {
            set point [dict get $trims $corner]
            set current [dict get $point id_side]
            set vsd [expr {[Setting $context $corner vdd] - [dict get $context vcm] \
                - [dict get $context peak]}]
            lappend loads $corner [WidthForHeadroom $context $corner pmos [dict get $design load_l] \
                $current $vsd "load at $corner"]
            set vds [expr {[dict get $context vcm] - [dict get $point vgs]}]
            lappend tails $corner [WidthForHeadroom $context $corner nmos [dict get $design tail_l] \
                [expr {2.0 * $current}] $vds "tail at $corner"]
        }
        lassign [greatest $loads] load_corner load_side
        lassign [greatest $tails] tail_corner tail_width

        # The common-mode cell mirrors nbias into tails no narrower than
        # mirror_w_min, so the cell tail is widened until they are.
        set tt_point [dict get $trims tt]
        set tail_width [TailForMirrors $context [expr {2.0 * [dict get $tt_point id_side]}] \
            [expr {[dict get $context vcm] - [dict get $tt_point vgs]}] $tail_width]

        # offset: both input cells reach the output, so the budget is shared
        # by Gm1a, scaled, and Gm1b
        set load_tt [LoadAt $context tt [dict get $trims tt id_side] $load_side]
        set load_ratio [expr {[dict get $load_tt gm_id] / [dict get $trims tt gm_id]}]
        set load_l [expr {[dict get $design load_l] * 1e-6}]
        set offset [CellOffset $coefficients [expr {$pair_side * $pair_l}] \
            [expr {$load_side * $load_l}] [dict get $trims tt gm_id] $load_ratio]
        set sigma_out [OutputOffset [dict get $offset total] $scale]
        if {$sigma_out > $sigma_limit} {
            set grow [expr {($sigma_out / $sigma_limit) ** 2}]
            set pair_side [expr {$pair_side * $grow}]
            set load_side [expr {$load_side * $grow}]
            if {$pair_side / 2.0 > [dict get $design pair_w_max] * 1e-6} {
                Stop offset [format "sigma_out %.3f mV needs pair units of %.2f um, the cell\
                    allows %g um" [expr {$sigma_out * 1e3}] [expr {$pair_side / 2.0 * 1e6}] \
                    [dict get $design pair_w_max]]
            }
            foreach corner $corners {
                set target [expr {$gm * [dict get $context cap_ratio $corner]}]
                dict set trims $corner [PairFor $context $corner [expr {2.0 * $target}] $pair_side]
            }
        }

        # widths on the grid: two units a side, two tail units
        set share [dict get $design loop_share]
        set pair_w [Grid [expr {$pair_side * 1e6 / 2.0}]]
        set load_w [Grid [expr {(1.0 - $share) * $load_side * 1e6 / 2.0}]]
        set trim_w [Grid [expr {$share * $load_side * 1e6 / 2.0}]]
        set tail_w [Grid [expr {$tail_width * 1e6 / 2.0}]]
        set widths [dict create \
            pair [expr {2e-6 * $pair_w}] \
            load [expr {2e-6 * ($load_w + $trim_w)}] \
            tail [expr {2e-6 * $tail_w}]]

        # every corner at its trim
        set cells [dict create]
        foreach corner $corners {
            set target [expr {$gm * [dict get $context cap_ratio $corner]}]
            set cell [CellAt $context $corner $target $widths]
            dict set cells $corner $cell
            dict set xi $corner [dict get $cell xi]
        }

        # gain correction and Q pre-distortion from the cell gain
        set gains_db [lmap corner $corners {dict get $cells $corner gain_db}]
        set correction_db [::orpine::cellcheck::centred_correction_db $gains_db]
        set scale [expr {$gain_target * pow(10.0, $correction_db / 20.0)}]
        set gains [lmap corner $corners {dict get $cells $corner gain}]
        set gain_centre [expr {sqrt([::tcl::mathfunc::min {*}$gains] * [::tcl::mathfunc::max {*}$gains])}]
        set ratio [c_ratio_for_q $q $gain_centre 0.0]

        # parasitics at tt
        set sense_gate [SenseGate $context tt [dict get $cells tt id_tail]]
        set cell_tt [dict create widths $widths point [dict get $cells tt]]
        set cell_in [dict create widths [dict map {key value} $widths {expr {$value * $scale}}] \
            point [dict get $cells tt]]
        set node1 [NodeCapacitance $context [list $cell_in $cell_tt] [list $cell_tt] [list $sense_gate]]
        set node2 [NodeCapacitance $context [list $cell_tt $cell_tt] [list $cell_tt $cell_tt] [list $sense_gate]]
        set par1 [expr {[dict get $node1 total] / 2.0}]
        set par2 [expr {[dict get $node2 total] / 2.0}]

        # drawn capacitors in whole units
        set c1_drawn [expr {$c1_total - $par1}]
        set c2_drawn [expr {$c2_total - $par2 - $c_load}]
        if {$c2_drawn <= 0.0 || $c1_drawn <= 0.0} {
            Stop capacitors "the parasitics exceed the capacitance that the noise needs"
        }
        set array1 [Units $c1_drawn $unit]
        set array2 [Units $c2_drawn $unit]
        set c1_actual [expr {[dict get $array1 value] + $par1}]
        set c2_actual [expr {[dict get $array2 value] + $par2 + $c_load}]

        if {abs($c2_total - $c2_last) < 1e-4 * $c2_total} {
            break
        }
        set c2_last $c2_total
    }

    set result [dict create context $context w0 $w0 n_band $n_band worst $worst \
        c1_total $c1_total c2_total $c2_total c1_actual $c1_actual c2_actual $c2_actual \
        par1 $par1 par2 $par2 node1 $node1 node2 $node2 array1 $array1 array2 $array2 \
        c_load $c_load unit $unit ratio $ratio scale $scale correction_db $correction_db \
        gain_centre $gain_centre offset $offset factor $factor sigma_limit $sigma_limit \
        coefficients $coefficients widths $widths passes $pass \
        load_corner $load_corner tail_corner $tail_corner \
        pair_w $pair_w load_w $load_w trim_w $trim_w tail_w $tail_w]

    # final trims at the drawn capacitors
    set gm [gm_for_w0 $w0 $c1_actual $c2_actual]
    dict set result gm $gm
    dict set result gm_design [gm_for_w0 $w0 $c1_total $c2_total]
    set cells [dict create]
    foreach corner $corners {
        set cell [CellAt $context $corner [Target $result $corner inf] $widths]
        dict set cells $corner [CellAt $context $corner \
            [Target $result $corner [dict get $cell gain]] $widths]
    }
    dict set result cells $cells
    set offset [CellOffset $coefficients [expr {[dict get $widths pair] * $pair_l}] \
        [expr {[dict get $widths load] * $load_l}] [dict get $cells tt pair gm_id] \
        [dict get $cells tt load_ratio]]
    dict set result offset $offset
    dict set result sigma_out [OutputOffset [dict get $offset total] $scale]

    set result [Tuning $result $runs]
    set result [Cmfb $result $runs]
    set result [Headroom $result]
    set result [Filter $result]
    set result [Supply $result]
    set result [Sizes $result]
    set result [Predictions $result]
    return $result
}

# Drawn capacitance in cap_cmim units: a floating part of an even count and a
# part to vss on each side, which holds the ground share of the differential
# value.
proc ::orpine::size::Units {drawn unit} {
    variable design
    set count [expr {$drawn / $unit}]
    set share [expr {round(2.0 * [dict get $design ground_share] * $count)}]

    # The floating count moves in steps of two, so the ground count may move
    # by one from its share to land on the nearest unit.
    set best ""
    foreach ground [list $share [expr {$share - 1}] [expr {$share + 1}]] {
        if {$ground < 1} {
            continue
        }
        set floating [expr {2 * round(($count - $ground / 2.0) / 2.0)}]
        if {$floating < 2} {
            continue
        }
        set error [expr {abs($floating + $ground / 2.0 - $count)}]
        if {$best eq "" || $error < $best - 1e-9} {
            set best $error
            set chosen [list $floating $ground]
        }
    }
    if {$best eq ""} {
        Stop capacitors "fewer than two floating units"
    }
    lassign $chosen floating ground
    return [dict create floating $floating ground $ground \
        value [expr {$unit * ($floating + $ground / 2.0)}]]
}

# Gate capacitance of one common-mode sense device on a node, at its share
# of the mirrored sense tail. Its source sits about 0.35 V below vcm and its
# drain near 0.3 V above its source.
proc ::orpine::size::SenseGate {context corner id_tail} {
    variable design
    set sense [expr {max([SenseWidth $context $id_tail], [dict get $design sense_w_min] * 1e-6)}]
    set current [expr {[dict get $design sense_tail] * $id_tail / 2.0}]
    set point [Point $context $corner nmos id_w [expr {$current / $sense}] \
        [dict get $design sense_l] 0.3 [expr {[dict get $context vcm] - 0.35}]]
    return [expr {$sense * [dict get $point cgg_w]}]
}

# Sense device width, in m, at its gm/ID and half its tail at tt
proc ::orpine::size::SenseWidth {context id_tail} {
    variable design
    set current [expr {[dict get $design sense_tail] * $id_tail / 2.0}]
    set point [Point $context tt nmos gm_id [dict get $design sense_gm_id] \
        [dict get $design sense_l] 0.3 0.4]
    return [expr {$current / [dict get $point id_w]}]
}

# ------------------------------------------------------------------------------
# Tuning span
# ------------------------------------------------------------------------------

# The tail need of every corner and of the tt spread ends against the floor
# and the ceiling of tune_gen at both ends of the ibias tolerance. xnb's width
# is chosen so that the least margins at the floor and at the ceiling are
# equal in ratio.
proc ::orpine::size::Tuning {result runs} {
    variable design
    variable tune_sizes
    set context [dict get $result context]
    set spec    [dict get $context spec]
    set corners [dict keys [dict get $context corners]]
    set widths  [dict get $result widths]
    set tail    [dict get $widths tail]
    set gm      [dict get $result gm]
    set spread  [dict get $spec tuning spread]
    set ibias   [dict get $spec supply ibias]
    set tolerance [dict get $spec supply ibias_tolerance]
    set ibias_low  [expr {$ibias * (1.0 - $tolerance)}]
    set ibias_high [expr {$ibias * (1.0 + $tolerance)}]
    set required [expr {1.0 + [dict get $design tune_margin]}]

    # needs: corner, tail current, tail VDS and which ends bind
    set needs {}
    foreach corner $corners {
        set cell [dict get $result cells $corner]
        lappend needs [list $corner $corner [dict get $cell id_tail] [dict get $cell tail_vds] \
            [dict get $cell gm] both]
    }
    foreach {name factor end} [list tune_low [expr {1.0 / (1.0 + $spread)}] floor \
            tune_high [expr {1.0 / (1.0 - $spread)}] ceiling] {
        set cell [CellAt $context tt [expr {$gm * $factor}] $widths]
        lappend needs [list $name tt [dict get $cell id_tail] [dict get $cell tail_vds] \
            [dict get $cell gm] $end]
        dict set result spread_cells $name $cell
    }

    # sweeps at both ibias ends, then at the chosen width
    set ref_w 10.0
    foreach round {first chosen} {
        set sizes [dict merge $tune_sizes [dict create ref_w $ref_w]]
        set sweeps [dict create]
        foreach corner $corners {
            foreach {end current} [list low $ibias_low high $ibias_high] {
                dict set sweeps $corner $end [TuneSweep $context $corner $sizes $current \
                    [file join $runs tune_gen $round ${corner}_$end]]
            }
        }
        dict set sweeps tt nominal [TuneSweep $context tt $sizes $ibias \
            [file join $runs tune_gen $round tt_nominal]]

        set rows {}
        set floors {}
        set ceilings {}
        foreach need $needs {
            lassign $need name corner id_tail vds target ends
            set igen [GeneratorFor $context $corner $id_tail $ref_w $tail $vds]
            set floor   [lindex [dict get $sweeps $corner high igen] 0]
            set ceiling [lindex [dict get $sweeps $corner low igen] end]
            set above [expr {$igen / $floor}]
            set below [expr {$ceiling / $igen}]
            lappend rows [dict create name $name corner $corner id_tail $id_tail igen $igen \
                floor $floor ceiling $ceiling floor_ratio $above ceiling_ratio $below \
                ends $ends target $target]
            if {$ends in {both floor}} {
                lappend floors $name $above
            }
            if {$ends in {both ceiling}} {
                lappend ceilings $name $below
            }
        }
        lassign [least $floors] floor_name least_floor
        lassign [least $ceilings] ceiling_name least_ceiling
        if {$round eq "first"} {
            set ref_w [Grid [expr {$ref_w * [span_choice $floors $ceilings $required $tolerance]}]]
        }
    }

    # Gm at the ends, with the pair at the tail current they give
    set margins {}
    foreach row $rows {
        set corner [dict get $row corner]
        set cell [dict get $result cells $corner]
        set vds [dict get $cell tail_vds]
        foreach {end igen} [list floor [dict get $row floor] ceiling [dict get $row ceiling]] {
            set id_tail [TailFromGenerator $context $corner $igen $ref_w $tail $vds]
            set gm_end [expr {[PairGm $context $corner [expr {$id_tail / 2.0}] [dict get $widths pair]] / 2.0}]
            dict set row gm_$end [expr {$gm_end / [dict get $row target]}]
        }
        dict set row vtune_low  [TrimPoint [dict get $sweeps $corner low] [dict get $row igen]]
        dict set row vtune_high [TrimPoint [dict get $sweeps $corner high] [dict get $row igen]]
        lappend margins $row
    }

    # tt at nominal ibias: the ends of vtune and the trim
    set nominal [dict get $sweeps tt nominal]
    set cell [dict get $result cells tt]
    set ends [dict create]
    foreach {end index} {low 0 high end} {
        set igen [lindex [dict get $nominal igen] $index]
        set id_tail [TailFromGenerator $context tt $igen $ref_w $tail [dict get $cell tail_vds]]
        set gm_end [expr {[PairGm $context tt [expr {$id_tail / 2.0}] [dict get $widths pair]] / 2.0}]
        dict set ends $end [dict create igen $igen id_tail $id_tail gm $gm_end \
            ratio [expr {$gm_end / [dict get $cell gm]}]]
    }
    set igen_trim [GeneratorFor $context tt [dict get $cell id_tail] $ref_w $tail [dict get $cell tail_vds]]

    # with C2 halved, the ff_cold trim needs Gm lower by sqrt(C2'/C2)
    set halved ""
    if {[dict exists $result cells ff_cold]} {
        set c2 [dict get $result c2_actual]
        set c2_half [expr {$c2 - [dict get $result array2 value] / 2.0}]
        set need [expr {sqrt($c2_half / $c2)}]
        foreach row $margins {
            if {[dict get $row name] eq "ff_cold"} {
                set halved [dict create need $need floor_low [dict get $row gm_floor]]
            }
        }
    }

    dict set result tuning [dict create ref_w $ref_w ibias_low $ibias_low ibias_high $ibias_high \
        least_floor [list $floor_name $least_floor] least_ceiling [list $ceiling_name $least_ceiling] \
        required $required rows $margins sweeps $sweeps ends $ends igen_trim $igen_trim \
        vtune_trim [TrimPoint $nominal $igen_trim] halved $halved]
    return $result
}

# ------------------------------------------------------------------------------
# Headroom
# ------------------------------------------------------------------------------

# Margin of every cell device above VDSsat + headroom, at the trim of every
# corner, at the signal peak, and at the vtune ends at tt. The tune_gen margins
# come from its sweep at the trim, and xmr, in triode by design, is left out.
proc ::orpine::size::Headroom {result} {
    variable design
    set context [dict get $result context]
    set widths  [dict get $result widths]
    set peak    [dict get $context peak]
    set limit   [dict get $design headroom]
    set tuning  [dict get $result tuning]

    set cases {}
    dict for {corner cell} [dict get $result cells] {
        lappend cases [list $corner $corner [dict get $cell id_tail] trim]
    }
    foreach end {low high} {
        lappend cases [list tt tt_vtune_$end [dict get $tuning ends $end id_tail] $end]
    }

    set rows {}
    foreach case $cases {
        lassign $case corner name id_tail kind
        set id_side [expr {$id_tail / 2.0}]
        set pair [PairAtCurrent $context $corner $id_side [dict get $widths pair]]
        set vcm [dict get $context vcm]
        set tail_vds [expr {$vcm - [dict get $pair vgs]}]
        set tail [TailAt $context $corner $id_tail [dict get $widths tail] $tail_vds]
        set load [LoadAt $context $corner $id_side [dict get $widths load]]
        set load_peak [LoadAt $context $corner $id_side [dict get $widths load] $peak]
        set at_peak [PairPeak $context $corner $id_tail [dict get $widths pair] $peak]
        set tail_peak [TailAt $context $corner $id_tail [dict get $widths tail] [dict get $at_peak source]]

        set margins [dict create \
            pair      [expr {[dict get $pair vds] - [dict get $pair vdsat] - $limit}] \
            pair_peak [expr {[dict get $at_peak vds] - [dict get $at_peak vdsat] - $limit}] \
            load      [expr {[dict get $load vds] - [dict get $load vdsat] - $limit}] \
            load_peak [expr {[dict get $load_peak vds] - [dict get $load_peak vdsat] - $limit}] \
            tail      [expr {$tail_vds - [dict get $tail vdsat] - $limit}] \
            tail_peak [expr {[dict get $at_peak source] - [dict get $tail_peak vdsat] - $limit}]]

        set margins [dict merge $margins [CmfbMargins $result $corner $id_tail $tail $tail_vds]]

        # tune_gen at the trim, from the sweep at nominal ibias at tt and the
        # worse of both ibias ends elsewhere
        set ends [expr {$corner eq "tt" ? "nominal" : "low high"}]
        set vtune ""
        foreach end $ends {
            set sweep [dict get $tuning sweeps $corner $end]
            switch -- $kind {
                low  {set at [lindex [dict get $sweep vtune] 0]}
                high {set at [lindex [dict get $sweep vtune] end]}
                default {
                    set at ""
                    foreach row [dict get $tuning rows] {
                        if {[dict get $row name] eq $corner} {
                            set at [TrimPoint $sweep [dict get $row igen]]
                        }
                    }
                }
            }
            if {$at eq ""} {
                continue
            }
            set vtune $at
            dict for {device values} [dict get $sweep margins] {
                set margin [expr {[Interpolate [dict get $sweep vtune] $values $at] - $limit}]
                if {![dict exists $margins $device] || $margin < [dict get $margins $device]} {
                    dict set margins $device $margin
                }
            }
        }
        set least [lindex [least $margins] 0]
        lappend rows [dict create corner $corner name $name id_tail $id_tail vtune $vtune \
            margins $margins least $least]
    }
    dict set result headroom $rows
    return $result
}

# Capacitors of both nodes at a corner: the drawn units at the corner's
# cap_cmim, the parasitics and, on the output, the load
proc ::orpine::size::Capacitors {result corner} {
    set ratio [dict get $result context cap_ratio $corner]
    set c1 [expr {[dict get $result array1 value] * $ratio + [dict get $result par1]}]
    set c2 [expr {[dict get $result array2 value] * $ratio + [dict get $result par2] \
        + [dict get $result c_load]}]
    return [list $c1 $c2]
}

# Cell Gm that puts the -90 degree point at f0 at a corner. With cells of
# gain A on both nodes, w0^2 C1 C2 = Gm^2 (1 + 2/A + 4/A^2).
proc ::orpine::size::Target {result corner gain} {
    lassign [Capacitors $result $corner] c1 c2
    set gm [gm_for_w0 [dict get $result w0] $c1 $c2]
    if {$gain eq "inf"} {
        return $gm
    }
    return [expr {$gm / sqrt(1.0 + 2.0 / $gain + 4.0 / $gain ** 2)}]
}

# ------------------------------------------------------------------------------
# Filter figures
# ------------------------------------------------------------------------------

# Q, passband gain and dynamic range at the trim of every corner, and the
# error in f0 and Q that the rounding to whole units leaves before the trim
proc ::orpine::size::Filter {result} {
    set context [dict get $result context]
    set spec    [dict get $context spec]
    set scale   [dict get $result scale]
    set swing_rms [dict get $context swing_rms]
    set rows {}
    dict for {corner cell} [dict get $result cells] {
        lassign [Capacitors $result $corner] c1 c2
        set gm [dict get $cell gm]
        set go [expr {$gm / [dict get $cell gain]}]
        set input [dict get $result cmfb mirrors $corner input]
        set loaded [biquad_loaded [expr {$input * $gm}] $gm $gm $gm $go $c1 $c2 0.0 0.0]
        set temp [Setting $context $corner temp]
        set noise [expr {sqrt([dict get $result n_band] * [dict get $cell xi] * [kt $temp] / $c2)}]
        lappend rows [dict create corner $corner c1 $c1 c2 $c2 gm $gm input $input \
            f0 [dict get $loaded f0] q [dict get $loaded q] \
            gain_db [expr {20.0 * log10([dict get $loaded dc_gain])}] \
            noise $noise dr_db [expr {20.0 * log10($swing_rms / $noise)}]]
    }
    set c1_total [dict get $result c1_total]
    set c2_total [dict get $result c2_total]
    set c1_actual [dict get $result c1_actual]
    set c2_actual [dict get $result c2_actual]
    dict set result filter $rows
    dict set result rounding [dict create \
        f0 [expr {sqrt($c1_total * $c2_total / ($c1_actual * $c2_actual)) - 1.0}] \
        q  [expr {sqrt(($c2_actual / $c1_actual) / ($c2_total / $c1_total)) - 1.0}]]
    return $result
}

# ------------------------------------------------------------------------------
# Common-mode feedback sizes
# ------------------------------------------------------------------------------

# The sense tails and the replica are mirrored from nbias, so their currents
# follow the cell tail as fractions of it. They are longer than the cell
# tail, because a narrow device of the tail's length carries less than its
# width ratio, so each width comes from the tables at the tt tail VGS. The
# master sets the loop units and the replica the tracking units at the
# loads' current density. One cmfb serves both node pairs, so the v1 loop
# also takes up the larger tracking current of Gm1a.
proc ::orpine::size::Cmfb {result runs} {
    variable design
    set context [dict get $result context]
    set share   [dict get $design loop_share]
    set sense   [dict get $design sense_tail]
    set replica [dict get $design replica_tail]
    set cell    [dict get $result cells tt]
    set id_tail [dict get $cell id_tail]
    set vgs     [dict get $cell tail vgs]
    set vds     [dict get $cell tail_vds]
    # The tables hold 10 um fingers and know nothing of the narrow-width
    # shift of VT, so the cell tail is wide enough that no mirror is
    # narrower than mirror_w_min at mirror_l (TailForMirrors).
    set mirror_l [dict get $design mirror_l]
    set point [Point $context tt nmos vgs $vgs $mirror_l $vds]
    set sizes [dict create \
        sense_w        [Grid [expr {max([SenseWidth $context $id_tail] * 1e6, [dict get $design sense_w_min])}]] \
        sense_l        [format %.2f [dict get $design sense_l]] \
        sense_tail_w   [Grid [expr {$sense * $id_tail / [dict get $point id_w] * 1e6}]] \
        sense_tail_l   [format %.2f $mirror_l] \
        master_w       [Grid [expr {[dict get $result trim_w] * 4.0 * $sense / $share}]] \
        load_l         [format %.2f [dict get $design load_l]] \
        replica_w      [Grid [expr {[dict get $result load_w] * 4.0 * $replica / (1.0 - $share)}]] \
        replica_tail_w [Grid [expr {$replica * $id_tail / [dict get $point id_w] * 1e6}]] \
        replica_tail_l [format %.2f $mirror_l]]

    # Narrow mirrors in weak inversion carry well below what the 10 um
    # tables give (a 2.5/4 sense tail about 40 % less at tt), so their widths
    # are set from operating points of the mirrors themselves, twice.
    # Gm1a's tail is set the same way, to the gain correction. Its ratio to
    # the cell tail drifts over the corners, so the correction is centred
    # again on the passband errors with the drift, and the tails set anew.
    set input_w [Grid [expr {[dict get $result tail_w] * [dict get $result scale]}]]
    foreach pass {1 2} {
        set targets [dict create sense $sense replica $replica input [dict get $result scale]]
        foreach round {1 2 3} {
            set ratios [MirrorRun $result tt $sizes $input_w [file join $runs mirrors tt_${pass}_$round]]
            foreach {name key} {sense sense_tail_w replica replica_tail_w} {
                dict set sizes $key [Grid [expr {[dict get $sizes $key] \
                    * [dict get $targets $name] / [dict get $ratios $name]}]]
            }
            set input_w [Grid [expr {$input_w * [dict get $targets input] / [dict get $ratios input]}]]
        }
        set mirrors [dict create]
        dict for {corner corner_cell} [dict get $result cells] {
            dict set mirrors $corner [MirrorRun $result $corner $sizes $input_w \
                [file join $runs mirrors $corner]]
        }
        set errors {}
        dict for {corner corner_cell} [dict get $result cells] {
            lappend errors [expr {[::orpine::cellcheck::passband_gain_db [dict get $corner_cell gain_db]] \
                + 20.0 * log10([dict get $mirrors $corner input] / [dict get $mirrors tt input])}]
        }
        set centre [expr {-([::tcl::mathfunc::min {*}$errors] + [::tcl::mathfunc::max {*}$errors]) / 2.0}]
        set target [expr {[gain_ratio [dict get $context spec filter gain_db]] * pow(10.0, $centre / 20.0)}]
        dict set result correction_db $centre
        if {abs($target / [dict get $result scale] - 1.0) < 1e-3} {
            dict set result scale $target
            break
        }
        dict set result scale $target
    }
    dict set result input_tail_w $input_w
    dict set result cmfb [dict create sizes $sizes mirrors $mirrors \
        current_ratio [expr {2.0 * $sense + $replica}]]

    # both loops at every trim and at the vtune ends at tt
    set cases {}
    dict for {corner cell} [dict get $result cells] {
        lappend cases $corner $corner [dict get $cell id_tail]
    }
    foreach end {low high} {
        lappend cases tt_vtune_$end tt [dict get $result tuning ends $end id_tail]
    }
    set loops {}
    set points [dict create]
    foreach {name corner id_tail} $cases {
        set both [dict create]
        foreach loop {v1 out} {
            dict set both $loop [LoopInputs $result $corner $id_tail $loop]
        }
        foreach loop {v1 out} other {out v1} {
            set inputs [dict get $both $loop]
            dict set inputs g_out [CoupledConductance $inputs [dict get $both $other]]
            set figures [::orpine::cmfb::loop [dict remove $inputs i_load mismatch g_cm]]
            set error [::orpine::cmfb::correction [dict create \
                loop_gm [dict get $figures loop_gm] g_out [dict get $inputs g_out] \
                i_load [dict get $inputs i_load] share_design $share \
                mismatch [dict get $inputs mismatch]]]
            set row [dict merge [dict create case $name corner $name loop $loop \
                mismatch [dict get $inputs mismatch]] $figures $error]
            lappend loops $row
            dict set points $name/$loop [dict create pm_deg [dict get $figures pm_deg] \
                loop_gain_db [dict get $figures loop_gain_db] \
                cm_error_v [dict get $error cm_error_v] share [dict get $error share]]
        }
    }
    dict set result cmfb loops $loops
    dict set result cmfb check [::orpine::cmfb::check $points $share]
    return $result
}

# Conductance of a node pair to its common mode with the other loop closed.
# A common-mode step on one pair moves the tail current of the cell that it
# drives (Gm2a from v1, Gm1b from the output) by g_cm, the other pair moves
# against it by that over its conductance with its loop closed, and the cell
# that it drives back returns g_cm of that. The path is positive feedback,
# so it takes conductance off the pair.
proc ::orpine::size::CoupledConductance {inputs other} {
    set other_loop [::orpine::cmfb::loop [dict remove $other i_load mismatch g_cm]]
    set held [expr {[dict get $other g_out] + [dict get $other_loop loop_gm]}]
    set coupled [expr {[dict get $inputs g_out] - [dict get $inputs g_cm] * [dict get $other g_cm] / $held}]
    if {$coupled <= 0.0} {
        error [format "common-mode conductance %.3g S with the other loop closed is not positive" $coupled]
    }
    return $coupled
}

# Least cell tail width, from least on, at which the narrower of the sense
# tail and the replica tail at mirror_l is mirror_w_min wide at tt. A wider
# tail runs at a lower VGS, where the mirrors need more width.
proc ::orpine::size::TailForMirrors {context id_tail vds least} {
    variable design
    set fraction [expr {min([dict get $design sense_tail], [dict get $design replica_tail])}]
    set wanted [expr {([dict get $design mirror_w_min] + [dict get $design grid]) * 1e-6}]
    set width_of [list apply {{context id_tail vds fraction tail_w} {
        set tail [::orpine::size::TailAt $context tt $id_tail $tail_w $vds]
        set mirror [::orpine::size::Point $context tt nmos vgs [dict get $tail vgs] \
            [dict get $::orpine::size::design mirror_l] $vds]
        expr {$fraction * $id_tail / [dict get $mirror id_w]}
    }} $context $id_tail $vds $fraction]
    if {[{*}$width_of $least] >= $wanted} {
        return $least
    }
    set low $least
    set high [expr {$least * 2.0}]
    while {[{*}$width_of $high] < $wanted} {
        set low $high
        set high [expr {$high * 2.0}]
        if {$high > 1e-3} {
            Stop tail "no cell tail width gives mirrors of [dict get $design mirror_w_min] um"
        }
    }
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$width_of $middle] < $wanted} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

# The mirrors of nbias and pbias from one operating point at a corner, with
# the gates of the tails at the cell tail's VGS from the tables and every
# drain at the voltage that it sees in the block. Returns the sense and
# replica tails over the cell tail, Gm1a's tail over the cell tail, and the
# current of a tracking unit of each cell over its share of that cell's tail.
# The tables hold one 10 um finger, and ID/W moves with the width by up to
# 10 % at these sizes, so the ratios are taken from the devices as drawn.
proc ::orpine::size::MirrorRun {result corner sizes input_w folder} {
    variable design
    set context  [dict get $result context]
    set settings [dict get $context corners $corner]
    set cell     [dict get $result cells $corner]
    set share    [dict get $result trim_w]
    set share    [expr {$share / ([dict get $result load_w] + $share)}]
    set vdd      [dict get $settings vdd]
    set scale    [dict get $result scale]
    set um {value {format %.3fu $value}}
    set text [string map [list \
        @VGS [format %.6f [dict get $cell tail vgs]] @VDS [format %.6f [dict get $cell tail_vds]] \
        @VCM [format %.6f [dict get $context vcm]] @SHARE [format %.6f $share] \
        @TW [apply $um [dict get $result tail_w]] @TIW [apply $um $input_w] \
        @TL [apply $um [dict get $design tail_l]] \
        @SW [apply $um [dict get $sizes sense_tail_w]] @SL [apply $um [dict get $sizes sense_tail_l]] \
        @RW [apply $um [dict get $sizes replica_tail_w]] @RL [apply $um [dict get $sizes replica_tail_l]] \
        @PW [apply $um [dict get $sizes replica_w]] @LL [apply $um [dict get $sizes load_l]] \
        @LW [apply $um [dict get $result load_w]] \
        @LIW [apply $um [Grid [expr {[dict get $result load_w] * $scale}]]]] \
        {mirror ratios of the cells and the common-mode cell at one corner
* ------------------------------------------------------------------------------
* mirrors.sp: nbias and pbias mirrors against one cell tail unit
* ------------------------------------------------------------------------------

.param vdd = 1.2

.lib cornerMOSlv.lib mos_tt
.temp 27

vdd    vdd   0     {vdd}
vg     nbias 0     @VGS
vt     dt    0     @VDS
vti    dti   0     @VDS
vs     ds    0     @VDS
vc     dc    0     @VCM
vci    dci   0     @VCM

* tails on nbias: gm_cell, gm_cell_in, sense, replica into its diode
xt     dt    nbias 0     0     sg13_lv_nmos w=@TW l=@TL ng=1
xti    dti   nbias 0     0     sg13_lv_nmos w=@TIW l=@TL ng=1
xs     ds    nbias 0     0     sg13_lv_nmos w=@SW l=@SL ng=1
xr     pbias nbias 0     0     sg13_lv_nmos w=@RW l=@RL ng=1
vddr   vddr  0     {vdd}
xr1    pbias pbias vddr  vddr  sg13_lv_pmos w=@PW l=@LL ng=1

* tracking units of both cells on pbias, drains at vcm
xc     dc    pbias vdd   vdd   sg13_lv_pmos w=@LW l=@LL ng=1
xci    dci   pbias vdd   vdd   sg13_lv_pmos w=@LIW l=@LL ng=1

.control
op
let tail     = 2*abs(i(vt))
let tail_in  = 2*abs(i(vti))
let sense    = abs(i(vs))/tail
let replica  = abs(i(vddr))/tail
let input    = tail_in/tail
let track    = abs(i(vc))/((1 - @SHARE)*tail/4)
let track_in = abs(i(vci))/((1 - @SHARE)*tail_in/4)
print sense replica input track track_in
.endc

.end
}]
    set used [dict create process [dict get $settings process] temp [dict get $settings temp] vdd $vdd]
    set text [::orpine::ngspice::prepare_text $text $folder $used mirrors.sp]
    set names {sense replica input track track_in}
    set figures [RunOnce $text $folder mirrors $names {}]
    ::orpine::ngspice::check_temperature [file join $folder mirrors.log] [dict get $settings temp]
    set ratios [dict create]
    foreach name $names {
        set value [::orpine::ngspice::figure $figures $name]
        if {$value <= 0.0} {
            Stop cmfb "the mirror run gives $name $value at $corner"
        }
        dict set ratios $name $value
    }
    return $ratios
}

# Margins of the common-mode cell's mirrors and sense devices at a cell tail
# current, with the outputs at vcm. The sense drains sit at net cmfb, one
# master VSG below vdd, and the replica tail's drain one replica VSG below.
proc ::orpine::size::CmfbMargins {result corner id_tail tail tail_vds} {
    variable design
    set context [dict get $result context]
    set sizes   [dict get $result cmfb sizes]
    set limit   [dict get $design headroom]
    set vdd     [Setting $context $corner vdd]
    set vcm     [dict get $context vcm]
    set mirror_l [dict get $sizes sense_tail_l]
    set ratios [dict get $result cmfb mirrors $corner]
    set sense_current [expr {[dict get $ratios sense] * $id_tail}]
    set replica_current [expr {[dict get $ratios replica] * $id_tail}]
    set master [DiodeAt $context $corner pmos $sense_current \
        [expr {[dict get $sizes master_w] * 1e-6}] [dict get $sizes load_l]]
    set replica [DiodeAt $context $corner pmos $replica_current \
        [expr {[dict get $sizes replica_w] * 1e-6}] [dict get $sizes load_l]]
    set density [expr {$sense_current / 2.0 / ([dict get $sizes sense_w] * 1e-6)}]

    # sense source and drain, settled together
    set vgs 0.4
    set vds 0.3
    for {set step 0} {$step < 20} {incr step} {
        set sense [Point $context $corner nmos id_w $density [dict get $sizes sense_l] $vds \
            [expr {$vcm - $vgs}]]
        set vgs [dict get $sense vgs]
        set vds [expr {max($vdd - [dict get $master vgs] - ($vcm - $vgs), 0.1)}]
    }
    set source [expr {$vcm - $vgs}]
    set sense_tail [Point $context $corner nmos vgs [dict get $tail vgs] $mirror_l [expr {max($source, 0.1)}]]
    set replica_vds [expr {$vdd - [dict get $replica vgs]}]
    set replica_tail [Point $context $corner nmos vgs [dict get $tail vgs] $mirror_l $replica_vds]
    return [dict create \
        sense        [expr {$vds - [dict get $sense vdsat] - $limit}] \
        sense_tail   [expr {$source - [dict get $sense_tail vdsat] - $limit}] \
        replica_tail [expr {$replica_vds - [dict get $replica_tail vdsat] - $limit}]]
}

# Model inputs of one common-mode loop from the tables, after the probe study
# of the cmfb note: the sense and master points at the mirrored currents, the
# loads' and pairs' conductance to the common mode, and the capacitances of
# the nodes, of net cmfb and of a sense-tail node.
proc ::orpine::size::LoopInputs {result corner id_tail loop} {
    variable design
    set context [dict get $result context]
    set widths  [dict get $result widths]
    set sizes   [dict get $result cmfb sizes]
    set scale   [dict get $result scale]
    set vdd     [Setting $context $corner vdd]
    set vcm     [dict get $context vcm]
    set share   [expr {[dict get $result trim_w] / ([dict get $result load_w] + [dict get $result trim_w])}]
    set ratio   [dict get $result context cap_ratio $corner]

    # cells on the node pair, with the input cell scaled
    if {$loop eq "v1"} {
        set cells [list [dict get $result cmfb mirrors $corner input] 0 1.0 0]
    } else {
        set cells [list 1.0 0 1.0 1]
    }
    set load_current 0.0
    set g_out 0.0
    set drains 0.0
    set inputs_moving 0.0
    set g_cm 0.0
    foreach {factor moving} $cells {
        set current [expr {$factor * $id_tail}]
        set pair_side [expr {$factor * [dict get $widths pair]}]
        set pair [PairAtCurrent $context $corner [expr {$current / 2.0}] $pair_side]
        set load [LoadAt $context $corner [expr {$current / 2.0}] [expr {$factor * [dict get $widths load]}]]
        set tail [TailAt $context $corner $current [expr {$factor * [dict get $widths tail]}] \
            [expr {$vcm - [dict get $pair vgs]}]]
        set load_current [expr {$load_current + $current}]
        set gm  [expr {[dict get $pair gm_id] * $current}]
        set gds [expr {[dict get $pair gds_id] * $current}]
        set gmb [expr {[BodyGm $context $corner $pair] * $current}]
        set g_tail [expr {[dict get $tail gds_id] * $current}]
        set driven [expr {$moving ? $gm + $gds : $gds}]
        set g_out [expr {$g_out + $g_tail * $driven / ($gm + $gmb + $gds + $g_tail)}]
        # The path to the other loop runs through a cell of factor 1 (Gm2a
        # from v1, Gm1b from the output), with its drains held.
        if {$factor == 1.0} {
            set g_cm [expr {$g_tail * $gm / ($gm + $gmb + $gds + $g_tail)}]
        }
        set g_out [expr {$g_out + [dict get $load gds_id] * $current}]
        set drains [expr {$drains + $pair_side * [dict get $pair cdd_w] \
            + $factor * [dict get $widths load] * [dict get $load cdd_w]}]
        if {$moving} {
            set inputs_moving [expr {$inputs_moving + 2.0 * $pair_side * [dict get $pair cgg_w]}]
        }
    }

    # sense pair and master at the mirrored currents
    set mirror [Point $context $corner nmos vgs [dict get $tail vgs] [dict get $sizes sense_tail_l] \
        [expr {$vcm - [dict get $pair vgs]}]]
    set ratios [dict get $result cmfb mirrors $corner]
    set sense_current [expr {[dict get $ratios sense] * $id_tail}]
    set sense [Point $context $corner nmos id_w \
        [expr {$sense_current / 2.0 / ([dict get $sizes sense_w] * 1e-6)}] [dict get $sizes sense_l] 0.3 0.3]
    set master [DiodeAt $context $corner pmos $sense_current \
        [expr {[dict get $sizes master_w] * 1e-6}] [dict get $sizes load_l]]
    set gm_sense [expr {[dict get $sense gm_id] * $sense_current / 2.0}]
    set g_master [expr {([dict get $master gm_id] + [dict get $master gds_id] \
        + [dict get $sense gds_id]) * $sense_current}]
    set gm_loop [expr {[dict get $load gm_id] * $share * $load_current}]

    # capacitances
    set unit [expr {[dict get $result unit] * $ratio}]
    set array [dict get $result [expr {$loop eq "v1" ? "array1" : "array2"}]]
    set sense_gate [expr {[dict get $sizes sense_w] * 1e-6 * [dict get $sense cgg_w]}]
    set c_node [expr {2.0 * [dict get $array ground] * $unit + $drains * 2.0 + 2.0 * $sense_gate \
        + $inputs_moving + ($loop eq "out" ? 2.0 * [dict get $context spec load cap] : 0.0)}]
    set trim_gates [expr {8.0 * [dict get $result trim_w] * 1e-6 * [dict get $load cgg_w] \
        * ($loop eq "v1" ? ($scale + 1.0) / 2.0 : 1.0)}]
    set c_cmfb [expr {$trim_gates + [dict get $sizes master_w] * 1e-6 * \
        ([dict get $master cgg_w] + [dict get $master cdd_w])}]
    set c_tail [expr {2.0 * $sense_gate + [dict get $sizes sense_tail_w] * 1e-6 * [dict get $mirror cdd_w]}]

    # tracking units against their share of the tails, from the mirror run
    if {$loop eq "v1"} {
        set input [dict get $ratios input]
        set mismatch [expr {([dict get $ratios track] + $input * [dict get $ratios track_in]) \
            / (1.0 + $input) - 1.0}]
    } else {
        set mismatch [expr {[dict get $ratios track] - 1.0}]
    }

    return [dict create gm_sense $gm_sense g_master $g_master gm_loop $gm_loop \
        g_out $g_out c_node $c_node c_cmfb $c_cmfb c_tail $c_tail \
        i_load $load_current mismatch $mismatch g_cm $g_cm]
}

# Body transconductance per drain current of a pair device, from the VSB
# axis of the table at the device's VGS
proc ::orpine::size::BodyGm {context corner pair} {
    variable design
    set step 0.01
    set vsb [dict get $pair vsb]
    set vgs [dict get $pair vgs]
    set vds [dict get $pair vds]
    set l   [dict get $design pair_l]
    set here  [Point $context $corner nmos vgs $vgs $l $vds $vsb]
    set above [Point $context $corner nmos vgs $vgs $l $vds [expr {$vsb + $step}]]
    return [expr {([dict get $here id_w] - [dict get $above id_w]) / $step / [dict get $here id_w]}]
}

# ------------------------------------------------------------------------------
# Supply current
# ------------------------------------------------------------------------------

# Four cells with the larger Gm1a, both common-mode cells, tune_gen's two
# mirror branches at the trim and the ibias input, against the supply row
proc ::orpine::size::Supply {result} {
    set context [dict get $result context]
    set spec    [dict get $context spec]
    set ibias   [dict get $spec supply ibias]
    set limit   [dict get $spec supply idd_max]
    set scale   [dict get $result scale]
    set ratio   [dict get $result cmfb current_ratio]
    set rows {}
    foreach row [dict get $result tuning rows] {
        set corner [dict get $row name]
        if {![dict exists $result cells $corner]} {
            continue
        }
        set id_tail [dict get $result cells $corner id_tail]
        set cells [expr {([dict get $result cmfb mirrors $corner input] + 3.0) * $id_tail}]
        set loops [expr {2.0 * $ratio * $id_tail}]
        set tune  [expr {2.0 * [dict get $row igen]}]
        set total [expr {$cells + $loops + $tune + $ibias}]
        lappend rows [dict create corner $corner cells $cells loops $loops tune $tune \
            ibias $ibias total $total margin [expr {$limit - $total}]]
    }
    dict set result supply $rows
    set over [supply_misses $rows $limit]
    if {[llength $over] > 0} {
        Stop supply "the block needs more than [format %.1f [expr {$limit * 1e6}]] uA at\
            [join [lmap {corner total} $over {format "%s (%.1f uA)" $corner [expr {$total * 1e6}]}] {, }]"
    }
    return $result
}

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

# Factor on xnb's width that makes the least ratios at the floor and at the
# ceiling equal. A span too short to give both the required ratio stops the
# sizer, because no width of xnb can help.
proc ::orpine::size::span_choice {floors ceilings required tolerance} {
    lassign [least $floors] floor_name floor
    lassign [least $ceilings] ceiling_name ceiling
    if {$floor <= 0.0 || $ceiling <= 0.0} {
        error "tuning ratios must be positive"
    }
    if {$floor * $ceiling < $required ** 2} {
        Stop tuning [format "the span of tune_gen is %.3f times the need between the %s floor\
            and the %s ceiling at the ibias tolerance of +-%g %%, and %.3f is needed" \
            [expr {$floor * $ceiling}] $floor_name $ceiling_name [expr {100 * $tolerance}] \
            [expr {$required ** 2}]]
    }
    return [expr {sqrt($ceiling / $floor)}]
}

# Corner and total of every supply row above the limit
proc ::orpine::size::supply_misses {rows limit} {
    set misses {}
    foreach row $rows {
        if {[dict get $row total] > $limit} {
            lappend misses [dict get $row corner] [dict get $row total]
        }
    }
    return $misses
}

# Case, device and margin of every headroom margin below zero
proc ::orpine::size::headroom_misses {rows} {
    set misses {}
    foreach row $rows {
        dict for {device margin} [dict get $row margins] {
            if {$margin < 0.0} {
                lappend misses [list [dict get $row name] $device $margin]
            }
        }
    }
    return $misses
}

# Need, end and ratio of every tuning ratio below the required one. A need
# is judged only at the ends that bind it.
proc ::orpine::size::tuning_misses {rows required} {
    set misses {}
    foreach row $rows {
        set ends [dict get $row ends]
        if {$ends in {both floor} && [dict get $row floor_ratio] < $required} {
            lappend misses [list [dict get $row name] floor [dict get $row floor_ratio]]
        }
        if {$ends in {both ceiling} && [dict get $row ceiling_ratio] < $required} {
            lappend misses [list [dict get $row name] ceiling [dict get $row ceiling_ratio]]
        }
    }
    return $misses
}

# ------------------------------------------------------------------------------
# Sizes and predictions
# ------------------------------------------------------------------------------

proc ::orpine::size::Sizes {result} {
    variable tune_sizes
    set scale [dict get $result scale]
    set cell [dict create \
        pair_w [dict get $result pair_w] pair_l [format %.2f [dict get $::orpine::size::design pair_l]] \
        load_w [dict get $result load_w] load_l [format %.2f [dict get $::orpine::size::design load_l]] \
        trim_w [dict get $result trim_w] \
        tail_w [dict get $result tail_w] tail_l [format %.2f [dict get $::orpine::size::design tail_l]]]
    set input $cell
    foreach key {pair_w load_w trim_w} {
        dict set input $key [Grid [expr {[dict get $cell $key] * $scale}]]
    }
    dict set input tail_w [dict get $result input_tail_w]
    set tune [dict merge $tune_sizes [dict create ref_w [dict get $result tuning ref_w]]]
    dict set result sizes [dict create \
        cells [dict create \
            gm_cell    [dict create template gm_cell  sizes $cell  widths {}] \
            gm_cell_in [dict create template gm_cell  sizes $input widths {}] \
            tune_gen   [dict create template tune_gen sizes $tune] \
            cmfb       [dict create template cmfb     sizes [dict get $result cmfb sizes]]] \
        capacitors [dict create \
            unit_w [dict get $::orpine::size::design unit_w] \
            unit_l [dict get $::orpine::size::design unit_l] \
            c1 [dict create floating [dict get $result array1 floating] ground [dict get $result array1 ground]] \
            c2 [dict create floating [dict get $result array2 floating] ground [dict get $result array2 ground]]]]
    dict set result drawn_scale [dict get $result cmfb mirrors tt input]
    return $result
}

proc ::orpine::size::Prediction {list_name name corner value unit tolerance bench} {
    variable tolerances
    upvar 1 $list_name list
    lassign [dict get $tolerances $tolerance] kind amount
    lappend list [dict create name $name corner $corner value $value unit $unit \
        kind $kind tolerance $amount bench $bench]
}

# Every figure that the prediction check re-simulates, with its tolerance
# and the bench that gives it
proc ::orpine::size::Predictions {result} {
    set list {}
    dict for {corner cell} [dict get $result cells] {
        Prediction list tail_current $corner [dict get $cell id_tail] A tail_current cell
        Prediction list gm $corner [dict get $cell gm] S gm cell
        Prediction list cell_gain_db $corner [dict get $cell gain_db] dB cell_gain_db cell
    }
    foreach row [dict get $result filter] {
        set corner [dict get $row corner]
        Prediction list f0 $corner [dict get $result context spec filter f0] Hz f0 tune
        Prediction list q $corner [dict get $row q] "" q tune
        Prediction list gain_db $corner [dict get $row gain_db] dB gain_db tune
        Prediction list dr_db $corner [dict get $row dr_db] dB dr_db noise
    }
    foreach row [dict get $result supply] {
        Prediction list supply [dict get $row corner] [dict get $row total] A supply tune
    }
    Prediction list vtune_trim tt [dict get $result tuning vtune_trim] V vtune tune
    Prediction list offset_sigma tt [dict get $result sigma_out] V offset_sigma offset
    foreach end {low high} {
        Prediction list f0_${end}_ratio tt [dict get $result tuning ends $end ratio] "" f0_ratio tune
    }
    foreach row [dict get $result headroom] {
        set least [dict get $row least]
        Prediction list margin_$least [dict get $row name] [dict get $row margins $least] V margin cell
    }
    if {[dict exists $result cmfb loops]} {
        foreach row [dict get $result cmfb loops] {
            Prediction list loop_gain_db_[dict get $row loop] [dict get $row corner] \
                [dict get $row loop_gain_db] dB loop_gain_db cmfb
            Prediction list pm_deg_[dict get $row loop] [dict get $row corner] \
                [dict get $row pm_deg] deg pm_deg cmfb
            Prediction list cm_error_[dict get $row loop] [dict get $row corner] \
                [dict get $row cm_error_v] V cm_error op
            Prediction list cm_pole_[dict get $row loop] [dict get $row corner] \
                [dict get $row dominant_hz] Hz cm_pole cmfb
        }
    }
    dict set result predictions $list

    # the sizes file carries them for the prediction check
    set figures [dict create]
    foreach row $list {
        dict set figures [dict get $row name]@[dict get $row corner] \
            [dict remove $row name corner]
    }
    dict set result sizes figures $figures
    return $result
}
