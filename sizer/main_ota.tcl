# Main amplifier sizing and prediction

namespace eval ota {
    variable pi [expr {acos(-1)}]
}

# Operating point of one device class in absolute units
proc ota::device_point {kit class corner current vds vsb} {
    if {$vds <= 0} {
        error [format "the %s devices have no headroom at %s: VDS = %.3f V" \
            [dict get $class name] [dict get $corner name] $vds]
    }
    set width [dict get $class width]
    set point [gmid::lookup $kit [dict get $class device] [dict get $corner process] [dict get $corner temp] \
        [dict get $class length] $vds $vsb id_w [expr {$current / $width}]]
    dict with point {}
    dict create \
        current $current vgs $vgs vds $vds vsb $vsb vth $vth vdsat $vdsat \
        gm [expr {$gm_id * $current}] \
        gds [expr {$gds_id * $current}] \
        gmb [expr {$gmb_id * $current}] \
        cgg [expr {$cgg_w * $width}] \
        cgs [expr {$cgs_w * $width}] \
        cgd [expr {$cgd_w * $width}] \
        cdd [expr {$cdd_w * $width}] \
        thermal [expr {$thermal_w * $width}] \
        flicker [expr {$flicker_w * $width}]
}

# Width of a class at its gm/ID target, at the design corner
proc ota::width_for {kit class corner current vds vsb} {
    set point [gmid::lookup $kit [dict get $class device] [dict get $corner process] [dict get $corner temp] \
        [dict get $class length] $vds $vsb gm_id [dict get $class gm_id]]
    expr {$current / [dict get $point id_w]}
}

# Round a width up to whole unit fingers, an even count for the pair so
# that its two rows stay a common centroid
proc ota::fingers {device width {even 0}} {
    set unit [dict get $::devices $device width]
    set count [expr {max(1, int(ceil($width / $unit - 1e-9)))}]
    if {$even && $count % 2} {
        incr count
    }
    return $count
}

# Currents of every class from the current of one input device
proc ota::currents {targets pair_current} {
    set branch [expr {[dict get $targets branch_ratio] * $pair_current}]
    dict create \
        pair $pair_current \
        tail [expr {2 * $pair_current}] \
        sink [expr {$pair_current + $branch}] \
        ncas $branch \
        pcas $branch \
        source $branch
}

# Terminal voltages of every class at one corner. The boosters hold the
# folding nodes at folding and the PMOS cascode sources at vdd - drop, and
# the pair's source follows the input common mode. The pair's n-well is
# tied to vdd.
proc ota::terminals {targets corner nodes pair_vsg} {
    set vdd [dict get $corner vdd]
    dict with nodes {}
    set input_cm [dict get $targets input_cm]
    set tail_node [expr {$input_cm + $pair_vsg}]
    dict create \
        pair [list [expr {$tail_node - $folding}] [expr {$vdd - $tail_node}]] \
        tail [list [expr {$vdd - $tail_node}] 0.0] \
        sink [list $folding 0.0] \
        ncas [list [expr {$vcm - $folding}] $folding] \
        pcas [list [expr {$vdd - $drop - $vcm}] $drop] \
        source [list $drop 0.0]
}

# Operating points of every class at one corner
proc ota::operating_points {kit targets classes corner nodes} {
    set currents [ota::currents $targets [dict get $classes pair current]]
    set pair_vsg 0.5
    for {set pass 0} {$pass < 4} {incr pass} {
        set voltages [terminals $targets $corner $nodes $pair_vsg]
        lassign [dict get $voltages pair] vds vsb
        set pair_point [device_point $kit [dict get $classes pair] $corner [dict get $currents pair] $vds $vsb]
        set step [expr {abs([dict get $pair_point vgs] - $pair_vsg)}]
        set pair_vsg [dict get $pair_point vgs]
        if {$step < 1e-4} {
            break
        }
    }
    set voltages [terminals $targets $corner $nodes $pair_vsg]
    set points [dict create]
    dict for {name class} $classes {
        lassign [dict get $voltages $name] vds vsb
        dict set points $name [device_point $kit $class $corner [dict get $currents $name] $vds $vsb]
    }
    return $points
}

