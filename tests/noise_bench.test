# Noise bench

source [file join $root characterise common.tcl]
source [file join $root benches noise.tcl]
set noise_scratch [file join $root build tests noise_bench]
file delete -force $noise_scratch
file mkdir $noise_scratch
set noise_library [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
    sky130A libs.tech combined sky130.lib.spice]
set noise_cells {bias_gen cmfb input_pair booster_p booster_n boost_ota}

# ASCII raw text of spectra on the given frequencies, name -> values
proc noise_raw_text {frequencies spectra} {
    set names [concat frequency [dict keys $spectra]]
    set lines [list "Title: synthetic" "Plotname: Noise Spectral Density Curves" "Flags: real" \
        "No. Variables: [llength $names]" "No. Points: [llength $frequencies]" Variables:]
    foreach name $names index [lsearch -all $names *] {
        lappend lines "\t$index\t$name\tvoltage-density"
    }
    lappend lines Values:
    foreach frequency $frequencies point [lsearch -all $frequencies *] {
        lappend lines [format " %d\t%.15e" $point $frequency]
        foreach values [dict values $spectra] {
            lappend lines [format "\t%.15e" [lindex $values $point]]
        }
        lappend lines ""
    }
    join $lines \n
}

# Spectra read back from raw text
proc noise_read {text} {
    set path [file join $::noise_scratch case.raw]
    write_file $path $text
    noise::read_raw $path
}

# Frequencies of a sweep from 1.3 kHz, seven points a decade, so that
# 1 MHz falls between two points
set noise_sweep [lmap noise_step [lsearch -all [lrepeat 30 x] x] {expr {1.3e3 * 10 ** ($noise_step / 7.0)}}]

# Raw text of one device of the block, one pair finger in two parts
set noise_device m.xdut.xpair.xa0.msky130_fd_pr__pfet_01v8_lvt
set noise_pair [dict create \
    inoise_spectrum {2e-09 1e-09} \
    onoise.$noise_device {5e-09 5e-09} \
    onoise.$noise_device.1overf {3e-09 3e-09} \
    onoise.$noise_device.id {4e-09 4e-09} \
    onoise_spectrum {5e-09 5e-09}]

# Reading the raw file
puts "tests: noise bench raw file"

test noise-raw-read {every spectrum is read at every point} -body {
    set noise_spectra [noise_read [noise_raw_text {1e3 1e6} $noise_pair]]
    list [llength [dict get $noise_spectra frequencies]] [dict get $noise_spectra spectra onoise.$noise_device.id]
} -result {2 {4.000000000000000e-09 4.000000000000000e-09}}

test noise-raw-garbled {a value that is no number is refused, not read as zero} -body {
    set noise_text [string map {4.000000000000000e-09 4.0e-09x} [noise_raw_text {1e3 1e6} $noise_pair]]
    catch {noise_read $noise_text} noise_message
    set noise_message
} -match glob -result "* gives onoise.$noise_device.id as '4.0e-09x' at point 0"

test noise-raw-empty {an empty value line is refused, not read as zero} -body {
    set noise_text [string map [list "\t4.000000000000000e-09\n" "\t\n"] [noise_raw_text {1e3 1e6} $noise_pair]]
    catch {noise_read $noise_text} noise_message
    set noise_message
} -match glob -result "* gives onoise.$noise_device.id as '' at point 0"

test noise-raw-missing-line {a point one value short is refused} -body {
    set noise_lines [split [noise_raw_text {1e3 1e6} $noise_pair] \n]
    set noise_index [lsearch -exact $noise_lines "\t4.000000000000000e-09"]
    catch {noise_read [join [lreplace $noise_lines $noise_index $noise_index] \n]} noise_message
    set noise_message
} -match glob -result "* gives onoise_spectrum as '' at point 0"

test noise-raw-nan {a value of NaN is refused} -body {
    set noise_text [string map {3.000000000000000e-09 nan} [noise_raw_text {1e3 1e6} $noise_pair]]
    catch {noise_read $noise_text} noise_message
    set noise_message
} -match glob -result "* gives onoise.$noise_device.1overf as 'nan' at point 0"

