v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=XP}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=XN}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=OUT}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VREF}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=SETTLE_B}
C {ipin.sym} -300 -150 0 0 {name=p10 lab=SETTLE}
C {ipin.sym} -300 -120 0 0 {name=p6 lab=PARK}
C {ipin.sym} -300 -90 0 0 {name=p7 lab=PARK_B}
C {iopin.sym} -300 -60 0 0 {name=p8 lab=VDDA}
C {iopin.sym} -300 -30 0 0 {name=p9 lab=VSS}
T {Fast-settle switches. S+ and S- are the same device and share one gate net} -40 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MSP W=11 L=0.35 nf=2 mult=1 ad=1.595 pd=11.58 as=3.19 ps=23.16 nrd=0.026 nrs=0.026 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VREF}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=SETTLE_B}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=XP}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=WELL_P}
T {W=11 L=0.35: 7.3 kohm at ss -20 C with its terminals at VREF - 180 mV and its well on VREF.
nf=2 puts XP on the middle diffusion, 0.58 um of field edge.
Its n-well is switched, so once open the drain junction on XP is reverse-biased and
never rectifies the common mode at 85 C} 60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MSM W=11 L=0.35 nf=2 mult=1 ad=1.595 pd=11.58 as=3.19 ps=23.16 nrd=0.026 nrs=0.026 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=SETTLE_B}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=XN}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=WELL_N}
T {Same as S+, in its own switched n-well} 60 -20 0 0 0.2 0.2 {}
T {Well drivers. SETTLE high ties each well to its switch's low end, SETTLE low to VDDA} -40 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MWPR W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=WELL_P}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=SETTLE}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=VREF}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
T {An nfet, so that once open its Vgs is -VREF.
A pfet here sees Vgs = 0 against the well at VDDA and
leaks tens of nA into OUT at ff 85 C} 60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MWPS W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} -20 320 0 0 {name=l22 lab=SETTLE}
C {lab_pin.sym} 20 350 0 1 {name=l23 lab=WELL_P}
C {lab_pin.sym} 20 320 0 1 {name=l24 lab=VDDA}
T {Standard threshold and L=1: off in power-down (Vgs = 0)
with picoamps at ff 85 C} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=MWNR W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l25 lab=WELL_N}
C {lab_pin.sym} 280 200 0 0 {name=l26 lab=SETTLE}
C {lab_pin.sym} 320 230 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 320 200 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 320 0 0 {name=MWNS W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 280 320 0 0 {name=l30 lab=SETTLE}
C {lab_pin.sym} 320 350 0 1 {name=l31 lab=WELL_N}
C {lab_pin.sym} 320 320 0 1 {name=l32 lab=VDDA}
T {Same pair for WELL_N, low end on OUT} 360 260 0 0 0.2 0.2 {}
T {Park transmission gate} 460 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -200 0 0 {name=MPN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} 480 -200 0 0 {name=l10 lab=PARK}
C {lab_pin.sym} 520 -170 0 1 {name=l11 lab=VREF}
C {lab_pin.sym} 520 -200 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MPP W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l13 lab=VREF}
C {lab_pin.sym} 480 0 0 0 {name=l14 lab=PARK_B}
C {lab_pin.sym} 520 30 0 1 {name=l15 lab=OUT}
C {lab_pin.sym} 520 0 0 1 {name=l16 lab=VDDA}
T {Minimum size: the powered-down op-amp leaks nanoamps, far below 1 mV over its on-resistance} 560 -120 0 0 0.2 0.2 {}
T {Junction areas (ad, as, pd, ps) are those of the drawn layout} -300 20 0 0 0.2 0.2 {}
