# ------------------------------------------------------------------------------
# equations.tcl: filter and oscillator design relations
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require orpine::measure
package provide orpine::equations 1.0

namespace eval ::orpine::equations {
    namespace export kt pole_error_root pole_error activerc_q_resistor activerc_f0 \
        discrete_lowpass_gain snr_bound_db biquad_w0 biquad_q c1_over_c2 gm_for_w0 \
        finite_gain_tau finite_gain_tau_approx gain_ratio biquad_dc_gain \
        biquad_loaded least_cell_gain load_per_side c_ratio_for_q q_shift biquad_noise_factor \
        noise_c2 offset_sigma_factor pierce_gm_crit

    variable boltzmann       1.380649e-23
    variable zero_celsius    273.15
    variable pi              3.141592653589793
    variable offset_steps    600
    variable offset_spread   12.0
}

# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

proc ::orpine::equations::Number {value what} {
    return [::orpine::measure::Number $value $what]
}

proc ::orpine::equations::Positive {value what} {
    set number [Number $value $what]
    if {$number <= 0.0} {
        error "$what $value is not positive"
    }
    return $number
}

proc ::orpine::equations::NotNegative {value what} {
    set number [Number $value $what]
    if {$number < 0.0} {
        error "$what $value is negative"
    }
    return $number
}

# Returns an empty string for "inf", the one word taken for an unbounded value.
proc ::orpine::equations::PositiveOrInfinite {value what} {
    if {$value eq "inf"} {
        return ""
    }
    return [Positive $value $what]
}

proc ::orpine::equations::Kelvin {temp_c} {
    variable zero_celsius
    set temp_c [Number $temp_c temp_c]
    if {$temp_c <= -$zero_celsius} {
        error "temp_c $temp_c is not above absolute zero"
    }
    return [expr {$temp_c + $zero_celsius}]
}

# ------------------------------------------------------------------------------
# Thermal energy and SNR bound
# ------------------------------------------------------------------------------

proc ::orpine::equations::kt {temp_c} {
    variable boltzmann
    return [expr {$boltzmann * [Kelvin $temp_c]}]
}

# Analog Filters, section 3.1.2, Eq. 3.23 and 3.25
proc ::orpine::equations::snr_bound_db {vdd c temp_c} {
    set vdd [Positive $vdd vdd]
    set c   [Positive $c c]
    set kt  [kt $temp_c]
    return [expr {10.0 * log10(($vdd ** 2 / 8.0) / ($kt / $c))}]
}

# ------------------------------------------------------------------------------
# Active-RC integrator pole error
# ------------------------------------------------------------------------------

# Analog Filters, section 3.1.2, Eq. 3.18 to 3.20. The positive root of
# x - sqrt(x^2 - 4x) = 2 (1 + e) is x = (1 + e)^2 / e. The chapter rounds the
# root for e = 0.01 to 100, where the exact value is 102.01.
proc ::orpine::equations::pole_error_root {error} {
    set error [Number $error error]
    if {$error <= 0.0 || $error >= 1.0} {
        error "error $error lies outside 0 to 1 (both excluded)"
    }
    return [expr {(1.0 + $error) ** 2 / $error}]
}

# Relative shift of the integrator pole at x = w_un C R_F, the inverse of
# pole_error_root. The pole magnitude is (x - sqrt(x^2 - 4x)) / 2 times 1/(C R_F),
# a little above the ideal, so the shift is returned as a positive number.
proc ::orpine::equations::pole_error {x} {
    set x [Number $x x]
    if {$x < 4.0} {
        error "x $x is below 4, where the poles become complex"
    }
    return [expr {($x - sqrt($x ** 2 - 4.0 * $x)) / 2.0 - 1.0}]
}

# ------------------------------------------------------------------------------
# Active-RC biquad
# ------------------------------------------------------------------------------

# Analog Filters, section 3.2.2, Example 3.9
proc ::orpine::equations::activerc_q_resistor {q f0 c} {
    variable pi
    set q  [Positive $q q]
    set f0 [Positive $f0 f0]
    set c  [Positive $c c]
    return [expr {$q / (2.0 * $pi * $f0 * $c)}]
}

