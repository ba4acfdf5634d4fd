.. ------------------------------------------------------------------------------
.. ring.rst    design notes and failures of the ring oscillator
.. ------------------------------------------------------------------------------

Ring oscillator notes
=====================

1 Design
--------

The ring has four pseudo-differential stages with cross-coupled keepers and
runs from vreg alone. Node ph\ :sub:`k` is driven from ph\ :sub:`k+3` through
one inverter, so the stages are (ph0, ph4), (ph5, ph1), (ph2, ph6) and
(ph7, ph3), and the crossing from stage 4 to stage 1 closes the ring. Every
node carries the same load: a fixed 38 fF MIM capacitor, a 5-bit bank of
2.065 µm MIM units with a 0.7 µm NMOS switch per unit, a 24 µm start NMOS
(gate grounded where it is a dummy) and the drawn ring's wiring, about 71 fF
from its extraction (layout notes, section 3). Until the ring was drawn, a
15 fF wire estimate stood for the wiring (section 8).

While start is high, ph0 and ph7 are held low and ph4 follows ph7 to vreg.
That pattern is a point of the running cycle, so the ring leaves it in the
differential mode when start falls.

The ring runs high in vreg (about 1.2 to 1.6 V over process and temperature),
where the pfet_01v8 overdrive is large and the gain from vreg near 800 MHz
falls to 1.0 to 2.0 GHz/V. The fixed load sets the speed there, and the bank
carries the spread that the threshold-following window leaves.

The table gives the ring's sizes. Every multi-finger device has mult equal
to m, so the kit draws its mismatch for the whole device.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Device
     - W/L (µm)
     - Reason
   * - main PMOS
     - 4 × 10 / 0.15
     - pfet_01v8 threshold near 0.9 V at 0.3 µm
   * - main NMOS
     - 4 × 5 / 0.3
     - twice the minimum length against flicker
   * - keeper
     - 8 / 0.15 and 4 / 0.3
     - a fifth of the main inverter
   * - start NMOS
     - 3 × 8 / 0.15
     - beats a fully driven 40 µm PMOS
   * - fixed load
     - MIM 4.2 × 4.2
     - with the drawn wiring, places the bank's middle near 650 MHz at the
       search code (tt)
   * - bank unit
     - MIM 2.065 × 2.065, switch 0.7 / 0.15
     - with its 0.74 fF of bottom-plate wiring, a step of 2.4 % at band 0
       and 1.2 % at band 31 (tt), twice that at a carry (section 8)
   * - bottom-plate pull-up
     - 0.42 / 2 PMOS, gate on the band bit
     - holds each open unit's plate near vreg

2 Window plan
-------------

The DAC window follows the source-gate voltage of a pfet_01v8 of the ring's
channel length. The plan below was set from ramp runs of the schematic ring
with its eight loaded buffers and vreg from an ideal source swept from 1.8 to
0.85 V in 150 ns, at tt, ss and ff and at −40, 27 and 125 °C (ff at 125 °C
with 1.71 V on the buffers). These runs were made before the bottom-plate
pull-ups were added, which slow band 0 by about 1 % at tt.

The window is 0.16 V wide, and the search code 272 lies 0.0852 V above its
bottom. Its middle V\ :sub:`s` (vreg at the search code) follows the law

   V\ :sub:`s` = 1.5 · V\ :sub:`sg` − 0.098 V + 1.95 mV/K · (T − 27 °C)

where V\ :sub:`sg` is that of a diode-connected 2/0.15 pfet_01v8 at 40 µA.
A plain V\ :sub:`sg` plus an offset is not enough, because the ring's need
moves by 0.27 V from ss to ff against 0.15 V for V\ :sub:`sg`. With the law the
best least margin over the nine cases is 4.0 bands, against 0.9 band with a
gain of 1.

The table gives the law's window and the figures it yields on the ring. The
band margin is the number of bands between 600 or 800 MHz and the nearer end
of the bank at the search code, and the tolerated V\ :sub:`s` keeps it at
two bands or more.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 12 20 18

   * - Case
     - vreflo (V)
     - V\ :sub:`s` (V)
     - vrefhi (V)
     - margin (bands)
     - V\ :sub:`s` tolerated (V)
     - ring current at vrefhi (mA)
   * - tt, −40 °C
     - 1.333
     - 1.419
     - 1.493
     - 6.2
     - 1.380 to 1.465
     - 3.7
   * - tt, 27 °C
     - 1.314
     - 1.399
     - 1.474
     - 6.7
     - 1.347 to 1.447
     - 3.9
   * - tt, 125 °C
     - 1.286
     - 1.371
     - 1.446
     - 5.6
     - 1.322 to 1.435
     - 4.1
   * - ss, −40 °C
     - 1.442
     - 1.527
     - 1.602
     - 5.7
     - 1.482 to 1.615
     - 4.2
   * - ss, 27 °C
     - 1.423
     - 1.508
     - 1.583
     - 5.5
     - 1.462 to 1.615
     - 4.2
   * - ss, 125 °C
     - 1.397
     - 1.482
     - 1.557
     - 4.0
     - 1.447 to 1.622
     - 4.4
   * - ff, −40 °C
     - 1.217
     - 1.302
     - 1.377
     - 5.3
     - 1.277 to 1.330
     - 3.2
   * - ff, 27 °C
     - 1.199
     - 1.284
     - 1.359
     - 4.7
     - 1.240 to 1.300
     - 3.4
   * - ff, 125 °C
     - 1.175
     - 1.260
     - 1.335
     - 4.1
     - 1.210 to 1.275
     - 3.6

On these runs the law gives a DAC gain at 800 MHz of 0.33 to 0.63 MHz a code
(0.63 at ff and −40 °C, a ring gain of 2.0 GHz/V), a band step of at most
21 MHz within 570 to 840 MHz, 417 to 493 MHz at band 31 and code 0, 961 to
1063 MHz at band 0 and code 511, and a drift margin of 0.36 to 0.50 of the
window for 600 and 800 MHz locked at 27 °C. The ring's need moves by only −0.2 to −0.5 mV/K in
vreg at these levels, so the law's slope may miss it by about 0.5 mV/K.

3 Measured tuning
-----------------

The tuning testbench runs bias, DAC, regulator, ring and eight buffers as
transistors, each buffer into 60 fF of spine and the gates that it drives. It
measures the 32 bands at DAC codes 0 and 511, five bands at the search code
272, the DAC gain over codes 240 to 304 on the band nearest 800 MHz, and the
lock codes of 600 and 800 MHz at −40, 27 and 125 °C on the bands that the
search picks at 27 °C. The drift margin is the least share of the window left
at either end by those codes, at −40 and 125 °C. The ring gain is the DAC gain
times 511 over the measured window.

The table gives the figures on the schematic with wire estimates, from
``signoff sim`` runs of the tuning bench with the regulator chain of commit
c8dfe8d merged. The regulator supply current is read at band 0.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - band 31, code 0 (MHz)
     - 464.1
     - 418.5
     - 484.0
   * - band 0, code 511 (MHz)
     - 1149.0
     - 973.2
     - 1262.0
   * - least overlap (band)
     - 0.94
     - 0.91
     - 0.96
   * - band step in 570 to 840 MHz (MHz)
     - 22.4
     - 24.0
     - 19.9
   * - fine ratio
     - 1.45
     - 1.30
     - 1.60
   * - vreg at codes 0 and 511 (V)
     - 1.325, 1.555
     - 1.372, 1.578
     - 1.262, 1.483
   * - DAC gain near 800 MHz (MHz a code)
     - 0.568 (band 10)
     - 0.414 (band 4)
     - 0.720 (band 14)
   * - ring gain near 800 MHz (GHz/V)
     - 1.26
     - 1.03
     - 1.67
   * - band margin at code 272 (bands)
     - 3.02
     - 3.63
     - −5.45
   * - drift margin (window)
     - 0.383
     - 0.389
     - 0.024
   * - regulator supply current at codes 0 and 511 (mA)
     - 3.06, 5.11
     - 3.41, 5.19
     - 2.65, 4.80

The regulator chain sets a 0.23 V window at tt (1.325 to 1.555 V), against
the 0.16 V of the plan, which raises the DAC gain by the same ratio but stays
within 0.8 MHz a code. These figures come from the first form of the sweep,
which took each point 12 to 23 ns after the start, while vreg was still 27 to
55 mV above its final value, so they read about 7 % high (section 5).

At ff the window lies at 1.262 to 1.483 V, which puts V\ :sub:`s` near
1.38 V against 1.30 V in the plan and outside the tolerated 1.277 to 1.330 V.
The ring then runs at 639 MHz at band 31 and code 272, so 600 MHz lies 5.4
bands past the end of the bank, and 600 MHz locked at 27 °C on band 31 moves
from code 123 to code 12 at 125 °C. The band margin and drift margin are
therefore missed at ff with this regulator chain. Its references follow the
process about two thirds as far as the ring needs (V\ :sub:`s` 0.067 V lower
at ff than at tt, against 0.097 V in the plan), and must follow about 1.5
times V\ :sub:`sg` as in section 2.

The slow and cold crossing (ss, −40 °C, 1.71 V) was run once in the tuning
testbench with the same chain: vreg 1.365 to 1.596 V, 340.1 to 1031.2 MHz,
band step 23.7 MHz, DAC gain 0.693 MHz a code at band 2 (ring gain
1.53 GHz/V), band margin 2.34 and drift margin 0.389. Its overlap read −1,
because band 26 at code 0 (2.9 cycles in the 8 ns window of that run) was
measured again in a four times longer window, where the regulator's slow
settling left vreg 8 mV lower, and came out below band 27. The window at
code 0 is now 11 ns, and the crossing was not run again. The fast and hot
crossing (ff, 125 °C, 1.71 V) was not run in the tuning testbench. Its
figures in section 2 come from the ramp runs with vreg from an ideal source.

The sweep now takes every point on the settled ring. The points of one DAC
code form one chained run, in which the band steps upwards. Each band runs
4 ns before its window, and 2 ns more for every band beyond the first that
the step crosses, up to 20 ns. The window and the time step are set from
the frequency that the chain's start measures at its first band, as the end
of this section describes.

A chain starts from the regulator's running point (section 10). A first
load run of 16 ns starts from the held ring, and a second one of 10 ns starts
from the ring and buffer nodes at the end of the first, with start low, so
the ring runs from time zero. The operating point of each run draws the
mean ring current of the run before from vreg, and the second run closes
with an operating point at its own mean load, whose regulator nodes and
ring nodes start the chain. The behavioural load appears only in these
operating points. A band step moves vreg by less than a millivolt
(Regulator, DAC and reference notes, section 18), and the wait after it
covers that disturbance and the band bits' edges at the switch gates.

``python3 -m benches.tuning check``, run with the corner's variables that
signoff sets for a bench, compares the sweep with runs of 400 ns from the
held ring, whose last 50 ns are taken as settled. Each check point is
measured inside a chain of its neighbouring bands. The table gives the
result at tt on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Point
     - sweep (MHz)
     - 400 ns run, last 50 ns (MHz)
     - difference (MHz)
   * - band 0, code 511
     - 1045.19
     - 1045.11
     - +0.07
   * - band 10, code 277
     - 738.60
     - 738.35
     - +0.24
   * - band 31, code 0
     - 425.50
     - 425.36
     - +0.14

The check took 5.3 minutes of wall time and 609 s of CPU on f4d7b54. The
remaining differences come mostly from bank units that a band step turns
off, whose plates settle through their weak pull-ups for some tens of
nanoseconds (section 5).

