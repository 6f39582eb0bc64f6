#!/usr/bin/env tclsh
# gm/ID plots

source [file join [file dirname [file normalize [info script]]] gmid.tcl]

namespace eval plots {
    variable folder [file join [file dirname $gmid::here] build plots]
    variable kit sky130
    variable corners {tt ss ff}
    variable temperature 27
    variable vds 0.5
    variable vsb 0.0
    variable colours {"#1f77b4" "#d62728" "#2ca02c" "#9467bd" "#ff7f0e" "#8c564b"}
    variable dashes {tt 1 ss 2 ff 3}

    # Axis label, data column, scale, axis and tick format of each plot
    variable quantities {
        gm_id {"g_m/I_D (1/V)" 3 1 linear %g}
        gain  {"g_m/g_{ds} (V/V)" 4 1 log %g}
        ft    {"f_T (GHz)" 5 1e-9 log 10^{%L}}
    }
}

proc plots::data_path {folder device corner length} {
    file join $folder [format "%s_%s_l%.3f.dat" $device $corner $length]
}

# Write one curve over the gate voltages of its table
proc plots::write_data {folder device corner length} {
    variable kit
    variable temperature
    variable vds
    variable vsb
    set pi [expr {acos(-1)}]
    set grid [gmid::dc_grid $kit $device $corner $temperature $length $vsb]
    set lines [list \
        "# $kit $device $corner, $temperature C, L = $length um, VDS = $vds V, VSB = $vsb V" \
        "# vgs (V), id_w (A/um), gm_id (1/V), gm_gds (V/V), ft (Hz)"]
    foreach vgs [dict get $grid vgs_axis] {
        set point [gmid::dc_point $kit $device $corner $temperature $length $vgs $vds $vsb]
        dict with point {}
        if {$cgg <= 0} {
            error "the table gives Cgg = $cgg F for $device at $corner, L = $length um, VGS = $vgs V"
        }
        lappend lines [format "%.3f %.6e %.6e %.6e %.6e" $vgs [expr {$id / $width}] \
            [expr {$gm / $id}] [expr {$gm / $gds}] [expr {$gm / (2 * $pi * $cgg)}]]
    }
    set path [data_path $folder $device $corner $length]
    write_file $path "[join $lines \n]\n"
    return $path
}

# Terminal of the installed gnuplot, cairo where it has it
proc plots::terminal {} {
    if {[catch {exec gnuplot -e "set terminal" 2>@1} listing]} {
        error "gnuplot cannot list its terminals: $listing"
    }
    if {[regexp {\mpngcairo\M} $listing]} {
        return "pngcairo size 900,640 font 'sans,11'"
    }
    if {[regexp {\mpng\M} $listing]} {
        return "png size 900,640"
    }
    error "gnuplot has neither the pngcairo nor the png terminal"
}

# Script for one device and quantity
proc plots::plot_script {folder device quantity} {
    variable corners
    variable temperature
    variable vds
    variable vsb
    variable colours
    variable dashes
    variable quantities
    lassign [dict get $quantities $quantity] label column scale axis ticks
    set lengths [dict get $::devices $device lengths]
    set output [file join $folder ${device}_$quantity.png]
    set lines [list \
        "set output '$output'" \
        "set title '$device, $temperature C, VDS = $vds V, VSB = $vsb V' noenhanced" \
        "set ylabel '$label'"]
    if {$axis eq "log"} {
        lappend lines "set logscale y"
    } else {
        lappend lines "unset logscale y"
    }
    lappend lines "set format y '$ticks'"

    # Draw the curves untitled, then one key entry a length and a corner
    set curves {}
    set i 0
    foreach length $lengths {
        set colour [lindex $colours $i]
        foreach corner $corners {
            lappend curves [format "'%s' using (\$2*1e6):(\$%d*%s) with lines lw 2 lc rgb '%s' dt %d notitle" \
                [data_path $folder $device $corner $length] $column $scale $colour [dict get $dashes $corner]]
        }
        incr i
    }
    set i 0
    foreach length $lengths {
        lappend curves [format "NaN with lines lw 2 lc rgb '%s' title 'L = %s um'" [lindex $colours $i] $length]
        incr i
    }
    foreach corner $corners {
        lappend curves [format "NaN with lines lw 2 lc rgb 'black' dt %d title '%s'" [dict get $dashes $corner] $corner]
    }
    lappend lines "plot [join $curves ", \\\n    "]"
    list $output [join $lines \n]
}

proc plots::main {} {
    variable folder
    variable corners
    variable quantities

    # Require gnuplot before touching the old plots
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on PATH; install it (Debian package gnuplot-nox)"
    }
    set terminal [terminal]
    file mkdir $folder
    file delete {*}[glob -nocomplain -directory $folder *.png *.dat *.gp]

    # Write the data of every device, corner and length
    foreach device [dict keys $::devices] {
        puts "plots: $device at [join $corners {, }]"
        foreach corner $corners {
            foreach length [dict get $::devices $device lengths] {
                write_data $folder $device $corner $length
            }
        }
    }

    # Write one script for every plot
    set outputs {}
    set lines [list \
        "set terminal $terminal" \
        "set logscale x" \
        "set format x '10^{%L}'" \
        "set xlabel 'I_D/W (uA/um)'" \
        "set grid xtics ytics mxtics" \
        "set key outside right top"]
    foreach device [dict keys $::devices] {
        foreach quantity [dict keys $quantities] {
            lassign [plot_script $folder $device $quantity] output text
            lappend outputs $output
            lappend lines "" $text
        }
    }
    set script [file join $folder plots.gp]
    write_file $script "[join $lines \n]\n"

    # Run gnuplot and check that every plot was written
    puts "plots: running gnuplot on [file tail $script] ([lindex $terminal 0])"
    if {[catch {exec gnuplot $script 2>@1} message]} {
        regsub {\n?child process exited abnormally$} $message {} message
        error "gnuplot failed on $script: [string trim $message]"
    }
    foreach output $outputs {
        if {![file exists $output] || [file size $output] == 0} {
            error "gnuplot wrote no $output"
        }
    }
    puts "plots: [llength $outputs] plots in $folder"
}

# Plot only when run as a script, because the tests source this file
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch plots::main message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
