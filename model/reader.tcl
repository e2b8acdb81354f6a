# Model reader for the trim procedure: many model columns trimmed in lockstep, one Icarus run a round.

namespace eval ::reader {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources [list [file join $root model column.sv] [file join $root model rows_tb.sv]]

    # parameters of a column instance, in the order they are written
    variable names {CF0 CF1 CF2 CF3 CF4 CF5 CF6 CF7 C_TEST}
    foreach side {SS SD DD DS} {
        for {set bit 0} {$bit < 5} {incr bit} {
            lappend names DAC_$side$bit
        }
    }
    lappend names C_LINE C_INPUT A0 TAU NOISE OFFSET SEED TICK
    unset side bit

    variable coroutines 0
}

proc ::reader::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

# Parameter file

# Every `define MODEL_ of the model bench's parameter file, as a dict without the prefix.
# SEED and TICK are the caller's, every other parameter must be there exactly once.
proc ::reader::load_parameters {path} {
    variable names
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set parameters [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*`define\s+MODEL_(\w+)\s+(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {[dict exists $parameters $name]} {
            error "model reader: $path defines MODEL_$name twice"
        }
        if {![finite $value]} {
            error "model reader: $path: MODEL_$name is not a number: '$value'"
        }
        dict set parameters $name $value
    }
    foreach name $names {
        if {$name ni {SEED TICK} && ![dict exists $parameters $name]} {
            error "model reader: $path has no MODEL_$name"
        }
    }
    return $parameters
}

# Noise seeds

# Seed of one column in one model run, from a hash of the three numbers. Seeds are hashed
# rather than counted, because $dist_normal steps a linear congruential generator, and
# neighbouring seeds give nearly the same first draws.
proc ::reader::seed {base column run} {
    set mask 0xFFFFFFFFFFFFFFFF
    set value [expr {($base * 0x100000000 + $run * 0x10000 + $column) & $mask}]
    set value [expr {($value + 0x9E3779B97F4A7C15) & $mask}]
    set value [expr {(($value ^ ($value >> 30)) * 0xBF58476D1CE4E5B9) & $mask}]
    set value [expr {(($value ^ ($value >> 27)) * 0x94D049BB133111EB) & $mask}]
    set value [expr {$value ^ ($value >> 31)}]
    expr {$value % 2147483646 + 1}
}

# A column with a charge on IN_S at PH_INJ worth offset_mv of VOUT at GAIN 4 and the given
# VDD. The charge goes on DAC_SS0 and DAC_DS0 alike, so that it is there at every OFS and
# leaves the DAC's steps alone. A mismatch of the switches' injected charge lands on Cf as
# such a charge, so it scales with the gain code, where the model's OFFSET would not.
proc ::reader::with_offset {column offset_mv vdd} {
    set cf [dict get $column CF4]
    set loop [expr {1.0 / (1.0 + ([dict get $column C_LINE] + [dict get $column C_INPUT]) / ([dict get $column A0] * $cf))}]
    set weight [expr {$offset_mv * 1e-3 * $cf / ($loop * $vdd)}]
    foreach name {DAC_SS0 DAC_DS0} {
        dict set column $name [expr {[dict get $column $name] + $weight}]
    }
    return $column
}

# Testbench files

proc ::reader::columns_text {columns} {
    variable names
    set text ""
    set index 0
    foreach column $columns {
        set overrides {}
        foreach name $names {
            if {![dict exists $column $name]} {
                error "model reader: column $index has no $name"
            }
            set value [dict get $column $name]
            if {$name eq "SEED"} {
                if {![string is integer -strict $value] || $value < 1 || $value > 2147483647} {
                    error "model reader: column $index has SEED '$value', expected 1 to 2147483647"
                }
                lappend overrides ".SEED([expr {int($value)}])"
            } else {
                if {![finite $value]} {
                    error "model reader: column $index has $name '$value', not a number"
                }
                lappend overrides [format ".%s(%.12g)" $name $value]
            }
        }
        append text "column #([join $overrides {, }]) column_$index (\n"
        append text "    .line_s(line_s\[$index\]), .line_d(line_d\[$index\]), .sig_s(sig_s\[$index\]), .sig_d(sig_d\[$index\]),\n"
        append text "    .rst_s(rst_s\[$index\]), .rst_d(rst_d\[$index\]), .ph_rst(ph_rst), .ph_amp(ph_amp), .ph_shr(ph_shr),\n"
        append text "    .ph_shs(ph_shs), .ph_inj(ph_inj), .test(test\[$index\]), .ofs(ofs\[$index\]), .gain(gain\[$index\]),\n"
        append text "    .ibias(ibias), .vdd(vdd), .vss(vss));\n"
        incr index
    }
    return $text
}

# rows: for each column a list of rows {ofs gain test charge_s_fc charge_d_fc}
proc ::reader::rows_text {rows} {
    set lines {}
    set column 0
    foreach list $rows {
        if {[llength $list] == 0} {
            error "model reader: column $column has no rows"
        }
        set row 0
        foreach entry $list {
            if {[llength $entry] != 5} {
                error "model reader: column $column row $row is '$entry', expected OFS GAIN TEST and two charges"
            }
            lassign $entry ofs gain test charge_s charge_d
            foreach {name value high} [list OFS $ofs 31 GAIN $gain 7 TEST $test 1] {
                if {![string is integer -strict $value] || $value < 0 || $value > $high} {
                    error "model reader: column $column row $row has $name '$value', expected 0 to $high"
                }
            }
            foreach value [list $charge_s $charge_d] {
                if {![finite $value]} {
                    error "model reader: column $column row $row has charge '$value', not a number"
                }
            }
            lappend lines [format "%d %d %d %d %d %.6f %.6f" $column $row $ofs $gain $test $charge_s $charge_d]
            incr row
        }
        incr column
    }
    return "[join $lines \n]\n"
}

# Testbench output

# VOUT in mV of every row of every column. The output must hold one vout line for each row
# asked for, each column's rows in order, then the $finish note, and nothing else.
proc ::reader::parse {output counts {source "model output"}} {
    set reads [lrepeat [llength $counts] {}]
    set finished 0
    set number 0
    foreach line [split $output \n] {
        incr number
        if {$line eq ""} {
            continue
        }
        if {$finished} {
            error "model reader: $source:$number: line after the \$finish note: '$line'"
        }
        if {[regexp {^vout (0|[1-9][0-9]*) (0|[1-9][0-9]*) (-?[0-9]+\.[0-9]+)$} $line -> column row value]} {
            if {$column >= [llength $counts]} {
                error "model reader: $source:$number: column $column was not simulated: '$line'"
            }
            set done [llength [lindex $reads $column]]
            if {$row != $done || $row >= [lindex $counts $column]} {
                error "model reader: $source:$number: column $column row $row out of order (expected row $done of [lindex $counts $column]): '$line'"
            }
            lset reads $column end+1 $value
            continue
        }
        if {[regexp {^\S+:[0-9]+: \$finish called at [0-9]+ } $line]} {
            set finished 1
            continue
        }
        error "model reader: $source:$number: unexpected line '$line'"
    }
    if {!$finished} {
        error "model reader: $source: no \$finish note, the run did not end"
    }
    set column 0
    foreach list $reads count $counts {
        if {[llength $list] != $count} {
            error "model reader: $source: column $column printed [llength $list] reads for $count rows"
        }
        incr column
    }
    return $reads
}

# Model runs

# Runs each command with its output into its log, all at once, and returns the commands'
# failures as {log message} pairs. The pipes are opened for writing so that the output goes
# to the log alone and no command waits on a full pipe.
proc ::reader::parallel {commands} {
    set channels {}
    try {
        foreach {command log} $commands {
            lappend channels [open |[concat $command [list >$log 2>@1]] w] $log
        }
    } on error {message} {
        foreach {channel log} $channels {
            catch {close $channel}
        }
        error "model reader: cannot start [lindex $command 0]: $message"
    }
    set failures {}
    foreach {channel log} $channels {
        if {[catch {close $channel} message options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] eq "CHILDSTATUS"} {
                set message "exit status [lindex $code 2]"
            }
            lappend failures $log $message
        }
    }
    return $failures
}

proc ::reader::tail {path {count 10}} {
    if {[catch {open $path r} handle]} {
        return "(no log)"
    }
    set lines [split [string trimright [read $handle]] \n]
    close $handle
    join [lrange $lines end-[expr {$count - 1}] end] \n
}

# Simulates the rows of every column and returns VOUT in mV for each row, a list for each
# column. Columns are split into jobs of consecutive columns, each its own Icarus run.
proc ::reader::simulate {folder columns rows args} {
    variable sources
    set options [dict merge {-vdd 1.80 -jobs 1} $args]
    dict for {name value} $options {
        if {$name ni {-vdd -jobs}} {
            error "model reader: unknown option $name"
        }
    }
    set vdd [dict get $options -vdd]
    set jobs [dict get $options -jobs]
    if {![finite $vdd] || $vdd <= 0.0} {
        error "model reader: VDD '$vdd' is not a positive number"
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "model reader: jobs '$jobs' is not a positive integer"
    }
    if {[llength $columns] == 0 || [llength $columns] != [llength $rows]} {
        error "model reader: [llength $columns] columns with [llength $rows] lists of rows"
    }

    # Testbench files of each job
    set size [expr {([llength $columns] + $jobs - 1) / $jobs}]
    set groups {}
    for {set first 0} {$first < [llength $columns]} {incr first $size} {
        set last [expr {$first + $size - 1}]
        set dir [file join $folder job_[llength $groups]]
        file mkdir $dir
        set group_rows [lrange $rows $first $last]
        set counts [lmap list $group_rows {llength $list}]
        set handle [open [file join $dir columns.svh] w]
        puts -nonewline $handle [columns_text [lrange $columns $first $last]]
        close $handle
        set handle [open [file join $dir rows.txt] w]
        puts -nonewline $handle [rows_text $group_rows]
        close $handle
        lappend groups [dict create dir $dir counts $counts]
    }

    # Compile
    set commands {}
    foreach group $groups {
        set dir [dict get $group dir]
        set counts [dict get $group counts]
        lappend commands [list iverilog -g2012 -DROWS=[tcl::mathfunc::max {*}$counts] -DCOLUMNS=[llength $counts] \
            -I$dir -o [file join $dir model.vvp] {*}$sources] [file join $dir compile.log]
    }
    foreach {log message} [parallel $commands] {
        error "model reader: iverilog failed ($message), $log:\n[tail $log]"
    }

    # Run
    set commands {}
    foreach group $groups {
        set dir [dict get $group dir]
        lappend commands [list vvp -n [file join $dir model.vvp] +rows=[file join $dir rows.txt] \
            +vdd=[format %.6f $vdd]] [file join $dir output.txt]
    }
    foreach {log message} [parallel $commands] {
        error "model reader: vvp failed ($message), $log:\n[tail $log]"
    }

    set reads {}
    foreach group $groups {
        set path [file join [dict get $group dir] output.txt]
        set handle [open $path r]
        set output [read $handle]
        close $handle
        lappend reads {*}[parse $output [dict get $group counts] $path]
        file delete [file join [dict get $group dir] model.vvp]
    }
    return $reads
}

# Lockstep trim

# The reader that each column's ::trim::run is given: it hands the requests to the driver
# and returns the readings the driver resumes it with.
proc ::reader::ask {requests} {
    if {[info coroutine] eq ""} {
        error "model reader: ::reader::ask is only called from a column's coroutine"
    }
    yield [list read $requests]
}

proc ::reader::trim_column {} {
    if {[catch {::trim::run ::reader::ask} result options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "TRIM"} {
            return [list refused [lindex $code 1] $result]
        }
        return -options $options $result
    }
    return [list trimmed $result]
}

# Trims every column with the production procedure and returns, for each column, either
# {trimmed RESULT} with the procedure's result dict or {refused KIND MESSAGE}. Each column
# runs ::trim::run in its own coroutine, and every round simulates the requests of every
# waiting column in one model run. Each run draws the columns' SEED afresh from -seed, so
# that no two runs repeat their read noise. An error anywhere but a refusal ends the trim.
proc ::reader::trim {folder columns args} {
    variable coroutines
    set options [dict merge [dict create -vdd 1.80 -jobs 1 -seed 1 -simulate ::reader::simulate -log ""] $args]
    dict for {name value} $options {
        if {$name ni {-vdd -jobs -seed -simulate -log}} {
            error "model reader: unknown option $name"
        }
    }
    set vdd [dict get $options -vdd]
    set jobs [dict get $options -jobs]
    set seed [dict get $options -seed]
    set simulate [dict get $options -simulate]
    set log [dict get $options -log]
    if {[info commands ::trim::run] eq ""} {
        error "model reader: the trim procedure (::trim::run) is not loaded"
    }

    set names [dict create]
    set waiting [dict create]
    set results [dict create]
    try {
        for {set index 0} {$index < [llength $columns]} {incr index} {
            set name ::reader::column_[incr coroutines]
            dict set names $index $name
            take $index [coroutine $name ::reader::trim_column] waiting results
        }

        set run 0
        while {[dict size $waiting] > 0} {
            incr run
            set indices [dict keys $waiting]
            set batch_columns {}
            set batch_rows {}
            foreach index $indices {
                lappend batch_columns [dict replace [lindex $columns $index] SEED [seed $seed $index $run]]
                lappend batch_rows [lmap request [dict get $waiting $index] {
                    list [dict get $request ofs] [dict get $request gain] [dict get $request test] 0.0 0.0
                }]
            }
            set rows [tcl::mathfunc::max {*}[lmap list $batch_rows {llength $list}]]
            set start [clock milliseconds]
            set reads [{*}$simulate [file join $folder run_$run] $batch_columns $batch_rows -vdd $vdd -jobs $jobs]
            if {$log ne ""} {
                puts $log [format "model run %d: %d columns, up to %d rows, %.1f s" $run [llength $indices] $rows \
                    [expr {([clock milliseconds] - $start) / 1000.0}]]
                flush $log
            }
            if {[llength $reads] != [llength $indices]} {
                error "model reader: run $run returned reads of [llength $reads] columns for [llength $indices]"
            }

            set requested $waiting
            set waiting [dict create]
            foreach index $indices values $reads {
                set count [llength [dict get $requested $index]]
                if {[llength $values] != $count} {
                    error "model reader: run $run returned [llength $values] reads for column $index's $count requests"
                }
                set readings [lmap value $values {list $value $vdd}]
                take $index [[dict get $names $index] $readings] waiting results
            }
        }
    } finally {
        foreach name [dict values $names] {
            if {[info commands $name] ne ""} {
                rename $name ""
            }
        }
    }
    lmap index [lsort -integer [dict keys $results]] {dict get $results $index}
}

# What a column's coroutine gave back: its next requests, or its end
proc ::reader::take {index state waitingVar resultsVar} {
    upvar 1 $waitingVar waiting $resultsVar results
    switch -- [lindex $state 0] {
        read {
            set requests [lindex $state 1]
            if {[llength $requests] == 0} {
                error "model reader: column $index asked for no reads"
            }
            dict set waiting $index $requests
        }
        trimmed - refused {
            dict set results $index $state
        }
        default {
            error "model reader: column $index gave '[string range $state 0 80]'"
        }
    }
}
