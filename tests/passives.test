# ------------------------------------------------------------------------------
# passives.test: cap_cmim, rppd and rhigh tables per corner
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::passives
package require orpine::tables
package require orpine::spec
package require orpine::equations

set cases [file join $root tests cases passives]
set runs  [file join $root build tests passives]
file mkdir $runs

set spec [orpine::spec::load [file join $root spec gmc_biquad.tcl]]
set pi   [expr {acos(-1.0)}]

proc close_to {value target tolerance} {
    return [expr {abs($value / $target - 1.0) <= $tolerance}]
}

proc show {label value {unit ""}} {
    puts [string trimright [format "    %-52s %.6g %s" $label $value $unit]]
}

# Fails with both numbers when value is off target by more than tolerance
proc near {label value target tolerance {unit ""}} {
    show "$label, simulated" $value $unit
    show "$label, kit" $target $unit
    if {![close_to $value $target $tolerance]} {
        error [format "%s %.6g is %+.3g %% from %.6g" $label $value \
            [expr {100.0 * ($value / $target - 1.0)}] $target]
    }
    return ok
}

# ------------------------------------------------------------------------------
# Kit values
# ------------------------------------------------------------------------------

proc kit_file {name} {
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models $name]
}

proc kit_lines {name} {
    set path [kit_file $name]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# Arithmetic of literals only, such as 0.9*1.5E-15
proc kit_number {text} {
    if {![regexp {^[0-9.eE*/+-]+$} $text]} {
        error "kit value \"$text\" is not a plain number"
    }
    return [expr double([string map {E e} $text])]
}

# .param values of one .LIB section of a corner file
proc lib_params {name section} {
    set params [dict create]
    set inside 0
    foreach line [kit_lines $name] {
        if {[regexp -nocase "^\\s*\\.lib\\s+$section\\s*\$" $line]} {
            set inside 1
        } elseif {[regexp -nocase "^\\s*\\.endl\\s+$section\\s*\$" $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$} $line -> key value]} {
            dict set params [string tolower $key] [kit_number $value]
        }
    }
    if {[dict size $params] == 0} {
        error "[kit_file $name]: no .param lines in section $section"
    }
    return $params
}

# name=value pairs of a card and its + lines, such as a .model card, with
# comments and parentheses left out
proc continued_values {name pattern} {
    set lines [kit_lines $name]
    set start [lsearch -regexp -nocase $lines $pattern]
    if {$start < 0} {
        error "[kit_file $name]: no line matches $pattern"
    }
    set values [dict create]
    foreach line [lrange $lines $start end] {
        if {$line ne [lindex $lines $start] && ![regexp {^\s*\+} $line]} {
            break
        }
        regsub {;.*$} $line {} line
        foreach {all key value} [regexp -all -inline {(\w+)\s*=\s*([^\s()]+)} $line] {
            dict set values [string tolower $key] $value
        }
    }
    return $values
}

# Corner parameters
set kit_cap [dict create]
set kit_res [dict create]
foreach corner {typ bcs wcs} {
    dict set kit_cap $corner [lib_params cornerCAP.lib cap_$corner]
    dict set kit_res $corner [lib_params cornerRES.lib res_$corner]
}

# cap_cmim passes w and l divided by sf, so CJ is per sf^2 and CJSW per sf
set cmim_model  [continued_values capacitors_mod.lib {^\.model\s+cmim_core\s}]
set cmim_subckt [continued_values capacitors_mod.lib {^\.param\s+sf\s*=}]
set cmim_sf     [kit_number [dict get $cmim_subckt sf]]
set cmim_cjsw   [expr {[kit_number [dict get $cmim_model cjsw]] / $cmim_sf}]

proc kit_area {corner} {
    return [expr {[dict get $::kit_cap $corner cap_carea] / $::cmim_sf ** 2}]
}

# Subcircuit parameter blocks follow their .subckt lines
proc subckt_params {resistor} {
    set lines [kit_lines resistors_mod.lib]
    set start [lsearch -regexp -nocase $lines "^\\.subckt\\s+$resistor\\s"]
    if {$start < 0} {
        error "[kit_file resistors_mod.lib]: no subcircuit $resistor"
    }
    set values [dict create]
    foreach line [lrange $lines $start+1 end] {
        if {![regexp -nocase {^\s*(\.param|\+)} $line]} {
            break
        }
        regsub {;.*$} $line {} line
        foreach {all key value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $line] {
            dict set values [string tolower $key] $value
        }
    }
    return $values
}

