# Operating point bench

source [file join $root characterise common.tcl]
source [file join $root benches operating.tcl]
source [file join $root benches op.tcl]
set op_scratch [file join $root build tests op_bench]
file delete -force $op_scratch
file mkdir $op_scratch

# One headroom group as op::headroom lists it
proc op_group {path spare {note ""}} {
    list $spare [list nfet_01v8_lvt d g vss vss 4 1] 1 $path $note
}

# Device with its nets, as op::devices lists it
proc op_device {path model drain gate source body} {
    dict create path $path model $model drain $drain gate $gate source $source body $body parameters {w 4 l 1}
}

# Margin of the targets, 1 mV either side
puts "tests: operating point margin"
if {[catch {op::margin [file join $root sizer targets.tcl]} op_margin]} {
    puts "tests: the margin cannot be read: $op_margin"
}

test op-margin-targets {the margin is the targets' saturation_margin of 50 mV} -body {
    format %.3f $op_margin
} -result 0.050

test op-margin-below {a device 1 mV short of the margin fails, named with its headroom} -body {
    set op_misses [op::misses [list [op_group xdut.xkp0 [expr {$op_margin - 0.001}]] [op_group xdut.xsp0 0.2]] $op_margin]
    list [llength $op_misses] [lindex $op_misses 0 1] [format %.1f [expr {[lindex $op_misses 0 0] * 1e3}]]
} -result {1 xdut.xkp0 49.0}

test op-margin-above {a device 1 mV past the margin passes} -body {
    llength [op::misses [list [op_group xdut.xkp0 [expr {$op_margin + 0.001}]]] $op_margin]
} -result 0

test op-margin-noted {a noted device short of the margin is not judged} -body {
    llength [op::misses [list [op_group xdut.xbias.xvtaild0_s0 0.0 diode]] $op_margin]
} -result 0

test op-margin-missing {a targets file without the margin, or none, is refused} -body {
    set op_path [file join $op_scratch targets.tcl]
    write_file $op_path "set targets \[dict create kit sky130\]\n"
    list [catch {op::margin $op_path} message] [string match "*gives no saturation_margin*" $message] \
        [catch {op::margin [file join $op_scratch none.tcl]} message] [string match "*is missing" $message]
} -result {1 1 1 1}

# Least headroom in both orders
puts "tests: operating point least headroom"

test op-imbalance-past {an output node 1% past the bound fails, sources high on one and sinks high on the other} -body {
    list [op::unbalanced {2.02e-6 0.1e-6} 2e-6] [op::unbalanced {0.1e-6 -2.02e-6} 2e-6]
} -result {{{outp 2.02e-6}} {{outn -2.02e-6}}}

test op-imbalance-inside {both nodes 1% inside the bound pass, either sign} -body {
    list [op::unbalanced {1.98e-6 -1.98e-6} 2e-6] [op::unbalanced {-1.98e-6 1.98e-6} 2e-6]
} -result {{} {}}

test op-imbalance-garbled {a garbled bound, a missing node and a garbled value are refused} -body {
    list [catch {op::unbalanced {1e-6 1e-6} none}] [catch {op::unbalanced {1e-6} 2e-6}] [catch {op::unbalanced {1e-6 x} 2e-6}]
} -result {1 1 1}

test op-imbalance-read {the held run's currents are read per node, and a run without one is refused} -body {
    list [op::imbalance "i(vholdp) = 1.5e-06\ni(vholdn) = -2.0e-07"] [catch {op::imbalance "i(vholdp) = 1.5e-06"} message] $message
} -result {{1.5e-06 -2.0e-07} 1 {the held run printed no current of vholdn}}

test op-least-order {the least of unequal margins is picked in either order, noted groups left out} -body {
    set op_list [list [op_group xdut.xsp0 0.060] [op_group xdut.xkp0 0.055] [op_group xdut.xcmfb.xla0 0.010 diode]]
    list [op::least $op_list] [op::least [lreverse $op_list]]
} -result {{0.055 xdut.xkp0} {0.055 xdut.xkp0}}

