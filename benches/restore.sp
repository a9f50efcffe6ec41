* ZAPCAP restore: a step inside the window, then one shortest RESTORE pulse from the host

.include $ROOT/netlist/zapcap_analog.spice
.include $ROOT/netlist/zapcap_channel.spice
.include $ROOT/netlist/zapcap_sequencer.spice
.model zapcap_sequencer_cosim d_cosim simulation="$ROOT/build/cosim/zapcap_sequencer_cosim.so"

* READY rises 1.289 ms after time zero, and the step lands 10 ms after it. The pulse lasts two
* CLK periods, the shortest that the datasheet allows, and starts restore_phase of a period
* after the rising CLK edge at 12.306 ms (edge 403, counted from the first at 7 us).
.param step = 5m
.param step_time = 11.289m
.param restore_phase = 0
.param clock_period = 30.5176u
.param pulse_edge = 12.3056m
.param pulse_time = {restore_phase * clock_period + pulse_edge}
.param pulse_width = {2 * clock_period}

xanalog VDDA VDDD VSS VREF INP INN OUT PD_B PARK_B SETTLE_B OUT_HIGH OUT_LOW zapcap_analog
xsequencer CLK EN VSS VSS VSS VSS RESTORE OUT_HIGH OUT_LOW PD_B PARK_B SETTLE_B READY zapcap_sequencer

* Supplies, reference, clock, enable and the host request
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}
vss VSS 0 0
vref_source vref_source 0 {vref}
rvref vref_source VREF 100
vclock CLK 0 pulse(0 {vdd} 7u 20n 20n 15.24u 30.5176u)
ven EN 0 pwl(0 0 100u 0 100.02u {vdd})
vrestore RESTORE 0 pwl(0 0 {pulse_time} 0 {pulse_time + 20n} {vdd}
+ {pulse_time + pulse_width} {vdd} {pulse_time + pulse_width + 20n} 0)

* Leads: offset, 50 Hz common mode and the differential step in series
voffset_p offset_p 0 0.3
vcommon_p common_p offset_p sin(0 0.1 50)
vstep_p inp_source common_p pwl(0 0 {step_time} 0 {step_time + 10u} {step / 2})
rinp inp_source INP 10k
cinp inp_source INP 10n
voffset_n offset_n 0 -0.3
vcommon_n common_n offset_n sin(0 0.1 50)
vstep_n inn_source common_n pwl(0 0 {step_time} 0 {step_time + 10u} {-step / 2})
rinn inn_source INN 10k
cinn inn_source INN 10n

* Sampling load
cload OUT VSS 2p

.save v(OUT) v(VREF) v(READY) v(VDDD) v(RESTORE) v(OUT_HIGH) v(OUT_LOW)

.control
tran 5u 15m 0 10u
wrdata restore.txt v(OUT)-v(VREF) v(READY) v(RESTORE)
let half_supply = mean(v(VDDD)) / 2
let deviation = abs(v(OUT) - v(VREF))
meas tran pulse_start when v(RESTORE)=$&half_supply rise=1

* The step stays inside the window, so nothing may restore before the host asks
meas tran first_ready when v(READY)=$&half_supply rise=1
let watch_from = first_ready + 0.1m
let ready_low = v(READY) lt half_supply
meas tran early_restore max ready_low from=$&watch_from to=$&pulse_start
let window_out = max(v(OUT_HIGH), v(OUT_LOW))
meas tran window_peak max window_out from=$&watch_from to=$&pulse_start
let restores_before_pulse = early_restore
let window_before_pulse = window_peak gt half_supply
echo "restores_before_pulse = $&restores_before_pulse"
echo "window_before_pulse = $&window_before_pulse"

* The host restore
meas tran step_seen find deviation at=$&pulse_start
meas tran restore_fall when v(READY)=$&half_supply fall=1 from=$&pulse_start
meas tran restore_return when v(READY)=$&half_supply rise=1 from=$&restore_fall
let restore_end = restore_return + 1m
meas tran restore_settled max deviation from=$&restore_return to=$&restore_end
meas tran restore_offset find v(OUT) at=$&restore_end
meas tran restore_reference find v(VREF) at=$&restore_end

let step_out_mv = 1000 * step_seen
let host_recovery_ms = 1000 * (restore_end - pulse_start)
let host_recovered_mv = 1000 * restore_settled
let restore_offset_mv = 1000 * (restore_offset - restore_reference)
echo "step_out_mv = $&step_out_mv"
echo "host_recovery_ms = $&host_recovery_ms"
echo "host_recovered_mv = $&host_recovered_mv"
echo "restore_offset_mv = $&restore_offset_mv"
.endc

.end
