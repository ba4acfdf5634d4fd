* ------------------------------------------------------------------------------
* bias.sp    beta-multiplier bias and buffered DAC window references
* ------------------------------------------------------------------------------

.subckt bias en charge vdd vss nbias pbias vrefhi vreflo

* ------------------------------------------------------------------ control
xenp   enb    en     vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenn   enb    en     vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* The filter switch opens about 40 ns after charge falls, so that the step
* from the buffers' tail boost turning off is absorbed while it still conducts.
xchp   chb    charge vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=8    ad=0.12 as=0.12 pd=1.42 ps=1.42
xchn   chb    charge vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcfp   chf    charge vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcfn   chf    charge vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xchc   chb    vss                 sky130_fd_pr__cap_mim_m3_1 w=6    l=6
xcdp   chd    chb    vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcdn   chd    chb    vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------ beta multiplier
* Weak inversion with K = 8, so the current is PTAT and set by Rs alone
* (n Vt ln 8 / Rs, about 10 uA at 27 C) and does not move with process.
xm1    nb     nb     vss    vss   sky130_fd_pr__nfet_01v8 w=20   l=1    ad=5.8  as=5.8  pd=40.6 ps=40.6
xm2    pbias  nb     src2   vss   sky130_fd_pr__nfet_01v8 w=20   l=1    ad=5.8  as=5.8  pd=40.6 ps=40.6 m=8
xrs    src2   vss    vss          sky130_fd_pr__res_high_po w=0.35 l=12.07
xm3    pbias  pbias  vdd    vdd   sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16 as=1.16 pd=8.6  ps=8.6
xm4    nb     pbias  vdd    vdd   sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16 as=1.16 pd=8.6  ps=8.6

* start-up, off once nb rises
xsu1   sus    enb    vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=6    ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu3   sus    nb     vss    vss   sky130_fd_pr__nfet_01v8 w=8    l=0.5  ad=2.32 as=2.32 pd=16.6 ps=16.6
xsu4   pbias  sus    nb     vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.6  ps=4.6
xsu5   sus    enb    vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down
xoffp  pbias  en     vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoffn  nb     enb    vss    vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoffb  nbias  enb    vss    vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------------ nbias
* Moderate-inversion diode, so the current sources that copy it stay compact.
xm5    nbias  pbias  vdd    vdd   sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16 as=1.16 pd=8.6  ps=8.6
xm6    nbias  nbias  vss    vss   sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58 as=0.58 pd=4.6  ps=4.6

* ------------------------------------------------------------------ reference core
* Diode Vgs (CTAT) plus the PTAT current in Rx, balanced for a flat v0 near 0.8 V.
xm7    v0raw  pbias  vdd    vdd   sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16 as=1.16 pd=8.6  ps=8.6
xrx    v0raw  vd     vss          sky130_fd_pr__res_high_po w=0.35 l=38.15
xm8    vd     vd     vss    vss   sky130_fd_pr__nfet_01v8 w=20   l=1    ad=5.8  as=5.8  pd=40.6 ps=40.6

* rail filter, pole near 0.75 MHz
xrf    v0raw  v0     vss          sky130_fd_pr__res_high_po w=0.35 l=801.45
xcf    v0     vss                 sky130_fd_pr__cap_mim_m3_1 w=11   l=11

