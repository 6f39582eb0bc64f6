# gm/ID lookup

namespace eval gmid {
    variable here [file dirname [file normalize [info script]]]
    variable root [file join [file dirname $here] build tables]
    variable cache [dict create]
    variable kits {sky130}

    # Quantities of a lookup, per micron of width where a density
    variable quantities {vgs vds vsb id_w gm_id gds_id gmb_id gm_cgg ft cgg_w cgs_w cgd_w cdd_w
        vth vdsat thermal_w flicker_w}
}

source [file join $gmid::here .. design devices.tcl]
set table_root $gmid::root
source [file join $gmid::here .. characterise common.tcl]

# Point the lookup at another table folder
proc gmid::use_tables {folder} {
    variable root
    variable cache
    set root $folder
    set ::table_root $folder
    set cache [dict create]
}

# Device entry of a kit, refusing an unknown kit or device
proc gmid::device_entry {kit device} {
    variable kits
    if {$kit ni $kits} {
        error "unknown kit $kit; tables exist for [join $kits {, }]"
    }
    if {![dict exists $::devices $device]} {
        error "unknown device $device; the devices of $kit are [join [dict keys $::devices] {, }]"
    }
    dict get $::devices $device
}

# Refuse a corner or temperature that has no table
proc gmid::check_conditions {corner temperature} {
    if {$corner ni $::corners} {
        error "unknown corner $corner; the corners are [join $::corners {, }]"
    }
    if {![string is double -strict $temperature] || [lsearch -exact -real $::temperatures $temperature] < 0} {
        error "no table at $temperature C; the temperatures are [join $::temperatures {, }] C"
    }
}

# Refuse a corner, temperature or length that has no table
proc gmid::check_point {kit device corner temperature length} {
    set entry [device_entry $kit $device]
    check_conditions $corner $temperature
    if {![string is double -strict $length]} {
        error "L '$length' is not a number"
    }
    lassign [dict get $entry model_lengths] shortest longest
    if {$length < $shortest - 1e-9 || $length > $longest + 1e-9} {
        set message "L = $length um is outside the models of $device, which cover $shortest to $longest um"
        set bins [dict get $entry bins]
        if {[llength $bins] > 0} {
            set names {}
            foreach bin $bins {
                lappend names "[lindex $bin 0] to [lindex $bin 1] um"
            }
            append message " in bins of [join $names { and }]"
        }
        error $message
    }
    if {[lsearch -exact -real [dict get $entry lengths] $length] < 0} {
        error "L = $length um has no table for $device; the table lengths are [join [dict get $entry lengths] {, }] um"
    }
}

# Read a gzipped table into its header and rows, refusing a missing file,
# a garbled header and any row that is not all numbers
proc gmid::read_table {path columns {may_be_nan {}}} {
    if {![file exists $path]} {
        error "table $path is missing; make tables builds it"
    }
    if {[catch {read_gzip $path} text]} {
        error "table $path cannot be read: $text"
    }
    set lines [split $text \n]
    set header [lindex $lines 0]
    if {[string range $header 0 1] ne "# " || [catch {dict size [string range $header 2 end]}]} {
        error "table $path has a garbled header"
    }
    if {[lindex $lines 1] ne "# columns [join $columns]"} {
        error "table $path does not have the columns [join $columns]"
    }
    set rows {}
    set count [llength $columns]
    set number 2

    # Tcl reads nan and inf as doubles, so a line that names either is
    # checked value by value and they are refused by name. A table with
    # neither is only summed line by line, which fails on any other word.
    set named [regexp -nocase {nan|inf} $text]

    # Take the whole table at once where it holds neither and every line
    # is full and numeric; else go line by line to name the garbled one
    if {!$named && ![catch {
        set rows [lsearch -all -inline -not -exact [lrange $lines 2 end] ""]
        foreach line $rows {
            if {[llength $line] != $count} {
                error short
            }
        }
        ::tcl::mathop::+ {*}[concat {*}$rows]
    }] && [llength $rows] > 0} {
        return [list [string range $header 2 end] $rows]
    }
    set rows {}
    foreach line [lrange $lines 2 end] {
        incr number
        if {$line eq ""} {
            continue
        }
        if {[catch {llength $line} fields] || $fields != $count} {
            error "table $path line $number is garbled or short: '$line'"
        }
        if {$named && [regexp -nocase {nan|inf} $line]} {
            foreach value $line column $columns {
                if {[string equal $value nan] && $column in $may_be_nan} {
                    continue
                }
                if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                    error "table $path line $number is garbled: '$value' is not a number"
                }
            }
        } elseif {[catch {::tcl::mathop::+ {*}$line}]} {
            foreach value $line {
                if {![string is double -strict $value]} {
                    error "table $path line $number is garbled: '$value' is not a number"
                }
            }
            error "table $path line $number is garbled: '$line'"
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "table $path holds no rows"
    }
    list [string range $header 2 end] $rows
}

