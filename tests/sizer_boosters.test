# Booster sizing tests

source [file join $root benches booster.tcl]
set booster_scratch [file join $root build tests boosters]
file delete -force $booster_scratch
file mkdir $booster_scratch

# Booster figures of the committed sizing at one corner, with some edited
proc booster_case {name corner args} {
    set figures [dict get $::sizer_result results $corner boosters $name]
    foreach {key value} $args {
        dict set figures $key $value
    }
    return $figures
}

# Error of the booster check on one case, or ok
proc booster_refusal {name corner figures} {
    set sizes [dict get $::sizer_result boosters $name]
    if {[catch {booster::check $::targets $name $sizes $corner $figures $figures} message]} {
        return $message
    }
    return ok
}

# Window edges, each just past and just inside
puts "tests: booster window"
foreach name {booster_p booster_n} {
    set high [dict get [booster_case $name tt] high_edge]
    set low [dict get [booster_case $name tt] low_edge]
    test booster-window-high-past-$name "w_aux just past w_p2 is refused ($name)" -body {
        booster_refusal $name tt [booster_case $name tt waux [expr {$high * 1.001}]]
    } -match glob -result "$name leaves its window at tt: w_aux is * above w_p2 *"
    test booster-window-high-inside-$name "w_aux just below w_p2 is accepted ($name)" -body {
        booster_refusal $name tt [booster_case $name tt waux [expr {$high * 0.999}]]
    } -result ok
    test booster-window-low-past-$name "w_aux just below beta w_u is refused ($name)" -body {
        booster_refusal $name tt [booster_case $name tt waux [expr {$low * 0.999}]]
    } -match glob -result "$name leaves its window at tt: w_aux is * below beta w_u *"
    test booster-window-low-inside-$name "w_aux just above beta w_u is accepted ($name)" -body {
        booster_refusal $name tt [booster_case $name tt waux [expr {$low * 1.001}]]
    } -result ok
}

test booster-window-committed {every corner of the committed sizing is inside both windows} -body {
    set refusals {}
    dict for {corner result} [dict get $sizer_result results] {
        foreach name {booster_p booster_n} {
            set message [booster_refusal $name $corner [dict get $result boosters $name]]
            if {$message ne "ok"} {
                lappend refusals $message
            }
        }
    }
    set refusals
} -result {}

# Tightest corner, with unequal margins in both orders
test booster-tightest-order {the corner with the least margin to either edge is picked in either order} -body {
    list [booster::tightest {ss_hot {low_margin 3.1 high_margin 9.0} tt {low_margin 4.0 high_margin 2.9}}] \
        [booster::tightest {tt {low_margin 4.0 high_margin 2.9} ss_hot {low_margin 3.1 high_margin 9.0}}] \
        [bench::tightest {a {booster_p {low_margin 2.5 high_margin 8}} b {booster_p {low_margin 3 high_margin 2.6}}} booster_p] \
        [bench::tightest {b {booster_p {low_margin 3 high_margin 2.6}} a {booster_p {low_margin 2.5 high_margin 8}}} booster_p]
} -result {{tt 2.9} {tt 2.9} a a}

test booster-tightest-empty {no corner at all is refused} -body {
    catch {booster::tightest {}} message
    set message
} -result {no corner to pick the tightest window of}

# Cc against three times C_par
puts "tests: booster Cc, loop margin and slew"
test booster-cc-below {a Cc below three times C_par is refused} -body {
    set cpar [dict get [booster_case booster_p tt] cpar]
    booster_refusal booster_p tt [booster_case booster_p tt cc_ratio 2.99 cc [expr {2.99 * $cpar}]]
} -match glob -result "booster_p's Cc of * fF is less than 3 times its parasitic load of * fF at tt"
test booster-cc-above {a Cc just above three times C_par is accepted} -body {
    set cpar [dict get [booster_case booster_p tt] cpar]
    booster_refusal booster_p tt [booster_case booster_p tt cc_ratio 3.01 cc [expr {3.01 * $cpar}]]
} -result ok

# Local loop margin either side of 60 deg
test booster-loop-low-past {a local loop crossing just below 1.2 beta w_u is refused} -body {
    booster_refusal booster_n tt [booster_case booster_n tt loop_low_margin 1.199]
} -match glob -result "booster_n's local loop crosses unity at * at tt, less than 1.2 times beta w_u"
test booster-loop-low-inside {a local loop crossing just above 1.2 beta w_u is accepted} -body {
    booster_refusal booster_n tt [booster_case booster_n tt loop_low_margin 1.201]
} -result ok
test booster-margin-59 {a local loop with 59 deg is refused} -body {
    booster_refusal booster_n tt [booster_case booster_n tt loop_margin 59.0]
} -result "booster_n's local loop keeps 59.0 deg of phase margin at tt, less than 60 deg"
test booster-margin-61 {a local loop with 61 deg is accepted} -body {
    booster_refusal booster_n tt [booster_case booster_n tt loop_margin 61.0]
} -result ok

