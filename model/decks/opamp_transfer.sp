* ZAPCAP model block: op-amp static transfer about its operating point

.include header.spice
.include cells.spice
.include transfer.param

* The curve is differentiated, so it is solved more tightly than the default.
.option reltol=1e-5 vntol=1e-9

vdda VDDA 0 {vdd}
vss VSS 0 0
vref VREF 0 {vref}
xbias VDDA VSS VDDA VSS IBIAS IBIAS_WINDOW zapcap_bias
xwindow_load IBIAS_WINDOW IBIAS_WINDOW VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
cwire_ibias IBIAS VSS 10f

* INN held where the servo left it, INP swept about VREF
vinn INN 0 {inn_dc}
vdiff INP VREF dc 0
xopamp VDDA VSS INP INN OUT IBIAS VSS VDDA zapcap_opamp
cload OUT VSS 2p

.control
* The first point of a dc sweep is solved less tightly than the rest, so the sweep starts
* one step early and that point is dropped.
dc vdiff $&sweep_start $&sweep_stop $&sweep_step
wrdata opamp_transfer.txt v(OUT)
.endc
.end
