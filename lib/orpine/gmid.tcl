# ------------------------------------------------------------------------------
# gmid.tcl: gm/ID tables of the low-voltage MOS devices
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require orpine::measure
package require orpine::ngspice
package require orpine::tables
package provide orpine::gmid 1.0

namespace eval ::orpine::gmid {
    namespace export deck run read lookup slice grid kind file_name check_point \
        operating_point check_length

    variable folder [file dirname [file normalize [info script]]]

    # Sweep grid. Every length of gm_cell and tune_gen is on the L axis.
    variable lengths_um  {0.13 0.3 0.5 1 2 2.7 3 4 6 8 10}
    variable drains      {0.1 0.2 0.3 0.45 0.6 0.9}
    variable bulks       {nmos {0 0.2 0.4 0.6} pmos {0}}
    variable vgs_first   -0.3
    variable vgs_step    0.005
    variable width_um    10

    variable columns {l vds vsb vgs id_w gm_id gds_id vdsat vth cgg_w ft cdd_w}
    variable keys    {vgs gm_id id_w}

    # Columns interpolated along L in their logarithm. ID/W and gds/ID go
    # about as 1/L, cgg/W as L and fT as 1/L^2; a straight line in log(L)
    # through ID/W runs 2 % high halfway from 4 to 6 um. The voltages and
    # gm/ID stay linear.
    variable log_columns {id_w gds_id cgg_w ft}

    # Second-source points: L (m), VDS, VSB and the gm/ID looked up
    variable check_points {
        nmos {l 2.7e-6 vds 0.3  vsb 0.4 gm_id 18}
        pmos {l 3e-6   vds 0.45 vsb 0   gm_id 10}
    }
    variable check_tolerance 0.01

    # Gate sweep of operating_point and the limits of check_length
    variable gate_window      0.03
    variable gate_step        0.0002
    variable length_tolerance 0.005
    variable gate_tolerance   0.001

    # PSP operating-point values saved from the sweep, in wrdata order. The
    # PSP cgg is the intrinsic part only; cgsol and cgdol, the gate overlaps
    # to source and drain, are added to it, so that cgg/W and fT hold the
    # whole gate capacitance that an ac run sees (check_point). cdd/W holds
    # what the drain adds to a node: the intrinsic cdd, the junction cjd and
    # the drain overlap.
    variable probes {vgs vds vsb l ids gm gds vth vdss cgg cgsol cgdol cdd cjd}

    variable largest 1.7976931348623157e308
}

# ------------------------------------------------------------------------------
# Names and grid
# ------------------------------------------------------------------------------

proc ::orpine::gmid::Type {type} {
    if {$type ni {nmos pmos}} {
        error "device type \"$type\" is neither nmos nor pmos"
    }
    return $type
}

proc ::orpine::gmid::kind {type} {
    return gmid_[Type $type]
}

proc ::orpine::gmid::file_name {type} {
    return gmid_[Type $type].csv
}

proc ::orpine::gmid::grid {{type nmos}} {
    variable lengths_um
    variable drains
    variable bulks
    set lengths {}
    foreach length $lengths_um {
        lappend lengths [Metres $length]
    }
    return [list l $lengths vds $drains vsb [dict get $bulks [Type $type]]]
}

# Micrometres to metres, read from the decimal text so that 10 um is 1e-5
# exactly as the table reads it, not 9.999999999999999e-6.
proc ::orpine::gmid::Metres {micrometres} {
    return [scan ${micrometres}e-6 %g]
}

# VGS points of a sweep from vgs_first to vdd, the last at or just above vdd.
# The sweep starts below 0 V because the hot fast NMOS is still in moderate
# inversion at VGS 0. The cold devices carry less than a picoampere there, so
# run cuts the table where leakage leads.
proc ::orpine::gmid::SweepPoints {vdd} {
    variable vgs_first
    variable vgs_step
    return [expr {int(ceil(($vdd - $vgs_first) / $vgs_step - 1e-6)) + 1}]
}

proc ::orpine::gmid::Number {value what} {
    return [::orpine::measure::Number $value $what]
}

# Lines are first taken whole, with one sum over the fields, because a regular
# expression per line would double the read time. Fields sees a line that
# failed that test and names its fault.
proc ::orpine::gmid::Fields {fields width where {names {}}} {
    if {[llength $fields] != $width} {
        error "$where has [llength $fields] fields, needs $width"
    }
    set index 0
    foreach field $fields {
        set name [expr {$index < [llength $names] ? [lindex $names $index] : "field [expr {$index + 1}]"}]
        Number $field "$where $name"
        incr index
    }
}

