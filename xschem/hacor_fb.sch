v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hacor_fb   gain-of-3 feedback divider with Cf} 0 -360 0 0 0.5 0.5 {}
T {Eight equal res_high_po units in one row: D R1 R2 R3 R4 R5 R6 D.
R1 to R4 form the 200 kOhm leg, R5 and R6 the 100 kOhm leg.} 0 -300 0 0 0.25 0.25 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=out}
C {opin.sym} -400 -170 0 0 {name=p2 lab=fb}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RDA W=1.41 L=215 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {end dummy} 20 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 150 0 0 0 {name=R1 W=1.41 L=215 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 -30 0 0 {name=l4 lab=out}
C {lab_pin.sym} 150 30 0 0 {name=l5 lab=a1}
C {lab_pin.sym} 130 0 0 0 {name=l6 lab=vss}
T {unit about 50 kOhm: 300 kOhm in all keeps the divider's
noise near 33 nV/rtHz at fb and its current near 13 uA} 170 -110 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R2 W=1.41 L=215 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=a1}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=a2}
C {lab_pin.sym} 280 0 0 0 {name=l9 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 450 0 0 0 {name=R3 W=1.41 L=215 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 -30 0 0 {name=l10 lab=a2}
C {lab_pin.sym} 450 30 0 0 {name=l11 lab=a3}
C {lab_pin.sym} 430 0 0 0 {name=l12 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R4 W=1.41 L=215 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=a3}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=fb}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 750 0 0 0 {name=R5 W=1.41 L=215 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 750 -30 0 0 {name=l16 lab=fb}
C {lab_pin.sym} 750 30 0 0 {name=l17 lab=a5}
C {lab_pin.sym} 730 0 0 0 {name=l18 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R6 W=1.41 L=215 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l19 lab=a5}
C {lab_pin.sym} 900 30 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l21 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1050 0 0 0 {name=RDB W=1.41 L=215 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1050 -30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1050 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1030 0 0 0 {name=l24 lab=vss}
T {end dummy} 1070 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 400 250 0 0 {name=CF model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 220 0 0 {name=l25 lab=fb}
C {lab_pin.sym} 400 280 0 0 {name=l26 lab=out}
T {Cf about 0.1 pF: Cf x 200 kOhm matches the time constant
of the input pair's gate capacitance with the 100 kOhm leg} 440 220 0 0 0.2 0.2 {}

T {estimated wire loads} 800 160 0 0 0.35 0.35 {}
C {capa.sym} 800 250 0 0 {name=Cw1 value=20f}
C {lab_pin.sym} 800 220 0 0 {name=l27 lab=fb}
C {lab_pin.sym} 800 280 0 0 {name=l28 lab=vss}
