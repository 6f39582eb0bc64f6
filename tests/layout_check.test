# Layout check tests

set cases [file join $root build tests cases]
set checker [file join $root layout check_layout.py]
puts "tests: writing layout cases to build/tests/cases"
lassign [run $python [file join $root tests cases make_cases.py] [file join $root build gds] $cases] status output
if {$status != 0} {
    error "tests/cases/make_cases.py failed: $output"
}

proc check_pair {name} {
    run $::python $::checker pair [file join $::cases $name.gds]
}

proc check_segment {path cell net} {
    run $::python $::checker segment $path $cell $net
}

# Return the exit status and whether the output holds a pattern
proc outcome {result pattern} {
    lassign $result status output
    list $status [regexp -- $pattern $output]
}

# clean layouts
test pair-clean {the built pair passes} -body {
    outcome [run $python $checker pair [file join $root build gds input_pair.gds]] {check: PASS}
} -result {0 1}
test pair-reversed {instances stored in the opposite order pass} -body {
    outcome [check_pair pair_reversed] {check: PASS}
} -result {0 1}

# rings, one grid step open and closed again
test nring-gap-top {a 5 nm slot in the top of the n-well ring fails} -body {
    outcome [check_pair nring_gap_top] {n-well guard ring is not closed}
} -result {1 1}
test nring-gap-left {a 5 nm slot in the left side of the n-well ring fails} -body {
    outcome [check_pair nring_gap_left] {n-well guard ring is not closed}
} -result {1 1}
test pring-gap-top {a 5 nm slot in the substrate ring fails} -body {
    outcome [check_pair pring_gap_top] {substrate ring is not closed}
} -result {1 1}
test nring-refilled {a slot filled by a patch that only touches its faces passes} -body {
    outcome [check_pair nring_gap_refilled] {check: PASS}
} -result {0 1}

# dummies at each end and in both orders
test dummy-row1-left {a first row with no left dummy fails} -body {
    outcome [check_pair dummy_missing_row1_left] {row 1 [^\n]* no dummy at its left end}
} -result {1 1}
test dummy-row2-right {a second row with no right dummy fails} -body {
    outcome [check_pair dummy_missing_row2_right] {row 2 [^\n]* no dummy at its right end}
} -result {1 1}
test dummy-untied {an untied finger in place of a dummy fails} -body {
    outcome [check_pair dummy_untied_row2_left] {row 2 [^\n]* no dummy at its left end}
} -result {1 1}
test dummy-reversed {the missing dummy is found whatever the storage order} -body {
    outcome [check_pair dummy_missing_row1_left_reversed] {row 1 [^\n]* no dummy at its left end}
} -result {1 1}
test dummy-mirrored {the same layout mirrored reports the right end} -body {
    outcome [check_pair dummy_missing_row1_left_mirrored] {row 1 [^\n]* no dummy at its right end}
} -result {1 1}

# dummy ties to the n-well ring, each end of each row
foreach row {1 2} {
    foreach end {left right} {
        test dummy-floating-row$row-$end "a floating dummy at the $end end of row $row fails" -body {
            outcome [check_pair dummy_floating_row${row}_$end] \
                "row $row \[^\n\]*dummy at its $end end is on an unlabelled net of its own, not tied to the n-well ring 'vdd'"
        } -result {1 1}
    }
}
test dummy-on-vss {a dummy tied to the substrate ring instead of the n-well ring fails} -body {
    outcome [check_pair dummy_on_vss_row1_left] {row 1 [^\n]*dummy at its left end is on net 'vss', not tied to the n-well ring 'vdd'}
} -result {1 1}
test dummy-tied-clean {every end dummy of the built pair is on the ring's net vdd} -body {
    lassign [run $python $checker pair [file join $root build gds input_pair.gds]] status output
    list $status [regexp -all {left end dummy on 'vdd', right end dummy on 'vdd'} $output]
} -result {0 2}

# inputs the check cannot read
test gds-missing {a missing GDS fails} -body {
    outcome [check_pair no_such_file] {ERROR cannot read}
} -result {2 1}
test gds-empty {an empty file fails} -body {
    outcome [check_pair empty] {ERROR cannot read}
} -result {2 1}
test gds-garbled {a text file fails} -body {
    outcome [check_pair garbled] {ERROR cannot read}
} -result {2 1}
test gds-truncated {a cut-off GDS fails} -body {
    outcome [check_pair truncated] {ERROR cannot read}
} -result {2 1}
test gds-no-cell {a GDS without input_pair fails} -body {
    outcome [run $python $checker pair [file join $root build gds guard_segment_n.gds]] {has no cell input_pair}
} -result {2 1}
test gds-no-device {a cell with no p-channel device fails} -body {
    outcome [run $python $checker pair [file join $root build gds guard_segment_n.gds] --cell guard_segment_n] {no p-channel device}
} -result {2 1}

# tap pieces
test segment-n {the n tap piece is one vdd net} -body {
    outcome [check_segment [file join $root build gds guard_segment_n.gds] guard_segment_n vdd] {check: PASS}
} -result {0 1}
test segment-p {the p tap piece is one vss net} -body {
    outcome [check_segment [file join $root build gds guard_segment_p.gds] guard_segment_p vss] {check: PASS}
} -result {0 1}
test segment-wrong-net {a piece labelled with another net fails} -body {
    outcome [check_segment [file join $root build gds guard_segment_n.gds] guard_segment_n vss] {labelled 'vdd', not 'vss'}
} -result {1 1}
test segment-split {a piece cut in two fails} -body {
    outcome [check_segment [file join $cases segment_split.gds] guard_segment_n vdd] {has 2 nets}
} -result {1 1}
test segment-device {a piece holding a device fails} -body {
    outcome [check_segment [file join $root build gds pair_unit.gds] pair_unit s] {holds 1 devices}
} -result {1 1}
test segment-missing {a missing GDS fails} -body {
    outcome [check_segment [file join $cases no_such_file.gds] guard_segment_n vdd] {ERROR cannot read}
} -result {2 1}