proc ::orpine::gmid::Setting {settings key} {
    if {[catch {dict exists $settings $key} found] || !$found} {
        error "corner settings lack $key"
    }
    return [dict get $settings $key]
}

# ------------------------------------------------------------------------------
# Sweep deck
# ------------------------------------------------------------------------------

proc ::orpine::gmid::Probe {type name} {
    return "@n.xm.nsg13_lv_$type\[$name\]"
}

proc ::orpine::gmid::deck {settings type} {
    variable folder
    variable lengths_um
    variable drains
    variable bulks
    variable vgs_first
    variable vgs_step
    variable width_um
    variable probes

    Type $type
    set vdd [Number [Setting $settings vdd] vdd]
    if {$vdd <= 0.0} {
        error "vdd $vdd is not positive"
    }
    set used [dict create]
    foreach key {process temp vdd} {
        dict set used $key [Setting $settings $key]
    }

    set vectors {}
    foreach name $probes {
        lappend vectors [Probe $type $name]
    }
    set lengths [join [lmap length $lengths_um {string cat $length u}]]

    if {$type eq "nmos"} {
        set bulk [dict get $bulks nmos]
        set first [lindex $bulk 0]
        set step  [expr {[lindex $bulk 1] - $first}]
        set index 0
        foreach value $bulk {
            if {abs($value - ($first + $index * $step)) > 1e-9} {
                error "nmos VSB axis $bulk is not evenly spaced"
            }
            incr index
        }
        set devices [string map [list @W $width_um] {
* The bulk is driven below the source, so VGS and VDS stay source-referred
* while VSB is swept.
vgs    g  0  0
vds    d  0  0.1
vsb    0  b  0
xm     d  g  0  b  sg13_lv_nmos w=@Wu l={channel_length} ng=1}]
        set sweep "dc vgs \$&first \$&stop \$&step vsb $first [lindex $bulk end] $step"
    } else {
        set devices [string map [list @W $width_um] {
* The source is driven to VSD above the grounded drain and the gate sits VSG
* below the source, so every sweep value is a positive magnitude. The well is
* tied to the source, as in the cells.
vgs    s  g  0
vds    s  0  0.1
xm     0  g  s  s  sg13_lv_pmos w=@Wu l={channel_length} ng=1}]
        set sweep "dc vgs \$&first \$&stop \$&step"
    }

    set text [string map [list \
        @TYPE    $type \
        @DEVICES [string trim $devices \n] \
        @FIRST   $vgs_first \
        @STEP    $vgs_step \
        @LENGTHS $lengths \
        @DRAINS  [join $drains] \
        @SWEEP   $sweep \
        @SAVES   [join $vectors] \
        @IDS     [Probe $type ids] \
    ] {gm/ID table sweep of sg13_lv_@TYPE
* ------------------------------------------------------------------------------
* gmid_@TYPE.sp: gm/ID table sweep of sg13_lv_@TYPE
* ------------------------------------------------------------------------------

.param vdd            = 1.2
.param channel_length = 1u
.csparam vdd          = {vdd}

.lib cornerMOSlv.lib mos_tt
.temp 27

* ------------------------------------------------------------------------------
* Device
* ------------------------------------------------------------------------------

* One finger of 10 um. ID/W and cgg/W in the tables are taken at this width.
@DEVICES

* ------------------------------------------------------------------------------
* Sweeps
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
let step   = @STEP
let first  = @FIRST
let stop   = first + step*ceil((vdd - first)/step - 1e-6)
let points = 0

* reset clears the saves, so they are given again for every length
foreach l @LENGTHS
  alterparam channel_length = $l
  reset
  save @SAVES
  foreach v @DRAINS
    alter vds dc = $v
    @SWEEP
    wrdata sweep_{$l}_{$v}.txt @SAVES
    let points = points + length(@IDS)
    destroy all
  end
end
print points
.endc

.end
}]
    return [::orpine::ngspice::prepare_text $text $folder $used gmid_$type.sp]
}

# ------------------------------------------------------------------------------
# Sweep run
# ------------------------------------------------------------------------------

# Returns the rows of one wrdata file: the scale and the probes.
proc ::orpine::gmid::ReadSweep {path type count} {
    variable probes
    variable largest
    if {![file isfile $path] || ![file readable $path]} {
        error "sweep file $path not found"
    }
    set channel [open $path r]
    set lines [split [string trimright [::read $channel] \n] \n]
    close $channel

    set names [list v-sweep {*}[lmap name $probes {Probe $type $name}]]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $names} {
        error "$path: header is not \"$names\""
    }
    set lines [lrange $lines 1 end]
    if {[llength $lines] != $count} {
        error "$path: holds [llength $lines] points, needs $count"
    }

    set width  [llength $names]
    set format [join [lrepeat $width %g]]
    set rows {}
    set number 1
    foreach line $lines {
        incr number
        if {[regexp {[^-+0-9.eE ]} $line] || [llength $line] != $width
                || [catch {::tcl::mathop::+ {*}$line} total] || abs($total) > $largest} {
            Fields [regexp -all -inline {\S+} $line] $width "$path: line $number"
        }
        lappend rows [scan $line $format]
    }
    return $rows
}

