# ------------------------------------------------------------------------------
# cellbench.tcl: transconductor cell figures at one bias point
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require orpine::ngspice
package require orpine::measure
package provide orpine::cellbench 1.0

namespace eval ::orpine::cellbench {
    namespace export measure_point margins

    variable f0         1.59e6
    variable band       {100 15.9e6}
    variable tone       318e3
    variable tone_peak  0.1
    variable boltzmann  1.380649e-23
}

# Returns a dict of the device margins named in devices (device -> type) from
# the figures margin_DEVICE_mv of one run.
proc ::orpine::cellbench::margins {results devices} {
    set margins [dict create]
    dict for {device type} $devices {
        dict set margins $device [orpine::ngspice::figure $results margin_${device}_mv]
    }
    return $margins
}

# Runs the transfer, Gm and tone benches at one bias point. simulate is a
# command prefix called with bench, extra settings and run folder, which
# returns the figures of the run. target_us sizes the tone load, so that the
# output swing equals the input swing at the tone.
proc ::orpine::cellbench::measure_point {simulate devices target_us temperature folder} {
    variable f0
    variable band
    variable tone
    variable tone_peak
    variable boltzmann

    set point [dict create]

    # transfer, noise and current
    set transfer_folder [file join $folder transfer]
    set results [{*}$simulate gm_cell_transfer {} $transfer_folder]
    set gm_small [orpine::ngspice::figure $results gm_small_us]
    dict set point gm_small_us $gm_small
    dict set point i_cell_ua [orpine::ngspice::figure $results i_cell_ua]
    if {[dict exists $results i_gen_ua]} {
        dict set point i_gen_ua [dict get $results i_gen_ua]
    }
    lassign [orpine::measure::read_columns [file join $transfer_folder transfer.txt] 2] \
        inputs currents
    dict set point secant [orpine::measure::secant_ratio $inputs $currents \
        $tone_peak [expr {1e-6 * $gm_small}]]
    lassign [orpine::measure::read_columns [file join $transfer_folder noise.txt] 2] \
        frequencies densities
    dict set point noise_rms [orpine::measure::biquad_output_noise $frequencies $densities \
        $f0 {*}$band]
    set index [lsearch -real -sorted -increasing -bisect $frequencies 1e6]
    set density [lindex $densities $index]
    dict set point xi [expr {$density * $density * 1e-6 * $gm_small
        / (4 * $boltzmann * ($temperature + 273.15))}]
    dict set point xi_frequency [lindex $frequencies $index]

    # gain, Gm into the floating load and headroom
    set results [{*}$simulate gm_cell_gm {} [file join $folder gm]]
    dict set point gm_results $results
    dict set point gain_db [orpine::ngspice::figure $results gain_db]
    dict set point margins [margins $results $devices]
    dict set point least_margin [orpine::measure::worst [dict get $point margins] least]

    # tone into the floating capacitor
    set cload [expr {1e-6 * $target_us / (2 * acos(-1) * $tone)}]
    set hd3_folder [file join $folder hd3]
    set results [{*}$simulate gm_cell_hd3 [list cload $cload ftone $tone vpeak $tone_peak] \
        $hd3_folder]
    dict set point vod_peak_mv [orpine::ngspice::figure $results vod_peak_mv]
    lassign [orpine::measure::read_columns [file join $hd3_folder capacitor.txt] 2] \
        times values
    set harmonics [orpine::measure::harmonics $times $values $tone]
    dict set point hd3_db [dict get $harmonics hd3_db]
    dict set point gm_large_us [expr {1e6 * [dict get $harmonics h1] / $tone_peak}]
    return $point
}