# Check that a header names the point that was asked for
proc gmid::check_header {path header expected} {
    dict for {key value} $expected {
        if {![dict exists $header $key]} {
            error "table $path has no $key in its header"
        }
        set found [dict get $header $key]
        if {[string is double -strict $value]} {
            if {![string is double -strict $found] || abs($found - $value) > 1e-9} {
                error "table $path is for $key $found, not $value"
            }
        } elseif {$found ne $value} {
            error "table $path is for $key $found, not $value"
        }
    }
}

# Sorted distinct values of a column
proc gmid::axis {rows column} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $column]
    }
    lsort -real -unique $values
}

# Load a DC table into a grid: axes and one list of values for each column,
# in the order vds outer, vgs inner. Every grid point must be present once.
proc gmid::dc_grid {kit device corner temperature length vsb} {
    variable cache
    set key [list dc $kit $device $corner $temperature $length $vsb]
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }
    load_grid dc [dc_table_path $device $corner $temperature $length $vsb] $::table_columns {} \
        $kit $device $corner $temperature $length $vsb
}

# Load a table of any kind once, checking that its header names the
# point that was asked for, with any further header entries in extra
proc gmid::load_grid {kind path columns may_be_nan kit device corner temperature length vsb {extra {}}} {
    variable cache
    set key [list $kind $kit $device $corner $temperature $length $vsb {*}$extra]
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }
    # A grid already read is kept beside its table, and taken again only
    # while it is newer than the table and names the same point
    set kept $path.grid
    if {[file exists $kept] && [file mtime $kept] > [file mtime $path]} {
        set channel [open $kept]
        set grid [read $channel]
        close $channel
        if {![catch {dict get $grid point} point] && $point eq $key} {
            dict set cache $key $grid
            return $grid
        }
    }
    lassign [read_table $path $columns $may_be_nan] header rows
    check_header $path $header [dict merge [dict create kit $kit device $device corner $corner temp $temperature \
        l $length vsb $vsb] $extra]
    set grid [make_grid $path $rows $columns]
    dict set grid width [dict get $header w]
    dict set grid point $key
    if {![catch {open $kept.part w} channel]} {
        puts -nonewline $channel $grid
        close $channel
        file rename -force $kept.part $kept
    }
    dict set cache $key $grid
    return $grid
}

