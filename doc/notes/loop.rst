.. ------------------------------------------------------------------------------
.. loop.rst    notes and failures of the transistor loop bench
.. ------------------------------------------------------------------------------

Transistor loop notes
=====================

1 Design
--------

The loop bench is the second bench of the model script. After the model
part has fitted the model at the corner, ``loop.run.transistor_part(corner,
params, log)`` runs the corner's whole transistor deck, with
``laneclock_ctrl`` compiled by Verilator and co-simulated through d_cosim, and
compares it with the model. The bench makes its own fit, narrowed to the
bands around the word and without the regulator's ``.noise`` run, because
benches share no results. ``python3 -m loop.run`` runs the same bench.

The bench uses the two-run form of the specification, because the one-run
form does not fit its time (section 2). Every figure names its run.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Run
     - Circuit
     - Purpose
   * - ring load
     - transistors: bias, DAC, regulator, ring and its loaded buffers
     - 40 ns and then 30 ns at the preset band and fitted code, for the
       ring's mean supply current near the regulator's running point
   * - regulator point
     - transistors: bias, DAC and regulator, the ring's mean current as load
     - operating point, for the regulator's start levels
   * - alignment
     - transistors, logic held at a code
     - up to four runs. The first (30 ns) starts from the start levels at
       the fitted code and takes one sampler decision. Each later run
       continues from the end of the one before with the held code moved
       (30 ns, or 40 ns after a move of more than two codes). Each gives the
       ring frequency over its last 8 ns and every node at its end.
   * - lock
     - transistors, logic co-simulated
     - continued from the kept alignment run, ten reference cycles in lock
       with the filter gains of lock, for the count, the phase error and
       the direction of the filter's moves
   * - step
     - transistors, logic co-simulated
     - continued from the same run, six cycles in lock, then the reference
       edge late by 1/8 of a ring cycle and 16 cycles of response
   * - settling
     - model
     - 600 reference cycles from the preset codes with a phase error of
       half a cycle, the last 64 of them judged as the hold
   * - free model run
     - model
     - 600 cycles with the step run's registers and no step, searched for
       the state of the transistor step run at its step (section 6)
   * - model step
     - model
     - the same step on the edge of the free model run found there, with the
       same registers as the transistor step run

The preset band is the one the search keeps for word 8 (nearest 800 MHz at
the search code on the fitted table). The preset code starts where the fitted
ring is nearest 800 MHz and is then moved on the settled ring, as described
below. The model runs start from the fitted preset code. The filter gains and the other registers that scale
with the DAC gain come from ``model.run.settings`` at the fitted DAC gain, so
both loops run the same filter. The step runs hold the acquisition gains in
both gears, because the tracking gear's response to a phase step outlasts any
transistor run that fits the bench's time.

The ring load runs and the first alignment run start as the start-up
sequence leaves the ring: the bench holds the ring's start input high
through 1 kohm at the operating point and releases it 0.2 ns into the run,
as the tuning sweep does. The regulator's shunt capacitor (31 pF through the
gate resistor) settles over microseconds, so a deck that starts from the
operating point with the ring held finds vreg still moving long after the
ring runs. The regulator nodes (vreg, the pass gate, the shunt's midpoint
and the cascode bias) are therefore set by ``.ic`` to the operating point
that the running ring's mean supply current gives. A first ring load run
starts as the tuning sweep does, and its load, scaled with the square of
vreg, is drawn from vreg in an operating point of the bias, DAC and
regulator alone. A second ring load run starts from these levels, and its
load sets the start levels of the first alignment run. The behavioural load
appears only in the operating points that set these start levels, and no
judged run contains it.

Each alignment run writes every node at its last point to an ngspice raw
file, and the next deck starts from these voltages by ``.ic`` on every
circuit node except those held by a voltage source. A deck continued in this
way finds the ring and the regulator where the run before left them, with
the ring's start input low. The first alignment run holds the fitted code.
When the ring then lies more than half a code from 800 MHz, the next run
moves the held code, by the fitted DAC gain the first time and by the gain
seen over the move before after that. The search ends within half a code,
or when two adjacent codes lie on either side of 800 MHz, at the nearer one.
That code becomes the preset, and the lock and step runs continue from the
end of its alignment run.

The co-simulated top (``loop/cosim.sv``) writes the registers over the bus
and enables the controller on a 10 GHz bench clock while the analog blocks
hold the preset. During this boot the samplers' word is replaced by a dither
of errors -1 and +1, which brings the controller into lock and the tracking
gear. The boot clock is a triangle of 64 cycles, and the controller is
released after 54. The reference clocks the controller from the first
reference edge on, and the outputs follow it from that edge. One Verilator
library serves both co-simulated runs. It holds the lock run's and the step
run's register writes, and a constant deck input picks the set at the boot.
The boot takes the first 6.7 ns of the lock and step runs, and the
releasing edge comes no earlier than 7 ns. It is placed where the ring's
phase, carried on at the period of the alignment run's last 8 ns, reaches
the samplers' turn from -1 to +1 that the first alignment run's decision
found. The logic starts at the preset code, which the analog blocks held
through the alignment runs, so the DAC does not move at the release
(section 6.3).

The logic keeps cnt_en low in every run of the whole deck, so the counter is
clock-gated and holds its word. The deck therefore carries it as the loads
of its inputs: on clk0 the matched dummy of its clock input that the other
phases carry, and on the reference clock the gate pair of its first
synchroniser stage. The count word is tied low through 1 kohm, because the
logic reads it only during the search. A co-simulated run fails when the
logic's trace shows cnt_en high.

The model runs leave out the model's noise estimates, because the transistor
runs that they stand for or are compared with carry no device noise.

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

2 Run cost
----------

A timed run of the whole deck at ff, 100 ns of transient from the preset with
the controller co-simulated, took 115 s of CPU for 7611 time points, which is
19.2 CPU minutes a simulated microsecond. The tt runs of this bench took 16.4
to 22.0. Settling from a phase error (about 300 ns on the first loop), a hold
of 32 cycles and a phase step with its response would need about 0.9 us, so
17 CPU minutes for the transistors alone, against half of the bench's 22
minutes with the model part included. The bench therefore uses the two-run
form.

The lock and step runs set the cost of the transistor part. The table
compares the runs at tt in three states of the bench: cc27629, 1fcc091,
whose decks all started at the ring's running point, and c7cc2e2, which keeps
the held-ring start and two of the changes. Each comes from ``signoff sim``
of the bench (schematic, ``MODEL_JOBS=2``, machine shared with other runs).
Each entry gives the simulated time, the time points and the CPU time of the
transient where ngspice printed it.

.. list-table::
   :header-rows: 1
   :widths: 19 27 27 27

   * - Run
     - cc27629
     - 1fcc091
     - c7cc2e2
   * - ring load runs
     - 40, 30 and 30 ns
     - 16, 8 and 8 ns
     - 40, 30 and 30 ns
   * - alignment
     - 35 ns, 2977 points, 60 s
     - 12 ns, 691 points, 10 s
     - 35 ns, 1980 points, 39 s
   * - logic builds
     - three
     - one
     - one
   * - lock run
     - 141 ns, 9150 points, 199 s
     - 129 ns, 7333 points, 137 s
     - 141 ns, 8080 points, 174 s
   * - step run
     - 211 ns, 13122 points, 285 s
     - 199 ns, 11334 points, 200 s
     - 211 ns, 12045 points, 245 s
   * - transistor part
     - 11.5 CPU minutes, 7.7 minutes of wall time
     - 6.5 CPU minutes, 4.3 minutes of wall time
     - 9.5 CPU minutes, 6.3 minutes of wall time
   * - fit
     - 12.8 CPU minutes, 457 s of wall time
     - 10.7 CPU minutes, 369 s of wall time
     - 8.6 CPU minutes, 272 s of wall time

The boot clock's square pulses put a breakpoint at every corner, after which
ngspice cuts its step tenfold, and the boot held 183 time points a
nanosecond against 46 after it. A triangle clock of 64 cycles holds 45. One
library for both co-simulated runs saves two builds of about 18 s each, or
one when the alignment leaves the code where it was. Both changes leave the
ring's state at the releasing edge as it was.

In 1fcc091 every whole deck started at the ring's running point. The
regulator nodes were set by ``.ic`` to the operating point with the ring's
mean current, the bias and DAC nodes were guided by ``.nodeset``, and the
ring and buffer nodes were set by ``.ic`` to their voltages at the end of the
last ring load run (``benches.running``), with the start input low
throughout. The first reference edge came at 8 ns instead of 20 ns, and the
alignment run measured the ring over its last 11 of 12 ns, about nine cycles
whose edges are interpolated within 1 ps, so within 0.1 MHz (0.2 code). The
ring load runs gave their frequency over about six cycles, within 0.2 MHz.
That run also had device bypass on (section 5). Without bypass the same
transistor part took 8.3 CPU minutes (eda09a9 at tt on the fit of the run of
1fcc091, kept in a scratch file). The running start moved the transistors'
state at the step, and the agreement row was missed at tt and could not be
computed at ss (section 6), so the held-ring start was kept.

