#!/usr/bin/env tclsh
# Column fixed-pattern noise of 1024 trimmed model columns: tclsh model/fpn.tcl BENCH_RUN OUT

set here [file dirname [file normalize [info script]]]
source [file join $here reader.tcl]
source [file join $here records.tcl]
source [file join [file dirname $here] trim procedure.tcl]

namespace eval ::fpn {
    variable columns 1024
    variable vdd 1.80
    variable charge_fc 20.0
    variable full_scale_mv 1000.0
    variable jobs 2

    # the specification's limits of offset and gain after trim
    variable offset_limit_mv 3.0
    variable gain_limit_pct 0.5

    # Spreads of make montecarlo, 30 fixed-seed mismatch samples at tt on the extracted core:
    # untrimmed offset, untrimmed gain through the test capacitor, and the DAC step over
    # OFS 0 to 31 (0.0071 mV on 3.766 mV)
    variable offset_sigma_mv 0.647
    variable gain_sigma_pct 0.134
    variable dac_sigma_pct 0.19

    variable mismatch_seed 1
    variable noise_seed 2

    # The held levels settle long before they are sampled (TAU about 0.23 us against the 3 us
    # of PH_SHS), so we update the settling every 100 ns instead of 20 ns. It moves a read by
    # 0.2 uV and runs 1024 columns four times faster.
    variable tick 100
}

# One column drawn from the spreads: every CFk over 1 + g, every DAC weight times 1 + d,
# and the offset as a charge on the DAC weights (see ::reader::with_offset)
proc ::fpn::draw {nominal seed} {
    variable tick
    variable vdd
    variable offset_sigma_mv
    variable gain_sigma_pct
    variable dac_sigma_pct
    set offset_mv [expr {$offset_sigma_mv * [::records::gaussian]}]
    set gain [expr {$gain_sigma_pct / 100.0 * [::records::gaussian]}]
    set dac [expr {$dac_sigma_pct / 100.0 * [::records::gaussian]}]
    set column [dict merge $nominal [dict create SEED $seed TICK $tick]]
    for {set code 0} {$code < 8} {incr code} {
        dict set column CF$code [expr {[dict get $column CF$code] / (1.0 + $gain)}]
    }
    foreach side {SS SD DD DS} {
        for {set bit 0} {$bit < 5} {incr bit} {
            dict set column DAC_$side$bit [expr {[dict get $column DAC_$side$bit] * (1.0 + $dac)}]
        }
    }
    list [::reader::with_offset $column $offset_mv $vdd] $offset_mv [expr {100.0 * $gain}] [expr {100.0 * $dac}]
}

proc ::fpn::figure {name value {format %.4f}} {
    puts [format "%s = $format" $name $value]
}

