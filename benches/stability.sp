* ZAPCAP stability: loop gain of the channel, amplifier and fast-settle modes

* The channel is wired here from its cells, as in its netlist, so that the loop can be
* opened at the op-amp's inverting input, where the gate sees the feedback network's
* low impedance and voltage injection is accurate.
xarray INP INN XP XN VREF OUT VSS zapcap_capacitor_array
xopamp VDDA VSS XP XN_GATE OUT IBIAS PD PD_B zapcap_opamp
xresistor_plus XP VREF zapcap_pseudoresistor
xresistor_minus XN OUT zapcap_pseudoresistor
xswitch XP XN OUT VREF SETTLE_B PARK PARK_B VDDA VSS zapcap_switch
cwire_xp XP VSS 3f
cwire_xn XN VSS 3f
cwire_out OUT VSS 25f
cwire_vref VREF VSS 30f
cwire_inp INP VSS 10f
cwire_inn INN VSS 10f
cwire_ibias IBIAS VSS 10f
xbias VDDA VSS PD_B PD IBIAS zapcap_bias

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
