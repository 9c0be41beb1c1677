# ------------------------------------------------------------------------------
# char.tcl: characterisation jobs, cache and worker pool
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require orpine::spec
package require orpine::files
package require orpine::tables
package provide orpine::char 1.0

namespace eval ::orpine::char {
    namespace export jobs plan run_jobs characterise table_path load_table \
        load_mismatch default_jobs

    variable folder [file dirname [file normalize [info script]]]
    variable worker [file join $folder worker.tcl]

    # Tables of every corner: kind, device type, file name
    variable corner_tables {
        gmid     nmos gmid_nmos.csv
        gmid     pmos gmid_pmos.csv
        noise    nmos noise_nmos.csv
        noise    pmos noise_pmos.csv
        passives all  passives.tcl
    }

    # Fixed Monte Carlo seeds: sample i runs with seed_base + i
    variable seed_base 1000
}

# ------------------------------------------------------------------------------
# Tables and their hashes
# ------------------------------------------------------------------------------

proc ::orpine::char::table_path {folder corner kind type} {
    variable corner_tables
    foreach {table_kind table_type name} $corner_tables {
        if {$table_kind eq $kind && $table_type eq $type} {
            return [file join $folder $corner $name]
        }
    }
    error "no $kind table of type $type"
}

proc ::orpine::char::DeckText {kind type settings} {
    package require orpine::$kind
    if {$kind eq "passives"} {
        return [::orpine::passives::deck $settings]
    }
    return [::orpine::${kind}::deck $settings $type]
}

proc ::orpine::char::TableKind {kind type} {
    return [expr {$type eq "all" ? $kind : "${kind}_$type"}]
}

# The text of the package that builds a table and of every project package
# it requires. It goes into the hash, because the fits, their limits and the
# constants are set there, outside the deck. The files are read again only
# when one of them has changed its size or modification time.
proc ::orpine::char::SourceText {kind} {
    variable folder
    variable sources
    set key [list $folder $kind]
    if {[info exists sources($key)]} {
        lassign $sources($key) stamps text
        if {[Stamps [dict keys $stamps]] eq $stamps} {
            return $text
        }
    }

    set pending [list $kind]
    set seen {}
    set paths {}
    set text ""
    while {[llength $pending] > 0} {
        set pending [lassign $pending name]
        if {$name in $seen} {
            continue
        }
        lappend seen $name
        set path [file join $folder $name.tcl]
        if {![file readable $path]} {
            error "package file $path not found"
        }
        set channel [open $path r]
        set source [read $channel]
        close $channel
        lappend paths $path
        append text "--- $name.tcl\n" $source
        foreach {line required} [regexp -all -inline -line {^\s*package\s+require\s+orpine::(\w+)} $source] {
            lappend pending $required
        }
    }
    set sources($key) [list [Stamps $paths] $text]
    return $text
}

proc ::orpine::char::Stamps {paths} {
    set stamps [dict create]
    foreach path $paths {
        if {[catch {list [file mtime $path] [file size $path]} stamp]} {
            set stamp missing
        }
        dict set stamps $path $stamp
    }
    return $stamps
}

# Hash of one corner table from its deck, its package sources and the kit
# files
proc ::orpine::char::table_hash {spec corner kind type} {
    set settings [::orpine::spec::corner_settings $spec $corner]
    return [::orpine::tables::content_hash [DeckText $kind $type $settings] [SourceText $kind]]
}

# A table on file serves when its header names the same kind, corner and
# hash.
proc ::orpine::char::Reusable {path table corner hash} {
    if {[catch {::orpine::tables::read $path} found]} {
        return 0
    }
    expr {[dict get $found kind] eq $table && [dict get $found corner] eq $corner
        && [dict get $found hash] eq $hash}
}

proc ::orpine::char::Reader {kind} {
    package require orpine::$kind
    return ::orpine::${kind}::read
}

