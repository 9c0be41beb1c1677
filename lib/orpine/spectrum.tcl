# ------------------------------------------------------------------------------
# spectrum.tcl: harmonics of a coherent tone record
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require orpine::measure
package provide orpine::spectrum 1.0

namespace eval ::orpine::spectrum {
    namespace export read_record harmonics

    # A span off whole periods by 1e-4 leaks about 3e-6 of the fundamental
    # into the third harmonic of a 16-period record, -110 dBc. The nine
    # digits that wrdata prints keep a 318 kHz record of 64 points a period
    # within 1e-6 periods and 1e-5 steps of its grid while it ends before
    # 1 ms.
    variable whole_tolerance 1e-4
    variable grid_tolerance  1e-3

    # Fewer periods let a slow settling residue leak into the harmonic bins.
    # At 32 samples a period the harmonics up to the 15th lie below Nyquist,
    # and only the 29th and higher alias onto the third.
    variable least_periods   8
    variable least_samples   32

    # Bins 1 to (harmonics + 1) periods - 1 that are not harmonics hold the
    # numerical floor. At -80 dBc it moves a -40 dBc harmonic by 0.09 dB.
    variable harmonic_count  5
    variable floor_limit_dbc -80.0
}

# ------------------------------------------------------------------------------
# Record file
# ------------------------------------------------------------------------------

# Three wrdata columns with one scale: time, signal and the tone frequency,
# which must be the same on every line.
proc ::orpine::spectrum::read_record {path} {
    lassign [orpine::measure::read_columns $path 3] times values tones
    set frequency [lindex $tones 0]
    set index 0
    foreach tone $tones {
        if {$tone != $frequency} {
            error "$path: tone column changes at line [expr {$index + 1}] ($frequency then $tone)"
        }
        incr index
    }
    if {$frequency <= 0.0} {
        error "$path: tone frequency $frequency is not positive"
    }
    return [list $times $values $frequency]
}

# ------------------------------------------------------------------------------
# Harmonics
# ------------------------------------------------------------------------------

proc ::orpine::spectrum::Degrees {radians} {
    set pi [expr {acos(-1.0)}]
    set wrapped [expr {fmod($radians, 2.0 * $pi)}]
    if {$wrapped > $pi} {
        set wrapped [expr {$wrapped - 2.0 * $pi}]
    } elseif {$wrapped <= -$pi} {
        set wrapped [expr {$wrapped + 2.0 * $pi}]
    }
    return [expr {$wrapped * 180.0 / $pi}]
}

# The record must hold whole periods on a uniform grid, with its last sample
# one span after the first, as linearize writes it. The first sample is
# dropped and the last, at the same phase, is kept. linearize puts the first
# point at tstart, where the transient output begins, and there it lay 1 uV
# off the periodic waveform at tt with the bench's time step and 74 uV with
# a time step of a whole grid step.
#
# The phase of harmonic k is arg(Xk) - k arg(X1). It does not depend on where
# the record starts, and it is 0 degrees for an expansive and 180 degrees for
# a compressive cubic term.
proc ::orpine::spectrum::harmonics {times values frequency} {
    variable whole_tolerance
    variable grid_tolerance
    variable least_periods
    variable least_samples
    variable harmonic_count
    variable floor_limit_dbc

    set times     [orpine::measure::Numbers $times times 3]
    set values    [orpine::measure::Numbers $values values 3]
    set frequency [orpine::measure::Number $frequency frequency]
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times but [llength $values] values"
    }
    if {$frequency <= 0.0} {
        error "tone frequency $frequency is not positive"
    }
    orpine::measure::Increasing $times times

    # uniform grid
    set first [lindex $times 0]
    set span  [expr {[lindex $times end] - $first}]
    set count [expr {[llength $times] - 1}]
    set step  [expr {$span / $count}]
    set index 0
    foreach time $times {
        set offset [expr {abs($time - ($first + $index * $step)) / $step}]
        if {$offset > $grid_tolerance} {
            error [format "time grid not uniform at point %d (%.3g of a step off, %g allowed)" \
                $index $offset $grid_tolerance]
        }
        incr index
    }

    # whole periods
    set periods [expr {$span * $frequency}]
    set whole   [expr {round($periods)}]
    if {abs($periods - $whole) > $whole_tolerance} {
        error [format "record of %.9g s holds %.9g periods of %.9g Hz, not a whole number\
            within %g" $span $periods $frequency $whole_tolerance]
    }
    if {$whole < $least_periods} {
        error "record holds $whole periods, needs at least $least_periods"
    }
    set per_period [expr {double($count) / $whole}]
    if {$per_period < $least_samples} {
        error [format "record holds %.6g samples a period, needs at least %d" \
            $per_period $least_samples]
    }

    # drop the opening sample
    set samples [lrange $values 1 end]
    set swing [expr {[tcl::mathfunc::max {*}$samples] - [tcl::mathfunc::min {*}$samples]}]
    if {$swing == 0.0} {
        error "record is flat"
    }

    lassign [orpine::measure::Twiddles $count] cosines sines

    # harmonic bins
    set result [dict create periods $whole samples_per_period $per_period]
    for {set harmonic 1} {$harmonic <= $harmonic_count} {incr harmonic} {
        lassign [orpine::measure::Bin $samples $cosines $sines [expr {$harmonic * $whole}]] \
            real imaginary
        dict set result h$harmonic [expr {hypot($real, $imaginary)}]
        set angle($harmonic) [expr {atan2($imaginary, $real)}]
    }
    set h1 [dict get $result h1]
    if {$h1 <= 1e-9 * $swing} {
        error [format "fundamental %.3g is zero against a record of %.3g peak to peak" $h1 $swing]
    }
    foreach harmonic {2 3} {
        set amplitude [dict get $result h$harmonic]
        if {$amplitude <= 0.0} {
            error "harmonic $harmonic is exactly zero, hd${harmonic}_dbc is undefined"
        }
        dict set result hd${harmonic}_dbc [expr {20.0 * log10($amplitude / $h1)}]
        dict set result phase${harmonic}_deg \
            [Degrees [expr {$angle($harmonic) - $harmonic * $angle(1)}]]
    }

    # numerical floor
    set floor 0.0
    set floor_bin 0
    set last [expr {($harmonic_count + 1) * $whole - 1}]
    for {set bin 1} {$bin <= $last} {incr bin} {
        if {$bin % $whole == 0} {
            continue
        }
        lassign [orpine::measure::Bin $samples $cosines $sines $bin] real imaginary
        set amplitude [expr {hypot($real, $imaginary)}]
        if {$amplitude > $floor} {
            set floor $amplitude
            set floor_bin $bin
        }
    }
    # A floor of exactly zero is given as -400 dBc, so that it stays a number.
    set floor_dbc [expr {$floor > 0.0 ? 20.0 * log10($floor / $h1) : -400.0}]
    dict set result floor_dbc $floor_dbc
    dict set result floor_bin $floor_bin
    if {$floor_dbc > $floor_limit_dbc} {
        error [format "largest bin between the harmonics is %.1f dBc at bin %d of %d periods,\
            above the floor limit of %g dBc" $floor_dbc $floor_bin $whole $floor_limit_dbc]
    }
    return $result
}
