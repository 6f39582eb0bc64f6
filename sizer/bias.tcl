# High-swing cascode bias

namespace eval bias {
    variable cache [dict create]
    variable chosen [dict create]
    variable last [dict create]
    variable processes {tt ss ff sf fs}
    variable temperatures {-40 27 85}
}

# Class dict of a bias device
proc bias::device {device length fingers {name bias}} {
    set width [expr {$fingers * [dict get $::devices $device width]}]
    dict create device $device length $length fingers $fingers width $width name $name
}

# Class dict of a replica drawn as parallel stacks of unit fingers in
# series, a count of 1 being a plain finger
proc bias::stacked {device length stacks {name bias}} {
    set stacks [lsort -integer $stacks]
    set fingers [tcl::mathop::+ {*}$stacks]
    dict create device $device length $length stacks $stacks fingers $fingers \
        width [expr {[llength $stacks] * [dict get $::devices $device width]}] name $name
}

# A class with another finger count
proc bias::with_fingers {class fingers} {
    dict replace $class fingers $fingers width [expr {$fingers * [dict get $::devices [dict get $class device] width]}]
}

# Sizes-file text of a class: its plain fingers or its stacks
proc bias::class_text {class} {
    set text "device [dict get $class device] length [dict get $class length]"
    if {[dict exists $class stacks]} {
        return "$text stacks {[dict get $class stacks]}"
    }
    return "$text fingers [dict get $class fingers]"
}

# Stack counts of a class and how many of each, plain fingers as count 1
proc bias::parts {class} {
    if {![dict exists $class stacks]} {
        return [list 1 [dict get $class fingers]]
    }
    set parts [dict create]
    foreach count [dict get $class stacks] {
        dict incr parts $count
    }
    return $parts
}

# Logarithm of the current of one unit finger or one stack
proc bias::part_log {kit class corner count vgs vds vsb} {
    set device [dict get $class device]
    set process [dict get $corner process]
    set temp [dict get $corner temp]
    set length [dict get $class length]
    if {$count == 1} {
        return [expr {[gmid::current_log $kit $device $process $temp $length $vgs $vds $vsb] \
            + log([dict get $::devices $device width])}]
    }
    gmid::stack_current_log $kit $device $process $temp $length $count $vgs $vds $vsb
}

# Refuse a point that a device or its stacks have no table for
proc bias::check_class {kit class corner vds} {
    if {$vds <= 0} {
        error [format "the %s has no headroom at %s: VDS = %.3f V" [dict get $class name] [dict get $corner name] $vds]
    }
    gmid::check_point $kit [dict get $class device] [dict get $corner process] [dict get $corner temp] [dict get $class length]
}

# Gate voltage of a device at a current, from the current column alone.
# A class of mixed stacks is solved on the sum of its parts, by a secant
# on the logarithm of the current inside a bracket that only narrows.
proc bias::vgs_at {kit class corner current vds vsb} {
    check_class $kit $class $corner $vds
    set vsb [expr {max($vsb, 0.0)}]
    set parts [parts $class]
    if {[dict size $parts] == 1} {
        lassign $parts count many
        if {$count == 1} {
            return [gmid::solve_vgs $kit [dict get $class device] [dict get $corner process] [dict get $corner temp] \
                [dict get $class length] $vds $vsb id_w [expr {$current / ($many * [dict get $::devices [dict get $class device] width])}]]
        }
        return [gmid::stack_solve_vgs $kit [dict get $class device] [dict get $corner process] [dict get $corner temp] \
            [dict get $class length] $count $vds [expr {double($current) / $many}] $vsb]
    }
    set goal [expr {log($current)}]
    set low 0.0
    set high 1.5
    set low_value [expr {log([id_at $kit $class $corner $low $vds $vsb])}]
    set high_value [expr {log([id_at $kit $class $corner $high $vds $vsb])}]
    if {$goal < $low_value || $goal > $high_value} {
        error [format "the %s cannot carry %.4g A at %s within the tables' gate voltages" \
            [dict get $class name] $current [dict get $corner name]]
    }
    for {set pass 0} {$pass < 60} {incr pass} {
        set vgs [expr {$low + ($goal - $low_value) * ($high - $low) / ($high_value - $low_value)}]
        set vgs [expr {min(max($vgs, $low + 0.02 * ($high - $low)), $high - 0.02 * ($high - $low))}]
        set value [expr {log([id_at $kit $class $corner $vgs $vds $vsb])}]
        if {abs($value - $goal) < 1e-7 || $high - $low < 1e-7} {
            return $vgs
        }
        if {$value < $goal} {
            set low $vgs
            set low_value $value
        } else {
            set high $vgs
            set high_value $value
        }
    }
    error "the gate voltage of the [dict get $class name] did not settle at [dict get $corner name]"
}

# Current of a device at a gate voltage, from the current column alone
proc bias::id_at {kit class corner vgs vds vsb} {
    check_class $kit $class $corner $vds
    set vsb [expr {max($vsb, 0.0)}]
    set total 0.0
    dict for {count many} [parts $class] {
        set total [expr {$total + $many * exp([part_log $kit $class $corner $count $vgs $vds $vsb])}]
    }
    return $total
}

# Small-signal figures of a device at a gate voltage: current, gm, gds
# and the gate capacitance, summed over its parts
proc bias::point_at {kit class corner vgs vds vsb} {
    check_class $kit $class $corner $vds
    set vsb [expr {max($vsb, 0.0)}]
    set device [dict get $class device]
    set process [dict get $corner process]
    set temp [dict get $corner temp]
    set length [dict get $class length]
    set unit [dict get $::devices $device width]
    set sums [dict create current 0.0 gm 0.0 gds 0.0 cgg 0.0 cgd 0.0]
    dict for {count many} [parts $class] {
        if {$count == 1} {
            set point [ota::absolute [gmid::lookup $kit $device $process $temp $length $vds $vsb vgs $vgs dc] $unit]
        } else {
            set point [gmid::stack_lookup $kit $device $process $temp $length $count $vds vgs $vgs $vsb]
            dict set point current [dict get $point id]
        }
        foreach key {current gm gds cgg cgd} {
            dict set sums $key [expr {[dict get $sums $key] + $many * [dict get $point $key]}]
        }
    }
    return $sums
}

# Gate voltage of a diode-connected device at a current, VDS = VGS
proc bias::diode {kit class corner current {vsb 0.0} {vgs 0.5}} {
    for {set pass 0} {$pass < 30} {incr pass} {
        set next [vgs_at $kit $class $corner $current [expr {max($vgs, 0.01)}] $vsb]
        if {abs($next - $vgs) < 1e-5} {
            return [dict create vgs $next]
        }
        set vgs $next
    }
    error "the diode [dict get $class name] did not settle at [dict get $corner name]"
}

