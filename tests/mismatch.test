# ------------------------------------------------------------------------------
# mismatch.test: Monte Carlo pair mismatch against the kit
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::mismatch
package require orpine::tables

set cases [file join $root tests cases mismatch]
set runs  [file join $root build tests mismatch]
file mkdir $runs

set sample_count 40
set first_seed   1000

proc show {label value {unit ""}} {
    puts [string trimright [format "    %-44s %s %s" $label $value $unit]]
}

proc close_to {value target tolerance} {
    return [expr {abs($value / $target - 1.0) <= $tolerance}]
}

proc correlation {xs ys} {
    set count [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxy 0.0
    set sxx 0.0
    set syy 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set syy [expr {$syy + ($y - $mean_y) ** 2}]
    }
    return [expr {$sxy / sqrt($sxx * $syy)}]
}

# ------------------------------------------------------------------------------
# Synthetic samples
# ------------------------------------------------------------------------------

# Terms of zero mean and unit sample sigma over count samples (count a
# multiple of 4), in two orthogonal patterns for VT and beta.
proc unit_terms {count pattern} {
    set scale [expr {sqrt(($count - 1.0) / $count)}]
    set terms {}
    for {set k 0} {$k < $count} {incr k} {
        if {$pattern eq "vt"} {
            set sign [expr {$k % 2 ? -1.0 : 1.0}]
        } else {
            set sign [expr {($k / 2) % 2 ? -1.0 : 1.0}]
        }
        lappend terms [expr {$sign * $scale}]
    }
    return $terms
}

# Samples whose solved terms have the given sigmas, a dict of point ->
# {sigma_vt sigma_beta}. Points not named get 1 mV and 0.1 %.
proc synthetic {count sigmas {gm_id_sat 18.0} {gm_id_lin 0.7}} {
    set vt_terms   [unit_terms $count vt]
    set beta_terms [unit_terms $count beta]
    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        set sample [dict create]
        foreach name {nmos_large nmos_small pmos_large pmos_small} {
            lassign {1e-3 1e-3} sigma_vt sigma_beta
            if {[dict exists $sigmas $name]} {
                lassign [dict get $sigmas $name] sigma_vt sigma_beta
            }
            set dvt   [expr {$sigma_vt * [lindex $vt_terms $k]}]
            set dbeta [expr {$sigma_beta * [lindex $beta_terms $k]}]
            dict set sample $name [dict create \
                dvgs      [expr {$dvt - $dbeta / $gm_id_sat}] \
                di_rel    [expr {$dbeta - $gm_id_lin * $dvt}] \
                gm_id_sat $gm_id_sat \
                gm_id_lin $gm_id_lin]
        }
        lappend samples $sample
    }
    return $samples
}

# Pelgrom coefficient of two areas of equal sample count
proc pooled {sigma_large area_large sigma_small area_small} {
    return [expr {sqrt(($sigma_large ** 2 * $area_large + $sigma_small ** 2 * $area_small) / 2.0)}]
}

# ------------------------------------------------------------------------------
# Points and deck
# ------------------------------------------------------------------------------

test mismatch-points {four pairs at the gm_cell current density} -body {
    set rows {}
    foreach point [orpine::mismatch::points] {
        dict with point {
            lappend rows [list $name $type [format %.3g $w] [format %.3g $l] [format %.3g $id]]
        }
    }
    set rows
} -result {{nmos_large nmos 1.1e-05 2.7e-06 4.4e-06} {nmos_small nmos 2.75e-06 2.7e-06 1.1e-06} {pmos_large pmos 1.2e-05 3e-06 4.4e-06} {pmos_small pmos 3e-06 3e-06 1.1e-06}}

test mismatch-deck-settings {title first, tt mismatch library, 27 C and the seed} -body {
    set text [orpine::mismatch::sample_deck 1000]
    set lines [split $text \n]
    list [string match {\**} [lindex $lines 0]] \
        [llength [lsearch -all -exact $lines ".lib cornerMOSlv.lib mos_tt_mismatch"]] \
        [llength [lsearch -all -exact $lines ".temp 27"]] \
        [llength [lsearch -all -exact $lines ".option seed=1000"]]
} -result {0 1 1 1}

test mismatch-deck-seed-one {seed 1 is the least accepted} -body {
    regexp {\.option seed=1\n} [orpine::mismatch::sample_deck 1]
} -result 1

