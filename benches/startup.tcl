#!/usr/bin/env tclsh
# Start-up from a supply ramp

set root [file normalize [file join [file dirname [info script]] ..]]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set library [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
source [file join $root benches operating.tcl]
source [file join $root benches op.tcl]
source [file join $root benches step.tcl]
source [file join $root sizer spec.tcl]

namespace eval startup {
    # Ramp, run and limits
    variable ramp 1e-6
    variable stop 8e-6
    variable tolerance 0.01
    variable limit 5e-6
    variable jobs 2

    # Fail a final value or a whole waveform under 1 mV as zero, because a
    # bias that rests without current can leave a node at 0 V, where a band
    # of 1% about its value would pass it.
    variable floor 1e-3

    # Nodes whose end value is held to DC
    variable nodes {
        outp outn inp inn xdut.xp xdut.xn xdut.zp xdut.zn xdut.gp xdut.gn xdut.hp xdut.hn xdut.tail
        xdut.vtail xdut.vsink xdut.vsrc xdut.refp xdut.refn xdut.vcmfb
        xdut.bp_tail xdut.bp_fold xdut.bp_cas xdut.bp_load xdut.bn_tail xdut.bn_fold xdut.bn_cas xdut.bn_load
    }

    # Ports of bias_gen that are not bias voltages
    variable inputs {ibias vdd vss}
}

# Locked corners, then the project's own, in the order of the files
proc startup::corners {limits config} {
    dict get [spec::with_corners [spec::read $limits] $config] corners
}

# Instance name of one cell in boost_ota and the bench node on each of its
# ports. A net of boost_ota that is not one of its ports is xdut.NET.
proc startup::placement {subckts cell} {
    if {![dict exists $subckts boost_ota]} {
        error "the netlist has no .subckt boost_ota"
    }
    if {![dict exists $subckts $cell]} {
        error "the netlist has no .subckt $cell"
    }
    set found {}
    foreach words [dict get $subckts boost_ota lines] {
        set nets {}
        foreach word [lrange $words 1 end] {
            if {[string match *=* $word]} {
                break
            }
            lappend nets $word
        }
        if {[string match x* [lindex $words 0]] && [lindex $nets end] eq $cell} {
            lappend found [list [lindex $words 0] [lrange $nets 0 end-1]]
        }
    }
    if {[llength $found] != 1} {
        error "boost_ota places [llength $found] instances of $cell, not one"
    }
    lassign [lindex $found 0] instance nets
    set ports [dict get $subckts $cell ports]
    if {[llength $ports] != [llength $nets]} {
        error "$instance connects [llength $nets] nets to $cell, which has [llength $ports] ports"
    }
    set outer [dict get $subckts boost_ota ports]
    set map [dict create]
    foreach port $ports net $nets {
        dict set map $port [expr {$net in $outer ? $net : "xdut.$net"}]
    }
    list $instance $map
}

# Bias voltages of the block: every output of bias_gen, the CMFB's
# output, the master gate and the PMOS master's gate
proc startup::bias_nodes {subckts} {
    variable inputs
    lassign [placement $subckts bias_gen] instance bias
    set list {}
    dict for {port node} $bias {
        if {$port ni $inputs} {
            lappend list $node
        }
    }
    if {[llength $list] == 0} {
        error "bias_gen has no output port"
    }

    # add the CMFB output and the master gate
    lassign [placement $subckts cmfb] -> cmfb
    if {![dict exists $cmfb vcmfb]} {
        error "cmfb has no port vcmfb"
    }
    lappend list [dict get $cmfb vcmfb]
    if {![dict exists $bias ibias]} {
        error "bias_gen has no port ibias"
    }
    lappend list [dict get $bias ibias]

    # add the PMOS master's gate
    set placed 0
    foreach words [dict get $subckts bias_gen lines] {
        if {"pgate" in $words} {
            set placed 1
        }
    }
    if {!$placed} {
        error "bias_gen has no net pgate, the gate of its PMOS master"
    }
    lappend list "xdut.$instance.pgate"

    if {[llength [lsort -unique $list]] != [llength $list]} {
        error "the bias voltages [join $list {, }] name one node twice"
    }
    return $list
}

# Nodes printed at DC: the end-checked nodes, then the bias voltages not
# among them
proc startup::printed {bias} {
    variable nodes
    set list $nodes
    foreach node $bias {
        if {$node ni $list} {
            lappend list $node
        }
    }
    return $list
}

# Control lines: every node at DC, then the ramp, every end-checked node
# at its end and the waveforms of the bias voltages
proc startup::control {bias} {
    variable nodes
    variable stop
    set lines {}
    set index 0
    foreach node [printed $bias] {
        incr index
        lappend lines "let dc_$index = v($node)" "print dc_$index"
    }
    lappend lines "tran 2n [format %g $stop]"
    set index 0
    foreach node $nodes {
        incr index
        lappend lines "meas tran end_$index find v($node) at=[format %g $stop]"
    }
    lappend lines "set wr_singlescale" "set wr_vecnames" "wrdata bias.txt [join $bias]"
    return $lines
}

# One printed value of a run
proc startup::value {output name node} {
    if {![regexp -line "^${name}\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
        error "the run printed no $name ($node)"
    }
    return $value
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
        set dc [value $output dc_$index $node]
        set end [value $output end_$index $node]
        if {abs($end - $dc) > $tolerance * abs($dc)} {
            lappend list [list $node $dc $end]
        }
    }
    return $list
}

# DC value of every bias voltage, as node -> value
proc startup::finals {output bias} {
    set values [dict create]
    set index 0
    foreach node [printed $bias] {
        incr index
        if {$node in $bias} {
            dict set values $node [value $output dc_$index $node]
        }
    }
    return $values
}

# Waveforms of the bias voltages from a written transient, as a dict of
# time and every node. The header must name exactly these columns.
proc startup::waveforms {path bias} {
    set names [concat time $bias]
    set columns [step::read_columns $path $names]
    set channel [open $path]
    gets $channel header
    close $channel
    foreach name $names word $header {
        if {![string equal -nocase $name $word]} {
            error "the transient result $path holds '$word' where $name belongs, so $name is missing from the run"
        }
    }
    return $columns
}

# Start-up of every bias voltage, as {node final time entry reason}
# each in the order of finals. The entry is the last time that the node
# comes into the band about its final value, counted from the start of
# the ramp, and the time is the same counted from the end of the ramp,
# zero where the node is already in the band then. Both are empty where
# the node ends outside the band or its final value is zero. The reason
# is empty where the node passes, and is zero, flat, outside or late
# where not.
proc startup::timing {columns finals} {
    variable ramp
    variable tolerance
    variable limit
    variable floor
    set times [dict get $columns time]
    if {[lindex $times end] <= $ramp + $limit} {
        error [format "the waveforms end at %g us, which is not past %g us after the end of the ramp" \
            [expr {[lindex $times end] * 1e6}] [expr {$limit * 1e6}]]
    }
    set list {}
    dict for {node final} $finals {
        if {![dict exists $columns $node]} {
            error "the run holds no waveform of $node"
        }
        set values [dict get $columns $node]
        set peak 0.0
        foreach value $values {
            set peak [expr {max($peak, abs($value))}]
        }
        set entry ""
        set time ""
        if {abs($final) < $floor} {
            set reason zero
        } else {
            set entry [step::settling $times $values $final [expr {$tolerance * abs($final)}] [lindex $times 0]]
            if {$entry ne ""} {
                set time [expr {max(0.0, $entry - $ramp)}]
            }
            if {$peak < $floor} {
                set reason flat
            } elseif {$time eq ""} {
                set reason outside
            } elseif {$time > $limit} {
                set reason late
            } else {
                set reason ""
            }
        }
        lappend list [list $node $final $time $entry $reason]
    }
    return $list
}

# Slowest bias voltage of a corner, by its entry into the band, so that
# nodes already settled at the end of the ramp are still ranked. A node
# without an entry counts as the slowest, and of equal entries the first
# is kept.
proc startup::slowest {records} {
    set worst {}
    set worst_key -Inf
    foreach record $records {
        set entry [lindex $record 3]
        set key [expr {$entry eq "" ? Inf : $entry}]
        if {$worst eq "" || $key > $worst_key} {
            set worst $record
            set worst_key $key
        }
    }
    if {$worst eq ""} {
        error "no bias voltage was timed"
    }
    return $worst
}

# Time for print, in us
proc startup::shown {time} {
    if {$time eq ""} {
        return never
    }
    format %.3f [expr {$time * 1e6}]
}

# Failure line of a record that misses
proc startup::failure {corner record} {
    variable tolerance
    variable limit
    variable stop
    variable ramp
    lassign $record node final time entry reason
    set band "within [format %g [expr {$tolerance * 100}]]% of its final [format %.4f $final] V"
    switch -- $reason {
        zero {
            set text "has a final value of [format %.4f $final] V, which leaves no band to settle in"
        }
        flat {
            set text "never leaves 0 V, against its final [format %.4f $final] V"
        }
        outside {
            set text "is not $band at the end of the run, [format %g [expr {($stop - $ramp) * 1e6}]] us after the ramp"
        }
        late {
            set text "comes $band only [shown $time] us after the ramp, later than [format %g [expr {$limit * 1e6}]] us"
        }
        default {
            error "no failure is known as '$reason'"
        }
    }
    return "startup: FAIL $corner: $node $text"
}

# Run every deck in its own folder, count at a time, and return the
# output of each as {status text} in the order given
proc startup::run_all {folders count} {
    variable running [dict create]
    variable finished [dict create]
    set queue $folders
    while {[llength $queue] > 0 || [dict size $running] > 0} {
        while {[llength $queue] > 0 && [dict size $running] < $count} {
            launch [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        if {[dict size $running] > 0} {
            vwait ::startup::event
        }
    }
    lmap folder $folders {dict get $finished $folder}
}

# Start ngspice on one prepared folder
proc startup::launch {folder} {
    variable running
    variable finished
    puts "startup: running [file tail $folder]"
    set here [pwd]
    cd $folder
    set failed [catch {open [list | ngspice -b deck.spice < /dev/null 2>@1] r} channel]
    cd $here
    if {$failed} {
        dict set finished $folder [list 1 $channel]
        return
    }
    fconfigure $channel -blocking 0
    dict set running $folder ""
    fileevent $channel readable [list ::startup::collect $folder $channel]
}

# Gather one run's output, and close it at its end
proc startup::collect {folder channel} {
    variable running
    variable finished
    variable event
    dict append running $folder [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set output [dict get $running $folder]
    if {$status} {
        append output \n $message
    }
    dict unset running $folder
    dict set finished $folder [list $status $output]
    set event $folder
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {
        set corners [startup::corners [file join $root signoff boost_ota.limits.toml] [file join $root signoff boost_ota.toml]]
        set sizes [operating::read_sizes [file join $root design boost_ota.sizes]]
        lassign [op::devices $root] devices combined
        set bias [startup::bias_nodes [operating::read_netlist $combined]]
    } message]} {
        puts stderr "startup: $message"
        exit 2
    }
    puts "startup: [dict size $corners] corners, [llength $startup::nodes] nodes against DC and [llength $bias] bias voltages timed, $startup::jobs runs at once"

    # write every corner's deck
    set folders {}
    dict for {corner entry} $corners {
        dict with entry {}
        set header [join [list [operating::models $library $process $res $cap] ".temp $temp" ".param vdd=$vdd"] \n]
        set folder [file join $root build startup $corner]
        if {[catch {
            file delete -force $folder
            operating::prepare $folder [operating::deck [file join $root benches startup.spice] $header \
                [operating::deck_parameters $sizes] [list $combined $operating::network] [startup::control $bias]]
        } message]} {
            puts stderr "startup: $corner: $message"
            exit 2
        }
        lappend folders $folder
    }

    # run them and judge each in the order of the corners
    set runs [startup::run_all $folders $startup::jobs]
    set failed 0
    set summary {}
    foreach corner [dict keys $corners] folder $folders run $runs {
        set entry [dict get $corners $corner]
        dict with entry {}
        if {[catch {
            set output [operating::finish $folder {*}$run]
            set misses [startup::misses $output]
            set finals [startup::finals $output $bias]
            set records [startup::timing [startup::waveforms [file join $folder bias.txt] $bias] $finals]
        } message]} {
            puts stderr "startup: $corner: $message"
            exit 2
        }
        puts ""
        puts [format "startup: %s (%s, %s C, %s V), %d nodes against DC at %.0f us" $corner $process $temp $vdd \
            [llength $startup::nodes] [expr {$startup::stop * 1e6}]]
        puts [format "  %-20s %10s %16s %16s" "bias voltage" "final (V)" "after ramp (us)" "from 0 (us)"]
        foreach record $records {
            lassign $record node final time entry reason
            puts [format "  %-20s %10.4f %16s %16s" $node $final [startup::shown $time] [startup::shown $entry]]
        }
        foreach record $records {
            if {[lindex $record 4] ne ""} {
                puts [startup::failure $corner $record]
                set failed 1
            }
        }
        foreach miss $misses {
            lassign $miss node dc end
            puts [format "startup: FAIL %s: %s ends at %.4f V against %.4f V at DC" $corner $node $end $dc]
            set failed 1
        }
        lappend summary [list $corner {*}[startup::slowest $records]]
    }

    # print the slowest bias voltage of every corner
    puts ""
    puts [format "%-9s %-20s %16s %16s %10s" corner "slowest bias" "after ramp (us)" "from 0 (us)" "final (V)"]
    foreach row $summary {
        lassign $row corner node final time entry reason
        puts [format "%-9s %-20s %16s %16s %10.4f" $corner $node [startup::shown $time] [startup::shown $entry] $final]
    }
    puts "startup: [expr {$failed ? "FAIL" : "PASS"}]"
    exit $failed
}