# Current of a mirror output at a gate voltage and its own VDS
proc bias::feed {kit class corner gate vds} {
    id_at $kit $class $corner $gate $vds 0.0
}

# Feed devices: NMOS mirrors of the master, which sink current, and PMOS
# mirrors of the PMOS master, which source it. A feed of unit k is made
# of stacks of k master fingers, which carry about a kth of a finger.
proc bias::nfeed {sizes fingers {name "n feed"} {unit 1}} {
    set master [dict get $sizes master]
    if {$unit > 1} {
        return [stacked [dict get $master device] [dict get $master length] [lrepeat $fingers $unit] $name]
    }
    device [dict get $master device] [dict get $master length] $fingers $name
}
proc bias::pfeed {sizes fingers {name "p feed"} {unit 1}} {
    set master [dict get $sizes pmaster]
    if {$unit > 1} {
        return [stacked [dict get $master device] [dict get $master length] [lrepeat $fingers $unit] $name]
    }
    device [dict get $master device] [dict get $master length] $fingers $name
}

# Stack count of each finger of the PMOS master's feed, 1 where the sizes
# give none
proc bias::master_unit {sizes} {
    expr {[dict exists $sizes pmaster unit] ? [dict get $sizes pmaster unit] : 1}
}

# Master gate voltages: the diode that sinks the reference current, and the
# PMOS master fed from it, as VGS and VSG
proc bias::masters {kit sizes corner} {
    set vdd [dict get $corner vdd]
    set master [dict replace [dict get $sizes master] name master]
    set ngate [dict get [diode $kit $master $corner [dict get $sizes reference]] vgs]
    set pmaster [dict replace [dict get $sizes pmaster] name pmaster]
    set pfeed [nfeed $sizes [dict get $sizes pmaster feed] "pmaster feed" [master_unit $sizes]]
    set vsg 0.5
    for {set pass 0} {$pass < 30} {incr pass} {
        set current [feed $kit $pfeed $corner $ngate [expr {$vdd - $vsg}]]
        set next [dict get [diode $kit $pmaster $corner $current] vgs]
        if {abs($next - $vsg) < 1e-6} {
            break
        }
        set vsg $next
    }
    list $ngate $vsg $current
}

# Feed of a branch whose devices sit on rail side: an n branch (NMOS
# devices on vss) is fed from vdd by a PMOS mirror, a p branch by an NMOS
# mirror to vss. A feed finger is a stack of the branch's unit of master
# fingers; a cascode-gate branch's sink is plain fingers.
proc bias::feeder {sizes branch key side ngate vsg} {
    set fingers [dict get $branch $key]
    set name "[dict get $branch name] $key"
    set unit [expr {$key ne "sink" && [dict exists $branch unit] ? [dict get $branch unit] : 1}]
    if {$side eq "n"} {
        list [pfeed $sizes $fingers $name $unit] $vsg
    } else {
        list [nfeed $sizes $fingers $name $unit] $ngate
    }
}

# Side of a branch: n for NMOS devices, p for PMOS
proc bias::side {branch} {
    expr {[string match "n*" [dict get $branch kind]] ? "n" : "p"}
}

# A diode branch: a replica diode on its rail, fed by a mirror. Voltages
# are from the branch's own rail.
proc bias::diode_branch {kit sizes branch corner ngate vsg} {
    set vdd [dict get $corner vdd]
    set class [dict replace [dict get $branch class] name "[dict get $branch name] replica"]
    lassign [feeder $sizes $branch feed [side $branch] $ngate $vsg] feeder gate
    set vgs 0.5
    for {set pass 0} {$pass < 30} {incr pass} {
        set current [feed $kit $feeder $corner $gate [expr {$vdd - $vgs}]]
        set point [diode $kit $class $corner $current]
        if {abs([dict get $point vgs] - $vgs) < 1e-6} {
            break
        }
        set vgs [dict get $point vgs]
    }
    dict create gate [dict get $point vgs] current $current
}

# A cascode-gate branch. A follower, its gate on the gate of a current
# source, sets a node one VGS below it, which is at least the source's
# vdsat and the margin from the rail at every corner. A diode-connected
# cascode replica stands on that node and gives the cascode gate. The
# follower's sink carries the replica's feed and the follower's own
# current. A PMOS follower has its n-well on its source.
proc bias::cascode_branch {kit sizes branch corner input ngate vsg {start {}}} {
    set vdd [dict get $corner vdd]
    set n [expr {[side $branch] eq "n"}]
    set replica [dict replace [dict get $branch class] name "[dict get $branch name] replica"]
    set follower [dict replace [dict get $branch follower] name "[dict get $branch name] follower"]
    lassign [feeder $sizes $branch feed [side $branch] $ngate $vsg] top top_gate
    lassign [feeder $sizes $branch sink [expr {$n ? "p" : "n"}] $ngate $vsg] bottom bottom_gate

    # The node is found by halving: with the node too high the follower
    # needs more VGS than the gate leaves it, with the node too low less,
    # and with the node so low that the sink passes no more than the
    # replica's current, the replica lifts it.
    set low 0.01
    set high [expr {$input - 0.01}]
    set gate [expr {$start ne "" ? [lindex $start 1] : $input + 0.2}]
    if {$high <= $low} {
        error [format "%s has no room at %s: the gate it follows sits %.3f V from the rail" \
            [dict get $branch name] [dict get $corner name] $input]
    }
    if {$start ne "" && [lindex $start 0] - 0.01 > $low && [lindex $start 0] + 0.01 < $high} {
        set low [expr {[lindex $start 0] - 0.01}]
        set high [expr {[lindex $start 0] + 0.01}]
    } else {
        set start {}
    }
    set node [expr {($low + $high) / 2}]
    set replica_current 0.0
    set sink_current 0.0
    set vgs_replica [expr {$gate - $node}]
    for {set i 0} {$i < 40 && $high - $low > 1e-5} {incr i} {
        set node [expr {($low + $high) / 2}]
        for {set pass 0} {$pass < 20} {incr pass} {
            set replica_current [feed $kit $top $corner $top_gate [expr {max($vdd - $gate, 0.01)}]]
            set vgs_replica [dict get [diode $kit $replica $corner $replica_current $node $vgs_replica] vgs]
            set next [expr {$node + $vgs_replica}]
            if {abs($next - $gate) < 1e-5} {
                break
            }
            set gate $next
        }
        set sink_current [feed $kit $bottom $corner $bottom_gate $node]
        set follower_current [expr {$sink_current - $replica_current}]
        if {$follower_current <= 0} {
            set low $node
            continue
        }
        set vgs [vgs_at $kit $follower $corner $follower_current [expr {$vdd - $node}] [expr {$n ? $node : 0.0}]]
        if {$input - $node > $vgs} {
            set low $node
        } else {
            set high $node
        }
    }
    if {$start ne "" && (abs($node - [lindex $start 0] - 0.01) < 1e-4 || abs($node - [lindex $start 0] + 0.01) < 1e-4)} {
        return [cascode_branch $kit $sizes $branch $corner $input $ngate $vsg]
    }
    if {$sink_current - $replica_current <= 0 || $node <= 0.011} {
        error [format "%s has no follower current at %s: the sink takes %.2f uA and the replica %.2f uA" \
            [dict get $branch name] [dict get $corner name] [expr {$sink_current * 1e6}] [expr {$replica_current * 1e6}]]
    }
    dict create node $node gate $gate current $sink_current follower [expr {$sink_current - $replica_current}]
}

