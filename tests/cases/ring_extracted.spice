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
Cb00 ph0b0 vss 1e-15
Cb01 ph0b1 vss 2e-15
Cb02 ph0b2 vss 3e-15
Cb03 ph0b3 vss 4e-15
Cb04 ph0b4 vss 5e-15
Cb10 ph1b0 vss 1e-15
Cb11 ph1b1 vss 2e-15
Cb12 ph1b2 vss 3e-15
Cb13 ph1b3 vss 4e-15
Cb14 ph1b4 vss 5e-15
Cb20 ph2b0 vss 1e-15
Cb21 ph2b1 vss 2e-15
Cb22 ph2b2 vss 3e-15
Cb23 ph2b3 vss 4e-15
Cb24 ph2b4 vss 5e-15
Cb30 ph3b0 vss 1e-15
Cb31 ph3b1 vss 2e-15
Cb32 ph3b2 vss 3e-15
Cb33 ph3b3 vss 4e-15
Cb34 ph3b4 vss 5e-15
Cb40 ph4b0 vss 1e-15
Cb41 ph4b1 vss 2e-15
Cb42 ph4b2 vss 3e-15
Cb43 ph4b3 vss 4e-15
Cb44 ph4b4 vss 5e-15
Cb50 ph5b0 vss 1e-15
Cb51 ph5b1 vss 2e-15
Cb52 ph5b2 vss 3e-15
Cb53 ph5b3 vss 4e-15
Cb54 ph5b4 vss 5e-15
Cb60 ph6b0 vss 1e-15
Cb61 ph6b1 vss 2e-15
Cb62 ph6b2 vss 3e-15
Cb63 ph6b3 vss 4e-15
Cb64 ph6b4 vss 5e-15
Cb70 ph7b0 vss 1e-15
Cb71 ph7b1 vss 2e-15
Cb72 ph7b2 vss 3e-15
Cb73 ph7b3 vss 4e-15
Cb74 ph7b4 vss 5e-15
.ends ring

.subckt other ph0 vss
C0 ph0 vss 100f
.ends other
