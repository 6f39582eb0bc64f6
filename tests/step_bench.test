# Step bench

source [file join $root characterise common.tcl]
source [file join $root benches step.tcl]
source [file join $root benches loop.tcl]
set step_scratch [file join $root build tests step_bench]
file delete -force $step_scratch
file mkdir $step_scratch

# Transient of a held step: the differential output reaches target with a
# first-order tail that leaves the band at the given time after the hold
# edge, and the common mode ends cm_final away from where it is at 40 ns
proc step_wave {target leave {cm_offset 0.0} {cm_final 0.64} {line_kick 0.0}} {
    set edge $::step::hold_edge
    set band [expr {$::step::accuracy * $::step::step}]
    set tau 6e-9
    set initial [expr {$band * exp(($leave) / $tau)}]
    set columns [dict create time {} outp {} outn {} gp {} gn {} hp {} hn {} first {} second {}]
    foreach line $::step::lines {
        dict set columns $line {}
    }
    for {set index 0} {$index <= 2400} {incr index} {
        set time [expr {$index * 5e-11}]
        if {$time < $edge} {
            set differential 0.0
        } else {
            set differential [expr {$target - ($target > 0 ? 1 : -1) * $initial * exp(-($time - $edge) / $tau)}]
        }
        set common [expr {$time <= $edge + 4.1e-8 ? $cm_final + $cm_offset : $cm_final}]
        dict lappend columns time $time
        dict lappend columns outp [expr {$common + $differential / 2}]
        dict lappend columns outn [expr {$common - $differential / 2}]
        foreach name {gp gn hp hn} {
            dict lappend columns $name 0.9
        }
        dict lappend columns first 2e-6
        dict lappend columns second 2e-6

        # every bias line at 0.5 V, vtail kicked at the edge with a decay
        # of 30 ns
        foreach line $::step::lines {
            set kick [expr {$line eq "vtail" && $time >= $edge ? $line_kick * exp(-($time - $edge) / 3e-8) : 0.0}]
            dict lappend columns $line [expr {0.5 + $kick}]
        }
    }
    return $columns
}

# Ideal run's columns that end on the given differential value
proc step_ideal {value} {
    dict create time {0 1.2e-7} outp [list 0.64 [expr {0.64 + $value / 2}]] outn [list 0.64 [expr {0.64 - $value / 2}]]
}

# Columns written as a result file, with the given header
proc step_file {name columns names} {
    set lines [list [join $names " "]]
    set count [llength [dict get $columns time]]
    for {set index 0} {$index < $count} {incr index} {
        lappend lines [join [lmap key [dict keys $columns] {lindex [dict get $columns $key] $index}] " "]
    }
    set path [file join $::step_scratch $name.txt]
    write_file $path "[join $lines \n]\n"
    return $path
}

puts "tests: step bench settling measure"

test step-settle-before {a step that leaves the band 1 ns before 40 ns settles in 39 ns} -body {
    set figures [step::direction [step_wave 0.4 39e-9] [step_ideal 0.4] 1]
    format %.2f [step::reported $figures]
} -result 39.00

test step-settle-after {a step that leaves the band 1 ns after 40 ns settles in 41 ns, past the limit} -body {
    set figures [step::direction [step_wave 0.4 41e-9] [step_ideal 0.4] 1]
    set reported [step::reported $figures]
    list [format %.2f $reported] [expr {$reported > $::step::limit * 1e9}]
} -result {41.00 1}

test step-settle-falling {a falling step is measured on its own sense} -body {
    set figures [step::direction [step_wave -0.4 30e-9] [step_ideal -0.4] -1]
    format %.2f [step::reported $figures]
} -result 30.00

test step-settle-off-ideal {a step that settles on its own value 0.5 mV off the ideal value never settles} -body {
    set figures [step::direction [step_wave 0.4 20e-9] [step_ideal 0.4005] 1]
    list [dict get $figures settling] [expr {[step::reported $figures] > $::step::limit * 1e9}] \
        [format %.3f [dict get $figures static]]
} -result {{} 1 0.125}

