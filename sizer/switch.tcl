# Sample-and-hold switches

namespace eval switch {
    variable pi [expr {acos(-1)}]
}

# On-conductance per um of nfet width of a transmission gate passing one
# level, with the pfet wider by the ratio. Each device is read at the
# smallest drain voltage of its table, 10 mV, with its body on its rail.
# The conductance is the chord ID/VDS over those 10 mV. Near threshold,
# where the gate is weakest at the slow cold corner, gds at 10 mV reads
# about a fifth below the chord, and the chord is what a settling step
# through the last 10 mV sees.
proc switch::conductance {kit settings level} {
    dict with settings {}
    set drain 0.01
    set n [gmid::lookup $kit nfet_01v8_lvt $process $temp $nfet_length $drain $level vgs [expr {$vdd - $level}]]
    set p [gmid::lookup $kit pfet_01v8_lvt $process $temp $pfet_length $drain [expr {$vdd - $level}] vgs $level]
    set gn [expr {[dict get $n id_w] / $drain}]
    set gp [expr {[dict get $p id_w] / $drain * $pfet_ratio}]
    list [expr {$gn + $gp}] $n $p
}

# Size the gate for its pole against beta w_u, over the output range, and
# return its widths and capacitances
proc switch::size {kit settings beta wu ratio cs} {
    variable pi
    dict with settings {}

    # weakest level over the output range
    set weakest {}
    for {set level $output_low} {$level <= $output_high + 1e-9} {set level [expr {$level + $output_step}]} {
        lassign [conductance $kit $settings $level] conductance n p
        if {$weakest eq "" || $conductance < [lindex $weakest 1]} {
            set weakest [list $level $conductance $n $p]
        }
    }
    lassign $weakest level conductance n p

    # The on switch drives Cs in series with the input side, which is
    # Cs (1 - beta) / beta at the designed beta. Its width is set against
    # that load alone. Its own terminal on Cs lowers the pole further, and
    # at the weakest level of the slow cold corner no width can bring the
    # pole to the ratio with it, so the pole is reported with that
    # terminal counted.
    set load [expr {$cs * (1 - $beta)}]
    set pole_needed [expr {$ratio * $beta * $wu}]
    set width_needed [expr {$pole_needed * $load / $conductance}]
    set nfet_fingers [ota::fingers nfet_01v8_lvt $width_needed]
    set nfet_width [expr {$nfet_fingers * [dict get $::devices nfet_01v8_lvt width]}]
    set pfet_fingers [ota::fingers pfet_01v8_lvt [expr {$nfet_width * $pfet_ratio}]]
    set pfet_width [expr {$pfet_fingers * [dict get $::devices pfet_01v8_lvt width]}]
    set actual [expr {$nfet_width * [lindex [conductance $kit [dict replace $settings pfet_ratio [expr {$pfet_width / $nfet_width}]] $level] 0]}]
    set terminal [expr {$nfet_width * [terminal_per_width $n $p [expr {$pfet_width / $nfet_width}]]}]

    dict create \
        level $level \
        ron [expr {1.0 / $actual}] \
        load $load \
        pole [expr {$actual / ($load + $terminal)}] \
        pole_needed $pole_needed \
        nfet_length $nfet_length pfet_length $pfet_length \
        nfet_fingers $nfet_fingers nfet_width $nfet_width \
        pfet_fingers $pfet_fingers pfet_width $pfet_width \
        terminal_cap $terminal
}

# Capacitance of one terminal of an on gate per um of nfet width. At VDS
# near zero the drain capacitance of the tables already holds the drain's
# half of the channel, its overlap and its junction.
proc switch::terminal_per_width {n p pfet_ratio} {
    expr {[dict get $n cdd_w] + $pfet_ratio * [dict get $p cdd_w]}
}

# The gates at one corner: the on gate's resistance and terminal
# capacitance passing the output level, and the capacitance that the open
# reset gate puts on an input at the input level, with both devices off
proc switch::at {kit settings switches corner level input_level} {
    set vdd [dict get $corner vdd]
    set ratio [expr {[dict get $switches pfet_width] / [dict get $switches nfet_width]}]
    set here [dict replace $settings process [dict get $corner process] temp [dict get $corner temp] vdd $vdd pfet_ratio $ratio]
    lassign [conductance $kit $here $level] conductance n p
    set nfet_width [dict get $switches nfet_width]
    set pfet_width [dict get $switches pfet_width]
    set drain 0.01
    set off_n [gmid::lookup $kit nfet_01v8_lvt [dict get $corner process] [dict get $corner temp] \
        [dict get $switches nfet_length] $drain $input_level vgs 0.0 dc]
    set off_p [gmid::lookup $kit pfet_01v8_lvt [dict get $corner process] [dict get $corner temp] \
        [dict get $switches pfet_length] $drain [expr {$vdd - $input_level}] vgs 0.0 dc]
    dict create \
        ron [expr {1.0 / ($nfet_width * $conductance)}] \
        terminal_cap [expr {$nfet_width * [terminal_per_width $n $p $ratio]}] \
        reset_cap [expr {$nfet_width * [dict get $off_n cdd_w] + $pfet_width * [dict get $off_p cdd_w]}]
}
