#!/usr/bin/env tclsh
# boost_ota sizer

set sizer_folder [file dirname [file normalize [info script]]]
source [file join $sizer_folder gmid.tcl]
source [file join $sizer_folder spec.tcl]
source [file join $sizer_folder budget.tcl]
source [file join $sizer_folder switch.tcl]
source [file join $sizer_folder main_ota.tcl]
source [file join $sizer_folder boosters.tcl]
source [file join $sizer_folder bias.tcl]
source [file join $sizer_folder cmfb.tcl]
source [file join $sizer_folder lines.tcl]
source [file join $sizer_folder targets.tcl]

namespace eval sizer {
    variable binding {
        dc_gain gain_db min
        unity_gain_frequency ugf_mhz min
        phase_margin phase_margin_deg min
        settling settling_ns max
        input_noise noise_nv max
        supply_current supply_ma max
    }
    variable bias_outputs {vtail vsink vsrc refp refn bp_tail bp_fold bp_cas bp_load bn_tail bn_fold bn_cas bn_load bc_sink}
}

# Corner dict of one locked corner
proc sizer::corner {spec name} {
    if {![dict exists $spec corners $name]} {
        error "the limits have no corner $name"
    }
    dict replace [dict get $spec corners $name] name $name
}

# Classes with widths for one pair current, at the design corner
proc sizer::size_classes {kit targets corner nodes pair_current} {
    set currents [ota::currents $targets $pair_current]
    set classes [dict create]
    dict for {name class} [dict get $targets classes] {
        dict set classes $name [dict replace $class name $name current [dict get $currents $name] width 1.0]
    }
    set pair_vsg 0.45
    for {set pass 0} {$pass < 3} {incr pass} {
        set voltages [ota::terminals $targets $corner $nodes $pair_vsg]
        dict for {name class} $classes {
            lassign [dict get $voltages $name] vds vsb
            dict set classes $name width [ota::width_for $kit $class $corner [dict get $currents $name] $vds $vsb]
        }
        lassign [dict get $voltages pair] vds vsb
        set point [ota::device_point $kit [dict get $classes pair] $corner $pair_current $vds $vsb]
        set pair_vsg [dict get $point vgs]
    }
    return $classes
}

# Snap every class to whole unit fingers
proc sizer::snap {classes} {
    dict for {name class} $classes {
        set device [dict get $class device]
        set count [ota::fingers $device [dict get $class width] [expr {$name eq "pair" ? 4 : 1}]]
        dict set classes $name fingers $count
        dict set classes $name width [expr {$count * [dict get $::devices $device width]}]
    }
    return $classes
}

# Predictions at every locked corner
proc sizer::predict_all {kit targets spec classes switches nodes} {
    set results [dict create]
    foreach name [dict keys [dict get $spec corners]] {
        dict set results $name [ota::predict $kit $targets $classes $switches [corner $spec $name] $nodes]
    }
    return $results
}

# Predictions at every corner with both boosters in place: each booster's
# operating point first, then the main amplifier with the boosters' gains,
# poles and loads, then each booster's window and loop margin. With the
# bias in place, its currents are the booster's and the booster's input
# nodes move to where those currents balance, and the main amplifier is
# predicted with its nodes moved as far.
proc sizer::predict_boosted {kit targets spec classes switches nodes boosters} {
    set results [dict create]
    foreach name [dict keys [dict get $spec corners]] {
        set corner [corner $spec $name]
        set here [ota::at $kit $nodes $corner]
        for {set round 0} {$round < 2} {incr round} {
            set points [ota::operating_points $kit $targets $classes $corner $here]
            set aux [dict create]
            foreach booster $booster::names {
                set main [booster::main_side $targets $booster $classes $points $corner $here]
                set op [booster::operating_point $kit $targets $booster [dict get $boosters $booster] $corner $main]
                set design_bias [dict get $op bias]
                if {[dict exists $nodes bias branches [bias_prefix $booster]_tail]} {
                    dict set main currents [booster_currents $kit $nodes $booster $op $corner]
                    set op [booster::operating_point $kit $targets $booster [dict get $boosters $booster] $corner $main]
                }
                dict set op design_bias $design_bias
                dict set op supply [booster::supply $booster $op]
                dict set op noise [booster::noise $kit $booster [dict get $boosters $booster] $corner $op]
                dict set aux $booster $op
            }
            if {![dict exists $nodes bias branches bp_tail] || $round == 1} {
                break
            }

            # move the main nodes to where the boosters hold them
            set design_nodes $here
            dict set here folding [expr {[dict get $design_nodes folding] + [dict get $aux booster_p input_shift]}]
            dict set here drop [expr {[dict get $design_nodes drop] + [dict get $aux booster_n input_shift]}]
        }
        set result [ota::predict $kit $targets $classes $switches $corner $here $aux]
        dict set result nodes [dict filter $here key folding drop booster_p_fold booster_n_fold]
        set recovery 0.0
        foreach booster $booster::names {
            set op [dict get $aux $booster]
            dict set result boosters $booster [dict merge $op [booster::figures $targets $booster $op $result]]
            set recovery [expr {max($recovery, [booster::recovery [dict get $boosters $booster travel] $op])}]
        }
        dict set result recovery_ns [expr {$recovery * 1e9}]
        dict set result settling_ns [expr {[dict get $result settling_ns] + $recovery * 1e9}]
        dict set results $name $result
    }
    return $results
}

# Prefix of a booster's bias branches
proc sizer::bias_prefix {booster} {
    expr {$booster eq "booster_p" ? "bp" : "bn"}
}

# Tail, fold and load currents that the bias gives a booster at one
# corner, each at its own drain voltage in the operating point given
proc sizer::booster_currents {kit nodes booster op corner} {
    set bias [dict get $nodes bias]
    set prefix [bias_prefix $booster]
    set currents [dict create]
    foreach role {tail fold load} {
        set point [dict get $op points $role]
        set class [dict get $op classes $role]
        dict set currents $role [bias::delivered $kit $bias ${prefix}_$role \
            [dict replace $class vds [dict get $point vds] vsb 0.0] $corner]
    }
    return $currents
}

# Refuse a booster that fails any of its checks at any corner
proc sizer::check_boosters {targets boosters results} {
    foreach name $booster::names {
        dict for {corner result} $results {
            set booster [dict get $result boosters $name]
            booster::check $targets $name [dict get $boosters $name] $corner $booster $booster
        }
    }
}

# Refuse boosters whose noise outgrows the share that the main amplifier
# left them
proc sizer::check_booster_noise {targets target results} {
    set allowed [expr {[dict get $targets booster_noise_share] * $target * $target}]
    dict for {corner result} $results {
        set power 0.0
        foreach name $booster::names {
            set power [expr {$power + ([dict get $result noise $name] * 1e9) ** 2}]
        }
        if {$power > $allowed} {
            error [format "the boosters add %.2f nV/rtHz at %s, more than their share of %.2f nV/rtHz" \
                [expr {sqrt($power)}] $corner [expr {sqrt($allowed)}]]
        }
    }
}

