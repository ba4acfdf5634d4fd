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

The ring and its band bank are drawn by one klayout.db script
(`layout/ring.py`) as eight equal node slices, 13.2 µm apart, with the ring's
cross-connections on a bus of equal met2 tracks, each between two vss
shields, so every node has the same devices, bank, route length and
neighbours. The cell measures 109.1 by 87.3 µm (9519 µm²). Magic extracts it
with capacitance only, netgen matches it to `analog/ring.sp`, and every bench
that holds the ring simulates the extracted netlist. The picture below comes
from `layout/plot.py`.

![Ring layout](doc/plots/ring_layout.png)

## 2 Results

The regulator chain, the ring's window and the band bank were redesigned after
the first loop, because the ring's gain from vreg turned every disturbance of
vreg into jitter. The window's references follow a pfet_01v8 threshold, and
the ring runs in a 0.2 V window. The tuning sweep and the counter, supply and
spacing benches measure the settled ring, started from the regulator's
running point (ring notes, sections 3 and 6). The reference filters change
gear about 1 µs after the bias enable, so the references no longer creep
through the search (regulator notes, section 11), and the tracking gain was
lowered to 62 to keep the loop bandwidth below 4 MHz on the quieter hold
(model notes, 7.17). Nothing is drawn yet, so every figure comes from the
schematic with wire-load estimates or from the model fitted to it.

The table gives each row's worst figure over tt, ss and ff, with the corner
in brackets. Every figure comes from the clean-clone run of 4fe6025 with an
empty home folder (`.ci/run` on 8 cores, SIGNOFF OPEN).

| Row | Limit | Worst figure | Source | Status |
|---|---|---|---|---|
| lowest frequency, band 31 at code 0 | ≤ 600 MHz | 417.6 MHz (ff) | schematic, tuning bench | met |
| highest frequency, band 0 at code 511 | ≥ 800 MHz | 976.8 MHz (ss) | schematic, tuning bench | met |
| adjacent band overlap | ≥ 0.25 band | 0.90 (ss) | schematic, tuning bench | met |
| DAC gain at 800 MHz | ≤ 0.8 MHz a code | 0.716 (ff) | schematic, tuning bench | met |
| band margin at the search code | ≥ 2 bands | 2.48 (ss) | schematic, tuning bench | met |
| drift margin in lock, -40 to 125 °C | ≥ 0.1 window | 0.409 (ff) | schematic, tuning bench | met |
| ring start from vreg = 0 | ≤ 200 ns | 172.2 ns (ss) | schematic, start-up bench | met |
| ring start at ss and -40 °C | ≤ 200 ns | 175.4 ns | schematic, start-up bench | met |
| count errors at bands 1, 16 and 31 | 0 | 0 (capture 2.0 to 6.6 ns) | schematic, counter bench | met |
| lock time, adaptive dwell | ≤ 2 µs | 1.64 µs (ff) | model | met |
| lock time, fixed dwell | ≤ 4 µs | 2.09 µs (ff) | model | met |
| band disagreements between modes | 0 | 0 | model | met |
| range flag misses | 0 | 0 | model | met |
| search error over acquisition window | ≤ 1 | 0.517 (ff) | model | met |
| loop bandwidth | 2 to 4 MHz | 2.26 (ff) to 3.63 (tt) | model | met |
| integrated jitter at 800 MHz | ≤ 15 ps | 25.2 ps (ff) | model estimate, noise budget | unmet |
| regulator chain's jitter | ≤ 7.5 ps | 23.9 ps (ff) | model estimate, noise budget | unmet |
| supply-induced jitter | ≤ 10 ps pp | 20.9 ps (ff), 9.8 at tt | schematic, supply bench | unmet |
| the same tone on the regulator rail alone | ≤ 5 ps pp | 22.3 ps (ff) | schematic, supply bench | unmet |
| the same tone on the buffer rail alone | ≤ 3 ps pp | 1.92 ps (ss) | schematic, supply bench | met |
| DAC carry glitch | ≤ 1 code | 18.0 codes (ff) | schematic, DAC bench | unmet |
| adjacent phase spacing, 30 samples | ≤ 10 ps | 6.37 ps, 30 of 30 within 10 ps (tt) | schematic, spacing bench | met |
| power at 800 MHz | ≤ 22 mW | 12.05 mW (tt), analog blocks | schematic, power bench | met |
| closed loop on transistors | locked, TDC error within ±1 | locked at every corner, peak error 1 | schematic with the logic co-simulated, loop bench | met |
| model against transistors | ≤ 20 % | 18.2 % (tt), 16.7 % (ss), 10.0 % (ff) | model and schematic, loop bench | met |
| logic bench failures | 0 | 0 of 28 cases | logic with model | met |
| unknown outputs after reset | 0 | 0 | Icarus | met |
| setup and hold slack, routing | ≥ 0, 0 | no flow yet | flow | not built |

