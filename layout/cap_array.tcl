# cap_array: feedback, gain trim and test capacitors of both sides, with their switches

# tap units a side, as in spice/cap_array.sp
set t0_tap 24
set t1_tap 10
set t2_tap 4
set cross_tap 6

set pitch_x 5.6
set pitch_y 6.0
set columns 12
set rows 11

# Core map, row 0 on top, drawn with every tap slot filled. Columns alternate S and D
# (S D S D S D | D S D S D S) and every D column is the twin of the S column beside it.
# cf and ct are exactly common centroid, the taps are mirrored about the centre line.
set core {
    {t0s t0d t0s t0d t0s t0d t0d t0s t0d t0s t0d t0s}
    {t0s t0d txs txd txs txd txd txs txd txs t0d t0s}
    {t0s t0d txs txd b0s b0d bxd bxs txd txs t0d t0s}
    {t0s t0d txs txd a0s a0d axd axs axd axs t0d t0s}
    {t0s t0d t1s t1d cfs cfd cfd cfs t1d t1s t0d t0s}
    {t0s t0d t1s t1d cts ctd ctd cts t1d t1s t0d t0s}
    {t0s t0d t1s t1d cfs cfd cfd cfs t1d t1s t0d t0s}
    {t0s t0d t1s t1d a2s a2d a1d a1s t1d t1s t0d t0s}
    {t0s t0d t1s t1d t2s t2d t2d t2s t1d t1s t0d t0s}
    {t0s t0d t1s t1d t2s t2d t2d t2s t1d t1s t0d t0s}
    {t0s t0d b1s b1d b2s b2d t2d t2s dum dum t0d t0s}
}

# Surplus tap slots become dummies, S slot and D twin together, in this order. The slots
# that carry a tap's links to the switches are never on the list.
set surplus {
    t0 {{0 7} {0 4} {0 9} {0 2} {10 0}}
    t1 {{4 9} {4 2} {5 9} {5 2}}
    t2 {{10 7} {8 7}}
    tx {{3 2} {2 9} {2 2} {1 9} {1 2} {1 4}}
}
proc twin {c} { return [expr {$c < 6 ? $c + 1 : $c - 1}] }
foreach {tap count} [list t0 $t0_tap t1 $t1_tap t2 $t2_tap tx $cross_tap] {
    set slots 0
    foreach line $core { foreach kind $line { if {$kind eq "${tap}s"} { incr slots } } }
    set cut [expr {$slots - $count}]
    if {$cut < 0 || $cut > [llength [dict get $surplus $tap]]} {
        error "$tap tap of $count units does not fit the map"
    }
    foreach place [lrange [dict get $surplus $tap] 0 [expr {$cut - 1}]] {
        lassign $place r c
        lset core $r $c dum
        lset core $r [twin $c] dum
    }
}

# top plate and bottom plate of each unit kind
proc plates {kind} {
    set side [string index $kind end]
    set other [expr {$side eq "s" ? "d" : "s"}]
    set in IN_[string toupper $side]
    set fb FB_[string toupper $side]
    switch -glob -- $kind {
        t0? - t1? - t2? { return [list $kind VSS] }
        tx? { return [list x$side VSS] }
        cf? { return [list $in $fb] }
        ct? { return [list $in TP_[string toupper $side]] }
        a0? { return [list $in t0$side] }
        a1? { return [list $in t1$side] }
        a2? { return [list $in t2$side] }
        ax? { return [list $in x$side] }
        b0? { return [list u0$side $fb] }
        b1? { return [list u1$side $fb] }
        b2? { return [list u2$side $fb] }
        bx? { return [list x$side FB_[string toupper $other]] }
        dum { return [list VSS VSS] }
    }
    error "unknown unit $kind"
}

# geometry of one unit about its centre
set top_lane -0.73
set strip_lane 1.715
set plate_half 0.85
set strip_half 1.185

