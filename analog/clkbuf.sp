* ------------------------------------------------------------------------------
* clkbuf.sp    two-stage phase buffer into a 60 fF spine
* ------------------------------------------------------------------------------

.subckt clkbuf in out vdd vss

* ---------------------------------------------------------------- input stage
* This stage sets the delay spread between phases, so it carries the area:
* 8 um of NMOS gives 0.8 ps sigma of buffer delay (half that at 4 um).
* The ring swing tops out at vreg (1.0 to 1.4 V), so the PMOS keeps 0.4 to
* 0.8 V of gate drive with the input high. Its width is held at half the NMOS
* so that the leakage stays near 40 uA and the low level near 20 mV.
xn1  mid   in    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1  mid   in    vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- output stage
* about 80 fF of spine and sampler gates, 20-80 % edge near 60 ps
xn2  out   mid   vss   vss   sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 mult=4 m=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2  out   mid   vdd   vdd   sky130_fd_pr__pfet_01v8 w=3    l=0.15 mult=4 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---------------------------------------------------------------- wire estimate
cmid mid vss 2f

.ends clkbuf
