# Gain boosters

namespace eval booster {
    variable pi [expr {acos(-1)}]
    variable roles {tail input reference fold cascode load}
    variable names {booster_p booster_n}

    # Crossings of the output-level check
    variable processes {tt ss ff sf fs}
    variable temperatures {-40 27 85}
    variable supplies {1.3 1.4 1.5}
}

# MIM capacitance of a plate W x L um at a corner. The kit widens both
# sides by 0.15 um, and its cap corners move the area capacitance.
proc booster::mim {width length corner} {
    set area 2e-15
    switch -- [dict get $corner cap] {
        high { set area 2.23e-15 }
        low { set area 1.78e-15 }
    }
    expr {$area * ($width + 0.15) * ($length + 0.15)}
}

# Every quantity of one device in absolute units, given its current or its
# gate voltage
proc booster::point {kit class corner by value vds vsb} {
    set name [dict get $class name]
    if {$vds <= 0} {
        error [format "the %s devices have no headroom at %s: VDS = %.3f V" $name [dict get $corner name] $vds]
    }
    if {$vsb < 0} {
        set vsb 0.0
    }
    set width [dict get $class width]
    switch -- $by {
        current { set point [gmid::lookup $kit [dict get $class device] [dict get $corner process] [dict get $corner temp] \
            [dict get $class length] $vds $vsb id_w [expr {$value / $width}] dc] }
        vgs { set point [gmid::lookup $kit [dict get $class device] [dict get $corner process] [dict get $corner temp] \
            [dict get $class length] $vds $vsb vgs $value dc] }
        default { error "unknown input $by" }
    }
    ota::absolute $point $width
}

# Crossings of process, temperature and supply, each as a corner
proc booster::crossings {} {
    variable processes
    variable temperatures
    variable supplies
    set list {}
    foreach process $processes {
        foreach temp $temperatures {
            foreach vdd $supplies {
                lappend list [dict create name "$process ${temp} C ${vdd} V" process $process temp $temp vdd $vdd cap typical]
            }
        }
    }
    return $list
}

# The main amplifier as one booster sees it: its input node and the main
# cascode, with voltages read from the rail of the booster's input pair
proc booster::main_side {targets name classes points corner nodes} {
    set nodes [ota::at [dict get $targets kit] $nodes $corner]
    set config [dict get $targets boosters $name]
    set vdd [dict get $corner vdd]
    set cascode [dict get $config drives]
    set x [dict get $nodes [dict get $config node]]
    set vcm [dict get $nodes vcm]
    if {$name eq "booster_p"} {
        set gx [expr {[dict get $points sink gds] + [dict get $points pair gds]}]
        set cx [expr {[dict get $points sink cdd] + [dict get $points pair cdd] + [dict get $points ncas cgs]}]
    } else {
        set vcm [expr {$vdd - $vcm}]
        set gx [dict get $points source gds]
        set cx [expr {[dict get $points source cdd] + [dict get $points pcas cgs]}]
    }
    set point [dict get $points $cascode]
    set side [dict create x $x vcm $vcm class [dict replace [dict get $classes $cascode] name $cascode] point $point \
        out [expr {$x + [dict get $point vgs]}] gx $gx cx $cx]
    if {[dict exists $nodes ${name}_fold]} {
        dict set side y [dict get $nodes ${name}_fold]
    }
    return $side
}

# The main cascode alone as one booster sees it at a crossing, which is all
# that the output level needs
proc booster::cascode_side {targets name classes corner nodes} {
    set nodes [ota::at [dict get $targets kit] $nodes $corner]
    set config [dict get $targets boosters $name]
    set cascode [dict get $config drives]
    set vcm [dict get $nodes vcm]
    if {$name eq "booster_n"} {
        set vcm [expr {[dict get $corner vdd] - $vcm}]
    }
    set side [dict create x [dict get $nodes [dict get $config node]] vcm $vcm \
        class [dict replace [dict get $classes $cascode] name $cascode]]
    if {[dict exists $nodes ${name}_fold]} {
        dict set side y [dict get $nodes ${name}_fold]
    }
    return $side
}

