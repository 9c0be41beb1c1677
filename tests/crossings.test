# ------------------------------------------------------------------------------
# crossings.test: crossings, device walk and headroom margins
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::crossings
package require orpine::spec
package require orpine::ngspice
package require orpine::verify

set cases  [file join $root tests cases crossings]
set runs   [file join $root build tests crossings]
set limits [file join $root signoff gmc_biquad.limits.toml]
set spec   [orpine::spec::load [file join $root spec gmc_biquad.tcl]]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc corner {process vdd temp {res typ} {cap typ}} {
    return [dict create process $process vdd $vdd temp $temp res $res cap $cap]
}

# A spec that holds only corners
proc corners_spec {args} {
    return [dict create corners [dict create {*}$args]]
}

proc listed {devices} {
    return [lmap device $devices {
        list [join [dict get $device path] .] [dict get $device type] [dict get $device role]
    }]
}

proc device {path type role} {
    return [dict create path [split $path .] type $type cell sg13_lv_$type role $role]
}

set small [list [device xa.xm1 nmos saturated] [device xa.xm2 pmos saturated] \
    [device xa.xr nmos triode]]

proc printed {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return [orpine::ngspice::parse $text]
}

# margins of a device list from plain values: figure -> {device point value role}
proc entries {args} {
    set result [dict create]
    foreach {device point value role} $args {
        dict set result margin_${point}_[string map {. _} $device]_mv \
            [list $device $point $value $role]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

test crossings-spec-file {the spec's corners beyond the locked five} -body {
    orpine::crossings::crossings $spec $limits
} -result {ss_cold ff_hot ss_bcs ff_wcs}

test crossings-never-locked {no locked corner is a crossing, whatever its place in the spec} -body {
    orpine::crossings::crossings [corners_spec \
        ss_cold [corner ss 1.08 -40] \
        ss_hot  [corner ss 1.08 125 wcs wcs] \
        ff_hot  [corner ff 1.08 125] \
        tt      [corner tt 1.2 27]] [file join $cases locked.limits.toml]
} -result {ss_cold ff_hot}

test crossings-none {a spec with only the locked corners has no crossings and fails} -body {
    orpine::crossings::crossings [corners_spec \
        tt     [corner tt 1.2 27] \
        ss_hot [corner ss 1.08 125 wcs wcs]] [file join $cases locked.limits.toml]
} -returnCodes error -match glob -result {*lists no corner beyond the locked ones*}

test crossings-locked-missing {a spec without a locked corner fails} -body {
    orpine::crossings::crossings [corners_spec \
        tt      [corner tt 1.2 27] \
        ss_cold [corner ss 1.08 -40]] [file join $cases locked.limits.toml]
} -returnCodes error -match glob -result {*ss_hot: locked corner missing from the spec*}

test crossings-garbled-limits {a limits file with a garbled corner line fails} -body {
    orpine::crossings::crossings [corners_spec \
        tt      [corner tt 1.2 27] \
        ss_hot  [corner ss 1.08 125 wcs wcs] \
        ss_cold [corner ss 1.08 -40]] [file join $cases garbled_corner.limits.toml]
} -returnCodes error -match glob -result {*line 17: cannot read corner line: temp = 125 C}

test crossings-missing-limits {a missing limits file fails} -body {
    orpine::crossings::crossings [corners_spec tt [corner tt 1.2 27]] \
        [file join $cases absent.limits.toml]
} -returnCodes error -match glob -result {*file: not found or not readable}

# ------------------------------------------------------------------------------
# Held rows
# ------------------------------------------------------------------------------

test crossings-rows-limits {the binding tune rows of the limits file at every corner} -body {
    orpine::crossings::held_rows $limits tune
} -result {{f0_tuned f0_error_pct -2.0 2.0} {q q 0.6363 0.7777} {gain gain_db -0.5 0.5} {supply_current idd_ua {} 200.0}}

test crossings-rows-kinds {rows of one corner, of samples, of another bench and stretch rows are left out} -body {
    orpine::crossings::held_rows [file join $cases locked.limits.toml] tune
} -result {{q q 0.6363 0.7777} {supply_current idd_ua {} 200.0}}

test crossings-rows-garbled {a garbled row line fails} -body {
    orpine::crossings::held_rows [file join $cases garbled.limits.toml] tune
} -returnCodes error -match glob -result {*line 30: cannot read row line: max    = 200.0 uA}

test crossings-rows-none {a limits file without a held row fails} -body {
    orpine::crossings::held_rows [file join $cases norows.limits.toml] tune
} -returnCodes error -match glob -result {*holds no binding row of the tune bench*}

test crossings-rows-missing {a missing limits file fails} -body {
    orpine::crossings::held_rows [file join $cases absent.limits.toml] tune
} -returnCodes error -match glob -result {*not found}

# ------------------------------------------------------------------------------
# Device walk
# ------------------------------------------------------------------------------

test crossings-walk {every device but the dummies and diodes, with diodes seen through the ports} -body {
    listed [orpine::crossings::devices [file join $cases walk.spice] top]
} -result {{xa.xl1.xm1 nmos saturated} {xa.xl1.xm2 pmos saturated} {xa.xl1.xr nmos triode} {xa.xl1.xrp pmos triode} {xa.xl1.xs nmos saturated} {xa.xl2.xm2 pmos saturated} {xa.xl2.xr nmos triode} {xa.xl2.xrp pmos triode} {xa.xl2.xs nmos saturated}}

test crossings-walk-written {the written netlist gives 70 devices, xmr of tune_gen alone in triode} -body {
    set netlist [file join $root build gmc_biquad gmc_biquad.spice]
    if {![file exists $netlist]} {
        error "build/gmc_biquad/gmc_biquad.spice not found, run make write first"
    }
    set devices [orpine::crossings::devices $netlist gmc_biquad]
    list [llength $devices] [lmap device $devices {
        if {[dict get $device role] ne "triode"} continue
        join [dict get $device path] .
    }]
} -result {70 xtune.xmr}

test crossings-walk-unknown {an unknown cell fails} -body {
    orpine::crossings::devices [file join $cases walk_unknown.spice] top
} -returnCodes error -match glob -result {*xu of top is a missing_cell*}

test crossings-walk-resistor {an element other than a subcircuit instance fails} -body {
    orpine::crossings::devices [file join $cases walk_resistor.spice] top
} -returnCodes error -match glob -result {*element r1 of top is not a subcircuit instance}

test crossings-walk-ports {an instance with the wrong node count fails} -body {
    orpine::crossings::devices [file join $cases walk_ports.spice] top
} -returnCodes error -match glob -result {*xi of top connects 3 nodes to inner, which has 4 ports}

test crossings-walk-names {two devices of one figure name fail} -body {
    orpine::crossings::devices [file join $cases walk_names.spice] top
} -returnCodes error -match glob -result {*share the figure name xa_xb_xm}

test crossings-walk-top {a netlist without the top cell fails} -body {
    orpine::crossings::devices [file join $cases walk.spice] gmc_biquad
} -returnCodes error -match glob -result {*holds no subcircuit gmc_biquad}

test crossings-walk-missing {a missing netlist fails} -body {
    orpine::crossings::devices [file join $cases absent.spice] top
} -returnCodes error -match glob -result {netlist * not found}

# ------------------------------------------------------------------------------
# Probe deck
# ------------------------------------------------------------------------------

test crossings-probe-deck {one probe line per device and point, the title line first} -body {
    set devices [orpine::crossings::devices [file join $cases walk.spice] top]
    set text [orpine::crossings::probe_deck [file join $root benches headroom.sp] $devices \
        [file join $cases walk.spice]]
    set lines [split $text \n]
    list [lindex $lines 0] \
        [llength [lsearch -all -regexp $lines {^let margin_(rest|plus|minus)_\w+_mv = }]] \
        [lsearch -inline -regexp $lines {^let margin_plus_xa_xl1_xrp_mv}]
} -result {{gmc_biquad device headroom at rest and at the signal peak} 27 {let margin_plus_xa_xl1_xrp_mv = 1e3*(@n.xdut.xa.xl1.xrp.nsg13_lv_pmos[vds] - @n.xdut.xa.xl1.xrp.nsg13_lv_pmos[vdss] - headroom)}}

test crossings-probe-deck-empty {a deck without devices fails} -body {
    orpine::crossings::probe_deck [file join $root benches headroom.sp] {} \
        [file join $cases walk.spice]
} -returnCodes error -result {no devices to probe}

# ------------------------------------------------------------------------------
# Printed margins
# ------------------------------------------------------------------------------

test crossings-margins {every device at every point, read from the printed figures} -body {
    set found [orpine::crossings::margins [printed printed_good.out] $small 0.2]
    list [dict size $found] [dict get $found margin_plus_xa_xm1_mv]
} -result {9 {xa.xm1 plus 12.0 saturated}}

test crossings-margins-garbled {a garbled printed figure fails} -body {
    orpine::crossings::margins [printed printed_garbled.out] $small 0.2
} -returnCodes error -match glob -result {unparsed result line: margin_plus_xa_xm2_mv = 2.1e+02.5}

test crossings-margins-missing {a missing printed figure fails} -body {
    orpine::crossings::margins [printed printed_missing.out] $small 0.2
} -returnCodes error -result {the run printed no margin_minus_xa_xm2_mv}

test crossings-margins-text {a figure that is not a number fails} -body {
    set figures [printed printed_good.out]
    dict set figures margin_rest_xa_xm1_mv nan
    orpine::crossings::margins $figures $small 0.2
} -returnCodes error -result {the run gives margin_rest_xa_xm1_mv = "nan"}

test crossings-margins-peak-short {a peak 0.6 mV short of 100 mV fails} -body {
    orpine::crossings::margins [printed printed_short_peak.out] $small 0.2
} -returnCodes error -result {the plus peak reached 99.4 mV, not 100.0 mV}

test crossings-margins-peak-inside {a peak 0.45 mV short of 100 mV holds} -body {
    set figures [printed printed_good.out]
    dict set figures vod_minus_mv -99.55
    dict size [orpine::crossings::margins $figures $small 0.2]
} -result 9

test crossings-margins-peak-past {a peak 0.55 mV past -100 mV fails} -body {
    set figures [printed printed_good.out]
    dict set figures vod_minus_mv -100.55
    orpine::crossings::margins $figures $small 0.2
} -returnCodes error -result {the minus peak reached -100.55 mV, not -100.0 mV}

# ------------------------------------------------------------------------------
# Least margin
# ------------------------------------------------------------------------------

test crossings-least-first {the least margin when it comes first} -body {
    orpine::crossings::least [entries xa.xm1 plus 12.0 saturated xa.xm2 rest 30.0 saturated]
} -result {xa.xm1 plus 12.0}

test crossings-least-last {the least margin when it comes last} -body {
    orpine::crossings::least [entries xa.xm2 rest 30.0 saturated xa.xm1 plus 12.0 saturated]
} -result {xa.xm1 plus 12.0}

test crossings-least-triode {a device in triode by design is left out of the pick} -body {
    orpine::crossings::least [entries xa.xr rest -750.0 triode xa.xm2 minus 30.0 saturated \
        xa.xm1 plus 12.0 saturated]
} -result {xa.xm1 plus 12.0}

test crossings-least-equal {of equal margins the first is kept} -body {
    orpine::crossings::least [entries xa.xm2 minus 12.0 saturated xa.xm1 plus 12.0 saturated]
} -result {xa.xm2 minus 12.0}

test crossings-least-printed {the least margin of a printed run} -body {
    orpine::crossings::least [orpine::crossings::margins [printed printed_good.out] $small 0.2]
} -result {xa.xm1 plus 12.0}

test crossings-least-garbled {a margin that is not a number fails} -body {
    orpine::crossings::least [entries xa.xm1 plus 12.0 saturated xa.xm2 rest 3O.0 saturated]
} -returnCodes error -match glob -result {*3O.0*}

test crossings-least-none {margins without a saturated device fail} -body {
    orpine::crossings::least [entries xa.xr rest -750.0 triode]
} -returnCodes error -result {no saturated device among the margins}

# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

set held {{q q 0.6363 0.7777} {supply_current idd_ua {} 200.0}}
set tuned {q 0.7 idd_ua 100.0 trim_bracketed 1 vtune_trim 0.34}

test crossings-judge-pass {a case inside every row and at zero margin passes} -body {
    orpine::crossings::judge $held $tuned {xa.xm1 plus 0.0}
} -result {}

test crossings-judge-headroom-past {a margin 0.001 mV below VDSsat + 50 mV fails} -body {
    orpine::crossings::judge $held $tuned {xa.xm1 plus -0.001}
} -result {{headroom: xa.xm1 0.001 mV below VDSsat + 50 mV (plus)}}

test crossings-judge-q-past {q just below its lower limit fails} -body {
    orpine::crossings::judge $held [dict replace $tuned q 0.6362] {xa.xm1 plus 5.0}
} -result {{q: q 0.6362 below 0.6363}}

test crossings-judge-q-at {q at its lower limit holds} -body {
    orpine::crossings::judge $held [dict replace $tuned q 0.6363] {xa.xm1 plus 5.0}
} -result {}

test crossings-judge-idd-past {idd just above 200 uA fails} -body {
    orpine::crossings::judge $held [dict replace $tuned idd_ua 200.01] {xa.xm1 plus 5.0}
} -result {{supply_current: idd_ua 200.01 above 200}}

test crossings-judge-trim {a clamped trim fails} -body {
    orpine::crossings::judge $held [dict replace $tuned trim_bracketed 0 vtune_trim 0.2] \
        {xa.xm1 plus 5.0}
} -result {{trim not bracketed, vtune clamped at 0.200 V}}

test crossings-judge-missing {a row whose figure the tune run did not print fails} -body {
    orpine::crossings::judge $held [dict remove $tuned idd_ua] {xa.xm1 plus 5.0}
} -result {{supply_current: tune printed no idd_ua}}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

test crossings-command-no-netlist {the command without a written netlist fails and names make write's step} -body {
    set build [file join $runs empty_build]
    file delete -force $build
    file mkdir $build
    set status [catch {exec [info nameofexecutable] [file join $root bin orpine-sizer] \
        --build $build crossings [file join $root spec gmc_biquad.tcl]} message details]
    list $status [lindex [dict get $details -errorcode] 0] \
        [string match "*gmc_biquad.spice not found, run bin/orpine-sizer write*" $message]
} -result {1 CHILDSTATUS 1}

# ------------------------------------------------------------------------------
# Deck on the written netlist
# ------------------------------------------------------------------------------

# At tt and vtune 0.35 V the PMOS loads keep a few hundred mV, so a sign slip
# of the PMOS probes shows as a negative load margin.
test crossings-deck-tt {the filled deck at tt prints every margin and reaches both peaks} -body {
    set netlist [file join $root build gmc_biquad gmc_biquad.spice]
    if {![file exists $netlist]} {
        error "build/gmc_biquad/gmc_biquad.spice not found, run make write first"
    }
    set devices [orpine::crossings::devices $netlist gmc_biquad]
    set folder [file join $runs deck_tt]
    file delete -force $folder
    file mkdir [file join $folder deck]
    set deck [file join $folder deck headroom.sp]
    set channel [open $deck w]
    puts $channel [orpine::crossings::probe_deck [file join $root benches headroom.sp] $devices $netlist]
    close $channel
    set run [orpine::verify::Run $spec [file join $folder deck] $folder headroom tt 0.35]
    set settings [dict replace [dict get $run settings] headroom 0.05]
    set figures [orpine::verify::bench_run $deck $settings $netlist headroom [file join $folder run]]
    set found [orpine::crossings::margins $figures $devices [dict get $spec filter swing_vpp]]
    set loads {}
    dict for {figure entry} $found {
        lassign $entry device point value
        if {[regexp {\.x[cdef][12]$} $device] && $value <= 0.0} {
            lappend loads $device
        }
    }
    list [dict size $found] [lsort -unique $loads]
} -result {210 {}}

cleanupTests
