ring alone at band 0 and the window top, extracted, buffer inputs loaded
* ------------------------------------------------------------------------------
* ring_top.sp    drawn ring's highest frequency at the window top
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
vdd    vdd    0  {vdd}
vreg   vreg   0  {vtop}
vstart start  0  pwl(0 {vdd} 1n {vdd} 1.05n 0)
vb0    band0  0  0
vb1    band1  0  0
vb2    band2  0  0
vb3    band3  0  0
vb4    band4  0  0

* ---------------------------------------------------------------- ring
xring  vreg 0 start band0 band1 band2 band3 band4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring

* ---------------------------------------------------------------- buffer loads
* both stages of every phase buffer, into its 60 fF spine
.subckt load in vdd
xn1  mid  in   0    0    sky130_fd_pr__nfet_01v8 w=2   l=0.15 mult=4 m=4
xp1  mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 mult=2 m=2
xn2  out  mid  0    0    sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=4 m=4
xp2  out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8 w=3   l=0.15 mult=4 m=4
cout out  0    60f
.ends load
xl0 ph0 vdd load
xl1 ph1 vdd load
xl2 ph2 vdd load
xl3 ph3 vdd load
xl4 ph4 vdd load
xl5 ph5 vdd load
xl6 ph6 vdd load
xl7 ph7 vdd load

* ---------------------------------------------------------------- run
* start falls at 1 ns; four periods after the fourth rising edge of ph0
.options method=trap klu
.tran 20p 12n 0 20p
.meas tran first WHEN v(ph0)='vtop/2' RISE=4
.meas tran last  WHEN v(ph0)='vtop/2' RISE=8
.meas tran f_top_mhz PARAM='4/(last-first)/1e6'

.end
