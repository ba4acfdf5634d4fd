.. ------------------------------------------------------------------------------
.. logic.rst    design notes and failures of the control logic
.. ------------------------------------------------------------------------------

Control logic notes
===================

1 Design
--------

``laneclock_ctrl`` runs from the reference and contains the register block,
the start-up sequencer, the band search, the TDC decoder, the PI filter, the
modulator and the lock detector. The analog enables are flops of their own,
so a change of sequencer state never glitches them.

The search reads the counter through one sampling flop and discards two
samples after a band change, five after a DAC code change (for the
regulator) and three after its go, so a step that runs to the coarse cap
takes 18 cycles and the first step 19. The counter is enabled by the search
itself, half a nanosecond after the go edge, and its first capture after that
edge can be stale (section 3.8). The fine loop takes the
samplers on the falling edge and re-registers them, unwraps the phase, updates
the filter and then the modulator. A sample therefore reaches the DAC pins
four reference cycles after its edge, and the loop model must carry that delay.

2 Lock, loss and error
----------------------

The table gives the rules of the lock detector. A small error is within ±3
(units of T/16), and a large one is ±7 or more or an ambiguous step.

.. list-table::
   :header-rows: 1
   :widths: 20 50

   * - Event
     - Rule
   * - lock
     - 16 small errors in a row and 16 cycles off the DAC rails, once after
       each hand-over from the search
   * - tracking gear
     - 32 small errors in a row
   * - loss before lock
     - integrator more than TRAVEL codes from the hand-over code
   * - loss after lock
     - 4 large errors in a row, except errors pinned against the rail of an
       end band, which leave the decision to the end-band slip rule
   * - error (rail)
     - integrator at a rail and unwrapped phase at its clamp in the same
       direction for 16 cycles
   * - error (end-band slip)
     - on band 31 with the integrator below code 1, or on band 0 at code 510
       or above, a net slip of one cycle (8 steps of T/8) the way the rail
       cannot correct, summed while the code stays there
   * - error (range)
     - a decided count (\|e\| ≥ 2) at the DAC end code of an end band shows
       the word beyond it
   * - error (time-out)
     - 1000 cycles (10 µs) without lock since enable, the last restart or the
       last loss of lock

3 Failures found on the model
-----------------------------

The points below were seen with the loop bench (``tb/logic_tb.sv``) and
fixed, or are limits of the design.

3.1 Early gear change
~~~~~~~~~~~~~~~~~~~~~

With the tracking gear taken after 8 small errors, a transient passing through
zero switched the gear while the ring was still 1 to 2 MHz off. The weak
tracking integrator could not pull that in, the phase walked to its clamp and
lock came 2 µs late or was lost after a few cycles. The gear now changes after
32 small errors, after lock is declared.

3.2 Lock near a DAC end
~~~~~~~~~~~~~~~~~~~~~~~

With the word 0.3 MHz inside a range end, the acquisition limit cycle touches
the rail for about 10 cycles in 25. When every railed cycle restarted the
lock count, lock was never declared, and a loss after 16 railed cycles dropped
a good lock. Lock now needs 16 cycles off the rails, a railed code alone does
not drop lock, and the rail error also requires the phase to slip.

3.3 Hand-over outside the acquisition window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A ring that is 60 to 70 MHz off at hand-over aliases in the TDC and can be
pulled to the neighbouring multiple of the reference. With TRAVEL set to 511
(no limit) the bench cases with the ring 70 MHz fast, 70 MHz slow and
60 MHz slow all locked at the wrong multiple. With 48 codes each one ended in
a new search and a lock at the word. TRAVEL must exceed the largest
legitimate move (the search error of 24 MHz over the DAC gain) and stay below
the move to a false lock (about 37 MHz over the DAC gain). The reset value
assumes about 0.6 MHz a code and must be set from the fitted gain.

3.4 Ring an exact multiple off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A ring that steps by exactly one reference multiple after the search shows
no phase slip, and with the counter off no part of the logic can see it. A
bench case with the ring stepped 100 MHz at hand-over locks at the wrong
multiple, so the bench does not contain it. The search, which measures the
real ring, and the acquisition window carry this case. A ring that drifts by
100 MHz passes through large errors and is caught.