proc on_grid {v} { return [expr {round($v * 200.0) / 200.0}] }
proc um {v} { return "[format %.3f [on_grid $v]]um" }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Contacts are painted after all wiring, because later metal paint would cut them.
set contacts {}
proc contact {type x y} {
    global contacts
    lappend contacts [list $type $x $y]
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc via1 {x y} {
    square m1 $x $y 0.2
    square m2 $x $y 0.2
    contact via1 $x $y
}

# grid positions, grid column and row 0 hold the dummy ring
proc gx {g} { global pitch_x; return [expr {$g * $pitch_x}] }
proc gy {g} { global pitch_y; return [expr {-$g * $pitch_y}] }
proc cx {c} { return [gx [expr {$c + 1}]] }
proc ry {r} { return [gy [expr {$r + 1}]] }
proc lane {c} { global top_lane; return [expr {[cx $c] + $top_lane}] }

# channel below core row r (r = -1 is the one under the top ring), upper and lower level
proc level {r which} {
    set y [ry $r]
    return [expr {$which eq "U" ? $y - 2.6 : $y - 3.4}]
}

# a run that stops on an error must not leave the last good GDS behind
file delete -force build/layout/cap_array.gds

load cap_array -force
box 0 0 0 0

# one generated unit, copied over the grid and then removed
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_proto w 2.09 l 2.09
set unit_cell [lindex [cellname list children cap_array] 0]

proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# grid of kinds, ring included
set grid_columns [expr {$columns + 2}]
set grid_rows [expr {$rows + 2}]
for {set g 0} {$g < $grid_rows} {incr g} {
    set line {}
    for {set h 0} {$h < $grid_columns} {incr h} {
        if {$g == 0 || $h == 0 || $g == $grid_rows - 1 || $h == $grid_columns - 1} {
            lappend line dum
        } else {
            lappend line [lindex $core [expr {$g - 1}] [expr {$h - 1}]]
        }
    }
    lappend grid $line
}

for {set g 0} {$g < $grid_rows} {incr g} {
    for {set h 0} {$h < $grid_columns} {incr h} {
        place $unit_cell [gx $h] [gy $g]
    }
}
select cell unit_proto
delete

# dummies short their own plates
for {set g 0} {$g < $grid_rows} {incr g} {
    for {set h 0} {$h < $grid_columns} {incr h} {
        if {[lindex $grid $g $h] eq "dum"} {
            set x [gx $h]
            set y [gy $g]
            rect m4 $x [expr {$y - 0.25}] [expr {$x + $strip_lane}] [expr {$y + 0.25}]
        }
    }
}

# ring rows bridged strip to plate, ring columns strapped
for {set h 0} {$h < $grid_columns - 1} {incr h} {
    foreach g [list 0 [expr {$grid_rows - 1}]] {
        set x [gx $h]
        set y [gy $g]
        rect m4 [expr {$x + 1.9}] [expr {$y - 0.25}] [expr {$x + $pitch_x - 1.5}] [expr {$y + 0.25}]
    }
}

# Vertical straps: plates of the same net in one column are joined on metal4, top plates on
# the left lane and bottom plates on the strip lane. Only VSS bottoms are strapped; every other
# bottom plate net leaves through metal2 beneath the array.
for {set h 0} {$h < $grid_columns} {incr h} {
    for {set g 0} {$g < $grid_rows - 1} {incr g} {
        lassign [plates [lindex $grid $g $h]] top bottom
        lassign [plates [lindex $grid [expr {$g + 1}] $h]] next_top next_bottom
        set x [gx $h]
        set upper [gy $g]
        set lower [gy [expr {$g + 1}]]
        if {$top eq $next_top} {
            vwire m4 [expr {$x + $top_lane}] [expr {$upper - $plate_half}] [expr {$lower + $plate_half}] 0.3
        }
        if {$bottom eq "VSS" && $next_bottom eq "VSS"} {
            vwire m4 [expr {$x + $strip_lane}] [expr {$upper - $strip_half}] [expr {$lower + $strip_half}] 0.48
        }
    }
}

# VSS shields in the gaps around the input columns, from the top ring down past row 7, so no
# input plate sees a feedback or test strip of the next column.
foreach c {3 4 5 6 7} {
    vwire m4 [expr {[cx $c] + 2.99}] [gy 0] [expr {[ry 7] - 1.5}]
}

# Drop: the top plate of (c, r) goes up or down into the channel on metal4, then through
# metal3 to metal2 at the given level. Returns the metal2 point.
proc drop {c r dir which} {
    global plate_half
    set x [lane $c]
    set y [expr {$dir eq "up" ? [level [expr {$r - 1}] $which] : [level $r $which]}]
    set edge [expr {$dir eq "up" ? [ry $r] + $plate_half - 0.2 : [ry $r] - $plate_half + 0.2}]
    vwire m4 $x $edge $y 0.5
    square m4 $x $y 0.25
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.65}] [expr {$y + 0.2}]
    square m2 [expr {$x + 0.45}] $y 0.2
    contact via3 $x $y
    contact via2 [expr {$x + 0.45}] $y
    return [list [expr {$x + 0.45}] $y]
}

