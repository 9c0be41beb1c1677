# ------------------------------------------------------------------------------
# measure.tcl: large-signal figures and biquad dynamic range
# ------------------------------------------------------------------------------

package require Tcl 8.6
package provide orpine::measure 1.0

namespace eval ::orpine::measure {
    namespace export read_columns harmonics secant_ratio at_most at_least worst \
        biquad_output_noise dynamic_range_db block_scale

    variable tolerance         1e-6
    variable points_per_decade 100
}

# Plain decimal numbers only, because string is double also takes nan, inf
# and hexadecimal integers. The text is converted with scan, because expr
# reads a leading 0 as octal.
proc ::orpine::measure::Number {value what} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
        error "$what \"$value\" is not a number"
    }
    scan $value %g number
    if {abs($number) > 1.7976931348623157e308} {
        error "$what \"$value\" is out of range"
    }
    return $number
}

proc ::orpine::measure::Numbers {values what {least 1}} {
    if {[catch {llength $values} count]} {
        error "$what is not a list"
    }
    if {$count < $least} {
        error "$what holds $count points, needs at least $least"
    }
    set numbers {}
    set index 0
    foreach value $values {
        lappend numbers [Number $value "$what point $index"]
        incr index
    }
    return $numbers
}

proc ::orpine::measure::Increasing {values what} {
    set previous {}
    set index 0
    foreach value $values {
        if {$previous ne "" && $value <= $previous} {
            error "$what not strictly increasing at point $index ($previous then $value)"
        }
        set previous $value
        incr index
    }
}

# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

proc ::orpine::measure::read_columns {path count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "column count \"$count\" is not a positive integer"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "wrdata file $path not found"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # final newline
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $lines] < 3} {
        error "wrdata file $path holds [llength $lines] lines, needs at least 3"
    }

    set columns [lrepeat $count {}]
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "line $number of $path has [llength $fields] fields, needs $count: $line"
        }
        set index 0
        foreach field $fields {
            if {[catch {Number $field "field [expr {$index + 1}]"} value]} {
                error "line $number of $path: $value"
            }
            lset columns $index end+1 $value
            incr index
        }
    }
    return $columns
}

# ------------------------------------------------------------------------------
# Harmonic distortion
# ------------------------------------------------------------------------------

# cos and sin of every step of one turn over count samples
proc ::orpine::measure::Twiddles {count} {
    set turn [expr {2.0 * acos(-1.0)}]
    set cosines {}
    set sines {}
    for {set index 0} {$index < $count} {incr index} {
        lappend cosines [expr {cos($turn * $index / $count)}]
        lappend sines   [expr {sin($turn * $index / $count)}]
    }
    return [list $cosines $sines]
}

# Amplitude of one DFT bin as {real imaginary}, scaled to the peak of a tone
proc ::orpine::measure::Bin {samples cosines sines bin} {
    set count [llength $samples]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach sample $samples {
        set position [expr {($bin * $index) % $count}]
        set real      [expr {$real + $sample * [lindex $cosines $position]}]
        set imaginary [expr {$imaginary - $sample * [lindex $sines $position]}]
        incr index
    }
    return [list [expr {2.0 * $real / $count}] [expr {2.0 * $imaginary / $count}]]
}

