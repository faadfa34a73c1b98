* two stages, nf 1 and 2, in the form that signoff extract writes, with round values for the fit
.subckt driver in out vdd vss
X0 n1__d0 in__g0 vss__s0 vss__b0 sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=1.58 as=0.29 ps=1.58 w=1 l=0.5
X1 n1__d1 in__g1 vdd__s1 vdd__b1 sky130_fd_pr__pfet_g5v0d10v5 ad=0.725 pd=3.08 as=0.725 ps=3.08 w=2.5 l=0.5
X2 out__d2 n1__g2 vss__s2 vss__b2 sky130_fd_pr__nfet_g5v0d10v5 ad=0.21 pd=1.64 as=0.435 ps=3.58 w=1.5 l=0.5
X3 vss__s3 n1__g3 out__d3 vss__b3 sky130_fd_pr__nfet_g5v0d10v5 ad=0.435 pd=3.58 as=0.21 ps=1.64 w=1.5 l=0.5
X4 out__d4 n1__g4 vdd__s4 vdd__b4 sky130_fd_pr__pfet_g5v0d10v5 ad=0.49 pd=3.78 as=1.015 ps=7.58
+ w=3.5 l=0.5
X5 out__d5 n1__g5 vdd__s5 vdd__b5 sky130_fd_pr__pfet_g5v0d10v5 ad=0.49 pd=3.78 as=1.015 ps=7.58 w=3.5 l=0.5
* input: 15 ohm to the first stage's gates
R0 in in__g0 30
R1 in in__g1 30
* n1: a star of 80 and 100 ohm from the drains, and 10 ohm on to the next gates
R2 n1__d0 n1__hub 80
R3 n1__d1 n1__hub 100
R4 n1__hub n1__g2 40
R5 n1__hub n1__g3 40
R6 n1__hub n1__g4 40
R7 n1__hub n1__g5 40
* out: 61 ohm from the NMOS drains, 70 ohm from the PMOS drains
R8 out__d2 out__bus 120
R9 out__d3 out__bus 120
R10 out__bus out 1
R11 out__d4 out 140
R12 out__d5 out 140
* supplies: 80 and 30 ohm to the NMOS sources, 95 and 35 ohm to the PMOS sources
R13 vss__s0 vss 80
R14 vss__s2 vss__rail 56
R15 vss__s3 vss__rail 56
R16 vss__rail vss 2
R17 vdd__s1 vdd 95
R18 vdd__s4 vdd 70
R19 vdd__s5 vdd 70
R20 vss__b0 vss 500
R21 vss__b2 vss 500
R22 vss__b3 vss 500
R23 vdd__b1 vdd 500
R24 vdd__b4 vdd 500
R25 vdd__b5 vdd 500
* wiring, in pieces
C0 in__g0 vss 1.0f
C1 in vdd 1e-15
C2 n1__hub vdd 2.0f
C3 n1__d0 vss__rail 1.5f
C4 out vss 3.0f $ **FLOATING
C5 in__g1 n1__d1 0.5f
C6 n1__g2 out__bus 0.4f
C7 n1__hub out 0.5f
C8 in out__bus 0.1f
C9 vdd vss 5f
C10 n1__hub n1__g2 0.3f
.ends driver
