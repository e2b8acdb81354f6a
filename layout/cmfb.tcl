# cmfb: switched-capacitor common-mode feedback, sense array above its switches

load cmfb
snap internal

source layout/lib/draw.tcl

# Sense array
# Ten columns by seven rows of 10 fF units, the outer ring dummies. Every active column
# holds five units of one capacitor, so each capacitor is a mirrored pair of columns
# and all four share the array's centre.
# The pitch comes from the MIM rules rather than the units: a top plate keeps 1.34 um
# from any m3 but its own plate, and bottom plates stay 1.2 um apart. Columns of one
# net are not merged either, because m3 wider than 4 um needs slots.
set pitch_x 5.15
set pitch_y 3.65
set array_x 2.0
set array_y 23.0
set columns {dummy SA DB SB DA DA SB DB SA dummy}
array set top_net {SA OUT_SA DB OUT_DB SB OUT_SB DA OUT_DA}
array set bottom_net {SA VCA DA VCA SB VCB DB VCB}

# Unit footprint about its centre: the m3 bottom plate is 3.95 x 2.49, the top plate's m4
# pad spans -1.58 to 0.12 and the m4 strip that lifts the bottom plate 1.475 to 1.955.
proc unit {name x y} {
    place cap_mim_m3_1 $name [expr {$x - 1.975}] [expr {$y - 1.245}] w 2.09 l 2.09
}

for {set c 0} {$c < 10} {incr c} {
    set x [expr {$array_x + $c * $pitch_x}]
    set role [lindex $columns $c]
    for {set r 0} {$r < 7} {incr r} {
        set y [expr {$array_y + $r * $pitch_y}]
        set dummy [expr {$role eq "dummy" || $r == 0 || $r == 6}]
        if {$dummy} {
            unit DUMMY_${c}_$r $x $y
            # top plate shorted to the bottom plate, both on the ring
            rect m4 [expr {$x + 0.12}] [expr {$y - 0.85}] [expr {$x + 1.475}] [expr {$y + 0.85}]
            if {($r == 0 || $r == 6) && $c < 9} {
                rect m3 [expr {$x + 1.975}] [expr {$y - 1.245}] [expr {$x + $pitch_x - 1.975}] [expr {$y + 1.245}]
            }
            if {($c == 0 || $c == 9) && $r < 6} {
                rect m3 [expr {$x - 1.975}] [expr {$y + 1.245}] [expr {$x + 1.975}] [expr {$y + $pitch_y - 1.245}]
            }
        } else {
            unit C${role}_${c}_$r $x $y
            if {$r < 5} {
                set gap [expr {$y + $pitch_y / 2}]
                rect m3 [expr {$x - 1.975}] [expr {$y + 1.245}] [expr {$x + 1.975}] [expr {$y + $pitch_y - 1.245}]
                rect m4 [expr {$x - 1.58}] [expr {$y + 0.85}] [expr {$x + 0.12}] [expr {$y + $pitch_y - 0.85}]
                rect m4 [expr {$x + 1.475}] [expr {$y + 1.185}] [expr {$x + 1.955}] [expr {$y + $pitch_y - 1.185}]
                # via4 between the units, clear of the top plate's own contacts
                via via4 [expr {$x - 0.73}] $gap
            }
        }
    }
}

# Buses under the array
# m4, one a net; top plates land on the wide ones from m5, bottom plates from m2.
array set bus_y {
    VBN 11.4 VCM 12.2 OUT_DA 13.4 OUT_SB 15.0 OUT_DB 16.6 OUT_SA 18.2 VCB 19.4 VCA 20.2
}
array set bus_half {
    VBN 0.2 VCM 0.2 OUT_DA 0.6 OUT_SB 0.6 OUT_DB 0.6 OUT_SA 0.6 VCB 0.2 VCA 0.2
}
foreach net [array names bus_y] { set bus_ends($net) {} }

