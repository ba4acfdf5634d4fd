.. ------------------------------------------------------------------------------
.. design_review.rst    review findings and the runs that cover them
.. ------------------------------------------------------------------------------

Design review
=============

Two reviews of the plan worked concrete cases through it by hand before
design work, each by reviewers who had no part in the plan. Each finding below
held for the plan and was fixed in the plan or the design. The last column names the test or run
that covers it, or marks it pending where that run is not built yet. Pending
items also stand in ``signoff/pending``.

1 First review
--------------

The table lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At tt, word 8, a band up to two counts slow reads e = 0 at the 16-cycle
       cap and is kept; the target then lies 35 MHz from the band at P_f, past
       code 511 (0.93 of the acquisition window).
     - fatal
     - Fine ratio at least 1.5, band step at most 30 MHz, step 5 capped at 32
       cycles, two counts in the error budget, delta about half a step.
     - Model bench, row acquisition_window: the target swept across two bands in 0.5 MHz steps, eight start phases, both modes, every corner.
   * - DR2
     - With the MIM at 0.67 of its ss value at ff and a fine ratio of 1.14,
       band 31 at code 0 is 608 to 680 MHz at ff, above 600 MHz.
     - fatal
     - Fine range carries part of the spread (ratio at least 1.5), with a
       first-order sigma-delta modulator on the DAC.
     - Tuning bench, rows range_low, range_high and band_overlap, 32 bands at codes 0 and 511 at every corner. The crossings ss/-40 °C and ff/125 °C at 1.71 V are pending.
   * - DR3
     - One DAC code gives a bang-bang bandwidth of 3.9 to 7.2 MHz at ff, above
       4 MHz.
     - serious
     - Fractional PI output and a sigma-delta modulator; gains from the fitted
       DAC gain and jitter.
     - Model bench, row bandwidth, from the fitted DAC gain and jitter at every corner.
   * - DR4
     - From vreg = 0 with every node at 0 V the halves stay equal and the ring
       latches with its keepers in contention.
     - serious
     - A start input forces the two stage-1 nodes to opposite levels and
       releases them together, after vreg has risen: the regulator comes up
       with the bias, with a start assist on its pass gate, and start is
       released five cycles after the charge.
     - Start-up bench, row ring_start from vreg = 0 with every node at 0 V at every corner, and the figure latch_start_ns from the latched pattern with a 1 mV offset. Fault start_one_node (the ring with the pulse on ph0 alone does not start within the run). The crossings are pending.
   * - DR5
     - The filtered DAC references are 2 to 8% low when the search starts.
     - serious
     - The bias block fast-charges its reference filter while charge is high;
       the wait is booked in the lock budget.
     - Start-up bench, figure first_sample_error_pct, and the row reference_settling of the regulator bench; the model takes the measured settling curve.
   * - DR6
     - The TDC reads phase modulo one cycle, so a word change while locked
       keeps lock at the old frequency, and a hand-over outside the window can
       lock a wrong multiple.
     - serious
     - Lock only after a search; writes to the word, presets or dwell mode and
       loss of lock restart the search; a 10 us timeout sets the error flag.
     - Logic bench cases word_change_8_to_6, the hand-overs 60 and 70 MHz off, and the ring 100 MHz off.
   * - DR7
     - A word 3 MHz inside the lowest frequency is flagged in 52% of start
       phases; one 3 MHz above the highest is not.
     - serious
     - At an end band the fine loop starts from the nearer DAC end code; the
       flag needs a railed code with continued slip, or the timeout.
     - Model bench, row range_flag, with the fitted ring shifted past each range end in 0.5 MHz steps; logic bench cases 0.3 MHz either side of each end.
   * - DR8
     - At ss the count is captured past 5 ns after the reference edge, so a
       falling-edge read is stale by one cycle.
     - serious
     - The logic reads the count on the next rising edge; capture lies 1 to
       7 ns after the reference edge at the search code, and later than 7 ns
       at band 31 with DAC code 0 at ss.
     - Counter bench, row counter_exact at bands 1, 16 and 31 with the reference phase swept, read by the logic's sampling flop.
   * - DR9
     - At ff the samplers switch before the logic's clock insertion delay, so
       the same edge can take new data.
     - serious
     - The logic takes tdc_q on the falling edge and re-registers it.
     - Sampler bench, rows sampler_settle and sampler_decisions, with the reference edge swept across a ring transition in 0.5 ps steps. The flow's input delays are pending with the flow.
   * - DR10
     - The worst adaptive search took 63 cycles against 45, and the total passed
       2 us.
     - serious
     - Caps of 16 and 32, fast-charged start-up, acquisition budget from P_f.
     - Model bench, rows lock_adaptive and lock_fixed, worst of words and eight start phases.
   * - DR11
     - An inv_2 to inv_8 taper at ss gives 5.9 ps of supply-induced jitter on
       its own.
     - fatal at ss
     - Fewer, larger buffer stages; output capacitor sized from the pass
       device's gds.
     - Supply bench, row supply_jitter, with the tone also on the buffer rail alone and on the regulator rail alone.
   * - DR12
     - With 3 ps systematic and 2.5 ps pair sigma, 30 samples all pass with a
       probability of only 0.57.
     - serious
     - Systematic at most 2 ps and pair sigma at most 2 ps.
     - Spacing bench, row phase_spacing with 30 mismatch samples. The 300-sample run is pending.
   * - DR13
     - The transistor loop needs about 9 minutes per simulated microsecond and
       does not fit one sign-off run.
     - serious
     - Loop run budgeted at 22 minutes a corner, preset near lock, two-run form
       where needed.
     - Loop bench, figure cpu_minutes at every corner.

