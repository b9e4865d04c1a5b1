* model_core.spice   core with split fingers, as an extraction writes it
.subckt hacor_fb out fb vss
X0 out fb sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends
.subckt hacor_core inp inm out vbp vbpc vbn vbnc en enb iq100 vddh vss
X1 tail inp f1 vddh sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=2
X2 f2 inm tail vddh sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=2
X3 f1 inp tail vddh sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=2
X4 out o1 vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X5 f1 out sky130_fd_pr__cap_mim_m3_1 l=55 w=55
X6 vss o1 out vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X7 vddh vbp out vddh sky130_fd_pr__pfet_g5v0d10v5 ad=0.174 pd=1.49 as=0.174 ps=1.49 w=1.2 l=1
X8 out vbp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 ad=0.174 pd=1.49 as=0.174 ps=1.49 w=1.2 l=1
X9 out qg qg vddh sky130_fd_pr__pfet_g5v0d10v5 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=1
X10 vddh vbp q1 vddh sky130_fd_pr__pfet_g5v0d10v5 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=1
XM11 vss enb f1 vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
X12 tail inm f2 vddh sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=2
Cw0 f1 out 1.2e-15
.ends
