# ------------------------------------------------------------------------------
# cmfb.tcl: common-mode loop model and its limits
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require orpine::measure
package provide orpine::cmfb 1.0

namespace eval ::orpine::cmfb {
    namespace export loop correction check

    variable pi 3.141592653589793

    # Inputs of loop, in SI units
    variable loop_keys {
        gm_sense   S  "gm of one sense device"
        g_master   S  "conductance of net cmfb, gm of xm1 with the gds of xm1, xs2 and xs4"
        gm_loop    S  "gm of all loop units on the node pair"
        g_out      S  "conductance of the node pair to common mode"
        c_node     F  "capacitance of both nodes to vss"
        c_cmfb     F  "capacitance of net cmfb"
        c_tail     F  "capacitance of one sense-tail node"
    }

    variable correction_keys {
        loop_gm      S  "loop transconductance G from loop"
        g_out        S  "conductance of the node pair to common mode"
        i_load       A  "load current of the node pair"
        share_design {} "design share of the loop units"
        mismatch     {} "relative error of the tracking current"
    }

    # The phase margin is the cmfb_phase_margin row and binds. The loop gain is
    # the stretch row and gates nothing.
    variable pm_min_deg        45.0
    variable loop_gain_min_db  30.0

    # The cells are held to VDSsat + 50 mV at vcm, and a common-mode error moves
    # the pair and the loads one for one, so 20 mV leaves them 30 mV.
    variable cm_error_max_v    0.020

    # The master carries its balanced current times share/share_design. At half
    # and one and a half of the design share the sense pairs run 3 to 1 and keep
    # 0.75 of their balanced gm. Past that the loop nears its rail.
    variable share_low         0.5
    variable share_high        1.5

