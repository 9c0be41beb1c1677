# ------------------------------------------------------------------------------
# equations.test: filter and oscillator design relations
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::equations
package require orpine::measure
package require orpine::ngspice

set cases [file join $root tests cases equations]
set runs  [file join $root build tests equations]
file mkdir $runs

set pi [expr {acos(-1.0)}]

proc close_to {value target tolerance} {
    return [expr {abs($value / $target - 1.0) <= $tolerance}]
}

proc show {label value {unit ""}} {
    puts [string trimright [format "    %-44s %.6g %s" $label $value $unit]]
}

# Each deck runs once in a folder of its own, and later cases reuse the figures.
proc simulate {run deck settings expect} {
    global simulated
    if {![info exists simulated($run)]} {
        set text [orpine::ngspice::prepare [file join $::cases $deck] $settings]
        set simulated($run) [orpine::ngspice::run $text [file join $::runs $run] \
            -name [file rootname $deck] -expect $expect]
    }
    return $simulated($run)
}

proc read_spec {name} {
    set channel [open [file join $::root spec $name.tcl] r]
    set kept {}
    foreach line [split [read $channel] \n] {
        if {![regexp {^\s*#} $line]} {
            lappend kept $line
        }
    }
    close $channel
    return [join $kept \n]
}

# complex arithmetic on {real imaginary}
proc complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br ** 2 + $bi ** 2}]
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

# ------------------------------------------------------------------------------
# Thermal energy and SNR bound
# ------------------------------------------------------------------------------

test kt-hand {kT at 27 C is 4.1440e-21 J} -body {
    set value [orpine::equations::kt 27]
    show "kT at 27 C" $value J
    format %.4e $value
} -result 4.1440e-21

# ngspice keeps its own value of the Boltzmann constant, within 1e-6 of the SI one.
test kt-ngspice {kT agrees with the noise density of a resistor in ngspice} -body {
    set results [simulate rc_noise rc_noise.sp {r 1e3 c 1e-12 temp 27} {kt_j ktc_v2}]
    show "kT from 4kTR in ngspice" [dict get $results kt_j] J
    close_to [dict get $results kt_j] [orpine::equations::kt 27] 1e-5
} -result 1

test kt-temperature-just-inside {-273.14 C is above absolute zero} -body {
    format %.4e [orpine::equations::kt -273.14]
} -result 1.3806e-25

test snr-bound-hand {1 V and 1 pF at 27 C bound the SNR to 74.79 dB} -body {
    set value [orpine::equations::snr_bound_db 1.0 1e-12 27]
    show "SNR bound, 1 V, 1 pF, 27 C" $value dB
    format %.2f $value
} -result 74.79

test snr-bound-energy {the bound equals the stored over the thermal energy} -body {
    set kt [orpine::equations::kt 27]
    set energy [expr {10.0 * log10(0.5 * 1e-12 * (1.0 / 2.0) ** 2 / $kt)}]
    expr {abs([orpine::equations::snr_bound_db 1.0 1e-12 27] - $energy) < 1e-9}
} -result 1

test snr-bound-ngspice {the bound agrees with the kT/C of an RC in ngspice within 0.01 dB} -body {
    set results [simulate rc_noise rc_noise.sp {r 1e3 c 1e-12 temp 27} {kt_j ktc_v2}]
    set simulated_db [expr {10.0 * log10((1.0 ** 2 / 8.0) / [dict get $results ktc_v2])}]
    show "SNR bound from the ngspice kT/C" $simulated_db dB
    expr {abs([orpine::equations::snr_bound_db 1.0 1e-12 27] - $simulated_db) < 0.01}
} -result 1

# ------------------------------------------------------------------------------
# Active-RC integrator pole error
# ------------------------------------------------------------------------------

test pole-error-root-closed-form {a 1 % pole error needs x = 102.01} -body {
    set value [orpine::equations::pole_error_root 0.01]
    show "root of Eq. 3.20 at 1 %" $value
    format %.6f $value
} -result 102.010000

test pole-error-root-bisection {a bisection of Eq. 3.20 finds the same root} -body {
    set low 4.0
    set high 1e6
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {$middle - sqrt($middle ** 2 - 4.0 * $middle) > 2.02} {
            set low $middle
        } else {
            set high $middle
        }
    }
    show "root of Eq. 3.20 by bisection" $middle
    close_to $middle [orpine::equations::pole_error_root 0.01] 1e-9
} -result 1

test pole-error-chapter-rounding {the rounded x = 100 gives a little more than 1 %} -body {
    set value [orpine::equations::pole_error 100]
    show "pole error at x = 100" $value
    list [format %.5f $value] [expr {$value > 0.01}]
} -result {0.01021 1}

test pole-error-at-root {x = 102.01 gives exactly the 1 % error} -body {
    format %.9f [orpine::equations::pole_error 102.01]
} -result 0.010000000

# Poles of Eq. 3.16 with C R_F = 1 and w_un = x, from Eq. 3.17
test pole-error-quadratic {the error matches the low pole of Eq. 3.17} -body {
    set x 250.0
    set pole [expr {(-1.0 + sqrt(1.0 - 4.0 / $x)) / (2.0 / $x)}]
    close_to [orpine::equations::pole_error $x] [expr {-$pole - 1.0}] 1e-9
} -result 1

test pole-error-round-trip {the error of the root of a 10 % error is 10 %} -body {
    format %.9f [orpine::equations::pole_error [orpine::equations::pole_error_root 0.1]]
} -result 0.100000000

test pole-error-root-zero {an error of 0 is refused} -body {
    orpine::equations::pole_error_root 0
} -returnCodes error -result {error 0.0 lies outside 0 to 1 (both excluded)}

test pole-error-root-just-above-zero {an error of 1e-9 has a root} -body {
    expr {[orpine::equations::pole_error_root 1e-9] > 1e9}
} -result 1

test pole-error-root-one {an error of 1 is refused} -body {
    orpine::equations::pole_error_root 1
} -returnCodes error -result {error 1.0 lies outside 0 to 1 (both excluded)}

test pole-error-root-just-below-one {an error of 0.999999 has a root just above 4} -body {
    format %.4f [orpine::equations::pole_error_root 0.999999]
} -result 4.0000

test pole-error-root-negative {a negative error is refused} -body {
    orpine::equations::pole_error_root -0.01
} -returnCodes error -result {error -0.01 lies outside 0 to 1 (both excluded)}

test pole-error-root-garbled {an error given in percent is refused} -body {
    orpine::equations::pole_error_root 1%
} -returnCodes error -result {error "1%" is not a number}

test pole-error-four {x = 4 is the least x with real poles} -body {
    orpine::equations::pole_error 4
} -result 1.0

test pole-error-just-below-four {x = 3.9999 is refused} -body {
    orpine::equations::pole_error 3.9999
} -returnCodes error -result {x 3.9999 is below 4, where the poles become complex}

test pole-error-garbled {an x that is not a number is refused} -body {
    orpine::equations::pole_error x100
} -returnCodes error -result {x "x100" is not a number}

