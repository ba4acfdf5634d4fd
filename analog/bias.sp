* ------------------------------------------------------------------------------
* bias.sp    beta-multiplier bias and pfet-threshold DAC window references
* ------------------------------------------------------------------------------

.subckt bias en charge vdd vss nbias pbias vrefhi vreflo

* ------------------------------------------------------------------ control
xenp   enb    en     vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenn   enb    en     vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcfp   chf    charge vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcfn   chf    charge vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------ beta multiplier
* Weak inversion with K = 8, so the current is PTAT and set by Rs alone
* (n Vt ln 8 / Rs, about 10 uA at 27 C) and does not move with process.
* M1 and M2 are 10/1: at 20/1 the 1.6 pF on nb held the loop's last approach
* to 300 ns at ss and -40 C, past the end of the fast charge. Rs is then set
* so the window stays where it was fitted (within 6 mV, -40 to 125 C).
xm1    nb     nb     vss    vss   sky130_fd_pr__nfet_01v8 w=10   l=1    ad=2.9  as=2.9  pd=20.6 ps=20.6
xm2    pbias  nb     src2   vss   sky130_fd_pr__nfet_01v8 w=10   l=1    ad=2.9  as=2.9  pd=20.6 ps=20.6 m=8 mult=8
xrs    src2   vss    vss          sky130_fd_pr__res_high_po w=0.35 l=12.75
xm3    pbias  pbias  vdd    vdd   sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16 as=1.16 pd=8.6  ps=8.6
xm4    nb     pbias  vdd    vdd   sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16 as=1.16 pd=8.6  ps=8.6

* start-up, off once nb or nbias rises. The nbias path turns it off at
* -40 C on the ss corner, where the cold threshold held the nb path off and
* left pbias tied to nb. The pull-up is 0.42/1 so the kick comes within
* 10 ns of enable (0.42/6 took 30 ns at ss and -40 C), and xsu7 pulls pbias
* down as well, so every mirror of pbias charges its node at full current
* until nbias is up (with pbias only tied to nb, nbias took 130 ns there).
xsu1   sus    enb    vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu3   sus    nb     vss    vss   sky130_fd_pr__nfet_01v8 w=8    l=0.5  ad=2.32 as=2.32 pd=16.6 ps=16.6
xsu4   pbias  sus    nb     vss   sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsu7   pbias  sus    vss    vss   sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu5   sus    enb    vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu6   sus    nbias  vss    vss   sky130_fd_pr__nfet_01v8 w=20   l=0.5  ad=5.8  as=5.8  pd=40.6 ps=40.6 m=2 mult=2

* power-down
xoffp  pbias  en     vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoffn  nb     enb    vss    vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoffb  nbias  enb    vss    vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------------ nbias
* Moderate-inversion diode, so the current sources that copy it stay compact.
* Eight copies at about 44 uA charge the nbias gates within the charge time.
xm5    nbias  pbias  vdd    vdd   sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16 as=1.16 pd=8.6  ps=8.6  m=8 mult=8
xm6    nbias  nbias  vss    vss   sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58 as=0.58 pd=4.6  ps=4.6  m=8 mult=8