# The hint of a missing table names the command that builds the tables.
proc ::orpine::char::Missing {path folder} {
    if {[file exists $path]} {
        return
    }
    set command "bin/orpine-sizer characterise SPEC"
    if {[file normalize $folder] ne [file normalize [file join build char]]} {
        set command "bin/orpine-sizer --char $folder characterise SPEC"
    }
    error "$path: table not found, build the tables with $command (or make char)"
}

# The value of a table's reader, read, checked and parsed once per process.
# A value is kept per path, kind and type and serves while the file keeps
# its size, modification time and header line. Otherwise the parsed form
# beside the table is taken when it was made from this very file, and the
# table is parsed and its parsed form written again when it was not.
proc ::orpine::char::Parsed {path kind type reader} {
    variable loaded

    set channel [open $path r]
    set line [gets $channel]
    close $channel
    set stamp [list [file mtime $path] [file size $path] $line]
    set key [list [file normalize $path] $kind $type]
    if {[info exists loaded($key)] && [lindex $loaded($key) 0] eq $stamp} {
        return [lindex $loaded($key) 1]
    }

    if {[catch {::orpine::tables::read_parsed $path} value]} {
        set value [{*}$reader $path]

        # A folder that cannot take the parsed form costs a parse per process.
        catch {::orpine::tables::write_parsed $path $value}
    } elseif {[dict exists $value path]} {
        dict set value path $path
    }
    set loaded($key) [list $stamp $value]
    return $value
}

# Reads a corner table for a later stage. A missing, garbled or truncated
# table, or one whose hash no longer matches its deck and the kit, stops it.
proc ::orpine::char::load_table {spec folder corner kind type} {
    set path [table_path $folder $corner $kind $type]
    Missing $path $folder
    lassign [::orpine::tables::header $path [TableKind $kind $type]] - found hash
    if {$found ne $corner} {
        error "$path: holds corner $found, not $corner"
    }
    if {$hash ne [table_hash $spec $corner $kind $type]} {
        error "$path: hash does not match its deck, its package sources and the kit files, run characterise again"
    }
    set values [Parsed $path $kind $type [Reader $kind]]

    # The passives are the one table that holds its temperature.
    if {$kind eq "passives"} {
        set temp [dict get [::orpine::spec::corner_settings $spec $corner] temp]
        if {abs([dict get $values temp] - $temp) > 1e-9} {
            error "$path: measured at [dict get $values temp] C, the corner is at $temp C"
        }
    }
    return $values
}

proc ::orpine::char::MismatchHash {} {
    variable seed_base
    package require orpine::mismatch
    return [::orpine::tables::content_hash [::orpine::mismatch::sample_deck $seed_base] \
        [SourceText mismatch]]
}

proc ::orpine::char::load_mismatch {folder {least 2}} {
    set path [file join $folder mismatch.tcl]
    Missing $path $folder
    lassign [::orpine::tables::header $path mismatch] - - hash
    if {$hash ne [MismatchHash]} {
        error "$path: hash does not match its deck, its package sources and the kit files, run characterise again"
    }
    set coefficients [Parsed $path mismatch all [Reader mismatch]]
    dict for {type fit} $coefficients {
        if {[dict get $fit samples] < $least} {
            error "$path: $type holds [dict get $fit samples] samples, $least needed"
        }
    }
    return $coefficients
}

# ------------------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------------------

# Every corner table of the spec, each job a dict. A table on file whose
# hash matches is marked reused.
proc ::orpine::char::jobs {spec folder} {
    variable corner_tables
    set result {}
    foreach corner [dict keys [::orpine::spec::corners $spec]] {
        set settings [::orpine::spec::corner_settings $spec $corner]
        foreach {kind type name} $corner_tables {
            set output [file join $folder $corner $name]
            set hash [table_hash $spec $corner $kind $type]
            if {$kind eq "passives"} {
                set command [list ::orpine::passives::run $settings]
            } else {
                set command [list ::orpine::${kind}::run $settings $type]
            }
            lappend result [dict create \
                name     "$kind $type" \
                corner   $corner \
                packages [list orpine::$kind] \
                command  $command \
                reader   [list ::orpine::${kind}::read] \
                folder   [file join $folder runs $corner [TableKind $kind $type]] \
                output   $output \
                table    [TableKind $kind $type] \
                hash     $hash \
                reused   [Reusable $output [TableKind $kind $type] $corner $hash]]
        }
    }
    return $result
}