# ------------------------------------------------------------------------------
# Active-RC biquad
# ------------------------------------------------------------------------------

# The example takes f0 from 10 kohm and 10 pF, 1.5915 MHz. With f0 rounded to
# 1.59 MHz the resistor is 7.078 kohm.
test activerc-f0-hand {10 kohm and 10 pF give f0 = 1.59 MHz} -body {
    set value [orpine::equations::activerc_f0 10e3 10e-12 10e-12 10e3]
    show "f0 of Example 3.9" $value Hz
    format %.2f [expr {$value / 1e6}]
} -result 1.59

test activerc-q-resistor-hand {Q = 0.7071 at the f0 of 10 kohm and 10 pF needs 7.07 kohm} -body {
    set f0 [orpine::equations::activerc_f0 10e3 10e-12 10e-12 10e3]
    set value [orpine::equations::activerc_q_resistor 0.7071 $f0 10e-12]
    show "RF1 of Example 3.9" $value ohm
    show "RF1 at f0 = 1.59 MHz" [orpine::equations::activerc_q_resistor 0.7071 1.59e6 10e-12] ohm
    format %.2f [expr {$value / 1e3}]
} -result 7.07

proc activerc_run {} {
    set f0 [orpine::equations::activerc_f0 10e3 10e-12 10e-12 10e3]
    set rf1 [orpine::equations::activerc_q_resistor [expr {1.0 / sqrt(2.0)}] $f0 10e-12]
    return [simulate activerc activerc_biquad.sp [list rf1 $rf1 ri1 10e3 ri2 10e3 rf2 10e3 \
        cf1 10e-12 cf2 10e-12 aol 1e6] {f0_hz h_dc q_ratio}]
}

test activerc-ngspice-f0 {the -90 degree point of the active-RC biquad is f0 within 0.5 %} -body {
    set results [activerc_run]
    show "active-RC f0 in ngspice" [dict get $results f0_hz] Hz
    close_to [dict get $results f0_hz] [orpine::equations::activerc_f0 10e3 10e-12 10e-12 10e3] 0.005
} -result 1

test activerc-ngspice-q {|H(f0)|/|H(0)| of the active-RC biquad is Q within 0.5 %} -body {
    set results [activerc_run]
    show "active-RC Q in ngspice" [dict get $results q_ratio]
    show "active-RC DC gain in ngspice" [dict get $results h_dc]
    list [close_to [dict get $results q_ratio] [expr {1.0 / sqrt(2.0)}] 0.005] \
        [close_to [dict get $results h_dc] 1.0 0.005]
} -result {1 1}

# ------------------------------------------------------------------------------
# Discrete-time lowpass
# ------------------------------------------------------------------------------

test discrete-gain-hand {A = 0.1 attenuates fs/2 to 0.0526, -25.6 dB} -body {
    set value [orpine::equations::discrete_lowpass_gain 0.1 50e6 100e6]
    show "Eq. 3.50 at fs/2, A = 0.1" $value
    show "Eq. 3.50 at fs/2, A = 0.1, in dB" [expr {20.0 * log10($value)}] dB
    list [format %.4f $value] [format %.1f [expr {20.0 * log10($value)}]]
} -result {0.0526 -25.6}

test discrete-gain-complex {Eq. 3.50 equals |A/(z - (1 - A))| at z = -1 and at fs/7} -body {
    set a 0.1
    set outcome {}
    foreach f {50e6 14.2857e6} {
        set theta [expr {2.0 * $pi * $f / 100e6}]
        set z [list [expr {cos($theta)}] [expr {sin($theta)}]]
        set h [complex_divide [list $a 0.0] [list [expr {[lindex $z 0] - (1.0 - $a)}] [lindex $z 1]]]
        lappend outcome [close_to [orpine::equations::discrete_lowpass_gain $a $f 100e6] \
            [expr {hypot([lindex $h 0], [lindex $h 1])}] 1e-12]
    }
    set outcome
} -result {1 1}

test discrete-gain-iteration {the difference equation driven at fs/2 settles to Eq. 3.50} -body {
    set a 0.1
    set v 0.0
    set peak 0.0
    for {set n 0} {$n < 1000} {incr n} {
        set u [expr {$n % 2 ? -1.0 : 1.0}]
        set v [expr {(1.0 - $a) * $v + $a * $u}]
        if {$n >= 900} {
            set peak [expr {max($peak, abs($v))}]
        }
    }
    show "peak of the iteration at fs/2" $peak
    close_to $peak [orpine::equations::discrete_lowpass_gain $a 50e6 100e6] 1e-9
} -result 1

test discrete-gain-dc {the DC gain is 1} -body {
    orpine::equations::discrete_lowpass_gain 0.1 0 100e6
} -result 1.0

test discrete-gain-a-zero {A = 0 is refused} -body {
    orpine::equations::discrete_lowpass_gain 0 50e6 100e6
} -returnCodes error -result {a 0.0 lies outside 0 to 2 (both excluded)}

test discrete-gain-a-just-above-zero {A = 1e-9 passes} -body {
    expr {[orpine::equations::discrete_lowpass_gain 1e-9 50e6 100e6] > 0}
} -result 1

test discrete-gain-a-two {A = 2, a pole on z = -1, is refused} -body {
    orpine::equations::discrete_lowpass_gain 2 50e6 100e6
} -returnCodes error -result {a 2.0 lies outside 0 to 2 (both excluded)}

test discrete-gain-a-just-below-two {A = 1.999999 gives a gain near 2e6 at fs/2} -body {
    format %.4g [orpine::equations::discrete_lowpass_gain 1.999999 50e6 100e6]
} -result 2e+06

test discrete-gain-a-negative {a negative A is refused} -body {
    orpine::equations::discrete_lowpass_gain -0.1 50e6 100e6
} -returnCodes error -result {a -0.1 lies outside 0 to 2 (both excluded)}

# ------------------------------------------------------------------------------
# Gm-C biquad
# ------------------------------------------------------------------------------

test biquad-q-hand {equal Gm and C1 = 2 C2 give Q = 0.7071} -body {
    set value [orpine::equations::biquad_q 80e-6 80e-6 10e-12 5e-12]
    show "Q, 80 uS, 10 pF and 5 pF" $value
    show "f0, 80 uS, 10 pF and 5 pF" [expr {[orpine::equations::biquad_w0 80e-6 80e-6 10e-12 5e-12] / (2 * $pi)}] Hz
    format %.4f $value
} -result 0.7071

test biquad-w0-hand {80 uS, 10 pF and 5 pF give w0 = 1.1314e7 rad/s} -body {
    format %.4e [orpine::equations::biquad_w0 80e-6 80e-6 10e-12 5e-12]
} -result 1.1314e+07

test biquad-w0-q-unequal {unequal Gm and C in both orders follow the slide} -body {
    list [format %.4f [orpine::equations::biquad_q 100e-6 50e-6 4e-12 8e-12]] \
        [format %.4f [orpine::equations::biquad_q 50e-6 100e-6 8e-12 4e-12]] \
        [format %.4e [orpine::equations::biquad_w0 100e-6 50e-6 4e-12 8e-12]] \
        [format %.4e [orpine::equations::biquad_w0 50e-6 100e-6 8e-12 4e-12]]
} -result {2.0000 0.5000 1.2500e+07 1.2500e+07}

