* ------------------------------------------------------------------------------
* ring.sp    four-stage pseudo-differential ring with band bank
* ------------------------------------------------------------------------------

* Node ph_k is driven from ph_(k+3) through one inverter, so stage 1 is
* (ph0, ph4), stage 2 (ph5, ph1), stage 3 (ph2, ph6) and stage 4 (ph7, ph3),
* and the swap between stage 4 and stage 1 closes the ring.
*
* Every PMOS is at 0.15 um. At 0.3 um the pfet_01v8 threshold rises to about
* 0.9 V and a rising edge takes 1 ns at vreg = 1.2 V, so only the NMOS take
* the doubled length against flicker.

.subckt ring vreg vss start band0 band1 band2 band3 band4
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

* ---------------------------------------------------------------- stage 1
* main inverters
xp0   ph0  ph3  vreg vreg sky130_fd_pr__pfet_01v8 w=10 l=0.15 mult=4 m=4 ad=2.9  as=2.9  pd=20.6 ps=20.6
xn0   ph0  ph3  vss  vss  sky130_fd_pr__nfet_01v8 w=5  l=0.3  mult=4 m=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xp4   ph4  ph7  vreg vreg sky130_fd_pr__pfet_01v8 w=10 l=0.15 mult=4 m=4 ad=2.9  as=2.9  pd=20.6 ps=20.6
xn4   ph4  ph7  vss  vss  sky130_fd_pr__nfet_01v8 w=5  l=0.3  mult=4 m=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
* keepers at a fifth of the main inverter: enough to lock the pair in
* opposition, weak enough that each transition costs little delay
xkp0  ph0  ph4  vreg vreg sky130_fd_pr__pfet_01v8 w=8  l=0.15      ad=2.32 as=2.32 pd=16.6 ps=16.6
xkn0  ph0  ph4  vss  vss  sky130_fd_pr__nfet_01v8 w=4  l=0.3       ad=1.16 as=1.16 pd=8.58 ps=8.58
xkp4  ph4  ph0  vreg vreg sky130_fd_pr__pfet_01v8 w=8  l=0.15      ad=2.32 as=2.32 pd=16.6 ps=16.6
xkn4  ph4  ph0  vss  vss  sky130_fd_pr__nfet_01v8 w=4  l=0.3       ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- stage 2
xp5   ph5  ph0  vreg vreg sky130_fd_pr__pfet_01v8 w=10 l=0.15 mult=4 m=4 ad=2.9  as=2.9  pd=20.6 ps=20.6
xn5   ph5  ph0  vss  vss  sky130_fd_pr__nfet_01v8 w=5  l=0.3  mult=4 m=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xp1   ph1  ph4  vreg vreg sky130_fd_pr__pfet_01v8 w=10 l=0.15 mult=4 m=4 ad=2.9  as=2.9  pd=20.6 ps=20.6
xn1   ph1  ph4  vss  vss  sky130_fd_pr__nfet_01v8 w=5  l=0.3  mult=4 m=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xkp5  ph5  ph1  vreg vreg sky130_fd_pr__pfet_01v8 w=8  l=0.15      ad=2.32 as=2.32 pd=16.6 ps=16.6
xkn5  ph5  ph1  vss  vss  sky130_fd_pr__nfet_01v8 w=4  l=0.3       ad=1.16 as=1.16 pd=8.58 ps=8.58
xkp1  ph1  ph5  vreg vreg sky130_fd_pr__pfet_01v8 w=8  l=0.15      ad=2.32 as=2.32 pd=16.6 ps=16.6
xkn1  ph1  ph5  vss  vss  sky130_fd_pr__nfet_01v8 w=4  l=0.3       ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- stage 3
xp2   ph2  ph5  vreg vreg sky130_fd_pr__pfet_01v8 w=10 l=0.15 mult=4 m=4 ad=2.9  as=2.9  pd=20.6 ps=20.6
xn2   ph2  ph5  vss  vss  sky130_fd_pr__nfet_01v8 w=5  l=0.3  mult=4 m=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xp6   ph6  ph1  vreg vreg sky130_fd_pr__pfet_01v8 w=10 l=0.15 mult=4 m=4 ad=2.9  as=2.9  pd=20.6 ps=20.6
xn6   ph6  ph1  vss  vss  sky130_fd_pr__nfet_01v8 w=5  l=0.3  mult=4 m=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xkp2  ph2  ph6  vreg vreg sky130_fd_pr__pfet_01v8 w=8  l=0.15      ad=2.32 as=2.32 pd=16.6 ps=16.6
xkn2  ph2  ph6  vss  vss  sky130_fd_pr__nfet_01v8 w=4  l=0.3       ad=1.16 as=1.16 pd=8.58 ps=8.58
xkp6  ph6  ph2  vreg vreg sky130_fd_pr__pfet_01v8 w=8  l=0.15      ad=2.32 as=2.32 pd=16.6 ps=16.6
xkn6  ph6  ph2  vss  vss  sky130_fd_pr__nfet_01v8 w=4  l=0.3       ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- stage 4
xp7   ph7  ph2  vreg vreg sky130_fd_pr__pfet_01v8 w=10 l=0.15 mult=4 m=4 ad=2.9  as=2.9  pd=20.6 ps=20.6
xn7   ph7  ph2  vss  vss  sky130_fd_pr__nfet_01v8 w=5  l=0.3  mult=4 m=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xp3   ph3  ph6  vreg vreg sky130_fd_pr__pfet_01v8 w=10 l=0.15 mult=4 m=4 ad=2.9  as=2.9  pd=20.6 ps=20.6
xn3   ph3  ph6  vss  vss  sky130_fd_pr__nfet_01v8 w=5  l=0.3  mult=4 m=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xkp7  ph7  ph3  vreg vreg sky130_fd_pr__pfet_01v8 w=8  l=0.15      ad=2.32 as=2.32 pd=16.6 ps=16.6
xkn7  ph7  ph3  vss  vss  sky130_fd_pr__nfet_01v8 w=4  l=0.3       ad=1.16 as=1.16 pd=8.58 ps=8.58
xkp3  ph3  ph7  vreg vreg sky130_fd_pr__pfet_01v8 w=8  l=0.15      ad=2.32 as=2.32 pd=16.6 ps=16.6
xkn3  ph3  ph7  vss  vss  sky130_fd_pr__nfet_01v8 w=4  l=0.3       ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- start
* While start is high, ph0 and ph7 are held low and ph4 follows ph7 to vreg.
* That pattern is a point of the running cycle, so the ring leaves it in its
* differential mode when start falls. Each pull-down must beat a fully driven
* 40 um PMOS, hence 24 um at minimum length. The other nodes carry the same
* device with its gate grounded, so every node sees the same load.
xst0  ph0  start vss vss  sky130_fd_pr__nfet_01v8 w=8  l=0.15 mult=3 m=3 ad=2.32 as=2.32 pd=16.6 ps=16.6
xst7  ph7  start vss vss  sky130_fd_pr__nfet_01v8 w=8  l=0.15 mult=3 m=3 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsd1  ph1  vss   vss vss  sky130_fd_pr__nfet_01v8 w=8  l=0.15 mult=3 m=3 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsd2  ph2  vss   vss vss  sky130_fd_pr__nfet_01v8 w=8  l=0.15 mult=3 m=3 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsd3  ph3  vss   vss vss  sky130_fd_pr__nfet_01v8 w=8  l=0.15 mult=3 m=3 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsd4  ph4  vss   vss vss  sky130_fd_pr__nfet_01v8 w=8  l=0.15 mult=3 m=3 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsd5  ph5  vss   vss vss  sky130_fd_pr__nfet_01v8 w=8  l=0.15 mult=3 m=3 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsd6  ph6  vss   vss vss  sky130_fd_pr__nfet_01v8 w=8  l=0.15 mult=3 m=3 ad=2.32 as=2.32 pd=16.6 ps=16.6