test op-least-none {a block with no device placed in saturation is refused} -body {
    catch {op::least [list [op_group xdut.xcmfb.xla0 0.010 diode]]} message
    set message
} -result {no device of the block is placed in saturation}

# Notes on a stacked bias. The design's own sizes get stacks on vtail's
# replica, vsink's replica and cascode, and bypass capacitors on vtail
# and vsink. The bias_gen below is typed by hand from those sizes in the
# netlist's naming, and the other cells are the design's.
puts "tests: operating point notes on a stacked bias"
set op_stacked {}
if {[catch {
    set op_stacked [operating::read_sizes [file join $root design boost_ota.sizes]]
    dict set op_stacked bias_gen vtail class {device pfet_01v8_lvt length 1.0 stacks {1 4}}
    dict set op_stacked bias_gen vsink class {device nfet_01v8_lvt length 1.0 stacks {3}}
    dict set op_stacked bias_gen vsink cascode {device nfet_01v8_lvt length 0.5 stacks {2 2}}
    dict set op_stacked bias_gen bypass {vtail {device pfet_01v8_lvt length 1.0 fingers 2} vsink {device nfet_01v8_lvt length 1.0 fingers 3}}
} message]} {
    puts "tests: the stacked sizes cannot be made: $message"
}

set op_bias {* bias_gen
.subckt bias_gen ibias vtail vsink vsrc refp refn bp_tail bp_fold bp_cas bp_load bn_tail bn_fold bn_cas bn_load bc_sink vdd vss
XM0 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0
XPM0 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0
XPF0 pgate ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0
XVTAILD0_S0 vtail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0
XVTAILD1_S0 vtail vtail vtaild1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0
XVTAILD1_S1 vtaild1_0 vtail vtaild1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0
XVTAILD1_S2 vtaild1_1 vtail vtaild1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0
XVTAILD1_S3 vtaild1_2 vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0
XVTAILF0 vtail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0
XREFPR0 refp_gate refp_gate refp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5
XREFPW0 vdd vsink refp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0
XREFPF0 refp_gate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0
XREFPS0 refp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0
XREFPS1 refp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0
XVSINKR0_S0 vsink_node vsink vsinkr0_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0
XVSINKR0_S1 vsinkr0_0 vsink vsinkr0_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0
XVSINKR0_S2 vsinkr0_1 vsink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0
XVSINKC0_S0 vsink refp_gate vsinkc0_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5
XVSINKC0_S1 vsinkc0_0 refp_gate vsink_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5
XVSINKC1_S0 vsink refp_gate vsinkc1_0 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5
XVSINKC1_S1 vsinkc1_0 refp_gate vsink_node vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5
XVSINKF0 vsink pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0
XBN_FOLDR0 bn_fold_node bn_fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0
XBN_FOLDC0 bn_fold bn_cas bn_fold_node vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.35
XBN_FOLDF0 bn_fold ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0
XCAPVTAIL0 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0
XCAPVTAIL1 vdd vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0
XCAPVSINK0 vss vsink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0
XCAPVSINK1 vss vsink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0
XCAPVSINK2 vss vsink vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0
.ends bias_gen
}
set op_devices {}
set op_hand [file join $op_scratch hand]
if {[catch {
    file mkdir $op_hand
    foreach op_cell $op::cells {
        if {$op_cell ne "bias_gen"} {
            file copy -force [file join $root netlist $op_cell.spice] [file join $op_hand $op_cell.spice]
        }
    }
    write_file [file join $op_hand bias_gen.spice] $op_bias
    lassign [op::devices $root $op_hand [file join $op_scratch cells.spice]] op_devices op_cells
} message]} {
    puts "tests: the stacked netlist cannot be read: $message"
}

# Note of a device of the stacked netlist by its path
proc op_note {path} {
    foreach device $::op_devices {
        if {[dict get $device path] eq $path} {
            return [op::unplaced $::op_stacked $device]
        }
    }
    error "the stacked netlist has no $path"
}

