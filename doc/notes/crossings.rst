.. ------------------------------------------------------------------------------
.. crossings.rst    block benches at the corner crossings
.. ------------------------------------------------------------------------------

Corner crossings
================

1 Crossings
-----------

The sign-off corners pair slow process with high temperature and fast process
with low temperature, and they move the resistor and capacitor corners with
the process. The specification's ranges also allow the crossings below, so
each block's shortest bench was run once at them, outside CI. The table lists
the crossings.

===========  =======  =======  ======  ==========
crossing     process  vdd (V)  T (C)   res, cap
===========  =======  =======  ======  ==========
ss_cold      ss       1.71     -40     high
ff_hot       ff       1.71     125     low
ss_rc_low    ss       1.71     125     low
ff_rc_high   ff       1.89     -40     high
===========  =======  =======  ======  ==========

The first two are slow and cold, and fast and hot at low supply. The last two
set the passives against the transistors at the sign-off ss and ff corners.

2 Method
--------

Every run is ``signoff sim`` of one bench at one crossing on one core, on the
schematic with its junction areas and wire-load estimates (no block is drawn
yet). The corners of the configuration are locked, and ``--at`` sets
temperature and supply but not the resistor and capacitor corners, so the runs
used a scratch copy of the configuration under build/ whose only change is the
four corners of section 1. Its headers were compared with those that
``--corner ss --at temp=-40`` writes and are the same. Each figure below is a
schematic figure, judged against the row of the same name in the sign-off
configuration.

The circuits and benches run are those of commit 3635f97 (merge of the ring
and chain work). The later merge 5ffa9a3 changed only the clock notes. The
start-up run at ss_cold used the sign-off configuration itself with
``--corner ss --at temp=-40``. The tuning bench runs two ngspice processes
side by side, every other bench one.

3 Results
---------

The table gives every figure that a row judges, with the row's limit. The
values of 202.5 ns and 1190 ns are run lengths and so lower bounds
(section 4).

===============  ==========  ===================  ========  ==============  ======
bench            crossing    row                  value     limit           result
===============  ==========  ===================  ========  ==============  ======
startup          ss_cold     ring_start           202.5     max 200 ns      miss
startup          ff_hot      ring_start           80.7      max 200 ns      pass
startup          ss_rc_low   ring_start           101.4     max 200 ns      pass
startup          ff_rc_high  ring_start           202.5     max 200 ns      miss
regulator        ss_cold     regulator_bandwidth  47.9      min 25 MHz      pass
regulator        ss_cold     regulator_margin     53.4      min 45 deg      pass
regulator        ss_cold     regulator_rejection  15.2      min 30 dB       miss
regulator        ss_cold     regulator_headroom   113.9     min 0 mV        pass
regulator        ss_cold     regulator_noise      27.2      max 50 nV/rtHz  pass
regulator        ss_cold     reference_rejection  33.6      min 30 dB       pass
regulator        ss_cold     reference_settling   1190      max 250 ns      miss
regulator        ff_hot      regulator_bandwidth  23.2      min 25 MHz      miss
regulator        ff_hot      regulator_margin     62.3      min 45 deg      pass
regulator        ff_hot      regulator_rejection  22.2      min 30 dB       miss
regulator        ff_hot      regulator_headroom   276.8     min 0 mV        pass
regulator        ff_hot      regulator_noise      26.4      max 50 nV/rtHz  pass
regulator        ff_hot      reference_rejection  29.98     min 30 dB       miss
regulator        ff_hot      reference_settling   1190      max 250 ns      miss
regulator        ss_rc_low   regulator_bandwidth  29.2      min 25 MHz      pass
regulator        ss_rc_low   regulator_margin     61.4      min 45 deg      pass
regulator        ss_rc_low   regulator_rejection  12.2      min 30 dB       miss
regulator        ss_rc_low   regulator_headroom   135.6     min 0 mV        pass
regulator        ss_rc_low   regulator_noise      27.2      max 50 nV/rtHz  pass
regulator        ss_rc_low   reference_rejection  28.5      min 30 dB       miss
regulator        ss_rc_low   reference_settling   1190      max 250 ns      miss
regulator        ff_rc_high  regulator_bandwidth  41.4      min 25 MHz      pass
regulator        ff_rc_high  regulator_margin     56.6      min 45 deg      pass
regulator        ff_rc_high  regulator_rejection  21.4      min 30 dB       miss
regulator        ff_rc_high  regulator_headroom   205.7     min 0 mV        pass
regulator        ff_rc_high  regulator_noise      21.2      max 50 nV/rtHz  pass
regulator        ff_rc_high  reference_rejection  30.2      min 30 dB       pass
regulator        ff_rc_high  reference_settling   1190      max 250 ns      miss
dac_linearity    ss_cold     dac_monotonic        0         min 1 flag      miss
dac_linearity    ss_cold     dac_dnl              7.98      max 0.5 LSB     miss
sampler          ss_cold     sampler_settle       0.847     max 1 ns        pass
sampler          ss_cold     sampler_decisions    0         max 0 cases     pass
sampler          ff_hot      sampler_settle       0.576     max 1 ns        pass
sampler          ff_hot      sampler_decisions    0         max 0 cases     pass
tuning           ss_cold     range_low            337.6     max 600 MHz     pass
tuning           ss_cold     range_high           1025.4    min 800 MHz     pass
tuning           ss_cold     band_overlap         -1        min 0.25 band   miss
===============  ==========  ===================  ========  ==============  ======