# Current that bias_gen draws with its reference against the main
# amplifier's tail and both PMOS sources, from the sizes as written.
# Every bias output must have its branch and current there. Returns the
# bias current, the main current and their ratio, or refuses a ratio
# above the limit.
proc sizer::bias_ratio {sizes limit} {
    variable bias_outputs
    foreach class {tail source} {
        if {![dict exists $sizes $class current]} {
            error "the sizes have no current for the $class"
        }
    }
    set main [expr {[dict get $sizes tail current] + 2 * [dict get $sizes source current]}]
    if {![dict exists $sizes bias_gen reference] || ![dict exists $sizes bias_gen pmaster current]} {
        error "the sizes have no bias_gen reference or PMOS master current"
    }
    set total [expr {[dict get $sizes bias_gen reference] + [dict get $sizes bias_gen pmaster current]}]
    foreach name $bias_outputs {
        if {![dict exists $sizes bias_gen $name current]} {
            error "the sizes have no bias_gen branch $name with its current"
        }
        set current [dict get $sizes bias_gen $name current]
        if {![string is double -strict $current] || $current <= 0} {
            error "the bias_gen branch $name has a garbled current '$current'"
        }
        set total [expr {$total + $current}]
    }
    set ratio [expr {$total / $main}]
    if {$ratio > $limit} {
        error [format "bias_gen draws %.1f uA with its reference, %.4f of the main amplifier's %.1f uA in the tail and sources, more than %.2f" \
            [expr {$total * 1e6}] $ratio [expr {$main * 1e6}] $limit]
    }
    list $total $main $ratio
}

# Figure of every corner
proc sizer::column {results figure} {
    set values [dict create]
    dict for {name result} $results {
        dict set values $name [dict get $result $figure]
    }
    return $values
}

# Node voltages that keep the sinks, sources and cascodes saturated at the
# worst corner, and vcm at the middle of the narrowest output range
proc sizer::place_nodes {targets results} {
    set margin [dict get $targets saturation_margin]
    set folding 0.0
    set drop 0.0
    set low 0.0
    set high 10.0
    dict for {name result} $results {
        set points [dict get $result points]
        set folding [expr {max($folding, [dict get $points sink vdsat] + $margin)}]
        set drop [expr {max($drop, [dict get $points source vdsat] + $margin)}]
        set low [expr {max($low, [dict get $result output_low])}]
        set high [expr {min($high, [dict get $result output_high])}]
    }
    dict create \
        folding [expr {ceil($folding * 100 - 1e-6) / 100.0}] \
        drop [expr {ceil($drop * 100 - 1e-6) / 100.0}] \
        vcm [expr {round(($low + $high) / 2 * 200) / 200.0}]
}

# Input side of the S/H: Cp brings beta to its target with the pair's gate
# and the open reset switch at the design corner
proc sizer::with_cp {kit targets switches cin corner vcm} {
    set cs [dict get $targets cs]
    set beta [dict get $targets beta]
    set reset [dict get [switch::at $kit [dict get $targets switch] $switches $corner $vcm [dict get $targets input_cm]] reset_cap]
    set cp [expr {$cs * (1 / $beta - 1) - $cin - $reset}]
    if {$cp <= 0} {
        error [format "beta cannot reach %g: the pair's %.0f fF and the switch's %.0f fF exceed Cs (1/beta - 1)" \
            $beta [expr {$cin * 1e15}] [expr {$reset * 1e15}]]
    }
    dict replace $switches cp $cp reset_cap $reset
}

# Refuse a sizing that misses a binding row at any corner
proc sizer::check_rows {spec results} {
    variable binding
    foreach {row figure sense} $binding {
        set limit [spec::limit $spec $row]
        lassign [ota::worst_corner [column $results $figure] $sense] corner value
        if {($sense eq "min" && $value < $limit) || ($sense eq "max" && $value > $limit)} {
            error [format "row %s misses at %s: %s = %.4g against %s %g" $row $corner $figure $value \
                [expr {$sense eq "min" ? "at least" : "at most"}] $limit]
        }
    }
    set margin [dict get $::targets saturation_margin]
    dict for {corner result} $results {
        dict for {name headroom} [dict get $result headroom] {
            if {$headroom < $margin} {
                error [format "the %s devices keep %.0f mV past vdsat at %s, less than the %.0f mV margin" \
                    $name [expr {$headroom * 1e3}] $corner [expr {$margin * 1e3}]]
            }
        }
    }
}

# Refuse a sizing whose predicted slewing, with the boosters' recovery
# where they are sized, outgrows the budget's allowance
proc sizer::check_slew {targets results} {
    set allowance [expr {[dict get $targets slew_allowance] * 1e9}]
    set totals [dict create]
    dict for {corner result} $results {
        set recovery [expr {[dict exists $result recovery_ns] ? [dict get $result recovery_ns] : 0.0}]
        dict set totals $corner [expr {[dict get $result slew_ns] + $recovery}]
    }
    lassign [ota::worst_corner $totals max] corner slew
    if {$slew > $allowance} {
        error [format "slewing takes %.2f ns at %s, more than the budget's %.2f ns" $slew $corner $allowance]
    }
}

