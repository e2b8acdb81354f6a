# Model reader: known reads, its checks of the testbench output, and the lockstep trim

source [file join $::root tests model columns.tcl]

test reader-known "two columns read as the model's transfer predicts" -body {
    set columns [list $model_column [dict replace [::reader::with_offset $model_column 3.0 1.80] SEED 2]]
    set rows {
        {{16 4 0 0.0 0.0} {0 4 0 0.0 0.0} {16 4 1 0.0 0.0} {16 4 0 20.0 0.0}}
        {{31 7 0 0.0 0.0} {16 0 0 0.0 5.0}}
    }
    set reads [::reader::simulate [model_folder known] $columns $rows -vdd 1.80 -jobs 2]
    set wrong {}
    foreach column $columns list $rows values $reads {
        foreach row $list value $values {
            set expected [model_expected $column {*}$row 1.80]
            if {abs($value - $expected) > 0.01} {
                lappend wrong [list $row $value $expected]
            }
        }
    }
    list [lmap values $reads {llength $values}] $wrong \
        [format %.2f [expr {[model_expected [lindex $columns 1] 16 4 0 0.0 0.0 1.80]
            - [model_expected [lindex $columns 0] 16 4 0 0.0 0.0 1.80]}]]
} -result {{4 2} {} 3.00}

# Output checks

set finish {../../model/rows_tb.sv:138: $finish called at 20000000 (1ps)}

test reader-parse "well-formed output gives each column's reads in order" -body {
    ::reader::parse "vout 0 0 1.500000\nvout 1 0 -2.250000\nvout 0 1 3.000000\n$finish\n" {2 1}
} -result {{1.500000 3.000000} -2.250000}

test reader-parse-garbled "a garbled vout line fails" -body {
    ::reader::parse "vout 0 0 1.500000\nvout 0 1 1.5x\n$finish\n" {2}
} -returnCodes error -match glob -result "model reader: model output:2: unexpected line 'vout 0 1 1.5x'"

test reader-parse-nan "a vout line that is not a number fails" -body {
    ::reader::parse "vout 0 0 nan\n$finish\n" {1}
} -returnCodes error -match glob -result "*unexpected line 'vout 0 0 nan'"

test reader-parse-missing "a missing vout line fails" -body {
    ::reader::parse "vout 0 0 1.500000\nvout 1 0 2.000000\n$finish\n" {2 1}
} -returnCodes error -result "model reader: model output: column 0 printed 1 reads for 2 rows"

test reader-parse-order "a row out of order fails" -body {
    ::reader::parse "vout 0 1 1.500000\nvout 0 0 2.000000\n$finish\n" {2}
} -returnCodes error -match glob -result "*column 0 row 1 out of order*"

test reader-parse-extra "a read beyond the rows asked for fails" -body {
    ::reader::parse "vout 0 0 1.500000\nvout 0 1 2.000000\n$finish\n" {1}
} -returnCodes error -match glob -result "*column 0 row 1 out of order (expected row 1 of 1)*"

test reader-parse-unfinished "output without the \$finish note fails" -body {
    ::reader::parse "vout 0 0 1.500000\n" {1}
} -returnCodes error -result "model reader: model output: no \$finish note, the run did not end"

test reader-parse-error-line "the testbench's own error line fails" -body {
    ::reader::parse "model: error: rows.txt: unreadable row (3 fields)\n" {1}
} -returnCodes error -match glob -result "*unexpected line 'model: error: rows.txt: unreadable row (3 fields)'"

# The testbench edited in a copy, to print a garbled line, drop a line or fail to compile
proc model_edited {name map} {
    set original [file join $::root model rows_tb.sv]
    set handle [open $original r]
    set text [read $handle]
    close $handle
    set edited [string map $map $text]
    if {$edited eq $text} {
        error "the edit of rows_tb.sv matched nothing"
    }
    set path [file join [model_folder $name] rows_tb.sv]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $edited
    close $handle
    list [file join $::root model column.sv] $path
}

proc model_run_edited {name map} {
    set saved $::reader::sources
    set ::reader::sources [model_edited $name $map]
    try {
        ::reader::simulate [model_folder $name] [list $::model_column $::model_column] \
            {{{16 4 0 0.0 0.0} {16 4 0 0.0 0.0}} {{16 4 0 0.0 0.0} {16 4 1 0.0 0.0}}}
    } finally {
        set ::reader::sources $saved
    }
}