proc gmc_ideal_run {} {
    return [simulate gmc_ideal gmc_biquad.sp {gm1a 80e-6 gm1b 80e-6 gm2a 80e-6 gm2b 80e-6 \
        go 0 c1 10e-12 c2 5e-12 cside 0 gside 0} {f0_hz q_ratio dc_gain}]
}

test biquad-ngspice-f0 {the -90 degree point of the ideal Gm-C biquad is w0 within 0.5 %} -body {
    set results [gmc_ideal_run]
    show "Gm-C f0 in ngspice" [dict get $results f0_hz] Hz
    close_to [dict get $results f0_hz] \
        [expr {[orpine::equations::biquad_w0 80e-6 80e-6 10e-12 5e-12] / (2 * $pi)}] 0.005
} -result 1

test biquad-ngspice-q {|H(f0)|/|H(1 kHz)| of the ideal Gm-C biquad is Q within 0.5 %} -body {
    set results [gmc_ideal_run]
    show "Gm-C Q in ngspice" [dict get $results q_ratio]
    close_to [dict get $results q_ratio] [orpine::equations::biquad_q 80e-6 80e-6 10e-12 5e-12] 0.005
} -result 1

test c1-over-c2-hand {Q = 0.7071 needs C1/C2 = 2.000} -body {
    format %.3f [orpine::equations::c1_over_c2 0.7071]
} -result 2.000

test c1-over-c2-round-trip {the ratio gives back Q through biquad_q} -body {
    set ratio [orpine::equations::c1_over_c2 1.3]
    close_to [orpine::equations::biquad_q 80e-6 80e-6 [expr {$ratio * 5e-12}] 5e-12] 1.3 1e-12
} -result 1

test gm-for-w0-hand {1.59 MHz with 10 pF and 5 pF needs 70.64 uS} -body {
    set value [orpine::equations::gm_for_w0 [expr {2 * $pi * 1.59e6}] 10e-12 5e-12]
    show "Gm for 1.59 MHz, 10 pF and 5 pF" $value S
    format %.2f [expr {$value * 1e6}]
} -result 70.64

test gm-for-w0-round-trip {the Gm gives back w0 through biquad_w0} -body {
    set gm [orpine::equations::gm_for_w0 1e7 12e-12 3e-12]
    close_to [orpine::equations::biquad_w0 $gm $gm 12e-12 3e-12] 1e7 1e-12
} -result 1

test gain-ratio-hand {6 dB needs Gm1a/Gm1b = 1.995} -body {
    set value [orpine::equations::gain_ratio 6]
    show "Gm1a/Gm1b for 6 dB" $value
    list [format %.3f $value] [format %.1f $value]
} -result {1.995 2.0}

test gain-ratio-biquad {the ratio gives 6 dB through the ideal biquad} -body {
    set ratio [orpine::equations::gain_ratio 6]
    set result [orpine::equations::biquad_loaded [expr {$ratio * 80e-6}] 80e-6 80e-6 80e-6 \
        0 10e-12 5e-12 0 0]
    format %.6f [expr {20.0 * log10([dict get $result dc_gain])}]
} -result 6.000000

test gain-ratio-just-inside {6000 dB passes} -body {
    format %.3g [orpine::equations::gain_ratio 6000]
} -result 1e+300

test gain-ratio-just-past {6000.1 dB is refused} -body {
    orpine::equations::gain_ratio 6000.1
} -returnCodes error -result {gain_db 6000.1 is out of range}

test gain-ratio-negative-past {-6000.1 dB is refused} -body {
    orpine::equations::gain_ratio -6000.1
} -returnCodes error -result {gain_db -6000.1 is out of range}

# ------------------------------------------------------------------------------
# Loaded biquad
# ------------------------------------------------------------------------------

test biquad-dc-gain-hand {a cell gain of 30 gives a DC gain of 0.9336} -body {
    set value [orpine::equations::biquad_dc_gain 30]
    show "biquad DC gain at A = 30" $value
    format %.4f $value
} -result 0.9336

test biquad-dc-gain-infinite {an infinite cell gain gives 1} -body {
    orpine::equations::biquad_dc_gain inf
} -result 1.0

test biquad-dc-gain-loaded {the DC gain agrees with biquad_loaded for equal cells} -body {
    set outcome {}
    foreach a {3 30 1000} {
        set result [orpine::equations::biquad_loaded 80e-6 80e-6 80e-6 80e-6 \
            [expr {80e-6 / $a}] 10e-12 5e-12 0 0]
        lappend outcome [close_to [dict get $result dc_gain] [orpine::equations::biquad_dc_gain $a] 1e-12]
    }
    set outcome
} -result {1 1 1}

# 0.35 dB: 10^(0.35/20) - 1 = 0.041122, u = (-2 + sqrt(4 + 0.65795))/8 = 0.019781,
# so A = 50.55 (34.07 dB)
test least-cell-gain-hand {a DC error of 0.35 dB needs a cell gain of 50.55} -body {
    set value [orpine::equations::least_cell_gain 0.35]
    show "least cell gain for 0.35 dB" $value
    format %.2f $value
} -result 50.55

# 10^(0.35/20) = 1.041118, u = (-2 + sqrt(4.657888))/8 = 0.0197768, so A = 50.564
test least-cell-gain-exact {a DC error of 0.35 dB needs a cell gain of 50.56} -body {
    format %.2f [orpine::equations::least_cell_gain 0.35]
} -result 50.56

test least-cell-gain-inverse {the DC gain at the least cell gain is exactly the error} -body {
    set outcome {}
    foreach error {0.05 0.35 3.0} {
        set a [orpine::equations::least_cell_gain $error]
        lappend outcome [close_to [expr {-20.0 * log10([orpine::equations::biquad_dc_gain $a])}] \
            $error 1e-9]
    }
    set outcome
} -result {1 1 1}

test least-cell-gain-order {a larger error allows a smaller gain, in both orders} -body {
    list [expr {[orpine::equations::least_cell_gain 0.2] > [orpine::equations::least_cell_gain 0.5]}] \
        [expr {[orpine::equations::least_cell_gain 0.5] < [orpine::equations::least_cell_gain 0.2]}]
} -result {1 1}

test least-cell-gain-zero {an error of zero is refused} -body {
    orpine::equations::least_cell_gain 0
} -returnCodes error -match glob -result {*error_db*}

test least-cell-gain-garbled {a string is refused} -body {
    orpine::equations::least_cell_gain 0.35dB
} -returnCodes error -match glob -result {*error_db*}

