* ZAPCAP drift: mean of OUT under a large tone, over seconds after the release

.include $ROOT/netlist/zapcap_analog.spice
.include $ROOT/netlist/zapcap_channel.spice

.param tone = 5m

xdut VDDA VDDD VSS VREF INP INN OUT PD_B PARK_B SETTLE_B OUT_HIGH OUT_LOW zapcap_analog

* Supplies and reference
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}
vss VSS 0 0
vref_source vref_source 0 {vref}
rvref vref_source VREF 100

* Controls, low-active, 5 ns edges: park released at 100 us, fast-settle at 1 ms
vpd_b PD_B 0 {vdd}
vpark_b PARK_B 0 pwl(0 0 100u 0 100.005u {vdd})
vsettle_b SETTLE_B 0 pwl(0 0 1m 0 1.005m {vdd})

* Leads: 50 Hz common mode of 200 mVpp and the differential tone at 100 Hz, tone peak to peak
* Each lead takes a quarter of tone as its amplitude, so INP - INN swings tone peak to peak.
vcommon_p common_p 0 sin(0 0.1 50)
vtone_p inp_source common_p sin(0 {tone / 4} 100)
rinp inp_source INP 10k
cinp inp_source INP 10n
vcommon_n common_n 0 sin(0 0.1 50)
vtone_n inn_source common_n sin(0 {-tone / 4} 100)
rinn inn_source INN 10k
cinn inn_source INN 10n

* Sampling load
cload OUT VSS 2p

.save v(OUT) v(VREF) v(VDDD) v(OUT_HIGH) v(OUT_LOW)

.control
* A 20 us step resolves the tone well enough for its mean, which moves over seconds.
tran 20u 2 0 20u
let deviation = v(OUT) - v(VREF)
meas tran mean_early avg deviation from=0.08 to=0.1
meas tran mean_half avg deviation from=0.48 to=0.5
meas tran mean_one avg deviation from=0.98 to=1
meas tran mean_two avg deviation from=1.98 to=2
let mean_100ms_mv = 1000 * mean_early
let mean_500ms_mv = 1000 * mean_half
let mean_1s_mv = 1000 * mean_one
let mean_2s_mv = 1000 * mean_two
echo "mean_100ms_mv = $&mean_100ms_mv"
echo "mean_500ms_mv = $&mean_500ms_mv"
echo "mean_1s_mv = $&mean_1s_mv"
echo "mean_2s_mv = $&mean_2s_mv"

* The window detector must never assert after the release
let half_supply = mean(v(VDDD)) / 2
let window_out = max(v(OUT_HIGH), v(OUT_LOW))
meas tran window_peak max window_out from=1.1m to=2
meas tran out_peak max deviation from=1.1m to=2
meas tran out_trough min deviation from=1.1m to=2
let window_asserted = window_peak gt half_supply
let out_peak_mv = 1000 * out_peak
let out_trough_mv = 1000 * out_trough
echo "out_peak_mv = $&out_peak_mv"
echo "out_trough_mv = $&out_trough_mv"
echo "window_asserted = $&window_asserted"
.endc

.end
