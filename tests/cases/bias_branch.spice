* bias_branch.spice   reference branch split into fingers as an extraction writes it
.subckt hacor_bias vddh vss en enb vbp vbpc vbn vbnc iref10
X0 p2m pref vddh vddh sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
X1 pref pref p2m vddh sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
X2 p2m pref pref vddh sky130_fd_pr__pfet_g5v0d10v5
+ ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
X3 nref pref p1m vddh sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
X4 rc pref r1m vddh sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
X5 pref en vddh vddh sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X6 pref su sst vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X7 pref pref p2m vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
X8 pref pref p2m vddh sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
Cw0 pref vss 1f
.ends
.subckt hacor_bias vddh vss en enb vbp vbpc vbn vbnc iref10
X9 pref pref p2m vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
.ends
