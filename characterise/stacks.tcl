#!/usr/bin/env tclsh
# Stacked finger tables of one device at one corner

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root design devices.tcl]
source [file join $root characterise common.tcl]
source [file join $root characterise tables.tcl]

# Digits of the sweep output, enough for the slopes taken from the current
set stack_digits 10

# Stacks of a device, as a dict of deck index and length, count and body
# bias
proc stack_list {device} {
    global stacks
    if {![dict exists $stacks $device]} {
        error "$device has no stacks; the devices with stacks are [join [dict keys $stacks] {, }]"
    }
    set list [dict create]
    set index 0
    dict for {length entry} [dict get $stacks $device] {
        foreach vsb [dict get $entry body_biases] {
            foreach count [dict get $entry counts] {
                incr index
                dict set list $index [list $length $count $vsb]
            }
        }
    }
    return $list
}

# Instance line of one finger of a stack, its body on the given node
proc stack_finger {name drain gate source body device length} {
    global devices
    set width [dict get $devices $device width]
    return "X$name $drain $gate $source $body sky130_fd_pr__$device w=$width l=$length [junction_parameters $width]"
}

# Node between finger j and the one below it; finger 1 is the top
proc stack_node {index finger count} {
    if {$finger == 0} {
        return t$index
    }
    if {$finger == $count} {
        return 0
    }
    return n${index}_$finger
}

# Write the deck: every stack of the device on one gate and one drain
# source, each through its own 0 V source that carries its current, and
# every body on a source of its body bias below the bottom source at node
# 0. The columns are mirrored for a p device as in the DC deck.
proc write_stack_deck {path device corner} {
    global devices temperatures vgs_stop vgs_step vds_fine vds_coarse lib stack_digits
    set sign [expr {[dict get $devices $device polarity] eq "p" ? -1 : 1}]
    set lines [list "* stacked fingers of $device at $corner" ".lib $lib $corner" "Vg g 0 0" "Vd d 0 0"]
    set saves [list "v(g)" "v(d)"]
    set list [stack_list $device]
    set bodies [dict create]
    dict for {index stack} $list {
        lassign $stack length count vsb
        if {![dict exists $bodies $vsb]} {
            set body b[dict size $bodies]
            dict set bodies $vsb $body
            lappend lines "V$body $body 0 [expr {-$sign * $vsb}]"
        }
        set body [dict get $bodies $vsb]
        lappend lines "Vs$index d t$index 0"
        lappend saves "vs$index#branch" "v(n${index}_1)"
        for {set finger 1} {$finger <= $count} {incr finger} {
            set name ${index}_$finger
            lappend lines [stack_finger $name [stack_node $index [expr {$finger - 1}] $count] g \
                [stack_node $index $finger $count] $body $device $length]
            foreach parameter {cgg cgso cgdo cgbo} {
                lappend saves [vector $name $device $parameter]
            }
        }
        foreach parameter {cgd cdd capbd vdsat} {
            lappend saves [vector ${index}_1 $device $parameter]
        }
    }
    foreach save $saves {
        lappend lines ".save $save"
    }

    lassign $vds_fine fine_start fine_stop fine_step
    lassign $vds_coarse coarse_start coarse_stop coarse_step
    set gate_sweep "Vg [expr {$sign * [dict get $devices $device vgs_start]}] [expr {$sign * $vgs_stop}] [expr {$sign * $vgs_step}]"
    set halves [list \
        fine "$gate_sweep Vd [expr {$sign * $fine_start}] [expr {$sign * $fine_stop}] [expr {$sign * $fine_step}]" \
        coarse "$gate_sweep Vd [expr {$sign * $coarse_start}] [expr {$sign * $coarse_stop}] [expr {$sign * $coarse_step}]"]

    set fold [expr {$sign < 0 ? "abs" : ""}]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=$stack_digits"
    foreach temperature $temperatures {
        lappend lines "option temp=$temperature"
        foreach {half arguments} $halves {
            lappend lines "dc $arguments"
            dict for {index stack} $list {
                lassign $stack length count
                set top [model ${index}_1 $device]
                lappend lines "let t_vgs = $sign * v(g)" "let t_vds = $sign * v(d)" \
                    "let t_id = $sign * vs$index#branch" "let t_cgg = 0"
                for {set finger 1} {$finger <= $count} {incr finger} {
                    set m [model ${index}_$finger $device]
                    lappend lines "let t_cgg = t_cgg + $m\[cgg\] + $m\[cgso\] + $m\[cgdo\] + $m\[cgbo\]"
                }
                lappend lines \
                    "let t_cgd = $top\[cgdo\] - $top\[cgd\]" \
                    "let t_cdd = $top\[cdd\] + $top\[capbd\] + $top\[cgdo\]" \
                    "let t_vdsat = t_vds - $sign * (v(d) - v(n${index}_1)) + ${fold}($top\[vdsat\])" \
                    "wrdata stack_${temperature}_${index}_$half.txt t_vgs t_vds t_id t_cgg t_cgd t_cdd t_vdsat"
            }
        }
    }
    lappend lines "quit" ".endc" ".end"
    write_file $path "[join $lines \n]\n"
    return $list
}