# A high-swing branch: a replica of a current source at its density, held
# at the source's own drain voltage by a cascode replica whose gate comes
# from the matching cascode-gate branch. The replica's gate is tied to the
# cascode replica's drain, where the feed enters.
proc bias::swing_branch {kit sizes branch corner cascode_gate ngate vsg {start {}} {copy_gate {}}} {
    set vdd [dict get $corner vdd]
    set replica [dict replace [dict get $branch class] name "[dict get $branch name] replica"]
    set cascode [dict replace [dict get $branch cascode] name "[dict get $branch name] cascode"]
    lassign [feeder $sizes $branch feed [side $branch] $ngate $vsg] feeder gate_of_feed
    if {[dict exists $branch copy]} {
        set feeder [dict replace [dict get $branch copy class] name "[dict get $branch name] copy"]
        set gate_of_feed $copy_gate
    }

    # The drain is found by halving: at a drain too high the cascode
    # replica passes less than the feed gives, at one too low more.
    set low 0.01
    set high [expr {$cascode_gate - 0.02}]
    if {$high <= $low} {
        error [format "%s has no drain voltage at %s: its cascode gate sits %.3f V from the rail" \
            [dict get $branch name] [dict get $corner name] $cascode_gate]
    }
    set gate 0.6
    if {$start ne ""} {
        lassign $start gate previous
        if {$previous - 0.01 > $low && $previous + 0.01 < $high} {
            set low [expr {$previous - 0.01}]
            set high [expr {$previous + 0.01}]
        } else {
            set start {}
        }
    }
    for {set i 0} {$i < 40} {incr i} {
        set drain [expr {($low + $high) / 2}]
        for {set pass 0} {$pass < 20} {incr pass} {
            set current [feed $kit $feeder $corner $gate_of_feed [expr {$vdd - $gate}]]
            if {[catch {vgs_at $kit $replica $corner $current $drain 0.0} next]} {
                set bottom {}
                break
            }
            set bottom $next
            if {abs($next - $gate) < 1e-5} {
                break
            }
            set gate $next
        }
        if {$bottom eq ""} {
            set low $drain
            continue
        }
        set passed [id_at $kit $cascode $corner [expr {$cascode_gate - $drain}] [expr {max($gate - $drain, 0.01)}] $drain]
        if {$passed > $current} {
            set low $drain
        } else {
            set high $drain
        }
        if {$high - $low < 1e-5} {
            break
        }
    }
    if {$start ne "" && (abs($drain - [lindex $start 1] - 0.01) < 1e-4 || abs($drain - [lindex $start 1] + 0.01) < 1e-4)} {
        return [swing_branch $kit $sizes $branch $corner $cascode_gate $ngate $vsg {} $copy_gate]
    }
    if {$drain <= 0.011} {
        error [format "%s has no drain voltage at %s: its cascode replica leaves %.3f V" \
            [dict get $branch name] [dict get $corner name] $drain]
    }
    dict create gate $gate drain $drain current $current
}

# Every bias voltage and branch current at one corner. Voltages are from
# each branch's own rail; real holds them from vss. A high-swing branch
# and the cascode-gate branch that feeds it depend on each other, so the
# whole list is solved again until nothing moves, halfway each time after
# the first passes.
proc bias::voltages {kit sizes corner} {
    variable cache
    variable last
    set key [list $sizes [dict get $corner process] [dict get $corner temp] [dict get $corner vdd]]
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }

    # Start from the last solution of the same bias at another corner, and
    # from the defaults where that start leads a branch to no solution
    set result {}
    if {[info exists last] && [dict exists $last $sizes]} {
        if {[catch {solve $kit $sizes $corner [dict get $last $sizes]} result]} {
            set result {}
        }
    }
    if {$result eq ""} {
        set result [solve $kit $sizes $corner {}]
    }
    dict set cache $key $result
    dict set last $sizes [dict get $result values]
    return $result
}

