# Specification reader

package require json

namespace eval spec {
    variable python /usr/bin/python3
    variable required_rows {dc_gain unity_gain_frequency phase_margin settling input_noise supply_current}
}

# Read a limits file into a dict of corners and rows. Tcl has no TOML
# reader, so python3's tomllib turns it into JSON first.
proc spec::read {path} {
    variable python
    variable required_rows
    if {![file exists $path]} {
        error "limits file $path is missing"
    }
    set script {import json, sys, tomllib
with open(sys.argv[1], "rb") as handle:
    json.dump(tomllib.load(handle), sys.stdout)}
    if {[catch {exec $python -c $script $path 2>@1} text]} {
        error "limits file $path cannot be read: [lindex [split [string trim $text] \n] end]"
    }
    set data [json::json2dict $text]

    set corners [dict create]
    if {![dict exists $data corner]} {
        error "limits file $path has no corner"
    }
    foreach corner [dict get $data corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "limits file $path has a corner without $key"
            }
        }
        set entry [dict create process [dict get $corner process] vdd [dict get $corner vdd] temp [dict get $corner temp]]
        foreach key {res cap} {
            dict set entry $key [expr {[dict exists $corner $key] ? [dict get $corner $key] : "typical"}]
        }
        dict set corners [dict get $corner name] $entry
    }

    set rows [dict create]
    if {[dict exists $data spec]} {
        foreach row [dict get $data spec] {
            if {![dict exists $row name]} {
                error "limits file $path has a spec row without a name"
            }
            set entry [dict create stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]]
            foreach key {min max unit figure} {
                if {[dict exists $row $key]} {
                    dict set entry $key [dict get $row $key]
                }
            }
            dict set rows [dict get $row name] $entry
        }
    }
    foreach name $required_rows {
        if {![dict exists $rows $name]} {
            error "limits file $path has no $name row"
        }
        if {![dict exists $rows $name min] && ![dict exists $rows $name max]} {
            error "row $name in $path has no limit"
        }
    }
    dict create corners $corners rows $rows
}

# Add the corners of the project's own configuration to a specification
proc spec::with_corners {spec path} {
    variable python
    if {![file exists $path]} {
        error "configuration $path is missing"
    }
    set script {import json, sys, tomllib
with open(sys.argv[1], "rb") as handle:
    json.dump(tomllib.load(handle).get("corner", []), sys.stdout)}
    if {[catch {exec $python -c $script $path 2>@1} text]} {
        error "configuration $path cannot be read: [lindex [split [string trim $text] \n] end]"
    }
    foreach corner [json::json2dict $text] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "configuration $path has a corner without $key"
            }
        }
        set name [dict get $corner name]
        if {[dict exists $spec corners $name]} {
            error "configuration $path repeats the locked corner $name"
        }
        set entry [dict create process [dict get $corner process] vdd [dict get $corner vdd] temp [dict get $corner temp]]
        foreach key {res cap} {
            dict set entry $key [expr {[dict exists $corner $key] ? [dict get $corner $key] : "typical"}]
        }
        dict set spec corners $name $entry
    }
    return $spec
}

# Limit of a row
proc spec::limit {spec name} {
    set row [dict get $spec rows $name]
    if {[dict exists $row min]} {
        return [dict get $row min]
    }
    dict get $row max
}
