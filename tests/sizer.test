# Sizer

source [file join $root sizer size.tcl]
set sizer_limits [file join $root signoff boost_ota.limits.toml]
set sizer_config [file join $root signoff boost_ota.toml]
set sizer_scratch [file join $root build tests sizer]
file delete -force $sizer_scratch
file mkdir $sizer_scratch

# Copy of the limits file with one edit
proc sizer_limits_with {name command} {
    set text [{*}$command [read_file $::sizer_limits]]
    set path [file join $::sizer_scratch $name.toml]
    write_file $path $text
    return $path
}

# Error of the sizer on a limits file, or ok
proc sizer_refusal {path} {
    if {[catch {sizer::run $path $::sizer_config} message]} {
        return $message
    }
    return ok
}

# Budget against the hand calculation
puts "tests: sizer budget"

# By hand: the static error 1/(0.5 x 3162) is 0.063%, which leaves 0.037%,
# or ln(1/0.000368) = 7.91 time constants in 40 - 5 - 2 = 33 ns. Then tau
# is 4.17 ns and f_u = 1/(2 pi x 0.5 x 4.17 ns) = 76 MHz.
test sizer-budget-hand {the budget at 70 dB asks for 76 MHz, as by hand} -body {
    set budget [budget::settling 70 0.5 1e-3 40e-9 5e-9 2e-9]
    expr {abs([dict get $budget ugf_min] / 76e6 - 1) < 0.02}
} -result 1

test sizer-budget-gain-edge {a gain whose static error fills the budget is refused} -body {
    list [catch {budget::settling 66.0 0.5 1e-3 40e-9 5e-9 2e-9} message] \
        [string match "budget: the static error*" $message] \
        [catch {budget::settling 66.1 0.5 1e-3 40e-9 5e-9 2e-9}]
} -result {1 1 0}

test sizer-budget-window-edge {allowances that use up the window are refused} -body {
    list [catch {budget::settling 70 0.5 1e-3 40e-9 38e-9 2e-9}] \
        [catch {budget::settling 70 0.5 1e-3 40e-9 37.9e-9 2e-9}]
} -result {1 0}

test sizer-budget-garbled {a budget input that is not a number is refused} -body {
    catch {budget::settling 70dB 0.5 1e-3 40e-9 5e-9 2e-9} message
    set message
} -result {budget: gain_db '70dB' is not a number}