test noise-raw-absent {a device of the block without a spectrum is refused} -body {
    set noise_spectra [noise_read [noise_raw_text {1e3 1e6} $noise_pair]]
    set noise_list [list [dict create path xdut.xpair.xa0 vector $noise_device] \
        [dict create path xdut.xpair.xa1 vector m.xdut.xpair.xa1.msky130_fd_pr__pfet_01v8_lvt]]
    catch {noise::require $noise_list [noise::powers $noise_spectra 1e6]} noise_message
    set noise_message
} -result {ngspice wrote no noise of xdut.xpair.xa1}

test noise-raw-no-output {a run without the output spectrum is refused} -body {
    set noise_spectra [noise_read [noise_raw_text {1e3 1e6} [dict remove $noise_pair onoise_spectrum]]]
    catch {noise::gain $noise_spectra 1e6} noise_message
    set noise_message
} -result {ngspice wrote no spectrum onoise_spectrum}

# Value at 1 MHz
puts "tests: noise bench interpolation at 1 MHz"

test noise-at-ascending {a spectrum linear in log frequency is read exactly at 1 MHz, rising sweep} -body {
    set noise_values [lmap noise_frequency $noise_sweep {expr {2.0 + 3.0 * log10($noise_frequency)}}]
    format %.9f [noise::at $noise_sweep $noise_values 1e6]
} -result 20.000000000

test noise-at-descending {the same spectrum in a falling sweep gives the same value} -body {
    set noise_values [lmap noise_frequency $noise_sweep {expr {2.0 + 3.0 * log10($noise_frequency)}}]
    format %.9f [noise::at [lreverse $noise_sweep] [lreverse $noise_values] 1e6]
} -result 20.000000000

test noise-at-grid {a point on 1 MHz is taken as it is, in either order} -body {
    set noise_frequencies {1e5 1e6 1e7}
    list [noise::at $noise_frequencies {1.0 7.0 3.0} 1e6] [noise::at [lreverse $noise_frequencies] {3.0 7.0 1.0} 1e6]
} -result {7.0 7.0}

test noise-at-outside {a sweep that ends below 1 MHz is refused} -body {
    catch {noise::at {1e3 1e4 1e5} {1.0 2.0 3.0} 1e6} noise_message
    set noise_message
} -result {the sweep from 1000 to 100000 Hz does not reach 1e+06 Hz}

test noise-power-squares {the power is read from the squared densities} -body {
    set noise_spectra [noise_read [noise_raw_text {1e5 1e7} [dict create onoise_spectrum {1e-09 3e-09}]]]
    format %.4g [noise::power $noise_spectra onoise_spectrum 1e6]
} -result 5e-18

# Devices, parts and groups
puts "tests: noise bench devices and classes"

test noise-devices-names {totals and parts are told apart with either separator} -body {
    set noise_list [noise::devices [list inoise_spectrum onoise_spectrum onoise.$noise_device onoise.$noise_device.1overf \
        onoise.$noise_device.id onoise_r.xdut.xbias.r1 onoise_r.xdut.xbias.r1_thermal onoise_rdcn onoise_rdcn_1overf]]
    lmap noise_name [lsort [dict keys $noise_list]] {list $noise_name [lsort [dict keys [dict get $noise_list $noise_name]]]}
} -result [list [list $noise_device {{} 1overf id}] {r.xdut.xbias.r1 {{} thermal}} {rdcn {{} 1overf}}]

test noise-parts-split {1/f is flicker and every other part thermal} -body {
    set noise_spectra [noise_read [noise_raw_text {1e3 1e6} $noise_pair]]
    set noise_power [dict get [noise::powers $noise_spectra 1e6] $noise_device]
    list [format %.3g [dict get $noise_power thermal]] [format %.3g [dict get $noise_power flicker]]
} -result {1.6e-17 9e-18}

