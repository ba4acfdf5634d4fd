// ------------------------------------------------------------------------------
// cosim.sv    co-simulated top of the transistor loop
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

// loop_boot_pkg is written for each corner by loop/cosim.py. It holds the
// boot writes of the lock run and of the step run (WRITES of {addr[3:0],
// data[15:0]} in BOOT and BOOT_STEP, the first in bits 19:0), the status
// read that marks the end of the start-up waits (STATUS_ADDR, STATUS_MASK,
// STATUS_VALUE) and the preset output pattern (PRESET). The deck picks the
// step run's writes with a constant input, so one library serves both runs.
//
// The bit order of both vectors is fixed by loop/deck.py, which lists the
// bridge nodes MSB first as d_cosim expects.
module laneclock_cosim
    import loop_boot_pkg::*;
(
    input  logic [16:0] from_analog,
    output logic [31:0] to_analog
);

    // ---------------------------------------------------------------- inputs

    logic       ref_clk;
    logic       rst_n;
    logic [7:0] tdc_q;
    logic [4:0] cnt;
    logic       boot_clk;
    logic       step_gains;

    assign ref_clk    = from_analog[0];
    assign rst_n      = from_analog[1];
    assign tdc_q      = from_analog[9:2];
    assign cnt        = from_analog[14:10];
    assign boot_clk   = from_analog[15];
    assign step_gains = from_analog[16];

    // ---------------------------------------------------------------- clock
    // The boot runs on a fast bench clock while the analog blocks hold their
    // preset codes, so no transistor time is spent on register writes,
    // start-up waits and the lock count. The samplers are replaced by a
    // bang-bang dither of phase errors -1 and +1 during the boot, which
    // brings the controller into the state that STATUS selects (lock and
    // the tracking gear). The reference takes over from then on, and the
    // outputs follow the controller from the first reference edge, which
    // may move the DAC code from the preset.
    logic       released;
    logic       passing;
    logic       clk;
    logic       dither;
    logic [7:0] tdc_seen;

    assign clk      = released ? ref_clk : boot_clk;
    // The dither holds until the first reference edge, because the clock's
    // switch to the reference is a falling edge at which the decoder would
    // sample the samplers before their first decision.
    assign tdc_seen = passing ? tdc_q : (dither ? 8'hE1 : 8'hF0);

    // ---------------------------------------------------------------- boot sequencer

    logic         enable;
    logic         bus_wr;
    logic [3:0]   bus_addr;
    logic [15:0]  bus_wdata;
    logic [15:0]  bus_rdata;
    logic [4:0]   step;
    logic [20:0]  outputs;
    logic [319:0] writes;

    assign writes = step_gains ? BOOT_STEP : BOOT;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step      <= '0;
            bus_wr    <= 1'b0;
            bus_addr  <= '0;
            bus_wdata <= '0;
            enable    <= 1'b0;
            released  <= 1'b0;
            passing   <= 1'b0;
            dither    <= 1'b0;
        end else if (int'(step) < WRITES) begin
            bus_wr    <= 1'b1;
            bus_addr  <= writes[20 * step + 16 +: 4];
            bus_wdata <= writes[20 * step +: 16];
            step      <= step + 5'd1;
        end else begin
            bus_wr    <= 1'b0;
            bus_addr  <= STATUS_ADDR;
            enable    <= 1'b1;
            dither    <= !dither;
            if (enable && bus_addr == STATUS_ADDR && (bus_rdata & STATUS_MASK) == STATUS_VALUE)
                released <= 1'b1;
            if (released)
                passing <= 1'b1;
        end
    end

    // ---------------------------------------------------------------- controller

    logic       bias_en;
    logic       charge;
    logic       ldo_en;
    logic       ring_start;
    logic       cnt_en;
    logic [4:0] band;
    logic [8:0] dac;
    logic       locked;
    logic       error;

    laneclock_ctrl u_ctrl (
        .clk        (clk),
        .rst_n      (rst_n),
        .enable     (enable),
        .bus_wr     (bus_wr),
        .bus_addr   (bus_addr),
        .bus_wdata  (bus_wdata),
        .bus_rdata  (bus_rdata),
        .tdc_q      (tdc_seen),
        .cnt        (cnt),
        .bias_en    (bias_en),
        .charge     (charge),
        .ldo_en     (ldo_en),
        .ring_start (ring_start),
        .cnt_en     (cnt_en),
        .band       (band),
        .dac        (dac),
        .locked     (locked),
        .error      (error)
    );

    // ---------------------------------------------------------------- outputs
    // Bits 21 and up are traced only: the release of the outputs to the
    // analog blocks and the filter level modulo 64 codes. d_cosim
    // outputs start at 0 before the first evaluation, so each driven bit is
    // sent as its difference from the preset and the bridges of preset-high
    // bits invert. The analog blocks then see the preset from time zero.
    assign outputs   = {error, locked, dac, band, cnt_en, ring_start, ldo_en, charge, bias_en};
    assign to_analog = {u_ctrl.level[9:0], passing,
                        (passing ? outputs : PRESET) ^ PRESET};

endmodule
