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

The table gives the figures of the specification's rows at the worst of the tt,
ss and ff corners. Every figure comes from the schematic with wire-load
estimates (transistors) or from the model fitted to those schematics, and
nothing is extracted from a layout yet. All come from one `signoff run
signoff/laneclock.toml` by `.ci/run` in a clean clone of commit d3e0b73.

| Row | Limit | Worst figure | Source | Status |
|---|---|---|---|---|
| lowest frequency, band 31 at code 0 | ≤ 600 MHz | 320.8 MHz (ss) | schematic, tuning | met |
| highest frequency, band 0 at code 511 | ≥ 800 MHz | 1263.7 MHz (ss) | schematic, tuning | met |
| adjacent band overlap | ≥ 0.25 band | 0.97 (ss) | schematic, tuning | met |
| ring start from vreg = 0 | ≤ 200 ns | 65.6 ns (ss) | schematic, startup | met |
| count errors | 0 | 0 | schematic, counter | met |
| closed loop locks at tt | locked | locked, 400 ns after the fine loop starts | schematic, loop | met |
| closed loop locks at every corner | locked | locked at tt, ss and ff, 260 to 400 ns | schematic, loop | met |
| lock time, adaptive dwell | ≤ 2 µs | lock not held (tt, ss) | model | unmet |
| lock time, fixed dwell | ≤ 4 µs | lock not held (tt, ss) | model | unmet |
| band disagreements between modes | 0 | 209 (ss) | model | unmet |
| range flag misses | 0 | 13 (tt) | model | unmet |
| search error over acquisition window | ≤ 1 | 1.006 (ff) | model | unmet at ff |
| loop bandwidth | 2 to 4 MHz | 0.55 MHz (ss) | model | unmet |
| integrated jitter at 800 MHz | ≤ 15 ps | not estimated | model | not built |
| supply-induced jitter | ≤ 10 ps pp | 68.3 ps (ff) | schematic, supply | unmet |
| adjacent phase spacing, 30 samples | ≤ 10 ps | 11.0 ps, 29 of 30 pass (tt) | schematic, spacing | unmet |
| power at 800 MHz | ≤ 22 mW | 7.2 mW (tt), analog blocks | schematic, power | met |
| model against transistors | ≤ 20% | not compared | model and schematic | not built |
| logic bench failures | 0 | 0 of 24 cases | logic with model | met |
| unknown outputs after reset | 0 | 0 | Icarus | met |
| setup and hold slack, routing | ≥ 0, 0 | no flow yet | flow | not built |

The project's own block rows are met for regulator bandwidth (39.1 MHz at
ss), phase margin (59.9° at ss), regulator noise (47.6 nV/√Hz at ss), DAC
monotonicity and DNL (0.20 LSB at ss), and sampler settling (0.84 ns at ss).
They are unmet for regulator rail rejection (16.2 dB at ff against 30 dB),
headroom (-96 mV at ff), reference rail rejection (18.0 dB at ss) and reference
settling (1002 ns at ss against 250 ns). Every unmet row stands in
`signoff/pending` with its reason, and the design notes give the causes.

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

`signoff run signoff/laneclock.toml` judges every row of the specification at
the tt, ss and ff corners. The configuration is of kind models, because the
macro's model is the fitted real-number loop model rather than Liberty. Block
rows of the project's own guard the regulator chain, the DAC and the samplers.
Each planted fault is a patch under `tests/faults/` that the check applies to a
copy of the project, and each must turn a passing row into a failing one.

What is not met or not built yet stands in `signoff/pending`, one row each with
its reason, so a run ends SIGNOFF OPEN until that list is empty. Only SIGNOFF
PASS is signed off. The design notes in `doc/notes.rst` record every design
failure met so far, with its cause and fix, and `doc/design_review.rst` lists the
review findings with the run that covers each.