test noise-parts-short {parts that miss the device's total are refused} -body {
    set noise_spectra [noise_read [noise_raw_text {1e3 1e6} [dict remove $noise_pair onoise.$noise_device.id]]]
    catch {noise::powers $noise_spectra 1e6} noise_message
    set noise_message
} -match glob -result "the parts of $noise_device add up to 9e-18 V2/Hz, not its total of 2.5e-17 V2/Hz"

# Netlist of a pair and a bias cell, the bias in no class
set noise_case {
.subckt bias ibias vtail vdd vss
XB0 vtail vtail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1
.ends
.subckt boost_ota vdd vss inp inn ibias
Xbias ibias vtail vdd vss bias
XA0 xn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
XB1 xp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
.ends
}
set noise_rule {pair {model pfet_01v8_lvt drain {xp xn} gate {inp inn} source tail}}

# Groups of the case with one output power for every device, the bench's
# own switch among them
proc noise_grouped {} {
    set path [file join $::noise_scratch case.spice]
    write_file $path $::noise_case
    set subckts [operating::read_netlist $path]
    set devices [operating::block_devices $subckts]
    set found [operating::classify $devices $::noise_rule]
    set powers [dict create \
        m.xdut.xa0.msky130_fd_pr__pfet_01v8_lvt {thermal 4e-18 flicker 1e-18} \
        m.xdut.xb1.msky130_fd_pr__pfet_01v8_lvt {thermal 4e-18 flicker 2e-18} \
        m.xdut.xbias.xb0.msky130_fd_pr__pfet_01v8_lvt {thermal 3e-19 flicker 5e-20} \
        r.xdut.xbias.r1 {thermal 7e-20 flicker 0.0} \
        m.xsnp.msky130_fd_pr__nfet_01v8_lvt {thermal 9e-18 flicker 0.0}]
    list [noise::group $powers $found $subckts] $powers
}

test noise-group-other {a device of no class goes to other under its cell and does not vanish} -body {
    lassign [noise_grouped] noise_groups
    set noise_other [dict get $noise_groups other bias]
    list [dict keys [dict get $noise_groups other]] [format %.3g [dict get $noise_other thermal]] [format %.3g [dict get $noise_other flicker]]
} -result {bias 3.7e-19 5e-20}

test noise-group-class {both sides of a class add into it} -body {
    lassign [noise_grouped] noise_groups
    set noise_class [dict get $noise_groups classes pair]
    list [format %.3g [dict get $noise_class thermal]] [format %.3g [dict get $noise_class flicker]]
} -result {8e-18 3e-18}

test noise-group-total {the classes and other add up to the block's total, without the bench's switch} -body {
    lassign [noise_grouped] noise_groups noise_powers
    list [format %.4g [noise::grouped_total $noise_groups]] [format %.4g [noise::total $noise_powers]] [format %.4g [noise::total $noise_powers all]]
} -result {1.142e-17 1.142e-17 2.042e-17}

test noise-gain {the gain is the output spectrum over the input-referred one} -body {
    set noise_spectra [noise_read [noise_raw_text {1e5 1e7} [dict create inoise_spectrum {1e-09 1e-09} onoise_spectrum {3e-09 1e-09}]]]
    format %.4f [noise::gain $noise_spectra 1e6]
} -result 2.2361

test noise-gain-loop {the noise gain is A over 1 + T, in a rising and a falling sweep} -body {
    set noise_rows {{1e5 200 -10 100 0} {1e7 200 -30 100 0}}
    list [format %.4f [noise::noise_gain $noise_rows 1e6]] [format %.4f [noise::noise_gain [lreverse $noise_rows] 1e6]]
} -result {1.9802 1.9802}

test noise-gain-sense {a loop gain at 180 deg subtracts from 1 and one at 0 deg adds} -body {
    list [format %.4f [noise::noise_gain {{1e5 8 0 3 180} {1e7 8 0 3 180}} 1e6]] \
        [format %.4f [noise::noise_gain {{1e5 8 0 3 0} {1e7 8 0 3 0}} 1e6]]
} -result {4.0000 2.0000}

