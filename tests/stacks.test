# Stack tables

source [file join $root sizer gmid.tcl]
source [file join $root characterise stacks.tcl]
source [file join $root tests cases stack_tables.tcl]
source [file join $root tests cases stack_simulation.tcl]
set stack_built [file join $root build tables]

# Fresh synthetic table root for one test
proc stack_synthetic {name} {
    set folder [file join $::root build tests stacks $name]
    file delete -force $folder
    file mkdir $folder
    stack_cases::write_tables $folder
    gmid::use_tables $folder
    return $folder
}

# Relative difference
proc stack_off {value expected} {
    expr {abs($value - $expected) / abs($expected)}
}

# Error message of a stack lookup, or ok
proc stack_refusal {args} {
    if {[catch {gmid::stack_lookup {*}$args} message]} {
        return $message
    }
    return ok
}

# Path of the synthetic table of 8 fingers
proc stack_eight {folder} {
    file join $folder sky130 nfet_01v8_lvt stacks tt stack_t27_l1.000_k8_vsb0.0.txt.gz
}

# Interpolation on the synthetic tables
puts "tests: stack lookup on synthetic tables"

test stack-log-interpolation {id, gm and gds are exact between grid points} -body {
    stack_synthetic interpolation
    set results {}
    foreach {vgs vds} {0.537 0.26 0.41 0.43} {
        set point [gmid::stack_lookup sky130 nfet_01v8_lvt tt 27 1.0 8 $vds vgs $vgs]
        foreach quantity {id gm gds} {
            lappend results [expr {[stack_off [dict get $point $quantity] [stack_cases::$quantity $vgs $vds 8]] < 1e-9}]
        }
    }
    lsort -unique $results
} -result 1

test stack-linear-columns {cgg, cgd, cdd and vdsat are exact between grid points} -body {
    stack_synthetic linear
    set point [gmid::stack_lookup sky130 nfet_01v8_lvt tt 27 1.0 8 0.43 vgs 0.62]
    set results {}
    foreach quantity {cgg cgd cdd vdsat} value [lrange [stack_cases::columns 0.62 0.43 8] 5 end] {
        lappend results [expr {[stack_off [dict get $point $quantity] $value] < 1e-9}]
    }
    list $results [dict get $point width]
} -result {{1 1 1 1} 4.0}

test stack-count-tables {each count reads its own table} -body {
    stack_synthetic counts
    set four [gmid::stack_lookup sky130 nfet_01v8_lvt tt 27 1.0 4 0.3 vgs 0.5]
    set eight [gmid::stack_lookup sky130 nfet_01v8_lvt tt 27 1.0 8 0.3 vgs 0.5]
    list [expr {[stack_off [dict get $four id] [stack_cases::id 0.5 0.3 4]] < 1e-9}] \
        [expr {[stack_off [dict get $eight id] [stack_cases::id 0.5 0.3 8]] < 1e-9}]
} -result {1 1}

test stack-by-id {a drain current in A gives back its gate voltage} -body {
    stack_synthetic by_id
    set current [stack_cases::id 0.537 0.26 8]
    set point [gmid::stack_lookup sky130 nfet_01v8_lvt tt 27 1.0 8 0.26 id $current]
    list [expr {abs([dict get $point vgs] - 0.537) < 1e-9}] \
        [expr {abs([gmid::stack_solve_vgs sky130 nfet_01v8_lvt tt 27 1.0 8 0.26 $current 0.0] - 0.537) < 1e-9}]
} -result {1 1}

test stack-current-log {the current alone is the logarithm of the lookup's id} -body {
    stack_synthetic current_log
    expr {abs([gmid::stack_current_log sky130 nfet_01v8_lvt tt 27 1.0 8 0.537 0.26 0]
        - log([stack_cases::id 0.537 0.26 8])) < 1e-9}
} -result 1

test stack-id-past-ends {a current just outside the table at either end is refused} -body {
    stack_synthetic id_ends
    set low [stack_cases::id 0.3 0.2 8]
    set high [stack_cases::id 0.7 0.2 8]
    list [stack_refusal sky130 nfet_01v8_lvt tt 27 1.0 8 0.2 id [expr {$low * 1.001}]] \
        [string match "ID = * A is outside the table's *" \
            [stack_refusal sky130 nfet_01v8_lvt tt 27 1.0 8 0.2 id [expr {$low * 0.999}]]] \
        [stack_refusal sky130 nfet_01v8_lvt tt 27 1.0 8 0.2 id [expr {$high * 0.999}]] \
        [string match "ID = * A is outside the table's *" \
            [stack_refusal sky130 nfet_01v8_lvt tt 27 1.0 8 0.2 id [expr {$high * 1.001}]]]
} -result {ok 1 ok 1}

