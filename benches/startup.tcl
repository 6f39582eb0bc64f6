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
    variable stop 10e-6
    variable tolerance 0.01
    variable limit 8e-6
    variable jobs 2

    # Corner of the run from the zero-current state, the slowest to start
    # of the supply ramps
    variable zero_corner ss_cold

    # Least share of its sized current that every bias branch must carry
    # at the end of a run
    variable branch_share 0.5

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
proc startup::control {bias {counted {}}} {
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
    foreach device $counted {
        lappend lines "print @[dict get $device vector]\[id\]"
    }
    return $lines
}

# Control lines of the run from the zero-current state: the transient
# from the initial conditions, the waveforms of the bias voltages and the
# current of every branch's counted fingers at its end
proc startup::zero_control {bias counted} {
    variable stop
    set lines [list "tran 2n [format %g $stop] uic" "set wr_singlescale" "set wr_vecnames" "wrdata bias.txt [join $bias]"]
    foreach device $counted {
        lappend lines "print @[dict get $device vector]\[id\]"
    }
    return $lines
}

# Initial conditions of the zero-current state: every line on the rail
# that turns off the devices on it, NMOS lines at 0 V and PMOS lines at
# vdd, the reference's diode at 0 V and the PMOS master's gate at vdd
proc startup::zero_state {sizes bias vdd} {
    set values {}
    foreach node $bias {
        set name [lindex [split $node .] end]
        if {$name in {ibias vcmfb}} {
            set level 0
        } elseif {$name eq "pgate"} {
            set level $vdd
        } elseif {[dict exists $sizes bias_gen $name kind]} {
            set level [expr {[string match p* [dict get $sizes bias_gen $name kind]] ? $vdd : 0}]
        } else {
            error "the bias voltage $node belongs to no branch of bias_gen"
        }
        lappend values "v($node)=$level"
    }
    return ".ic [join $values]"
}

# Fingers whose current is a bias branch's: the feed of a diode or
# high-swing branch, the sink of a cascode-gate branch, and the PMOS
# master's feed, each plain finger or the outer finger of a stack, as
# branch -> devices
proc startup::counted {sizes devices} {
    set found [dict create]
    set branches [dict create pmaster pf]
    foreach name [dict get $sizes bias_gen order] {
        set kind [dict get $sizes bias_gen $name kind]
        dict set branches $name [expr {$kind in {ncas pcas} ? "${name}s" : "${name}f"}]
    }
    dict for {name stem} $branches {
        set list {}
        foreach device $devices {
            if {[regexp "^xdut\\.xbias\\.x${stem}\\d+(_s0)?\$" [dict get $device path]]} {
                lappend list $device
            }
        }
        if {[llength $list] == 0} {
            error "bias_gen has no finger that carries the current of $name"
        }
        dict set found $name $list
    }
    return $found
}

# Current of every branch at the end of a run, in A, from its counted
# fingers' printed drain currents
proc startup::branch_currents {output counted} {
    set printed [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*@(\S+)\[id\]\s*=\s*(\S+)\s*$} $line -> vector value]} {
            if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
                error "the run printed the drain current of $vector as '$value'"
            }
            dict set printed [string tolower $vector] $value
        }
    }
    set currents [dict create]
    dict for {name devices} $counted {
        set sum 0.0
        foreach device $devices {
            set vector [string tolower [dict get $device vector]]
            if {![dict exists $printed $vector]} {
                error "the run printed no drain current of [dict get $device path]"
            }
            set sum [expr {$sum + abs([dict get $printed $vector])}]
        }
        dict set currents $name $sum
    }
    return $currents
}

# Branches that carry less than their share of the sized current, as
# {branch current sized} each
proc startup::starved {currents sized} {
    variable branch_share
    set list {}
    dict for {name value} $sized {
        if {![dict exists $currents $name]} {
            error "the run holds no current of the branch $name"
        }
        if {![string is double -strict $value] || $value <= 0} {
            error "the sized current of $name is '$value', not a current above zero"
        }
        set current [dict get $currents $name]
        if {$current < $branch_share * $value} {
            lappend list [list $name $current $value]
        }
    }
    return $list
}