# Figures of the amplifier at one corner
proc ota::predict {kit targets classes switches corner nodes} {
    variable pi
    set points [operating_points $kit $targets $classes $corner $nodes]
    foreach name [dict keys $classes] {
        set $name [dict get $points $name]
    }
    set vdd [dict get $corner vdd]
    set margin [dict get $targets saturation_margin]

    # saturation of every class
    set headroom [dict create]
    dict for {name point} $points {
        dict set headroom $name [expr {[dict get $point vds] - [dict get $point vdsat]}]
    }

    # output resistance with boosted cascodes
    set boost [expr {10 ** ([dict get $targets booster_gain_db] / 20.0)}]
    set below [expr {1.0 / ([dict get $sink gds] + [dict get $pair gds])}]
    set nro [expr {1.0 / [dict get $ncas gds]}]
    set down [expr {$nro + $below + ([dict get $ncas gm] + [dict get $ncas gmb]) * (1 + $boost) * $nro * $below}]
    set above [expr {1.0 / [dict get $source gds]}]
    set pro [expr {1.0 / [dict get $pcas gds]}]
    set up [expr {$pro + $above + ([dict get $pcas gm] + [dict get $pcas gmb]) * (1 + $boost) * $pro * $above}]
    set rout [expr {$down * $up / ($down + $up)}]
    set gm1 [dict get $pair gm]
    set gain [expr {$gm1 * $rout}]

    # feedback factor and effective load, the input side holding Cp, the
    # pair's gate and the open reset switch
    set cs [dict get $targets cs]
    set cin [dict get $pair cgg]
    set input_side [expr {[dict get $switches cp] + $cin + [dict get $switches input_cap]}]
    set beta [expr {$cs / ($cs + $input_side)}]
    set outpar [expr {[dict get $ncas cdd] + [dict get $pcas cdd] + [dict get $switches output_cap]}]
    set cleff [budget::effective_load [dict get $targets cl] $outpar $beta $input_side]
    set wu [expr {$gm1 / $cleff}]

    # folding-node pole and the phase margin of the loop gain
    set cfold [expr {[dict get $sink cdd] + [dict get $pair cdd] + [dict get $ncas cgs]}]
    set wp2 [expr {([dict get $ncas gm] + [dict get $ncas gmb]) / $cfold}]
    set wsw [dict get $switches pole]
    set crossing [expr {$beta * $wu}]
    set phase [expr {90.0 - (atan($crossing / $wp2) + atan($crossing / $wsw)) * 180.0 / $pi}]

    # settling from the same figures
    set error [dict get $targets settling_error]
    set static [expr {1.0 / ($beta * $gain)}]
    set tau [expr {1.0 / $crossing}]
    set slew [budget::slew_time $tau $beta [dict get $targets step] [expr {$gm1 / [dict get $pair current]}]]
    if {$error > $static} {
        set settling [expr {$slew + [dict get $targets edge_allowance] - $tau * log($error - $static)}]
    } else {
        set settling Inf
    }

    # input-referred noise of each class, both halves
    set noise [dict create]
    set total 0.0
    foreach name {pair sink source} {
        set density [expr {[dict get [set $name] thermal] + [dict get [set $name] flicker]}]
        set referred [expr {2 * $density / ($gm1 * $gm1)}]
        dict set noise $name [expr {sqrt($referred)}]
        dict set noise ${name}_thermal [expr {sqrt(2 * [dict get [set $name] thermal] / ($gm1 * $gm1))}]
        dict set noise ${name}_flicker [expr {sqrt(2 * [dict get [set $name] flicker] / ($gm1 * $gm1))}]
        set total [expr {$total + $referred}]
    }
    dict set noise total [expr {sqrt($total)}]

    # output range and swing
    dict with nodes {}
    set low [expr {$folding + [dict get $ncas vdsat] + $margin}]
    set high [expr {$vdd - $drop - [dict get $pcas vdsat] - $margin}]

    # input common-mode range, the pair and tail kept saturated
    set input_high [expr {$vdd - [dict get $tail vdsat] - $margin - [dict get $pair vgs]}]
    set input_low [expr {$folding + [dict get $pair vdsat] + $margin - [dict get $pair vgs]}]

    # offset from threshold mismatch of the pair, sinks and sources
    set variance 0.0
    foreach name {pair sink source} {
        set class [dict get $classes $name]
        set avt [gmid::avt $kit [dict get $class device]]
        set sigma [expr {$avt / sqrt([dict get $class width] * [dict get $class length])}]
        set weight [expr {[dict get [set $name] gm] / $gm1}]
        set variance [expr {$variance + 2 * ($weight * $sigma) ** 2}]
    }

    # supply current, the bias, boosters and CMFB estimated
    set main [expr {[dict get $tail current] + 2 * [dict get $source current]}]
    set supply [expr {$main * (1 + [dict get $targets bias_fraction]) \
        + 2 * [dict get $targets booster_current] + [dict get $targets cmfb_current]}]

    dict create \
        points $points headroom $headroom \
        gain_db [expr {20 * log10($gain)}] \
        ugf_mhz [expr {$wu / (2 * $pi) / 1e6}] \
        wp2_mhz [expr {$wp2 / (2 * $pi) / 1e6}] \
        phase_margin_deg $phase \
        beta $beta cleff $cleff cin $cin outpar $outpar \
        settling_ns [expr {$settling * 1e9}] \
        slew_ns [expr {$slew * 1e9}] \
        static_pct [expr {$static * 100}] \
        noise_nv [expr {[dict get $noise total] * 1e9}] \
        noise $noise \
        output_low $low output_high $high \
        swing_vpp [expr {2 * ($high - $low)}] \
        input_low $input_low input_high $input_high \
        offset_mv [expr {sqrt($variance) * 1e3}] \
        supply_ma [expr {$supply * 1e3}] \
        main_ma [expr {$main * 1e3}] \
        ncas_gate [expr {$folding + [dict get $ncas vgs]}] \
        pcas_gate [expr {$vdd - $drop - [dict get $pcas vgs]}]
}

# Corner whose figure is worst: the largest for a max, the least for a min
proc ota::worst_corner {figures sense} {
    if {$sense ni {min max}} {
        error "unknown sense $sense; give min or max"
    }
    set worst {}
    dict for {corner value} $figures {
        if {$worst eq ""
                || ($sense eq "max" && $value > $worst_value)
                || ($sense eq "min" && $value < $worst_value)} {
            set worst $corner
            set worst_value $value
        }
    }
    if {$worst eq ""} {
        error "no corner to pick the worst of"
    }
    list $worst $worst_value
}
