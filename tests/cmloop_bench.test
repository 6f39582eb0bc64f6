# Common-mode loop bench

source [file join $root characterise common.tcl]
source [file join $root benches cmloop.tcl]
set cmloop_scratch [file join $root build tests cmloop_bench]
file delete -force $cmloop_scratch
file mkdir $cmloop_scratch

# Rows of a single-pole loop, T0 / (1 + j f / fp), with a phase that falls
# linearly in frequency on top, in the given frequency order
proc cmloop_rows {t0 pole extra order} {
    set rows {}
    for {set decade 0.0} {$decade <= 9.0001} {set decade [expr {$decade + 0.05}]} {
        set f [expr {10 ** $decade}]
        lappend rows [list $f [expr {$t0 / hypot(1.0, $f / $pole)}] \
            [expr {-atan($f / $pole) * 180 / acos(-1) - $extra * $f / 1e8}]]
    }
    if {$order eq "descending"} {
        set rows [lreverse $rows]
    }
    lsort -real -index 0 $rows
}

# Extra phase slope that leaves the given margin where 1e3 / (1 + j f / 1e4)
# crosses unity, near 10 MHz
proc cmloop_extra {margin} {
    set crossing [expr {1e4 * sqrt(1e6 - 1)}]
    expr {(180.0 - atan($crossing / 1e4) * 180 / acos(-1) - $margin) / ($crossing / 1e8)}
}

puts "tests: common-mode loop bench margins"

test cmloop-margin-edges {margins built at 44 and 46 deg read back, and only 46 deg holds} -body {
    set list {}
    foreach margin {44 46} {
        set figures [cmloop::margin [cmloop_rows 1e3 1e4 [cmloop_extra $margin] ascending]]
        lappend list [format %.1f [dict get $figures margin]] [cmloop::holds $figures]
    }
    set list
} -result {44.0 0 46.0 1}

test cmloop-margin-orders {a falling sweep gives the same crossing and margin} -body {
    set up [cmloop::margin [cmloop_rows 1e3 1e4 0 ascending]]
    set down [cmloop::margin [cmloop_rows 1e3 1e4 0 descending]]
    list [format %.2f [dict get $up ugf_mhz]] [format %.2f [dict get $down ugf_mhz]] [format %.1f [dict get $up dc_db]]
} -result {10.00 10.00 60.0}

test cmloop-worst-orders {the loop with the least margin is picked in either order} -body {
    set loops [dict create cmfb {margin 70 ugf_mhz 18} booster_p {margin 52 ugf_mhz 90} booster_n {margin 61 ugf_mhz 40}]
    set reversed [dict create booster_n {margin 61 ugf_mhz 40} booster_p {margin 52 ugf_mhz 90} cmfb {margin 70 ugf_mhz 18}]
    list [lindex [cmloop::worst $loops] 0] [lindex [cmloop::worst $reversed] 0]
} -result {booster_p booster_p}

test cmloop-no-crossing {a loop that never falls through unity is refused} -body {
    catch {cmloop::margin [cmloop_rows 0.5 1e4 0 ascending]} message
    set message
} -match glob -result "the magnitude never falls through 1 *"

test cmloop-read-garbled {a garbled result row is refused} -body {
    set path [file join $cmloop_scratch garbled.txt]
    write_file $path "frequency t_mag t_phase\n1 30 0\n10 30x -1\n"
    catch {loop::read_rows $path {frequency t_mag t_phase}} message
    string match "the AC result * has a garbled row: *" $message
} -result 1

test cmloop-read-missing {a missing result file is refused} -body {
    catch {loop::read_rows [file join $cmloop_scratch none.txt] {frequency t_mag t_phase}} message
    string match "the AC result * is missing" $message
} -result 1

puts "tests: common-mode loop bench netlist"

set cmloop_block {* block
.subckt boost_ota vdd vss inp inn outp outn vcm ibias
Xcmfb outp outn vcm vcmfb ibias vdd vss cmfb
Xbooster_p xp xn gp gn refp bp_tail bp_fold bp_cas bp_load vdd vss booster_p
Xbooster_n zp zn hp hn refn bn_tail bn_fold bn_cas bn_load vdd vss booster_n
XNP0 outp gp xp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.25
.ends boost_ota}

test cmloop-opened {each loop's driver gets its own net, and both nets become ports} -body {
    set lines [split [cmloop::opened $cmloop_block] \n]
    list [lindex $lines 1] [lindex $lines 2] [lindex $lines 3] [lindex $lines 5]
} -result {{.subckt boost_ota vdd vss inp inn outp outn vcm ibias vcmfb_drive vcmfb gp_drive gp gn_drive gn hp_drive hp hn_drive hn} {Xcmfb outp outn vcm vcmfb_drive ibias vdd vss cmfb} {Xbooster_p xp xn gp_drive gn_drive refp bp_tail bp_fold bp_cas bp_load vdd vss booster_p} {XNP0 outp gp xp vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.25}}

test cmloop-opened-missing {a block without a CMFB instance is refused} -body {
    catch {cmloop::opened [string map {"Xcmfb outp outn vcm vcmfb ibias vdd vss cmfb\n" ""} $cmloop_block]} message
    set message
} -result "the block holds 0 instances of cmfb, not one"

test cmloop-opened-net {a booster instance that does not reach its output net is refused} -body {
    catch {cmloop::opened [string map {"refp bp_tail" "refp bp_tail_x" "xp xn gp gn" "xp xn gq gn"} $cmloop_block]} message
    set message
} -result "the instance Xbooster_p of booster_p does not reach the net gp"