proc ::orpine::gmid::run {settings type folder} {
    variable columns
    variable lengths_um
    variable drains
    variable bulks
    variable vgs_first
    variable vgs_step
    variable width_um

    set text [deck $settings $type]
    set vgs_points [SweepPoints [dict get $settings vdd]]
    set bulk [dict get $bulks $type]
    set count [expr {$vgs_points * [llength $bulk]}]

    # Sweep files of an earlier run in the folder would otherwise be read as
    # this run's if ngspice stopped early.
    file mkdir $folder
    foreach path [glob -nocomplain -directory $folder sweep_*.txt] {
        file delete $path
    }

    set results [::orpine::ngspice::run $text $folder -name gmid_$type -expect points]
    ::orpine::ngspice::check_temperature [file join $folder gmid_$type.log] \
        [Number [Setting $settings temp] temp]
    set printed [dict get $results points]
    set expected [expr {$count * [llength $lengths_um] * [llength $drains]}]
    if {$printed != $expected} {
        error "gmid_$type.sp swept $printed points, needs $expected (in $folder)"
    }

    set width [expr {$width_um * 1e-6}]
    set two_pi [expr {2.0 * acos(-1.0)}]
    set slices {}
    foreach length_um $lengths_um {
        set length [Metres $length_um]
        foreach vds $drains {
            set path [file join $folder sweep_${length_um}u_$vds.txt]
            set index 0
            set slice {}
            foreach row [ReadSweep $path $type $count] {
                lassign $row sweep vgs vds_device vsb_device l ids gm gds vth vdss \
                    intrinsic overlap_source overlap_drain drain junction
                set cgg [expr {$intrinsic + $overlap_source + $overlap_drain}]
                set cdd [expr {$drain + $junction + $overlap_drain}]
                set vsb [lindex $bulk [expr {$index / $vgs_points}]]
                set position [expr {$index % $vgs_points}]
                set scale [expr {$vgs_first + $position * $vgs_step}]
                incr index

                # the device must sit where the sweep puts it
                if {abs($sweep - $scale) > 1e-6 || abs($vgs - $scale) > 1e-6
                        || abs($vds_device - $vds) > 1e-6 || abs($vsb_device - $vsb) > 1e-6
                        || abs($l - $length) > 1e-6 * $length} {
                    error "$path: line [expr {$index + 1}] is at VGS $vgs, VDS $vds_device,\
                        VSB $vsb_device, L $l, where the sweep sets $scale, $vds, $vsb, $length"
                }

                if {$position == 0 && [llength $slice] > 0} {
                    lappend slices $slice
                    set slice {}
                }
                lappend slice [list $position $ids $length $vds $vsb $scale $gm $gds $vth $vdss $cdd $cgg]
            }
            lappend slices $slice
        }
    }
    if {[catch {LeakageEnd $slices} start]} {
        error "gmid_$type.sp: $start (in $folder)"
    }

    # PSP folds the PMOS sign into ids, vth and vdss already.
    set format [join [concat [lrepeat 4 %.6g] [lrepeat 8 %.7g]] ,]
    set body [join $columns ,]
    foreach slice $slices {
        foreach row [lrange $slice $start end] {
            lassign $row position ids length vds vsb scale gm gds vth vdss cdd cgg
            append body \n [format $format $length $vds $vsb $scale \
                [expr {$ids / $width}] [expr {$gm / $ids}] [expr {$gds / $ids}] \
                [expr {abs($vdss)}] [expr {abs($vth)}] [expr {$cgg / $width}] \
                [expr {$gm / ($two_pi * $cgg)}] [expr {abs($cdd) / $width}]]
        }
    }
    return $body
}

# The first sweep point of the table: the one above the last point of any
# slice where leakage leads, with a current, gm or cgg that is not positive or
# a current that does not rise. Each row of a slice starts with position, ids
# and gm, and ends with cgg.
proc ::orpine::gmid::LeakageEnd {slices} {
    variable vgs_first
    variable vgs_step
    set start 0
    set points 0
    foreach slice $slices {
        set previous ""
        foreach row $slice {
            lassign $row position ids
            set gm  [lindex $row 6]
            set cgg [lindex $row end]
            if {$ids <= 0.0 || $gm <= 0.0 || $cgg <= 0.0} {
                set start [expr {max($start, $position + 1)}]
            } elseif {$previous ne "" && $ids <= $previous} {
                set start [expr {max($start, $position)}]
            }
            set previous $ids
        }
        set points [expr {max($points, [llength $slice])}]
    }
    if {2 * ($points - $start) < $points} {
        error "leakage leads up to VGS [expr {$vgs_first + $start * $vgs_step}] V,\
            over half of the sweep"
    }
    return $start
}

