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

test char-pool-no-run-folder {a job that ends well leaves its table and parsed form, and no run folder} -body {
    lmap job [passive_jobs [file join $runs pool] {tt ss_hot ff_cold}] {
        list [file exists [dict get $job folder]] [file exists [dict get $job output]] \
            [file exists [orpine::tables::parsed_path [dict get $job output]]]
    }
} -result {{0 1 1} {0 1 1} {0 1 1}}

test char-samples-no-run-folder {mismatch samples are kept outside their run folders, which go} -body {
    set folder [file join $runs samples]
    file delete -force $folder
    set jobs [orpine::char::sample_jobs $folder 2]
    orpine::char::run_jobs $jobs 2
    lmap job $jobs {
        list [file exists [dict get $job folder]] [dict size [orpine::char::ReadSample [dict get $job output]]]
    }
} -result {{0 4} {0 4}}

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
# Parsed tables
# ------------------------------------------------------------------------------

# The passives reader is wrapped so that each test counts its parses.
proc counted_loads {script} {
    global parses
    set parses 0
    unset -nocomplain orpine::char::loaded
    package require orpine::passives
    rename ::orpine::passives::read ::orpine::passives::CountedRead
    proc ::orpine::passives::read {path} {
        incr ::parses
        return [::orpine::passives::CountedRead $path]
    }
    try {
        set result [uplevel 1 $script]
    } finally {
        rename ::orpine::passives::read {}
        rename ::orpine::passives::CountedRead ::orpine::passives::read
    }
    return [list $parses $result]
}

# A copy of the ss_hot passives of the pool, with its parsed form
proc cache_copy {name} {
    global runs spec
    set folder [file join $runs $name]
    file delete -force $folder
    set source [orpine::char::table_path [file join $runs pool] ss_hot passives all]
    set target [orpine::char::table_path $folder ss_hot passives all]
    file mkdir [file dirname $target]
    file copy $source $target
    file copy [orpine::tables::parsed_path $source] [orpine::tables::parsed_path $target]
    return $folder
}

test char-cache-parsed-form {a table with its parsed form is loaded without a parse} -body {
    set folder [cache_copy cache_parsed]
    counted_loads {
        dict get [orpine::char::load_table $spec $folder ss_hot passives all] cmim_area
    }
} -match glob -result {0 0.0016*}

test char-cache-once {a table loaded many times is read once} -body {
    set folder [cache_copy cache_once]
    file delete [orpine::tables::parsed_path [orpine::char::table_path $folder ss_hot passives all]]
    counted_loads {
        for {set index 0} {$index < 20} {incr index} {
            orpine::char::load_table $spec $folder ss_hot passives all
        }
        file exists [orpine::tables::parsed_path [orpine::char::table_path $folder ss_hot passives all]]
    }
} -result {1 1}

test char-cache-missing-parsed {a missing parsed form is written again} -body {
    set folder [cache_copy cache_missing]
    set parsed [orpine::tables::parsed_path [orpine::char::table_path $folder ss_hot passives all]]
    file delete $parsed
    set first [counted_loads {orpine::char::load_table $spec $folder ss_hot passives all}]
    set second [counted_loads {orpine::char::load_table $spec $folder ss_hot passives all}]
    list [lindex $first 0] [file exists $parsed] [lindex $second 0]
} -result {1 1 0}

test char-cache-garbled-parsed {a garbled parsed form is refused and written again} -body {
    set folder [cache_copy cache_garbled]
    set parsed [orpine::tables::parsed_path [orpine::char::table_path $folder ss_hot passives all]]
    set text [Read $parsed]
    Write $parsed [regsub {(cmim_area\s+\S*?)\d(\s)} $text {\19\2}]
    set refused [catch {orpine::tables::read_parsed [orpine::char::table_path $folder ss_hot passives all]} message]
    set loads [counted_loads {
        dict get [orpine::char::load_table $spec $folder ss_hot passives all] cmim_area
    }]
    list $refused [string match "*cache_garbled/ss_hot/passives.parsed: damaged" $message] $loads \
        [string equal [Read $parsed] $text]
} -match glob -result {1 1 {1 0.0016*} 1}

