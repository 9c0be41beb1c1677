# ------------------------------------------------------------------------------
# mismatch.tcl: Pelgrom coefficients from Monte Carlo pairs
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require orpine::measure
package require orpine::equations
package require orpine::ngspice
package require orpine::tables
package provide orpine::mismatch 1.0

namespace eval ::orpine::mismatch {
    namespace export points sample_deck run_sample run_figures reduce solve fit \
        chi_square_quantile sigma_interval check format_coefficients read \
        kit_coefficients

    variable kit          ihp-sg13g2
    variable kit_file     libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib
    variable types        {nmos pmos}
    variable confidence   0.95
    variable vgs_lin      1.2
    variable vds_lin      0.05
    variable largest_seed 2147483647

    # The VT and beta terms are taken apart by solving two equations per
    # sample. The solve is refused when (gm/ID)_lin over (gm/ID)_sat reaches
    # this value, because the two equations then tell the terms apart poorly.
    variable coupling_limit 0.5

    # Pairs at the current density of the gm_cell devices
    variable point_table {
        nmos_large  nmos  11e-6    2.7e-6  4.4e-6
        nmos_small  nmos  2.75e-6  2.7e-6  1.1e-6
        pmos_large  pmos  12e-6    3e-6    4.4e-6
        pmos_small  pmos  3e-6     3e-6    1.1e-6
    }

    variable measures  {dvgs di_rel gm_id_sat gm_id_lin}
    variable type_keys {samples dof a_vt a_vt_low a_vt_high a_beta a_beta_low a_beta_high points}
    variable area_keys {w l sigma_vt sigma_beta}
}

# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

proc ::orpine::mismatch::points {} {
    variable point_table
    set result {}
    foreach {name type width length current} $point_table {
        lappend result [dict create name $name type $type w $width l $length id $current]
    }
    return $result
}

proc ::orpine::mismatch::PointNames {{type ""}} {
    set names {}
    foreach point [points] {
        if {$type eq "" || [dict get $point type] eq $type} {
            lappend names [dict get $point name]
        }
    }
    return $names
}

# ------------------------------------------------------------------------------
# Sample deck
# ------------------------------------------------------------------------------

proc ::orpine::mismatch::Seed {seed} {
    variable largest_seed
    if {![regexp {^[0-9]{1,10}$} $seed]
            || [scan $seed %lld] < 1 || [scan $seed %lld] > $largest_seed} {
        error "seed \"$seed\" is not a whole number from 1 to $largest_seed"
    }
    return [scan $seed %lld]
}

proc ::orpine::mismatch::SpiceNumber {value} {
    return [format %.6g $value]
}