# a tap slot drops only when it holds that tap
proc tap_drop {kind c r dir which} {
    global core
    if {[lindex $core $r $c] ne $kind} { return {} }
    return [drop $c $r $dir $which]
}

# Tie: a bottom plate to metal2 (via2 above), and on to metal1 (via1 below). Returns the
# metal2 point and the metal1 point.
proc tie {c r dx {dy 0.0}} {
    set x [expr {[cx $c] + $dx}]
    set y [expr {[ry $r] + $dy}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.5}] [expr {$x + 0.2}] [expr {$y + 0.5}]
    contact via2 $x [expr {$y + 0.3}]
    return [list $x [expr {$y + 0.3}] $x [expr {$y - 0.3}]]
}

# a bottom plate tied down to metal1, which rises to a link at height y
proc rise {c r y} {
    lassign [tie_down $c $r 0.7] x y1
    vwire m1 $x $y1 $y
    via1 $x $y
}

proc tie_down {c r dx {dy 0.0}} {
    lassign [tie $c $r $dx $dy] x2 y2 x1 y1
    via1 $x1 $y1
    return [list $x1 $y1]
}

# ---- top plate routing ----

# inputs: one metal3 link each in the channel under row 3, across the straps of both runs
foreach {net c1 c2 which} {IN_S 4 7 U IN_D 5 6 L} {
    set y [level 3 $which]
    set x1 [lane $c1]
    set x2 [lane $c2]
    hwire m3 $y [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] 0.4
    foreach x [list $x1 $x2] {
        square m4 $x $y 0.25
        contact via3 $x $y
    }
    set in_label($net) [list [expr {($x1 + $x2) / 2.0}] $y]
}

# The second cross input unit of each side sits in row 3 beside the first, off the input
# straps, so its top plate drops into the channel and the input link is carried over to it.
foreach {net c which} {IN_S 9 U IN_D 8 L} {
    set y [level 3 $which]
    set x [lane $c]
    vwire m4 $x [expr {[ry 3] - $plate_half + 0.2}] $y 0.5
    square m4 $x $y 0.25
    contact via3 $x $y
    set start [expr {$net eq "IN_S" ? [lane 7] : [lane 6]}]
    hwire m3 $y [expr {$start + 0.2}] [expr {$x + 0.2}] 0.4
}

# t0: row 0 rises into the channel under the top ring
foreach c {0 2 4 7 9 11} { lassign [tap_drop t0s $c 0 up U] t0s_x($c) }
hwire m2 [level -1 U] $t0s_x(0) $t0s_x(11)
foreach c {1 3 5 6 8 10} { lassign [tap_drop t0d $c 0 up L] t0d_x($c) }
hwire m2 [level -1 L] $t0d_x(1) $t0d_x(10)

# x: row 1 rises into the channel under row 0
set xs_level [level 0 U]
set xd_level [level 0 L]
foreach c {2 4 7 9} { tap_drop txs $c 1 up U }
foreach c {3 5 6 8} { tap_drop txd $c 1 up L }

