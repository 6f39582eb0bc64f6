#!/usr/bin/env tclsh
# Threshold mismatch constant of one device

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root design devices.tcl]
source [file join $root characterise common.tcl]

set samples 100
set seed 20261225
set current_density 0.5e-6

# Write the deck: instances at a fixed current, each drawing its own
# mismatch, at two lengths of the unit finger. The gate follows the drain
# 0.5 V closer to the source, which keeps a native device with a negative
# gate voltage in saturation. The seed is an option of the deck, because
# rndseed in .spiceinit left the draws changing from run to run.
proc write_mismatch_deck {path device sizes} {
    global devices samples current_density lib
    set polarity [dict get $devices $device polarity]
    set width [dict get $devices $device width]
    set current [expr {$current_density * $width}]
    set lines [list "* threshold mismatch of $device" ".options seed=$::seed" ".lib $lib tt_mm" "Vdd vdd 0 1.8"]
    set index 0
    foreach length $sizes {
        for {set sample 0} {$sample < $samples} {incr sample} {
            incr index
            lappend lines "E$index x$index 0 d$index 0 1"
            if {$polarity eq "p"} {
                lappend lines "X$index d$index g$index vdd vdd sky130_fd_pr__$device w=$width l=$length" \
                    "I$index d$index 0 $current" "Vs$index g$index x$index 0.5"
            } else {
                lappend lines "X$index d$index g$index 0 0 sky130_fd_pr__$device w=$width l=$length" \
                    "I$index vdd d$index $current" "Vs$index x$index g$index 0.5"
            }
        }
    }
    lappend lines ".control" "set filetype=ascii" "op" "write mismatch.raw" "quit" ".endc" ".end"
    write_file $path "[join $lines \n]\n"
}

# Standard deviation of a list
proc sigma {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ($count - 1))}
}

# Run the deck and write the constant for each length
proc mismatch {device} {
    global devices samples seed root current_density
    if {![dict exists $devices $device]} {
        error "unknown device $device; the devices are [join [dict keys $devices] {, }]"
    }
    set lengths [dict get $devices $device lengths]
    set sizes [list [lindex $lengths 0] [lindex $lengths end]]
    set width [dict get $devices $device width]
    set folder [file join $root build tables run ${device}_mismatch]
    file delete -force $folder
    file mkdir $folder [file join $::table_root $::kit $device]
    write_file [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset skywaterpdk\n"
    write_mismatch_deck [file join $folder mismatch.spice] $device $sizes

    puts "tables: $device mismatch, $samples samples at L = [join $sizes { and }] um"
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b mismatch.spice < /dev/null > mismatch.log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed on the mismatch deck: $message"
    }
    set op [read_raw [file join $folder mismatch.raw]]

    set polarity [dict get $devices $device polarity]
    set lines [list "# kit $::kit device $device corner tt_mm temp 27 w $width samples $samples seed $seed current_density $current_density" \
        "# columns l area sigma_vgs avt"]
    set index 0
    foreach length $sizes {
        set gates {}
        for {set sample 0} {$sample < $samples} {incr sample} {
            incr index
            set key "v(g$index)"
            if {![dict exists $op $key]} {
                set key "g$index"
            }
            if {![dict exists $op $key]} {
                error "no gate voltage of sample $index in the mismatch run"
            }
            lappend gates [dict get $op $key]
        }
        set area [expr {$width * $length}]
        set spread [sigma $gates]
        lappend lines [format "%.3f %.4g %.5g %.5g" $length $area $spread [expr {$spread * sqrt($area)}]]
        puts [format "tables: %s L = %.3f um: sigma(VGS) %.2f mV, A_VT %.2f mV um" \
            $device $length [expr {$spread * 1e3}] [expr {$spread * sqrt($area) * 1e3}]]
    }
    write_file [file join $::table_root $::kit $device avt.txt] "[join $lines \n]\n"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: mismatch.tcl DEVICE"
        exit 2
    }
    if {[catch {mismatch [lindex $argv 0]} message]} {
        puts stderr "tables: $message"
        exit 1
    }
}
