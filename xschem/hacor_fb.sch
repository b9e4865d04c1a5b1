v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hacor_fb   two-range feedback divider with Cf} 0 -460 0 0 0.5 0.5 {}
T {Fifteen equal res_high_po units of 20 kOhm in one row with a dummy at each end:
RA1 to RA10 from out to tap3, RB1 and RB2 from tap3 to fb5, RC1 to RC3 from fb5 to vss.
tap3 sits at 1/3 of out and fb5 at 1/5. One switch connects the selected tap to fb.} 0 -400 0 0 0.25 0.25 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=out}
C {opin.sym} -400 -170 0 0 {name=p2 lab=fb}
C {opin.sym} -400 -155 0 0 {name=p6 lab=fb3}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=g5}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=g5b}

T {out to tap3, 200 kOhm} 0 -250 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RA1 W=1.41 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=out}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=a1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {unit 20 kOhm: 300 kOhm in all keeps the divider's noise
and current as in one range, and 15 units give both taps} 20 -110 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 150 0 0 0 {name=RA2 W=1.41 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 -30 0 0 {name=l4 lab=a1}
C {lab_pin.sym} 150 30 0 0 {name=l5 lab=a2}
C {lab_pin.sym} 130 0 0 0 {name=l6 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RA3 W=1.41 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=a2}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=a3}
C {lab_pin.sym} 280 0 0 0 {name=l9 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 450 0 0 0 {name=RA4 W=1.41 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 -30 0 0 {name=l10 lab=a3}
C {lab_pin.sym} 450 30 0 0 {name=l11 lab=a4}
C {lab_pin.sym} 430 0 0 0 {name=l12 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RA5 W=1.41 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=a4}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=a5}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 750 0 0 0 {name=RA6 W=1.41 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 750 -30 0 0 {name=l16 lab=a5}
C {lab_pin.sym} 750 30 0 0 {name=l17 lab=a6}
C {lab_pin.sym} 730 0 0 0 {name=l18 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RA7 W=1.41 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l19 lab=a6}
C {lab_pin.sym} 900 30 0 0 {name=l20 lab=a7}
C {lab_pin.sym} 880 0 0 0 {name=l21 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1050 0 0 0 {name=RA8 W=1.41 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1050 -30 0 0 {name=l22 lab=a7}
C {lab_pin.sym} 1050 30 0 0 {name=l23 lab=a8}
C {lab_pin.sym} 1030 0 0 0 {name=l24 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RA9 W=1.41 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l25 lab=a8}
C {lab_pin.sym} 1200 30 0 0 {name=l26 lab=a9}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1350 0 0 0 {name=RA10 W=1.41 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1350 -30 0 0 {name=l28 lab=a9}
C {lab_pin.sym} 1350 30 0 0 {name=l29 lab=tap3}
C {lab_pin.sym} 1330 0 0 0 {name=l30 lab=vss}

T {tap3 to fb5, 40 kOhm} 0 150 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 0 250 0 0 {name=RB1 W=1.41 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 220 0 0 {name=l31 lab=tap3}
C {lab_pin.sym} 0 280 0 0 {name=l32 lab=b1}
C {lab_pin.sym} -20 250 0 0 {name=l33 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 150 250 0 0 {name=RB2 W=1.41 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 220 0 0 {name=l34 lab=b1}
C {lab_pin.sym} 150 280 0 0 {name=l35 lab=fb5}
C {lab_pin.sym} 130 250 0 0 {name=l36 lab=vss}

T {fb5 to vss, 60 kOhm} 450 150 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 450 250 0 0 {name=RC1 W=1.41 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 220 0 0 {name=l37 lab=fb5}
C {lab_pin.sym} 450 280 0 0 {name=l38 lab=c1}
C {lab_pin.sym} 430 250 0 0 {name=l39 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 250 0 0 {name=RC2 W=1.41 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 220 0 0 {name=l40 lab=c1}
C {lab_pin.sym} 600 280 0 0 {name=l41 lab=c2}
C {lab_pin.sym} 580 250 0 0 {name=l42 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 750 250 0 0 {name=RC3 W=1.41 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 750 220 0 0 {name=l43 lab=c2}
C {lab_pin.sym} 750 280 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 730 250 0 0 {name=l45 lab=vss}

T {end dummies} 1050 150 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 1050 250 0 0 {name=RDA W=1.41 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1050 220 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1050 280 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1030 250 0 0 {name=l48 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 250 0 0 {name=RDB W=1.41 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 220 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1200 280 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1180 250 0 0 {name=l51 lab=vss}

T {range switches} 0 400 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 500 0 0 {name=MS3 L=2 W=10 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l52 lab=g5b}
C {lab_pin.sym} 20 470 0 1 {name=l53 lab=tap3}
C {lab_pin.sym} 20 530 0 1 {name=l54 lab=fb}
C {lab_pin.sym} 20 500 0 1 {name=l55 lab=vss}
T {range 3: about 1.3 kOhm on, and fb is a gate, so no DC
drop. L = 2: the kit's shorter bins give a fully-on
switch at Vds = 0 negative channel noise in .noise} 60 470 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 500 0 0 {name=MS5 L=2 W=10 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 430 500 0 0 {name=l56 lab=g5}
C {lab_pin.sym} 470 470 0 1 {name=l57 lab=fb5}
C {lab_pin.sym} 470 530 0 1 {name=l58 lab=fb}
C {lab_pin.sym} 470 500 0 1 {name=l59 lab=vss}
T {range 5: as MS3} 510 470 0 0 0.2 0.2 {}

T {pole cancellation} 900 400 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 500 0 0 {name=CF model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 470 0 0 {name=l60 lab=fb}
C {lab_pin.sym} 900 530 0 0 {name=l61 lab=out}
T {Cf about 0.1 pF behind the switches: Cf x 200 kOhm
matches the gate capacitance at fb with the 100 kOhm leg
in range 3; in range 5 it leaves a small phase lead} 940 470 0 0 0.2 0.2 {}

T {clamp sense} 1400 400 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 1400 500 0 0 {name=RL W=0.35 L=106 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 470 0 0 {name=l62 lab=tap3}
C {lab_pin.sym} 1400 530 0 0 {name=l63 lab=fb3}
C {lab_pin.sym} 1380 500 0 0 {name=l64 lab=vss}
T {about 100 kOhm: with CL a lead of about 20 ns at the
clamp's input, so on a fast rise the clamp sees out
about 60 mV early. No DC current, so fb3 = out / 3} 1460 470 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 500 0 0 {name=CL model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 470 0 0 {name=l65 lab=fb3}
C {lab_pin.sym} 1800 530 0 0 {name=l66 lab=out}
T {about 0.2 pF, top plate on fb3} 1860 470 0 0 0.2 0.2 {}
