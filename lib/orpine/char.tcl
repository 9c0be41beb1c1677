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
# constants are set there, outside the deck.
proc ::orpine::char::SourceText {kind} {
    variable folder
    set pending [list $kind]
    set seen {}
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
        append text "--- $name.tcl\n" $source
        foreach {line required} [regexp -all -inline -line {^\s*package\s+require\s+orpine::(\w+)} $source] {
            lappend pending $required
        }
    }
    return $text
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

# Reads a corner table for a later stage. A missing, garbled or truncated
# table, or one whose hash no longer matches its deck and the kit, stops it.
proc ::orpine::char::load_table {spec folder corner kind type} {
    set path [table_path $folder $corner $kind $type]
    set table [::orpine::tables::read $path [TableKind $kind $type]]
    if {[dict get $table corner] ne $corner} {
        error "$path: holds corner [dict get $table corner], not $corner"
    }
    if {[dict get $table hash] ne [table_hash $spec $corner $kind $type]} {
        error "$path: hash does not match its deck, its package sources and the kit files, run characterise again"
    }
    package require orpine::$kind
    set values [::orpine::${kind}::read $path]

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
    set table [::orpine::tables::read $path mismatch]
    if {[dict get $table hash] ne [MismatchHash]} {
        error "$path: hash does not match its deck, its package sources and the kit files, run characterise again"
    }
    set coefficients [::orpine::mismatch::read $path]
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
        set run [file join $folder runs mismatch [format sample_%04d $index]]
        lappend result [dict create \
            name     "mismatch sample $index" \
            corner   mismatch \
            packages {orpine::mismatch} \
            command  [list ::orpine::mismatch::run_sample $seed] \
            folder   $run \
            output   [file join $run sample.tcl] \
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
# command of a job gets its run folder as the last argument. progress is
# called with each job when it ends. The first failure stops the pool once
# the running workers are done, and is raised with the job and its folder.
proc ::orpine::char::run_jobs {job_list jobs {progress ""}} {
    variable worker
    variable pool

    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "jobs \"$jobs\" is not a positive whole number"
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
        file mkdir $folder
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
        } else {
            lappend queue $job
        }
    }

    # mismatch samples, unless the file on record serves
    set mismatch_path [file join $folder mismatch.tcl]
    set mismatch_reused 0
    if {![catch {load_mismatch $folder $samples}]} {
        set mismatch_reused 1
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
    run_jobs $queue $jobs [list [namespace current]::CornerDone $log]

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
        Say $log "characterise: wrote $mismatch_path from $samples samples"
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    return [dict create tables [llength $all] reused $reused samples $samples \
        mismatch_reused $mismatch_reused seconds $seconds]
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
