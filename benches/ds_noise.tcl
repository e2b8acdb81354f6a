# Double-sampled output noise from a .noise spectrum table, plus the pixel reset term.

namespace eval ::dsnoise {
    variable boltzmann 1.380649e-23
}

# Table: a header of vector names (the first is frequency), then rows of numbers.
proc ::dsnoise::read_table {path} {
    if {![file readable $path]} {
        error "noise table $path is missing"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 3} {
        error "noise table $path has [llength $lines] lines, too few"
    }
    set names [lindex $lines 0]
    if {[lindex $names 0] ne "frequency"} {
        error "noise table $path: header does not start with frequency"
    }
    set columns [llength $names]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $columns} {
            error "noise table $path line $number: [llength $line] fields, header has $columns"
        }
        foreach value $line {
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
                error "noise table $path line $number: '$value' is not a finite number"
            }
        }
        lappend rows $line
    }
    set previous -1.0
    foreach row $rows {
        set frequency [lindex $row 0]
        if {$frequency <= $previous} {
            error "noise table $path: frequencies do not rise at $frequency Hz"
        }
        set previous $frequency
    }
    return [list $names $rows]
}

# Interpolation plan for a fine grid: each point's frequency, table interval, share and weight.
# Below 40/T the weight 4 sin^2(pi f T) is applied point by point, on steps of 5% of f or
# 1/(40 T), whichever is smaller. Above, where it swings many times between table points,
# its mean of 2 is used on the table's own points.
proc ::dsnoise::plan {frequencies interval} {
    set pi 3.14159265358979
    set first [lindex $frequencies 0]
    set last [lindex $frequencies end]
    set corner [expr {min(40.0 / $interval, $last)}]
    set step [expr {1.0 / (40.0 * $interval)}]
    set count [llength $frequencies]
    set points {}
    set high 1
    for {set f $first} {$f <= $corner} {set f [expr {$f + min(0.05 * $f, $step)}]} {
        while {$high < $count - 1 && [lindex $frequencies $high] < $f} {
            incr high
        }
        set f0 [lindex $frequencies [expr {$high - 1}]]
        set f1 [lindex $frequencies $high]
        set share [expr {log($f / $f0) / log($f1 / $f0)}]
        lappend points [list $f [expr {$high - 1}] $share [expr {4.0 * sin($pi * $f * $interval) ** 2}]]
    }
    return $points
}

proc ::dsnoise::interpolate {densities low share} {
    set d0 [lindex $densities $low]
    set d1 [lindex $densities [expr {$low + 1}]]
    if {$d0 <= 0.0 || $d1 <= 0.0} {
        return [expr {$d0 + ($d1 - $d0) * $share}]
    }
    expr {exp(log($d0) + $share * log($d1 / $d0))}
}

# Mean square of x(t) - x(t - T) for a density v(f) in V/rtHz: the integral of v^2 4 sin^2(pi f T)
proc ::dsnoise::weighted_square {frequencies densities plan} {
    set total 0.0
    set previous {}
    foreach point $plan {
        lassign $point f low share weight
        set v [interpolate $densities $low $share]
        set value [expr {$v * $v * $weight}]
        if {$previous ne ""} {
            set total [expr {$total + 0.5 * ($value + $previous) * ($f - $f_previous)}]
        }
        set previous $value
        set f_previous $f
    }

    # tail above the corner at weight 2
    lassign [lindex $plan end] f0 low share
    set v0 [interpolate $densities $low $share]
    foreach f1 $frequencies v1 $densities {
        if {$f1 <= $f0} {
            continue
        }
        set total [expr {$total + ($v0 * $v0 + $v1 * $v1) * ($f1 - $f0)}]
        set f0 $f1
        set v0 $v1
    }
    return $total
}

# Frozen kT/C of the signal and dummy pixels, read through the column's charge gain
proc ::dsnoise::pixel_square {temperature_c capacitance gain_v_per_c} {
    variable boltzmann
    set kelvin [expr {$temperature_c + 273.15}]
    expr {2.0 * $boltzmann * $kelvin * $capacitance * $gain_v_per_c ** 2}
}

