# ------------------------------------------------------------------------------
# supply.test: supply-step figures on synthetic and simulated outputs
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::settle
package require orpine::ngspice
package require orpine::spec
package require orpine::sizes
package require orpine::probe

set cases   [file join $root tests cases supply]
set scratch [file join $root build tests supply]
set post    [file join $root benches supply_post.tcl]
set deck    [file join $root benches supply.sp]
set written [file join $root build gmc_biquad]
set spec    [orpine::spec::load [file join $root spec gmc_biquad.tcl]]

# ------------------------------------------------------------------------------
# Tolerances
# ------------------------------------------------------------------------------

set band           1e-3
set margin         1e-3
set time_tolerance 1e-9
set pole_ratio     1.5
set symmetry_mv    1e-3
set two_pi         [expr {2.0 * acos(-1)}]

# ------------------------------------------------------------------------------
# Synthetic outputs
# ------------------------------------------------------------------------------

# Writes the supply.data of a bench run on a uniform grid and returns its
# folder. The supply steps up at index rise and down at rise + window, each
# edge taking one grid step. After each edge the common mode decays with
# time constant tau from its final value plus the excursion, and the
# difference holds peak at one point, delay points after the edge. changes
# are {column index value} triples applied last (column common or supply).
proc synthetic {name args} {
    set options [dict create grid 10e-9 rise 100 window 1000 last "" vdd 1.2 step 0.1 \
        level 0.7 shift 0.007 fall_final "" rise_excursion -0.007 fall_excursion 0.007 \
        tau 30e-9 diff 0.0 rise_peak 0.0 fall_peak 0.0 delay 5 changes {}]
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "synthetic: unknown option $option"
        }
        dict set options $option $value
    }
    dict with options {}
    set fall [expr {$rise + $window}]
    if {$last eq ""} {
        set last [expr {$fall + $window}]
    }
    if {$fall_final eq ""} {
        set fall_final $level
    }
    set high [expr {$level + $shift}]

    set common {}
    set supply {}
    set diffs  {}
    for {set k 0} {$k <= $last} {incr k} {
        set time [expr {$k * $grid}]
        if {$k <= $rise} {
            set value $level
            set volts $vdd
            set vd    $diff
        } elseif {$k <= $fall} {
            set value [expr {$high + $rise_excursion * exp(-($k - $rise) * $grid / $tau)}]
            set volts [expr {$vdd + $step}]
            set vd    [expr {$k == $rise + $delay ? $diff + $rise_peak : $diff}]
        } else {
            set value [expr {$fall_final + $fall_excursion * exp(-($k - $fall) * $grid / $tau)}]
            set volts $vdd
            set vd    [expr {$k == $fall + $delay ? $diff + $fall_peak : $diff}]
        }
        lappend common $value
        lappend supply $volts
        lappend diffs  $vd
    }
    foreach {column index value} $changes {
        lset $column $index $value
    }

    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder supply.data] w]
    for {set k 0} {$k <= $last} {incr k} {
        set cm [lindex $common $k]
        set vd [lindex $diffs $k]
        puts $channel [format " %.15e  %.15e  %.15e  %.15e" [expr {$k * $grid}] \
            [expr {$cm + $vd / 2.0}] [expr {$cm - $vd / 2.0}] [lindex $supply $k]]
    }
    close $channel
    return $folder
}

proc measure {folder} {
    return [orpine::settle::measure [file join $folder supply.data]]
}

proc edge_figure {figures edge name} {
    return [dict get $figures $edge $name]
}

proc verdict {passes text} {
    if {$passes} {
        return ok
    }
    return $text
}

# Expected settling of the exponential decays, in us
proc decay_us {excursion tau} {
    return [expr {1e6 * $tau * log(abs($excursion) / $::band)}]
}

# ------------------------------------------------------------------------------
# Band and nominal figures
# ------------------------------------------------------------------------------

test supply-band-one-percent {the band is 1 % of the 100 mV step, 1 mV} -body {
    set figures [measure [synthetic nominal]]
    verdict [expr {abs([dict get $figures band] - $band) < 1e-12}] "band [dict get $figures band] V"
} -result ok

test supply-nominal-figures {both edges of the nominal waveform decay as their exponentials} -body {
    set figures [measure [synthetic nominal]]
    set expected [decay_us 0.007 30e-9]
    set rising  [expr {1e6 * [edge_figure $figures rising settle]}]
    set falling [expr {1e6 * [edge_figure $figures falling settle]}]
    verdict [expr {abs($rising - $expected) < 1e6 * $time_tolerance
            && abs($falling - $expected) < 1e6 * $time_tolerance
            && abs([edge_figure $figures rising start] - 1e-6) < 1e-15
            && abs([edge_figure $figures falling start] - 11e-6) < 1e-15
            && [dict get $figures diff_peak_mv] == 0.0}] \
        "settling $rising and $falling us, expected $expected us; figures $figures"
} -result ok