A lock run of 32 reference cycles would take 34 cycles of transient, 220 ns
more than today's. At the lock run's 1.23 s of CPU a nanosecond in the run of
c7cc2e2, that adds about 4.5 CPU minutes, which puts the transistor part near
14 CPU minutes a corner. The fit's own CPU moved from 12.8 to 8.6 minutes
between these runs with no change to it, which shows how far the machine's
load moves a CPU figure.

The whole model part does not fit either. ``signoff sim`` of the bench at ss,
with ``python3 -m loop.run`` running ``model.run.model_part`` ahead of the
transistor part on commit 1458b62, was stopped at its 22 minutes: the fit took
13 minutes (79 sweep points over two processes, the regulator step and
``.noise``) and the model's DR1 sweep had done 821 of its 984 cases a process
when the time ran out, with the machine loaded by other runs. Run alone, the
bench therefore runs the model's fit (``model.run.prepare``) and none of the
model bench's case sets, whose figures the transistor part does not use.

On the redesigned blocks, with device bypass off and the regulator's start
levels, the transistor runs cost more. In the tt run of ``signoff sim``
(configuration with the loop bench at 30 minutes, commit c72f069) the lock
run took 249 s of CPU for 121 ns (9109 time points, 34.4 CPU minutes a
simulated microsecond) and the step run 358 s for 191 ns (31.2). The
transistor part took 9.6 minutes of wall time, of which the five ring load
runs and their operating points took 2 minutes and the alignment run 1.5.
The fit took about 13 minutes, and the whole bench 23.1 minutes of wall time
and 40.8 CPU minutes, beyond its 22 minutes. The bench needs ``minutes =
30`` on the loaded machine, and it does not run within half of its time at
any corner because the fit alone takes more than half.

For a while the bench took the model bench's fit from a store of fits
under ``build``, which spent no time on the fit where the model bench had
run. Benches share no results, so the store was taken out again and the
bench fits the bands around the word itself. The step and lock runs run side
by side, so at most two ngspice processes run at once.

The tt run of ``signoff sim`` on be7472f, taking the stored fit of the
model bench run of 8581f5f (``MODEL_JOBS=2``, machine shared with other runs
at a load average of 5 to 7), took 8.2 minutes of wall time and 12.7 CPU
minutes. The table gives its parts.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Part
     - wall
     - CPU
   * - fit, taken from the store
     - 0 s
     - 0 s
   * - five ring load runs and their operating points
     - 94 s
     - not printed
   * - alignment run, step run's logic compiled beside it
     - 73 s
     - not printed
   * - step run, 191 ns (13072 time points)
     - 320 s
     - 312 s
   * - lock run's logic and lock run, 121 ns (9062 time points), beside it
     - 18 s and 233 s
     - 227 s for the run

An earlier run with the same transistor part (the tree of 69bcf9f with this
compile order, stored fit of the model bench run of 69bcf9f) took 10.5
minutes and 14.8 CPU minutes on a heavier load, with 220 s for the ring load
runs, 383 s of CPU for the step run and 273 s for the lock run.

At ss no model bench had run, and the run of f63be7a fitted the whole model
itself and stored it: 763 s and 24.3 CPU minutes for the fit, 8.5 minutes
for the transistor part, 21.2 minutes of wall time and 36.5 CPU minutes in
all.

The step run sets the time. On the sign-off run's load of 2 to 4 times the
8 to 10.5 minutes become 16 to 42, against the 11 that half of the bench's 22
minutes allows, so that goal is not met. Shortening the 20 ns ahead of the
releasing edge in every run to 12 ns (the boot ends at 8.3 ns) would take
about 4 % from the step run and a quarter from the alignment run. The runs
of section 2.1 continue from the alignment run's end instead.

**The bracketed preset move saved no run.** The settled ring's DAC gain lies
10 to 30 % below the fitted one, so one attempt ran the first preset move as
two ring load runs side by side, at the fitted move and at 1.3 times it, and
took each later move from the two runs nearest 800 MHz. In the tt run of
8581f5f (stored fit of the model bench run of 8581f5f) they gave 793.74 MHz
at code 352 and 808.81 MHz at code 380, and the next move went to code 364
(798.42 MHz) and then 368 (800.38 MHz), the code that the single runs had
reached in as many rounds.
The DAC's steps make the gain vary from 0.39 to 0.54 MHz a code over these
codes, and a parabola through codes 260, 352 and 380 also points at 364. The
attempt cost one more ring load run and was not kept. That run took 8.7
minutes of wall time and 13.2 CPU minutes (six ring load runs in five rounds
96 s, alignment run 83 s, step run 339 s).

2.1 Runs continued from the alignment run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lock and step runs now continue from every node at the end of the kept
alignment run (section 1). They no longer spend 20 ns on the ring's start
and the regulator's first swing, the logic's boot takes their first 7 ns,
and each run ends 5 ns after the last reference edge whose codes it reads.
The operating point of a continued deck converges without gmin stepping.
The second ring load run and the alignment run of the earlier bench became
up to four alignment runs, the step run holds six cycles ahead of the step
instead of three (section 6.3), and every co-simulated deck carries the
0 V probe of the ring's supply current.

A continued deck follows the run that it continues. A scratch alignment
deck at tt (extracted ring, band 8, code 289) ran 24 ns and wrote its raw
file, and a second deck continued it for 12 ns. Its clk0 edges lay within
1.3 ps of those of one 36 ns run of the same deck, and vreg ended equal
within 0.01 mV.

The loop's figures are counts, decoded errors, codes and settling in
reference cycles, so they need each ring edge to a small part of the
samplers' bin of 1/16 cycle (78 ps at 800 MHz). The decks keep 50 steps a
ring cycle as the largest step. The same 36 ns deck at 25 steps a cycle took
2330 time points against 1981, with clk0 edges within 1.3 ps, because the
truncation error near the ring's edges sets the step and the larger bound
only adds rejected steps. Saving every node for the raw file added 0.5 s of
CPU to a 30 ns alignment run of 59 s.

Each whole deck pays about 18 s of CPU on this machine's load before its
first time point, mostly for parsing and for expanding the kit's model
subcircuit at each of about 900 transistors (an alignment deck took 59.4 s
of CPU in all and 41.7 s in its transient). The
lock and step runs cost 1.2 to 1.6 s of CPU a simulated nanosecond. The
table compares ``signoff sim`` of the bench at tt before and after (extracted
ring, ``MODEL_JOBS=2``, machine shared with other runs at a load average of
8). The CPU is the bench's own line, fit included.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Part
     - 3460a53
     - 5d5e112
   * - fit
     - 7.3 CPU minutes, 252 s
     - 5.9 CPU minutes, 215 s
   * - ring load runs and operating points
     - two runs, 40 and 30 ns
     - two runs, 40 and 30 ns
   * - alignment
     - one run, 35 ns
     - three runs, 30, 40 and 30 ns, at codes 289, 293 and 294
   * - lock run
     - 141 ns, 7963 points, 162 s
     - 124 ns, 7042 points, 189 s
   * - step run
     - 211 ns, 11930 points, 264 s
     - 224 ns, 12631 points, 359 s
   * - transistor part
     - 8.9 CPU minutes, 6.2 minutes of wall time
     - 12.4 CPU minutes, 9.7 minutes of wall time
   * - bench
     - 16.2 CPU minutes
     - 18.4 CPU minutes
   * - figures
     - locked 1, peak error 1, wander 54.4 ps, lock_ns 500, agreement 23.0 %
     - locked 1, peak error 1, wander 22.0 ps, lock_ns 500, agreement 13.3 %

The step run of 5d5e112 took 26.7 CPU minutes a simulated microsecond
against 23.0 before and 21.6 in a scratch run of the same deck an hour
earlier, so about a fifth of its CPU is the machine's load. The bench's
goal of 4 CPU minutes for the transistor part is not met. The lock run (ten
cycles and the logic's two cycles of latency) and the step run (six cycles
and 16 of response) hold 320 ns of whole-deck transient after the boot,
which alone comes to about 6.5 CPU minutes at 1.2 s a nanosecond. The code
search adds two whole decks at tt. The wall time of the bench, 13 minutes
on this load, is over the 11 minutes that half of its 22 allows, and the
step run alone takes about 6 of them.

The next table gives the bench at every corner before and after. The
clean-clone run of 48201cb ran every bench at once under ``.ci/run``, and the
other runs are ``signoff sim`` of the bench alone on the shared machine
(extracted ring). Figures are locked, peak error, wander (ps), lock_ns and
agreement_pct, and the CPU is the bench's own line.

