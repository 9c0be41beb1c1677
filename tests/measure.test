# ------------------------------------------------------------------------------
# measure.test: large-signal figures and biquad noise
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::measure
package require orpine::ngspice

set cases [file join $root tests cases measure]
set runs  [file join $root build tests measure]
file mkdir $runs

set pi [expr {acos(-1.0)}]
set kT [expr {1.380649e-23 * 300.15}]

# Samples a sum of sines on a 0.25 offset over whole periods. The last sample
# falls one span after the first, as linearize gives it.
proc tone {first frequency periods per_period amplitudes} {
    set count [expr {$periods * $per_period}]
    set step  [expr {1.0 / ($frequency * $per_period)}]
    set times {}
    set values {}
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$first + $index * $step}]
        set value 0.25
        dict for {harmonic amplitude} $amplitudes {
            set value [expr {$value + $amplitude * sin(2 * $::pi * $harmonic * $frequency * $time + 0.3 * $harmonic)}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

proc write_wrdata {name times values} {
    set path [file join $::runs $name]
    set channel [open $path w]
    foreach time $times value $values {
        puts $channel [format "% .8e % .8e " $time $value]
    }
    close $channel
    return $path
}

# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

test read-columns-two-vectors {two vectors give four columns, last line without newline} -body {
    set columns [orpine::measure::read_columns [file join $cases two_vectors.txt] 4]
    list [llength $columns] [lindex $columns 0] [lindex $columns 3 end]
} -result {4 {-0.2 -0.1 0.0 0.1 0.2} 9.6402758e-6}

test read-columns-three-lines {three lines are enough} -body {
    llength [lindex [orpine::measure::read_columns [file join $cases three_lines.txt] 4] 1]
} -result 3

test read-columns-two-lines {two lines are too few} -body {
    orpine::measure::read_columns [file join $cases two_lines.txt] 4
} -returnCodes error -match glob -result {wrdata file * holds 2 lines, needs at least 3}

test read-columns-missing {a missing file is an error} -body {
    orpine::measure::read_columns [file join $cases no_such_file.txt] 4
} -returnCodes error -match glob -result {wrdata file * not found}

test read-columns-letter {a letter in a number is an error} -body {
    orpine::measure::read_columns [file join $cases letter_in_number.txt] 4
} -returnCodes error -match glob -result {line 4 of *: field 4 "7.61594156e-O6" is not a number}

test read-columns-short-line {a line with three of four fields is an error} -body {
    orpine::measure::read_columns [file join $cases short_line.txt] 4
} -returnCodes error -match glob -result {line 4 of * has 3 fields, needs 4:*}

test read-columns-nan {a nan field is an error} -body {
    orpine::measure::read_columns [file join $cases nan_field.txt] 4
} -returnCodes error -match glob -result {line 4 of *: field 4 "-nan" is not a number}

test read-columns-inf {an inf field is an error} -body {
    orpine::measure::read_columns [file join $cases inf_field.txt] 4
} -returnCodes error -match glob -result {line 2 of *: field 4 "-inf" is not a number}

test read-columns-wrong-count {a file of two vectors read as one is an error} -body {
    orpine::measure::read_columns [file join $cases two_vectors.txt] 2
} -returnCodes error -match glob -result {line 1 of * has 4 fields, needs 2:*}

test read-columns-zero-count {a column count of zero is an error} -body {
    orpine::measure::read_columns [file join $cases two_vectors.txt] 0
} -returnCodes error -result {column count "0" is not a positive integer}

# ------------------------------------------------------------------------------
# Harmonic distortion
# ------------------------------------------------------------------------------

# 0.003 and 0.01 of the fundamental are -50.46 and -40.00 dB. The file keeps
# the nine digits of wrdata.
test harmonics-hand {HD2 and HD3 of a written four-period tone} -body {
    lassign [tone 2e-6 1e6 4 256 {1 1.0 2 0.003 3 0.01}] times values
    set path [write_wrdata tone_40db.txt $times $values]
    lassign [orpine::measure::read_columns $path 2] times values
    set result [orpine::measure::harmonics $times $values 1e6]
    list [format %.5f [dict get $result h1]] [format %.2f [dict get $result hd2_db]] \
        [format %.3f [dict get $result hd3_db]]
} -result {1.00000 -50.46 -40.000}

test harmonics-hd3-just-inside {HD3 of -40.1 dB meets -40 dB} -body {
    lassign [tone 2e-6 1e6 4 256 [list 1 1.0 2 0.003 3 [expr {pow(10, -40.1 / 20)}]]] times values
    set result [orpine::measure::harmonics $times $values 1e6]
    orpine::measure::at_most [dict get $result hd3_db] -40.0
} -result 1

test harmonics-hd3-just-past {HD3 of -39.9 dB misses -40 dB} -body {
    lassign [tone 2e-6 1e6 4 256 [list 1 1.0 2 0.003 3 [expr {pow(10, -39.9 / 20)}]]] times values
    set result [orpine::measure::harmonics $times $values 1e6]
    orpine::measure::at_most [dict get $result hd3_db] -40.0
} -result 0

test harmonics-grid-just-inside {a sample 0.9e-6 of the span off the grid passes} -body {
    lassign [tone 2e-6 1e6 4 256 {1 1.0 3 0.01}] times values
    lset times 300 [expr {[lindex $times 300] + 0.9e-6 * 4e-6}]
    format %.2f [dict get [orpine::measure::harmonics $times $values 1e6] hd3_db]
} -result -40.00

test harmonics-grid-just-past {a sample 1.1e-6 of the span off the grid is an error} -body {
    lassign [tone 2e-6 1e6 4 256 {1 1.0 3 0.01}] times values
    lset times 300 [expr {[lindex $times 300] + 1.1e-6 * 4e-6}]
    orpine::measure::harmonics $times $values 1e6
} -returnCodes error -match glob -result {time grid not uniform at point 300 *}

test harmonics-raw-grid {a transient grid whose step doubles is an error} -body {
    set times {}
    set values {}
    set time 0.0
    for {set index 0} {$index < 200} {incr index} {
        lappend times $time
        lappend values [expr {sin(2 * $pi * 1e6 * $time)}]
        set time [expr {$time + ($index < 100 ? 1e-9 : 2e-9)}]
    }
    orpine::measure::harmonics $times $values 1e6
} -returnCodes error -match glob -result {time grid not uniform at point *}

test harmonics-span-just-inside {a span 0.9e-6 off four whole periods passes} -body {
    lassign [tone 2e-6 1e6 4 256 {1 1.0 3 0.01}] times values
    format %.2f [dict get [orpine::measure::harmonics $times $values [expr {1e6 * (1 + 0.9e-6)}]] hd3_db]
} -result -40.00

test harmonics-span-just-past {a span 1.1e-6 off four whole periods is an error} -body {
    lassign [tone 2e-6 1e6 4 256 {1 1.0 3 0.01}] times values
    orpine::measure::harmonics $times $values [expr {1e6 * (1 + 1.1e-6)}]
} -returnCodes error -match glob -result {span * holds 4.0000044 periods of * Hz, not a whole number}

test harmonics-half-period {a span of 4.5 periods is an error} -body {
    lassign [tone 2e-6 1e6 4 256 {1 1.0 3 0.01}] times values
    orpine::measure::harmonics $times $values 1.125e6
} -returnCodes error -match glob -result {span * holds 4.5 periods *}

test harmonics-nyquist-just-inside {seven samples per period resolve HD3} -body {
    lassign [tone 2e-6 1e6 4 7 {1 1.0 3 0.01}] times values
    format %.2f [dict get [orpine::measure::harmonics $times $values 1e6] hd3_db]
} -result -40.00

test harmonics-nyquist-just-past {six samples per period leave HD3 at Nyquist} -body {
    lassign [tone 2e-6 1e6 4 6 {1 1.0 3 0.01}] times values
    orpine::measure::harmonics $times $values 1e6
} -returnCodes error -result {24 samples over 4 periods leave harmonic 3 at or above Nyquist}

test harmonics-flat {a flat waveform is an error} -body {
    lassign [tone 2e-6 1e6 4 256 {}] times values
    orpine::measure::harmonics $times $values 1e6
} -returnCodes error -result {waveform is flat}

test harmonics-no-fundamental {a waveform of harmonic 2 alone is an error} -body {
    lassign [tone 2e-6 1e6 4 256 {2 0.5}] times values
    orpine::measure::harmonics $times $values 1e6
} -returnCodes error -match glob -result {fundamental * is zero against a waveform of 0.5 peak}

test harmonics-too-few {two samples are too few} -body {
    orpine::measure::harmonics {0.0 1e-6} {0.0 0.0} 1e6
} -returnCodes error -result {times holds 2 points, needs at least 3}

test harmonics-nan {a NaN sample is an error} -body {
    lassign [tone 2e-6 1e6 4 256 {1 1.0}] times values
    lset values 17 nan
    orpine::measure::harmonics $times $values 1e6
} -returnCodes error -result {values point 17 "nan" is not a number}

test harmonics-lengths {times and values of unequal length are an error} -body {
    lassign [tone 2e-6 1e6 4 256 {1 1.0}] times values
    orpine::measure::harmonics $times [lrange $values 0 end-1] 1e6
} -returnCodes error -result {1025 times but 1024 values}

# ------------------------------------------------------------------------------
# Gm compression
# ------------------------------------------------------------------------------

# iod = 10 uA tanh(vid / 0.1 V) has gm_small = 100 uS, so the secant ratio at
# a peak p is tanh(p / 0.1) / (p / 0.1).
proc tanh_sweep {} {
    set inputs {}
    set outputs {}
    for {set index -300} {$index <= 300} {incr index} {
        set vid [expr {$index / 1000.0}]
        lappend inputs $vid
        lappend outputs [expr {10e-6 * tanh($vid / 0.1)}]
    }
    return [list $inputs $outputs]
}

test secant-tanh-on-grid {a 100 mV peak gives tanh(1)} -body {
    lassign [tanh_sweep] inputs outputs
    set ratio [orpine::measure::secant_ratio $inputs $outputs 0.1 100e-6]
    expr {abs($ratio - tanh(1.0)) < 1e-9}
} -result 1

test secant-tanh-between {a 150.5 mV peak between points gives tanh(x)/x within 1e-4} -body {
    lassign [tanh_sweep] inputs outputs
    set ratio [orpine::measure::secant_ratio $inputs $outputs 0.1505 100e-6]
    expr {abs($ratio - tanh(1.505) / 1.505) < 1e-4}
} -result 1

test secant-even-terms {an offset and a square term leave tanh(x)/x unchanged} -body {
    lassign [tanh_sweep] inputs outputs
    set skewed {}
    foreach vid $inputs output $outputs {
        lappend skewed [expr {$output + 0.5e-6 + 1e-6 * ($vid / 0.1) ** 2}]
    }
    set ratio [orpine::measure::secant_ratio $inputs $skewed 0.2 100e-6]
    expr {abs($ratio - tanh(2.0) / 2.0) < 1e-9}
} -result 1

test secant-peak-just-inside {a peak at the end of the sweep passes} -body {
    lassign [tanh_sweep] inputs outputs
    set ratio [orpine::measure::secant_ratio $inputs $outputs 0.3 100e-6]
    expr {abs($ratio - tanh(3.0) / 3.0) < 1e-9}
} -result 1

test secant-peak-just-past {a peak 0.1 mV past the sweep is an error} -body {
    lassign [tanh_sweep] inputs outputs
    orpine::measure::secant_ratio $inputs $outputs 0.3001 100e-6
} -returnCodes error -result {peak +-0.3001 lies outside the sweep -0.3 to 0.3}

test secant-low-end-past {a sweep that stops short at the low end is an error} -body {
    lassign [tanh_sweep] inputs outputs
    orpine::measure::secant_ratio [lrange $inputs 1 end] [lrange $outputs 1 end] 0.3 100e-6
} -returnCodes error -result {peak +-0.3 lies outside the sweep -0.299 to 0.3}

test secant-peak-zero {a zero peak is an error} -body {
    lassign [tanh_sweep] inputs outputs
    orpine::measure::secant_ratio $inputs $outputs 0.0 100e-6
} -returnCodes error -result {peak 0.0 is not positive}

test secant-gm-zero {a zero small-signal Gm is an error} -body {
    lassign [tanh_sweep] inputs outputs
    orpine::measure::secant_ratio $inputs $outputs 0.1 0.0
} -returnCodes error -result {small-signal Gm 0.0 is not positive}

test secant-not-increasing {a sweep that steps back is an error} -body {
    orpine::measure::secant_ratio {-0.2 -0.1 -0.1 0.1 0.2} {-2 -1 -1 1 2} 0.1 1.0
} -returnCodes error -result {inputs not strictly increasing at point 2 (-0.1 then -0.1)}

test secant-lengths {inputs and outputs of unequal length are an error} -body {
    orpine::measure::secant_ratio {-0.2 -0.1 0.0 0.1 0.2} {-2 -1 0 1} 0.1 1.0
} -returnCodes error -result {5 inputs but 4 outputs}

test secant-garbled {an output that is not a number is an error} -body {
    orpine::measure::secant_ratio {-0.2 -0.1 0.0 0.1 0.2} {-2 -1 0 1.O 2} 0.1 1.0
} -returnCodes error -result {outputs point 3 "1.O" is not a number}

test secant-too-few {one point is too few} -body {
    orpine::measure::secant_ratio {0.0} {0.0} 0.1 1.0
} -returnCodes error -result {inputs holds 1 points, needs at least 2}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

test at-most-just-inside {-40.01 is at most -40} -body {
    orpine::measure::at_most -40.01 -40
} -result 1

test at-most-equal {-40 is at most -40} -body {
    orpine::measure::at_most -40.0 -40
} -result 1

test at-most-just-past {-39.99 is not at most -40} -body {
    orpine::measure::at_most -39.99 -40
} -result 0

test at-least-just-inside {0.901 is at least 0.9} -body {
    orpine::measure::at_least 0.901 0.9
} -result 1

test at-least-just-past {0.899 is not at least 0.9} -body {
    orpine::measure::at_least 0.899 0.9
} -result 0

test at-most-garbled {a value that is not a number is an error} -body {
    orpine::measure::at_most -4O.0 -40
} -returnCodes error -result {value "-4O.0" is not a number}

test at-least-nan {a NaN value is an error} -body {
    orpine::measure::at_least NaN 0.9
} -returnCodes error -result {value "NaN" is not a number}

test at-least-inf-limit {an infinite limit is an error} -body {
    orpine::measure::at_least 0.95 -inf
} -returnCodes error -result {limit "-inf" is not a number}

test at-most-overflow {a value past the double range is an error} -body {
    orpine::measure::at_most 1e400 -40
} -returnCodes error -result {value "1e400" is out of range}

# expr would read 010 as octal 8, which is below 9
test at-most-leading-zero {010 is read as ten, so it is not at most 9} -body {
    orpine::measure::at_most 010 9
} -result 0

# ------------------------------------------------------------------------------
# Worst corner
# ------------------------------------------------------------------------------

test worst-least-first {the least ratio is found when it comes first} -body {
    orpine::measure::worst {ss_hot 0.82 tt 0.91 ff_cold 0.88} least
} -result {ss_hot 0.82}

test worst-least-last {the least ratio is found when it comes last} -body {
    orpine::measure::worst {tt 0.91 ff_cold 0.88 ss_hot 0.82} least
} -result {ss_hot 0.82}

test worst-greatest-first {the greatest HD3 is found when it comes first} -body {
    orpine::measure::worst {sf_hot -38.2 tt -44.0 fs_cold -41.5} greatest
} -result {sf_hot -38.2}

test worst-greatest-last {the greatest HD3 is found when it comes last} -body {
    orpine::measure::worst {tt -44.0 fs_cold -41.5 sf_hot -38.2} greatest
} -result {sf_hot -38.2}

test worst-sense {an unknown sense is an error} -body {
    orpine::measure::worst {tt 0.91} lowest
} -returnCodes error -result {sense "lowest" is neither least nor greatest}

test worst-empty {an empty set is an error} -body {
    orpine::measure::worst {} least
} -returnCodes error -result {no figures given}

test worst-odd-list {a list that is not a dict is an error} -body {
    orpine::measure::worst {tt 0.91 ss_hot} least
} -returnCodes error -result {no figures given}

test worst-not-number {a figure that is not a number is an error} -body {
    orpine::measure::worst {tt 0.91 ss_hot -nan} least
} -returnCodes error -result {figure ss_hot "-nan" is not a number}

# ------------------------------------------------------------------------------
# Biquad noise
# ------------------------------------------------------------------------------

# With S_v = xi 4kT/Gm and Gm = sqrt(2) w0 C2 the output noise from 0 to
# infinity is 3 xi kT/C2. For xi = 2, T = 300.15 K, C2 = 5 pF and
# f0 = 1.59 MHz: kT = 4.1440e-21 J, Gm = 70.64 uS, S_v = 4.6930e-16 V^2/Hz
# (21.663 nV/sqrt(Hz)) and 3 xi kT/C2 = 4.9728e-9 V^2, or 70.52 uV rms. The
# band above 1 GHz holds 4 S_v f0^2 / 1 GHz = 4.7e-12 V^2, 0.05 % of the rms.
test biquad-noise-hand {white cell noise gives 70.52 uV from 1 Hz to 1 GHz} -body {
    set noise [orpine::measure::biquad_output_noise {1 1e9} {21.663e-9 21.663e-9} 1.59e6 1 1e9]
    expr {abs($noise / 70.52e-6 - 1) < 0.01}
} -result 1

# Deck figures for rn = 20 kohm, S_v = 4kT rn = 3.3152e-16 V^2/Hz. From
# 100 Hz to 15.9 MHz the node-1 cells give 1.171e-9 V^2 and the node-2 cells
# 2.131e-9 V^2, 57.46 uV in all. Half or double S_v moves the rms by 29 % or
# 41 % and node-2 cells taken through C2 instead of C1 give 41.3 uV. The
# terms swapped, 2 + (f/f0)^2 for 1 + 2 (f/f0)^2, give 58.37 uV, only 1.6 %
# high, so the band up to f0 is held as well. There the terms are 0.914e-9
# and 0.514e-9 V^2, 37.79 uV, and the swap gives 45.66 uV, 21 % high.
proc simulated_noise {folder} {
    set text [orpine::ngspice::prepare [file join $::cases biquad_noise_ideal.sp] {}]
    return [orpine::ngspice::run $text [file join $::runs $folder] \
        -expect {full_band_noise_v low_band_noise_v}]
}

test biquad-noise-simulated-full {the full band agrees with ngspice within 2 %} -body {
    set results [simulated_noise full_band]
    set density [expr {sqrt(4 * $kT * 20e3)}]
    set noise [orpine::measure::biquad_output_noise \
        [list 100 15.9e6] [list $density $density] 1.59e6 100 15.9e6]
    expr {abs($noise / [dict get $results full_band_noise_v] - 1) < 0.02}
} -result 1

test biquad-noise-simulated-low {the band up to f0 agrees with ngspice within 2 %} -body {
    set results [simulated_noise low_band]
    set density [expr {sqrt(4 * $kT * 20e3)}]
    set noise [orpine::measure::biquad_output_noise \
        [list 100 15.9e6] [list $density $density] 1.59e6 100 1.59e6]
    expr {abs($noise / [dict get $results low_band_noise_v] - 1) < 0.02}
} -result 1

# S_v = 1e-12/f V^2/Hz given at 1, 10 and 1000 Hz is a straight line in
# log-log, and far below f0 the biquad passes it unchanged, so the noise is
# sqrt(2e-12 ln 1000) = 3.7169 uV. Linear interpolation would give more.
test biquad-noise-flicker {flicker noise is interpolated log-log} -body {
    set noise [orpine::measure::biquad_output_noise {1 10 1000} {1e-6 3.16227766e-7 3.16227766e-8} \
        1.59e6 1 1000]
    format %.4e $noise
} -result 3.7169e-06

test biquad-noise-fmin-just-inside {a band from the first density point passes} -body {
    set noise [orpine::measure::biquad_output_noise {100 15.9e6} {18.2e-9 18.2e-9} 1.59e6 100 15.9e6]
    expr {$noise > 0}
} -result 1

test biquad-noise-fmin-just-past {a band from just below the first point is an error} -body {
    orpine::measure::biquad_output_noise {100 15.9e6} {18.2e-9 18.2e-9} 1.59e6 99.99 15.9e6
} -returnCodes error -result {band 99.99 to 15900000.0 Hz lies outside the densities, 100.0 to 15900000.0 Hz}

test biquad-noise-fmax-just-past {a band past the last point is an error} -body {
    orpine::measure::biquad_output_noise {100 15.9e6} {18.2e-9 18.2e-9} 1.59e6 100 15.91e6
} -returnCodes error -match glob -result {band 100.0 to 15910000.0 Hz lies outside the densities,*}

test biquad-noise-not-increasing {frequencies that step back are an error} -body {
    orpine::measure::biquad_output_noise {100 1e4 1e3 1e6} {1e-8 1e-8 1e-8 1e-8} 1.59e6 100 1e6
} -returnCodes error -result {frequencies not strictly increasing at point 2 (10000.0 then 1000.0)}

test biquad-noise-nan {a NaN density is an error} -body {
    orpine::measure::biquad_output_noise {100 1e3 1e6} {1e-8 nan 1e-8} 1.59e6 100 1e6
} -returnCodes error -result {densities point 1 "nan" is not a number}

test biquad-noise-zero-density {a zero density is an error} -body {
    orpine::measure::biquad_output_noise {100 1e3 1e6} {1e-8 0 1e-8} 1.59e6 100 1e6
} -returnCodes error -result {density 0.0 at 1000.0 Hz is not positive}

test biquad-noise-one-point {one density point is too few} -body {
    orpine::measure::biquad_output_noise {100} {1e-8} 1.59e6 100 100
} -returnCodes error -result {frequencies holds 1 points, needs at least 2}

test biquad-noise-lengths {frequencies and densities of unequal length are an error} -body {
    orpine::measure::biquad_output_noise {100 1e3 1e6} {1e-8 1e-8} 1.59e6 100 1e6
} -returnCodes error -result {3 frequencies but 2 densities}

test biquad-noise-f0-zero {a zero f0 is an error} -body {
    orpine::measure::biquad_output_noise {100 1e6} {1e-8 1e-8} 0 100 1e6
} -returnCodes error -result {f0 0.0 is not positive}

# ------------------------------------------------------------------------------
# Dynamic range
# ------------------------------------------------------------------------------

test dynamic-range-hand {0.5 V rms over 50 uV rms is 80 dB} -body {
    format %.3f [orpine::measure::dynamic_range_db 0.5 50e-6]
} -result 80.000

test dynamic-range-zero-noise {a zero noise is an error} -body {
    orpine::measure::dynamic_range_db 0.5 0
} -returnCodes error -result {noise 0.0 is not positive}

test dynamic-range-negative-swing {a negative swing is an error} -body {
    orpine::measure::dynamic_range_db -0.5 50e-6
} -returnCodes error -result {swing -0.5 is not positive}

test dynamic-range-garbled {a swing that is not a number is an error} -body {
    orpine::measure::dynamic_range_db 0.5V 50e-6
} -returnCodes error -result {swing "0.5V" is not a number}

# ------------------------------------------------------------------------------
# Block scale
# ------------------------------------------------------------------------------

# 70.71 mV rms over 60.5 dB allows 70.71 mV / 1059.25 = 66.76 uV, so a cell
# with 70 uV of biquad noise must be scaled by (70 / 66.76)^2 = 1.0996.
test block-scale-hand {70 uV against 60.5 dB needs a scale of 1.0996} -body {
    lassign [orpine::measure::block_scale {tt 70e-6} [expr {0.2 / (2 * sqrt(2))}] 60.5] scale corner
    list [format %.4f $scale] $corner
} -result {1.0996 tt}

test block-scale-worst-last {the noisiest corner sets the scale when it comes last} -body {
    lindex [orpine::measure::block_scale {tt 60e-6 ff_cold 55e-6 sf_hot 70e-6} 0.0707 60.5] 1
} -result sf_hot

test block-scale-worst-first {the noisiest corner sets the scale when it comes first} -body {
    lindex [orpine::measure::block_scale {sf_hot 70e-6 tt 60e-6 ff_cold 55e-6} 0.0707 60.5] 1
} -result sf_hot

test block-scale-garbled {a noise that is not a number is an error} -body {
    orpine::measure::block_scale {tt 70u} 0.0707 60.5
} -returnCodes error -match glob -result {*not a number}

test block-scale-zero {a zero noise is an error} -body {
    orpine::measure::block_scale {tt 0.0} 0.0707 60.5
} -returnCodes error -result {noise at tt is not positive}

test block-scale-empty {no corner is an error} -body {
    orpine::measure::block_scale {} 0.0707 60.5
} -returnCodes error -result {no corner noise given}

cleanupTests
