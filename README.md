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
conventional fixed-dwell search. The counter has no reset and holds its
state while disabled, so the search discards three samples after its go and
never takes the first capture after the counter's enable as a base. The counter then powers down, and the fine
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
neighbours. Short met3 tabs on the bottom plates of bits 0 to 2, under a
met4 sheet of their node, add 3.0 to 3.5 fF from each plate to the node, so
that the low bits switch their full share of the band step against the load
that an open bit's hold device leaves. The cell measures 109.1
by 96.8 µm (10555 µm²). Magic extracts it
with capacitance only, netgen matches it to `analog/ring.sp`, and every bench
that holds the ring simulates the extracted netlist. The picture below comes
from `layout/plot.py`.

![Ring layout](doc/plots/ring_layout.png)

## 2 Results

The ring and its band bank are drawn, extracted and returned to the loop, so
every bench that holds the ring simulates Magic's extracted netlist
(capacitance only), with the other blocks as schematics. The drawn wiring
loads each ring node with about 81 fF where the schematic carried a 15 fF
estimate, so the fixed load was cut from 6.0 to 4.0 µm and the bank unit from
2.15 to 2.065 µm, which re-centred the band plan with the window unchanged
(ring notes, sections 8 and 8.1). Trim tabs on the low bits' bottom plates
bring the band step at the bank's carries under the range budget. On the
trimmed bank the model's lock cases wander less, so the tracking gains were
lowered by 0.85, with kp_track held at 63 or more because below it the
tracking step falls under the regulator chain's noise in codes and the loop
slews (model notes, 7.21, 7.23 and 7.24). The power, spacing and supply
benches run at the lock point of word 8 (the band that the search keeps at
the search code and the code for 800 MHz), which each finds for itself from
the planned band and code and asserts within 1 %, and the search code comes
from the logic's reset value through one register table. The supply bench's
tone leads its window by 110 ns on the regulator's rail, where the mean edge
shift has stopped moving at ss, and by 10 ns on the buffer rail alone
(regulator notes, section 26). The running point of every ring deck comes
from load runs that carry their own operating point, with the bias and DAC
held as sources at their levels after the first, which took the tuning
bench from 53.1 to 29.7 CPU minutes over its three corners (clean-clone runs
of 48201cb and 82ae5dc, extracted ring, ring notes, section 10). Each start
depends on its own band, code and corner alone, so a bench gives the same
figures whatever the order in which its parallel runs end (ring notes,
section 13).

The table gives each row's worst figure over tt, ss and ff, with the corner
in brackets. Every figure comes from the clean-clone run of e6cdc7d, and the
run of 5c6808d printed each again to the last digit, each with an empty home
folder (`.ci/run` on 8 cores). "Extracted" means the extracted
ring with the other blocks as schematics.

