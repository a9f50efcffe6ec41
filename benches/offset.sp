* ZAPCAP offset: output offset from VREF and the DC gain from the op-amp's inputs to OUT

.include $ROOT/netlist/zapcap_analog.spice
.include $ROOT/netlist/zapcap_channel.spice

xdut VDDA VDDD VSS VREF INP INN OUT PD_B PARK_B SETTLE_B OUT_HIGH OUT_LOW zapcap_analog

* Supplies and reference
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}
vss VSS 0 0
vref_source vref_source 0 dc {vref} ac 1
rvref vref_source VREF 100

* Controls, low-active: enabled, park released, fast-settle closed first
vpd_b PD_B 0 {vdd}
vpark_b PARK_B 0 {vdd}
vsettle_b SETTLE_B 0 0

* Leads: 10 kohm || 10 nF each, no electrode offset
vinp inp_source 0 0
rinp inp_source INP 10k
cinp inp_source INP 10n
vinn inn_source 0 0
rinn inn_source INN 10k
cinn inn_source INN 10n

* Sampling load
cload OUT VSS 2p

.control
* Offset with S+ and S- closed
* XP and XN hang on teraohms once the switches open, where the operating point is only
* as good as ngspice's current tolerance (tens of microvolts). With the switches closed
* the op-amp is a follower of VREF and OUT - VREF is its offset, which the DC gain below
* carries unchanged to the open channel.
op
let supply = v(VDDD)
let output_offset_mv = 1000 * (v(OUT) - v(VREF))
echo "output_offset_mv = $&output_offset_mv"

* DC gain with the switches open
* A conductance from XP or XN to a rail would make the gain from VREF (and from the
* op-amp's offset) to OUT differ from 1. At 1 nHz every capacitor is open.
alter vsettle_b dc = $&supply

* XP and XN at the point the DC gain is read from
* This is the operating point that the AC run below solves again. At 27 C and below,
* gmin outweighs the devices on XP and XN, so there it is the simulator's point (the ac
* bench holds these nodes instead, and the steady bench lowers gmin).
op
let xp_from_vref_mv = 1000 * (v(xdut.xchannel.XP) - v(VREF))
let xn_from_out_mv = 1000 * (v(xdut.xchannel.XN) - v(OUT))
echo "xp_from_vref_mv = $&xp_from_vref_mv"
echo "xn_from_out_mv = $&xn_from_out_mv"

ac lin 1 1e-9 1e-9
let dc_gain = mag(v(OUT)) / mag(v(VREF))
echo "dc_gain = $&dc_gain"
.endc

.end
