# Native-follower CMFB

namespace eval cmfb {
    variable pi [expr {acos(-1)}]
}

# Master gate voltage of the bias at a corner, from the bias targets alone
proc cmfb::master_gate {kit targets corner} {
    set settings [dict get $targets bias]
    lassign [dict get $settings pmaster] device length fingers feed
    set sizes [dict create reference [dict get $settings reference] \
        master [bias::device {*}[dict get $settings master]] \
        pmaster [dict replace [bias::device $device $length $fingers] feed $feed]]
    lindex [bias::masters $kit $sizes $corner] 0
}

# A mirror of the bias master, which sinks current, at a corner
proc cmfb::sink {kit targets fingers ngate corner vds name} {
    set master [dict get $targets bias master]
    set class [bias::device [lindex $master 0] [lindex $master 1] $fingers $name]
    bias::feed $kit $class $corner $ngate $vds
}

# Follower output for an output level: the source sits one native VGS
# below the gate, with the sink's current at that source voltage
proc cmfb::follower {kit targets sizes corner ngate level} {
    set vdd [dict get $corner vdd]
    set class [dict replace [dict get $sizes follower] name "cmfb follower"]
    set node [expr {$level - 0.2}]
    for {set pass 0} {$pass < 60} {incr pass} {
        set node [expr {max($node, 0.01)}]
        set current [sink $kit $targets [dict get $sizes follower_sink] $ngate $corner $node "cmfb follower sink"]
        set vgs [bias::vgs_at $kit $class $corner $current [expr {$vdd - $node}] $node]
        set next [expr {$level - $vgs}]
        if {abs($next - $node) < 1e-5} {
            break
        }
        set node [expr {$node + 0.7 * ($next - $node)}]
    }
    set point [booster::point $kit $class $corner current $current [expr {$vdd - $node}] $node]
    set source_class [bias::device {*}[lrange [dict get $targets bias master] 0 1] [dict get $sizes follower_sink] "cmfb follower sink"]
    set source [booster::point $kit $source_class $corner current $current $node 0.0]
    dict create node $node current $current point $point source $source
}

# One sense pair at a corner: inputs a and b share a tail from a mirror
# of the master, and their drains stand on the diode loads. Returns each
# device's current and point and the tail node.
proc cmfb::pair {kit targets sizes corner ngate a b load_a load_b} {
    set class [dict replace [dict get $sizes pair] name "cmfb pair"]
    set tail_current [sink $kit $targets [dict get $sizes tail_sink] $ngate $corner 0.3 "cmfb tail"]
    set low [expr {min($a, $b) - 0.6}]
    set high [expr {max($a, $b) + 0.3}]
    for {set i 0} {$i < 24} {incr i} {
        set tail [expr {($low + $high) / 2}]
        set tail_current [sink $kit $targets [dict get $sizes tail_sink] $ngate $corner [expr {max($tail, 0.01)}] "cmfb tail"]
        set total 0.0
        foreach gate [list $a $b] drain [list $load_a $load_b] {
            set vgs [expr {$gate - $tail}]
            set vds [expr {max($drain - $tail, 0.01)}]
            set total [expr {$total + [bias::id_at $kit $class $corner $vgs $vds [expr {max($tail, 0.0)}]]}]
        }
        if {$total > $tail_current} {
            set low $tail
        } else {
            set high $tail
        }
    }
    set devices {}
    foreach gate [list $a $b] drain [list $load_a $load_b] {
        lappend devices [booster::point $kit $class $corner vgs [expr {$gate - $tail}] [expr {max($drain - $tail, 0.01)}] \
            [expr {max($tail, 0.0)}]]
    }
    dict create tail $tail tail_current $tail_current devices $devices
}