test mismatch-deck-seed-zero {seed 0 fails} -body {
    orpine::mismatch::sample_deck 0
} -returnCodes error -result {seed "0" is not a whole number from 1 to 2147483647}

test mismatch-deck-seed-largest {seed 2147483647 is the largest accepted} -body {
    regexp {\.option seed=2147483647\n} [orpine::mismatch::sample_deck 2147483647]
} -result 1

test mismatch-deck-seed-past-largest {seed 2147483648 fails} -body {
    orpine::mismatch::sample_deck 2147483648
} -returnCodes error -result {seed "2147483648" is not a whole number from 1 to 2147483647}

test mismatch-deck-seed-garbled {a seed with a letter fails} -body {
    orpine::mismatch::sample_deck 10a0
} -returnCodes error -result {seed "10a0" is not a whole number from 1 to 2147483647}

test mismatch-deck-seed-missing {an empty seed fails} -body {
    orpine::mismatch::sample_deck ""
} -returnCodes error -result {seed "" is not a whole number from 1 to 2147483647}

# ------------------------------------------------------------------------------
# Kit values
# ------------------------------------------------------------------------------

test mismatch-kit-values {pair coefficients from the kit's own parameters} -body {
    set kit [orpine::mismatch::kit_coefficients]
    foreach type {nmos pmos} {
        show "kit $type A_VT" [format %.4f [expr {[dict get $kit $type a_vt] * 1e9}]] "mV um"
        show "kit $type A_beta" [format %.4f [expr {[dict get $kit $type a_beta] * 1e8}]] "% um"
    }
    lmap {type name} {nmos a_vt nmos a_beta pmos a_vt pmos a_beta} {
        format %.4g [dict get $kit $type $name]
    }
} -result {5.515e-09 7.071e-09 3.111e-09 4.667e-09}

test mismatch-kit-case-file {a file in the kit's form gives the same values} -body {
    expr {[orpine::mismatch::kit_coefficients [file join $cases kit_good.lib]]
        eq [orpine::mismatch::kit_coefficients]}
} -result 1

test mismatch-kit-missing-parameter {a missing pmos delvto fails naming the file} -body {
    orpine::mismatch::kit_coefficients [file join $cases kit_missing_pmos.lib]
} -returnCodes error -result "[file join $cases kit_missing_pmos.lib]: parameter sg13g2_lv_pmos_delvto_mm not found"

test mismatch-kit-letter {a letter in a value fails naming the file} -body {
    orpine::mismatch::kit_coefficients [file join $cases kit_letter.lib]
} -returnCodes error -result "[file join $cases kit_letter.lib]: sg13g2_lv_nmos_factuo_mm \"0.005x\" is not a number"

test mismatch-kit-expression {an expression in place of a number fails} -body {
    orpine::mismatch::kit_coefficients [file join $cases kit_expression.lib]
} -returnCodes error -result "[file join $cases kit_expression.lib]: sg13g2_lv_pmos_delvto_mm \"{0.0011*2}\" is not a number"

test mismatch-kit-twice {a parameter given twice fails} -body {
    orpine::mismatch::kit_coefficients [file join $cases kit_twice.lib]
} -returnCodes error -result "[file join $cases kit_twice.lib]: parameter sg13g2_lv_nmos_delvto_mm given twice"

test mismatch-kit-zero {a zero sigma fails} -body {
    orpine::mismatch::kit_coefficients [file join $cases kit_zero.lib]
} -returnCodes error -result "[file join $cases kit_zero.lib]: sg13g2_lv_nmos_delvto_mm 0 is not positive"

test mismatch-kit-nokit {a PDK_ROOT without the kit fails} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $runs nokit]
    set code [catch {orpine::mismatch::kit_coefficients} message]
    set ::env(PDK_ROOT) $saved
    list $code [string match "*: kit mismatch parameters not found" $message]
} -result {1 1}

# ------------------------------------------------------------------------------
# Chi-square quantile and interval
# ------------------------------------------------------------------------------

# Table values and, for 2 degrees of freedom, the closed form -2 ln(1 - p)
test mismatch-quantile-table {known quantiles of the chi-square distribution} -body {
    set rows {}
    foreach {probability dof} {0.025 10 0.975 10 0.025 100 0.975 100 0.95 1} {
        lappend rows [format %.3f [orpine::mismatch::chi_square_quantile $probability $dof]]
    }
    set rows
} -result {3.247 20.483 74.222 129.561 3.841}

