# ------------------------------------------------------------------------------
# netlist.test: sized netlist and layout script of gmc_biquad
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::sizes
package require orpine::netlist
package require orpine::ngspice

set cases     [file join $root tests cases sizes]
set templates [file join $root templates]
set runs      [file join $root build tests netlist]
set spec      [file join $root spec gmc_biquad.tcl]
file mkdir $runs

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc show {label value {unit ""}} {
    puts [string trimright [format "    %-44s %s %s" $label $value $unit]]
}

# The cmfb template is still being designed, so the cmfb line of the good
# case is rebuilt from the template's tokens: a value of the case is kept
# while its token lasts, and a new token gets 4 um for a width, 2 um for a
# length.
proc good_text {} {
    set text [read_text [file join $::cases good.tcl]]
    set pattern {^(    cmfb +\{template cmfb +sizes )(\{[^{}]*\})(\}.*)$}
    if {[regexp -all -line $pattern $text] != 1} {
        error "good.tcl holds no single cmfb line"
    }
    regexp -line $pattern $text -> head old tail
    set old [lindex $old 0]
    set sizes {}
    dict for {token uses} [dict get [orpine::sizes::template cmfb] tokens] {
        if {[dict exists $old $token]} {
            lappend sizes $token [dict get $old $token]
        } else {
            lappend sizes $token [expr {[lindex $uses 0 2] eq "w" ? 4 : 2}]
        }
    }
    return [regsub -line $pattern $text "\\1[list $sizes]\\3"]
}

set good_path [write_text [file join $runs good.tcl] [good_text]]
set good      [orpine::sizes::read $good_path]

# gm_cell_in with its input device xa1 at half the pair width
set half_width [orpine::sizes::snap [expr {[dict get $good cells gm_cell_in sizes pair_w] / 2.0}]]
set half $good
dict set half cells gm_cell_in widths [list xa1 $half_width]

# ------------------------------------------------------------------------------
# Readers of the written text
# ------------------------------------------------------------------------------

# Subcircuits of a netlist: name to ports and instances, each instance with
# nodes, model and params, in the order of the text.
proc parse_netlist {text} {
    set subckts [dict create]
    set current ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(\*.*)?$} $line]} {
            continue
        }
        if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
            if {$current ne ""} {
                error "line $number: .subckt inside $current"
            }
            set current $name
            dict set subckts $name [dict create ports [regexp -all -inline {\S+} $ports] \
                instances [dict create]]
            continue
        }
        if {[regexp {^\.ends\s+(\S+)$} $line -> name]} {
            if {$name ne $current} {
                error "line $number: .ends $name closes $current"
            }
            set current ""
            continue
        }
        if {$current eq "" || ![regexp -nocase {^x} $line]} {
            error "line $number: not an instance of a subcircuit: $line"
        }
        set fields [regexp -all -inline {\S+} $line]
        set params [dict create]
        while {[regexp {^([a-z]+)=(.*)$} [lindex $fields end] -> key value]} {
            dict set params $key $value
            set fields [lrange $fields 0 end-1]
        }
        dict set subckts $current instances [lindex $fields 0] [dict create \
            nodes [lrange $fields 1 end-1] model [lindex $fields end] params $params]
    }
    if {$current ne ""} {
        error ".subckt $current is not closed"
    }
    return $subckts
}

# Ports of a template and the size token of the W and L of each instance
proc template_tokens {name} {
    set text [read_text [file join $::templates $name.spice]]
    if {![regexp -line {^\.subckt\s+<cell>\s+(.*)$} $text -> ports]} {
        error "$name.spice has no .subckt <cell> line"
    }
    set instances [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(x\S+)\s.*\mw=<([a-z0-9_]+)>\s+l=<([a-z0-9_]+)>} $line -> instance w l]} {
            dict set instances $instance [list $w $l]
        }
    }
    return [list [regexp -all -inline {\S+} $ports] $instances]
}

proc microns {value} {
    if {![regexp {^([0-9]+(\.[0-9]+)?)u$} $value -> number]} {
        error "\"$value\" is not a literal size in um"
    }
    return $number
}

