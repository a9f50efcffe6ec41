* zapcap_opamp alone: open-loop gain with the channel's 2 pF load

Vdd vdda 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
* In the channel this current comes from zapcap_bias.
Ibias vdda ib 0.5u

* INP at VREF carries the AC stimulus. A DC-only servo (1e9 ohm, 1 F) feeds OUT back
* to INN, so OUT rests at VREF plus the offset, and the loop is open above a few nanohertz.
Vsig inp 0 DC {vref} AC 1
Eservo sv 0 out 0 1
Rservo sv inn 1e9
Cservo inn 0 1
XDUT vdda 0 inp inn out ib pd pdb zapcap_opamp
CL out 0 2p

.control
op
let out_v = v(out)
echo "out_v = $&out_v"
ac dec 20 0.1 100k
meas ac gain_dc_db find vdb(out) at=0.1
meas ac gain_10hz_db find vdb(out) at=10
meas ac gain_1khz_db find vdb(out) at=1k
.endc
.end