The table below compares the bench's figures from the earlier sweep (the
clean-clone run of 685014c) with those of the settled sweep (``signoff sim``
of the tuning bench on f4d7b54, one corner at a time with two ngspice
processes). Both are from the schematic with wire estimates.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure
     - tt before
     - tt settled
     - ss before
     - ss settled
     - ff before
     - ff settled
   * - band 31, code 0 (MHz)
     - 457.5
     - 425.7
     - 408.6
     - 376.6
     - 481.1
     - 445.9
   * - band 0, code 511 (MHz)
     - 1139.7
     - 1045.2
     - 962.7
     - 896.2
     - 1261.4
     - 1157.0
   * - least overlap (band)
     - 0.943
     - 0.945
     - 0.912
     - 0.921
     - 0.961
     - 0.965
   * - band step in 570 to 840 MHz (MHz)
     - 22.6
     - 20.5
     - 23.3
     - 21.5
     - 20.7
     - 18.3
   * - fine ratio
     - 1.454
     - 1.433
     - 1.319
     - 1.329
     - 1.610
     - 1.589
   * - DAC gain near 800 MHz (MHz a code)
     - 0.582
     - 0.552
     - 0.430
     - 0.433
     - 0.794
     - 0.717
   * - band margin at code 272 (bands)
     - 3.83
     - 5.55
     - 2.90
     - −0.29
     - −5.29
     - 0.92
   * - drift margin (window)
     - 0.440
     - 0.452
     - 0.413
     - 0.434
     - 0.095
     - 0.409
   * - bench wall time (min)
     -
     - 9.1
     -
     - 10.4
     -
     - 12.2
   * - bench CPU time (s)
     -
     - 887
     -
     - 1107
     -
     - 1304

The settled ring runs 7 to 8 % slower at both ends of the bank. At ss the
band margin is now missed, because band 0 runs 794.3 MHz at code 272 and
125 °C, so 800 MHz lies 0.29 band beyond the fast end of the bank. At ff
the margin rises to 0.92 band but is still missed, because band 31 runs
593.5 MHz at code 272, just below 600 MHz. The drift margin is met at every
corner. The ss and ff runs also sweep the search code at 27 °C, and all
three times were taken with other simulations sharing the machine. The
earlier sweep, run again at tt from 685014c on the same loaded machine after
these runs, repeated its figures and took 13.9 minutes of wall time and
1335 s of CPU, so the settled sweep costs about two thirds as much. A chained
point needs no start-up of its own.

Each chain is now timed from the frequency that its start's second load run
measures at the chain's first band, which is the chain's fastest. A window
holds four periods of a bound that adds 0.04 of the first band's period a
band (the bank adds 0.030 to 0.032 at tt), and the time step gives 50 points
a cycle of the first band. The second load run also takes 50 points a cycle
of the first. Before, every window held three cycles of the slowest
sign-off corner and the step gave 50 points a cycle of the fastest, so at tt
a window at code 0 held 4.4 to 8.7 cycles. The 64 band ends moved by at most
0.4 MHz (0.13 MHz rms) against the earlier windows, inside the 0.07 to
0.24 MHz by which the earlier sweep already differed from runs of 400 ns.

The table compares the tuning bench before and after that change at tt
(schematic, ``signoff sim`` of the tuning bench on the shared machine). CPU
is that of the bench and every ngspice run. The time points are the rows
that the bench's transistor runs wrote, which the machine's load does not
change.

=====================  ===============  ===============
figure                 tt, cc27629      tt, 8587fc4
=====================  ===============  ===============
f_lowest_mhz           398.05           398.01
f_highest_mhz          1132.79          1132.45
overlap_min            0.9289           0.9292
band_step_max_mhz      25.50            25.24
fine_ratio_min         1.4307           1.4304
dac_gain_mhz           0.5631           0.5615
band_margin            7.097            7.095
drift_margin           0.4207           0.4216
time points            74162            60057
load average           about 8          11 to 14
wall                   6.6 min          6.6 min
CPU                    12.1 min         12.2 min
=====================  ===============  ===============

The chains' time points fell by 22 %, but the bench's CPU did not fall,
because the machine's load rose between the two runs and every ngspice
step took longer. The two bank-end chains took 204 and 183 s before and
192 and 182 s after, with 27 and 18 % fewer points. Of the bench's 45
ngspice runs, 36 are the chains' starts, which were not changed and took
about a third of its time. The bench misses its aim of 5 CPU minutes a
corner on this machine.

At ss and ff the bench of ecc3263, which runs the same decks as 8587fc4,
was run once each and was not run before the change. The table gives
its figures beside the clean-clone run of 4fe6025, whose circuits are the
same. Every row stays met.

=====================  ============  ============  ============  ============
figure                 ss, 4fe6025   ss, ecc3263   ff, 4fe6025   ff, ecc3263
=====================  ============  ============  ============  ============
f_lowest_mhz                         353.19        417.6         417.51
f_highest_mhz          976.8         975.77                      1248.91
overlap_min            0.90          0.901                       0.954
dac_gain_mhz                         0.4582        0.716         0.7194
band_margin            2.48          2.452                       4.977
drift_margin                         0.4346        0.409         0.4088
CPU                                  11.8 min                    13.8 min
=====================  ============  ============  ============  ============

Only the corner's worst figures of the clean-clone run are on record, so
some cells are empty. The fastest point, band 0 at code 511 at ss, moved by
1.0 MHz (0.1 %). It is the first band of its chain, measured right after
the start, and the cause was not traced further. The DAC gain at ff rose by
0.5 %, which is 0.2 MHz over its 64 codes.

4 Start-up
----------

The start-up testbench belongs to the regulator chain and was not run on the
resized ring. The ring alone was started in scratch decks from vreg = 0 with
every node at 0 V, vreg ramped by an ideal source through 2 Ω to the window
bottom (or top) in 30 ns and start held high until 50 ns. The table gives
the time from the start release to the eighth full-swing cycle of (ph0, ph4).

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 40

   * - Case
     - vreg (V)
     - band
     - release to eighth cycle (ns)
   * - ss, −40 °C, 1.71 V
     - 1.44
     - 31
     - 19.9
   * - ss, −40 °C, 1.71 V
     - 1.60
     - 0
     - 7.9
   * - ss, 125 °C, 1.71 V
     - 1.40
     - 31
     - 18.9
   * - tt, 27 °C
     - 1.31
     - 16
     - 14.5
   * - ff, −40 °C, 1.89 V
     - 1.22
     - 0
     - 12.0
   * - ff, 125 °C, 1.71 V
     - 1.18
     - 31
     - 16.8

5 Design failures
-----------------

**Tuning points taken while the regulator settled.** The sweep started each
point from the operating point with the ring held, where the start devices
draw 8.46 mA from vreg against about 5 mA running (tt, band 10, code 277),
and measured 12 to 23 ns after the release. The regulator then overshoots
(Regulator, DAC and reference notes, section 18), so every tuning figure,
and the model's ring table, read about 7 % high. Band 10 at code 277 ran
792.3 MHz in that window against 738.4 MHz over the last 50 ns of a 400 ns
run. The attempts are listed below, each at band 10 and code 277 (tt,
schematic).

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - Start
     - Result
   * - 1
     - regulator nodes by ``.ic`` from one load run (23 ns, held start),
       ring released after 0.2 ns
     - 741.5 MHz over 12 to 23 ns, vreg 3 mV high at 12 ns and still
       0.6 mV high at 60 ns
   * - 2
     - as 1, and the ring and buffer nodes from the end of the load run
       with start low
     - vreg 2.7 mV high at 8 ns, 739.2 MHz at 40 ns. The load scaled with
       vreg squared was 4.6 % high, because the ring's current goes with
       about the 3.5th power of vreg here
   * - 3
     - a second load run started as in 2, and its load for the operating
       point (kept)
     - 738.60 MHz, 0.24 MHz above the long run, with 4 ns after each
       band step (0.44 MHz with 2 ns)

**First cycle after a band step.** With 2 ns between a band step and its
window, the first cycle of the window still moved, because the band bits
reach the switch and pull-up gates through 1 kohm and about 1.5 pF. At tt
band 8 at code 272, reached from band 0, ran 786.9 MHz on its first cycle
and 761.0 to 762.5 MHz after it, and band 16 at code 0 ran 537.0 MHz and
then 531.3 to 532.3 MHz. A step of eight bands also dips vreg by 0.7 mV for
about 10 ns. The wait is now 4 ns for a step of one band and 2 ns more for
every further band, up to 20 ns.

**Chained run stopped at a band step.** At ss the chain at code 511 stopped
at 126 ns with a time step too small. Its time step (16 ps) divided the
80 ps band edge, so ngspice landed 2e-23 s short of the edge's end. The
chain's time step is now 1 % shorter, and the same deck ran through.

**Gain from vreg too high at the first cut's window.** The first ring ran
800 MHz near vreg = 1.25 V at tt with 2.0 GHz/V, 1.35 MHz a DAC code. Ramp
runs showed that the gain near 800 MHz falls from 2.26 GHz/V at 1.3 V to
1.16 GHz/V at 1.5 V (tt, band 16 scaled to 800 MHz), so the ring was slowed
with fixed capacitance until 800 MHz lies near 1.4 V. The attempts are listed
below with their figures from the ramp runs.

.. list-table::
   :header-rows: 1
   :widths: 12 28 60

   * - Attempt
     - Bank unit, fixed load
     - Result
   * - 1
     - MIM 2.2 µm, MIM 5.7 µm
     - band 16 at 637 MHz at 1.38 V (tt), 7 % slower than the 680 MHz aimed at
   * - 2
     - MIM 2.2 µm, MIM 4.2 µm
     - 0.2 V window with V\ :sub:`sg` plus an offset: band margin 1.9 at ff
       and 125 °C, DAC gain 0.79 MHz a code at ff and −40 °C, band step
       28 MHz at 800 MHz at ss and −40 °C
   * - 3
     - MIM 2.1 µm, MIM 6.0 µm
     - 0.16 V window, margins 3.3 to 7 bands, but a band step of 29.7 to
       30.6 MHz near 840 MHz at ss and −40 °C
   * - 4
     - MIM 1.9 µm, MIM 7.0 µm
     - step at most 21 MHz, least margin 4.0 bands with the law of section 2,
       0.9 band with V\ :sub:`sg` plus an offset

**Window too high at ff.** With the regulator chain of commit c8dfe8d the
tuning bench meets every tuning figure at tt and ss but misses the band
margin (−5.45 bands) and the drift margin (0.024) at ff, because the window
sits about 0.08 V above the plan there (section 3). The ring keeps its sizes,
because a slower ring would take the margin from tt (3.02 bands) and ss
(3.63 bands). The fix belongs to the window references.

**Bank too narrow for the settled ring.** On the settled sweep the bank
missed the band margin at ss (-0.29 band) and at ff (0.92 band), because the
spread of the ring over the three corners at the search code is about 1.26
and the bank's ratio at that code was 1.69. The ring needs a ratio near 1.9
and a fast end about 6 % faster at ss. The bank unit was raised from 1.9 to
2.15 um (10.6 fF) and the fixed load lowered from 7.0 to 6.0 um (76 fF), so
the fixed capacitance falls and the bank's share rises. The tuning bench
(``signoff sim``, schematic, on the settled sweep with this change) then gave
the figures below, and every tuning row is met at the three corners.

=====================  =========  =========  =========
figure                 tt         ss         ff
=====================  =========  =========  =========
band 31, code 0        398.0      352.2      417.6     MHz
band 0, code 511       1132.8     974.9      1248.9    MHz
least overlap          0.929      0.900      0.954     band
band step, 570-840     25.5       27.4       23.1      MHz
DAC gain at 800 MHz    0.563      0.449      0.716     MHz a code
band margin            7.10       2.40       4.98      bands
drift margin           0.429      0.442      0.416     window
=====================  =========  =========  =========

The band step rose by about a quarter, which the search's window row must
carry (model notes).

**Floating bank plates.** With the switches open, each bottom plate was held
only by its switch's drain junction, which the plate's swing pumps on every
cycle against leakage. From the operating point the period at band 0 kept
creeping (1083.65 to 1083.08 ps over 100 ns at tt), which gave 8.0 ps of
time-interval error over 100 ns with a clean supply and 2.4 ps after 40 ns.
A 0.42/2 µm PMOS from each plate to vreg, gated by the band bit, now holds the
plate, and the period settles within about 40 ns (0.75 ps of time-interval
error after 40 ns, 0.17 ps after 60 ns).

