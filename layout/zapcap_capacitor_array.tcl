# zapcap_capacitor_array: input and feedback MIM array, drawn from the kit's generator

drc off
snap internal
load zapcap_capacitor_array

# Helpers
# Coordinates are in um on the 5 nm grid.

proc i {value} {
    return "[expr {round($value * 200)}]i"
}

proc rect {layer x1 y1 x2 y2} {
    box [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}

# Magic draws a via as its landing area, and the kit's cut and enclosures fit inside it.
proc via {layer size x y} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc lmin {values} {
    return [tcl::mathfunc::min {*}$values]
}

proc lmax {values} {
    return [tcl::mathfunc::max {*}$values]
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Grid
# Read from the schematic's own generator, so unit C_Rrr_Ccc of the schematic is the
# unit at row rr (counted from the top) and column cc (from the left).

set root [file normalize [file join [file dirname [info script]] ..]]
set listing [exec python3 -c {
import sys
sys.path.insert(0, sys.argv[1])
import zapcap_capacitor_array as array
for row, line in enumerate(array.placement()):
    for column, kind in enumerate(line):
        print(row, column, *array.PLATES[kind])
} [file join $root xschem]]

set rows 0
set columns 0
foreach {r c top bottom} $listing {
    set plate($r,$c) [list $top $bottom]
    set rows [expr {max($rows, $r + 1)}]
    set columns [expr {max($columns, $c + 1)}]
}
set feedback_rows {}
foreach {r c top bottom} $listing {
    if {$bottom in {VREF OUT} && $r ni $feedback_rows} {
        lappend feedback_rows $r
    }
}
lassign [lsort -integer $feedback_rows] upper_feedback lower_feedback

# Pitch
# Columns are 18 um apart, which leaves room for one metal4 spine between the
# bottom-plate strip of one unit and the top plate of the next. Bottom plates are
# 14.4 um square and rows are 3 um apart, enough for two metal2 tracks and the 1.34 um
# that metal3 of one row must keep from the capm of the next. The channel between the
# two feedback rows is 5.4 um wide, for five tracks.

set pitch 18.0
set plate_half 7.2
set gap 3.0
set feedback_gap 5.4
set centre [expr {($columns - 1) * $pitch / 2.0}]

set y 0.0
for {set r [expr {$rows - 1}]} {$r >= 0} {incr r -1} {
    set cy($r) $y
    set y [expr {$y + 2 * $plate_half + ($r == $lower_feedback ? $feedback_gap : $gap)}]
}

proc cx {c} {
    global pitch
    return [expr {$c * $pitch}]
}

# The right half is the left half mirrored, so every x offset in a unit's own frame
# (generator orientation, bottom-plate strip on the east) is negated there.
proc mirrored {c} {
    global columns
    return [expr {$c >= $columns / 2}]
}

proc ux {c u} {
    return [expr {[mirrored $c] ? [cx $c] - $u : [cx $c] + $u}]
}

# A rectangle from u1 to u2 in the unit's frame, half_height above and below its centre
proc unit_rect {layer r c u1 u2 half_height} {
    global cy
    set x1 [ux $c $u1]
    set x2 [ux $c $u2]
    rect $layer [expr {min($x1, $x2)}] [expr {$cy($r) - $half_height}] \
        [expr {max($x1, $x2)}] [expr {$cy($r) + $half_height}]
}

# Units
# One generated cell is placed 280 times. With ccov -87.5 the top-plate contact leaves
# a 1.9 um band of capm free on the west side, and the via4 to the top plate goes
# there, because Magic cannot stack via4 on the MIM contact.

set unit {}
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set name [format "C_R%02d_C%02d" $r $c]
        box [i [expr {[cx $c] - $plate_half}]] [i [expr {$cy($r) - $plate_half}]] \
            [i [expr {[cx $c] - $plate_half}]] [i [expr {$cy($r) - $plate_half}]]
        if {$unit eq {}} {
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 14 l 14 ccov -87.5
            set unit [instance list celldef $name]
        } else {
            set instance [getcell $unit [expr {[mirrored $c] ? "h" : "0"}]]
            select cell $instance
            identify $name
        }
        select clear
    }
}

# Top plates
# Metal4 over the band without contact, in every unit so that all plates look alike.
# Dummies also get metal4 across to their bottom-plate strip, which puts both plates
# on VSS.

for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        unit_rect metal4 $r $c -6.805 -5.1 6.805
        if {[lindex $plate($r,$c) 0] eq "VSS"} {
            unit_rect metal4 $r $c 6.8 8.2 6.805
        }
    }
}

# XP and XN
# Two metal5 tracks run over each row, 3.6 um above and below its centre. In the left
# half the upper one is XP and the lower one XN. The right half swaps them, so the XN
# wiring is the XP wiring mirrored about the centre line. Each half-track drops onto a
# metal4 spine in a vertical channel next to the centre, and the spines run down to
# the bottom edge.