# ------------------------------------------------------------------------------
# Band edge
# ------------------------------------------------------------------------------

# One point 500 ns after the rising edge lies just past or just inside the
# band. Past it, the settling ends there; inside, with the decay.
foreach {side scale} {past 1 inside -1} {
    test supply-band-$side "a common-mode point just $side the band 500 ns after the edge" -body {
        set offset [expr {$band * (1.0 + $scale * $margin)}]
        set folder [synthetic band_$side changes [list common 150 [expr {0.707 + $offset}]]]
        set settle [expr {1e6 * [edge_figure [measure $folder] rising settle]}]
        if {$side eq "past"} {
            set expected 0.5
        } else {
            set expected [decay_us 0.007 30e-9]
        }
        verdict [expr {abs($settle - $expected) < 1e6 * $time_tolerance}] \
            "settling $settle us, expected $expected us"
    } -result ok
}

foreach {side scale} {past 1 inside -1} {
    test supply-band-$side-below "a common-mode point just $side the band below the final value" -body {
        set offset [expr {$band * (1.0 + $scale * $margin)}]
        set folder [synthetic band_${side}_below changes [list common 1150 [expr {0.7 - $offset}]]]
        set settle [expr {1e6 * [edge_figure [measure $folder] falling settle]}]
        if {$side eq "past"} {
            set expected 0.5
        } else {
            set expected [decay_us 0.007 30e-9]
        }
        verdict [expr {abs($settle - $expected) < 1e6 * $time_tolerance}] \
            "settling $settle us, expected $expected us"
    } -result ok
}

# ------------------------------------------------------------------------------
# Worse edge
# ------------------------------------------------------------------------------

foreach {order rise_excursion fall_excursion} {rise_larger -0.020 0.007 fall_larger -0.007 0.020} {
    test supply-worse-settle-$order "the settling time is that of the edge with the larger excursion ($order)" -body {
        set figures [measure [synthetic settle_$order \
            rise_excursion $rise_excursion fall_excursion $fall_excursion]]
        set expected [decay_us 0.020 30e-9]
        verdict [expr {abs([dict get $figures cm_settle_us] - $expected) < 1e6 * $time_tolerance}] \
            "cm_settle_us [dict get $figures cm_settle_us], expected $expected"
    } -result ok
}

foreach {order rise_peak fall_peak} {rise_larger -0.005 0.003 fall_larger 0.003 -0.005} {
    test supply-worse-peak-$order "the differential peak is that of the edge with the larger excursion ($order)" -body {
        set figures [measure [synthetic peak_$order diff 0.002 \
            rise_peak $rise_peak fall_peak $fall_peak]]
        verdict [expr {abs([dict get $figures diff_peak_mv] - 5.0) < 1e-9}] \
            "diff_peak_mv [dict get $figures diff_peak_mv], expected 5"
    } -result ok
}

# ------------------------------------------------------------------------------
# Unsettled windows
# ------------------------------------------------------------------------------

# Two neighbouring tail points move by +d and -d, which leaves the mean as
# it is, so each lies exactly d from the final value.
foreach {side scale result} {past 1 1 inside -1 0} {
    test supply-tail-$side "a tail point just $side the band" -body {
        set offset [expr {$band * (1.0 + $scale * $margin)}]
        set folder [synthetic tail_$side changes [list \
            common 2000 [expr {0.7 + $offset}] common 2001 [expr {0.7 - $offset}]]]
        set failed [catch {measure $folder} message]
        list $failed [expr {!$failed || [string match "window too short to judge*" $message]}]
    } -result [list $result 1]
}

test supply-unsettled-decay {a decay far slower than the window fails} -body {
    measure [synthetic unsettled tau 5e-6]
} -returnCodes error -match glob -result {window too short to judge*}

foreach {side scale result} {past 1 1 inside -1 0} {
    test supply-return-$side "the common mode ends just $side the band of its level before the rising edge" -body {
        set offset [expr {$band * (1.0 + $scale * $margin)}]
        set failed [catch {measure [synthetic return_$side fall_final [expr {0.7 + $offset}]]} message]
        list $failed [expr {!$failed || [string match "window too short to judge*" $message]}]
    } -result [list $result 1]
}

