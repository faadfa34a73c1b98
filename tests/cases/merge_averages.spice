* three parallel devices with unequal junctions, between other elements
.subckt cell a b c d
C0 a d 1.5f
X0 a b c d sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=4 as=30.9 ps=232.36 w=5 l=1
R0 a b 10
X1 a b c d sky130_fd_pr__nfet_g5v0d10v5 ad=0.9 pd=5 as=0 ps=0 w=5 l=1
* a comment between them
X2 a b c d sky130_fd_pr__nfet_g5v0d10v5 ad=1.5 pd=9 as=0 ps=0
+ w=5 l=1
C1 b d 2.5f
.ends cell