test step-cm-past {a common mode 1.1 mV from its final value at 40 ns reports the settling past the limit} -body {
    set figures [step::direction [step_wave 0.4 20e-9 1.1e-3] [step_ideal 0.4] 1]
    list [format %.2f [dict get $figures cm]] [dict get $figures cm_held] [format %.1f [step::reported $figures]]
} -result {1.10 0 100.0}

test step-cm-inside {a common mode 0.9 mV from its final value at 40 ns leaves the settling as measured} -body {
    set figures [step::direction [step_wave 0.4 20e-9 0.9e-3] [step_ideal 0.4] 1]
    list [format %.2f [dict get $figures cm]] [dict get $figures cm_held] [format %.2f [step::reported $figures]]
} -result {0.90 1 20.00}

test step-worst-orders {unequal rising and falling steps give the slower one in either order} -body {
    set rise [step::direction [step_wave 0.4 25e-9] [step_ideal 0.4] 1]
    set fall [step::direction [step_wave -0.4 31e-9] [step_ideal -0.4] -1]
    set first [step::worst [dict create rise $rise fall $fall]]
    set second [step::worst [dict create fall $fall rise $rise]]
    list [format %.2f [lindex [dict get $first settling] 0]] [lindex [dict get $first settling] 1] \
        [format %.2f [lindex [dict get $second settling] 0]] [lindex [dict get $second settling] 1]
} -result {31.00 fall 31.00 fall}

test step-worst-static {the larger static error is picked in either order, whatever its sign} -body {
    set small [step::direction [step_wave 0.4 20e-9] [step_ideal 0.4001] 1]
    set large [step::direction [step_wave -0.4 20e-9] [step_ideal -0.4003] -1]
    list [lindex [dict get [step::worst [dict create a $small b $large]] static] 1] \
        [lindex [dict get [step::worst [dict create b $large a $small]] static] 1]
} -result {b b}

test step-line-residual-measure {a line kicked by 1 mV at the edge and decaying in 30 ns is 1 mV (exp(-40/30) - exp(-100/30)) = 0.228 mV from its final value at 40 ns} -body {
    set figures [step::direction [step_wave 0.4 20e-9 0.0 0.64 1e-3] [step_ideal 0.4] 1]
    list [format %.3f [dict get $figures lines vtail]] [format %.3f [dict get $figures lines vsink]]
} -result {0.228 0.000}

test step-line-residual-worst {the larger line residual is picked in either order} -body {
    set small [step::direction [step_wave 0.4 20e-9 0.0 0.64 1e-3] [step_ideal 0.4] 1]
    set large [step::direction [step_wave -0.4 20e-9 0.0 0.64 -2e-3] [step_ideal -0.4] -1]
    list [lindex [dict get [step::worst [dict create a $small b $large]] line_vtail] 1] \
        [lindex [dict get [step::worst [dict create b $large a $small]] line_vtail] 1]
} -result {b b}

test step-ideal-short {an ideal run that holds far less than the step is refused} -body {
    catch {step::direction [step_wave 0.4 20e-9] [step_ideal 0.1] 1} message
    set message
} -result "the ideal amplifier holds 0.1000 V, not a step of 0.4 V"

puts "tests: step bench steering and excursion"

test step-steered {the pair counts as steered only while its smaller side is under 5% of the sum} -body {
    set times {0 1e-9 2e-9 3e-9 4e-9}
    list [format %.2f [expr {[step::steered_time $times {1 0.01 0.01 0.5 1} {1 1 1 0.5 1} 0.05 0] * 1e9}]] \
        [format %.2f [expr {[step::steered_time $times {1 0.06 0.06 0.5 1} {1 1 1 0.5 1} 0.05 0] * 1e9}]]
} -result {1.00 0.00}

test step-excursion {the excursion is the greatest distance either way from the level at the hold edge} -body {
    set times {0 1e-9 2e-9 3e-9}
    list [format %.3f [step::excursion $times {0.9 0.9 0.75 0.95} 1e-9]] [format %.3f [step::excursion $times {0.9 0.9 1.02 0.85} 1e-9]]
} -result {0.150 0.120}

