* ZAPCAP noise: input-referred noise of the channel, 0.5 to 500 Hz

.include $ROOT/netlist/zapcap_analog.spice
.include $ROOT/netlist/zapcap_channel.spice

xdut VDDA VDDD VSS VREF INP INN OUT PD_B PARK_B SETTLE_B zapcap_analog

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

* Leads: 10 kohm || 10 nF each, the noise is referred to the INP source
vinp inp_source 0 dc 0 ac 1
rinp inp_source INP 10k
cinp inp_source INP 10n
vinn inn_source 0 dc 0
rinn inn_source INN 10k
cinn inn_source INN 10n

* Sampling load
cload OUT VSS 2p

* A copy of the array, INP driven and XP held, gives Cin+ for the junction estimate. Its
* source stays at zero during .noise.
vcin_inp cin_inp 0 dc {vref} ac 0
vcin_ref cin_ref 0 dc {vref}
xcin_array cin_inp cin_ref cin_ref cin_ref cin_ref cin_ref 0 zapcap_capacitor_array

.control
* KLU breaks .noise, so the sparse solver is kept here.
noise v(OUT) vinp dec 50 0.5 500
setplot noise2
let input_uvrms = 1e6 * inoise_total
echo "input_uvrms = $&input_uvrms"
set input_noise = "$&input_uvrms"

* Junction conductance on XP and XN
* ngspice's junctions are silent in .noise, so the operating point's junction conductance
* on each high-impedance node goes to junctions.txt, from which the post script prints a
* labelled 4kTG estimate. The drains of S+ and S- and of the first pseudo-resistor device
* are the only diffusions on XP and XN.
op
let g_xp = @m.xdut.xchannel.xswitch.xmsp.msky130_fd_pr__pfet_01v8_lvt[gbd] + @m.xdut.xchannel.xresistor_plus.xm1.msky130_fd_pr__pfet_01v8[gbd]
let g_xn = @m.xdut.xchannel.xswitch.xmsm.msky130_fd_pr__pfet_01v8_lvt[gbd] + @m.xdut.xchannel.xresistor_minus.xm1.msky130_fd_pr__pfet_01v8[gbd]
echo "g_xp $&g_xp" > junctions.txt
echo "g_xn $&g_xn" >> junctions.txt
echo "input_uvrms $input_noise" >> junctions.txt

alter vcin_inp ac = 1
alter vinp ac = 0
ac lin 1 100 100
let cin = abs(i(vcin_inp)) / (2 * pi * 100)
echo "cin $&cin" >> junctions.txt
.endc

.end