# Resistor models and subcircuits. The effective width is the subcircuit's
# weff offset plus the model's xw, which r3_cmc takes in um.
set resistor_models {rppd res_rppd rhigh rmod_rhigh}
set kit_resistor [dict create]
foreach {resistor model} $resistor_models {
    set card   [continued_values resistors_mod.lib "^\\.model\\s+$model\\s"]
    set params [subckt_params $resistor]
    if {![regexp {^w([-+][0-9.eE+-]+)$} [dict get $params weff] -> weff_offset]} {
        error "weff of $resistor is not w plus a number: [dict get $params weff]"
    }
    dict set kit_resistor $resistor model $card
    dict set kit_resistor $resistor delta_w \
        [expr {$weff_offset + 1e-6 * [kit_number [dict get $card xw]]}]
    dict set kit_resistor $resistor rzspec [kit_number [dict get $params rzspec]]
}

# Temperature factor 1 + tc1 dT + tc2 dT^2, missing coefficients zero. The
# r3_cmc cards set no tnom, so the default of ngspice, 27 C, applies to them.
set resistor_tnom 27.0
set cmim_tnom [kit_number [dict get $cmim_model tnom]]

proc tc_factor {card tc1 tc2 temp tnom} {
    set delta [expr {$temp - $tnom}]
    set first  [expr {[dict exists $card $tc1] ? [kit_number [dict get $card $tc1]] : 0.0}]
    set second [expr {[dict exists $card $tc2] ? [kit_number [dict get $card $tc2]] : 0.0}]
    return [expr {1.0 + $first * $delta + $second * $delta ** 2}]
}

# ------------------------------------------------------------------------------
# cap_cmim fit
# ------------------------------------------------------------------------------

set ca 1.5e-3
set cp 4e-11

proc unit_rows {sizes} {
    set rows {}
    foreach {width length} $sizes {
        set width  [expr {$width * 1e-6}]
        set length [expr {$length * 1e-6}]
        set area      [expr {$width * $length}]
        set perimeter [expr {2.0 * ($width + $length)}]
        lappend rows [list $area $perimeter [expr {$::ca * $area + $::cp * $perimeter}]]
    }
    return $rows
}

proc fit_values {units} {
    set fit [orpine::passives::fit_cap $units]
    return [list [close_to [dict get $fit area] $::ca 1e-12] \
        [close_to [dict get $fit perimeter] $::cp 1e-12] [expr {[dict get $fit residual] < 1e-12}]]
}

test fit-cap-three-units {three units of the deck return Ca and Cp} -body {
    fit_values [unit_rows $::orpine::passives::cap_units]
} -result {1 1 1}

test fit-cap-two-aspects {units of 10 x 10 and 20 x 80 return Ca and Cp} -body {
    lrange [fit_values [unit_rows {10 10 20 80}]] 0 1
} -result {1 1}

# Squares of two sizes have one aspect, but their area and perimeter columns
# stay independent (100, 400 against 40, 80), so the fit holds.
test fit-cap-two-squares {squares of 10 um and 20 um return Ca and Cp} -body {
    lrange [fit_values [unit_rows {10 10 20 20}]] 0 1
} -result {1 1}

test fit-cap-same-size {two units of one size and aspect are singular} -body {
    orpine::passives::fit_cap [unit_rows {10 10 10 10}]
} -returnCodes error -match glob -result {cap_cmim fit is singular*}

test fit-cap-same-ratio {10 x 10 and 6 x 30 share A/P = 2.5 um and are singular} -body {
    orpine::passives::fit_cap [unit_rows {10 10 6 30}]
} -returnCodes error -match glob -result {cap_cmim fit is singular*}

# Columns A = a (1, 1) and P = p (1 + d, 1 - d) give an independence of
# d^2 / (1 + d^2), placed 10 % either side of the limit.
proc near_singular {independence} {
    set d [expr {sqrt($independence / (1.0 - $independence))}]
    set rows {}
    foreach sign {1 -1} {
        set area 1e-10
        set perimeter [expr {4e-5 * (1.0 + $sign * $d)}]
        lappend rows [list $area $perimeter [expr {$::ca * $area + $::cp * $perimeter}]]
    }
    return $rows
}

