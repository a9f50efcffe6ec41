* ZAPCAP model block: op-amp static transfer about its operating point

.include header.spice
.include cells.spice
.include transfer.param

* The curve is differentiated, so it is solved more tightly than the default.
.option reltol=1e-5 vntol=1e-9

vdda VDDA 0 {vdd}
vss VSS 0 0
vref VREF 0 {vref}
xbias VDDA VSS VDDA VSS IBIAS zapcap_bias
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