# The whole sizing: budget, switches, main amplifier
proc sizer::run {limits_path {config_path ""}} {
    global targets
    set bias::chosen [dict create]
    set kit [dict get $targets kit]
    set spec [spec::read $limits_path]
    if {$config_path ne ""} {
        set spec [spec::with_corners $spec $config_path]
    }
    set design [corner $spec [dict get $targets design_corner]]
    set pi [expr {acos(-1)}]
    set beta [dict get $targets beta]

    # settling budget at the gain row's limit
    set budget [budget::settling [spec::limit $spec dc_gain] $beta [dict get $targets settling_error] \
        [expr {[spec::limit $spec settling] * 1e-9}] [dict get $targets slew_allowance] [dict get $targets edge_allowance]]
    set ugf_target [expr {[dict get $targets ugf_margin] \
        * max([spec::limit $spec unity_gain_frequency] * 1e6, [dict get $budget ugf_min])}]
    set noise_target [expr {[dict get $targets noise_margin] * [spec::limit $spec input_noise]}]
    puts [format "sizer: budget %.2f time constants, f_u at least %.1f MHz, designing for %.1f MHz and %.2f nV/rtHz" \
        [dict get $budget time_constants] [expr {[dict get $budget ugf_min] / 1e6}] [expr {$ugf_target / 1e6}] $noise_target]

    # switches at their weakest corner
    set switches [switch::size $kit [dict get $targets switch] $beta [expr {2 * $pi * $ugf_target}] \
        [dict get $targets switch_pole_ratio] [dict get $targets cs]]
    puts [format "sizer: switches %d + %d fingers, %.0f Ohm at %.2f V, pole %.0f MHz" \
        [dict get $switches nfet_fingers] [dict get $switches pfet_fingers] [dict get $switches ron] \
        [dict get $switches level] [expr {[dict get $switches pole] / (2 * $pi) / 1e6}]]

    # main amplifier: scale the pair current until the slowest and noisiest
    # corners meet their targets, and move the nodes with it. The boosters
    # are sized later, so the main classes leave their share of the noise.
    set main_noise_target [expr {$noise_target * sqrt(1 - [dict get $targets booster_noise_share])}]
    set nodes [dict create folding 0.2 drop 0.2 vcm 0.625]
    set current [dict get $targets start_current]
    for {set pass 1} {$pass <= 30} {incr pass} {
        set classes [size_classes $kit $targets $design $nodes $current]
        set cin [dict get [ota::operating_points $kit $targets $classes $design $nodes] pair cgg]
        set trial [with_cp $kit $targets $switches $cin $design [dict get $nodes vcm]]
        set results [predict_all $kit $targets $spec $classes $trial $nodes]
        lassign [ota::worst_corner [column $results ugf_mhz] min] slowest ugf
        lassign [ota::worst_corner [column $results noise_nv] max] noisiest noise
        set scale [expr {max($ugf_target / ($ugf * 1e6), ($noise / $main_noise_target) ** 2)}]
        set moved [place_nodes $targets $results]
        puts [format "sizer: pass %d, %.1f uA a side, f_u %.1f MHz at %s, noise %.2f nV/rtHz at %s, nodes %s" \
            $pass [expr {$current * 1e6}] $ugf $slowest $noise $noisiest $moved]
        if {abs($scale - 1) < 0.002 && $moved eq $nodes} {
            break
        }
        if {$pass == 30} {
            error "the main amplifier did not converge in 30 passes"
        }
        set current [expr {$current * $scale}]
        set nodes $moved
    }

    # whole fingers, then the first figures
    set classes [snap $classes]
    set cin [dict get [ota::operating_points $kit $targets $classes $design $nodes] pair cgg]
    set switches [with_cp $kit $targets $switches $cin $design [dict get $nodes vcm]]
    set results [predict_all $kit $targets $spec $classes $switches $nodes]

    # CMFB on part of the sinks, then the main part of the bias, whose
    # references set the nodes at every corner from here on
    lassign [output_range $spec $results] low high
    set cmfb [cmfb::size $kit $targets $spec $classes $nodes $results $low $high]
    set bias [bias::design_main $kit $targets $spec $classes $nodes [dict get $cmfb fixed]]
    set nodes [dict replace $nodes bias $bias]
    set results [predict_all $kit $targets $spec $classes $switches $nodes]
    puts [format "sizer: CMFB with %d of %d sink fingers controlled, common-mode loop near %.1f MHz; main bias set" \
        [dict get $cmfb control] [dict get $classes sink fingers] [expr {[dict get $cmfb prediction cm_ugf] / 1e6}]]

    # Boosters, sized once on the main amplifier alone and again with the
    # first boosters' input capacitance on the main nodes, then the booster
    # part of the bias. The bias delivers other currents at other corners,
    # so the boosters are sized again for the least share of their design
    # currents that it has delivered, until every booster check passes.
    set main_bias $bias
    set boosters [dict create]
    foreach name $booster::names {
        dict set boosters $name [booster::size $kit $targets $spec $name $classes $nodes $results]
    }
    set factors [dict create]
    for {set pass 1} {$pass <= 4} {incr pass} {
        set loaded [predict_boosted $kit $targets $spec $classes $switches $nodes $boosters]
        foreach name $booster::names {
            dict set boosters $name [booster::size $kit $targets $spec $name $classes $nodes $loaded \
                [expr {[dict exists $factors $name] ? [dict get $factors $name] : {}}]]
        }
        set loaded [predict_boosted $kit $targets $spec $classes $switches $nodes $boosters]
        set bias [bias::design_boosters $kit $targets $spec $main_bias $boosters $loaded]
        set delivered [predict_boosted $kit $targets $spec $classes $switches [dict replace $nodes bias $bias] $boosters]
        if {$pass > 1 && ![catch {check_boosters $targets $boosters $delivered}]} {
            break
        }
        foreach name $booster::names {
            dict for {corner result} $delivered {
                set design [dict get $loaded $corner boosters $name]
                set real [dict get $result boosters $name]
                set before [expr {[dict exists $factors $name $corner] ? [dict get $factors $name $corner] : {input 1.0 load 1.0}}]
                dict set factors $name $corner [dict create \
                    input [expr {min([dict get $before input], [dict get $real input_current] / [dict get $design input_current])}] \
                    load [expr {min([dict get $before load], [dict get $real load_current] / [dict get $design load_current])}]]
            }
        }
    }
    set nodes [dict replace $nodes bias $bias]
    set levels [dict create]
    foreach name $booster::names {
        set sizes [dict get $boosters $name]
        dict set levels $name [booster::check_levels $kit $targets $name $sizes $classes $nodes]
        lassign [booster::check_fold $kit $targets $name $sizes $nodes] fold_at fold_spare
        dict set levels $name fold [list $fold_at $fold_spare]
        set travel [dict get $sizes travel]
        puts [format "sizer: %s, %.2f uA an input, Cc %.1f um square, travel %.0f mV down at %s and %.0f mV up at %s" \
            $name [expr {[dict get $sizes input current] * 1e6}] [dict get $sizes cc width] \
            [expr {[dict get $travel down] * 1e3}] [dict get $travel down_at] \
            [expr {[dict get $travel up] * 1e3}] [dict get $travel up_at]]
        set tightest [dict get $levels $name]
        puts [format "sizer: %s output level tightest at %s, %.3f V with %.0f mV to spare; fold tightest at %s with %.0f mV" \
            $name [dict get $tightest where] [dict get $tightest level] [expr {[dict get $tightest spare] * 1e3}] \
            $fold_at [expr {$fold_spare * 1e3}]]
    }
    set results [predict_boosted $kit $targets $spec $classes $switches $nodes $boosters]

    # CMFB standing current for a common mode at vcm at rest at every
    # corner, then the common mode at rest and with the step held
    set needs [dict create]
    set lines [dict create]
    dict for {name result} $results {
        set corner [corner $spec $name]
        dict set lines $name [standing_lines $kit $bias $corner]
        dict set needs $name [cmfb::standing_needed $kit $targets $cmfb $corner [dict get $nodes vcm] \
            [controlled_needed $kit $classes $nodes $cmfb $result $corner] [dict get $result nodes folding]]
    }
    set cmfb [cmfb::trim $kit $targets $cmfb $spec $needs $lines]
    set results [common_mode $kit $targets $spec $results $classes $nodes $cmfb $lines]
    set results [imbalances $kit $targets $spec $results $nodes $cmfb $lines]
    puts [format "sizer: output nodes out of balance by %s; each bound is the common mode's allowed start times the CMFB's transconductance with the step held" \
        [join [lmap {name result} $results {format "%+.2f uA (bound %.2f, start %.1f mV) at %s" [expr {[dict get $result imbalance] * 1e6}] \
            [expr {[dict get $result imbalance_bound] * 1e6}] [expr {[dict get $result start_limit] * 1e3}] $name}] ", "]]
    puts [format "sizer: CMFB standing from copies of the tail (%s) and a source (%s), within %.1f%% of every corner's need" \
        [bias::class_text [dict get $cmfb standing_tail]] [bias::class_text [dict get $cmfb standing_source]] \
        [expr {[dict get $cmfb standing_error] * 100}]]
    set results [with_supply $kit $targets $spec $results $bias $cmfb [dict get $nodes vcm] $lines]

    # bias lines at the settling row's limit after the hold edge, with
    # bypass capacitors where a line would move the output common mode
    # by more than the targets allow
    lassign [bypass_lines $kit $targets $spec $classes $nodes $bias $cmfb $boosters $switches $results] bias results
    set nodes [dict replace $nodes bias $bias]

    # the CMFB stack over the output range that the amplifier has at 1.3 V
    lassign [output_range $spec $results] low high
    set cmfb_spot [cmfb::check $kit $targets $cmfb $low $high [dict get $nodes vcm]]
    puts [format "sizer: CMFB stack from %.3f to %.3f V tightest at %s, %s, outputs at %.3f V, %.0f mV to spare" \
        $low $high [lindex $cmfb_spot 2] [lindex $cmfb_spot 1] [lindex $cmfb_spot 3] [expr {[lindex $cmfb_spot 0] * 1e3}]]

    set branches [branch_table $kit $spec $classes $nodes $cmfb $boosters $results]
    dict for {line row} $branches {
        if {[dict exists $row spread]} {
            puts [format "sizer: %s sets %.3f to %.3f of its %s's sized current over the corners, spread %.1f%%" \
                $line [dict get $row least] [dict get $row most] [dict get $row biases] [expr {[dict get $row spread] * 100}]]
        }
    }

    dict for {line row} $bias::chosen {
        set class [dict get $bias branches $line class]
        set parts [expr {[dict exists $class stacks] ? [dict get $class stacks] : 1}]
        set past [lsort -integer -unique [lmap part $parts {expr {$part in [dict get $row allowed] ? [continue] : $part}}]]
        puts [format "sizer: %s replica spread by height %s over the corners; the tallest within %.1f%% is %d; drawn as {%s}, %s" \
            $line [join [lmap {height spread} [dict get $row spreads] {format "%d %.1f%%" $height [expr {$spread * 100}]}] ", "] \
            [expr {[dict get $row bound] * 100}] [dict get $row tallest] [join $parts] \
            [expr {$past eq "" ? "every part within" : "parts of [join $past {, }] past it"}]]
    }

    check_imbalance $results
    check_boosters $targets $boosters $results
    check_booster_noise $targets $noise_target $results
    check_rows $spec $results
    check_gain_margin $targets $spec $results
    check_slew $targets $results
    dict create spec $spec budget $budget classes $classes switches $switches nodes $nodes results $results \
        boosters $boosters levels $levels cmfb $cmfb cmfb_spot $cmfb_spot output_range [list $low $high] \
        bias $bias ugf_target $ugf_target noise_target $noise_target branches $branches
}