**PMOS at twice the minimum length.** The first ring had every device at
0.3 µm, and its rising edges took 1 ns at vreg = 1.2 V because the pfet_01v8
threshold is near 0.9 V at that length. The PMOS were returned to 0.15 µm and
only the NMOS keep the doubled length.

**Start by a PMOS pull-up.** A 6 µm PMOS that pulled ph4 to vreg could not
hold it against the stage's NMOS and left it at 0.12 V, and a 16 µm device
put a large dummy drain on every node. Holding ph0 and ph7 low with NMOS gives
the same opposite levels on stage 1, because ph4 follows ph7 through its own
inverter.

**Bank unit too large on the first ring.** On the first, narrower ring, 2 µm
units (9.2 fF typical) changed the frequency by 2.7 to 2.9 times across the
bank, and 1.5 µm units still gave a 38 MHz step from band 0 to band 1 near
800 MHz at ss.

**Tuning bench too slow.** The first deck took 25 s a point (27 minutes a
corner). The step now follows a frequency bound for each band and code, the
settling wait is 12 ns and the buffer loads are merged into two gates a phase.
Each chain of one DAC code is a task of its own on two workers. The
search-code probes go first, because the drift and gain chains wait for them,
and the two bank ends run beside them. At tt alone (``signoff sim``, load
average 4 to 9 from other runs) the bench took 7.2 minutes of wall time
against 10.8 minutes when the bank ends and the probes ran as two decks and
the drift points as a second pair, with the same 14.2 CPU minutes and the
same lines printed. The model fit runs the same two bank-end chains for
itself, because benches share no results (model notes, section 7.15.1).

**Band step at ff.** At ff no band reached 570 to 840 MHz at either DAC end,
so a step taken only from the DAC ends found no pair and stopped the bench.
The step is now the relative step of each pair applied at the highest
frequency that its upper band reaches within the window.

**Window too short at ss and −40 °C.** On the first cut the ring ran near
170 MHz at band 0 and code 0 at that crossing, so the 12 ns window held a
single cycle and the bench stopped. A point with fewer than two cycles is now
run once more with a window four times as long, and a ring that still shows
none fails the bench.

6 Counter and spacing benches
-----------------------------

The counter and spacing testbenches start every measured run at the ring's
running point, as the tuning sweep does (section 5). A load run of bias, DAC,
regulator, ring and loaded buffers from the held ring gives the ring's mean
supply current, and an operating point of bias, DAC and regulator with that
current drawn from vreg gives vreg and the regulator's inner nodes. The next
load run starts from those levels as ``.ic``, with the bias and DAC nodes as
``.nodeset`` and the ring and buffer nodes taken at the end of the run before,
and start stays low. The measured run starts in the same way from the last
load run.

The counter bench gives each of bands 1, 16 and 31 its own start of three load
runs (16, 10 and 10 ns) and its own counted run, two bands at a time. The third
load run starts from the second one's levels, so it runs at the counted run's
frequency, and the reference edges are placed from it. The first edge comes
2 ns after the start, and each of the next eight follows by a whole number of
ring periods plus an eighth, near 10 ns. The counter is enabled at 0.5 ns.
Each counted run ends three ring periods and 1 ns after its last edge, and at
least 3.5 ns after it, once the later flop has read the last count. The bench
prints the ring phase at each reference edge, taken from the counted run's own
clk0 edges.

The spacing bench chooses the band on the settled ring. The first load run,
from the held ring at band 6, reads the ring about 9 % fast, and from that
reading and a band step of 3.2 % of band 0's period it guesses the band
nearest 800 MHz. The second load run runs on that band, after a wait of 4 ns
and 2 ns more for every further band when it differs from band 6, and its
frequency chooses the band. The window starts from the second run's levels and
nodes, on the chosen band, 1 ns after the start or after the same wait when the
band changed again, and it holds eight cycles at 100 steps a cycle.

The counter figures are given in the next table (schematic, ``signoff sim`` on
this worktree, the column before from the same command on the tree of commit
27877e7). The largest phase gap is the widest span of ring phase that no
reference edge of a band falls in, from the counted run's own clk0 edges, and
an even sweep of eight phases gives 0.125. The capture times are taken from
the second edge of each band on, for the reason given below.

=================================  ==============  ==============  ==============  ==============
figure                             tt before       tt              ss              ff
=================================  ==============  ==============  ==============  ==============
count_errors                       0               0               0               0
capture_min_ns, capture_max_ns     2.15, 4.26      2.16, 5.68      2.57, 6.85      2.03, 4.85
ring at band 1, 16, 31 (MHz)       965, 643, 490   939, 642, 489   832, 553, 414   999, 704, 548
largest phase gap, band 1          0.302           0.127           0.128           0.128
largest phase gap, band 16         0.204           0.130           0.127           0.136
largest phase gap, band 31         0.825           0.132           0.128           0.138
=================================  ==============  ==============  ==============  ==============

These runs had load runs of 16, 8 and 8 ns, and so had the crossing runs
(crossing notes, section 7). The tt run was made again with the final 10 ns
runs (below): 0 count errors, captures from 2.28 to 5.51 ns and largest phase
gaps of 0.127, 0.130 and 0.144 at bands 1, 16 and 31.

Before the change the edges of band 31 fell at ring phases 0.83 to 0.01 only,
and the latest capture was not reached. With the sweep complete, the capture
at tt moves out to 5.68 ns (band 31, two and a half ring periods after the
edge plus the capture's delay), and at ss to 6.85 ns, inside the 1 to 7 ns
that the logic's read allows. Every count read was correct before and after.

The spacing figures are given in the next table (schematic, mismatch samples
of ``signoff sim --samples``, two at tt and three at ss and ff). The period
change is that of clk0 from the window's first cycle to its last.

==========  ======  ===============================  ===============================  ===================
corner      sample  before: band, MHz, error_ps      after: band, MHz, error_ps       after: period change
==========  ======  ===============================  ===============================  ===================
tt          1       8, 789.1, 4.26                   5, 803.4, 2.49                   +0.012 %
tt          2       10, 791.0, 6.13                  7, 804.6, 4.10                   -0.006 %
ss          1                                        2, 787.2, 2.06                   +0.135 %
ss          2                                        3, 787.4, 3.72                   0.000 %
ss          3                                        3, 789.5, 3.50                   +0.026 %
ff          1                                        8, 790.1, 2.87                   +0.030 %
ff          2                                        11, 795.1, 4.72                  +0.021 %
ff          3                                        10, 798.9, 4.27                  +0.027 %
==========  ======  ===============================  ===============================  ===================

Before the change the window lay 14 to 26 ns after the release, where the
period grew by 3.1 % from its first cycle to its last in both samples at tt,
and the figure fell by 1.8 to 2.0 ps once the ring was settled. The band steps
are about 25 MHz near 800 MHz, so the chosen band runs within half a step of
it.

The failures met on the way are listed below, with cause and fix (schematic,
tt unless named).

**Counter without an operating point.** With the ring nodes set by ``.ic`` and
clk0 between the rails, the counter's TSPC stages left the operating point no
solution at band 1. Gmin and source stepping failed, and ngspice's transient
operating point had run for over 10 minutes of CPU when the run was stopped,
with band 31 as slow and band 16 done in 3.3 minutes. The counter is now enabled 0.5 ns after the start, and
every band finds its operating point by gmin stepping.

**Edges off their phases after two load runs.** The second load run still
settled from the first one's load, so vreg rose by 3.2 mV and the period fell
by 0.4 % across its 8 ns at band 1. Its frequency read 0.33 to 0.49 % above
the counted run's, and the edges drifted by 0.03 of a period each, which left
largest phase gaps of 0.30 to 0.34. A third load run from the second one's
levels reads the counted run's frequency within 0.03 % (939.0 against
939.2 MHz at band 1), and the largest gap is 0.127 to 0.138 at every corner.

**Capture read at the counter's enable.** At ss the strobe left over from the
operating point moved the count 0.47 ns after the first edge of band 1, which
the bench read as a capture at 0.47 ns. The first capture of a band only sets
the base of the count, so the capture times are now taken from the second edge
on, and the eight later edges still cover the eight phases. The figures of the
tt, ss and ff runs above were taken again from their own waveforms in this way
(tt and ff unchanged, ss 2.57 ns against 0.47 ns before).

**Longer time step.** At 25 steps a ring period the counted run took as much
CPU as at 50 (15 ns of band 1: 51.5 s with a 39 ps limit, 48.8 s with 20 ps),
because the truncation error held the step near 22 ps and each step then took
more iterations. The counted runs keep 50 steps a period of their own band.
The spacing window at 50 steps a cycle ran the ring at 842.1 MHz against
803.5 MHz at 100 steps (sample 1, the same deck), so it keeps 100 steps.

**Too few cycles in a short load run.** The tuning sweep's settling check
(``python3 -m benches.tuning check``, tt) stopped at band 30 and code 0, where
the ring ran at 405 MHz and its second load run of 8 ns showed one whole
period after its first 1 ns. The counter's load runs after the first were
8 ns long as well, which holds two or three periods at band 31 at ss and
-40 C (394 MHz), so they now last 10 ns. The tuning sweep's second load run
now lasts 10 ns as well, and its check runs through (section 10).

**First reference edge before the first ring edge.** In the clean-clone run
of c536f98 the counter bench stopped at ss, band 31, because the ring's
phase was asked at the first reference edge (2 ns), which came before the
ring's first rising edge at 353 MHz. That edge only sets the count's base,
so the phases are now read at the capture edges, the second edge on. Every
count of that run had been read correctly.

**A helper taken from the tuning bench.** The supply bench ran its two DAC-end
searches through a helper of the tuning bench that the tuning bench had
dropped when its chains were scheduled one by one, so all three supply runs
of the same clean-clone run stopped at once. The supply bench now runs the
two searches side by side itself.

**Operating points by gmin stepping.** Every deck started at the running point
found its operating point by gmin stepping. The bias and DAC nodes of the
regulator's operating point are now given as ``.nodeset``, and the decks
without a counter converge without stepping, which saved about 1 s a spacing
sample.

The CPU time of each bench is given in the next table, from ``/usr/bin/time``
of the whole ``signoff sim`` run. The machine was shared with other
simulations (load average 6 to 10 on eight cores) for every run, so the times
are those of a loaded machine. The counter bench runs two bands at a time.

======================  =====================  =====================  ==============
bench and corner        before: CPU, wall      after: CPU, wall       CPU ratio
======================  =====================  =====================  ==============
counter, tt             531.6 s, 8:50          501.6 s, 5:17          0.94
counter, tt, 10 ns                             558.8 s, 6:57          1.05
counter, ss                                    437.2 s, 4:54
counter, ff                                    680.0 s, 6:59
spacing, tt, 2 samples  90.8 s, 1:30           65.9 s, 1:06           0.73
spacing, ss, 3 samples                         107.2 s, 1:13
spacing, ff, 3 samples                         167.7 s, 1:48
======================  =====================  =====================  ==============

The aim was a third of the counter's CPU and two thirds of a spacing sample's,
and neither is reached. The counter's 27 counted reference periods, at about
1.5 s of CPU a nanosecond of the counter deck, take about 400 s of the 500,
and the starts about 100 s. The final run with 10 ns load runs took 558.8 s
on the same loaded machine. The bench before spent its extra on the probe and
on a 12 ns wait at each band, so the counted runs themselves set the floor. A
spacing sample now takes about 33 s against 44 s, of which the held load run
takes about 11 s, the second load run 7 s, the two operating points 3 s and
the window 12 s. At ff the band nearest 800 MHz lies two to five bands from
band 6, so the second load run waits up to 12 ns, and a sample takes about
55 s.

7 Lock point
------------

The power, spacing and supply benches run the ring at the lock point of word
8. The search holds the DAC at the search code (272) and ends on the last band
that still runs at or above 800 MHz, and the fine loop then moves the code
until that band runs at 800 MHz. The lock point is that band and code on the
settled ring at the bench's corner, and every bench run finds it for itself
in a few short runs.