set track_offset 3.6
set spine_offset 9.92
set spine(XP,left) [expr {[cx [expr {$columns / 2 - 3}]] + $spine_offset}]
set spine(XN,left) [expr {[cx [expr {$columns / 2 - 2}]] + $spine_offset}]
set spine(XP,right) [expr {2 * $centre - $spine(XN,left)}]
set spine(XN,right) [expr {2 * $centre - $spine(XP,left)}]

proc track {net side} {
    global track_offset
    set upper [expr {($net eq "XP") == ($side eq "left")}]
    return [expr {$upper ? $track_offset : -$track_offset}]
}

set first_row $rows
for {set r 0} {$r < $rows} {incr r} {
    set span {}
    for {set c 0} {$c < $columns} {incr c} {
        set net [lindex $plate($r,$c) 0]
        if {$net ni {XP XN}} continue
        set side [expr {[mirrored $c] ? "right" : "left"}]
        set x [ux $c -6.2]
        via via4 1.2 $x [expr {$cy($r) + [track $net $side]}]
        if {$side eq "left"} {
            lappend span $x
        }
        set first_row [expr {min($first_row, $r)}]
    }
    if {$span eq {}} continue
    set x1 [expr {min([lmin $span], $spine(XP,left)) - 0.8}]
    set x2 [expr {max([lmax $span], $spine(XN,left)) + 0.8}]
    foreach offset [list $track_offset -$track_offset] {
        set y [expr {$cy($r) + $offset}]
        rect metal5 $x1 [expr {$y - 0.8}] $x2 [expr {$y + 0.8}]
        rect metal5 [expr {2 * $centre - $x2}] [expr {$y - 0.8}] [expr {2 * $centre - $x1}] [expr {$y + 0.8}]
    }
    foreach net {XP XN} {
        foreach side {left right} {
            via via4 1.2 $spine($net,$side) [expr {$cy($r) + [track $net $side]}]
        }
    }
}

# Below the array the two halves of each net are joined in metal5. The XP join lies
# nearer the array than the XN join. Each net leaves its join on a metal4 drop 2 um
# from the centre line, as INP and INN leave the op-amp 2 um from its pair's axis, so
# the two wires between the blocks can run straight. Both drops reach up to the XP
# join, so each passes under both bars. The two bars of equal length and the via at
# the top of each drop are the only places where the XN wiring is not the mirror
# image of the XP wiring.

set bottom [expr {-$plate_half}]
set join(XP) [expr {$bottom - 4.0}]
set join(XN) [expr {$join(XP) - 3.4}]
set edge [expr {$join(XN) - 3.4}]
foreach net {XP XN} {
    rect metal5 [expr {min($spine($net,left), $spine($net,right)) - 0.8}] [expr {$join($net) - 0.8}] \
        [expr {max($spine($net,left), $spine($net,right)) + 0.8}] [expr {$join($net) + 0.8}]
    foreach side {left right} {
        via via4 1.2 $spine($net,$side) $join($net)
    }
}

set spine_top [expr {$cy($first_row) + $track_offset + 1.0}]
foreach net {XP XN} {
    foreach side {left right} {
        rect metal4 [expr {$spine($net,$side) - 0.6}] [expr {$join(XN) - 0.8}] \
            [expr {$spine($net,$side) + 0.6}] $spine_top
    }
}

set pin_offset 2.0
set drop(XP) [expr {$centre - $pin_offset}]
set drop(XN) [expr {$centre + $pin_offset}]
foreach net {XP XN} {
    rect metal4 [expr {$drop($net) - 0.6}] $edge [expr {$drop($net) + 0.6}] [expr {$join(XP) + 0.6}]
    via via4 1.2 $drop($net) $join($net)
}

# Bottom plates
# Each row takes its INP and INN plates down to two metal2 tracks in the channel
# below it, through a metal3 tab and a via2 outside the capm. The channel between the
# feedback rows also carries VSS for the inner dummies, VREF and OUT. The lower
# feedback row reaches it with tabs pointing up, 4 um to the side of the upper row's tabs.

set slots {INP 0 INN 1 VSS 2 VREF 3 OUT 4}

proc slot_y {r net} {
    global cy plate_half slots
    return [expr {$cy($r) - $plate_half - 0.55 - 0.8 * [dict get $slots $net]}]
}

proc tab {r c channel net u} {
    global cy points
    set x [ux $c $u]
    set y [slot_y $channel $net]
    if {$channel == $r} {
        rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$cy($r) - 7.0}]
    } else {
        rect metal3 [expr {$x - 0.25}] [expr {$cy($r) + 7.0}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    via via2 0.4 $x $y
    lappend points($channel,$net) $x
}

for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set net [lindex $plate($r,$c) 1]
        if {$net in {INP INN} || ($net in {VREF OUT} && $r == $upper_feedback)} {
            tab $r $c $r $net -2.0
        } elseif {$net in {VREF OUT}} {
            tab $r $c $upper_feedback $net 2.0
        }
    }
}

