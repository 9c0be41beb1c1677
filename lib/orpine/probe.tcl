# ------------------------------------------------------------------------------
# probe.tcl: Tian probe of the common-mode loops
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require orpine::ngspice
package require orpine::measure
package require orpine::spice
package provide orpine::probe 1.0

namespace eval ::orpine::probe {
    namespace export loops insert figures return_ratio deck run signoff_deck

    # The loop amplifier cell, its output port, the ports it senses, and the
    # load devices whose gates the loop drives
    variable amplifier  cmfb
    variable loop_port  cmfb
    variable sense      {outp outn}
    variable pmos       {sg13_lv_pmos sg13_hv_pmos}
    variable suffix     _gates

    # AC sweep of both injections
    variable sweep      {dec 20 1 1g}
}

# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

# Node of an instance at a port of its cell
proc ::orpine::probe::Node {cells instance port} {
    set ports [dict get $cells [dict get $instance cell] ports]
    if {[llength $ports] != [llength [dict get $instance nodes]]} {
        error "instance [dict get $instance name] has [llength [dict get $instance nodes]]\
            nodes for the [llength $ports] ports of [dict get $instance cell]"
    }
    return [lindex [dict get $instance nodes] [lsearch -exact $ports $port]]
}

# Load gates that a port of a cell drives, as paths below the cell. The port
# may reach only PMOS gates, directly or through subcircuits, and never a
# drain, a source or another device.
proc ::orpine::probe::Gates {lines cells name port} {
    variable pmos
    set gates {}
    foreach instance [::orpine::spice::body $lines [dict get $cells $name]] {
        set nodes [dict get $instance nodes]
        set cell  [dict get $instance cell]
        set where [lsearch -all -exact $nodes $port]
        if {[llength $where] == 0} {
            continue
        }
        if {$cell in $pmos} {
            if {$where ne {1}} {
                error "net $port of $name reaches [dict get $instance name] at other than its gate"
            }
            lappend gates [dict get $instance name]
        } elseif {[dict exists $cells $cell]} {
            set ports [dict get $cells $cell ports]
            foreach position $where {
                foreach gate [Gates $lines $cells $cell [lindex $ports $position]] {
                    lappend gates [dict get $instance name].$gate
                }
            }
        } else {
            error "net $port of $name reaches [dict get $instance name] ($cell), not a load gate"
        }
    }
    return $gates
}

# ------------------------------------------------------------------------------
# Loops
# ------------------------------------------------------------------------------

# The common-mode loops of block: for each loop amplifier its net, the node
# pair that it senses, and the instances whose load gates sit on that net.
# The loop is named after the node pair (v1p and v1n give v1).
proc ::orpine::probe::loops {text block} {
    variable amplifier
    variable loop_port
    variable sense
    variable pmos

    set lines [::orpine::spice::lines $text]
    set cells [::orpine::spice::subcircuits $lines]
    set block [string tolower $block]
    if {![dict exists $cells $block]} {
        error "subcircuit $block not found"
    }
    if {![dict exists $cells $amplifier]} {
        error "loop amplifier $amplifier not found"
    }
    set instances [::orpine::spice::body $lines [dict get $cells $block]]

    # loop nets
    set loops {}
    set nets [dict create]
    foreach instance $instances {
        if {[dict get $instance cell] ne $amplifier} {
            continue
        }
        set net [Node $cells $instance $loop_port]
        if {[dict exists $nets $net]} {
            error "net $net of $block is driven by [dict get $nets $net] and\
                [dict get $instance name]; its gates are found twice"
        }
        dict set nets $net [dict get $instance name]
        set pair [lmap port $sense {Node $cells $instance $port}]
        lassign $pair positive negative
        if {[regexp {^(.+)p$} $positive -> stem] && $negative eq "${stem}n"} {
            set name $stem
        } else {
            set name [dict get $instance name]
        }
        lappend loops [dict create name $name net $net driver [dict get $instance name] \
            sense $pair moved {} gates {}]
    }
    if {[llength $loops] == 0} {
        error "$block holds no instance of $amplifier"
    }

    # load gates on each loop net
    set result {}
    foreach loop $loops {
        set net [dict get $loop net]
        foreach instance $instances {
            set cell  [dict get $instance cell]
            set name  [dict get $instance name]
            set where [lsearch -all -exact [dict get $instance nodes] $net]
            if {[llength $where] == 0 || $cell eq $amplifier} {
                continue
            }
            if {$cell in $pmos} {
                # the master diode of the amplifier stays on the net
                lassign [dict get $instance nodes] drain gate
                if {$gate eq $net && $drain ne $net && $where eq {1}} {
                    dict lappend loop moved [list $name 1 [dict get $instance index]]
                    dict lappend loop gates $name
                    continue
                }
                error "net $net of $block reaches $name other than as a load gate"
            }
            if {![dict exists $cells $cell]} {
                error "net $net of $block reaches $name ($cell), not a load gate"
            }
            set ports [dict get $cells $cell ports]
            foreach position $where {
                set gates [Gates $lines $cells $cell [lindex $ports $position]]
                if {[llength $gates] == 0} {
                    error "net $net of $block reaches $name ($cell) at [lindex $ports $position],\
                        which drives no load gate"
                }
                dict lappend loop moved [list $name $position [dict get $instance index]]
                foreach gate $gates {
                    dict lappend loop gates $name.$gate
                }
            }
        }
        if {[llength [dict get $loop moved]] == 0} {
            error "loop [dict get $loop name] of $block: no load gates on net $net"
        }
        lappend result $loop
    }
    return $result
}

