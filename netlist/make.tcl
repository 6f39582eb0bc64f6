#!/usr/bin/env tclsh
# Netlist writer

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root design devices.tcl]

set sizes_path [file join $root design boost_ota.sizes]
set out [file join $root netlist]
foreach {option value} $argv {
    switch -- $option {
        -sizes { set sizes_path $value }
        -out { set out $value }
        default {
            puts stderr "usage: make.tcl ?-sizes FILE? ?-out FOLDER?"
            exit 2
        }
    }
}

set header "* Written by netlist/make.tcl from design/boost_ota.sizes; edit that, not this file."

proc write_netlist {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    puts "netlist: wrote [file tail $path]"
}

# Read the sizes file, refusing a missing or garbled one
proc read_sizes {path} {
    if {![file exists $path]} {
        error "$path is missing; make size writes it"
    }
    set sizes {}
    if {[catch {source $path} message] || [catch {dict size $sizes}]} {
        error "$path cannot be read: $message"
    }
    return $sizes
}

# Entry of one device class, checked for a kit device, a length and a
# whole number of fingers
proc device_entry {sizes path args} {
    set label [join $args " "]
    if {![dict exists $sizes {*}$args]} {
        error "$path has no $label entry"
    }
    set entry [dict get $sizes {*}$args]
    if {[catch {dict size $entry}]} {
        error "the $label entry of $path is garbled: '$entry'"
    }
    foreach key {device length fingers} {
        if {![dict exists $entry $key]} {
            error "the $label entry of $path has no $key"
        }
    }
    if {![dict exists $::devices [dict get $entry device]]} {
        error "the $label entry of $path names an unknown device '[dict get $entry device]'"
    }
    set length [dict get $entry length]
    set fingers [dict get $entry fingers]
    if {![string is double -strict $length] || $length <= 0} {
        error "the $label entry of $path has a garbled length '$length'"
    }
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "the $label entry of $path has a garbled finger count '$fingers'"
    }
    return $entry
}

# Cc of one booster, checked for a positive width and length
proc cc_entry {sizes path name} {
    if {![dict exists $sizes $name cc]} {
        error "$path has no cc entry for $name"
    }
    set entry [dict get $sizes $name cc]
    if {[catch {dict size $entry}] || ![dict exists $entry width] || ![dict exists $entry length]} {
        error "the cc entry of $name in $path is garbled: '$entry'"
    }
    foreach key {width length} {
        set value [dict get $entry $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "the cc entry of $name in $path has a garbled $key '$value'"
        }
    }
    return $entry
}

# Instance lines of one class, one unit finger each, with the source and
# drain areas of the finger that the tables were swept with
proc fingers {prefix entry drain gate source body} {
    set device [dict get $entry device]
    set unit [dict get $::devices $device width]
    set area [format %.4g [expr {$unit * $::diffusion_length}]]
    set perimeter [format %.4g [expr {$unit + 2 * $::diffusion_length}]]
    set lines {}
    for {set i 0} {$i < [dict get $entry fingers]} {incr i} {
        lappend lines "X$prefix$i $drain $gate $source $body sky130_fd_pr__$device w=$unit l=[dict get $entry length] ad=$area as=$area pd=$perimeter ps=$perimeter"
    }
    return $lines
}

# Booster netlist. booster_p has p-channel inputs, a tail from vdd and
# n-channel folds; booster_n is its mirror image. outp falls when inp
# rises, and drives the cascode whose source is inp.
proc booster_netlist {sizes path name} {
    global header
    foreach role {tail input reference fold cascode load} {
        set $role [device_entry $sizes $path $name $role]
    }
    set cc [cc_entry $sizes $path $name]
    if {$name eq "booster_p"} {
        lassign {vdd vss} rail far
    } else {
        lassign {vss vdd} rail far
    }
    set lines [list "* $name" $header ".subckt $name inp inn outp outn ref vtail vfold vcas vload vdd vss"]
    lappend lines "* tail"
    lappend lines {*}[fingers T $tail tail vtail $rail $rail]
    lappend lines "* inputs and the reference of the common-mode loop"
    lappend lines {*}[fingers IP $input yp inp tail $rail]
    lappend lines {*}[fingers IN $input yn inn tail $rail]
    lappend lines {*}[fingers R $reference $far ref tail $rail]
    lappend lines "* folds"
    lappend lines {*}[fingers FP $fold yp vfold $far $far]
    lappend lines {*}[fingers FN $fold yn vfold $far $far]
    lappend lines "* cascodes"
    lappend lines {*}[fingers CP $cascode outp vcas yp $far]
    lappend lines {*}[fingers CN $cascode outn vcas yn $far]
    lappend lines "* loads"
    lappend lines {*}[fingers LP $load outp vload $rail $rail]
    lappend lines {*}[fingers LN $load outn vload $rail $rail]
    lappend lines "* Cc, top plate on the output"
    set plate "w=[dict get $cc width] l=[dict get $cc length]"
    lappend lines "XCCP outp vss sky130_fd_pr__cap_mim_m3_1 $plate" "XCCN outn vss sky130_fd_pr__cap_mim_m3_1 $plate"
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

# One class of main devices as a four-terminal cell, for benches that load
# a block with the main amplifier's own devices
proc class_netlist {sizes path names} {
    global header
    set lines [list "* main amplifier device classes" $header]
    foreach name $names {
        set entry [device_entry $sizes $path $name]
        lappend lines ".subckt main_$name d g s b" {*}[fingers M $entry d g s b] ".ends main_$name"
    }
    return "[join $lines \n]\n"
}

if {[catch {
    set sizes [read_sizes $sizes_path]
    set pair [device_entry $sizes $sizes_path pair]
    set finger_width [dict get $devices pfet_01v8_lvt width]
    set finger_length [dict get $pair length]
    set fingers_per_side [dict get $pair fingers]

    # Input pair, one instance a finger. Dummies are left out, because LVS
    # drops them as shorted devices.
    set lines [list "* input_pair" $header ".subckt input_pair inp inn dp dn tail vdd vss"]
    set device sky130_fd_pr__pfet_01v8_lvt
    set size "W=$finger_width L=$finger_length"
    for {set i 0} {$i < $fingers_per_side} {incr i} {
        lappend lines "XA$i dp inp tail vdd $device $size"
    }
    for {set i 0} {$i < $fingers_per_side} {incr i} {
        lappend lines "XB$i dn inn tail vdd $device $size"
    }
    lappend lines ".ends input_pair"
    set texts [dict create input_pair.spice "[join $lines \n]\n"]

    # Guard segments carry one net and no device
    foreach {kind net} {n vdd p vss} {
        set lines [list "* guard_segment_$kind" $header ".subckt guard_segment_$kind $net" ".ends guard_segment_$kind"]
        dict set texts guard_segment_$kind.spice "[join $lines \n]\n"
    }

    # Boosters and the main device classes
    foreach name {booster_p booster_n} {
        dict set texts $name.spice [booster_netlist $sizes $sizes_path $name]
    }
    dict set texts main_devices.spice [class_netlist $sizes $sizes_path {pair sink ncas pcas source}]
} message]} {
    puts stderr "netlist: $message"
    exit 1
}

# Write only once every netlist is typed, so a refused entry leaves none
file mkdir $out
dict for {name text} $texts {
    write_netlist [file join $out $name] $text
}
