# Sizer bench and operating points

source [file join $root sizer gmid.tcl]
source [file join $root benches operating.tcl]
source [file join $root benches sizer.tcl]
source [file join $root benches op.tcl]
set bench_scratch [file join $root build tests sizer_bench]
file delete -force $bench_scratch
file mkdir $bench_scratch

# One error row of the bench
proc bench_row {class side quantity error} {
    list $class $side $quantity 1.0 [expr {1.0 + $error / 100.0}] $error
}

# Worst class in both orders
puts "tests: sizer bench worst class"

test bench-worst-gm {the larger gm error is the worst, in either order} -body {
    set rows [list [bench_row sink xp gm 4.0] [bench_row pcas outp gm 9.5] [bench_row sink xp gds 30.0]]
    list [operating::worst $rows gm] [operating::worst [lreverse $rows] gm]
} -result {{pcas outp 9.5} {pcas outp 9.5}}

test bench-worst-gds {the larger gds error is the worst, in either order} -body {
    set rows [list [bench_row ncas outn gds 12.0] [bench_row source zp gds 3.0] [bench_row tail tail gm 40.0]]
    list [operating::worst $rows gds] [operating::worst [lreverse $rows] gds]
} -result {{ncas outn 12.0} {ncas outn 12.0}}

test bench-worst-none {a quantity with no rows is refused} -body {
    catch {operating::worst [list [bench_row sink xp gm 1.0]] gds} message
    set message
} -result {no class has a gds error}

# The limit's edges
puts "tests: sizer bench limit"

test bench-limit-past {an error just past 15% is a miss} -body {
    llength [operating::misses [list [bench_row sink xp gm 15.01]] {gm 15 gds 15}]
} -result 1

test bench-limit-inside {an error just inside 15% is no miss} -body {
    llength [operating::misses [list [bench_row sink xp gds 14.99]] {gm 15 gds 15}]
} -result 0

test bench-limit-unknown {a quantity without a limit is refused} -body {
    catch {operating::misses [list [bench_row sink xp gm 1.0]] {gds 15}} message
    set message
} -result {no limit is given for gm}

# Classes by terminal nets
puts "tests: sizer bench classes"

# Flattened devices of a small netlist case
proc bench_devices {text} {
    set path [file join $::bench_scratch case.spice]
    write_file $path $text
    set subckts [operating::read_netlist $path]
    operating::flatten $subckts top "" {} "xdut."
}

set bench_case {
* case
.subckt half d g s
XM1 d g s s sky130_fd_pr__nfet_01v8_lvt w=4 l=1
.ends
.subckt top
Xa xp vsink vss half
Xb xn vsink vss half
XM2 xp vsink vss vss sky130_fd_pr__nfet_01v8_lvt
+ w=4 l=1
XM3 inner vsink vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
.ends
}

test bench-flatten {devices below an instance take the nets of its ports and their own path} -body {
    set bench_list [bench_devices $bench_case]
    lmap device $bench_list {list [dict get $device path] [dict get $device drain] [dict get $device vector] [dict get $device parameters w]}
} -result {{xdut.xa.xm1 xp m.xdut.xa.xm1.msky130_fd_pr__nfet_01v8_lvt 4} {xdut.xb.xm1 xn m.xdut.xb.xm1.msky130_fd_pr__nfet_01v8_lvt 4} {xdut.xm2 xp m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt 4} {xdut.xm3 inner m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt 4}}

test bench-classify {a class groups its devices by drain net} -body {
    set found [operating::classify [bench_devices $bench_case] {sink {model nfet_01v8_lvt drain {xp xn} gate vsink source vss}}]
    set bench_sides {}
    dict for {side group} [dict get $found sink] {
        lappend bench_sides $side [llength $group]
    }
    set bench_sides
} -result {xp 2 xn 1}

test bench-class-missing {a class that no device matches is refused} -body {
    catch {operating::classify [bench_devices $bench_case] {pcas {model pfet_01v8_lvt drain outp gate hp source zp}}} message
    set message
} -result {no device of the netlist belongs to the class pcas}