# Solve every branch of the bias at one corner from a start
proc bias::solve {kit sizes corner start} {
    set vdd [dict get $corner vdd]
    lassign [masters $kit $sizes $corner] ngate vsg pmaster_current
    set warm [expr {$start ne ""}]
    if {$warm} {
        set values $start
    } else {
        set values [dict create]
        dict for {name branch} [dict get $sizes branches] {
            dict set values $name 0.6
            dict set values ${name}_node 0.25
        }
    }
    dict set values ngate $ngate
    dict set values pgate $vsg
    set currents [dict create]
    set followers [dict create]
    for {set pass 0} {$pass < 60} {incr pass} {
        set moved 0.0
        set unsettled 0
        foreach name [dict get $sizes order] {
            set branch [dict replace [dict get $sizes branches $name] name $name]
            switch -- [dict get $branch kind] {
                pdiode - ndiode {
                    set result [diode_branch $kit $sizes $branch $corner $ngate $vsg]
                    set gate [dict get $result gate]
                    set node [dict get $values ${name}_node]
                }
                ncas - pcas {
                    # The line that the follower follows may still hold the
                    # value of another corner in the first passes, where a
                    # follower can find no current; the branch then keeps
                    # its values until that line has moved. The same holds
                    # for a high-swing branch and its cascode gate below.
                    set input [dict get $values [dict get $branch input]]
                    set start [expr {$pass > 0 || $warm ? [list [dict get $values ${name}_node] [dict get $values $name]] : ""}]
                    if {[catch {cascode_branch $kit $sizes $branch $corner $input $ngate $vsg $start} result]} {
                        if {$pass >= 5} {
                            error $result
                        }
                        set result [dict create gate [dict get $values $name] node [dict get $values ${name}_node] \
                            current [expr {[dict exists $currents $name] ? [dict get $currents $name] : 0.0}] follower 0.0]
                        set unsettled 1
                    }
                    set gate [dict get $result gate]
                    set node [dict get $result node]
                }
                nhs - phs {
                    set cascode_gate [dict get $values [dict get $branch cascode_gate]]
                    if {[dict exists $branch cascode_side] && [dict get $branch cascode_side] ne [side $branch]} {
                        set cascode_gate [expr {$vdd - $cascode_gate}]
                    }
                    set start [expr {$pass > 0 || $warm ? [list [dict get $values $name] [dict get $values ${name}_node]] : ""}]
                    set copy_gate [expr {[dict exists $branch copy] ? [dict get $values [dict get $branch copy line]] : ""}]
                    if {[catch {swing_branch $kit $sizes $branch $corner $cascode_gate $ngate $vsg $start $copy_gate} result]} {
                        if {$pass >= 5} {
                            error $result
                        }
                        set result [dict create gate [dict get $values $name] drain [dict get $values ${name}_node] \
                            current [expr {[dict exists $currents $name] ? [dict get $currents $name] : 0.0}]]
                        set unsettled 1
                    }
                    set gate [dict get $result gate]
                    set node [dict get $result drain]
                }
                default {
                    error "unknown bias branch kind [dict get $branch kind]"
                }
            }
            set moved [expr {max($moved, abs($gate - [dict get $values $name]), abs($node - [dict get $values ${name}_node]))}]
            if {$pass > 5} {
                set gate [expr {([dict get $values $name] + $gate) / 2}]
                set node [expr {([dict get $values ${name}_node] + $node) / 2}]
            }
            dict set values $name $gate
            dict set values ${name}_node $node
            dict set currents $name [dict get $result current]
            if {[dict exists $result follower]} {
                dict set followers $name [dict get $result follower]
            }
        }
        if {$moved < 1e-4 && !$unsettled} {
            break
        }
        if {$pass == 59} {
            error "the bias did not settle at [dict get $corner name]"
        }
    }

    # voltages from vss, and the current that the bias draws
    set real [dict create ibias $ngate pmaster [expr {$vdd - $vsg}]]
    dict for {name branch} [dict get $sizes branches] {
        set p [expr {[side $branch] eq "p"}]
        dict set real $name [expr {$p ? $vdd - [dict get $values $name] : [dict get $values $name]}]
        dict set real ${name}_node [expr {$p ? $vdd - [dict get $values ${name}_node] : [dict get $values ${name}_node]}]
    }
    set total [expr {[dict get $sizes reference] + $pmaster_current}]
    dict for {name current} $currents {
        set total [expr {$total + $current}]
    }
    dict create values $values currents $currents real $real total $total pmaster_current $pmaster_current \
        followers $followers
}

# Current that a device carries with its gate on a bias output, at its own
# drain voltage
proc bias::delivered {kit sizes name target corner} {
    set vgs [dict get [voltages $kit $sizes $corner] values $name]
    dict get [booster::point $kit [dict replace $target name $name] $corner vgs $vgs \
        [dict get $target vds] [dict get $target vsb]] current
}

# Crossings of process and temperature at the lowest supply
proc bias::crossings {} {
    variable processes
    variable temperatures
    set list {}
    foreach process $processes {
        foreach temp $temperatures {
            lappend list [dict create name "$process $temp C" process $process temp $temp vdd 1.3 cap typical res typical]
        }
    }
    return $list
}

# Stack counts swept for a device and length at a body bias, none where
# the tables hold no stacks there
proc bias::stack_counts {device length vsb} {
    if {![dict exists $::stacks $device]} {
        return {}
    }
    dict for {swept entry} [dict get $::stacks $device] {
        set biases [dict get $entry body_biases]
        if {abs($swept - $length) < 1e-9 && $vsb >= [lindex $biases 0] - 1e-9 && $vsb <= [lindex $biases end] + 1e-9} {
            return [dict get $entry counts]
        }
    }
    return {}
}

# Stack sets that a replica may use: up to three parts, each a plain
# finger or a stack of a swept count
proc bias::stack_sets {device length vsb} {
    variable sets
    set counts [concat 1 [stack_counts $device $length $vsb]]
    set key [list $device $length $counts]
    if {[info exists sets] && [dict exists $sets $key]} {
        return [dict get $sets $key]
    }
    set list {}
    foreach a $counts {
        lappend list [list $a]
        foreach b $counts {
            if {$b < $a} {
                continue
            }
            lappend list [list $a $b]
            foreach c $counts {
                if {$c >= $b} {
                    lappend list [list $a $b $c]
                }
            }
        }
    }
    dict set sets $key $list
    return $list
}

