#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# cmfb_loop.tcl: common-mode loops of gmc_biquad against their hand model
# ------------------------------------------------------------------------------
# tclsh study/cmfb_loop.tcl ?FOLDER?   runs every point, build/study/cmfb_loop by default

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::ngspice
package require orpine::measure
package require orpine::spec
package require orpine::cmfb
package require orpine::probe

# ------------------------------------------------------------------------------
# Corners and points
# ------------------------------------------------------------------------------

namespace eval ::cmfb_loop {
    variable root    $::root
    variable deck    [file join $root study cmfb_loop.sp]

    variable spec    [orpine::spec::load [file join $root spec gmc_biquad.tcl]]
    variable locked  [orpine::spec::locked_corners [file join $root signoff gmc_biquad.limits.toml]]
    variable corners [dict filter [orpine::spec::corners $spec] script {name corner} {
        dict exists $locked $name
    }]
    variable vcm     [dict get $spec supply vcm]
    variable ibias   [dict get $spec supply ibias]

    # vtune at the gm_cell trim of each corner (gm_cell note, section 4), then
    # the ends of the range at tt
    variable points {
        tt      {corner tt      vtune 0.326}
        ss_hot  {corner ss_hot  vtune 0.613}
        ff_cold {corner ff_cold vtune 0.231}
        sf_hot  {corner sf_hot  vtune 0.475}
        fs_cold {corner fs_cold vtune 0.283}
        tt_low  {corner tt      vtune 0.2}
        tt_high {corner tt      vtune 1.0}
    }

    # Node pairs and their load per side. The output pair also runs at the
    # least load of the spec's range, where its margin is least.
    variable cases [list \
        [list v1  0.0] \
        [list out [dict get $spec load cap]] \
        [list out [lindex [dict get $spec load cap_range] 0]]]
}

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

namespace eval ::cmfb_loop {
    # um
    variable cell_sizes {
        pair_w 11  pair_l 2.7  load_w 8.4  trim_w 3.6  load_l 3  tail_w 10  tail_l 2
    }
    variable gen_sizes {
        bias_w 2  bias_l 4  vi_w 4  vi_l 2  degen_w 1  degen_l 10
        mirror_w 10  mirror_l 2  ref_w 10  ref_l 8
    }
    variable loop_sizes {
        sense_w 1  sense_l 2  sense_tail_w 2.6  sense_tail_l 4
        master_w 3  load_l 3  replica_w 6  replica_tail_w 5  replica_tail_l 4
    }

    # Gm1a takes the gain correction of the gm_cell note as a wider tail. The
    # v1 loop scales its mirrors from nbias by the mean of its two cells, so
    # that its replica and master follow the larger load current.
    variable gain_correction 1.08
    variable loop_mirrors    {sense_tail_w replica_tail_w}
    variable grid            0.01

    variable share_design [expr {3.6 / (8.4 + 3.6)}]

    # C2 differential, C1 twice its units. Each side keeps part_to_vss of the
    # differential value to vss, and C_diff = C_f + C_g/2.
    variable c2_diff     6.2e-12
    variable part_to_vss 0.35
    variable unit_side   10
}

proc ::cmfb_loop::fail {message} {
    puts stderr "cmfb_loop: $message"
    exit 1
}

# Fills a template with sizes in um and the subcircuit name. The banner names
# the tokens, so comment lines are not searched for unfilled ones.
proc ::cmfb_loop::fill {template name sizes} {
    variable root
    set channel [open [file join $root templates $template.spice] r]
    set text [read $channel]
    close $channel
    set map [list <cell> $name]
    dict for {key value} $sizes {
        lappend map <$key> [format %gu $value]
    }
    set text [string map $map $text]
    foreach line [split $text \n] {
        if {![string match {\**} $line] && [regexp {<[A-Za-z_]+>} $line token]} {
            error "template $template leaves $token unfilled"
        }
    }
    return $text
}

proc ::cmfb_loop::scaled {sizes keys factor} {
    variable grid
    foreach key $keys {
        set value [expr {[dict get $sizes $key] * $factor}]
        dict set sizes $key [expr {$grid * round($value / $grid)}]
    }
    return $sizes
}

# ------------------------------------------------------------------------------
# Node pairs
# ------------------------------------------------------------------------------

