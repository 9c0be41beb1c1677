# ------------------------------------------------------------------------------
# probe.test: common-mode loop probe, insertion and loop figures
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::probe
package require orpine::ngspice

set cases [file join $root tests cases probe]
set runs  [file join $root build tests probe]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set netlist [read_text [file join $cases gmc_biquad.spice]]

# Applies string map pairs to the fixture, each of which must hit once
proc edited {pairs} {
    set text $::netlist
    foreach {old new} $pairs {
        if {[regexp -all -- [string map {. \\. ( \\( ) \\) + \\+ * \\*} $old] $text] != 1} {
            error "edit \"$old\" does not hit the fixture once"
        }
        set text [string map [list $old $new] $text]
    }
    return $text
}

proc moved {loop} {
    lmap move [dict get $loop moved] {lindex $move 0}
}

# ------------------------------------------------------------------------------
# Insertion
# ------------------------------------------------------------------------------

set loop_gates {xe1 xf1 xf2 xe2}

test probe-loops-found "both loops, their nets and the node pairs they sense" -body {
    lmap loop [orpine::probe::loops $netlist gmc_biquad] {
        list [dict get $loop name] [dict get $loop net] [dict get $loop driver] [dict get $loop sense]
    }
} -result {{v1 cm1 xcm1 {v1p v1n}} {out cm2 xcm2 {outp outn}}}

test probe-gates-exact "exactly the loop units of the two cells of each loop move" -body {
    set result {}
    foreach loop [orpine::probe::loops $netlist gmc_biquad] {
        set expected {}
        foreach cell [dict get {v1 {xgm1a xgm1b} out {xgm2a xgm2b}} [dict get $loop name]] {
            foreach gate $loop_gates {
                lappend expected $cell.$gate
            }
        }
        lappend result [moved $loop] [expr {[lsort [dict get $loop gates]] eq [lsort $expected]}]
    }
    set result
} -result {{xgm1a xgm1b} 1 {xgm2a xgm2b} 1}

test probe-insert-lines "the probed block differs in the four cell lines and the probe lines only" -body {
    set probed [split [dict get [orpine::probe::insert $netlist gmc_biquad] text] \n]
    set original [split $netlist \n]
    set changed {}
    set added {}
    set index 0
    foreach line $probed {
        set before [lindex $original $index]
        if {[regexp {^(\* Tian probe|[vi]probe_)} $line]} {
            lappend added $line
            continue
        }
        if {[regexp -all -inline {\S+} $line] ne [regexp -all -inline {\S+} $before]} {
            lappend changed [regexp -all -inline {\S+} $line]
        }
        incr index
    }
    join [list [llength $probed] [llength $original] {*}$changed {*}$added] \n
} -result [join {
    373
    367
    {xgm1a inp inn v1p v1n cm1_gates pb1 nbias vdd vss gm_cell_in}
    {xgm1b outp outn v1n v1p cm1_gates pb1 nbias vdd vss gm_cell}
    {xgm2a v1p v1n outp outn cm2_gates pb2 nbias vdd vss gm_cell}
    {xgm2b outp outn outn outp cm2_gates pb2 nbias vdd vss gm_cell}
    {* Tian probe of loop v1}
    {vprobe_v1 cm1 cm1_gates dc 0 ac 0}
    {iprobe_v1 0 cm1_gates dc 0 ac 0}
    {* Tian probe of loop out}
    {vprobe_out cm2 cm2_gates dc 0 ac 0}
    {iprobe_out 0 cm2_gates dc 0 ac 0}
} \n]

test probe-gates-missing "a loop whose gates sit on no cell fails" -body {
    orpine::probe::loops [edited {
        "xgm1a  inp  inn  v1p  v1n  cm1 pb1" "xgm1a  inp  inn  v1p  v1n  cm9 pb1"
        "xgm1b  outp outn v1n  v1p  cm1 pb1" "xgm1b  outp outn v1n  v1p  cm9 pb1"
    }] gmc_biquad
} -returnCodes error -result {loop v1 of gmc_biquad: no load gates on net cm1}

test probe-gates-twice-amplifiers "two loop amplifiers on one net fail" -body {
    orpine::probe::loops [edited {
        "xcm2  outp outn vcm cm2" "xcm2  outp outn vcm cm1"
    }] gmc_biquad
} -returnCodes error -match glob -result {net cm1 of gmc_biquad is driven by xcm1 and xcm2; its gates are found twice}