# Replica that carries whole feed units at one gate voltage, units being
# given as a dict of unit stack count and the current of one unit. Every
# feed count and unit is tried with every stack set, and among those
# within the tolerance the one of least cost is kept: the fingers drawn
# for the replica and its feed, and the feed current over the current
# that the settings spend to draw one finger less; the closer of equals.
# Failing any within it, the closest of all. heights, where given, are the
# stack counts that a set may use, a plain finger always among them.
# Returns the feed count, the stacks, the current error of the feed
# against the replica and the unit.
proc bias::match {kit device length corner vgs vds vsb units settings {feeds {}} {tolerance {}} {floor {}} {heights {}}} {
    if {$tolerance eq ""} {
        set tolerance [dict get $settings replica_tolerance]
    }
    if {$feeds eq ""} {
        for {set count 1} {$count <= [dict get $settings feed_limit]} {incr count} {
            lappend feeds $count
        }
    }
    set trials {}
    dict for {unit unit_current} $units {
        foreach feed $feeds {
            lappend trials [list [expr {$feed * $unit_current}] $feed $unit]
        }
    }
    # A high-swing replica gives a floor for the margin of each part's
    # outer finger, and a part below it is left out
    set probe [device $device $length 1 "$device replica"]
    set part_current [dict create]
    foreach count [concat 1 [stack_counts $device $length $vsb]] {
        if {$heights ne "" && $count != 1 && $count ni $heights} {
            continue
        }
        if {$floor ne ""} {
            if {$count == 1} {
                set vdsat [dict get [gmid::lookup $kit $device [dict get $corner process] [dict get $corner temp] $length \
                    $vds $vsb vgs $vgs dc] vdsat]
            } else {
                set vdsat [dict get [gmid::stack_lookup $kit $device [dict get $corner process] [dict get $corner temp] \
                    $length $count $vds vgs $vgs $vsb] vdsat]
            }
            if {$vds - $vdsat < $floor} {
                continue
            }
        }
        dict set part_current $count [expr {exp([part_log $kit $probe $corner $count $vgs $vds $vsb])}]
    }
    if {[dict size $part_current] == 0} {
        error [format "no replica of %s at L = %s um keeps %.0f mV past vdsat at VDS = %.3f V" $device $length [expr {$floor * 1e3}] $vds]
    }
    set price [dict get $settings finger_current]
    set rows {}
    foreach trial [lsort -real -index 0 $trials] {
        lassign $trial given feed unit
        foreach set [stack_sets $device $length $vsb] {
            set usable 1
            foreach count $set {
                if {![dict exists $part_current $count]} {
                    set usable 0
                }
            }
            if {!$usable} {
                continue
            }
            set current 0.0
            foreach count $set {
                set current [expr {$current + [dict get $part_current $count]}]
            }
            set error [expr {$given / $current - 1}]
            set fingers [expr {[tcl::mathop::+ {*}$set] + $feed * $unit}]
            lappend rows [list $feed $set $error $fingers $unit [expr {$fingers + $given / $price}]]
        }
    }
    if {[llength $rows] == 0} {
        error "no stack set of $device at L = $length um is left to match"
    }
    set chosen [pick $rows $tolerance]
    concat [lrange $chosen 0 2] [lindex $chosen 4]
}

# The row of least cost among those whose current error is within the
# tolerance, the closer of equal costs; failing any within it, the
# closest of all, the cheaper of equally close. A row is the feed count,
# the stack set, the current error, the fingers, the unit and the cost.
proc bias::pick {rows tolerance} {
    if {![string is double -strict $tolerance] || $tolerance < 0} {
        error "the replica tolerance '$tolerance' is not a share of at least zero"
    }
    if {[llength $rows] == 0} {
        error "no replica is left to pick from"
    }
    set closest {}
    set cheapest {}
    foreach row $rows {
        if {[llength $row] != 6} {
            error "the replica row '$row' is not a feed, set, error, fingers, unit and cost"
        }
        lassign $row - - error - - cost
        if {![string is double -strict $error] || ![string is double -strict $cost]} {
            error "the replica row '$row' has a garbled error or cost"
        }
        if {$closest eq "" || abs($error) < abs([lindex $closest 2]) - 1e-4
                || (abs($error) < abs([lindex $closest 2]) + 1e-4 && $cost < [lindex $closest 5])} {
            set closest $row
        }
        if {abs($error) <= $tolerance && ($cheapest eq "" || $cost < [lindex $cheapest 5] - 1e-9
                || (abs($cost - [lindex $cheapest 5]) <= 1e-9 && abs($error) < abs([lindex $cheapest 2])))} {
            set cheapest $row
        }
    }
    expr {$cheapest ne "" ? $cheapest : $closest}
}

# Spread of each stack height of a replica over the corners. A single
# stack of the height and a plain finger are each run at the current that
# they carry at the design corner with the target's gate voltage, as a
# diode (VDS = VGS) or, for a high-swing replica, at the target's drain
# voltage; at each corner the target's current at the stack's gate
# voltage is taken over its current at the plain finger's. The spread is
# the range of that ratio over the corners, which is 1 at the design
# corner. Returns a list of height and spread, a plain finger as height 1
# with no spread.
proc bias::height_spreads {kit target kind corners design} {
    set device [dict get $target device]
    set length [dict get $target length]
    set vds [dict get $target vds]
    set main [device $device $length [dict get $target fingers] [dict get $target name]]
    set vgs [dict get [booster::point $kit $target $design current [dict get $target current] $vds 0.0] vgs]
    set gate_at [list apply {{kit class corner current kind vds} {
        if {$kind eq "diode"} {
            return [dict get [bias::diode $kit $class $corner $current] vgs]
        }
        bias::vgs_at $kit $class $corner $current $vds 0.0
    }}]
    set plain [device $device $length 1 "[dict get $target name] plain replica"]
    set plain_current [id_at $kit $plain $design $vgs [expr {$kind eq "diode" ? $vgs : $vds}] 0.0]
    set spreads [list 1 0.0]
    foreach height [stack_counts $device $length 0.0] {
        set stack [stacked $device $length [list $height] "[dict get $target name] replica of $height"]
        set current [id_at $kit $stack $design $vgs [expr {$kind eq "diode" ? $vgs : $vds}] 0.0]
        set ratios {}
        foreach corner $corners {
            set tall [{*}$gate_at $kit $stack $corner $current $kind $vds]
            set short [{*}$gate_at $kit $plain $corner $plain_current $kind $vds]
            lappend ratios [expr {[id_at $kit $main $corner $tall $vds 0.0] / [id_at $kit $main $corner $short $vds 0.0]}]
        }
        lappend spreads $height [expr {[tcl::mathfunc::max {*}$ratios] - [tcl::mathfunc::min {*}$ratios]}]
    }
    return $spreads
}

# Tallest height whose spread is within the bound, from a list of height
# and spread
proc bias::choose_height {spreads bound} {
    if {![string is double -strict $bound] || $bound < 0} {
        error "the height bound '$bound' is not a share of at least zero"
    }
    if {[llength $spreads] == 0 || [llength $spreads] % 2} {
        error "the height spreads '$spreads' are not pairs of a height and a spread"
    }
    set tallest {}
    foreach {height spread} $spreads {
        if {![string is integer -strict $height] || $height < 1 || ![string is double -strict $spread] || $spread < 0} {
            error "the height spreads '$spreads' hold a garbled pair '$height $spread'"
        }
        if {$spread <= $bound && ($tallest eq "" || $height > $tallest)} {
            set tallest $height
        }
    }
    if {$tallest eq ""} {
        error [format "no height has a spread within %.1f%%" [expr {$bound * 100}]]
    }
    return $tallest
}

# Heights that a replica may use: those whose spread is within the bound,
# refused as choose_height refuses
proc bias::allowed_heights {spreads bound} {
    choose_height $spreads $bound
    set allowed {}
    foreach {height spread} $spreads {
        if {$spread <= $bound} {
            lappend allowed $height
        }
    }
    return $allowed
}

