# drawing helpers shared by the transistor-level layouts (ota, cmfb)

# coordinates land on the 5 nm grid
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]um
}

proc area {x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
}

proc rect {layer x1 y1 x2 y2} {
    area [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# a kit via centred on (x, y); each cut type has its own minimum box
proc via {type x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16 via4 0.59} $type]
    area [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${type}_draw
}

# m2 to m4 with enough m3 between the cuts for its minimum area
proc lift {x y} {
    via via2 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via via3 $x $y
}

proc tap_contact {x y} {
    area [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    sky130::mcon_draw vert
}

proc pin {name index layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# generated cells sit with the lower left of their abutment box at (x, y)
proc place {device name x y args} {
    area $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
}