* ---------------------------------------------------------------- band bank
* One bank per node. The 2.065 um MIM unit (9.8 fF typical) and the 0.7 fF of
* wiring that each unit's bottom plate adds in the drawn ring give a step of
* about 2.4 % of frequency at band 0 and 1.2 % at band 31 (tt), and a bank
* ratio of 1.8 to 2.0 on the settled ring, which carries the spread that the
* window leaves with three bands to spare at ss and ff. An open bit keeps part
* of its load through its hold device and its plate's wiring, which are much
* the same for every bit, so the drawn bank adds about 3 fF of node-to-plate
* wiring to each of bits 0 to 2 to keep the carries near the other steps. Each
* unit has its own 0.7 um switch (RC near 15 ps against 150 ps edges).
*
* A weak PMOS holds each open unit's bottom plate near vreg. Left floating, the
* plate is pumped by its switch's drain junction on every cycle and bled by
* leakage, and the frequency then creeps for well over 100 ns after each band change.
xc00  ph0  ph0b0 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=1
xc01  ph0  ph0b1 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=2
xc02  ph0  ph0b2 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=4
xc03  ph0  ph0b3 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=8
xc04  ph0  ph0b4 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=16
xs00  ph0b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=1 m=1  ad=0.203 as=0.203 pd=1.98 ps=1.98
xu00  ph0b0 band0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs01  ph0b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=2 m=2  ad=0.203 as=0.203 pd=1.98 ps=1.98
xu01  ph0b1 band1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs02  ph0b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=4 m=4  ad=0.203 as=0.203 pd=1.98 ps=1.98
xu02  ph0b2 band2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs03  ph0b3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=8 m=8  ad=0.203 as=0.203 pd=1.98 ps=1.98
xu03  ph0b3 band3 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs04  ph0b4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=16 m=16 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu04  ph0b4 band4 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