The benches also printed figures that no row judges. The next table gives
them.

===============  ==========  ======================================================
bench            crossing    figures
===============  ==========  ======================================================
startup          ff_hot      latch start 160.2 ns, first-sample error 10.5 %
startup          ss_rc_low   latch start 160.8 ns, first-sample error 7.6 %
regulator        ss_cold     window 1.340 to 1.552 V, chain 2.00 mW, jitter 11.3 ps
regulator        ff_hot      window 1.202 to 1.389 V, chain 2.79 mW, jitter 12.5 ps
regulator        ss_rc_low   window 1.333 to 1.536 V, chain 3.19 mW, jitter 12.1 ps
regulator        ff_rc_high  window 1.196 to 1.389 V, chain 1.94 mW, jitter 10.0 ps
dac_linearity    ss_cold     INL 10.5 LSB, carry glitch 16.5 codes
sampler          ss_cold     q settles from 0.499 ns, aperture -56.1 ps
sampler          ff_hot      q settles from 0.368 ns, aperture -43.2 ps
tuning           ss_cold     band step 23.6 MHz, fine ratio 1.63, DAC gain 0.686 MHz
===============  ==========  ======================================================

The jitter figures are the regulator bench's estimates from ``.noise`` at
code 256 and are not random jitter from a transient. The first-sample error is
the ring frequency at the first search count (band 16, code 272) against its
settled value.

4 Misses
--------

Each miss is given below with its cause as far as the bench logs show. No
circuit was changed for these runs. Rail rejection, reference rejection and
reference settling also miss at the sign-off corners and are pending there.

**Ring start at ss_cold.** The ring made no full-swing cycle in the 202.5 ns
after the regulator's enable, so the figure is the run's length and a lower
bound. The DAC output stayed within 2 mV of 0 V for the whole run and vreg
stayed at 0 V, so the references never came up. The regulator bench at the
same crossing agrees, with vrefhi and vreflo still 1084 mV and 936 mV below
their operating points 250 ns after enable. This is the open start-up of the
bias core at ss and -40 C (Regulator, DAC and reference notes, section 13).