# Every W and L of every instance of every cell against the sizes file, and
# the count of instances per template
proc size_mismatches {netlist sizes} {
    set subckts [parse_netlist $netlist]
    set result {}
    dict for {cell entry} [dict get $sizes cells] {
        lassign [template_tokens [dict get $entry template]] ports tokens
        set instances [dict get $subckts $cell instances]
        if {[lsort [dict keys $instances]] ne [lsort [dict keys $tokens]]} {
            lappend result "$cell: instances [dict keys $instances], template [dict keys $tokens]"
            continue
        }
        dict for {instance device} $instances {
            lassign [dict get $tokens $instance] w_token l_token
            set want_w [dict get $entry sizes $w_token]
            if {[dict exists $entry widths $instance]} {
                set want_w [dict get $entry widths $instance]
            }
            set want_l [dict get $entry sizes $l_token]
            set w [microns [dict get $device params w]]
            set l [microns [dict get $device params l]]
            if {abs($w - $want_w) > 1e-9 || abs($l - $want_l) > 1e-9} {
                lappend result "$cell.$instance: W $w L $l, sizes W $want_w L $want_l"
            }
        }
    }
    return $result
}

# Nets of each gmc_biquad instance by port name
set wiring {
    xtune  tune_gen   {vtune vtune ibias ibias nbias nbias vdd vdd vss vss}
    xcm1   cmfb       {outp v1p outn v1n vcm vcm cmfb cm1 pbias pb1 nbias nbias vdd vdd vss vss}
    xcm2   cmfb       {outp outp outn outn vcm vcm cmfb cm2 pbias pb2 nbias nbias vdd vdd vss vss}
    xgm1a  gm_cell_in {inp inp inn inn outp v1p outn v1n cmfb cm1 pbias pb1 nbias nbias vdd vdd vss vss}
    xgm1b  gm_cell    {inp outp inn outn outp v1n outn v1p cmfb cm1 pbias pb1 nbias nbias vdd vdd vss vss}
    xgm2a  gm_cell    {inp v1p inn v1n outp outp outn outn cmfb cm2 pbias pb2 nbias nbias vdd vdd vss vss}
    xgm2b  gm_cell    {inp outp inn outn outp outn outn outp cmfb cm2 pbias pb2 nbias nbias vdd vdd vss vss}
}

# Node pair of each capacitor array
set arrays {c1 {v1p v1n} c2 {outp outn}}

# ------------------------------------------------------------------------------
# Header and structure
# ------------------------------------------------------------------------------

test netlist-header {banner, generator, spec and version} -body {
    lrange [split [orpine::netlist::write_netlist $good $spec] \n] 0 4
} -result {{* ------------------------------------------------------------------------------} {* gmc_biquad.spice: sized netlist of the Gm-C lowpass biquad} {* ------------------------------------------------------------------------------} {* Generated by bin/orpine-sizer write from the sizes of spec/gmc_biquad.tcl,} {* version test-case. Edits are lost when it is written again.}}

test netlist-subckt-order {the cells, then the block} -body {
    dict keys [parse_netlist [orpine::netlist::write_netlist $good $spec]]
} -result {gm_cell gm_cell_in tune_gen cmfb gmc_biquad}

test netlist-ports-cells {every cell has the ports of its template} -body {
    set subckts [parse_netlist [orpine::netlist::write_netlist $good $spec]]
    set result {}
    dict for {cell entry} [dict get $good cells] {
        set ports [lindex [template_tokens [dict get $entry template]] 0]
        if {[dict get $subckts $cell ports] ne $ports} {
            lappend result "$cell: [dict get $subckts $cell ports], template $ports"
        }
    }
    set result
} -result {}

test netlist-ports-block {the block has the ports of the circuit table} -body {
    dict get [parse_netlist [orpine::netlist::write_netlist $good $spec]] gmc_biquad ports
} -result {inp inn outp outn vtune vcm ibias vdd vss}

test netlist-wiring {every port of every cell instance of the block on its net} -body {
    set subckts [parse_netlist [orpine::netlist::write_netlist $good $spec]]
    set instances [dict get $subckts gmc_biquad instances]
    set result {}
    foreach {name cell nets} $wiring {
        set device [dict get $instances $name]
        if {[dict get $device model] ne $cell} {
            lappend result "$name: [dict get $device model], not $cell"
            continue
        }
        set ports [dict get $subckts $cell ports]
        if {[llength $ports] != [llength [dict get $device nodes]]} {
            lappend result "$name: [llength [dict get $device nodes]] nodes for [llength $ports] ports"
            continue
        }
        foreach port $ports node [dict get $device nodes] {
            if {![dict exists $nets $port] || [dict get $nets $port] ne $node} {
                lappend result "$name.$port: $node"
            }
        }
    }
    set result
} -result {}

