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
    dict merge [absolute $point $width] [dict create \
        thermal [expr {[dict get $point thermal_w] * $width}] \
        flicker [expr {[dict get $point flicker_w] * $width}]]
}

# A lookup's densities and ratios as absolute values for one width
proc ota::absolute {point width} {
    dict with point {}
    set current [expr {$id_w * $width}]
    dict create \
        current $current vgs $vgs vds $vds vsb $vsb vth $vth vdsat $vdsat \
        gm [expr {$gm_id * $current}] \
        gds [expr {$gds_id * $current}] \
        gmb [expr {$gmb_id * $current}] \
        cgg [expr {$cgg_w * $width}] \
        cgs [expr {$cgs_w * $width}] \
        cgd [expr {$cgd_w * $width}] \
        cdd [expr {$cdd_w * $width}]
}

# Width of a class at its gm/ID target, at the design corner
proc ota::width_for {kit class corner current vds vsb} {
    set point [gmid::lookup $kit [dict get $class device] [dict get $corner process] [dict get $corner temp] \
        [dict get $class length] $vds $vsb gm_id [dict get $class gm_id]]
    expr {$current / [dict get $point id_w]}
}

# Round a width up to whole unit fingers, and up to a multiple of a count.
# The pair takes a multiple of 4, so that each of its rows is a palindrome
# of ABBA and the drawn pair is the same under a half turn with its sides
# exchanged.
proc ota::fingers {device width {multiple 1}} {
    set unit [dict get $::devices $device width]
    set count [expr {max(1, int(ceil($width / $unit - 1e-9)))}]
    expr {$multiple * int(ceil(double($count) / $multiple))}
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

# Node voltages at one corner: the design nodes, or with a bias, the nodes
# that its references set there
proc ota::at {kit nodes corner} {
    if {![dict exists $nodes bias] || [dict exists $nodes at]} {
        return $nodes
    }
    dict set nodes at [dict get $corner name]
    bias::nodes $kit [dict get $nodes bias] $corner $nodes
}

# Currents of every class at one corner as the bias delivers them: the
# tail and the sources at their own drain voltages, and the sinks what the
# pair and the branches need, which the CMFB makes their controlled
# fingers take
proc ota::delivered {kit targets classes corner nodes voltages} {
    set bias [dict get $nodes bias]
    set tail [dict get $classes tail]
    lassign [dict get $voltages tail] vds
    set tail_current [bias::delivered $kit $bias vtail [dict replace $tail vds $vds vsb 0.0] $corner]
    set source [dict get $classes source]
    set branch [bias::delivered $kit $bias vsrc [dict replace $source vds [dict get $nodes drop] vsb 0.0] $corner]
    set pair [expr {$tail_current / 2}]
    dict create pair $pair tail $tail_current sink [expr {$pair + $branch}] ncas $branch pcas $branch source $branch
}

# Operating points of every class at one corner
proc ota::operating_points {kit targets classes corner nodes} {
    set nodes [at $kit $nodes $corner]
    set currents [ota::currents $targets [dict get $classes pair current]]
    set pair_vsg 0.5
    for {set pass 0} {$pass < 6} {incr pass} {
        set voltages [terminals $targets $corner $nodes $pair_vsg]
        if {[dict exists $nodes bias]} {
            set currents [delivered $kit $targets $classes $corner $nodes $voltages]
        }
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

# Figures of the amplifier at one corner. With the boosters' figures at
# this corner (aux), their own gains, poles and input capacitances are used;
# without, the booster gain of the targets.
proc ota::predict {kit targets classes switches corner nodes {aux {}}} {
    variable pi
    set nodes [at $kit $nodes $corner]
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

    # booster gain and poles of each side, and their load on the main nodes
    set target_gain [expr {10 ** ([dict get $targets booster_gain_db] / 20.0)}]
    foreach side {down up} booster {booster_p booster_n} {
        if {[dict exists $aux $booster]} {
            set b [dict get $aux $booster]
            set boosters($side) [list [dict get $b a0] [dict get $b wb0] [dict get $b wby]]
            set loading($side) [dict get $b cin]
        } else {
            set boosters($side) [list $target_gain 0 0]
            set loading($side) 0.0
        }
    }

    # feedback factor and effective load, the input side holding Cp, the
    # pair's gate and the open reset switch. Both terminals of the on
    # switch load the output, the far one through the switch.
    set gates [switch::at $kit [dict get $targets switch] $switches $corner [dict get $nodes vcm] [dict get $targets input_cm]]
    set cs [dict get $targets cs]
    set cin [dict get $pair cgg]
    set input_side [expr {[dict get $switches cp] + $cin + [dict get $gates reset_cap]}]
    set beta [expr {$cs / ($cs + $input_side)}]
    set terminal [dict get $gates terminal_cap]
    set outpar [expr {[dict get $ncas cdd] + [dict get $pcas cdd] + 2 * $terminal}]
    set cleff [budget::effective_load [dict get $targets cl] $outpar $beta $input_side]
    set gm1 [dict get $pair gm]
    set wu [expr {$gm1 / $cleff}]

    # folding-node pole, with the cascode's Cgs counted once, and the pole
    # at the PMOS cascode sources
    set gx [expr {[dict get $sink gds] + [dict get $pair gds]}]
    set cfold [expr {[dict get $sink cdd] + [dict get $pair cdd] + [dict get $ncas cgs] + $loading(down)}]
    set wp2 [expr {([dict get $ncas gm] + [dict get $ncas gmb]) / $cfold}]
    set gz [dict get $source gds]
    set cz [expr {[dict get $source cdd] + [dict get $pcas cgs] + $loading(up)}]
    set wz [expr {([dict get $pcas gm] + [dict get $pcas gmb]) / $cz}]
    set sides [dict create \
        down [dict create wsrc $wp2 follower [expr {[dict get $ncas gm] / ([dict get $ncas gm] + [dict get $ncas gmb] + [dict get $ncas gds] + $gx)}]] \
        up [dict create wsrc $wz follower [expr {[dict get $pcas gm] / ([dict get $pcas gm] + [dict get $pcas gmb] + [dict get $pcas gds] + $gz)}]]]

    # output impedance with boosted cascodes, at DC and at any frequency
    set cascodes [dict create \
        down [list [expr {1.0 / ([dict get $sink gds] + [dict get $pair gds])}] [dict get $ncas gds] [expr {[dict get $ncas gm] + [dict get $ncas gmb]}]] \
        up [list [expr {1.0 / [dict get $source gds]}] [dict get $pcas gds] [expr {[dict get $pcas gm] + [dict get $pcas gmb]}]]]
    set gain [expr {$gm1 / [lindex [output_admittance $cascodes [array get boosters] 0.0] 0]}]
    set boost_down [lindex $boosters(down) 0]
    set boost_up [lindex $boosters(up) 0]

    # loop gain beta A with the booster doublet, the folding-node pole and
    # the hold switch's pole, and the phase margin where it crosses unity
    set wsw [expr {1.0 / ([dict get $gates ron] * ($terminal + $beta * $input_side))}]
    lassign [loop_crossing $beta $gm1 $cleff $cascodes [array get boosters] $wp2 $wsw] loop_crossing phase
    set crossing [expr {$beta * $wu}]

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

    # Input-referred noise of each class, both halves. A source in series
    # with the pair's gate would also drive the gate capacitance into the
    # input node, so its figure is larger by the ratio kept as drive.
    set drive [expr {($cs + $input_side) / ($cs + $input_side - $cin)}]
    set noise [dict create drive $drive]
    set total 0.0
    foreach name {pair sink source} {
        set density [expr {[dict get [set $name] thermal] + [dict get [set $name] flicker]}]
        set referred [expr {2 * $density / ($gm1 * $gm1)}]
        dict set noise $name [expr {sqrt($referred)}]
        foreach part {thermal flicker} {
            dict set noise ${name}_$part [expr {sqrt(2 * [dict get [set $name] $part] / ($gm1 * $gm1))}]
        }
        set total [expr {$total + $referred}]
    }

    # Each booster holds its input nodes on its own input noise, which
    # drives the admittance that the node sees besides the cascode
    set frequency [expr {2 * $pi * $::noise_frequency}]
    set admittances [dict create \
        booster_p [list $gx [expr {$frequency * ([dict get $sink cdd] + [dict get $pair cdd] + $loading(down))}]] \
        booster_n [list $gz [expr {$frequency * ([dict get $source cdd] + $loading(up))}]]]
    foreach booster {booster_p booster_n} {
        set referred 0.0
        if {[dict exists $aux $booster noise]} {
            lassign [dict get $admittances $booster] real imaginary
            set referred [expr {[dict get $aux $booster noise] * ($real * $real + $imaginary * $imaginary) \
                / ($gm1 * $gm1)}]
        }
        dict set noise $booster [expr {sqrt($referred)}]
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

    # supply current, the bias and CMFB estimated
    set main [expr {[dict get $tail current] + 2 * [dict get $source current]}]
    set booster_supply 0.0
    foreach booster {booster_p booster_n} {
        if {[dict exists $aux $booster]} {
            set booster_supply [expr {$booster_supply + [dict get $aux $booster supply]}]
        } else {
            set booster_supply [expr {$booster_supply + [dict get $targets booster_current_estimate]}]
        }
    }
    set supply [expr {$main * (1 + [dict get $targets bias_fraction]) + $booster_supply + [dict get $targets cmfb_current]}]

    dict create \
        points $points headroom $headroom \
        gain_db [expr {20 * log10($gain)}] \
        ugf_mhz [expr {$wu / (2 * $pi) / 1e6}] \
        wp2_mhz [expr {$wp2 / (2 * $pi) / 1e6}] \
        wz_mhz [expr {$wz / (2 * $pi) / 1e6}] \
        crossing $crossing loop_crossing $loop_crossing sides $sides \
        boost_down $boost_down boost_up $boost_up \
        booster_ma [expr {$booster_supply * 1e3}] \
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

# Output admittance at angular frequency w, as a real and an imaginary
# part, of both cascoded sides. Each side is {R_below gds (gm + gmb)} of
# its cascode, and each booster {A0 w0 w1} with poles w0 and w1 (0: none).
proc ota::output_admittance {cascodes boosters w} {
    set real 0.0
    set imaginary 0.0
    foreach side {down up} {
        lassign [dict get $cascodes $side] below gds transconductance
        lassign [dict get $boosters $side] a0 w0 w1
        lassign [list $a0 0.0] ar ai
        foreach pole [list $w0 $w1] {
            if {$pole > 0} {
                set denominator [expr {1 + ($w / $pole) ** 2}]
                lassign [list [expr {($ar + $ai * $w / $pole) / $denominator}] [expr {($ai - $ar * $w / $pole) / $denominator}]] ar ai
            }
        }
        # R = ro + Rb + gm ro Rb (1 + A)
        set ro [expr {1.0 / $gds}]
        set zr [expr {$ro + $below + $transconductance * $ro * $below * (1 + $ar)}]
        set zi [expr {$transconductance * $ro * $below * $ai}]
        set magnitude [expr {$zr * $zr + $zi * $zi}]
        set real [expr {$real + $zr / $magnitude}]
        set imaginary [expr {$imaginary - $zi / $magnitude}]
    }
    list $real $imaginary
}

# Unity crossing and phase margin of beta A, A = gm1 P2 Psw / (Y_out + j w C)
proc ota::loop_crossing {beta gm1 cleff cascodes boosters wp2 wsw} {
    variable pi
    set low [expr {$beta * $gm1 / $cleff / 100.0}]
    set high [expr {$beta * $gm1 / $cleff * 100.0}]
    for {set i 0} {$i < 200 && $high / $low > 1 + 1e-9} {incr i} {
        set w [expr {sqrt($low * $high)}]
        lassign [loop_gain $beta $gm1 $cleff $cascodes $boosters $wp2 $wsw $w] magnitude
        if {$magnitude > 1} {
            set low $w
        } else {
            set high $w
        }
    }
    set w [expr {sqrt($low * $high)}]
    lassign [loop_gain $beta $gm1 $cleff $cascodes $boosters $wp2 $wsw $w] magnitude lag
    list $w [expr {180.0 - $lag * 180.0 / $pi}]
}

# Magnitude and phase lag of the loop gain at one frequency
proc ota::loop_gain {beta gm1 cleff cascodes boosters wp2 wsw w} {
    lassign [output_admittance $cascodes $boosters $w] yr yi
    set yi [expr {$yi + $w * $cleff}]
    set magnitude [expr {$beta * $gm1 / sqrt($yr * $yr + $yi * $yi) / sqrt(1 + ($w / $wp2) ** 2) / sqrt(1 + ($w / $wsw) ** 2)}]
    set lag [expr {atan2($yi, $yr) + atan($w / $wp2) + atan($w / $wsw)}]
    list $magnitude $lag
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