test mismatch-quantile-closed-form {2 degrees of freedom against -2 ln(1 - p)} -body {
    set worst 0.0
    foreach probability {0.001 0.025 0.5 0.975 0.999} {
        set exact [expr {-2.0 * log(1.0 - $probability)}]
        set value [orpine::mismatch::chi_square_quantile $probability 2]
        set worst [expr {max($worst, abs($value / $exact - 1.0))}]
    }
    expr {$worst < 1e-10}
} -result 1

test mismatch-quantile-probability-zero {probability 0 fails} -body {
    orpine::mismatch::chi_square_quantile 0 10
} -returnCodes error -result {probability 0 lies outside 0 to 1 (both excluded)}

test mismatch-quantile-probability-one {probability 1 fails} -body {
    orpine::mismatch::chi_square_quantile 1 10
} -returnCodes error -result {probability 1 lies outside 0 to 1 (both excluded)}

test mismatch-interval-hand {interval of sigma 1 with 10 degrees of freedom} -body {
    lmap value [orpine::mismatch::sigma_interval 1.0 10] {format %.5f $value}
} -result {0.69872 1.75493}

test mismatch-interval-one-dof {one degree of freedom, two samples, is the least} -body {
    lmap value [orpine::mismatch::sigma_interval 1.0 1] {format %.4f $value}
} -result {0.4461 31.9102}

test mismatch-interval-no-dof {zero degrees of freedom, one sample, fails} -body {
    orpine::mismatch::sigma_interval 1.0 0
} -returnCodes error -result {dof "0" is not a whole number of at least 1}

test mismatch-interval-fraction-dof {a fractional dof fails} -body {
    orpine::mismatch::sigma_interval 1.0 1.5
} -returnCodes error -result {dof "1.5" is not a whole number of at least 1}

test mismatch-interval-zero-sigma {sigma 0 fails} -body {
    orpine::mismatch::sigma_interval 0 10
} -returnCodes error -result {sigma 0 is not positive}

test mismatch-interval-tiny-sigma {a tiny positive sigma is accepted} -body {
    expr {[lindex [orpine::mismatch::sigma_interval 1e-300 10] 0] > 0.0}
} -result 1

test mismatch-interval-confidence-one {confidence 1 fails} -body {
    orpine::mismatch::sigma_interval 1.0 10 1
} -returnCodes error -result {confidence 1 lies outside 0 to 1 (both excluded)}

test mismatch-interval-confidence-zero {confidence 0 fails} -body {
    orpine::mismatch::sigma_interval 1.0 10 0
} -returnCodes error -result {confidence 0 lies outside 0 to 1 (both excluded)}

test mismatch-interval-garbled-sigma {a garbled sigma fails} -body {
    orpine::mismatch::sigma_interval 1e-3x 10
} -returnCodes error -result {sigma "1e-3x" is not a number}

# ------------------------------------------------------------------------------
# Solve
# ------------------------------------------------------------------------------

test mismatch-solve-hand {1 mV and 0.2 % recovered from their pair figures} -body {
    set dvgs   [expr {1e-3 - 2e-3 / 18.0}]
    set di_rel [expr {2e-3 - 0.7 * 1e-3}]
    lmap value [orpine::mismatch::solve $dvgs $di_rel 18.0 0.7] {format %.6e $value}
} -result {1.000000e-03 2.000000e-03}

test mismatch-solve-coupling-limit {gm/ID ratio of 0.5 fails} -body {
    orpine::mismatch::solve 1e-3 1e-3 2.0 1.0
} -returnCodes error -result {gm_id_lin over gm_id_sat is 0.5, not below 0.5, so VT and beta cannot be told apart}

test mismatch-solve-below-coupling-limit {gm/ID ratio just below 0.5 is accepted} -body {
    llength [orpine::mismatch::solve 1e-3 1e-3 2.0 0.9999]
} -result 2

test mismatch-solve-garbled {a garbled dvgs fails} -body {
    orpine::mismatch::solve 1e-3mV 1e-3 18.0 0.7
} -returnCodes error -result {dvgs "1e-3mV" is not a number}

# ------------------------------------------------------------------------------
# Fit on synthetic samples
# ------------------------------------------------------------------------------