test netlist-pair-sign {xa1, gate on inp, drains outn, so the cell does not invert} -body {
    set subckts [parse_netlist [orpine::netlist::write_netlist $good $spec]]
    lmap cell {gm_cell gm_cell_in} {
        lrange [dict get $subckts $cell instances xa1 nodes] 0 1
    }
} -result {{outn inp} {outn inp}}

test netlist-crossing-comment {the block says which side of the feedback cells is crossed} -body {
    set text [orpine::netlist::write_netlist $good $spec]
    regexp {crossed at their outputs, not at\n\* their inputs, so that an offset common to all four cells cancels} $text
} -result 1

test netlist-block-instances {the block holds the cells and the capacitor units, nothing else} -body {
    set subckts [parse_netlist [orpine::netlist::write_netlist $good $spec]]
    set expected [expr {[llength $wiring] / 3}]
    foreach array {c1 c2} {
        set counts [dict get $good capacitors $array]
        incr expected [expr {[dict get $counts floating] + 2 * [dict get $counts ground]}]
    }
    expr {[dict size [dict get $subckts gmc_biquad instances]] == $expected}
} -result 1

# ------------------------------------------------------------------------------
# Sizes held to the file
# ------------------------------------------------------------------------------

test netlist-sizes-held {every W and L of every instance equals the sizes file} -body {
    size_mismatches [orpine::netlist::write_netlist $good $spec] $good
} -result {}

test netlist-sizes-literal {every w= and l= is a literal number of um} -body {
    set text [orpine::netlist::write_netlist $good $spec]
    set result {}
    foreach {match key value} [regexp -all -inline {\m([wl])=(\S+)} $text] {
        if {![regexp {^[0-9]+(\.[0-9]+)?u$} $value]} {
            lappend result $match
        }
    }
    list [llength $result] [expr {[llength [regexp -all -inline {\mw=} $text]] > 100}]
} -result {0 1}

test netlist-capacitors {units, orientation and size of each array against the sizes file} -body {
    set subckts [parse_netlist [orpine::netlist::write_netlist $good $spec]]
    set instances [dict get $subckts gmc_biquad instances]
    set unit [list [dict get $good capacitors unit_w] [dict get $good capacitors unit_l]]
    set result {}
    foreach {array nodes} $arrays {
        lassign $nodes positive negative
        set counts [dict get $good capacitors $array]
        set found [dict create floating 0 gp 0 gn 0]
        dict for {name device} $instances {
            if {![regexp "^x${array}(f|gp|gn)(\[0-9\]+)\$" $name -> kind k]} {
                continue
            }
            set key [expr {$kind eq "f" ? "floating" : $kind}]
            dict incr found $key
            switch -- $kind {
                f  {set want [expr {$k % 2 ? [list $positive $negative] : [list $negative $positive]}]}
                gp {set want [list $positive vss]}
                gn {set want [list $negative vss]}
            }
            set size [list [microns [dict get $device params w]] [microns [dict get $device params l]]]
            if {[dict get $device nodes] ne $want || [dict get $device model] ne "cap_cmim"
                    || $size ne $unit} {
                lappend result "$name: [dict get $device nodes] [dict get $device model] $size"
            }
        }
        lappend result $array [dict get $found floating] [dict get $found gp] [dict get $found gn] \
            [expr {[dict get $found floating] == [dict get $counts floating]
                && [dict get $found gp] == [dict get $counts ground]
                && [dict get $found gn] == [dict get $counts ground]}]
    }
    set result
} -result {c1 40 20 20 1 c2 20 10 10 1}

test netlist-capacitor-count-follows {a changed count of the sizes changes the array} -body {
    set sizes $good
    dict set sizes capacitors c2 {floating 10 ground 5}
    set instances [dict get [parse_netlist [orpine::netlist::write_netlist $sizes $spec]] \
        gmc_biquad instances]
    list [llength [lsearch -all -regexp [dict keys $instances] {^xc2f[0-9]+$}]] \
        [llength [lsearch -all -regexp [dict keys $instances] {^xc2g[pn][0-9]+$}]]
} -result {10 10}