proc ::orpine::char::sample_jobs {folder samples} {
    variable seed_base
    set result {}
    for {set index 0} {$index < $samples} {incr index} {
        set seed [expr {$seed_base + $index}]
        set name [format sample_%04d $index]
        lappend result [dict create \
            name     "mismatch sample $index" \
            corner   mismatch \
            packages {orpine::mismatch orpine::char} \
            command  [list ::orpine::mismatch::run_sample $seed] \
            reader   [list ::orpine::char::ReadSample] \
            folder   [file join $folder runs mismatch $name] \
            output   [file join $folder samples $name.tcl] \
            table    "" \
            hash     "" \
            reused   0]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Worker pool
# ------------------------------------------------------------------------------

proc ::orpine::char::default_jobs {} {
    if {![catch {exec nproc} count] && [string is integer -strict [string trim $count]]} {
        return [string trim $count]
    }
    return 1
}

# Runs each job in a worker process of its own, at most jobs at a time. The
# command of a job gets its run folder as the last argument, and the reader
# of a job checks its output. A job that ends well loses its run folder; a
# failed one keeps it, with the raw ngspice outputs. progress is called with
# each job when it ends. The first failure stops the pool once the running
# workers are done, and is raised with the job and its folder.
proc ::orpine::char::run_jobs {job_list jobs {progress ""}} {
    variable worker
    variable pool

    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "jobs \"$jobs\" is not a positive whole number"
    }

    # The run folder goes once the job is done, so the output must lie outside.
    foreach job $job_list {
        set folder [file normalize [dict get $job folder]]
        if {[string first $folder/ [file normalize [dict get $job output]]] == 0} {
            error "[dict get $job name] writes its output inside its run folder $folder"
        }
    }
    set pool [dict create queue $job_list running 0 failure "" done 0]
    StartWorkers $jobs $progress
    while {[dict get $pool running] > 0} {
        vwait [namespace current]::pool
    }
    set failure [dict get $pool failure]
    if {$failure ne ""} {
        error $failure
    }
    return [dict get $pool done]
}

proc ::orpine::char::StartWorkers {jobs progress} {
    variable worker
    variable pool
    while {[dict get $pool running] < $jobs && [llength [dict get $pool queue]] > 0
            && [dict get $pool failure] eq ""} {
        set job [lindex [dict get $pool queue] 0]
        dict set pool queue [lrange [dict get $pool queue] 1 end]

        set folder [dict get $job folder]
        file delete -force $folder
        file mkdir $folder [file dirname [dict get $job output]]
        set job_file [file join $folder job.tcl]
        set channel [open $job_file w]
        puts $channel $job
        close $channel

        set pipe [open |[list [info nameofexecutable] $worker $job_file 2>@1] r]
        fconfigure $pipe -blocking 0
        dict incr pool running
        fileevent $pipe readable [list [namespace current]::WorkerOutput $pipe $job $jobs \
            $progress [clock milliseconds]]
        set ::orpine::char::output($pipe) ""
    }
}

proc ::orpine::char::WorkerOutput {pipe job jobs progress started} {
    variable pool
    variable output
    append output($pipe) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    set text [string trim $output($pipe)]
    unset output($pipe)
    dict incr pool running -1
    if {$status} {
        if {[dict get $pool failure] eq ""} {
            set lines [split $text \n]
            dict set pool failure "characterise: [dict get $job name] at [dict get $job corner]\
                failed in [dict get $job folder]: [lindex $lines end]"
        }
    } elseif {[catch {file delete -force [dict get $job folder]} message]} {
        if {[dict get $pool failure] eq ""} {
            dict set pool failure "characterise: [dict get $job name] at [dict get $job corner]\
                ended, but its run folder stays: $message"
        }
    } else {
        dict incr pool done
        dict set job seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        if {$progress ne ""} {
            {*}$progress $job
        }
    }
    StartWorkers $jobs $progress
    # wakes run_jobs
    dict set pool running [dict get $pool running]
}

# ------------------------------------------------------------------------------
# The stage
# ------------------------------------------------------------------------------

# Builds every corner table of the spec that is not on file with its hash,
# and the mismatch coefficients from samples Monte Carlo runs unless a file
# with its hash and at least as many samples is there. Returns a summary dict.
proc ::orpine::char::characterise {spec folder jobs samples {log ""}} {
    if {![string is integer -strict $samples] || $samples < 2} {
        error "samples \"$samples\" is not a whole number of at least 2"
    }
    set started [clock milliseconds]
    set all [jobs $spec $folder]
    set queue {}
    set reused 0
    foreach job $all {
        if {[dict get $job reused]} {
            incr reused
            file delete -force [dict get $job folder]
        } else {
            lappend queue $job
        }
    }

    # mismatch samples, unless the file on record serves
    set mismatch_path [file join $folder mismatch.tcl]
    set mismatch_reused 0
    if {![catch {load_mismatch $folder $samples}]} {
        set mismatch_reused 1
        file delete -force [file join $folder runs mismatch]
    } else {
        lappend queue {*}[sample_jobs $folder $samples]
    }

    # progress per corner
    variable remaining
    array unset remaining
    foreach job $queue {
        incr remaining([dict get $job corner])
    }
    foreach corner [array names remaining] {
        if {$corner eq "mismatch"} {
            Say $log "characterise: mismatch, $samples samples queued"
        }
    }
    Say $log "characterise: [llength $all] corner tables, $reused reused,\
        [expr {[llength $all] - $reused}] to build, $jobs jobs"
    try {
        run_jobs $queue $jobs [list [namespace current]::CornerDone $log]
    } finally {
        Prune [file join $folder runs]
    }

    # mismatch fit
    if {!$mismatch_reused} {
        set results {}
        foreach job [sample_jobs $folder $samples] {
            lappend results [ReadSample [dict get $job output]]
        }
        package require orpine::mismatch
        set fit [::orpine::mismatch::fit $results $samples]
        ::orpine::tables::write $mismatch_path mismatch tt [MismatchHash] \
            [::orpine::mismatch::format_coefficients $fit]
        ::orpine::tables::write_parsed $mismatch_path [::orpine::mismatch::read $mismatch_path]
        file delete -force [file join $folder samples]
        Say $log "characterise: wrote $mismatch_path from $samples samples"
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    return [dict create tables [llength $all] reused $reused samples $samples \
        mismatch_reused $mismatch_reused seconds $seconds]
}

# Empty folders under a run folder go, and so does the folder itself once
# it is empty.
proc ::orpine::char::Prune {folder} {
    if {![file isdirectory $folder]} {
        return
    }
    foreach inner [glob -nocomplain -types d -directory $folder *] {
        Prune $inner
    }
    set entries [concat [glob -nocomplain -directory $folder *] \
        [glob -nocomplain -directory $folder -types hidden *]]
    if {[llength [lsearch -all -inline -not -regexp $entries {/\.\.?$}]] == 0} {
        file delete $folder
    }
}

proc ::orpine::char::ReadSample {path} {
    if {![file readable $path]} {
        error "$path: sample not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {dict size $text}]} {
        error "$path: sample is not a dict"
    }
    return $text
}

proc ::orpine::char::CornerDone {log job} {
    variable remaining
    set corner [dict get $job corner]
    incr remaining($corner) -1
    if {$remaining($corner) == 0 && $corner ne "mismatch"} {
        Say $log "characterise: corner $corner done"
    } elseif {$remaining($corner) == 0} {
        Say $log "characterise: mismatch samples done"
    }
}

proc ::orpine::char::Say {log text} {
    if {$log ne ""} {
        {*}$log $text
    }
}