2 Second review
---------------

The second review worked its cases from the plan and the specification alone.
The table lists the cases that held.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - At ff, word 7, the search ends at band 31 5 MHz fast; the fine loop
       starts at code 0, 130 MHz low, and locks at 600 MHz with no error.
       Band 0 is never counted.
     - fatal
     - The end band is counted, band 0 included, and its DAC code searched with
       the counter on until the error is inside the window; lock benches check
       cycles per reference cycle.
     - Logic bench cases at the range ends and lock_w6_fast_ring (end band 31 counted, DAC code searched there); the loop and model benches count ring cycles per reference cycle.
   * - SR2
     - Word 5 at a corner whose lowest frequency is 570 MHz locks at 600 MHz
       before the timeout, with no flag.
     - serious
     - A count at the end band's DAC end code sets the error flag when the
       target lies beyond it.
     - Logic bench cases for words outside the range; model bench row range_flag.
   * - SR3
     - An early-exit count of e = -2 after three cycles presets the integrator
       41 to 56 MHz away, outside the 37.5 MHz window.
     - serious
     - The integrator starts at P_f alone.
     - Logic: the integrator starts at P_f unless the count ran its full 32 cycles on the chosen band; logic and model benches.
   * - SR4
     - With 1.5 ns of clock-tree delay the logic can read the same count twice,
       so e drops by N and the step decides "too slow".
     - serious
     - The count inputs are constrained in the flow to 1 ns minimum and 7 ns
       maximum from the reference pin, which holds at the search code, while
       at band 31 with DAC code 0 the capture comes later than 7 ns at ss;
       the counter bench clocks its sampling flop through a tree delay.
     - Counter bench reads the count through the logic's flop at clock-tree delays of 0.3 and 1.5 ns. The flow constraint is pending with the flow.
   * - SR5
     - Holding one stage-1 node low drives the ring into the latch state that
       start is meant to break.
     - serious
     - Start forces the two stage-1 nodes to opposite levels and releases them
       together.
     - Ring start pulls ph0 and ph7 low, so ph4 rises to vreg; start-up bench row ring_start and fault start_one_node.

3 Review of the first loop
--------------------------

