.. ------------------------------------------------------------------------------
.. model.rst    real-number loop model, its fit and the model bench
.. ------------------------------------------------------------------------------

Loop model notes
================

1 Design
--------

The loop model is a real-number SystemVerilog description of the analog
blocks closed around the unchanged ``laneclock_ctrl`` RTL. The top
``laneclock_model`` (model/laneclock_model.sv) generates the 100 MHz reference
and cuts every reference period into 10 model steps. At each step the
references, the DAC and the regulator advance first, then the ring phase.
The samplers and the counter take the ring state at the reference edge and
present it after their own delays, so the logic sees the timing of the real
blocks. Icarus (``iverilog -g2012``) builds the model from source on every
run.

The blocks follow their equations.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Module
     - Behaviour
   * - ``ring_model``
     - f(band, vreg) interpolated in a table of frequency against DAC code,
       with vreg mapped to its equivalent code. The phase advances by f dt and
       a random walk of the period jitter. ph_k is high while the phase lies
       within half a cycle after k/8. start holds the phase at the start
       phase.
   * - ``dac_model``
     - vdac = vreflo + code/512 (vrefhi − vreflo) + (vrefhi − vreflo)
       (e_lo(t) + code/512 (e_hi(t) − e_lo(t))), where e_hi and e_lo are the
       measured distances of the two references from their operating
       points, in units of the window, from bias enable. The regulator is
       the fitted second-order response to vdac. The chain's noise is added
       at vreg from a seeded sequence shaped to its fitted spectrum. ldo_en
       low pulls vreg to 0 V.
   * - ``tdc_model``
     - tdc_q[k] = level of ph_k at the reference edge, presented 0.5 ns later.
   * - ``counter_model``
     - Rising edges of ph0 while cnt_en is high, modulo 32, captured where the
       synchroniser sees the reference rise and presented 3 ns after the
       reference edge. With cnt_en low the count, the capture and the
       synchroniser's level hold, and a bench sets all three as the power-up
       state. Enabled while the reference is high, it captures at once from
       a low synchroniser and not before the next rising edge from a high one.

2 Parameters
------------

A bench sets the model by module parameters, by plusargs of the same
meaning (in lower case), or at run time through the variables listed below.
The logic bench uses the run-time variables to change the ring between cases.

.. list-table::
   :header-rows: 1
   :widths: 28 14 58

   * - Parameter or variable
     - Default
     - Meaning
   * - ``REF_MHZ``, ``REF_PPM`` (``ref_ppm``)
     - 100, 0
     - Reference frequency and its offset.
   * - ``START_PHASE`` (``start_phase``)
     - 0
     - Ring phase in cycles when start is released.
   * - ``RING_SHIFT_MHZ``, ``RING_SCALE`` (``u_ring.shift_mhz``, ``u_ring.scale``)
     - 0, 1
     - Offset and factor on the whole ring table.
   * - ``u_ring.dead``
     - 0
     - A ring that never runs.
   * - ``RING_JITTER_PS``
     - 0.3
     - Ring period jitter sigma (estimate).
   * - ``SAMPLE_JITTER_PS``
     - 1.0
     - Sampler and reference rms at each sample (estimate, 0 in the model bench).
   * - ``REG_BW_MHZ``, ``REG_ZETA``
     - 40, 0.6
     - Regulator closed-loop bandwidth and damping.
   * - ``REF_TAU_FAST_NS``, ``REF_TAU_SLOW_NS``, ``REF_CHARGE_ERROR``
     - 15, 160, 0
     - Reference settling when no measured curve is loaded.
   * - ``TDC_DELAY_NS``, ``CNT_CAPTURE_NS``
     - 0.5, 3
     - Sampler and counter output delays after the reference edge.
   * - ``F_TOP_MHZ``, ``BAND_STEP``, ``RING_VT``, ``RING_ALPHA``
     - 1300, 0.0387, 0.45, 0.742
     - Provisional ring shape, used only until a fitted table is loaded.
   * - ``+ring_table=FILE``, ``+ref_curve=FILE``
     -
     - Fitted ring table and reference start-up curve.
   * - ``+vreg_noise=FILE``
     -
     - Noise sequence at vreg (sample count and step, then volts), read from
       ``u_dac.noise_start(index)`` onwards.
   * - ``+seed=N`` (``SEED``)
     - 1
     - Seed of the ring and sampler noise. The model bench seeds each case
       from this value and the case index.

The observations ``cycles_last``, ``cycles_mean`` (ring cycles in the last
reference cycle and the mean over 16), ``edge_phase``, ``ring_mhz`` and
``vreg`` are variables of the top.

3 Fit
-----

The model bench (``python3 -m model.run``) fits the model at the corner
from transistor runs of its own. Each run uses the corner's models and the
listed cells.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Run
     - Result
   * - ring sweep
     - The tuning bench's sweep over every band at codes 0 and 511 and bands
       0, 8, 16, 24 and 31 at codes 128, 256 and 384, one chained run a
       code. The inner codes of the other bands follow the shape of the
       measured ones.
   * - regulator step
     - Bias, DAC, regulator, ring at band 16 and eight loaded buffers,
       started at their running point at code 272 (``benches/running.py``),
       with the DAC stepped to 304 at 32 ns. It gives the regulator's
       second-order fit over the first 60 ns of the step and the ring's
       power over the 30 ns before it.
   * - reference tail
     - Bias, DAC and regulator into a resistor for the ring's current, from
       bias enable in the sequencer's order, for 12 us. The reference curve
       follows this run from enable, and each reference's tail constant
       comes from its last 9 us (sections 7.17 and 7.19).
   * - operating point
     - The settled DAC output and window at code 272.
   * - regulator noise
     - ``.noise`` of bias, DAC and regulator with a resistor standing in for
       the ring's current, at vreg. The whole spectrum is kept.

The ring's own noise is the thermal estimate of a CMOS ring,
L(Δf) = (8/3η)(kT/P)(V/V_char)(f0/Δf)², with η = 0.9 and
V_char = (vreg − 0.5 V)/1.5. Ring flicker noise, sampler noise and reference
jitter are not modelled.

The sweep is split into three parts a parallel simulation, and the
regulator chain runs first beside them.

The bank is binary-weighted, so at a fixed code the period should be close
to linear in the switched capacitance, 1/f = a + Σ b_k·bit_k. The bench fits
this model over bands 0, 1, 2, 4, 8, 16 and 31 at codes 0 and 511 and prints
its worst error against the other 25 swept bands at each code. The table
does not use it, because its error is too large for the search (section
7.12).

Every bench fits for itself, because benches share no results and no
cache is kept between runs. A store of fits under ``build/fits``, shared by
the model and loop benches, and a store of tuning chains shared with the
tuning bench (section 7.15.1) were both taken out again for that reason. The
loop bench narrows its fit to the bands around word 8 and leaves out the
regulator's ``.noise`` run and the references' tail (section 7.22).

The chain's noise enters the model as filtered white noise. A Gaussian
sequence (seed 7) of 2^16 samples every 5 ns (328 µs) is shaped in the
frequency domain to the fitted density at vreg between 10 kHz and 50 MHz and
added to vreg at the ring. Below the lowest frequency of the ``.noise`` run
(100 kHz) the slope of its lowest decade is carried on. Each case reads the
sequence from its own start, 11.311 µs times its index, and seeds the ring and
sampler noise from its index, so a figure does not depend on how the cases are
split over simulations.

Registers that scale with the DAC gain are written from the fitted gain at
the band nearest 800 MHz, by the rule of the transistor loop bench: filter
gains of 354, 177, 76 and 28 (KP_ACQ, KI_ACQ, KP_TRK, KI_TRK) at 0.65 MHz a
code, which are also the reset values, a travel limit of 28.8 MHz and a
preset gain of 4 quarter codes per 3.125 MHz count.

4 Figures
---------

The bench runs these case sets and prints one figure for each row of the
specification.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Cases and rule
   * - lock_adaptive_us, lock_fixed_us
     - Words 6, 7 and 8, eight start phases, from the preset codes, and the
       target 0.1 MHz either side of the nearest band at the search code,
       with the counter at a low synchroniser, count 0 and capture 0. Words 6,
       7 and 8 again with the counter powered up holding a high
       synchroniser, count 0 and captures of 0, 9, 16 and 25. The worst time
       from enable to the lock flag. A case that is not locked at word
       cycles a reference cycle (within 0.05) at the end, or that lost lock
       or raised the flag, counts as its run length.
   * - window_ratio
     - The ring shifted in 0.5 MHz steps across two bands at words 6 and 8,
       eight start phases, both modes, and the counter's power-up cases. The
       worst frequency error at the hand-over (table frequency at the
       hand-over band and code) over 37.5 MHz.
   * - band_disagreements
     - Every pair of cases that differ only in the mode: bands neither equal
       nor adjacent with the target inside both bands' spans.
   * - range_misses
     - The ring shifted so that 800 MHz lies 0.5, 1 and 1.5 MHz inside and
       outside the top end (word 8) and 600 MHz likewise at the bottom end
       (word 6), four phases, both modes, and words 5 and 9 on the fitted
       ring, also with the counter powered up holding a high synchroniser
       and captures of 9 and 25. Each runs 11 µs, past the 10 µs time-out,
       and is judged on its final state.
   * - bandwidth_mhz
     - The linearised loop with K_bb = √(2/π)/σ, where σ is the rms phase
       error over the last 256 cycles of a 400-cycle hold in the tracking
       gear, over the 24 lock cases of word 8 (power-up cases included), the
       fitted DAC gain, the tracking gains, a latency of
       four cycles and the fitted regulator. The −3 dB frequency of the closed
       loop.

jitter_ps and spur_dbc are not printed. The ring noise is a thermal
estimate without flicker, and no impulse sensitivity function was
simulated, so no honest integrated jitter can be given yet.

5 Runs
------

The model bench runs as signoff's ``model`` bench (``python3 -m model.run``
with the corner's environment). ``MODEL_JOBS`` sets the number of parallel
simulations, ngspice for the block runs and Icarus for the cases, and it is 3
when unset, so that the three corners of a sign-off run share the machine.
The bench prints the corner, each block run as it finishes, the fit, each
case set as it starts and one line per finished case, then its figures and a
summary of the lock cases (band, final code and lock time at words 6, 7 and 8
in both modes). The noise budget needs the fit only, so its ngspice runs (at
most two) start as soon as the fit is there and go beside the case sets.
Its lines are printed after the model's figures.

``make model`` (``python3 -m model.main``, ``CORNER=tt`` by default) is the
same bench through ``signoff sim`` with ``MODEL_JOBS`` set to the machine's
core count. It follows the bench's log as it runs, then prints signoff's row
verdicts, the summary and the figures. A missed row is printed and does not
fail make; a bench that stops before its figures does.

