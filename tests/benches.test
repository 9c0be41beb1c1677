# ------------------------------------------------------------------------------
# benches.test: tune, noise and offset decks against second measurements
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::ngspice
package require orpine::measure
package require orpine::cellcheck
package require orpine::spec
package require orpine::sizes

set benches [file join $root benches]
set cases   [file join $root tests cases benches]
set runs    [file join $root build tests benches]
set written [file join $root build gmc_biquad]

set spec        [orpine::spec::load [file join $root spec gmc_biquad.tcl]]
set fref        [dict get $spec filter f0]
set band        [dict get $spec filter noise_band]
set swing_rms   [expr {[dict get $spec filter swing_vpp] / (2 * sqrt(2))}]
set vtune_range [dict get $spec tuning vtune]
set boltzmann   1.380649e-23
set kelvin      273.15

# ------------------------------------------------------------------------------
# Tolerances
# ------------------------------------------------------------------------------

set q_tolerance        0.03
set noise_tolerance    0.01
set dr_tolerance_db    0.05
set sizer_noise_db     1.0
set vtune_tolerance    0.5e-3
set f0_tolerance_pct   0.05
set f0_row_pct         2.0
set fault_f0_pct       15.0
set fault_tolerance    2.0
set clamp_offset       1e-3
set density_decade     50

# ------------------------------------------------------------------------------
# Written netlist and runs
# ------------------------------------------------------------------------------

proc written_file {name {folder ""}} {
    if {$folder eq ""} {
        set folder $::written
    }
    set path [file join $folder $name]
    if {![file isfile $path]} {
        error "[orpine::sizes::project_path $path] is missing; make write builds it"
    }
    return $path
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs a deck at a locked corner with more settings, on the written netlist or
# on a copy of it, and returns {folder figures}. Each run is made once.
proc simulate {name deck corner {settings {}} {netlist ""}} {
    global spec runs
    if {![info exists ::done]} {
        set ::done [dict create]
    }
    if {[dict exists $::done $name]} {
        return [dict get $::done $name]
    }
    written_file gmc_biquad.spice
    set text [read_text $deck]
    if {$netlist ne ""} {
        set count [regsub -all -line {^\.include\s+\S*gmc_biquad\.spice[ \t]*$} $text \
            ".include [file normalize $netlist]" text]
        if {$count != 1} {
            error "[file tail $deck] has $count includes of gmc_biquad.spice, needs 1"
        }
    }
    set all [concat [orpine::spec::corner_settings $spec $corner] $settings]
    set bench [file rootname [file tail $deck]]
    set text [orpine::ngspice::prepare_text $text [file dirname $deck] $all [file tail $deck]]
    set folder [file join $runs $name]
    file delete -force $folder
    set figures [orpine::ngspice::run $text $folder -name $bench]
    orpine::ngspice::check_temperature [file join $folder $bench.log] [dict get $all temp]
    dict set ::done $name [list $folder $figures]
    return [list $folder $figures]
}

proc bench {name deck corner {settings {}} {netlist ""}} {
    return [lindex [simulate $name [file join $::benches $deck.sp] $corner $settings $netlist] 1]
}

proc tune_tt {} {
    set first [expr {![info exists ::done] || ![dict exists $::done tune_tt]}]
    set figures [bench tune_tt tune tt]
    if {!$first} {
        return $figures
    }
    puts [format "tune tt: f0 error %+.4f %%, Q %.4f, gain %+.3f dB, idd %.1f uA,\
        f0 ratios %.3f and %.3f at the vtune ends, vtune trim %.5f V" \
        {*}[lmap name {f0_error_pct q gain_db idd_ua f0_low_ratio f0_high_ratio vtune_trim} {
            dict get $figures $name
        }]]
    return $figures
}

proc decimal {text what} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]} {
        error "$what \"$text\" is not a number"
    }
    scan $text %g value
    return $value
}

proc verdict {passes text} {
    if {$passes} {
        return ok
    }
    return $text
}

