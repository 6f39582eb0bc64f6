# Synthetic stack tables

# The tables hold stacks of 4 and 8 fingers of nfet_01v8_lvt at tt, 27 C,
# L = 1.0 um on a small grid with an uneven VDS step. id, gm and gds are
# exponential in both voltages and the capacitances and vdsat are linear,
# so a lookup that interpolates each column the right way returns these
# functions exactly. The current falls as 1/k, so a lookup that reads the
# wrong count is off by a factor of two.

namespace eval stack_cases {
    variable vgs_axis {0.3 0.4 0.5 0.6 0.7}
    variable vds_axis {0.1 0.2 0.3 0.5}
    variable counts {4 8}
    variable width 4.0
}

proc stack_cases::id {vgs vds count} {
    expr {8e-7 / $count * exp(11.0 * ($vgs - 0.3)) * exp(0.3 * $vds)}
}
proc stack_cases::gm {vgs vds count} {
    expr {2e-5 / $count * exp(8.0 * ($vgs - 0.3)) * exp(0.2 * $vds)}
}
proc stack_cases::gds {vgs vds count} {
    expr {3e-8 / $count * exp(2.0 * ($vgs - 0.3)) * exp(-3.0 * $vds)}
}
proc stack_cases::columns {vgs vds count} {
    list $vgs $vds [id $vgs $vds $count] [gm $vgs $vds $count] [gds $vgs $vds $count] \
        [expr {$count * (2e-14 + 1e-14 * $vgs - 1e-15 * $vds)}] \
        [expr {1e-15 + 2e-16 * $vgs - 1e-16 * $vds}] \
        [expr {2.5e-15 + 1e-16 * $vgs - 3e-16 * $vds}] \
        [expr {0.04 + 0.3 * $vgs + 0.01 * $count * $vds}]
}

# Write the set into a table root
proc stack_cases::write_tables {folder} {
    variable vgs_axis
    variable vds_axis
    variable counts
    variable width
    set saved $::table_root
    set ::table_root $folder
    file mkdir [stack_folder nfet_01v8_lvt tt]
    foreach count $counts {
        set lines [list "# kit sky130 device nfet_01v8_lvt corner tt temp 27 l 1.0 w $width vsb 0.0 stack $count" \
            "# columns [join $::stack_columns]"]
        foreach vds $vds_axis {
            foreach vgs $vgs_axis {
                lappend lines [join [columns $vgs $vds $count]]
            }
        }
        write_gzip [stack_table_path nfet_01v8_lvt tt 27 1.0 $count 0.0] "[join $lines \n]\n"
    }
    set ::table_root $saved
}

# Write the sweep output of one stack as ngspice's wrdata leaves it, on the
# grid of the tables, with a current that is exponential in VGS and a
# parabola in VDS. The slopes of this current are exact on any spacing.
proc stack_cases::write_sweep {folder device temperature index} {
    global vgs_stop vgs_step vds_fine vds_coarse devices
    set gates [sweep [dict get $devices $device vgs_start] $vgs_stop $vgs_step]
    foreach half {fine coarse} drains [list [sweep {*}$vds_fine] [sweep {*}$vds_coarse]] {
        set lines [list " v-sweep t_vgs t_vds t_id t_cgg t_cgd t_cdd t_vdsat"]
        foreach vds $drains {
            foreach vgs $gates {
                lappend lines [format " %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e" \
                    $vgs $vgs $vds [sweep_id $vgs $vds] 1e-13 1e-15 3e-15 0.1]
            }
        }
        write_file [file join $folder stack_${temperature}_${index}_$half.txt] "[join $lines \n]\n"
    }
}

proc stack_cases::sweep_id {vgs vds} {
    expr {1e-9 * exp(10.0 * $vgs) * (0.2 + 2.0 * $vds - 0.5 * $vds * $vds)}
}
proc stack_cases::sweep_gm {vgs vds} {
    expr {10.0 * [sweep_id $vgs $vds]}
}
proc stack_cases::sweep_gds {vgs vds} {
    expr {1e-9 * exp(10.0 * $vgs) * (2.0 - $vds)}
}

# Rewrite one gzipped table through a command that edits its text
proc stack_cases::edit_table {path command} {
    write_gzip $path [{*}$command [read_gzip $path]]
}
