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
That stage compares 0.75 VDDL with one NMOS threshold, powered from VDDH.
The only static VDDH currents are the MPU and MPW stacks, only while VDDL is up.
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
C {sky130_fd_pr/res_high_po.sym} 3300 -1500 0 0 {name=RV1 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3300 -1530 0 0 {name=l201 lab=vddl}
C {lab_pin.sym} 3300 -1470 0 0 {name=l202 lab=t1}
C {lab_pin.sym} 3280 -1500 0 0 {name=l203 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3300 -1400 0 0 {name=RV2 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3300 -1430 0 0 {name=l204 lab=t1}
C {lab_pin.sym} 3300 -1370 0 0 {name=l205 lab=t2}
C {lab_pin.sym} 3280 -1400 0 0 {name=l206 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3300 -1300 0 0 {name=RV3 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3300 -1330 0 0 {name=l207 lab=t2}
C {lab_pin.sym} 3300 -1270 0 0 {name=l208 lab=vdiv}
C {lab_pin.sym} 3280 -1300 0 0 {name=l209 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3300 -1200 0 0 {name=RV4 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3300 -1230 0 0 {name=l210 lab=vdiv}
C {lab_pin.sym} 3300 -1170 0 0 {name=l211 lab=d1}
C {lab_pin.sym} 3280 -1200 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3300 -1100 0 0 {name=RV5 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3300 -1130 0 0 {name=l213 lab=d1}
C {lab_pin.sym} 3300 -1070 0 0 {name=l214 lab=d2}
C {lab_pin.sym} 3280 -1100 0 0 {name=l215 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3300 -1000 0 0 {name=RV6 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3300 -1030 0 0 {name=l216 lab=d2}
C {lab_pin.sym} 3300 -970 0 0 {name=l217 lab=d3}
C {lab_pin.sym} 3280 -1000 0 0 {name=l218 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3450 -1500 0 0 {name=RV7 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3450 -1530 0 0 {name=l219 lab=d3}
C {lab_pin.sym} 3450 -1470 0 0 {name=l220 lab=d4}
C {lab_pin.sym} 3430 -1500 0 0 {name=l221 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3450 -1400 0 0 {name=RV8 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3450 -1430 0 0 {name=l222 lab=d4}
C {lab_pin.sym} 3450 -1370 0 0 {name=l223 lab=d5}
C {lab_pin.sym} 3430 -1400 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3450 -1300 0 0 {name=RV9 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3450 -1330 0 0 {name=l225 lab=d5}
C {lab_pin.sym} 3450 -1270 0 0 {name=l226 lab=d6}
C {lab_pin.sym} 3430 -1300 0 0 {name=l227 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3450 -1200 0 0 {name=RV10 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3450 -1230 0 0 {name=l228 lab=d6}
C {lab_pin.sym} 3450 -1170 0 0 {name=l229 lab=d7}
C {lab_pin.sym} 3430 -1200 0 0 {name=l230 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3450 -1100 0 0 {name=RV11 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3450 -1130 0 0 {name=l231 lab=d7}
C {lab_pin.sym} 3450 -1070 0 0 {name=l232 lab=d8}
C {lab_pin.sym} 3430 -1100 0 0 {name=l233 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3450 -1000 0 0 {name=RV12 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3450 -1030 0 0 {name=l234 lab=d8}
C {lab_pin.sym} 3450 -970 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 3430 -1000 0 0 {name=l236 lab=vss}
T {twelve 0.35/110 units of res_high_po, three above vdiv:
vdiv = 0.75 VDDL, 1.4 uA from VDDL. The ratio alone
scales the trip, so it follows one NMOS threshold} 3620 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3900 -1500 0 0 {name=MPW1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3880 -1500 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 3920 -1530 0 1 {name=l238 lab=vddh}
C {lab_pin.sym} 3920 -1500 0 1 {name=l239 lab=vddh}
C {lab_pin.sym} 3920 -1470 0 1 {name=l240 lab=u1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3900 -1400 0 0 {name=MPW2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3880 -1400 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 3920 -1430 0 1 {name=l242 lab=u1}
C {lab_pin.sym} 3920 -1400 0 1 {name=l243 lab=vddh}
C {lab_pin.sym} 3920 -1370 0 1 {name=l244 lab=u2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3900 -1300 0 0 {name=MPW3 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3880 -1300 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 3920 -1330 0 1 {name=l246 lab=u2}
C {lab_pin.sym} 3920 -1300 0 1 {name=l247 lab=vddh}
C {lab_pin.sym} 3920 -1270 0 1 {name=l248 lab=u3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3900 -1200 0 0 {name=MPW4 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3880 -1200 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 3920 -1230 0 1 {name=l250 lab=u3}
C {lab_pin.sym} 3920 -1200 0 1 {name=l251 lab=vddh}
C {lab_pin.sym} 3920 -1170 0 1 {name=l252 lab=u4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3900 -1100 0 0 {name=MPW5 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3880 -1100 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 3920 -1130 0 1 {name=l254 lab=u4}
C {lab_pin.sym} 3920 -1100 0 1 {name=l255 lab=vddh}
C {lab_pin.sym} 3920 -1070 0 1 {name=l256 lab=u5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3900 -1000 0 0 {name=MPW6 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3880 -1000 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 3920 -1030 0 1 {name=l258 lab=u5}
C {lab_pin.sym} 3920 -1000 0 1 {name=l259 lab=vddh}
C {lab_pin.sym} 3920 -970 0 1 {name=l260 lab=u6}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3900 -900 0 0 {name=MPW7 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3880 -900 0 0 {name=l261 lab=vss}
C {lab_pin.sym} 3920 -930 0 1 {name=l262 lab=u6}
C {lab_pin.sym} 3920 -900 0 1 {name=l263 lab=vddh}
C {lab_pin.sym} 3920 -870 0 1 {name=l264 lab=u7}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3900 -800 0 0 {name=MPW8 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3880 -800 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 3920 -830 0 1 {name=l266 lab=u7}
C {lab_pin.sym} 3920 -800 0 1 {name=l267 lab=vddh}
C {lab_pin.sym} 3920 -770 0 1 {name=l268 lab=s2}
T {eight 0.42/20 in series, gates at VSS:
0.3 to 0.8 uA, as the MPU stack} 3970 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 -600 0 0 {name=MNW L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3880 -600 0 0 {name=l269 lab=vdiv}
C {lab_pin.sym} 3920 -630 0 1 {name=l270 lab=s2}
C {lab_pin.sym} 3920 -600 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 3920 -570 0 1 {name=l272 lab=vss}
T {0.42/2, as MNS: s2 falls once vdiv passes
its threshold, at VDDL = 1.04 V to 1.51 V over
tt, ss, ff, sf, fs, 0 C to 85 C and VDDH 4.5 V to 5.5 V} 3970 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4400 -1500 0 0 {name=MPW9 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4380 -1500 0 0 {name=l273 lab=s2}
C {lab_pin.sym} 4420 -1530 0 1 {name=l274 lab=vddh}
C {lab_pin.sym} 4420 -1500 0 1 {name=l275 lab=vddh}
C {lab_pin.sym} 4420 -1470 0 1 {name=l276 lab=s2b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4400 -1380 0 0 {name=MNW9 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4380 -1380 0 0 {name=l277 lab=s2}
C {lab_pin.sym} 4420 -1410 0 1 {name=l278 lab=s2b}
C {lab_pin.sym} 4420 -1380 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 4420 -1350 0 1 {name=l280 lab=vss}
T {squaring in VDDH, as MP1 and MN1} 4470 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4400 -1200 0 0 {name=MPW10 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4380 -1200 0 0 {name=l281 lab=s2b}
C {lab_pin.sym} 4420 -1230 0 1 {name=l282 lab=vddh}
C {lab_pin.sym} 4420 -1200 0 1 {name=l283 lab=vddh}
C {lab_pin.sym} 4420 -1170 0 1 {name=l284 lab=vhold}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4400 -1080 0 0 {name=MNW10 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4380 -1080 0 0 {name=l285 lab=s2b}
C {lab_pin.sym} 4420 -1110 0 1 {name=l286 lab=vhold}
C {lab_pin.sym} 4420 -1080 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 4420 -1050 0 1 {name=l288 lab=vss}
T {vhold high while VDDL is too low} 4470 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 -650 0 0 {name=MNVL L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2780 -650 0 0 {name=l158 lab=vhold}
C {lab_pin.sym} 2820 -680 0 1 {name=l159 lab=por_n}
C {lab_pin.sym} 2820 -650 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 2820 -620 0 1 {name=l161 lab=vss}
T {2/0.5: holds por_n low against MP6
while VDDL is too low for the register} 2970 -670 0 0 0.2 0.2 {}