test netlist-no-multiplier {no line carries m=} -body {
    regexp -all -line {\mm=} [orpine::netlist::write_netlist $good $spec]
} -result 0

test netlist-no-token {no unfilled token remains} -body {
    regexp -all {<[^>\s]*>} [orpine::netlist::write_netlist $good $spec]
} -result 0

test netlist-no-machine-path {neither output carries a path of this machine} -body {
    set result {}
    foreach text [list [orpine::netlist::write_netlist $good $spec] \
            [orpine::netlist::write_layout_script $good $spec]] {
        lappend result [string first $root $text] [regexp {(^|\s)/} $text]
    }
    set result
} -result {-1 0 -1 0}

# ------------------------------------------------------------------------------
# Width of one instance
# ------------------------------------------------------------------------------

test netlist-widths-one-instance {the widths override changes exactly one instance} -body {
    set clean [parse_netlist [orpine::netlist::write_netlist $good $spec]]
    set fault [parse_netlist [orpine::netlist::write_netlist $half $spec]]
    set changed {}
    dict for {subckt content} $clean {
        dict for {instance device} [dict get $content instances] {
            if {[dict get $fault $subckt instances $instance] ne $device} {
                lappend changed $subckt.$instance \
                    [dict get $fault $subckt instances $instance params w]
            }
        }
    }
    list $changed [expr {$half_width * 2 == [dict get $good cells gm_cell_in sizes pair_w]}]
} -result {{gm_cell_in.xa1 5.75u} 1}

test netlist-widths-held {the halved netlist is held to its own sizes} -body {
    size_mismatches [orpine::netlist::write_netlist $half $spec] $half
} -result {}

test netlist-widths-diff {the halved netlist differs from the clean one only inside gm_cell_in} -body {
    set clean [split [orpine::netlist::write_netlist $good $spec] \n]
    set fault [split [orpine::netlist::write_netlist $half $spec] \n]
    if {[llength $clean] != [llength $fault]} {
        error "[llength $clean] lines against [llength $fault]"
    }
    set first [lsearch -exact $clean {.subckt gm_cell_in inp inn outp outn cmfb pbias nbias vdd vss}]
    set last  [lsearch -exact $clean {.ends gm_cell_in}]
    set outside {}
    set inside 0
    foreach a $clean b $fault index [lsearch -all $clean *] {
        if {$a eq $b} {
            continue
        }
        if {$first > 0 && $index > $first && $index < $last} {
            incr inside
        } else {
            lappend outside $b
        }
    }
    list [expr {$first > 0}] [expr {$inside > 0}] $outside
} -result {1 1 {}}

test netlist-widths-shared-cell {widths on gm_cell change every cell but Gm1a} -body {
    set sizes $good
    dict set sizes cells gm_cell widths {xb2 10}
    set subckts [parse_netlist [orpine::netlist::write_netlist $sizes $spec]]
    list [dict get $subckts gm_cell instances xb2 params w] \
        [dict get $subckts gm_cell instances xb1 params w] \
        [dict get $subckts gm_cell_in instances xb2 params w]
} -result {10u 11u 11.5u}

# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

test netlist-refused-spec {a spec other than the one the sizes came from} -body {
    orpine::netlist::write_netlist $good [file join $root spec pierce_xo.tcl]
} -returnCodes error -result {the sizes come from spec/gmc_biquad.tcl, not from spec/pierce_xo.tcl}

test netlist-refused-sizes {write_netlist checks the dict that it is given} -body {
    set sizes $good
    dict set sizes cells gm_cell_in widths {xa1 HALF}
    orpine::netlist::write_netlist $sizes $spec
} -returnCodes error -result {sizes: cells.gm_cell_in.widths.xa1: "HALF" is not a plain positive decimal number of um}

test netlist-refused-tune-widths {tune_gen has no drawing for widths of single instances} -body {
    set sizes $good
    dict set sizes cells tune_gen widths {xnb 5}
    orpine::netlist::write_layout_script $sizes $spec
} -returnCodes error -result {cell tune_gen has widths of single instances, which orpine::layout::tune_gen_layout cannot draw}