The first closed loop was read from its netlists, benches and waveforms, and
the regulator chain was simulated once more with ``.noise`` from 10 kHz to
50 MHz. A reviewer then worked the revised budgets of the plan at their limits.
The table lists the findings that held.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR1
     - At tt and code 272 the chain puts 398, 169, 87 and 35 nV/√Hz on vreg at
       0.1, 1, 3 and 20 MHz. Through 1.72 GHz/V and a 3 MHz loop that is
       34 ps rms, and the model saw only a white 3 to 20 MHz average.
     - fatal
     - The chain's jitter is budgeted at 7.5 ps through the loop. The
       reference filter's pole moves near 10 kHz with fast charge, the ladder,
       buffers and OTA are made quieter, and the model injects the fitted
       spectrum.
     - Model bench, row chain_jitter from the noise budget at every corner,
       and the model's lock rows.
   * - LR2
     - 20 mV peak-to-peak at 20 MHz, rejected by 16 to 21 dB at vreg, gives
       41.7 to 68.3 ps peak-to-peak through 1.3 to 2.1 GHz/V.
     - fatal
     - Budget per path as jitter, more output capacitance, the pass gate tied
       to the rail at 20 MHz, references held to the same figure.
     - Supply bench, rows supply_regulator_rail and supply_buffer_rail at
       every corner, and supply_jitter.
   * - LR3
     - The transistor loop's phase wanders 549 to 679 ps peak-to-peak and its
       TDC error swings ±5 (T/16) while the lock flag is set. Each code step
       across 255/256 moves vdac by about 19 codes inside the cycle.
     - fatal
     - A one-code step across any major carry moves vdac by at most one code.
       Lock on transistors needs every TDC error within ±1 (T/16) over a hold
       of at least 32 reference cycles.
     - DAC linearity bench, row dac_carry_glitch; loop bench, row
       loop_peak_error, on which lock_tt and lock_corners are judged.
   * - LR4
     - At ff, 1.65 MHz a code, the modulator's dither is 6 ps rms against
       3 ps.
     - serious
     - DAC gain at most 0.8 MHz a code at 800 MHz, the bank carrying the
       spread.
     - Tuning bench, row dac_gain at every corner.
   * - LR5
     - At ff, word 6, 600 MHz lies on band 31 at the search code and the
       hand-over error reaches 1.006 of the window.
     - serious
     - 600 and 800 MHz at least two bands inside either end at the search
       code.
     - Tuning bench, row band_margin; model row acquisition_window.
   * - LR6
     - The ring's m=4 devices carry no mult, so the kit draws the offset of
       one finger, twice the real sigma.
     - serious
     - mult equal to m on every multi-finger device of every block.
     - Spacing bench, row phase_spacing with 30 samples.
   * - LR7
     - 600 MHz just below the range holds 6.005 cycles a reference cycle at
       code 0 for 11 µs with no flag.
     - serious
     - A rail flag from the unwrapped phase while the code sits at a rail.
     - Model row range_flag and a logic bench case.
   * - LR8
     - At ss and -40 °C vreg stays at 0 V and the ring never starts.
     - serious
     - A bias start-up that holds at -40 °C and a multiplier that settles
       inside the charge window there, kept as a row at that crossing.
     - Start-up bench, row ring_start_cold at ss and -40 °C.
   * - LR9
     - A fixed 0.2 V window cannot place 600 MHz at ff and 125 °C and 800 MHz
       at ss and -40 °C inside one 5-bit bank.
     - fatal
     - The window's references follow a pfet_01v8 threshold in the bias.
     - Tuning bench, rows range_low, range_high and band_margin at every
       corner, and the crossings runs.
   * - LR10
     - Locked at 27 °C near 1.25 V in a fixed window, the code rails near
       78 °C.
     - serious
     - The references' temperature coefficient follows the ring's need.
     - Tuning bench, row drift_margin from runs at -40, 27 and 125 °C.
   * - LR11
     - Step 2 reaches its cap with e = 0 and the fine loop starts 24.6 MHz
       slow; at ff and -40 °C four steps reach their caps (0.94 µs).
     - serious
     - Budgets of 30 MHz and 0.94 µs, and the count refined by the TDC phase
       at both ends of each dwell.
     - Model rows acquisition_window and lock_adaptive, with the target swept
       across two bands.

4 Review of the corners landing
-------------------------------