======  ========================  =========  ===================================
corner  run                       bench CPU  figures
======  ========================  =========  ===================================
tt      48201cb, clean clone      17.3 min   1, 1, 54.4, 500, 23.0 %
tt      3460a53, alone            16.2 min   1, 1, 54.4, 500, 23.0 %
tt      5d5e112, alone            18.4 min   1, 1, 22.0, 500, 13.3 %
ss      48201cb, clean clone      14.8 min   1, 1, 79.5, 580, 24.8 %
ss      5d5e112, alone            13.6 min   1, 1, 8.1, 580, 11.7 %
ff      48201cb, clean clone      25.4 min   1, 1, 5.6, 500, 56.0 %
ff      5d5e112, alone            22.8 min   1, 1, 22.4, 500, 16.4 %
======  ========================  =========  ===================================

2.2 Newton iterations and the held counter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The counter held by the loads of its inputs, measured below, was taken
back after these runs. The specification's closed loop holds every analog
block as transistors, and the counter is one of them even while the logic
keeps it disabled, so the lock and step decks carry the whole counter
again and pay the 25 % of their CPU that the table below gives.

Alone on 8b55228 (``MODEL_JOBS=2 signoff sim signoff/laneclock.toml loop
--corner tt``, extracted ring) the bench took 10.2 CPU minutes and 7.1
minutes of wall time. Its lock run took 149 s of CPU for 7107 time points
and 30608 Newton iterations, and its step run 254 s for 12833 points and
55041 iterations, which is 4.3 iterations a point and 43 % more points than
the 25 ps bound gives. Scratch copies of the whole deck, cut to 30 ns of
transient and run with ngspice's full statistics, show where the work goes.
The next table gives the lock deck of that run with one change each.

=====================  =========  ===========  ==========  =========  =========  ===============
deck                   transient  points       iterations  load time  expansion  clk0 edges
                       CPU        (rejected)                                     against as run
=====================  =========  ===========  ==========  =========  =========  ===============
as run                 32.9 s     1726 (291)   7687        25.6 s     18.0 s     --
itl4 = 40              29.6 s     1726 (291)   7687        22.9 s                0.0 ps
abstol = 1e-10         37.3 s     1732 (296)   7691        28.7 s                0.8 ps
vntol = 1e-5           30.3 s     1728 (295)   7607        23.4 s                1.3 ps
bypass = 1             20.6 s     1710 (287)   7651        14.4 s                13.7 ps
=====================  =========  ===========  ==========  =========  =========  ===============

The clk0 column is the largest shift of a rising clk0 edge over the 22 ns
after the release. The first two rows hold the same numerics, so their
CPU differs only by the machine's load.
A larger iteration limit changes no point, so the rejected points are
rejected for their truncation error near the ring's edges and not for
failed convergence. The 235 accepted points above the bound follow the
shorter steps after each of those rejections and after the breakpoints of
the reference and of the bridges' edges. Neither tolerance changes the
iteration count, which is the Newton work across the ring's edges at the
25 ps bound. Device bypass cuts the load time by 44 %, but it moves vreg by
0.53 mV and clk0 by 13.7 ps, a sixth of a sampler bin, so it stays off.

The CPU of each point is the devices' load. The alignment deck, with the
logic held and no co-simulation, gives the share of each block. The next
table gives it whole and without the samplers or the counter (scratch
copies, 30 ns, tt).

==================  =========  ==========  =========  =========
alignment deck      transient  iterations  load time  expansion
                    CPU
==================  =========  ==========  =========  =========
whole               26.8 s     7023        19.9 s     14.1 s
without samplers    17.1 s     7288        12.3 s     7.6 s
without counter     19.9 s     7011        14.8 s     8.3 s
==================  =========  ==========  =========  =========

The eight samplers take 38 % of the load time and the counter 26 %, and the
co-simulated deck adds 18 % a Newton iteration for the bridges and the
logic's input pins. The kit wraps every transistor in a subcircuit that
holds 48 model bins, so each whole deck spends 14 to 18 s in subcircuit
expansion before its first point, and that time grows faster than the
device count. The alignment deck's operating point falls to dynamic gmin
stepping and takes 2300 to 3100 Newton iterations with or without the
samplers and the counter.

The counter was tried as the loads of its inputs alone (commit 05421f6).
The lock and step decks of the run of 05421f6 at tt were run once more
with the whole counter, from the same alignment run and library. The next
table compares both.

======  =======  =========  ===========  ==========
run     counter  transient  time points  iterations
                 CPU
======  =======  =========  ===========  ==========
lock    whole    134.1 s    7086         30585
lock    held     106.0 s    7085         30539
step    whole    247.5 s    12800        54874
step    held     190.5 s    12785        54865
======  =======  =========  ===========  ==========

Counts, decoded errors, codes, lock flags and filter levels are the same in
every cycle of both runs. The ring's phase at the reference edges moves by
at most 0.0004 cycle in the lock run and 0.0009 cycle (1.1 ps) in the step
run, the size of the shifts that the tolerances above give, and three
printed phases of the step run move by 0.001. The transistors' step
settles after 12.86 against 12.87 cycles with the same excursion of 7.00
codes, and the lock run's wander is 8.49 against 8.45 ps.

The next table gives the bench before and after at each corner. The tt
runs are ``MODEL_JOBS=2 signoff sim`` of the bench alone (extracted ring),
and the ss and ff runs before come from the clean-clone run of 1137184
under ``.ci/run``. Figures are locked, peak error, wander (ps), lock_ns
and agreement_pct.

======  ====================  ==========  ====  ===  ========  ========  =======================
corner  run                   bench       fit   aln  lock run  step run  figures
                              CPU, wall   CPU
======  ====================  ==========  ====  ===  ========  ========  =======================
tt      8b55228, alone        10.2, 7.1   2.2   1    149 s     254 s     1, 1, 6.6, 580, 14.3 %
tt      05421f6, alone        9.4, 6.8    2.7   2    106 s     190 s     1, 1, 8.5, 500, 16.2 %
ss      1137184, clean clone  9.5, 7.4    2.4   1    115 s     208 s     1, 1, 5.3, 510, 2.9 %
ss      05421f6, alone        7.3, 5.2    1.9   2    76 s      146 s     1, 1, 5.2, 510, 3.8 %
ff      1137184, clean clone  14.2, 10.4  3.9   2    175 s     274 s     1, 1, 45.8, 500, 24.4 %
ff      05421f6, alone        14.1, 9.8   3.8   2    159 s     284 s     1, 1, 47.2, 500, 25.0 %
======  ====================  ==========  ====  ===  ========  ========  =======================

The bench's CPU and wall time and the fit's CPU are in minutes, and "aln"
counts the alignment runs. The lock and step runs give their transient's
CPU.

Every figure stays on its side of its limit at every corner: locked 1 and
a peak error of 1, and agreement_pct met at tt and ss and missed at ff, as
before. The runs after the change did not start from the same alignment
as those before. At tt the narrow fit put the preset at code 266 on the
fitted table instead of 265 (803.6 against 803.7 MHz at the search code),
because the sweep's running starts depend on the order in which its chains
finish, and two alignment runs then kept code 265 at 799.84 MHz against
800.01 MHz. At ss the first alignment run read 800.26 MHz at code 249
against 800.20 MHz before, 0.57 code above 800 MHz, so a second run tried
code 248 and the search kept 249. At ff both alignment runs took the codes
of before. The wander, lock_ns and agreement_pct moved with these starts.

At ff the releasing edge puts the ring's phase on the samplers' turn, and
the lock run's decisions lie within about a picosecond of it. The lock and
step decks of the ff run of 05421f6 were therefore also run with the whole
counter from the same alignment run. The counts, the lock flags and the
peak error of 1 stayed, but the sixth decision of both runs read +1 held
and -1 with the whole counter, after which the records part. The lock
run's wander read 97.9 ps with the whole counter against 47.4 ps held, and
the step's first return 2.36 against 4.13 cycles. Any change of a
picosecond decides such an edge, as the tolerances above would, so the ff
records measure where the release lands on the turn more than the
circuit. The held counter does not move the agreement row by design, and
at ff that row follows the decision at the turn.

The transient's CPU moves with the machine's load by as much as 1.8 times
between runs of one deck. The ff lock deck took 90.0 and 158.9 s of CPU
held and 145.7 and 166.5 s with the whole counter in runs at different
times, and the tt lock deck, run held and whole side by side, took 67.3
and 120.1 s. At tt the transistor part fell from 8.0 to 6.7 CPU minutes
with a second alignment run in it, and the bench from 10.2 to 9.4
minutes, with a fit that took 0.5 minute more. At ss the bench took 7.3
minutes alone. At ff it took 14.1 minutes, in a run whose held lock deck
took 158.9 s of CPU against 90.0 s on a lighter load.