# Current of one feed unit of each kind at a corner and drain voltage: a
# PMOS mirror for a branch of NMOS devices, an NMOS mirror for a PMOS
# branch. Returns a dict of unit stack count and current.
proc bias::unit_feeds {kit sizes side corner ngate vsg vds settings {units {}}} {
    if {$units eq ""} {
        set units [dict get $settings feed_units $side]
    }
    set result [dict create]
    foreach unit $units {
        set class [expr {$side eq "n" ? [pfeed $sizes 1 "unit feed" $unit] : [nfeed $sizes 1 "unit feed" $unit]}]
        dict set result $unit [feed $kit $class $corner [expr {$side eq "n" ? $vsg : $ngate}] $vds]
    }
    return $result
}

# Heights that a branch's replica may use: those whose spread over the
# settings' corners is within the branch's bound, the main lines' share of
# the output-node bound unless the settings give the branch its own. The
# spreads, the tallest height within the bound and the heights within it
# are kept by branch name for the report.
proc bias::heights {kit name target kind settings} {
    variable chosen
    set spreads [height_spreads $kit $target $kind [dict get $settings corners] [dict get $settings design]]
    set bound [expr {[dict exists $settings height_bounds $name] ? [dict get $settings height_bounds $name] \
        : [dict get $settings height_spread]}]
    set allowed [allowed_heights $spreads $bound]
    dict set chosen $name [dict create spreads $spreads tallest [tcl::mathfunc::max {*}$allowed] allowed $allowed bound $bound]
    return $allowed
}

# A diode branch for a target device at its own drain voltage
proc bias::size_diode {kit sizes name target corner ngate vsg settings} {
    set side [expr {[string match nfet* [dict get $target device]] ? "n" : "p"}]
    set goal [booster::point $kit [dict replace $target name $name] $corner current [dict get $target current] \
        [dict get $target vds] [dict get $target vsb]]
    set vgs [dict get $goal vgs]
    set heights [heights $kit $name [dict replace $target name $name] diode $settings]
    set units [unit_feeds $kit $sizes $side $corner $ngate $vsg [expr {[dict get $corner vdd] - $vgs}] $settings]
    lassign [match $kit [dict get $target device] [dict get $target length] $corner $vgs $vgs 0.0 $units $settings \
        {} {} {} $heights] feeds stacks - unit
    dict create kind ${side}diode class [stacked [dict get $target device] [dict get $target length] $stacks] feed $feeds unit $unit
}

# A pair of branches for a current source held at a tracking drain
# voltage: the cascode-gate branch, whose node follows the source's gate
# down by one follower VGS, and the high-swing branch that replicates the
# source at that drain voltage. Without a cascode density the cascode
# replicas run one feed finger on one plain finger. With one, as for the
# boosters' folds, both cascode replicas run at the density of the
# cascode that the gate biases, read at that cascode's own gate voltage
# and source, and the high-swing branch takes the least feed count that
# both of its replicas match. needs is a command that returns the least
# drain voltage that a crossing allows.
proc bias::size_pair {kit sizes names target cascode settings needs {copy {}}} {
    lassign $names gate_name swing_name
    set design [dict get $settings design]
    set vdd [dict get $design vdd]
    set side [expr {[string match nfet* [dict get $target device]] ? "n" : "p"}]
    lassign [masters $kit $sizes $design] ngate vsg
    set cascode_device [dict get $cascode device]
    set cascode_length [dict get $cascode length]

    # replica of the current source at its design drain voltage
    set goal [booster::point $kit [dict replace $target name $swing_name] $design current [dict get $target current] \
        [dict get $target vds] 0.0]
    set vgs [dict get $goal vgs]
    set node [dict get $target vds]
    set device [dict get $target device]
    set length [dict get $target length]
    set heights [heights $kit $swing_name [dict replace $target name $swing_name] swing $settings]
    if {$copy eq ""} {
        set units [unit_feeds $kit $sizes $side $design $ngate $vsg [expr {$vdd - $vgs}] $settings]
        lassign [match $kit $device $length $design $vgs $node 0.0 $units $settings {} {} [dict get $settings replica_floor] \
            $heights] feeds stacks - unit
        set swing_current [expr {$feeds * [dict get $units $unit]}]
    } else {
        lassign [size_copy $kit $copy $device $length $design $vgs $node $settings $heights] copy_class stacks swing_current
        set feeds 1
        set unit 1
    }

    if {![dict exists $cascode current]} {
        # one unit on one plain finger in both cascode replicas, the
        # high-swing one rounded to whole fingers of its own current
        set gate_current [dict get [unit_feeds $kit $sizes $side $design $ngate $vsg [expr {$vdd - $vgs}] $settings 1] 1]
        set swing_cascode [stacked $cascode_device $cascode_length [lrepeat [expr {max(1, round($swing_current / $gate_current))}] 1]]
        set gate_replica [stacked $cascode_device $cascode_length {1}]
        set gate_feeds 1
        set gate_unit 1
    } else {
        # the cascode that the gate biases, at its own point
        set point [booster::point $kit [dict replace $cascode name "$gate_name cascode"] $design current \
            [dict get $cascode current] [dict get $cascode vds] [dict get $cascode vsb]]
        set cascode_vgs [dict get $point vgs]
        set cascode_units [unit_feeds $kit $sizes $side $design $ngate $vsg [expr {$vdd - $node - $cascode_vgs}] $settings]
        lassign [match $kit $cascode_device $cascode_length $design $cascode_vgs $cascode_vgs $node $cascode_units \
            $settings] gate_feeds gate_stacks - gate_unit
        set gate_replica [stacked $cascode_device $cascode_length $gate_stacks]

        # The high-swing branch's cascode replica only holds its replica's
        # drain near the node, where a few millivolts move the replica's
        # current by a fraction of a percent, so its density is matched to
        # the looser holding tolerance.
        lassign [match $kit $cascode_device $cascode_length $design $cascode_vgs [expr {$vgs - $node}] $node \
            [dict create 1 $swing_current] $settings 1 [dict get $settings holding_tolerance]] - cascode_stacks
        set swing_cascode [stacked $cascode_device $cascode_length $cascode_stacks]
    }
    set swing [dict create kind ${side}hs cascode_gate $gate_name feed $feeds unit $unit \
        class [stacked $device $length $stacks] cascode $swing_cascode]
    if {$copy ne ""} {
        dict set swing copy [dict create line [dict get $copy line] class $copy_class]
    }
    set gate [dict create kind ${side}cas input $swing_name feed $gate_feeds unit $gate_unit sink [expr {$gate_feeds + 1}] \
        class $gate_replica follower [device $device $length 1]]

    # Follower and sink that keep the node in saturation at every crossing
    # of process, temperature and supply, with a few millivolts to spare
    # for the checks that read the node at its own drain voltage, tried on
    # the pair alone, the hot crossings first, because vdsat is largest
    # there. The sink is plain fingers of the other master, whose fingers
    # carry another current, so it takes as many fingers as carry the
    # replica's feed and the extra ones for the follower.
    set crossings [lsort -command {apply {{a b} {expr {[dict get $b temp] - [dict get $a temp]}}}} [booster::crossings]]
    set far [expr {$side eq "n" ? "p" : "n"}]
    set feed_unit [dict get [unit_feeds $kit $sizes $side $design $ngate $vsg [expr {$vdd - $node - $vgs}] $settings $gate_unit] $gate_unit]
    set sink_unit [dict get [unit_feeds $kit $sizes $far $design $ngate $vsg $node $settings 1] 1]
    set carried [expr {int(ceil($gate_feeds * $feed_unit / $sink_unit - 1e-9))}]
    foreach extra [dict get $settings sink_fingers] {
        foreach fingers [dict get $settings follower_fingers] {
            dict set gate follower [with_fingers [dict get $gate follower] $fingers]
            dict set gate sink [expr {$carried + $extra}]
            if {$copy eq ""} {
                set trial [dict replace $sizes branches [dict create $gate_name $gate $swing_name $swing] \
                    order [list $gate_name $swing_name]]
            } else {
                set needed [lines_needed $sizes [dict get $copy line]]
                set kept [dict create]
                foreach name $needed {
                    dict set kept $name [dict get $sizes branches $name]
                }
                set trial [dict replace $sizes branches [dict merge $kept [dict create $gate_name $gate $swing_name $swing]] \
                    order [concat $needed $gate_name $swing_name]]
            }
            set least Inf
            set thinnest Inf
            if {[catch {
                foreach crossing $crossings {
                    set solved [voltages $kit $trial $crossing]
                    set least [expr {min($least, [dict get $solved values ${gate_name}_node] - [{*}$needs $crossing])}]
                    set thinnest [expr {min($thinnest, [dict get $solved followers $gate_name])}]
                    if {$least < 0 || $thinnest < [dict get $settings follower_share] * $sink_unit} {
                        break
                    }
                }
            } err]} {
                continue
            }
            if {$least >= [dict get $settings node_guard] && $thinnest >= [dict get $settings follower_share] * $sink_unit} {
                dict set sizes branches $gate_name $gate
                dict set sizes branches $swing_name $swing
                dict lappend sizes order $gate_name $swing_name
                return $sizes
            }
        }
    }
    error "no follower and sink of $gate_name keep its node in saturation at every crossing"
}