test probe-gates-twice-block "a block defined twice fails" -body {
    orpine::probe::loops "$netlist\n.subckt gmc_biquad a b\n.ends gmc_biquad\n" gmc_biquad
} -returnCodes error -result {subcircuit gmc_biquad is defined twice}

test probe-gate-port-drain "a loop net that reaches a drain inside a cell fails" -body {
    orpine::probe::loops [edited {
        "xe1   outn cmfb  vdd  vdd sg13_lv_pmos w=5u     l=3u   ng=1\nxd1"
        "xe1   cmfb cmfb  vdd  vdd sg13_lv_pmos w=5u     l=3u   ng=1\nxd1"
    }] gmc_biquad
} -returnCodes error -match glob -result {net cmfb of gm_cell reaches xe1 at other than its gate}

test probe-gate-block-device "a loop net that reaches an NMOS gate in the block fails" -body {
    orpine::probe::loops [edited {
        ".ends gmc_biquad" "xstray cm1 cm1 vss vss sg13_lv_nmos w=1u l=1u ng=1\n.ends gmc_biquad"
    }] gmc_biquad
} -returnCodes error -result {net cm1 of gmc_biquad reaches xstray (sg13_lv_nmos), not a load gate}

test probe-gate-block-pmos "a PMOS load gate drawn flat in the block moves, a diode stays an error" -body {
    set flat [orpine::probe::loops [edited {
        ".ends gmc_biquad" "xflat v1p cm1 vdd vdd sg13_lv_pmos w=1u l=3u ng=1\n.ends gmc_biquad"
    }] gmc_biquad]
    set result [list [moved [lindex $flat 0]]]
    lappend result [catch {orpine::probe::loops [edited {
        ".ends gmc_biquad" "xdiode cm1 cm1 vdd vdd sg13_lv_pmos w=1u l=3u ng=1\n.ends gmc_biquad"
    }] gmc_biquad} message] $message
} -result {{xgm1a xgm1b xflat} 1 {net cm1 of gmc_biquad reaches xdiode other than as a load gate}}

test probe-node-taken "a probe node that exists already fails" -body {
    orpine::probe::insert [edited {
        ".ends gmc_biquad" "rstray cm2_gates vss 1meg\n.ends gmc_biquad"
    }] gmc_biquad
} -returnCodes error -result {net cm2_gates of gmc_biquad exists already; the probe needs it for loop out}

test probe-no-amplifier "a block without a loop amplifier fails" -body {
    orpine::probe::loops [edited {
        "xcm1  v1p  v1n  vcm cm1 pb1 nbias vdd vss cmfb" "* xcm1 left out"
        "xcm2  outp outn vcm cm2 pb2 nbias vdd vss cmfb" "* xcm2 left out"
    }] gmc_biquad
} -returnCodes error -result {gmc_biquad holds no instance of cmfb}

test probe-no-block "a netlist without the block fails" -body {
    orpine::probe::loops $netlist nokit_block
} -returnCodes error -result {subcircuit nokit_block not found}

test probe-continuation "continuation lines are joined before the nodes are read" -body {
    set text [edited {
        "xgm2b  outp outn outn outp cm2 pb2 nbias vdd vss gm_cell"
        "xgm2b  outp outn outn outp\n+ cm2 pb2 nbias vdd vss gm_cell"
    }]
    moved [lindex [orpine::probe::loops $text gmc_biquad] 1]
} -result {xgm2a xgm2b}

# ------------------------------------------------------------------------------
# Return ratio against a hand calculation
# ------------------------------------------------------------------------------

# A driver of gain -A behind Zs into gates of impedance Zl has the return
# ratio A Zl/(Zs + Zl). The injections below are solved by hand from KCL.
proc injections {gain zs zl} {
    set vg [expr {-1.0 / (1.0 + $gain + $zs / $zl)}]
    set vn [expr {1.0 + $vg}]
    set vc [expr {1.0 / (1.0 / $zl + (1.0 + $gain) / $zs)}]
    set current [expr {-(1.0 + $gain) * $vc / $zs}]
    return [list [list $vn 0.0] [list $vg 0.0] [list $current 0.0]]
}

test probe-ratio-hand "T = A Zl/(Zs + Zl) with both sides of the break loading it" -body {
    set result {}
    foreach {gain zs zl} {100.0 1e3 10e3  100.0 10e3 1e3  30.0 1.0 1e9} {
        lassign [orpine::probe::return_ratio {*}[injections $gain $zs $zl]] re im
        lappend result [format %.6f $re] [format %.1e $im] [format %.6f [expr {$gain * $zl / ($zs + $zl)}]]
    }
    set result
} -result {90.909091 0.0e+00 90.909091 9.090909 0.0e+00 9.090909 30.000000 0.0e+00 30.000000}