# Loop margin of a known loop by hand: one pole at 1 rad/s with a DC gain
# of 1000 and a second pole at 1000 rad/s cross unity where
# w^2 (1 + w^2 / 1e6) = 1e6, at w = 786 rad/s, with atan(786) + atan(0.786)
# = 128.1 deg of lag
test booster-margin-hand {the loop margin of a two-pole loop matches the hand calculation} -body {
    lassign [booster::loop_margin 1000.0 1.0 1000.0 1e15] crossing margin
    list [expr {abs($crossing / 786.15 - 1) < 1e-3}] [expr {abs($margin - 51.90) < 0.05}]
} -result {1 1}

# Slew condition 1% either side of its bound, in both directions
foreach direction {down up} key {input_current load_current} {
    set case [booster_case booster_p tt]
    set travel [dict get $sizer_result boosters booster_p travel $direction]
    set bound [expr {[dict get $case ctot] * $travel / [dict get $case tau]}]
    test booster-slew-$direction-short "an output current 1% short of the slew bound is refused ($direction)" -body {
        booster_refusal booster_p tt [booster_case booster_p tt $key [expr {$bound * 0.99}]]
    } -match glob -result "booster_p slews too slowly at tt: *"
    test booster-slew-$direction-over "an output current 1% over the slew bound is accepted ($direction)" -body {
        booster_refusal booster_p tt [booster_case booster_p tt $key [expr {$bound * 1.01}]]
    } -result ok
}

# Output level at every crossing
puts "tests: booster output levels at every crossing"
foreach name {booster_p booster_n} {
    set tightest [dict get $sizer_result levels $name]
    set spare [dict get $tightest spare]
    set sizes [dict get $sizer_result boosters $name]
    foreach {label shift outcome} {past 0.010 refused inside -0.010 accepted} {
        test booster-level-$label-$name "a level 10 mV [expr {$shift > 0 ? "past" : "inside"}] what the branch can reach is $outcome ($name)" -body {
            set tight [dict replace $targets saturation_margin [expr {[dict get $targets saturation_margin] + $spare + $shift}]]
            if {[catch {booster::check_levels sky130 $tight $name $sizes [dict get $sizer_result classes] \
                    [dict get $sizer_result nodes]} message]} {
                set message
            } else {
                format ok
            }
        } -match glob -result [expr {$shift > 0 ? "$name cannot hold its output at [format %.3f [dict get $tightest level]] V at [dict get $tightest where]: *" : "ok"}]
    }
}

# Fold headroom at every process and temperature
foreach name {booster_p booster_n} {
    set sizes [dict get $sizer_result boosters $name]
    lassign [dict get $sizer_result levels $name fold] fold_at fold_spare
    test booster-fold-past-$name "a fold margin 10 mV past the tightest crossing is refused ($name)" -body {
        set tight [dict replace $targets saturation_margin [expr {[dict get $targets saturation_margin] + $fold_spare + 0.010}]]
        catch {booster::check_fold sky130 $tight $name $sizes [dict get $sizer_result nodes]} message
        set message
    } -match glob -result "the fold of $name leaves saturation at $fold_at: *"
    test booster-fold-inside-$name "a fold margin 10 mV inside the tightest crossing is accepted ($name)" -body {
        set tight [dict replace $targets saturation_margin [expr {[dict get $targets saturation_margin] + $fold_spare - 0.010}]]
        lindex [booster::check_fold sky130 $tight $name $sizes [dict get $sizer_result nodes]] 0
    } -result $fold_at
}

# MIM capacitance by hand, 2 fF/um2 over the plate widened by 0.15 um
test booster-mim-hand {a 10 um square plate is 206 fF at typical and 11.5% more at high} -body {
    list [format %.2f [expr {[booster::mim 10 10 {cap typical}] * 1e15}]] \
        [format %.2f [expr {[booster::mim 10 10 {cap high}] * 1e15}]]
} -result {206.05 229.74}

# Main phase margin against the closed form when the boosters have no poles
test booster-main-margin-hand {the loop crossing without booster poles matches 90 - atan - atan} -body {
    set cascodes {down {1e5 1e-5 1e-3} up {1e5 1e-5 1e-3}}
    set boosters {down {100.0 0 0} up {100.0 0 0}}
    lassign [ota::loop_crossing 0.5 1e-3 1.4e-12 $cascodes $boosters 1e10 1.5e9] crossing margin
    set hand [expr {90 - (atan($crossing / 1e10) + atan($crossing / 1.5e9)) * 180 / acos(-1)}]
    list [expr {abs($crossing / (0.5 * 1e-3 / 1.4e-12) - 1) < 0.05}] [expr {abs($margin - $hand) < 0.2}]
} -result {1 1}

