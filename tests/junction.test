# Junctions as drawn

source [file join $root sizer gmid.tcl]
gmid::use_tables [file join $root build tables]

# Junction parameters of every device line of a netlist, keyed by drain net
proc junction_lines {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set found [dict create]
    foreach line [split [read_file $path] \n] {
        if {![regexp {^X\S+\s+(\S+)\s} $line -> drain]} {
            continue
        }
        set values [dict create]
        foreach key {ad as pd ps} {
            if {![regexp -nocase "\\m$key=(\[-+0-9.eE\]+)" $line -> value]} {
                error "$path: no $key in '$line'"
            }
            dict set values $key $value
        }
        dict lappend found $drain $values
    }
    return $found
}

# Largest difference in percent between the written and the extracted
# junctions of the fingers on the given drains
proc junction_spread {written extracted drains} {
    set worst 0.0
    foreach drain $drains {
        if {![dict exists $written $drain] || ![dict exists $extracted $drain]} {
            error "no finger on $drain in both netlists"
        }
        foreach mine [dict get $written $drain] {
            foreach theirs [dict get $extracted $drain] {
                foreach key {ad as pd ps} {
                    set a [dict get $mine $key]
                    set b [dict get $theirs $key]
                    set worst [expr {max($worst, 100.0 * abs($a - $b) / $b)}]
                }
            }
        }
    }
    return $worst
}

# Extract the built pair
puts "tests: extracting the built input_pair"
lassign [extract_cell input_pair] extract_status extract_output
set extracted_pair [file join $root build extracted input_pair.spice]

# Each drawn cell and the drains of its own fingers. Dummies sit on vdd and
# are left out.
set junction_cells {input_pair {dp dn}}
dict for {junction_cell junction_drains} $junction_cells {
    test junction-$junction_cell "the written junctions of $junction_cell match its extraction within 1%" -body {
        if {$extract_status != 0} {
            error "signoff extract failed: $extract_output"
        }
        set written [junction_lines [file join $root netlist $junction_cell.spice]]
        set extracted [junction_lines [file join $root build extracted $junction_cell.spice]]
        expr {[junction_spread $written $extracted $junction_drains] <= 1.0}
    } -result 1
}

# Drain capacitance of one finger by AC current into its drain at 1 MHz,
# every other terminal held. The p finger is mirrored as in the tables.
proc junction_drain_cap {device corner temperature length vgs vds} {
    set folder [file join $::root build tests junction ${device}_$corner]
    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset skywaterpdk\n"
    set sign [expr {[dict get $::devices $device polarity] eq "p" ? -1 : 1}]
    set width [dict get $::devices $device width]
    set lines [list "* drain capacitance of one $device finger" ".lib $::lib $corner" ".temp $temperature" \
        "Vg g 0 [expr {$sign * $vgs}]" "Vd d 0 [expr {$sign * $vds}] ac 1" \
        "X1 d g 0 0 sky130_fd_pr__$device w=$width l=$length [junction_parameters $width]" \
        ".control" "ac lin 1 1e6 1e6" "let cdd = abs(imag(i(Vd))) / (2 * pi * 1e6)" \
        "print cdd" "quit" ".endc" ".end"]
    write_file [file join $folder drain.spice] "[join $lines \n]\n"
    set status [catch {exec ngspice -b [file join $folder drain.spice] < /dev/null 2>@1} output]
    if {$status || ![regexp {cdd\s*=\s*([-+0-9.eE]+)} $output -> value]} {
        error "ngspice gave no drain capacitance: $output"
    }
    return $value
}

# The tables' drain capacitance against the direct run, off and in saturation
foreach {junction_device junction_vgs} {pfet_01v8_lvt 0.0 pfet_01v8_lvt 0.6 nfet_01v8_lvt 0.6} {
    test junction-cdd-$junction_device-$junction_vgs \
        "the tables' drain capacitance of a $junction_device finger at VGS $junction_vgs V is within 5% of an AC run" -body {
        set length [lindex [dict get $::devices $junction_device lengths] 0]
        set point [gmid::lookup sky130 $junction_device tt 27 $length 0.9 0.0 vgs $junction_vgs]
        set table [expr {[dict get $point cdd_w] * [dict get $::devices $junction_device width]}]
        set direct [junction_drain_cap $junction_device tt 27 $length $junction_vgs 0.9]
        puts [format "tests: %s VGS %.1f V: tables %.3f fF, AC run %.3f fF" $junction_device $junction_vgs \
            [expr {$table * 1e15}] [expr {$direct * 1e15}]]
        expr {abs($table - $direct) <= 0.05 * $direct}
    } -result 1
}
