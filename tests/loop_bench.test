# Loop bench

source [file join $root sizer gmid.tcl]
source [file join $root benches operating.tcl]
source [file join $root benches loop.tcl]
source [file join $root benches op.tcl]
set loop_scratch [file join $root build tests loop_bench]
file delete -force $loop_scratch
file mkdir $loop_scratch

# AC result file of a single-pole amplifier and loop, A0 / (1 + j f / fp)
# and beta times that, in the given frequency order
proc loop_case {name a0 pole beta extra order} {
    set lines [list "frequency a_mag a_phase t_mag t_phase"]
    set rows {}
    for {set decade 0.0} {$decade <= 9.0001} {set decade [expr {$decade + 0.05}]} {
        set f [expr {10 ** $decade}]
        set mag [expr {$a0 / hypot(1.0, $f / $pole)}]
        set phase [expr {-atan($f / $pole) * 180 / acos(-1) - $extra * $f / 1e8}]
        lappend rows [list $f $mag $phase [expr {$beta * $mag}] $phase]
    }
    if {$order eq "descending"} {
        set rows [lreverse $rows]
    }
    foreach row $rows {
        lappend lines [join $row " "]
    }
    set path [file join $::loop_scratch $name.txt]
    write_file $path "[join $lines \n]\n"
    return $path
}

# Crossings in both sweep orders
puts "tests: loop bench crossings"

test loop-crossing-orders {the unity-gain frequency is the same in either sweep order} -body {
    set up [loop::figures [loop::read_rows [loop_case up 1e4 1e4 0.5 0 ascending]]]
    set down [loop::figures [loop::read_rows [loop_case down 1e4 1e4 0.5 0 descending]]]
    list [format %.2f [dict get $up ugf_mhz]] [format %.2f [dict get $down ugf_mhz]] \
        [format %.1f [dict get $up dc_gain_db]] [format %.3f [dict get $up beta]]
} -result {100.00 100.00 80.0 0.500}

# A pole at 1e4 Hz and 1e4 of gain cross at 100 MHz, and the loop with
# beta = 0.5 at 50 MHz. The extra phase is linear in frequency, and its
# slope is chosen by hand for the margin wanted at 50 MHz.
test loop-margin-edges {phase margins built 0.1 deg either side of 55 deg read back on their side} -body {
    set list {}
    foreach margin {54.9 55.1} {
        set extra [expr {(180.0 - atan(5e7 / 1e4) * 180 / acos(-1) - $margin) / 0.5}]
        set path [loop_case margin_$margin 1e4 1e4 0.5 $extra ascending]
        lappend list [format %.1f [dict get [loop::figures [loop::read_rows $path]] phase_margin_deg]]
    }
    set list
} -result {54.9 55.1}

test loop-crossing-edge {a crossing in the last step of the sweep is found, one past it is refused} -body {
    set inside [loop::crossing {{1e8 1.01 0 1 0} {1e9 0.99 0 1 0}} 1]
    list [expr {[lindex $inside 0] > 1e8 && [lindex $inside 0] < 1e9}] \
        [catch {loop::crossing {{1e8 1.5 0 1 0} {1e9 1.01 0 1 0}} 1} message] $message
} -result {1 1 {the magnitude never falls through 1 between 1e8 and 1e9 Hz}}

test loop-result-missing {a missing AC result is refused} -body {
    catch {loop::read_rows [file join $loop_scratch none.txt]} message
    string match "the AC result * is missing" $message
} -result 1

test loop-result-garbled {a row that is not all numbers is refused} -body {
    set path [file join $loop_scratch garbled.txt]
    write_file $path "frequency a_mag a_phase t_mag t_phase\n1 100 0 50 0\n10 99 -1 4x9 -1\n"
    catch {loop::read_rows $path} message
    string match "the AC result * has a garbled row: '10 99 -1 4x9 -1'" $message
} -result 1

test loop-result-header {a result with other columns is refused} -body {
    set path [file join $loop_scratch header.txt]
    write_file $path "frequency a_mag a_phase\n1 100 0\n10 99 -1\n"
    catch {loop::read_rows $path} message
    string match "the AC result * not 5 columns" $message
} -result 1

test loop-supply-garbled {a run without the supply line is refused} -body {
    catch {loop::supply "supply_ma = n/a"} message
    set message
} -result {the run printed no supply_ma}

# Second simulation at tt: the open-loop gain with a DC servo, and beta
# against the capacitors and the operating point's capacitance on the
# input node, the pair's gates and the open reset gate's drains with their
# overlaps and junctions, as the tables count them
puts "tests: loop bench against the servo run at tt"
set loop_cells [lindex [op::devices $root] 1]
set loop_header [file join $loop_scratch header.spice]
write_file $loop_header [join [list [operating::models $library tt typical typical] ".temp 27" ".param vdd=1.4"] \n]
set loop_run [loop::measure $root $loop_cells $loop_header $loop_scratch]
set loop_servo [loop::servo $root $loop_cells $loop_header $loop_scratch]

test loop-servo-gain {the loop bench's gain and f_u agree with the servo run within 0.5 dB and 5%} -body {
    puts [format "tests: gain %.2f dB against %.2f dB with the servo, f_u %.2f MHz against %.2f MHz" \
        [dict get $loop_run dc_gain_db] [dict get $loop_servo dc_gain_db] [dict get $loop_run ugf_mhz] [dict get $loop_servo ugf_mhz]]
    list [expr {abs([dict get $loop_run dc_gain_db] - [dict get $loop_servo dc_gain_db]) < 0.5}] \
        [expr {abs([dict get $loop_run ugf_mhz] / [dict get $loop_servo ugf_mhz] - 1) < 0.05}]
} -result {1 1}

test loop-beta-hand {beta at the crossover agrees with Cs over the input node's capacitance within 2%} -body {
    set sizes [operating::read_sizes [file join $root design boost_ota.sizes]]
    set cs [dict get $sizes capacitors cs]
    set cp [dict get $sizes capacitors cp]
    set lines {}
    set subckts [operating::read_netlist $loop_cells]
    foreach device [operating::block_devices $subckts] {
        if {[dict get $device gate] eq "inp" && [dict get $device model] eq "pfet_01v8_lvt"} {
            foreach quantity {cgg cgso cgdo cgbo} {
                lappend lines "print @[dict get $device vector]\[$quantity\]"
            }
        }
    }
    set resets {m.xhold.xrnp.msky130_fd_pr__nfet_01v8_lvt m.xhold.xrpp.msky130_fd_pr__pfet_01v8_lvt}
    foreach vector $resets {
        lappend lines "print @$vector\[cdd\]" "print @$vector\[capbd\]" "print @$vector\[cgdo\]"
    }
    set deck [operating::deck [file join $root benches sizer.spice] ".include $loop_header" \
        [operating::deck_parameters $sizes] [list $loop_cells $operating::network] $lines]
    set output [operating::run [file join $loop_scratch beta] $deck]
    set input 0.0
    foreach line [split $output \n] {
        if {[regexp {^@(\S+)\[(cgg|cgso|cgdo|cgbo|cdd|capbd)\]\s*=\s*(\S+)} $line -> vector quantity value]} {
            set input [expr {$input + abs($value)}]
        }
    }
    set hand [expr {$cs / ($cs + $cp + $input)}]
    puts [format "tests: beta %.4f at the crossover, %.4f by hand with %.1f fF on the input besides Cp" \
        [dict get $loop_run beta] $hand [expr {$input * 1e15}]]
    expr {abs([dict get $loop_run beta] / $hand - 1) < 0.02}
} -result 1
