Regulator, DAC and reference notes
==================================

These notes record what failed while the bias, DAC and regulator were
designed, with the cause and the fix or the open item. Sections 1 to 6 cover
the first cut. Sections 7 to 14 cover the second revision, whose window
follows a pfet_01v8 threshold. All figures come from the regulator and DAC
benches and from scratch decks on the schematic, run one corner at a time
while the blocks were designed. Noise and jitter figures are estimates from
``.noise`` and say so.

1 Reference temperature drift
-----------------------------

A strong-inversion beta multiplier times a resistor gave references that rose
by 60 % from -40 to 125 C, because the product I R follows 1/(mu R). The
multiplier now runs in weak inversion with K = 8, so its current is
n Vt ln 8 / Rs and does not move with process.

2 Reference source impedance and DAC linearity
----------------------------------------------

A voltage-mode R-2R ladder draws a code-dependent current from its references.
A reference impedance above about 0.25 % of the unit resistance puts the MSB
step out of the DNL budget, so each reference is buffered.

3 Reference buffers and the rail
--------------------------------

The first buffers had an NMOS input pair and a PMOS common-source output stage.
Above the dominant pole the Miller capacitor ties the PMOS gate to the output,
so the rail reached vrefhi at about 0 dB at 10 MHz. A PMOS pair with an NMOS
output stage reached about 22 dB at 20 MHz.

4 Start-up of the references
----------------------------

With a 0.75 MHz rail filter bypassed while charge was high, the references
still crept by about 1.5 % after the release, so ref_settle_ns was 615 to
1002 ns against 250 ns.

5 DAC switch resistance
-----------------------

With the switch wells at vdd the vreflo switches measured about 1 kohm and
the MSB step was 1.3 codes short. The switch PMOS wells sit at vrefhi, and
every series R is longer than a unit by half the switch resistance.

6 Regulator rail rejection and headroom
---------------------------------------

The first pass device (1000/0.15) had an output conductance of about 4 mS at
3.5 mA, and with 300 pF the rejection at 20 MHz was 16 to 21 dB.

7 Window that follows a pfet_01v8 threshold
-------------------------------------------

The window is built from the source-gate voltage of a diode-connected
pfet_01v8 of the ring's channel length (2/0.15, body at source), plus an offset
that rises with temperature. A string across the device sets both ends, a
PTAT sink on the lower tap holds the width, and a PTAT source into the gate
tap sets the slope. The six values were fitted on the schematic (bias alone,
operating points) to the ring's window targets at tt, ss and ff and at -40, 27
and 125 C. A first fit with ideal PTAT currents missed by up to 35 mV once the
kit's mirrors and the buffers' dividers were in place, so the fit was redone
on the schematic.

The fitted window in vreg (bias alone, schematic, regulator gain 1/0.7
applied) is given in the following table against the targets.

======  ======  ==================  ==================  =========
corner  temp    vreg at code 0      vreg at code 511    width
======  ======  ==================  ==================  =========
tt      -40 C   1.294 (+0.006)      1.500 (+0.012)      0.206
tt       27 C   1.280 (+0.006)      1.481 (+0.007)      0.201
tt      125 C   1.269 (+0.014)      1.463 (+0.008)      0.194
ss      -40 C   1.338 (-0.023)      1.549 (-0.012)      0.211
ss       27 C   1.326 (-0.022)      1.532 (-0.016)      0.206
ss      125 C   1.308 (-0.021)      1.506 (-0.023)      0.198
ff      -40 C   1.223 (+0.012)      1.421 (+0.010)      0.198
ff       27 C   1.212 (+0.014)      1.404 (+0.006)      0.193
ff      125 C   1.211 (+0.030)      1.399 (+0.018)      0.188
======  ======  ==================  ==================  =========

The levels hold the targets to within 30 mV. The width stays within -6 % and
+5.5 % of 0.2 V, just outside the +-5 % asked for at ss, -40 C and ff, 125 C.
At the regulator bench's own corners (schematic, whole chain) the window is
1.284 to 1.486 V at tt, 1.312 to 1.512 V at ss (125 C) and 1.228 to 1.426 V at
ff (-40 C). The temperature coefficient in vreg is -0.1 to -0.3 mV/K, as the
ring's window targets ask, rather than the -0.8 to -0.9 mV/K first expected.

8 Buffer input range and the regulator's gain
---------------------------------------------

With the window near 1.5 V, neither the reference followers nor the
regulator's five-transistor OTA worked. Their NMOS pair sits below a PMOS
mirror whose source-gate voltage is near 1 V, so at 1.71 V the pair had no
drain voltage left above about 1.3 V. The regulator regulated vreg to 36 mV
above its reference at 1.48 V, with its tail at 0.67 V and the diode node at
0.72 V. A gain of 1/0.7 in the reference buffers alone cured the buffers but
not the OTA. The DAC therefore runs at 0.7 of the window (0.89 to 1.04 V at
tt), the buffers are unity followers of a 0.7 divider on the core, and the
regulator has a 3 and 7 kohm feedback divider. The cost is noise. The ladder's
13 nV/rtHz and the OTA's input noise reach vreg multiplied by 1.43, and the
divider adds about 8 nV/rtHz.

9 Regulator rail rejection
--------------------------

The rail reaches vreg through the pass device's output conductance and
through its gate, which must move with the rail. Each attempt was measured
with the regulator bench's AC decks on the schematic.

==  ==================================================================  ===================
#   change                                                              rejection at 20 MHz
==  ==================================================================  ===================
1   pass 2000/0.5 (0.4 mS), 315 pF of MIM over nfet_01v8, lag network    18.1 to 19.5 dB (tt)
    with an nfet_01v8 capacitor to the rail
2   cascode PMOS with its gate a fixed drop below the rail, lag and      36.3 to 38.7 dB (tt,
    cascode-bias capacitors as MIM                                       2 to 3 mA, 1.27 V)
3   the same at the new window (vreg to 1.49 V, 2.5 to 5 mA)             24.8 to 32.1 dB (tt)
==  ==================================================================  ===================

Attempt 1 showed that the gate did not follow the rail. The lag capacitor's
nfet_01v8 channel coupled the node to the substrate as strongly as its gate
did to the rail, so the lag node moved with only 0.82 of the rail. With MIM
and a cascode the pass device's gate and drain both follow the rail. At the
new window's top the cascode has only 0.3 V across both devices at tt and
0.2 V at ss, and its rejection falls to 20.4 dB at ff and 15.1 dB at ss.
A smaller cascode-bias capacitor, which the ring's start needs, cost about
1.5 dB at tt.
Rejection and headroom conflict at the window's top, so the row stays unmet
with the best figure of attempt 3.

10 Noise of the chain
---------------------

The chain's noise at vreg is taken to the ring at 2.1 GHz/V and through a
type-II loop (damping 0.707, -3 dB bandwidth 3 MHz) from 10 kHz to 50 MHz.
This is an estimate from ``.noise``, at code 256 with the ring's current as an
ideal source. The attempts at tt are listed below.

==  ================================================================  ==========
#   change                                                            jitter
==  ================================================================  ==========
1   first cut (0.75 MHz reference filter, 40 kohm ladder)              34 ps
2   10 kHz reference filter, new buffers and regulator, 40 kohm        16.8 ps
    ladder, unstable regulator loop
3   stable regulator (lag network)                                     12.5 ps
4   10 kohm ladder, larger OTA pair                                    8.0 ps
5   MIM lag capacitors and cascode (window near 1.2 V, unity gain)     7.8 ps
6   window near 1.5 V, DAC at 0.7 and regulator gain 1/0.7             10.9 ps
==  ================================================================  ==========

The breakdown at 4 MHz after attempt 6 is the ladder (about 18 nV/rtHz at
vreg), the regulator's OTA pair (about 12 nV/rtHz), the reference followers'
pairs (about 6 nV/rtHz each) and the feedback divider (about 8 nV/rtHz). The
switches that connect the followers to their filters added 7 to 9 nV/rtHz
until they were widened. The 7.5 ps target is met by no corner of the final
design (10.9 ps at tt, 13.2 ps at ss, 9.3 ps at ff).

11 Reference settling
---------------------

The reference filters have their pole near 10 kHz and must be charged within
250 ns of the bias enable. The attempts below were judged in a scratch deck
of the bias alone, then in the regulator bench against the operating point,
not against the run's last value, because the filters' last creep is far
slower than the run.

==  ==================================================================  ==================
#   change                                                              error at 250 ns
==  ==================================================================  ==================
1   a copy of the core at 32 times the current drives the filters        filters not charged
    through bypass switches                                              (see below)
2   each buffer follows the raw core while charge is high and charges    +2.0 and +0.9 mV
    its filter from its output (window near 1.2 V, unity)                (tt)
