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
xm1    nb     nb     vss    vss   sky130_fd_pr__nfet_01v8 w=20   l=1    ad=5.8  as=5.8  pd=40.6 ps=40.6
xm2    pbias  nb     src2   vss   sky130_fd_pr__nfet_01v8 w=20   l=1    ad=5.8  as=5.8  pd=40.6 ps=40.6 m=8 mult=8
xrs    src2   vss    vss          sky130_fd_pr__res_high_po w=0.35 l=12.07
xm3    pbias  pbias  vdd    vdd   sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16 as=1.16 pd=8.6  ps=8.6
xm4    nb     pbias  vdd    vdd   sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16 as=1.16 pd=8.6  ps=8.6

* start-up, off once nb rises
xsu1   sus    enb    vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=6    ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu3   sus    nb     vss    vss   sky130_fd_pr__nfet_01v8 w=8    l=0.5  ad=2.32 as=2.32 pd=16.6 ps=16.6
xsu4   pbias  sus    nb     vss   sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsu5   sus    enb    vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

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
* The window follows the source-gate voltage Vsg of a pfet_01v8 at a fixed
* current density (four 10/2 devices at about 22 uA), which moves by about -0.8 mV/K
* and with the pfet corner as the ring's speed does. A tapped string across
* the pfet multiplies it: vrefhi = Vsg (R1 + R2 + R3) / (R1 + R2) and
* vreflo = Vsg (R2 + R3) / (R1 + R2), so R1 sets the width and R3 the
* offset. Only this group sets the window.
*   R1  wx - wl     40 kohm
*   R2  wl - wg    210 kohm
*   R3  wg - vss    20 kohm
xm7    wx     pbias  vdd    vdd   sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16 as=1.16 pd=8.6  ps=8.6  m=4 mult=4
xwp    vss    wg     wx     wx    sky130_fd_pr__pfet_01v8 w=10   l=2    ad=2.9  as=2.9  pd=20.6 ps=20.6 m=4 mult=4
xwr1   wx     wl     vss          sky130_fd_pr__res_high_po w=0.35 l=39.15
xwr2   wl     wg     vss          sky130_fd_pr__res_high_po w=0.35 l=209.15
xwr3   wg     vss    vss          sky130_fd_pr__res_high_po w=0.35 l=19.15
* 0.25 pF on each tap holds it against the kick of the buffer input it drives
* while charge is high, which otherwise rings with the buffer.
xwcx   wx     vss                 sky130_fd_pr__cap_mim_m3_1 w=11   l=11
xwcl   wl     vss                 sky130_fd_pr__cap_mim_m3_1 w=11   l=11

* ------------------------------------------------------------------ fast charge
* While charge is high each buffer follows the raw core node and charges its
* own filter capacitor from its output. At the release the buffer input
* moves to the filter, which then holds the raw level to within the
* buffer's offset. The switches are transmission gates, because a single
* device near 1.2 V with its body at a rail barely conducts, and their two
* halves are equally wide, so that their release charges cancel.
xchp   chb    chf    vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xchn   chb    chf    vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* The switches follow charge about 30 ns late, so each buffer has settled
* from the end of its boost before its filter is let go.
xdlp   dly    chb    vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
xdln   dly    chb    vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.12 as=0.12 pd=1.42 ps=1.42
xdlc   dly    vss                 sky130_fd_pr__cap_mim_m3_1 w=8    l=8
xdbp   cdb    dly    vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdbn   cdb    dly    vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdfp   cdf    cdb    vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdfn   cdf    cdb    vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xhsr   hin    cdf    wx     vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.6  ps=4.6
xhsrn  hin    cdb    wx     vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhsf   hin    cdb    fhi    vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.6  ps=4.6
xhsfn  hin    cdf    fhi    vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhso   fhi    cdf    vrefhi vdd   sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9  as=2.9  pd=20.6 ps=20.6 m=4 mult=4
xhson  fhi    cdb    vrefhi vss   sky130_fd_pr__nfet_01v8 w=10   l=0.15 ad=2.9  as=2.9  pd=20.6 ps=20.6 m=4 mult=4
xlsr   lin    cdf    wl     vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.6  ps=4.6
xlsrn  lin    cdb    wl     vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsf   lin    cdb    flo    vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.6  ps=4.6
xlsfn  lin    cdf    flo    vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlso   flo    cdf    vreflo vdd   sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9  as=2.9  pd=20.6 ps=20.6 m=4 mult=4
xlson  flo    cdb    vreflo vss   sky130_fd_pr__nfet_01v8 w=10   l=0.15 ad=2.9  as=2.9  pd=20.6 ps=20.6 m=4 mult=4

* ------------------------------------------------------------------ rail and noise filters
* 2 Mohm and 8 pF, pole near 10 kHz, so the core's noise and the rail stay
* out of the loop's band.
xfrh   wx     fhi    vss          sky130_fd_pr__res_high_po w=0.35 l=1999.15
xfch   fhi    vss                 sky130_fd_pr__cap_mim_m3_1 w=20   l=20   m=10 mult=10
xfrl   wl     flo    vss          sky130_fd_pr__res_high_po w=0.35 l=1999.15
xfcl   flo    vss                 sky130_fd_pr__cap_mim_m3_1 w=20   l=20   m=10 mult=10