test fit-cap-independence-above {independence 1.1e-6 passes, Ca and Cp to 1e-6} -body {
    set fit [orpine::passives::fit_cap [near_singular 1.1e-6]]
    list [close_to [dict get $fit area] $ca 1e-6] [close_to [dict get $fit perimeter] $cp 1e-6]
} -result {1 1}

test fit-cap-independence-below {independence 0.9e-6 fails} -body {
    orpine::passives::fit_cap [near_singular 0.9e-6]
} -returnCodes error -match glob -result {cap_cmim fit is singular*(9e-07 below 1e-06)}

# A residual along A x P, which is orthogonal to both columns, leaves Ca and
# Cp unchanged and sets the worst residual.
proc with_residual {target} {
    set rows [unit_rows $::orpine::passives::cap_units]
    lassign [lindex $rows 0] a1 p1
    lassign [lindex $rows 1] a2 p2
    lassign [lindex $rows 2] a3 p3
    set normal [list [expr {$a2 * $p3 - $a3 * $p2}] [expr {$a3 * $p1 - $a1 * $p3}] \
        [expr {$a1 * $p2 - $a2 * $p1}]]
    set largest 0.0
    foreach row $rows component $normal {
        set largest [expr {max($largest, abs($component) / [lindex $row 2])}]
    }
    set scale [expr {$target / $largest}]
    set result {}
    set worst 0.0
    foreach row $rows component $normal {
        lassign $row area perimeter capacitance
        set moved [expr {$capacitance + $scale * $component}]
        set worst [expr {max($worst, abs($scale * $component) / $moved)}]
        lappend result [list $area $perimeter $moved]
    }
    return [list $result $worst]
}

test fit-cap-residual-below {worst residual 0.99e-3 passes with Ca and Cp kept} -body {
    lassign [with_residual 0.99e-3] rows worst
    set fit [orpine::passives::fit_cap $rows]
    show "worst residual, set" $worst
    show "worst residual, fit" [dict get $fit residual]
    list [close_to [dict get $fit area] $ca 1e-9] [close_to [dict get $fit perimeter] $cp 1e-9] \
        [close_to [dict get $fit residual] $worst 1e-6]
} -result {1 1 1}

test fit-cap-residual-above {worst residual 1.01e-3 fails} -body {
    orpine::passives::fit_cap [lindex [with_residual 1.01e-3] 0]
} -returnCodes error -match glob -result {cap_cmim fit leaves a residual of 0.00101*, above 0.001}

test fit-cap-residual-reversed-below {units in reverse order, worst residual 0.99e-3 passes} -body {
    set fit [orpine::passives::fit_cap [lreverse [lindex [with_residual 0.99e-3] 0]]]
    list [close_to [dict get $fit area] $ca 1e-9] [close_to [dict get $fit perimeter] $cp 1e-9]
} -result {1 1}

test fit-cap-residual-reversed-above {units in reverse order, worst residual 1.01e-3 fails} -body {
    orpine::passives::fit_cap [lreverse [lindex [with_residual 1.01e-3] 0]]
} -returnCodes error -match glob -result {cap_cmim fit leaves a residual of 0.00101*, above 0.001}

test fit-cap-one-unit {one unit is too few} -body {
    orpine::passives::fit_cap [unit_rows {10 10}]
} -returnCodes error -result {cap_cmim fit needs at least 2 units, got 1}

test fit-cap-garbled {a letter in a capacitance fails} -body {
    orpine::passives::fit_cap {{1e-10 4e-5 1.5e-13} {1.6e-9 1.6e-4 2.4O64e-12}}
} -returnCodes error -result {capacitance of unit 2 "2.4O64e-12" is not a number}

test fit-cap-short-row {a unit without its capacitance fails} -body {
    orpine::passives::fit_cap {{1e-10 4e-5 1.5e-13} {1.6e-9 1.6e-4}}
} -returnCodes error -result {cap_cmim unit 2 has 2 values, needs area, perimeter and capacitance}

test fit-cap-zero-area {a unit of zero area fails} -body {
    orpine::passives::fit_cap {{1e-10 4e-5 1.5e-13} {0 1.6e-4 2.4e-12}}
} -returnCodes error -result {area of unit 2 0.0 is not positive}

