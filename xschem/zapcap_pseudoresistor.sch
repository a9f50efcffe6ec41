v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Back-to-back pair, both gates on the midpoint, one n-well on B} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=B}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=M1 W=0.84 L=8 nf=2 mult=1 ad=0.1218 pd=1.42 as=0.2436 ps=2.84 nrd=0.46 nrs=0.46 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {Thick oxide: its p+ junction on A leaks about 17x less at 85 C than pfet_01v8's,
so the channel, not the junction, sets 4.6 Tohm at ff 85 C.
nf=2 puts A on the middle diffusion, the smallest junction on A.
L=8 keeps the channel's subthreshold current low at ff} 60 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=N1}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=N1}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=A}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=B}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 100 0 0 {name=M2 W=0.84 L=8 nf=2 mult=1 ad=0.1218 pd=1.42 as=0.2436 ps=2.84 nrd=0.46 nrs=0.46 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {Same as M1, with B in the middle, in the same n-well} 60 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=N1}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=N1}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=B}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=B}
T {Junction areas (ad, as, pd, ps) are those of the drawn layout} -200 180 0 0 0.2 0.2 {}
