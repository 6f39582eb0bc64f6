# gm/ID lookup

source [file join $root sizer gmid.tcl]
source [file join $root tests cases gmid_tables.tcl]
set built_tables $gmid::root

# Fresh synthetic table root for one test
proc synthetic_root {name} {
    set folder [file join $::root build tests gmid $name]
    file delete -force $folder
    file mkdir $folder
    cases::write_tables $folder
    gmid::use_tables $folder
    return $folder
}

# Relative difference
proc off_by {value expected} {
    expr {abs($value - $expected) / abs($expected)}
}

# Error message of a lookup, or ok
proc refusal {args} {
    if {[catch {gmid::lookup {*}$args} message]} {
        return $message
    }
    return ok
}

# Interpolation on the synthetic tables
puts "tests: gmid lookup on synthetic tables"

test gmid-log-interpolation {id, gm and gds are exact between grid points} -body {
    synthetic_root interpolation
    set vgs 0.537
    set vds 0.26
    set point [gmid::lookup sky130 pfet_01v8_lvt tt 27 0.35 $vds 0.0 vgs $vgs]
    list \
        [expr {[off_by [dict get $point id_w] [expr {[cases::id $vgs $vds 0] / 5.0}]] < 1e-4}] \
        [expr {[off_by [dict get $point gm_id] [expr {[cases::gm $vgs $vds 0] / [cases::id $vgs $vds 0]}]] < 1e-4}] \
        [expr {[off_by [dict get $point gds_id] [expr {[cases::gds $vgs $vds 0] / [cases::id $vgs $vds 0]}]] < 1e-4}]
} -result {1 1 1}

test gmid-neighbours-rising-and-falling {a rising and a falling column both land on their own values} -body {
    synthetic_root neighbours
    set results {}
    foreach vgs {0.41 0.49 0.51 0.79} {
        set point [gmid::lookup sky130 pfet_01v8_lvt tt 27 0.35 0.15 0.0 vgs $vgs]
        set expected [cases::columns $vgs 0.15 0]
        lappend results \
            [expr {[off_by [dict get $point cgg_w] [expr {[lindex $expected 6] / 5.0}]] < 1e-4}] \
            [expr {[off_by [dict get $point cgs_w] [expr {[lindex $expected 7] / 5.0}]] < 1e-4}] \
            [expr {[off_by [dict get $point gds_id] [expr {[lindex $expected 4] / [lindex $expected 2]}]] < 1e-4}]
    }
    lsort -unique $results
} -result 1

test gmid-neighbours-in-vds {a point near either neighbour in VDS reads from its own side} -body {
    synthetic_root vds
    set low [gmid::lookup sky130 pfet_01v8_lvt tt 27 0.35 0.21 0.0 vgs 0.6]
    set high [gmid::lookup sky130 pfet_01v8_lvt tt 27 0.35 0.29 0.0 vgs 0.6]
    list \
        [expr {[off_by [dict get $low cdd_w] [expr {(2e-15 + 0.6e-16 - 0.42e-16) / 5.0}]] < 1e-6}] \
        [expr {[off_by [dict get $high cdd_w] [expr {(2e-15 + 0.6e-16 - 0.58e-16) / 5.0}]] < 1e-6}]
} -result {1 1}

test gmid-body-bias {VSB between tables interpolates id in its logarithm} -body {
    synthetic_root body
    set point [gmid::lookup sky130 pfet_01v8_lvt tt 27 0.35 0.3 0.05 vgs 0.6]
    list \
        [expr {[off_by [dict get $point id_w] [expr {[cases::id 0.6 0.3 0.05] / 5.0}]] < 1e-4}] \
        [expr {[off_by [dict get $point vth] [expr {0.35 + 0.1 * 0.05}]] < 1e-6}]
} -result {1 1}

test gmid-by-gm-id {gm/ID in gives back its gate voltage} -body {
    synthetic_root gm_id
    set direct [gmid::lookup sky130 pfet_01v8_lvt tt 27 0.35 0.3 0.0 vgs 0.63]
    set solved [gmid::lookup sky130 pfet_01v8_lvt tt 27 0.35 0.3 0.0 gm_id [dict get $direct gm_id]]
    expr {abs([dict get $solved vgs] - 0.63) < 0.002}
} -result 1

