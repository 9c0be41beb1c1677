#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# gm_cell_repair.tcl: transconductor candidates at the locked corners
# ------------------------------------------------------------------------------
# tclsh study/gm_cell_repair.tcl CANDIDATE   runs one candidate
# tclsh study/gm_cell_repair.tcl report      prints the table of all of them

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::ngspice
package require orpine::cellcheck
package require orpine::measure
package require orpine::cellbench
package require orpine::spec
package require orpine::sizes

set runs [file join $root build study gm_cell_repair]

proc fail {message} {
    puts stderr "gm_cell_repair: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Corners and block
# ------------------------------------------------------------------------------

set spec    [orpine::spec::load [file join $root spec gmc_biquad.tcl]]
set locked  [orpine::spec::locked_corners [file join $root signoff gmc_biquad.limits.toml]]
set corners [dict filter [orpine::spec::corners $spec] script {name corner} {
    dict exists $locked $name
}]

# biquad of the plan: f0, full scale, DR row and its margin
set f0           [dict get $spec filter f0]
set swing_rms    [expr {[dict get $spec filter swing_vpp] / (2 * sqrt(2))}]
set dr_row_db    [dict get $spec filter dr_db]
set dr_margin_db 0.5

# Common-mode loops and the bias and tuning stage are not designed yet, so the
# block estimate adds these currents: two loops of 6 uA, the 5 uA bias input
# and 10 uA for the V-to-I stage and the tail reference.
set overhead_ua  27.0
set supply_row_ua 200.0

# ------------------------------------------------------------------------------
# Candidates
# ------------------------------------------------------------------------------

# Each candidate gives its cell section (netlist and bias), the tail devices
# that carry its current, its devices for the headroom check, its control
# parameter with the nominal value and search range, and fixed settings.
proc devices {prefix type names} {
    set result {}
    foreach name $names {
        lappend result $prefix$name $type
    }
    return $result
}

set template [file join $root study gm_cell rdeg.spice]

# The plain candidate is the written cell, with pbias on the loop's cmfb. Its
# reference units copy the written tail, so that itail is the tail current,
# and it starts at the tail that the sizer predicts at tt. Without the files
# of make write it holds the reason, which a run of it reports.
proc plain_candidate {} {
    global root
    set folder [file join $root build gmc_biquad]
    foreach name {sizes.tcl gmc_biquad.spice} {
        if {![file isfile [file join $folder $name]]} {
            return [dict create missing "build/gmc_biquad/$name is missing; make write builds it"]
        }
    }
    set sizes [orpine::sizes::read [file join $folder sizes.tcl]]
    set cell  [dict get $sizes cells gm_cell sizes]
    return [dict create \
        about   "written cell build/gmc_biquad/gmc_biquad.spice: plain pair, tail tuning" \
        cell    [string map [list @FILE@ [file join $folder gmc_biquad.spice] \
            @W@ [dict get $cell tail_w] @L@ [dict get $cell tail_l]] {
.include @FILE@
.param itail = 20u
iref   vdd   nbias {itail}
xr1    nbias nbias vss vss sg13_lv_nmos w=@W@u l=@L@u ng=1
xr2    nbias nbias vss vss sg13_lv_nmos w=@W@u l=@L@u ng=1
xdut   inp inn outp outn cmfb cmfb nbias vdd vss gm_cell
}] \
        tails   {xt1 xt2} \
        devices [concat [devices x nmos {a1 a2 b1 b2 t1 t2}] \
            [devices x pmos {c1 c2 d1 d2 e1 e2 f1 f2}]] \
        control itail nominal [dict get $sizes figures tail_current@tt value] \
        range   {2e-6 80e-6} fixed {}]
}

set candidates [dict create]
dict set candidates plain [plain_candidate]

dict set candidates triode [dict create \
    about   "triode MOS degeneration at vtune, fixed split tails" \
    cell    [string map [list @FILE@ [file join $root study gm_cell triode.spice]] {
.include @FILE@
.param vtune_gate = 0.85
.param itail = 18.5u
iref   vdd   nbias {itail/2}
xr1    nbias nbias vss vss sg13_lv_nmos w=10u l=2u ng=1
xr2    nbias nbias vss vss sg13_lv_nmos w=10u l=2u ng=1
vtune  vtune 0     {vtune_gate}
xdut   inp inn outp outn cmfb nbias vtune vdd vss gm_triode
}] \
    tails   {xt1 xt2 xt3 xt4} \
    devices [concat [devices x nmos {a1 a2 a3 b1 b2 b3 t1 t2 t3 t4}] \
        [devices x pmos {c1 c2 d1 d2}]] \
    control vtune_gate nominal 0.85 range {0.2 1.0} fixed {itail 18.5e-6}]

# Resistor-degenerated cells differ only in the length of the rppd between the
# sources, which sets the degeneration factor.
foreach length {3 6 10} {
    dict set candidates rdeg_$length [dict create \
        about   "rppd degeneration w = 1 um, l = $length um, tail tuning" \
        cell    [string map [list @FILE@ [file join $runs cells rdeg_$length.spice]] {
.include @FILE@
.param itail = 30u
iref   vdd   nbias {itail/2}
xr1    nbias nbias vss vss sg13_lv_nmos w=10u l=2u ng=1
xr2    nbias nbias vss vss sg13_lv_nmos w=10u l=2u ng=1
xdut   inp inn outp outn cmfb nbias vdd vss gm_rdeg
}] \
        template [list l=6u l=${length}u] \
        tails   {xt1 xt2 xt3 xt4} \
        devices [concat [devices x nmos {a1 a2 a3 a4 b1 b2 b3 b4 t1 t2 t3 t4}] \
            [devices x pmos {c1 c2 c3 c4 d1 d2 d3 d4}]] \
        control itail nominal 30e-6 range {2e-6 120e-6} fixed {}]
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc probes {candidate} {
    set lines {}
    set tails {}
    foreach device [dict get $candidate tails] {
        lappend tails "@n.xdut.$device.nsg13_lv_nmos\[ids\]"
    }
    lappend lines "let i_cell_ua = 1e6*([join $tails { + }])" "print i_cell_ua"
    dict for {device type} [dict get $candidate devices] {
        set model "@n.xdut.$device.nsg13_lv_$type"
        lappend lines "let margin_${device}_mv = 1e3*(${model}\[vds\] - ${model}\[vdss\])" \
            "print margin_${device}_mv"
    }
    return [join $lines \n]
}

proc deck_text {candidate bench settings} {
    global root
    set path [file join $root benches $bench.sp]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text [orpine::ngspice::replace_section $text cell [dict get $candidate cell]]
    if {[regexp -line {^\* probes begin} $text]} {
        set text [orpine::ngspice::replace_section $text probes [probes $candidate]]
    }
    return [orpine::ngspice::prepare_text $text [file dirname $path] $settings $bench.sp]
}

# Runs one bench and returns its figures; the run folder keeps the files that
# the bench writes.
proc simulate {candidate bench corner settings folder} {
    global corners spec

    # the cell benches hold no capacitor of the kit, so the cap corner enters
    # only through the trim target
    set all [concat [dict remove [dict get $corners $corner] cap] \
        [list vcm [dict get $spec supply vcm]] [dict get $candidate fixed] $settings]
    set text [deck_text $candidate $bench $all]
    return [orpine::ngspice::run $text $folder -name $bench]
}

proc control_settings {candidate value} {
    return [list [dict get $candidate control] $value]
}

proc simulate_at {candidate corner value bench settings folder} {
    return [simulate $candidate $bench $corner \
        [concat [control_settings $candidate $value] $settings] $folder]
}

proc small_signal_gm {candidate corner folder value} {
    set results [simulate $candidate gm_cell_transfer $corner \
        [control_settings $candidate $value] $folder]
    return [orpine::ngspice::figure $results gm_small_us]
}

# ------------------------------------------------------------------------------
# One candidate
# ------------------------------------------------------------------------------

proc capacitor_ratio {corner folder} {
    global root corners
    set deck [file join $root benches cap_unit.sp]
    set results [orpine::ngspice::run \
        [orpine::ngspice::prepare $deck [list cap [dict get $corners $corner cap]]] \
        [file join $folder cap $corner] -name cap_unit -expect c_ff]
    return [dict get $results c_ff]
}

proc run_candidate {name} {
    global candidates corners runs template

    if {![dict exists $candidates $name]} {
        fail "unknown candidate $name, known: [dict keys $candidates]"
    }
    set candidate [dict get $candidates $name]
    if {[dict exists $candidate missing]} {
        fail "$name: [dict get $candidate missing]"
    }
    set folder [file join $runs $name]
    file delete -force $folder
    file mkdir $folder

    # resistor variants are copies of the template
    if {[dict exists $candidate template]} {
        set channel [open $template r]
        set text [read $channel]
        close $channel
        lassign [dict get $candidate template] old new
        if {[string first "xrd   sa   sb   vss   rppd w=1u $old" $text] < 0} {
            fail "template has no degeneration of $old"
        }
        set text [string map [list "rppd w=1u $old" "rppd w=1u $new"] $text]
        file mkdir [file join $runs cells]
        set channel [open [file join $runs cells $name.spice] w]
        puts -nonewline $channel $text
        close $channel
    }

    set low  [lindex [dict get $candidate range] 0]
    set high [lindex [dict get $candidate range] 1]
    set nominal [dict get $candidate nominal]
    set gm_tt [small_signal_gm $candidate tt [file join $folder nominal] $nominal]
    puts "$name: Gm at tt and nominal control $nominal is [format %.2f $gm_tt] uS"

    set record [dict create name $name about [dict get $candidate about] \
        control [dict get $candidate control] nominal $nominal gm_tt_us $gm_tt]
    set tt_cap [capacitor_ratio tt $folder]

    # trim at every corner to the tt Gm scaled by the capacitor corner
    dict for {corner settings} $corners {
        set target [expr {$gm_tt * [capacitor_ratio $corner $folder] / $tt_cap}]
        set trim_folder [file join $folder $corner trim]
        if {[catch {
            orpine::cellcheck::bisect [list small_signal_gm $candidate $corner $trim_folder] \
                $low $high $target -tolerance 0.005 -steps 24
        } found]} {
            puts "$name $corner: no trim ($found)"
            dict set record corners $corner [dict create target_us $target trim "none" \
                reason $found]
            continue
        }
        set value [dict get $found value]
        set point [orpine::cellbench::measure_point \
            [list simulate_at $candidate $corner $value] [dict get $candidate devices] \
            $target [dict get $settings temp] [file join $folder $corner point]]
        dict set point control $value
        dict set point noise_1 [dict get $point noise_rms]
        dict set point target_us $target
        dict set point trim found
        dict set record corners $corner $point
        puts [format "%s %s: %s = %.4g, Gm %.2f uS, I %.2f uA, secant %.3f, HD3 %.1f dB,\
            gain %.2f dB, xi %.2f, least margin %.0f mV at %s" \
            $name $corner [dict get $candidate control] $value \
            [dict get $point gm_small_us] [dict get $point i_cell_ua] [dict get $point secant] \
            [dict get $point hd3_db] [dict get $point gain_db] [dict get $point xi] \
            [lindex [dict get $point least_margin] 1] [lindex [dict get $point least_margin] 0]]
    }

    # tuning range at tt, for f0 over 1.59 MHz of 0.769 and 1.429
    foreach {end factor} {low 0.769 high 1.429} {
        set end_folder [file join $folder tt tune_$end]
        if {[catch {
            orpine::cellcheck::bisect [list small_signal_gm $candidate tt $end_folder] \
                $low $high [expr {$factor * $gm_tt}] -tolerance 0.005 -steps 24
        } found]} {
            puts "$name tt tune $end: not reached ($found)"
            dict set record tune $end [dict create trim none reason $found]
            continue
        }
        set value [dict get $found value]
        set results [simulate $candidate gm_cell_gm tt [control_settings $candidate $value] \
            [file join $end_folder gm]]
        set margins [dict create]
        dict for {device type} [dict get $candidate devices] {
            dict set margins $device [orpine::ngspice::figure $results margin_${device}_mv]
        }
        dict set record tune $end [dict create trim found control $value \
            least_margin [orpine::measure::worst $margins least]]
        puts [format "%s tt tune %s: %s = %.4g, least margin %.0f mV" $name $end \
            [dict get $candidate control] $value \
            [lindex [orpine::measure::worst $margins least] 1]]
    }

    set channel [open [file join $folder record.tcl] w]
    puts $channel [list set record $record]
    close $channel
}

# ------------------------------------------------------------------------------
# Block estimate and report
# ------------------------------------------------------------------------------

# The cell is scaled by k (every width and current), which divides its input
# noise power by k and multiplies its current by k. k is the least scale that
# holds the DR row with its margin at every corner that trimmed.
proc block_estimate {record} {
    global swing_rms dr_row_db dr_margin_db overhead_ua f0
    set noises [dict create]
    dict for {corner point} [dict get $record corners] {
        if {[dict get $point trim] ne "found"} {
            return {}
        }
        dict set noises $corner [dict get $point noise_1]
    }
    lassign [orpine::measure::block_scale $noises $swing_rms \
        [expr {$dr_row_db + $dr_margin_db}]] scale binding
    set estimate [dict create scale $scale binding $binding \
        c2_pf [expr {1e6 * $scale * [dict get $record gm_tt_us] / (sqrt(2) * 2 * acos(-1) * $f0)}]]
    dict for {corner point} [dict get $record corners] {
        dict set estimate $corner current_ua \
            [expr {4 * $scale * [dict get $point i_cell_ua] + $overhead_ua}]
        dict set estimate $corner dr_db [orpine::measure::dynamic_range_db $swing_rms \
            [expr {[dict get $point noise_1] / sqrt($scale)}]]
    }
    return $estimate
}

proc report {} {
    global runs candidates corners supply_row_ua
    set lines {}
    foreach name [dict keys $candidates] {
        set path [file join $runs $name record.tcl]
        if {![file readable $path]} {
            fail "no record of $name in $runs; run the candidate first"
        }
        source $path
        set estimate [block_estimate $record]
        lappend lines "" "$name: [dict get $record about]" \
            [format "  Gm at tt %.2f uS with %s = %.4g" [dict get $record gm_tt_us] \
                [dict get $record control] [dict get $record nominal]]
        foreach end {low high} {
            set tune [dict get $record tune $end]
            if {[dict get $tune trim] eq "found"} {
                lappend lines [format "  tune %-4s %s = %.4g, least margin %.0f mV at %s" $end \
                    [dict get $record control] [dict get $tune control] \
                    [lindex [dict get $tune least_margin] 1] [lindex [dict get $tune least_margin] 0]]
            } else {
                lappend lines "  tune $end not reached: [dict get $tune reason]"
            }
        }
        lappend lines [format "  %-8s %9s %8s %8s %7s %8s %7s %6s %9s %9s %8s" corner control \
            gm_us i_ua secant hd3_db gain_db xi margin_mv block_ua dr_db]
        dict for {corner point} [dict get $record corners] {
            if {[dict get $point trim] ne "found"} {
                lappend lines [format "  %-8s no trim: %s" $corner [dict get $point reason]]
                continue
            }
            set block_ua "-"
            set dr_db "-"
            if {$estimate ne ""} {
                set block_ua [format %.1f [dict get $estimate $corner current_ua]]
                set dr_db [format %.2f [dict get $estimate $corner dr_db]]
            }
            lappend lines [format "  %-8s %9.4g %8.2f %8.2f %7.3f %8.1f %7.2f %6.2f %9.0f %9s %8s" \
                $corner [dict get $point control] [dict get $point gm_small_us] \
                [dict get $point i_cell_ua] [dict get $point secant] [dict get $point hd3_db] \
                [dict get $point gain_db] [dict get $point xi] \
                [lindex [dict get $point least_margin] 1] $block_ua $dr_db]
        }
        if {$estimate ne ""} {
            lappend lines [format "  block: scale %.3f set by %s, C2 %.2f pF" \
                [dict get $estimate scale] [dict get $estimate binding] [dict get $estimate c2_pf]]
        }
    }
    set text [join $lines \n]
    puts $text
    set channel [open [file join $runs results.txt] w]
    puts $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

if {[llength $argv] != 1} {
    fail "usage: gm_cell_repair.tcl CANDIDATE|report"
}
if {[lindex $argv 0] eq "report"} {
    report
} else {
    run_candidate [lindex $argv 0]
}