# Voltage that each bias node must reach: the sizer's for every port of
# bias_gen and its master gates, and the run's own DC value for the rest
proc startup::targets {finals solved} {
    set targets [dict create]
    dict for {node final} $finals {
        set name [lindex [split $node .] end]
        dict set targets $node [expr {[dict exists $solved $name] ? [dict get $solved $name] : $final}]
    }
    return $targets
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
proc startup::timing {columns finals {ramp ""}} {
    if {$ramp eq ""} {
        set ramp $::startup::ramp
    }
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
        set counted [startup::counted $sizes $devices]
        set predicted [op::predictions $root]
        dict for {corner entry} $corners {
            foreach key {bias branches} {
                if {![dict exists $predicted $corner $key]} {
                    error "the sizer's corner predictions give no $key at $corner"
                }
            }
        }
        if {![dict exists $corners $startup::zero_corner]} {
            error "the corners hold no $startup::zero_corner for the run from the zero-current state"
        }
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
                [operating::deck_parameters $sizes] [list $combined $operating::network] \
                [startup::control $bias [concat {*}[dict values $counted]]]]
        } message]} {
            puts stderr "startup: $corner: $message"
            exit 2
        }
        lappend folders $folder
    }

    # and the run from the zero-current state at full supply
    set entry [dict get $corners $startup::zero_corner]
    dict with entry {}
    set header [join [list [operating::models $library $process $res $cap] ".temp $temp" ".param vdd=$vdd"] \n]
    set zero_folder [file join $root build startup zero_$startup::zero_corner]
    if {[catch {
        file delete -force $zero_folder
        file mkdir $zero_folder
        set ic [file join $zero_folder state.spice]
        set channel [open $ic w]
        puts $channel "* bias_gen with no current\n[startup::zero_state $sizes $bias $vdd]"
        close $channel
        operating::prepare $zero_folder [operating::deck [file join $root benches startup_zero.spice] $header \
            [operating::deck_parameters $sizes] [list $combined $operating::network $ic] \
            [startup::zero_control $bias [concat {*}[dict values $counted]]]]
    } message]} {
        puts stderr "startup: zero state: $message"
        exit 2
    }
    lappend folders $zero_folder

    # run them and judge each in the order of the corners
    set runs [startup::run_all $folders $startup::jobs]
    set failed 0
    set summary {}
    set finals_of [dict create]
    foreach corner [concat [dict keys $corners] zero] folder $folders run $runs {
        set zero [expr {$corner eq "zero"}]
        set entry [dict get $corners [expr {$zero ? $startup::zero_corner : $corner}]]
        dict with entry {}
        set solved [dict get $predicted [expr {$zero ? $startup::zero_corner : $corner}] bias]
        set sized [dict get $predicted [expr {$zero ? $startup::zero_corner : $corner}] branches]
        if {[catch {
            set output [operating::finish $folder {*}$run]
            if {$zero} {
                set misses {}
                set finals [dict get $finals_of $startup::zero_corner]
            } else {
                set misses [startup::misses $output]
                set finals [startup::finals $output $bias]
                dict set finals_of $corner $finals
            }
            set records [startup::timing [startup::waveforms [file join $folder bias.txt] $bias] \
                [startup::targets $finals $solved] [expr {$zero ? 0.0 : $startup::ramp}]]
            set currents [startup::branch_currents $output $counted]
            set starved [startup::starved $currents $sized]
        } message]} {
            puts stderr "startup: $corner: $message"
            exit 2
        }
        puts ""
        if {$zero} {
            set corner "zero state"
            puts [format "startup: zero state at %s (%s, %s C, %s V), every bias line started where its devices carry no current, supply at vdd from 0 us" \
                $startup::zero_corner $process $temp $vdd]
        } else {
            puts [format "startup: %s (%s, %s C, %s V), %d nodes against DC at %.0f us" $corner $process $temp $vdd \
                [llength $startup::nodes] [expr {$startup::stop * 1e6}]]
        }
        puts [format "  %-20s %10s %16s %16s" "bias voltage" "target (V)" "after ramp (us)" "from 0 (us)"]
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
        puts "  branch currents at the end, uA, sized in brackets: [join [lmap {name value} $currents {
            format "%s %.2f (%.2f)" $name [expr {$value * 1e6}] [expr {[dict get $sized $name] * 1e6}]}] {, }]"
        foreach item $starved {
            lassign $item name current value
            puts [format "startup: FAIL %s: the branch %s carries %.2f uA at the end of the run, less than half of its sized %.2f uA" \
                $corner $name [expr {$current * 1e6}] [expr {$value * 1e6}]]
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