test noise-gain-interpolated {the loop gain between two points is read linearly in log frequency} -body {
    format %.4f [noise::noise_gain {{1e5 100 0 9 0} {1e7 100 0 29 0}} 1e6]
} -result 5.0000

test noise-gain-short {a loop sweep that ends below 1 MHz is refused} -body {
    catch {noise::noise_gain {{1e3 8 0 3 0} {1e5 8 0 3 0}} 1e6} noise_message
    set noise_message
} -match glob -result "the sweep from 1000 to 100000 Hz does not reach 1e+06 Hz"

test noise-rows {each row refers its class to the input, and the counted classes add in power} -body {
    set noise_groups [dict create \
        classes {pair {thermal 4e-18 flicker 0.0} sink {thermal 8e-18 flicker 4e-18} tail {thermal 0.0 flicker 0.0}} \
        other {bias_gen {thermal 3.6e-17 flicker 0.0}}]
    lmap noise_row [noise::rows [dict create gain 2.0 grouped $noise_groups] {}] {
        list [lindex $noise_row 0] {*}[lmap noise_value [lrange $noise_row 1 end] {format %.3f $noise_value}]
    }
} -result {{pair 1.000 0.000 1.000} {sink 1.414 1.000 1.732} {tail 0.000 0.000 0.000} {{booster_p, all} 0.000 0.000 0.000} {{booster_n, all} 0.000 0.000 0.000} {other 3.000 0.000 3.000} {{  bias_gen} 3.000 0.000 3.000} {{pair, sink, source and boosters} 1.732 1.000 2.000}}

test noise-rows-boosters {each booster's classes add into its row and into the counted total} -body {
    set noise_groups [dict create \
        classes {pair {thermal 4e-18 flicker 0.0} booster_p.input {thermal 8e-18 flicker 0.0} booster_p.fold {thermal 4e-18 flicker 4e-18} booster_n.input {thermal 0.0 flicker 0.0}} \
        other {}]
    set noise_prediction {noise_pair_thermal 1e-09 noise_pair_flicker 0 noise_booster_p 2e-09 noise_booster_n 0 noise_total 2.3e-09}
    set noise_rows [noise::rows [dict create gain 2.0 grouped $noise_groups] $noise_prediction]
    lmap noise_row [lrange $noise_rows 4 end] {
        lmap noise_value $noise_row {if {[string is double -strict $noise_value]} {format %.3f $noise_value} else {set noise_value}}
    }
} -result {{{booster_p, all} 1.732 1.000 2.000 {} {} 2.000} {{booster_n, all} 0.000 0.000 0.000 {} {} 0.000} {other 0.000 0.000 0.000} {{pair, sink, source and boosters} 2.000 1.000 2.236 {} {} 2.300}}

test noise-rows-sizer {the sizer's parts stand beside the classes it counts and add in power} -body {
    set noise_groups [dict create classes {pair {thermal 4e-18 flicker 0.0} sink {thermal 8e-18 flicker 4e-18}} other {}]
    set noise_prediction {noise_pair_thermal 3e-09 noise_pair_flicker 4e-09 noise_sink_thermal 4e-09 noise_sink_flicker 3e-09 noise_booster_p 0 noise_booster_n 0 noise_total 7.2e-09}
    set noise_rows [noise::rows [dict create gain 2.0 grouped $noise_groups] $noise_prediction]
    lmap noise_row [list [lindex $noise_rows 0] [lindex $noise_rows end]] {
        lmap noise_value [lrange $noise_row 4 end] {if {$noise_value eq ""} {set noise_value} else {format %.3f $noise_value}}
    }
} -result {{3.000 4.000 5.000} {{} {} 7.200}}

# Sizer's predictions
puts "tests: noise bench predictions"

# Predictions of one corners file text at tt
proc noise_predicted {text} {
    set path [file join $::noise_scratch corners.tcl]
    write_file $path $text
    noise::predictions $path tt
}

