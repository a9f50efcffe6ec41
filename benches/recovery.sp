* ZAPCAP recovery: two electrode-motion steps of one sign, restored by the window detector and the sequencer

.include $ROOT/netlist/zapcap_analog.spice
.include $ROOT/netlist/zapcap_channel.spice
.include $ROOT/netlist/zapcap_sequencer.spice
.model zapcap_sequencer_cosim d_cosim simulation="$ROOT/build/cosim/zapcap_sequencer_cosim.so"

* READY rises 1.289 ms after time zero with EN at 100 us and SETTLE_COUNT at 0, so the first
* step lands 10 ms after it and the second 50 ms after the first.
.param step = 10m
.param step_time = 11.289m
.param second_step_time = 61.289m

xanalog VDDA VDDD VSS VREF INP INN OUT PD_B PARK_B SETTLE_B OUT_HIGH OUT_LOW zapcap_analog
xsequencer CLK EN VSS VSS VSS VSS RESTORE OUT_HIGH OUT_LOW PD_B PARK_B SETTLE_B READY zapcap_sequencer

* Supplies, reference, clock, enable and the host request, held low
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}
vss VSS 0 0
vref_source vref_source 0 {vref}
rvref vref_source VREF 100
vclock CLK 0 pulse(0 {vdd} 7u 20n 20n 15.24u 30.5176u)
ven EN 0 pwl(0 0 100u 0 100.02u {vdd})
vrestore RESTORE 0 0

* Leads: offset, 50 Hz common mode and the differential steps in series
* Each lead takes half of every step, with 10 us edges.
voffset_p offset_p 0 0.3
vcommon_p common_p offset_p sin(0 0.1 50)
vstep_p inp_source common_p pwl(0 0 {step_time} 0 {step_time + 10u} {step / 2}
+ {second_step_time} {step / 2} {second_step_time + 10u} {step})
rinp inp_source INP 10k
cinp inp_source INP 10n
voffset_n offset_n 0 -0.3
vcommon_n common_n offset_n sin(0 0.1 50)
vstep_n inn_source common_n pwl(0 0 {step_time} 0 {step_time + 10u} {-step / 2}
+ {second_step_time} {-step / 2} {second_step_time + 10u} {-step})
rinn inn_source INN 10k
cinn inn_source INN 10n

* Sampling load
cload OUT VSS 2p

.save v(OUT) v(VREF) v(READY) v(VDDD) v(OUT_HIGH) v(OUT_LOW)

.control
tran 5u 73m 0 10u
wrdata recovery.txt v(OUT)-v(VREF) v(READY) v(OUT_HIGH) v(OUT_LOW)
let half_supply = mean(v(VDDD)) / 2
let deviation = abs(v(OUT) - v(VREF))
let step_time = 11.289m
let second_step_time = 61.289m

* Each restore: READY falls after the step, then rises again
meas tran first_ready when v(READY)=$&half_supply rise=1
meas tran first_fall when v(READY)=$&half_supply fall=1 from=$&step_time
meas tran first_return when v(READY)=$&half_supply rise=1 from=$&first_fall
meas tran second_fall when v(READY)=$&half_supply fall=1 from=$&second_step_time
meas tran second_return when v(READY)=$&half_supply rise=1 from=$&second_fall

* OUT from VREF for 1 ms after each return
let first_end = first_return + 1m
let second_end = second_return + 1m
meas tran first_settled max deviation from=$&first_return to=$&first_end
meas tran second_settled max deviation from=$&second_return to=$&second_end

* The step itself, as OUT saw it before the restore
let first_seen = first_fall - 0.1m
meas tran first_step_out find deviation at=$&first_seen

let first_recovery_ms = 1000 * (first_end - step_time)
let second_recovery_ms = 1000 * (second_end - second_step_time)
let recovery_ms = max(first_recovery_ms, second_recovery_ms)
let recovered_mv = 1000 * max(first_settled, second_settled)
let step_out_mv = 1000 * first_step_out
let ready_ms = 1000 * first_ready
echo "ready_ms = $&ready_ms"
echo "step_out_mv = $&step_out_mv"
echo "first_recovery_ms = $&first_recovery_ms"
echo "second_recovery_ms = $&second_recovery_ms"
echo "recovery_ms = $&recovery_ms"
echo "recovered_mv = $&recovered_mv"
.endc

.end
