#!/usr/bin/env tclsh
# Noise bench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches operating.tcl]
source [file join $root benches loop.tcl]

namespace eval noise {
    variable frequency 1e6
    variable sweep {dec 10 1e3 1e9}
    variable predicted {pair sink source}
    variable boosters {booster_p booster_n}
    variable parts {thermal flicker}
}

# Control lines of the noise run, the spectra written as ASCII
proc noise::control_lines {} {
    variable sweep
    list "noise v(outp,outn) Vin $sweep 1" "setplot noise1" "set filetype=ascii" "write noise.raw"
}

# Spectra of an ASCII raw file, as a dict of the frequencies and of
# name -> values. Every value must be a finite number.
proc noise::read_raw {path} {
    if {![file exists $path]} {
        error "ngspice wrote no spectra to $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    # read the header
    foreach {key name} {variables "No. Variables" points "No. Points"} {
        set index [lsearch -glob $lines "$name:*"]
        if {$index < 0 || ![regexp {:\s*(\d+)\s*$} [lindex $lines $index] -> count] || $count == 0} {
            error "$path has no line '$name'"
        }
        set $key $count
    }
    set first [lsearch -exact $lines Variables:]
    set start [lsearch -exact $lines Values:]
    if {$first < 0 || $start < 0} {
        error "$path has no list of variables or of values"
    }

    # name every column
    set names {}
    for {set column 0} {$column < $variables} {incr column} {
        set words [regexp -all -inline {\S+} [lindex $lines [expr {$first + 1 + $column}]]]
        if {[lindex $words 0] ne $column || [llength $words] < 3} {
            error "$path names its variable $column in the line '[lindex $lines [expr {$first + 1 + $column}]]'"
        }
        lappend names [lindex $words 1]
    }
    if {[lindex $names 0] ne "frequency"} {
        error "$path begins with [lindex $names 0], not the frequency"
    }

    # read every point, its index and frequency on one line after a blank
    set line [expr {$start + 1}]
    for {set point 0} {$point < $points} {incr point} {
        while {$line < [llength $lines] && [string trim [lindex $lines $line]] eq ""} {
            incr line
        }
        for {set column 0} {$column < $variables} {incr column} {
            set text [string trim [lindex $lines $line]]
            if {$column == 0} {
                set words [regexp -all -inline {\S+} $text]
                if {[llength $words] != 2 || [lindex $words 0] ne $point} {
                    error "$path has '$text' where point $point begins"
                }
                set value [lindex $words 1]
            } else {
                set value $text
            }
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$path gives [lindex $names $column] as '$value' at point $point"
            }
            lappend columns($column) $value
            incr line
        }
    }
    set spectra [dict create]
    for {set column 1} {$column < $variables} {incr column} {
        dict set spectra [lindex $names $column] $columns($column)
    }
    dict create frequencies $columns(0) spectra $spectra
}

# Value at one frequency, linear in log frequency between the two nearest
# points of a sweep in either direction
proc noise::at {frequencies values target} {
    if {[llength $frequencies] != [llength $values] || [llength $values] < 2} {
        error "a spectrum of [llength $values] values on [llength $frequencies] frequencies"
    }
    set goal [expr {log($target)}]
    for {set index 0} {$index < [llength $frequencies] - 1} {incr index} {
        set next [expr {$index + 1}]
        set low [expr {log([lindex $frequencies $index])}]
        set high [expr {log([lindex $frequencies $next])}]
        if {$goal < min($low, $high) - 1e-12 || $goal > max($low, $high) + 1e-12} {
            continue
        }
        set fraction [expr {$low == $high ? 0.0 : ($goal - $low) / ($high - $low)}]
        set fraction [expr {min(1.0, max(0.0, $fraction))}]
        return [expr {(1 - $fraction) * [lindex $values $index] + $fraction * [lindex $values $next]}]
    }
    error [format "the sweep from %g to %g Hz does not reach %g Hz" [lindex $frequencies 0] [lindex $frequencies end] $target]
}

# Power at one frequency of a density spectrum
proc noise::power {raw name frequency} {
    if {![dict exists $raw spectra $name]} {
        error "ngspice wrote no spectrum $name"
    }
    at [dict get $raw frequencies] [lmap value [dict get $raw spectra $name] {expr {$value * $value}}] $frequency
}

