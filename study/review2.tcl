#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# review2.tcl: second-review studies, ngspice runs and figures
# ------------------------------------------------------------------------------

set root  [file normalize [file join [file dirname [info script]] ..]]
set study [file join $root study]
set build [file join $root build study]

proc fail {message} {
    puts stderr "review2: $message"
    exit 1
}

lappend auto_path [file join $root lib]
package require orpine::ngspice

# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

# The runs go through orpine::ngspice, which voids a run on any error line and
# keeps ngspice to one thread. The figures of these decks are read from the log.
proc run_deck {name} {
    global study build
    set folder [file join $build $name]
    set text [orpine::ngspice::prepare [file join $study $name.sp] {}]
    if {[catch {orpine::ngspice::run $text $folder -name $name} message]} {
        fail "$name.sp: $message"
    }
    set handle [open [file join $folder $name.log]]
    set text [read $handle]
    close $handle
    return $text
}

# figures and fourier tables from the log
proc figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^review2 (\S+) (\S+)\s+(\S+)\s*$} $line -> group name value]} {
            if {$group ne "fourier"} {
                dict set result "$group $name" $value
            }
        }
    }
    return $result
}

proc figure {values key} {
    if {![dict exists $values $key]} {
        fail "figure $key missing from the log"
    }
    set value [dict get $values $key]
    if {![string is double -strict $value]} {
        fail "figure $key is not a number ($value)"
    }
    return $value
}

proc harmonics {text marker} {
    set result [dict create]
    set inside 0
    foreach line [split $text \n] {
        if {$line eq "review2 fourier $marker"} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[string match "review2 *" $line]} {
            break
        }
        set pattern {^\s*(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$}
        if {[regexp $pattern $line -> index frequency magnitude]} {
            dict set result $index [list $frequency $magnitude]
        }
    }
    foreach index {1 3} {
        if {![dict exists $result $index]} {
            fail "fourier table $marker has no harmonic $index"
        }
    }
    return $result
}

proc db {ratio} {
    return [expr {20.0 * log10($ratio)}]
}

# ------------------------------------------------------------------------------
# Case 1, biquad at 200 mVpp
# ------------------------------------------------------------------------------

set vpeak  0.1
set gm_one 80e-6
set text   [run_deck review2_biquad_tone]
set values [figures $text]

puts "Case 1: behavioural biquad, 200 mVpp differential input"
puts [format "  %-8s %-9s %-9s %-12s %-12s %-10s %-10s" \
    cells f0_MHz tone_kHz small_dB large_dB loss_dB hd3_dBc]
foreach variant {stated trimmed} {
    set f90 [figure $values "$variant f90"]
    foreach tone {fifth f0} {
        set small [figure $values "$variant h_$tone"]
        set table [harmonics $text "$variant $tone"]
        lassign [dict get $table 1] frequency first
        lassign [dict get $table 3] -         third
        set large [expr {$first / $vpeak}]
        puts [format "  %-8s %-9.4f %-9.1f %-12.3f %-12.3f %-10.3f %-10.1f" \
            $variant [expr {$f90 / 1e6}] [expr {$frequency / 1e3}] \
            [db $small] [db $large] [expr {[db $large] - [db $small]}] \
            [db [expr {$third / $first}]]]
    }
}
puts "  trimmed scale of tail and gm: [figure $values {trimmed scale}]"

set table [harmonics $text "cell fifth"]
lassign [dict get $table 1] - first
lassign [dict get $table 3] - third
set gm_large [expr {$first / $vpeak}]
puts [format "  one cell: Gm at 100 mV peak %.2f uS against %.2f uS small-signal, %.1f %% lower, HD3 %.1f dBc" \
    [expr {$gm_large * 1e6}] [expr {$gm_one * 1e6}] \
    [expr {100.0 * (1.0 - $gm_large / $gm_one)}] [db [expr {$third / $first}]]]
puts ""

# ------------------------------------------------------------------------------
# Case 3, Q against output load
# ------------------------------------------------------------------------------

set q_min 0.6363
set q_max 0.7777
set values [figures [run_deck review2_biquad_load]]

puts "Case 3: biquad Q with Vtune trimmed, linear Gm of 80 uS"
puts [format "  %-22s %-14s %-9s %-9s %-9s %-9s %s" \
    load untrimmed_MHz scale f0_MHz q change_% "q row"]
set q_open [expr {[figure $values {trimmed h0_open}] / [figure $values {trimmed h1k_open}]}]
foreach {load label} {open "none" cap "3 pF per side" res "100 kohm differential"} {
    set q [expr {[figure $values "trimmed h0_$load"] / [figure $values "trimmed h1k_$load"]}]
    set inside [expr {$q >= $q_min && $q <= $q_max ? "inside" : "outside"}]
    puts [format "  %-22s %-14.4f %-9.4f %-9.4f %-9.4f %-9.1f %s" \
        $label [expr {[figure $values "untrimmed f_$load"] / 1e6}] \
        [figure $values "trimmed scale_$load"] \
        [expr {[figure $values "trimmed f_$load"] / 1e6}] \
        $q [expr {100.0 * ($q / $q_open - 1.0)}] "$inside $q_min to $q_max"]
}
puts ""

# ------------------------------------------------------------------------------
# Case 4, pair device with source above bulk
# ------------------------------------------------------------------------------

set values [figures [run_deck review2_nmos_vsb]]

puts "Case 4: sg13_lv_nmos w=22u l=2.7u at tt, ID = 9 uA, VDS = 0.3 V"
puts [format "  %-8s %-9s %-9s %-9s %-9s %-9s" VSB_V ID_uA VGS_mV gm/ID vth_mV vdss_mV]
foreach {group vsb} {vsb0 0.0 vsb4 0.4} {
    set ids [figure $values "$group ids"]
    puts [format "  %-8.1f %-9.3f %-9.1f %-9.2f %-9.1f %-9.1f" $vsb \
        [expr {$ids * 1e6}] [expr {[figure $values "$group vgs"] * 1e3}] \
        [expr {[figure $values "$group gm"] / $ids}] \
        [expr {[figure $values "$group vth"] * 1e3}] \
        [expr {[figure $values "$group vdss"] * 1e3}]]
}
set shift [expr {[figure $values {vsb4 vgs}] - [figure $values {vsb0 vgs}]}]
set ratio [expr {([figure $values {vsb4 gm}] / [figure $values {vsb4 ids}]) \
    / ([figure $values {vsb0 gm}] / [figure $values {vsb0 ids}])}]
puts [format "  VGS shift %.1f mV, gm/ID change %+.1f %%, ID at the VSB = 0 gate voltage %.2f uA" \
    [expr {$shift * 1e3}] [expr {100.0 * ($ratio - 1.0)}] \
    [expr {[figure $values {table_vgs_at_vsb4 ids}] * 1e6}]]
