# Real-number model on known columns, through the model bench's own runner

source [file join $::root model bench.tcl]

# An ideal column: 40 fF at every gain code but GAIN 7 (50 fF), a 20 fF test capacitor and a
# DAC of 0.08 fC a unit at 1.80 V, so that a code is worth 2 mV of VOUT on each side.
proc known_parameters {args} {
    set unit [expr {0.08e-15 / 1.80}]
    set parameters [dict create CF0 40e-15 CF1 40e-15 CF2 40e-15 CF3 40e-15 CF4 40e-15 \
        CF5 40e-15 CF6 40e-15 CF7 50e-15 C_TEST 20e-15 C_LINE 1.0e-12 C_INPUT 0.1e-12 \
        A0 1e12 TAU 200e-9 NOISE 0.0 OFFSET 0.0]
    for {set bit 0} {$bit < 5} {incr bit} {
        dict set parameters DAC_SS$bit [expr {$unit * (1 << $bit)}]
        dict set parameters DAC_DD$bit [expr {$unit * (1 << $bit)}]
        dict set parameters DAC_SD$bit 0.0
        dict set parameters DAC_DS$bit 0.0
    }
    dict merge $parameters $args
}

proc model_reads {rows noise args} {
    model_reads_with {} $rows $noise {*}$args
}

proc model_reads_with {plusargs rows noise args} {
    set folder [file join [::tcltest::temporaryDirectory] model-[incr ::model_runs]]
    file mkdir $folder
    set parameters [known_parameters {*}$args]
    set sources [dict map {name value} $parameters {string cat "known"}]
    set ::env(SIGNOFF_CORNER) test
    ::model::parameter_file [file join $folder model_params.svh] $parameters $sources {}
    lmap value [::model::run [file join $folder run] $rows $noise 1.80 $plusargs] {format %.3f $value}
}
set ::model_runs 0

test column-dark-and-light "dark, 20 fC and 40 fC reads of an ideal column" -body {
    model_reads {{16 4 0 0 0} {16 4 0 20 0} {16 4 0 40 0} {16 4 0 0 20}} 0
} -result {2.000 502.000 1002.000 -498.000}

test column-test-charge "the test capacitor adds 20 fF x VDD, the sign of light" -body {
    model_reads {{16 4 0 0 0} {16 4 1 0 0}} 0
} -result {2.000 902.000}

test column-dac-ends "OFS 0, 15, 16 and 31 read -62, -2, +2 and +62 mV" -body {
    model_reads {{0 4 0 0 0} {15 4 0 0 0} {16 4 0 0 0} {31 4 0 0 0}} 0
} -result {-62.000 -2.000 2.000 62.000}

test column-gain-code "GAIN 7 takes its own feedback capacitance, 50 fF" -body {
    model_reads {{16 7 0 20 0} {16 4 0 20 0}} 0
} -result {401.600 502.000}

test column-dac-coupling "a side's plates put charge on the other input through DAC_SD" -body {
    # 0.008 fC a unit at 1.80 V from side S into IN_D, a tenth of the direct charge
    set cross [expr {0.008e-15 / 1.80}]
    model_reads {{31 4 0 0 0}} 0 DAC_SD0 $cross DAC_SD1 [expr {2 * $cross}] \
        DAC_SD2 [expr {4 * $cross}] DAC_SD3 [expr {8 * $cross}] DAC_SD4 [expr {16 * $cross}]
} -result {55.800}

test column-loop-gain "A0 of 1000 against 1.1 pF of input takes 2.7% off" -body {
    # 1 / (1 + 1.1 pF / (1000 x 40 fF)) = 0.973236
    model_reads {{16 4 0 20 0}} 0 A0 1000.0
} -result {488.564}

test column-offset "the offset adds to every read" -body {
    model_reads {{16 4 0 0 0} {16 4 0 20 0}} 0 OFFSET 3e-3
} -result {5.000 505.000}

test column-settling "with a time constant of 3 us the signal sample takes 63% of the step" -body {
    set read [lindex [model_reads {{16 4 0 0 0} {16 4 0 20 0}} 0 TAU 3e-6] 1]
    expr {$read > 300.0 && $read < 335.0 ? "settling" : $read}
} -result settling

test column-noise "read noise of 1 mV rms over 200 seeded dark rows" -body {
    set reads [model_reads [lrepeat 200 {16 4 0 0 0}] 1 NOISE 1e-3]
    set mean [expr {[::tcl::mathop::+ {*}$reads] / 200.0}]
    set square 0.0
    foreach value $reads {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    set rms [expr {sqrt($square / 199.0)}]
    list [expr {abs($mean - 2.0) < 0.2}] [expr {$rms > 0.85 && $rms < 1.15}]
} -result {1 1}

test column-noise-off "the same rows without noise all read 2 mV" -body {
    lsort -unique [model_reads [lrepeat 20 {16 4 0 0 0}] 0 NOISE 1e-3]
} -result {2.000}

test column-parasitic-both "1 nA into both lines between the samples is common mode and moves nothing" -body {
    model_reads_with {+parasitic_row=1 +parasitic_s_na=1 +parasitic_d_na=1} {{16 4 0 0 0} {16 4 0 0 0}} 0 TAU 1e-9
} -result {2.000 2.000}

test column-parasitic-one-sided "1 nA into LINE_S alone for 3.1 us takes 3.1 fC, -77.5 mV on 40 fF" -body {
    model_reads_with {+parasitic_row=1 +parasitic_s_na=1} {{16 4 0 0 0} {16 4 0 0 0}} 0 TAU 1e-9
} -result {2.000 -75.500}

