# ------------------------------------------------------------------------------
# noise.test: thermal noise factor and flicker corner tables
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::noise
package require orpine::ngspice
package require orpine::tables
package require orpine::spec

set cases [file join $root tests cases noise]
set runs  [file join $root build tests noise]
file mkdir $runs

set spec    [orpine::spec::load [file join $root spec gmc_biquad.tcl]]
set corners {tt ss_hot}

set boltzmann 1.380649e-23
set charge    1.602176634e-19
set kelvin    273.15

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc settings {corner} {
    return [orpine::spec::corner_settings $::spec $corner]
}

# Runs one corner and type, writes its table and reads it back.
proc build {corner type} {
    set settings [settings $corner]
    set folder [file join $::runs $corner]
    set start [clock milliseconds]
    set body [orpine::noise::run $settings $type [file join $folder run_$type]]
    set ::seconds($corner,$type) [expr {([clock milliseconds] - $start) / 1000.0}]
    set hash [orpine::tables::content_hash [orpine::noise::deck $settings $type]]
    set path [file join $folder noise_$type.csv]
    orpine::tables::write $path [orpine::noise::kind $type] $corner $hash $body
    set ::tables($corner,$type) [orpine::noise::read $path $type]
    return $path
}

# The table row at one grid point, as a dict of its columns
proc row {table l vds vgs {vsb 0}} {
    set columns [dict get $table columns]
    foreach row [dict get $table rows] {
        lassign $row row_l - row_vds row_vsb row_vgs
        if {$row_l == $l && $row_vds == $vds && $row_vsb == $vsb && abs($row_vgs - $vgs) < 1e-6} {
            set point [dict create]
            foreach name $columns value $row {
                dict set point $name $value
            }
            return $point
        }
    }
    error "[dict get $table path]: no row at L $l um, VDS $vds V, VSB $vsb V, VGS $vgs V"
}

# The rows of one L, VDS and VSB, as dicts, in rising VGS
proc curve {table l vds {vsb 0}} {
    set columns [dict get $table columns]
    set rows {}
    foreach row [lsort -real -index 4 [dict get $table rows]] {
        lassign $row row_l - row_vds row_vsb
        if {$row_l == $l && $row_vds == $vds && $row_vsb == $vsb} {
            set point [dict create]
            foreach name $columns value $row {
                dict set point $name $value
            }
            lappend rows $point
        }
    }
    if {[llength $rows] == 0} {
        error "[dict get $table path]: no rows at L $l um, VDS $vds V, VSB $vsb V"
    }
    return $rows
}

# The VGS of the row of one curve nearest to vgs
proc nearest {table l vds vgs} {
    set best ""
    foreach point [curve $table $l $vds] {
        set distance [expr {abs([dict get $point vgs] - $vgs)}]
        if {$best eq "" || $distance < $best} {
            set best $distance
            set found [dict get $point vgs]
        }
    }
    return $found
}

# Runs the point deck of one type at VGS vgs and L 2.7 um, VDS 0.3 V, and
# reads the density at 10 MHz and at fc.
proc point_run {type vgs fc name} {
    set text [orpine::ngspice::prepare [file join $::cases point_$type.sp] \
        [list process tt temp 27 vgs $vgs vds 0.3 lval 2.7u fc [format %.6g $fc]]]
    return [orpine::ngspice::run $text [file join $::runs $name] \
        -name $name -expect {gm_op id_op point_frequency density corner_density}]
}

# Fails with both numbers when value is off target by more than tolerance
proc agree {label value target tolerance} {
    if {abs($value / $target - 1.0) > $tolerance} {
        error [format "%s %.5g is %+.2f %% from %.5g" $label $value \
            [expr {100.0 * ($value / $target - 1.0)}] $target]
    }
    return ok
}

proc between {value a b} {
    set slack [expr {1e-12 * max(abs($a), abs($b))}]
    return [expr {$value >= min($a, $b) - $slack && $value <= max($a, $b) + $slack}]
}

# Densities in A/sqrt(Hz) of a white level per frequency plus k / f^af
proc synthetic {frequencies whites k af} {
    if {[llength $whites] == 1} {
        set whites [lrepeat [llength $frequencies] $whites]
    }
    lmap frequency $frequencies white $whites {
        expr {sqrt($white + $k / $frequency ** $af)}
    }
}

# ------------------------------------------------------------------------------
# Kit values
# ------------------------------------------------------------------------------

proc kit_file {name} {
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models $name]
}

