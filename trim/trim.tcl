#!/usr/bin/env tclsh
# Runs the trim procedure on recorded reads: tclsh trim/trim.tcl READINGS

source [file join [file dirname [file normalize [info script]]] procedure.tcl]

namespace eval ::trim::recorded {}

# One read a line: OFS GAIN TEST VOUT_MV VDD, with '#' comments.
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
            error "$path:$number: garbled line '$line' (expected OFS GAIN TEST VOUT_MV VDD)"
        }
        set key [lmap field $key {expr {int($field)}}]
        if {[dict exists $table $key]} {
            close $handle
            error "$path:$number: second reading for OFS [lindex $key 0] GAIN [lindex $key 1] TEST [lindex $key 2]"
        }
        dict set table $key [lrange $fields 3 end]
    }
    close $handle
    return $table
}

proc ::trim::recorded::reader {table requests} {
    lmap request $requests {
        set key [list [dict get $request ofs] [dict get $request gain] [dict get $request test]]
        expr {[dict exists $table $key] ? [dict get $table $key] : ""}
    }
}

proc ::trim::recorded::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh trim/trim.tcl READINGS"
        return 2
    }
    if {[catch {
        set table [load [lindex $arguments 0]]
        set result [::trim::run [list ::trim::recorded::reader $table]]
    } message]} {
        puts stderr "trim: error: $message"
        return 1
    }
    puts [::trim::format_figures $result]
    return 0
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    exit [::trim::recorded::main $::argv]
}
