# Operating points of the block's devices

if {![info exists ::diffusion_length]} {
    source [file join [file dirname [file normalize [info script]]] .. design devices.tcl]
}

namespace eval operating {
    # Device classes of the sizes file, each found in the flattened block by
    # its model and terminal nets. A class has one group per drain net, and
    # each group is one side's device.
    variable classes {
        tail            {model pfet_01v8_lvt drain tail gate vtail source vdd}
        pair            {model pfet_01v8_lvt drain {xp xn} gate {inp inn} source tail}
        sink            {model nfet_01v8_lvt drain {xp xn} gate {vsink vcmfb} source vss}
        ncas            {model nfet_01v8_lvt drain {outp outn} gate {gp gn} source {xp xn}}
        pcas            {model pfet_01v8_lvt drain {outp outn} gate {hp hn} source {zp zn}}
        source          {model pfet_01v8_lvt drain {zp zn} gate vsrc source vdd}
        booster_p.tail      {model pfet_01v8_lvt drain xbooster_p.tail gate bp_tail source vdd}
        booster_p.input     {model pfet_01v8_lvt drain {xbooster_p.yp xbooster_p.yn} gate {xp xn} source xbooster_p.tail}
        booster_p.reference {model pfet_01v8_lvt drain vss gate refp source xbooster_p.tail}
        booster_p.fold      {model nfet_01v8_lvt drain {xbooster_p.yp xbooster_p.yn} gate bp_fold source vss}
        booster_p.cascode   {model nfet_01v8_lvt drain {gp gn} gate bp_cas source {xbooster_p.yp xbooster_p.yn}}
        booster_p.load      {model pfet_01v8_lvt drain {gp gn} gate bp_load source vdd}
        booster_n.tail      {model nfet_01v8_lvt drain xbooster_n.tail gate bn_tail source vss}
        booster_n.input     {model nfet_01v8_lvt drain {xbooster_n.yp xbooster_n.yn} gate {zp zn} source xbooster_n.tail}
        booster_n.reference {model nfet_01v8_lvt drain vdd gate refn source xbooster_n.tail}
        booster_n.fold      {model pfet_01v8_lvt drain {xbooster_n.yp xbooster_n.yn} gate bn_fold source vdd}
        booster_n.cascode   {model pfet_01v8_lvt drain {hp hn} gate bn_cas source {xbooster_n.yp xbooster_n.yn}}
        booster_n.load      {model nfet_01v8_lvt drain {hp hn} gate bn_load source vss}
    }
    variable quantities {id gm gds vds vgs vbs vdsat}
    variable network [file join [file dirname [file normalize [info script]]] hold_network.spice]
    variable kit_prefix sky130_fd_pr__
}

