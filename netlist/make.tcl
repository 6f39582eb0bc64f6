#!/usr/bin/env tclsh
# Netlist writer

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root design devices.tcl]

set sizes_path [file join $root design boost_ota.sizes]
set out [file join $root netlist]
foreach {option value} $argv {
    switch -- $option {
        -sizes { set sizes_path $value }
        -out { set out $value }
        default {
            puts stderr "usage: make.tcl ?-sizes FILE? ?-out FOLDER?"
            exit 2
        }
    }
}

set header "* Written by netlist/make.tcl from design/boost_ota.sizes; edit that, not this file."

proc write_netlist {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    puts "netlist: wrote [file tail $path]"
}

# Read the sizes file, refusing a missing or garbled one
proc read_sizes {path} {
    if {![file exists $path]} {
        error "$path is missing; make size writes it"
    }
    set sizes {}
    if {[catch {source $path} message] || [catch {dict size $sizes}]} {
        error "$path cannot be read: $message"
    }
    return $sizes
}

# Entry of one device class, checked for a kit device, a length and a
# whole number of fingers
proc device_entry {sizes path args} {
    set label [join $args " "]
    if {![dict exists $sizes {*}$args]} {
        error "$path has no $label entry"
    }
    set entry [dict get $sizes {*}$args]
    if {[catch {dict size $entry}]} {
        error "the $label entry of $path is garbled: '$entry'"
    }
    foreach key {device length} {
        if {![dict exists $entry $key]} {
            error "the $label entry of $path has no $key"
        }
    }
    if {![dict exists $::devices [dict get $entry device]]} {
        error "the $label entry of $path names an unknown device '[dict get $entry device]'"
    }
    set length [dict get $entry length]
    if {![string is double -strict $length] || $length <= 0} {
        error "the $label entry of $path has a garbled length '$length'"
    }
    if {[dict exists $entry stacks] == [dict exists $entry fingers]} {
        error "the $label entry of $path must give either fingers or stacks"
    }
    if {[dict exists $entry stacks]} {
        set stacks [dict get $entry stacks]
        if {[catch {llength $stacks} count] || $count < 1} {
            error "the $label entry of $path has garbled stacks '$stacks'"
        }
        foreach stack $stacks {
            if {![string is integer -strict $stack] || $stack < 1} {
                error "the $label entry of $path has a garbled stack count '$stack'"
            }
        }
        return $entry
    }
    set fingers [dict get $entry fingers]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "the $label entry of $path has a garbled finger count '$fingers'"
    }
    return $entry
}

# Cc of one booster, checked for a positive width and length
proc cc_entry {sizes path name} {
    if {![dict exists $sizes $name cc]} {
        error "$path has no cc entry for $name"
    }
    set entry [dict get $sizes $name cc]
    if {[catch {dict size $entry}] || ![dict exists $entry width] || ![dict exists $entry length]} {
        error "the cc entry of $name in $path is garbled: '$entry'"
    }
    foreach key {width length} {
        set value [dict get $entry $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "the cc entry of $name in $path has a garbled $key '$value'"
        }
    }
    return $entry
}

# Instance lines of one class, one unit finger each, with the source and
# drain areas of the finger that the tables were swept with. A stacked
# class puts each stack's fingers in series from the drain, finger S0
# outermost, with the stack's inner nodes named after it.
proc fingers {prefix entry drain gate source body} {
    set device [dict get $entry device]
    set unit [dict get $::devices $device width]
    set size "w=$unit l=[dict get $entry length] [junction_parameters $unit]"
    set lines {}
    if {![dict exists $entry stacks]} {
        for {set i 0} {$i < [dict get $entry fingers]} {incr i} {
            lappend lines "X$prefix$i $drain $gate $source $body sky130_fd_pr__$device $size"
        }
        return $lines
    }
    set j 0
    foreach count [dict get $entry stacks] {
        set top $drain
        for {set i 0} {$i < $count} {incr i} {
            set bottom [expr {$i == $count - 1 ? $source : "[string tolower $prefix]${j}_$i"}]
            lappend lines "X$prefix${j}_S$i $top $gate $bottom $body sky130_fd_pr__$device $size"
            set top $bottom
        }
        incr j
    }
    return $lines
}