The bench still misses its 8 CPU minutes alone at tt. Its narrow fit takes
1.9 to 3.8 CPU minutes, mostly in the sweep's chains and their running
starts. The lock and step runs take about 5 minutes at tt, set by the
Newton work across the ring's edges and the load of the samplers,
regulator, DAC and bias. Each whole deck also spends 14 to 18 s on the
kit's subcircuit expansion. At ff the bench took 9.8 minutes of wall time
alone, against the 11 that half of its 22 allow under CI's load.

2.3 Operating points without gmin stepping
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first alignment deck of each corner starts cold. The logic is held at
the preset, the ring is held by its start input, the reference is low, the
counter is disabled, and only the regulator's four nodes carry an initial
condition. Its operating point fell to dynamic gmin stepping at tt and ss
and to true gmin stepping at ff. The later alignment decks and the lock and
step decks start from every node of the run before and converge directly,
in 6 and 15 Newton iterations.

The cold deck now carries node sets, which place the first Newton iterate
and leave the solution to the solver. They come from two sources:

* the bias and DAC levels (nbias, pbias, vrefhi, vreflo and vdac) that the
  regulator's operating point at the same code already prints, and
* the held logic state (``benches.phases.held_levels``): the DAC's bit
  inverters at the inverse of the code, the enable logic of the bias and
  regulator with their enable switches on and the bias timer run out, the
  clock buffers of the held ring (clk4 to clk6 high), the reference buffer
  with its input low, the samplers' precharged nodes, and the counter with
  both internal clocks low and every flop holding a one.

The samplers' output latches get no node set. With set and reset off, each
is symmetric, and both the old and the new operating point leave it at its
balanced point (0.88 V at tt), which the alignment run's one decision
overwrites.

The nodes were found on scratch copies of the cold alignment decks, cut to
50 ps of transient, with groups of nodes set from a converged operating
point (tt deck of 60f644a at code 266, ss and ff decks of the clean-clone
run of 1137184 at codes 249 and 276). The findings were these.

* At tt and ss the five bias and DAC levels alone take the operating point
  to direct Newton convergence, but the counter then settles to another
  word. Each TSPC output and its keeper form a latch that holds either
  level, so the held counter has many solutions, and its word must be set.
* The nine DAC bit inverters alone, which decided the DAC bench at ff
  (regulator notes, section 25), left the tt deck on gmin stepping.
* At ff the counter's stage nodes, the regulator's enable-switch nodes
  (xldo.tsw and xldo.cssw), the reference buffer and the clock buffers are
  needed as well. Leaving out any one group put the operating point back on
  gmin stepping (1964 to 2510 iterations).

The next table gives the operating point of each cold deck before and after,
and the largest node difference between the two solutions.

======  ============================  ===========================  =========================
corner  before                        after                        largest difference
======  ============================  ===========================  =========================
tt      420, dynamic gmin stepping    37                           1.2 mV (xcount.b0_b)
ss      1013, dynamic gmin stepping   27                           0.26 mV (xcount.b1_b)
ff      1713, true gmin stepping      34                           counter word, see below
======  ============================  ===========================  =========================

Iterations are Newton iterations of the operating point (total less
transient iterations, from ``rusage``), and the after column is also what
the bench runs below printed. The nodes that differ at tt and ss lie between
two devices that are off, whose level the residual conductance of gmin
stepping sets. An earlier tt deck (1137184, code 265) took 2307 iterations
before.

At ff the gmin-stepped solution is not a held state. It left the count
register's bit 0, the three synchroniser stages and the capture register's
bits 0 to 2 between levels (0.70 and 0.90 V on each latch), with cnt3 and
cnt4 low, and the alignment transient resolved them to the word 0, which the
lock and step decks inherited. The counter now holds 31 in every deck.
Every node outside the counter moved by under 15 uV. The count is read only
by the band search, which these runs do not use, and cnt_en keeps the
counter's clock gate closed, so clk0 sees the same load with either word.

The next table gives the bench before and after. The tt runs are
``MODEL_JOBS=2 signoff sim signoff/laneclock.toml loop --corner C`` of the
bench alone (extracted ring, machine shared with other runs), and the ss
and ff runs before come from the clean-clone run of 1137184 under
``.ci/run``. Figures are locked, peak error, wander (ps), lock_ns and
agreement_pct.

======  ====================  ==========  ====  ========  ========  ======================
corner  run                   bench       fit   lock run  step run  figures
                              CPU, wall   CPU
======  ====================  ==========  ====  ========  ========  ======================
tt      60f644a, alone        14.2, 9.8   3.3   173 s     303 s     1, 1, 8.1, 500, 16.2 %
tt      b824607, alone        12.2, 8.3   2.8   151 s     274 s     1, 1, 8.6, 500, 13.3 %
ss      1137184, clean clone  9.5, 7.4    2.4   115 s     208 s     1, 1, 5.3, 510, 2.9 %
ss      b824607, alone        10.8, 7.0   2.9   145 s     230 s     1, 1, 4.5, 510, 2.9 %
ff      1137184, clean clone  14.2, 10.4  3.9   175 s     274 s     1, 1, 45.8, 500, 24.4 %
ff      b824607, alone        15.2, 10.6  3.7   183 s     350 s     1, 1, 48.4, 500, 23.7 %
======  ====================  ==========  ====  ========  ========  ======================

The bench's CPU and wall time and the fit's CPU are in minutes, and the lock
and step runs give their transient's CPU. Each corner ran the same codes and
alignment runs as before, and the alignment runs read the same frequency,
load and sampler decision within 0.02 MHz and 0.001 mA.

At tt and ss the counts, decoded errors and codes of both transistor runs
are the same in every cycle. At tt four printed phases of the step run
moved by 0.001 cycle, and at ss, against the run of 1137184, twelve moved by
up to 0.002 cycle. The wander moved by 0.5 and 0.8 ps. At tt the
model's matched states moved with those phases (lead -0.044 to -0.047
against -0.044 to -0.046 cycle), and the model's mean code excursion moved
from 5.87 to 6.07 codes against the transistors' 7.00, which took
agreement_pct from 16.2 to 13.3 %. At ff the counts, decoded errors and
codes are again the same, with the counter holding 31 in place of 0, six
printed phases moved by 0.001 cycle, and the wander moved from 45.8 to
48.4 ps. agreement_pct moved from 24.4 to 23.7 % and is still missed at ff,
as before.

The operating point costs little against the transient. The cold decks
above, cut to 50 ps and run two at a time, took 6.8, 9.9 and 13.5 s of CPU
at tt, ss and ff before and 4.3, 5.7 and 5.0 s after, so each corner saves
2 to 9 s. The lock and step runs set the bench's CPU, and their CPU moves
with the machine's load (the ss lock run took 115 and 145 s for about 5740
time points, and the ff step run 274 and 350 s for about 16230), which
covers every CPU change in the table.

The same held levels were tried on the other decks of the bench. The
regulator's operating point (bias, DAC and regulator) and the first ring
load deck at tt still fell to true gmin stepping with the DAC inverters,
the enable logic and the held ring set (2274 and 2291 iterations, 1.6 and
3.6 s of CPU for the whole deck), because they also need the bias levels
that they are there to find.

3 Figures
---------

The bench prints the figures below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Figure
     - Meaning and run
   * - locked
     - 1 when the settling run (model) holds the lock flag over its last 64
       cycles with every decoded error within +-1 (T/16) and 8 ring cycles
       in every reference cycle, the lock run (transistors) does the same over
       its ten cycles with its counts taken from the ring edges and every
       move of the filter level within 1/16 code of the PI filter's answer
       to the decoded errors, and the step run
       (transistors) counts 8 in every cycle and corrects the step, its DAC
       code falling and the ring's lead coming back to within half the step
   * - peak_error
     - largest absolute decoded error over the settling run's hold (model)
       and the lock run (transistors), in T/16
   * - wander_ps
     - peak-to-peak of the ring's phase against the reference over the lock
       run's ten cycles, from the clk0 and reference pad edges (transistors)
   * - lock_ns
     - settling run (model), from enable to the last rise of the lock flag
   * - agreement_pct
     - model step run against the transistor step run, the worse of the
       relative differences in settling time (the phase back within 1/16
       cycle of its place before the step, for the rest of the 16 cycles)
       and in the DAC code's largest departure over the 12 cycles after the
       step's first answer from its mean over the three cycles before that
       answer, against the transistors
   * - cpu_minutes
     - CPU time of the transistor part, or of both parts when run alone

4 Results
---------

The table gives the bench's figures and CPU before and after the changes of
section 2, from ``signoff sim`` of the bench (schematic, ``MODEL_JOBS=2``,
machine shared with other runs). The CPU is the bench's own line, fit
included. lock_ns comes from the model, every other figure from the
transistors or from both.