test char-cache-parsed-header {a parsed form without its header is refused} -body {
    set folder [cache_copy cache_header]
    set path [orpine::char::table_path $folder ss_hot passives all]
    set text [Read [orpine::tables::parsed_path $path]]
    Write [orpine::tables::parsed_path $path] [string range $text 2 end]
    orpine::tables::read_parsed $path
} -returnCodes error -match glob -result {*cache_header/ss_hot/passives.parsed: first line is not a parsed-form header}

test char-cache-parsed-other-table {a parsed form of another table version is refused and the table parsed} -body {
    set folder [cache_copy cache_stale]
    set path [orpine::char::table_path $folder ss_hot passives all]
    set text [Read $path]
    regsub -line {^(rppd_sheet\s+)(\S+)} $text {\1 \2} text
    Write $path $text
    set refused [catch {orpine::tables::read_parsed $path} message]
    list $refused [string match "*made from another version of *cache_stale/ss_hot/passives.tcl" $message] \
        [lindex [counted_loads {orpine::char::load_table $spec $folder ss_hot passives all}] 0]
} -result {1 1 1}

# The modification time is set forward by hand, because a rewrite within the
# same second would not move it.
test char-cache-file-changed {a table changed on file after a load is read again} -body {
    set folder [cache_copy cache_changed]
    set path [orpine::char::table_path $folder ss_hot passives all]
    counted_loads {
        set before [dict get [orpine::char::load_table $spec $folder ss_hot passives all] rppd_sheet]
        set text [Read $path]
        regsub -line {^(rppd_sheet\s+)(\S+)} $text {\1 300.0} text
        Write $path $text
        file mtime $path [expr {[file mtime $path] + 10}]
        set after [dict get [orpine::char::load_table $spec $folder ss_hot passives all] rppd_sheet]
        expr {$after == 300.0 && $before != 300.0}
    }
} -result {1 1}

test char-cache-header-changed {a cached table whose header hash changes stops the reader} -body {
    set folder [cache_copy cache_rehashed]
    set path [orpine::char::table_path $folder ss_hot passives all]
    orpine::char::load_table $spec $folder ss_hot passives all
    set text [Read $path]
    regsub {hash [0-9a-f]{64}} $text "hash [string repeat b 64]" text
    Write $path $text
    orpine::char::load_table $spec $folder ss_hot passives all
} -returnCodes error -match glob -result {*cache_rehashed/ss_hot/passives.tcl: hash does not match*}

test char-parsed-missing-table {a parsed form without its table is refused} -body {
    orpine::tables::read_parsed [file join $runs no_such_folder passives.tcl]
} -returnCodes error -match glob -result {*no_such_folder/passives.parsed: not found}

# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

test char-no-figures {an ngspice run that prints no figures stops the pool, naming its folder} -body {
    set folder [file join $runs no_figures]
    set text [Read [file join $root tests cases ngspice_divider.sp]]
    regsub -all -line {^\s*(print|echo).*$} $text "" text
    set job [dict create name "probe deck" corner tt packages {orpine::ngspice} \
        command [list ::orpine::ngspice::run $text] reader {file size} folder $folder \
        output [file join $runs no_figures_out.txt] table probe hash [string repeat 0 64] reused 0]
    orpine::char::run_jobs [list $job] 1
} -returnCodes error -match glob -result "characterise: probe deck at tt failed in *no_figures: *printed no figures*"

test char-failed-run-kept {the failed run keeps its folder with the deck and the ngspice log} -body {
    set folder [file join $runs no_figures]
    list [file exists [file join $folder deck.sp]] [file exists [file join $folder deck.log]] \
        [file exists [file join $runs no_figures_out.txt]]
} -result {1 1 0}