# Level that the booster output must hold for the main cascode at a current
# factor and an output shift, read from the booster's input rail
proc booster::level {kit main corner factor shift} {
    set class [dict get $main class]
    set x [dict get $main x]
    set current [expr {$factor * [dict get $class current]}]
    set vds [expr {[dict get $main vcm] + $shift - $x}]
    set point [point $kit $class $corner current $current $vds $x]
    expr {$x + [dict get $point vgs]}
}

# Largest fall and rise of the booster output in the step, over every
# crossing. The main cascode's current spans the booster's step range and
# each output moves by half the differential step.
proc booster::travel {kit targets name classes nodes} {
    set config [dict get $targets boosters $name]
    set half [expr {[dict get $targets step] / 2.0}]
    set down 0.0
    set up 0.0
    set down_at ""
    set up_at ""
    foreach crossing [crossings] {
        set main [cascode_side $targets $name $classes $crossing $nodes]
        set rest [level $kit $main $crossing 1.0 0.0]
        set levels {}
        foreach factor [concat 1.0 [dict get $config step_current]] {
            foreach shift [list -$half 0.0 $half] {
                lappend levels [level $kit $main $crossing $factor $shift]
            }
        }
        set fall [expr {$rest - [tcl::mathfunc::min {*}$levels]}]
        set rise [expr {[tcl::mathfunc::max {*}$levels] - $rest}]
        if {$fall > $down} {
            set down $fall
            set down_at [dict get $crossing name]
        }
        if {$rise > $up} {
            set up $rise
            set up_at [dict get $crossing name]
        }
    }
    dict create down $down up $up down_at $down_at up_at $up_at
}