The corners landing was reproduced from a clean clone, its model lock cases
were run again with a 400-cycle hold, and its noise budget was recomputed on
its own spectra with other latencies and noise powers. A second reviewer then
read the revised plan for contradictions between its parts and budgets. The
table lists the findings that held. Where the covering run is not built yet,
the table names the part of the plan that builds it, and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR12
     - In 86 to 100 of 144 lock cases a TDC error leaves ±1 after the lock
       flag, and the frequency is up to 2.9 MHz off at the flag. Timed to the
       last error outside ±1, adaptive lock takes 2.04 to 2.29 µs.
     - serious
     - The flag rises only on a settled loop, the lock rows are judged over a
       hold of at least 400 cycles, and the fine acquisition is shortened.
     - Pending: the settled lock flag and the model's long hold, built with
       the two-cycle logic.
   * - LR13
     - The transistor lock run holds ten cycles, and the 32-cycle hold comes
       from the quiet model. The lock codes never cross a major carry.
     - serious
     - A transistor hold of at least 32 cycles judged on the transistors
       alone, and one hold at code 384 ± 2 outside CI.
     - Pending: the loop bench's 32-cycle hold and the carry run, built with
       the supply path.
   * - LR14
     - Four cycles of latency leave 20.4 ps from the chain where a linear
       loop of the same bandwidth leaves 11.7 ps, and the limit cycle's tone
       misses the spur row.
     - serious
     - At most two cycles from the sampling edge to the DAC code, and the
       noise budget takes its latency from the logic.
     - Pending: the logic bench's latency case and the noise budget at every
       corner, built with the two-cycle logic.
   * - LR15
     - The chain's noise must fall to about a fifth of its power for the
       chain_jitter row with the bandwidth held at 3.2 to 3.8 MHz.
     - serious
     - The ladder's unit resistor, the OTA's and followers' transconductance
       and the divider's resistors, within the power left.
     - Pending: rows chain_jitter and jitter at every corner, built with the
       supply path.
   * - LR16
     - The rail reaches vreg through the references and the pass path, and
       at the window top the pass device has 0.2 to 0.3 V for both devices
       of its cascode (14.7 dB at ss).
     - serious
     - A high impedance from the rail at the window top, cold and hot.
     - Pending: rows regulator_rejection and supply_regulator_rail, and the
       supply bench's two rails toned apart, built with the supply path.
   * - LR17
     - The clean-clone run took 324 core-minutes of CPU, over 160 minutes on
       two cores against CI's 120, before the extracted ring.
     - serious
     - Settled states from operating points, the whole run within 200
       core-minutes, every bench within half of its minutes.
     - The CPU line that ``.ci/run`` prints in every clean-clone run, and
       each bench's own CPU line.
   * - LR18
     - The power, spacing and counter benches run at code 256, not at the
       lock point, and power never checks its frequency.
     - moderate
     - One source for the search code and the lock point, and power and
       spacing at 800 MHz within 1 % at the lock point.
     - Power, spacing and counter benches, which print their band, code and
       frequency, and ``tests/test_registers.py`` for the search code.
   * - LR19
     - The supply bench's toned run measures a decaying +2.7 ps offset of its
       own start.
     - moderate
     - A lead long enough for the chain to settle with the tone on.
     - Supply bench, which prints the drift of the edge shift's mean from the
       first to the last tone period.
   * - LR20
     - A quarter of the chain's noise reaches 7.5 ps only because a quieter
       loop widens past 4 MHz with fixed gains.
     - serious
     - A fifth of the noise power with the bandwidth held, and the bandwidth
       and lock rows judged again with the new chain.
     - Pending: rows bandwidth, lock_adaptive and lock_fixed in the run of the
       new chain.
   * - LR21
     - The integrator preset from the count is already in place, and the
       references' 353 to 408 ns leave 0.49 µs for a settled acquisition.
     - serious
     - A frequency-aided start of the fine loop, the TDC phase in the count,
       and the references' settling in the same budget.
     - Pending: the model's settled lock rows at every corner, built with the
       two-cycle logic.
   * - LR22
     - A 400-cycle model hold and a 32-cycle transistor hold add about 13 to
       15 CPU minutes a corner to a run already near its limit.
     - serious
     - The drawn ring's run aims at 150 core-minutes, leaving room for both
       holds within 200.
     - The CPU line of ``.ci/run`` in each clean-clone run.
   * - LR23
     - A longer pass device moves the gate pole toward the regulator's
       crossover and slows the start assist, and the headroom was checked hot
       only.
     - serious
     - Regulator bandwidth, margin and headroom and ring_start judged at ss
       and -40 °C as well.
     - Start-up bench, row ring_start_cold; pending: the regulator rows at
       ss and -40 °C, built with the supply path.
   * - LR24
     - With the window top near 1.55 V the OTA cannot take unity gain, and
       the power left is about 6 mW once the logic is counted.
     - serious
     - The 1/0.7 divider stays, and the noise levers stay within 6 mW.
     - Pending: the power bench at the lock point with the flow's logic
       power (goal total_power_mw), built with the flow.

5 Later findings
----------------

The table lists a fault found in the design after the reviews.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LF1
     - A counter powered up with its synchroniser high misses the go edge,
       and the search's first count takes a stale capture as its base.
     - fatal
     - The search discards three samples after go.
     - Row counter_start; model and logic bench power-up cases.