puts "tests: step bench results and predictions"

test step-read-missing {a missing result file is refused} -body {
    catch {step::read_columns [file join $step_scratch none.txt] {time outp outn}} message
    string match "the transient result * is missing" $message
} -result 1

test step-read-garbled {a result row with a word in it is refused} -body {
    set path [step_file garbled [dict create time {0 1e-9} outp {0.6 0.6x} outn {0.6 0.6}] {time outp outn}]
    catch {step::read_columns $path {time outp outn}} message
    string match "the transient result * has a garbled row: *" $message
} -result 1

test step-read-header {a result file with a column short is refused} -body {
    set path [step_file short [dict create time {0 1e-9} outp {0.6 0.6}] {time outp}]
    catch {step::read_columns $path {time outp outn}} message
    string match "the transient result * has the header 'time outp', not the 3 columns *" $message
} -result 1

test step-read-backwards {a result file that goes back in time is refused} -body {
    set path [step_file backwards [dict create time {0 2e-9 1e-9} outp {0.6 0.6 0.6} outn {0.6 0.6 0.6}] {time outp outn}]
    catch {step::read_columns $path {time outp outn}} message
    string match "the transient result * goes back in time at 1e-9 s" $message
} -result 1

test step-predictions-missing {a corner file without settling figures gives no prediction and says so} -body {
    set path [file join $step_scratch corners.tcl]
    write_file $path "set corners {tt {main {vdd 1.4}}}\n"
    lassign [step::predictions $path tt] prediction note
    list $prediction [string match "* holds no settling figures for tt" $note]
} -result {{} 1}

test step-predictions-garbled {a corner file that cannot be read is refused} -body {
    set path [file join $step_scratch garbled.tcl]
    write_file $path "set corners \{tt \{main\n"
    catch {step::predictions $path tt} message
    string match "the corner predictions * cannot be read: *" $message
} -result 1

# The bench at tt: its static error against 1 / (beta A) from the loop
# bench on the same netlist, a second figure that catches a factor of 2
puts "tests: step bench at tt against the loop bench"
set step_library [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
    sky130A libs.tech combined sky130.lib.spice]
set step_netlist [file join $step_scratch cells.spice]
write_file $step_netlist [join [lmap step_cell {bias_gen cmfb input_pair booster_p booster_n boost_ota} \
    {read_file [file join $root netlist $step_cell.spice]}] \n]
set step_header [file join $step_scratch header.spice]
write_file $step_header [join [list [operating::models $step_library tt typical typical] ".temp 27" ".param vdd=1.4"] \n]

set step_tt [step::measure $root $step_netlist $step_header $step_scratch]

test step-static-loop {the static error at tt agrees with 1 / (beta A) of the loop bench within 50%} -body {
    set results $step_tt
    set loop [loop::measure $root $step_netlist $step_header $step_scratch]
    set hand [expr {100.0 / ([dict get $loop beta] * 10 ** ([dict get $loop dc_gain_db] / 20.0))}]
    set measured [dict get $results rise static]
    puts [format "tests: static error %.4f%% rising and %.4f%% falling, 1 / (beta A) %.4f%%" \
        $measured [dict get $results fall static] $hand]
    expr {abs($measured / $hand - 1) < 0.5}
} -result 1

# The sizer's residual of vtail, the line that the hold edge kicks most
# directly, against the bench at tt, within a factor of 2 either way
test step-line-residual-sizer {vtail's residual 40 ns after the hold edge at tt is within a factor of 2 of the sizer's} -body {
    lassign [step::predictions [file join $root build sizing corners.tcl] tt] prediction note
    if {$note ne ""} {
        error $note
    }
    set predicted [expr {abs([lindex [dict get $prediction lines vtail] 0]) * 1e3}]
    set measured [expr {max(abs([dict get $step_tt rise lines vtail]), abs([dict get $step_tt fall lines vtail]))}]
    puts [format "tests: vtail %.5f mV from its final value at 40 ns, the sizer %.5f mV" $measured $predicted]
    expr {$measured < 2 * $predicted && $predicted < 2 * $measured}
} -result 1
