# ------------------------------------------------------------------------------
# settle.tcl: output excursion and settling after supply steps
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require orpine::measure
package provide orpine::settle 1.0

namespace eval ::orpine::settle {
    namespace export read edges edge measure single_pole_us

    # The band is 1 % of the supply step (1 mV for 100 mV), the stricter
    # reading of "within 1 %". 1 % of the common-mode level would be 7 mV.
    variable step           0.1
    variable band_fraction  0.01
    variable step_tolerance 0.05
    variable flat_fraction  0.005
    variable tail_fraction  0.2
    variable least_tail     10
    variable window_match   0.01
}

# ------------------------------------------------------------------------------
# Data
# ------------------------------------------------------------------------------

# wrdata file of the supply bench: time, outp, outn and vdd on one scale
proc ::orpine::settle::read {path} {
    lassign [::orpine::measure::read_columns $path 4] times outp outn supply
    ::orpine::measure::Increasing $times "time of $path"
    set diff   [lmap p $outp n $outn {expr {$p - $n}}]
    set common [lmap p $outp n $outn {expr {($p + $n) / 2.0}}]
    return [dict create times $times diff $diff common $common supply $supply]
}

# ------------------------------------------------------------------------------
# Supply edges
# ------------------------------------------------------------------------------

# Index of the first point from first on whose supply lies on the far side
# of level, or -1
proc ::orpine::settle::Crossing {supply first level rising} {
    for {set i $first} {$i < [llength $supply]} {incr i} {
        set value [lindex $supply $i]
        if {($rising && $value >= $level) || (!$rising && $value < $level)} {
            return $i
        }
    }
    return -1
}

# An edge starts at the last point before its midpoint crossing where the
# supply is still within flat_fraction of the step of its old level.
proc ::orpine::settle::Start {supply crossing level flat} {
    for {set i [expr {$crossing - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $supply $i] - $level) <= $flat} {
            return $i
        }
    }
    error "the supply leaves its level before the first point"
}

# Returns the start indices of the rising and the falling edge.
proc ::orpine::settle::edges {times supply {expected ""}} {
    variable step
    variable step_tolerance
    variable flat_fraction

    if {$expected eq ""} {
        set expected $step
    }
    set low    [lindex $supply 0]
    set middle [expr {$low + $expected / 2.0}]
    set flat   [expr {$flat_fraction * $expected}]

    set up [Crossing $supply 0 $middle 1]
    if {$up < 0} {
        error "no rising edge of the supply: it stays below\
            [format %.4f $middle] V"
    }
    set down [Crossing $supply $up $middle 0]
    if {$down < 0} {
        error "no falling edge of the supply after the rising edge at\
            [format %.4g [lindex $times $up]] s"
    }
    if {[Crossing $supply $down $middle 1] >= 0} {
        error "the supply crosses [format %.4f $middle] V more than twice"
    }

    # step size
    set high [lindex $supply $up]
    foreach value [lrange $supply $up $down-1] {
        if {$value > $high} {
            set high $value
        }
    }
    set size [expr {$high - $low}]
    if {abs($size - $expected) > $step_tolerance * $expected} {
        error [format "the supply steps by %.2f mV, not %.2f mV within %g %%" \
            [expr {1e3 * $size}] [expr {1e3 * $expected}] [expr {100 * $step_tolerance}]]
    }

    return [list [Start $supply $up $low $flat] [Start $supply $down $high $flat]]
}

# ------------------------------------------------------------------------------
# One edge
# ------------------------------------------------------------------------------