test probe-ratio-complex "a complex return ratio survives both injections" -body {
    # T = 10 exp(-j 60 deg) with Zs = Zl: the driver gain is 2 T
    set t_re [expr {10.0 * cos(-acos(-1) / 3)}]
    set t_im [expr {10.0 * sin(-acos(-1) / 3)}]
    # with Zs = Zl = 1, vg = -1/(2 + A), vn = 1 + vg, vc = 1/(2 + A), i = -(1 + A) vc
    set a_re [expr {2 * $t_re}]
    set a_im [expr {2 * $t_im}]
    set d_re [expr {2 + $a_re}]
    set d_im $a_im
    set mag [expr {$d_re * $d_re + $d_im * $d_im}]
    set inv_re [expr {$d_re / $mag}]
    set inv_im [expr {-$d_im / $mag}]
    set vg [list [expr {-$inv_re}] [expr {-$inv_im}]]
    set vn [list [expr {1 - $inv_re}] [expr {-$inv_im}]]
    set i_re [expr {-((1 + $a_re) * $inv_re - $a_im * $inv_im)}]
    set i_im [expr {-((1 + $a_re) * $inv_im + $a_im * $inv_re)}]
    lassign [orpine::probe::return_ratio $vn $vg [list $i_re $i_im]] re im
    list [format %.6f [expr {hypot($re, $im)}]] [format %.4f [expr {atan2($im, $re) * 180 / acos(-1)}]]
} -result {10.000000 -60.0000}

test probe-ratio-swapped "the probe turned round gives another loop gain" -body {
    lassign [injections 100.0 1e3 10e3] driver gates current
    lassign [orpine::probe::return_ratio $gates $driver $current] re im
    expr {abs($re - 90.909) > 1.0}
} -result 1

# ------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------

# T = A / ((1 + j f/p1)(1 + j f/p2)) on a log grid
proc two_pole {gain p1 p2 {first 1.0} {last 1e9}} {
    set frequencies {}
    set values {}
    for {set exponent [expr {log10($first)}]} {$exponent <= log10($last) + 1e-9} {set exponent [expr {$exponent + 0.05}]} {
        set f [expr {10.0 ** $exponent}]
        set a [expr {$f / $p1}]
        set b [expr {$f / $p2}]
        set d_re [expr {1.0 - $a * $b}]
        set d_im [expr {$a + $b}]
        set mag [expr {$d_re * $d_re + $d_im * $d_im}]
        lappend frequencies $f
        lappend values [list [expr {$gain * $d_re / $mag}] [expr {-$gain * $d_im / $mag}]]
    }
    return [list $frequencies $values]
}

# exact unity crossing and phase margin of the two-pole loop
proc two_pole_exact {gain p1 p2} {
    set low 1.0
    set high 1e12
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude [expr {$gain / sqrt((1 + ($middle / $p1) ** 2) * (1 + ($middle / $p2) ** 2))}]
        if {$magnitude > 1.0} {set low $middle} else {set high $middle}
    }
    set unity [expr {sqrt($low * $high)}]
    set pm [expr {180.0 - (atan($unity / $p1) + atan($unity / $p2)) * 180.0 / acos(-1)}]
    return [list $unity $pm]
}

test probe-figures-two-pole "loop gain, pole, unity and margin of a two-pole loop" -body {
    lassign [two_pole 1000.0 30e3 3e6] frequencies values
    set figures [orpine::probe::figures $frequencies $values]
    lassign [two_pole_exact 1000.0 30e3 3e6] unity pm
    list [format %.3f [dict get $figures loop_gain_db]] \
        [expr {abs([dict get $figures pole_hz] / 30e3 - 1) < 0.01}] \
        [expr {abs([dict get $figures unity_hz] / $unity - 1) < 0.01}] \
        [expr {abs([dict get $figures pm_deg] - $pm) < 0.5}]
} -result {60.000 1 1 1}

test probe-figures-margin-order "the lower second pole gives the smaller margin" -body {
    lassign [two_pole 1000.0 30e3 300e6] frequencies values
    set wide [dict get [orpine::probe::figures $frequencies $values] pm_deg]
    lassign [two_pole 1000.0 30e3 30e6] frequencies values
    set narrow [dict get [orpine::probe::figures $frequencies $values] pm_deg]
    expr {$narrow < $wide - 10}
} -result 1

