.. ------------------------------------------------------------------------------
.. noise.rst    jitter budget at 800 MHz and its failures
.. ------------------------------------------------------------------------------

Noise budget notes
==================

1 Design
--------

ngspice has no periodic noise analysis and its devices are silent in
transient, so every figure here is an estimate. It combines sensitivities and
device noise simulated on the schematic with wire-load estimates, and the
fitted loop model. The budget (model/noise.py) runs at one corner after the
model fit and takes about two minutes of CPU with two ngspice processes.

The budget is the function ``noise.estimate(corner, params, workdir)``, which
takes the fitted model parameters and returns the figures below. Run alone
under ``signoff sim``, ``python3 -m model.noise`` fits the model at the
corner, runs the budget and prints them.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``jitter_ps``
     - integrated jitter at 800 MHz, 10 kHz to 50 MHz, root sum of squares
       of every term
   * - ``chain_jitter_ps``
     - the regulator chain's term alone
   * - ``spur_dbc``
     - the limit cycle's fundamental, relative to the carrier

The lock point is the band nearest 800 MHz at the search code, and the DAC
code on that band where the fitted table reaches 800 MHz. The ring's vreg and
average current there are interpolated from the tuning points of that band.

1.1 Ring sensitivity
~~~~~~~~~~~~~~~~~~~~

The ring with its eight buffers and their clock loads runs from a source at
the lock point's vreg. Sixteen triangles of 6 fC and 4 ps are injected into
ph0, four cycles apart and stepped by 1/16 of a cycle, so they sample the
whole cycle once. A second run of the same deck without the kicks is the
reference. The edges of ph0 in both runs are paired one by one, and the mean
difference over the edges between two kicks, less that before the kick, is
the kick's edge shift. The first 1.5 cycles after a kick are skipped while the
amplitude recovers. The sensitivity g(x) is the edge shift per injected charge
(s/C) against the phase x of ph0, with x = 0 at the rising mid-swing crossing.

The run used to hold thirty-two kicks and lasted 173 ns at 800 MHz, with
28096 time points in each of its two transients. Sixteen kicks need 93 ns
and 15082 points. The table compares the sensitivity of both at the lock
point, the thirty-two kicks from the clean-clone run of 48201cb and the
sixteen from runs of the same decks on 671f121 (extracted ring).

=========  ======================  ======================
corner     32 kicks, rms (range)   16 kicks, rms (range)
=========  ======================  ======================
tt         0.108 (−0.181, 0.165)   0.102 (−0.165, 0.167)
ss         0.110 (−0.159, 0.194)   0.109 (−0.160, 0.192)
=========  ======================  ======================

Values are in ps/fC. The sixteen kicks miss the steep flank just after the
rising crossing, so the rms reads up to 6 % low. The ring devices' share of
the total printed as 0.00 ps at every corner of the 48201cb run, so no
figure of the budget moves. The model bench printed every figure of the
budget as before to six digits at tt, ss and ff (model notes, section 7.22).
The kicked and clean runs now take 100 steps a cycle, 7668 points each,
which moved the rms at tt from 0.1120 to 0.1117 ps/fC and the range from
(−0.165, 0.163) to (−0.182, 0.161) on scratch copies of 8b55228 (model
notes, section 7.25).
Kicks three cycles apart were tried first (section 3.5).


1.2 Device noise
~~~~~~~~~~~~~~~~

The ring is frozen at six points spread over one eighth of its cycle. At each
point every ring node is held at its voltage from the reference run by a
source, and `.noise` gives the current of the eight sources summed through
current-controlled sources. ngspice reports each device's part of that
output, split into its 1/f part and the rest, at 10 kHz to 100 MHz. Each
device is assigned to the node on its drain, and node k at a frozen time t is
at phase (t − d\ :sub:`k`)/T of the ph0 cycle, where d\ :sub:`k` is the
node's measured delay. Because every node carries the same devices, the six
points give 48 phases for each device position (main PMOS and NMOS, keepers,
start devices, bank switches).

1.3 Ring phase noise
~~~~~~~~~~~~~~~~~~~~