# The falling window is cut or lengthened against the rising window of
# 10 us, by 1.1 % (past the 1 % limit) or 0.9 % (inside).
foreach {case last result} {short_past 2089 1 short_inside 2091 0 long_past 2111 1 long_inside 2109 0} {
    test supply-window-$case "the falling window differs from the rising window ($case)" -body {
        set failed [catch {measure [synthetic window_$case last $last]} message]
        list $failed [expr {!$failed || [string match "window too short to judge*" $message]}]
    } -result [list $result 1]
}

# On a 250 ns grid the last fifth of a 43-step window holds 9 points, and
# of a 48-step window 10.
foreach {side window result} {past 43 1 inside 48 0} {
    test supply-tail-points-$side "a tail of [expr {$result ? 9 : 10}] points" -body {
        set failed [catch {measure [synthetic tail_points_$side grid 250e-9 rise 4 window $window]} message]
        list $failed [expr {!$failed || [string match "window too short to judge: * points*" $message]}]
    } -result [list $result 1]
}

# ------------------------------------------------------------------------------
# Supply edges
# ------------------------------------------------------------------------------

foreach {case factor result} {high_past 1.051 1 high_inside 1.049 0 low_past 0.949 1 low_inside 0.951 0} {
    test supply-step-$case "a supply step of [expr {100 * $factor}] mV against 100 mV within 5 %" -body {
        set failed [catch {measure [synthetic step_$case step [expr {0.1 * $factor}]]} message]
        list $failed [expr {!$failed || [string match "the supply steps by *" $message]}]
    } -result [list $result 1]
}

# The point at the edge's start lies 0.5 mV (0.5 % of the step) from the
# level, just past or inside, which moves the start one point earlier.
foreach {side scale expected} {past 1 0.99e-6 inside -1 1e-6} {
    test supply-edge-start-$side "the supply at the edge's start just $side 0.5 mV from its level" -body {
        set volts [expr {1.2 + 0.0005 * (1.0 + $scale * $margin)}]
        set figures [measure [synthetic start_$side changes [list supply 100 $volts]]]
        set start [edge_figure $figures rising start]
        verdict [expr {abs($start - $expected) < 1e-15}] "rising edge starts at $start s"
    } -result ok
}

test supply-no-edge {a flat supply fails} -body {
    measure [synthetic no_edge step 0.0]
} -returnCodes error -match glob -result {no rising edge of the supply*}

test supply-no-falling-edge {a supply that stays up fails} -body {
    set changes {}
    for {set k 1101} {$k <= 2100} {incr k} {
        lappend changes supply $k 1.3
    }
    measure [synthetic no_falling changes $changes]
} -returnCodes error -match glob -result {no falling edge of the supply*}

test supply-third-edge {a supply that steps up again fails} -body {
    set changes {}
    for {set k 1601} {$k <= 2100} {incr k} {
        lappend changes supply $k 1.3
    }
    measure [synthetic third_edge changes $changes]
} -returnCodes error -match glob -result {the supply crosses * more than twice}

# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------

test supply-data-missing {a missing data file fails} -body {
    orpine::settle::measure [file join $cases no_such.data]
} -returnCodes error -match glob -result {wrdata file * not found}

foreach {case pattern} {
    letter     {line 2 of *: field 3 "7.0019137Oe-01" is not a number}
    nan        {line 2 of *: field 2 "nan" is not a number}
    short_line {line 2 of * has 3 fields, needs 4*}
    empty      {wrdata file * holds 0 lines*}
    backwards  {time of * not strictly increasing at point 2*}
} {
    test supply-data-$case "a garbled data file ($case) fails" -body {
        orpine::settle::measure [file join $cases $case.data]
    } -returnCodes error -match glob -result $pattern
}

# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

test supply-post-figures {the post script prints both figures of a run folder} -body {
    set folder [synthetic post diff 0.001 rise_peak 0.004 fall_excursion 0.02]
    set output [exec tclsh $post $folder]
    set figures [orpine::ngspice::parse $output]
    set expected [measure $folder]
    verdict [expr {[lsort [dict keys $figures]] eq {cm_settle_us diff_peak_mv}
            && abs([dict get $figures diff_peak_mv] / [dict get $expected diff_peak_mv] - 1) < 1e-6
            && abs([dict get $figures cm_settle_us] / [dict get $expected cm_settle_us] - 1) < 1e-6}] \
        "printed: $output"
} -result ok

test supply-post-signoff-dir {the post script finds the run folder in SIGNOFF_DIR} -body {
    set folder [synthetic post_dir]
    set output [exec env SIGNOFF_DIR=$folder tclsh $post]
    dict keys [orpine::ngspice::parse $output]
} -result {diff_peak_mv cm_settle_us}

