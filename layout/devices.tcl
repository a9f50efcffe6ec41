# Helpers that the cell scripts share: coordinates, paint, vias, pins and the kit's
# device generators. Each script sources this file before it draws.
# Coordinates are in um on the 5 nm grid. Device offsets in the scripts are read from the
# generated cells, relative to each cell's origin (the centre of its guard ring).

proc i {value} {
    return "[expr {round($value * 200)}]i"
}

proc rect {layer x1 y1 x2 y2} {
    box [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

# A via of the kit's own size centred on (x, y): via1, via2 or via3.
proc via {kind x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $kind]
    box [i [expr {$x - $half}]] [i [expr {$y - $half}]] [i [expr {$x + $half}]] [i [expr {$y + $half}]]
    sky130::via${kind}_draw
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    label $name c $layer
}

# Moves the selection by whole internal units.
proc shift {dx dy} {
    if {$dx > 0} {move e ${dx}i} elseif {$dx < 0} {move w [expr {-$dx}]i}
    if {$dy > 0} {move n ${dy}i} elseif {$dy < 0} {move s [expr {-$dy}]i}
}

# Places a generated device with its origin at (x, y).
proc device {type name x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    set bbox [cellname list property [instance list celldef $name] FIXED_BBOX]
    shift [expr {round($x * 200) + [lindex $bbox 0]}] [expr {round($y * 200) + [lindex $bbox 1]}]
    select clear
}