1. An operating point of bias, DAC and regulator at the search code with a
   ring load of 4 mA at 1.4 V, and a load run of 8 ns from it with the ring
   held and released at band 6. The mean over its last 4 ns and a band step
   of 3.2 % of band 0's period place the band that the search is expected
   to end on.
2. The regulator's operating point with that run's mean load, and one run
   from it on the placed band and the band above, ending on the placed one.
   Each band is read over 3.3 periods of 800 MHz after a wait of 4 ns for a
   step of one band and 2 ns for every further band. The period is linear in
   the band code, so the line through the two bands gives the search's band
   and its frequency at the search code.
3. The code for 800 MHz from a DAC gain of 0.58 MHz a code, the regulator's
   operating point at that code, and a run on the chosen band from it. A run
   more than 0.3 % off target is followed by one at the code that the secant
   through the last two points gives, at most twice, and a bench stops with
   an error when its last run is more than 1 % off.

Every operating point after the first is given the bias and regulator nodes
of the one before as ``.nodeset``, which spares it the gmin stepping (about
1 s of CPU a point). The spacing bench uses its own window as the code run,
so a sample runs its window once unless the code is corrected. The power and
supply benches start their measured runs from the levels that started the
last code run and the ring nodes at its end. Those levels differ from an
operating point with the last run's own load by 0.5 mV at the pass device's
gate and 12 µV at vreg (tt).

The lock runs take 50 steps a period of 800 MHz. The same code run read
801.06, 801.86 and 802.17 MHz at 50, 100 and 200 steps a period (tt, band 7,
code 260), so the spacing and supply windows at 100 steps run within 0.1 % of
the lock runs' frequency. The DAC gain measured by the code runs was
0.46 MHz a code at ss, 0.55 at tt and 0.75 at ff.

The power bench's window opens 1 ns after the start and lasts one reference
period, which holds one decision of every sampler. A 30 ns run of the same
deck read 12.378, 12.351 and 12.339 mW over its three reference periods and
12.355 mW over all of them (tt), so the window reads within 0.04 mW. The
figures before and after the change are given in the next table (schematic,
``signoff sim`` at one corner, the column before on the tree of commit
cc27629 and the others on 8185ac5).

=====================  ================  ================  ================  ================
figure                 tt before         tt                ss                ff
=====================  ================  ================  ================  ================
band, code             10, 256           7, 260            2, 238            10, 252
f_mhz                  777.06            801.36            800.27            798.15
ring_mw                6.938             6.454             5.945             6.277
regulator_mw           0.885             1.616             1.559             1.756
dac_bias_mw            1.693             1.694             1.687             1.801
buffers_mw             2.371             2.445             2.263             2.698
samplers_mw            0.163             0.168             0.149             0.195
total_mw               12.051            12.378            11.605            12.728
=====================  ================  ================  ================  ================

The total rises by 0.33 mW at tt, within the 22 mW row. The regulator's own
share rises from 0.49 to 0.90 mA, because the window before lay 15 to 35 ns
after the held ring's release, while vreg fell back from its overshoot and
the output capacitor supplied about 0.45 mA of the ring's current (58 mV over
40 ns on 315 pF). The ring now draws 3.59 mA from a settled vreg of 1.387 V.

The spacing figures of the 30 mismatch samples at tt are given in the next
table (schematic, ``signoff sim``, before on the tree of commit cc27629 and
after on be5329e).

===================  ======================  ======================
figure               before                  after
===================  ======================  ======================
f_mhz                783.68 to 809.61        798.29 to 801.76
band, code           3 to 11, 256            3 to 11, 223 to 272
error_ps             1.74 to 6.37            1.74 to 6.47
worst sample         6, band 8, 785.5 MHz    6, band 7, code 240
===================  ======================  ======================

The samples moved by -0.31 to +0.38 ps each, and their mean by +0.02 ps
(3.36 to 3.38 ps), because each now runs on its own band and code at
800 MHz. The worst sample moved by 0.10 ps with one bank unit fewer on each
node. In 23 samples the first code run was within 0.3 %, four needed one
correction and three needed two.

At ss the 30 samples ran at 797.76 to 802.33 MHz on bands 0 to 4 and codes
213 to 271, with errors of 1.51 to 5.47 ps. At ff the first ten samples ran at 797.83 to
802.30 MHz on bands 7 to 16 and codes 253 to 266, with errors of 2.35 to
7.09 ps. Every sample is within the 10 ps row at the three corners. The
other 20 samples at ff were not run.

The counter bench now holds the DAC at the search code of the registers,
272, in place of 256, and prints each band's code and frequency. Its figures
are given in the next table (schematic, ``signoff sim``, before on the tree
of commit cc27629 and after on eccf07a).

==============================  ===================  ===================  ===================  ====================
figure                          tt before            tt                   ss                   ff
==============================  ===================  ===================  ===================  ====================
code                            256                  272                  272                  272
ring at band 1, 16, 31 (MHz)    939.0, 641.5, 489.0  949.4, 649.0, 494.9  841.5, 559.3, 419.2  1013.5, 714.5, 556.0
count_errors                    0                    0                    0                    0
capture_min_ns, capture_max_ns  2.28, 5.50           2.23, 5.52           2.62, 6.54           1.94, 4.77
==============================  ===================  ===================  ===================  ====================

The 16 codes more raise the ring by 1.1 to 1.2 % at every band, and the
latest capture moves by 0.03 ns at tt.

The CPU time of each run is given in the next table, from ``/usr/bin/time``
of the whole ``signoff sim`` run with one core (``-j 1``) and one worker
(``MODEL_JOBS=1``). Other simulations shared the machine throughout (load
average 8 to 12 on eight cores), so the times are those of a loaded machine
and vary by about 15 % from run to run.

=======================  ========  ===============  ===============
bench and corner         commit    CPU              wall
=======================  ========  ===============  ===============
power, tt, before        cc27629   92.8 s           1:33
power, tt                8185ac5   51.1 s           1:06
power, ss                8185ac5   46.8 s           0:54
power, ff                8185ac5   120.3 s          2:15
spacing, tt, before      cc27629   1057 s           19:33
spacing, tt              be5329e   1042 s           18:28
spacing, ss              be5329e   988 s            17:24
spacing, ff, 10 samples  be5329e   651 s            10:53
counter, tt, before      cc27629   532 s            5:45
counter, tt              eccf07a   461 s            8:12
counter, ss              eccf07a   418 s            7:50
counter, ff              eccf07a   771 s            13:38
=======================  ========  ===============  ===============

The power bench takes about half its CPU of before at tt and ss, within the
minute that its share of the run allows, and twice that at ff, where the
power deck alone took 56 s of wall time. A spacing sample takes about as
long as before, 35 s on average, against the 8 s that four minutes for 30
samples would allow. In a sample without a correction (sample 3, 24 s) the
three operating points took 4 s, the first run 5 s, the run on two bands
10 s and the window 8 s, and every correction adds one operating point and
one window. At ff a sample took 65 s, because the bands near 800 MHz lie
up to ten bands from band 6 and the run on two bands then waits up to 20 ns. The counter
was not shortened, and its 27 counted reference periods still set its floor
(section 6).

8 Frequency plan on the extracted ring
---------------------------------------

The drawn ring carries about 73.5 fF of wiring on every node where the
schematic had a 15 fF estimate, and 23.8 fF of it lies between the node and
its own bank's bottom plates, where it adds about 0.77 fF to each unit (layout
notes, section 3). With the schematic's sizes (fixed load 6.0 µm, unit
2.15 µm) the extracted ring ran at 0.89 of the schematic at band 0 and tt,
and the search put 800 MHz on band 2. The fixed load and the unit were
therefore cut so that each node returns to the capacitance of the schematic
with its estimates. The fixed MIM went from 6.0 to 4.2 µm (75.6 to 37.8 fF),
which takes back the 35 fF of extra wiring outside the bank and a little more
for the band margin at ss. The unit went from 2.15 to 2.065 µm (10.6 to
9.8 fF), which takes back the bottom-plate wiring of a closed bit. The window is unchanged, so the pass device's
headroom at the window top is the same as before.

The sizes were chosen from the ring alone with vreg from an ideal source at
the window plan's V\ :sub:`s` and top (section 2), in a scratch copy of the
``ring_top`` deck under ``build/`` with vreg and the band bits changed, on
the schematic of commit 12e998c's parent (15 fF estimates), on the extracted
ring of b50a8f0 and on that of 0c959d7. The table gives the frequencies in
MHz, and the gain from vreg at band 0 over the next 20 mV, scaled to 800 MHz.

======  ===========================  ============  ============  ============  ============  =========
corner  ring                         band 0, V_s   band 16, V_s  band 31, V_s  band 0, top   GHz/V
======  ===========================  ============  ============  ============  ============  =========
tt      schematic with 15 fF         985.4         656.9         502.1         1110.3        1.36
tt      extracted, 6.0 and 2.15 µm   877.8         596.8         465.2         989.4         1.37
tt      extracted, 4.2 and 2.065 µm  989.8         664.0         514.8         1114.8        1.36
ss      schematic with 15 fF         945.0         614.0         460.7         1032.7        1.00
ss      extracted, 6.0 and 2.15 µm   853.4         565.2         431.9         932.7         1.00
ss      extracted, 4.2 and 2.065 µm  969.5         631.1         478.7         1059.0        1.00
ff      schematic with 15 fF         943.9         651.7         506.9         1120.1        2.02
ff      extracted, 6.0 and 2.15 µm   826.9         582.4         462.8         981.1         2.00
ff      extracted, 4.2 and 2.065 µm  925.9         646.1         511.5         1098.8        2.02
======  ===========================  ============  ============  ============  ============  =========

The extraction costs more at ff than at ss, so the re-centred ring runs 2.6 %
faster than the schematic at band 0 at ss and 1.9 % slower at ff. The gain
from vreg at 800 MHz is that of the schematic within 0.02 GHz/V, because it
follows the pfet_01v8 overdrive that the window sets.

The tuning bench on the extracted ring gave the figures below (``signoff sim
signoff/laneclock.toml tuning --corner CORNER``, the ring extracted from the
layout of the commit named, the other blocks as schematics). The schematic
rows are those of section 5 (commit 82dcb20, 15 fF estimates). The DAC gain
is measured over codes 240 to 304 on the band nearest 800 MHz at the search
code, and the ring gain is that DAC gain times 511 over the measured window.

==================  ======  =========  ==========  ====  =========  =============  =========  ======
ring                corner  band 31,   band 0,     gain  DAC gain   window (V)     ring gain  band
                            code 0     code 511    band  (MHz a                    (GHz/V)    margin
                            (MHz)      (MHz)             code)
==================  ======  =========  ==========  ====  =========  =============  =========  ======
schematic, 82dcb20  tt      398.0      1132.8            0.563                                7.10
schematic, 82dcb20  ss      352.2      974.9             0.449                                2.40
schematic, 82dcb20  ff      417.6      1248.9            0.716                                4.98
extracted, b50a8f0  tt      368.7      1008.7      3     0.559      1.285, 1.485   1.43       2.94
extracted, 0c959d7  tt      408.2      1137.4      7     0.569      1.285, 1.485   1.45       7.41
extracted, 0c959d7  ss      367.0      1002.0      3     0.460      1.311, 1.508   1.19       3.35
extracted, 0c959d7  ff      421.5      1225.0      10    0.723      1.235, 1.432   1.88       4.88
==================  ======  =========  ==========  ====  =========  =============  =========  ======

Every row of the tuning bench is met at the three corners, as the next table
shows, with the limits of the sign-off configuration.

==================  ==============  ==========  ==========  ==========  ===========
row                 limit           tt          ss          ff          tt, b50a8f0
==================  ==============  ==========  ==========  ==========  ===========
range_low           max 600 MHz     408.2       367.0       421.5       368.7
range_high          min 800 MHz     1137.4      1002.0      1225.0      1008.7
band_overlap        min 0.25 band   0.914       0.880       0.942       0.919
dac_gain            max 0.8         0.569       0.460       0.723       0.559
band_margin         min 2 bands     7.41        3.35        4.88        2.94
drift_margin        min 0.1 window  0.439       0.396       0.397       0.428
==================  ==============  ==========  ==========  ==========  ===========