* ------------------------------------------------------------------ window setting
* The window follows the source-gate voltage Vsg of a diode-connected
* pfet_01v8 of the ring's channel length (2/0.15, body at source, about
* 25 uA), plus an offset that rises with temperature, so the window moves
* with the ring's need over process and temperature. A string across the
* device (R1 wx-wl, R2 wl-wg, R3 wg-vss) sets the levels:
*   width   wx - wl = R1 (Vsg + R2 Isk) / (R1 + R2)
*   wg              = R3 ((Vsg - width) / R2 + I2)
*   vrefhi  wx      = Vsg + wg,  vreflo wl = wx - width
* The PTAT sink Isk cancels the width's drift with Vsg, and the PTAT source
* I2 into the gate node gives the offset its slope. The values were fitted
* on this schematic to the window targets at tt, ss and ff from -40 to
* 125 C. Only this group sets the window (currents at 27 C).
*   Itop  xm7    42.6 uA         R1  xwr1   12.6 kohm
*   I2    xm7g   16.7 uA         R2  xwr2   73.7 kohm
*   Isk   xwsk    5.7 uA         R3  xwr3   24.4 kohm
xm7    wx     pbias  vdd    vdd   sky130_fd_pr__pfet_01v8 w=3.07 l=1    ad=0.89 as=0.89 pd=6.72 ps=6.72 m=15 mult=15
xm7g   wg     pbias  vdd    vdd   sky130_fd_pr__pfet_01v8 w=6.18 l=1    ad=1.79 as=1.79 pd=12.94 ps=12.94
xwsk   wl     nbias  vss    vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.15 as=0.15 pd=1.58 ps=1.58
xwp    vss    wg     wx     wx    sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.6  ps=4.6
xwr1   wx     wl     vss          sky130_fd_pr__res_high_po w=0.35 l=6.90
xwr2   wl     wg     vss          sky130_fd_pr__res_high_po w=0.35 l=57.20
xwr3   wg     vss    vss          sky130_fd_pr__res_high_po w=0.35 l=31.53
* 0.25 pF on each tap holds it against the kick of the buffer input it drives
* while charge is high, which otherwise rings with the buffer.
xwcx   wx     vss                 sky130_fd_pr__cap_mim_m3_1 w=11   l=11
xwcl   wl     vss                 sky130_fd_pr__cap_mim_m3_1 w=11   l=11

* ------------------------------------------------------------------ dividers and filters
* The DAC works at 0.7 of the window and the regulator has a gain of 1/0.7,
* because the five-transistor OTA with an NMOS pair cannot take inputs near
* 1.5 V from a 1.71 V rail. The core is divided by 30 and 70 kohm, one unit
* resistor in parallel 7 and 3 times so the ratio holds, and filtered by
* 8 Mohm and 2 pF, pole near 10 kHz, which keeps the core's noise and the
* rail out of the loop's band.
xhdr1  wx     wxd    vss          sky130_fd_pr__res_high_po w=0.35 l=209.5  m=7 mult=7
xhdr2  wxd    vss    vss          sky130_fd_pr__res_high_po w=0.35 l=209.5  m=3 mult=3
xfrh   wxd    fhi    vss          sky130_fd_pr__res_high_po w=0.35 l=7998.5
xfch   fhi    vss                 sky130_fd_pr__cap_mim_m3_1 w=20   l=20   m=2 mult=2
xldr1  wl     wld    vss          sky130_fd_pr__res_high_po w=0.35 l=209.5  m=7 mult=7
xldr2  wld    vss    vss          sky130_fd_pr__res_high_po w=0.35 l=209.5  m=3 mult=3
xfrl   wld    flo    vss          sky130_fd_pr__res_high_po w=0.35 l=7998.5
xfcl   flo    vss                 sky130_fd_pr__cap_mim_m3_1 w=20   l=20   m=2 mult=2

