# ------------------------------------------------------------------------------
# crossings.tcl: tune and headroom runs at the spec's crossings
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require orpine::spec
package require orpine::ngspice
package require orpine::measure
package require orpine::sizes
package require orpine::files
package require orpine::size
package require orpine::verify
package require orpine::spice
package provide orpine::crossings 1.0

namespace eval ::orpine::crossings {
    namespace export crossings held_rows devices probe_deck margins least judge run lines

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # top-level ports taken as rails, the positive one first
    variable rails {vdd vss}

    # MOSFET cells of the kit, and the other kit cells the walk passes over
    variable mosfets  {sg13_lv_nmos nmos sg13_lv_pmos pmos}
    variable passives {cap_cmim cap_rfcmim rsil rppd rhigh}

    # operating points of the headroom deck, each with its probe section
    variable points {rest plus minus}

    # The peak search stops by count, so the reached output is checked.
    variable peak_tolerance_mv 0.5

    variable deck headroom.sp
}

# The headroom deck takes the corner and the spec's bias like the tune deck.
dict set ::orpine::verify::decks headroom \
    {deck headroom.sp corner {process temp vdd res cap} params {vcm ibias cload swing_vpp}}

proc ::orpine::crossings::Fail {text} {
    return -code error -errorcode {ORPINE CROSSINGS} $text
}

# Tcl takes nan and inf for doubles, a printed figure must not be either.
proc ::orpine::crossings::Plain {value} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]
}

# ------------------------------------------------------------------------------
# Corners and rows
# ------------------------------------------------------------------------------

# The spec's corners that the limits file does not lock, in spec order
proc ::orpine::crossings::crossings {spec limits} {
    set locked [::orpine::spec::locked_corners $limits]
    set missing [::orpine::spec::missing_locked_corners $spec $locked]
    if {[llength $missing] > 0} {
        Fail "the spec does not hold the locked corners: [join $missing {; }]"
    }
    set found {}
    foreach corner [dict keys [::orpine::spec::corners $spec]] {
        if {![dict exists $locked $corner]} {
            lappend found $corner
        }
    }
    if {[llength $found] == 0} {
        Fail "the spec lists no corner beyond the locked ones of [file tail $limits], so it has no crossings"
    }
    return $found
}

