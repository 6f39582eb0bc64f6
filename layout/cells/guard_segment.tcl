# guard_segment, straight tap pieces for rings

# Segment size in microns. Rings are whole numbers of segments long, and a
# segment placed at 90 degrees makes the sides.
set guard_length 2.0
set guard_width 0.41

# Paint one segment of n+ tap in n-well (kind n) or p+ substrate tap (kind p).
# Li and metal1 cover the whole tap, so segments that abut or cross at a
# corner merge on every layer. The contacts stay 0.2 from the ends to keep
# cuts of neighbouring segments apart.
proc make_guard_segment {kind} {
    global guard_length guard_width
    load guard_segment_$kind
    select top cell
    erase
    set length $guard_length
    set width $guard_width
    set cut_low [expr {($width - 0.17) / 2.0}]
    set cut_high [expr {$cut_low + 0.17}]

    # tap with contacts
    if {$kind eq "n"} {
        rect nsd 0 0 $length $width
        rect nsc 0.2 $cut_low [expr {$length - 0.2}] $cut_high
        rect nwell -0.215 -0.215 [expr {$length + 0.215}] [expr {$width + 0.215}]
    } else {
        rect psd 0 0 $length $width
        rect psc 0.2 $cut_low [expr {$length - 0.2}] $cut_high
    }

    # li and metal1 strap
    rect li 0 0 $length $width
    rect mcon 0.2 $cut_low [expr {$length - 0.2}] $cut_high
    rect m1 0 0 $length $width

    set net [expr {$kind eq "n" ? "vdd" : "vss"}]
    pin $net m1 0.1 [expr {$width / 2.0}] 1
    save guard_segment_$kind
}
