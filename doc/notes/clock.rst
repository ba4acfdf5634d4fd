.. ------------------------------------------------------------------------------
.. clock.rst    design notes and failures of the clock blocks
.. ------------------------------------------------------------------------------

Clock buffer, sampler, reference buffer and counter notes
=========================================================

1 Design
--------

Each ring phase drives one two-stage buffer (clkbuf) into 60 fF of spine. The
input stage switches near 0.75 V on the 1.8 V rail, so it works for a ring
swing anywhere from 1.0 to 1.4 V. Its PMOS is never fully off with the input
at vreg, and it is held at half the NMOS width so that the static current stays
near 40 µA. The input stage carries most of the area because it sets the delay
spread between phases.

Each sampler (saff) is a StrongARM latch with an isolated NOR set-reset latch.
The reference buffer (refbuf) is a two-stage inverter chain that drives the
eight sampler clocks, the counter's reference input and a 100 fF route
estimate.

The counter is a synchronous 5-bit TSPC count of the rising clk edges. The
reference passes two TSPC synchroniser stages clocked by clk, and a one-cycle
strobe gates the inverted clk into the capture register. The count is
captured on the falling clk edge, half a period away from any change of the
count, between 1.5 and 2.5 clk periods after the reference edge. With en low
both internal clocks rest low and every flop holds through its keeper. The
counter has no reset, so its registers and its synchroniser keep what they
held at power-up or at the end of the last search. The first capture after
an enable can therefore be stale, and the search never takes it as the base
of a count (control logic notes, section 3.8).

The table lists the device counts.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Instances
   * - clkbuf
     - 4
     - 8
   * - saff
     - 25
     - 8
   * - refbuf
     - 4
     - 1
   * - counter
     - 241
     - 1

2 Results
---------

The benches were run on the schematics at the three corners of the
specification, by ``signoff sim`` on the sources of commit af4c0a2, before the
vrefhi buffer of the bias cell was strengthened. The README gives the figures
of the clean-clone sign-off run of commit d3e0b73. The sampler bench ran with the same corner settings outside
the configuration, which does not list it yet. Spacing figures are the
worst of the mismatch samples named in the table, not of the full 30.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - counter count_errors
     - 0
     - 0
     - 0
   * - counter capture_min_ns / capture_max_ns
     - 2.35 / 5.33
     - 2.75 / 5.60
     - 2.03 / 4.60
   * - sampler q_settle_max_ns
     - 0.63
     - 0.84
     - 0.49
   * - sampler aperture_ps
     - −42
     - −59
     - −25
   * - spacing error_ps (samples)
     - 7.8 (4)
     - 6.9 (2)
     - 7.6 (2)
   * - power total_mw
     - 7.00
     - 6.96
     - 7.49

No swept offset took longer than 1 ns to settle, so metastable_window_ps is
0 at every corner at the 0.5 ps step of the sweep. The logic takes the
sampler outputs on the falling reference edge, 5 ns after the rising edge.

The buffers were also run alone on the resized ring in scratch decks, with
vreg from an ideal source at the window's search level, the band nearest
800 MHz, and 20 mV peak-to-peak at 20 MHz on the buffer rail only. The edge
shift of clk0 against the same run without the tone, which removes the ring's
own settling, is given in the table. It includes the ring's phase moved by
the buffer's input load as well as the buffer's own delay.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 34

   * - Case
     - vreg (V)
     - band
     - clk0 edge shift, peak-to-peak (ps)
   * - tt, 27 °C, 1.8 V
     - 1.399
     - 7
     - 1.67
   * - ss, 125 °C, 1.71 V
     - 1.482
     - 5
     - 1.75
   * - ff, −40 °C, 1.89 V
     - 1.302
     - 8
     - 1.36
   * - ss, −40 °C, 1.71 V
     - 1.527
     - 5
     - 2.58
   * - ff, 125 °C, 1.71 V
     - 1.260
     - 9
     - 1.30

All cases stay within the 3 ps share of the supply budget, so the two-stage
buffer is kept. In these runs the input stage followed every ring edge for
ring swings of 1.26 to 1.53 V, with a mean delay of 108 to 135 ps. The window
ends (1.18 and 1.60 V) were not run with the buffer outputs checked.

