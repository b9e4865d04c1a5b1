* core_source.spice   output source as drawn and as in the schematic
.subckt hacor_core inp inm out vbp vbpc vbn vbnc en enb iq100 vddh vss
X1 vddh vbp q1 vddh sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=1
X3 out vbp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=1
X5 vddh vbp out vddh sky130_fd_pr__pfet_g5v0d10v5
+ w=1.2 l=1
X7 out vbp vddh vddh sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1
X9 out vbpc vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=1
Cw0 out vss 1f
.ends
.subckt hacor_bias vddh vss en enb vbp vbpc vbn vbnc iref10
X4 out vbp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=1
.ends
