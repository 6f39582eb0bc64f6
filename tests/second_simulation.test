# gm/ID lookup against a second simulation

source [file join $root tests cases second_simulation.tcl]
gmid::use_tables [file join $root build tables]

# These points are not independent of the noise lookup: its normalisation
# (thermal over gm + gmb + gds, flicker over gm ID) and its quadratic
# interpolation were chosen after three variants were compared on them.
puts "tests: gmid lookup against direct ngspice runs"
dict for {second_key second_list} [second_points [file join $root tests cases gmid_points.txt]] {
    lassign $second_key second_device second_corner second_temperature
    test second-$second_device-$second_corner \
        "$second_device at $second_corner, $second_temperature C matches ngspice at [llength $second_list] points" \
        -body [list second_check $second_device $second_corner $second_temperature $second_list] \
        -result {}
}