The power testbench was run once more at tt on the resized ring with the
regulator chain of commit c8dfe8d (``signoff sim``, schematic). It picked
band 10 at code 256 (772 MHz) and gave 11.14 mW in all: ring through the
regulator 7.00 mW, DAC and bias 1.68 mW, buffers 2.36 mW, samplers 0.16 mW
and the powered-down counter 0.001 mW.

The spacing testbench ran two mismatch samples at tt on the same sources
(``signoff sim --samples 2``), with 4.52 and 6.24 ps of worst spacing error
at 782 to 783 MHz. The 30-sample run of the row was not made.

3 Failures and fixes
--------------------

**Fingered devices stopped the simulator.** A device with nf above 1 failed
the BSIM4 parameter check (negative mobility) because the kit picks the
model bin from the total width while the model sees the finger width, which
lies outside that bin. Every wide device is now a parallel group of devices
with mult and m set to the same count and each width inside its bin. The kit
uses mult only for the mismatch scaling, so m must be given as well.

**The sampler's decision point moved with its previous state.** With the
NAND latch tied straight to the regenerative nodes, the coarse sweep put the
rising-crossing boundary at −55 ps after a 0 and about 10 ps later after a 1,
because the latch inputs load the two nodes differently in each state. Two
isolation inverters now sit between the StrongARM outputs and a NOR latch,
and both start every decision from the same state.

**A near-tie stalled for almost 1 ns.** The inputs are full-swing phases, so
one input device is off soon after the crossing and that side of the latch
has no path to the tail. A near-tie then hung with one node near 0.9 V, sent a
runt pulse into the latch and settled 0.97 ns after the reference edge at
tt. A small always-on bleeder beside each input device, a stronger
regenerative pair and isolation inverters that switch near 0.6 V brought the
worst settling in the 0.5 ps sweep to 0.60 ns at tt.

**Buffer mismatch alone used the spacing budget.** A Monte Carlo of 24
buffers with the first stage at 4 µm of NMOS gave 1.6 ps of delay sigma,
2.3 ps for a pair. Doubling the output stage made it worse, because it loads
the first stage. Doubling the first stage gave 0.7 to 0.9 ps over two seeds,
for 10 fF more load on each ring node.

**The first counter bench sampled only one ring phase at some bands.** A
reference spacing of 10 ns plus an eighth of the ring period left the
reference phase almost still at band 16 (688 MHz at tt), because 10 ns was
nearly a whole number of ring periods there. The spacing is now a whole
number of measured ring periods plus an eighth, so the eight captures fall at
eight evenly spread phases at every band.

**The counter bench ended before the last count moved.** In the clean-clone
run of 685014c the bench stopped at ss with "count did not change after the
edge" at band 31. Its reads were all correct, but the run ended 5.5 ns after
the last reference edge, and at ss, band 31 the count first moves up to
5.9 ns after the edge (one ring period of 2.4 ns on top of the capture
delay). The run now holds a whole reference period after the last edge, and
the bench at ss then gives 0 count errors with captures from 2.65 to 5.90 ns
(schematic, run of 283b8a9 at ss).

4 Sampler bench run time
------------------------

The sampler bench runs three decks (coarse, bracket and fine passes of 29,
14 and 96 ns), and each sweep point is simulated once. The decks now use
KLU, which leaves every figure unchanged. The fine pass holds the whole
0.5 ps sweep in one deck already, and its points follow each other at
1.5 ring periods because each decision must start from the state that the
last one left. The table gives the bench's CPU and figures on the
schematic, each from one run of the bench alone (the machine carried other
simulations, with a load average of 7 to 11 on 8 cores).

======  ==========  =======  ================  ===============  ===========  ==========
Corner  Commit      CPU (s)  q_settle_max_ns   q_settle_min_ns  aperture_ps  decisions
======  ==========  =======  ================  ===============  ===========  ==========
tt      cc27629     84.3     0.693             0.390            -42.38       0
tt      bb5e6db     69.3     0.693             0.390            -42.38       0
ss      bb5e6db     54.0     0.792             0.523            -59.38       0
ff      bb5e6db     64.8     0.498             0.294            -25.10       0
======  ==========  =======  ================  ===============  ===========  ==========

