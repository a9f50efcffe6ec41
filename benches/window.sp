* zapcap_window: thresholds, hysteresis and VDDA current, fed by zapcap_bias

.options method=gear

* Stimulus, changed between the two passes
.param ramp = 0.5
.param hold_high = 0
.param hold_low = 0
.param pd_rise = 1

* Supplies
Vdda vdda 0 {vdd}
Vsense_window vdda vdda_window 0
Vddd vddd 0 {vdd}
Vref vref 0 {vref}

* Power-down through kit inverters, as from the sequencer
Vpd pd_source 0 pwl(0 {vdd} 50u {vdd} 50.005u 0 {pd_rise} 0 {pd_rise+5n} {vdd})
Rpd pd_source pd_in 1k
Xpd_b pd_in 0 0 vddd vddd pd_b sky130_fd_sc_hd__inv_1
Xpd pd_b 0 0 vddd vddd pd sky130_fd_sc_hd__inv_1

* Bias, with the op-amp's leg on a copy of its diode
Xbias vdda 0 pd_b pd ibias_opamp ibias_window zapcap_bias
Xopamp_diode ibias_opamp ibias_opamp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
cwire_ibias ibias_window 0 10f

* OUT through 10 kohm and the 2 pF sampling load, a weaker source than the op-amp in feedback
* The first pass runs a triangle of +/- 0.5 V about VREF at 0.25 mV/us. The second crosses
* each threshold at 8 uV/us, so that every point of the crossing is a held level to the
* comparators, then holds OUT on the upper threshold while PD rises, and on the lower one.
Vramp ramp_out 0 pwl(0 0 300u 0 2.3m {ramp} 6.3m {-ramp} 8.3m 0)
Vhold out_source ramp_out pwl(0 {vref} 200u {vref} 200.1u {vref+hold_high-2m} 700u {vref+hold_high+2m}
+ 700.1u {vref+hold_low+2m} 1.2m {vref+hold_low-2m} 1.2001m {vref+hold_high} 2m {vref+hold_high}
+ 2.0001m {vref+hold_low})
Rout out_source out 10k
Cout out 0 2p

Xwindow vdda_window 0 out ibias_window pd pd_b out_high out_low zapcap_window

* One kit inverter on each output
Xload_high out_high 0 0 vddd vddd out_high_b sky130_fd_sc_hd__inv_1
Xload_low out_low 0 0 vddd vddd out_low_b sky130_fd_sc_hd__inv_1

.control
save v(out) v(out_high) v(out_low) v(vdda) v(vref) v(xwindow.tap_high) v(xwindow.tap_low) i(Vsense_window)
tran 0.5u 8.4m
let iwindow = i(Vsense_window)
meas tran vdda_v find v(vdda) at=100u
meas tran vref_v find v(vref) at=100u
let half = vdda_v / 2

* Wake-up and active current
meas tran active_a avg iwindow from=200u to=300u
meas tran wake_high_v max v(out_high) from=50u to=300u
meas tran wake_low_v max v(out_low) from=50u to=300u
meas tran tap_high_v find v(xwindow.tap_high) at=250u
meas tran tap_low_v find v(xwindow.tap_low) at=250u
let active_na = active_a * 1e9
let wake_pulse_mv = wake_high_v * 1000
if wake_low_v > wake_high_v
  let wake_pulse_mv = wake_low_v * 1000
end
let tap_high_mv = (tap_high_v - vref_v) * 1000
let tap_low_mv = (tap_low_v - vref_v) * 1000

* Crossings of half supply, out of the window and back
meas tran t_high_out when v(out_high)=half rise=1
meas tran t_high_back when v(out_high)=half fall=1
meas tran t_low_out when v(out_low)=half rise=1
meas tran t_low_back when v(out_low)=half fall=1
meas tran v_high_out find v(out) at=t_high_out
meas tran v_high_back find v(out) at=t_high_back
meas tran v_low_out find v(out) at=t_low_out
meas tran v_low_back find v(out) at=t_low_back
meas tran high_asserted_v find v(out_high) at=2.3m
meas tran low_asserted_v find v(out_low) at=6.3m
let threshold_high_mv = (v_high_out - vref_v) * 1000
let threshold_low_mv = (v_low_out - vref_v) * 1000
let hysteresis_high_mv = (v_high_out - v_high_back) * 1000
let hysteresis_low_mv = (v_low_back - v_low_out) * 1000
let hysteresis_mv = hysteresis_high_mv
if hysteresis_low_mv > hysteresis_mv
  let hysteresis_mv = hysteresis_low_mv
end
let out_high_asserted_mv = high_asserted_v * 1000
let out_low_asserted_mv = low_asserted_v * 1000
print active_na wake_pulse_mv tap_high_mv tap_low_mv
print threshold_high_mv threshold_low_mv hysteresis_high_mv hysteresis_low_mv hysteresis_mv
print out_high_asserted_mv out_low_asserted_mv

* Second pass, about the midpoints of the crossings
let high_v = (v_high_out + v_high_back) / 2 - vref_v
let low_v = (v_low_out + v_low_back) / 2 - vref_v
alterparam ramp = 0
alterparam hold_high = $&high_v
alterparam hold_low = $&low_v
alterparam pd_rise = 1.5m
reset
tran 0.5u 2.5m
let iwindow = i(Vsense_window)
meas tran vdda_v find v(vdda) at=100u
meas tran vref_v find v(vref) at=100u
let half = vdda_v / 2

* Slow crossings
meas tran t_high_slow when v(out_high)=half rise=1 from=200u to=700u
meas tran t_low_slow when v(out_low)=half rise=1 from=700u to=1.2m
meas tran v_high_slow find v(out) at=t_high_slow
meas tran v_low_slow find v(out) at=t_low_slow
meas tran crossing_high_a max iwindow from=300u to=700u
meas tran crossing_low_a max iwindow from=800u to=1.2m
let threshold_high_slow_mv = (v_high_slow - vref_v) * 1000
let threshold_low_slow_mv = (v_low_slow - vref_v) * 1000
let threshold_na = crossing_high_a * 1e9
if crossing_low_a > crossing_high_a
  let threshold_na = crossing_low_a * 1e9
end
print threshold_high_slow_mv threshold_low_slow_mv threshold_na

* Power-down on a threshold
meas tran powerdown_high_a avg iwindow from=1.8m to=2m
meas tran powerdown_low_a avg iwindow from=2.3m to=2.5m
meas tran off_high_v max v(out_high) from=1.6m to=2.5m
meas tran off_low_v max v(out_low) from=1.6m to=2.5m
let powerdown_na = powerdown_high_a * 1e9
if powerdown_low_a > powerdown_high_a
  let powerdown_na = powerdown_low_a * 1e9
end
let out_high_when_off_mv = off_high_v * 1000
let out_low_when_off_mv = off_low_v * 1000
print powerdown_na out_high_when_off_mv out_low_when_off_mv
.endc

.end
