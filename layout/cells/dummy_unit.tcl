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

    # source and drain down to the gate pad
    set source_outer [expr {$source_left - 0.045}]
    set drain_outer [expr {$drain_right + 0.045}]
    rect m1 $source_outer -0.56 [expr {$source_right + 0.045}] 0
    rect m1 [expr {$drain_left - 0.045}] -0.56 $drain_outer 0
    rect m1 $source_outer -0.56 $drain_outer -0.22

    # Join source to drain above the diffusion as well. The metal is kept
    # symmetric about the gate, so a dummy turned over in the lower row is the
    # exact rotation of its twin in the upper row.
    rect m1 $source_outer $width $drain_outer [expr {$width + 0.30}]

    pin tie m1 [expr {$source_left - 0.03}] [expr {$width / 2.0}] 1
    pin b nwell [expr {$diff_right + 0.1}] [expr {$width / 2.0}] 2
    save dummy_unit
}
