# input_pair, common-centroid pfet_01v8_lvt pair

# Letter of an active finger. Row 1 repeats ABBA and row 2 its complement,
# so for any even count both devices share one centroid. Device A has its
# gate on inp and drain on dp, device B its gate on inn and drain on dn.
proc pair_letter {row position} {
    set letter [expr {($position % 4) in {0 3} ? "A" : "B"}]
    if {$row == 2} {
        set letter [expr {$letter eq "A" ? "B" : "A"}]
    }
    return $letter
}

# Round to the 5 nm grid
proc on_grid {value} {
    expr {round($value * 200.0) / 200.0}
}

# Metal1 stub with a via1 on a metal2 bus centred at bus_y
proc bus_stub {x_middle from_y bus_y} {
    set x1 [expr {$x_middle - 0.13}]
    set x2 [expr {$x_middle + 0.13}]
    if {$bus_y > $from_y} {
        rect m1 $x1 $from_y $x2 [expr {$bus_y + 0.19}]
    } else {
        rect m1 $x1 [expr {$bus_y - 0.19}] $x2 $from_y
    }
    rect via1 $x1 [expr {$bus_y - 0.13}] $x2 [expr {$bus_y + 0.13}]
}

# Horizontal metal2 bus
proc bus {x1 x2 y} {
    rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# Vertical metal3 strap with a via2 on each bus it joins
proc strap {x_middle y_low y_high bus_ys} {
    rect m3 [expr {$x_middle - 0.3}] [expr {$y_low - 0.3}] [expr {$x_middle + 0.3}] [expr {$y_high + 0.3}]
    foreach y $bus_ys {
        rect via2 [expr {$x_middle - 0.14}] [expr {$y - 0.14}] [expr {$x_middle + 0.14}] [expr {$y + 0.14}]
    }
}

# Ring of guard segments around a box, returned as its outer box
proc guard_ring {kind x1 y1 x2 y2} {
    global guard_length guard_width
    set across [expr {int(ceil(($x2 - $x1 + 2 * $guard_width) / $guard_length - 1e-9))}]
    set along [expr {int(ceil(($y2 - $y1) / $guard_length - 1e-9))}]
    set outer_width [expr {$across * $guard_length}]
    set outer_height [expr {2 * $guard_width + $along * $guard_length}]
    set left [on_grid [expr {($x1 + $x2 - $outer_width) / 2.0}]]
    set bottom [on_grid [expr {($y1 + $y2 - $outer_height) / 2.0}]]
    set right [expr {$left + $outer_width}]
    set top [expr {$bottom + $outer_height}]

    # bottom and top rows
    for {set i 0} {$i < $across} {incr i} {
        set x [expr {$left + $i * $guard_length}]
        place guard_segment_$kind $x $bottom
        place guard_segment_$kind $x [expr {$top - $guard_width}]
    }

    # left and right sides, turned to run upwards
    for {set j 0} {$j < $along} {incr j} {
        set y [expr {$bottom + $guard_width + $j * $guard_length}]
        place guard_segment_$kind [expr {$left + $guard_width}] $y 270
        place guard_segment_$kind $right $y 270
    }
    list $left $bottom $right $top
}

proc make_input_pair {width length fingers} {
    global guard_width
    if {$fingers < 2 || $fingers % 2} {
        error "input_pair: fingers per side must be even and at least 2, got $fingers"
    }
    load input_pair
    select top cell
    erase
    set g [finger_geometry $width $length]
    set pitch [dict get $g pitch]
    set gate_x [dict get $g gate_middle]
    set source_x [expr {([dict get $g source_left] + [dict get $g source_right]) / 2.0}]
    set drain_x [expr {([dict get $g drain_left] + [dict get $g drain_right]) / 2.0}]
    set slots [expr {$fingers + 2}]

    # rows and bus heights
    set row1 0.0
    set row2 -4.0
    set inp_upper -1.0
    set inn_middle -1.8
    set inp_lower -2.6
    set top_bus [dict create dp [expr {$width + 0.8}] dn [expr {$width + 1.6}] tail [expr {$width + 2.4}]]
    set bottom_bus [dict create dp [expr {$row2 - $width - 0.8}] dn [expr {$row2 - $width - 1.6}] tail [expr {$row2 - $width - 2.4}]]

    # fingers and their stubs
    for {set slot 0} {$slot < $slots} {incr slot} {
        set x [expr {$slot * $pitch}]
        if {$slot == 0 || $slot == $slots - 1} {
            place dummy_unit $x $row1
            place dummy_unit $x $row2 v
            continue
        }
        foreach row {1 2} {
            set letter [pair_letter $row [expr {$slot - 1}]]
            set drain_net [expr {$letter eq "A" ? "dp" : "dn"}]
            if {$row == 1} {
                place pair_unit $x $row1
                set gate_bus [expr {$letter eq "A" ? $inp_upper : $inn_middle}]
                bus_stub [expr {$x + $gate_x}] [expr {$row1 - 0.22}] $gate_bus
                bus_stub [expr {$x + $source_x}] [expr {$row1 + $width}] [dict get $top_bus tail]
                bus_stub [expr {$x + $drain_x}] [expr {$row1 + $width}] [dict get $top_bus $drain_net]
            } else {
                place pair_unit $x $row2 v
                set gate_bus [expr {$letter eq "A" ? $inp_lower : $inn_middle}]
                bus_stub [expr {$x + $gate_x}] [expr {$row2 + 0.22}] $gate_bus
                bus_stub [expr {$x + $source_x}] [expr {$row2 - $width}] [dict get $bottom_bus tail]
                bus_stub [expr {$x + $drain_x}] [expr {$row2 - $width}] [dict get $bottom_bus $drain_net]
            }
        }
    }

    # strap positions outside the dummies
    set row_right [expr {($slots - 1) * $pitch + [dict get $g diff_right]}]
    set tail_x -1.0
    set dp_x -2.2
    set dn_x [expr {$row_right + 1.0}]
    set inp_x [expr {$row_right + 2.2}]
    set first [expr {$pitch}]
    set last [expr {$fingers * $pitch + [dict get $g diff_right]}]

    # buses
    foreach buses [list $top_bus $bottom_bus] {
        bus [expr {$dp_x - 0.3}] $last [dict get $buses dp]
        bus [expr {$tail_x - 0.3}] $last [dict get $buses tail]
        bus $first [expr {$dn_x + 0.3}] [dict get $buses dn]
    }
    bus $first [expr {$inp_x + 0.3}] $inp_upper
    bus $first [expr {$inp_x + 0.3}] $inp_lower
    bus $first $last $inn_middle

    # straps joining the two rows
    strap $dp_x [dict get $bottom_bus dp] [dict get $top_bus dp] [list [dict get $bottom_bus dp] [dict get $top_bus dp]]
    strap $tail_x [dict get $bottom_bus tail] [dict get $top_bus tail] [list [dict get $bottom_bus tail] [dict get $top_bus tail]]
    strap $dn_x [dict get $bottom_bus dn] [dict get $top_bus dn] [list [dict get $bottom_bus dn] [dict get $top_bus dn]]
    strap $inp_x $inp_lower $inp_upper [list $inp_lower $inp_upper]

    # guard rings, n-well inside and substrate outside
    set content_left [expr {$dp_x - 0.6}]
    set content_right [expr {$inp_x + 0.6}]
    set content_bottom [expr {[dict get $bottom_bus tail] - 0.5}]
    set content_top [expr {[dict get $top_bus tail] + 0.5}]
    set margin 0.7
    lassign [guard_ring n [expr {$content_left - $margin}] [expr {$content_bottom - $margin}] \
        [expr {$content_right + $margin}] [expr {$content_top + $margin}]] nl nb nr nt
    rect nwell [expr {$nl - 0.215}] [expr {$nb - 0.215}] [expr {$nr + 0.215}] [expr {$nt + 0.215}]
    set gap 0.65
    lassign [guard_ring p [expr {$nl - $gap}] [expr {$nb - $gap - $guard_width}] \
        [expr {$nr + $gap}] [expr {$nt + $gap + $guard_width}]] pl pb pr pt

    # dummy ties to the n-well ring
    set tie_left [expr {$nl + $guard_width - 0.1}]
    set tie_right [expr {$nr - $guard_width + 0.1}]
    set dummy_right [expr {[dict get $g drain_right] + 0.045}]
    set last_dummy [expr {($slots - 1) * $pitch}]
    rect m1 $tie_left [expr {$row1 + $width}] 0.2 [expr {$row1 + $width + 0.3}]
    rect m1 $tie_left [expr {$row2 - $width - 0.3}] 0.2 [expr {$row2 - $width}]
    rect m1 [expr {$last_dummy + $dummy_right - 0.2}] [expr {$row1 + $width}] $tie_right [expr {$row1 + $width + 0.3}]
    rect m1 [expr {$last_dummy + $dummy_right - 0.2}] [expr {$row2 - $width - 0.3}] $tie_right [expr {$row2 - $width}]

    # ports, labelled on metal in this cell
    set tag_y [expr {$nt - $guard_width / 2.0}]
    set vss_y [expr {$pt - $guard_width / 2.0}]
    set middle_x [expr {($nl + $nr) / 2.0}]
    rect m1 [expr {$middle_x - 0.5}] [expr {$nt - $guard_width}] [expr {$middle_x + 0.5}] $nt
    rect m1 [expr {$middle_x - 0.5}] [expr {$pt - $guard_width}] [expr {$middle_x + 0.5}] $pt
    pin inp m3 $inp_x [expr {($inp_upper + $inp_lower) / 2.0}] 1
    pin inn m2 [expr {$first + 0.2}] $inn_middle 2
    pin dp m3 $dp_x 0.0 3
    pin dn m3 $dn_x 0.0 4
    pin tail m3 $tail_x 0.0 5
    pin vdd m1 $middle_x $tag_y 6
    pin vss m1 $middle_x $vss_y 7
    save input_pair
    list $pl $pb $pr $pt
}
