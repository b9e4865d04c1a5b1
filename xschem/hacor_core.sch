v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hacor_core   folded cascode, indirect compensation, class-A output, range-5 clamp} 0 -660 0 0 0.5 0.5 {}
T {tail and input pair} 0 -540 0 0 0.35 0.35 {}
T {fold sinks and cascodes} 0 160 0 0 0.35 0.35 {}
T {cascode mirror load} 1400 -540 0 0 0.35 0.35 {}
T {compensation and output stage} 2200 -540 0 0 0.35 0.35 {}
T {power-down clamps} 2200 360 0 0 0.35 0.35 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -470 0 0 {name=p2 lab=inm}
C {opin.sym} -400 -440 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -410 0 0 {name=p4 lab=vbp}
C {ipin.sym} -400 -380 0 0 {name=p5 lab=vbpc}
C {ipin.sym} -400 -350 0 0 {name=p6 lab=vbn}
C {ipin.sym} -400 -320 0 0 {name=p7 lab=vbnc}
C {ipin.sym} -400 -290 0 0 {name=p8 lab=en}
C {ipin.sym} -400 -260 0 0 {name=p9 lab=enb}
C {ipin.sym} -400 -230 0 0 {name=p13 lab=g5}
C {ipin.sym} -400 -212 0 0 {name=p15 lab=fb3}
C {ipin.sym} -400 -209 0 0 {name=p16 lab=vbg}
C {opin.sym} -400 -200 0 0 {name=p10 lab=iq100}
C {iopin.sym} -400 -170 0 0 {name=p11 lab=vddh}
C {iopin.sym} -400 -140 0 0 {name=p12 lab=vss}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -450 0 0 {name=MT1 L=1 W=24 nf=4 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 -450 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 420 -480 0 1 {name=l2 lab=vddh}
C {lab_pin.sym} 420 -420 0 1 {name=l3 lab=t1}
C {lab_pin.sym} 420 -450 0 1 {name=l4 lab=vddh}
T {20 uA tail: four vbp units} 460 -480 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -350 0 0 {name=MT2 L=1 W=24 nf=4 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 -350 0 0 {name=l5 lab=vbpc}
C {lab_pin.sym} 420 -380 0 1 {name=l6 lab=t1}
C {lab_pin.sym} 420 -320 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 420 -350 0 1 {name=l8 lab=vddh}
T {tail cascode} 460 -380 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MDA L=2 W=10 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l9 lab=vddh}
C {lab_pin.sym} 20 -230 0 1 {name=l10 lab=vddh}
C {lab_pin.sym} 20 -170 0 1 {name=l11 lab=vddh}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=vddh}
T {end dummy} 60 -230 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 250 -200 0 0 {name=M1A L=2 W=20 nf=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 230 -200 0 0 {name=l13 lab=inp}
C {lab_pin.sym} 270 -230 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 270 -170 0 1 {name=l15 lab=f1}
C {lab_pin.sym} 270 -200 0 1 {name=l16 lab=vddh}
T {A B B A: each side two halves of W = 20;
gm1 about 110 uS at 10 uA, near weak inversion} 100 -300 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -200 0 0 {name=M2A L=2 W=20 nf=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 -200 0 0 {name=l17 lab=inm}
C {lab_pin.sym} 520 -230 0 1 {name=l18 lab=tail}
C {lab_pin.sym} 520 -170 0 1 {name=l19 lab=f2}
C {lab_pin.sym} 520 -200 0 1 {name=l20 lab=vddh}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 750 -200 0 0 {name=M2B L=2 W=20 nf=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 730 -200 0 0 {name=l21 lab=inm}
C {lab_pin.sym} 770 -230 0 1 {name=l22 lab=tail}
C {lab_pin.sym} 770 -170 0 1 {name=l23 lab=f2}
C {lab_pin.sym} 770 -200 0 1 {name=l24 lab=vddh}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -200 0 0 {name=M1B L=2 W=20 nf=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l25 lab=inp}
C {lab_pin.sym} 1020 -230 0 1 {name=l26 lab=tail}
C {lab_pin.sym} 1020 -170 0 1 {name=l27 lab=f1}
C {lab_pin.sym} 1020 -200 0 1 {name=l28 lab=vddh}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1250 -200 0 0 {name=MDB L=2 W=10 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1230 -200 0 0 {name=l29 lab=vddh}
C {lab_pin.sym} 1270 -230 0 1 {name=l30 lab=vddh}
C {lab_pin.sym} 1270 -170 0 1 {name=l31 lab=vddh}
C {lab_pin.sym} 1270 -200 0 1 {name=l32 lab=vddh}
T {end dummy} 1310 -230 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 300 0 0 {name=MC1 L=1 W=30 nf=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 230 300 0 0 {name=l33 lab=vbnc}
C {lab_pin.sym} 270 270 0 1 {name=l34 lab=o1}
C {lab_pin.sym} 270 330 0 1 {name=l35 lab=f1}
C {lab_pin.sym} 270 300 0 1 {name=l36 lab=vss}
T {output-side cascode, the current buffer for Cc;
gmc about 260 uS, above gm1 at every corner} 310 270 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 300 0 0 {name=MC2 L=1 W=30 nf=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l37 lab=vbnc}
C {lab_pin.sym} 920 270 0 1 {name=l38 lab=d3}
C {lab_pin.sym} 920 330 0 1 {name=l39 lab=f2}
C {lab_pin.sym} 920 300 0 1 {name=l40 lab=vss}
T {mirror-side cascode} 960 270 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 450 0 0 {name=MN1 L=8 W=80 nf=4 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 230 450 0 0 {name=l41 lab=vbn}
C {lab_pin.sym} 270 420 0 1 {name=l42 lab=f1}
C {lab_pin.sym} 270 480 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 270 450 0 1 {name=l44 lab=vss}
T {fold sink, 25 uA: L = 8 against flicker noise,
Vdsat 0.19 V at tt and below 0.3 V at ff_hot} 310 420 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 450 0 0 {name=MN2 L=8 W=80 nf=4 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 880 450 0 0 {name=l45 lab=vbn}
C {lab_pin.sym} 920 420 0 1 {name=l46 lab=f2}
C {lab_pin.sym} 920 480 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 920 450 0 1 {name=l48 lab=vss}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -450 0 0 {name=MP1 L=4 W=72 nf=4 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1380 -450 0 0 {name=l49 lab=d2}
C {lab_pin.sym} 1420 -480 0 1 {name=l50 lab=vddh}
C {lab_pin.sym} 1420 -420 0 1 {name=l51 lab=p1}
C {lab_pin.sym} 1420 -450 0 1 {name=l52 lab=vddh}
T {15 uA at the vbp units' W/L, so vbpc leaves it
about 0.75 V of Vsd; L = 4 against flicker noise} 1460 -480 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -350 0 0 {name=MPC1 L=1 W=18 nf=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1380 -350 0 0 {name=l53 lab=vbpc}
C {lab_pin.sym} 1420 -380 0 1 {name=l54 lab=p1}
C {lab_pin.sym} 1420 -320 0 1 {name=l55 lab=o1}
C {lab_pin.sym} 1420 -350 0 1 {name=l56 lab=vddh}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -450 0 0 {name=MP2 L=4 W=72 nf=4 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 -450 0 0 {name=l57 lab=d2}
C {lab_pin.sym} 1820 -480 0 1 {name=l58 lab=vddh}
C {lab_pin.sym} 1820 -420 0 1 {name=l59 lab=p2}
C {lab_pin.sym} 1820 -450 0 1 {name=l60 lab=vddh}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -350 0 0 {name=MPC2 L=1 W=18 nf=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 -350 0 0 {name=l61 lab=vbpc}
C {lab_pin.sym} 1820 -380 0 1 {name=l62 lab=p2}
C {lab_pin.sym} 1820 -320 0 1 {name=l63 lab=d2}
C {lab_pin.sym} 1820 -350 0 1 {name=l64 lab=vddh}
T {low-voltage cascode diode of the mirror} 1860 -380 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -250 0 0 {name=MX L=4 W=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 -250 0 0 {name=l107 lab=vls}
C {lab_pin.sym} 1820 -280 0 1 {name=l108 lab=d2}
C {lab_pin.sym} 1820 -220 0 1 {name=l109 lab=d3}
C {lab_pin.sym} 1820 -250 0 1 {name=l110 lab=vss}
T {clamp: holds MC2's drain near 2.1 V, so MC2's
impact-ionisation current no longer follows VDDH;
below about 4 V of VDDH it passes d2 straight on.
L = 4 keeps its own substrate current to pA} 1860 -280 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -250 0 0 {name=MQB L=1 W=4.8 nf=4 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2380 -250 0 0 {name=l111 lab=vbp}
C {lab_pin.sym} 2420 -280 0 1 {name=l112 lab=vddh}
C {lab_pin.sym} 2420 -220 0 1 {name=l113 lab=vls}
C {lab_pin.sym} 2420 -250 0 1 {name=l114 lab=vddh}
T {four fingers of MSRC, about 6 uA, so vls is up
within tens of ns of en and the mirror never starves} 2460 -280 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -150 0 0 {name=MB3 L=4 W=8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2380 -150 0 0 {name=l115 lab=vls}
C {lab_pin.sym} 2420 -180 0 1 {name=l116 lab=vls}
C {lab_pin.sym} 2420 -120 0 1 {name=l117 lab=b2}
C {lab_pin.sym} 2420 -150 0 1 {name=l118 lab=vss}
T {three diodes: vls about 4.1 V from VSS, so
MX takes the supply above that and MC2 keeps
1.5 V to 2 V} 2460 -180 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -50 0 0 {name=MB2 L=4 W=8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2380 -50 0 0 {name=l119 lab=b2}
C {lab_pin.sym} 2420 -80 0 1 {name=l120 lab=b2}
C {lab_pin.sym} 2420 -20 0 1 {name=l121 lab=b1}
C {lab_pin.sym} 2420 -50 0 1 {name=l122 lab=vss}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 50 0 0 {name=MB1 L=4 W=8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2380 50 0 0 {name=l123 lab=b1}
C {lab_pin.sym} 2420 20 0 1 {name=l124 lab=b1}
C {lab_pin.sym} 2420 80 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 2420 50 0 1 {name=l126 lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -250 0 0 {name=CC model=cap_mim_m3_1 W=55 L=55 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 -280 0 0 {name=l65 lab=f1}
C {lab_pin.sym} 2200 -220 0 0 {name=l66 lab=out}
T {Cc about 6.1 pF into the output-side cascode source:
GBW about 2.9 MHz with no right-half-plane zero.
Bottom plate on out, which already carries 10 pF} 2240 -300 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 0 0 0 {name=MDR L=1 W=50 nf=5 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2180 0 0 0 {name=l67 lab=o1}
C {lab_pin.sym} 2220 -30 0 1 {name=l68 lab=out}
C {lab_pin.sym} 2220 30 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 2220 0 0 1 {name=l70 lab=vss}
T {driver: Vdsat 0.18 V at 150 uA, so it stays
saturated at out = 0.5 V at ff_hot} 2260 -30 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -450 0 0 {name=MSRC L=1 W=120 nf=100 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2680 -450 0 0 {name=l71 lab=vbp}
C {lab_pin.sym} 2720 -480 0 1 {name=l72 lab=vddh}
C {lab_pin.sym} 2720 -420 0 1 {name=l73 lab=out}
C {lab_pin.sym} 2720 -450 0 1 {name=l74 lab=vddh}
T {output source, 100 fingers of the copy's 1.2 um;
Vdsat 0.18 V leaves room at out = 4.0 V and 4.5 V} 2760 -480 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -250 0 0 {name=MQ L=1 W=1.2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2680 -250 0 0 {name=l75 lab=vbp}
C {lab_pin.sym} 2720 -280 0 1 {name=l76 lab=vddh}
C {lab_pin.sym} 2720 -220 0 1 {name=l77 lab=q1}
C {lab_pin.sym} 2720 -250 0 1 {name=l78 lab=vddh}
T {one finger of MSRC: I_Q / 100, sourced
into atest; MQC holds its drain at out} 2760 -280 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -150 0 0 {name=MQC L=1 W=1.2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2680 -150 0 0 {name=l79 lab=qg}
C {lab_pin.sym} 2720 -180 0 1 {name=l80 lab=q1}
C {lab_pin.sym} 2720 -120 0 1 {name=l81 lab=iq100}
C {lab_pin.sym} 2720 -150 0 1 {name=l82 lab=vddh}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 -150 0 0 {name=MQF L=1 W=1.2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2980 -150 0 0 {name=l127 lab=qg}
C {lab_pin.sym} 3020 -180 0 1 {name=l128 lab=out}
C {lab_pin.sym} 3020 -120 0 1 {name=l129 lab=qg}
C {lab_pin.sym} 3020 -150 0 1 {name=l130 lab=vddh}
T {replica of MQC hung from out: qg sits one MQC
gate voltage below out, so q1 follows out and MQ
sees the Vsd of MSRC at any VDDH} 3060 -180 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 -50 0 0 {name=MQS L=4 W=2.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2980 -50 0 0 {name=l131 lab=vbn}
C {lab_pin.sym} 3020 -80 0 1 {name=l132 lab=qg}
C {lab_pin.sym} 3020 -20 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 3020 -50 0 1 {name=l134 lab=vss}
T {about 1.5 uA from vbn, near MQ's own current} 3060 -80 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 500 0 0 {name=MK1 L=20 W=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2180 500 0 0 {name=l83 lab=en}
C {lab_pin.sym} 2220 470 0 1 {name=l84 lab=vddh}
C {lab_pin.sym} 2220 530 0 1 {name=l85 lab=o1}
C {lab_pin.sym} 2220 500 0 1 {name=l86 lab=vddh}
T {weak pull-up turns the driver on slowly
in power-down, so out falls at a few V/us} 2260 470 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 500 0 0 {name=MK2 L=0.5 W=10 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2680 500 0 0 {name=l87 lab=enb}
C {lab_pin.sym} 2720 470 0 1 {name=l88 lab=f1}
C {lab_pin.sym} 2720 530 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 2720 500 0 1 {name=l90 lab=vss}
T {holds the fold node when Cc pulls it down} 2760 470 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 500 0 0 {name=MK3 L=0.5 W=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3180 500 0 0 {name=l103 lab=en}
C {lab_pin.sym} 3220 470 0 1 {name=l104 lab=vddh}
C {lab_pin.sym} 3220 530 0 1 {name=l105 lab=d2}
C {lab_pin.sym} 3220 500 0 1 {name=l106 lab=vddh}
T {turns the mirror load off at once, so only
MK1 lifts the driver gate} 3260 470 0 0 0.2 0.2 {}

T {range-5 output clamp: referred to vbg through the 1/3 tap} 3600 -540 0 0 0.35 0.35 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3700 -450 0 0 {name=MCT L=8 W=32 nf=4 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3680 -450 0 0 {name=l301 lab=vbn}
C {lab_pin.sym} 3720 -480 0 1 {name=l302 lab=ct}
C {lab_pin.sym} 3720 -420 0 1 {name=l303 lab=z}
C {lab_pin.sym} 3720 -450 0 1 {name=l304 lab=vss}
T {tail, 10 uA from vbn (fold-sink density)} 3760 -480 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3700 -350 0 0 {name=MCA1 L=4 W=12 nf=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3680 -350 0 0 {name=l305 lab=vbg}
C {lab_pin.sym} 3720 -380 0 1 {name=l306 lab=cm}
C {lab_pin.sym} 3720 -320 0 1 {name=l307 lab=ct}
C {lab_pin.sym} 3720 -350 0 1 {name=l308 lab=vss}
T {pair: 48 um2 a side, about 2 mV of offset
(1 sigma) at fb3, 0.15 % of the level} 3760 -380 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3700 -250 0 0 {name=MCA2 L=4 W=12 nf=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3680 -250 0 0 {name=l309 lab=fb3}
C {lab_pin.sym} 3720 -280 0 1 {name=l310 lab=x}
C {lab_pin.sym} 3720 -220 0 1 {name=l311 lab=ct}
C {lab_pin.sym} 3720 -250 0 1 {name=l312 lab=vss}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3700 -150 0 0 {name=MCM1 L=2 W=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3680 -150 0 0 {name=l313 lab=cm}
C {lab_pin.sym} 3720 -180 0 1 {name=l314 lab=vddh}
C {lab_pin.sym} 3720 -120 0 1 {name=l315 lab=cm}
C {lab_pin.sym} 3720 -150 0 1 {name=l316 lab=vddh}
T {mirror load at W/L = 2: its Vsd-sat of about
0.4 V keeps MCM2 saturated with x a Vsg below VDDH} 3760 -180 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3700 -50 0 0 {name=MCM2 L=2 W=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3680 -50 0 0 {name=l317 lab=cm}
C {lab_pin.sym} 3720 -80 0 1 {name=l318 lab=vddh}
C {lab_pin.sym} 3720 -20 0 1 {name=l319 lab=x}
C {lab_pin.sym} 3720 -50 0 1 {name=l320 lab=vddh}

C {sky130_fd_pr/res_high_po.sym} 4100 -450 0 0 {name=RX W=0.69 L=168 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4100 -480 0 0 {name=l321 lab=x}
C {lab_pin.sym} 4100 -420 0 0 {name=l322 lab=xr}
C {lab_pin.sym} 4080 -450 0 0 {name=l323 lab=vss}
T {80 kOhm sets the loop transconductance
at crossover} 4160 -480 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 4100 -350 0 0 {name=CX model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {lab_pin.sym} 4100 -380 0 0 {name=l324 lab=xr}
C {lab_pin.sym} 4100 -320 0 0 {name=l325 lab=vddh}
T {about 7 pF: the lag zero near 0.3 MHz, a decade
below crossover. Returned to VDDH like the gate
it drives, so a VDDH step does not move MCO} 4160 -380 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 4100 -250 0 0 {name=CXP model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 4100 -280 0 0 {name=l326 lab=x}
C {lab_pin.sym} 4100 -220 0 0 {name=l327 lab=vddh}
T {about 0.4 pF: rolls the loop off above 10 MHz,
where the lead at fb3 would leave too little
gain margin} 4160 -280 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4100 -150 0 0 {name=MCO L=1 W=32 nf=32 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4080 -150 0 0 {name=l328 lab=x}
C {lab_pin.sym} 4120 -180 0 1 {name=l329 lab=vddh}
C {lab_pin.sym} 4120 -120 0 1 {name=l330 lab=sc}
C {lab_pin.sym} 4120 -150 0 1 {name=l331 lab=vddh}
T {output device: below 8 uA idle, up to 50 uA clamping} 4160 -180 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4100 -50 0 0 {name=MCC L=0.5 W=32 nf=32 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4080 -50 0 0 {name=l332 lab=vbpc}
C {lab_pin.sym} 4120 -80 0 1 {name=l333 lab=sc}
C {lab_pin.sym} 4120 -20 0 1 {name=l334 lab=s}
C {lab_pin.sym} 4120 -50 0 1 {name=l335 lab=vddh}
T {cascode: keeps the 2 V swing of s off x,
whose Miller load had delayed the clamp by 30 ns} 4160 -80 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4500 -450 0 0 {name=MXR L=1 W=8 nf=8 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4480 -450 0 0 {name=l336 lab=r1}
C {lab_pin.sym} 4520 -480 0 1 {name=l337 lab=vddh}
C {lab_pin.sym} 4520 -420 0 1 {name=l338 lab=r1}
C {lab_pin.sym} 4520 -450 0 1 {name=l339 lab=vddh}
T {replica of MCO at a quarter of its width, on
MXS and MXS2: with x at r1, MCO carries 8 uA} 4560 -480 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 -350 0 0 {name=MXS L=8 W=4.8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4480 -350 0 0 {name=l340 lab=vbn}
C {lab_pin.sym} 4520 -380 0 1 {name=l341 lab=r1}
C {lab_pin.sym} 4520 -320 0 1 {name=l342 lab=z}
C {lab_pin.sym} 4520 -350 0 1 {name=l343 lab=vss}
T {1.5 uA} 4560 -380 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4500 -250 0 0 {name=MXD L=1 W=2 nf=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4480 -250 0 0 {name=l344 lab=r2}
C {lab_pin.sym} 4520 -280 0 1 {name=l345 lab=r1}
C {lab_pin.sym} 4520 -220 0 1 {name=l346 lab=r2}
C {lab_pin.sym} 4520 -250 0 1 {name=l347 lab=vddh}
T {idle clamp: MXD is MXC at half its width, so x
stays above r1 and MCO below the sink's current
until MXC's share falls under 1 uA, with fb3 within
about 25 mV of vbg. Both bodies on VDDH and both
sources near r1, so the threshold cancels. No loop
of its own, so it lets go of x at once} 4560 -280 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 -150 0 0 {name=MXS2 L=8 W=1.6 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4480 -150 0 0 {name=l348 lab=vbn}
C {lab_pin.sym} 4520 -180 0 1 {name=l349 lab=r2}
C {lab_pin.sym} 4520 -120 0 1 {name=l350 lab=z}
C {lab_pin.sym} 4520 -150 0 1 {name=l351 lab=vss}
T {0.5 uA} 4560 -180 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4500 -50 0 0 {name=MXC L=1 W=4 nf=4 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4480 -50 0 0 {name=l352 lab=r2}
C {lab_pin.sym} 4520 -80 0 1 {name=l353 lab=x}
C {lab_pin.sym} 4520 -20 0 1 {name=l354 lab=z}
C {lab_pin.sym} 4520 -50 0 1 {name=l355 lab=vddh}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4900 -450 0 0 {name=MCB L=8 W=32 nf=4 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4880 -450 0 0 {name=l356 lab=vbn}
C {lab_pin.sym} 4920 -480 0 1 {name=l357 lab=s}
C {lab_pin.sym} 4920 -420 0 1 {name=l358 lab=z}
C {lab_pin.sym} 4920 -450 0 1 {name=l359 lab=vss}
T {threshold sink, 10 uA: o1 gets no clamp current
until MCO passes more than this} 4960 -480 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4900 -350 0 0 {name=MCI L=1 W=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4880 -350 0 0 {name=l360 lab=s}
C {lab_pin.sym} 4920 -380 0 1 {name=l361 lab=s}
C {lab_pin.sym} 4920 -320 0 1 {name=l362 lab=o1}
C {lab_pin.sym} 4920 -350 0 1 {name=l363 lab=vss}
T {blocking device into o1} 4960 -380 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4900 -250 0 0 {name=MCE1 L=0.5 W=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4880 -250 0 0 {name=l364 lab=g5}
C {lab_pin.sym} 4920 -280 0 1 {name=l365 lab=z}
C {lab_pin.sym} 4920 -220 0 1 {name=l366 lab=z2}
C {lab_pin.sym} 4920 -250 0 1 {name=l367 lab=vss}
T {every clamp current returns through z:
range 5 only, and none in power-down} 4960 -280 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4900 -150 0 0 {name=MCE2 L=0.5 W=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4880 -150 0 0 {name=l368 lab=en}
C {lab_pin.sym} 4920 -180 0 1 {name=l369 lab=z2}
C {lab_pin.sym} 4920 -120 0 1 {name=l370 lab=vss}
C {lab_pin.sym} 4920 -150 0 1 {name=l371 lab=vss}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4900 -50 0 0 {name=MCU1 L=0.5 W=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4880 -50 0 0 {name=l372 lab=g5}
C {lab_pin.sym} 4920 -80 0 1 {name=l373 lab=vddh}
C {lab_pin.sym} 4920 -20 0 1 {name=l374 lab=x}
C {lab_pin.sym} 4920 -50 0 1 {name=l375 lab=vddh}
T {x at VDDH unless g5 and en are both high} 4960 -80 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4900 50 0 0 {name=MCU2 L=0.5 W=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4880 50 0 0 {name=l376 lab=en}
C {lab_pin.sym} 4920 20 0 1 {name=l377 lab=vddh}
C {lab_pin.sym} 4920 80 0 1 {name=l378 lab=x}
C {lab_pin.sym} 4920 50 0 1 {name=l379 lab=vddh}