# The whole CMFB at one corner with the outputs at level and its mirror
# about vcm: followers, both pairs, loads and the tails. Returns the nodes,
# the devices and their headroom.
proc cmfb::stack {kit targets sizes corner level vcm} {
    set vdd [dict get $corner vdd]
    set ngate [master_gate $kit $targets $corner]
    set other [expr {2 * $vcm - $level}]
    set fp [follower $kit $targets $sizes $corner $ngate $level]
    set fn [follower $kit $targets $sizes $corner $ngate $other]
    set fr [follower $kit $targets $sizes $corner $ngate $vcm]

    # loads: A takes the devices on the outputs' followers, B those on vcm's
    set load [dict replace [dict get $sizes load] name "cmfb load"]
    set va [expr {$vdd - 0.6}]
    set vb $va
    for {set pass 0} {$pass < 30} {incr pass} {
        set one [pair $kit $targets $sizes $corner $ngate [dict get $fp node] [dict get $fr node] $va $vb]
        set two [pair $kit $targets $sizes $corner $ngate [dict get $fn node] [dict get $fr node] $va $vb]
        set ia [expr {[dict get [lindex [dict get $one devices] 0] current] + [dict get [lindex [dict get $two devices] 0] current]}]
        set ib [expr {[dict get [lindex [dict get $one devices] 1] current] + [dict get [lindex [dict get $two devices] 1] current]}]
        set next_a [expr {$vdd - [dict get [bias::diode $kit $load $corner $ia] vgs]}]
        set next_b [expr {$vdd - [dict get [bias::diode $kit $load $corner $ib] vgs]}]
        if {abs($next_a - $va) < 1e-5 && abs($next_b - $vb) < 1e-5} {
            break
        }
        set va $next_a
        set vb $next_b
    }
    dict create followers [list $fp $fn $fr] pairs [list $one $two] va $va vb $vb ia $ia ib $ib
}

# Headroom of every device of the stack against its vdsat and the margin,
# as a list of {device spare}. A pair device that carries less than 5% of
# its tail is off, which is its region, and is left out. The followers'
# sinks must also keep the specification of 0.15 V.
proc cmfb::headroom {targets stack corner} {
    set vdd [dict get $corner vdd]
    set margin [dict get $targets saturation_margin]
    set floor [dict get $targets cmfb follower_floor]
    set list {}
    foreach follower [dict get $stack followers] label {outp outn vcm} {
        set node [dict get $follower node]
        lappend list "follower on $label" [expr {$vdd - $node - [dict get $follower point vdsat] - $margin}]
        lappend list "follower sink under $label" [expr {min($node - [dict get $follower source vdsat] - $margin, $node - $floor)}]
    }
    foreach pair [dict get $stack pairs] label {1 2} {
        set tail [dict get $pair tail]
        lappend list "tail of pair $label" [expr {$tail - $margin - 0.1}]
        foreach device [dict get $pair devices] side {a b} {
            if {[dict get $device current] < 0.05 * [dict get $pair tail_current]} {
                continue
            }
            lappend list "pair $label device $side" [expr {[dict get $device vds] - [dict get $device vdsat] - $margin}]
        }
    }
    return $list
}

# Spare of a follower's sink: its vdsat and the margin, and the floor
proc cmfb::sink_spare {node vdsat margin floor} {
    expr {min($node - $vdsat - $margin, $node - $floor)}
}

# Tightest of a list of spots {spare device crossing level}, refused when
# its spare is negative
proc cmfb::tightest {spots} {
    if {[llength $spots] == 0} {
        error "the CMFB check has no spot to judge"
    }
    set worst {}
    foreach spot $spots {
        if {[llength $spot] != 4 || ![string is double -strict [lindex $spot 0]]} {
            error "the CMFB check cannot read the spot {$spot}"
        }
        if {$worst eq "" || [lindex $spot 0] < [lindex $worst 0]} {
            set worst $spot
        }
    }
    lassign $worst spare device where level
    if {$spare < 0} {
        error [format "the CMFB's %s leaves its region at %s with the outputs at %.3f V: %.0f mV short" \
            $device $where $level [expr {-$spare * 1e3}]]
    }
    return $worst
}