=========  =======  =========  ======  ==========  ========  =======  =========
corner     commit   CPU (min)  locked  peak error  wander    lock_ns  agreement
=========  =======  =========  ======  ==========  ========  =======  =========
tt         cc27629  24.3       1       1           31.4 ps   500      18.2 %
tt         1fcc091  17.2       1       1           20.6 ps   500      69.2 %
tt         c7cc2e2  18.1       1       1           31.4 ps   500      9.1 %
ss         c7cc2e2  16.2       1       1           68.2 ps   500      16.5 %
=========  =======  =========  ======  ==========  ========  =======  =========

The agreement moved from 18.2 to 9.1 % at tt on c7cc2e2. The triangle boot
clock changes the time steps while the held ring starts, and the
transistors reached the step 0.011 cycle lower against the samplers' turn,
with the same decoded errors, codes and lock run. The model's step then
landed on edge 310 instead of 433, and its code excursion fell from 4.33 to
4.00 codes against the transistors' 3.67. This lies inside the spread of
8.6 to 27.3 % over the eight best-matched edges at tt (section 6). The
clean-clone run of 4fe6025 gave 16.7 % at ss and 10.0 % at ff, with locked 1
and a peak error of 1 at both. The ff run of c7cc2e2 was not made.

The bench runs on commit d5b246a, with the comparison of section 6, are given
in that section.

The loop bench in the clean-clone run of 4148a77 (schematic, ``.ci/run``
with eight benches at once on 8 cores) took the model bench's stored fit at
every corner, on the settled tuning sweep and the wider bank (ring notes,
section 5), with KP_TRK 68 scaled by the fitted DAC gain. Its figures are
given in the following table.

=========  ======  ==========  ==========  =========  ===========  ==========
corner     locked  peak error  wander      lock_ns    agreement    wall
=========  ======  ==========  ==========  =========  ===========  ==========
tt         1       1           80.8 ps     500        157.1 %      11.3 min
ss         1       1           165.0 ps    500        112.8 %      9.8 min
ff         1       1           33.4 ps     620        137.5 %      12.3 min
=========  ======  ==========  ==========  =========  ===========  ==========

The alignment run found the transistor ring within 2 MHz of the fitted table
at the preset (798.4 MHz at code 256 against 800.0 MHz fitted at code 261 at
tt, 798.3 MHz at code 287 against 799.8 MHz at 292 at ss, and 799.9 MHz
against 800.0 MHz at code 277 at ff), where the earlier sweep left 55 to
60 MHz. The agreement is still missed, so the offset of the table was not its
main cause. The wander at ss (165 ps) is about an eighth of the ring's
period, while every decoded error stays within one T/16.

The runs below are the earlier ones.

The table lists the figures of the loop bench on the redesigned blocks, from
``signoff sim`` of the bench on the schematic netlists with wire-load
estimates, word 8, in a configuration that gives the loop bench 30 minutes.
The tt run used commit c72f069, whose lock check (section 5) read 0 from a
correct filter, and the ss run commit 3a1a3eb. Wall and CPU minutes are those
of the whole bench, fit included. The ff run on commit 3a1a3eb had not finished
at the time of writing.

.. list-table::
   :header-rows: 1
   :widths: 8 8 10 10 9 12 10 9 24

   * - Corner
     - locked
     - peak_error
     - wander_ps
     - lock_ns
     - agreement_pct
     - cpu_minutes
     - wall
     - Commit
   * - tt
     - 0
     - 1
     - 45.3
     - 620
     - 112.0
     - 40.81
     - 23.1
     - c72f069
   * - ss
     - 1
     - 1
     - 29.9
     - 600
     - 100.0
     - 32.06
     - 18.0
     - 3a1a3eb

The table below gives the transistor runs behind these figures. The preset
code is the fitted one and then the one that the ring load runs settled on.

.. list-table::
   :header-rows: 1
   :widths: 8 20 18 54

   * - Corner
     - Preset
     - Settled ring
     - Lock and step runs (transistors)
   * - tt
     - band 10, code 284 (799.8 MHz, 0.574 MHz a code fitted), moved to 397
     - 744.4 MHz at code 284, 800.3 MHz at code 397, alignment 800.17 MHz
     - lock run: 8 edges and error +1 in all ten cycles, code 395 to 397,
       vreg 1.4405 V. Step run: 8 edges in every cycle, first return within
       1/16 cycle after 2.57 cycles and 7.33 codes of excursion (model: 5.45
       cycles and 6.00 codes)
   * - ss
     - band 3, code 259 (800.0 MHz, 0.432 MHz a code fitted), moved to 409
     - 740.8 MHz at code 259, 800.1 MHz at code 409, alignment 800.17 MHz
     - lock run: 8 edges and error -1 in all ten cycles, code 408 to 410,
       vreg 1.4672 V. Step run: 8 edges in every cycle, first return after
       13.22 cycles and 2.67 codes of excursion (model: 4.72 cycles and 5.33
       codes)

The agreement of 20 % is missed at both corners, the transistor loop
returning faster than the model at tt and slower at ss. The tt step run
carried the kick of the boot's last sample (section 5) one cycle ahead of
the step. The ss run, without it, is the first attempt, at 100 %. Two causes
remain in the records. The fitted table comes from the tuning sweep's
window, 12 to 23 ns after the start, while the regulator still settles, and
lies 55 to 60 MHz above the settled ring at the fitted code. Its DAC gain is
therefore not the settled ring's (0.39 to 0.51 MHz a code at tt and 0.39 to
0.40 at ss between the ring load runs, against 0.574 and 0.432 fitted), and
the model runs from the fitted code while the transistors run from the
settled one. The regulator's slow shunt path also answers a code change over
hundreds of nanoseconds, which the model's second-order fit of the first
60 ns after a step does not hold.

With the whole fit of the model bench in place of the narrow one, the tt run
of be7472f (the 22-minute configuration, section 2) presets band 9
instead of 10, at code 260 (799.9 MHz and 0.593 MHz a code fitted), moved to
368 on the settled ring (745.6 MHz at code 260, 800.4 MHz at 368, alignment
800.21 MHz). It gave locked 1, peak_error 1, wander_ps 44.5, lock_ns 610 and
agreement_pct 300.0 (schematic; model for lock_ns). The lock run counted 8
ring edges in each of its ten cycles with errors of +1 and -1 and the code
between 367 and 368. In the step run the phase came back within 1/16 cycle
for good after 7.33 cycles with a code excursion of 1.67 codes, against 10.41
cycles and 6.67 codes in the model, whose phase still drifted by 0.009 cycle
a cycle ahead of the step. The runs of 8581f5f, which differs only in the
preset moves above, and of the tree of 69bcf9f printed the same figures.
The agreement was not examined further in this work.

The ss run of f63be7a, with the whole fit made by the loop bench itself,
presets band 3 at code 264 (800.0 MHz and 0.436 MHz a code fitted), moved to
409 on the settled ring (742.3 MHz at code 264, 799.7 MHz at 409, alignment
799.62 MHz, code moved by +1 from the releasing edge). It gave locked 1,
peak_error 1, wander_ps 61.8, lock_ns 590 and agreement_pct 21.1 (schematic;
model for lock_ns). The lock run counted 8 ring edges in each of its ten
cycles with every error at +1 and the code between 409 and 411. In the step
run neither record stayed within 1/16 cycle for good, and the first returns
came after 4.79 cycles (model) and 5.28 cycles (transistors) with code
excursions of 5.00 and 6.33 codes.

Before the redesigned chain and ring were merged, the figures were those
below. Every figure comes from ``transistor_part`` with the model fitted to
five or six bands around the chosen one (bands 6 to 11 at tt, 5 to 9 at ss,
9 to 13 at ff), and was computed from the run's records with the comparison
and model runs of the commit in the last column. No CPU figure was printed
for those runs, so the table gives the CPU time of the two transistor runs.
The runs of each figure are those of section 3.

.. list-table::
   :header-rows: 1
   :widths: 10 9 11 11 10 13 12 24

   * - Corner
     - locked
     - peak_error
     - wander_ps
     - lock_ns
     - agreement_pct
     - transistor CPU
     - Commits
   * - tt
     - 1
     - 1
     - 83.0
     - 2280
     - 17.3
     - 173 s and 252 s
     - runs b30c575, figures bcf3353
   * - ss
     - 1
     - 1
     - 98.8
     - 2330
     - 28.3
     - 139 s and 184 s
     - runs bc85f15, figures c00a022
   * - ff
     - 1
     - 1
     - 178.2
     - 1360
     - 52.3
     - 230 s and 312 s
     - runs and figures c00a022

