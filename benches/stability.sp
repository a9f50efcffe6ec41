* ZAPCAP stability: loop gain of the channel, amplifier and fast-settle modes

* The channel is wired here from its cells, as in its netlist, so that the loop can be
* opened at the op-amp's inverting input, where the gate sees the feedback network's
* low impedance and voltage injection is accurate.
xarray INP INN XP XN VREF OUT VSS zapcap_capacitor_array
xopamp VDDA VSS XP XN_GATE OUT IBIAS PD PD_B zapcap_opamp
xresistor_plus XP VREF zapcap_pseudoresistor
xresistor_minus XN OUT zapcap_pseudoresistor
xswitch XP XN OUT VREF SETTLE_B SETTLE PARK PARK_B VDDA VSS zapcap_switch
cwire_xp XP VSS 3f
cwire_xn XN VSS 3f
cwire_out OUT VSS 25f
cwire_vref VREF VSS 30f
cwire_inp INP VSS 10f
cwire_inn INN VSS 10f
cwire_ibias IBIAS VSS 10f
xbias VDDA VSS PD_B PD IBIAS IBIAS_WINDOW zapcap_bias

* State that a release leaves
* These chokes can hold XP at VREF and XN at OUT for DC alone, as S+ and S- leave them at
* release. Above a microhertz they carry nothing. They stay open (1e30 ohm) unless ngspice's
* gmin outweighs the devices on those nodes, as it does at 27 C and below.
rhold_xp VREF hold_xp 1e30
lhold_xp hold_xp XP 1e24
rhold_xn OUT hold_xn 1e30
lhold_xn hold_xn XN 1e24

* Loop break
vinject XN_GATE XN dc 0 ac 1

* Supplies, reference and switch drivers
vdda VDDA 0 {vdd}
vss VSS 0 0
vref_source vref_source 0 {vref}
rvref vref_source VREF 100
xsettle_driver SETTLE VSS VSS VDDD VDDD SETTLE_B sky130_fd_sc_hd__inv_1
xpark_driver PARK_B VSS VSS VDDD VDDD PARK sky130_fd_sc_hd__inv_1
xpd_driver PD_B VSS VSS VDDD VDDD PD sky130_fd_sc_hd__inv_1
vddd VDDD 0 {vdd}
vsettle SETTLE 0 {vdd}
vpark_b PARK_B 0 {vdd}
vpd_b PD_B 0 {vdd}

* Leads and sampling load
vinp inp_source 0 0
rinp inp_source INP 10k
cinp inp_source INP 10n
vinn inn_source 0 0
rinn inn_source INN 10k
cinn inn_source INN 10n
cload OUT VSS 2p

.control
* Fast-settle mode: S+ and S- closed
ac dec 40 1 100meg
let loop_gain = -v(XN) / v(XN_GATE)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
wrdata loop_settle.txt loop_db loop_phase
meas ac settle_crossover_hz when loop_db=0 fall=1
meas ac settle_phase find loop_phase at=$&settle_crossover_hz
let settle_pm_deg = 180 + settle_phase
echo "settle_crossover_hz = $&settle_crossover_hz"
echo "settle_pm_deg = $&settle_pm_deg"

* Amplifier mode: switches open
alter vsettle dc = 0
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
let xp_from_vref_mv = 1000 * (v(XP) - v(VREF))
let xn_from_out_mv = 1000 * (v(XN) - v(OUT))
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
let rest_xp_from_vref_mv = 1000 * (v(XP) - v(VREF))
let rest_xn_from_out_mv = 1000 * (v(XN) - v(OUT))
set rest_xp_first = "$&rest_xp_from_vref_mv"
set rest_xn_first = "$&rest_xn_from_out_mv"
option gmin=1e-20 abstol=1e-13
op
let rest_xp_low_tolerance = 1000 * (v(XP) - v(VREF))
let rest_xn_low_tolerance = 1000 * (v(XN) - v(OUT))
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

ac dec 40 1 100meg
let loop_gain = -v(XN) / v(XN_GATE)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
wrdata loop_amplifier.txt loop_db loop_phase
meas ac amplifier_crossover_hz when loop_db=0 fall=1
meas ac amplifier_phase find loop_phase at=$&amplifier_crossover_hz
let amplifier_pm_deg = 180 + amplifier_phase
echo "amplifier_crossover_hz = $&amplifier_crossover_hz"
echo "amplifier_pm_deg = $&amplifier_pm_deg"

.endc

.end
