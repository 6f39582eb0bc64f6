# Bias lines after the hold edge

namespace eval lines {
    variable steps_per_tau 40
}

# Charge step on each input node when the reset gate opens at a corner:
# half the channel charge of each of its devices that conducts, electrons
# from the nfet and holes from the pfet, over the input side of the S/H
proc lines::injection {kit targets switches corner} {
    set vdd [dict get $corner vdd]
    set input [dict get $targets input_cm]
    set process [dict get $corner process]
    set temp [dict get $corner temp]
    set charge 0.0
    foreach device {nfet_01v8_lvt pfet_01v8_lvt} key {nfet pfet} vgs [list [expr {$vdd - $input}] $input] sign {-1 1} {
        set point [gmid::lookup $kit $device $process $temp [dict get $switches ${key}_length] 0.01 \
            [expr {$key eq "nfet" ? $input : $vdd - $input}] vgs $vgs dc]
        set overdrive [expr {$vgs - [dict get $point vth]}]
        if {$overdrive > 0} {
            set charge [expr {$charge + $sign * 0.5 * [dict get $switches ${key}_width] * [dict get $point cgg_w] * $overdrive}]
        }
    }
    set input_side [expr {[dict get $targets cs] / [dict get $targets beta]}]
    expr {$charge / $input_side}
}

# Moves of the nodes that the lines couple to, each a jump at the hold
# edge and a part that follows with the common mode's time constant with
# the step held: the input nodes and the tail, which follow them, jump by
# the reset gate's charge and by beta times the outputs' common mode
# against vcm, and the CMFB followers' sources and its pairs' sources
# follow the outputs' common mode from its level at rest to its level
# with the step held
proc lines::moves {kit targets switches corner result cmfb vcm} {
    set beta [dict get $targets beta]
    set rest [dict get $result cm_rest]
    set held [dict get $result cm_held]
    set tau [expr {[dict get $result cm_held_tau_ns] * 1e-9}]
    set gain [dict get $cmfb prediction follower_gain]
    set jump [expr {[injection $kit $targets $switches $corner] + $beta * ($rest - $vcm)}]
    dict create \
        input [list $jump [expr {$beta * ($held - $rest)}] $tau] \
        follower [list 0.0 [expr {$gain * ($held - $rest)}] $tau]
}

# Gate and overlap capacitance of a device class at a gate voltage, and
# its gm
proc lines::loading {kit class corner vgs vds vsb} {
    set point [bias::point_at $kit $class $corner $vgs $vds $vsb]
    list [dict get $point cgg] [dict get $point cgd] [dict get $point gm] [dict get $point gds]
}