# Arrange rows on their vgs and vds axes
proc gmid::make_grid {path rows columns} {
    set vgs_axis [axis $rows 0]
    set vds_axis [axis $rows 1]
    set count_vgs [llength $vgs_axis]
    set count_vds [llength $vds_axis]
    if {[llength $rows] != $count_vgs * $count_vds} {
        error "table $path has [llength $rows] rows, not the $count_vgs x $count_vds of its grid"
    }
    set vgs_index [dict create]
    set i 0
    foreach value $vgs_axis {
        dict set vgs_index $value $i
        incr i
    }
    set vds_index [dict create]
    set i 0
    foreach value $vds_axis {
        dict set vds_index $value $i
        incr i
    }
    set slots [lrepeat [llength $rows] {}]
    foreach row $rows {
        set slot [expr {[dict get $vds_index [lindex $row 1]] * $count_vgs + [dict get $vgs_index [lindex $row 0]]}]
        if {[lindex $slots $slot] ne ""} {
            error "table $path has two rows at VGS = [lindex $row 0] V, VDS = [lindex $row 1] V"
        }
        lset slots $slot $row
    }
    set grid [dict create vgs_axis $vgs_axis vds_axis $vds_axis]
    set column 0
    foreach name $columns {
        set values {}
        foreach row $slots {
            lappend values [lindex $row $column]
        }
        dict set grid $name $values
        incr column
    }
    return $grid
}

# Index of the interval of a sorted axis that holds value, and the fraction
# across it. A value past either end is refused.
proc gmid::bracket {axis value name unit} {
    set first [lindex $axis 0]
    set last [lindex $axis end]
    if {$value < $first - 1e-9 || $value > $last + 1e-9} {
        error [format "%s = %s %s is outside the table's %g to %g %s" $name $value $unit $first $last $unit]
    }
    set count [llength $axis]
    if {$count < 2} {
        error "the table has a single $name value"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $axis $middle] <= $value} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set left [lindex $axis $low]
    set right [lindex $axis $high]
    set fraction [expr {($value - $left) / double($right - $left)}]
    list $low [expr {min(max($fraction, 0.0), 1.0)}]
}

# Columns interpolated in the logarithm
namespace eval gmid {
    variable logarithmic {id gm gds gmb thermal flicker}
}

proc gmid::blend {name low high fraction} {
    variable logarithmic
    if {$name in $logarithmic} {
        if {$low <= 0 || $high <= 0} {
            error "the table holds a non-positive $name ($low, $high) where the point lies"
        }
        return [expr {exp(log($low) + $fraction * (log($high) - log($low)))}]
    }
    expr {$low + $fraction * ($high - $low)}
}

# Value of one column at (vgs, vds) in a grid, bilinear
proc gmid::grid_value {grid name vgs_cell vgs_fraction vds_cell vds_fraction} {
    set count [llength [dict get $grid vgs_axis]]
    set values [dict get $grid $name]
    set base [expr {$vds_cell * $count + $vgs_cell}]
    set a [lindex $values $base]
    set b [lindex $values [expr {$base + 1}]]
    set c [lindex $values [expr {$base + $count}]]
    set d [lindex $values [expr {$base + $count + 1}]]
    if {$vgs_fraction == 0.0} {
        set b $a
        set d $c
    }
    if {$vds_fraction == 0.0} {
        set c $a
        set d $b
    }
    set lower [blend $name $a $b $vgs_fraction]
    set upper [blend $name $c $d $vgs_fraction]
    blend $name $lower $upper $vds_fraction
}

# Body-bias tables that bracket vsb, and the fraction between them
proc gmid::vsb_bracket {device vsb} {
    set biases [dict get $::devices $device body_biases]
    if {![string is double -strict $vsb]} {
        error "VSB '$vsb' is not a number"
    }
    lassign [bracket $biases $vsb VSB V] cell fraction
    list [lindex $biases $cell] [lindex $biases [expr {$cell + 1}]] $fraction
}