# Booster netlist. booster_p has p-channel inputs, a tail from vdd and
# n-channel folds; booster_n is its mirror image. outp falls when inp
# rises, and drives the cascode whose source is inp.
proc booster_netlist {sizes path name} {
    global header
    foreach role {tail input reference fold cascode load} {
        set $role [device_entry $sizes $path $name $role]
    }
    set cc [cc_entry $sizes $path $name]
    if {$name eq "booster_p"} {
        lassign {vdd vss} rail far
    } else {
        lassign {vss vdd} rail far
    }
    set lines [list "* $name" $header ".subckt $name inp inn outp outn ref vtail vfold vcas vload vdd vss"]
    lappend lines "* tail"
    lappend lines {*}[fingers T $tail tail vtail $rail $rail]
    lappend lines "* inputs and the reference of the common-mode loop"
    lappend lines {*}[fingers IP $input yp inp tail $rail]
    lappend lines {*}[fingers IN $input yn inn tail $rail]
    lappend lines {*}[fingers R $reference $far ref tail $rail]
    lappend lines "* folds"
    lappend lines {*}[fingers FP $fold yp vfold $far $far]
    lappend lines {*}[fingers FN $fold yn vfold $far $far]
    lappend lines "* cascodes"
    lappend lines {*}[fingers CP $cascode outp vcas yp $far]
    lappend lines {*}[fingers CN $cascode outn vcas yn $far]
    lappend lines "* loads"
    lappend lines {*}[fingers LP $load outp vload $rail $rail]
    lappend lines {*}[fingers LN $load outn vload $rail $rail]
    lappend lines "* Cc, top plate on the output"
    set plate "w=[dict get $cc width] l=[dict get $cc length]"
    lappend lines "XCCP outp vss sky130_fd_pr__cap_mim_m3_1 $plate" "XCCN outn vss sky130_fd_pr__cap_mim_m3_1 $plate"
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

# Feed or sink entry of a bias branch: count fingers of a master, each a
# stack of unit fingers where the branch gives a unit (a sink is passed
# without it, so that it is plain fingers)
proc feed_entry {master branch count} {
    set unit [expr {[dict exists $branch unit] ? [dict get $branch unit] : 1}]
    if {![string is integer -strict $unit] || $unit < 1} {
        error "a bias_gen branch has a garbled feed unit '$unit'"
    }
    if {$unit > 1} {
        return [dict create device [dict get $master device] length [dict get $master length] stacks [lrepeat $count $unit]]
    }
    dict create device [dict get $master device] length [dict get $master length] fingers $count
}

# Net of a bias branch's gate or node: the branch's own name where it is
# the one that leaves the cell
proc bias_net {name part} {
    set exported [dict create refp node refn node bp_cas gate bn_cas gate]
    set export [expr {[dict exists $exported $name] ? [dict get $exported $name] : "gate"}]
    expr {$part eq $export ? $name : "${name}_$part"}
}

# High-swing cascode bias: the master diode sinks the reference current at
# ibias, the PMOS master is fed from it, and each branch is a replica of
# the device it biases, fed by a mirror of one master
proc bias_netlist {sizes path} {
    global header
    if {![dict exists $sizes bias_gen]} {
        error "$path has no bias_gen entry"
    }
    set bias [dict get $sizes bias_gen]
    set master [device_entry $sizes $path bias_gen master]
    set pmaster [device_entry $sizes $path bias_gen pmaster]
    set nfeed [dict create device [dict get $master device] length [dict get $master length]]
    set pfeed [dict create device [dict get $pmaster device] length [dict get $pmaster length]]
    set ports {ibias vtail vsink vsrc refp refn bp_tail bp_fold bp_cas bp_load bn_tail bn_fold bn_cas bn_load bc_sink vdd vss}
    set lines [list "* bias_gen" $header ".subckt bias_gen [join $ports]" "* masters"]
    lappend lines {*}[fingers M $master ibias ibias vss vss]
    lappend lines {*}[fingers PM $pmaster pgate pgate vdd vdd]
    lappend lines {*}[fingers PF [feed_entry $master $pmaster [dict get $pmaster feed]] pgate ibias vss vss]
    foreach name [dict get $bias order] {
        device_entry $sizes $path bias_gen $name class
        set branch [dict get $bias $name]
        set kind [dict get $branch kind]
        set p [string match p* $kind]
        set rail [expr {$p ? "vdd" : "vss"}]
        set far [expr {$p ? "vss" : "vdd"}]
        set tag [string toupper $name]
        lappend lines "* $name"
        switch -- $kind {
            pdiode - ndiode {
                set net [bias_net $name gate]
                lappend lines {*}[fingers ${tag}D [device_entry $sizes $path bias_gen $name class] $net $net $rail $rail]
                lappend lines {*}[fingers ${tag}F [feed_entry [expr {$p ? $nfeed : $pfeed}] $branch [dict get $branch feed]] \
                    $net [expr {$p ? "ibias" : "pgate"}] $far $far]
            }
            ncas - pcas {
                set gate [bias_net $name gate]
                set node [bias_net $name node]
                set input [bias_net [dict get $branch input] gate]
                lappend lines {*}[fingers ${tag}R [device_entry $sizes $path bias_gen $name class] $gate $gate $node $rail]
                lappend lines {*}[fingers ${tag}W [device_entry $sizes $path bias_gen $name follower] $far $input $node \
                    [expr {$p ? $node : $rail}]]
                lappend lines {*}[fingers ${tag}F [feed_entry [expr {$p ? $nfeed : $pfeed}] $branch [dict get $branch feed]] \
                    $gate [expr {$p ? "ibias" : "pgate"}] $far $far]
                lappend lines {*}[fingers ${tag}S [feed_entry [expr {$p ? $pfeed : $nfeed}] [dict remove $branch unit] [dict get $branch sink]] \
                    $node [expr {$p ? "pgate" : "ibias"}] $rail $rail]
            }
            nhs - phs {
                set gate [bias_net $name gate]
                set drain [bias_net $name node]
                set cascode_gate [bias_net [dict get $branch cascode_gate] gate]
                lappend lines {*}[fingers ${tag}R [device_entry $sizes $path bias_gen $name class] $drain $gate $rail $rail]
                lappend lines {*}[fingers ${tag}C [device_entry $sizes $path bias_gen $name cascode] $gate $cascode_gate $drain $rail]
                if {[dict exists $branch copy]} {
                    set copy [dict get $branch copy]
                    if {[catch {dict get $copy line} line] || $line ni [dict get $bias order] || ![dict exists $copy class]} {
                        error "the bias_gen branch $name of $path has a garbled copy '$copy'"
                    }
                    lappend lines {*}[fingers ${tag}F [device_entry $sizes $path bias_gen $name copy class] \
                        $gate [bias_net $line gate] $far $far]
                } else {
                    lappend lines {*}[fingers ${tag}F [feed_entry [expr {$p ? $nfeed : $pfeed}] $branch [dict get $branch feed]] \
                        $gate [expr {$p ? "ibias" : "pgate"}] $far $far]
                }
            }
            default {
                error "the bias_gen branch $name of $path has an unknown kind '$kind'"
            }
        }
    }
    if {[dict exists $bias bypass]} {
        lappend lines "* bypass capacitors, each line to its own rail"
        dict for {line entry} [dict get $bias bypass] {
            set entry [device_entry $sizes $path bias_gen bypass $line]
            set rail [expr {[string match pfet* [dict get $entry device]] ? "vdd" : "vss"}]
            lappend lines {*}[fingers CAP[string toupper $line] $entry $rail $line $rail $rail]
        }
    }
    lappend lines ".ends bias_gen"
    return "[join $lines \n]\n"
}

# CMFB: native followers on both outputs and on vcm, two native pairs that
# compare each output's follower with vcm's on PMOS diode loads, and an
# NMOS diode whose gate, vcmfb, drives the controlled sink fingers. The
# diode takes a standing current, the A load's mirror and, through an NMOS
# return mirror, less the B load's.
proc cmfb_netlist {sizes path} {
    global header
    foreach role {follower follower_sink pair tail_sink degeneration load mirror diode returned standing_tail standing_source} {
        set $role [device_entry $sizes $path cmfb $role]
    }
    if {[dict get $tail_sink fingers] % 2} {
        error "the CMFB's tail_sink entry of $path has an odd finger count, which cannot split between a pair's sources"
    }
    set half_tail [dict replace $tail_sink fingers [expr {[dict get $tail_sink fingers] / 2}]]
    set lines [list "* cmfb" $header ".subckt cmfb outp outn vcm vcmfb bc_sink vtail vsrc vdd vss" "* followers and their sinks"]
    foreach side {p n r} gate {outp outn vcm} {
        lappend lines {*}[fingers F[string toupper $side] $follower vdd $gate f$side vss]
        lappend lines {*}[fingers S[string toupper $side] $follower_sink f$side bc_sink vss vss]
    }
    lappend lines "* sense pairs on the A and B loads, each degenerated between its sources"
    foreach index {1 2} input {fp fn} {
        lappend lines {*}[fingers P${index}A $pair a $input t${index}a vss]
        lappend lines {*}[fingers P${index}B $pair b fr t${index}b vss]
        lappend lines {*}[fingers T${index}A $half_tail t${index}a bc_sink vss vss]
        lappend lines {*}[fingers T${index}B $half_tail t${index}b bc_sink vss vss]
        lappend lines {*}[fingers G$index $degeneration t${index}a vdd t${index}b vss]
    }
    lappend lines {*}[fingers LA $load a a vdd vdd] {*}[fingers LB $load b b vdd vdd]
    lappend lines "* A into the diode that drives the controlled sinks, B out of it"
    lappend lines {*}[fingers MA $mirror vcmfb a vdd vdd] {*}[fingers D $diode vcmfb vcmfb vss vss]
    lappend lines {*}[fingers MB $mirror m b vdd vdd] {*}[fingers DM $returned m m vss vss] {*}[fingers RM $returned vcmfb m vss vss]
    lappend lines "* standing current from copies of the main tail and a source"
    lappend lines {*}[fingers ST $standing_tail vcmfb vtail vdd vdd] {*}[fingers SS $standing_source vcmfb vsrc vdd vdd]
    lappend lines ".ends cmfb"
    return "[join $lines \n]\n"
}

# The whole block: the input pair, both boosters, the bias, the CMFB and
# the main devices, one instance a unit finger. The pair's drain dp, on
# inp's side, is the folding node under outn.
proc block_netlist {sizes path} {
    global header
    foreach class {tail sink ncas pcas source} {
        set $class [device_entry $sizes $path $class]
    }
    if {![dict exists $sink control] || ![string is integer -strict [dict get $sink control]]
            || [dict get $sink control] < 1 || [dict get $sink control] >= [dict get $sink fingers]} {
        error "the sink entry of $path has no valid control finger count"
    }
    set control [dict get $sink control]
    set fixed [dict replace $sink fingers [expr {[dict get $sink fingers] - $control}]]
    set controlled [dict replace $sink fingers $control]
    set lines [list "* boost_ota" $header ".subckt boost_ota vdd vss inp inn outp outn vcm ibias"]
    lappend lines "Xbias ibias vtail vsink vsrc refp refn bp_tail bp_fold bp_cas bp_load bn_tail bn_fold bn_cas bn_load bc_sink vdd vss bias_gen"
    lappend lines "Xcmfb outp outn vcm vcmfb bc_sink vtail vsrc vdd vss cmfb"
    lappend lines "Xpair inp inn xn xp tail vdd vss input_pair"
    lappend lines "Xbooster_p xp xn gp gn refp bp_tail bp_fold bp_cas bp_load vdd vss booster_p"
    lappend lines "Xbooster_n zp zn hp hn refn bn_tail bn_fold bn_cas bn_load vdd vss booster_n"
    lappend lines "* tail"
    lappend lines {*}[fingers T $tail tail vtail vdd vdd]
    foreach side {p n} {
        set up [string toupper $side]
        lappend lines "* output $side branch"
        lappend lines {*}[fingers S$up $fixed x$side vsink vss vss]
        lappend lines {*}[fingers K$up $controlled x$side vcmfb vss vss]
        lappend lines {*}[fingers N$up $ncas out$side g$side x$side vss]
        lappend lines {*}[fingers P$up $pcas out$side h$side z$side vdd]
        lappend lines {*}[fingers U$up $source z$side vsrc vdd vdd]
    }
    lappend lines ".ends boost_ota"
    return "[join $lines \n]\n"
}

# One class of main devices as a four-terminal cell, for benches that load
# a block with the main amplifier's own devices
proc class_netlist {sizes path names} {
    global header
    set lines [list "* main amplifier device classes" $header]
    foreach name $names {
        set entry [device_entry $sizes $path $name]
        lappend lines ".subckt main_$name d g s b" {*}[fingers M $entry d g s b] ".ends main_$name"
    }
    return "[join $lines \n]\n"
}

if {[catch {
    set sizes [read_sizes $sizes_path]
    set pair [device_entry $sizes $sizes_path pair]
    set finger_width [dict get $devices pfet_01v8_lvt width]
    set finger_length [dict get $pair length]
    set fingers_per_side [dict get $pair fingers]

    # Input pair, one instance a finger. Dummies are left out, because LVS
    # drops them as shorted devices.
    set lines [list "* input_pair" $header ".subckt input_pair inp inn dp dn tail vdd vss"]
    set device sky130_fd_pr__pfet_01v8_lvt
    set size "w=$finger_width l=$finger_length [junction_parameters $finger_width]"
    for {set i 0} {$i < $fingers_per_side} {incr i} {
        lappend lines "XA$i dp inp tail vdd $device $size"
    }
    for {set i 0} {$i < $fingers_per_side} {incr i} {
        lappend lines "XB$i dn inn tail vdd $device $size"
    }
    lappend lines ".ends input_pair"
    set texts [dict create input_pair.spice "[join $lines \n]\n"]

    # Guard segments carry one net and no device
    foreach {kind net} {n vdd p vss} {
        set lines [list "* guard_segment_$kind" $header ".subckt guard_segment_$kind $net" ".ends guard_segment_$kind"]
        dict set texts guard_segment_$kind.spice "[join $lines \n]\n"
    }

    # Boosters and the main device classes
    foreach name {booster_p booster_n} {
        dict set texts $name.spice [booster_netlist $sizes $sizes_path $name]
    }
    dict set texts main_devices.spice [class_netlist $sizes $sizes_path {pair sink ncas pcas source}]
    dict set texts bias_gen.spice [bias_netlist $sizes $sizes_path]
    dict set texts cmfb.spice [cmfb_netlist $sizes $sizes_path]
    dict set texts boost_ota.spice [block_netlist $sizes $sizes_path]
} message]} {
    puts stderr "netlist: $message"
    exit 1
}

# Write only once every netlist is typed, so a refused entry leaves none
file mkdir $out
dict for {name text} $texts {
    write_netlist [file join $out $name] $text
}