set noise_figures {noise_pair_thermal 4.4e-09 noise_pair_flicker 3.5e-09 noise_sink_thermal 8.7e-09 noise_sink_flicker 2.7e-09 noise_source_thermal 4.2e-09 noise_source_flicker 1.2e-09 noise_booster_p 2.9e-09 noise_booster_n 0.5e-09 noise_total 1.19e-08}

test noise-predictions-read {every noise figure of the corner is read} -body {
    lassign [noise_predicted "set corners {tt {main {vdd 1.4 $noise_figures}}}"] noise_prediction noise_note
    list [dict get $noise_prediction noise_sink_thermal] [dict size $noise_prediction] $noise_note
} -result {8.7e-09 9 {}}

test noise-predictions-missing {a missing file gives no prediction and says so} -body {
    lassign [noise::predictions [file join $noise_scratch none.tcl] tt] noise_prediction noise_note
    list $noise_prediction [string match "* is missing" $noise_note]
} -result {{} 1}

test noise-predictions-corner {a corner without an entry gives no prediction and says so} -body {
    lassign [noise_predicted "set corners {ss_hot {main {vdd 1.3 $noise_figures}}}"] noise_prediction noise_note
    list $noise_prediction [string match "* has no entry for tt" $noise_note]
} -result {{} 1}

test noise-predictions-older {an entry without noise figures gives no prediction and says so} -body {
    lassign [noise_predicted "set corners {tt {main {vdd 1.4 supply_ma 0.75}}}"] noise_prediction noise_note
    list $noise_prediction [string match "* holds no noise figures for tt" $noise_note]
} -result {{} 1}

test noise-predictions-garbled {a file that cannot be read is refused} -body {
    catch {noise_predicted "set corners \{tt \{main \{vdd 1.4"} noise_message
    string match "the corner predictions * cannot be read: *" $noise_message
} -result 1

test noise-predictions-partial {an entry with some noise figures only is refused} -body {
    catch {noise_predicted "set corners {tt {main {[dict remove $noise_figures noise_source_flicker]}}}"} noise_message
    string match "the entry for tt in * has no noise_source_flicker" $noise_message
} -result 1

test noise-predictions-booster {an entry without a booster's noise is refused} -body {
    catch {noise_predicted "set corners {tt {main {[dict remove $noise_figures noise_booster_n]}}}"} noise_message
    string match "the entry for tt in * has no noise_booster_n" $noise_message
} -result 1

test noise-predictions-value {a noise figure that is no number is refused} -body {
    catch {noise_predicted "set corners {tt {main {[dict replace $noise_figures noise_total 1.1e-08x]}}}"} noise_message
    string match "the entry for tt in * gives noise_total as '1.1e-08x'" $noise_message
} -result 1

# The bench at tt against a hand calculation: the input pair's thermal
# noise from 4kT gamma / gm of each side, gm from an operating point of
# the same deck
puts "tests: noise bench against a hand calculation"
set noise_netlist [file join $noise_scratch cells.spice]
write_file $noise_netlist [join [lmap noise_cell $noise_cells {read_file [file join $root netlist $noise_cell.spice]}] \n]
set noise_header [file join $noise_scratch header.spice]
write_file $noise_header [join [list [operating::models $noise_library tt typical typical] ".temp 27" ".param vdd=1.4"] \n]
set noise_run [noise::measure $root $noise_netlist $noise_header $noise_scratch]

