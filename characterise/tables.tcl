#!/usr/bin/env tclsh
# gm/ID table run of one device at one corner

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root design devices.tcl]
source [file join $root characterise common.tcl]

# Sweep points from start to stop, printed without rounding noise
proc sweep {start stop step} {
    set count [expr {int(round(($stop - $start) / $step))}]
    set points {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend points [format %.4g [expr {$start + $i * $step}]]
    }
    return $points
}

# Instance line of one unit finger; a p device has its terminals at negative
# voltages, so every sweep below is mirrored for it
proc instance {name drain gate body device length} {
    global devices
    set width [dict get $devices $device width]
    return "X$name $drain $gate 0 $body sky130_fd_pr__$device w=$width l=$length [junction_parameters $width]"
}

# Operating-point vector of an instance
proc vector {name device parameter} {
    return "[model $name $device]\[$parameter\]"
}

# Device inside an instance of a kit subcircuit
proc model {name device} {
    return "@m.x$name.msky130_fd_pr__$device"
}

# Write the DC deck: one instance for each length and body bias, all on one
# gate and one drain source, each body on its own source. Each instance's
# columns are mirrored for a p device in ngspice, so that the table is its
# wrdata output without the sweep scale. The BSIM4 capacitances are
# intrinsic, so the instance's overlap capacitances are added to them.
proc write_dc_deck {path device corner} {
    global devices temperatures vgs_stop vgs_step vds_fine vds_coarse lib
    set body_biases [dict get $devices $device body_biases]
    set sign [expr {[dict get $devices $device polarity] eq "p" ? -1 : 1}]
    set lines [list "* dc sweep of $device at $corner" ".lib $lib $corner" "Vg g 0 0" "Vd d 0 0"]
    set saves [list "v(g)" "v(d)"]
    set index 0
    set names {}
    foreach length [dict get $devices $device lengths] {
        foreach vsb $body_biases {
            incr index
            lappend lines "Vb$index b$index 0 [expr {-$sign * $vsb}]"
            lappend lines [instance $index d g b$index $device $length]
            dict set names $index [list $length $vsb]
            foreach parameter $::dc_parameters {
                lappend saves [vector $index $device $parameter]
            }
        }
    }
    foreach save $saves {
        lappend lines ".save $save"
    }

    set vgs_start [dict get $devices $device vgs_start]
    lassign $vds_fine fine_start fine_stop fine_step
    lassign $vds_coarse coarse_start coarse_stop coarse_step
    set gate_sweep "Vg [expr {$sign * $vgs_start}] [expr {$sign * $vgs_stop}] [expr {$sign * $vgs_step}]"
    set halves [list \
        fine "$gate_sweep Vd [expr {$sign * $fine_start}] [expr {$sign * $fine_stop}] [expr {$sign * $fine_step}]" \
        coarse "$gate_sweep Vd [expr {$sign * $coarse_start}] [expr {$sign * $coarse_stop}] [expr {$sign * $coarse_step}]"]

    # A native threshold may be negative, so only a p device's is folded
    set fold [expr {$sign < 0 ? "abs" : ""}]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=5"
    foreach temperature $temperatures {
        lappend lines "option temp=$temperature"
        foreach {half arguments} $halves {
            lappend lines "dc $arguments"
            dict for {index point} $names {
                set m [model $index $device]
                lappend lines \
                    "let t_vgs = $sign * v(g)" "let t_vds = $sign * v(d)" "let t_id = abs($m\[id\])" \
                    "let t_gm = $m\[gm\]" "let t_gds = $m\[gds\]" "let t_gmb = $m\[gmbs\]" \
                    "let t_cgg = $m\[cgg\] + $m\[cgso\] + $m\[cgdo\] + $m\[cgbo\]" \
                    "let t_cgs = $m\[cgso\] - $m\[cgs\]" "let t_cgd = $m\[cgdo\] - $m\[cgd\]" \
                    "let t_cdd = $m\[cdd\] + $m\[capbd\] + $m\[cgdo\]" "let t_vth = ${fold}($m\[vth\])" \
                    "let t_vdsat = ${fold}($m\[vdsat\])" \
                    "wrdata dc_${temperature}_${index}_$half.txt t_[join $::table_columns { t_}]"
            }
        }
    }
    lappend lines "quit" ".endc" ".end"
    write_file $path "[join $lines \n]\n"
    return $names
}