set row_1 [expr {$array_y + $pitch_y}]
set gap_top [expr {$array_y + 4.5 * $pitch_y}]
for {set c 1} {$c < 9} {incr c} {
    set x [expr {$array_x + $c * $pitch_x}]
    set role [lindex $columns $c]

    set net $top_net($role)
    set xm [expr {$x - 0.73}]
    rect m5 [expr {$xm - 0.8}] [expr {$bus_y($net) - 0.71}] [expr {$xm + 0.8}] [expr {$gap_top + 0.71}]
    via via4 $xm $bus_y($net)
    lappend bus_ends($net) [expr {$xm - 0.59}] [expr {$xm + 0.59}]

    set net $bottom_net($role)
    set xb [expr {$x + 1.0}]
    via via2 $xb $row_1
    rect m2 [expr {$xb - 0.15}] $bus_y($net) [expr {$xb + 0.15}] $row_1
    lift $xb $bus_y($net)
    lappend bus_ends($net) [expr {$xb - 0.25}] [expr {$xb + 0.25}]
}

# Switches
# Three groups of four transmission gates, NMOS row below, PMOS row above. Within a
# group the gates chain through the group's nets, so neighbours share a ladder on m1.
# The D group mirrors the S group about VC, which sits in the middle of the block.
set center [expr {$array_x + 4.5 * $pitch_x}]
set ring 1.58
set span [expr {4 * $ring}]
set spacing 3.0
set n_row 2.4
set p_row 6.0
set stack_y 5.2

# left edge, width, devices with their NMOS gate, nets at the five ladders
set groups [list \
    [list [expr {$center - 1.5 * $span - $spacing}] 0.42 \
        {A1S RST A3S AMP B3S RST B1S AMP} {VCM OUT_SA OUT_S OUT_SB VCM}] \
    [list [expr {$center - 0.5 * $span}] 1 \
        {B2 AMP B4 RST A4 AMP A2 RST} {VBN VCB VC VCA VBN}] \
    [list [expr {$center + 0.5 * $span + $spacing}] 0.42 \
        {B1D AMP B3D RST A3D AMP A1D RST} {VCM OUT_DB OUT_D OUT_DA VCM}]]

# m2 rails, centre and half width
array set rail_y {VSS 0.25 AMP 1.0 RST 1.7 RSTB 9.0 AMPB 9.7 VDD 10.45}
array set rail_half {VSS 0.25 AMP 0.15 RST 0.15 RSTB 0.15 AMPB 0.15 VDD 0.25}
array set complement {RST RSTB AMP AMPB}