# The bit 2 input units reach their taps below with a metal4 dogleg in the channel between
# them, from the strip of the input unit to the top lane of the tap.
foreach c {4 5} {
    set y [expr {[ry 7] - $pitch_y / 2.0}]
    set xs_lane [expr {[cx $c] + $strip_lane}]
    vwire m4 $xs_lane [expr {[ry 7] - $strip_half + 0.1}] [expr {$y - 0.25}] 0.48
    hwire m4 $y [lane $c] [expr {$xs_lane + 0.24}] 0.5
    vwire m4 [lane $c] [expr {$y + 0.25}] [expr {[ry 8] + $plate_half - 0.2}] 0.5
}

# t2: both runs of a side fall into the channel under row 9
lassign [drop 4 9 down U] t2s_a
lassign [drop 7 9 down U] t2s_b
hwire m2 [level 9 U] $t2s_a $t2s_b
lassign [drop 5 9 down L] t2d_a
lassign [drop 6 9 down L] t2d_b
hwire m2 [level 9 L] $t2d_a $t2d_b

# t1: the runs of both halves are linked across the array on either side of row 8, far
# from each other
foreach c {2 9} { lassign [drop $c 8 down U] t1_x($c) }
hwire m2 [level 8 U] $t1_x(2) $t1_x(9)
foreach c {3 8} { lassign [drop $c 7 down L] t1_x($c) }
hwire m2 [level 7 L] $t1_x(3) $t1_x(8)

# t0 leaves through the full columns 10 and 11, above its switches
lassign [drop 11 10 down U] t0s_exit_x t0s_exit_y
lassign [drop 10 10 down L] t0d_exit_x t0d_exit_y

# switch nodes
lassign [drop 4 2 up U] u0s_x u0s_y
lassign [drop 5 2 up L] u0d_x u0d_y
lassign [drop 2 10 down U] u1s_x u1s_y
lassign [drop 3 10 down L] u1d_x u1d_y
lassign [drop 4 10 down U] u2s_x u2s_y
lassign [drop 5 10 down L] u2d_x u2d_y

# The two taps under each bit 2 input unit have no VSS neighbour in their column, so their
# bottom plates are bridged on metal3 to the next column's, which reaches the ring.
foreach {c next} {4 3 5 6} {
    set x1 [expr {[cx $c] + ($next < $c ? -1.9 : 1.9)}]
    set x2 [expr {[cx $next] + ($next < $c ? 1.9 : -1.9)}]
    foreach r {8 9} { hwire m3 [ry $r] $x1 $x2 0.6 }
}

# ---- bottom plate routing, metal2 across and metal1 along, under the plates ----

# Spines run down to the switch rows, in the gaps between columns where they can.
# Each entry: net, x, top y.
set spines {}
proc spine {net x y} {
    global spines
    lappend spines [list $net $x $y]
}

# metal2 from a drop or tie point over to a spine
proc jog {net x y spine_x} {
    hwire m2 $y $x $spine_x 0.4
    via1 $spine_x $y
    spine $net $spine_x $y
}

# t0 ties of the input units rise to the t0 links under the top ring
rise 4 3 [level -1 U]
rise 5 3 [level -1 L]

# x ties rise to the x links, which come down under the outer columns
rise 7 3 $xs_level
rise 6 3 $xd_level
rise 9 3 $xs_level
rise 8 3 $xd_level
set xs_spine [expr {[cx 11] + 0.7}]
set xd_spine [expr {[cx 1] + 0.7}]
# each link starts at the outermost cross tap that is left
set xs_start [expr {[cx 7] + 0.7}]
foreach c {2 4 7 9} {
    if {[lindex $core 1 $c] eq "txs"} { set xs_start [expr {min($xs_start, [lane $c] + 0.45)}] }
}
set xd_end [expr {[cx 8] + 0.7}]
foreach c {3 5 6 8} {
    if {[lindex $core 1 $c] eq "txd"} { set xd_end [expr {max($xd_end, [lane $c] + 0.45)}] }
}
hwire m2 $xs_level $xs_start $xs_spine
hwire m2 $xd_level $xd_spine $xd_end
via1 $xs_spine $xs_level
via1 $xd_spine $xd_level
spine xs $xs_spine $xs_level
spine xd $xd_spine $xd_level