# Subcircuits of a netlist as name -> {ports lines}, continuation lines
# joined and comments dropped
proc operating::read_netlist {path} {
    if {![file exists $path]} {
        error "the netlist $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set joined {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $joined] == 0} {
                error "the netlist $path begins with a continuation line"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set subckts [dict create]
    set current ""
    foreach line $joined {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -- [lindex $words 0] {
            .subckt {
                if {$current ne ""} {
                    error "the netlist $path opens .subckt [lindex $words 1] inside $current"
                }
                set current [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {![string match *=* $word]} {
                        lappend ports $word
                    }
                }
                dict set subckts $current [dict create ports $ports lines {}]
            }
            .ends {
                set current ""
            }
            default {
                if {$current ne ""} {
                    dict with subckts $current {
                        lappend lines $words
                    }
                }
            }
        }
    }
    if {$current ne ""} {
        error "the netlist $path does not close .subckt $current"
    }
    return $subckts
}

# Instance parameters of a word list as a dict
proc operating::parameters {words} {
    set values [dict create]
    foreach word $words {
        if {[regexp {^([a-z_]\w*)=(.+)$} $word -> key value]} {
            dict set values $key $value
        }
    }
    return $values
}

# MOS devices of the block placed as xdut, its ports kept as the bench's
# nets
proc operating::block_devices {subckts} {
    set map [dict create]
    foreach port [dict get $subckts boost_ota ports] {
        dict set map $port $port
    }
    flatten $subckts boost_ota "" $map "xdut."
}

# MOS devices of a subcircuit and all below it, with their nets named
# from the top: a net of an instance below is path.net unless it is a
# port. Each device has its ngspice name for @name[quantity].
proc operating::flatten {subckts top {prefix ""} {map {}} {path ""}} {
    variable kit_prefix
    if {![dict exists $subckts $top]} {
        error "the netlist has no .subckt $top"
    }
    set devices {}
    foreach words [dict get $subckts $top lines] {
        set name [lindex $words 0]
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[string match *=* $word]} {
                break
            }
            lappend nodes $word
        }
        set nets {}
        foreach node [lrange $nodes 0 end-1] {
            lappend nets [expr {[dict exists $map $node] ? [dict get $map $node] : "$prefix$node"}]
        }
        set target [lindex $nodes end]
        switch -glob -- $name {
            x* {
                if {[dict exists $subckts $target]} {
                    set ports [dict get $subckts $target ports]
                    if {[llength $ports] != [llength $nets]} {
                        error "$path$name connects [llength $nets] nets to $target, which has [llength $ports] ports"
                    }
                    set inner [dict create]
                    foreach port $ports net $nets {
                        dict set inner $port $net
                    }
                    lappend devices {*}[flatten $subckts $target "$prefix$name." $inner "$path$name."]
                } elseif {[regexp "^${kit_prefix}(\[np\]fet_\\w+)\$" $target -> model]} {
                    if {[llength $nets] != 4} {
                        error "$path$name has [llength $nets] nets, not the four of a MOS device"
                    }
                    lappend devices [dict create path $path$name model $model \
                        drain [lindex $nets 0] gate [lindex $nets 1] source [lindex $nets 2] body [lindex $nets 3] \
                        vector "m.$path$name.m$target" parameters [parameters [lrange $words [llength $nodes] end]]]
                } elseif {![string match "${kit_prefix}*" $target]} {
                    error "$path$name is an instance of $target, which the netlist does not define"
                }
            }
            m* {
                set model [string map [list $kit_prefix ""] $target]
                lappend devices [dict create path $path$name model $model \
                    drain [lindex $nets 0] gate [lindex $nets 1] source [lindex $nets 2] body [lindex $nets 3] \
                    vector [expr {$path eq "" ? $name : "m.$path$name"}] \
                    parameters [parameters [lrange $words [llength $nodes] end]]]
            }
        }
    }
    return $devices
}

# Devices of every class, as class -> drain net -> devices. A class that
# no device matches is an error.
proc operating::classify {devices {classes {}}} {
    if {$classes eq ""} {
        set classes $::operating::classes
    }
    set found [dict create]
    dict for {class rule} $classes {
        set groups [dict create]
        foreach device $devices {
            if {[dict get $device model] ne [dict get $rule model]} {
                continue
            }
            set match 1
            foreach terminal {drain gate source} {
                if {[dict get $device $terminal] ni [dict get $rule $terminal]} {
                    set match 0
                }
            }
            if {$match} {
                dict lappend groups [dict get $device drain] $device
            }
        }
        if {[dict size $groups] == 0} {
            error "no device of the netlist belongs to the class $class"
        }
        dict set found $class $groups
    }
    return $found
}

# Print lines for every quantity of every device
proc operating::print_lines {devices} {
    variable quantities
    set lines {}
    foreach device $devices {
        foreach quantity $quantities {
            lappend lines "print @[dict get $device vector]\[$quantity\]"
        }
    }
    return $lines
}