3.5 Restart in the search's last cycle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A write that restarts the search in the same cycle as the search ends would
have let the sequencer enter the fine loop on the stale result. The sequencer
ignores the search outputs in the cycle after it issues a start.

3.6 Slow slip at an end band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A word 0.5 to 1 MHz outside the range slips by only 0.005 to 0.01 cycle a
reference cycle at the DAC rail. The phase stays inside the small-error
window long enough for lock to be declared, and the slip then reaches four
large errors, which drop lock and start a new search. The search returns to
the same end band and hands over inside its window, lock is declared again,
and the time-out, which only counts while unlocked, never expires. The end-band
slip rule of section 2 now raises the flag after one cycle of net slip, and
large errors pinned against that rail no longer drop lock. The rule applies
only on band 0 and band 31, because on any other band a new search can still
find a better band.

The bench cases ``bottom_end_drift_out`` and ``top_end_drift_out`` lock on an
end band 1 MHz inside the range and let the ring drift 1.5 MHz outwards at
0.3 MHz a microsecond. With the RTL before this rule the top case lost lock
four times, searched five times and raised no flag in the 10 µs after the
drift started, and the bottom case raised it only after a second search
(bench run on a scratch copy with the rule removed). With the rule both raise the rail flag
about 6 µs after the drift starts, with one search. The ``_drift_in`` cases,
which stop 0.5 MHz inside the range, hold lock without a flag.

3.7 Reset gains for the plan's DAC gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The filter gains, TRAVEL and PRESET reset to the rule of the model bench at
0.65 MHz a code. A first choice (KP_TRK 24, KI_TRK 16, half the former
integral gain) failed ``lock_w8_slow_ring``. There the ring runs at 0.8 of
the model's speed, so the DAC gain near 800 MHz is about 0.48 MHz a code; the
gear changed with a residual frequency error that the weak tracking
integrator could not pull in, and lock was lost twice. KP_TRK 28 and KI_TRK 20
passed every case but left the model's tracking bandwidth at 0.45 MHz with
the plan's chain noise (the model notes give the scan), so the reset values
are now KP_TRK 74 and KI_TRK 28, with which every case passes as well.

3.8 Stale first count after the counter's enable
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The counter has no reset, and while cnt_en is low every flop holds,
the synchroniser included. cnt_en rises 0.5 ns after the go edge, when the
reference is already high. A synchroniser that holds a high from power-up,
or from the rising edge at which the last search ended, sees no rising
reference at that edge, so no capture follows it. With two discarded samples
the search's first difference then took the stale capture register as its
base and could read any value modulo 32. In the counter bench's power-up
run at tt (band 16, search code, extracted ring, a copy of the sources of
d193589 with two discards) the flops read 16 and then 8, a step of 24 where
the ring gave 6 or 7 edges. The later differences were right,
because the counter runs on between steps. The old counter model cleared
both registers while disabled, so it got the first difference right by
construction, and the counter bench enabled the counter before its first
reference edge, so neither saw the fault.

The counter model now holds its registers and its synchroniser level
through a disable, and the model and loop benches run cases from power-up
states with a high synchroniser and stale captures. Before the fix, on the
sources of 4a48088, 11 of the 36 such cases of the loop bench failed (Icarus,
provisional ring), every one adaptive, with a wrong first step, a second
search and lock after 2.11 to 2.98 µs. The model bench at tt (``signoff
sim``, extracted ring, model) gave lock_adaptive 2.31 µs and a hand-over
152 MHz off the target (window_ratio 4.06).

The search now discards three samples after its go (SETTLE_START), so its
first difference is that of the captures after the next two rising edges,
which follow a full low half of the reference with the counter enabled. No
count that the search judges depends on the counter's held state, and the
first step of every search takes one cycle more. With the fix every one of
the 64 cases of the loop bench passes (clean-clone runs of e6cdc7d and
5c6808d).

4 Verification
--------------

``tb/logic.sh`` builds both testbenches with Icarus into ``build/logic/`` and
prints ``failures`` and ``reset_unknowns``. The RTL is compiled first,
because the testbenches import its ``address_map`` package. The loop bench runs the
real-number model with its provisional ring shape (the formula in the ring
model), because it has no corners. Ring speed is varied through the model's
scale and shift. The cases and their expected outcomes are listed by the bench
itself, one line each.
