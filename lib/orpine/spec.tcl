# ------------------------------------------------------------------------------
# spec.tcl: spec files and the locked corner tables
# ------------------------------------------------------------------------------

package require Tcl 8.6
package provide orpine::spec 1.0

namespace eval ::orpine::spec {
    namespace export load kind corners corner_settings locked_corners \
        missing_locked_corners

    variable kit               ihp-sg13g2
    variable name_pattern      {^[a-z][a-z0-9_]*$}
    variable processes         {tt ss ff sf fs}
    variable passives          {typ bcs wcs}
    variable filter_types      {lowpass}
    variable later_types       {bandpass notch}
    variable oscillator_types  {pierce}
    variable crystal_tolerance 0.005
    variable locked_tolerance  1e-9

    # Keys of every section, in the order they are checked
    variable keys {
        top.filter         {block kit ranges supply filter tuning load corners}
        top.oscillator     {block kit ranges supply oscillator crystal corners}
        ranges             {vdd temp}
        supply.filter      {vdd idd_max vcm ibias ibias_tolerance}
        supply.oscillator  {vdd idd_max ibias}
        filter             {type f0 q gain_db gain_tolerance_db offset_3sigma
                            offset_samples dr_db noise_margin_db swing_vpp noise_band}
        tuning             {spread vtune}
        load               {cap cap_range res_min}
        oscillator         {type c1 c2 gm_margin}
        crystal            {f rm lm cm c0}
        corner             {process vdd temp res cap}
    }

    # Value types of a [[corner]] table in a limits file
    variable locked_keys {
        name     string
        process  string
        vdd      number
        temp     number
        res      string
        cap      string
    }

    # Scalar limits: test and limit for each end, then the unit. A limit that
    # is a dotted key refers to a value of the spec checked earlier.
    variable limits {
        supply.vdd              {>= 0.9     <= 1.5         V}
        supply.idd_max          {>  0       <= 10e-3       A}
        supply.vcm              {>  0       <  supply.vdd  V}
        supply.ibias            {>  0       <= 1e-3        A}
        supply.ibias_tolerance  {>= 0       <  0.5         {}}
        filter.f0               {>= 1e3     <= 100e6       Hz}
        filter.q                {>= 0.1     <= 20          {}}
        filter.gain_db          {>= -20     <= 20          dB}
        filter.gain_tolerance_db {> 0       <= 3           dB}
        filter.offset_3sigma    {>  0       <= 0.1         V}
        filter.offset_samples   {>= 2       <= 1000        {}}
        filter.dr_db            {>= 20      <= 120         dB}
        filter.noise_margin_db  {>= 0       <= 6           dB}
        filter.swing_vpp        {>  0       <= supply.vdd  V}
        tuning.spread           {>  0       <  1           {}}
        load.cap                {>= 0       <= 20e-12      F}
        load.res_min            {>= 1e3     <= 1e12        ohm}
        oscillator.c1           {>  0       <= 100e-12     F}
        oscillator.c2           {>  0       <= 100e-12     F}
        oscillator.gm_margin    {>= 1       <= 20          {}}
        crystal.f               {>= 1e5     <= 100e6       Hz}
        crystal.rm              {>  0       <= 1e4         ohm}
        crystal.lm              {>  0       <= 1           H}
        crystal.cm              {>  0       <= 1e-12       F}
        crystal.c0              {>= 0       <= 100e-12     F}
    }

    # Pairs: range of each end, then the unit
    variable pair_limits {
        ranges.vdd   {0.9  1.5  V}
        ranges.temp  {-55  150  C}
    }
}

# ------------------------------------------------------------------------------
# Refusals and values
# ------------------------------------------------------------------------------

proc ::orpine::spec::OneLine {text {length 60}} {
    set text [string trim [regsub -all {\s+} $text " "]]
    if {[string length $text] > $length} {
        set text "[string range $text 0 $length-4]..."
    }
    return $text
}

proc ::orpine::spec::Refuse {key reason} {
    set key [OneLine $key]
    return -code error -errorcode [list ORPINE SPEC $key] "$key: [OneLine $reason 200]"
}

proc ::orpine::spec::Join {prefix key} {
    if {$prefix eq ""} {
        return $key
    }
    return $prefix.$key
}