The sensitivity and the sources are combined by the Hajimiri method, written
in time rather than in charge normalised to q\ :sub:`max`. A device of white
current density S\ :sub:`w`\ (x) adds the cycle mean of g²S\ :sub:`w` to the
slope of the edge error's random walk, and a device of 1/f density
α(x)²·S(f) adds the square of the cycle mean of g·α, because only the
sensitivity's mean converts slow noise. For the whole ring the single-sided
timing density is

   S\ :sub:`t`\ (f) = Σ [⟨g² S\ :sub:`w`\ ⟩ + ⟨g α⟩² S(f)] / (2πf)²,

summed over every device instance, and L(f) = (2π·800 MHz)² S\ :sub:`t` / 2.

1.4 Regulator chain
~~~~~~~~~~~~~~~~~~~

The bias, the DAC at the lock code and the regulator run `.noise` from 10 kHz
to 100 MHz at vreg in the regulator bench's noise deck, with the ring's
average current at the lock point drawn by a current sink. The density
S\ :sub:`v` reaches the ring as frequency noise K·√S\ :sub:`v`, where K is
the fitted table's slope at the lock point divided by the measured window
over 512 codes, so S\ :sub:`t` = K² S\ :sub:`v` / (f² (2π·800 MHz)²).

1.5 Loop
~~~~~~~~

The loop is the linearised model of model/budget.py: a decision every
reference cycle, the tracking gear's PI gains (the model bench's rule for the
fitted DAC gain), a latency of four reference cycles, the fitted regulator and
the ring as an integrator. The sources reach the output as follows.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Source
     - Path to the output
   * - ring devices
     - free-running density times \|1/(1+G)\|²
   * - regulator chain
     - free-running density times \|1/(1+G)\|²
   * - sigma-delta dither
     - first-order shaped code error, variance 1/12 code², held for a
       reference cycle, through the regulator and the ring, times
       \|1/(1+G)\|². Without the loop it is k·T\ :sub:`ref`/(√12·f\ :sub:`ring`),
       2.9 ps at 0.8 MHz a code.
   * - TDC quantisation
     - white detector error up to 50 MHz, divided by the detector gain,
       times \|G/(1+G)\|²
   * - limit cycle
     - the proportional step times (latency + 1), a triangle, added as its
       rms

The TDC is an eight-level mid-rise quantiser with thresholds every T/8. For a
Gaussian edge error of σ its best linear gain is E[Q′] and it leaves the
variance E[Q²] − (gain·σ)². While σ stays well inside one step this is the
bang-bang detector dithered by the ring's jitter, with gain √(2/π)/σ and
variance 1 − 2/π. σ is the rms edge error at the detector over 1 kHz to
50 MHz, which itself depends on the gain, so it is found by iteration.

The integrated jitter is the root sum of squares of the five terms, each
integrated from 10 kHz to 50 MHz at 800 MHz. spur_dbc is the fundamental of
the limit cycle at 100 MHz / (2·(latency + 1)) = 10 MHz, which is the one
tone of the locked model that the reference clock produces. The model has no
path that repeats once every reference cycle in lock (the samplers reach the
ring only through the buffers, and the code moves only with a decision), so a
tone at 100 MHz itself is not estimated.

Left out of the budget are the noise of the samplers, the reference and the
buffers, aliasing of ring noise above 50 MHz by the sampled detector, and
gate leakage noise.

2 Results
---------

The budget of commit 5d8e6a5 was run by ``signoff sim`` at each corner on the
schematic blocks of commit c23126c, which still carry the first-cut regulator
chain, after the model fit of that commit at the same corner. Every figure is
a model estimate from the schematic's `.noise` and kicks. The ring's part is
listed first.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Ring at the lock point
     - tt
     - ss
     - ff
   * - band, code
     - 8, 266.5
     - 7, 265.0
     - 13, 270.5
   * - vreg (V), ring current (mA)
     - 1.233, 2.32
     - 1.267, 2.63
     - 1.225, 2.62
   * - frequency with vreg held (MHz)
     - 800.8
     - 801.7
     - 804.8
   * - edge shift per charge (ps/fC), least to greatest
     - −0.32 to 0.34
     - −0.24 to 0.27
     - −0.37 to 0.32
   * - white period jitter (ps rms)
     - 0.134
     - 0.136
     - 0.134
   * - flicker corner (MHz)
     - 3.5
     - 3.8
     - 3.0
   * - free-running L(1 MHz) (dBc/Hz)
     - −104.5
     - −104.1
     - −104.9
   * - share at 1 MHz: main NMOS, main PMOS, keepers
     - 82, 15, 3 %
     - 87, 10, 3 %
     - 76, 21, 3 %