# Write the noise deck: one instance for each length, body bias and grid
# point, each drain current copied into a common 1 Ohm load, so that an
# instance's output noise contribution is its own drain current noise
proc write_noise_deck {path device corner} {
    global devices temperatures vgs_stop noise_vgs_step noise_vds noise_frequency lib
    set sign [expr {[dict get $devices $device polarity] eq "p" ? -1 : 1}]
    set lines [list "* noise of $device at $corner" ".lib $lib $corner" \
        "Vin in 0 0 ac 1" "Rin in 0 1" "Rout out 0 1 noisy=0"]
    set gates [sweep [dict get $devices $device vgs_start] $vgs_stop $noise_vgs_step]
    foreach vgs $gates j [sweep 1 [llength $gates] 1] {
        lappend lines "Vg$j g$j 0 [expr {$sign * $vgs}]"
    }
    foreach vds $noise_vds j [sweep 1 [llength $noise_vds] 1] {
        lappend lines "Vd$j d$j 0 [expr {$sign * $vds}]"
    }

    set biases [noise_biases $device]
    foreach vsb $biases j [sweep 1 [llength $biases] 1] {
        lappend lines "Vb$j b$j 0 [expr {-$sign * $vsb}]"
    }

    set index 0
    set points {}
    foreach length [dict get $devices $device lengths] {
        foreach vsb $biases b [sweep 1 [llength $biases] 1] {
            foreach vgs $gates g [sweep 1 [llength $gates] 1] {
                foreach vds $noise_vds d [sweep 1 [llength $noise_vds] 1] {
                    incr index
                    lappend lines "Vs$index d$d x$index 0" [instance $index x$index g$g b$b $device $length] \
                        "F$index out 0 Vs$index 1"
                    dict lappend points [list $length $vsb] [list $index $vgs $vds]
                }
            }
        }
    }
    lappend lines ".control" "set filetype=ascii"
    foreach temperature $temperatures {
        lappend lines "option temp=$temperature" \
            "noise v(out) Vin lin 1 $noise_frequency $noise_frequency 1" "setplot noise1" \
            "write noise_${temperature}.raw" "destroy all"
    }
    lappend lines "quit" ".endc" ".end"
    write_file $path "[join $lines \n]\n"
    return $points
}

# Run ngspice on a deck in its folder and fail on any error it prints
proc run_ngspice {folder deck} {
    set log [file join $folder [file rootname $deck].log]
    if {[catch {exec ngspice -b $deck < /dev/null > $log 2>@1} message]} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    set text [read_file $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)|could not find|no such vector|singular matrix|timestep too small} $line]} {
            error "ngspice reported '$line' on $deck (see $log)"
        }
    }
}

# Table of one instance: its two wrdata files without the sweep scale,
# refused when a file is short of its sweep
proc dc_table {folder device corner temperature index length vsb} {
    global devices kit vgs_stop vgs_step vds_fine vds_coarse
    set header [list kit $kit device $device corner $corner temp $temperature l $length \
        w [dict get $devices $device width] vsb $vsb]
    set text "# [join $header]\n# columns [join $::table_columns]\n"
    set gates [llength [sweep [dict get $devices $device vgs_start] $vgs_stop $vgs_step]]
    foreach half {fine coarse} sweep [list $vds_fine $vds_coarse] {
        set path [file join $folder dc_${temperature}_${index}_$half.txt]
        set body [read_file $path]
        set body [string range $body [string first \n $body]+1 end]
        regsub -all -line {^\s*\S+\s+} $body {} body
        regsub -all -line {[ \t]+$} $body {} body
        regsub -all {(^|\s)-(0\.0+e\+00)} $body {\1\2} body
        set body [string trimright $body]
        set expected [expr {$gates * [llength [sweep {*}$sweep]]}]
        set found [llength [split $body \n]]
        if {$found != $expected} {
            error "$path holds $found rows, not the $expected of its sweep"
        }
        append text $body \n
    }
    return $text
}