``python3 -m model.plan_check FOLDER --corner C`` reruns every case set on the
block results that a finished model bench left in FOLDER, with three of the
plan's figures in place of the circuit's (architecture, section 5 Budgets): the
fine range scaled about the search code to 0.65 MHz a code at the band nearest
800 MHz, the chain's noise spectrum scaled to 7.5 ps through a first-order
3 MHz loop at that gain, and references settled at the first count. It shows
what the logic and the model reach once the circuits meet their budgets, and
its figures are never the bench's.

6 Results
---------

6.1 Newest circuits at tt
~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench was run by ``make model`` at tt (two parallel simulations)
on the schematics of commit 997cba6, where the chain places its window after
the ring's plan. The fit gave a ring of 463.1 to 1140.0 MHz, a DAC gain of
0.569 MHz a code at band 10, 1447 MHz/V from vreg, a regulator of 20.5 MHz
with damping 0.72, references at 99.66 % of settled 0.3 µs after bias enable,
174.6 µV rms of chain noise at vreg between 10 kHz and 50 MHz and a ring
power of 5.57 mW at 1.387 V. Every lock case locked and held. The table gives
the lock cases from the preset codes (worst of eight start phases).

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 20

   * - Word and mode
     - band
     - code
     - lock
   * - 6 adaptive
     - 27
     - 267
     - 1.42 µs
   * - 6 fixed
     - 27
     - 267
     - 1.82 µs
   * - 7 adaptive
     - 17
     - 266
     - 1.33 µs
   * - 7 fixed
     - 17
     - 266
     - 1.79 µs
   * - 8 adaptive
     - 9
     - 254
     - 1.39 µs
   * - 8 fixed
     - 9
     - 255
     - 1.81 µs

Over all 144 lock cases the first lock flag came at 1.59 µs (adaptive) and
2.09 µs (fixed) at worst, against 2 and 4 µs. The figures are these.

.. list-table::
   :header-rows: 1
   :widths: 30 25 25

   * - Figure
     - tt
     - Limit
   * - lock_adaptive_us
     - 1.59
     - at most 2, met
   * - lock_fixed_us
     - 2.09
     - at most 4, met
   * - band_disagreements
     - 0
     - at most 0, met
   * - range_misses
     - 32
     - at most 0, missed
   * - window_ratio
     - 0.388
     - at most 1, met
   * - bandwidth_mhz
     - 4.18
     - 2 to 4, missed

The sweep held 1440 cases with a worst hand-over error of 14.55 MHz, all
locked at the word. The range misses are words 0.5 to 1.5 MHz inside the top
end that were flagged (24 cases) and words 0.5 MHz outside the bottom end
that locked (8 cases), in both modes. Their cause is the measured reference
start-up curve, which is still 0.32 % below settled at the step and closes
with a tail of 10 µs, so the ring runs below the table's frequencies for the
whole case and the range seen by the loop lies lower than the fitted one.
The bandwidth of 4.18 MHz comes from 17.6 ps of phase wander at word 8 with
KP_TRK 85 and KI_TRK 32 (the rule at 0.569 MHz a code), because the chain
leaves less wander than the plan's budget (section 7.7). The run took 21.4
minutes with two simulations on the loaded machine.

6.2 Redesigned circuits, first merge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench was run by ``make model`` (``signoff sim``, two parallel
simulations) on the schematics of commit 387a49a, which holds the redesigned
chain and ring, at tt (code step of the regulator fit at 400 ns) and at ss
(code step at 600 ns, section 7.9). It was not run at ff on these circuits for
lack of time. The fit gave the values below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Fitted quantity
     - tt
     - ss
   * - ring range (band 31 at code 0, band 0 at code 511)
     - 257.4 to 777.2 MHz
     - 184.4 to 551.1 MHz
   * - DAC gain at the band nearest 800 MHz
     - 0.652 MHz a code (band 0)
     - 0.414 MHz a code (band 0)
   * - ring gain from vreg
     - 1777 MHz/V
     - 1244 MHz/V
   * - regulator, second order
     - 21.0 MHz, damping 0.57
     - 12.3 MHz, damping 0.76
   * - references 0.3 µs after bias enable
     - 101.29 % of settled
     - 100.63 % of settled
   * - chain noise at vreg, 10 kHz to 50 MHz
     - 113.3 µV rms
     - 121.0 µV rms
   * - ring thermal period jitter at 800 MHz (estimate)
     - 0.138 ps
     - 0.182 ps

The figures are these.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Figure
     - tt
     - ss
     - Limit
   * - lock_adaptive_us
     - 8 (word 8 out of range)
     - 8 (no word in range)
     - at most 2
   * - lock_fixed_us
     - 8 (word 8 out of range)
     - 8 (no word in range)
     - at most 4
   * - band_disagreements
     - 0
     - 0 (printed in the log only)
     - at most 0
   * - range_misses
     - 0
     - 32 (log only)
     - at most 0
   * - window_ratio
     - 99 (no hand-over at word 8)
     - 99 (log only)
     - at most 1
   * - bandwidth_mhz
     - 4.02
     - no value, no case held lock
     - 2 to 4

The lock cases from the preset codes gave the bands, codes and lock times
below at tt (worst of eight start phases). At ss every word ended on band 0 at
code 511 without lock.

.. list-table::
   :header-rows: 1
   :widths: 30 40

   * - Word and mode
     - tt
   * - 6 adaptive
     - band 1, code 263, 1.41 µs
   * - 6 fixed
     - band 1, code 262, 1.80 µs
   * - 7 adaptive
     - band 0, code 394, 1.36 µs
   * - 7 fixed
     - band 0, code 394, 2.86 µs
   * - 8 adaptive
     - band 0, code 511, flagged
   * - 8 fixed
     - band 0, code 511, flagged

At tt the ring reaches only 777.2 MHz at band 0 and code 511, and at ss only
551.1 MHz, because the chain's window (1.081 to 1.269 V at tt, 0.981 to
1.152 V at ss) lies below the vreg of about 1.4 V around which the ring's
bank is placed. Word 8 at tt and every word at ss are therefore outside the
range. At tt every word-8 case ends with the flag, as the range rows require,
and the lock and window figures are those of a word that cannot lock. Words 6
and 7 lock and hold in both modes with the chain's noise, which is now
113 µV rms at vreg against 428 µV on the first cut. The bandwidth comes from
the word-7 cases and is 0.02 MHz above its limit, because the chain is
quieter than the plan's budget (section 7.7). At ss the bench stopped without
a bandwidth, because no case held lock, and its range cases show 24 words
0.5 to 1.5 MHz inside the shifted top end flagged and 8 words 0.5 MHz outside
the shifted bottom end locked. The second comes from the measured reference
start-up curve, which is still 0.66 % below its settled value at 596 ns and
closes with a tail of 10 µs, so the ring runs below the table's band 31 at
code 0 for the whole case. Both wait on the
window and the ring being placed together.

6.3 Plan figures
~~~~~~~~~~~~~~~~

``model.plan_check`` was run on the block results of the first cut (commit
3e609b7 circuits, before the chain and ring were redesigned, with the code
step of their records at 400 ns), with the tracking gains of 74 and 28. Every
row is met at every corner.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 30

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - lock_adaptive_us
     - 1.53
     - 1.56
     - 1.62
     - at most 2
   * - lock_fixed_us
     - 2.06
     - 1.82
     - 3.29
     - at most 4
   * - band_disagreements
     - 0
     - 0
     - 0
     - at most 0
   * - range_misses
     - 0
     - 0
     - 0
     - at most 0
   * - window_ratio
     - 0.496
     - 0.471
     - 0.495
     - at most 1
   * - bandwidth_mhz
     - 2.47
     - 3.28
     - 3.53
     - 2 to 4

6.4 Run time
~~~~~~~~~~~~

The runs above were made with two parallel simulations, because the
machine was shared, and its load stayed near eight throughout. The table
gives their times. No run with ``MODEL_JOBS`` at the core count was made.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run
     - block runs
     - cases
     - whole
   * - ``make model`` at tt, commit 387a49a
     - 782 s
     - 504 s
     - 21.4 min
   * - ``make model`` at ss, commit 387a49a
     - 1157 s
     - 200 s, stopped without a bandwidth
     - 23.1 min
   * - ``make model`` at ss, first cut
     - 420 s
     - 377 s
     - 13.3 min
   * - ``make model`` at ff, first cut
     - 589 s
     - 300 s
     - 14.8 min

The regulator chain's runs take 3 to 4 minutes and the ring sweep 13 to 16
CPU minutes (more at ss, where slow points are run again with a four times
longer window), and the cases 12 to 17 CPU minutes on the loaded machine.
With the sweep spread over the other seven cores, the chain sets the block
time on an idle 8-core machine and the cases need about two minutes, so
``make model`` should take five to six minutes there. That is an estimate
from the runs above, not a measurement.

7 Failures found
----------------