test mismatch-fit-synthetic {known sigmas come back per area and pooled} -body {
    set fit [orpine::mismatch::fit [synthetic 8 {nmos_large {1e-3 2e-3} nmos_small {2e-3 4e-3}}] 8]
    set large [expr {11e-6 * 2.7e-6}]
    set small [expr {2.75e-6 * 2.7e-6}]
    list \
        [format %.6e [dict get $fit nmos points nmos_large sigma_vt]] \
        [format %.6e [dict get $fit nmos points nmos_small sigma_beta]] \
        [close_to [dict get $fit nmos a_vt] [pooled 1e-3 $large 2e-3 $small] 1e-12] \
        [close_to [dict get $fit nmos a_beta] [pooled 2e-3 $large 4e-3 $small] 1e-12] \
        [dict get $fit nmos samples] [dict get $fit nmos dof]
} -result {1.000000e-03 4.000000e-03 1 1 8 14}

test mismatch-fit-interval {the fit interval is the chi-square interval of the pooled dof} -body {
    set fit [orpine::mismatch::fit [synthetic 8 {}] 8]
    set expected [orpine::mismatch::sigma_interval [dict get $fit pmos a_vt] 14]
    expr {[list [dict get $fit pmos a_vt_low] [dict get $fit pmos a_vt_high]] eq $expected}
} -result 1

# No proc picks a worst area. The pooled fit weights each area by its own
# W L, so the two orders of unequal sigmas give different, known values.
test mismatch-fit-larger-sigma-small-area {larger sigma on the small area} -body {
    set fit [orpine::mismatch::fit [synthetic 8 {pmos_large {1e-3 1e-3} pmos_small {3e-3 3e-3}}] 8]
    close_to [dict get $fit pmos a_vt] [pooled 1e-3 36e-12 3e-3 9e-12] 1e-12
} -result 1

test mismatch-fit-larger-sigma-large-area {larger sigma on the large area} -body {
    set fit [orpine::mismatch::fit [synthetic 8 {pmos_large {3e-3 3e-3} pmos_small {1e-3 1e-3}}] 8]
    close_to [dict get $fit pmos a_vt] [pooled 3e-3 36e-12 1e-3 9e-12] 1e-12
} -result 1

test mismatch-fit-fewer-than-asked {39 samples where 40 are asked fail} -body {
    orpine::mismatch::fit [lrange [synthetic 40 {}] 0 38] 40
} -returnCodes error -result {39 samples given, 40 asked}

test mismatch-fit-as-asked {exactly the asked count is accepted} -body {
    dict get [orpine::mismatch::fit [synthetic 4 {}] 4] nmos samples
} -result 4

test mismatch-fit-asked-one {asking for one sample fails} -body {
    orpine::mismatch::fit [synthetic 4 {}] 1
} -returnCodes error -result {asked sample count "1" is not a whole number of at least 2}

test mismatch-fit-missing-point {a sample lacking a point fails} -body {
    set samples [synthetic 4 {}]
    lset samples 2 [dict remove [lindex $samples 2] pmos_small]
    orpine::mismatch::fit $samples 4
} -returnCodes error -result {sample 2 lacks point pmos_small}

test mismatch-fit-unknown-point {a sample with an unknown point fails} -body {
    set samples [synthetic 4 {}]
    lset samples 1 [dict set [lindex $samples 1] nmos_huge {dvgs 0 di_rel 0 gm_id_sat 18 gm_id_lin 0.7}]
    orpine::mismatch::fit $samples 4
} -returnCodes error -result {sample 1 holds unknown point nmos_huge}

test mismatch-fit-missing-value {a point lacking gm_id_lin fails} -body {
    set samples [synthetic 4 {}]
    set sample [lindex $samples 3]
    dict unset sample nmos_small gm_id_lin
    lset samples 3 $sample
    orpine::mismatch::fit $samples 4
} -returnCodes error -result {sample 3 point nmos_small lacks gm_id_lin}

test mismatch-fit-not-a-number {a non-number fails} -body {
    set samples [synthetic 4 {}]
    set sample [lindex $samples 0]
    dict set sample pmos_large dvgs 1.2mV
    lset samples 0 $sample
    orpine::mismatch::fit $samples 4
} -returnCodes error -result {sample 0 point pmos_large dvgs "1.2mV" is not a number}