**Ring start at ff_rc_high.** The ring made no full-swing cycle in the run, so
the figure is again a lower bound. Here the references do come up (vdac
reaches 0.9 V 59 ns after the regulator's enable), but vreg stays at 0 V
until 170 ns after the enable and reaches only 0.49 V by the end of the run.
The sign-off ff corner differs only in its low resistors and capacitors, and
the ring and regulator notes give a start there within 59 to 136 ns (earlier
commits, not run again here). The weak-inversion bias current
(n Vt ln 8 / Rs) is lowest cold and with a high resistor, which is the likely
cause, but the run does not log nbias.

**Reference settling.** At ss_cold the references do not start, as above. At
ff_hot they are 3.6 mV and 4.0 mV low 250 ns after enable, against 0.65 mV
allowed (3.5 and 3.6 mV at ss_rc_low, 1.9 and 2.5 mV at ff_rc_high). They
are still outside the band at the end of the 1.19 µs run, which is the same
slow creep as at the sign-off corners. All four figures are the run's length
and lower bounds.

**Regulator bandwidth at ff_hot.** The closed-loop bandwidth is 23.2 MHz
against 25 MHz. It is lowest at the light end of the window (2.5 mA at vreg
1.202 V, crossover 15.3 MHz) and rises to 31.5 MHz at 3.75 mA and 35.6 MHz at
5 mA. The regulator notes give 29.1 to 42.4 MHz at the three sign-off corners
(earlier commit, not run again here), so this miss is new to the crossing.
The log does not show which device sets the crossover.

**Rail rejection at vreg.** The rejection at 20 MHz is 15.2 dB at ss_cold,
22.2 dB at ff_hot, 12.2 dB at ss_rc_low and 21.4 dB at ff_rc_high, each at the
top of the window with 5 mA, as at the sign-off corners. The low resistors at
ss give the worst figure of all runs.

**Reference rejection.** The figure is 29.98 dB at ff_hot and 28.5 dB at
ss_rc_low, against 30 dB. It is 33.6 dB at ss_cold and 30.2 dB at
ff_rc_high.

**Band overlap at ss_cold.** The range is covered (337.6 to 1025.4 MHz), but
band 26 at code 0 runs at 355.9 MHz, below band 27 at 359.9 MHz, so the pair
is out of order and the figure is -1. At that one point the bench read vreg
at 1.356 V and 2.65 mA, against 1.363 V and 2.61 mA at code 0 on every other
band, and 7 mV is more than one band step at that end. The bench ran one
point again with a window four times as long, and the log does not say which,
so whether this is that point is not known. Every other adjacent pair
overlaps.

**DAC at ss_cold.** The DAC operating-point sweep found the references at
0.9355 V and 1.0836 V (1 LSB is 0.289 mV), but the output falls at 11 of the
511 code steps. The worst is the carry from 255 to 256, where vdac falls by
2.0 mV (7.0 LSB), followed by 383 to 384 (3.7 LSB) and 127 to 128 (2.3 LSB).
The errors sit on the binary carries and grow with the bit's weight, which
points to a code-dependent error in the upper bits, either the switches'
on-resistance against the ladder or the reference buffers' output impedance.
The sweep logs vdac alone, so the two cannot be told apart. At tt the DNL is
0.17 LSB (Regulator, DAC and reference notes, section 15). The operating point
reaches the started bias, which the transient at this crossing does not.

5 Start-up after the sequence change
------------------------------------

After the start sequence and the bias were changed (regulator notes, section
17), the start-up deck was run again at three crossings (schematic, at
commit 149b12a with its regulator assist, before the minimum load). At ss and
-40 C the start-up bench gives a ring start of 175.9 ns, and the row is met.
A scratch copy of the start-up deck gives 173.3 ns at ff and -40 C with high
resistors and capacitors, where the ring did not start before, and 169.9 ns
at ff and -40 C with nominal ones. The DAC bench at ss and -40 C still gives a
DNL of 7.97 LSB (clean-clone run of 685014c) and a non-monotonic output. The references there sit near
0.94 and 1.09 V on the DAC's scale, where both halves of every switch have
under 0.8 V of gate drive from 1.71 V, so the switches' resistance, not the
references, sets the error.

Two changes of the switches were tried in a scratch copy of the DAC bench's
operating-point sweep at ss and -40 C (schematic, on commit 54dfe00):

==  ==============================================================  ==================
#   change                                                          DNL, ss and -40 C
==  ==============================================================  ==================
1   the vreflo PMOS of every bit with its well at vreflo            5.71 LSB
2   every switch twice as wide                                      3.77 LSB
3   every switch twice as wide and the ladder's unit R at 20 kohm   1.90 LSB
==  ==============================================================  ==================

The error halves with the switch resistance, so 0.5 LSB would need switches
about 16 times wider than now, with their charge at every carry. Attempt 3
halved the switches' share once more by doubling the ladder's unit
resistor (series resistors 19.19 um, legs 19.15 um, each switch twice as
wide, termination too). The DAC bench at ss and -40 C (schematic, on
commit d7b1c51 with the change, ``signoff sim``) gave a DNL of 1.90 LSB, and the
output still fell at the major carries. The wider switches raised the carry
glitch there from 16.5 to 28.4 codes, and the ladder's noise at vdac would rise
by the square root of two, so no change was kept. A lower reference level (the DAC at a smaller share of the
window, NMOS switches only) or a higher gate drive would remove the cause, and
neither is built.

6 Tuning on the settled sweep
-----------------------------

After the tuning sweep was changed to measure the settled ring and the bank
was widened (ring notes, section 5), the tuning bench was run once at each
crossing (schematic, ``signoff sim`` on the tree of the clean-clone run of
4148a77). Every tuning row is met at both, as the following table shows.

=====================  ================  =======================
figure                 ss, -40 C         ff, 125 C, 1.71 V
=====================  ================  =======================
band 31, code 0        296.1 MHz         485.6 MHz
band 0, code 511       1053.3 MHz        1139.7 MHz
least overlap          0.941             0.915
band step, 570-840     29.7 MHz          23.1 MHz
DAC gain at 800 MHz    0.689 MHz/code    0.431 MHz/code
band margin            2.46 bands        3.48 bands
drift margin           0.447             0.403
=====================  ================  =======================

The pair of bands out of order at ss and -40 C in section 4 does not recur.
The band step of 29.7 MHz at that crossing is the largest of any run, because
the bank's share of the node capacitance is largest where the ring is
slowest.

7 Counter, supply and spacing
-----------------------------

After the counter, supply and spacing benches were changed to start at the
ring's running point (ring notes, section 6, and Regulator, DAC and reference
notes, section 16), each was run once at ss_cold and ff_hot with ``signoff
sim`` on the sign-off configuration, ``--corner ss --at temp=-40`` and
``--corner ff --at temp=125 --at vdd=1.71``, on the schematic. The spacing
bench ran three mismatch samples at each. The table gives every figure that a
row judges, with the row's limit.

==========  ==========  =====================  ===================  ==========  ======
bench       crossing    row                    value                limit       result
==========  ==========  =====================  ===================  ==========  ======
counter     ss_cold     counter_exact          0                    max 0       pass
counter     ff_hot      counter_exact          0                    max 0       pass
supply      ss_cold     supply_jitter          25.10                max 10 ps   miss
supply      ss_cold     supply_regulator_rail  26.28                max 5 ps    miss
supply      ss_cold     supply_buffer_rail     2.87                 max 3 ps    pass
supply      ff_hot      supply_jitter          10.36                max 10 ps   miss
supply      ff_hot      supply_regulator_rail  11.53                max 5 ps    miss
supply      ff_hot      supply_buffer_rail     1.33                 max 3 ps    pass
spacing     ss_cold     phase_spacing          3.49, 4.74, 4.20     max 10 ps   pass
spacing     ff_hot      phase_spacing          1.73, 3.76, 3.57     max 10 ps   pass
==========  ==========  =====================  ===================  ==========  ======

The figures that no row judges are given in the next table.

==========  ==========  ====================================================================================
bench       crossing    figures
==========  ==========  ====================================================================================
counter     ss_cold     captures 2.69 to 7.14 ns, ring at 831, 534 and 394 MHz at bands 1, 16, 31
counter     ff_hot      captures 2.15 to 4.93 ns, ring at 986, 716 and 566 MHz at bands 1, 16, 31
supply      ss_cold     band 2, code 261, quiet twin 806.9 MHz, tone parts 23.13, 24.32 and 2.73 ps
supply      ff_hot      band 10, code 242, quiet twin 802.3 MHz, tone parts 8.59, 9.77 and 1.26 ps
spacing     ss_cold     bands 1 to 3, 787.4 to 802.1 MHz
spacing     ff_hot      bands 9 to 11, 796.1 to 801.9 MHz
==========  ==========  ====================================================================================

