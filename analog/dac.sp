* ------------------------------------------------------------------------------
* dac.sp    9-bit R-2R ladder between the window references
* ------------------------------------------------------------------------------

.subckt dac d0 d1 d2 d3 d4 d5 d6 d7 d8 vrefhi vreflo vdac vdd vss

* ------------------------------------------------------------------ ladder
* Unit R of 10 kohm keeps the ladder's own noise at vdac near 13 nV/rtHz.
* Every 2R is two units in series. Each series R is 40 ohm (0.04 um) longer
* than a unit to match the switch resistance in the 2R legs, which sets the
* MSB step.
xrt1   n0     t0     vss          sky130_fd_pr__res_high_po w=0.35 l=9.09
xrt2   t0     tb     vss          sky130_fd_pr__res_high_po w=0.35 l=9.09
xr0a   n0     m0     vss          sky130_fd_pr__res_high_po w=0.35 l=9.09
xr0b   m0     b0     vss          sky130_fd_pr__res_high_po w=0.35 l=9.09
xr1a   n1     m1     vss          sky130_fd_pr__res_high_po w=0.35 l=9.09
xr1b   m1     b1     vss          sky130_fd_pr__res_high_po w=0.35 l=9.09
xr2a   n2     m2     vss          sky130_fd_pr__res_high_po w=0.35 l=9.09
xr2b   m2     b2     vss          sky130_fd_pr__res_high_po w=0.35 l=9.09
xr3a   n3     m3     vss          sky130_fd_pr__res_high_po w=0.35 l=9.09
xr3b   m3     b3     vss          sky130_fd_pr__res_high_po w=0.35 l=9.09
xr4a   n4     m4     vss          sky130_fd_pr__res_high_po w=0.35 l=9.09
xr4b   m4     b4     vss          sky130_fd_pr__res_high_po w=0.35 l=9.09
xr5a   n5     m5     vss          sky130_fd_pr__res_high_po w=0.35 l=9.09
xr5b   m5     b5     vss          sky130_fd_pr__res_high_po w=0.35 l=9.09
xr6a   n6     m6     vss          sky130_fd_pr__res_high_po w=0.35 l=9.09
xr6b   m6     b6     vss          sky130_fd_pr__res_high_po w=0.35 l=9.09
xr7a   n7     m7     vss          sky130_fd_pr__res_high_po w=0.35 l=9.09
xr7b   m7     b7     vss          sky130_fd_pr__res_high_po w=0.35 l=9.09
xr8a   vdac   m8     vss          sky130_fd_pr__res_high_po w=0.35 l=9.09
xr8b   m8     b8     vss          sky130_fd_pr__res_high_po w=0.35 l=9.09
xrs0   n0     n1     vss          sky130_fd_pr__res_high_po w=0.35 l=9.13
xrs1   n1     n2     vss          sky130_fd_pr__res_high_po w=0.35 l=9.13
xrs2   n2     n3     vss          sky130_fd_pr__res_high_po w=0.35 l=9.13
xrs3   n3     n4     vss          sky130_fd_pr__res_high_po w=0.35 l=9.13
xrs4   n4     n5     vss          sky130_fd_pr__res_high_po w=0.35 l=9.13
xrs5   n5     n6     vss          sky130_fd_pr__res_high_po w=0.35 l=9.13
xrs6   n6     n7     vss          sky130_fd_pr__res_high_po w=0.35 l=9.13
xrs7   n7     vdac   vss          sky130_fd_pr__res_high_po w=0.35 l=9.13

* termination switch, always on, matches the legs' switch resistance
xtn    tb     vdd    vreflo vss   sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8  as=5.8  pd=40.6 ps=40.6 m=4 mult=4
xtp    tb     vss    vreflo vrefhi sky130_fd_pr__pfet_01v8 w=40   l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 m=2 mult=2

