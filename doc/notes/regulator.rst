Regulator, DAC and reference notes
==================================

These notes record what failed while the bias, DAC and regulator were
designed, with the cause and the fix or the open item. Their figures come from
the regulator and DAC benches on the schematic, run by ``signoff sim`` while
the blocks were designed. The figures of the finished blocks are those of
the clean-clone sign-off run of commit d3e0b73 in the README.

1 Reference temperature drift
-----------------------------

A strong-inversion beta multiplier times a resistor gave references that rose
by 60 % from -40 to 125 C, because the product I R follows 1/(mu R). The
multiplier now runs in weak inversion with K = 8, so its current is
n Vt ln 8 / Rs and does not move with process. The core voltage v0 is a diode
Vgs plus that current in a resistor, balanced near 0.81 V, and two buffers
scale it by 1.25 and 1.75 with resistor dividers. The ends then hold within
about 2 % over the three corners and the temperature range.

2 Reference source impedance and DAC linearity
----------------------------------------------

A voltage-mode R-2R ladder draws a code-dependent current from its references
(up to 11 uA for a 40 kohm unit). A reference impedance above about 0.25 % of
the unit resistance puts the MSB step out of the DNL budget, so the filtered
resistor taps could not drive the ladder directly. Each reference is therefore
buffered by a two-stage amplifier with resistive feedback.

3 Reference buffers and the rail
--------------------------------

The first buffers had an NMOS input pair and a PMOS common-source output stage.
Above the dominant pole the Miller capacitor ties the PMOS gate to the output,
so the rail reached vrefhi at about 0 dB at 10 MHz. The buffers now use a PMOS
pair and an NMOS output stage with a pbias-mirrored PMOS load. The rejection
at 20 MHz rose to about 22 dB, which is still short of the 30 dB budget. The
remaining path has not been isolated. A larger output capacitor or a filtered
supply for the buffers are the candidates.

4 Start-up of the references
----------------------------

The tail and load currents of both buffers are quadrupled while charge is
high, and the switch across the rail-filter resistor opens about 40 ns after
charge falls, because the boost turning off steps the gate charge of the input
pairs into the filter capacitor. The PMOS current sources run at half length
to keep the gate load on pbias small, since a 2 pF load held the beta
multiplier off for about 200 ns. With charge high for 150 ns the references
still creep by about 1.5 % after release, so ref_settle_ns is near 0.8 to
1 us against the 0.25 us budget. The creep comes from v0 not being fully
charged when the filter switch opens.

5 DAC switch resistance
-----------------------

With the switch wells at vdd, the vreflo switches (about 1 V on both sides)
measured about 1 kohm, because the body effect left both devices of the
transmission gate near threshold, and the MSB step was 1.3 codes short. The
switch PMOS wells now sit at vrefhi, the PMOS devices are 40 um wide, and every
series R is 150 ohm longer than a unit to match the switch resistance in the
2R legs.

6 Regulator rail rejection and headroom
---------------------------------------

The pass device is 20 fingers of 50 um at minimum length, because the five-
transistor OTA with an NMOS pair cannot pull the gate below about 0.85 V at
the top of the window. At minimum length its output conductance is about
4 mS at 3.5 mA, which would need about 1 nF at 250 pF per mS. With 300 pF the
rejection at 20 MHz is 16 to 21 dB, short of the 30 dB budget, and the dropout
at 5 mA and a 1.4 V reference is about 1.75 V at the typical corner. A longer
pass device needs a lower gate drive, which a divided input to the OTA (inputs
near 0.7 V) would give at the cost of divider noise.
