# Read decks and ngspice logs of the trim bench

set header_text [join {
    "* tt"
    ".param MC_MM_SWITCH=1"
    ".option seed=3"
    ".temp -20"
    ".param vdd=1.71"
} \n]

# Header at the trim condition
test simulator-header "the copy runs at 27 C and 1.80 V and keeps every other line" -body {
    ::trim::simulator::header_at $header_text 27 1.80
} -result [join {"* tt" ".param MC_MM_SWITCH=1" ".option seed=3" ".temp 27" ".param vdd=1.80"} \n]

test simulator-header-two-temp "a header with two .temp lines is refused" -body {
    ::trim::simulator::header_at "$header_text\n.temp 85" 27 1.80
} -returnCodes error -result "header has 2 '.temp' lines, expected one"

test simulator-header-no-vdd "a header without .param vdd is refused" -body {
    ::trim::simulator::header_at [string map {".param vdd=1.71" ""} $header_text] 27 1.80
} -returnCodes error -result "header has 0 '.param vdd' lines, expected one"

test simulator-header-vdd-shared "a .param vdd line that sets more than vdd is refused" -body {
    ::trim::simulator::header_at [string map {".param vdd=1.71" ".param vdd=1.71 vss=0"} $header_text] 27 1.80
} -returnCodes error -match glob -result "header line * sets more than vdd"

# Code pins
test simulator-code-levels "OFS bits are LSB first, then GAIN, then TEST" -body {
    list [::trim::simulator::code_levels 5 6 1] [::trim::simulator::code_levels 16 1 0]
} -result {{1 0 1 0 0 0 1 1 1} {0 0 0 0 1 1 0 0 0}}

test simulator-code-range "a code outside its range is refused" -body {
    ::trim::simulator::code_levels 32 4 0
} -returnCodes error -result "OFS code '32' is outside 0..31"

test simulator-pwl "a pin changes only at 0.3 us into a row, with a 2 ns edge" -body {
    ::trim::simulator::pwl {1 0 0 1}
} -result "PWL(0 {vdd} 10.3000u {vdd} 10.3020u 0 30.3000u 0 30.3020u {vdd})"

test simulator-pwl-steady "a pin that never changes holds its first level" -body {
    ::trim::simulator::pwl {0 0}
} -result "PWL(0 0)"

test simulator-measure-times "row k is read at 9.0 us into row k" -body {
    lmap row {0 1 3} {::trim::simulator::measure_time_us $row}
} -result {9.0 19.0 39.0}

# Deck
set deck [::trim::simulator::deck "trim read" /run/header.spice /run/cells.spice /project {{15 4 0} {16 4 1}}]
set deck_lines [split $deck \n]

test simulator-deck-includes "header, netlist, column and fixtures are included in that order" -body {
    lsearch -all -inline -regexp $deck_lines {^\.include}
} -result [list ".include /run/header.spice" ".include /run/cells.spice" ".include /project/spice/column.sp" \
    ".include /project/benches/fixtures/line.sp" ".include /project/benches/fixtures/phases.sp" \
    ".include /project/benches/fixtures/ibias.sp" ".include /project/benches/fixtures/load.sp"]

test simulator-deck-title "the deck begins with its title line" -body {
    lindex $deck_lines 0
} -result "* trim read"

test simulator-deck-codes "the code drivers follow the rows, each through 1 kOhm" -body {
    list [lsearch -inline $deck_lines "Vofs0 *"] [lsearch -inline $deck_lines "Vofs4 *"] \
        [lsearch -inline $deck_lines "Vtest *"] [lsearch -inline $deck_lines "Rtest *"]
} -result [list "Vofs0 ofs0_drive VSS PWL(0 {vdd} 10.3000u {vdd} 10.3020u 0)" \
    "Vofs4 ofs4_drive VSS PWL(0 0 10.3000u 0 10.3020u {vdd})" \
    "Vtest test_drive VSS PWL(0 0 10.3000u 0 10.3020u {vdd})" "Rtest test_drive TEST 1k"]

test simulator-deck-column "the column is placed with its fixed port order" -body {
    regsub -all {\s+} [lsearch -inline $deck_lines "xcolumn *"] " "
} -result "xcolumn LINE_S LINE_D SIG_S SIG_D RST_S RST_D PH_RST PH_AMP PH_SHR PH_SHS PH_INJ TEST OFS0 OFS1 OFS2 OFS3 OFS4 GAIN0 GAIN1 GAIN2 IBIAS VDD VSS column"

test simulator-deck-measures "every row measures the four held levels and VDD at 9.0 us" -body {
    lsearch -all -inline $deck_lines ".meas *"
} -result [list \
    ".meas tran sig_s_0 find v(SIG_S) at=9.0000u" ".meas tran sig_d_0 find v(SIG_D) at=9.0000u" \
    ".meas tran rst_s_0 find v(RST_S) at=9.0000u" ".meas tran rst_d_0 find v(RST_D) at=9.0000u" \
    ".meas tran vdd_0 find v(VDD) at=9.0000u" \
    ".meas tran sig_s_1 find v(SIG_S) at=19.0000u" ".meas tran sig_d_1 find v(SIG_D) at=19.0000u" \
    ".meas tran rst_s_1 find v(RST_S) at=19.0000u" ".meas tran rst_d_1 find v(RST_D) at=19.0000u" \
    ".meas tran vdd_1 find v(VDD) at=19.0000u"]

test simulator-deck-control "one thread, and the run stops after the last read" -body {
    set start [lsearch $deck_lines .control]
    lrange $deck_lines $start [expr {$start + 4}]
} -result {.control {set num_threads=1} {tran 10n 19.5000u} quit .endc}

