# Synthetic gm/ID tables

# The tables hold pfet_01v8_lvt at tt, 27 C, L = 0.35 um on a small grid,
# with every column an exact function of the voltages: id, gm and gmb are
# exponential, gds falls exponentially with vgs, and the capacitances are
# linear, rising in cgg and falling in cgs. A lookup that interpolates the
# right columns in the right way returns these functions exactly, and one
# that picks the wrong neighbour or swaps a fraction does not.

namespace eval cases {
    variable vgs_axis {0.4 0.5 0.6 0.7 0.8}
    variable vds_axis {0.1 0.2 0.3 0.5}
    variable biases {0.0 0.2}
    variable width 5.0
    variable kelvin [expr {27 + 273.15}]
    variable gamma 0.8
    variable flicker_ratio 2e-12
}

proc cases::id {vgs vds vsb} {
    expr {1e-6 * exp(12.0 * ($vgs - 0.4)) * exp(0.5 * $vds) * exp(-2.0 * $vsb)}
}
proc cases::gm {vgs vds vsb} {
    expr {2e-5 * exp(9.0 * ($vgs - 0.4)) * exp(0.3 * $vds) * exp(-1.5 * $vsb)}
}
proc cases::gds {vgs vds vsb} {
    expr {4e-6 * exp(-3.0 * ($vgs - 0.4)) * exp(-4.0 * $vds) * exp(0.5 * $vsb)}
}
proc cases::gmb {vgs vds vsb} {
    expr {0.2 * [gm $vgs $vds $vsb]}
}
proc cases::columns {vgs vds vsb} {
    list $vgs $vds [id $vgs $vds $vsb] [gm $vgs $vds $vsb] [gds $vgs $vds $vsb] [gmb $vgs $vds $vsb] \
        [expr {4e-15 + 2e-15 * $vgs + 1e-16 * $vds}] \
        [expr {3e-15 - 1e-15 * $vgs}] \
        [expr {5e-16 + 1e-16 * $vds}] \
        [expr {2e-15 + 1e-16 * $vgs - 2e-16 * $vds + 1e-16 * $vsb}] \
        [expr {0.35 + 0.1 * $vsb}] \
        [expr {0.05 + 0.5 * $vgs}]
}
proc cases::thermal {vgs vds vsb} {
    variable kelvin
    variable gamma
    expr {4 * 1.380649e-23 * $kelvin * $gamma * ([gm $vgs $vds $vsb] + [gmb $vgs $vds $vsb] + [gds $vgs $vds $vsb])}
}
proc cases::flicker {vgs vds vsb} {
    variable flicker_ratio
    expr {$flicker_ratio * [gm $vgs $vds $vsb] * [id $vgs $vds $vsb]}
}

# Write the set into a table root
proc cases::write_tables {folder} {
    variable vgs_axis
    variable vds_axis
    variable biases
    variable width
    set saved $::table_root
    set ::table_root $folder
    file mkdir [table_folder pfet_01v8_lvt tt]
    foreach vsb $biases {
        set lines [list "# kit sky130 device pfet_01v8_lvt corner tt temp 27 l 0.35 w $width vsb $vsb" \
            "# columns [join $::table_columns]"]
        foreach vds $vds_axis {
            foreach vgs $vgs_axis {
                lappend lines [join [columns $vgs $vds $vsb]]
            }
        }
        write_gzip [dc_table_path pfet_01v8_lvt tt 27 0.35 $vsb] "[join $lines \n]\n"
    }
    foreach vsb [noise_biases pfet_01v8_lvt] {
        set lines [list "# kit sky130 device pfet_01v8_lvt corner tt temp 27 l 0.35 w $width vsb $vsb frequency 1e6" \
            "# columns [join $::noise_columns]"]
        foreach vds $vds_axis {
            foreach vgs $vgs_axis {
                lappend lines [join [list $vgs $vds [id $vgs $vds $vsb] [gm $vgs $vds $vsb] [gds $vgs $vds $vsb] \
                    [gmb $vgs $vds $vsb] [thermal $vgs $vds $vsb] [flicker $vgs $vds $vsb]]]
            }
        }
        write_gzip [noise_table_path pfet_01v8_lvt tt 27 0.35 $vsb] "[join $lines \n]\n"
    }
    file mkdir [file join $folder sky130 pfet_01v8_lvt]
    write_file [file join $folder sky130 pfet_01v8_lvt avt.txt] \
        "# kit sky130 device pfet_01v8_lvt corner tt_mm temp 27 w 5.0 samples 100 seed 1 current_density 5e-07\n# columns l area sigma_vgs avt\n0.350 1.75 0.0060 0.0079373\n1.000 5 0.0040 0.0089443\n"
    set ::table_root $saved
}

# Rewrite one gzipped table through a command that edits its text
proc cases::edit_table {path command} {
    write_gzip $path [{*}$command [read_gzip $path]]
}
