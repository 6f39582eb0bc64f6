#!/usr/bin/env tclsh
# Loop bench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches operating.tcl]

namespace eval loop {
    variable columns {frequency a_mag a_phase t_mag t_phase}
}

# Rows of a written AC result, sorted by frequency. The header must name
# the columns, and every row must hold one number for each.
proc loop::read_rows {path {columns {}}} {
    if {$columns eq ""} {
        set columns $::loop::columns
    }
    if {![file exists $path]} {
        error "the AC result $path is missing"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength [lindex $lines 0]] != [llength $columns]} {
        error "the AC result $path has the header '[lindex $lines 0]', not [llength $columns] columns"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $columns]} {
            error "the AC result $path has a garbled row: '$line'"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "the AC result $path has a garbled row: '$line'"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        error "the AC result $path holds [llength $rows] rows"
    }
    lsort -real -index 0 $rows
}

# Frequency where the magnitude in column falls through 1, the first time
# as the frequency rises, and every column there. Magnitude and frequency
# are interpolated in their logarithms, the other columns linearly in the
# logarithm of frequency.
proc loop::crossing {rows column} {
    set previous {}
    foreach row $rows {
        if {$previous ne "" && [lindex $previous $column] >= 1.0 && [lindex $row $column] < 1.0} {
            set low [expr {log([lindex $previous $column])}]
            set high [expr {log([lindex $row $column])}]
            set fraction [expr {$low / ($low - $high)}]
            set values {}
            set index 0
            foreach a $previous b $row {
                if {$index == 0 || $index == $column} {
                    lappend values [expr {exp(log($a) + $fraction * (log($b) - log($a)))}]
                } else {
                    lappend values [expr {$a + $fraction * ($b - $a)}]
                }
                incr index
            }
            return $values
        }
        set previous $row
    }
    error "the magnitude never falls through 1 between [lindex $rows 0 0] and [lindex $rows end 0] Hz"
}

# Figures of one run: the open-loop gain at the lowest frequency, its
# unity-gain frequency, and the phase margin and beta where the loop gain
# crosses over
proc loop::figures {rows} {
    set dc [lindex $rows 0 1]
    if {$dc <= 0} {
        error "the open-loop gain at [lindex $rows 0 0] Hz is $dc"
    }
    set unity [crossing $rows 1]
    set over [crossing $rows 3]
    set start [expr {360.0 * round([lindex $rows 0 4] / 360.0)}]
    dict create \
        dc_gain_db [expr {20 * log10($dc)}] \
        ugf_mhz [expr {[lindex $unity 0] / 1e6}] \
        phase_margin_deg [expr {180.0 + [lindex $over 4] - $start}] \
        loop_mhz [expr {[lindex $over 0] / 1e6}] \
        beta [expr {[lindex $over 3] / [lindex $over 1]}]
}

# Supply current that a run printed
proc loop::supply {output} {
    if {![regexp -line {^supply_ma\s*=\s*(\S+)\s*$} $output -> value] || ![string is double -strict $value]} {
        error "the run printed no supply_ma"
    }
    return $value
}

# Run one of the hold network's decks on a netlist in the folder of its
# name, returning what ngspice printed
proc loop::simulate {root name netlist header folder} {
    set sizes [operating::read_sizes [file join $root design boost_ota.sizes]]
    set deck [operating::deck [file join $root benches $name.spice] ".include $header" \
        [operating::deck_parameters $sizes] [list $netlist $operating::network] {}]
    operating::run [file join $folder $name] $deck
}

# Run the loop deck on a netlist in a folder, returning the rows and what
# ngspice printed
proc loop::run {root netlist header folder} {
    set output [simulate $root loop $netlist $header $folder]
    list [read_rows [file join $folder loop loop.txt]] $output
}

# Figures of the loop deck on a netlist in a folder
proc loop::measure {root netlist header folder} {
    lassign [run $root $netlist $header $folder] rows output
    set figures [figures $rows]
    dict set figures supply_ma [supply $output]
    return $figures
}

# Open-loop gain at the pins with a DC servo, in a folder: the gain at the
# lowest frequency and its unity-gain frequency
proc loop::servo {root netlist header folder} {
    simulate $root servo $netlist $header $folder
    set rows [read_rows [file join $folder servo servo.txt] {frequency a_mag a_phase}]
    dict create dc_gain_db [expr {20 * log10([lindex $rows 0 1])}] ugf_mhz [expr {[lindex [crossing $rows 1] 0] / 1e6}]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            puts stderr "loop: $name is not set; signoff runs this bench"
            exit 2
        }
    }
    if {[catch {loop::measure $root $env(SIGNOFF_NETLIST) $env(SIGNOFF_HEADER) $env(SIGNOFF_DIR)} figures]} {
        puts stderr "loop: $figures"
        exit 1
    }
    puts [format "loop: the loop gain crosses over at %.2f MHz" [dict get $figures loop_mhz]]
    foreach name {dc_gain_db ugf_mhz phase_margin_deg beta supply_ma} {
        puts [format "%s = %.5g" $name [dict get $figures $name]]
    }
}