# Most that the output common mode may start from its final value at the
# hold edge and still fall into the step bench's band by the settling
# row's limit with the time constant tau, no more than the CMFB's balance
# reach, less the share that the targets keep
proc sizer::start_limit {targets spec tau} {
    set settings [dict get $targets imbalance]
    if {![string is double -strict $tau] || $tau <= 0} {
        error "the common mode's time constant '$tau' is not a time above zero"
    }
    set time [expr {[spec::limit $spec settling] * 1e-9}]
    set reach [dict get $targets cmfb balance_reach]
    expr {[dict get $settings share] * min($reach, [dict get $settings band] * exp($time / $tau))}
}

# Signed current left over at each output node with both outputs at vcm:
# what a source gives less what its sink takes beyond the pair's half of
# the tail, each from the bias voltage that sets it, the sink's controlled
# fingers at the CMFB's gate there. The controlled fingers' need is the
# one that common_mode solved the balance for. Positive where the sources give more.
# Its bound at a corner is the start limit times the CMFB's held
# transconductance.
proc sizer::imbalances {kit targets spec results nodes cmfb lines} {
    set vcm [dict get $nodes vcm]
    dict for {name result} $results {
        set corner [corner $spec $name]
        set limit [start_limit $targets $spec [expr {[dict get $result cm_held_tau_ns] * 1e-9}]]
        dict set results $name start_limit $limit
        set needed [dict get $result controlled_needed]
        set given [cmfb::controlled $kit $targets $cmfb $corner $vcm $vcm $vcm \
            [dict get $result nodes folding] [dict get $lines $name]]
        dict set results $name imbalance [expr {$needed - $given}]
        dict set results $name imbalance_bound [expr {$limit * [dict get $result cm_held_gm]}]
    }
    return $results
}

# Refuse an output-node imbalance past its bound at any corner
proc sizer::check_imbalance {results} {
    dict for {name result} $results {
        foreach key {imbalance imbalance_bound} {
            if {![dict exists $result $key] || ![string is double -strict [dict get $result $key]]} {
                error "the sizing has no output-node $key at $name"
            }
        }
        set value [dict get $result imbalance]
        set bound [dict get $result imbalance_bound]
        if {abs($value) > $bound} {
            error [format "the output nodes are %.2f uA out of balance at %s, the %s high, more than the %.2f uA bound" \
                [expr {abs($value) * 1e6}] $name [expr {$value > 0 ? "sources" : "sinks"}] [expr {$bound * 1e6}]]
        }
    }
}

# Every bias line at every corner: its voltage from vss and, for a line
# that biases a current source, the current that it sets there against
# that source's current in the sizing. A line's spread is the range of
# that ratio over the corners.
proc sizer::branch_table {kit spec classes nodes cmfb boosters results} {
    variable bias_outputs
    set bias [dict get $nodes bias]
    set sink [dict get $classes sink]
    set share [expr {double([dict get $cmfb fixed]) / [dict get $sink fingers]}]
    set table [dict create]
    dict for {name result} $results {
        set corner [corner $spec $name]
        set real [dict get [bias::voltages $kit [dict remove $bias bypass] $corner] real]
        set points [dict get $result points]
        set fixed [dict replace $sink name "fixed sink" fingers [dict get $cmfb fixed] \
            width [expr {$share * [dict get $sink width]}] vds [dict get $result nodes folding] vsb 0.0]
        set sets [dict create \
            vtail [list tail [dict get $points tail current] [dict get $classes tail current]] \
            vsrc [list source [dict get $points source current] [dict get $classes source current]] \
            vsink [list "fixed sink" [bias::delivered $kit $bias vsink $fixed $corner] [expr {$share * [dict get $sink current]}]]]
        foreach booster $booster::names {
            foreach role {tail fold load} {
                dict set sets [bias_prefix $booster]_$role [list "$booster $role" \
                    [dict get $result boosters $booster points $role current] [dict get $boosters $booster $role current]]
            }
        }
        foreach line $bias_outputs {
            if {![dict exists $real $line]} {
                error "the bias has no line $line at $name"
            }
            dict set table $line voltages $name [dict get $real $line]
            if {[dict exists $sets $line]} {
                lassign [dict get $sets $line] biases given sized
                dict set table $line biases $biases
                dict set table $line currents $name [list $given $sized]
            }
        }
    }
    dict for {line row} $table {
        if {![dict exists $row currents]} {
            continue
        }
        set ratios [lmap {name pair} [dict get $row currents] {expr {[lindex $pair 0] / [lindex $pair 1]}}]
        set least [tcl::mathfunc::min {*}$ratios]
        set most [tcl::mathfunc::max {*}$ratios]
        dict set table $line least $least
        dict set table $line most $most
        dict set table $line spread [expr {$most - $least}]
    }
    return $table
}

# Source-gate voltages of vtail and vsrc at a corner, on which the CMFB's
# standing copies sit
proc sizer::standing_lines {kit bias corner} {
    set values [dict get [bias::voltages $kit [dict remove $bias bypass] $corner] values]
    dict create vtail [dict get $values vtail] vsrc [dict get $values vsrc]
}

# Current that the controlled sink fingers of one side must carry at a
# corner: what the pair and the branch need of the sinks, less what the
# fixed fingers on vsink deliver at the folding node
proc sizer::controlled_needed {kit classes nodes cmfb result corner} {
    set sink [dict get $classes sink]
    set share [expr {double([dict get $cmfb fixed]) / [dict get $sink fingers]}]
    set fixed [dict replace $sink name "fixed sink" fingers [dict get $cmfb fixed] width [expr {$share * [dict get $sink width]}] \
        vds [dict get $result nodes folding] vsb 0.0]
    expr {[dict get $result points sink current] - [bias::delivered $kit [dict get $nodes bias] vsink $fixed $corner]}
}

