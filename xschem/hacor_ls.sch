v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
hacor_ls   VDDL to VDDH level shifter
==========================================================} 0 -820 0 0 0.5 0.5 {}
T {ports} 0 -650 0 0 0.3 0.3 {}
T {latch} 260 -520 0 0 0.3 0.3 {}
T {input pull-downs} 260 -280 0 0 0.3 0.3 {}
T {forced low} 260 -80 0 0 0.3 0.3 {}
T {output drivers} 1460 -520 0 0 0.3 0.3 {}
T {Both outputs are taken from q, so lost holds them low even while in is
still partly up as VDDL collapses. While lost and in are both high, MP1 and
MP2 each carry about 10 uA. That only lasts while VDDL falls from 1.0 to 0.7 V.} 1460 -80 0 0 0.25 0.25 {}
C {ipin.sym} 60 -600 0 0 {name=p1 lab=in}
C {ipin.sym} 60 -570 0 0 {name=p2 lab=inb}
C {opin.sym} 140 -600 0 0 {name=p3 lab=out}
C {opin.sym} 140 -570 0 0 {name=p4 lab=outb}
C {ipin.sym} 60 -540 0 0 {name=p5 lab=lost}
C {iopin.sym} 60 -500 0 1 {name=p6 lab=vddh}
C {iopin.sym} 60 -470 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -420 0 0 {name=MP1 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -420 0 0 {name=l1 lab=qb}
C {lab_pin.sym} 320 -450 0 1 {name=l2 lab=vddh}
C {lab_pin.sym} 320 -420 0 1 {name=l3 lab=vddh}
C {lab_pin.sym} 320 -390 0 1 {name=l4 lab=q}
T {0.42/8: long, so MN2 wins at W/L 76x
(about 34x needed at ss 0 C, 5.5 V, 1.62 V)} 470 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -420 0 0 {name=MP2 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 -420 0 0 {name=l5 lab=q}
C {lab_pin.sym} 820 -450 0 1 {name=l6 lab=vddh}
C {lab_pin.sym} 820 -420 0 1 {name=l7 lab=vddh}
C {lab_pin.sym} 820 -390 0 1 {name=l8 lab=qb}
T {0.42/8: matches MP1} 970 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -200 0 0 {name=MN2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l9 lab=inb}
C {lab_pin.sym} 320 -230 0 1 {name=l10 lab=q}
C {lab_pin.sym} 320 -200 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 320 -170 0 1 {name=l12 lab=vss}
T {2/0.5: gate only reaches VDDL, still
flips the latch down to VDDL 1.0 V at ss 0 C} 470 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -200 0 0 {name=MN1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l13 lab=in}
C {lab_pin.sym} 820 -230 0 1 {name=l14 lab=qb}
C {lab_pin.sym} 820 -200 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 820 -170 0 1 {name=l16 lab=vss}
T {2/0.5: matches MN2} 970 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=MLOST L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l17 lab=lost}
C {lab_pin.sym} 320 -30 0 1 {name=l18 lab=q}
C {lab_pin.sym} 320 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 320 30 0 1 {name=l20 lab=vss}
T {1/0.5 with a full VDDH gate: holds q
under 0.1 V against MP1 at every corner} 470 -20 0 0 0.2 0.2 {}
C {capa.sym} 1200 -300 0 0 {name=Cw1 value=2f}
C {lab_pin.sym} 1200 -330 0 1 {name=l21 lab=q}
C {lab_pin.sym} 1200 -270 0 1 {name=l22 lab=vss}
C {capa.sym} 1280 -300 0 0 {name=Cw2 value=2f}
C {lab_pin.sym} 1280 -330 0 1 {name=l23 lab=qb}
C {lab_pin.sym} 1280 -270 0 1 {name=l24 lab=vss}
T {wire loads, estimated} 1160 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -420 0 0 {name=MP3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 -420 0 0 {name=l25 lab=q}
C {lab_pin.sym} 1520 -450 0 1 {name=l26 lab=vddh}
C {lab_pin.sym} 1520 -420 0 1 {name=l27 lab=vddh}
C {lab_pin.sym} 1520 -390 0 1 {name=l28 lab=outb}
T {2/0.5: outb load about 50 fF} 1670 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -200 0 0 {name=MN3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 -200 0 0 {name=l29 lab=q}
C {lab_pin.sym} 1520 -230 0 1 {name=l30 lab=outb}
C {lab_pin.sym} 1520 -200 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1520 -170 0 1 {name=l32 lab=vss}
T {1/0.5: edges near 1 ns into 50 fF} 1670 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -420 0 0 {name=MP4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1980 -420 0 0 {name=l33 lab=outb}
C {lab_pin.sym} 2020 -450 0 1 {name=l34 lab=vddh}
C {lab_pin.sym} 2020 -420 0 1 {name=l35 lab=vddh}
C {lab_pin.sym} 2020 -390 0 1 {name=l36 lab=out}
T {2/0.5: out load about 50 fF} 2170 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -200 0 0 {name=MN4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1980 -200 0 0 {name=l37 lab=outb}
C {lab_pin.sym} 2020 -230 0 1 {name=l38 lab=out}
C {lab_pin.sym} 2020 -200 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2020 -170 0 1 {name=l40 lab=vss}
T {1/0.5: as MN3} 2170 -220 0 0 0.2 0.2 {}