proc ::orpine::equations::activerc_f0 {ri2 cf1 cf2 rf2} {
    variable pi
    set ri2 [Positive $ri2 ri2]
    set cf1 [Positive $cf1 cf1]
    set cf2 [Positive $cf2 cf2]
    set rf2 [Positive $rf2 rf2]
    return [expr {1.0 / (2.0 * $pi * sqrt($cf1 * $ri2 * $cf2 * $rf2))}]
}

# ------------------------------------------------------------------------------
# Discrete-time lowpass
# ------------------------------------------------------------------------------

# Analog Filters, section 3.1.5, Eq. 3.50. A = 2 puts the pole on z = -1.
proc ::orpine::equations::discrete_lowpass_gain {a f fs} {
    variable pi
    set a  [Number $a a]
    set f  [NotNegative $f f]
    set fs [Positive $fs fs]
    if {$a <= 0.0 || $a >= 2.0} {
        error "a $a lies outside 0 to 2 (both excluded)"
    }
    set theta [expr {2.0 * $pi * $f / $fs}]
    return [expr {$a / sqrt((cos($theta) - 1.0 + $a) ** 2 + sin($theta) ** 2)}]
}

# ------------------------------------------------------------------------------
# Gm-C biquad
# ------------------------------------------------------------------------------

# Integrated Analog Filters, slide Gm-C filters: configurable biquadratic cell
proc ::orpine::equations::biquad_w0 {gm1 gm2 c1 c2} {
    set gm1 [Positive $gm1 gm1]
    set gm2 [Positive $gm2 gm2]
    set c1  [Positive $c1 c1]
    set c2  [Positive $c2 c2]
    return [expr {sqrt($gm1 * $gm2 / ($c1 * $c2))}]
}

proc ::orpine::equations::biquad_q {gm1 gm2 c1 c2} {
    set gm1 [Positive $gm1 gm1]
    set gm2 [Positive $gm2 gm2]
    set c1  [Positive $c1 c1]
    set c2  [Positive $c2 c2]
    return [expr {sqrt($gm1 * $c2 / ($gm2 * $c1))}]
}

proc ::orpine::equations::c1_over_c2 {q} {
    set q [Positive $q q]
    return [expr {1.0 / $q ** 2}]
}

proc ::orpine::equations::gm_for_w0 {w0 c1 c2} {
    set w0 [Positive $w0 w0]
    set c1 [Positive $c1 c1]
    set c2 [Positive $c2 c2]
    return [expr {$w0 * sqrt($c1 * $c2)}]
}

# Gm1a/Gm1b for a passband gain in dB. Gains past 6000 dB are refused,
# because the ratio would overflow or round to zero.
proc ::orpine::equations::gain_ratio {gain_db} {
    set gain_db [Number $gain_db gain_db]
    if {$gain_db > 6000.0 || $gain_db < -6000.0} {
        error "gain_db $gain_db is out of range"
    }
    return [expr {pow(10.0, $gain_db / 20.0)}]
}

# Identical cells of gain a = Gm/g_o, two on each node
proc ::orpine::equations::biquad_dc_gain {a} {
    set a [PositiveOrInfinite $a a]
    if {$a eq ""} {
        return 1.0
    }
    return [expr {1.0 / (1.0 + 2.0 / $a + 4.0 / $a ** 2)}]
}

# Least cell gain A for a DC gain error of at most error_db, the positive root
# of 4 u^2 + 2 u - (10^(error_db/20) - 1) = 0 with u = 1/A.
proc ::orpine::equations::least_cell_gain {error_db} {
    set error [Positive $error_db error_db]
    set excess [expr {10.0 ** ($error / 20.0) - 1.0}]
    set inverse [expr {(-2.0 + sqrt(4.0 + 16.0 * $excess)) / 8.0}]
    if {$inverse <= 0.0} {
        error "error_db $error_db is too small to resolve"
    }
    return [expr {1.0 / $inverse}]
}

