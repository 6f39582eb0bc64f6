#!/usr/bin/env tclsh
# Sizer bench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches operating.tcl]
source [file join $root sizer spec.tcl]

# Find the classes, solve the hold-phase operating point and compare.
# Returns the rows, every value and the classes found.
proc measure {root netlist header folder} {
    set sizes [operating::read_sizes [file join $root design boost_ota.sizes]]
    set predicted [operating::predictions $sizes]
    set subckts [operating::read_netlist $netlist]
    set devices [operating::block_devices $subckts]
    set found [operating::classify $devices]
    puts "sizer: [llength $devices] devices, [dict size $found] classes"

    # each side's drawn width against the sizes
    set members {}
    dict for {class groups} $found {
        dict for {side group} $groups {
            set width [operating::width $group]
            set expected [dict get $predicted $class width]
            if {abs($width - $expected) > 0.01 * $expected} {
                error [format "the class %s at %s is %.2f um wide, not the %.2f um of the sizes" $class $side $width $expected]
            }
            lappend members {*}$group
        }
    }

    set deck [operating::deck [file join $root benches sizer.spice] ".include $header" \
        [operating::deck_parameters $sizes] [list $netlist $operating::network] [operating::print_lines $members]]
    set output [operating::run [file join $folder op] $deck]
    set values [operating::parse $output $members]
    dict create rows [operating::errors $found $values $predicted] values $values found $found
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            puts stderr "sizer: $name is not set; signoff runs this bench"
            exit 2
        }
    }
    if {[catch {
        set spec [spec::read [file join $root signoff boost_ota.limits.toml]]
        set limits [dict create gm [spec::limit $spec sizer_gm] gds [spec::limit $spec sizer_gds]]
        set rows [dict get [measure $root $env(SIGNOFF_NETLIST) $env(SIGNOFF_HEADER) $env(SIGNOFF_DIR)] rows]
    } message]} {
        puts stderr "sizer: $message"
        exit 1
    }

    # every class and side, then the worst of each quantity
    puts [format "%-20s %-14s %-4s %12s %12s %8s" class side "" simulated predicted "error %"]
    foreach row $rows {
        lassign $row class side quantity simulated expected error
        set scale [expr {$quantity eq "gm" ? 1e3 : 1e6}]
        set unit [expr {$quantity eq "gm" ? "mS" : "uS"}]
        puts [format "%-20s %-14s %-4s %9.4g %s %9.4g %s %8.2f" $class $side $quantity \
            [expr {$simulated * $scale}] $unit [expr {$expected * $scale}] $unit $error]
    }
    foreach row [operating::misses $rows $limits] {
        lassign $row class side quantity simulated expected error
        puts [format "sizer: %s of %s at %s is %.1f%% off, past %s%%" $quantity $class $side $error [dict get $limits $quantity]]
    }
    foreach quantity {gm gds} {
        lassign [operating::worst $rows $quantity] class side error
        puts [format "sizer: worst %s is %s at %s" $quantity $class $side]
        puts [format "%s_error_pct = %.3f" $quantity $error]
    }
}