# The network of one corner: every diode and high-swing line of bias_gen
# and both masters, each with its capacitance, its conductance, the line
# that feeds it and the feed's transconductance, the nodes it couples to,
# and the output common mode that a volt on it moves against the CMFB.
# The cascode-gate outputs follow their high-swing lines through source
# followers and are not lines of their own. The booster lines move the
# boosters' own common mode, which each booster's loop holds, and are
# given no effect on the output common mode.
proc lines::network {kit targets spec classes nodes bias cmfb boosters result corner} {
    set vdd [dict get $corner vdd]
    set solved [bias::voltages $kit [dict remove $bias bypass] $corner]
    set values [dict get $solved values]
    lassign [bias::masters $kit $bias $corner] ngate vsg
    set points [dict get $result points]
    set held_gm [dict get $result cm_held_gm]
    set network [dict create]
    set bypass [expr {[dict exists $bias bypass] ? [dict get $bias bypass] : {}}]

    # masters
    set master [dict replace [dict get $bias master] name master]
    lassign [loading $kit $master $corner $ngate $ngate 0.0] cgg - gm gds
    dict set network ibias [dict create cap $cgg conductance [expr {$gm + $gds}] from {} drive 0.0 couplings {} sense 0.0 rail vss]
    set pmaster [dict replace [dict get $bias pmaster] name pmaster]
    lassign [loading $kit $pmaster $corner $vsg $vsg 0.0] cgg - gm gds
    set feed [bias::nfeed $bias [dict get $bias pmaster feed] "pmaster feed" [bias::master_unit $bias]]
    lassign [loading $kit $feed $corner $ngate [expr {$vdd - $vsg}] 0.0] feed_cap - feed_gm
    dict set network pgate [dict create cap $cgg conductance [expr {$gm + $gds}] from ibias drive $feed_gm couplings {} sense 0.0 rail vdd]
    dict set network ibias cap [expr {[dict get $network ibias cap] + $feed_cap}]

    # every branch line and its feed; a sink of a cascode-gate branch
    # loads its master line only
    dict for {name branch} [dict get $bias branches] {
        set branch [dict replace $branch name $name]
        set side [bias::side $branch]
        set master_line [expr {$side eq "n" ? "pgate" : "ibias"}]
        set master_gate [expr {$side eq "n" ? $vsg : $ngate}]
        lassign [bias::feeder $bias $branch feed $side $ngate $vsg] feeder
        if {[dict exists $branch copy]} {
            set master_line [dict get $branch copy line]
            set master_gate [dict get $values $master_line]
            set feeder [dict replace [dict get $branch copy class] name "$name copy"]
        }
        set gate [dict get $values $name]
        lassign [loading $kit $feeder $corner $master_gate [expr {max($vdd - $gate, 0.01)}] 0.0] feed_cap - feed_gm
        dict set network $master_line cap [expr {[dict get $network $master_line cap] + $feed_cap}]
        if {[dict get $branch kind] in {ncas pcas}} {
            lassign [bias::feeder $bias $branch sink [expr {$side eq "n" ? "p" : "n"}] $ngate $vsg] sink
            set sink_line [expr {$side eq "n" ? "ibias" : "pgate"}]
            lassign [loading $kit $sink $corner [expr {$side eq "n" ? $ngate : $vsg}] [dict get $values ${name}_node] 0.0] sink_cap
            dict set network $sink_line cap [expr {[dict get $network $sink_line cap] + $sink_cap}]
            continue
        }
        set replica [dict replace [dict get $branch class] name "$name replica"]
        if {[string match *diode [dict get $branch kind]]} {
            lassign [loading $kit $replica $corner $gate $gate 0.0] cgg - gm gds
        } else {
            lassign [loading $kit $replica $corner $gate [dict get $values ${name}_node] 0.0] cgg - gm gds
        }
        dict set network $name [dict create cap $cgg conductance [expr {$gm + $gds}] from $master_line drive $feed_gm \
            couplings {} sense 0.0 rail [expr {$side eq "n" ? "vss" : "vdd"}]]
    }

    # the gates that each line drives, with their couplings and effect
    set share [expr {double([dict get $cmfb fixed]) / [dict get $classes sink fingers]}]
    foreach {line load count coupling sense_scale} [list \
            vtail [dict get $points tail] 1 input 0.5 \
            vsink [dict get $points sink] [expr {2 * $share}] {} [expr {$share}] \
            vsrc [dict get $points source] 2 {} 1.0] {
        dict set network $line cap [expr {[dict get $network $line cap] + $count * [dict get $load cgg]}]
        if {$coupling ne ""} {
            dict set network $line couplings [linsert [dict get $network $line couplings] end \
                [list [expr {$count * [dict get $load cgd]}] $coupling]]
        }
        dict set network $line sense [expr {-$sense_scale * [dict get $load gm] / $held_gm}]
    }
    foreach booster $booster::names prefix {bp bn} {
        set op [dict get $result boosters $booster points]
        foreach role {tail load fold} count {1 2 2} {
            set line ${prefix}_$role
            dict set network $line cap [expr {[dict get $network $line cap] + $count * [dict get $op $role cgg]}]
        }
    }

    # The CMFB's follower sinks and pair tails hang on their own line, and
    # their drains follow the followers, which the CMFB senses alike
    set follower_sink [bias::device [lindex [dict get $targets bias master] 0] [lindex [dict get $targets bias master] 1] \
        [dict get $cmfb follower_sink] "cmfb follower sink"]
    set stack [cmfb::stack $kit $targets $cmfb $corner [dict get $nodes vcm] [dict get $nodes vcm]]
    set follower_node [dict get [lindex [dict get $stack followers] 0] node]
    set sink_gate [dict get $values bc_sink]
    lassign [loading $kit $follower_sink $corner $sink_gate $follower_node 0.0] cgg cgd
    dict set network bc_sink cap [expr {[dict get $network bc_sink cap] + 3 * $cgg}]
    set coupled [expr {2 * $cgd}]
    set tail [bias::device [lindex [dict get $targets bias master] 0] [lindex [dict get $targets bias master] 1] \
        [dict get $cmfb tail_sink] "cmfb tail"]
    foreach pair [dict get $stack pairs] {
        lassign [loading $kit $tail $corner $sink_gate [dict get $pair tail] 0.0] cgg cgd
        dict set network bc_sink cap [expr {[dict get $network bc_sink cap] + $cgg}]
        set coupled [expr {$coupled + $cgd}]
    }
    dict set network bc_sink couplings [linsert [dict get $network bc_sink couplings] end [list $coupled follower]]

    # The standing copies on vtail and vsrc move the controlled fingers
    # with the main devices on those lines, in the sense that keeps the
    # balance, so each line's effect is the difference of the two
    set gate [dict get [bias::diode $kit [dict replace [dict get $cmfb diode] name "cmfb diode"] $corner \
        [cmfb::standing $kit $cmfb $corner [dict create vtail [dict get $values vtail] vsrc [dict get $values vsrc]] 0.6]] vgs]
    foreach key {standing_tail standing_source} line {vtail vsrc} {
        set class [dict replace [dict get $cmfb $key] name "cmfb $key"]
        lassign [loading $kit $class $corner [dict get $values $line] [expr {$vdd - $gate}] 0.0] cgg cgd gm
        dict set network $line cap [expr {[dict get $network $line cap] + $cgg}]
        dict set network $line sense [expr {[dict get $network $line sense] + [dict get $cmfb control] * $gm / $held_gm}]
    }

    # bypass capacitors, source and drain on the line's rail
    dict for {line class} $bypass {
        lassign [loading $kit [dict replace $class name "$line bypass"] $corner \
            [line_voltage $line $values $ngate $vsg] 0.01 0.0] cgg
        dict set network $line cap [expr {[dict get $network $line cap] + $cgg}]
    }
    return $network
}