# ------------------------------------------------------------------------------
# Resistor fit
# ------------------------------------------------------------------------------

# Bars of R = Rsh L / (W + dW) + 2 rz / W, rhigh-like values
proc bar_rows {sizes {sheet 1360.0} {delta_w -80e-9} {rz 80e-6}} {
    set rows {}
    foreach {width length} $sizes {
        set width  [expr {$width * 1e-6}]
        set length [expr {$length * 1e-6}]
        lappend rows [list $width $length \
            [expr {$sheet * $length / ($width + $delta_w) + 2.0 * $rz / $width}]]
    }
    return $rows
}

proc resistor_values {bars} {
    set fit [orpine::passives::fit_resistor $bars]
    return [list [close_to [dict get $fit sheet] 1360.0 1e-12] \
        [close_to [dict get $fit delta_w] -80e-9 1e-9] \
        [close_to [dict get $fit end] 80.0 1e-12] [expr {[dict get $fit width] == 1e-6}]]
}

test fit-resistor-narrow-first {bars of 1 um then 10 um return sheet, dW and end} -body {
    resistor_values [bar_rows {1 5 1 25 10 50 10 250}]
} -result {1 1 1 1}

test fit-resistor-wide-first {bars of 10 um then 1 um give the end at 1 um} -body {
    resistor_values [bar_rows {10 250 10 50 1 25 1 5}]
} -result {1 1 1 1}

test fit-resistor-one-width {four bars of one width fail} -body {
    orpine::passives::fit_resistor [bar_rows {1 5 1 25 1 50 1 250}]
} -returnCodes error -result {resistor fit needs bars of exactly 2 widths, got 1}

test fit-resistor-three-widths {bars of three widths fail} -body {
    orpine::passives::fit_resistor [bar_rows {1 5 1 25 10 50 5 250}]
} -returnCodes error -result {resistor fit needs bars of exactly 2 widths, got 3}

test fit-resistor-one-length {two bars of one length at a width fail} -body {
    orpine::passives::fit_resistor [bar_rows {1 5 1 5 10 50 10 250}]
} -returnCodes error -result {bars of width 1e-06 m have one length 5e-06 m, need two}

test fit-resistor-three-bars {three bars are too few} -body {
    orpine::passives::fit_resistor [bar_rows {1 5 1 25 10 50}]
} -returnCodes error -result {resistor fit needs 4 bars, got 3}

test fit-resistor-flat {equal resistance at both lengths fails} -body {
    orpine::passives::fit_resistor {{1e-6 5e-6 7000} {1e-6 25e-6 7000} {1e-5 5e-5 7000} {1e-5 2.5e-4 35000}}
} -returnCodes error -result {bars of width 1e-06 m give a resistance per length of 0 ohm/m, not positive}

test fit-resistor-falling {less resistance at the longer length fails} -body {
    orpine::passives::fit_resistor {{1e-6 5e-6 7000} {1e-6 25e-6 6999} {1e-5 5e-5 7000} {1e-5 2.5e-4 35000}}
} -returnCodes error -result {bars of width 1e-06 m give a resistance per length of -50000 ohm/m, not positive}

# The sheet resistance needs 1/slope to grow with width: equal slopes fail,
# a wide slope 1 ppm lower passes.
test fit-resistor-equal-slopes {equal resistance per length at both widths fails} -body {
    orpine::passives::fit_resistor {{1e-6 5e-6 7000} {1e-6 25e-6 35000} {1e-5 5e-6 7000} {1e-5 25e-6 35000}}
} -returnCodes error -match glob -result {resistor fit has no positive sheet resistance*}

test fit-resistor-slopes-apart {a wide slope 1 ppm lower gives a positive sheet} -body {
    set wide [expr {35000 - 28000e-6}]
    set fit [orpine::passives::fit_resistor [list {1e-6 5e-6 7000} {1e-6 25e-6 35000} \
        {1e-5 5e-6 7000} [list 1e-5 25e-6 $wide]]]
    expr {[dict get $fit sheet] > 0.0}
} -result 1

test fit-resistor-garbled {a letter in a resistance fails} -body {
    orpine::passives::fit_resistor {{1e-6 5e-6 7000} {1e-6 25e-6 3500O} {1e-5 5e-5 7000} {1e-5 2.5e-4 35000}}
} -returnCodes error -result {resistance of bar 2 "3500O" is not a number}