The metastable window is 0 ps in every run. The bench stays above its aim
of 1 minute of CPU a corner at tt. The next lever is one ngspice process for
the three passes, which would save two loads of the models (about 3 s each).

5 Counter bench run time
------------------------

The counter bench counts at bands 1, 16 and 31 with the DAC at the search
code. Band 1 gets the running start of three load runs (16, 10 and 10 ns)
and three regulator operating points. A band step barely moves the ring's
load (Regulator, DAC and reference notes, section 18), so bands 16 and 31
skip the load run from the held ring. Each takes the second and third load
runs of a running start, the first of them from band 1's running point with
the band's own word, at 50 steps a period of the band's bound. Every band's
counted run then starts from the levels and ring nodes of its own last load
run, as before.

The logic's flops no longer sit in the counted runs. There the count bits
carry only the flops' D inputs (X5 and X21 of sky130_fd_sc_hd__dfxtp_1, two
on each bit), and one further run (``reads.sp``) drives the ten flops from
the three recorded counts, laid end to end 5 ns apart, with the same clock
tree delays and a step cap of 100 ps. The count bits only move between the
flops' clock edges, so the ideal sources lose nothing that a read depends
on. The flops had held about a quarter of the counted runs' devices.

The table gives the bench's CPU and figures at tt on the extracted ring, from
``signoff sim signoff/laneclock.toml counter --corner tt`` with one worker
(``MODEL_JOBS=1``), one run at a time. The machine carried other
simulations throughout (load average 7 to 9 on eight cores), which moves the
CPU of one run by up to a fifth. The frequencies are those that place each
band's edges.

==============================  =======  =====  =========  ============  =====================  ===================
Runs                            Commit   Decks  CPU (min)  Captures      Bands 1, 16, 31 (MHz)  Largest phase gap
==============================  =======  =====  =========  ============  =====================  ===================
three running starts            3460a53  21     8.4        2.261, 5.451  956.6, 656.0, 507.5    0.128, 0.131, 0.140
bands chained in one run        95c34c8  8      8.5        2.261, 5.433  956.6, 655.3, 507.9    0.128, 0.137, 0.129
the same, flops in a run                 9      6.8        2.262, 5.439  956.6, 655.3, 507.9    0.128, 0.137, 0.129
one run a band, band 1's nodes  0f1765c  13     7.6        2.262, 5.386  956.6, 656.2, 507.9    0.128, 0.131, 0.135
the same, from band 1's levels  c9a65ea  12     5.8        2.262, 5.534  956.6, 656.5, 508.2    0.128, 0.154, 0.168
two load runs, band 1's nodes   0201fb9  15     6.3        2.262, 5.449  956.6, 655.0, 505.0    0.128, 0.144, 0.154
two load runs in turn           eb08079  18     6.2        2.262, 5.303  956.6, 656.1, 507.3    0.128, 0.126, 0.127
==============================  =======  =====  =========  ============  =====================  ===================

Every run read every count correctly (count_errors 0). Chaining the bands
in one counted run saved two running starts but cost as much again, because
one step then serves every band. At band 1's step that run took 15317 time
points against about 12600 for three runs at their own steps. Moving the flops
out saved about a fifth.

The runs between started bands 16 and 31 with fewer load runs, and each
left the edges off their even spread. With one 18 ns run a band from band
1's running point (0f1765c), the regulator's levels at that run's load and
band 1's ring nodes, the ring ran 0.14 % below the placing frequency at ff
(band 31, 562.1 against 561.3 MHz) and the largest gap reached 0.179.
Counted from band 1's own levels with the first edge at 12 ns (c9a65ea), the
ring slowed by 0.1 % across the counted run at tt and the gap reached 0.168.
With two load runs that both started from band 1's ring nodes (0201fb9), the
second of them read band 31 0.5 % slow, because the ring nodes of band 1 do
not fit the bank of band 31. The final bench starts each load run from the
nodes at the end of the one before, as a running start does, and its gaps
are those of an even sweep. The latest capture moved from 5.45 to 5.30 ns,
because the edges of band 31 fall at other ring phases, and the capture
lies up to two and a half ring periods after its edge.

At ss and ff the final bench was run in the same way. The next table sets
its figures beside those of the clean-clone run of 48201cb, whose CPU was
taken under CI's load and runs about a third above that of a bench alone.

