#!/usr/bin/env tclsh
# Booster bench against the sizer

set root [file normalize [file join [file dirname [info script]] ..]]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set library [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
source [file join $root benches operating.tcl]

namespace eval bench {
    # Agreement that the second simulation must reach
    variable gain_tolerance 0.10
    variable waux_tolerance 0.10
    variable input_cm_limit_mv 5.0
    variable loop_tolerance 0.10
    variable loop_margin_deg 60.0
    variable shift_tolerance_mv 1.0
    variable figures {input_cm_error_mv dc_gain dc_gain_db waux_mhz loop_mhz loop_margin_deg}
}

# Read the sizer's predictions at every corner
proc bench::read_corners {path} {
    if {![file exists $path]} {
        error "$path is missing; make size writes it"
    }
    set corners {}
    if {[catch {source $path} message] || [catch {dict size $corners}] || [dict size $corners] == 0} {
        error "$path cannot be read: $message"
    }
    return $corners
}

# Parameters of one booster's deck at one corner, with the gate voltages
# of one set: bias, from bias_gen, or design_bias, which give the booster
# its design currents
proc bench::parameters {corners corner name {set bias}} {
    set entry [dict get $corners $corner]
    set main [dict get $entry main]
    set booster [dict get $entry $name]
    set values [dict create vdd [dict get $main vdd] vcm [dict get $main vcm]]
    if {$name eq "booster_p"} {
        foreach key {sink_gate tail_node input_cm} {
            dict set values $key [dict get $main $key]
        }
    } else {
        dict set values source_gate [dict get $main source_gate]
    }
    dict set values reference [dict get $booster $set reference]
    foreach key {tail fold cascode load} {
        dict set values bias_$key [dict get $booster $set $key]
    }
    return $values
}

# Figures printed as "name = value"
proc bench::parse {text} {
    variable figures
    set found [dict create]
    foreach name $figures {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
            error "the run printed no $name"
        }
        dict set found $name $value
    }
    return $found
}

# One run of one booster at one corner, in its own folder
proc bench::run {corners corner name folder {set bias}} {
    global root library
    set deck_path [file join $root benches $name.spice]
    set channel [open $deck_path]
    set lines [split [read $channel] \n]
    close $channel
    lassign [dict get $corners $corner corner] process temp res cap
    set header [list [lindex $lines 0] [operating::models $library $process $res $cap] ".temp $temp"]
    dict for {key value} [parameters $corners $corner $name $set] {
        lappend header ".param $key=$value"
    }
    lappend header ".include [file join $root netlist $name.spice]" ".include [file join $root netlist main_devices.spice]"
    file delete -force $folder
    if {[catch {operating::run $folder [join [concat $header [lrange $lines 1 end]] \n]} output]} {
        error "$name at $corner: $output"
    }
    parse $output
}

# Problem of a run on bias_gen's voltages: its input common mode must sit
# where the sizer puts it, from the currents that the bias delivers
proc bench::compare_shift {measured predicted} {
    variable shift_tolerance_mv
    set expected [expr {[dict get $predicted input_shift] * 1e3}]
    set error [expr {[dict get $measured input_cm_error_mv] - $expected}]
    if {abs($error) > $shift_tolerance_mv} {
        return [list [format "on the bias, the input common mode sits %.2f mV from its reference, %.2f mV from the sizer's %.2f mV" \
            [dict get $measured input_cm_error_mv] $error $expected]]
    }
    return {}
}

