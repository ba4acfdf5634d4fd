* ring, extracted by Magic (test case: wiring capacitance known by hand)
.subckt ring vreg vss start band0 band1 band2 band3 band4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
X0 ph0 ph3 vreg vreg sky130_fd_pr__pfet_01v8 w=10 l=0.15
X1 ph0 ph0b4 sky130_fd_pr__cap_mim_m3_1 l=2.15 w=2.15
C0 ph0 vss 10f
C1 vss ph1 11e-15
C2 ph2 vss 12e-15
C3 ph3 vreg 13e-15
C4 ph4 vss 14e-15
C5 ph5 vss 15e-15
C6 ph6 vss 16e-15
C7 ph7 vss 17e-15
C8 ph0 ph1 2e-15
C9 ph0b4 ph0 3e-15
C10 ph1b4 ph0 1e-15
C11 band0 ph5 0.5e-15
C12 ph6 ph6b0 4e-15
.ends ring

.subckt other ph0 vss
C0 ph0 vss 100f
.ends other
