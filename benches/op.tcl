#!/usr/bin/env tclsh
# Operating point at every locked corner

set root [file normalize [file join [file dirname [info script]] ..]]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set library [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
source [file join $root benches operating.tcl]
source [file join $root sizer spec.tcl]

namespace eval op {
    variable cells {bias_gen cmfb input_pair booster_p booster_n boost_ota}
}

# Every MOS device of the block, nets from the top
proc op::devices {root} {
    variable cells
    set text {}
    foreach cell $cells {
        set path [file join $root netlist $cell.spice]
        if {![file exists $path]} {
            error "$path is missing; make netlist writes it"
        }
        set channel [open $path]
        append text [read $channel] \n
        close $channel
    }
    set combined [file join $root build op cells.spice]
    file mkdir [file dirname $combined]
    set channel [open $combined w]
    puts -nonewline $channel $text
    close $channel
    set subckts [operating::read_netlist $combined]
    list [operating::block_devices $subckts] $combined
}

# Headroom of every device, VDS - Vdsat as magnitudes, grouped by model,
# nets and size, as a list of {spare group count path note} sorted from
# the least. The note says why a device is not placed in saturation.
proc op::headroom {sizes devices values} {
    set groups [dict create]
    foreach device $devices {
        set parameters [dict get $device parameters]
        set key [list [dict get $device model] [dict get $device drain] [dict get $device gate] \
            [dict get $device source] [dict get $device body] \
            [expr {[dict exists $parameters w] ? [dict get $parameters w] : "?"}] \
            [expr {[dict exists $parameters l] ? [dict get $parameters l] : "?"}]]
        set path [dict get $device path]
        set spare [expr {abs([dict get $values $path vds]) - abs([dict get $values $path vdsat])}]
        dict lappend groups $key [list $spare $path [unplaced $sizes $device]]
    }
    set list {}
    dict for {key members} $groups {
        lassign [lindex [lsort -real -index 0 $members] 0] spare path note
        lappend list [list $spare $key [llength $members] $path $note]
    }
    lsort -real -index 0 $list
}

# Devices that the sizer does not place in saturation: the cascode
# replica of every high-swing bias branch, which the sizer solves in
# whatever region its drain leaves it, and every diode, which is
# saturated by its connection and is read from the tables at VDS = VGS
# even where weak inversion leaves VDS under a few kT/q
proc op::unplaced {sizes device} {
    if {[dict get $device drain] eq [dict get $device gate]} {
        return diode
    }
    dict for {name branch} [dict get $sizes bias_gen] {
        if {[catch {dict get $branch kind} kind] || $kind ni {nhs phs}} {
            continue
        }
        if {[string match "xdut.xbias.x[string tolower $name]c\[0-9\]*" [dict get $device path]]} {
            return "high-swing cascode"
        }
    }
    return ""
}

# Supply current that a run printed, in mA
proc op::supply {output} {
    if {![regexp -line {^i\(vdd\)\s*=\s*(\S+)\s*$} $output -> value] || ![string is double -strict $value]} {
        error "the run printed no i(vdd)"
    }
    expr {-$value * 1e3}
}

# Output common mode that a run printed, in V
proc op::output_cm {output} {
    if {![regexp -line {^output_cm\s*=\s*(\S+)\s*$} $output -> value] || ![string is double -strict $value]} {
        error "the run printed no output_cm"
    }
    return $value
}

# Sizer's supply prediction at every corner
proc op::predictions {root} {
    set path [file join $root build sizing corners.tcl]
    if {![file exists $path]} {
        error "$path is missing; make size writes it"
    }
    set corners {}
    source $path
    return $corners
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {
        set spec [spec::read [file join $root signoff boost_ota.limits.toml]]
        set sizes [operating::read_sizes [file join $root design boost_ota.sizes]]
        set predicted [op::predictions $root]
        lassign [op::devices $root] devices combined
    } message]} {
        puts stderr "op: $message"
        exit 2
    }
    puts "op: [llength $devices] devices at [dict size [dict get $spec corners]] corners"
    set failed 0
    set summary {}
    dict for {corner entry} [dict get $spec corners] {
        dict with entry {}
        set header [join [list [operating::models $library $process $res $cap] ".temp $temp" ".param vdd=$vdd"] \n]
        if {[catch {
            set deck [operating::deck [file join $root benches sizer.spice] $header \
                [operating::deck_parameters $sizes] [list $combined $operating::network] \
                [concat [operating::print_lines $devices] {"let output_cm = (v(outp) + v(outn)) / 2" "print output_cm"}]]
            set output [operating::run [file join $root build op $corner] $deck]
            set values [operating::parse $output $devices]
            set supply [op::supply $output]
            set common [op::output_cm $output]
        } message]} {
            puts stderr "op: $corner: $message"
            exit 2
        }
        set list [op::headroom $sizes $devices $values]
        puts ""
        puts [format "op: %s (%s, %s C, %s V), VDS - Vdsat of every device group, least first" $corner $process $temp $vdd]
        set least {}
        foreach item $list {
            lassign $item spare key count path note
            lassign $key model drain gate source body
            puts [format "  %8.1f mV  %-14s d %-18s g %-14s s %-18s %2d x %s%s" [expr {$spare * 1e3}] $model $drain $gate \
                $source $count $path [expr {$note eq "" ? "" : " ($note)"}]]
            if {$note ne ""} {
                continue
            }
            if {$least eq ""} {
                set least [list $spare $path]
            }
            if {$spare < 0} {
                puts "op: FAIL $corner: $path is out of saturation by [format %.1f [expr {-$spare * 1e3}]] mV"
                set failed 1
            }
        }
        set expected [expr {[dict exists $predicted $corner main supply_ma] ? [dict get $predicted $corner main supply_ma] : "none"}]
        lappend summary [list $corner {*}$least $supply $expected $common]
    }
    puts ""
    puts [format "%-9s %-12s %-52s %10s %10s %10s" corner "least (mV)" "device placed in saturation" "supply mA" predicted "output cm"]
    foreach row $summary {
        lassign $row corner spare path supply expected common
        if {$expected ne "none"} {
            set expected [format %.3f $expected]
        }
        puts [format "%-9s %12.1f %-52s %10.3f %10s %10.4f" $corner [expr {$spare * 1e3}] $path $supply $expected $common]
    }
    puts "op: [expr {$failed ? "FAIL" : "PASS"}]"
    exit $failed
}
