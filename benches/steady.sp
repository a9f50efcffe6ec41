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
vinp inp_source 0 dc 0 ac 0.5
rinp inp_source INP 10k
cinp inp_source INP 10n
vinn inn_source 0 dc 0 ac 0.5 180
rinn inn_source INN 10k
cinn inn_source INN 10n

* Sampling load
cload OUT VSS 2p

* Rest-point search
* XP and XN are forced from VREF and OUT by these sources, so the device currents on each
* node are read as branch currents at a well-conditioned point instead of being balanced
* by the solver on a teraohm node. The chokes carry nothing above a microhertz, so an AC run
* sees the open channel held at the forced point.
vforce_xp force_xp VREF 0
rforce_xp force_xp choke_xp 1
lforce_xp choke_xp xdut.xchannel.XP 1e24
vforce_xn force_xn OUT 0
rforce_xn force_xn choke_xn 1
lforce_xn choke_xn xdut.xchannel.XN 1e24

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
* At 27 C the devices put femtoamps on XP and XN, and an operating point with those nodes
* free moves by tens of millivolts with abstol alone, because the pseudo-resistor's inner
* node is never solved tightly. So XP and XN are forced, and the rest point of each is where
* the current through its forcing source is zero, found with tight tolerances. The whole
* search runs twice, the second time with abstol and gmin ten times higher, and
* gmin_move_mv is the largest move of any printed figure between the two, or the last step
* of either search if that is larger. The figures are those of the first search, at its
* last point. abstol 1e-19 is past what ngspice converges here.
set tolerances = ( "abstol=1e-18 gmin=1e-20 reltol=1e-5 vntol=1e-9" "abstol=1e-17 gmin=1e-19 reltol=1e-5 vntol=1e-9" )
set pass = 0
foreach tolerance $tolerances
  option $tolerance
  alter vforce_xp dc = 0
  alter vforce_xn dc = 0

  * xp: bracket in 100 mV steps, then regula falsi
  dc vforce_xp -0.1 0.4 0.1
  meas dc xp_crossing when i(vforce_xp)=0 cross=1
  let xp_low = xp_crossing - 0.1
  let xp_high = xp_crossing + 0.1
  set xp_low = "$&xp_low"
  set xp_high = "$&xp_high"
  alter vforce_xp dc = $xp_low
  op
  let current = i(vforce_xp)
  set current_low = "$&current"
  alter vforce_xp dc = $xp_high
  op
  let current = i(vforce_xp)
  set current_high = "$&current"
  set guess = 0
  repeat 12
    set previous = $guess
    let guess = ($xp_low * $current_high - $xp_high * $current_low) / ($current_high - $current_low)
    set guess = "$&guess"
    alter vforce_xp dc = $guess
    op
    let current = i(vforce_xp)
    set current_guess = "$&current"
    if $current_guess * $current_low > 0
      set xp_low = $guess
      set current_low = $current_guess
      let current = $current_high / 2
      set current_high = "$&current"
    else
      set xp_high = $guess
      set current_high = $current_guess
      let current = $current_low / 2
      set current_low = "$&current"
    end
  end
  alter vforce_xp dc = $guess
  let step = 1000 * abs($guess - $previous)
  set xp_step = "$&step"

  * xn: bracket in 100 mV steps, then regula falsi
  dc vforce_xn -0.2 0.4 0.1
  meas dc xn_crossing when i(vforce_xn)=0 cross=1
  let xn_low = xn_crossing - 0.1
  let xn_high = xn_crossing + 0.1
  set xn_low = "$&xn_low"
  set xn_high = "$&xn_high"
  alter vforce_xn dc = $xn_low
  op
  let current = i(vforce_xn)
  set current_low = "$&current"
  alter vforce_xn dc = $xn_high
  op
  let current = i(vforce_xn)
  set current_high = "$&current"
  set guess = 0
  repeat 12
    set previous = $guess
    let guess = ($xn_low * $current_high - $xn_high * $current_low) / ($current_high - $current_low)
    set guess = "$&guess"
    alter vforce_xn dc = $guess
    op
    let current = i(vforce_xn)
    set current_guess = "$&current"
    if $current_guess * $current_low > 0
      set xn_low = $guess
      set current_low = $current_guess
      let current = $current_high / 2
      set current_high = "$&current"
    else
      set xn_high = $guess
      set current_high = $current_guess
      let current = $current_low / 2
      set current_low = "$&current"
    end
  end
  alter vforce_xn dc = $guess
  let step = 1000 * abs($guess - $previous)
  set xn_step = "$&step"

  let out_mv = 1000 * (v(OUT) - v(VREF))
  let xp_mv = 1000 * (v(xdut.xchannel.XP) - v(VREF))
  let xn_mv = 1000 * (v(xdut.xchannel.XN) - v(OUT))
  let search_step = max($xp_step, $xn_step)
  if $pass = 0
    echo "out_from_vref_mv = $&out_mv"
    echo "xp_from_vref_mv = $&xp_mv"
    echo "xn_from_out_mv = $&xn_mv"
    let xp_steady = v(xdut.xchannel.XP)
    set xp_steady = "$&xp_steady"
    set out_first = "$&out_mv"
    set xp_first = "$&xp_mv"
    set xn_first = "$&xn_mv"
    set step_first = "$&search_step"
    set pass = 1
  else
    let out_move = abs(out_mv - $out_first)
    let xp_move = abs(xp_mv - $xp_first)
    let xn_move = abs(xn_mv - $xn_first)
    let gmin_move_mv = max(max(out_move, max(xp_move, xn_move)), max(search_step, $step_first))
    echo "gmin_move_mv = $&gmin_move_mv"
  end
end

* Channel gain at 100 Hz at the rest point, and where a release leaves XP and XN
ac lin 1 100 100
let gain_at_rest = db(v(OUT) / (v(inp_source) - v(inn_source)))
set gain_at_rest = "$&gain_at_rest"
alter vforce_xp dc = 0
alter vforce_xn dc = 0
ac lin 1 100 100
let gain_at_release = db(v(OUT) / (v(inp_source) - v(inn_source)))
let rest_gain_change_db = $gain_at_rest - gain_at_release
echo "gain_at_rest_db = $gain_at_rest"
echo "rest_gain_change_db = $&rest_gain_change_db"

* Op-amp gain at the steady-state XP -/+ 100 mV, against mid-rail
option abstol=1e-12 gmin=1e-15 reltol=1e-3 vntol=1e-6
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