# ------------------------------------------------------------------------------
# Table files
# ------------------------------------------------------------------------------

# Rows are ordered by L, VDS, VSB and VGS, the last running fastest, and every
# (L, VDS, VSB) slice holds the same VGS points. A slice keeps its rows from
# vgs on.
proc ::orpine::gmid::read {path {type ""}} {
    variable columns
    variable largest

    if {$type eq ""} {
        set file [::orpine::tables::read $path]
        set kind [dict get $file kind]
        if {![regexp {^gmid_(nmos|pmos)$} $kind -> type]} {
            error "$path: holds a $kind table, not gmid_nmos or gmid_pmos"
        }
    } else {
        set file [::orpine::tables::read $path [kind $type]]
    }

    set lines [split [dict get $file body] \n]
    if {[lindex $lines 0] ne [join $columns ,]} {
        error "$path: column line is \"[lindex $lines 0]\", needs \"[join $columns ,]\""
    }

    # rows
    set width [llength $columns]
    set format [join [lrepeat $width %g] ,]
    set keys {}
    set slices {}
    set rows {}
    set number 3
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[regexp {[^-+0-9.eE,]} $line] || [llength $fields] != $width
                || [catch {::tcl::mathop::+ {*}$fields} total] || abs($total) > $largest} {
            Fields $fields $width "$path: line $number" $columns
        }
        set values [scan $line $format]
        lassign $values l vds vsb vgs id_w gm_id gds_id vdsat vth cgg_w ft cdd_w
        if {$id_w <= 0.0 || $cgg_w <= 0.0 || $cdd_w <= 0.0} {
            error "$path: line $number has id_w $id_w, cgg_w $cgg_w and cdd_w $cdd_w, needs all positive"
        }
        if {$gds_id <= 0.0 || $ft <= 0.0} {
            error "$path: line $number has gds_id $gds_id and ft $ft, needs both positive"
        }
        if {[llength $keys] == 0 || $l != $slice_l || $vds != $slice_vds || $vsb != $slice_vsb} {
            set key [list $l $vds $vsb]
            if {$key in $keys} {
                error "$path: line $number returns to the slice at L $l, VDS $vds, VSB $vsb"
            }
            if {[llength $keys] > 0} {
                lappend slices [dict create line $first_line rows $rows]
            }
            lappend keys $key
            lassign $key slice_l slice_vds slice_vsb
            set first_line $number
            set rows {}
        }
        lappend rows [lrange $values 3 end]
    }
    if {[llength $keys] == 0} {
        error "$path: holds no rows"
    }
    lappend slices [dict create line $first_line rows $rows]

    # axes
    set axes [dict create]
    foreach name {l vds vsb} position {0 1 2} {
        set axis [lsort -real -unique [lmap key $keys {lindex $key $position}]]
        dict set axes $name $axis
        lappend sizes [llength $axis]
    }
    lassign $sizes count_l count_vds count_vsb
    if {[llength $keys] != $count_l * $count_vds * $count_vsb} {
        error "$path: [llength $keys] slices do not fill the grid of\
            $count_l L by $count_vds VDS by $count_vsb VSB"
    }
    set index 0
    foreach key $keys {
        set wanted [list \
            [lindex [dict get $axes l] [expr {$index / ($count_vds * $count_vsb)}]] \
            [lindex [dict get $axes vds] [expr {($index / $count_vsb) % $count_vds}]] \
            [lindex [dict get $axes vsb] [expr {$index % $count_vsb}]]]
        if {$key ne $wanted} {
            error "$path: slice [expr {$index + 1}] is at L, VDS, VSB $key, needs $wanted"
        }
        incr index
    }

    # sweeps
    set vgs_axis [lmap row [dict get [lindex $slices 0] rows] {lindex $row 0}]
    if {[llength $vgs_axis] < 2} {
        error "$path: slices hold [llength $vgs_axis] VGS point, need at least 2"
    }
    set checked {}
    foreach key $keys slice $slices {
        lassign $key l vds vsb
        set where "$path: slice at L $l, VDS $vds, VSB $vsb (line [dict get $slice line])"
        set rows [dict get $slice rows]
        set vgs [lmap row $rows {lindex $row 0}]
        if {$vgs ne $vgs_axis} {
            error "$where: VGS points differ from the first slice"
        }
        Rising $vgs "$where: VGS"
        Rising [lmap row $rows {lindex $row 1}] "$where: id_w"

        # The branch starts at the last point of the peak value, because
        # the rounded values can tie at the top of a flat peak.
        set gm_id [lmap row $rows {lindex $row 2}]
        set peak 0
        set position 0
        foreach value $gm_id {
            if {$value >= [lindex $gm_id $peak]} {
                set peak $position
            }
            incr position
        }
        if {$peak == [llength $gm_id] - 1} {
            error "$where: gm/ID peaks at the sweep end"
        }
        Falling [lrange $gm_id $peak end] "$where: gm/ID above its peak"
        lappend checked [dict create rows $rows peak $peak]
    }

    return [dict create path $path type $type corner [dict get $file corner] \
        hash [dict get $file hash] axes $axes count $sizes slices $checked]
}