The counter runs above had load runs of 16, 8 and 8 ns. The ss_cold run was
made again with the final 10 ns load runs (ring notes, section 6), and gave 0
count errors, captures from 2.59 to 6.92 ns and largest phase gaps of 0.128
to 0.132, with the edges at other ring phases than before.

The counter and the spacing meet their rows at both crossings, and every
count read was correct. The latest capture at ss_cold, 7.14 ns after the
reference edge at band 31 in the first run, lies past the 1 to 7 ns in which
the plan places the count for the logic. The logic reads the count on the next rising edge,
so the reads still hold, and no row judges the capture time, but the
constraint of the logic's count inputs must allow for it.

The supply rows miss at both crossings, as they do at the sign-off corners
(Regulator, DAC and reference notes, section 16). At ss_cold the whole rail
gives 25.1 ps and the regulator's rail alone 26.3 ps, twice the figures at
ss, in line with the regulator's 15.2 dB of rail rejection there (section 3).
The buffer rail gives 2.87 ps at ss_cold, within its 3 ps but with the least
margin of any run. At ff_hot the whole rail gives 10.4 ps. No circuit was
changed for these runs, and the rail rejection stays open.

8 Not run
---------

The runs below were not made, because each bench was run one at a time on a
shared machine and the time for this round ended first. They stay open.

=============  ==========================================  =====================
bench          crossings not run                           blocks left unchecked
=============  ==========================================  =====================
dac_linearity  ff_hot, ss_rc_low, ff_rc_high               DAC
sampler        ss_rc_low, ff_rc_high                       saff, refbuf, clkbuf
tuning         ss_rc_low, ff_rc_high                       ring and band bank
counter        ss_rc_low, ff_rc_high                       counter, refbuf
supply         ss_rc_low, ff_rc_high                       buffers
spacing        ss_rc_low, ff_rc_high                       buffers (mismatch)
=============  ==========================================  =====================

The tuning bench at ff_hot is in section 6. The model and loop benches were left out of this round, since the model
follows the block benches and the loop is far longer than any of them.

9 Tuning and start-up on the extracted ring
-------------------------------------------

After the ring's fixed load and bank unit were cut for its drawn wiring (ring
notes, section 8), the tuning and start-up benches were run once at ss_cold and ff_hot on the layout of commit 0c959d7.
The runs used the sign-off configuration with ``signoff sim
signoff/laneclock.toml BENCH --corner ss --at temp=-40`` and ``--corner ff
--at temp=125 --at vdd=1.71``, so the resistor and capacitor corners are those
of ss and ff. Every figure below comes from the extracted ring with the other
blocks as schematics. The table gives every figure that a row judges, with
the row's limit.

==========  ==========  ==============  ==========  ==============  ======
bench       crossing    row             value       limit           result
==========  ==========  ==============  ==========  ==============  ======
startup     ss_cold     ring_start      175.0       max 200 ns      pass
startup     ff_hot      ring_start      170.0       max 200 ns      pass
tuning      ss_cold     range_low       307.4       max 600 MHz     pass
tuning      ss_cold     range_high      1077.8      min 800 MHz     pass
tuning      ss_cold     band_overlap    0.933       min 0.25 band   pass
tuning      ss_cold     dac_gain        0.689       max 0.8         pass
tuning      ss_cold     band_margin     3.17        min 2 bands     pass
tuning      ss_cold     drift_margin    0.398       min 0.1         pass
tuning      ff_hot      range_low       492.1       max 600 MHz     pass
tuning      ff_hot      range_high      1125.4      min 800 MHz     pass
tuning      ff_hot      band_overlap    0.892       min 0.25 band   pass
tuning      ff_hot      dac_gain        0.430       max 0.8         pass
tuning      ff_hot      band_margin     2.86        min 2 bands     pass
tuning      ff_hot      drift_margin    0.388       min 0.1         pass
==========  ==========  ==============  ==========  ==============  ======

The figures that no row judges are given in the next table, beside those of
the schematic with estimates (section 6). The ring gain is the DAC gain times
511 over the measured window.

=====================  ================  ================  =================  =================
figure                 ss_cold           ff_hot            ss_cold,           ff_hot,
                                                           schematic          schematic
=====================  ================  ================  =================  =================
window (V)             1.343 to 1.554    1.202 to 1.386
band near 800 MHz      3                 10
ring gain (GHz/V)      1.67              1.19
band step (MHz)        34.5              28.8              29.7               23.1
band margin (bands)    3.17              2.86              2.46               3.48
fine ratio             1.614             1.311
bench CPU (s)          663               728
=====================  ================  ================  =================  =================

Every row is met at both crossings, and the ring starts at least 25 ns
inside its limit at each. The band margin of the re-centred ring is 2.86
bands at ff_hot, where 600 MHz lies near the slow end of the bank, and 3.17
at ss_cold, where 800 MHz lies near the fast end. The band step of 34.5 MHz at ss_cold is the largest of
any run and misses the 30 MHz of the range budget, for the reason given in
the ring notes (section 8). The start-up runs took 77 s (ss_cold) and 102 s
(ff_hot) of CPU.

10 Counter on the extracted ring
--------------------------------