The main NMOS dominate through their flicker noise, even at twice the
minimum length. The white period jitter agrees with the thermal estimate of
the model bench (0.118 ps at tt from the ring's power). The loop and the
budget's terms follow.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Loop and jitter at 800 MHz, 10 kHz to 50 MHz
     - tt
     - ss
     - ff
   * - ring gain (MHz/V), DAC gain (MHz a code)
     - 1719, 1.355
     - 1334, 1.077
     - 2105, 1.652
   * - chain at vreg, 10 kHz, 1 MHz, 20 MHz (nV/√Hz)
     - 898, 168, 35
     - 958, 174, 42
     - 776, 148, 32
   * - tracking kp, ki (code a decision)
     - 0.0625, 0.00269
     - 0.0781, 0.00317
     - 0.0508, 0.00220
   * - edge error at the detector (ps rms)
     - 270.2
     - 227.3
     - 272.8
   * - bandwidth (MHz), phase margin (°)
     - 0.65, 24
     - 0.65, 25
     - 0.65, 24
   * - ring devices (ps rms)
     - 7.01
     - 7.30
     - 6.70
   * - regulator chain (ps rms)
     - 269.90
     - 226.98
     - 272.42
   * - sigma-delta dither (ps rms)
     - 3.52
     - 2.66
     - 4.75
   * - TDC quantisation (ps rms)
     - 10.12
     - 8.76
     - 10.17
   * - limit cycle (ps rms)
     - 3.06
     - 3.04
     - 3.03
   * - total (ps rms)
     - 270.2
     - 227.3
     - 272.8
   * - limit-cycle tone at 10 MHz (dBc)
     - −39.3
     - −39.4
     - −39.4
   * - CPU with ngspice (s)
     - 118
     - 118
     - 137

The edge error lies far past one TDC step at every corner, so the loop would
not hold the lock that the budget assumes, and the figures say only how far
the chain is from its budget.

The budget of commit a6fa7a8 was then run by ``signoff sim`` at each corner on
the redesigned chain (pfet threshold window references with fast charge,
cascoded pass device, 10 kohm ladder, commit 364f9ac) with the tracking gains
of commit 06adc01 (kp 76/256 and ki 28/4096 for 0.65 MHz a code). With this
chain the model fit's regulator step fails at tt (vreg moves −2.7 mV on the
code step, because vreg is still settling before it), so these runs take the
tuning sweep and the window of the new chain and the regulator's fitted
response of the first-cut chain at the same corner (32.3 MHz and a damping of
0.85 at tt). The loop equations on the same spectra move the totals by at
most 0.6 ps for any regulator from 20 MHz (damping 0.7) to 50 MHz, because
the regulator only shapes the dither and adds lag far
above the loop's bandwidth. The table lists the figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Redesigned chain, 800 MHz, 10 kHz to 50 MHz
     - tt
     - ss
     - ff
   * - band, code
     - 6, 275.2
     - 0, 448.2
     - 25, 276.2
   * - edge shift per charge (ps/fC), least to greatest
     - −0.31 to 0.24
     - −0.30 to 0.45
     - −0.28 to 0.18
   * - white period jitter (ps rms)
     - 0.135
     - 0.165
     - 0.112
   * - free-running L(1 MHz) of the ring (dBc/Hz)
     - −104.4
     - −102.9
     - −105.9
   * - ring gain (MHz/V), DAC gain (MHz a code)
     - 2250, 0.825
     - 1887, 0.629
     - 2435, 0.950
   * - chain at vreg, 10 kHz, 1 MHz, 20 MHz (nV/√Hz)
     - 177, 22, 20
     - 197, 28, 20
     - 185, 19, 20
   * - tracking kp, ki (code a decision)
     - 0.234, 0.00537
     - 0.309, 0.00708
     - 0.203, 0.00464
   * - edge error at the detector (ps rms)
     - 15.7
     - 17.1
     - 14.3
   * - bandwidth (MHz), phase margin (°)
     - 4.78, 42
     - 4.40, 43
     - 5.24, 42
   * - ring devices (ps rms)
     - 1.90
     - 2.35
     - 1.52
   * - regulator chain (ps rms)
     - 12.88
     - 14.50
     - 11.12
   * - sigma-delta dither (ps rms)
     - 2.37
     - 1.71
     - 3.01
   * - TDC quantisation (ps rms)
     - 4.67
     - 4.79
     - 4.55
   * - limit cycle (ps rms)
     - 6.98
     - 7.00
     - 6.96
   * - total (ps rms)
     - 15.68
     - 17.05
     - 14.29
   * - limit-cycle tone at 10 MHz (dBc)
     - −32.2
     - −32.1
     - −32.2
   * - CPU with ngspice (s)
     - 155
     - 141
     - 156

