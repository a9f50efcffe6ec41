* zapcap_opamp: open-loop gain over the input window, loop gain in both channel loops, supply current

* Width of S-, as in zapcap_switch
.param wsw=11

* Bias from the real bias cell, one per op-amp copy
.subckt bench_ibias vdd out pdb vss
xinv pdb vss vss vdd vdd pd sky130_fd_sc_hd__inv_1
xbias vdd vss pdb pd out window zapcap_bias
xwindow_load window window vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends bench_ibias

* ---------------------------------------------------------------- supplies and controls
Vdd vdda 0 {vdd}
Vrefs vref 0 {vref}
Vpd pd 0 0
Vpdb pdb 0 {vdd}

* ---------------------------------------------------------------- open loop over the input window
* INP sits at the common mode CM (with the AC stimulus); a DC-only servo (E source, 1e9 ohm and 1 F,
* tau = 1e9 s) moves INN so that OUT rests at VREF. Above 1 uHz the servo is open, so v(out)/v(ac)
* is the open-loop differential gain. Three copies: CM = VREF - 0.18, VREF, VREF + 0.18.
.param dcm=0.18
Vcml cml 0 {vref-dcm}
Vcmm cmm 0 {vref}
Vcmh cmh 0 {vref+dcm}
Vacl inpl cml DC 0 AC 1
Vacm inpm cmm DC 0 AC 1
Vach inph cmh DC 0 AC 1
Esl sl 0 outl vref 1
Rsl sl slf 1e9
Csl slf 0 1
Bnl innl 0 V=v(cml)+v(slf)
Esm sm 0 outm vref 1
Rsm sm smf 1e9
Csm smf 0 1
Bnm innm_s 0 V=v(cmm)+v(smf)
* a 0 V probe with AC 1 on INN of the mid copy gives its input admittance (Cp) in a separate run
Vcp innm innm_s DC 0 AC 0
Esh sh 0 outh vref 1
Rsh sh shf 1e9
Csh shf 0 1
Bnh innh 0 V=v(cmh)+v(shf)
XIBl vdda ibl pdb 0 bench_ibias
XIBm vdda ibm_s pdb 0 bench_ibias
Vibm ibm_s ibm 0
XIBh vdda ibh pdb 0 bench_ibias
XOLl vdda 0 inpl innl outl ibl pd pdb zapcap_opamp
XOLm vdda 0 inpm innm outm ibm pd pdb zapcap_opamp
XOLh vdda 0 inph innh outh ibh pd pdb zapcap_opamp
CLl outl 0 2p
CLm outm 0 2p
CLh outh 0 2p

* ---------------------------------------------------------------- unity-gain follower (offset)
XIBf vdda ibf pdb 0 bench_ibias
XFOL vdda 0 vref outf outf ibf pd pdb zapcap_opamp
CLf outf 0 2p

* ---------------------------------------------------------------- amplifier loop
* XP held at VREF. XN: Cin- 41 pF to the (AC-grounded) lead, Cf- 0.82 pF to OUT, the
* pseudo-resistor and the open S- switch (pfet_01v8_lvt, gate at VDD, n-well on OUT). OUT carries
* 2 pF. Tian's injection at the op-amp's INN pin:
* Vta (voltage, from XN to the pin) and Ita (current into XN).
XIBa vdda iba pdb 0 bench_ibias
XAMP vdda 0 vref inna outa iba pd pdb zapcap_opamp
Vta inna xna DC 0 AC 1
Ita 0 xna DC 0 AC 0
XCina xna vref sky130_fd_pr__cap_mim_m3_1 W=143 L=143 MF=1 m=1
XCfa xna outa sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xresistor xna outa zapcap_pseudoresistor
XSWa outa vdda xna outa sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wsw} nf=1 ad={wsw*0.29} as={wsw*0.29} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} nrd={0.29/wsw} nrs={0.29/wsw} sa=0 sb=0 sd=0 mult=1 m=1
CLa outa 0 2p