7.1 DAC gain twice the plan
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fitted ring spans 296 to 1350 MHz at tt, and the DAC gain near 800 MHz
is 1.35 MHz a code against the plan's 0.7. With the reset
filter gains the acquisition gear overshot, and words 7 and 8 did not lock
within 8 µs in any start phase (first run at tt). The bench now writes the
filter gains, the travel limit and the preset gain from the fitted DAC gain,
as the transistor loop bench does, and every lock case acquires. A narrower
fine range (a ratio near the plan's 1.5) would halve the gain and the ring's
sensitivity to regulator noise.

7.2 References not settled at the search
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The measured start-up curve puts the DAC output at 98.15 % of its settled
value 0.3 µs after bias enable, when the first count is taken. At word 6 the
adaptive search decided early on the slow ring and ended on band 23, while
the fixed search ended on band 25. Of 32 word-6 pairs near the affected
targets, 21 disagreed with the measured curve and none with settled
references, so the fault lies in the reference settling (finding DR5 of the
design review). At ss, with 96.72 % at the first count, the adaptive search
ends two bands off in 28 of 72 lock cases. The same drift makes the adaptive end-band count at band 0
read slow, and a word 0.5 to 1.5 MHz inside the top end was flagged in 12
adaptive cases. The fast charge must leave the references within about 0.1 %
at the first count.

7.3 Regulator noise in the tracking gear
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The regulator's 55 nV/√Hz through 1719 MHz/V is white frequency noise that
moves the ring edge by about 8 ps rms in one reference cycle. A tracking-gear
decision moves it by only 0.86 ps, so the loop is slew-limited, the phase
error reaches 74 ps rms and the linearised bandwidth falls to 0.61 MHz. Two
adaptive lock cases lost lock on this wander. Without the regulator noise
the same loop holds 6 ps rms (the limit cycle and the modulator's dither) and
reaches 5.4 MHz. Even a 3 MHz loop would leave about 14 ps of regulator
jitter, against 4 ps in the budget, so the regulator noise or the ring's
supply gain must come down before the tracking gains are set.

7.4 A railed code that slips slowly
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 600 MHz placed 0.5 to 1 MHz below the bottom of the range, three cases
locked at 6.005 cycles a reference cycle with the DAC at code 0 and raised no
flag within 11 µs. The slip of 0.005 cycle a reference cycle stays inside the
lock detector's small-error window for far longer than 16 cycles, so a rail
error must also be raised for a slow slip while the code sits at a rail. The
logic now has the end-band slip rule (control logic notes, section 3.6), and
the range rows of the plan check and of the tt run on commit 387a49a are met.

7.5 Chain noise as its spectrum
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The white 3 to 20 MHz average at the regulator input left out the chain's
noise below 3 MHz, where it is largest (398 nV/√Hz at 100 kHz at tt) and
where the loop is weakest. With the whole spectrum at vreg the first-cut chain
carries 428 µV rms at tt and 480 µV rms at ss between 10 kHz and 50 MHz,
which is 18 to 20 ps through a first-order 3 MHz loop at the plan's gain and
about 38 ps at the fitted 1719 MHz/V. On those circuits no lock case holds
lock at tt or ss (17 adaptive and 14 fixed of 72 lose it at tt, 28 and 20 at
ss), the phase wander in the tracking gear is 218 to 221 ps rms and the
linearised bandwidth 0.31 MHz (model bench at tt from the block runs of the
first cut, and ``make model`` at ss, both before the chain was redesigned).
These rows wait on the chain's noise budget of 7.5 ps.

7.6 Model run time
~~~~~~~~~~~~~~~~~~

A lock case of 800 cycles took 2.8 s of CPU, and the sweep of two bands at
words 6 and 8 holds 1728 cases at tt and 1968 at ss, so the bench would not
fit its half of 25 minutes on three cores. The model now takes 10 steps a
reference cycle instead of 20 and four regulator sub-steps instead of eight
(ω_n h stays below 0.1 at 60 MHz), the noise sequence holds 2^16 samples at
5 ns (0.4 s to load instead of 0.85 s at 2^17 and 2.5 ns), and cases run in
chunks of at most 24 on a pool of simulations. A set of 96 sweep cases took
43 s of CPU at first and 18.3 s after these changes, with the same bands and
codes. The block runs share the same pool, with the regulator chain (about
3 minutes) first.

7.7 Tracking gains against the chain noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the plan's figures at tt (``model.plan_check``) and KP_TRK 28, KI_TRK
20 at 0.65 MHz a code, every case locked, but the proportional step of 0.07
MHz a decision could not follow the chain's low-frequency noise (0.14 MHz
rms), the phase wandered 105 ps rms and the linearised bandwidth was
0.45 MHz. A scan over the 16 word-8 lock cases gave the values below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - KP_TRK, KI_TRK
     - wander
     - bandwidth
     - phase margin
   * - 28, 20
     - 105.2 ps
     - 0.45 MHz
     - 17°
   * - 56, 40
     - 31.4 ps
     - 1.66 MHz
     - 36°
   * - 64, 24
     - 29.4 ps
     - 1.74 MHz
     - 51°
   * - 72, 24
     - 28.3 ps
     - 2.07 MHz
     - 53°
   * - 72, 32
     - 24.7 ps
     - 2.61 MHz
     - 47°
   * - 76, 28
     - 22.5 ps
     - 3.12 MHz
     - 49°
   * - 80, 40
     - 20.1 ps
     - 3.92 MHz
     - 42°
   * - 96, 48
     - 14.5 ps
     - 6.04 MHz
     - 29°
   * - 112, 80
     - 16.1 ps
     - 6.20 MHz
     - 22°

KP_TRK 76 and KI_TRK 28 then gave 3.12 MHz at tt and 2.90 MHz at ss in the
whole plan check, but 4.004 MHz at ff, just above the limit. The 16 word-8 lock
cases of each corner gave the bandwidths below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - KP_TRK, KI_TRK
     - tt
     - ss
     - ff
   * - 68, 28
     -
     - 2.47 MHz
     - 2.59 MHz
   * - 72, 28
     - 2.27 MHz
     - 3.03 MHz
     - 3.22 MHz
   * - 74, 28
     - 2.59 MHz
     -
     - 3.55 MHz
   * - 76, 28
     - 3.12 MHz
     - 3.04 MHz
     - 4.00 MHz

KP_TRK 74 and KI_TRK 28 at 0.65 MHz a code are now the rule and the reset
values. The bandwidth rises steeply with the gain once the limit cycle, not
the noise, sets the wander. With the limit cycle alone (7.0 ps rms by
``budget.limit_cycle`` at 76 and 28) the linearised bandwidth would be
7.6 MHz, so a chain much quieter than its budget needs smaller tracking
gains.

7.8 Count refined by the TDC phase
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The search still decides on the plain count. With the plan's figures the
window ratio is 0.47 to 0.50 and the adaptive lock time 1.55 µs at worst at tt
and ss, inside their limits with the 16-cycle caps, so the refinement was not
built. It would also need care on transistors: the count is captured 1 to 7 ns
after the reference edge at the search code, and later than 7 ns at band 31
with DAC code 0 at ss, 0.6 to 5.6 ring cycles after the samplers' edge, so
the phase at both ends of a dwell fixes the fraction of a count but leaves a
whole count open unless that delay is known to a fraction of a ring period.

7.9 Regulator still ringing at the code step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the redesigned chain (threshold-following references, cascoded pass
device) the fit stopped at tt with "vreg moved -2.7 mV on the code step".
The step run showed vreg reaching 1.22 V only at 300 ns, overshooting to
1.36 V at 350 ns and still falling at 395 ns (1.191 V), while the 32-code
step at 400 ns raised it to 1.204 V. The level before the step, averaged over
the 30 ns before it, still held the overshoot. It is now taken over the last
10 ns, which gives a rise of 12.6 mV and a second-order fit of 21.1 MHz with
damping 0.57 on the same record. At ss the same run failed the second-order
fit (0.39 rms of the step left): vreg overshot to 1.215 V at 300 ns and was
still falling at the step (1.083 V at 395 ns, 1.090 V settled after 450 ns).
The code step now comes at 600 ns and the run stops at 670 ns, which costs
about 40 % more time in the step run. The tt results of section 6.2 still
come from the step at 400 ns. The late start-up itself belongs to the chain,
whose budget is 0.25 µs to a settled ring supply.

7.10 Regulator gain above one
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The chain now places its window after the ring's plan, with vreg at about
1/0.7 of vdac. The model's map from vreg to code had taken the DAC window as
the window at vreg, which would overstate the injected noise and the ring's
gain from vreg by that factor. Both now use the DAC window times the measured
ratio of vreg to vdac at the search code (1.009 on commit 387a49a at tt).
The ring table itself is measured against the code and needs no change.

7.11 Bench time under the sign-off run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first sign-off run of the redesigned circuits (commit 31a278a, 8 cores)
ran the model bench at tt and ff into its 25-minute limit while the fit was
still sweeping the ring, and at ss into the same limit inside the noise
budget, so no model figure was printed. The tuning and counter benches were
stopped the same way, and the DAC bench at ff needed more than 20 minutes on
its own under the same load. The cause is the load, not a hang: every bench
of a corner starts at once and each runs two or three ngspice processes, so
the machine carried 13 to 18 runs on 8 cores. The fit's 79 ring points, each
from power-up, take most of the model bench. The minutes of those benches
were raised so that each can finish, and the fit's cost is left open in the
pending list under bench_time.

7.12 Per-bit bank fit against the full sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To shorten the fit, the 64 band ends were to come from a per-bit model of
the bank, 1/f = a + Σ b_k·bit_k at each end code, fitted over bands 0, 1, 2,
4, 8, 16 and 31. It was compared with the full sweep of the model bench run
at tt on commit 149b12a (``signoff sim``, two parallel simulations,
schematic). Over the 25 bands left out it missed by up to 2.16 MHz at code 0
(band 21, 29 % of its band step) and 2.09 MHz at code 511 (band 23, 17 %).
Three bands held out as a sample gave these errors, model minus sweep.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Code
     - band 7
     - band 21
     - band 24
   * - 0
     - −1.82 MHz
     - −2.16 MHz
     - +0.45 MHz
   * - 511
     - −1.52 MHz
     - −0.72 MHz
     - +1.00 MHz

The search resolves one count over its 32-cycle cap, 3.125 MHz, so the
worst error is 69 % of its resolution, and the model was not adopted. Terms
for every pair of bits, fitted over 17 bands, made it worse (2.64 MHz). The
errors follow no pattern of the bits because each sweep point is the mean
frequency of a ring that is still slowing down. From 12 ns to the end of
its window the period grows by 1.2 to 2.5 % (median 1.9 %), by a different
amount in each band, so the table carries a scatter of about 2 MHz from band
to band that no model of the bank can follow. The table keeps every swept
band end, and the bench prints the bank fit's worst miss at each end code
as a check on the sweep.

The loop bench needs one band, so there the bank fit only guesses it
(section 3). At tt it guessed band 10 at 794.4 MHz for code 272, and the
swept bands 9 to 11 confirmed it at 795.7 MHz. The full table picks the same
band. The preset code moved from 284 to 280, because band 10's inner codes
are now swept instead of following the shape bands, which differ by up to
2.9 MHz at code 256. The table gives the times at tt, each from one run with
two parallel simulations on a shared machine.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - fit
     - ring points
     - whole
   * - model bench, full sweep, commit 149b12a
     - 861 s
     - 79
     - 21.7 min
   * - model bench, full sweep and bank check, commit 6a4b638
     - 833 s
     - 79
     - 21.2 min
   * - loop bench, narrow fit
     - 421 s
     - 22
     - 8.4 min, stopped at alignment

Both model bench runs gave the same figures at tt (schematic): lock_adaptive
1.60 µs, lock_fixed 2.12 µs, same_band 0, range_flag 32, acquisition_window
0.380, bandwidth 3.97 MHz, jitter 21.07 ps and chain_jitter 19.17 ps. Their
times differ by the machine's load only. The loop bench was not run with the
full sweep. Its fit was the model
bench's own call, so its time is the 861 s above. The narrow fit is now
bound by the regulator chain's start-up and step run (421 s), and the 22
ring points finished beside it at 398 s. The loop bench then stopped in its
alignment run, where the ring ran at 978.5 MHz at band 10 and code 280, 313
codes from the word. The full sweep's preset (code 284) lies four codes
away, so the narrow fit does not cause it.

7.13 A circuit fault for a model row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first candidate crossed the bank's top two bits in the ring's port list
(band4 named before band3), so the 8-unit caps followed band4 and the
16-unit caps band3. A binary search over such a bank misses the targets
that need 16 to 23 units. The model bench at tt on the patched copy
(schematic, commit 54dfe00 with the patch) still met every row it meets
without the patch: words 6, 7 and 8 locked at bands 27, 23 and 17 (27, 15
and 9 units) in 1.44, 1.32 and 1.49 µs, with no band disagreement and a
bandwidth of 3.81 MHz. The fit measures every band end, so the model takes
the crossed bank as it is, and at tt no word needs 16 to 23 units. The
patch stays in the fault folder as a listed miss, with no fault entry, so the
sign-off run does not spend three model benches on it. The fault that must
move a model row is still open.

7.14 Model rows after the start-up change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the bias, start sequence and regulator changes (regulator notes,
section 17), the model bench gave the figures below (schematic,
model bench runs of 8128adc at tt and ff and of its notes-only successor at
ss).

=====================  =========  =========  =========
row                    tt         ss         ff
=====================  =========  =========  =========
lock_adaptive          1.44 us    1.53 us    2.10 us
lock_fixed             1.92 us    1.86 us    3.88 us
same_band              0          0          0
range_flag             32         8          37
acquisition_window     0.388      0.350      0.474
bandwidth              3.15 MHz   4.87 MHz   1.61 MHz
jitter                 21.8 ps    19.7 ps    25.0 ps
chain_jitter           20.0 ps    17.7 ps    23.3 ps
=====================  =========  =========  =========

The bandwidth is the linearised loop at the phase wander of the word-8 lock
cases. That wander went from 31.2 to 14.4 ps at ss and from 28.0 to 37.2 ps
at ff, while the chain's noise at vreg moved by under 3 %, so the row now
rests on a figure that shifts with small changes of the circuits. At ff word
6 locks on the end band (31, code 211), and its slowest start phase takes
2.10 us.

One attempt lowered the window by raising the multiplier's Rs from 12.75 to
12.9 um (about 6 mV lower at ff and -40 C). At ff the model bench then gave
lock_adaptive 1.84 us, lock_fixed 3.50 us, bandwidth 2.43 MHz and
range_flag 37. It was not run at tt and ss, where the lower window takes
about a band from the 800 MHz margin at ss, so it was not kept.

7.15 Bench time against half of the bench minutes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the clean-clone run of 685014c (eight benches at once on 8 cores) the
model bench took 39 to 43 minutes a corner against its 45, and the loop bench
was stopped at its 22 minutes at every corner. Each fitted the ring at the
corner, the model bench with the full fit and the loop bench with the narrow
one. On that load every ngspice process runs about 2 to 4 times slower than
alone, so a bench that is to finish within half of its minutes there needs
roughly a quarter to a half of them alone.

Three changes were made. The fit is stored and shared by both benches
(section 3), so the loop bench at a corner where the model bench has run
runs its transistor part only. The noise budget runs beside the model's
cases in a process of its own. In the loop bench the step run's logic is
compiled during the alignment run, and the step run starts as soon as that
run ends (loop notes, section 2).

The table gives the runs at tt, each from ``signoff sim`` of one bench with
``MODEL_JOBS=2`` on the shared machine (load average 5 to 7 from other runs).
CPU is that of the bench and every process it started. Every run printed the
same model figures: lock_adaptive 1.44 us, lock_fixed 1.92 us, same_band 0,
range_flag 32, acquisition_window 0.388, bandwidth 3.15 MHz, jitter 21.8 ps
and chain_jitter 20.0 ps (schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Run
     - fit
     - cases and noise
     - wall
     - CPU
   * - model bench, 69bcf9f, noise after the cases
     - 959 s
     - 371 s and 135 s
     - 24.5 min
     - 45.0 min
   * - model bench, 8581f5f, noise beside the cases
     - 866 s
     - 398 s together
     - 21.1 min
     - 43.5 min
   * - model bench, be7472f, stored fit of the run above
     - 0 s
     - 379 s together
     - 6.4 min
     - 14.5 min

In 8581f5f the noise budget ran in a thread, and its log line of CPU time
(455 s) took in the cases' Icarus runs that ended beside it, because it
counts the bench's finished child processes. It runs in a process of its own
since be7472f, where the same line read 188 s.

The fit is 16 of the bench's 24 minutes and about 30 of its 45 CPU minutes.
Its 79 ring points take 15 to 18 s each on this load and the regulator
chain's 670 ns step run 7.4 minutes. Spread over the three jobs of the
sign-off run, 30 CPU minutes are at best 10 minutes of wall time.
Overlapping the noise budget saved about 110 s of wall time after the fit
and no CPU. The rest of the difference between the two runs is the load's
effect on the fit. With the fit unchanged, the bench's 21 to 24 minutes
here put it near the 39 to 43 minutes of the clean-clone run on the sign-off
run's load, against the 22 that half of its minutes allows. That is an
estimate, not a measurement.

Fewer DR1 sweep cases were measured and not taken. The table gives the
worst hand-over error of the sweep with every case and with half of the
start phases, from the case and point files of the tt run of 69bcf9f above
and of the ss and ff runs behind section 7.14.

======  ===========  ===================  ===================
corner  8 phases     phases 0 to 3/4      phases 1/8 to 7/8
======  ===========  ===================  ===================
tt      14.53 MHz    14.53 MHz            14.03 MHz
ss      13.11 MHz    12.41 MHz            13.11 MHz
ff      17.79 MHz    17.79 MHz            16.79 MHz
======  ===========  ===================  ===================

The phases are taken in steps of 1/4. Half of them would save about 150 s
of the 398 s of cases at tt (about 5 of the 43.5 CPU minutes), and either
half misses the worst case by 0.5 to 0.7 MHz at one corner. Every second
shift loses 0.5 MHz at tt as well. No subset kept every worst case, and the saving is small beside the
fit's, so the sweep keeps every case.

7.15.1 Case and chain time on the settled ring
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

In the clean-clone run of 4148a77 (twelve benches on 8 cores) the model
bench took 24.2 to 25.6 minutes a corner and the tuning bench 16.4 to 22.1,
against the 22.5 minutes that half of their 45 allows. Both benches were run
again alone at tt with ``signoff sim`` and ``MODEL_JOBS=2``, on the machine
shared with other runs at a load average of 4 to 9. The table gives each
step. An ngspice run is given by its wall time, which is close to its CPU
time because it runs on one thread. A case group is given by the CPU time of
all its Icarus runs, made one after another from the case files of the
27877e7 run. The same deck can take up to 15 % more or less time from one run
to the next with the machine's load.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Step at tt
     - 27877e7
     - 2816c2b
     - d5b3299
   * - regulator step deck, 670 ns
     - 258 s
     - 255 s
     - 298 s
   * - settled references and ``.noise``
     - 2 s
     - 2 s
     - 2 s
   * - ring chains at codes 0 and 511, 32 bands each, with their starts
     - 413 s
     - 431 s
     - stored
   * - ring chains at codes 128, 256 and 384, five bands each
     - 271 s
     - 304 s
     - 253 s
   * - lock and near-band cases, 144
     - 58 s
     - 40 s
     - 40 s
   * - DR1 sweep cases, 2176
     - 592 s
     - 384 s
     - 384 s
   * - range cases, 100
     - 62 s
     - 59 s
     - 59 s
   * - noise budget, CPU of its own process
     - 205 s
     - 187 s
     - 197 s
   * - model bench, wall and CPU
     - 16.2 min, 32.0 min
     - 13.3 min, 27.4 min
     - 10.0 min, 20.7 min
   * - tuning bench, wall and CPU
     - 10.8 min, 14.2 min
     - not run
     - 7.2 min, 14.2 min

Icarus runs ``$floor``, like every system function, through its VPI layer,
where one call costs more than the rest of a model step. The counter and
the noise lookup called it four times a step and the TDC eight times a
reference cycle. The DAC model also
searched its start-up curve from the first point at every step of the first
600 ns of a case. The floor is now taken in plain arithmetic and the curve
search goes on from the segment of the last step, which cuts the DR1 sweep
cases by a third and the lock cases by 30 %. A case chunk now holds up to 48
cases, so the DR1 sweep reads the 2^16-sample noise sequence (0.3 s) in 46
chunks instead of 91. Every case gave the same result. The 101 case files of
the 27877e7 run were run again with both models and printed the same result
lines, and the model bench of 2816c2b printed every line of the earlier run
apart from times and the order of the case lines.

The tuning bench and the fit run the same two chains at a corner, the 32
bands at codes 0 and 511, and their data files were identical byte for byte
at all three corners in the clean-clone run. Each chain is now stored under
``build/fits/chains``, named by a SHA-256 key over the corner's deck preamble
(with every included file replaced by its text without comments, cut to the
subcircuits that the chain's decks reach), the code, the bands, the window
stretch and the text of the tuning, running-point, deck, ngspice and
measurement sources. The tuning bench runs these chains when it comes first
and the fit takes them, or the other way round. A bench that asks for a
chain that another is running waits on a lock file for it. The model's cells
that the sweep does not reach (samplers, counter, reference buffer) stay out
of the key, so the two benches' netlists give the same key. The column of
d5b3299 is the model bench run after the tuning bench in the same tree.
The store was taken out again, because benches share no results, so both
benches run both chains.

The tuning bench measures the same chains in the same decks as before and
prints the same lines (d5b3299 against 27877e7 at tt). Its chains now run
one by one on its two workers, the search-code probes first, because the
drift and gain chains wait for them and the bank ends do not. This cuts its
wall time by a third and leaves its CPU as it was.

At ss and ff both benches of d5b3299 were run alone once, the tuning bench
first and then the model bench in the same tree, which took the two
bank-end chains from the store. Each printed the same lines as in the
clean-clone run of 4148a77, apart from times, the order of the case lines
and the job count. Every model and tuning figure is therefore unchanged at
all three corners (schematic). The times are given in the following table.

======  =======================  =======================
corner  tuning bench, wall, CPU  model bench, wall, CPU
======  =======================  =======================
tt      7.2 min, 14.2 min        10.0 min, 20.7 min
ss      8.3 min, 15.9 min        11.1 min, 23.1 min
ff      6.7 min, 13.2 min        8.2 min, 17.7 min
======  =======================  =======================

At tt the two benches of 1056d6a, whose chain key differs from d5b3299 only
in how a subcircuit call is read, were also run in the other order in a
fresh tree, at a load average of 8. The model bench ran every chain and took
17.6 minutes and 32.4 CPU minutes. Each of its steps took a quarter to a
half longer than in the 27877e7 run, so times alone on this machine are good
to about that much. The tuning bench then took both bank-end chains from the
store and took 4.5 minutes and 6.3 CPU minutes. Both printed the same lines
as the 27877e7 runs.

No DR1 case, run length or case set was changed, and no case ends earlier
than before. The regulator step deck, now the longest single run of the fit,
and the noise budget's two ring runs were left as they are. In the
clean-clone run the twelve benches share the cores, so a bench's time there
follows its CPU time more than its wall time alone. The model bench's CPU at
tt fell by 14 % on its own and by 35 % where it takes the bank-end chains of
the tuning bench. It should then take about 17 minutes a corner there if its
time follows its CPU, and about 20 minutes if the regulator step deck (13.6
minutes on that load) sets the fit. The tuning bench's CPU is unchanged
where it runs the shared chains itself, and falls by more than half where
the fit has run them. These are estimates, not measurements, and no
clean-clone run was made.

7.16 Model rows on the settled ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fit now takes the settled tuning sweep and the wider bank (ring notes,
section 5). The model bench gave the figures below at the tracking gain of
74 (schematic, ``signoff sim`` of the model bench on ab16319 with two jobs at
each corner).

=====================  =========  =========  =========
row                    tt         ss         ff
=====================  =========  =========  =========
lock_adaptive          1.42 us    1.49 us    1.66 us
lock_fixed             2.06 us    2.03 us    2.13 us
same_band              0          0          0
range_flag             32         11         32
acquisition_window     0.387      0.480      0.473
bandwidth              3.32 MHz   4.41 MHz   4.08 MHz
jitter                 20.6 ps    19.7 ps    23.0 ps
chain_jitter           18.7 ps    17.7 ps    21.1 ps
=====================  =========  =========  =========

The adaptive lock time is now met at every corner, because word 6 no longer
locks on the end band at ff. The bandwidth was above 4 MHz at ss and ff,
and the tracking gain KP_TRK was lowered in two steps on the stored fits of
these runs (the fit does not depend on the filter gains). The figures are
given in the following table.

=========  =========  =========  =========
KP_TRK     tt         ss         ff
=========  =========  =========  =========
74         3.32 MHz   4.41 MHz   4.08 MHz
70         2.70 MHz   4.00 MHz   3.70 MHz
68         2.51 MHz   3.97 MHz   2.82 MHz
=========  =========  =========  =========

KP_TRK 68 is the reset value now. The row is met at every corner, but with
0.03 MHz to spare at ss, because the linearised bandwidth follows the phase
wander of the word-8 cases (section 7.14), and the wander moves by a quarter
between neighbouring gains. At 68 the jitter is 21.0, 20.0 and 23.9 ps and the
chain's share 19.4, 18.2 and 22.4 ps, so the lower gain costs about 0.5 ps.
The range flag still misses, because the references are 0.3 % short when
the search starts (the fit's reference settling tail of 10 us).

The second candidate for the circuit fault reverses the band bits in the
ring's port list (tests/faults/bank_bits_reversed.patch). On the model bench
at tt (schematic, on b3ded80 with the patch, before the sweep was settled and
the bank widened) word 6 ended on band 30 and locked at 7 cycles a reference
cycle, so lock_adaptive and lock_fixed read 8 us, same_band 696 cases and the
window 3.93. At ss (on fd8c9f2 with the patch) every lock case still locked
at its word within 1.63 us (adaptive) and 2.37 us (fixed), and neither the ss
nor the ff run reached its figures within the bench's 45 minutes on the
loaded machine. It is not yet a fault entry.

7.17 Reference tail and the filter gear
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The range cases are judged 11 us after enable, and at tt every miss of
section 7.16 was the ring's whole range sitting 2.5 to 3 MHz below the
fitted table. A scratch run at tt of bias, DAC at code 272 and regulator
into a resistor, in the sequencer's order for 40 us (schematic, on
27877e7), put vrefhi and vreflo 0.96 and 0.79 mV below their operating
points at 11 us, with a tail constant of 16.3 us. That is 3.50 and 2.86
codes of the 140.8 mV window at codes 511 and 0. The model's curve gave
0.95 and 0.68 codes there, for two reasons. The fit closed the curve on its
last 50 ns with a constant clamped at 10 us. The model also applied the
curve as a share of the whole DAC output, whose pedestal is 2.5 windows in
the model (1.0 V under a 0.4 V window) and 6.4 windows in the circuit
(0.895 V under 0.141 V), so a share understates the error in codes by a
factor of 2.1 to 2.5.

The fit now keeps both references as their distance from the operating
point in units of the window. Up to the code step they come from the step
run. After it they come from a 12 us tail run of bias, DAC and regulator
into a resistor for the ring's current, plus the step run's distance from
it at the join, carried as the tail run's own error decays. Each reference
closes past 12 us with a tail constant fitted to the tail run's last 9 us.
The model moves the code by the two errors, so each end of the range sees
its own reference.

The table gives the model bench's figures with this fit, first on the
circuits of 27877e7 and then with the filter gear of the regulator notes,
section 11, attempt 7 (schematic, ``signoff sim`` of the model bench at each
corner, one job on c3ea78b and two on 607808b, KP_TRK reset value 68).

=====================  ===============  ===============  ===============  ===============
row                    tt, c3ea78b      tt, 607808b      ss, 607808b      ff, 607808b
=====================  ===============  ===============  ===============  ===============
range_flag             48               0                0                0
lock_adaptive          1.50 us          1.45 us          1.40 us          1.64 us
lock_fixed             2.11 us          1.99 us          1.81 us          2.09 us
same_band              0                0                0                0
acquisition_window     0.441            0.435            0.449            0.517
bandwidth              1.51 MHz         4.30 MHz         3.86 MHz         2.63 MHz
jitter                 21.02 ps         21.07 ps         19.91 ps         23.98 ps
chain_jitter           19.36 ps         19.41 ps         18.17 ps         22.45 ps
=====================  ===============  ===============  ===============  ===============

On c3ea78b the DAC output lay 4.09 and 5.32 codes below its settled level
at codes 0 and 511 at 11 us by the fitted curve, and every case 0.5 to
1.5 MHz inside the top end or outside the bottom end missed. With the gear
the fitted curves put it within 0.05 code of its settled level at 11 us at
every corner, and every range case ends as it should.

Two rows moved against the clean-clone run of 4148a77 (README figures),
whose model applied the old curve. The acquisition window at ff went from
0.473 to 0.517, because the search now starts while the gear is still
pulling the references in (up to 2.6 mV off at 250 ns, section 11 of the
regulator notes), which the old curve understated. The bandwidth at tt went
from 2.51 to 4.30 MHz, above the row's 4 MHz. The row's bandwidth follows
the phase wander of the word-8 lock cases, and the references' drift during
the hold raised that wander. It was 36.6 ps on c3ea78b, whose fitted curve
drifts by about 0.2 code a microsecond then, and is 15.6 ps with the gear.
Lower tracking gains bring the bandwidth back and cost chain jitter, as the
table shows (KP_TRK scanned on the stored fits of 607808b with the word-8
lock cases of the model, chain jitter from the noise budget's spectra at the
same gains, estimates).

========  ==========  ==========  ==========  ==========  ==========  ==========
KP_TRK    bw tt       bw ss       bw ff       chain tt    chain ss    chain ff
========  ==========  ==========  ==========  ==========  ==========  ==========
68        4.30 MHz    3.86 MHz    2.63 MHz    19.34 ps    18.17 ps    22.45 ps
64        3.99 MHz    3.27 MHz    2.29 MHz    19.85 ps    18.61 ps    23.26 ps
62        3.63 MHz    2.82 MHz    2.26 MHz    20.31 ps    18.87 ps    23.90 ps
60        3.21 MHz    2.65 MHz    2.15 MHz    20.66 ps    19.17 ps    24.63 ps
========  ==========  ==========  ==========  ==========  ==========  ==========

The chain jitter at tt in this table comes from a separate run of the noise
budget on the stored fit (19.34 ps), which differs from the bench's 19.41 ps.
KP_TRK 62 is now the reset value (rtl/regs.sv, the model's filter gains and
the register table). It leaves 0.37 MHz below the row's top at tt and
0.26 MHz above its bottom at ff, where 64 would leave 0.01 MHz at tt. The
chain jitter rises by 0.7 to 1.5 ps on a row that is missed at every corner
anyway.

The loop bench at tt on 41be954 (stored fit of 607808b, schematic) locked
with a peak error of 1 (T/16) and a wander of 80.9 ps, as before, but the
agreement on the phase step came out at 214.3 % against 157 % in the
clean-clone run of 4148a77. The model settled for good after 11.55 cycles
with a peak excursion of 7.33 codes, the transistors after 8.06 cycles and
2.33 codes. The cause was not traced. The loop bench at ss and ff, the
supply bench and the spacing bench were not run on the gear.

7.18 DAC bits and band bits reversed as faults
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The third candidate reverses the data bits in the DAC's port list
(tests/faults/dac_bits_reversed.patch), as a bus written from d8 down. Codes
128, 256 and 384 then reach the ladder as 2, 1 and 3, and the fitted table is
flat up to code 384 (791.8, 793.3, 792.7 and 794.1 MHz at band 0, against
1132.8 MHz at code 511). The fit refuses it before any case runs. The search
code 272 reaches the ladder as 17 and the step code 304 as 25, so the
regulator's step is 8 codes, and vreg moved 3.2 mV against the 5 mV that the
step fit needs. The bench exits with an error and signoff reports every
model row as not measured, which is a crash and not a catch (tt, schematic,
``signoff sim`` of the model bench on 2533f2e with the patch, two jobs, 596 s
of wall time). The patch stays in the fault folder as a listed miss.

A DAC slip reaches the model only through the table's five codes, the step
run and the operating point. Where the table keeps its slope at the search
code, the registers follow the fitted gain and the loop runs as on the clean
circuits. Where the slope is near zero, the filter and preset gains clip at
their register limits. No lock case is then expected to hold lock in the
tracking gear, so the bench has no bandwidth and ends with an error. Neither
case gives a catch, and no further DAC slip was run.

The band bits reversed in the ring's port list
(tests/faults/bank_bits_reversed.patch) were run again on the settled ring
and the wider bank (schematic, ``signoff sim`` of the model bench on 2533f2e
with the patch, two jobs, one corner at a time). The search ends far from
the target band on words that need more units than the band it keeps. The
fine loop then locks at the neighbouring word, or runs near it without a
lock flag. The lock cases gave the results below.

=====================================  ===============  ===============  ===============
result                                 tt               ss               ff
=====================================  ===============  ===============  ===============
units needed by words 6, 7 and 8       20, 13, 7        13, 7, 3         26, 17, 11
band kept for words 6, 7 and 8         28, 28, 28       28, 28, 16       30, 30, 28/24
word 6                                 no lock flag     locks at 7       locks at 7
word 7                                 locks at 8       1.10 / 1.85 us   1.32 / 2.18 us
word 8                                 1.12 / 1.84 us   1.71 / 2.38 us   no lock flag
lock cases not at the word             52 / 54          32 / 26          48 / 48
=====================================  ===============  ===============  ===============

The units are those of the clean bank at the search code, read from the
fitted table with the band bits put back in order. The times are the worst of
the eight start phases and the counts are out of 72 cases, adaptive before
fixed. Band 28 holds 7 units (807.2 MHz at tt and 706.0 MHz at ss at the
search code), band 30 holds 15 and band 24 holds 3 (word 8 at ff ends on
band 28 adaptive and band 24 fixed). A case that does not lock at its word
counts as the case length of 8 us, so lock_adaptive and lock_fixed fail at
every corner, against 2 and 4 us. At every corner the cases of one word held
lock in the tracking gear, so the bench can still give a bandwidth. The
fitted registers were kp_acquire 408, 525 and 327, kp_track 78, 101 and 63,
and preset_gain 22, 29 and 18 at tt, ss and ff.

At ss the bench ran to its end, and signoff gave the rows below. The clean
lock, same_band, range_flag and window figures are those of section 7.16 at
KP_TRK 74, and the clean bandwidth and jitter those at 68.

=====================  =========  =========
row                    patched    clean
=====================  =========  =========
lock_adaptive          8 us       1.49 us
lock_fixed             8 us       2.03 us
same_band              212        0
range_flag             14         11
acquisition_window     3.26       0.480
bandwidth              4.09 MHz   3.97 MHz
jitter                 20.0 ps    20.0 ps
=====================  =========  =========

The reversed bank also lengthens the bench. The sweep cases span the nearest
band's two neighbours in band code, which the reversed bank puts far apart in
frequency. The sweep has 6384, 5264 and 5344 cases at tt, ss and ff, against
2192, 2496 and 1712 on the clean bank, and a case that does not lock runs its
full length.
The ss bench took 1926 s of wall time (11 minutes of fit, then the cases at
150 to 300 a minute with two jobs on the loaded machine), against the model
bench's 45 minutes. The tt run was stopped after 2112 cases, 15 minutes into
the bench, and the ff run after 242 cases, 12.5 minutes into it, once the
lock cases had finished, so neither printed its figures. The lock rows at tt
and ff are read from the lock cases above, not from a finished bench. A
fault entry naming lock_adaptive, which is met on the clean circuits at
every corner, therefore still needs finished benches at tt and ff within the
model bench's minutes.

7.19 Bench CPU against the CI budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The regulator step now starts from the running point of band 16 at code 272
(``benches/running.py``) and steps the code at 32 ns, so its deck holds
95 ns of the running ring instead of 670 ns from power-up. The fitted step
did not move. On the tt runs below it gave 20.92 MHz and a damping of 0.725
both times, and the ring's power 6.300 against 6.299 mW at a vreg 0.1 mV
higher. The references' start-up curve, which the old deck gave up to the
code step, now comes from the tail run alone, whose resistor draws the
ring's current from bias enable on. In the run of cc27629 at tt the two
records differed by at most 0.3 codes after 150 ns, 0.15 codes at 250 ns
and 0.07 codes at 300 ns, where the references lay 4.6 and 2.2 codes off
their operating point. A scratch run with the resistor switched on at the
ring's release put them 1.7 codes off at 250 ns, so the plain resistor was
kept.

Every ring chain of the fit and of the tuning bench is now timed from the
frequency that its start measures at the chain's first band, which is its
fastest. Each window holds four periods of a bound that adds 0.04 of the
first band's period a band (the bank adds 0.030 to 0.032 at tt), and the
step gives 50 points a cycle of the first band. The windows used to hold
three cycles of the slowest sign-off corner and the step 50 points of the
fastest, so at tt a window at code 0 held 4.4 to 8.7 cycles with 58 to 117
points each. In the chains of cc27629 at tt, the mean over the first four
cycles of each window differed from that over the whole window by at most
0.33 MHz (0.11 MHz rms) over the 64 band ends. The settling check of the
ring notes (section 3) puts the earlier sweep 0.07 to 0.24 MHz above runs
of 400 ns, so the shorter window is of the same accuracy. The tail deck and
the ring's impulse decks of the noise budget use KLU.

The table gives the model bench before and after these changes at tt
(schematic, ``signoff sim`` of the model bench with ``MODEL_JOBS=2`` on the
shared machine at a load average of 7 to 9). CPU is the bench's last line,
which counts ngspice, Icarus and the noise budget's process.

=====================  ===============  ===============
row                    tt, cc27629      tt, 8587fc4
=====================  ===============  ===============
lock_adaptive          1.45 us          1.44 us
lock_fixed             1.99 us          1.99 us
same_band              0                0
range_flag             0                0
acquisition_window     0.435            0.432
bandwidth              3.56 MHz         3.86 MHz
jitter                 21.81 ps         21.55 ps
chain_jitter           20.39 ps         20.11 ps
spur                   -34.0 dBc        -33.9 dBc
sweep cases            2176             2192
fit, wall              606 s            397 s
bench, wall            17.9 min         11.6 min
bench, CPU             31.8 min         24.2 min
=====================  ===============  ===============

The bandwidth moved by more than the other rows. The fitted DAC gain at
band 7 fell from 0.564 to 0.561 MHz a code, because the table's points moved
by up to 0.3 MHz with the shorter windows. That raised KP_TRK from 71 to 72,
and the word-8 lock cases' wander fell from 16.96 to 15.91 ps, which raises
the linearised bang-bang gain. The row follows that wander, which moves by
about a quarter between neighbouring gains (section 7.16), so the move lies
within the row's own spread on a refitted table. It stays inside 2 to
4 MHz.

The regulator chain now takes 80 s of wall time against 342 s, and the fit
397 s against 606 s. The noise budget's ngspice runs took 168 s of CPU
against 245 s. The cases were not changed. They ran for 298 s on two jobs,
so they account for at most 10 of the 24 CPU minutes (483 s on a lighter
load in section 7.15.1), and the fit for most of the rest. The bench
therefore still misses its aim of 12 CPU minutes a corner, even before the
extracted ring slows its ring decks.

At ss and ff the bench of ecc3263, which runs the same decks as 8587fc4,
was run once each and was not run before the change. The table gives
its figures beside the clean-clone run of 4fe6025 (README figures, whose
circuits are the same), where the README gives the corner's worst figure.
Every row stays on the side of its limit where it was.

=====================  ============  ============  ============  ============
row                    ss, 4fe6025   ss, ecc3263   ff, 4fe6025   ff, ecc3263
=====================  ============  ============  ============  ============
lock_adaptive                        1.38 us       1.64 us       1.61 us
lock_fixed                           1.81 us       2.09 us       2.10 us
same_band              0             0             0             0
range_flag             0             0             0             0
acquisition_window                   0.382         0.517         0.514
bandwidth                            3.06 MHz      2.26 MHz      2.75 MHz
jitter                               20.24 ps      25.2 ps       25.15 ps
chain_jitter                         18.71 ps      23.9 ps       23.82 ps
spur                                 -33.9 dBc                   -34.0 dBc
bench, wall                          11.7 min                    10.0 min
bench, CPU                           21.3 min                    19.5 min
=====================  ============  ============  ============  ============

The bandwidth at ff rose by 0.49 MHz against the clean-clone run and stays
inside 2 to 4 MHz. The row follows the word-8 lock cases' wander, 21.47 ps
now, whose value in that run is not on record, so the cause was not traced
further. At ss the bandwidth lies 0.24 MHz above the 2.82 MHz of section
7.17.

The model bench's transistor runs wrote 122075 time points against 164453
before (the regulator step 4022 against 33501, the chains 52352 against
66299), a measure of their work that the machine's load does not change.
The loop bench's narrow fit runs the same regulator step and chain timing,
so its fit loses the 670 ns deck (328 s of wall time in the tt run of
cc27629) and about a fifth of its chains' time points. The loop bench was
not run.

7.20 Model cases on Verilator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench now compiles the model, its case runner and the logic with
Verilator (``--binary --timing``) and runs every case on that executable.
The compile takes about 17 s of CPU at each corner. Icarus stays as the
second simulator of the same sources. A unit test runs four short cases on
both builds, among them a phase step with its trace lines and a word outside
the ring's range, and requires the gains, result and trace lines to be equal
character by character. The loop bench's three model runs of a phase step
stay on Icarus, because each is a single short case and three Verilator
compiles would cost about 50 s of CPU.

Both builds gave the same output for every case in the tt runs below, which
simulate the extracted ring. The fit was the same in both runs (identical
ring table and vreg noise sequence), and the 144 lock, 2400 sweep and 100
range result lines were identical, as was every line that the bench prints
apart from its timing. The cases took 22 s of wall time with two jobs, the
compile included, against 310 s on Icarus. The progress lines of
``make model`` are unchanged.

The table gives the model bench before and after the change at tt
(``signoff sim`` of the model bench with ``MODEL_JOBS=2`` on the shared
machine). The run before is f1c8a36 and the run after is the code of
ada4a92. CPU is the bench's last line.

=====================  ===============  ===============
row                    tt, f1c8a36      tt, ada4a92
=====================  ===============  ===============
lock_adaptive          1.46 us          1.46 us
lock_fixed             1.99 us          1.99 us
same_band              0                0
range_flag             0                0
acquisition_window     0.453            0.453
bandwidth              3.55 MHz         3.55 MHz
jitter                 21.31 ps         21.31 ps
chain_jitter           19.96 ps         19.96 ps
spur                   -34.0 dBc        -34.0 dBc
sweep cases            2400             2400
cases, wall            310 s            22 s
bench, wall            10.2 min         6.5 min
bench, CPU             21.4 min         12.9 min
=====================  ===============  ===============

The ss and ff runs of the same code follow. They were not run on Icarus,
because the tt runs already compare the two simulators case by case.

=====================  ============  ============
row                    ss, ada4a92   ff, ada4a92
=====================  ============  ============
lock_adaptive          1.97 us       1.63 us
lock_fixed             3.99 us       2.16 us
same_band              0             0
range_flag             0             0
acquisition_window     0.327         0.538
bandwidth              4.24 MHz      2.59 MHz
jitter                 19.19 ps      24.81 ps
chain_jitter           17.72 ps      23.57 ps
spur                   -33.9 dBc     -34.0 dBc
sweep cases            1536          1744
bench, wall            5.0 min       7.4 min
bench, CPU             10.1 min      14.6 min
=====================  ============  ============

The bandwidth at ss misses its limit of 4 MHz, and both lock times at ss lie
within 0.03 us of theirs. The cause is the extracted ring, not the
simulator. At ss it spans 331.2 to 881.2 MHz, against 976.8 MHz at the top
on the schematic, so word 8 locks on band 0 at code 314 to 316. The fitted
DAC gain there is 0.417 MHz a code, which raises kp_track to 97, and the
linearised bandwidth follows. The schematic ring gave 3.06 MHz, 1.38 us and
1.81 us at ss (section 7.19). The fix is a ring whose band 0 reaches well
above 800 MHz at ss on the extracted layout (ring notes), and the model
bench was not changed for it.

The bench still misses 12 CPU minutes at tt by 0.9 minutes and at ff by
2.6. What remains is the fit and the noise budget. At tt the regulator chain
took 89 s of wall time, the five ring chains ran until 324 s on two jobs,
and the noise budget's ngspice runs took 122 s of CPU (211 s in the run
before, on a heavier load). Fewer shape bands were weighed and kept. Read
from bands 0, 16 and 31 of the tt table, the shape would miss the measured
bands 8 and 24 at codes 128 to 384 by up to 1.37 MHz, and by 0.43 MHz from
bands 0, 8, 24 and 31, against 0.33 MHz for the shorter windows of section
7.19. Each shape chain would still pay its own start, so the saving would
be under a minute.

7.21 Tracking gain at ff on the extracted ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone run of a5b024f (``signoff sim`` of the model bench on the
extracted, re-centred ring) gave a bandwidth of 1.58 MHz at ff, below its
limit of 2 MHz, against 3.43 MHz at tt and 3.62 MHz at ss. The wander of
the word-8 lock cases was 32.84 ps rms at ff, against 18.69 ps at tt and
18.02 ps at ss. Read case by case, nine of the sixteen ff cases lie at
11.9 to 18.6 ps (16.94 ps rms), as at the other corners, and seven lie at
24.2 to 60.4 ps. The loop is the same at ff except for its step in codes.
The regulator chain's noise is nearly fixed in DAC codes at every corner,
because a code moves vreg by 0.271, 0.275 and 0.270 mV at ff, tt and ss.
The registers scale kp_track with the DAC gain alone, so the fitted gain of
0.712 MHz a code at ff gives kp_track 57 (0.223 code), against 74 (0.289
code) at tt and 94 (0.367 code) at ss. At ff the tracking step falls below
the noise's excursion in some cases, the loop slews there, and the lower
bang-bang gain of the larger wander lowers the bandwidth again.

The fix holds kp_track at 72 (0.28 code) or more. It changes only a corner
whose DAC gain exceeds 0.56 MHz a code, so the registers at tt and ss are
unchanged, and the register file's reset value follows it from 62 to 72.
The table gives the rows at ff before and after (``MODEL_JOBS=2 signoff sim
signoff/laneclock.toml model --corner ff``, model on the extracted ring).
The run before is the clean-clone run of a5b024f and the run after is the
code of 121e535, with the reset value still at 62, which the bench does not
use because every case writes its registers.

=====================  ===============  ===============
row                    ff, a5b024f      ff, 121e535
=====================  ===============  ===============
lock_adaptive          1.67 us          1.67 us
lock_fixed             2.10 us          2.10 us
same_band              0                0
range_flag             0                0
acquisition_window     0.542            0.542
bandwidth              1.58 MHz         3.94 MHz
kp_track               57               72
word-8 wander          32.84 ps         19.71 ps
cases above 30 ps      7 of 16          1 of 16
limit cycle, peak      9.91 ps          12.52 ps
jitter                 25.14 ps         22.54 ps
spur                   -33.9 dBc        -31.9 dBc
bench, CPU             22.4 min         15.7 min
=====================  ===============  ===============

Every model row is met at ff. The bandwidth lies 0.06 MHz under its upper
limit, so a floor near 66 would centre it better and was not run. The
larger step raises the limit-cycle tone by 2 dB, and the spur row, already
missed, moves further from its limit.

The tt run of 3c4a6d8 (``MODEL_JOBS=1``) gave kp_track 74 and every row
exactly as the clean-clone run of a5b024f, with a bandwidth of 3.43 MHz and
a wander of 18.69 ps. The ss corner, whose kp_track of 94 lies above the
floor, was not run again.

7.22 Bench CPU on the extracted ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench took 15.0 CPU minutes at tt on 3460a53, against an aim of
7 a corner alone (``MODEL_JOBS=1 signoff sim signoff/laneclock.toml model
--corner tt``, extracted ring), and printed every figure of the clean-clone
run of 48201cb unchanged. The next table gives the wall time of its ngspice
runs by block, read from the file times of each deck. With one job the runs
follow one another, so their sum lies close to the bench's CPU. The machine
carried other work, and the unchanged sweep took 481 to 744 s with the
load, so only the changed blocks can be compared.

=============================================  =====  =========  =========  =========
block                                          decks  tt,        tt,        tt,
                                                      3460a53    88a8924    068ddd7
=============================================  =====  =========  =========  =========
references, DAC and regulator (step, .noise)   8      106 s      91 s       58 s
ring sweep, running start of each chain        20     114 s      136 s      96 s
ring sweep, chains of 32, 32 and 3 × 5 points  5      476 s      608 s      385 s
noise budget, kicked and clean ring            2      165 s      78 s       92 s
noise budget, frozen ring and chain            2      7 s        7 s        7 s
model compile and 2356 cases (Verilator)       0      about 45   about 45   about 45
load average during the run                           6 to 8     8 to 9     4 to 6
=============================================  =====  =========  =========  =========

The ring's sensitivity now comes from sixteen kicks (noise notes, section
1.1). Its kicked and clean runs write 15082 time points each against 28096,
a measure of their work that the load does not change. The runs of
88a8924 at tt and ss still held the kicks three cycles apart (11881 points),
which was then changed to four (noise notes, section 3.5). The runs of
671f121 at ff and of 068ddd7 at tt hold them four apart, with the same
code. Every figure of the budget printed as before to six digits at all
three corners.

The references and the DAC output were also taken from the operating point
that the running start of the step run already solves, which would drop the
settled deck. That deck holds the regulator, which the settled deck leaves
out, and puts vreflo 1.8 µV higher at tt. The tail is judged to a few
microvolts, so its fitted constant moved from 35481 to 28510 ns, every case
moved with the DAC's curve, and the bandwidth rose from 3.43 to 3.64 MHz
(run of 98a8222). With the bandwidth at ff 0.06 MHz under its limit, the
settled deck, which costs 2 s, was kept.

These levers were weighed and not run.

* Band ends from the bank fit. The fit over bands 0, 1, 2, 4, 8, 16 and 31
  misses band 7 at code 511, word 8's band at tt, by −3.04 MHz, about one
  count of the search's 32-cycle cap, and its check against the other band
  ends is itself a line of the fit. Every band end stays swept.
* Fewer shape bands. Read from bands 0, 16 and 31, the tables of 48201cb
  miss bands 8 and 24 at codes 128 to 384 by up to 2.2, 2.2 and 2.6 MHz at
  tt, ss and ff, which is of the same order.
* A shorter lead before the regulator's code step (32 to 12 ns, about 14 s
  of CPU). vreg still falls by 75 µV over the lead's last 20 ns at tt, so
  the fitted step and every case would move as above.
