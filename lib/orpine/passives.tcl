# ------------------------------------------------------------------------------
# passives.tcl: cap_cmim, rppd and rhigh figures per corner
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require orpine::measure
package require orpine::ngspice
package require orpine::tables
package provide orpine::passives 1.0

namespace eval ::orpine::passives {
    namespace export deck run read ratio fit_cap fit_resistor unit_size

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable unit_bench [file join $root benches cap_unit.sp]

    # cap_cmim units of the fit, width and length in um
    variable cap_units {
        10  10
        40  40
        5   80
    }

    # Resistor bars, width and length in um. Two lengths at each of two widths
    # give the sheet resistance, the width offset and the end resistance.
    variable resistors {rppd p rhigh h}
    variable bars {
        1   5
        1   25
        10  50
        10  250
    }
    variable bar_current 1e-6
    variable frequency   1e6

    # Settings the deck takes. process and vdd are accepted and left out,
    # because no figure depends on them.
    variable used_settings    {temp res cap}
    variable ignored_settings {process vdd}

    # Limits of the fits
    variable independence_min 1e-6
    variable residual_max     1e-3

    # Table keys and their units
    variable keys {
        temp             C
        cmim_area        F/m^2
        cmim_perimeter   F/m
        cmim_unit        F
        cmim_unit_w      m
        cmim_unit_l      m
        rppd_sheet       ohm
        rppd_delta_w     m
        rppd_end         ohm
        rppd_width       m
        rhigh_sheet      ohm
        rhigh_delta_w    m
        rhigh_end        ohm
        rhigh_width      m
    }
}

# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

proc ::orpine::passives::Number {value what} {
    return [::orpine::measure::Number $value $what]
}

proc ::orpine::passives::Positive {value what} {
    set value [Number $value $what]
    if {$value <= 0.0} {
        error "$what $value is not positive"
    }
    return $value
}

# SPICE value with an optional scale suffix, such as 10u or 1.5meg. The scale
# is added to the exponent, so 10u reads as the double nearest 1e-5.
proc ::orpine::passives::SpiceValue {text what} {
    set scales {f -15 p -12 n -9 u -6 m -3 k 3 meg 6 g 9 t 12}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))(?:e([-+]?[0-9]+))?(meg|[fpnumkgt])?$} \
            $text -> significand exponent suffix]} {
        error "$what \"$text\" is not a SPICE value"
    }
    if {$exponent eq ""} {
        set exponent 0
    }
    if {$suffix ne ""} {
        incr exponent [dict get $scales [string tolower $suffix]]
    }
    return [expr {double("${significand}e$exponent")}]
}

# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

# Least squares C = Ca A + Cp P over units given as {area perimeter capacitance}
# in m^2, m and F. Returns a dict of area (F/m^2), perimeter (F/m) and the
# worst residual relative to its unit.
proc ::orpine::passives::fit_cap {units} {
    variable independence_min
    variable residual_max

    if {[llength $units] < 2} {
        error "cap_cmim fit needs at least 2 units, got [llength $units]"
    }
    set saa 0.0
    set sap 0.0
    set spp 0.0
    set sac 0.0
    set spc 0.0
    set index 0
    foreach unit $units {
        incr index
        if {[llength $unit] != 3} {
            error "cap_cmim unit $index has [llength $unit] values, needs area, perimeter and capacitance"
        }
        lassign $unit area perimeter capacitance
        set area        [Positive $area "area of unit $index"]
        set perimeter   [Positive $perimeter "perimeter of unit $index"]
        set capacitance [Positive $capacitance "capacitance of unit $index"]
        set saa [expr {$saa + $area * $area}]
        set sap [expr {$sap + $area * $perimeter}]
        set spp [expr {$spp + $perimeter * $perimeter}]
        set sac [expr {$sac + $area * $capacitance}]
        set spc [expr {$spc + $perimeter * $capacitance}]
    }

    # The normalised determinant is the squared sine of the angle between the
    # area and perimeter columns. Units of one size, or of one area to
    # perimeter ratio, make it zero.
    set determinant [expr {$saa * $spp - $sap * $sap}]
    set independence [expr {$determinant / ($saa * $spp)}]
    if {$independence < $independence_min} {
        error [format "cap_cmim fit is singular, the units' area and perimeter\
            columns are dependent (%.3g below %.3g)" $independence $independence_min]
    }
    set per_area      [expr {($spp * $sac - $sap * $spc) / $determinant}]
    set per_perimeter [expr {($saa * $spc - $sap * $sac) / $determinant}]

    set worst 0.0
    foreach unit $units {
        lassign $unit area perimeter capacitance
        set residual [expr {abs($capacitance - $per_area * $area - $per_perimeter * $perimeter) / $capacitance}]
        set worst [expr {max($worst, $residual)}]
    }
    if {$worst > $residual_max} {
        error [format "cap_cmim fit leaves a residual of %.3g of a unit, above %.3g" \
            $worst $residual_max]
    }
    return [dict create area $per_area perimeter $per_perimeter residual $worst]
}

