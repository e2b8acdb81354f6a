# Trim procedure on synthetic columns

# Table of known columns
foreach case [::synthetic::load_cases [file join $::cases columns.txt]] {
    lassign $case name offset step gain vdd ofs_code gain_code offset_res gain_res low high reads
    if {$ofs_code eq "refused"} {
        # gain_code holds the kind of refusal
        test procedure-$name "column $name is refused, with no codes" -body {
            list [catch {::synthetic::run [::synthetic::column $offset $step $gain $vdd]} message options] \
                [dict get $options -errorcode] [string match "trim: *" $message]
        } -result [list 1 [list TRIM $gain_code] 1]

        test procedure-$name-untrimmed "the refusal of column $name gives its untrimmed figure" -body {
            catch {::synthetic::run [::synthetic::column $offset $step $gain $vdd]} message
            set figure [expr {$gain_code eq "OFFSET_REACH" ? [format "%.3f mV" [expr {$offset + $step / 2.0}]]
                : [format "%+.4f%%" $gain]}]
            expr {[string first $figure $message] >= 0 ? "given" : $message}
        } -result given
        continue
    }

    test procedure-$name "codes and residuals of column $name" -body {
        set result [::synthetic::run [::synthetic::column $offset $step $gain $vdd]]
        list [dict get $result ofs_code] [dict get $result gain_code] \
            [::synthetic::fixed [dict get $result offset_mv]] \
            [::synthetic::fixed [dict get $result gain_error_pct]] \
            [::synthetic::fixed [dict get $result gain_low_pct]] \
            [::synthetic::fixed [dict get $result gain_high_pct]] \
            [llength $::synthetic::requests]
    } -result [list $ofs_code $gain_code [::synthetic::fixed $offset_res] [::synthetic::fixed $gain_res] \
        [::synthetic::fixed $low] [::synthetic::fixed $high] $reads]

    test procedure-$name-untrimmed "untrimmed figures of column $name" -body {
        set result [::synthetic::run [::synthetic::column $offset $step $gain $vdd]]
        lmap figure {offset_untrimmed_mv gain_untrimmed_pct dac_step_mv dac_span_mv} {
            ::synthetic::fixed [dict get $result $figure]
        }
    } -result [lmap value [list [expr {$offset + $step / 2.0}] $gain $step [expr {15.5 * $step}]] {::synthetic::fixed $value}]
}

# Reads made
proc request_codes {requests} {
    lmap request $requests {
        dict with request {list $ofs $gain $test}
    }
}

proc named {pattern} {
    lsearch -all -inline -glob -index 1 $::synthetic::requests $pattern
}

test procedure-untrimmed-reads "26 rounds of untrimmed reads: OFS 16 dark and test, OFS 0 and 31 dark, at GAIN 4" -body {
    ::synthetic::run [::synthetic::column 7.0 4.0 0.6 1.80]
    set first [request_codes [lrange $::synthetic::requests 0 3]]
    set rounds [lrepeat 26 $first]
    list $first [expr {[request_codes [lrange $::synthetic::requests 0 103]] eq [concat {*}$rounds]}] \
        [dict get [lindex $::synthetic::requests 104] name]
} -result {{{16 4 0} {16 4 1} {0 4 0} {31 4 0}} 1 confirm}

test procedure-neighbour-below "a column 30 mV high on a 3 mV step is read at OFS 6 at once, with no neighbour" -body {
    ::synthetic::run [::synthetic::column 30.0 3.0 0.0 1.80]
    lmap request [lrange $::synthetic::requests 104 105] {dict get $request ofs}
} -result {6 6}

test procedure-neighbour-above "a column 30 mV low on a 3 mV step is read at OFS 26 at once, with no neighbour" -body {
    ::synthetic::run [::synthetic::column -30.0 3.0 0.0 1.80]
    lmap request [lrange $::synthetic::requests 104 105] {dict get $request ofs}
} -result {26 26}

test procedure-gain-reads "gain reads at the chosen OFS, the predicted code and its neighbour across zero" -body {
    ::synthetic::run [::synthetic::column 30.0 3.0 1.3 1.80]
    request_codes [named gain_*]
} -result {{6 5 1} {6 6 1}}

