# Columns the procedure refuses, and the ends of what it accepts

# Error code and message of a run, or the codes when it is accepted
proc outcome {reader} {
    set ::synthetic::requests {}
    if {[catch {::trim::run $reader} result options]} {
        return [list [dict get $options -errorcode] $result]
    }
    list accepted [dict get $result ofs_code] [dict get $result gain_code]
}

proc column_outcome {args} {
    outcome [list ::synthetic::reader [::synthetic::column {*}$args]]
}

proc constant {reading requests} {
    lrepeat [llength $requests] $reading
}

# Supply of a reading
foreach {label vdd expected} {
    low_end       1.6       {accepted 13 6}
    middle        1.8       {accepted 13 6}
    high_end      2.0       {accepted 13 6}
    just_low      1.5999    {{TRIM SUPPLY} {trim: read 'dark16' (OFS 16 GAIN 4 TEST 0, 1 of 26): VDD 1.5999 is outside 1.6 to 2.0 V}}
    just_high     2.0001    {{TRIM SUPPLY} {trim: read 'dark16' (OFS 16 GAIN 4 TEST 0, 1 of 26): VDD 2.0001 is outside 1.6 to 2.0 V}}
    far_low       1.2       {{TRIM SUPPLY} {trim: read 'dark16' (OFS 16 GAIN 4 TEST 0, 1 of 26): VDD 1.2 is outside 1.6 to 2.0 V}}
    far_high      3.3       {{TRIM SUPPLY} {trim: read 'dark16' (OFS 16 GAIN 4 TEST 0, 1 of 26): VDD 3.3 is outside 1.6 to 2.0 V}}
    no_hint       900       {{TRIM SUPPLY} {trim: read 'dark16' (OFS 16 GAIN 4 TEST 0, 1 of 26): VDD 900 is outside 1.6 to 2.0 V}}
} {
    test refusals-supply-$label "a reading at VDD $vdd" -body {
        outcome [list ::synthetic::faulty [::synthetic::column 10.0 4.0 2.0 1.80] dark16 [list 12.0 $vdd]]
    } -result $expected
}

foreach vdd {1600 1800 2000} {
    test refusals-supply-millivolts-$vdd "VDD read as $vdd is refused as millivolts" -body {
        outcome [list ::synthetic::faulty [::synthetic::column 10.0 4.0 2.0 1.80] dark16 [list 12.0 $vdd]]
    } -result [list {TRIM SUPPLY} "trim: read 'dark16' (OFS 16 GAIN 4 TEST 0, 1 of 26): VDD $vdd is outside 1.6 to 2.0 V (it looks like millivolts, VDD is read in volts)"]
}

foreach vdd {1.6 2.0} {
    test refusals-supply-column-$vdd "a column read throughout at $vdd V trims" -body {
        column_outcome 10.0 4.0 2.0 $vdd
    } -result {accepted 13 6}
}

# Railed outputs
foreach {label vout expected} {
    top_end        1500.0   accepted
    bottom_end    -1500.0   accepted
    middle           12.0   accepted
    just_over      1500.1   {TRIM RAILED}
    just_under    -1500.1   {TRIM RAILED}
    far_over       1790.0   {TRIM RAILED}
} {
    test refusals-rail-$label "a reading of $vout mV" -body {
        if {[catch {::trim::check_reading "'x' (OFS 16 GAIN 4 TEST 0)" [list $vout 1.80]} message options]} {
            return [dict get $options -errorcode]
        }
        return accepted
    } -result $expected
}

test refusals-rail-message "a railed reading names the read and the full scale" -body {
    outcome [list constant {1790.0 1.80}]
} -result {{TRIM RAILED} {trim: read 'dark16' (OFS 16 GAIN 4 TEST 0, 1 of 26): VOUT 1790.0 mV is far beyond the full scale of 1000 mV, the column is railed}}

test refusals-stuck "a column that reads the same at every untrimmed read is refused as railed" -body {
    outcome [list constant {-4.0 1.80}]
} -result {{TRIM RAILED} {trim: every untrimmed read is -4.000 mV, the column output is stuck at a rail}}

# Dead columns: the test step is under 10% of 500 mV/V x VDD
foreach {label gain expected} {
    no_step      -100.0  {TRIM DEAD}
    small_step    -95.0  {TRIM DEAD}
    weak_step     -80.0  {TRIM GAIN_REACH}
} {
    test refusals-dead-$label "a column with gain $gain% at GAIN 4" -body {
        lindex [column_outcome 10.0 4.0 $gain 1.80] 0
    } -result $expected
}

test refusals-dead-message "a dead column's refusal gives its test step" -body {
    column_outcome 10.0 4.0 -100.0 1.80
} -result {{TRIM DEAD} {trim: dead column: the test step reads 0.000 mV (test minus dark at OFS 16 GAIN 4), expected about 900.0 mV}}

# Offset DAC that does not step
foreach {label step} {still 0.0 reversed -4.0} {
    test refusals-dac-$label "a DAC step of $step mV is refused" -body {
        lindex [column_outcome 10.0 $step 2.0 1.80] 0
    } -result {TRIM DAC}
}