xc10  ph1  ph1b0 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=1
xc11  ph1  ph1b1 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=2
xc12  ph1  ph1b2 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=4
xc13  ph1  ph1b3 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=8
xc14  ph1  ph1b4 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=16
xs10  ph1b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=1 m=1  ad=0.203 as=0.203 pd=1.98 ps=1.98
xu10  ph1b0 band0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs11  ph1b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=2 m=2  ad=0.203 as=0.203 pd=1.98 ps=1.98
xu11  ph1b1 band1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs12  ph1b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=4 m=4  ad=0.203 as=0.203 pd=1.98 ps=1.98
xu12  ph1b2 band2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs13  ph1b3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=8 m=8  ad=0.203 as=0.203 pd=1.98 ps=1.98
xu13  ph1b3 band3 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs14  ph1b4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=16 m=16 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu14  ph1b4 band4 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

xc20  ph2  ph2b0 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=1
xc21  ph2  ph2b1 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=2
xc22  ph2  ph2b2 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=4
xc23  ph2  ph2b3 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=8
xc24  ph2  ph2b4 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=16
xs20  ph2b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=1 m=1  ad=0.203 as=0.203 pd=1.98 ps=1.98
xu20  ph2b0 band0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs21  ph2b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=2 m=2  ad=0.203 as=0.203 pd=1.98 ps=1.98
xu21  ph2b1 band1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs22  ph2b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=4 m=4  ad=0.203 as=0.203 pd=1.98 ps=1.98
xu22  ph2b2 band2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs23  ph2b3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=8 m=8  ad=0.203 as=0.203 pd=1.98 ps=1.98
xu23  ph2b3 band3 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs24  ph2b4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=16 m=16 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu24  ph2b4 band4 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

xc30  ph3  ph3b0 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=1
xc31  ph3  ph3b1 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=2
xc32  ph3  ph3b2 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=4
xc33  ph3  ph3b3 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=8
xc34  ph3  ph3b4 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=16
xs30  ph3b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=1 m=1  ad=0.203 as=0.203 pd=1.98 ps=1.98
xu30  ph3b0 band0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs31  ph3b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=2 m=2  ad=0.203 as=0.203 pd=1.98 ps=1.98
xu31  ph3b1 band1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs32  ph3b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=4 m=4  ad=0.203 as=0.203 pd=1.98 ps=1.98
xu32  ph3b2 band2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs33  ph3b3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=8 m=8  ad=0.203 as=0.203 pd=1.98 ps=1.98
xu33  ph3b3 band3 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs34  ph3b4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=16 m=16 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu34  ph3b4 band4 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