# Figures of the window from index first to index last. The final common
# mode is the time average over the last tail_fraction of the window.
proc ::orpine::settle::edge {times diff common first last band} {
    variable tail_fraction
    variable least_tail

    set start [lindex $times $first]
    set stop  [lindex $times $last]

    # differential excursion
    set before [lindex $diff $first]
    set peak 0.0
    foreach value [lrange $diff $first $last] {
        set excursion [expr {abs($value - $before)}]
        if {$excursion > $peak} {
            set peak $excursion
        }
    }

    # final common mode
    set tail_start [expr {$stop - $tail_fraction * ($stop - $start)}]
    set tail $last
    while {$tail > $first && [lindex $times $tail-1] >= $tail_start} {
        incr tail -1
    }
    set count [expr {$last - $tail + 1}]
    if {$count < $least_tail} {
        error [format "window too short to judge: %d points in the last %.4g us\
            after the edge at %.6g s, needs %d" $count \
            [expr {1e6 * ($stop - $tail_start)}] $start $least_tail]
    }
    set area 0.0
    for {set i [expr {$tail + 1}]} {$i <= $last} {incr i} {
        set area [expr {$area + 0.5 * ([lindex $common $i-1] + [lindex $common $i])
            * ([lindex $times $i] - [lindex $times $i-1])}]
    }
    set final [expr {$area / ([lindex $times $last] - [lindex $times $tail])}]
    for {set i $tail} {$i <= $last} {incr i} {
        set offset [expr {[lindex $common $i] - $final}]
        if {abs($offset) > $band} {
            error [format "window too short to judge: the common mode is %+.4f mV\
                from its final value at %.6g s, in the last %.4g us after the edge\
                at %.6g s" [expr {1e3 * $offset}] [lindex $times $i] \
                [expr {1e6 * ($stop - $tail_start)}] $start]
        }
    }

    # last point outside the band
    set outside -1
    set excursion 0.0
    for {set i $first} {$i <= $last} {incr i} {
        set offset [expr {abs([lindex $common $i] - $final)}]
        if {$offset > $excursion} {
            set excursion $offset
        }
        if {$offset > $band} {
            set outside $i
        }
    }
    if {$outside < 0} {
        set settle 0.0
    } else {
        set t0 [lindex $times $outside]
        set t1 [lindex $times $outside+1]
        set y0 [expr {[lindex $common $outside] - $final}]
        set y1 [expr {[lindex $common $outside+1] - $final}]
        set level [expr {$y0 > 0 ? $band : -$band}]
        set settle [expr {$t0 + ($t1 - $t0) * ($y0 - $level) / ($y0 - $y1) - $start}]
    }

    return [dict create start $start stop $stop peak $peak final $final \
        excursion $excursion settle $settle]
}

# ------------------------------------------------------------------------------
# Both edges
# ------------------------------------------------------------------------------

# Figures of a supply bench's wrdata file, the worse of the two edges, with
# the figures of each edge under rising and falling.
proc ::orpine::settle::measure {path} {
    variable step
    variable band_fraction
    variable window_match

    set data [read $path]
    set times [dict get $data times]
    lassign [edges $times [dict get $data supply]] up down
    set band [expr {$band_fraction * $step}]

    set end [expr {[llength $times] - 1}]
    set rise_window [expr {[lindex $times $down] - [lindex $times $up]}]
    set fall_window [expr {[lindex $times $end] - [lindex $times $down]}]
    if {abs($fall_window - $rise_window) > $window_match * $rise_window} {
        error [format "window too short to judge: the data stop %.4g us after the\
            falling edge, which follows the rising edge by %.4g us" \
            [expr {1e6 * $fall_window}] [expr {1e6 * $rise_window}]]
    }

    set rising  [edge $times [dict get $data diff] [dict get $data common] $up $down $band]
    set falling [edge $times [dict get $data diff] [dict get $data common] $down $end $band]

    # The supply is back at its level, so the common mode must be back at
    # its level before the rising edge. A window that ends on a flat part of
    # the recovery can pass the tail check, but not this one.
    set initial [lindex [dict get $data common] $up]
    set offset [expr {[dict get $falling final] - $initial}]
    if {abs($offset) > $band} {
        error [format "window too short to judge: the common mode ends %+.4f mV\
            from its level before the rising edge" [expr {1e3 * $offset}]]
    }

    set peak   [dict get $rising peak]
    set settle [dict get $rising settle]
    if {[dict get $falling peak] > $peak} {
        set peak [dict get $falling peak]
    }
    if {[dict get $falling settle] > $settle} {
        set settle [dict get $falling settle]
    }
    return [dict create diff_peak_mv [expr {1e3 * $peak}] \
        cm_settle_us [expr {1e6 * $settle}] band $band \
        rising $rising falling $falling]
}

# ------------------------------------------------------------------------------
# Single-pole estimate
# ------------------------------------------------------------------------------

# Settling time in us of a loop with one pole, unity-gain frequency
# f_unity, from an excursion into a band around the final value. An
# excursion inside the band needs no time.
proc ::orpine::settle::single_pole_us {excursion band f_unity} {
    foreach {name value} [list excursion $excursion band $band "unity-gain frequency" $f_unity] {
        set number [::orpine::measure::Number $value $name]
        if {$number <= 0.0} {
            error "$name \"$value\" is not positive"
        }
    }
    if {$excursion <= $band} {
        return 0.0
    }
    return [expr {1e6 * log(double($excursion) / $band) / (2.0 * acos(-1) * $f_unity)}]
}