# fnto of every .model card of one device type, by card name. The cards are
# global PSP models, so a card that carries L or W bin limits is refused.
proc kit_fnto {type} {
    set path [kit_file sg13g2_moslv_parm.lib]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set found [dict create]
    set card ""
    foreach line $lines {
        if {[regexp -nocase "^\\.model\\s+(sg13g2_lv_${type}_psp\\S*)\\s" $line -> card]} {
            continue
        }
        if {$card eq "" || ![regexp {^\s*\+} $line]} {
            set card ""
            continue
        }
        if {[regexp -nocase {\m(lmin|lmax|wmin|wmax)\s*=} $line -> key]} {
            error "$path: card $card has bin limit $key"
        }
        if {[regexp -nocase {\mfnto\s*=\s*([0-9.eE+-]+)} $line -> value]} {
            dict set found $card $value
        }
    }
    if {[dict size $found] == 0} {
        error "$path: no fnto on a sg13g2_lv_${type}_psp card"
    }
    return $found
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

test noise-deck-corner-lines {the deck takes process, temp and vdd of the corner} -body {
    set lines [split [orpine::noise::deck [settings ss_hot] nmos] \n]
    list [lindex $lines 0] \
        [llength [lsearch -all -regexp $lines {^\.lib\s+\S*cornerMOSlv\.lib\s+mos_ss$}]] \
        [lsearch -inline -regexp $lines {^\.temp}] \
        [lsearch -inline -regexp $lines {^\.param\s+vdd\M}]
} -result {{drain current noise of sg13_lv_nmos over L, VSB, VDS and VGS} 1 {.temp 125} {.param vdd  = 1.08}}

test noise-deck-bad-type {a type other than nmos or pmos is refused} -body {
    orpine::noise::deck [settings tt] cmos
} -returnCodes error -result {unknown device type "cmos", expected one of: nmos, pmos}

test noise-deck-no-temp {settings without temp are refused} -body {
    orpine::noise::deck [dict remove [settings tt] temp] nmos
} -returnCodes error -result {corner settings lack temp}

test noise-deck-below-zero {a corner below absolute zero is refused before ngspice} -body {
    orpine::noise::deck [dict replace [settings tt] temp -273.16] nmos
} -returnCodes error -result {temperature -273.16 C is below absolute zero}

test noise-deck-bad-process {the made-up kit corner nokit is refused} -body {
    orpine::noise::deck [dict replace [settings tt] process nokit] nmos
} -returnCodes error -result {unknown MOS process corner "nokit"}

# ------------------------------------------------------------------------------
# Tables of two corners
# ------------------------------------------------------------------------------

foreach corner $corners {
    foreach type {nmos pmos} {
        test noise-build-$corner-$type "the $corner $type table is built and read back" -body {
            build $corner $type
            set table $tables($corner,$type)

            # Every curve starts 0.2 V below the VTH of its first row within
            # 10 mV (the pmos VTH moves by a few mV with VGS) and ends at vdd.
            set starts {}
            set ends {}
            foreach l $orpine::noise::lengths {
                foreach vds $orpine::noise::drains {
                    foreach vsb [dict get $orpine::noise::bulks $type] {
                        set points [curve $table $l $vds $vsb]
                        set first [lindex $points 0]
                        lappend starts [expr {abs([dict get $first vgs] + 0.2 - [dict get $first vth]) < 0.01}]
                        lappend ends [expr {abs([dict get [lindex $points end] vgs] \
                            - [dict get [settings $corner] vdd]) < 1e-5}]
                    }
                }
            }
            list [dict get $table kind] [dict get $table type] [dict get $table corner] \
                [llength [dict get $table rows]] [lsort -unique $starts] [lsort -unique $ends]
        } -result [list noise_$type $type $corner [dict get {nmos 5280 pmos 1320} $type] 1 1]
    }
    if {[info exists seconds($corner,nmos)] && [info exists seconds($corner,pmos)]} {
        puts [format "noise %s run: nmos %.2f s, pmos %.2f s" $corner \
            $seconds($corner,nmos) $seconds($corner,pmos)]
    }
}

test noise-build-other-type {the tt nmos table read as pmos is refused} -body {
    orpine::noise::read [file join $runs tt noise_nmos.csv] pmos
} -returnCodes error -match glob -result {*noise_nmos.csv: holds a noise_nmos table, not noise_pmos}

test noise-build-hash {the table carries the hash of its deck} -body {
    string equal [dict get $tables(tt,nmos) hash] \
        [orpine::tables::content_hash [orpine::noise::deck [settings tt] nmos]]
} -result 1

# ------------------------------------------------------------------------------
# Second source: gamma at one point
# ------------------------------------------------------------------------------

# One moderate-inversion point per type at L 2.7 um, VDS 0.3 V, the table
# row nearest VGS 0.3 V (nmos) or 0.45 V (pmos), run through decks of their
# own. The density is read at 10 MHz, on the plateau above the flicker corner
# of both points. The same deck reads the density at the flicker corner of
# the table row, where the flicker part equals the white part, so the power
# density there must be twice the white one.
set point_vgs [dict create]
foreach {type vgs} {nmos 0.3 pmos 0.45} {
    if {[info exists tables(tt,$type)]} {
        dict set point_vgs $type [nearest $tables(tt,$type) 2.7 0.3 $vgs]
    }
}

foreach type {nmos pmos} {
    test noise-point-$type "$type gamma by hand at one point agrees with the table within 2 %" -body {
        set vgs [dict get $point_vgs $type]
        set fcorner [dict get [row $tables(tt,$type) 2.7 0.3 $vgs] fcorner]
        set figures [point_run $type $vgs $fcorner point_$type]
        set ::point_figures($type) [list $fcorner $figures]
        dict with figures {}

        # The deck reads the drain current through 1 kohm.
        set current [expr {$density / 1e3}]
        set hand [expr {$current ** 2 / (4.0 * $boltzmann * (27 + $kelvin) * $gm_op)}]
        set table [dict get [row $tables(tt,$type) 2.7 0.3 $vgs] gamma]
        set ::point_gamma($type) [list $hand $table]
        puts [format "noise tt %s L 2.7 um, VDS 0.3 V, VGS %s V: gm %.5g S, ID %.5g A,\
            density %.5g A/sqrt(Hz) at %.3g Hz, gamma %.4f by hand, %.4f by table" \
            $type $vgs $gm_op $id_op $current $point_frequency $hand $table]
        agree "$type table gamma" $table $hand 0.02
    } -result ok
}

# Power density at the table's flicker corner over the white power density
proc corner_ratio {figures} {
    expr {([dict get $figures corner_density] / [dict get $figures density]) ** 2}
}

foreach type {nmos pmos} {
    test noise-corner-$type "$type density at the table's flicker corner is twice the white one within 5 %" -body {
        lassign $point_figures($type) fcorner figures
        set ratio [corner_ratio $figures]
        puts [format "noise tt %s L 2.7 um, VDS 0.3 V: flicker corner %.5g Hz by table,\
            power density there %.4f of the white one" $type $fcorner $ratio]
        agree "$type power ratio at the flicker corner" $ratio 2.0 0.05
    } -result ok
}

test noise-corner-doubled {at twice the table's flicker corner the ratio check fails} -body {
    lassign $point_figures(nmos) fcorner
    set figures [point_run nmos [dict get $point_vgs nmos] [expr {2.0 * $fcorner}] point_doubled]
    agree "nmos power ratio at the flicker corner" [corner_ratio $figures] 2.0 0.05
} -returnCodes error -match glob -result {nmos power ratio at the flicker corner * is -2*% from 2}

test noise-corner-halved {at half the table's flicker corner the ratio check fails} -body {
    lassign $point_figures(pmos) fcorner
    set figures [point_run pmos [dict get $point_vgs pmos] [expr {0.5 * $fcorner}] point_halved]
    agree "pmos power ratio at the flicker corner" [corner_ratio $figures] 2.0 0.05
} -returnCodes error -match glob -result {pmos power ratio at the flicker corner * is +4*% from 2}

test noise-point-factor-two {a gamma twice the hand value fails the comparison} -body {
    lassign $point_gamma(nmos) by_hand by_table
    agree "nmos table gamma" [expr {2.0 * $by_table}] $by_hand 0.02
} -returnCodes error -match glob -result {nmos table gamma * is +9*% from *}

test noise-point-factor-half {a gamma half the hand value fails the comparison} -body {
    lassign $point_gamma(pmos) by_hand by_table
    agree "pmos table gamma" [expr {0.5 * $by_table}] $by_hand 0.02
} -returnCodes error -match glob -result {pmos table gamma * is -5*% from *}

# ------------------------------------------------------------------------------
# Second source: weak inversion
# ------------------------------------------------------------------------------

# In deep weak inversion the white density is fnto 2 q ID, so gamma is
# fnto n / 2 with n = 1 / ((gm/ID) kT/q). The kit sets fnto 1.85 for the
# pmos against 1.0 for the nmos, so the pmos gamma sits near 1.1 there. PSP
# takes the density from its own charge model, so the first row of the curve
# at L 2.7 um and VDS 0.3 V, 0.2 V below VTH, is held to fnto n / 2 within
# 5 %. The nmos gamma against the pmos fnto is about 46 % off.
foreach type {nmos pmos} {
    test noise-weak-fnto-$type "the $type fnto cards of the kit agree" -body {
        set cards [kit_fnto $type]
        set values [lsort -unique -real [dict values $cards]]
        set ::fnto($type) [lindex $values 0]
        puts "noise kit $type fnto: $cards"
        llength $values
    } -result 1

    test noise-weak-$type "$type gamma 0.2 V below VTH is fnto n / 2 within 5 %" -body {
        set point [lindex [curve $tables(tt,$type) 2.7 0.3] 0]
        set thermal [expr {$boltzmann * (27 + $kelvin) / $charge}]
        set n [expr {1.0 / ([dict get $point gm_id] * $thermal)}]
        set expected [expr {$fnto($type) * $n / 2.0}]
        puts [format "noise tt %s L 2.7 um, VDS 0.3 V, VGS %.4g V: gm/ID %.2f, n %.4f,\
            fnto %s, fnto n/2 %.4f, table gamma %.4f (%+.1f %%)" $type \
            [dict get $point vgs] [dict get $point gm_id] $n $fnto($type) $expected [dict get $point gamma] \
            [expr {100.0 * ([dict get $point gamma] / $expected - 1.0)}]]
        agree "$type gamma" [dict get $point gamma] $expected 0.05
    } -result ok
}

test noise-weak-swapped {the nmos gamma against the pmos fnto fails} -body {
    set point [lindex [curve $tables(tt,nmos) 2.7 0.3] 0]
    set n [expr {1.0 / ([dict get $point gm_id] * $boltzmann * (27 + $kelvin) / $charge)}]
    agree "nmos gamma" [dict get $point gamma] [expr {$fnto(pmos) * $n / 2.0}] 0.05
} -returnCodes error -match glob -result {nmos gamma * is -4*% from *}

# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

# Decade grid from 1 Hz, band 10 kHz to 10 MHz, white 1e-24 A^2/Hz, corner
# 1 kHz at af 0.9.
set frequencies {1 10 100 1e3 1e4 1e5 1e6 1e7}
set white_power 1e-24
set af          0.9
set k           [expr {$white_power * 1e3 ** $af}]

test noise-fit-known {a synthetic spectrum gives back its white level, K and af} -body {
    set result [orpine::noise::fit $frequencies [synthetic $frequencies $white_power $k $af] 1e4 1e7]
    list [agree white [dict get $result white] 1e-12 1e-9] \
        [agree K [dict get $result flicker] $k 1e-9] \
        [agree af [dict get $result af] $af 1e-9] \
        [agree fcorner [dict get $result fcorner] 1e3 1e-9]
} -result {ok ok ok ok}

# The least white point first in the band, then last
set band_cases {
    least-first {1.0 1.0 1.0 1.0 1.0 1.01 1.02 1.03}
    least-last  {1.0 1.0 1.0 1.0 1.03 1.02 1.01 1.0}
}
foreach {name scales} $band_cases {
    test noise-fit-$name "the white level is the least band point, $name" -body {
        set whites [lmap scale $scales {expr {$scale * $white_power}}]
        set result [orpine::noise::fit $frequencies [synthetic $frequencies $whites $k $af] 1e4 1e7]
        agree white [dict get $result white] 1e-12 1e-9
    } -result ok
}

set flatness_cases {
    flat-first-pass {1.0 1.0 1.0 1.0 1.0 1.029 1.05 1.06}   ok
    flat-first-fail {1.0 1.0 1.0 1.0 1.0 1.031 1.05 1.06}   {no white plateau * 3.1 % below the next}
    flat-last-pass  {1.0 1.0 1.0 1.0 1.06 1.05 1.029 1.0}   ok
    flat-last-fail  {1.0 1.0 1.0 1.0 1.06 1.05 1.031 1.0}   {no white plateau * 3.1 % below the next}
}
foreach {name scales result} $flatness_cases {
    test noise-fit-$name "the band point next to the least 2.9 % or 3.1 % above it, $name" -body {
        set whites [lmap scale $scales {expr {$scale * $white_power}}]
        set spectrum [synthetic $frequencies $whites $k $af]
        catch {agree white [dict get [orpine::noise::fit $frequencies $spectrum 1e4 1e7] white] 1e-12 1e-9} message
        set message
    } -match glob -result $result
}

test noise-fit-flicker-short {a flicker part of 0.099 of white at 1 Hz fails} -body {
    set spectrum [synthetic $frequencies $white_power [expr {0.099 * $white_power}] $af]
    orpine::noise::fit $frequencies $spectrum 1e4 1e7
} -returnCodes error -result {flicker part at 1 Hz is 0.099 of the white part, less than 0.1}

test noise-fit-flicker-enough {a flicker part of 0.101 of white at 1 Hz passes} -body {
    set spectrum [synthetic $frequencies $white_power [expr {0.101 * $white_power}] $af]
    agree white [dict get [orpine::noise::fit $frequencies $spectrum 1e4 1e7] white] 1e-12 1e-9
} -result ok

test noise-fit-two-points {a spectrum of two points fails} -body {
    orpine::noise::fit {1 10} {1e-11 4e-12} 1e4 1e7
} -returnCodes error -result {spectrum holds 2 points, needs at least 3}

test noise-fit-frequency-repeated {a frequency equal to the one before fails} -body {
    orpine::noise::fit {1 10 10 1e4 1e5} [synthetic {1 10 10 1e4 1e5} $white_power $k $af] 1e4 1e7
} -returnCodes error -result {frequencies not strictly increasing at 10.0 Hz}

test noise-fit-frequency-falling {a frequency below the one before fails} -body {
    orpine::noise::fit {1 100 10 1e4 1e5} [synthetic {1 100 10 1e4 1e5} $white_power $k $af] 1e4 1e7
} -returnCodes error -result {frequencies not strictly increasing at 10.0 Hz}

test noise-fit-negative-density {a negative density fails} -body {
    set spectrum [lreplace [synthetic $frequencies $white_power $k $af] 5 5 -1e-12]
    orpine::noise::fit $frequencies $spectrum 1e4 1e7
} -returnCodes error -result {density -1e-12 at 100000.0 Hz is not positive}

test noise-fit-nan-density {a nan density fails} -body {
    set spectrum [lreplace [synthetic $frequencies $white_power $k $af] 2 2 nan]
    orpine::noise::fit $frequencies $spectrum 1e4 1e7
} -returnCodes error -result {density at 100.0 Hz "nan" is not a number}

# ------------------------------------------------------------------------------
# Gamma
# ------------------------------------------------------------------------------

# 2 pA/sqrt(Hz), 1 mS, 300 K: 4e-24 / (4 * 1.380649e-23 * 300 * 1e-3)
test noise-gamma-hand {gamma from hand numbers} -body {
    agree gamma [orpine::noise::gamma 2e-12 1e-3 26.85] 0.241432350534 1e-9
} -result ok

test noise-gamma-hot {gamma falls with the temperature as 1 / T} -body {
    agree gamma [orpine::noise::gamma 2e-12 1e-3 126.85] [expr {0.241432350534 * 300 / 400}] 1e-9
} -result ok

test noise-gamma-below-zero {a temperature just below absolute zero fails} -body {
    orpine::noise::gamma 2e-12 1e-3 -273.16
} -returnCodes error -result {temperature -273.16 C is below absolute zero}

test noise-gamma-at-zero {a temperature of 0 K fails} -body {
    orpine::noise::gamma 2e-12 1e-3 -273.15
} -returnCodes error -result {temperature -273.15 C is below absolute zero}

test noise-gamma-just-above-zero {a temperature just above 0 K passes} -body {
    expr {[orpine::noise::gamma 2e-12 1e-3 -273.14] > 0}
} -result 1

test noise-gamma-negative-gm {a negative gm fails} -body {
    orpine::noise::gamma 2e-12 -1e-3 27
} -returnCodes error -result {gm -1e-3 is not positive}

# ------------------------------------------------------------------------------
# Lookup on the tt table
# ------------------------------------------------------------------------------

set edge_cases {
    l-below    {15 0.129 0.3}       {L 0.129 um lies outside the table, 0.13 to 10* um}
    l-above    {15 10.01 0.3}       {L 10.01 um lies outside the table, 0.13 to 10* um}
    vds-below  {15 2.7 0.099}       {VDS 0.099 V lies outside the table, 0.1 to 0.9 V}
    vds-above  {15 2.7 0.901}       {VDS 0.901 V lies outside the table, 0.1 to 0.9 V}
    vsb-below  {15 2.7 0.3 -0.001}  {VSB -0.001 V lies outside the table, 0* to 0.6 V}
    vsb-above  {15 2.7 0.3 0.601}   {VSB 0.601 V lies outside the table, 0* to 0.6 V}
    gm-id-bad  {15x 2.7 0.3}        {gm/ID "15x" is not a number}
    vsb-bad    {15 2.7 0.3 0.4x}    {VSB "0.4x" is not a number}
}
foreach {name arguments message} $edge_cases {
    test noise-lookup-$name "lookup refuses $name" -body {
        orpine::noise::lookup $tables(tt,nmos) {*}$arguments
    } -returnCodes error -match glob -result $message
}

# The nmos curve at L 2.7 um, VDS 0.3 V peaks at its first VGS, the pmos
# curve at its second.
foreach type {nmos pmos} {
    test noise-lookup-above-peak-$type "$type gm/ID just above the peak fails" -body {
        set branch [orpine::noise::Branch $tables(tt,$type) 2.7 0.3]
        orpine::noise::lookup $tables(tt,$type) [expr {1.001 * [lindex $branch 0 0]}] 2.7 0.3
    } -returnCodes error -match glob -result {gm/ID * lies outside the falling branch at L 2.7 um, VDS 0.3 V, VSB 0 V *}

    test noise-lookup-at-peak-$type "$type gm/ID at the peak is found" -body {
        set branch [orpine::noise::Branch $tables(tt,$type) 2.7 0.3]
        set point [orpine::noise::lookup $tables(tt,$type) [lindex $branch 0 0] 2.7 0.3]
        expr {[dict get $point vgs] == [lindex $branch 0 3]}
    } -result 1

    test noise-lookup-below-end-$type "$type gm/ID just below the falling branch fails" -body {
        set branch [orpine::noise::Branch $tables(tt,$type) 2.7 0.3]
        orpine::noise::lookup $tables(tt,$type) [expr {0.999 * [lindex $branch end 0]}] 2.7 0.3
    } -returnCodes error -match glob -result {gm/ID * lies outside the falling branch at L 2.7 um, VDS 0.3 V, VSB 0 V *}
}

test noise-lookup-pmos-vsb {the pmos table has VSB 0 only and refuses 0.1 V} -body {
    orpine::noise::lookup $tables(tt,pmos) 15 2.7 0.3 0.1
} -returnCodes error -match glob -result {VSB 0.1 V lies outside the table, 0* to 0* V}

test noise-lookup-vsb-gamma {the nmos gamma at gm/ID 18 falls from VSB 0 to 0.4 V, as n does} -body {
    set gammas [lmap vsb {0 0.2 0.4} {dict get [orpine::noise::lookup $tables(tt,nmos) 18 2.7 0.3 $vsb] gamma}]
    puts [format "noise tt nmos L 2.7 um, VDS 0.3 V, gm/ID 18: gamma %.4f, %.4f, %.4f at VSB 0, 0.2, 0.4 V" {*}$gammas]
    expr {$gammas eq [lsort -real -decreasing -unique $gammas]}
} -result 1

test noise-lookup-peak-second {the pmos peak lies at the second VGS} -body {
    set branch [orpine::noise::Branch $tables(tt,pmos) 2.7 0.3]
    expr {[lindex $branch 0 3] == [dict get [lindex [curve $tables(tt,pmos) 2.7 0.3] 1] vgs]}
} -result 1

test noise-lookup-rising-part {a pmos gm/ID also met below the peak is taken above it} -body {
    set first [lindex [curve $tables(tt,pmos) 2.7 0.3] 0]
    set branch [orpine::noise::Branch $tables(tt,pmos) 2.7 0.3]
    set gm_id [expr {([dict get $first gm_id] + [lindex $branch 0 0]) / 2}]
    expr {[dict get [orpine::noise::lookup $tables(tt,pmos) $gm_id 2.7 0.3] vgs] > [lindex $branch 0 3]}
} -result 1

# The gm/ID case takes two neighbouring rows of the falling branch.
if {[info exists tables(tt,nmos)]} {
    set branch [orpine::noise::Branch $tables(tt,nmos) 2.7 0.3]
    set high_gm_id [lindex $branch 4 0]
    set low_gm_id  [lindex $branch 5 0]
} else {
    lassign {16 13} high_gm_id low_gm_id
}
set between_cases [list \
    l     {15 2.85 0.3} {15 2.7 0.3} {15 3 0.3} \
    vds   {15 2.7 0.4} {15 2.7 0.3} {15 2.7 0.45} \
    vsb   {15 2.7 0.3 0.1} {15 2.7 0.3 0} {15 2.7 0.3 0.2} \
    gm-id [list [expr {($high_gm_id + $low_gm_id) / 2}] 2.7 0.3] \
          [list $high_gm_id 2.7 0.3] [list $low_gm_id 2.7 0.3]]
foreach {name middle low high} $between_cases {
    test noise-lookup-between-$name "gamma and fcorner between two grid points in $name lie between them" -body {
        set table $tables(tt,nmos)
        set point [orpine::noise::lookup $table {*}$middle]
        set a [orpine::noise::lookup $table {*}$low]
        set b [orpine::noise::lookup $table {*}$high]
        lmap name {gamma fcorner} {
            between [dict get $point $name] [dict get $a $name] [dict get $b $name]
        }
    } -result {1 1}
}

test noise-lookup-branches {every curve of the grid has its falling branch indexed at read time} -body {
    lmap type {nmos pmos} {
        set bulks [dict get $orpine::noise::bulks $type]
        list [expr {[llength [dict get $tables(tt,$type) branches]] == [llength $orpine::noise::lengths]
                * [llength $orpine::noise::drains] * [llength $bulks]}] \
            [expr {[dict get $tables(tt,$type) axes vsb] == [lmap vsb $bulks {expr {double($vsb)}}]}]
    }
} -result {{1 1} {1 1}}

test noise-lookup-branch-off-grid {a branch off the grid is refused} -body {
    orpine::noise::Branch $tables(tt,nmos) 2.5 0.3
} -returnCodes error -match glob -result {*noise_nmos.csv: no curve at L 2.5 um, VDS 0.3 V, VSB 0 V}

test noise-lookup-not-a-table {a dict without the index is refused} -body {
    orpine::noise::lookup [dict create rows {} columns {}] 15 2.7 0.3
} -returnCodes error -result {not a noise table}

# ID/W against a gate sweep of one device at L 5 um, between the grid lengths
# 4 and 6 um, at the pair's gm/ID. The interpolation between two gate rows of
# 50 mV costs about 1 % at every length, a straight line in log(L) through
# ID/W 2 % more.
test noise-lookup-length-id-w {the tt nmos ID/W at L 5 um lies within 1.5 % of a gate sweep} -body {
    set table $tables(tt,nmos)
    set point [orpine::noise::lookup $table 18 5 0.3 0.4]
    set found [orpine::gmid::operating_point [settings tt] nmos 5e-6 0.3 0.4 18 \
        [dict get $point vgs] [file join $runs length_5um]]
    set id_w [expr {[dict get $found id] / $orpine::noise::width}]
    set fraction [expr {log(5 / 4.0) / log(6 / 4.0)}]
    set linear [expr {(1 - $fraction) * [dict get [orpine::noise::lookup $table 18 4 0.3 0.4] id_w]
        + $fraction * [dict get [orpine::noise::lookup $table 18 6 0.3 0.4] id_w]}]
    set error [expr {[dict get $point id_w] / $id_w - 1}]
    set linear_error [expr {$linear / $id_w - 1}]
    puts [format "noise tt nmos L 5 um, VDS 0.3 V, VSB 0.4 V, gm/ID 18: ID/W %+.3f %%,\
        VGS %+.2f mV against the sweep; straight ID/W %+.3f %%" [expr {100 * $error}] \
        [expr {1e3 * ([dict get $point vgs] - [dict get $found vgs])}] [expr {100 * $linear_error}]]
    list [expr {abs($error) < 0.015}] [expr {abs($linear_error) < 0.015}]
} -result {1 0}

test noise-lookup-on-grid {a grid point returns its row} -body {
    set point [lindex [curve $tables(tt,nmos) 2.7 0.3] 5]
    set found [orpine::noise::lookup $tables(tt,nmos) [dict get $point gm_id] 2.7 0.3]
    list [agree gamma [dict get $found gamma] [dict get $point gamma] 1e-12] \
        [agree fcorner [dict get $found fcorner] [dict get $point fcorner] 1e-12] \
        [agree vgs [dict get $found vgs] [dict get $point vgs] 1e-12]
} -result {ok ok ok}

# ------------------------------------------------------------------------------
# Hand-made table
# ------------------------------------------------------------------------------

# L 1 um peaks at the first VGS (25), L 4 um at the second (26 after 20).
test noise-valid-read {the hand-made table is read} -body {
    set table [orpine::noise::read [file join $cases valid_nmos.csv]]
    list [dict get $table type] [dict get $table corner] [llength [dict get $table rows]]
} -result {nmos tt 16}

set peak_cases {
    first  1 25 0.1
    second 4 26 0.2
}
foreach {name l peak vgs} $peak_cases {
    test noise-valid-peak-$name "the gm/ID peak at L $l um is found at VGS $vgs" -body {
        set table [orpine::noise::read [file join $cases valid_nmos.csv]]
        list [dict get [orpine::noise::lookup $table $peak $l 0.3] vgs] \
            [catch {orpine::noise::lookup $table [expr {$peak + 0.01}] $l 0.3}]
    } -result [list $vgs 1]
}

test noise-valid-log-length {L 2.5 um lies log(2.5) / log(4) of the way from 1 um to 4 um} -body {
    set table [orpine::noise::read [file join $cases valid_nmos.csv]]
    set fraction [expr {log(2.5) / log(4.0)}]
    set low  [dict get [orpine::noise::lookup $table 16 1 0.3] gamma]
    set high [dict get [orpine::noise::lookup $table 16 4 0.3] gamma]
    agree gamma [dict get [orpine::noise::lookup $table 16 2.5 0.3] gamma] \
        [expr {$low + $fraction * ($high - $low)}] 1e-12
} -result ok

test noise-valid-edge-tolerance {a VSB 3e-10 V past the table's last value is taken as on it} -body {
    set table $tables(tt,nmos)
    expr {[dict get [orpine::noise::lookup $table 18 2.7 0.3 0.6000000003] gamma]
        == [dict get [orpine::noise::lookup $table 18 2.7 0.3 0.6] gamma]}
} -result 1

test noise-valid-peak-tie {two equal greatest gm/ID points start the branch at the later one} -body {
    set table [orpine::noise::read [file join $cases peak_tie.csv]]
    format %.4f [dict get [orpine::noise::lookup $table 18 1 0.3] vgs]
} -result 0.2538

test noise-valid-rising {gm/ID 22 at L 4 um, also met below the peak, is taken above it} -body {
    set table [orpine::noise::read [file join $cases valid_nmos.csv]]
    format %.4f [dict get [orpine::noise::lookup $table 22 4 0.3] vgs]
} -result 0.2333

test noise-valid-exact {a point between all grid values comes out of the hand interpolation} -body {
    set table [orpine::noise::read [file join $cases valid_nmos.csv]]
    set point [orpine::noise::lookup $table 16 2 0.45]

    # gm/ID 16 lies halfway from 20 to 12 at L 1 um and ten twelfths from 26
    # to 14 at L 4 um. L 2 um is halfway in log(L), and VDS halfway.
    set l1_gamma [expr {(0.75 + 0.85) / 2}]
    set l4_gamma [expr {((0.65 + 10.0 / 12 * 0.1) + (0.75 + 10.0 / 12 * 0.1)) / 2}]
    set l1_log [expr {(log(sqrt(4000 * 16000.0)) + log(sqrt(8000 * 32000.0))) / 2}]
    set l4_log [expr {(log(2000) + 10.0 / 12 * log(4) + log(4000) + 10.0 / 12 * log(4)) / 2}]
    list [agree gamma [dict get $point gamma] [expr {($l1_gamma + $l4_gamma) / 2}] 1e-12] \
        [agree fcorner [dict get $point fcorner] [expr {exp(($l1_log + $l4_log) / 2)}] 1e-12]
} -result {ok ok}

# ------------------------------------------------------------------------------
# Table files
# ------------------------------------------------------------------------------

set file_cases {
    garbled_line.csv   {*garbled_line.csv: line 7 has 8 fields, needs 14}
    no_end_line.csv    {*no_end_line.csv: truncated, no end line}
    end_count.csv      {*end_count.csv: truncated, 8 lines where the end line counts 17}
    other_kind.csv     {*other_kind.csv: holds a gmid_nmos table, not a noise table}
    missing_column.csv {*missing_column.csv: line 3: columns are "l,w,vds,vsb,vgs,id_w,gm_id,vth,ft,*", expected *}
    nan_field.csv      {*nan_field.csv: line 9: gamma "nan" is not a number}
    not_a_number.csv   {*not_a_number.csv: line 12: fcorner "4000O" is not a number}
    no_such_table.csv  {*no_such_table.csv: table not found}
    short_slice.csv    {*short_slice.csv: the curve at L 4 um, VDS 0.6 V, VSB 0* V holds 3 rows, the first holds 4}
    missing_slice.csv  {*missing_slice.csv: no curve at L 4 um, VDS 0.6 V, VSB 0* V}
}
foreach {file message} $file_cases {
    test noise-file-[file rootname $file] "reading $file fails naming the file" -body {
        orpine::noise::read [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

test noise-file-kind-type {a noise_nmos table read as pmos fails naming the file} -body {
    orpine::noise::read [file join $cases valid_nmos.csv] pmos
} -returnCodes error -match glob -result {*valid_nmos.csv: holds a noise_nmos table, not noise_pmos}

# ------------------------------------------------------------------------------
# Spectra files
# ------------------------------------------------------------------------------

test noise-spectra-good {a file of two points of three frequencies is read} -body {
    set points [orpine::noise::spectra [file join $cases spectra_good.txt]]
    list [llength $points] [dict get [lindex $points 1] vgs] \
        [dict get [lindex $points 1] frequencies]
} -result {2 0.2 {1.0 10.0 100.0}}

set spectra_cases {
    spectra_empty.txt      {spectra file *spectra_empty.txt is empty}
    spectra_letter.txt     {line 5 of *spectra_letter.txt holds "x", not a number}
    spectra_short_line.txt {line 2 of *spectra_short_line.txt has 10 fields, needs 11}
    spectra_moved.txt      {line 3 of *spectra_moved.txt changes the operating point inside a spectrum}
    spectra_blank_line.txt {line 3 of *spectra_blank_line.txt is empty}
    spectra_other_grid.txt {point 1 of *spectra_other_grid.txt has another frequency grid than point 0}
    no_such_spectra.txt    {spectra file *no_such_spectra.txt not found}
}
foreach {file message} $spectra_cases {
    test noise-[file rootname $file] "reading $file fails naming the file" -body {
        orpine::noise::spectra [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

# ------------------------------------------------------------------------------
# Runs that fail
# ------------------------------------------------------------------------------

test noise-run-no-figures {a run that prints no figure fails naming its folder} -body {
    set text [orpine::ngspice::prepare [file join $cases no_figures.sp] {}]
    orpine::ngspice::run $text [file join $runs no_figures] -name no_figures -expect points
} -returnCodes error -match glob -result {ngspice printed no figures (in *no_figures)}

test noise-run-no-spectra {the folder of that run holds no spectra file} -body {
    orpine::noise::spectra [file join $runs no_figures noise_spectra.txt]
} -returnCodes error -match glob -result {spectra file *no_figures*noise_spectra.txt not found}

# A length that is not a number stops the deck inside ngspice.
test noise-run-deck-fails {a noise run whose deck fails names its folder} -body {
    orpine::noise::run [dict replace [settings tt] lval x] nmos [file join $runs bad_deck]
} -returnCodes error -match glob -result {ngspice noise_nmos.sp exited with status 1 in *bad_deck}

test noise-run-log-no-temperature {a log without an analysis temperature fails} -body {
    orpine::ngspice::check_temperature [file join $cases log_no_temp.txt] 27
} -returnCodes error -match glob -result {*log_no_temp.txt reports no analysis temperature}

test noise-run-log-other-temperature {a log with an analysis at another temperature fails} -body {
    orpine::ngspice::check_temperature [file join $cases log_wrong_temp.txt] 27
} -returnCodes error -match glob -result {*log_wrong_temp.txt: analysis ran at 125.000000 C, the corner is at 27 C}

test noise-run-log-just-past {a later analysis 2 uK off the corner fails} -body {
    orpine::ngspice::check_temperature [file join $cases log_temp_just_past.txt] 27
} -returnCodes error -match glob -result {*log_temp_just_past.txt: analysis ran at 27.000002 C, the corner is at 27 C}

test noise-run-log-right {a log of every analysis at the corner passes} -body {
    orpine::ngspice::check_temperature [file join $cases log_temp_right.txt] 27
} -result {}

test noise-run-log-missing {a missing log fails} -body {
    orpine::ngspice::check_temperature [file join $cases no_such_log.txt] 27
} -returnCodes error -match glob -result {ngspice log *no_such_log.txt not found}

cleanupTests