# DC columns at one gate voltage, interpolated in vds and vsb: every column,
# or only those named
proc gmid::dc_point {kit device corner temperature length vgs vds vsb {names {}}} {
    if {$names eq ""} {
        set names [lrange $::table_columns 2 end]
    }
    lassign [vsb_bracket $device $vsb] low_bias high_bias vsb_fraction
    set results {}
    foreach bias [list $low_bias $high_bias] {
        set grid [dc_grid $kit $device $corner $temperature $length $bias]
        lassign [bracket [dict get $grid vgs_axis] $vgs VGS V] vgs_cell vgs_fraction
        lassign [bracket [dict get $grid vds_axis] $vds VDS V] vds_cell vds_fraction
        set row [dict create]
        foreach name $names {
            dict set row $name [grid_value $grid $name $vgs_cell $vgs_fraction $vds_cell $vds_fraction]
        }
        lappend results $row
        if {$vsb_fraction == 0.0} {
            lappend results $row
            break
        }
    }
    set point [dict create width [dict get $grid width]]
    foreach name $names {
        dict set point $name [blend $name [dict get [lindex $results 0] $name] [dict get [lindex $results 1] $name] $vsb_fraction]
    }
    return $point
}

# Gate voltage at which a quantity reaches a target, at fixed vds and vsb.
# The drain current rises with the gate voltage, and gm/ID falls above its
# peak, so each is searched where it is monotonic. Both are interpolated in
# their logarithm, which is linear across a cell as the forward lookup is.
proc gmid::solve_vgs {kit device corner temperature length vds vsb by target} {
    lassign [vsb_bracket $device $vsb] low_bias
    set axis [dict get [dc_grid $kit $device $corner $temperature $length $low_bias] vgs_axis]
    if {$by eq "id_w"} {
        return [solve_current $kit $device $corner $temperature $length $vds $vsb $axis $target]
    }
    set curve {}
    foreach vgs $axis {
        set point [dc_point $kit $device $corner $temperature $length $vgs $vds $vsb]
        set id [dict get $point id]
        if {$by eq "id_w"} {
            lappend curve [expr {log($id / [dict get $point width])}]
        } else {
            lappend curve [expr {log([dict get $point gm] / $id)}]
        }
    }

    set goal [expr {log($target)}]
    set start 0
    if {$by eq "gm_id"} {
        set peak [tcl::mathfunc::max {*}$curve]
        set start [lsearch -exact $curve $peak]
        if {$goal > $peak} {
            error [format "gm/ID = %g /V is above the largest in the table, %.4g /V at VGS = %g V" \
                $target [expr {exp($peak)}] [lindex $axis $start]]
        }
    }
    for {set i $start} {$i < [llength $axis] - 1} {incr i} {
        set a [lindex $curve $i]
        set b [lindex $curve [expr {$i + 1}]]
        if {($a - $goal) * ($b - $goal) <= 0 && $a != $b} {
            set fraction [expr {($goal - $a) / ($b - $a)}]
            return [expr {[lindex $axis $i] + $fraction * ([lindex $axis [expr {$i + 1}]] - [lindex $axis $i])}]
        }
    }
    if {$by eq "id_w"} {
        error [format "ID/W = %g A/um is outside the table's %.4g to %.4g A/um at VDS = %g V" \
            $target [expr {exp([lindex $curve 0])}] [expr {exp([lindex $curve end])}] $vds]
    }
    error [format "gm/ID = %g /V is below the table's %.4g /V at VDS = %g V" $target [expr {exp([lindex $curve end])}] $vds]
}

# Gate voltage at a current density, found by halving the VGS axis, because
# the current rises with the gate voltage over the whole table
proc gmid::solve_current {kit device corner temperature length vds vsb axis target} {
    set goal [expr {log($target)}]
    set low_value [current_log $kit $device $corner $temperature $length [lindex $axis 0] $vds $vsb]
    set high_value [current_log $kit $device $corner $temperature $length [lindex $axis end] $vds $vsb]
    if {$goal < $low_value || $goal > $high_value} {
        error [format "ID/W = %g A/um is outside the table's %.4g to %.4g A/um at VDS = %g V" \
            $target [expr {exp($low_value)}] [expr {exp($high_value)}] $vds]
    }
    halve $axis $goal $low_value $high_value [list apply {{kit device corner temperature length vds vsb vgs} {
        current_log $kit $device $corner $temperature $length $vgs $vds $vsb
    } ::gmid} $kit $device $corner $temperature $length $vds $vsb]
}

