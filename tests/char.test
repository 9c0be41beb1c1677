# ------------------------------------------------------------------------------
# char.test: characterisation jobs, cache, worker pool and refusals
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require orpine::spec
package require orpine::tables
package require orpine::char

set spec   [orpine::spec::load [file join $root spec gmc_biquad.tcl]]
set cases  [file join $root tests cases char]
set runs   [file join $root build tests char]
set sizer  [file join $root bin orpine-sizer]

proc Read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc Write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Passive-table jobs of some corners, the fastest real jobs there are
proc passive_jobs {folder corners} {
    global spec
    return [lsearch -all -inline -regexp [lmap job [orpine::char::jobs $spec $folder] {
        expr {[dict get $job table] eq "passives" && [dict get $job corner] in $corners
            ? $job : ""}
    }] .]
}

# Runs the command line and returns {status stderr}.
proc sizer {args} {
    global sizer runs
    file mkdir $runs
    set status 0
    if {[catch {exec tclsh $sizer {*}$args 2> [file join $runs stderr.txt]} message details]} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "orpine-sizer did not run: $message"
        }
        set status [lindex $code 2]
    }
    return [list $status [Read [file join $runs stderr.txt]]]
}

# ------------------------------------------------------------------------------
# Jobs and cache
# ------------------------------------------------------------------------------

test char-jobs-every-corner {five tables for each of the nine corners of the spec} -body {
    set jobs [orpine::char::jobs $spec [file join $runs empty]]
    list [llength $jobs] [lsort -unique [lmap job $jobs {dict get $job corner}]] \
        [lsort -unique [lmap job $jobs {dict get $job reused}]]
} -result [list 45 [lsort [dict keys [orpine::spec::corners $spec]]] 0]

test char-hash-follows-corner {the hash changes with the corner settings and not otherwise} -body {
    set tt   [orpine::char::table_hash $spec tt passives all]
    set hot  [orpine::char::table_hash $spec ss_hot passives all]
    set tt2  [orpine::char::table_hash $spec tt passives all]
    list [expr {$tt eq $tt2}] [expr {$tt ne $hot}]
} -result {1 1}

test char-pool-builds-and-reuses {the pool builds the tables and a second plan reuses them} -body {
    set folder [file join $runs pool]
    file delete -force $folder
    set jobs [passive_jobs $folder {tt ss_hot ff_cold}]
    set done [orpine::char::run_jobs $jobs 2]
    set again [passive_jobs $folder {tt ss_hot ff_cold}]
    list $done [lmap job $again {dict get $job reused}] \
        [dict get [orpine::char::load_table $spec $folder ss_hot passives all] cmim_area]
} -match glob -result {3 {1 1 1} 0.0016*}

test char-reuse-other-corner {a table of another corner with the same hash is built again} -body {
    set folder [file join $runs other_corner]
    file delete -force $folder
    orpine::char::run_jobs [passive_jobs $folder {sf_hot}] 1
    set source [orpine::char::table_path $folder sf_hot passives all]
    set target [orpine::char::table_path $folder ff_hot passives all]
    file mkdir [file dirname $target]
    file copy $source $target

    # The passives deck leaves out process and vdd, so both hashes agree.
    list [expr {[orpine::char::table_hash $spec sf_hot passives all]
            eq [orpine::char::table_hash $spec ff_hot passives all]}] \
        [lmap job [passive_jobs $folder {sf_hot ff_hot}] {list [dict get $job corner] [dict get $job reused]}]
} -result {1 {{sf_hot 1} {ff_hot 0}}}

# The sources are read from a copy of lib/orpine, whose noise.tcl gains a
# comment line.
test char-hash-follows-source {the hash follows the package sources and not their folder} -body {
    set copy [file join $runs source_copy]
    file delete -force $copy
    file copy [file join $root lib orpine] $copy
    set before [orpine::char::table_hash $spec tt noise nmos]
    set saved $orpine::char::folder
    try {
        set orpine::char::folder $copy
        set same [orpine::char::table_hash $spec tt noise nmos]
        set channel [open [file join $copy noise.tcl] a]
        puts $channel "# edited"
        close $channel
        set edited [orpine::char::table_hash $spec tt noise nmos]
        set gmid [orpine::char::table_hash $spec tt gmid nmos]
    } finally {
        set orpine::char::folder $saved
    }
    list [expr {$same eq $before}] [expr {$edited ne $before}] \
        [expr {$gmid eq [orpine::char::table_hash $spec tt gmid nmos]}]
} -result {1 1 1}

test char-hash-required-source {an edit of gmid.tcl, which noise.tcl requires, moves the noise hash} -body {
    set copy [file join $runs source_copy_gmid]
    file delete -force $copy
    file copy [file join $root lib orpine] $copy
    set before [orpine::char::table_hash $spec tt noise nmos]
    set saved $orpine::char::folder
    try {
        set orpine::char::folder $copy
        set channel [open [file join $copy gmid.tcl] a]
        puts $channel "# edited"
        close $channel
        set edited [orpine::char::table_hash $spec tt noise nmos]
    } finally {
        set orpine::char::folder $saved
    }
    expr {$edited ne $before}
} -result 1

test char-hash-missing-source {a missing package file stops the hash} -body {
    set saved $orpine::char::folder
    try {
        set orpine::char::folder [file join $runs no_sources]
        orpine::char::table_hash $spec tt noise nmos
    } finally {
        set orpine::char::folder $saved
    }
} -returnCodes error -match glob -result {package file *no_sources*noise.tcl not found}