# Small-signal lowpass with two cells of output conductance go on each node,
# the differential load gload across the outputs and cload beside c2.
proc ::orpine::equations::biquad_loaded {gm1a gm1b gm2a gm2b go c1 c2 gload cload} {
    variable pi
    set gm1a  [Positive $gm1a gm1a]
    set gm1b  [Positive $gm1b gm1b]
    set gm2a  [Positive $gm2a gm2a]
    set gm2b  [Positive $gm2b gm2b]
    set go    [NotNegative $go go]
    set c1    [Positive $c1 c1]
    set c2    [Positive $c2 c2]
    set gload [NotNegative $gload gload]
    set cload [NotNegative $cload cload]

    # node conductances
    set g1 [expr {2.0 * $go}]
    set g2 [expr {$gm2b + 2.0 * $go + $gload}]
    set c2_total [expr {$c2 + $cload}]

    set w0 [expr {sqrt(($gm2a * $gm1b + $g1 * $g2) / ($c1 * $c2_total))}]
    set bandwidth [expr {$g2 / $c2_total + $g1 / $c1}]
    return [dict create \
        w0      $w0 \
        f0      [expr {$w0 / (2.0 * $pi)}] \
        q       [expr {$w0 / $bandwidth}] \
        dc_gain [expr {$gm2a * $gm1a / ($g1 * $g2 + $gm2a * $gm1b)}]]
}

# Differential equivalent of a load from each output to ground. A res of
# "inf" stands for no resistor.
proc ::orpine::equations::load_per_side {cap_per_side res_per_side} {
    set cap [NotNegative $cap_per_side cap_per_side]
    set res [PositiveOrInfinite $res_per_side res_per_side]
    set gload [expr {$res eq "" ? 0.0 : 1.0 / (2.0 * $res)}]
    return [dict create cload [expr {$cap / 2.0}] gload $gload]
}

# C1/C2 for a pole Q of four equal cells of gain a, with gload = ratio Gm. The
# larger root of Q^2 a^2 r^2 + (2 Q^2 a b - B) r + Q^2 b^2 = 0 is taken.
proc ::orpine::equations::c_ratio_for_q {q a gload_over_gm} {
    set q     [Positive $q q]
    set gain  [PositiveOrInfinite $a a]
    set ratio [NotNegative $gload_over_gm gload_over_gm]

    set inverse [expr {$gain eq "" ? 0.0 : 1.0 / $gain}]
    set alpha [expr {1.0 + 2.0 * $inverse + $ratio}]
    set beta  [expr {2.0 * $inverse}]
    set big_b [expr {1.0 + 2.0 * $inverse + 4.0 * $inverse ** 2 + 2.0 * $ratio * $inverse}]

    set q2 [expr {$q ** 2}]
    set linear [expr {2.0 * $q2 * $alpha * $beta - $big_b}]
    set discriminant [expr {$linear ** 2 - 4.0 * $q2 ** 2 * $alpha ** 2 * $beta ** 2}]
    if {$discriminant < 0.0} {
        set q_max [expr {sqrt($big_b / (4.0 * $alpha * $beta))}]
        error [format "no C1/C2 gives q %s at a %s and gload_over_gm %s, the most is %.6g" \
            $q $a $ratio $q_max]
    }
    return [expr {(-$linear + sqrt($discriminant)) / (2.0 * $q2 * $alpha ** 2)}]
}

# ------------------------------------------------------------------------------
# Amplifier limits
# ------------------------------------------------------------------------------

# ln(1 + x) without the loss of digits at small x, because expr has no log1p
proc ::orpine::equations::LogOnePlus {x} {
    set sum [expr {1.0 + $x}]
    if {$sum == 1.0} {
        return $x
    }
    return [expr {log($sum) * $x / ($sum - 1.0)}]
}

# Integrated Analog Filters, slide DT integrator: imperfections due to OTA
# finite gain
proc ::orpine::equations::finite_gain_tau {tck c1_over_c2 a0} {
    set tck   [Positive $tck tck]
    set ratio [Positive $c1_over_c2 c1_over_c2]
    set a0    [Positive $a0 a0]
    return [expr {$tck / [LogOnePlus [expr {$ratio / (1.0 + $a0)}]]}]
}

