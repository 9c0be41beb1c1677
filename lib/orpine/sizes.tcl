# ------------------------------------------------------------------------------
# sizes.tcl: sizes file of a block and its cell templates
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require orpine::files
package require orpine::spec
package provide orpine::sizes 1.0

namespace eval ::orpine::sizes {
    namespace export read write check template parse_template snap microns \
        nanometres project_path

    variable root      [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable templates [file join $root templates]
    variable generator bin/orpine-sizer
    variable grid      5

    variable top_keys  {block spec version cells capacitors figures}
    variable cell_keys {template sizes widths}
    variable cap_keys  {floating ground}

    # Cells and capacitor arrays of each block
    variable blocks {
        gmc_biquad {
            cells      {gm_cell gm_cell_in tune_gen cmfb}
            capacitors {c1 c2}
        }
    }

    # Least and greatest W and L in nm by model, "" for no bound. MOS minimums
    # of the lv devices and the cap_cmim range are those of the kit's Magic
    # generators.
    variable device_limits {
        sg13_lv_nmos  {w {150 ""}    l {130 ""}}
        sg13_lv_pmos  {w {150 ""}    l {130 ""}}
        cap_cmim      {w {2000 30000} l {2000 30000}}
    }
}

# ------------------------------------------------------------------------------
# Refusals and numbers
# ------------------------------------------------------------------------------

proc ::orpine::sizes::Refuse {key reason} {
    return -code error -errorcode [list ORPINE SIZES $key] "$key: $reason"
}

proc ::orpine::sizes::Join {prefix key} {
    return [::orpine::spec::Join $prefix $key]
}

# A plain positive decimal in um to whole nm. Hexadecimal, exponents, signs
# and unit suffixes are refused, and the digits are read by scan because expr
# would take a leading 0 as octal.
proc ::orpine::sizes::nanometres {key value} {
    if {![regexp {^([0-9]{1,9})(?:\.([0-9]*))?$|^\.([0-9]+)$} $value -> whole fraction bare]} {
        Refuse $key "\"$value\" is not a plain positive decimal number of um"
    }
    if {$whole eq ""} {
        set whole 0
        set fraction $bare
    }
    set extra [string range $fraction 3 end]
    set fraction [string range ${fraction}000 0 2]
    set nm [expr {[scan $whole %d] * 1000 + [scan $fraction %d]}]
    if {$nm == 0 && [string trim $extra 0] eq ""} {
        Refuse $key "\"$value\" is not a plain positive decimal number of um"
    }
    if {[string trim $extra 0] ne ""} {
        Refuse $key "$value um is off the 5 nm grid"
    }
    return $nm
}

proc ::orpine::sizes::OnGrid {key value} {
    variable grid
    set nm [nanometres $key $value]
    if {$nm % $grid} {
        Refuse $key "$value um is off the $grid nm grid"
    }
    return $nm
}

proc ::orpine::sizes::Whole {key value} {
    if {![regexp {^[0-9]{1,7}$} $value]} {
        Refuse $key "\"$value\" is not a whole number of units"
    }
    return [scan $value %d]
}

# um text of whole nm
proc ::orpine::sizes::microns {nm} {
    set text [format %d.%03d [expr {$nm / 1000}] [expr {$nm % 1000}]]
    return [string trimright [string trimright $text 0] .]
}

# rounding onto the grid
proc ::orpine::sizes::snap {value} {
    variable grid
    if {![regexp {^\+?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || $value <= 0} {
        error "snap: \"$value\" is not a positive number of um"
    }
    set nm [expr {$grid * round($value * 1000.0 / $grid)}]
    if {$nm < $grid} {
        set nm $grid
    }
    return [microns $nm]
}

# A dict of unique keys, read as the spec reader reads its sections, with
# the refusal under the sizes file's error code
proc ::orpine::sizes::Dict {key value} {
    if {[catch {::orpine::spec::Dict $key $value $key} result details]} {
        set code [dict get $details -errorcode]
        if {[lrange $code 0 1] eq {ORPINE SPEC}} {
            return -code error -errorcode [list ORPINE SIZES [lindex $code 2]] $result
        }
        return -options $details $result
    }
    return $result
}

proc ::orpine::sizes::Keys {prefix values wanted {optional {}}} {
    dict for {name item} $values {
        if {$name ni $wanted} {
            Refuse [Join $prefix $name] "unknown key"
        }
    }
    foreach name $wanted {
        if {$name ni $optional && ![dict exists $values $name]} {
            Refuse [Join $prefix $name] "missing"
        }
    }
}

# Project paths are shown from the project folder, so that no message or
# generated file carries a path of this machine.
proc ::orpine::sizes::project_path {path} {
    variable root
    set path [file normalize $path]
    set prefix $root/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

# ------------------------------------------------------------------------------
# Templates
# ------------------------------------------------------------------------------

proc ::orpine::sizes::template {name} {
    variable templates
    variable cache

    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "template name \"$name\" is not a plain word"
    }
    set path [file join $templates $name.spice]
    set shown [project_path $path]
    if {![file isfile $path] || ![file readable $path]} {
        error "$shown not found"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    if {![info exists cache($path)] || [lindex $cache($path) 0] ne $text} {
        set cache($path) [list $text [parse_template $text $shown]]
    }
    return [lindex $cache($path) 1]
}

# A token must be the whole value of a w= or l= parameter, so that every
# token is a size in um.
proc ::orpine::sizes::parse_template {text shown} {
    set lines [split [string trimright $text \n] \n]
    set first [lsearch -all -regexp $lines {^\.subckt\s}]
    set last  [lsearch -all -regexp $lines {^\.ends(\s|$)}]
    if {[llength $first] != 1 || [llength $last] != 1 || $last < $first} {
        error "$shown: needs one .subckt and one .ends after it,\
            holds [llength $first] and [llength $last]"
    }
    set head [lindex $lines $first]
    if {![regexp {^\.subckt\s+<cell>\s+(\S.*?)\s*$} $head -> ports]} {
        error "$shown line [expr {$first + 1}]: the subcircuit must be named <cell> and have ports"
    }
    if {![regexp {^\.ends\s+<cell>\s*$} [lindex $lines $last]]} {
        error "$shown line [expr {$last + 1}]: .ends must name <cell>"
    }
    if {[regexp {<} $ports]} {
        error "$shown line [expr {$first + 1}]: a token stands among the ports"
    }
    set ports [regexp -all -inline {\S+} $ports]

    set instances [dict create]
    set tokens [dict create]
    set index -1
    foreach line $lines {
        incr index
        set number [expr {$index + 1}]
        if {$index == $first || $index == $last || [regexp {^\s*(\*.*)?$} $line]} {
            continue
        }
        if {$index < $first || $index > $last} {
            error "$shown line $number: only comments may stand outside the subcircuit"
        }
        if {![regexp -nocase {^x\S*\s} $line]} {
            error "$shown line $number: neither an instance, a comment nor a blank line"
        }

        # name nodes model params
        set fields [regexp -all -inline {\S+} $line]
        set instance [lindex $fields 0]
        set position [lsearch -regexp $fields =]
        if {$position < 0} {
            set position [llength $fields]
        }
        set model [lindex $fields $position-1]
        set nodes [lrange $fields 1 $position-2]
        if {[llength $nodes] == 0} {
            error "$shown line $number: instance $instance has no nodes"
        }
        if {[dict exists $instances $instance]} {
            error "$shown line $number: instance $instance given twice"
        }
        if {[regexp {<} [lrange $fields 0 $position-1]]} {
            error "$shown line $number: a token stands among the nodes or the model"
        }

        set params [dict create]
        foreach field [lrange $fields $position end] {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $field -> key value]} {
                error "$shown line $number: \"$field\" is not a parameter key=value"
            }
            set key [string tolower $key]
            if {$key eq "m"} {
                error "$shown line $number: m= on $instance; repeat the instance instead"
            }
            if {[dict exists $params $key]} {
                error "$shown line $number: parameter $key given twice"
            }
            if {[regexp {<} $value]} {
                if {![regexp {^<([a-z][a-z0-9_]*)>$} $value -> token] || $key ni {w l}} {
                    error "$shown line $number: a token must be the whole value of w= or l="
                }
                if {$token eq "cell"} {
                    error "$shown line $number: <cell> stands for the subcircuit name, not a size"
                }
                dict lappend tokens $token [list $instance $model $key]
            }
            dict set params $key $value
        }
        dict set instances $instance [dict create line $index nodes $nodes \
            model $model params $params]
    }

    return [dict create path $shown text $text lines $lines ports $ports \
        first $first last $last instances $instances tokens $tokens]
}

# one size against its devices
proc ::orpine::sizes::Device {key value uses} {
    variable device_limits
    set nm [OnGrid $key $value]
    foreach use $uses {
        lassign $use instance model parameter
        if {![dict exists $device_limits $model $parameter]} {
            continue
        }
        lassign [dict get $device_limits $model $parameter] least greatest
        set name [string toupper $parameter]
        if {$nm < $least} {
            Refuse $key "$name $value um of $instance ($model) is below the kit's\
                least $name of [microns $least] um"
        }
        if {$greatest ne "" && $nm > $greatest} {
            Refuse $key "$name $value um of $instance ($model) is above the kit's\
                greatest $name of [microns $greatest] um"
        }
    }
    return $nm
}

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

# Messages name the key, and read and write put the file before it.
proc ::orpine::sizes::check {sizes} {
    variable top_keys
    variable cap_keys
    variable blocks

    set sizes [Dict file $sizes]
    if {[dict size $sizes] == 0} {
        Refuse file "holds no keys"
    }
    Keys "" $sizes $top_keys

    # block, spec and version
    set block [dict get $sizes block]
    if {![dict exists $blocks $block]} {
        Refuse block "\"$block\" is not a block with a netlist, only [join [dict keys $blocks] {, }]"
    }
    set spec [dict get $sizes spec]
    if {![regexp {^[A-Za-z0-9_./-]+$} $spec]} {
        Refuse spec "\"$spec\" is not a plain path"
    }
    if {[file pathtype $spec] ne "relative"} {
        Refuse spec "$spec is not relative to the project"
    }
    set version [dict get $sizes version]
    if {![regexp {^\S([^\n]*\S)?$} $version]} {
        Refuse version "\"$version\" is not a version of one line"
    }

    # cells
    set cells [Dict cells [dict get $sizes cells]]
    Keys cells $cells [dict get $blocks $block cells]
    set checked [dict create]
    foreach cell [dict get $blocks $block cells] {
        dict set checked $cell [Cell cells.$cell [dict get $cells $cell]]
    }
    dict set sizes cells $checked

    # capacitors
    set capacitors [Dict capacitors [dict get $sizes capacitors]]
    set arrays [dict get $blocks $block capacitors]
    Keys capacitors $capacitors [list unit_w unit_l {*}$arrays]
    foreach key {unit_w unit_l} {
        Device capacitors.$key [dict get $capacitors $key] \
            [list [list unit cap_cmim [string index $key end]]]
    }
    foreach array $arrays {
        set prefix capacitors.$array
        set counts [Dict $prefix [dict get $capacitors $array]]
        dict set capacitors $array $counts
        Keys $prefix $counts $cap_keys
        set floating [Whole $prefix.floating [dict get $counts floating]]
        set ground   [Whole $prefix.ground [dict get $counts ground]]
        if {$floating == 0} {
            Refuse $prefix.floating "no units between the node pair"
        }

        # The bottom plate alternates unit by unit, so both nodes of the
        # pair carry it equally only for an even count.
        if {$floating % 2} {
            Refuse $prefix.floating "$floating units, an odd count; the bottom plate\
                alternates, so the count must be even"
        }
        if {$ground == 0} {
            Refuse $prefix.ground "no units to vss; the grounded part compensates\
                the common-mode loop"
        }
    }

    dict set sizes capacitors $capacitors

    # figures are the sizer's own and only need to be a dict
    dict set sizes figures [Dict figures [dict get $sizes figures]]
    return $sizes
}

proc ::orpine::sizes::Cell {prefix entry} {
    variable cell_keys
    set entry [Dict $prefix $entry]
    Keys $prefix $entry $cell_keys widths
    if {![dict exists $entry widths]} {
        dict set entry widths {}
    }

    set name [dict get $entry template]
    if {[catch {template $name} template]} {
        Refuse $prefix.template $template
    }
    set tokens [dict get $template tokens]
    set shown [dict get $template path]

    # sizes against the template's tokens
    set sizes [Dict $prefix.sizes [dict get $entry sizes]]
    dict for {key value} $sizes {
        if {![dict exists $tokens $key]} {
            Refuse $prefix.sizes.$key "not used by $shown"
        }
    }
    dict for {token uses} $tokens {
        if {![dict exists $sizes $token]} {
            Refuse $prefix.sizes.$token "missing; $shown uses <$token>"
        }
    }
    dict for {key value} $sizes {
        Device $prefix.sizes.$key $value [dict get $tokens $key]
    }

    # widths of single instances
    set widths [Dict $prefix.widths [dict get $entry widths]]
    set instances [dict get $template instances]
    dict for {instance value} $widths {
        set key $prefix.widths.$instance
        if {![dict exists $instances $instance]} {
            Refuse $key "no instance $instance in $shown"
        }
        set width [dict get $instances $instance params w]
        if {![regexp {^<(.+)>$} $width]} {
            Refuse $key "$instance of $shown has a literal width, not a size"
        }
        Device $key $value [list [list $instance [dict get $instances $instance model] w]]
    }
    return $entry
}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

proc ::orpine::sizes::read {path} {
    set shown [project_path $path]
    if {![file isfile $path] || ![file readable $path]} {
        return -code error -errorcode {ORPINE SIZES file} "$shown: file: not found or not readable"
    }
    if {[catch {
        set channel [open $path r]
        fconfigure $channel -encoding utf-8
        set text [::read $channel]
        close $channel
    } message]} {
        return -code error -errorcode {ORPINE SIZES file} "$shown: file: cannot be read ($message)"
    }

    # Comment lines go before parsing, so a brace in a comment cannot
    # unbalance the dict.
    set lines {}
    foreach line [split $text \n] {
        if {![regexp {^\s*#} $line]} {
            lappend lines $line
        }
    }
    if {[catch {check [join $lines \n]} result details]} {
        set code [dict get $details -errorcode]
        if {[lrange $code 0 1] eq {ORPINE SIZES}} {
            return -code error -errorcode $code "$shown: $result"
        }
        return -options $details $result
    }
    return $result
}

proc ::orpine::sizes::write {path sizes} {
    variable generator

    if {[catch {check $sizes} checked details]} {
        set code [dict get $details -errorcode]
        if {[lrange $code 0 1] eq {ORPINE SIZES}} {
            return -code error -errorcode $code "[project_path $path]: $checked"
        }
        return -options $details $checked
    }

    # header and scalars
    set text "# Generated by $generator size from [dict get $checked spec],\
        version [dict get $checked version].\n"
    append text "# Widths and lengths in um, capacitors in cap_cmim units. Read as data.\n"
    append text \n
    foreach key {block spec version} {
        append text [format "%-8s %s" $key [list [dict get $checked $key]]] \n
    }

    # cells, one a line with the sizes lined up
    set cells [dict get $checked cells]
    set name_width 0
    set template_width 0
    dict for {cell entry} $cells {
        set name_width [expr {max($name_width, [string length $cell])}]
        set template_width [expr {max($template_width,
            [string length [list [dict get $entry template]]])}]
    }
    append text "cells \{\n"
    dict for {cell entry} $cells {
        set line [format "template %-*s sizes %s" $template_width \
            [list [dict get $entry template]] [list [dict get $entry sizes]]]
        append line " widths [list [dict get $entry widths]]"
        append text [format "    %-*s %s" $name_width $cell "\{$line\}"] \n
    }
    append text "\}\n"

    # capacitors and figures, one key a line
    foreach section {capacitors figures} {
        set values [dict get $checked $section]
        set width 0
        foreach key [dict keys $values] {
            set width [expr {max($width, [string length [list $key]])}]
        }
        append text "$section \{\n"
        dict for {key value} $values {
            append text [format "    %-*s %s" $width [list $key] [list $value]] \n
        }
        append text "\}\n"
    }

    ::orpine::files::write_atomic $path $text
    return $path
}