# Pad offsets of the generated devices with their single poly contact outside the pair:
# NMOS gate pad 0.395 to 0.625 above the ring line, diffusion from 0.785; PMOS diffusion
# from 0.475, gate pad 0.68 to 0.91 above the diffusion, ring line 1.31 above it.
foreach group $groups {
    lassign $group left w devices nets

    # transistors, their guard rings abutted into one ring per row
    set k 0
    foreach {device gate} $devices {
        set x [expr {$left + $k * $ring}]
        set xg [expr {$x + $ring / 2}]
        place nfet_01v8 XN$device $x $n_row w $w l 0.15 nf 1 topc 0
        place pfet_01v8 XP$device $x $p_row w $w l 0.15 nf 1 botc 0

        rect m1 [expr {$xg - 0.145}] $rail_y($gate) [expr {$xg + 0.145}] [expr {$n_row + 0.625}]
        via via1 $xg $rail_y($gate)
        set pgate $complement($gate)
        rect m1 [expr {$xg - 0.145}] [expr {$p_row + $w + 0.68}] [expr {$xg + 0.145}] $rail_y($pgate)
        via via1 $xg $rail_y($pgate)
        incr k
    }

    # ladders: both rows' pads joined on m1, lifted to m3 between the rows
    set n_pad [expr {$n_row + 0.785}]
    set p_pad [expr {$p_row + 0.475}]
    set p_ring_top [expr {$p_row + $w + 1.31}]
    for {set b 0} {$b <= 4} {incr b} {
        set xb [expr {$left + $b * $ring}]
        set x1 [expr {$b == 0 ? $xb - 0.15 : $xb - 0.685}]
        set x2 [expr {$b == 4 ? $xb + 0.15 : $xb + 0.685}]
        rect m1 $x1 $n_pad $x2 [expr {$n_pad + $w}]
        rect m1 $x1 $p_pad $x2 [expr {$p_pad + $w}]
        rect m1 [expr {$xb - 0.15}] $n_pad [expr {$xb + 0.15}] [expr {$p_pad + $w}]
        via via1 $xb $stack_y
        via via2 $xb $stack_y

        set net [lindex $nets $b]
        if {[info exists bus_y($net)]} {
            rect m3 [expr {$xb - 0.2}] $stack_y [expr {$xb + 0.2}] $bus_y($net)
            via via3 $xb $bus_y($net)
            lappend bus_ends($net) [expr {$xb - 0.21}] [expr {$xb + 0.21}]
        } else {
            set port_at($net) [list [expr {$xb - 0.25}] [expr {$stack_y - 0.25}] [expr {$xb + 0.25}] [expr {$stack_y + 0.25}]]
            rect m3 {*}$port_at($net)
        }

        # substrate and well ties at every ladder
        tap_contact $xb $n_row
        rect m1 [expr {$xb - 0.115}] $rail_y(VSS) [expr {$xb + 0.115}] $n_row
        via via1 $xb $rail_y(VSS)
        tap_contact $xb $p_ring_top
        rect m1 [expr {$xb - 0.115}] $p_ring_top [expr {$xb + 0.115}] $rail_y(VDD)
        via via1 $xb $rail_y(VDD)
    }
}

foreach net [array names bus_y] {
    set ends [lsort -real $bus_ends($net)]
    set y $bus_y($net)
    rect m4 [lindex $ends 0] [expr {$y - $bus_half($net)}] [lindex $ends end] [expr {$y + $bus_half($net)}]
}

# Supplies and phases
# VSS runs on to the dummy ring's lower left corner and ties it from there.
set first [expr {$center - 1.5 * $span - $spacing - 0.3}]
set last [expr {$center + 1.5 * $span + $spacing + 0.3}]
set ring_left [expr {$array_x - 1.975}]
foreach net [array names rail_y] {
    set start [expr {$net eq "VSS" ? $ring_left : $first}]
    set rail_at($net) [list $start [expr {$rail_y($net) - $rail_half($net)}] \
        [expr {$start + 0.4}] [expr {$rail_y($net) + $rail_half($net)}]]
    rect m2 $start [expr {$rail_y($net) - $rail_half($net)}] $last [expr {$rail_y($net) + $rail_half($net)}]
}
rect m3 [expr {$ring_left + 0.1}] 0.1 [expr {$ring_left + 0.5}] $array_y
via via2 [expr {$ring_left + 0.3}] $rail_y(VSS)

# Ports, in the subcircuit's order
pin OUT_S 1 m3 {*}$port_at(OUT_S)
pin OUT_D 2 m3 {*}$port_at(OUT_D)
pin VC 3 m3 {*}$port_at(VC)
foreach {net index} {VCM 4 VBN 5} {
    set x [lindex [lsort -real $bus_ends($net)] 0]
    pin $net $index m4 $x [expr {$bus_y($net) - 0.2}] [expr {$x + 0.4}] [expr {$bus_y($net) + 0.2}]
}
foreach {net index} {RST 6 RSTB 7 AMP 8 AMPB 9 VDD 10 VSS 11} {
    pin $net $index m2 {*}$rail_at($net)
}

file mkdir build/layout
gds write build/layout/cmfb.gds
quit -noprompt