proc ::orpine::gmid::Rising {values what} {
    set previous [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {$value <= $previous} {
            error "$what not rising ($previous then $value)"
        }
        set previous $value
    }
}

proc ::orpine::gmid::Falling {values what} {
    set previous [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {$value >= $previous} {
            error "$what not falling ($previous then $value)"
        }
        set previous $value
    }
}

# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

# Every column of the slice at one grid point, as a dict of lists along VGS
proc ::orpine::gmid::slice {table l vds vsb} {
    variable columns
    set axes [dict get $table axes]
    lassign [dict get $table count] count_l count_vds count_vsb
    set indices {}
    foreach name {l vds vsb} value [list $l $vds $vsb] unit {m V V} {
        set bracket [Bracket [dict get $axes $name] [Number $value $name] $name $unit]
        if {[llength $bracket] != 2} {
            error "$name $value $unit is not on the grid of [dict get $table path]"
        }
        lappend indices [lindex $bracket 0]
    }
    lassign $indices il id is
    set rows [dict get [lindex [dict get $table slices] \
        [expr {($il * $count_vds + $id) * $count_vsb + $is}]] rows]
    set result [dict create]
    set index 0
    foreach name [lrange $columns 3 end] {
        dict set result $name [lmap row $rows {lindex $row $index}]
        incr index
    }
    return $result
}

# Returns {index weight ...} of the one or two grid points around value. L is
# weighted in log(L), VDS and VSB linearly.
proc ::orpine::gmid::Bracket {axis value name unit {scale linear}} {
    set first [lindex $axis 0]
    set last  [lindex $axis end]
    set tolerance [expr {1e-9 * max(abs($first), abs($last))}]
    if {$value < $first - $tolerance || $value > $last + $tolerance} {
        error "$name $value $unit lies outside the table, $first to $last $unit"
    }
    set index 0
    foreach point $axis {
        if {abs($value - $point) <= $tolerance} {
            return [list $index 1.0]
        }
        if {$point > $value} {
            break
        }
        incr index
    }
    set low  [lindex $axis $index-1]
    set high [lindex $axis $index]
    if {$scale eq "log"} {
        set fraction [expr {log($value / $low) / log($high / $low)}]
    } else {
        set fraction [expr {($value - $low) / ($high - $low)}]
    }
    return [list [expr {$index - 1}] [expr {1.0 - $fraction}] $index $fraction]
}

# The slice at indices il, id and is of the table, for a message
proc ::orpine::gmid::SliceWhere {table il id is} {
    set axes [dict get $table axes]
    return [format "L %g m, VDS %g V, VSB %g V in %s" [lindex [dict get $axes l] $il] \
        [lindex [dict get $axes vds] $id] [lindex [dict get $axes vsb] $is] [dict get $table path]]
}

# The row of the slice at indices il, id and is, from vgs on, where column
# key equals value
proc ::orpine::gmid::SliceLookup {table il id is key value} {
    variable columns
    lassign [dict get $table count] count_l count_vds count_vsb
    set slice [lindex [dict get $table slices] [expr {($il * $count_vds + $id) * $count_vsb + $is}]]
    set rows [dict get $slice rows]
    set column [expr {[lsearch -exact $columns $key] - 3}]
    set first 0
    set last [expr {[llength $rows] - 1}]
    if {$key eq "gm_id"} {
        set first [dict get $slice peak]
        set low   [lindex $rows $last $column]
        set high  [lindex $rows $first $column]
        set sense -1
    } else {
        set low   [lindex $rows $first $column]
        set high  [lindex $rows $last $column]
        set sense 1
    }
    if {$value > $high} {
        if {$key eq "gm_id"} {
            error "gm_id $value lies above the peak $high of the slice at [SliceWhere $table $il $id $is]"
        }
        error "$key $value lies above the sweep end $high of the slice at [SliceWhere $table $il $id $is]"
    }
    if {$value < $low} {
        error "$key $value lies below the least $key $low of the slice at [SliceWhere $table $il $id $is]"
    }

    # bisection on the monotonic part
    while {$last - $first > 1} {
        set middle [expr {($first + $last) / 2}]
        if {$sense * ([lindex $rows $middle $column] - $value) > 0} {
            set last $middle
        } else {
            set first $middle
        }
    }
    set x0 [lindex $rows $first $column]
    set x1 [lindex $rows $last $column]
    set fraction [expr {($value - $x0) / ($x1 - $x0)}]
    return [lmap y0 [lindex $rows $first] y1 [lindex $rows $last] {
        expr {(1.0 - $fraction) * $y0 + $fraction * $y1}
    }]
}

