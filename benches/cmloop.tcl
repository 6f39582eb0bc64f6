#!/usr/bin/env tclsh
# Common-mode loop bench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches operating.tcl]
source [file join $root benches loop.tcl]

namespace eval cmloop {
    variable deck [file join [file dirname [file normalize [info script]]] cmloop.spice]
    variable limit 45.0

    # Loops, each with the cell that drives it, the nets of that cell's
    # instance that are opened, and the probes in those nets
    variable loops {
        cmfb      {cell cmfb      nets {vcmfb}  probes {cmfb}}
        booster_p {cell booster_p nets {gp gn}  probes {gp gn}}
        booster_n {cell booster_n nets {hp hn}  probes {hp hn}}
    }
}

# Netlist text with the block's loops opened: in the instance of each
# loop's cell, each opened net is renamed NET_drive, and both names become
# ports of the block after its own
proc cmloop::opened {text} {
    variable loops
    set lines [split $text \n]
    set start [lsearch -regexp $lines {^\.subckt\s+boost_ota\s}]
    if {$start < 0} {
        error "the netlist has no subckt boost_ota"
    }
    set end [lsearch -start $start -regexp $lines {^\.ends}]
    if {$end < 0} {
        error "the subckt boost_ota has no .ends"
    }

    # join continuation lines of the block, so that an instance is one line
    set body {}
    foreach line [lrange $lines [expr {$start + 1}] [expr {$end - 1}]] {
        if {[string match "+*" $line] && [llength $body] > 0} {
            lset body end "[lindex $body end] [string range $line 1 end]"
        } else {
            lappend body $line
        }
    }

    set ports {}
    dict for {name loop} $loops {
        set cell [dict get $loop cell]
        set count 0
        set index 0
        foreach line $body {
            set words [regexp -all -inline {\S+} $line]
            set nodes {}
            foreach word [lrange $words 1 end] {
                if {[string match *=* $word]} {
                    break
                }
                lappend nodes $word
            }
            if {[string match -nocase x* [lindex $words 0]] && [lindex $nodes end] eq $cell} {
                incr count
                foreach net [dict get $loop nets] {
                    set position [lsearch -exact [lrange $nodes 0 end-1] $net]
                    if {$position < 0} {
                        error "the instance [lindex $words 0] of $cell does not reach the net $net"
                    }
                    lset words [expr {$position + 1}] ${net}_drive
                }
                lset body $index [join $words]
            }
            incr index
        }
        if {$count != 1} {
            error "the block holds $count instances of $cell, not one"
        }
        foreach net [dict get $loop nets] {
            lappend ports ${net}_drive $net
        }
    }
    set header "[lindex $lines $start] [join $ports]"
    join [concat [lrange $lines 0 [expr {$start - 1}]] [list $header] $body [lrange $lines $end end]] \n
}

# Control lines of the bench: for each loop, a run with its voltage probes
# and a run with its current probes, and its loop gain written out. The
# AC plots are numbered in the order of the runs.
proc cmloop::control_lines {} {
    variable loops
    set lines {}
    set plot 0
    dict for {name loop} $loops {
        set probes [dict get $loop probes]
        set count [llength $probes]
        foreach probe $probes {
            lappend lines "alter @vprobe_$probe\[acmag\] = 1"
        }
        lappend lines "ac dec 40 1 10G"
        set drivers [join [lmap probe $probes {string cat "v(" [lindex [dict get $loop nets] [lsearch -exact $probes $probe]] "_drive)"}] " + "]
        set loads [join [lmap net [dict get $loop nets] {string cat "v(" $net ")"}] " + "]
        lappend lines "let tv_$name = -($drivers) / ($loads)"
        foreach probe $probes {
            lappend lines "alter @vprobe_$probe\[acmag\] = 0" "alter @iprobe_$probe\[acmag\] = 1"
        }
        lappend lines "ac dec 40 1 10G"
        set into [join [lmap probe $probes {string cat "i(vprobe_" $probe ")"}] " + "]
        lappend lines "let into_drive = $into" "let into_load = $count - into_drive" "let ti = into_drive / into_load" \
            "let tv = ac[expr {$plot + 1}].tv_$name"
        incr plot 2
        lappend lines "let t = (tv * ti - 1) / (tv + ti + 2)" "let t_mag = mag(t)" "let t_phase = cph(t) * 180 / pi" \
            "set wr_singlescale" "set wr_vecnames" "wrdata $name.txt t_mag t_phase"
        foreach probe $probes {
            lappend lines "alter @iprobe_$probe\[acmag\] = 0"
        }
    }
    return $lines
}

# Unity-gain frequency and phase margin of one loop's rows
proc cmloop::margin {rows} {
    set over [loop::crossing $rows 1]
    set start [expr {360.0 * round([lindex $rows 0 2] / 360.0)}]
    dict create \
        dc_db [expr {20 * log10([lindex $rows 0 1])}] \
        ugf_mhz [expr {[lindex $over 0] / 1e6}] \
        margin [expr {180.0 + [lindex $over 2] - $start}]
}

# Loop with the least phase margin, as its name and its figures
proc cmloop::worst {figures} {
    set worst ""
    dict for {name loop} $figures {
        if {$worst eq "" || [dict get $loop margin] < [dict get $figures $worst margin]} {
            set worst $name
        }
    }
    if {$worst eq ""} {
        error "no loop was measured"
    }
    list $worst [dict get $figures $worst]
}

# Whether a loop's margin meets the limit
proc cmloop::holds {figures} {
    variable limit
    expr {[dict get $figures margin] >= $limit}
}

# Run the bench on a netlist in a folder and return each loop's figures
proc cmloop::measure {root netlist header folder} {
    variable deck
    variable loops
    set sizes [operating::read_sizes [file join $root design boost_ota.sizes]]
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    file mkdir $folder
    set opened [file join $folder opened.spice]
    set channel [open $opened w]
    puts -nonewline $channel [opened $text]
    close $channel

    set run [file join $folder cmloop]
    operating::run $run [operating::deck $deck ".include $header" [operating::deck_parameters $sizes] \
        [list $opened $operating::network] [control_lines]]
    set figures [dict create]
    foreach name [dict keys $loops] {
        dict set figures $name [margin [loop::read_rows [file join $run $name.txt] {frequency t_mag t_phase}]]
    }
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            puts stderr "cmloop: $name is not set; signoff runs this bench"
            exit 2
        }
    }
    if {[catch {
        set figures [cmloop::measure $root $env(SIGNOFF_NETLIST) $env(SIGNOFF_HEADER) $env(SIGNOFF_DIR)]
        lassign [cmloop::worst $figures] worst least
    } message]} {
        puts stderr "cmloop: $message"
        exit 1
    }
    dict for {name loop} $figures {
        puts [format "cmloop: %s loop, %.1f dB at 1 Hz, unity gain at %.2f MHz, phase margin %.2f deg%s" $name \
            [dict get $loop dc_db] [dict get $loop ugf_mhz] [dict get $loop margin] \
            [expr {[cmloop::holds $loop] ? "" : ", below 45 deg"}]]
    }
    foreach name [dict keys $figures] {
        puts [format "%s_ugf_mhz = %.5g" $name [dict get $figures $name ugf_mhz]]
        puts [format "%s_phase_margin_deg = %.5g" $name [dict get $figures $name margin]]
    }
    puts "cmloop: the least margin is the $worst loop's"
    puts [format "cm_phase_margin_deg = %.5g" [dict get $least margin]]
}
