#!/usr/bin/env tclsh
# gm/ID point lookup

source [file join [file dirname [file normalize [info script]]] gmid.tcl]

set usage [subst {usage: tclsh sizer/lookup.tcl \[kit=NAME\] DEVICE CORNER TEMP L vds=V \[vsb=V\] vgs=V|gm_id=X|id_w=A
       tclsh sizer/lookup.tcl \[kit=NAME\] DEVICE CORNER TEMP L stack=K vds=V vgs=V|id=A

  DEVICE  [join [dict keys $devices] {, }]
  CORNER  [join $corners {, }]
  TEMP    temperature in C ([join $temperatures {, }])
  L       channel length in um, one of the table lengths
  vds     drain-source voltage magnitude in V
  vsb     source-bulk voltage magnitude in V (default 0); with stack, one of the stack's swept body biases or between them
  vgs     gate-source voltage magnitude in V, or
  gm_id   gm/ID in 1/V, or
  id_w    drain current per width in A/um
  stack   count of unit fingers in series, read from the stack tables
  id      drain current of the stack in A, with stack only

  The kit defaults to sky130.
  example: tclsh sizer/lookup.tcl pfet_01v8_lvt tt 27 0.35 vds=0.5 vsb=0 gm_id=12
  example: tclsh sizer/lookup.tcl nfet_01v8_lvt tt 27 1.0 stack=8 vds=0.6 id=1e-6}]

proc usage_error {message} {
    puts stderr "lookup: $message"
    puts stderr $::usage
    exit 2
}

# Help on request
if {[lsearch -exact $argv -h] >= 0 || [lsearch -exact $argv --help] >= 0} {
    puts $usage
    exit 0
}

# Split the arguments into positions and settings
set positions {}
set settings [dict create kit sky130 vsb 0]
set given {}
foreach argument $argv {
    if {[regexp {^([a-z_]+)=(.*)$} $argument -> key value]} {
        if {$key ni {kit vds vsb vgs gm_id id_w stack id}} {
            usage_error "unknown setting $key"
        }
        if {$key in $given} {
            usage_error "$key is given twice"
        }
        lappend given $key
        dict set settings $key $value
    } else {
        lappend positions $argument
    }
}
if {[llength $positions] != 4} {
    usage_error "give DEVICE CORNER TEMP L, got [llength $positions] positional arguments"
}
if {"vds" ni $given} {
    usage_error "vds is required"
}
set inputs {}
foreach key {vgs gm_id id_w id} {
    if {$key in $given} {
        lappend inputs $key
    }
}
if {"stack" in $given} {
    if {[llength $inputs] != 1 || [lindex $inputs 0] ni {vgs id}} {
        usage_error "with stack, give exactly one of vgs and id"
    }
} elseif {"id" in $given} {
    usage_error "id is read only with stack; give id_w for a single finger"
} elseif {[llength $inputs] != 1} {
    usage_error "give exactly one of vgs, gm_id and id_w"
}
lassign $positions device corner temperature length
set by [lindex $inputs 0]
set kit_name [dict get $settings kit]

# Print one row a quantity, in fixed engineering units
proc print_rows {title rows} {
    puts $title
    puts [format "%-11s %12s  %-10s %s" quantity value unit description]
    foreach row $rows {
        lassign $row name value unit description
        puts [format "%-11s %12s  %-10s %s" $name $value $unit $description]
    }
}