test gmid-by-id-w {ID/W in gives back its gate voltage} -body {
    synthetic_root id_w
    set direct [gmid::lookup sky130 pfet_01v8_lvt tt 27 0.35 0.3 0.1 vgs 0.72]
    set solved [gmid::lookup sky130 pfet_01v8_lvt tt 27 0.35 0.3 0.1 id_w [dict get $direct id_w]]
    expr {abs([dict get $solved vgs] - 0.72) < 1e-4}
} -result 1

test gmid-noise-scaling {noise follows the point's own conductances} -body {
    synthetic_root noise
    set point [gmid::lookup sky130 pfet_01v8_lvt tt 27 0.35 0.26 0.1 vgs 0.55]
    set thermal [expr {[cases::thermal 0.55 0.26 0.1] / 5.0}]
    set flicker [expr {[cases::flicker 0.55 0.26 0.1] / 5.0}]
    list [expr {[off_by [dict get $point thermal_w] $thermal] < 1e-3}] \
        [expr {[off_by [dict get $point flicker_w] $flicker] < 1e-3}]
} -result {1 1}

test gmid-avt-larger {the larger of the two mismatch constants is taken} -body {
    synthetic_root avt
    gmid::avt sky130 pfet_01v8_lvt
} -result 0.0089443

test gmid-avt-larger-first {the larger constant is taken when it comes first} -body {
    set folder [synthetic_root avt_first]
    write_file [file join $folder sky130 pfet_01v8_lvt avt.txt] \
        "# kit sky130\n# columns l area sigma_vgs avt\n0.350 1.75 0.0070 0.0092\n1.000 5 0.0040 0.0089\n"
    gmid::avt sky130 pfet_01v8_lvt
} -result 0.0092

# Requests outside the tables
puts "tests: gmid refusals"