# Devices of the output noise spectra, as device -> part -> spectrum name.
# ngspice names a device's total onoise.NAME or onoise_NAME and each of
# its parts NAME.PART or NAME_PART, so a name is a part only where the name
# before its last separator is a device and it has no parts of its own.
proc noise::devices {names} {
    set stems [dict create]
    foreach name $names {
        if {[regexp {^onoise[._](.+)$} $name -> stem] && $stem ne "spectrum"} {
            dict set stems $stem $name
        }
    }
    set owners [dict create]
    dict for {stem name} $stems {
        if {[regexp {^(.+)[._]([0-9a-z]+)$} $stem -> owner part] && [dict exists $stems $owner]} {
            dict set owners $stem [list $owner $part]
        }
    }
    set parents [dict create]
    dict for {stem owner} $owners {
        dict set parents [lindex $owner 0] 1
    }
    set devices [dict create]
    dict for {stem name} $stems {
        if {![dict exists $owners $stem] || [dict exists $parents $stem]} {
            dict set devices $stem [dict create "" $name]
        }
    }
    dict for {stem owner} $owners {
        if {![dict exists $parents $stem]} {
            lassign $owner device part
            dict set devices $device $part [dict get $stems $stem]
        }
    }
    return $devices
}

# Output noise power of every device at one frequency, as device ->
# {thermal P flicker P}. The 1/f part is flicker and all else thermal, and
# the parts must add up to the device's total.
proc noise::powers {raw frequency} {
    set powers [dict create]
    dict for {device parts} [devices [dict keys [dict get $raw spectra]]] {
        set total [power $raw [dict get $parts ""] $frequency]
        set thermal 0.0
        set flicker 0.0
        set split 0
        dict for {part name} $parts {
            if {$part eq ""} {
                continue
            }
            set split 1
            if {$part eq "1overf"} {
                set flicker [expr {$flicker + [power $raw $name $frequency]}]
            } else {
                set thermal [expr {$thermal + [power $raw $name $frequency]}]
            }
        }
        if {!$split} {
            set thermal $total
        }
        if {abs($thermal + $flicker - $total) > 1e-6 * $total + 1e-40} {
            error [format "the parts of %s add up to %.6g V2/Hz, not its total of %.6g V2/Hz" $device \
                [expr {$thermal + $flicker}] $total]
        }
        dict set powers $device [dict create thermal $thermal flicker $flicker]
    }
    return $powers
}

# Gain from the input source to the output at one frequency
proc noise::gain {raw frequency} {
    set input [power $raw inoise_spectrum $frequency]
    if {$input <= 0} {
        error "the input-referred spectrum is zero at $frequency Hz"
    }
    expr {sqrt([power $raw onoise_spectrum $frequency] / $input)}
}

# Gain from the amplifier's own input-referred noise to the output at one
# frequency, A / (1 + T), from the rows of the loop deck, whose A is read
# at the pins and T by the probe
proc noise::noise_gain {rows frequency} {
    set frequencies [lmap row $rows {lindex $row 0}]
    foreach column {a_mag t_mag t_phase} index {1 3 4} {
        set $column [at $frequencies [lmap row $rows {lindex $row $index}] $frequency]
    }
    set phase [expr {$t_phase * acos(-1) / 180}]
    set return [expr {hypot(1 + $t_mag * cos($phase), $t_mag * sin($phase))}]
    if {$a_mag <= 0 || $return <= 0} {
        error [format "the loop deck gives A = %g and |1 + T| = %g at %g Hz" $a_mag $return $frequency]
    }
    expr {$a_mag / $return}
}

# Refuse a run that wrote no noise for a device of the block
proc noise::require {devices powers} {
    foreach device $devices {
        if {![dict exists $powers [dict get $device vector]]} {
            error "ngspice wrote no noise of [dict get $device path]"
        }
    }
}

# Cell that an instance path below the top sits in
proc noise::cell {subckts top path} {
    set cell $top
    foreach instance $path {
        set target ""
        foreach words [dict get $subckts $cell lines] {
            if {[lindex $words 0] eq $instance} {
                set nodes {}
                foreach word [lrange $words 1 end] {
                    if {[string match *=* $word]} {
                        break
                    }
                    lappend nodes $word
                }
                set target [lindex $nodes end]
            }
        }
        if {![dict exists $subckts $target]} {
            break
        }
        set cell $target
    }
    return $cell
}

# Whether a noise device sits in the block, whose path begins with xdut
proc noise::in_block {device} {
    regexp {^[a-z]+\.xdut\.} $device
}

# Power of every class of the block, as class -> {thermal P flicker P},
# with the devices of no class in other, as cell -> {thermal P flicker P}
proc noise::group {powers found subckts} {
    set owners [dict create]
    set classes [dict create]
    dict for {class groups} $found {
        dict set classes $class [dict create thermal 0.0 flicker 0.0]
        dict for {side group} $groups {
            foreach device $group {
                dict set owners [dict get $device vector] $class
            }
        }
    }
    set other [dict create]
    dict for {device power} $powers {
        if {![in_block $device]} {
            continue
        }
        if {[dict exists $owners $device]} {
            set class [dict get $owners $device]
            foreach part {thermal flicker} {
                dict set classes $class $part [expr {[dict get $classes $class $part] + [dict get $power $part]}]
            }
        } else {
            set cell [cell $subckts boost_ota [lrange [split $device .] 2 end]]
            if {![dict exists $other $cell]} {
                dict set other $cell [dict create thermal 0.0 flicker 0.0]
            }
            foreach part {thermal flicker} {
                dict set other $cell $part [expr {[dict get $other $cell $part] + [dict get $power $part]}]
            }
        }
    }
    dict create classes $classes other $other
}

