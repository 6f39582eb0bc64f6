#!/usr/bin/env tclsh
# Step bench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches operating.tcl]

namespace eval step {
    variable deck [file join [file dirname [file normalize [info script]]] step.spice]
    variable network [file join [file dirname [file normalize [info script]]] sample_hold.spice]
    variable step 0.4
    variable accuracy 1e-3
    variable hold_edge 20e-9
    variable stop 120e-9
    variable limit 40e-9
    variable cm_limit 1e-3
    variable steered 0.05
    variable ideal_gain 1e6
    variable directions {rise 1 fall -1}
    variable lines {ibias xbias.pgate vtail vsink vsrc bc_sink bp_tail bp_load bp_fold bn_tail bn_load bn_fold}
}

# Columns of a written transient, as a dict of name -> values. The header
# must name every column, and every row must hold one number for each.
proc step::read_columns {path names} {
    if {![file exists $path]} {
        error "the transient result $path is missing"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [lindex $lines 0]
    if {[llength $header] != [llength $names]} {
        error "the transient result $path has the header '$header', not the [llength $names] columns [join $names {, }]"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            error "the transient result $path has a garbled row: '$line'"
        }
        foreach name $names value $line {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "the transient result $path has a garbled row: '$line'"
            }
            dict lappend columns $name $value
        }
    }
    if {[llength [dict get $columns [lindex $names 0]]] < 2} {
        error "the transient result $path holds fewer than two rows"
    }
    set previous -Inf
    foreach time [dict get $columns [lindex $names 0]] {
        if {$time < $previous} {
            error "the transient result $path goes back in time at $time s"
        }
        set previous $time
    }
    return $columns
}

