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
    # Cs (1 - beta) / beta at the designed beta.
    set load [expr {$cs * (1 - $beta)}]
    set pole_needed [expr {$ratio * $beta * $wu}]
    set width_needed [expr {$pole_needed * $load / $conductance}]
    set nfet_fingers [ota::fingers nfet_01v8_lvt $width_needed]
    set nfet_width [expr {$nfet_fingers * [dict get $::devices nfet_01v8_lvt width]}]
    set pfet_fingers [ota::fingers pfet_01v8_lvt [expr {$nfet_width * $pfet_ratio}]]
    set pfet_width [expr {$pfet_fingers * [dict get $::devices pfet_01v8_lvt width]}]
    set actual [expr {$nfet_width * [lindex [conductance $kit [dict replace $settings pfet_ratio [expr {$pfet_width / $nfet_width}]] $level] 0]}]

    # Each terminal of an on gate carries half its channel and its junction.
    set output_cap [expr {$nfet_width * ([dict get $n cgg_w] / 2 + [dict get $n cdd_w]) \
        + $pfet_width * ([dict get $p cgg_w] / 2 + [dict get $p cdd_w])}]
    set input_cap [expr {$nfet_width * [dict get $n cdd_w] + $pfet_width * [dict get $p cdd_w]}]

    dict create \
        level $level \
        ron [expr {1.0 / $actual}] \
        load $load \
        pole [expr {$actual / $load}] \
        pole_needed $pole_needed \
        nfet_length $nfet_length pfet_length $pfet_length \
        nfet_fingers $nfet_fingers nfet_width $nfet_width \
        pfet_fingers $pfet_fingers pfet_width $pfet_width \
        output_cap $output_cap input_cap $input_cap
}