# VDS, VSB and the sweep are interpolated linearly, and then L in log(L),
# with the columns of log_columns in their logarithm.
proc ::orpine::gmid::lookup {table key value l vds vsb} {
    variable columns
    variable keys
    variable log_columns

    if {$key ni $keys} {
        error "lookup key \"$key\" is not one of $keys"
    }
    set value [Number $value $key]
    set l     [Number $l L]
    set vds   [Number $vds VDS]
    set vsb   [Number $vsb VSB]
    if {$l <= 0.0} {
        error "L $l m is not positive"
    }

    set axes [dict get $table axes]
    lassign [dict get $table count] count_l count_vds count_vsb
    set l_points   [Bracket [dict get $axes l] $l L m log]
    set vds_points [Bracket [dict get $axes vds] $vds VDS V]
    set vsb_points [Bracket [dict get $axes vsb] $vsb VSB V]

    # VDS and VSB at each length
    set names [lrange $columns 3 end]
    set rows {}
    foreach {il wl} $l_points {
        set sum [lrepeat [llength $names] 0.0]
        foreach {id wd} $vds_points {
            foreach {is ws} $vsb_points {
                set weight [expr {$wd * $ws}]
                set row [SliceLookup $table $il $id $is $key $value]
                set sum [lmap total $sum term $row {expr {$total + $weight * $term}}]
            }
        }
        lappend rows $sum
    }

    # along L
    if {[llength $rows] == 1} {
        set result [lindex $rows 0]
    } else {
        lassign $rows low high
        set fraction [lindex $l_points 3]
        set result [lmap name $names a $low b $high {
            if {$name in $log_columns} {
                expr {exp((1.0 - $fraction) * log($a) + $fraction * log($b))}
            } else {
                expr {(1.0 - $fraction) * $a + $fraction * $b}
            }
        }]
    }
    set point [dict create l $l vds $vds vsb $vsb]
    foreach name $names total $result {
        dict set point $name $total
    }
    dict set point $key $value
    return $point
}

# ------------------------------------------------------------------------------
# Second source
# ------------------------------------------------------------------------------

