.. ------------------------------------------------------------------------------
.. loop.rst    notes and failures of the transistor loop bench
.. ------------------------------------------------------------------------------

Transistor loop notes
=====================

1 Design
--------

The loop bench (``python3 -m loop.run``) simulates every analog block as
transistors in one ngspice deck, with ``laneclock_ctrl`` compiled by Verilator
and co-simulated through d_cosim. A short calibration deck (bias, DAC,
regulator, ring and buffers) first measures the ring at six band and code
points of the corner. The preset band and code for word 8 and the DAC gain
come from that table, and the filter gains are scaled from the DAC gain.

The co-simulated top (``loop/cosim.sv``) has one input vector and one output
vector, because vlnggen reorders ports. It writes the preset registers over
the bus, with the band override set, and enables the controller. The analog
blocks hold the preset codes from time zero while this happens, and the
reference clocks the controller from the first cycle of the fine loop. The
deck starts with vreg near its preset level and the ring nodes on a snapshot of
a running cycle, so no start-up transient is simulated.

The table lists the delays placed around the logic.

.. list-table::
   :header-rows: 1
   :widths: 30 15 40

   * - Path
     - Value
     - Model
   * - reference pad to logic flops
     - 0.5 ns
     - adc_bridge delay (clock tree)
   * - logic flop to output pin
     - 0.35 ns
     - d_cosim delay
   * - logic output edge
     - 100 ps
     - dac_bridge edge into 1 kohm
   * - sampler and counter outputs to logic
     - 1 ps
     - adc_bridge delay, with one flop's D gate pair and 3 fF of route as load

2 Figures
---------

The bench prints the figures below. Every figure comes from the schematic
netlists with wire-load estimates.

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - Figure
     - Meaning
   * - locked
     - 1 when the lock flag is high at the end, has been high for 16
       reference cycles or more, and the ring shows exactly 8 rising edges in
       each of the last 16 reference cycles
   * - lock_ns
     - from the first reference cycle of the fine loop to the last rise of
       the lock flag
   * - freq_error_ppm
     - mean ring frequency from lock to the end against 8 times the
       reference, from the ring phase at the first and last reference edge
   * - cpu_minutes
     - CPU time of the bench and its ngspice and Verilator runs

The count windows start half a ring period away from the mean position of
the ring edges, so a ring in lock never puts an edge on a window boundary and
a ring that drifts shows a count of 7 or 9.

3 Results
---------

The table lists the runs of the bench at word 8 with the settings in
``loop/run.py`` (start phase 0.2 of a cycle, GAIN_MHZ 0.7), 700 ns of
transient each, on the schematic netlists. The CPU figures are for one core.

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 12 14 16 14

   * - Corner
     - Preset band, code
     - DAC gain (MHz a code)
     - locked, lock_ns
     - freq_error_ppm
     - Transient CPU (min a simulated us)
     - cpu_minutes
   * - tt
     - 8, 250
     - 1.395
     - 1, 250
     - -416
     - 10.4
     - 8.9
   * - ss
     - 7, 249
     - 1.112
     - 1, 310
     - +953
     - 8.2
     - 7.3

At tt the phase error (units of T/16) falls from +5 to +1 in eight reference
cycles and dithers between +1 and -1 from there on, with the code between 248
and 249. At ff only an earlier setting was run (start phase 0.375, GAIN_MHZ
1.2): it locked after 420 ns with -699 ppm, at 14.0 CPU minutes a simulated
microsecond. With that setting ss failed to lock, because the phase passed
half a cycle before the first correction and the code then swung between 232
and 258.

The model part and the comparison with the model on a reference phase step
(agreement_pct) are not built, so the bench does not print that figure.

4 Failures and fixes
--------------------

**The library had no name.** vlnggen names the shared library after the first
source ending in ``.v``, and with only ``.sv`` sources it wrote ``.so``. The
build renames that file and fails when it is missing.

**The analog blocks started disabled.** d_cosim drives every output low until
its first evaluation, so the operating point had the bias, the regulator and
the band bank off. Each output is now sent as its difference from the preset
pattern, and the bridges of preset-high bits invert, so the blocks see the
preset codes from time zero.

**The reset never acted.** Verilator is two-state and starts every flop at 0,
so an asynchronous reset that is low from time zero has no falling edge and
the registers kept 0 instead of their reset values. The bench drives rst_n
high, then low, then high.

**The start-up sequence cost transistor time.** With the controller clocked
by the reference, the register writes and start-up waits took 15 to 20
reference cycles of the whole deck. The boot now runs on a 5 GHz bench clock
with the analog outputs held at the preset, and the reference takes over once
the sequencer reaches the search.

**Twice the time points.** ngspice cuts trtol to 1 when XSPICE devices are
present. The deck sets ``xtrtol`` back to 7, which halved the time points of
the whole deck at the same maximum step. KLU and device bypass saved a
further 8 %.

**A net named error failed the run.** The runner treats a log line that begins
with "error" as a failure, and the operating-point listing printed the net of
the error flag. The net is named ``fault`` in the deck.

**The fine loop rang.** With the reset filter gains (kp 256, ki 512 in the
acquisition gear) and the measured DAC gain of 1.33 MHz a code at tt, the
phase swung between the clamps of the unwrapped error and never held 16 small
errors. A replay of the recorded sampler bits into the RTL under Icarus showed
the same sequence. The integral gain sat above the crossover, which with the
four-cycle latency leaves about 15 degrees of margin. The bench now writes an
acquisition integral gain of half the proportional gain and scales all gains
by GAIN_MHZ over the measured DAC gain. At 1.2 MHz the tt run locked after
470 ns with a slow ring of ±5, because the regulator adds lag that a
discrete-time model of the filter and latency alone does not show. At 0.9 MHz
it locked after 260 ns but wandered to -5 in the tracking gear, and at 0.7 MHz
it locked after 250 ns and held ±1.
