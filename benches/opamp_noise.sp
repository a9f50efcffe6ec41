* zapcap_opamp: input-referred noise as a unity-gain follower, 0.5 to 500 Hz

* Bias from the real bias cell, one per op-amp copy
.subckt bench_ibias vdd out pdb vss
xinv pdb vss vss vdd vdd pd sky130_fd_sc_hd__inv_1
xbias vdd vss pdb pd out window zapcap_bias
xwindow_load window window vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends bench_ibias

Vdd vdda 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vsig inp 0 DC {vref} AC 1
XIB vdda ib pdb 0 bench_ibias
XDUT vdda 0 inp out out ib pd pdb zapcap_opamp
CL out 0 2p

.control
* the band: totals in noise2 are integrated over the sweep
noise v(out) vsig dec 50 0.5 500
setplot noise2
let band = inoise_total
let input_uvrms = band*1e6
echo "input_uvrms = $&input_uvrms"
* the spectrum, for the split: density at 1 Hz, at 100 Hz and on the white floor far above the band
noise v(out) vsig lin 1 1 1
let en1 = noise3.inoise_spectrum*1e9
echo "en_1hz_nv = $&en1"
noise v(out) vsig lin 1 100 100
let en100 = noise4.inoise_spectrum*1e9
echo "en_100hz_nv = $&en100"
noise v(out) vsig lin 1 20k 20k
let enw = noise5.inoise_spectrum*1e9
let thermal_uvrms = enw*1e-3*sqrt(499.5)
let flicker_uvrms = sqrt(noise2.input_uvrms^2 - thermal_uvrms^2)
echo "en_white_nv = $&enw"
echo "thermal_uvrms = $&thermal_uvrms"
echo "flicker_uvrms = $&flicker_uvrms"
.endc
.end
