# ------------------------------------------------------------------------------
# noise.tcl: thermal noise factor and flicker corner tables
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require orpine::gmid
package require orpine::measure
package require orpine::ngspice
package require orpine::tables
package provide orpine::noise 1.0

namespace eval ::orpine::noise {
    namespace export kind deck run spectra body fit gamma read lookup

    variable types     {nmos pmos}
    variable boltzmann 1.380649e-23
    variable kelvin    273.15

    # Table grid, lengths in um and voltages in V. L, VDS and VSB are the
    # axes of the gm/ID tables, so that every slice of those has its noise.
    # Each curve of one L, VSB and VDS runs gate_count points from gate_below
    # under the VTH of an operating point at VGS 0.6 V to vdd, so that it
    # starts near the gm/ID peak at every corner (a fixed start at 0.1 V left
    # the peak outside the hot tables) while the flicker part stays inside
    # the sweep at the least current. The sweep reaches 100 GHz because a
    # 0.13 um pmos at VSG 1.32 V has its flicker corner near 1 GHz.
    variable width      10
    variable lengths    $::orpine::gmid::lengths_um
    variable drains     $::orpine::gmid::drains
    variable bulks      $::orpine::gmid::bulks
    variable gate_below 0.2
    variable gate_count 20

    # Sweep of every noise run, in Hz
    variable per_decade 5
    variable sweep_low  0.001
    variable sweep_high 1e11

    # White band of the fit in Hz, and the flatness of its least point
    variable band_low  1e4
    variable band_high 1e11
    variable flatness  0.03

    # Least flicker part at the lowest frequency, relative to the white part
    variable flicker_least 0.1

    variable spectra_file noise_spectra.txt
    variable folder       [file dirname [file normalize [info script]]]
    variable columns {l w vds vsb vgs id_w gm_id vth vdsat ft white gamma af fcorner}
}

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

# Plain decimal numbers only, as the measure layer reads them
proc ::orpine::noise::Number {value what} {
    return [::orpine::measure::Number $value $what]
}

proc ::orpine::noise::Positive {value what} {
    set number [Number $value $what]
    if {$number <= 0.0} {
        error "$what $value is not positive"
    }
    return $number
}

proc ::orpine::noise::Type {type} {
    variable types
    if {$type ni $types} {
        error "unknown device type \"$type\", expected one of: [join $types {, }]"
    }
    return $type
}

