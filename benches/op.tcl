#!/usr/bin/env tclsh
# Operating point at every locked corner

set root [file normalize [file join [file dirname [info script]] ..]]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set library [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
source [file join $root benches operating.tcl]
source [file join $root sizer spec.tcl]

namespace eval op {
    variable cells {bias_gen cmfb input_pair booster_p booster_n boost_ota}

    # 0 V source between vdd and bias_gen's supply port, placed in
    # boost_ota of the bench's own copy of the cells
    variable sense vbias_supply
    variable sensed_net bias_vdd
    variable bench [file join [file dirname [file normalize [info script]]] sizer.spice]

    # Main device groups as a class of operating::classes and, where
    # narrower, the gate nets that pick the group out of it
    variable groups {
        tail       {tail}
        pair       {pair}
        source     {source}
        fixed      {sink vsink}
        controlled {sink vcmfb}
    }
}

# Every MOS device of the block, nets from the top, and the combined
# cells that it was read from
proc op::devices {root {folder ""} {combined ""}} {
    variable cells
    if {$folder eq ""} {
        set folder [file join $root netlist]
    }
    if {$combined eq ""} {
        set combined [file join $root build op cells.spice]
    }
    set text {}
    foreach cell $cells {
        set path [file join $folder $cell.spice]
        if {![file exists $path]} {
            error "$path is missing; make netlist writes it"
        }
        set channel [open $path]
        append text [read $channel] \n
        close $channel
    }
    file mkdir [file dirname $combined]
    set channel [open $combined w]
    puts -nonewline $channel $text
    close $channel
    set subckts [operating::read_netlist $combined]
    list [operating::block_devices $subckts] $combined
}

# Copy of the combined cells in which bias_gen draws its supply through
# the sense source. Continuation lines are joined in the copy, so that
# the instance line can be edited whole.
proc op::sensed {combined path} {
    variable sense
    variable sensed_net
    set subckts [operating::read_netlist $combined]
    foreach cell {boost_ota bias_gen} {
        if {![dict exists $subckts $cell]} {
            error "$combined has no .subckt $cell"
        }
    }
    set port [lsearch -exact [dict get $subckts bias_gen ports] vdd]
    if {$port < 0} {
        error "bias_gen in $combined has no vdd port"
    }

    # join continuation lines
    set channel [open $combined]
    set lines {}
    foreach line [split [read $channel] \n] {
        if {[string index [string trimleft $line] 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel

    # move bias_gen's supply port behind the source
    set out {}
    set cell ""
    set placed 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set cell [string tolower [lindex $words 1]]
        } elseif {$first eq ".ends"} {
            set cell ""
        } elseif {$cell eq "boost_ota" && [string match x* $first]} {
            set nodes {}
            foreach word [lrange $words 1 end] {
                if {[string match *=* $word]} {
                    break
                }
                lappend nodes $word
            }
            if {[string tolower [lindex $nodes end]] eq "bias_gen"} {
                incr placed
                set supply [lindex $nodes $port]
                lset words [expr {$port + 1}] $sensed_net
                lappend out [join $words] "$sense $supply $sensed_net 0"
                continue
            }
        }
        lappend out $line
    }
    if {$placed != 1} {
        error "boost_ota in $combined places bias_gen $placed times, not once"
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [join $out \n]
    close $channel
    return $path
}

# Saturation margin of the targets, in V
proc op::margin {path} {
    if {![file exists $path]} {
        error "the targets file $path is missing"
    }
    if {[catch {apply {{path} {source $path; dict get $targets saturation_margin}} $path} margin]
            || ![string is double -strict $margin] || $margin <= 0} {
        error "the targets file $path gives no saturation_margin: $margin"
    }
    return $margin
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

# Stacked classes of the sizes, as the instance path up to the stack
# index -> stack counts. Only bias_gen and the main devices are looked
# up, because the netlist types the other cells from plain classes.
proc op::stacked {sizes} {
    set entries {xdut.xt tail xdut.xnp ncas xdut.xnn ncas xdut.xpp pcas xdut.xpn pcas xdut.xup source xdut.xun source
        xdut.xbias.xm {bias_gen master} xdut.xbias.xpm {bias_gen pmaster}
        xdut.xcmfb.xst {cmfb standing_tail} xdut.xcmfb.xss {cmfb standing_source}}
    if {[dict exists $sizes bias_gen order]} {
        foreach name [dict get $sizes bias_gen order] {
            foreach {role key} {d class r class w follower c cascode f {copy class}} {
                lappend entries xdut.xbias.x$name$role [list bias_gen $name {*}$key]
            }
        }
    }
    set found [dict create]
    foreach {stem key} $entries {
        if {[dict exists $sizes {*}$key stacks]} {
            dict set found $stem [dict get $sizes {*}$key stacks]
        }
    }

    # the PMOS master's feed, whose fingers are stacks of unit master
    # fingers where the sizes give a unit
    if {[dict exists $sizes bias_gen pmaster unit] && [dict get $sizes bias_gen pmaster unit] > 1} {
        dict set found xdut.xbias.xpf [lrepeat [dict get $sizes bias_gen pmaster feed] [dict get $sizes bias_gen pmaster unit]]
    }

    # and each branch's feed from a master, likewise, where the branch
    # gives a unit (a sink is plain fingers, and a copy is a class above)
    if {[dict exists $sizes bias_gen order]} {
        foreach name [dict get $sizes bias_gen order] {
            set branch [dict get $sizes bias_gen $name]
            if {[dict exists $branch unit] && [dict get $branch unit] > 1 && ![dict exists $branch copy]} {
                dict set found xdut.xbias.x${name}f [lrepeat [dict get $branch feed] [dict get $branch unit]]
            }
        }
    }
    return $found
}

# Why a device is not placed in saturation, or "" when it is: every
# diode, which is saturated by its connection and is read from the
# tables at VDS = VGS even where weak inversion leaves VDS under a few
# kT/q; the cascode replica of every high-swing bias branch, which the
# sizer solves in whatever region its drain leaves it; the inner fingers
# of a stack, whose drain is the finger above; and the bypass capacitors
proc op::unplaced {sizes device} {
    set path [dict get $device path]
    if {[dict get $device drain] eq [dict get $device gate]} {
        return diode
    }
    set bias [expr {[dict exists $sizes bias_gen] ? [dict get $sizes bias_gen] : {}}]

    # note the CMFB's degeneration, fingers in series between a pair's
    # sources with the gate on vdd, which work in triode
    if {[regexp {^xdut\.xcmfb\.xg[12]\d+_s\d+$} $path] && [dict get $device gate] eq "vdd"
            && [dict exists $sizes cmfb degeneration stacks]} {
        return "degeneration, in triode"
    }

    # note the high-swing cascode replicas, plain or stacked, and the
    # outer fingers of stacked high-swing replicas, which the sizer reads
    # from their own tables at the node wherever the fingers below leave
    # the outer one
    if {[dict exists $bias order]} {
        foreach name [dict get $bias order] {
            if {![dict exists $bias $name kind] || [dict get $bias $name kind] ni {nhs phs}} {
                continue
            }
            if {[regexp "^xdut\\.xbias\\.x[string tolower $name]c\\d+(_s\\d+)?\$" $path]} {
                return "high-swing cascode"
            }
            if {[regexp "^xdut\\.xbias\\.x[string tolower $name]r(\\d+)_s0\$" $path -> stack]
                    && [dict exists $bias $name class stacks] && [lindex [dict get $bias $name class stacks] $stack] > 1} {
                return "high-swing replica stack"
            }
        }
    }

    # note the bypass capacitors on their line and rail
    if {[dict exists $bias bypass]} {
        dict for {line entry} [dict get $bias bypass] {
            set line [string tolower $line]
            if {![regexp "^xdut\\.xbias\\.xcap${line}\\d+\$" $path] || ![dict exists $entry device]} {
                continue
            }
            set rail [expr {[string match pfet* [dict get $entry device]] ? "vdd" : "vss"}]
            if {[dict get $device model] eq [dict get $entry device] && [dict get $device gate] in [list $line xbias.$line]
                    && [dict get $device drain] eq $rail && [dict get $device source] eq $rail
                    && [dict get $device body] eq $rail} {
                return "bypass capacitor"
            }
        }
    }

    # note the inner fingers of a stack, each drain on the node above
    dict for {stem stacks} [stacked $sizes] {
        if {![string equal -length [string length $stem] $stem $path]
                || ![regexp {^(\d+)_s(\d+)$} [string range $path [string length $stem] end] -> stack finger]} {
            continue
        }
        set stack [scan $stack %d]
        set finger [scan $finger %d]
        if {$finger < 1 || $stack >= [llength $stacks] || $finger >= [lindex $stacks $stack]} {
            continue
        }
        set cell [join [lrange [split $stem .] 1 end-1] .]
        set tag [string range [lindex [split $stem .] end] 1 end]
        set above "$tag${stack}_[expr {$finger - 1}]"
        if {[dict get $device drain] eq [expr {$cell eq "" ? $above : "$cell.$above"}]} {
            return "stack inner finger"
        }
    }
    return ""
}

# Least headroom of the devices placed in saturation, as {spare path}
proc op::least {list} {
    set least {}
    foreach item $list {
        lassign $item spare key count path note
        if {$note eq "" && ($least eq "" || $spare < [lindex $least 0])} {
            set least [list $spare $path]
        }
    }
    if {$least eq ""} {
        error "no device of the block is placed in saturation"
    }
    return $least
}

# Groups placed in saturation that keep less than the margin, as
# {spare path}
proc op::misses {list margin} {
    set misses {}
    foreach item $list {
        lassign $item spare key count path note
        if {$note eq "" && $spare < $margin} {
            lappend misses [list $spare $path]
        }
    }
    return $misses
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

# Current that bias_gen drew from vdd in a run, in A, without the
# reference
proc op::bias_supply {output} {
    variable sense
    if {![regexp -line -nocase "^i\\(v\\.xdut\\.$sense\\)\\s*=\\s*(\\S+)\\s*\$" $output -> value]
            || ![string is double -strict $value]} {
        error "the run printed no current of bias_gen's supply"
    }
    if {$value <= 0} {
        error "the run printed bias_gen's supply current as $value A, which does not flow from vdd"
    }
    return $value
}

# Drain currents of one main group, in A, as drain net -> current: the
# devices of a class of operating::classes, narrowed to some of its gates
# where gates are given. A stacked device counts once, by its outer
# finger, which alone has its drain on the class's drain net. Every drain
# net must hold a device of the group.
proc op::drain_currents {devices values group class {gates {}}} {
    set rule [dict get $operating::classes $class]
    if {$gates eq ""} {
        set gates [dict get $rule gate]
    }
    set sums [dict create]
    foreach drain [dict get $rule drain] {
        dict set sums $drain 0.0
        set count 0
        foreach device $devices {
            if {[dict get $device model] eq [dict get $rule model] && [dict get $device drain] eq $drain
                    && [dict get $device gate] in $gates} {
                dict set sums $drain [expr {[dict get $sums $drain] + abs([dict get $values [dict get $device path] id])}]
                incr count
            }
        }
        if {$count == 0} {
            error "the block has no main $group with its drain on $drain"
        }
    }
    return $sums
}

# Drain currents of the main tail and of both PMOS sources, in A, as
# {tail sources}
proc op::main_current {devices values} {
    set tail [drain_currents $devices $values tail tail]
    set sources [drain_currents $devices $values source source]
    list [dict get $tail tail] [expr {[dict get $sources zp] + [dict get $sources zn]}]
}

# Currents of the main device groups in A: the tail, and each side's
# pair, source, sinks on vsink and sinks on vcmfb, as group -> drain net
# -> current
proc op::groups {devices values} {
    variable groups
    set currents [dict create]
    dict for {group rule} $groups {
        dict set currents $group [drain_currents $devices $values $group {*}$rule]
    }
    return $currents
}

# Copy of the network's cells line that holds both outputs at vcm through
# 0 V sources, whose currents are the output nodes' imbalances
proc op::held {path} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "* both outputs held at vcm\nVholdp outp vcm 0\nVholdn outn vcm 0"
    close $channel
    return $path
}

# Imbalance at each output node that a held run printed, in A, as
# {outp outn}: the current that leaves the node into its holding source,
# positive where the sources give more than the sinks take
proc op::imbalance {output} {
    set values {}
    foreach side {p n} {
        if {![regexp -line -nocase "^i\\(vhold$side\\)\\s*=\\s*(\\S+)\\s*\$" $output -> value]
                || ![string is double -strict $value]} {
            error "the held run printed no current of vhold$side"
        }
        lappend values $value
    }
    return $values
}

# Output nodes whose imbalance is past the sizer's bound, as {node value}
proc op::unbalanced {values bound} {
    if {![string is double -strict $bound] || $bound <= 0} {
        error "the imbalance bound '$bound' is not a current above zero"
    }
    if {[llength $values] != 2} {
        error "an imbalance needs both output nodes, not '$values'"
    }
    set over {}
    foreach node {outp outn} value $values {
        if {![string is double -strict $value]} {
            error "the imbalance at $node is '$value', not a current"
        }
        if {abs($value) > $bound} {
            lappend over [list $node $value]
        }
    }
    return $over
}

# Solve one corner and read it back: the headroom groups, the supply,
# the output common mode, the bias and main currents, and the imbalance
# of each output node from a second run with both outputs held at vcm
proc op::corner {library sizes devices sensed held entry folder} {
    dict with entry {}
    set header [join [list [operating::models $library $process $res $cap] ".temp $temp" ".param vdd=$vdd"] \n]
    set extra [concat [operating::print_lines $devices] \
        {"let output_cm = (v(outp) + v(outn)) / 2" "print output_cm"} [list "print i(v.xdut.$op::sense)"]]
    set deck [operating::deck $op::bench $header \
        [operating::deck_parameters $sizes] [list $sensed $operating::network] $extra]
    set output [operating::run $folder $deck]
    set values [operating::parse $output $devices]
    set bias [expr {[bias_supply $output] + [dict get $sizes bias_gen reference]}]
    lassign [main_current $devices $values] tail sources
    set main [expr {$tail + $sources}]
    set deck [operating::deck $op::bench $header \
        [operating::deck_parameters $sizes] [list $sensed $operating::network $held] \
        [concat [operating::print_lines $devices] {"print i(vholdp)" "print i(vholdn)"}]]
    set held_output [operating::run [file join $folder held] $deck]
    set imbalance [imbalance $held_output]
    dict create list [headroom $sizes $devices $values] supply [supply $output] common [output_cm $output] \
        bias $bias tail $tail sources $sources main $main ratio [expr {$bias / $main}] \
        groups [groups $devices $values] imbalance $imbalance \
        held_groups [groups $devices [operating::parse $held_output $devices]]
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
        set spec [spec::with_corners [spec::read [file join $root signoff boost_ota.limits.toml]] \
            [file join $root signoff boost_ota.toml]]
        set sizes [operating::read_sizes [file join $root design boost_ota.sizes]]
        set margin [op::margin [file join $root sizer targets.tcl]]
        set predicted [op::predictions $root]
        lassign [op::devices $root] devices combined
        set sensed [op::sensed $combined [file join $root build op sensed.spice]]
        set held [op::held [file join $root build op held.spice]]
    } message]} {
        puts stderr "op: $message"
        exit 2
    }
    puts [format "op: %d devices at %d corners, %.0f mV of VDS - Vdsat required" \
        [llength $devices] [dict size [dict get $spec corners]] [expr {$margin * 1e3}]]
    set failed 0
    set summary {}
    dict for {corner entry} [dict get $spec corners] {
        if {[catch {
            set result [op::corner $library $sizes $devices $sensed $held $entry [file join $root build op $corner]]
            set least [op::least [dict get $result list]]
        } message]} {
            puts stderr "op: $corner: $message"
            exit 2
        }
        puts ""
        puts [format "op: %s (%s, %s C, %s V), VDS - Vdsat of every device group, least first" $corner \
            [dict get $entry process] [dict get $entry temp] [dict get $entry vdd]]
        foreach item [dict get $result list] {
            lassign $item spare key count path note
            lassign $key model drain gate source body
            puts [format "  %8.1f mV  %-14s d %-18s g %-14s s %-18s %2d x %s%s" [expr {$spare * 1e3}] $model $drain $gate \
                $source $count $path [expr {$note eq "" ? "" : " ($note)"}]]
        }
        foreach miss [op::misses [dict get $result list] $margin] {
            lassign $miss spare path
            puts [format "op: FAIL %s: %s keeps %.1f mV of VDS - Vdsat, less than the %.0f mV margin" \
                $corner $path [expr {$spare * 1e3}] [expr {$margin * 1e3}]]
            set failed 1
        }
        puts [format "op: %s: bias_gen draws %.2f uA with the %.0f uA reference, the tail %.2f uA and both sources %.2f uA, ratio %.4f" \
            $corner [expr {[dict get $result bias] * 1e6}] [expr {[dict get $sizes bias_gen reference] * 1e6}] \
            [expr {[dict get $result tail] * 1e6}] [expr {[dict get $result sources] * 1e6}] [dict get $result ratio]]
        if {[catch {
            set main [dict get $predicted $corner main]
            foreach key {tail_current pair_current source_current sink_current imbalance imbalance_bound} {
                if {![dict exists $main $key] || ![string is double -strict [dict get $main $key]]} {
                    error "the sizer's corner predictions give no $key at $corner"
                }
            }
        } message]} {
            puts stderr "op: $message"
            exit 2
        }
        set groups [dict get $result groups]
        set sides {}
        foreach {group nets key} {pair {xn xp} pair_current source {zp zn} source_current sink {xp xn} sink_current} {
            set simulated [lmap net $nets {
                expr {$group eq "sink" ? [dict get $groups fixed $net] + [dict get $groups controlled $net] : [dict get $groups $group $net]}
            }]
            lappend sides [format "%s %.2f and %.2f (%.2f)" $group {*}[lmap value $simulated {expr {$value * 1e6}}] \
                [expr {[dict get $main $key] * 1e6}]]
        }
        puts [format "op: %s: main currents in uA against the sizer's: tail %.2f (%.2f), %s; controlled sinks %.2f and %.2f" \
            $corner [expr {[dict get $groups tail tail] * 1e6}] [expr {[dict get $main tail_current] * 1e6}] [join $sides ", "] \
            [expr {[dict get $groups controlled xp] * 1e6}] [expr {[dict get $groups controlled xn] * 1e6}]]
        lassign [dict get $result imbalance] outp outn
        puts [format "op: %s: output nodes held at vcm out of balance by %+.2f uA (outp) and %+.2f uA (outn), the sizer %+.2f uA, bound %.2f uA" \
            $corner [expr {$outp * 1e6}] [expr {$outn * 1e6}] [expr {[dict get $main imbalance] * 1e6}] \
            [expr {[dict get $main imbalance_bound] * 1e6}]]
        foreach over [op::unbalanced [dict get $result imbalance] [dict get $main imbalance_bound]] {
            lassign $over node value
            puts [format "op: FAIL %s: %s is %.2f uA out of balance, the %s high, past the sizer's %.2f uA bound" \
                $corner $node [expr {abs($value) * 1e6}] [expr {$value > 0 ? "sources" : "sinks"}] \
                [expr {[dict get $main imbalance_bound] * 1e6}]]
            set failed 1
        }
        set expected [expr {[dict exists $predicted $corner main supply_ma] ? [dict get $predicted $corner main supply_ma] : "none"}]
        lappend summary [list $corner {*}$least [dict get $result supply] $expected [dict get $result common] \
            [dict get $result bias] [dict get $result main] [dict get $result ratio]]
    }
    puts ""
    puts [format "%-9s %10s %-34s %9s %9s %9s %9s %9s %7s" corner "least mV" "device placed in saturation" \
        "supply mA" predicted "output V" "bias uA" "main uA" ratio]
    foreach row $summary {
        lassign $row corner spare path supply expected common bias main ratio
        if {$expected ne "none"} {
            set expected [format %.3f $expected]
        }
        puts [format "%-9s %10.1f %-34s %9.3f %9s %9.4f %9.2f %9.2f %7.4f" $corner [expr {$spare * 1e3}] $path $supply \
            $expected $common [expr {$bias * 1e6}] [expr {$main * 1e6}] $ratio]
    }
    puts "op: [expr {$failed ? "FAIL" : "PASS"}]"
    exit $failed
}