3   the same with a gain of 1/0.7 in the buffers, the filter on the      -5.4 and -5.3 mV
    buffer's feedback tap                                                (bias alone, tt)
4   transmission gates across the filter resistors                       filters 4.5 % low
5   attempt 2 with the DAC at 0.7 of the window, followers restored,     -3.9 and -3.3 mV (tt),
    wider switches                                                       +3.8 and +0.4 mV (ss),
                                                                         -2.9 and -3.2 mV (ff)
6   attempt 5, then a PMOS across each filter resistor until a timer     +0.28 and +0.62 mV
    about 1 us after enable (filter gear), the buffer input and the      (tt, settled by
    precharge switches 1 and 2 um wide                                   239 ns)
7   attempt 5 with the filter gear, the switches as in attempt 5, and    -2.57 and -2.63 mV (tt),
    a leakage return on each filter node (kept)                          +2.15 and -0.84 mV (ss),
                                                                         -1.50 and -2.40 mV (ff)
==  ==================================================================  ==================

Attempt 1 failed for two reasons. The copy loaded pbias with about 1 pF, which
slowed the beta multiplier's start by about 100 ns. The MIM capacitors had
been given mult alone, which only scales their mismatch, so they were one
unit's size. Every MIM and multi-finger device now carries m and mult equal.
In attempts 3 to 5 the buffers overshoot while they start and ring against
their lag networks, and the core itself creeps by about 3 mV after the
release as the beta multiplier settles. The allowed error is 0.5 % of the
DAC's window, 0.7 mV. The row stays unmet. The errors come from the core's own
slow settling and from the buffer offset frozen into the filter, and neither
shrinks with a longer delay before the release.

Since the multiplier change of section 17 the core is within a few microvolts
of its operating point 250 ns after enable at tt (scratch deck of bias, DAC
at code 272 and regulator into a resistor, 40 us). What the release leaves
in the filters is then the whole error, -1.9 and -1.6 mV at tt, and the
10 kHz pole keeps half of it for 11 us (tail constant 16.3 us, -0.96 and
-0.79 mV at 11 us). That is what moved the range ends of the loop model
(model notes, section 7.17).

The filter gear of attempts 6 and 7 closes a PMOS across each 8 Mohm
resistor from the release until a timer ends, so each filter settles on the
divided core with a time constant near 85 ns, set by the core's source
impedance. The timer ends at 1.09, 1.45 and 0.81 us after enable at tt, ss
and ff. The failures met on the way, each in a scratch deck of bias, DAC and
regulator at the corner named, were these.

* A transmission gate as the bypass left a kick of -0.15 to -0.74 mV when it
  opened (tt), because its NMOS barely conducts near 1 V and its full gate
  swing couples. The bypass is a PMOS with its body at the core side.
* A dummy gated with the bypass's own edge took its charge back through the
  bypass, which was still on, and did nothing. The dummy's gate is now one
  inverter later, and its width was set so that each reference moves by
  under 16 uV at tt, ss and ff.
* At ss (125 C) the gear settled the filters 1.1 mV above their operating
  point, because the switches' drains leak about 140 pA from each filter
  node and the 8 Mohm turns that into an offset, which the bypass removes
  and the filter then restores over 16 us. A long-channel PMOS held off,
  with a 17.5 um2 drain on the filter node and its well on the core node,
  returns the current (within 10 uV at tt, ss and ff).
* Wells of the switches at the references forward-biased while the
  references came up, and the filters started 10 to 1000 mV off.
* An 8 um switch that moved the buffer input to the filter at the end of
  the gear kicked the references by 1.5 to 3.8 mV (tt, ss, ff).

In attempt 6 the buffer followed the core until the end of the gear, so the
DAC saw the settled core from about 200 ns on, and the row was met at tt
(239 ns, regulator bench on the scratch copy). Its 1 um switch from the
filter to the buffer input, on in lock, put its own noise on the buffer
input, and with 1 and 2 um switches throughout the rail rejection at the
references fell to 29.8 dB and the vreg noise rose to 29.7 nV/rtHz (tt).
With the lock switch back at 8 um and only the others small, the
rejection was 33.3 dB at tt. Attempt 7 keeps every switch as in attempt 5
and adds the gear and the leakage return. The regulator bench gave the
figures below (schematic, ``signoff sim`` at each corner, attempt 5 on
27877e7 and attempt 7 on 607808b).

======================================  =============  =============  =============
figure                                  tt             ss             ff
======================================  =============  =============  =============
ref_settle_ns, attempt 5                1190 (bound)   1190 (bound)   1190 (bound)
ref_settle_ns, attempt 7                353            408            381
ref_psrr_20mhz_db, attempt 5            36.9           33.1           41.9
ref_psrr_20mhz_db, attempt 7            37.9           34.0           39.8
noise_nv, attempt 5                     25.2           27.7           22.1
noise_nv, attempt 7                     25.1           27.6           22.1
psrr_20mhz_db, attempt 5                26.1           14.9           21.4
psrr_20mhz_db, attempt 7                26.1           14.7           21.3
headroom_mv, attempt 5                  174.6          156.8          181.0
headroom_mv, attempt 7                  174.6          155.3          181.0
======================================  =============  =============  =============

At ss the window moved up by 1.1 mV, because the filters no longer sit
below the core by the leakage offset, and the rejection at vreg fell by
0.2 dB. At ff the rejection at the references fell from 41.9 to 39.8 dB. The DAC bench at tt (16.5 codes of carry glitch, DNL 0.17 LSB,
monotonic) and the start-up bench at tt and ss (ring_start 170.4 and
172.2 ns, 175.4 ns at ss and -40 C) gave the figures of attempt 5 again.
The row stays unmet with attempt 7, at 353 to 408 ns. After the gear the
references stay within 16 uV (0.06 code) of their operating point at every
corner (scratch decks, 3 us), against 0.96 mV at 11 us before.

12 DAC carry glitch
-------------------

A one-code step across 127/128, 255/256 and 383/384, both ways, with every bit
driven through 1 kohm with 100 ps edges from one instant, must move vdac by at
most one code at any instant. The bench measures the largest distance from
the level before the step over the following reference cycle, in codes of
the mean step, so a clean step gives one code plus its DNL.

==  =================================================================  =========
#   change                                                             worst
==  =================================================================  =========
1   10 kohm ladder, switches four times wider, 21 pF per reference      12.8 codes
2   equal NMOS and PMOS widths in every switch, 100 pF per reference    7.5 codes
3   cross-coupled NOR gates for each bit, so one switch opens before    17.4 codes
    the other closes (21 pF per reference)
==  =================================================================  =========

Attempt 2 left the followers ringing at start-up, because 100 pF moved their
crossover below the lag network's zero, so the decoupling went back to 21 pF.
The design keeps the switches of attempt 2 with 21 pF, which gives 16.6 codes
in the DAC bench at tt (DNL 0.17 LSB). Attempt 3 showed that the kick is not a
short through both switches of a leg. It is the charge of the switch gates,
about 0.5 pC for a carry of nine bits, which moves vrefhi by about 48 mV and
vreflo by about 32 mV against 21 pF. The non-overlapping gates were taken out
again. Smaller switches (which the 10 kohm ladder does not allow within the
DNL budget) or much more decoupling with the followers compensated for it
are the remaining levers.

13 Start-up at ss and -40 C
---------------------------

At ss and -40 C the beta multiplier stayed in a second state. The start-up
device stayed on because its pull-down (8/0.5, gate at nb near 0.55 V) was
held off by the cold threshold, and pbias was tied to nb. Three changes were
tried in a scratch deck of the bias alone.

==  ====================================================  ==================================
#   change                                                result
==  ====================================================  ==================================
1   pull-down as four copies of the multiplier's 20/1     starts at ss -40 C, but at tt the
    device                                                references miss the charge window
                                                          (vreflo 657 mV low)
2   one copy, and the pull-up at 20 um length             stuck at ss -40 C, slower at tt
3   a second pull-down from nbias (20/0.5, two fingers)   starts at ss -40 C and at tt
==  ====================================================  ==================================

With attempt 3 the multiplier starts at ss and -40 C, but the core needs
about 300 ns to settle there, so the filters are let go before the core is up
and the references stay near 0 V for tens of microseconds. The start-up bench
at ss and -40 C therefore still finds no ring start.

14 Revised window targets
-------------------------

The ring's window targets were later revised to a 0.16 V window and a law of
1.5 Vsg - 0.098 V + 1.95 mV/K, because the ring spreads 0.27 V from ss to ff
against 0.15 V for Vsg. The core of section 7 has a gain near one on Vsg.
A fit of its six values to the revised targets ended 36 to 47 mV low at ss
and 24 to 47 mV high at ff (in vreg), outside the +-0.02 V that the ff corner
allows, so the core keeps the first revision's values. A gain of 1.5 needs the
string to multiply Vsg (the gate on a tap of a divider across the device),
which is not built.