* ------------------------------------------------------------------ bit switches
* The PMOS wells sit at vrefhi rather than vdd, because the body effect from
* vdd would leave the vreflo switches near 1 kohm and the MSB step short by
* more than one code. The vreflo PMOS is twice as wide for its smaller Vsg.
* bit 0
xi0p   e0     d0     vdd    vdd   sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xi0n   e0     d0     vss    vss   sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.6  ps=8.6
xh0n   b0     d0     vrefhi vss   sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8  as=5.8  pd=40.6 ps=40.6 m=4 mult=4
xh0p   b0     e0     vrefhi vrefhi sky130_fd_pr__pfet_01v8 w=40   l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 m=2 mult=2
xl0n   b0     e0     vreflo vss   sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8  as=5.8  pd=40.6 ps=40.6 m=4 mult=4
xl0p   b0     d0     vreflo vrefhi sky130_fd_pr__pfet_01v8 w=40   l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 m=2 mult=2
* bit 1
xi1p   e1     d1     vdd    vdd   sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xi1n   e1     d1     vss    vss   sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.6  ps=8.6
xh1n   b1     d1     vrefhi vss   sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8  as=5.8  pd=40.6 ps=40.6 m=4 mult=4
xh1p   b1     e1     vrefhi vrefhi sky130_fd_pr__pfet_01v8 w=40   l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 m=2 mult=2
xl1n   b1     e1     vreflo vss   sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8  as=5.8  pd=40.6 ps=40.6 m=4 mult=4
xl1p   b1     d1     vreflo vrefhi sky130_fd_pr__pfet_01v8 w=40   l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 m=2 mult=2
* bit 2
xi2p   e2     d2     vdd    vdd   sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xi2n   e2     d2     vss    vss   sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.6  ps=8.6
xh2n   b2     d2     vrefhi vss   sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8  as=5.8  pd=40.6 ps=40.6 m=4 mult=4
xh2p   b2     e2     vrefhi vrefhi sky130_fd_pr__pfet_01v8 w=40   l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 m=2 mult=2
xl2n   b2     e2     vreflo vss   sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8  as=5.8  pd=40.6 ps=40.6 m=4 mult=4
xl2p   b2     d2     vreflo vrefhi sky130_fd_pr__pfet_01v8 w=40   l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 m=2 mult=2
* bit 3
xi3p   e3     d3     vdd    vdd   sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xi3n   e3     d3     vss    vss   sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.6  ps=8.6
xh3n   b3     d3     vrefhi vss   sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8  as=5.8  pd=40.6 ps=40.6 m=4 mult=4
xh3p   b3     e3     vrefhi vrefhi sky130_fd_pr__pfet_01v8 w=40   l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 m=2 mult=2
xl3n   b3     e3     vreflo vss   sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8  as=5.8  pd=40.6 ps=40.6 m=4 mult=4
xl3p   b3     d3     vreflo vrefhi sky130_fd_pr__pfet_01v8 w=40   l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 m=2 mult=2
* bit 4
xi4p   e4     d4     vdd    vdd   sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xi4n   e4     d4     vss    vss   sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.6  ps=8.6
xh4n   b4     d4     vrefhi vss   sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8  as=5.8  pd=40.6 ps=40.6 m=4 mult=4
xh4p   b4     e4     vrefhi vrefhi sky130_fd_pr__pfet_01v8 w=40   l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 m=2 mult=2
xl4n   b4     e4     vreflo vss   sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8  as=5.8  pd=40.6 ps=40.6 m=4 mult=4
xl4p   b4     d4     vreflo vrefhi sky130_fd_pr__pfet_01v8 w=40   l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 m=2 mult=2
* bit 5
xi5p   e5     d5     vdd    vdd   sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xi5n   e5     d5     vss    vss   sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.6  ps=8.6
xh5n   b5     d5     vrefhi vss   sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8  as=5.8  pd=40.6 ps=40.6 m=4 mult=4
xh5p   b5     e5     vrefhi vrefhi sky130_fd_pr__pfet_01v8 w=40   l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 m=2 mult=2
xl5n   b5     e5     vreflo vss   sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8  as=5.8  pd=40.6 ps=40.6 m=4 mult=4
xl5p   b5     d5     vreflo vrefhi sky130_fd_pr__pfet_01v8 w=40   l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 m=2 mult=2
* bit 6
xi6p   e6     d6     vdd    vdd   sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xi6n   e6     d6     vss    vss   sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.6  ps=8.6
xh6n   b6     d6     vrefhi vss   sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8  as=5.8  pd=40.6 ps=40.6 m=4 mult=4
xh6p   b6     e6     vrefhi vrefhi sky130_fd_pr__pfet_01v8 w=40   l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 m=2 mult=2
xl6n   b6     e6     vreflo vss   sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8  as=5.8  pd=40.6 ps=40.6 m=4 mult=4
xl6p   b6     d6     vreflo vrefhi sky130_fd_pr__pfet_01v8 w=40   l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 m=2 mult=2
* bit 7
xi7p   e7     d7     vdd    vdd   sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xi7n   e7     d7     vss    vss   sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.6  ps=8.6
xh7n   b7     d7     vrefhi vss   sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8  as=5.8  pd=40.6 ps=40.6 m=4 mult=4
xh7p   b7     e7     vrefhi vrefhi sky130_fd_pr__pfet_01v8 w=40   l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 m=2 mult=2
xl7n   b7     e7     vreflo vss   sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8  as=5.8  pd=40.6 ps=40.6 m=4 mult=4
xl7p   b7     d7     vreflo vrefhi sky130_fd_pr__pfet_01v8 w=40   l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 m=2 mult=2
* bit 8
xi8p   e8     d8     vdd    vdd   sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xi8n   e8     d8     vss    vss   sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.6  ps=8.6
xh8n   b8     d8     vrefhi vss   sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8  as=5.8  pd=40.6 ps=40.6 m=4 mult=4
xh8p   b8     e8     vrefhi vrefhi sky130_fd_pr__pfet_01v8 w=40   l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 m=2 mult=2
xl8n   b8     e8     vreflo vss   sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8  as=5.8  pd=40.6 ps=40.6 m=4 mult=4
xl8p   b8     d8     vreflo vrefhi sky130_fd_pr__pfet_01v8 w=40   l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 m=2 mult=2

* ------------------------------------------------------------------ deglitch
* The ladder's 10 kohm output into 0.5 pF puts a pole near 30 MHz, well above
* the fine loop, which spreads the switching glitch of a major carry.
xcdg   vdac   vss                 sky130_fd_pr__cap_mim_m3_1 w=15   l=15

* ------------------------------------------------------------------ wiring (estimate)
cwout  vdac   vss    10f
cwhi   vrefhi vss    30f
cwlo   vreflo vss    30f

.ends dac