The figures that no row judges are given in the next table, with the bench's
CPU time (user time of the whole ``signoff sim`` run from ``/usr/bin/time``,
two ngspice processes, on a machine shared with other simulations).

====================  ==========  ==========  ==========  ===========
figure                tt          ss          ff          tt, b50a8f0
====================  ==========  ==========  ==========  ===========
band step (MHz)       30.9        32.6        28.4        29.3
fine ratio            1.429       1.324       1.586       1.433
bench CPU (s)         695         750         977         859
bench wall time       6:08        8:20        8:43        10:53
====================  ==========  ==========  ==========  ===========

At ss, 800 MHz now lies 3.35 bands inside the fast end of the bank at the
search code, against 2.40 on the schematic, and at ff 600 MHz lies 4.88 bands
inside the slow end, against 4.98. The DAC gain at ff (0.723 MHz a code) is
that of the schematic (0.716), because the ring gain at 800 MHz follows the
window and not the load.

The tuning bench's band step is missed at tt and ss, with 30.9 and 32.6 MHz
against the 30 MHz of the range budget (architecture, section 5), and it was
29.3 MHz at tt before the change. The largest steps come at the bank's
carries, where a bit turns on and every lower bit turns off. At ss and code
511 the relative step from band 7 to band 8 is 4.07 %, against 2.2 % between
neighbours without a carry, and the carries into bands 4 and 16 give 3.57 and
3.97 %. At tt the carry into band 8 gives 3.82 % (3.61 % before), and the
bench applies it at 840 MHz, because band 7 reaches 956 MHz. A smaller fixed
load raises every relative step, which is why the tt figure rose.

An open bit still loads the node through its MIM in series with its bottom
plate's own capacitance, and in the drawn ring that plate carries 2.9 to
9.8 fF of wiring to other nets (bit 0 to bit 4) besides its switch and hold
device. That part is much the same for every bit, so by an estimate from the
extracted capacitance and the junctions an open bit 0 keeps about 30 % of its
load and an open bit 3 about 12 %, and a carry steps by up to twice the unit.
The unit and the fixed load scale every step together, so they cannot remove
the excess at the carries. Scratch runs of the ring alone at ss and the window
top (as above) gave 4.39 % from band 7 to band 8 with the 2.065 µm unit,
4.12 % with 1.95 µm and 3.96 % with 1.89 µm (fixed load 4.4 and 4.6 µm), but
the bank's ratio at V\ :sub:`s` falls from 2.03 to 1.86 with the smallest unit,
below the 1.9 that the ring's spread over the corners needs (section 5). The
fix belongs to the bank
layout, with less wiring on each bit line or wiring in proportion to the
bit's weight. The search's window row must carry the larger step until then
(model notes).

The start-up bench on the same ring (``signoff sim signoff/laneclock.toml
startup --corner tt``, commit 0c959d7) gave a ring start of 170.3 ns, and
169.8 ns at −40 °C, against 171.4 and 170.9 ns before (layout notes,
section 4). The crossings are in the crossing notes, section 9.

The attempts on the plan are listed below (extracted ring, tuning bench
or the scratch deck as each row says).

=======  ==============================  ==============================================
attempt  fixed load and unit             result
=======  ==============================  ==============================================
0        6.0 and 2.15 µm (b50a8f0)       tt: band margin 2.94, 800 MHz on band 2
1        4.2 and 2.065 µm (0c959d7)      every row met at tt, ss and ff, least band
                                         margin 3.35 (ss), band step 30.9 MHz at tt
                                         and 32.6 MHz at ss
2        trim tabs, 6.0 µm trim band,    scratch deck at ss: largest step 3.34 %
         bit-2 tab 0.3 µm from row 0,    (band 3 to 4), band 0 at 1050.1 MHz, but
         4.2 and 2.065 µm                DRC failed (layout notes, section 6), not kept
3        tabs at the DRC spacings,       scratch deck at ss: largest step 3.25 %
         7.0 µm trim band, 4.2 and       (band 3 to 4), band 0 at 1047.9 MHz, 1.05 %
         2.065 µm                        slower than attempt 1, kept with the fixed
                                         load of attempt 4
4        attempt 3 with 4.0 and          scratch deck at ss: largest step 3.28 %,
         2.065 µm (e92b0db)              band 0 at 1060.8 MHz; tuning bench: every
                                         row met, band step 28.2, 27.9 and 26.6 MHz
                                         at tt, ss and ff (section 8.1)
=======  ==============================  ==============================================

8.1 Band step at the carries
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The bank steps evenly only when the capacitance that each bit switches is in
the ratio of the bits' weights. For units and node wiring C in series with a
plate load C\ :sub:`p`, a bit switches C²/(C + C\ :sub:`p`). The plate load
has two parts that are much the same for every bit: the plate's wiring to
other nets and the hold PMOS, whose channel is on while the bit is open. A
small-signal run of the devices at ss with the plate at vreg gave 3.58 fF for
the hold device and 0.51 fF for the switch of bit 0 (4.9 fF for the sixteen
fingers of bit 4). Bit 0 therefore carried about 7 fF against 12.7 fF of unit
and node wiring, and bit 4 about 18 fF against 203 fF.

Two scratch netlists of the extraction of 0c959d7 separated the two parts.
Each removes one of them from every node, and each ran in the scratch deck of
section 8 (ring alone at ss and the window top). The next table gives the
relative steps in per cent.

=============================  ======  ======  ======  ========  ========
netlist                        0 to 1  7 to 8  8 to 9  15 to 16  16 to 17
=============================  ======  ======  ======  ========  ========
extracted, 0c959d7             2.39    4.39    2.00    4.29      1.78
no plate wiring to other nets  2.83    3.90    2.42    3.70      2.02
no hold devices                2.82    3.69    2.32    3.37      2.06
=============================  ======  ======  ======  ========  ========

With no plate wiring at all the carry into band 8 still steps by 3.90 %, so
less wiring on the bit lines cannot meet the row alone. By an estimate from
the extracted capacitance and the device figures above, padding the upper
bits' plates to vss until every bit keeps the share of bit 0 would add about
90 fF to the plate of bit 4 and leave about a third of the bank's
capacitance on the node at band 0, which the fast end cannot spare.

The bank now adds wiring from each low bit's plate to its own node instead,
in parallel with its units, which raises what that bit switches. Trim tabs
on bits 0, 1 and 2 add 3.0, 3.2 and 3.5 fF each (layout notes, sections 1
and 3), and bits 3 and 4 are unchanged. The tabs slowed band 0 by 1.05 % at
ss, so the fixed load went from 4.2 to 4.0 µm (34.4 fF at tt), which
returned band 0 and band 16 to their speeds of before. The unit is
unchanged.

The scratch deck then gave the steps below at ss and the window top, over
all 32 bands (commit e92b0db, extracted ring). Steps are in per cent and
frequencies in MHz.

====================  ==========  ==========
figure                0c959d7     e92b0db
====================  ==========  ==========
step 0 to 1           2.39        2.92
step 1 to 2           3.09        3.20
step 3 to 4           3.78        3.28
step 7 to 8           4.39        2.80
step 15 to 16         4.29        2.97
largest step          4.39        3.28
band 0                1059.0      1060.8
band 31               526.6       522.5
ratio, band 0 to 31   2.011       2.030
====================  ==========  ==========

The tuning bench on the same ring gave the figures below (``signoff sim
signoff/laneclock.toml tuning --corner CORNER`` on e92b0db, the ring
extracted, the other blocks as schematics), beside those of 0c959d7 from
section 8. The gain band is the band nearest 800 MHz at the search code.

==================  ==============  ==========  ==========  ==========  ==================
row or figure       limit           tt          ss          ff          0c959d7, tt/ss/ff
==================  ==============  ==========  ==========  ==========  ==================
range_low           max 600 MHz     403.8       363.9       415.9       408.2/367.0/421.5
range_high          min 800 MHz     1137.6      1003.0      1223.5      1137.4/1002.0/1225.0
band_overlap        min 0.25 band   0.920       0.896       0.945       0.914/0.880/0.942
dac_gain            max 0.8         0.560       0.449       0.718       0.569/0.460/0.723
band_margin         min 2 bands     7.42        3.40        5.15        7.41/3.35/4.88
drift_margin        min 0.1 window  0.438       0.402       0.407       0.439/0.396/0.397
band step           max 30 MHz      28.2        27.9        26.6        30.9/32.6/28.4
fine ratio                          1.429       1.324       1.587       1.429/1.324/1.586
gain band                           7           3           10          7/3/10
==================  ==============  ==========  ==========  ==========  ==================

Every row is met at the three corners, and the band step is now within the
30 MHz of the range budget. At ss and ff the largest step is that from band 0
to band 1 at code 0 (3.33 and 3.17 %), where the bank's capacitance is least,
and no longer a carry. The largest carry at ss is that into band 4 (2.89 %).
The band table of the tt run was not kept, so its gain band comes from the
ring alone at tt with vreg at the search code (1.392 V), where 800 MHz lies
between band 7 (802.8 MHz) and band 8 (787.2 MHz), against 819.2 and
787.0 MHz on 0c959d7. At ss and −40 °C (``--at temp=-40``) the
bench gave a band step of 33.8 MHz against 34.5 MHz on 0c959d7, with every
other row met (band margin 3.21, overlap 0.932, DAC gain 0.684 MHz a code,
drift margin 0.403). Its largest steps are those of bit 0 near the fast end
at code 0, 4.02 % from band 0 to band 1 and 3.68 % from band 2 to band 3,
which the bench applies at 840 MHz, and the largest carry is 3.61 % into
band 2. The bank is now close to linear there, so the remaining excess
follows from the bank's ratio over its least capacitance at band 0 and not
from the carries. A smaller unit or a larger fixed load would lower it at
the cost of the band margin at ss, and neither was tried.

The bench took 955, 872 and 1097 s of CPU at tt, ss and ff and 884 s at ss
and −40 °C (user time of the whole ``signoff sim`` run from
``/usr/bin/time``), with its two ngspice processes held to one core by
``taskset`` on a machine shared with other simulations, and 16:16, 14:52,
19:05 and 15:00 of wall time. The bench printed 14.7 and 18.5 minutes at ss
and ff.

9 Lock point from the plan
--------------------------