# Operating point and small-signal figures of one booster at one corner
proc booster::operating_point {kit targets name sizes corner main} {
    variable pi
    set vdd [dict get $corner vdd]
    set x [dict get $main x]
    set out [dict get $main out]
    set y [expr {[dict exists $main y] ? [dict get $main y] : [dict get $sizes nodes folding]}]
    foreach role {tail input reference fold cascode load} {
        set $role [dict replace [dict get $sizes $role] name "$name $role"]
    }
    set tail_current [dict get $tail current]
    set load_current [dict get $load current]
    set fold_current {}
    if {[dict exists $main currents]} {
        set tail_current [dict get $main currents tail]
        set load_current [dict get $main currents load]
        set fold_current [dict get $main currents fold]
    }

    # Solve the tail node so that the inputs and the reference share the
    # tail. Where the bias sets the fold current too, the input nodes move
    # until the inputs carry what the folds leave after the loads.
    set reference_x $x
    for {set round 0} {$round < 8} {incr round} {
    set node [expr {$x + 0.5}]
    for {set pass 1} {$pass <= 40} {incr pass} {
        if {$node <= $y || $node >= $vdd} {
            error [format "%s has no tail node at %s: it would sit at %.3f V" $name [dict get $corner name] $node]
        }
        set in [point $kit $input $corner vgs [expr {$node - $x}] [expr {$node - $y}] [expr {$vdd - $node}]]
        set ref [point $kit $reference $corner vgs [expr {$node - $reference_x}] $node [expr {$vdd - $node}]]
        set total [expr {2 * [dict get $in current] + [dict get $ref current]}]
        set slope [expr {2 * ([dict get $in gm] + [dict get $in gds] + [dict get $in gmb]) \
            + [dict get $ref gm] + [dict get $ref gds] + [dict get $ref gmb]}]
        set step [expr {($tail_current - $total) / $slope}]
        set step [expr {max(-0.05, min(0.05, $step))}]
        set node [expr {$node + $step}]
        if {abs($step) < 1e-7} {
            break
        }
        if {$pass == 40} {
            error "the tail node of $name did not converge at [dict get $corner name]"
        }
    }
    set input_current [dict get $in current]
    if {$fold_current eq ""} {
        break
    }
    set gm3 [dict get $ref gm]
    set sensing [expr {[dict get $in gm] * $gm3 / (2 * [dict get $in gm] + $gm3)}]
    set excess [expr {$fold_current - $load_current - $input_current}]
    if {abs($excess) < 1e-10} {
        break
    }
    set x [expr {$x - $excess / $sensing}]
    set out [expr {$out - $excess / $sensing}]
    }
    if {$fold_current eq ""} {
        set fold_current [expr {$input_current + $load_current}]
    }

    # every device at its own terminal voltages
    set points [dict create \
        input $in reference $ref \
        tail [point $kit $tail $corner current $tail_current [expr {$vdd - $node}] 0.0] \
        fold [point $kit $fold $corner current $fold_current $y 0.0] \
        cascode [point $kit $cascode $corner current $load_current [expr {$out - $y}] $y] \
        load [point $kit $load $corner current $load_current [expr {$vdd - $out}] 0.0]]
    set headroom [dict create]
    dict for {role device} $points {
        dict set headroom $role [expr {[dict get $device vds] - [dict get $device vdsat]}]
    }

    # gate voltages, read from the input rail
    set bias [dict create \
        tail [expr {$vdd - [dict get $points tail vgs]}] \
        fold [dict get $points fold vgs] \
        cascode [expr {$y + [dict get $points cascode vgs]}] \
        load [expr {$vdd - [dict get $points load vgs]}] \
        reference $x]

    # Gain of the folded booster: the share of the input current that
    # reaches the cascode, with its drain shorted, times the output
    # resistance
    set wiring [dict get $targets wiring_cap]
    set c [dict get $points cascode]
    set below [expr {1.0 / ([dict get $points fold gds] + [dict get $in gds])}]
    set ro [expr {1.0 / [dict get $c gds]}]
    set transconductance [expr {[dict get $c gm] + [dict get $c gmb]}]
    set cascoded [expr {$ro + $below + $transconductance * $ro * $below}]
    set gout [expr {[dict get $points load gds] + 1.0 / $cascoded}]
    set gm_in [dict get $in gm]
    set share [expr {$below / ($below + $ro / (1 + $transconductance * $ro))}]
    set gm_aux [expr {$gm_in * $share}]

    # Load of the output, taken at w_aux: the main cascode's Cgs counts
    # only for the part of the gate swing that its source does not follow
    set cc [mim [dict get $sizes cc width] [dict get $sizes cc length] $corner]
    set cpar [parasitic $main [dict get $in cgg] [expr {[dict get $points load cdd] + [dict get $c cdd] + $wiring}] \
        $gm_aux $cc]
    set cpar0 [parasitic $main [dict get $in cgg] [expr {[dict get $points load cdd] + [dict get $c cdd] + $wiring}] \
        $gm_aux 0.0]
    set cfold [expr {[dict get $points fold cdd] + [dict get $in cdd] + [dict get $c cgs] \
        + [dict get $c cdd] - [dict get $c cgd] + $wiring}]
    set ctot [expr {$cc + $cpar}]

    # Input-node shift for 1% more current in the folds, the tail or the
    # loads. Each input's share of a common-mode input step is gm1 gm3 /
    # (2 gm1 + gm3), because the tail node follows.
    set gm3 [dict get $ref gm]
    set sensing [expr {$gm_in * $gm3 / (2 * $gm_in + $gm3)}]
    set sign [expr {$name eq "booster_p" ? 1 : -1}]
    set shifts [dict create \
        fold [expr {-$sign * 0.01 * $fold_current / $sensing}] \
        tail [expr {$sign * 0.01 * $tail_current * $gm_in / (2 * $gm_in + $gm3) / $sensing}] \
        load [expr {$sign * 0.01 * $load_current / $sensing}]]

    # output range that keeps the load and the cascode saturated
    set margin [dict get $targets saturation_margin]
    set high [expr {$vdd - [dict get $points load vdsat] - $margin}]
    set low [expr {$y + [dict get $c vdsat] + $margin}]

    dict create points $points headroom $headroom bias $bias shifts $shifts \
        classes [dict create tail $tail fold $fold load $load] \
        input_node $x input_shift [expr {$x - $reference_x}] \
        level [real $name $vdd $out] \
        reach_low [expr {min([real $name $vdd $low], [real $name $vdd $high])}] \
        reach_high [expr {max([real $name $vdd $low], [real $name $vdd $high])}] \
        tail_node $node input_current $input_current fold_current $fold_current \
        load_current $load_current tail_current $tail_current reference_current [dict get $ref current] \
        gm_in $gm_in gm_aux $gm_aux gout $gout a0 [expr {$gm_aux / $gout}] share $share \
        cpar $cpar cc $cc ctot $ctot cin [dict get $in cgg] \
        waux [expr {$gm_aux / $ctot}] waux0 [expr {$gm_aux / $cpar0}] \
        wb0 [expr {$gout / $ctot}] \
        wby [expr {($transconductance + 1.0 / $below) / $cfold}]
}