test sizer-slew-past {slewing just past the allowance is refused, just inside is accepted} -body {
    set allowance [expr {[dict get $targets slew_allowance] * 1e9}]
    list [catch {sizer::check_slew $targets [dict create tt [dict create slew_ns [expr {$allowance + 0.01}]] \
            ss_cold [dict create slew_ns 0.5]]} message] $message \
        [catch {sizer::check_slew $targets [dict create tt [dict create slew_ns [expr {$allowance - 0.01}]]]}]
} -result {1 {slewing takes 5.01 ns at tt, more than the budget's 5.00 ns} 0}

# Worst corner in both orders
puts "tests: sizer worst corner"

test sizer-worst-max {the largest value is the worst of a max row, in either order} -body {
    list [ota::worst_corner {ss_hot 15.2 tt 12.1} max] [ota::worst_corner {tt 12.1 ss_hot 15.2} max]
} -result {{ss_hot 15.2} {ss_hot 15.2}}

test sizer-worst-min {the least value is the worst of a min row, in either order} -body {
    list [ota::worst_corner {ss_cold 81.0 ff_hot 95.5} min] [ota::worst_corner {ff_hot 95.5 ss_cold 81.0} min]
} -result {{ss_cold 81.0} {ss_cold 81.0}}

test sizer-worst-empty {no corner at all is refused} -body {
    catch {ota::worst_corner {} max} message
    set message
} -result {no corner to pick the worst of}

# Limits file
puts "tests: sizer limits"

test sizer-limits-missing-row {a limits file without the noise row is refused} -body {
    set path [sizer_limits_with no_noise {apply {{text} {
        regsub {\[\[spec\]\]\nname = "input_noise"[^\[]*} $text {}
    }}}]
    catch {spec::read $path} message
    string match "limits file * has no input_noise row" $message
} -result 1

test sizer-limits-garbled {a garbled limits file is refused} -body {
    set path [sizer_limits_with garbled {apply {{text} {string map {{max = 40} {max = = 40}} $text}}}]
    catch {spec::read $path} message
    string match "limits file * cannot be read*" $message
} -result 1

test sizer-limits-missing {a missing limits file is refused} -body {
    catch {spec::read [file join $sizer_scratch none.toml]} message
    string match "limits file * is missing" $message
} -result 1

test sizer-missing-table {a missing table stops the sizer} -body {
    set saved $gmid::root
    file mkdir [file join $sizer_scratch no_tables]
    gmid::use_tables [file join $sizer_scratch no_tables]
    set message [sizer_refusal $sizer_limits]
    gmid::use_tables $saved
    string match "table * is missing*" $message
} -result 1

# The committed sizing
puts "tests: sizer run on the locked limits"
set sizer_result [sizer::run $sizer_limits $sizer_config]
set sizer_design [dict get $sizer_result results tt]
set sizer_supply [lindex [ota::worst_corner [sizer::column [dict get $sizer_result results] supply_ma] max] 1]

test sizer-sizes-match {the sizes file is what the sizer writes now} -body {
    string equal [sizer::sizes_text $sizer_result] [read_file [file join $root design boost_ota.sizes]]
} -result 1

# Supply row on the committed results, the limit moved either side
proc sizer_supply_check {limit} {
    set spec [dict get $::sizer_result spec]
    dict set spec rows supply_current max $limit
    if {[catch {sizer::check_rows $spec [dict get $::sizer_result results]} message]} {
        return $message
    }
    return ok
}

test sizer-supply-past {a supply limit just below the sized current is refused and named} -body {
    sizer_supply_check [expr {$sizer_supply - 0.0005}]
} -match glob -result "row supply_current misses at *: supply_ma = * against at most *"

test sizer-supply-inside {a supply limit just above the sized current is accepted} -body {
    sizer_supply_check [expr {$sizer_supply + 0.0005}]
} -result ok

# Supply counts the bias and CMFB as drawn
test sizer-supply-parts {the supply is the sum of its parts at every corner} -body {
    set bad {}
    dict for {corner result} [dict get $sizer_result results] {
        set sum [expr {[dict get $result main_ma] + [dict get $result booster_ma] + [dict get $result bias_ma] + [dict get $result cmfb_ma]}]
        if {abs($sum - [dict get $result supply_ma]) > 1e-9 || [dict get $result bias_ma] <= 0 || [dict get $result cmfb_ma] <= 0} {
            lappend bad $corner
        }
    }
    set bad
} -result {}

# Noise of the pair against 4kT gamma/gm by hand, with the long-channel
# gamma of 2/3. Both halves count, so the input-referred density is
# sqrt(2 x 4kT gamma / gm).
test sizer-noise-hand {the pair's thermal noise is near 4kT gamma/gm} -body {
    set gm [dict get $sizer_design points pair gm]
    set hand [expr {sqrt(2 * 4 * 1.380649e-23 * 300.15 * (2.0 / 3) / $gm)}]
    set sized [dict get $sizer_design noise pair_thermal]
    puts [format "tests: pair thermal noise %.2f nV/rtHz, by hand %.2f nV/rtHz" [expr {$sized * 1e9}] [expr {$hand * 1e9}]]
    expr {abs($sized / $hand - 1) < 0.3}
} -result 1

# Hold switch against a direct ngspice operating point of the same gate at
# its weakest level, and its pole against 1/(2 pi R_on C) by hand. Each
# device has its source on the level and 10 mV across it, as the sizer
# reads it.
proc sizer_switch_resistance {switches settings} {
    dict with settings {}
    set level [dict get $switches level]
    set folder [file join $::sizer_scratch switch]
    file mkdir $folder
    write_file [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset skywaterpdk\n"
    set lines [list "* hold switch at its weakest level" ".lib $::lib $process" ".temp $temp" \
        "Vdd vdd 0 $vdd" "Va a 0 $level" "Vn n 0 [expr {$level + 0.01}]" "Vp p 0 [expr {$level - 0.01}]"]
    foreach kind {n p} device {nfet_01v8_lvt pfet_01v8_lvt} length [list $nfet_length $pfet_length] \
            gate {vdd 0} body {0 vdd} {
        set unit [dict get $::devices $device width]
        set area [format %.4g [expr {$unit * $::diffusion_length}]]
        set perimeter [format %.4g [expr {$unit + 2 * $::diffusion_length}]]
        for {set i 0} {$i < [dict get $switches ${kind}fet_fingers]} {incr i} {
            lappend lines "X$kind$i $kind $gate a $body sky130_fd_pr__$device w=$unit l=$length ad=$area as=$area pd=$perimeter ps=$perimeter"
        }
    }
    lappend lines ".control" "op" "print i(Vn) i(Vp)" ".endc" ".end"
    write_file [file join $folder switch.spice] "[join $lines \n]\n"
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b switch.spice < /dev/null 2>@1} output]
    cd $here
    if {$status || ![regexp {i\(vn\) = ([-+0-9.e]+)} $output -> n_current]
            || ![regexp {i\(vp\) = ([-+0-9.e]+)} $output -> p_current]} {
        error "the switch run failed: [string range $output end-300 end]"
    }
    expr {0.01 / (abs($n_current) + abs($p_current))}
}

test sizer-switch-second-simulation {the hold switch's resistance and pole agree with a direct run} -body {
    set switches [dict get $sizer_result switches]
    set direct [sizer_switch_resistance $switches [dict get $targets switch]]
    set hand_pole [expr {1.0 / (2 * acos(-1) * $direct * ([dict get $switches load] + [dict get $switches terminal_cap]))}]
    set sized_pole [expr {[dict get $switches pole] / (2 * acos(-1))}]
    puts [format "tests: switch %.0f Ohm by the sizer, %.0f Ohm direct; pole %.0f MHz against %.0f MHz by hand" \
        [dict get $switches ron] $direct [expr {$sized_pole / 1e6}] [expr {$hand_pole / 1e6}]]
    list [expr {abs([dict get $switches ron] / $direct - 1) < 0.05}] [expr {abs($sized_pole / $hand_pole - 1) < 0.05}]
} -result {1 1}

test sizer-worst-unknown-sense {a sense other than min or max is refused} -body {
    catch {ota::worst_corner {tt 1.0} largest} message
    set message
} -result {unknown sense largest; give min or max}

# CMFB headroom: the follower sinks' floor, 10 mV either side of it, at
# the crossing where the followers' sources sit lowest and at the one
# where they sit highest, with the outputs at the low end of their range
puts "tests: CMFB headroom"
set cmfb_low [lindex [dict get $sizer_result output_range] 0]
set cmfb_nodes {}
foreach crossing [bias::crossings] {
    set ngate [cmfb::master_gate [dict get $targets kit] $targets $crossing]
    set follower [cmfb::follower [dict get $targets kit] $targets [dict get $sizer_result cmfb] $crossing $ngate $cmfb_low]
    lappend cmfb_nodes [list [dict get $crossing name] [dict get $follower node]]
}
set cmfb_worst [lindex [lsort -real -index 1 $cmfb_nodes] 0 0]
set cmfb_easy [lindex [lsort -real -index 1 $cmfb_nodes] end 0]
set cmfb_floor [dict get $targets cmfb follower_floor]

# Spots of both crossings, the worst one's sink node at the floor plus delta
proc cmfb_spots {delta} {
    set margin [dict get $::targets saturation_margin]
    list [list [cmfb::sink_spare [expr {$::cmfb_floor + $delta}] 0.05 $margin $::cmfb_floor] "follower sink" $::cmfb_worst $::cmfb_low] \
        [list [cmfb::sink_spare 0.40 0.05 $margin $::cmfb_floor] "follower sink" $::cmfb_easy $::cmfb_low]
}

test cmfb-floor-past {a follower sink 10 mV under 0.15 V is refused at its crossing, in either order} -body {
    set spots [cmfb_spots -0.010]
    list [catch {cmfb::tightest $spots} one] [catch {cmfb::tightest [lreverse $spots]} two] \
        [string equal $one $two] [string match "*follower sink leaves its region at $cmfb_worst *10 mV short" $one]
} -result {1 1 1 1}

test cmfb-floor-inside {a follower sink 10 mV over 0.15 V passes and is the tightest, in either order} -body {
    set spots [cmfb_spots 0.010]
    list [lindex [cmfb::tightest $spots] 2] [lindex [cmfb::tightest [lreverse $spots]] 2] \
        [format %.3f [lindex [cmfb::tightest $spots] 0]]
} -result [list $cmfb_worst $cmfb_worst 0.010]

test cmfb-crossings-differ {the worst and the easy crossing are not the same} -body {
    expr {$cmfb_worst ne $cmfb_easy}
} -result 1

test cmfb-spot-garbled {a spot without a number is refused} -body {
    catch {cmfb::tightest {{short "follower sink" tt 0.4}}} message
    set message
} -result {the CMFB check cannot read the spot {short "follower sink" tt 0.4}}

test cmfb-spots-empty {no spot at all is refused} -body {
    catch {cmfb::tightest {}} message
    set message
} -result {the CMFB check has no spot to judge}

test cmfb-check-committed {the committed CMFB passes its check with the spot that the sizer reported} -body {
    lassign [dict get $sizer_result output_range] low high
    string equal [cmfb::check [dict get $targets kit] $targets [dict get $sizer_result cmfb] $low $high \
        [dict get $sizer_result nodes vcm]] [dict get $sizer_result cmfb_spot]
} -result 1