# t0 exits
via1 $t0s_exit_x $t0s_exit_y
spine t0s $t0s_exit_x $t0s_exit_y
jog t0d $t0d_exit_x $t0d_exit_y [expr {$t0d_exit_x + 1.2}]

# t1: the input units fall to their links, one spine a side in the gaps beside columns 2 and 3
foreach {c which} {7 U 6 L} {
    lassign [tie_down $c 7 0.7] x y
    set link [expr {$which eq "U" ? [level 8 U] : [level 7 L]}]
    vwire m1 $x $y $link
    via1 $x $link
}
set x [expr {[cx 2] + 2.6}]
via1 $x [level 8 U]
spine t1s $x [level 8 U]
set x [expr {[cx 3] + 2.4}]
via1 $x [level 7 L]
spine t1d $x [level 7 L]

# t2 spines in the gaps right of columns 4 and 5
jog t2s [expr {[lane 4] + 0.45}] [level 9 U] [expr {[cx 4] + 2.4}]
jog t2d [expr {[lane 5] + 0.45}] [level 9 L] [expr {[cx 5] + 2.4}]

# switch nodes
jog u0s $u0s_x $u0s_y [expr {[cx 4] - 2.0}]
jog u0d $u0d_x $u0d_y [expr {[cx 5] - 2.0}]
jog u1s $u1s_x $u1s_y [expr {$u1s_x - 0.55}]
jog u1d $u1d_x $u1d_y [expr {$u1d_x - 0.9}]
jog u2s $u2s_x $u2s_y [expr {$u2s_x + 0.48}]
jog u2d $u2d_x $u2d_y [expr {$u2d_x + 0.48}]

# feedback plates: a spine under each of the four middle columns
foreach {c fb_rows net} {4 {2 4 6 10} FB_S 5 {2 4 6 10} FB_D 6 {4 6} FB_D 7 {4 6} FB_S} {
    set top -1e9
    foreach r $fb_rows {
        lassign [tie_down $c $r 1.2] x y
        set top [expr {max($top, $y)}]
    }
    set fb_spine($c) [expr {[cx $c] + 1.2}]
    set fb_top($c) $top
}
# the cross units reach over to the other side's spine
lassign [tie 6 2 0.6 0.2] x y
hwire m2 $y $x $fb_spine(7)
via1 $fb_spine(7) $y
set fb_top(7) $y
lassign [tie 7 2 0.7 -0.8] x y
hwire m2 $y $fb_spine(6) $x
via1 $fb_spine(6) $y
set fb_top(6) $y
# the bit 1 units beside column 4 reach over under row 10
set y [expr {[ry 10] + 0.9}]
rect m2 [expr {[cx 2] + 0.5}] [expr {$y - 0.2}] [expr {[cx 2] + 0.9}] [expr {$y + 0.2}]
contact via2 [expr {[cx 2] + 0.7}] $y
hwire m2 $y [expr {[cx 2] + 0.7}] $fb_spine(4)
via1 $fb_spine(4) $y
set y [expr {[ry 10] - 0.9}]
rect m2 [expr {[cx 3] + 0.5}] [expr {$y - 0.2}] [expr {[cx 3] + 0.9}] [expr {$y + 0.2}]
contact via2 [expr {[cx 3] + 0.7}] $y
hwire m2 $y [expr {[cx 3] + 0.7}] $fb_spine(5)
via1 $fb_spine(5) $y
foreach {c net} {4 FB_S 5 FB_D 6 FB_D 7 FB_S} {
    spine $net $fb_spine($c) $fb_top($c)
}