# Netlists from a sizes file without Cc and with a garbled one
puts "tests: booster netlists"
proc booster_sizes_with {name command} {
    set text [{*}$command [read_file [file join $::root design boost_ota.sizes]]]
    set path [file join $::booster_scratch $name.sizes]
    write_file $path $text
    return $path
}
test booster-netlist-no-cc {a sizes file without booster_p's Cc stops the netlist writer} -body {
    set path [booster_sizes_with no_cc {apply {{text} {
        set start [string first "\n        cc " $text [string first "booster_p \{" $text]]
        string replace $text $start [expr {[string first "\n" $text [expr {$start + 1}]] - 1}]
    }}}]
    lassign [run tclsh [file join $root netlist make.tcl] -sizes $path -out [file join $booster_scratch no_cc]] status output
    list $status [string match "*has no cc entry for booster_p*" $output] [file exists [file join $booster_scratch no_cc]]
} -result {1 1 0}
test booster-netlist-garbled-cc {a garbled Cc entry stops the netlist writer} -body {
    set path [booster_sizes_with garbled_cc {apply {{text} {
        regsub {width ([0-9.]+) length ([0-9.]+) capacitance} $text {width \1um length \2 capacitance}
    }}}]
    lassign [run tclsh [file join $root netlist make.tcl] -sizes $path -out [file join $booster_scratch garbled_cc]] status output
    list $status [string match "*cc entry of booster_p * has a garbled width*" $output]
} -result {1 1}
test booster-netlist-missing-sizes {a missing sizes file stops the netlist writer} -body {
    lassign [run tclsh [file join $root netlist make.tcl] -sizes [file join $booster_scratch none.sizes] \
        -out [file join $booster_scratch none]] status output
    list $status [string match "*none.sizes is missing*" $output]
} -result {1 1}

# Bench comparison and its inputs
puts "tests: booster bench"
set bench_prediction {a0 100.0 waux 1.2566370614e9 loop_crossing 1.0053096491e9}
test bench-gain-past {a gain 11% below the sizer's fails, 9% passes} -body {
    list [llength [bench::compare {dc_gain 89.0 waux_mhz 200.0 input_cm_error_mv 0.1 loop_mhz 160.0 loop_margin_deg 70} $bench_prediction]] \
        [llength [bench::compare {dc_gain 91.0 waux_mhz 200.0 input_cm_error_mv 0.1 loop_mhz 160.0 loop_margin_deg 70} $bench_prediction]]
} -result {1 0}
test bench-waux-past {a w_aux 11% above the sizer's fails, 9% passes} -body {
    list [llength [bench::compare {dc_gain 100.0 waux_mhz 222.0 input_cm_error_mv 0.1 loop_mhz 160.0 loop_margin_deg 70} $bench_prediction]] \
        [llength [bench::compare {dc_gain 100.0 waux_mhz 218.0 input_cm_error_mv 0.1 loop_mhz 160.0 loop_margin_deg 70} $bench_prediction]]
} -result {1 0}
test bench-input-cm-past {an input common mode 5.1 mV off fails, 4.9 mV passes, either sign} -body {
    list [llength [bench::compare {dc_gain 100.0 waux_mhz 200.0 input_cm_error_mv -5.1 loop_mhz 160.0 loop_margin_deg 70} $bench_prediction]] \
        [llength [bench::compare {dc_gain 100.0 waux_mhz 200.0 input_cm_error_mv 4.9 loop_mhz 160.0 loop_margin_deg 70} $bench_prediction]]
} -result {1 0}
test bench-margin-past {a measured loop margin of 59 deg fails, 61 passes} -body {
    list [llength [bench::compare {dc_gain 100.0 waux_mhz 200.0 input_cm_error_mv 0.1 loop_mhz 160.0 loop_margin_deg 59} $bench_prediction]] \
        [llength [bench::compare {dc_gain 100.0 waux_mhz 200.0 input_cm_error_mv 0.1 loop_mhz 160.0 loop_margin_deg 61} $bench_prediction]]
} -result {1 0}
test bench-loop-past {a local loop crossover 11% below the sizer's fails, 9% passes} -body {
    list [llength [bench::compare {dc_gain 100.0 waux_mhz 200.0 input_cm_error_mv 0.1 loop_mhz 142.0 loop_margin_deg 70} $bench_prediction]] \
        [llength [bench::compare {dc_gain 100.0 waux_mhz 200.0 input_cm_error_mv 0.1 loop_mhz 146.0 loop_margin_deg 70} $bench_prediction]]
} -result {1 0}
test bench-parse-missing {a run that prints no w_aux is refused} -body {
    catch {bench::parse "input_cm_error_mv = 0.1\ndc_gain = 100\ndc_gain_db = 40\nloop_mhz = 150\nloop_margin_deg = 70\n"} message
    set message
} -result {the run printed no waux_mhz}
test bench-parse-garbled {a garbled figure is refused} -body {
    catch {bench::parse "input_cm_error_mv = 0.1\ndc_gain = 1OO\ndc_gain_db = 40\nwaux_mhz = 200\nloop_mhz = 150\nloop_margin_deg = 70\n"} message
    set message
} -result {the run printed no dc_gain}
test bench-predictions-missing {a missing prediction file is refused} -body {
    catch {bench::read_corners [file join $booster_scratch none.tcl]} message
    string match "*none.tcl is missing*" $message
} -result 1

