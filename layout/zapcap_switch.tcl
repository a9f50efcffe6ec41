# zapcap_switch: fast-settle switches, their well drivers and the park gate

drc off
snap internal
load zapcap_switch

# Helpers: layout/devices.tcl
source [file join [file dirname [info script]] devices.tcl]

# Mirror halves
# The block is drawn as two halves about x = 0: S+ and its well drivers on the left
# (side -1), S- and its drivers on the right (side 1). A distance u from the centre
# line lands at side * u, so what one half draws is the mirror image of the other.
# Only the tracks across the centre line and the control and supply pins are drawn
# once.
proc ux {side u} {
    return [expr {$side * $u}]
}

proc urect {layer side u1 y1 u2 y2} {
    rect $layer [ux $side $u1] $y1 [ux $side $u2] $y2
}

# Vertical metal1 strip of width 0.23 centred on u
proc ustrip {side u y1 y2} {
    urect metal1 $side [expr {$u - 0.115}] $y1 [expr {$u + 0.115}] $y2
}

# Floorplan
# S+ and S- stand at the sides, each in its own n-well. Between them are two rows
# whose guard rings share edges: MWPS, MPP and MWNS in one n-well on VDDA, and MWPR,
# MPN and MWNR on the substrate, whose ring is the block's VSS tap. Gate contacts
# face away from the gap between the rows, so the drains meet there on metal1.
set switch_u 6.4
set pullup_u 2.105
set pulldown_u 1.755
set pullup_y 1.9
set pulldown_y -1.5
set top 4.3
set bottom -4.3
set edge 8.3

# Devices
# The generator's w is a finger's width, so the switches' W 11 with nf 2 is w 5.5.
# XP or XN is on the middle diffusion and the gate contacts are at the bottom, so the
# middle diffusion leaves upwards. Each switch's ring carries metal1 on the side
# facing the centre, for its well net.
set switch_args {w 5.5 l 0.35 nf 2 guard 1 topc 0}
device pfet_01v8_lvt MSP [ux -1 $switch_u] 0 {*}$switch_args viagr 100
device pfet_01v8_lvt MSM [ux 1 $switch_u] 0 {*}$switch_args viagl 100

set pullup_args {w 0.42 l 1 nf 1 guard 1 botc 0 viagt 100}
device pfet_01v8 MWPS [ux -1 $pullup_u] $pullup_y {*}$pullup_args
device pfet_01v8_lvt MPP 0 $pullup_y w 0.42 l 0.35 nf 1 guard 1 botc 0 viagt 100
device pfet_01v8 MWNS [ux 1 $pullup_u] $pullup_y {*}$pullup_args

set pulldown_args {w 0.42 l 0.5 nf 1 guard 1 topc 0 viagb 100}
device nfet_01v8_lvt MWPR [ux -1 $pulldown_u] $pulldown_y {*}$pulldown_args
device nfet_01v8_lvt MPN 0 $pulldown_y w 0.42 l 0.15 nf 1 guard 1 topc 0
device nfet_01v8_lvt MWNR [ux 1 $pulldown_u] $pulldown_y {*}$pulldown_args

# Offsets in the generated cells
set switch_strip_high 2.93
set switch_outer 0.64
set switch_ring 1.21
set switch_gate -2.89
set pullup_strip_low [expr {$pullup_y - 0.39}]
set pullup_gate [expr {$pullup_y + 0.35}]
set pulldown_strip_high [expr {$pulldown_y + 0.365}]
set pulldown_gate [expr {$pulldown_y - 0.33}]
set pulldown_ring [expr {$pulldown_y - 0.84}]

# Row devices' strips, by distance from the centre line
set pullup_outer [expr {$pullup_u + 0.645}]
set pullup_inner [expr {$pullup_u - 0.645}]
set mpp_strip 0.32
set pulldown_outer [expr {$pulldown_u + 0.395}]
set pulldown_inner [expr {$pulldown_u - 0.395}]
set mpn_strip 0.22

# Tracks in the gap between the rows, and the drains' vias below the top edge
set well_y 0.6
set low_y 0.0
set low_via 0.9
set drain_via 3.95

