* zapcap_bias supply ramp with enable high, and supply sensitivity

.options method=gear

* Supplies ramp together, then step down by 100 mV
.param vlow = {vdd - 0.1}
Vdda vdda 0 pwl(0 0 200u {vdd} 400u {vdd} 410u {vlow})
Vddd vddd 0 pwl(0 0 200u {vdd} 400u {vdd} 410u {vlow})

* Enable held high, so it rises with the supply
Renable vddd enable_in 1k
Xinv_b enable_in 0 0 vddd vddd en_b sky130_fd_sc_hd__inv_1
Xinv en_b 0 0 vddd vddd en sky130_fd_sc_hd__inv_1

Xbias vdda 0 en en_b ibias ibias_window zapcap_bias

* Op-amp tail diode as load
Vsense_load ibias load 0
Xload load load 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* Window detector's diode as load
Vsense_window ibias_window window_load 0
Xwindow_load window_load window_load 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

.control
tran 50n 600u
let iload = i(Vsense_load)

meas tran high_a avg iload from=380u to=400u
meas tran low_a avg iload from=580u to=600u
meas tran ramp_min_a min iload from=200u to=400u
meas tran window_a avg i(Vsense_window) from=380u to=400u

let ibias_ua = high_a * 1e6
let ibias_low_ua = low_a * 1e6
let ramp_min_ua = ramp_min_a * 1e6
let supply_pct_per_100mv = (high_a - low_a) / high_a * 100
let ibias_window_na = window_a * 1e9
print ibias_ua ibias_low_ua ramp_min_ua supply_pct_per_100mv ibias_window_na

if high_a > 1e-9
  let threshold = 0.9 * high_a
  meas tran ramp_t90 when iload=$&threshold rise=1
  let ramp_t90_us = ramp_t90 * 1e6
  print ramp_t90_us
end
.endc

.end