test biquad-loaded-ideal {without go and load the biquad follows the slide and Gm1a/Gm1b} -body {
    set result [orpine::equations::biquad_loaded 160e-6 80e-6 60e-6 60e-6 0 10e-12 5e-12 0 0]
    list [close_to [dict get $result w0] [orpine::equations::biquad_w0 80e-6 60e-6 10e-12 5e-12] 1e-12] \
        [close_to [dict get $result q] [orpine::equations::biquad_q 80e-6 60e-6 10e-12 5e-12] 1e-12] \
        [close_to [dict get $result dc_gain] 2.0 1e-12] \
        [close_to [dict get $result f0] [expr {[dict get $result w0] / (2 * $pi)}] 1e-12]
} -result {1 1 1 1}

test biquad-loaded-q-identity {equal cells and C1 = 2 C2 give Q = 0.7071 sqrt(1 + 2/A + 4/A^2)/(1 + 3/A)} -body {
    set outcome {}
    foreach a {3 30 1000} {
        set result [orpine::equations::biquad_loaded 80e-6 80e-6 80e-6 80e-6 \
            [expr {80e-6 / $a}] 10e-12 5e-12 0 0]
        set expected [expr {sqrt(1.0 + 2.0 / $a + 4.0 / $a ** 2) / (sqrt(2.0) * (1.0 + 3.0 / $a))}]
        if {$a == 30} {
            show "Q of equal cells at A = 30" [dict get $result q]
        }
        lappend outcome [close_to [dict get $result q] $expected 1e-12]
    }
    set outcome
} -result {1 1 1}

proc gmc_cells_run {} {
    set go [expr {80e-6 / 30}]
    return [simulate gmc_cells gmc_biquad.sp [list gm1a 80e-6 gm1b 80e-6 gm2a 80e-6 gm2b 80e-6 \
        go $go c1 10e-12 c2 5e-12 cside 0 gside 0] {f0_hz q_ratio dc_gain}]
}

test biquad-dc-gain-ngspice {the DC gain at A = 30 agrees with ngspice within 0.5 %} -body {
    set results [gmc_cells_run]
    show "DC gain at A = 30 in ngspice" [dict get $results dc_gain]
    close_to [dict get $results dc_gain] [orpine::equations::biquad_dc_gain 30] 0.005
} -result 1

test biquad-q-identity-ngspice {the Q at A = 30 agrees with ngspice within 0.5 %} -body {
    set results [gmc_cells_run]
    show "Q at A = 30 in ngspice" [dict get $results q_ratio]
    set result [orpine::equations::biquad_loaded 80e-6 80e-6 80e-6 80e-6 \
        [expr {80e-6 / 30}] 10e-12 5e-12 0 0]
    close_to [dict get $results q_ratio] [dict get $result q] 0.005
} -result 1

test load-per-side-hand {0.5 pF and 1 Mohm per side are 0.25 pF and 0.5 uS across} -body {
    set load [orpine::equations::load_per_side 0.5e-12 1e6]
    list [format %.3e [dict get $load cload]] [format %.3e [dict get $load gload]]
} -result {2.500e-13 5.000e-07}

test load-per-side-no-resistor {a resistance of inf gives no conductance} -body {
    dict get [orpine::equations::load_per_side 0.5e-12 inf] gload
} -result 0.0

test load-per-side-zero-cap {a cap of 0 passes} -body {
    dict get [orpine::equations::load_per_side 0 1e6] cload
} -result 0.0

# The load is the nominal one of the specification.
proc gmc_loaded_run {} {
    set spec [read_spec gmc_biquad]
    set go [expr {80e-6 / 30}]
    return [simulate gmc_loaded gmc_biquad.sp [list gm1a 80e-6 gm1b 80e-6 gm2a 80e-6 gm2b 80e-6 \
        go $go c1 10e-12 c2 5e-12 cside [dict get $spec load cap] \
        gside [expr {1.0 / [dict get $spec load res_min]}]] {f0_hz q_ratio dc_gain}]
}

proc gmc_loaded_model {} {
    set spec [read_spec gmc_biquad]
    set load [orpine::equations::load_per_side [dict get $spec load cap] [dict get $spec load res_min]]
    return [orpine::equations::biquad_loaded 80e-6 80e-6 80e-6 80e-6 [expr {80e-6 / 30}] \
        10e-12 5e-12 [dict get $load gload] [dict get $load cload]]
}

test biquad-loaded-ngspice-f0 {f0 with A = 30 and the load agrees with ngspice within 0.5 %} -body {
    set results [gmc_loaded_run]
    set model [gmc_loaded_model]
    show "loaded f0 in ngspice" [dict get $results f0_hz] Hz
    show "loaded f0 of biquad_loaded" [dict get $model f0] Hz
    close_to [dict get $results f0_hz] [dict get $model f0] 0.005
} -result 1

test biquad-loaded-ngspice-q {Q with A = 30 and the load agrees with ngspice within 0.5 %} -body {
    set results [gmc_loaded_run]
    set model [gmc_loaded_model]
    show "loaded Q in ngspice" [dict get $results q_ratio]
    show "loaded Q of biquad_loaded" [dict get $model q]
    close_to [dict get $results q_ratio] [dict get $model q] 0.005
} -result 1

test biquad-loaded-ngspice-dc-gain {the DC gain with A = 30 and the load agrees with ngspice within 0.5 %} -body {
    set results [gmc_loaded_run]
    set model [gmc_loaded_model]
    show "loaded DC gain in ngspice" [dict get $results dc_gain]
    show "loaded DC gain of biquad_loaded" [dict get $model dc_gain]
    close_to [dict get $results dc_gain] [dict get $model dc_gain] 0.005
} -result 1

