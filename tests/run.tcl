#!/usr/bin/env tclsh
# Project tests: tclsh tests/run.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set ::test_dir [file dirname [file normalize [info script]]]
set ::root [file dirname $::test_dir]
set ::cases [file join $::root tests cases trim]

# files that tests write go to a folder of their own, removed at the end
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] tests-[pid]]
file mkdir $scratch
::tcltest::configure -tmpdir $scratch

# listed misses: failing cases kept in, which do not fail the run
set misses [dict create]
set handle [open [file join $::test_dir misses.txt] r]
foreach line [split [read $handle] "\n"] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
        continue
    }
    dict set misses [lindex $line 0] [string trim [string range $line [string length [lindex $line 0]] end]]
}
close $handle

# every test goes through here, so that its name is known when it fails
set failures {}
rename test {}
proc test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failures $name
    }
}

source [file join $::root trim procedure.tcl]
source [file join $::root trim simulator.tcl]
source [file join $::test_dir trim synthetic.tcl]
foreach file [lsort [glob [file join $::test_dir * *.test]]] {
    source $file
}

set unlisted {}
foreach name $failures {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        lappend unlisted $name
    }
}
foreach name [dict keys $misses] {
    if {$name ni $failures} {
        puts "listed miss now passes, remove it from tests/misses.txt: $name"
        lappend unlisted $name
    }
}
file delete -force $scratch
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] > 0 || $passed == 0}]