# ------------------------------------------------------------------------------
# Unit bench and deck
# ------------------------------------------------------------------------------

test unit-size-project {the project's unit is 10 um by 10 um} -body {
    lassign [orpine::passives::unit_size [file join $root benches cap_unit.sp]] width length
    list [expr {$width == 10e-6}] [expr {$length == 10e-6}]
} -result {1 1}

test unit-size-suffix {W=12.5u and l=0.02m read as 12.5 um and 20 um} -body {
    lassign [orpine::passives::unit_size [file join $cases unit_suffix.sp]] width length
    list [expr {$width == 12.5e-6}] [expr {$length == 20e-6}]
} -result {1 1}

foreach {name pattern} {
    unit_two       {*unit_two.sp: holds 2 cap_cmim instances, needs exactly 1}
    unit_none      {*unit_none.sp: holds 0 cap_cmim instances, needs exactly 1}
    unit_no_l      {*unit_no_l.sp: cap_cmim instance has no l}
    unit_bad_value {*unit_bad_value.sp: cap_cmim w "10x" is not a SPICE value}
    unit_zero      {*unit_zero.sp: cap_cmim w 0.0 is not positive}
    unit_multiplier {*unit_multiplier.sp: cap_cmim parameter m is not taken into the unit, only w and l are}
    unit_missing   {*unit_missing.sp: cap_cmim unit bench not found}
} {
    test unit-size-[string map {_ -} $name] "$name.sp fails naming the file" -body {
        orpine::passives::unit_size [file join $cases $name.sp]
    } -returnCodes error -match glob -result $pattern
}

set tt_settings [orpine::spec::corner_settings $spec tt]

test deck-settings {ss_hot sets the capacitor and resistor corners and 125 C} -body {
    set text [orpine::passives::deck [orpine::spec::corner_settings $spec ss_hot]]
    list [regexp -line {^\.lib cornerCAP\.lib cap_wcs$} $text] \
        [regexp -line {^\.lib cornerRES\.lib res_wcs$} $text] \
        [regexp -line {^\.temp 125$} $text] [regexp {cornerMOSlv} $text]
} -result {1 1 1 0}

test deck-title {the deck begins with its title line} -body {
    lindex [split [orpine::passives::deck $tt_settings] \n] 0
} -result {cap_cmim, rppd and rhigh at one corner}

test deck-unit {the unit of cap_unit.sp is in the deck} -body {
    regexp -line {^xunit\s+unit\s+0\s+cap_cmim w=10u l=10u$} [orpine::passives::deck $tt_settings]
} -result 1

test deck-process-ignored {process and vdd leave the deck unchanged} -body {
    expr {[orpine::passives::deck $tt_settings] eq
        [orpine::passives::deck [dict merge $tt_settings {process ff vdd 1.32}]]}
} -result 1

test deck-unknown-setting {an unknown setting fails} -body {
    orpine::passives::deck [dict merge $tt_settings {vtune 0.35}]
} -returnCodes error -result {unknown corner setting "vtune"}

test deck-missing-cap {settings without cap fail} -body {
    orpine::passives::deck [dict remove $tt_settings cap]
} -returnCodes error -result {corner settings have no cap}

test deck-bad-corner {an unknown capacitor corner fails} -body {
    orpine::passives::deck [dict merge $tt_settings {cap wcx}]
} -returnCodes error -result {unknown cap corner "wcx"}

test deck-bad-temp {a temperature with a letter fails} -body {
    orpine::passives::deck [dict merge $tt_settings {temp 2O}]
} -returnCodes error -result {temp "2O" is not a number}

test deck-not-dict {settings of odd length fail} -body {
    orpine::passives::deck {temp 27 res}
} -returnCodes error -result {corner settings "temp 27 res" are not a dict}

# ------------------------------------------------------------------------------
# Table files
# ------------------------------------------------------------------------------

test read-good {a hand-made table reads as 14 keys} -body {
    set values [orpine::passives::read [file join $cases good.tcl]]
    list [dict size $values] [expr {[dict get $values cmim_area] == 1.5e-3}] \
        [expr {[dict get $values rhigh_delta_w] == -8.00000081549e-08}]
} -result {14 1 1}