# Device name from an ngspice contribution vector: onoise.m.xh.xcol.xota.xm1.msky130_... -> xota_xm1
proc ::dsnoise::device_label {vector} {
    set name [regsub {^onoise[._]} $vector ""]
    set name [regsub {^m\.} $name ""]
    set name [regsub {\.m?sky130_fd_pr__.*$} $name ""]
    set name [regsub {^(xh\.)?xcol\.} $name ""]
    regsub -all {[^A-Za-z0-9]+} $name "_" name
    return [string trim $name "_"]
}
# Device totals: vectors that no other vector extends as a sub-generator
proc ::dsnoise::device_vectors {names} {
    set devices {}
    foreach name $names {
        if {$name in {frequency onoise_spectrum inoise_spectrum}} {
            continue
        }
        set generator 0
        foreach other $names {
            if {$other ne $name && [string first $other $name] == 0
                    && [string index $name [string length $other]] in {. _}} {
                set generator 1
                break
            }
        }
        if {!$generator} {
            lappend devices $name
        }
    }
    return $devices
}

proc ::dsnoise::column {names rows name} {
    set index [lsearch -exact $names $name]
    if {$index < 0} {
        error "noise table has no vector $name"
    }
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

proc ::dsnoise::read_gain {path} {
    if {![file readable $path]} {
        error "charge gain file $path is missing"
    }
    set handle [open $path r]
    set fields [string trim [read $handle]]
    close $handle
    set gain [lindex $fields end]
    if {![string is double -strict $gain] || $gain != $gain || $gain <= 0.0 || $gain > 1e18} {
        error "charge gain file $path: '$fields' holds no positive gain"
    }
    return $gain
}

proc ::dsnoise::report {table_path gain_path temperature_c interval capacitance} {
    lassign [read_table $table_path] names rows
    set frequencies [column $names $rows frequency]
    set plan [plan $frequencies $interval]
    set amplifier [weighted_square $frequencies [column $names $rows onoise_spectrum] $plan]
    set gain [read_gain $gain_path]
    set pixel [pixel_square $temperature_c $capacitance $gain]

    set lines {}
    lappend lines [format "out_rms_mv = %.5g" [expr {sqrt($amplifier + $pixel) * 1e3}]]
    lappend lines [format "amplifier_rms_mv = %.5g" [expr {sqrt($amplifier) * 1e3}]]
    lappend lines [format "pixel_reset_mv = %.5g" [expr {sqrt($pixel) * 1e3}]]
    lappend lines [format "charge_gain_mv_per_fc = %.5g" [expr {$gain * 1e-12}]]

    # each device's weighted share, largest first
    set shares {}
    set sum 0.0
    foreach vector [device_vectors $names] {
        set square [weighted_square $frequencies [column $names $rows $vector] $plan]
        set sum [expr {$sum + $square}]
        lappend shares [list [device_label $vector] $square]
    }
    foreach share [lsort -real -decreasing -index 1 $shares] {
        lassign $share label square
        lappend lines [format "device_%s_uv = %.4g" $label [expr {sqrt($square) * 1e6}]]
    }
    lappend lines [format "device_sum_rms_mv = %.5g" [expr {sqrt($sum) * 1e3}]]
    return $lines
}

if {[info exists argv0] && [file tail $argv0] eq "ds_noise.tcl"} {
    # post script of the noise bench: reads what the deck wrote in its run folder
    if {[catch {
        foreach name {SIGNOFF_DIR SIGNOFF_TEMP} {
            if {![info exists ::env($name)]} {
                error "$name is not set"
            }
        }
        set folder $::env(SIGNOFF_DIR)
        set lines [::dsnoise::report [file join $folder noise_spectrum.txt] \
            [file join $folder noise_gain.txt] $::env(SIGNOFF_TEMP) 3.1e-6 50e-15]
    } message]} {
        puts stderr "ds_noise: $message"
        exit 1
    }
    puts [join $lines "\n"]
}
