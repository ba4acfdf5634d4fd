* ------------------------------------------------------------------------------
* refbuf.sp    reference receiver for the samplers and counter
* ------------------------------------------------------------------------------

.subckt refbuf in out vdd vss

* ---------------------------------------------------------------- input stage
* a quarter of the output stage, about 8 fF at the reference pin
xn1  mid   in    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1  mid   in    vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- output stage
* eight sampler clocks (about 8 fF each), the counter input and the route,
* about 180 fF in all, with a 20-80 % edge near 50 ps
xn2  out   mid   vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2  out   mid   vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=0.15 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- wire estimate
cmid  mid   vss   2f
cout  out   vss   100f

.ends refbuf
