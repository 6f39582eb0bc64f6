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
dict set targets saturation_margin 0.05
dict set targets switch_pole_ratio 5.0

# Booster gain, an input until the boosters are sized
dict set targets booster_gain_db 40

# Currents that the bias, boosters and CMFB draw, estimated until they are
# sized. The bias draws a tenth of the main current.
dict set targets bias_fraction 0.1
dict set targets booster_current 40e-6
dict set targets cmfb_current 30e-6

# Branch current of the cascodes against the current of one input device
dict set targets branch_ratio 1.0

# Device classes: device, length and gm/ID at the design corner. The sinks
# and sources run at low gm/ID, because they add their noise to the pair's.
dict set targets classes {
    pair    {device pfet_01v8_lvt length 0.35 gm_id 14}
    tail    {device pfet_01v8_lvt length 0.5  gm_id 9}
    sink    {device nfet_01v8_lvt length 1.0  gm_id 9}
    ncas    {device nfet_01v8_lvt length 0.5  gm_id 16}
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
