# ota: folded-cascode OTA, loads at the bottom, NMOS rows, then the PMOS n-well

load ota
snap internal

source layout/lib/draw.tcl

# a guard ring tie, lifted onto the m2 strap that crosses the ring there
proc ring_tie {x y} {
    tap_contact $x $y
    via via1 $x $y
}

# m1 up the rows' first contacts at x, strapped on m2 out to the left edge at the lowest row
proc edge_link {x low high} {
    global left_edge
    rect m1 [expr {$x - 0.65}] [expr {$low + 0.51}] [expr {$x - 0.35}] [expr {$high + 0.51}]
    via via1 [expr {$x - 0.5}] [expr {$low + 0.51}]
    strap $left_edge [expr {$x - 0.5}] [expr {$low + 0.51}]
}

proc strap {x1 x2 y} {
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc riser {x y1 y2} {
    rect m3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    via via2 $x $y1
    via via2 $x $y2
}

# The halves mirror about the centre line: every S-side coordinate has its D-side twin.
set center 37.5
set left_edge 0.3
set right_edge 74.7

proc mirror {x} {
    global center
    return [expr {2 * $center - $x}]
}

proc at {side x} {
    return [expr {$side eq "s" ? $x : [mirror $x]}]
}

# Generated MOSFETs keep their guard ring on the abutment box. From its lower left corner,
# m1 stripe i sits at 0.57 + i (l + 0.29) and the gate pads 0.51 inside the ring lines.
proc span {l nf} {
    return [expr {$nf * $l + ($nf + 1) * 0.29 + 0.85}]
}

proc stripe {x l i} {
    return [expr {$x + 0.57 + $i * ($l + 0.29)}]
}

proc pad_x {x l j} {
    return [expr {$x + 0.715 + $l / 2 + $j * ($l + 0.29)}]
}

# x is the S-side lower left corner; the D-side twin is drawn at its mirror image
proc corner {side x l nf} {
    return [expr {$side eq "s" ? $x : [mirror $x] - [span $l $nf]}]
}

# Where two rings of different contact pitch share an edge, only one of them keeps its
# contacts there, because the two rows of cuts would collide. A twin swaps left and right.
proc device {type name side x y w l nf args} {
    if {$side eq "d"} {
        set args [string map {glc grc grc glc} $args]
    }
    place ${type}_01v8 $name [corner $side $x $l $nf] $y w $w l $l nf $nf {*}$args
}

# m1 across every gate pad of one device
proc gate_bar {x y l nf} {
    rect m1 [expr {$x + 0.735}] [expr {$y - 0.115}] \
        [expr {$x + 0.695 + $l + ($nf - 1) * ($l + 0.29)}] [expr {$y + 0.115}]
}

proc gate_vias {x y l nf} {
    for {set j 0} {$j < $nf} {incr j} {
        via via1 [pad_x $x $l $j] $y
    }
}

# Rows, lower ring lines
set cap_y 1.0
set vss_y 30.25
set vbn_y 31.35
set sink_y 32.3
set tail_y {45.87 55.44}
set in_y 65.01
set pcas_y 76.58
set src_y {82.74 90.45}
set vdd_y 99.06
set out_x [expr {$center - 36.3}]
set pcas_x [expr {$center - 29.16}]

# fold risers on the PMOS cascodes' first source strip
foreach side {s d} {
    set fold_x($side) [at $side [stripe $pcas_x 0.9 1]]
}

# Loads
# The D load is flipped so both bottom-plate strips face the centre line.
set cap_x [expr {$center - 29.76}]
place cap_mim_m3_1 XCLS $cap_x $cap_y w 27.2 l 27.2
place cap_mim_m3_1 XCLD [expr {[mirror $cap_x] - 29.06}] $cap_y w 27.2 l 27.2
select cell XCLD
sideways
select clear

# VSS rail with the bottom plates lifted onto it
rect m2 $left_edge [expr {$vss_y - 0.25}] $right_edge [expr {$vss_y + 0.25}]
foreach side {s d} {
    foreach offset {4 14.5 25} {
        set x [at $side [expr {$cap_x + $offset}]]
        rect m3 [expr {$x - 0.5}] [expr {$cap_y + 27.5}] [expr {$x + 0.5}] [expr {$vss_y + 0.25}]
        via via2 [expr {$x - 0.25}] $vss_y
        via via2 [expr {$x + 0.25}] $vss_y
    }

    # output down the outer edge onto the top plate
    set x [at $side $out_x]
    rect m4 [expr {$x - 0.3}] [expr {$cap_y + 12.5}] [expr {$x + 0.3}] [expr {$pcas_y + 4.6}]
    rect m4 $x [expr {$cap_y + 12.5}] [at $side [expr {$cap_x + 1.0}]] [expr {$cap_y + 13.5}]
}

# Sinks and NMOS cascodes
# cmfb_s sink_d | sink_s cmfb_d between the two cascodes: each matched pair straddles the
# centre line and the sides alternate.
set ncas_x [expr {$center - 14.58}]
set cmfb_x [expr {$ncas_x + [span 1 2]}]
set sink_x [expr {$cmfb_x + [span 4 1]}]
array set sink_net_y {s 1.0 d 2.5}
set sink_vss_y [expr {$sink_y + 1.75}]
set vcmfb_y [expr {$sink_y + 4.3}]
set vbnc_y [expr {$sink_y + 13.57 - 0.51}]

foreach side {s d} other {d s} {
    device nfet xncas_$side $side $ncas_x $sink_y 12 1 2 gtc 0
    device nfet xcmfb_$side $side $cmfb_x $sink_y 2 4 1 glc 0
    device nfet xsink_$other $side $sink_x $sink_y 2.1 4 1 glc 0

    # cascode: drain on the inner strip to the output, sources to the sink node
    set own_y [expr {$sink_y + $sink_net_y($side)}]
    set other_y [expr {$sink_y + $sink_net_y($other)}]
    via via1 [at $side [stripe $ncas_x 1 0]] $own_y
    via via1 [at $side [stripe $ncas_x 1 2]] $own_y
    set y [expr {$sink_y + 7.0}]
    via via1 [at $side [stripe $ncas_x 1 1]] $y
    strap [at $side [stripe $ncas_x 1 1]] [at $side $out_x] $y
    lift [at $side $out_x] $y

    # sink drains face the centre line of their own half
    via via1 [at $side [stripe $cmfb_x 4 1]] $own_y
    via via1 [at $side [stripe $cmfb_x 4 0]] $sink_vss_y
    via via1 [at $side [stripe $sink_x 4 1]] $other_y
    via via1 [at $side [stripe $sink_x 4 0]] $sink_vss_y
    strap [at $side [stripe $ncas_x 1 0]] [at $other [stripe $sink_x 4 1]] $own_y

    # VBNC over the top pads, VCMFB over the sinks from the CMFB parts' top pads
    set x [corner $side $ncas_x 1 2]
    gate_bar $x $vbnc_y 1 2
    gate_vias $x $vbnc_y 1 2
    set pad [at $side [pad_x $cmfb_x 4 0]]
    set bar_y [expr {$sink_y + 3.57 - 0.51}]
    rect m1 [at $side [expr {$cmfb_x + 0.735}]] [expr {$bar_y - 0.115}] \
        [at $side [expr {$cmfb_x + 4.695}]] [expr {$bar_y + 0.115}]
    rect m1 [expr {$pad - 0.15}] $bar_y [expr {$pad + 0.15}] $vcmfb_y
    via via1 $pad $vcmfb_y

    # substrate ring to the VSS rail under the cascode
    set x [at $side [stripe $ncas_x 1 1]]
    tap_contact $x $sink_y
    rect m1 [expr {$x - 0.15}] $vss_y [expr {$x + 0.15}] $sink_y
    via via1 $x $vss_y
}
strap $left_edge [mirror [pad_x $ncas_x 1 0]] $vbnc_y
strap [pad_x $cmfb_x 4 0] [mirror [pad_x $cmfb_x 4 0]] $vcmfb_y
strap [stripe $cmfb_x 4 0] [mirror [stripe $cmfb_x 4 0]] $sink_vss_y

# VBN: the two sinks' bottom pads joined across the centre, down to their line
set y [expr {$sink_y + 0.51}]
rect m1 [expr {$sink_x + 0.735}] [expr {$y - 0.115}] [mirror [expr {$sink_x + 0.735}]] [expr {$y + 0.115}]
rect m1 [expr {$center - 0.15}] $vbn_y [expr {$center + 0.15}] $y
via via1 $center $vbn_y
strap $left_edge $center $vbn_y
riser $center $vss_y $sink_vss_y

# Tail
# Ten 5 uA units in two rows of five, one tail strap a row, VBT on the bottom pads.
set tail_x [expr {$center - 34.3}]
set tail_span [span 6 2]
set tail_end [expr {$tail_x + 5 * $tail_span}]
set unit 1
foreach y $tail_y {
    for {set k 0} {$k < 5} {incr k} {
        set x [expr {$tail_x + $k * $tail_span}]
        place nfet_01v8 xtail$unit $x $y w 8 l 6 nf 2
        via via1 [stripe $x 6 0] [expr {$y + 2.6}]
        via via1 [stripe $x 6 2] [expr {$y + 2.6}]
        via via1 [stripe $x 6 1] [expr {$y + 7.0}]
        incr unit
    }
    rect m1 [expr {$tail_x - 0.65}] [expr {$y + 0.395}] [expr {$tail_end - 0.735}] [expr {$y + 0.625}]
    strap $tail_x $tail_end [expr {$y + 2.6}]
    strap [stripe $tail_x 6 1] [stripe [expr {$tail_end - $tail_span}] 6 1] [expr {$y + 7.0}]
    ring_tie $tail_x [expr {$y + 2.6}]
    ring_tie $tail_end [expr {$y + 2.6}]
}
lassign $tail_y tail_low tail_high
edge_link $tail_x $tail_low $tail_high
foreach side {s d} {
    set x [at $side $tail_x]
    riser $x $vss_y [expr {$tail_high + 2.6}]
    via via2 $x [expr {$tail_low + 2.6}]
    set x [at $side [expr {$center - 10.0}]]
    riser $x [expr {$tail_low + 7.0}] [expr {$in_y + 4.785}]
    via via2 $x [expr {$tail_high + 7.0}]
}

# Input row
# xinc_s, dummy, A B B A A B B A A B B A, dummy, xinc_d. Each unit is four fingers with
# the tail on its outer strips; A is xin_s and B is xin_d, so both centroids sit on the
# centre line. INS runs along the bottom pads, IND along the top pads.
set inc_x [expr {$center - 29.95}]
set dummy_x [expr {$inc_x + [span 0.5 2]}]
set pair_x [expr {$dummy_x + [span 0.45 2]}]
set pair_span [span 0.45 4]
set pattern {A B B A A B B A A B B A}
array set drain_y {A 2.585 B 6.985}
array set gate_y {A 0.51 B 9.06}
array set side_of {A s B d}
set tail_strap_y [expr {$in_y + 4.785}]
array set count {A 0 B 0}

set u 0
foreach role $pattern {
    set x [expr {$pair_x + $u * $pair_span}]
    set side $side_of($role)
    place nfet_01v8 xin_${side}_[incr count($role)] $x $in_y w 8 l 0.45 nf 4 gbc 0
    foreach i {0 2 4} {
        via via1 [stripe $x 0.45 $i] $tail_strap_y
    }
    foreach i {1 3} {
        via via1 [stripe $x 0.45 $i] [expr {$in_y + $drain_y($role)}]
    }
    set y [expr {$in_y + $gate_y($role)}]
    gate_bar $x $y 0.45 4
    gate_vias $x $y 0.45 4
    incr u
}
set pair_end [expr {$pair_x + 12 * $pair_span}]
strap [stripe $pair_x 0.45 0] [stripe [expr {$pair_end - $pair_span}] 0.45 4] $tail_strap_y
strap $left_edge [pad_x [expr {$pair_end - $pair_span}] 0.45 3] [expr {$in_y + $gate_y(A)}]
strap [pad_x [expr {$pair_x + $pair_span}] 0.45 0] $right_edge [expr {$in_y + $gate_y(B)}]

foreach side {s d} {
    device nfet xinc_$side $side $inc_x $in_y 8 0.5 2 gbc 0
    device nfet xdummy_$side $side $dummy_x $in_y 8 0.45 2 gbc 0

    # input cascode: sources on the drain strap, drain on the inner strip up to the fold riser
    set role [expr {$side eq "s" ? "A" : "B"}]
    set y [expr {$in_y + $drain_y($role)}]
    via via1 [at $side [stripe $inc_x 0.5 0]] $y
    via via1 [at $side [stripe $inc_x 0.5 2]] $y
    # the drain strap runs on to the farthest unit of its side
    set far [lindex [lsearch -all $pattern $role] [expr {$side eq "s" ? "end" : 0}]]
    set far_x [expr {$pair_x + $far * $pair_span}]
    strap [at $side [stripe $inc_x 0.5 0]] [stripe $far_x 0.45 [expr {$side eq "s" ? 3 : 1}]] $y
    set y [expr {$in_y + 8.2}]
    via via1 [at $side [stripe $inc_x 0.5 1]] $y
    strap [at $side [stripe $inc_x 0.5 1]] $fold_x($side) $y
    set fold_low($side) $y

    # gates on VDD through the n-well ring above
    set bar_y [expr {$in_y + 9.06}]
    set x [at $side [pad_x $inc_x 0.5 1]]
    rect m1 [at $side [expr {$inc_x + 0.735}]] [expr {$bar_y - 0.115}] \
        [at $side [expr {$inc_x + 1.985}]] [expr {$bar_y + 0.115}]
    rect m1 [expr {$x - 0.15}] $bar_y [expr {$x + 0.15}] $pcas_y
    tap_contact $x $pcas_y

    # dummy: gates and strips on one m1 plate, tied to the ring below
    set x1 [at $side [stripe $dummy_x 0.45 0]]
    set x2 [at $side [stripe $dummy_x 0.45 2]]
    rect m1 [expr {min($x1, $x2) - 0.115}] [expr {$in_y + 0.395}] [expr {max($x1, $x2) + 0.115}] [expr {$in_y + 1.2}]
    set x [at $side [stripe $dummy_x 0.45 1]]
    rect m1 [expr {$x - 0.15}] $in_y [expr {$x + 0.15}] [expr {$in_y + 0.5}]
    tap_contact $x $in_y
}

# PMOS cascodes
# Sources on the two inner strips to the fold, drains on the outer three to the output.
foreach side {s d} {
    device pfet xpcas_$side $side $pcas_x $pcas_y 4.5 0.9 4 gtc 0
    set y [expr {$pcas_y + 1.8}]
    foreach i {1 3} {
        via via1 [at $side [stripe $pcas_x 0.9 $i]] $y
    }
    strap [at $side [stripe $pcas_x 0.9 1]] [at $side [stripe $pcas_x 0.9 3]] $y
    set y [expr {$pcas_y + 4.3}]
    foreach i {0 2 4} {
        via via1 [at $side [stripe $pcas_x 0.9 $i]] $y
    }
    strap [at $side $out_x] [at $side [stripe $pcas_x 0.9 4]] $y
    lift [at $side $out_x] $y

    set y [expr {$pcas_y + 0.51}]
    set x [corner $side $pcas_x 0.9 4]
    gate_bar $x $y 0.9 4
    gate_vias $x $y 0.9 4
}
strap $left_edge [mirror [pad_x $pcas_x 0.9 0]] [expr {$pcas_y + 0.51}]

# Folding sources
# Two rows of six in one n-well, s d s d s d over d s d s d s. Each row carries its two
# fold straps on either side of its VDD strap, and the rows swap which side is lower.
set src_span [span 4 2]
set src_end [expr {$pcas_x + 6 * $src_span}]
array set count {s 0 d 0}
foreach y $src_y row {1 2} {
    set lower [expr {$row == 1 ? "s" : "d"}]
    set upper [expr {$row == 1 ? "d" : "s"}]
    array set fold_y [list $lower [expr {$y + 1.6}] $upper [expr {$y + 6.1}]]
    for {set k 0} {$k < 6} {incr k} {
        set x [expr {$pcas_x + $k * $src_span}]
        set side [expr {($k + $row) % 2 ? "s" : "d"}]
        place pfet_01v8 xsrc_${side}[incr count($side)] $x $y w 6.05 l 4 nf 2
        via via1 [stripe $x 4 0] [expr {$y + 3.85}]
        via via1 [stripe $x 4 2] [expr {$y + 3.85}]
        via via1 [stripe $x 4 1] $fold_y($side)
        lappend fold_ends($side,$row) [stripe $x 4 1]
    }
    foreach side {s d} {
        strap $fold_x($side) [lindex $fold_ends($side,$row) [expr {$side eq "s" ? "end" : 0}]] $fold_y($side)
        via via2 $fold_x($side) $fold_y($side)
        set fold_high($side) $fold_y($side)
    }
    rect m1 [expr {$pcas_x - 0.65}] [expr {$y + 0.395}] [expr {$src_end - 0.735}] [expr {$y + 0.625}]
    strap $pcas_x $src_end [expr {$y + 3.85}]
    ring_tie $pcas_x [expr {$y + 3.85}]
    ring_tie $src_end [expr {$y + 3.85}]
}
lassign $src_y src_low src_high
edge_link $pcas_x $src_low $src_high

rect m2 $left_edge [expr {$vdd_y - 0.25}] $right_edge [expr {$vdd_y + 0.25}]
foreach side {s d} {
    set x [at $side $pcas_x]
    riser $x [expr {$src_low + 3.85}] $vdd_y
    via via2 $x [expr {$src_high + 3.85}]

    # fold riser: input cascode drain, PMOS cascode source, both source rows
    riser $fold_x($side) $fold_low($side) $fold_high($side)
    via via2 $fold_x($side) [expr {$pcas_y + 1.8}]
}

# Ports, in the subcircuit's order
set y [expr {$in_y + $gate_y(A)}]
pin INS 1 m2 $left_edge [expr {$y - 0.15}] [expr {$left_edge + 0.4}] [expr {$y + 0.15}]
set y [expr {$in_y + $gate_y(B)}]
pin IND 2 m2 [expr {$right_edge - 0.4}] [expr {$y - 0.15}] $right_edge [expr {$y + 0.15}]
set y [expr {$pcas_y + 4.6}]
pin OUTS 3 m4 [expr {$out_x - 0.3}] [expr {$y - 0.6}] [expr {$out_x + 0.3}] $y
pin OUTD 4 m4 [expr {[mirror $out_x] - 0.3}] [expr {$y - 0.6}] [expr {[mirror $out_x] + 0.3}] $y
pin VCMFB 5 m2 [expr {$center - 0.2}] [expr {$vcmfb_y - 0.15}] [expr {$center + 0.2}] [expr {$vcmfb_y + 0.15}]
set index 6
foreach {net y} [list VBP [expr {$src_low + 0.51}] VBPC [expr {$pcas_y + 0.51}] VBNC $vbnc_y \
        VBN $vbn_y VBT [expr {$tail_low + 0.51}]] {
    pin $net $index m2 $left_edge [expr {$y - 0.15}] [expr {$left_edge + 0.4}] [expr {$y + 0.15}]
    incr index
}
pin VDD 11 m2 $left_edge [expr {$vdd_y - 0.25}] [expr {$left_edge + 0.4}] [expr {$vdd_y + 0.25}]
pin VSS 12 m2 $left_edge [expr {$vss_y - 0.25}] [expr {$left_edge + 0.4}] [expr {$vss_y + 0.25}]

file mkdir build/layout
gds write build/layout/ota.gds
quit -noprompt
