# High-swing cascode bias

namespace eval bias {
    variable cache [dict create]
    variable last [dict create]
    variable processes {tt ss ff sf fs}
    variable temperatures {-40 27 85}
}

# Class dict of a bias device
proc bias::device {device length fingers {name bias}} {
    set width [expr {$fingers * [dict get $::devices $device width]}]
    dict create device $device length $length fingers $fingers width $width name $name
}

# A class with another finger count
proc bias::with_fingers {class fingers} {
    dict replace $class fingers $fingers width [expr {$fingers * [dict get $::devices [dict get $class device] width]}]
}

# Gate voltage of a device at a current, from the current column alone
proc bias::vgs_at {kit class corner current vds vsb} {
    if {$vds <= 0} {
        error [format "the %s has no headroom at %s: VDS = %.3f V" [dict get $class name] [dict get $corner name] $vds]
    }
    gmid::check_point $kit [dict get $class device] [dict get $corner process] [dict get $corner temp] [dict get $class length]
    gmid::solve_vgs $kit [dict get $class device] [dict get $corner process] [dict get $corner temp] \
        [dict get $class length] $vds [expr {max($vsb, 0.0)}] id_w [expr {$current / [dict get $class width]}]
}

# Current of a device at a gate voltage, from the current column alone
proc bias::id_at {kit class corner vgs vds vsb} {
    if {$vds <= 0} {
        error [format "the %s has no headroom at %s: VDS = %.3f V" [dict get $class name] [dict get $corner name] $vds]
    }
    gmid::check_point $kit [dict get $class device] [dict get $corner process] [dict get $corner temp] [dict get $class length]
    expr {exp([gmid::current_log $kit [dict get $class device] [dict get $corner process] [dict get $corner temp] \
        [dict get $class length] $vgs $vds [expr {max($vsb, 0.0)}]]) * [dict get $class width]}
}