# test plates leave sideways under row 5, TP_S to the right edge and TP_D to the left
set right_edge [expr {[gx [expr {$grid_columns - 1}]] + 2.2}]
set left_edge [expr {[gx 0] - 2.2}]
lassign [tie 4 5 0.7 0.2] x y
tie 7 5 0.7 0.2
hwire m2 $y $x $right_edge
set tp_label(TP_S) [list [expr {$right_edge - 0.2}] $y]
lassign [tie 6 5 0.7 -1.1] x y
tie 5 5 0.7 -1.1
hwire m2 $y $left_edge $x
set tp_label(TP_D) [list [expr {$left_edge + 0.2}] $y]

# ---- switch rows ----

# Levels under the ring, one metal2 rail a net. Spines come down on metal1 to their own rail,
# device terminals rise to theirs on metal3, so the two never meet.
set ring_bottom [expr {[gy [expr {$grid_rows - 1}]] - 1.245}]
set rails {FB_S FB_D xs xd t0s t0d u0s u0d t1s t1d u1s u1d t2s t2d u2s u2d VTAP VSS}
set i 0
foreach net $rails {
    set rail($net) [expr {$ring_bottom - 1.5 - 0.7 * $i}]
    incr i
}
set device_y [expr {$rail(VSS) - 2.2}]
set gates {G0 G1 G2 GB0 GB1 GB2 RST}
set i 0
foreach net $gates {
    set rail($net) [expr {$device_y - 2.4 - 0.6 * $i}]
    incr i
}

# Device row: name, width, left terminal, gate, right terminal. Bits 1 and 2 sit under the
# spines of their nodes; bit 0, whose node is four times larger, takes the long rails.
set devices {
    XRXD 0.42 xd RST VTAP
    XHU1S 0.42 VTAP GB1 u1s   XK1S 0.84 u1s G1 t1s   XRT1S 0.42 t1s RST VTAP
    XRT1D 0.42 VTAP RST t1d   XK1D 0.84 t1d G1 u1d   XHU1D 0.42 u1d GB1 VTAP
    XHU2S 0.42 VTAP GB2 u2s   XK2S 0.84 u2s G2 t2s   XRT2S 0.42 t2s RST VTAP
    XHU2D 0.42 VTAP GB2 u2d   XK2D 0.84 u2d G2 t2d   XRT2D 0.42 t2d RST VTAP
    XHU0S 0.42 VTAP GB0 u0s   XK0S 0.84 u0s G0 t0s   XRT0S 0.42 t0s RST VTAP
    XHU0D 0.42 VTAP GB0 u0d   XK0D 0.84 u0d G0 t0d   XRT0D 0.42 t0d RST VTAP
    XRXS 0.42 VTAP RST xs
}
set device_pitch 2.6
set device_x0 8.4

# one generated switch of each width, copied along the row
foreach width {0.42 0.84} {
    set before [cellname list children cap_array]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 switch_proto w $width l 0.15 nf 1 topc 0 botc 1
    foreach child [cellname list children cap_array] {
        if {$child ni $before} { set switch_cell($width) $child }
    }
    select cell switch_proto
    identify switch_proto_$width
}

set li_rail [expr {$device_y - 1.7}]
set i 0
set stubs {}
foreach {name width left gate right} $devices {
    set x [expr {$device_x0 + $device_pitch * $i}]
    place $switch_cell($width) $x $device_y
    set half [expr {$width / 2.0}]
    # The generator sets the channel 0.155 above the cell centre when the gate contact is
    # only at the bottom. Terminals leave upwards, the gate downwards.
    foreach {net side} [list $left -1 $right 1] {
        set sx [expr {$x + 0.45 * $side}]
        set rise [expr {$device_y + 1.0}]
        set jog [expr {$device_y + 0.155}]
        rect m1 [expr {$x + 0.105 * $side}] [expr {$jog - 0.1}] [expr {$x + 0.6 * $side}] [expr {$jog + 0.1}]
        vwire m1 $sx $jog $rise
        via1 $sx $rise
        rect m2 [expr {$sx - 0.2}] $rise [expr {$sx + 0.2}] [expr {$rise + 0.7}]
        square m3 $sx [expr {$rise + 0.5}] 0.2
        contact via2 $sx [expr {$rise + 0.5}]
        vwire m3 $sx [expr {$rise + 0.5}] $rail($net)
        square m3 $sx $rail($net) 0.2
        square m2 $sx $rail($net) 0.2
        contact via2 $sx $rail($net)
        lappend stubs [list $net $sx]
    }
    vwire m1 $x [expr {$device_y - $half - 0.16}] $rail($gate)
    via1 $x $rail($gate)
    lappend stubs [list $gate $x]
    # guard ring to the VSS rail of local interconnect
    rect li [expr {$x + 0.45}] [expr {$device_y - $half - 0.6}] [expr {$x + 0.75}] $li_rail
    incr i
}
set device_last [expr {$device_x0 + $device_pitch * ($i - 1)}]
foreach width {0.42 0.84} {
    select cell switch_proto_$width
    delete
}
set vss_left [expr {$device_x0 - 1.6}]
set vss_right [expr {$device_last + 1.6}]
hwire li $li_rail $vss_left $vss_right 0.2

