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
xchannel VDDA VSS VREF INP INN OUT IBIAS IBIAS_WINDOW VSS VDDA VDDA VSS VSS VDDA OUT_HIGH OUT_LOW
+ zapcap_channel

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
