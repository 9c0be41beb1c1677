# ------------------------------------------------------------------------------
# sizes.test: sizes file reader, writer and cell templates
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::sizes

set cases [file join $root tests cases sizes]
set runs  [file join $root build tests sizes]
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

# Exact replacements, each of which must match once
proc replaced {text args} {
    foreach {old new} $args {
        set count [llength [regexp -all -inline -indices -- [RegexpQuote $old] $text]]
        if {$count != 1} {
            error "\"$old\" found $count times"
        }
        set text [string map [list $old $new] $text]
    }
    return $text
}

proc RegexpQuote {text} {
    return [regsub -all {[][{}()*+?.\\^$|]} $text {\\&}]
}

# The line of one cell with one size, or its widths, set to a value
proc with_size {text cell key value} {
    set pattern [string map [list CELL $cell KEY $key] \
        {^(    CELL +\{.*sizes \{(?:.* )?KEY )([^\s{}]+)(.*)$}]
    if {[regexp -all -line $pattern $text] != 1} {
        error "no single size $key in cell $cell"
    }
    return [regsub -line $pattern $text "\\1[Literal $value]\\3"]
}

proc with_widths {text cell value} {
    set pattern [string map [list CELL $cell] \
        {^(    CELL +\{template \S+ +sizes \{[^{}]*\})( widths \{[^{}]*\})?(\}.*)$}]
    if {[regexp -all -line $pattern $text] != 1} {
        error "no single line of cell $cell"
    }
    return [regsub -line $pattern $text "\\1 widths [Literal [list $value]]\\3"]
}

# A regsub replacement that stands for itself
proc Literal {text} {
    return [string map {\\ \\\\ & \\&} $text]
}

proc variant {name text} {
    return [write_text [file join $::runs $name.tcl] $text]
}

# The message of a refused read, or "accepted"
proc refusal {path} {
    if {![catch {orpine::sizes::read $path} message]} {
        return accepted
    }
    set prefix "build/tests/sizes/[file tail $path]: "
    if {[string first $prefix $message] == 0} {
        return [string range $message [string length $prefix] end]
    }
    return $message
}

set good [variant good [good_text]]

# ------------------------------------------------------------------------------
# Good file
# ------------------------------------------------------------------------------

test sizes-good-read {the good case is read with its cells in block order} -body {
    set sizes [orpine::sizes::read $good]
    list [dict get $sizes block] [dict get $sizes spec] [dict get $sizes version] \
        [dict keys [dict get $sizes cells]] \
        [dict get $sizes cells gm_cell sizes pair_l] \
        [dict get $sizes cells gm_cell_in sizes pair_w] \
        [dict get $sizes capacitors c1] [dict get $sizes capacitors c2]
} -result {gmc_biquad spec/gmc_biquad.tcl test-case {gm_cell gm_cell_in tune_gen cmfb} 2.7 11.5 {floating 40 ground 20} {floating 20 ground 10}}

test sizes-good-widths-default {widths default to empty where the file leaves them out} -body {
    set sizes [orpine::sizes::read $good]
    list [dict get $sizes cells tune_gen widths] [dict get $sizes cells gm_cell widths]
} -result {{} {}}

test sizes-good-cmfb-tokens {the cmfb sizes are exactly the tokens of its template} -body {
    set sizes [orpine::sizes::read $good]
    expr {[lsort [dict keys [dict get $sizes cells cmfb sizes]]]
        eq [lsort [dict keys [dict get [orpine::sizes::template cmfb] tokens]]]}
} -result 1

test sizes-good-comment-brace {a brace in a comment line does not unbalance the file} -body {
    refusal [variant comment_brace [replaced [good_text] \
        "capacitors \{" "# an open brace \{ in a comment\ncapacitors \{"]]
} -result accepted

test sizes-missing-file {a missing sizes file fails with its name} -body {
    orpine::sizes::read [file join $runs no_such_sizes.tcl]
} -returnCodes error -result {build/tests/sizes/no_such_sizes.tcl: file: not found or not readable}

# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

test sizes-write-round-trip {a written file reads back to the same dict} -body {
    set sizes [orpine::sizes::read $good]
    set path [orpine::sizes::write [file join $runs written.tcl] $sizes]
    expr {[orpine::sizes::read $path] eq $sizes}
} -result 1

test sizes-write-header {the written file says it is generated by the size stage} -body {
    orpine::sizes::write [file join $runs written.tcl] [orpine::sizes::read $good]
    lrange [split [read_text [file join $runs written.tcl]] \n] 0 1
} -result {{# Generated by bin/orpine-sizer size from spec/gmc_biquad.tcl, version test-case.} {# Widths and lengths in um, capacitors in cap_cmim units. Read as data.}}

test sizes-write-layout {one key a line, values and the sizes of each cell lined up} -body {
    set sizes [orpine::sizes::read $good]
    dict set sizes cells gm_cell_in widths {xa1 5.75}
    orpine::sizes::write [file join $runs written.tcl] $sizes
    set plain {}
    set columns {}
    foreach line [split [read_text [file join $runs written.tcl]] \n] {
        if {[regexp {^(block|spec|version|    unit_w|    c1)\M} $line]} {
            lappend plain $line
        }
        if {[regexp {^    (gm_cell|gm_cell_in|tune_gen|cmfb) } $line]} {
            lappend columns [string first " sizes " $line]
        }
    }
    list $plain [lsort -unique $columns] [llength $columns]
} -result {{{block    gmc_biquad} {spec     spec/gmc_biquad.tcl} {version  test-case} {    unit_w 10} {    c1     {floating 40 ground 20}}} 33 4}

test sizes-write-widths-kept {widths of one instance survive the round trip} -body {
    set sizes [orpine::sizes::read $good]
    dict set sizes cells gm_cell_in widths {xa1 5.75}
    orpine::sizes::write [file join $runs written.tcl] $sizes
    dict get [orpine::sizes::read [file join $runs written.tcl]] cells gm_cell_in widths
} -result {xa1 5.75}

test sizes-write-refused {the writer refuses what the reader would refuse and writes nothing} -body {
    set sizes [orpine::sizes::read $good]
    dict set sizes capacitors c1 {floating 41 ground 20}
    file delete [file join $runs refused_write.tcl]
    list [catch {orpine::sizes::write [file join $runs refused_write.tcl] $sizes} message] \
        $message [file exists [file join $runs refused_write.tcl]]
} -result {1 {build/tests/sizes/refused_write.tcl: capacitors.c1.floating: 41 units, an odd count; the bottom plate alternates, so the count must be even} 0}

# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

# name, edit of the good text, message after the file name
set refused {
    garbled_number   {with_size $text gm_cell pair_w 11um}
        {cells.gm_cell.sizes.pair_w: "11um" is not a plain positive decimal number of um}
    hex_number       {with_size $text gm_cell pair_w 0x0b}
        {cells.gm_cell.sizes.pair_w: "0x0b" is not a plain positive decimal number of um}
    exponent         {with_size $text tune_gen ref_l 8e0}
        {cells.tune_gen.sizes.ref_l: "8e0" is not a plain positive decimal number of um}
    negative         {with_size $text gm_cell tail_l -2}
        {cells.gm_cell.sizes.tail_l: "-2" is not a plain positive decimal number of um}
    zero_size        {with_size $text gm_cell tail_l 0.000}
        {cells.gm_cell.sizes.tail_l: "0.000" is not a plain positive decimal number of um}
    missing_top_key  {replaced $text {version  test-case} {}}
        {version: missing}
    unknown_top_key  {replaced $text {version  test-case} "version  test-case\nauthor   nobody"}
        {author: unknown key}
    missing_cell     {regsub -line {^    cmfb .*$} $text {}}
        {cells.cmfb: missing}
    unknown_cell     {replaced $text {    tune_gen   } {    tune_gen_b }}
        {cells.tune_gen_b: unknown key}
    duplicate_cell   {replaced $text "cells \{" "cells \{\n    cmfb {template cmfb sizes {}}"}
        {cells.cmfb: given twice}
    unknown_cell_key {replaced $text {template tune_gen sizes} {template tune_gen count 2 sizes}}
        {cells.tune_gen.count: unknown key}
    unknown_template {replaced $text {template tune_gen sizes} {template tune_gem sizes}}
        {cells.tune_gen.template: templates/tune_gem.spice not found}
    unfilled_token   {replaced $text { trim_w 3.6 tail_w 10 } { tail_w 10 }}
        {cells.gm_cell.sizes.trim_w: missing; templates/gm_cell.spice uses <trim_w>}
    unused_size      {replaced $text {trim_w 3.6 tail_w 10 tail_l 2} {trim_w 3.6 tail_w 10 tail_l 2 spare_w 3}}
        {cells.gm_cell.sizes.spare_w: not used by templates/gm_cell.spice}
    width_off_grid   {with_size $text gm_cell pair_w 11.002}
        {cells.gm_cell.sizes.pair_w: 11.002 um is off the 5 nm grid}
    length_sub_nm    {with_size $text gm_cell load_l 3.0001}
        {cells.gm_cell.sizes.load_l: 3.0001 um is off the 5 nm grid}
    widths_off_grid  {with_widths $text gm_cell_in {xa1 5.752}}
        {cells.gm_cell_in.widths.xa1: 5.752 um is off the 5 nm grid}
    widths_unknown   {with_widths $text gm_cell_in {xa9 5.75}}
        {cells.gm_cell_in.widths.xa9: no instance xa9 in templates/gm_cell.spice}
    widths_garbled   {with_widths $text gm_cell_in {xa1 HALF}}
        {cells.gm_cell_in.widths.xa1: "HALF" is not a plain positive decimal number of um}
    widths_odd       {with_widths $text gm_cell_in {xa1}}
        {cells.gm_cell_in.widths: not a dict (1 elements, an odd count)}
    floating_odd     {replaced $text {floating 40 ground 20} {floating 39 ground 20}}
        {capacitors.c1.floating: 39 units, an odd count; the bottom plate alternates, so the count must be even}
    floating_zero    {replaced $text {floating 20 ground 10} {floating 0 ground 10}}
        {capacitors.c2.floating: no units between the node pair}
    floating_whole   {replaced $text {floating 20 ground 10} {floating 20.0 ground 10}}
        {capacitors.c2.floating: "20.0" is not a whole number of units}
    ground_whole     {replaced $text {ground 10} {ground 2.5}}
        {capacitors.c2.ground: "2.5" is not a whole number of units}
    ground_zero      {replaced $text {ground 10} {ground 0}}
        {capacitors.c2.ground: no units to vss; the grounded part compensates the common-mode loop}
    ground_negative  {replaced $text {ground 20} {ground -20}}
        {capacitors.c1.ground: "-20" is not a whole number of units}
    capacitor_key    {replaced $text {floating 20 ground 10} {floating 20}}
        {capacitors.c2.ground: missing}
    missing_array    {replaced $text "    c2     \{floating 20 ground 10\}\n" {}}
        {capacitors.c2: missing}
    unit_garbled     {replaced $text {unit_w 10} {unit_w 10u}}
        {capacitors.unit_w: "10u" is not a plain positive decimal number of um}
    block_unknown    {replaced $text {block    gmc_biquad} {block    pierce_xo}}
        {block: "pierce_xo" is not a block with a netlist, only gmc_biquad}
    spec_absolute    {replaced $text {spec     spec/gmc_biquad.tcl} {spec     /spec/gmc_biquad.tcl}}
        {spec: /spec/gmc_biquad.tcl is not relative to the project}
    unbalanced       {replaced $text "figures \{" "figures \{ \{"}
        {file: not a dict (unmatched open brace in list)}
    figures_garbled  {replaced $text {tt {f0 1.59e6 q 0.7071}} {tt}}
        {figures: not a dict (1 elements, an odd count)}
}

foreach {name edit message} $refused {
    test sizes-refused-$name "sizes file refused: $name" -body {
        set text [good_text]
        refusal [variant refused_$name [eval $edit]]
    } -result $message
}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

# name, edit, expected: each limit just inside and just past
set limits {
    nmos_l_least     {with_size $text gm_cell pair_l 0.13}     accepted
    nmos_l_past      {with_size $text gm_cell pair_l 0.125}
        {cells.gm_cell.sizes.pair_l: L 0.125 um of xdn1 (sg13_lv_nmos) is below the kit's least L of 0.13 um}
    nmos_w_least     {with_size $text gm_cell tail_w 0.15}     accepted
    nmos_w_past      {with_size $text gm_cell tail_w 0.145}
        {cells.gm_cell.sizes.tail_w: W 0.145 um of xt1 (sg13_lv_nmos) is below the kit's least W of 0.15 um}
    pmos_l_least     {with_size $text gm_cell load_l 0.13}     accepted
    pmos_l_past      {with_size $text gm_cell load_l 0.125}
        {cells.gm_cell.sizes.load_l: L 0.125 um of xdp1 (sg13_lv_pmos) is below the kit's least L of 0.13 um}
    pmos_w_least     {with_size $text gm_cell trim_w 0.15}     accepted
    pmos_w_past      {with_size $text gm_cell trim_w 0.145}
        {cells.gm_cell.sizes.trim_w: W 0.145 um of xe1 (sg13_lv_pmos) is below the kit's least W of 0.15 um}
    widths_least     {with_widths $text gm_cell_in {xa1 0.15}} accepted
    widths_past      {with_widths $text gm_cell_in {xa1 0.145}}
        {cells.gm_cell_in.widths.xa1: W 0.145 um of xa1 (sg13_lv_nmos) is below the kit's least W of 0.15 um}
    grid_on          {with_size $text gm_cell pair_w 11.005}   accepted
    grid_past        {with_size $text gm_cell pair_w 11.004}
        {cells.gm_cell.sizes.pair_w: 11.004 um is off the 5 nm grid}
    grid_trailing    {with_size $text gm_cell pair_w 11.0050}  accepted
    unit_least       {replaced $text {unit_w 10} {unit_w 2}}   accepted
    unit_below       {replaced $text {unit_w 10} {unit_w 1.995}}
        {capacitors.unit_w: W 1.995 um of unit (cap_cmim) is below the kit's least W of 2 um}
    unit_greatest    {replaced $text {unit_l 10} {unit_l 30}}  accepted
    unit_above       {replaced $text {unit_l 10} {unit_l 30.005}}
        {capacitors.unit_l: L 30.005 um of unit (cap_cmim) is above the kit's greatest L of 30 um}
    floating_least   {replaced $text {floating 20 ground 10} {floating 2 ground 10}} accepted
    ground_least     {replaced $text {ground 10} {ground 1}}   accepted
    leading_zero     {with_size $text gm_cell pair_w 011}      accepted
}

foreach {name edit expected} $limits {
    test sizes-limit-$name "limit case: $name" -body {
        set text [good_text]
        refusal [variant limit_$name [eval $edit]]
    } -result $expected
}

test sizes-leading-zero-decimal {a leading zero is read as decimal, not octal} -body {
    set sizes [orpine::sizes::read [variant limit_leading_zero \
        [with_size [good_text] gm_cell pair_w 011]]]
    orpine::sizes::nanometres pair_w [dict get $sizes cells gm_cell sizes pair_w]
} -result 11000

# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

test sizes-microns {nm to um text without trailing zeros} -body {
    lmap nm {130 150 2700 11000 5750 10005} {orpine::sizes::microns $nm}
} -result {0.13 0.15 2.7 11 5.75 10.005}

test sizes-snap {snap rounds to the 5 nm grid and prints a plain decimal} -body {
    lmap value {2.7000000000000002 0.1274 0.1276 5.7525 11} {orpine::sizes::snap $value}
} -result {2.7 0.125 0.13 5.755 11}

test sizes-snap-refused {snap refuses a value that is not a positive number} -body {
    orpine::sizes::snap 0x10
} -returnCodes error -result {snap: "0x10" is not a positive number of um}

# ------------------------------------------------------------------------------
# Templates
# ------------------------------------------------------------------------------

test sizes-template-real {the templates of the block parse, with their ports} -body {
    lmap name {gm_cell tune_gen cmfb} {
        list $name [dict get [orpine::sizes::template $name] ports]
    }
} -match glob -result {{gm_cell {inp inn outp outn cmfb pbias nbias vdd vss}} {tune_gen {vtune ibias nbias vdd vss}} {cmfb *}}

test sizes-template-tokens {gm_cell tokens and where they are used} -body {
    set tokens [dict get [orpine::sizes::template gm_cell] tokens]
    list [lsort [dict keys $tokens]] [llength [dict get $tokens trim_w]] \
        [lindex [dict get $tokens load_l] 0]
} -result {{load_l load_w pair_l pair_w tail_l tail_w trim_w} 4 {xdp1 sg13_lv_pmos l}}

# a small template, with one line changed in each case
set small_template {* small
.subckt <cell> a b vss
xa  a b vss vss sg13_lv_nmos w=<a_w> l=<a_l> ng=1
.ends <cell>
}

set template_refusals {
    token_node   {xa  a b vss vss} {xa  a <b> vss vss}
        {small line 3: a token stands among the nodes or the model}
    token_ng     {ng=1} {ng=<fingers>}
        {small line 3: a token must be the whole value of w= or l=}
    token_part   {w=<a_w>} {w=<a_w>u}
        {small line 3: a token must be the whole value of w= or l=}
    multiplier   {ng=1} {ng=1 m=2}
        {small line 3: m= on xa; repeat the instance instead}
    named        {.subckt <cell>} {.subckt small}
        {small line 2: the subcircuit must be named <cell> and have ports}
    ends         {.ends <cell>} {.ends}
        {small line 4: .ends must name <cell>}
    element      {xa  a b} {ra  a b}
        {small line 3: neither an instance, a comment nor a blank line}
    outside      {* small} {xb a b sg13_lv_nmos}
        {small line 1: only comments may stand outside the subcircuit}
    twice        {.ends <cell>} "xa  a b vss vss sg13_lv_nmos w=1u l=1u\n.ends <cell>"
        {small line 4: instance xa given twice}
    cell_token   {w=<a_w>} {w=<cell>}
        {small line 3: <cell> stands for the subcircuit name, not a size}
}

foreach {name old new message} $template_refusals {
    test sizes-template-$name "template refused: $name" -body {
        orpine::sizes::parse_template [replaced $small_template $old $new] small
    } -returnCodes error -result $message
}

cleanupTests
