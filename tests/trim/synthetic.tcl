# Synthetic column for the trim tests: a known offset, DAC step and gain, and a table of code gains.

namespace eval ::synthetic {
    variable requests {}
}

# gain_pct is the test-step gain at GAIN = 4; code_gains gives each code's gain in percent, of
# which only the ratios to code 4 matter (the design's table unless another is given).
proc ::synthetic::column {offset_mv step_mv gain_pct vdd {code_gains ""}} {
    if {$code_gains eq ""} {
        set code_gains $::trim::code_gain_pct
    }
    dict create offset_mv $offset_mv step_mv $step_mv gain_pct $gain_pct vdd $vdd code_gains $code_gains
}

# A column whose gain lies e_pct from that of the typical column, at every code
proc ::synthetic::spread {offset_mv step_mv e_pct vdd {code_gains ""}} {
    if {$code_gains eq ""} {
        set code_gains $::trim::code_gain_pct
    }
    set nominal [lindex $code_gains 4]
    set gain_pct [expr {((1.0 + $e_pct / 100.0) * (1.0 + $nominal / 100.0) - 1.0) * 100.0}]
    column $offset_mv $step_mv $gain_pct $vdd $code_gains
}

# Every charge lands on Cf, so the gain code scales the offset and the DAC too
proc ::synthetic::vout_mv {column ofs gain test} {
    dict with column {
        set charge_mv [expr {$offset_mv + (2 * $ofs - 31) * $step_mv / 2.0
            + $test * 500.0 * $vdd * (1.0 + $gain_pct / 100.0)}]
        set ratio [expr {(1.0 + [lindex $code_gains $gain] / 100.0) / (1.0 + [lindex $code_gains 4] / 100.0)}]
    }
    expr {$charge_mv * $ratio}
}

proc ::synthetic::reader {column requests} {
    set readings {}
    foreach request $requests {
        lappend ::synthetic::requests $request
        lappend readings [list [vout_mv $column [dict get $request ofs] [dict get $request gain] \
            [dict get $request test]] [dict get $column vdd]]
    }
    return $readings
}

# Noisy reads

# Gaussian draw from Tcl's rand by Box-Muller, so that srand fixes the sequence
proc ::synthetic::gaussian {} {
    set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
    expr {$radius * cos(2.0 * acos(-1.0) * rand())}
}

# The same column with Gaussian noise of rms_mv on every VOUT
proc ::synthetic::noisy {column rms_mv requests} {
    lmap reading [reader $column $requests] {
        lassign $reading vout_mv vdd
        list [expr {$vout_mv + $rms_mv * [gaussian]}] $vdd
    }
}

# Residuals of the column at a pair of codes, without noise: offset in mV and gain in percent
proc ::synthetic::residuals {column ofs gain} {
    set dark [vout_mv $column $ofs $gain 0]
    set test [vout_mv $column $ofs $gain 1]
    list $dark [expr {(($test - $dark) / (500.0 * [dict get $column vdd]) - 1.0) * 100.0}]
}

# A column drawn uniformly from the spreads: offset within offset_mv, step within
# step_fraction of 4 mV and gain within gain_pct at GAIN = 4
proc ::synthetic::draw {offset_mv step_fraction gain_pct vdd} {
    column [expr {(2.0 * rand() - 1.0) * $offset_mv}] \
        [expr {4.0 * (1.0 + (2.0 * rand() - 1.0) * $step_fraction)}] \
        [expr {(2.0 * rand() - 1.0) * $gain_pct}] $vdd
}

# The same column with one read replaced by a bad reading ("" for none)
proc ::synthetic::faulty {column name bad requests} {
    set readings [reader $column $requests]
    set index [lsearch -exact [lmap request $requests {dict get $request name}] $name]
    if {$index >= 0} {
        lset readings $index $bad
    }
    return $readings
}

# The same column with every read of a name shifted: shifted column name shift_mv ... requests
proc ::synthetic::shifted {column args} {
    set shifts [lrange $args 0 end-1]
    set requests [lindex $args end]
    lmap request $requests reading [reader $column $requests] {
        set name [dict get $request name]
        if {[dict exists $shifts $name]} {
            lset reading 0 [expr {[lindex $reading 0] + [dict get $shifts $name]}]
        }
        set reading
    }
}

# The same column, one reading short of each batch
proc ::synthetic::short {column requests} {
    lrange [reader $column $requests] 0 end-1
}

proc ::synthetic::run {column} {
    set ::synthetic::requests {}
    ::trim::run [list ::synthetic::reader $column]
}

proc ::synthetic::load_cases {path} {
    set handle [open $path r]
    set rows {}
    while {[gets $handle line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend rows [regexp -all -inline {\S+} $line]
    }
    close $handle
    return $rows
}

# Four decimals, with no negative zero
proc ::synthetic::fixed {value} {
    set rounded [expr {round($value * 1e4) / 1e4}]
    if {$rounded == 0} {
        set rounded 0.0
    }
    format %.4f $rounded
}