# cap_cmim unit at tt, 1.5 fF/um2 and 40 aF/um of edge
proc ::cmfb_loop::unit_capacitance {} {
    variable unit_side
    return [expr {1.5e-15 * $unit_side ** 2 + 40e-18 * 4 * $unit_side}]
}

# Unit counts of C2: floating part and part to vss of each side
proc ::cmfb_loop::c2_units {} {
    variable c2_diff
    variable part_to_vss
    set unit [unit_capacitance]
    set to_vss [expr {round($part_to_vss * $c2_diff / $unit)}]
    set floating [expr {round(($c2_diff - $to_vss * $unit / 2.0) / $unit)}]
    return [list $floating $to_vss]
}

proc ::cmfb_loop::capacitor_lines {floating to_vss} {
    variable unit_side
    set size "w=${unit_side}u l=${unit_side}u"
    set lines {}
    for {set index 1} {$index <= $floating} {incr index} {
        if {$index % 2} {
            lappend lines "xcf$index np nn cap_cmim $size"
        } else {
            lappend lines "xcf$index nn np cap_cmim $size"
        }
    }
    for {set index 1} {$index <= $to_vss} {incr index} {
        lappend lines "xcgp$index np vss cap_cmim $size" "xcgn$index nn vss cap_cmim $size"
    }
    return [join $lines \n]
}

# Returns the sizes and the deck sections of node pair v1 or out.
proc ::cmfb_loop::pair_setup {pair} {
    variable cell_sizes
    variable gen_sizes
    variable loop_sizes
    variable gain_correction
    variable loop_mirrors

    lassign [c2_units] floating to_vss
    switch -- $pair {
        v1 {
            set cell_a [scaled $cell_sizes tail_w $gain_correction]
            set loop   [scaled $loop_sizes $loop_mirrors [expr {(1.0 + $gain_correction) / 2.0}]]
            set units  [list [expr {2 * $floating}] [expr {2 * $to_vss}]]
            set inputs {}
        }
        out {
            set cell_a $cell_sizes
            set loop   $loop_sizes
            set units  [list $floating $to_vss]
            set inputs [join {
                "vap    ap    0     \{vcm\}"
                "van    an    0     \{vcm\}"
                "vbp    bp    np    0"
                "vbn    bn    nn    0"
            } \n]
        }
        default {
            error "unknown node pair $pair, known: v1 out"
        }
    }
    set cells [join [list \
        [fill gm_cell cell_a $cell_a] \
        [fill gm_cell cell_b $cell_sizes] \
        [fill cmfb loop $loop] \
        [fill tune_gen tune_gen $gen_sizes]] \n]
    return [dict create cells $cells inputs $inputs units $units loop_sizes $loop \
        capacitors [capacitor_lines {*}$units]]
}

# ------------------------------------------------------------------------------
# Probe figures and model inputs
# ------------------------------------------------------------------------------

# Loop gain, unity crossing and margin of the loop that the deck wrote
proc ::cmfb_loop::probe_figures {path} {
    lassign [orpine::measure::read_columns $path 3] frequencies reals imaginaries
    return [orpine::probe::figures $frequencies [lmap re $reals im $imaginaries {list $re $im}]]
}

# Conductance of a cell's pair to the common mode of its drains. The pair
# stands on its tail as a cascode. When its gates sit on the same node pair
# (cell B of the output pair) they move too, and the pair follows as a source
# follower, which loads the node with nearly the whole tail conductance.
proc ::cmfb_loop::pair_conductance {gm gmb gds g_tail moving} {
    set driven [expr {$moving ? $gm + $gds : $gds}]
    return [expr {$g_tail * $driven / ($gm + $gmb + $gds + $g_tail)}]
}