# Offset reach. The ends are also columns of columns.txt.
foreach {label offset expected} {
    low_end      64.0   {accepted 0 4}
    high_end    -64.0   {accepted 31 4}
    middle        2.0   {accepted 15 4}
    just_low     64.01  {TRIM OFFSET_REACH}
    just_high   -64.01  {TRIM OFFSET_REACH}
} {
    test refusals-offset-$label "an untrimmed offset of $offset mV on a 4 mV step" -body {
        set outcome [column_outcome $offset 4.0 0.0 1.80]
        expr {[lindex $outcome 0] eq "accepted" ? $outcome : [lindex $outcome 0]}
    } -result $expected
}

test refusals-offset-message "an offset beyond reach gives the dark read and the reach" -body {
    column_outcome 70.0 4.0 0.0 1.80
} -result {{TRIM OFFSET_REACH} {trim: the dark read at OFS 16 GAIN 4 is 72.000 mV, beyond the offset DAC's reach of -62.000 to 66.000 mV (step 4.0000 mV)}}

# Gain reach: the untrimmed gains at which GAIN 0 and GAIN 7 leave exactly 0.5%
proc code_ratio {code} {
    expr {(1.0 + [lindex $::trim::code_gain_pct $code] / 100.0) / (1.0 + [lindex $::trim::code_gain_pct 4] / 100.0)}
}
set gain_top [expr {(1.005 / [code_ratio 7] - 1.0) * 100.0}]
set gain_bottom [expr {(0.995 / [code_ratio 0] - 1.0) * 100.0}]

test refusals-gain-ends "the gain trim reaches -3.79 to +3.08% at GAIN 4" -body {
    list [format %.2f $gain_bottom] [format %.2f $gain_top]
} -result {-3.79 3.08}

foreach {label gain code residual} [list \
    top_end $gain_top 7 0.5000 \
    bottom_end $gain_bottom 0 -0.5000 \
    middle 0.0 4 0.0000] {
    test refusals-gain-$label "an untrimmed gain of [format %.4f $gain]% is accepted" -body {
        set result [::synthetic::run [::synthetic::column 2.0 4.0 $gain 1.80]]
        list [dict get $result gain_code] [::synthetic::fixed [dict get $result gain_error_pct]]
    } -result [list $code $residual]
}

foreach {label gain} [list just_over [expr {$gain_top + 0.001}] just_under [expr {$gain_bottom - 0.001}]] {
    test refusals-gain-$label "an untrimmed gain of [format %.4f $gain]% is refused" -body {
        lindex [column_outcome 2.0 4.0 $gain 1.80] 0
    } -result {TRIM GAIN_REACH}
}

# Confirm reads against their predictions
test refusals-confirm-tolerance "the tolerance is 5 sigma of 1.5 mV plus 0.48 mV a code from OFS 16" -body {
    lmap codes {0 -3 16 -16} {format %.4f [::trim::confirm_tolerance_mv $codes]}
} -result {7.6429 9.0855 15.3979 15.3979}

set exact [::synthetic::column 10.0 4.0 2.0 1.80]
set tolerance [::trim::confirm_tolerance_mv -3]

foreach {label name shift} [list \
    offset_high_inside confirm [expr {$tolerance - 0.001}] \
    offset_low_inside confirm [expr {0.001 - $tolerance}] \
    gain_high_inside gain_low [expr {$tolerance - 0.001}] \
    gain_low_inside gain_low [expr {0.001 - $tolerance}] \
    gain_middle gain_low [expr {$tolerance / 2.0}]] {
    test refusals-confirm-$label "a $name read [format %+.3f $shift] mV off its prediction is accepted" -body {
        lindex [outcome [list ::synthetic::shifted $exact $name $shift]] 0
    } -result accepted
}

foreach {label name shift} [list \
    offset_high_outside confirm [expr {$tolerance + 0.001}] \
    offset_low_outside confirm [expr {-0.001 - $tolerance}] \
    offset_far confirm [expr {2.0 * $tolerance}] \
    gain_high_outside gain_low [expr {$tolerance + 0.001}] \
    gain_low_outside gain_low [expr {-0.001 - $tolerance}]] {
    test refusals-confirm-$label "a $name read [format %+.3f $shift] mV off its prediction is refused" -body {
        lindex [outcome [list ::synthetic::shifted $exact $name $shift]] 0
    } -result {TRIM CONFIRM}
}

# A confirm read 5 mV high has the code below read, at 4 codes from OFS 16
foreach {label extra expected} {inside -0.001 accepted outside 0.001 {TRIM CONFIRM}} {
    test refusals-confirm-neighbour-$label "the neighbour's confirm read is checked too, $label its tolerance" -body {
        set shift [expr {[::trim::confirm_tolerance_mv -4] + $extra}]
        lindex [outcome [list ::synthetic::shifted $exact confirm 5.0 confirm_neighbour $shift]] 0
    } -result $expected
}

test refusals-confirm-message "a confirm miss names the read, the prediction and the tolerance" -body {
    lindex [outcome [list ::synthetic::shifted $exact confirm 20.0]] 1
} -result "trim: confirm read 'confirm' (OFS 13 GAIN 4 TEST 0) reads 20.000 mV against 0.000 mV predicted, a miss of +20.000 mV beyond the 9.086 mV that read noise and the DAC step's tolerance allow"