test bench-unknown-subckt {an instance of an undefined subcircuit is refused} -body {
    catch {bench_devices ".subckt top\nXa a b c missing\n.ends\n"} message
    set message
} -result {xdut.xa is an instance of missing, which the netlist does not define}

test bench-netlist-missing {a missing netlist is refused} -body {
    catch {operating::read_netlist [file join $bench_scratch none.spice]} message
    string match "the netlist * is missing" $message
} -result 1

# Printed operating point
puts "tests: sizer bench operating point lines"

set bench_one [list [dict create path xdut.xm2 vector m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt]]

# Printed lines of one device, one quantity's value replaced
proc bench_printed {quantity value} {
    set lines {}
    foreach name $::operating::quantities {
        set printed [expr {$name eq $quantity ? $value : "1.5e-05"}]
        lappend lines "@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt\[$name\] = $printed"
    }
    join $lines \n
}

test bench-parse {every quantity of a device is read} -body {
    expr {[dict get [operating::parse [bench_printed gm 2.5e-04] $bench_one] xdut.xm2 gm] == 2.5e-04}
} -result 1

test bench-parse-garbled {a printed value that is no number is refused} -body {
    catch {operating::parse [bench_printed gds 1.2e-06x] $bench_one} message
    set message
} -result {ngspice printed @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[gds] as '1.2e-06x'}

test bench-parse-missing {a device without its gm line is refused} -body {
    set text [join [lsearch -all -inline -not [split [bench_printed gm 1] \n] {*\[gm\]*}] \n]
    catch {operating::parse $text $bench_one} message
    set message
} -result {ngspice printed no gm of xdut.xm2}

test bench-sizes-missing {a sizes file without gm for a class is refused} -body {
    catch {operating::predictions {tail {width 1 gds 1}}} message
    set message
} -result {the sizes give no gm and gds for tail}

# The bench at tt against a hand calculation: the NMOS cascode class at
# outp, its current from the operating point and gm/ID and gds/ID from
# the table at its own current density, VDS and VSB
puts "tests: sizer bench against the table"
set bench_cells [lindex [op::devices $root] 1]
set bench_header [file join $bench_scratch header.spice]
write_file $bench_header [join [list [operating::models $library tt typical typical] ".temp 27" ".param vdd=1.4"] \n]
set bench_run [measure $root $bench_cells $bench_header $bench_scratch]

test bench-hand-ncas {the NMOS cascode's gm, gds and vdsat agree with the table at the bench's own point} -body {
    set group [dict get $bench_run found ncas outp]
    set values [dict get $bench_run values]
    set current [operating::total $values $group id]
    set gm [operating::total $values $group gm]
    set gds [operating::total $values $group gds]
    set first [dict get $values [dict get [lindex $group 0] path]]
    set width [operating::width $group]
    set point [gmid::lookup sky130 nfet_01v8_lvt tt 27 [dict get [lindex $group 0] parameters l] \
        [dict get $first vds] [expr {-[dict get $first vbs]}] id_w [expr {$current / $width}] dc]
    set hand_gm [expr {$current * [dict get $point gm_id]}]
    set hand_gds [expr {$current * [dict get $point gds_id]}]
    puts [format "tests: ncas at outp, %d devices, %.1f uA: gm %.4f mS, by table %.4f mS; gds %.3f uS, by table %.3f uS" \
        [llength $group] [expr {$current * 1e6}] [expr {$gm * 1e3}] [expr {$hand_gm * 1e3}] [expr {$gds * 1e6}] [expr {$hand_gds * 1e6}]]
    set vdsat [dict get $first vdsat]
    set hand_vdsat [dict get $point vdsat]
    puts [format "tests: ncas at outp, vdsat %.1f mV in the operating point, %.1f mV by table" [expr {$vdsat * 1e3}] [expr {$hand_vdsat * 1e3}]]
    list [expr {abs($gm / $hand_gm - 1) < 0.05}] [expr {abs($gds / $hand_gds - 1) < 0.10}] [expr {abs($vdsat / $hand_vdsat - 1) < 0.10}]
} -result {1 1 1}

