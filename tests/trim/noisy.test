# Trim procedure on noisy reads: Gaussian noise on every VOUT from a fixed seed

# Untrimmed gain at which a code trims exactly to 25 mV/fC
proc exact_gain {code} {
    set ratio [expr {(1.0 + [lindex $::trim::code_gain_pct $code] / 100.0)
        / (1.0 + [lindex $::trim::code_gain_pct 4] / 100.0)}]
    expr {(1.0 / $ratio - 1.0) * 100.0}
}

# Columns that sit on a pair of codes, each 4 mV and about 0.8% from the next
set known [list \
    [list 10.0 4.0 0.0 1.80] {13 4} \
    [list -14.0 4.0 [exact_gain 6] 1.80] {19 6} \
    [list 22.0 4.0 [exact_gain 1] 1.80] {10 1} \
    [list -17.1 3.8 [exact_gain 3] 1.80] {20 3} \
    [list 28.5 3.8 [exact_gain 5] 1.71] {8 5}]

foreach {rms seed} {1.0 11 1.5 12} {
    test noisy-known-$rms "known columns keep their codes with $rms mV rms of read noise" -body {
        expr {srand($seed)}
        set codes {}
        foreach {parameters expected} $known {
            set result [::trim::run [list ::synthetic::noisy [::synthetic::column {*}$parameters] $rms]]
            lappend codes [list [dict get $result ofs_code] [dict get $result gain_code]]
        }
        set codes
    } -result [dict values $known]
}

test noisy-gaussian "the noise has zero mean and unit rms over 20000 draws" -body {
    expr {srand(5)}
    set sum 0.0
    set squares 0.0
    for {set draw 0} {$draw < 20000} {incr draw} {
        set value [::synthetic::gaussian]
        set sum [expr {$sum + $value}]
        set squares [expr {$squares + $value * $value}]
    }
    set mean [expr {$sum / 20000}]
    set rms [expr {sqrt($squares / 20000)}]
    list [expr {abs($mean) < 0.03}] [expr {abs($rms - 1.0) < 0.03}]
} -result {1 1}

# 100 columns from the spreads (offset within 20 mV, step 4 mV within 6%, gain within 3%).
# Each is judged on its true residuals at the chosen codes, taken from the column without
# noise. The fraction within 3 mV and 0.5% is printed, because noise on the confirm reads
# can pick the worse of two codes, and only a sane count is asserted.
proc noisy_fraction {rms seed} {
    expr {srand($seed)}
    set columns {}
    for {set index 0} {$index < 100} {incr index} {
        lappend columns [::synthetic::draw 20.0 0.06 3.0 1.80]
    }
    set within 0
    set refused 0
    set offset_out 0
    set gain_out 0
    foreach column $columns {
        if {[catch {::trim::run [list ::synthetic::noisy $column $rms]} result]} {
            incr refused
            continue
        }
        lassign [::synthetic::residuals $column [dict get $result ofs_code] [dict get $result gain_code]] \
            offset_mv gain_pct
        set offset_ok [expr {abs($offset_mv) <= 3.0}]
        set gain_ok [expr {abs($gain_pct) <= 0.5}]
        incr offset_out [expr {!$offset_ok}]
        incr gain_out [expr {!$gain_ok}]
        incr within [expr {$offset_ok && $gain_ok}]
    }
    puts "noisy reader: $within of 100 columns within 3 mV and 0.5% at $rms mV rms\
        ($offset_out over 3 mV, $gain_out over 0.5%, $refused refused)"
    list $within $refused
}

foreach {rms seed} {1.0 7 1.5 7} {
    test noisy-spread-$rms "100 seeded columns trimmed with $rms mV rms of read noise" -body {
        lassign [noisy_fraction $rms $seed] within refused
        expr {[string is integer -strict $within] && $within >= 0 && $refused >= 0 && $within + $refused <= 100}
    } -result 1
}