# Weights of the slope at every point of a sampled curve, from the
# parabola through the point and its two neighbours, or through the first
# or last three at either end. The axis may be unevenly spaced.
proc slope_weights {axis} {
    set count [llength $axis]
    if {$count < 3} {
        error "slopes need three or more points, not $count"
    }
    set weights {}
    for {set i 0} {$i < $count} {incr i} {
        set first [expr {min(max($i - 1, 0), $count - 3)}]
        lassign [lrange $axis $first [expr {$first + 2}]] a b c
        set x [lindex $axis $i]
        lappend weights [list $first \
            [expr {(2 * $x - $b - $c) / (($a - $b) * ($a - $c))}] \
            [expr {(2 * $x - $a - $c) / (($b - $a) * ($b - $c))}] \
            [expr {(2 * $x - $a - $b) / (($c - $a) * ($c - $b))}]]
    }
    return $weights
}

# Slopes of values sampled on the axis of a set of weights
proc slopes {weights values} {
    if {[llength $values] != [llength $weights]} {
        error "[llength $values] values on an axis of [llength $weights] points"
    }
    set result {}
    foreach weight $weights {
        lassign $weight first wa wb wc
        lassign [lrange $values $first $first+2] fa fb fc
        lappend result [expr {$wa * $fa + $wb * $fb + $wc * $fc}]
    }
    return $result
}

# Values of one stack at one temperature, both halves of the sweep in
# order, vds outer and vgs inner. A half that is short of its sweep, a row
# off the sweep's voltages and any value that is not a number are refused.
proc stack_values {folder device temperature index} {
    global devices vgs_stop vgs_step vds_fine vds_coarse
    set gates [sweep [dict get $devices $device vgs_start] $vgs_stop $vgs_step]
    set values {}
    foreach half {fine coarse} drains [list [sweep {*}$vds_fine] [sweep {*}$vds_coarse]] {
        set path [file join $folder stack_${temperature}_${index}_$half.txt]
        if {![file exists $path]} {
            error "ngspice wrote no $path"
        }
        set rows [lrange [split [string trim [read_file $path]] \n] 1 end]
        set expected [expr {[llength $gates] * [llength $drains]}]
        if {[llength $rows] != $expected} {
            error "$path holds [llength $rows] rows, not the $expected of its sweep"
        }

        # Find a word, nan or inf in one search of the whole sweep
        set number [lsearch -regexp $rows {[^-+0-9.eE \t]}]
        if {$number >= 0} {
            error "$path line [expr {$number + 2}] is garbled: '[lindex $rows $number]'"
        }
        set number 1
        foreach vds $drains {
            foreach vgs $gates {
                set row [lindex $rows [expr {$number - 1}]]
                incr number
                if {[llength $row] != 8} {
                    error "$path line $number is garbled: '$row'"
                }
                lassign $row - row_vgs row_vds
                if {abs($row_vgs - $vgs) > 1e-6 || abs($row_vds - $vds) > 1e-6} {
                    error "$path line $number is at VGS = $row_vgs V, VDS = $row_vds V, not $vgs V, $vds V"
                }
                lappend values [list $vgs $vds {*}[lrange $row 3 end]]
            }
        }
    }
    list $gates [concat [sweep {*}$vds_fine] [sweep {*}$vds_coarse]] $values
}