test stack-vds-past-end {VDS just past either end is refused} -body {
    stack_synthetic vds_end
    list [stack_refusal sky130 nfet_01v8_lvt tt 27 1.0 8 0.5 vgs 0.5] \
        [stack_refusal sky130 nfet_01v8_lvt tt 27 1.0 8 0.501 vgs 0.5] \
        [stack_refusal sky130 nfet_01v8_lvt tt 27 1.0 8 0.099 vgs 0.5]
} -result {ok {VDS = 0.501 V is outside the table's 0.1 to 0.5 V} {VDS = 0.099 V is outside the table's 0.1 to 0.5 V}}

test stack-vgs-past-end {VGS just past either end is refused} -body {
    stack_synthetic vgs_end
    list [stack_refusal sky130 nfet_01v8_lvt tt 27 1.0 8 0.2 vgs 0.299] \
        [stack_refusal sky130 nfet_01v8_lvt tt 27 1.0 8 0.2 vgs 0.701]
} -result {{VGS = 0.299 V is outside the table's 0.3 to 0.7 V} {VGS = 0.701 V is outside the table's 0.3 to 0.7 V}}

# Requests the stack tables cannot serve
puts "tests: stack refusals"

test stack-unknown-count {a count that was not swept is refused with the counts named} -body {
    stack_synthetic count
    stack_refusal sky130 nfet_01v8_lvt tt 27 1.0 5 0.2 vgs 0.5
} -result {no stack of 5 fingers for nfet_01v8_lvt at L = 1.0 um; the counts are 2, 3, 4, 6, 8, 12, 16}

test stack-vsb {VSB of 0 is read and 1 mV is refused where only VSB = 0 is swept} -body {
    stack_synthetic vsb
    list [stack_refusal sky130 nfet_01v8_lvt tt 27 1.0 8 0.2 vgs 0.5 0.0] \
        [stack_refusal sky130 nfet_01v8_lvt tt 27 1.0 8 0.2 vgs 0.5 0.001] \
        [catch {gmid::stack_current_log sky130 nfet_01v8_lvt tt 27 1.0 8 0.5 0.2 0.2}] \
        [catch {gmid::stack_solve_vgs sky130 nfet_01v8_lvt tt 27 1.0 8 0.2 1e-7 0.2}]
} -result {ok {the stack tables of nfet_01v8_lvt at L = 1.0 um hold VSB = 0.0 V only, not VSB = 0.001 V} 1 1}

test stack-missing-table {a missing table fails and names the file} -body {
    set folder [stack_synthetic missing]
    file delete [stack_eight $folder]
    stack_refusal sky130 nfet_01v8_lvt tt 27 1.0 8 0.2 vgs 0.5
} -match glob -result "table */stacks/tt/stack_t27_l1.000_k8_vsb0.0.txt.gz is missing; make tables builds it"

test stack-garbled-row {a row with a word in it fails} -body {
    set folder [stack_synthetic garbled]
    stack_cases::edit_table [stack_eight $folder] {apply {{text} {regsub {\n0.5 0.2 \S+} $text "\n0.5 0.2 none"}}}
    stack_refusal sky130 nfet_01v8_lvt tt 27 1.0 8 0.2 vgs 0.5
} -match glob -result "table * line * is garbled: 'none' is not a number"

test stack-short-row {a row missing its last column fails} -body {
    set folder [stack_synthetic short]
    stack_cases::edit_table [stack_eight $folder] {apply {{text} {regsub {(\n0.6 0.3( \S+){6}) \S+} $text {\1}}}}
    stack_refusal sky130 nfet_01v8_lvt tt 27 1.0 8 0.2 vgs 0.5
} -match glob -result "table * line * is garbled or short*"

test stack-missing-row {a table with a grid point left out fails} -body {
    set folder [stack_synthetic missing_row]
    stack_cases::edit_table [stack_eight $folder] {apply {{text} {regsub {\n0.4 0.2 [^\n]*} $text {}}}}
    stack_refusal sky130 nfet_01v8_lvt tt 27 1.0 8 0.2 vgs 0.5
} -match glob -result "table * has 19 rows, not the 5 x 4 of its grid"

test stack-nan-row {a value that ngspice left as NaN fails, not reads as zero} -body {
    set folder [stack_synthetic nan]
    stack_cases::edit_table [stack_eight $folder] {apply {{text} {regsub {(\n0.5 0.2( \S+){2}) \S+} $text {\1 nan}}}}
    stack_refusal sky130 nfet_01v8_lvt tt 27 1.0 8 0.2 vgs 0.5
} -match glob -result "table * line * is garbled: 'nan' is not a number"

