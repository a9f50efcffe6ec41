# zapcap_opamp: two-stage Miller op-amp, drawn from the kit's device generators

drc off
snap internal
load zapcap_opamp

# Helpers: layout/devices.tcl
source [file join [file dirname [info script]] devices.tcl]

# Turns a placed device by 90 degrees about its own centre.
proc turn {name x y} {
    select cell $name
    rotate 90
    set b [box values]
    shift [expr {round($x * 200) - ([lindex $b 0] + [lindex $b 2]) / 2}] \
        [expr {round($y * 200) - ([lindex $b 1] + [lindex $b 3]) / 2}]
    select clear
}

# Device kinds: generator and parameters, pitch px (ring to ring), the x offset sd of
# the drain (left) and source (right) metal1 strips, their ends sdlo and sdhi, and
# the gate strip's centre and half length. Every unit has its own guard ring, and
# neighbours share ring edges.
set kinds {
    pair   {gen nfet_01v8_lvt args {w 10 l 4 nf 1 guard 1}
            px 5.43 sd 2.145 sdlo -5.0 sdhi 5.0 gate 5.275 gx 1.98}
    bias   {gen nfet_01v8 args {w 4 l 2 nf 1 guard 1 botc 0 viagb 100}
            px 3.43 sd 1.145 sdlo -2.155 sdhi 1.845 gate 2.12 gx 0.98}
    mirror {gen pfet_01v8_lvt args {w 2 l 12 nf 1 guard 1 botc 0 viagb 100}
            px 13.43 sd 6.145 sdlo -1.18 sdhi 0.82 gate 1.14 gx 5.98}
    second {gen pfet_01v8_lvt args {w 2 l 6 nf 1 guard 1 botc 0 viagb 100}
            px 7.43 sd 3.145 sdlo -1.18 sdhi 0.82 gate 1.14 gx 2.98}
    pswitch {gen pfet_01v8 args {w 0.42 l 0.5 nf 1 guard 1 botc 0 viagb 100}
            px 1.93 sd 0.395 sdlo -0.39 sdhi 0.03 gate 0.35 gx 0.23}
    nswitch {gen nfet_01v8 args {w 0.42 l 0.5 nf 1 guard 1 botc 0 viagb 100}
            px 1.93 sd 0.395 sdlo -0.365 sdhi 0.055 gate 0.33 gx 0.23}
}

proc kind {name key} {
    global kinds
    return [dict get [dict get $kinds $name] $key]
}

# Places a row of units {NAME ROLE} from the left ring edge x0, with their origins
# on y, and returns their centres. The caller wires each role.
proc row {kindname x0 y units {extra {}}} {
    set px [kind $kindname px]
    set x [expr {$x0 + $px / 2.0}]
    set centres {}
    foreach unit $units {
        lassign $unit name role
        device [kind $kindname gen] $name $x $y {*}[kind $kindname args] {*}$extra
        lappend centres $x
        set x [expr {$x + $px}]
    }
    return $centres
}

# Shorts a dummy's drain, gate and source to its guard ring metal at ring_y. The
# pair's dummies get one block of metal1. Elsewhere each strip gets its own tie and
# the gate a corner bridge to the drain, because a block over a wide PMOS would
# come under the wide-metal spacing rule next to the neighbouring row.
proc tie_dummy {kindname x y ring_y} {
    set sd [kind $kindname sd]
    set gate [kind $kindname gate]
    if {$kindname eq "pair"} {
        set far [expr {$ring_y > $y ? $y - $gate - 0.115 : $y + $gate + 0.115}]
        rect metal1 [expr {$x - $sd - 0.115}] [expr {min($far, $ring_y)}] [expr {$x + $sd + 0.115}] [expr {max($far, $ring_y)}]
        return
    }
    foreach side {-1 1} {
        rect metal1 [expr {$x + $side * $sd - 0.115}] $ring_y [expr {$x + $side * $sd + 0.115}] \
            [expr {$y + [kind $kindname sdlo] + 0.1}]
    }
    rect metal1 [expr {$x - $sd - 0.115}] [expr {$y + [kind $kindname sdhi] - 0.1}] \
        [expr {$x - [kind $kindname gx] + 0.1}] [expr {$y + $gate + 0.115}]
}