# Voltage of a line from its own rail
proc lines::line_voltage {line values ngate vsg} {
    switch -- $line {
        ibias { return $ngate }
        pgate { return $vsg }
        default { return [dict get $values $line] }
    }
}

# Residual of every line at a time after the hold edge: each line is a
# node of its capacitance and conductance, fed through its mirror by the
# line above and kicked through its couplings, integrated by fourth-order
# Runge-Kutta from the edge. Returns each line's residual in V and its
# effect on the output common mode in V.
proc lines::residuals {network moves time} {
    variable steps_per_tau
    set names [dict keys $network]
    set shortest Inf
    dict for {move entry} $moves {
        set shortest [expr {min($shortest, [lindex $entry 2])}]
    }
    dict for {name line} $network {
        set shortest [expr {min($shortest, [dict get $line cap] / [dict get $line conductance])}]
    }
    set steps [expr {max(200, int(ceil($time / $shortest * $steps_per_tau)))}]
    set dt [expr {$time / $steps}]

    # jumps at the edge put charge on the lines at once
    set state [dict create]
    dict for {name line} $network {
        set charge 0.0
        foreach coupling [dict get $line couplings] {
            lassign $coupling cap move
            set charge [expr {$charge + $cap * [lindex [dict get $moves $move] 0]}]
        }
        dict set state $name [expr {$charge / [dict get $line cap]}]
    }
    for {set step 0} {$step < $steps} {incr step} {
        set t [expr {$step * $dt}]
        set k1 [slopes $network $moves $state $t]
        set k2 [slopes $network $moves [advance $state $k1 [expr {$dt / 2}]] [expr {$t + $dt / 2}]]
        set k3 [slopes $network $moves [advance $state $k2 [expr {$dt / 2}]] [expr {$t + $dt / 2}]]
        set k4 [slopes $network $moves [advance $state $k3 $dt] [expr {$t + $dt}]]
        dict for {name value} $state {
            dict set state $name [expr {$value + $dt / 6 * ([dict get $k1 $name] + 2 * [dict get $k2 $name] \
                + 2 * [dict get $k3 $name] + [dict get $k4 $name])}]
        }
    }
    set result [dict create]
    dict for {name value} $state {
        dict set result $name [list $value [expr {[dict get $network $name sense] * $value}]]
    }
    return $result
}

# Rate of change of every line
proc lines::slopes {network moves state t} {
    set rates [dict create]
    dict for {name line} $network {
        set current [expr {-[dict get $line conductance] * [dict get $state $name]}]
        if {[dict get $line from] ne ""} {
            set current [expr {$current - [dict get $line drive] * [dict get $state [dict get $line from]]}]
        }
        foreach coupling [dict get $line couplings] {
            lassign $coupling cap move
            lassign [dict get $moves $move] - amplitude tau
            set current [expr {$current + $cap * $amplitude / $tau * exp(-$t / $tau)}]
        }
        dict set rates $name [expr {$current / [dict get $line cap]}]
    }
    return $rates
}

proc lines::advance {state rates dt} {
    dict for {name value} $state {
        dict set state $name [expr {$value + $dt * [dict get $rates $name]}]
    }
    return $state
}