* ---------------------------------------------------------------- fast-settle loop
* S- closed: pfet_01v8_lvt W={wsw} L=0.35, gate at 0 V, n-well on OUT, from OUT to XN; XN carries
* Cin- 41 pF to the lead and Cf- 0.82 pF to OUT. Same injection as above.
XIBs vdda ibs pdb 0 bench_ibias
XSET vdda 0 vref inns outs ibs pd pdb zapcap_opamp
Vts inns xns DC 0 AC 1
Its 0 xns DC 0 AC 0
XCins xns vref sky130_fd_pr__cap_mim_m3_1 W=143 L=143 MF=1 m=1
XCfs xns outs sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XSWs outs 0 xns outs sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wsw} nf=1 ad={wsw*0.29} as={wsw*0.29} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} nrd={0.29/wsw} nrs={0.29/wsw} sa=0 sb=0 sd=0 mult=1 m=1
CLs outs 0 2p
* on-resistance of the same switch at VREF: 1 mV across a copy
Vrn ronb vref 1m
XSWr vref 0 ronb vref sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wsw} nf=1 ad={wsw*0.29} as={wsw*0.29} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} nrd={0.29/wsw} nrs={0.29/wsw} sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------- supply current, transient
* Own supply probe. Unity-gain follower at VREF with 2 pF; PD and PD_B switch with 1 ns edges at
* 150 us (active before, power-down after). While PD is high the channel's park gate holds OUT at
* VREF, as in the channel.
Vsup vdda vdda_sup 0
Vibsup ibsup_s ibsup 0
Vpdsup pdsup 0 PWL(0 0 150u 0 150.001u {vdd})
Vpdbsup pdbsup 0 PWL(0 {vdd} 150u {vdd} 150.001u 0)
XIBsup vdda ibsup_s pdbsup 0 bench_ibias
XSUP vdda_sup 0 vref outsup outsup ibsup pdsup pdbsup zapcap_opamp
CLsup outsup 0 2p
xpark vref outsup outsup vref vdda 0 pdsup pdbsup vdda 0 zapcap_switch

* ---------------------------------------------------------------- fast-settle step response
* The settle loop of above (S- and 42 pF) with INP stepped by 10 mV at 20 us.
XIBstp vdda ibstp pdb 0 bench_ibias
Vstp inpstp 0 PWL(0 {vref} 20u {vref} 20.01u {vref+0.01})
XSTP vdda 0 inpstp xnstp outstp ibstp pd pdb zapcap_opamp
XCinstp xnstp vref sky130_fd_pr__cap_mim_m3_1 W=143 L=143 MF=1 m=1
XCfstp xnstp outstp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XSWstp outstp 0 xnstp outstp sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wsw} nf=1 ad={wsw*0.29} as={wsw*0.29} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} nrd={0.29/wsw} nrs={0.29/wsw} sa=0 sb=0 sd=0 mult=1 m=1
CLstp outstp 0 2p

.control
op
* DC figures
let vos_mv = (v(outf) - v(vref))*1e3
echo "vos_mv = $&vos_mv"
let ron = 1e-3/abs(i(vrn))/1e3
echo "ron_kohm = $&ron"
let ibias_ua = i(vibm)*1e6
echo "ibias_ua = $&ibias_ua"
let vgs_bias = v(ibm)
echo "ibias_pin_v = $&vgs_bias"
let vds_tail_l = v(xoll.tail)
echo "tail_v_low = $&vds_tail_l"
let vdsp_h = v(xolh.n3) - v(xolh.tail)
echo "pair_vds_high = $&vdsp_h"
let vdsp_l = v(xoll.n3) - v(xoll.tail)
echo "pair_vds_low = $&vdsp_l"
let vn1 = v(xolm.n1)
echo "n1_v_mid = $&vn1"
let inn_off_l = (v(innl) - v(inpl))*1e3
let inn_off_h = (v(innh) - v(inph))*1e3
echo "servo_vin_low_mv = $&inn_off_l"
echo "servo_vin_high_mv = $&inn_off_h"

* run 1: open-loop stimuli and Tian's voltage injection
ac dec 20 0.01 100meg
* run 2: Tian's current injection; the open-loop stimuli are switched off
alter vta acmag=0
alter vts acmag=0
alter ita acmag=1
alter its acmag=1
alter vacl acmag=0
alter vacm acmag=0
alter vach acmag=0
ac dec 20 0.01 100meg
* run 3: input admittance of INN on the mid copy
alter ita acmag=0
alter its acmag=0
alter vcp acmag=1
ac lin 1 1k 1k

setplot ac1
meas ac gain_low_db find vdb(outl) at=0.1
meas ac gain_mid_db find vdb(outm) at=0.1
meas ac gain_high_db find vdb(outh) at=0.1
* GBW: the gain-bandwidth product |A(f)| f at 10 kHz, in the -20 dB/decade range above the
* dominant pole and below the second pole and the nulling zero
meas ac a10k find vm(outm) at=10k
let gbw_khz = a10k*10
echo "gbw_khz = $&gbw_khz"
* the open loop's own 0 dB crossing with the 2 pF load, and its phase there (for information)
meas ac unity_hz when vdb(outm)=0 fall=1
let ol_ph = 180/pi*cph(v(outm))
meas ac ol_ph_at_unity find ol_ph at=unity_hz
let ol_pm = 180 + ol_ph_at_unity
echo "openloop_unity_pm_deg = $&ol_pm"
let dlow = gain_low_db - gain_mid_db
let dhigh = gain_high_db - gain_mid_db
echo "gain_low_minus_mid_db = $&dlow"
echo "gain_high_minus_mid_db = $&dhigh"

