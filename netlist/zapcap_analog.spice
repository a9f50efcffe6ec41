* ZAPCAP analog top: channel, bias and switch drivers

.subckt zapcap_analog VDDA VDDD VSS VREF INP INN OUT PD_B PARK_B SETTLE_B OUT_HIGH OUT_LOW

xchannel VDDA VSS VREF INP INN OUT IBIAS IBIAS_WINDOW PD PD_DRIVE SETTLE_B_DRIVE SETTLE_WELL PARK PARK_B_DRIVE
+ OUT_HIGH OUT_LOW zapcap_channel
xbias VDDA VSS PD_DRIVE PD IBIAS IBIAS_WINDOW zapcap_bias

* Switch drivers
* Each control comes low-active straight from a sequencer flop. One inverter drives both
* fast-settle gates so that S+ and S- open on the same edge. A third inverter after it
* drives the switches' wells, so that they step to VDDA only once S+ and S- are open.
xpd_inv PD_B VSS VSS VDDD VDDD PD sky130_fd_sc_hd__inv_1
xpd_buf PD VSS VSS VDDD VDDD PD_DRIVE sky130_fd_sc_hd__inv_1
xpark_inv PARK_B VSS VSS VDDD VDDD PARK sky130_fd_sc_hd__inv_1
xpark_buf PARK VSS VSS VDDD VDDD PARK_B_DRIVE sky130_fd_sc_hd__inv_1
xsettle_inv SETTLE_B VSS VSS VDDD VDDD SETTLE sky130_fd_sc_hd__inv_1
xsettle_buf SETTLE VSS VSS VDDD VDDD SETTLE_B_DRIVE sky130_fd_sc_hd__inv_1
xsettle_well SETTLE_B_DRIVE VSS VSS VDDD VDDD SETTLE_WELL sky130_fd_sc_hd__inv_1

* Estimated wire loads
cwire_pd PD VSS 5f
cwire_pd_drive PD_DRIVE VSS 5f
cwire_park PARK VSS 5f
cwire_park_b_drive PARK_B_DRIVE VSS 5f
cwire_settle_b_drive SETTLE_B_DRIVE VSS 8f
cwire_settle_well SETTLE_WELL VSS 5f
cwire_out_high OUT_HIGH VSS 10f
cwire_out_low OUT_LOW VSS 10f

.ends zapcap_analog
