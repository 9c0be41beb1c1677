# ------------------------------------------------------------------------------
# ngspice.tcl: batch ngspice runs and their printed figures
# ------------------------------------------------------------------------------

package require Tcl 8.6
package provide orpine::ngspice 1.0

namespace eval ::orpine::ngspice {
    namespace export prepare prepare_text replace_section run parse figure \
        check_temperature

    variable kit          ihp-sg13g2
    variable cpu_seconds  120
    variable wall_seconds 900
    variable processes    {tt ss ff sf fs}
    variable passives     {typ bcs wcs}

    # Lines that void a run, matched without case. Only "failed!", the end of a
    # failed measure, is matched, because ngspice also reports gmin or source
    # stepping that failed before a later step converged.
    variable error_patterns {
        {\merror\M}
        {\mfatal\M}
        {failed!}
        {\maborted\M}
        {not available}
        {no such vector}
        {timestep too small}
        {singular matrix}
    }
}

# ------------------------------------------------------------------------------
# Deck preparation
# ------------------------------------------------------------------------------

# Settings: process (tt ss ff sf fs) rewrites the cornerMOSlv section, res and
# cap (typ bcs wcs) the cornerRES and cornerCAP sections, temp the .temp line,
# and every other key the .param line of that name.
proc ::orpine::ngspice::prepare {deck settings} {
    if {![file readable $deck]} {
        error "ngspice deck $deck not found"
    }
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    return [prepare_text $text [file dirname [file normalize $deck]] $settings \
        [file tail $deck]]
}

# Relative includes are resolved against folder.
proc ::orpine::ngspice::prepare_text {text folder settings {name deck}} {
    variable processes
    variable passives

    set lines [split $text \n]

    foreach {key value} $settings {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $key]} {
            error "bad setting name \"$key\""
        }
        if {![regexp {^[-+.A-Za-z0-9_]+$} $value]} {
            error "bad value \"$value\" for setting $key"
        }
        switch -- $key {
            process {
                if {$value ni $processes} {
                    error "unknown MOS process corner \"$value\""
                }
                set pattern {^(\.lib\s+\S*cornerMOSlv\.lib\s+)mos_\S+}
                set value mos_$value
            }
            res - cap {
                if {$value ni $passives} {
                    error "unknown $key corner \"$value\""
                }
                set library [dict get {res cornerRES cap cornerCAP} $key]
                set pattern "^(\\.lib\\s+\\S*$library\\.lib\\s+)${key}_\\S+"
                set value ${key}_$value
            }
            temp {
                set pattern {^(\.temp\s+)\S+}
            }
            default {
                set pattern "^(\\.param\\s+$key\\s*=\\s*)\\S+"
            }
        }
        set hits 0
        set index 0
        foreach line $lines {
            if {[regsub -nocase $pattern $line "\\1$value" line]} {
                incr hits
                lset lines $index $line
            }
            incr index
        }
        # A bench that signoff also runs must leave the temperature to it, so
        # the line is added after the title when the deck has none.
        if {$hits == 0 && $key eq "temp"} {
            set lines [linsert $lines 1 ".temp $value"]
            set hits 1
        }
        if {$hits != 1} {
            error "deck $name has $hits lines for setting $key, needs exactly 1"
        }
    }

    # included files
    set index 0
    foreach line $lines {
        if {[regexp -nocase {^(\.inc\S*|\.lib)\s+(\S+)(.*)$} $line -> card path rest]
                && [file pathtype $path] eq "relative"
                && [file exists [file join $folder $path]]} {
            lset lines $index "$card [file normalize [file join $folder $path]]$rest"
        }
        incr index
    }
    return [join $lines \n]
}

# Replaces the lines between "* NAME begin" and "* NAME end" with body.
proc ::orpine::ngspice::replace_section {text name body} {
    set lines [split $text \n]
    set begins [lsearch -all -regexp $lines "^\\* $name begin\\s*\$"]
    set ends   [lsearch -all -regexp $lines "^\\* $name end\\s*\$"]
    if {[llength $begins] != 1 || [llength $ends] != 1 || $ends < $begins} {
        error "deck has [llength $begins] begin and [llength $ends] end lines\
            of section $name, needs one of each in order"
    }
    set body [split [string trimright $body \n] \n]
    return [join [lreplace $lines $begins+1 $ends-1 {*}$body] \n]
}

# ------------------------------------------------------------------------------
# Batch run
# ------------------------------------------------------------------------------