* fast charge bypasses the filter resistor, NMOS only, so that the release
* injects the least charge into the filter
xfcn   v0raw  chd    v0     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------ vreflo buffer
* Current sources at half length keep the gate load on pbias small, so the
* beta multiplier starts quickly.
* PMOS pair and NMOS output stage with a pbias load, so the output stage does
* not see the rail through the Miller capacitor. The divider sets a gain of
* 1.25 and the output stiffness keeps the DAC's code-dependent current well
* under one code. The tail and load currents are quadrupled while charge is
* high, so the buffers slew within the start-up budget.
xlot    lotail pbias  vdd    vdd   sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16 as=1.16 pd=8.6  ps=8.6
xlobt   lobst  pbias  vdd    vdd   sky130_fd_pr__pfet_01v8 w=12   l=0.5  ad=3.48 as=3.48 pd=24.6 ps=24.6
xlobs   lotail chf    lobst  vdd   sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.6  ps=8.6
xlopa   loa    lofb   lotail vdd   sky130_fd_pr__pfet_01v8 w=10   l=0.5  ad=2.9  as=2.9  pd=20.6 ps=20.6
xlopb   lox    v0     lotail vdd   sky130_fd_pr__pfet_01v8 w=10   l=0.5  ad=2.9  as=2.9  pd=20.6 ps=20.6
xloma   loa    loa    vss    vss   sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58 as=0.58 pd=4.6  ps=4.6
xlomb   lox    loa    vss    vss   sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58 as=0.58 pd=4.6  ps=4.6
xlo2    vreflo lox    vss    vss   sky130_fd_pr__nfet_01v8 w=12   l=0.5  ad=3.48 as=3.48 pd=24.6 ps=24.6
xlold   vreflo pbias  vdd    vdd   sky130_fd_pr__pfet_01v8 w=12   l=0.5  ad=3.48 as=3.48 pd=24.6 ps=24.6
xlolb   lolbs  pbias  vdd    vdd   sky130_fd_pr__pfet_01v8 w=36   l=0.5  ad=10.4 as=10.4 pd=72.6 ps=72.6
xlols   vreflo chf    lolbs  vdd   sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.6  ps=8.6
xlorz   lox    locz   vss          sky130_fd_pr__res_high_po w=0.35 l=2.04
xlocc   locz   vreflo              sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xlocl   vreflo vss                 sky130_fd_pr__cap_mim_m3_1 w=50   l=50
xlor1   vreflo lofb   vss          sky130_fd_pr__res_high_po w=0.35 l=24.11
xlor2   lofb   vss    vss          sky130_fd_pr__res_high_po w=0.35 l=99.33
xlopd   vreflo enb    vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------ vrefhi buffer
* Gain 1.75 from the divider, so the window ends keep their ratio of 1.4.
xhit    hitail pbias  vdd    vdd   sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16 as=1.16 pd=8.6  ps=8.6
xhibt   hibst  pbias  vdd    vdd   sky130_fd_pr__pfet_01v8 w=12   l=0.5  ad=3.48 as=3.48 pd=24.6 ps=24.6
xhibs   hitail chf    hibst  vdd   sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.6  ps=8.6
xhipa   hia    hifb   hitail vdd   sky130_fd_pr__pfet_01v8 w=10   l=0.5  ad=2.9  as=2.9  pd=20.6 ps=20.6
xhipb   hix    v0     hitail vdd   sky130_fd_pr__pfet_01v8 w=10   l=0.5  ad=2.9  as=2.9  pd=20.6 ps=20.6
xhima   hia    hia    vss    vss   sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58 as=0.58 pd=4.6  ps=4.6
xhimb   hix    hia    vss    vss   sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58 as=0.58 pd=4.6  ps=4.6
* The output stage runs at four times the vreflo current, because every DAC
* bit that is set charges its leg from vrefhi. At the vreflo sizes vrefhi
* sagged 105 mV while the modulator dithered across the 255/256 carry.
xhi2    vrefhi hix    vss    vss   sky130_fd_pr__nfet_01v8 w=48   l=0.5  ad=13.9 as=13.9 pd=96.6 ps=96.6
xhild   vrefhi pbias  vdd    vdd   sky130_fd_pr__pfet_01v8 w=48   l=0.5  ad=13.9 as=13.9 pd=96.6 ps=96.6
xhilb   hilbs  pbias  vdd    vdd   sky130_fd_pr__pfet_01v8 w=36   l=0.5  ad=10.4 as=10.4 pd=72.6 ps=72.6
xhils   vrefhi chf    hilbs  vdd   sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.6  ps=8.6
xhirz   hix    hicz   vss          sky130_fd_pr__res_high_po w=0.35 l=2.04
xhicc   hicz   vrefhi              sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xhicl   vrefhi vss                 sky130_fd_pr__cap_mim_m3_1 w=50   l=50
xhir1   vrefhi hifb   vss          sky130_fd_pr__res_high_po w=0.35 l=74.26
xhir2   hifb   vss    vss          sky130_fd_pr__res_high_po w=0.35 l=99.33
xhipd   vrefhi enb    vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------ wiring (estimate)
cwv0   v0     vss    5f
cwhi   vrefhi vss    20f
cwlo   vreflo vss    20f

.ends bias