foreach {name pattern} {
    garbled_line     {*garbled_line.tcl: line 5 is not a key and a value: cmim_perimeter   4e-11 F/m}
    unbalanced_brace {*unbalanced_brace.tcl: line 11 is not a key and a value:*}
    truncated        {*truncated.tcl: truncated, no end line}
    end_count        {*end_count.tcl: truncated, 13 lines where the end line counts 14}
    missing_key      {*missing_key.tcl: no key rhigh_end}
    non_number       {*non_number.tcl: line 13: rhigh_sheet "1360.0O008767" is not a number}
    nan_value        {*nan_value.tcl: line 13: rhigh_sheet "nan" is not a number}
    hex_value        {*hex_value.tcl: line 9: rppd_sheet "0x104" is not a number}
    repeated_key     {*repeated_key.tcl: line 12 repeats key rppd_sheet}
    unknown_key      {*unknown_key.tcl: line 12 holds unknown key "rppd_length"}
    wrong_kind       {*wrong_kind.tcl: holds a gmid_nmos table, not passives}
    negative_area    {*negative_area.tcl: line 4: cmim_area -0.0015 is not positive}
    zero_sheet       {*zero_sheet.tcl: line 9: rppd_sheet 0 is not positive}
    negative_width   {*negative_width.tcl: line 16: rhigh_width -1e-06 is not positive}
    no_such_file     {*no_such_file.tcl: table not found}
} {
    test read-[string map {_ -} $name] "$name.tcl fails naming the file" -body {
        orpine::passives::read [file join $cases $name.tcl]
    } -returnCodes error -match glob -result $pattern
}

# ------------------------------------------------------------------------------
# Ratio
# ------------------------------------------------------------------------------

test ratio-larger-first {2.0 over 1.6 is 1.25} -body {
    orpine::passives::ratio {cmim_unit 2.0} {cmim_unit 1.6} cmim_unit
} -result 1.25

test ratio-smaller-first {1.6 over 2.0 is 0.8} -body {
    orpine::passives::ratio {cmim_unit 1.6} {cmim_unit 2.0} cmim_unit
} -result 0.8

test ratio-missing-first {a key missing in the first table fails} -body {
    orpine::passives::ratio {rppd_sheet 260} {cmim_unit 2.0} cmim_unit
} -returnCodes error -result {first table has no key cmim_unit}

test ratio-missing-second {a key missing in the second table fails} -body {
    orpine::passives::ratio {cmim_unit 2.0} {rppd_sheet 260} cmim_unit
} -returnCodes error -result {second table has no key cmim_unit}

test ratio-zero {a zero value fails} -body {
    orpine::passives::ratio {cmim_unit 2.0} {cmim_unit 0} cmim_unit
} -returnCodes error -result {cmim_unit of the second table 0.0 is not positive}

test ratio-garbled {a non-number fails} -body {
    orpine::passives::ratio {cmim_unit 2.O} {cmim_unit 1.6} cmim_unit
} -returnCodes error -result {cmim_unit of the first table "2.O" is not a number}

test ratio-not-dict {a table of odd length fails} -body {
    orpine::passives::ratio {cmim_unit} {cmim_unit 1.6} cmim_unit
} -returnCodes error -result {first table is not a dict}

# ------------------------------------------------------------------------------
# Corner runs
# ------------------------------------------------------------------------------

# The corners of the spec, and the wcs and bcs corners again at 27 C, where
# the kit's corner parameters apply without temperature coefficients.
set run_settings [dict create \
    tt      $tt_settings \
    ss_hot  [orpine::spec::corner_settings $spec ss_hot] \
    ff_cold [orpine::spec::corner_settings $spec ff_cold] \
    wcs_27  [dict merge [orpine::spec::corner_settings $spec ss_hot] {temp 27}] \
    bcs_27  [dict merge [orpine::spec::corner_settings $spec ff_cold] {temp 27}]]

set tables [dict create]

proc table {name} {
    if {![dict exists $::tables $name]} {
        error "no passives table of $name, its run failed"
    }
    return [dict get $::tables $name]
}