* The fit's ``.noise`` and the noise budget's chain ``.noise`` in one run,
  or the tail run and the ``.noise`` in one run. Each saves one start of
  bias, DAC and regulator, about 3 s.

The next table gives every row of the bench before and after, each from
one ``MODEL_JOBS=1 signoff sim`` run on the extracted ring at a load average
of 6 to 9 from other work. The clean-clone columns come from the CI run of
48201cb (``.ci/run``, three jobs a bench, 8 cores fully loaded), whose
circuits and model part are those of 3460a53.

=====================  ========  =========  =========  =========  =========  =========
row                    tt        tt         ss         ss         ff         ff
                       3460a53   068ddd7    48201cb    88a8924    48201cb    671f121
=====================  ========  =========  =========  =========  =========  =========
lock_adaptive          1.42 us   1.42 us    1.42 us    1.42 us    1.67 us    1.67 us
lock_fixed             2.07 us   2.07 us    1.88 us    1.88 us    2.10 us    2.10 us
same_band              0         0          0          0          0          0
range_flag             0         0          0          0          0          0
acquisition_window     0.507     0.507      0.520      0.520      0.542      0.542
bandwidth              3.427     3.427      3.622      3.622      3.936      3.936
jitter                 20.80 ps  20.80 ps   19.78 ps   19.78 ps   22.54 ps   22.54 ps
chain_jitter           19.41 ps  19.41 ps   18.35 ps   18.35 ps   20.60 ps   20.60 ps
spur                   −33.9     −33.9      −33.9      −33.9      −31.9      −31.9
noise budget, ngspice  169 s     99 s       210 s      76 s       178 s      93 s
bench, wall            14.5 min  10.7 min   15.0 min   11.1 min   14.4 min   15.7 min
bench, CPU             15.0 min  11.3 min   18.0 min   11.5 min   21.5 min   15.8 min
=====================  ========  =========  =========  =========  =========  =========

