# Devices and their unit fingers

# Every device that boost_ota may use. The gm/ID tables are swept at each
# device's unit finger width, because the models are binned in W and L and a
# table is only true at the width that the leaf cells draw. Source and drain
# areas follow the finger of pair_unit (0.29 um of diffusion on each side).
# The native device has models only from L = 0.5 um to just below 0.908 um
# (its upper bin ends at 0.9079999 um), so its longest drawable length on the
# 5 nm grid is 0.905 um. It is swept from a negative gate voltage and out
# to 1.1 V of body bias, where a CMFB follower on the highest output sits. The
# input pair's well is tied to vdd, so at 1.5 V its body bias reaches about
# 1.05 V, and an S/H switch passing 0.9 V has its body 0.9 V from its
# source, so the lvt tables go out to 1.2 V and 1.0 V.
set devices {
    pfet_01v8_lvt {
        polarity p
        width 5.0
        lengths {0.35 0.5 0.75 1.0}
        vgs_start 0.0
        body_biases {0.0 0.2 0.4 0.7 1.0 1.2}
        model_lengths {0.35 100.0}
        bins {}
    }
    nfet_01v8_lvt {
        polarity n
        width 4.0
        lengths {0.25 0.5 0.75 1.0}
        vgs_start 0.0
        body_biases {0.0 0.2 0.4 0.7 1.0}
        model_lengths {0.15 100.0}
        bins {}
    }
    nfet_03v3_nvt {
        polarity n
        width 5.0
        lengths {0.5 0.7 0.8 0.905}
        vgs_start -0.5
        body_biases {0.0 0.2 0.4 0.7 0.9 1.1}
        model_lengths {0.5 0.9079999}
        bins {{0.5 0.6} {0.6 0.9079999}}
    }
}

# Stacked mirror fingers of the bias replicas, swept as devices of their
# own: for each finger length, the counts of unit fingers in series and the
# body biases of the bottom source. Every finger has the unit width and
# diffusion of the tables, and all bodies sit on one rail. Mirror stacks
# stand on their rail, so VSB = 0 is enough; the stacked cascode replicas
# of booster_p's cascode gate stand on a node about 0.16 to 0.28 V up,
# and the bias solver tries nodes up to 0.7 V.
set stacks {
    nfet_01v8_lvt {
        1.0 {counts {2 3 4 6 8 12 16} body_biases {0.0}}
        0.5 {counts {2 4 8} body_biases {0.0 0.2 0.4 0.7}}
    }
    pfet_01v8_lvt {
        1.0 {counts {2 3 4 6 8 12 16} body_biases {0.0}}
    }
}

set kit sky130
set corners {tt ss ff sf fs}
set temperatures {-40 27 85}
set diffusion_length 0.29

# Source and drain of one finger as its leaf cell draws it. A finger has
# diffusion_length of diffusion beyond each side of its gate and shares it
# with no other finger. The kit's models have permod = 1, so a perimeter
# includes the edge along the gate: pd = ps = 2 (W + diffusion_length), as
# Magic extracts it. Every device of the netlists and every table sweep takes
# its junctions from here.
proc ::junction {width} {
    set area [format %.4g [expr {$width * $::diffusion_length}]]
    set perimeter [format %.4g [expr {2 * ($width + $::diffusion_length)}]]
    list $area $perimeter
}

# Junction parameters of an instance line
proc ::junction_parameters {width} {
    lassign [::junction $width] area perimeter
    return "ad=$area as=$area pd=$perimeter ps=$perimeter"
}

# Sweep grid of the tables
set vgs_stop 1.5
set vgs_step 0.01
set vds_fine {0.01 0.40 0.01}
set vds_coarse {0.45 1.5 0.05}

# Coarser grid of the noise tables, whose normalised densities vary slowly
set noise_frequency 1e6
set noise_vgs_step 0.1
set noise_vds {0.01 0.05 0.1 0.2 0.3 0.5 0.9 1.5}