dict for {name settings} $run_settings {
    test run-$name "run at $name, write the table and read it back" -body {
        set folder [file join $runs $name]
        set started [clock milliseconds]
        set body [orpine::passives::run $settings [file join $folder run]]
        set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        show "run time of $name" $seconds s
        set hash [orpine::tables::content_hash [orpine::passives::deck $settings]]
        set path [orpine::tables::write [file join $folder passives.tcl] passives $name $hash $body]
        set values [orpine::passives::read $path]
        dict for {key value} $values {
            show "$name $key" $value
        }
        dict set ::tables $name $values
        list [dict size $values] [expr {[dict get $values temp] == [dict get $settings temp]}] \
            [expr {[orpine::tables::header_hash $path] eq $hash}]
    } -result {14 1 1}
}

# ------------------------------------------------------------------------------
# Nominal values at 27 C
# ------------------------------------------------------------------------------

test nominal-cmim-area {cap_cmim per area at tt against the kit's CJ} -body {
    near "cmim_area at tt" [dict get [table tt] cmim_area] [kit_area typ] 0.02 F/m^2
} -result ok

test nominal-cmim-perimeter {cap_cmim per perimeter at tt against the kit's CJSW} -body {
    near "cmim_perimeter at tt" [dict get [table tt] cmim_perimeter] $cmim_cjsw 0.02 F/m
} -result ok

test nominal-cmim-unit {the 10 um unit at tt against CJ and CJSW of the kit} -body {
    lassign [orpine::passives::unit_size [file join $root benches cap_unit.sp]] width length
    set kit [expr {[kit_area typ] * $width * $length + $cmim_cjsw * 2.0 * ($width + $length)}]
    near "cmim_unit at tt" [dict get [table tt] cmim_unit] $kit 0.02 F
} -result ok

foreach {resistor model} $resistor_models {
    test nominal-$resistor-sheet "$resistor sheet resistance at tt against rsh_$resistor" -body {
        near "${resistor}_sheet at tt" [dict get [table tt] ${resistor}_sheet] \
            [dict get $kit_res typ rsh_$resistor] 0.02 ohm
    } -result ok

    test nominal-$resistor-end "$resistor end resistance at tt against rzspec / w" -body {
        set values [table tt]
        near "${resistor}_end at tt" [dict get $values ${resistor}_end] \
            [expr {[dict get $kit_resistor $resistor rzspec] / [dict get $values ${resistor}_width]}] \
            0.02 ohm
    } -result ok

    test nominal-$resistor-delta-w "$resistor width offset against weff and xw" -body {
        near "${resistor}_delta_w at tt" [dict get [table tt] ${resistor}_delta_w] \
            [dict get $kit_resistor $resistor delta_w] 0.02 m
    } -result ok
}

# ------------------------------------------------------------------------------
# Corner ratios at 27 C
# ------------------------------------------------------------------------------

# cap_carea scales the area term only. CJSW has no corner parameter, so the
# perimeter term and the unit ratio move less than cap_carea does.
foreach {corner run sense} {wcs wcs_27 above bcs bcs_27 below} {
    test ratio-cmim-area-$corner "cmim_area $corner over typ against cap_carea" -body {
        set value [orpine::passives::ratio [table $run] [table tt] cmim_area]
        set kit [expr {[kit_area $corner] / [kit_area typ]}]
        near "cmim_area $corner/typ" $value $kit 0.002
        expr {$sense eq "above" ? $value > 1.0 : $value < 1.0}
    } -result 1

    test ratio-cmim-perimeter-$corner "cmim_perimeter at $corner is the kit's CJSW" -body {
        near "cmim_perimeter at $corner" [dict get [table $run] cmim_perimeter] $cmim_cjsw 0.02 F/m
    } -result ok

    test ratio-cmim-unit-$corner "cmim_unit $corner over typ against CJ and CJSW" -body {
        lassign [orpine::passives::unit_size [file join $root benches cap_unit.sp]] width length
        set area [expr {$width * $length}]
        set perimeter [expr {2.0 * ($width + $length)}]
        set kit [expr {([kit_area $corner] * $area + $cmim_cjsw * $perimeter)
            / ([kit_area typ] * $area + $cmim_cjsw * $perimeter)}]
        set value [orpine::passives::ratio [table $run] [table tt] cmim_unit]
        near "cmim_unit $corner/typ" $value $kit 0.002
        expr {$sense eq "above" ? $value > 1.0 : $value < 1.0}
    } -result 1

    foreach {resistor model} $resistor_models {
        test ratio-$resistor-sheet-$corner "${resistor}_sheet $corner over typ against rsh_$resistor" -body {
            set value [orpine::passives::ratio [table $run] [table tt] ${resistor}_sheet]
            set kit [expr {[dict get $kit_res $corner rsh_$resistor] / [dict get $kit_res typ rsh_$resistor]}]
            near "${resistor}_sheet $corner/typ" $value $kit 0.002
            expr {$sense eq "above" ? $value > 1.0 : $value < 1.0}
        } -result 1
    }
}

