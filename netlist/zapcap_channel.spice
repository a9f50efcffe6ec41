* ZAPCAP channel: array, op-amp, pseudo-resistors, switches and window detector

.subckt zapcap_channel VDDA VSS VREF INP INN OUT IBIAS IBIAS_WINDOW PD PD_B SETTLE_B SETTLE PARK PARK_B
+ OUT_HIGH OUT_LOW

xarray INP INN XP XN VREF OUT VSS zapcap_capacitor_array
xopamp VDDA VSS XP XN OUT IBIAS PD PD_B zapcap_opamp
xresistor_plus XP VREF zapcap_pseudoresistor
xresistor_minus XN OUT zapcap_pseudoresistor
xswitch XP XN OUT VREF SETTLE_B SETTLE PARK PARK_B VDDA VSS zapcap_switch
xwindow VDDA VSS OUT IBIAS_WINDOW PD PD_B OUT_HIGH OUT_LOW zapcap_window

* Estimated wire loads
* The drawn array holds XP and XN up to its edge and the drawn op-amp its own wiring. What
* is left is the 30 um of met2 between the array's edge and the pair, about 0.1 fF/um.
cwire_xp XP VSS 3f
cwire_xn XN VSS 3f
cwire_out OUT VSS 30f
cwire_vref VREF VSS 30f
cwire_inp INP VSS 10f
cwire_inn INN VSS 10f
cwire_ibias IBIAS VSS 10f
cwire_ibias_window IBIAS_WINDOW VSS 10f

.ends zapcap_channel