# The grid is held to 1e-6 of the span, not of the step, because wrdata prints
# nine significant digits. Its rounding stays inside that tolerance while the
# window starts within about 100 spans of time zero.
proc ::orpine::measure::harmonics {times values frequency} {
    variable tolerance

    set times     [Numbers $times times 3]
    set values    [Numbers $values values 3]
    set frequency [Number $frequency frequency]
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times but [llength $values] values"
    }
    if {$frequency <= 0.0} {
        error "frequency $frequency is not positive"
    }
    Increasing $times times

    # uniform grid
    set first [lindex $times 0]
    set span  [expr {[lindex $times end] - $first}]
    set steps [expr {[llength $times] - 1}]
    set step  [expr {$span / $steps}]
    set index 0
    foreach time $times {
        set offset [expr {abs($time - ($first + $index * $step))}]
        if {$offset > $tolerance * $span} {
            error [format "time grid not uniform at point %d (%.3g of the span off)" \
                $index [expr {$offset / $span}]]
        }
        incr index
    }

    # whole periods
    set periods [expr {$span * $frequency}]
    set whole   [expr {round($periods)}]
    if {$whole < 1 || abs($periods - $whole) > $tolerance * $periods} {
        error [format "span %.9g s holds %.9g periods of %.9g Hz, not a whole number" \
            $span $periods $frequency]
    }

    # The last sample repeats the phase of the first, so it is dropped.
    set samples [lrange $values 0 end-1]
    set count   [llength $samples]
    if {6 * $whole >= $count} {
        error "$count samples over $whole periods leave harmonic 3 at or above Nyquist"
    }

    set mean 0.0
    foreach sample $samples {
        set mean [expr {$mean + $sample}]
    }
    set mean [expr {$mean / $count}]
    set deviation 0.0
    foreach sample $samples {
        set deviation [expr {max($deviation, abs($sample - $mean))}]
    }
    if {$deviation == 0.0} {
        error "waveform is flat"
    }

    set centred [lmap sample $samples {expr {$sample - $mean}}]
    lassign [Twiddles $count] cosines sines
    set result [dict create]
    foreach harmonic {1 2 3} {
        lassign [Bin $centred $cosines $sines [expr {$harmonic * $whole}]] real imaginary
        dict set result h$harmonic [expr {hypot($real, $imaginary)}]
    }

    # A fundamental in rounding noise cannot be judged.
    set h1 [dict get $result h1]
    if {$h1 <= 1e-9 * $deviation} {
        error [format "fundamental %.3g is zero against a waveform of %.3g peak" $h1 $deviation]
    }
    foreach harmonic {2 3} {
        set amplitude [dict get $result h$harmonic]
        if {$amplitude <= 0.0} {
            error "harmonic $harmonic is exactly zero, hd${harmonic}_db is undefined"
        }
        dict set result hd${harmonic}_db [expr {20.0 * log10($amplitude / $h1)}]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Gm compression
# ------------------------------------------------------------------------------

proc ::orpine::measure::Interpolate {inputs outputs x} {
    set count [llength $inputs]
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $inputs $index] >= $x} {
            break
        }
    }
    set x0 [lindex $inputs $index-1]
    set x1 [lindex $inputs $index]
    set y0 [lindex $outputs $index-1]
    set y1 [lindex $outputs $index]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Secant Gm over +-peak, relative to the small-signal Gm.
proc ::orpine::measure::secant_ratio {inputs outputs peak gm_small} {
    set inputs   [Numbers $inputs inputs 2]
    set outputs  [Numbers $outputs outputs 2]
    set peak     [Number $peak peak]
    set gm_small [Number $gm_small "small-signal Gm"]
    if {[llength $inputs] != [llength $outputs]} {
        error "[llength $inputs] inputs but [llength $outputs] outputs"
    }
    Increasing $inputs inputs
    if {$peak <= 0.0} {
        error "peak $peak is not positive"
    }
    if {$gm_small <= 0.0} {
        error "small-signal Gm $gm_small is not positive"
    }
    set low  [lindex $inputs 0]
    set high [lindex $inputs end]
    if {-$peak < $low || $peak > $high} {
        error "peak +-$peak lies outside the sweep $low to $high"
    }

    set above [Interpolate $inputs $outputs $peak]
    set below [Interpolate $inputs $outputs [expr {-$peak}]]
    return [expr {($above - $below) / (2.0 * $peak * $gm_small)}]
}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

proc ::orpine::measure::at_most {value limit} {
    return [expr {[Number $value value] <= [Number $limit limit]}]
}

proc ::orpine::measure::at_least {value limit} {
    return [expr {[Number $value value] >= [Number $limit limit]}]
}