# ngspice log
set log_path [file join $::cases ngspice_two_rows.log]
set log_text [::trim::simulator::read_file $log_path]
set log_names [concat [::trim::simulator::measure_names 0] [::trim::simulator::measure_names 1]]

test simulator-log "VOUT of both rows from a log" -body {
    set values [::trim::simulator::parse_log $log_text $log_names -20]
    lmap row {0 1} {::synthetic::fixed [::trim::simulator::vout_mv $values $row]}
} -result {-5.0029 860.4916}

test simulator-vout-sign "VOUT is (SIG_S - SIG_D) - (RST_S - RST_D)" -body {
    ::synthetic::fixed [::trim::simulator::vout_mv {sig_s_0 1.0 sig_d_0 0.5 rst_s_0 0.6 rst_d_0 0.4} 0]
} -result 300.0000

test simulator-log-failed "a failed measure stops the run" -body {
    set text [string map [list "rst_d_1             =  1.184993e+00" \
        " .meas tran rst_d_1 find v(RST_D) at=19.0000u failed!"] $log_text]
    ::trim::simulator::parse_log $text $log_names -20
} -returnCodes error -result "measure rst_d_1 failed"

test simulator-log-missing "a measure left out of the log stops the run" -body {
    set text [string map [list "vdd_1               =  1.710000e+00" ""] $log_text]
    ::trim::simulator::parse_log $text $log_names -20
} -returnCodes error -result "measure vdd_1 is missing"

test simulator-log-nan "a measure that is not a number stops the run" -body {
    set text [string map [list "sig_s_0             =  5.224978e-01" "sig_s_0             =  nan"] $log_text]
    ::trim::simulator::parse_log $text $log_names -20
} -returnCodes error -result "measure sig_s_0 is not a number: 'nan'"

test simulator-log-temperature "a log at another temperature stops the run" -body {
    ::trim::simulator::parse_log $log_text $log_names 27
} -returnCodes error -result "the analysis ran at -20.000000 C, expected 27 C"

# Reader: each distinct request of a batch is simulated once
proc stub_simulate {condition rows} {
    lappend ::simulated $rows
    lmap row $rows {
        lassign $row ofs gain test
        list [expr {$ofs + 10.0 * $gain + 100.0 * $test}] 1.80
    }
}

test simulator-reader-distinct "copies of a read share one row, after a warm-up row at the first codes" -setup {
    set ::simulated {}
    rename ::trim::simulator::simulate ::trim::simulator::simulate_saved
    rename stub_simulate ::trim::simulator::simulate
} -body {
    set requests [concat {*}[lrepeat 3 [list [::trim::request dark16 16 4 0] [::trim::request test16 16 4 1] \
        [::trim::request dark0 0 4 0]]]]
    set readings [::trim::simulator::reader {temp 27} "" $requests]
    list $::simulated [lsort -real -unique [lmap reading $readings {lindex $reading 0}]] [llength $readings] \
        [lrange $readings 0 2]
} -cleanup {
    rename ::trim::simulator::simulate stub_simulate
    rename ::trim::simulator::simulate_saved ::trim::simulator::simulate
} -result {{{{16 4 0} {16 4 0} {16 4 1} {0 4 0}}} {40.0 56.0 156.0} 9 {{56.0 1.80} {156.0 1.80} {40.0 1.80}}}

test simulator-reader-journal "the journal gives each row once with its count of reads" -setup {
    set ::simulated {}
    rename ::trim::simulator::simulate ::trim::simulator::simulate_saved
    rename stub_simulate ::trim::simulator::simulate
    set journal [::tcltest::makeFile "" journal.log]
} -body {
    ::trim::simulator::reader {temp 27} $journal [list [::trim::request final_dark 13 6 0] \
        [::trim::request final_test 13 6 1] [::trim::request final_dark 13 6 0]]
    split [string trim [::trim::simulator::read_file $journal]] \n
} -cleanup {
    rename ::trim::simulator::simulate stub_simulate
    rename ::trim::simulator::simulate_saved ::trim::simulator::simulate
} -result [list "final_dark         OFS 13 GAIN 6 TEST 0     73.000 mV at 1.8000 V, 27 C, 2 reads" \
    "final_test         OFS 13 GAIN 6 TEST 1    173.000 mV at 1.8000 V, 27 C"]

# Trim bench: the reused final pair must carry both chosen codes
source [file join $::root trim bench.tcl]

proc pair_result {dark_ofs dark_gain test_ofs test_gain} {
    dict create ofs_code 13 gain_code 6 \
        dark_read [dict create name final_dark ofs $dark_ofs gain $dark_gain test 0 vout_mv 0.5 vdd 1.80] \
        gain_read [dict create name final_test ofs $test_ofs gain $test_gain test 1 vout_mv 902.0 vdd 1.80]
}

test simulator-bench-reused "the final pair at the chosen codes is reused" -body {
    lmap read [::trim::bench::reused_pair [pair_result 13 6 13 6]] {dict get $read vout_mv}
} -result {0.5 902.0}

foreach {label codes} {
    dark_ofs {12 6 13 6}
    dark_gain {13 4 13 6}
    test_ofs {13 6 14 6}
    test_gain {13 6 13 7}
} {
    test simulator-bench-reused-$label "a reused pair whose $label differs from the chosen code is refused" -body {
        ::trim::bench::reused_pair [pair_result {*}$codes]
    } -returnCodes error -match glob -result "the reused read * does not carry the chosen codes OFS 13 GAIN 6"
}
