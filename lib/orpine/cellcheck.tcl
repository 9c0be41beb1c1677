# ------------------------------------------------------------------------------
# cellcheck.tcl: judging of cell Gm, headroom and bias trims
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require orpine::measure
package provide orpine::cellcheck 1.0

namespace eval ::orpine::cellcheck {
    namespace export relative_error within least_margin headroom_passes bisect \
        passband_gain_db centred_correction_db corrected_gain_error_db

    variable headroom_limit_mv 50.0
}

proc ::orpine::cellcheck::Number {value what} {
    return [::orpine::measure::Number $value $what]
}

# ------------------------------------------------------------------------------
# Tolerances
# ------------------------------------------------------------------------------

proc ::orpine::cellcheck::relative_error {value target} {
    set value  [Number $value value]
    set target [Number $target target]
    if {$target == 0.0} {
        error "target is zero"
    }
    return [expr {($value - $target) / $target}]
}

proc ::orpine::cellcheck::within {value target tolerance} {
    set tolerance [Number $tolerance tolerance]
    if {$tolerance < 0.0} {
        error "tolerance $tolerance is negative"
    }
    return [expr {abs([relative_error $value $target]) <= $tolerance}]
}

# ------------------------------------------------------------------------------
# Headroom
# ------------------------------------------------------------------------------

# Returns {device margin} of the least margin in a dict of device margins.
proc ::orpine::cellcheck::least_margin {margins} {
    if {[catch {dict size $margins} size] || $size == 0} {
        error "no device margins given"
    }
    set least {}
    dict for {device margin} $margins {
        set margin [Number $margin "margin of $device"]
        if {$least eq "" || $margin < [lindex $least 1]} {
            set least [list $device $margin]
        }
    }
    return $least
}

proc ::orpine::cellcheck::headroom_passes {margins {limit ""}} {
    variable headroom_limit_mv
    if {$limit eq ""} {
        set limit $headroom_limit_mv
    }
    set limit [Number $limit limit]
    return [expr {[lindex [least_margin $margins] 1] >= $limit}]
}

# ------------------------------------------------------------------------------
# Output conductance
# ------------------------------------------------------------------------------

# Passband gain of the lowpass biquad whose four cells have the open-circuit
# differential gain given in dB. Each integrating node carries the outputs of
# two cells, so with x = 2/A the DC gain is 1/(1 + x + x^2).
proc ::orpine::cellcheck::passband_gain_db {cell_gain_db} {
    set cell_gain_db [Number $cell_gain_db "cell gain"]
    if {$cell_gain_db <= 0.0} {
        error "cell gain $cell_gain_db dB gives no integrator"
    }
    set x [expr {2.0 / pow(10.0, $cell_gain_db / 20.0)}]
    return [expr {-20.0 * log10(1.0 + $x + $x * $x)}]
}

# The input cell Gm1a is made larger than Gm1b by a correction in dB. The
# centred correction puts the passband errors of the least and the greatest
# cell gain of a list equally far from 0 dB.
proc ::orpine::cellcheck::centred_correction_db {cell_gains_db} {
    if {[llength $cell_gains_db] == 0} {
        error "no cell gains given"
    }
    set least {}
    set greatest {}
    foreach gain $cell_gains_db {
        set passband [passband_gain_db $gain]
        if {$least eq "" || $passband < $least} {
            set least $passband
        }
        if {$greatest eq "" || $passband > $greatest} {
            set greatest $passband
        }
    }
    return [expr {-($least + $greatest) / 2.0}]
}

proc ::orpine::cellcheck::corrected_gain_error_db {cell_gain_db correction_db} {
    set correction_db [Number $correction_db correction]
    return [expr {[passband_gain_db $cell_gain_db] + $correction_db}]
}

# ------------------------------------------------------------------------------
# Bias trim
# ------------------------------------------------------------------------------

# Bisects x in [low, high] until {*}command x returns target within the
# relative tolerance. Returns a dict of value, result, steps and history.
proc ::orpine::cellcheck::bisect {command low high target args} {
    set options [dict create -tolerance 0.01 -steps 20]
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "unknown option $option"
        }
        dict set options $option $value
    }
    set tolerance [Number [dict get $options -tolerance] tolerance]
    set steps     [dict get $options -steps]
    if {![string is integer -strict $steps] || $steps < 1} {
        error "step count \"$steps\" is not a positive integer"
    }
    set low    [Number $low low]
    set high   [Number $high high]
    set target [Number $target target]
    if {$low >= $high} {
        error "empty interval $low to $high"
    }

    # bracket
    set history {}
    set ends {}
    foreach x [list $low $high] {
        set y [Number [{*}$command $x] "result at $x"]
        lappend history $x $y
        if {[within $y $target $tolerance]} {
            return [dict create value $x result $y steps 0 history $history]
        }
        lappend ends [expr {$y - $target}]
    }
    if {[lindex $ends 0] * [lindex $ends 1] > 0} {
        error "target $target not bracketed between $low and $high\
            (results [lindex $history 1] and [lindex $history 3])"
    }

    # halving
    set below [expr {[lindex $ends 0] < 0}]
    for {set step 1} {$step <= $steps} {incr step} {
        set x [expr {($low + $high) / 2.0}]
        set y [Number [{*}$command $x] "result at $x"]
        lappend history $x $y
        if {[within $y $target $tolerance]} {
            return [dict create value $x result $y steps $step history $history]
        }
        if {($y < $target) == $below} {
            set low $x
        } else {
            set high $x
        }
    }
    error "target $target not reached within $steps steps (last $x gave $y)"
}
