# Command-line lookup and plots

source [file join $root sizer plots.tcl]
set lookup_folder [file join $root build tests lookup]
file delete -force $lookup_folder
file mkdir $lookup_folder

# Run a script of the repository, dropping the line that exec adds on a
# non-zero exit
proc lookup_run {script args} {
    lassign [run [info nameofexecutable] [file join $::root sizer $script] {*}$args] status output
    list $status [regsub {\nchild process exited abnormally$} $output {}]
}

proc lookup_cli {args} {
    lookup_run lookup.tcl {*}$args
}

# Names that start no line of an output
proc lookup_absent {output names} {
    set absent {}
    foreach name $names {
        if {![regexp -line "^$name " $output]} {
            lappend absent $name
        }
    }
    return $absent
}

# Lookups from the command line
puts "tests: command-line lookup"

test lookup-cli-point {a valid point prints every quantity and exits 0} -body {
    lassign [lookup_cli pfet_01v8_lvt tt 27 0.35 vds=0.5 vsb=0 gm_id=12] status output
    list $status [lookup_absent $output [concat $gmid::quantities gm_gds vn_thermal vn_flicker avt]]
} -result {0 {}}

test lookup-cli-inputs {vgs and id_w are accepted as inputs} -body {
    list [lindex [lookup_cli nfet_01v8_lvt ss 85 0.5 vds=0.3 vgs=0.6] 0] \
        [lindex [lookup_cli kit=sky130 pfet_01v8_lvt ff -40 1.0 id_w=1e-6 vds=0.4 vsb=0.2] 0]
} -result {0 0}

test lookup-cli-nokit {a kit without tables exits 1} -body {
    lookup_cli kit=nokit pfet_01v8_lvt tt 27 0.35 vds=0.5 gm_id=12
} -result {1 {lookup: unknown kit nokit; tables exist for sky130}}

test lookup-cli-length {a length outside the tables exits 1} -body {
    lookup_cli pfet_01v8_lvt tt 27 1.5 vds=0.5 gm_id=12
} -result {1 {lookup: L = 1.5 um has no table for pfet_01v8_lvt; the table lengths are 0.35, 0.5, 0.75, 1.0 um}}

test lookup-cli-usage {bad usage prints the usage and exits 2} -body {
    set results {}
    foreach arguments {
        {pfet_01v8_lvt tt 27 vds=0.5 gm_id=12}
        {pfet_01v8_lvt tt 27 0.35 gm_id=12}
        {pfet_01v8_lvt tt 27 0.35 vds=0.5 gm_id=12 vgs=0.6}
        {pfet_01v8_lvt tt 27 0.35 vds=0.5 vds=0.4 gm_id=12}
        {pfet_01v8_lvt tt 27 0.35 vds=0.5 width=2}
    } {
        lassign [lookup_cli {*}$arguments] status output
        lappend results [list $status [string match "lookup: *\nusage: *" $output]]
    }
    lsort -unique $results
} -result {{2 1}}

# Plots
puts "tests: plots"

test lookup-plots-no-gnuplot {plots.tcl stops with a message when gnuplot is not on PATH} -setup {
    set saved_path $env(PATH)
    set empty [file join $lookup_folder bin]
    file mkdir $empty
    set env(PATH) $empty
} -body {
    lookup_run plots.tcl
} -cleanup {
    set env(PATH) $saved_path
} -result {1 {plots: gnuplot is not on PATH; install it (Debian package gnuplot-nox)}}

test lookup-plots-ft {the plotted fT equals gm/(2 pi Cgg) of a lookup at the same point} -body {
    set path [plots::write_data $lookup_folder pfet_01v8_lvt tt 0.35]
    set row [lsearch -inline -glob [split [read_file $path] \n] "0.800 *"]
    lassign $row vgs id_w gm_id gain ft
    set point [gmid::lookup sky130 pfet_01v8_lvt tt 27 0.35 0.5 0.0 vgs 0.8]
    set expected [expr {[dict get $point gm_id] * [dict get $point id_w] / (2 * acos(-1) * [dict get $point cgg_w])}]
    list [expr {abs($ft / $expected - 1) < 1e-3}] [expr {abs($id_w / [dict get $point id_w] - 1) < 1e-3}]
} -result {1 1}