The power, spacing and supply benches take the lock point from a nominal
plan of each process, which gives the band that the search is expected to
end on and the DAC gain near 800 MHz. A load run of 8 ns, from the
regulator's operating point at the typical load of section 7 with the ring
held and released on the planned band at the search code, is averaged over
its last 4 ns. The band line of section 7 (3.2 % of band 0's period a band)
moves that reading to the band on which the search ends, and the plan's gain
gives the code for 800 MHz. The regulator's operating point at the run's load
then starts the check run on that band and code, which in the spacing bench
is the window itself. A check run more than 0.3 % off target is corrected
once with the plan's gain and then with the secant through the last two check
runs, and a bench still stops with an error when its last run is more than
1 % off. A process without a plan runs the search of section 7.

The plan is given in the next table. The bands at tt and ff are those that
the search of section 7 chose on the extracted ring without mismatch, and
the gains are those of the code runs in section 7 (schematic). The band at
ss was not measured on the extracted ring. It was placed five bands below tt
as on the schematic and clipped to the bank.

=======  ============  ======================
process  planned band  DAC gain (MHz a code)
=======  ============  ======================
tt       3             0.55
ss       0             0.46
ff       5             0.75
=======  ============  ======================

The spacing window now holds four cycles in place of eight. On the windows
of three mismatch samples at tt, the first four cycles read the error within
0.03 ps and the frequency within 0.1 MHz of all eight.

The single load run reads the ring about 0.3 % fast on its own band, and the
band line is only an estimate away from it. Of the 30 samples at tt, 7 were
within 0.3 % at their first check run, 21 needed one correction and 2 needed
two. In 5 samples the chosen band ran 0.1 to 0.6 % below 800 MHz at the
search code (from the secant through its check runs), so the search of
section 7 would have ended one band lower. The spacing figure does not follow
the band at that scale, and sample 1, which moved from band 1 to band 2,
moved by -0.16 ps. A flatter band line of 2.4 % was tried on the same 30
samples. It placed 12 samples on a band that ran below 800 MHz at the search
code, because the bands above the planned one need the steeper line, and it
saved no CPU (613 s against 566 s), so it was not kept.

The spacing figures and CPU are given in the next table (extracted ring,
``signoff sim`` with ``--samples`` at one corner). The run before is that of
an export of commit 70ca227, with the search of section 7 and eight cycles.
The CPU comes from ``/usr/bin/time`` of the whole run, with one core (``-j
1``) for the runs of 3 and 10 samples and two for the runs of 30, on a
machine shared with other simulations.

======  =======  =======  ================  ======  ==========  ============  =======  ============
corner  commit   samples  f_mhz             band    code        error_ps      CPU (s)  a sample (s)
======  =======  =======  ================  ======  ==========  ============  =======  ============
tt      70ca227  3        800.93 to 801.87  1 to 3  240 to 256  3.32 to 3.88  116      38.6
tt      9a349b3  30       797.66 to 802.17  0 to 6  231 to 296  1.35 to 7.15  566      18.9
ss      41e6770  10       799.10 to 799.86  0       242 to 379  1.60 to 6.10  232      23.2
ff      41e6770  10       798.76 to 801.86  3 to 9  224 to 286  2.68 to 8.30  427      42.7
======  =======  =======  ================  ======  ==========  ============  =======  ============

The three samples of the run before moved by -0.16, +0.12 and +0.02 ps at
tt, and every sample stays within the 10 ps row at the three corners. At ss
band 0 ran at 759.5 to 816.4 MHz at the search code, below 800 MHz in 8 of
the 10 samples, so the search ends on band 0 and the code climbs to 379.
The search of section 7 stops with an error on such a sample, because no
band reaches 800 MHz at the search code. The band margin of the tuning bench
covers this case and was not run here. At ff a sample takes more than twice
the CPU of a sample at tt for the same number of runs, and 9 of the 10
samples needed one correction.

A spacing sample at tt now takes 19 s against 39 s, still above the 8 s that
four minutes for 30 samples allow. The planned run and its two operating
points are fixed, and each correction adds an operating point and a window.

**Held run at band 6 at ss.** On the extracted ring the search of section 7
stopped at ss before its first reading, in the power bench of an export of
commit 70ca227 (``signoff sim`` at ss). Its held run at band 6 showed one
ring cycle after 4 ns, so no frequency was read. The plan starts ss at band
0, where the same run read 787.1 MHz, and the power, spacing and supply
benches ran at ss after the change.

The power figures are given in the next table (extracted ring, ``signoff
sim`` at one corner with one core and one worker, before on an export of
commit 70ca227 and after on 41e6770).

============  =========  ======  ======  =========  ======
figure        tt before  tt      ss      ff before  ff
============  =========  ======  ======  =========  ======
band, code    3, 260     3, 262  0, 316  5, 256     5, 258
f_mhz         800.46     799.99  799.90  798.08     798.67
ring_mw       6.442      6.439   6.316   6.302      6.303
regulator_mw  1.616      1.592   1.544   1.742      1.749
buffers_mw    2.443      2.443   2.260   2.698      2.688
samplers_mw   0.167      0.158   0.157   0.198      0.192
total_mw      12.363     12.340  11.965  12.743     12.734
CPU (s)       43.9       34.9    29.6    83.7       70.4
============  =========  ======  ======  =========  ======

The total moves by 0.02 mW at tt and 0.01 mW at ff, within the 22 mW row.
At ff the power deck itself takes most of the bench's CPU, so the plan saves
13 s of 84. The counter bench was not changed. Its 27 counted reference
periods still set its floor (section 6).

9.1 A band one too slow
^^^^^^^^^^^^^^^^^^^^^^^

On the re-centred ring the power bench at ss chose band 4 and locked it at
code 293 (797.9 MHz). The band comes from one unsettled run on the planned
band and a line of 3.2 % a band, and the step from band 3 to band 4 at ss is
larger than that, so band 4 runs below 800 MHz at the search code and the
search would have kept band 3. A band that needs a code above the search
code now gives way to the band below, whose code is estimated from the last
run and checked by its own code runs. The same bench then chose band 3 at
code 225 (799.1 MHz, 11.56 mW), where the model bench locks word 8 on band 3
at code 232 (``signoff sim signoff/laneclock.toml power --corner ss`` on
8d335ec, and again on c3153b8 with the same figure). The plan's bands were
moved to those of the re-centred ring (7, 3 and 9 at tt, ss and ff).

10 Running point and tuning cost
--------------------------------

10.1 Running point
^^^^^^^^^^^^^^^^^^

The counter bench, the model fit and the tuning bench start the ring at its
running point through one start. Each load run is a single ngspice run of
bias, DAC, regulator, ring and loaded buffers. A behavioural source on vreg
is on only in the run's operating point, through a gate that falls within
1 ps of time zero, and there it replaces the ring's own current by a set
current scaled with the 3.5th power of vreg. The regulator therefore starts
at its running point without ``.ic`` cards and without a deck of its own.
The last load run closes with an operating point at its own mean load, with
the ring held. That load is the integral of the ring current between the
first and the last rising clk0 edge after the mean's start, over the time
between them, and the bench stops when it differs from its own mean of the
waveform by more than 0.02 %.

Load runs after the first hold the bias and DAC outputs (nbias and vdac) as
sources at the first run's levels, which removes 193 of about 456 devices.
The tuning chains hold them in the same way at their running point's
levels. The bias and DAC inputs do not move during these runs, so their
outputs hold DC levels.

The first load run of a start draws the load of the last start at the same
corner, and its operating point takes that start's regulator and guided
nodes as ``.nodeset``. The first start at a corner takes them from the
latest start at any corner. A start whose band has already been started at
the same corner, within 300 DAC codes, borrows that ring scaled to its own
code (vdac taken linear in the code) and that load, and runs only the last
load run. Two starts at one corner and band run one after the other, so that
the later one can borrow.

The next table compares the ngspice runs of a start.

======================================  ==================================  ==================================
item                                    before (3460a53)                    after (59bb599)
======================================  ==================================  ==================================
start at a new band                     2 load runs, 2 regulator decks      2 load runs
start that borrows a ring               2 load runs, 2 regulator decks      1 load run
runs with gmin stepping, tuning at tt   27 of 45                            6 of 24, in the bench's first
                                                                            start and at -40 and 125 °C
======================================  ==================================  ==================================

10.2 Measurements behind the start
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The figures below come from scratch copies of the tuning decks of 3460a53
at tt on the extracted ring, run alone or two at a time.

* In the chain at code 0 the ring drew 2.6601 mA at 1.28537 V over its first
  band, where the second load run had read 2.6723 mA at 1.28709 V. The square
  law of the regulator deck put the load 0.19 % high, and the 3.5th power
  puts it within 0.01 %.
* A load 2 % high in the chain's operating point read the first band
  1.28 MHz fast and the fifth band, about 40 ns later, still 0.46 MHz fast.
  The load must therefore be right within about 0.2 %.
* The held ring's operating point converged in 25 iterations with
  ``.nodeset`` on the regulator and guided nodes, against 2292 with gmin
  stepping.
* The first 60 ns of the chain at code 0 took 10.9 s of ngspice time with
  the bias and DAC as sources, against 19.5 s with their transistors, on the
  same 3449 time points. The clk0 edges moved by at most 0.92 ps and vreg by
  at most 0.034 mV.
* A start at -40 °C, band 7 and code 511 that borrowed the ring of code 0 and
  ran one load run closed at a load 0.08 % (unscaled ring) and 0.13 %
  (scaled ring) below that of two load runs.

10.3 Levers measured and not kept
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The levers below were measured on the tt runs of this section and dropped.

======================================  ===============================================
lever                                   result
======================================  ===============================================
three cycles a window in place of four  the first three cycles of every window read
                                        within 0.13 MHz (0.03 MHz rms) of the whole
                                        window, but a window of exactly three periods
                                        held two rising edges at band 0, code 272, and
                                        that point was run again four times as long
wait after a band step cut by 0.5 ns    bands read up to 0.49 MHz off (0.15 MHz rms at
                                        code 511)
band bits through 100 ohm, 2 ns wait    bands at code 511 read 0.25 MHz fast on average
                                        and up to 0.83 MHz, because the plates of the
                                        bits that a step opens are still settling
twice the time step at band 31          1125 accepted and 348 rejected points against
                                        1712 and 167, and no less CPU, because the
                                        truncation error sets the step
``.option bypass=1``                    band 31 moved by 0.22 MHz, no less CPU
borrowed ring across 511 codes          band 0 at code 511 read 0.8 MHz fast, hence
                                        the limit of 300 codes
======================================  ===============================================

In one ngspice run, ``option temp=T`` (or ``set temp=T``) before the next
analysis re-evaluates the kit's models, and ``reset`` returns to the
netlist's temperature. The drain current of one nfet_01v8 at −40 and 125 °C
matched that of decks with a ``.temp`` card to six digits. The drift chains
still run as decks of their own, because each starts from its own running
point as ``.ic`` cards, which an alter cannot set.

10.4 First band of a chain
^^^^^^^^^^^^^^^^^^^^^^^^^^

The first band of a chain is read right after its start, so it carries
whatever the start leaves unsettled. Two chain decks at tt were run again
with their first band held for 60 ns, the one of 3460a53 and the one of
the new start, and the next table gives clk0 and vreg over the first band's
window and over the last 10 ns (MHz, mV).

==============================  ========  ================  ================
case                            start     4 to 9 ns         50 to 60 ns
==============================  ========  ================  ================
-40 °C, band 7, code 511        3460a53   979.78, 1508.31   979.53, 1508.12
-40 °C, band 7, code 511        536dc97   979.19, 1508.07   979.44, 1508.07
125 °C, band 7, code 511        3460a53   926.90, 1465.32   926.58, 1465.01
125 °C, band 7, code 511        8fa5394   926.43, 1464.86   926.47, 1464.90
==============================  ========  ================  ================

The start of 3460a53 left vreg 0.2 to 0.3 mV high, because its load followed
the square of vreg, and its first bands read 0.25 to 0.4 MHz fast. The new
start leaves vreg within 0.05 mV of where it stays, but the ring itself
still drifts by up to 0.25 MHz over some tens of nanoseconds, while the bank
plates of the open bits settle through their pull-ups. The first bands
therefore differ between the two starts by up to 0.64 MHz, with the settled
value between them.

10.5 Figures and CPU
^^^^^^^^^^^^^^^^^^^^

The next table gives the tuning bench before and after the change, from
``signoff sim signoff/laneclock.toml tuning --corner CORNER`` on the
extracted ring with the other blocks as schematics, two ngspice processes
at a time. CPU is the bench's own last line. Every run after the change
and the tt run before it shared the machine with other simulations (load
average 7 to 10 on eight cores), like CI's run. The ss and ff columns
before are those of section 8 (0c959d7), whose CPU is the user time of the
whole run on a shared machine, and they were not run again.

=====================  ==========  ==========  ==========  ==========  ==========  ==========
figure                 tt before   tt after    ss before   ss after    ff before   ff after
=====================  ==========  ==========  ==========  ==========  ==========  ==========
commit                 3460a53     59bb599     0c959d7     59bb599     0c959d7     59bb599
f_lowest_mhz           408.17      408.21      367.0       366.96      421.5       421.44
f_highest_mhz          1136.54     1136.54     1002.0      1001.22     1225.0      1224.53
overlap_min            0.9140      0.9143      0.880       0.8808      0.942       0.9418
band_step_max_mhz      30.87       30.74       32.6        32.35       28.4        28.37
fine_ratio_min         1.4283      1.4280      1.324       1.3241      1.586       1.5866
dac_gain_mhz           0.5694      0.5716      0.460       0.4523      0.723       0.7275
band_margin            7.415       7.409       3.35        3.332       4.88        4.880
drift_margin           0.4408      0.4408      0.396       0.3971      0.397       0.3975
ngspice runs           45          24
CPU (min)              13.2        5.9         12.5        6.4         16.3        7.2
=====================  ==========  ==========  ==========  ==========  ==========  ==========

Every row keeps its side of its limit, and the band step stays above the
30 MHz of the range budget at tt and ss (section 8). Of the 79 points that
the tt run measures, the 70 that are not the first band of their chain
agree with 3460a53 within 0.29 MHz (0.09 MHz rms, 67 within 0.2 MHz), and
two runs of the new chain whose starts differ agree within 0.27 MHz
(0.05 to 0.08 MHz rms), which is the spread that the time grid leaves. The
nine first bands differ by up to 0.69 MHz (0.34 MHz rms), for the reason of
section 10.4. The vreg column agrees within 0.36 mV and the regulator
current within 0.014 mA. The DAC gain rests on two first bands, whose
start error of 0.3 MHz each moves it by up to 0.01 MHz a code, and that
explains its moves at ss and ff.

The bench misses its aim of 4 CPU minutes a corner alone. Under load it
took 5.9 to 7.2 minutes. The two bank-end chains take about half of it
and each start that borrows no ring about 20 s under that load.

The counter bench starts each band with three load runs through the same
start. On 59bb599 at tt (``signoff sim``, same load) it gave 0 count errors,
captures from 2.20 to 5.51 ns and largest phase gaps of 0.127 to 0.131, in
8.1 CPU minutes. The model and loop benches, whose fits run the same
starts and sweep, were not run on this change.

10.6 Settling check
^^^^^^^^^^^^^^^^^^^

``python3 -m benches.tuning check`` now runs through at tt, because the
second load run of a chain's start lasts 10 ns. The next table gives it on
59bb599 (tt, extracted ring) beside the same check on 3460a53 with only its
second load run lengthened to 10 ns. The reference is the last 50 ns of a
run of 400 ns from the held ring, which settles within about 250 ns (band 0
at code 511 read 1137.97, 1137.51, 1137.41 and 1137.39 MHz over the 50 ns
from 150, 200, 250 and 300 ns).

====================  ================  ==============================  ====================
point                 400 ns run (MHz)  sweep, 3460a53 and 10 ns (MHz)  sweep, 59bb599 (MHz)
====================  ================  ==============================  ====================
band 0, code 511      1137.39           1136.96 (−0.44)                 1136.33 (−1.06)
band 10, code 277     756.88            757.41 (+0.53)                  757.35 (+0.47)
band 31, code 0       407.88            407.96 (+0.08)                  407.78 (−0.09)
====================  ================  ==============================  ====================

Both sweeps miss the check's 0.5 MHz, and the new start misses it by more.
Band 0 at code 511 is the first band of its chain, where every bank bit is
open, and it is read 26 to 30 ns after the ring's release. The former start
ran vreg about 40 mV high through its first load run, and its ring came out
nearer its settled frequency. The new start holds vreg within 0.05 mV, and the
ring then approaches its settled frequency from below for longer than the
chain's first window, as in section 10.4. Band 10 is the second band of its
chain and reads 0.5 MHz fast after either start, because the plates of the bit
that the step opens settle through their pull-ups. The fix belongs to the
plates' settling in the sweep (a start that presets the open plates, or a
longer first wait), and the check stays open.