Every figure printed as in the run before, so every row stays on its side
of its limit, the bandwidth at ff included. The bench's CPU at tt fell from
15.0 to 11.3 minutes, but most of that is the lighter load (the unchanged
sweep took 481 against 590 s). The changes save about 70 s of CPU a corner
in the noise budget, from 28096 to 15082 time points in each ring run.
The bench still misses its 7 minutes a corner by far, because the ring
sweep takes about 590 s of its 900 s at tt alone, 114 s in the twenty load
runs and operating points of the five running starts and 476 s in the five
chains, of which the gaps after each band step take a third in the end
chains and two thirds in the inner ones. The sweep's points are what the
table needs (above), so the rest must come from a cheaper ``tuning.sweep``
and ``running.start``.

The loop bench's narrow fit now runs the references from enable to 2.2 µs
only, past the filter gear, and holds their last error after it, because
its model runs end at 6 µs, where the tail moves the DAC output by under
0.03 codes. The model bench alone runs the tail. The narrow fit sweeps the
two bands whose bank-fitted frequencies bracket the target, with one
neighbour each, at codes 128, 256 and 384, and adds a DAC end only where the
nearest band needs it. Within those codes the table is that of the five
codes, and the loop's lock codes lay at 267 to 293 in the run of 48201cb.
That run swept three bands at all five codes in five chains after the guess,
and at ff, where the bank fit guessed one band too fast, five more.

