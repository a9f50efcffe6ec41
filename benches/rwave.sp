* ZAPCAP rwave: R waves on the 50 Hz common mode must never assert the window detector

.include $ROOT/netlist/zapcap_analog.spice
.include $ROOT/netlist/zapcap_channel.spice

* Two QRS complexes of rwave peak, 20 ms up and 20 ms down, at 150 beats a minute. The
* controls come from sources with 5 ns edges in the sequencer's order, so this run of a
* second needs no co-simulated clock.
.param rwave = 4m
.param beat = 0.4

xdut VDDA VDDD VSS VREF INP INN OUT PD_B PARK_B SETTLE_B OUT_HIGH OUT_LOW zapcap_analog

* Supplies and reference
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}
vss VSS 0 0
vref_source vref_source 0 {vref}
rvref vref_source VREF 100

* Controls, low-active: bias on at 0, park released at 100 us, fast-settle at 1 ms
vpd_b PD_B 0 pwl(0 0 10u 0 10.005u {vdd})
vpark_b PARK_B 0 pwl(0 0 100u 0 100.005u {vdd})
vsettle_b SETTLE_B 0 pwl(0 0 1m 0 1.005m {vdd})

* Leads: offset, 50 Hz common mode of 200 mVpp and half of each R wave
voffset_p offset_p 0 0.3
vcommon_p common_p offset_p sin(0 0.1 50)
vwave_p inp_source common_p pwl(0 0 0.2 0 0.22 {rwave / 2} 0.24 0
+ {0.2 + beat} 0 {0.22 + beat} {rwave / 2} {0.24 + beat} 0)
rinp inp_source INP 10k
cinp inp_source INP 10n
voffset_n offset_n 0 -0.3
vcommon_n common_n offset_n sin(0 0.1 50)
vwave_n inn_source common_n pwl(0 0 0.2 0 0.22 {-rwave / 2} 0.24 0
+ {0.2 + beat} 0 {0.22 + beat} {-rwave / 2} {0.24 + beat} 0)
rinn inn_source INN 10k
cinn inn_source INN 10n

* Sampling load
cload OUT VSS 2p

.save v(OUT) v(VREF) v(VDDD) v(OUT_HIGH) v(OUT_LOW)

.control
tran 20u 0.8 0 20u
wrdata rwave.txt v(OUT)-v(VREF) v(OUT_HIGH) v(OUT_LOW)
let half_supply = mean(v(VDDD)) / 2
let deviation = v(OUT) - v(VREF)
meas tran out_peak max deviation from=1.1m to=0.8
meas tran out_trough min deviation from=1.1m to=0.8
let window_out = max(v(OUT_HIGH), v(OUT_LOW))
meas tran window_peak max window_out from=1.1m to=0.8
let window_asserted = window_peak gt half_supply
let out_peak_mv = 1000 * out_peak
let out_trough_mv = 1000 * out_trough
echo "out_peak_mv = $&out_peak_mv"
echo "out_trough_mv = $&out_trough_mv"
echo "window_asserted = $&window_asserted"
.endc

.end
