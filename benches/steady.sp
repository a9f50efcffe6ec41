* ZAPCAP steady: DC state of the channel long after a release, and the op-amp's gain there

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

* Leads: 10 kohm || 10 nF each; Cin hides their DC from XP and XN
vinp inp_source 0 0
rinp inp_source INP 10k
cinp inp_source INP 10n
vinn inn_source 0 0
rinn inn_source INN 10k
cinn inn_source INN 10n

* Sampling load
cload OUT VSS 2p

* Op-amp copies for the input window at the steady state
* Each holds its inputs at a common mode CM (with the AC stimulus on INP). A DC-only servo
* (1e9 ohm and 1 F) moves INN so that OUT rests at VREF, so above a microhertz the copy is
* open-loop. CM is VREF for the reference copy and the steady-state XP -/+ 100 mV for the
* other two, set once the channel's operating point is known.
.subckt bench_ibias vdd out pdb vss
xinv pdb vss vss vdd vdd pd sky130_fd_sc_hd__inv_1
xbias vdd vss pdb pd out window zapcap_bias
xwindow_load window window vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends bench_ibias
vpd_copy pd_copy 0 0

vcm_mid cm_mid 0 {vref}
vac_mid inp_mid cm_mid dc 0 ac 1
eservo_mid servo_mid 0 out_mid VREF 1
rservo_mid servo_mid servo_mid_f 1e9
cservo_mid servo_mid_f 0 1
binn_mid inn_mid 0 v=v(cm_mid)+v(servo_mid_f)
xibias_mid VDDA ibias_mid PD_B 0 bench_ibias
xopamp_mid VDDA 0 inp_mid inn_mid out_mid ibias_mid pd_copy PD_B zapcap_opamp
cload_mid out_mid 0 2p

vcm_low cm_low 0 {vref - 0.1}
vac_low inp_low cm_low dc 0 ac 1
eservo_low servo_low 0 out_low VREF 1
rservo_low servo_low servo_low_f 1e9
cservo_low servo_low_f 0 1
binn_low inn_low 0 v=v(cm_low)+v(servo_low_f)
xibias_low VDDA ibias_low PD_B 0 bench_ibias
xopamp_low VDDA 0 inp_low inn_low out_low ibias_low pd_copy PD_B zapcap_opamp
cload_low out_low 0 2p

vcm_high cm_high 0 {vref + 0.1}
vac_high inp_high cm_high dc 0 ac 1
eservo_high servo_high 0 out_high VREF 1
rservo_high servo_high servo_high_f 1e9
cservo_high servo_high_f 0 1
binn_high inn_high 0 v=v(cm_high)+v(servo_high_f)
xibias_high VDDA ibias_high PD_B 0 bench_ibias
xopamp_high VDDA 0 inp_high inn_high out_high ibias_high pd_copy PD_B zapcap_opamp
cload_high out_high 0 2p

.control
* Steady state with the switches open
* Below 85 C the devices put less current on XP and XN than gmin's 1e-15 S does, so gmin is
* lowered here until their own currents set the operating point. The point is solved again
* with abstol and gmin ten times lower, and gmin_move_mv is the largest move of any figure.
* At 27 C the devices carry femtoamps, and that move is millivolts, so the figures of the
* point are printed only where it stays within 0.5 mV. A row that reads them is then not
* measured where ngspice cannot resolve the point.
option gmin=1e-19
op
let out_mv = 1000 * (v(OUT) - v(VREF))
let xp_mv = 1000 * (v(xdut.xchannel.XP) - v(VREF))
let xn_mv = 1000 * (v(xdut.xchannel.XN) - v(OUT))
set out_first = "$&out_mv"
set xp_first = "$&xp_mv"
set xn_first = "$&xn_mv"
let xp_steady = v(xdut.xchannel.XP)
set xp_steady = "$&xp_steady"

option gmin=1e-20 abstol=1e-13
op
let out_move = abs(1000 * (v(OUT) - v(VREF)) - $out_first)
let xp_move = abs(1000 * (v(xdut.xchannel.XP) - v(VREF)) - $xp_first)
let xn_move = abs(1000 * (v(xdut.xchannel.XN) - v(OUT)) - $xn_first)
let gmin_move_mv = max(out_move, max(xp_move, xn_move))
echo "gmin_move_mv = $&gmin_move_mv"
if gmin_move_mv le 0.5
  echo "out_from_vref_mv = $out_first"
  echo "xp_from_vref_mv = $xp_first"
  echo "xn_from_out_mv = $xn_first"
end

* Op-amp gain at the steady-state XP -/+ 100 mV, against mid-rail
option gmin=1e-15 abstol=1e-12
alter vcm_low dc = $xp_steady - 0.1
alter vcm_high dc = $xp_steady + 0.1
ac dec 10 0.01 1
meas ac gain_mid_db find vdb(out_mid) at=0.1
meas ac gain_low_db find vdb(out_low) at=0.1
meas ac gain_high_db find vdb(out_high) at=0.1
let window_low_db = gain_low_db - gain_mid_db
let window_high_db = gain_high_db - gain_mid_db
let window_db = min(window_low_db, window_high_db)
echo "window_low_db = $&window_low_db"
echo "window_high_db = $&window_high_db"
echo "window_db = $&window_db"
.endc

.end