test supply-post-missing {the post script fails with a message on a folder without data} -body {
    set folder [file join $scratch post_missing]
    file delete -force $folder
    file mkdir $folder
    list [catch {exec tclsh $post $folder} message] [string match "supply_post: wrdata file * not found*" $message]
} -result {1 1}

test supply-post-no-folder {the post script fails without a folder} -body {
    list [catch {exec env -u SIGNOFF_DIR tclsh $post} message] \
        [string match "*no run folder given*" $message]
} -result {1 1}

# ------------------------------------------------------------------------------
# Single-pole estimate
# ------------------------------------------------------------------------------

# ln(7.5) / (2 pi 2.87 MHz), worked by hand: 2.014903 / 18.03274e6 s
test supply-single-pole-hand {the single-pole estimate against a hand value} -body {
    set estimate [orpine::settle::single_pole_us 0.0075 0.001 2.87e6]
    verdict [expr {abs($estimate - 0.1117350) < 1e-6}] "estimate $estimate us"
} -result ok

test supply-single-pole-inside {an excursion inside the band needs no time} -body {
    orpine::settle::single_pole_us 0.0009 0.001 2.87e6
} -result 0.0

test supply-single-pole-zero-frequency {a zero unity-gain frequency fails} -body {
    orpine::settle::single_pole_us 0.0075 0.001 0
} -returnCodes error -match glob -result {unity-gain frequency "0" is not positive}

test supply-single-pole-garbled {a garbled excursion fails} -body {
    orpine::settle::single_pole_us 7.5m 0.001 2.87e6
} -returnCodes error -match glob -result {excursion "7.5m" is not a number}

# A decay of one pole at 2.87 MHz must settle as the estimate says, which a
# factor of 2 in the estimate or a swapped ratio would miss.
test supply-single-pole-synthetic {the settling of a one-pole decay against the estimate} -body {
    set f_unity 2.87e6
    set tau [expr {1.0 / ($two_pi * $f_unity)}]
    set figures [measure [synthetic one_pole tau $tau shift 0.0075 \
        rise_excursion -0.0075 fall_excursion 0.0075]]
    set estimate [orpine::settle::single_pole_us \
        [edge_figure $figures falling excursion] $band $f_unity]
    puts [format "single pole at 2.87 MHz: settling %.5f us, estimate %.5f us" \
        [dict get $figures cm_settle_us] $estimate]
    verdict [expr {abs([dict get $figures cm_settle_us] - $estimate) < 1e6 * $time_tolerance}] \
        "settling [dict get $figures cm_settle_us] us, estimate $estimate us"
} -result ok

# ------------------------------------------------------------------------------
# Bench at tt
# ------------------------------------------------------------------------------

proc written_file {name} {
    set path [file join $::written $name]
    if {![file isfile $path]} {
        error "[orpine::sizes::project_path $path] is missing; make write builds it"
    }
    return $path
}

# Runs the deck at a locked corner with more settings once, and returns
# {folder figures}.
proc simulate {name corner {settings {}}} {
    global spec scratch deck
    if {![info exists ::done]} {
        set ::done [dict create]
    }
    if {[dict exists $::done $name]} {
        return [dict get $::done $name]
    }
    written_file gmc_biquad.spice
    set all [concat [orpine::spec::corner_settings $spec $corner] $settings]
    set text [orpine::ngspice::prepare $deck $all]
    set folder [file join $scratch $name]
    file delete -force $folder
    set figures [orpine::ngspice::run $text $folder -name supply -expect {vtune_trim trim_bracketed}]
    orpine::ngspice::check_temperature [file join $folder supply.log] [dict get $all temp]
    dict set ::done $name [list $folder $figures]
    return [list $folder $figures]
}

proc bench_tt {} {
    if {![info exists ::bench_tt]} {
        lassign [simulate supply_tt tt] folder figures
        set ::bench_tt [dict merge $figures [measure $folder]]
        set rising  [dict get $::bench_tt rising]
        set falling [dict get $::bench_tt falling]
        puts [format "bench supply tt: vtune %.5f V, diff_peak %.3g mV, cm_settle %.4f us\
            (rising %.4f us from %.3f mV, falling %.4f us from %.3f mV)" \
            [dict get $::bench_tt vtune_trim] [dict get $::bench_tt diff_peak_mv] \
            [dict get $::bench_tt cm_settle_us] \
            [expr {1e6 * [dict get $rising settle]}] [expr {1e3 * [dict get $rising excursion]}] \
            [expr {1e6 * [dict get $falling settle]}] [expr {1e3 * [dict get $falling excursion]}]]
    }
    return $::bench_tt
}

