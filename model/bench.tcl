#!/usr/bin/env tclsh
# Model command bench: block simulations give the model its parameters, then model and transistors read 20 fC.

namespace eval ::model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

    # rows of the comparison read: two dark rows, then 20 fC on the signal line, codes at power-up
    variable read_rows {{16 4 0 0.0 0.0} {16 4 0 0.0 0.0} {16 4 0 20.0 0.0}}
    variable noise_rows 200
}

source [file join $::model::root benches ds_noise.tcl]

proc ::model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}

proc ::model::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc ::model::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Decks

# A deck of the project with the corner's header and the configuration's cells in front. The
# netlist holds every block, extracted where drawn, so the deck's own schematic includes go, and
# its other includes are made absolute because ngspice runs in the run folder.
proc ::model::assemble {deck header netlist} {
    variable root
    set lines [split [read_file [file join $root $deck]] \n]
    set body [list "[lindex $lines 0]" ".include $header" ".include $netlist"]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\s*\.include\s+(\S+)\s*$} $line -> path]} {
            if {$path eq "benches/fixtures/blocks.sp"} {
                continue
            }
            if {[string match spice/*.sp $path] && $path ne "spice/column.sp"} {
                continue
            }
            set line ".include [file join $root $path]"
        }
        lappend body $line
    }
    join $body \n
}

# Runs one deck in its own folder and returns its log
proc ::model::simulate {folder name text} {
    variable spiceinit
    file mkdir $folder
    write_file [file join $folder $name.sp] $text
    write_file [file join $folder .spiceinit] $spiceinit
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp >& $name.log} message]
    cd $here
    set log [read_file [file join $folder $name.log]]
    if {$failed} {
        error "ngspice failed on [file join $folder $name.sp]: $message"
    }
    if {[regexp -line {^.*(Error|error:).*$} $log line]} {
        error "[file join $folder $name.log]: $line"
    }
    return $log
}

# name = value for each name asked for, each printed once and finite
proc ::model::figures {log names source} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && $name in $names} {
            if {[dict exists $values $name]} {
                error "$source: $name is printed twice"
            }
            dict set values $name $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$source: $name is missing"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
            error "$source: $name is not a number: '$value'"
        }
    }
    return $values
}

# Block simulations

proc ::model::blocks {dir header netlist} {
    set parameters [dict create]

    set log [simulate [file join $dir cap_array] cap_array [assemble benches/model/cap_array.sp $header $netlist]]
    set names {ctest cin}
    for {set code 0} {$code < 8} {incr code} {
        lappend names cf_$code
    }
    set cap [figures $log $names "cap_array block"]

    set log [simulate [file join $dir offset_dac] offset_dac [assemble benches/model/offset_dac.sp $header $netlist]]
    set names {cin}
    for {set row 0} {$row < 13} {incr row} {
        lappend names row_s_$row row_d_$row
    }
    set dac [figures $log $names "offset_dac block"]

    set log [simulate [file join $dir ota] ota [assemble benches/model/ota.sp $header $netlist]]
    set ota [figures $log {a0 a0_db a0_low a0_high cin gm cout} "ota block"]

    set log [simulate [file join $dir line] line [assemble benches/model/line.sp $header $netlist]]
    set line [figures $log {cline} "line fixture"]

    # Noise, the noise bench's own deck and weighting
    set folder [file join $dir noise]
    simulate $folder noise [assemble benches/noise.sp $header $netlist]
    set lines [::dsnoise::report [file join $folder noise_spectrum.txt] [file join $folder noise_gain.txt] \
        [environment SIGNOFF_TEMP] 3.1e-6 50e-15]
    set noise [figures [join $lines \n] {out_rms_mv amplifier_rms_mv pixel_reset_mv} "noise bench method"]

    for {set code 0} {$code < 8} {incr code} {
        dict set parameters CF$code [dict get $cap cf_$code]
    }
    dict set parameters C_TEST [dict get $cap ctest]

    # Rows 1 to 5 of the DAC deck step one bit of side S each, rows 6 to 10 one of side D, and
    # rows 11 and 12 all of one side, which must match the sum of its bits on both inputs.
    set sum [dict create SS 0.0 SD 0.0 DD 0.0 DS 0.0]
    for {set bit 0} {$bit < 5} {incr bit} {
        foreach name {SS SD DD DS} row [list [expr {$bit + 1}] [expr {$bit + 1}] [expr {$bit + 6}] [expr {$bit + 6}]] \
                input {s d d s} {
            set weight [dict get $dac row_${input}_$row]
            dict set parameters DAC_$name$bit $weight
            dict set sum $name [expr {[dict get $sum $name] + $weight}]
        }
    }
    foreach name {SS SD DD DS} row {11 11 12 12} input {s d d s} {
        set all [dict get $dac row_${input}_$row]
        if {abs($all - [dict get $sum $name]) > 0.01 * abs($all) + 1e-19} {
            error "offset_dac block: the bits of $name add to [dict get $sum $name], all 31 give $all"
        }
    }

    dict set parameters C_LINE [dict get $line cline]
    dict set parameters C_INPUT [expr {[dict get $cap cin] + [dict get $dac cin] + [dict get $ota cin]}]
    dict set parameters A0 [dict get $ota a0]

    # The transfer settles as one pole: the OTA's transconductance against its own output
    # capacitance and the 1.5 pF hold cap it drives, over the feedback factor.
    set beta [expr {[dict get $parameters CF4] / ([dict get $parameters C_LINE] + [dict get $parameters C_INPUT])}]
    dict set parameters TAU [expr {([dict get $ota cout] + 1.5e-12) / ($beta * [dict get $ota gm])}]
    dict set parameters NOISE [expr {[dict get $noise out_rms_mv] * 1e-3}]
    dict set parameters OFFSET 0.0

    list $parameters [dict create cap $cap dac $dac ota $ota line $line noise $noise beta $beta]
}

# Model runs

proc ::model::parameter_file {path parameters sources notes} {
    set lines [list "// Model parameters at corner [environment SIGNOFF_CORNER], written by model/bench.tcl from the block simulations of this run."]
    dict for {name value} $parameters {
        lappend lines [format "// %-8s %s" $name [dict get $sources $name]]
    }
    foreach note $notes {
        lappend lines "// $note"
    }
    dict for {name value} $parameters {
        lappend lines [format "`define MODEL_%s %.9g" $name $value]
    }
    write_file $path "[join $lines \n]\n"
}

proc ::model::columns_file {path noise} {
    set overrides {}
    set names {CF0 CF1 CF2 CF3 CF4 CF5 CF6 CF7 C_TEST C_LINE C_INPUT A0 TAU OFFSET}
    foreach side {SS SD DD DS} {
        for {set bit 0} {$bit < 5} {incr bit} {
            lappend names DAC_$side$bit
        }
    }
    foreach name $names {
        lappend overrides ".$name\(`MODEL_$name\)"
    }
    lappend overrides [expr {$noise ? ".NOISE(`MODEL_NOISE)" : ".NOISE(0.0)"}] ".SEED(1)"
    set text "`include \"model_params.svh\"\n"
    append text "column #([join $overrides {, }]) column_0 (\n"
    append text "    .line_s(line_s\[0\]), .line_d(line_d\[0\]), .sig_s(sig_s\[0\]), .sig_d(sig_d\[0\]),\n"
    append text "    .rst_s(rst_s\[0\]), .rst_d(rst_d\[0\]), .ph_rst(ph_rst), .ph_amp(ph_amp), .ph_shr(ph_shr),\n"
    append text "    .ph_shs(ph_shs), .ph_inj(ph_inj), .test(test\[0\]), .ofs(ofs\[0\]), .gain(gain\[0\]),\n"
    append text "    .ibias(ibias), .vdd(vdd), .vss(vss));\n"
    write_file $path $text
}

# Runs the model over rows {ofs gain test charge_s_fc charge_d_fc} and returns VOUT of each in mV.
# The plusargs go to the testbench, for example a parasitic current.
proc ::model::run {folder rows noise vdd {plusargs {}}} {
    variable root
    file mkdir $folder
    columns_file [file join $folder columns.svh] $noise
    set lines {}
    set index 0
    foreach row $rows {
        lappend lines "0 $index [join $row { }]"
        incr index
    }
    write_file [file join $folder rows.txt] "[join $lines \n]\n"
    set binary [file join $folder model.vvp]
    if {[catch {exec iverilog -g2012 -DROWS=[llength $rows] -DCOLUMNS=1 -I$folder -I[file dirname $folder] -o $binary \
            [file join $root model column.sv] [file join $root model rows_tb.sv] 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {[catch {exec vvp -n $binary +rows=[file join $folder rows.txt] +vdd=$vdd {*}$plusargs} output]} {
        error "vvp failed: $output"
    }
    set reads {}
    foreach line [split $output \n] {
        if {[regexp {^vout 0 (\d+) (\S+)$} $line -> row value]} {
            if {$row != [llength $reads]} {
                error "model printed row $row out of order"
            }
            lappend reads $value
        }
    }
    if {[llength $reads] != [llength $rows]} {
        error "model printed [llength $reads] reads for [llength $rows] rows: $output"
    }
    return $reads
}

proc ::model::main {} {
    variable root
    variable read_rows
    variable noise_rows
    set dir [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set vdd [environment SIGNOFF_VDD]
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    file mkdir $dir

    lassign [blocks $dir $header $netlist] parameters measured
    set sources [dict create]
    for {set code 0} {$code < 8} {incr code} {
        dict set sources CF$code "cap_array alone, GAIN = $code, F"
    }
    dict set sources C_TEST "cap_array alone, test plate stepped VDD to VSS, F"
    for {set bit 0} {$bit < 5} {incr bit} {
        dict set sources DAC_SS$bit "offset_dac alone, bit $bit of side S into IN_S, C per V"
        dict set sources DAC_SD$bit "offset_dac alone, bit $bit of side S into IN_D, C per V"
        dict set sources DAC_DD$bit "offset_dac alone, bit $bit of side D into IN_D, C per V"
        dict set sources DAC_DS$bit "offset_dac alone, bit $bit of side D into IN_S, C per V"
    }
    dict set sources C_LINE "line fixture with its row selected, F"
    dict set sources C_INPUT "cap_array, offset_dac and ota inputs, each alone, F"
    dict set sources A0 "ota alone, over the full-scale output range"
    dict set sources TAU "ota alone (gm, output capacitance) with the 1.5 pF hold cap, s"
    dict set sources NOISE "noise bench's .noise and weighting, V rms"
    dict set sources OFFSET "none without mismatch, V"
    parameter_file [file join $dir model_params.svh] $parameters $sources \
        [list "NOISE is [dict get $measured noise amplifier_rms_mv] mV of amplifier and [dict get $measured noise pixel_reset_mv] mV of pixel reset noise in quadrature"]

    # transistor read of the same corner
    set log [simulate [file join $dir read] read [assemble benches/model/read.sp $header $netlist]]
    set transistor [figures $log {transistor_dark_mv transistor_read_mv} "transistor read"]

    # model read, without noise because the transient has none
    set reads [run [file join $dir model_read] $read_rows 0 $vdd]
    set model_dark [lindex $reads 1]
    set model_read [lindex $reads 2]

    # Parasitic current between the samples: the parasitic bench's rows on transistors, and
    # the same dark rows through the model with 1 nA into both lines, then into LINE_S only
    set log [simulate [file join $dir parasitic] parasitic [assemble benches/parasitic.sp $header $netlist]]
    set parasitic [figures $log {shift_mv one_sided_mv} "transistor parasitic read"]
    set dark_rows [lrepeat 3 {16 4 0 0.0 0.0}]
    set both [run [file join $dir model_parasitic_both] $dark_rows 0 $vdd \
        {+parasitic_row=2 +parasitic_s_na=1 +parasitic_d_na=1}]
    set one [run [file join $dir model_parasitic_one] $dark_rows 0 $vdd \
        {+parasitic_row=2 +parasitic_s_na=1 +parasitic_d_na=0}]
    set model_shift [expr {[lindex $both 2] - [lindex $both 1]}]
    set model_one_sided [expr {[lindex $one 2] - [lindex $one 1]}]

    # the model's own noise over dark rows, against its parameter
    set rows [lrepeat $noise_rows {16 4 0 0.0 0.0}]
    set reads [run [file join $dir model_noise] $rows 1 $vdd]
    set mean 0.0
    foreach value $reads {
        set mean [expr {$mean + $value / $noise_rows}]
    }
    set square 0.0
    foreach value $reads {
        set square [expr {$square + ($value - $mean) ** 2 / ($noise_rows - 1)}]
    }

    set lines {}
    lappend lines [format "error_mv = %.4f" [expr {$model_read - [dict get $transistor transistor_read_mv]}]]
    lappend lines [format "dark_error_mv = %.4f" [expr {$model_dark - [dict get $transistor transistor_dark_mv]}]]
    lappend lines [format "model_read_mv = %.4f" $model_read]
    lappend lines [format "transistor_read_mv = %.4f" [dict get $transistor transistor_read_mv]]
    lappend lines [format "model_dark_mv = %.4f" $model_dark]
    lappend lines [format "transistor_dark_mv = %.4f" [dict get $transistor transistor_dark_mv]]
    lappend lines [format "parasitic_model_mv = %.4f" $model_shift]
    lappend lines [format "parasitic_transistor_mv = %.4f" [dict get $parasitic shift_mv]]
    lappend lines [format "one_sided_model_mv = %.4f" $model_one_sided]
    lappend lines [format "one_sided_transistor_mv = %.4f" [dict get $parasitic one_sided_mv]]
    lappend lines [format "one_sided_error_mv = %.4f" [expr {$model_one_sided - [dict get $parasitic one_sided_mv]}]]
    lappend lines [format "model_noise_mv = %.4f" [expr {sqrt($square)}]]
    lappend lines [format "noise_parameter_mv = %.4f" [expr {[dict get $parameters NOISE] * 1e3}]]
    lappend lines [format "noise_amplifier_mv = %.4f" [dict get $measured noise amplifier_rms_mv]]
    lappend lines [format "noise_pixel_mv = %.4f" [dict get $measured noise pixel_reset_mv]]
    foreach code {0 4 7} {
        lappend lines [format "cf${code}_ff = %.4f" [expr {[dict get $parameters CF$code] * 1e15}]]
    }
    lappend lines [format "ctest_ff = %.4f" [expr {[dict get $parameters C_TEST] * 1e15}]]
    # mean step per code: OFS 0 to 31 moves all of side S in and all of side D out
    set dac 0.0
    for {set bit 0} {$bit < 5} {incr bit} {
        foreach name {SS DD} {
            set dac [expr {$dac + [dict get $parameters DAC_$name$bit]}]
        }
        foreach name {SD DS} {
            set dac [expr {$dac - [dict get $parameters DAC_$name$bit]}]
        }
    }
    set beta [dict get $measured beta]
    set loop [expr {1.0 / (1.0 + 1.0 / ([dict get $parameters A0] * $beta))}]
    lappend lines [format "dac_step_mv = %.4f" [expr {$dac / 31.0 * $vdd / [dict get $parameters CF4] * $loop * 1e3}]]
    lappend lines [format "c_line_pf = %.4f" [expr {[dict get $parameters C_LINE] * 1e12}]]
    lappend lines [format "c_input_pf = %.4f" [expr {[dict get $parameters C_INPUT] * 1e12}]]
    lappend lines [format "a0_db = %.3f" [dict get $measured ota a0_db]]
    lappend lines [format "beta = %.5f" $beta]
    lappend lines [format "tau_ns = %.2f" [expr {[dict get $parameters TAU] * 1e9}]]
    puts [join $lines \n]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {::model::main} message]} {
        puts stderr "model bench: $message"
        exit 1
    }
}