# Differential input-referred noise density of a booster at its operating
# point, both halves. The inputs and folds reach the output through the
# share that the cascode takes, and the loads directly.
proc booster::noise {kit name sizes corner op} {
    set density 0.0
    foreach role {input fold load} {
        set class [dict get $sizes $role]
        set device [dict get $op points $role]
        set point [gmid::lookup $kit [dict get $class device] [dict get $corner process] [dict get $corner temp] \
            [dict get $class length] [dict get $device vds] [expr {max(0.0, [dict get $device vsb])}] \
            vgs [dict get $device vgs]]
        set power [expr {([dict get $point thermal_w] + [dict get $point flicker_w]) * [dict get $class width]}]
        if {$role eq "load"} {
            set power [expr {$power / ([dict get $op share] ** 2)}]
        }
        set density [expr {$density + $power}]
    }
    expr {2 * $density / ([dict get $op gm_in] ** 2)}
}

# Capacitance that the booster output drives at its own unity-gain
# frequency: the main cascode's gate, of which Cgs counts by the swing left
# across it while the source follows, and the booster's own drains
proc booster::parasitic {main cin drains gm_aux cc} {
    set point [dict get $main point]
    set cgs [dict get $point cgs]
    set rest [expr {[dict get $point cgg] - $cgs}]
    set follow [expr {[dict get $point gm]}]
    set hold [expr {[dict get $point gm] + [dict get $point gmb] + [dict get $point gds] + [dict get $main gx]}]
    set cx [expr {[dict get $main cx] + $cin}]
    set cpar [expr {[dict get $point cgg] + $drains}]
    for {set pass 0} {$pass < 8} {incr pass} {
        set w [expr {$gm_aux / ($cc + $cpar)}]
        set real [expr {$hold - $follow}]
        set imaginary [expr {$w * $cx}]
        set left [expr {sqrt(($real * $real + $imaginary * $imaginary) / ($hold * $hold + $imaginary * $imaginary))}]
        set cpar [expr {$rest + $cgs * $left + $drains}]
    }
    return $cpar
}

# Phase margin of a loop gain a0 k / ((1 + s/w1)(1 + s/w2)(1 + s/w3)), and
# the frequency where it crosses unity
proc booster::loop_margin {a0 w1 w2 w3} {
    variable pi
    if {$a0 <= 1} {
        error [format "a loop gain of %.3g never crosses unity" $a0]
    }
    set low [expr {$w1 * 1e-3}]
    set high [expr {$w1 * $a0 * 1e3}]
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude [expr {$a0 / sqrt((1 + ($middle / $w1) ** 2) * (1 + ($middle / $w2) ** 2) * (1 + ($middle / $w3) ** 2))}]
        if {$magnitude > 1} {
            set low $middle
        } else {
            set high $middle
        }
        if {$high / $low < 1 + 1e-9} {
            break
        }
    }
    set crossing [expr {sqrt($low * $high)}]
    set lag [expr {atan($crossing / $w1) + atan($crossing / $w2) + atan($crossing / $w3)}]
    list $crossing [expr {180.0 - $lag * 180.0 / $pi}]
}

# Booster figures at one corner against the main amplifier's prediction
# there, which already holds the booster's input capacitance
proc booster::figures {targets name booster result} {
    set side [expr {$name eq "booster_p" ? "down" : "up"}]
    set crossing [dict get $result crossing]
    set wsrc [dict get $result sides $side wsrc]
    set k [dict get $result sides $side follower]
    lassign [loop_margin [expr {[dict get $booster a0] * $k}] [dict get $booster wb0] [dict get $booster wby] $wsrc] \
        loop_crossing margin
    set tau [expr {1.0 / $crossing}]
    dict create \
        a0 [dict get $booster a0] \
        gain_db [expr {20 * log10([dict get $booster a0])}] \
        waux [dict get $booster waux] waux0 [dict get $booster waux0] \
        low_edge $crossing high_edge $wsrc \
        low_margin [expr {[dict get $booster waux] / $crossing}] \
        high_margin [expr {$wsrc / [dict get $booster waux]}] \
        loop_crossing $loop_crossing loop_margin $margin \
        loop_low_margin [expr {$loop_crossing / $crossing}] \
        cc_ratio [expr {[dict get $booster cc] / [dict get $booster cpar]}] \
        tau $tau
}