# A plain operating point of one device at the VGS that the table gives for
# the check point's gm/ID. ID and gm must agree with the table, and so must
# cgg from the gate current of an ac run at 1 MHz and gds from the drain
# current of an ac run at 1 kHz, which take neither value from the model's
# operating-point outputs. The ac conductance is what the cells see. A central
# difference of the PSP ids over VDS +-1 mV lies 1.8 % below it for the
# sf_hot pmos at this point (PSP's ids and gds outputs differ there), so it
# is not used.
proc ::orpine::gmid::check_point {settings type table folder} {
    variable check_points
    variable check_tolerance
    variable width_um

    Type $type
    if {[dict get $table type] ne $type} {
        error "[dict get $table path]: holds a [dict get $table type] table, not $type"
    }
    foreach name {l vds vsb gm_id} {
        set $name [dict get $check_points $type $name]
    }
    set point [lookup $table gm_id $gm_id $l $vds $vsb]
    set vgs [dict get $point vgs]
    set width [expr {$width_um * 1e-6}]

    # The terminals are placed differently from the sweep deck, with the
    # source lifted above ground, so that a sign or reference slip shows.
    set length_um [expr {$l * 1e6}]
    if {$type eq "nmos"} {
        set drain [expr {$vsb + $vds}]
        set devices [format {
vs     s  0  %.9g
vg     g  0  dc %.9g ac 1
vd     d  0  dc %.9g ac 0
xm     d  g  s  0  sg13_lv_nmos w=%gu l=%.6gu ng=1} \
            $vsb [expr {$vsb + $vgs}] $drain $width_um $length_um]
    } else {
        set top 1.0
        set drain [expr {$top - $vds}]
        set devices [format {
vs     s  0  %.9g
vg     g  0  dc %.9g ac 1
vd     d  0  dc %.9g ac 0
xm     d  g  s  s  sg13_lv_pmos w=%gu l=%.6gu ng=1} \
            $top [expr {$top - $vgs}] $drain $width_um $length_um]
    }
    set text [string map [list @TYPE $type @DEVICES [string trim $devices \n] \
        @IDS [Probe $type ids] @GM [Probe $type gm]] {gm/ID table check point of sg13_lv_@TYPE
* ------------------------------------------------------------------------------
* gmid_check_@TYPE.sp: one operating point against the gm/ID table
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.temp 27

@DEVICES

.control
op
let id_op = @IDS
let gm_op = @GM
print id_op gm_op
ac lin 1 1e6 1e6
let cgg_ac = -imag(i(vg)) / (2 * pi * 1e6)
print cgg_ac
* A rising drain voltage draws current out of vd for both types.
alter vg ac=0
alter vd ac=1
ac lin 1 1e3 1e3
let gds_ac = -real(i(vd))
print gds_ac
.endc

.end
}]
    set used [dict create]
    foreach key {process temp} {
        dict set used $key [Setting $settings $key]
    }
    set text [::orpine::ngspice::prepare_text $text $::orpine::gmid::folder $used gmid_check_$type.sp]
    set results [::orpine::ngspice::run $text $folder -name gmid_check_$type \
        -expect {id_op gm_op gds_ac cgg_ac}]

    set id_table  [expr {[dict get $point id_w] * $width}]
    set gm_table  [expr {[dict get $point gm_id] * $id_table}]
    set gds_table [expr {[dict get $point gds_id] * $id_table}]
    set cgg_table [expr {[dict get $point cgg_w] * $width}]
    set id_op  [dict get $results id_op]
    set gm_op  [dict get $results gm_op]
    set gds_op [dict get $results gds_ac]
    set cgg_op [dict get $results cgg_ac]
    foreach name {ID gm gds cgg} \
        table_value [list $id_table $gm_table $gds_table $cgg_table] \
        op_value [list $id_op $gm_op $gds_op $cgg_op] {
        if {$op_value <= 0.0 || abs($table_value / $op_value - 1.0) > $check_tolerance} {
            error [format "%s: %s %.6g from the table and %.6g from the check run\
                differ by more than %g %% at VGS %.6g V, L %g m, VDS %g V, VSB %g V" \
                [dict get $table path] $name $table_value $op_value \
                [expr {100 * $check_tolerance}] $vgs $l $vds $vsb]
        }
    }
    return [list $id_table $id_op $gm_table $gm_op $gds_table $gds_op $cgg_table $cgg_op]
}

# ------------------------------------------------------------------------------
# Second source between grid lengths
# ------------------------------------------------------------------------------