# Look a stack up, refusing what its tables cannot serve
if {"stack" in $given} {
    set count [dict get $settings stack]
    if {[catch {
        set point [gmid::stack_lookup $kit_name $device $corner $temperature $length $count \
            [dict get $settings vds] $by [dict get $settings $by] [dict get $settings vsb]]
    } message]} {
        puts stderr "lookup: $message"
        exit 1
    }
    dict with point {}
    print_rows "$kit_name $device, $corner, $temperature C, $count fingers of L = $length um in series, solved for $by" [list \
        [list vgs [format %.4f $vgs] V "gate to bottom source voltage"] \
        [list vds [format %.4f $vds] V "top drain to bottom source voltage"] \
        [list id [format %.4g [expr {$id * 1e6}]] uA "drain current of the stack"] \
        [list gm_id [format %.3f [expr {$gm / $id}]] 1/V "transconductance efficiency"] \
        [list gm [format %.4g [expr {$gm * 1e6}]] uS "transconductance of the stack"] \
        [list gds [format %.4g [expr {$gds * 1e9}]] nS "output conductance of the stack"] \
        [list gm_gds [format %.1f [expr {$gm / $gds}]] V/V "intrinsic gain"] \
        [list cgg [format %.4g [expr {$cgg * 1e15}]] fF "gate capacitance, summed over the fingers"] \
        [list cgd [format %.4g [expr {$cgd * 1e15}]] fF "gate-drain capacitance of the top finger"] \
        [list cdd [format %.4g [expr {$cdd * 1e15}]] fF "drain capacitance of the top finger, with junction"] \
        [list vdsat [format %.4f $vdsat] V "stack VDS at which the top finger is at its own vdsat"] \
        [list width [format %.4g $width] um "unit finger width"]]
    puts "Voltages are magnitudes. vds - vdsat is the top finger's own margin."
    exit 0
}

# Look the point up, refusing what the tables cannot serve
if {[catch {
    set point [gmid::lookup $kit_name $device $corner $temperature $length \
        [dict get $settings vds] [dict get $settings vsb] $by [dict get $settings $by]]
    set avt [gmid::avt $kit_name $device]
} message]} {
    puts stderr "lookup: $message"
    exit 1
}

# Derive the gain and the noise referred to the gate
dict with point {}
set gm_w [expr {$gm_id * $id_w}]
set gain [expr {$gm_id / $gds_id}]
set thermal_input [expr {sqrt($thermal_w) / $gm_w}]
set flicker_input [expr {sqrt($flicker_w) / $gm_w}]

set rows [list \
    [list vgs [format %.4f $vgs] V "gate-source voltage"] \
    [list vds [format %.4f $vds] V "drain-source voltage"] \
    [list vsb [format %.4f $vsb] V "source-bulk voltage"] \
    [list id_w [format %.4g [expr {$id_w * 1e6}]] uA/um "drain current per width"] \
    [list gm_id [format %.3f $gm_id] 1/V "transconductance efficiency"] \
    [list gds_id [format %.4g $gds_id] 1/V "output conductance per current"] \
    [list gm_gds [format %.1f $gain] V/V "intrinsic gain"] \
    [list gmb_id [format %.3f $gmb_id] 1/V "body transconductance per current"] \
    [list gm_cgg [format %.4g [expr {$gm_cgg * 1e-9}]] Grad/s "gm/Cgg"] \
    [list ft [format %.4g [expr {$ft * 1e-9}]] GHz "transit frequency, gm/(2 pi Cgg)"] \
    [list cgg_w [format %.4g [expr {$cgg_w * 1e15}]] fF/um "gate capacitance per width"] \
    [list cgs_w [format %.4g [expr {$cgs_w * 1e15}]] fF/um "gate-source capacitance per width"] \
    [list cgd_w [format %.4g [expr {$cgd_w * 1e15}]] fF/um "gate-drain capacitance per width"] \
    [list cdd_w [format %.4g [expr {$cdd_w * 1e15}]] fF/um "drain capacitance per width, with junction"] \
    [list vth [format %.4f $vth] V "threshold voltage"] \
    [list vdsat [format %.4f $vdsat] V "saturation voltage"] \
    [list thermal_w [format %.4e $thermal_w] A^2/Hz/um "thermal drain noise per width"] \
    [list flicker_w [format %.4e $flicker_w] A^2/Hz/um "flicker drain noise per width at 1 MHz"] \
    [list vn_thermal [format %.4g [expr {$thermal_input * 1e9}]] nV/rtHz "thermal gate noise of 1 um of width"] \
    [list vn_flicker [format %.4g [expr {$flicker_input * 1e9}]] nV/rtHz "flicker gate noise of 1 um of width at 1 MHz"] \
    [list avt [format %.3f [expr {$avt * 1e3}]] "mV um" "threshold mismatch constant A_VT"]]

print_rows "$kit_name $device, $corner, $temperature C, L = $length um, solved for $by" $rows
puts "Voltages are magnitudes. Divide vn_thermal and vn_flicker by sqrt(W/um) for a device W um wide."
