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
cycles after a band change (five after a DAC code change, for the regulator),
so a step that runs to the coarse cap takes 18 cycles. The fine loop takes the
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
     - 4 large errors in a row
   * - error (rail)
     - integrator at a rail and unwrapped phase at its clamp in the same
       direction for 16 cycles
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

4 Verification
--------------

``tb/logic.sh`` builds both testbenches with Icarus into ``build/logic/`` and
prints ``failures`` and ``reset_unknowns``. The loop bench runs the
real-number model with its provisional ring shape (the formula in the ring
model), because it has no corners. Ring speed is varied through the model's
scale and shift. The cases and their expected outcomes are listed by the bench
itself, one line each.
