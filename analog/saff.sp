* ------------------------------------------------------------------------------
* saff.sp    StrongARM sampler with NOR set-reset latch
* ------------------------------------------------------------------------------

.subckt saff inp inn clk q vdd vss

* ---------------------------------------------------------------- tail and input pair
* The inputs are full-swing buffered phases crossing at about 30 mV/ps, so
* offset costs well under a picosecond and the pair is left small.
xtail tail  clk   vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin1  dn    inp   tail  vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin2  dp    inn   tail  vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- bleeders
* The inputs swing rail to rail and one of them is off soon after the edge,
* which would leave one side of the latch without a pull-down and stall a
* near-tie for hundreds of ps. A quarter-strength path on each side keeps
* both halves regenerating and adds no offset.
xbl1  dn    vdd   tail  vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbl2  dp    vdd   tail  vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------- regenerative pair
* as wide as the input pair, so regeneration outruns the moving inputs
xnx1  sn    rn    dn    vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnx2  rn    sn    dp    vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpx1  sn    rn    vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpx2  rn    sn    vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- precharge
* small: a 5 ns low phase leaves ample time, and the reference net stays light
xpr1  sn    clk   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xpr2  rn    clk   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xpr3  dn    clk   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpr4  dp    clk   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- isolation
* Both inverters start every decision from the same state, so the latch state
* cannot load sn and rn unequally and move the decision point with history.
* They are skewed low (NMOS at 2.4 times the PMOS), so a node that hesitates
* mid-rail sends no runt pulse into the latch.
xpis  set   sn    vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnis  set   sn    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpir  rst   rn    vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnir  rst   rn    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- set-reset latch
* series PMOS at three times the NMOS width for even edges
xpa1  q_a   rst   vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa2  q     qb    q_a   vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna1  q     rst   vss   vss   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xna2  q     qb    vss   vss   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xpb1  qb_a  set   vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb2  qb    q     qb_a  vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb1  qb    set   vss   vss   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xnb2  qb    q     vss   vss   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88

* ---------------------------------------------------------------- wire estimate
csn   sn    vss   1f
crn   rn    vss   1f
cqb   qb    vss   1f

.ends saff
