# Garbled and missing readings

source [file join $::root trim trim.tcl]

set column [::synthetic::column 10.0 4.0 2.0 1.80]

# The untrimmed reads are 26 copies of each name, and the first copy is made bad
foreach {label name bad} {
    not_a_number  dark16           {abc 1.80}
    nan           dark31           {NaN 1.80}
    infinite      confirm          {0.5 Inf}
    field_short   dark0            {8.0}
    field_extra   test16           {930.0 1.80 27}
    zero_supply   gain_low         {900.0 0.0}
} {
    test readings-garbled-$label "a garbled reading of $name stops the procedure" -body {
        ::trim::run [list ::synthetic::faulty $column $name $bad]
    } -returnCodes error -match glob -result "trim: read '$name' (OFS * GAIN * TEST *): garbled reading*"
}

foreach name {dark0 test16 confirm gain_low} {
    test readings-missing-$name "a missing reading of $name stops the procedure" -body {
        ::trim::run [list ::synthetic::faulty $column $name ""]
    } -returnCodes error -match glob -result "trim: read '$name' (OFS * GAIN * TEST *): missing reading"
}

test readings-copy-named "a bad copy of an averaged read is named by its number" -body {
    ::trim::run [list ::synthetic::faulty $column test16 {abc 1.80}]
} -returnCodes error -match glob -result "trim: read 'test16' (OFS 16 GAIN 4 TEST 1, 1 of 26): garbled*"

test readings-short-batch "a batch one reading short names the read left out" -body {
    ::trim::run [list ::synthetic::short $column]
} -returnCodes error -result "trim: read 'dark31' (OFS 31 GAIN 4 TEST 0, 26 of 26): missing reading"

test readings-long-batch "a batch with a reading too many stops the procedure" -body {
    ::trim::run [list apply {{column requests} {
        set readings [::synthetic::reader $column $requests]
        lappend readings [lindex $readings end]
    }} $column]
} -returnCodes error -result "trim: reader returned 105 readings for 104 reads"

test readings-error-code "a bad reading carries the error code TRIM READING" -body {
    catch {::trim::run [list ::synthetic::faulty $column confirm ""]} message options
    dict get $options -errorcode
} -result {TRIM READING}

# Command-line entry on recorded reads
proc run_entry {file} {
    set script [file join $::root trim trim.tcl]
    set status [catch {exec [info nameofexecutable] $script [file join $::cases $file]} output]
    list $status $output
}

test readings-entry-good "recorded reads of column exact_a trim to OFS 13, GAIN 6 with 26 reads averaged" -body {
    lassign [run_entry readings_good.txt] status output
    list $status [lsearch -inline -all -regexp [split $output \n] {^(offset_mv|gain_error_pct|ofs_code|gain_code|reads_averaged) = }]
} -result {0 {{offset_mv = 0.0000} {gain_error_pct = 0.2697} {ofs_code = 13} {gain_code = 6} {reads_averaged = 26}}}

foreach {file message} {
    readings_garbled.txt "trim: read 'test16' (OFS 16 GAIN 4 TEST 1, 4 of 26): garbled reading '93O.0 1.80'*"
    readings_short.txt   "trim: read 'dark0' (OFS 0 GAIN 4 TEST 0, 1 of 26): garbled reading '-52.0'*"
    readings_nan.txt     "trim: read 'confirm' (OFS 13 GAIN 4 TEST 0): garbled reading 'nan 1.80'*"
    readings_missing.txt "trim: read 'gain_low' (OFS 13 GAIN 6 TEST 1): missing reading, *readings_missing.txt holds 0 of OFS 13 GAIN 6 TEST 1 and the procedure asks for 1"
    readings_few.txt     "trim: read 'test16' (OFS 16 GAIN 4 TEST 1, 26 of 26): missing reading, *readings_few.txt holds 25 of OFS 16 GAIN 4 TEST 1 and the procedure asks for 26"
} {
    test readings-entry-$file "the command line fails on $file, naming the read" -body {
        lassign [run_entry $file] status output
        list $status [string match $message $output] $output
    } -match glob -result [list 1 1 *]
}

# Recorded reader
test readings-recorded-order "lines of one key are handed out in file order, across batches" -body {
    set ::recorded_state [dict create path recorded.txt used {} \
        lines {{16 4 0} {{1.0 1.80} {2.0 1.80} {3.0 1.80}}}]
    set request [::trim::request dark16 16 4 0]
    list [::trim::recorded::reader ::recorded_state [list $request $request]] \
        [::trim::recorded::reader ::recorded_state [list $request]]
} -result {{{1.0 1.80} {2.0 1.80}} {{3.0 1.80}}}

test readings-recorded-fewer "a key with fewer lines than reads asked for is refused" -body {
    set ::recorded_state [dict create path recorded.txt used {} lines {{16 4 0} {{1.0 1.80}}}]
    set request [::trim::request dark16 16 4 0]
    ::trim::recorded::reader ::recorded_state [list $request $request]
} -returnCodes error -result "trim: read 'dark16' (OFS 16 GAIN 4 TEST 0, 2 of 2): missing reading, recorded.txt holds 1 of OFS 16 GAIN 4 TEST 0 and the procedure asks for 2"

test readings-recorded-garbled-line "a line without an integer key is refused with its line number" -body {
    set path [::tcltest::makeFile "# OFS GAIN TEST VOUT_MV VDD\n16 4 0 12.0 1.80\n16 x 0 12.0 1.80\n" garbled_key.txt]
    ::trim::recorded::load $path
} -returnCodes error -match glob -result "trim: *garbled_key.txt:3: garbled line '16 x 0 12.0 1.80'*"

test readings-entry-no-file "the command line fails on a file that is not there" -body {
    lindex [run_entry no_such_readings.txt] 0
} -result 1
