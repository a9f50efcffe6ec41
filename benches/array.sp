ZAPCAP capacitor array: unit capacitances and the gain ratio

* Four copies of the array, each with one plate net driven and XP and XN held. The charge
* is read where it lands, in XP or XN, so that the bottom plates' own wiring to the
* substrate and to each other stays out of the ratio.
vinp1 inp1 0 dc {vref} ac 1
vxp1 xp1 0 dc {vref}
vxn1 xn1 0 dc {vref}
xarray1 inp1 q1 xp1 xn1 q1 q1 0 zapcap_capacitor_array
vq1 q1 0 dc {vref}

vref2 ref2 0 dc {vref} ac 1
vxp2 xp2 0 dc {vref}
vxn2 xn2 0 dc {vref}
xarray2 q2 q2 xp2 xn2 ref2 q2 0 zapcap_capacitor_array
vq2 q2 0 dc {vref}

vinn3 inn3 0 dc {vref} ac 1
vxp3 xp3 0 dc {vref}
vxn3 xn3 0 dc {vref}
xarray3 q3 inn3 xp3 xn3 q3 q3 0 zapcap_capacitor_array
vq3 q3 0 dc {vref}

vout4 out4 0 dc {vref} ac 1
vxp4 xp4 0 dc {vref}
vxn4 xn4 0 dc {vref}
xarray4 q4 q4 xp4 xn4 q4 out4 0 zapcap_capacitor_array
vq4 q4 0 dc {vref}

.control
ac lin 1 100 100
let omega = 2 * pi * 100
let cin_plus_pf = abs(i(vxp1)) / omega * 1e12
let cf_plus_pf = abs(i(vxp2)) / omega * 1e12
let cin_minus_pf = abs(i(vxn3)) / omega * 1e12
let cf_minus_pf = abs(i(vxn4)) / omega * 1e12
let ratio_plus = cin_plus_pf / cf_plus_pf
let ratio_minus = cin_minus_pf / cf_minus_pf
let ratio_db = 20 * log10(ratio_minus)
echo "cin_plus_pf = $&cin_plus_pf"
echo "cin_minus_pf = $&cin_minus_pf"
echo "cf_plus_pf = $&cf_plus_pf"
echo "cf_minus_pf = $&cf_minus_pf"
echo "ratio_plus = $&ratio_plus"
echo "ratio_minus = $&ratio_minus"
echo "ratio_db = $&ratio_db"
.endc
.end