# Check the whole stack at every crossing of process and temperature at
# 1.3 V over the output range, refusing with the crossing, the device and
# the output level of the worst spot. Returns the tightest spot.
proc cmfb::check {kit targets sizes low high vcm} {
    set spots {}
    set step [dict get $targets cmfb level_step]
    set margin [dict get $targets saturation_margin]
    set floor [dict get $targets cmfb follower_floor]
    foreach crossing [bias::crossings] {
        set vdd [dict get $crossing vdd]
        set ngate [master_gate $kit $targets $crossing]
        set where [dict get $crossing name]

        # each follower alone over the whole range
        for {set level $low} {$level <= $high + 1e-9} {set level [expr {$level + $step}]} {
            set follower [follower $kit $targets $sizes $crossing $ngate $level]
            set node [dict get $follower node]
            lappend spots [list [expr {$vdd - $node - [dict get $follower point vdsat] - $margin}] follower $where $level]
            lappend spots [list [sink_spare $node [dict get $follower source vdsat] $margin $floor] "follower sink" $where $level]
        }

        # the whole stack with the outputs apart about vcm, as far as both
        # stay in the range
        set reach [expr {min($high - $vcm, $vcm - $low)}]
        for {set offset -$reach} {$offset <= $reach + 1e-9} {set offset [expr {$offset + $step}]} {
            set level [expr {$vcm + $offset}]
            set stack [stack $kit $targets $sizes $crossing $level $vcm]
            foreach {device spare} [headroom $targets $stack $crossing] {
                lappend spots [list $spare $device $where $level]
            }
        }
    }
    tightest $spots
}

# Current that the CMFB draws from vdd at one corner with the outputs at
# vcm: the followers, both tails, the standing current with its feed and
# both load mirrors. The diodes are taken at the same gate voltage.
proc cmfb::supply {kit targets sizes corner vcm} {
    set vdd [dict get $corner vdd]
    set stack [stack $kit $targets $sizes $corner $vcm $vcm]
    set total 0.0
    foreach follower [dict get $stack followers] {
        set total [expr {$total + [dict get $follower current]}]
    }
    foreach pair [dict get $stack pairs] {
        set total [expr {$total + [dict get $pair tail_current]}]
    }
    set load [dict get $sizes load]
    set finger [bias::device [dict get $load device] [dict get $load length] 1 "cmfb mirror"]
    set diode [dict replace [dict get $sizes diode] name "cmfb diode"]

    # standing feed and its diode, then the standing current and both
    # mirrors into diodes of the same size
    set ngate [master_gate $kit $targets $corner]
    set feed [sink $kit $targets [dict get $sizes standing_feed] $ngate $corner 0.5 "cmfb standing feed"]
    set standing_diode [dict get $sizes standing_diode]
    set vsg [dict get [bias::diode $kit $standing_diode $corner $feed] vgs]
    set standing_finger [bias::device [dict get $standing_diode device] [dict get $standing_diode length] 1 "cmfb standing"]
    set gate [dict get [bias::diode $kit $diode $corner [expr {[dict get $sizes standing] * $feed}]] vgs]
    set standing [expr {[dict get $sizes standing] * [bias::id_at $kit $standing_finger $corner $vsg [expr {$vdd - $gate}] 0.0]}]
    set mirrored 0.0
    foreach node {va vb} {
        set mirrored [expr {$mirrored + [dict get $sizes mirror] * \
            [bias::id_at $kit $finger $corner [expr {$vdd - [dict get $stack $node]}] [expr {$vdd - $gate}] 0.0]}]
    }
    expr {$total + $feed + $standing + $mirrored}
}

