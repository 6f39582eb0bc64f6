# Second simulation of the gm/ID lookup

set second_root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $second_root sizer gmid.tcl]

# Limits in percent of the simulated value
set second_limits {id 3 gm 3 gds 5 thermal 5 flicker 5 total 5}
set second_quantities {id gm gds thermal flicker total}

# Read the points into a dict keyed by device, corner and temperature
proc second_points {path} {
    set points [dict create]
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 7} {
            error "$path line $number: device corner temp L vgs vds vsb expected, got '$line'"
        }
        lassign $line device corner temperature length vgs vds vsb
        foreach value [list $temperature $length $vgs $vds $vsb] {
            if {![string is double -strict $value]} {
                error "$path line $number: '$value' is not a number"
            }
        }
        dict lappend points [list $device $corner $temperature] [list $length $vgs $vds $vsb]
    }
    if {[dict size $points] == 0} {
        error "$path holds no points"
    }
    return $points
}

# Write one deck holding every point of a device, corner and temperature.
# Each instance has its own sources, and its drain current is copied into
# the shared noiseless 1 Ohm load, as in the characteriser.
proc second_write_deck {path device corner temperature points} {
    global devices lib noise_frequency
    set width [dict get $devices $device width]
    set sign [expr {[dict get $devices $device polarity] eq "p" ? -1 : 1}]
    set lines [list "* second simulation of $device at $corner, $temperature C" ".lib $lib $corner" \
        ".temp $temperature" "Vin in 0 0 ac 1" "Rin in 0 1" "Rout out 0 1 noisy=0"]
    set index 0
    foreach point $points {
        lassign $point length vgs vds vsb
        incr index
        lappend lines \
            "Vg$index g$index 0 [expr {$sign * $vgs}]" \
            "Vd$index d$index 0 [expr {$sign * $vds}]" \
            "Vb$index b$index 0 [expr {-$sign * $vsb}]" \
            "Vs$index d$index x$index 0" \
            "X$index x$index g$index 0 b$index sky130_fd_pr__$device w=$width l=$length [junction_parameters $width]" \
            "F$index out 0 Vs$index 1"
    }

    # Copy the operating point into plain vectors, so that the raw file
    # holds one named value for each
    lappend lines ".control" "set filetype=ascii" "op"
    set names {}
    for {set i 1} {$i <= $index} {incr i} {
        set instance "@m.x$i.msky130_fd_pr__$device"
        lappend lines "let id_$i = abs($instance\[id\])" "let gm_$i = $instance\[gm\]" "let gds_$i = $instance\[gds\]"
        lappend names id_$i gm_$i gds_$i
    }
    lappend lines "write op.raw [join $names]" \
        "noise v(out) Vin lin 1 $noise_frequency $noise_frequency 1" "setplot noise1" "write noise.raw" \
        "quit" ".endc" ".end"
    write_file $path "[join $lines \n]\n"
}

# Run ngspice in its folder and fail on any error or warning it prints
proc second_run {folder deck} {
    set log [file join $folder [file rootname $deck].log]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b $deck < /dev/null > $log 2>@1} message]
    } finally {
        cd $here
    }
    if {$status} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    foreach line [split [read_file $log] \n] {
        if {[regexp -nocase {error|fatal|warning|could not find|no such vector|singular matrix|timestep too small} $line]} {
            error "ngspice reported '[string trim $line]' on $deck (see $log)"
        }
    }
}

# One positive number from a raw file
proc second_value {raw name path} {
    if {![dict exists $raw $name]} {
        error "$path has no $name"
    }
    set value [dict get $raw $name]
    if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
        error "$path has $name = '$value', not a positive number"
    }
    return $value
}

# Simulate the points of one device, corner and temperature
proc second_simulate {device corner temperature points} {
    set folder [file join $::second_root build tests second_simulation ${device}_${corner}_$temperature]
    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset skywaterpdk\n"
    second_write_deck [file join $folder second.spice] $device $corner $temperature $points
    second_run $folder second.spice

    set op_path [file join $folder op.raw]
    set noise_path [file join $folder noise.raw]
    set op [read_raw $op_path]
    set noise [read_raw $noise_path]
    set results {}
    for {set i 1} {$i <= [llength $points]} {incr i} {
        set result [dict create]
        foreach quantity {id gm gds} {
            dict set result $quantity [second_value $op ${quantity}_$i $op_path]
        }

        # Square the noise contributions, which are in V/sqrt(Hz) across 1 Ohm
        set model "onoise.m.x$i.msky130_fd_pr__$device"
        set total [expr {[second_value $noise $model $noise_path] ** 2}]
        set flicker [expr {[second_value $noise $model.1overf $noise_path] ** 2}]
        dict set result thermal [expr {$total - $flicker}]
        dict set result flicker $flicker
        dict set result total $total
        lappend results $result
    }
    return $results
}

# Look up one point, scaled to the unit finger
proc second_lookup {device corner temperature point} {
    lassign $point length vgs vds vsb
    set width [dict get $::devices $device width]
    set found [gmid::lookup sky130 $device $corner $temperature $length $vds $vsb vgs $vgs]
    set id [expr {[dict get $found id_w] * $width}]
    set thermal [expr {[dict get $found thermal_w] * $width}]
    set flicker [expr {[dict get $found flicker_w] * $width}]
    dict create id $id gm [expr {[dict get $found gm_id] * $id}] gds [expr {[dict get $found gds_id] * $id}] \
        thermal $thermal flicker $flicker total [expr {$thermal + $flicker}]
}

# Deviation of the lookup from the simulation in percent
proc second_deviations {looked simulated} {
    set deviations [dict create]
    foreach quantity $::second_quantities {
        set expected [dict get $simulated $quantity]
        dict set deviations $quantity [expr {100.0 * ([dict get $looked $quantity] - $expected) / $expected}]
    }
    return $deviations
}

# Compare every point of one device, corner and temperature, printing each
# point as it goes, and return the limits that were broken
proc second_check {device corner temperature points} {
    set simulated [second_simulate $device $corner $temperature $points]
    set failures {}
    foreach point $points result $simulated {
        lassign $point length vgs vds vsb
        set deviations [second_deviations [second_lookup $device $corner $temperature $point] $result]
        set worst id
        set fields {}
        foreach quantity $::second_quantities {
            set deviation [dict get $deviations $quantity]
            lappend fields [format "%s %+.2f%%" $quantity $deviation]
            if {abs($deviation) > abs([dict get $deviations $worst])} {
                set worst $quantity
            }
            if {abs($deviation) > [dict get $::second_limits $quantity]} {
                lappend failures [format "L %s VGS %s VDS %s VSB %s: %s off by %+.2f%%, limit %s%%" \
                    $length $vgs $vds $vsb $quantity $deviation [dict get $::second_limits $quantity]]
            }
        }
        puts [format "tests: %s %s %s C L %s VGS %s VDS %s VSB %s gm/ID %.1f: %s, worst %s" \
            $device $corner $temperature $length $vgs $vds $vsb \
            [expr {[dict get $result gm] / [dict get $result id]}] [join $fields {, }] $worst]
    }
    return $failures
}
