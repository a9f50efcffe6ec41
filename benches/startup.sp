* zapcap_bias start-up from power-down, into the op-amp

.options method=gear

* Supplies
Vdda vdda_source 0 {vdd}
Vsense_supply vdda_source vdda 0
Vddd vddd 0 {vdd}

* Enable through two kit inverters, as from the sequencer
Venable enable_source 0 pwl(0 0 20u 0 20.005u {vdd})
Renable enable_source enable_in 1k
Xinv_b enable_in 0 0 vddd vddd en_b sky130_fd_sc_hd__inv_1
Xinv en_b 0 0 vddd vddd en sky130_fd_sc_hd__inv_1

Xbias vdda 0 en en_b ibias ibias_window zapcap_bias
Xwindow_load ibias_window ibias_window 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* Op-amp as the load, a follower of VREF woken by the same enable
Vsense_load ibias load 0
Vref vref 0 {vref}
Xopamp vdda 0 vref out out load en_b en zapcap_opamp
Cload out 0 2p

.control
tran 20n 220u
let iload = i(Vsense_load)
let isupply = i(Vsense_supply)

meas tran powerdown_a avg isupply from=12u to=19.9u
meas tran off_a avg iload from=12u to=19.9u
meas tran final_a avg iload from=200u to=220u
meas tran active_a avg isupply from=200u to=220u
* The start-up pull overshoots, so the time is taken where IBIAS last enters
* and stays within 10% of its final value.
let entry = 0
let exit = 0
if final_a > 1e-9
  let low_limit = 0.9 * final_a
  let high_limit = 1.1 * final_a
  meas tran entry when iload=$&low_limit rise=last from=20u
  meas tran exit when iload=$&high_limit fall=last from=20u
  if entry > 0
    let settled = entry
    if exit > entry
      let settled = exit
    end
    let startup_us = (settled - 20u) * 1e6
    print startup_us
  end
end
meas tran peak_a max iload from=20u to=40u

let ibias_ua = final_a * 1e6
let active_ua = active_a * 1e6
let powerdown_na = powerdown_a * 1e9
let ibias_off_na = off_a * 1e9
let ibias_peak_ua = peak_a * 1e6
print ibias_ua active_ua powerdown_na ibias_off_na ibias_peak_ua
.endc

.end
