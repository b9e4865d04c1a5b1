v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hacor_bias   beta-multiplier reference and bias distribution} 0 -560 0 0 0.5 0.5 {}
T {beta multiplier} 0 -440 0 0 0.35 0.35 {}
T {start-up} 1200 -440 0 0 0.35 0.35 {}
T {distribution} 1800 -440 0 0 0.35 0.35 {}
T {power-down clamps} 0 560 0 0 0.35 0.35 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vddh}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=enb}
C {opin.sym} -400 -280 0 0 {name=p5 lab=vbp}
C {opin.sym} -400 -250 0 0 {name=p6 lab=vbpc}
C {opin.sym} -400 -220 0 0 {name=p7 lab=vbn}
C {opin.sym} -400 -190 0 0 {name=p8 lab=vbnc}
C {opin.sym} -400 -160 0 0 {name=p9 lab=iref10}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=MP1A L=20 W=20 nf=10 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=pref}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=vddh}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=p1m}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vddh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MP1B L=20 W=20 nf=10 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l156 lab=pref}
C {lab_pin.sym} 20 -230 0 1 {name=l157 lab=p1m}
C {lab_pin.sym} 20 -170 0 1 {name=l158 lab=nref}
C {lab_pin.sym} 20 -200 0 1 {name=l159 lab=vddh}
T {every unit of this mirror is two L = 20 fingers in series,
the longest the models allow: Vov about 1.1 V, and half the
copy's Vth mismatch of a single finger} 60 -360 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -300 0 0 {name=MP2A L=20 W=20 nf=10 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l5 lab=pref}
C {lab_pin.sym} 420 -330 0 1 {name=l6 lab=vddh}
C {lab_pin.sym} 420 -270 0 1 {name=l7 lab=p2m}
C {lab_pin.sym} 420 -300 0 1 {name=l8 lab=vddh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -200 0 0 {name=MP2B L=20 W=20 nf=10 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l160 lab=pref}
C {lab_pin.sym} 420 -230 0 1 {name=l161 lab=p2m}
C {lab_pin.sym} 420 -170 0 1 {name=l162 lab=pref}
C {lab_pin.sym} 420 -200 0 1 {name=l163 lab=vddh}
T {reference branch, 10 units of the copy's size;
the benches sum the drain current of MP2B} 460 -360 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=MN1 L=4 W=20 nf=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l9 lab=nref}
C {lab_pin.sym} 20 -130 0 1 {name=l10 lab=nref}
C {lab_pin.sym} 20 -70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=vss}
T {moderate inversion at 10 uA (Vov about 0.2 V)} 60 -130 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -100 0 0 {name=MN2 L=4 W=80 nf=8 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l13 lab=nref}
C {lab_pin.sym} 420 -130 0 1 {name=l14 lab=pref}
C {lab_pin.sym} 420 -70 0 1 {name=l15 lab=ns}
C {lab_pin.sym} 420 -100 0 1 {name=l16 lab=vss}
T {K = 4 against MN1} 460 -130 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 400 50 0 0 {name=RS W=1.41 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 20 0 0 {name=l17 lab=ns}
C {lab_pin.sym} 400 80 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 380 50 0 0 {name=l19 lab=vss}
T {about 8.4 kOhm, sets 10 uA at tt;
the current goes as 1/(mu R^2)} 460 30 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=MR1A L=20 W=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=pref}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=vddh}
C {lab_pin.sym} 20 230 0 1 {name=l22 lab=r1m}
C {lab_pin.sym} 20 200 0 1 {name=l23 lab=vddh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 270 0 0 {name=MR1B L=20 W=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 270 0 0 {name=l164 lab=pref}
C {lab_pin.sym} 20 240 0 1 {name=l165 lab=r1m}
C {lab_pin.sym} 20 300 0 1 {name=l166 lab=rc}
C {lab_pin.sym} 20 270 0 1 {name=l167 lab=vddh}
T {one unit of MP2, so I_REF / 10. Copy error: about
0.28 % sigma from this unit against 0.09 % from MP2's ten;
its Vsd, 0.1 V to 0.3 V above MP2's, and about 0.1 % of
MR2's hole current set the mean, -0.03 % to 0.19 % as drawn} 60 170 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 350 0 0 {name=MR2 L=2 W=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 350 0 0 {name=l24 lab=nref}
C {lab_pin.sym} 20 320 0 1 {name=l25 lab=rc}
C {lab_pin.sym} 20 380 0 1 {name=l26 lab=iref10}
C {lab_pin.sym} 20 350 0 1 {name=l27 lab=vddh}
T {cascode holds MR1 off the atest or dump level} 60 320 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -350 0 0 {name=MS1A L=20 W=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 -350 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1220 -380 0 1 {name=l29 lab=vddh}
C {lab_pin.sym} 1220 -320 0 1 {name=l30 lab=s1}
C {lab_pin.sym} 1220 -350 0 1 {name=l31 lab=vddh}
T {four in series: about 1.2 uA of pull-up} 1260 -380 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -250 0 0 {name=MS1B L=20 W=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 -250 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1220 -280 0 1 {name=l33 lab=s1}
C {lab_pin.sym} 1220 -220 0 1 {name=l34 lab=s2}
C {lab_pin.sym} 1220 -250 0 1 {name=l35 lab=vddh}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -150 0 0 {name=MS1C L=20 W=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 -150 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1220 -180 0 1 {name=l37 lab=s2}
C {lab_pin.sym} 1220 -120 0 1 {name=l38 lab=s3}
C {lab_pin.sym} 1220 -150 0 1 {name=l39 lab=vddh}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -50 0 0 {name=MS1D L=20 W=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 -50 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 1220 -80 0 1 {name=l41 lab=s3}
C {lab_pin.sym} 1220 -20 0 1 {name=l42 lab=su}
C {lab_pin.sym} 1220 -50 0 1 {name=l43 lab=vddh}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 100 0 0 {name=MS2 L=1 W=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l44 lab=nref}
C {lab_pin.sym} 1220 70 0 1 {name=l45 lab=su}
C {lab_pin.sym} 1220 130 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l47 lab=vss}
T {outruns MS1 once nref is up, releasing MS3} 1260 70 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 100 0 0 {name=MS3 L=1 W=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 100 0 0 {name=l48 lab=su}
C {lab_pin.sym} 1520 70 0 1 {name=l49 lab=pref}
C {lab_pin.sym} 1520 130 0 1 {name=l50 lab=sst}
C {lab_pin.sym} 1520 100 0 1 {name=l51 lab=vss}
T {pulls pref down from the zero state} 1560 70 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 250 0 0 {name=MS4 L=1 W=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 250 0 0 {name=l52 lab=en}
C {lab_pin.sym} 1520 220 0 1 {name=l53 lab=sst}
C {lab_pin.sym} 1520 280 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1520 250 0 1 {name=l55 lab=vss}
T {no kick while powered down} 1560 220 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -100 0 0 {name=MD1 L=4 W=10 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 -100 0 0 {name=l56 lab=nref}
C {lab_pin.sym} 1820 -130 0 1 {name=l57 lab=md1}
C {lab_pin.sym} 1820 -70 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1820 -100 0 1 {name=l59 lab=vss}
T {5 uA into the vbp master} 1860 -130 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -350 0 0 {name=MBP L=1 W=6 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 -350 0 0 {name=l60 lab=vbp}
C {lab_pin.sym} 1820 -380 0 1 {name=l61 lab=vddh}
C {lab_pin.sym} 1820 -320 0 1 {name=l62 lab=pc1}
C {lab_pin.sym} 1820 -350 0 1 {name=l63 lab=vddh}
T {vbp master: Vov 0.24 V at tt, below 0.35 V
at ff_hot, so the output source keeps headroom at 4.0 V} 1860 -380 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -250 0 0 {name=MBPC L=1 W=6 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 -250 0 0 {name=l64 lab=vbpc}
C {lab_pin.sym} 1820 -280 0 1 {name=l65 lab=pc1}
C {lab_pin.sym} 1820 -220 0 1 {name=l66 lab=vbp}
C {lab_pin.sym} 1820 -250 0 1 {name=l67 lab=vddh}
T {cascode as in the core, so the master sees the core's Vsd} 1860 -280 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -100 0 0 {name=MD2 L=4 W=5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2380 -100 0 0 {name=l68 lab=nref}
C {lab_pin.sym} 2420 -130 0 1 {name=l69 lab=md2}
C {lab_pin.sym} 2420 -70 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 2420 -100 0 1 {name=l71 lab=vss}
T {2.5 uA} 2460 -130 0 0 0.2 0.2 {}

T {distribution cascodes} 3000 -440 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 -300 0 0 {name=MPXA L=20 W=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2980 -300 0 0 {name=l140 lab=pref}
C {lab_pin.sym} 3020 -330 0 1 {name=l141 lab=vddh}
C {lab_pin.sym} 3020 -270 0 1 {name=l142 lab=pxm}
C {lab_pin.sym} 3020 -300 0 1 {name=l143 lab=vddh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 -200 0 0 {name=MPXB L=20 W=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2980 -200 0 0 {name=l168 lab=pref}
C {lab_pin.sym} 3020 -230 0 1 {name=l169 lab=pxm}
C {lab_pin.sym} 3020 -170 0 1 {name=l170 lab=vcn}
C {lab_pin.sym} 3020 -200 0 1 {name=l171 lab=vddh}
T {one unit of MP2: 1 uA} 3060 -330 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 -100 0 0 {name=MNX L=16 W=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2980 -100 0 0 {name=l144 lab=vcn}
C {lab_pin.sym} 3020 -130 0 1 {name=l145 lab=vcn}
C {lab_pin.sym} 3020 -70 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 3020 -100 0 1 {name=l147 lab=vss}
T {weak diode: vcn about 0.5 V above a cascode's
Vgs, so MD1 and MD2 keep some 0.4 V of Vds} 3060 -130 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 -200 0 0 {name=MDC1 L=1 W=10 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3380 -200 0 0 {name=l148 lab=vcn}
C {lab_pin.sym} 3420 -230 0 1 {name=l149 lab=vbp}
C {lab_pin.sym} 3420 -170 0 1 {name=l150 lab=md1}
C {lab_pin.sym} 3420 -200 0 1 {name=l151 lab=vss}
T {holds MD1's drain still as VDDH moves} 3460 -230 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3800 -200 0 0 {name=MDC2 L=1 W=5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3780 -200 0 0 {name=l152 lab=vcn}
C {lab_pin.sym} 3820 -230 0 1 {name=l153 lab=vbpc}
C {lab_pin.sym} 3820 -170 0 1 {name=l154 lab=md2}
C {lab_pin.sym} 3820 -200 0 1 {name=l155 lab=vss}
T {same for MD2, at its current density} 3860 -230 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -300 0 0 {name=MBD L=8 W=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2380 -300 0 0 {name=l72 lab=vbpc}
C {lab_pin.sym} 2420 -330 0 1 {name=l73 lab=vddh}
C {lab_pin.sym} 2420 -270 0 1 {name=l74 lab=vbpc}
C {lab_pin.sym} 2420 -300 0 1 {name=l75 lab=vddh}
T {narrow diode: vbpc near vddh - 2.2 V,
leaves the vbp devices 0.75 V of Vsd} 2460 -330 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 100 0 0 {name=MQ1 L=1 W=6 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 100 0 0 {name=l76 lab=vbp}
C {lab_pin.sym} 1820 70 0 1 {name=l77 lab=vddh}
C {lab_pin.sym} 1820 130 0 1 {name=l78 lab=q1}
C {lab_pin.sym} 1820 100 0 1 {name=l79 lab=vddh}
T {5 uA into the sink replica} 1860 70 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 200 0 0 {name=MQ1C L=1 W=6 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l80 lab=vbpc}
C {lab_pin.sym} 1820 170 0 1 {name=l81 lab=q1}
C {lab_pin.sym} 1820 230 0 1 {name=l82 lab=vbn}
C {lab_pin.sym} 1820 200 0 1 {name=l83 lab=vddh}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 330 0 0 {name=MNRC L=1 W=10 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 330 0 0 {name=l84 lab=vbnc}
C {lab_pin.sym} 1820 300 0 1 {name=l85 lab=vbn}
C {lab_pin.sym} 1820 360 0 1 {name=l86 lab=nr}
C {lab_pin.sym} 1820 330 0 1 {name=l87 lab=vss}
T {cascode replica, near the core cascodes' density} 1860 300 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 450 0 0 {name=MNR L=8 W=16 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 450 0 0 {name=l88 lab=vbn}
C {lab_pin.sym} 1820 420 0 1 {name=l89 lab=nr}
C {lab_pin.sym} 1820 480 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1820 450 0 1 {name=l91 lab=vss}
T {fold-sink replica at one fifth of its width;
its drain sits at the fold node's level} 1860 420 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 100 0 0 {name=MQ2 L=1 W=3 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2380 100 0 0 {name=l92 lab=vbp}
C {lab_pin.sym} 2420 70 0 1 {name=l93 lab=vddh}
C {lab_pin.sym} 2420 130 0 1 {name=l94 lab=q2}
C {lab_pin.sym} 2420 100 0 1 {name=l95 lab=vddh}
T {2.5 uA} 2460 70 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 200 0 0 {name=MQ2C L=1 W=3 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2380 200 0 0 {name=l96 lab=vbpc}
C {lab_pin.sym} 2420 170 0 1 {name=l97 lab=q2}
C {lab_pin.sym} 2420 230 0 1 {name=l98 lab=vbnc}
C {lab_pin.sym} 2420 200 0 1 {name=l99 lab=vddh}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 350 0 0 {name=MND L=10 W=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2380 350 0 0 {name=l100 lab=vbnc}
C {lab_pin.sym} 2420 320 0 1 {name=l101 lab=vbnc}
C {lab_pin.sym} 2420 380 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 2420 350 0 1 {name=l103 lab=vss}
T {narrow diode: vbnc puts the fold nodes near 0.4 V
at tt and 0.55 V at ff_hot} 2460 320 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 700 0 0 {name=MK1 L=0.5 W=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l104 lab=en}
C {lab_pin.sym} 20 670 0 1 {name=l105 lab=vddh}
C {lab_pin.sym} 20 730 0 1 {name=l106 lab=pref}
C {lab_pin.sym} 20 700 0 1 {name=l107 lab=vddh}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 700 0 0 {name=MK2 L=0.5 W=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 700 0 0 {name=l108 lab=enb}
C {lab_pin.sym} 320 670 0 1 {name=l109 lab=nref}
C {lab_pin.sym} 320 730 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 320 700 0 1 {name=l111 lab=vss}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 700 0 0 {name=MK3 L=0.5 W=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 700 0 0 {name=l112 lab=en}
C {lab_pin.sym} 620 670 0 1 {name=l113 lab=vddh}
C {lab_pin.sym} 620 730 0 1 {name=l114 lab=vbp}
C {lab_pin.sym} 620 700 0 1 {name=l115 lab=vddh}
T {vbp at vddh turns the output source off} 660 670 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 700 0 0 {name=MK4 L=0.5 W=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1080 700 0 0 {name=l116 lab=en}
C {lab_pin.sym} 1120 670 0 1 {name=l117 lab=vddh}
C {lab_pin.sym} 1120 730 0 1 {name=l118 lab=vbpc}
C {lab_pin.sym} 1120 700 0 1 {name=l119 lab=vddh}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 700 0 0 {name=MK5 L=0.5 W=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1380 700 0 0 {name=l120 lab=enb}
C {lab_pin.sym} 1420 670 0 1 {name=l121 lab=vbn}
C {lab_pin.sym} 1420 730 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1420 700 0 1 {name=l123 lab=vss}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 700 0 0 {name=MK6 L=0.5 W=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1680 700 0 0 {name=l124 lab=enb}
C {lab_pin.sym} 1720 670 0 1 {name=l125 lab=vbnc}
C {lab_pin.sym} 1720 730 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 1720 700 0 1 {name=l127 lab=vss}
