* ------------------------------------------------------------------------------
* ldo.sp    ring supply regulator, PMOS pass and five-transistor OTA
* ------------------------------------------------------------------------------

.subckt ldo en vdac nbias vreg vdd vss

* ------------------------------------------------------------------ control
xenp   enb    en     vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenn   enb    en     vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------ OTA
* Tail at 30 times the nbias diode current.
xtl    tail   nbias  tsw    vss   sky130_fd_pr__nfet_01v8 w=60   l=0.5  ad=17.4 as=17.4 pd=121  ps=121
xts    tsw    en     vss    vss   sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8  as=5.8  pd=40.6 ps=40.6

* vreg goes to the diode side, so the output at gate falls when vreg falls
xpa    diode  vreg   tail   vss   sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8  as=5.8  pd=40.6 ps=40.6
xpb    gate   vdac   tail   vss   sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8  as=5.8  pd=40.6 ps=40.6
xma    diode  diode  vdd    vdd   sky130_fd_pr__pfet_01v8 w=20   l=0.15 ad=5.8  as=5.8  pd=40.6 ps=40.6
xmb    gate   diode  vdd    vdd   sky130_fd_pr__pfet_01v8 w=20   l=0.15 ad=5.8  as=5.8  pd=40.6 ps=40.6

* The shunt across the mirror sets the OTA gain near 4, so the pole at the
* large pass gate lies above the loop's crossover.
xrsh   gate   diode  vss          sky130_fd_pr__res_high_po w=1    l=14.20

* ------------------------------------------------------------------ pass device
* 20 fingers of 50 um at minimum length, for vreg of 1.4 V at 1.71 V and
* 125 C with the gate no lower than the OTA's output can reach (about 0.85 V).
* The 300 pF output capacitor (387 um square) sets the rail rejection.
xpass  vreg   gate   vdd    vdd   sky130_fd_pr__pfet_01v8 w=50   l=0.15 ad=14.5 as=14.5 pd=101  ps=101  m=20
xcout  vreg   vss                 sky130_fd_pr__cap_mim_m3_1 w=387  l=387

* ------------------------------------------------------------------ power-down
xoff   gate   en     vdd    vdd   sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.6  ps=8.6
xpull  vreg   enb    vss    vss   sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.6  ps=8.6

* ------------------------------------------------------------------ wiring (estimate)
cwg    gate   vss    30f
cwr    vreg   vss    100f

.ends ldo