    variable bisect_steps      200
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

proc ::orpine::cmfb::Inputs {values keys} {
    if {[catch {dict size $values}]} {
        error "inputs are not a dict: $values"
    }
    set known {}
    set numbers [dict create]
    foreach {key unit about} $keys {
        lappend known $key
        if {![dict exists $values $key]} {
            error "input $key ($about) missing"
        }
        set number [::orpine::measure::Number [dict get $values $key] "input $key"]
        if {$number <= 0.0 && $key ne "mismatch"} {
            error "input $key [dict get $values $key] is not positive"
        }
        dict set numbers $key $number
    }
    foreach key [dict keys $values] {
        if {$key ni $known} {
            error "unknown input $key, known: $known"
        }
    }
    return $numbers
}

# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

# |T| at frequency f of the three-pole loop
proc ::orpine::cmfb::Magnitude {gain poles frequency} {
    set magnitude $gain
    foreach pole $poles {
        set magnitude [expr {$magnitude / sqrt(1.0 + ($frequency / $pole) ** 2)}]
    }
    return $magnitude
}

# A common-mode step at the nodes moves the master current by gm_sense (half
# of it from each pair), the master gate by that over g_master, and the loop
# units by gm_loop times that. The node pair gives the dominant pole with its
# conductance and its capacitance to vss, and net cmfb and the sense-tail
# nodes give the next two.
proc ::orpine::cmfb::loop {inputs} {
    variable loop_keys
    variable pi
    variable bisect_steps

    set in [Inputs $inputs $loop_keys]
    dict with in {}

    set loop_gm  [expr {$gm_sense * $gm_loop / $g_master}]
    set gain     [expr {$loop_gm / $g_out}]
    set dominant [expr {$g_out / (2.0 * $pi * $c_node)}]
    set second   [expr {$g_master / (2.0 * $pi * $c_cmfb)}]
    set tail     [expr {2.0 * $gm_sense / (2.0 * $pi * $c_tail)}]
    set poles    [list $dominant $second $tail]

    if {$gain <= 1.0} {
        error [format "loop gain %.2f dB has no unity crossing" [expr {20.0 * log10($gain)}]]
    }

    # Unity crossing, bisected in log f. Far below every pole |T| is near the
    # loop gain, and at gain times the lowest pole it is already below one.
    set lowest [tcl::mathfunc::min {*}$poles]
    set low  [expr {log(1e-6 * $lowest)}]
    set high [expr {log($gain * $lowest)}]
    for {set step 0} {$step < $bisect_steps && $high - $low > 1e-12} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[Magnitude $gain $poles [expr {exp($middle)}]] > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set unity [expr {exp(($low + $high) / 2.0)}]

    set phase 0.0
    foreach pole $poles {
        set phase [expr {$phase + atan($unity / $pole) * 180.0 / $pi}]
    }

    return [dict create \
        loop_gain_db [expr {20.0 * log10($gain)}] \
        loop_gm      $loop_gm \
        unity_hz     $unity \
        dominant_hz  $dominant \
        second_hz    $second \
        tail_hz      $tail \
        pm_deg       [expr {180.0 - $phase}]]
}

# The tracking units carry (1 - share_design) i_load (1 + mismatch) at vcm.
# The loop removes the excess through loop_gm and the nodes through g_out, so
# the common mode moves by the excess over their sum. The tracking units are
# taken to hold (1 - share_design) of g_out, as they hold of the width.
proc ::orpine::cmfb::correction {inputs} {
    variable correction_keys

    set in [Inputs $inputs $correction_keys]
    dict with in {}
    if {$share_design >= 1.0} {
        error "input share_design $share_design is not below 1"
    }

    set excess   [expr {(1.0 - $share_design) * $i_load * $mismatch}]
    set shift    [expr {$excess / ($loop_gm + $g_out)}]
    set tracking [expr {(1.0 - $share_design) * ($i_load * (1.0 + $mismatch) - $g_out * $shift)}]
    return [dict create cm_error_v $shift share [expr {1.0 - $tracking / $i_load}]]
}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

# points is a dict of point name to figures pm_deg, loop_gain_db, cm_error_v
# and share. Returns the worst point of each figure, pass (margin, common-mode
# error and share, which bind) and stretch (loop gain), and the failures.
proc ::orpine::cmfb::check {points share_design} {
    variable pm_min_deg
    variable loop_gain_min_db
    variable cm_error_max_v
    variable share_low
    variable share_high

    set share_design [::orpine::measure::Number $share_design share_design]
    if {$share_design <= 0.0 || $share_design >= 1.0} {
        error "share_design $share_design is not between 0 and 1"
    }
    if {[catch {dict size $points} count] || $count == 0} {
        error "no points given"
    }

    foreach figure {pm_deg loop_gain_db cm_error_v share} {
        set $figure [dict create]
    }
    set cm_error_size [dict create]
    dict for {name figures} $points {
        if {[catch {dict size $figures}]} {
            error "figures of point $name are not a dict"
        }
        foreach figure {pm_deg loop_gain_db cm_error_v share} {
            if {![dict exists $figures $figure]} {
                error "point $name has no figure $figure"
            }
            dict set $figure $name [::orpine::measure::Number [dict get $figures $figure] \
                "$figure of point $name"]
        }
        dict set cm_error_size $name [expr {abs([dict get $cm_error_v $name])}]
    }

    set least_pm         [::orpine::measure::worst $pm_deg least]
    set least_gain       [::orpine::measure::worst $loop_gain_db least]
    set worst_cm_name    [lindex [::orpine::measure::worst $cm_error_size greatest] 0]
    set worst_cm         [list $worst_cm_name [dict get $cm_error_v $worst_cm_name]]
    set least_share      [::orpine::measure::worst $share least]
    set greatest_share   [::orpine::measure::worst $share greatest]
    set share_min        [expr {$share_low * $share_design}]
    set share_max        [expr {$share_high * $share_design}]

    set failures {}
    lassign $least_pm name value
    if {$value < $pm_min_deg} {
        lappend failures [format "phase margin %.2f deg at %s, at least %.1f" \
            $value $name $pm_min_deg]
    }
    lassign $worst_cm name value
    if {abs($value) > $cm_error_max_v} {
        lappend failures [format "common-mode error %+.2f mV at %s, at most %.1f mV" \
            [expr {1e3 * $value}] $name [expr {1e3 * $cm_error_max_v}]]
    }
    lassign $least_share name value
    if {$value < $share_min} {
        lappend failures [format "loop share %.4f at %s, at least %.4f" $value $name $share_min]
    }
    lassign $greatest_share name value
    if {$value > $share_max} {
        lappend failures [format "loop share %.4f at %s, at most %.4f" $value $name $share_max]
    }
    set stretch [expr {[lindex $least_gain 1] >= $loop_gain_min_db}]

    return [dict create \
        pass           [expr {[llength $failures] == 0}] \
        stretch        $stretch \
        least_pm       $least_pm \
        least_gain     $least_gain \
        worst_cm_error $worst_cm \
        least_share    $least_share \
        greatest_share $greatest_share \
        failures       $failures]
}