# Bars given as {width length resistance} in m and ohm, two lengths at each of
# two widths, with R = Rsh L / (W + dW) + 2 Rend. Returns a dict of sheet
# (ohm), delta_w (m), and end (ohm, one end) at width, the narrower width.
proc ::orpine::passives::fit_resistor {bars} {
    if {[llength $bars] != 4} {
        error "resistor fit needs 4 bars, got [llength $bars]"
    }
    set checked {}
    set widths {}
    set index 0
    foreach bar $bars {
        incr index
        if {[llength $bar] != 3} {
            error "bar $index has [llength $bar] values, needs width, length and resistance"
        }
        lassign $bar width length resistance
        set width      [Positive $width "width of bar $index"]
        set length     [Positive $length "length of bar $index"]
        set resistance [Positive $resistance "resistance of bar $index"]
        lappend checked [list $width $length $resistance]
        if {$width ni $widths} {
            lappend widths $width
        }
    }
    if {[llength $widths] != 2} {
        error "resistor fit needs bars of exactly 2 widths, got [llength $widths]"
    }

    # slope per width
    set slopes {}
    foreach width [lsort -real $widths] {
        set pair {}
        foreach bar $checked {
            if {[lindex $bar 0] == $width} {
                lappend pair [lrange $bar 1 2]
            }
        }
        if {[llength $pair] != 2} {
            error [format "resistor fit needs 2 bars of width %.6g m, got %d" $width [llength $pair]]
        }
        lassign $pair first second
        lassign $first length_1 resistance_1
        lassign $second length_2 resistance_2
        if {$length_1 == $length_2} {
            error [format "bars of width %.6g m have one length %.6g m, need two" $width $length_1]
        }
        set slope [expr {($resistance_2 - $resistance_1) / ($length_2 - $length_1)}]
        if {$slope <= 0.0} {
            error [format "bars of width %.6g m give a resistance per length of %.6g ohm/m,\
                not positive" $width $slope]
        }
        lappend slopes [list $width $slope $length_1 $resistance_1]
    }

    lassign $slopes narrow wide
    lassign $narrow width_1 slope_1 length_1 resistance_1
    lassign $wide   width_2 slope_2
    set spread [expr {1.0 / $slope_2 - 1.0 / $slope_1}]
    if {$spread <= 0.0} {
        error [format "resistor fit has no positive sheet resistance, because the bars\
            of width %.6g m do not have the smaller resistance per length" $width_2]
    }
    set sheet [expr {($width_2 - $width_1) / $spread}]
    set delta_w [expr {$sheet / $slope_1 - $width_1}]
    set end     [expr {($resistance_1 - $slope_1 * $length_1) / 2.0}]
    return [dict create sheet $sheet delta_w $delta_w end $end width $width_1]
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# Width and length in m of the cap_cmim unit of a bench
proc ::orpine::passives::unit_size {path} {
    if {![file readable $path]} {
        error "$path: cap_cmim unit bench not found"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set found {}
    foreach line $lines {
        if {[regexp -nocase {^x\S*\s+\S+\s+\S+\s+cap_cmim((?:\s+\S+)*)\s*$} $line -> parameters]} {
            lappend found $parameters
        }
    }
    if {[llength $found] != 1} {
        error "$path: holds [llength $found] cap_cmim instances, needs exactly 1"
    }
    set size {}
    foreach item [lindex $found 0] {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $item -> name value]} {
            error "$path: cap_cmim parameter \"$item\" is not name=value"
        }
        set name [string tolower $name]
        if {$name ni {w l}} {
            error "$path: cap_cmim parameter $name is not taken into the unit, only w and l are"
        }
        dict set size $name $value
    }
    set result {}
    foreach name {w l} {
        if {![dict exists $size $name]} {
            error "$path: cap_cmim instance has no $name"
        }
        lappend result [Positive [SpiceValue [dict get $size $name] "$path: cap_cmim $name"] \
            "$path: cap_cmim $name"]
    }
    return $result
}