# Binding rows of the limits file that the tune bench prints and that hold at
# every corner: name figure min max, with "" for an open end
proc ::orpine::crossings::held_rows {limits bench} {
    if {![file isfile $limits] || ![file readable $limits]} {
        Fail "$limits not found"
    }
    set channel [open $limits r]
    fconfigure $channel -encoding utf-8
    set lines [split [read $channel] \n]
    close $channel

    # [[spec]] tables
    set tables {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*(#.*)?$} $line]} {
            continue
        }
        if {[regexp {^\s*\[} $line]} {
            if {[regexp {^\s*\[\[spec\]\]\s*(#.*)?$} $line]} {
                lappend tables [dict create line $number]
                set inside 1
            } elseif {[regexp {^\s*\[\[?[A-Za-z0-9_.-]+\]\]?\s*(#.*)?$} $line]} {
                set inside 0
            } else {
                Fail "[file tail $limits] line $number: garbled table header: [string trim $line]"
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*"([^"\\]*)"\s*(#.*)?$} $line -> key value]
                || [regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(#.*)?$} $line -> key value]
                || [regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(true|false)\s*(#.*)?$} $line -> key value]
                || [regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\[[^\]]*\])\s*(#.*)?$} $line -> key value]} {
            if {[dict exists [lindex $tables end] $key]} {
                Fail "[file tail $limits] line $number: $key given twice in one row"
            }
            lset tables end [dict replace [lindex $tables end] $key $value]
            continue
        }
        Fail "[file tail $limits] line $number: cannot read row line: [string trim $line]"
    }

    # rows of the bench at every corner
    set rows {}
    foreach table $tables {
        foreach key {name figure} {
            if {![dict exists $table $key]} {
                Fail "[file tail $limits]: the row at line [dict get $table line] has no $key"
            }
        }
        if {[dict exists $table stretch] && [dict get $table stretch] eq "true"} {
            continue
        }
        if {[dict exists $table corners] || [dict exists $table samples]} {
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)$} [dict get $table figure] -> from figure]} {
            Fail "[file tail $limits]: the row at line [dict get $table line] has the figure \"[dict get $table figure]\", not BENCH.NAME"
        }
        if {$from ne $bench} {
            continue
        }
        set ends {}
        foreach key {min max} {
            set value ""
            if {[dict exists $table $key]} {
                set value [dict get $table $key]
                if {![string is double -strict $value]} {
                    Fail "[file tail $limits]: row [dict get $table name] has $key \"$value\", not a number"
                }
            }
            lappend ends $value
        }
        if {$ends eq {{} {}}} {
            Fail "[file tail $limits]: row [dict get $table name] has neither min nor max"
        }
        lappend rows [list [dict get $table name] $figure {*}$ends]
    }
    if {[llength $rows] == 0} {
        Fail "[file tail $limits] holds no binding row of the $bench bench at every corner"
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Netlist walk
# ------------------------------------------------------------------------------

# Subcircuits of a netlist: name -> {ports elements}, each element a list of
# name, nodes and cell
proc ::orpine::crossings::Subcircuits {path} {
    if {![file isfile $path] || ![file readable $path]} {
        Fail "netlist $path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # inline comments dropped
    set lines [lmap line [::orpine::spice::lines $text] {regsub {\s*[;$].*$} $line ""}]
    if {[catch {::orpine::spice::subcircuits $lines} cells]} {
        Fail "[file tail $path]: $cells"
    }

    set subcircuits [dict create]
    dict for {name cell} $cells {
        set elements {}
        for {set index [expr {[dict get $cell first] + 1}]} {$index < [dict get $cell last]} {incr index} {
            set line [lindex $lines $index]
            if {[regexp {^\s*([*.].*)?$} $line]} {
                continue
            }
            if {[catch {::orpine::spice::instance $line} instance]} {
                Fail "[file tail $path]: $instance"
            }
            if {$instance eq ""} {
                set first [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
                Fail "[file tail $path]: element $first of $name is not a subcircuit instance"
            }
            lappend elements [list [dict get $instance name] [dict get $instance nodes] \
                [dict get $instance cell]]
        }
        dict set subcircuits $name [dict create ports [dict get $cell ports] elements $elements]
    }
    return $subcircuits
}

# The MOSFETs under top, each a dict of path (instance names from top), type
# and role. Nets are followed through every port to the top, so that a device
# is seen as wired at the top. A dummy (gate, drain and source on one rail)
# and a diode (gate on drain) are left out. A device whose gate sits on the
# rail that turns it fully on works in triode by design and gets the role
# triode, every other saturated.
proc ::orpine::crossings::devices {netlist top} {
    variable rails
    set subcircuits [Subcircuits $netlist]
    if {![dict exists $subcircuits $top]} {
        Fail "[file tail $netlist] holds no subcircuit $top"
    }
    foreach rail $rails {
        if {$rail ni [dict get $subcircuits $top ports]} {
            Fail "$top has no port $rail"
        }
    }
    set nets [dict create]
    foreach port [dict get $subcircuits $top ports] {
        dict set nets $port $port
    }
    set found {}
    Walk $subcircuits $top {} $nets found $netlist

    # figure names must stay apart
    set names [dict create]
    foreach device $found {
        set name [Name [dict get $device path]]
        if {[dict exists $names $name]} {
            Fail "devices [join [dict get $names $name] .] and [join [dict get $device path] .] share the figure name $name"
        }
        dict set names $name [dict get $device path]
    }
    return $found
}

proc ::orpine::crossings::Walk {subcircuits cell path nets found_name netlist} {
    variable rails
    variable mosfets
    variable passives
    upvar 1 $found_name found

    foreach element [dict get $subcircuits $cell elements] {
        lassign $element name nodes child
        set here [concat $path [list $name]]
        set wired {}
        foreach node $nodes {
            if {[dict exists $nets $node]} {
                lappend wired [dict get $nets $node]
            } elseif {$node eq "0"} {
                lappend wired 0
            } else {
                lappend wired [join [concat $path [list $node]] .]
            }
        }

        # kit MOSFETs
        if {[dict exists $mosfets $child]} {
            if {[llength $nodes] != 4} {
                Fail "[file tail $netlist]: $name of $cell has [llength $nodes] nodes, a MOSFET needs 4"
            }
            lassign $wired drain gate source
            if {$drain eq $gate && $gate eq $source && $gate in $rails} {
                continue
            }
            if {$drain eq $gate} {
                continue
            }
            set type [dict get $mosfets $child]
            set on [expr {$type eq "nmos" ? [lindex $rails 0] : [lindex $rails 1]}]
            lappend found [dict create path $here type $type cell $child \
                role [expr {$gate eq $on ? "triode" : "saturated"}]]
            continue
        }
        if {$child in $passives} {
            continue
        }

        # subcircuits of the netlist
        if {![dict exists $subcircuits $child]} {
            Fail "[file tail $netlist]: $name of $cell is a $child, which is neither a subcircuit of the netlist nor a known kit cell"
        }
        set ports [dict get $subcircuits $child ports]
        if {[llength $ports] != [llength $nodes]} {
            Fail "[file tail $netlist]: $name of $cell connects [llength $nodes] nodes to $child, which has [llength $ports] ports"
        }
        set inner [dict create]
        foreach port $ports net $wired {
            dict set inner $port $net
        }
        Walk $subcircuits $child $here $inner found $netlist
    }
}

# ------------------------------------------------------------------------------
# Probes
# ------------------------------------------------------------------------------

proc ::orpine::crossings::Name {path} {
    return [join $path _]
}

proc ::orpine::crossings::Figure {point device} {
    return margin_${point}_[Name [dict get $device path]]_mv
}

# Probe lines of one operating point, the margins printed four to a line
proc ::orpine::crossings::Probes {devices point} {
    set lines {}
    set figures {}
    foreach device $devices {
        set instance "@n.xdut.[join [dict get $device path] .].n[dict get $device cell]"
        set figure [Figure $point $device]
        lappend lines "let $figure = 1e3*($instance\[vds\] - $instance\[vdss\] - headroom)"
        lappend figures $figure
    }
    for {set index 0} {$index < [llength $figures]} {incr index 4} {
        lappend lines "print [join [lrange $figures $index [expr {$index + 3}]]]"
    }
    return [join $lines \n]
}

# The headroom deck with its probe sections filled, a generated note after
# the title line
proc ::orpine::crossings::probe_deck {template devices netlist} {
    variable points
    if {[llength $devices] == 0} {
        Fail "no devices to probe"
    }
    if {![file readable $template]} {
        Fail "deck $template not found"
    }
    set channel [open $template r]
    set text [read $channel]
    close $channel
    foreach point $points {
        set text [::orpine::ngspice::replace_section $text "$point probes" [Probes $devices $point]]
    }
    set lines [split $text \n]
    set note [format "* Generated by orpine-sizer crossings from %s, probes of the %d devices of %s." \
        [::orpine::sizes::project_path $template] [llength $devices] \
        [::orpine::sizes::project_path $netlist]]
    return [join [linsert $lines 1 $note] \n]
}

# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

# Every device's margin at every point, in mV, from the printed figures:
# figure -> {device point margin role}. A missing figure or a peak that the
# search did not reach fails.
proc ::orpine::crossings::margins {figures devices swing_vpp} {
    variable points
    variable peak_tolerance_mv
    foreach {point sign} {plus 1 minus -1} {
        set name vod_${point}_mv
        if {![dict exists $figures $name]} {
            Fail "the run printed no $name"
        }
        set wanted [expr {$sign * 500.0 * $swing_vpp}]
        set reached [dict get $figures $name]
        if {![Plain $reached] || abs($reached - $wanted) > $peak_tolerance_mv} {
            Fail [format "the %s peak reached %s mV, not %.1f mV" $point $reached $wanted]
        }
    }
    set result [dict create]
    foreach point $points {
        foreach device $devices {
            set figure [Figure $point $device]
            if {![dict exists $figures $figure]} {
                Fail "the run printed no $figure"
            }
            set value [dict get $figures $figure]
            if {![Plain $value]} {
                Fail "the run gives $figure = \"$value\""
            }
            dict set result $figure [list [join [dict get $device path] .] $point $value \
                [dict get $device role]]
        }
    }
    return $result
}

# {device point margin} of the least margin among the saturated devices.
# The first of equal margins is kept.
proc ::orpine::crossings::least {margins} {
    set values [dict create]
    dict for {figure entry} $margins {
        if {[lindex $entry 3] eq "saturated"} {
            dict set values $figure [lindex $entry 2]
        }
    }
    if {[dict size $values] == 0} {
        Fail "no saturated device among the margins"
    }
    lassign [::orpine::measure::worst $values least] figure value
    lassign [dict get $margins $figure] device point
    return [list $device $point $value]
}

# Failures of one case: held rows out of their limits, an unbracketed trim and
# a margin below zero. figures is "" where the case has no tune run.
proc ::orpine::crossings::judge {rows figures least} {
    set failures {}
    if {$figures ne ""} {
        foreach row $rows {
            lassign $row name figure low high
            if {![dict exists $figures $figure]} {
                lappend failures "$name: tune printed no $figure"
                continue
            }
            set value [dict get $figures $figure]
            if {![Plain $value]} {
                lappend failures "$name: tune gives $figure = \"$value\""
            } elseif {$low ne "" && $value < $low} {
                lappend failures [format "%s: %s %.6g below %g" $name $figure $value $low]
            } elseif {$high ne "" && $value > $high} {
                lappend failures [format "%s: %s %.6g above %g" $name $figure $value $high]
            }
        }
        if {![dict exists $figures trim_bracketed]} {
            lappend failures "tune printed no trim_bracketed"
        } elseif {[dict get $figures trim_bracketed] != 1} {
            if {[dict exists $figures vtune_trim]} {
                lappend failures [format "trim not bracketed, vtune clamped at %.3f V" \
                    [dict get $figures vtune_trim]]
            } else {
                lappend failures "trim not bracketed, and tune printed no vtune_trim"
            }
        }
    }
    lassign $least device point value
    if {$value < 0.0} {
        lappend failures [format "headroom: %s %.4g mV below VDSsat + 50 mV (%s)" \
            $device [expr {-$value}] $point]
    }
    return $failures
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Tune at every crossing and locked corner, then headroom at each trim and
# at both vtune ends at tt. Returns the cases in order, each with its tune
# figures, least margin and failures, the held rows and the seconds taken.
proc ::orpine::crossings::run {spec path build jobs {progress ""}} {
    variable root
    variable deck
    set started [clock milliseconds]
    set block   [dict get $spec block]
    set folder  [file join $build $block]
    set netlist [file join $folder $block.spice]
    set limits  [file join $root signoff $block.limits.toml]
    if {![file exists $netlist]} {
        Fail "[::orpine::sizes::project_path $netlist] not found, run bin/orpine-sizer write $path first"
    }

    set crossings [crossings $spec $limits]
    set locked [dict keys [::orpine::spec::locked_corners $limits]]
    set rows [held_rows $limits tune]
    set devices [devices $netlist $block]

    set runs_folder [file join $folder crossings]
    file delete -force $runs_folder
    set benches [file join $runs_folder deck]
    file mkdir $benches
    ::orpine::files::write_atomic [file join $benches $deck] \
        [probe_deck [file join $root benches $deck] $devices $netlist]

    # tune at every corner
    set first [dict create]
    foreach corner [concat $crossings $locked] {
        dict set first tune@$corner [::orpine::verify::Run $spec [file join $root benches] \
            $runs_folder tune $corner]
    }
    set runs [::orpine::verify::run_benches $first $netlist $jobs $progress]

    # headroom at each trim and at the vtune ends
    set cases {}
    foreach corner $crossings {
        lappend cases [list $corner $corner crossing trim]
    }
    foreach corner $locked {
        lappend cases [list $corner $corner locked trim]
    }
    lassign [dict get $spec tuning vtune] low high
    lappend cases [list tt_vtune_low tt end $low] [list tt_vtune_high tt end $high]

    set second [dict create]
    set outcomes [dict create]
    foreach case $cases {
        lassign $case name corner kind vtune
        if {$vtune eq "trim" && [catch {::orpine::verify::Trim $runs $corner} vtune]} {
            dict set outcomes $name error $vtune
            continue
        }
        set run [::orpine::verify::Run $spec $benches $runs_folder headroom $corner $vtune]
        dict set run settings headroom [dict get $::orpine::size::design headroom]
        dict set run folder [file join $runs_folder headroom_$name]
        dict set second headroom@$name $run
    }
    set runs [dict merge $runs [::orpine::verify::run_benches $second $netlist $jobs $progress]]

    # figures, margins and verdicts
    set swing [dict get $spec filter swing_vpp]
    set result {}
    foreach case $cases {
        lassign $case name corner kind
        set entry [dict create name $name corner $corner kind $kind figures "" vtune "" \
            least "" triode {} failures {}]
        if {$kind ne "end"} {
            set tune [dict get $runs tune@$corner]
            if {[dict exists $tune error]} {
                dict lappend entry failures "tune failed: [dict get $tune error]"
            } else {
                dict set entry figures [dict get $tune figures]
            }
        }
        if {[dict exists $outcomes $name error]} {
            dict lappend entry failures [dict get $outcomes $name error]
            lappend result $entry
            continue
        }
        set headroom [dict get $runs headroom@$name]
        dict set entry vtune [dict get $headroom settings vtune]
        if {[dict exists $headroom error]} {
            dict lappend entry failures "headroom failed: [dict get $headroom error]"
            lappend result $entry
            continue
        }
        if {[catch {
            set found [margins [dict get $headroom figures] $devices $swing]
            set least [least $found]
        } message]} {
            dict lappend entry failures "headroom: $message"
            lappend result $entry
            continue
        }
        dict set entry least $least
        dict for {figure values} $found {
            lassign $values device point value role
            if {$role eq "triode"} {
                dict lappend entry triode [list $device $point $value]
            }
        }
        dict set entry failures [concat [dict get $entry failures] \
            [judge $rows [dict get $entry figures] $least]]
        lappend result $entry
    }
    return [dict create cases $result rows $rows devices [llength $devices] \
        seconds [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

proc ::orpine::crossings::Cell {figures name format} {
    if {$figures eq "" || ![dict exists $figures $name]} {
        return -
    }
    return [Shown [dict get $figures $name] $format]
}

proc ::orpine::crossings::Shown {value format} {
    if {$value eq ""} {
        return -
    }
    return [format $format $value]
}

# Lines for the terminal: the crossings, then the locked corners and the vtune
# ends, then every failure
proc ::orpine::crossings::lines {result} {
    set format "%-14s %-7s %12s %7s %8s %7s %14s %10s %10s %-22s %s"
    set text {}
    foreach {kinds title} {crossing Crossings {locked end} {Locked corners and vtune ends}} {
        lappend text $title
        lappend text [format $format Case vtune f0_error_pct q gain_db idd_ua trim_bracketed \
            margin_mv at device verdict]
        foreach entry [dict get $result cases] {
            if {[dict get $entry kind] ni $kinds} {
                continue
            }
            set figures [dict get $entry figures]
            lassign [dict get $entry least] device point value
            lappend text [format $format [dict get $entry name] [Shown [dict get $entry vtune] %.4f] \
                [Cell $figures f0_error_pct %.4f] [Cell $figures q %.4f] \
                [Cell $figures gain_db %+.3f] [Cell $figures idd_ua %.1f] \
                [Cell $figures trim_bracketed %g] \
                [Shown $value %+.1f] [Shown $point %s] [Shown $device %s] \
                [expr {[llength [dict get $entry failures]] == 0 ? "pass" : "fail"}]]
        }
        lappend text ""
    }
    foreach entry [dict get $result cases] {
        foreach triode [dict get $entry triode] {
            lassign $triode device point value
            if {$point eq "rest"} {
                lappend text [format "triode by design, left out of the pick: %s at %s, %+.1f mV at rest" \
                    $device [dict get $entry name] $value]
            }
        }
    }
    foreach entry [dict get $result cases] {
        foreach failure [dict get $entry failures] {
            lappend text "failed: [dict get $entry name]: $failure"
        }
    }
    return [join $text \n]
}
