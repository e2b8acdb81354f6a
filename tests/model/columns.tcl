# Model columns of round parameters for the model tests

source [file join $::root model reader.tcl]

# Round parameters: Cf 40 fF at GAIN 4 and the design's code gains, each DAC bit w x 2^k on
# its own input only
set model_unit 0.46e-16
set model_column [dict create C_TEST 20e-15 C_LINE 1.0e-12 C_INPUT 0.7e-12 A0 25000.0 TAU 250e-9 \
    NOISE 0.0 OFFSET 0.0 SEED 1 TICK 20]
for {set code 0} {$code < 8} {incr code} {
    dict set model_column CF$code [expr {40e-15 * (1.0 + [lindex $::trim::code_gain_pct 4] / 100.0)
        / (1.0 + [lindex $::trim::code_gain_pct $code] / 100.0)}]
}
for {set bit 0} {$bit < 5} {incr bit} {
    dict set model_column DAC_SS$bit [expr {$model_unit * 2 ** $bit}]
    dict set model_column DAC_DD$bit [expr {$model_unit * 2 ** $bit}]
    dict set model_column DAC_SD$bit 0.0
    dict set model_column DAC_DS$bit 0.0
}

# VOUT in mV by the model's transfer, worked out here
proc model_expected {column ofs gain test charge_s charge_d vdd} {
    set cf [dict get $column CF$gain]
    set loop [expr {1.0 / (1.0 + ([dict get $column C_LINE] + [dict get $column C_INPUT]) / ([dict get $column A0] * $cf))}]
    set dac 0.0
    for {set bit 0} {$bit < 5} {incr bit} {
        if {($ofs >> $bit) & 1} {
            set dac [expr {$dac + [dict get $column DAC_SS$bit] - [dict get $column DAC_SD$bit]}]
        } else {
            set dac [expr {$dac + [dict get $column DAC_DS$bit] - [dict get $column DAC_DD$bit]}]
        }
    }
    set charge [expr {($dac + $test * [dict get $column C_TEST]) * $vdd + ($charge_s - $charge_d) * 1e-15}]
    expr {1e3 * ($charge / $cf * $loop + [dict get $column OFFSET])}
}

proc model_folder {name} {
    file join [::tcltest::configure -tmpdir] model $name
}
