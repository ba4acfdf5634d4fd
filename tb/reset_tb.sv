// ------------------------------------------------------------------------------
// reset_tb.sv    unknown outputs of laneclock_ctrl after reset
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module reset_tb;

    logic        clk       = 1'b0;
    logic        rst_n     = 1'b1;
    logic        enable    = 1'b0;
    logic        bus_wr    = 1'b0;
    logic [3:0]  bus_addr  = '0;
    logic [15:0] bus_wdata = '0;
    logic [7:0]  tdc_q     = 8'b0000_1111;
    logic [4:0]  cnt       = '0;
    logic [15:0] bus_rdata;
    logic        bias_en, charge, ldo_en, ring_start, cnt_en, locked, error;
    logic [4:0]  band;
    logic [8:0]  dac;

    laneclock_ctrl u_ctrl (
        .clk        (clk),
        .rst_n      (rst_n),
        .enable     (enable),
        .bus_wr     (bus_wr),
        .bus_addr   (bus_addr),
        .bus_wdata  (bus_wdata),
        .bus_rdata  (bus_rdata),
        .tdc_q      (tdc_q),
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

    always #5 clk = !clk;

    // ---------------------------------------------------------------- stimulus
    // The samplers see a ring near 700 MHz and the counter counts seven edges
    // a cycle, so every block leaves its reset state while enabled.
    integer turn = 0;

    always @(posedge clk) begin
        #1;
        turn  = turn + 7;
        tdc_q = 8'b0000_1111 << (turn % 8) | 8'b0000_1111 >> (8 - turn % 8);
        cnt   = cnt + 5'd7;
    end

    // ---------------------------------------------------------------- checks
    localparam int OUTPUTS = 10;

    logic [OUTPUTS-1:0] unknown = '0;
    integer             checks  = 0;

    task automatic check();
        unknown[0]  |= $isunknown(bus_rdata);
        unknown[1]  |= $isunknown(bias_en);
        unknown[2]  |= $isunknown(charge);
        unknown[3]  |= $isunknown(ldo_en);
        unknown[4]  |= $isunknown(ring_start);
        unknown[5]  |= $isunknown(cnt_en);
        unknown[6]  |= $isunknown(band);
        unknown[7]  |= $isunknown(dac);
        unknown[8]  |= $isunknown(locked);
        unknown[9]  |= $isunknown(error);
        checks = checks + 1;
    endtask

    // Every register is read back while the outputs are checked.
    task automatic run(input integer cycles);
        repeat (cycles) begin
            @(negedge clk);
            bus_addr = bus_addr + 4'd1;
            #1 check();
        end
    endtask

    // Reset is asserted before the first clock edge, so only the asynchronous
    // path can clear the outputs in time for the first check.
    initial begin
        #2 rst_n = 1'b0;
        #1 check();
        #30 check();
        rst_n = 1'b1;
        run(40);
        enable = 1'b1;
        run(300);
        enable = 1'b0;
        run(20);
        enable = 1'b1;
        run(100);

        $display("checks %0d", checks);
        for (int k = 0; k < OUTPUTS; k++)
            if (unknown[k])
                $display("unknown output %0d", k);
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