# The netlist with the load gates of every loop moved onto NET_gates and a
# Tian probe between the two: vprobe_LOOP from the loop net to the gates and
# iprobe_LOOP into the gates, both at ac 0. Returns the text and the loops.
proc ::orpine::probe::insert {text block} {
    variable suffix
    set loops [loops $text $block]
    set lines [::orpine::spice::lines $text]
    set cells [::orpine::spice::subcircuits $lines]
    set cell  [dict get $cells [string tolower $block]]

    # every node of the block, so that a new node cannot join an old one
    set used {}
    foreach instance [::orpine::spice::body $lines $cell] {
        lappend used {*}[dict get $instance nodes]
    }
    lappend used {*}[dict get $cell ports]
    for {set index [expr {[dict get $cell first] + 1}]} {$index < [dict get $cell last]} {incr index} {
        set fields [regexp -all -inline {\S+} [lindex $lines $index]]
        if {[regexp -nocase {^[a-wyz]} [lindex $fields 0]]} {
            lappend used {*}[lmap field [lrange $fields 1 2] {string tolower $field}]
        }
    }

    set probes {}
    foreach loop $loops {
        set net   [dict get $loop net]
        set gates $net$suffix
        set name  [dict get $loop name]
        if {$gates in $used} {
            error "net $gates of $block exists already; the probe needs it for loop $name"
        }
        foreach move [dict get $loop moved] {
            lassign $move instance position index
            set fields [regexp -all -inline {\S+} [lindex $lines $index]]
            lset fields [expr {$position + 1}] $gates
            lset lines $index [join $fields " "]
        }
        lappend probes "* Tian probe of loop $name" \
            "vprobe_$name $net $gates dc 0 ac 0" \
            "iprobe_$name 0 $gates dc 0 ac 0"
    }
    set lines [linsert $lines [dict get $cell last] {*}$probes]
    return [dict create text [join $lines \n] loops $loops]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Loop gain from the two injections. With the voltage source from the loop
# net (driver side) to the gates, Tv = -v(net)/v(gates) under voltage
# injection and Ti = -i/(i + 1) under current injection into the gates, and
# T = (Tv Ti - 1)/(Tv + Ti + 2), which holds however the two sides of the
# break load each other. Values are {re im} pairs.
proc ::orpine::probe::return_ratio {driver gates current} {
    lassign $driver dr di
    lassign $gates gr gi
    lassign $current ir ii
    set denominator [expr {$gr * $gr + $gi * $gi}]
    if {$denominator == 0.0} {
        error "the gates carry no voltage under voltage injection"
    }
    # Tv = -driver/gates
    set vr [expr {-($dr * $gr + $di * $gi) / $denominator}]
    set vi [expr {-($di * $gr - $dr * $gi) / $denominator}]
    # Ti = -current/(current + 1)
    set sr [expr {$ir + 1.0}]
    set denominator [expr {$sr * $sr + $ii * $ii}]
    if {$denominator == 0.0} {
        error "the probe current is -1 under current injection"
    }
    set cr [expr {-($ir * $sr + $ii * $ii) / $denominator}]
    set ci [expr {-($ii * $sr - $ir * $ii) / $denominator}]
    # (Tv Ti - 1)/(Tv + Ti + 2)
    set nr [expr {$vr * $cr - $vi * $ci - 1.0}]
    set ni [expr {$vr * $ci + $vi * $cr}]
    set mr [expr {$vr + $cr + 2.0}]
    set mi [expr {$vi + $ci}]
    set denominator [expr {$mr * $mr + $mi * $mi}]
    if {$denominator == 0.0} {
        error "the return ratios sum to -2"
    }
    return [list [expr {($nr * $mr + $ni * $mi) / $denominator}] \
        [expr {($ni * $mr - $nr * $mi) / $denominator}]]
}

# Loop gain at the lowest frequency, its -3 dB pole, and the unity crossing
# interpolated in log f with the phase unwrapped from the lowest frequency.
# The loop must be negative feedback there (T real and positive).
proc ::orpine::probe::figures {frequencies values} {
    if {[llength $frequencies] < 3 || [llength $frequencies] != [llength $values]} {
        error "loop response needs at least 3 points and one value per frequency"
    }
    ::orpine::measure::Increasing $frequencies "probe frequencies"
    set degrees [expr {180.0 / acos(-1.0)}]
    set magnitudes {}
    set phases {}
    set previous ""
    set turns 0.0
    foreach value $values {
        lassign $value re im
        lappend magnitudes [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * $degrees + $turns}]
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} {
                set phase [expr {$phase - 360.0}]
                set turns [expr {$turns - 360.0}]
            }
            while {$phase - $previous < -180.0} {
                set phase [expr {$phase + 360.0}]
                set turns [expr {$turns + 360.0}]
            }
        }
        set previous $phase
        lappend phases $phase
    }
    set low [lindex $magnitudes 0]
    if {$low <= 1.0} {
        error [format "loop gain %.3g at %g Hz is not above one" $low [lindex $frequencies 0]]
    }
    if {abs([lindex $phases 0]) > 45.0} {
        error [format "loop phase %.1f deg at %g Hz: the loop is not negative feedback there" \
            [lindex $phases 0] [lindex $frequencies 0]]
    }

    set pole ""
    set unity ""
    set corner [expr {$low / sqrt(2.0)}]
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set above [lindex $magnitudes $index-1]
        set below [lindex $magnitudes $index]
        set first [lindex $frequencies $index-1]
        set last  [lindex $frequencies $index]
        if {$pole eq "" && $above > $corner && $below <= $corner} {
            set fraction [expr {log($above / $corner) / log($above / $below)}]
            set pole [expr {exp(log($first) + $fraction * log($last / $first))}]
        }
        if {$above > 1.0 && $below <= 1.0} {
            set fraction [expr {log($above) / (log($above) - log($below))}]
            set start [lindex $phases $index-1]
            set phase [expr {$start + $fraction * ([lindex $phases $index] - $start)}]
            set unity [expr {exp(log($first) + $fraction * log($last / $first))}]
            break
        }
    }
    if {$unity eq ""} {
        error "loop gain never falls to one below [lindex $frequencies end] Hz"
    }
    return [dict create \
        loop_gain_db [expr {20.0 * log10($low)}] \
        pole_hz      $pole \
        unity_hz     $unity \
        pm_deg       [expr {180.0 + $phase}]]
}

