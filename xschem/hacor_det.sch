v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
hacor_det   VDDL presence detector and power-on reset
==========================================================} 0 -1900 0 0 0.5 0.5 {}
T {ports} 0 -1700 0 0 0.3 0.3 {}
T {presence sense} 260 -1620 0 0 0.3 0.3 {}
T {lost and good} 1260 -1620 0 0 0.3 0.3 {}
T {reset delay} 1260 -1220 0 0 0.3 0.3 {}
T {squaring} 2260 -1620 0 0 0.3 0.3 {}
T {VDDL domain} 2760 -1620 0 0 0.3 0.3 {}
T {The register leaves reset in a wrong code if por_n rises near VDDL = 1.0 V,
so MNVL holds it low until the VDDL level stage trips.
The only static VDDH current is the MPU stack, and only while VDDL is up.
MP5 and MP6 sit in their own well on vddl. A well on vddh would forward-bias
their sources whenever VDDL is up and VDDH is not.} 2260 -520 0 0 0.25 0.25 {}
C {ipin.sym} 60 -1650 0 0 {name=p1 lab=vddl}
C {iopin.sym} 60 -1610 0 1 {name=p2 lab=vddh}
C {iopin.sym} 60 -1580 0 1 {name=p3 lab=vss}
C {opin.sym} 140 -1650 0 0 {name=p4 lab=lost}
C {opin.sym} 140 -1620 0 0 {name=p5 lab=por_n}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -1500 0 0 {name=MPU1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -1500 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 320 -1530 0 1 {name=l2 lab=vddh}
C {lab_pin.sym} 320 -1500 0 1 {name=l3 lab=vddh}
C {lab_pin.sym} 320 -1470 0 1 {name=l4 lab=pu1}
T {0.42/20, 8 in series: 0.3 to 0.75 uA
pull-up, sets the static current} 470 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -1400 0 0 {name=MPU2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -1400 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 320 -1430 0 1 {name=l6 lab=pu1}
C {lab_pin.sym} 320 -1400 0 1 {name=l7 lab=vddh}
C {lab_pin.sym} 320 -1370 0 1 {name=l8 lab=pu2}
T {0.42/20, as MPU1} 470 -1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -1300 0 0 {name=MPU3 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -1300 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 320 -1330 0 1 {name=l10 lab=pu2}
C {lab_pin.sym} 320 -1300 0 1 {name=l11 lab=vddh}
C {lab_pin.sym} 320 -1270 0 1 {name=l12 lab=pu3}
T {0.42/20, as MPU1} 470 -1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -1200 0 0 {name=MPU4 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -1200 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 320 -1230 0 1 {name=l14 lab=pu3}
C {lab_pin.sym} 320 -1200 0 1 {name=l15 lab=vddh}
C {lab_pin.sym} 320 -1170 0 1 {name=l16 lab=pu4}
T {0.42/20, as MPU1} 470 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -1100 0 0 {name=MPU5 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -1100 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 320 -1130 0 1 {name=l18 lab=pu4}
C {lab_pin.sym} 320 -1100 0 1 {name=l19 lab=vddh}
C {lab_pin.sym} 320 -1070 0 1 {name=l20 lab=pu5}
T {0.42/20, as MPU1} 470 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -1000 0 0 {name=MPU6 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -1000 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 320 -1030 0 1 {name=l22 lab=pu5}
C {lab_pin.sym} 320 -1000 0 1 {name=l23 lab=vddh}
C {lab_pin.sym} 320 -970 0 1 {name=l24 lab=pu6}
T {0.42/20, as MPU1} 470 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -900 0 0 {name=MPU7 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -900 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 320 -930 0 1 {name=l26 lab=pu6}
C {lab_pin.sym} 320 -900 0 1 {name=l27 lab=vddh}
C {lab_pin.sym} 320 -870 0 1 {name=l28 lab=pu7}
T {0.42/20, as MPU1} 470 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -800 0 0 {name=MPU8 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -800 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 320 -830 0 1 {name=l30 lab=pu7}
C {lab_pin.sym} 320 -800 0 1 {name=l31 lab=vddh}
C {lab_pin.sym} 320 -770 0 1 {name=l32 lab=sense}
T {0.42/20, as MPU1} 470 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -650 0 0 {name=MNS L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -650 0 0 {name=l33 lab=vddl}
C {lab_pin.sym} 320 -680 0 1 {name=l34 lab=sense}
C {lab_pin.sym} 320 -650 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 320 -620 0 1 {name=l36 lab=vss}
T {0.42/2: sinks the pull-up once VDDL
is 1.0 to 1.16 V (corners, rising)} 470 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -900 0 0 {name=MPH L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 -900 0 0 {name=l37 lab=good}
C {lab_pin.sym} 820 -930 0 1 {name=l38 lab=pu6}
C {lab_pin.sym} 820 -900 0 1 {name=l39 lab=vddh}
C {lab_pin.sym} 820 -870 0 1 {name=l40 lab=sense}
T {0.42/20: bypasses MPU7, MPU8 while
lost, 0.13 to 0.17 V of hysteresis} 970 -920 0 0 0.2 0.2 {}
C {capa.sym} 800 -700 0 0 {name=Cw1 value=3f}
C {lab_pin.sym} 800 -730 0 1 {name=l41 lab=sense}
C {lab_pin.sym} 800 -670 0 1 {name=l42 lab=vss}
T {wire loads, estimated: sense runs back along
the stack, gd crosses into the vddl well} 760 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -500 0 0 {name=CS model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 -530 0 1 {name=l125 lab=sense}
C {lab_pin.sym} 560 -470 0 1 {name=l126 lab=vddh}
T {5 x 5 um, about 50 fF, bottom plate on vddh:
lifts sense with a fast VDDH ramp, which the MPU
stack alone follows only after about 1.5 us, so
lost is high from the start while VDDL is absent} 620 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -1500 0 0 {name=MP1 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -1500 0 0 {name=l43 lab=sense}
C {lab_pin.sym} 1320 -1530 0 1 {name=l44 lab=vddh}
C {lab_pin.sym} 1320 -1500 0 1 {name=l45 lab=vddh}
C {lab_pin.sym} 1320 -1470 0 1 {name=l46 lab=good}
T {0.84/1: small, since sense ramps slowly} 1470 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -1380 0 0 {name=MN1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -1380 0 0 {name=l47 lab=sense}
C {lab_pin.sym} 1320 -1410 0 1 {name=l48 lab=good}
C {lab_pin.sym} 1320 -1380 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1320 -1350 0 1 {name=l50 lab=vss}
T {0.42/1: as MP1} 1470 -1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -1500 0 0 {name=MP2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 -1500 0 0 {name=l51 lab=good}
C {lab_pin.sym} 1820 -1530 0 1 {name=l52 lab=vddh}
C {lab_pin.sym} 1820 -1500 0 1 {name=l53 lab=vddh}
C {lab_pin.sym} 1820 -1470 0 1 {name=l54 lab=lost}
T {2/0.5: lost drives three level
shifters and the MPD gates} 1970 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -1380 0 0 {name=MN2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 -1380 0 0 {name=l55 lab=good}
C {lab_pin.sym} 1820 -1410 0 1 {name=l56 lab=lost}
C {lab_pin.sym} 1820 -1380 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1820 -1350 0 1 {name=l58 lab=vss}
T {1/0.5: as MP2} 1970 -1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -1100 0 0 {name=MPD1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -1100 0 0 {name=l59 lab=lost}
C {lab_pin.sym} 1320 -1130 0 1 {name=l60 lab=vddh}
C {lab_pin.sym} 1320 -1100 0 1 {name=l61 lab=vddh}
C {lab_pin.sym} 1320 -1070 0 1 {name=l62 lab=pd1}
T {0.42/20, 4 in series: about 1 uA into
CD, por_n 0.6 to 1.8 us after VDDL} 1470 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -1000 0 0 {name=MPD2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -1000 0 0 {name=l63 lab=lost}
C {lab_pin.sym} 1320 -1030 0 1 {name=l64 lab=pd1}
C {lab_pin.sym} 1320 -1000 0 1 {name=l65 lab=vddh}
C {lab_pin.sym} 1320 -970 0 1 {name=l66 lab=pd2}
T {0.42/20, as MPD1} 1470 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -900 0 0 {name=MPD3 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -900 0 0 {name=l67 lab=lost}
C {lab_pin.sym} 1320 -930 0 1 {name=l68 lab=pd2}
C {lab_pin.sym} 1320 -900 0 1 {name=l69 lab=vddh}
C {lab_pin.sym} 1320 -870 0 1 {name=l70 lab=pd3}
T {0.42/20, as MPD1} 1470 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -800 0 0 {name=MPD4 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -800 0 0 {name=l71 lab=lost}
C {lab_pin.sym} 1320 -830 0 1 {name=l72 lab=pd3}
C {lab_pin.sym} 1320 -800 0 1 {name=l73 lab=vddh}
C {lab_pin.sym} 1320 -770 0 1 {name=l74 lab=dly}
T {0.42/20, as MPD1} 1470 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -650 0 0 {name=MND L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -650 0 0 {name=l75 lab=lost}
C {lab_pin.sym} 1320 -680 0 1 {name=l76 lab=dly}
C {lab_pin.sym} 1320 -650 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1320 -620 0 1 {name=l78 lab=vss}
T {0.42/1: empties CD in about 20 ns} 1470 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -900 0 0 {name=CD model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -930 0 1 {name=l79 lab=dly}
C {lab_pin.sym} 1800 -870 0 1 {name=l80 lab=vss}
T {16 x 16 um, about 0.5 pF:
sets the reset delay with MPD} 1970 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 -1500 0 0 {name=MP3 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2280 -1500 0 0 {name=l81 lab=dly}
C {lab_pin.sym} 2320 -1530 0 1 {name=l82 lab=vddh}
C {lab_pin.sym} 2320 -1500 0 1 {name=l83 lab=vddh}
C {lab_pin.sym} 2320 -1470 0 1 {name=l84 lab=dlyb}
T {0.84/1: trips near VDDH/2} 2470 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 -1380 0 0 {name=MN3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2280 -1380 0 0 {name=l85 lab=dly}
C {lab_pin.sym} 2320 -1410 0 1 {name=l86 lab=dlyb}
C {lab_pin.sym} 2320 -1380 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2320 -1350 0 1 {name=l88 lab=vss}
T {0.42/1: as MP3} 2470 -1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 -1100 0 0 {name=MP4 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2280 -1100 0 0 {name=l89 lab=dlyb}
C {lab_pin.sym} 2320 -1130 0 1 {name=l90 lab=vddh}
C {lab_pin.sym} 2320 -1100 0 1 {name=l91 lab=vddh}
C {lab_pin.sym} 2320 -1070 0 1 {name=l92 lab=gd}
T {0.84/1: overrides MNFB at once} 2470 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 -980 0 0 {name=MN4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2280 -980 0 0 {name=l93 lab=dlyb}
C {lab_pin.sym} 2320 -1010 0 1 {name=l94 lab=gd}
C {lab_pin.sym} 2320 -980 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2320 -950 0 1 {name=l96 lab=vss}
T {0.42/1: as MP3} 2470 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -800 0 0 {name=CG model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 -830 0 1 {name=l97 lab=gd}
C {lab_pin.sym} 2300 -770 0 1 {name=l98 lab=vss}
T {5 x 5 um: keeps gd low against
coupling from MP5 while VDDH is off} 2470 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 -650 0 0 {name=MNFB L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2280 -650 0 0 {name=l99 lab=pnb}
C {lab_pin.sym} 2320 -680 0 1 {name=l100 lab=gd}
C {lab_pin.sym} 2320 -650 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 2320 -620 0 1 {name=l102 lab=vss}
T {0.42/4: pnb holds gd low while
VDDH is off, weak against MP4} 2470 -670 0 0 0.2 0.2 {}
C {capa.sym} 900 -700 0 0 {name=Cw2 value=3f}
C {lab_pin.sym} 900 -730 0 1 {name=l103 lab=gd}
C {lab_pin.sym} 900 -670 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -1500 0 0 {name=MP5 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2780 -1500 0 0 {name=l105 lab=gd}
C {lab_pin.sym} 2820 -1530 0 1 {name=l106 lab=vddl}
C {lab_pin.sym} 2820 -1500 0 1 {name=l107 lab=vddl}
C {lab_pin.sym} 2820 -1470 0 1 {name=l108 lab=pnb}
T {0.84/0.5: beats MN5, so pnb rises early
on a VDDL ramp} 2970 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 -1380 0 0 {name=MN5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2780 -1380 0 0 {name=l109 lab=gd}
C {lab_pin.sym} 2820 -1410 0 1 {name=l110 lab=pnb}
C {lab_pin.sym} 2820 -1380 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2820 -1350 0 1 {name=l112 lab=vss}
T {0.42/1: weak, gd swings to VDDH} 2970 -1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -1100 0 0 {name=MP6 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2780 -1100 0 0 {name=l113 lab=pnb}
C {lab_pin.sym} 2820 -1130 0 1 {name=l114 lab=vddl}
C {lab_pin.sym} 2820 -1100 0 1 {name=l115 lab=vddl}
C {lab_pin.sym} 2820 -1070 0 1 {name=l116 lab=por_n}
T {0.84/1: weak, por_n rise is not timed} 2970 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 -980 0 0 {name=MN6 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2780 -980 0 0 {name=l117 lab=pnb}
C {lab_pin.sym} 2820 -1010 0 1 {name=l118 lab=por_n}
C {lab_pin.sym} 2820 -980 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2820 -950 0 1 {name=l120 lab=vss}
T {2/0.5: strong, so por_n stays low
while VDDL ramps} 2970 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 -800 0 0 {name=MNCL L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2780 -800 0 0 {name=l121 lab=dlyb}
C {lab_pin.sym} 2820 -830 0 1 {name=l122 lab=por_n}
C {lab_pin.sym} 2820 -800 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2820 -770 0 1 {name=l124 lab=vss}
T {0.42/1: por_n held low from VDDH
until dly is up} 2970 -820 0 0 0.2 0.2 {}
T {VDDL level} 3260 -1620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -1500 0 0 {name=MPV L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3280 -1500 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 3320 -1530 0 1 {name=l131 lab=vddl}
C {lab_pin.sym} 3320 -1500 0 1 {name=l132 lab=vddl}
C {lab_pin.sym} 3320 -1470 0 1 {name=l133 lab=vok}
T {0.42/20 against the MNV stack: vok rises
once VDDL is 1.1 to 1.45 V (corners)} 3470 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 -1380 0 0 {name=MNV1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3280 -1380 0 0 {name=l134 lab=vddl}
C {lab_pin.sym} 3320 -1410 0 1 {name=l135 lab=vok}
C {lab_pin.sym} 3320 -1380 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 3320 -1350 0 1 {name=l137 lab=v1}
T {0.42/20, 4 in series: about 0.2 uA
from VDDL, sets the trip with MPV} 3470 -1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 -1260 0 0 {name=MNV2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3280 -1260 0 0 {name=l138 lab=vddl}
C {lab_pin.sym} 3320 -1290 0 1 {name=l139 lab=v1}
C {lab_pin.sym} 3320 -1260 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 3320 -1230 0 1 {name=l141 lab=v2}
T {0.42/20, as MNV1} 3470 -1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 -1140 0 0 {name=MNV3 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3280 -1140 0 0 {name=l142 lab=vddl}
C {lab_pin.sym} 3320 -1170 0 1 {name=l143 lab=v2}
C {lab_pin.sym} 3320 -1140 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 3320 -1110 0 1 {name=l145 lab=v3}
T {0.42/20, as MNV1} 3470 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 -1020 0 0 {name=MNV4 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3280 -1020 0 0 {name=l146 lab=vddl}
C {lab_pin.sym} 3320 -1050 0 1 {name=l147 lab=v3}
C {lab_pin.sym} 3320 -1020 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 3320 -990 0 1 {name=l149 lab=vss}
T {0.42/20, as MNV1} 3470 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -850 0 0 {name=MPI L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3280 -850 0 0 {name=l150 lab=vok}
C {lab_pin.sym} 3320 -880 0 1 {name=l151 lab=vddl}
C {lab_pin.sym} 3320 -850 0 1 {name=l152 lab=vddl}
C {lab_pin.sym} 3320 -820 0 1 {name=l153 lab=vlow}
T {0.42/1: small, vok moves slowly} 3470 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 -730 0 0 {name=MNI L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3280 -730 0 0 {name=l154 lab=vok}
C {lab_pin.sym} 3320 -760 0 1 {name=l155 lab=vlow}
C {lab_pin.sym} 3320 -730 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 3320 -700 0 1 {name=l157 lab=vss}
T {0.42/1: as MPI} 3470 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 -650 0 0 {name=MNVL L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2780 -650 0 0 {name=l158 lab=vlow}
C {lab_pin.sym} 2820 -680 0 1 {name=l159 lab=por_n}
C {lab_pin.sym} 2820 -650 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 2820 -620 0 1 {name=l161 lab=vss}
T {2/0.5: holds por_n low against MP6
while VDDL is too low for the register} 2970 -670 0 0 0.2 0.2 {}