The counter bench of commit 51381dc (clock notes, section 5) was run once at
each of the four crossings of section 1, on the extracted ring with the other
blocks as schematics. As section 2 describes, the runs used a scratch copy of
the configuration under build/ whose only change is in its corners. The
copy keeps tt, ss and ff, which rows name, and adds the four crossings, so
``signoff sim -j 1 build/crossings/laneclock.toml counter --corner NAME``
ran each with the crossing's own resistor and capacitor corner. The headers
that it wrote hold the crossing's process, temperature, supply and passive
corners. The runs were made one at a time with one worker, on a machine
shared with other simulations. The table gives the row's figure, with its
limit of 0, and the figures that no row judges.

==========  ============  =============  =====================  ===================  =========
crossing    count_errors  captures (ns)  bands 1, 16, 31 (MHz)  largest phase gap    CPU (min)
==========  ============  =============  =====================  ===================  =========
ss_cold     0             2.49 to 6.83   867.2, 557.7, 416.4    0.126, 0.128, 0.129  7.4
ff_hot      0             2.12 to 4.86   984.7, 719.9, 578.3    0.127, 0.126, 0.127  5.2
ss_rc_low   0             2.45 to 5.11   943.3, 692.3, 557.2    0.126, 0.126, 0.127  5.0
ff_rc_high  0             2.23 to 6.48   859.0, 547.4, 407.8    0.131, 0.132, 0.127  7.8
==========  ============  =============  =====================  ===================  =========

Every count was read correctly at the four crossings, so counter_exact is
met on the extracted ring at each. The frequencies are those that place
each band's edges, and the gaps show the eight reference edges of each band
evenly spread over the ring period.

The latest capture at ss_cold is 6.83 ns, inside the 1 to 7 ns that the
logic's count inputs are given, where the schematic with its wire estimates
had read 7.14 ns and then 6.92 ns (section 7). The ring at ff_rc_high runs
14 % below the ff corner at band 1 (859.0 against 997.0 MHz), where only
the resistor and capacitor corners differ (high against low). The parts of
the bank's MIM units and of the chain's resistors in that fall were not
separated. Its band 31 at 407.8 MHz gives the second latest capture,
6.48 ns.

11 Supply and spacing on the extracted ring
-------------------------------------------

The supply and spacing benches were run at the four crossings on the
extracted, re-centred ring, with the lock point of the ring notes (section
12). The runs used a scratch copy of the configuration under build/ with
the four crossings of section 1 added as corners and nothing else changed,
because ``--at`` cannot set the resistor and capacitor corners and several
rows name the tt corner. Each run was ``signoff sim`` of one bench at one
crossing, the supply bench with two workers and the spacing bench with
three samples on one core, one run at a time. Every figure comes from the
extracted ring with the other blocks as schematics.

The supply run at ss_cold and the spacing runs are of commit d6384cd,
whose lock point differs from that of 8f0b335 only where a first run lands
within 0.4 % of 800 MHz or a load run lands 0.5 to 1 % off. No run below
did either except the supply run at ff_hot, which stopped with an error
(ring notes, section 12) and was made again on 8f0b335. The runs at
ss_rc_low and ff_rc_high are of 8f0b335. The table gives
every figure that a row judges, with the row's limit.

==========  ==========  =====================  ===================  ==========  ======
bench       crossing    row                    value                limit       result
==========  ==========  =====================  ===================  ==========  ======
supply      ss_cold     supply_jitter          22.18                max 10 ps   miss
supply      ss_cold     supply_regulator_rail  23.15                max 5 ps    miss
supply      ss_cold     supply_buffer_rail     2.86                 max 3 ps    pass
supply      ff_hot      supply_jitter          6.72                 max 10 ps   pass
supply      ff_hot      supply_regulator_rail  8.01                 max 5 ps    miss
supply      ff_hot      supply_buffer_rail     1.32                 max 3 ps    pass
supply      ss_rc_low   supply_jitter          8.06                 max 10 ps   pass
supply      ss_rc_low   supply_regulator_rail  8.79                 max 5 ps    miss
supply      ss_rc_low   supply_buffer_rail     1.88                 max 3 ps    pass
supply      ff_rc_high  supply_jitter          no value             max 10 ps   fail
spacing     ss_cold     phase_spacing          3.46, 5.09, 3.84     max 10 ps   pass
spacing     ff_hot      phase_spacing          3.17, 4.66, 3.34     max 10 ps   pass
spacing     ss_rc_low   phase_spacing          2.84, 4.67, 3.00     max 10 ps   pass
spacing     ff_rc_high  phase_spacing          no value in 2 of 3   max 10 ps   fail
==========  ==========  =====================  ===================  ==========  ======

The figures that no row judges are given in the next table.

==========  ==========  ==================================================================================
bench       crossing    figures
==========  ==========  ==================================================================================
supply      ss_cold     band 3, code 261, quiet twin 805.17 MHz, tone parts 21.58, 22.70 and 2.73 ps,
                        drift +2.10, +2.10 and -0.01 ps
supply      ff_hot      band 10, code 255, quiet twin 804.43 MHz, tone parts 6.69, 7.91 and 1.26 ps,
                        drift -0.07, -0.06 and -0.01 ps
supply      ss_rc_low   band 7, code 192, quiet twin 802.13 MHz, tone parts 7.94, 8.68 and 1.84 ps,
                        drift -0.22, -0.20 and -0.01 ps
spacing     ss_cold     bands 2 and 3, codes 233 to 266, 796.1 to 805.9 MHz
spacing     ff_hot      bands 9 and 10, codes 238 to 253, 801.6 to 805.5 MHz
spacing     ss_rc_low   bands 6 and 7, codes 180 to 198, 799.2 to 801.7 MHz
==========  ==========  ==================================================================================

