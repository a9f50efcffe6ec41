* ZAPCAP supply: VDDA current when enabled and when powered down

.include $ROOT/netlist/zapcap_analog.spice
.include $ROOT/netlist/zapcap_channel.spice

xdut VDDA VDDD VSS VREF INP INN OUT PD_B PARK_B SETTLE_B OUT_HIGH OUT_LOW zapcap_analog

* Supplies and reference
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}
vss VSS 0 0
vref_source vref_source 0 {vref}
rvref vref_source VREF 100

* Controls, low-active, in the sequencer's order with 5 ns edges
vpd_b PD_B 0 pwl(0 0 150u 0 150.005u {vdd})
vpark_b PARK_B 0 pwl(0 0 200u 0 200.005u {vdd})
vsettle_b SETTLE_B 0 pwl(0 0 400u 0 400.005u {vdd})

* Leads: 10 kohm || 10 nF each
vinp inp_source 0 0
rinp inp_source INP 10k
cinp inp_source INP 10n
vinn inn_source 0 0
rinn inn_source INN 10k
cinn inn_source INN 10n

* Sampling load
cload OUT VSS 2p

* Gear integration, since the trapezoidal rule rings on the supply current at large steps.
.options method=gear

.control
tran 0.5u 600u 0 2u
meas tran powerdown_current avg i(vdda) from=100u to=150u
meas tran active_current avg i(vdda) from=500u to=600u
let powerdown_na = -1e9 * powerdown_current
let active_ua = -1e6 * active_current
echo "powerdown_na = $&powerdown_na"
echo "active_ua = $&active_ua"
.endc

.end
