.. ------------------------------------------------------------------------------
.. layout.rst    ring layout, its extraction and its failures
.. ------------------------------------------------------------------------------

Ring layout notes
=================

1 Floorplan
-----------

The ring is drawn by one klayout.db script (``make layout`` writes
``build/layout/ring.gds``), which places every device of the ring schematic
with plain polygons on the kit's layers. It is built from eight equal node
slices, 13.2 µm apart, one for each of ph0 to ph7, so every node has the same
devices, the same bank and the same wiring. A p-tap guard ring on vss
surrounds the array, and the cell measures 109.1 by 96.8 µm (10555 µm²).

From the bottom, each slice holds these rows:

* NMOS row: start device or its dummy (3 × 8/0.15), main NMOS (4 × 5/0.3) and
  keeper NMOS, sources on a p-tap rail, drains joined on met2.
* Bus: 18 met2 tracks across the whole array, 0.7 µm apart. The eight ring
  nodes alternate with nine vss shields, and the start track lies below the
  first shield.
* PMOS row in one n-well: main PMOS (4 × 10/0.15) and keeper PMOS, sources on
  the vreg n-tap rail, drains joined on met2.
* Hold PMOS devices (0.42/2), one a bit, in the same n-well above the rail.
* The five band lines on met3, then a p-tap rail with met1 on vss.
* Bank switches (0.7/0.15 fingers), one column a bit, each with its own p-tap
  strip.
* A trim band of 7.0 µm with the tabs of bits 0 and 1 (see below).
* The MIM bank (31 units of 2.065 µm in four columns) and the fixed 4.0 × 4.0 µm
  load, centred under the two middle top-plate straps. Its bottom plate is a
  vss met3 strip shared by all slices.

Three met3 straps cross the bus in every slice: the node's own output and the
gates of the main and keeper inverters, which land on tracks k + 3 and k + 4.
Every strap spans the same rows and every track the whole array, so each node
has one track, one output strap and two gate straps of equal length, and
only the via positions differ between slices. Every ring track lies between
two vss shields, so ph0 and ph7 see the same neighbours as the inner nodes.
The output strap climbs to met4 at the PMOS drains, and a met4 spine carries
the node up to its bank.

The bank's bottom plates are met3, one for each bit, 1.6 µm apart, and each
plate reaches its switch column through one met2 bit line in a gap between
unit columns or beside the plates. The top plates are met4 squares over the
units, joined by one met4 strap a unit column. A met4 sheet over the whole
bank was drawn first. It gave way to the straps in the same change that added
the shields, and the node's total stayed at 73.5 fF. The start devices of ph0 and ph7 take their
gates from the start track, the others from the first shield.

An open bit keeps the load of its hold device, which is the same for every
bit, so the small bits switch less than their share of the bank. Bits 0
to 2 therefore carry trim tabs, which are extensions of their bottom plates
in met3 under a node met4 sheet, with no capm. The tabs of bits 0 and 1 fill
the trim band below the bank (4.4 and 4.8 µm wide), and that of bit 2 fills
a row gap widened by 2.7 µm under its own units. Each adds about 3 fF from
the plate to its own node, in parallel with the bit's units (section 3).
Every tab keeps 1.34 µm from the capm of another bit and 0.4 µm from other
wide met3, and each node sheet keeps 0.4 µm from the units' met4.

The picture below (``doc/plots/ring_layout.png``, from ``layout/plot.py``)
shows the cell with its implants and contacts hidden.

.. image:: ../plots/ring_layout.png
   :width: 100%

2 Sign-off of the drawn ring
----------------------------

The ring has its own configuration of kind analog, ``signoff/ring.toml``, at
the macro's tt, ss and ff corners. It checks DRC with the kit's KLayout deck
and with Magic's full rules, LVS by Magic and netgen, and one row on the ring
alone. The row's deck (``benches/ring_top.sp``) runs the extracted ring at
band 0 with vreg from an ideal source at the top of the window that the
window plan gives for the corner (1.474, 1.557 and 1.377 V at tt, ss and ff,
ring notes, section 2), every phase loaded by both stages of a phase buffer,
and measures four periods after the fourth rising edge of ph0. Its limit is
the upper end of the range budget (architecture, section 5), at least
840 MHz at the DAC's top code, because the ring alone must reach it before
the regulator and the DAC can.

The table gives the row's figures. The extracted ring runs at 0.85 of the
bare schematic at tt (1165.7 MHz without wire estimates) and at 0.88 to 0.90
of the schematic with its former 15 fF estimates.

