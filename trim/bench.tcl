#!/usr/bin/env tclsh
# Trim command bench: trim at the corner's process, 27 C and 1.80 V, then hold the codes at the corner.

set here [file dirname [file normalize [info script]]]
source [file join $here procedure.tcl]
source [file join $here simulator.tcl]

namespace eval ::trim::bench {
    variable trim_temp 27
    variable trim_vdd 1.80
}

proc ::trim::bench::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}

# The procedure's final pair, checked to carry the chosen codes: both codes of both reads
proc ::trim::bench::reused_pair {result} {
    set ofs [dict get $result ofs_code]
    set gain [dict get $result gain_code]
    set dark [dict get $result dark_read]
    set test [dict get $result gain_read]
    foreach read [list $dark $test] test_level {0 1} {
        if {[dict get $read ofs] != $ofs || [dict get $read gain] != $gain || [dict get $read test] != $test_level} {
            error "the reused read '[dict get $read name]' at OFS [dict get $read ofs] GAIN [dict get $read gain]\
                TEST [dict get $read test] does not carry the chosen codes OFS $ofs GAIN $gain"
        }
    }
    list $dark $test
}

proc ::trim::bench::main {} {
    variable trim_temp
    variable trim_vdd
    set root [pwd]
    set dir [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set corner [environment SIGNOFF_CORNER]
    set corner_vdd [environment SIGNOFF_VDD]
    set corner_temp [environment SIGNOFF_TEMP]
    foreach path [list $header $netlist [file join $root spice column.sp]] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    foreach fixture $::trim::simulator::fixtures {
        set path [file join $root benches fixtures $fixture]
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    if {[info exists ::env(SIGNOFF_PLANTED_OFFSET_MV)]} {
        set planted $::env(SIGNOFF_PLANTED_OFFSET_MV)
        if {![::trim::finite $planted]} {
            error "planted offset '$planted' is not a number"
        }
        set ::trim::simulator::planted_offset_mv $planted
    }
    file mkdir $dir
    set journal [file join $dir trim.log]
    close [open $journal w]
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
    ::trim::simulator::log_line $journal "corner $corner, seed '$seed', held at $corner_temp C and $corner_vdd V, planted offset $::trim::simulator::planted_offset_mv mV"

    # Trim at 27 C and 1.80 V. The copy differs from the header only in these two
    # lines, so each mismatch sample draws the same devices in both conditions.
    set trim_header [file join $dir header_trim.spice]
    ::trim::simulator::write_file $trim_header \
        [::trim::simulator::header_at [::trim::simulator::read_file $header] $trim_temp $trim_vdd]
    set trim_condition [dict create dir $dir root $root header $trim_header netlist $netlist \
        temp $trim_temp vdd $trim_vdd label trim]
    set result [::trim::run [list ::trim::simulator::reader $trim_condition $journal]]

    # Every read of the trim must have run at 1.80 V
    dict for {name read} [dict get $result reads] {
        if {abs([dict get $read vdd] - $trim_vdd) > 0.001} {
            error "read $name ran at [dict get $read vdd] V, expected $trim_vdd V"
        }
    }

    # Codes held at the corner
    set ofs [dict get $result ofs_code]
    set gain [dict get $result gain_code]
    if {abs($corner_temp - $trim_temp) < 0.01 && abs($corner_vdd - $trim_vdd) < 0.0005} {
        ::trim::simulator::log_line $journal "the corner is the trim condition: the final pair of the trim reused"
        lassign [reused_pair $result] dark test
        set dark_mv [dict get $dark vout_mv]
        set test_mv [dict get $test vout_mv]
        set held_vdd [dict get $test vdd]
    } else {
        set held_condition [dict create dir $dir root $root header $header netlist $netlist \
            temp $corner_temp vdd $corner_vdd label held]
        set requests [list [::trim::request held_dark $ofs $gain 0] [::trim::request held_test $ofs $gain 1]]
        lassign [::trim::read_batch [list ::trim::simulator::reader $held_condition $journal] $requests] dark test
        set held_vdd [dict get $test vdd]
        if {abs($held_vdd - $corner_vdd) > 0.001} {
            error "held reads ran at $held_vdd V, expected $corner_vdd V"
        }
        set dark_mv [dict get $dark vout_mv]
        set test_mv [dict get $test vout_mv]
    }
    dict set result offset_mv $dark_mv
    dict set result gain_error_pct [::trim::gain_pct $test_mv $dark_mv $held_vdd]
    puts [::trim::format_figures $result]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {::trim::bench::main} message]} {
        puts stderr "trim bench: $message"
        exit 1
    }
}