* ------------------------------------------------------------------ fast charge
* While charge is high each buffer follows its divided core node and charges
* its filter capacitor from its output. At the release the buffer input
* moves to the filter. The switches open about 60 ns after charge falls, so
* the buffers have settled. They are transmission gates, because a single
* device near 1 V with its body at a rail barely conducts. The release
* leaves each filter 1 to 3 mV off the core (the buffer's offset and the
* switches' charge), which the filter gear below removes.
xchp   chb    chf    vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xchn   chb    chf    vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdlp   dly    chb    vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=5    ad=0.12 as=0.12 pd=1.42 ps=1.42
xdln   dly    chb    vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.12 as=0.12 pd=1.42 ps=1.42
xdlc   dly    vss                 sky130_fd_pr__cap_mim_m3_1 w=8    l=8
xdbp   cdb    dly    vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdbn   cdb    dly    vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdfp   cdf    cdb    vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdfn   cdf    cdb    vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhsr   hin    cdf    wxd    vdd   sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xhsrn  hin    cdb    wxd    vss   sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xhsf   hin    cdb    fhi    vdd   sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xhsfn  hin    cdf    fhi    vss   sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xhso   fhi    cdf    vrefhi vdd   sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 m=2 mult=2
xhson  fhi    cdb    vrefhi vss   sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 m=2 mult=2
xlsr   lin    cdf    wld    vdd   sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xlsrn  lin    cdb    wld    vss   sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xlsf   lin    cdb    flo    vdd   sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xlsfn  lin    cdf    flo    vss   sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xlso   flo    cdf    vreflo vdd   sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 m=2 mult=2
xlson  flo    cdb    vreflo vss   sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 m=2 mult=2

* ------------------------------------------------------------------ filter gear
* From the release to about 1 us after enable a PMOS bypasses each filter
* resistor, so the filter settles on the core with a time constant near
* 85 ns. The 10 kHz pole alone would still hold half the release error at
* the 10 us lock time-out.

* timer, about 0.26 uA into 0.4 pF, cleared while charge is on
xtmp   tmr    pbias  vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.12 as=0.12 pd=1.42 ps=1.42
xtmr   tmr    enb    vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtmc   tmr    cdb    vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtmcap tmr    vss                 sky130_fd_pr__cap_mim_m3_1 w=14   l=14
xti1p  tmb    tmr    vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xti1n  tmb    tmr    vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xti2p  tdone  tmb    vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xti2n  tdone  tmb    vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gear while neither charge nor timer
xgnp1  gmid   cdb    vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgnp2  gear   tdone  gmid   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgnn1  gear   cdb    vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgnn2  gear   tdone  vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgbp   gearb  gear   vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgbn   gearb  gear   vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bypass, body at the core side
xghp   wxd    gearb  fhi    wxd   sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xglp   wld    gearb  flo    wld   sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* The dummy turns on one gate delay after the bypass opens and takes back
* its release charge. Widths set for under 16 uV on either reference.
xgdp   gd     gearb  vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgdn   gd     gearb  vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xghd   fhi    gd     fhi    wxd   sky130_fd_pr__pfet_01v8 w=0.94 l=0.15 ad=0.27 as=0.27 pd=2.46 ps=2.46
xgld   flo    gd     flo    wld   sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 ad=0.39 as=0.39 pd=3.28 ps=3.28

* The switches' drains leak about 140 pA from each filter node at 125 C,
* 1.1 mV across 8 Mohm, which the bypass would remove and the filter then
* slowly restore. These off devices return it from the core through their
* 17.5 um2 drains.
xhlk   fhi    wx     wx     wx    sky130_fd_pr__pfet_01v8 w=0.42 l=10   ad=17.5 as=0.12 pd=16.8 ps=1.42
xllk   flo    wl     wl     wl    sky130_fd_pr__pfet_01v8 w=0.42 l=10   ad=17.5 as=0.12 pd=16.8 ps=1.42

* ------------------------------------------------------------------ vrefhi buffer
* Follower of NMOS pair, PMOS mirror and a PMOS source into the DAC. The
* gate is held to the rail by the mirror and a lag network. The pair is long
* against flicker noise. The mirror is short, because the pfet_01v8 threshold
* near 1 V at long channels would leave the pair no drain voltage. The source
* is four mirror devices at four times the mirror current, set by the sink,
* so its gate sits at the mirror's voltage. The output is decoupled by MIM
* over nfet_01v8 gate capacitance.
xhit   hitail nbias  hits   vss   sky130_fd_pr__nfet_01v8 w=20   l=0.5  ad=5.8  as=5.8  pd=40.6 ps=40.6 m=2 mult=2
xhis   hits   en     vss    vss   sky130_fd_pr__nfet_01v8 w=10   l=0.15 ad=2.9  as=2.9  pd=20.6 ps=20.6
xhipa  hid    vrefhi hitail vss   sky130_fd_pr__nfet_01v8 w=20   l=1    ad=5.8  as=5.8  pd=40.6 ps=40.6 m=2 mult=2
xhipb  hig    hin   hitail vss   sky130_fd_pr__nfet_01v8 w=20   l=1    ad=5.8  as=5.8  pd=40.6 ps=40.6 m=2 mult=2
xhima  hid    hid    vdd    vdd   sky130_fd_pr__pfet_01v8 w=20   l=0.3  ad=5.8  as=5.8  pd=40.6 ps=40.6
xhimb  hig    hid    vdd    vdd   sky130_fd_pr__pfet_01v8 w=20   l=0.3  ad=5.8  as=5.8  pd=40.6 ps=40.6
xhirs  hig    hilag  vss          sky130_fd_pr__res_high_po w=1    l=10
xhics  hilag  vdd                 sky130_fd_pr__cap_mim_m3_1 w=20   l=20   m=5 mult=5
xhips  vrefhi hig    vdd    vdd   sky130_fd_pr__pfet_01v8 w=20   l=0.3  ad=5.8  as=5.8  pd=40.6 ps=40.6 m=4 mult=4
xhisk  vrefhi nbias  vss    vss   sky130_fd_pr__nfet_01v8 w=20   l=0.5  ad=5.8  as=5.8  pd=40.6 ps=40.6 m=4 mult=4
xhioff hig    en     vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhipd  vrefhi enb    vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhicm  vrefhi vss                 sky130_fd_pr__cap_mim_m3_1 w=25   l=25   m=4 mult=4
xhicn  vss    vrefhi vss    vss   sky130_fd_pr__nfet_01v8 w=20   l=5    ad=5.8  as=5.8  pd=40.6 ps=40.6 m=20 mult=20

* ------------------------------------------------------------------ vreflo buffer
xlit   litail nbias  lits   vss   sky130_fd_pr__nfet_01v8 w=20   l=0.5  ad=5.8  as=5.8  pd=40.6 ps=40.6 m=2 mult=2
xlis   lits   en     vss    vss   sky130_fd_pr__nfet_01v8 w=10   l=0.15 ad=2.9  as=2.9  pd=20.6 ps=20.6
xlipa  lid    vreflo litail vss   sky130_fd_pr__nfet_01v8 w=20   l=1    ad=5.8  as=5.8  pd=40.6 ps=40.6 m=2 mult=2
xlipb  lig    lin   litail vss   sky130_fd_pr__nfet_01v8 w=20   l=1    ad=5.8  as=5.8  pd=40.6 ps=40.6 m=2 mult=2
xlima  lid    lid    vdd    vdd   sky130_fd_pr__pfet_01v8 w=20   l=0.3  ad=5.8  as=5.8  pd=40.6 ps=40.6
xlimb  lig    lid    vdd    vdd   sky130_fd_pr__pfet_01v8 w=20   l=0.3  ad=5.8  as=5.8  pd=40.6 ps=40.6
xlirs  lig    lilag  vss          sky130_fd_pr__res_high_po w=1    l=10
xlics  lilag  vdd                 sky130_fd_pr__cap_mim_m3_1 w=20   l=20   m=5 mult=5
xlips  vreflo lig    vdd    vdd   sky130_fd_pr__pfet_01v8 w=20   l=0.3  ad=5.8  as=5.8  pd=40.6 ps=40.6 m=4 mult=4
xlisk  vreflo nbias  vss    vss   sky130_fd_pr__nfet_01v8 w=20   l=0.5  ad=5.8  as=5.8  pd=40.6 ps=40.6 m=4 mult=4
xlioff lig    en     vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlipd  vreflo enb    vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlicm  vreflo vss                 sky130_fd_pr__cap_mim_m3_1 w=25   l=25   m=4 mult=4
xlicn  vss    vreflo vss    vss   sky130_fd_pr__nfet_01v8 w=20   l=5    ad=5.8  as=5.8  pd=40.6 ps=40.6 m=20 mult=20

* ------------------------------------------------------------------ wiring (estimate)
cwfh   fhi    vss    5f
cwfl   flo    vss    5f
cwhi   vrefhi vss    20f
cwlo   vreflo vss    20f
cwhn   hin    vss    2f
cwln   lin    vss    2f

.ends bias
