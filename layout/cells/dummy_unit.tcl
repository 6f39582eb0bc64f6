# dummy_unit, a pair finger tied off

# Join gate, source and drain on metal1, so the level above ties one net to
# vdd and LVS drops the device as a shorted dummy.
proc make_dummy_unit {width length} {
    load dummy_unit
    select top cell
    erase
    draw_finger $width $length
    set g [finger_geometry $width $length]
    dict with g {}

    # source down to the gate pad
    set source_outer [expr {$source_left - 0.045}]
    rect m1 $source_outer -0.56 [expr {$source_right + 0.045}] 0
    rect m1 $source_outer -0.56 [expr {$gate_middle + 0.13}] -0.22

    # source across to drain above the diffusion
    rect m1 $source_outer $width [expr {$drain_right + 0.045}] [expr {$width + 0.30}]

    pin tie m1 [expr {$source_left - 0.03}] [expr {$width / 2.0}] 1
    pin b nwell [expr {$diff_right + 0.1}] [expr {$width / 2.0}] 2
    save dummy_unit
}