======  =======  =========  =============  =====================  ===================
Corner  Run      CPU (min)  Captures (ns)  Bands 1, 16, 31 (MHz)  Largest phase gap
======  =======  =========  =============  =====================  ===================
ss      48201cb  9.0        2.469, 6.319   866.3, 574.8, 435.5    0.128, 0.131, 0.130
ss      eb08079  4.1        2.472, 6.400   866.3, 574.9, 435.5    0.127, 0.130, 0.126
ff      48201cb  15.5       2.071, 4.819   997.0, 708.4, 561.0    0.128, 0.131, 0.127
ff      eb08079  8.3        2.074, 4.760   997.0, 708.5, 561.1    0.127, 0.133, 0.126
======  =======  =========  =============  =====================  ===================

Every count was read correctly at both corners, and the captures stay inside
the 1 to 7 ns that the logic's count inputs allow. The latest capture moves
by up to 0.08 ns with the ring phases at which the edges fall.

The aim of 2.5 minutes a corner is not reached. The three counted runs must
each hold nine reference edges about 10 ns apart at 50 steps a ring period,
and their 12589 time points take about four fifths of the bench's time
(from the decks' file times), the load runs and operating points most of
the rest and the reads about 15 s.

The running point's load runs now carry their own operating points
(ring notes, section 10), so the second and third load runs of bands 16 and
31 take the new load runs with the bias and DAC held as sources at band 1's
levels, and the regulator decks between them are gone. The bench at tt on
0be88c2 (``MODEL_JOBS=1 signoff sim signoff/laneclock.toml counter --corner
tt``, extracted ring) counted every band correctly, with captures from
2.145 to 5.427 ns, a largest phase gap of 0.126 at band 31, and 8.3 CPU
minutes on a machine loaded by other runs.

6 Sampler bench step
--------------------

The coarse and bracket passes of the sampler bench only place the fine
pass, so they now run at a step cap of 20 ps, and the fine pass keeps 10 ps.
The table gives the CPU and figures at tt on the schematic, from ``signoff
sim -j 1 signoff/laneclock.toml sampler --corner tt`` with other simulations
on the machine. The second row ran all three passes at 20 ps and was not
kept.

====================  =======  =========  ================  ===============  ===========  =========
Step caps             Commit   CPU (min)  q_settle_max_ns   q_settle_min_ns  aperture_ps  decisions
====================  =======  =========  ================  ===============  ===========  =========
10 ps in every pass   3460a53  1.3        0.693             0.390            -42.38       0
20 ps in every pass            0.9        0.643             0.390            -41.80       0
20, 20 and 10 ps      146cb5d  1.1        0.683             0.390            -42.39       0
====================  =======  =========  ================  ===============  ===========  =========

With every pass at 20 ps the latest settling came 50 ps sooner and the
aperture moved by 0.6 ps, more than the fine pass's 0.5 ps grid, so the fine
pass keeps its step. With the placing passes at 20 ps the coarse boundary
moved from -44.5 to -44.2 ps, which shifts every fine point by 0.3 ps against
the crossing. The latest settling, which comes from the point nearest the
boundary, then reads 0.683 ns against 0.693 ns. The metastable window is 0 ps
in every run. The bench stays above its aim of 1 minute a corner at tt,
because the fine pass's 96 ns at 10 ps take most of it.

At ss and ff the bench was run after the change only, in the same way. The
next table sets its figures beside those of the clean-clone run of 48201cb
(before, then after), whose CPU was taken under CI's load.

======  =========  ================  ===============  ===============  =========
Corner  CPU (min)  q_settle_max_ns   q_settle_min_ns  aperture_ps      decisions
======  =========  ================  ===============  ===============  =========
ss      1.5, 1.0   0.844, 0.852      0.523, 0.523     -59.10, -59.08   0, 0
ff      1.5, 1.0   0.494, 0.492      0.294, 0.294     -25.41, -25.44   0, 0
======  =========  ================  ===============  ===============  =========

Every figure stays on its side of its limit, and the latest settling moves by
at most 9 ps, as the fine grid's place against the boundary explains at tt.

7 Power and spacing bench run time
----------------------------------

The power and spacing benches find the lock point of word 8 as the ring
notes describe (sections 9 and 12). The lock point now starts from the
planned code, and at tt one check run follows the first load run, so four
decks come before the power deck in place of ten. The power deck itself is
unchanged and takes 14 to 20 s of CPU at tt, as the machine's load varies.

The power figures are given in the next table (extracted ring, ``signoff
sim`` at one corner with one core, on a machine that carried other
simulations with a load average of 7 to 9 on eight cores). The check runs
of c0d9263 landed within 0.33 % of 800 MHz, so its figures stand for
8f0b335, which corrects a load run only beyond 0.5 %.

=============  =========  =========  =========  =========
figure         tt before  tt         ss         ff
=============  =========  =========  =========  =========
commit         3460a53    c0d9263    c0d9263    c0d9263
band, code     7, 234     7, 235     3, 225     10, 267
f_mhz          800.00     798.96     797.73     799.43
ring_mw        6.287      6.277      5.885      6.380
regulator_mw   1.621      1.605      1.573      1.724
dac_bias_mw    1.695      1.695      1.687      1.801
buffers_mw     2.441      2.440      2.259      2.698
samplers_mw    0.168      0.167      0.149      0.193
counter_mw     0.001      0.017      0.001      0.001
total_mw       12.213     12.200     11.554     12.797
CPU (min)      0.9        0.4        0.4        1.2 
=============  =========  =========  =========  =========

At tt the check run lands on code 235 in place of 234, and the total falls
by 0.013 mW. The powered-down counter drew 0.017 mW there in place of
0.001 mW, and why was not looked into. At ss the run of c3153b8 gave 11.56 mW at the
same band and code (ring notes, section 9.1). No run of the power bench at
ff was made on the re-centred ring before. Every total stays far within
the 22 mW row, and every window within 1 % of 800 MHz. The lock point
taken from the first run alone (d6384cd, later withdrawn, ring notes,
section 12) gave 12.173 mW at tt with the window at 798.24 MHz.

The spacing bench keeps its window as the lock point's check run. A check
run within 1 % of 800 MHz now ends the search, and a band that needs a code
above the search code gives way after one run, so the 30 samples at tt ran
41 windows in place of 74. The figures are given in the next table
(extracted ring, ``signoff sim --samples 30`` with two cores, the CPU the
sum of what each sample printed). The run before is the clean-clone run of
48201cb under CI's load, whose lock point is that of 3460a53. The run
after is of d6384cd, whose lock point takes the same path as that of
8f0b335 for a bench with its own check run.

=======  =========  ================  ==============  =========  ==============
commit   windows    f_mhz             error_ps        worst      CPU (min)
=======  =========  ================  ==============  =========  ==============
48201cb  74         797.60 to 802.00  1.547 to 5.362  sample 26  15.4
d6384cd  41         792.62 to 806.63  1.329 to 5.863  sample 26  9.0
=======  =========  ================  ==============  =========  ==============

Every sample stays within the 10 ps row. The error of a sample moved by
0.17 ps in size on average and by up to 0.67 ps, because its window runs at
another code and from another start. Sample 26 locked at code 217 in place
of 215 and moved from 5.362 to 5.863 ps, and sample 2, at code 227 in place
of 223, from 5.167 to 4.502 ps. The same sample gave 5.001 ps at code 225
and 4.514 ps at code 221 in runs of three samples made while the lock point
was changed, so a sample's figure carries about half a picosecond that
follows the window's code and start, not the mismatch.

A sample still takes about 18 s of CPU against the 8 s that 4 minutes for
30 samples allow. Every sample pays the regulator's first operating point
(2 s, with gmin stepping), the first load run (5 to 6 s) and an operating
point and window for each check run (about 1 and 7 s). Each chain deck
spends about 2 s on loading and expanding its netlist, and four Newton
iterations a time point at the rest, so fewer decks alone cannot reach the
aim.

8 Sampler and start-up bench run time
-------------------------------------

The six idle samplers on the reference have the same inputs (vdd and
ground) in the sampler bench, so their waveforms are identical. They are
now one instance with m=6, which loads the reference with the same devices
scaled by six. On the fine pass at tt (the deck of the clean-clone run of
1137184) this took the CPU from 41.1 to 19.2 s, with the same 11302 time
points and every written node within 2.3 uV of the deck with six instances.
The next table gives the sampler bench's CPU and figures on the schematic.
The run before at tt is of 8b55228, and those at ss and ff are of the
clean-clone run of 1137184 under CI's load. The runs after are ``signoff sim
signoff/laneclock.toml sampler --corner C`` on a536cf5, on a machine that
carried other simulations (a load average of 5 to 9 on eight cores).

======  =======  =========  ================  ===============  ===========  =========
Corner  Commit   CPU (min)  q_settle_max_ns   q_settle_min_ns  aperture_ps  decisions
======  =======  =========  ================  ===============  ===========  =========
tt      8b55228  0.9        0.682922          0.389579         -42.39       0
tt      a536cf5  0.4        0.682922          0.389579         -42.39       0
ss      1137184  0.9        0.852383          0.522953         -59.0821     0
ss      a536cf5  0.3        0.852383          0.522953         -59.0821     0
ff      1137184  0.9        0.492427          0.293979         -25.4447     0
ff      a536cf5  0.4        0.492427          0.293979         -25.4447     0
======  =======  =========  ================  ===============  ===========  =========

Every figure is unchanged to the printed digits, and the metastable window
is 0 ps in every run.

The start-up bench runs five decks. Run one at a time from copies of its
decks at tt, the running sequence part (160 to 317.5 ns at 25 ps) took 32.1
of its 56 s of CPU, the latched run's running part 10.1 s, the settled run
7.3 s and the two held parts 6.4 s. Two changes were made:

* The latched run ends 25 ns after the start pulse in place of 40 ns. Its
  ring makes its eighth full cycle 10 to 14 ns after the pulse at every
  corner, so the run still holds about twice that.
* The sequence run's running part ends 205 ns after the regulator's enable,
  past the row's limit, and the run then goes on at twice the step up to
  10 ns before the first search sample's window, where it returns to 25 ps.
  Only the regulator's settling under the running ring matters in that
  stretch, and no frequency is taken from it. Each part starts from the
  node levels that ngspice's ``wrnodev`` writes at the end of the last (six
  digits). At tt the three parts took 25.4 s of CPU against 32.1 s.

