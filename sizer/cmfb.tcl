# Native-follower CMFB

namespace eval cmfb {
    variable pi [expr {acos(-1)}]
}

# Master gate voltage of the bias at a corner, from the bias targets alone
proc cmfb::master_gate {kit targets corner} {
    set settings [dict get $targets bias]
    lassign [dict get $settings pmaster] device length fingers feed unit
    set sizes [dict create reference [dict get $settings reference] \
        master [bias::device {*}[dict get $settings master]] \
        pmaster [dict replace [bias::device $device $length $fingers] feed $feed unit $unit]]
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

# Conductance of the degeneration between the two sources of a pair: its
# fingers in series, gate on vdd and body on vss, each in triode at the
# sources' mean and read from the tables' first drain voltage
proc cmfb::degeneration {kit sizes corner source} {
    lassign [dict get $sizes degeneration] device length count
    set vdd [dict get $corner vdd]
    set point [gmid::lookup $kit $device [dict get $corner process] [dict get $corner temp] $length \
        0.01 [expr {max($source, 0.0)}] vgs [expr {$vdd - $source}] dc]
    set finger [expr {[dict get $point gds_id] * [dict get $point id_w] * [dict get $::devices $device width]}]
    expr {$finger / $count}
}

# Source of a pair device at a current, with the body on vss, so the
# body bias is the source itself. It is found on the logarithm of the
# forward current by a bracketed secant that starts about the guess,
# because a trial source can sit above the drain while the loads settle,
# where no gate voltage would give the current.
proc cmfb::source_at {kit class corner gate drain current guess} {
    set goal [expr {log($current)}]
    set floor [expr {max($gate - 1.4, 0.0)}]
    set ceiling [expr {$gate + 0.45}]
    set mismatch [list apply {{kit class corner gate drain goal source} {
        expr {log([bias::id_at $kit $class $corner [expr {$gate - $source}] [expr {max($drain - $source, 0.01)}] $source]) - $goal}
    }} $kit $class $corner $gate $drain $goal]
    set low [expr {min(max($guess - 0.02, $floor), $ceiling)}]
    set high [expr {min(max($guess + 0.02, $floor), $ceiling)}]
    set low_value [{*}$mismatch $low]
    set high_value [{*}$mismatch $high]
    while {$low_value < 0 && $low > $floor} {
        set low [expr {max($floor, $low - 4 * ($high - $low))}]
        set low_value [{*}$mismatch $low]
    }
    while {$high_value > 0 && $high < $ceiling} {
        set high [expr {min($ceiling, $high + 4 * ($high - $low))}]
        set high_value [{*}$mismatch $high]
    }
    if {$low_value < 0} {
        return $low
    }
    if {$high_value > 0} {
        return $high
    }
    set side 0
    for {set i 0} {$i < 60} {incr i} {
        set source [expr {$low - $low_value * ($high - $low) / ($high_value - $low_value)}]
        set value [{*}$mismatch $source]
        if {abs($value) < 1e-9 || $high - $low < 1e-9} {
            return $source
        }
        if {$value > 0} {
            set low $source
            set low_value $value
            if {$side == 1} {
                set high_value [expr {$high_value / 2}]
            }
            set side 1
        } else {
            set high $source
            set high_value $value
            if {$side == -1} {
                set low_value [expr {$low_value / 2}]
            }
            set side -1
        }
    }
    return $source
}

# One sense pair at a corner: inputs a and b each stand on half of the
# tail fingers, and the degeneration between their sources carries the
# difference of their currents, which widens the range over which the
# pair senses. The current through the degeneration is found by a
# bracketed secant, because a larger share to a lowers a's source and
# raises b's, so the mismatch against the degeneration's own current
# falls steadily. Returns each device's current and point, both sources
# and the tail current.
proc cmfb::pair {kit targets sizes corner ngate a b load_a load_b} {
    set class [dict replace [dict get $sizes pair] name "cmfb pair"]
    set half [expr {[dict get $sizes tail_sink] / 2}]
    set source_a [expr {$a - 0.2}]
    set source_b [expr {$b - 0.2}]
    set current_a [sink $kit $targets $half $ngate $corner 0.3 "cmfb tail"]
    set current_b $current_a
    set shift 0.0
    for {set pass 0} {$pass < 10} {incr pass} {
        set conductance [degeneration $kit $sizes $corner [expr {($source_a + $source_b) / 2}]]
        set limit [expr {0.95 * min($current_a, $current_b)}]
        set points {}
        set next 0.0
        for {set i 0} {$i < 40} {incr i} {
            set shift [expr {min(max($next, -$limit), $limit)}]
            set source_a [source_at $kit $class $corner $a $load_a [expr {$current_a + $shift}] $source_a]
            set source_b [source_at $kit $class $corner $b $load_b [expr {$current_b - $shift}] $source_b]
            set value [expr {$conductance * ($source_a - $source_b) - $shift}]
            if {abs($value) < 1e-12} {
                break
            }
            lappend points [list $shift $value]
            if {[llength $points] == 1} {
                # first step: the pair devices in weak inversion at most,
                # so the mismatch falls at least as fast as 1 + 2 G / gm
                set slope [expr {-1 - 2 * $conductance / (30.0 * min($current_a, $current_b))}]
            } else {
                lassign [lindex $points end-1] x0 v0
                if {$shift == $x0 || $value == $v0} {
                    break
                }
                set slope [expr {($value - $v0) / ($shift - $x0)}]
            }
            set next [expr {$shift - $value / $slope}]
            if {abs($next - $shift) < 1e-13} {
                break
            }
        }
        set source_a [source_at $kit $class $corner $a $load_a [expr {$current_a + $shift}] $source_a]
        set source_b [source_at $kit $class $corner $b $load_b [expr {$current_b - $shift}] $source_b]
        set next_a [sink $kit $targets $half $ngate $corner [expr {max($source_a, 0.01)}] "cmfb tail"]
        set next_b [sink $kit $targets $half $ngate $corner [expr {max($source_b, 0.01)}] "cmfb tail"]
        set moved [expr {max(abs($next_a - $current_a), abs($next_b - $current_b))}]
        set current_a $next_a
        set current_b $next_b
        if {$moved < 1e-6 * $current_a} {
            break
        }
    }
    set devices {}
    set tails {}
    set master [dict get $targets bias master]
    set tail_class [bias::device [lindex $master 0] [lindex $master 1] $half "cmfb tail"]
    foreach gate [list $a $b] drain [list $load_a $load_b] source [list $source_a $source_b] current [list $current_a $current_b] {
        lappend devices [booster::point $kit $class $corner vgs [expr {$gate - $source}] [expr {max($drain - $source, 0.01)}] \
            [expr {max($source, 0.0)}]]
        lappend tails [booster::point $kit $tail_class $corner current $current [expr {max($source, 0.01)}] 0.0]
    }
    dict create tail [expr {min($source_a, $source_b)}] sources [list $source_a $source_b] \
        tail_current [expr {$current_a + $current_b}] devices $devices tails $tails conductance $conductance
}

# The whole CMFB at one corner with the outputs at level and its mirror
# about vcm: followers, both pairs, loads and the tails. Returns the nodes,
# the devices and their headroom.
proc cmfb::stack {kit targets sizes corner level vcm {other ""}} {
    set vdd [dict get $corner vdd]
    set ngate [master_gate $kit $targets $corner]
    if {$other eq ""} {
        set other [expr {2 * $vcm - $level}]
    }
    set fp [follower $kit $targets $sizes $corner $ngate $level]
    set fn [follower $kit $targets $sizes $corner $ngate $other]
    set fr [follower $kit $targets $sizes $corner $ngate $vcm]

    # loads: A takes the devices on the outputs' followers, B those on vcm's
    set load [dict replace [dict get $sizes load] name "cmfb load"]
    set va [expr {$vdd - 0.45}]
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
        foreach source [dict get $pair sources] tail [dict get $pair tails] side {a b} {
            lappend list "tail of pair $label under $side" [expr {$source - [dict get $tail vdsat] - $margin}]
        }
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
# vcm: the followers, both tails, the standing current and both load
# mirrors. The diodes are taken at the same gate voltage. lines holds the
# source-gate voltages of vtail and vsrc there.
proc cmfb::supply {kit targets sizes corner vcm lines} {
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

    # standing current, then both mirrors into diodes of the same size
    set gate [dict get [bias::diode $kit $diode $corner [standing $kit $sizes $corner $lines 0.6]] vgs]
    set standing [standing $kit $sizes $corner $lines $gate]
    set mirrored 0.0
    foreach node {va vb} {
        set mirrored [expr {$mirrored + [dict get $sizes mirror] * \
            [bias::id_at $kit $finger $corner [expr {$vdd - [dict get $stack $node]}] [expr {$vdd - $gate}] 0.0]}]
    }
    expr {$total + $standing + $mirrored}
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
    # the short mirror passes noticeably more than the ratio there. The
    # degeneration lowers each pair's transconductance by 1 + gm R / 2,
    # and the mirror is made as much larger to keep the loop gain.
    set vsg [dict get [bias::diode $kit $load $design $tail_current] vgs]
    set finger [bias::device $load_device $load_length 1 "cmfb mirror"]
    set per_finger [bias::id_at $kit $finger $design $vsg [expr {$vdd - [dict get $sink_point vgs]}] 0.0]
    set trial [dict create follower $follower follower_sink [dict get $settings follower_sink] \
        pair [bias::device $pair_device $pair_length $pair_fingers] tail_sink [dict get $settings tail_sink] \
        load $load degeneration [dict get $settings degeneration]]
    set balanced [lindex [dict get [stack $kit $targets $trial $design [dict get $nodes vcm] [dict get $nodes vcm]] pairs] 0]
    set pair_gm [dict get [lindex [dict get $balanced devices] 0] gm]
    set scale [expr {1 + $pair_gm / (2 * [dict get $balanced conductance])}]
    set mirror [expr {max(1, round($scale * $diode_current / $per_finger))}]

    # The return diode carries B's mirror at about the diode's density.
    # The standing current is drawn once the bias is known, by trim.
    set returned [bias::device [dict get $diode device] [dict get $diode length] \
        [expr {max(1, round($mirror * $per_finger / $diode_current))}] "cmfb return diode"]
    set sizes [dict merge $trial [dict create mirror $mirror diode $diode returned $returned]]
    dict set sizes spot [check $kit $targets $sizes $low $high [dict get $nodes vcm]]

    # controlled sink fingers per output for the common-mode loop's
    # crossover, each output loaded by CL, its own drains and Cs in series
    # with the input side. A and B move apart, so the diode sees twice
    # the change of either.
    set vcm [dict get $nodes vcm]
    set stack [stack $kit $targets $sizes $design $vcm $vcm]
    set balanced [lindex [dict get $stack pairs] 0]
    set pair_gm [dict get [lindex [dict get $balanced devices] 0] gm]
    set degenerated [expr {$pair_gm / (1 + $pair_gm / (2 * [dict get $balanced conductance]))}]
    set follower_point [dict get [lindex [dict get $stack followers] 0] point]
    set gain [expr {[dict get $follower_point gm] / ([dict get $follower_point gm] + [dict get $follower_point gmb] + [dict get $follower_point gds])}]
    set result [dict get $results [dict get $design name]]
    set beta [dict get $result beta]
    set load_cap [expr {[dict get $targets cl] + [dict get $result outpar] + [dict get $targets cs] * (1 - $beta)}]
    set transfer [expr {2 * $mirror * $per_finger / $tail_current * $degenerated * $gain}]
    set control [expr {int(ceil(2 * $pi * [dict get $settings cm_ugf] * $load_cap / $transfer - 1e-9))}]
    if {$control >= [dict get $sink fingers]} {
        error [format "the CMFB needs %d controlled sink fingers of the %d there are" $control [dict get $sink fingers]]
    }
    dict set sizes control $control
    dict set sizes fixed [expr {[dict get $sink fingers] - $control}]
    dict set sizes prediction [dict create pair_gm $pair_gm degenerated_gm $degenerated follower_gain $gain load_cap $load_cap \
        cm_ugf [expr {$control * $transfer / $load_cap / (2 * $pi)}] \
        ia [dict get $stack ia] ib [dict get $stack ib] diode_current $diode_current]
    return $sizes
}

# Current of the controlled sink fingers of one side with the outputs at
# outp and outn: the diode that drives them takes the standing current
# and A's mirror, less B's mirror returned, and each controlled finger
# copies it at the folding node
proc cmfb::controlled {kit targets sizes corner outp outn vcm folding lines} {
    set vdd [dict get $corner vdd]
    set stack [stack $kit $targets $sizes $corner $outp $vcm $outn]
    set load [dict get $sizes load]
    set finger [bias::device [dict get $load device] [dict get $load length] 1 "cmfb mirror"]
    set diode [dict replace [dict get $sizes diode] name "cmfb diode"]

    # diode current and gate, solved together because the mirrors' drains
    # sit on the gate
    set gate 0.6
    for {set pass 0} {$pass < 40} {incr pass} {
        set standing [standing $kit $sizes $corner $lines $gate]
        set into [expr {[dict get $sizes mirror] * [bias::id_at $kit $finger $corner [expr {$vdd - [dict get $stack va]}] [expr {$vdd - $gate}] 0.0]}]
        set out [returned $kit $sizes $corner [dict get $stack vb] $gate]
        set current [expr {$standing + $into - $out}]

        # B's mirror takes more than the diode is given, so the diode and
        # the controlled fingers are off
        if {$current <= 0} {
            return 0.0
        }
        set next [dict get [bias::diode $kit $diode $corner $current 0.0 $gate] vgs]
        if {abs($next - $gate) < 1e-6} {
            break
        }
        set gate $next
    }
    set sink [bias::device [dict get $diode device] [dict get $diode length] [dict get $sizes control] "controlled sink"]
    bias::id_at $kit $sink $corner $gate $folding 0.0
}

# Output common mode at which the controlled fingers of one side carry
# needed with the outputs half apart about it, found by halving because
# the controlled current rises with the common mode, and the CMFB's
# transconductance there
proc cmfb::balance {kit targets sizes corner vcm half needed folding lines} {
    if {![string is double -strict $needed] || $needed <= 0} {
        error "the CMFB's controlled fingers need a current in A above zero at [dict get $corner name], not '$needed'"
    }
    set reach [dict get $targets cmfb balance_reach]
    set low [expr {$vcm - $reach}]
    set high [expr {$vcm + $reach}]
    set at_low [controlled $kit $targets $sizes $corner [expr {$low + $half}] [expr {$low - $half}] $vcm $folding $lines]
    set at_high [controlled $kit $targets $sizes $corner [expr {$high + $half}] [expr {$high - $half}] $vcm $folding $lines]
    if {$needed < $at_low || $needed > $at_high} {
        error [format "the CMFB cannot give its controlled fingers %.2f uA within %.0f mV of vcm at %s with the outputs %.3f V apart: it gives %.2f to %.2f uA" \
            [expr {$needed * 1e6}] [expr {$reach * 1e3}] [dict get $corner name] [expr {2 * $half}] [expr {$at_low * 1e6}] [expr {$at_high * 1e6}]]
    }
    while {$high - $low > 2e-5} {
        set middle [expr {($low + $high) / 2}]
        if {[controlled $kit $targets $sizes $corner [expr {$middle + $half}] [expr {$middle - $half}] $vcm $folding $lines] < $needed} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set common [expr {($low + $high) / 2}]
    set step 1e-3
    set up [controlled $kit $targets $sizes $corner [expr {$common + $step + $half}] [expr {$common + $step - $half}] $vcm $folding $lines]
    set down [controlled $kit $targets $sizes $corner [expr {$common - $step + $half}] [expr {$common - $step - $half}] $vcm $folding $lines]
    list $common [expr {($up - $down) / (2 * $step)}]
}

# Current that the return mirror takes out of the CMFB's diode at its
# gate voltage: B's mirror into the return diode, whose gate is solved
# with it, copied by the return fingers at the diode's gate. The return
# diode has as many fingers as keep its gate near the diode's, so that
# both of A's and B's mirrors see about the same drain voltage.
proc cmfb::returned {kit sizes corner vb gate} {
    set vdd [dict get $corner vdd]
    set load [dict get $sizes load]
    set finger [bias::device [dict get $load device] [dict get $load length] [dict get $sizes mirror] "cmfb mirror"]
    set diode [dict replace [dict get $sizes returned] name "cmfb return diode"]
    set node $gate
    for {set pass 0} {$pass < 40} {incr pass} {
        set current [bias::id_at $kit $finger $corner [expr {$vdd - $vb}] [expr {max($vdd - $node, 0.01)}] 0.0]
        set next [dict get [bias::diode $kit $diode $corner $current 0.0 $node] vgs]
        if {abs($next - $node) < 1e-6} {
            break
        }
        set node $next
    }
    bias::id_at $kit $diode $corner $node $gate 0.0
}

# Standing current into the CMFB's diode at a gate voltage: copies of the
# main tail and of a source on vtail and vsrc, at the source-gate
# voltages that lines holds for the corner, so that the standing current
# follows the current that the main branches leave to the controlled
# fingers
proc cmfb::standing {kit sizes corner lines gate} {
    set vds [expr {max([dict get $corner vdd] - $gate, 0.01)}]
    set total 0.0
    foreach key {standing_tail standing_source} line {vtail vsrc} {
        set class [dict replace [dict get $sizes $key] name "cmfb $key"]
        set total [expr {$total + [bias::id_at $kit $class $corner [dict get $lines $line] $vds 0.0]}]
    }
    return $total
}

# Standing current that leaves the outputs' common mode at vcm at rest at
# one corner: with the pairs balanced, the controlled fingers carry what
# the main branches need at the gate that gives it, and the standing
# current is what the diode there takes less what A's mirror brings in
# and B's takes out. Returns it with that gate.
proc cmfb::standing_needed {kit targets sizes corner vcm needed folding} {
    set vdd [dict get $corner vdd]
    set stack [stack $kit $targets $sizes $corner $vcm $vcm]
    set diode [dict replace [dict get $sizes diode] name "cmfb diode"]
    set sink [bias::device [dict get $diode device] [dict get $diode length] [dict get $sizes control] "controlled sink"]
    set gate [bias::vgs_at $kit $sink $corner $needed $folding 0.0]
    set load [dict get $sizes load]
    set finger [bias::device [dict get $load device] [dict get $load length] 1 "cmfb mirror"]
    set into [expr {[dict get $sizes mirror] * [bias::id_at $kit $finger $corner [expr {$vdd - [dict get $stack va]}] [expr {$vdd - $gate}] 0.0]}]
    set out [returned $kit $sizes $corner [dict get $stack vb] $gate]
    list [expr {[bias::id_at $kit $diode $corner $gate $gate 0.0] - $into + $out}] $gate
}

# Choose the copies of the tail and the source whose standing current
# comes closest, at the worst corner, to what each corner needs for its
# output common mode to sit at vcm at rest, the least current among near
# equals. Each copy is plain fingers and a fraction of at most two
# stacks. needs holds for each corner the standing current and the
# diode's gate, and lines the source-gate voltages of vtail and vsrc.
proc cmfb::trim {kit targets sizes spec needs lines} {
    set settings [dict get $targets cmfb]
    set parts [dict create]
    foreach key {standing_tail standing_source} line {vtail vsrc} {
        set candidates {}
        foreach fraction [concat [list {}] [dict get $settings standing_fractions]] {
            for {set plain 0} {$plain <= [dict get $settings standing_limit]} {incr plain} {
                set stacks [concat [lrepeat $plain 1] $fraction]
                if {[llength $stacks] == 0} {
                    continue
                }
                set class [bias::stacked pfet_01v8_lvt 1.0 $stacks "cmfb $key"]
                set currents [dict create]
                dict for {name need} $needs {
                    set corner [sizer::corner $spec $name]
                    set gate [lindex $need 1]
                    dict set currents $name [bias::id_at $kit $class $corner [dict get $lines $name $line] \
                        [expr {[dict get $corner vdd] - $gate}] 0.0]
                }
                lappend candidates [list $class $currents]
            }
        }
        dict set parts $key $candidates
    }
    set best {}
    foreach tail [dict get $parts standing_tail] {
        lassign $tail tail_class tail_currents
        foreach source [dict get $parts standing_source] {
            lassign $source source_class source_currents
            set worst 0.0
            set most 0.0
            dict for {name need} $needs {
                set given [expr {[dict get $tail_currents $name] + [dict get $source_currents $name]}]
                set worst [expr {max($worst, abs($given / [lindex $need 0] - 1))}]
                set most [expr {max($most, $given)}]
            }
            if {$best eq "" || $worst < [lindex $best 0] - 0.002
                    || ($worst < [lindex $best 0] + 0.002 && $most < [lindex $best 1])} {
                set best [list $worst $most $tail_class $source_class]
            }
        }
    }
    lassign $best worst - tail_class source_class
    dict set sizes standing_tail $tail_class
    dict set sizes standing_source $source_class
    dict set sizes standing_error $worst
    return $sizes
}