The table below gives the transistor runs behind these figures.

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 14 52

   * - Corner
     - Preset
     - Start code
     - Ring, alignment
     - Lock and step runs (transistors)
   * - tt
     - band 8, code 266
     - 269
     - 795.8 MHz
     - lock run: errors +1 in all ten cycles, 8 edges in every cycle, code
       269 throughout. Step run: 8 edges in every cycle, the code falls from
       268.7 to 266 and the phase error first returns within 1/16 cycle after 6.47
       cycles, then overshoots to -0.2 cycle by the end (model: 5.35 cycles
       and the same 2.67 codes of excursion)
   * - ss
     - band 7, code 265
     - 270
     - 795.0 MHz
     - lock run: errors between -1 and +1 in all ten cycles, 8 edges in
       every cycle, code 270 throughout. Step run: 8 edges in every cycle,
       the code falls from 269.7 to 265, and the phase error first returns within
       1/16 cycle after 12.43 cycles (model: 8.91 cycles and 3.67 codes of
       excursion against 4.67)
   * - ff
     - band 13, code 272
     - 273
     - 798.7 MHz
     - lock run: errors -1 in four cycles, then +1, 8 edges in every cycle,
       code 273 throughout. Step run: 8 edges in every cycle, the code
       rises to 274 for three cycles after the step before falling to 271,
       and the phase error first returns within 1/16 cycle after 10.51 cycles
       (model: 5.02 cycles and 2.67 codes of excursion against 2.00)

At no corner do the model and the transistors stay within 1/16 cycle for
good within 16 cycles of the step, because with the acquisition gains both
overshoot past the band. The settling times compared are therefore the first
returns. The specification's 20 % agreement is met at tt only. Two causes are seen in
the records. The transistor loop overshoots further (-0.23 cycle against
-0.12 for the model at the end of the tt record), which is the regulator's
lag that the model's second-order fit underrates. The transistor step run
also has only three cycles in lock ahead of the step, and the code
correction from the alignment run takes effect from the releasing edge, so
at ss the ring was still 6.5 MHz slow when the step came and at ff the
integrator was still rising after four errors of -1. A longer run ahead of
the step costs about 10 ns of transient a cycle at each corner.

5 Failures and fixes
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

**Twice the time points.** ngspice cuts trtol to 1 when XSPICE devices are
present. The deck sets ``xtrtol`` back to 7, which halved the time points of
the whole deck at the same maximum step. KLU and device bypass saved a
further 8 %.

**A net named error failed the run.** The runner treats a log line that begins
with "error" as a failure, and the operating-point listing printed the net of
the error flag. The net is named ``fault`` in the deck.

**The window reference sagged under the modulator's dither.** Every DAC bit
that is set charges its leg node from vrefhi, and the vrefhi buffer sourced
only its fixed load current, so dithering across a carry pulled vrefhi down
by up to 105 mV (255/256) and moved vdac by tens of codes against the sign of
the step. A vrefhi output stage at four times its width and current holds the
mean level, but each step across the 255/256 carry still kicks vrefhi and
vreflo by 30 to 70 mV inside the cycle (the carry glitch of the regulator
notes).

**Lock judged on the flag alone.** The first loop's ``locked`` checked the
lock flag and the count of ring edges only, and read 1 at tt, ss and ff
while the ring's phase wandered 549 to 679 ps peak-to-peak over the last 30
cycles and the decoded error swung between -5 and +5 (T/16). ``locked`` now
also needs every decoded error within +-1 over the hold, and the bench prints
the peak error and the wander.

**Counts of 9 and 7 in lock.** Ring edges that sat just before some
reference edges and just after others put the count windows' boundary on the
ring edges. The windows are placed half a ring period from the mean offset
taken on the circle (``waves.window_shift``).

**Wider outputs lost their top bits.** With the filter level and the decoded
error added, the co-simulated top's output vector grew to 40 bits, and every
bit above 31 read 0. The vector is kept at 32 bits, with the low ten bits of
the filter level (modulo 64 codes) as the only probe, and the errors are
decoded from the sampler bits as the logic decodes them.

**The released outputs never matched the preset.** The outputs were passed to
the analog blocks in the first cycle in which they equalled the preset, but a
controller booted into lock drives its lock flag high. The preset now holds
the lock flag high, and the outputs pass at the releasing edge.

**A short alignment run misjudged the ring.** The first alignment run stopped
1.5 ns after the releasing edge and measured 803.1 MHz over its last 10 ns at
tt, band 8, code 266, so the code was moved by -2. vreg was still settling
from its initial condition and fell a further 3 mV over the next 4 ns, and the
ring ran at 794 MHz in lock. The phase error ran from +1 to -7 (T/16) in ten
cycles (740.6 ps of wander). The alignment run now lasts 45 ns and measures
the frequency over its last 12 ns (795.5 MHz at code 266).

**The start phase was off by two sixteenths.** Aiming the clk0 rising edge at
the samplers' clock crossing, with the phase carried forward from the ring
edges of the first 4 ns at the settled frequency, gave +3 (T/16) in every cycle
of the tt lock run (80.5 ps of wander). The turn from -1 to +1 is now placed
from a sampler decision in the alignment run itself, and the lock and step
runs start from the alignment run's own voltages, so the ring's phase at the
releasing edge is read from that run rather than carried forward.

**The fitted preset was far off on the redesigned ring.** After the merge of
the redesigned chain and ring, the tt fit (bands 8 to 12) put 800 MHz at band
10, code 277, at 0.570 MHz a code. The alignment run at that code ran the ring
at 754.4 MHz after 45 ns, 80 codes from the target, with vreg still falling
from 1.428 V at 10 ns to 1.4045 V at 45 ns, and the bench stopped because the
correction exceeded its limit of 16 codes. The correction limit is now 160
codes, and a correction of more than 8 codes starts a second alignment run
from the corrected code. That run, at code 357, ran the ring at 906.9 MHz,
so the ring moved 1.9 MHz a code in the loop deck against the fit's 0.570.
The tuning sweep of the same fit has vreg at 1.431 V and 1.488 V at band 10,
codes 256 and 384, while the loop deck's vreg was 1.406 V at code 277 and
still falling 35 ns after the start. The loop deck starts from an initial
condition on vreg and on the ring nodes, and the tuning deck from its
operating point with the start input. Two scratch runs of the alignment deck
at code 277 showed that the regulator does not come to the tuning sweep's
level from these initial conditions. With vreg set to 1.44 V, vreg fell to
1.05 V within 60 ns and the ring stopped. With the initial condition on vreg
left out (ring nodes still set), vreg settled at 1.493 V and the ring at
866 MHz after 25 ns, 53 mV above the sweep's level at this code. The two
failures below were the cause.

**Device bypass took the operating point to a dead bias.** With
``bypass=1`` in the loop deck, dynamic gmin stepping failed and true gmin
stepping converged to a state with pbias at 0.27 V, vrefhi and vreflo at
0.12 V and vdac at 0.11 V (operating point of the alignment deck at tt, band
10, code 277, schematic). The bias recovered in the transient and vdac rose
to 1.05 V within 25 ns, 80 mV above the 0.971 V of a correct operating
point, because the references' 8 Mohm filters kept the levels of the wrong
operating point. vreg followed at 1.50 V, which is the 53 mV excess above.
With vreg set to 1.44 V, vreg fell while vdac was still near 0.1 V and the
ring stopped. Without bypass (KLU kept) the operating point is the tuning
deck's. Bypass stays off in every loop deck.

**Device bypass shifted the ring.** With the decks started at the running
point and the bias and DAC nodes guided by ``.nodeset`` (section 2), bypass
gave the same operating point and took 20 to 23 % from the transient of the
tt alignment deck (two runs side by side, schematic, commit 1fcc091). It
moved the clk0 edges by up to 2.1 ps over 12 ns, 0.02 % of the ring's
frequency. The lock run of the same start state showed a wander of 20.6 ps
with bypass and 35.0 ps without it, with the same decoded errors and codes,
and the step run's phase moved by up to 0.005 cycle (transistor part of
eda09a9 at tt on the fit of the run of 1fcc091, kept in a scratch file). The
wander is to be judged on the transistors alone, so bypass stays off.