# spines down to their rails
foreach entry $spines {
    lassign $entry net x y
    vwire m1 $x $y $rail($net)
    via1 $x $rail($net)
}

# a spine may not land on a terminal's contact
foreach s $spines {
    lassign $s snet sx
    foreach t $stubs {
        lassign $t tnet tx
        if {$snet eq $tnet && abs($sx - $tx) < 0.54} {
            error "spine and terminal of $snet meet at $sx"
        }
    }
}

# rails span what they join
set ports {IN_S IN_D FB_S FB_D TP_S TP_D G0 G1 G2 GB0 GB1 GB2 RST VTAP VSS}
foreach net [concat $rails $gates] {
    set xs {}
    if {$net eq "VSS"} { continue }
    foreach entry $spines { if {[lindex $entry 0] eq $net} { lappend xs [lindex $entry 1] } }
    foreach entry $stubs { if {[lindex $entry 0] eq $net} { lappend xs [lindex $entry 1] } }
    set xs [lsort -real $xs]
    set rail_start($net) [expr {[lindex $xs 0] - 0.2}]
    hwire m2 $rail($net) $rail_start($net) [expr {[lindex $xs end] + 0.2}]
}

# VSS: ring corners and guard rings to the VSS rail
foreach h [list 0 [expr {$grid_columns - 1}]] {
    lassign [tie_down [expr {$h - 1}] $rows 0.7] x y
    vwire m1 $x $y $rail(VSS)
    via1 $x $rail(VSS)
}
foreach x [list $vss_left $vss_right] {
    square li $x $li_rail 0.2
    square m1 $x $li_rail 0.2
    contact viali $x $li_rail
    vwire m1 $x $li_rail $rail(VSS)
    via1 $x $rail(VSS)
}
hwire m2 $rail(VSS) $left_edge [expr {[gx [expr {$grid_columns - 1}]] + 0.9}]

# contacts last
foreach entry $contacts {
    lassign $entry type x y
    set half [dict get {via1 0.13 via2 0.14 via3 0.16 viali 0.085} $type]
    square $type $x $y $half
}

# ---- labels ----

proc name_label {net layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
}

set index 1
foreach net $ports {
    if {[info exists in_label($net)]} {
        lassign $in_label($net) x y
        name_label $net m3 $x $y
    } elseif {[info exists tp_label($net)]} {
        lassign $tp_label($net) x y
        name_label $net m2 $x $y
    } elseif {$net eq "VSS"} {
        name_label $net m2 [expr {$left_edge + 0.2}] $rail($net)
    } else {
        name_label $net m2 [expr {$rail_start($net) + 0.2}] $rail($net)
    }
    port make $index
    incr index
}
foreach net {t0s t0d t1s t1d t2s t2d xs xd u0s u0d u1s u1d u2s u2d} {
    name_label $net m2 [expr {$rail_start($net) + 0.2}] $rail($net)
}

file mkdir build/layout
gds write build/layout/cap_array.gds
quit -noprompt