# Size one booster for the main amplifier's predictions at every corner:
# first on continuous widths, then again on whole fingers, where only the
# currents, Cc and the folding node move
proc booster::size {kit targets spec name classes nodes results {factors {}}} {
    set config [dict get $targets boosters $name]
    set design [sizer::corner $spec [dict get $targets design_corner]]
    set travel [travel $kit $targets $name $classes $nodes]

    # main side at every corner, with voltages from the input rail
    set mains [dict create]
    dict for {corner_name result} $results {
        set corner [sizer::corner $spec $corner_name]
        dict set mains $corner_name [main_side $targets $name $classes [dict get $result points] $corner $nodes]
    }
    set design_main [dict get $mains [dict get $design name]]

    set needs [dict create current 5e-6 side 5.0 folding 0.2]
    foreach stage {continuous fingers} {
        for {set pass 1} {$pass <= 40} {incr pass} {
            set input_current [dict get $needs current]
            set load_current [expr {[dict get $targets booster_load_ratio] * $input_current}]
            if {$stage eq "continuous"} {
                set sizes [widths $kit $config $design $design_main $input_current $load_current [dict get $needs folding]]
            } else {
                set sizes [with_currents $sizes $input_current $load_current]
            }
            dict set sizes cc [dict create width [dict get $needs side] length [dict get $needs side]]
            dict set sizes nodes [dict create input [dict get $design_main x] folding [dict get $needs folding]]
            set next [needs $kit $targets $name $spec $sizes $mains $results $travel $factors]

            # The folding node, the current and Cc only rise on whole
            # fingers, since rounded widths that the current moves back and
            # forth would not settle
            if {$stage eq "fingers"} {
                foreach key {folding current side} {
                    dict set next $key [expr {max([dict get $next $key], [dict get $needs $key])}]
                }
            }
            set settled [expr {abs([dict get $next current] / $input_current - 1) < 1e-3 \
                && [dict get $next side] == [dict get $needs side] && [dict get $next folding] == [dict get $needs folding]}]
            set needs $next
            if {$settled} {
                break
            }
            if {$pass == 40} {
                error "$name did not converge in 40 passes on $stage widths"
            }
        }

        # whole fingers, the reference twice the input
        if {$stage eq "continuous"} {
            dict for {role class} $sizes {
                if {$role in {cc nodes}} {
                    continue
                }
                set device [dict get $class device]
                set count [ota::fingers $device [dict get $class width]]
                if {$role eq "reference"} {
                    set count [expr {2 * [ota::fingers $device [dict get $sizes input width]]}]
                }
                dict set sizes $role fingers $count
                dict set sizes $role width [expr {$count * [dict get $::devices $device width]}]
            }
        }
    }

    # Take the last needs, the current 0.2% over and rounded up to 10 nA,
    # because the passes stop within 0.1% of the current they ask for
    set input_current [expr {ceil([dict get $needs current] * 1.002 * 1e8) / 1e8}]
    set sizes [with_currents $sizes $input_current [expr {[dict get $targets booster_load_ratio] * $input_current}]]
    dict set sizes cc [dict create width [dict get $needs side] length [dict get $needs side]]
    dict set sizes nodes [dict create input [dict get $design_main x] folding [dict get $needs folding]]
    dict set sizes travel $travel
    return $sizes
}

# Currents of every device from an input device's and the load's
proc booster::with_currents {sizes input_current load_current} {
    dict set sizes tail current [expr {4 * $input_current}]
    dict set sizes input current $input_current
    dict set sizes reference current [expr {2 * $input_current}]
    dict set sizes fold current [expr {$input_current + $load_current}]
    dict set sizes cascode current $load_current
    dict set sizes load current $load_current
    return $sizes
}