| Row | Limit | Worst figure | Source | Status |
|---|---|---|---|---|
| lowest frequency, band 31 at code 0 | ≤ 600 MHz | 415.9 MHz (ff) | extracted, tuning bench | met |
| highest frequency, band 0 at code 511 | ≥ 800 MHz | 1003.0 MHz (ss) | extracted, tuning bench | met |
| adjacent band overlap | ≥ 0.25 band | 0.89 (ss) | extracted, tuning bench | met |
| DAC gain at 800 MHz | ≤ 0.8 MHz a code | 0.720 (ff) | extracted, tuning bench | met |
| band margin at the search code | ≥ 2 bands | 3.38 (ss) | extracted, tuning bench | met |
| drift margin in lock, -40 to 125 °C | ≥ 0.1 window | 0.401 (ss) | extracted, tuning bench | met |
| ring start from vreg = 0 | ≤ 200 ns | 171.8 ns (ss) | extracted, start-up bench | met |
| ring start at ss and -40 °C | ≤ 200 ns | 175.1 ns | extracted, start-up bench | met |
| ring alone at band 0 and the window top | ≥ 840 MHz | 1061 MHz (ss) | extracted, ring configuration | met |
| count errors at bands 1, 16 and 31 | 0 | 0 (capture 1.96 to 6.39 ns) | extracted, counter bench | met |
| first count after go from a stale power-up state | 0 counts | 0 | extracted, counter bench | met |
| lock time, adaptive dwell | ≤ 2 µs | 1.67 µs (ff) | model | met |
| lock time, fixed dwell | ≤ 4 µs | 2.15 µs (ff) | model | met |
| band disagreements between modes | 0 | 0 | model | met |
| range flag misses | 0 | 0 | model | met |
| search error over acquisition window | ≤ 1 | 0.541 (ff) | model | met |
| loop bandwidth | 2 to 4 MHz | 2.31 (tt) to 3.92 (ff) | model | met |
| integrated jitter at 800 MHz | ≤ 15 ps | 23.5 ps (ff) | model estimate, noise budget | unmet |
| regulator chain's jitter | ≤ 7.5 ps | 22.1 ps (ff) | model estimate, noise budget | unmet |
| supply-induced jitter | ≤ 10 ps pp | 15.6 ps (ff), 9.76 at tt | extracted, supply bench | unmet |
| the same tone on the regulator rail alone | ≤ 5 ps pp | 17.2 ps (ff) | extracted, supply bench | unmet |
| the same tone on the buffer rail alone | ≤ 3 ps pp | 1.92 ps (ss) | extracted, supply bench | met |
| DAC carry glitch | ≤ 1 code | 18.0 codes (ff) | schematic, DAC bench | unmet |
| adjacent phase spacing, 30 samples | ≤ 10 ps | 5.19 ps, 30 of 30 within 10 ps (tt) | extracted, spacing bench | met |
| power at 800 MHz | ≤ 22 mW | 12.44 mW at 800.1 MHz, band 7 and code 266 (tt), analog blocks | extracted, power bench | met |
| closed loop on transistors | locked, TDC error within ±1 | locked at every corner, peak error 1 | extracted with the logic co-simulated, loop bench | met |
| model against transistors | ≤ 20 % | 12.4 % (tt, a lower bound), 25.8 % (ss), 25.0 % (ff); 2.9 % at ss in the run of 1137184 | model and extracted, loop bench | unmet |
| logic bench failures | 0 | 0 of 64 cases | logic with model | met |
| unknown outputs after reset | 0 | 0 | Icarus | met |
| setup and hold slack, routing | ≥ 0, 0 | no flow yet | flow | not built |

The regulator chain meets its bandwidth (33.5 MHz at ss, 26.8 MHz at ff,
125 °C and 1.71 V), phase margin (57.4° at ff), headroom (155 mV at ss),
noise (27.6 nV/√Hz at ss) and reference rejection in the same run. It
misses rail rejection at vreg (14.7 dB at ss against 30 dB) and reference
settling (408 ns at ss against 250 ns). The DAC is monotonic with a DNL of
0.25 LSB at worst (ff), but at ss and -40 °C its switches leave a DNL of
7.97 LSB, and three recorded attempts on the switches and the ladder did not
remove it. Every unmet row stands in `signoff/pending` with its reason, and
the design notes give the causes and each attempt.

### 2.1 The drawn ring

The next table compares the ring alone on the schematic with its former
15 fF wire estimates and on the extracted layout before and after the bank
was re-centred, with vreg from a bench source at the window plan's search
level and top. Frequencies are in MHz, and the gain from vreg is scaled to
800 MHz. The figures come from scratch copies of the ring_top deck on the
commits that the ring notes name (section 8), extracted or schematic as the
table says.