# Linear interpolation of x where the sampled ys cross level, first crossing
proc crossing {xs ys level} {
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set y0 [expr {[lindex $ys $i-1] - $level}]
        set y1 [expr {[lindex $ys $i] - $level}]
        if {$y0 == 0.0} {
            return [lindex $xs $i-1]
        }
        if {$y0 * $y1 < 0.0 || $y1 == 0.0} {
            set x0 [lindex $xs $i-1]
            set x1 [lindex $xs $i]
            return [expr {$x0 + ($x1 - $x0) * $y0 / ($y0 - $y1)}]
        }
    }
    error "no crossing of $level in [llength $xs] points"
}

proc phase_degrees {real imag} {
    return [expr {atan2($imag, $real) * 180.0 / acos(-1)}]
}

# ------------------------------------------------------------------------------
# Sizing report
# ------------------------------------------------------------------------------

# The cell of a Markdown table in the report section whose title starts with
# section, in the row whose first cell is key and the column named column.
proc report_cell {text section column key} {
    set inside 0
    set header {}
    foreach line [split $text \n] {
        if {[string match "## *" $line]} {
            set inside [string match "## $section*" $line]
            set header {}
            continue
        }
        if {!$inside || ![string match |* $line]} {
            if {$inside && $line eq ""} {
                set header {}
            }
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {$header eq ""} {
            set header $cells
            continue
        }
        if {[lindex $cells 0] eq $key && [lsearch -exact $header $column] >= 0} {
            return [lindex $cells [lsearch -exact $header $column]]
        }
    }
    error "report section $section has no $column in a row $key"
}

proc si_value {text} {
    set prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 M 1e6}
    if {![regexp {^([-+0-9.eE]+)\s*([fpnumkM]?)[A-Za-z]*$} $text -> number prefix]} {
        error "report value \"$text\" is not a number with a unit"
    }
    set scale [expr {$prefix eq "" ? 1.0 : [dict get $prefixes $prefix]}]
    return [expr {[decimal $number "report value"] * $scale}]
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

test bench-netlist-missing {a missing written netlist fails with a message naming make write} -body {
    set folder [file join $runs missing]
    file delete -force $folder
    file mkdir $folder
    list [catch {written_file gmc_biquad.spice $folder} message] \
        [string match "*gmc_biquad.spice is missing; make write*" $message]
} -result {1 1}

test bench-prepare-ss_hot {the project runner sets the ss_hot corner in every deck} -body {
    written_file gmc_biquad.spice
    set settings {process ss temp 125 vdd 1.08 res wcs cap wcs}
    set found {}
    foreach deck {tune noise offset} {
        set text [orpine::ngspice::prepare [file join $benches $deck.sp] $settings]
        set lines [regexp -all -line -inline \
            {^(?:\.lib\s+\S+\s+\S+|\.temp\s+\S+|\.param\s+vdd\s*=\s*\S+|\.include\s+\S+)[ \t]*$} $text]
        lappend found [lmap line $lines {regsub -all {\s+} [string trim $line] " "}]
    }
    set include ".include [file join $written gmc_biquad.spice]"
    set expected [list ".temp 125" ".param vdd = 1.08" ".lib cornerMOSlv.lib mos_ss" \
        ".lib cornerCAP.lib cap_wcs" ".lib cornerRES.lib res_wcs" $include]
    verdict [expr {$found eq [lrepeat 3 $expected]}] "prepared lines: $found"
} -result ok

# ------------------------------------------------------------------------------
# Tune bench
# ------------------------------------------------------------------------------

# For a second-order lowpass the -3 dB point lies at x = f3/f0 with
# 1/Q^2 = (2 - (1 - x^2)^2)/x^2, so Q follows from f0 and f3 of a plain sweep.
test bench-tune-q-tt {Q of the tune bench at tt against the -3 dB point of a plain AC sweep} -body {
    set tune [tune_tt]
    lassign [simulate response_tt [file join $cases response.sp] tt \
        [list vtune [format %.6f [dict get $tune vtune_trim]]]] folder -
    lassign [orpine::measure::read_columns [file join $folder response.data] 3] \
        frequencies reals imags
    set magnitudes [lmap real $reals imag $imags {expr {hypot($real, $imag)}}]
    set phases     [lmap real $reals imag $imags {phase_degrees $real $imag}]
    set passband   [lindex $magnitudes 0]
    set relative   [lmap magnitude $magnitudes {expr {$magnitude / $passband}}]
    set f0 [crossing $frequencies $phases -90.0]
    set f3 [crossing $frequencies $relative [expr {1.0 / sqrt(2.0)}]]
    set x  [expr {$f3 / $f0}]
    set q_sweep [expr {$x / sqrt(2.0 - (1.0 - $x ** 2) ** 2)}]
    set f0_error_pct [expr {100.0 * ($f0 / $fref - 1.0)}]
    puts [format "bench tune tt: Q %.4f, from the -3 dB point of the sweep %.4f (f3 %.4f MHz),\
        sweep f0 error %+.4f %%" [dict get $tune q] $q_sweep [expr {$f3 / 1e6}] $f0_error_pct]
    verdict [expr {[orpine::cellcheck::within [dict get $tune q] $q_sweep $q_tolerance]
            && abs($f0_error_pct) <= $f0_tolerance_pct}] \
        "Q [dict get $tune q] against $q_sweep, sweep f0 error $f0_error_pct %"
} -result ok

test bench-tune-trim-sweep-tt {the trimmed vtune puts the -90 degree point at 1.59 MHz in a vtune sweep} -body {
    set tune [tune_tt]
    lassign $vtune_range low high
    set step 0.01
    set points [expr {int(round(($high - $low) / $step)) + 1}]
    lassign [simulate vtune_sweep_tt [file join $cases vtune_sweep.sp] tt \
        [list vtune_low $low vtune_step $step points $points]] folder figures
    set vtunes {}
    set phases {}
    foreach line [split [read_text [file join $folder vtune_sweep.log]] \n] {
        if {[regexp {^sweep\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> vtune real imag]} {
            lappend vtunes [decimal $vtune vtune]
            lappend phases [phase_degrees [decimal $real real] [decimal $imag imag]]
        }
    }
    if {[llength $vtunes] != $points || [dict get $figures sweep_points] != $points} {
        error "vtune sweep gave [llength $vtunes] points, needs $points"
    }
    set crossing [crossing $vtunes $phases -90.0]
    puts [format "bench tune tt: vtune trim %.5f V, -90 degree crossing of the sweep %.5f V" \
        [dict get $tune vtune_trim] $crossing]
    verdict [expr {abs([dict get $tune vtune_trim] - $crossing) <= $vtune_tolerance}] \
        "trim [dict get $tune vtune_trim] V, sweep crossing $crossing V"
} -result ok

# ------------------------------------------------------------------------------
# Noise bench
# ------------------------------------------------------------------------------

# The density of the bench's wrdata file is integrated by the trapezoid rule
# in ln f, a different rule from the power-law segments of ngspice. The grid
# stops short of the band's top, and the last segment's power law is carried
# on to it.
test bench-noise-density-tt {vn and DR of the noise bench at tt against a hand integration of its density} -body {
    lassign [simulate noise_tt [file join $benches noise.sp] tt] folder figures
    lassign [orpine::measure::read_columns [file join $folder noise_density.data] 2] \
        frequencies densities
    lassign $band band_low band_high
    set last [lindex $frequencies end]
    if {abs([lindex $frequencies 0] / $band_low - 1) > 1e-6
            || $last > $band_high || $last < $band_high / pow(10, 1.0 / $density_decade)} {
        error "density covers [lindex $frequencies 0] to $last Hz,\
            the band is $band_low to $band_high Hz"
    }
    set sum 0.0
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set f_low  [lindex $frequencies $i-1]
        set f_high [lindex $frequencies $i]
        set p_low  [expr {$f_low * [lindex $densities $i-1] ** 2}]
        set p_high [expr {$f_high * [lindex $densities $i] ** 2}]
        set sum [expr {$sum + 0.5 * ($p_low + $p_high) * log($f_high / $f_low)}]
    }
    set slope [expr {log($p_high / $p_low) / log($f_high / $f_low)}]
    set p_top [expr {$p_high * pow($band_high / $last, $slope)}]
    set sum [expr {$sum + 0.5 * ($p_high + $p_top) * log($band_high / $last)}]
    set vn_hand [expr {sqrt($sum)}]
    set dr_hand [orpine::measure::dynamic_range_db $swing_rms $vn_hand]
    puts [format "bench noise tt: vn %.3f uV, by hand %.3f uV; DR %.3f dB, by hand %.3f dB" \
        [dict get $figures vn_uv] [expr {1e6 * $vn_hand}] [dict get $figures dr_db] $dr_hand]
    verdict [expr {[orpine::cellcheck::within [dict get $figures vn_uv] [expr {1e6 * $vn_hand}] $noise_tolerance]
            && abs([dict get $figures dr_db] - $dr_hand) <= $dr_tolerance_db}] \
        "vn [dict get $figures vn_uv] uV against [expr {1e6 * $vn_hand}] uV,\
        DR [dict get $figures dr_db] dB against $dr_hand dB"
} -result ok

test bench-noise-sizer-tt {vn of the noise bench at tt against n_band xi kT/C2 of the sizing report} -body {
    set report [read_text [written_file gmc_biquad_report.md]]
    set n_band [si_value [report_cell $report 9 Value n_band]]
    set xi     [si_value [report_cell $report 9 xi tt]]
    set c2     [si_value [report_cell $report 11 C2 tt]]
    set kt     [expr {$boltzmann * ([dict get [orpine::spec::corners $spec] tt temp] + $kelvin)}]
    set vn_sizer_uv [expr {1e6 * sqrt($n_band * $xi * $kt / $c2)}]
    lassign [simulate noise_tt [file join $benches noise.sp] tt] - figures
    set apart_db [expr {20.0 * log10([dict get $figures vn_uv] / $vn_sizer_uv)}]
    puts [format "bench noise tt: vn %.3f uV, sizer %.3f uV (n_band %.4f, xi %.3f, C2 %.4g F),\
        %+.2f dB apart" [dict get $figures vn_uv] $vn_sizer_uv $n_band $xi $c2 $apart_db]
    verdict [expr {abs($apart_db) <= $sizer_noise_db}] "vn $apart_db dB from the sizer"
} -result ok

# ------------------------------------------------------------------------------
# Trim limits
# ------------------------------------------------------------------------------

# C2 of a copy of the written netlist loses the upper half of its floating
# units and of its units to vss on each side.
proc c2_halved_netlist {} {
    set lines {}
    set kept [dict create floating 0 ground 0]
    set units [dict create floating 0 ground 0]
    set text [read_text [written_file gmc_biquad.spice]]
    foreach line [split $text \n] {
        if {[regexp {^xc2f(\d+)\s} $line -> index]} {
            dict incr units floating
        } elseif {[regexp {^xc2gp(\d+)\s} $line -> index]} {
            dict incr units ground
        }
    }
    foreach line [split $text \n] {
        if {[regexp {^xc2f(\d+)\s} $line -> index]} {
            if {$index > [dict get $units floating] / 2} {
                continue
            }
            dict incr kept floating
        } elseif {[regexp {^xc2g[pn](\d+)\s} $line -> index]} {
            if {$index > [dict get $units ground] / 2} {
                continue
            }
            dict incr kept ground
        }
        lappend lines $line
    }
    if {[dict get $units floating] < 2 || [dict get $units ground] < 2} {
        error "written netlist holds [dict get $units floating] floating C2 units and\
            [dict get $units ground] to vss per side"
    }
    set path [file join $::runs c2_halved gmc_biquad.spice]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    puts [format "bench c2 halved: %d of %d floating units, %d of %d to vss on both sides" \
        [dict get $kept floating] [dict get $units floating] \
        [dict get $kept ground] [expr {2 * [dict get $units ground]}]]
    return $path
}

proc c2_halved_ff_cold {} {
    if {![info exists ::c2_halved]} {
        set ::c2_halved [bench c2_halved_ff_cold tune ff_cold {} [c2_halved_netlist]]
        puts [format "bench c2 halved ff_cold: f0 error %+.3f %%, Q %.4f, vtune %.4f V,\
            trim_bracketed %g" {*}[lmap name {f0_error_pct q vtune_trim trim_bracketed} {
                dict get $::c2_halved $name
            }]]
    }
    return $::c2_halved
}

test bench-c2-halved-ff_cold-caught {with C2 halved at ff_cold the tune bench clamps and f0_tuned fails with its figure} -body {
    set figures [c2_halved_ff_cold]
    verdict [expr {[dict get $figures trim_bracketed] == 0
            && abs([dict get $figures vtune_trim] - [lindex $vtune_range 0]) < 1e-9
            && [dict get $figures f0_error_pct] > $f0_row_pct}] \
        "trim_bracketed [dict get $figures trim_bracketed], vtune [dict get $figures vtune_trim] V,\
        f0 error [dict get $figures f0_error_pct] %"
} -result ok

test bench-c2-halved-ff_cold-fifteen {with C2 halved at ff_cold the tune bench prints f0 about 15 % high} -body {
    set figures [c2_halved_ff_cold]
    verdict [expr {[dict get $figures trim_bracketed] == 0
            && abs([dict get $figures f0_error_pct] - $fault_f0_pct) <= $fault_tolerance}] \
        "trim_bracketed [dict get $figures trim_bracketed], f0 error [dict get $figures f0_error_pct] %,\
        expected $fault_f0_pct +- $fault_tolerance %"
} -result ok

# Each end of the vtune range is moved to just inside or just past the tt
# trim, which the decks must bracket or clamp at that end.
foreach {end side sign} {low past 1 low inside -1 high past -1 high inside 1} {
    test bench-tune-$end-$side "tune bench with vtune_$end just $side the tt trim" -body {
        set trim [dict get [tune_tt] vtune_trim]
        set value [format %.6f [expr {$trim + $sign * $clamp_offset}]]
        set figures [bench tune_${end}_$side tune tt [list vtune_$end $value]]
        set error_pct [dict get $figures f0_error_pct]
        if {$side eq "past"} {
            set expected [expr {$end eq "low" ? $error_pct > 0.0 : $error_pct < 0.0}]
            set passes [expr {[dict get $figures trim_bracketed] == 0
                && abs([dict get $figures vtune_trim] - $value) < 1e-9 && $expected}]
        } else {
            set passes [expr {[dict get $figures trim_bracketed] == 1
                && abs($error_pct) <= $f0_tolerance_pct}]
        }
        verdict $passes "vtune_$end $value V: trim_bracketed [dict get $figures trim_bracketed],\
            vtune [dict get $figures vtune_trim] V, f0 error $error_pct %"
    } -result ok
}

foreach {end sign} {low 1 high -1} {
    test bench-noise-$end-past "noise bench with vtune_$end just past the tt trim" -body {
        set trim [dict get [tune_tt] vtune_trim]
        set value [format %.6f [expr {$trim + $sign * $clamp_offset}]]
        set figures [bench noise_${end}_past noise tt [list vtune_$end $value]]
        verdict [expr {[dict get $figures trim_bracketed] == 0
                && abs([dict get $figures vtune_trim] - $value) < 1e-9
                && [dict exists $figures dr_db]}] \
            "vtune_$end $value V: trim_bracketed [dict get $figures trim_bracketed],\
            vtune [dict get $figures vtune_trim] V, figures [dict keys $figures]"
    } -result ok
}

cleanupTests
