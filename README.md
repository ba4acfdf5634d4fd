# cutdwell-laneclock

## 1 Design

cutdwell-laneclock is an all-digital PLL for the receive side of a four-lane
serial-link macro on SKY130. From a 100 MHz reference it delivers eight evenly
spaced clock phases at 600, 700 or 800 MHz (frequency words 6, 7 and 8), which
clock the four-times-oversampling samplers of every lane at up to 1.6 Gb/s. It
runs from 1.8 V ±5% over -40 to 125 °C.

A four-stage pseudo-differential ring runs from its own regulator, and a 5-bit
binary MIM bank on every ring node selects the band. After enable, an
adaptive-dwell binary search picks the band with a TSPC counter of ring edges.
Each of its five steps ends as soon as the accumulated count error decides the
sign, or at a cap. A register bit removes the early exit, which gives the
conventional fixed-dwell search. The counter then powers down, and the fine
loop tracks with a phase-sampling TDC of eight sense-amplifier flip-flops
alone. Its proportional-integral filter, clocked by the reference, drives a
first-order sigma-delta modulator and a 9-bit R-2R DAC that sets the
regulator's reference, and so the ring supply.

```
 ref 100 MHz --> refbuf --+--------------> saff x8 --tdc_q[7:0]--+
                          |                  ^ (clk_k, clk_k+4)   |
                          +--> counter <-clk0+                    v
                               cnt[4:0] -----+-----------> laneclock_ctrl (sky130_fd_sc_hd, reference domain)
                                             |       start-up | search | TDC decode | PI | sigma-delta | lock | registers
 bias --> dac (R-2R, 9 b) <--dac[8:0]--------+------------- band[4:0], start, enables <-+
            | vdac                           |
            v                                |
 vdd --> ldo (PMOS pass, 5T OTA, MIM) --vreg--> ring (4 stages, band bank) --ph[7:0]--> clkbuf x8 --clk[7:0]--> 60 fF spines
```

## 2 Results

The regulator chain, the ring's window and the band bank were redesigned after
the first loop, because the ring's gain from vreg turned every disturbance of
vreg into jitter. The window's references now follow a pfet_01v8 threshold, the
ring runs higher in a 0.2 V window, and the DAC gain at 800 MHz fell from 1.1 to
1.65 MHz a code to 0.41 to 0.72. Nothing is drawn yet, so every figure comes
from the schematic with wire-load estimates or from the model fitted to it.

The start sequence was then changed so that the ring's start pulse holds
until vreg has risen: the regulator comes up with the bias, with a start
assist on its pass gate, and the bias settles inside the charge window down to
-40 °C. The table gives each row's worst figure over tt, ss and ff, with the
corner in brackets. Most come from a clean-clone run of `.ci/run` on commit
685014c, and the rest from development runs of the bench named, at the commit
given.

