#!/usr/bin/env tclsh
# Test suite

package require tcltest 2
set root [file normalize [file join [file dirname [info script]] ..]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
::tcltest::configure -verbose {pass error} -testdir [file join $root tests]

# Record the name of every failing test, so listed misses can be told apart
set failed_names {}
proc test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failed_names $name
    }
}

# Run a command, returning its exit status and output
proc run {args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    list $status $output
}

# Extract a drawn cell with signoff, which reads its paths from the
# project's root
proc extract_cell {cell} {
    set here [pwd]
    cd $::root
    try {
        return [run signoff extract signoff/boost_ota.toml $cell]
    } finally {
        cd $here
    }
}

# Read the listed misses
set misses [dict create]
set channel [open [file join $root tests misses]]
foreach line [split [read $channel] \n] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
        continue
    }
    dict set misses [lindex $line 0] [string trim [string range $line [string length [lindex $line 0]] end]]
}
close $channel

# Source every test file in this interpreter
foreach file [lsort [glob -directory [file join $root tests] *.test]] {
    puts "tests: [file tail $file]"
    source $file
}

# Sum up, counting a skipped test as failed
set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
set unlisted 0
foreach name $failed_names {
    if {[dict exists $misses $name]} {
        puts "tests: listed miss $name: [dict get $misses $name]"
    } else {
        incr unlisted
    }
}
foreach name [dict keys $misses] {
    if {$name ni $failed_names} {
        puts "tests: $name is listed as a miss but passes; take it off tests/misses"
        incr unlisted
    }
}
if {$::tcltest::numTests(Skipped) > 0} {
    puts "tests: $::tcltest::numTests(Skipped) tests were skipped"
    incr unlisted
}
puts "$passed passed, $failed failed"
exit [expr {$unlisted > 0}]