11 Start-up bench run time
--------------------------

The start-up bench runs five decks at each corner. The sequence and latched
runs hold the ring still for their first 155 and 145 ns, and that held part
runs as a deck of its own whose end state starts the running part at the
ring's step (Regulator, DAC and reference notes, section 19). The held part's
step cap is now 500 ps in place of 100 ps. It only bounds the solver's own
step, which the truncation error still shortens around the enables and the
start pulse, and the check of a still ph0 over the last 10 ns before the
split is unchanged. The running parts and the settled run keep 50 steps a period.

The table gives the bench's CPU and figures on the extracted ring, from
``signoff sim -j 1 signoff/laneclock.toml startup --corner tt`` (one run at
a time, the tt run and the row's run at tt and -40 C), with other
simulations on the machine.

=======  =========  =========  ===============  ================  ================
Commit   Run        CPU (min)  ring_start (ns)  latch_start (ns)  first sample (%)
=======  =========  =========  ===============  ================  ================
3460a53  tt         1.7        170.281          161.396           7.190
3460a53  tt, -40 C  1.5        169.815          161.579           6.435
0e312a0  tt         1.2        170.279          161.396           7.190
0e312a0  tt, -40 C  1.3        169.805          161.579           6.431
=======  =========  =========  ===============  ================  ================

Every figure moves by at most 0.01 ns or 0.004 %. The sequence's running
part (157.5 ns at about 25 ps) now takes most of the bench's CPU.

At the other corners the bench was run after the change only, in the same
way, and the next table sets its figures beside those of the clean-clone run
of 48201cb (before, then after), whose CPU was taken under CI's load.

=========  ================  ===============  ================  ================  ================
Run        CPU before (min)  CPU after (min)  ring_start (ns)   latch_start (ns)  first sample (%)
=========  ================  ===============  ================  ================  ================
ss         2.0               1.3              171.842, 171.841  163.102, 163.102  6.857, 6.855
ss, -40 C  1.7               1.1              175.041, 175.091  163.539, 163.539  4.278, 4.278
ff         2.2               1.5              170.090, 170.089  160.406, 160.406  6.730, 6.732
=========  ================  ===============  ================  ================  ================

Every figure stays on its side of its limit. The start at ss and -40 C moved
by 0.05 ns, the largest move, which is 0.03 % of the figure and 25 ns from
the 200 ns limit. The row's run at ff and -40 C repeats the ff corner itself
and took 1.3 minutes.

12 Lock point from the planned code
-----------------------------------

The plan of section 9 now also holds, for each process, the code that puts
the planned band at 800 MHz and, at tt and ss, the step from the planned
band to the band above at the search code. The first load run (8 ns from
the held ring, averaged over its last 4 ns) runs on the planned band at the
planned code in place of the search code. The regulator is still settling
from the held start there, and the run reads the ring 0.41 % fast at tt and
code 234 against the supply bench's quiet twin at the same code (802.48
against 799.21 MHz), so its reading is taken 0.4 % low. The plan's gain
then moves the reading to the search code, where the band is chosen as
follows.

* Below 800 MHz, the band line of section 7 places a lower band.
* Where the band above, one plan step slower, still reaches 800 MHz, the
  band line from that band places the band.
* Otherwise the planned band is kept.

Check runs then follow as in section 9, with three changes.

* A check run ends the runs within 1 % of 800 MHz where it is the bench's
  own deck (the spacing window), and within 0.5 % where it is a load run,
  because the power and supply decks run after it and must land within
  1 % themselves. 0.3 % did before. No figure of these benches follows the
  frequency at that scale.
* The band choice takes the code estimated for 800 MHz from the check runs,
  not the code last run, so a run that lands within 1 % below the search
  code can still give way to the band below.
* A band whose estimated code lies above the search code gives way after
  its first check run. Where the band below is the planned one, its own
  first reading sets the code in place of the band line.

The step of 4.0 % comes from the check runs of the clean-clone run of
48201cb, whose secants through each band's two runs put band 7 at
822.4 MHz and band 8 at 790.4 MHz at the search code at tt, and band 3 at
822.4 MHz and band 4 at 790.2 MHz at ss. The band line gives 2.6 % for both steps,
because each crosses a carry of the bank (section 8), so the run of 48201cb
chose band 8 at tt and band 4 at ss and spent two check runs on each before
it gave way. At ff the plan now starts on band 10, where that run ended.
The planned codes (234, 225 and 264) are those of its last check runs.

A first run within 0.4 % of 800 MHz on the kept band once stood as the lock
point itself, with only the regulator's operating point at its load added,
so the power and supply benches ran three decks before their own. That was
withdrawn after the supply bench's first crossing run, because the first
run's bias changes with the corner. At ff, 125 C and 1.71 V it read
802.2 MHz at code 264, taken as 799.0 MHz, and the quiet twin then ran at
808.4 MHz, so the bench stopped with its frequency 1.05 % off. At ss and
-40 C it read 799.9 MHz at code 225, where the check run read 786.6 MHz at
code 232. One check run now always follows the first run. The same
crossing then showed that 1 % is too wide for a load run. Its check run
landed at 807.39 MHz on code 265, where the quiet twin had run at
808.38 MHz on code 264, so a load run must now land within 0.5 %. Every
check run of the power and supply benches at tt, ss and ff on c0d9263
landed within 0.33 %, so those runs stand for commit 8f0b335 as well.

The decks of the lock point are given in the next table (extracted ring).
The CPU of each deck was read from the children's resource use around each
ngspice run of the power bench at tt, run alone with the corner's header
and cells of ``signoff sim``, and the other rows count the decks that the
benches wrote. The unchanged power deck took 20.0 s in the run before and
14.1 s in the run after, so the machine's load accounts for about 10 s of
the fall.

=======  ======  =======  ===============================  =====  =======
bench    corner  commit   lock point                       decks  CPU (s)
=======  ======  =======  ===============================  =====  =======
power    tt      3460a53  band 7, code 234, 799.59 MHz     10     32.2
power    tt      c0d9263  band 7, code 235, 798.49 MHz     4      9.1
supply   ss      48201cb  band 3, code 225, 799.09 MHz     10
supply   ss      c0d9263  band 3, code 225, 797.36 MHz     4
supply   ff      48201cb  band 10, code 264, 798.51 MHz    4
supply   ff      c0d9263  band 10, code 267, 799.19 MHz    4
=======  ======  =======  ===============================  =====  =======

The spacing bench keeps its window as the check run, because its figure
must come from a running start. Over the 30 samples at tt the check runs
fell from 74 (1 to 5 a sample) in the clean-clone run of 48201cb to 41 (1 to
3 a sample) on d6384cd, and 20 samples locked at their first window. The
lock points now lie from 792.6 to 806.6 MHz, where they lay from 797.6 to
802.0 MHz. The spacing figures are given in the clock notes (section 7).
The withdrawal of the first run as a lock point leaves the spacing bench
unchanged, because it always ran its window as a check run.

The plan's band step and codes were later brought to the trimmed bank
(crossing notes, section 14).

13 Start order and tuning cost
------------------------------

13.1 Running start
^^^^^^^^^^^^^^^^^^

A running start now depends on its own corner, band, code and load runs
alone. Every start runs all of its load runs from the held ring, and the
operating point of its first run draws a fixed load of 3.6 mA at 1.39 V,
scaled with the 3.5th power of vreg (``LOAD_GUESS``), with no ``.nodeset``.
Rings, loads and levels are no longer taken from other starts, and two
starts at one band no longer wait for each other. This replaces the rule
of section 10.1.

Before the change a start took its first load and its ``.nodeset`` from the
start that ended last, and borrowed the ring of an earlier start at the
same band. The model bench's sweep parts and its regulator step ran their
starts in an order set by the number of jobs, so the model's bandwidth at
tt read 2.58 MHz with two jobs (model notes, section 7.24) and 2.09 MHz in
the clean-clone run of 82ae5dc with three.

A ``.nodeset`` taken from the nearest finished start, chosen by a fixed
rule, was tried first (e8301cf to 8b49cb7). It changes the path to the
operating point and not the point itself, but that is not enough. The model
bench at tt ran its start at code 0 with such a ``.nodeset`` with one job and
through gmin stepping with two. The two operating points put vreg 0.19 µV
apart, the second load runs drew loads 4e-7 apart and ended with ring nodes
up to 1.2 mV apart, and the bank fit at code 0 missed band 10 by 2.454 and
2.468 MHz. The lock point moved from code 269.0 to 268.8, and the bandwidth
figure read 2.49 MHz with one job and 2.03 MHz with two. Without a
``.nodeset`` the first operating point always falls to gmin stepping, which
costs about 3 s of CPU (7.3 s to the first time point against 4.1 s at tt).