# The nominal load moves Q by only 0.6 %, so a second run with unequal cells
# and 1 pF and 40 kohm per side holds the load terms as well.
test biquad-loaded-ngspice-unequal {unequal cells and a heavy load agree with ngspice within 0.5 %} -body {
    set results [simulate gmc_unequal gmc_biquad.sp {gm1a 120e-6 gm1b 80e-6 gm2a 70e-6 \
        gm2b 90e-6 go 4e-6 c1 8e-12 c2 5e-12 cside 1e-12 gside 25e-6} {f0_hz q_ratio dc_gain}]
    set load [orpine::equations::load_per_side 1e-12 40e3]
    set model [orpine::equations::biquad_loaded 120e-6 80e-6 70e-6 90e-6 4e-6 8e-12 5e-12 \
        [dict get $load gload] [dict get $load cload]]
    show "unequal cells, f0 in ngspice" [dict get $results f0_hz] Hz
    show "unequal cells, Q in ngspice" [dict get $results q_ratio]
    show "unequal cells, DC gain in ngspice" [dict get $results dc_gain]
    list [close_to [dict get $results f0_hz] [dict get $model f0] 0.005] \
        [close_to [dict get $results q_ratio] [dict get $model q] 0.005] \
        [close_to [dict get $results dc_gain] [dict get $model dc_gain] 0.005]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Capacitor ratio for Q
# ------------------------------------------------------------------------------

test c-ratio-hand {ideal cells without load need C1/C2 = 2.0 for Q = 0.7071} -body {
    format %.6f [orpine::equations::c_ratio_for_q [expr {1.0 / sqrt(2.0)}] inf 0]
} -result 2.000000

proc ratio_gives_q {ratio q a gload_over_gm} {
    set gm 80e-6
    set result [orpine::equations::biquad_loaded $gm $gm $gm $gm [expr {$gm / $a}] \
        [expr {$ratio * 5e-12}] 5e-12 [expr {$gload_over_gm * $gm}] 0]
    return [close_to [dict get $result q] $q 1e-9]
}

test c-ratio-loaded {the ratio for A = 30 and gload/Gm = 0.00625 gives Q = 0.7071 in biquad_loaded} -body {
    set ratio [orpine::equations::c_ratio_for_q 0.7071 30 0.00625]
    show "C1/C2 for Q = 0.7071, A = 30, gload/Gm = 0.00625" $ratio
    ratio_gives_q $ratio 0.7071 30 0.00625
} -result 1

test c-ratio-cells {the ratio for A = 10 without load gives Q = 0.7071} -body {
    set ratio [orpine::equations::c_ratio_for_q 0.7071 10 0]
    ratio_gives_q $ratio 0.7071 10 0
} -result 1

# The product of the roots is b^2/a^2, so the other root follows from the one
# returned.
test c-ratio-larger-root {the returned root is the larger, and the smaller one gives the same Q} -body {
    set ratio [orpine::equations::c_ratio_for_q 0.7071 10 0.01]
    set alpha [expr {1.0 + 2.0 / 10 + 0.01}]
    set beta  [expr {2.0 / 10}]
    set other [expr {($beta / $alpha) ** 2 / $ratio}]
    show "larger root, A = 10, gload/Gm = 0.01" $ratio
    show "smaller root, A = 10, gload/Gm = 0.01" $other
    list [expr {$other < $ratio}] [ratio_gives_q $other 0.7071 10 0.01] [ratio_gives_q $ratio 0.7071 10 0.01]
} -result {1 1 1}

# The quadratic has real roots up to Q^2 = B/(4 a b), 1.94 at A = 30.
proc q_max {a gload_over_gm} {
    set alpha [expr {1.0 + 2.0 / $a + $gload_over_gm}]
    set beta  [expr {2.0 / $a}]
    set big_b [expr {1.0 + 2.0 / $a + 4.0 / $a ** 2 + 2.0 * $gload_over_gm / $a}]
    return [expr {sqrt($big_b / (4.0 * $alpha * $beta))}]
}

test c-ratio-q-just-inside {a Q just below the most at A = 30 has a ratio} -body {
    set ratio [orpine::equations::c_ratio_for_q [expr {[q_max 30 0] * (1 - 1e-9)}] 30 0]
    show "most Q at A = 30" [q_max 30 0]
    show "C1/C2 at the most Q" $ratio
    expr {$ratio > 0}
} -result 1

test c-ratio-q-just-past {a Q just above the most at A = 30 has no real root} -body {
    orpine::equations::c_ratio_for_q [expr {[q_max 30 0] * (1 + 1e-6)}] 30 0
} -returnCodes error -match glob -result {no C1/C2 gives q 1.94* at a 30 and gload_over_gm 0.0, the most is 1.94*}

# ------------------------------------------------------------------------------
# Finite amplifier gain and bandwidth
# ------------------------------------------------------------------------------

test finite-gain-tau-hand {at A0 = 1000 the exact and approximate tau agree within 1 %} -body {
    set exact  [orpine::equations::finite_gain_tau 10e-9 1.0 1000]
    set approx [orpine::equations::finite_gain_tau_approx 10e-9 1.0 1000]
    show "tau at A0 = 1000, 10 ns, C1 = C2" $exact s
    show "approximate tau at A0 = 1000" $approx s
    list [format %.4e $exact] [format %.4e $approx] [close_to $approx $exact 0.01]
} -result {1.0015e-05 1.0010e-05 1}

test finite-gain-tau-low-gain {at A0 = 1 the approximation is off by more than 1 %} -body {
    set exact  [orpine::equations::finite_gain_tau 10e-9 1.0 1]
    set approx [orpine::equations::finite_gain_tau_approx 10e-9 1.0 1]
    show "tau at A0 = 1" $exact s
    show "approximate tau at A0 = 1" $approx s
    close_to $approx $exact 0.01
} -result 0

# Charge transfer of the slide, cycle by cycle: V0' = V0 / (1 + (C1/C2)/(1 + A0))
test finite-gain-tau-iteration {the decay of 2000 charge transfers gives the exact tau} -body {
    set c1 2e-12
    set c2 1e-12
    set a0 500.0
    set v0 1.0
    set cycles 2000
    for {set n 0} {$n < $cycles} {incr n} {
        set v0 [expr {$c2 * $v0 / ($c2 + $c1 / (1.0 + $a0))}]
    }
    set tau [expr {$cycles * 10e-9 / log(1.0 / $v0)}]
    close_to $tau [orpine::equations::finite_gain_tau 10e-9 2.0 500] 1e-9
} -result 1

test q-shift-hand {Example 3.15 gives 0.636 and a shifted Q of 55} -body {
    set value [orpine::equations::q_shift 20 1.59e6 100e6]
    show "2 Q f0/fun of Example 3.15" [expr {2 * 20 * 1.59e6 / 100e6}]
    show "shifted Q of Example 3.15" $value
    format %.0f $value
} -result 55

# Every integrator 1/s of the biquad becomes 1/(s (1 + s/w_un)), Eq. 3.83. The
# upper pole of the denominator is found by Newton steps from the ideal pole,
# with s in units of w0.
proc shifted_pole_q {q f0 fun} {
    set r [expr {double($fun) / $f0}]
    set s [list [expr {-1.0 / (2.0 * $q)}] [expr {sqrt(1.0 - 1.0 / (4.0 * $q ** 2))}]]
    for {set i 0} {$i < 60} {incr i} {
        lassign $s sr si
        set u [complex_multiply $s [list [expr {1.0 + $sr / $r}] [expr {$si / $r}]]]
        lassign $u ur ui
        set square [complex_multiply $u $u]
        set value [list [expr {[lindex $square 0] + $ur / $q + 1.0}] [expr {[lindex $square 1] + $ui / $q}]]
        set slope [complex_multiply [list [expr {2.0 * $ur + 1.0 / $q}] [expr {2.0 * $ui}]] \
            [list [expr {1.0 + 2.0 * $sr / $r}] [expr {2.0 * $si / $r}]]]
        set step [complex_divide $value $slope]
        set s [list [expr {$sr - [lindex $step 0]}] [expr {$si - [lindex $step 1]}]]
    }
    lassign $s sr si
    return [expr {hypot($sr, $si) / (2.0 * abs($sr))}]
}

test q-shift-poles-high-q {the pole Q with op-amp poles is within 0.1 % of Eq. 3.87 at Q = 20 and 10} -body {
    set outcome {}
    foreach q {20 10} {
        set exact [shifted_pole_q $q 1.59e6 100e6]
        show "pole Q with op-amp poles, Q = $q" $exact
        show "Eq. 3.87, Q = $q" [orpine::equations::q_shift $q 1.59e6 100e6]
        lappend outcome [close_to $exact [orpine::equations::q_shift $q 1.59e6 100e6] 0.001]
    }
    set outcome
} -result {1 1}

test q-shift-poles-q5 {the pole Q with op-amp poles is within 0.1 % of Eq. 3.87 at Q = 5} -body {
    set exact [shifted_pole_q 5 1.59e6 100e6]
    show "pole Q with op-amp poles, Q = 5" $exact
    close_to $exact [orpine::equations::q_shift 5 1.59e6 100e6] 0.001
} -result 1

# Eq. 3.86 takes the shift at f = f0, so at low Q the estimate runs high.
test q-shift-poles-low-q {at Q = 0.7071 Eq. 3.87 is above the pole Q by less than 2 %} -body {
    set exact [shifted_pole_q 0.7071 1.59e6 100e6]
    set estimate [orpine::equations::q_shift 0.7071 1.59e6 100e6]
    show "pole Q with op-amp poles, Q = 0.7071" $exact
    show "Eq. 3.87, Q = 0.7071" $estimate
    list [expr {$estimate > $exact}] [close_to $estimate $exact 0.02]
} -result {1 1}

test q-shift-just-inside {2 Q f0/fun just below 1 passes} -body {
    expr {[orpine::equations::q_shift 20 1.59e6 63.7e6] > 1000}
} -result 1

test q-shift-one {2 Q f0/fun = 1 is refused} -body {
    orpine::equations::q_shift 20 1.59e6 63.6e6
} -returnCodes error -result {2 q f0 / fun is 1, not below 1, so the shifted Q is unbounded}

# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

# Simpson's rule in ln f over (1 + 2 x^2)/(1 + x^4) x, in the units of the factor
proc noise_factor_simpson {f0 fmin fmax} {
    set steps 4000
    set low  [expr {log($fmin / $f0)}]
    set step [expr {(log($fmax / $f0) - $low) / $steps}]
    set sum 0.0
    for {set i 0} {$i <= $steps} {incr i} {
        set x [expr {exp($low + $i * $step)}]
        set weight [expr {($i == 0 || $i == $steps) ? 1 : (($i % 2) ? 4 : 2)}]
        set sum [expr {$sum + $weight * $x * 2.0 * (1.0 + 2.0 * $x ** 2) / (1.0 + $x ** 4)}]
    }
    return [expr {4.0 / (2.0 * $::pi * sqrt(2.0)) * $sum * $step / 3.0}]
}

test noise-factor-infinite {the whole band gives 3 exactly} -body {
    set value [orpine::equations::biquad_noise_factor 1.59e6 0 inf]
    show "noise factor, 0 to infinity" $value
    expr {abs($value - 3.0) < 1e-12}
} -result 1

test noise-factor-wide-simpson {Simpson's rule from 1e-6 f0 to 1e6 f0 approaches 3} -body {
    set value [noise_factor_simpson 1.59e6 1.59 1.59e12]
    show "noise factor by Simpson, 1e-6 f0 to 1e6 f0" $value
    expr {abs($value - 3.0) < 1e-5}
} -result 1

test noise-factor-band {100 Hz to 15.9 MHz at 1.59 MHz gives 2.820} -body {
    set value [orpine::equations::biquad_noise_factor 1.59e6 100 15.9e6]
    show "noise factor, 100 Hz to 15.9 MHz" $value
    list [format %.3f $value] [close_to $value [noise_factor_simpson 1.59e6 100 15.9e6] 1e-9]
} -result {2.820 1}

# With S_v = 4 kT xi/Gm and Gm = sqrt(2) w0 C2 the measure layer returns the
# rms noise, whose square is n_band xi kT/C2.
test noise-factor-measure {the factor agrees with biquad_output_noise of the measure layer within 0.1 %} -body {
    set kt [orpine::equations::kt 27]
    set gm [orpine::equations::gm_for_w0 [expr {2 * $pi * 1.59e6}] 10e-12 5e-12]
    set density [expr {sqrt(4.0 * $kt * 2.0 / $gm)}]
    set noise [orpine::measure::biquad_output_noise [list 100 15.9e6] [list $density $density] \
        1.59e6 100 15.9e6]
    close_to [expr {$noise ** 2 * 5e-12 / (2.0 * $kt)}] \
        [orpine::equations::biquad_noise_factor 1.59e6 100 15.9e6] 0.001
} -result 1

test noise-factor-from-zero {the band from 0 Hz to 15.9 MHz gives more than 2.82} -body {
    expr {[orpine::equations::biquad_noise_factor 1.59e6 0 15.9e6] > 2.82}
} -result 1

# Below 100 Hz the integrand is 2, so the band from 0 Hz adds 4/(2 pi sqrt 2) 2 (100 Hz/f0).
test noise-factor-fmin-zero {a band from 0 Hz adds the part below 100 Hz} -body {
    set extra [expr {[orpine::equations::biquad_noise_factor 1.59e6 0 15.9e6]
        - [orpine::equations::biquad_noise_factor 1.59e6 100 15.9e6]}]
    close_to $extra [expr {4.0 / (2.0 * $pi * sqrt(2.0)) * 2.0 * 100 / 1.59e6}] 1e-6
} -result 1

test noise-factor-empty-band {fmax equal to fmin is refused} -body {
    orpine::equations::biquad_noise_factor 1.59e6 100 100
} -returnCodes error -result {fmax 100.0 is not above fmin 100.0}

test noise-factor-band-just-inside {fmax just above fmin gives a small positive factor} -body {
    set value [orpine::equations::biquad_noise_factor 1.59e6 100 100.001]
    expr {$value > 0 && $value < 1e-8}
} -result 1

test noise-factor-reversed {fmax below fmin is refused} -body {
    orpine::equations::biquad_noise_factor 1.59e6 15.9e6 100
} -returnCodes error -result {fmax 100.0 is not above fmin 15900000.0}

test noise-c2-hand {xi = 2, 60 dB, 0.2 Vpp and a 1.2 dB margin need C2 = 6.16 pF} -body {
    set n_band [orpine::equations::biquad_noise_factor 1.59e6 100 15.9e6]
    set value [orpine::equations::noise_c2 2.0 27 60 0.2 $n_band 1.2]
    show "C2 for xi = 2, 60 dB + 1.2 dB, 0.2 Vpp" $value F
    format %.2f [expr {$value * 1e12}]
} -result 6.16

test noise-c2-dynamic-range {the C2 found gives 61.2 dB through the measure layer} -body {
    set kt [orpine::equations::kt 27]
    set n_band [orpine::equations::biquad_noise_factor 1.59e6 100 15.9e6]
    set c2 [orpine::equations::noise_c2 2.0 27 60 0.2 $n_band 1.2]
    set gm [orpine::equations::gm_for_w0 [expr {2 * $pi * 1.59e6}] [expr {2 * $c2}] $c2]
    set density [expr {sqrt(4.0 * $kt * 2.0 / $gm)}]
    set noise [orpine::measure::biquad_output_noise [list 100 15.9e6] [list $density $density] \
        1.59e6 100 15.9e6]
    set dr [orpine::measure::dynamic_range_db [expr {0.2 / (2 * sqrt(2))}] $noise]
    show "DR of that C2 through the measure layer" $dr dB
    expr {abs($dr - 61.2) < 0.01}
} -result 1

# ------------------------------------------------------------------------------
# Offset statistic
# ------------------------------------------------------------------------------

# Returns the sorted |mean| + 3 s of draws of samples of unit sigma, from
# Tcl's seeded generator and Box-Muller.
proc offset_statistics {samples draws seed} {
    expr {srand($seed)}
    set statistics {}
    for {set draw 0} {$draw < $draws} {incr draw} {
        set sum 0.0
        set squares 0.0
        for {set i 0} {$i < $samples} {incr i 2} {
            set radius [expr {sqrt(-2.0 * log(rand()))}]
            set angle  [expr {2.0 * $::pi * rand()}]
            foreach value [list [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]] \
                    index [list $i [expr {$i + 1}]] {
                if {$index < $samples} {
                    set sum [expr {$sum + $value}]
                    set squares [expr {$squares + $value ** 2}]
                }
            }
        }
        set mean [expr {$sum / $samples}]
        set sigma [expr {sqrt(($squares - $samples * $mean ** 2) / ($samples - 1))}]
        lappend statistics [expr {abs($mean) + 3.0 * $sigma}]
    }
    return [lsort -real $statistics]
}

test offset-factor-hand {30 samples at 95 % give a factor of 3.81} -body {
    set value [orpine::equations::offset_sigma_factor 30 0.95]
    show "offset factor, 30 samples, 95 %" $value
    format %.2f $value
} -result 3.81

test offset-factor-monte-carlo {20000 seeded draws of 30 samples agree within 2 %} -body {
    set factor [orpine::equations::offset_sigma_factor 30 0.95]
    set statistics [offset_statistics 30 20000 1]
    set quantile [lindex $statistics [expr {int(ceil(0.95 * 20000)) - 1}]]
    set passed 0
    foreach statistic $statistics {
        if {$statistic <= $factor} {
            incr passed
        }
    }
    show "95 % point of the Monte Carlo, 30 samples" $quantile
    show "share of draws within the factor" [expr {$passed / 20000.0}]
    list [close_to $quantile $factor 0.02] [expr {abs($passed / 20000.0 - 0.95) < 0.005}]
} -result {1 1}

# The 90 % point of 20000 draws scatters by about 0.3 %, so 1 % also holds.
# It catches a mean variance of 1/(samples - 1), which moves the factor by
# 1.2 % here but by only 0.09 % at 30 samples.
test offset-factor-five-samples {20000 seeded draws of 5 samples at 90 % agree within 2 % and 1 %} -body {
    set factor [orpine::equations::offset_sigma_factor 5 0.9]
    set statistics [offset_statistics 5 20000 2]
    set quantile [lindex $statistics [expr {int(ceil(0.9 * 20000)) - 1}]]
    show "offset factor, 5 samples, 90 %" $factor
    show "90 % point of the Monte Carlo, 5 samples" $quantile
    list [close_to $quantile $factor 0.02] [close_to $quantile $factor 0.01]
} -result {1 1}

test offset-factor-two-samples {2 samples, the least, have a factor} -body {
    set value [orpine::equations::offset_sigma_factor 2 0.95]
    show "offset factor, 2 samples, 95 %" $value
    expr {$value > 3.81}
} -result 1

test offset-factor-one-sample {1 sample is refused} -body {
    orpine::equations::offset_sigma_factor 1 0.95
} -returnCodes error -result {samples "1" is not a whole number from 2 to 10000}

test offset-factor-fraction {a fractional sample count is refused} -body {
    orpine::equations::offset_sigma_factor 29.5 0.95
} -returnCodes error -result {samples "29.5" is not a whole number from 2 to 10000}

test offset-factor-most-samples {10000 samples, the most, have a factor near 3} -body {
    set value [orpine::equations::offset_sigma_factor 10000 0.95]
    expr {$value > 3.0 && $value < 3.1}
} -result 1

test offset-factor-too-many-samples {10001 samples are refused} -body {
    orpine::equations::offset_sigma_factor 10001 0.95
} -returnCodes error -result {samples "10001" is not a whole number from 2 to 10000}

test offset-factor-leading-zero {a count of 030 is read as thirty} -body {
    expr {[orpine::equations::offset_sigma_factor 030 0.95] == [orpine::equations::offset_sigma_factor 30 0.95]}
} -result 1

test offset-factor-probability-one {a probability of 1 is refused} -body {
    orpine::equations::offset_sigma_factor 30 1
} -returnCodes error -result {probability 1.0 lies outside 0 to 1 (both excluded)}

test offset-factor-probability-just-below-one {a probability of 0.999 passes} -body {
    expr {[orpine::equations::offset_sigma_factor 30 0.999] > 3.81}
} -result 1

test offset-factor-probability-zero {a probability of 0 is refused} -body {
    orpine::equations::offset_sigma_factor 30 0
} -returnCodes error -result {probability 0.0 lies outside 0 to 1 (both excluded)}

test offset-factor-probability-just-above-zero {a probability of 0.001 passes} -body {
    expr {[orpine::equations::offset_sigma_factor 30 0.001] < 3.81}
} -result 1

test offset-factor-percent {a probability in percent is refused} -body {
    orpine::equations::offset_sigma_factor 30 95%
} -returnCodes error -result {probability "95%" is not a number}

# ------------------------------------------------------------------------------
# Pierce oscillator
# ------------------------------------------------------------------------------

proc pierce_values {} {
    set spec [read_spec pierce_xo]
    return [list [dict get $spec crystal f] [dict get $spec crystal rm] [dict get $spec crystal c0] \
        [dict get $spec oscillator c1] [dict get $spec oscillator c2]]
}

# Real part of the core impedance without the small-gm approximation
proc pierce_real_part {gm f c0 c1 c2} {
    set w [expr {2.0 * $::pi * $f}]
    set series [expr {-$gm / ($w ** 2 * $c1 * $c2)}]
    set sum [expr {($c1 * $c2 + $c0 * ($c1 + $c2)) / ($c1 * $c2)}]
    return [expr {$series / ($sum ** 2 + ($w * $c0 * $series) ** 2)}]
}

proc pierce_run {run fraction} {
    lassign [pierce_values] f rm c0 c1 c2
    set gm [expr {$fraction * [orpine::equations::pierce_gm_crit $f $rm $c0 $c1 $c2]}]
    return [simulate $run pierce_core.sp [list gm $gm c0 $c0 c1 $c1 c2 $c2 fxtal $f] {z_real_ohm}]
}

test pierce-gm-crit-hand {the crystal of the specification needs 129 uS} -body {
    set value [orpine::equations::pierce_gm_crit {*}[pierce_values]]
    show "Pierce gm_crit" $value S
    format %.0f [expr {$value * 1e6}]
} -result 129

test pierce-ngspice-crit {at gm_crit the core shows -Rm within 2 %} -body {
    lassign [pierce_values] f rm c0 c1 c2
    set results [pierce_run pierce_crit 1.0]
    set real [dict get $results z_real_ohm]
    show "real part at gm_crit in ngspice" $real ohm
    show "real part at gm_crit, exact" \
        [pierce_real_part [orpine::equations::pierce_gm_crit $f $rm $c0 $c1 $c2] $f $c0 $c1 $c2] ohm
    close_to $real [expr {-$rm}] 0.02
} -result 1

test pierce-ngspice-exact {the deck agrees with the exact real part within 1e-4} -body {
    lassign [pierce_values] f rm c0 c1 c2
    set results [pierce_run pierce_crit 1.0]
    set gm [orpine::equations::pierce_gm_crit $f $rm $c0 $c1 $c2]
    close_to [dict get $results z_real_ohm] [pierce_real_part $gm $f $c0 $c1 $c2] 1e-4
} -result 1

test pierce-ngspice-half {at gm_crit/2 the real part is negative and half as large within 1 %} -body {
    set full [dict get [pierce_run pierce_crit 1.0] z_real_ohm]
    set half [dict get [pierce_run pierce_half 0.5] z_real_ohm]
    show "real part at gm_crit/2 in ngspice" $half ohm
    list [expr {$half < 0}] [close_to [expr {$half / $full}] 0.5 0.01]
} -result {1 1}

test pierce-gm-crit-no-c0 {without C0 gm_crit is w^2 Rm C1 C2} -body {
    set w [expr {2 * $pi * 16e6}]
    close_to [orpine::equations::pierce_gm_crit 16e6 50 0 10e-12 20e-12] \
        [expr {$w ** 2 * 50 * 10e-12 * 20e-12}] 1e-12
} -result 1

test pierce-gm-crit-unequal {unequal C1 and C2 give the same gm_crit in both orders} -body {
    expr {[orpine::equations::pierce_gm_crit 16e6 50 3e-12 8e-12 14e-12]
        == [orpine::equations::pierce_gm_crit 16e6 50 3e-12 14e-12 8e-12]}
} -result 1

# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

# Arguments of every relation as {name kind value}. A positive argument (p) is
# refused at zero and when negative, a non-negative one (n) just below zero, a
# temperature (t) at absolute zero, and one that may also be inf (i) at zero.
# Every argument is refused when it is not a number.
set signatures {
    kt                     {{temp_c t 27}}
    snr_bound_db           {{vdd p 1.0} {c p 1e-12} {temp_c t 27}}
    pole_error_root        {{error r 0.01}}
    pole_error             {{x r 102.01}}
    activerc_q_resistor    {{q p 0.7071} {f0 p 1.59e6} {c p 10e-12}}
    activerc_f0            {{ri2 p 10e3} {cf1 p 10e-12} {cf2 p 10e-12} {rf2 p 10e3}}
    discrete_lowpass_gain  {{a r 0.1} {f n 50e6} {fs p 100e6}}
    biquad_w0              {{gm1 p 80e-6} {gm2 p 80e-6} {c1 p 10e-12} {c2 p 5e-12}}
    biquad_q               {{gm1 p 80e-6} {gm2 p 80e-6} {c1 p 10e-12} {c2 p 5e-12}}
    c1_over_c2             {{q p 0.7071}}
    gm_for_w0              {{w0 p 1e7} {c1 p 10e-12} {c2 p 5e-12}}
    finite_gain_tau        {{tck p 10e-9} {c1_over_c2 p 1.0} {a0 p 1000}}
    finite_gain_tau_approx {{tck p 10e-9} {c1_over_c2 p 1.0} {a0 p 1000}}
    gain_ratio             {{gain_db r 6}}
    biquad_dc_gain         {{a i 30}}
    biquad_loaded          {{gm1a p 80e-6} {gm1b p 80e-6} {gm2a p 80e-6} {gm2b p 80e-6}
                            {go n 2.7e-6} {c1 p 10e-12} {c2 p 5e-12} {gload n 0.5e-6}
                            {cload n 0.25e-12}}
    load_per_side          {{cap_per_side n 0.5e-12} {res_per_side i 1e6}}
    c_ratio_for_q          {{q p 0.7071} {a i 30} {gload_over_gm n 0.00625}}
    q_shift                {{q p 20} {f0 p 1.59e6} {fun p 100e6}}
    biquad_noise_factor    {{f0 p 1.59e6} {fmin n 100} {fmax r 15.9e6}}
    noise_c2               {{xi p 2.0} {temp_c t 27} {dr_db r 60} {swing_vpp p 0.2}
                            {n_band p 2.82} {margin_db r 1.2}}
    offset_sigma_factor    {{samples s 30} {probability r 0.95}}
    pierce_gm_crit         {{f p 16e6} {rm p 50} {c0 n 3e-12} {c1 p 10e-12} {c2 p 10e-12}}
}

proc call_with {name arguments index value} {
    set values {}
    foreach argument $arguments {
        lappend values [lindex $argument 2]
    }
    lset values $index $value
    return [orpine::equations::$name {*}$values]
}

dict for {name arguments} $signatures {
    set stem [string map {_ -} $name]
    set index 0
    foreach argument $arguments {
        lassign $argument label kind value
        set case $stem-[string map {_ -} $label]
        set call [list call_with $name $arguments $index]

        test $case-valid "$name takes the listed $label" -body \
            "expr {\[[list {*}$call $value]\] ne {}}" -result 1

        switch -- $kind {
            p - i {
                test $case-zero "$name refuses $label 0" -body [list {*}$call 0] \
                    -returnCodes error -result "$label 0 is not positive"
            }
        }
        switch -- $kind {
            p {
                test $case-negative "$name refuses $label -$value" -body [list {*}$call -$value] \
                    -returnCodes error -result "$label -$value is not positive"
            }
            n {
                test $case-just-past "$name refuses $label -1e-30" -body [list {*}$call -1e-30] \
                    -returnCodes error -result "$label -1e-30 is negative"
                test $case-zero "$name takes $label 0" -body \
                    "expr {\[[list {*}$call 0]\] ne {}}" -result 1
            }
            t {
                test $case-absolute-zero "$name refuses $label -273.15" -body [list {*}$call -273.15] \
                    -returnCodes error -result "$label -273.15 is not above absolute zero"
                test $case-just-inside "$name takes $label -273.14" -body \
                    "expr {\[[list {*}$call -273.14]\] ne {}}" -result 1
            }
            i {
                test $case-inf "$name takes $label inf" -body \
                    "expr {\[[list {*}$call inf]\] ne {}}" -result 1
            }
        }

        set garbled [expr {$kind eq "s" ? "3O" : "${value}x"}]
        set message [expr {$kind eq "s" ? "$label \"$garbled\" is not a whole number from 2 to 10000" \
            : "$label \"$garbled\" is not a number"}]
        test $case-garbled "$name refuses $label $garbled" -body [list {*}$call $garbled] \
            -returnCodes error -result $message
        incr index
    }
}

cleanupTests