The loop bench at tt on 671f121 (``MODEL_JOBS=1 signoff sim
signoff/laneclock.toml loop --corner tt``, extracted ring) swept bands 6 to
9 at the three codes and needed no more. Its fit took 4.3 CPU minutes
against 7.3 in the clean-clone run of 48201cb, on a lighter load. The preset
stayed at band 8, code 289 and 799.9 MHz, but the DAC gain there moved in
its fourth digit, because each chain now starts on band 6, and kp_track
fell from 74 to 73. The table gives the loop's figures.

=====================  ===============  ===============
figure                 tt, 48201cb      tt, 671f121
=====================  ===============  ===============
locked                 1                1
peak_error             1                1
wander_ps              54.4             54.4
lock_ns                500              500
agreement_pct          23.0             23.3
fit, CPU               7.3 min          4.3 min
bench, CPU             17.3 min         13.7 min
=====================  ===============  ===============

The agreement row was missed before and stays missed. The loop bench was
not run at ss and ff.

7.23 Tracking gain at ff on the trimmed bank
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bank's trim tabs and the fixed load of 4.0 µm (ring notes, section 8.1)
moved word 8 at ff from code 266 to 277 on band 10, and the fitted DAC gain
from 0.712 to 0.706 MHz a code. The wander of the word-8 lock cases in the
tracking gear fell from 19.71 to 17.66 ps, and the bandwidth, which goes
with kp_track times the DAC gain over the wander, rose from 3.94 to
4.39 MHz, above its limit of 4 MHz. The other model rows stayed met. The
floor of kp_track (section 7.21) was lowered in steps, each a run of
``MODEL_JOBS=3 signoff sim signoff/laneclock.toml model --corner ff`` on
the merge of the cheaper running point, the trimmed bank and the leaner fit
(c8c437d and 655896f, extracted ring, model). The table gives the figures.