The spacing bench meets its row at three crossings. The regulator rail
misses at every crossing where it was measured, and the whole rail misses
at ss_cold and is met at ff_hot and ss_rc_low (the schematic gave 25.10
and 10.36 ps at ss_cold and ff_hot, section 7). The buffer rail again has
the least margin at ss_cold (2.86 against 3 ps). The supply runs took 7.8
to 9.5 minutes of CPU.

**Lock point at ff_rc_high.** Both benches stopped in the lock point's
first run at ff_rc_high (the supply bench and two of the three spacing
samples). On the planned band 10 at code 264 the ring ran near 640 MHz,
with rising edges of clk0 at 0.62, 2.25, 3.82, 5.38 and 6.93 ns, so the
mean from 4 to 8 ns held one whole cycle and the run was refused. The
planned band runs far below 800 MHz at this crossing, and 4 ns then hold
fewer than the two whole cycles that the mean needs. A first run that
averages over a number of cycles rather than a fixed time would remove the
cause. It was not made, because every figure of this round at tt, ss and
ff would have to be taken again, so these rows stay open at ff_rc_high.

**Drift of the mean edge shift at ss_cold.** At ss_cold the mean edge shift
of the whole rail and the regulator rail moves by 2.10 ps from the window's
first tone period to its second, against 0.16 ps or less at the sign-off
corners, so the chain has not settled with the tone on 120 ns after it
starts, and the figure still holds part of the start. The 120 ns lead was
not changed for this run, and why the cold chain settles more slowly was
not looked into.

12 Spacing and power bench run time
-----------------------------------

The spacing bench runs each of its 30 mismatch samples as a bench of its
own, and every sample finds its lock point from the plan with its window
as the check run (ring notes, section 12). A sample runs the decks of the
next table. The wall times come from the first 21 samples of ``signoff
sim -j 1 ... spacing --corner tt`` on 8b55228, one ngspice run at a time
on a machine that carried other simulations (load average 6 to 7 on eight
cores), and these samples gave the figures of the clean-clone run of
1137184 exactly.

==============================  ======================================  =====  ========  =====
deck                            state                                   decks  each (s)  share
==============================  ======================================  =====  ========  =====
``lock_regulator0``             regulator at the planned code and a     21     1.7       10 %
                                typical ring load, gmin stepping in
                                every sample
``lock_first``                  planned band and code from the held     21     4.1       24 %
                                ring, 8 ns
``lock_regulator_bNN_cNNN``     regulator at the check code and the     33     0.8       7 %
                                last run's ring load, guided
``spacing_cNNN``                the window, from the last run's ring    33     6.6       59 %
==============================  ======================================  =====  ========  =====

Twelve of the 21 samples ran a second window. Six of them
stepped back a band after their first window, because the chosen band
needed a code above the search code (samples 1, 7, 10, 12, 14 and 15).
The other six corrected the code, because their first window landed 2.3 to
2.9 % fast (samples 4, 8, 11, 16 and 20, on bands 8 and 9 above the planned
band 7) or 1.1 % slow (sample 21). The windows of samples 4, 11 and 16 put
the step from band 7 to band 8 at the search code at 1.3 to 1.7 %, where
the plan takes 4.0 %
from the clean-clone run of 48201cb, which was made before the trim tabs of
the low bits (ring notes, section 8.1). The plan was not changed here,
because a new step moves the lock point of these samples and so their
figures.

The levers below were measured and not kept, so the spacing bench is
unchanged.

* The bias and DAC held as sources in the window, at the levels of the
  code's operating point. Over samples 1 to 14 the CPU fell from 3.9 to
  3.3 minutes, but the clk0 period changed by -0.68 to +0.92 % from the
  window's first cycle to its last, against -0.04 to +0.09 % with the
  blocks in the deck. After a band or code step the regulator settles
  differently without them, and the window then no longer sees a settled
  ring.
* The window read from 1 ns in place of the wait after a band step, which
  would shorten 22 of the 33 windows by 3 to 9 ns. Read again from the
  records of those windows, the frequency moved by -0.10 to +0.09 %, but
  the spacing error moved by -0.36 to +1.06 ps (sample 4, 4.51 against
  5.57 ps), so the wait stays.

The run of all 30 samples on e3d0b40 (``signoff sim -j 2``) repeated the
clean-clone run of 1137184 in every figure of every sample, with errors of
1.558 to 5.376 ps (worst sample 26) and frequencies of 794.13 to
803.33 MHz. The table gives the CPU, summed over the samples as each
printed it. A chain deck's CPU grows with the machine's load, so the runs
compare only at the same load.

=======  ==================  ===========================================  =========
commit   run                 load                                         CPU (min)
=======  ==================  ===========================================  =========
1137184  clean clone, CI     every bench of the configuration, 8 cores    10.3
8b55228  samples 1 to 21     one core, load average 6 to 7                5.7
e3d0b40  30 samples          two cores, load average 5 to 7               11.3
=======  ==================  ===========================================  =========

The bench stays at about 16 s of CPU a sample on a machine with other
work, against the 12 s that 6 minutes for 30 samples allow. A sample runs
two or three chain decks, and each pays about 3 s of parsing and
subcircuit expansion, so the aim needs fewer decks a sample, for example a lock point that reaches its band without a
second window or a regulator operating point that converges without gmin
stepping.

The power bench was not changed. It shares the lock point, whose first run
now reads its mean from an earlier edge only where fewer than two whole
cycles end by 8 ns (section 13), which none of the sign-off corners meets.