test procedure-final-pair "26 dark and 26 test reads at the chosen codes, interleaved, in the last batch" -body {
    ::synthetic::run [::synthetic::column 30.0 3.0 1.3 1.80]
    set final [lrange $::synthetic::requests end-51 end]
    list [lsort -unique [request_codes $final]] [request_codes [lrange $final 0 1]] [llength [named final_*]]
} -result {{{6 6 0} {6 6 1}} {{6 6 0} {6 6 1}} 52}

# Neighbour of the offset code, from confirm reads shifted within their tolerance
test procedure-neighbour-read-below "a confirm read 3 mV high, within 3 sigmas of its prediction, reads no neighbour" -body {
    set ::synthetic::requests {}
    set result [::trim::run [list ::synthetic::shifted [::synthetic::column 10.0 4.0 2.0 1.80] confirm 3.0]]
    list [request_codes [named confirm*]] [dict get $result ofs_code]
} -result {{{13 4 0}} 13}

test procedure-neighbour-read-above "a confirm read 3 mV low, within 3 sigmas of its prediction, reads no neighbour" -body {
    set ::synthetic::requests {}
    set result [::trim::run [list ::synthetic::shifted [::synthetic::column 10.0 4.0 2.0 1.80] confirm -3.0]]
    list [request_codes [named confirm*]] [dict get $result ofs_code]
} -result {{{13 4 0}} 13}

# The neighbour comes in beyond 3 sigmas of 1.5 mV (4.5 mV) from the prediction, either side
foreach {label shift reads} {
    inside_high  4.4  {{13 4 0}}
    outside_high 4.6  {{13 4 0} {12 4 0}}
    inside_low  -4.4  {{13 4 0}}
    outside_low -4.6  {{13 4 0} {14 4 0}}
} {
    test procedure-neighbour-threshold-$label "a confirm read $shift mV off its prediction" -body {
        set ::synthetic::requests {}
        ::trim::run [list ::synthetic::shifted [::synthetic::column 10.0 4.0 2.0 1.80] confirm $shift]
        request_codes [named confirm*]
    } -result $reads
}

test procedure-neighbour-wins-below "a confirm read 5 mV high loses to the code below" -body {
    set ::synthetic::requests {}
    set result [::trim::run [list ::synthetic::shifted [::synthetic::column 10.0 4.0 2.0 1.80] confirm 5.0]]
    list [dict get $result ofs_code] [::synthetic::fixed [dict get $result offset_mv]]
} -result {12 -3.9321}

test procedure-neighbour-wins-above "a confirm read 5 mV low loses to the code above" -body {
    set ::synthetic::requests {}
    set result [::trim::run [list ::synthetic::shifted [::synthetic::column 10.0 4.0 2.0 1.80] confirm -5.0]]
    list [dict get $result ofs_code] [::synthetic::fixed [dict get $result offset_mv]]
} -result {14 3.9321}

# Supply of the read
test procedure-supply-1v71 "a correct column read at 1.71 V has no gain error" -body {
    set result [::synthetic::run [::synthetic::column 0.0 4.0 0.0 1.71]]
    list [::synthetic::fixed [dict get $result gain_untrimmed_pct]] [dict get $result gain_code]
} -result {0.0000 4}

test procedure-supply-1v71-gain "a column 1.5% high at 1.71 V reads 1.5%, not 1.80/1.71 times it" -body {
    ::synthetic::fixed [dict get [::synthetic::run [::synthetic::column 0.0 4.0 1.5 1.71]] gain_untrimmed_pct]
} -result 1.5000

# Gains midway between codes must trim within 0.5%. A column 3.5% high is beyond the
# trim's reach and is refused.
proc trimmed {column figure} {
    if {[catch {::synthetic::run $column} result]} {
        return "refused: $result"
    }
    dict get $result $figure
}

foreach label {minus_3p5 minus_2p5 plus_3p5} gain {-3.5 -2.5 3.5} code {0 1 7} \
        expected {0 1 {refused: trim: *the best code, GAIN 7, leaves +0.9064%*}} {
    test procedure-midway-$label-code "untrimmed gain $gain% picks code $code" -body {
        trimmed [::synthetic::column 2.0 4.0 $gain 1.80] gain_code
    } -match glob -result $expected

    test procedure-midway-$label-residual "untrimmed gain $gain% trims within 0.5%" -body {
        set residual [trimmed [::synthetic::column 2.0 4.0 $gain 1.80] gain_error_pct]
        if {[string match refused* $residual]} {
            return $residual
        }
        expr {abs($residual) <= 0.5 ? "within" : [format "%.4f%%" $residual]}
    } -result within
}

