* One switch driver on PD_B, for the power-down leakage tests

.subckt zapcap_analog VDDA VDDD VSS VREF INP INN OUT PD_B PARK_B SETTLE_B
xpd_inv PD_B VSS VSS
+ VDDD VDDD PD sky130_fd_sc_hd__inv_1
.ends zapcap_analog
