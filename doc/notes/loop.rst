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

The table lists the bench's runs by ``signoff sim`` at each corner on commit
2ae315b, word 8, start phase 0.2 of a cycle, 700 ns of transient each, on the
schematic netlists. The CPU figures are for one core with the machine loaded
by other runs.

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 16 14

   * - Corner
     - locked
     - lock_ns
     - freq_error_ppm
     - cpu_minutes
   * - tt
     - 1
     - 400
     - +1536
     - 14.35
   * - ss
     - 1
     - 290
     - +1465
     - 10.88
   * - ff
     - 1
     - 260
     - -518
     - 15.15

The lock margin is small. After lock the DAC code still wanders over about six
codes around the 255/256 carry, where the switch charge of the DAC legs kicks
the references (section 4), and the phase error reaches 5 to 7 (units of T/16)
before it settles back. The frequency error is the mean over the last sixteen
reference cycles, so it carries that wander.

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

**The window reference sagged under the modulator's dither.** On the
current cells the tt run (preset band 7, code 257, 1.41 MHz a code, gains
127 and 64 acquiring, 12 and 8 tracking) did not lock. The phase error swung
between +5 and -7 (T/16) with a period near 30 reference cycles, and the
codes ranged from 252 to 261. A discrete-time model of the fine loop, with
the RTL's arithmetic, the four cycles from the sampling edge to the DAC
pins, a 3 ns regulator pole and 1.41 MHz a code, locks in 18 to 26 cycles
with these gains and shows 43 degrees of margin, so the gains were not the
cause. The run itself showed vreg falling 25 mV (about 32 codes) and the
ring up to 54 MHz slow whenever the modulator alternated between codes 255 and
256. Every DAC bit that is set charges its leg node from vrefhi, and the
vrefhi buffer sources only its fixed PMOS load current, so dithering across
a carry pulls vrefhi down. A deck of the bias and the DAC alone, with the
code alternating every reference cycle, gave the mean levels below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Codes
     - vrefhi shift
     - vdac error
     - vdac error, buffer at 4x
   * - 256 and 257
     - -0.1 mV
     - 0 codes
     - 0 codes
   * - 295 and 296
     - -15 mV
     - -11 codes
     - +0.3 codes
   * - 255 and 256
     - -105 mV
     - -69 codes
     - +1.1 codes

A code move of one step can thus move vdac by tens of codes against its
sign, and no filter gain holds the loop across such a carry. A run at half
the gains failed at the same carry, and runs from band 10 at code 293 failed
at the 295/296 carry. The vrefhi output stage at four times its width and current
(48 um NMOS and 48 um PMOS load, 0.2 mW more) keeps vrefhi within 0.4 mV
of its static level in all three cases. With that bias cell the tt run
locked after 280 ns at GAIN_MHZ 0.9 (-725 ppm) and did not lock at 0.7, and
the bench now uses 0.9, the model's value. The mean level is then right, but
each step across the 255/256 carry still moves vrefhi and vreflo by 30 to
70 mV inside the cycle and vdac by about 15 mV (19 codes), with the sign of
the step. Each such step shows as a 20 MHz ring cycle and a phase kick of
about 3 (T/16), so a lock point at the carry holds only with little margin
until the DAC's switch charge is reduced or the references are decoupled
for it. lock_tt stays unmet on the current cells.

**Counts of 9 and 7 in lock.** At ff the lock flag was high from 170 ns, but
the count windows showed a 9 and a 7 in the last 16 cycles. The ring edges
sat 0.03 to 0.28 ns after some reference edges and 0.02 to 0.2 ns before the
others, and the plain mean of the offsets (0.53 ns) put the window boundary
on the ring edges. The windows are now placed from the mean on the circle
(``waves.window_shift``), and the same run then counts 8 in every cycle.
