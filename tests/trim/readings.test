# Garbled and missing readings

set column [::synthetic::column 10.0 4.0 2.0 1.80]

foreach {label name bad} {
    not_a_number  dark16           {abc 1.80}
    nan           test15           {NaN 1.80}
    infinite      confirm          {0.5 Inf}
    field_short   dark15           {8.0}
    field_extra   test16           {930.0 1.80 27}
    zero_supply   gain_low         {900.0 0.0}
} {
    test readings-garbled-$label "a garbled reading of $name stops the procedure" -body {
        ::trim::run [list ::synthetic::faulty $column $name $bad]
    } -returnCodes error -match glob -result "read '$name' (OFS * GAIN * TEST *): garbled reading*"
}

foreach name {dark15 test16 confirm gain_low} {
    test readings-missing-$name "a missing reading of $name stops the procedure" -body {
        ::trim::run [list ::synthetic::faulty $column $name ""]
    } -returnCodes error -match glob -result "read '$name' (OFS * GAIN * TEST *): missing reading"
}

test readings-short-batch "a batch one reading short names the read left out" -body {
    ::trim::run [list ::synthetic::short $column]
} -returnCodes error -result "read 'test16' (OFS 16 GAIN 4 TEST 1): missing reading"

# Command-line entry on recorded reads
proc run_entry {file} {
    set script [file join $::root trim trim.tcl]
    set status [catch {exec [info nameofexecutable] $script [file join $::cases $file]} output]
    list $status $output
}

test readings-entry-good "recorded reads of column exact_a trim to OFS 13, GAIN 6" -body {
    lassign [run_entry readings_good.txt] status output
    list $status [lsearch -inline -all -regexp [split $output \n] {^(ofs|gain)_code = }]
} -result {0 {{ofs_code = 13} {gain_code = 6}}}

foreach {file message} {
    readings_garbled.txt "*read 'test16' (OFS 16 GAIN 4 TEST 1): garbled reading '93O.0 1.80'*"
    readings_short.txt   "*read 'dark15' (OFS 15 GAIN 4 TEST 0): garbled reading '8.0'*"
    readings_nan.txt     "*read 'confirm' (OFS 13 GAIN 4 TEST 0): garbled reading 'nan 1.80'*"
    readings_missing.txt "*read 'gain_low' (OFS 13 GAIN 6 TEST 1): missing reading*"
} {
    test readings-entry-$file "the command line fails on $file, naming the read" -body {
        lassign [run_entry $file] status output
        list $status [string match $message $output] $output
    } -match glob -result [list 1 1 *]
}

test readings-entry-no-file "the command line fails on a file that is not there" -body {
    lindex [run_entry no_such_readings.txt] 0
} -result 1