proc ::fpn::main {bench out} {
    variable columns
    variable vdd
    variable charge_fc
    variable full_scale_mv
    variable offset_limit_mv
    variable gain_limit_pct
    variable jobs
    variable mismatch_seed
    variable noise_seed

    set nominal [::reader::load_parameters [file join $bench model_params.svh]]
    if {[dict get $nominal NOISE] <= 0.0} {
        error "the bench run's NOISE is [dict get $nominal NOISE], the trim must see read noise"
    }

    # Columns
    expr {srand($mismatch_seed)}
    set drawn {}
    set draws {offset {} gain {} dac {}}
    for {set index 0} {$index < $columns} {incr index} {
        lassign [draw $nominal [expr {$index + 1}]] column offset_mv gain_pct dac_pct
        lappend drawn $column
        dict lappend draws offset $offset_mv
        dict lappend draws gain $gain_pct
        dict lappend draws dac $dac_pct
    }

    # Trim, read noise on
    set start [clock milliseconds]
    set results [::reader::trim [file join $out trim] $drawn -vdd $vdd -jobs $jobs -seed $noise_seed -log stdout]
    set trim_s [expr {([clock milliseconds] - $start) / 1000.0}]

    set codes {}
    set refusals {}
    set index 0
    foreach result $results {
        if {[lindex $result 0] eq "trimmed"} {
            lappend codes [list [dict get [lindex $result 1] ofs_code] [dict get [lindex $result 1] gain_code]]
        } else {
            lappend codes {16 4}
            lappend refusals $index [lindex $result 1] [lindex $result 2]
        }
        incr index
    }

    # Noise-free reads at the power-up and the trimmed codes, dark, at 20 fC and with the
    # test step, and at the codes either side of the trimmed ones
    set start [clock milliseconds]
    set quiet [lmap column $drawn {dict replace $column NOISE 0.0}]
    set rows [lmap pair $codes {
        lassign $pair ofs gain
        set lower [expr {max($ofs - 1, 0)}]
        set higher [expr {min($ofs + 1, 31)}]
        set below [expr {max($gain - 1, 0)}]
        set above [expr {min($gain + 1, 7)}]
        list [list 16 4 0 0.0 0.0] [list 16 4 0 $charge_fc 0.0] [list 16 4 1 0.0 0.0] \
            [list $ofs $gain 0 0.0 0.0] [list $ofs $gain 0 $charge_fc 0.0] [list $ofs $gain 1 0.0 0.0] \
            [list $lower $gain 0 0.0 0.0] [list $higher $gain 0 0.0 0.0] \
            [list $ofs $below 0 0.0 0.0] [list $ofs $below 1 0.0 0.0] \
            [list $ofs $above 0 0.0 0.0] [list $ofs $above 1 0.0 0.0]
    }]
    set reads [::reader::simulate [file join $out read] $quiet $rows -vdd $vdd -jobs $jobs]
    set read_s [expr {([clock milliseconds] - $start) / 1000.0}]
    set series [dict create]
    set nearer_ofs {}
    set nearer_gain {}
    foreach values $reads {
        lassign $values dark_before mid_before test_before dark_after mid_after test_after \
            dark_lower dark_higher dark_below test_below dark_above test_above
        foreach name {dark_before mid_before dark_after mid_after} {
            dict lappend series $name [set $name]
        }
        dict lappend series signal_before [expr {$mid_before - $dark_before}]
        dict lappend series signal_after [expr {$mid_after - $dark_after}]
        dict lappend series gain_before [::trim::gain_pct $test_before $dark_before $vdd]
        set gain_after [::trim::gain_pct $test_after $dark_after $vdd]
        dict lappend series gain_after $gain_after

        # a neighbouring code that would have left less, and by how much
        set best [expr {min(abs($dark_lower), abs($dark_higher))}]
        if {$best < abs($dark_after)} {
            lappend nearer_ofs [expr {abs($dark_after) - $best}]
        }
        set best [expr {min(abs([::trim::gain_pct $test_below $dark_below $vdd]),
            abs([::trim::gain_pct $test_above $dark_above $vdd]))}]
        if {$best < abs($gain_after)} {
            lappend nearer_gain [expr {abs($gain_after) - $best}]
        }
    }

    # The trim's own averaged residuals at its codes, against the noise-free reads
    set offset_misses {}
    set gain_misses {}
    foreach result $results values $reads gain_after [dict get $series gain_after] {
        if {[lindex $result 0] eq "trimmed"} {
            lappend offset_misses [expr {[dict get [lindex $result 1] offset_mv] - [lindex $values 3]}]
            lappend gain_misses [expr {[dict get [lindex $result 1] gain_error_pct] - $gain_after}]
        }
    }

    # Figures
    figure columns $columns %d
    figure drawn_offset_sigma_mv [::records::sigma [dict get $draws offset]]
    figure drawn_gain_sigma_pct [::records::sigma [dict get $draws gain]]
    figure drawn_dac_sigma_pct [::records::sigma [dict get $draws dac]]
    figure trimmed [expr {$columns - [llength $refusals] / 3}] %d
    figure refused [expr {[llength $refusals] / 3}] %d
    set kinds [dict create]
    foreach {index kind message} $refusals {
        dict incr kinds $kind
    }
    dict for {kind count} $kinds {
        figure refused_[string tolower $kind] $count %d
    }
    foreach {index kind message} $refusals {
        figure refused_column_$index "$kind: $message" %s
    }
    foreach {label name} {dark_before dark_before 20fc_before mid_before signal_before signal_before
            dark_after dark_after 20fc_after mid_after signal_after signal_after} {
        set values [dict get $series $name]
        set sigma [::records::sigma $values]
        figure fpn_${label}_mv $sigma
        figure fpn_${label}_pct [expr {100.0 * $sigma / $full_scale_mv}]
        figure mean_${label}_mv [::records::mean $values]
    }
    foreach name {dark_before dark_after} {
        set sizes [lmap value [dict get $series $name] {expr {abs($value)}}]
        figure largest_${name}_mv [tcl::mathfunc::max {*}$sizes]
        figure ${name}_over_limit [llength [lmap size $sizes {if {$size <= $offset_limit_mv} continue; set size}]] %d
    }
    foreach name {gain_before gain_after} {
        set values [dict get $series $name]
        set sizes [lmap value $values {expr {abs($value)}}]
        figure mean_${name}_pct [::records::mean $values]
        figure sigma_${name}_pct [::records::sigma $values]
        figure largest_${name}_pct [tcl::mathfunc::max {*}$sizes]
        figure ${name}_over_limit [llength [lmap size $sizes {if {$size <= $gain_limit_pct} continue; set size}]] %d
    }
    foreach {name unit} {ofs mv gain pct} {
        set excess [set nearer_$name]
        figure columns_nearer_$name [llength $excess] %d
        if {[llength $excess] > 0} {
            figure nearer_${name}_mean_excess_$unit [::records::mean $excess]
            figure nearer_${name}_largest_excess_$unit [tcl::mathfunc::max {*}$excess]
        }
    }
    set ofs_counts [dict create]
    set gain_counts [dict create]
    foreach pair $codes {
        dict incr ofs_counts [lindex $pair 0]
        dict incr gain_counts [lindex $pair 1]
    }
    foreach code [lsort -integer [dict keys $ofs_counts]] {
        figure columns_at_ofs_$code [dict get $ofs_counts $code] %d
    }
    foreach code [lsort -integer [dict keys $gain_counts]] {
        figure columns_at_gain_$code [dict get $gain_counts $code] %d
    }
    if {[llength $offset_misses] > 0} {
        figure trim_offset_report_rms_mv [::records::rms $offset_misses]
        figure trim_gain_report_rms_pct [::records::rms $gain_misses]
    }
    figure trim_run_s $trim_s %.1f
    figure read_run_s $read_s %.1f

    # Map for the picture: each read against the mean over the columns
    set means [dict map {name values} $series {::records::mean $values}]
    set lines [list "# column, then dark and 20 fC VOUT before and after trim, each less its mean over the columns, mV, then OFS and GAIN"]
    set index 0
    foreach values $reads pair $codes {
        set line [list $index]
        foreach name {dark_before dark_after mid_before mid_after} position {0 3 1 4} {
            lappend line [format %.4f [expr {[lindex $values $position] - [dict get $means $name]}]]
        }
        lappend lines [join [concat $line $pair] " "]
        incr index
    }
    ::records::write_text [file join $out fpn_map.dat] "[join $lines \n]\n"
}

if {$argc != 2} {
    puts stderr "usage: tclsh model/fpn.tcl BENCH_RUN OUT"
    exit 2
}
if {[catch {::fpn::main {*}$argv} message]} {
    puts stderr "fpn: $message"
    exit 1
}