| Row | Limit | Worst figure | Source and run | Status |
|---|---|---|---|---|
| lowest frequency, band 31 at code 0 | ≤ 600 MHz | 481.1 MHz (ff) | schematic, tuning bench, clean-clone run of 685014c | met |
| highest frequency, band 0 at code 511 | ≥ 800 MHz | 962.7 MHz (ss) | schematic, tuning bench, clean-clone run of 685014c | met |
| adjacent band overlap | ≥ 0.25 band | 0.91 | schematic, tuning bench, clean-clone run of 685014c | met |
| DAC gain at 800 MHz | ≤ 0.8 MHz a code | 0.794 (ff) | schematic, tuning bench, clean-clone run of 685014c | met |
| band margin at the search code | ≥ 2 bands | -5.29 (ff), 2.90 at ss | schematic, tuning bench, clean-clone run of 685014c | unmet at ff |
| drift margin in lock, -40 to 125 °C | ≥ 0.1 window | 0.095 (ff) | schematic, tuning bench, clean-clone run of 685014c | unmet at ff |
| ring start from vreg = 0 | ≤ 200 ns | 172.0 ns (ss) | schematic, start-up bench, clean-clone run of 685014c | met |
| ring start at ss and -40 °C | ≤ 200 ns | 175.3 ns | schematic, start-up bench, clean-clone run of 685014c | met |
| count errors at bands 1, 16 and 31 | 0 | 0 (capture 2.1 to 5.9 ns) | schematic, counter bench, clean-clone run of 685014c at tt and ff, and a run of the bench's fix at ss | met; the clean-clone run at ss ended 5.5 ns after its last edge, before the count moved, and the bench now holds a reference period |
| lock time, adaptive dwell | ≤ 2 µs | 2.10 µs (ff), 1.53 at ss | model, clean-clone run of 685014c | unmet at ff |
| lock time, fixed dwell | ≤ 4 µs | 3.88 µs (ff) | model, as above | met |
| band disagreements between modes | 0 | 0 | model, as above | met |
| range flag misses | 0 | 37 (ff), 32 at tt | model, as above | unmet |
| search error over acquisition window | ≤ 1 | 0.474 (ff) | model, as above | met |
| loop bandwidth | 2 to 4 MHz | 1.61 (ff), 4.87 (ss), 3.15 at tt | model, as above | unmet at ss and ff |
| integrated jitter at 800 MHz | ≤ 15 ps | 25.0 ps (ff) | model estimate, noise budget, as above | unmet |
| regulator chain's jitter | ≤ 7.5 ps | 23.3 ps (ff) | model estimate, noise budget, as above | unmet |
| supply-induced jitter | ≤ 10 ps pp | 21.3 ps (ff), 11.1 at tt | schematic, supply bench, clean-clone run of 685014c | unmet |
| the same tone on the regulator rail alone | ≤ 5 ps pp | 22.4 ps (ff) | schematic, supply bench, clean-clone run of 685014c | unmet |
| the same tone on the buffer rail alone | ≤ 3 ps pp | 1.80 ps (ss) | schematic, supply bench, clean-clone run of 685014c | met |
| DAC carry glitch | ≤ 1 code | 18.0 codes (ff) | schematic, DAC bench, clean-clone run of 685014c | unmet |
| adjacent phase spacing, 30 samples | ≤ 10 ps | 8.60 ps, 30 of 30 within 10 ps (tt) | schematic, spacing bench, clean-clone run of 685014c | met |
| power at 800 MHz | ≤ 22 mW | 12.0 mW (tt), analog blocks | schematic, power bench, clean-clone run of 685014c | met |
| closed loop on transistors | locked, TDC error within ±1 | 8 edges and error ±1 in every one of ten cycles at tt and ss; ff not finished | schematic, loop bench development runs of c72f069 and 3a1a3eb | unmet (run time, lock check at tt, ff) |
| model against transistors | ≤ 20 % | 112 % (tt), 100 % (ss) | model and schematic, loop bench development runs of c72f069 and 3a1a3eb | unmet |
| logic bench failures | 0 | 0 of 28 cases | logic with model, 149b12a | met |
| unknown outputs after reset | 0 | 0 | Icarus, 149b12a | met |
| setup and hold slack, routing | ≥ 0, 0 | no flow yet | flow | not built |

The regulator chain meets its bandwidth (33.5 MHz at ss; 26.7 MHz at ff,
125 °C and 1.71 V in a run of 54dfe00), phase margin (57.4° at ff), headroom
(157 mV at ss), noise (27.7 nV/√Hz at ss) and reference rejection (33.1 dB at
ss), from the clean-clone run of 685014c. It misses rail rejection at vreg
(14.9 dB at ss against 30 dB) and reference settling (3 to
4 mV off at 250 ns). The DAC is monotonic with a DNL of 0.25 LSB at worst (ff), but at ss and
-40 °C its switches leave a DNL of 7.97 LSB (same run). The loop's agreement with
the model misses because the fitted table comes from the tuning sweep 12 to
23 ns after the start's release, while the regulator still settles over
microseconds, so the table sits 55 to 60 MHz above the settled ring. The
crossings runs are recorded in the crossing notes. Every unmet row stands in
`signoff/pending` with its reason, and the design notes give the causes and
each attempt.