# Input current, Cc side and folding node that the slew condition, the
# lower window edge, the Cc ratio and the fold's saturation ask for
proc booster::needs {kit targets name spec sizes mains results travel {factors {}}} {
    set margin [dict get $targets saturation_margin]
    set input_current [dict get $sizes input current]
    set needed_current 0.0
    set needed_load 0.0
    set needed_side 0.0
    set needed_y 0.0
    dict for {corner_name main} $mains {
        set corner [sizer::corner $spec $corner_name]
        set booster [operating_point $kit $targets $name $sizes $corner $main]
        set crossing [dict get $results $corner_name crossing]
        set tau [expr {1.0 / $crossing}]
        set ctot [dict get $booster ctot]
        set gm_id [expr {[dict get $booster gm_aux] / [dict get $booster input_current]}]

        # The reference sits at a larger VDS than the inputs, so each input
        # carries a little less than a quarter of the tail, and where the
        # bias is known, the currents are what it delivers at the corner,
        # with a margin for the bias's own whole fingers.
        set share [expr {$input_current / [dict get $booster input_current]}]
        set load_share 1.0
        if {[dict exists $factors $corner_name]} {
            set spare [dict get $targets booster_bias_margin]
            set share [expr {$spare * $share / [dict get $factors $corner_name input]}]
            set load_share [expr {$spare / [dict get $factors $corner_name load]}]
        }
        set needed_current [expr {max($needed_current, $share * $ctot * [dict get $travel down] / $tau, \
            $share * [dict get $targets aux_low_ratio] * $crossing * $ctot / $gm_id)}]

        # The local loop crosses over near the cascode's follower gain
        # times w_aux, and that crossover must clear beta w_u too
        set figures [figures $targets $name $booster [dict get $results $corner_name]]
        set needed_current [expr {max($needed_current, \
            $input_current * [dict get $targets loop_low_ratio] / [dict get $figures loop_low_margin])}]
        set needed_load [expr {max($needed_load, $load_share * $ctot * [dict get $travel up] / $tau)}]
        set plate [expr {[dict get $targets cc_ratio] * [dict get $booster cpar] / [mim 1.0 1.0 $corner] * 1.3225}]
        set needed_side [expr {max($needed_side, sqrt($plate) - 0.15)}]
        set needed_y [expr {max($needed_y, [dict get $booster points fold vdsat] + $margin)}]
    }
    set needed_load [expr {$needed_load / [dict get $targets booster_load_ratio]}]

    # The fold's current is held at every crossing, so its drain node is
    # placed for the largest vdsat of any process and temperature
    variable processes
    variable temperatures
    set fold [dict replace [dict get $sizes fold] name "$name fold"]
    foreach process $processes {
        foreach temp $temperatures {
            set crossing [dict create name "$process $temp C" process $process temp $temp vdd 1.3 cap typical]
            set below [point $kit $fold $crossing current [dict get $fold current] [dict get $sizes nodes folding] 0.0]
            set needed_y [expr {max($needed_y, [dict get $below vdsat] + $margin)}]
        }
    }
    dict create \
        current [expr {max($needed_current, $needed_load)}] \
        side [expr {ceil($needed_side * 2 - 1e-6) / 2.0}] \
        folding [expr {ceil($needed_y * 100 - 1e-6) / 100.0}]
}

# Continuous widths of every device at the design corner from its gm/ID
proc booster::widths {kit config corner main input_current load_current y} {
    set vdd [dict get $corner vdd]
    set x [dict get $main x]
    set out [dict get $main out]
    set tail_current [expr {4 * $input_current}]
    set currents [dict create tail $tail_current input $input_current reference [expr {2 * $input_current}] \
        fold [expr {$input_current + $load_current}] cascode $load_current load $load_current]
    set node [expr {$x + 0.5}]
    set sizes [dict create]
    for {set pass 0} {$pass < 3} {incr pass} {
        set terminals [dict create \
            tail [list [expr {$vdd - $node}] 0.0] \
            input [list [expr {$node - $y}] [expr {$vdd - $node}]] \
            reference [list $node [expr {$vdd - $node}]] \
            fold [list $y 0.0] \
            cascode [list [expr {$out - $y}] $y] \
            load [list [expr {$vdd - $out}] 0.0]]
        foreach role {tail input reference fold cascode load} {
            set target [dict get $config [expr {$role eq "reference" ? "input" : $role}]]
            set class [dict replace $target name $role current [dict get $currents $role]]
            lassign [dict get $terminals $role] vds vsb
            if {$vds <= 0} {
                error [format "the %s of the booster has no headroom at the design corner: VDS = %.3f V" $role $vds]
            }
            dict set class width [ota::width_for $kit $class $corner [dict get $currents $role] $vds $vsb]
            dict unset class gm_id
            dict set sizes $role $class
        }
        set in [point $kit [dict get $sizes input] $corner current $input_current \
            [expr {$node - $y}] [expr {$vdd - $node}]]
        set node [expr {$x + [dict get $in vgs]}]
    }
    return $sizes
}

