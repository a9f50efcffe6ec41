* ZAPCAP psrr: rejection of VDDA ripple at OUT, referred to the input

.include $ROOT/netlist/zapcap_analog.spice
.include $ROOT/netlist/zapcap_channel.spice

xdut VDDA VDDD VSS VREF INP INN OUT PD_B PARK_B SETTLE_B OUT_HIGH OUT_LOW zapcap_analog

* Supplies and reference
* The ripple is on VDDA alone, and VDDD stays clean.
vdda VDDA 0 dc {vdd} ac 1
vddd VDDD 0 {vdd}
vss VSS 0 0
vref_source vref_source 0 {vref}
rvref vref_source VREF 100

* Controls, low-active: enabled, park and fast-settle released
vpd_b PD_B 0 {vdd}
vpark_b PARK_B 0 {vdd}
vsettle_b SETTLE_B 0 {vdd}

* Leads: 10 kohm || 10 nF each, differential drive switched on in the second pass
vinp inp_source 0 dc 0 ac 0
rinp inp_source INP 10k
cinp inp_source INP 10n
vinn inn_source 0 dc 0 ac 0 180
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

* Ripple on VDDA, then the differential signal, at each frequency
* The rejection is the differential gain over the gain from VDDA to OUT. Ripple of the
* printed size puts 1 uVrms at the input.
foreach frequency 50 500 1k
  alter vdda ac = 1
  alter vinp ac = 0
  alter vinn ac = 0
  ac lin 1 $frequency $frequency
  let supply_gain = mag(v(OUT)) / mag(v(VDDA))
  set supply_gain = "$&supply_gain"
  let supply_gain_db = db(supply_gain)
  echo "vdda_to_out_{$frequency}_db = $&supply_gain_db"

  alter vdda ac = 0
  alter vinp ac = 0.5
  alter vinn ac = 0.5
  ac lin 1 $frequency $frequency
  let differential_gain = mag(v(OUT)) / mag(v(inp_source) - v(inn_source))
  let rejection_db = 20 * log10(differential_gain / $supply_gain)
  let ripple_mvrms = 1e3 * 1e-6 * differential_gain / $supply_gain
  echo "rejection_{$frequency}_db = $&rejection_db"
  echo "ripple_{$frequency}_mvrms = $&ripple_mvrms"
end
.endc

.end
