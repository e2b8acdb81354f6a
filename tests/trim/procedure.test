# Trim procedure on synthetic columns

# Table of known columns
foreach case [::synthetic::load_cases [file join $::cases columns.txt]] {
    lassign $case name offset step gain vdd ofs_code gain_code offset_res gain_res low high reads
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
test procedure-untrimmed-reads "four untrimmed reads at OFS 15 and 16, GAIN 4, dark and test" -body {
    ::synthetic::run [::synthetic::column 7.0 4.0 0.6 1.80]
    lmap request [lrange $::synthetic::requests 0 3] {
        dict with request {list $ofs $gain $test}
    }
} -result {{15 4 0} {16 4 0} {15 4 1} {16 4 1}}

test procedure-neighbour-below "a positive confirm residual reads the code below" -body {
    ::synthetic::run [::synthetic::column 30.0 3.0 0.0 1.80]
    lmap request [lrange $::synthetic::requests 4 5] {dict get $request ofs}
} -result {8 7}

test procedure-neighbour-above "a negative confirm residual reads the code above" -body {
    ::synthetic::run [::synthetic::column -30.0 3.0 0.0 1.80]
    lmap request [lrange $::synthetic::requests 4 5] {dict get $request ofs}
} -result {23 24}

test procedure-gain-reads "gain reads at the chosen OFS, floor and ceiling of the fractional code" -body {
    ::synthetic::run [::synthetic::column 30.0 3.0 1.3 1.80]
    lmap request [lrange $::synthetic::requests 6 end] {
        dict with request {list $ofs $gain $test}
    }
} -result {{7 5 1} {7 6 1}}

# Supply of the read
test procedure-supply-1v71 "a correct column read at 1.71 V has no gain error" -body {
    set result [::synthetic::run [::synthetic::column 0.0 4.0 0.0 1.71]]
    list [::synthetic::fixed [dict get $result gain_untrimmed_pct]] [dict get $result gain_code]
} -result {0.0000 4}

test procedure-supply-1v71-gain "a column 1.5% high at 1.71 V reads 1.5%, not 1.80/1.71 times it" -body {
    ::synthetic::fixed [dict get [::synthetic::run [::synthetic::column 0.0 4.0 1.5 1.71]] gain_untrimmed_pct]
} -result 1.5000

# Gains midway between codes must trim within 0.5%
foreach label {minus_3p5 minus_2p5 plus_3p5} gain {-3.5 -2.5 3.5} code {0 1 7} {
    test procedure-midway-$label-code "untrimmed gain $gain% picks code $code" -body {
        dict get [::synthetic::run [::synthetic::column 2.0 4.0 $gain 1.80]] gain_code
    } -result $code

    test procedure-midway-$label-residual "untrimmed gain $gain% trims within 0.5%" -body {
        set residual [dict get [::synthetic::run [::synthetic::column 2.0 4.0 $gain 1.80]] gain_error_pct]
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
    "dac_span_mv = 62.0000" "gain_low_pct = 0.2697" "gain_high_pct = -0.5560"} \n]

# Spread of columns about the typical one, on the code gains measured at tt on transistors
# (gain steps bench, drawn feedback array extracted): every column within 3.5% of the typical
# must trim within 0.47%. The result is the worst residual and the columns over 0.47%.
set measured_gains {2.97141 2.08187 1.16289 0.306963 -0.432916 -1.26952 -2.12158 -2.92789}

test procedure-spread-worst "columns from -3.5% to +3.5% about the typical, in 0.1% steps, trim within 0.47%" -body {
    set worst 0.0
    set over {}
    for {set tenth -35} {$tenth <= 35} {incr tenth} {
        set spread [expr {$tenth / 10.0}]
        set result [::synthetic::run [::synthetic::spread 2.0 4.0 $spread 1.80 $measured_gains]]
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
