# Double-sampling weighting and pixel term of the noise bench's post script

source [file join $::root benches ds_noise.tcl]

# One-pole spectrum of a resistor on a capacitor, tabulated from 10 Hz to 10 GHz
proc rc_table {path resistance capacitance} {
    set handle [open $path w]
    puts $handle "frequency onoise_spectrum"
    set kt [expr {1.380649e-23 * 300.15}]
    for {set i 0} {$i <= 180} {incr i} {
        set f [expr {10.0 ** (1.0 + $i / 20.0)}]
        set square [expr {4.0 * $kt * $resistance / (1.0 + (2.0 * 3.14159265358979 * $f * $resistance * $capacitance) ** 2)}]
        puts $handle [format "%.8e %.8e" $f [expr {sqrt($square)}]]
    }
    close $handle
}

# Difference of two samples T apart of that process: 2 kT/C (1 - exp(-T/RC))
proc rc_expected {resistance capacitance interval} {
    set kt [expr {1.380649e-23 * 300.15}]
    expr {2.0 * $kt / $capacitance * (1.0 - exp(-$interval / ($resistance * $capacitance)))}
}

proc rc_ratio {resistance capacitance interval} {
    set path [makeFile {} rc_table.txt]
    rc_table $path $resistance $capacitance
    lassign [::dsnoise::read_table $path] names rows
    set frequencies [::dsnoise::column $names $rows frequency]
    set densities [::dsnoise::column $names $rows onoise_spectrum]
    set square [::dsnoise::weighted_square $frequencies $densities [::dsnoise::plan $frequencies $interval]]
    expr {$square / [rc_expected $resistance $capacitance $interval]}
}

test dsnoise-rc-middle "time constant near the sample interval" -body {
    expr {abs([rc_ratio 1e6 1e-12 3.1e-6] - 1.0) < 0.01}
} -result 1

test dsnoise-rc-slow "time constant far above the interval, the f^2 part of the weight" -body {
    expr {abs([rc_ratio 1e8 1e-12 3.1e-6] - 1.0) < 0.01}
} -result 1

test dsnoise-rc-fast "time constant far below the interval, the tail at weight 2" -body {
    expr {abs([rc_ratio 1e4 1e-12 3.1e-6] - 1.0) < 0.01}
} -result 1

test dsnoise-rc-interval "a wrong interval is seen" -body {
    set path [makeFile {} rc_table.txt]
    rc_table $path 1e6 1e-12
    lassign [::dsnoise::read_table $path] names rows
    set frequencies [::dsnoise::column $names $rows frequency]
    set densities [::dsnoise::column $names $rows onoise_spectrum]
    set square [::dsnoise::weighted_square $frequencies $densities [::dsnoise::plan $frequencies 1.55e-6]]
    expr {abs($square / [rc_expected 1e6 1e-12 3.1e-6] - 1.0) > 0.1}
} -result 1

test dsnoise-pixel "pixel reset term of two 50 fF pixels at 27 C and 25 mV/fC" -body {
    format %.3f [expr {sqrt([::dsnoise::pixel_square 27 50e-15 2.5e13]) * 1e3}]
} -result 0.509

test dsnoise-pixel-hot "the term grows with temperature" -body {
    expr {[::dsnoise::pixel_square 85 50e-15 2.5e13] > [::dsnoise::pixel_square 27 50e-15 2.5e13]}
} -result 1

test dsnoise-devices "device totals, not their generators" -body {
    ::dsnoise::device_vectors {frequency onoise_spectrum onoise.m.xh.xcol.xota.xm1.msky130_fd_pr__nfet_01v8
        onoise.m.xh.xcol.xota.xm1.msky130_fd_pr__nfet_01v8.id onoise.m.xh.xcol.xota.xm1.msky130_fd_pr__nfet_01v8.1overf
        onoise_r1 onoise_r1_thermal}
} -result {onoise.m.xh.xcol.xota.xm1.msky130_fd_pr__nfet_01v8 onoise_r1}

test dsnoise-label "short device label" -body {
    ::dsnoise::device_label onoise.m.xh.xcol.xota.xmn1.msky130_fd_pr__nfet_01v8
} -result xota_xmn1

# Input faults
test dsnoise-missing "a missing table fails" -body {
    ::dsnoise::read_table /nonexistent/noise.txt
} -returnCodes error -match glob -result "*missing*"

test dsnoise-garbled "a garbled number fails" -body {
    set path [makeFile "frequency onoise_spectrum\n10 1e-9\n20 abc\n30 1e-9" garbled.txt]
    ::dsnoise::read_table $path
} -returnCodes error -match glob -result "*not a finite number*"

test dsnoise-short-row "a short row fails" -body {
    set path [makeFile "frequency onoise_spectrum\n10 1e-9\n20\n30 1e-9" short.txt]
    ::dsnoise::read_table $path
} -returnCodes error -match glob -result "*fields*"

test dsnoise-header "a table without its header fails" -body {
    set path [makeFile "10 1e-9\n20 1e-9\n30 1e-9" header.txt]
    ::dsnoise::read_table $path
} -returnCodes error -match glob -result "*header*"

test dsnoise-order "falling frequencies fail" -body {
    set path [makeFile "frequency onoise_spectrum\n10 1e-9\n30 1e-9\n20 1e-9" order.txt]
    ::dsnoise::read_table $path
} -returnCodes error -match glob -result "*do not rise*"

test dsnoise-gain-missing "a missing charge gain fails" -body {
    ::dsnoise::read_gain /nonexistent/gain.txt
} -returnCodes error -match glob -result "*missing*"

test dsnoise-gain-garbled "a garbled charge gain fails" -body {
    ::dsnoise::read_gain [makeFile "0 nan" gain.txt]
} -returnCodes error -match glob -result "*no positive gain*"