# Gate voltage of a diode-connected device at a current, VDS = VGS
proc bias::diode {kit class corner current {vsb 0.0} {vgs 0.5}} {
    for {set pass 0} {$pass < 30} {incr pass} {
        set next [vgs_at $kit $class $corner $current $vgs $vsb]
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
# mirrors of the PMOS master, which source it
proc bias::nfeed {sizes fingers {name "n feed"}} {
    set master [dict get $sizes master]
    device [dict get $master device] [dict get $master length] $fingers $name
}
proc bias::pfeed {sizes fingers {name "p feed"}} {
    set master [dict get $sizes pmaster]
    device [dict get $master device] [dict get $master length] $fingers $name
}

# Master gate voltages: the diode that sinks the reference current, and the
# PMOS master fed from it, as VGS and VSG
proc bias::masters {kit sizes corner} {
    set vdd [dict get $corner vdd]
    set master [dict replace [dict get $sizes master] name master]
    set ngate [dict get [diode $kit $master $corner [dict get $sizes reference]] vgs]
    set pmaster [dict replace [dict get $sizes pmaster] name pmaster]
    set pfeed [nfeed $sizes [dict get $sizes pmaster feed] "pmaster feed"]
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
# mirror to vss
proc bias::feeder {sizes branch key side ngate vsg} {
    set fingers [dict get $branch $key]
    set name "[dict get $branch name] $key"
    if {$side eq "n"} {
        list [pfeed $sizes $fingers $name] $vsg
    } else {
        list [nfeed $sizes $fingers $name] $ngate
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
    dict create node $node gate $gate current $sink_current
}

# A high-swing branch: a replica of a current source at its density, held
# at the source's own drain voltage by a cascode replica whose gate comes
# from the matching cascode-gate branch. The replica's gate is tied to the
# cascode replica's drain, where the feed enters.
proc bias::swing_branch {kit sizes branch corner cascode_gate ngate vsg {start {}}} {
    set vdd [dict get $corner vdd]
    set replica [dict replace [dict get $branch class] name "[dict get $branch name] replica"]
    set cascode [dict replace [dict get $branch cascode] name "[dict get $branch name] cascode"]
    lassign [feeder $sizes $branch feed [side $branch] $ngate $vsg] feeder gate_of_feed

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
        set low [expr {max($low, $previous - 0.01)}]
        set high [expr {min($high, $previous + 0.01)}]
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
        return [swing_branch $kit $sizes $branch $corner $cascode_gate $ngate $vsg]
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
    set key [list $sizes [dict get $corner process] [dict get $corner temp] [dict get $corner vdd]]
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }
    set vdd [dict get $corner vdd]
    lassign [masters $kit $sizes $corner] ngate vsg pmaster_current

    # start from the last solution of the same bias at another corner
    variable last
    set warm [expr {[info exists last] && [dict exists $last $sizes]}]
    if {$warm} {
        set values [dict get $last $sizes]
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
    for {set pass 0} {$pass < 60} {incr pass} {
        set moved 0.0
        foreach name [dict get $sizes order] {
            set branch [dict replace [dict get $sizes branches $name] name $name]
            switch -- [dict get $branch kind] {
                pdiode - ndiode {
                    set result [diode_branch $kit $sizes $branch $corner $ngate $vsg]
                    set gate [dict get $result gate]
                    set node [dict get $values ${name}_node]
                }
                ncas - pcas {
                    set input [dict get $values [dict get $branch input]]
                    set start [expr {$pass > 0 || $warm ? [list [dict get $values ${name}_node] [dict get $values $name]] : ""}]
                    set result [cascode_branch $kit $sizes $branch $corner $input $ngate $vsg $start]
                    set gate [dict get $result gate]
                    set node [dict get $result node]
                }
                nhs - phs {
                    set cascode_gate [dict get $values [dict get $branch cascode_gate]]
                    if {[dict exists $branch cascode_side] && [dict get $branch cascode_side] ne [side $branch]} {
                        set cascode_gate [expr {$vdd - $cascode_gate}]
                    }
                    set start [expr {$pass > 0 || $warm ? [list [dict get $values $name] [dict get $values ${name}_node]] : ""}]
                    set result [swing_branch $kit $sizes $branch $corner $cascode_gate $ngate $vsg $start]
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
        }
        if {$moved < 1e-4} {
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
    set result [dict create values $values currents $currents real $real total $total]
    dict set cache $key $result
    dict set last $sizes $values
    return $result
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

# Replica and feed fingers that carry a current source's density. Each
# replica count is tried, the feed rounded to whole fingers, and the least
# current within 2% kept, else the nearest.
proc bias::replica {kit sizes side device length density vgs vds corner ngate vsg limit} {
    set vdd [dict get $corner vdd]
    set best {}
    for {set count 1} {$count <= $limit} {incr count} {
        set needed [expr {$density * $count * [dict get $::devices $device width]}]
        set unit_class [expr {$side eq "n" ? [pfeed $sizes 1] : [nfeed $sizes 1]}]
        set unit [feed $kit $unit_class $corner [expr {$side eq "n" ? $vsg : $ngate}] $vds]
        set feeds [expr {max(1, round($needed / $unit))}]
        set error [expr {$feeds * $unit / $needed - 1}]
        set candidate [list $count $feeds $error [expr {$feeds * $unit}]]
        if {$best eq ""
                || (abs($error) <= 0.02 && (abs([lindex $best 2]) > 0.02 || [lindex $candidate 3] < [lindex $best 3]))
                || (abs([lindex $best 2]) > 0.02 && abs($error) < abs([lindex $best 2]))} {
            set best $candidate
        }
    }
    lrange $best 0 1
}

# A diode branch for a target device at its own drain voltage
proc bias::size_diode {kit sizes name target corner ngate vsg limit} {
    set side [expr {[string match nfet* [dict get $target device]] ? "n" : "p"}]
    set goal [booster::point $kit [dict replace $target name $name] $corner current [dict get $target current] \
        [dict get $target vds] [dict get $target vsb]]
    set vgs [dict get $goal vgs]
    set probe [device [dict get $target device] [dict get $target length] 1 "$name replica"]
    set density [expr {[dict get [booster::point $kit $probe $corner vgs $vgs $vgs 0.0] current] / [dict get $probe width]}]
    lassign [replica $kit $sizes $side [dict get $target device] [dict get $target length] $density $vgs \
        [expr {[dict get $corner vdd] - $vgs}] $corner $ngate $vsg $limit] count feeds
    dict create kind ${side}diode class [device [dict get $target device] [dict get $target length] $count] feed $feeds
}

# A pair of branches for a current source held at a tracking drain
# voltage: the cascode-gate branch, whose node follows the source's gate
# down by one follower VGS, and the high-swing branch that replicates the
# source at that drain voltage. The cascode replicas of both branches run
# at one density: the density given, or one feed finger on one replica
# finger. needs is a command that returns the least drain voltage that a
# crossing allows.
proc bias::size_pair {kit sizes names target cascode_device cascode_length cascode_density settings needs} {
    lassign $names gate_name swing_name
    set design [dict get $settings design]
    set limit [dict get $settings replica_limit]
    set vdd [dict get $design vdd]
    set side [expr {[string match nfet* [dict get $target device]] ? "n" : "p"}]
    lassign [masters $kit $sizes $design] ngate vsg
    set w [dict get $::devices $cascode_device width]

    # replica of the current source and its feed, at the design drain voltage
    set goal [booster::point $kit [dict replace $target name $swing_name] $design current [dict get $target current] \
        [dict get $target vds] 0.0]
    set density [expr {[dict get $target current] / [dict get $target width]}]
    lassign [replica $kit $sizes $side [dict get $target device] [dict get $target length] $density \
        [dict get $goal vgs] [expr {$vdd - [dict get $goal vgs]}] $design $ngate $vsg $limit] count feeds
    set replica_current [expr {$density * $count * [dict get $::devices [dict get $target device] width]}]

    # cascode replica fingers at the cascode density, and the gate branch's
    # replica on one finger fed by whole fingers
    set unit_class [expr {$side eq "n" ? [pfeed $sizes 1] : [nfeed $sizes 1]}]
    set unit [feed $kit $unit_class $design [expr {$side eq "n" ? $vsg : $ngate}] 0.5]
    if {$cascode_density eq ""} {
        set cascode_density [expr {$unit / $w}]
    }
    set cascode_count [expr {max(1, round($replica_current / ($cascode_density * $w)))}]
    set gate_feeds [expr {max(1, round($cascode_density * $w / $unit))}]

    set swing [dict create kind ${side}hs cascode_gate $gate_name feed $feeds \
        class [device [dict get $target device] [dict get $target length] $count] \
        cascode [device $cascode_device $cascode_length $cascode_count]]
    set follower_device [dict get $target device]
    set gate [dict create kind ${side}cas input $swing_name feed $gate_feeds sink [expr {$gate_feeds + 1}] \
        class [device $cascode_device $cascode_length 1] \
        follower [device $follower_device [dict get $target length] 1]]

    # Follower and sink that keep the node in saturation at every crossing,
    # with a few millivolts to spare for the checks that read the node at
    # its own drain voltage, tried on the pair alone, the hot crossings
    # first, because vdsat is largest there
    set sinks {}
    foreach extra [dict get $settings sink_fingers] {
        lappend sinks [expr {$gate_feeds + $extra}]
    }
    set crossings [lsort -command {apply {{a b} {expr {[dict get $b temp] - [dict get $a temp]}}}} [crossings]]
    foreach sink $sinks {
        foreach fingers [dict get $settings follower_fingers] {
            dict set gate follower [with_fingers [dict get $gate follower] $fingers]
            dict set gate sink $sink
            set trial [dict replace $sizes branches [dict create $gate_name $gate $swing_name $swing] \
                order [list $gate_name $swing_name]]
            set least Inf
            if {[catch {
                foreach crossing $crossings {
                    set values [dict get [voltages $kit $trial $crossing] values]
                    set least [expr {min($least, [dict get $values ${gate_name}_node] - [{*}$needs $crossing])}]
                    if {$least < 0} {
                        break
                    }
                }
            } err]} {
                continue
            }
            if {$least >= [dict get $settings node_guard]} {
                dict set sizes branches $gate_name $gate
                dict set sizes branches $swing_name $swing
                dict lappend sizes order $gate_name $swing_name
                return $sizes
            }
        }
    }
    error "no follower and sink of $gate_name keep its node in saturation at every crossing"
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

# Main part of the bias: the masters, the tail, the fixed part of the
# sinks and their reference, and the sources and theirs
proc bias::design_main {kit targets spec classes nodes fixed_fingers} {
    set settings [dict get $targets bias]
    set design [sizer::corner $spec [dict get $targets design_corner]]
    dict set settings design $design
    set margin [dict get $targets saturation_margin]
    set limit [dict get $settings replica_limit]
    lassign [dict get $settings pmaster] device length fingers feed
    set sizes [dict create \
        reference [dict get $settings reference] \
        master [device {*}[dict get $settings master]] \
        pmaster [dict replace [device $device $length $fingers] feed $feed] \
        branches [dict create] order {}]
    lassign [masters $kit $sizes $design] ngate vsg
    set points [ota::operating_points $kit $targets $classes $design $nodes]

    # tail diode at the tail's own drain voltage
    set tail [dict replace [dict get $classes tail] vds [dict get $points tail vds] vsb 0.0]
    dict set sizes branches vtail [size_diode $kit $sizes vtail $tail $design $ngate $vsg $limit]
    dict lappend sizes order vtail

    # fixed part of the sinks and their reference
    set sink [dict get $classes sink]
    set share [expr {double($fixed_fingers) / [dict get $sink fingers]}]
    set fixed [dict replace $sink name sink fingers $fixed_fingers width [expr {$share * [dict get $sink width]}] \
        current [expr {$share * [dict get $sink current]}] vds [dict get $points sink vds]]
    set sizes [size_pair $kit $sizes {refp vsink} $fixed nfet_01v8_lvt 0.5 "" $settings \
        [list bias::saturation $kit [dict replace $sink name sink] $margin [dict get $points sink vds]]]

    # sources and their reference
    set source [dict replace [dict get $classes source] name source vds [dict get $points source vds]]
    set sizes [size_pair $kit $sizes {refn vsrc} $source pfet_01v8_lvt 0.5 "" $settings \
        [list bias::saturation $kit $source $margin [dict get $points source vds]]]
    return $sizes
}

# Booster part of the bias: each booster's tail and loads from diodes, and
# its folds with the cascode gate whose replica runs at the booster
# cascode's density, so that the folding nodes sit where the branch's node
# does. A tail sits at a drain voltage above its gate voltage, which a
# high-swing replica cannot reach, so the tails are long to keep their
# current near the diode's.
proc bias::design_boosters {kit targets spec sizes boosters results} {
    set settings [dict get $targets bias]
    set design_name [dict get $targets design_corner]
    set design [sizer::corner $spec $design_name]
    dict set settings design $design
    set margin [dict get $targets saturation_margin]
    set limit [dict get $settings replica_limit]
    set vdd [dict get $design vdd]
    lassign [masters $kit $sizes $design] ngate vsg
    foreach booster $booster::names prefix {bp bn} {
        set op [dict get $results $design_name boosters $booster]
        set sizes_b [dict get $boosters $booster]

        foreach role {tail load} {
            set point [dict get $op points $role]
            set target [dict replace [dict get $sizes_b $role] current [dict get $point current] vds [dict get $point vds] vsb 0.0]
            dict set sizes branches ${prefix}_$role [size_diode $kit $sizes ${prefix}_$role $target $design $ngate $vsg $limit]
            dict lappend sizes order ${prefix}_$role
        }
        set cascode [dict get $sizes_b cascode]
        set density [expr {[dict get $op points cascode current] / [dict get $cascode width]}]
        set fold [dict replace [dict get $sizes_b fold] name "$booster fold" current [dict get $op points fold current] \
            vds [dict get $op points fold vds]]
        set sizes [size_pair $kit $sizes [list ${prefix}_cas ${prefix}_fold] $fold [dict get $cascode device] \
            [dict get $cascode length] $density $settings \
            [list bias::saturation $kit $fold $margin [dict get $op points fold vds]]]
    }
    return $sizes
}
