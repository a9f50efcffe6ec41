* ZAPCAP model block: op-amp open-loop response, input admittance and noise

.include header.spice
.include cells.spice

vdda VDDA 0 {vdd}
vss VSS 0 0
vref VREF 0 {vref}

* Bias from its own cell, enabled
xbias VDDA VSS VDDA VSS IBIAS IBIAS_WINDOW zapcap_bias
xwindow_load IBIAS_WINDOW IBIAS_WINDOW VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
cwire_ibias IBIAS VSS 10f

* DC servo: OUT back to INN through 1 Gohm and 1 F, so OUT rests at VREF plus the offset
* and the loop is open above a few nanohertz. The AC sources sit in series with each input.
rservo OUT SERVO 1e9
cservo SERVO 0 1
vinp_ac INP VREF dc 0 ac 0
vinn_ac INN SERVO dc 0 ac 0
xopamp VDDA VSS INP INN OUT IBIAS VSS VDDA zapcap_opamp

* Sampling load and the feedback array seen from OUT
cload OUT VSS 2p
cwire_out OUT VSS 25f
cfeedback OUT VSS 0.8p

.control
op
let offset_mv = (v(OUT) - v(VREF)) * 1000
let inn_dc = v(INN)
let supply_ua = -i(vdda) * 1e6
echo "offset_mv = $&offset_mv"
echo "inn_dc = $&inn_dc"
echo "supply_ua = $&supply_ua"

* differential: INP alone
alter @vinp_ac[acmag] = 1
ac dec 20 0.01 10meg
wrdata opamp_differential.txt v(OUT) i(vinp_ac) i(vinn_ac)

* common mode: both inputs together. With the run above it gives the input admittance.
alter @vinn_ac[acmag] = 1
ac dec 20 0.01 10meg
wrdata opamp_common.txt v(OUT) i(vinp_ac) i(vinn_ac)

* input-referred noise
alter @vinn_ac[acmag] = 0
noise v(OUT) vinp_ac dec 20 0.01 10k
setplot previous
wrdata opamp_noise.txt inoise_spectrum
.endc
.end