# ------------------------------------------------------------------------------
# Temperature
# ------------------------------------------------------------------------------

# Each figure at 125 C or -40 C over its own corner at 27 C, against the
# kit's coefficients. From 27 C these move cap_cmim by +0.037 % at 125 C and
# -0.023 % at -40 C (TC1 3.6e-6, TC2 2e-9), the rppd sheet by +2.05 % and
# -0.96 % (tc1 170e-6, tc2 0.4e-6), the rhigh sheet by -20.5 % and +16.4 %
# (tc1 -2300e-6, tc2 2.1e-6), the rppd ends by -9.3 % and +6.4 % (tc1rc
# -950e-6) and the rhigh ends as the rhigh sheet. So the rhigh sheet at
# ss_hot (wcs, 125 C) lies below tt although wcs is the high corner.
foreach {name run} {ss_hot wcs_27 ff_cold bcs_27} {
    set temp [dict get $run_settings $name temp]

    test temp-cmim-area-$name "cmim_area at $temp C against TC1 and TC2" -body {
        set value [orpine::passives::ratio [table $name] [table $run] cmim_area]
        near "cmim_area $temp C/27 C" $value [tc_factor $cmim_model tc1 tc2 $temp $cmim_tnom] 1e-4
    } -result ok

    foreach {resistor model} $resistor_models {
        set card [dict get $kit_resistor $resistor model]

        test temp-$resistor-sheet-$name "${resistor}_sheet at $temp C against tc1 and tc2" -body {
            set value [orpine::passives::ratio [table $name] [table $run] ${resistor}_sheet]
            near "${resistor}_sheet $temp C/27 C" $value [tc_factor $card tc1 tc2 $temp $resistor_tnom] 1e-4
        } -result ok

        test temp-$resistor-end-$name "${resistor}_end at $temp C against tc1rc and tc2rc" -body {
            set value [orpine::passives::ratio [table $name] [table $run] ${resistor}_end]
            near "${resistor}_end $temp C/27 C" $value [tc_factor $card tc1rc tc2rc $temp $resistor_tnom] 1e-4
        } -result ok
    }
}

# ------------------------------------------------------------------------------
# Tuning span
# ------------------------------------------------------------------------------

# Gm for f0 with C2 of 40 units and C1/C2 from the Q of the spec. The Gm that
# the tuning must reach at a corner is the tt Gm times the cmim_unit ratio.
set unit_count 40

proc gm_needed {values} {
    set f0 [dict get $::spec filter f0]
    set c2 [expr {$::unit_count * [dict get $values cmim_unit]}]
    set c1 [expr {$c2 * [orpine::equations::c1_over_c2 [dict get $::spec filter q]]}]
    return [orpine::equations::gm_for_w0 [expr {2.0 * $::pi * $f0}] $c1 $c2]
}

foreach {name sense} {ss_hot above ff_cold below} {
    test span-$name "cmim_unit at $name over tt is $sense 1 and scales the Gm needed" -body {
        set ratio [orpine::passives::ratio [table $name] [table tt] cmim_unit]
        set gm_tt     [gm_needed [table tt]]
        set gm_corner [gm_needed [table $name]]
        show "cmim_unit $name/tt" $ratio
        show "Gm needed at tt, C2 = $unit_count units" [expr {1e6 * $gm_tt}] uS
        show "Gm needed at $name" [expr {1e6 * $gm_corner}] uS
        show "Gm needed $name/tt" [expr {$gm_corner / $gm_tt}]
        list [expr {$sense eq "above" ? $ratio > 1.0 : $ratio < 1.0}] \
            [close_to [expr {$gm_corner / $gm_tt}] $ratio 1e-12]
    } -result {1 1}
}

cleanupTests