The fixed load is within 40 % of the ring's own load at every corner and
temperature of the tuning bench, and the second load run corrects it. The
next table gives the first run's mean load (8 to 16 ns) against the second
run's at tt on 8b49cb7, from the runs' own records.

==========================  ==================  ==================
start                       load, first/second  vreg, first-second
==========================  ==================  ==================
27 °C, code 272, band 0     +0.06 %             +0.70 mV
27 °C, code 0, band 0       +0.28 %             +1.64 mV
27 °C, code 511, band 0     +0.14 %             +0.83 mV
−40 °C, code 0, band 7      +2.21 %             +5.86 mV
125 °C, code 0, band 7      −1.54 %             −5.53 mV
==========================  ==================  ==================

The first run alone therefore cannot close a start away from 27 °C, and
every start keeps its two load runs.

13.2 Chain windows and gaps
^^^^^^^^^^^^^^^^^^^^^^^^^^^

After its gap each band of a chain waits one period of its bound and is
then read over two, on clk0 to clk7 together. The frequency is the sum of
the whole cycles that each phase shows in the window over the sum of their
spans, and every phase must show one, or the chain is run again with
windows four times as long. The window is centred where the former window
of four periods on clk0 alone was centred, two bound periods after the gap,
so the settling that the reading sees is unchanged. A band now takes its
gap and three bound periods, where it took its gap and four. The vreg and
regulator current in the band table are still means over the whole clk0
cycles in the window.

The gap grows by 1 ns for every band beyond the first that a step crosses,
where it grew by 2 ns. The probe chain at tt on 8b55228 steps eight bands
at a time, and after each step the frequency of every clk0 cycle from
11.6 ns on lay within 0.2 MHz of the band's last cycle (within 0.1 MHz in
seven of nine), which the gap of 11 ns and one bound period now cover.

13.3 Levers measured and not kept
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The next table gives the levers that were measured and dropped. The runs
are scratch copies of the tt decks of 8b55228 (extracted ring), run alone.

================================  ==================================================
lever                             result
================================  ==================================================
twice the time step in the chain  the chain at code 0 took 13395 time points against
at code 0                         17222 and 53.7 s of CPU against 52.0 s, because
                                  the truncation error then sets the step. Its 32
                                  bands moved by up to 1.18 MHz (0.61 MHz rms).
borrowed rings                    a borrowing start ran one load run with the bias
                                  and DAC as transistors, 7 and 6 s at tt against
                                  11 + 4 and 8 + 3 s for two runs, but at ff and
                                  −40 °C its operating point fell to gmin stepping
                                  and it took 24 and 20 s. Its result also depended
                                  on the order of the starts (section 13.1).
one load run a start              see the table of section 13.1
``.nodeset`` of the bias or the   the first load run at tt still fell to gmin
regulator nodes alone             stepping. With both it converged directly, and the
                                  run took 4.1 s of CPU to its first time point
                                  against 7.3 s.
``.option gminsteps=0``           source stepping took 5.0 s and reached vreg within
                                  4 µV, but with ``srcsteps=10`` it failed and the
                                  run went on 45 µV off, so the option is not used
================================  ==================================================

Every chain starts with the state that its start's last load run already
measured, but that run is read 1 to 10 ns after a fresh operating point and
the chain's first band 5 ns and more after the closing one. The first band
is therefore still read in the chain. No other run of the bench repeats a
state that another already holds.

13.4 Figures and CPU
^^^^^^^^^^^^^^^^^^^^

The next table gives the tuning bench before and after, from
``signoff sim signoff/laneclock.toml tuning --corner CORNER`` with
``MODEL_JOBS=2`` on the extracted ring with the other blocks as schematics.
CPU is the bench's own last line, and the counts come from the run's decks
and records. No other simulation of this work ran at the same time, but
other work kept the machine's load average at 5 to 8 on eight cores, and
the same chain deck took from 52 to 83 s between runs. The time points and
runs therefore compare the two commits better than the CPU does.

=====================  ==========  ==========  ==========  ==========  ==========  ==========
figure                 tt before   tt after    ss before   ss after    ff before   ff after
=====================  ==========  ==========  ==========  ==========  ==========  ==========
commit                 8b55228     0bf4d89     8b55228     0bf4d89     8b55228     0bf4d89
f_lowest_mhz           403.794     403.823     363.884     363.927     415.888     415.900
f_highest_mhz          1137.69     1137.20     1003.04     1002.96     1223.34     1223.29
overlap_min            0.9206      0.9207      0.8949      0.8941      0.9449      0.9448
band_step_max_mhz      27.881      27.879      28.093      28.323      26.456      26.564
fine_ratio_min         1.4289      1.4287      1.3242      1.3241      1.5865      1.5875
dac_gain_mhz           0.5609      0.5606      0.4510      0.4497      0.7197      0.7200
band_margin            7.411       7.415       3.386       3.384       5.146       5.136
drift_margin           0.4367      0.4377      0.4013      0.4014      0.4066      0.4068
ngspice runs           24          27          27          30          27          30
runs with gmin         6           12          5           11          14          20
chain time points      48626       39898       50335       40050       58034       47312
load time points       9704        12256       11117       13415       11660       14414
CPU (min)              4.8         6.0         5.2         4.6         6.9         6.0
wall (min)             3.2         3.2         2.9         2.5         4.0         3.2
=====================  ==========  ==========  ==========  ==========  ==========  ==========

Every figure keeps its side of its limit. Over the 64 points of the band
table the frequencies moved by 0.10 to 0.17 MHz rms at each corner and by
at most 0.6 MHz, the largest at the first two or three bands of the chains
at code 0 and 511 (band 0 at code 511 at tt read 0.49 MHz lower). Those
bands follow a start without a borrowed ring, and section 10.4 gives their
spread. The other bands moved by 0.3 MHz at most, about the spread of two
runs of the same chain (section 10.5). The band table's vreg moved by at
most 1 mV and the regulator current by at most 0.01 mA, and the lock codes
by one code at most. The band step at ss rose by 0.23 MHz to 28.32 MHz,
inside the 30 MHz of the range budget.

The chains take 18 to 20 % fewer time points, which at about 3 ms a point
alone saves 26 to 32 s of CPU a corner. The start takes most of it back.
Every start now runs two load runs, the first of them with the bias and
DAC as transistors, and six more first operating points a corner fall to
gmin stepping at about 3 s each. Counted that way, the bench alone costs
about what it cost before at every corner, and the CPU measured under the
machine's load (4.6 to 6.0 minutes a corner) does not show the aim of 5.5
minutes met at tt and ff. The two bank-end chains take about 45 % of the
bench. Every full deck pays about 4 s before its first time point and
every held deck about 2 s, so the 27 to 30 runs take about 40 %. A second
tt run on 0bf4d89 printed the same figures and 6.6 CPU minutes, and its
chain at code 0 took 88 s of wall time, where the same chain took 56 s on
8b49cb7.

A ``.nodeset`` from a fixed rule, with the tt levels of the bias nodes and
vdac and vreg taken linear in the code, is a function of the code alone.
On the first load run at tt and code 0 it converged without gmin stepping,
to the same vreg within 1 µV, in 5.75 s against 6.77 s under the same load.
It was not tried at the other corners.

13.5 Benches that share the start
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The counter bench and the model bench start the ring through the same start,
and the model bench's ring sweeps run through the tuning sweep. The next
table gives them at tt (``signoff sim``, extracted ring, other blocks as
schematics) beside the clean-clone run of 1137184, which ran under CI's
load with the job counts that the benches chose.

=======  =======  ====  ======================================================  =========
bench    commit   jobs  figures                                                 CPU (min)
=======  =======  ====  ======================================================  =========
counter  1137184  2     0 count errors, capture 2.145 to 5.427 ns               6.9
counter  8b49cb7  2     0 count errors, capture 2.184 to 5.398 ns               5.7
counter  0bf4d89  1     0 count errors, capture 2.184 to 5.398 ns               5.8
model    1137184  3     bandwidth 2.092 MHz, jitter 22.72 ps, spur −35.11 dBc   10.6
model    8b49cb7  2     bandwidth 2.031 MHz, jitter 22.65 ps, spur −35.14 dBc   6.4
model    8b49cb7  1     bandwidth 2.494 MHz, jitter 22.64 ps, spur −35.14 dBc   6.3
model    0bf4d89  2     bandwidth 2.485 MHz, jitter 22.66 ps, spur −35.13 dBc   9.0
model    0bf4d89  1     bandwidth 2.485 MHz, jitter 22.66 ps, spur −35.13 dBc   9.0
=======  =======  ====  ======================================================  =========

On 0bf4d89 the model bench printed the same figures, to the last digit,
with one job and with two, where on 8b49cb7 its bandwidth read 2.03 and
2.49 MHz. Both commits fit the same registers (kp_acquire 412, kp_track 63,
travel 52), and the lock point moved from code 269.0 to 268.8 on a change
of 0.014 MHz in one swept band. The bandwidth figure is that sensitive to
the sweep, and 2.03 MHz lies 0.03 MHz inside the specification's range.
The counter bench gave the same figures on both commits. Its CPU and the
model bench's carry the machine's load, as in section 13.4, and the model
bench's chain decks took 1.2 to 1.6 times as long on 0bf4d89 as the same
decks on 8b49cb7.

13.6 Settling check
^^^^^^^^^^^^^^^^^^^

``python3 -m benches.tuning check`` was run at tt with the corner files of
``signoff sim`` on 0bf4d89, and its sweep alone was run again on 8b55228
against the same long runs, whose deck did not change. The next table gives
the sweep and the last 50 ns of the 400 ns runs (MHz).

====================  ================  ==================  ==================
point                 400 ns run        sweep, 8b55228      sweep, 0bf4d89
====================  ================  ==================  ==================
band 0, code 511      1137.78           1137.43 (−0.35)     1137.20 (−0.59)
band 10, code 277     751.50            751.99 (+0.49)      752.12 (+0.62)
band 31, code 0       403.50            403.56 (+0.06)      403.38 (−0.12)
====================  ================  ==================  ==================

The change moves the sweep away from the long runs, and the check, which
8b55228 met by 0.01 MHz, now misses its 0.5 MHz by 0.12 MHz. Band 10 is the
second band of its chain, and of its 0.13 MHz move about half comes from
the start (clk0 over the former window reads 752.06 MHz in the new chain)
and half from the new window. Band 0 at code 511 is the first band of its
chain, which section 10.4 shows to carry the start's residue, and the
fixed first load moves that residue. The cause stays the one of section
10.6, the open bank plates, which settle through their pull-ups for longer
than a chain's first window and after a step that opens them.

14 Operating points at ff
-------------------------

At ff (1.89 V, −40 °C) every operating point of a running start falls to
gmin stepping, in the first load run, in both points of the second and in
the chain that follows. Node sets at levels the deck knows before it runs
were tried on 7a9add9: six regulator nodes that sit at a rail whenever the
regulator runs (``xldo.enb``, ``asg``, ``asx``, ``tsw`` and ``cssw`` at 0 V,
``asp`` at vdd) and the held ring's pattern in the closing point. They
brought the second run's opening point from 546 to 190 Newton iterations,
its closing point from 507 to 10 and the chain from 305 to 178, with the
solution within 4.3 µV of the gmin-stepped one. The tuning bench at ff ran
10 of its 30 decks with gmin stepping where it ran 20, and every figure
kept its side of its limit.

The first load run still needs gmin stepping. It converges directly only
with vrefhi, vreflo and vreg within about 2 % of their solution, which no
rule of the start's own band, code and corner gives (section 13.1).

The saving was about 2 s a start, some 10 s a bench, below what the
machine's load moves between runs. The same change moved the model bench's
bandwidth at tt from 2.485 to 2.113 MHz (2 MHz floor) through the fit's
sensitivity to the sweep's first bands (section 13.1), so it was not taken
into the design, and the bandwidth's margin at tt stays to be widened
where the loop's gains are next re-set.
