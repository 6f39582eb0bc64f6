# Start-up bench

source [file join $root benches startup.tcl]
set startup_scratch [file join $root build tests startup]
file delete -force $startup_scratch
file mkdir $startup_scratch

# Write a text file into the scratch folder
proc startup_write {name text} {
    set path [file join $::startup_scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Sample times of a run, every 10 ns to 10 us
proc startup_times {} {
    lmap index [lsearch -all [lrepeat 1001 x] x] {expr {$index * 1e-8}}
}

# Waveform that rises from 0 V towards final on a 0.5 us time constant
# and comes into the 1% band at the given time after the ramp
proc startup_wave {final enter} {
    set band [expr {$::startup::tolerance * $final}]
    set entry [expr {$::startup::ramp + $enter}]
    lmap time [startup_times] {expr {max(0.0, $final - $band * exp(-($time - $entry) / 5e-7))}}
}

# Waveform through the given corners {time value}, linear between them
proc startup_polyline {points} {
    set times [lmap point $points {lindex $point 0}]
    set values [lmap point $points {lindex $point 1}]
    lmap time [startup_times] {step::at $times $values $time}
}

# Columns written as a wrdata result with the given header
proc startup_file {name columns {header {}}} {
    if {$header eq ""} {
        set header [dict keys $columns]
    }
    set lines [list [join $header " "]]
    set count [llength [dict get $columns time]]
    for {set index 0} {$index < $count} {incr index} {
        lappend lines [join [lmap key [dict keys $columns] {lindex [dict get $columns $key] $index}] " "]
    }
    startup_write $name.txt "[join $lines \n]\n"
}

# Judge one node's waveform through a written file, as {time entry reason}
# with the times in us
proc startup_judge {name final values} {
    set path [startup_file $name [dict create time [startup_times] xdut.vsink $values]]
    set record [lindex [startup::timing [startup::waveforms $path xdut.vsink] [dict create xdut.vsink $final]] 0]
    lassign $record node final time entry reason
    list [startup::shown $time] [startup::shown $entry] $reason
}

puts "tests: startup bench timing against the 8 us limit"

test startup-settle-before {a node that comes into its band 7.95 us after the ramp passes} -body {
    startup_judge before 0.6 [startup_wave 0.6 7.95e-6]
} -result {7.950 8.950 {}}

test startup-settle-after {a node that comes into its band 8.05 us after the ramp fails as late} -body {
    startup_judge after 0.6 [startup_wave 0.6 8.05e-6]
} -result {8.050 9.050 late}

test startup-settle-ramp {a node already in its band at the end of the ramp has no time after it} -body {
    startup_judge ramp 0.6 [startup_polyline {{0 0} {9e-7 0.6} {10e-6 0.6}}]
} -result {0.000 0.891 {}}

test startup-reenter {a node that leaves its band and comes back 8.44 us after the ramp fails at that time} -body {
    startup_judge reenter 0.6 [startup_polyline {{0 0} {1e-6 0.3} {2e-6 0.6} {3e-6 0.6} {3.5e-6 0.65} {9e-6 0.65} {9.5e-6 0.6} {10e-6 0.6}}]
} -result {8.440 9.440 late}

test startup-outside {a node outside its band at the end of the run has no time and fails} -body {
    startup_judge outside 0.6 [startup_polyline {{0 0} {2e-6 0.6} {9e-6 0.6} {10e-6 0.61}}]
} -result {never never outside}

test startup-flat {a node that never leaves 0 V fails} -body {
    startup_judge flat 0.6 [lrepeat 1001 0.0]
} -result {never never flat}

test startup-zero-final {a node whose final value is 0 V fails, although its waveform matches it} -body {
    startup_judge zero 0.0 [lrepeat 1001 0.0]
} -result {never never zero}

test startup-zero-small {a final value of 0.5 mV counts as zero} -body {
    startup_judge small 0.0005 [lrepeat 1001 0.0005]
} -result {never never zero}

test startup-failure-late {a late node's failure line names the corner, the node, its time and its final value} -body {
    startup::failure ss_cold {xdut.vsink 0.6 8.05e-6 9.05e-6 late}
} -result "startup: FAIL ss_cold: xdut.vsink comes within 1% of its final 0.6000 V only 8.050 us after the ramp, later than 8 us"

test startup-failure-outside {a node outside its band at the end says so with its final value} -body {
    startup::failure fs_cold {xdut.refp 0.2 {} {} outside}
} -result "startup: FAIL fs_cold: xdut.refp is not within 1% of its final 0.2000 V at the end of the run, 9 us after the ramp"

test startup-failure-unknown {a reason that the bench does not know is refused} -body {
    catch {startup::failure tt {xdut.refp 0.2 {} {} odd}} message
    set message
} -result "no failure is known as 'odd'"

test startup-run-length {the run goes on long enough after the 8 us limit to see a node settle at it} -body {
    expr {$::startup::stop - $::startup::ramp - $::startup::limit >= 1e-6}
} -result 1

test startup-run-short {waveforms that end before 8 us after the ramp are refused} -body {
    set path [startup_file short_run [dict create time {0 1e-6 8.5e-6} xdut.vsink {0 0.6 0.6}]]
    catch {startup::timing [startup::waveforms $path xdut.vsink] [dict create xdut.vsink 0.6]} message
    set message
} -result "the waveforms end at 8.5 us, which is not past 8 us after the end of the ramp"

test startup-settles-at-zero {a node that starts, then settles at 0 V against the sizer's 0.6 V, fails as outside} -body {
    startup_judge fallen 0.6 [startup_polyline {{0 0} {2e-6 0.6} {4e-6 0.6} {5e-6 0.0} {10e-6 0.0}}]
} -result {never never outside}

test startup-zero-run-before {from the zero state, with no ramp, a node in its band at 7.95 us passes} -body {
    set values [lmap time [startup_times] {expr {max(0.0, 0.6 - 0.006 * exp(-($time - 7.95e-6) / 5e-7))}}]
    set path [startup_file zero_before [dict create time [startup_times] xdut.vsink $values]]
    set record [lindex [startup::timing [startup::waveforms $path xdut.vsink] [dict create xdut.vsink 0.6] 0.0] 0]
    list [startup::shown [lindex $record 2]] [lindex $record 4]
} -result {7.950 {}}

test startup-zero-run-after {from the zero state a node in its band only at 8.05 us fails as late} -body {
    set values [lmap time [startup_times] {expr {max(0.0, 0.6 - 0.006 * exp(-($time - 8.05e-6) / 5e-7))}}]
    set path [startup_file zero_after [dict create time [startup_times] xdut.vsink $values]]
    set record [lindex [startup::timing [startup::waveforms $path xdut.vsink] [dict create xdut.vsink 0.6] 0.0] 0]
    list [startup::shown [lindex $record 2]] [lindex $record 4]
} -result {8.050 late}

puts "tests: startup bench targets, branch currents and the zero state"

test startup-targets-sizer {a bias_gen port takes the sizer's voltage, a node the sizer does not give its own DC} -body {
    startup::targets {xdut.vtail 0.70 xdut.vcmfb 0.72 xdut.xbias.pgate 0.84} {vtail 0.69 pgate 0.85}
} -result {xdut.vtail 0.69 xdut.vcmfb 0.72 xdut.xbias.pgate 0.85}

test startup-starved-below {a branch at 49% of its sized current fails and one at 51% passes} -body {
    startup::starved {vtail 0.49e-6 vsink 0.51e-6} {vtail 1e-6 vsink 1e-6}
} -result {{vtail 0.49e-6 1e-6}}

test startup-starved-order {starved branches are found whatever the order of the sizes} -body {
    list [lmap item [startup::starved {a 0.2e-6 b 2e-6} {b 1e-6 a 1e-6}] {lindex $item 0}] \
        [lmap item [startup::starved {a 2e-6 b 0.2e-6} {a 1e-6 b 1e-6}] {lindex $item 0}]
} -result {a b}

test startup-starved-missing {a sized branch that the run holds no current of is refused} -body {
    catch {startup::starved {vtail 1e-6} {vtail 1e-6 vsrc 1e-6}} message
    set message
} -result "the run holds no current of the branch vsrc"

test startup-starved-garbled {a sized current that is not a number is refused} -body {
    catch {startup::starved {vtail 1e-6} {vtail one}} message
    set message
} -result "the sized current of vtail is 'one', not a current above zero"

test startup-branch-currents {drain currents of a branch's counted fingers are summed as magnitudes} -body {
    set counted [dict create vtail [list {path xdut.xbias.xvtailf0 vector m.xdut.xbias.xvtailf0.msky130_fd_pr__nfet_01v8_lvt} \
        {path xdut.xbias.xvtailf1 vector m.xdut.xbias.xvtailf1.msky130_fd_pr__nfet_01v8_lvt}]]
    set output "@m.xdut.xbias.xvtailf0.msky130_fd_pr__nfet_01v8_lvt\[id\] = 1.0e-06\n@m.xdut.xbias.xvtailf1.msky130_fd_pr__nfet_01v8_lvt\[id\] = -0.5e-06"
    format %.3g [dict get [startup::branch_currents $output $counted] vtail]
} -result 1.5e-06

test startup-branch-currents-missing {a counted finger that the run printed no current of is refused} -body {
    set counted [dict create vtail [list {path xdut.xbias.xvtailf0 vector m.xdut.xbias.xvtailf0.msky130_fd_pr__nfet_01v8_lvt}]]
    catch {startup::branch_currents "nothing" $counted} message
    set message
} -result "the run printed no drain current of xdut.xbias.xvtailf0"

test startup-branch-currents-garbled {a drain current that ngspice printed as a word is refused} -body {
    set counted [dict create vtail [list {path xdut.xbias.xvtailf0 vector m.xdut.xbias.xvtailf0.msky130_fd_pr__nfet_01v8_lvt}]]
    catch {startup::branch_currents "@m.xdut.xbias.xvtailf0.msky130_fd_pr__nfet_01v8_lvt\[id\] = nan" $counted} message
    set message
} -result "the run printed the drain current of m.xdut.xbias.xvtailf0.msky130_fd_pr__nfet_01v8_lvt as 'nan'"

test startup-zero-state {NMOS lines start at 0 V, PMOS lines and the PMOS master's gate at vdd} -body {
    set sizes {bias_gen {vtail {kind pdiode} vsink {kind nhs} refn {kind pcas}}}
    startup::zero_state $sizes {xdut.vtail xdut.vsink xdut.refn xdut.vcmfb ibias xdut.xbias.pgate} 1.3
} -result ".ic v(xdut.vtail)=1.3 v(xdut.vsink)=0 v(xdut.refn)=1.3 v(xdut.vcmfb)=0 v(ibias)=0 v(xdut.xbias.pgate)=1.3"

test startup-zero-state-unknown {a bias node of no branch is refused} -body {
    catch {startup::zero_state {bias_gen {}} {xdut.odd} 1.3} message
    set message
} -result "the bias voltage xdut.odd belongs to no branch of bias_gen"

puts "tests: startup bench slowest node"

test startup-slowest-orders {unequal entries give the slower node in either order} -body {
    set early {xdut.vtail 0.8 0.0 0.95e-6 {}}
    set late {xdut.bn_cas 0.5 0.4e-6 1.4e-6 {}}
    list [lindex [startup::slowest [list $early $late]] 0] [lindex [startup::slowest [list $late $early]] 0]
} -result {xdut.bn_cas xdut.bn_cas}

test startup-slowest-ramp {nodes already settled at the end of the ramp are ranked by their entry in either order} -body {
    set first {xdut.vtail 0.8 0.0 0.95e-6 {}}
    set second {xdut.refn 1.1 0.0 0.99e-6 {}}
    list [lindex [startup::slowest [list $first $second]] 0] [lindex [startup::slowest [list $second $first]] 0]
} -result {xdut.refn xdut.refn}

test startup-slowest-never {a node that never settles is the slowest in either order} -body {
    set timed {xdut.vtail 0.8 4.9e-6 5.9e-6 {}}
    set never {xdut.vsink 0.6 {} {} outside}
    list [lindex [startup::slowest [list $timed $never]] 0] [lindex [startup::slowest [list $never $timed]] 0]
} -result {xdut.vsink xdut.vsink}

test startup-slowest-empty {a corner without a timed node is refused} -body {
    catch {startup::slowest {}} message
    set message
} -result "no bias voltage was timed"

puts "tests: startup bench waveform files"

test startup-read-missing {a missing waveform file is refused} -body {
    catch {startup::waveforms [file join $startup_scratch none.txt] xdut.vsink} message
    string match "the transient result * is missing" $message
} -result 1

test startup-read-garbled {a waveform row with a word in it is refused} -body {
    set path [startup_write garbled.txt "time xdut.vsink\n0 0\n1e-6 0.6x\n"]
    catch {startup::waveforms $path xdut.vsink} message
    string match "the transient result * has a garbled row: *" $message
} -result 1

test startup-read-short-row {a waveform row with a value short is refused} -body {
    set path [startup_write short_row.txt "time xdut.vsink ibias\n0 0 0\n1e-6 0.6\n"]
    catch {startup::waveforms $path {xdut.vsink ibias}} message
    string match "the transient result * has a garbled row: '1e-6 0.6'" $message
} -result 1

test startup-read-backwards {a waveform file that goes back in time is refused} -body {
    set path [startup_write backwards.txt "time xdut.vsink\n0 0\n2e-6 0.6\n1e-6 0.6\n"]
    catch {startup::waveforms $path xdut.vsink} message
    string match "the transient result * goes back in time at 1e-6 s" $message
} -result 1

test startup-read-column {a waveform file that holds another node in place of a bias voltage is refused} -body {
    set path [startup_write other.txt "time xdut.vsink xdut.vsrc\n0 0 0\n1e-6 0.6 0.7\n"]
    catch {startup::waveforms $path {xdut.vsink xdut.refp}} message
    string match "the transient result * holds 'xdut.vsrc' where xdut.refp belongs, so xdut.refp is missing from the run" $message
} -result 1

test startup-read-header {a waveform file with a column short is refused} -body {
    set path [startup_write header.txt "time xdut.vsink\n0 0\n1e-6 0.6\n"]
    catch {startup::waveforms $path {xdut.vsink xdut.refp}} message
    string match "the transient result * has the header 'time xdut.vsink', not the 3 columns *" $message
} -result 1

test startup-timing-missing {a bias voltage without a waveform is refused} -body {
    catch {startup::timing [dict create time [startup_times] xdut.vsink [startup_wave 0.6 1e-6]] \
        [dict create xdut.vsink 0.6 xdut.refp 0.2]} message
    set message
} -result "the run holds no waveform of xdut.refp"

puts "tests: startup bench printed values"

# Printed values of a run: every end-checked node at dc, its end value
# the given factor of dc where named, and two extra bias voltages
proc startup_output {factors {skip {}}} {
    set lines {}
    set index 0
    foreach node [startup::printed {xdut.vsink ibias xdut.xbias.pgate}] {
        incr index
        set dc [expr {0.5 + 0.01 * $index}]
        if {"dc_$index" ni $skip} {
            lappend lines [format "dc_%d = %.6e" $index $dc]
        }
        set factor [expr {[dict exists $factors $node] ? [dict get $factors $node] : 1.0}]
        if {$index <= [llength $::startup::nodes] && "end_$index" ni $skip} {
            lappend lines [format "end_%d              =  %.6e" $index [expr {$dc * $factor}]]
        }
    }
    join $lines \n
}

test startup-end-limit {an end value 0.9% from DC passes and one 1.1% from DC is listed} -body {
    set end_misses [startup::misses [startup_output {xdut.xp 1.009 xdut.tail 0.989}]]
    lmap miss $end_misses {lindex $miss 0}
} -result xdut.tail

test startup-end-missing {a run that printed no end value of a node is refused} -body {
    catch {startup::misses [startup_output {} end_5]} message
    set message
} -result "the run printed no end_5 (xdut.xp)"

test startup-finals {the final values of the bias voltages are read from their own DC prints} -body {
    set finals [startup::finals [startup_output {}] {xdut.vsink ibias xdut.xbias.pgate}]
    dict map {node value} $finals {format %.2f $value}
} -result {xdut.vsink 0.65 ibias 0.78 xdut.xbias.pgate 0.79}

test startup-finals-missing {a run that printed no DC value of a bias voltage is refused} -body {
    catch {startup::finals [startup_output {} dc_29] {xdut.vsink ibias xdut.xbias.pgate}} message
    set message
} -result "the run printed no dc_29 (xdut.xbias.pgate)"

puts "tests: startup bench corners and bias voltages"

test startup-corners {the bench runs every locked corner and then fs_cold} -body {
    dict keys [startup::corners [file join $root signoff boost_ota.limits.toml] [file join $root signoff boost_ota.toml]]
} -result {tt ss_cold ss_hot ff_hot ff_cold sf_cold fs_hot fs_cold}

test startup-corners-missing {a missing configuration is refused} -body {
    catch {startup::corners [file join $root signoff boost_ota.limits.toml] [file join $startup_scratch none.toml]} message
    string match "configuration * is missing" $message
} -result 1

# Netlist of a block with a small bias and a CMFB, with or without the
# PMOS master's gate
proc startup_netlist {name gate} {
    startup_write $name.spice [join [list \
        ".subckt bias_gen ibias vtail bias_a bn_x vdd vss" \
        "XM0 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1" \
        "XPM0 $gate $gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1" \
        "XF0 $gate ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1" \
        "XV0 vtail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1" \
        ".ends bias_gen" \
        ".subckt cmfb outp outn vcm vcmfb ibias vdd vss" \
        ".ends cmfb" \
        ".subckt boost_ota vdd vss inp inn outp outn vcm ibias" \
        "Xbias ibias vtail node_a bn_x vdd vss bias_gen" \
        "Xcmfb outp outn vcm vcmfb ibias vdd vss cmfb" \
        ".ends boost_ota"] \n]
}

test startup-bias-found {the bias voltages are every output of bias_gen, vcmfb, ibias and the PMOS master's gate} -body {
    startup::bias_nodes [operating::read_netlist [startup_netlist found pgate]]
} -result {xdut.vtail xdut.node_a xdut.bn_x xdut.vcmfb ibias xdut.xbias.pgate}

test startup-bias-no-gate {a bias without the net pgate is refused} -body {
    catch {startup::bias_nodes [operating::read_netlist [startup_netlist no_gate pmaster]]} message
    set message
} -result "bias_gen has no net pgate, the gate of its PMOS master"

test startup-bias-no-instance {a block that places no bias_gen is refused} -body {
    set path [startup_write no_bias.spice ".subckt bias_gen ibias vtail vdd vss\n.ends bias_gen\n.subckt boost_ota vdd vss ibias\n.ends boost_ota\n"]
    catch {startup::bias_nodes [operating::read_netlist $path]} message
    set message
} -result "boost_ota places 0 instances of bias_gen, not one"

test startup-bias-netlist {the committed netlist gives the bias voltages of the block} -body {
    startup::bias_nodes [operating::read_netlist [lindex [op::devices $root] 1]]
} -result {xdut.vtail xdut.vsink xdut.vsrc xdut.refp xdut.refn xdut.bp_tail xdut.bp_fold xdut.bp_cas xdut.bp_load xdut.bn_tail xdut.bn_fold xdut.bn_cas xdut.bn_load xdut.bc_sink xdut.vcmfb ibias xdut.xbias.pgate}

test startup-counted-same {the counted branches are exactly bias_gen's branches and its PMOS master} -body {
    set sizes [operating::read_sizes [file join $root design boost_ota.sizes]]
    set counted [startup::counted $sizes [lindex [op::devices $root] 0]]
    expr {[lsort [dict keys $counted]] eq [lsort [concat pmaster [dict get $sizes bias_gen order]]]}
} -result 1

test startup-counted-missing {a branch without a feed finger is refused} -body {
    catch {startup::counted {bias_gen {order vtail vtail {kind pdiode}}} {{path xdut.xbias.xpf0}}} message
    set message
} -result "bias_gen has no finger that carries the current of vtail"

puts "tests: startup bench runs two at a time"

# Two small decks, one that runs and one with an element that ngspice
# cannot place, prepared in folders of their own
set startup_good [file join $startup_scratch good]
set startup_bad [file join $startup_scratch bad]
operating::prepare $startup_good "two at a time\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
operating::prepare $startup_bad "two at a time, broken\nV1 a 0 1\nQ1 a b\n.control\nop\nprint v(a)\n.endc\n.end\n"

test startup-runs-order {runs come back in the order given, with the broken one refused} -body {
    set results {}
    foreach order [list [list $startup_good $startup_bad] [list $startup_bad $startup_good]] {
        set runs [startup::run_all $order 2]
        set line {}
        foreach folder $order run $runs {
            if {[catch {operating::finish $folder {*}$run} output]} {
                lappend line refused
            } else {
                lappend line [regexp -line {^v\(a\) = 1\.0+e\+00} $output]
            }
        }
        lappend results $line
    }
    set results
} -result {{1 refused} {refused 1}}

test startup-runs-one {one run at a time gives the same results} -body {
    set runs [startup::run_all [list $startup_good $startup_bad] 1]
    list [lindex $runs 0 0] [catch {operating::finish $startup_bad {*}[lindex $runs 1]}]
} -result {0 1}