test op-note-stack {the inner fingers of a stack are noted, and the outer finger of a high-swing replica's stack too} -body {
    list [op_note xdut.xbias.xvtaild1_s1] [op_note xdut.xbias.xvtaild1_s3] [op_note xdut.xbias.xvsinkr0_s2] \
        [op_note xdut.xbias.xvsinkr0_s0]
} -result {{stack inner finger} {stack inner finger} {stack inner finger} {high-swing replica stack}}

test op-stacked-pmaster-feed {the PMOS master's feed is a stack of its unit, and plain without one} -body {
    set op_unit [dict create bias_gen [dict create pmaster {device pfet_01v8_lvt length 1.0 fingers 2 feed 2 unit 3 current 1e-6}]]
    set op_plain [dict create bias_gen [dict create pmaster {device pfet_01v8_lvt length 1.0 fingers 2 feed 2 current 1e-6}]]
    list [dict get [op::stacked $op_unit] xdut.xbias.xpf] [dict exists [op::stacked $op_plain] xdut.xbias.xpf]
} -result {{3 3} 0}

test op-stacked-branch-feed {a branch's feed is a stack of its unit, a copy's feed the copy's stacks, and a sink and a feed without a unit plain} -body {
    set op_branches [dict create order {vtail vsink bn_cas bp_tail} \
        vtail {kind pdiode feed 2 unit 3 current 1e-6 class {device pfet_01v8_lvt length 1.0 stacks {1}}} \
        vsink {kind nhs feed 1 unit 2 current 1e-6 copy {line vsrc class {device pfet_01v8_lvt length 1.0 stacks {4}}} \
            class {device nfet_01v8_lvt length 1.0 stacks {8}}} \
        bn_cas {kind pcas feed 3 unit 4 sink 5 current 1e-6 class {device pfet_01v8_lvt length 0.35 stacks {1}}} \
        bp_tail {kind pdiode feed 2 current 1e-6 class {device pfet_01v8_lvt length 1.0 stacks {1}}}]
    set op_found [op::stacked [dict create bias_gen $op_branches]]
    list [dict get $op_found xdut.xbias.xvtailf] [dict get $op_found xdut.xbias.xbn_casf] \
        [dict exists $op_found xdut.xbias.xbn_cass] [dict get $op_found xdut.xbias.xvsinkf] \
        [dict exists $op_found xdut.xbias.xbp_tailf]
} -result {{3 3} {4 4 4} 0 4 0}

test op-note-degeneration {the CMFB's degeneration fingers are noted, and a device like them off vdd is judged} -body {
    list [op_note xdut.xcmfb.xg10_s0] [op_note xdut.xcmfb.xg20_s3] \
        [op::unplaced $op_stacked [op_device xdut.xcmfb.xg10_s0 nfet_01v8_lvt xcmfb.t1a bc_sink xcmfb.g10_0 vss]]
} -result {{degeneration, in triode} {degeneration, in triode} {}}

test op-note-diode {a stacked diode's outer finger and a plain diode are noted as diodes} -body {
    list [op_note xdut.xbias.xvtaild1_s0] [op_note xdut.xbias.xvtaild0_s0] [op_note xdut.xcmfb.xla0]
} -result {diode diode diode}

test op-note-bypass {the bypass capacitors on vtail and vsink are noted} -body {
    list [op_note xdut.xbias.xcapvtail0] [op_note xdut.xbias.xcapvtail1] [op_note xdut.xbias.xcapvsink2]
} -result {{bypass capacitor} {bypass capacitor} {bypass capacitor}}

test op-note-high-swing {the high-swing cascode replica is noted, plain or stacked} -body {
    list [op_note xdut.xbias.xvsinkc1_s1] [op_note xdut.xbias.xvsinkc0_s0] [op_note xdut.xbias.xbn_foldc0]
} -result {{high-swing cascode} {high-swing cascode} {high-swing cascode}}