# Figures of one loop from the two files that the deck writes
proc ::orpine::probe::Read {folder name} {
    set voltage [file join $folder probe_${name}_voltage.txt]
    set current [file join $folder probe_${name}_current.txt]
    lassign [::orpine::measure::read_columns $voltage 5] frequencies dr di gr gi
    lassign [::orpine::measure::read_columns $current 3] second ir ii
    if {$second ne $frequencies} {
        error "the two injections of loop $name ran at different frequencies"
    }
    set values [lmap a $dr b $di c $gr d $gi e $ir f $ii {
        return_ratio [list $a $b] [list $c $d] [list $e $f]
    }]
    return [figures $frequencies $values]
}

# ------------------------------------------------------------------------------
# Deck and run
# ------------------------------------------------------------------------------

# Node of the deck for a net of the block: a port through the instance line
# of the deck, an inner net by its path
proc ::orpine::probe::DeckNode {ports connections instance net} {
    set position [lsearch -exact $ports $net]
    if {$position >= 0} {
        return [lindex $connections $position]
    }
    return $instance.$net
}

# The deck text with the probe section filled for the loops of the probed
# netlist. The deck instantiates the block once as an x line.
proc ::orpine::probe::deck {text block loops ports} {
    variable sweep
    variable suffix
    set block [string tolower $block]
    set instances {}
    foreach line [::orpine::spice::lines $text] {
        set instance [::orpine::spice::instance $line]
        if {$instance ne "" && [dict get $instance cell] eq $block} {
            lappend instances $instance
        }
    }
    if {[llength $instances] != 1} {
        error "the deck holds [llength $instances] instances of $block, needs 1"
    }
    set instance [lindex $instances 0]
    set name [dict get $instance name]
    set connections [dict get $instance nodes]
    if {[llength $connections] != [llength $ports]} {
        error "$name has [llength $connections] nodes for the [llength $ports] ports of $block"
    }

    # common-mode errors from the operating point, before any ac plot
    set body {}
    foreach loop $loops {
        set loop_name [dict get $loop name]
        lassign [lmap node [dict get $loop sense] {DeckNode $ports $connections $name $node}] \
            positive negative
        lappend body \
            "let cm_error_mv_$loop_name = 1e3*((v($positive) + v($negative))/2 - vcm)" \
            "print cm_error_mv_$loop_name"
    }

    lappend body "set wr_singlescale"
    foreach loop $loops {
        set loop_name [dict get $loop name]
        set net   [DeckNode $ports $connections $name [dict get $loop net]]
        set gates $name.[dict get $loop net]$suffix
        set source  v.$name.vprobe_$loop_name
        set current i.$name.iprobe_$loop_name
        lappend body \
            "* loop $loop_name" \
            "alter $source acmag = 1" \
            "ac $sweep" \
            "wrdata probe_${loop_name}_voltage.txt v($net) v($gates)" \
            "alter $source acmag = 0" \
            "alter $current acmag = 1" \
            "ac $sweep" \
            "wrdata probe_${loop_name}_current.txt i($source)" \
            "alter $current acmag = 0"
    }
    return [::orpine::ngspice::replace_section $text probe [join $body \n]]
}