The coasting step moves the first sample's frequency by 0.01 to 0.14 MHz,
so first_sample_error_pct moves by 0.001 to 0.023 points. A run with the last
part starting 5 ns before the window moved it by 0.014 points at tt, and
10 ns was kept. The settled and latched runs' operating points fall back
to gmin stepping at tt (2 to 3 s of CPU each), and node sets from the held
sequence state did not change that, so they were left as they are.

The next table gives the start-up bench's CPU and figures on the extracted
ring. The runs before at tt are of 8b55228 and those at ss and ff of the
clean-clone run of 1137184 under CI's load. The runs after are ``signoff sim
-j 2 signoff/laneclock.toml startup --corner C`` on 4920015, which also runs
the same corner at -40 C, on the loaded machine described above.

===========  =======  =========  =============  ==============  ======================
Corner       Commit   CPU (min)  ring_start_ns  latch_start_ns  first_sample_error_pct
===========  =======  =========  =============  ==============  ======================
tt           8b55228  1.1        170.276        161.394         7.19045
tt           4920015  0.8        170.276        161.394         7.20138
tt, -40 C    8b55228  1.1        169.802        161.576         6.43159
tt, -40 C    4920015  0.8        169.802        161.576         6.44822
ss           1137184  1.4        171.826        163.086         6.8701
ss           4920015  0.7        171.826        163.086         6.87164
ss, -40 C    1137184  1.3        175.074        163.523         4.2737
ss, -40 C    4920015  0.8        175.074        163.523         4.29617
ff           1137184  1.7        170.097        160.414         6.72262
ff           4920015  0.8        170.097        160.414         6.73731
===========  =======  =========  =============  ==============  ======================