# VGS, ID and gm of one device at a gm/ID, from a dc sweep of its gate over
# gate_window either side of vgs in gate_step steps. The terminals sit as in
# check_point. Returns a dict: vgs id gm, interpolated linearly in gm/ID
# between the two sweep points around it.
proc ::orpine::gmid::operating_point {settings type l vds vsb gm_id vgs folder} {
    variable width_um
    variable gate_window
    variable gate_step

    Type $type
    set length_um [expr {[Number $l L] * 1e6}]
    set vds   [Number $vds VDS]
    set vsb   [Number $vsb VSB]
    set gm_id [Number $gm_id gm/ID]
    set vgs   [Number $vgs VGS]
    if {$type eq "nmos"} {
        set source $vsb
        set gate   [expr {$vsb + $vgs}]
        set drain  [expr {$vsb + $vds}]
        set bulk   0
        set sense  1.0
    } else {
        set source 1.0
        set gate   [expr {1.0 - $vgs}]
        set drain  [expr {1.0 - $vds}]
        set bulk   s
        set sense  -1.0
    }
    set devices [format {
vs     s  0  %.9g
vg     g  0  %.9g
vd     d  0  %.9g
xm     d  g  s  %s  sg13_lv_%s w=%gu l=%.6gu ng=1} \
        $source $gate $drain $bulk $type $width_um $length_um]
    set text [string map [list \
        @TYPE    $type \
        @DEVICES [string trim $devices \n] \
        @FIRST   [format %.9g [expr {$gate - $gate_window}]] \
        @LAST    [format %.9g [expr {$gate + $gate_window}]] \
        @STEP    $gate_step \
        @IDS     [Probe $type ids] \
        @GM      [Probe $type gm]] {gm/ID operating point of sg13_lv_@TYPE
* ------------------------------------------------------------------------------
* gmid_point_@TYPE.sp: gate sweep of one device around a gm/ID
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.temp 27

@DEVICES

.control
set wr_singlescale
set wr_vecnames
save @IDS @GM
dc vg @FIRST @LAST @STEP
wrdata point_sweep.txt @IDS @GM
let points = length(@IDS)
print points
.endc

.end
}]
    set used [dict create]
    foreach key {process temp} {
        dict set used $key [Setting $settings $key]
    }
    set text [::orpine::ngspice::prepare_text $text $::orpine::gmid::folder $used gmid_point_$type.sp]
    set path [file join $folder point_sweep.txt]
    file delete $path
    set results [::orpine::ngspice::run $text $folder -name gmid_point_$type -expect points]
    ::orpine::ngspice::check_temperature [file join $folder gmid_point_$type.log] \
        [Number [Setting $settings temp] temp]

    # sweep points as {vgs id gm} in rising VGS
    if {![file isfile $path]} {
        error "sweep file $path not found"
    }
    set channel [open $path r]
    set lines [split [string trimright [::read $channel] \n] \n]
    close $channel
    set names [list v-sweep [Probe $type ids] [Probe $type gm]]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $names} {
        error "$path: header is not \"$names\""
    }
    set lines [lrange $lines 1 end]
    if {[llength $lines] != round([dict get $results points])} {
        error "$path: holds [llength $lines] points, the deck counted [dict get $results points]"
    }
    set points {}
    set number 1
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        Fields $fields 3 "$path: line $number" $names
        lassign [lmap field $fields {scan $field %g}] sweep id gm
        if {$id <= 0.0 || $gm <= 0.0} {
            error "$path: line $number has ID $id and gm $gm, needs both positive"
        }
        lappend points [list [expr {$sense * ($sweep - $source)}] $id $gm]
    }
    set points [lsort -real -index 0 $points]

    # the falling gm/ID of the sweep around gm_id
    set previous ""
    foreach point $points {
        lassign $point vgs_b id_b gm_b
        set ratio_b [expr {$gm_b / $id_b}]
        if {$previous ne "" && $ratio_a >= $gm_id && $ratio_b <= $gm_id && $ratio_a > $ratio_b} {
            set fraction [expr {($ratio_a - $gm_id) / ($ratio_a - $ratio_b)}]
            set id [expr {exp(log($id_a) + $fraction * (log($id_b) - log($id_a)))}]
            return [dict create \
                vgs [expr {$vgs_a + $fraction * ($vgs_b - $vgs_a)}] \
                id  $id \
                gm  [expr {$gm_id * $id}]]
        }
        lassign $point vgs_a id_a
        set ratio_a $ratio_b
        set previous $point
    }
    error [format "%s: gm/ID %g is not met within %g V of VGS %.6g V" \
        $path $gm_id $gate_window $vgs]
}

# The table against operating_point at a gm/ID and a length that need not be
# on the grid: ID/W and gm within length_tolerance, VGS within gate_tolerance.
# Returns {ID/W gm VGS}, each as the table value and the swept one.
proc ::orpine::gmid::check_length {settings type table folder l vds vsb gm_id} {
    variable width_um
    variable length_tolerance
    variable gate_tolerance

    Type $type
    if {[dict get $table type] ne $type} {
        error "[dict get $table path]: holds a [dict get $table type] table, not $type"
    }
    set point [lookup $table gm_id $gm_id $l $vds $vsb]
    set found [operating_point $settings $type $l $vds $vsb $gm_id [dict get $point vgs] $folder]

    set width [expr {$width_um * 1e-6}]
    set id_w_table [dict get $point id_w]
    set id_w_found [expr {[dict get $found id] / $width}]
    set gm_table   [expr {$gm_id * $id_w_table * $width}]
    set gm_found   [dict get $found gm]
    set vgs_table  [dict get $point vgs]
    set vgs_found  [dict get $found vgs]
    set where [format "L %g m, VDS %g V, VSB %g V, gm/ID %g" $l $vds $vsb $gm_id]
    foreach name {ID/W gm} table_value [list $id_w_table $gm_table] found_value [list $id_w_found $gm_found] {
        if {abs($table_value / $found_value - 1.0) > $length_tolerance} {
            error [format "%s: %s %.6g from the table and %.6g from the sweep differ by more\
                than %g %% at %s" [dict get $table path] $name $table_value $found_value \
                [expr {100 * $length_tolerance}] $where]
        }
    }
    if {abs($vgs_table - $vgs_found) > $gate_tolerance} {
        error [format "%s: VGS %.6g V from the table and %.6g V from the sweep differ by more\
            than %g mV at %s" [dict get $table path] $vgs_table $vgs_found \
            [expr {1e3 * $gate_tolerance}] $where]
    }
    return [list $id_w_table $id_w_found $gm_table $gm_found $vgs_table $vgs_found]
}
