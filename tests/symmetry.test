# Symmetry check tests

set symmetry [file join $root layout check_symmetry.py]
set symmetry_cases [file join $root tests cases]

proc check_symmetry {name} {
    run $::python $::symmetry [file join $::symmetry_cases symmetry_$name.spice]
}

# Return the exit status, whether the output holds a pattern, and the check's
# last line of its own
proc verdict {result pattern} {
    lassign $result status output
    set lines [regexp -all -inline -line {^symmetry: .*$} $output]
    list $status [regexp -- $pattern $output] [lindex $lines end]
}

# clean netlists
test symmetry-clean {a netlist with every matched pair equal passes} -body {
    verdict [check_symmetry clean] {C\(dp,tail\) against C\(dn,tail\): 100 fF against 100 fF, 0.00%, PASS}
} -result {0 1 {symmetry: PASS}}
test symmetry-summed {two lines of one net pair, one with the nets reversed, are summed} -body {
    verdict [check_symmetry summed] {C\(dp,tail\) against C\(dn,tail\): 100 fF against 100 fF, 0.00%, PASS}
} -result {0 1 {symmetry: PASS}}

# the 2% bound, each side of a pair the larger
test symmetry-dp-high-fail {C(dp,tail) 2.1% above C(dn,tail) fails} -body {
    verdict [check_symmetry dp_high_fail] {C\(dp,tail\) against C\(dn,tail\): 100 fF against 97.9 fF, 2.10%, FAIL}
} -result {1 1 {symmetry: FAIL}}
test symmetry-dp-high-pass {C(dp,tail) 1.9% above C(dn,tail) passes} -body {
    verdict [check_symmetry dp_high_pass] {C\(dp,tail\) against C\(dn,tail\): 100 fF against 98.1 fF, 1.90%, PASS}
} -result {0 1 {symmetry: PASS}}
test symmetry-dn-high-fail {C(dn,tail) 2.1% above C(dp,tail) fails} -body {
    verdict [check_symmetry dn_high_fail] {C\(dp,tail\) against C\(dn,tail\): 97.9 fF against 100 fF, 2.10%, FAIL}
} -result {1 1 {symmetry: FAIL}}
test symmetry-dn-high-pass {C(dn,tail) 1.9% above C(dp,tail) passes} -body {
    verdict [check_symmetry dn_high_pass] {C\(dp,tail\) against C\(dn,tail\): 98.1 fF against 100 fF, 1.90%, PASS}
} -result {0 1 {symmetry: PASS}}
test symmetry-inp-high-fail {C(inp,tail) 2.1% above C(inn,tail) fails} -body {
    verdict [check_symmetry inp_high_fail] {C\(inp,tail\) against C\(inn,tail\): 100 fF against 97.9 fF, 2.10%, FAIL}
} -result {1 1 {symmetry: FAIL}}
test symmetry-inp-high-pass {C(inp,tail) 1.9% above C(inn,tail) passes} -body {
    verdict [check_symmetry inp_high_pass] {C\(inp,tail\) against C\(inn,tail\): 100 fF against 98.1 fF, 1.90%, PASS}
} -result {0 1 {symmetry: PASS}}
test symmetry-inn-high-fail {C(inn,tail) 2.1% above C(inp,tail) fails} -body {
    verdict [check_symmetry inn_high_fail] {C\(inp,tail\) against C\(inn,tail\): 97.9 fF against 100 fF, 2.10%, FAIL}
} -result {1 1 {symmetry: FAIL}}
test symmetry-inn-high-pass {C(inn,tail) 1.9% above C(inp,tail) passes} -body {
    verdict [check_symmetry inn_high_pass] {C\(inp,tail\) against C\(inn,tail\): 98.1 fF against 100 fF, 1.90%, PASS}
} -result {0 1 {symmetry: PASS}}

# absent pairs
test symmetry-both-absent {a pair absent on both sides passes} -body {
    verdict [check_symmetry both_absent] {C\(dp,vss\) against C\(dn,vss\): both absent, PASS}
} -result {0 1 {symmetry: PASS}}
test symmetry-one-absent {a pair absent on one side fails} -body {
    verdict [check_symmetry one_absent] {C\(dp,vss\) against C\(dn,vss\): absent against 1 fF, FAIL}
} -result {1 1 {symmetry: FAIL}}

# netlists the check cannot read
test symmetry-no-dn {a netlist without dn fails} -body {
    verdict [check_symmetry no_dn] {ERROR [^\n]* has no net dn}
} -result {2 1 {symmetry: FAIL}}
test symmetry-garbled {a garbled value fails} -body {
    verdict [check_symmetry garbled] {ERROR [^\n]*:14: value '1.0e-1x4' is not a number}
} -result {2 1 {symmetry: FAIL}}
test symmetry-negative {a negative value fails} -body {
    verdict [check_symmetry negative] {ERROR [^\n]*:10: value '-1f' is negative}
} -result {2 1 {symmetry: FAIL}}
test symmetry-short-line {a capacitor line without a value fails} -body {
    verdict [check_symmetry short_line] {ERROR [^\n]*:12: cannot parse capacitor line 'Cw7 dp inp'}
} -result {2 1 {symmetry: FAIL}}
test symmetry-missing {a missing netlist fails} -body {
    verdict [check_symmetry no_such_file] {ERROR cannot read}
} -result {2 1 {symmetry: FAIL}}

# the built pair, extracted afresh
test symmetry-built {the extraction of the built pair passes} -body {
    puts "tests: extracting input_pair"
    lassign [extract_cell input_pair] status output
    if {$status != 0} {
        error "signoff extract failed: $output"
    }
    verdict [run $python $symmetry [file join $root build extracted input_pair.spice]] {C\(dp,tail\) against C\(dn,tail\)}
} -result {0 1 {symmetry: PASS}}