test bench-every-class {every class of the sizes is found with both sides where it has two} -body {
    set bench_counts {}
    dict for {class groups} [dict get $bench_run found] {
        lappend bench_counts $class [dict size $groups]
    }
    set bench_counts
} -result {tail 1 pair 2 sink 2 ncas 2 pcas 2 source 2 booster_p.tail 1 booster_p.input 2 booster_p.reference 1 booster_p.fold 2 booster_p.cascode 2 booster_p.load 2 booster_n.tail 1 booster_n.input 2 booster_n.reference 1 booster_n.fold 2 booster_n.cascode 2 booster_n.load 2}

# Headroom groups of make op
puts "tests: operating point headroom"
set bench_sizes [operating::read_sizes [file join $root design boost_ota.sizes]]

test op-headroom-order {the group with the least VDS - Vdsat comes first, in either order} -body {
    set bench_list [list \
        [dict create path a model nfet_01v8_lvt drain x gate g source vss body vss parameters {w 4 l 1}] \
        [dict create path b model nfet_01v8_lvt drain y gate g source vss body vss parameters {w 4 l 1}]]
    set values {a {vds 0.30 vdsat 0.10} b {vds 0.12 vdsat 0.10}}
    list [lindex [lindex [op::headroom $bench_sizes $bench_list $values] 0] 3] [lindex [lindex [op::headroom $bench_sizes [lreverse $bench_list] $values] 0] 3]
} -result {b b}

test op-headroom-negative {a device below its vdsat has a negative spare, PMOS signs included} -body {
    set bench_list [list [dict create path p model pfet_01v8_lvt drain z gate h source vdd body vdd parameters {w 5 l 1}]]
    format %.3f [lindex [lindex [op::headroom $bench_sizes $bench_list {p {vds -0.09 vdsat -0.10}}] 0] 0]
} -result -0.010

test op-unplaced {diodes and high-swing cascode replicas are not held to saturation, and a sink is} -body {
    list [op::unplaced $bench_sizes [dict create path xdut.xcmfb.xla0 drain xcmfb.a gate xcmfb.a]] \
        [op::unplaced $bench_sizes [dict create path xdut.xbias.xbn_foldc0 drain bn_fold gate bn_cas]] \
        [op::unplaced $bench_sizes [dict create path xdut.xsp0 drain xp gate vsink]]
} -result {diode {high-swing cascode} {}}

test op-supply-garbled {a run without the supply line is refused} -body {
    catch {op::supply "i(vdd) = oops"} message
    set message
} -result {the run printed no i(vdd)}

test op-output-cm {the output common mode is read from its print line, and a garbled one is refused} -body {
    list [op::output_cm "output_cm = 6.452133e-01\ni(vdd) = -1e-3"] [catch {op::output_cm "output_cm = nan?"} message] $message
} -result {6.452133e-01 1 {the run printed no output_cm}}

# Start-up comparison
puts "tests: start-up"
source [file join $root benches startup.tcl]

# Printed DC and end values of one node
proc startup_case {dc end} {
    set saved $::startup::nodes
    set ::startup::nodes {outp}
    set status [catch {startup::misses "dc_1 = $dc\nend_1 = $end\n"} result]
    set ::startup::nodes $saved
    list $status $result
}

test startup-past {an end value just past 1% of DC is a miss} -body {
    startup_case 0.5 0.50501
} -result {0 {{outp 0.5 0.50501}}}

test startup-inside {an end value just inside 1% of DC is no miss, either side} -body {
    list [startup_case 0.5 0.50499] [startup_case 0.5 0.49501]
} -result {{0 {}} {0 {}}}

test startup-missing {a run without a node's end value is refused} -body {
    set saved $::startup::nodes
    set ::startup::nodes {outp}
    catch {startup::misses "dc_1 = 0.5\n"} message
    set ::startup::nodes $saved
    set message
} -result {the run printed no end_1 (outp)}