test netlist-fill {fill makes one subcircuit from template text} -body {
    set text [read_text [file join $templates tune_gen.spice]]
    set cell [orpine::netlist::fill $text tune_gen [dict get $good cells tune_gen sizes] {}]
    set lines [split $cell \n]
    list [lindex $lines 0] [lindex $lines end] [regexp -all {<} $cell] \
        [lsearch -inline -regexp $lines {^xnb }]
} -result {{.subckt tune_gen vtune ibias nbias vdd vss} {.ends tune_gen} 0 {xnb   nbias nbias vss vss sg13_lv_nmos w=10u l=8u  ng=1}}

test netlist-fill-unfilled {fill refuses a token without a size} -body {
    set text [read_text [file join $templates tune_gen.spice]]
    set sizes [dict get $good cells tune_gen sizes]
    dict unset sizes degen_l
    orpine::netlist::fill $text tune_gen $sizes {}
} -returnCodes error -result {tune_gen: no size for <degen_l>}

test netlist-fill-literal-width {fill refuses a width for an instance of literal width} -body {
    set text "* fixed\n.subckt <cell> a vss\nxa a a vss vss sg13_lv_nmos w=1u l=<a_l>\n.ends <cell>\n"
    orpine::netlist::fill $text fixed {a_l 1} {xa 2}
} -returnCodes error -result {fixed: xa has a literal width, not a size}

# ------------------------------------------------------------------------------
# Layout script
# ------------------------------------------------------------------------------