=======  ====================  ==========================  ==============
corner   extracted ring (MHz)  schematic with 15 fF (MHz)  ratio
=======  ====================  ==========================  ==============
tt       989.4                 1110.3                      0.891
ss       932.8                 1032.8                      0.903
ff       981.9                 1121.0                      0.876
=======  ====================  ==========================  ==============

These figures come from ``signoff sim signoff/ring.toml ring_top --corner
CORNER`` on commit f8cbf06 and, for the estimates, from the same deck on the
schematic of that commit's parent with its wire estimates restored
(``--schematic``).

Once the fixed load and the bank unit were cut to take the wiring back (ring
notes, section 8), the row gave the figures below, from ``signoff run
signoff/ring.toml`` on commit 0c959d7 (extracted ring, DRC, LVS and the fault
passed). The ratio is taken against the same schematic with estimates. The
last column comes from the same run on commit e92b0db, with the trim tabs
and the fixed load of 4.0 µm, which also passed.

=======  ====================  ==========================  ==============  ===============
corner   extracted ring (MHz)  schematic with 15 fF (MHz)  ratio           trim tabs (MHz)
=======  ====================  ==========================  ==============  ===============
tt       1114.8                1110.3                      1.004           1115.0
ss       1059.1                1032.8                      1.025           1060.9
ff       1099.6                1121.0                      0.981           1098.3
=======  ====================  ==========================  ==============  ===============

3 Extracted capacitance
-----------------------

Magic extracts capacitance only (parasitics "c"), and ``make capacitance``
prints each node's wiring load from the extracted netlist, split by what lies
on its far side, and each bank plate's wiring. The table gives the figures of
the layout of commit e92b0db (trim tabs, fixed load 4.0 µm, unit 2.065 µm)
beside the schematic's former estimate and the total of the layout of commit
0c959d7 (fixed load 4.2 µm, no tabs).

====  ========  ======  ===========  ===========  ==========  ===============
node  estimate  other   other nodes  own bank     total       total, 0c959d7
      (fF)      (fF)    (fF)         plates (fF)  (fF)        (fF)
====  ========  ======  ===========  ===========  ==========  ===============
ph0   15        39.04   9.36         32.84        81.24       70.90
ph1   15        37.97   10.49        32.84        81.30       70.90
ph2   15        37.97   10.49        32.84        81.30       70.90
ph3   15        38.02   10.48        32.84        81.33       70.93
ph4   15        37.95   10.49        32.84        81.29       70.89
ph5   15        37.95   10.50        32.84        81.29       70.88
ph6   15        37.95   10.50        32.84        81.29       70.89
ph7   15        38.94   9.39         32.84        81.17       70.83
====  ========  ======  ===========  ===========  ==========  ===============

Every node carries 81.3 fF against the schematic's former estimate of 15 fF,
and the nodes differ by 0.200 % of their mean (ph3 highest, ph7 lowest). The
part to the node's own bottom plates lies in series with the bank's switches,
so it loads the node fully only where a bit is on, and it then adds to the
bit's units. The tabs raised it from 23.1 to 32.8 fF. The node sheets of
neighbouring slices face each other across 2.1 µm, which added 0.32 fF
towards each neighbour, so every node gained 0.64 fF towards other nodes and
ph0 and ph7 half of that. ph0 and ph7
carry 1.1 fF less towards other nodes and as much more towards other nets,
which fits their having a ring track beyond only one of their two shields.

The next table gives each plate's wiring as the mean over the eight nodes,
towards its own node and towards every other net (other plates, band lines,
vss and vreg).

=====  ========  ==========  ================  ==================
bit    units     own node,   other nets,       own node, other
                 0c959d7     0c959d7 (fF)      nets, e92b0db (fF)
                 (fF)
=====  ========  ==========  ================  ==================
0      1         0.75        2.92              3.76, 4.36
1      2         1.37        3.42              4.58, 4.92
2      4         2.75        4.79              6.20, 6.92
3      8         5.89        6.83              5.95, 8.08
4      16        12.32       9.82              12.36, 11.14
=====  ========  ==========  ================  ==================

The tabs add 3.0, 3.2 and 3.5 fF towards their own nodes on bits 0, 1 and 2,
and 1.4 to 2.1 fF towards other nets, mostly to vss below the tabs and to the
neighbouring plates. The effect on the band steps is given in the ring
notes, section 8.1.

4 Return to the loop
--------------------

Magic writes every finger and every MIM unit as its own instance, 648 in all
against 168 after parallel devices are merged. ``make netlist`` extracts the
ring and writes ``build/layout/ring.spice``, the same netlist with each group
of parallel fingers or units as one instance with m (and mult equal to m, as
in the schematic). Both configurations name it as the ring's extracted
netlist, so every bench that holds the ring simulates it, with all of
Magic's capacitance. On the ring's own deck at tt it gives the same
989.41 MHz as Magic's netlist, in 2.1 s of analysis against 9.0 s, and 1.9 s
on the schematic.