test mismatch-fit-nan {nan fails} -body {
    set samples [synthetic 4 {}]
    set sample [lindex $samples 1]
    dict set sample nmos_large di_rel nan
    lset samples 1 $sample
    orpine::mismatch::fit $samples 4
} -returnCodes error -result {sample 1 point nmos_large di_rel "nan" is not a number}

test mismatch-fit-no-mismatch {identical samples, mismatch switched off, fail} -body {
    set sample [lindex [synthetic 4 {}] 0]
    orpine::mismatch::fit [list $sample $sample $sample] 3
} -returnCodes error -result {point nmos_large shows no mismatch over 3 samples}

test mismatch-fit-garbled-sample {a sample that is not a dict fails} -body {
    set samples [synthetic 4 {}]
    lset samples 2 {nmos_large}
    orpine::mismatch::fit $samples 4
} -returnCodes error -result {sample 2 is not a dict}

# ------------------------------------------------------------------------------
# Check against the kit
# ------------------------------------------------------------------------------

proc bounded_fit {low high} {
    set entry [dict create a_vt_low $low a_vt_high $high a_beta_low $low a_beta_high $high]
    return [dict create nmos $entry pmos $entry]
}

proc flat_kit {value} {
    return [dict create nmos [dict create a_vt $value a_beta $value] \
        pmos [dict create a_vt $value a_beta $value]]
}

test mismatch-check-at-low {a kit value on the lower bound is inside} -body {
    orpine::mismatch::check [bounded_fit 4e-9 6e-9] [flat_kit 4e-9]
} -result {}

test mismatch-check-below-low {a kit value just below the lower bound is outside} -body {
    llength [orpine::mismatch::check [bounded_fit 4e-9 6e-9] [flat_kit [expr {4e-9 * (1 - 1e-9)}]]]
} -result 4

test mismatch-check-at-high {a kit value on the upper bound is inside} -body {
    orpine::mismatch::check [bounded_fit 4e-9 6e-9] [flat_kit 6e-9]
} -result {}

test mismatch-check-above-high {a kit value just above the upper bound is outside} -body {
    llength [orpine::mismatch::check [bounded_fit 4e-9 6e-9] [flat_kit [expr {6e-9 * (1 + 1e-9)}]]]
} -result 4

test mismatch-check-missing-kit {a kit without pmos a_beta fails} -body {
    set kit [flat_kit 5e-9]
    dict unset kit pmos a_beta
    orpine::mismatch::check [bounded_fit 4e-9 6e-9] $kit
} -returnCodes error -result {kit lacks pmos a_beta}

test mismatch-check-garbled-kit {a garbled kit value fails} -body {
    set kit [flat_kit 5e-9]
    dict set kit nmos a_vt 5.5mV
    orpine::mismatch::check [bounded_fit 4e-9 6e-9] $kit
} -returnCodes error -result {kit nmos a_vt "5.5mV" is not a number}

# ------------------------------------------------------------------------------
# Monte Carlo run
# ------------------------------------------------------------------------------

# The samples run one after another, each in a folder of its own.
set figures {}
set samples {}
set started [clock milliseconds]
for {set index 0} {$index < $sample_count} {incr index} {
    set seed [expr {$first_seed + $index}]
    set result [orpine::mismatch::run_figures $seed [file join $runs sample_$seed]]
    lappend figures $result
    lappend samples [orpine::mismatch::reduce $result]
}
set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]
set fit [orpine::mismatch::fit $samples $sample_count]
set kit [orpine::mismatch::kit_coefficients]

puts "    Monte Carlo: $sample_count samples, seeds $first_seed to [expr {$first_seed + $sample_count - 1}]"
show "time for $sample_count samples" [format %.2f $elapsed] s
show "time per sample" [format %.3f [expr {$elapsed / $sample_count}]] s
foreach type {nmos pmos} {
    set entry [dict get $fit $type]
    show "$type A_VT (95 %, [dict get $entry samples] samples, dof [dict get $entry dof])" \
        [format "%.3f (%.3f to %.3f), kit %.3f" \
            [expr {[dict get $entry a_vt] * 1e9}] [expr {[dict get $entry a_vt_low] * 1e9}] \
            [expr {[dict get $entry a_vt_high] * 1e9}] [expr {[dict get $kit $type a_vt] * 1e9}]] "mV um"
    show "$type A_beta (95 %, [dict get $entry samples] samples, dof [dict get $entry dof])" \
        [format "%.3f (%.3f to %.3f), kit %.3f" \
            [expr {[dict get $entry a_beta] * 1e8}] [expr {[dict get $entry a_beta_low] * 1e8}] \
            [expr {[dict get $entry a_beta_high] * 1e8}] [expr {[dict get $kit $type a_beta] * 1e8}]] "% um"
    dict for {name area} [dict get $entry points] {
        show "$name sigma dVT, sigma dbeta" \
            [format "%.4f mV, %.4f %%" [expr {[dict get $area sigma_vt] * 1e3}] \
                [expr {[dict get $area sigma_beta] * 1e2}]]
    }
}