proc ::orpine::passives::Micron {value} {
    return [format %.10gu [expr {$value * 1e6}]]
}

proc ::orpine::passives::Template {} {
    variable unit_bench
    variable cap_units
    variable resistors
    variable bars
    variable bar_current
    variable frequency

    lassign [unit_size $unit_bench] unit_w unit_l

    set lines {
        {cap_cmim, rppd and rhigh at one corner}
        {* ------------------------------------------------------------------------------}
        {* passives.sp: cap_cmim, rppd and rhigh per corner}
        {* ------------------------------------------------------------------------------}
        {}
        {.lib cornerCAP.lib cap_typ}
        {.lib cornerRES.lib res_typ}
        {.temp 27}
        {}
        {* ------------------------------------------------------------------------------}
        {* cap_cmim units}
        {* ------------------------------------------------------------------------------}
        {}
    }
    set capacitors {}
    set index 0
    foreach {width length} $cap_units {
        incr index
        lappend capacitors c$index ${width}u ${length}u
    }
    lappend capacitors unit [Micron $unit_w] [Micron $unit_l]
    foreach {node width length} $capacitors {
        lappend lines [format "%-6s %-5s %-5s dc 0 ac 1" v$node $node 0]
        lappend lines [format "%-6s %-5s %-5s cap_cmim w=%s l=%s" x$node $node 0 $width $length]
    }

    lappend lines {} \
        {* ------------------------------------------------------------------------------} \
        {* Resistor bars} \
        {* ------------------------------------------------------------------------------} \
        {}
    foreach {resistor prefix} $resistors {
        set index 0
        foreach {width length} $bars {
            incr index
            set node $prefix$index
            lappend lines [format "%-6s %-5s %-5s dc %g" i$node 0 $node $bar_current]
            lappend lines [format "%-6s %-5s %-5s %-5s %s w=%gu l=%gu" x$node $node 0 0 \
                $resistor $width $length]
        }
    }

    # Control: resistances at the operating point, then capacitances from the
    # imaginary part of 1/I, which leaves out the series resistance of the unit.
    lappend lines {} {.control} {set numdgt=12} {op}
    set names {}
    foreach {resistor prefix} $resistors {
        set index 0
        foreach {width length} $bars {
            incr index
            set node $prefix$index
            lappend lines [format "let %s_%d = v(%s)/%g" $resistor $index $node $bar_current]
            lappend names ${resistor}_$index
        }
    }
    lappend lines "print [join $names]"
    lappend lines [format "ac lin 1 %g %g" $frequency $frequency]
    set names {}
    foreach {node width length} $capacitors {
        lappend lines [format "let cap_%s = 1/(2*pi*%g*imag(1/i(v%s)))" $node $frequency $node]
        lappend names cap_$node
    }
    lappend lines "print [join $names]" {.endc} {} {.end}
    return [join $lines \n]
}

# Figures the deck prints
proc ::orpine::passives::Figures {} {
    variable cap_units
    variable resistors
    variable bars
    set names {}
    for {set index 1} {$index <= [llength $cap_units] / 2} {incr index} {
        lappend names cap_c$index
    }
    lappend names cap_unit
    foreach {resistor prefix} $resistors {
        for {set index 1} {$index <= [llength $bars] / 2} {incr index} {
            lappend names ${resistor}_$index
        }
    }
    return $names
}