The table gives the start-up bench at tt (``signoff sim
signoff/laneclock.toml startup --corner tt``, two ngspice runs at a time on a
shared machine), before the layout (commit cc27629, schematic with wire
estimates) and on the extracted ring.

==========================  ===============  ===============  ==========
run                         ring start (ns)  at -40 °C (ns)   CPU (s)
==========================  ===============  ===============  ==========
schematic, cc27629          170.39           169.90           288.2
Magic's netlist, 6b13e4e    171.44           170.92           675.2
merged netlist, f8dd2c3     171.44           170.92           274.9
re-centred bank, 0c959d7    170.28           169.81           148.7
==========================  ===============  ===============  ==========

The last row's CPU is the user time of the whole ``signoff sim`` run from
``/usr/bin/time``, ngspice included.

The spacing bench at tt on the merged netlist (``signoff sim
signoff/laneclock.toml spacing --corner tt``, commit 08351fd) met the phase
spacing row on all 30 samples, with 7.51 ps at worst against 10 ps (6.37 ps on
the schematic in the clean-clone run of 4fe6025). The samples chose bands 0 to 6 for
800 MHz, at the fast end of the bank, because the drawn ring is slower. The run took 1421 s of CPU.

5 Faults
--------

A planted fault (``tests/faults/ring_gate_floating.patch``) leaves out the via
from the bit-2 gate spine of slice 5 to the band2 line, so that bit's switch
and hold device have floating gates. The fault entry of the ring's
configuration rebuilds the GDS in the copy, and LVS fails on it (band2 lacks
one NMOS and one PMOS gate).

The macro's start fault (``tests/faults/start_one_node.patch``) used to change
the schematic alone. Once the benches simulate the extracted ring, a schematic
change no longer reaches them, and the extraction then no longer matches, so
the patch now moves slice 7's start gate to the first shield in the layout as
well, and its fault entry rebuilds the netlist. On a copy with the patch, the
start-up bench at tt gave a ring start of 312.5 ns, the end of its run
(limit 200 ns).

6 Design failures
-----------------

**Trim tabs too close to the units.** The first draw of the trim tabs put
the tab of bit 2 0.3 µm above the plates of bits 0 and 1, and that of bit 0
1.2 µm from the units of bit 1. The kit's KLayout deck found m3.3cd (0.4 µm
between met3 wider than 3 µm), and Magic found met3.3d and capm.11 (1.34 µm
from a capm to met3 of another net), and once those were cleared, m4.5ab and
met4.5b, where the node sheet in the widened row gap lay 0.3 µm from the
units' met4. The tab of bit 2 now starts 1.34 µm above the capm of row 0,
which needed the row gap widened from 1.8 to 2.7 µm, the tab of bit 0 ends
1.4 µm from the units of bit 1, and the sheet keeps 0.4 µm. DRC then passed.

**Open NMOS sources.** The first extraction did not match: the main and keeper
NMOS sources of every slice were open. The li strip from each source column
to the vss rail ended 25 nm short of the li over the column's contacts, which
starts 0.08 µm below the first contact, at 0.125 µm into a 5 µm or 4 µm wide
device. The strips now reach 0.5 µm into the diffusion of every device.

**Overlapping tap contacts.** The first DRC run found licon.1, licon.2,
licon.3, ct.1 and ct.2 errors where tap strips cross: the guard ring's
corners, the rails that meet its sides and the switches' tap strips that meet
their rail. Each strip drew its own contacts along its whole length, so the
contacts overlapped. A strip now takes contacts only where it does not cross
another.

**Gate contacts too close.** The same run found li.3 errors, where the gate
contact li of a bank switch came 0.165 µm from the drain li (0.17 µm rule),
and Magic found licon.9 with psdm.5a, where the poly contact of a hold PMOS lay
0.230 µm from its p-diffusion (0.235 µm rule). The gate bar of every device
now starts 0.2 µm from the diffusion instead of 0.15 µm, which clears both.

**Fixed MIM and top-plate vias off the grid.** In the first draw of the
re-centred bank the fixed MIM of one slice came out 4.205 µm wide, because its
origin (3.4325 µm into the bank) was off the 5 nm grid and its two edges
snapped apart. Once the origin was snapped, the first DRC run found via3.1 and
via3.2 errors in the bank's units and Magic's MiM contact width rule, because
the vias' offset inside a 2.065 µm unit (0.3325 µm) was off the grid as well,
so each via snapped to 0.195 or 0.205 µm. The offset is now snapped too, and
DRC passes. The extraction was the same before and after the via fix, apart
from its title line.