test stack-wrong-count {a table whose header names another count fails} -body {
    set folder [stack_synthetic wrong_count]
    file copy -force [file join $folder sky130 nfet_01v8_lvt stacks tt stack_t27_l1.000_k4_vsb0.0.txt.gz] [stack_eight $folder]
    stack_refusal sky130 nfet_01v8_lvt tt 27 1.0 8 0.2 vgs 0.5
} -match glob -result "table * is for stack 4, not 8"

test stack-not-gzip {a table that is not gzip fails} -body {
    set folder [stack_synthetic not_gzip]
    write_file [stack_eight $folder] "0.3 0.1 1e-9\n"
    stack_refusal sky130 nfet_01v8_lvt tt 27 1.0 8 0.2 vgs 0.5
} -match glob -result "table * cannot be read*"

test stack-length-without-stacks {a table length that has no stacks is refused} -body {
    list [stack_refusal sky130 nfet_01v8_lvt tt 27 0.75 8 0.2 vgs 0.5] \
        [stack_refusal sky130 pfet_01v8_lvt tt 27 0.5 4 0.2 vgs 0.5]
} -result {{nfet_01v8_lvt has no stack tables at L = 0.75 um; its stacks are at L = 1.0, 0.5 um} {pfet_01v8_lvt has no stack tables at L = 0.5 um; its stacks are at L = 1.0 um}}

test stack-device-without-stacks {a device without stacks, an unknown device and an unknown kit are refused} -body {
    list [stack_refusal sky130 nfet_03v3_nvt tt 27 1.0 8 0.2 vgs 0.5] \
        [string match "unknown device nfet_01v8;*" [stack_refusal sky130 nfet_01v8 tt 27 1.0 8 0.2 vgs 0.5]] \
        [stack_refusal nokit nfet_01v8_lvt tt 27 1.0 8 0.2 vgs 0.5]
} -result {{nfet_03v3_nvt has no stack tables; the devices with stacks are nfet_01v8_lvt, pfet_01v8_lvt} 1 {unknown kit nokit; tables exist for sky130}}

test stack-unknown-corner {an unknown corner and temperature are refused} -body {
    list [string match "unknown corner tt_mm*" [stack_refusal sky130 nfet_01v8_lvt tt_mm 27 1.0 8 0.2 vgs 0.5]] \
        [string match "no table at 25 C*" [stack_refusal sky130 nfet_01v8_lvt tt 25 1.0 8 0.2 vgs 0.5]]
} -result {1 1}

test stack-counts {the swept counts are listed for each length} -body {
    list [gmid::stack_counts nfet_01v8_lvt 1.0] [gmid::stack_counts nfet_01v8_lvt 0.50] \
        [gmid::stack_counts pfet_01v8_lvt 1] [catch {gmid::stack_counts pfet_01v8_lvt 0.35}]
} -result {{2 3 4 6 8 12 16} {2 4 8} {2 3 4 6 8 12 16} 1}

# Slopes and sweep checks of the characteriser
puts "tests: stack characteriser"

test stack-slopes-uneven {the slopes of a parabola are exact on an uneven axis and at both ends} -body {
    set axis {0.1 0.2 0.3 0.35 0.5 0.7}
    set values [lmap x $axis {expr {1.0 + 2.0 * $x + 3.0 * $x * $x}}]
    set results {}
    foreach x $axis slope [slopes [slope_weights $axis] $values] {
        lappend results [expr {abs($slope - (2.0 + 6.0 * $x)) < 1e-9}]
    }
    lsort -unique $results
} -result 1

test stack-slopes-short {an axis of two points is refused} -body {
    catch {slope_weights {0.1 0.2}} message
    set message
} -result {slopes need three or more points, not 2}

# Fresh folder holding the sweep output of one stack
proc stack_sweep {name} {
    set folder [file join $::root build tests stacks $name]
    file delete -force $folder
    file mkdir $folder
    stack_cases::write_sweep $folder nfet_01v8_lvt 27 1
    return $folder
}

# Row of a table text at a gate and drain voltage
proc stack_row {text vgs vds} {
    foreach line [split $text \n] {
        if {[string index $line 0] ne "#" && [llength $line] > 2
                && abs([lindex $line 0] - $vgs) < 1e-9 && abs([lindex $line 1] - $vds) < 1e-9} {
            return $line
        }
    }
    error "no row at VGS = $vgs V, VDS = $vds V"
}