# Dummies
# Neighbouring dummies are joined in metal3, which closes the outer ring and the fence
# round the feedback units. Where a fence or ring link crosses the feedback channel
# it lands on the VSS track there.

proc east_edge {c} {
    return [expr {[mirrored $c] ? [cx $c] + 7.2 : [cx $c] + 8.66}]
}

proc west_edge {c} {
    return [expr {[mirrored $c] ? [cx $c] - 8.66 : [cx $c] - 7.2}]
}

for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        if {[lindex $plate($r,$c) 1] ne "VSS"} continue
        if {$c + 1 < $columns && [lindex $plate($r,[expr {$c + 1}]) 1] eq "VSS"} {
            rect metal3 [expr {[east_edge $c] - 0.05}] [expr {$cy($r) - 1.0}] \
                [expr {[west_edge [expr {$c + 1}]] + 0.05}] [expr {$cy($r) + 1.0}]
        }
        if {$r + 1 < $rows && [lindex $plate([expr {$r + 1}],$c) 1] eq "VSS"} {
            rect metal3 [expr {[cx $c] - 1.0}] [expr {$cy([expr {$r + 1}]) + 7.15}] \
                [expr {[cx $c] + 1.0}] [expr {$cy($r) - 7.15}]
            if {$r == $upper_feedback} {
                via via2 0.4 [cx $c] [slot_y $r VSS]
                lappend points($r,VSS) [cx $c]
            }
        }
    }
}

# Side spines
# INP is gathered on a metal3 spine left of the ring and INN on its mirror image on
# the right, both 1.5 um clear of the ring's capm. VREF and OUT leave at the sides.

set outer 9.0
set inp_x [expr {[cx 0] - $outer}]
set inn_x [expr {[cx [expr {$columns - 1}]] + $outer}]
set side_edge [expr {$outer + 2.0}]
set inp_ys {}
set inn_ys {}
foreach key [array names points] {
    lassign [split $key ,] channel net
    set y [slot_y $channel $net]
    set xs $points($key)
    switch $net {
        INP {
            lappend xs $inp_x
            via via2 0.4 $inp_x $y
            lappend inp_ys $y
        }
        INN {
            lappend xs $inn_x
            via via2 0.4 $inn_x $y
            lappend inn_ys $y
        }
        VREF {
            lappend xs [expr {[cx 0] - $side_edge + 0.25}]
            set vref_y $y
        }
        OUT {
            lappend xs [expr {[cx [expr {$columns - 1}]] + $side_edge - 0.25}]
            set out_y $y
        }
    }
    rect metal2 [expr {[lmin $xs] - 0.25}] [expr {$y - 0.25}] [expr {[lmax $xs] + 0.25}] [expr {$y + 0.25}]
}
set inp_low [expr {[lmin $inp_ys] - 0.3}]
set inn_low [expr {[lmin $inn_ys] - 0.3}]
rect metal3 [expr {$inp_x - 0.5}] $inp_low [expr {$inp_x + 0.5}] [expr {[lmax $inp_ys] + 0.3}]
rect metal3 [expr {$inn_x - 0.5}] $inn_low [expr {$inn_x + 0.5}] [expr {[lmax $inn_ys] + 0.3}]

# Pins
# XP and XN sit at the foot of their drops on the bottom edge, which faces the
# op-amp's INP and INN. VSS is on the middle link of the bottom ring.

pin INP 1 metal3 [expr {$inp_x - 0.5}] $inp_low [expr {$inp_x + 0.5}] [expr {$inp_low + 1.0}]
pin INN 2 metal3 [expr {$inn_x - 0.5}] $inn_low [expr {$inn_x + 0.5}] [expr {$inn_low + 1.0}]
pin XP 3 metal4 [expr {$drop(XP) - 0.6}] $edge [expr {$drop(XP) + 0.6}] [expr {$edge + 1.2}]
pin XN 4 metal4 [expr {$drop(XN) - 0.6}] $edge [expr {$drop(XN) + 0.6}] [expr {$edge + 1.2}]
set left [expr {[cx 0] - $side_edge}]
set right [expr {[cx [expr {$columns - 1}]] + $side_edge}]
pin VREF 5 metal2 $left [expr {$vref_y - 0.25}] [expr {$left + 1.0}] [expr {$vref_y + 0.25}]
pin OUT 6 metal2 [expr {$right - 1.0}] [expr {$out_y - 0.25}] $right [expr {$out_y + 0.25}]
set c [expr {$columns / 2 - 1}]
pin VSS 7 metal3 [expr {[east_edge $c] - 0.05}] [expr {$cy([expr {$rows - 1}]) - 1.0}] \
    [expr {[west_edge [expr {$c + 1}]] + 0.05}] [expr {$cy([expr {$rows - 1}]) + 1.0}]

select top cell
gds write zapcap_capacitor_array
quit -noprompt