test reader-run-garbled "a garbled line from the testbench fails the run" -body {
    model_run_edited garbled {{"vout %0d %0d %.6f"} {"vout %0d %0d %.6f mV"}}
} -returnCodes error -match glob -result "*output.txt:1: unexpected line 'vout 0 0 * mV'"

test reader-run-missing "a line the testbench leaves out fails the run" -body {
    model_run_edited missing {{if (row < rows_of[k]) begin} {if (row < rows_of[k] && !(k == 1 && row == 1)) begin}}
} -returnCodes error -match glob -result "*output.txt: column 1 printed 1 reads for 2 rows"

test reader-run-compile "a testbench that does not compile fails the run" -body {
    model_run_edited compile {{localparam real TRANSFER_NS = 100.0;} {localparam real TRANSFER_NS = ;}}
} -returnCodes error -match glob -result "model reader: iverilog failed (exit status *), *compile.log:*"

test reader-rows-range "a code out of range is refused before any run" -body {
    ::reader::rows_text {{{32 4 0 0.0 0.0}}}
} -returnCodes error -result "model reader: column 0 row 0 has OFS '32', expected 0 to 31"

test reader-seed "seeds are fixed, in range and apart for neighbouring columns" -body {
    set seeds [lmap column {0 1 2 3} {::reader::seed 5 $column 1}]
    list [expr {$seeds eq [lmap column {0 1 2 3} {::reader::seed 5 $column 1}]}] \
        [llength [lsort -unique [concat $seeds [::reader::seed 5 0 2]]]] \
        [tcl::mathop::<= 1 {*}[lsort -integer $seeds] 2147483647]
} -result {1 5 1}

# Lockstep trim

# Each batch of one column through the model alone, as a tester would read it
proc model_direct {folder column requests} {
    set rows [lmap request $requests {
        list [dict get $request ofs] [dict get $request gain] [dict get $request test] 0.0 0.0
    }]
    set folder [file join $folder [incr ::model_direct_runs]]
    lmap value [lindex [::reader::simulate $folder [list $column] [list $rows]] 0] {list $value 1.80}
}

set model_trimmed [list \
    [dict replace [::reader::with_offset $model_column 10.0 1.80] TICK 500] \
    [dict replace [::reader::with_offset $model_column -20.0 1.80] TICK 500 CF4 40.2e-15] \
    [dict replace [::reader::with_offset $model_column 200.0 1.80] TICK 500]]

test reader-lockstep "lockstep trim matches the procedure run on each column alone" -body {
    set results [::reader::trim [model_folder lockstep] $model_trimmed -jobs 2]
    set direct [::trim::run [list model_direct [model_folder direct] [lindex $model_trimmed 0]]]
    set first [lindex $results 0 1]
    set second [lindex $results 1 1]
    list [lindex $results 0 0] [lindex $results 1 0] [lrange [lindex $results 2] 0 1] \
        [expr {[dict get $first ofs_code] == [dict get $direct ofs_code]}] \
        [expr {[dict get $first gain_code] == [dict get $direct gain_code]}] \
        [expr {abs([dict get $first offset_mv] - [dict get $direct offset_mv]) < 1e-9}] \
        [expr {[dict get $first ofs_code] < 16 && [dict get $second ofs_code] > 16}] \
        [expr {abs([dict get $first offset_mv]) < 2.2 && abs([dict get $second offset_mv]) < 2.2}] \
        [llength [info commands ::reader::column_*]]
} -result {trimmed trimmed {refused OFFSET_REACH} 1 1 1 1 1 0}

proc model_short {folder columns rows args} {
    set reads [::reader::simulate $folder $columns $rows {*}$args]
    lset reads 0 [lrange [lindex $reads 0] 1 end]
    return $reads
}

test reader-lockstep-count "a run that returns too few reads ends the trim" -body {
    ::reader::trim [model_folder short] [lrange $model_trimmed 0 1] -simulate model_short
} -returnCodes error -result "model reader: run 1 returned 103 reads for column 0's 104 requests"

test reader-lockstep-cleanup "no column coroutine is left after a failed trim" -body {
    catch {::reader::trim [model_folder short] [lrange $model_trimmed 0 1] -simulate model_short}
    info commands ::reader::column_*
} -result {}
