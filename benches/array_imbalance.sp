ZAPCAP capacitor array: XP and XN total capacitance

* Two copies of the array. The first drives XP and the second XN, with every other port
* at AC ground, so the current into the driven node is its whole capacitance. That takes
* in the input and feedback units, the other summing node and the wiring to every net.
vinp1 inp1 0 dc {vref}
vinn1 inn1 0 dc {vref}
vxp1 xp1 0 dc {vref} ac 1
vxn1 xn1 0 dc {vref}
vref1 vref1 0 dc {vref}
vout1 out1 0 dc {vref}
xarray1 inp1 inn1 xp1 xn1 vref1 out1 0 zapcap_capacitor_array

vinp2 inp2 0 dc {vref}
vinn2 inn2 0 dc {vref}
vxp2 xp2 0 dc {vref}
vxn2 xn2 0 dc {vref} ac 1
vref2 vref2 0 dc {vref}
vout2 out2 0 dc {vref}
xarray2 inp2 inn2 xp2 xn2 vref2 out2 0 zapcap_capacitor_array

.control
ac lin 1 1k 1k
let omega = 2 * 3.14159265358979 * 1e3
let cxp_pf = abs(i(vxp1)) / omega * 1e12
let cxn_pf = abs(i(vxn2)) / omega * 1e12
let imbalance_ff = abs(cxp_pf - cxn_pf) * 1e3
echo "cxp_pf = $&cxp_pf"
echo "cxn_pf = $&cxn_pf"
echo "imbalance_ff = $&imbalance_ff"
.endc
.end