# Each device is measured twice in one run, so both measurements see the same
# draw. The switches diode-connect it on its current source (sat = 1), then
# tie gate and drain to the linear-region sources (lin = 1). The seed is set
# by .option seed, because agauss draws when the netlist is parsed and a
# setseed in .control comes too late to act on this run.
proc ::orpine::mismatch::sample_deck {seed} {
    variable vgs_lin
    variable vds_lin
    set seed [Seed $seed]

    set text "matched pairs at tt, one Monte Carlo sample\n"
    append text [Rule] \n
    append text "* mismatch.sp: matched pairs, one Monte Carlo sample\n"
    append text [Rule] \n\n

    append text ".lib cornerMOSlv.lib mos_tt_mismatch\n"
    append text ".temp 27\n"
    append text ".option seed=$seed\n\n"

    append text [Title "Mode switches and linear-region sources"]
    append text ".model closed_at_one sw vt=0.5 ron=1m roff=1t\n\n"
    append text [format "%-8s %-8s %-4s %s\n" vsat sat 0 1]
    append text [format "%-8s %-8s %-4s %s\n" vlin lin 0 0]
    append text [format "%-8s %-8s %-4s %s\n" vgn  gate_n 0 [SpiceNumber $vgs_lin]]
    append text [format "%-8s %-8s %-4s %s\n" vdn  drain_n 0 [SpiceNumber $vds_lin]]
    append text [format "%-8s %-8s %-4s %s\n" vgp  gate_p 0 [SpiceNumber -$vgs_lin]]
    append text [format "%-8s %-8s %-4s %s\n" vdp  drain_p 0 [SpiceNumber -$vds_lin]]
    append text \n

    append text [Title "Pairs"]
    append text "* PMOS sources and wells are at ground, with gate and drain below it.\n"
    foreach point [points] {
        dict with point {
            set suffix [string index $type 0]
            append text "\n* $name, W = [SpiceNumber [expr {$w * 1e6}]] um,\
                L = [SpiceNumber [expr {$l * 1e6}]] um,\
                [SpiceNumber [expr {$id * 1e6}]] uA\n"
            foreach side {a b} {
                set device ${name}_$side
                set d d_$device
                set g g_$device
                if {$type eq "nmos"} {
                    append text [format "%-16s %-18s %-18s dc %s\n" i_$device 0 $d [SpiceNumber $id]]
                } else {
                    append text [format "%-16s %-18s %-18s dc %s\n" i_$device $d 0 [SpiceNumber $id]]
                }
                append text [format "%-16s %-18s %-18s %-5s 0 closed_at_one\n" sd_$device $g $d sat]
                append text [format "%-16s %-18s %-18s %-5s 0 closed_at_one\n" sg_$device $g gate_$suffix lin]
                append text [format "%-16s %-18s %-18s %-5s 0 closed_at_one\n" sl_$device $d drain_$suffix lin]
                append text [format "%-16s %s %s 0 0 sg13_lv_$type w=%s l=%s ng=1\n" \
                    x$device $d $g [SpiceNumber $w] [SpiceNumber $l]]
            }
        }
    }
    append text \n

    append text [Title "Analyses"]
    append text ".control\n"
    append text "set numdgt=10\n\n"
    append text "* saturation, diode-connected at the point current\n"
    append text "op\n"
    foreach point [points] {
        set type [dict get $point type]
        foreach side {a b} {
            set device [dict get $point name]_$side
            set probe @n.x$device.nsg13_lv_$type
            set sign [expr {$type eq "nmos" ? "" : "-"}]
            append text "let ${device}_vgs = ${sign}v(g_$device)\n"
            append text "let ${device}_id_sat = abs($probe\[ids\])\n"
            append text "let ${device}_gm_sat = abs($probe\[gm\])\n"
            append text "let ${device}_vdsat = abs($probe\[vdss\])\n"
            append text "print ${device}_vgs ${device}_id_sat ${device}_gm_sat ${device}_vdsat\n"
        }
    }
    append text "\n* linear region\n"
    append text "alter vsat dc=0\n"
    append text "alter vlin dc=1\n"
    append text "op\n"
    foreach point [points] {
        set type [dict get $point type]
        foreach side {a b} {
            set device [dict get $point name]_$side
            set probe @n.x$device.nsg13_lv_$type
            append text "let ${device}_id_lin = abs($probe\[ids\])\n"
            append text "let ${device}_gm_lin = abs($probe\[gm\])\n"
            append text "print ${device}_id_lin ${device}_gm_lin\n"
        }
    }
    append text "\nlet points = [llength [points]]\n"
    append text "print points\n"
    append text ".endc\n\n"
    append text ".end\n"
    return $text
}

proc ::orpine::mismatch::Rule {} {
    return "* [string repeat - 78]"
}

proc ::orpine::mismatch::Title {title} {
    return "[Rule]\n* $title\n[Rule]\n\n"
}

# ------------------------------------------------------------------------------
# Sample runs
# ------------------------------------------------------------------------------

proc ::orpine::mismatch::DeviceFigures {} {
    set figures {points}
    foreach name [PointNames] {
        foreach side {a b} {
            foreach quantity {vgs id_sat gm_sat vdsat id_lin gm_lin} {
                lappend figures ${name}_${side}_$quantity
            }
        }
    }
    return $figures
}

# Per-device figures as printed by the deck
proc ::orpine::mismatch::run_figures {seed folder} {
    set text [sample_deck $seed]
    return [::orpine::ngspice::run $text $folder -name mismatch -expect [DeviceFigures]]
}

proc ::orpine::mismatch::run_sample {seed folder} {
    return [reduce [run_figures $seed $folder]]
}

