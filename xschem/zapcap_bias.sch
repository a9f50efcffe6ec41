v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zapcap_bias: beta multiplier with start-up and enable gating} -160 -860 0 0 0.5 0.5 {}
T {Enable gating
MP4 and MN3 (W1/L0.5) pull the mirror gates to the
rails while EN is low, so the core draws nothing.} -160 -760 0 0 0.25 0.25 {}
T {Mirror
MP1 to MP3 are W4/L4. The long L keeps the mirror
accurate against Vds. MP3 copies the core current 1:1
into the op-amp's diode M8.} 560 -760 0 0 0.25 0.25 {}
T {Start-up
MN4 (W16/L2) is a 4x copy of MN1 and pulls IDLE low once the core runs.
MP5 to MP8 (4 x W0.42/L20 in series) hold IDLE up with about 0.1 uA
and are off in power-down. MP9 presets IDLE high while EN is low, so the
pull starts at the enable edge. MN6 (W1/L1) and MN7 (W1/L0.5) pull PBIAS
down while IDLE and EN are both high.} 1740 -760 0 0 0.25 0.25 {}
T {Core
MN1 and MN2 are units of W4/L2 in moderate inversion at 0.5 uA, and MN2 is K = 8 units
against one. R1 to R8 are W0.69/L36 segments of 17.1 kohm, 137 kohm in all.
I = n UT ln K / R gives 0.52 uA at tt (I R = 71 mV, n = 1.33). The current is
proportional to absolute temperature, so gm and GBW in the op-amp hold over temperature.} -160 180 0 0 0.25 0.25 {}
C {iopin.sym} -160 -560 0 1 {name=p1 lab=VDDA}
C {iopin.sym} -160 140 0 1 {name=p2 lab=VSS}
C {ipin.sym} 300 -440 0 0 {name=p3 lab=EN}
C {ipin.sym} 1620 -220 0 1 {name=p4 lab=EN_B}
C {opin.sym} 2540 -360 0 0 {name=p5 lab=IBIAS}
N -160 -560 380 -560 {lab=VDDA}
N 380 -560 580 -560 {lab=VDDA}
N 580 -560 1320 -560 {lab=VDDA}
N 1320 -560 1820 -560 {lab=VDDA}
N 1820 -560 2040 -560 {lab=VDDA}
N 2040 -560 2460 -560 {lab=VDDA}
N -160 140 -60 140 {lab=VSS}
N -60 140 1320 140 {lab=VSS}
N 1320 140 1540 140 {lab=VSS}
N 1540 140 1820 140 {lab=VSS}
N 1820 140 2220 140 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 560 -440 0 0 {name=MP1 W=4 L=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 580 -560 580 -470 {lab=VDDA}
N 580 -470 580 -440 {lab=VDDA}
N 580 -410 580 -320 {lab=PBIAS}
N 540 -510 540 -440 {lab=PBIAS}
N 540 -440 540 -320 {lab=PBIAS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -440 0 0 {name=MP2 W=4 L=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1320 -560 1320 -470 {lab=VDDA}
N 1320 -470 1320 -440 {lab=VDDA}
N 1320 -410 1320 -280 {lab=NBIAS}
N 1280 -510 1280 -440 {lab=PBIAS}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -440 0 0 {name=MP3 W=4 L=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2460 -560 2460 -470 {lab=VDDA}
N 2460 -470 2460 -440 {lab=VDDA}
N 2420 -510 2420 -440 {lab=PBIAS}
N 2460 -410 2460 -360 {lab=IBIAS}
N 2460 -360 2540 -360 {lab=IBIAS}
N 540 -510 1280 -510 {lab=PBIAS}
N 1280 -510 2220 -510 {lab=PBIAS}
N 2220 -510 2420 -510 {lab=PBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -220 0 0 {name=MN1 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 -280 1320 -250 {lab=NBIAS}
N 1280 -280 1320 -280 {lab=NBIAS}
N 1320 -280 1540 -280 {lab=NBIAS}
N 1280 -280 1280 -220 {lab=NBIAS}
N 1280 -220 1280 -150 {lab=NBIAS}
N 1320 -220 1320 -190 {lab=VSS}
N 1320 -190 1320 140 {lab=VSS}
C {lab_pin.sym} 1280 -280 0 0 {name=l1 sig_type=std_logic lab=NBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 1 {name=MN2_1 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -20 -320 -20 -250 {lab=PBIAS}
N -20 -190 -20 -120 {lab=RTOP}
N 20 -220 20 -150 {lab=NBIAS}
C {lab_pin.sym} -20 -220 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 -220 0 1 {name=MN2_2 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 140 -320 140 -250 {lab=PBIAS}
N 140 -190 140 -120 {lab=RTOP}
N 180 -220 180 -150 {lab=NBIAS}
C {lab_pin.sym} 140 -220 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 -220 0 1 {name=MN2_3 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 300 -320 300 -250 {lab=PBIAS}
N 300 -190 300 -120 {lab=RTOP}
N 340 -220 340 -150 {lab=NBIAS}
C {lab_pin.sym} 300 -220 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 -220 0 1 {name=MN2_4 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 460 -320 460 -250 {lab=PBIAS}
N 460 -190 460 -120 {lab=RTOP}
N 500 -220 500 -150 {lab=NBIAS}
C {lab_pin.sym} 460 -220 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 -220 0 1 {name=MN2_5 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 -320 620 -250 {lab=PBIAS}
N 620 -190 620 -120 {lab=RTOP}
N 660 -220 660 -150 {lab=NBIAS}
C {lab_pin.sym} 620 -220 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -220 0 1 {name=MN2_6 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 780 -320 780 -250 {lab=PBIAS}
N 780 -190 780 -120 {lab=RTOP}
N 820 -220 820 -150 {lab=NBIAS}
C {lab_pin.sym} 780 -220 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 -220 0 1 {name=MN2_7 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 940 -320 940 -250 {lab=PBIAS}
N 940 -190 940 -120 {lab=RTOP}
N 980 -220 980 -150 {lab=NBIAS}
C {lab_pin.sym} 940 -220 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -220 0 1 {name=MN2_8 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1100 -320 1100 -250 {lab=PBIAS}
N 1100 -190 1100 -120 {lab=RTOP}
N 1140 -220 1140 -150 {lab=NBIAS}
C {lab_pin.sym} 1100 -220 0 0 {name=l9 sig_type=std_logic lab=VSS}
N -20 -320 140 -320 {lab=PBIAS}
N 140 -320 300 -320 {lab=PBIAS}
N 300 -320 380 -320 {lab=PBIAS}
N 380 -320 460 -320 {lab=PBIAS}
N 460 -320 540 -320 {lab=PBIAS}
N 540 -320 580 -320 {lab=PBIAS}
N 580 -320 620 -320 {lab=PBIAS}
N 620 -320 780 -320 {lab=PBIAS}
N 780 -320 940 -320 {lab=PBIAS}
N 940 -320 1100 -320 {lab=PBIAS}
C {lab_pin.sym} -20 -320 0 0 {name=l10 sig_type=std_logic lab=PBIAS}
N 20 -150 180 -150 {lab=NBIAS}
N 180 -150 340 -150 {lab=NBIAS}
N 340 -150 500 -150 {lab=NBIAS}
N 500 -150 660 -150 {lab=NBIAS}
N 660 -150 820 -150 {lab=NBIAS}
N 820 -150 980 -150 {lab=NBIAS}
N 980 -150 1140 -150 {lab=NBIAS}
N 1140 -150 1280 -150 {lab=NBIAS}
N 1280 -150 1700 -150 {lab=NBIAS}
N 1700 -150 1700 40 {lab=NBIAS}
N -20 -120 140 -120 {lab=RTOP}
N 140 -120 300 -120 {lab=RTOP}
N 300 -120 460 -120 {lab=RTOP}
N 460 -120 620 -120 {lab=RTOP}
N 620 -120 780 -120 {lab=RTOP}
N 780 -120 940 -120 {lab=RTOP}
N 940 -120 1100 -120 {lab=RTOP}
N 1100 -120 1180 -120 {lab=RTOP}
C {lab_pin.sym} -20 -120 0 0 {name=l11 sig_type=std_logic lab=RTOP}
C {sky130_fd_pr/res_high_po.sym} 1180 0 0 0 {name=R1 W=0.69 L=36 model=res_high_po spiceprefix=X mult=1}
N 1180 -120 1180 -30 {lab=RTOP}
N 1180 30 1180 60 {}
N 1180 60 1020 60 {}
C {lab_pin.sym} 1160 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1020 0 2 1 {name=R2 W=0.69 L=36 model=res_high_po spiceprefix=X mult=1}
N 1020 60 1020 30 {}
N 1020 -30 1020 -60 {}
N 1020 -60 860 -60 {}
C {lab_pin.sym} 1000 0 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 860 0 0 0 {name=R3 W=0.69 L=36 model=res_high_po spiceprefix=X mult=1}
N 860 -60 860 -30 {}
N 860 30 860 60 {}
N 860 60 700 60 {}
C {lab_pin.sym} 840 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 0 2 1 {name=R4 W=0.69 L=36 model=res_high_po spiceprefix=X mult=1}
N 700 60 700 30 {}
N 700 -30 700 -60 {}
N 700 -60 540 -60 {}
C {lab_pin.sym} 680 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 540 0 0 0 {name=R5 W=0.69 L=36 model=res_high_po spiceprefix=X mult=1}
N 540 -60 540 -30 {}
N 540 30 540 60 {}
N 540 60 380 60 {}
C {lab_pin.sym} 520 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 380 0 2 1 {name=R6 W=0.69 L=36 model=res_high_po spiceprefix=X mult=1}
N 380 60 380 30 {}
N 380 -30 380 -60 {}
N 380 -60 220 -60 {}
C {lab_pin.sym} 360 0 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 220 0 0 0 {name=R7 W=0.69 L=36 model=res_high_po spiceprefix=X mult=1}
N 220 -60 220 -30 {}
N 220 30 220 60 {}
N 220 60 60 60 {}
C {lab_pin.sym} 200 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 60 0 2 1 {name=R8 W=0.69 L=36 model=res_high_po spiceprefix=X mult=1}
N 60 60 60 30 {}
N 60 -30 60 -60 {lab=VSS}
N 60 -60 -60 -60 {lab=VSS}
N -60 -60 -60 140 {lab=VSS}
C {lab_pin.sym} 40 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 -440 0 0 {name=MP4 W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 380 -560 380 -470 {lab=VDDA}
N 380 -470 380 -440 {lab=VDDA}
N 380 -410 380 -320 {lab=PBIAS}
N 300 -440 340 -440 {lab=EN}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -220 0 1 {name=MN3 W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1540 -280 1540 -250 {lab=NBIAS}
N 1540 -220 1540 -190 {lab=VSS}
N 1540 -190 1540 140 {lab=VSS}
N 1580 -220 1620 -220 {lab=EN_B}
C {sky130_fd_pr/nfet_01v8.sym} 1800 40 0 0 {name=MN4 W=16 L=2 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 -50 1820 10 {lab=IDLE}
N 1700 40 1780 40 {lab=NBIAS}
N 1820 40 1820 70 {lab=VSS}
N 1820 70 1820 140 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -440 0 0 {name=MP5 W=0.42 L=20 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1820 -560 1820 -470 {lab=VDDA}
N 1820 -470 1820 -440 {lab=VDDA}
N 1820 -410 1820 -370 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -340 0 0 {name=MP6 W=0.42 L=20 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1820 -310 1820 -270 {}
C {lab_pin.sym} 1820 -340 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -240 0 0 {name=MP7 W=0.42 L=20 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1820 -210 1820 -170 {}
C {lab_pin.sym} 1820 -240 0 1 {name=l21 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -140 0 0 {name=MP8 W=0.42 L=20 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1820 -110 1820 -50 {lab=IDLE}
C {lab_pin.sym} 1820 -140 0 1 {name=l22 sig_type=std_logic lab=VDDA}
N 1740 -440 1780 -440 {lab=EN_B}
N 1780 -440 1780 -340 {lab=EN_B}
N 1780 -340 1780 -240 {lab=EN_B}
N 1780 -240 1780 -140 {lab=EN_B}
C {lab_pin.sym} 1740 -440 0 0 {name=l23 sig_type=std_logic lab=EN_B}
C {sky130_fd_pr/pfet_01v8.sym} 2060 -440 0 1 {name=MP9 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2040 -560 2040 -470 {lab=VDDA}
N 2040 -470 2040 -440 {lab=VDDA}
N 2040 -410 2040 -50 {lab=IDLE}
N 2080 -440 2120 -440 {lab=EN}
C {lab_pin.sym} 2120 -440 0 1 {name=l24 sig_type=std_logic lab=EN}
N 1820 -50 2040 -50 {lab=IDLE}
N 2040 -50 2180 -50 {lab=IDLE}
C {lab_pin.sym} 1820 -50 0 0 {name=l25 sig_type=std_logic lab=IDLE}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -220 0 0 {name=MN6 W=1 L=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2220 -510 2220 -250 {lab=PBIAS}
N 2180 -220 2180 -50 {lab=IDLE}
N 2220 -190 2220 -80 {lab=KICK}
N 2220 -80 2220 10 {lab=KICK}
C {lab_pin.sym} 2220 -220 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 -80 0 1 {name=l27 sig_type=std_logic lab=KICK}
C {sky130_fd_pr/nfet_01v8.sym} 2200 40 0 0 {name=MN7 W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2220 40 2220 70 {lab=VSS}
N 2220 70 2220 140 {lab=VSS}
N 2140 40 2180 40 {lab=EN}
C {lab_pin.sym} 2140 40 0 0 {name=l28 sig_type=std_logic lab=EN}
C {opin.sym} 2860 -360 0 0 {name=p6 lab=IBIAS_WINDOW}
T {Window detector leg
MP10 (W1/L16) copies about an eighth of the core
current (63 nA at tt) into the window detector,
which needs about 31 nA in each of its branches.
PBIAS at VDDA turns it off with the others.} 2680 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2740 -440 0 0 {name=MP10 W=1 L=16 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2460 -560 2760 -560 {lab=VDDA}
N 2760 -560 2760 -470 {lab=VDDA}
N 2760 -470 2760 -440 {lab=VDDA}
N 2420 -510 2720 -510 {lab=PBIAS}
N 2720 -510 2720 -440 {lab=PBIAS}
N 2760 -410 2760 -360 {lab=IBIAS_WINDOW}
N 2760 -360 2860 -360 {lab=IBIAS_WINDOW}
