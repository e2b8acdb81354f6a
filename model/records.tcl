# Shared parts of the model records: the bench's figures, seeded Gaussian draws and spreads.

namespace eval ::records {}

proc ::records::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc ::records::write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# name = value lines of a bench log, each name asked for printed exactly once and finite
proc ::records::bench_figures {path names} {
    set values [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name value] && $name in $names} {
            if {[dict exists $values $name]} {
                error "$path: $name is printed twice"
            }
            dict set values $name $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path: $name is missing"
        }
        if {![::reader::finite [dict get $values $name]]} {
            error "$path: $name is not a number: '[dict get $values $name]'"
        }
    }
    return $values
}

# Box-Muller on Tcl's rand, so that srand fixes the sequence
proc ::records::gaussian {} {
    set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
    expr {$radius * cos(2.0 * acos(-1.0) * rand())}
}

proc ::records::mean {values} {
    if {[llength $values] == 0} {
        error "mean of no values"
    }
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# standard deviation about the mean, N - 1
proc ::records::sigma {values} {
    if {[llength $values] < 2} {
        error "spread of [llength $values] values"
    }
    set mean [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ([llength $values] - 1))}
}

proc ::records::rms {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value ** 2}]
    }
    expr {sqrt($sum / [llength $values])}
}