# Size the CMFB, once its stack has passed the check over the output range
# from low to high. An NMOS diode at the sinks' density drives part of the
# sinks' fingers. It carries a standing current from the bias master, plus
# the A load's current mirrored in and less the B load's current mirrored
# and returned: a rise of the outputs' common mode steers the pairs
# towards A, the controlled sinks take more and the outputs come down.
# The loads run at a low density, so that the pairs keep their headroom
# where the natives shift least, which leaves them in weak inversion with
# a mirror gain that moves a lot with process and temperature. The
# standing current sets the balance, and A and B are mirrored alike, so
# that this gain sets only the loop gain and not the balance point.
proc cmfb::size {kit targets spec classes nodes results low high} {
    variable pi
    set settings [dict get $targets cmfb]
    set design [sizer::corner $spec [dict get $targets design_corner]]
    set vdd [dict get $design vdd]
    set ngate [master_gate $kit $targets $design]
    set points [dict get $results [dict get $design name] points]

    # followers with their gate area
    lassign [dict get $settings follower] device length fingers
    set follower [bias::device $device $length $fingers]
    set area [expr {[dict get $follower width] * $length}]
    if {$area < [dict get $settings follower_area] - 1e-9} {
        error [format "a CMFB follower has %.1f um2 of gate, less than %.1f um2" $area [dict get $settings follower_area]]
    }
    lassign [dict get $settings pair] pair_device pair_length pair_fingers
    lassign [dict get $settings load] load_device load_length load_fingers
    set load [bias::device $load_device $load_length $load_fingers "cmfb load"]

    # mirror from A into a one-finger NMOS diode at the sinks' density
    set sink [dict get $classes sink]
    set sink_point [dict get $points sink]
    set diode [bias::device [dict get $sink device] [dict get $sink length] 1 "cmfb diode"]
    set diode_current [bias::id_at $kit $diode $design [dict get $sink_point vgs] [dict get $sink_point vgs] 0.0]
    set tail_current [sink $kit $targets [dict get $settings tail_sink] $ngate $design 0.3 "cmfb tail"]

    # A carries the tail's current with the pairs balanced; each mirror
    # finger is read at its own drain voltage, the diode's gate, because
    # the short mirror passes noticeably more than the ratio there
    set vsg [dict get [bias::diode $kit $load $design $tail_current] vgs]
    set finger [bias::device $load_device $load_length 1 "cmfb mirror"]
    set per_finger [bias::id_at $kit $finger $design $vsg [expr {$vdd - [dict get $sink_point vgs]}] 0.0]
    set mirror [expr {max(1, round($diode_current / $per_finger))}]

    # standing current: a PMOS diode of the master's device, fed from the
    # NMOS master, mirrored into the diode at the diode's design current
    set pmaster [dict get $targets bias pmaster]
    set standing_feed [dict get $settings standing_feed]
    set feed_current [sink $kit $targets $standing_feed $ngate $design 0.5 "cmfb standing feed"]
    set standing_diode [bias::device [lindex $pmaster 0] [lindex $pmaster 1] 1 "cmfb standing diode"]
    set standing_vsg [dict get [bias::diode $kit $standing_diode $design $feed_current] vgs]
    set standing_finger [bias::id_at $kit $standing_diode $design $standing_vsg [expr {$vdd - [dict get $sink_point vgs]}] 0.0]
    set standing [expr {max(1, round($diode_current / $standing_finger))}]

    set sizes [dict create \
        follower $follower follower_sink [dict get $settings follower_sink] \
        pair [bias::device $pair_device $pair_length $pair_fingers] tail_sink [dict get $settings tail_sink] \
        load $load mirror $mirror diode $diode \
        standing_feed $standing_feed standing_diode $standing_diode standing $standing]
    dict set sizes spot [check $kit $targets $sizes $low $high [dict get $nodes vcm]]

    # controlled sink fingers per output for the common-mode loop's
    # crossover, each output loaded by CL, its own drains and Cs in series
    # with the input side. A and B move apart, so the diode sees twice
    # the change of either.
    set vcm [dict get $nodes vcm]
    set stack [stack $kit $targets $sizes $design $vcm $vcm]
    set pair_gm [dict get [lindex [dict get [lindex [dict get $stack pairs] 0] devices] 0] gm]
    set follower_point [dict get [lindex [dict get $stack followers] 0] point]
    set gain [expr {[dict get $follower_point gm] / ([dict get $follower_point gm] + [dict get $follower_point gmb] + [dict get $follower_point gds])}]
    set result [dict get $results [dict get $design name]]
    set beta [dict get $result beta]
    set load_cap [expr {[dict get $targets cl] + [dict get $result outpar] + [dict get $targets cs] * (1 - $beta)}]
    set transfer [expr {2 * $mirror * $per_finger / $tail_current * $pair_gm * $gain}]
    set control [expr {int(ceil(2 * $pi * [dict get $settings cm_ugf] * $load_cap / $transfer - 1e-9))}]
    if {$control >= [dict get $sink fingers]} {
        error [format "the CMFB needs %d controlled sink fingers of the %d there are" $control [dict get $sink fingers]]
    }
    dict set sizes control $control
    dict set sizes fixed [expr {[dict get $sink fingers] - $control}]
    dict set sizes prediction [dict create pair_gm $pair_gm follower_gain $gain load_cap $load_cap \
        cm_ugf [expr {$control * $transfer / $load_cap / (2 * $pi)}] \
        ia [dict get $stack ia] ib [dict get $stack ib] diode_current $diode_current]
    return $sizes
}
