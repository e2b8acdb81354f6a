#!/usr/bin/env tclsh
# Runs the trim procedure on recorded reads: tclsh trim/trim.tcl READINGS

source [file join [file dirname [file normalize [info script]]] procedure.tcl]

namespace eval ::trim::recorded {}

# One read a line: OFS GAIN TEST VOUT_MV VDD, with '#' comments. A key may have many
# lines, which are handed out in file order, one for each read of that key.
# The reading itself is checked by the procedure, so that its error names the read.
proc ::trim::recorded::load {path} {
    set table [dict create]
    set handle [open $path r]
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set key [lrange $fields 0 2]
        if {[llength $key] != 3 || ![string is integer -strict [lindex $key 0]]
                || ![string is integer -strict [lindex $key 1]]
                || ![string is integer -strict [lindex $key 2]]} {
            close $handle
            error "trim: $path:$number: garbled line '$line' (expected OFS GAIN TEST VOUT_MV VDD)"
        }
        set key [lmap field $key {expr {int($field)}}]
        dict lappend table $key [lrange $fields 3 end]
    }
    close $handle
    dict create path $path lines $table used [dict create]
}

# state names a variable that holds the loaded file and how many lines of each key are used
proc ::trim::recorded::reader {state requests} {
    upvar #0 $state recorded
    lmap request $requests label [::trim::labels $requests] {
        set key [list [dict get $request ofs] [dict get $request gain] [dict get $request test]]
        set used [expr {[dict exists $recorded used $key] ? [dict get $recorded used $key] : 0}]
        set lines [expr {[dict exists $recorded lines $key] ? [dict get $recorded lines $key] : {}}]
        if {$used >= [llength $lines]} {
            lassign $key ofs gain test
            ::trim::refuse READING "read $label: missing reading, [dict get $recorded path] holds\
                [llength $lines] of OFS $ofs GAIN $gain TEST $test and the procedure asks for [expr {$used + 1}]"
        }
        dict set recorded used $key [expr {$used + 1}]
        lindex $lines $used
    }
}

proc ::trim::recorded::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh trim/trim.tcl READINGS"
        return 2
    }
    if {[catch {
        set ::trim::recorded::state [load [lindex $arguments 0]]
        set result [::trim::run [list ::trim::recorded::reader ::trim::recorded::state]]
    } message]} {
        if {![string match "trim: *" $message]} {
            set message "trim: $message"
        }
        puts stderr $message
        return 1
    }
    puts [::trim::format_figures $result]
    return 0
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    exit [::trim::recorded::main $::argv]
}