# Returns {name value} of the worst entry of a dict of figures.
proc ::orpine::measure::worst {values sense} {
    if {$sense ni {least greatest}} {
        error "sense \"$sense\" is neither least nor greatest"
    }
    if {[catch {dict size $values} size] || $size == 0} {
        error "no figures given"
    }
    set found {}
    dict for {name value} $values {
        set value [Number $value "figure $name"]
        if {$found eq ""
                || ($sense eq "least" && $value < [lindex $found 1])
                || ($sense eq "greatest" && $value > [lindex $found 1])} {
            set found [list $name $value]
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# Biquad noise
# ------------------------------------------------------------------------------

# Output noise density of the lowpass biquad of four equal cells with
# C1 = 2 C2, from the input-referred density of one cell in V^2/Hz. The
# node-1 cells reach the output through Gm/D, the node-2 cells through
# jwC1/D, which gives the factor 1 + 2 (f/f0)^2.
proc ::orpine::measure::OutputDensity {frequency cell_density f0} {
    set x2 [expr {($frequency / $f0) ** 2}]
    set gain2 [expr {1.0 / ((1.0 - $x2) ** 2 + 2.0 * $x2)}]
    return [expr {2.0 * $cell_density * $gain2 * (1.0 + 2.0 * $x2)}]
}

# Returns the rms output noise in V from fmin to fmax. The cell density in
# V/sqrt(Hz) is interpolated log-log and the integral is taken in ln(f).
proc ::orpine::measure::biquad_output_noise {frequencies densities f0 fmin fmax} {
    variable points_per_decade

    set frequencies [Numbers $frequencies frequencies 2]
    set densities   [Numbers $densities densities 2]
    set f0   [Number $f0 f0]
    set fmin [Number $fmin fmin]
    set fmax [Number $fmax fmax]
    if {[llength $frequencies] != [llength $densities]} {
        error "[llength $frequencies] frequencies but [llength $densities] densities"
    }
    Increasing $frequencies frequencies
    if {[lindex $frequencies 0] <= 0.0} {
        error "frequency [lindex $frequencies 0] is not positive"
    }
    set index 0
    foreach density $densities {
        if {$density <= 0.0} {
            error "density $density at [lindex $frequencies $index] Hz is not positive"
        }
        incr index
    }
    if {$f0 <= 0.0} {
        error "f0 $f0 is not positive"
    }
    if {$fmin >= $fmax} {
        error "empty band $fmin to $fmax Hz"
    }
    set first [lindex $frequencies 0]
    set last  [lindex $frequencies end]
    if {$fmin < $first || $fmax > $last} {
        error "band $fmin to $fmax Hz lies outside the densities, $first to $last Hz"
    }

    # grid
    set decades [expr {log10($fmax / $fmin)}]
    set steps   [expr {max(1, int(ceil($decades * $points_per_decade)))}]
    set step    [expr {log($fmax / $fmin) / $steps}]

    # trapezoids of f S_out in ln f
    set segment 1
    set sum 0.0
    for {set point 0} {$point <= $steps} {incr point} {
        if {$point == $steps} {
            set frequency $fmax
        } else {
            set frequency [expr {$fmin * exp($point * $step)}]
        }
        while {$segment < [llength $frequencies] - 1
                && [lindex $frequencies $segment] < $frequency} {
            incr segment
        }
        set f_low  [lindex $frequencies $segment-1]
        set f_high [lindex $frequencies $segment]
        set d_low  [lindex $densities $segment-1]
        set d_high [lindex $densities $segment]
        set fraction [expr {log($frequency / $f_low) / log($f_high / $f_low)}]
        set density [expr {exp(log($d_low) + $fraction * log($d_high / $d_low))}]
        set integrand [expr {$frequency * [OutputDensity $frequency [expr {$density ** 2}] $f0]}]
        set weight [expr {($point == 0 || $point == $steps) ? 0.5 : 1.0}]
        set sum [expr {$sum + $weight * $integrand}]
    }
    return [expr {sqrt($sum * $step)}]
}

proc ::orpine::measure::dynamic_range_db {swing_rms noise_rms} {
    set swing_rms [Number $swing_rms "swing"]
    set noise_rms [Number $noise_rms "noise"]
    if {$swing_rms <= 0.0} {
        error "swing $swing_rms is not positive"
    }
    if {$noise_rms <= 0.0} {
        error "noise $noise_rms is not positive"
    }
    return [expr {20.0 * log10($swing_rms / $noise_rms)}]
}

# ------------------------------------------------------------------------------
# Block estimate
# ------------------------------------------------------------------------------

# Every width and current of a cell scaled by k divides its noise power by k.
# Given the biquad output noise of the unscaled cell at each corner, returns
# the least k that holds the dynamic range dr_db at every corner, and the
# corner that sets it, as {scale corner}.
proc ::orpine::measure::block_scale {noises swing_rms dr_db} {
    set swing_rms [Number $swing_rms "swing"]
    set dr_db     [Number $dr_db "dynamic range"]
    if {$swing_rms <= 0.0} {
        error "swing $swing_rms is not positive"
    }
    set allowed [expr {$swing_rms / pow(10.0, $dr_db / 20.0)}]
    set needs [dict create]
    if {[catch {dict size $noises} size] || $size == 0} {
        error "no corner noise given"
    }
    dict for {corner noise} $noises {
        set noise [Number $noise "noise at $corner"]
        if {$noise <= 0.0} {
            error "noise at $corner is not positive"
        }
        dict set needs $corner [expr {($noise / $allowed) ** 2}]
    }
    lassign [worst $needs greatest] corner scale
    return [list $scale $corner]
}