# Gate voltage on a VGS axis at which a rising logarithm of the current,
# given by a command that takes the gate voltage, reaches goal. The caller
# has checked that goal lies between the values at the two ends.
proc gmid::halve {axis goal low_value high_value command} {
    set low 0
    set high [expr {[llength $axis] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set value [{*}$command [lindex $axis $middle]]
        if {$value < $goal} {
            set low $middle
            set low_value $value
        } else {
            set high $middle
            set high_value $value
        }
    }
    if {$high_value == $low_value} {
        return [lindex $axis $low]
    }
    set fraction [expr {($goal - $low_value) / ($high_value - $low_value)}]
    expr {[lindex $axis $low] + $fraction * ([lindex $axis $high] - [lindex $axis $low])}
}

# Logarithm of the current density at one gate voltage, from the current
# column alone
proc gmid::current_log {kit device corner temperature length vgs vds vsb} {
    set point [dc_point $kit $device $corner $temperature $length $vgs $vds $vsb id]
    expr {log([dict get $point id] / [dict get $point width])}
}

# Noise table of one length and body bias
proc gmid::noise_grid {kit device corner temperature length vsb} {
    load_grid noise [noise_table_path $device $corner $temperature $length $vsb] $::noise_columns thermal \
        $kit $device $corner $temperature $length $vsb
}

# Normalised noise of one grid point: the thermal density over
# gm + gmb + gds and the flicker density over gm ID, which move little with
# the body bias at a given current density
proc gmid::normalised_noise {grid device slot} {
    set thermal [lindex [dict get $grid thermal] $slot]
    if {[string equal $thermal nan]} {
        error [format "the noise table of %s has no thermal noise at VGS = %g V, VDS = %g V, where ngspice gave NaN" \
            $device [lindex [dict get $grid vgs] $slot] [lindex [dict get $grid vds] $slot]]
    }
    set gm [lindex [dict get $grid gm] $slot]
    set conductance [expr {$gm + [lindex [dict get $grid gmb] $slot] + [lindex [dict get $grid gds] $slot]}]
    list [expr {$thermal / $conductance}] \
        [expr {[lindex [dict get $grid flicker] $slot] / ([lindex [dict get $grid id] $slot] * $gm)}]
}

# Normalised noise of one drain-voltage column at a current, quadratic in
# the logarithm of the current through the bracketing grid points and the
# next one on the nearer side
proc gmid::noise_column {grid device column current} {
    set count [llength [dict get $grid vgs_axis]]
    set goal [expr {log($current)}]
    set ids [dict get $grid id]
    set base [expr {$column * $count}]
    for {set i 0} {$i < $count - 1} {incr i} {
        set a [lindex $ids [expr {$base + $i}]]
        set b [lindex $ids [expr {$base + $i + 1}]]
        if {$a <= 0 || $b <= 0} {
            continue
        }
        if {(log($a) - $goal) * (log($b) - $goal) > 0 || $a == $b} {
            continue
        }
        set nearer_high [expr {abs(log($b) - $goal) < abs(log($a) - $goal)}]
        if {($nearer_high && $i + 2 < $count) || $i == 0} {
            set third [expr {$i + 2}]
        } else {
            set third [expr {$i - 1}]
        }
        set indices [list $i [expr {$i + 1}]]
        set third_current [expr {$third < $count ? [lindex $ids [expr {$base + $third}]] : 0}]
        if {$third < $count && $third_current > 0 && $third_current != $a && $third_current != $b
                && ![string equal [lindex [dict get $grid thermal] [expr {$base + $third}]] nan]} {
            lappend indices $third
        }
        set xs {}
        set columns {}
        foreach index $indices {
            lappend xs [expr {log([lindex $ids [expr {$base + $index}]])}]
            lappend columns [normalised_noise $grid $device [expr {$base + $index}]]
        }
        set result {0.0 0.0}
        foreach x $xs values $columns k [lsearch -all $xs *] {
            set weight 1.0
            foreach other $xs m [lsearch -all $xs *] {
                if {$m != $k} {
                    set weight [expr {$weight * ($goal - $other) / ($x - $other)}]
                }
            }
            set result [list [expr {[lindex $result 0] + $weight * [lindex $values 0]}] \
                [expr {[lindex $result 1] + $weight * [lindex $values 1]}]]
        }
        return $result
    }
    error [format "ID/W = %g A/um is outside the noise table of %s at VDS = %g V" \
        [expr {$current / [dict get $grid width]}] $device [lindex [dict get $grid vds_axis] $column]]
}

# Noise of one point, read by current density from the noise tables that
# bracket its drain voltage and body bias, and scaled by the point's own
# conductances
proc gmid::noise_point {kit device corner temperature length vds vsb point} {
    set biases [noise_biases $device]
    lassign [bracket $biases $vsb VSB V] cell vsb_fraction
    set normalised {}
    foreach bias [lrange $biases $cell [expr {$cell + 1}]] {
        set grid [noise_grid $kit $device $corner $temperature $length $bias]
        set current [expr {[dict get $point id] / [dict get $point width] * [dict get $grid width]}]
        lassign [bracket [dict get $grid vds_axis] $vds VDS V] column vds_fraction
        set low [noise_column $grid $device $column $current]
        if {$vds_fraction > 0} {
            set high [noise_column $grid $device [expr {$column + 1}] $current]
        } else {
            set high $low
        }
        lappend normalised [list \
            [expr {[lindex $low 0] + $vds_fraction * ([lindex $high 0] - [lindex $low 0])}] \
            [expr {[lindex $low 1] + $vds_fraction * ([lindex $high 1] - [lindex $low 1])}]]
        if {$vsb_fraction == 0} {
            lappend normalised [lindex $normalised 0]
            break
        }
    }
    lassign $normalised low high
    set thermal [expr {[lindex $low 0] + $vsb_fraction * ([lindex $high 0] - [lindex $low 0])}]
    set flicker [expr {[lindex $low 1] + $vsb_fraction * ([lindex $high 1] - [lindex $low 1])}]
    dict with point {}
    list [expr {$thermal * ($gm + $gmb + $gds)}] [expr {$flicker * $id * $gm}]
}

# Every quantity of one point, given one of vgs, gm_id or id_w. With dc
# the noise densities are left out, for callers that need no noise.
proc gmid::lookup {kit device corner temperature length vds vsb by value {parts all}} {
    check_point $kit $device $corner $temperature $length
    set temperature [lindex $::temperatures [lsearch -exact -real $::temperatures $temperature]]
    set length [lindex [dict get $::devices $device lengths] [lsearch -exact -real [dict get $::devices $device lengths] $length]]
    foreach {name number} [list VDS $vds VSB $vsb $by $value] {
        if {![string is double -strict $number]} {
            error "$name '$number' is not a number"
        }
    }
    switch -- $by {
        vgs {
            set vgs $value
        }
        gm_id - id_w {
            if {$value <= 0} {
                error "$by must be positive, not $value"
            }
            set vgs [solve_vgs $kit $device $corner $temperature $length $vds $vsb $by $value]
        }
        default {
            error "unknown input $by; give vgs, gm_id or id_w"
        }
    }
    set point [dc_point $kit $device $corner $temperature $length $vgs $vds $vsb]
    dict with point {}
    set pi [expr {acos(-1)}]
    set result [dict create \
        vgs $vgs vds $vds vsb $vsb \
        id_w [expr {$id / $width}] \
        gm_id [expr {$gm / $id}] \
        gds_id [expr {$gds / $id}] \
        gmb_id [expr {$gmb / $id}] \
        gm_cgg [expr {$gm / $cgg}] \
        ft [expr {$gm / $cgg / (2 * $pi)}] \
        cgg_w [expr {$cgg / $width}] \
        cgs_w [expr {$cgs / $width}] \
        cgd_w [expr {$cgd / $width}] \
        cdd_w [expr {$cdd / $width}] \
        vth $vth vdsat $vdsat]
    if {$parts ne "dc"} {
        lassign [noise_point $kit $device $corner $temperature $length $vds $vsb $point] thermal flicker
        dict set result thermal_w [expr {$thermal / $width}]
        dict set result flicker_w [expr {$flicker / $width}]
    }
    return $result
}

# Threshold mismatch constant in V um, the larger of the two sizes run
proc gmid::avt {kit device} {
    variable root
    device_entry $kit $device
    set path [file join $root $kit $device avt.txt]
    if {![file exists $path]} {
        error "mismatch table $path is missing; make tables builds it"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 1] ne "# columns l area sigma_vgs avt"} {
        error "mismatch table $path does not have the columns l area sigma_vgs avt"
    }
    set values {}
    foreach line [lrange $lines 2 end] {
        if {[catch {llength $line} count] || $count != 4} {
            error "mismatch table $path has a garbled row: '$line'"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "mismatch table $path has a garbled row: '$line'"
            }
        }
        lappend values [lindex $line 3]
    }
    if {[llength $values] != 2} {
        error "mismatch table $path holds [llength $values] sizes, not 2"
    }
    tcl::mathfunc::max {*}$values
}