# string is double also takes hexadecimal, surrounding blanks and values that
# overflow to Inf, and expr reads a leading 0 as octal, so the text must be a
# plain decimal and is converted with scan.
proc ::orpine::spec::Number {key value} {
    if {![string is double -strict $value]
            || ![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
        Refuse $key "\"$value\" is not a number"
    }
    set number [scan $value %g]
    if {abs($number) > 1.7976931348623157e308} {
        Refuse $key "\"$value\" is not a number (out of double range)"
    }
    return $number
}

proc ::orpine::spec::Pair {key value} {
    if {[catch {llength $value} count]} {
        Refuse $key "\"$value\" is not a list"
    }
    if {$count != 2} {
        Refuse $key "\"$value\" holds $count values, needs a pair of two numbers"
    }
    return [list [Number $key [lindex $value 0]] [Number $key [lindex $value 1]]]
}

# A dict of unique keys. Duplicates are refused because dict keeps only the
# last value and the reader would not see the first. Prefix starts the keys
# of the members.
proc ::orpine::spec::Dict {key value prefix} {
    if {[catch {llength $value} count]} {
        Refuse $key "not a dict ([OneLine $count])"
    }
    if {$count % 2} {
        Refuse $key "not a dict ($count elements, an odd count)"
    }
    set result [dict create]
    foreach {name item} $value {
        if {[dict exists $result $name]} {
            Refuse [Join $prefix $name] "given twice"
        }
        dict set result $name $item
    }
    return $result
}

# Unknown keys first, then missing ones, both in order.
proc ::orpine::spec::Keys {prefix values wanted} {
    dict for {name item} $values {
        if {$name ni $wanted} {
            Refuse [Join $prefix $name] "unknown key"
        }
    }
    foreach name $wanted {
        if {![dict exists $values $name]} {
            Refuse [Join $prefix $name] "missing"
        }
    }
}

# Refuses unless "value operator limit" holds. Name and what label the limit
# and the value in the message.
proc ::orpine::spec::Compare {key value operator limit unit {name ""} {what ""}} {
    if {[expr "\$value $operator \$limit"]} {
        return
    }
    set suffix [expr {$unit eq "" ? "" : " $unit"}]
    set subject [string trim "$what [Shown $value]$suffix"]
    set object  [string trim "$name [Shown $limit]$suffix"]
    set verb [dict get {>= {is below} > {is not above} <= {is above} < {is not below}} $operator]
    Refuse $key "$subject $verb $object"
}

# Six digits unless that would hide how a value near a limit differs from it
proc ::orpine::spec::Shown {number} {
    set text [format %.6g $number]
    if {[scan $text %g] != $number} {
        set text [format %.17g $number]
    }
    return $text
}

# ------------------------------------------------------------------------------
# Spec files
# ------------------------------------------------------------------------------

proc ::orpine::spec::load {path} {
    if {[catch {Check $path} message details]} {
        set code [dict get $details -errorcode]
        if {[lrange $code 0 1] eq {ORPINE SPEC}} {
            return -code error -errorcode $code "$path: $message"
        }
        return -options $details $message
    }
    return $message
}

proc ::orpine::spec::Read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        Refuse file "not found or not readable"
    }
    if {[catch {
        set channel [open $path r]
        fconfigure $channel -encoding utf-8
        set text [read $channel]
        close $channel
    } message]} {
        Refuse file "cannot be read ($message)"
    }

    # Comment lines go before parsing, so a brace or quote in a comment
    # cannot unbalance the dict.
    set lines {}
    foreach line [split $text \n] {
        if {![regexp {^\s*#} $line]} {
            lappend lines $line
        }
    }
    set spec [Dict file [join $lines \n] ""]
    if {[dict size $spec] == 0} {
        Refuse file "holds no keys"
    }
    return $spec
}

proc ::orpine::spec::Check {path} {
    variable keys
    variable kit
    variable name_pattern

    set spec [Read $path]

    # kind
    set kind [KindOf $spec]
    Keys "" $spec [dict get $keys top.$kind]

    # sections as dicts
    foreach section [dict get $keys top.$kind] {
        if {$section ni {block kit}} {
            dict set spec $section [Dict $section [dict get $spec $section] $section]
        }
    }

    # block and kit
    set block [dict get $spec block]
    if {![regexp $name_pattern $block]} {
        Refuse block "name \"$block\" does not match $name_pattern"
    }
    if {[dict get $spec kit] ne $kit} {
        Refuse kit "\"[dict get $spec kit]\" is not the kit $kit"
    }

    # ranges and supply
    set numbers [dict create]
    Section $spec ranges ranges numbers
    Section $spec supply supply.$kind numbers
    lassign [dict get $numbers ranges.vdd] low high
    Compare supply.vdd [dict get $numbers supply.vdd] >= $low V "ranges.vdd low end"
    Compare supply.vdd [dict get $numbers supply.vdd] <= $high V "ranges.vdd high end"

    if {$kind eq "filter"} {
        Filter $spec numbers
    } else {
        Oscillator $spec numbers
    }
    Corners $spec $numbers
    return $spec
}

# Checks the keys of one section and its scalars and pairs from the limit
# tables, and adds the numbers to the dict named by numbers_name.
proc ::orpine::spec::Section {spec section schema numbers_name} {
    variable keys
    variable limits
    variable pair_limits
    upvar 1 $numbers_name numbers

    # Schema order, so that a limit such as supply.vdd is known before use
    set values [dict get $spec $section]
    Keys $section $values [dict get $keys $schema]
    foreach name [dict get $keys $schema] {
        set key $section.$name
        set value [dict get $values $name]
        if {[dict exists $pair_limits $key]} {
            lassign [dict get $pair_limits $key] least greatest unit
            set pair [Pair $key $value]
            foreach number $pair end {low high} {
                Compare $key $number >= $least $unit "" "$end end"
                Compare $key $number <= $greatest $unit "" "$end end"
            }
            Compare $key [lindex $pair 0] < [lindex $pair 1] $unit "high end" "low end"
            dict set numbers $key $pair
        } elseif {[dict exists $limits $key]} {
            set number [Number $key $value]
            lassign [dict get $limits $key] low_test low high_test high unit
            foreach test [list $low_test $high_test] limit [list $low $high] {
                if {[dict exists $numbers $limit]} {
                    Compare $key $number $test [dict get $numbers $limit] $unit $limit
                } else {
                    Compare $key $number $test $limit $unit
                }
            }
            dict set numbers $key $number
        }
    }
}

proc ::orpine::spec::Filter {spec numbers_name} {
    variable filter_types
    variable later_types
    upvar 1 $numbers_name numbers

    Section $spec filter filter numbers
    set type [dict get $spec filter type]
    if {$type in $later_types} {
        Refuse filter.type "$type is not supported yet, only [join $filter_types {, }]"
    }
    if {$type ni $filter_types} {
        Refuse filter.type "unknown filter type \"$type\", only [join $filter_types {, }]"
    }
    set f0  [dict get $numbers filter.f0]
    set vdd [dict get $numbers supply.vdd]
    set samples [dict get $spec filter offset_samples]
    if {![regexp {^[0-9]+$} $samples]} {
        Refuse filter.offset_samples "$samples is not a whole number of samples"
    }

    # noise band around f0
    lassign [Pair filter.noise_band [dict get $spec filter noise_band]] fmin fmax
    Compare filter.noise_band $fmin > 0 Hz "" fmin
    Compare filter.noise_band $fmin < $f0 Hz filter.f0 fmin
    Compare filter.noise_band $fmax > $f0 Hz filter.f0 fmax

    # tuning
    Section $spec tuning tuning numbers
    lassign [Pair tuning.vtune [dict get $spec tuning vtune]] low high
    Compare tuning.vtune $low >= 0 V "" "low end"
    Compare tuning.vtune $low < $high V "high end" "low end"
    Compare tuning.vtune $high <= $vdd V supply.vdd "high end"

    # load
    Section $spec load load numbers
    set cap [dict get $numbers load.cap]
    lassign [Pair load.cap_range [dict get $spec load cap_range]] least greatest
    Compare load.cap_range $least >= 0 F "" min
    Compare load.cap_range $least <= $cap F load.cap min
    Compare load.cap_range $greatest >= $cap F load.cap max
    Compare load.cap_range $greatest <= 20e-12 F "" max
}

proc ::orpine::spec::Oscillator {spec numbers_name} {
    variable oscillator_types
    variable crystal_tolerance
    upvar 1 $numbers_name numbers

    Section $spec oscillator oscillator numbers
    set type [dict get $spec oscillator type]
    if {$type ni $oscillator_types} {
        Refuse oscillator.type "unknown oscillator type \"$type\", only [join $oscillator_types {, }]"
    }

    # series resonance of the motional arm
    Section $spec crystal crystal numbers
    set f  [dict get $numbers crystal.f]
    set lm [dict get $numbers crystal.lm]
    set cm [dict get $numbers crystal.cm]
    set resonance [expr {1.0 / (2.0 * acos(-1.0) * sqrt($lm * $cm))}]
    set error [expr {$f / $resonance - 1.0}]
    if {abs($error) > $crystal_tolerance} {
        Refuse crystal.f [format "%s Hz is %+.3g %% from 1/(2 pi sqrt(lm cm)) = %.6g Hz,\
            more than %.3g %%" [Shown $f] [expr {100.0 * $error}] $resonance \
            [expr {100.0 * $crystal_tolerance}]]
    }
}

proc ::orpine::spec::Corners {spec numbers} {
    variable keys
    variable name_pattern
    variable processes
    variable passives

    set corners [dict get $spec corners]
    if {[dict size $corners] == 0} {
        Refuse corners "holds no corner"
    }
    if {![dict exists $corners tt]} {
        Refuse corners.tt "missing, the typical corner tt is required"
    }
    lassign [dict get $numbers ranges.vdd] vdd_low vdd_high
    lassign [dict get $numbers ranges.temp] temp_low temp_high

    dict for {name value} $corners {
        set prefix corners.$name
        if {![regexp $name_pattern $name]} {
            Refuse $prefix "corner name does not match $name_pattern"
        }
        set corner [Dict $prefix $value $prefix]
        Keys $prefix $corner [dict get $keys corner]

        set process [dict get $corner process]
        if {$process ni $processes} {
            Refuse $prefix.process "unknown process \"$process\", not one of $processes"
        }
        set vdd [Number $prefix.vdd [dict get $corner vdd]]
        Compare $prefix.vdd $vdd >= $vdd_low V "ranges.vdd low end"
        Compare $prefix.vdd $vdd <= $vdd_high V "ranges.vdd high end"
        set temp [Number $prefix.temp [dict get $corner temp]]
        Compare $prefix.temp $temp >= $temp_low C "ranges.temp low end"
        Compare $prefix.temp $temp <= $temp_high C "ranges.temp high end"
        foreach passive {res cap} {
            set setting [dict get $corner $passive]
            if {$setting ni $passives} {
                Refuse $prefix.$passive "unknown $passive corner \"$setting\", not one of $passives"
            }
        }
    }

    if {[dict get $corners tt process] ne "tt"} {
        Refuse corners.tt.process "the tt corner must use process tt,\
            not [dict get $corners tt process]"
    }
}

proc ::orpine::spec::KindOf {spec} {
    set filter     [dict exists $spec filter]
    set oscillator [dict exists $spec oscillator]
    if {$filter && $oscillator} {
        Refuse filter "holds both filter and oscillator, needs exactly one"
    }
    if {!$filter && !$oscillator} {
        Refuse filter "holds neither filter nor oscillator, needs exactly one"
    }
    return [expr {$filter ? "filter" : "oscillator"}]
}

# ------------------------------------------------------------------------------
# Checked specs
# ------------------------------------------------------------------------------

proc ::orpine::spec::kind {spec} {
    return [KindOf $spec]
}

proc ::orpine::spec::corners {spec} {
    if {![dict exists $spec corners]} {
        Refuse corners "missing"
    }
    return [dict get $spec corners]
}

proc ::orpine::spec::corner_settings {spec name} {
    set corners [corners $spec]
    if {![dict exists $corners $name]} {
        Refuse corners.$name "no such corner in the spec"
    }
    set corner [dict get $corners $name]
    set settings {}
    foreach key {process temp vdd res cap} {
        lappend settings $key [dict get $corner $key]
    }
    return $settings
}

# ------------------------------------------------------------------------------
# Locked corner tables
# ------------------------------------------------------------------------------

proc ::orpine::spec::Locked {path where reason} {
    return -code error -errorcode [list ORPINE LIMITS $where] "$path: $where: $reason"
}

# Reads only the [[corner]] tables of a limits file. Other tables are skipped
# line by line, but a header that names corner must be exactly [[corner]],
# because a broken one would hide its corner inside the table before it.
proc ::orpine::spec::locked_corners {path} {
    variable locked_keys

    if {![file isfile $path] || ![file readable $path]} {
        return -code error -errorcode {ORPINE LIMITS file} "$path: file: not found or not readable"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set lines [split [read $channel] \n]
    close $channel

    set tables {}
    set table ""
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*(#.*)?$} $line]} {
            continue
        }

        # table headers
        if {[regexp {^\s*\[+\s*corner\M} $line]} {
            if {![regexp {^\s*\[\[corner\]\]\s*(#.*)?$} $line]} {
                Locked $path "line $number" "garbled corner header: [OneLine $line]"
            }
            set table corner
            lappend tables [dict create line $number]
            continue
        }
        if {[regexp {^\s*\[\[?\s*[A-Za-z0-9_.-]+\s*\]\]?\s*(#.*)?$} $line]} {
            set table other
            continue
        }
        if {$table ne "corner"} {
            continue
        }

        # key = "string" or key = number
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*"([^"\\]*)"\s*(#.*)?$} $line -> key value]} {
            set type string
        } elseif {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(#.*)?$} \
                $line -> key value]} {
            set type number
        } else {
            Locked $path "line $number" "cannot read corner line: [OneLine $line]"
        }
        if {![dict exists $locked_keys $key]} {
            Locked $path "line $number" "unknown corner key $key"
        }
        if {$type ne [dict get $locked_keys $key]} {
            Locked $path "line $number" "corner key $key needs a [dict get $locked_keys $key]"
        }
        if {[dict exists [lindex $tables end] $key]} {
            Locked $path "line $number" "corner key $key given twice"
        }
        lset tables end [dict replace [lindex $tables end] $key $value]
    }

    if {[llength $tables] == 0} {
        Locked $path file "no \[\[corner\]\] table"
    }
    set corners [dict create]
    foreach table $tables {
        set where "corner at line [dict get $table line]"
        foreach key {name process vdd temp} {
            if {![dict exists $table $key]} {
                Locked $path $where "no $key"
            }
        }
        set name [dict get $table name]
        if {[dict exists $corners $name]} {
            Locked $path $where "corner $name given twice"
        }
        dict set corners $name [dict create \
            process [dict get $table process] \
            vdd     [dict get $table vdd] \
            temp    [dict get $table temp] \
            res     [expr {[dict exists $table res] ? [dict get $table res] : "typ"}] \
            cap     [expr {[dict exists $table cap] ? [dict get $table cap] : "typ"}]]
    }
    return $corners
}

proc ::orpine::spec::Same {key spec_value locked_value} {
    variable locked_tolerance
    if {$key in {vdd temp}
            && [string is double -strict $spec_value]
            && [string is double -strict $locked_value]} {
        return [expr {abs([scan $spec_value %g] - [scan $locked_value %g]) <= $locked_tolerance}]
    }
    return [expr {$spec_value eq $locked_value}]
}

proc ::orpine::spec::missing_locked_corners {spec locked} {
    set corners [corners $spec]
    set differences {}
    dict for {name values} $locked {
        if {![dict exists $corners $name]} {
            lappend differences "$name: locked corner missing from the spec"
            continue
        }
        set corner [dict get $corners $name]
        foreach key {process vdd temp res cap} {
            set locked_value [dict get $values $key]
            if {![dict exists $corner $key]} {
                lappend differences "$name: $key missing in the spec, $locked_value in the locked table"
            } elseif {![Same $key [dict get $corner $key] $locked_value]} {
                lappend differences "$name: $key is [dict get $corner $key] in the spec,\
                    $locked_value in the locked table"
            }
        }
    }
    return $differences
}
