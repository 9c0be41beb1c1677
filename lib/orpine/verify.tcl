# ------------------------------------------------------------------------------
# verify.tcl: sizer predictions against the simulated benches
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require csv
package require json
package require sha256
package require orpine::spec
package require orpine::sizes
package require orpine::files
package require orpine::ngspice
package require orpine::mismatch
package require orpine::report
package require orpine::size
package require orpine::probe
package provide orpine::verify 1.0

namespace eval ::orpine::verify {
    namespace export verify compare outcome share sigma_share worst listed \
        offset_samples mc_samples bench_run read_figures run_benches section write_section lines

    variable root   [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable worker [file join [file dirname [file normalize [info script]]] worker.tcl]

    # Predictions read from one printed figure: bench, figure and the factor
    # to the prediction's unit. f0 and offset_sigma have procedures of their own.
    variable mapping {
        q             {tune  q             1.0}
        gain_db       {tune  gain_db       1.0}
        supply        {tune  idd_ua        1e-6}
        vtune_trim    {tune  vtune_trim    1.0}
        f0_low_ratio  {tune  f0_low_ratio  1.0}
        f0_high_ratio {tune  f0_high_ratio 1.0}
        dr_db         {noise dr_db         1.0}
        tail_current  {cell  itail_ua      1e-6}
        gm            {cell  gm_us         1e-6}
        cell_gain_db  {cell  gain_db       1.0}
    }

    # The common-mode loops of the cmfb probe, named after their node pair.
    # The sizer's common-mode pole is the -3 dB point of the loop gain.
    variable loops {v1 out}
    foreach loop $loops {
        dict set mapping loop_gain_db_$loop [list cmfb loop_gain_db_$loop 1.0]
        dict set mapping pm_deg_$loop       [list cmfb pm_deg_$loop       1.0]
        dict set mapping cm_pole_$loop      [list cmfb pole_hz_$loop      1.0]
        dict set mapping cm_error_$loop     [list cmfb cm_error_mv_$loop  1e-3]
    }
    unset loop

    # Predictions whose bench comes later, by name pattern. Each is printed
    # as not simulated and is held open by one pending row.
    variable pending_row orpine:study:predictions
    variable not_simulated {
        margin_*        {the headroom margins need probes at the signal peak and in cmfb, which no bench prints yet}
    }

    # Decks, the corner settings that each takes, and its .param lines that
    # are set from the spec. tune_fixed is the tune deck with both vtune ends
    # at the predicted trim, which leaves it nothing to bisect.
    variable decks {
        tune        {deck tune.sp       corner {process temp vdd res cap} params {vcm ibias cload fref vtune_low vtune_high}}
        tune_fixed  {deck tune.sp       corner {process temp vdd res cap} params {vcm ibias cload fref vtune_low vtune_high}}
        noise       {deck noise.sp      corner {process temp vdd res cap} params {vcm ibias cload fref vtune_low vtune_high swing_vpp band_low band_high}}
        cell        {deck gm_cell_gm.sp corner {process temp vdd res}     params {vcm ibias}}
        cmfb_fixed  {deck cmfb.sp       corner {process temp vdd res cap} params {vcm ibias cload fref vtune_low vtune_high}}
    }
    variable trimmed {tune noise}

    # The points of the loop predictions at the ends of the vtune range
    variable ends {
        tt_vtune_low  {corner tt end low}
        tt_vtune_high {corner tt end high}
    }

    # signoff's offset row, printed in mV
    variable offset {
        row         offset
        corners     {tt ss_hot ff_cold}
        scale       1e-3
        confidence  0.95
    }

    variable pool
}

# ------------------------------------------------------------------------------
# Errors and names
# ------------------------------------------------------------------------------

proc ::orpine::verify::Fail {text} {
    return -code error -errorcode {ORPINE VERIFY} $text
}

proc ::orpine::verify::Key {key} {
    if {![regexp {^([A-Za-z0-9_]+)@([A-Za-z0-9_]+)$} $key -> name corner]} {
        Fail "prediction key \"$key\" is not NAME@CORNER"
    }
    return [list $name $corner]
}

# The reason why a prediction is not simulated, or ""
proc ::orpine::verify::listed {name} {
    variable not_simulated
    dict for {pattern reason} $not_simulated {
        if {[string match $pattern $name]} {
            return $reason
        }
    }
    return ""
}

# Paths in the report and messages are shown from the project root, or else
# from the folder above the build folder.
proc ::orpine::verify::Shown {path base} {
    variable root
    set path [file normalize $path]
    foreach folder [list [file normalize $root] [file normalize $base]] {
        if {[string first $folder/ $path] == 0} {
            return [string range $path [string length $folder/] end]
        }
    }
    return [file tail $path]
}

proc ::orpine::verify::Scrub {text base} {
    variable root
    return [string map [list [file normalize $root]/ "" [file normalize $base]/ ""] $text]
}

# ------------------------------------------------------------------------------
# Predictions
# ------------------------------------------------------------------------------

# The figures key of the sizes file, each entry checked
proc ::orpine::verify::Predictions {figures} {
    if {[dict size $figures] == 0} {
        Fail "the sizes file holds no predictions"
    }
    dict for {key entry} $figures {
        Key $key
        if {[catch {dict size $entry}]} {
            Fail "prediction $key is not a dict"
        }
        foreach field {value unit kind tolerance bench} {
            if {![dict exists $entry $field]} {
                Fail "prediction $key has no $field"
            }
        }
        if {![string is double -strict [dict get $entry value]]} {
            Fail "prediction $key has the value \"[dict get $entry value]\", not a number"
        }
        if {[dict get $entry kind] ni {rel abs}} {
            Fail "prediction $key has the tolerance kind \"[dict get $entry kind]\", not rel or abs"
        }
        set tolerance [dict get $entry tolerance]
        if {![string is double -strict $tolerance] || $tolerance <= 0.0} {
            Fail "prediction $key has the tolerance \"$tolerance\", not a positive number"
        }
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Tolerances
# ------------------------------------------------------------------------------

# Share of the tolerance taken by the difference: 1 is at the tolerance.
proc ::orpine::verify::share {kind tolerance predicted simulated} {
    switch -- $kind {
        rel {
            if {$predicted == 0.0} {
                error "a relative tolerance needs a prediction other than 0"
            }
            return [expr {abs($simulated - $predicted) / abs($predicted) / $tolerance}]
        }
        abs {
            return [expr {abs($simulated - $predicted) / $tolerance}]
        }
    }
    error "unknown tolerance kind \"$kind\""
}

# Share of the chi-square interval of a sampled sigma taken by the predicted
# sigma, on the side where it lies. Returns {share low high}.
proc ::orpine::verify::sigma_share {predicted sigma count confidence} {
    lassign [::orpine::mismatch::sigma_interval $sigma [expr {$count - 1}] $confidence] low high
    if {$predicted >= $sigma} {
        set value [expr {($predicted - $sigma) / ($high - $sigma)}]
    } else {
        set value [expr {($sigma - $predicted) / ($sigma - $low)}]
    }
    return [list $value $low $high]
}

# The worst corner of each compared figure, name -> {corner share}. The
# first of equal shares is kept.
proc ::orpine::verify::worst {rows} {
    set pairs [dict create]
    foreach row $rows {
        if {[dict get $row share] ne ""} {
            dict lappend pairs [dict get $row name] [dict get $row corner] [dict get $row share]
        }
    }
    set result [dict create]
    dict for {name list} $pairs {
        dict set result $name [::orpine::size::greatest $list]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

# A bench output as a run: its figures, or the reason why it has none
proc ::orpine::verify::outcome {text bench corner settings folder} {
    set run [dict create bench $bench corner $corner settings $settings folder $folder]
    if {[catch {::orpine::ngspice::parse $text} figures]} {
        dict set run error $figures
    } else {
        dict set run figures $figures
    }
    return $run
}

# {value folder reason}: the printed figure, or "" and why it is missing
proc ::orpine::verify::Printed {runs id figure} {
    if {![dict exists $runs $id]} {
        return [list "" "" "no run $id"]
    }
    set run [dict get $runs $id]
    set folder [dict get $run folder]
    if {[dict exists $run error]} {
        return [list "" $folder "$id failed: [dict get $run error]"]
    }
    if {![dict exists $run figures $figure]} {
        return [list "" $folder "$id printed no $figure"]
    }
    return [list [dict get $run figures $figure] $folder ""]
}

proc ::orpine::verify::Row {name corner entry simulated folder reason} {
    set row [dict create name $name corner $corner predicted [dict get $entry value] \
        unit [dict get $entry unit] kind [dict get $entry kind] \
        tolerance [dict get $entry tolerance] simulated $simulated folder $folder \
        share "" verdict "no figure" reason $reason]
    if {$simulated eq ""} {
        return $row
    }
    dict set row share [share [dict get $entry kind] [dict get $entry tolerance] \
        [dict get $entry value] $simulated]
    dict set row verdict [expr {[dict get $row share] <= 1.0 ? "pass" : "fail"}]
    return $row
}

# f0 at the predicted trim where the sizes hold one, else at the bench's own
# trim. The tune deck prints the error from its fref in percent.
proc ::orpine::verify::F0Row {entry corner runs} {
    set id tune@$corner
    if {[dict exists $runs tune_fixed@$corner]} {
        set id tune_fixed@$corner
    }
    lassign [Printed $runs $id f0_error_pct] percent folder reason
    set simulated ""
    if {$percent ne ""} {
        set simulated [expr {[dict get $runs $id settings fref] * (1.0 + $percent / 100.0)}]
    }
    return [Row f0 $corner $entry $simulated $folder $reason]
}

proc ::orpine::verify::OffsetRows {entry samples} {
    variable offset
    set rows {}
    foreach corner [dict get $offset corners] {
        set row [dict create name offset_sigma corner $corner predicted [dict get $entry value] \
            unit [dict get $entry unit] kind interval tolerance [dict get $offset confidence] \
            simulated "" folder "" share "" verdict "no figure" reason ""]
        if {![dict exists $samples $corner]} {
            dict set row reason "no offset samples at $corner"
        } elseif {[dict exists $samples $corner error]} {
            dict set row reason [dict get $samples $corner error]
            dict set row folder [dict get $samples $corner source]
        } elseif {[dict exists $samples $corner mode]} {
            set sample [dict get $samples $corner]
            set value [share [dict get $entry kind] [dict get $entry tolerance] \
                [dict get $entry value] [dict get $sample sigma]]
            dict set row kind      [dict get $entry kind]
            dict set row tolerance [dict get $entry tolerance]
            dict set row simulated [dict get $sample sigma]
            dict set row folder    [dict get $sample source]
            dict set row count     [dict get $sample count]
            dict set row share     $value
            dict set row verdict   [expr {$value <= 1.0 ? "pass" : "fail"}]
        } elseif {[catch {sigma_share [dict get $entry value] [dict get $samples $corner sigma] \
                [dict get $samples $corner count] [dict get $offset confidence]} found]} {
            dict set row reason "no interval of the samples at $corner: $found"
            dict set row folder [dict get $samples $corner source]
        } else {
            set sample [dict get $samples $corner]
            lassign $found value low high
            dict set row simulated [dict get $sample sigma]
            dict set row folder    [dict get $sample source]
            dict set row count     [dict get $sample count]
            dict set row interval  [list $low $high]
            dict set row share     $value
            dict set row verdict   [expr {$value <= 1.0 ? "pass" : "fail"}]
        }
        lappend rows $row
    }
    return $rows
}

# Compares every prediction with its run. runs holds BENCH@CORNER -> run
# (outcome), samples holds CORNER -> {sigma count source} or {error source},
# and open_rows the keys of signoff/pending.
proc ::orpine::verify::compare {predictions runs samples open_rows} {
    variable mapping
    variable pending_row
    variable trimmed

    set predictions [Predictions $predictions]
    set rows {}
    set listed {}
    set failures {}
    dict for {key entry} $predictions {
        lassign [Key $key] name corner

        # later benches
        set reason [listed $name]
        if {$reason ne ""} {
            lappend listed [dict create name $name corner $corner reason $reason row $pending_row]
            if {$pending_row ni $open_rows} {
                lappend failures "$key is listed as not simulated, but signoff/pending has no row $pending_row"
            }
            continue
        }

        # simulated figures
        switch -- $name {
            f0 {
                # Where the sizer predicts no trim vtune, the bench trims f0
                # onto the spec's value by construction, so nothing is held.
                if {![dict exists $runs tune_fixed@$corner]} {
                    lappend listed [dict create name $name corner $corner \
                        reason "the sizer predicts the trim vtune at tt only, and the bench's own trim puts f0 on 1.59 MHz" \
                        row $pending_row]
                    continue
                }
                lappend rows [F0Row $entry $corner $runs]
            }
            offset_sigma {
                lappend rows {*}[OffsetRows $entry $samples]
            }
            default {
                if {![dict exists $mapping $name]} {
                    lappend failures "$key has no simulated figure and is not listed as not simulated"
                    continue
                }
                lassign [dict get $mapping $name] bench figure factor
                lassign [Printed $runs $bench@$corner $figure] value folder reason
                set simulated [expr {$value eq "" ? "" : $value * $factor}]
                lappend rows [Row $name $corner $entry $simulated $folder $reason]
            }
        }
    }

    # runs and their trims
    set trims {}
    dict for {id run} $runs {
        if {[dict exists $run error]} {
            lappend failures "$id failed: [dict get $run error]"
            continue
        }
        if {[dict get $run bench] ni $trimmed} {
            continue
        }
        set corner [dict get $run corner]
        set figures [dict get $run figures]
        foreach figure {trim_bracketed vtune_trim} {
            if {![dict exists $figures $figure]} {
                lappend failures "$id printed no $figure"
            }
        }
        if {![dict exists $figures trim_bracketed] || ![dict exists $figures vtune_trim]} {
            continue
        }
        set bracketed [dict get $figures trim_bracketed]
        set vtune [dict get $figures vtune_trim]
        lappend trims [dict create bench [dict get $run bench] corner $corner vtune $vtune \
            bracketed $bracketed folder [dict get $run folder]]
        if {$bracketed == 0} {
            lappend failures [format "trim not bracketed at %s (%s), vtune clamped at %.3f V" \
                $corner [dict get $run bench] $vtune]
        } elseif {$bracketed != 1} {
            lappend failures "$id printed trim_bracketed = $bracketed, not 0 or 1"
        }
    }

    # Rows outside their tolerance or without a figure. A figure with a
    # pending row of its own (orpine:study:predictions:NAME) is a listed miss
    # while it fails, and the row must go once every corner passes.
    set misses {}
    set failing {}
    foreach row $rows {
        set where "[dict get $row name] at [dict get $row corner]"
        switch -- [dict get $row verdict] {
            fail {
                set text [format "%s outside its tolerance: %s simulated against %s predicted, %.0f %% of it" \
                    $where [Value [dict get $row simulated] [dict get $row unit]] \
                    [Value [dict get $row predicted] [dict get $row unit]] \
                    [expr {100.0 * [dict get $row share]}]]
                if {"$pending_row:[dict get $row name]" in $open_rows} {
                    lappend misses "$text ($pending_row:[dict get $row name])"
                    lappend failing [dict get $row name]
                } else {
                    lappend failures $text
                }
            }
            "no figure" {
                lappend failures "$where: [dict get $row reason]"
            }
        }
    }

    set compared [lsort -unique [lmap row $rows {dict get $row name}]]
    foreach key $open_rows {
        if {[string first $pending_row: $key] != 0} {
            continue
        }
        set name [string range $key [string length $pending_row:] end]
        if {$name in $compared && $name ni $failing} {
            lappend failures "$name lies within its tolerance at every corner, so signoff/pending must drop $key"
        }
    }

    return [dict create rows $rows listed $listed trims $trims failures $failures \
        misses $misses worst [worst $rows]]
}

# ------------------------------------------------------------------------------
# Offset samples of signoff
# ------------------------------------------------------------------------------

# report.json keeps only the worst value of the offset row, not its samples,
# so the sigma of each corner is taken from the mean - 3 sigma and
# mean + 3 sigma that signoff writes to spec/values.csv of the same run.
# report.json shows that the spec check ran, on this netlist.
proc ::orpine::verify::offset_samples {folder netlist} {
    variable offset
    set report [file join $folder report.json]
    set table  [file join $folder spec values.csv]
    if {[catch {Sigmas $report $table $netlist} samples]} {
        set reason "signoff's offset samples: $samples"
        set samples [dict create]
        foreach corner [dict get $offset corners] {
            dict set samples $corner [dict create error $reason source $report]
        }
    }
    return $samples
}

# The samples of make mc: one values.csv of signoff sim per corner, named
# CORNER.csv, written after the netlist. Each is held to the prediction's
# own tolerance, because its sample count is large.
proc ::orpine::verify::mc_samples {folder netlist} {
    variable offset
    set samples [dict create]
    foreach corner [dict get $offset corners] {
        set table [file join $folder $corner.csv]
        if {![file readable $table]} {
            dict set samples $corner [dict create error "[file tail $table] not found, run make mc" \
                source $table]
            continue
        }
        if {[file mtime $table] < [file mtime $netlist]} {
            dict set samples $corner [dict create error "[file tail $table] is older than the netlist, run make mc again" \
                source $table]
            continue
        }
        if {[catch {TableSigmas $table} found]} {
            dict set samples $corner [dict create error $found source $table]
            continue
        }
        if {![dict exists $found $corner]} {
            dict set samples $corner [dict create error "[file tail $table] holds no samples at $corner" \
                source $table]
            continue
        }
        dict set samples $corner [dict merge [dict get $found $corner] [dict create mode tolerance]]
    }
    return $samples
}

proc ::orpine::verify::ReadFile {path} {
    if {![file readable $path]} {
        error "[file tail $path] not found in [file dirname $path], run make signoff first"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc ::orpine::verify::Sigmas {report table netlist} {
    variable offset

    # the run
    set text [ReadFile $report]
    if {[catch {::json::json2dict $text} summary]} {
        error "[file tail $report] cannot be read: $summary"
    }
    if {![dict exists $summary checks spec]} {
        error "[file tail $report] holds no spec check, run make signoff first"
    }
    set hashes {}
    if {[dict exists $summary inputs]} {
        dict for {path value} [dict get $summary inputs] {
            if {[file tail $path] eq [file tail $netlist]} {
                lappend hashes [string tolower $value]
            }
        }
    }
    if {[llength $hashes] == 0} {
        error "[file tail $report] names no [file tail $netlist] among its inputs"
    }
    set written [::sha2::sha256 -hex -filename $netlist]
    if {[lsort -unique $hashes] ne [list $written]} {
        error "signoff ran on another [file tail $netlist] than the written one, run make signoff again"
    }

    return [TableSigmas $table]
}

# Sigma and sample count of the offset row at each of its corners, from a
# values.csv of signoff
proc ::orpine::verify::TableSigmas {table} {
    variable offset
    set values [dict create]
    set lines [split [string trim [ReadFile $table]] \n]
    if {[::csv::split [lindex $lines 0]] ne {row where value unit netlist}} {
        error "[file tail $table] has the header \"[lindex $lines 0]\""
    }
    foreach line [lrange $lines 1 end] {
        lassign [::csv::split $line] row where value
        if {$row ne [dict get $offset row]} {
            continue
        }
        if {![regexp {^(\S+), (3sigma|sigma) of ([0-9]+) samples$} $where -> corner statistic count]} {
            error "[file tail $table] gives the offset row at \"$where\", not a sigma of samples"
        }
        if {![string is double -strict $value]} {
            error "[file tail $table] gives the offset row \"$value\" at $corner"
        }
        dict lappend values $corner [list $statistic $count $value]
    }

    set samples [dict create]
    foreach corner [dict get $offset corners] {
        if {![dict exists $values $corner]} {
            dict set samples $corner [dict create error "[file tail $table] holds no offset samples at $corner" \
                source $table]
            continue
        }
        set found [dict get $values $corner]
        lassign [lindex $found 0] statistic count
        set numbers [lmap item $found {lindex $item 2}]
        set expected [expr {$statistic eq "3sigma" ? 2 : 1}]
        if {[llength $numbers] != $expected} {
            dict set samples $corner [dict create error "[file tail $table] gives [llength $numbers]\
                values of the $statistic at $corner, not $expected" source $table]
            continue
        }
        set spread [expr {[tcl::mathfunc::max {*}$numbers] - [tcl::mathfunc::min {*}$numbers]}]
        set sigma [expr {$statistic eq "3sigma" ? $spread / 6.0 : [lindex $numbers 0]}]
        dict set samples $corner [dict create sigma [expr {$sigma * [dict get $offset scale]}] \
            count $count source $table]
    }
    return $samples
}

# ------------------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------------------

proc ::orpine::verify::Number {value} {
    return [format %.6g $value]
}

proc ::orpine::verify::SpecValues {spec} {
    lassign [dict get $spec tuning vtune] vtune_low vtune_high
    lassign [dict get $spec filter noise_band] band_low band_high
    return [dict create \
        vcm         [dict get $spec supply vcm] \
        ibias       [dict get $spec supply ibias] \
        cload       [dict get $spec load cap] \
        fref        [dict get $spec filter f0] \
        vtune_low   $vtune_low \
        vtune_high  $vtune_high \
        swing_vpp   [dict get $spec filter swing_vpp] \
        band_low    $band_low \
        band_high   $band_high]
}

# Settings of one run. vtune is the fixed vtune of tune_fixed and cell.
proc ::orpine::verify::Settings {spec bench corner {vtune ""}} {
    variable decks
    set entry [dict get $decks $bench]
    set corner_settings [::orpine::spec::corner_settings $spec $corner]
    set values [SpecValues $spec]
    set settings [dict create]
    foreach key [dict get $entry corner] {
        dict set settings $key [dict get $corner_settings $key]
    }
    foreach name [dict get $entry params] {
        dict set settings $name [Number [dict get $values $name]]
    }
    if {$vtune ne ""} {
        dict set settings vtune [format %.6f $vtune]
    }
    if {$bench in {tune_fixed cmfb_fixed}} {
        dict set settings vtune_low  [dict get $settings vtune]
        dict set settings vtune_high [dict get $settings vtune]
    }
    return $settings
}

proc ::orpine::verify::Run {spec benches folder bench corner {vtune ""}} {
    variable decks
    return [dict create bench $bench corner $corner \
        deck [file join $benches [dict get $decks $bench deck]] \
        settings [Settings $spec $bench $corner $vtune] \
        folder [file join $folder ${bench}_$corner]]
}

# The prepared deck, its include of the netlist pointed at the written one
proc ::orpine::verify::Deck {deck settings netlist} {
    set lines [split [::orpine::ngspice::prepare $deck $settings] \n]
    set hits {}
    set index 0
    foreach line $lines {
        if {[regexp -nocase {^(\.inc\S*)\s+(\S+)(.*)$} $line -> card path rest]
                && [file tail $path] eq [file tail $netlist]} {
            lappend hits $index
            lset lines $index "$card [file normalize $netlist]$rest"
        }
        incr index
    }
    if {[llength $hits] != 1} {
        error "[file tail $deck] includes [file tail $netlist] [llength $hits] times, needs exactly 1"
    }
    return [join $lines \n]
}

# One bench run, in a worker process of its own. The cmfb deck runs on a
# copy of the netlist with its loops opened by the probe.
proc ::orpine::verify::bench_run {deck settings netlist name folder} {
    set text [Deck $deck $settings $netlist]
    if {$name eq "cmfb"} {
        set channel [open $netlist r]
        set cells [read $channel]
        close $channel
        set block [file rootname [file tail $netlist]]
        set figures [dict get [::orpine::probe::run $text $cells [file tail $netlist] $block \
            $folder] figures]
    } else {
        set figures [::orpine::ngspice::run $text $folder -name $name]
    }
    ::orpine::ngspice::check_temperature [file join $folder $name.log] [dict get $settings temp]
    return $figures
}

proc ::orpine::verify::read_figures {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {dict size $text}] || [dict size $text] == 0} {
        error "[file tail $path] holds no figures"
    }
    dict for {name value} $text {
        if {![string is double -strict $value]} {
            error "[file tail $path] gives $name = \"$value\""
        }
    }
    return $text
}

# Runs every run of runs (ID -> run) in worker processes, at most jobs at a
# time, and returns ID -> outcome. A failed run is kept with its reason and
# does not stop the others. Run folders stay for the report.
proc ::orpine::verify::run_benches {runs netlist jobs {progress ""}} {
    variable pool
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "jobs \"$jobs\" is not a positive whole number"
    }
    set pool [dict create queue [dict keys $runs] running 0 results {}]
    Start $runs $netlist $jobs $progress
    while {[dict get $pool running] > 0} {
        vwait [namespace current]::pool
    }
    set results [dict create]
    foreach id [dict keys $runs] {
        dict set results $id [dict get $pool results $id]
    }
    return $results
}

proc ::orpine::verify::Start {runs netlist jobs progress} {
    variable pool
    variable worker
    while {[dict get $pool running] < $jobs && [llength [dict get $pool queue]] > 0} {
        set id [lindex [dict get $pool queue] 0]
        dict set pool queue [lrange [dict get $pool queue] 1 end]
        set run [dict get $runs $id]
        set folder [dict get $run folder]
        file delete -force $folder
        file mkdir $folder

        set name [file rootname [file tail [dict get $run deck]]]
        set job [dict create \
            packages {orpine::verify} \
            command  [list ::orpine::verify::bench_run [dict get $run deck] \
                         [dict get $run settings] $netlist $name] \
            reader   ::orpine::verify::read_figures \
            folder   $folder \
            output   [file join $folder figures.tcl] \
            table    "" \
            corner   [dict get $run corner] \
            hash     ""]
        set channel [open [file join $folder job.tcl] w]
        puts $channel $job
        close $channel

        set pipe [open |[list [info nameofexecutable] $worker [file join $folder job.tcl] 2>@1] r]
        fconfigure $pipe -blocking 0
        dict incr pool running
        set ::orpine::verify::output($pipe) ""
        fileevent $pipe readable [list [namespace current]::Finished $pipe $id $run \
            $runs $netlist $jobs $progress [clock milliseconds]]
    }
}

proc ::orpine::verify::Finished {pipe id run runs netlist jobs progress started} {
    variable pool
    variable output
    append output($pipe) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    set text [string trim $output($pipe)]
    unset output($pipe)

    set result [dict remove $run deck]
    if {$status} {
        dict set result error [lindex [split $text \n] end]
    } elseif {[catch {read_figures [file join [dict get $run folder] figures.tcl]} figures]} {
        dict set result error $figures
    } else {
        dict set result figures $figures
    }
    dict set pool results $id $result
    dict incr pool running -1
    if {$progress ne ""} {
        set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        {*}$progress [format "%s %s in %.1f s" $id \
            [expr {[dict exists $result error] ? "failed" : "done"}] $seconds]
    }
    Start $runs $netlist $jobs $progress
    # wakes run_benches
    dict set pool running [dict get $pool running]
}

# The vtune of the tune run at a corner, or an error naming why there is none
proc ::orpine::verify::Trim {runs corner} {
    lassign [Printed $runs tune@$corner vtune_trim] value folder reason
    if {$value eq ""} {
        error "no trimmed vtune at $corner: $reason"
    }
    return $value
}

# ------------------------------------------------------------------------------
# The check
# ------------------------------------------------------------------------------

proc ::orpine::verify::OpenRows {path} {
    set rows {}
    if {![file readable $path]} {
        return $rows
    }
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*([^#\s]\S*)} $line -> key]} {
            lappend rows $key
        }
    }
    close $channel
    return $rows
}

# Runs the benches at every corner of the spec, compares, and writes the
# section into the report. Returns the comparison with seconds and base.
# only, when given, is a list of NAME@CORNER patterns (glob) of the
# predictions to check, for example q@tt, and the others are left out.
proc ::orpine::verify::verify {spec path build jobs {progress ""} {benches ""} {only ""} {mc ""}} {
    variable root
    variable mapping
    variable ends
    set started [clock milliseconds]
    if {$benches eq ""} {
        set benches [file join $root benches]
    }
    set block  [dict get $spec block]
    set folder [file join $build $block]
    set base   [file dirname [file normalize $build]]

    # inputs
    set sizes_path [file join $folder sizes.tcl]
    set netlist    [file join $folder $block.spice]
    set report     [file join $folder ${block}_report.md]
    foreach {input command} [list $sizes_path size $netlist write $report size] {
        if {![file exists $input]} {
            Fail "[Shown $input $base] not found, run bin/orpine-sizer $command $path first"
        }
    }
    set predictions [Predictions [dict get [::orpine::sizes::read $sizes_path] figures]]
    set all $predictions
    if {$only ne ""} {
        set predictions [dict filter $predictions script {key entry} {
            Chosen $only $key
        }]
        if {[dict size $predictions] == 0} {
            Fail "no prediction matches [join $only {, }]"
        }
    }
    set locked [::orpine::spec::locked_corners [file join $root signoff $block.limits.toml]]
    set missing [::orpine::spec::missing_locked_corners $spec $locked]
    if {[llength $missing] > 0} {
        Fail "the spec does not hold the locked corners: [join $missing {; }]"
    }
    set corners {}
    foreach corner [dict keys [::orpine::spec::corners $spec]] {
        if {[llength [dict keys $predictions *@$corner]] > 0} {
            lappend corners $corner
        }
    }

    # tune and noise at every corner, f0 at each predicted trim, and the
    # loops at the ends of the vtune range
    set runs_folder [file join $folder verify]
    file delete -force $runs_folder
    set first [dict create]
    foreach corner $corners {
        foreach bench {tune noise} {
            dict set first $bench@$corner [Run $spec $benches $runs_folder $bench $corner]
        }
        if {[dict exists $predictions f0@$corner] && [dict exists $all vtune_trim@$corner]} {
            dict set first tune_fixed@$corner [Run $spec $benches $runs_folder tune_fixed $corner \
                [dict get $all vtune_trim@$corner value]]
        }
    }
    lassign [dict get $spec tuning vtune] vtune_low vtune_high
    dict for {point entry} $ends {
        if {![Needs $predictions cmfb $point]} {
            continue
        }
        set vtune [expr {[dict get $entry end] eq "low" ? $vtune_low : $vtune_high}]
        set run [Run $spec $benches $runs_folder cmfb_fixed [dict get $entry corner] $vtune]
        dict set run folder [file join $runs_folder cmfb_$point]
        dict set run corner $point
        dict set first cmfb@$point $run
    }
    set runs [run_benches $first $netlist $jobs $progress]

    # the cell and the loops at the trim of the tune bench, which the cmfb
    # deck takes as both ends of its range
    set second [dict create]
    foreach corner $corners {
        foreach {bench kind} {cell cell cmfb cmfb_fixed} {
            if {![Needs $predictions $bench $corner]} {
                continue
            }
            if {[catch {Trim $runs $corner} vtune]} {
                dict set runs $bench@$corner [dict create bench $kind corner $corner settings {} \
                    folder "" error $vtune]
                continue
            }
            set run [Run $spec $benches $runs_folder $kind $corner $vtune]
            dict set run folder [file join $runs_folder ${bench}_$corner]
            dict set second $bench@$corner $run
        }
    }
    set runs [dict merge $runs [run_benches $second $netlist $jobs $progress]]

    # offset samples and the comparison
    set samples [dict create]
    if {[llength [dict keys $predictions offset_sigma@*]] > 0} {
        if {$mc ne ""} {
            set samples [mc_samples $mc $netlist]
        } else {
            set samples [offset_samples [file join $build signoff $block] $netlist]
        }
    }
    set open [OpenRows [file join $root signoff pending]]
    set result [compare $predictions $runs $samples $open]
    dict set result failures [lmap text [dict get $result failures] {Scrub $text $base}]
    dict set result base $base
    dict set result seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # A run of some predictions leaves the report's table as it was.
    if {$only eq ""} {
        write_section $report "Prediction check" [section $result]
    }
    return $result
}

# Whether a prediction at corner reads a figure of bench
proc ::orpine::verify::Needs {predictions bench corner} {
    variable mapping
    foreach key [dict keys $predictions *@$corner] {
        set name [lindex [Key $key] 0]
        if {[dict exists $mapping $name] && [lindex [dict get $mapping $name] 0] eq $bench} {
            return 1
        }
    }
    return 0
}

# Whether key matches one of the glob patterns
proc ::orpine::verify::Chosen {patterns key} {
    foreach pattern $patterns {
        if {[string match $pattern $key]} {
            return 1
        }
    }
    return 0
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc ::orpine::verify::Value {value unit} {
    if {$value eq ""} {
        return "none"
    }
    if {$unit in {dB deg ""}} {
        return [string trim "[format %.4g $value] $unit"]
    }
    return [::orpine::report::number $value $unit]
}

proc ::orpine::verify::Tolerance {row} {
    set unit [dict get $row unit]
    switch -- [dict get $row kind] {
        rel {
            return "[format %g [expr {100.0 * [dict get $row tolerance]}]] %"
        }
        abs {
            return [string trim "[format %g [dict get $row tolerance]] $unit"]
        }
    }
    set level "[format %g [expr {100.0 * [dict get $row tolerance]}]] %"
    if {![dict exists $row interval]} {
        return "$level interval"
    }
    lassign [dict get $row interval] low high
    return "[Value $low $unit] to [Value $high $unit] ($level, [dict get $row count] samples)"
}

# Listed predictions by name: {name corners reason row}
proc ::orpine::verify::Groups {listed} {
    set corners [dict create]
    foreach entry $listed {
        set name [dict get $entry name]
        dict lappend corners $name [dict get $entry corner]
        set about($name) [list [dict get $entry reason] [dict get $entry row]]
    }
    set groups {}
    dict for {name list} $corners {
        lappend groups [list $name $list {*}$about($name)]
    }
    return $groups
}

proc ::orpine::verify::Folder {row base} {
    if {[dict get $row folder] eq ""} {
        return ""
    }
    return [Shown [dict get $row folder] $base]
}

# Markdown of the section, without its title
proc ::orpine::verify::section {result} {
    variable offset
    variable pending_row
    set base [dict get $result base]

    set text "Every prediction of the sizer was simulated on the written netlist with the\
        benches in benches/, one ngspice run on one thread for each bench and corner. f0\
        is simulated with both vtune ends of the tune bench at the predicted trim where\
        the sizes hold one, and at the bench's own trim elsewhere. gm and cell_gain_db\
        come from gm_cell_gm.sp at the trim of the tune bench. The offset sigma is\
        taken from signoff's own mismatch samples at [join [dict get $offset corners] {, }]\
        and must lie within their chi-square interval. The figures are compared below.\n\n"
    set rows {}
    foreach row [dict get $result rows] {
        lappend rows [list [dict get $row name] [dict get $row corner] \
            [Value [dict get $row predicted] [dict get $row unit]] \
            [Value [dict get $row simulated] [dict get $row unit]] \
            [Tolerance $row] [dict get $row verdict] [Folder $row $base]]
    }
    append text [::orpine::report::Table \
        {Figure Corner Predicted Simulated Tolerance Verdict {Run folder}} $rows]

    append text "\nThe trims of the tune and noise benches are listed below. A trim that\
        does not bracket the spec's f0 fails the check at its corner.\n\n"
    set rows {}
    foreach trim [dict get $result trims] {
        lappend rows [list [dict get $trim bench] [dict get $trim corner] \
            [Value [dict get $trim vtune] V] [format %g [dict get $trim bracketed]] \
            [Folder $trim $base]]
    }
    append text [::orpine::report::Table {Bench Corner vtune_trim trim_bracketed {Run folder}} $rows]

    append text "\nThe worst corner of each compared figure is given below as a share of\
        its tolerance.\n\n"
    set rows {}
    dict for {name pair} [dict get $result worst] {
        lassign $pair corner value
        lappend rows [list $name $corner [format "%.0f %%" [expr {100.0 * $value}]]]
    }
    append text [::orpine::report::Table {Figure {Worst corner} {Share of tolerance}} $rows]

    append text "\nThe predictions below are not simulated yet. Each waits for a later bench\
        and is held open by the pending row $pending_row.\n\n"
    set rows {}
    foreach group [Groups [dict get $result listed]] {
        lassign $group name corners reason
        lappend rows [list $name [join $corners {, }] $reason]
    }
    append text [::orpine::report::Table {Figure Corners Reason} $rows]

    set misses [dict get $result misses]
    if {[llength $misses] > 0} {
        append text "\nThe [llength $misses] misses below are listed, each under a pending\
            row of its figure.\n\n"
        foreach miss $misses {
            append text "- $miss\n"
        }
    }

    set failures [dict get $result failures]
    if {[llength $failures] == 0} {
        append text "\nEvery compared figure lies within its tolerance.\n"
    } else {
        append text "\nThe check failed for the [llength $failures] reasons below.\n\n"
        foreach failure $failures {
            append text "- $failure\n"
        }
    }
    return $text
}

# Replaces the numbered section of that title, or appends it with the next
# number.
proc ::orpine::verify::write_section {path title body} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set lines [split [read $channel] \n]
    close $channel

    set start -1
    set last 0
    set index 0
    foreach line $lines {
        if {[regexp {^## ([0-9]+) (.*?)\s*$} $line -> number heading]} {
            set last [expr {max($last, $number)}]
            if {$heading eq $title && $start < 0} {
                set start $index
                set kept $number
            }
        }
        incr index
    }

    set body [split [string trimright $body \n] \n]
    if {$start < 0} {
        set text [string trimright [join $lines \n] \n]
        append text "\n\n## [expr {$last + 1}] $title\n\n[join $body \n]\n"
    } else {
        set end [llength $lines]
        for {set index [expr {$start + 1}]} {$index < [llength $lines]} {incr index} {
            if {[regexp {^## [0-9]+ } [lindex $lines $index]]} {
                set end $index
                break
            }
        }
        set section [list "## $kept $title" "" {*}$body]
        if {$end < [llength $lines]} {
            lappend section ""
        }
        set text [join [lreplace $lines $start [expr {$end - 1}] {*}$section] \n]
        if {$end == [llength $lines]} {
            append text \n
        }
    }
    ::orpine::files::write_atomic $path $text
    return $path
}

# Lines for the terminal
proc ::orpine::verify::lines {result} {
    set base [dict get $result base]
    set format "%-16s %-14s %-12s %-12s %-12s %-9s %s"
    set text [list [format $format Figure Corner Predicted Simulated Tolerance Verdict {Run folder}]]
    foreach row [dict get $result rows] {
        set tolerance [expr {[dict get $row kind] eq "interval" ? "chi-square" : [Tolerance $row]}]
        lappend text [format $format [dict get $row name] [dict get $row corner] \
            [Value [dict get $row predicted] [dict get $row unit]] \
            [Value [dict get $row simulated] [dict get $row unit]] \
            $tolerance [dict get $row verdict] [Folder $row $base]]
    }
    foreach group [Groups [dict get $result listed]] {
        lassign $group name corners reason row
        lappend text "not simulated: $name at [join $corners {, }]; $reason ($row)"
    }
    dict for {name pair} [dict get $result worst] {
        lassign $pair corner value
        lappend text [format "worst: %s at %s, %.0f %% of its tolerance" $name $corner \
            [expr {100.0 * $value}]]
    }
    foreach miss [dict get $result misses] {
        lappend text "listed miss: $miss"
    }
    foreach failure [dict get $result failures] {
        lappend text "failed: $failure"
    }
    return [join $text \n]
}
