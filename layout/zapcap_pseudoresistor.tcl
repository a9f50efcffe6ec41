# zapcap_pseudoresistor: back-to-back thick-oxide pair, drawn from the kit's device generator

drc off
snap internal
load zapcap_pseudoresistor

# Helpers: layout/devices.tcl
source [file join [file dirname [info script]] devices.tcl]

# Devices
# The generator's w is a finger's width, so the schematic's W 0.84 with nf 2 is
# w 0.42. A (M1) and B (M2) are on the middle diffusions and N1 on the outer ones.
# Gate contacts are on top only, so the middle diffusions leave downwards. The two
# guard rings share their middle edge, which makes one n-well and one tap. Only M2's
# ring carries metal1 (on its bottom side), where B ties to it, so A crosses M1's ring
# on metal1 over bare local interconnect.
set device_args {w 0.42 l 8 nf 2 guard 1 botc 0}
set pitch 17.92
set m1_x [expr {-$pitch / 2}]
set m2_x [expr {$pitch / 2}]
device pfet_g5v0d10v5 M1 $m1_x 0 {*}$device_args
device pfet_g5v0d10v5 M2 $m2_x 0 {*}$device_args viagb 100

# Offsets in the generated cells
set outer 8.29
set strip_low -0.39
set strip_high 0.03
set gate_low 0.235
set gate_high 0.465
set ring_low -1.16
set ring_high -0.93
set edge -2.0

# N1 over both gates and the four outer diffusions
rect metal1 [expr {$m1_x - $outer - 0.115}] $gate_low [expr {$m2_x + $outer + 0.115}] $gate_high
foreach x [list [expr {$m1_x - $outer}] [expr {$m1_x + $outer}] [expr {$m2_x - $outer}] [expr {$m2_x + $outer}]] {
    rect metal1 [expr {$x - 0.115}] $strip_low [expr {$x + 0.115}] $gate_low
}

# B to the ring
rect metal1 [expr {$m2_x - 0.115}] $ring_low [expr {$m2_x + 0.115}] $strip_low

# Ports
# A and B leave the bottom edge at mirror positions, clear of the n-well.
pin A metal1 [expr {$m1_x - 0.115}] $edge [expr {$m1_x + 0.115}] $strip_high
pin B metal1 [expr {$m2_x - 0.115}] $edge [expr {$m2_x + 0.115}] $ring_high

select top cell
puts "zapcap_pseudoresistor bounding box (um): [lmap value [box values] {expr {$value / 200.0}}]"
gds write zapcap_pseudoresistor
quit -noprompt