test op-note-similar {devices named like noted ones are judged} -body {
    list [op_note xdut.xt0] [op_note xdut.xbooster_n.xcp0] [op_note xdut.xnp0] [op_note xdut.xbias.xrefps1] \
        [op_note xdut.xbias.xvtailf0] \
        [op::unplaced $op_stacked [op_device xdut.xup0_s1 pfet_01v8_lvt zp vsrc vdd vdd]] \
        [op::unplaced $op_stacked [op_device xdut.xbias.xvtaild0_s1 pfet_01v8_lvt xbias.vtaild0_0 vtail vdd vdd]] \
        [op::unplaced $op_stacked [op_device xdut.xbias.xvsinkr0_s1 nfet_01v8_lvt xp vsink vss vss]] \
        [op::unplaced $op_stacked [op_device xdut.xbias.xcapvtail0 pfet_01v8_lvt vdd bp_tail vdd vdd]] \
        [op::unplaced $op_stacked [op_device xdut.xcapvtail0 pfet_01v8_lvt vdd vtail vdd vdd]]
} -result {{} {} {} {} {} {} {} {} {} {}}

# Outside bias_gen only the CMFB's diodes, its triode degeneration and
# the inner fingers of its stacked standing copies are noted
test op-note-main {no device outside bias_gen is noted except the CMFB's diodes, degeneration and stacks} -body {
    set op_notes [dict create]
    set op_noted_outside {}
    foreach op_member $op_devices {
        set op_path [dict get $op_member path]
        if {![string match xdut.xbias.* $op_path]} {
            set op_note_text [op::unplaced $op_stacked $op_member]
            dict incr op_notes [expr {$op_note_text eq "" ? "judged" : $op_note_text}]
            if {$op_note_text ne "" && ![string match xdut.xcmfb.* $op_path]} {
                lappend op_noted_outside $op_path
            }
        }
    }
    list [lsort [dict keys $op_notes]] [expr {[dict get $op_notes judged] > 100}] $op_noted_outside
} -result {{{degeneration, in triode} diode judged {stack inner finger}} 1 {}}

# The same sizes typed by netlist/make.tcl must give the hand-typed
# stacks and capacitors their names and nodes
test op-note-typed {netlist/make.tcl types the stacks and capacitors as the notes expect} -body {
    set op_typed [file join $op_scratch typed]
    write_file [file join $op_scratch boost_ota.sizes] "set sizes {$op_stacked}\n"
    lassign [run tclsh [file join $root netlist make.tcl] -sizes [file join $op_scratch boost_ota.sizes] \
        -out [file join $op_typed netlist]] op_status op_output
    if {$op_status != 0} {
        error "netlist/make.tcl refused the stacked sizes: $op_output"
    }
    set op_typed_devices [dict create]
    foreach op_member [lindex [op::devices $root [file join $op_typed netlist] [file join $op_typed cells.spice]] 0] {
        dict set op_typed_devices [dict get $op_member path] $op_member
    }
    set op_differences {}
    foreach op_member $op_devices {
        set op_path [dict get $op_member path]
        if {![regexp {^xdut\.xbias\.x(vtaild|vsinkr|vsinkc|cap)} $op_path]} {
            continue
        }
        if {![dict exists $op_typed_devices $op_path]} {
            lappend op_differences "$op_path is not typed"
            continue
        }
        foreach op_terminal {drain gate source body} {
            if {[dict get $op_typed_devices $op_path $op_terminal] ne [dict get $op_member $op_terminal]} {
                lappend op_differences "$op_path has its $op_terminal on [dict get $op_typed_devices $op_path $op_terminal]"
            }
        }
    }
    set op_differences
} -result {}

# Sense source in the bench's copy
puts "tests: operating point bias supply"

test op-sensed {bias_gen's supply port is moved behind the 0 V source, once} -body {
    set op_text [read_file [op::sensed $op_cells [file join $op_scratch sensed.spice]]]
    list [llength [regexp -all -inline -line {^Xbias .* bias_vdd vss bias_gen$} $op_text]] \
        [llength [regexp -all -inline -line {^vbias_supply vdd bias_vdd 0$} $op_text]]
} -result {1 1}