# Sum of both parts over the devices of the block, or over all devices
proc noise::total {powers {which block}} {
    set sum 0.0
    dict for {device power} $powers {
        if {$which eq "all" || [in_block $device]} {
            set sum [expr {$sum + [dict get $power thermal] + [dict get $power flicker]}]
        }
    }
    return $sum
}

# Sum of both parts over the groups
proc noise::grouped_total {grouped} {
    set sum 0.0
    foreach key {classes other} {
        dict for {name power} [dict get $grouped $key] {
            set sum [expr {$sum + [dict get $power thermal] + [dict get $power flicker]}]
        }
    }
    return $sum
}

# Run the noise analysis of the hold phase and group its devices, and the
# loop deck for the noise gain. Returns the noise gain, the gain from the
# series source, the grouped powers and the output power of the block and
# of everything at the frequency.
proc noise::measure {root netlist header folder} {
    variable frequency
    set sizes [operating::read_sizes [file join $root design boost_ota.sizes]]
    set subckts [operating::read_netlist $netlist]
    set devices [operating::block_devices $subckts]
    set found [operating::classify $devices]

    set deck [operating::deck [file join $root benches noise.spice] ".include $header" \
        [operating::deck_parameters $sizes] [list $netlist $operating::network] [control_lines]]
    set run [file join $folder noise]
    operating::run $run $deck
    set raw [read_raw [file join $run noise.raw]]
    set powers [powers $raw $frequency]

    # hold every device of the block to a spectrum
    require $devices $powers

    # check the groups and the devices against the output spectrum
    set grouped [group $powers $found $subckts]
    set block [total $powers]
    if {abs([grouped_total $grouped] - $block) > 1e-9 * $block} {
        error [format "the groups add up to %.6g V2/Hz, not the block's %.6g V2/Hz" [grouped_total $grouped] $block]
    }
    set everything [total $powers all]
    set output [power $raw onoise_spectrum $frequency]
    if {abs($everything - $output) > 1e-6 * $output} {
        error [format "the devices add up to %.6g V2/Hz, not the output spectrum's %.6g V2/Hz" $everything $output]
    }
    lassign [loop::run $root $netlist $header $folder] rows
    dict create gain [noise_gain $rows $frequency] series_gain [gain $raw $frequency] loop_rows $rows \
        grouped $grouped block $block everything $everything \
        devices [llength $devices] noisy [dict size $powers] found $found
}

# Sizer's input-referred noise at one corner, as a list of the prediction
# and a note. The prediction is empty where the file, the corner or the
# noise figures are missing. A file that cannot be read is an error.
proc noise::predictions {path corner} {
    variable predicted
    variable parts
    variable boosters
    if {![file exists $path]} {
        return [list {} "$path is missing"]
    }
    set corners {}
    if {[catch {source $path} message] || [catch {dict size $corners}]} {
        error "the corner predictions $path cannot be read: $message"
    }
    if {![dict exists $corners $corner]} {
        return [list {} "$path has no entry for $corner"]
    }
    set entry [dict get $corners $corner]
    if {[catch {dict size $entry}] || ![dict exists $entry main] || [catch {dict size [dict get $entry main]}]} {
        error "the entry for $corner in $path has no main figures"
    }
    set main [dict get $entry main]
    set keys [concat noise_total [lmap booster $boosters {string cat noise_ $booster}]]
    foreach class $predicted {
        foreach part $parts {
            lappend keys noise_${class}_$part
        }
    }
    set present 0
    foreach key $keys {
        incr present [dict exists $main $key]
    }
    if {$present == 0} {
        return [list {} "$path holds no noise figures for $corner"]
    }
    set prediction [dict create]
    foreach key $keys {
        if {![dict exists $main $key]} {
            error "the entry for $corner in $path has no $key"
        }
        set value [dict get $main $key]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value < 0} {
            error "the entry for $corner in $path gives $key as '$value'"
        }
        dict set prediction $key $value
    }
    list $prediction ""
}

# Input-referred density in nV/rtHz of an output power
proc noise::referred {power gain} {
    expr {sqrt($power) / $gain * 1e9}
}

