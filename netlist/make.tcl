#!/usr/bin/env tclsh
# Netlist writer

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root design input_pair.tcl]

set header "* Written by netlist/make.tcl from design/input_pair.tcl and design/boost_ota.sizes; edit those, not this file."

proc write_netlist {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    puts "netlist: wrote [file tail $path]"
}

# Input pair, one instance a finger. Dummies are left out, because LVS drops
# them as shorted devices.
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
write_netlist [file join $root netlist input_pair.spice] "[join $lines \n]\n"

# Guard segments carry one net and no device
foreach {kind net} {n vdd p vss} {
    set lines [list "* guard_segment_$kind" $header ".subckt guard_segment_$kind $net" ".ends guard_segment_$kind"]
    write_netlist [file join $root netlist guard_segment_$kind.spice] "[join $lines \n]\n"
}