test netlist-layout-header {banner, generator and the parts not drawn yet} -body {
    lrange [split [orpine::netlist::write_layout_script $good $spec] \n] 0 5
} -result {{# ------------------------------------------------------------------------------} {# gmc_biquad_layout.tcl: Magic drawing script of the Gm-C lowpass biquad} {# ------------------------------------------------------------------------------} {# Generated by bin/orpine-sizer write from the sizes of spec/gmc_biquad.tcl,} {# version test-case. Edits are lost when it is written again.} {# Not drawn yet: cmfb, the capacitor arrays C1 and C2 and the top cell gmc_biquad.}}

# The script runs in a child interpreter, in which source and the drawing
# procedures only record their arguments, from a folder two below the
# project so that layout/ is found where it would be.
test netlist-layout-calls {the script finds layout/ and draws each cell with its sizes} -body {
    set folder [file join $runs project build gmc_biquad]
    file mkdir $folder
    set path [write_text [file join $folder gmc_biquad_layout.tcl] \
        [orpine::netlist::write_layout_script $half $spec]]
    set child [interp create]
    $child eval {
        rename source RealSource
        set ::sourced {}
        set ::calls {}
        proc source {path} {lappend ::sourced $path}
        namespace eval orpine::layout {}
        proc orpine::layout::gm_cell_layout {name sizes widths} {
            lappend ::calls [list gm_cell_layout $name $sizes $widths]
        }
        proc orpine::layout::tune_gen_layout {name sizes} {
            lappend ::calls [list tune_gen_layout $name $sizes]
        }
        proc quit {args} {lappend ::calls [list quit {*}$args]}
    }
    $child eval [list RealSource $path]
    set sourced [lmap file [$child eval {set ::sourced}] {
        string range $file [string length $runs/] end
    }]
    set calls [$child eval {set ::calls}]
    interp delete $child
    set expected [list \
        [list gm_cell_layout gm_cell [dict get $half cells gm_cell sizes] {}] \
        [list gm_cell_layout gm_cell_in [dict get $half cells gm_cell_in sizes] \
            [list xa1 $half_width]] \
        [list tune_gen_layout tune_gen [dict get $half cells tune_gen sizes]] \
        [list quit -noprompt]]
    list $sourced [expr {$calls eq $expected}]
} -result {{project/layout/lib.tcl project/layout/gm_cell.tcl project/layout/tune_gen.tcl} 1}

# ------------------------------------------------------------------------------
# Output files
# ------------------------------------------------------------------------------

test netlist-outputs {write_outputs writes both texts under the block's names} -body {
    set folder [file join $runs outputs]
    file delete -force $folder
    set written [orpine::netlist::write_outputs $good_path $spec $folder]
    list [lmap path $written {file tail $path}] \
        [expr {[read_text [lindex $written 0]] eq [orpine::netlist::write_netlist $good $spec]}] \
        [expr {[read_text [lindex $written 1]] eq [orpine::netlist::write_layout_script $good $spec]}]
} -result {{gmc_biquad.spice gmc_biquad_layout.tcl} 1 1}

test netlist-outputs-refused {a garbled sizes file fails and leaves the outputs as they were} -body {
    set folder [file join $runs outputs]
    file delete -force $folder
    orpine::netlist::write_outputs $good_path $spec $folder
    set before [read_text [file join $folder gmc_biquad.spice]]
    set garbled [write_text [file join $runs garbled.tcl] \
        [string map {{floating 40 ground 20} {floating 39 ground 20}} [good_text]]]
    list [catch {orpine::netlist::write_outputs $garbled $spec $folder} message] $message \
        [expr {[read_text [file join $folder gmc_biquad.spice]] eq $before}] \
        [lsort [glob -nocomplain -tails -directory $folder *]]
} -result {1 {build/tests/netlist/garbled.tcl: capacitors.c1.floating: 39 units, an odd count; the bottom plate alternates, so the count must be even} 1 {gmc_biquad.spice gmc_biquad_layout.tcl}}

test netlist-outputs-missing {a missing sizes file fails with its name} -body {
    orpine::netlist::write_outputs [file join $runs no_sizes.tcl] $spec [file join $runs outputs]
} -returnCodes error -result {build/tests/netlist/no_sizes.tcl: file: not found or not readable}

# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

# Operating point of the written block at tt with a differential input vid
proc block_op {name sizes vid} {
    set folder [file join $::runs $name]
    file mkdir $folder
    write_text [file join $folder gmc_biquad.spice] [orpine::netlist::write_netlist $sizes $::spec]
    set deck [string map [list @VID $vid] {gmc_biquad operating point at tt
* ------------------------------------------------------------------------------
* op.sp: operating point of the written gmc_biquad
* ------------------------------------------------------------------------------

.param vid = @VID

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include gmc_biquad.spice

vdd    vdd   0     1.2
vss    vss   0     0
vcm    vcm   0     0.7
vtune  vtune 0     0.33
ibias  vdd   ibias 5u
vinp   inp   0     {0.7 + vid/2}
vinn   inn   0     {0.7 - vid/2}
xdut   inp inn outp outn vtune vcm ibias vdd vss gmc_biquad

.control
op
let idd_ua     = -1e6*i(vdd)
let vout_cm    = (v(outp) + v(outn))/2
let v1_cm      = (v(xdut.v1p) + v(xdut.v1n))/2
let vod_mv     = 1e3*(v(outp) - v(outn))
print idd_ua vout_cm v1_cm vod_mv
.endc
.end
}]
    set ::env(PDK) ihp-sg13g2
    return [orpine::ngspice::run [orpine::ngspice::prepare_text $deck $folder {}] $folder \
        -name op -expect {idd_ua vout_cm v1_cm vod_mv}]
}

test netlist-ngspice-op {the written block loads in ngspice and finds its operating point} -body {
    set figures [block_op op_zero $good 0]
    dict for {name value} $figures {
        show $name $value
    }
    list [expr {[dict get $figures idd_ua] > 0 && [dict get $figures idd_ua] <= 200}] \
        [expr {abs([dict get $figures vod_mv]) < 0.1}]
} -result {1 1}

test netlist-ngspice-dc-gain {a differential input comes out at unity gain, not inverted} -body {
    set plus  [dict get [block_op op_plus $good 0.01] vod_mv]
    set minus [dict get [block_op op_minus $good -0.01] vod_mv]
    set gain [expr {($plus - $minus) / 20.0}]
    show "vod at vid +-10 mV" "$plus $minus" mV
    show "dc gain" $gain
    expr {$gain > 0.9 && $gain < 1.1}
} -result 1

test netlist-ngspice-half {halving xa1 of Gm1a alone shows as output offset} -body {
    set offset [dict get [block_op op_half $half 0] vod_mv]
    show "offset with xa1 of gm_cell_in at $half_width um" $offset mV
    expr {abs($offset) > 5}
} -result 1

cleanupTests