proc ::orpine::noise::kind {type} {
    return noise_[Type $type]
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# The PMOS sources are turned round, so that both decks sweep positive
# VSG and VSD with the same control block. vb drives the bulk VSB below the
# source; the pmos runs at VSB 0 only, with its well on the source.
proc ::orpine::noise::Template {} {
    return {drain current noise of @TYPE@ over L, VSB, VDS and VGS
* ------------------------------------------------------------------------------
* noise_@TYPE@.sp: drain current noise spectra of @TYPE@
* ------------------------------------------------------------------------------

.param vdd  = 1.2
.param lval = 1u
.csparam vdd = {vdd}

.lib cornerMOSlv.lib mos_tt
.temp 27

* ------------------------------------------------------------------------------
* Device
* ------------------------------------------------------------------------------

vg     @GATE@ dc 0.5 ac 1
vd     @DRAIN@ dc 0.3
vb     @BULK@ dc 0
vmeas  d      dm     0
xm     dm     g      0      b      @TYPE@ w=@WIDTH@u l={lval} ng=1

* drain current noise as the voltage of a 1 ohm transresistance
hsense out    0      vmeas  1

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set appendwrite
let points = 0
foreach length @LENGTHS@
  alterparam lval={$length}u
  reset
  foreach bulk_value @BULKS@
  alter vb dc=$bulk_value
  foreach drain_value @DRAINS@
    alter vd dc=$drain_value
    alter vg dc=0.6
    op
    let gate_start = abs(@n.xm.n@TYPE@[vth]) - @GATE_BELOW@
    let gate_list = gate_start + (vdd - gate_start) * vector(@GATE_COUNT@) / @GATE_STEPS@
    set gate_text = ( $&gate_list )
    destroy all
    foreach gate_value $gate_text
      alter vg dc=$gate_value
      noise v(out) vg dec @PER_DECADE@ @SWEEP_LOW@ @SWEEP_HIGH@
      setplot previous
      let length_um = $length
      let drain = $drain_value
      let bulk = $bulk_value
      let gate = $gate_value
      let ids = @n.xm.n@TYPE@[ids]
      let gm = @n.xm.n@TYPE@[gm]
      let vth = @n.xm.n@TYPE@[vth]
      let vdss = @n.xm.n@TYPE@[vdss]
      let cgg = @n.xm.n@TYPE@[cgg] + @n.xm.n@TYPE@[cgsol] + @n.xm.n@TYPE@[cgdol]
      wrdata @FILE@ length_um drain bulk gate ids gm vth vdss cgg onoise_spectrum
      destroy all
      let points = points + 1
    end
  end
  end
end
print points
.endc

.end
}
}

proc ::orpine::noise::deck {settings type} {
    variable width
    variable lengths
    variable drains
    variable bulks
    variable gate_below
    variable gate_count
    variable per_decade
    variable sweep_low
    variable sweep_high
    variable spectra_file
    variable folder
    variable kelvin

    Type $type
    if {[catch {dict size $settings}]} {
        error "corner settings \"$settings\" are not a key and value list"
    }
    foreach key {process temp vdd} {
        if {![dict exists $settings $key]} {
            error "corner settings lack $key"
        }
    }
    if {[Number [dict get $settings vdd] vdd] <= 2.0 * $gate_below} {
        error "vdd [dict get $settings vdd] V leaves no VGS sweep"
    }

    # ngspice does not refuse such a temperature, it spins until the CPU limit.
    if {[Number [dict get $settings temp] temp] + $kelvin <= 0.0} {
        error "temperature [dict get $settings temp] C is below absolute zero"
    }

    if {$type eq "pmos"} {
        set gate  "0      g     "
        set drain "0      d     "
    } else {
        set gate  "g      0     "
        set drain "d      0     "
    }
    set text [string map [list \
        @TYPE@       sg13_lv_$type \
        @GATE@       $gate \
        @DRAIN@      $drain \
        @BULK@       "0      b     " \
        @WIDTH@      $width \
        @GATE_BELOW@ $gate_below \
        @GATE_COUNT@ $gate_count \
        @GATE_STEPS@ [expr {$gate_count - 1}] \
        @LENGTHS@    $lengths \
        @DRAINS@     $drains \
        @BULKS@      [dict get $bulks $type] \
        @PER_DECADE@ $per_decade \
        @SWEEP_LOW@  $sweep_low \
        @SWEEP_HIGH@ $sweep_high \
        @FILE@       $spectra_file] [Template]]

    # The deck has no resistors or capacitors, so their corners are dropped.
    set settings [dict remove $settings res cap]
    return [::orpine::ngspice::prepare_text $text $folder \
        $settings noise_$type.sp]
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# Returns the table body: a CSV header and one line per point.
proc ::orpine::noise::run {settings type folder} {
    variable spectra_file
    variable lengths
    variable drains
    variable bulks
    variable gate_count

    set text [deck $settings $type]
    set temp [Number [dict get $settings temp] temp]

    # wrdata appends, so a file of an earlier run must go first.
    set path [file join $folder $spectra_file]
    file mkdir $folder
    file delete $path

    set figures [::orpine::ngspice::run $text $folder -name noise_$type -expect points]
    ::orpine::ngspice::check_temperature [file join $folder noise_$type.log] $temp

    set points [spectra $path]
    set expected [expr {[llength $lengths] * [llength [dict get $bulks $type]] \
        * [llength $drains] * $gate_count}]
    set printed [::orpine::ngspice::figure $figures points]
    if {[llength $points] != $expected || round($printed) != $expected} {
        error "$path holds [llength $points] points and the deck counted $printed,\
            the grid has $expected"
    }
    return [body $points $temp]
}

# ------------------------------------------------------------------------------
# Spectra file
# ------------------------------------------------------------------------------

# Returns one dict per point: l vds vsb vgs id gm vth vdss cgg frequencies
# densities. A point starts where the frequency falls back.
proc ::orpine::noise::spectra {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "spectra file $path not found"
    }
    set names {l vds vsb vgs id gm vth vdss cgg}
    set fields [expr {[llength $names] + 2}]
    set last [expr {$fields - 1}]
    set format [string repeat "%g " $fields]

    # The file is read a line at a time, because a table of 4000 points holds
    # about 280000 lines.
    set channel [open $path r]
    set points {}
    set point {}
    set frequencies {}
    set densities {}
    set number 0
    set blank 0
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq ""} {
            incr blank
            continue
        }
        if {$blank > 0} {
            close $channel
            error "line [expr {$number - 1}] of $path is empty"
        }

        # Only digits, signs, points, exponents and blanks may appear, so
        # that every line is a plain Tcl list and no nan, inf or hexadecimal
        # passes.
        if {[regexp -indices {[^-+.0-9eE \t]} $line where]} {
            close $channel
            error "line $number of $path holds \"[string index $line [lindex $where 0]]\",\
                not a number"
        }
        if {[regexp {[eE][-+]?[0-9]{3}} $line]} {
            close $channel
            error "line $number of $path holds a number beyond 1e+-99"
        }
        if {[llength $line] != $fields} {
            close $channel
            error "line $number of $path has [llength $line] fields, needs $fields"
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                close $channel
                error "line $number of $path: field \"$field\" is not a number"
            }
        }
        set values [scan $line $format]
        set frequency [lindex $values 0]
        set operating [lrange $line 1 end-1]

        if {[llength $frequencies] == 0 || $frequency <= [lindex $frequencies end]} {
            if {[llength $frequencies] > 0} {
                lappend points [dict merge $point \
                    [dict create frequencies $frequencies densities $densities]]
            }
            set point [dict create]
            foreach name $names value [lrange $values 1 end-1] {
                dict set point $name $value
            }
            set frequencies {}
            set densities {}
            set first $operating
        } elseif {$operating ne $first} {
            close $channel
            error "line $number of $path changes the operating point inside a spectrum"
        }
        lappend frequencies $frequency
        lappend densities [lindex $values $last]
    }
    close $channel
    if {[llength $frequencies] == 0} {
        error "spectra file $path is empty"
    }
    lappend points [dict merge $point [dict create frequencies $frequencies densities $densities]]

    # same frequencies at every point
    set grid [dict get [lindex $points 0] frequencies]
    set index 0
    foreach point $points {
        if {[dict get $point frequencies] ne $grid} {
            error "point $index of $path has another frequency grid than point 0"
        }
        incr index
    }
    return $points
}

# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

# Fits S(f) = S_white + K / f^af to a drain current noise density in
# A/sqrt(Hz). K and af come from the lowest frequency and the one a decade
# above it, after S_white is taken off. At the lowest frequency the flicker
# part must reach a tenth of S_white, so the corner is extrapolated by at most
# about a decade. S_white is the least of S - K / f^af
# over the band, counting only points where the flicker part is at most half
# of S, and the next such point must agree within the flatness tolerance.
# Returns white (A/sqrt(Hz)), flicker (K, A^2/Hz at 1 Hz), af and fcorner
# (Hz).
#
# The band is not cut at fT/10. Above the plateau the density rises as f,
# nearly the same at every bias, and in weak inversion that rise starts
# decades above gm / (2 pi cgg). The least point cannot sit on the rise, and
# a rise that meets the flicker part without a plateau between them fails
# the flatness check.
proc ::orpine::noise::fit {frequencies densities low high} {
    variable flatness
    variable flicker_least

    if {[catch {llength $frequencies} count] || [catch {llength $densities} size]} {
        error "frequencies or densities are not a list"
    }
    if {$count < 3} {
        error "spectrum holds $count points, needs at least 3"
    }
    if {$size != $count} {
        error "$count frequencies but $size densities"
    }
    set low  [Positive $low "band start"]
    set high [Positive $high "band end"]
    if {$low >= $high} {
        error "empty white band $low to $high Hz"
    }

    set powers {}
    set previous 0.0
    foreach frequency $frequencies density $densities {
        set frequency [Positive $frequency frequency]
        if {$frequency <= $previous} {
            error "frequencies not strictly increasing at $frequency Hz"
        }
        set density [Number $density "density at $frequency Hz"]
        if {$density <= 0.0} {
            error "density $density at $frequency Hz is not positive"
        }
        lappend powers [expr {$density ** 2}]
        set previous $frequency
    }

    # flicker points
    set f1 [lindex $frequencies 0]
    set p1 [lindex $powers 0]
    set second 0
    foreach frequency $frequencies {
        if {$frequency >= 10.0 * $f1 * (1.0 - 1e-9)} {
            break
        }
        incr second
    }
    if {$second >= $count || [lindex $frequencies $second] >= $low} {
        error "no decade of flicker noise below the white band at $low Hz"
    }
    set f2 [lindex $frequencies $second]
    set p2 [lindex $powers $second]

    # band points
    set band {}
    set index 0
    foreach frequency $frequencies {
        if {$frequency >= $low * (1.0 - 1e-9) && $frequency <= $high * (1.0 + 1e-9)} {
            lappend band $index
        }
        incr index
    }
    if {[llength $band] == 0} {
        error "no point in the white band $low to $high Hz"
    }

    # The flicker fit and the white level depend on each other only weakly,
    # so a few rounds settle them.
    set white [tcl::mathfunc::min {*}[lmap index $band {lindex $powers $index}]]
    set settled 0
    for {set round 0} {$round < 50 && !$settled} {incr round} {
        set flicker1 [expr {$p1 - $white}]
        set flicker2 [expr {$p2 - $white}]
        if {$flicker1 < $flicker_least * $white} {
            error [format "flicker part at %g Hz is %.3g of the white part, less than %g" \
                $f1 [expr {$flicker1 / $white}] $flicker_least]
        }
        if {$flicker2 <= 0.0 || $flicker2 >= $flicker1} {
            error [format "flicker noise does not fall from %g to %g Hz" $f1 $f2]
        }
        set af [expr {log($flicker1 / $flicker2) / log($f2 / $f1)}]
        set k  [expr {$flicker1 * $f1 ** $af}]

        set rests {}
        foreach index $band {
            set power   [lindex $powers $index]
            set flicker [expr {$k / [lindex $frequencies $index] ** $af}]
            if {$flicker <= 0.5 * $power} {
                lappend rests [expr {$power - $flicker}]
            }
        }
        if {[llength $rests] < 2} {
            error "no white plateau in the band $low to $high Hz,\
                flicker noise leads at all but [llength $rests] points"
        }
        set least [tcl::mathfunc::min {*}$rests]
        set settled [expr {abs($least - $white) <= 1e-12 * $least}]
        set white $least
    }
    if {!$settled} {
        error "white level did not settle"
    }

    # flatness at the least point
    set at [lsearch -exact $rests $least]
    set next [lindex $rests [expr {$at + 1 < [llength $rests] ? $at + 1 : $at - 1}]]
    if {$next > (1.0 + $flatness) * $least} {
        error [format "no white plateau in the band %g to %g Hz, the least point\
            is %.3g %% below the next" $low $high [expr {100.0 * ($next / $least - 1.0)}]]
    }

    return [dict create \
        white   [expr {sqrt($white)}] \
        flicker $k \
        af      $af \
        fcorner [expr {($k / $white) ** (1.0 / $af)}]]
}

