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
node carries the same load: a 5-bit bank of 1.6 µm MIM units with a 0.5 µm
NMOS switch per unit, a 24 µm start NMOS (gate grounded where it is a dummy)
and a 15 fF wire estimate.

While start is high, ph0 and ph7 are held low and ph4 follows ph7 to vreg.
That pattern is a point of the running cycle, so the ring leaves it in the
differential mode when start falls.

The table gives the ring's sizes.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Device
     - W/L (µm)
     - Reason
   * - main PMOS
     - 4 × 10 / 0.15
     - pfet_01v8 threshold near 0.9 V at 0.3 µm
   * - main NMOS
     - 4 × 5 / 0.3
     - twice the minimum length against flicker, rise and fall balanced
       near vreg = 1.2 V
   * - keeper
     - 8 / 0.15 and 4 / 0.3
     - a fifth of the main inverter
   * - start NMOS
     - 3 × 8 / 0.15
     - beats a fully driven 40 µm PMOS
   * - bank unit
     - MIM 1.6 × 1.6, switch 0.5 / 0.15
     - step near 2.5 % of frequency

2 Measured tuning
-----------------

The tuning testbench runs bias, DAC, regulator, ring and eight buffers as
transistors, each buffer into 60 fF of spine and the gates that it drives.
The table gives its figures on the schematic with wire estimates, from
``signoff sim`` runs of each bench on the sources of commit fc1bd16, before the
vrefhi buffer of the bias cell was strengthened. The README gives the figures
of the clean-clone sign-off run of commit d3e0b73. The band
step is the largest step between adjacent bands within 570 to 840 MHz, and the
fine ratio is the least f(code 511)/f(code 0) of any band.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss
     - ff
   * - band 31, code 0 (MHz)
     - 303
     - 327
     - 287
   * - band 0, code 511 (MHz)
     - 1402
     - 1308
     - 1577
   * - least overlap (band)
     - 0.98
     - 0.97
     - 0.99
   * - band step (MHz)
     - 23.2
     - 25.7
     - 19.5
   * - fine ratio
     - 2.48
     - 2.01
     - 3.17
   * - vreg at codes 0 and 511 (V)
     - 1.057, 1.394
     - 1.079, 1.441
     - 1.053, 1.378

The crossings were run once outside CI. The table gives their figures.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure
     - ss, −40 °C, 1.71 V
     - ff, 125 °C, 1.71 V
   * - band 31, code 0 (MHz)
     - 82
     - 580
   * - band 0, code 511 (MHz)
     - 1159
     - 1595
   * - least overlap (band)
     - 0.99
     - 0.97
   * - band step (MHz)
     - 30.2
     - 14.4
   * - fine ratio
     - 6.59
     - 1.69
   * - vreg at codes 0 and 511 (V)
     - 1.059, 1.407
     - 1.083, 1.401

At ff, 125 °C and 1.71 V the lowest frequency is 580 MHz, above the 570 MHz
of the frequency plan though inside the specification's 600 MHz, because
vreg at code 0 sits at 1.083 V. From the measured gain, a window end of 1.00 V would
bring it near 480 MHz. At ss and −40 °C the band step is 30.2 MHz when the larger relative
step of the two DAC ends is taken (3.6 % at code 0), and 26.3 MHz from the
relative step at code 511.

At equal vreg (band 0, ideal supply) the ring runs 0.65, 1.14 and 1.33 times
as fast at ff as at ss for vreg of 1.0, 1.2 and 1.4 V, because the cold
pfet_01v8 threshold outweighs the fast process at low vreg. The bank unit at
ff is 0.64 of its ss value. The spread therefore falls mostly on the fine
range, and the bank only has to keep its step small.

At tt the ring reaches 800 MHz at band 10 and code 272, where it draws
2.26 mA from vreg and its gain is 2.03 GHz/V (1.35 MHz per DAC code). At
709 MHz (band 16, code 272) the gain is 1.81 GHz/V. The ring current does not
move with the band, because the frequency falls as the node capacitance rises.

3 Start-up
----------

The start-up testbench runs the sequencer's steps at their reset waits from
vreg = 0 with every node at 0 V. The table gives its figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - regulator enable to eighth full-swing cycle (ns)
     - 62.5
     - 65.4
     - 58.9
   * - latched pattern to eighth full-swing cycle (ns)
     - 161.4
     - 161.9
     - 160.2
   * - frequency error at the first search sample (%)
     - −4.4
     - −6.5
     - −1.7

From the latched pattern with a 1 mV offset the ring stays latched until the
start pulse at 100 ns, at every corner, so the start path is needed. At ff,
125 °C and 1.71 V the ring starts 58.5 ns after the regulator's enable. At ss
and −40 °C the DAC output reaches only 0.35 V at 0.30 µs in the start-up run,
the regulator output stays at 0 V and the ring does not start, so that
crossing is unmet. From settled references the ring runs at 447 MHz there
(band 16, code 272) and leaves the latched pattern 18.5 ns after the start
pulse ends.

The frequency error at the first search sample comes from the DAC references,
which are still 6 to 36 mV low at 0.30 µs (36 mV at ss).

4 Design failures
-----------------

**PMOS at twice the minimum length.** The first ring had every device at
0.3 µm, and its rising edges took 1 ns at vreg = 1.2 V because the pfet_01v8
threshold is near 0.9 V at that length. The PMOS were returned to 0.15 µm and
only the NMOS keep the doubled length.

**Start by a PMOS pull-up.** A 6 µm PMOS that pulled ph4 to vreg could not
hold it against the stage's NMOS and left it at 0.12 V, and a 16 µm device
put a large dummy drain on every node. Holding ph0 and ph7 low with NMOS gives
the same opposite levels on stage 1, because ph4 follows ph7 through its own
inverter.

**Bank unit too large.** On the first, narrower ring, 2 µm units (9.2 fF
typical) changed the frequency by 2.7 to 2.9 times across the bank, and
1.5 µm units still gave a 38 MHz step from band 0 to band 1 near 800 MHz at
ss. The ring was doubled in width, which brings the fixed node load near
240 fF, and the 1.6 µm unit sets the bank ratio near 1.8 and the relative step
near 2.5 %.

**Tuning bench too slow.** The first deck took 25 s a point (27 minutes a
corner). The step now follows a frequency bound for each band and code, the
settling wait is 12 ns and the buffer loads are merged into two gates a phase,
which gives 7 to 7.5 minutes a corner on one core.

**Band step at ff.** At ff no band reaches 570 to 840 MHz at either DAC end,
so a step taken only from the DAC ends found no pair and stopped the bench.
The step is now the relative step of each pair applied at the highest
frequency that its upper band reaches within the window.

**Window too short at ss and −40 °C.** At that crossing the ring runs near
170 MHz at band 0 and code 0, so the 12 ns window held a single cycle and the
bench stopped. A point with fewer than two cycles is now run once more with a
window four times as long, and a ring that still shows none fails the bench.