# Output common mode at every corner, at rest and with the step's
# differential output held, and the CMFB's transconductance with the step
# held, which sets how fast the common mode settles there
proc sizer::common_mode {kit targets spec results classes nodes cmfb lines} {
    set half [expr {[dict get $targets step] / 2}]
    set load_cap [dict get $cmfb prediction load_cap]
    dict for {name result} $results {
        set corner [corner $spec $name]
        set needed [controlled_needed $kit $classes $nodes $cmfb $result $corner]
        set folding [dict get $result nodes folding]
        set here [dict get $lines $name]
        lassign [cmfb::balance $kit $targets $cmfb $corner [dict get $nodes vcm] 0.0 $needed $folding $here] rest rest_gm
        lassign [cmfb::balance $kit $targets $cmfb $corner [dict get $nodes vcm] $half $needed $folding $here] held held_gm
        dict set results $name [dict merge $result [dict create cm_rest $rest cm_held $held \
            cm_rest_gm $rest_gm cm_held_gm $held_gm cm_held_tau_ns [expr {$load_cap / $held_gm * 1e9}] \
            controlled_needed $needed]]
    }
    return $results
}

# Residual of every bias line at the settling row's limit after the hold
# edge at every corner, and its effect on the output common mode. A line
# whose effect passes the targets' limit at any corner gets a bypass
# capacitor of unit fingers to its own rail, doubled until it holds, and
# a line that no bypass up to the targets' largest holds is refused.
proc sizer::bypass_lines {kit targets spec classes nodes bias cmfb boosters switches results} {
    set settings [dict get $targets lines]
    set limit [dict get $settings limit]
    set time [expr {[spec::limit $spec settling] * 1e-9}]
    set vcm [dict get $nodes vcm]
    set devices [dict create vss [lrange [dict get $targets bias master] 0 1] vdd [lrange [dict get $targets bias pmaster] 0 1]]
    for {set pass 0} {$pass < 20} {incr pass} {
        set worst [dict create]
        dict for {name result} $results {
            set corner [corner $spec $name]
            set network [lines::network $kit $targets $spec $classes $nodes $bias $cmfb $boosters $result $corner]
            set moves [lines::moves $kit $targets $switches $corner $result $cmfb $vcm]
            set residuals [lines::residuals $network $moves $time]
            dict set results $name lines $residuals
            dict for {line residual} $residuals {
                set effect [expr {abs([lindex $residual 1])}]
                if {![dict exists $worst $line] || $effect > [lindex [dict get $worst $line] 0]} {
                    dict set worst $line [list $effect $name [dict get $network $line rail]]
                }
            }
        }
        set grown 0
        dict for {line entry} $worst {
            lassign $entry effect name rail
            if {$effect <= $limit} {
                continue
            }
            set fingers [expr {[dict exists $bias bypass $line] ? 2 * [dict get $bias bypass $line fingers] : [dict get $settings first]}]
            if {$fingers > [dict get $settings largest]} {
                error [format "bias line %s moves the output common mode by %.3f mV at %s %.0f ns after the hold edge, more than %.2f mV, with %d bypass fingers" \
                    $line [expr {$effect * 1e3}] $name [expr {$time * 1e9}] [expr {$limit * 1e3}] [dict get $bias bypass $line fingers]]
            }
            dict set bias bypass $line [bias::device {*}[dict get $devices $rail] $fingers "$line bypass"]
            set grown 1
        }
        if {!$grown} {
            return [list $bias $results]
        }
    }
    error "the bias lines' bypass did not settle in 20 passes"
}

# Supply current at every corner with the bias and CMFB as drawn: the main
# branches and boosters as predicted, the bias with its reference, and the
# CMFB with the outputs at vcm
proc sizer::with_supply {kit targets spec results bias cmfb vcm lines} {
    dict for {name result} $results {
        set corner [corner $spec $name]
        set bias_current [dict get [bias::voltages $kit [dict remove $bias bypass] $corner] total]
        set cmfb_current [cmfb::supply $kit $targets $cmfb $corner $vcm [dict get $lines $name]]
        set supply [expr {[dict get $result main_ma] + [dict get $result booster_ma] + ($bias_current + $cmfb_current) * 1e3}]
        dict set results $name [dict replace $result bias_ma [expr {$bias_current * 1e3}] \
            cmfb_ma [expr {$cmfb_current * 1e3}] supply_ma $supply]
    }
    return $results
}

# Output range at the lowest supply that every corner there keeps in
# saturation, the range about whose middle vcm sits
proc sizer::output_range {spec results} {
    set supply Inf
    dict for {name result} $results {
        set supply [expr {min($supply, [dict get [corner $spec $name] vdd])}]
    }
    set low -Inf
    set high Inf
    dict for {name result} $results {
        if {[dict get [corner $spec $name] vdd] == $supply} {
            set low [expr {max($low, [dict get $result output_low])}]
            set high [expr {min($high, [dict get $result output_high])}]
        }
    }
    list $low $high
}

# Refuse a gain that meets its row by less than the targets' margin
proc sizer::check_gain_margin {targets spec results} {
    set limit [expr {[spec::limit $spec dc_gain] + [dict get $targets gain_margin_db]}]
    lassign [ota::worst_corner [column $results gain_db] min] corner gain
    if {$gain < $limit} {
        error [format "the gain of %.2f dB at %s keeps less than the targets' %.1f dB margin over its row" \
            $gain $corner [dict get $targets gain_margin_db]]
    }
}