# Table of one stack at one temperature. gm and gds are the slopes of the
# swept current: gm along VGS in the logarithm of the current, which is
# nearly straight in weak inversion, and gds along VDS in the current
# itself, which is nearly a parabola in triode. A current that is not
# positive is refused, because it has no logarithm.
proc stack_table {folder device corner temperature index length count vsb} {
    global devices kit
    lassign [stack_values $folder $device $temperature $index] gates drains values
    set gate_count [llength $gates]
    set currents {}
    foreach row $values {
        set id [lindex $row 2]
        if {$id <= 0} {
            error [format "stack %d of %s at %d C carries %s A at VGS = %s V, VDS = %s V" \
                $count $device $temperature $id [lindex $row 0] [lindex $row 1]]
        }
        lappend currents $id
    }

    # Take gm along each drain voltage, gds along each gate voltage
    set gate_weights [slope_weights $gates]
    set drain_weights [slope_weights $drains]
    set gm {}
    for {set column 0} {$column < [llength $drains]} {incr column} {
        set start [expr {$column * $gate_count}]
        set slice [lrange $currents $start [expr {$start + $gate_count - 1}]]
        foreach id $slice slope [slopes $gate_weights [lmap id $slice {expr {log($id)}}]] {
            lappend gm [expr {$id * $slope}]
        }
    }
    set gds [lrepeat [llength $currents] 0]
    for {set row 0} {$row < $gate_count} {incr row} {
        set slice {}
        for {set column 0} {$column < [llength $drains]} {incr column} {
            lappend slice [lindex $currents [expr {$column * $gate_count + $row}]]
        }
        set column 0
        foreach slope [slopes $drain_weights $slice] {
            lset gds [expr {$column * $gate_count + $row}] $slope
            incr column
        }
    }

    set header [list kit $kit device $device corner $corner temp $temperature l $length \
        w [dict get $devices $device width] vsb $vsb stack $count]
    set lines [list "# [join $header]" "# columns [join $::stack_columns]"]
    foreach row $values g $gm d $gds {
        lassign $row vgs vds id cgg cgd cdd vdsat
        lappend lines [format "%s %s %.6g %.6g %.6g %.6g %.6g %.6g %.6g" $vgs $vds $id $g $d $cgg $cgd $cdd $vdsat]
    }
    return "[join $lines \n]\n"
}

# One device and corner: the deck of every stack, then its tables
proc characterise_stacks {device corner} {
    global devices temperatures root
    check_device_corner $device $corner
    stack_list $device
    set folder [file join $root build tables run stacks_${device}_$corner]
    set target [stack_folder $device $corner]
    file delete -force $folder $target
    file mkdir $folder $target
    write_file [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset skywaterpdk\n"

    puts "tables: $device $corner stack sweep"
    set list [write_stack_deck [file join $folder stacks.spice] $device $corner]
    run_in $folder stacks.spice
    foreach temperature $temperatures {
        dict for {index stack} $list {
            lassign $stack length count vsb
            write_gzip [stack_table_path $device $corner $temperature $length $count $vsb] \
                [stack_table $folder $device $corner $temperature $index $length $count $vsb]
        }
    }

    # Keep the deck and log of the run, not its raw output
    foreach path [glob -nocomplain -directory $folder *.txt] {
        file delete $path
    }
    write_file [file join $target done] "$device $corner stacks\n"
    puts "tables: $device $corner stacks done"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: stacks.tcl DEVICE CORNER"
        exit 2
    }
    if {[catch {characterise_stacks {*}$argv} message]} {
        puts stderr "tables: $message"
        exit 1
    }
}
