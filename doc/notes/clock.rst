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
both internal clocks rest low and every flop holds through its keeper.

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

5 Power and spacing bench run time
----------------------------------

The power and spacing benches find the lock point of word 8 as the ring
notes describe (sections 9 and 10). The lock point now starts from the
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
section 10) gave 12.173 mW at tt with the window at 798.24 MHz.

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
