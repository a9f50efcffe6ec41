* ZAPCAP wake: enable to ready of two channels, SETTLE_COUNT 0 and 15, with electrode offset

.include $ROOT/netlist/zapcap_analog.spice
.include $ROOT/netlist/zapcap_channel.spice
.include $ROOT/netlist/zapcap_sequencer.spice
.model zapcap_sequencer_pair_cosim d_cosim simulation="$ROOT/build/cosim/zapcap_sequencer_pair_cosim.so"

.param eoffset = 0.3
.param enable_time = 300u
* The control block below measures from the same 300 us.

* Channel A, SETTLE_COUNT 0
xanalog_a VDDA VDDD VSS VREF_A INP_A INN_A OUT_A PD_B_A PARK_B_A SETTLE_B_A OUT_HIGH_A OUT_LOW_A zapcap_analog
vref_source_a vref_source_a 0 {vref}
rvref_a vref_source_a VREF_A 100
vinp_a inp_source_a 0 pwl(0 0 {enable_time} 0 {enable_time + 1u} {eoffset})
rinp_a inp_source_a INP_A 10k
cinp_a inp_source_a INP_A 10n
vinn_a inn_source_a 0 pwl(0 0 {enable_time} 0 {enable_time + 1u} {-eoffset})
rinn_a inn_source_a INN_A 10k
cinn_a inn_source_a INN_A 10n
cload_a OUT_A VSS 2p

* Channel B, SETTLE_COUNT 15
xanalog_b VDDA VDDD VSS VREF_B INP_B INN_B OUT_B PD_B_B PARK_B_B SETTLE_B_B OUT_HIGH_B OUT_LOW_B zapcap_analog
vref_source_b vref_source_b 0 {vref}
rvref_b vref_source_b VREF_B 100
vinp_b inp_source_b 0 pwl(0 0 {enable_time} 0 {enable_time + 1u} {eoffset})
rinp_b inp_source_b INP_B 10k
cinp_b inp_source_b INP_B 10n
vinn_b inn_source_b 0 pwl(0 0 {enable_time} 0 {enable_time + 1u} {-eoffset})
rinn_b inn_source_b INN_B 10k
cinn_b inn_source_b INN_B 10n
cload_b OUT_B VSS 2p

* Sequencers
xsequencer CLK
+ EN COUNT_LOW COUNT_LOW COUNT_LOW COUNT_LOW VSS OUT_HIGH_A OUT_LOW_A PD_B_A PARK_B_A SETTLE_B_A READY_A
+ EN COUNT_HIGH COUNT_HIGH COUNT_HIGH COUNT_HIGH VSS OUT_HIGH_B OUT_LOW_B PD_B_B PARK_B_B SETTLE_B_B READY_B
+ zapcap_sequencer_pair

* Supplies, clock and enable
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}
vss VSS 0 0
vcount_low COUNT_LOW 0 0
vcount_high COUNT_HIGH 0 {vdd}
vclock CLK 0 pulse(0 {vdd} 7u 20n 20n 15.24u 30.5176u)
ven EN 0 pwl(0 0 {enable_time} 0 {enable_time + 20n} {vdd})

.save v(OUT_A) v(VREF_A) v(READY_A) v(OUT_B) v(VREF_B) v(READY_B) v(VDDD)
+ v(xanalog_a.xchannel.XP) v(xanalog_b.xchannel.XP) v(xanalog_a.xchannel.XN) v(xanalog_b.xchannel.XN)

.control
tran 1u 3m 0 2u

wrdata wake.txt v(OUT_A)-v(VREF_A) v(OUT_B)-v(VREF_B) v(READY_A) v(READY_B)
let deviation_a = abs(v(OUT_A) - v(VREF_A))
let deviation_b = abs(v(OUT_B) - v(VREF_B))

* Disabled
meas tran disabled_a max deviation_a from=100u to=300u
meas tran disabled_b max deviation_b from=100u to=300u

* Enable to ready
let half_supply = mean(v(VDDD)) / 2
meas tran ready_a when v(READY_A)=$&half_supply rise=1
meas tran ready_b when v(READY_B)=$&half_supply rise=1
let ready_ms_a = 1000 * (ready_a - 300u)
let ready_ms_b = 1000 * (ready_b - 300u)

* Ready band for 1 ms
let end_a = ready_a + 1m
let end_b = ready_b + 1m
meas tran settled_a max deviation_a from=$&ready_a to=$&end_a
meas tran settled_b max deviation_b from=$&ready_b to=$&end_b

* Worse copy
let ready_ms = ready_ms_a
if ready_ms_b > ready_ms_a
  let ready_ms = ready_ms_b
end
let settled_mv = 1000 * settled_a
if settled_b > settled_a
  let settled_mv = 1000 * settled_b
end
let disabled_mv = 1000 * disabled_a
if disabled_b > disabled_a
  let disabled_mv = 1000 * disabled_b
end
let settled_mv_count0 = 1000 * settled_a
let settled_mv_count15 = 1000 * settled_b
echo "ready_ms = $&ready_ms"
echo "settled_mv = $&settled_mv"
echo "disabled_mv = $&disabled_mv"
echo "settled_mv_count0 = $&settled_mv_count0"
echo "settled_mv_count15 = $&settled_mv_count15"

* Offset after a release, 1 ms after READY, and where the release left XP
let offset_a = v(OUT_A) - v(VREF_A)
let offset_b = v(OUT_B) - v(VREF_B)
let xp_a = v(xanalog_a.xchannel.XP) - v(VREF_A)
let xp_b = v(xanalog_b.xchannel.XP) - v(VREF_B)
meas tran release_a find offset_a at=$&end_a
meas tran release_b find offset_b at=$&end_b
let xn_a = v(xanalog_a.xchannel.XN) - v(OUT_A)
let xn_b = v(xanalog_b.xchannel.XN) - v(OUT_B)
meas tran released_xp_a find xp_a at=$&end_a
meas tran released_xp_b find xp_b at=$&end_b
meas tran released_xn_a find xn_a at=$&end_a
meas tran released_xn_b find xn_b at=$&end_b
let release_offset_mv = 1000 * release_a
if abs(release_b) > abs(release_a)
  let release_offset_mv = 1000 * release_b
end
let released_xp_mv = 1000 * released_xp_a
if abs(released_xp_b) > abs(released_xp_a)
  let released_xp_mv = 1000 * released_xp_b
end
echo "release_offset_mv = $&release_offset_mv"
echo "released_xp_mv = $&released_xp_mv"
let released_xn_mv = 1000 * released_xn_a
if abs(released_xn_b) > abs(released_xn_a)
  let released_xn_mv = 1000 * released_xn_b
end
echo "released_xn_mv = $&released_xn_mv"
.endc

.end