15 Figures of the design
------------------------

The figures below come from the regulator bench on the schematic at its own
corners (tt at 27 C, ss at 1.71 V and 125 C, ff at 1.89 V and -40 C), with
the ring's current as a resistor or an ideal source of 2.5 to 5 mA across the
window. Noise and jitter are estimates from ``.noise`` at code 256.

=======================================  ===============  ===============  ===============
figure                                   tt               ss               ff
=======================================  ===============  ===============  ===============
vreflo, vrefhi (DAC scale)               0.895, 1.036 V   0.913, 1.052 V   0.856, 0.995 V
vreg window, code 0 to 511               1.284-1.486 V    1.312-1.512 V    1.228-1.426 V
closed-loop bandwidth, worst load        36.3 MHz         29.1 MHz         42.4 MHz
phase margin, worst load                 59.1 deg         62.8 deg         58.3 deg
rail rejection at vreg, 20 MHz           24.8-32.1 dB     15.1-34.3 dB     20.4-26.9 dB
rail rejection at the references         29.4 dB          28.0 dB          31.7 dB
headroom at the window top, 5 mA         180 mV           158 mV           196 mV
vreg noise, 3 to 50 MHz average          24.6 nV/rtHz     26.7 nV/rtHz     21.7 nV/rtHz
chain jitter estimate                    10.9 ps          13.2 ps          9.3 ps
references 250 ns after enable           -3.9, -3.3 mV    +3.8, +0.4 mV    -2.8, -3.2 mV
chain power (bias, DAC, regulator)       2.46 mW          2.43 mW          2.61 mW
=======================================  ===============  ===============  ===============

The rail rejection is given from the top of the window to its bottom, and the
top is the worst. The noise density at vreg is given in the next table
(V/rtHz at the frequency named).

======  ========  ========  ========  ========  ========  ========
corner  10 kHz    100 kHz   1 MHz     3 MHz     10 MHz    20 MHz
======  ========  ========  ========  ========  ========  ========
tt      647 n     77.5 n    32.1 n    29.2 n    31.9 n    29.5 n
ss      445 n     74.1 n    37.8 n    36.3 n    37.9 n    31.1 n
ff      716 n     82.5 n    28.2 n    24.1 n    25.6 n    25.7 n
======  ========  ========  ========  ========  ========  ========

The start-up bench (bias, DAC, regulator and ring from zero, schematic) gives
a ring start of 152.3, 148.4 and 135.8 ns after the regulator's enable at tt,
ss and ff, and a frequency error at the first search sample of 6.9, 8.1 and
7.2 %. In the DAC bench at tt the DNL is 0.17 LSB, the INL 0.37 LSB, the
output is monotonic, and the carry glitch is 16.6 codes.

From the bias alone (operating points, schematic), vreg at code 511 moves by
-0.24, -0.27 and -0.15 mV/K at tt, ss and ff from -40 to 125 C, and at code 0
by -0.17, -0.19 and -0.09 mV/K.

16 Supply bench
---------------

The supply bench runs bias, DAC, regulator, ring and eight loaded buffers as
transistors at the band and code nearest 800 MHz, with 20 mV peak-to-peak at
20 MHz on one or more rails. The bias, DAC and regulator share the rail vddr,
the buffers have vddb, and the dummy clock loads sit on vdd. The first run at
tt read 545 ps peak-to-peak, because the ring's period grew by 2.4 % within
its window and the edge error against a straight grid measured that drift.

The drift comes from the start. At the operating point the start devices hold
ph0 and ph7 low against the ring's PMOS, so the ring draws more current than
it does running, and the pass device's gate and its lag capacitor sit about
80 mV low. After the release vreg overshoots by 58 mV within 9 ns and returns
as the lag capacitor charges, with a time constant near 40 ns. In a quiet
scratch run at band 7 and code 272 (tt, schematic) the frequency fell from
840 to 782 MHz and stayed within 0.01 % of its final value after 250 ns. The
first ring's open bank units added a creep of their own, which the ring's
weak pull-ups have since removed. The band search in short tuning runs (12 ns
after the start) reads the frequency 7 to 8 % high, so the first bench ran
its ring near 736 MHz.

The bench now works in three steps.

1. The tuning sweep, which measures the settled ring (ring notes), gives
   the band and code for 800 MHz from a chain of bands 0, 8 and 16 at the
   search code and one chain at each DAC end of the chosen band, the two
   ends side by side. The ring is then started at its running point at that
   band and code (ring notes, section 6): two load runs, the first from the
   held ring, each followed by the regulator's operating point with the
   ring's mean current as its load. The code is corrected once with the
   sweep's DAC gain when the second load run's frequency is more than 1.5 %
   off, and more than 5 % off voids the run.
2. The quiet twin and the three toned runs start from the running point,
   with vreg, the regulator's inner nodes and the ring and buffer nodes set
   by ``.ic`` and the bias and DAC nodes by ``.nodeset``.
3. After 10 ns each run records clk0 for 200 ns (four tone periods) at
   100 steps a cycle, with the KLU solver. Between 200 and 100 steps the
   figures moved by at most 0.07 ps at tt, all upwards. Each toned edge is
   paired with the same edge of the quiet twin, and their difference is the
   tone's edge shift. A common offset and rate are fitted out together with
   the tone's sine and cosine, and the figure is the peak-to-peak of what is
   left. ngspice is deterministic, so any drift left in the quiet run
   cancels edge by edge. The quiet run's frequency must change by less than
   0.3 % across the window.

Before the running start, one quiet run of 250 ns from the held ring ended
in a snapshot of every node, and the window runs started from it. Those
windows did not lie in the regulator's settling tail: at tt the quiet twin
changed its frequency by -0.004 % across the window, as it does now, and it
ran at 802.79 MHz against 802.78 MHz now. The running start takes the place
of the 250 ns run.

The figures are given in the following table (schematic, noiseless, so they
are the deterministic supply-induced jitter, ``signoff sim`` on this tree, the
column before from the same command on the tree of commit 27877e7).

=========================  ===============  ==========  ==========  ==========  ==========  =====
figure                     tone on          tt before   tt          ss          ff          limit
=========================  ===============  ==========  ==========  ==========  ==========  =====
jitter_pp_ps               vdd, vddr, vddb  11.02 ps    10.92 ps    12.23 ps    21.48 ps    10 ps
regulator_rail_pp_ps       vddr             11.75 ps    11.84 ps    12.99 ps    22.64 ps    5 ps
buffer_rail_pp_ps          vddb             1.73 ps     1.74 ps     1.91 ps     1.83 ps     3 ps
band, code                                  7, 263      7, 263      2, 245      10, 258
quiet twin (MHz)                            802.79      802.78      802.28      803.04
=========================  ===============  ==========  ==========  ==========  ==========  =====

The tone part, the peak-to-peak of the 20 MHz component alone, is 9.75,
10.68 and 1.66 ps at tt, 10.59, 11.42 and 1.84 ps at ss and 18.44, 19.60 and
1.34 ps at ff. The quiet twin changed its frequency across the window by
-0.004, +0.002 and +0.003 % at tt, ss and ff. The clean-clone run of commit
4148a77, before the change, gave 11.0, 12.3 and 21.3 ps for the whole rail
and 11.8, 13.0 and 22.5 ps for the regulator rail, so the running start
moves no figure by more than 0.2 ps.

The CPU time of the bench is given in the next table, from ``/usr/bin/time``
of the whole ``signoff sim`` run, on a machine shared with other simulations
(load average 6 to 10 on eight cores).

=============  =====================  =====================
corner         before: CPU, wall      after: CPU, wall
=============  =====================  =====================
tt             850.5 s, 9:29          736.6 s, 7:00
ss                                    753.0 s, 7:15
ff                                    932.3 s, 8:51
=============  =====================  =====================

The aim was a third of the CPU, and it is not reached. The four window runs
take about 560 s at tt, before and after. The search takes about 150 s of
CPU, before and after, but now about 110 s of wall time with its ends side
by side, and the 250 ns settle run (121 s) became a start of about 25 s. A
window at 50 steps a cycle would halve its steps, but the spacing window ran
its ring 5 % fast at that step (ring notes, section 6), so the windows keep
100 steps.

The buffers meet their share. The regulator's path gives twice its 5 ps, in
line with the rail rejection of section 9 at the ring's gain, and the whole
rail sits just above the 10 ps row. The tone on vddr and the tone on vddb
partly cancel, so the whole rail reads less than the regulator's path alone.

17 Start sequence and the start pulse
-------------------------------------

