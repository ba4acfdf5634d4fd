* ------------------------------------------------------------------------------
* counter.sp    5-bit TSPC ring-edge counter with retiming register
* ------------------------------------------------------------------------------

* The count is synchronous, so all five bits move together one clock-to-q
* after a rising clk edge and are captured half a clk period later, well away
* from any change. The reference passes two synchroniser stages first, which
* puts the capture 1.5 to 2.5 clk periods after the reference edge.
*
* Every TSPC flop carries a weak keeper on its output node, because the
* capture register is clocked once per reference cycle and must hold its
* word for 10 ns, and every flop must hold while en is low.

.subckt counter clk ref en cnt0 cnt1 cnt2 cnt3 cnt4 vdd vss

* ---------------------------------------------------------------- clock gate
* Both internal clocks rest low while en is low, so every flop holds
* through its output keeper and nothing toggles.
xcgn0  ckb     clk     cg_0    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcgn1  cg_0    en      vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcgp0  ckb     clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcgp1  ckb     en      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ck drives the clocks of eight TSPC flops, about 50 fF with the route
xckn   ck      ckb     vss     vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckp   ck      ckb     vdd     vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xenn   enb     en      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenp   enb     en      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnrn1  ckn     ck      vss     vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xnrn2  ckn     enb     vss     vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xnrp1  nr_a    enb     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrp2  ckn     ck      nr_a    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- reference synchroniser
* TSPC stages at 1 um, fast enough for 1.2 GHz at ff. The keeper is 0.42/1 so
* the write path wins by about ten times.
* s1
xs1p1  s1_a    ref     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1p2  s1_x    ck      s1_a    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1n1  s1_x    ref     vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1p3  s1_y    ck      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1n2  s1_y    s1_x    s1_b    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1n3  s1_b    ck      vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1p4  s1_qb   s1_y    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1n4  s1_qb   ck      s1_e    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1n5  s1_e    s1_y    vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1on  s1      s1_qb   vss     vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xs1op  s1      s1_qb   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xs1kn  s1_qb   s1      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1kp  s1_qb   s1      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
* s2
xs2p1  s2_a    s1      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p2  s2_x    ck      s2_a    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n1  s2_x    s1      vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2p3  s2_y    ck      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n2  s2_y    s2_x    s2_b    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n3  s2_b    ck      vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p4  s2_qb   s2_y    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n4  s2_qb   ck      s2_e    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n5  s2_e    s2_y    vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2on  s2      s2_qb   vss     vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xs2op  s2      s2_qb   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xs2kn  s2_qb   s2      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2kp  s2_qb   s2      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
* s3
xs3p1  s3_a    s2      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3p2  s3_x    ck      s3_a    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n1  s3_x    s2      vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3p3  s3_y    ck      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n2  s3_y    s3_x    s3_b    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n3  s3_b    ck      vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3p4  s3_qb   s3_y    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n4  s3_qb   ck      s3_e    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n5  s3_e    s3_y    vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3on  s3      s3_qb   vss     vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xs3op  s3      s3_qb   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xs3kn  s3_qb   s3      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xs3kp  s3_qb   s3      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xs3in  s3n     s3      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs3ip  s3n     s3      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---------------------------------------------------------------- capture clock
* One pulse per reference cycle, on the falling clk edge after the second
* synchroniser stage. The strobe only moves while ckn is low, so gclk has no glitch.
xgcn0  gclkb   ckn     gc_0    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgcn1  gc_0    s2      gc_1    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgcn2  gc_1    s3n     vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgcp0  gclkb   ckn     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgcp1  gclkb   s2      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgcp2  gclkb   s3n     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgcin  gclk    gclkb   vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgcip  gclk    gclkb   vdd     vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- count register
* same TSPC sizes as the synchroniser, each with an inverter for the toggle mux
* b0
xb0p1  b0_a    qn0     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0p2  b0_x    ck      b0_a    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0n1  b0_x    qn0     vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb0p3  b0_y    ck      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0n2  b0_y    b0_x    b0_b    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0n3  b0_b    ck      vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0p4  b0_qb   b0_y    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0n4  b0_qb   ck      b0_e    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0n5  b0_e    b0_y    vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0on  q0      b0_qb   vss     vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xb0op  q0      b0_qb   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xb0kn  b0_qb   q0      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xb0kp  b0_qb   q0      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xb0in  qn0     q0      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb0ip  qn0     q0      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* b1
xb1p1  b1_a    d1      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1p2  b1_x    ck      b1_a    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n1  b1_x    d1      vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb1p3  b1_y    ck      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n2  b1_y    b1_x    b1_b    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n3  b1_b    ck      vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1p4  b1_qb   b1_y    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n4  b1_qb   ck      b1_e    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n5  b1_e    b1_y    vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1on  q1      b1_qb   vss     vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xb1op  q1      b1_qb   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xb1kn  b1_qb   q1      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1kp  b1_qb   q1      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1in  qn1     q1      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1ip  qn1     q1      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* b2
xb2p1  b2_a    d2      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2p2  b2_x    ck      b2_a    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n1  b2_x    d2      vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb2p3  b2_y    ck      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n2  b2_y    b2_x    b2_b    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n3  b2_b    ck      vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2p4  b2_qb   b2_y    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n4  b2_qb   ck      b2_e    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n5  b2_e    b2_y    vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2on  q2      b2_qb   vss     vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xb2op  q2      b2_qb   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xb2kn  b2_qb   q2      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xb2kp  b2_qb   q2      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xb2in  qn2     q2      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb2ip  qn2     q2      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* b3
xb3p1  b3_a    d3      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3p2  b3_x    ck      b3_a    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3n1  b3_x    d3      vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb3p3  b3_y    ck      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3n2  b3_y    b3_x    b3_b    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3n3  b3_b    ck      vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3p4  b3_qb   b3_y    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3n4  b3_qb   ck      b3_e    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3n5  b3_e    b3_y    vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3on  q3      b3_qb   vss     vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xb3op  q3      b3_qb   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xb3kn  b3_qb   q3      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xb3kp  b3_qb   q3      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xb3in  qn3     q3      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb3ip  qn3     q3      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* b4
xb4p1  b4_a    d4      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4p2  b4_x    ck      b4_a    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4n1  b4_x    d4      vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb4p3  b4_y    ck      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4n2  b4_y    b4_x    b4_b    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4n3  b4_b    ck      vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4p4  b4_qb   b4_y    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4n4  b4_qb   ck      b4_e    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4n5  b4_e    b4_y    vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4on  q4      b4_qb   vss     vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xb4op  q4      b4_qb   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xb4kn  b4_qb   q4      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xb4kp  b4_qb   q4      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xb4in  qn4     q4      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb4ip  qn4     q4      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---------------------------------------------------------------- carry and toggle
* near-minimum gates: the carry has most of a 0.8 ns period at 1.2 GHz
xc2n0  c2b     q0      c2_0    vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xc2n1  c2_0    q1      vss     vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xc2p0  c2b     q0      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xc2p1  c2b     q1      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xc3n0  c3b     q0      c3_0    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xc3n1  c3_0    q1      c3_1    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xc3n2  c3_1    q2      vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xc3p0  c3b     q0      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xc3p1  c3b     q1      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xc3p2  c3b     q2      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xc4n0  c4b     q0      c4_0    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc4n1  c4_0    q1      c4_1    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc4n2  c4_1    q2      c4_2    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc4n3  c4_2    q3      vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc4p0  c4b     q0      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xc4p1  c4b     q1      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xc4p2  c4b     q2      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xc4p3  c4b     q3      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xc2in  c2      c2b     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc2ip  c2      c2b     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xc3in  c3      c3b     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc3ip  c3      c3b     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xc4in  c4      c4b     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc4ip  c4      c4b     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm1an  q1      qn0     d1      vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm1ap  q1      q0      d1      vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1bn  qn1     q0      d1      vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm1bp  qn1     qn0     d1      vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2an  q2      c2b     d2      vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm2ap  q2      c2      d2      vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2bn  qn2     c2      d2      vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm2bp  qn2     c2b     d2      vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3an  q3      c3b     d3      vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm3ap  q3      c3      d3      vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3bn  qn3     c3      d3      vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm3bp  qn3     c3b     d3      vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4an  q4      c4b     d4      vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm4ap  q4      c4      d4      vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4bn  qn4     c4      d4      vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm4bp  qn4     c4b     d4      vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- capture register
* wider output inverters for the route to the logic
* r0
xr0p1  r0_a    q0      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr0p2  r0_x    gclk    r0_a    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr0n1  r0_x    q0      vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr0p3  r0_y    gclk    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr0n2  r0_y    r0_x    r0_b    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr0n3  r0_b    gclk    vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr0p4  r0_qb   r0_y    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr0n4  r0_qb   gclk    r0_e    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr0n5  r0_e    r0_y    vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr0on  cnt0    r0_qb   vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr0op  cnt0    r0_qb   vdd     vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr0kn  r0_qb   cnt0    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xr0kp  r0_qb   cnt0    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
* r1
xr1p1  r1_a    q1      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1p2  r1_x    gclk    r1_a    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1n1  r1_x    q1      vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr1p3  r1_y    gclk    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1n2  r1_y    r1_x    r1_b    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1n3  r1_b    gclk    vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1p4  r1_qb   r1_y    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1n4  r1_qb   gclk    r1_e    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1n5  r1_e    r1_y    vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1on  cnt1    r1_qb   vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1op  cnt1    r1_qb   vdd     vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1kn  r1_qb   cnt1    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xr1kp  r1_qb   cnt1    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
* r2
xr2p1  r2_a    q2      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2p2  r2_x    gclk    r2_a    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2n1  r2_x    q2      vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr2p3  r2_y    gclk    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2n2  r2_y    r2_x    r2_b    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2n3  r2_b    gclk    vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2p4  r2_qb   r2_y    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2n4  r2_qb   gclk    r2_e    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2n5  r2_e    r2_y    vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2on  cnt2    r2_qb   vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2op  cnt2    r2_qb   vdd     vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2kn  r2_qb   cnt2    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xr2kp  r2_qb   cnt2    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
* r3
xr3p1  r3_a    q3      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3p2  r3_x    gclk    r3_a    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3n1  r3_x    q3      vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr3p3  r3_y    gclk    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3n2  r3_y    r3_x    r3_b    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3n3  r3_b    gclk    vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3p4  r3_qb   r3_y    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3n4  r3_qb   gclk    r3_e    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3n5  r3_e    r3_y    vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3on  cnt3    r3_qb   vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3op  cnt3    r3_qb   vdd     vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr3kn  r3_qb   cnt3    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xr3kp  r3_qb   cnt3    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
* r4
xr4p1  r4_a    q4      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4p2  r4_x    gclk    r4_a    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4n1  r4_x    q4      vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr4p3  r4_y    gclk    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4n2  r4_y    r4_x    r4_b    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4n3  r4_b    gclk    vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4p4  r4_qb   r4_y    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4n4  r4_qb   gclk    r4_e    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4n5  r4_e    r4_y    vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4on  cnt4    r4_qb   vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4op  cnt4    r4_qb   vdd     vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr4kn  r4_qb   cnt4    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xr4kp  r4_qb   cnt4    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- wire estimate
cck    ck      vss     20f
cckn   ckn     vss     5f
cgclk  gclk    vss     10f

.ends counter
