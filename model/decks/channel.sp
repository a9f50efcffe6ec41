* ZAPCAP model check: the channel's response and CMRR, switches open

.include header.spice
.include cells.spice
.include channel.spice

vdda VDDA 0 {vdd}
vss VSS 0 0
vref_source VREF_SOURCE 0 {vref}
rvref VREF_SOURCE VREF 100

* Enabled, park and fast-settle released
xbias VDDA VSS VDDA VSS IBIAS IBIAS_WINDOW zapcap_bias
xwindow_load IBIAS_WINDOW IBIAS_WINDOW VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xchannel VDDA VSS VREF INP INN OUT IBIAS VSS VDDA VDDA VSS VSS VDDA zapcap_channel

* Leads: 10 kohm || 10 nF each, differential drive
vinp INP_SOURCE 0 dc 0 ac 0.5
rinp INP_SOURCE INP 10k
cinp INP_SOURCE INP 10n
vinn INN_SOURCE 0 dc 0 ac 0.5 180
rinn INN_SOURCE INN 10k
cinn INN_SOURCE INN 10n

cload OUT VSS 2p

.control
ac dec 20 0.01 1meg
let response = v(OUT) / (v(INP_SOURCE) - v(INN_SOURCE))
let gain = db(response)
meas ac gain_db find gain at=100
echo "channel_gain_db = $&gain_db"
wrdata channel_response.txt response

* CMRR at 50 Hz with balanced leads and no mismatch
ac lin 1 50 50
let differential_gain = mag(v(OUT) / (v(INP_SOURCE) - v(INN_SOURCE)))
set differential = "$&differential_gain"
alter vinn acphase = 0
ac lin 1 50 50
let common_gain = mag(v(OUT) / v(INP_SOURCE))
let cmrr = 20 * log10($differential / common_gain)
echo "channel_cmrr_no_mismatch_db = $&cmrr"
.endc
.end