# Thermal noise factor from the white density in A/sqrt(Hz), gm in S and the
# temperature in C.
proc ::orpine::noise::gamma {white gm temp} {
    variable boltzmann
    variable kelvin
    set white [Positive $white "white density"]
    set gm    [Positive $gm gm]
    set kelvins [expr {[Number $temp temperature] + $kelvin}]
    if {$kelvins <= 0.0} {
        error "temperature $temp C is below absolute zero"
    }
    return [expr {$white ** 2 / (4.0 * $boltzmann * $kelvins * $gm)}]
}

# ------------------------------------------------------------------------------
# Table body
# ------------------------------------------------------------------------------

# Units: l and w in um, id_w in A/um, gm_id in 1/V, ft and fcorner in Hz,
# white in A/sqrt(Hz) at width w. PMOS values are magnitudes.
proc ::orpine::noise::body {points temp} {
    variable width
    variable columns
    variable band_low
    variable band_high

    set pi [expr {acos(-1.0)}]
    set lines [list [join $columns ,]]
    foreach point $points {
        dict with point {}
        set where [format "L %g um, VDS %g V, VSB %g V, VGS %g V" $l $vds $vsb $vgs]
        set id [expr {abs($id)}]
        set gm [expr {abs($gm)}]
        if {$id <= 0.0 || $gm <= 0.0 || $cgg <= 0.0} {
            error "$where: ids $id, gm $gm or cgg $cgg is not positive"
        }
        set ft [expr {$gm / (2.0 * $pi * $cgg)}]
        if {[catch {fit $frequencies $densities $band_low $band_high} result]} {
            error "$where: $result"
        }
        set white [dict get $result white]
        set row [list $l $width $vds $vsb $vgs [expr {$id / $width}] [expr {$gm / $id}] \
            [expr {abs($vth)}] [expr {abs($vdss)}] $ft $white \
            [gamma $white $gm $temp] [dict get $result af] [dict get $result fcorner]]
        lappend lines [join [lmap value $row {format %.6g $value}] ,]
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Table files
# ------------------------------------------------------------------------------

# Returns a dict: path kind type corner hash columns rows axes branches,
# where every row is a list of numbers in the order of columns. axes holds
# the L, VDS and VSB values of the grid, and branches the falling branch of
# every curve, ordered by L, VDS and VSB with VSB running fastest.
proc ::orpine::noise::read {path {type ""}} {
    variable types
    variable columns

    if {$type eq ""} {
        set table [::orpine::tables::read $path]
        set found [dict get $table kind]
        if {$found ni [lmap name $types {string cat noise_ $name}]} {
            error "$path: holds a $found table, not a noise table"
        }
    } else {
        set table [::orpine::tables::read $path [kind $type]]
    }
    set kind [dict get $table kind]

    # The body starts on line 3 of the file.
    set lines [split [dict get $table body] \n]
    if {[lindex $lines 0] ne [join $columns ,]} {
        error "$path: line 3: columns are \"[lindex $lines 0]\", expected \"[join $columns ,]\""
    }
    set positive {l w vds id_w gm_id ft white gamma af fcorner}
    set rows {}
    set number 3
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            error "$path: line $number has [llength $fields] fields, needs [llength $columns]"
        }
        set row {}
        foreach name $columns field $fields {
            if {[catch {
                if {$name in $positive} {
                    lappend row [Positive $field $name]
                } else {
                    lappend row [Number $field $name]
                }
            } message]} {
                error "$path: line $number: $message"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path: no table rows"
    }
    Grid $path $rows
    lassign [Index $rows] axes branches
    return [dict create path $path kind $kind type [string range $kind 6 end] \
        corner [dict get $table corner] hash [dict get $table hash] \
        columns $columns rows $rows axes $axes branches $branches]
}

# Every L, VDS and VSB of the table must carry a curve, and every curve the
# same number of points, so that a dropped row or slice shows.
proc ::orpine::noise::Grid {path rows} {
    variable columns
    set at_l   [lsearch -exact $columns l]
    set at_vds [lsearch -exact $columns vds]
    set at_vsb [lsearch -exact $columns vsb]
    set counts [dict create]
    foreach row $rows {
        dict incr counts [list [lindex $row $at_l] [lindex $row $at_vds] [lindex $row $at_vsb]]
    }
    set lengths [lsort -real -unique [lmap key [dict keys $counts] {lindex $key 0}]]
    set drains  [lsort -real -unique [lmap key [dict keys $counts] {lindex $key 1}]]
    set bulks   [lsort -real -unique [lmap key [dict keys $counts] {lindex $key 2}]]
    set expected [lindex [dict values $counts] 0]
    foreach l $lengths {
        foreach vds $drains {
            foreach vsb $bulks {
                set where [format "L %g um, VDS %g V, VSB %g V" $l $vds $vsb]
                set found 0
                dict for {key count} $counts {
                    lassign $key key_l key_vds key_vsb
                    if {$key_l == $l && $key_vds == $vds && $key_vsb == $vsb} {
                        set found $count
                        break
                    }
                }
                if {$found == 0} {
                    error "$path: no curve at $where"
                }
                if {$found != $expected || $found < 2} {
                    error "$path: the curve at $where holds $found rows, the first holds $expected"
                }
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

# The grid axes and the falling branch of every curve, each branch a list of
# rows {gm_id gamma log_fcorner vgs log_id_w} from the greatest gm/ID on,
# while gm/ID falls. The last of equal greatest points starts a branch, so
# that a flat peak does not end it at once.
proc ::orpine::noise::Index {rows} {
    variable columns
    foreach name {l vds vsb vgs id_w gm_id gamma fcorner} {
        set at($name) [lsearch -exact $columns $name]
    }

    # curves by grid point
    set curves [dict create]
    foreach row $rows {
        dict lappend curves [list [lindex $row $at(l)] [lindex $row $at(vds)] [lindex $row $at(vsb)]] \
            [list [lindex $row $at(vgs)] [lindex $row $at(gm_id)] [lindex $row $at(gamma)] \
                [expr {log([lindex $row $at(fcorner)])}] [expr {log([lindex $row $at(id_w)])}]]
    }
    set axes [dict create]
    foreach name {l vds vsb} position {0 1 2} {
        dict set axes $name [lsort -real -unique [lmap key [dict keys $curves] {lindex $key $position}]]
    }

    # falling branches
    set branches {}
    foreach l [dict get $axes l] {
        foreach vds [dict get $axes vds] {
            foreach vsb [dict get $axes vsb] {
                set curve [lsort -real -index 0 [dict get $curves [list $l $vds $vsb]]]
                set peak 0
                set index 0
                foreach point $curve {
                    if {[lindex $point 1] >= [lindex $curve $peak 1]} {
                        set peak $index
                    }
                    incr index
                }
                set branch {}
                foreach point [lrange $curve $peak end] {
                    lassign $point vgs gm_id gamma log_fcorner log_id_w
                    if {[llength $branch] > 0 && $gm_id >= [lindex $branch end 0]} {
                        break
                    }
                    lappend branch [list $gm_id $gamma $log_fcorner $vgs $log_id_w]
                }
                lappend branches $branch
            }
        }
    }
    return [list $axes $branches]
}

proc ::orpine::noise::Where {l vds vsb} {
    return [format "L %g um, VDS %g V, VSB %g V" $l $vds $vsb]
}

# The falling branch of one L, VDS and VSB of the grid
proc ::orpine::noise::Branch {table l vds {vsb 0}} {
    set axes [dict get $table axes]
    set position 0
    foreach name {l vds vsb} value [list $l $vds $vsb] {
        set index [lsearch -exact -real [dict get $axes $name] $value]
        if {$index < 0} {
            error "[dict get $table path]: no curve at [Where $l $vds $vsb]"
        }
        set position [expr {$position * [llength [dict get $axes $name]] + $index}]
    }
    return [lindex [dict get $table branches] $position]
}

# {gamma log_fcorner vgs log_id_w} at gm_id on one falling branch
proc ::orpine::noise::OnBranch {branch gm_id path where} {
    if {[llength $branch] < 2} {
        error "$path: gm/ID does not fall at $where"
    }
    set greatest [lindex $branch 0 0]
    set least    [lindex $branch end 0]
    if {$gm_id > $greatest || $gm_id < $least} {
        error [format "gm/ID %g lies outside the falling branch at %s (%.4g to %.4g)" \
            $gm_id $where $least $greatest]
    }
    for {set index 1} {$index < [llength $branch]} {incr index} {
        if {[lindex $branch $index 0] <= $gm_id} {
            break
        }
    }
    if {$index >= [llength $branch]} {
        set index [expr {[llength $branch] - 1}]
    }
    set upper [lindex $branch $index-1]
    set lower [lindex $branch $index]
    set fraction [expr {([lindex $upper 0] - $gm_id) / ([lindex $upper 0] - [lindex $lower 0])}]
    return [lmap a [lrange $upper 1 end] b [lrange $lower 1 end] {
        expr {$a + $fraction * ($b - $a)}
    }]
}

# Returns a dict: gamma, fcorner (Hz), vgs (V) and id_w (A/um), interpolated
# in gm/ID on the falling branch, then in VSB, VDS and the logarithm of L,
# as the gm/ID lookup does. fcorner and id_w are interpolated in their
# logarithms, so that ID/W, which goes about as 1/L, follows a power of L.
proc ::orpine::noise::lookup {table gm_id l vds {vsb 0}} {
    if {[catch {dict get $table axes} axes] || [catch {dict get $table branches} branches]} {
        error "not a noise table"
    }
    set gm_id [Positive $gm_id gm/ID]
    set l     [Positive $l L]
    set vds   [Positive $vds VDS]
    set vsb   [Number $vsb VSB]

    set axis_l   [dict get $axes l]
    set axis_vds [dict get $axes vds]
    set axis_vsb [dict get $axes vsb]
    set count_vds [llength $axis_vds]
    set count_vsb [llength $axis_vsb]
    set l_points   [::orpine::gmid::Bracket $axis_l $l L um log]
    set vds_points [::orpine::gmid::Bracket $axis_vds $vds VDS V]
    set vsb_points [::orpine::gmid::Bracket $axis_vsb $vsb VSB V]

    set sum {0.0 0.0 0.0 0.0}
    foreach {il wl} $l_points {
        foreach {id wd} $vds_points {
            foreach {is ws} $vsb_points {
                set weight [expr {$wl * $wd * $ws}]
                set branch [lindex $branches [expr {($il * $count_vds + $id) * $count_vsb + $is}]]
                set where [Where [lindex $axis_l $il] [lindex $axis_vds $id] [lindex $axis_vsb $is]]
                set row [OnBranch $branch $gm_id [dict get $table path] $where]
                set sum [lmap total $sum term $row {expr {$total + $weight * $term}}]
            }
        }
    }
    lassign $sum gamma log_fcorner vgs log_id_w
    return [dict create gamma $gamma fcorner [expr {exp($log_fcorner)}] \
        vgs $vgs id_w [expr {exp($log_id_w)}]]
}
