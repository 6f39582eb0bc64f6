# Layout build

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build]

source [file join $root layout paint.tcl]
source [file join $root layout cells pair_unit.tcl]
source [file join $root layout cells dummy_unit.tcl]
source [file join $root layout cells guard_segment.tcl]
source [file join $root layout input_pair.tcl]
source [file join $root design input_pair.tcl]

proc build_layout {} {
    global build finger_width finger_length fingers_per_side

    # Start from an empty folder, because Magic would load cells saved by an
    # earlier build and add new instances on top of the old ones
    file delete -force [file join $build mag]
    file mkdir [file join $build mag] [file join $build gds]
    cd [file join $build mag]

    # Paint leaf cells, then tile the pair
    puts "layout: leaf cells at $finger_width um x $finger_length um"
    make_pair_unit $finger_width $finger_length
    make_dummy_unit $finger_width $finger_length
    make_guard_segment n
    make_guard_segment p
    puts "layout: input_pair with $fingers_per_side fingers per side"
    lassign [make_input_pair $finger_width $finger_length $fingers_per_side] x1 y1 x2 y2

    # Write one GDS a cell
    foreach cell {pair_unit dummy_unit guard_segment_n guard_segment_p input_pair} {
        load $cell
        gds write [file join $build gds $cell.gds]
        puts "layout: wrote build/gds/$cell.gds"
    }
    puts [format "layout: input_pair outline %.2f um x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Magic keeps running after a script error, so leave with a status instead
if {[catch build_layout message]} {
    puts stderr "layout: ERROR $message"
    exit 1
}
exit 0
