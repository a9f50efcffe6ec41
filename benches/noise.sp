* ZAPCAP noise: input-referred noise of the channel, 0.5 to 500 Hz

.include $ROOT/netlist/zapcap_analog.spice
.include $ROOT/netlist/zapcap_channel.spice

xdut VDDA VDDD VSS VREF INP INN OUT PD_B PARK_B SETTLE_B OUT_HIGH OUT_LOW zapcap_analog

* Supplies and reference
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}
vss VSS 0 0
vref_source vref_source 0 {vref}
rvref vref_source VREF 100

* Controls, low-active: enabled, park and fast-settle released
vpd_b PD_B 0 {vdd}
vpark_b PARK_B 0 {vdd}
vsettle_b SETTLE_B 0 {vdd}

* Leads: 10 kohm || 10 nF each, the noise is referred to the INP source
vinp inp_source 0 dc 0 ac 1
rinp inp_source INP 10k
cinp inp_source INP 10n
vinn inn_source 0 dc 0
rinn inn_source INN 10k
cinn inn_source INN 10n

* State that a release leaves
* These chokes can hold XP at VREF and XN at OUT for DC alone, as S+ and S- leave them at
* release. Above a microhertz they carry nothing. They stay open (1e30 ohm) unless ngspice's
* gmin outweighs the devices on those nodes, as it does at 27 C and below.
rhold_xp VREF hold_xp 1e30
lhold_xp hold_xp xdut.xchannel.XP 1e24
rhold_xn OUT hold_xn 1e30
lhold_xn hold_xn xdut.xchannel.XN 1e24

* Sampling load
cload OUT VSS 2p

* A copy of the array gives Cin+ for the junction estimate: INP driven, and the current
* into XP's own source read. Its sources stay at zero during .noise.
vcin_inp cin_inp 0 dc {vref} ac 0
vcin_xp cin_xp 0 dc {vref}
vcin_ref cin_ref 0 dc {vref}
xcin_array cin_inp cin_ref cin_xp cin_ref cin_ref cin_ref 0 zapcap_capacitor_array

.control
* Operating point of XP and XN
* The currents into the held nodes at two values of gmin split what gmin puts on XP and XN
* from what the devices put there. Where gmin's share is the larger, the operating point with
* the switches open is the simulator's, and the rows are read with the nodes held where a
* release leaves them. A transient fallback fails the bench (operating_point.py).
alter rhold_xp = 1
alter rhold_xn = 1
op
let xp_held = i(lhold_xp)
let xn_held = i(lhold_xn)
set xp_held = "$&xp_held"
set xn_held = "$&xn_held"
option gmin=1e-16
op
option gmin=1e-15
let xp_gmin_fa = 1e15 * ($xp_held - i(lhold_xp)) / 0.9
let xn_gmin_fa = 1e15 * ($xn_held - i(lhold_xn)) / 0.9
let xp_device_fa = 1e15 * $xp_held - xp_gmin_fa
let xn_device_fa = 1e15 * $xn_held - xn_gmin_fa
echo "xp_gmin_fa = $&xp_gmin_fa"
echo "xp_device_fa = $&xp_device_fa"
echo "xn_gmin_fa = $&xn_gmin_fa"
echo "xn_device_fa = $&xn_device_fa"
set xp_device = "$&xp_device_fa"
set xn_device = "$&xn_device_fa"
let held_at_release = (abs(xp_gmin_fa) gt abs(xp_device_fa)) + (abs(xn_gmin_fa) gt abs(xn_device_fa))
if held_at_release = 0
  alter rhold_xp = 1e30
  alter rhold_xn = 1e30
else
  let held_at_release = 1
end
echo "held_at_release = $&held_at_release"
set hold_state = "$&held_at_release"
op
let xp_from_vref_mv = 1000 * (v(xdut.xchannel.XP) - v(VREF))
let xn_from_out_mv = 1000 * (v(xdut.xchannel.XN) - v(OUT))
echo "xp_from_vref_mv = $&xp_from_vref_mv"
echo "xn_from_out_mv = $&xn_from_out_mv"

* Rest point of XP and XN
* With the hold open and gmin at 1e-19, as in the steady bench, the devices' own currents
* set XP and XN. The point is solved again with abstol and gmin ten times lower, and its
* figures go to rest_point.txt only where they hold within 0.5 mV. ngspice may reach either
* point only by its transient fallback, so operating_point.py prints them only if the section
* between the markers converged. The hold and gmin are put back before the analyses below.
echo "rest point: begin"
alter rhold_xp = 1e30
alter rhold_xn = 1e30
option gmin=1e-19
op
let rest_xp_from_vref_mv = 1000 * (v(xdut.xchannel.XP) - v(VREF))
let rest_xn_from_out_mv = 1000 * (v(xdut.xchannel.XN) - v(OUT))
set rest_xp_first = "$&rest_xp_from_vref_mv"
set rest_xn_first = "$&rest_xn_from_out_mv"
option gmin=1e-20 abstol=1e-13
op
let rest_xp_low_tolerance = 1000 * (v(xdut.xchannel.XP) - v(VREF))
let rest_xn_low_tolerance = 1000 * (v(xdut.xchannel.XN) - v(OUT))
let rest_resolution_mv = max(abs(rest_xp_low_tolerance - $rest_xp_first), abs(rest_xn_low_tolerance - $rest_xn_first))
echo "rest_resolution_mv $&rest_resolution_mv" > rest_point.txt
if rest_resolution_mv le 0.5
  echo "rest_xp_from_vref_mv $rest_xp_first" >> rest_point.txt
  echo "rest_xn_from_out_mv $rest_xn_first" >> rest_point.txt
end
option abstol=1e-12
option gmin=1e-15
if $hold_state = 1
  alter rhold_xp = 1
  alter rhold_xn = 1
end
echo "rest point: end"

* KLU breaks .noise, so the sparse solver is kept here.
noise v(OUT) vinp dec 50 0.5 500
let input_uvrms = 1e6 * inoise_total
echo "input_uvrms = $&input_uvrms"
set input_noise = "$&input_uvrms"

* Junction current on XP and XN
* ngspice's junctions are silent in .noise. The devices' own current into each node, held
* where a release leaves it, goes to junctions.txt, and the post script prints a labelled
* estimate of its shot noise, with the same again for the pseudo-resistor that returns it.
echo "i_xp_fa $xp_device" > junctions.txt
echo "i_xn_fa $xn_device" >> junctions.txt
echo "input_uvrms $input_noise" >> junctions.txt

alter vcin_inp ac = 1
alter vinp ac = 0
ac lin 1 100 100
let cin = abs(i(vcin_xp)) / (2 * pi * 100)
echo "cin $&cin" >> junctions.txt
.endc

.end