test mismatch-run-time {a sample takes less than 1 s} -body {
    expr {$elapsed / $sample_count < 1.0}
} -result 1

test mismatch-run-saturation {every diode-connected device keeps 50 mV above VDSsat} -body {
    set least 1.0
    foreach result $figures {
        dict for {name value} $result {
            if {[regexp {^(.*)_vgs$} $name -> device]} {
                set least [expr {min($least, $value - [dict get $result ${device}_vdsat])}]
            }
        }
    }
    show "least VDS - VDSsat in saturation" [format %.1f [expr {$least * 1e3}]] mV
    expr {$least > 0.05}
} -result 1

test mismatch-run-linear-coupling {gm/ID in the linear region stays far below saturation} -body {
    set largest 0.0
    foreach sample $samples {
        dict for {name values} $sample {
            set largest [expr {max($largest, [dict get $values gm_id_lin] / [dict get $values gm_id_sat])}]
        }
    }
    show "largest (gm/ID)_lin / (gm/ID)_sat" [format %.4f $largest]
    expr {$largest < 0.1}
} -result 1

# Each kit coefficient must lie inside the 95 % interval of the Monte Carlo.
foreach type {nmos pmos} {
    foreach name {a_vt a_beta} {
        test mismatch-kit-$name-$type "kit $type $name inside the Monte Carlo interval" -body {
            set value [dict get $kit $type $name]
            set low   [dict get $fit $type ${name}_low]
            set high  [dict get $fit $type ${name}_high]
            list [expr {$value >= $low}] [expr {$value <= $high}]
        } -result {1 1}
    }
}

test mismatch-kit-doubled {every doubled kit coefficient is outside} -body {
    set doubled $kit
    foreach type {nmos pmos} {
        foreach name {a_vt a_beta} {
            dict set doubled $type $name [expr {2.0 * [dict get $kit $type $name]}]
        }
    }
    lmap miss [orpine::mismatch::check $fit $doubled] {lrange $miss 0 1}
} -result {{nmos a_vt} {nmos a_beta} {pmos a_vt} {pmos a_beta}}

test mismatch-kit-swapped {nmos and pmos A_VT swapped are both outside} -body {
    set swapped [dict create nmos [dict get $kit pmos] pmos [dict get $kit nmos]]
    set misses {}
    foreach miss [orpine::mismatch::check $fit $swapped] {
        show "swapped kit" $miss
        lappend misses [lrange $miss 0 1]
    }
    list [expr {{nmos a_vt} in $misses}] [expr {{pmos a_vt} in $misses}]
} -result {1 1}

test mismatch-kit-swapped-beta {nmos and pmos A_beta swapped are both outside} -body {
    set swapped [dict create nmos [dict get $kit pmos] pmos [dict get $kit nmos]]
    set misses [lmap miss [orpine::mismatch::check $fit $swapped] {lrange $miss 0 1}]
    list [expr {{nmos a_beta} in $misses}] [expr {{pmos a_beta} in $misses}]
} -result {1 1}

# The kit also draws W and L per device (dw_mm, dl_mm), which add to the
# current difference apart from factuo and do not scale as 1/sqrt(W L). The
# expected pair sigma of every area, with unit sensitivities, must lie inside
# the interval of that area.
foreach point [orpine::mismatch::points] {
    set name [dict get $point name]
    test mismatch-kit-beta-geometry-$name "$name beta sigma with the W and L draws" -body {
        dict with point {
            set entry [dict get $kit $type]
            set factuo [expr {[dict get $entry a_beta] / sqrt(2.0)}]
            set expected [expr {sqrt(2.0 * ($factuo ** 2 / ($w * $l)
                + ([dict get $entry width_sigma] / $w) ** 2
                + ([dict get $entry length_sigma] / $l) ** 2))}]
            set sigma [dict get $fit $type points $name sigma_beta]
            lassign [orpine::mismatch::sigma_interval $sigma [expr {$sample_count - 1}]] low high
            show "$name sigma dbeta, kit with W and L" \
                [format "%.4f %% (%.4f to %.4f)" [expr {$expected * 1e2}] [expr {$low * 1e2}] \
                    [expr {$high * 1e2}]]
            list [expr {$expected >= $low}] [expr {$expected <= $high}]
        }
    } -result {1 1}
}