# Output-level check at every crossing, at the normal and at the doubled
# main cascode current. Returns the tightest margin and where it was found,
# and refuses the worst level that the output branch cannot hold in
# saturation.
proc booster::check_levels {kit targets name sizes classes nodes} {
    set margin [dict get $targets saturation_margin]
    set y [dict get $sizes nodes folding]
    set load [dict replace [dict get $sizes load] name "$name load"]
    set cascode [dict replace [dict get $sizes cascode] name "$name cascode"]
    set current [dict get $sizes load current]
    set tightest {}
    foreach crossing [crossings] {
        set vdd [dict get $crossing vdd]
        set main [cascode_side $targets $name $classes $crossing $nodes]
        if {[dict exists $main y]} {
            set y [dict get $main y]
        }
        foreach factor {1.0 2.0} {
            set level [level $kit $main $crossing $factor 0.0]
            set top [point $kit $load $crossing current $current [expr {$vdd - $level}] 0.0]
            set bottom [point $kit $cascode $crossing current $current [expr {$level - $y}] $y]
            set high [expr {$vdd - [dict get $top vdsat] - $margin}]
            set low [expr {$y + [dict get $bottom vdsat] + $margin}]
            set spare [expr {min($high - $level, $level - $low)}]
            set where [format "%s%s" [dict get $crossing name] [expr {$factor > 1 ? ", twice the current" : ""}]]
            set record [dict create where $where level [real $name $vdd $level] \
                high [real $name $vdd $high] low [real $name $vdd $low] spare $spare]
            if {$tightest eq "" || $spare < [dict get $tightest spare]} {
                set tightest $record
            }
        }
    }
    if {[dict get $tightest spare] < 0} {
        dict with tightest {}
        error [format "%s cannot hold its output at %.3f V at %s: the branch stays saturated from %.3f to %.3f V" \
            $name $level $where [expr {min($low, $high)}] [expr {max($low, $high)}]]
    }
    return $tightest
}

# The fold sits at the folding node whatever the output does, so its
# headroom is checked apart, at every crossing of process and temperature
proc booster::check_fold {kit targets name sizes {nodes {}}} {
    variable processes
    variable temperatures
    set margin [dict get $targets saturation_margin]
    set y [dict get $sizes nodes folding]
    set fold [dict replace [dict get $sizes fold] name "$name fold"]
    set least {}
    foreach process $processes {
        foreach temp $temperatures {
            set crossing [dict create name "$process $temp C" process $process temp $temp vdd 1.3 cap typical]
            if {[dict exists $nodes bias]} {
                set y [dict get [ota::at $kit $nodes $crossing] ${name}_fold]
            }
            set below [point $kit $fold $crossing current [dict get $fold current] $y 0.0]
            set spare [expr {$y - [dict get $below vdsat] - $margin}]
            if {$least eq "" || $spare < [lindex $least 1]} {
                set least [list [dict get $crossing name] $spare [expr {[dict get $below vdsat] + $margin}] $y]
            }
        }
    }
    lassign $least where spare needed drain
    if {$spare < 0} {
        error [format "the fold of %s leaves saturation at %s: its drain at %.3f V from the rail needs %.3f V" \
            $name $where $drain $needed]
    }
    lrange $least 0 1
}

# Node voltage from the input rail back to ground
proc booster::real {name vdd value} {
    expr {$name eq "booster_p" ? $value : $vdd - $value}
}

