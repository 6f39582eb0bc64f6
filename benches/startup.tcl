#!/usr/bin/env tclsh
# Start-up from a supply ramp

set root [file normalize [file join [file dirname [info script]] ..]]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set library [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
source [file join $root benches operating.tcl]
source [file join $root benches op.tcl]
source [file join $root sizer spec.tcl]

namespace eval startup {
    # Corners of the ramp, the end of the run and the agreement with DC
    variable corners {ss_cold ff_cold}
    variable stop 8e-6
    variable tolerance 0.01
    variable nodes {
        outp outn inp inn xdut.xp xdut.xn xdut.zp xdut.zn xdut.gp xdut.gn xdut.hp xdut.hn xdut.tail
        xdut.vtail xdut.vsink xdut.vsrc xdut.refp xdut.refn xdut.vcmfb
        xdut.bp_tail xdut.bp_fold xdut.bp_cas xdut.bp_load xdut.bn_tail xdut.bn_fold xdut.bn_cas xdut.bn_load
    }
}

# Control lines: every node at DC, then the ramp and every node at its end
proc startup::control {} {
    variable nodes
    variable stop
    set lines {}
    set index 0
    foreach node $nodes {
        incr index
        lappend lines "let dc_$index = v($node)" "print dc_$index"
    }
    lappend lines "tran 2n [format %g $stop]"
    set index 0
    foreach node $nodes {
        incr index
        lappend lines "meas tran end_$index find v($node) at=[format %g $stop]"
    }
    return $lines
}

# Nodes whose end value misses DC, as {node dc end} each, from a run's
# printed values
proc startup::misses {output} {
    variable nodes
    variable tolerance
    set list {}
    set index 0
    foreach node $nodes {
        incr index
        foreach kind {dc end} {
            if {![regexp -line "^${kind}_$index\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
                error "the run printed no ${kind}_$index ($node)"
            }
            set $kind $value
        }
        if {abs($end - $dc) > $tolerance * abs($dc)} {
            lappend list [list $node $dc $end]
        }
    }
    return $list
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {
        set spec [spec::read [file join $root signoff boost_ota.limits.toml]]
        set sizes [operating::read_sizes [file join $root design boost_ota.sizes]]
        lassign [op::devices $root] devices combined
    } message]} {
        puts stderr "startup: $message"
        exit 2
    }
    set failed 0
    foreach corner $startup::corners {
        set entry [dict get $spec corners $corner]
        dict with entry {}
        set header [join [list [operating::models $library $process $res $cap] ".temp $temp" ".param vdd=$vdd"] \n]
        if {[catch {
            set deck [operating::deck [file join $root benches startup.spice] $header \
                [operating::deck_parameters $sizes] [list $combined $operating::network] [startup::control]]
            set output [operating::run [file join $root build startup $corner] $deck]
            set misses [startup::misses $output]
        } message]} {
            puts stderr "startup: $corner: $message"
            exit 2
        }
        puts [format "startup: %s (%s, %s C, %s V), %d nodes against DC at %.0f us" $corner $process $temp $vdd \
            [llength $startup::nodes] [expr {$startup::stop * 1e6}]]
        foreach miss $misses {
            lassign $miss node dc end
            puts [format "startup: FAIL %s: %s ends at %.4f V against %.4f V at DC" $corner $node $end $dc]
            set failed 1
        }
    }
    puts "startup: [expr {$failed ? "FAIL" : "PASS"}]"
    exit $failed
}