At ff the ring held at the interpolated vreg runs at 821 MHz, 2.6 % fast,
because the tuning points of band 25 are far apart in code, and its
sensitivity is taken there. The plot doc/plots/phase_noise.png shows the tt
run of this table by source,
drawn by ``python3 -m model.phase_noise_plot`` from the run's spectra file.
The limit cycle is a tone and is not drawn. The chain now sets the noise
from 10 kHz to about 3 MHz, and the TDC's quantisation and the dither take
over above the loop's bandwidth.

3 Failures found
----------------

3.1 Start-up cycles in the period fit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first version fitted one period and one offset for each window between
kicks to the kicked run alone. In a trial at tt with band 12, vreg held at
1.2 V (a 676 MHz ring) and kicks of 3 fC, its first window held the start-up cycles (the
first period was 1582 ps against 1479 ps), which biased the period and put
about −10 ps on every kick, so the sensitivity read −3.5 ps/fC at every phase.
Edges before 8 ns are now left out.

3.2 Drift of the held ring
~~~~~~~~~~~~~~~~~~~~~~~~~~

In the same trial, with vreg held by a source, the ring's period still
drifted slowly over the 170 ns run, so the fitted shifts depended on when a kick came as well as on
its phase, and neighbouring phases disagreed by up to 0.5 ps/fC. A quadratic
or cubic drift term in the fit left 0.05 to 0.1 ps/fC of scatter against a
peak of 0.35 ps/fC. The clean run without kicks is now the reference, edge
by edge, which removes any drift at the cost of a second transient (about
55 s of CPU). The sensitivity is then a smooth curve, from −0.32 to
+0.34 ps/fC in the tt run of section 2.

3.3 Sign-detector gain with a noisy chain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the bang-bang gain √(2/π)/σ alone, the iteration for σ ran away with the
first-cut chain's noise: the gain fell as σ rose, the loop narrowed, and the
budget ended at σ = 4.4 ns, 0.07 MHz of bandwidth and 3° of margin, far
outside the TDC's range. The detector is now the eight-level TDC, whose gain
stops falling at one unit of T/16 once σ passes a step. The budget then says
plainly that the loop leaves its bang-bang regime, and prints the edge error
it would have.

3.4 Integrated jitter and the chain's share
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The jitter row (at most 15 ps at the worst corner) and the chain's budget
(7.5 ps) are missed. The regulator chain sets both, and each attempt is
recorded below with the budget's figures at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Change
     - Total (ps rms)
     - Chain (ps rms)
     - Bandwidth (MHz)
   * - First-cut chain (0.75 MHz reference filter, a resistor for the
       ring in its noise deck), tracking gains for 0.9 MHz a code
       (kp 24/256, ki 16/4096)
     - 270.2, 227.3, 272.8
     - 269.9, 227.0, 272.4
     - 0.65, 0.65, 0.65
   * - Redesigned chain, tracking gains for 0.65 MHz a code (kp 76/256,
       ki 28/4096)
     - 15.7, 17.1, 14.3
     - 12.9, 14.5, 11.1
     - 4.78, 4.40, 5.24