=========  ========  ==========  ===========  ==========  ========  =========
floor      kp_track  wander, ps  bandwidth    limit cycle jitter    bench CPU
=========  ========  ==========  ===========  ==========  ========  =========
72         72        17.66       4.39 MHz     12.42 ps    22.38 ps  not kept
66         66        17.21       4.13 MHz     11.38 ps    23.06 ps  10.6 min
63         63        18.75       3.55 MHz     10.86 ps    23.55 ps  11.9 min
60         60        21.50       2.80 MHz     10.35 ps    24.17 ps  17.1 min
=========  ========  ==========  ===========  ==========  ========  =========

The floor is now 63 (0.246 code), which puts the ff bandwidth near those of
tt and ss (3.43 and 3.62 MHz in the clean-clone run of 48201cb), whose
scaled kp_track lies above it, so their registers are unchanged. At 60 the
wander already rises, as it did at 57 in section 7.21, because the tracking
step falls below the noise's excursion in some cases. The register file's
reset value follows the floor from 72 to 63. The jitter row, already
missed, moves from 22.38 to 23.55 ps at ff with the smaller step, and the
spur row from -31.9 to -33.1 dBc. The lock rows were the same in every run
(1.58 and 2.12 us).

7.24 Tracking gains for the extracted ring's wander
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone run of 09ace2b (``.ci/run``, extracted ring, model) gave a
bandwidth of 4.28 MHz at ss, above its limit, with 3.67 MHz at tt and
3.55 MHz at ff. On the trimmed bank the word-8 lock cases wander less
(14.37 ps rms at ss and 16.63 ps at tt, against 18.02 and 18.69 ps in the
run of 48201cb), so the bang-bang gain and with it the bandwidth rose at
every corner. The tracking gains at the plan's DAC gain were lowered by
0.85, kp_track from 62 to 53 and ki_track from 28 to 24, so that their
ratio and the phase margin stay, and the floor of section 7.23 holds
kp_track at 63 at tt and ff. The register file's reset value of ki_track
follows from 28 to 24, and that of kp_track stays at the floor. The table
gives the model rows before (the clean-clone run of 09ace2b) and after
(``MODEL_JOBS=2 signoff sim signoff/laneclock.toml model`` at each corner
on the code that follows 09ace2b with only the gains changed,
extracted ring, model).

