# Second simulation of the stack lookup

set stack_root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $stack_root tests cases second_simulation.tcl]

# Limits in percent of the simulated value, and of vdsat in V
set stack_limits {id 3 gm 3 gds 5}
set stack_vdsat_limit 0.003

# Read the points into a dict keyed by device, corner and temperature
proc stack_points {path} {
    set points [dict create]
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || ($count != 7 && $count != 8)} {
            error "$path line $number: device corner temp L count vgs vds and an optional vsb expected, got '$line'"
        }
        lassign $line device corner temperature length fingers vgs vds vsb
        if {$count == 7} {
            set vsb 0.0
        }
        foreach value [list $temperature $length $vgs $vds $vsb] {
            if {![string is double -strict $value]} {
                error "$path line $number: '$value' is not a number"
            }
        }
        if {![string is integer -strict $fingers] || $fingers < 2} {
            error "$path line $number: '$fingers' is not a count of two or more fingers"
        }
        dict lappend points [list $device $corner $temperature] [list $length $fingers $vgs $vds $vsb]
    }
    if {[dict size $points] == 0} {
        error "$path holds no points"
    }
    return $points
}

# Write one deck holding every point of a device, corner and temperature.
# Each point is drawn twice, with the AC source on the gate of the first
# copy and on the drain of the second. A copy is a stack of unit fingers,
# top finger first, every body on one node held VSB below the bottom
# source, node 0 (above it for the pfet), and its current through a 0 V
# source at the top drain.
proc stack_write_deck {path device corner temperature points} {
    global devices lib
    set width [dict get $devices $device width]
    set sign [expr {[dict get $devices $device polarity] eq "p" ? -1 : 1}]
    set lines [list "* stacks of $device at $corner, $temperature C" ".lib $lib $corner" ".temp $temperature"]
    set index 0
    foreach point $points {
        lassign $point length fingers vgs vds vsb
        incr index
        foreach copy {a b} gate_ac {" ac 1" ""} drain_ac {"" " ac 1"} {
            set name $index$copy
            lappend lines "Vg$name g$name 0 dc [expr {$sign * $vgs}]$gate_ac" \
                "Vd$name d$name 0 dc [expr {$sign * $vds}]$drain_ac" \
                "Vb$name b$name 0 dc [expr {-$sign * $vsb}]" \
                "Vs$name d$name t$name 0"
            for {set finger 1} {$finger <= $fingers} {incr finger} {
                set drain [expr {$finger == 1 ? "t$name" : "n${name}_[expr {$finger - 1}]"}]
                set source [expr {$finger == $fingers ? "0" : "n${name}_$finger"}]
                lappend lines "X${name}_$finger $drain g$name $source b$name sky130_fd_pr__$device w=$width l=$length [junction_parameters $width]"
            }
        }
    }

    # Take gm and gds from the AC currents at 1 Hz, then copy them beside
    # the operating point as plain vectors, so that the raw file is real
    set fold [expr {$sign < 0 ? "abs" : ""}]
    lappend lines ".control" "set filetype=ascii" "ac lin 1 1 1" "op"
    set names {}
    for {set i 1} {$i <= $index} {incr i} {
        set top "@m.x${i}a_1.msky130_fd_pr__$device"
        lappend lines \
            "let id_$i = $sign * vs${i}a#branch" \
            "let gm_$i = real(ac1.vs${i}a#branch)" \
            "let gds_$i = real(ac1.vs${i}b#branch)" \
            "let vds_outer_$i = $sign * (v(t${i}a) - v(n${i}a_1))" \
            "let vdsat_outer_$i = ${fold}($top\[vdsat\])"
        lappend names id_$i gm_$i gds_$i vds_outer_$i vdsat_outer_$i
    }
    lappend lines "settype notype [join $names]" "write op.raw [join $names]" "quit" ".endc" ".end"
    write_file $path "[join $lines \n]\n"
}

# Simulate the points of one device, corner and temperature
proc stack_simulate {device corner temperature points} {
    set folder [file join $::stack_root build tests stack_simulation ${device}_${corner}_$temperature]
    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset skywaterpdk\n"
    stack_write_deck [file join $folder stacks.spice] $device $corner $temperature $points
    second_run $folder stacks.spice

    set path [file join $folder op.raw]
    set raw [read_raw $path]
    set results {}
    for {set i 1} {$i <= [llength $points]} {incr i} {
        set result [dict create]
        foreach quantity {id gm gds vds_outer vdsat_outer} {
            dict set result $quantity [second_value $raw ${quantity}_$i $path]
        }
        lappend results $result
    }
    return $results
}

# Deviations of one looked-up point from its simulation, as printed
# fields and the limits that were broken
proc stack_compare {where vds looked simulated} {
    set fields {}
    set failures {}
    foreach quantity {id gm gds} {
        set expected [dict get $simulated $quantity]
        set deviation [expr {100.0 * ([dict get $looked $quantity] - $expected) / $expected}]
        lappend fields [format "%s %+.2f%%" $quantity $deviation]
        if {abs($deviation) > [dict get $::stack_limits $quantity]} {
            lappend failures [format "%s: %s off by %+.2f%%, limit %s%%" \
                $where $quantity $deviation [dict get $::stack_limits $quantity]]
        }
    }

    # Check that the table's vdsat puts the top finger at its own vdsat
    set vdsat [expr {$vds - [dict get $simulated vds_outer] + [dict get $simulated vdsat_outer]}]
    set difference [expr {[dict get $looked vdsat] - $vdsat}]
    lappend fields [format "vdsat %.4f V against %.4f V (top finger VDS %.4f V, vdsat %.4f V)" \
        [dict get $looked vdsat] $vdsat [dict get $simulated vds_outer] [dict get $simulated vdsat_outer]]
    if {abs($difference) > $::stack_vdsat_limit} {
        lappend failures [format "%s: vdsat off by %+.4f V, limit %s V" $where $difference $::stack_vdsat_limit]
    }
    list $fields $failures
}

# Compare every point of one device, corner and temperature, printing each
# point as it goes, and return the limits that were broken
proc stack_check {device corner temperature points} {
    set simulated [stack_simulate $device $corner $temperature $points]
    set failures {}
    foreach point $points result $simulated {
        lassign $point length fingers vgs vds vsb
        set looked [gmid::stack_lookup sky130 $device $corner $temperature $length $fingers $vds vgs $vgs $vsb]
        set where [format "L %s k %s VGS %s VDS %s VSB %s" $length $fingers $vgs $vds $vsb]
        lassign [stack_compare $where $vds $looked $result] fields broken
        lappend failures {*}$broken
        puts [format "tests: %s %s %s C %s gm/ID %.1f: %s" $device $corner $temperature $where \
            [expr {[dict get $result gm] / [dict get $result id]}] [join $fields {, }]]
    }
    return $failures
}