test stack-sweep-slopes {gm and gds of the sweep are exact at both ends and where the VDS step widens} -body {
    set folder [stack_sweep slopes]
    set text [stack_table $folder nfet_01v8_lvt tt 27 1 1.0 8 0.0]
    set results {}
    foreach {vgs vds} {0 0.01 0.75 0.2 0.75 0.4 0.75 0.45 1.5 1.5} {
        lassign [stack_row $text $vgs $vds] - - id gm gds
        lappend results [expr {[stack_off $gm [stack_cases::sweep_gm $vgs $vds]] < 1e-5}] \
            [expr {[stack_off $gds [stack_cases::sweep_gds $vgs $vds]] < 1e-5}]
    }
    list [lsort -unique $results] [lindex [split $text \n] 0]
} -result {1 {# kit sky130 device nfet_01v8_lvt corner tt temp 27 l 1.0 w 4.0 vsb 0.0 stack 8}}

test stack-sweep-short {a sweep one row short is refused} -body {
    set folder [stack_sweep short]
    set path [file join $folder stack_27_1_coarse.txt]
    write_file $path "[join [lrange [split [string trim [read_file $path]] \n] 0 end-1] \n]\n"
    catch {stack_table $folder nfet_01v8_lvt tt 27 1 1.0 8 0.0} message
    set message
} -match glob -result "*stack_27_1_coarse.txt holds 3321 rows, not the 3322 of its sweep"

test stack-sweep-off-grid {a row at another drain voltage is refused} -body {
    set folder [stack_sweep off_grid]
    set path [file join $folder stack_27_1_fine.txt]
    set lines [split [read_file $path] \n]
    lset lines 200 [lreplace [lindex $lines 200] 2 2 0.0150]
    write_file $path [join $lines \n]
    catch {stack_table $folder nfet_01v8_lvt tt 27 1 1.0 8 0.0} message
    set message
} -match glob -result "*stack_27_1_fine.txt line 201 is at VGS = * V, VDS = 0.0150 V, not 0.48 V, 0.02 V"

test stack-sweep-nan {a value that ngspice printed as nan is refused} -body {
    set folder [stack_sweep nan]
    set path [file join $folder stack_27_1_fine.txt]
    set lines [split [read_file $path] \n]
    lset lines 10 [lreplace [lindex $lines 10] 4 4 nan]
    write_file $path [join $lines \n]
    catch {stack_table $folder nfet_01v8_lvt tt 27 1 1.0 8 0.0} message
    set message
} -match glob -result "*stack_27_1_fine.txt line 11 is garbled: *nan*"

test stack-sweep-current {a current that is not positive is refused} -body {
    set folder [stack_sweep current]
    set path [file join $folder stack_27_1_fine.txt]
    set lines [split [read_file $path] \n]
    lset lines 1 [lreplace [lindex $lines 1] 3 3 -1.0e-15]
    write_file $path [join $lines \n]
    catch {stack_table $folder nfet_01v8_lvt tt 27 1 1.0 8 0.0} message
    set message
} -result {stack 8 of nfet_01v8_lvt at 27 C carries -1.0e-15 A at VGS = 0 V, VDS = 0.01 V}

test stack-sweep-missing {a sweep file that ngspice did not write is refused} -body {
    set folder [stack_sweep missing]
    file delete [file join $folder stack_27_1_coarse.txt]
    catch {stack_table $folder nfet_01v8_lvt tt 27 1 1.0 8 0.0} message
    set message
} -match glob -result "ngspice wrote no */stack_27_1_coarse.txt"

# The built tables and the command line
puts "tests: built stack tables"
gmid::use_tables $stack_built

test stack-built-ends {the built tables cover VGS 0 to 1.5 V and VDS 0.01 to 1.5 V} -body {
    set point [gmid::stack_lookup sky130 nfet_01v8_lvt tt 27 1.0 8 1.5 vgs 1.5]
    list [expr {[dict get $point id] > 0}] \
        [expr {[dict get [gmid::stack_lookup sky130 pfet_01v8_lvt ss -40 1.0 4 0.01 vgs 0] id] > 0}] \
        [stack_refusal sky130 nfet_01v8_lvt tt 27 1.0 8 1.51 vgs 0.6] \
        [stack_refusal sky130 nfet_01v8_lvt tt 27 1.0 8 0.009 vgs 0.6]
} -result {1 1 {VDS = 1.51 V is outside the table's 0.01 to 1.5 V} {VDS = 0.009 V is outside the table's 0.01 to 1.5 V}}

# Run the command-line lookup, dropping the line that exec adds on a
# non-zero exit
proc stack_cli {args} {
    lassign [run [info nameofexecutable] [file join $::root sizer lookup.tcl] {*}$args] status output
    list $status [regsub {\nchild process exited abnormally$} $output {}]
}

test stack-cli {stack= reads a stack by id, and refuses id alone and a body bias} -body {
    lassign [stack_cli nfet_01v8_lvt tt 27 1.0 stack=8 vds=0.6 id=1e-6] status output
    set missing {}
    foreach name {vgs vds id gm_id gm gds gm_gds cgg cgd cdd vdsat width} {
        if {![regexp -line "^$name " $output]} {
            lappend missing $name
        }
    }
    list $status $missing [regexp -line {^id +1 +uA } $output] \
        [lindex [stack_cli nfet_01v8_lvt tt 27 1.0 vds=0.6 id=1e-6] 0] \
        [lindex [stack_cli nfet_01v8_lvt tt 27 1.0 stack=8 vds=0.6 gm_id=12] 0] \
        [stack_cli nfet_01v8_lvt tt 27 1.0 stack=8 vds=0.6 vgs=0.6 vsb=0.2]
} -result {0 {} 1 2 2 {1 {lookup: the stack tables of nfet_01v8_lvt at L = 1.0 um hold VSB = 0.0 V only, not VSB = 0.2 V}}}

# Limits of the second simulation
puts "tests: stack second-simulation limits"

# Simulated point with id, gm and gds of 1 and the top finger 50 mV short
# of the stack's VDS of 0.3 V, at a vdsat of 0.1 V
proc stack_simulated {} {
    dict create id 1.0 gm 1.0 gds 1.0 vds_outer 0.25 vdsat_outer 0.1
}

# Names of the limits broken by a looked-up point
proc stack_broken {id gm gds vdsat} {
    lassign [stack_compare here 0.3 [dict create id $id gm $gm gds $gds vdsat $vdsat] [stack_simulated]] - failures
    lmap failure $failures {lindex [split $failure " "] 1}
}

test stack-limit-id-gm {id and gm 2.9% off pass and 3.1% off either way fail} -body {
    list [stack_broken 1.029 0.971 1.0 0.15] [stack_broken 1.031 1.0 1.0 0.15] [stack_broken 1.0 0.969 1.0 0.15]
} -result {{} id gm}

test stack-limit-gds {gds 4.9% off passes and 5.1% off either way fails} -body {
    list [stack_broken 1.0 1.0 0.951 0.15] [stack_broken 1.0 1.0 1.051 0.15] [stack_broken 1.0 1.0 0.949 0.15]
} -result {{} gds gds}

test stack-limit-vdsat {vdsat 2.9 mV off passes and 3.1 mV off either way fails} -body {
    list [stack_broken 1.0 1.0 1.0 0.1529] [stack_broken 1.0 1.0 1.0 0.1531] [stack_broken 1.0 1.0 1.0 0.1469]
} -result {{} vdsat vdsat}

test stack-points-garbled {a points file with a short line, a count of one or no points fails} -body {
    set folder [file join $root build tests stacks points]
    file delete -force $folder
    file mkdir $folder
    set results {}
    foreach {name text} {
        short "nfet_01v8_lvt tt 27 1.0 8 0.6\n"
        single "nfet_01v8_lvt tt 27 1.0 1 0.6 0.6\n"
        empty "# device corner temp L k vgs vds\n"
    } {
        write_file [file join $folder $name.txt] $text
        catch {stack_points [file join $folder $name.txt]} message
        lappend results [regsub {^.*/} $message {}]
    }
    catch {stack_points [file join $folder absent.txt]} message
    lappend results [string match "couldn't open*" $message]
} -result {{short.txt line 1: device corner temp L count vgs vds and an optional vsb expected, got 'nfet_01v8_lvt tt 27 1.0 8 0.6'} {single.txt line 1: '1' is not a count of two or more fingers} {empty.txt holds no points} 1}

# Second simulation against direct ngspice runs of the same stacks
puts "tests: stack lookup against direct ngspice runs"
dict for {stack_key stack_list} [stack_points [file join $root tests cases stack_points.txt]] {
    lassign $stack_key stack_device stack_corner stack_temperature
    test stack-second-$stack_device-$stack_corner \
        "stacks of $stack_device at $stack_corner, $stack_temperature C match ngspice at [llength $stack_list] points" \
        -body [list stack_check $stack_device $stack_corner $stack_temperature $stack_list] \
        -result {}
}
