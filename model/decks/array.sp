* ZAPCAP model block: capacitance matrix of the array between its terminals

.include header.spice
.include cells.spice

* Every terminal has a source of its own; each AC run drives one of them and reads the
* current in all six. VSS is the reference.
vinp INP 0 dc 0 ac 0
vinn INN 0 dc 0 ac 0
vxp XP 0 dc 0 ac 0
vxn XN 0 dc 0 ac 0
vvref VREF 0 dc 0 ac 0
vout OUT 0 dc 0 ac 0
xarray INP INN XP XN VREF OUT 0 zapcap_capacitor_array

.control
alter @vinp[acmag] = 1
ac lin 1 100 100
wrdata array_vinp.txt i(vinp) i(vinn) i(vxp) i(vxn) i(vvref) i(vout)
alter @vinp[acmag] = 0

alter @vinn[acmag] = 1
ac lin 1 100 100
wrdata array_vinn.txt i(vinp) i(vinn) i(vxp) i(vxn) i(vvref) i(vout)
alter @vinn[acmag] = 0

alter @vxp[acmag] = 1
ac lin 1 100 100
wrdata array_vxp.txt i(vinp) i(vinn) i(vxp) i(vxn) i(vvref) i(vout)
alter @vxp[acmag] = 0

alter @vxn[acmag] = 1
ac lin 1 100 100
wrdata array_vxn.txt i(vinp) i(vinn) i(vxp) i(vxn) i(vvref) i(vout)
alter @vxn[acmag] = 0

alter @vvref[acmag] = 1
ac lin 1 100 100
wrdata array_vvref.txt i(vinp) i(vinn) i(vxp) i(vxn) i(vvref) i(vout)
alter @vvref[acmag] = 0

alter @vout[acmag] = 1
ac lin 1 100 100
wrdata array_vout.txt i(vinp) i(vinn) i(vxp) i(vxn) i(vvref) i(vout)
alter @vout[acmag] = 0
.endc
.end
