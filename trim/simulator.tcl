# Column reads in ngspice for the trim procedure: decks, runs and their measures.

namespace eval ::trim::simulator {
    variable row_us 10.0
    variable code_change_us 0.3
    variable measure_us 9.0
    variable stop_after_us 9.5
    variable edge_ns 2.0
    variable step_ns 10
    variable code_pins {OFS0 OFS1 OFS2 OFS3 OFS4 GAIN0 GAIN1 GAIN2 TEST}
    variable fixtures {line.sp phases.sp ibias.sp load.sp}
    variable spiceinit {
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
}
    variable run_count 0

    # Bench stimulus for the planted-offset runs: charge of the sign of light stepped onto one
    # line at PH_INJ, in mV of VOUT at 25 mV/fC and 1.80 V, positive on LINE_S, negative on LINE_D
    variable planted_offset_mv 0.0
}

# Header at another temperature and supply

# The header must hold exactly one '.temp' and one '.param vdd' line, and both are
# replaced in place, because ngspice takes the last of two such lines without a warning.
proc ::trim::simulator::header_at {text temp vdd} {
    set lines [split $text \n]
    set temp_lines [lsearch -all -regexp -nocase $lines {^\s*\.temp\s}]
    set vdd_lines [lsearch -all -regexp -nocase $lines {^\s*\.param\s+vdd\s*=}]
    if {[llength $temp_lines] != 1} {
        error "header has [llength $temp_lines] '.temp' lines, expected one"
    }
    if {[llength $vdd_lines] != 1} {
        error "header has [llength $vdd_lines] '.param vdd' lines, expected one"
    }
    set vdd_line [lindex $lines [lindex $vdd_lines 0]]
    if {![regexp -nocase {^\s*\.param\s+vdd\s*=\s*[^\s=]+\s*$} $vdd_line]} {
        error "header line '$vdd_line' sets more than vdd"
    }
    lset lines [lindex $temp_lines 0] ".temp $temp"
    lset lines [lindex $vdd_lines 0] ".param vdd=$vdd"
    join $lines \n
}

# Code pins

# Pin levels for one row: OFS0..OFS4, GAIN0..GAIN2 and TEST, each 0 or 1
proc ::trim::simulator::code_levels {ofs gain test} {
    if {![string is integer -strict $ofs] || $ofs < 0 || $ofs > 31} {
        error "OFS code '$ofs' is outside 0..31"
    }
    if {![string is integer -strict $gain] || $gain < 0 || $gain > 7} {
        error "GAIN code '$gain' is outside 0..7"
    }
    if {$test ni {0 1}} {
        error "TEST '$test' is not 0 or 1"
    }
    set levels {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend levels [expr {($ofs >> $bit) & 1}]
    }
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend levels [expr {($gain >> $bit) & 1}]
    }
    lappend levels $test
}

proc ::trim::simulator::level {bit} {
    expr {$bit ? "{vdd}" : "0"}
}

# PWL points of one pin over the rows. A level changes only at 0.3 us into a row,
# while PH_INJ is low, with a 2 ns edge.
proc ::trim::simulator::pwl {bits} {
    variable row_us
    variable code_change_us
    variable edge_ns
    set points [list 0 [level [lindex $bits 0]]]
    for {set row 1} {$row < [llength $bits]} {incr row} {
        set before [lindex $bits [expr {$row - 1}]]
        set after [lindex $bits $row]
        if {$after == $before} {
            continue
        }
        set start [expr {$row * $row_us + $code_change_us}]
        set end [expr {$start + $edge_ns / 1000.0}]
        lappend points [format %.4fu $start] [level $before] [format %.4fu $end] [level $after]
    }
    return "PWL([join $points])"
}

proc ::trim::simulator::measure_time_us {row} {
    variable row_us
    variable measure_us
    expr {$row * $row_us + $measure_us}
}

