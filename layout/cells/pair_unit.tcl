# pair_unit, one pfet_01v8_lvt finger

# Finger outline in microns, from the lower left corner of the diffusion.
# The contact columns sit 0.06 from the gate, which is the spacing that
# Magic's full rules ask of a diffusion contact.
proc finger_geometry {width length} {
    set gate_left 0.29
    set gate_right [expr {$gate_left + $length}]
    set drain_left [expr {$gate_right + 0.06}]
    dict create \
        width $width \
        gate_left $gate_left \
        gate_right $gate_right \
        gate_middle [expr {($gate_left + $gate_right) / 2.0}] \
        source_left 0.06 \
        source_right 0.23 \
        drain_left $drain_left \
        drain_right [expr {$drain_left + 0.17}] \
        diff_right [expr {$drain_left + 0.23}] \
        pitch [expr {$drain_left + 0.23 + 0.32}]
}

# Paint the finger into the cell being edited
proc draw_finger {width length} {
    set g [finger_geometry $width $length]
    dict with g {}
    set top $width

    # diffusion, gate and poly head
    rect pdiff 0 0 $diff_right $top
    rect pfetlvt $gate_left 0 $gate_right $top
    rect poly $gate_left -0.62 $gate_right [expr {$top + 0.13}]

    # gate contact below the diffusion
    set x1 [expr {$gate_middle - 0.085}]
    set x2 [expr {$gate_middle + 0.085}]
    rect pc $x1 -0.45 $x2 -0.28
    rect li $x1 -0.53 $x2 -0.20
    rect mcon $x1 -0.45 $x2 -0.28
    rect m1 [expr {$gate_middle - 0.13}] -0.56 [expr {$gate_middle + 0.13}] -0.22

    # source and drain columns
    foreach {left right} [list $source_left $source_right $drain_left $drain_right] {
        rect pdc $left 0.06 $right [expr {$top - 0.06}]
        rect li $left -0.02 $right [expr {$top + 0.02}]
        rect mcon $left 0.06 $right [expr {$top - 0.06}]
        rect m1 [expr {$left - 0.045}] 0 [expr {$right + 0.045}] $top
    }

    rect nwell -0.18 -0.18 [expr {$diff_right + 0.18}] [expr {$top + 0.18}]
}

# Build the cell
proc make_pair_unit {width length} {
    load pair_unit
    select top cell
    erase
    draw_finger $width $length
    set g [finger_geometry $width $length]
    set middle [expr {$width / 2.0}]
    pin s m1 [expr {[dict get $g source_left] - 0.03}] $middle 1
    pin d m1 [expr {[dict get $g drain_right] + 0.03}] $middle 2
    pin g m1 [expr {[dict get $g gate_middle] - 0.11}] -0.50 3
    pin b nwell [expr {[dict get $g diff_right] + 0.1}] $middle 4
    save pair_unit
}