# The reader refuses what the command wrote, so the output goes and the run
# folder stays.
test char-refused-output {an output its reader refuses is removed and the run folder kept} -body {
    set folder [file join $runs refused]
    set output [file join $runs refused_out.txt]
    set job [dict create name "refused output" corner tt packages {} \
        command {apply {{folder} {return "not a table"}}} \
        reader {apply {{path} {error "$path: refused"}}} folder $folder \
        output $output table "" hash "" reused 0]
    set caught [catch {orpine::char::run_jobs [list $job] 1} message]
    list $caught [string match "*refused output at tt failed in *refused: *refused_out.txt: refused" $message] \
        [file exists $output] [file isdirectory $folder]
} -result {1 1 0 1}

test char-output-in-run-folder {a job whose output lies in its run folder is refused} -body {
    set folder [file join $runs inside]
    set job [dict create name "inside job" corner tt packages {} \
        command {apply {{folder} {return text}}} reader {file size} folder $folder \
        output [file join $folder out.txt] table "" hash "" reused 0]
    orpine::char::run_jobs [list $job] 1
} -returnCodes error -match glob -result {inside job writes its output inside its run folder *inside}

test char-job-without-reader {a job without a reader fails} -body {
    set folder [file join $runs no_reader]
    set job [dict create name "no reader" corner tt packages {} \
        command {apply {{folder} {return text}}} folder $folder \
        output [file join $runs no_reader_out.txt] table "" hash "" reused 0]
    orpine::char::run_jobs [list $job] 1
} -returnCodes error -match glob -result {characterise: no reader at tt failed in *no_reader: job file *job.tcl has no reader}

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

test char-missing-corner {a corner without its table stops the reader, naming the file and the command} -body {
    orpine::char::load_table $spec [file join $runs pool] sf_hot passives all
} -returnCodes error -match glob -result {*pool/sf_hot/passives.tcl: table not found, build the tables with bin/orpine-sizer --char *pool characterise SPEC (or make char)}

test char-missing-mismatch {a folder without mismatch.tcl stops the reader, naming the command} -body {
    orpine::char::load_mismatch [file join $runs pool]
} -returnCodes error -match glob -result {*pool/mismatch.tcl: table not found, build the tables with bin/orpine-sizer --char *pool characterise SPEC (or make char)}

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
    list $status [string match "*no_tables/char*" $err] \
        [string match "*bin/orpine-sizer*characterise*make char*" $err] \
        [file exists [file join $folder gmc_biquad gmc_biquad_report.md]]
} -result {1 1 1 0}

# A fresh clone has no build/char. The report runs in a copy of bin and lib,
# so that build/char is the copy's own, empty folder.
test char-report-fresh-clone {report without build/char names the command that builds the tables} -body {
    set clone [file join $runs fresh_clone]
    file delete -force $clone
    file mkdir $clone
    foreach name {bin lib spec templates} {
        file copy [file join $root $name] [file join $clone $name]
    }
    set status 0
    set here [pwd]
    cd $clone
    try {
        if {[catch {exec tclsh bin/orpine-sizer report spec/gmc_biquad.tcl 2>@1} err details]} {
            set status [lindex [dict get $details -errorcode] 2]
        }
    } finally {
        cd $here
    }
    list $status [string match "*build/char*" $err] \
        [string match "*bin/orpine-sizer characterise*make char*" $err]
} -result {1 1 1}

test char-load-names-characterise {a missing table of build/char names the plain characterise command} -body {
    set here [pwd]
    set clone [file join $runs fresh_clone]
    cd $clone
    try {
        orpine::char::load_table $spec [file join build char] tt gmid nmos
    } finally {
        cd $here
    }
} -returnCodes error -result {build/char/tt/gmid_nmos.csv: table not found, build the tables with bin/orpine-sizer characterise SPEC (or make char)}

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
