# Design targets of boost_ota

# Sample-and-hold network. The settling row asks for 0.1% of the step.
set targets [dict create \
    kit sky130 \
    design_corner tt \
    cs 0.5e-12 \
    cl 1.0e-12 \
    beta 0.5 \
    step 0.4 \
    settling_error 1e-3 \
    slew_allowance 5e-9 \
    edge_allowance 2e-9 \
    input_cm 0.3 \
]

# Margins kept at the worst corner
dict set targets ugf_margin 1.15
dict set targets noise_margin 0.92

# Share of the noise target, in power, left to the boosters
dict set targets booster_noise_share 0.2
dict set targets saturation_margin 0.05
dict set targets switch_pole_ratio 5.0

# Booster gain and current of the first pass, before the boosters are sized
dict set targets booster_gain_db 40
dict set targets booster_current_estimate 40e-6

# Currents that the bias and CMFB draw, estimated until they are sized. The
# bias draws a tenth of the main current.
dict set targets bias_fraction 0.1
dict set targets cmfb_current 30e-6

# Gain boosters. Voltages are read from the rail of the booster's input
# pair, so that both boosters share one set of equations: booster_p senses
# the folding nodes and drives the NMOS cascodes, booster_n senses the PMOS
# cascode sources and drives the PMOS cascodes. A reference device of twice
# the input width shares the input pair's tail and closes the booster's
# common-mode loop. The step fully steers the main pair, so the NMOS
# cascode current runs from almost none (1% is taken) to twice its own,
# while the PMOS cascode current stays put.
dict set targets boosters {
    booster_p {
        node folding drives ncas step_current {0.01 2.0}
        tail      {device pfet_01v8_lvt length 1.0  gm_id 12}
        input     {device pfet_01v8_lvt length 0.35 gm_id 14}
        fold      {device nfet_01v8_lvt length 1.0  gm_id 12}
        cascode   {device nfet_01v8_lvt length 0.5  gm_id 14}
        load      {device pfet_01v8_lvt length 1.0  gm_id 10}
    }
    booster_n {
        node drop drives pcas step_current {1.0 1.0}
        tail      {device nfet_01v8_lvt length 1.0  gm_id 12}
        input     {device nfet_01v8_lvt length 0.5  gm_id 18}
        fold      {device pfet_01v8_lvt length 1.0  gm_id 12}
        cascode   {device pfet_01v8_lvt length 0.35 gm_id 14}
        load      {device nfet_01v8_lvt length 1.0  gm_id 10}
    }
}

# Booster design targets: the load current against an input device's,
# Cc against the parasitic load of the output, the least w_aux and the
# least local-loop crossover over beta w_u, the local loop's phase margin,
# the wiring on each booster node, and the main amplifier's gain margin
# over its row
dict set targets booster_load_ratio 0.3
dict set targets cc_ratio 3.0
dict set targets aux_low_ratio 1.5
dict set targets loop_low_ratio 1.2
dict set targets booster_margin_deg 60.0
dict set targets wiring_cap 5e-15
dict set targets gain_margin_db 3.0
dict set targets booster_bias_margin 1.03

# The most that the spread of a booster bias branch's replica height may
# move the booster's input, and with it the main node that the booster
# holds: the main nodes' guard of 10 mV. A branch's height bound is this
# times the booster input's gm over the branch's current at the booster's
# output node.
dict set targets booster_shift 0.01

# Bias lines: the most that a line may move the output common mode at
# the settling row's limit after the hold edge, and the first and largest
# bypass capacitor, in unit fingers
dict set targets lines {
    limit 1e-4
    first 4
    largest 64
}

# Output-node imbalance. The output common mode starts from its value at
# rest and reaches its value with the step held with the CMFB's time
# constant there. The step bench wants it within band of its final value
# at the settling row's limit, so it may start band e^(limit / tau) away:
# in commit 4681604, whose CMFB settled with about 12 ns, 1 mV e^(40/12),
# about 28 mV, where 24 mV at ss_cold was measured to end 0.94 mV off at
# 40 ns. The sizer takes each corner's own predicted time constant, and no
# more than the reach within which it solves the CMFB's balance, because
# past it the CMFB's sense pairs leave the range that the solve models.
# Half of that start is kept for what the imbalance does not cause, and
# the imbalance over the CMFB's transconductance with the step held is
# taken as the whole of its start.
dict set targets imbalance {
    band 1e-3
    share 0.5
}

# Branch current of the cascodes against the current of one input device
dict set targets branch_ratio 1.0