# Pair differences and mean gm/ID of every point, device a minus device b
proc ::orpine::mismatch::reduce {figures} {
    set sample [dict create]
    foreach name [PointNames] {
        foreach side {a b} {
            foreach quantity {vgs id_sat gm_sat id_lin gm_lin} {
                set key ${name}_${side}_$quantity
                if {![dict exists $figures $key]} {
                    error "figure $key missing"
                }
                set value($side,$quantity) \
                    [::orpine::equations::Positive [dict get $figures $key] $key]
            }
        }
        set sum_lin [expr {$value(a,id_lin) + $value(b,id_lin)}]
        dict set sample $name [dict create \
            dvgs      [expr {$value(a,vgs) - $value(b,vgs)}] \
            di_rel    [expr {2.0 * ($value(a,id_lin) - $value(b,id_lin)) / $sum_lin}] \
            gm_id_sat [expr {($value(a,gm_sat) + $value(b,gm_sat)) / ($value(a,id_sat) + $value(b,id_sat))}] \
            gm_id_lin [expr {($value(a,gm_lin) + $value(b,gm_lin)) / $sum_lin}]]
    }
    return $sample
}

# ------------------------------------------------------------------------------
# VT and beta terms
# ------------------------------------------------------------------------------

# At VGS = 1.2 V and VDS = 50 mV the VT term of the current difference is of
# the same order as the beta term at these areas (for the small NMOS pair,
# 0.7 /V times 2 mV gives 0.14 % against 0.35 %), and in saturation the beta
# term shifts VGS by dbeta over gm/ID. Both are solved for, so neither
# coefficient holds part of the other:
#   dvgs   = dVT - dbeta / (gm/ID)_sat
#   di_rel = dbeta - (gm/ID)_lin dVT
proc ::orpine::mismatch::solve {dvgs di_rel gm_id_sat gm_id_lin} {
    variable coupling_limit
    set dvgs      [::orpine::measure::Number $dvgs dvgs]
    set di_rel    [::orpine::measure::Number $di_rel di_rel]
    set gm_id_sat [::orpine::equations::Positive $gm_id_sat gm_id_sat]
    set gm_id_lin [::orpine::equations::Positive $gm_id_lin gm_id_lin]

    set coupling [expr {$gm_id_lin / $gm_id_sat}]
    if {$coupling >= $coupling_limit} {
        error [format "gm_id_lin over gm_id_sat is %.4g, not below %g, so VT and\
            beta cannot be told apart" $coupling $coupling_limit]
    }
    set dvt   [expr {($dvgs + $di_rel / $gm_id_sat) / (1.0 - $coupling)}]
    set dbeta [expr {$di_rel + $gm_id_lin * $dvt}]
    return [list $dvt $dbeta]
}

# ------------------------------------------------------------------------------
# Chi-square interval
# ------------------------------------------------------------------------------

# Regularized lower incomplete gamma P(dof/2, x/2), by its series below
# x/2 = dof/2 + 1 and by the continued fraction above (modified Lentz).
proc ::orpine::mismatch::ChiSquareCdf {x dof} {
    if {$x <= 0.0} {
        return 0.0
    }
    set a [expr {0.5 * $dof}]
    set y [expr {0.5 * $x}]
    set log_prefix [expr {$a * log($y) - $y - [::orpine::equations::LogGammaHalf $dof]}]
    if {$y < $a + 1.0} {
        set term [expr {1.0 / $a}]
        set sum  $term
        for {set n 1} {$n < 10000} {incr n} {
            set term [expr {$term * $y / ($a + $n)}]
            set sum  [expr {$sum + $term}]
            if {abs($term) < 1e-16 * abs($sum)} {
                break
            }
        }
        return [expr {min(1.0, $sum * exp($log_prefix))}]
    }
    set tiny 1e-300
    set b [expr {$y + 1.0 - $a}]
    set c [expr {1.0 / $tiny}]
    set d [expr {1.0 / $b}]
    set h $d
    for {set n 1} {$n < 10000} {incr n} {
        set an [expr {-$n * ($n - $a)}]
        set b  [expr {$b + 2.0}]
        set d  [expr {$an * $d + $b}]
        if {abs($d) < $tiny} {
            set d $tiny
        }
        set c [expr {$b + $an / $c}]
        if {abs($c) < $tiny} {
            set c $tiny
        }
        set d [expr {1.0 / $d}]
        set delta [expr {$d * $c}]
        set h [expr {$h * $delta}]
        if {abs($delta - 1.0) < 1e-16} {
            break
        }
    }
    return [expr {max(0.0, 1.0 - exp($log_prefix) * $h)}]
}