* Tian's loop gain. x = the op-amp pin (forward side), y = XN (return side).
* Model: the pin draws i = Yf v(x); the network into XN draws Yr v(y) - J v(x); T = -J/(Yf + Yr).
* run 1 (Vt = 1, It = 0): vx1 = v(pin), i1 = current from XN through the probe into the pin = -i(Vt).
* run 2 (Vt = 0, It = 1 into XN): v2 = v(XN) = v(pin), i2 = -i(Vt).
* Solving the two runs: T = -(i1 v2 + (1-i2)(vx1-1)) / (i2 + i1 v2 + (1-i2) vx1); with an ideal pin
* (i1 = i2 = 0) it falls back to -v(XN)/v(pin) of a plain break. A 1e9 H / 1 F break at the same
* pin gave the same margins within 0.3 deg at all three corners.
let vx1a = ac1.v(inna)
let i1a = -ac1.i(vta)
let v2a = ac2.v(xna)
let i2a = -ac2.i(vta)
let vx1s = ac1.v(inns)
let i1s = -ac1.i(vts)
let v2s = ac2.v(xns)
let i2s = -ac2.i(vts)
let ta = -(i1a*v2a + (1-i2a)*(vx1a-1))/(i2a + i1a*v2a + (1-i2a)*vx1a)
let ts = -(i1s*v2s + (1-i2s)*(vx1s-1))/(i2s + i1s*v2s + (1-i2s)*vx1s)
let ta_db = db(ta)
let ta_ph = 180/pi*cph(ta)
let ts_db = db(ts)
let ts_ph = 180/pi*cph(ts)
meas ac amp_fc when ta_db=0 fall=1
meas ac amp_ph find ta_ph at=amp_fc
meas ac set_fc when ts_db=0 fall=1
meas ac set_ph find ts_ph at=set_fc
meas ac amp_t0_db find ta_db at=0.1
* closed-loop gain error of the amplifier at 100 Hz, from the loop gain: 20 log |T/(1+T)|
let acl = ta/(1+ta)
let acl_db = db(acl)
meas ac amp_gain_error_db_100hz find acl_db at=100
meas ac set_t0_db find ts_db at=0.1
let amplifier_pm_deg = 180 + amp_ph
let settle_pm_deg = 180 + set_ph
let amp_fc_khz = amp_fc/1e3
let set_fc_khz = set_fc/1e3
echo "amplifier_pm_deg = $&amplifier_pm_deg"
echo "amplifier_fc_khz = $&amp_fc_khz"
echo "settle_pm_deg = $&settle_pm_deg"
echo "settle_fc_khz = $&set_fc_khz"

* transient: supply current (active, then power-down) and the settle loop's step response.
* Gear integration: with the trapezoidal rule the floating TAIL node of the powered-down copy
* rings from step to step (+/- 40 nA on VDDA), which hides the leakage.
option method=gear
tran 0.1u 300u 0 0.1u
meas tran iact avg i(vsup) from=100u to=150u
meas tran ibact avg i(vibsup) from=100u to=150u
meas tran ipd avg i(vsup) from=250u to=300u
meas tran ibpd avg i(vibsup) from=250u to=300u
let active_ua = (iact + ibact)*1e6
let opamp_vdda_ua = iact*1e6
let ibias_sup_ua = ibact*1e6
let powerdown_na = (ipd + ibpd)*1e9
let ibias_pd_na = ibpd*1e9
echo "active_ua = $&active_ua"
echo "opamp_vdda_ua = $&opamp_vdda_ua"
echo "ibias_sup_ua = $&ibias_sup_ua"
echo "powerdown_na = $&powerdown_na"
echo "ibias_pd_na = $&ibias_pd_na"
meas tran vstp0 find v(outstp) at=19u
meas tran vstp1 find v(outstp) at=60u
meas tran vstpmax max v(outstp) from=20u to=60u
let overshoot_pct = (vstpmax - vstp1)/(vstp1 - vstp0)*100
echo "settle_step_overshoot_pct = $&overshoot_pct"
let lo = vstp1 - 0.01*(vstp1 - vstp0)
meas tran t_in_lo when v(outstp)=lo rise=1 from=20u
let settle_1pct_us = (t_in_lo - 20u)*1e6
echo "settle_step_rise_99pct_us = $&settle_1pct_us"
setplot ac3
let cp = imag(-i(vcp))/(2*pi*1e3)*1e12
echo "cp_pf = $&cp"

.endc
.end