A fault run with the start pulse on ph0 alone (the ring's start fault) found
that the ring also started without its pulse. The sequence released start
50 ns after the regulator's enable, but the pass gate then still slewed its
31 pF shunt from the rail on the OTA's 220 uA tail, so vreg stayed at 0 V for
about 130 ns and the ring started from vreg's ramp. The start pulse did
nothing. At ss and -40 C the references did not come up inside the charge
window (section 13), so vreg stayed at 0 V.

Three changes, judged first in scratch decks of the bias alone (nine points,
tt, ss and ff at -40, 27 and 125 C) and of the start-up deck, then in the
start-up bench (schematic, runs of 149b12a at tt, ss and ff):

==  ===========================================================  =====================================
#   change                                                       result
==  ===========================================================  =====================================
1   start-up pull-up 0.42/1 (was 0.42/6) and a second            core within 1 % by 201 ns at ss and
    pull-down on pbias while the start-up is on                  -40 C (was 315 ns), overshoot
2   M1 and M2 of the multiplier at 10/1 (was 20/1), Rs           core within 1 % by 101 ns at every
    12.75 um so the window stays where it was fitted             point; window within 6 mV of before
3   regulator enabled with the bias, start held through the      ring_start 170.3, 172.1 and 169.8 ns
    charge and five cycles after it, and a start assist:         at tt, ss and ff, 175.9 ns at ss and
    below about 0.6 V of vreg a 220 uA sink pulls the pass       -40 C; vreg within 4 % of its level
    gate beside the OTA                                          at the release
==  ===========================================================  =====================================

A sink of eight units overshot vreg by 0.25 V; four units overshoot by 30 to
80 mV before the release. With the pulse on ph0 alone the ring now does not
start within the run at tt (the run length, 312.5 ns, is printed), so the
start fault is caught by ring_start. The regulator bench after the change
(schematic, runs of 149b12a, before the minimum load of the next table) gives the figures below. The references'
rail rejection rose from 29.4, 28.0 and 31.7 dB, and now meets its row. The
smaller multiplier devices are the only change on that path, and the cause
of the rise was not traced further.

=======================================  ===============  ===============  ===============
figure                                   tt               ss               ff
=======================================  ===============  ===============  ===============
vreflo, vrefhi (DAC scale)               0.895, 1.036 V
closed-loop bandwidth, worst load        36.3 MHz         28.9 MHz         43.0 MHz
rail rejection at vreg, 20 MHz, top      26.0 dB          15.6 dB          21.6 dB
rail rejection at the references         37.3 dB          33.4 dB          40.3 dB
vreg noise, 3 to 50 MHz average          24.7 nV/rtHz     26.9 nV/rtHz     21.7 nV/rtHz
bandwidth at 125 C and 1.71 V            26.1 MHz (tt)    28.9 MHz         23.1 MHz
=======================================  ===============  ===============  ===============

At tt the references are still 3.4 and 2.8 mV from their operating point
250 ns after enable (the hold step of section 11, unchanged).

The regulator's bandwidth at ff, 125 C and 1.71 V stayed at 23.1 MHz, at
the 2.5 mA end of the window. A minimum load of nbias units on vreg raises
the pass device's gm there (schematic, regulator bench at ff on 149b12a with
each load added):

==  ==========================  ======================  ======================
#   minimum load                bandwidth, ff 125 C      chain power, tt and ff
==  ==========================  ======================  ======================
1   ten units                   29.0 MHz                4.35 mW at ff 125 C
2   four units                  25.6 MHz                3.24 mW at ff
3   six units (kept)            26.7 MHz                3.29 and 3.53 mW
==  ==========================  ======================  ======================

With six units the tt figures are 41.3 MHz, 58.2 deg, 26.1 dB of rail
rejection at the window top, 25.2 nV/rtHz and 175 mV of headroom.

The first-sample error the start-up bench prints (7.6, 7.3 and 7.7 %) is
measured against a settled run that holds start at its operating point and
judges the ring 12 to 21 ns after the release, inside the 58 mV overshoot of
section 16, so it overstates the error; it is not a row.

18 Load steps
-------------

The regulator answers a load step slowly. Its OTA delivers about 110 uA of
its 220 uA tail into the pass gate, whose 640 ohm and 31 pF shunt it must
slew, so vreg overshoots after a drop in load and returns as the shunt
charges. With the ring replaced by a current step from 8.46 to 5.0 mA (tt,
code 0, schematic, scratch deck) vreg rose above its final value as the
table shows.

=======  ==============
time     vreg above end
=======  ==============
10 ns    55 mV
23 ns    27 mV
50 ns    9 mV
100 ns   1.4 mV
300 ns   settled
=======  ==============

This is the step that the ring makes when its start input is released,
because the held ring draws 8.46 mA through the start devices (tt, band 10,
code 277) against about 5 mA running. Runs of 400 ns from the held ring (tt,
schematic, tuning deck) give the ring frequency over the windows below.

=================  ===========  ===========  ===========  ===========
point              12-23 ns     50-60 ns     100-110 ns   350-400 ns
=================  ===========  ===========  ===========  ===========
band 0, code 511   1131.3 MHz   1067.4 MHz   1049.7 MHz   1045.1 MHz
band 10, code 277  792.3 MHz    752.3 MHz    741.2 MHz    738.4 MHz
band 31, code 0    457.5 MHz    433.4 MHz    427.1 MHz    425.4 MHz
=================  ===========  ===========  ===========  ===========

A band step changes the ring's load far less, because a larger bank
capacitance lowers the frequency by nearly the same ratio. Two steps were run
at the search code 272 on the settled ring (tt, schematic, chained tuning
deck started at the running point), and vreg was averaged over each ring
cycle.

==============  ===============  ================  ===================  ===================
step            ring (MHz)       largest change    beyond 1 mV after    beyond 0.1 mV after
==============  ===============  ================  ===================  ===================
band 6 to 7     795.8 to 782.4   +0.03 mV          never                never
band 16 to 8    659.8 to 762.5   -0.70 mV at 1 ns  never                20.7 ns
==============  ===============  ================  ===================  ===================

The step of one band near 800 MHz leaves vreg within 0.1 mV. The search's
first step of eight bands dips vreg by 0.7 mV, and the ring runs 1.9 MHz
slow 2 ns after the step, 0.6 MHz slow at 10 ns and within 0.15 MHz from
20 ns on.

The band search's dwells see the start's overshoot when the search begins
soon after the release, and after that only the disturbance of each band
step.

19 Bench run time
-----------------

The DAC bench solved 512 operating points, each from gmin stepping, and took
404 s of CPU at tt. The failures met while it was shortened are listed
below, each with its cause and fix (schematic, runs at tt on the bench's own
decks).

* A single ``.dc`` sweep of one code source, with each bit decoded from it,
  gave the same levels within 0.8 nV but took 0.86 s a code. Newton did not
  continue from the previous point, even with only the bias connected,
  because the reference buffers hold their charge. The sweep now solves
  eight anchor codes in full and starts every other code from the nearest
  anchor's bias and regulator nodes (``.nodeset``, reltol 1e-5), which takes
  about 20 Newton steps a code instead of about 400. The bench took 69 s.
* Node sets on the ladder's own nodes stopped convergence a few codes away
  from the anchor, so the ladder is left free.
* Solver notes that ngspice writes to stderr landed inside the node values
  printed to the log and garbled them. The states and the regulator's
  dropout points are now written to files of their own, and every bench's
  ngspice run now keeps stderr in a file of its own (``NAME.err`` beside
  ``NAME.log``), both read for errors.
* Source stepping landed on another operating point with vrefhi 53 mV high,
  and the older gmin stepping scattered single codes by up to 97 uV
  (0.35 LSB). The default gmin stepping matches reltol 1e-6 within 0.5 nV,
  and the node-set path lands on the same value.
* At ff, -40 C and 1.89 V the anchor's nodes do not lead to convergence, so
  the bench falls back to the full solve there, and it still takes about
  500 s at that corner.

The supply bench's window was kept at four tone periods. A shorter window
lowers the whole-rail and regulator-rail figures (11.13 ps at four periods,
10.72 at three, 10.57 at two and 9.63 at one and a half, tt, from the records
of one run), because the first period holds the regulator's answer to the
tone switching on, so a shorter window would ease two rows that are missed.

The chain's own benches were trimmed again for CPU without changing a
definition, a sweep point or a figure. Each now prints its CPU, ngspice
included, as its last line.

* The start-up bench's sequence and latched runs hold the ring still for
  their first 160 and 145 ns. That part now runs at a 100 ps step and
  writes every node at its end, and the rest of the run starts from those
  levels (``.ic`` on every node) at the ring's step of 50 a cycle. The held
  part keeps its record from 10 ns before its end (from 90 ns in the
  latched run, before the start pulse), and a ph0 that swings more than
  half of vreg there sends the run back to the whole deck, so a ring that
  escapes by itself is still seen. A latched or held ring moves ph0 by up
  to 0.15 V there (ss), and a running ring swings it fully. The sequence
  run still starts from vreg and every ring node at 0 V.