test op-sensed-missing {a block that places no bias_gen is refused} -body {
    set op_path [file join $op_scratch unbiased.spice]
    write_file $op_path ".subckt bias_gen ibias vdd vss\n.ends\n.subckt boost_ota vdd vss ibias\n.ends\n"
    catch {op::sensed $op_path [file join $op_scratch unbiased_sensed.spice]} message
    string match "*places bias_gen 0 times, not once" $message
} -result 1

test op-bias-supply {the sense source's current is read} -body {
    op::bias_supply "i(vdd) = -9.7e-04\ni(v.xdut.vbias_supply) = 1.964600e-04\n"
} -result 1.964600e-04

test op-bias-supply-missing {a run without the sense source's current is refused} -body {
    catch {op::bias_supply "i(vdd) = -9.7e-04\n"} message
    set message
} -result {the run printed no current of bias_gen's supply}

test op-bias-supply-garbled {a garbled or reversed sense current is refused} -body {
    list [catch {op::bias_supply "i(v.xdut.vbias_supply) = 1.96e-04x\n"} message] $message \
        [catch {op::bias_supply "i(v.xdut.vbias_supply) = -1.96e-04\n"} message] [string match "*does not flow from vdd" $message]
} -result {1 {the run printed no current of bias_gen's supply} 1 1}

test op-main-current {the tail counts once by its outer finger, and both sources are summed} -body {
    set op_block [list [op_device xdut.xt0_s0 pfet_01v8_lvt tail vtail xt0_0 vdd] [op_device xdut.xt0_s1 pfet_01v8_lvt xt0_0 vtail vdd vdd] \
        [op_device xdut.xup0 pfet_01v8_lvt zp vsrc vdd vdd] [op_device xdut.xun0 pfet_01v8_lvt zn vsrc vdd vdd] \
        [op_device xdut.xun1 pfet_01v8_lvt zn vsrc vdd vdd]]
    set op_values {xdut.xt0_s0 {id -2e-4} xdut.xt0_s1 {id -2e-4} xdut.xup0 {id -1e-4} xdut.xun0 {id -5e-5} xdut.xun1 {id -5e-5}}
    lmap op_value [op::main_current $op_block $op_values] {format %.3g $op_value}
} -result {0.0002 0.0002}

test op-main-current-missing {a block without one side's source is refused} -body {
    set op_block [list [op_device xdut.xt0 pfet_01v8_lvt tail vtail vdd vdd] [op_device xdut.xup0 pfet_01v8_lvt zp vsrc vdd vdd]]
    catch {op::main_current $op_block {xdut.xt0 {id -2e-4} xdut.xup0 {id -1e-4}}} message
    set message
} -result {the block has no main source with its drain on zn}

test op-groups-missing {a block whose controlled sinks sit on one side only is refused, named by group and drain} -body {
    set op_block [list [op_device xdut.xt0 pfet_01v8_lvt tail vtail vdd vdd] \
        [op_device xdut.xp0 pfet_01v8_lvt xp inp tail vdd] [op_device xdut.xn0 pfet_01v8_lvt xn inn tail vdd] \
        [op_device xdut.xup0 pfet_01v8_lvt zp vsrc vdd vdd] [op_device xdut.xun0 pfet_01v8_lvt zn vsrc vdd vdd] \
        [op_device xdut.xsp0 nfet_01v8_lvt xp vsink vss vss] [op_device xdut.xsn0 nfet_01v8_lvt xn vsink vss vss] \
        [op_device xdut.xkp0 nfet_01v8_lvt xp vcmfb vss vss]]
    set op_values {}
    foreach op_item $op_block {
        dict set op_values [dict get $op_item path] {id 1e-5}
    }
    catch {op::groups $op_block $op_values} message
    set message
} -result {the block has no main controlled with its drain on xn}

# The bench at tt against a hand sum of the sizes' bias currents: the
# reference, the PMOS master and every branch, over the tail and both
# sources
puts "tests: operating point bias ratio at tt"

# Bias and main currents of the sizes, as {bias main}
proc op_hand_currents {sizes} {
    set bias [dict get $sizes bias_gen]
    set total [dict get $bias reference]
    if {![dict exists $bias pmaster current]} {
        error "the sizes give no current for the PMOS master"
    }
    set total [expr {$total + [dict get $bias pmaster current]}]
    foreach name [dict get $bias order] {
        if {![dict exists $bias $name current]} {
            error "the sizes give no current for the bias_gen branch $name"
        }
        set total [expr {$total + [dict get $bias $name current]}]
    }
    foreach class {tail source} {
        if {![dict exists $sizes $class current]} {
            error "the sizes give no current for the $class"
        }
    }
    list $total [expr {[dict get $sizes tail current] + 2 * [dict get $sizes source current]}]
}

set op_design {}
set op_run {}
if {[catch {
    set op_design [operating::read_sizes [file join $root design boost_ota.sizes]]
    lassign [op::devices $root "" [file join $op_scratch design cells.spice]] op_design_devices op_design_cells
    set op_design_sensed [op::sensed $op_design_cells [file join $op_scratch design sensed.spice]]
    set op_corner [dict get [spec::read [file join $root signoff boost_ota.limits.toml]] corners tt]
    set op_held [op::held [file join $op_scratch design held.spice]]
    set op_run [op::corner $library $op_design $op_design_devices $op_design_sensed $op_held $op_corner [file join $op_scratch tt]]
} message]} {
    puts "tests: the tt run of the bench failed: $message"
}

test op-ratio-hand {the bias ratio at tt is within 5% of the sizes' branch currents} -body {
    lassign [op_hand_currents $op_design] op_hand_bias op_hand_main
    set op_hand_ratio [expr {$op_hand_bias / $op_hand_main}]
    puts [format "tests: bias_gen at tt, %.2f uA over %.2f uA, ratio %.4f; by hand from the sizes %.2f uA over %.2f uA, ratio %.4f" \
        [expr {[dict get $op_run bias] * 1e6}] [expr {[dict get $op_run main] * 1e6}] [dict get $op_run ratio] \
        [expr {$op_hand_bias * 1e6}] [expr {$op_hand_main * 1e6}] $op_hand_ratio]
    expr {abs([dict get $op_run ratio] / $op_hand_ratio - 1) < 0.05}
} -result 1

test op-run-tt {the tt run judges its devices and reads every figure} -body {
    set op_least [op::least [dict get $op_run list]]
    list [string match xdut.* [lindex $op_least 1]] [expr {[dict get $op_run bias] > 0}] \
        [expr {[dict get $op_run main] > 0}] [expr {[dict get $op_run supply] > 0}]
} -result {1 1 1 1}

# The held run's imbalance at tt against Kirchhoff's current law on the
# same run's main groups: what leaves each output node into its holding
# source is the source's current and the pair's, less both sinks'
test op-imbalance-kcl {each output node's imbalance at tt equals source plus pair less the sinks, within 5 nA or 5%} -body {
    set op_groups [dict get $op_run held_groups]
    set op_checks {}
    foreach op_node {outp outn} op_drain {xp xn} op_source {zp zn} op_value [dict get $op_run imbalance] {
        set op_sum [expr {[dict get $op_groups source $op_source] + [dict get $op_groups pair $op_drain] \
            - [dict get $op_groups fixed $op_drain] - [dict get $op_groups controlled $op_drain]}]
        puts [format "tests: %s held at vcm at tt, %+.4f uA from its source, %+.4f uA by the groups' currents" \
            $op_node [expr {$op_value * 1e6}] [expr {$op_sum * 1e6}]]
        lappend op_checks [expr {abs($op_value - $op_sum) <= max(5e-9, 0.05 * abs($op_sum))}]
    }
    return $op_checks
} -result {1 1}