# Device classes: device, length and gm/ID at the design corner. The sinks
# and sources run at low gm/ID, because they add their noise to the pair's.
dict set targets classes {
    pair    {device pfet_01v8_lvt length 0.35 gm_id 14}
    tail    {device pfet_01v8_lvt length 1.0  gm_id 9}
    sink    {device nfet_01v8_lvt length 1.0  gm_id 10}
    ncas    {device nfet_01v8_lvt length 0.25 gm_id 17}
    pcas    {device pfet_01v8_lvt length 0.35 gm_id 14}
    source  {device pfet_01v8_lvt length 1.0  gm_id 9}
}

# Transmission-gate switches of the S/H, sized at the corner where they are
# weakest. The pfet is made wider than the nfet by this ratio.
dict set targets switch {
    corner ss process ss temp -40 vdd 1.3
    nfet_length 0.25 pfet_length 0.35
    pfet_ratio 2.0
    output_low 0.35 output_high 0.9 output_step 0.05
}

# Starting current of one input device
dict set targets start_current 50e-6

# High-swing cascode bias: the master diode that sinks the reference
# current, and the PMOS master with its feed fingers and the stack count of
# each (a stack of 4 master fingers moves its current about a third as
# much with its drain voltage as one finger does, and that drain follows
# vdd, so every NMOS branch fed through the PMOS master drifts less
# against the PMOS branches over the corners); the most feed fingers of a
# branch and the stack counts a feed finger may be, by the side of the
# branch that it feeds (stacks of NMOS master fingers feed the PMOS
# branches in finer steps of current, and PMOS feeds stay plain, because
# PMOS stacks spread more over the corners), and the feed current that
# the sizer spends to draw one finger less; how close a replica's
# current must come to its feed's, and a high-swing cascode replica's,
# which only holds a drain; the least margin of a high-swing replica's
# outer finger at the design corner; the current window of a copy that
# feeds a high-swing replica (the sinks' and each booster fold's); the
# follower and extra sink fingers of the reference branches, the least
# follower current at any crossing as a share of a sink finger's, and the
# millivolts they must leave on the main and the booster nodes; the most
# that the bias may draw against the main amplifier's tail and sources at
# the design corner; and the most that a
# replica's stack height may move the current that it sets against a
# plain finger's over the locked corners, as a share of that current.
# That bound is the output-node bound's least share of the current at a
# node: 6.89 of 91.8 uA at its tightest corner in commit e64dd1e's
# sizing (make size). A replica is drawn of the heights within it only.
# A booster's branches have a bound of their own, booster_shift above.
dict set targets bias {
    reference 10e-6
    master {nfet_01v8_lvt 1.0 8}
    pmaster {pfet_01v8_lvt 1.0 2 4 4}
    feed_limit 6
    feed_units {n {1} p {1 2 3 4}}
    finger_current 0.12e-6
    replica_tolerance 0.02
    holding_tolerance 0.3
    replica_floor 0.0
    copy_window {0.6e-6 3e-6}
    follower_fingers {1 2 3 4 6 8 12 16 24 32}
    sink_fingers {1 2 3}
    follower_share 0.5
    node_guard 0.01
    booster_node_guard 0.005
    ratio_limit 0.13
    height_spread 0.075
}

# CMFB: three matched native followers with at least 20 um2 of gate each,
# their sinks from the bias master, and two native sense pairs on PMOS
# diode loads. Each pair device stands on half of its tail's fingers, and
# fingers in series between the two sources, gate on vdd, degenerate the
# pair so that it senses over the 0.2 V that each output moves in the
# step. The A load is mirrored into an NMOS diode that drives part of the
# main sinks' fingers, and copies of the main tail and of a source give
# the diode its standing current, drawn from whole fingers and a fraction
# of stacks. The common-mode loop crosses over at cm_ugf.
# Without the degeneration the pairs steer fully in the step, the loop
# gain falls about sixfold and the output common mode settles to a level
# 24 to 44 mV away with a time constant of about 20 ns. 36 tail fingers
# leave a pair tail without headroom at fs -40 C, and 100 MHz leaves 37 deg
# of margin at ff_cold.
dict set targets cmfb {
    follower {nfet_03v3_nvt 0.905 5}
    follower_area 20.0
    follower_sink 5
    follower_floor 0.15
    level_step 0.05
    pair {nfet_03v3_nvt 0.905 1}
    load {pfet_01v8_lvt 0.35 24}
    tail_sink 24
    degeneration {nfet_01v8_lvt 1.0 4}
    standing_limit 8
    standing_fractions {{2} {3} {4} {6} {8} {16} {2 4} {2 8} {4 8} {3 6}}
    balance_reach 0.06
    cm_ugf 60e6
}