test char-pool-jobs-zero {a pool of zero jobs is refused} -body {
    orpine::char::run_jobs {} 0
} -returnCodes error -result {jobs "0" is not a positive whole number}

# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

test char-no-figures {an ngspice run that prints no figures stops the pool, naming its folder} -body {
    set folder [file join $runs no_figures]
    set text [Read [file join $root tests cases ngspice_divider.sp]]
    regsub -all -line {^\s*(print|echo).*$} $text "" text
    set job [dict create name "probe deck" corner tt packages {orpine::ngspice} \
        command [list ::orpine::ngspice::run $text] folder $folder \
        output [file join $folder out.txt] table probe hash [string repeat 0 64] reused 0]
    orpine::char::run_jobs [list $job] 1
} -returnCodes error -match glob -result "characterise: probe deck at tt failed in *no_figures: *printed no figures*"

test char-hash-mismatch {a table whose hash does not match its deck stops the reader} -body {
    set folder [file join $runs pool]
    set path [orpine::char::table_path $folder tt passives all]
    set text [Read $path]
    regsub {hash [0-9a-f]{64}} $text "hash [string repeat a 64]" text
    set other [file join $runs stale]
    Write [orpine::char::table_path $other tt passives all] $text
    orpine::char::load_table $spec $other tt passives all
} -returnCodes error -match glob -result {*stale/tt/passives.tcl: hash does not match*}

test char-truncated {a truncated table stops the reader, naming the file} -body {
    set folder [file join $runs pool]
    set lines [split [string trimright [Read [orpine::char::table_path $folder tt passives all]] \n] \n]
    set other [file join $runs truncated]
    Write [orpine::char::table_path $other tt passives all] [join [lrange $lines 0 end-2] \n]
    orpine::char::load_table $spec $other tt passives all
} -returnCodes error -match glob -result {*truncated/tt/passives.tcl: truncated*}

test char-garbled {a garbled table stops the reader, naming the file} -body {
    set folder [file join $runs pool]
    set text [Read [orpine::char::table_path $folder tt passives all]]
    set other [file join $runs garbled]
    Write [orpine::char::table_path $other tt passives all] [string map {cmim_area {cmim_area 1.5e-3 ?}} $text]
    orpine::char::load_table $spec $other tt passives all
} -returnCodes error -match glob -result {*garbled/tt/passives.tcl*}

test char-missing-corner {a corner without its table stops the reader, naming the file} -body {
    orpine::char::load_table $spec [file join $runs pool] sf_hot passives all
} -returnCodes error -match glob -result {*pool/sf_hot/passives.tcl: table not found}

test char-wrong-corner {a table of another corner under a corner's name stops the reader} -body {
    set folder [file join $runs pool]
    set other [file join $runs swapped]
    Write [orpine::char::table_path $other tt passives all] \
        [Read [orpine::char::table_path $folder ss_hot passives all]]
    orpine::char::load_table $spec $other tt passives all
} -returnCodes error -match glob -result {*swapped/tt/passives.tcl: holds corner ss_hot, not tt}

test char-other-temperature {a passives table measured at another temperature stops the reader} -body {
    set folder [file join $runs pool]
    set text [Read [orpine::char::table_path $folder tt passives all]]
    regsub -line {^temp\s+\S+} $text "temp             125" text
    set other [file join $runs other_temp]
    Write [orpine::char::table_path $other tt passives all] $text
    orpine::char::load_table $spec $other tt passives all
} -returnCodes error -match glob -result {*other_temp/tt/passives.tcl: measured at 125.0 C, the corner is at 27 C}

test char-samples-too-few {characterise refuses fewer than two samples} -body {
    orpine::char::characterise $spec [file join $runs empty] 1 1
} -returnCodes error -result {samples "1" is not a whole number of at least 2}

test char-command-bad-jobs {the command line refuses --jobs 0} -body {
    lindex [sizer --jobs 0 characterise [file join $root spec gmc_biquad.tcl]] 0
} -result 2

test char-report-without-tables {report stops when the characterisation folder holds no tables} -body {
    set folder [file join $runs no_tables]
    file delete -force $folder
    lassign [sizer --build $folder report [file join $root spec gmc_biquad.tcl]] status err
    list $status [string match "*no_tables/char/*table not found*" $err] \
        [file exists [file join $folder gmc_biquad gmc_biquad_report.md]]
} -result {1 1 0}

# ------------------------------------------------------------------------------
# Second source at every corner
# ------------------------------------------------------------------------------

# The tables of build/char, as make char builds them, each checked at one
# point against a single device in a deck of its own: ID and gm from its
# operating point, cgg and gds from ac runs.
set char [file join $root build char]
foreach corner [dict keys [orpine::spec::corners $spec]] {
    foreach type {nmos pmos} {
        test char-check-$corner-$type "the $corner $type table agrees with a check run" -body {
            package require orpine::gmid
            set table [orpine::char::load_table $spec $char $corner gmid $type]
            set result [orpine::gmid::check_point [orpine::spec::corner_settings $spec $corner] $type \
                $table [file join $runs check $corner $type]]
            set line "char $corner $type check:"
            set agree {}
            foreach name {ID gm gds cgg} {table_value check_value} $result {
                append line [format " %s %+.3f %%," $name [expr {100 * ($table_value / $check_value - 1)}]]
                lappend agree [expr {abs($table_value / $check_value - 1) < 0.01}]
            }
            puts [string trimright $line ,]
            set agree
        } -result {1 1 1 1}
    }
}

cleanupTests