The regulator chain meets its bandwidth (33.5 MHz at ss, 26.8 MHz at ff,
125 °C and 1.71 V), phase margin (57.4° at ff), headroom (155 mV at ss),
noise (27.6 nV/√Hz at ss) and reference rejection in the same run. It
misses rail rejection at vreg (14.7 dB at ss against 30 dB) and reference
settling (408 ns at ss against 250 ns). The DAC is monotonic with a DNL of
0.25 LSB at worst (ff), but at ss and -40 °C its switches leave a DNL of
7.97 LSB, and three recorded attempts on the switches and the ladder did not
remove it. The model's answer to a reference phase step now agrees with the
transistors' within 20 % at every corner, once both are compared from the
same state and the code is read after the logic's latency (loop notes,
section 6). The crossings runs are recorded in the crossing notes. Every
unmet row stands in `signoff/pending` with its reason, and the design notes
give the causes and each attempt.

## 3 Getting started

The project needs these tools on the machine, each where the `chip` machine
image puts it:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off command; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with d_cosim | every transistor bench and the loop with the logic co-simulated |
| Verilator 5 | the loop model's cases, the co-simulated logic in the transistor loop, and lint |
| Icarus Verilog 13 | the logic bench, the reset test and the loop model's cross-check |
| Yosys with read_slang | synthesis check of the logic |
| KLayout's Python module (`$PYTHON_EXE`) | the ring's layout script and its picture |
| Magic and netgen | the ring's DRC, extraction and LVS, run by `signoff` |
| sky130A under `$PDK_ROOT` | device models (`libs.tech/combined`), standard cells and the DRC decks |
| Python 3 with NumPy and pytest | benches, fits, the noise budget and their tests |
| matplotlib (optional) | only to redraw the committed plots under `doc/plots/` |

On a fresh machine, the main job runs the loop model at the typical corner. It
draws and extracts the ring, simulates the block benches at tt, fits the model, estimates the noise budget
and then runs the search and lock for words 6, 7 and 8 in both dwell modes:

```
make model
```

It prints the corner, each block run and each case as it finishes, then the
sign-off verdict on the model rows, the band, final code and lock time for
words 6, 7 and 8 in both modes, and the figures. A missed row is printed, not
made a make failure. `MODEL_JOBS` sets the number of parallel simulations (all
cores by default), and `CORNER=ss` picks another corner.

The tests build everything from source, run the unit tests, draw and extract
the ring, and then run `signoff run signoff/laneclock.toml` over every bench at
the tt, ss and ff corners and `signoff run signoff/ring.toml` on the drawn
ring:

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
| `layout/` | the ring's layout script, its picture and the extracted wiring load of each node |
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
PASS is signed off. `make test` runs every configuration in `signoff/`.
`signoff run signoff/laneclock.toml` judges every row of the specification at
the tt, ss and ff corners, and the project's own rows at the crossings where a
block first failed. The configuration is of kind models, because the macro's
model is the fitted real-number loop model rather than Liberty, and its ring
cell takes the ring's layout and the merged extracted netlist, so every bench
that holds the ring simulates the drawn ring. `signoff run signoff/ring.toml`
is of kind analog for the ring alone. It requires zero DRC errors in the
kit's KLayout deck and in Magic, an LVS match by Magic and netgen, and the row
ring_top from a short deck on the extracted netlist. Block rows of the
project's own guard the regulator chain, the DAC, the frequency plan and the
samplers. Each planted fault is a patch under `tests/faults/` that the check
applies to a copy of the project, and each must turn a passing item into a
failing one. The layout fault leaves one bank bit's gate spine without its
via, which LVS must catch.

What is not met or not built yet stands in `signoff/pending`, one row each with
its reason, so a run ends SIGNOFF OPEN until that list is empty. Every bench
makes its own fit and shares no result with another, and each prints its CPU
as its last line. The whole run's CPU, which `.ci/run` prints, is over its aim
(section 2.2), and that miss is listed too. The design notes in
`doc/notes.rst` record every design failure met so far, with its cause and
fix, and `doc/design_review.rst` lists the review findings with the run that
covers each.
