# Production trim of one column: offset code, then gain code, from untrimmed reads.

namespace eval ::trim {
    variable nominal_step_mv 4.0
    variable test_mv_per_volt 500.0
    variable ofs_max 31
    variable gain_max 7
    variable gain_nominal 4

    # Test-step gain of GAIN = 0 to 7 against 25 mV/fC, at tt on transistors with the drawn
    # feedback array extracted (gain steps bench).
    # The steps are not equal, so the code is chosen from this table rather than from a step.
    variable code_gain_pct {2.971 2.082 1.163 0.307 -0.433 -1.270 -2.122 -2.928}
}

# Reads

# A reader is a command prefix that takes a list of requests (dicts of name,
# ofs, gain, test) and returns one reading {vout_mv vdd} for each of them.
proc ::trim::read_batch {reader requests} {
    set readings [{*}$reader $requests]
    set results {}
    foreach request $requests {
        set label [describe $request]
        if {[llength $results] >= [llength $readings]} {
            error "read $label: missing reading"
        }
        set reading [lindex $readings [llength $results]]
        lappend results [dict merge $request [check_reading $label $reading]]
    }
    if {[llength $readings] > [llength $requests]} {
        error "reader returned [llength $readings] readings for [llength $requests] reads"
    }
    return $results
}

proc ::trim::describe {request} {
    dict with request {
        return "'$name' (OFS $ofs GAIN $gain TEST $test)"
    }
}

proc ::trim::check_reading {label reading} {
    if {[string trim $reading] eq ""} {
        error "read $label: missing reading"
    }
    if {[catch {llength $reading} count] || $count != 2} {
        error "read $label: garbled reading '$reading' (expected VOUT in mV and VDD in V)"
    }
    lassign $reading vout_mv vdd
    foreach value [list $vout_mv $vdd] {
        if {![finite $value]} {
            error "read $label: garbled reading '$reading' (not a finite number)"
        }
    }
    if {$vdd <= 0.0} {
        error "read $label: garbled reading '$reading' (VDD must be positive)"
    }
    return [dict create vout_mv [expr {double($vout_mv)}] vdd [expr {double($vdd)}]]
}

proc ::trim::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    # Tcl accepts NaN and Inf as doubles, so test the range as well
    expr {$value == $value && abs($value) < 1e300}
}

proc ::trim::request {name ofs gain test} {
    dict create name $name ofs $ofs gain $gain test $test
}

proc ::trim::clamp {value low high} {
    expr {min(max($value, $low), $high)}
}

# An ideal code that rounding error leaves a hair off an integer is taken as exact,
# so that it never costs a second gain read.
proc ::trim::snap {code} {
    set nearest [expr {round($code)}]
    expr {abs($code - $nearest) < 1e-6 ? double($nearest) : $code}
}

# Gain of a test read against 20 fF x VDD at 25 mV/fC, in percent
proc ::trim::gain_pct {test_mv dark_mv vdd} {
    variable test_mv_per_volt
    expr {(($test_mv - $dark_mv) / ($test_mv_per_volt * $vdd) - 1.0) * 100.0}
}

# Of two candidates {code residual}, the smaller |residual| wins and a tie goes to the lower code.
proc ::trim::better {first second} {
    lassign $first code_a residual_a
    lassign $second code_b residual_b
    if {abs($residual_a) < abs($residual_b)} {
        return $first
    }
    if {abs($residual_b) < abs($residual_a)} {
        return $second
    }
    expr {$code_a <= $code_b ? $first : $second}
}

# Code whose gain the table predicts nearest 25 mV/fC, from the gain read at the nominal code.
# Returns the code and its predicted gain in percent.
proc ::trim::predict_gain {untrimmed_pct} {
    variable code_gain_pct
    variable gain_nominal
    set nominal [lindex $code_gain_pct $gain_nominal]
    set best {}
    for {set code 0} {$code < [llength $code_gain_pct]} {incr code} {
        set ratio [expr {(1.0 + [lindex $code_gain_pct $code] / 100.0) / (1.0 + $nominal / 100.0)}]
        set predicted [expr {((1.0 + $untrimmed_pct / 100.0) * $ratio - 1.0) * 100.0}]
        if {$best eq "" || abs($predicted) < abs([lindex $best 1])} {
            set best [list $code $predicted]
        }
    }
    return $best
}

# Procedure

