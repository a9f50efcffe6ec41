* ZAPCAP channel: whole circuit with the sequencer, a 75 Hz tone behind electrode offset and 50 Hz common mode

.include $ROOT/netlist/zapcap_analog.spice
.include $ROOT/netlist/zapcap_channel.spice
.include $ROOT/netlist/zapcap_sequencer.spice
.model zapcap_sequencer_cosim d_cosim simulation="$ROOT/build/cosim/zapcap_sequencer_cosim.so"

* Fast-settle release lands at 1.0446 ms, where the 50 Hz phase has advanced 18.8 deg.
* release_phase 90 puts the release at a common-mode crest, -90 at a trough.
.param release_phase = 90
.param cm_phase = {release_phase - 18.8}

xanalog VDDA VDDD VSS VREF INP INN OUT PD_B PARK_B SETTLE_B OUT_HIGH OUT_LOW zapcap_analog
xsequencer CLK EN VSS VSS VSS VSS VSS OUT_HIGH OUT_LOW PD_B PARK_B SETTLE_B READY zapcap_sequencer

* Supplies, reference, clock and enable
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}
vss VSS 0 0
vref_source vref_source 0 {vref}
rvref vref_source VREF 100
vclock CLK 0 pulse(0 {vdd} 7u 20n 20n 15.24u 30.5176u)
ven EN 0 pwl(0 0 100u 0 100.02u {vdd})

* Leads: offset, 50 Hz common mode and the 2 mVpp differential tone in series
* The tone sits at 75 Hz, off the mains harmonics, so that common mode rectified on XP or XN
* lands in bins of its own (50, 100 and 150 Hz) and never reads as gain.
voffset_p offset_p 0 0.3
vcommon_p common_p offset_p sin(0 0.1 50 0 0 {cm_phase})
vtone_p inp_source common_p sin(0 0.5m 75)
rinp inp_source INP 10k
cinp inp_source INP 10n
voffset_n offset_n 0 -0.3
vcommon_n common_n offset_n sin(0 0.1 50 0 0 {cm_phase})
vtone_n inn_source common_n sin(0 -0.5m 75)
rinn inn_source INN 10k
cinn inn_source INN 10n

* Sampling load
cload OUT VSS 2p

.save v(OUT) v(VREF) v(inp_source) v(inn_source) v(READY) v(VDDD) v(OUT_HIGH) v(OUT_LOW)
+ v(xanalog.xchannel.XP) v(xanalog.xchannel.XN)

.control
tran 2u 42m 0 5u
wrdata channel.txt v(OUT)-v(VREF) v(inp_source)-v(inn_source) v(READY)
let half_supply = mean(v(VDDD)) / 2
meas tran ready_time when v(READY)=$&half_supply rise=1
let ready_ms = 1000 * ready_time
echo "ready_ms = $&ready_ms"

* No restore over the run
* READY must stay high from its first rise to the end, and neither window output may
* assert after the release.
let ready_low = v(READY) lt half_supply
let ready_settled_time = ready_time + 0.1m
meas tran ready_low_after max ready_low from=$&ready_settled_time to=42m
let window_out = max(v(OUT_HIGH), v(OUT_LOW))
meas tran window_peak max window_out from=1.2m to=42m
let restores = ready_low_after
let window_asserted = window_peak gt half_supply
echo "restores = $&restores"
echo "window_asserted = $&window_asserted"

* Tone gain over exactly 3 periods of 75 Hz and 2 of 50 Hz, after READY
* The window opens at 2 ms, so a READY later than that leaves the gain unprinted.
if ready_time < 2m
  linearize v(OUT) v(VREF) v(inp_source) v(inn_source) v(xanalog.xchannel.XP) v(xanalog.xchannel.XN)

  * Samples 1000 to 20999 of the 2 us grid are 2 ms to 42 ms, end excluded.
  let sample_time = time[1000,20999]
  let output = v(OUT)[1000,20999] - v(VREF)[1000,20999]
  let input = v(inp_source)[1000,20999] - v(inn_source)[1000,20999]
  let output = output - mean(output)
  let input = input - mean(input)
  let phase = 2 * pi * 75 * sample_time
  let output_amplitude = 2 * sqrt(mean(output * cos(phase))^2 + mean(output * sin(phase))^2)
  let input_amplitude = 2 * sqrt(mean(input * cos(phase))^2 + mean(input * sin(phase))^2)
  let gain_db = 20 * log10(output_amplitude / input_amplitude)
  let window_ms = 1000 * (sample_time[19999] - sample_time[0])
  echo "window_ms = $&window_ms"
  echo "gain_db = $&gain_db"

  * Common mode that reached OUT, at the mains frequency and its second harmonic
  let phase = 2 * pi * 50 * sample_time
  let mains_out_mv = 2e3 * sqrt(mean(output * cos(phase))^2 + mean(output * sin(phase))^2)
  let phase = 2 * pi * 100 * sample_time
  let mains_second_out_mv = 2e3 * sqrt(mean(output * cos(phase))^2 + mean(output * sin(phase))^2)
  echo "mains_out_mv = $&mains_out_mv"
  echo "mains_second_out_mv = $&mains_second_out_mv"

  * Where XP and XN sit over the window
  let xp_from_vref = v(xanalog.xchannel.XP)[1000,20999] - v(VREF)[1000,20999]
  let xn_from_out = v(xanalog.xchannel.XN)[1000,20999] - v(OUT)[1000,20999]
  let xp_from_vref_mv = 1000 * mean(xp_from_vref)
  let xn_from_out_mv = 1000 * mean(xn_from_out)
  echo "xp_from_vref_mv = $&xp_from_vref_mv"
  echo "xn_from_out_mv = $&xn_from_out_mv"
end
.endc

.end