## 3 Getting started

The project needs these tools on the machine, each where the `chip` machine
image puts it:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off command; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with d_cosim | every transistor bench and the loop with the logic co-simulated |
| Verilator 5 | the co-simulated logic in the transistor loop, and lint |
| Icarus Verilog 13 | the loop model, the logic bench and the reset test |
| Yosys with read_slang | synthesis check of the logic |
| sky130A under `$PDK_ROOT` | device models (`libs.tech/combined`) and standard cells |
| Python 3 with NumPy and pytest | benches, fits, the noise budget and their tests |
| matplotlib (optional) | only to redraw the committed plots under `doc/plots/` |

On a fresh machine, the main job runs the loop model at the typical corner. It
simulates the block benches at tt, fits the model, estimates the noise budget
and then runs the search and lock for words 6, 7 and 8 in both dwell modes:

```
make model
```

It prints the corner, each block run and each case as it finishes, then the
sign-off verdict on the model rows, the band, final code and lock time for
words 6, 7 and 8 in both modes, and the figures. A missed row is printed, not
made a make failure. `MODEL_JOBS` sets the number of parallel simulations (all
cores by default), and `CORNER=ss` picks another corner.

The tests build everything from source, run the unit tests and then
`signoff run signoff/laneclock.toml` over every bench at the tt, ss and ff
corners:

```
make test
```

`bash .ci/run` does the same after installing the packages that it uses. A
single bench runs at one corner with `make BENCH CORNER=ss` (for example
`make tuning`).

## 4 Contents

The repository is organised by block, as the table shows.

| Folder | Contents |
|---|---|
| `analog/` | one hand-written SPICE subcircuit a block: bias, dac, ldo, ring, clkbuf, saff, counter, refbuf |
| `rtl/` | the control logic `laneclock_ctrl` in SystemVerilog, one module a file |
| `model/` | real-number SystemVerilog models of the analog blocks, their fit, the model bench and the noise budget |
| `benches/` | transistor benches in Python that write and run plain ngspice decks, with the edge and band measurements |
| `loop/` | the whole transistor loop with the logic co-simulated through d_cosim and Verilator |
| `tb/` | the logic's reset test and its self-checking bench around the model |
| `signoff/` | the sign-off configuration, the locked limits (an unchanged copy) and the pending list |
| `tests/` | unit tests of the measurement code, and the planted faults |
| `doc/` | register map, design review, design notes and plots |

## 5 Sign-off

`signoff` is the project's sign-off command, and only a last line of SIGNOFF
PASS is signed off. `signoff run signoff/laneclock.toml` judges every row of
the specification at the tt, ss and ff corners, and the project's own rows at
the crossings where a block first failed. The configuration is of kind models,
because the macro's model is the fitted real-number loop model rather than
Liberty. Block rows of the project's own guard the regulator chain, the DAC,
the frequency plan and the samplers. Each planted fault is a patch under
`tests/faults/` that the check applies to a copy of the project, and each must
turn a passing row into a failing one.

What is not met or not built yet stands in `signoff/pending`, one row each with
its reason, so a run ends SIGNOFF OPEN until that list is empty. The benches
of the redesigned circuits are slower than the first cut's. The model fit
sweeps 81 ring points, the tuning bench runs three temperatures and the supply
bench four 200 ns windows, so those benches were given longer `minutes`, and
the whole run took 94 minutes on 8 cores in the clean-clone run of 685014c. That miss is listed too. The
design notes in `doc/notes.rst` record every design failure met so far, with
its cause and fix, and `doc/design_review.rst` lists the review findings with
the run that covers each.