* The split moves no figure. A whole sequence deck and the split deck gave
  the same ring_start (170.522 ns) and the same vreg at 160 ns (1.4428 V)
  in scratch runs at tt with every cell in one netlist. ``signoff sim``,
  whose netlist holds the bench's cells alone, gave 170.386 ns before and
  after, so the 0.136 ns between the two comes from the order of the cells
  in the netlist.
* The regulator bench's settling run ends at 500 ns instead of 1.2 us. It
  reads a settling time exactly up to 440 ns, and the figures are unchanged
  (354.3 ns at tt, 407.8 ns at ss). Its other decks are operating points,
  AC and ``.noise``.
* The DAC bench's operating points run on KLU. At tt a 64-code deck took
  4.0 and 4.3 s with KLU against 4.5 and 5.2 s without, run in turn, and
  eight codes at ff took 10.5 s against 14.3 s. The levels agree within
  0.1 uV.

The DAC bench was meant to start every code cold once the first eight codes
needed gmin stepping, but it counted the solver's notes in the log, and
since those notes go to stderr the switch never happened. It now reads
both. At ff and -40 C every code still needs gmin stepping, from the node
sets or from a cold start alike, at about 1 s a code. The cause was found in
scratch decks at ff. The switch drivers' outputs (xdac.e0 to xdac.e8) start
Newton at 0 V, and a driver whose output must sit at the rail does not
converge from there. With node sets on the drivers as well, the anchor code
converged without gmin stepping, but a driver's node set that is wrong for
the code fails again, so each code would need a deck of its own. Several
copies of the chain in one deck ran slower than the same codes in turn
(eight copies took 61 s against about 10 s), because ngspice's subcircuit
expansion grows faster than the copies. A ``.dc`` sweep of a Gray-coded
code source landed on wrong operating points (5.9 mV at code 1). At ss and
-40 C the node sets converge, and the bench takes about 1.5 minutes there.

The table gives each bench's CPU, ngspice included, and its figures on the
schematic. The tt runs before and after were made the same way, the start-up
bench by ``signoff sim`` (tt and tt at -40 C side by side, so its CPU covers
both) and the others alone with the corner's header and the cells in one
netlist. The other corners were run the second way. The machine carried
other simulations throughout (load average 7 to 11 on 8 cores), which
inflates CPU by up to a third: the DAC's unchanged carry run took 24 s in
one run and 33 s in another.

=============  ===============  =======  =======  =====================================================
Bench          Corner           Commit   CPU (s)  Figures
=============  ===============  =======  =======  =====================================================
startup        tt, tt -40 C     cc27629  253.5    ring_start 170.39 and 169.90 ns, latch_start 161.51
                                                  and 161.68 ns, first sample 7.139 and 6.386 %
startup        tt, tt -40 C     1cdc1c6  158.0    ring_start 170.39 and 169.90 ns, latch_start 161.51
                                                  and 161.69 ns, first sample 7.139 and 6.385 %
startup        ss               f134e34  83.1     ring_start 172.44 ns, latch_start 163.47 ns,
                                                  first sample 7.03 %
startup        ss -40 C         f134e34  76.6     ring_start 175.26 ns, latch_start 163.89 ns,
                                                  first sample 4.82 %
startup        ff               f134e34  82.6     ring_start 170.04 ns, latch_start 160.35 ns,
                                                  first sample 6.95 %
regulator      tt               cc27629  25.4     bandwidth 41.31 MHz, margin 58.09 deg, rail 26.11 dB,
                                                  headroom 174.6 mV, noise 25.14 nV/rtHz,
                                                  reference rail 36.68 dB, settling 354.3 ns
regulator      tt               1fc24ae  25.8     the same figures
regulator      ss               1fc24ae  23.3     bandwidth 33.65 MHz, margin 61.48 deg, rail 14.77 dB,
                                                  headroom 155.6 mV, noise 27.59 nV/rtHz,
                                                  reference rail 33.11 dB, settling 407.8 ns
regulator      ff               1fc24ae  30.5     bandwidth 47.70 MHz, margin 57.64 deg, rail 20.82 dB,
                                                  headroom 176.7 mV, noise 22.02 nV/rtHz,
                                                  reference rail 40.30 dB, settling 379.9 ns
regulator      ff 125 C 1.71 V  1fc24ae  22.0     bandwidth 26.68 MHz, margin 62.59 deg
dac_linearity  tt               cc27629  79.9     DNL 0.171 LSB, INL 0.363 LSB, monotonic, carry glitch
                                                  16.62 codes
dac_linearity  tt               27f009a  89.3     the same figures
dac_linearity  ss               27f009a  86.0     DNL 0.163 LSB, INL 0.326 LSB, monotonic, carry glitch
                                                  14.31 codes
dac_linearity  ss -40 C         27f009a  92.5     DNL 7.97 LSB, INL 10.53 LSB, not monotonic, carry
                                                  glitch 16.56 codes
dac_linearity  ff               27f009a  581.9    DNL 0.256 LSB, INL 0.295 LSB, monotonic, carry glitch
                                                  18.25 codes
=============  ===============  =======  =======  =====================================================

Every figure keeps its side of its limit. Reference settling, rail
rejection, the carry glitch and the DAC's rows at ss and -40 C stay missed
as before. The start-up bench now takes 1.3 to 1.4 minutes a corner and the
regulator bench under half a minute. The DAC bench at ff stays near
10 minutes, far above its aim of 2 minutes a corner, for the reason given
above.

One ``.dc`` sweep for the DAC bench was tried once more in scratch decks at
ff (-40 C, 1.89 V) on the schematic cells of d3f6ffc, with KLU, the bench's
load and its references. A source vcode was swept from 0.5 in steps of 1, and
each bit came from a behavioural source of v(vcode) times vdd. The sweep
does not continue from the previous code, so it saves nothing. The table
gives each deck with the points after the first that fell back to a full
operating-point solve, and its CPU.

==========================================================  ========  =======
Scratch deck at ff                                          Fallback  CPU (s)
==========================================================  ========  =======
whole chain, codes 0 to 31                                  31 of 31  38.2
the same, sweep iteration limit (itl2) 200                  31 of 31  60.1
the same, itl2 1000                                         31 of 31  295.9
the same, bias and regulator node sets from code 0          31 of 31  144.8
the same, 1 Tohm on every node                              31 of 31  50.2
the same, 1 kohm on vcode and on every bench source         31 of 31  37.9
whole chain, code 0 held over 9 points                      2 of 8    5.6
bias alone, nothing swept, 31 points                        2 of 30   1.8
DAC alone between fixed references, codes 0 to 15           15 of 15  16.6
the same, drivers as ideal inverting sources                0 of 15   1.1
the same, real drivers for bits 4 to 8 only, vcode loaded   0 of 15   0.6
the same, each code held for two points                     29 of 31  22.8
the same, bits ramped over 4 points a code                  33 of 64  32.4
the same, absolute current tolerance 1 uA                   14 of 15  1.7
the same, code 0 held over 9 points                         0 of 8    1.3
the same, code 1 held over 9 points                         8 of 8    11.7
one driver alone, input at 1.8 to 1.89 V in 10 points       2 of 9    0.4
==========================================================  ========  =======

The fallbacks follow the bit drivers whose output is low. With vcode loaded
by 1 kohm, the DAC alone fell back exactly at the codes that set a bit with a
real driver (8 of 15 with real drivers on bits 0 and 8, 12 of 15 on bits 0
and 1). With nothing swept it fell back at every point of codes 1, 2, 3 and
256, so Newton fails even from its own solution there, and a lone driver
with its output low does so at some points as well. Such an output sits
30 nV above ground (xdac.e0 at code 1), and a pull-up or pull-down of
1 Gohm on it changed nothing. A longer iteration limit only spends more
Newton steps before the same fallback. Looser tolerances or a shunt on
every node made the DAC's fallbacks cheap, but not the whole chain's, whose
fallback restarts the bias and the regulator from zero. A shunt would also
load the 8 Mohm reference filters, so neither is used.

The DAC bench therefore keeps its separate operating points. The bench at
d3f6ffc, run by ``signoff sim signoff/laneclock.toml dac_linearity --corner
tt`` (which runs tt at -40 C as well), printed 1.2 minutes of CPU at tt
(DNL 0.171 LSB, INL 0.365 LSB, monotonic, carry glitch 16.53 codes) and
1.1 minutes at tt and -40 C (DNL 1.054 LSB, INL 0.977 LSB, not monotonic,
carry glitch 14.85 codes), 141 s together. At ff it still takes about
10 minutes against its aim of 2 minutes a corner. Why Newton stalls on the
drivers with their output low at ff and -40 C is not yet known.