test noise-hand-pair {the pair's thermal noise agrees with 2 x 4kT gamma / gm within 20%} -body {
    set noise_side {}
    dict for {noise_drain noise_group} [dict get $noise_run found pair] {
        if {[dict get [lindex $noise_group 0] gate] eq "inp"} {
            set noise_side $noise_group
        }
    }
    set noise_deck [operating::deck [file join $root benches noise.spice] ".include $noise_header" \
        [operating::deck_parameters [operating::read_sizes [file join $root design boost_ota.sizes]]] \
        [list $noise_netlist $operating::network] [concat op [operating::print_lines $noise_side]]]
    set noise_values [operating::parse [operating::run [file join $noise_scratch op] $noise_deck] $noise_side]
    set noise_gm [operating::total $noise_values $noise_side gm]
    set noise_hand [expr {sqrt(2 * 4 * 1.380649e-23 * (27 + 273.15) * (2.0 / 3.0) / $noise_gm)}]
    set noise_class [dict get $noise_run grouped classes pair]
    set noise_simulated [expr {sqrt([dict get $noise_class thermal]) / [dict get $noise_run gain]}]
    puts [format "tests: pair at inp, %d fingers, gm %.4f mS; thermal noise %.3f nV/rtHz simulated, %.3f by hand" \
        [llength $noise_side] [expr {$noise_gm * 1e3}] [expr {$noise_simulated * 1e9}] [expr {$noise_hand * 1e9}]]
    expr {abs($noise_simulated / $noise_hand - 1) < 0.20}
} -result 1

test noise-gain-beta {the noise gain at 1 MHz agrees with 1 / beta at the loop's crossover within 3%} -body {
    set noise_loop [loop::figures [dict get $noise_run loop_rows]]
    set noise_inverse [expr {1.0 / [dict get $noise_loop beta]}]
    puts [format "tests: noise gain %.4f at 1 MHz, 1 / beta %.4f at %.1f MHz" [dict get $noise_run gain] $noise_inverse \
        [dict get $noise_loop loop_mhz]]
    expr {abs([dict get $noise_run gain] / $noise_inverse - 1) < 0.03}
} -result 1

test noise-gain-drive {the series source's gain falls short of the noise gain as the sizer's gate capacitance predicts, within 3%} -body {
    set corners {}
    source [file join $root build sizing corners.tcl]
    set noise_drive [dict get $corners tt main noise_drive]
    set noise_ratio [expr {[dict get $noise_run gain] / [dict get $noise_run series_gain]}]
    puts [format "tests: noise gain over the series source's gain %.4f, %.4f from the sizer" $noise_ratio $noise_drive]
    expr {abs($noise_ratio / $noise_drive - 1) < 0.03}
} -result 1

test noise-hand-total {the block's figure lies between the pair alone and the whole run} -body {
    set noise_gain [dict get $noise_run gain]
    set noise_block [noise::referred [dict get $noise_run block] $noise_gain]
    set noise_class [dict get $noise_run grouped classes pair]
    list [expr {$noise_block > [noise::referred [dict get $noise_class thermal] $noise_gain]}] \
        [expr {$noise_block <= [noise::referred [dict get $noise_run everything] $noise_gain]}]
} -result {1 1}

# The command as signoff runs it
puts "tests: noise bench command"

test noise-command-figure {the command prints its one figure and nothing else with =} -body {
    lassign [run env SIGNOFF_NETLIST=$noise_netlist SIGNOFF_HEADER=$noise_header \
        SIGNOFF_DIR=[file join $noise_scratch command] SIGNOFF_CORNER=tt tclsh [file join $root benches noise.tcl]] noise_status noise_output
    set noise_printed [lsearch -all -inline [split $noise_output \n] *=*]
    set noise_expected [format %.4f [noise::referred [dict get $noise_run block] [dict get $noise_run gain]]]
    list $noise_status $noise_printed [expr {[lindex $noise_printed 0] eq "noise_1mhz_nv = $noise_expected"}]
} -match glob -result {0 {{noise_1mhz_nv = *}} 1}

test noise-command-fails {a missing netlist makes the command exit non-zero} -body {
    lassign [run env SIGNOFF_NETLIST=[file join $noise_scratch none.spice] SIGNOFF_HEADER=$noise_header \
        SIGNOFF_DIR=[file join $noise_scratch failed] SIGNOFF_CORNER=tt tclsh [file join $root benches noise.tcl]] noise_status noise_output
    list $noise_status [string match "*the netlist * is missing*" $noise_output]
} -result {1 1}