# Table rows, each {name thermal flicker total} in nV/rtHz and the sizer's
# thermal, flicker and total where it predicts the class or booster
proc noise::rows {result prediction} {
    variable predicted
    variable boosters
    set gain [dict get $result gain]
    set grouped [dict get $result grouped]
    set rows {}

    # every class, the main ones beside the sizer's parts
    set counted {thermal 0.0 flicker 0.0}
    dict for {class power} [dict get $grouped classes] {
        set row [row $class $power $gain]
        if {$class in $predicted || [lindex [split $class .] 0] in $boosters} {
            set counted [add $counted $power]
        }
        if {$class in $predicted && [dict size $prediction] > 0} {
            foreach part {thermal flicker} {
                lappend row [expr {[dict get $prediction noise_${class}_$part] * 1e9}]
            }
            lappend row [expr {hypot([lindex $row end-1], [lindex $row end])}]
        }
        lappend rows $row
    }

    # each booster's classes together, beside the sizer's booster total
    foreach booster $boosters {
        set sum {thermal 0.0 flicker 0.0}
        dict for {class power} [dict get $grouped classes] {
            if {[string match $booster.* $class]} {
                set sum [add $sum $power]
            }
        }
        set row [row "$booster, all" $sum $gain]
        if {[dict size $prediction] > 0} {
            lappend row "" "" [expr {[dict get $prediction noise_$booster] * 1e9}]
        }
        lappend rows $row
    }

    # the devices of no class, then each cell of them
    set other {thermal 0.0 flicker 0.0}
    dict for {cell power} [dict get $grouped other] {
        set other [add $other $power]
    }
    lappend rows [row other $other $gain]
    dict for {cell power} [dict get $grouped other] {
        lappend rows [row "  $cell" $power $gain]
    }

    # everything that the sizer counts
    set row [row "[join $predicted {, }] and boosters" $counted $gain]
    if {[dict size $prediction] > 0} {
        lappend row "" "" [expr {[dict get $prediction noise_total] * 1e9}]
    }
    lappend rows $row
    return $rows
}

# Sum of two groups' parts
proc noise::add {sum power} {
    foreach part {thermal flicker} {
        dict set sum $part [expr {[dict get $sum $part] + [dict get $power $part]}]
    }
    return $sum
}

# One row of a group's input-referred thermal, flicker and total density
proc noise::row {name power gain} {
    set thermal [dict get $power thermal]
    set flicker [dict get $power flicker]
    list $name [referred $thermal $gain] [referred $flicker $gain] [referred [expr {$thermal + $flicker}] $gain]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            puts stderr "noise: $name is not set; signoff runs this bench"
            exit 2
        }
    }
    set corner $env(SIGNOFF_CORNER)
    if {[catch {
        lassign [noise::predictions [file join $root build sizing corners.tcl] $corner] prediction note
        set started [clock milliseconds]
        set result [noise::measure $root $env(SIGNOFF_NETLIST) $env(SIGNOFF_HEADER) $env(SIGNOFF_DIR)]
        set rows [noise::rows $result $prediction]
    } message]} {
        puts stderr "noise: $message"
        exit 1
    }

    # every class, thermal and flicker apart, beside the sizer
    puts [format "noise: %s, %d devices in the block, %d noise sources in the run, %.1f s" $corner \
        [dict get $result devices] [dict get $result noisy] [expr {([clock milliseconds] - $started) / 1e3}]]
    set gain [dict get $result gain]
    set series [dict get $result series_gain]
    puts [format "noise: at %g MHz the noise gain A / (1 + T) is %.4f and the gain from Vin in series with the gate %.4f" \
        [expr {$noise::frequency / 1e6}] $gain $series]
    if {$note ne ""} {
        puts "noise: no sizer prediction for $corner, as $note"
    }
    puts [format "%-32s %29s   %29s" "" "simulated" "sizer"]
    puts [format "%-32s %9s %9s %9s   %9s %9s %9s" "nV/rtHz at the input" thermal flicker total thermal flicker total]
    foreach row $rows {
        set cells [list [lindex $row 0]]
        foreach value [lrange $row 1 end] {
            if {$value eq ""} {
                lappend cells ""
            } else {
                lappend cells [format %.3f $value]
            }
        }
        while {[llength $cells] < 7} {
            lappend cells ""
        }
        puts [string trimright [format "%-32s %9s %9s %9s   %9s %9s %9s" {*}$cells]]
    }
    puts [format "noise: with the bench's switches and resistors, %.3f nV/rtHz" [noise::referred [dict get $result everything] $gain]]
    puts [format "noise: referred to Vin in series with the gate, which also drives the gate capacitance, %.3f nV/rtHz" \
        [noise::referred [dict get $result block] $series]]
    puts [format "noise_1mhz_nv = %.4f" [noise::referred [dict get $result block] $gain]]
}