# Values that ngspice printed, as device path -> quantity -> value. Every
# device needs every quantity, and a line that names one but holds no
# number is an error.
proc operating::parse {text devices} {
    variable quantities
    set printed [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*@(\S+)\[(\w+)\]\s*=\s*(.*?)\s*$} $line -> vector quantity value]} {
            if {![string is double -strict $value]} {
                error "ngspice printed @$vector\[$quantity\] as '$value'"
            }
            dict set printed [string tolower $vector] $quantity $value
        }
    }
    set values [dict create]
    foreach device $devices {
        set vector [dict get $device vector]
        foreach quantity $quantities {
            if {![dict exists $printed $vector $quantity]} {
                error "ngspice printed no $quantity of [dict get $device path]"
            }
            dict set values [dict get $device path] $quantity [dict get $printed $vector $quantity]
        }
    }
    return $values
}

# Sum of one quantity over a group's devices
proc operating::total {values group quantity} {
    set sum 0.0
    foreach device $group {
        set sum [expr {$sum + abs([dict get $values [dict get $device path] $quantity])}]
    }
    return $sum
}

# Total drawn width of a group
proc operating::width {group} {
    set sum 0.0
    foreach device $group {
        set parameters [dict get $device parameters]
        if {![dict exists $parameters w]} {
            error "[dict get $device path] has no width"
        }
        set w [dict get $parameters w]
        set count [expr {[dict exists $parameters m] ? [dict get $parameters m] : 1}]
        set sum [expr {$sum + $w * $count}]
    }
    return $sum
}

# Error of every group against its class's prediction, in percent of the
# simulated value, as a list of {class side quantity simulated predicted
# error}
proc operating::errors {found values predicted} {
    set rows {}
    dict for {class groups} $found {
        if {![dict exists $predicted $class]} {
            error "the sizes give no prediction for the class $class"
        }
        dict for {side group} $groups {
            foreach quantity {gm gds} {
                set simulated [total $values $group $quantity]
                set expected [dict get $predicted $class $quantity]
                if {$simulated <= 0} {
                    error "the class $class at $side has no $quantity in the operating point"
                }
                lappend rows [list $class $side $quantity $simulated $expected \
                    [expr {abs($expected - $simulated) / $simulated * 100}]]
            }
        }
    }
    return $rows
}

# Worst row of one quantity, as {class side error}
proc operating::worst {rows quantity} {
    set worst {}
    foreach row $rows {
        lassign $row class side name simulated expected error
        if {$name ne $quantity} {
            continue
        }
        if {$worst eq "" || $error > [lindex $worst 2]} {
            set worst [list $class $side $error]
        }
    }
    if {$worst eq ""} {
        error "no class has a $quantity error"
    }
    return $worst
}

# Rows past their quantity's limit in percent, limits given as a dict
proc operating::misses {rows limits} {
    set list {}
    foreach row $rows {
        set quantity [lindex $row 2]
        if {![dict exists $limits $quantity]} {
            error "no limit is given for $quantity"
        }
        if {[lindex $row 5] > [dict get $limits $quantity]} {
            lappend list $row
        }
    }
    return $list
}

# Model lines of one corner. The kit pairs its passive corners with
# typical transistors only, so the passive files of a section are swapped
# for the corner's own.
proc operating::models {library process res cap} {
    set channel [open $library]
    set text [read $channel]
    close $channel
    if {![regexp -line -indices "^\\.lib $process\[ \t\]*\$" $text range]} {
        error "$library has no section $process"
    }
    set start [expr {[lindex $range 1] + 1}]
    set end [string first "\n.endl" $text $start]
    if {$end < 0} {
        error "section $process of $library has no end"
    }
    set body [string range $text $start $end]
    set folder [file dirname $library]
    set lines {}
    foreach line [split $body \n] {
        if {[string match ".include *" $line]} {
            lappend lines ".include [file join $folder [string trim [lindex $line 1] \"']]"
        } elseif {[string match ".*" $line]} {
            lappend lines $line
        }
    }
    set text [join $lines \n]
    if {$res ne "typical" || $cap ne "typical"} {
        if {![string match *res_nom* $text]} {
            error "section $process of $library names no passive corner to swap"
        }
        set text [string map [list res_nom res_$res cap_nom cap_$cap res_typical__cap_typical res_${res}__cap_$cap] $text]
    }
    return $text
}