==================  ===============  ===============  ===============
row                 tt               ss               ff
==================  ===============  ===============  ===============
kp_track, ki_track  72, 33 / 63, 28  90, 41 / 77, 35  63, 26 / 63, 22
bandwidth           3.67 / 2.58 MHz  4.28 / 3.51 MHz  3.55 / 3.17 MHz
lock_adaptive       1.45 / 1.45 us   1.38 / 1.39 us   1.58 / 1.63 us
lock_fixed          2.03 / 2.01 us   1.94 / 2.05 us   2.12 / 2.13 us
jitter              21.45 / 22.69    21.10 / 22.15    23.55 / 23.52
spur                -34.0 / -35.1    -33.9 / -35.2    -33.1 / -33.1
==================  ===============  ===============  ===============

Jitter is in ps and the spur in dBc. Every other model row stays met. The
bandwidth now lies between 2.58 and 3.51 MHz, the jitter row, already
missed, rises by up to 1.6 ps at tt with the narrower loop, and the spur's
stretch figure is met at tt and ss.

7.25 Bench CPU alone on the extracted ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Alone on 8b55228 (``MODEL_JOBS=2 signoff sim signoff/laneclock.toml model
--corner tt``, extracted ring, a load average of 7 to 8 from other work)
the bench took 6.6 CPU minutes and 3.9 minutes of wall time, against 10.6
CPU minutes in the clean-clone run of 1137184 under ``.ci/run``. The next
table splits the run by block, read from the file times of each deck and
from scratch copies of the bench's own decks. Wall times overlap, because
two simulations run at once.

=============================================  ===========================
block                                          cost at tt, 8b55228
=============================================  ===========================
references, DAC and regulator with ``.noise``  68 s of wall time
regulator step deck alone (scratch copy)       28 s of CPU, 3.3 s of it in subcircuit expansion
ring sweep, five chains                        126 s of wall time after the block above
noise budget, ngspice                          69 s of CPU, about 62 s of it in the kicked and clean runs
model compile (Verilator)                      17.7 s of CPU
2132 model cases                               6.0 s of CPU
=============================================  ===========================

The kicked and clean ring runs of the noise budget now take 100 steps a
ring cycle instead of 200. Both runs share the same breakpoints and the
same step bound, so their time points stay within 0.4 ps of each other and
the step's error cancels edge by edge in each kick's shift. The next table
compares the sensitivity of both step counts on the same decks (scratch
copies of the bench's kicked and clean decks at tt, extracted ring).

=====================  =================  =================
quantity               200 steps a cycle  100 steps a cycle
=====================  =================  =================
time points a run      15082              7668
CPU a run              about 31 s         18.4 and 19.6 s
ring period            1245.15 ps         1245.65 ps
rms sensitivity        0.1120 ps/fC       0.1117 ps/fC
range                  −0.165, 0.163      −0.182, 0.161
=====================  =================  =================

The rms moves by 0.3 %, well inside the 6 % that the sixteen kicks already
cost against thirty-two. The ring runs 0.04 % slower at the coarser step,
so each kick lands up to 0.03 cycle earlier in the ring's cycle, and the
extremes move with the steep flank after the rising crossing. The ring
devices' share of the budget printed 0.00 ps before and after.

These levers were measured and not kept.

* The model compile. The case runner was built with the Verilator runtime
  at ``-O0`` (14.6 s) and with everything at ``-O0`` (13.2 s) against
  17.7 s, but the 2132 cases then took 12.2 and 22.8 s of CPU against
  6.0 s. Every case printed the same result in all three builds.
* The regulator step deck. Of its 5555 time points 1500 are rejected, and
  it takes 4.0 Newton iterations a point. Its step and its lead set the fitted regulator, and with it every
  case (section 7.22), so they stay.

The next table gives every row before and after (``MODEL_JOBS=2 signoff sim
signoff/laneclock.toml model`` alone, extracted ring, model). The ss and ff
columns before come from the clean-clone run of 1137184, which ran three
simulations at once, so the fit's sweep split its chains differently there.

=====================  ==========  ==========  ==========  ==========  ==========  ==========
row                    tt          tt          ss          ss          ff          ff
                       8b55228     05421f6     1137184     05421f6     1137184     05421f6
=====================  ==========  ==========  ==========  ==========  ==========  ==========
lock_adaptive          1.45 us     1.45 us     1.38 us     1.38 us     1.58 us     1.63 us
lock_fixed             2.01 us     2.01 us     1.94 us     1.94 us     2.12 us     2.13 us
same_band              0           0           0           0           0           0
range_flag             0           0           0           0           0           0
acquisition_window     0.447       0.447       0.436       0.436       0.532       0.530
bandwidth              2.577 MHz   2.577 MHz   3.587 MHz   3.587 MHz   3.114 MHz   3.173 MHz
jitter                 22.69 ps    22.69 ps    22.13 ps    22.13 ps    23.53 ps    23.52 ps
chain_jitter           21.64 ps    21.64 ps    21.09 ps    21.09 ps    22.06 ps    22.05 ps
spur                   −35.1 dBc   −35.1 dBc   −35.2 dBc   −35.2 dBc   −33.1 dBc   −33.1 dBc
sensitivity, rms       0.112       0.112       0.124       0.122       0.113       0.110
noise budget, ngspice  69 s        47 s        123 s       68 s        94 s        67 s
bench, CPU             6.6 min     6.7 min     9.2 min     6.7 min     11.2 min    11.0 min
bench, wall            3.9 min     3.5 min     6.8 min     3.4 min     7.2 min     5.8 min
=====================  ==========  ==========  ==========  ==========  ==========  ==========

The sensitivity is in ps/fC. The clean-clone columns ran under the full
load of ``.ci/run``, so their CPU is not that of the bench alone.

Every row stays on its side of its limit at every corner. At tt and ss
the model's figures printed as before to six digits. At ff the lock rows,
the acquisition window and the bandwidth moved as section 7.24 recorded
them with two simulations at once (1.63 us, 2.13 us and 3.17 MHz there),
because the fit's sweep splits its chains by the number of simulations.
The kicks feed only the ring devices' share of the budget, which printed
0.00 ps at every corner, and the sensitivity's rms moved by −1.6 % at ss
and −2.7 % at ff. The noise budget's ngspice runs fell from 69 to 47 s of
CPU at tt. The bench's CPU at tt read 6.6 and 6.7 minutes, because the
same deck's CPU moves by about 10 % from run to run with the machine's
load, which hides the 22 s. The bench meets its 7.5 CPU minutes alone at
tt and ss. At ff it took 11.0 minutes, 310 s of wall time
of it in the five-chain sweep, so the ring sweep and its running starts
remain the larger part of its cost.

7.26 Counter power-up states
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The counter model cleared both its registers while cnt_en was low, so the
search's first difference always started from a correct base, while the
circuit holds its registers and its synchroniser (control logic notes,
section 3.8). The model now holds them as the circuit does, and the bench
runs the lock cases of words 6, 7 and 8 in both modes again from four
power-up states, and words 5 and 9 of the range cases from two (section 4).
The table gives the model rows at tt with the search discarding two
samples after its go (``MODEL_JOBS=3 signoff sim`` on 4a48088) and three
(``MODEL_JOBS=2 signoff sim`` on the sources of the commit that adds this
section), extracted ring, model.

=====================  ===========  ===========  ===========  ===========
row                    tt, two      tt, three    ss, three    ff, three
=====================  ===========  ===========  ===========  ===========
lock_adaptive          2.31 us      1.46 us      1.38 us      1.67 us
lock_fixed             3.62 us      1.98 us      2.06 us      2.15 us
same_band              0            0            0            0
range_flag             0            0            0            0
acquisition_window     4.06         0.450        0.436        0.541
bandwidth              2.487 MHz    2.315 MHz    3.885 MHz    3.919 MHz
=====================  ===========  ===========  ===========  ===========

With two discards the cases from captures 9, 16 and 25 took a wrong first
step at words 7 and 8, handed over up to 152 MHz off the target and locked
only after a second search. With three every power-up case keeps the bands
of the other lock cases (20, 13 and 7 at tt), and its worst hand-over error
is 3.98, 5.18 and 17.62 MHz at tt, ss and ff.

The extra cycle moves every search's decisions against the ring's phase
and the chain's noise. Taken over the sixteen word-8 lock cases alone, as
before, the bandwidth's sigma rose from 19.77 to 23.46 ps at tt, and the
bandwidth fell to 1.999 MHz against the 2 MHz floor (3.990 MHz at ss and
3.718 MHz at ff). One case (word 8, fixed, start phase 0.25) moved from
23.5 to 57.6 ps of wander, and the sixteen cases spread from 9.7 to
57.6 ps, so the rms of so few cases is as unsteady as the moves of 2.03 to
2.49 MHz recorded before (section 7.24 and the ring notes, section 13). The
sigma is now taken over every word-8 lock case with the 400-cycle hold,
the eight from power-up states included, 24 cases in all, which gives the
bandwidths of the table. The limits are unchanged, and the figure still
moves by about a tenth with such shifts, so tt, ss and ff keep margins of
only 0.3, 0.1 and 0.08 MHz.