| Corner | Ring | Band 0 | Band 16 | Band 31 | Band 0 at the top | GHz/V |
|---|---|---|---|---|---|---|
| tt | schematic with 15 fF | 985.4 | 656.9 | 502.1 | 1110.3 | 1.36 |
| tt | extracted, 6.0 and 2.15 µm | 877.8 | 596.8 | 465.2 | 989.4 | 1.37 |
| tt | extracted, 4.2 and 2.065 µm | 989.8 | 664.0 | 514.8 | 1114.8 | 1.36 |
| ss | schematic with 15 fF | 945.0 | 614.0 | 460.7 | 1032.7 | 1.00 |
| ss | extracted, 4.2 and 2.065 µm | 969.5 | 631.1 | 478.7 | 1059.0 | 1.00 |
| ff | schematic with 15 fF | 943.9 | 651.7 | 506.9 | 1120.1 | 2.02 |
| ff | extracted, 4.2 and 2.065 µm | 925.9 | 646.1 | 511.5 | 1098.8 | 2.02 |

Each node carries 81.3 fF of extracted wiring on the trimmed bank (70.9 fF
before the trim tabs), 32.8 fF of it to its own bank's bottom plates, and the
nodes differ by about 0.2 % (`make capacitance` on the layout of e646a0a, unchanged since, extracted, layout
notes, section 3).
The gain from vreg at 800 MHz is that of the schematic within 0.02 GHz/V,
because it follows the pfet_01v8 overdrive that the window sets. With the
tabs and the fixed load at 4.0 µm the ring alone at band 0 and the window top
runs at 1115.0, 1060.9 and 1098.3 MHz at tt, ss and ff (ring configuration,
extracted), and the largest band
step inside 570 to 840 MHz is 27.9, 28.1 and 26.5 MHz (tuning bench,
clean-clone run of 82ae5dc), within the 30 MHz of the range budget. At ss
and -40 °C it is 33.8 MHz, between bands 0 and 1 where the bank's
capacitance is least (ring notes, section 8.1).

### 2.2 Run time

The clean-clone run of 5c6808d took 26.5 minutes on 8 cores and 162.7
core-minutes of CPU, which `.ci/run` prints, within the limit of 200 but over
the aim of 150. The run of e6cdc7d, on the same sources but for the README
and the pending list, took 33.5 minutes and 218.3 core-minutes on a more
heavily loaded machine (172.8 in the run of 9c0b6ff and 291.8 in that of
48201cb). The table gives the CPU of each bench in both runs, summed over
its corners and samples, and its longest run's wall time in the run of
5c6808d, as each bench printed them.

| Bench | CPU (core-minutes) | In the run of e6cdc7d | Longest run (minutes) | Half of its limit | Runs |
|---|---|---|---|---|---|
| loop | 40.2 | 45.3 | 10.9 (ff) | 11 | 3 |
| supply | 28.1 | 41.5 | 8.8 | 22.5 | 3 |
| model | 26.5 | 42.6 | 6.1 | 22.5 | 3 |
| tuning | 24.2 | 33.4 | 8.0 | 22.5 | 3 |
| counter | 16.9 | 23.9 | 10.7 | 22.5 | 3 |
| spacing | 10.3 | 14.4 | 0.9 | 10 | 30 samples at tt |
| startup | 5.0 | 5.4 | 1.8 | 15 | 4 |
| dac_linearity | 2.9 | 3.6 | 1.1 | 22.5 | 4 |
| sampler | 1.5 | 1.6 | 0.5 | 15 | 3 |
| regulator | 1.4 | 1.4 | 0.5 | 22.5 | 4 |
| power | 0.6 | 0.7 | 0.9 | 22.5 | 1 |

The two runs printed the same figures, so the difference is the machine's
load alone. The same deck's CPU moves with it, because every ngspice process
runs slower under load than alone, by about 2 times for the model bench in
the run of e6cdc7d. Alone on an idle machine the model bench at tt took 6.6
CPU minutes on 0fd21a4, as the model notes record on 8b55228 (section 7.25),
and 7.0 on e6cdc7d (`MODEL_JOBS=2`), and the counter bench's power-up run
adds about a tenth of the counted deck's time points (clock notes, section
10). Every bench ended within half of its minutes in the run of 5c6808d,
and the loop bench at ff took 10.9 minutes of wall time there against 12.3
in the run of e6cdc7d. The aim of 150 stands in `signoff/pending`.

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
