v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zapcap_opamp: two-stage Miller op-amp, sized as in Allen and Holberg, CMOS Analog Circuit Design, section 6.3} -720 -900 0 0 0.5 0.5 {}
T {Power-down
PD pulls IBIAS to VSS and PD_B pulls N3 and N1 to VDDA.
Every branch is then cut and OUT floats. W0.42/L0.5 is enough
because the switches carry no current once the branches are off.} -720 -800 0 0 0.25 0.25 {}
T {Mirror
M3 and M4 are 2 units of W2/L12 each. The lvt mirror holds the
pair's drains near 1 V, so the tail still has 0.18 V at ss with
the inputs at VREF - 180 mV. The long L keeps flicker noise
and mismatch down.} -200 -800 0 0 0.25 0.25 {}
T {Second stage
M6 is 8 units of W2/L6, so (W/L)6/(W/L)4 = 2 (W/L)7/(W/L)5 = 8
and the systematic offset stays under 0.03 mV. The shorter L
keeps the load on N1 light.} 2200 -800 0 0 0.25 0.25 {}
T {Input pair
M1 (INN) and M2 (INP) are 4 units of W10/L4 a side, in weak
inversion at 0.5 uA. Their 12.5 uS gives GBW = 175 kHz with CC.
The area is set by flicker noise (3.45 uVrms over the band at tt),
and its 0.45 pF of Cp costs the channel a noise factor of 1.03.} -760 -100 0 0 0.25 0.25 {}
T {Compensation
RZ is 2 x W0.69/L150 in series, 140 kohm or about 4.2/gm6. Its left-half-plane
zero near 128 kHz cancels the second-stage pole that the 42 pF on XN puts
near GBW during fast-settle. CC is 14 units of 20 x 20 um (11.4 pF at tt),
drawn in two rows of 7 as in the layout.} 1040 200 0 0 0.25 0.25 {}
T {Bias and tail
M8 and M5 are units of W4/L2. M8 takes the 0.5 uA from the bias cell,
and M5 (2 units) gives the 1 uA tail and 0.09 V/us on CC.} -720 460 0 0 0.25 0.25 {}
T {Second-stage sink
M7 is 8 units of W4/L2 and sinks 4 uA for gm6.} 2200 460 0 0 0.25 0.25 {}
C {iopin.sym} -720 -600 0 1 {name=p1 lab=VDDA}
C {iopin.sym} -720 420 0 1 {name=p2 lab=VSS}
C {ipin.sym} 800 -190 0 1 {name=p3 lab=INP}
C {ipin.sym} -800 -190 0 0 {name=p4 lab=INN}
C {opin.sym} 3600 0 0 0 {name=p5 lab=OUT}
C {iopin.sym} -720 220 0 1 {name=p6 lab=IBIAS}
C {ipin.sym} -680 300 0 0 {name=p7 lab=PD}
C {ipin.sym} -540 -480 0 0 {name=p8 lab=PD_B}
N -720 -600 -460 -600 {lab=VDDA}
N -460 -600 -260 -600 {lab=VDDA}
N -260 -600 -100 -600 {lab=VDDA}
N -100 -600 100 -600 {lab=VDDA}
N 100 -600 260 -600 {lab=VDDA}
N 260 -600 460 -600 {lab=VDDA}
N 460 -600 2260 -600 {lab=VDDA}
N 2260 -600 2420 -600 {lab=VDDA}
N 2420 -600 2580 -600 {lab=VDDA}
N 2580 -600 2740 -600 {lab=VDDA}
N 2740 -600 2900 -600 {lab=VDDA}
N 2900 -600 3060 -600 {lab=VDDA}
N 3060 -600 3220 -600 {lab=VDDA}
N 3220 -600 3380 -600 {lab=VDDA}
N -720 420 -580 420 {lab=VSS}
N -580 420 -380 420 {lab=VSS}
N -380 420 -80 420 {lab=VSS}
N -80 420 80 420 {lab=VSS}
N 80 420 2260 420 {lab=VSS}
N 2260 420 2420 420 {lab=VSS}
N 2420 420 2580 420 {lab=VSS}
N 2580 420 2740 420 {lab=VSS}
N 2740 420 2900 420 {lab=VSS}
N 2900 420 3060 420 {lab=VSS}
N 3060 420 3220 420 {lab=VSS}
N 3220 420 3380 420 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -240 -480 0 1 {name=M3_0 L=12 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -260 -600 -260 -510 {lab=VDDA}
N -260 -510 -260 -480 {lab=VDDA}
N -260 -450 -260 -400 {lab=N3}
N -220 -550 -220 -480 {lab=N3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -80 -480 0 1 {name=M3_1 L=12 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -100 -600 -100 -510 {lab=VDDA}
N -100 -510 -100 -480 {lab=VDDA}
N -100 -450 -100 -400 {lab=N3}
N -60 -550 -60 -480 {lab=N3}
N -60 -480 -60 -400 {lab=N3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -480 0 0 {name=M4_0 L=12 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 100 -600 100 -510 {lab=VDDA}
N 100 -510 100 -480 {lab=VDDA}
N 100 -450 100 -400 {lab=N1}
N 60 -550 60 -480 {lab=N3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -480 0 0 {name=M4_1 L=12 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 260 -600 260 -510 {lab=VDDA}
N 260 -510 260 -480 {lab=VDDA}
N 260 -450 260 -400 {lab=N1}
N 220 -550 220 -480 {lab=N3}
N -220 -550 -60 -550 {lab=N3}
N -60 -550 60 -550 {lab=N3}
N 60 -550 220 -550 {lab=N3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 -480 0 0 {name=M6_0 L=6 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2260 -600 2260 -510 {lab=VDDA}
N 2260 -510 2260 -480 {lab=VDDA}
N 2260 -450 2260 -360 {lab=OUT}
N 2220 -550 2220 -480 {lab=N1}
N 2220 -480 2220 -400 {lab=N1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -480 0 0 {name=M6_1 L=6 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2420 -600 2420 -510 {lab=VDDA}
N 2420 -510 2420 -480 {lab=VDDA}
N 2420 -450 2420 -360 {lab=OUT}
N 2380 -550 2380 -480 {lab=N1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 -480 0 0 {name=M6_2 L=6 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2580 -600 2580 -510 {lab=VDDA}
N 2580 -510 2580 -480 {lab=VDDA}
N 2580 -450 2580 -360 {lab=OUT}
N 2540 -550 2540 -480 {lab=N1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 -480 0 0 {name=M6_3 L=6 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2740 -600 2740 -510 {lab=VDDA}
N 2740 -510 2740 -480 {lab=VDDA}
N 2740 -450 2740 -360 {lab=OUT}
N 2700 -550 2700 -480 {lab=N1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2880 -480 0 0 {name=M6_4 L=6 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2900 -600 2900 -510 {lab=VDDA}
N 2900 -510 2900 -480 {lab=VDDA}
N 2900 -450 2900 -360 {lab=OUT}
N 2860 -550 2860 -480 {lab=N1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 -480 0 0 {name=M6_5 L=6 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3060 -600 3060 -510 {lab=VDDA}
N 3060 -510 3060 -480 {lab=VDDA}
N 3060 -450 3060 -360 {lab=OUT}
N 3020 -550 3020 -480 {lab=N1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -480 0 0 {name=M6_6 L=6 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3220 -600 3220 -510 {lab=VDDA}
N 3220 -510 3220 -480 {lab=VDDA}
N 3220 -450 3220 -360 {lab=OUT}
N 3180 -550 3180 -480 {lab=N1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 -480 0 0 {name=M6_7 L=6 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3380 -600 3380 -510 {lab=VDDA}
N 3380 -510 3380 -480 {lab=VDDA}
N 3380 -450 3380 -360 {lab=OUT}
N 3340 -550 3340 -480 {lab=N1}
N 2220 -550 2380 -550 {lab=N1}
N 2380 -550 2540 -550 {lab=N1}
N 2540 -550 2700 -550 {lab=N1}
N 2700 -550 2860 -550 {lab=N1}
N 2860 -550 3020 -550 {lab=N1}
N 3020 -550 3180 -550 {lab=N1}
N 3180 -550 3340 -550 {lab=N1}
N 2260 -360 2420 -360 {lab=OUT}
N 2420 -360 2580 -360 {lab=OUT}
N 2580 -360 2740 -360 {lab=OUT}
N 2740 -360 2900 -360 {lab=OUT}
N 2900 -360 3060 -360 {lab=OUT}
N 3060 -360 3220 -360 {lab=OUT}
N 3220 -360 3380 -360 {lab=OUT}
N 3380 -360 3520 -360 {lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} -480 -480 0 0 {name=MPU1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -460 -600 -460 -510 {lab=VDDA}
N -460 -510 -460 -480 {lab=VDDA}
N -460 -450 -460 -400 {lab=N3}
N -540 -480 -500 -480 {lab=PD_B}
C {sky130_fd_pr/pfet_01v8.sym} 480 -480 0 1 {name=MPU2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 460 -600 460 -510 {lab=VDDA}
N 460 -510 460 -480 {lab=VDDA}
N 460 -450 460 -400 {lab=N1}
N 500 -480 540 -480 {lab=PD_B}
C {lab_pin.sym} 540 -480 0 1 {name=l1 sig_type=std_logic lab=PD_B}
N -700 -400 -540 -400 {lab=N3}
N -540 -400 -460 -400 {lab=N3}
N -460 -400 -380 -400 {lab=N3}
N -380 -400 -260 -400 {lab=N3}
N -260 -400 -220 -400 {lab=N3}
N -220 -400 -100 -400 {lab=N3}
N -100 -400 -60 -400 {lab=N3}
C {lab_pin.sym} -700 -400 0 0 {name=l2 sig_type=std_logic lab=N3}
N 100 -400 220 -400 {lab=N1}
N 220 -400 260 -400 {lab=N1}
N 260 -400 380 -400 {lab=N1}
N 380 -400 460 -400 {lab=N1}
N 460 -400 540 -400 {lab=N1}
N 540 -400 700 -400 {lab=N1}
N 700 -400 1040 -400 {lab=N1}
N 1040 -400 2220 -400 {lab=N1}
C {lab_pin.sym} 1040 -400 0 0 {name=l3 sig_type=std_logic lab=N1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -720 -260 0 0 {name=M1_0 L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -700 -400 -700 -290 {lab=N3}
N -700 -230 -700 -160 {lab=TAIL}
N -740 -260 -740 -190 {lab=INN}
C {lab_pin.sym} -700 -260 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -560 -260 0 0 {name=M1_1 L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -540 -400 -540 -290 {lab=N3}
N -540 -230 -540 -160 {lab=TAIL}
N -580 -260 -580 -190 {lab=INN}
C {lab_pin.sym} -540 -260 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -260 0 0 {name=M1_2 L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -380 -400 -380 -290 {lab=N3}
N -380 -230 -380 -160 {lab=TAIL}
N -420 -260 -420 -190 {lab=INN}
C {lab_pin.sym} -380 -260 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -240 -260 0 0 {name=M1_3 L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -220 -400 -220 -290 {lab=N3}
N -220 -230 -220 -160 {lab=TAIL}
N -260 -260 -260 -190 {lab=INN}
C {lab_pin.sym} -220 -260 0 1 {name=l7 sig_type=std_logic lab=VSS}
N -800 -190 -740 -190 {lab=INN}
N -740 -190 -580 -190 {lab=INN}
N -580 -190 -420 -190 {lab=INN}
N -420 -190 -260 -190 {lab=INN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 -260 0 1 {name=M2_0 L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 220 -400 220 -290 {lab=N1}
N 220 -230 220 -160 {lab=TAIL}
N 260 -260 260 -190 {lab=INP}
C {lab_pin.sym} 220 -260 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -260 0 1 {name=M2_1 L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 380 -400 380 -290 {lab=N1}
N 380 -230 380 -160 {lab=TAIL}
N 420 -260 420 -190 {lab=INP}
C {lab_pin.sym} 380 -260 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -260 0 1 {name=M2_2 L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 540 -400 540 -290 {lab=N1}
N 540 -230 540 -160 {lab=TAIL}
N 580 -260 580 -190 {lab=INP}
C {lab_pin.sym} 540 -260 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -260 0 1 {name=M2_3 L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 700 -400 700 -290 {lab=N1}
N 700 -230 700 -160 {lab=TAIL}
N 740 -260 740 -190 {lab=INP}
C {lab_pin.sym} 700 -260 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 260 -190 420 -190 {lab=INP}
N 420 -190 580 -190 {lab=INP}
N 580 -190 740 -190 {lab=INP}
N 740 -190 800 -190 {lab=INP}
N -700 -160 -540 -160 {lab=TAIL}
N -540 -160 -380 -160 {lab=TAIL}
N -380 -160 -220 -160 {lab=TAIL}
N -220 -160 0 -160 {lab=TAIL}
N 0 -160 220 -160 {lab=TAIL}
N 220 -160 380 -160 {lab=TAIL}
N 380 -160 540 -160 {lab=TAIL}
N 540 -160 700 -160 {lab=TAIL}
N 0 -160 0 200 {lab=TAIL}
C {lab_pin.sym} 0 -160 0 0 {name=l12 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/res_high_po.sym} 1040 -320 0 0 {name=RZ_0 W=0.69 L=150 model=res_high_po spiceprefix=X mult=1}
N 1040 -400 1040 -350 {lab=N1}
N 1040 -290 1040 -270 {lab=NR1}
N 1040 -270 1040 -250 {lab=NR1}
C {lab_pin.sym} 1020 -320 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 -270 0 0 {name=l14 sig_type=std_logic lab=NR1}
C {sky130_fd_pr/res_high_po.sym} 1040 -220 0 0 {name=RZ_1 W=0.69 L=150 model=res_high_po spiceprefix=X mult=1}
N 1040 -190 1040 -170 {lab=NZ}
C {lab_pin.sym} 1020 -220 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 -170 0 0 {name=l16 sig_type=std_logic lab=NZ}
N 1040 -170 1040 -140 {lab=NZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -80 0 0 {name=CC_0 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1200 -140 1200 -110 {lab=NZ}
N 1200 -50 1200 0 {lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 -80 0 0 {name=CC_1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1360 -140 1360 -110 {lab=NZ}
N 1360 -50 1360 0 {lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 -80 0 0 {name=CC_2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1520 -140 1520 -110 {lab=NZ}
N 1520 -50 1520 0 {lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 -80 0 0 {name=CC_3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1680 -140 1680 -110 {lab=NZ}
N 1680 -50 1680 0 {lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 -80 0 0 {name=CC_4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1840 -140 1840 -110 {lab=NZ}
N 1840 -50 1840 0 {lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -80 0 0 {name=CC_5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 2000 -140 2000 -110 {lab=NZ}
N 2000 -50 2000 0 {lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 -80 0 0 {name=CC_6 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 2160 -140 2160 -110 {lab=NZ}
N 2160 -50 2160 0 {lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 80 2 1 {name=CC_7 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1200 0 1200 50 {lab=OUT}
N 1200 110 1200 160 {lab=NZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 80 2 1 {name=CC_8 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1360 0 1360 50 {lab=OUT}
N 1360 110 1360 160 {lab=NZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 80 2 1 {name=CC_9 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1520 0 1520 50 {lab=OUT}
N 1520 110 1520 160 {lab=NZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 80 2 1 {name=CC_10 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1680 0 1680 50 {lab=OUT}
N 1680 110 1680 160 {lab=NZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 80 2 1 {name=CC_11 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1840 0 1840 50 {lab=OUT}
N 1840 110 1840 160 {lab=NZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 80 2 1 {name=CC_12 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 2000 0 2000 50 {lab=OUT}
N 2000 110 2000 160 {lab=NZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 80 2 1 {name=CC_13 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 2160 0 2160 50 {lab=OUT}
N 2160 110 2160 160 {lab=NZ}
N 1040 -140 1200 -140 {lab=NZ}
N 1200 -140 1360 -140 {lab=NZ}
N 1360 -140 1520 -140 {lab=NZ}
N 1520 -140 1680 -140 {lab=NZ}
N 1680 -140 1840 -140 {lab=NZ}
N 1840 -140 2000 -140 {lab=NZ}
N 2000 -140 2160 -140 {lab=NZ}
N 1040 -140 1040 160 {lab=NZ}
N 1040 160 1200 160 {lab=NZ}
N 1200 160 1360 160 {lab=NZ}
N 1360 160 1520 160 {lab=NZ}
N 1520 160 1680 160 {lab=NZ}
N 1680 160 1840 160 {lab=NZ}
N 1840 160 2000 160 {lab=NZ}
N 2000 160 2160 160 {lab=NZ}
N 1200 0 1360 0 {lab=OUT}
N 1360 0 1520 0 {lab=OUT}
N 1520 0 1680 0 {lab=OUT}
N 1680 0 1840 0 {lab=OUT}
N 1840 0 2000 0 {lab=OUT}
N 2000 0 2160 0 {lab=OUT}
N 2160 0 3520 0 {lab=OUT}
N 3520 0 3600 0 {lab=OUT}
N 3520 -360 3520 0 {lab=OUT}
N 3520 0 3520 220 {lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} -400 300 0 0 {name=M8 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -380 270 -380 220 {lab=IBIAS}
N -420 220 -420 300 {lab=IBIAS}
N -420 300 -420 370 {lab=IBIAS}
N -380 330 -380 420 {lab=VSS}
N -380 300 -380 330 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 300 0 0 {name=M5_0 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -80 270 -80 200 {lab=TAIL}
N -120 300 -120 370 {lab=IBIAS}
N -80 330 -80 420 {lab=VSS}
N -80 300 -80 330 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 60 300 0 0 {name=M5_1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 80 270 80 200 {lab=TAIL}
N 40 300 40 370 {lab=IBIAS}
N 80 330 80 420 {lab=VSS}
N 80 300 80 330 {lab=VSS}
N -80 200 0 200 {lab=TAIL}
N 0 200 80 200 {lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 2240 300 0 0 {name=M7_0 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2260 270 2260 220 {lab=OUT}
N 2220 300 2220 370 {lab=IBIAS}
N 2260 330 2260 420 {lab=VSS}
N 2260 300 2260 330 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=M7_1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2420 270 2420 220 {lab=OUT}
N 2380 300 2380 370 {lab=IBIAS}
N 2420 330 2420 420 {lab=VSS}
N 2420 300 2420 330 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2560 300 0 0 {name=M7_2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2580 270 2580 220 {lab=OUT}
N 2540 300 2540 370 {lab=IBIAS}
N 2580 330 2580 420 {lab=VSS}
N 2580 300 2580 330 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2720 300 0 0 {name=M7_3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2740 270 2740 220 {lab=OUT}
N 2700 300 2700 370 {lab=IBIAS}
N 2740 330 2740 420 {lab=VSS}
N 2740 300 2740 330 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2880 300 0 0 {name=M7_4 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2900 270 2900 220 {lab=OUT}
N 2860 300 2860 370 {lab=IBIAS}
N 2900 330 2900 420 {lab=VSS}
N 2900 300 2900 330 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3040 300 0 0 {name=M7_5 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3060 270 3060 220 {lab=OUT}
N 3020 300 3020 370 {lab=IBIAS}
N 3060 330 3060 420 {lab=VSS}
N 3060 300 3060 330 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 300 0 0 {name=M7_6 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3220 270 3220 220 {lab=OUT}
N 3180 300 3180 370 {lab=IBIAS}
N 3220 330 3220 420 {lab=VSS}
N 3220 300 3220 330 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3360 300 0 0 {name=M7_7 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3380 270 3380 220 {lab=OUT}
N 3340 300 3340 370 {lab=IBIAS}
N 3380 330 3380 420 {lab=VSS}
N 3380 300 3380 330 {lab=VSS}
N 2260 220 2420 220 {lab=OUT}
N 2420 220 2580 220 {lab=OUT}
N 2580 220 2740 220 {lab=OUT}
N 2740 220 2900 220 {lab=OUT}
N 2900 220 3060 220 {lab=OUT}
N 3060 220 3220 220 {lab=OUT}
N 3220 220 3380 220 {lab=OUT}
N 3380 220 3520 220 {lab=OUT}
N -420 370 -120 370 {lab=IBIAS}
N -120 370 40 370 {lab=IBIAS}
N 40 370 2220 370 {lab=IBIAS}
N 2220 370 2380 370 {lab=IBIAS}
N 2380 370 2540 370 {lab=IBIAS}
N 2540 370 2700 370 {lab=IBIAS}
N 2700 370 2860 370 {lab=IBIAS}
N 2860 370 3020 370 {lab=IBIAS}
N 3020 370 3180 370 {lab=IBIAS}
N 3180 370 3340 370 {lab=IBIAS}
C {sky130_fd_pr/nfet_01v8.sym} -600 300 0 0 {name=MPD1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -580 270 -580 220 {lab=IBIAS}
N -680 300 -620 300 {lab=PD}
N -580 330 -580 420 {lab=VSS}
N -580 300 -580 330 {lab=VSS}
N -720 220 -580 220 {lab=IBIAS}
N -580 220 -420 220 {lab=IBIAS}
N -420 220 -380 220 {lab=IBIAS}