test bench-shift-past {an input node 1 mV past the sizer's shift fails, either side, and just inside passes} -body {
    set predicted {input_shift 0.0052}
    list [llength [bench::compare_shift {input_cm_error_mv 6.21} $predicted]] \
        [llength [bench::compare_shift {input_cm_error_mv 4.19} $predicted]] \
        [llength [bench::compare_shift {input_cm_error_mv 6.19} $predicted]] \
        [llength [bench::compare_shift {input_cm_error_mv 4.21} $predicted]]
} -result {1 1 0 0}

test bench-shift-missing {a prediction without the input shift is refused} -body {
    catch {bench::compare_shift {input_cm_error_mv 1.0} {a0 100.0}} message
} -result 1

# Second simulation of A_aux and w_aux, one point per booster, run on the
# bias as the booster bench runs it, with the input common mode of the
# run at the design currents held to its 5 mV as the bench holds it (the
# run on the bias sits where the sizer's shift puts it, which the bench
# and the shift tests below check)
foreach name {booster_p booster_n} {
    test booster-second-simulation-$name "$name alone agrees with the sizer's A_aux and w_aux within 10% at tt" -body {
        set predictions [file join $booster_scratch corners.tcl]
        write_file $predictions [sizer::corners_text $sizer_result]
        set corners [bench::read_corners $predictions]
        set measured [bench::run $corners tt $name [file join $booster_scratch ${name}_tt]]
        set design [bench::run $corners tt $name [file join $booster_scratch ${name}_tt_design] design_bias]
        set predicted [dict get $corners tt $name]
        puts [format "tests: %s at tt, gain %.1f against %.1f, w_aux %.1f MHz against %.1f MHz, loop crossover %.1f MHz against %.1f MHz, input common mode %.2f mV off, loop margin %.1f deg against %.1f deg" \
            $name [dict get $measured dc_gain] [dict get $predicted a0] [dict get $measured waux_mhz] \
            [expr {[dict get $predicted waux] / (2 * acos(-1)) / 1e6}] [dict get $measured loop_mhz] \
            [expr {[dict get $predicted loop_crossing] / (2 * acos(-1)) / 1e6}] [dict get $measured input_cm_error_mv] \
            [dict get $measured loop_margin_deg] [dict get $predicted loop_margin]]
        bench::compare [dict replace $measured input_cm_error_mv [dict get $design input_cm_error_mv]] $predicted
    } -result {}
}

# Input-node shift for 1% more fold current against a second run with the
# fold's gate moved by 0.01 / (gm/ID), which is 1% more current
foreach name {booster_p booster_n} {
    test booster-shift-second-simulation-$name "$name's input node moves as the sizer predicts for 1% more fold current" -body {
        set corners [bench::read_corners [file join $booster_scratch corners.tcl]]
        set base [bench::run $corners tt $name [file join $booster_scratch ${name}_base]]
        set entry [dict get $corners tt $name]
        set step [expr {0.01 / [dict get $entry fold_gm_id]}]
        set gate [dict get $entry bias fold]
        dict set corners tt $name bias fold [expr {$name eq "booster_p" ? $gate + $step : $gate - $step}]
        set moved [bench::run $corners tt $name [file join $booster_scratch ${name}_fold]]
        set shift [expr {[dict get $moved input_cm_error_mv] - [dict get $base input_cm_error_mv]}]
        set predicted [expr {[dict get $entry shifts fold] * 1e3}]
        puts [format "tests: %s input node moves %.2f mV for 1%% more fold current, against %.2f mV predicted" $name $shift $predicted]
        expr {abs($shift / $predicted - 1) < 0.25}
    } -result 1
}