test probe-figures-unity-beyond "a loop still above one at the last frequency fails" -body {
    lassign [two_pole 1000.0 30e3 3e6 1.0 5e6] frequencies values
    orpine::probe::figures $frequencies $values
} -returnCodes error -match glob -result {loop gain never falls to one below 44668*.* Hz}

test probe-figures-gain-at-one "a loop gain of one at the lowest frequency fails, just above passes" -body {
    lassign [two_pole 1.0 30e3 3e6] frequencies values
    set result [catch {orpine::probe::figures $frequencies $values} message]
    lappend result $message
    lassign [two_pole 1.001 30e3 3e6] frequencies values
    lappend result [format %.4f [dict get [orpine::probe::figures $frequencies $values] loop_gain_db]]
} -result {1 {loop gain 1 at 1 Hz is not above one} 0.0087}

test probe-figures-positive "a loop of positive feedback fails" -body {
    lassign [two_pole 1000.0 30e3 3e6] frequencies values
    set values [lmap value $values {lmap part $value {expr {-$part}}}]
    orpine::probe::figures $frequencies $values
} -returnCodes error -result {loop phase 180.0 deg at 1 Hz: the loop is not negative feedback there}

test probe-figures-short "a response of two points fails" -body {
    orpine::probe::figures {1 10} {{100 0} {10 -10}}
} -returnCodes error -result {loop response needs at least 3 points and one value per frequency}

test probe-read-missing "a missing injection file fails" -body {
    file delete -force [file join $runs missing]
    orpine::probe::Read [file join $runs missing] v1
} -returnCodes error -match glob -result {wrdata file * not found}

test probe-read-garbled "a garbled injection file fails" -body {
    set folder [file join $runs garbled]
    write_text [file join $folder probe_v1_voltage.txt] "1 1 0 -0.01 0\n10 1 0 -0.01 0\n100 1 zero -0.01 0\n"
    write_text [file join $folder probe_v1_current.txt] "1 -1 0\n10 -1 0\n100 -1 0\n"
    orpine::probe::Read $folder v1
} -returnCodes error -match glob -result {line 3 of *probe_v1_voltage.txt: *}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

test probe-signoff-deck "the header takes the place of the .lib lines and of vdd" -body {
    set text [orpine::probe::signoff_deck [read_text [file join $root benches cmfb.sp]] header.spice]
    list [llength [regexp -all -inline -line {^\.lib\s.*$} $text]] \
        [llength [regexp -all -inline -line {^\.include header\.spice$} $text]] \
        [llength [regexp -all -inline -line {^\.param\s+vdd\s.*$} $text]]
} -result {0 1 0}

test probe-signoff-deck-no-lib "a deck without .lib lines fails" -body {
    orpine::probe::signoff_deck "title\n.param vdd = 1.2\n.end\n" header.spice
} -returnCodes error -result {the deck holds no .lib line to make way for the header}

test probe-deck-instances "a deck with the block twice fails" -body {
    set probed [orpine::probe::insert $netlist gmc_biquad]
    set text [read_text [file join $root benches cmfb.sp]]
    set text [string map {"xdut   inp" "xdut2  inp inn outp outn vtune vcm ibias vdd vss gmc_biquad\nxdut   inp"} $text]
    orpine::probe::deck $text gmc_biquad [dict get $probed loops] {inp inn outp outn vtune vcm ibias vdd vss}
} -returnCodes error -result {the deck holds 2 instances of gmc_biquad, needs 1}

test probe-command-no-gates "the signoff command fails with a message when a loop has no gates" -body {
    set folder [file join $runs command]
    file delete -force $folder
    set broken [file join $folder cells.spice]
    write_text $broken [edited {
        "xgm2a  v1p  v1n  outp outn cm2 pb2" "xgm2a  v1p  v1n  outp outn cm9 pb2"
        "xgm2b  outp outn outn outp cm2 pb2" "xgm2b  outp outn outn outp cm9 pb2"
    }]
    write_text [file join $folder header.spice] "* header\n"
    set status [catch {
        exec env SIGNOFF_HEADER=[file join $folder header.spice] SIGNOFF_NETLIST=$broken \
            SIGNOFF_DIR=$folder SIGNOFF_TEMP=27 [info nameofexecutable] \
            [file join $root benches cmfb.tcl] 2>@1
    } message]
    list $status [lindex [split $message \n] 0]
} -result {1 {cmfb: loop out of gmc_biquad: no load gates on net cm2}}