proc ::trim::simulator::measure_names {row} {
    list sig_s_$row sig_d_$row rst_s_$row rst_d_$row vdd_$row
}

# Deck

# rows: one {ofs gain test} a row
proc ::trim::simulator::deck {title header netlist root rows} {
    variable fixtures
    variable code_pins
    variable row_us
    variable stop_after_us
    variable step_ns
    if {[llength $rows] == 0} {
        error "a deck needs at least one row"
    }
    set lines [list "* $title"]
    lappend lines ".include $header" ".include $netlist" ".include [file join $root spice column.sp]"
    foreach fixture $fixtures {
        lappend lines ".include [file join $root benches fixtures $fixture]"
    }

    lappend lines "" "* supplies and fixtures"
    lappend lines "Vsupply VDD 0 {vdd}" "Vground VSS 0 0"
    lappend lines "xphases PH_RST PH_AMP PH_SHR PH_SHS PH_INJ ROW_S ROW_D VDD VSS phases"
    lappend lines "xbias IBIAS VDD VSS ibias_source"
    lappend lines "xline_s LINE_S ROW_S PD_S VSS pixel_line" "xline_d LINE_D ROW_D PD_D VSS pixel_line"
    foreach output {SIG_S SIG_D RST_S RST_D} {
        lappend lines "xload_[string tolower $output] $output VSS next_stage"
    }

    variable planted_offset_mv
    if {$planted_offset_mv != 0.0} {
        set line [expr {$planted_offset_mv > 0.0 ? "LINE_S" : "LINE_D"}]
        set farads [expr {abs($planted_offset_mv) / 25.0 / 1.80 * 1e-15}]
        lappend lines "" "* planted offset, a bench stimulus: [format %.1f $planted_offset_mv] mV of charge that steps with PH_INJ"
        lappend lines "Bplant plant VSS V = v(VDD, VSS) - v(PH_INJ, VSS)" "Cplant $line plant [format %.6g $farads]"
    }

    lappend lines "" "* column"
    lappend lines "xcolumn LINE_S LINE_D SIG_S SIG_D RST_S RST_D PH_RST PH_AMP PH_SHR PH_SHS PH_INJ TEST\
        OFS0 OFS1 OFS2 OFS3 OFS4 GAIN0 GAIN1 GAIN2 IBIAS VDD VSS column"

    lappend lines "" "* codes"
    set levels [lmap row $rows {code_levels {*}$row}]
    foreach pin $code_pins {
        set index [lsearch -exact $code_pins $pin]
        set bits [lmap row_levels $levels {lindex $row_levels $index}]
        set name [string tolower $pin]
        lappend lines "V$name ${name}_drive VSS [pwl $bits]" "R$name ${name}_drive $pin 1k"
    }

    lappend lines "" "* reads"
    lappend lines ".save v(SIG_S) v(SIG_D) v(RST_S) v(RST_D) v(VDD)"
    for {set row 0} {$row < [llength $rows]} {incr row} {
        set at [format %.4fu [measure_time_us $row]]
        foreach name [measure_names $row] node {SIG_S SIG_D RST_S RST_D VDD} {
            lappend lines ".meas tran $name find v($node) at=$at"
        }
    }

    set stop [expr {([llength $rows] - 1) * $row_us + $stop_after_us}]
    lappend lines "" ".control" "set num_threads=1" "tran ${step_ns}n [format %.4fu $stop]" "quit" ".endc" ".end" ""
    join $lines \n
}

# Log

