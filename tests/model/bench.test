# Model bench: reading figures off logs, assembling decks and reading the model's output

source [file join $::root model bench.tcl]

test bench-figures-known "figures are read off a log by name" -body {
    set log "Note: something\nerror_mv = 0.25\n  cin = 1.2E-13  \nother = 7\n"
    dict get [::model::figures $log {error_mv cin} "a log"]
} -result {error_mv 0.25 cin 1.2E-13}

foreach {label log message} {
    missing  "cin = 1e-13\n"                   "a log: error_mv is missing"
    garbled  "error_mv = 0.2x\ncin = 1e-13\n"   "a log: error_mv is not a number: '0.2x'"
    nan      "error_mv = nan\ncin = 1e-13\n"    "a log: error_mv is not a number: 'nan'"
    twice    "error_mv = 1\nerror_mv = 2\ncin = 1\n" "a log: error_mv is printed twice"
} {
    test bench-figures-$label "a $label figure fails" -body {
        ::model::figures $log {error_mv cin} "a log"
    } -returnCodes error -result $message
}

test bench-assemble "a deck gets the header and cells first, loses its schematic includes and keeps the rest, made absolute" -body {
    set folder [file join [::tcltest::temporaryDirectory] assemble]
    file mkdir [file join $folder benches]
    set handle [open [file join $folder benches deck.sp] w]
    puts $handle "title line\n.include spice/column.sp\n.include spice/ota.sp\n.include benches/fixtures/blocks.sp\n.include benches/fixtures/line.sp\nR1 a b 1k"
    close $handle
    set saved $::model::root
    set ::model::root $folder
    set text [::model::assemble benches/deck.sp /h/header.spice /n/cells.spice]
    set ::model::root $saved
    string map [list $folder ROOT] $text
} -result "title line\n.include /h/header.spice\n.include /n/cells.spice\n.include ROOT/spice/column.sp\n.include ROOT/benches/fixtures/line.sp\nR1 a b 1k\n"

test bench-run-missing-parameters "the model fails to build without its parameter file" -body {
    set folder [file join [::tcltest::temporaryDirectory] no-parameters run]
    file mkdir $folder
    ::model::run $folder {{16 4 0 0 0}} 0 1.80
} -returnCodes error -match glob -result "iverilog failed:*model_params.svh*"