**The regulator settles over microseconds from the held ring.** The tuning
deck at tt, band 10, code 277, run for 100 ns as a scratch run (schematic),
had the ring at 810.5 MHz at 12 ns, 795.5 MHz at 20 ns, 773.7 MHz at 30 ns and
742.5 MHz at 99 ns, with vreg falling from 1.448 V to 1.3965 V. The pass gate
reached 0.945 V within 12 ns while the shunt's midpoint crept from 0.864 V to
0.941 V over the 100 ns. A deck that starts as the tuning deck does therefore
sees the ring fall by about 1 MHz a nanosecond at the releasing edge, and the
fitted table, taken 12 to 23 ns after the start, lies above the settled ring.
The regulator nodes now start from the operating point with the running
ring's load (section 1). From those levels the alignment deck at the same
point ran the ring at 739.1 MHz over 30 to 45 ns and within 0.6 MHz of that
from 12 ns on, with vreg at 1.3940 V against 1.3938 V from the operating
point. The ring load runs gave 740.8 MHz at code 277 and moved the preset to
code 397 (800.5 MHz, 0.50 MHz a code against the fit's 0.57). A lock run
from there (scratch, schematic, fitted gain 0.57 MHz a code for the
registers) counted 8 ring cycles in each of its ten cycles with every
decoded error at +1, the code between 395 and 397 and 47.3 ps of wander.

**The direction check misread the proportional path.** The lock run's check
wanted every filter move against the sign of the error that caused it. A PI
filter moves by -(kp (e[j] - e[j-1]) / 256 + ki e[j] / 4096) codes, so a move
after a change of error follows the change, not the error. In the tt run on
commit c72f069 the first judged move was +1.31 codes for an error of +1,
which is four tracking steps of kp (0.328 code each) from a previous error of
+5, and ``locked`` read 0 with every decoded error at +1 and 8 ring cycles
in each of the ten cycles. Each move is now compared with the filter's
answer to its error and the one before, within the level's resolution of
1/16 code, and only moves whose two errors were both decoded are judged.
The levels and errors of that run's lock and step records pass the new
check, and fail it with the errors' sign reversed.

**The decoder sampled the samplers before their first decision.** The
previous error of +5 came from the co-simulated top. Its clock moves from
the boot clock to the reference at the release, and the falling edge of that
switch clocks the decoder, which then took the samplers' word from the
operating point. In the step run at tt (commit c72f069, acquisition gains)
this put a kick of -6.5 codes into the level one cycle before the step. The
top now feeds the boot dither to the decoder until the first reference edge.

6 Agreement with the model
--------------------------

**What set the figure.** The clean-clone run of 4148a77 gave agreement_pct
157.1, 112.8 and 137.5 at tt, ss and ff. The table splits each figure into
its two parts, recomputed from that run's transistor records and model runs
with the comparison of that commit (the ss figure comes out at 112.5).

=========  ======================  ==========  =====================  ==========
corner     first return (cycles)   difference  excursion (codes)      difference
=========  ======================  ==========  =====================  ==========
tt         5.40 and 7.96           32.2 %      6.00 and 2.33          157.1 %
ss         4.88 and 2.30           112.5 %     5.67 and 2.67          112.5 %
ff         9.15 and 9.99           8.4 %       6.33 and 2.67          137.5 %
=========  ======================  ==========  =====================  ==========

Model first, transistors second in each column. The code excursion set the
figure at tt and ff, and both parts were equal at ss.

**The comparison did not measure both records the same way.** Three causes
were found in the records.

1. The modulator's code answers the error sampled at an edge four cycles
   later in the transistor record, which is read 5 ns after each edge, and
   five cycles later in the model's trace, which is printed at the edge.
   The transistor's mean before the step was taken over the three codes
   that still answered the boot's dither of errors -1 and +1, which moves
   the code by twice the proportional gain (3.2 codes at KP_ACQ 408). At
   tt these codes were 257, 259 and 257, and the largest departure (2.33
   codes) was the rise to 260 that answered the errors ahead of the step,
   not the step's own fall.
2. The step is one sampler bin (1/8 ring cycle), so the filter's answer
   depends on where the phase lies in its bin when the step comes. The
   model stepped at cycle 400 of its run, wherever its limit cycle then
   stood. At tt its phase lay 0.05 cycle above the samplers' turn and went
   to error +3 on the step, while the transistors' lay 0.05 cycle below it
   and went to error +1.
3. The transistor step run is three cycles past its release, with the
   integrator one to two codes below lock (its phase fell by 0.015 cycle
   a cycle with error -1 at tt), while the model had settled into its limit
   cycle. The start code was corrected by +2 codes at tt and ss, from the
   gain between two ring load runs (0.87 and 0.75 MHz a code), where the
   fitted gain (0.564 and 0.437) gives +3 and +4.

**The regulator's slow path is not seen on a code step.** A scratch deck at
tt (schematic, band 7, bias, DAC, regulator and ring with its buffers,
regulator nodes started from the running point) stepped the code from 256
to 260 at 60 ns. The ring ran at 798.04 MHz before the step, 800.31 MHz 40 ns
after it and 800.23 MHz from 60 to 390 ns after it, a gain of 0.55 MHz a code
with no creep. In the step deck's record (band 16, code 272 to 304, model
bench fit of 4148a77) vreg lies within 0.15 mV (about 1 % of the step) of
its level at 70 ns from 40 ns after the step at every corner, and at ss it
still rises by 0.14 mV over the last 30 ns. A second, slow pole-zero pair in
the regulator model would have little to fit, and it was not made.

**The changes.** The excursion is now taken on the code record moved earlier
by its latency (four cycles for the transistors, five for the model), over
the 12 cycles after the step's first answer against the mean of the three
before it. The model's step lands on the edge of a free model run whose state
is nearest the transistors' at their step. The samplers' turn in the
transistor record is placed from its decoded errors, because each error bounds
the phase to one bin, and the bins' overlap over the run's 20 edges is 0.012
to 0.019 cycle wide. A candidate edge has the model's lock flag high and the
transistors' decoded errors over the edges ahead of the step (the earliest
are dropped when no edge shows them all). Its distance is the sum of the
differences of the last phase against the turn and of the two phase changes
ahead of the step. The phase changes carry the ring's offset from lock.
Matched on the phase alone, the same records gave 101.1, 83.6 and 70.0 %.

The table lists the attempts. Attempts 1 to 3 recompute the figure from the
transistor records of the clean-clone run of 4148a77, with the model runs
and comparison of commit d5b246a (schematic, model). Attempt 4 is the bench
run below.

====  =====================================================  =======  =======  =======
no.   change                                                 tt       ss       ff
====  =====================================================  =======  =======  =======
0     none (clean-clone run of 4148a77)                      157.1 %  112.8 %  137.5 %
1     code excursion after the logic's latency               32.2 %   112.5 %  60.0 %
2     1, and the model's step on the matched state           21.6 %   13.9 %   10.0 %
3     2, and the model ring's gain at the preset set to      24.6 %   33.3 %   10.0 %
      the gain between the ring load runs
4     2, and the start code corrected by the fitted gain     19.5 %   16.7 %   10.0 %
====  =====================================================  =======  =======  =======

Attempt 3 was not kept. It put 0.87 and 0.75 MHz a code into the model's
table over 16 codes either side of the preset at tt and ss (the ff runs made
no move). After attempt 2, settling set the tt figure (9.68 against 7.96
cycles) and the excursion stood at 18 % (4.33 against 3.67 codes).