20 Open items
-------------

The items below stay open, with their figures in sections 15 and 16.

* Rail rejection at vreg and at the references (section 9).
* The chain's jitter estimate (section 10).
* Reference settling (section 11).
* The carry glitch (section 12).
* The window law with a gain of 1.5 on Vsg (section 14).
* Power of the chain, 3.3 to 3.5 mW against the 1.5 mW budget.
* The supply figures (sections 16 and 21).

21 Supply bench at the lock point
---------------------------------

The supply bench now runs at the lock point of word 8 (ring notes, section
7), the band that the search picks at the search code and the code that puts
it at 800 MHz, in place of the tuning sweep's band and code. The quiet twin
must run within 1 % of 800 MHz, or the bench stops with an error.

The toned runs used to start 10 ns before their window, and the chain's
answer to the tone switching on put a decaying offset into the edge shift.
The bench now prints, for each toned run, the mean edge shift over the first
and the last tone period of the window, before any offset or rate is removed.
A first run with the tone on 60 ns before a window of two tone periods (tt,
commit 9e32c53) still showed that offset. With the tone and its harmonic
fitted out, the mean shift of the whole-rail run over the window's four
quarters was -4.37, -3.74, -3.50 and -3.55 ps, so it stops moving about
110 ns after the tone starts. The first tone period then read 10.05 ps peak
to peak and the second 9.46 ps. The tone now runs 120 ns before the window.

The window holds two tone periods. At 800 MHz every tone period holds 40
ring edges at the same tone phases, so a settled response gives the same
peak-to-peak over one period as over four, and the drift of the mean is read
between the window's two periods. With the 120 ns lead the mean moved by
-0.18, -0.15 and -0.03 ps from the first period to the second (whole rail,
regulator rail and buffer rail, tt), and the two periods alone read 9.84 and
9.51 ps for the whole rail and 10.65 and 10.50 ps for the regulator rail, so
the figure still holds up to 0.3 ps of the start.

The figures before and after are given in the next table (schematic,
``signoff sim``, before on the tree of commit cc27629 and after on 6d1d23c).
The drift is that of the mean edge shift from the window's first tone period
to its last.

=========================  ===========  ===========  ===========  ===========  =======
figure                     tt before    tt           ss           ff           limit
=========================  ===========  ===========  ===========  ===========  =======
band, code                 7, 263       7, 259       2, 237       10, 255
quiet twin (MHz)           802.79       800.52       800.58       800.71
jitter_pp_ps               9.81         9.84         10.24        14.87        10 ps
regulator_rail_pp_ps       10.88        10.65        11.04        16.49        5 ps
buffer_rail_pp_ps          1.75         1.73         1.85         1.74         3 ps
drift, whole rail (ps)                  -0.18        +0.03        -0.01
CPU (s)                    708          536          431          583
=========================  ===========  ===========  ===========  ===========  =======

Every figure stays on its side of the limit at tt. The whole rail rises by
0.03 ps and the regulator rail falls by 0.23 ps. The tone part alone rises
from 8.52 to 9.63 ps for the whole rail and from 9.52 to 10.52 ps for the
regulator rail, because the old window opened while the chain's answer to
the tone was still building up, and the offset that it carried raised the
total instead.

At ss and ff the bench was run after the change only. Against the
clean-clone run of 4fe6025, the whole rail falls from 11.68 to 10.24 ps at ss
and from 20.90 to 14.87 ps at ff, and the regulator rail from 12.59 to
11.04 ps and from 22.33 to 16.49 ps. Every figure stays on its side of its
limit. The fall at ff is larger than the start's share seen at tt, and
without a run of the old bench at ff on this tree the parts of the lead, the
shorter window and the lock point's code (255 against 258) are not
separated.

The CPU times come from ``/usr/bin/time`` of the whole ``signoff sim`` run
with one worker (``MODEL_JOBS=1``, and for the run before an export of
cc27629 with its two worker counts set to one) on a machine shared with other
simulations (load average 8 to 12 on eight cores). The lock point replaces the tuning
sweep's three chains and two starts, and the four window runs hold 220 ns
each against 210 ns before. The bench still takes about twice the four
minutes of its share, because the four windows are 880 ns at 100 steps a
cycle.

22 Supply bench time step and lock point
----------------------------------------

The supply bench takes the lock point from the plan (ring notes, section 9)
in place of the search of section 7 of the ring notes, so one load run and
one or two code runs come before the four windows. The windows themselves
are unchanged, and they take about 95 % of the bench's CPU.

The figures on the extracted ring are given in the next table (``signoff
sim`` at one corner with one core and one worker, tt on commit 171cd53 and
ss and ff on 41e6770, whose benches are the same). No run of the bench
before the change was made on the extracted ring.

======================  ======  ======  ======  =====
figure                  tt      ss      ff      limit
======================  ======  ======  ======  =====
band, code              3, 262  0, 316  5, 258
quiet twin (MHz)        801.32  801.43  800.19
jitter_pp_ps            9.67    13.28   17.41   10 ps
regulator_rail_pp_ps    10.52   14.27   18.85   5 ps
buffer_rail_pp_ps       1.72    1.87    1.87    3 ps
drift, whole rail (ps)  -0.10   +0.12   -0.02
CPU (s)                 434     409     507
======================  ======  ======  ======  =====

Every figure stays on its side of its limit. Against the schematic runs of
section 21, the whole rail moves by -0.17 ps at tt, +3.04 ps at ss and
+2.54 ps at ff, and the regulator rail by -0.13, +3.23 and +2.36 ps. At ss
the lock point moved from band 2 at code 237 to band 0 at code 316, because
band 0 of the extracted ring runs below 800 MHz at the search code there
(ring notes, section 9). Without a run of the search on the extracted ring at
ss and ff, the parts of the ring's layout and of the lock point in these
moves are not separated.

The windows keep 100 steps a cycle. The same bench at 50 steps, from the
same lock point at tt, gave the figures of the next table. The whole rail
crossed its 10 ps limit and the buffer rail fell by more than a third, so 50 steps are
too coarse for these figures.

======================  =========  ========
figure                  100 steps  50 steps
======================  =========  ========
quiet twin (MHz)        801.32     800.47
jitter_pp_ps            9.67       10.75
regulator_rail_pp_ps    10.52      10.34
buffer_rail_pp_ps       1.72       1.07
drift, whole rail (ps)  -0.10      -0.06
CPU (s)                 434        335
======================  =========  ========

The quiet twin and the toned runs were kept as four decks. Four copies of
the circuit in one deck would save three model loads against about 100 s of
CPU in each window, and would run the four windows on one core in place of
two. The cost of a model load was not measured.

23 DAC and regulator bench run time
-----------------------------------

At ff (-40 C, 1.89 V) every code of the DAC sweep still falls back to gmin
stepping, which costs about 1.2 s of CPU a code and about 10 minutes for the
bench. Three more solver settings were tried in scratch decks, each on codes
64 to 79 of the bench's own cold sweep deck at ff (the clean-clone run of
48201cb, schematic cells), one ngspice run at a time.
The table gives the fallbacks, the CPU and the largest change of vdac
against the bench's own deck.

=====================================  ==========================  =======  =============
Deck                                   Fallbacks                   CPU (s)  vdac change
=====================================  ==========================  =======  =============
the bench's deck                       16 of 16 (6 to true gmin)   19.2
``noopiter``                           16 of 16 (6 to true gmin)   18.8     0
``gminsteps=10`` (stepwise gmin)       16 of 16, source stepping   12.2     +17.2 uV
``noopiter gminsteps=10``              16 of 16, source stepping   13.4     +17.2 uV
``gmin=1e-11``                         16 of 16 (15 to true gmin)  21.7     +66 to +68 uV
=====================================  ==========================  =======  =============

Skipping the first Newton attempt saves nothing, because the dynamic gmin
stepping that follows takes most of the iterations. Stepwise gmin stepping
fails at every code and hands over to source stepping, which lands 17 uV
(0.06 LSB) above the full solve on 13 of the 16 codes and on it at the
other three, so the levels would scatter the DNL. A tenfold device gmin
raises every level by about 67 uV and converges no better. None of them is
used, and the DAC bench is unchanged.

The bench's own CPU at tt was measured again on this tree (``signoff sim
signoff/laneclock.toml dac_linearity --corner tt``, commit 3460a53, the tt and
tt at -40 C runs side by side): 1.2 minutes each, with DNL 0.171 LSB, INL
0.365 LSB, monotonic and a carry glitch of 16.53 codes at tt, and DNL
1.054 LSB, not monotonic and 14.85 codes at tt and -40 C.