# ------------------------------------------------------------------------------
# The same probe drawn by hand
# ------------------------------------------------------------------------------

# Both runs hold vtune at 0.336 V at tt, the bench by equal range ends, so
# that it clamps there. The hand deck works the loop gain out in the control
# language.
test probe-hand-drawn "the bench's probe against the probe drawn into a copy by hand" -body {
    set hand [orpine::ngspice::run \
        [orpine::ngspice::prepare [file join $cases hand_probe.sp] {process tt temp 27}] \
        [file join $runs hand] -name hand_probe]
    set deck [orpine::ngspice::prepare [file join $root benches cmfb.sp] \
        {process tt temp 27 vtune_low 0.336 vtune_high 0.336}]
    set deck [string map {../build/gmc_biquad/gmc_biquad.spice gmc_biquad.spice} $deck]
    set bench [dict get [orpine::probe::run $deck $netlist gmc_biquad.spice gmc_biquad \
        [file join $runs bench]] figures]
    set result {}
    foreach loop {v1 out} {
        lappend result $loop \
            [expr {abs([dict get $bench loop_gain_db_$loop] - [dict get $hand loop_gain_db_$loop]) < 0.05}] \
            [expr {abs([dict get $bench pm_deg_$loop] - [dict get $hand pm_deg_$loop]) < 0.5}]
    }
    set result
} -result {v1 1 1 out 1 1}

# ------------------------------------------------------------------------------
# Common-mode admittance of v1 with its loop opened
# ------------------------------------------------------------------------------

package require orpine::sizes

# The netlist with the probes of the named loops replaced by an inductor to
# the gates and a capacitor from the gates to ground
proc opened {loops} {
    set text [dict get [orpine::probe::insert $::netlist gmc_biquad] text]
    foreach loop $loops {
        set count 0
        incr count [regsub -line "^vprobe_$loop (\\S+) (\\S+) dc 0 ac 0\$" $text \
            "lbreak_$loop \\1 \\2 1e12" text]
        incr count [regsub -line "^iprobe_$loop 0 (\\S+) dc 0 ac 0\$" $text \
            "cbreak_$loop \\1 0 1e6" text]
        if {$count != 2} {
            error "the probe of loop $loop was not found"
        }
    }
    return $text
}

proc admittance {name loops} {
    set folder [file join $::runs $name]
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder opened.spice] [opened $loops]
    set text [read_text [file join $::cases admittance.sp]]
    set text [string map [list ".include opened.spice" ".include [file join $folder opened.spice]"] $text]
    return [orpine::ngspice::run [orpine::ngspice::prepare_text $text $::cases {process tt temp 27}] \
        $folder -name admittance -expect {g_us c_pf}]
}

# The sizer's loop model takes off the conductance that returns through
# Gm2a, the output loop and Gm1b (doc/cmfb.md, section 4). With the v1 loop
# opened and the output loop closed, the pole of the pair must lie within
# the 25 % of the prediction check of the sizer's cm_pole_v1 at tt.
test probe-admittance-v1 "the v1 pole from its opened-loop admittance against the sizer at tt" -body {
    set figures [admittance admittance_v1 v1]
    set pole [expr {1e-6 * [dict get $figures g_us] / (2 * acos(-1) * 1e-12 * [dict get $figures c_pf])}]
    set sizes [orpine::sizes::read [file join $root build gmc_biquad sizes.tcl]]
    set predicted [dict get $sizes figures cm_pole_v1@tt value]
    puts [format "probe admittance v1 at tt: %.3f uS, %.3f pF, pole %.2f kHz against %.2f kHz predicted" \
        [dict get $figures g_us] [dict get $figures c_pf] [expr {$pole / 1e3}] [expr {$predicted / 1e3}]]
    expr {abs($pole / $predicted - 1) <= 0.25}
} -result 1

# With the output loop opened as well, nothing holds the output common mode,
# and the path through Gm2a and Gm1b drives v1 further the way it moved.
test probe-admittance-both-open "with both loops opened the v1 common-mode conductance turns negative" -body {
    set figures [admittance admittance_both {v1 out}]
    puts [format "probe admittance v1 at tt, both loops opened: %.3f uS, %.3f pF" \
        [dict get $figures g_us] [dict get $figures c_pf]]
    expr {[dict get $figures g_us] < 0.0}
} -result 1

test probe-admittance-no-probe "opening a loop without a probe fails" -body {
    opened {v1 v2}
} -returnCodes error -result {the probe of loop v2 was not found}

cleanupTests
