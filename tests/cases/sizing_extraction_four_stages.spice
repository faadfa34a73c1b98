* four stages of nf_n/nf_p 1/2, 2/1, 1/1 and 2/3, in the form that signoff extract writes, with round values for the fit
.subckt driver in out vdd vss
X0 n1__d0 in__g0 vss__s0 vss__b0 sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=1.58 as=0.29 ps=1.58 w=1 l=0.5
X1 n1__d1 in__g1 vdd__s1 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.725 pd=3.08 as=0.725 ps=3.08 w=2.5 l=0.5
X2 n1__d2 in__g2 vdd__s2 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.725 pd=3.08 as=0.725 ps=3.08 w=2.5 l=0.5
X3 n2__d34 n1__g3 vss__s3 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.21 pd=1.64 as=0.435 ps=3.58 w=1.5 l=0.5
X4 vss__s4 n1__g4 n2__d34 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.435 pd=3.58 as=0.21 ps=1.64
+ w=1.5 l=0.5
X5 n2__d5 n1__g5 vdd__s5 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.015 pd=7.58 as=1.015 ps=7.58 w=3.5 l=0.5
X6 n3__d6 n2__g6 vss__s6 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=1.58 as=0.29 ps=1.58 w=1 l=0.5
X7 n3__d7 n2__g7 vdd__s7 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=2.58 as=0.58 ps=2.58 w=2 l=0.5
X8 out__d8 n3__g8 vss__s8 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.21 pd=1.64 as=0.435 ps=3.58 w=1.5 l=0.5
X9 vss__s9 n3__g9 out__d9 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.435 pd=3.58 as=0.21 ps=1.64 w=1.5 l=0.5
X10 out__d10 n3__g10 vdd__s10 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.42 pd=3.28 as=0.87 ps=6.58 w=3 l=0.5
X11 out__d11 n3__g11 vdd__s11 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.42 pd=3.28 as=0.42 ps=3.28 w=3 l=0.5
X12 out__d12 n3__g12 vdd__s12 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.42 pd=3.28 as=0.87 ps=6.58 w=3 l=0.5
* in: 16 ohm to the NMOS gate, 10 to the PMOS gates
R0 in in__g0 16
R1 in in__g1 20
R2 in in__g2 20
* n1: a star of 80 and 95 ohm from the drains, 10 and 16 ohm on to the next gates
R3 n1__d0 n1__hub 80
R4 n1__d1 n1__hub 190
R5 n1__d2 n1__hub 190
R6 n1__hub n1__g3 20
R7 n1__hub n1__g4 20
R8 n1__hub n1__g5 16
* n2: 60 and 70 ohm from the drains to the port node, 4 ohm on to a spine, and 12 ohm from there to each gate
R9 n2__d34 n2 60
R10 n2__d5 n2 70
R11 n2 n2__spine 4
R12 n2__spine n2__g6 12
R13 n2__spine n2__g7 12
* n3: a star of 75 and 110 ohm from the drains, 10 and 8 ohm on to the next gates
R14 n3__d6 n3__hub 75
R15 n3__d7 n3__hub 110
R16 n3__hub n3__g8 20
R17 n3__hub n3__g9 20
R18 n3__hub n3__g10 24
R19 n3__hub n3__g11 24
R20 n3__hub n3__g12 24
* out: 61 ohm from the NMOS drains, 50 ohm from the PMOS drains
R21 out__d8 out__bus 120
R22 out__d9 out__bus 120
R23 out__bus out 1
R24 out__d10 out 150
R25 out__d11 out 150
R26 out__d12 out 150
* supplies: 80, 32, 70 and 30 ohm to the NMOS sources, 50, 65, 105 and 45 ohm to the PMOS sources
R27 vss__s0 vss 80
R28 vss__s3 vss__rail 60
R29 vss__s4 vss__rail 60
R30 vss__rail vss 2
R31 vss__s6 vss 70
R32 vss__s8 vss 60
R33 vss__s9 vss 60
R34 vss__b0 vss 500
R35 vdd__s1 vdd 100
R36 vdd__s2 vdd 100
R37 vdd__s5 vdd 65
R38 vdd__s7 vdd 105
R39 vdd__s10 vdd 135
R40 vdd__s11 vdd 135
R41 vdd__s12 vdd 135
* wiring to the rails, in pieces: in 2.1, n1 3.3, n2 2.6, n3 3.5, out 2.6 fF
C0 in__g0 vss 1.0f
C1 in vdd 1e-15
C2 in n2__spine 0.1f
C3 n1__hub vdd 2.0f
C4 n1__d0 vss__rail 1.2f
C5 n1__hub n3__hub 0.1f
C6 n2 vss 2.5f $ **FLOATING
C7 n3__hub vss 3.0f
C8 n3__g8 vdd 0.4f
C9 out vss 2.6f
* each stage's input to its output: 0.6, 0.65, 0.45 and 0.95 fF
C10 in__g1 n1__d1 0.5f
C11 n1__hub in 0.1f
C12 n1__g3 n2__d34 0.65f
C13 n3__d7 n2 0.45f
C14 n3__hub out__bus 0.95f
* none of these count
C15 vdd vss 5f
C16 n1__hub n1__g5 0.3f
.ends driver