13 Lock point at ff_rc_high
---------------------------

The lock point's first run now reads its mean from 4 ns to 8 ns only where
at least two whole ring cycles end in that span. Otherwise the mean starts
at the edge that leaves two cycles before 8 ns, because the run serves only
to choose the band and the first check code. At tt, ss and ff the ring
shows three or more whole cycles from 4 ns, so those lock points are
unchanged.

The supply bench on e3d0b40 was run once at ff_rc_high with the scratch
configuration of section 11 (``signoff sim`` with two workers, extracted
ring). The first run read band 10 at code 264 at 639.3 MHz, over the
cycles from 3.82 ns, which chose band 1. Its check runs read 829.90 MHz at
code 242 and 796.05 MHz at code 200, so the lock point is band 1 at code
200, and the quiet twin ran at 795.87 MHz. The table gives the figures.

=====================  =======  =========  =========  ======
row                    value    tone part  drift      limit
=====================  =======  =========  =========  ======
supply_jitter          22.59    22.46      +0.160     10 ps
supply_regulator_rail  23.86    23.55      +0.189     5 ps
supply_buffer_rail     1.72     1.43       -0.001     3 ps
=====================  =======  =========  =========  ======

The figures are in ps. The whole rail and the regulator rail miss their
rows at this crossing, as at ss_cold, and the buffer rail is met. The quiet
twin's frequency changed by -0.252 % across the buffer rail's window (10
to 110 ns) and by -0.021 % across the window of the other two runs, within
the bench's 0.3 %. Every operating point of the run fell to gmin stepping,
and the bench took 9.1 minutes of CPU.

The spacing bench on 31397a0 was run with three samples at the same
crossing (``signoff sim -j 2 --samples 3``), and every sample now locks.
The next table gives each sample's lock point and figure.

======  =========  ============  ===========  ==============  =========
sample  first run  lock point    window       phase_spacing   CPU (min)
======  =========  ============  ===========  ==============  =========
1       610.2 MHz  band 0, 218   799.14 MHz   4.771 ps        1.5
2       646.1 MHz  band 2, 229   801.14 MHz   5.137 ps        1.2
3       624.2 MHz  band 1, 226   797.18 MHz   4.490 ps        1.2
======  =========  ============  ===========  ==============  =========

Every sample meets the 10 ps row. The first run is band 10 at code 264,
and each sample took two or three windows. The clk0 period changed by
-0.15 to -0.36 % across the window, against -0.06 to +0.11 % at tt, so
these windows see a ring that is still settling.

Band 1 needs code 200, so it reaches 800 MHz well below the search code,
and the band line suggests that band 2 does too. The search would then
keep band 2 or above, which the check runs do not test, because they step
only downwards. The figures above are thus those of a ring at 800 MHz on
band 1, which may not be the band that the loop locks on at this crossing.
The same holds for the spacing samples, whose codes lie 43 to 54 below
the search code.

14 Lock point on the trimmed bank
---------------------------------

The lock point's plan (ring notes, sections 9 and 12) was set before the
trim tabs of the low bits, and it put the step from band 7 to band 8 at
the search code at 4.0 % at tt. The tabs leave that step at 1.5 to 1.7 %,
so the plan misjudged which band holds 800 MHz. That cost second windows,
and it left samples below the band that the search keeps, because the
check runs only stepped downwards.

14.1 Plan
~~~~~~~~~

Each process now has the plan of the next table. The step is that from the
planned band to the band above at the search code, and the band line,
whose slope is the period that a band adds as a share of band 0's, gives
every other band.

=======  =====  =====  =================  ==========  =========
process  band   code   gain (MHz a code)  step        band line
=======  =====  =====  =================  ==========  =========
tt       7      268    0.56               1.6 %       0.029
ss       3      250    0.45               2.9 %       0.033
ff       10     264    0.72               2.3 %       0.032
=======  =====  =====  =================  ==========  =========

The figures come from the tuning bench's own table in the clean-clone run
of 1137184 (extracted ring) and from the spacing windows of that run. At tt
band 7 reaches 800 MHz at code 268, the DAC gain is 0.561 MHz a code, the
step from band 7 to band 8 is 1.53 % at code 0 and 1.68 % at code 511, and
the period line through bands 2 to 12 has a slope of 0.0296 at code 511.
The windows of samples 4, 11 and 16 put the same step at 1.5 to 1.65 %,
and the windows of all 30 samples put bands 3 to 9 within 0.3 % of a line
of slope 0.029 through band 7. At ss band 3 reaches 800 MHz near code 250
and steps by 2.9 % to band 4. At ff band 10 misses 800 MHz at the search
code by 0.5 %, and a slope of 0.032 gives the 2.5 % step from band 9 to
band 10 of the table, where the ring locks.

At ff the first run stays at code 264, above the DAC's carry at 256,
because a reading moved across the carry to the search code can come out
up to 0.5 % fast, which would carry band 10 over 800 MHz. At ss, 8 of 30
samples took a second window, each on a band estimated within 0.11 % of
800 MHz at the search code that then ran up to 0.6 % below its estimate.
A first run at code 264 at ss gave 9 such samples (f 797.04 to
804.23 MHz, worst 5.703 ps, 10.0 minutes at a first run of 5.12 s), so ss
stays at code 250.

14.2 Band and code
~~~~~~~~~~~~~~~~~~