# The bias lines that a line needs to be solved, itself included: the
# lines that its branch follows, takes its cascode gate from or copies,
# and theirs, in the order of the sizes
proc bias::lines_needed {sizes line} {
    set found [dict create]
    set pending [list $line]
    while {[llength $pending] > 0} {
        set pending [lassign $pending name]
        if {[dict exists $found $name]} {
            continue
        }
        if {![dict exists $sizes branches $name]} {
            error "the bias has no line $name to solve"
        }
        dict set found $name 1
        set branch [dict get $sizes branches $name]
        foreach key {input cascode_gate} {
            if {[dict exists $branch $key]} {
                lappend pending [dict get $branch $key]
            }
        }
        if {[dict exists $branch copy line]} {
            lappend pending [dict get $branch copy line]
        }
    }
    lmap name [dict get $sizes order] {expr {[dict exists $found $name] ? $name : [continue]}}
}

# Feed of a high-swing branch taken from another bias line instead of a
# master: a copy of the device on that line at its density, drawn as
# plain fingers and stacks, which makes the branch follow that device's
# current over process and temperature. Every copy within the targets'
# current window is tried with the replica that match gives it, and of
# those within the tolerance the one of least cost is kept (the fingers
# of the copy and the replica, and the current over the current spent to
# draw one finger less), else the closest.
# copy gives the line, the device it biases (with its current, VDS and
# finger count) and the gate voltage of that device. Returns the copy's
# class, the replica's stacks and the branch current.
proc bias::size_copy {kit copy device length corner vgs node settings {heights {}}} {
    set source [dict get $copy device]
    set vdd [dict get $corner vdd]
    set probe [bias::device [dict get $source device] [dict get $source length] 1 "copy"]
    set trials {}
    foreach set [stack_sets [dict get $source device] [dict get $source length] 0.0] {
        set class [stacked [dict get $source device] [dict get $source length] $set "copy"]
        set current [id_at $kit $class $corner [dict get $copy gate] [expr {$vdd - $vgs}] 0.0]
        lassign [dict get $settings copy_window] least most
        if {$current >= $least && $current <= $most} {
            lappend trials [list $current $set]
        }
    }
    if {[llength $trials] == 0} {
        error "no copy of the [dict get $copy line] device carries a current within the copy window"
    }
    # one row for pick for each copy: the copy's set in place of the feed
    # count, the replica's stacks in place of the set, and its current in
    # place of the unit
    set rows {}
    foreach trial [lsort -real -index 0 $trials] {
        lassign $trial current set
        lassign [match $kit $device $length $corner $vgs $node 0.0 [dict create 1 $current] $settings 1 {} \
            [dict get $settings replica_floor] $heights] - stacks error
        set fingers [expr {[tcl::mathop::+ {*}$set] + [tcl::mathop::+ {*}$stacks]}]
        lappend rows [list $set $stacks $error $fingers $current [expr {$fingers + $current / [dict get $settings finger_current]}]]
    }
    lassign [pick $rows [dict get $settings replica_tolerance]] set stacks - - current
    list [stacked [dict get $source device] [dict get $source length] $set] $stacks $current
}

# Least drain voltage of a current source at a crossing: its vdsat and the
# margin
proc bias::saturation {kit class margin vds crossing} {
    set point [booster::point $kit $class $crossing current [dict get $class current] $vds 0.0]
    expr {[dict get $point vdsat] + $margin}
}

# Node voltages that the bias sets at one corner, each from its own rail:
# the folding nodes, the PMOS cascode sources and each booster's folding
# nodes
proc bias::nodes {kit sizes corner nodes} {
    set values [dict get [voltages $kit $sizes $corner] values]
    dict set nodes folding [dict get $values refp_node]
    dict set nodes drop [dict get $values refn_node]
    foreach {booster branch} {booster_p bp_cas booster_n bn_cas} {
        if {[dict exists $sizes branches $branch]} {
            dict set nodes ${booster}_fold [dict get $values ${branch}_node]
        }
    }
    return $nodes
}

