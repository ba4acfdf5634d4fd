* ring, extracted by Magic (test case: fingers in both orientations)
.subckt ring vreg vss ph0 ph3 band0
X0 ph0 ph3 vreg vreg sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=3 ps=20.6 w=10 l=0.15
X1 vreg ph3 ph0 vreg sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.15
X2 ph0 ph3 vreg vreg sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.15
X3 vreg ph3 ph0 vreg sky130_fd_pr__pfet_01v8 ad=3 pd=20.6 as=1.45 ps=10.29 w=10 l=0.15
X4 ph0 ph0b0 sky130_fd_pr__cap_mim_m3_1 l=2.15 w=2.15
X5 ph0 ph0b0 sky130_fd_pr__cap_mim_m3_1 l=2.15 w=2.15
X6 ph0b0 band0 vss vss sky130_fd_pr__nfet_01v8 ad=0.1015 pd=0.99 as=0.1015 ps=0.99 w=0.7 l=0.15
X7 ph0 ph3 vreg vreg sky130_fd_pr__pfet_01v8 ad=2.4 pd=16.6 as=2.4 ps=16.6 w=8 l=0.15
C0 ph0 vss 10f
.ends ring