# Entry of the stacks swept at one length, refusing a device or length
# that has none
proc gmid::stack_entry {device length} {
    if {![dict exists $::stacks $device]} {
        error "$device has no stack tables; the devices with stacks are [join [dict keys $::stacks] {, }]"
    }
    if {![string is double -strict $length]} {
        error "L '$length' is not a number"
    }
    dict for {swept entry} [dict get $::stacks $device] {
        if {abs($swept - $length) < 1e-9} {
            return [list $swept $entry]
        }
    }
    error "$device has no stack tables at L = $length um; its stacks are at L = [join [dict keys [dict get $::stacks $device]] {, }] um"
}

# Counts of the stacks swept at one length
proc gmid::stack_counts {device length} {
    dict get [lindex [stack_entry $device $length] 1] counts
}

# Refuse a stack that has no table, and give its temperature, length and
# count as the tables name them
proc gmid::stack_check {kit device corner temperature length count} {
    device_entry $kit $device
    check_conditions $corner $temperature
    lassign [stack_entry $device $length] length entry
    set counts [dict get $entry counts]
    if {$count ni $counts} {
        error "no stack of $count fingers for $device at L = $length um; the counts are [join $counts {, }]"
    }
    set temperature [lindex $::temperatures [lsearch -exact -real $::temperatures $temperature]]
    list $temperature $length $count
}

