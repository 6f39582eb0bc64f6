# Pair pattern tests

source [file join $root layout cells pair_unit.tcl]
source [file join $root layout input_pair.tcl]

# Centroid of one device's fingers over both rows, in finger pitches and rows
proc centroid {fingers letter} {
    set x 0.0
    set y 0.0
    set count 0
    foreach row {1 2} {
        for {set position 0} {$position < $fingers} {incr position} {
            if {[pair_letter $row $position] eq $letter} {
                set x [expr {$x + $position}]
                set y [expr {$y + $row}]
                incr count
            }
        }
    }
    list [expr {$x / $count}] [expr {$y / $count}] $count
}

foreach fingers {2 4 6 22 24 28} {
    test centroid-$fingers "A and B share one centroid with $fingers fingers per side" -body {
        expr {[centroid $fingers A] eq [centroid $fingers B]}
    } -result 1
}
test pattern-rows {row 1 reads ABBA and row 2 its complement} -body {
    set rows {}
    foreach row {1 2} {
        set text ""
        for {set position 0} {$position < 8} {incr position} {
            append text [pair_letter $row $position]
        }
        lappend rows $text
    }
    set rows
} -result {ABBAABBA BAABBAAB}
test pitch {a 0.35 um finger sits on a 1.25 um pitch} -body {
    dict get [finger_geometry 5.0 0.35] pitch
} -result 1.25
test odd-fingers {an odd finger count is refused before anything is drawn} -body {
    list [catch {make_input_pair 5.0 0.35 23} message] $message
} -result {1 {input_pair: fingers per side must be a multiple of 4 for the turned-over row 2, got 23}}
test even-fingers {an even count that is no multiple of 4 is refused} -body {
    list [catch {make_input_pair 5.0 0.35 22} message] $message
} -result {1 {input_pair: fingers per side must be a multiple of 4 for the turned-over row 2, got 22}}