# Deck text at the corner settings, exactly as it runs
proc ::orpine::passives::deck {settings} {
    variable root
    variable used_settings
    variable ignored_settings

    if {[catch {dict size $settings}]} {
        error "corner settings \"$settings\" are not a dict"
    }
    set used {}
    dict for {key value} $settings {
        if {$key in $used_settings} {
            dict set used $key $value
        } elseif {$key ni $ignored_settings} {
            error "unknown corner setting \"$key\""
        }
    }
    foreach key $used_settings {
        if {![dict exists $used $key]} {
            error "corner settings have no $key"
        }
    }
    Number [dict get $used temp] "temp"
    return [::orpine::ngspice::prepare_text [Template] [file join $root benches] $used passives.sp]
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

proc ::orpine::passives::run {settings folder} {
    variable cap_units
    variable resistors
    variable bars
    variable unit_bench

    set text [deck $settings]
    set results [::orpine::ngspice::run $text $folder -name passives -expect [Figures]]
    ::orpine::ngspice::check_temperature [file join $folder passives.log] [dict get $settings temp]

    # cap_cmim
    set units {}
    set index 0
    foreach {width length} $cap_units {
        incr index
        set width  [expr {$width * 1e-6}]
        set length [expr {$length * 1e-6}]
        lappend units [list [expr {$width * $length}] [expr {2.0 * ($width + $length)}] \
            [dict get $results cap_c$index]]
    }
    set cap [fit_cap $units]
    lassign [unit_size $unit_bench] unit_w unit_l

    set body {}
    lappend body [list temp           [dict get $settings temp]]
    lappend body [list cmim_area      [dict get $cap area]]
    lappend body [list cmim_perimeter [dict get $cap perimeter]]
    lappend body [list cmim_unit      [dict get $results cap_unit]]
    lappend body [list cmim_unit_w    $unit_w]
    lappend body [list cmim_unit_l    $unit_l]

    # resistors
    foreach {resistor prefix} $resistors {
        set measured {}
        set index 0
        foreach {width length} $bars {
            incr index
            lappend measured [list [expr {$width * 1e-6}] [expr {$length * 1e-6}] \
                [dict get $results ${resistor}_$index]]
        }
        set fit [fit_resistor $measured]
        foreach key {sheet delta_w end width} {
            lappend body [list ${resistor}_$key [dict get $fit $key]]
        }
    }

    set lines {}
    foreach pair $body {
        lassign $pair key value
        lappend lines [format "%-16s %.12g" $key [Number $value $key]]
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

# Dict of every key, or an error naming the file
proc ::orpine::passives::read {path} {
    variable keys

    set table [::orpine::tables::read $path passives]
    set values [dict create]
    set number 2
    foreach line [split [dict get $table body] \n] {
        incr number
        if {[catch {llength $line} count] || $count != 2} {
            error "$path: line $number is not a key and a value: $line"
        }
        lassign $line key value
        if {![dict exists $keys $key]} {
            error "$path: line $number holds unknown key \"$key\""
        }
        if {[dict exists $values $key]} {
            error "$path: line $number repeats key $key"
        }
        if {[catch {Number $value $key} number_value]} {
            error "$path: line $number: $number_value"
        }
        if {$key ni {temp rppd_delta_w rhigh_delta_w} && $number_value <= 0.0} {
            error "$path: line $number: $key $value is not positive"
        }
        dict set values $key $number_value
    }
    foreach key [dict keys $keys] {
        if {![dict exists $values $key]} {
            error "$path: no key $key"
        }
    }
    return $values
}

# Value of key in table_a over its value in table_b, both dicts as read
# returns them
proc ::orpine::passives::ratio {table_a table_b key} {
    set values {}
    foreach table [list $table_a $table_b] name {first second} {
        if {[catch {dict size $table}]} {
            error "$name table is not a dict"
        }
        if {![dict exists $table $key]} {
            error "$name table has no key $key"
        }
        lappend values [Positive [dict get $table $key] "$key of the $name table"]
    }
    lassign $values value_a value_b
    return [expr {$value_a / $value_b}]
}