**Bench runs.** The model bench and then the loop bench were run with
``signoff sim`` at each corner on commit d5b246a (schematic, ``MODEL_JOBS=2``,
the loop bench taking the model bench's stored fit). The table gives the loop
bench's figures, with the model first in the settling and excursion columns.

=========  ======  ==========  ========  =======  =========  ==============  ===========  ==========
corner     locked  peak error  wander    lock_ns  agreement  settling        excursion    matched
=========  ======  ==========  ========  =======  =========  ==============  ===========  ==========
tt         1       1           32.7 ps   500      19.5 %     10.25 / 12.74   4.33 / 3.67  edge 115
ss         1       1           78.6 ps   500      16.7 %     5.95 / 6.44     2.33 / 2.00  edge 430
ff         1       1           33.4 ps   620      10.0 %     10.16 / 9.98    3.67 / 3.33  edge 227
=========  ======  ==========  ========  =======  =========  ==============  ===========  ==========

Both records settled for good at every corner, so no first return was
compared. The start code moved by +3 at tt and +4 at ss from the releasing
edge (+2 in the run of 4148a77), and the lock runs' wander fell from 80.8 and
165.0 ps to 32.7 and 78.6 ps. At ff the preset needed no move, so its
transistor runs repeat those of 4148a77. The transistor part took 7.1, 6.8 and
9.9 minutes of wall time and the bench 11.1, 10.5 and 15.8 CPU minutes. The
model bench's rows at these runs are those of the clean-clone run of
4148a77. At tt, ss and ff lock_adaptive was 1.42, 1.49 and 1.66 us,
lock_fixed 2.06, 2.03 and 2.13 us, same_band 0 cases, the acquisition window
0.387, 0.480 and 0.473 and the bandwidth 2.51, 3.97 and 2.82 MHz, all met.
The jitter (21.0, 20.0 and 23.9 ps) and range_flag (32, 11 and 32 cases)
stay unmet as before.

The figure rests on one matched state of a bang-bang loop, and its margin
is small. Over the eight best-matched edges of the tt and ss runs the figure
ranged from 8.6 to 27.3 % at tt and from 16.7 to 50.0 % at ss. The excursion
is two to four codes read in thirds of a code, so one third of a code is 8
to 17 % of it.

**The running start moved the state at the step.** With every deck started
at the running point (1fcc091, section 2), the ring load runs at tt kept the
fitted preset (band 7, code 259, 799.66 MHz on the settled ring), and the
alignment run moved the logic's code by +1, where the held start of cc27629
had moved the preset to 256 and the logic's code by +3. The transistors
reached the step with errors of +1 and their phase 0.009, 0.006 and 0.005
cycle above the samplers' turn, against -1 and -0.014, -0.030 and -0.040 in
cc27629. The nearest model state was edge 60 of the free model run, 11 cycles
after its lock flag rose, where the model's code moved by 1.33 codes against
the transistors' 4.33, and agreement_pct read 69.2 against 18.2. Device
bypass made no difference to it (section 5). At ss (eda09a9) the step came
with the phase 0.054 cycle below the turn, the transistors decoded +1 after
it, and neither record came back within 1/16 cycle in 16 cycles, so the
bench stopped without figures. A scratch run at tt that still judged a
preset move on the first running ring load run reached code 261, moved the
logic's code by -2 and gave 3.8. The figure therefore follows the state in
which the step lands more than the decks themselves, and the held-ring start
of cc27629 was restored (c7cc2e2). The running start can come back once the
comparison no longer rests on one state at the step.


6.1 Mean over matched states on the extracted ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone sign-off run of main (a5b024f, extracted and re-centred ring)
gave agreement_pct 37.3 % at tt, 53.5 % at ss and 70.0 % at ff, each from the
one model state nearest the transistors' at the step. The model's step now
lands on each of up to five matched edges of the free model run, nearest
first, whose last phases lie at least 0.004 cycle apart. The figure compares
the transistors' settling and excursion with the mean of the model's over
those states. The nearest state's own figure is still logged.

The loop bench was run with ``MODEL_JOBS=2 signoff sim signoff/laneclock.toml
loop`` at tt and ss on commit 83cffdc (extracted ring, model). The
transistor records repeat those of the clean-clone run exactly. The table
gives the figures, transistors first in the settling and excursion columns.

======  ======  =========  ========  ===================  ===========  ===========  =========
corner  states  agreement  nearest   settling, cycles     excursion    model range  bench CPU
======  ======  =========  ========  ===================  ===========  ===========  =========
tt      5       23.0 %     37.3 %    10.32 / 12.69        3.67 / 3.87  10.82-14.17  13.9 min
ss      2       24.8 %     53.5 %    7.69 / 9.59          3.67 / 3.33  7.39-11.79   11.8 min
======  ======  =========  ========  ===================  ===========  ===========  =========

The clean-clone run's bench took 17.4 and 14.7 CPU minutes at tt and ss. At
ss only two edges of the free run err as the transistors did (+1, -1, -1)
at distinct phases, because the model's limit cycle repeats its states. The
row stays missed at both corners. Every model state at tt settles later than
the transistors, so the gap is not the choice of state. Ahead of the step at
tt the transistors' phase fell by 0.020 and 0.013 cycle a cycle and the
model's by 0.007 to 0.012 at every matched state. After the step the model's
phase kept rising for five cycles, up to 0.04 cycle above the transistors'
peak, before its code's answer turned it. The transistor step run starts
three cycles past the logic's release, with its integrator one to two codes
below lock (section 6), which is the likely source of the faster drift.
Section 6.2 tests it.

6.2 Six cycles ahead of the step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The transistor step run now holds six cycles in lock ahead of the step
(STEP_BEFORE), so that their integrator comes nearer lock. The loop bench was
run as in section 6.1 on commit 3d0c5d1 (extracted ring, model). The table
gives the figures, transistors first.

======  ======  =========  ========  ===================  ===========  ===========  =========
corner  states  agreement  nearest   settling, cycles     excursion    model range  bench CPU
======  ======  =========  ========  ===================  ===========  ===========  =========
tt      5       51.7 %     16.0 %    13.79 / 14.01        4.00 / 6.07  3.67-8.00    16.4 min
ss      4       17.2 %     14.5 %    11.37 / 12.81        5.33 / 6.25  5.00-9.33    14.2 min
======  ======  =========  ========  ===================  ===========  ===========  =========

At tt two model states did not settle for good within 16 cycles, so first
returns were compared. The ss row is met, and the tt row is missed on the
excursion, whose model mean is raised by one state at 8.00 codes. The settling now agrees within 2 % at tt and 13 % at ss,
so the transistors' faster settling in section 6.1 came from the state of
their integrator at the step. The excursion's spread over the model states
remains wider than the row's limit, and the longer step run costs about 2.5
CPU minutes at each corner.


6.3 Lock and step runs at the held code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the runs of sections 6.1 and 6.2 the analog blocks held the preset code
up to the releasing edge, and the logic started at that code plus the
correction that the alignment run's frequency asked for (+4 codes at tt in
the clean-clone run). The regulator answers such a step over about 40 ns,
so the transistors met the step with the ring still slow and their phase
falling by 0.013 to 0.020 cycle a cycle, while every model state lay in the
model's own limit cycle around lock.

The bench now holds the logic's outputs at a code until the ring lies
within half a code of 800 MHz, in alignment runs that each continue from
the end of the one before, and the logic starts at that code (section 1).
The lock and step runs continue from the end of its alignment run, so the
integrator starts within half a code of lock, with the ring and the
regulator settled there. At tt the alignment runs found 797.79 MHz at code
289, 799.72 MHz at 293 and 800.23 MHz at 294, and the transistors' phase
moved by less than 0.003 cycle a cycle ahead of the step, against 0.013 to
0.020 before.

With three cycles ahead of the step, as before, a scratch run of the
transistor part at tt (the tree of 5d5e112 with STEP_BEFORE at 3, on the
bench's own fit) gave 30.4 %. The excursion agreed at 4.33 codes on both
sides, and the first return did not (7.25 cycles on the transistors against
a model mean of 5.04). The code answers an error four cycles late, so in
the first three cycles after the release the modulator still answered the
boot's dither, and the regulator moved the ring one to two cycles after the
code. The transistors' phase kept rising for three cycles after the step,
while every matched model state had answered its own errors for several
cycles and its phase fell from the first edge after the step. The step now
comes six cycles after the release, so that both records answer errors of
the fine loop when it comes.

The loop bench was run with ``MODEL_JOBS=2 signoff sim signoff/laneclock.toml
loop`` at each corner on commit 5d5e112 (extracted ring, model). The table
gives the figures, transistors first in the settling and excursion columns.
Neither record settled for good within 16 cycles at tt, because both
overshoot past 1/16 cycle, so first returns were compared there.

======  ===========  =========  ========  ===================  ===========  ===========  =========
corner  preset code  agreement  nearest   first return         excursion    model range  bench CPU
======  ===========  =========  ========  ===================  ===========  ===========  =========
tt      294          13.3 %     14.1 %    6.13 / 5.37          4.00 / 4.53  4.33-4.67    18.4 min
ss      299          11.7 %     2.1 %     12.87 / 13.68        9.67 / 8.53  5.00-10.33   13.6 min
ff      267          16.4 %     18.6 %    4.87 / 5.67          3.67 / 3.33  3.00-3.67    22.8 min
======  ===========  =========  ========  ===================  ===========  ===========  =========

Every row is met with five matched states. The alignment runs moved the code
from 289 to 294 at tt and from 293 to 299 at ss, and left 267 at ff, where
the first run found 800.00 MHz. At ss the transistors settled for good after
12.87 cycles and four of the five model states after 12.34 to 14.91 cycles.
The fifth, whose last phase lay 0.057 cycle below the samplers' turn, did not
come back within the record and counts as 16 cycles, so the ss figure is a
lower bound. Without that state the settling and the excursion agree within
3 %. The other figures stay on the same side of their limits as in the
clean-clone run of 48201cb: locked 1 and a peak error of 1 at every corner,
lock_ns 500, 580 and 500 ns, and a wander of 22.0, 8.1 and 22.4 ps against
54.4, 79.5 and 5.6 ps there. The wander fell at tt and ss because the lock
run now starts at the code of lock and no longer slews from a code step.
At ff the code did not move in either run. The releasing edge now put the
phase on the other side of the samplers' turn, so the lock run decoded +1
in all ten cycles (-1 in the clean-clone run), and its wander rose from 5.6
to 22.4 ps.

The search needs its half a code. A scratch run of the transistor part at
tt (the tree of ac91a13 with the search ended within 0.75 code and every
later alignment run at 30 ns, on the bench's own fit) kept code 293 at
799.72 MHz. The transistors' phase then fell by 0.003 to 0.005 cycle a
cycle ahead of the step, and agreement_pct read 26.7 % (first return 3.94
against 4.53 cycles, excursion 3.00 against 3.80 codes), with 8.7 CPU
minutes for the transistor part.

The transistor part took 12.4, 9.0 and 11.0 CPU minutes at tt, ss and ff
(10.0, 8.5 and 11.6 in the clean-clone run, on a heavier load), and 9.7, 6.9
and 7.8 minutes of wall time, so the whole bench took 13.3, 9.6 and 14.3
minutes. The six cycles ahead of the step cost 30 ns of transient in the
step run, and the code search two alignment runs at tt and ss (section 2.1).