In the first attempt the chain left 898, 168 and 35 nV/√Hz at vreg at 10 kHz,
1 MHz and 20 MHz (tt), mostly from the reference core and its filter. Through
1.72 GHz/V that edge error (270 ps) lies far past one TDC step, so the
tracking gear's gain falls to its floor and the loop narrows to 0.65 MHz.
The same budget with the chain replaced by a white 21 nV/√Hz at vreg (the
plan's figure for 7.6 ps in a fixed 3 MHz loop) gave 12.0, 8.7 and 15.9 ps
from the chain, because the bang-bang gain falls with the dither that the
chain itself causes.

In the second attempt the redesigned chain leaves 177, 22 and 20 nV/√Hz, but
the narrower window raises the ring's gain to 2.25 GHz/V at tt, and the chain
still gives 12.9 to 14.5 ps. The new tracking gains set a wide loop (4.4 to
4.8 MHz, above the specification's 4 MHz) and a larger proportional step, so
the limit cycle grows to 7 ps and its tone to −32 dBc, which misses the
stretch row for the reference spur (−35 dBc) that the first gains met at
−39 dBc. The loop equations
were run again on the tt and ss spectra of this attempt with the tracking
gains and the chain's noise power scaled.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Change on the second attempt's spectra
     - Total tt, ss (ps)
     - Chain tt, ss (ps)
     - Bandwidth tt, ss (MHz)
   * - tracking gains × 0.7
     - 15.4, 17.1
     - 13.9, 15.7
     - 3.2, 2.8
   * - tracking gains × 0.5
     - 17.5, 19.7
     - 16.5, 18.7
     - 1.7, 1.5
   * - chain noise power × 0.5
     - 12.7, 13.6
     - 9.1, 10.2
     - 5.7, 5.4
   * - chain noise power × 0.25
     - 11.2, 11.7
     - 6.6, 7.5
     - 6.2, 5.9

No choice of tracking gains brings the total under 15 ps at ss, because
narrowing the loop leaves more of the chain and widening it adds
quantisation and limit cycle. The chain's budget of 7.5 ps needs about half
of the present density at vreg (a quarter of the power) below the loop's
bandwidth, or a ring gain about half as large. Both rows stay unmet until
the chain changes.

3.5 Kicks three cycles apart
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Sixteen kicks three cycles apart (73 ns at 800 MHz, 11881 time points) were
tried first, because the records of 48201cb showed no kick's shift moving by
more than 0.0016 ps/fC when only the edges up to three cycles after it were
read. In the model bench at ss on 88a8924 the run split the shift of the two
kicks next to the falling crossing as 0.311 and 0.065 ps/fC, where the
thirty-two kick run gave 0.191 and 0.188, and the split moved with the
cycles skipped after a kick (0.288 to 0.350 for one to two cycles). The
cause was not traced. Four cycles apart give 0.192 and 0.186 at ss, and
they were kept.

3.6 Ring devices' share
~~~~~~~~~~~~~~~~~~~~~~~

The budget prints the ring devices' share as 0.00 ps and a free-running
L(1 MHz) of -171.5 dBc/Hz at tt (-173.2 dBc/Hz at ff), while the same run
gives a thermal period jitter of 0.076 ps at 800 MHz. A white period jitter
of 0.076 ps corresponds to about -115 dBc/Hz at 1 MHz by the usual relation
L(Δf) = f0³σ²/Δf², so the conversion from the sensitivity and the device
noise to the ring's phase noise loses about five orders of magnitude. The
step at fault has not been traced. Filtered by the loop above its bandwidth
of about 3.5 MHz, a ring at -115 dBc/Hz would add about 0.3 ps to the total,
so the jitter rows, missed by the chain's share, keep their verdict, but the
ring's flicker part is not known until the conversion is mended.