proc half {side} {
    global switch_u switch_strip_high switch_outer switch_ring switch_gate pullup_u pulldown_u pullup_y
    global pullup_strip_low pullup_gate pulldown_strip_high pulldown_gate
    global pullup_outer pullup_inner mpp_strip pulldown_outer pulldown_inner mpn_strip well_y low_y low_via drain_via edge

    # XP or XN up to the top edge
    ustrip $side $switch_u $switch_strip_high $drain_via
    via 1 [ux $side $switch_u] $drain_via

    # Well net
    ustrip $side $pullup_outer $well_y $pullup_strip_low
    ustrip $side $pulldown_outer $pulldown_strip_high $well_y
    urect metal1 $side [expr {$pulldown_outer - 0.115}] [expr {$well_y - 0.115}] \
        [expr {$switch_u - $switch_ring + 0.115}] [expr {$well_y + 0.115}]

    # Low end (VREF or OUT)
    # The park gate's strips and the pull-down's inner drain meet on metal1, and a
    # metal2 track takes them out to both outer strips of the switch.
    ustrip $side $mpp_strip $low_y $pullup_strip_low
    ustrip $side $mpn_strip $pulldown_strip_high $low_y
    ustrip $side $pulldown_inner $pulldown_strip_high $low_y
    urect metal1 $side 0.105 [expr {$low_y - 0.15}] [expr {$pulldown_inner + 0.115}] [expr {$low_y + 0.15}]
    via 1 [ux $side $low_via] $low_y
    foreach u [list [expr {$switch_u - $switch_outer}] [expr {$switch_u + $switch_outer}]] {
        via 1 [ux $side $u] $low_y
    }
    urect metal2 $side [expr {$low_via - 0.13}] [expr {$low_y - 0.15}] $edge [expr {$low_y + 0.15}]

    # Pull-up source to the VDDA ring
    # Its inner strip cannot pass the gate contact on metal1, so local interconnect
    # takes it sideways to the ring edge shared with MPP.
    urect locali $side [expr {$pullup_u - 1.3}] [expr {$pullup_y - 0.2}] [expr {$pullup_inner + 0.085}] $pullup_y

    # SETTLE_B at the switch's gates
    urect metal1 $side [expr {$switch_u - 0.475}] [expr {$switch_gate - 0.115}] \
        [expr {$switch_u + 0.475}] [expr {$switch_gate + 0.115}]
    via 1 [ux $side $switch_u] $switch_gate

    # SETTLE from the pull-up's gate down to the pull-down's
    via 1 [ux $side $pullup_u] $pullup_gate
    via 2 [ux $side $pullup_u] $pullup_gate
    via 1 [ux $side $pulldown_u] $pulldown_gate
    via 2 [ux $side $pullup_u] $pulldown_gate
    urect metal3 $side [expr {$pullup_u - 0.15}] $pulldown_gate [expr {$pullup_u + 0.15}] $pullup_gate
}

half -1
half 1

# Tracks across the centre line
rect metal2 [ux -1 $switch_u] [expr {$switch_gate - 0.15}] [ux 1 $switch_u] [expr {$switch_gate + 0.15}]
rect metal2 [expr {[ux -1 $pullup_u] - 0.14}] [expr {$pulldown_gate - 0.19}] \
    [expr {[ux 1 $pullup_u] + 0.14}] [expr {$pulldown_gate + 0.19}]

# VDDA ring metal1, joined across the cells
rect metal1 [expr {[ux -1 $pullup_u] - 1.19}] [expr {$pullup_y + 0.75}] \
    [expr {[ux 1 $pullup_u] + 1.19}] [expr {$pullup_y + 0.98}]

# Park gate
# PARK leaves MPN's gate on metal1, PARK_B leaves MPP's gate on metal3 beside it.
set park_b_x 0.7
rect metal1 -0.115 $bottom 0.115 $pulldown_gate
via 1 0 $pullup_gate
rect metal2 0 [expr {$pullup_gate - 0.13}] $park_b_x [expr {$pullup_gate + 0.13}]
via 2 $park_b_x $pullup_gate

# Ports
# XP and XN leave the top edge, which faces the op-amp, at mirror positions on metal2.
pin XP metal2 [expr {[ux -1 $switch_u] - 0.13}] $drain_via [expr {[ux -1 $switch_u] + 0.13}] $top
pin XN metal2 [expr {[ux 1 $switch_u] - 0.13}] $drain_via [expr {[ux 1 $switch_u] + 0.13}] $top
pin VREF metal2 [expr {-$edge}] [expr {$low_y - 0.15}] [expr {-$edge + 0.5}] [expr {$low_y + 0.15}]
pin OUT metal2 [expr {$edge - 0.5}] [expr {$low_y - 0.15}] $edge [expr {$low_y + 0.15}]
pin VDDA metal1 -0.3 [expr {$pullup_y + 0.75}] 0.3 $top
pin SETTLE_B metal2 -4.13 $bottom -3.87 [expr {$switch_gate + 0.15}]
pin SETTLE metal3 [expr {[ux -1 $pullup_u] - 0.15}] $bottom [expr {[ux -1 $pullup_u] + 0.15}] $pulldown_gate
pin PARK metal1 -0.115 $bottom 0.115 [expr {$bottom + 0.5}]
pin PARK_B metal3 [expr {$park_b_x - 0.15}] $bottom [expr {$park_b_x + 0.15}] $pullup_gate
pin VSS metal1 [expr {[ux 1 $pulldown_u] - 0.115}] $bottom [expr {[ux 1 $pulldown_u] + 0.115}] [expr {$pulldown_ring + 0.115}]

select top cell
puts "zapcap_switch bounding box (um): [lmap value [box values] {expr {$value / 200.0}}]"
gds write zapcap_switch
quit -noprompt
