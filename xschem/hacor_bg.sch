v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hacor_bg   bandgap reference of the range-5 clamp} 0 -560 0 0 0.5 0.5 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vddh}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=enb}
C {opin.sym} -400 -280 0 0 {name=p5 lab=vbg}

T {PNP array} 0 -440 0 0 0.35 0.35 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 -340 0 0 {name=Q0 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=na}
C {lab_pin.sym} -20 -340 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -310 0 1 {name=l3 lab=vss}
T {unit emitter, in the middle of the 3 x 3 array} 60 -370 0 0 0.2 0.2 {}

C {sky130_fd_pr/pnp_05v5.sym} 0 -240 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l4 lab=ne}
C {lab_pin.sym} -20 -240 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 20 -210 0 1 {name=l6 lab=vss}
T {eight units in parallel: dVbe = VT ln 8, 54.6 mV at 27 C} 60 -270 0 0 0.2 0.2 {}

C {sky130_fd_pr/pnp_05v5.sym} 0 -140 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=ne}
C {lab_pin.sym} -20 -140 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 20 -110 0 1 {name=l9 lab=vss}

C {sky130_fd_pr/pnp_05v5.sym} 0 -40 0 0 {name=Q3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l10 lab=ne}
C {lab_pin.sym} -20 -40 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 -10 0 1 {name=l12 lab=vss}

C {sky130_fd_pr/pnp_05v5.sym} 0 60 0 0 {name=Q4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l13 lab=ne}
C {lab_pin.sym} -20 60 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=l15 lab=vss}

C {sky130_fd_pr/pnp_05v5.sym} 0 160 0 0 {name=Q5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l16 lab=ne}
C {lab_pin.sym} -20 160 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 20 190 0 1 {name=l18 lab=vss}

C {sky130_fd_pr/pnp_05v5.sym} 0 260 0 0 {name=Q6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=ne}
C {lab_pin.sym} -20 260 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 20 290 0 1 {name=l21 lab=vss}

C {sky130_fd_pr/pnp_05v5.sym} 0 360 0 0 {name=Q7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l22 lab=ne}
C {lab_pin.sym} -20 360 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 390 0 1 {name=l24 lab=vss}

C {sky130_fd_pr/pnp_05v5.sym} 0 460 0 0 {name=Q8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l25 lab=ne}
C {lab_pin.sym} -20 460 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 20 490 0 1 {name=l27 lab=vss}

