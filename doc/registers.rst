.. ------------------------------------------------------------------------------
.. registers.rst    register map of laneclock_ctrl
.. ------------------------------------------------------------------------------

Register map
============

1 Bus
-----

The registers sit on a synchronous bus in the reference domain. A write takes
``bus_wdata`` into the register at ``bus_addr`` on the rising edge of ``clk``
while ``bus_wr`` is high. A read is combinational from ``bus_addr`` to
``bus_rdata``. Unused bits read as zero and writes to read-only registers are
ignored.

The addresses are defined once, in the SystemVerilog package ``address_map``
(rtl/address_map.sv), which the register block and both testbenches import.
The Python benches take them from the table in model/registers.py, and a unit
test holds the two equal.

Any write to WORD, MODE, SEARCH, DELTA or BAND restarts the loop from the band
search once the start-up sequence has finished, clears the error flag and drops
lock. A write during start-up takes effect at the first search.

2 Map
-----

The table lists every register with its reset value. The filter gains,
TRAVEL and PRESET reset to the values for a DAC gain of 0.65 MHz a code at
the band nearest 800 MHz, which place the tracking bandwidth near 3 MHz with
the chain noise of the plan's budget. For another gain k they scale by 0.65/k,
the rule that the model bench and the transistor loop bench apply to the
fitted gain.

.. list-table::
   :header-rows: 1
   :widths: 6 10 12 10 40

   * - Addr
     - Name
     - Bits
     - Reset
     - Function
   * - 0x0
     - WORD
     - [3:0]
     - 8
     - Frequency word N; the ring runs at N times the reference.
   * - 0x1
     - MODE
     - [0] fixed, [1] restart
     - 0, 1
     - Fixed dwell when bit 0 is set (every step runs to its cap). Bit 1
       restarts the search on loss of lock.
   * - 0x2
     - SEARCH
     - [8:0]
     - 272
     - DAC search code P_s, held during the band search.
   * - 0x3
     - DELTA
     - [8:0]
     - 20
     - Offset δ of the fine-loop start code P_f = P_s − δ (floored at 0).
   * - 0x4
     - BAND
     - [4:0] band, [15] enable
     - 16, 0
     - Manual band. With bit 15 set the search is skipped and the fine loop
       starts on this band from P_f.
   * - 0x5
     - CAPS
     - [5:0] coarse, [13:8] fine
     - 16, 32
     - Count caps in reference cycles, steps 1 to 4 and step 5. The fine cap
       also serves the end-band counts.
   * - 0x6
     - KP_ACQ
     - [11:0]
     - 354
     - Proportional gain of the acquisition gear, 2^-8 code per T/16.
   * - 0x7
     - KI_ACQ
     - [11:0]
     - 177
     - Integral gain of the acquisition gear, 2^-12 code per T/16.
   * - 0x8
     - KP_TRK
     - [11:0]
     - 63
     - Proportional gain of the tracking gear, 2^-8 code per T/16.
   * - 0x9
     - KI_TRK
     - [11:0]
     - 24
     - Integral gain of the tracking gear, 2^-12 code per T/16.
   * - 0xA
     - TRAVEL
     - [8:0]
     - 44
     - Largest move of the integrator from the hand-over code before lock.
       A larger move counts as a loss of lock.
   * - 0xB
     - PRESET
     - [7:0]
     - 19
     - Preset gain in quarter codes per count at the fine cap (DAC codes per
       3.125 MHz, times 4).
   * - 0xC
     - STARTUP
     - [4:0] charge, [9:5] start, [14:10] ring
     - 10, 4, 11
     - Start-up waits in reference cycles, each plus one: references
       fast-charged (regulator enabled and ring start held from the
       start), ring start held after the charge, ring running before the
       search.
   * - 0xD
     - STATUS
     - see below
     - 0
     - Read only.
   * - 0xE
     - CODES
     - [8:0] dac, [13:9] band
     - 0, 16
     - Read only. DAC code and band at the outputs.
   * - 0xF
     - COUNT
     - [11:0]
     - 0
     - Read only. Signed count error e of the last search step.

3 Status
--------

The STATUS register holds the fields below.

.. list-table::
   :header-rows: 1
   :widths: 10 12 50

   * - Bits
     - Field
     - Meaning
   * - [0]
     - locked
     - Lock declared after a search.
   * - [1]
     - error
     - Error flag, the same as the ``error`` output.
   * - [2]
     - tracking
     - The PI filter runs in the tracking gear.
   * - [4:3]
     - cause
     - 1 word out of range (search), 2 DAC railed with the phase slipping
       (clamp rule or end-band slip rule), 3 lock time-out.
   * - [7:5]
     - sequence
     - 0 off, 1 references charging, 2 ring start, 3 ring running,
       4 search, 5 fine loop, 6 error.
   * - [11:8]
     - search
     - 0 idle, 1 to 5 binary step, 6 band 0 at P_s, 7 end band at the DAC
       end code, 8 DAC search on the end band.
   * - [12]
     - bubble
     - The last sampler word was not four adjacent ones.
   * - [15:13]
     - phase
     - Last decoded TDC phase in units of T/8.
