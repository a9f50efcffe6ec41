ZAPCAP fast-settle and park switches: on and off resistance

vdda vdda 0 {vdd}

* on-resistance over the input window, both terminals at VREF + delta, wells on their low ends
vbase1 basev 0 dc {vref}
vdelta base1 basev dc 0
vxp1 xp1 base1 dc 1m
vxn1 xn1 base1 dc 1m
xon xp1 xn1 base1 base1 0 vdda 0 vdda vdda 0 zapcap_switch

* off resistance of S+ at VREF, well on VDDA. XP has a source of its own, because a femtoamp
* branch current next to a node with microsiemens on it is lost in rounding.
vref2 vref2 0 dc {vref}
vbase2 xpbase2 0 dc {vref}
vxp2 xp2 xpbase2 dc 0 ac 0
xoff xp2 vref2 vref2 vref2 vdda 0 0 vdda vdda 0 zapcap_switch

* park gate on-resistance at VREF
vref4 vref4 0 dc {vref}
vbase4 outbase4 0 dc {vref}
vout4 out4 outbase4 dc 0
xpark vref4 out4 out4 vref4 vdda 0 vdda 0 vdda 0 zapcap_switch

.control
* The first point of a dc sweep is solved less tightly than the rest, so every sweep
* starts one step early and that point is dropped.

* on-resistance at VREF - 180 mV, VREF and VREF + 180 mV
dc vdelta -0.36 0.18 0.18
let ron_plus = 1m / (-i(vxp1)[1,3]) / 1e3
let ron_minus = 1m / (-i(vxn1)[1,3]) / 1e3
let ron_plus_kohm = vecmax(ron_plus)
let ron_minus_kohm = vecmax(ron_minus)
let ron_kohm = max(ron_plus_kohm, ron_minus_kohm)
let ron_at_vref_kohm = ron_plus[1]
echo "ron_plus_kohm = $&ron_plus_kohm"
echo "ron_minus_kohm = $&ron_minus_kohm"
echo "ron_kohm = $&ron_kohm"
echo "ron_at_vref_kohm = $&ron_at_vref_kohm"

* S+ off at 0 V, from an AC run at the operating point
* With the well on VDDA its DC current is flat, and a difference of two DC currents came out
* exactly zero.
alter vxp2 acmag = 1
ac lin 1 1m 1m
let roff_tohm = 1 / real(-i(vxp2)) / 1e12
echo "roff_tohm = $&roff_tohm"
alter vxp2 acmag = 0

* park gate on, +/- 1 mV from OUT to VREF
dc vout4 -2m 1m 1m
let ipark = -i(vout4)
let park_ron_kohm = 2m / (ipark[3] - ipark[1]) / 1e3
echo "park_ron_kohm = $&park_ron_kohm"

* the same with gmin ten times lower: once the well is on VDDA the open switch conducts less
* than gmin, so this figure rises tenfold
option gmin=1e-16
alter vxp2 acmag = 1
ac lin 1 1m 1m
let roff_low_gmin_tohm = 1 / real(-i(vxp2)) / 1e12
echo "roff_low_gmin_tohm = $&roff_low_gmin_tohm"
.endc
.end