# Problems of one run against the prediction
proc bench::compare {measured predicted} {
    variable gain_tolerance
    variable waux_tolerance
    variable input_cm_limit_mv
    variable loop_tolerance
    variable loop_margin_deg
    set problems {}
    set gain_ratio [expr {[dict get $measured dc_gain] / [dict get $predicted a0]}]
    if {abs($gain_ratio - 1) > $gain_tolerance} {
        lappend problems [format "the DC gain is %.1f, %.1f%% from the sizer's %.1f" \
            [dict get $measured dc_gain] [expr {($gain_ratio - 1) * 100}] [dict get $predicted a0]]
    }
    set predicted_waux [expr {[dict get $predicted waux] / (2 * acos(-1)) / 1e6}]
    set waux_ratio [expr {[dict get $measured waux_mhz] / $predicted_waux}]
    if {abs($waux_ratio - 1) > $waux_tolerance} {
        lappend problems [format "w_aux is 2 pi x %.1f MHz, %.1f%% from the sizer's %.1f MHz" \
            [dict get $measured waux_mhz] [expr {($waux_ratio - 1) * 100}] $predicted_waux]
    }
    set predicted_loop [expr {[dict get $predicted loop_crossing] / (2 * acos(-1)) / 1e6}]
    set loop_ratio [expr {[dict get $measured loop_mhz] / $predicted_loop}]
    if {abs($loop_ratio - 1) > $loop_tolerance} {
        lappend problems [format "the local loop crosses over at %.1f MHz, %.1f%% from the sizer's %.1f MHz" \
            [dict get $measured loop_mhz] [expr {($loop_ratio - 1) * 100}] $predicted_loop]
    }
    if {abs([dict get $measured input_cm_error_mv]) > $input_cm_limit_mv} {
        lappend problems [format "the input common mode sits %.2f mV from its reference, more than %.0f mV" \
            [dict get $measured input_cm_error_mv] $input_cm_limit_mv]
    }
    if {[dict get $measured loop_margin_deg] < $loop_margin_deg} {
        lappend problems [format "the local loop keeps %.1f deg of phase margin, less than %.0f deg" \
            [dict get $measured loop_margin_deg] $loop_margin_deg]
    }
    return $problems
}

# Corner of the tightest window of one booster
proc bench::tightest {corners name} {
    set worst {}
    dict for {corner entry} $corners {
        set booster [dict get $entry $name]
        set margin [expr {min([dict get $booster low_margin], [dict get $booster high_margin])}]
        if {$worst eq "" || $margin < $worst_margin} {
            set worst $corner
            set worst_margin $margin
        }
    }
    return $worst
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set corners_path [file join $root build sizing corners.tcl]
    set work [file join $root build booster]
    set boosters {booster_p booster_n}
    set chosen {}
    foreach {option value} $argv {
        switch -- $option {
            -corners { set chosen $value }
            -boosters { set boosters $value }
            -predictions { set corners_path $value }
            default {
                puts stderr "usage: booster.tcl ?-boosters LIST? ?-corners LIST? ?-predictions FILE?"
                exit 2
            }
        }
    }
    if {[catch {bench::read_corners $corners_path} corners]} {
        puts stderr "booster: $corners"
        exit 2
    }
    # Each corner runs twice: on bias_gen's voltages for the gain, w_aux,
    # the local loop and the input node against the sizer, and on the
    # design gate voltages for the input node against its reference
    set failed 0
    puts [format "%-10s %-8s %8s %9s %9s %9s %9s %9s %7s %7s %9s %7s" booster corner gain predicted "w_aux" predicted \
        "loop" predicted "cm mV" margin "cm bias" predicted]
    foreach name $boosters {
        set list $chosen
        if {$list eq ""} {
            set list [lsort -unique [list tt [bench::tightest $corners $name]]]
        }
        foreach corner $list {
            if {![dict exists $corners $corner]} {
                puts stderr "booster: no prediction at corner $corner"
                exit 2
            }
            if {[catch {
                set measured [bench::run $corners $corner $name [file join $work ${name}_$corner] bias]
                set design [bench::run $corners $corner $name [file join $work ${name}_${corner}_design] design_bias]
            } message]} {
                puts stderr "booster: $message"
                exit 2
            }
            set predicted [dict get $corners $corner $name]
            puts [format "%-10s %-8s %8.1f %9.1f %9.1f %9.1f %9.1f %9.1f %7.2f %7.1f %9.2f %7.2f" $name $corner \
                [dict get $measured dc_gain] [dict get $predicted a0] [dict get $measured waux_mhz] \
                [expr {[dict get $predicted waux] / (2 * acos(-1)) / 1e6}] [dict get $measured loop_mhz] \
                [expr {[dict get $predicted loop_crossing] / (2 * acos(-1)) / 1e6}] \
                [dict get $design input_cm_error_mv] [dict get $measured loop_margin_deg] \
                [dict get $measured input_cm_error_mv] [expr {[dict get $predicted input_shift] * 1e3}]]
            set problems [bench::compare [dict replace $measured input_cm_error_mv [dict get $design input_cm_error_mv]] $predicted]
            foreach problem [concat $problems [bench::compare_shift $measured $predicted]] {
                puts "booster: FAIL $name at $corner: $problem"
                set failed 1
            }
        }
    }
    puts "booster: [expr {$failed ? "FAIL" : "PASS"}]"
    exit $failed
}
