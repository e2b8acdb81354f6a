# Data of the datasheet curves from the inl and noise runs

source [file join $::root doc figures curves.tcl]
set ::figure_cases [file join $::root tests cases figures]

proc figure_case {name} {
    file join $::figure_cases $name
}

# A copy of a case with one line changed, or dropped when the new line is empty
proc figure_edited {name pattern line} {
    set handle [open [figure_case $name] r]
    set lines [split [string trimright [read $handle] "\n"] "\n"]
    close $handle
    set index [lsearch -regexp $lines $pattern]
    if {$index < 0} {
        error "case $name has no line matching $pattern"
    }
    if {$line eq ""} {
        set lines [lreplace $lines $index $index]
    } else {
        set lines [lreplace $lines $index $index $line]
    }
    ::tcltest::makeFile [join $lines "\n"] edited_$name
}

# Reads 25 mV/fC plus a bow of 1e-4 V times 7 1 -3 -5 -5 -3 1 7, which is orthogonal to
# the line, so the fit is 25 mV/fC through zero and the INL is the bow itself.
test figures-transfer-inl "INL of each point against the best-fit line" -body {
    lassign [::curves::transfer [figure_case inl_run.log]] rows
    lmap row $rows {format %.4f [lindex $row 3]}
} -result {0.0700 0.0100 -0.0300 -0.0500 -0.0500 -0.0300 0.0100 0.0700}

test figures-transfer-fit "charges, fit and slope" -body {
    lassign [::curves::transfer [figure_case inl_run.log]] rows slope inl
    list [lmap row $rows {format %.3f [lindex $row 0]}] [format %.5f [lindex $rows end 2]] \
        [format %.3f $slope] $inl
} -result {{0.000 5.714 11.429 17.143 22.857 28.571 34.286 40.000} 1.00000 25.000 0.07}

test figures-transfer-missing "a missing run log fails" -body {
    ::curves::transfer [figure_case no_such_run.log]
} -returnCodes error -match glob -result "run log * is missing"

test figures-transfer-garbled "a garbled read fails" -body {
    ::curves::transfer [figure_edited inl_run.log {^y3 } "y3                  =  4.28O714e-01"]
} -returnCodes error -match glob -result "*y3 = '4.28O714e-01' is not a finite number"

test figures-transfer-short "a log without every read fails" -body {
    ::curves::transfer [figure_edited inl_run.log {^y6 } ""]
} -returnCodes error -match glob -result "run log * has no y6"

test figures-transfer-printed "reads that do not give the bench's own INL fail" -body {
    ::curves::transfer [figure_edited inl_run.log {^inl_pct} "inl_pct = 0.09"]
} -returnCodes error -match glob -result "*worst INL of the reads is 0.07000%, the bench printed 0.09%"

# 10 nV/rtHz flat from 10 Hz to 1 GHz: weight 2 on average over 1 GHz gives
# 10 nV x sqrt(2e9) = 0.44721 mV rms.
test figures-noise-total "a flat spectrum against the run's amplifier figure" -body {
    lassign [::curves::noise [figure_case flat_spectrum.txt] [figure_case flat_post.log]] \
        spectrum weighted tail total amplifier pixel
    list [llength $spectrum] $total $amplifier $pixel
} -result {17 0.64993 0.44721 0.4716}

test figures-noise-weight "weighted density of a flat spectrum, on the grid and above it" -body {
    lassign [::curves::noise [figure_case flat_spectrum.txt] [figure_case flat_post.log]] \
        spectrum weighted tail
    set peak 0.0
    set worst 0.0
    foreach row $weighted {
        lassign $row f v weight density
        set peak [expr {max($peak, $weight)}]
        set expected [expr {1e-8 * 2.0 * abs(sin(3.14159265358979 * $f * 3.1e-6))}]
        set worst [expr {max($worst, abs($density - $expected))}]
    }
    list [expr {$peak > 3.99 && $peak <= 4.0}] [expr {$worst < 1e-15}] \
        [format %.4g [lindex $weighted end 0]] [lmap row $tail {format %.4g [lindex $row 0]}] \
        [lsort -unique [lmap row $tail {format %.4g [lindex $row 3]}]]
} -result {1 1 1.29e+07 {3.162e+07 1e+08 3.162e+08 1e+09} 1.414e-08}

test figures-noise-amplifier "a table that does not give the run's amplifier figure fails" -body {
    ::curves::noise [figure_case flat_spectrum.txt] \
        [figure_edited flat_post.log {^amplifier} "amplifier_rms_mv = 0.45"]
} -returnCodes error -match glob -result "noise table * gives 0.44721 mV rms, its run printed amplifier_rms_mv = 0.45"

test figures-noise-missing "a missing noise table fails" -body {
    ::curves::noise [figure_case no_such_spectrum.txt] [figure_case flat_post.log]
} -returnCodes error -match glob -result "noise table * is missing"

test figures-noise-garbled "a garbled density fails" -body {
    ::curves::noise [figure_edited flat_spectrum.txt {^1.0000000000e\+05} "1.0000000000e+05 1.0e-08x"] \
        [figure_case flat_post.log]
} -returnCodes error -match glob -result "*'1.0e-08x' is not a finite number"

test figures-noise-short "a table of two lines fails" -body {
    set path [::tcltest::makeFile "frequency onoise_spectrum\n10 1e-8" short_spectrum.txt]
    ::curves::noise $path [figure_case flat_post.log]
} -returnCodes error -match glob -result "noise table * has 2 lines, too few"

test figures-noise-no-total "a run log without out_rms_mv fails" -body {
    ::curves::noise [figure_case flat_spectrum.txt] [figure_edited flat_post.log {^out_rms} ""]
} -returnCodes error -match glob -result "run log * has no out_rms_mv"

# The script on a folder laid out as two signoff runs
proc figure_runs {} {
    set folder [file join [::tcltest::temporaryDirectory] figure_runs]
    file delete -force $folder
    file mkdir [file join $folder inl spec inl tt] [file join $folder noise spec noise tt]
    file copy [figure_case inl_run.log] [file join $folder inl spec inl tt run.log]
    file copy [figure_case flat_spectrum.txt] [file join $folder noise spec noise tt noise_spectrum.txt]
    file copy [figure_case flat_post.log] [file join $folder noise spec noise tt post.log]
    return $folder
}

proc figure_lines {path} {
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    return $lines
}

test figures-script "the script writes the data and figure files" -body {
    set folder [figure_runs]
    exec [info nameofexecutable] [file join $::root doc figures curves.tcl] $folder
    list [llength [figure_lines [file join $folder transfer.dat]]] \
        [figure_lines [file join $folder transfer.txt]] \
        [llength [figure_lines [file join $folder noise_spectrum.dat]]] \
        [figure_lines [file join $folder noise.txt]]
} -cleanup {
    file delete -force $folder
} -result {9 {{slope_mv_per_fc = 25} {inl_pct = 0.07}} 18 {{out_rms_mv = 0.64993} {amplifier_rms_mv = 0.44721} {pixel_reset_mv = 0.4716}}}

test figures-script-fails "the script exits non-zero without its runs" -body {
    set folder [figure_runs]
    file delete [file join $folder noise spec noise tt post.log]
    list [catch {exec [info nameofexecutable] [file join $::root doc figures curves.tcl] $folder} message] \
        [string match "curves: run log * is missing" $message]
} -cleanup {
    file delete -force $folder
} -result {1 1}
