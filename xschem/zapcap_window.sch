v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zapcap_window: two comparators on OUT against taps of a resistor string} -900 -1060 0 0 0.5 0.5 {}
C {iopin.sym} -900 -940 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -900 -910 0 0 {name=p2 lab=VSS}
C {ipin.sym} -900 -880 0 0 {name=p3 lab=OUT}
C {iopin.sym} -900 -850 0 0 {name=p4 lab=IBIAS}
C {ipin.sym} -900 -820 0 0 {name=p5 lab=PD}
C {ipin.sym} -900 -790 0 0 {name=p6 lab=PD_B}
C {opin.sym} -900 -760 0 0 {name=p7 lab=OUT_HIGH}
C {opin.sym} -900 -730 0 0 {name=p8 lab=OUT_LOW}
T {Threshold string
MSW (W1/L0.5) cuts the string in power-down. Its on-resistance (about
10 kohm at tt) is below 0.1% of the string's.
R1 to R16 are equal W0.35/L650 units of about 634 kohm (10.1 Mohm in
all, about 178 nA at tt). TAP_HIGH has 11 units below it and TAP_LOW 5,
so the taps sit at VREF +/- 0.1875 VDDA whatever the sheet resistance.
In power-down every tap falls to VSS through the string.} -900 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 -420 0 0 {name=MSW W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 -450 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -720 -420 0 0 {name=l2 sig_type=std_logic lab=PD}
C {lab_pin.sym} -680 -390 0 1 {name=l3 sig_type=std_logic lab=STRING_TOP}
N -680 -420 -640 -420 {lab=VDDA}
C {lab_pin.sym} -640 -420 0 1 {name=l4 sig_type=std_logic lab=VDDA}
N -680 -390 -680 -330 {lab=STRING_TOP}
C {sky130_fd_pr/res_high_po.sym} -680 -300 0 0 {name=R1 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -700 -300 0 0 {name=l5 sig_type=std_logic lab=VSS}
N -680 -270 -680 -250 {}
C {sky130_fd_pr/res_high_po.sym} -680 -220 0 0 {name=R2 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -700 -220 0 0 {name=l6 sig_type=std_logic lab=VSS}
N -680 -190 -680 -170 {}
C {sky130_fd_pr/res_high_po.sym} -680 -140 0 0 {name=R3 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -700 -140 0 0 {name=l7 sig_type=std_logic lab=VSS}
N -680 -110 -680 -90 {}
C {sky130_fd_pr/res_high_po.sym} -680 -60 0 0 {name=R4 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -700 -60 0 0 {name=l8 sig_type=std_logic lab=VSS}
N -680 -30 -680 -10 {}
C {sky130_fd_pr/res_high_po.sym} -680 20 0 0 {name=R5 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -700 20 0 0 {name=l9 sig_type=std_logic lab=VSS}
N -680 50 -680 70 {lab=TAP_HIGH}
C {lab_pin.sym} -680 60 0 1 {name=l10 sig_type=std_logic lab=TAP_HIGH}
C {sky130_fd_pr/res_high_po.sym} -680 100 0 0 {name=R6 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -700 100 0 0 {name=l11 sig_type=std_logic lab=VSS}
N -680 130 -680 150 {}
C {sky130_fd_pr/res_high_po.sym} -680 180 0 0 {name=R7 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -700 180 0 0 {name=l12 sig_type=std_logic lab=VSS}
N -680 210 -680 230 {}
C {sky130_fd_pr/res_high_po.sym} -680 260 0 0 {name=R8 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -700 260 0 0 {name=l13 sig_type=std_logic lab=VSS}
N -680 290 -680 310 {}
C {sky130_fd_pr/res_high_po.sym} -680 340 0 0 {name=R9 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -700 340 0 0 {name=l14 sig_type=std_logic lab=VSS}
N -680 370 -680 390 {}
C {sky130_fd_pr/res_high_po.sym} -680 420 0 0 {name=R10 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -700 420 0 0 {name=l15 sig_type=std_logic lab=VSS}
N -680 450 -680 470 {}
C {sky130_fd_pr/res_high_po.sym} -680 500 0 0 {name=R11 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -700 500 0 0 {name=l16 sig_type=std_logic lab=VSS}
N -680 530 -680 710 {lab=TAP_LOW}
C {lab_pin.sym} -680 700 0 1 {name=l19 sig_type=std_logic lab=TAP_LOW}
C {sky130_fd_pr/res_high_po.sym} -680 740 0 0 {name=R12 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -700 740 0 0 {name=l20 sig_type=std_logic lab=VSS}
N -680 770 -680 790 {}
C {sky130_fd_pr/res_high_po.sym} -680 820 0 0 {name=R13 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -700 820 0 0 {name=l21 sig_type=std_logic lab=VSS}
N -680 850 -680 870 {}
C {sky130_fd_pr/res_high_po.sym} -680 900 0 0 {name=R14 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -700 900 0 0 {name=l22 sig_type=std_logic lab=VSS}
N -680 930 -680 950 {}
C {sky130_fd_pr/res_high_po.sym} -680 980 0 0 {name=R15 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -700 980 0 0 {name=l23 sig_type=std_logic lab=VSS}
N -680 1010 -680 1030 {}
C {sky130_fd_pr/res_high_po.sym} -680 1060 0 0 {name=R16 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -700 1060 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -680 1090 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {Bias
IBIAS (about 63 nA at tt) enters the diode MB1-MB2. Every current
source is the same W1/L8 unit, so the tails MTH1-MTH2 and MTL1-MTL2
copy IBIAS 1:1, about 31 nA a side, and MNP pulls one unit through
the diode MPB to set PBIAS. L=8 keeps the copies accurate against Vds.
The starving sources MSH, MSL1 and MSL2 are W1/L16, about 15 nA each.} -300 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -820 0 0 {name=MB1 W=1 L=8 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -850 0 1 {name=l26 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -320 -820 0 0 {name=l27 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -280 -790 0 1 {name=l28 sig_type=std_logic lab=VSS}
N -280 -820 -240 -820 {lab=VSS}
C {lab_pin.sym} -240 -820 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 -660 0 0 {name=MB2 W=1 L=8 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -690 0 1 {name=l30 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -320 -660 0 0 {name=l31 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -280 -630 0 1 {name=l32 sig_type=std_logic lab=VSS}
N -280 -660 -240 -660 {lab=VSS}
C {lab_pin.sym} -240 -660 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 -500 0 0 {name=MNP W=1 L=8 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -530 0 1 {name=l34 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} -320 -500 0 0 {name=l35 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -280 -470 0 1 {name=l36 sig_type=std_logic lab=VSS}
N -280 -500 -240 -500 {lab=VSS}
C {lab_pin.sym} -240 -500 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 -340 0 0 {name=MPB W=1 L=8 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -370 0 1 {name=l38 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -320 -340 0 0 {name=l39 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} -280 -310 0 1 {name=l40 sig_type=std_logic lab=PBIAS}
N -280 -340 -240 -340 {lab=VDDA}
C {lab_pin.sym} -240 -340 0 1 {name=l41 sig_type=std_logic lab=VDDA}
T {Upper comparator
MH1-MH2 (nfet_01v8 W4/L1) compare OUT with TAP_HIGH. At ss, -20 C and 1.62 V
a pfet_01v8 mirror would leave the pair in triode at the upper tap, so the
loads MH3-MH4 are pfet_01v8_lvt. COMPARE_HIGH rests near VDDA inside the window
and falls when OUT passes TAP_HIGH. MH5 is a copy of MH4, so the second stage
trips where the pair balances. MSH starves MH6 (W1/L1), so the stage draws at
most about 15 nA even while COMPARE_HIGH rests halfway.} 200 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -500 0 0 {name=MH1 W=4 L=1 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l42 sig_type=std_logic lab=COMPARE_HIGH}
C {lab_pin.sym} 180 -500 0 0 {name=l43 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 220 -470 0 1 {name=l44 sig_type=std_logic lab=TAIL_HIGH}
N 220 -500 260 -500 {lab=VSS}
C {lab_pin.sym} 260 -500 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -500 0 0 {name=MH2 W=4 L=1 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -530 0 1 {name=l46 sig_type=std_logic lab=MIRROR_HIGH}
C {lab_pin.sym} 480 -500 0 0 {name=l47 sig_type=std_logic lab=TAP_HIGH}
C {lab_pin.sym} 520 -470 0 1 {name=l48 sig_type=std_logic lab=TAIL_HIGH}
N 520 -500 560 -500 {lab=VSS}
C {lab_pin.sym} 560 -500 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -660 0 0 {name=MH3 W=1 L=8 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -690 0 1 {name=l50 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 180 -660 0 0 {name=l51 sig_type=std_logic lab=MIRROR_HIGH}
C {lab_pin.sym} 220 -630 0 1 {name=l52 sig_type=std_logic lab=COMPARE_HIGH}
N 220 -660 260 -660 {lab=VDDA}
C {lab_pin.sym} 260 -660 0 1 {name=l53 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -660 0 0 {name=MH4 W=1 L=8 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -690 0 1 {name=l54 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 480 -660 0 0 {name=l55 sig_type=std_logic lab=MIRROR_HIGH}
C {lab_pin.sym} 520 -630 0 1 {name=l56 sig_type=std_logic lab=MIRROR_HIGH}
N 520 -660 560 -660 {lab=VDDA}
C {lab_pin.sym} 560 -660 0 1 {name=l57 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 -340 0 0 {name=MTH1 W=1 L=8 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -370 0 1 {name=l58 sig_type=std_logic lab=TAIL_HIGH}
C {lab_pin.sym} 180 -340 0 0 {name=l59 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 -310 0 1 {name=l60 sig_type=std_logic lab=VSS}
N 220 -340 260 -340 {lab=VSS}
C {lab_pin.sym} 260 -340 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -340 0 0 {name=MTH2 W=1 L=8 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -370 0 1 {name=l62 sig_type=std_logic lab=TAIL_HIGH}
C {lab_pin.sym} 480 -340 0 0 {name=l63 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 520 -310 0 1 {name=l64 sig_type=std_logic lab=VSS}
N 520 -340 560 -340 {lab=VSS}
C {lab_pin.sym} 560 -340 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -660 0 0 {name=MH5 W=1 L=8 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -690 0 1 {name=l66 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 780 -660 0 0 {name=l67 sig_type=std_logic lab=COMPARE_HIGH}
C {lab_pin.sym} 820 -630 0 1 {name=l68 sig_type=std_logic lab=OUT_HIGH}
N 820 -660 860 -660 {lab=VDDA}
C {lab_pin.sym} 860 -660 0 1 {name=l69 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 -500 0 0 {name=MH6 W=1 L=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -530 0 1 {name=l70 sig_type=std_logic lab=OUT_HIGH}
C {lab_pin.sym} 780 -500 0 0 {name=l71 sig_type=std_logic lab=COMPARE_HIGH}
C {lab_pin.sym} 820 -470 0 1 {name=l72 sig_type=std_logic lab=STARVE_HIGH}
N 820 -500 860 -500 {lab=VSS}
C {lab_pin.sym} 860 -500 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -340 0 0 {name=MSH W=1 L=16 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -370 0 1 {name=l74 sig_type=std_logic lab=STARVE_HIGH}
C {lab_pin.sym} 780 -340 0 0 {name=l75 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 820 -310 0 1 {name=l76 sig_type=std_logic lab=VSS}
N 820 -340 860 -340 {lab=VSS}
C {lab_pin.sym} 860 -340 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {Lower comparator
ML1-ML2 are pfet_01v8_lvt (W4/L1) in their own n-well on TAIL_LOW, because
a pfet_01v8 pair has no headroom at the lower tap at ss, -20 C and 1.62 V.
COMPARE_LOW rests at VSS inside the window, which is also where power-down
clamps it, so OUT_LOW stays low while the comparator wakes. Two inverters
restore the sense. ML5 is a copy of ML4 and MSL1 starves ML6 (W1/L1). ML7 and
ML8 (W1/L1) are starved by MSL2. Neither inverter draws more than its source.} 1200 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -500 0 0 {name=ML1 W=4 L=1 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 1 {name=l78 sig_type=std_logic lab=TAIL_LOW}
C {lab_pin.sym} 1180 -500 0 0 {name=l79 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1220 -470 0 1 {name=l80 sig_type=std_logic lab=COMPARE_LOW}
N 1220 -500 1260 -500 {lab=TAIL_LOW}
C {lab_pin.sym} 1260 -500 0 1 {name=l81 sig_type=std_logic lab=TAIL_LOW}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -500 0 0 {name=ML2 W=4 L=1 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -530 0 1 {name=l82 sig_type=std_logic lab=TAIL_LOW}
C {lab_pin.sym} 1480 -500 0 0 {name=l83 sig_type=std_logic lab=TAP_LOW}
C {lab_pin.sym} 1520 -470 0 1 {name=l84 sig_type=std_logic lab=MIRROR_LOW}
N 1520 -500 1560 -500 {lab=TAIL_LOW}
C {lab_pin.sym} 1560 -500 0 1 {name=l85 sig_type=std_logic lab=TAIL_LOW}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -340 0 0 {name=ML3 W=1 L=8 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -370 0 1 {name=l86 sig_type=std_logic lab=COMPARE_LOW}
C {lab_pin.sym} 1180 -340 0 0 {name=l87 sig_type=std_logic lab=MIRROR_LOW}
C {lab_pin.sym} 1220 -310 0 1 {name=l88 sig_type=std_logic lab=VSS}
N 1220 -340 1260 -340 {lab=VSS}
C {lab_pin.sym} 1260 -340 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -340 0 0 {name=ML4 W=1 L=8 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -370 0 1 {name=l90 sig_type=std_logic lab=MIRROR_LOW}
C {lab_pin.sym} 1480 -340 0 0 {name=l91 sig_type=std_logic lab=MIRROR_LOW}
C {lab_pin.sym} 1520 -310 0 1 {name=l92 sig_type=std_logic lab=VSS}
N 1520 -340 1560 -340 {lab=VSS}
C {lab_pin.sym} 1560 -340 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -660 0 0 {name=MTL1 W=1 L=8 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -690 0 1 {name=l94 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1180 -660 0 0 {name=l95 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1220 -630 0 1 {name=l96 sig_type=std_logic lab=TAIL_LOW}
N 1220 -660 1260 -660 {lab=VDDA}
C {lab_pin.sym} 1260 -660 0 1 {name=l97 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -660 0 0 {name=MTL2 W=1 L=8 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -690 0 1 {name=l98 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 -660 0 0 {name=l99 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1520 -630 0 1 {name=l100 sig_type=std_logic lab=TAIL_LOW}
N 1520 -660 1560 -660 {lab=VDDA}
C {lab_pin.sym} 1560 -660 0 1 {name=l101 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -660 0 0 {name=MSL1 W=1 L=16 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -690 0 1 {name=l102 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1780 -660 0 0 {name=l103 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1820 -630 0 1 {name=l104 sig_type=std_logic lab=STARVE_LOW}
N 1820 -660 1860 -660 {lab=VDDA}
C {lab_pin.sym} 1860 -660 0 1 {name=l105 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -500 0 0 {name=ML6 W=1 L=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -530 0 1 {name=l106 sig_type=std_logic lab=STARVE_LOW}
C {lab_pin.sym} 1780 -500 0 0 {name=l107 sig_type=std_logic lab=COMPARE_LOW}
C {lab_pin.sym} 1820 -470 0 1 {name=l108 sig_type=std_logic lab=INVERT_LOW}
N 1820 -500 1860 -500 {lab=VDDA}
C {lab_pin.sym} 1860 -500 0 1 {name=l109 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -340 0 0 {name=ML5 W=1 L=8 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -370 0 1 {name=l110 sig_type=std_logic lab=INVERT_LOW}
C {lab_pin.sym} 1780 -340 0 0 {name=l111 sig_type=std_logic lab=COMPARE_LOW}
C {lab_pin.sym} 1820 -310 0 1 {name=l112 sig_type=std_logic lab=VSS}
N 1820 -340 1860 -340 {lab=VSS}
C {lab_pin.sym} 1860 -340 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -660 0 0 {name=ML7 W=1 L=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -690 0 1 {name=l114 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2080 -660 0 0 {name=l115 sig_type=std_logic lab=INVERT_LOW}
C {lab_pin.sym} 2120 -630 0 1 {name=l116 sig_type=std_logic lab=OUT_LOW}
N 2120 -660 2160 -660 {lab=VDDA}
C {lab_pin.sym} 2160 -660 0 1 {name=l117 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -500 0 0 {name=ML8 W=1 L=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -530 0 1 {name=l118 sig_type=std_logic lab=OUT_LOW}
C {lab_pin.sym} 2080 -500 0 0 {name=l119 sig_type=std_logic lab=INVERT_LOW}
C {lab_pin.sym} 2120 -470 0 1 {name=l120 sig_type=std_logic lab=STARVE_OUTPUT}
N 2120 -500 2160 -500 {lab=VSS}
C {lab_pin.sym} 2160 -500 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -340 0 0 {name=MSL2 W=1 L=16 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -370 0 1 {name=l122 sig_type=std_logic lab=STARVE_OUTPUT}
C {lab_pin.sym} 2080 -340 0 0 {name=l123 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2120 -310 0 1 {name=l124 sig_type=std_logic lab=VSS}
N 2120 -340 2160 -340 {lab=VSS}
C {lab_pin.sym} 2160 -340 0 1 {name=l125 sig_type=std_logic lab=VSS}
T {Power-down
PD pulls IBIAS, TAIL_LOW, MIRROR_LOW, COMPARE_LOW and both outputs to VSS. PD_B pulls PBIAS,
TAIL_HIGH, MIRROR_HIGH, COMPARE_HIGH and INVERT_LOW to VDDA. The tails are then off and no
node is left to leakage. COMPARE_HIGH and INVERT_LOW at VDDA turn MH5 and ML7 off, so the
output clamps never fight a driver. Every clamp is a standard-threshold W0.42/L1 device,
whose leakage while off is picoamps at ff and 85 C, far below the branch currents.} -300 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 300 0 0 {name=MC1 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 270 0 1 {name=l126 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -320 300 0 0 {name=l127 sig_type=std_logic lab=PD}
C {lab_pin.sym} -280 330 0 1 {name=l128 sig_type=std_logic lab=VSS}
N -280 300 -240 300 {lab=VSS}
C {lab_pin.sym} -240 300 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -40 300 0 0 {name=MC2 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 270 0 1 {name=l130 sig_type=std_logic lab=TAIL_LOW}
C {lab_pin.sym} -60 300 0 0 {name=l131 sig_type=std_logic lab=PD}
C {lab_pin.sym} -20 330 0 1 {name=l132 sig_type=std_logic lab=VSS}
N -20 300 20 300 {lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 300 0 0 {name=MC3 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 270 0 1 {name=l134 sig_type=std_logic lab=MIRROR_LOW}
C {lab_pin.sym} 200 300 0 0 {name=l135 sig_type=std_logic lab=PD}
C {lab_pin.sym} 240 330 0 1 {name=l136 sig_type=std_logic lab=VSS}
N 240 300 280 300 {lab=VSS}
C {lab_pin.sym} 280 300 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 300 0 0 {name=MC4 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 270 0 1 {name=l138 sig_type=std_logic lab=COMPARE_LOW}
C {lab_pin.sym} 460 300 0 0 {name=l139 sig_type=std_logic lab=PD}
C {lab_pin.sym} 500 330 0 1 {name=l140 sig_type=std_logic lab=VSS}
N 500 300 540 300 {lab=VSS}
C {lab_pin.sym} 540 300 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 300 0 0 {name=MC5 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 270 0 1 {name=l142 sig_type=std_logic lab=OUT_HIGH}
C {lab_pin.sym} 720 300 0 0 {name=l143 sig_type=std_logic lab=PD}
C {lab_pin.sym} 760 330 0 1 {name=l144 sig_type=std_logic lab=VSS}
N 760 300 800 300 {lab=VSS}
C {lab_pin.sym} 800 300 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MC6 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l146 sig_type=std_logic lab=OUT_LOW}
C {lab_pin.sym} 980 300 0 0 {name=l147 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1020 330 0 1 {name=l148 sig_type=std_logic lab=VSS}
N 1020 300 1060 300 {lab=VSS}
C {lab_pin.sym} 1060 300 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1260 300 0 0 {name=MC7 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 270 0 1 {name=l150 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1240 300 0 0 {name=l151 sig_type=std_logic lab=PD_B}
C {lab_pin.sym} 1280 330 0 1 {name=l152 sig_type=std_logic lab=VDDA}
N 1280 300 1320 300 {lab=VDDA}
C {lab_pin.sym} 1320 300 0 1 {name=l153 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1520 300 0 0 {name=MC8 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 270 0 1 {name=l154 sig_type=std_logic lab=TAIL_HIGH}
C {lab_pin.sym} 1500 300 0 0 {name=l155 sig_type=std_logic lab=PD_B}
C {lab_pin.sym} 1540 330 0 1 {name=l156 sig_type=std_logic lab=VDDA}
N 1540 300 1580 300 {lab=VDDA}
C {lab_pin.sym} 1580 300 0 1 {name=l157 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1780 300 0 0 {name=MC9 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 270 0 1 {name=l158 sig_type=std_logic lab=MIRROR_HIGH}
C {lab_pin.sym} 1760 300 0 0 {name=l159 sig_type=std_logic lab=PD_B}
C {lab_pin.sym} 1800 330 0 1 {name=l160 sig_type=std_logic lab=VDDA}
N 1800 300 1840 300 {lab=VDDA}
C {lab_pin.sym} 1840 300 0 1 {name=l161 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2040 300 0 0 {name=MC10 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 270 0 1 {name=l162 sig_type=std_logic lab=COMPARE_HIGH}
C {lab_pin.sym} 2020 300 0 0 {name=l163 sig_type=std_logic lab=PD_B}
C {lab_pin.sym} 2060 330 0 1 {name=l164 sig_type=std_logic lab=VDDA}
N 2060 300 2100 300 {lab=VDDA}
C {lab_pin.sym} 2100 300 0 1 {name=l165 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2300 300 0 0 {name=MC11 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 270 0 1 {name=l166 sig_type=std_logic lab=INVERT_LOW}
C {lab_pin.sym} 2280 300 0 0 {name=l167 sig_type=std_logic lab=PD_B}
C {lab_pin.sym} 2320 330 0 1 {name=l168 sig_type=std_logic lab=VDDA}
N 2320 300 2360 300 {lab=VDDA}
C {lab_pin.sym} 2360 300 0 1 {name=l169 sig_type=std_logic lab=VDDA}
T {Junction areas (ad, as, pd, ps) assume 0.29 um of diffusion beyond each gate} -900 420 0 0 0.2 0.2 {}