The regulator bench was not changed. On the same tree it took 0.3 minutes
at tt and 0.2 minutes at tt, 125 C and 1.71 V, within its aim of half a
minute, with the figures of the clean-clone run at tt (bandwidth 41.26 MHz,
margin 58.16 deg, rail 26.12 dB, headroom 174.6 mV, noise 25.14 nV/rtHz,
reference rail 37.90 dB, settling 353.3 ns).

24 Supply bench run time
------------------------

The supply bench's lock point now starts from the planned code, and where
the first load run lands on the band that the search keeps, one check run
follows it (ring notes, section 12). Four decks then come before the
windows in place of ten at tt and ss. The four windows are unchanged and
take about 95 % of the bench's CPU. Each is a deck of its own with 220 ns at
100 steps a cycle.

The figures and CPU are given in the next table (extracted ring, ``signoff
sim`` at one corner with two workers, on a machine that carried other
simulations with a load average of 7 to 9 on eight cores). The columns of
48201cb are those of the clean-clone run under CI's load. The check runs of
c0d9263 landed within 0.33 % of 800 MHz, so its figures stand for 8f0b335,
which corrects a load run only beyond 0.5 %.

======================  =========  =========  =========  =========  =========  =========
figure                  tt before  tt         ss before  ss         ff before  ff
======================  =========  =========  =========  =========  =========  =========
commit                  3460a53    c0d9263    48201cb    c0d9263    48201cb    c0d9263
band, code              7, 234     7, 235     3, 225     3, 225     10, 264    10, 267
quiet twin (MHz)        799.22     799.79     798.77     798.77     799.16     801.29
jitter_pp_ps            8.638      8.147      10.695     10.891     17.656     16.523
regulator_rail_pp_ps    9.545      9.031      11.516     11.714     18.786     18.021
buffer_rail_pp_ps       1.647      1.742      1.885      1.922      2.032      1.757
drift, whole rail (ps)  -0.138     -0.161     +0.013     +0.017     -0.055     -0.045
CPU (min)               10.4       7.8        11.1       8.4        13.1       11.5
======================  =========  =========  =========  =========  =========  =========

The figures follow the lock point's code more than anything else here. At
tt the check run now lands on code 235 in place of 234, and the whole rail
and the regulator rail fall by about 0.5 ps, with tone parts of 8.040,
8.928 and 1.716 ps against 8.670, 9.533 and 1.672 ps. A setting of the plan
made while the lock point was changed locked tt at code 237 and gave
8.185, 8.981 and 1.775 ps, close to code 235. The same bench at code 234,
with the lock point taken from the first run (d6384cd, later withdrawn,
ring notes, section 12), gave 8.752, 9.587 and 1.753 ps with tone parts
within 0.03 ps of the run before, and at ss and ff, at the codes of the run
before, it gave tone parts within 0.02 ps of that run as well. A change of
one code near 234 thus moves the regulator's path by about 0.5 ps while the
buffer rail stays. The bench reports the figure at the code where its
check run lands, and the cause of the step was not looked for. At ss the
check run lands on the code of the run before, the tone parts agree within
0.02 ps (10.625, 11.432 and 1.855 ps against 10.608, 11.422 and 1.858 ps),
and the totals rise by up to 0.20 ps, which the start of the runs, not the
tone, accounts for. At ff the check run lands on code 267 in place of 264,
and the whole rail falls by 1.13 ps, the regulator rail by 0.77 ps and the
buffer rail by 0.28 ps (tone parts 16.526, 17.668 and 1.288 ps against
17.295, 18.434 and 1.371 ps). Every figure keeps its side of its limit.

The lock point's CPU at tt fell from 32 to 9 s (ring notes, section 12).
The levers for the windows were measured as follows, and none was kept.

* The quiet twin and the three toned copies in one netlist, each copy a
  subcircuit on rails of its own (tt, code 234, 50 steps a cycle, one
  ngspice run with ``rusage``). Subcircuit expansion took 56.5 s and
  parsing 18.6 s, against about 1.2 and 0.4 s for one copy alone, and the
  run took 584 s of CPU, about what the four decks at 100 steps took in
  the run of 3460a53. The shared time axis did not rescue the coarse step,
  because the whole rail read 10.11 ps and the regulator rail 10.85 ps,
  against 8.64 and 9.54 ps.
* The quiet twin left out, with each toned run against a straight line
  through the twin's own edges (the records of the run of 3460a53). The
  twin's edges depart from a line by 0.49 ps peak to peak and from a
  parabola by 0.24 ps, and the buffer rail moved from 1.647 to 1.909 ps,
  so the twin stays.
* The whole-rail run replaced by the sum of the regulator-rail and
  buffer-rail shifts, edge by edge (same records). The sum read 8.576 ps
  against 8.638 ps measured, with 0.23 ps peak to peak between them, which
  the tone on vdd (the dummy loads) and the rails acting together must
  account for. The run stays, because its error at ff is not known.
* Device bypass (``.option bypass=1``) cut the Newton iterations of a load
  run by 4 % (1813 against 1893), a gain that the machine's load hid, so
  it was not kept.

The bench therefore stays at 8 to 12 minutes of CPU a corner, against its aim
of 3. A window's CPU goes into device evaluation (about 75 % of the
analysis time in the runs above), at about four Newton iterations a time
point, so the remaining levers are the 120 ns lead and the window of two
tone periods, which the settling of section 21 sets. A step between 50 and
100 a cycle was not tried.

25 DAC sweep from one anchor
----------------------------

At ff and -40 C every point of the DAC sweep fell back to gmin stepping
(section 23), which took the bench to 7.9 CPU minutes in the clean-clone
run of 1137184. The cause is the bit inverters. From the cold start of an
operating point the Newton iteration does not find their outputs, and node
sets on the bias and regulator do not change that. In a scratch deck at ff,
node sets on the nine inverter outputs at their settled levels brought the
operating point at code 32 to 9 Newton iterations. Without them it fell
back to gmin stepping, with node sets on the bias, the regulator and the
switch outputs of the same code as well.

Node sets are fixed for a deck, so the bench now gives the guess through
each inverter device's initial-condition vector (``ic``, the drain, gate and
body voltages), set with ``alter`` before every operating point. It only
places the first Newton iterate, as a node set does, and leaves the
solution unchanged. With node sets from the bias and regulator state at
code 256 and this guess, every code converges in about ten iterations at
every corner. The sweep is therefore one deck of 512 operating points after
one cold operating point at the anchor, and the carry run's first
operating point is started the same way. Each ``op`` in ngspice keeps its
plot, and every later ``op`` walks all of them, so the deck destroys each
plot once its level is printed. With the plots kept, 160 codes took 16.6 s
of CPU in place of 4.2 s.

Two ways of starting each code from its neighbour's solution were tried
first, and neither works in this setup:

* A ``dc`` sweep of one code source that drives the nine bits through B
  sources. The ngspice start-up file that signoff writes selects the hs
  compatibility mode, in which every point of a ``dc`` sweep is solved as a
  cold operating point. A sweep of an unconnected source at tt fell back to
  gmin stepping at 5 of 5 points. Without that mode 2 of 4 unchanged points
  still fell back, and with B-source bits the fallback landed on wrong
  operating points (0.829 V at code 2 against 0.896 V).
* ``op`` after ``op``. Each one starts from the devices' default junction
  voltages, whatever the last solution was.

The levels were compared with those of the sweep before, code by code. The
next table gives the largest difference at each corner. The runs before
are the clean-clone run of 1137184, whose levels at tt a run of 8b55228
repeated exactly, and at tt and -40 C that run of 8b55228. The runs after
are ``signoff sim -j 2 signoff/laneclock.toml dac_linearity --corner C`` on
d3f55af, whose sweep the later commits keep (schematic cells).

==============  ================  ============
Corner          Largest change    In LSB
==============  ================  ============
tt              0.136 uV          0.0005
tt, -40 C       0.115 uV          0.0004
ss              0.156 uV          0.0006
ss, -40 C       0.147 uV          0.0005
ff              0.120 uV          0.0004
==============  ================  ============

Both sweeps converge each level to a relative tolerance of 1e-5, which
leaves about this much. The DNL at the carries of codes 64 to 448 is the
same to four decimals at tt and ff (0.2520 LSB at 256 and 0.2035 LSB at 384
at ff), and the largest DNL at ss moved from 0.162811 to 0.162383 LSB.

The bench's CPU and figures are given in the next table, before and after.
The runs after were made on a machine that carried other simulations (a
load average of 5 to 8 on eight cores), and the CPU is the bench's own last
line. The runs before at ss, ff and ss at -40 C are those of the clean-clone
run under CI's load.

