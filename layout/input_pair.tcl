# input_pair, common-centroid pfet_01v8_lvt pair

# Letter of an active finger. Row 1 repeats ABBA and row 2 its complement,
# so for any even count both devices share one centroid. When the count is a
# multiple of 4, row 2 also reads as row 1 turned over with the letters
# swapped. Device A has its gate on inp and drain on dp, device B its gate on
# inn and drain on dn.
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

# Twice the cell's centre, set by make_input_pair for the twin helpers
set turn_x 0.0
set turn_y 0.0

# Paint a rectangle and its twin turned 180 degrees about the cell's centre
proc twin_rect {layer x1 y1 x2 y2} {
    global turn_x turn_y
    rect $layer [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    rect $layer [on_grid [expr {$turn_x - $x2}]] [on_grid [expr {$turn_y - $y2}]] \
        [on_grid [expr {$turn_x - $x1}]] [on_grid [expr {$turn_y - $y1}]]
}

# Place an instance and its turned twin
proc twin_place {cell x y} {
    global turn_x turn_y
    place $cell $x $y
    place $cell [on_grid [expr {$turn_x - $x}]] [on_grid [expr {$turn_y - $y}]] 180
}

# Metal1 stub with a via1 on a metal2 bus centred at bus_y, and its twin
proc bus_stub {x_middle from_y bus_y} {
    set x1 [expr {$x_middle - 0.13}]
    set x2 [expr {$x_middle + 0.13}]
    if {$bus_y > $from_y} {
        twin_rect m1 $x1 $from_y $x2 [expr {$bus_y + 0.19}]
    } else {
        twin_rect m1 $x1 [expr {$bus_y - 0.19}] $x2 $from_y
    }
    twin_rect via1 $x1 [expr {$bus_y - 0.13}] $x2 [expr {$bus_y + 0.13}]
}

# Horizontal metal2 bus and its twin
proc bus {x1 x2 y} {
    twin_rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# Vertical metal3 strap with a via2 on each bus it joins, and its twin
proc strap {x_middle y_low y_high bus_ys} {
    twin_rect m3 [expr {$x_middle - 0.3}] [expr {$y_low - 0.3}] [expr {$x_middle + 0.3}] [expr {$y_high + 0.3}]
    foreach y $bus_ys {
        twin_rect via2 [expr {$x_middle - 0.14}] [expr {$y - 0.14}] [expr {$x_middle + 0.14}] [expr {$y + 0.14}]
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

# Draw row 1 with its buses and half the straps. Every shape is painted twice,
# the second time turned 180 degrees about the cell's centre, which makes row 2
# and its routing with dp and dn, inp and inn exchanged.
proc make_input_pair {width length fingers} {
    global guard_width turn_x turn_y
    if {$fingers < 4 || $fingers % 4} {
        error "input_pair: fingers per side must be a multiple of 4 for the turned-over row 2, got $fingers"
    }
    load input_pair
    select top cell
    erase
    set g [finger_geometry $width $length]
    set pitch [dict get $g pitch]
    set gate_x [dict get $g gate_middle]
    set left_x [expr {([dict get $g source_left] + [dict get $g source_right]) / 2.0}]
    set right_x [expr {([dict get $g drain_left] + [dict get $g drain_right]) / 2.0}]
    set slots [expr {$fingers + 2}]
    set row_right [expr {($slots - 1) * $pitch + [dict get $g diff_right]}]

    # rows and bus heights of the upper half
    set row1 0.0
    set inp_bus -1.0
    set inn_bus -1.8
    set row2 [expr {2 * $inn_bus - 0.8}]
    set tail_bus [expr {$width + 0.7}]
    set dp_bus [expr {$width + 1.9}]
    set dn_bus [expr {$width + 2.7}]
    set turn_x $row_right
    set turn_y $row2

    # Place the row 1 fingers and the dummies of both rows. The finger is
    # symmetric about its gate, so rather than mirror every other finger its
    # drain is taken from the left column at even positions. Neighbours then
    # face source to source, or drain to a drain of the same net. The dummy's
    # metal is symmetric too, so v is its turned twin.
    set stubs [dict create tail {} dp {} dn {} inp {} inn {}]
    set top [expr {$row1 + $width}]
    for {set slot 0} {$slot < $slots} {incr slot} {
        set x [expr {$slot * $pitch}]
        if {$slot == 0 || $slot == $slots - 1} {
            place dummy_unit $x $row1
            place dummy_unit $x $row2 v
            continue
        }
        set position [expr {$slot - 1}]
        set letter [pair_letter 1 $position]
        twin_place pair_unit $x $row1
        set gate_net [expr {$letter eq "A" ? "inp" : "inn"}]
        set drain_net [expr {$letter eq "A" ? "dp" : "dn"}]
        dict lappend stubs $gate_net [expr {$x + $gate_x}]

        # Take the end fingers' outer drains up on their own
        if {$position == 0} {
            dict lappend stubs $drain_net [expr {$x + $left_x}]
        }
        set right_net [expr {$position % 2 ? $drain_net : "tail"}]
        if {$position == $fingers - 1} {
            dict lappend stubs $right_net [expr {$x + $right_x}]
            continue
        }

        # Bridge the right column to the next finger's left column, which is
        # on the same net, and take one stub up from the middle. This halves
        # the drain stubs that cross the tail bus and widens the space between
        # drain and tail stubs.
        set next [expr {$x + $pitch + $left_x}]
        twin_rect m1 [expr {$x + $right_x - 0.13}] $top [expr {$next + 0.13}] [expr {$top + 0.3}]
        dict lappend stubs $right_net [expr {($x + $right_x + $next) / 2.0}]
    }

    # Draw the stubs up to the buses and down to the gate buses
    set bus_y [dict create tail $tail_bus dp $dp_bus dn $dn_bus inp $inp_bus inn $inn_bus]
    dict for {net places} $stubs {
        set from [expr {$net in {inp inn} ? $row1 - 0.22 : $top}]
        foreach stub_x $places {
            bus_stub $stub_x $from [dict get $bus_y $net]
        }
    }

    # straps outside the dummies, mirrored on the right by the twins
    set inn_x -2.2
    set tail_x -1.0
    set dp_x -3.4
    set inp_x [expr {$turn_x - $inn_x}]
    set tail_right_x [expr {$turn_x - $tail_x}]
    set dn_x [expr {$turn_x - $dp_x}]

    # Draw the buses of row 1. Each runs 0.23 past its last via1, which is
    # the via's 0.13 half width and room for metal2's end enclosure.
    set dp_end [expr {[tcl::mathfunc::max {*}[dict get $stubs dp]] + 0.23}]
    set dn_start [expr {[tcl::mathfunc::min {*}[dict get $stubs dn]] - 0.23}]
    set inp_start [expr {[tcl::mathfunc::min {*}[dict get $stubs inp]] - 0.23}]
    set inn_end [expr {[tcl::mathfunc::max {*}[dict get $stubs inn]] + 0.23}]
    bus [expr {$tail_x - 0.3}] [expr {$tail_right_x + 0.3}] $tail_bus
    bus [expr {$dp_x - 0.3}] $dp_end $dp_bus
    bus $dn_start [expr {$dn_x + 0.3}] $dn_bus
    bus $inp_start [expr {$inp_x + 0.3}] $inp_bus
    bus [expr {$inn_x - 0.3}] $inn_end $inn_bus

    # straps joining the two rows
    set twin_dn_bus [expr {$turn_y - $dn_bus}]
    set twin_tail_bus [expr {$turn_y - $tail_bus}]
    set twin_inn_bus [expr {$turn_y - $inn_bus}]
    strap $dp_x $twin_dn_bus $dp_bus [list $twin_dn_bus $dp_bus]
    strap $tail_right_x $twin_tail_bus $tail_bus [list $twin_tail_bus $tail_bus]
    strap $inp_x $twin_inn_bus $inp_bus [list $twin_inn_bus $inp_bus]

    # guard rings, n-well inside and substrate outside
    set content_left [expr {$dp_x - 0.6}]
    set content_right [expr {$dn_x + 0.6}]
    set content_top [expr {$dn_bus + 0.5}]
    set content_bottom [expr {$turn_y - $content_top}]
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
    set gates_y [expr {$turn_y / 2.0}]
    pin inp m3 $inp_x $gates_y 1
    pin inn m3 $inn_x $gates_y 2
    pin dp m3 $dp_x $gates_y 3
    pin dn m3 $dn_x $gates_y 4
    pin tail m3 $tail_x $gates_y 5
    pin vdd m1 $middle_x $tag_y 6
    pin vss m1 $middle_x $vss_y 7
    save input_pair
    list $pl $pb $pr $pt
}
