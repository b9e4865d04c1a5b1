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
T {unit emitter, centre of the 3 x 3 array} 60 -370 0 0 0.2 0.2 {}

C {sky130_fd_pr/pnp_05v5.sym} 0 -240 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l4 lab=ne}
C {lab_pin.sym} -20 -240 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 20 -210 0 1 {name=l6 lab=vss}
T {one of the eight} 60 -270 0 0 0.2 0.2 {}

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
T {R2 of the unit branch: eight units of about 5.7 kOhm} 660 -370 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 600 -240 0 0 {name=RA2 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -270 0 0 {name=l31 lab=ra1}
C {lab_pin.sym} 600 -210 0 0 {name=l32 lab=ra2}
C {lab_pin.sym} 580 -240 0 0 {name=l33 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 -140 0 0 {name=RA3 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -170 0 0 {name=l34 lab=ra2}
C {lab_pin.sym} 600 -110 0 0 {name=l35 lab=ra3}
C {lab_pin.sym} 580 -140 0 0 {name=l36 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 -40 0 0 {name=RA4 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -70 0 0 {name=l37 lab=ra3}
C {lab_pin.sym} 600 -10 0 0 {name=l38 lab=ra4}
C {lab_pin.sym} 580 -40 0 0 {name=l39 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 60 0 0 {name=RA5 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 30 0 0 {name=l40 lab=ra4}
C {lab_pin.sym} 600 90 0 0 {name=l41 lab=ra5}
C {lab_pin.sym} 580 60 0 0 {name=l42 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 160 0 0 {name=RA6 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 130 0 0 {name=l43 lab=ra5}
C {lab_pin.sym} 600 190 0 0 {name=l44 lab=ra6}
C {lab_pin.sym} 580 160 0 0 {name=l45 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 260 0 0 {name=RA7 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 230 0 0 {name=l46 lab=ra6}
C {lab_pin.sym} 600 290 0 0 {name=l47 lab=ra7}
C {lab_pin.sym} 580 260 0 0 {name=l48 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 360 0 0 {name=RA8 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 330 0 0 {name=l49 lab=ra7}
C {lab_pin.sym} 600 390 0 0 {name=l50 lab=na}
C {lab_pin.sym} 580 360 0 0 {name=l51 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 460 0 0 {name=RB1 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 430 0 0 {name=l52 lab=vc}
C {lab_pin.sym} 600 490 0 0 {name=l53 lab=rb1}
C {lab_pin.sym} 580 460 0 0 {name=l54 lab=vss}
T {R2 of the eight-emitter branch, the same eight units} 660 430 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 600 560 0 0 {name=RB2 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 530 0 0 {name=l55 lab=rb1}
C {lab_pin.sym} 600 590 0 0 {name=l56 lab=rb2}
C {lab_pin.sym} 580 560 0 0 {name=l57 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 660 0 0 {name=RB3 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 630 0 0 {name=l58 lab=rb2}
C {lab_pin.sym} 600 690 0 0 {name=l59 lab=rb3}
C {lab_pin.sym} 580 660 0 0 {name=l60 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 760 0 0 {name=RB4 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 730 0 0 {name=l61 lab=rb3}
C {lab_pin.sym} 600 790 0 0 {name=l62 lab=rb4}
C {lab_pin.sym} 580 760 0 0 {name=l63 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 860 0 0 {name=RB5 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 830 0 0 {name=l64 lab=rb4}
C {lab_pin.sym} 600 890 0 0 {name=l65 lab=rb5}
C {lab_pin.sym} 580 860 0 0 {name=l66 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 960 0 0 {name=RB6 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 930 0 0 {name=l67 lab=rb5}
C {lab_pin.sym} 600 990 0 0 {name=l68 lab=rb6}
C {lab_pin.sym} 580 960 0 0 {name=l69 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 1060 0 0 {name=RB7 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1030 0 0 {name=l70 lab=rb6}
C {lab_pin.sym} 600 1090 0 0 {name=l71 lab=rb7}
C {lab_pin.sym} 580 1060 0 0 {name=l72 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 1160 0 0 {name=RB8 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1130 0 0 {name=l73 lab=rb7}
C {lab_pin.sym} 600 1190 0 0 {name=l74 lab=nb}
C {lab_pin.sym} 580 1160 0 0 {name=l75 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 600 1260 0 0 {name=RD1 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1230 0 0 {name=l76 lab=nb}
C {lab_pin.sym} 600 1290 0 0 {name=l77 lab=rd1}
C {lab_pin.sym} 580 1260 0 0 {name=l78 lab=vss}
T {R1: two units set dVbe / R1, about 4.8 uA a branch} 660 1230 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 600 1360 0 0 {name=RD2 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1330 0 0 {name=l79 lab=rd1}
C {lab_pin.sym} 600 1390 0 0 {name=l80 lab=ne}
C {lab_pin.sym} 580 1360 0 0 {name=l81 lab=vss}

T {output scale} 1200 -440 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -340 0 0 {name=RU1 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -370 0 0 {name=l82 lab=vbg}
C {lab_pin.sym} 1200 -310 0 0 {name=l83 lab=ru1}
C {lab_pin.sym} 1180 -340 0 0 {name=l84 lab=vss}
T {upper scale resistor, six units} 1260 -370 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1200 -240 0 0 {name=RU2 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -270 0 0 {name=l85 lab=ru1}
C {lab_pin.sym} 1200 -210 0 0 {name=l86 lab=ru2}
C {lab_pin.sym} 1180 -240 0 0 {name=l87 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 -140 0 0 {name=RU3 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -170 0 0 {name=l88 lab=ru2}
C {lab_pin.sym} 1200 -110 0 0 {name=l89 lab=ru3}
C {lab_pin.sym} 1180 -140 0 0 {name=l90 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 -40 0 0 {name=RU4 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -70 0 0 {name=l91 lab=ru3}
C {lab_pin.sym} 1200 -10 0 0 {name=l92 lab=ru4}
C {lab_pin.sym} 1180 -40 0 0 {name=l93 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 60 0 0 {name=RU5 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 30 0 0 {name=l94 lab=ru4}
C {lab_pin.sym} 1200 90 0 0 {name=l95 lab=ru5}
C {lab_pin.sym} 1180 60 0 0 {name=l96 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 160 0 0 {name=RU6 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 130 0 0 {name=l97 lab=ru5}
C {lab_pin.sym} 1200 190 0 0 {name=l98 lab=vc}
C {lab_pin.sym} 1180 160 0 0 {name=l99 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 260 0 0 {name=RL1 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 230 0 0 {name=l100 lab=vc}
C {lab_pin.sym} 1200 290 0 0 {name=l101 lab=rl1}
C {lab_pin.sym} 1180 260 0 0 {name=l102 lab=vss}
T {level resistor: 38 units; one unit more lowers vbg by about 4 mV} 1260 230 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1200 360 0 0 {name=RL2 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 330 0 0 {name=l103 lab=rl1}
C {lab_pin.sym} 1200 390 0 0 {name=l104 lab=rl2}
C {lab_pin.sym} 1180 360 0 0 {name=l105 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 460 0 0 {name=RL3 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 430 0 0 {name=l106 lab=rl2}
C {lab_pin.sym} 1200 490 0 0 {name=l107 lab=rl3}
C {lab_pin.sym} 1180 460 0 0 {name=l108 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 560 0 0 {name=RL4 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 530 0 0 {name=l109 lab=rl3}
C {lab_pin.sym} 1200 590 0 0 {name=l110 lab=rl4}
C {lab_pin.sym} 1180 560 0 0 {name=l111 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 660 0 0 {name=RL5 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 630 0 0 {name=l112 lab=rl4}
C {lab_pin.sym} 1200 690 0 0 {name=l113 lab=rl5}
C {lab_pin.sym} 1180 660 0 0 {name=l114 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 760 0 0 {name=RL6 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 730 0 0 {name=l115 lab=rl5}
C {lab_pin.sym} 1200 790 0 0 {name=l116 lab=rl6}
C {lab_pin.sym} 1180 760 0 0 {name=l117 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 860 0 0 {name=RL7 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 830 0 0 {name=l118 lab=rl6}
C {lab_pin.sym} 1200 890 0 0 {name=l119 lab=rl7}
C {lab_pin.sym} 1180 860 0 0 {name=l120 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 960 0 0 {name=RL8 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 930 0 0 {name=l121 lab=rl7}
C {lab_pin.sym} 1200 990 0 0 {name=l122 lab=rl8}
C {lab_pin.sym} 1180 960 0 0 {name=l123 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 1060 0 0 {name=RL9 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1030 0 0 {name=l124 lab=rl8}
C {lab_pin.sym} 1200 1090 0 0 {name=l125 lab=rl9}
C {lab_pin.sym} 1180 1060 0 0 {name=l126 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 1160 0 0 {name=RL10 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1130 0 0 {name=l127 lab=rl9}
C {lab_pin.sym} 1200 1190 0 0 {name=l128 lab=rl10}
C {lab_pin.sym} 1180 1160 0 0 {name=l129 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 1260 0 0 {name=RL11 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1230 0 0 {name=l130 lab=rl10}
C {lab_pin.sym} 1200 1290 0 0 {name=l131 lab=rl11}
C {lab_pin.sym} 1180 1260 0 0 {name=l132 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 1360 0 0 {name=RL12 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1330 0 0 {name=l133 lab=rl11}
C {lab_pin.sym} 1200 1390 0 0 {name=l134 lab=rl12}
C {lab_pin.sym} 1180 1360 0 0 {name=l135 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 1460 0 0 {name=RL13 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1430 0 0 {name=l136 lab=rl12}
C {lab_pin.sym} 1200 1490 0 0 {name=l137 lab=rl13}
C {lab_pin.sym} 1180 1460 0 0 {name=l138 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 1560 0 0 {name=RL14 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1530 0 0 {name=l139 lab=rl13}
C {lab_pin.sym} 1200 1590 0 0 {name=l140 lab=rl14}
C {lab_pin.sym} 1180 1560 0 0 {name=l141 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 1660 0 0 {name=RL15 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1630 0 0 {name=l142 lab=rl14}
C {lab_pin.sym} 1200 1690 0 0 {name=l143 lab=rl15}
C {lab_pin.sym} 1180 1660 0 0 {name=l144 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 1760 0 0 {name=RL16 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1730 0 0 {name=l145 lab=rl15}
C {lab_pin.sym} 1200 1790 0 0 {name=l146 lab=rl16}
C {lab_pin.sym} 1180 1760 0 0 {name=l147 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 1860 0 0 {name=RL17 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1830 0 0 {name=l148 lab=rl16}
C {lab_pin.sym} 1200 1890 0 0 {name=l149 lab=rl17}
C {lab_pin.sym} 1180 1860 0 0 {name=l150 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 1960 0 0 {name=RL18 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1930 0 0 {name=l151 lab=rl17}
C {lab_pin.sym} 1200 1990 0 0 {name=l152 lab=rl18}
C {lab_pin.sym} 1180 1960 0 0 {name=l153 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 2060 0 0 {name=RL19 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2030 0 0 {name=l154 lab=rl18}
C {lab_pin.sym} 1200 2090 0 0 {name=l155 lab=rl19}
C {lab_pin.sym} 1180 2060 0 0 {name=l156 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 2160 0 0 {name=RL20 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2130 0 0 {name=l157 lab=rl19}
C {lab_pin.sym} 1200 2190 0 0 {name=l158 lab=rl20}
C {lab_pin.sym} 1180 2160 0 0 {name=l159 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 2260 0 0 {name=RL21 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2230 0 0 {name=l160 lab=rl20}
C {lab_pin.sym} 1200 2290 0 0 {name=l161 lab=rl21}
C {lab_pin.sym} 1180 2260 0 0 {name=l162 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 2360 0 0 {name=RL22 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2330 0 0 {name=l163 lab=rl21}
C {lab_pin.sym} 1200 2390 0 0 {name=l164 lab=rl22}
C {lab_pin.sym} 1180 2360 0 0 {name=l165 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 2460 0 0 {name=RL23 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2430 0 0 {name=l166 lab=rl22}
C {lab_pin.sym} 1200 2490 0 0 {name=l167 lab=rl23}
C {lab_pin.sym} 1180 2460 0 0 {name=l168 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 2560 0 0 {name=RL24 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2530 0 0 {name=l169 lab=rl23}
C {lab_pin.sym} 1200 2590 0 0 {name=l170 lab=rl24}
C {lab_pin.sym} 1180 2560 0 0 {name=l171 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 2660 0 0 {name=RL25 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2630 0 0 {name=l172 lab=rl24}
C {lab_pin.sym} 1200 2690 0 0 {name=l173 lab=rl25}
C {lab_pin.sym} 1180 2660 0 0 {name=l174 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 2760 0 0 {name=RL26 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2730 0 0 {name=l175 lab=rl25}
C {lab_pin.sym} 1200 2790 0 0 {name=l176 lab=rl26}
C {lab_pin.sym} 1180 2760 0 0 {name=l177 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 2860 0 0 {name=RL27 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2830 0 0 {name=l178 lab=rl26}
C {lab_pin.sym} 1200 2890 0 0 {name=l179 lab=rl27}
C {lab_pin.sym} 1180 2860 0 0 {name=l180 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 2960 0 0 {name=RL28 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2930 0 0 {name=l181 lab=rl27}
C {lab_pin.sym} 1200 2990 0 0 {name=l182 lab=rl28}
C {lab_pin.sym} 1180 2960 0 0 {name=l183 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 3060 0 0 {name=RL29 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3030 0 0 {name=l184 lab=rl28}
C {lab_pin.sym} 1200 3090 0 0 {name=l185 lab=rl29}
C {lab_pin.sym} 1180 3060 0 0 {name=l186 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 3160 0 0 {name=RL30 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3130 0 0 {name=l187 lab=rl29}
C {lab_pin.sym} 1200 3190 0 0 {name=l188 lab=rl30}
C {lab_pin.sym} 1180 3160 0 0 {name=l189 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 3260 0 0 {name=RL31 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3230 0 0 {name=l190 lab=rl30}
C {lab_pin.sym} 1200 3290 0 0 {name=l191 lab=rl31}
C {lab_pin.sym} 1180 3260 0 0 {name=l192 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 3360 0 0 {name=RL32 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3330 0 0 {name=l193 lab=rl31}
C {lab_pin.sym} 1200 3390 0 0 {name=l194 lab=rl32}
C {lab_pin.sym} 1180 3360 0 0 {name=l195 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 3460 0 0 {name=RL33 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3430 0 0 {name=l196 lab=rl32}
C {lab_pin.sym} 1200 3490 0 0 {name=l197 lab=rl33}
C {lab_pin.sym} 1180 3460 0 0 {name=l198 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 3560 0 0 {name=RL34 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3530 0 0 {name=l199 lab=rl33}
C {lab_pin.sym} 1200 3590 0 0 {name=l200 lab=rl34}
C {lab_pin.sym} 1180 3560 0 0 {name=l201 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 3660 0 0 {name=RL35 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3630 0 0 {name=l202 lab=rl34}
C {lab_pin.sym} 1200 3690 0 0 {name=l203 lab=rl35}
C {lab_pin.sym} 1180 3660 0 0 {name=l204 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 3760 0 0 {name=RL36 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3730 0 0 {name=l205 lab=rl35}
C {lab_pin.sym} 1200 3790 0 0 {name=l206 lab=rl36}
C {lab_pin.sym} 1180 3760 0 0 {name=l207 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 3860 0 0 {name=RL37 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3830 0 0 {name=l208 lab=rl36}
C {lab_pin.sym} 1200 3890 0 0 {name=l209 lab=rl37}
C {lab_pin.sym} 1180 3860 0 0 {name=l210 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1200 3960 0 0 {name=RL38 W=1.41 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3930 0 0 {name=l211 lab=rl37}
C {lab_pin.sym} 1200 3990 0 0 {name=l212 lab=vss}
C {lab_pin.sym} 1180 3960 0 0 {name=l213 lab=vss}

T {error amplifier} 1800 -440 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -340 0 0 {name=MP1 L=20 W=120 nf=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 -340 0 0 {name=l214 lab=na}
C {lab_pin.sym} 1820 -370 0 1 {name=l215 lab=tail}
C {lab_pin.sym} 1820 -310 0 1 {name=l216 lab=vm}
C {lab_pin.sym} 1820 -340 0 1 {name=l217 lab=vddh}
T {input pair near one Vbe, so PMOS; 2,400 um2 a device
for 1 mV of offset at 3 sigma; well on vddh lifts the
tail and leaves the loads their Vgs} 1860 -370 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -200 0 0 {name=MP2 L=20 W=120 nf=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 -200 0 0 {name=l218 lab=nb}
C {lab_pin.sym} 1820 -230 0 1 {name=l219 lab=tail}
C {lab_pin.sym} 1820 -170 0 1 {name=l220 lab=x}
C {lab_pin.sym} 1820 -200 0 1 {name=l221 lab=vddh}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -100 0 0 {name=MN1 L=20 W=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 -100 0 0 {name=l222 lab=vm}
C {lab_pin.sym} 1820 -130 0 1 {name=l223 lab=vm}
C {lab_pin.sym} 1820 -70 0 1 {name=l224 lab=vss}
C {lab_pin.sym} 1820 -100 0 1 {name=l225 lab=vss}
T {long loads: Vov about 0.6 V, gm a tenth of the pair's} 1860 -130 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 0 0 0 {name=MN2 L=20 W=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l226 lab=vm}
C {lab_pin.sym} 1820 -30 0 1 {name=l227 lab=x}
C {lab_pin.sym} 1820 30 0 1 {name=l228 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l229 lab=vss}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 100 0 0 {name=MPT L=4 W=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 100 0 0 {name=l230 lab=vg}
C {lab_pin.sym} 1820 70 0 1 {name=l231 lab=vddh}
C {lab_pin.sym} 1820 130 0 1 {name=l232 lab=tail}
C {lab_pin.sym} 1820 100 0 1 {name=l233 lab=vddh}
T {tail from the bandgap's own current, a seventh of MPP} 1860 70 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 200 0 0 {name=MN3 L=20 W=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l234 lab=x}
C {lab_pin.sym} 1820 170 0 1 {name=l235 lab=vg}
C {lab_pin.sym} 1820 230 0 1 {name=l236 lab=vss}
C {lab_pin.sym} 1820 200 0 1 {name=l237 lab=vss}
T {twice MN2, so x sits at vm when balanced} 1860 170 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 300 0 0 {name=MPD L=4 W=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 300 0 0 {name=l238 lab=vg}
C {lab_pin.sym} 1820 270 0 1 {name=l239 lab=vddh}
C {lab_pin.sym} 1820 330 0 1 {name=l240 lab=vg}
C {lab_pin.sym} 1820 300 0 1 {name=l241 lab=vddh}
T {mirror master of MPP} 1860 270 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 400 0 0 {name=MPP L=4 W=28 nf=7 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 400 0 0 {name=l242 lab=vg}
C {lab_pin.sym} 1820 370 0 1 {name=l243 lab=vddh}
C {lab_pin.sym} 1820 430 0 1 {name=l244 lab=vbg}
C {lab_pin.sym} 1820 400 0 1 {name=l245 lab=vddh}
T {output source: about 13 uA into the scale resistors} 1860 370 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 500 0 0 {name=CF model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 470 0 0 {name=l246 lab=vbg}
C {lab_pin.sym} 1800 530 0 0 {name=l247 lab=vss}
T {about 1 pF: the clamp gate's kickback moves vbg a few mV} 1860 470 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 600 0 0 {name=MCX L=20 W=40 nf=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 600 0 0 {name=l248 lab=x}
C {lab_pin.sym} 1820 570 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 1820 630 0 1 {name=l250 lab=vss}
C {lab_pin.sym} 1820 600 0 1 {name=l251 lab=vss}
T {dominant pole on x} 1860 570 0 0 0.2 0.2 {}

T {start-up} 2600 -440 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 -340 0 0 {name=MSC L=4 W=8 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2580 -340 0 0 {name=l252 lab=vg}
C {lab_pin.sym} 2620 -370 0 1 {name=l253 lab=vddh}
C {lab_pin.sym} 2620 -310 0 1 {name=l254 lab=sy}
C {lab_pin.sym} 2620 -340 0 1 {name=l255 lab=vddh}
T {copy of MPP: up to 4 uA against about 1.1 uA of sink} 2660 -370 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 -240 0 0 {name=MSSA L=20 W=0.42 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2580 -240 0 0 {name=l256 lab=en}
C {lab_pin.sym} 2620 -270 0 1 {name=l257 lab=sy}
C {lab_pin.sym} 2620 -210 0 1 {name=l258 lab=ss1}
C {lab_pin.sym} 2620 -240 0 1 {name=l259 lab=vss}
T {threshold sink, four in series} 2660 -270 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 -140 0 0 {name=MSSB L=20 W=0.42 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2580 -140 0 0 {name=l260 lab=en}
C {lab_pin.sym} 2620 -170 0 1 {name=l261 lab=ss1}
C {lab_pin.sym} 2620 -110 0 1 {name=l262 lab=ss2}
C {lab_pin.sym} 2620 -140 0 1 {name=l263 lab=vss}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 -40 0 0 {name=MSSC L=20 W=0.42 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2580 -40 0 0 {name=l264 lab=en}
C {lab_pin.sym} 2620 -70 0 1 {name=l265 lab=ss2}
C {lab_pin.sym} 2620 -10 0 1 {name=l266 lab=ss3}
C {lab_pin.sym} 2620 -40 0 1 {name=l267 lab=vss}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 60 0 0 {name=MSSD L=20 W=0.42 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2580 60 0 0 {name=l268 lab=en}
C {lab_pin.sym} 2620 30 0 1 {name=l269 lab=ss3}
C {lab_pin.sym} 2620 90 0 1 {name=l270 lab=vbg}
C {lab_pin.sym} 2620 60 0 1 {name=l271 lab=vss}
T {the sink returns into vbg, so MPP gives up what it takes
and the start-up adds no supply current} 2660 30 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 180 0 0 {name=MSR L=0.5 W=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2580 180 0 0 {name=l272 lab=enb}
C {lab_pin.sym} 2620 150 0 1 {name=l273 lab=sy}
C {lab_pin.sym} 2620 210 0 1 {name=l274 lab=vss}
C {lab_pin.sym} 2620 180 0 1 {name=l275 lab=vss}
T {clears sy while off, so an enable starts a kick} 2660 150 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 280 0 0 {name=MSE L=0.5 W=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2580 280 0 0 {name=l276 lab=enb}
C {lab_pin.sym} 2620 250 0 1 {name=l277 lab=vddh}
C {lab_pin.sym} 2620 310 0 1 {name=l278 lab=sk}
C {lab_pin.sym} 2620 280 0 1 {name=l279 lab=vddh}
T {no kick while powered down} 2660 250 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 380 0 0 {name=MSK L=20 W=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2580 380 0 0 {name=l280 lab=sy}
C {lab_pin.sym} 2620 350 0 1 {name=l281 lab=sk}
C {lab_pin.sym} 2620 410 0 1 {name=l282 lab=x}
C {lab_pin.sym} 2620 380 0 1 {name=l283 lab=vddh}
T {kick: a few uA into x while sy is low, so the
amplifier's output starts near its working level} 2660 350 0 0 0.2 0.2 {}

T {power-down} 3200 -440 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 -340 0 0 {name=MKG L=0.5 W=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3180 -340 0 0 {name=l284 lab=en}
C {lab_pin.sym} 3220 -370 0 1 {name=l285 lab=vddh}
C {lab_pin.sym} 3220 -310 0 1 {name=l286 lab=vg}
C {lab_pin.sym} 3220 -340 0 1 {name=l287 lab=vddh}
T {vg at vddh turns every copy off} 3260 -370 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 -240 0 0 {name=MKX L=0.5 W=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3180 -240 0 0 {name=l288 lab=enb}
C {lab_pin.sym} 3220 -270 0 1 {name=l289 lab=x}
C {lab_pin.sym} 3220 -210 0 1 {name=l290 lab=vss}
C {lab_pin.sym} 3220 -240 0 1 {name=l291 lab=vss}