# Refuse a booster that leaves its window, its loop margin, its Cc ratio,
# saturation or its slew condition at any corner
proc booster::check {targets name sizes corner_name booster figures} {
    set waux [dict get $figures waux]
    set pi2 [expr {2 * acos(-1) * 1e6}]
    if {$waux < [dict get $figures low_edge]} {
        error [format "%s leaves its window at %s: w_aux is 2 pi x %.1f MHz, below beta w_u at 2 pi x %.1f MHz" \
            $name $corner_name [expr {$waux / $pi2}] [expr {[dict get $figures low_edge] / $pi2}]]
    }
    if {$waux > [dict get $figures high_edge]} {
        error [format "%s leaves its window at %s: w_aux is 2 pi x %.1f MHz, above w_p2 at 2 pi x %.1f MHz" \
            $name $corner_name [expr {$waux / $pi2}] [expr {[dict get $figures high_edge] / $pi2}]]
    }
    if {[dict get $figures loop_low_margin] < [dict get $targets loop_low_ratio]} {
        error [format "%s's local loop crosses unity at 2 pi x %.1f MHz at %s, less than %.1f times beta w_u" \
            $name [expr {[dict get $figures loop_crossing] / $pi2}] $corner_name [dict get $targets loop_low_ratio]]
    }
    if {[dict get $figures loop_margin] < [dict get $targets booster_margin_deg]} {
        error [format "%s's local loop keeps %.1f deg of phase margin at %s, less than %.0f deg" \
            $name [dict get $figures loop_margin] $corner_name [dict get $targets booster_margin_deg]]
    }
    if {[dict get $figures cc_ratio] < [dict get $targets cc_ratio]} {
        error [format "%s's Cc of %.1f fF is less than %.0f times its parasitic load of %.1f fF at %s" \
            $name [expr {[dict get $booster cc] * 1e15}] [dict get $targets cc_ratio] \
            [expr {[dict get $booster cpar] * 1e15}] $corner_name]
    }
    dict for {role headroom} [dict get $booster headroom] {
        if {$headroom < [dict get $targets saturation_margin] - 1e-9} {
            error [format "the %s of %s leaves saturation at %s: VDS is %.0f mV above vdsat, less than %.0f mV" \
                $role $name $corner_name [expr {$headroom * 1e3}] [expr {[dict get $targets saturation_margin] * 1e3}]]
        }
    }
    check_slew $name $corner_name [dict get $sizes travel] $booster [dict get $figures tau]
}

# Each direction's output current against (Cc + C_par) x travel / tau
proc booster::check_slew {name corner_name travel booster tau} {
    set ctot [dict get $booster ctot]
    foreach direction {down up} current [list [dict get $booster input_current] [dict get $booster load_current]] {
        set needed [expr {$ctot * [dict get $travel $direction] / $tau}]
        if {$current < $needed} {
            error [format "%s slews too slowly at %s: %.2f uA for a %.0f mV travel on %.1f fF, where %.2f uA are needed" \
                $name $corner_name [expr {$current * 1e6}] [expr {[dict get $travel $direction] * 1e3}] \
                [expr {$ctot * 1e15}] [expr {$needed * 1e6}]]
        }
    }
}

# Time the booster takes to slew its output through the travel
proc booster::recovery {travel booster} {
    set ctot [dict get $booster ctot]
    expr {max($ctot * [dict get $travel down] / [dict get $booster input_current], \
        $ctot * [dict get $travel up] / [dict get $booster load_current])}
}

# Corner whose window margin is least, the nearer edge of each corner counted
proc booster::tightest {figures} {
    set worst {}
    dict for {corner figure} $figures {
        set margin [expr {min([dict get $figure low_margin], [dict get $figure high_margin])}]
        if {$worst eq "" || $margin < $worst_margin} {
            set worst $corner
            set worst_margin $margin
        }
    }
    if {$worst eq ""} {
        error "no corner to pick the tightest window of"
    }
    list $worst $worst_margin
}

# Current that a booster draws from vdd
proc booster::supply {name booster} {
    if {$name eq "booster_p"} {
        expr {[dict get $booster tail_current] + 2 * [dict get $booster load_current]}
    } else {
        expr {2 * [dict get $booster fold_current] + [dict get $booster reference_current]}
    }
}