# Choice between two codes
test procedure-better-lower "the lower code wins when its residual is smaller" -body {
    list [::trim::better {3 -1.0} {4 2.0}] [::trim::better {4 2.0} {3 -1.0}]
} -result {{3 -1.0} {3 -1.0}}

test procedure-better-higher "the higher code wins when its residual is smaller" -body {
    list [::trim::better {3 -2.0} {4 1.5}] [::trim::better {4 1.5} {3 -2.0}]
} -result {{4 1.5} {4 1.5}}

test procedure-better-tie "a tie goes to the lower code, in either order" -body {
    list [::trim::better {3 1.0} {4 -1.0}] [::trim::better {4 -1.0} {3 1.0}]
} -result {{3 1.0} {3 1.0}}

# Report
test procedure-report "every figure printed as name = number" -body {
    ::trim::format_figures [::synthetic::run [::synthetic::column 10.0 4.0 2.0 1.80]]
} -result [join {
    "offset_mv = 0.0000" "gain_error_pct = 0.2697" "offset_untrimmed_mv = 12.0000"
    "gain_untrimmed_pct = 2.0000" "ofs_code = 13" "gain_code = 6" "dac_step_mv = 4.0000"
    "dac_span_mv = 62.0000" "gain_low_pct = 0.2697" "gain_high_pct = -0.5560" "reads_averaged = 26"} \n]

# Spread of columns about the typical one, on the code gains measured at tt on transistors
# (gain steps bench, drawn feedback array extracted): every column within 3.5% of the typical
# must trim within 0.47%. The result is the worst residual and the columns over 0.47%.
set measured_gains {2.97141 2.08187 1.16289 0.306963 -0.432916 -1.26952 -2.12158 -2.92789}

test procedure-spread-worst "columns from -3.5% to +3.5% about the typical, in 0.1% steps, trim within 0.47%" -body {
    set worst 0.0
    set over {}
    for {set tenth -35} {$tenth <= 35} {incr tenth} {
        set spread [expr {$tenth / 10.0}]
        if {[catch {::synthetic::run [::synthetic::spread 2.0 4.0 $spread 1.80 $measured_gains]} result options]} {
            lappend over [format "%+.1f%%: refused (%s)" $spread [dict get $options -errorcode]]
            continue
        }
        set residual [expr {abs([dict get $result gain_error_pct])}]
        set worst [expr {max($worst, $residual)}]
        if {$residual > 0.47} {
            lappend over [format "%+.1f%%: %.3f%%" $spread $residual]
        }
    }
    if {$over ne {}} {
        return [list [format %.3f $worst] $over]
    }
    expr {$worst <= 0.47 ? "within" : [format %.3f $worst]}
} -result within

test procedure-spread-typical "the typical column, -0.43% at GAIN = 4 and +0.31% at 3, takes GAIN = 3" -body {
    set result [::synthetic::run [::synthetic::spread 2.0 4.0 0.0 1.80 $measured_gains]]
    list [dict get $result gain_code] [::synthetic::fixed [dict get $result gain_low_pct]] \
        [::synthetic::fixed [dict get $result gain_high_pct]]
} -result {3 0.3070 -0.4329}

# Choice of the gain code between prediction and confirm reads
test procedure-gain-prediction-holds "a gain confirm read 0.4% off its prediction, inside 3 sigmas, does not overturn the table" -body {
    # GAIN 5 reads +0.45% and GAIN 6 -0.42% on the table; GAIN 5's read is moved 3.6 mV
    # (0.4% of the test step) towards zero, so the reads alone would take GAIN 5
    set ::synthetic::requests {}
    set result [::trim::run [list ::synthetic::shifted [::synthetic::column -2.0 4.0 1.3 1.80] gain_low -3.6]]
    list [dict get $result gain_code] [::synthetic::fixed [dict get $result gain_low_pct]]
} -result {6 0.0484}

test procedure-gain-reads-overturn "a column whose steps are twice the table's is trimmed by its confirm reads" -body {
    set nominal [lindex $::trim::code_gain_pct 4]
    set doubled [lmap gain $::trim::code_gain_pct {expr {$nominal + 2.0 * ($gain - $nominal)}}]
    set result [::synthetic::run [::synthetic::column 2.0 4.0 0.6 1.80 $doubled]]
    list [dict get $result gain_code] [::synthetic::fixed [dict get $result gain_error_pct]]
} -result {4 0.6000}
