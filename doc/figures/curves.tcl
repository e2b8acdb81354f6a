# Datasheet curves from the inl and noise runs at tt: tclsh doc/figures/curves.tcl FOLDER

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] benches ds_noise.tcl]

namespace eval ::curves {
    variable full_scale_v 1.0
    variable interval 3.1e-6
}

# Figures printed as "name = value", one a line, where a later line wins
proc ::curves::read_figures {path} {
    if {![file readable $path]} {
        error "run log $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc ::curves::figure {figures name path} {
    if {![dict exists $figures $name]} {
        error "run log $path has no $name"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "run log $path: $name = '$value' is not a finite number"
    }
    return $value
}

# Each point: charge in fC, VOUT, best-fit line and INL in % of full scale
proc ::curves::transfer {path} {
    variable full_scale_v
    set figures [read_figures $path]
    set charges {}
    set reads {}
    foreach index {0 1 2 3 4 5 6 7} {
        lappend charges [expr {$index * 40.0 / 7.0}]
        lappend reads [figure $figures y$index $path]
    }
    set printed [figure $figures inl_pct $path]

    # least-squares line, as the bench fits it
    set count [llength $charges]
    set charge_mean [expr {[tcl::mathop::+ {*}$charges] / $count}]
    set read_mean [expr {[tcl::mathop::+ {*}$reads] / $count}]
    set covariance 0.0
    set variance 0.0
    foreach charge $charges read $reads {
        set covariance [expr {$covariance + ($charge - $charge_mean) * ($read - $read_mean)}]
        set variance [expr {$variance + ($charge - $charge_mean) ** 2}]
    }
    set slope [expr {$covariance / $variance}]

    set rows {}
    set worst 0.0
    foreach charge $charges read $reads {
        set fit [expr {$read_mean + $slope * ($charge - $charge_mean)}]
        set inl [expr {($read - $fit) / $full_scale_v * 100.0}]
        set worst [expr {max($worst, abs($inl))}]
        lappend rows [list $charge $read $fit $inl]
    }

    # The reads are printed to 7 digits, so the worst point can differ from the
    # bench's own inl_pct by a few uV of full scale. More means another bench.
    if {abs($worst - $printed) > 1e-3} {
        error [format "run log %s: worst INL of the reads is %.5f%%, the bench printed %s%%" \
            $path $worst $printed]
    }
    return [list $rows [expr {$slope * 1e3}] $printed]
}

# Spectrum, weight and weighted density on the grid that the noise figure integrates on
proc ::curves::noise {table_path log_path} {
    variable interval
    lassign [::dsnoise::read_table $table_path] names rows
    set frequencies [::dsnoise::column $names $rows frequency]
    set densities [::dsnoise::column $names $rows onoise_spectrum]
    set plan [::dsnoise::plan $frequencies $interval]
    if {[llength $plan] < 2} {
        error "noise table $table_path: too few points below [format %.3g [expr {40.0 / $interval}]] Hz"
    }

    set figures [read_figures $log_path]
    set total [figure $figures out_rms_mv $log_path]
    set amplifier [figure $figures amplifier_rms_mv $log_path]
    set pixel [figure $figures pixel_reset_mv $log_path]
    set square [::dsnoise::weighted_square $frequencies $densities $plan]
    set computed [expr {sqrt($square) * 1e3}]
    if {abs($computed - $amplifier) > 1e-3 * $amplifier} {
        error [format "noise table %s gives %.5g mV rms, its run printed amplifier_rms_mv = %s" \
            $table_path $computed $amplifier]
    }

    set spectrum [lmap f $frequencies v $densities {list $f $v}]
    set weighted {}
    foreach point $plan {
        lassign $point f low share weight
        set v [::dsnoise::interpolate $densities $low $share]
        lappend weighted [list $f $v $weight [expr {$v * sqrt($weight)}]]
    }

    # above the grid the weight is taken at its mean of 2
    set corner [lindex $plan end 0]
    set tail {}
    foreach f $frequencies v $densities {
        if {$f > $corner} {
            lappend tail [list $f $v 2.0 [expr {$v * sqrt(2.0)}]]
        }
    }
    return [list $spectrum $weighted $tail $total $amplifier $pixel]
}

proc ::curves::write {path header blocks} {
    set handle [open $path w]
    puts $handle "# $header"
    set first 1
    foreach block $blocks {
        if {!$first} {
            puts $handle "\n"
        }
        set first 0
        foreach row $block {
            puts $handle [join [lmap value $row {format %.8g $value}] " "]
        }
    }
    close $handle
}

proc ::curves::write_figures {path figures} {
    set handle [open $path w]
    dict for {name value} $figures {
        puts $handle "$name = $value"
    }
    close $handle
}

proc ::curves::main {folder} {
    lassign [transfer [file join $folder inl spec inl tt run.log]] rows slope inl
    write [file join $folder transfer.dat] "charge_fc vout_v fit_v inl_pct" [list $rows]
    write_figures [file join $folder transfer.txt] [dict create slope_mv_per_fc [format %.5g $slope] inl_pct $inl]

    set run [file join $folder noise spec noise tt]
    lassign [noise [file join $run noise_spectrum.txt] [file join $run post.log]] \
        spectrum weighted tail total amplifier pixel
    write [file join $folder noise_spectrum.dat] "frequency_hz density_v_rthz" [list $spectrum]
    write [file join $folder noise_weighted.dat] "frequency_hz density_v_rthz weight weighted_v_rthz" \
        [list $weighted $tail]
    write_figures [file join $folder noise.txt] \
        [dict create out_rms_mv $total amplifier_rms_mv $amplifier pixel_reset_mv $pixel]
}

if {[info exists argv0] && [file tail $argv0] eq "curves.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh doc/figures/curves.tcl FOLDER"
        exit 2
    }
    if {[catch {::curves::main [lindex $argv 0]} message]} {
        puts stderr "curves: $message"
        exit 1
    }
}