T {resistors (one unit: W = 1.41, L = 24)} 600 -440 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 600 -340 0 0 {name=RA1 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -370 0 0 {name=l28 lab=vc}
C {lab_pin.sym} 600 -310 0 0 {name=l29 lab=ra1}
C {lab_pin.sym} 580 -340 0 0 {name=l30 lab=vss}
T {R2 of the unit branch: eight units of 5.7 kOhm;
R2 / R1 and RU set the PTAT share} 660 -370 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 600 -220 0 0 {name=RA2 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -250 0 0 {name=l31 lab=ra1}
C {lab_pin.sym} 600 -190 0 0 {name=l32 lab=ra2}
C {lab_pin.sym} 580 -220 0 0 {name=l33 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 -120 0 0 {name=RA3 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -150 0 0 {name=l34 lab=ra2}
C {lab_pin.sym} 600 -90 0 0 {name=l35 lab=ra3}
C {lab_pin.sym} 580 -120 0 0 {name=l36 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 -20 0 0 {name=RA4 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -50 0 0 {name=l37 lab=ra3}
C {lab_pin.sym} 600 10 0 0 {name=l38 lab=ra4}
C {lab_pin.sym} 580 -20 0 0 {name=l39 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 80 0 0 {name=RA5 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 50 0 0 {name=l40 lab=ra4}
C {lab_pin.sym} 600 110 0 0 {name=l41 lab=ra5}
C {lab_pin.sym} 580 80 0 0 {name=l42 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 180 0 0 {name=RA6 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 150 0 0 {name=l43 lab=ra5}
C {lab_pin.sym} 600 210 0 0 {name=l44 lab=ra6}
C {lab_pin.sym} 580 180 0 0 {name=l45 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 280 0 0 {name=RA7 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 250 0 0 {name=l46 lab=ra6}
C {lab_pin.sym} 600 310 0 0 {name=l47 lab=ra7}
C {lab_pin.sym} 580 280 0 0 {name=l48 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 380 0 0 {name=RA8 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 350 0 0 {name=l49 lab=ra7}
C {lab_pin.sym} 600 410 0 0 {name=l50 lab=na}
C {lab_pin.sym} 580 380 0 0 {name=l51 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 480 0 0 {name=RB1 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 450 0 0 {name=l52 lab=vc}
C {lab_pin.sym} 600 510 0 0 {name=l53 lab=rb1}
C {lab_pin.sym} 580 480 0 0 {name=l54 lab=vss}
T {R2 of the eight-emitter branch, the same eight units} 660 450 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 600 580 0 0 {name=RB2 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 550 0 0 {name=l55 lab=rb1}
C {lab_pin.sym} 600 610 0 0 {name=l56 lab=rb2}
C {lab_pin.sym} 580 580 0 0 {name=l57 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 680 0 0 {name=RB3 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 650 0 0 {name=l58 lab=rb2}
C {lab_pin.sym} 600 710 0 0 {name=l59 lab=rb3}
C {lab_pin.sym} 580 680 0 0 {name=l60 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 780 0 0 {name=RB4 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 750 0 0 {name=l61 lab=rb3}
C {lab_pin.sym} 600 810 0 0 {name=l62 lab=rb4}
C {lab_pin.sym} 580 780 0 0 {name=l63 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 880 0 0 {name=RB5 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 850 0 0 {name=l64 lab=rb4}
C {lab_pin.sym} 600 910 0 0 {name=l65 lab=rb5}
C {lab_pin.sym} 580 880 0 0 {name=l66 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 980 0 0 {name=RB6 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 950 0 0 {name=l67 lab=rb5}
C {lab_pin.sym} 600 1010 0 0 {name=l68 lab=rb6}
C {lab_pin.sym} 580 980 0 0 {name=l69 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 1080 0 0 {name=RB7 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1050 0 0 {name=l70 lab=rb6}
C {lab_pin.sym} 600 1110 0 0 {name=l71 lab=rb7}
C {lab_pin.sym} 580 1080 0 0 {name=l72 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 1180 0 0 {name=RB8 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1150 0 0 {name=l73 lab=rb7}
C {lab_pin.sym} 600 1210 0 0 {name=l74 lab=nb}
C {lab_pin.sym} 580 1180 0 0 {name=l75 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 1280 0 0 {name=RD1 W=1.41 L=23.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1250 0 0 {name=l76 lab=nb}
C {lab_pin.sym} 600 1310 0 0 {name=l77 lab=rd1}
C {lab_pin.sym} 580 1280 0 0 {name=l78 lab=vss}
T {R1: two units, 1.4 % shorter than the rest, so that
zero TC falls near 42 C; dVbe / R1 is about 4.8 uA} 660 1250 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 600 1400 0 0 {name=RD2 W=1.41 L=23.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1370 0 0 {name=l79 lab=rd1}
C {lab_pin.sym} 600 1430 0 0 {name=l80 lab=ne}
C {lab_pin.sym} 580 1400 0 0 {name=l81 lab=vss}

T {output scale} 1200 -440 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -340 0 0 {name=RU1 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -370 0 0 {name=l82 lab=vbg}
C {lab_pin.sym} 1200 -310 0 0 {name=l83 lab=ru1}
C {lab_pin.sym} 1180 -340 0 0 {name=l84 lab=vss}
T {upper scale: six units; RU / RL scales the core by 1.14,
and RU carries both branches' PTAT current} 1260 -370 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1200 -220 0 0 {name=RU2 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -250 0 0 {name=l85 lab=ru1}
C {lab_pin.sym} 1200 -190 0 0 {name=l86 lab=ru2}
C {lab_pin.sym} 1180 -220 0 0 {name=l87 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 -120 0 0 {name=RU3 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -150 0 0 {name=l88 lab=ru2}
C {lab_pin.sym} 1200 -90 0 0 {name=l89 lab=ru3}
C {lab_pin.sym} 1180 -120 0 0 {name=l90 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 -20 0 0 {name=RU4 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -50 0 0 {name=l91 lab=ru3}
C {lab_pin.sym} 1200 10 0 0 {name=l92 lab=ru4}
C {lab_pin.sym} 1180 -20 0 0 {name=l93 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 80 0 0 {name=RU5 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 50 0 0 {name=l94 lab=ru4}
C {lab_pin.sym} 1200 110 0 0 {name=l95 lab=ru5}
C {lab_pin.sym} 1180 80 0 0 {name=l96 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 180 0 0 {name=RU6 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 150 0 0 {name=l97 lab=ru5}
C {lab_pin.sym} 1200 210 0 0 {name=l98 lab=vc}
C {lab_pin.sym} 1180 180 0 0 {name=l99 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 280 0 0 {name=RL1 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 250 0 0 {name=l100 lab=vc}
C {lab_pin.sym} 1200 310 0 0 {name=l101 lab=rl1}
C {lab_pin.sym} 1180 280 0 0 {name=l102 lab=vss}
T {level resistor: 44 units; one unit more lowers vbg by about 3.5 mV.
Four units below 4.25 V / 3 put the clamp's held level and its
peak alike inside 4.1 V to 4.4 V} 1260 250 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1200 380 0 0 {name=RL2 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 350 0 0 {name=l103 lab=rl1}
C {lab_pin.sym} 1200 410 0 0 {name=l104 lab=rl2}
C {lab_pin.sym} 1180 380 0 0 {name=l105 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 480 0 0 {name=RL3 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 450 0 0 {name=l106 lab=rl2}
C {lab_pin.sym} 1200 510 0 0 {name=l107 lab=rl3}
C {lab_pin.sym} 1180 480 0 0 {name=l108 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 580 0 0 {name=RL4 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 550 0 0 {name=l109 lab=rl3}
C {lab_pin.sym} 1200 610 0 0 {name=l110 lab=rl4}
C {lab_pin.sym} 1180 580 0 0 {name=l111 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 680 0 0 {name=RL5 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 650 0 0 {name=l112 lab=rl4}
C {lab_pin.sym} 1200 710 0 0 {name=l113 lab=rl5}
C {lab_pin.sym} 1180 680 0 0 {name=l114 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 780 0 0 {name=RL6 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 750 0 0 {name=l115 lab=rl5}
C {lab_pin.sym} 1200 810 0 0 {name=l116 lab=rl6}
C {lab_pin.sym} 1180 780 0 0 {name=l117 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 880 0 0 {name=RL7 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 850 0 0 {name=l118 lab=rl6}
C {lab_pin.sym} 1200 910 0 0 {name=l119 lab=rl7}
C {lab_pin.sym} 1180 880 0 0 {name=l120 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 980 0 0 {name=RL8 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 950 0 0 {name=l121 lab=rl7}
C {lab_pin.sym} 1200 1010 0 0 {name=l122 lab=rl8}
C {lab_pin.sym} 1180 980 0 0 {name=l123 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 1080 0 0 {name=RL9 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1050 0 0 {name=l124 lab=rl8}
C {lab_pin.sym} 1200 1110 0 0 {name=l125 lab=rl9}
C {lab_pin.sym} 1180 1080 0 0 {name=l126 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 1180 0 0 {name=RL10 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1150 0 0 {name=l127 lab=rl9}
C {lab_pin.sym} 1200 1210 0 0 {name=l128 lab=rl10}
C {lab_pin.sym} 1180 1180 0 0 {name=l129 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 1280 0 0 {name=RL11 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1250 0 0 {name=l130 lab=rl10}
C {lab_pin.sym} 1200 1310 0 0 {name=l131 lab=rl11}
C {lab_pin.sym} 1180 1280 0 0 {name=l132 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 1380 0 0 {name=RL12 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1350 0 0 {name=l133 lab=rl11}
C {lab_pin.sym} 1200 1410 0 0 {name=l134 lab=rl12}
C {lab_pin.sym} 1180 1380 0 0 {name=l135 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 1480 0 0 {name=RL13 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1450 0 0 {name=l136 lab=rl12}
C {lab_pin.sym} 1200 1510 0 0 {name=l137 lab=rl13}
C {lab_pin.sym} 1180 1480 0 0 {name=l138 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 1580 0 0 {name=RL14 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1550 0 0 {name=l139 lab=rl13}
C {lab_pin.sym} 1200 1610 0 0 {name=l140 lab=rl14}
C {lab_pin.sym} 1180 1580 0 0 {name=l141 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 1680 0 0 {name=RL15 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1650 0 0 {name=l142 lab=rl14}
C {lab_pin.sym} 1200 1710 0 0 {name=l143 lab=rl15}
C {lab_pin.sym} 1180 1680 0 0 {name=l144 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 1780 0 0 {name=RL16 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1750 0 0 {name=l145 lab=rl15}
C {lab_pin.sym} 1200 1810 0 0 {name=l146 lab=rl16}
C {lab_pin.sym} 1180 1780 0 0 {name=l147 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 1880 0 0 {name=RL17 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1850 0 0 {name=l148 lab=rl16}
C {lab_pin.sym} 1200 1910 0 0 {name=l149 lab=rl17}
C {lab_pin.sym} 1180 1880 0 0 {name=l150 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 1980 0 0 {name=RL18 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1950 0 0 {name=l151 lab=rl17}
C {lab_pin.sym} 1200 2010 0 0 {name=l152 lab=rl18}
C {lab_pin.sym} 1180 1980 0 0 {name=l153 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 2080 0 0 {name=RL19 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2050 0 0 {name=l154 lab=rl18}
C {lab_pin.sym} 1200 2110 0 0 {name=l155 lab=rl19}
C {lab_pin.sym} 1180 2080 0 0 {name=l156 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 2180 0 0 {name=RL20 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2150 0 0 {name=l157 lab=rl19}
C {lab_pin.sym} 1200 2210 0 0 {name=l158 lab=rl20}
C {lab_pin.sym} 1180 2180 0 0 {name=l159 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 2280 0 0 {name=RL21 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2250 0 0 {name=l160 lab=rl20}
C {lab_pin.sym} 1200 2310 0 0 {name=l161 lab=rl21}
C {lab_pin.sym} 1180 2280 0 0 {name=l162 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 2380 0 0 {name=RL22 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2350 0 0 {name=l163 lab=rl21}
C {lab_pin.sym} 1200 2410 0 0 {name=l164 lab=rl22}
C {lab_pin.sym} 1180 2380 0 0 {name=l165 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 2480 0 0 {name=RL23 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2450 0 0 {name=l166 lab=rl22}
C {lab_pin.sym} 1200 2510 0 0 {name=l167 lab=rl23}
C {lab_pin.sym} 1180 2480 0 0 {name=l168 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 2580 0 0 {name=RL24 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2550 0 0 {name=l169 lab=rl23}
C {lab_pin.sym} 1200 2610 0 0 {name=l170 lab=rl24}
C {lab_pin.sym} 1180 2580 0 0 {name=l171 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 2680 0 0 {name=RL25 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2650 0 0 {name=l172 lab=rl24}
C {lab_pin.sym} 1200 2710 0 0 {name=l173 lab=rl25}
C {lab_pin.sym} 1180 2680 0 0 {name=l174 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 2780 0 0 {name=RL26 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2750 0 0 {name=l175 lab=rl25}
C {lab_pin.sym} 1200 2810 0 0 {name=l176 lab=rl26}
C {lab_pin.sym} 1180 2780 0 0 {name=l177 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 2880 0 0 {name=RL27 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2850 0 0 {name=l178 lab=rl26}
C {lab_pin.sym} 1200 2910 0 0 {name=l179 lab=rl27}
C {lab_pin.sym} 1180 2880 0 0 {name=l180 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 2980 0 0 {name=RL28 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2950 0 0 {name=l181 lab=rl27}
C {lab_pin.sym} 1200 3010 0 0 {name=l182 lab=rl28}
C {lab_pin.sym} 1180 2980 0 0 {name=l183 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 3080 0 0 {name=RL29 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3050 0 0 {name=l184 lab=rl28}
C {lab_pin.sym} 1200 3110 0 0 {name=l185 lab=rl29}
C {lab_pin.sym} 1180 3080 0 0 {name=l186 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 3180 0 0 {name=RL30 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3150 0 0 {name=l187 lab=rl29}
C {lab_pin.sym} 1200 3210 0 0 {name=l188 lab=rl30}
C {lab_pin.sym} 1180 3180 0 0 {name=l189 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 3280 0 0 {name=RL31 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3250 0 0 {name=l190 lab=rl30}
C {lab_pin.sym} 1200 3310 0 0 {name=l191 lab=rl31}
C {lab_pin.sym} 1180 3280 0 0 {name=l192 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 3380 0 0 {name=RL32 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3350 0 0 {name=l193 lab=rl31}
C {lab_pin.sym} 1200 3410 0 0 {name=l194 lab=rl32}
C {lab_pin.sym} 1180 3380 0 0 {name=l195 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 3480 0 0 {name=RL33 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3450 0 0 {name=l196 lab=rl32}
C {lab_pin.sym} 1200 3510 0 0 {name=l197 lab=rl33}
C {lab_pin.sym} 1180 3480 0 0 {name=l198 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 3580 0 0 {name=RL34 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3550 0 0 {name=l199 lab=rl33}
C {lab_pin.sym} 1200 3610 0 0 {name=l200 lab=rl34}
C {lab_pin.sym} 1180 3580 0 0 {name=l201 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 3680 0 0 {name=RL35 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3650 0 0 {name=l202 lab=rl34}
C {lab_pin.sym} 1200 3710 0 0 {name=l203 lab=rl35}
C {lab_pin.sym} 1180 3680 0 0 {name=l204 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 3780 0 0 {name=RL36 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3750 0 0 {name=l205 lab=rl35}
C {lab_pin.sym} 1200 3810 0 0 {name=l206 lab=rl36}
C {lab_pin.sym} 1180 3780 0 0 {name=l207 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 3880 0 0 {name=RL37 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3850 0 0 {name=l208 lab=rl36}
C {lab_pin.sym} 1200 3910 0 0 {name=l209 lab=rl37}
C {lab_pin.sym} 1180 3880 0 0 {name=l210 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 3980 0 0 {name=RL38 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3950 0 0 {name=l211 lab=rl37}
C {lab_pin.sym} 1200 4010 0 0 {name=l212 lab=rl38}
C {lab_pin.sym} 1180 3980 0 0 {name=l213 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 4080 0 0 {name=RL39 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 4050 0 0 {name=l214 lab=rl38}
C {lab_pin.sym} 1200 4110 0 0 {name=l215 lab=rl39}
C {lab_pin.sym} 1180 4080 0 0 {name=l216 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 4180 0 0 {name=RL40 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 4150 0 0 {name=l217 lab=rl39}
C {lab_pin.sym} 1200 4210 0 0 {name=l218 lab=rl40}
C {lab_pin.sym} 1180 4180 0 0 {name=l219 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 4280 0 0 {name=RL41 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 4250 0 0 {name=l1023 lab=rl40}
C {lab_pin.sym} 1200 4310 0 0 {name=l1024 lab=rl41}
C {lab_pin.sym} 1180 4280 0 0 {name=l1025 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 4380 0 0 {name=RL42 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 4350 0 0 {name=l1026 lab=rl41}
C {lab_pin.sym} 1200 4410 0 0 {name=l1027 lab=rl42}
C {lab_pin.sym} 1180 4380 0 0 {name=l1028 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 4480 0 0 {name=RL43 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 4450 0 0 {name=l1029 lab=rl42}
C {lab_pin.sym} 1200 4510 0 0 {name=l1030 lab=rl43}
C {lab_pin.sym} 1180 4480 0 0 {name=l1031 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 4580 0 0 {name=RL44 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 4550 0 0 {name=l1032 lab=rl43}
C {lab_pin.sym} 1200 4610 0 0 {name=l1033 lab=vss}
C {lab_pin.sym} 1180 4580 0 0 {name=l1034 lab=vss}

T {error amplifier} 1800 -440 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -340 0 0 {name=MP1 L=20 W=120 nf=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 -340 0 0 {name=l220 lab=na}
C {lab_pin.sym} 1820 -370 0 1 {name=l221 lab=tail}
C {lab_pin.sym} 1820 -310 0 1 {name=l222 lab=vm}
C {lab_pin.sym} 1820 -340 0 1 {name=l223 lab=vddh}
T {input pair near one Vbe, so PMOS; 2,400 um2 a device
for 1 mV of offset at 3 sigma; well on vddh lifts the
tail and leaves the loads their Vgs} 1860 -370 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -200 0 0 {name=MP2 L=20 W=120 nf=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 -200 0 0 {name=l224 lab=nb}
C {lab_pin.sym} 1820 -230 0 1 {name=l225 lab=tail}
C {lab_pin.sym} 1820 -170 0 1 {name=l226 lab=x}
C {lab_pin.sym} 1820 -200 0 1 {name=l227 lab=vddh}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -100 0 0 {name=MN1A L=20 W=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 -100 0 0 {name=l228 lab=vm}
C {lab_pin.sym} 1820 -130 0 1 {name=l229 lab=vm}
C {lab_pin.sym} 1820 -70 0 1 {name=l230 lab=m1a}
C {lab_pin.sym} 1820 -100 0 1 {name=l231 lab=vss}
T {long loads, four in series: 320 um2 a load and a low gm,
so they add about a tenth to the pair's offset; 4 um wide so
that vm stays clear of the pair's saturation limit, and x of
MPS's threshold, at fs, 85 C} 1860 -130 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 20 0 0 {name=MN1B L=20 W=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 20 0 0 {name=l232 lab=vm}
C {lab_pin.sym} 1820 -10 0 1 {name=l233 lab=m1a}
C {lab_pin.sym} 1820 50 0 1 {name=l234 lab=m1b}
C {lab_pin.sym} 1820 20 0 1 {name=l235 lab=vss}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 120 0 0 {name=MN1C L=20 W=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 120 0 0 {name=l236 lab=vm}
C {lab_pin.sym} 1820 90 0 1 {name=l237 lab=m1b}
C {lab_pin.sym} 1820 150 0 1 {name=l238 lab=m1c}
C {lab_pin.sym} 1820 120 0 1 {name=l239 lab=vss}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 220 0 0 {name=MN1D L=20 W=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 220 0 0 {name=l240 lab=vm}
C {lab_pin.sym} 1820 190 0 1 {name=l241 lab=m1c}
C {lab_pin.sym} 1820 250 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 1820 220 0 1 {name=l243 lab=vss}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 320 0 0 {name=MN2A L=20 W=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 320 0 0 {name=l244 lab=vm}
C {lab_pin.sym} 1820 290 0 1 {name=l245 lab=x}
C {lab_pin.sym} 1820 350 0 1 {name=l246 lab=m2a}
C {lab_pin.sym} 1820 320 0 1 {name=l247 lab=vss}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 420 0 0 {name=MN2B L=20 W=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 420 0 0 {name=l248 lab=vm}
C {lab_pin.sym} 1820 390 0 1 {name=l249 lab=m2a}
C {lab_pin.sym} 1820 450 0 1 {name=l250 lab=m2b}
C {lab_pin.sym} 1820 420 0 1 {name=l251 lab=vss}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 520 0 0 {name=MN2C L=20 W=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 520 0 0 {name=l252 lab=vm}
C {lab_pin.sym} 1820 490 0 1 {name=l253 lab=m2b}
C {lab_pin.sym} 1820 550 0 1 {name=l254 lab=m2c}
C {lab_pin.sym} 1820 520 0 1 {name=l255 lab=vss}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 620 0 0 {name=MN2D L=20 W=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 620 0 0 {name=l256 lab=vm}
C {lab_pin.sym} 1820 590 0 1 {name=l257 lab=m2c}
C {lab_pin.sym} 1820 650 0 1 {name=l258 lab=vss}
C {lab_pin.sym} 1820 620 0 1 {name=l259 lab=vss}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 720 0 0 {name=MPT L=4 W=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 720 0 0 {name=l260 lab=vg}
C {lab_pin.sym} 1820 690 0 1 {name=l261 lab=vddh}
C {lab_pin.sym} 1820 750 0 1 {name=l262 lab=tail}
C {lab_pin.sym} 1820 720 0 1 {name=l263 lab=vddh}
T {tail from the bandgap's own current, a seventh of MPP} 1860 690 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 820 0 0 {name=MN3 L=20 W=1.85 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 820 0 0 {name=l264 lab=x}
C {lab_pin.sym} 1820 790 0 1 {name=l265 lab=vg}
C {lab_pin.sym} 1820 850 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 1820 820 0 1 {name=l267 lab=vss}
T {about twice a load's W / L, so x sits near vm when balanced;
1.85 um rather than 2 um takes out 1.3 mV of systematic offset} 1860 790 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 920 0 0 {name=MPD L=4 W=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 920 0 0 {name=l268 lab=vg}
C {lab_pin.sym} 1820 890 0 1 {name=l269 lab=vddh}
C {lab_pin.sym} 1820 950 0 1 {name=l270 lab=vg}
C {lab_pin.sym} 1820 920 0 1 {name=l271 lab=vddh}
T {mirror master of MPP, the size of MPT} 1860 890 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1020 0 0 {name=MPP L=4 W=28 nf=7 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 1020 0 0 {name=l272 lab=vg}
C {lab_pin.sym} 1820 990 0 1 {name=l273 lab=vddh}
C {lab_pin.sym} 1820 1050 0 1 {name=l274 lab=vbg}
C {lab_pin.sym} 1820 1020 0 1 {name=l275 lab=vddh}
T {output source: about 12.5 uA into the scale resistors} 1860 990 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1120 0 0 {name=CF model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1090 0 0 {name=l276 lab=vbg}
C {lab_pin.sym} 1800 1150 0 0 {name=l277 lab=vss}
T {about 1 pF: 0.76 mV a fC of kickback from the clamp's gate} 1860 1090 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1220 0 0 {name=MCX L=20 W=80 nf=4 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 1220 0 0 {name=l278 lab=x}
C {lab_pin.sym} 1820 1190 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 1820 1250 0 1 {name=l280 lab=vss}
C {lab_pin.sym} 1820 1220 0 1 {name=l281 lab=vss}
T {about 4.8 pF on x: dominant pole; doubled with the 4 um loads,
whose gate area lowers the mirror pole, for 62 degrees or more
of phase margin at every corner} 1860 1190 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1320 0 0 {name=MPS L=4 W=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 1320 0 0 {name=l322 lab=na}
C {lab_pin.sym} 1820 1290 0 1 {name=l323 lab=x}
C {lab_pin.sym} 1820 1350 0 1 {name=l324 lab=vss}
C {lab_pin.sym} 1820 1320 0 1 {name=l325 lab=vddh}
T {x clamp, off in normal operation: above na by more than
a pair threshold, x would put the pair into triode, where the
tail's common-mode loop can hold a high state; this pulls x down} 1860 1290 0 0 0.2 0.2 {}

T {start-up} 2600 -440 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 -340 0 0 {name=MSC L=4 W=8 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2580 -340 0 0 {name=l282 lab=vg}
C {lab_pin.sym} 2620 -370 0 1 {name=l283 lab=vddh}
C {lab_pin.sym} 2620 -310 0 1 {name=l284 lab=sy}
C {lab_pin.sym} 2620 -340 0 1 {name=l285 lab=vddh}
T {copy of MPP: up to 4 uA against about 1.1 uA of sink} 2660 -370 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 -240 0 0 {name=MSSA L=20 W=0.42 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2580 -240 0 0 {name=l286 lab=en}
C {lab_pin.sym} 2620 -270 0 1 {name=l287 lab=sy}
C {lab_pin.sym} 2620 -210 0 1 {name=l288 lab=ss1}
C {lab_pin.sym} 2620 -240 0 1 {name=l289 lab=vss}
T {threshold sink, four in series: about 1.1 uA,
a quarter of what MSC can give} 2660 -270 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 -120 0 0 {name=MSSB L=20 W=0.42 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2580 -120 0 0 {name=l290 lab=en}
C {lab_pin.sym} 2620 -150 0 1 {name=l291 lab=ss1}
C {lab_pin.sym} 2620 -90 0 1 {name=l292 lab=ss2}
C {lab_pin.sym} 2620 -120 0 1 {name=l293 lab=vss}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 -20 0 0 {name=MSSC L=20 W=0.42 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2580 -20 0 0 {name=l294 lab=en}
C {lab_pin.sym} 2620 -50 0 1 {name=l295 lab=ss2}
C {lab_pin.sym} 2620 10 0 1 {name=l296 lab=ss3}
C {lab_pin.sym} 2620 -20 0 1 {name=l297 lab=vss}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 80 0 0 {name=MSSD L=20 W=0.42 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2580 80 0 0 {name=l298 lab=en}
C {lab_pin.sym} 2620 50 0 1 {name=l299 lab=ss3}
C {lab_pin.sym} 2620 110 0 1 {name=l300 lab=vbg}
C {lab_pin.sym} 2620 80 0 1 {name=l301 lab=vss}
T {the sink returns into vbg, so MPP gives up what it takes
and the start-up adds no supply current} 2660 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 200 0 0 {name=MSR L=0.5 W=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2580 200 0 0 {name=l302 lab=enb}
C {lab_pin.sym} 2620 170 0 1 {name=l303 lab=sy}
C {lab_pin.sym} 2620 230 0 1 {name=l304 lab=vss}
C {lab_pin.sym} 2620 200 0 1 {name=l305 lab=vss}
T {clears sy while off, so an enable starts a kick} 2660 170 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 300 0 0 {name=MSE L=0.5 W=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2580 300 0 0 {name=l306 lab=enb}
C {lab_pin.sym} 2620 270 0 1 {name=l307 lab=vddh}
C {lab_pin.sym} 2620 330 0 1 {name=l308 lab=sk}
C {lab_pin.sym} 2620 300 0 1 {name=l309 lab=vddh}
T {no kick while powered down} 2660 270 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 400 0 0 {name=MSK L=20 W=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2580 400 0 0 {name=l310 lab=sy}
C {lab_pin.sym} 2620 370 0 1 {name=l311 lab=sk}
C {lab_pin.sym} 2620 430 0 1 {name=l312 lab=x}
C {lab_pin.sym} 2620 400 0 1 {name=l313 lab=vddh}
T {kick into x while sy is low, so the amplifier's output
starts near its working level; narrow and long, so x
does not overshoot it} 2660 370 0 0 0.2 0.2 {}

T {power-down} 3200 -440 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 -340 0 0 {name=MKG L=0.5 W=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3180 -340 0 0 {name=l314 lab=en}
C {lab_pin.sym} 3220 -370 0 1 {name=l315 lab=vddh}
C {lab_pin.sym} 3220 -310 0 1 {name=l316 lab=vg}
C {lab_pin.sym} 3220 -340 0 1 {name=l317 lab=vddh}
T {vg at vddh turns every copy off} 3260 -370 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 -240 0 0 {name=MKX L=0.5 W=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3180 -240 0 0 {name=l318 lab=enb}
C {lab_pin.sym} 3220 -270 0 1 {name=l319 lab=x}
C {lab_pin.sym} 3220 -210 0 1 {name=l320 lab=vss}
C {lab_pin.sym} 3220 -240 0 1 {name=l321 lab=vss}
T {x low keeps MN3 off} 3260 -270 0 0 0.2 0.2 {}