# signoff's header holds the corner's models, temperature and vdd, so the
# deck's own .lib lines and vdd parameter make way for it.
proc ::orpine::probe::signoff_deck {text header} {
    set lines {}
    set placed 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.lib\s} $line]} {
            if {!$placed} {
                lappend lines ".include $header"
                set placed 1
            }
            continue
        }
        if {[regexp -nocase {^\.param\s+vdd\s*=} $line]} {
            continue
        }
        lappend lines $line
    }
    if {!$placed} {
        error "the deck holds no .lib line to make way for the header"
    }
    return [join $lines \n]
}

# Probes the netlist text in folder with deck text, whose include of the
# block's netlist (file name netlist_name) is pointed at the probed copy.
# Returns the deck's printed figures and, per loop, loop_gain_db_LOOP,
# pm_deg_LOOP, unity_hz_LOOP and pole_hz_LOOP, with the names of the loops.
proc ::orpine::probe::run {deck_text netlist_text netlist_name block folder args} {
    set probed [insert $netlist_text $block]
    set cells  [::orpine::spice::subcircuits [::orpine::spice::lines [dict get $probed text]]]
    set ports  [dict get $cells [string tolower $block] ports]

    file mkdir $folder
    set copy [file join [file normalize $folder] probed_$netlist_name]
    set channel [open $copy w]
    puts $channel [dict get $probed text]
    close $channel

    set lines [split $deck_text \n]
    set hits [lsearch -all -regexp $lines "(?i)^\\.inc\\S*\\s+\\S*[string map {. \\.} $netlist_name]\\s*\$"]
    if {[llength $hits] != 1} {
        error "the deck includes $netlist_name [llength $hits] times, needs exactly 1"
    }
    lset lines [lindex $hits 0] ".include $copy"
    set text [deck [join $lines \n] $block [dict get $probed loops] $ports]

    set results [::orpine::ngspice::run $text $folder -name cmfb {*}$args]
    set names {}
    foreach loop [dict get $probed loops] {
        set name [dict get $loop name]
        lappend names $name
        dict for {figure value} [Read $folder $name] {
            dict set results ${figure}_$name $value
        }
        if {![dict exists $results cm_error_mv_$name]} {
            error "the deck printed no cm_error_mv_$name"
        }
    }
    return [dict create figures $results loops $names]
}