proc ::orpine::mismatch::Dof {dof} {
    if {![regexp {^[0-9]{1,7}$} $dof] || [scan $dof %d] < 1} {
        error "dof \"$dof\" is not a whole number of at least 1"
    }
    return [scan $dof %d]
}

proc ::orpine::mismatch::Probability {probability what} {
    set value [::orpine::measure::Number $probability $what]
    if {$value <= 0.0 || $value >= 1.0} {
        error "$what $probability lies outside 0 to 1 (both excluded)"
    }
    return $value
}

# Exact inverse of the chi-square distribution by bisection, not the
# Wilson-Hilferty approximation.
proc ::orpine::mismatch::chi_square_quantile {probability dof} {
    set probability [Probability $probability probability]
    set dof [Dof $dof]

    # bracket
    set low  0.0
    set high [expr {$dof + 10.0 * sqrt(2.0 * $dof) + 10.0}]
    while {[ChiSquareCdf $high $dof] < $probability} {
        set low  $high
        set high [expr {2.0 * $high}]
    }

    for {set step 0} {$step < 200 && $high - $low > 1e-13 * $high} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[ChiSquareCdf $middle $dof] < $probability} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Two-sided interval of a sigma estimated from a sample variance with dof
# degrees of freedom. Returns {low high}.
proc ::orpine::mismatch::sigma_interval {sigma dof {level ""}} {
    variable confidence
    if {$level eq ""} {
        set level $confidence
    }
    set sigma [::orpine::equations::Positive $sigma sigma]
    set dof   [Dof $dof]
    set level [Probability $level confidence]
    set tail  [expr {0.5 * (1.0 - $level)}]
    set upper [chi_square_quantile [expr {1.0 - $tail}] $dof]
    set lower [chi_square_quantile $tail $dof]
    return [list [expr {$sigma * sqrt($dof / $upper)}] [expr {$sigma * sqrt($dof / $lower)}]]
}

# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

proc ::orpine::mismatch::Asked {asked} {
    if {![regexp {^[0-9]{1,7}$} $asked] || [scan $asked %d] < 2} {
        error "asked sample count \"$asked\" is not a whole number of at least 2"
    }
    return [scan $asked %d]
}

proc ::orpine::mismatch::CheckSample {sample index} {
    variable measures
    if {[catch {dict size $sample}]} {
        error "sample $index is not a dict"
    }
    set names [PointNames]
    dict for {name values} $sample {
        if {$name ni $names} {
            error "sample $index holds unknown point $name"
        }
    }
    foreach name $names {
        if {![dict exists $sample $name]} {
            error "sample $index lacks point $name"
        }
        set values [dict get $sample $name]
        if {[catch {dict size $values}]} {
            error "sample $index point $name is not a dict"
        }
        dict for {key value} $values {
            if {$key ni $measures} {
                error "sample $index point $name holds unknown value $key"
            }
        }
        foreach key $measures {
            if {![dict exists $values $key]} {
                error "sample $index point $name lacks $key"
            }
            ::orpine::measure::Number [dict get $values $key] "sample $index point $name $key"
        }
    }
}