test supply-bench-tt {the bench trims and the post script prints both figures at tt} -body {
    set figures [bench_tt]
    set output [exec tclsh $post [lindex [dict get $::done supply_tt] 0]]
    set printed [orpine::ngspice::parse $output]
    verdict [expr {[dict get $figures trim_bracketed] == 1
            && [dict get $printed cm_settle_us] > 0.0
            && abs([dict get $printed cm_settle_us] - [dict get $figures cm_settle_us]) < 1e-6}] \
        "trim_bracketed [dict get $figures trim_bracketed], printed $output"
} -result ok

# The schematic is symmetric (mirrored cells, C1 and C2 of alternating
# bottom plates over even unit counts), so by hand the differential output
# does not move. The floor is 1000 times the 1 nV resolution of wrdata.
test supply-diff-peak-symmetry-tt {the differential excursion at tt is zero to the numeric floor} -body {
    set figures [bench_tt]
    verdict [expr {[dict get $figures diff_peak_mv] <= $symmetry_mv}] \
        "diff_peak_mv [dict get $figures diff_peak_mv], hand estimate 0"
} -result ok

# The sizer's unity-gain frequency of the output loop, loop gain times pole
# for a dominant pole
test supply-settle-sizer-tt {the settling at tt against one pole at the sizer's unity-gain frequency} -body {
    set figures [bench_tt]
    set sizes [orpine::sizes::read [written_file sizes.tcl]]
    set gain_db [dict get $sizes figures loop_gain_db_out@tt value]
    set pole    [dict get $sizes figures cm_pole_out@tt value]
    set f_unity [expr {pow(10.0, $gain_db / 20.0) * $pole}]
    set worse [expr {[dict get $figures rising settle] >= [dict get $figures falling settle]
        ? "rising" : "falling"}]
    set excursion [dict get $figures $worse excursion]
    set estimate [orpine::settle::single_pole_us $excursion $band $f_unity]
    set ratio [expr {[dict get $figures cm_settle_us] / $estimate}]
    puts [format "bench supply tt: cm_settle %.4f us, one pole at %.3f MHz (%.2f dB, %.1f kHz)\
        from %.3f mV gives %.4f us, ratio %.2f" [dict get $figures cm_settle_us] \
        [expr {$f_unity / 1e6}] $gain_db [expr {$pole / 1e3}] [expr {1e3 * $excursion}] \
        $estimate $ratio]
    verdict [expr {$ratio >= 1.0 / $pole_ratio && $ratio <= $pole_ratio}] \
        "cm_settle [dict get $figures cm_settle_us] us against $estimate us, ratio $ratio"
} -result ok

# The cmfb probe at the tt trim gives both loops' unity-gain frequencies.
# The output common mode settles with the v1 common mode that Gm2a passes
# on to it, so the slower loop is taken.
test supply-settle-probe-tt {the settling at tt against one pole at the slower loop's probed unity-gain frequency} -body {
    set figures [bench_tt]
    set probe_deck [orpine::ngspice::prepare [file join $root benches cmfb.sp] \
        [dict create process tt temp 27 vtune_low [dict get $figures vtune_trim] \
            vtune_high [dict get $figures vtune_trim]]]
    set channel [open [written_file gmc_biquad.spice] r]
    set cells [read $channel]
    close $channel
    set probe [dict get [orpine::probe::run $probe_deck $cells gmc_biquad.spice gmc_biquad \
        [file join $scratch probe_tt]] figures]
    set f_unity [expr {min([dict get $probe unity_hz_v1], [dict get $probe unity_hz_out])}]
    set worse [expr {[dict get $figures rising settle] >= [dict get $figures falling settle]
        ? "rising" : "falling"}]
    set estimate [orpine::settle::single_pole_us [dict get $figures $worse excursion] $band $f_unity]
    set ratio [expr {[dict get $figures cm_settle_us] / $estimate}]
    puts [format "bench supply tt: cm_settle %.4f us, one pole at the probed %.3f MHz gives %.4f us,\
        ratio %.2f" [dict get $figures cm_settle_us] [expr {$f_unity / 1e6}] $estimate $ratio]
    verdict [expr {$ratio >= 1.0 / $pole_ratio && $ratio <= $pole_ratio}] \
        "cm_settle [dict get $figures cm_settle_us] us against $estimate us, ratio $ratio"
} -result ok

test supply-bench-short-window-tt {a 0.2 us window at tt is too short to judge} -body {
    lassign [simulate supply_short_tt tt {window 0.2u}] folder
    list [catch {exec tclsh $post $folder} message] \
        [string match "supply_post: window too short to judge*" $message]
} -result {1 1}

cleanupTests