# ------------------------------------------------------------------------------
# Seeds and draws
# ------------------------------------------------------------------------------

test mismatch-seed-repeat {the same seed in another run gives identical figures} -body {
    set again [orpine::mismatch::run_sample $first_seed [file join $runs repeat_$first_seed]]
    expr {$again eq [lindex $samples 0]}
} -result 1

test mismatch-seed-differ {two seeds differ at every point} -body {
    set same {}
    dict for {name values} [lindex $samples 0] {
        if {[dict get $values dvgs] == [dict get [lindex $samples 1] $name dvgs]} {
            lappend same $name
        }
    }
    set same
} -result {}

test mismatch-draws-independent {the two devices of a pair draw apart} -body {
    set worst 0.0
    set equal 0
    foreach name {nmos_large nmos_small pmos_large pmos_small} {
        set first {}
        set second {}
        foreach result $figures {
            lappend first  [dict get $result ${name}_a_vgs]
            lappend second [dict get $result ${name}_b_vgs]
            if {[dict get $result ${name}_a_vgs] == [dict get $result ${name}_b_vgs]} {
                incr equal
            }
        }
        set worst [expr {max($worst, abs([correlation $first $second]))}]
    }
    show "largest |r| of VGS a against b" [format %.3f $worst]
    list $equal [expr {$worst < 0.45}]
} -result {0 1}

# ------------------------------------------------------------------------------
# Coefficient file
# ------------------------------------------------------------------------------

test mismatch-file-round-trip {format, write and read give the fit back} -body {
    set path [file join $runs mismatch.tcl]
    set hash [orpine::tables::content_hash [orpine::mismatch::sample_deck $first_seed]]
    orpine::tables::write $path mismatch tt $hash [orpine::mismatch::format_coefficients $fit]
    set back [orpine::mismatch::read $path]
    set worst 0.0
    foreach type {nmos pmos} {
        foreach name {a_vt a_vt_low a_vt_high a_beta a_beta_low a_beta_high} {
            set worst [expr {max($worst, abs([dict get $back $type $name] / [dict get $fit $type $name] - 1.0))}]
        }
        dict for {point area} [dict get $fit $type points] {
            foreach key {w l sigma_vt sigma_beta} {
                set worst [expr {max($worst, abs([dict get $back $type points $point $key] / [dict get $area $key] - 1.0))}]
            }
        }
    }
    list [dict get $back nmos samples] [dict get $back pmos dof] [expr {$worst < 1e-6}]
} -result {40 78 1}

test mismatch-file-good {the case file reads} -body {
    set back [orpine::mismatch::read [file join $cases good.tcl]]
    list [dict get $back nmos a_vt] [dict get $back pmos points pmos_small sigma_beta]
} -result {5.8608e-9 0.002275736}

foreach {file message} {
    truncated.tcl        {truncated, no end line}
    garbled_brace.tcl    {body is not a dict}
    letter_in_number.tcl {nmos a_vt "5.860800e-09x" is not a number}
    missing_column.tcl   {pmos is not a dict}
    missing_key.tcl      {nmos lacks a_beta_high}
    unknown_key.tcl      {pmos holds unknown key seed}
    outside_interval.tcl {pmos a_vt lies outside its own interval}
    nan_sigma.tcl        {pmos point pmos_small sigma_vt "nan" is not a number}
    wrong_kind.tcl       {holds a gmid table, not mismatch}
} {
    test mismatch-file-[file rootname $file] "[file rootname $file] fails naming the file" -body {
        orpine::mismatch::read [file join $cases $file]
    } -returnCodes error -result "[file join $cases $file]: $message"
}

test mismatch-file-not-found {a missing file fails naming it} -body {
    orpine::mismatch::read [file join $cases absent.tcl]
} -returnCodes error -result "[file join $cases absent.tcl]: table not found"

cleanupTests