The first run (8 ns from the held ring, read 0.4 % low) estimates the
planned band at the search code, and the plan gives every other band
there. The first window goes to the highest band that the plan puts no
more than 0.25 % below 800 MHz, at the code that the gain gives for
800 MHz and never above the search code. A band whose own window, through
the gain or the secant of its runs, puts it below 800 MHz at the search
code gives way to a lower band. A window that puts the band above at
least 0.3 % over 800 MHz moves the lock point up to the highest band that
reaches it. The 0.3 % covers the DAC's carry, below which a window reads
the search code fast. Every sample prints its band at the search code
and the estimate of the band above, as in this line of sample 18:

``lock point: band 7 at code 270 800.15 MHz, at the search code band 7 801.3 MHz and band 8 788.6 MHz``

A regulator operating point at a code and load that the sample has
already solved is taken from that run. No deck of the clean-clone run of
1137184 repeated another deck of its sample (the decks were compared
without their title lines), so this spares a deck only where a band
change lands on a code already run.

14.3 Results
~~~~~~~~~~~~

The spacing bench was run with ``signoff sim -j 2`` and MODEL_JOBS=2, 30
samples, extracted ring. The run of 60f644a repeated the clean-clone run
of 1137184 in every figure of every sample. The CPU is the sum over the
samples as each printed it. The machine carried other simulations in
every run, and the 8 ns first run, a deck that no change touched, shows
the load. The next table gives the runs.

==========  ======  ===========  =======  ========  =============  ==================  =========  =========
commit      corner  two windows  windows  bands     f (MHz)        phase_spacing (ps)  first run  CPU (min)
==========  ======  ===========  =======  ========  =============  ==================  =========  =========
60f644a     tt      12           42       3 to 9    794.13-803.33  5.376 (sample 26)   5.91 s     11.6
9bf5e7f     tt      2            32       3 to 11   798.47-804.92  5.194 (sample 8)    5.74 s     10.0
83dc3af     ff      14           45       3 to 15   792.99-807.00  5.907 (sample 26)   10.62 s    22.2
83dc3af     ss      8            38       1 to 4    797.48-804.43  5.695 (sample 8)    5.26 s     9.9
==========  ======  ===========  =======  ========  =============  ==================  =========  =========

The first-run column is the mean CPU of that deck in the run, which shows
the machine's load. At tt the run of 83dc3af before the last change at ss
gave the same figures in every sample with 8.0 minutes of CPU at a first
run of 4.50 s. The tt, power and supply runs were made on 9bf5e7f, whose
plan differs from that of 4133115 only at ss.

At tt eleven samples moved up to the band that the search keeps, ten by
one band (samples 1, 4, 6, 7, 11, 16, 20, 24, 26 and 27) and sample 8 by
two, from band 9 at code 199 to band 11 at code 267. The figures of these
samples moved by -0.63 to +0.05 ps, and those of the 19 samples on the
same band by up to 0.27 ps, because every window now starts from a first
run at code 268. The worst sample is now sample 8 at 5.194 ps, within the
10 ps row. Sample 23 was sent to band 8 within the margin and gave way,
and sample 15's band 6 ran at 799.7 MHz at the search code and gave way.

At ff the ring of a sample ranges over bands 3 to 15, and the band line
does not hold the carries from band 7 to band 8 (1.07 %) and from band 11
to band 12 (1.69 %) of the table, so 14 samples took a second window and
one a third. The clean-clone run of 1137184 ran the spacing bench at tt
only, so ss and ff have no run before the change.

The power bench on 9bf5e7f at tt locked on band 7 at code 266 (800.13 MHz
in its window), where the clean-clone run of 1137184 locked on band 7 at
code 263 (797.67 MHz). Its total rose from 12.342 to 12.438 mW, of which
0.032 mW is the counter (0.001 mW before). It draws about 48 µA from the
start to 2 ns and settles to 0.6 µA after 8 ns, so its own start from the
operating point differs at this code. That start was not looked into. The power row allows 22 mW.

The supply bench on 9bf5e7f at tt (``signoff sim -j 2``, MODEL_JOBS=2)
locked on band 7 at code 266, where its runs on e3d0b40 and 31397a0
locked on band 7 at code 263, and its quiet twin ran at 801.10 MHz against
799.25 MHz. It gave 9.758, 10.543 and 1.725 ps for the whole rail, the
regulator rail and the buffer rail, against 9.242, 10.097 and 1.749 ps
(Regulator, DAC and reference notes, section 26), and took 7.1 minutes of
CPU and 3.9 minutes of wall time. The whole rail stays within its 10 ps
and the regulator rail misses its 5 ps, as before. The two vddr runs rose
by about 0.5 ps, which is as much as the start of the record alone moves
them (same section), so this run cannot tell how much of the rise follows
the code.

14.4 Levers not kept
~~~~~~~~~~~~~~~~~~~~

The first run was tried with the bias and DAC held as sources at the
levels of its operating point, which took its deck from 4.50 to 2.84 s.
The reading then moved against the windows, so 5 samples took a second
window, samples 7 and 25 moved down a band, and the 30 samples took
8.4 minutes of CPU against 8.0. It was withdrawn.

The aim of 6 CPU minutes for the 30 samples is not met. After the change
a sample at tt runs four decks, of which the window costs about half and
the first run more than a quarter. 27 of the 32 windows follow a band
change, so they wait 4 to 10 ns before their four cycles. The 3 to 4 s of
parsing and subcircuit expansion in each of the two chain decks, and the
gmin stepping of the first regulator operating point in every sample,
remain. Under the same load the 30
samples fell from 11.6 to 10.0 minutes.