# Sizes file, read by the netlist and layout scripts
proc sizer::sizes_text {sizing} {
    dict with sizing {}
    set design [dict get $results [dict get $::targets design_corner]]
    set lines [list "# boost_ota sizes" \
        "# Written by sizer/size.tcl from sizer/targets.tcl, the limits file and the gm/ID tables; edit those, not this file." \
        "# Device voltages are magnitudes at the design corner [dict get $::targets design_corner], and the boosters' nodes and biases are from vss there." \
        "set sizes \{"]
    dict for {name class} $classes {
        set point [dict get $design points $name]
        set extra [expr {$name eq "sink" ? " control [dict get $cmfb control]" : ""}]
        lappend lines [format "    %-7s {device %s length %s fingers %d width %.2f current %.4g vgs %.3f vds %.3f vsb %.3f gm %.4g gds %.4g%s}" \
            $name [dict get $class device] [dict get $class length] [dict get $class fingers] [dict get $class width] \
            [dict get $point current] [dict get $point vgs] [dict get $point vds] [dict get $point vsb] \
            [dict get $point gm] [dict get $point gds] $extra]
    }
    lappend lines [format "    switch_n {device nfet_01v8_lvt length %s fingers %d width %.2f}" \
        [dict get $switches nfet_length] [dict get $switches nfet_fingers] [dict get $switches nfet_width]]
    lappend lines [format "    switch_p {device pfet_01v8_lvt length %s fingers %d width %.2f}" \
        [dict get $switches pfet_length] [dict get $switches pfet_fingers] [dict get $switches pfet_width]]
    lappend lines [format "    capacitors {cs %.4g cp %.4g cl %.4g}" \
        [dict get $::targets cs] [dict get $switches cp] [dict get $::targets cl]]
    lappend lines [format "    nodes {folding %.3f drop %.3f vcm %.3f input_cm %.3f}" \
        [dict get $design nodes folding] [dict get $design nodes drop] [dict get $nodes vcm] [dict get $::targets input_cm]]
    set vdd [dict get [corner $spec [dict get $::targets design_corner]] vdd]
    foreach name $booster::names {
        set sizes [dict get $boosters $name]
        set op [dict get $design boosters $name]
        lappend lines "    $name \{"
        foreach role $booster::roles {
            set class [dict get $sizes $role]
            set point [dict get $op points $role]
            lappend lines [format "        %-9s {device %s length %s fingers %d width %.2f current %.4g vgs %.3f vds %.3f vsb %.3f gm %.4g gds %.4g}" \
                $role [dict get $class device] [dict get $class length] [dict get $class fingers] [dict get $class width] \
                [dict get $point current] [dict get $point vgs] [dict get $point vds] [dict get $point vsb] \
                [dict get $point gm] [dict get $point gds]]
        }
        lappend lines [format "        %-9s {width %.2f length %.2f capacitance %.4g}" cc \
            [dict get $sizes cc width] [dict get $sizes cc length] [dict get $op cc]]
        set real {}
        foreach {key value} [list input [dict get $op input_node] folding [dict get $op points fold vds] \
                tail [dict get $op tail_node] output [dict get $op points load vds]] {
            if {$key eq "output"} {
                set value [expr {$vdd - $value}]
            }
            lappend real $key [format %.3f [booster::real $name $vdd $value]]
        }
        lappend lines "        [format %-9s nodes] \{$real\}"
        set gates {}
        foreach key {tail fold cascode load reference} {
            lappend gates $key [format %.3f [booster::real $name $vdd [dict get $op bias $key]]]
        }
        lappend lines "        [format %-9s bias] \{$gates\}"
        lappend lines "    \}"
    }

    # CMFB and bias devices
    lappend lines "    cmfb \{"
    foreach {role device length fingers} [list \
            follower {*}[dict values [dict filter [dict get $cmfb follower] key device length fingers]] \
            follower_sink {*}[lrange [dict get $::targets bias master] 0 1] [dict get $cmfb follower_sink] \
            pair {*}[dict values [dict filter [dict get $cmfb pair] key device length fingers]] \
            tail_sink {*}[lrange [dict get $::targets bias master] 0 1] [dict get $cmfb tail_sink] \
            load {*}[dict values [dict filter [dict get $cmfb load] key device length fingers]] \
            mirror [dict get $cmfb load device] [dict get $cmfb load length] [dict get $cmfb mirror] \
            diode {*}[dict values [dict filter [dict get $cmfb diode] key device length fingers]] \
            returned {*}[dict values [dict filter [dict get $cmfb returned] key device length fingers]]] {
        lappend lines [format "        %-14s {device %s length %s fingers %d}" $role $device $length $fingers]
    }
    foreach role {standing_tail standing_source} {
        lappend lines [format "        %-14s {%s}" $role [bias::class_text [dict get $cmfb $role]]]
    }
    lassign [dict get $cmfb degeneration] device length count
    lappend lines [format "        %-14s {device %s length %s stacks {%d}}" degeneration $device $length $count]
    lappend lines "    \}"
    set solved [bias::voltages [dict get $::targets kit] $bias [corner $spec [dict get $::targets design_corner]]]
    lappend lines "    bias_gen \{" [format "        %-9s %.4g" reference [dict get $bias reference]]
    foreach name {master pmaster} {
        set device [dict get $bias $name]
        set text "device [dict get $device device] length [dict get $device length] fingers [dict get $device fingers]"
        if {[dict exists $device feed]} {
            append text [format " feed %d unit %d current %.4g" [dict get $device feed] [bias::master_unit $bias] [dict get $solved pmaster_current]]
        }
        lappend lines [format "        %-9s {%s}" $name $text]
    }
    foreach name [dict get $bias order] {
        set branch [dict get $bias branches $name]
        set text "kind [dict get $branch kind]"
        foreach key {input cascode_gate feed sink} {
            if {[dict exists $branch $key]} {
                append text " $key [dict get $branch $key]"
            }
        }
        if {[dict exists $branch unit] && [dict get $branch unit] > 1} {
            append text " unit [dict get $branch unit]"
        }
        append text [format " current %.4g" [dict get $solved currents $name]]
        if {[dict exists $branch copy]} {
            append text " copy {line [dict get $branch copy line] class {[bias::class_text [dict get $branch copy class]]}}"
        }
        foreach key {class follower cascode} {
            if {[dict exists $branch $key]} {
                append text " $key {[bias::class_text [dict get $branch $key]]}"
            }
        }
        lappend lines [format "        %-9s {%s}" $name $text]
    }
    if {[dict exists $bias bypass] && [dict size [dict get $bias bypass]] > 0} {
        set text {}
        dict for {line class} [dict get $bias bypass] {
            lappend text "$line {[bias::class_text $class]}"
        }
        lappend lines [format "        %-9s {%s}" bypass [join $text]]
    }
    lappend lines "        [format %-9s order] {[dict get $bias order]}" "    \}"
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# Report of the predicted figures at every corner
proc sizer::report_text {sizing} {
    dict with sizing {}
    set corners [dict keys $results]
    set lines [list "# boost_ota sizing report" "" \
        "Written by sizer/size.tcl. Every figure is the sizer's prediction from the gm/ID tables, at the corners of the limits file." \
        "The bias sets the nodes and currents at every corner. The supply current holds the bias with its reference and the CMFB with the outputs at vcm. The DC gain holds each booster's own gain, and the phase margin the booster doublet." \
        "" \
        [format "The settling budget leaves %.2f time constants in %.1f ns and asks for f_u of at least %.1f MHz. The sizer designs for %.1f MHz and %.2f nV/rtHz at the worst corner." \
            [dict get $budget time_constants] [expr {[dict get $budget linear_time] * 1e9}] \
            [expr {[dict get $budget ugf_min] / 1e6}] [expr {$ugf_target / 1e6}] $noise_target] \
        "" \
        "| Figure | Limit | [join $corners { | }] |" \
        "|---|---|[string repeat ---| [llength $corners]]"]
    set figures {
        gain_db "DC gain (dB)" dc_gain %.1f
        ugf_mhz "f_u (MHz)" unity_gain_frequency %.1f
        phase_margin_deg "phase margin (deg)" phase_margin %.1f
        wp2_mhz "folding-node pole w_p2 / 2 pi (MHz)" {} %.0f
        wz_mhz "PMOS cascode source pole / 2 pi (MHz)" {} %.0f
        settling_ns "settling (ns)" settling %.1f
        static_pct "static error (%)" {} %.4f
        slew_ns "slewing (ns)" {} %.2f
        recovery_ns "booster recovery (ns)" {} %.2f
        noise_nv "input noise at 1 MHz (nV/rtHz)" input_noise %.2f
        supply_ma "supply current (mA)" supply_current %.3f
        main_ma "main branches (mA)" {} %.3f
        booster_ma "boosters (mA)" {} %.3f
        bias_ma "bias with its reference (mA)" {} %.3f
        cmfb_ma "CMFB (mA)" {} %.3f
        swing_vpp "differential swing (Vpp)" swing %.2f
        offset_mv "offset sigma (mV)" offset %.2f
        beta "beta" {} %.3f
        input_low "input common mode, lowest (V)" {} %.2f
        input_high "input common mode, highest (V)" {} %.2f
        ncas_gate "NMOS cascode gate (V)" {} %.3f
        pcas_gate "PMOS cascode gate (V)" {} %.3f
        cm_rest "output common mode at rest (V)" {} %.4f
        cm_held "output common mode with the step held (V)" {} %.4f
        cm_held_tau_ns "common-mode time constant with the step held (ns)" {} %.2f
    }
    foreach {figure label row format} $figures {
        set limit ""
        if {$row ne ""} {
            set entry [dict get $spec rows $row]
            set limit [expr {[dict exists $entry min] ? ">= [dict get $entry min]" : "<= [dict get $entry max]"}]
            if {[dict get $entry stretch]} {
                append limit " (stretch)"
            }
        }
        set cells {}
        foreach corner $corners {
            lappend cells [format $format [dict get $results $corner $figure]]
        }
        lappend lines "| $label | $limit | [join $cells { | }] |"
    }
    foreach name {pair sink source} {
        foreach part {thermal flicker} {
            set cells {}
            foreach corner $corners {
                lappend cells [format %.2f [expr {[dict get $results $corner noise ${name}_$part] * 1e9}]]
            }
            lappend lines "| noise of the $name, $part (nV/rtHz) | | [join $cells { | }] |"
        }
    }
    foreach name [dict keys $classes] {
        foreach quantity {gm gds} unit {mS uS} factor {1e3 1e6} {
            set cells {}
            foreach corner $corners {
                lappend cells [format %.3g [expr {[dict get $results $corner points $name $quantity] * $factor}]]
            }
            lappend lines "| $quantity of one $name device ($unit) | | [join $cells { | }] |"
        }
    }
    foreach name $booster::names {
        set cells {}
        foreach corner $corners {
            lappend cells [format %.2f [expr {[dict get $results $corner noise $name] * 1e9}]]
        }
        lappend lines "| noise of $name (nV/rtHz) | | [join $cells { | }] |"
    }
    lappend lines "" "Each class's noise current is referred to the input by the pair's gm. A booster holds its input nodes on its own input noise, which drives the conductance and capacitance of those nodes. The noise of the cascodes and the tail is not counted: the cascodes are degenerated by the sinks and sources, and the tail's noise is common mode." \
        "The phase margin counts the booster doublet, the folding-node pole and the hold switch's pole."

    # booster table per corner
    set pi2 [expr {2 * acos(-1) * 1e6}]
    foreach name $booster::names {
        set sizes [dict get $boosters $name]
        set travel [dict get $sizes travel]
        set tightest [dict get $levels $name]
        lappend lines "" "## $name" "" \
            [format "Cc is %.2f um x %.2f um. The output travels %.0f mV down (at %s) and %.0f mV up (at %s) in the step. Over every crossing the output level is tightest at %s, %.3f V, where the branch stays saturated from %.3f to %.3f V. The fold's headroom is least at %s, %.0f mV more than vdsat and the margin." \
                [dict get $sizes cc width] [dict get $sizes cc length] \
                [expr {[dict get $travel down] * 1e3}] [dict get $travel down_at] \
                [expr {[dict get $travel up] * 1e3}] [dict get $travel up_at] \
                [dict get $tightest where] [dict get $tightest level] \
                [expr {min([dict get $tightest low], [dict get $tightest high])}] \
                [expr {max([dict get $tightest low], [dict get $tightest high])}] \
                [lindex [dict get $tightest fold] 0] [expr {[lindex [dict get $tightest fold] 1] * 1e3}]] "" \
            "| Figure | [join $corners { | }] |" \
            "|---|[string repeat ---| [llength $corners]]"
        set rows {
            gain_db "A_aux (dB)" 1 %.1f
            waux "w_aux / 2 pi (MHz)" pi2 %.0f
            waux0 "w_aux with Cc removed / 2 pi (MHz)" pi2 %.0f
            low_edge "beta w_u / 2 pi (MHz)" pi2 %.1f
            high_edge "w_p2 / 2 pi (MHz)" pi2 %.0f
            low_margin "w_aux / beta w_u" 1 %.2f
            high_margin "w_p2 / w_aux" 1 %.2f
            loop_low_margin "local loop crossover / beta w_u" 1 %.2f
            loop_margin "local loop phase margin (deg)" 1 %.1f
            cc "Cc (fF)" 1e-15 %.1f
            cpar "C_par (fF)" 1e-15 %.1f
            input_current "input device current (uA)" 1e-6 %.2f
            load_current "load current (uA)" 1e-6 %.2f
            supply "current from vdd (uA)" 1e-6 %.1f
            level "output level needed (V)" 1 %.3f
            reach_low "lowest output in saturation (V)" 1 %.3f
            reach_high "highest output in saturation (V)" 1 %.3f
            {shifts fold} "input node shift for 1% more fold current (mV)" 1e-3 %.2f
            {shifts tail} "input node shift for 1% more tail current (mV)" 1e-3 %.2f
            {shifts load} "input node shift for 1% more load current (mV)" 1e-3 %.2f
        }
        foreach {key label scale format} $rows {
            set cells {}
            foreach corner $corners {
                set value [dict get $results $corner boosters $name {*}$key]
                set divisor [expr {$scale eq "pi2" ? $pi2 : $scale}]
                lappend cells [format $format [expr {$value / $divisor}]]
            }
            lappend lines "| $label | [join $cells { | }] |"
        }
    }

    # bias and CMFB per corner
    set kit [dict get $::targets kit]
    lappend lines "" "## bias_gen and cmfb" "" \
        [format "The bias draws %.3f mA with its %.0f uA reference at %s, against %.3f mA in the main branches there. Each replica carries whole feed fingers and is drawn as plain fingers and stacks of unit fingers in series at the density of the device that it biases. The CMFB stack is tightest at %s, %s, with the outputs at %.3f V and %.0f mV to spare." \
            [dict get $results [dict get $::targets design_corner] bias_ma] [expr {[dict get $bias reference] * 1e6}] \
            [dict get $::targets design_corner] [dict get $results [dict get $::targets design_corner] main_ma] \
            [lindex $cmfb_spot 2] [lindex $cmfb_spot 1] [lindex $cmfb_spot 3] [expr {[lindex $cmfb_spot 0] * 1e3}]] "" \
        "| Bias output, from vss | [join $corners { | }] |" \
        "|---|[string repeat ---| [llength $corners]]"
    set solved [dict create]
    foreach corner $corners {
        dict set solved $corner [bias::voltages $kit $bias [corner $spec $corner]]
    }
    foreach name [concat ibias pmaster [dict get $bias order]] {
        set cells {}
        foreach corner $corners {
            lappend cells [format %.3f [dict get $solved $corner real $name]]
        }
        lappend lines "| $name (V) | [join $cells { | }] |"
        if {[dict exists $bias branches $name] && [dict get $bias branches $name kind] in {ncas pcas nhs phs}} {
            set cells {}
            foreach corner $corners {
                lappend cells [format %.3f [dict get $solved $corner real ${name}_node]]
            }
            lappend lines "| $name node (V) | [join $cells { | }] |"
        }
    }
    foreach name [dict get $bias order] {
        set cells {}
        foreach corner $corners {
            lappend cells [format %.2f [expr {[dict get $solved $corner currents $name] * 1e6}]]
        }
        lappend lines "| $name branch current (uA) | [join $cells { | }] |"
    }

    # current that each line sets against the sizing, and the imbalance
    lappend lines "" "Each line that biases a current source sets it at every corner against its current in the sizing. The imbalance is the current left at each output node with both outputs at vcm, positive where the sources give more than the sinks take." "" \
        "| Current set, over the sizing's | [join $corners { | }] | spread |" \
        "|---|[string repeat ---| [expr {[llength $corners] + 1}]]"
    dict for {line row} $branches {
        if {![dict exists $row currents]} {
            continue
        }
        set cells [lmap corner $corners {
            lassign [dict get $row currents $corner] given sized
            format %.3f [expr {$given / $sized}]
        }]
        lappend lines [format "| %s on the %s | %s | %.1f%% |" $line [dict get $row biases] [join $cells { | }] [expr {[dict get $row spread] * 100}]]
    }
    foreach key {imbalance imbalance_bound} label {"output-node imbalance (uA)" "its bound (uA)"} {
        set cells [lmap corner $corners {format %+.2f [expr {[dict get $results $corner $key] * 1e6}]}]
        lappend lines "| $label | [join $cells { | }] | |"
    }
    return "[join $lines \n]\n"
}

# Predictions and biases of every corner, for the booster bench
proc sizer::corners_text {sizing} {
    dict with sizing {}
    set lines [list "# boost_ota corner predictions" \
        "# Written by sizer/size.tcl; read by the booster bench. Voltages are from vss." \
        "set corners \{"]
    dict for {corner result} $results {
        set entry [corner $spec $corner]
        set vdd [dict get $entry vdd]
        set points [dict get $result points]
        set main [dict create \
            vdd $vdd vcm [dict get $nodes vcm] input_cm [dict get $::targets input_cm] \
            folding [dict get $nodes folding] drop [expr {$vdd - [dict get $nodes drop]}] \
            tail_node [expr {[dict get $::targets input_cm] + [dict get $points pair vgs]}] \
            sink_gate [dict get $points sink vgs] source_gate [expr {$vdd - [dict get $points source vgs]}] \
            supply_ma [dict get $result supply_ma] settling_ns [dict get $result settling_ns] \
            slew_ns [dict get $result slew_ns] recovery_ns [dict get $result recovery_ns] \
            static_pct [dict get $result static_pct]]
        set formatted {}
        dict for {key value} $main {
            lappend formatted $key [format %.5f $value]
        }
        foreach key {pair_thermal pair_flicker sink_thermal sink_flicker source_thermal source_flicker booster_p booster_n drive total} {
            lappend formatted noise_$key [format %.5g [dict get $result noise $key]]
        }
        foreach key {imbalance imbalance_bound} {
            lappend formatted $key [format %.5g [dict get $result $key]]
        }
        foreach class {tail source sink pair} {
            lappend formatted ${class}_current [format %.5g [dict get $points $class current]]
        }
        set residuals {}
        dict for {line value} [dict get $result lines] {
            lappend residuals $line [list [format %.5g [lindex $value 0]] [format %.5g [lindex $value 1]]]
        }
        lappend lines "    $corner \{" "        corner {[dict get $entry process] [dict get $entry temp] [dict get $entry res] [dict get $entry cap]}" \
            "        main {$formatted}" "        lines {$residuals}"

        # bias_gen's ports and master gates as solved, and its branch currents
        set solved [bias::voltages [dict get $::targets kit] [dict remove [dict get $nodes bias] bypass] $entry]
        set real [dict get $solved real]
        set ports [list ibias [format %.5f [dict get $real ibias]] pgate [format %.5f [dict get $real pmaster]]]
        foreach line $::sizer::bias_outputs {
            set key [expr {$line in {refp refn} ? "${line}_node" : $line}]
            lappend ports $line [format %.5f [dict get $real $key]]
        }
        set currents [list pmaster [format %.5g [dict get $solved pmaster_current]]]
        dict for {name current} [dict get $solved currents] {
            lappend currents $name [format %.5g $current]
        }
        lappend lines "        bias {$ports}" "        branches {$currents}"
        foreach name $booster::names {
            set booster [dict get $result boosters $name]
            set bias {}
            set design_bias {}
            foreach key {tail fold cascode load reference} {
                lappend bias $key [format %.5f [booster::real $name $vdd [dict get $booster bias $key]]]
                lappend design_bias $key [format %.5f [booster::real $name $vdd [dict get $booster design_bias $key]]]
            }
            set shifts {}
            dict for {key value} [dict get $booster shifts] {
                lappend shifts $key [format %.5g $value]
            }
            set shift [expr {[dict exists $booster input_shift] ? [booster::real $name 0.0 [dict get $booster input_shift]] : 0.0}]
            set travel [dict get $boosters $name travel]
            lappend lines [format "        %s {bias {%s} design_bias {%s} a0 %.5g waux %.5g loop_crossing %.5g loop_margin %.3f low_margin %.4f high_margin %.4f fold_gm_id %.4f input_shift %.5g shifts {%s} travel_down %.5f travel_up %.5f}" \
                $name $bias $design_bias [dict get $booster a0] [dict get $booster waux] [dict get $booster loop_crossing] \
                [dict get $booster loop_margin] [dict get $booster low_margin] [dict get $booster high_margin] \
                [expr {[dict get $booster points fold gm] / [dict get $booster points fold current]}] $shift $shifts \
                [dict get $travel down] [dict get $travel up]]
        }
        lappend lines "    \}"
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# Write a file through a temporary copy
proc sizer::write_atomic {path text} {
    file mkdir [file dirname $path]
    set temporary $path.part
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

# Fingers of bias_gen as drawn: the sizes typed by the netlist writer into
# a folder of their own, and its device lines counted
proc sizer::drawn_fingers {root sizes_text folder} {
    file mkdir $folder
    set path [file join $folder boost_ota.sizes]
    write_atomic $path $sizes_text
    exec tclsh [file join $root netlist make.tcl] -sizes $path -out $folder
    set channel [open [file join $folder bias_gen.spice]]
    set count 0
    foreach line [split [read $channel] \n] {
        if {[string match -nocase {x*} $line]} {
            incr count
        }
    }
    close $channel
    if {$count == 0} {
        error "the netlist writer drew bias_gen without a device"
    }
    return $count
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set root [file dirname $sizer_folder]
    set limits [file join $root signoff boost_ota.limits.toml]
    set config [file join $root signoff boost_ota.toml]
    set sizes [file join $root design boost_ota.sizes]
    set report [file join $root build sizing report.md]
    foreach {option value} $argv {
        switch -- $option {
            -limits { set limits $value }
            -config { set config $value }
            -sizes { set sizes $value }
            -report { set report $value }
            default {
                puts stderr "usage: size.tcl ?-limits FILE? ?-config FILE? ?-sizes FILE? ?-report FILE?"
                exit 2
            }
        }
    }
    set started [clock milliseconds]
    if {[catch {sizer::run $limits $config} sizing]} {
        puts stderr "sizer: refused: $sizing"
        exit 1
    }
    set sizes_text [sizer::sizes_text $sizing]
    if {[catch {
        lassign [sizer::bias_ratio [apply {{text} {eval $text; set sizes}} $sizes_text] \
            [dict get $targets bias ratio_limit]] bias_current main_current ratio
    } message]} {
        puts stderr "sizer: refused: $message"
        exit 1
    }
    puts [format "sizer: bias_gen draws %.1f uA with its reference, %.3f of the %.1f uA in the tail and sources at %s" \
        [expr {$bias_current * 1e6}] $ratio [expr {$main_current * 1e6}] [dict get $targets design_corner]]
    if {[catch {sizer::drawn_fingers $root $sizes_text [file join [file dirname $report] drawn]} fingers]} {
        puts stderr "sizer: refused: $fingers"
        exit 1
    }
    puts "sizer: bias_gen has $fingers fingers as netlist/make.tcl draws it"
    set report_text [sizer::report_text $sizing]
    set corners_text [sizer::corners_text $sizing]
    sizer::write_atomic $sizes $sizes_text
    sizer::write_atomic $report $report_text
    sizer::write_atomic [file join [file dirname $report] corners.tcl] $corners_text
    puts "sizer: wrote [file tail $sizes] and [file tail $report] in [expr {([clock milliseconds] - $started) / 1000.0}] s"
}