proc ::orpine::equations::finite_gain_tau_approx {tck c1_over_c2 a0} {
    set tck   [Positive $tck tck]
    set ratio [Positive $c1_over_c2 c1_over_c2]
    set a0    [Positive $a0 a0]
    return [expr {(1.0 + $a0) * $tck / $ratio}]
}

# Analog Filters, section 3.2.2, Eq. 3.87 and 3.88
proc ::orpine::equations::q_shift {q f0 fun} {
    set q   [Positive $q q]
    set f0  [Positive $f0 f0]
    set fun [Positive $fun fun]
    set product [expr {2.0 * $q * $f0 / $fun}]
    if {$product >= 1.0} {
        error [format "2 q f0 / fun is %.6g, not below 1, so the shifted Q is unbounded" $product]
    }
    return [expr {$q / (1.0 - $product)}]
}

# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

# Antiderivative of (1 + 2 x^2) / (1 + x^4), zero at x = 0
proc ::orpine::equations::NoiseIntegral {x} {
    set root2 [expr {sqrt(2.0)}]
    set ratio [expr {($x ** 2 + $root2 * $x + 1.0) / ($x ** 2 - $root2 * $x + 1.0)}]
    set angle [expr {atan($root2 * $x + 1.0) + atan($root2 * $x - 1.0)}]
    return [expr {-log($ratio) / (4.0 * $root2) + 3.0 * $angle / (2.0 * $root2)}]
}

# Integrated output noise of the Butterworth biquad of four equal cells, in
# units of xi kT/C2, from the closed-form antiderivative. fmax may be "inf".
proc ::orpine::equations::biquad_noise_factor {f0 fmin fmax} {
    variable pi
    set f0   [Positive $f0 f0]
    set fmin [NotNegative $fmin fmin]
    if {$fmax eq "inf"} {
        set upper [expr {3.0 * $pi / (2.0 * sqrt(2.0))}]
    } else {
        set fmax [Number $fmax fmax]
        if {$fmax <= $fmin} {
            error "fmax $fmax is not above fmin $fmin"
        }
        set upper [NoiseIntegral [expr {$fmax / $f0}]]
    }
    set lower [NoiseIntegral [expr {$fmin / $f0}]]
    return [expr {4.0 / (2.0 * $pi * sqrt(2.0)) * 2.0 * ($upper - $lower)}]
}

proc ::orpine::equations::noise_c2 {xi temp_c dr_db swing_vpp n_band margin_db} {
    set xi        [Positive $xi xi]
    set kt        [kt $temp_c]
    set dr_db     [Number $dr_db dr_db]
    set swing_vpp [Positive $swing_vpp swing_vpp]
    set n_band    [Positive $n_band n_band]
    set margin_db [Number $margin_db margin_db]
    set swing_rms [expr {$swing_vpp / (2.0 * sqrt(2.0))}]
    return [expr {$n_band * $xi * $kt * pow(10.0, ($dr_db + $margin_db) / 10.0) \
        / $swing_rms ** 2}]
}

# ------------------------------------------------------------------------------
# Offset statistic
# ------------------------------------------------------------------------------

# The series of exp(x^2) erf(x) has positive terms only, so it keeps its
# precision up to x = 6, where erf is 1 in double precision.
proc ::orpine::equations::Erf {x} {
    variable pi
    if {$x < 0.0} {
        return [expr {-[Erf [expr {-$x}]]}]
    }
    if {$x >= 6.0} {
        return 1.0
    }
    set term $x
    set sum  $x
    set square2 [expr {2.0 * $x * $x}]
    for {set n 1} {$n < 400} {incr n} {
        set term [expr {$term * $square2 / (2 * $n + 1)}]
        set sum  [expr {$sum + $term}]
        if {$term < 1e-17 * $sum} {
            break
        }
    }
    return [expr {min(1.0, 2.0 / sqrt($pi) * exp(-$x * $x) * $sum)}]
}