===========  =======  =========  ========  ========  =========  ============
Corner       Commit   CPU (min)  DNL       INL       Monotonic  Carry glitch
===========  =======  =========  ========  ========  =========  ============
tt           8b55228  1.1        0.170792  0.365084  1          16.5305
tt           8ec4548  0.6        0.170792  0.365083  1          16.5300
tt, -40 C    8ec4548  0.6        1.05352   0.976764  0          14.8454
ss           1137184  1.0        0.162811  0.326811  1          14.2147
ss           8ec4548  0.6        0.162383  0.326813  1          14.2147
ss, -40 C    1137184  1.0        7.97142   10.5293   0          16.4886
ss, -40 C    8ec4548  0.6        7.97142   10.5293   0          16.4875
ff           1137184  7.9        0.251996  0.296373  1          18.0464
ff           8ec4548  0.6        0.251999  0.296376  1          18.0464
===========  =======  =========  ========  ========  =========  ============

Every figure stays on its side of its limit. The carry glitch moved by at
most 0.0011 codes (16.4886 to 16.4875 at ss and -40 C), because the carry
run's first operating point now comes from the anchor's state and lands
within the solver's tolerance of the old one. No point of any sweep fell
back to gmin stepping.

26 Supply bench lead
--------------------

Each toned run now has a lead of its own, and the quiet twin runs only as
far as the toned windows need. The tone on vddr leads its window by 110 ns
and the tone on vddb alone by 10 ns. The twin pairs edges by time, so it
records from 10 ns to the end of the latest window at 210 ns. The four runs
hold 730 ns at 100 steps a cycle against 880 ns before, and the step, the
window of two tone periods and the lock point are unchanged. The quiet
twin's frequency must still change by less than 0.3 % across each window,
which is now judged for the buffer rail's window and for that of the other
two runs apart. Judged across the whole record from 10 ns, the twin
changed by -0.295 % at ff_rc_high (crossings notes, section 13), where its
ring is still settling early in the record.

The lead was chosen from scratch runs of the bench's own decks (the quiet
twin and each toned run of the clean-clone run of 1137184 at tt and ff, and
of the bench with a 90 ns lead at ss on a48ff4f, all at the bench's lock
point),
each run for 220 ns with clk0 recorded from time zero. The next table gives
the drift of the mean edge shift from the first tone period of the window
to the second for a window opening at each lead.

=======================  =======  =======  =======  =======  =======  =======
run                      60 ns    80 ns    90 ns    100 ns   110 ns   120 ns
=======================  =======  =======  =======  =======  =======  =======
whole rail, tt           +0.505   +0.089   -0.010   -0.073   -0.103   -0.113
regulator rail, tt       +0.521   +0.106   +0.008   -0.052   -0.079   -0.086
buffer rail, tt          -0.017   -0.022   -0.015                     -0.015
whole rail, ss           +0.880   +0.458   +0.301   +0.187   +0.102   +0.043
whole rail, ff           +0.164   -0.090   -0.104   -0.086   -0.064   -0.044
=======================  =======  =======  =======  =======  =======  =======

The drift is in ps. At tt the start's offset and a slower part of opposite
sign cancel near 90 ns, so tt alone would have allowed 90 ns. A first bench
run with 90 ns at ss read a drift of +0.285 ps for the whole rail and
+0.298 ps for the regulator rail, where 120 ns had given +0.031 and
+0.042 ps, so the chain settles most slowly at ss, and 110 ns brings it
within the 0.12 ps that the bench showed at tt with 120 ns. The buffer rail
reads -0.014 ps with a 10 ns lead and -0.017 ps from the tone's first edge,
because the tone starts at its zero crossing and reaches only the buffers.

In the same scratch runs the whole rail at tt read 9.743, 9.722 and
9.742 ps peak to peak at 90, 110 and 120 ns, and at ss 11.643, 11.581 and
11.611 ps, so the lead moves the figure by less than 0.07 ps once the drift
is within 0.3 ps. These figures sit about 0.5 ps above the bench's own,
because a toned deck that records from time zero does not repeat the run
that records from its lead. At tt the whole-rail deck of the clean-clone
run, recording from 120 ns, gave 9.262 ps, and the same deck recording from
zero gave 9.742 ps on the same time points, with single edges up to 0.59 ps
apart. The quiet twin and the buffer-rail run repeat within 0.3 fs and
0.001 ps. The cause was not traced, and it bounds what a comparison between
two bench versions can resolve in the figures of the vddr runs.

Two more levers were measured in scratch decks at tt and not kept.

* A quiet twin with the bias and DAC held as sources at their operating
  point took 45.8 s of CPU against 84.8 s, but its edges departed from the
  full twin's by 0.05 to 0.08 ps peak to peak after the fitted offset and
  rate, and by 0.19 ps in the window that the buffer-rail run uses, which
  is a tenth of that figure.
* A tone that starts at its peak (a cosine) gave a whole-rail drift of
  -0.147, -0.097 and -0.053 ps at 80, 90 and 120 ns, which settles no
  sooner than the sine.

The operating point of every window at ff falls to gmin stepping. The
quiet twin's opening took 10.5 s of CPU at ff against 4.4 s at tt (one
time step after the operating point), and setting the bias and DAC
outputs by ``.ic`` in place of ``.nodeset`` still needed gmin stepping at
6.1 s. It was left as it is, because the regulator's own operating point
at ff needs gmin stepping with any guide as well.

The figures before and after are given in the next table (extracted ring,
``signoff sim`` at one corner with two workers). The column before at tt is
a run on 8b55228, and the columns before at ss and ff are those of the
clean-clone run of 1137184, whose benches are the same and whose figures a
run on 8b55228 repeats exactly at tt. The columns after are runs on
e3d0b40.

======================  =========  ======  =========  ======  =========  ======
figure                  tt before  tt      ss before  ss      ff before  ff
======================  =========  ======  =========  ======  =========  ======
band, code              7, 263     7, 263  3, 242     3, 242  9, 250     9, 250
quiet twin (MHz)        799.39     799.25  797.92     797.91  801.12     801.15
jitter_pp_ps            9.262      9.242   11.053     10.953  15.566     15.571
regulator_rail_pp_ps    10.116     10.097  11.927     11.893  17.174     17.183
buffer_rail_pp_ps       1.734      1.749   1.893      1.909   1.873      1.818
drift, whole rail (ps)  -0.122     -0.113  +0.031     +0.093  -0.079     -0.087
drift, regulator rail   -0.096     -0.087  +0.042     +0.106  -0.056     -0.064
drift, buffer rail      -0.016     -0.015  -0.010     -0.008  -0.068     -0.050
simulated (ns)          880        730     880        730     880        730
======================  =========  ======  =========  ======  =========  ======

Every figure stays on its side of its limit, and the lock point is the same
at every corner. The tone part alone moved by at most 0.015 ps in any run
(at ff 15.543, 16.768 and 1.332 ps before against 15.550, 16.764 and
1.327 ps after). The largest moves of the totals are -0.100 ps for the
whole rail at ss and -0.055 ps for the buffer rail at ff, where the total
holds 0.5 ps beside the tone, and both lie within what the start of the
record alone moves the vddr runs. The drift at ss rose from +0.03 to
+0.09 ps and +0.11 ps, which the table of leads above leads one to expect.

The CPU of each run is given in the next table, as the bench printed it.
The machine carried other simulations throughout, and the same bench with
two workers varied by a third from run to run as its load moved. The two
runs with one worker were made side by side, the one before from an export
of 8b55228 under build/, so that both saw the same load.

======  =======  =======  ====================  =========  ==========
corner  commit   workers  load average          CPU (min)  wall (min)
======  =======  =======  ====================  =========  ==========
tt      1137184  2        CI, every bench       10.8       9.7
ss      1137184  2        CI, every bench       10.3       8.8
ff      1137184  2        CI, every bench       12.0       10.1
tt      8b55228  2        about 7               7.0        4.1
tt      e3d0b40  2        6.7                   8.4        4.6
ss      e3d0b40  2        about 7               6.4        3.7
ff      e3d0b40  2        about 7               8.0        4.6
tt      8b55228  1        5 to 6, side by side  10.8       10.8
tt      e3d0b40  1        5 to 6, side by side  9.4        9.5
======  =======  =======  ====================  =========  ==========

Side by side the bench takes 13 % less CPU, which is the 17 % fewer
simulated nanoseconds of the windows with the lock point unchanged. The
aim of 7.5 minutes a corner is not reached under load, and the windows
still take about 90 % of the bench. What is left are the levers of section
24, which did not keep the figures, and the gmin stepping of every
operating point at ff, for which no cure was found.

The run of 31397a0 at tt, which judges each window apart, gave the figures
of e3d0b40 again, with the quiet twin changing by +0.080 % across the
buffer rail's window and by +0.004 % across the others, and took 6.5
minutes of CPU with two workers.