# Body-bias tables of a stack that bracket vsb, and the fraction between
# them. A length swept at one body bias serves that bias alone.
proc gmid::stack_bracket {device length vsb} {
    if {![string is double -strict $vsb]} {
        error "VSB '$vsb' is not a number"
    }
    set biases [dict get [lindex [stack_entry $device $length] 1] body_biases]
    if {[llength $biases] == 1} {
        if {abs($vsb - [lindex $biases 0]) > 1e-9} {
            error "the stack tables of $device at L = $length um hold VSB = [lindex $biases 0] V only, not VSB = $vsb V"
        }
        return [list [lindex $biases 0] [lindex $biases 0] 0.0]
    }
    lassign [bracket $biases $vsb VSB V] cell fraction
    list [lindex $biases $cell] [lindex $biases [expr {$cell + 1}]] $fraction
}

# Grid of one stack table at one swept body bias, kept under the request
# as it was made, so that a repeated request costs one dictionary lookup
proc gmid::stack_grid {kit device corner temperature length count bias} {
    variable cache
    set request [list stack_request $kit $device $corner $temperature $length $count $bias]
    if {[dict exists $cache $request]} {
        return [dict get $cache $request]
    }
    lassign [stack_check $kit $device $corner $temperature $length $count] temperature length count
    set grid [load_grid stack [stack_table_path $device $corner $temperature $length $count $bias] $::stack_columns {} \
        $kit $device $corner $temperature $length $bias [list stack $count]]
    dict set cache $request $grid
    return $grid
}