# Value of a waveform at one time, linear between samples
proc step::at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error [format "the waveform from %g to %g s does not reach %g s" [lindex $times 0] [lindex $times end] $time]
    }
    set index 0
    while {[lindex $times [expr {$index + 1}]] < $time} {
        incr index
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# Time after start at which a waveform last leaves the band of half-width
# band about centre, interpolated between samples. Returns an empty string
# where the waveform is outside the band at its last sample.
proc step::settling {times values centre band start} {
    if {[lindex $times end] <= $start} {
        error [format "the waveform ends at %g s, before the hold edge at %g s" [lindex $times end] $start]
    }
    if {abs([lindex $values end] - $centre) > $band} {
        return ""
    }
    set last $start
    set previous ""
    foreach time $times value $values {
        if {$time < $start} {
            set previous [list $time $value]
            continue
        }
        set outside [expr {abs($value - $centre) > $band}]
        if {$outside} {
            set last $time
        } elseif {$previous ne "" && abs([lindex $previous 1] - $centre) > $band} {
            lassign $previous t0 v0
            set edge [expr {$value > $centre ? $centre + $band : $centre - $band}]
            if {$v0 != $value} {
                set last [expr {max($start, $t0 + ($time - $t0) * ($v0 - $edge) / ($v0 - $value))}]
            }
        }
        set previous [list $time $value]
    }
    expr {$last - $start}
}

# Time after start that the smaller of two currents stays below the given
# share of their sum, summed over the waveform
proc step::steered_time {times first second share start} {
    set total 0.0
    set previous ""
    foreach time $times a $first b $second {
        set a [expr {abs($a)}]
        set b [expr {abs($b)}]
        set steered [expr {$a + $b > 0 && min($a, $b) < $share * ($a + $b)}]
        if {$previous ne "" && $time > $start} {
            lassign $previous t0 s0
            if {$s0 && $steered} {
                set total [expr {$total + $time - max($t0, $start)}]
            }
        }
        set previous [list $time $steered]
    }
    return $total
}

# Greatest distance of a waveform from its value at start, after start
proc step::excursion {times values start} {
    set rest [at $times $values $start]
    set peak 0.0
    foreach time $times value $values {
        if {$time >= $start} {
            set peak [expr {max($peak, abs($value - $rest))}]
        }
    }
    return $peak
}

# Figures of one direction: the real run's columns against the ideal
# amplifier's final differential value
proc step::direction {real ideal sign} {
    variable step
    variable accuracy
    variable hold_edge
    variable limit
    variable cm_limit
    variable steered
    set times [dict get $real time]
    set differential [lmap p [dict get $real outp] n [dict get $real outn] {expr {$p - $n}}]
    set common [lmap p [dict get $real outp] n [dict get $real outn] {expr {($p + $n) / 2}}]
    set target [expr {[lindex [dict get $ideal outp] end] - [lindex [dict get $ideal outn] end]}]
    if {$sign * $target < 0.5 * $step} {
        error [format "the ideal amplifier holds %.4f V, not a step of %g V" $target [expr {$sign * $step}]]
    }
    set band [expr {$accuracy * $step}]
    set settling [settling $times $differential $target $band $hold_edge]
    set final [lindex $differential end]
    set cm [expr {abs([at $times $common [expr {$hold_edge + $limit}]] - [lindex $common end])}]
    set residuals [dict create]
    variable lines
    foreach line $lines {
        set values [dict get $real $line]
        dict set residuals $line [expr {([at $times $values [expr {$hold_edge + $limit}]] - [lindex $values end]) * 1e3}]
    }
    dict create \
        settling [expr {$settling eq "" ? "" : $settling * 1e9}] \
        static [expr {($target - $final) / $target * 100}] \
        cm [expr {$cm * 1e3}] \
        cm_held [expr {$cm <= $cm_limit}] \
        target $target final $final \
        steered [expr {[steered_time $times [dict get $real first] [dict get $real second] $steered $hold_edge] * 1e9}] \
        booster_p [expr {max([excursion $times [dict get $real gp] $hold_edge], [excursion $times [dict get $real gn] $hold_edge]) * 1e3}] \
        booster_n [expr {max([excursion $times [dict get $real hp] $hold_edge], [excursion $times [dict get $real hn] $hold_edge]) * 1e3}] \
        lines $residuals
}

# Settling time to report for one direction: past the limit where the
# output never settles or its common mode does not
proc step::reported {figures} {
    variable stop
    variable hold_edge
    set window [expr {($stop - $hold_edge) * 1e9}]
    if {[dict get $figures settling] eq "" || ![dict get $figures cm_held]} {
        return $window
    }
    dict get $figures settling
}

# Worst of the directions: the longest settling, the largest static error
# and common-mode distance, the longest steering and the largest
# excursions, each with the direction it came from
proc step::worst {results} {
    set worst [dict create]
    dict for {name figures} $results {
        set values [dict create settling [reported $figures] static [expr {abs([dict get $figures static])}] \
            cm [dict get $figures cm] steered [dict get $figures steered] \
            booster_p [dict get $figures booster_p] booster_n [dict get $figures booster_n]]
        dict for {line residual} [dict get $figures lines] {
            dict set values line_$line [expr {abs($residual)}]
        }
        dict for {key value} $values {
            if {![dict exists $worst $key] || $value > [lindex [dict get $worst $key] 0]} {
                dict set worst $key [list $value $name]
            }
        }
    }
    return $worst
}

# Deck of one run, with the block or with an ideal amplifier in its place.
# The ideal amplifier has a differential gain of ideal_gain and a pole that
# puts its unity-gain frequency near 16 GHz, because an amplifier without a
# pole stalls the transient while the off switches couple its outputs back
# to its inputs.
proc step::deck_text {root netlist header sizes vectors output amplifier} {
    variable deck
    variable network
    variable stop
    variable step
    variable ideal_gain
    set save "save [join $vectors]"
    set control [list $save "tran 20p $stop 0 20p" "set wr_singlescale" "set wr_vecnames" \
        "wrdata ${output}_rise.txt [join $vectors]" "alterparam step = -$step" "reset" \
        "tran 20p $stop 0 20p" "wrdata ${output}_fall.txt [join $vectors]"]
    set parameters [dict merge [operating::deck_parameters $sizes] [dict create step $step ideal_gain $ideal_gain]]
    set text [operating::deck $deck ".include $header" $parameters [list $netlist $network] $control]
    if {$amplifier eq "ideal"} {
        set lines {}
        foreach line [split $text \n] {
            if {[string match "Xdut *" $line]} {
                lappend lines \
                    "Gidealp 0 ideal_p inp inn 0.5" "Ridealp ideal_p 0 {ideal_gain}" "Cidealp ideal_p 0 10p" "Eidealp outp vcm ideal_p 0 1" \
                    "Gidealn 0 ideal_n inn inp 0.5" "Ridealn ideal_n 0 {ideal_gain}" "Cidealn ideal_n 0 10p" "Eidealn outn vcm ideal_n 0 1"
            } elseif {[string match "Iref *" $line]} {
                continue
            } else {
                lappend lines $line
            }
        }
        set text [join $lines \n]
    }
    return $text
}

# Run both directions with the block and with the ideal amplifier, and
# return the figures of each direction
proc step::measure {root netlist header folder} {
    variable directions
    set sizes [operating::read_sizes [file join $root design boost_ota.sizes]]
    set subckts [operating::read_netlist $netlist]
    set found [operating::classify [operating::block_devices $subckts]]

    # one finger of each side of the pair
    set fingers {}
    foreach gate {inp inn} {
        dict for {drain group} [dict get $found pair] {
            if {[dict get [lindex $group 0] gate] eq $gate} {
                lappend fingers "@[dict get [lindex $group 0] vector]\[id\]"
            }
        }
    }
    if {[llength $fingers] != 2} {
        error "the pair has no finger on each input"
    }

    variable lines
    set names [concat {time outp outn gp gn hp hn first second} $lines]
    set vectors [concat outp outn xdut.gp xdut.gn xdut.hp xdut.hn $fingers \
        [lmap line $lines {expr {$line eq "ibias" ? "ibias" : "xdut.$line"}}]]
    set run [file join $folder step]
    operating::run $run [deck_text $root $netlist $header $sizes $vectors real block]
    set ideal_run [file join $folder ideal]
    operating::run $ideal_run [deck_text $root $netlist $header $sizes {outp outn} ideal ideal]

    set results [dict create]
    dict for {name sign} $directions {
        set real [read_columns [file join $run real_$name.txt] $names]
        set ideal [read_columns [file join $ideal_run ideal_$name.txt] {time outp outn}]
        dict set results $name [direction $real $ideal $sign]
    }
    return $results
}

# Sizer's settling figures and booster travel at one corner, or an empty
# dict and a note where the file or the corner is missing
proc step::predictions {path corner} {
    if {![file exists $path]} {
        return [list {} "$path is missing"]
    }
    set corners {}
    if {[catch {source $path} message] || [catch {dict size $corners}]} {
        error "the corner predictions $path cannot be read: $message"
    }
    if {![dict exists $corners $corner]} {
        return [list {} "$path has no entry for $corner"]
    }
    set entry [dict get $corners $corner]
    set prediction [dict create]
    foreach key {settling_ns slew_ns recovery_ns static_pct} {
        if {![dict exists $entry main $key]} {
            return [list {} "$path holds no settling figures for $corner"]
        }
        dict set prediction $key [dict get $entry main $key]
    }
    foreach booster {booster_p booster_n} {
        foreach key {travel_down travel_up} {
            if {![dict exists $entry $booster $key]} {
                return [list {} "$path holds no travel of $booster"]
            }
        }
        dict set prediction $booster [expr {max([dict get $entry $booster travel_down], [dict get $entry $booster travel_up]) * 1e3}]
    }
    if {![dict exists $entry lines]} {
        return [list {} "$path holds no bias line residuals for $corner"]
    }
    dict for {key value} $prediction {
        if {![string is double -strict $value]} {
            error "the entry for $corner in $path gives $key as '$value'"
        }
    }
    set lines [dict get $entry lines]
    if {[catch {dict size $lines}]} {
        error "the entry for $corner in $path gives its bias lines as '$lines'"
    }
    dict for {line pair} $lines {
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]] || ![string is double -strict [lindex $pair 1]]} {
            error "the entry for $corner in $path gives the bias line $line as '$pair'"
        }
    }
    dict set prediction lines $lines
    list $prediction ""
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            puts stderr "step: $name is not set; signoff runs this bench"
            exit 2
        }
    }
    set corner $env(SIGNOFF_CORNER)
    if {[catch {
        lassign [step::predictions [file join $root build sizing corners.tcl] $corner] prediction note
        set started [clock milliseconds]
        set results [step::measure $root $env(SIGNOFF_NETLIST) $env(SIGNOFF_HEADER) $env(SIGNOFF_DIR)]
        set worst [step::worst $results]
    } message]} {
        puts stderr "step: $message"
        exit 1
    }

    # each direction, then the worst beside the sizer
    puts [format "step: %s, %.1f s" $corner [expr {([clock milliseconds] - $started) / 1e3}]]
    dict for {name figures} $results {
        set settled [dict get $figures settling]
        puts [format "step: %s to %.4f V against %.4f V held ideally, settled %s, static error %.4f%%, common mode %.3f mV from its final value at 40 ns, pair steered %.2f ns, booster_p output moves %.0f mV, booster_n %.0f mV" \
            $name [dict get $figures final] [dict get $figures target] \
            [expr {$settled eq "" ? "never within the run" : [format "in %.2f ns" $settled]}] \
            [dict get $figures static] [dict get $figures cm] [dict get $figures steered] \
            [dict get $figures booster_p] [dict get $figures booster_n]]
        if {$settled eq ""} {
            puts "step: the $name step is still outside its band at the end of the run, so its settling is reported as the whole run"
        } elseif {![dict get $figures cm_held]} {
            puts [format "step: the %s step's output common mode is %.3f mV from its final value at 40 ns, more than 1 mV, so its settling is reported as the whole run" \
                $name [dict get $figures cm]]
        }
    }
    if {$note ne ""} {
        puts "step: no sizer prediction for $corner, as $note"
    } else {
        puts [format "step: the sizer predicts settling in %.2f ns, slewing %.2f ns and booster recovery %.2f ns, a static error of %.4f%%, and booster outputs that travel %.0f mV (booster_p) and %.0f mV (booster_n)" \
            [dict get $prediction settling_ns] [dict get $prediction slew_ns] [dict get $prediction recovery_ns] \
            [dict get $prediction static_pct] [dict get $prediction booster_p] [dict get $prediction booster_n]]
    }
    # each bias line beside the sizer's residual
    set measured {}
    foreach line $step::lines {
        set name [string map {xbias. ""} $line]
        set text [format "%s %.4f" $name [lindex [dict get $worst line_$line] 0]]
        if {$note eq "" && [dict exists $prediction lines $name]} {
            append text [format " (%.4f)" [expr {abs([lindex [dict get $prediction lines $name] 0]) * 1e3}]]
        }
        lappend measured $text
    }
    puts "step: bias lines 40 ns after the hold edge, mV from their final values, the sizer's in brackets: [join $measured {, }]"
    set static [lindex [dict get $worst static] 1]
    puts [format "settling_ns = %.4g" [lindex [dict get $worst settling] 0]]
    puts [format "static_error_pct = %.4g" [dict get $results $static static]]
    puts [format "cm_settle_mv = %.4g" [lindex [dict get $worst cm] 0]]
    puts [format "steered_ns = %.4g" [lindex [dict get $worst steered] 0]]
    puts [format "booster_p_excursion_mv = %.4g" [lindex [dict get $worst booster_p] 0]]
    puts [format "booster_n_excursion_mv = %.4g" [lindex [dict get $worst booster_n] 0]]
}