* ------------------------------------------------------------------ vrefhi buffer
* Follower of NMOS pair, PMOS mirror and a PMOS source into the DAC, with the
* gate held to the rail by the mirror and a lag network whose 11 pF MIM to
* the rail puts its zero near 4 MHz, well below the crossover. The pair is long
* against flicker noise. The mirror is short, because the pfet_01v8 threshold
* near 1 V at long channels would leave the pair no drain voltage.
xhit   hitail nbias  hits   vss   sky130_fd_pr__nfet_01v8 w=20   l=0.5  ad=5.8  as=5.8  pd=40.6 ps=40.6 m=2 mult=2
xhis   hits   en     vss    vss   sky130_fd_pr__nfet_01v8 w=10   l=0.15 ad=2.9  as=2.9  pd=20.6 ps=20.6
xhipa  hid    vrefhi hitail vss   sky130_fd_pr__nfet_01v8 w=20   l=1    ad=5.8  as=5.8  pd=40.6 ps=40.6 m=2 mult=2
xhipb  hig    hin    hitail vss   sky130_fd_pr__nfet_01v8 w=20   l=1    ad=5.8  as=5.8  pd=40.6 ps=40.6 m=2 mult=2
xhima  hid    hid    vdd    vdd   sky130_fd_pr__pfet_01v8 w=20   l=0.3  ad=5.8  as=5.8  pd=40.6 ps=40.6
xhimb  hig    hid    vdd    vdd   sky130_fd_pr__pfet_01v8 w=20   l=0.3  ad=5.8  as=5.8  pd=40.6 ps=40.6
xhirs  hig    hilag  vss          sky130_fd_pr__res_high_po w=1    l=10
xhics  hilag  vdd               sky130_fd_pr__cap_mim_m3_1 w=20   l=20   m=5 mult=5
xhips  vrefhi hig    vdd    vdd   sky130_fd_pr__pfet_01v8 w=20   l=0.3  ad=5.8  as=5.8  pd=40.6 ps=40.6 m=4 mult=4
xhisk  vrefhi nbias  vss    vss   sky130_fd_pr__nfet_01v8 w=20   l=0.5  ad=5.8  as=5.8  pd=40.6 ps=40.6 m=4 mult=4
xhioff hig    en     vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* decoupling, MIM over nfet_01v8 gate capacitance
xhicm  vrefhi vss                 sky130_fd_pr__cap_mim_m3_1 w=25   l=25   m=8 mult=8
xhicn  vss    vrefhi vss    vss   sky130_fd_pr__nfet_01v8 w=20   l=5    ad=5.8  as=5.8  pd=40.6 ps=40.6 m=40 mult=40

* ------------------------------------------------------------------ vreflo buffer
xlot   lotail nbias  lots   vss   sky130_fd_pr__nfet_01v8 w=20   l=0.5  ad=5.8  as=5.8  pd=40.6 ps=40.6 m=2 mult=2
xlos   lots   en     vss    vss   sky130_fd_pr__nfet_01v8 w=10   l=0.15 ad=2.9  as=2.9  pd=20.6 ps=20.6
xlopa  lod    vreflo lotail vss   sky130_fd_pr__nfet_01v8 w=20   l=1    ad=5.8  as=5.8  pd=40.6 ps=40.6 m=2 mult=2
xlopb  log    lin    lotail vss   sky130_fd_pr__nfet_01v8 w=20   l=1    ad=5.8  as=5.8  pd=40.6 ps=40.6 m=2 mult=2
xloma  lod    lod    vdd    vdd   sky130_fd_pr__pfet_01v8 w=20   l=0.3  ad=5.8  as=5.8  pd=40.6 ps=40.6
xlomb  log    lod    vdd    vdd   sky130_fd_pr__pfet_01v8 w=20   l=0.3  ad=5.8  as=5.8  pd=40.6 ps=40.6
xlors  log    lolag  vss          sky130_fd_pr__res_high_po w=1    l=10
xlocs  lolag  vdd               sky130_fd_pr__cap_mim_m3_1 w=20   l=20   m=5 mult=5
xlops  vreflo log    vdd    vdd   sky130_fd_pr__pfet_01v8 w=20   l=0.3  ad=5.8  as=5.8  pd=40.6 ps=40.6 m=4 mult=4
xlosk  vreflo nbias  vss    vss   sky130_fd_pr__nfet_01v8 w=20   l=0.5  ad=5.8  as=5.8  pd=40.6 ps=40.6 m=4 mult=4
xlooff log    en     vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlocm  vreflo vss                 sky130_fd_pr__cap_mim_m3_1 w=25   l=25   m=8 mult=8
xlocn  vss    vreflo vss    vss   sky130_fd_pr__nfet_01v8 w=20   l=5    ad=5.8  as=5.8  pd=40.6 ps=40.6 m=40 mult=40

* ------------------------------------------------------------------ wiring (estimate)
cwfh   fhi    vss    5f
cwfl   flo    vss    5f
cwhn   hin    vss    2f
cwln   lin    vss    2f
cwhi   vrefhi vss    20f
cwlo   vreflo vss    20f

.ends bias