# Columns of a stack at one point, interpolated in vgs, vds and vsb
proc gmid::stack_point {kit device corner temperature length count vgs vds vsb names} {
    device_entry $kit $device
    foreach {name value} [list VGS $vgs VDS $vds] {
        if {![string is double -strict $value]} {
            error "$name '$value' is not a number"
        }
    }
    lassign [stack_bracket $device $length $vsb] low_bias high_bias vsb_fraction
    set rows {}
    foreach bias [list $low_bias $high_bias] {
        set grid [stack_grid $kit $device $corner $temperature $length $count $bias]
        lassign [bracket [dict get $grid vgs_axis] $vgs VGS V] vgs_cell vgs_fraction
        lassign [bracket [dict get $grid vds_axis] $vds VDS V] vds_cell vds_fraction
        set row [dict create]
        foreach name $names {
            dict set row $name [grid_value $grid $name $vgs_cell $vgs_fraction $vds_cell $vds_fraction]
        }
        lappend rows $row
        if {$vsb_fraction == 0.0} {
            lappend rows $row
            break
        }
    }
    set point [dict create width [dict get $grid width]]
    foreach name $names {
        dict set point $name [blend $name [dict get [lindex $rows 0] $name] [dict get [lindex $rows 1] $name] $vsb_fraction]
    }
    return $point
}

# Logarithm of a stack's drain current in A, from the current column alone
proc gmid::stack_current_log {kit device corner temperature length count vgs vds {vsb 0}} {
    expr {log([dict get [stack_point $kit $device $corner $temperature $length $count $vgs $vds $vsb id] id])}
}

# Gate voltage of a stack at a drain current in A, found by halving as for
# a single finger
proc gmid::stack_solve_vgs {kit device corner temperature length count vds current {vsb 0}} {
    device_entry $kit $device
    lassign [stack_bracket $device $length $vsb] low_bias
    set axis [dict get [stack_grid $kit $device $corner $temperature $length $count $low_bias] vgs_axis]
    if {![string is double -strict $current] || !($current > 0)} {
        error "ID must be a positive number, not '$current'"
    }
    set command [list apply {{kit device corner temperature length count vds vsb vgs} {
        stack_current_log $kit $device $corner $temperature $length $count $vgs $vds $vsb
    } ::gmid} $kit $device $corner $temperature $length $count $vds $vsb]
    set goal [expr {log($current)}]
    set low_value [{*}$command [lindex $axis 0]]
    set high_value [{*}$command [lindex $axis end]]
    if {$goal < $low_value || $goal > $high_value} {
        error [format "ID = %g A is outside the table's %.4g to %.4g A for %d fingers of %s at VDS = %g V" \
            $current [expr {exp($low_value)}] [expr {exp($high_value)}] $count $device $vds]
    }
    halve $axis $goal $low_value $high_value $command
}

# Every column of a stack at one point, given vgs or id (A)
proc gmid::stack_lookup {kit device corner temperature length count vds by value {vsb 0}} {
    foreach {name number} [list VDS $vds $by $value] {
        if {![string is double -strict $number]} {
            error "$name '$number' is not a number"
        }
    }
    switch -- $by {
        vgs {
            set vgs $value
        }
        id {
            set vgs [stack_solve_vgs $kit $device $corner $temperature $length $count $vds $value $vsb]
        }
        default {
            error "unknown input $by; give vgs or id"
        }
    }
    set point [stack_point $kit $device $corner $temperature $length $count $vgs $vds $vsb [lrange $::stack_columns 2 end]]
    dict merge [dict create vgs $vgs vds $vds vsb $vsb] $point
}