xc40  ph4  ph4b0 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=1
xc41  ph4  ph4b1 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=2
xc42  ph4  ph4b2 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=4
xc43  ph4  ph4b3 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=8
xc44  ph4  ph4b4 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=16
xs40  ph4b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=1 m=1  ad=0.203 as=0.203 pd=1.98 ps=1.98
xu40  ph4b0 band0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs41  ph4b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=2 m=2  ad=0.203 as=0.203 pd=1.98 ps=1.98
xu41  ph4b1 band1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs42  ph4b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=4 m=4  ad=0.203 as=0.203 pd=1.98 ps=1.98
xu42  ph4b2 band2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs43  ph4b3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=8 m=8  ad=0.203 as=0.203 pd=1.98 ps=1.98
xu43  ph4b3 band3 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs44  ph4b4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=16 m=16 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu44  ph4b4 band4 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

xc50  ph5  ph5b0 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=1
xc51  ph5  ph5b1 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=2
xc52  ph5  ph5b2 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=4
xc53  ph5  ph5b3 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=8
xc54  ph5  ph5b4 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=16
xs50  ph5b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=1 m=1  ad=0.203 as=0.203 pd=1.98 ps=1.98
xu50  ph5b0 band0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs51  ph5b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=2 m=2  ad=0.203 as=0.203 pd=1.98 ps=1.98
xu51  ph5b1 band1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs52  ph5b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=4 m=4  ad=0.203 as=0.203 pd=1.98 ps=1.98
xu52  ph5b2 band2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs53  ph5b3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=8 m=8  ad=0.203 as=0.203 pd=1.98 ps=1.98
xu53  ph5b3 band3 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs54  ph5b4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=16 m=16 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu54  ph5b4 band4 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

xc60  ph6  ph6b0 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=1
xc61  ph6  ph6b1 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=2
xc62  ph6  ph6b2 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=4
xc63  ph6  ph6b3 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=8
xc64  ph6  ph6b4 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=16
xs60  ph6b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=1 m=1  ad=0.203 as=0.203 pd=1.98 ps=1.98
xu60  ph6b0 band0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs61  ph6b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=2 m=2  ad=0.203 as=0.203 pd=1.98 ps=1.98
xu61  ph6b1 band1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs62  ph6b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=4 m=4  ad=0.203 as=0.203 pd=1.98 ps=1.98
xu62  ph6b2 band2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs63  ph6b3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=8 m=8  ad=0.203 as=0.203 pd=1.98 ps=1.98
xu63  ph6b3 band3 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs64  ph6b4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=16 m=16 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu64  ph6b4 band4 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

xc70  ph7  ph7b0 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=1
xc71  ph7  ph7b1 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=2
xc72  ph7  ph7b2 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=4
xc73  ph7  ph7b3 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=8
xc74  ph7  ph7b4 sky130_fd_pr__cap_mim_m3_1 w=2.065 l=2.065 m=16
xs70  ph7b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=1 m=1  ad=0.203 as=0.203 pd=1.98 ps=1.98
xu70  ph7b0 band0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs71  ph7b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=2 m=2  ad=0.203 as=0.203 pd=1.98 ps=1.98
xu71  ph7b1 band1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs72  ph7b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=4 m=4  ad=0.203 as=0.203 pd=1.98 ps=1.98
xu72  ph7b2 band2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs73  ph7b3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=8 m=8  ad=0.203 as=0.203 pd=1.98 ps=1.98
xu73  ph7b3 band3 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs74  ph7b4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 mult=16 m=16 ad=0.203 as=0.203 pd=1.98 ps=1.98
xu74  ph7b4 band4 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- fixed load
* 34 fF on every node, with about 50 fF of drawn wiring outside the bank,
* places the bank's middle near 650 MHz at the search code (tt), where the
* pfet_01v8 overdrive keeps the gain near 1.4 GHz/V at 800 MHz
xcf0  ph0  vss  sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0 m=1
xcf1  ph1  vss  sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0 m=1
xcf2  ph2  vss  sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0 m=1
xcf3  ph3  vss  sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0 m=1
xcf4  ph4  vss  sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0 m=1
xcf5  ph5  vss  sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0 m=1
xcf6  ph6  vss  sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0 m=1
xcf7  ph7  vss  sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0 m=1

* ---------------------------------------------------------------- wiring
* The extracted layout carries the wiring load, so none is given here.

.ends ring