# ln Gamma(dof / 2) for a whole number of degrees of freedom
proc ::orpine::equations::LogGammaHalf {dof} {
    variable pi
    set sum 0.0
    if {$dof % 2 == 0} {
        for {set i 1} {$i < $dof / 2} {incr i} {
            set sum [expr {$sum + log($i)}]
        }
    } else {
        set sum [expr {0.5 * log($pi)}]
        for {set j 0} {$j <= ($dof - 3) / 2} {incr j} {
            set sum [expr {$sum + log($j + 0.5)}]
        }
    }
    return $sum
}

# Probability that |mean| + 3 s <= k for samples of unit sigma. The sample
# sigma s follows the chi density of dof = samples - 1 and the mean is normal
# with variance 1/samples, so P = integral f(s) erf((k - 3 s) sqrt(samples/2)) ds
# over 0 <= s <= k/3, taken by Simpson's rule where f is not negligible.
proc ::orpine::equations::PassProbability {k samples} {
    variable offset_steps
    variable offset_spread

    set dof   [expr {$samples - 1}]
    set width [expr {1.0 / sqrt(2.0 * $dof)}]
    set low   [expr {max(0.0, 1.0 - $offset_spread * $width)}]
    set high  [expr {min($k / 3.0, 1.0 + $offset_spread * $width)}]
    if {$high <= $low} {
        return 0.0
    }
    set norm  [expr {log(2.0) + 0.5 * $dof * log(0.5 * $dof) - [LogGammaHalf $dof]}]
    set scale [expr {sqrt($samples / 2.0)}]
    set step  [expr {($high - $low) / $offset_steps}]
    set sum 0.0
    for {set i 0} {$i <= $offset_steps} {incr i} {
        set s [expr {$low + $i * $step}]
        if {$s <= 0.0} {
            set density [expr {$dof == 1 ? exp($norm) : 0.0}]
        } else {
            set density [expr {exp($norm + ($dof - 1) * log($s) - 0.5 * $dof * $s * $s)}]
        }
        set weight [expr {($i == 0 || $i == $offset_steps) ? 1 : (($i % 2) ? 4 : 2)}]
        set sum [expr {$sum + $weight * $density * [Erf [expr {($k - 3.0 * $s) * $scale}]]}]
    }
    return [expr {$sum * $step / 3.0}]
}

# Factor k such that a design of true sigma s_true passes |mean| + 3 s <=
# k s_true with the given probability, found by bisection.
proc ::orpine::equations::offset_sigma_factor {samples probability} {
    # Leading zeros are read as decimal, where expr would take them as octal.
    if {![regexp {^\d{1,6}$} $samples]
            || [set count [scan $samples %d]] < 2 || $count > 10000} {
        error "samples \"$samples\" is not a whole number from 2 to 10000"
    }
    set samples $count
    set probability [Number $probability probability]
    if {$probability <= 0.0 || $probability >= 1.0} {
        error "probability $probability lies outside 0 to 1 (both excluded)"
    }

    # bracket
    set low  0.0
    set high 4.0
    while {[PassProbability $high $samples] < $probability} {
        set low  $high
        set high [expr {2.0 * $high}]
        if {$high > 1e6} {
            error "no factor reaches probability $probability for $samples samples"
        }
    }

    while {$high - $low > 1e-9 * $high} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[PassProbability $middle $samples] < $probability} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# ------------------------------------------------------------------------------
# Pierce oscillator
# ------------------------------------------------------------------------------

# Critical transconductance of the core, in the limit of small gm against the
# capacitor admittances.
proc ::orpine::equations::pierce_gm_crit {f rm c0 c1 c2} {
    variable pi
    set f  [Positive $f f]
    set rm [Positive $rm rm]
    set c0 [NotNegative $c0 c0]
    set c1 [Positive $c1 c1]
    set c2 [Positive $c2 c2]
    set w  [expr {2.0 * $pi * $f}]
    return [expr {$w ** 2 * $rm * ($c1 * $c2 + $c0 * ($c1 + $c2)) ** 2 / ($c1 * $c2)}]
}