proc ::orpine::mismatch::Deviation {values} {
    set count [llength $values]
    set mean 0.0
    foreach value $values {
        set mean [expr {$mean + $value}]
    }
    set mean [expr {$mean / $count}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Pelgrom fit sigma^2 = A^2 / (W L) over the areas of a type, each area
# weighted by its degrees of freedom. That weighted sum of variances times
# area is A^2 times a chi-square variable of the pooled degrees of freedom,
# which gives the interval.
proc ::orpine::mismatch::fit {samples asked} {
    variable types
    set asked [Asked $asked]
    if {[catch {llength $samples} count]} {
        error "samples are not a list"
    }
    if {$count < $asked} {
        error "$count samples given, $asked asked"
    }
    set index 0
    foreach sample $samples {
        CheckSample $sample $index
        incr index
    }

    # per-sample terms
    foreach point [points] {
        set name [dict get $point name]
        set vt($name) {}
        set beta($name) {}
        set index 0
        foreach sample $samples {
            set values [dict get $sample $name]
            if {[catch {solve {*}[lmap key {dvgs di_rel gm_id_sat gm_id_lin} {
                    dict get $values $key}]} terms]} {
                error "sample $index point $name: $terms"
            }
            lappend vt($name)   [lindex $terms 0]
            lappend beta($name) [lindex $terms 1]
            incr index
        }
    }

    set result [dict create]
    foreach type $types {
        set dof 0
        set sum_vt 0.0
        set sum_beta 0.0
        set areas [dict create]
        foreach point [points] {
            if {[dict get $point type] ne $type} {
                continue
            }
            set name [dict get $point name]
            set area [expr {[dict get $point w] * [dict get $point l]}]
            set sigma_vt   [Deviation $vt($name)]
            set sigma_beta [Deviation $beta($name)]
            if {$sigma_vt == 0.0 || $sigma_beta == 0.0} {
                error "point $name shows no mismatch over $count samples"
            }
            incr dof [expr {$count - 1}]
            set sum_vt   [expr {$sum_vt + ($count - 1) * $sigma_vt ** 2 * $area}]
            set sum_beta [expr {$sum_beta + ($count - 1) * $sigma_beta ** 2 * $area}]
            dict set areas $name [dict create \
                w          [dict get $point w] \
                l          [dict get $point l] \
                sigma_vt   $sigma_vt \
                sigma_beta $sigma_beta]
        }
        set a_vt   [expr {sqrt($sum_vt / $dof)}]
        set a_beta [expr {sqrt($sum_beta / $dof)}]
        lassign [sigma_interval $a_vt $dof] vt_low vt_high
        lassign [sigma_interval $a_beta $dof] beta_low beta_high
        dict set result $type [dict create \
            samples     $count \
            dof         $dof \
            a_vt        $a_vt \
            a_vt_low    $vt_low \
            a_vt_high   $vt_high \
            a_beta      $a_beta \
            a_beta_low  $beta_low \
            a_beta_high $beta_high \
            points      $areas]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Kit values
# ------------------------------------------------------------------------------

# Per device the kit draws delvto with sigma delvto_mm / sqrt(W L) and factuo
# with sigma factuo_mm / sqrt(W L), W L in um^2, so a pair difference has
# sqrt(2) times that. The agauss draws of W and L (dw_mm, dl_mm) are absolute
# and not of Pelgrom form, so they are returned apart.
proc ::orpine::mismatch::kit_coefficients {{path ""}} {
    variable kit
    variable kit_file
    variable types
    if {$path eq ""} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            error "PDK_ROOT is not set"
        }
        set path [file join $::env(PDK_ROOT) $kit $kit_file]
    }
    if {![file readable $path]} {
        error "$path: kit mismatch parameters not found"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set found [dict create]
    foreach line $lines {
        if {[regexp -nocase {^\s*\.param\s+sg13g2_lv_(nmos|pmos)_(delvto|factuo|dw|dl)_mm\s*=\s*(\S*)\s*$} \
                $line -> type name value]} {
            set key [string tolower $type.$name]
            if {[dict exists $found $key]} {
                error "$path: parameter sg13g2_lv_${type}_${name}_mm given twice"
            }
            if {[catch {::orpine::equations::Positive $value sg13g2_lv_${type}_${name}_mm} number]} {
                error "$path: $number"
            }
            dict set found $key $number
        }
    }

    set root2 [expr {sqrt(2.0)}]
    set result [dict create]
    foreach type $types {
        foreach name {delvto factuo dw dl} {
            if {![dict exists $found $type.$name]} {
                error "$path: parameter sg13g2_lv_${type}_${name}_mm not found"
            }
        }
        dict set result $type [dict create \
            a_vt         [expr {$root2 * [dict get $found $type.delvto] * 1e-6}] \
            a_beta       [expr {$root2 * [dict get $found $type.factuo] * 1e-6}] \
            width_sigma  [dict get $found $type.dw] \
            length_sigma [dict get $found $type.dl]]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

# Lists every kit coefficient outside the interval of the fit, bounds
# included as inside. An empty list means all agree.
proc ::orpine::mismatch::check {fit kit} {
    variable types
    set misses {}
    foreach type $types {
        foreach name {a_vt a_beta} {
            foreach {source table key} [list kit $kit $name fit $fit ${name}_low fit $fit ${name}_high] {
                if {[catch {dict exists $table $type $key} found] || !$found} {
                    error "$source lacks $type $key"
                }
            }
            set value [::orpine::equations::Positive [dict get $kit $type $name] "kit $type $name"]
            set low   [::orpine::measure::Number [dict get $fit $type ${name}_low] "fit $type ${name}_low"]
            set high  [::orpine::measure::Number [dict get $fit $type ${name}_high] "fit $type ${name}_high"]
            if {$value < $low || $value > $high} {
                lappend misses [format "%s %s kit %.4g outside %.4g to %.4g" \
                    $type $name $value $low $high]
            }
        }
    }
    return $misses
}

# ------------------------------------------------------------------------------
# Coefficient file
# ------------------------------------------------------------------------------

# SI units throughout: A_VT in V m, A_beta, w and l in m, sigma_vt in V and
# sigma_beta relative.
proc ::orpine::mismatch::format_coefficients {fit} {
    variable types
    variable type_keys
    variable area_keys
    set text ""
    foreach type $types {
        if {![dict exists $fit $type]} {
            error "fit lacks type $type"
        }
        append text "$type \{\n"
        foreach key $type_keys {
            if {![dict exists $fit $type $key]} {
                error "fit lacks $type $key"
            }
            set value [dict get $fit $type $key]
            switch -- $key {
                samples - dof {
                    append text [format "    %-12s %d\n" $key $value]
                }
                points {
                    append text "    points \{\n"
                    foreach name [PointNames $type] {
                        set fields {}
                        foreach field $area_keys {
                            lappend fields $field [format %.6e [dict get $value $name $field]]
                        }
                        append text [format "        %-12s \{%s\}\n" $name $fields]
                    }
                    append text "    \}\n"
                }
                default {
                    append text [format "    %-12s %.6e\n" $key $value]
                }
            }
        }
        append text "\}\n"
    }
    return $text
}

proc ::orpine::mismatch::read {path} {
    set table [::orpine::tables::read $path mismatch]
    if {[catch {ParseBody [dict get $table body]} result]} {
        error "$path: $result"
    }
    return $result
}

proc ::orpine::mismatch::Whole {value what least} {
    if {![regexp {^[0-9]{1,7}$} $value] || [scan $value %d] < $least} {
        error "$what \"$value\" is not a whole number of at least $least"
    }
    return [scan $value %d]
}

proc ::orpine::mismatch::ExactKeys {dictionary keys what} {
    if {![string is list $dictionary] || [llength $dictionary] % 2 != 0} {
        error "$what is not a dict"
    }
    foreach key [dict keys $dictionary] {
        if {$key ni $keys} {
            error "$what holds unknown key $key"
        }
    }
    if {[dict size $dictionary] != [llength $dictionary] / 2} {
        error "$what holds a key twice"
    }
    foreach key $keys {
        if {![dict exists $dictionary $key]} {
            error "$what lacks $key"
        }
    }
}

proc ::orpine::mismatch::ParseBody {body} {
    variable types
    variable type_keys
    variable area_keys

    ExactKeys $body $types body
    set result [dict create]
    foreach type $types {
        set block [dict get $body $type]
        ExactKeys $block $type_keys $type
        set samples [Whole [dict get $block samples] "$type samples" 2]
        set dof     [Whole [dict get $block dof] "$type dof" 1]
        set entry [dict create samples $samples dof $dof]
        foreach name {a_vt a_beta} {
            foreach key [list $name ${name}_low ${name}_high] {
                dict set entry $key [::orpine::equations::Positive [dict get $block $key] "$type $key"]
            }
            if {[dict get $entry ${name}_low] > [dict get $entry $name]
                    || [dict get $entry $name] > [dict get $entry ${name}_high]} {
                error "$type $name lies outside its own interval"
            }
        }
        set areas [dict get $block points]
        ExactKeys $areas [PointNames $type] "$type points"
        set parsed [dict create]
        foreach name [PointNames $type] {
            set values [dict get $areas $name]
            ExactKeys $values $area_keys "$type point $name"
            foreach key $area_keys {
                dict set parsed $name $key \
                    [::orpine::equations::Positive [dict get $values $key] "$type point $name $key"]
            }
        }
        dict set entry points $parsed
        dict set result $type $entry
    }
    return $result
}
