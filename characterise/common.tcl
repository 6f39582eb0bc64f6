# Table format shared by the characteriser and the lookup

set lib [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
    sky130A libs.tech combined sky130.lib.spice]

# Operating-point parameters saved by the DC deck, in wrdata order
set dc_parameters {id gm gds gmbs cgg cgs cgd cdd capbd cgso cgdo cgbo vth vdsat}

# Columns of a DC table. Voltages and currents are magnitudes, cgs and cgd
# are positive, and cdd includes the drain junction.
set table_columns {vgs vds id gm gds gmb cgg cgs cgd cdd vth vdsat}

# Columns of a noise table, both densities of the drain current in A^2/Hz
set noise_columns {vgs vds id gm gds gmb thermal flicker}

# Columns of a stack table. The current and conductances are those of the
# whole stack, cgg is summed over every finger, and cgd and cdd are the top
# finger's. vdsat is the stack's drain voltage at which the top finger
# reaches its own vdsat.
set stack_columns {vgs vds id gm gds cgg cgd cdd vdsat}

# Refuse a device or corner that the tables do not sweep
proc check_device_corner {device corner} {
    if {![dict exists $::devices $device]} {
        error "unknown device $device; the devices are [join [dict keys $::devices] {, }]"
    }
    if {$corner ni $::corners} {
        error "unknown corner $corner; the corners are [join $::corners {, }]"
    }
}

# Where the tables of one device and corner live
proc table_folder {device corner} {
    file join $::table_root $::kit $device $corner
}

proc dc_table_path {device corner temperature length vsb} {
    file join [table_folder $device $corner] [format "dc_t%d_l%.3f_vsb%.1f.txt.gz" $temperature $length $vsb]
}

proc noise_table_path {device corner temperature length vsb} {
    file join [table_folder $device $corner] [format "noise_t%d_l%.3f_vsb%.1f.txt.gz" $temperature $length $vsb]
}

# Stack tables sit beside the corner folders, which the DC run deletes
proc stack_folder {device corner} {
    file join $::table_root $::kit $device stacks $corner
}

proc stack_table_path {device corner temperature length count vsb} {
    file join [stack_folder $device $corner] [format "stack_t%d_l%.3f_k%d_vsb%.1f.txt.gz" $temperature $length $count $vsb]
}

# Body biases of the noise tables: none, 0.4 V and the largest
proc noise_biases {device} {
    set biases [dict get $::devices $device body_biases]
    list [lindex $biases 0] 0.4 [lindex $biases end]
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_gzip {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    encoding convertfrom utf-8 [zlib gunzip $data]
}

proc write_gzip {path text} {
    set channel [open $path wb]
    puts -nonewline $channel [zlib gzip [encoding convertto utf-8 $text]]
    close $channel
}

# Read the values of an ascii raw file into a dict of name and value
proc read_raw {path} {
    if {![file exists $path]} {
        error "ngspice wrote no $path"
    }
    set text [read_file $path]
    set names {}
    set values {}
    set section header
    foreach line [split $text \n] {
        switch -- $section {
            header {
                if {[string match "Variables:*" $line]} {
                    set section variables
                }
            }
            variables {
                if {[string match "Values:*" $line]} {
                    set section values
                } elseif {[string trim $line] ne ""} {
                    lappend names [lindex $line 1]
                }
            }
            values {
                set fields [string trim $line]
                if {$fields eq ""} {
                    continue
                }
                if {[llength $values] == 0} {
                    set fields [lrange $fields 1 end]
                }
                lappend values {*}[split [lindex $fields 0] ,]
            }
        }
    }
    if {[llength $names] == 0 || [llength $names] != [llength $values]} {
        error "$path: [llength $names] variables but [llength $values] values"
    }
    set result [dict create]
    foreach name $names value $values {
        dict set result $name $value
    }
    return $result
}

if {![info exists table_root]} {
    set table_root [file join [file normalize [file join [file dirname [info script]] ..]] build tables]
}