The start and latch figures are unchanged, and ring_start stays within its
200 ns row at every corner.

9 Counter bench with held references
------------------------------------

The counted runs hold the bias and DAC outputs as sources at the running
levels, as the load runs that give each band's frequency already did, so the
193 devices of those two blocks are left out of the deck. The three counted
runs share one ngspice process, which expands the netlist once (about 5 s of
subcircuit and parameter expansion for the deck's 463 kit transistors). An
``.ic`` card would start every band from the first band's nodes, so each
running node is held instead by a clamp source that conducts only in the
operating point, and the band bits, the held levels, the clamp levels and the
reference edges are altered before each band's transient. Every band thus
starts from its own running point and keeps the step of the load run that
gave its frequency. The D inputs of the logic's flops on each count bit are
one device pair with two fingers. The flops' reads run at a step cap of
250 ps, and count-bit steps under 20 mV are dropped from the recorded waves,
because every source edge is a breakpoint of its own.

The table gives the bench's CPU and figures on the extracted ring, from
``signoff sim signoff/laneclock.toml counter --corner C`` with one bench at
a time. The machine carried other simulations throughout (load average 6 to
9 on eight cores), which moved the CPU of one commit by up to a third
between runs (3.0 and 3.9 minutes for 2b0af45 at tt). The rows of 1137184
come from the clean-clone run under CI's load. The frequency is the one
across each band's edges, which stayed within 0.1 MHz of the one at the
start in every run.

======  =======  =========  ============  =============  =====================  ===================
Corner  Commit   CPU (min)  count_errors  Captures (ns)  Bands 1, 16, 31 (MHz)  Largest phase gap
======  =======  =========  ============  =============  =====================  ===================
tt      1137184  6.9        0             2.145, 5.427   949.4, 656.3, 502.1    0.130, 0.136, 0.126
tt      8b55228  4.7        0             2.145, 5.427   949.4, 656.3, 502.1    0.130, 0.136, 0.126
tt      2b0af45  3.0        0             2.145, 5.427   949.4, 656.3, 502.1    0.130, 0.136, 0.125
tt      bd19666  3.5        0             2.143, 5.432   949.4, 656.3, 502.1    0.130, 0.135, 0.126
ss      1137184  5.7        0             2.533, 6.395   862.5, 575.5, 431.9    0.129, 0.141, 0.130
ss      bd19666  2.9        0             2.528, 6.389   862.6, 575.6, 432.0    0.130, 0.138, 0.127
ff      1137184  9.2        0             2.045, 4.957   987.0, 707.8, 553.8    0.129, 0.132, 0.129
ff      2b0af45  4.4        0             2.045, 4.958   987.0, 707.8, 553.8    0.129, 0.132, 0.128
ff      bd19666  4.8        0             2.045, 4.959   987.1, 707.8, 553.8    0.130, 0.132, 0.129
======  =======  =========  ============  =============  =====================  ===================

Every count was read correctly, with eight reads a band at each tree delay,
and the captures stay inside the 1 to 7 ns that the logic's count inputs
allow. The captures moved by at most 7 ps, less than one time step. The
reads of bands 16 and 31 start from other base words than before, which the
row does not judge, because only the steps between reads are counted.

8.1 Levers weighed
~~~~~~~~~~~~~~~~~~

Each lever was measured at tt on copies of the decks of one run, and CPU is
ngspice's user time. The first four rows ran before and after side by side,
so that both saw the same load. The others ran at other times, which moves a
figure by up to a tenth.

================================================  =========================  =========================
Lever                                             Before                     After
================================================  =========================  =========================
bias and DAC held, band 1's counted deck          64.8 s, 4419 points        42.1 s, 4413 points
three held decks in one process                   139.5 s                    129.1 s
reads at 250 ps and 20 mV                         20.4 s, 6488 points        15.6 s, 3734 points
whole bench, 2b0af45 against bd19666              3.9 min                    3.7 min
one transient, 20 ns gaps, band 1's step          129.1 s                    150.6 s, 15879 points
band 31 at band 1's step                          35.1 s, 3417 points        40.7 s, 4594 points
first load run with its levels as ``.nodeset``    10.9 s                     8.3 s
================================================  =========================  =========================

With the bias and DAC held, band 1's frequency across its edges moved by
0.7 ppm and every capture by at most 1 ps. The one-process deck gave the
same frequencies within 0.003 % and the same phases within 0.001 of a
period. The reads at 250 ps and 20 mV gave the same 48 words.

One transient for all three bands, with the band bits stepped 20 ns before
each later band's lead as the tuning chains do, took 16 % more CPU than the
one-process deck, because one step then serves every band and the two gaps
add 40 ns. Band 31 also ran at 502.70 MHz across its edges, 0.12 % above the
502.1 MHz of its own running point. The band's load runs are still needed to
place its edges, so the one-process deck is kept.

Each counted run holds a lead of 2 ns, nine reference edges and a tail. The
lead lets the counter's enable (0.5 ns) settle and the synchroniser catch
the first edge, which only sets the base of the count. The edges are a whole
number of ring periods plus an eighth apart, near the 10 ns of the
reference, and all nine are needed for the eight reads a tree that are the
row's samples. The tail must hold the count's move after the last edge,
which comes up to 2.5 ring periods plus the capture's own delay later
(6.39 ns at ss, band 31), for the capture figures. The reads run must also
reach 3.5 ns past the last edge (the later tree and the read delay), so the
tail is three periods and 1 ns, at least 4.5 ns. Cutting the lead to 1 ns
and the tail to its need would take about 2 % off the counted time, which
does not pay for the lost margin.

The step of each counted run stays that of the band's load runs. Under that
cap the counter's edges set the step for much of the run, and the
truncation check rejects 15 to 27 % of the time points tried. The next
table gives the counted runs of bd19666 from ngspice's own accounting
(``rusage``) in a copy of the deck.

======  ====  ============  ========  ==========  =======
Corner  Band  Points tried  Rejected  Iterations  CPU (s)
======  ====  ============  ========  ==========  =======
tt      1     5181          762       21912       46.1
tt      16    5953          1622      24893       45.7
tt      31    4456          1033      18790       38.0
ff      1     7289          1768      31313       72.4
ff      16    5530          1252      24267       52.4
ff      31    5391          1368      23537       56.9
======  ====  ============  ========  ==========  =======

At tt only the first load run's operating point falls to gmin stepping. At
ff every operating point of the bench does, in the load runs and in the
counted deck alike. The counted deck's takes about 630 Newton iterations
(2.2 s) at ff against 47 at tt. Every free node guessed from its own
solution with ``.nodeset``, the counter left out, the ring or the regulator
nodes left free, ``itl1=400`` and ``rshunt=1e12`` each left it in gmin
stepping, so its cause is not known.

The bench now meets 3.5 minutes at tt and ss on the loaded machine and
misses it at ff. At ff (-40 °C and 1.89 V) the counted runs take 17 % more
time points, 21 % more Newton iterations and 40 % more CPU than at tt, and
13 operating points fall to gmin stepping, ten of them in the load runs of
the running starts.

10 Counter power-up run
-----------------------

A fourth transient of the counted deck starts band 16 at the search code
from that band's running point, with the counter powered up holding s1 to
s3 high, the capture register at 16 and the count register at 0. Every
node that this state fixes is clamped in that run's operating point only,
by a switch of its own, because with the flops' outputs and keepers alone
clamped the operating point fell to gmin stepping at tt. cnt_en rises
0.5 ns after the first reference edge, which is the search's go, and the
edges follow 10 ns apart until the later read of the search's first
difference. The bench judges that difference, at both clock-tree delays,
against the ring's count in its reference period, and prints the worse
distance outside the allowed pair as start_error (row counter_start).

The table gives the run's reads (``signoff sim`` of the counter bench,
extracted ring), with the search discarding two samples after its go (a
copy of the sources of d193589) and three (the sources of the commit that
adds this section). Both trees read the same words in every run.

======  ========  ===============  =======  ===========  ======================
Corner  Discards  Reads            Allowed  start_error  Three bands' captures
======  ========  ===============  =======  ===========  ======================
tt      2         16, 8            6/7      17           2.18 to 5.48 ns
tt      3         8, 15            6/7      0            2.18 to 5.48 ns
ss      3         8, 13            5/6      0            2.59 to 6.39 ns
ff      3         9, 16            7/8      0            1.96 to 5.00 ns
======  ========  ===============  =======  ===========  ======================

The first read with two discards is the stale capture register, because no
capture follows the go edge. With three, both reads are captures after
full reference cycles with the counter enabled. The three bands read 0 count
errors in every run. The run adds about a tenth to the counted deck's time
points, and the bench took 6.8, 5.0 and 8.1 CPU minutes at tt, ss and ff
with nine other simulations on the machine. At ff every operating point
of the deck still falls to gmin stepping, as section 9 records for the
bands alone.
