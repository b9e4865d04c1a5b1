v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
hacor_tsw   Analog test switches for atest
==========================================================} 0 -720 0 0 0.5 0.5 {}
T {ports} 0 -550 0 0 0.3 0.3 {}
T {reference readout} 360 -420 0 0 0.3 0.3 {}
T {output-current readout} 960 -420 0 0 0.3 0.3 {}
T {dump} 1560 -420 0 0 0.3 0.3 {}
C {iopin.sym} 60 -500 0 1 {name=p1 lab=iref10}
C {iopin.sym} 60 -470 0 1 {name=p2 lab=iq100}
C {iopin.sym} 60 -440 0 1 {name=p3 lab=atest}
C {ipin.sym} 60 -400 0 0 {name=p4 lab=sel_iref}
C {ipin.sym} 60 -370 0 0 {name=p5 lab=sel_irefb}
C {ipin.sym} 60 -340 0 0 {name=p6 lab=sel_iq}
C {ipin.sym} 60 -310 0 0 {name=p7 lab=sel_iqb}
C {iopin.sym} 60 -270 0 1 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -300 0 0 {name=MRA L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l1 lab=sel_iref}
C {lab_pin.sym} 420 -330 0 1 {name=l2 lab=iref10}
C {lab_pin.sym} 420 -300 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 420 -270 0 1 {name=l4 lab=atest}
T {1/1: 4.1 to 4.4 kOhm at atest 1.0 V, 7 mV
at 1.5 uA. L=1 keeps off leakage sub-pA} 570 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -100 0 0 {name=MRD L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l5 lab=sel_irefb}
C {lab_pin.sym} 420 -130 0 1 {name=l6 lab=iref10}
C {lab_pin.sym} 420 -100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 -70 0 1 {name=l8 lab=dump}
T {1/1: same as MRA, so iref10 sees
the same drop in either code} 570 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -300 0 0 {name=MQA L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=l9 lab=sel_iq}
C {lab_pin.sym} 1020 -330 0 1 {name=l10 lab=iq100}
C {lab_pin.sym} 1020 -300 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1020 -270 0 1 {name=l12 lab=atest}
T {1/1: as MRA} 1170 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -100 0 0 {name=MQD L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l13 lab=sel_iqb}
C {lab_pin.sym} 1020 -130 0 1 {name=l14 lab=iq100}
C {lab_pin.sym} 1020 -100 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1020 -70 0 1 {name=l16 lab=dump}
T {1/1: as MRD} 1170 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -100 0 0 {name=MDUMP L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 -100 0 0 {name=l17 lab=dump}
C {lab_pin.sym} 1620 -130 0 1 {name=l18 lab=dump}
C {lab_pin.sym} 1620 -100 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1620 -70 0 1 {name=l20 lab=vss}
T {2/1 diode: dump sits at 0.76 to 1.0 V,
near atest, so a code change moves
the source node by 0.17 V at most} 1770 -120 0 0 0.2 0.2 {}