# The targets' bias settings with the design corner and every corner of
# the limits, over which the replicas' heights spread
proc bias::settings {targets spec} {
    set settings [dict get $targets bias]
    dict set settings design [sizer::corner $spec [dict get $targets design_corner]]
    dict set settings corners [lmap name [dict keys [dict get $spec corners]] {sizer::corner $spec $name}]
    return $settings
}

# Main part of the bias: the masters, the tail, the fixed part of the
# sinks and their reference, and the sources and theirs
proc bias::design_main {kit targets spec classes nodes fixed_fingers} {
    set settings [settings $targets $spec]
    set design [dict get $settings design]
    set margin [dict get $targets saturation_margin]
    lassign [dict get $settings pmaster] device length fingers feed unit
    set sizes [dict create \
        reference [dict get $settings reference] \
        master [device {*}[dict get $settings master]] \
        pmaster [dict replace [device $device $length $fingers] feed $feed unit $unit] \
        branches [dict create] order {}]
    lassign [masters $kit $sizes $design] ngate vsg
    set points [ota::operating_points $kit $targets $classes $design $nodes]

    # tail diode at the tail's own drain voltage
    set tail [dict replace [dict get $classes tail] vds [dict get $points tail vds] vsb 0.0]
    dict set sizes branches vtail [size_diode $kit $sizes vtail $tail $design $ngate $vsg $settings]
    dict lappend sizes order vtail

    # The CMFB's follower sinks and pair tails sit on a line of their own,
    # a diode at the master's density, because their drains follow the
    # outputs' common mode and would kick the master that feeds every
    # branch. The CMFB senses with all of them alike, so a kick on their
    # own line cancels in it.
    set master [dict get $sizes master]
    set density [expr {[dict get $sizes reference] / [dict get $master fingers]}]
    set follower [bias::device [dict get $master device] [dict get $master length] 1 "cmfb sink"]
    dict set sizes branches bc_sink [size_diode $kit $sizes bc_sink \
        [dict replace $follower current $density vds $ngate vsb 0.0] $design $ngate $vsg $settings]
    dict lappend sizes order bc_sink

    # sources and their reference
    set source [dict replace [dict get $classes source] name source vds [dict get $points source vds]]
    set sizes [size_pair $kit $sizes {refn vsrc} $source {device pfet_01v8_lvt length 0.5} $settings \
        [list bias::saturation $kit $source $margin [dict get $points source vds]]]

    # Fixed part of the sinks and their reference. The sinks' replica is
    # fed by a copy of a source on vsrc rather than by the PMOS master, so
    # that the fixed sinks follow the sources and the pair over process
    # and temperature, and the current left to the CMFB's controlled
    # fingers follows them too, as the CMFB's standing current does.
    set sink [dict get $classes sink]
    set share [expr {double($fixed_fingers) / [dict get $sink fingers]}]
    set fixed [dict replace $sink name sink fingers $fixed_fingers width [expr {$share * [dict get $sink width]}] \
        current [expr {$share * [dict get $sink current]}] vds [dict get $points sink vds]]
    set copy [dict create line vsrc device [dict get $classes source] gate [dict get $points source vgs]]
    set sizes [size_pair $kit $sizes {refp vsink} $fixed {device nfet_01v8_lvt length 0.5} $settings \
        [list bias::saturation $kit [dict replace $sink name sink] $margin [dict get $points sink vds]] $copy]
    return $sizes
}

# Booster part of the bias: each booster's tail and loads from diodes, and
# its folds with the cascode gate whose replica runs at the booster
# cascode's density, so that the folding nodes sit where the branch's node
# does. The folds' high-swing replica is fed by a copy of the booster's
# own tail on its tail line rather than by a master, so that the fold
# current follows the tail and the load over the corners: the tail and
# the load are fed from one master and the fold from the other, and in
# commit e64dd1e's sizing booster_n's tail and load lines spread 34% and
# 39% over the corners against 14% on its fold line, which moved its
# input by up to 17 mV to balance its output node. A tail sits at a
# drain voltage above its gate voltage, which a high-swing replica
# cannot reach, so the tails are long to keep their current near the
# diode's.
proc bias::design_boosters {kit targets spec sizes boosters results} {
    set settings [settings $targets $spec]
    dict set settings node_guard [dict get $settings booster_node_guard]
    set design_name [dict get $targets design_corner]
    set design [dict get $settings design]
    set margin [dict get $targets saturation_margin]
    set vdd [dict get $design vdd]
    lassign [masters $kit $sizes $design] ngate vsg
    foreach booster $booster::names prefix {bp bn} {
        set op [dict get $results $design_name boosters $booster]
        set sizes_b [dict get $boosters $booster]

        # Each branch's height bound: what moves this booster's input by
        # the shift that the targets allow, as a share of the branch's
        # current at the booster's output node (the input's share of the
        # tail, the load, the fold)
        set gm [dict get $op points input gm]
        foreach role {tail load fold} at {input load fold} {
            dict set settings height_bounds ${prefix}_$role \
                [expr {[dict get $targets booster_shift] * $gm / [dict get $op points $at current]}]
        }
        foreach role {tail load} {
            set point [dict get $op points $role]
            set target [dict replace [dict get $sizes_b $role] current [dict get $point current] vds [dict get $point vds] vsb 0.0]
            dict set sizes branches ${prefix}_$role [size_diode $kit $sizes ${prefix}_$role $target $design $ngate $vsg $settings]
            dict lappend sizes order ${prefix}_$role
        }
        set cascode [dict replace [dict get $sizes_b cascode] current [dict get $op points cascode current] \
            vds [dict get $op points cascode vds] vsb [dict get $op points cascode vsb]]
        set fold [dict replace [dict get $sizes_b fold] name "$booster fold" current [dict get $op points fold current] \
            vds [dict get $op points fold vds]]
        set tail_gate [dict get [booster::point $kit [dict replace [dict get $sizes_b tail] name "$booster tail"] $design \
            current [dict get $op points tail current] [dict get $op points tail vds] 0.0] vgs]
        set copy [dict create line ${prefix}_tail device [dict get $sizes_b tail] gate $tail_gate]
        set sizes [size_pair $kit $sizes [list ${prefix}_cas ${prefix}_fold] $fold $cascode $settings \
            [list bias::saturation $kit $fold $margin [dict get $op points fold vds]] $copy]
    }
    return $sizes
}