# Returns name -> value for every measure asked for, or fails naming the first
# measure that is missing, failed or not a number.
proc ::trim::simulator::parse_log {text names temp} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*\.meas\S*\s+\S+\s+(\S+)\s.*failed!} $line -> name]} {
            error "measure $name failed"
        }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && $name in $names} {
            if {[dict exists $values $name]} {
                error "measure $name is printed twice"
            }
            dict set values $name $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "measure $name is missing"
        }
        if {![::trim::finite [dict get $values $name]]} {
            error "measure $name is not a number: '[dict get $values $name]'"
        }
    }
    if {![regexp {Doing analysis at TEMP = (\S+)} $text -> analysis_temp]} {
        error "the log does not give the analysis temperature"
    }
    if {![string is double -strict $analysis_temp] || abs($analysis_temp - $temp) > 0.01} {
        error "the analysis ran at $analysis_temp C, expected $temp C"
    }
    return $values
}

# VOUT = (SIG_S - SIG_D) - (RST_S - RST_D), in mV
proc ::trim::simulator::vout_mv {values row} {
    lassign [lmap name [lrange [measure_names $row] 0 3] {dict get $values $name}] sig_s sig_d rst_s rst_d
    expr {1000.0 * (($sig_s - $sig_d) - ($rst_s - $rst_d))}
}

# Runs

# condition: dict of dir, root, header, netlist, temp, vdd, label
proc ::trim::simulator::simulate {condition rows} {
    variable run_count
    variable spiceinit
    set dir [dict get $condition dir]
    set stem [format "%s_%02d" [dict get $condition label] [incr run_count]]
    set deck_path [file join $dir $stem.sp]
    set log_path [file join $dir $stem.log]
    set title "trim read, [llength $rows] rows at [dict get $condition temp] C and [dict get $condition vdd] V"
    write_file $deck_path [deck $title [dict get $condition header] [dict get $condition netlist] \
        [dict get $condition root] $rows]
    write_file [file join $dir .spiceinit] [string trimleft $spiceinit]

    # ngspice takes .spiceinit from its working folder
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $stem.sp >& $stem.log} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck_path: $message (log $log_path)"
    }

    set names {}
    for {set row 0} {$row < [llength $rows]} {incr row} {
        lappend names {*}[measure_names $row]
    }
    if {[catch {parse_log [read_file $log_path] $names [dict get $condition temp]} values]} {
        error "$log_path: $values"
    }
    set readings {}
    for {set row 0} {$row < [llength $rows]} {incr row} {
        lappend readings [list [vout_mv $values $row] [dict get $values vdd_$row]]
    }
    return $readings
}

# Reader for ::trim::run
# The transient has no device noise, so every copy of a read gives the same reading. Each
# distinct request of a batch is simulated once, in the order it first appears, and its
# reading is returned for every copy, so that an averaged read costs one row.
# Each run begins with a dark row at the first read's codes that is not read, because the
# first row after the operating point starts with the CMFB control off its level.
proc ::trim::simulator::reader {condition journal requests} {
    set rows {}
    set copies [dict create]
    foreach request $requests {
        set row [list [dict get $request ofs] [dict get $request gain] [dict get $request test]]
        if {![dict exists $copies $row]} {
            lappend rows $row
        }
        dict lappend copies $row [dict get $request name]
    }
    set first [lindex $rows 0]
    set warm [list [lindex $first 0] [lindex $first 1] 0]
    set readings [dict create]
    foreach row $rows reading [lrange [simulate $condition [linsert $rows 0 $warm]] 1 end] {
        dict set readings $row $reading
        set names [lsort -unique [dict get $copies $row]]
        set count [llength [dict get $copies $row]]
        log_line $journal [format "%-18s OFS %2d GAIN %d TEST %d  %9.3f mV at %.4f V, %s C%s" \
            [join $names ,] {*}$row {*}$reading [dict get $condition temp] \
            [expr {$count > 1 ? ", $count reads" : ""}]]
    }
    lmap request $requests {
        dict get $readings [list [dict get $request ofs] [dict get $request gain] [dict get $request test]]
    }
}

proc ::trim::simulator::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc ::trim::simulator::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc ::trim::simulator::log_line {journal text} {
    if {$journal eq ""} {
        return
    }
    set handle [open $journal a]
    puts $handle $text
    close $handle
}