proc ::trim::run {reader} {
    variable nominal_step_mv
    variable ofs_max
    variable gain_max
    variable gain_nominal
    set reads [dict create]

    # Untrimmed reads
    set untrimmed [read_batch $reader [list \
        [request dark15 15 $gain_nominal 0] \
        [request dark16 16 $gain_nominal 0] \
        [request test15 15 $gain_nominal 1] \
        [request test16 16 $gain_nominal 1]]]
    foreach result $untrimmed {
        dict set reads [dict get $result name] $result
    }
    set dark15 [dict get $reads dark15 vout_mv]
    set dark16 [dict get $reads dark16 vout_mv]
    set test15 [dict get $reads test15 vout_mv]
    set test16 [dict get $reads test16 vout_mv]
    set dark_mv [expr {($dark15 + $dark16) / 2.0}]
    set test_mv [expr {($test15 + $test16) / 2.0}]
    set test_vdd [expr {([dict get $reads test15 vdd] + [dict get $reads test16 vdd]) / 2.0}]
    set gain_untrimmed [gain_pct $test_mv $dark_mv $test_vdd]
    set step_mv [expr {$dark16 - $dark15}]

    # Offset code
    set ideal_ofs [snap [expr {$ofs_max / 2.0 - $dark_mv / $nominal_step_mv}]]
    set ofs_code [clamp [expr {round($ideal_ofs)}] 0 $ofs_max]
    set confirm [lindex [read_batch $reader [list [request confirm $ofs_code $gain_nominal 0]]] 0]
    dict set reads confirm $confirm
    set chosen [list $ofs_code [dict get $confirm vout_mv] confirm]
    set residual [dict get $confirm vout_mv]
    if {abs($residual) > $nominal_step_mv / 2.0} {
        # A positive residual wants less DAC charge, so a lower code
        set neighbour [expr {$residual > 0.0 ? $ofs_code - 1 : $ofs_code + 1}]
        if {$neighbour >= 0 && $neighbour <= $ofs_max} {
            set other [lindex [read_batch $reader [list [request confirm_neighbour $neighbour $gain_nominal 0]]] 0]
            dict set reads confirm_neighbour $other
            set chosen [better $chosen [list $neighbour [dict get $other vout_mv] confirm_neighbour]]
        }
    }
    lassign $chosen ofs_code offset_residual dark_read
    set dark [dict get $reads $dark_read]

    # Gain code: the code the table predicts, and its neighbour across zero
    lassign [predict_gain $gain_untrimmed] predicted predicted_pct
    set neighbour [expr {$predicted_pct > 0.0 ? $predicted + 1 : $predicted - 1}]
    set neighbour [clamp $neighbour 0 $gain_max]
    set low_code [expr {min($predicted, $neighbour)}]
    set high_code [expr {max($predicted, $neighbour)}]
    set requests [list [request gain_low $ofs_code $low_code 1]]
    if {$high_code != $low_code} {
        lappend requests [request gain_high $ofs_code $high_code 1]
    }
    foreach result [read_batch $reader $requests] {
        dict set result gain_pct [gain_pct [dict get $result vout_mv] [dict get $dark vout_mv] [dict get $result vdd]]
        dict set reads [dict get $result name] $result
    }
    if {![dict exists $reads gain_high]} {
        dict set reads gain_high [dict get $reads gain_low]
    }
    set low_pct [dict get $reads gain_low gain_pct]
    set high_pct [dict get $reads gain_high gain_pct]
    lassign [better [list $low_code $low_pct] [list $high_code $high_pct]] gain_code gain_residual
    set gain_read [expr {$gain_code == $low_code ? "gain_low" : "gain_high"}]

    dict create \
        ofs_code $ofs_code \
        gain_code $gain_code \
        offset_mv $offset_residual \
        gain_error_pct $gain_residual \
        offset_untrimmed_mv $dark16 \
        gain_untrimmed_pct $gain_untrimmed \
        dac_step_mv $step_mv \
        dac_span_mv [expr {$ofs_max * $step_mv / 2.0}] \
        gain_low_pct $low_pct \
        gain_high_pct $high_pct \
        dark_read [dict get $reads $dark_read] \
        gain_read [dict get $reads $gain_read] \
        reads $reads
}

# Figures in the order they are printed
proc ::trim::figures {} {
    list offset_mv gain_error_pct offset_untrimmed_mv gain_untrimmed_pct \
        ofs_code gain_code dac_step_mv dac_span_mv gain_low_pct gain_high_pct
}

proc ::trim::format_figures {result} {
    set lines {}
    foreach name [figures] {
        set value [dict get $result $name]
        if {$name in {ofs_code gain_code}} {
            lappend lines "$name = $value"
        } else {
            lappend lines [format "%s = %.4f" $name $value]
        }
    }
    join $lines \n
}