# Parameters of the hold-phase deck from the sizes
proc operating::deck_parameters {sizes} {
    set values [dict create \
        vcm [dict get $sizes nodes vcm] input_cm [dict get $sizes nodes input_cm] \
        reference [dict get $sizes bias_gen reference] \
        cs [dict get $sizes capacitors cs] cp [dict get $sizes capacitors cp] cl [dict get $sizes capacitors cl]]
    foreach name {switch_n switch_p} {
        set switch [dict get $sizes $name]
        set finger [expr {[dict get $switch width] / [dict get $switch fingers]}]
        dict set values ${name}_length [dict get $switch length]
        dict set values ${name}_fingers [dict get $switch fingers]
        dict set values ${name}_finger $finger
        lassign [junction $finger] area perimeter
        dict set values ${name}_area $area
        dict set values ${name}_perimeter $perimeter
    }
    return $values
}

# Predicted gm and gds of every class from the sizes
proc operating::predictions {sizes} {
    variable classes
    set predicted [dict create]
    foreach class [dict keys $classes] {
        set key [split $class .]
        if {![dict exists $sizes {*}$key gm] || ![dict exists $sizes {*}$key gds]} {
            error "the sizes give no gm and gds for $class"
        }
        dict set predicted $class [dict create gm [dict get $sizes {*}$key gm] gds [dict get $sizes {*}$key gds] \
            width [dict get $sizes {*}$key width]]
    }
    return $predicted
}

# Read a sizes file
proc operating::read_sizes {path} {
    if {![file exists $path]} {
        error "the sizes file $path is missing"
    }
    set sizes {}
    if {[catch {source $path} message] || [catch {dict size $sizes}] || [dict size $sizes] == 0} {
        error "the sizes file $path cannot be read: $message"
    }
    return $sizes
}

# Deck text: the title and header lines, parameters, cells and the
# bench's own lines, with extra control lines before its .endc
proc operating::deck {bench header parameters cells extra} {
    set channel [open $bench]
    set lines [split [read $channel] \n]
    close $channel
    set out [list [lindex $lines 0] $header]
    dict for {key value} $parameters {
        lappend out ".param $key=$value"
    }
    foreach cell $cells {
        lappend out ".include $cell"
    }
    set placed 0
    foreach line [lrange $lines 1 end] {
        if {[string trim [string tolower $line]] eq ".endc" && !$placed} {
            lappend out {*}$extra
            set placed 1
        }
        lappend out $line
    }
    if {!$placed} {
        error "$bench has no .endc"
    }
    join $out \n
}

# Run ngspice on a deck in a folder of its own, one thread
proc operating::run {folder text} {
    prepare $folder $text
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.spice < /dev/null 2>@1} output]
    cd $here
    finish $folder $status $output
}

# Write a deck and its one-thread settings into a run folder
proc operating::prepare {folder text} {
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset skywaterpdk"
    close $channel
    set channel [open [file join $folder deck.spice] w]
    puts -nonewline $channel $text
    close $channel
}

# Log a finished run and refuse one that failed or reported an error
proc operating::finish {folder status output} {
    set channel [open [file join $folder run.log] w]
    puts -nonewline $channel $output
    close $channel
    if {$status} {
        error "ngspice failed in $folder: [lindex [split [string trim $output] \n] end]"
    }
    foreach pattern {{^Error} {singular matrix} {Timestep too small} {no such vector}} {
        if {[regexp -line -nocase $pattern $output]} {
            error "ngspice reported '[lindex [regexp -line -nocase -inline "^.*${pattern}.*\$" $output] 0]' in $folder"
        }
    }
    return $output
}
