# offset_dac: both bridges in one common-centroid MIM array inside a dummy ring

load offset_dac
snap internal
drc off

# coordinates land on the 5 nm grid
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]um
}

proc area {x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# a cut centred on (x, y) at its minimum drawn size
proc cut {layer x y} {
    set half [dict get {mcon 0.085 v1 0.13 v2 0.14 v3 0.16} $layer]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# pads on every metal from m1 up to the named one, cuts between them
proc stack {x y top} {
    set level [string index $top end]
    for {set n 1} {$n <= $level} {incr n} {
        set half [expr {$n < 3 ? 0.2 : 0.25}]
        rect m$n [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set n 1} {$n < $level} {incr n} {
        cut v$n $x $y
    }
}

proc pin {name index layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc net_label {name layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
}

# Array plan
# Rows from the top. S and D name the side, a digit the binary plate, c the coupling unit
# (n1 to n2), g a unit from n2 to VSS, i the unit into the input and X a dummy. Each binary
# capacitor's units are point-symmetric about the array centre, and the two attenuators sit
# in the outer columns, mirror images of each other, beside their own reset switches.
set plan {
    {Sc S4 D4 S3 D3 D4 S4 D0 S0 Dc}
    {Sg S3 D3 S4 D4 D3 S3 D4 S4 Dg}
    {Sg S4 D4 S2 D2 D4 S4 D3 S3 Dg}
    {Sg S2 D2 S4 D4 D1 S1 D4 S4 Dg}
    {Sg S4 D4 S1 D1 D4 S4 D2 S2 Dg}
    {Sg S3 D3 S4 D4 D2 S2 D4 S4 Dg}
    {Si S4 D4 S3 D3 D4 S4 D3 S3 Di}
    {X  X  X  S4 D4 D3 S3 D4 S4 X }
}

proc slot {row column} {
    global plan
    return [lindex $plan [expr {7 - $row}] $column]
}

proc top_net {token} {
    return [expr {[string index $token 1] in {c g i} ? "n2" : "n1"}]
}

# Grid
# Capacitor lower-left corners. A capacitor keeps 1.34 um from any m3 but its own plate,
# which sets both pitches. The right half is mirrored, so every column's bottom plate strip
# faces away from the attenuator beside it and the centre gap holds two columns' tracks.
# The top channel is wide enough to keep the n1s rail clear of the ring's plates. The
# channel that carries the n2 jogs is widened for the same reason, and its point image (the
# input channel) with it, so the rows stay symmetric about the centre.
set column_x {-5.5 0 6.5 12.0 17.5 23.0 29.05 34.55 40.05 45.55 52.05 57.55}
set pitch_y 3.7
set rail_gap 2.4
set wide_channel 0.8

# The coupling units (n1 to n2) are drawn 4% wider than the others and grow toward the ring.
# That gives back the 3% the bridge wiring takes off the step, which no whole unit can do.
set coupling_width 2.18

proc column_x {column} {
    global column_x
    return [lindex $column_x [expr {$column + 1}]]
}

proc mirrored {column} {
    return [expr {$column >= 5}]
}

# x of a point given from the capacitor's lower-left corner as if the unit were not mirrored
proc at {column offset} {
    set x [column_x $column]
    if {[mirrored $column]} {
        return [expr {$x + 2.09 - $offset}]
    }
    return [expr {$x + $offset}]
}

proc row_y {row} {
    global pitch_y rail_gap wide_channel
    set y [expr {$row * $pitch_y}]
    if {$row >= 1} {
        set y [expr {$y + $wide_channel}]
    }
    if {$row >= 7} {
        set y [expr {$y + $wide_channel}]
    }
    if {$row >= 8} {
        set y [expr {$y + $rail_gap}]
    }
    return $y
}

# Unit footprint from the capacitor's lower left, unmirrored: m3 plate -0.2 to 3.75 by -0.2
# to 2.29, top plate pad 0.195 to 1.895 square, bottom plate strip on m4 3.25 to 3.73 by
# -0.14 to 2.23.
proc unit {name column row {width 2.09}} {
    set y [expr {[row_y $row] - 0.2}]
    set x [expr {min([at $column -0.2], [at $column 3.75])}]
    if {![mirrored $column]} {
        set x [expr {$x - ($width - 2.09)}]
    }
    area $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $width l 2.09
    if {[mirrored $column]} {
        select cell $name
        sideways
        select clear
    }
}

# top plate up to the unit above
proc strap {column row} {
    rect m4 [at $column 0.745] [expr {[row_y $row] + 1.8}] [at $column 1.345] [expr {[row_y [expr {$row + 1}]] + 0.3}]
}

# dummy: top plate shorted to its own bottom plate
proc tie {column row} {
    set y [row_y $row]
    rect m4 [at $column 1.8] [expr {$y + 0.745}] [at $column 3.35] [expr {$y + 1.345}]
}

# Units
for {set row 0} {$row < 8} {incr row} {
    for {set column 0} {$column < 10} {incr column} {
        set width [expr {[string index [slot $row $column] 1] eq "c" ? $coupling_width : 2.09}]
        unit U_${row}_$column $column $row $width
        if {[slot $row $column] eq "X"} {
            tie $column $row
        }
    }
}

# Dummy ring
set ring {}
for {set column -1} {$column <= 10} {incr column} {
    lappend ring [list $column -1] [list $column 8]
}
for {set row 0} {$row < 8} {incr row} {
    lappend ring [list -1 $row] [list 10 $row]
}
foreach place $ring {
    lassign $place column row
    unit R_[string map {- m} ${row}_$column] $column $row
    tie $column $row
}

# ring plates joined on m3 along the top and bottom rows
proc plate_right {column} {
    return [expr {max([at $column -0.2], [at $column 3.75])}]
}
proc plate_left {column} {
    return [expr {min([at $column -0.2], [at $column 3.75])}]
}
foreach row {-1 8} {
    set y [row_y $row]
    for {set column -1} {$column < 10} {incr column} {
        rect m3 [expr {[plate_right $column] - 0.05}] [expr {$y + 0.2}] [expr {[plate_left [expr {$column + 1}]] + 0.05}] [expr {$y + 1.9}]
    }
}

# and up the sides, narrow where a bridge node passes over; the n1d rail crosses on the right
foreach column {-1 10} {
    for {set row -1} {$row < 8} {incr row} {
        if {$row == 7 && $column == 10} continue
        rect m3 [at $column 0.745] [expr {[row_y $row] + 2.2}] [at $column 1.345] [expr {[row_y [expr {$row + 1}]] - 0.1}]
    }
}

# core dummies down to the ring
foreach column {0 1 2 9} {
    rect m3 [at $column 0.2] [expr {[row_y -1] + 2.2}] [at $column 1.9] [expr {[row_y 0] - 0.1}]
}

# Binary plates
# Each plate drops through a via2 in the m3 margin below its capacitor onto an m2 track beside
# the strip, one track for each plate net in the column, and the tracks run down to one m1 bus
# a net below the ring.
set bus_order {S4 D4 S3 D3 S2 D2 S1 D1 S0 D0}
proc bus_y {net} {
    global bus_order
    return [expr {[row_y -1] - 0.7 - 0.7 * [lsearch $bus_order $net]}]
}
set left_end -8.0
set right_end 62.14

for {set column 1} {$column <= 8} {incr column} {
    set nets {}
    foreach bit {4 3 2 1 0} {
        for {set row 0} {$row < 8} {incr row} {
            set net [string range [slot $row $column] 0 1]
            if {[string index $net 1] eq $bit && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    foreach net $nets {
        set offset [expr {2.40 + 0.42 * [lsearch $nets $net]}]
        set track [at $column $offset]
        set top [row_y -1]
        for {set row 0} {$row < 8} {incr row} {
            if {[string range [slot $row $column] 0 1] ne $net} continue
            set y [expr {[row_y $row] - 0.015}]
            if {$offset > 3.5} {
                rect m3 [at $column 3.6] [expr {[row_y $row] - 0.2}] [at $column [expr {$offset + 0.19}]] [expr {[row_y $row] + 0.3}]
            }
            cut v2 $track $y
            set top [expr {$y + 0.2}]
        }
        set bus [bus_y $net]
        rect m2 [expr {$track - 0.14}] [expr {$bus - 0.2}] [expr {$track + 0.14}] $top
        cut v1 $track $bus
        lappend bus_tracks($net) $track
    }
}

foreach net $bus_order {
    set y [bus_y $net]
    if {[string index $net 0] eq "S"} {
        rect m1 $left_end [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$bus_tracks($net)] + 0.3}] [expr {$y + 0.2}]
    } else {
        rect m1 [expr {[tcl::mathfunc::min {*}$bus_tracks($net)] - 0.3}] [expr {$y - 0.2}] $right_end [expr {$y + 0.2}]
    }
}

# Top plates
# Straps join the top plates up each column. The S columns rise across the n1d rail (m3) to
# the n1s rail (m4) above it; the D columns stop on the n1d rail through a via3.
set n1d_rail [expr {[row_y 7] + 3.7}]
set n1s_rail [expr {[row_y 7] + 4.55}]

for {set column 0} {$column < 10} {incr column} {
    for {set row 0} {$row < 7} {incr row} {
        set here [slot $row $column]
        if {$here ne "X" && [top_net $here] eq [top_net [slot [expr {$row + 1}] $column]]} {
            strap $column $row
        }
    }
    if {[top_net [slot 7 $column]] ne "n1"} continue
    set y [expr {[row_y 7] + 1.8}]
    if {[string index [slot 7 $column] 0] eq "S"} {
        rect m4 [at $column 0.745] $y [at $column 1.345] [expr {$n1s_rail + 0.2}]
    } else {
        rect m4 [at $column 0.745] $y [at $column 1.345] [expr {$n1d_rail + 0.225}]
        cut v3 [at $column 1.045] $n1d_rail
    }
}

# Attenuator columns
# The n2 jog leaves the strap under the coupling unit, whose top plate is n2, and runs in the
# channel out through the ring to the reset switch.
# A VSS shield on m3 and m4 fills the gap between each attenuator and the binary plates, so
# neither the input nor n2 sees a plate or n1 from the side.
set jog [expr {([row_y 6] + [row_y 7] + 2.09) / 2}]
set switch_x(0) -7.3
set switch_x(9) 61.44

foreach column {0 9} {
    set shield [at $column 4.65]
    set bottom [expr {[row_y 0] - 0.2}]
    set top [expr {[row_y 7] + 2.23}]
    rect m3 [expr {$shield - 0.45}] $bottom [expr {$shield + 0.45}] $top
    rect m4 [expr {$shield - 0.6}] $bottom [expr {$shield + 0.6}] $top
    for {set y [expr {$bottom + 0.5}]} {$y < $top - 0.3} {set y [expr {$y + 3.0}]} {
        cut v3 $shield $y
    }
    foreach row {0 2 3 4 5 6} {
        set y [row_y $row]
        rect m3 [at $column 3.7] [expr {$y + 0.2}] $shield [expr {$y + 1.9}]
    }

    rect m4 $switch_x($column) [expr {$jog - 0.2}] [at $column 1.045] [expr {$jog + 0.2}]
}

# coupling units' bottom strips up to their own n1 rail
rect m4 [at 0 3.25] [expr {[row_y 7] + 2.0}] [at 0 3.73] [expr {$n1s_rail + 0.2}]
rect m4 [at 9 3.25] [expr {[row_y 7] + 2.0}] [at 9 3.73] [expr {$n1d_rail + 0.225}]
cut v3 [at 9 3.49] $n1d_rail

# n1 rails, each out through the ring to its switch
rect m3 [at 2 0.745] [expr {$n1d_rail - 0.2}] $switch_x(9) [expr {$n1d_rail + 0.2}]
rect m4 $switch_x(0) [expr {$n1s_rail - 0.2}] [at 8 0.745] [expr {$n1s_rail + 0.2}]

# Inputs
# Each input leaves its unit's plate through a tab on the outer side and runs out on m2 in
# the channel below, under the ring's m3.
set in_y [expr {([row_y 0] + [row_y 1] + 2.09) / 2}]
set y [expr {[row_y 1] + 1.045}]
foreach column {0 9} end [list $left_end $right_end] {
    rect m3 [at $column -0.9] [expr {$y - 0.3}] [at $column -0.1] [expr {$y + 0.3}]
    set x [at $column -0.6]
    cut v2 $x $y
    rect m2 [expr {$x - 0.14}] [expr {$in_y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.2}]
    rect m2 $x [expr {$in_y - 0.14}] $end [expr {$in_y + 0.14}]
}

# Reset switches
# One PMOS per bridge node, its n-well tied by the generator's guard ring. The drain faces the
# array and lifts to the node's metal; VDD takes the far diffusion and the guard ring.
set top_y [expr {[row_y 8] + 2.9}]

proc reset_switch {name x y node_metal side} {
    area [expr {$x - 1.215}] [expr {$y - 0.865}] [expr {$x - 1.215}] [expr {$y - 0.865}]
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w 0.42 l 1 nf 1 topc 1 botc 0

    set drain [expr {$x + $side * 0.645}]
    set node [expr {$x + $side * 2.05}]
    stack $node [expr {$y - 0.18}] $node_metal
    rect m1 $drain [expr {$y - 0.39}] $node [expr {$y + 0.03}]

    set rail [expr {$x - $side * 1.215}]
    rect m1 [expr {$x - $side * 0.645}] [expr {$y - 0.39}] $rail [expr {$y + 0.03}]
    foreach offset {-0.4 0 0.4} {
        cut mcon $rail [expr {$y + $offset}]
    }

    rect m1 [expr {$x - 0.3}] [expr {$y + 0.2}] [expr {$x + 0.3}] [expr {$y + 0.6}]
    cut v1 $x [expr {$y + 0.35}]
}

foreach column {0 9} side {1 -1} {
    set x [expr {$switch_x($column) - $side * 2.05}]
    set n1_y [expr {($column == 0 ? $n1s_rail : $n1d_rail) + 0.18}]
    set n2_y [expr {$jog + 0.18}]
    reset_switch XRN1_$column $x $n1_y [expr {$column == 0 ? "m4" : "m3"}] $side
    reset_switch XRN2_$column $x $n2_y m4 $side

    set rail [expr {$x - $side * 1.215}]
    rect m1 [expr {$rail - 0.145}] [expr {$n2_y - 0.95}] [expr {$rail + 0.145}] [expr {$top_y + 1.6}]
    rect m2 [expr {$x - 0.16}] [expr {$n2_y + 0.1}] [expr {$x + 0.16}] [expr {$top_y + 0.4}]
    rect nwell [expr {$x - 1.48}] [expr {$n2_y - 1.13}] [expr {$x + 1.48}] [expr {$n1_y + 1.13}]
    set switch_center($column) $x
}

rect m2 [expr {$switch_center(0) - 0.16}] $top_y [expr {$switch_center(9) + 0.16}] [expr {$top_y + 0.4}]
rect m1 [expr {$switch_center(0) - 1.36}] [expr {$top_y + 0.8}] [expr {$switch_center(9) + 1.36}] [expr {$top_y + 1.6}]

# Substrate ties
# A p-tap below each pair of switches, lifted to m3 and into the nearest ring plate.
foreach column {0 9} side {1 -1} {
    set x $switch_center($column)
    set y [expr {[row_y 5] + 1.05}]
    rect psd [expr {$x - 1.2}] [expr {$y - 0.4}] [expr {$x + 1.2}] [expr {$y + 0.4}]
    rect psc [expr {$x - 1.0}] [expr {$y - 0.2}] [expr {$x + 1.0}] [expr {$y + 0.2}]
    rect li [expr {$x - 1.1}] [expr {$y - 0.3}] [expr {$x + 1.1}] [expr {$y + 0.3}]
    foreach offset {-0.6 0 0.6} {
        cut mcon [expr {$x + $offset}] $y
    }
    set lift [expr {$x + $side * 1.8}]
    rect m1 [expr {$x - $side * 1.1}] [expr {$y - 0.3}] $lift [expr {$y + 0.3}]
    stack $lift $y m3
    set plate [expr {$column == 0 ? [plate_left -1] + 0.1 : [plate_right 10] - 0.1}]
    rect m3 $lift [expr {$y - 0.3}] $plate [expr {$y + 0.3}]
}

# Ports, in the subcircuit's order
set in_bottom [expr {$in_y - 0.14}]
set in_top [expr {$in_y + 0.14}]
pin IN_S 1 m2 $left_end $in_bottom [expr {$left_end + 0.6}] $in_top
pin IN_D 2 m2 [expr {$right_end - 0.6}] $in_bottom $right_end $in_top
set index 3
foreach side {S D} {
    foreach bit {0 1 2 3 4} {
        set y [bus_y $side$bit]
        set x [expr {$side eq "S" ? $left_end : $right_end - 0.6}]
        pin P$side$bit $index m1 $x [expr {$y - 0.2}] [expr {$x + 0.6}] [expr {$y + 0.2}]
        incr index
    }
}
set x [expr {$switch_center(0) - 0.16}]
pin BRIDGEB 13 m2 $x $top_y [expr {$x + 0.6}] [expr {$top_y + 0.4}]
set x [expr {$switch_center(0) - 1.36}]
pin VDD 14 m1 $x [expr {$top_y + 0.8}] [expr {$x + 0.6}] [expr {$top_y + 1.6}]
set x [at -1 3.1]
set y [expr {[row_y -1] + 0.3}]
pin VSS 15 m3 $x $y [expr {$x + 0.5}] [expr {$y + 0.6}]

# Bridge nodes keep their schematic names
set x [at 3 0.0]
net_label n1s m4 $x [expr {$n1s_rail - 0.2}] [expr {$x + 0.5}] [expr {$n1s_rail + 0.2}]
set x [at 6 2.0]
net_label n1d m3 $x [expr {$n1d_rail - 0.2}] [expr {$x + 0.5}] [expr {$n1d_rail + 0.2}]
set x [at -1 2.5]
net_label n2s m4 $x [expr {$jog - 0.2}] [expr {$x + 0.5}] [expr {$jog + 0.2}]
set x [at 10 2.5]
net_label n2d m4 $x [expr {$jog - 0.2}] [expr {$x + 0.5}] [expr {$jog + 0.2}]

file mkdir build/layout
gds write build/layout/offset_dac.gds
quit -noprompt
