# Production trim of one column: offset code, then gain code, from averaged untrimmed reads.

namespace eval ::trim {
    variable nominal_step_mv 4.0
    variable step_tolerance 0.06
    variable test_mv_per_volt 500.0
    variable full_scale_mv 1000.0
    variable ofs_max 31
    variable gain_max 7
    variable ofs_nominal 16
    variable gain_nominal 4
    variable vdd_min 1.6
    variable vdd_max 2.0
    variable gain_bound_pct 0.5

    # We take the specification's noise bound rather than the 1.0 mV measured at typical,
    # so that every column that meets its noise row averages down to the target.
    variable read_noise_mv 1.5
    variable offset_noise_target_mv 0.3

    # Reads averaged: the smallest N with read_noise_mv / sqrt(N) under offset_noise_target_mv (26)
    variable reads_averaged [apply {{noise target} {
        set count 1
        while {$noise / sqrt($count) >= $target} {
            incr count
        }
        return $count
    }} $read_noise_mv $offset_noise_target_mv]

    # A confirm read outside this many sigmas of its prediction is refused. At 5 sigma a good
    # column is refused less than once in a million confirm reads.
    variable confirm_sigmas 5.0

    # A confirm read further than this many sigmas from its prediction brings in the
    # neighbouring offset code
    variable neighbour_sigmas 3.0

    # A reading this far from zero is taken as a railed output. A test read at 2.0 V with
    # the gain at the top of the trim's reach and a full DAC offset still stays under 1.1 V.
    variable rail_mv 1500.0

    # A test step under this fraction of 500 mV/V x VDD is taken as a dead column
    variable dead_fraction 0.1

    # Test-step gain of GAIN = 0 to 7 against 25 mV/fC, at tt on transistors with the drawn
    # feedback array extracted (gain steps bench).
    # The steps are not equal, so the code is chosen from this table rather than from a step.
    variable code_gain_pct {2.971 2.082 1.163 0.307 -0.433 -1.270 -2.122 -2.928}
}

# Refusals

# Every error of the procedure starts with "trim: " and carries an error code
# {TRIM kind}, so that a tester can log the message and sort by the kind.
proc ::trim::refuse {kind message} {
    return -code error -errorcode [list TRIM $kind] "trim: $message"
}

# Reads

# A reader is a command prefix that takes a list of requests (dicts of name, ofs, gain,
# test) and returns one reading {vout_mv vdd} for each of them, in order. Averaged reads
# are requests of the same name, and their labels count them.
proc ::trim::labels {requests} {
    set totals [dict create]
    foreach request $requests {
        dict incr totals [dict get $request name]
    }
    set seen [dict create]
    lmap request $requests {
        set name [dict get $request name]
        dict incr seen $name
        describe $request [dict get $seen $name] [dict get $totals $name]
    }
}

proc ::trim::describe {request {copy 1} {copies 1}} {
    dict with request {
        set where "OFS $ofs GAIN $gain TEST $test"
    }
    if {$copies > 1} {
        append where ", $copy of $copies"
    }
    return "'[dict get $request name]' ($where)"
}

proc ::trim::read_batch {reader requests} {
    set readings [{*}$reader $requests]
    set results {}
    foreach request $requests label [labels $requests] {
        if {[llength $results] >= [llength $readings]} {
            refuse READING "read $label: missing reading"
        }
        set reading [lindex $readings [llength $results]]
        lappend results [dict merge $request [check_reading $label $reading]]
    }
    if {[llength $readings] > [llength $requests]} {
        refuse READING "reader returned [llength $readings] readings for [llength $requests] reads"
    }
    return $results
}