# Rows of a DC table at zero body bias, keyed by gate and drain voltage
proc dc_rows {path} {
    set rows [dict create]
    foreach line [split [read_gzip $path] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        dict set rows [format "%.3f %.3f" [expr {[lindex $line 0] + 0.0}] [lindex $line 1]] $line
    }
    return $rows
}

# Noise table of one length, body bias and temperature, densities in
# A^2/Hz. The current and conductances of each point are those of the DC
# table.
proc noise_table {noise dc device corner temperature length vsb points} {
    global devices kit noise_frequency
    set header [list kit $kit device $device corner $corner temp $temperature l $length \
        w [dict get $devices $device width] vsb $vsb frequency $noise_frequency]
    set lines [list "# [join $header]" "# columns [join $::noise_columns]"]
    foreach point $points {
        lassign $point index vgs vds
        set key [format "%.3f %.3f" $vgs $vds]
        if {![dict exists $dc $key]} {
            error "no DC row at VGS = $vgs V, VDS = $vds V for L = $length at $temperature C"
        }
        lassign [dict get $dc $key] - - id gm gds gmb
        set model [string range [model $index $device] 1 end]
        # The native device's thermal noise model gives NaN in parts of the
        # triode region, which is kept as nan for the lookup to refuse.
        foreach {part key} [list total "onoise.$model" flicker "onoise.$model.1overf"] {
            if {![dict exists $noise $key]} {
                error "no $key in the noise run at $temperature C"
            }
            set value [dict get $noise $key]
            if {[regexp -nocase {^-?nan} $value]} {
                set $part nan
            } elseif {[string is double -strict $value]} {
                set $part [expr {$value ** 2}]
            } else {
                error "$key is '$value' in the noise run at $temperature C"
            }
        }
        if {[string equal $flicker nan]} {
            error "no flicker noise for $model at $temperature C (ngspice gave NaN)"
        }
        if {[string equal $total nan]} {
            set thermal nan
        } else {
            set thermal [format %.6g [expr {$total - $flicker}]]
        }
        set formatted {}
        foreach value [list $vgs $vds $id $gm $gds $gmb] {
            lappend formatted [format %.6g $value]
        }
        lappend formatted $thermal [format %.6g $flicker]
        lappend lines [join $formatted]
    }
    return "[join $lines \n]\n"
}

# One device and corner: DC deck, noise decks, tables
proc characterise {device corner} {
    global devices temperatures root
    check_device_corner $device $corner
    set folder [file join $root build tables run ${device}_$corner]
    set target [table_folder $device $corner]
    file delete -force $folder $target
    file mkdir $folder $target
    write_file [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset skywaterpdk\n"

    puts "tables: $device $corner dc sweep"
    set names [write_dc_deck [file join $folder dc.spice] $device $corner]
    run_in $folder dc.spice
    foreach temperature $temperatures {
        dict for {index point} $names {
            lassign $point length vsb
            write_gzip [dc_table_path $device $corner $temperature $length $vsb] \
                [dc_table $folder $device $corner $temperature $index $length $vsb]
        }
    }

    puts "tables: $device $corner noise"
    set points [write_noise_deck [file join $folder noise.spice] $device $corner]
    run_in $folder noise.spice
    foreach temperature $temperatures {
        set noise [read_raw [file join $folder noise_${temperature}.raw]]
        dict for {point group} $points {
            lassign $point length vsb
            set dc [dc_rows [dc_table_path $device $corner $temperature $length $vsb]]
            write_gzip [noise_table_path $device $corner $temperature $length $vsb] \
                [noise_table $noise $dc $device $corner $temperature $length $vsb $group]
        }
    }

    # Keep the decks and logs of the run, not its raw output
    foreach path [glob -nocomplain -directory $folder *.txt *.raw] {
        file delete $path
    }
    write_file [file join $target done] "$device $corner\n"
    puts "tables: $device $corner done"
}

# Run ngspice in the run folder
proc run_in {folder deck} {
    set here [pwd]
    cd $folder
    try {
        run_ngspice $folder $deck
    } finally {
        cd $here
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tables.tcl DEVICE CORNER"
        exit 2
    }
    if {[catch {characterise {*}$argv} message]} {
        puts stderr "tables: $message"
        exit 1
    }
}
