* an inverter whose nfet is drawn as two parallel fingers
.subckt inv in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.7 pd=5.28 as=1.4 ps=10.56 w=5 l=0.5
X1 vss in out vss sky130_fd_pr__nfet_g5v0d10v5 ad=0 pd=0 as=0.7 ps=5.28 w=5 l=0.5
X2 out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
.ends inv