proc ::trim::check_reading {label reading} {
    variable vdd_min
    variable vdd_max
    variable rail_mv
    variable full_scale_mv
    if {[string trim $reading] eq ""} {
        refuse READING "read $label: missing reading"
    }
    if {[catch {llength $reading} count] || $count != 2} {
        refuse READING "read $label: garbled reading '$reading' (expected VOUT in mV and VDD in V)"
    }
    lassign $reading vout_mv vdd
    foreach value [list $vout_mv $vdd] {
        if {![finite $value]} {
            refuse READING "read $label: garbled reading '$reading' (not a finite number)"
        }
    }
    if {$vdd <= 0.0} {
        refuse READING "read $label: garbled reading '$reading' (VDD must be positive)"
    }

    # Supply and rails
    if {$vdd < $vdd_min || $vdd > $vdd_max} {
        set hint ""
        if {$vdd >= 1000.0 * $vdd_min && $vdd <= 1000.0 * $vdd_max} {
            set hint " (it looks like millivolts, VDD is read in volts)"
        }
        refuse SUPPLY "read $label: VDD $vdd is outside $vdd_min to $vdd_max V$hint"
    }
    if {abs($vout_mv) > $rail_mv} {
        refuse RAILED [format "read %s: VOUT %.1f mV is far beyond the full scale of %.0f mV, the column is railed" \
            $label $vout_mv $full_scale_mv]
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

# Mean reading of every read of one name in a batch's results
proc ::trim::average {results name} {
    set matches {}
    foreach result $results {
        if {[dict get $result name] eq $name} {
            lappend matches $result
        }
    }
    if {[llength $matches] == 0} {
        error "no read named '$name'"
    }
    set vout 0.0
    set vdd 0.0
    foreach result $matches {
        set vout [expr {$vout + [dict get $result vout_mv]}]
        set vdd [expr {$vdd + [dict get $result vdd]}]
    }
    set count [llength $matches]
    dict merge [lindex $matches 0] [dict create vout_mv [expr {$vout / $count}] \
        vdd [expr {$vdd / $count}] count $count]
}

proc ::trim::clamp {value low high} {
    expr {min(max($value, $low), $high)}
}

# An ideal code that rounding error leaves a hair off an integer is taken as exact,
# so that it never costs a second read.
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

# Gain the table predicts at one code, in percent, from the gain read at the nominal code
proc ::trim::code_prediction {untrimmed_pct code} {
    variable code_gain_pct
    variable gain_nominal
    set nominal [lindex $code_gain_pct $gain_nominal]
    set ratio [expr {(1.0 + [lindex $code_gain_pct $code] / 100.0) / (1.0 + $nominal / 100.0)}]
    expr {((1.0 + $untrimmed_pct / 100.0) * $ratio - 1.0) * 100.0}
}

# Code whose gain the table predicts nearest 25 mV/fC, and its predicted gain in percent
proc ::trim::predict_gain {untrimmed_pct} {
    variable code_gain_pct
    set best {}
    for {set code 0} {$code < [llength $code_gain_pct]} {incr code} {
        set predicted [code_prediction $untrimmed_pct $code]
        if {$best eq "" || abs($predicted) < abs([lindex $best 1])} {
            set best [list $code $predicted]
        }
    }
    # A prediction that rounding error leaves a hair off zero is taken as zero, so that
    # the side of its neighbour does not follow the rounding.
    if {abs([lindex $best 1]) < 1e-9} {
        lset best 1 0.0
    }
    return $best
}

# Confirm tolerance

# Every confirm read is predicted from the averaged reads at OFS 16 and the measured mean
# step, so its noise is one read plus the averages' share. Every step and so their mean lie
# within 4 mV +/- 6% (3.76 to 4.24 mV), so one step can differ from the mean by 0.48 mV, and
# that is added for every code between OFS 16 and the confirm read's code.
proc ::trim::confirm_tolerance_mv {codes_away} {
    variable read_noise_mv
    variable reads_averaged
    variable confirm_sigmas
    variable nominal_step_mv
    variable step_tolerance
    variable ofs_max
    set codes_away [expr {abs($codes_away)}]
    set sigma [expr {$read_noise_mv * sqrt(1.0 + 1.0 / $reads_averaged
        + 2.0 * $codes_away ** 2 / ($ofs_max ** 2 * $reads_averaged))}]
    expr {$confirm_sigmas * $sigma + $codes_away * 2.0 * $step_tolerance * $nominal_step_mv}
}

proc ::trim::check_confirm {result predicted_mv} {
    variable ofs_nominal
    set tolerance_mv [confirm_tolerance_mv [expr {[dict get $result ofs] - $ofs_nominal}]]
    set miss [expr {[dict get $result vout_mv] - $predicted_mv}]
    if {abs($miss) > $tolerance_mv} {
        refuse CONFIRM [format "confirm read %s reads %.3f mV against %.3f mV predicted, a miss of %+.3f mV beyond the %.3f mV that read noise and the DAC step's tolerance allow" \
            [describe $result] [dict get $result vout_mv] $predicted_mv $miss $tolerance_mv]
    }
}

# Procedure

proc ::trim::run {reader} {
    variable read_noise_mv
    variable neighbour_sigmas
    variable ofs_max
    variable gain_max
    variable ofs_nominal
    variable gain_nominal
    variable reads_averaged
    variable test_mv_per_volt
    variable dead_fraction
    variable gain_bound_pct
    set count $reads_averaged
    set reads [dict create]

    # Untrimmed reads, interleaved so that any drift lands on every average alike.
    # The DAC step is measured across the whole DAC (OFS 0 to 31). From two neighbouring
    # codes it would carry 0.42 mV rms (11% of a step) and move the code of a 60 mV column
    # by 1.6 codes rms; across 31 steps it carries 0.014 mV rms.
    set untrimmed [read_batch $reader [concat {*}[lrepeat $count [list \
        [request dark16 $ofs_nominal $gain_nominal 0] \
        [request test16 $ofs_nominal $gain_nominal 1] \
        [request dark0 0 $gain_nominal 0] \
        [request dark31 $ofs_max $gain_nominal 0]]]]]
    foreach name {dark16 test16 dark0 dark31} {
        dict set reads $name [average $untrimmed $name]
    }
    set dark16 [dict get $reads dark16 vout_mv]
    set test16 [dict get $reads test16 vout_mv]
    set dark0 [dict get $reads dark0 vout_mv]
    set dark31 [dict get $reads dark31 vout_mv]
    set test_vdd [dict get $reads test16 vdd]
    set step_mv [expr {($dark31 - $dark0) / $ofs_max}]
    set test_step_mv [expr {$test16 - $dark16}]

    # Stuck, dead and out-of-reach columns
    set values [lsort -real [lmap result $untrimmed {dict get $result vout_mv}]]
    if {[lindex $values 0] == [lindex $values end]} {
        refuse RAILED [format "every untrimmed read is %.3f mV, the column output is stuck at a rail" [lindex $values 0]]
    }
    set expected_mv [expr {$test_mv_per_volt * $test_vdd}]
    if {abs($test_step_mv) < $dead_fraction * $expected_mv} {
        refuse DEAD [format "dead column: the test step reads %.3f mV (test minus dark at OFS %d GAIN %d), expected about %.1f mV" \
            $test_step_mv $ofs_nominal $gain_nominal $expected_mv]
    }
    if {$step_mv <= 0.0} {
        refuse DAC [format "the offset DAC does not step: OFS 0 reads %.3f mV and OFS %d %.3f mV" $dark0 $ofs_max $dark31]
    }

    # The DAC reaches a dark read at OFS 16 from -15.5 to +16.5 steps, which leaves at
    # most half a step at OFS 0 or 31. Both reach tests allow rounding error a hair, so
    # that a column exactly at the reach is accepted.
    set ideal_ofs [snap [expr {$ofs_nominal - $dark16 / $step_mv}]]
    if {$ideal_ofs < -0.5 - 1e-6 || $ideal_ofs > $ofs_max + 0.5 + 1e-6} {
        refuse OFFSET_REACH [format "the dark read at OFS %d GAIN %d is %.3f mV, beyond the offset DAC's reach of %.3f to %.3f mV (step %.4f mV)" \
            $ofs_nominal $gain_nominal $dark16 [expr {($ofs_nominal - $ofs_max - 0.5) * $step_mv}] \
            [expr {($ofs_nominal + 0.5) * $step_mv}] $step_mv]
    }
    set gain_untrimmed [gain_pct $test16 $dark16 $test_vdd]
    lassign [predict_gain $gain_untrimmed] predicted predicted_pct
    if {abs($predicted_pct) > $gain_bound_pct + 1e-9} {
        refuse GAIN_REACH [format "the gain at GAIN %d is %+.4f%%, beyond the gain trim's reach: the best code, GAIN %d, leaves %+.4f%% against %.1f%%" \
            $gain_nominal $gain_untrimmed $predicted $predicted_pct $gain_bound_pct]
    }

    # Offset code and its confirm read
    set ofs_code [clamp [expr {round($ideal_ofs)}] 0 $ofs_max]
    set confirm [lindex [read_batch $reader [list [request confirm $ofs_code $gain_nominal 0]]] 0]
    check_confirm $confirm [expr {$dark16 + ($ofs_code - $ofs_nominal) * $step_mv}]
    dict set reads confirm $confirm
    set chosen [list $ofs_code [dict get $confirm vout_mv] confirm]
    set residual [dict get $confirm vout_mv]
    set predicted_mv [expr {$dark16 + ($ofs_code - $ofs_nominal) * $step_mv}]

    # The averaged prediction knows the residual to 0.3 mV and one confirm read only to the
    # read noise, so the neighbour is read only when the confirm read is both over half a
    # step and further from its prediction than 3 sigmas of noise, which a DAC step out of
    # line with the mean can do and noise alone almost never.
    if {abs($residual) > $step_mv / 2.0
            && abs($residual - $predicted_mv) > $neighbour_sigmas * $read_noise_mv} {
        # A positive residual wants less DAC charge, so a lower code
        set neighbour [expr {$residual > 0.0 ? $ofs_code - 1 : $ofs_code + 1}]
        if {$neighbour >= 0 && $neighbour <= $ofs_max} {
            set other [lindex [read_batch $reader [list [request confirm_neighbour $neighbour $gain_nominal 0]]] 0]
            check_confirm $other [expr {$dark16 + ($neighbour - $ofs_nominal) * $step_mv}]
            dict set reads confirm_neighbour $other
            set chosen [better $chosen [list $neighbour [dict get $other vout_mv] confirm_neighbour]]
        }
    }
    set ofs_code [lindex $chosen 0]

    # Gain code: the code the table predicts, and its neighbour across zero.
    # Both gain reads are measured against the dark read that the averages predict at the
    # chosen OFS. One dark read shared by both would add its noise twice to their comparison.
    set dark_mv [expr {$dark16 + ($ofs_code - $ofs_nominal) * $step_mv}]
    set neighbour [expr {$predicted_pct > 0.0 ? $predicted + 1 : $predicted - 1}]
    set neighbour [clamp $neighbour 0 $gain_max]
    set low_code [expr {min($predicted, $neighbour)}]
    set high_code [expr {max($predicted, $neighbour)}]
    set requests [list [request gain_low $ofs_code $low_code 1]]
    if {$high_code != $low_code} {
        lappend requests [request gain_high $ofs_code $high_code 1]
    }
    foreach result [read_batch $reader $requests] {
        set code [dict get $result gain]
        set vdd [dict get $result vdd]
        check_confirm $result [expr {$dark_mv
            + $test_mv_per_volt * $vdd * (1.0 + [code_prediction $gain_untrimmed $code] / 100.0)}]
        dict set result gain_pct [gain_pct [dict get $result vout_mv] $dark_mv $vdd]
        dict set reads [dict get $result name] $result
    }
    if {![dict exists $reads gain_high]} {
        dict set reads gain_high [dict get $reads gain_low]
    }
    set low_pct [dict get $reads gain_low gain_pct]
    set high_pct [dict get $reads gain_high gain_pct]

    # The table and the averaged untrimmed gain predict both codes to about 0.05%, and one
    # read measures each only to the read noise (0.17% at 1.5 mV), so the prediction
    # chooses. The confirm reads choose instead when either lies further than 3 sigmas from
    # its prediction, which a table out of step with the column can do and noise alone
    # almost never.
    set sigma_pct [expr {100.0 * $read_noise_mv * sqrt(1.0 + 1.0 / $count)
        / ($test_mv_per_volt * [dict get $reads gain_low vdd])}]
    set low_predicted [code_prediction $gain_untrimmed $low_code]
    set high_predicted [code_prediction $gain_untrimmed $high_code]
    if {abs($low_pct - $low_predicted) > $neighbour_sigmas * $sigma_pct
            || abs($high_pct - $high_predicted) > $neighbour_sigmas * $sigma_pct} {
        set gain_code [lindex [better [list $low_code $low_pct] [list $high_code $high_pct]] 0]
    } else {
        set gain_code [lindex [better [list $low_code $low_predicted] [list $high_code $high_predicted]] 0]
    }

    # Chosen pair, averaged, for the residuals
    set final [read_batch $reader [concat {*}[lrepeat $count [list \
        [request final_dark $ofs_code $gain_code 0] \
        [request final_test $ofs_code $gain_code 1]]]]]
    set final_dark [average $final final_dark]
    set final_test [average $final final_test]
    dict set reads final_dark $final_dark
    dict set reads final_test $final_test
    set offset_mv [dict get $final_dark vout_mv]
    set gain_error [gain_pct [dict get $final_test vout_mv] $offset_mv [dict get $final_test vdd]]

    dict create \
        ofs_code $ofs_code \
        gain_code $gain_code \
        offset_mv $offset_mv \
        gain_error_pct $gain_error \
        offset_untrimmed_mv $dark16 \
        gain_untrimmed_pct $gain_untrimmed \
        dac_step_mv $step_mv \
        dac_span_mv [expr {$ofs_max * $step_mv / 2.0}] \
        gain_low_pct $low_pct \
        gain_high_pct $high_pct \
        reads_averaged $count \
        dark_read $final_dark \
        gain_read $final_test \
        reads $reads
}

# Figures in the order they are printed
proc ::trim::figures {} {
    list offset_mv gain_error_pct offset_untrimmed_mv gain_untrimmed_pct \
        ofs_code gain_code dac_step_mv dac_span_mv gain_low_pct gain_high_pct reads_averaged
}

proc ::trim::format_figures {result} {
    set lines {}
    foreach name [figures] {
        set value [dict get $result $name]
        if {$name in {ofs_code gain_code reads_averaged}} {
            lappend lines "$name = $value"
        } else {
            lappend lines [format "%s = %.4f" $name $value]
        }
    }
    join $lines \n
}
