* drain and source exchanged, the junctions with them
.subckt cell a b c d
X0 a b c d sky130_fd_pr__nfet_g5v0d10v5 ad=1.2 pd=6 as=0.4 ps=3 w=5 l=1
X1 c b a d sky130_fd_pr__nfet_g5v0d10v5 ad=0.5 pd=3.5 as=1.0 ps=5 w=5 l=1
.ends cell