# Runs deck text in folder and returns its figures. Options: -name (deck file
# name), -expect (figures that must be printed), -cpu and -wall (seconds).
proc ::orpine::ngspice::run {text folder args} {
    variable kit
    variable cpu_seconds
    variable wall_seconds

    set options [dict create -name deck -expect {} -cpu $cpu_seconds -wall $wall_seconds]
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "unknown option $option"
        }
        dict set options $option $value
    }
    set name [dict get $options -name]

    # tools and kit
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found on PATH"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set spiceinit [file join $::env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} {
        error "kit file $spiceinit not found"
    }

    # run folder
    file mkdir $folder
    file copy -force $spiceinit [file join $folder .spiceinit]

    # ngspice loads devices on two OpenMP threads unless num_threads is set,
    # and it ignores OMP_NUM_THREADS, so the copy is pinned to one thread.
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "\nset num_threads=1"
    close $channel

    set channel [open [file join $folder $name.sp] w]
    puts $channel $text
    close $channel
    foreach stream {log err} {
        file delete [file join $folder $name.$stream]
    }

    # The CPU limit is the primary bound because it does not depend on the
    # load of the machine. The wall-clock limit only catches a stalled process.
    # The soft limit sends SIGXCPU and the hard limit, 5 s later, SIGKILL.
    set script {
        cd "$1" || exit 97
        ulimit -S -t "$2" || exit 98
        ulimit -H -t "$(($2 + 5))" || exit 98
        exec ngspice -b "$3.sp" < /dev/null 2> "$3.err"
    }
    set command [list env PDK=$kit OMP_NUM_THREADS=1 sh -c $script sh \
        [file normalize $folder] [dict get $options -cpu] $name]
    set pipe [open |$command r]
    set process [pid $pipe]
    fconfigure $pipe -blocking 0
    set state [namespace current]::state$process
    set output [namespace current]::output$process
    set $state running
    set $output ""
    fileevent $pipe readable [list apply {{pipe state output} {
        append $output [read $pipe]
        if {[eof $pipe]} {
            set $state done
        }
    }} $pipe $state $output]
    set timer [after [expr {1000 * [dict get $options -wall]}] [list set $state timeout]]
    vwait $state
    after cancel $timer
    set outcome [set $state]
    unset $state
    if {$outcome eq "timeout"} {
        catch {exec kill -KILL $process}
    }
    fconfigure $pipe -blocking 1
    append $output [read $pipe]
    set status [catch {close $pipe} message details]
    set channel [open [file join $folder $name.log] w]
    puts -nonewline $channel [set $output]
    close $channel
    unset $output

    if {$outcome eq "timeout"} {
        error "ngspice $name.sp timed out after [dict get $options -wall] s in $folder"
    }
    if {$status} {
        set code [dict get $details -errorcode]
        switch -- [lindex $code 0] {
            CHILDKILLED {
                switch -- [lindex $code 2] {
                    SIGXCPU {
                        error "ngspice $name.sp exceeded [dict get $options -cpu] s of CPU time in $folder"
                    }
                    SIGKILL {
                        error "ngspice $name.sp killed by SIGKILL (CPU hard limit or memory) in $folder"
                    }
                }
                error "ngspice $name.sp killed by [lindex $code 2] in $folder"
            }
            CHILDSTATUS {
                error "ngspice $name.sp exited with status [lindex $code 2] in $folder"
            }
            default {
                error "ngspice $name.sp failed in $folder: $message"
            }
        }
    }

    # logs
    set text ""
    foreach stream {log err} {
        set path [file join $folder $name.$stream]
        if {![file exists $path]} {
            error "ngspice left no $name.$stream in $folder"
        }
        set channel [open $path r]
        append text [read $channel] \n
        close $channel
    }
    if {[catch {parse $text} results]} {
        error "$results (in $folder)"
    }
    foreach figure [dict get $options -expect] {
        if {![dict exists $results $figure]} {
            error "ngspice $name.sp printed no figure $figure in $folder"
        }
    }
    return $results
}

# ------------------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------------------

proc ::orpine::ngspice::parse {text} {
    variable error_patterns

    set results [dict create]
    foreach line [split $text \n] {
        foreach pattern $error_patterns {
            if {[regexp -nocase -- $pattern $line]} {
                error "ngspice reported: [string trim $line]"
            }
        }
        if {![regexp {^\s*(\S+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]
                || ![string is double -strict $value]
                || [regexp -nocase {nan|inf} $value]} {
            error "unparsed result line: [string trim $line]"
        }
        if {[dict exists $results $name]} {
            error "figure $name printed twice"
        }
        dict set results $name [expr {double($value)}]
    }
    if {[dict size $results] == 0} {
        error "ngspice printed no figures"
    }
    return $results
}

proc ::orpine::ngspice::figure {results name} {
    if {![dict exists $results $name]} {
        error "figure $name missing"
    }
    return [dict get $results $name]
}

# ------------------------------------------------------------------------------
# Analysis temperature
# ------------------------------------------------------------------------------

# Every analysis of a run must have taken place at the corner temperature.
# ngspice reports it in the log, and a deck whose .temp line was not
# replaced would otherwise pass at 27 C.
proc ::orpine::ngspice::check_temperature {log temp} {
    if {![file readable $log]} {
        error "ngspice log $log not found"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set found [regexp -all -inline {Doing analysis at TEMP = (\S+)} $text]
    if {[llength $found] == 0} {
        error "$log reports no analysis temperature"
    }
    foreach {line value} $found {
        if {![string is double -strict $value] || abs($value - $temp) > 1e-6} {
            error "$log: analysis ran at $value C, the corner is at $temp C"
        }
    }
}