test gmid-vds-past-end {VDS just past the table's end is refused} -body {
    synthetic_root vds_end
    list [refusal sky130 pfet_01v8_lvt tt 27 0.35 0.5 0.0 vgs 0.6] \
        [refusal sky130 pfet_01v8_lvt tt 27 0.35 0.501 0.0 vgs 0.6]
} -result {ok {VDS = 0.501 V is outside the table's 0.1 to 0.5 V}}

test gmid-vgs-past-end {VGS just past either end is refused} -body {
    synthetic_root vgs_end
    list [refusal sky130 pfet_01v8_lvt tt 27 0.35 0.2 0.0 vgs 0.399] \
        [refusal sky130 pfet_01v8_lvt tt 27 0.35 0.2 0.0 vgs 0.801]
} -result {{VGS = 0.399 V is outside the table's 0.4 to 0.8 V} {VGS = 0.801 V is outside the table's 0.4 to 0.8 V}}

test gmid-gm-id-too-high {a gm/ID above the table's peak is refused} -body {
    synthetic_root gm_id_high
    string match "gm/ID = 100 /V is above the largest in the table*" \
        [refusal sky130 pfet_01v8_lvt tt 27 0.35 0.2 0.0 gm_id 100]
} -result 1

test gmid-missing-table {a missing table fails and names the file} -body {
    set folder [synthetic_root missing]
    file delete [file join $folder sky130 pfet_01v8_lvt tt dc_t27_l0.350_vsb0.0.txt.gz]
    string match "table */dc_t27_l0.350_vsb0.0.txt.gz is missing*" \
        [refusal sky130 pfet_01v8_lvt tt 27 0.35 0.2 0.0 vgs 0.6]
} -result 1

test gmid-empty-table {an empty table fails} -body {
    set folder [synthetic_root empty]
    close [open [file join $folder sky130 pfet_01v8_lvt tt dc_t27_l0.350_vsb0.0.txt.gz] w]
    string match "table * cannot be read*" [refusal sky130 pfet_01v8_lvt tt 27 0.35 0.2 0.0 vgs 0.6]
} -result 1

test gmid-empty-rows {a table with a header and no rows fails} -body {
    set folder [synthetic_root no_rows]
    cases::edit_table [file join $folder sky130 pfet_01v8_lvt tt dc_t27_l0.350_vsb0.0.txt.gz] \
        {apply {{text} {join [lrange [split $text \n] 0 1] \n}}}
    string match "table * holds no rows" [refusal sky130 pfet_01v8_lvt tt 27 0.35 0.2 0.0 vgs 0.6]
} -result 1

test gmid-garbled-row {a row with a word in it fails} -body {
    set folder [synthetic_root garbled]
    cases::edit_table [file join $folder sky130 pfet_01v8_lvt tt dc_t27_l0.350_vsb0.0.txt.gz] \
        {apply {{text} {regsub {\n0.6 0.2 \S+} $text "\n0.6 0.2 nan-ish"}}}
    string match "table * line * is garbled*" [refusal sky130 pfet_01v8_lvt tt 27 0.35 0.2 0.0 vgs 0.6]
} -result 1

test gmid-short-row {a row missing its last column fails} -body {
    set folder [synthetic_root short]
    cases::edit_table [file join $folder sky130 pfet_01v8_lvt tt dc_t27_l0.350_vsb0.0.txt.gz] \
        {apply {{text} {regsub {(\n0.7 0.3( \S+){9}) \S+} $text {\1}}}}
    string match "table * line * is garbled or short*" [refusal sky130 pfet_01v8_lvt tt 27 0.35 0.2 0.0 vgs 0.6]
} -result 1

test gmid-missing-row {a table with a grid point left out fails} -body {
    set folder [synthetic_root missing_row]
    cases::edit_table [file join $folder sky130 pfet_01v8_lvt tt dc_t27_l0.350_vsb0.0.txt.gz] \
        {apply {{text} {regsub {\n0.5 0.2 [^\n]*} $text {}}}}
    refusal sky130 pfet_01v8_lvt tt 27 0.35 0.2 0.0 vgs 0.6
} -match glob -result "table * has 19 rows, not the 5 x 4 of its grid"

test gmid-not-gzip {a table that is not gzip fails} -body {
    set folder [synthetic_root not_gzip]
    write_file [file join $folder sky130 pfet_01v8_lvt tt dc_t27_l0.350_vsb0.0.txt.gz] "0.4 0.1 1e-6\n"
    string match "table * cannot be read*" [refusal sky130 pfet_01v8_lvt tt 27 0.35 0.2 0.0 vgs 0.6]
} -result 1

test gmid-wrong-header {a table whose header names another temperature fails} -body {
    set folder [synthetic_root wrong_header]
    cases::edit_table [file join $folder sky130 pfet_01v8_lvt tt dc_t27_l0.350_vsb0.0.txt.gz] \
        {apply {{text} {regsub {temp 27} $text {temp 85}}}}
    refusal sky130 pfet_01v8_lvt tt 27 0.35 0.2 0.0 vgs 0.6
} -match glob -result "table * is for temp 85, not 27"

test gmid-missing-noise {a missing noise table fails} -body {
    set folder [synthetic_root missing_noise]
    file delete [file join $folder sky130 pfet_01v8_lvt tt noise_t27_l0.350_vsb0.0.txt.gz]
    string match "table */noise_t27_l0.350_vsb0.0.txt.gz is missing*" \
        [refusal sky130 pfet_01v8_lvt tt 27 0.35 0.2 0.0 vgs 0.6]
} -result 1

test gmid-avt-missing {a missing mismatch table fails} -body {
    set folder [synthetic_root avt_missing]
    file delete [file join $folder sky130 pfet_01v8_lvt avt.txt]
    catch {gmid::avt sky130 pfet_01v8_lvt} message
    string match "mismatch table * is missing*" $message
} -result 1

test gmid-avt-garbled {a garbled mismatch row fails} -body {
    set folder [synthetic_root avt_garbled]
    write_file [file join $folder sky130 pfet_01v8_lvt avt.txt] \
        "# kit sky130\n# columns l area sigma_vgs avt\n0.350 1.75 0.0070\n1.000 5 0.0040 0.0089\n"
    catch {gmid::avt sky130 pfet_01v8_lvt} message
    string match "mismatch table * has a garbled row*" $message
} -result 1

# Names and lengths, against the built tables
puts "tests: gmid names and lengths"
gmid::use_tables $built_tables

test gmid-nokit {a kit that has no tables is refused} -body {
    refusal nokit pfet_01v8_lvt tt 27 0.35 0.5 0.0 vgs 0.6
} -result {unknown kit nokit; tables exist for sky130}

test gmid-unknown-device {an unknown device is refused} -body {
    string match "unknown device pfet_01v8 ;*" [string map {; " ;"} \
        [refusal sky130 pfet_01v8 tt 27 0.35 0.5 0.0 vgs 0.6]]
} -result 1

test gmid-unknown-corner {an unknown corner and temperature are refused} -body {
    list [string match "unknown corner tt_mm*" [refusal sky130 pfet_01v8_lvt tt_mm 27 0.35 0.5 0.0 vgs 0.6]] \
        [string match "no table at 25 C*" [refusal sky130 pfet_01v8_lvt tt 25 0.35 0.5 0.0 vgs 0.6]]
} -result {1 1}

test gmid-nvt-short {nfet_03v3_nvt at L = 0.45 um is refused with its bins named} -body {
    refusal sky130 nfet_03v3_nvt tt 27 0.45 0.5 0.0 vgs 0.2
} -result {L = 0.45 um is outside the models of nfet_03v3_nvt, which cover 0.5 to 0.9079999 um in bins of 0.5 to 0.6 um and 0.6 to 0.9079999 um}

test gmid-nvt-longest {nfet_03v3_nvt at L = 0.905 um, its longest on the 5 nm grid, is accepted} -body {
    set point [gmid::lookup sky130 nfet_03v3_nvt tt 27 0.905 0.5 0.0 vgs 0.2]
    expr {[dict get $point id_w] > 0}
} -result 1

test gmid-nvt-0.908 {nfet_03v3_nvt at L = 0.908 um is past the end of its models} -body {
    string match "L = 0.908 um is outside the models of nfet_03v3_nvt*" \
        [refusal sky130 nfet_03v3_nvt tt 27 0.908 0.5 0.0 vgs 0.2]
} -result 1

test gmid-nvt-0.91 {nfet_03v3_nvt at L = 0.91 um is refused} -body {
    string match "L = 0.91 um is outside the models of nfet_03v3_nvt*" \
        [refusal sky130 nfet_03v3_nvt tt 27 0.91 0.5 0.0 vgs 0.2]
} -result 1

test gmid-length-between {a length inside the models but without a table is refused} -body {
    refusal sky130 pfet_01v8_lvt tt 27 0.4 0.5 0.0 vgs 0.6
} -result {L = 0.4 um has no table for pfet_01v8_lvt; the table lengths are 0.35, 0.5, 0.75, 1.0 um}

test gmid-built-vds-end {the built tables end at VDS = 1.5 V} -body {
    list [expr {[dict get [gmid::lookup sky130 pfet_01v8_lvt tt 27 0.35 1.5 0.0 vgs 0.6] id_w] > 0}] \
        [refusal sky130 pfet_01v8_lvt tt 27 0.35 1.51 0.0 vgs 0.6]
} -result {1 {VDS = 1.51 V is outside the table's 0.01 to 1.5 V}}

test gmid-built-vsb-end {the built tables end at VSB = 1.0, 1.2 and 0.9 V} -body {
    list [refusal sky130 nfet_01v8_lvt tt 27 0.25 0.5 1.01 vgs 0.6] \
        [refusal sky130 pfet_01v8_lvt tt 27 0.35 0.5 1.21 vgs 0.6] \
        [expr {[dict get [gmid::lookup sky130 nfet_03v3_nvt tt 27 0.8 0.5 0.9 vgs 0.3] id_w] > 0}]
} -result {{VSB = 1.01 V is outside the table's 0 to 1 V} {VSB = 1.21 V is outside the table's 0 to 1.2 V} 1}

test gmid-noise-nan {a noise cell that ngspice left as NaN is refused, not read} -body {
    set folder [synthetic_root noise_nan]
    gmid::use_tables $folder
    cases::edit_table [file join $folder sky130 pfet_01v8_lvt tt noise_t27_l0.350_vsb0.0.txt.gz] \
        {apply {{text} {regsub {(\n0.6 0.2( \S+){4}) \S+} $text {\1 nan}}}}
    list [refusal sky130 pfet_01v8_lvt tt 27 0.35 0.25 0.0 vgs 0.55] \
        [refusal sky130 pfet_01v8_lvt tt 27 0.35 0.45 0.0 vgs 0.55]
} -result {{the noise table of pfet_01v8_lvt has no thermal noise at VGS = 0.6 V, VDS = 0.2 V, where ngspice gave NaN} ok}

test gmid-temperature-as-real {a temperature written as 27.0 reads the 27 C tables} -body {
    synthetic_root temperature
    expr {[dict get [gmid::lookup sky130 pfet_01v8_lvt tt 27.0 0.35 0.2 0.0 vgs 0.6] id_w]
        == [dict get [gmid::lookup sky130 pfet_01v8_lvt tt 27 0.35 0.2 0.0 vgs 0.6] id_w]}
} -result 1

test gmid-noise-on-grid-column {a drain voltage on a noise grid point reads that column alone} -body {
    synthetic_root noise_column
    refusal sky130 pfet_01v8_lvt tt 27 0.35 0.2 0.0 vgs 0.4
} -result ok