# Model inputs from the operating point of the run, in SI units
proc ::cmfb_loop::model_inputs {results setup pair load} {
    set figure [list orpine::ngspice::figure $results]
    lassign [dict get $setup units] floating to_vss

    set c_node [expr {2e-15 * $to_vss * [{*}$figure c_unit_ff] + 2.0 * $load
        + 1e-15 * ([{*}$figure c_drain_ff] + [{*}$figure c_gate_sense_ff])}]
    set g_out [expr {1e-6 * [{*}$figure g_load_us]}]
    foreach cell {xcella xcellb} {
        set moving [expr {$pair eq "out" && $cell eq "xcellb"}]
        set g_out [expr {$g_out + 1e-6 * [pair_conductance \
            [{*}$figure gm_${cell}_us] [{*}$figure gmb_${cell}_us] \
            [{*}$figure gds_${cell}_us] [{*}$figure g_tail_${cell}_us] $moving]}]
    }
    if {$pair eq "out"} {
        set c_node [expr {$c_node + 1e-15 * [{*}$figure c_input_b_ff]}]
    }

    return [dict create \
        gm_sense [expr {1e-6 * [{*}$figure gm_sense_us]}] \
        g_master [expr {1e-6 * ([{*}$figure gm_master_us] + [{*}$figure gds_master_us])}] \
        gm_loop  [expr {1e-6 * [{*}$figure gm_loop_us]}] \
        g_out    $g_out \
        c_node   $c_node \
        c_cmfb   [expr {1e-15 * ([{*}$figure c_gates_ff] + [{*}$figure c_master_ff])}] \
        c_tail   [expr {1e-15 * [{*}$figure c_tail_ff]}]]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc ::cmfb_loop::run_point {pair load name folder} {
    variable deck
    variable points
    variable corners
    variable vcm
    variable ibias

    set point  [dict get $points $name]
    set corner [dict get $point corner]
    set setup  [pair_setup $pair]

    set channel [open $deck r]
    set text [read $channel]
    close $channel
    foreach section {cells inputs capacitors} {
        if {[dict get $setup $section] ne ""} {
            set text [orpine::ngspice::replace_section $text $section [dict get $setup $section]]
        }
    }

    # the deck holds no resistor, so the resistor corner is left out
    set settings [concat [dict remove [dict get $corners $corner] res] \
        [list vtune [dict get $point vtune] vcm $vcm ibias $ibias cload $load]]
    set text [orpine::ngspice::prepare_text $text [file dirname $deck] $settings cmfb_loop.sp]

    set run [file join $folder [format %s_%gpF $pair [expr {1e12 * $load}]] $name]
    file delete -force $run
    set results [orpine::ngspice::run $text $run -name cmfb_loop \
        -expect {cm_error_mv share i_cmfb_ua c_unit_ff}]
    orpine::ngspice::check_temperature [file join $run cmfb_loop.log] \
        [dict get $corners $corner temp]

    set inputs [model_inputs $results $setup $pair $load]
    return [dict create pair $pair load $load point $name corner $corner \
        vtune [dict get $point vtune] results $results \
        probe [probe_figures [file join $run loop.txt]] \
        inputs $inputs model [orpine::cmfb::loop $inputs] \
        mirrors [mirror_ratios $results [dict get $setup loop_sizes]]]
}

# Currents of the sense tails and the replica over their W/L share of the
# tail of cell B, and of the master over half the sense current
proc ::cmfb_loop::mirror_ratios {results sizes} {
    variable cell_sizes
    set tail [expr {[dict get $results i_tail_b_ua] / (2.0 * [dict get $cell_sizes tail_w]
        / double([dict get $cell_sizes tail_l]))}]
    set sense [expr {double([dict get $sizes sense_tail_w]) / [dict get $sizes sense_tail_l]}]
    set replica [expr {double([dict get $sizes replica_tail_w]) / [dict get $sizes replica_tail_l]}]
    return [dict create \
        sense   [expr {[dict get $results i_sense_ua] / (2.0 * $sense * $tail)}] \
        replica [expr {[dict get $results i_replica_ua] / ($replica * $tail)}] \
        master  [expr {2.0 * [dict get $results i_master_ua] / [dict get $results i_sense_ua]}]]
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc ::cmfb_loop::row {run} {
    set results [dict get $run results]
    set probe   [dict get $run probe]
    set model   [dict get $run model]
    return [format "| %s | %.1f | %s | %.3f | %.1f | %.1f | %.1f | %.1f | %.2f | %.2f | %+.1f | %.3f | %.2f |" \
        [dict get $run pair] [expr {1e12 * [dict get $run load]}] [dict get $run point] \
        [dict get $run vtune] \
        [dict get $probe loop_gain_db] [dict get $model loop_gain_db] \
        [dict get $probe pm_deg] [dict get $model pm_deg] \
        [expr {1e-6 * [dict get $probe unity_hz]}] [expr {1e-6 * [dict get $model unity_hz]}] \
        [dict get $results cm_error_mv] [dict get $results share] \
        [dict get $results i_cmfb_ua]]
}

proc ::cmfb_loop::main {folder} {
    variable points
    variable cases
    variable share_design

    set lines {}
    lappend lines "| Pair | Load (pF) | Point | vtune (V) | Loop gain, probe (dB) | Loop gain, model (dB) | PM, probe (deg) | PM, model (deg) | Unity, probe (MHz) | Unity, model (MHz) | CM error (mV) | Loop share | Loop current (uA) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    set runs {}
    foreach case $cases {
        lassign $case pair load
        foreach name [dict keys $points] {
            set run [run_point $pair $load $name $folder]
            lappend runs $run
            lappend lines [row $run]
            puts [lindex $lines end]
            flush stdout
        }
    }

    # mirrors from nbias at the nominal load
    lappend lines "" \
        "| Pair | Point | Sense tails over their share | Replica over its share | Master over half the sense current |" \
        "|---|---|---|---|---|"
    foreach run $runs {
        if {[dict get $run load] != [lindex $cases 1 1] && [dict get $run pair] eq "out"} {
            continue
        }
        lappend lines [format "| %s | %s | %.3f | %.3f | %.3f |" [dict get $run pair] \
            [dict get $run point] [dict get $run mirrors sense] [dict get $run mirrors replica] \
            [dict get $run mirrors master]]
    }

    # limits over every run, and the spread of the model against the probe
    set figures [dict create]
    set gain_errors [dict create]
    set pm_errors [dict create]
    foreach run $runs {
        set key [format %s/%gpF/%s [dict get $run pair] [expr {1e12 * [dict get $run load]}] \
            [dict get $run point]]
        dict set figures $key [dict create \
            pm_deg       [dict get $run probe pm_deg] \
            loop_gain_db [dict get $run probe loop_gain_db] \
            cm_error_v   [expr {1e-3 * [dict get $run results cm_error_mv]}] \
            share        [dict get $run results share]]
        dict set gain_errors $key [expr {[dict get $run model loop_gain_db]
            - [dict get $run probe loop_gain_db]}]
        dict set pm_errors $key [expr {[dict get $run model pm_deg] - [dict get $run probe pm_deg]}]
    }
    set verdict [orpine::cmfb::check $figures $share_design]
    lappend lines "" \
        "limits pass: [dict get $verdict pass], stretch loop gain: [dict get $verdict stretch]"
    foreach key {least_pm least_gain worst_cm_error least_share greatest_share} {
        lappend lines "$key: [dict get $verdict $key]"
    }
    foreach failure [dict get $verdict failures] {
        lappend lines "failed: $failure"
    }
    foreach {label errors} [list "loop gain, model - probe (dB)" $gain_errors \
            "phase margin, model - probe (deg)" $pm_errors] {
        lappend lines [format "%s: %+.2f to %+.2f" $label \
            [lindex [orpine::measure::worst $errors least] 1] \
            [lindex [orpine::measure::worst $errors greatest] 1]]
    }

    # model inputs and figures of every run
    lappend lines ""
    foreach run $runs {
        set key [format %s/%gpF/%s [dict get $run pair] [expr {1e12 * [dict get $run load]}] \
            [dict get $run point]]
        lappend lines "$key inputs: [dict get $run inputs]" \
            "$key model: [dict get $run model]" \
            "$key results: [dict get $run results]"
    }

    set channel [open [file join $folder results.txt] w]
    puts $channel [join $lines \n]
    close $channel
    puts [join [lrange $lines [llength $runs]+2 [lsearch -glob $lines "phase margin*"]] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [file join $root build study cmfb_loop]
    if {[llength $argv] == 1} {
        set folder [file normalize [lindex $argv 0]]
    } elseif {[llength $argv] > 1} {
        ::cmfb_loop::fail "usage: tclsh study/cmfb_loop.tcl ?FOLDER?"
    }
    file mkdir $folder
    if {[catch {::cmfb_loop::main $folder} message]} {
        ::cmfb_loop::fail $message
    }
}
