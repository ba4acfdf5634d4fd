* ------------------------------------------------------------------------------
* ldo.sp    ring supply regulator, cascoded PMOS pass and 5T OTA
* ------------------------------------------------------------------------------

.subckt ldo en vdac nbias vreg vdd vss

* ------------------------------------------------------------------ control
xenp   enb    en     vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenn   enb    en     vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------ OTA
* Tail at 40 times one nbias diode (about 220 uA).
xtl    tail   nbias  tsw    vss   sky130_fd_pr__nfet_01v8 w=20   l=0.5  ad=5.8  as=5.8  pd=40.6 ps=40.6 m=4 mult=4
xts    tsw    en     vss    vss   sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8  as=5.8  pd=40.6 ps=40.6 m=2 mult=2

* The feedback goes to the diode side, so the output at gate falls when vreg
* falls.
* The pair's area keeps its flicker noise out of the loop's band.
xpa    diode  vfb    tail   vss   sky130_fd_pr__nfet_01v8 w=20   l=0.5  ad=5.8  as=5.8  pd=40.6 ps=40.6 m=4 mult=4
xpb    gate   vdac   tail   vss   sky130_fd_pr__nfet_01v8 w=20   l=0.5  ad=5.8  as=5.8  pd=40.6 ps=40.6 m=4 mult=4
xma    diode  diode  vdd    vdd   sky130_fd_pr__pfet_01v8 w=20   l=0.3  ad=5.8  as=5.8  pd=40.6 ps=40.6 m=2 mult=2
xmb    gate   diode  vdd    vdd   sky130_fd_pr__pfet_01v8 w=20   l=0.3  ad=5.8  as=5.8  pd=40.6 ps=40.6 m=2 mult=2

* Gate to rail through R and C: above a few MHz the resistor sets the OTA
* gain, so the pole at the large pass gate lies above the loop's crossover,
* and the gate is held to the rail. The capacitor keeps the full OTA gain at
* low frequency for the DC accuracy of vreg. It is MIM, because an nfet_01v8
* channel would tie the node to the substrate as well as to the rail.
xrsh   gate   shmid  vss          sky130_fd_pr__res_high_po w=1    l=2.0
xcsh   shmid  vdd                 sky130_fd_pr__cap_mim_m3_1 w=30   l=30   m=17 mult=17

* ------------------------------------------------------------------ pass device
* The pass device is cascoded by a second PMOS whose gate sits a fixed drop
* below the rail. The pass device's drain then follows the rail, so neither
* its gate nor its drain sees the rail move against its source, and the
* 20 MHz tone no longer reaches vreg through its output conductance or its
* gate-drain capacitance. The cascode costs about 0.2 V of headroom.
xpass  vmid   gate   vdd    vdd   sky130_fd_pr__pfet_01v8 w=50   l=0.15 ad=14.5 as=14.5 pd=101  ps=101  m=40 mult=40
xcasc  vreg   vcas   vmid   vdd   sky130_fd_pr__pfet_01v8 w=50   l=0.15 ad=14.5 as=14.5 pd=101  ps=101  m=80 mult=80

* cascode bias: a diode at the cascode's density, 3.6 kohm for the pass
* device's drain-source voltage, and a 55 uA sink
xcsd   cdio   cdio   vdd    vdd   sky130_fd_pr__pfet_01v8 w=36   l=0.15 ad=10.4 as=10.4 pd=72.6 ps=72.6
xcsr   cdio   vcas   vss          sky130_fd_pr__res_high_po w=1    l=10
xcsk   vcas   nbias  cssw   vss   sky130_fd_pr__nfet_01v8 w=20   l=0.5  ad=5.8  as=5.8  pd=40.6 ps=40.6
xcss   cssw   en     vss    vss   sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.6  ps=8.6
xcsc   vcas   vdd                 sky130_fd_pr__cap_mim_m3_1 w=30   l=30   m=2 mult=2

* ------------------------------------------------------------------ feedback
* Gain 1/0.7 from a 3 and 7 kohm divider, one unit resistor in parallel 7 and
* 3 times so the ratio holds, because the OTA's NMOS pair cannot take vreg
* near 1.5 V as its input from a 1.71 V rail.
xfb1   vreg   vfb    vss          sky130_fd_pr__res_high_po w=0.35 l=20.11 m=7 mult=7
xfb2   vfb    vss    vss          sky130_fd_pr__res_high_po w=0.35 l=20.11 m=3 mult=3

* ------------------------------------------------------------------ minimum load
* Six nbias units (about 0.33 mA at tt) keep the pass device's gm up at the
* light end of the window, where the loop fell to 23 MHz at ff, 125 C and
* 1.71 V. It costs 0.8 mW at tt.
xbl    vreg   nbias  vss    vss   sky130_fd_pr__nfet_01v8 w=20   l=0.5  ad=5.8  as=5.8  pd=40.6 ps=40.6 m=6 mult=6

* ------------------------------------------------------------------ output capacitor
* MIM over nfet_01v8 gate capacitance, about 300 pF in the MIM's area.
xcout  vreg   vss                 sky130_fd_pr__cap_mim_m3_1 w=30   l=30   m=36 mult=36
xcmos  vss    vreg   vss    vss   sky130_fd_pr__nfet_01v8 w=20   l=5    ad=5.8  as=5.8  pd=40.6 ps=40.6 m=300 mult=300

* ------------------------------------------------------------------ start assist
* While en is high and vreg is below about 0.6 V, asg is high and a 220 uA
* sink (four nbias units) pulls the pass gate down beside the OTA. Alone, the
* OTA's tail slews the gate and its 31 pF shunt from the rail for about
* 130 ns before vreg moves, so the ring's start pulse ended with vreg still
* rising and the ring started from the ramp, not from the pulse. Four units
* bring vreg to within 4 % of its level 160 ns after enable at every corner
* (eight overshot by 0.25 V). Above the trip asg is low and the assist off;
* the window never goes below 1.0 V.
xase   asp    enb    vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xasp   asg    vreg   asp    vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xasn   asg    vreg   vss    vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xasd   asg    enb    vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xasg   gate   asg    asx    vss   sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.6  ps=8.6
xasi   asx    nbias  vss    vss   sky130_fd_pr__nfet_01v8 w=20   l=0.5  ad=5.8  as=5.8  pd=40.6 ps=40.6 m=4 mult=4

* ------------------------------------------------------------------ power-down
xoff   gate   en     vdd    vdd   sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.6  ps=8.6
xoffc  vcas   en     vdd    vdd   sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull  vreg   enb    vss    vss   sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.6  ps=8.6

* ------------------------------------------------------------------ wiring (estimate)
cwg    gate   vss    30f
cwm    vmid   vss    50f
cwr    vreg   vss    100f

.ends ldo