# Ties a source strip (right) to the bottom guard ring metal.
proc tie_source {kindname x y ring_y} {
    set sd [kind $kindname sd]
    rect metal1 [expr {$x + $sd - 0.115}] $ring_y [expr {$x + $sd + 0.115}] [expr {$y + [kind $kindname sdlo] + 0.1}]
}

proc drain_via {kindname x y track} {
    via 1 [expr {$x - [kind $kindname sd]}] $track
}

proc source_via {kindname x y track} {
    via 1 [expr {$x + [kind $kindname sd]}] $track
}

proc gate_via {kindname x y {side 1}} {
    via 1 $x [expr {$y + $side * [kind $kindname gate]}]
}

# Metal2 track of height 0.4 centred on y
proc track {x1 x2 y} {
    rect metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# Metal3 trunk of width 0.4 centred on x, with a via2 at every listed y
proc trunk {x y1 y2 taps} {
    rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    foreach y $taps {
        via 2 $x $y
    }
}

# Miller capacitor
# Seven by two units of 20 x 20 um along the bottom edge. Their top plates (NZ) are
# joined by metal4 stubs at the top edge, so the array faces the nulling resistor;
# the bottom plates (OUT) are merged into one metal3 plate.
set cc_x 82.0
set cc_y 21.6
device cap_mim_m3_1 CC $cc_x $cc_y w 20 l 20 nx 7 ny 2
rect metal3 [expr {$cc_x - 80.11}] [expr {$cc_y - 21.0}] [expr {$cc_x + 80.11}] [expr {$cc_y + 21.0}]

# NZ bus over the stubs of the top plates
set nz_y 44.2
rect metal4 4.9 [expr {$nz_y - 0.5}] 150.71 [expr {$nz_y + 0.5}]
for {set k 0} {$k < 7} {incr k} {
    set stub [expr {$cc_x - 70.17 + 23.06 * $k}]
    rect metal4 $stub [expr {$cc_y + 21.5}] [expr {$stub + 0.52}] [expr {$nz_y - 0.4}]
}

# Nulling resistor
# Two straight 150 um bars, turned to run along the capacitor, with both NZ and N1
# at the left end and NR1 joined at the right. RZ_0's guard ring carries metal1
# along its top side, which is tied to VSS.
set rz_x 82.0
set rz1_y 44.2
set rz0_y [expr {$rz1_y + 1.82}]
device res_high_po_0p69 RZ_1 0 0 w 0.69 l 150 guard 1
turn RZ_1 $rz_x $rz1_y
device res_high_po_0p69 RZ_0 0 0 w 0.69 l 150 guard 1 viagl 100
turn RZ_0 $rz_x $rz0_y
set rz_left [expr {$rz_x - 76.0}]
set rz_right [expr {$rz_x + 76.0}]
rect metal1 [expr {$rz_right - 0.5}] [expr {$rz1_y - 0.2}] [expr {$rz_right + 0.5}] [expr {$rz0_y + 0.2}]

# NZ: resistor end up to the metal4 bus
via 1 [expr {$rz_left - 0.4}] $rz1_y
rect metal2 [expr {$rz_left - 0.53}] [expr {$rz1_y - 0.18}] [expr {$rz_left + 0.64}] [expr {$rz1_y + 0.18}]
via 2 [expr {$rz_left + 0.5}] $rz1_y
rect metal3 [expr {$rz_left + 0.3}] [expr {$rz1_y - 0.2}] [expr {$rz_left + 1.5}] [expr {$rz1_y + 0.2}]
via 3 [expr {$rz_left + 1.3}] $rz1_y

# One row of common-source units: sources and dummies to the rail, each drain to the
# track that its role names
proc common_source_row {kind y rail drains units centres} {
    foreach unit $units x $centres {
        lassign $unit name role
        if {$role eq "dummy"} {
            tie_dummy $kind $x $y $rail
            continue
        }
        tie_source $kind $x $y $rail
        gate_via $kind $x $y
        drain_via $kind $x $y [dict get $drains $role]
    }
}

# Transistor band
# The input pair sits at the left with the trunks between it and the loads; the
# mirror, the second stage and the bias row are stacked to its right.
set vss_y 50.0
set pair_x 6.0
set pair_y2 [expr {$vss_y + 5.785}]
set pair_y1 [expr {$pair_y2 + 11.57}]
set right_x 46.0

# Input pair, common centroid
# Each side is four units, ABBA over BAAB, so both halves share one centre in x
# and in y. Dummies end every row. Every row takes INN on its gates' top contacts and
# INP on the bottom ones, so the INP wiring is the INN wiring mirrored about the
# pair's axis between the rows, as are the units and their drains.
set pair_rows [list \
    1 $pair_y1 {D A B B A D} {viagt 100} \
    2 $pair_y2 {D B A A B D} {viagb 100}]
set pair_axis [expr {$pair_y2 + 5.785}]
set gate_left 2.6
set unit_a 0
set unit_b 0
foreach {r y pattern extra} $pair_rows {
    set n3 [expr {$y + 3.0}]
    set tail $y
    set n1 [expr {$y - 3.0}]
    set units {}
    set k 0
    foreach role $pattern {
        switch $role {
            D {lappend units [list MPAIRDUMMY_${r}_$k dummy]}
            A {lappend units [list M1_$unit_a A]; incr unit_a}
            B {lappend units [list M2_$unit_b B]; incr unit_b}
        }
        incr k
    }
    set centres [row pair $pair_x $y $units $extra]
    set ring [expr {$r == 1 ? $y + 5.785 : $y - 5.785}]
    foreach unit $units x $centres {
        lassign $unit name role
        switch $role {
            dummy {tie_dummy pair $x $y $ring}
            A {drain_via pair $x $y $n3; source_via pair $x $y $tail; gate_via pair $x $y 1}
            B {drain_via pair $x $y $n1; source_via pair $x $y $tail; gate_via pair $x $y -1}
        }
    }
    rect metal1 $pair_x [expr {$ring - 0.115}] [expr {$pair_x + 6 * 5.43}] [expr {$ring + 0.115}]
    track $gate_left 33.0 [expr {$y + 5.275}]
    track $gate_left 33.0 [expr {$y - 5.275}]
    track $pair_x 39.8 $n3
    track $pair_x 42.6 $tail
    track $pair_x 41.2 $n1
}

# VSS strap along the pair's left ring, joining its two ring rails
rect metal1 [expr {$pair_x - 0.15}] $vss_y [expr {$pair_x + 0.15}] [expr {$pair_y1 + 5.785}]

# Bias row
# M8 sits between the two tail units and the sink units flank them four and four,
# so every copy of the mirror shares M8's centre. Dummies end the row.
set bias_y [expr {$vss_y + 2.63}]
set bias_out [expr {$bias_y + 1.2}]
set bias_tail [expr {$bias_y - 0.1}]
set bias_ibias [expr {$bias_y - 1.3}]
set units [list {MBIASDUMMY_0 dummy} {M7_0 out} {M7_1 out} {M7_2 out} {M7_3 out} \
    {M5_0 tail} {M8 ibias} {M5_1 tail} {M7_4 out} {M7_5 out} {M7_6 out} {M7_7 out} {MBIASDUMMY_1 dummy}]
set centres [row bias $right_x $bias_y $units]
common_source_row bias $bias_y $vss_y [list out $bias_out tail $bias_tail ibias $bias_ibias] $units $centres
set bias_end [expr {$right_x + 13 * 3.43}]
track 43.6 [expr {$bias_end - 1.7}] [expr {$bias_y + 2.12}]
track $right_x 91.7 $bias_out
track 42.2 [expr {$bias_end - 5.0}] $bias_tail
track 43.6 89.43 $bias_ibias

# Power-down pull-down MPD1, clear of the OUT trunk
set mpd_x 94.0
set mpd_y [expr {$vss_y + 0.84}]
device nfet_01v8 MPD1 $mpd_x $mpd_y {*}[kind nswitch args]
tie_source nswitch $mpd_x $mpd_y $vss_y
set mpd_drain [expr {$mpd_y - 0.18}]
drain_via nswitch $mpd_x $mpd_y $mpd_drain
gate_via nswitch $mpd_x $mpd_y
rect metal2 89.17 [expr {$mpd_drain - 0.18}] [expr {$mpd_x - 0.265}] [expr {$mpd_drain + 0.18}]
rect metal2 89.17 [expr {$mpd_drain - 0.18}] 89.43 [expr {$bias_ibias + 0.2}]

# VSS rail over the bottom ring of the pair, the bias row and MPD1
rect metal1 $pair_x [expr {$vss_y - 0.115}] [expr {$mpd_x + 0.965}] [expr {$vss_y + 0.115}]
foreach x {10.0 60.0 80.0} {
    rect metal1 [expr {$x - 0.15}] [expr {$rz0_y + 0.8}] [expr {$x + 0.15}] $vss_y
}

# PMOS rows
# The mirror lies on top, nearest the trunks from the pair's drains, and the second
# stage under it, across the OUT trunk. They share one n-well and a VDDA ring rail.
# The mirror is interdigitated ABBA (M3 M4 M4 M3) with dummies at both ends.
set second_ring [expr {$pair_y1 + 5.785 - 6.62}]
set second_y [expr {$second_ring + 1.655}]
set mirror_y [expr {$second_y + 3.31}]
set mirror_ring [expr {$mirror_y - 1.655}]

set mirror_n3 [expr {$mirror_y - 0.75}]
set mirror_n1 [expr {$mirror_y + 0.35}]
set units {{MMIRRORDUMMY_0 dummy} {M3_0 n3} {M4_0 n1} {M4_1 n1} {M3_1 n3} {MMIRRORDUMMY_1 dummy}}
set centres [row mirror $right_x $mirror_y $units]
common_source_row mirror $mirror_y $mirror_ring [list n3 $mirror_n3 n1 $mirror_n1] $units $centres
set mirror_end [expr {$right_x + 6 * 13.43}]
track 39.4 [expr {$mirror_end - 7.0}] [expr {$mirror_y + 1.14}]
track 40.8 [expr {$mirror_end - 0.5}] $mirror_n1
track 39.4 [expr {$mirror_end - 0.5}] $mirror_n3
rect metal1 $right_x [expr {$mirror_ring - 0.115}] $mirror_end [expr {$mirror_ring + 0.115}]

# Second stage, eight units of M6 between two dummies
set second_out [expr {$second_y + 0.35}]
set units {{MSECONDDUMMY_0 dummy}}
for {set k 0} {$k < 8} {incr k} {lappend units [list M6_$k out]}
lappend units {MSECONDDUMMY_1 dummy}
set centres [row second $right_x $second_y $units {gtc 0}]
common_source_row second $second_y $second_ring [list out $second_out] $units $centres
set second_end [expr {$right_x + 10 * 7.43}]
track 40.8 [expr {$second_end - 4.0}] [expr {$second_y + 1.14}]
track $right_x $second_end $second_out

# Power-down pull-ups MPU1 (N3) and MPU2 (N1), at the end of the second stage
set mpu_y [expr {$second_ring + 0.865}]
set mpu1_x [expr {$second_end + 0.965}]
set mpu2_x [expr {$mpu1_x + 1.93}]
set mpu_drain [expr {$mpu_y - 0.18}]
foreach name {MPU1 MPU2} x [list $mpu1_x $mpu2_x] target [list $mirror_n3 $mirror_n1] contacts {0 1} {
    device pfet_01v8 $name $x $mpu_y {*}[kind pswitch args] glc $contacts
    tie_source pswitch $x $mpu_y $second_ring
    drain_via pswitch $x $mpu_y $mpu_drain
    gate_via pswitch $x $mpu_y
    trunk [expr {$x - 0.395}] [expr {$mpu_drain - 0.2}] [expr {$target + 0.2}] [list $mpu_drain $target]
}

# The switches' n-well is filled up to the mirror's, which lies closer than the well spacing.
rect nwell $second_end $second_ring [expr {$mirror_end + 0.265}] $mirror_ring

# VDDA rails and straps
rect metal1 $right_x [expr {$second_ring - 0.115}] [expr {$mpu2_x + 0.965}] [expr {$second_ring + 0.115}]
foreach x [list $right_x [expr {$mirror_end - 1.0}]] {
    rect metal1 [expr {$x - 0.15}] $second_ring [expr {$x + 0.15}] $mirror_ring
}

# Trunks between the pair and the loads
trunk 39.6 [expr {$pair_y2 + 3.0 - 0.2}] [expr {$mirror_y + 1.14 + 0.2}] \
    [list [expr {$pair_y2 + 3.0}] [expr {$pair_y1 + 3.0}] [expr {$mirror_y + 1.14}]]
rect metal2 39.4 [expr {$pair_y1 + 3.0 - 0.2}] 39.8 [expr {$mirror_n3 + 0.2}]
set n1_y 48.4
trunk 41.0 [expr {$n1_y - 0.2}] [expr {$mirror_n1 + 0.2}] \
    [list $n1_y [expr {$pair_y2 - 3.0}] [expr {$pair_y1 - 3.0}] [expr {$second_y + 1.14}] $mirror_n1]
trunk 42.4 [expr {$bias_tail - 0.2}] [expr {$pair_y1 + 0.2}] [list $bias_tail $pair_y2 $pair_y1]
trunk 43.8 [expr {$bias_ibias - 0.2}] [expr {$bias_y + 2.12 + 0.2}] [list $bias_ibias [expr {$bias_y + 2.12}]]

# Gate trunks
# Both nets have one track on each side of the pair's axis, so their trunks overlap
# across it and can't lie on one x. INN's trunk is 1 um further out than INP's, and
# every gate track runs out past both trunks, so each trunk crosses one track of the
# other net. That offset is the only place where the two nets are not mirror images.
set inn_x 3.0
set inp_x 4.0
trunk $inn_x [expr {$pair_y2 + 5.275 - 0.2}] [expr {$pair_y1 + 5.275 + 0.2}] \
    [list [expr {$pair_y2 + 5.275}] [expr {$pair_y1 + 5.275}]]
trunk $inp_x [expr {$pair_y2 - 5.275 - 0.2}] [expr {$pair_y1 - 5.275 + 0.2}] \
    [list [expr {$pair_y2 - 5.275}] [expr {$pair_y1 - 5.275}]]

# N1 down to the resistor's left end
# The jog passes 2 um under INP's lower gate track and takes about 0.6 fF of INP's
# capacitance to VSS over to N1. INP's total stays equal to INN's.
track [expr {$rz_left - 0.6}] 41.2 $n1_y
rect metal2 [expr {$rz_left - 0.53}] [expr {$rz0_y - 0.18}] [expr {$rz_left - 0.27}] $n1_y
via 1 [expr {$rz_left - 0.4}] $rz0_y

# OUT trunk from the second stage and the sink down onto the capacitor's bottom plate
trunk 91.5 [expr {$cc_y + 20.4}] [expr {$second_out + 0.2}] [list $bias_out $second_out]

# Power-down inputs, brought out to the right edge
set pd_y 57.2
rect metal2 [expr {$mpd_x - 0.13}] [expr {$mpd_y + 0.33}] [expr {$mpd_x + 0.13}] [expr {$pd_y + 0.2}]
track [expr {$mpd_x - 0.13}] 128.0 $pd_y
set pdb_y [expr {$mpu_y + 0.35}]
rect metal2 [expr {$mpu1_x - 0.13}] [expr {$pdb_y - 0.18}] 128.0 [expr {$pdb_y + 0.18}]

# Input stubs
# INP and INN leave on metal4 at the left edge, the same distance below and above the
# pair's axis. In the channel the op-amp is to be turned a quarter turn clockwise, so
# that this edge faces XP and XN on the array's bottom edge. Both stubs run on to
# INP's trunk, the inner one.
set pin_offset 2.0
foreach net {INP INN} side {-1 1} x [list $inp_x $inn_x] {
    set y [expr {$pair_axis + $side * $pin_offset}]
    rect metal4 1.0 [expr {$y - 0.3}] [expr {$inp_x + 0.3}] [expr {$y + 0.3}]
    via 3 $x $y
}

# Ports
pin VDDA metal1 $right_x [expr {$mirror_ring - 0.115}] [expr {$right_x + 1.0}] [expr {$mirror_ring + 0.115}]
pin VSS metal1 $pair_x [expr {$vss_y - 0.115}] [expr {$pair_x + 1.0}] [expr {$vss_y + 0.115}]
pin INP metal4 1.0 [expr {$pair_axis - $pin_offset - 0.3}] 2.0 [expr {$pair_axis - $pin_offset + 0.3}]
pin INN metal4 1.0 [expr {$pair_axis + $pin_offset - 0.3}] 2.0 [expr {$pair_axis + $pin_offset + 0.3}]
pin OUT metal3 91.3 47.5 91.7 48.5
pin IBIAS metal3 43.6 52.5 44.0 53.5
pin PD metal2 127.0 [expr {$pd_y - 0.2}] 128.0 [expr {$pd_y + 0.2}]
pin PD_B metal2 127.0 [expr {$pdb_y - 0.18}] 128.0 [expr {$pdb_y + 0.18}]

select top cell
puts "zapcap_opamp bounding box (um): [lmap value [box values] {expr {$value / 200.0}}]"
gds write zapcap_opamp
quit -noprompt
