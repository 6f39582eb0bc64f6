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

# Bias ratio against its limit, on sizes made up for the purpose: a main
# current of 371 uA and every branch of bias_gen carrying an equal share
# of what the ratio leaves after the reference and the PMOS master
puts "tests: bias ratio"
proc sizer_ratio_sizes {ratio {drop {}}} {
    set sizes [dict create tail {current 183e-6} source {current 94e-6}]
    dict set sizes bias_gen reference 10e-6
    dict set sizes bias_gen pmaster {device pfet_01v8_lvt length 1.0 fingers 2 feed 1 current 1e-6}
    set each [expr {($ratio * 371e-6 - 11e-6) / [llength $sizer::bias_outputs]}]
    foreach name $sizer::bias_outputs {
        if {$name ne $drop} {
            dict set sizes bias_gen $name [dict create kind pdiode feed 1 current $each]
        }
    }
    return $sizes
}

test sizer-bias-ratio-past {a bias of 0.1301 of the main current is refused with its ratio named} -body {
    catch {sizer::bias_ratio [sizer_ratio_sizes 0.1301] 0.13} message
    set message
} -result {bias_gen draws 48.3 uA with its reference, 0.1301 of the main amplifier's 371.0 uA in the tail and sources, more than 0.13}

test sizer-bias-ratio-inside {a bias of 0.1299 of the main current passes} -body {
    format %.4f [lindex [sizer::bias_ratio [sizer_ratio_sizes 0.1299] 0.13] 2]
} -result 0.1299

test sizer-bias-branch-missing {sizes without the vsink branch are refused} -body {
    catch {sizer::bias_ratio [sizer_ratio_sizes 0.1 vsink] 0.13} message
    set message
} -result {the sizes have no bias_gen branch vsink with its current}

test sizer-bias-current-garbled {a branch whose current is not a number is refused} -body {
    set sizes [sizer_ratio_sizes 0.1]
    dict set sizes bias_gen vtail current 1.3uA
    catch {sizer::bias_ratio $sizes 0.13} message
    set message
} -result {the bias_gen branch vtail has a garbled current '1.3uA'}

test sizer-bias-ratio-committed {the committed bias, summed from its branch currents, is at most 0.13 of the main current} -body {
    set sizes [apply {{path} {source $path; set sizes}} [file join $root design boost_ota.sizes]]
    expr {[lindex [sizer::bias_ratio $sizes [dict get $targets bias ratio_limit]] 2] <= 0.13}
} -result 1

# Height of a replica: the tallest whose spread over the corners is within
# the bound, against a bound of 7.5%
test sizer-height-taller-past {a taller height 0.1% past the bound and a shorter 0.1% inside give the shorter, in either order} -body {
    list [bias::choose_height {1 0.0 8 0.074 12 0.076} 0.075] [bias::choose_height {12 0.076 1 0.0 8 0.074} 0.075]
} -result {8 8}

test sizer-height-both-inside {with both heights inside the bound the taller is taken, in either order} -body {
    list [bias::choose_height {1 0.0 8 0.074 12 0.0745} 0.075] [bias::choose_height {12 0.0745 8 0.074 1 0.0} 0.075]
} -result {12 12}

test sizer-height-allowed {a height past the bound is left out of the replica even below the tallest} -body {
    bias::allowed_heights {1 0.0 4 0.094 8 0.078 16 0.045} 0.075
} -result {1 16}

test sizer-height-none {no height within the bound is refused} -body {
    catch {bias::choose_height {4 0.094 8 0.078} 0.075} message
    set message
} -result {no height has a spread within 7.5%}

test sizer-height-garbled {a garbled or missing spread is refused} -body {
    list [catch {bias::choose_height {4 4%} 0.075}] [catch {bias::choose_height {4} 0.075}] \
        [catch {bias::choose_height {} 0.075}] [catch {bias::choose_height {1 0.0} x}]
} -result {1 1 1 1}

# Replica choice: of the rows within the 2% tolerance the one of least
# cost, else the closest
test sizer-pick-cheaper-past {a cheaper replica 0.01% past the tolerance and a dearer one 0.01% inside give the dearer, in either order} -body {
    set cheap {1 {16} 0.0201 17 1 25.0}
    set dear {3 {4} -0.0199 7 1 40.0}
    list [lindex [bias::pick [list $cheap $dear] 0.02] 5] [lindex [bias::pick [list $dear $cheap] 0.02] 5]
} -result {40.0 40.0}

test sizer-pick-both-inside {with both replicas inside the tolerance the cheaper is taken, in either order} -body {
    set cheap {1 {16} 0.0199 17 1 25.0}
    set dear {3 {4} -0.001 7 1 40.0}
    list [lindex [bias::pick [list $cheap $dear] 0.02] 5] [lindex [bias::pick [list $dear $cheap] 0.02] 5]
} -result {25.0 25.0}

test sizer-pick-none-inside {with no replica inside the tolerance the closest is taken, in either order} -body {
    set near {1 {16} 0.03 17 1 25.0}
    set far {3 {4} -0.05 7 1 20.0}
    list [lindex [bias::pick [list $near $far] 0.02] 2] [lindex [bias::pick [list $far $near] 0.02] 2]
} -result {0.03 0.03}

test sizer-pick-garbled {no row, a short row, a garbled cost and a garbled tolerance are refused} -body {
    list [catch {bias::pick {} 0.02}] [catch {bias::pick {{1 {16} 0.01 17 1}} 0.02}] \
        [catch {bias::pick {{1 {16} 0.01 17 1 cheap}} 0.02}] [catch {bias::pick {{1 {16} 0.01 17 1 25.0}} 2%}]
} -result {1 1 1 1}

# A branch's own height bound from the settings, else the main lines'
test sizer-height-own-bound {a branch with its own bound is held to it, and one without to the main lines' share} -body {
    source [file join $root design boost_ota.sizes]
    set target [dict replace [dict get $sizes booster_n tail] name "booster_n tail"]
    set spec [spec::read $sizer_limits]
    set tt [sizer::corner $spec tt]
    set cold [sizer::corner $spec ss_cold]
    set settings [dict create corners [list $tt $cold] design $tt height_spread 0.001 height_bounds {own 1.0}]
    list [bias::heights sky130 own $target diode $settings] [bias::heights sky130 other $target diode $settings]
} -result {{1 2 3 4 6 8 12 16} 1}

# Lines that a copied line needs solved with it
test sizer-lines-needed {a copied line brings the lines it follows and copies, in the sizes' order, and a missing line is refused} -body {
    set sizes [dict create order {vtail refn vsrc bn_tail bn_fold} branches [dict create \
        vtail {kind pdiode} refn {kind pcas input vsrc} vsrc {kind phs cascode_gate refn} \
        bn_tail {kind ndiode} bn_fold {kind phs cascode_gate bn_cas copy {line vsrc}}]]
    list [bias::lines_needed $sizes vsrc] [bias::lines_needed $sizes bn_tail] [catch {bias::lines_needed $sizes bn_fold}]
} -result {{refn vsrc} bn_tail 1}

# The spread of a stack height against a second simulation: the booster_n
# tail's replica of one stack of 4 and of a plain finger, each a diode fed
# by the current that it carries at tt at the tail's gate voltage, and a
# finger of the tail on each diode's gate at the tail's drain voltage, run
# in ngspice at tt and at ss_cold. The ratio of the two tail fingers'
# currents moves between the corners by the spread that the sizer reads
# from its tables for that height.
source [file join $root tests cases second_simulation.tcl]
proc sizer_height_deck {path corner temperature stack_current plain_current vds} {
    global devices diffusion_length lib
    set width [dict get $devices nfet_01v8_lvt width]
    set area [format %.4g [expr {$width * $diffusion_length}]]
    set perimeter [format %.4g [expr {$width + 2 * $diffusion_length}]]
    set model "sky130_fd_pr__nfet_01v8_lvt w=$width l=1.0 ad=$area as=$area pd=$perimeter ps=$perimeter"
    set lines [list "* height spread of a stack of 4 against a plain finger at $corner, $temperature C" \
        ".lib $lib $corner" ".temp $temperature" "Vdd vdd 0 1.8" \
        "Itall vdd tall $stack_current" "Xtall1 tall tall n1 0 $model" "Xtall2 n1 tall n2 0 $model" \
        "Xtall3 n2 tall n3 0 $model" "Xtall4 n3 tall 0 0 $model" \
        "Ishort vdd short $plain_current" "Xshort short short 0 0 $model" \
        "Vd d 0 $vds" "Vmt d dt 0" "Xmt dt tall 0 0 $model" "Vms d ds 0" "Xms ds short 0 0 $model" \
        ".control" "set filetype=ascii" "op" "let tall_id = vmt#branch" "let short_id = vms#branch" \
        "settype notype tall_id short_id" "write op.raw tall_id short_id" "quit" ".endc" ".end"]
    write_file $path "[join $lines \n]\n"
}

test sizer-height-spread-second {the spread of a stack of 4 under the booster_n tail agrees with ngspice within a fifth} -body {
    source [file join $root design boost_ota.sizes]
    set target [dict replace [dict get $sizes booster_n tail] name "booster_n tail"]
    set spec [spec::read $sizer_limits]
    set tt [sizer::corner $spec tt]
    set cold [sizer::corner $spec ss_cold]
    set looked [dict get [bias::height_spreads sky130 $target diode [list $tt $cold] $tt] 4]
    set vds [dict get $target vds]
    set vgs [dict get [booster::point sky130 $target $tt current [dict get $target current] $vds 0.0] vgs]
    set stack_current [bias::id_at sky130 [bias::stacked nfet_01v8_lvt 1.0 {4}] $tt $vgs $vgs 0.0]
    set plain_current [bias::id_at sky130 [bias::device nfet_01v8_lvt 1.0 1] $tt $vgs $vgs 0.0]
    set ratios {}
    foreach corner [list $tt $cold] {
        set folder [file join $sizer_scratch height_[dict get $corner name]]
        file mkdir $folder
        write_file [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset skywaterpdk\n"
        sizer_height_deck [file join $folder height.spice] [dict get $corner process] [dict get $corner temp] \
            $stack_current $plain_current $vds
        second_run $folder height.spice
        set raw [read_raw [file join $folder op.raw]]
        lappend ratios [expr {[second_value $raw tall_id $folder] / [second_value $raw short_id $folder]}]
    }
    set simulated [expr {abs([lindex $ratios 1] / [lindex $ratios 0] - 1)}]
    puts [format "tests: height 4 spread %.2f%% from the tables, %.2f%% in ngspice" [expr {$looked * 100}] [expr {$simulated * 100}]]
    expr {$simulated > 0.005 && abs($looked / $simulated - 1) < 0.2}
} -result 1

# Output-node imbalance at two corners against a bound of 2 uA: value_a
# at tt and value_b at ss_cold
proc sizer_imbalance_results {value_a value_b} {
    dict create tt [dict create imbalance $value_a imbalance_bound 2e-6] \
        ss_cold [dict create imbalance $value_b imbalance_bound 2e-6]
}

test sizer-imbalance-sources-past {sources 1% past the bound at one corner are refused, in either order} -body {
    set messages {}
    foreach pair {{2.02e-6 0.5e-6} {0.5e-6 2.02e-6}} {
        catch {sizer::check_imbalance [sizer_imbalance_results {*}$pair]} message
        lappend messages $message
    }
    set messages
} -result {{the output nodes are 2.02 uA out of balance at tt, the sources high, more than the 2.00 uA bound} {the output nodes are 2.02 uA out of balance at ss_cold, the sources high, more than the 2.00 uA bound}}

test sizer-imbalance-sinks-past {sinks 1% past the bound are refused as the sinks high} -body {
    catch {sizer::check_imbalance [sizer_imbalance_results -2.02e-6 0.0]} message
    set message
} -result {the output nodes are 2.02 uA out of balance at tt, the sinks high, more than the 2.00 uA bound}

test sizer-imbalance-inside {1% inside the bound either way passes} -body {
    list [catch {sizer::check_imbalance [sizer_imbalance_results 1.98e-6 -1.98e-6]}] \
        [catch {sizer::check_imbalance [sizer_imbalance_results -1.98e-6 1.98e-6]}]
} -result {0 0}

test sizer-imbalance-missing {a corner without its imbalance is refused} -body {
    catch {sizer::check_imbalance [dict create tt [dict create imbalance_bound 2e-6]]} message
    set message
} -result {the sizing has no output-node imbalance at tt}

test sizer-imbalance-garbled {a garbled bound is refused} -body {
    catch {sizer::check_imbalance [dict create tt [dict create imbalance 1e-6 imbalance_bound 2uA]]} message
    set message
} -result {the sizing has no output-node imbalance_bound at tt}

test sizer-start-limit-hand {the start limit is half of 1 mV e^(40 ns / 12 ns) at the locked settling row with a 12 ns time constant} -body {
    set spec [spec::read [file join $root signoff boost_ota.limits.toml]]
    format %.2f [expr {[sizer::start_limit $targets $spec 12e-9] * 1e3}]
} -result 14.02

test sizer-start-limit-reach {a short time constant is held to half of the CMFB's balance reach, and a long one is not} -body {
    set spec [spec::read [file join $root signoff boost_ota.limits.toml]]
    set reach [dict get $targets cmfb balance_reach]
    list [expr {abs([sizer::start_limit $targets $spec 4e-9] - 0.5 * $reach) < 1e-12}] \
        [expr {[sizer::start_limit $targets $spec 20e-9] < 0.5 * $reach}]
} -result {1 1}

test sizer-start-limit-garbled {a time constant of zero or a word is refused} -body {
    set spec [spec::read [file join $root signoff boost_ota.limits.toml]]
    list [catch {sizer::start_limit $targets $spec 0}] [catch {sizer::start_limit $targets $spec fast}]
} -result {1 1}

# The line model against closed forms: one line of 1 pF and 10 uS kicked
# through 10 fF by a 30 mV jump holds 0.3 mV at the edge and
# 0.3 mV exp(-40 ns / 100 ns) = 0.2011 mV at 40 ns. A second line of
# 0.5 pF and 20 uS fed through 5 uS by the first then holds
# -(5 uS x 0.3 mV / 0.5 pF) (exp(-t/100 ns) - exp(-t/25 ns)) / (1/25 ns - 1/100 ns)
# = -0.03 mV x (0.6703 - 0.2019) / 0.03 = -0.04684 mV at 40 ns.
puts "tests: bias line model"
set sizer_network [dict create \
    first {cap 1e-12 conductance 10e-6 from {} drive 0.0 couplings {{10e-15 kick}} sense 2.0 rail vss} \
    second {cap 0.5e-12 conductance 20e-6 from first drive 5e-6 couplings {} sense 0.0 rail vss}]
set sizer_moves {kick {0.03 0.0 1e-9}}

test lines-kick-hand {a kicked line decays to its closed form at 40 ns} -body {
    set residuals [lines::residuals $sizer_network $sizer_moves 40e-9]
    list [format %.4f [expr {[lindex [dict get $residuals first] 0] * 1e3}]] \
        [format %.4f [expr {[lindex [dict get $residuals first] 1] * 1e3}]]
} -result {0.2011 0.4022}

test lines-feed-hand {a line fed by a kicked line follows its closed form at 40 ns} -body {
    format %.4f [expr {[lindex [dict get [lines::residuals $sizer_network $sizer_moves 40e-9] second] 0] * 1e3}]
} -result -0.0468

test lines-move-missing {a coupling to a move that was not given is refused} -body {
    catch {lines::residuals $sizer_network {} 40e-9} message
    set message
} -result {key "kick" not known in dictionary}

# Stand-in procs for one test: each entry names a proc, its arguments
# and its body, and the kept procs come back however the script ends
proc sizer_mocked {mocks script} {
    foreach {name arguments body} $mocks {
        rename $name ${name}_kept
        proc $name $arguments $body
    }
    try {
        uplevel 1 $script
    } finally {
        foreach {name arguments body} $mocks {
            rename $name {}
            rename ${name}_kept $name
        }
    }
}

# The bypass loop on a line whose effect at each corner is set here and
# falls as 1 / (1 + fingers) with its bypass
proc sizer_bypass {effects} {
    set ::sizer_effects $effects
    set results [dict create]
    foreach name [dict keys $effects] {
        dict set results $name {}
    }
    set spec [dict create rows {settling {max 40}} corners {tt {vdd 1.4} ss_cold {vdd 1.3}}]
    sizer_mocked {
        lines::network {kit targets spec classes nodes bias cmfb boosters result corner} {
            set fingers [expr {[dict exists $bias bypass vtail] ? [dict get $bias bypass vtail fingers] : 0}]
            dict create vtail [dict create rail vdd corner [dict get $corner name] fingers $fingers]
        }
        lines::moves {kit targets switches corner result cmfb vcm} {list}
        lines::residuals {network moves time} {
            set line [dict get $network vtail]
            set effect [expr {[dict get $::sizer_effects [dict get $line corner]] / (1.0 + [dict get $line fingers])}]
            dict create vtail [list 0.0 $effect]
        }
    } {
        lassign [sizer::bypass_lines sky130 $::targets $spec {} {vcm 0.63} {} {} {} {} $results] bias
    }
    if {[dict exists $bias bypass vtail]} {
        return [dict get $bias bypass vtail fingers]
    }
    return 0
}
set sizer_line_limit [dict get $targets lines limit]

test lines-limit-past {a line 1% over its limit at one corner is bypassed, in either order} -body {
    list [sizer_bypass [dict create tt [expr {1.01 * $sizer_line_limit}] ss_cold [expr {0.5 * $sizer_line_limit}]]] \
        [sizer_bypass [dict create ss_cold [expr {0.5 * $sizer_line_limit}] tt [expr {1.01 * $sizer_line_limit}]]]
} -result {4 4}

test lines-limit-inside {a line 1% under its limit at every corner is not bypassed, in either order} -body {
    list [sizer_bypass [dict create tt [expr {0.99 * $sizer_line_limit}] ss_cold [expr {0.5 * $sizer_line_limit}]]] \
        [sizer_bypass [dict create ss_cold [expr {0.5 * $sizer_line_limit}] tt [expr {0.99 * $sizer_line_limit}]]]
} -result {0 0}

# With 64 fingers the line at ss_cold holds 200 x 0.1 mV / 65 = 0.308 mV
test lines-limit-largest {a line that the largest bypass cannot hold is refused at its worst corner, in either order} -body {
    set effects [dict create tt [expr {100 * $sizer_line_limit}] ss_cold [expr {200 * $sizer_line_limit}]]
    catch {sizer_bypass $effects} one
    catch {sizer_bypass [dict create ss_cold [dict get $effects ss_cold] tt [dict get $effects tt]]} two
    list [string equal $one $two] $one
} -result {1 {bias line vtail moves the output common mode by 0.308 mV at ss_cold 40 ns after the hold edge, more than 0.10 mV, with 64 bypass fingers}}

# The choice of the CMFB's standing copies, on currents set here: each
# plain finger of the tail copy gives 1 uA at tt and at ss_cold, each of
# the source copy 1 uA at tt and 1.5 uA at ss_cold, and the corners need
# 5.6 and 5.5 uA. Of three fingers at most in each copy, 3 and 2 give
# 5 and 6 uA, 10.7% and 9.1% off, the least worst error. The best at ss_cold
# alone (1 and 3, 28.6% off at tt) and at tt alone (3 and 3, 36.4% off at
# ss_cold) are not it.
proc sizer_trim {needs} {
    set targets $::targets
    dict set targets cmfb standing_fractions {}
    dict set targets cmfb standing_limit 3
    set spec [dict create corners {tt {vdd 1.4} ss_cold {vdd 1.3}}]
    set lines [dict create tt {vtail 0.5 vsrc 0.5} ss_cold {vtail 0.5 vsrc 0.5}]
    sizer_mocked {
        bias::id_at {kit class corner vgs vds vsb} {
            set unit [dict get {tt {tail 1e-6 source 1e-6} ss_cold {tail 1e-6 source 1.5e-6}} \
                [dict get $corner name] [expr {[dict get $class name] eq "cmfb standing_tail" ? "tail" : "source"}]]
            expr {[llength [dict get $class stacks]] * $unit}
        }
    } {
        set sizes [cmfb::trim sky130 $targets {} $spec $needs $lines]
    }
    list [dict get $sizes standing_tail stacks] [dict get $sizes standing_source stacks] \
        [format %.4f [dict get $sizes standing_error]]
}

test cmfb-trim-worst {the standing copies with the least worst error over the corners are chosen, in either order} -body {
    list [sizer_trim {tt {5.6e-6 0.6} ss_cold {5.5e-6 0.6}}] [sizer_trim {ss_cold {5.5e-6 0.6} tt {5.6e-6 0.6}}]
} -result {{{1 1 1} {1 1} 0.1071} {{1 1 1} {1 1} 0.1071}}

test cmfb-trim-unknown-corner {a need at a corner that the limits do not hold is refused} -body {
    catch {sizer_trim {tt {5.6e-6 0.6} ff_warm {5.5e-6 0.6}}} message
    set message
} -result {the limits have no corner ff_warm}

# The balance of the CMFB on a controlled current set here, 10 uA at vcm
# and 100 uA/V about it, so that the reach of 60 mV holds 4 to 16 uA
proc sizer_balance {needed} {
    sizer_mocked {
        cmfb::controlled {kit targets sizes corner outp outn vcm folding lines} {
            expr {10e-6 + 100e-6 * (($outp + $outn) / 2 - $vcm)}
        }
    } {
        set balance [cmfb::balance sky130 $::targets {} {name tt} 0.63 0.2 $needed 0.3 {}]
    }
    lassign $balance common gm
    list [format %.4f $common] [format %.1f [expr {$gm * 1e6}]]
}

test cmfb-balance-past {a current 1 mV past either end of the reach is refused} -body {
    list [catch {sizer_balance 16.1e-6} high] [catch {sizer_balance 3.9e-6} low] $high
} -result {1 1 {the CMFB cannot give its controlled fingers 16.10 uA within 60 mV of vcm at tt with the outputs 0.400 V apart: it gives 4.00 to 16.00 uA}}

test cmfb-balance-inside {a current 1 mV inside either end of the reach is balanced there} -body {
    list [sizer_balance 15.9e-6] [sizer_balance 4.1e-6]
} -result {{0.6890 100.0} {0.5710 100.0}}

test cmfb-balance-garbled {a needed current that is not a number is refused} -body {
    catch {sizer_balance 5uA} message
    set message
} -result {the CMFB's controlled fingers need a current in A above zero at tt, not '5uA'}

test lines-committed-limit {the committed bias keeps every line's effect on the output common mode under its limit at every corner} -body {
    set over {}
    dict for {corner result} [dict get $sizer_result results] {
        dict for {line residual} [dict get $result lines] {
            if {abs([lindex $residual 1]) > [dict get $targets lines limit]} {
                lappend over "$line at $corner"
            }
        }
    }
    set over
} -result {}

# Finger rounding, the pair to a multiple of 4
puts "tests: finger rounding"
test sizer-fingers-multiple {widths round up to whole fingers, and the pair to a multiple of 4} -body {
    list [ota::fingers pfet_01v8_lvt 80.0] [ota::fingers pfet_01v8_lvt 80.1] \
        [ota::fingers pfet_01v8_lvt 80.0 4] [ota::fingers pfet_01v8_lvt 80.1 4] [ota::fingers pfet_01v8_lvt 60.1 4]
} -result {16 17 16 20 16}
