#!/usr/bin/env tclsh
# Signal-to-noise of a model column over illumination: tclsh model/snr.tcl BENCH_RUN OUT

set here [file dirname [file normalize [info script]]]
source [file join $here reader.tcl]
source [file join $here records.tcl]

namespace eval ::snr {
    variable vdd 1.80
    variable full_scale_mv 1000.0
    variable lowest_fc 0.1
    variable highest_fc 40.0
    variable levels 16
    variable reads 200
    variable jobs 2
    variable electron_fc 1.602176634e-4
    variable noise_seed 3
    variable shot_seed 4
}

# Charge of one read: the level with its shot noise, sqrt(Q / q) electrons rms
proc ::snr::photo_charge {level_fc} {
    variable electron_fc
    expr {$level_fc + sqrt($level_fc * $electron_fc) * [::records::gaussian]}
}

proc ::snr::analytic_db {level_fc gain_mv_per_fc read_mv} {
    variable electron_fc
    set shot_mv [expr {$gain_mv_per_fc * sqrt($level_fc * $electron_fc)}]
    expr {20.0 * log10($gain_mv_per_fc * $level_fc / sqrt($read_mv ** 2 + $shot_mv ** 2))}
}

proc ::snr::figure {name value {format %.4f}} {
    puts [format "%s = $format" $name $value]
}

proc ::snr::main {bench out} {
    variable vdd
    variable full_scale_mv
    variable lowest_fc
    variable highest_fc
    variable levels
    variable reads
    variable jobs
    variable electron_fc
    variable noise_seed
    variable shot_seed

    set nominal [::reader::load_parameters [file join $bench model_params.svh]]
    set measured [::records::bench_figures [file join $bench command.log] \
        {model_read_mv model_dark_mv noise_parameter_mv noise_amplifier_mv noise_pixel_mv}]
    set read_mv [dict get $measured noise_parameter_mv]
    set gain [expr {([dict get $measured model_read_mv] - [dict get $measured model_dark_mv]) / 20.0}]

    # One column a level, and one dark, each its own noise seed, codes at power-up
    set charges [list 0.0]
    for {set step 0} {$step < $levels} {incr step} {
        lappend charges [expr {$lowest_fc * ($highest_fc / $lowest_fc) ** ($step / double($levels - 1))}]
    }
    expr {srand($shot_seed)}
    set columns {}
    set rows {}
    set index 0
    foreach level $charges {
        lappend columns [dict merge $nominal [dict create SEED [::reader::seed $noise_seed $index 1] TICK 20]]
        set list {}
        for {set read 0} {$read < $reads} {incr read} {
            set charge [expr {$level > 0.0 ? [photo_charge $level] : 0.0}]
            lappend list [list 16 4 0 $charge 0.0]
        }
        lappend rows $list
        incr index
    }
    set start [clock milliseconds]
    set vouts [::reader::simulate [file join $out reads] $columns $rows -vdd $vdd -jobs $jobs]
    set run_s [expr {([clock milliseconds] - $start) / 1000.0}]

    # Table
    set dark_mean [::records::mean [lindex $vouts 0]]
    set dark_rms [::records::sigma [lindex $vouts 0]]
    puts [format "%10s %11s %9s %8s %12s" level_fc signal_mv rms_mv snr_db analytic_db]
    set table {}
    foreach level [lrange $charges 1 end] values [lrange $vouts 1 end] {
        set signal [expr {[::records::mean $values] - $dark_mean}]
        set rms [::records::sigma $values]
        set snr [expr {20.0 * log10($signal / $rms)}]
        set analytic [analytic_db $level $gain $read_mv]
        puts [format "%10.4f %11.3f %9.4f %8.2f %12.2f" $level $signal $rms $snr $analytic]
        lappend table [format "%.5g %.4f %.4f %.3f %.3f" $level $signal $rms $snr $analytic]
    }

    figure reads_per_level $reads %d
    figure dark_mean_mv $dark_mean
    figure dark_rms_mv $dark_rms
    figure noise_parameter_mv $read_mv
    figure noise_amplifier_mv [dict get $measured noise_amplifier_mv]
    figure noise_pixel_mv [dict get $measured noise_pixel_mv]
    figure gain_mv_per_fc $gain
    figure dynamic_range_db [expr {20.0 * log10($full_scale_mv / $dark_rms)}] %.2f
    figure dynamic_range_analytic_db [expr {20.0 * log10($full_scale_mv / $read_mv)}] %.2f
    figure model_run_s $run_s %.1f

    # Data for the picture: the reads, and the analytic curve with read and shot noise alone
    ::records::write_text [file join $out snr.dat] \
        "# level_fc signal_mv rms_mv snr_db analytic_db\n[join $table \n]\n"
    set curve [list "# level_fc analytic_db read_alone_db shot_alone_db"]
    for {set point 0} {$point <= 120} {incr point} {
        set level [expr {$lowest_fc * ($highest_fc / $lowest_fc) ** ($point / 120.0)}]
        lappend curve [format "%.5g %.3f %.3f %.3f" $level [analytic_db $level $gain $read_mv] \
            [expr {20.0 * log10($gain * $level / $read_mv)}] [expr {10.0 * log10($level / $electron_fc)}]]
    }
    ::records::write_text [file join $out snr_curve.dat] "[join $curve \n]\n"
}

if {$argc != 2} {
    puts stderr "usage: tclsh model/snr.tcl BENCH_RUN OUT"
    exit 2
}
if {[catch {::snr::main {*}$argv} message]} {
    puts stderr "snr: $message"
    exit 1
}
