// ------------------------------------------------------------------------------
// model_bench.sv    case runner for the closed-loop model
// ------------------------------------------------------------------------------

`timescale 1ps/1fs

module model_bench;

    import address_map::*;

    // ---------------------------------------------------------------- model
    logic        rst_n     = 1'b0;
    logic        enable    = 1'b0;
    logic        bus_wr    = 1'b0;
    logic [3:0]  bus_addr  = '0;
    logic [15:0] bus_wdata = '0;
    logic [15:0] bus_rdata;
    logic        clk, locked, error;
    logic [4:0]  band;
    logic [8:0]  dac;

    laneclock_model u_model (
        .rst_n     (rst_n),
        .enable    (enable),
        .bus_wr    (bus_wr),
        .bus_addr  (bus_addr),
        .bus_wdata (bus_wdata),
        .bus_rdata (bus_rdata),
        .clk       (clk),
        .locked    (locked),
        .error     (error),
        .band      (band),
        .dac       (dac)
    );

    // ---------------------------------------------------------------- bus
    task automatic write(input logic [3:0] addr, input logic [15:0] data);
        @(negedge clk);
        bus_wr    = 1'b1;
        bus_addr  = addr;
        bus_wdata = data;
        @(negedge clk);
        bus_wr    = 1'b0;
    endtask

    integer base_seed = 1;

    // ---------------------------------------------------------------- one case
    // Fields of a case line, in order:
    //   index word fixed start_phase shift_mhz scale override band code
    //   run_cycles hold_cycles step_cycle step_ps trace
    //   kp_acquire ki_acquire kp_track ki_track travel preset_gain
    //   sync count capture
    //   (a register value of 0 keeps its reset value; the last three are the
    //   counter's power-up state)
    // A case ends at run_cycles after enable, once lock has held for
    // hold_cycles (when hold_cycles > 0), or 8 cycles after the error flag.
    task automatic run_case(input integer index, input integer word, input integer fixed,
                            input real start_phase, input real shift, input real scale,
                            input integer override, input integer override_band,
                            input integer code, input integer run_cycles,
                            input integer hold_cycles, input integer step_cycle,
                            input real step_ps, input integer trace,
                            input logic [11:0] kp_acquire, input logic [11:0] ki_acquire,
                            input logic [11:0] kp_track, input logic [11:0] ki_track,
                            input logic [8:0] travel, input logic [7:0] preset_gain,
                            input logic sync, input logic [4:0] count,
                            input logic [4:0] capture);
        integer cycle, lock_at, error_at, searches, handovers, held, losses, window;
        integer handover_band, handover_code;
        logic   search_before, locked_before;
        real    wander, sum, sum_square, rms_ps;

        // reset with the ring, seeds and noise of this case
        rst_n  = 1'b0;
        enable = 1'b0;
        u_model.u_ring.seed = base_seed + 2 * index;
        u_model.u_tdc.seed  = base_seed + 2 * index + 1;
        u_model.u_dac.noise_start(index);
        u_model.u_ring.scale     = scale;
        u_model.u_ring.shift_mhz = shift;
        u_model.u_ring.dead      = 1'b0;
        u_model.start_phase      = start_phase;
        u_model.u_counter.sync    = sync;
        u_model.u_counter.count   = count;
        u_model.u_counter.capture = capture;
        repeat (4) @(posedge clk);
        rst_n = 1'b1;
        repeat (2) @(posedge clk);

        write(A_WORD, 16'(word));
        write(A_MODE, {14'd0, 1'b1, fixed[0]});
        if (kp_acquire != 0) write(A_KP_ACQ, {4'd0, kp_acquire});
        if (ki_acquire != 0) write(A_KI_ACQ, {4'd0, ki_acquire});
        if (kp_track != 0)   write(A_KP_TRK, {4'd0, kp_track});
        if (ki_track != 0)   write(A_KI_TRK, {4'd0, ki_track});
        if (travel != 0)     write(A_TRAVEL, {7'd0, travel});
        if (preset_gain != 0) write(A_PRESET, {8'd0, preset_gain});
        if (override != 0) begin
            write(A_SEARCH, 16'(code));
            write(A_DELTA, 16'd0);
            write(A_BAND, {1'b1, 10'd0, 5'(override_band)});
        end
        repeat (2) @(posedge clk);
        @(negedge clk);
        enable = 1'b1;

        cycle = 0; lock_at = -1; error_at = -1; searches = 0; handovers = 0; held = 0;
        losses = 0; window = 0; wander = 0.0; sum = 0.0; sum_square = 0.0;
        handover_band = -1; handover_code = -1;
        search_before = 1'b0; locked_before = 1'b0;

        while (cycle < run_cycles) begin
            @(posedge clk);
            cycle = cycle + 1;
            if (step_cycle > 0 && cycle == step_cycle)
                u_model.ref_step_ps = step_ps;

            if (u_model.u_ctrl.cnt_en && !search_before)
                searches = searches + 1;
            search_before = u_model.u_ctrl.cnt_en;
            if (u_model.u_ctrl.search_done && handovers == 0) begin
                handover_band = u_model.u_ctrl.u_search.band;
                handover_code = u_model.u_ctrl.search_dac;
            end
            if (u_model.u_ctrl.search_done)
                handovers = handovers + 1;

            if (locked && lock_at < 0)
                lock_at = cycle;
            if (!locked && locked_before)
                losses = losses + 1;
            locked_before = locked;
            if (error && error_at < 0)
                error_at = cycle;
            held = locked ? held + 1 : 0;

            // Phase wander in the tracking gear over the last 256 cycles of a
            // long hold, after the integrator has settled, for the bang-bang gain.
            if (held > 32 && held > hold_cycles - 256 && u_model.u_ctrl.tracking) begin
                wander     = wander + u_model.cycles_last - word;
                sum        = sum + wander;
                sum_square = sum_square + wander * wander;
                window     = window + 1;
            end

            if (trace != 0)
                $display("trace %0d %0d %0d %0d %0d %0.6f", index, cycle, dac, band, locked,
                         u_model.edge_phase - $floor(u_model.edge_phase));
            if (hold_cycles > 0 && held >= hold_cycles)
                break;
            if (error_at >= 0 && cycle >= error_at + 8)
                break;
        end

        rms_ps = 0.0;
        if (window > 1 && u_model.ring_mhz > 0.0)
            rms_ps = $sqrt(sum_square / window - (sum / window) * (sum / window))
                     / u_model.ring_mhz * 1.0e6;
        $display("result %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0.6f %0.4f %0d %0d %0d",
                 index, band, dac, lock_at, error_at, locked, losses, searches, handover_band,
                 handover_code, handovers, u_model.cycles_mean, rms_ps, window, cycle, error);
        $fflush();
        enable = 1'b0;
    endtask

    // ---------------------------------------------------------------- case list
    initial begin : cases
        string  path;
        integer fd, n, index, word, fixed, override, override_band, code;
        integer run_cycles, hold_cycles, step_cycle, trace;
        integer kp_acquire, ki_acquire, kp_track, ki_track, travel, preset_gain;
        integer sync, count, capture;
        real    start_phase, shift, scale, step_ps;

        if (!$value$plusargs("seed=%d", base_seed))
            base_seed = 1;
        if (!$value$plusargs("cases=%s", path))
            $fatal(1, "model_bench: no +cases=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "model_bench: cannot open %s", path);
        repeat (2) @(posedge clk);
        $display("gains %0d %0d %0d %0d", u_model.u_ctrl.kp_acquire, u_model.u_ctrl.ki_acquire,
                 u_model.u_ctrl.kp_track, u_model.u_ctrl.ki_track);
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%d %d %d %f %f %f %d %d %d %d %d %d %f %d %d %d %d %d %d %d %d %d %d",
                        index, word, fixed, start_phase, shift, scale, override, override_band,
                        code, run_cycles, hold_cycles, step_cycle, step_ps, trace,
                        kp_acquire, ki_acquire, kp_track, ki_track, travel, preset_gain,
                        sync, count, capture);
            if (n == 23)
                run_case(index, word, fixed, start_phase, shift, scale, override, override_band,
                         code, run_cycles, hold_cycles, step_cycle, step_ps, trace,
                         12'(kp_acquire), 12'(ki_acquire), 12'(kp_track), 12'(ki_track),
                         9'(travel), 8'(preset_gain), sync[0], 5'(count), 5'(capture));
            else if (n > 0)
                $fatal(1, "model_bench: case line with %0d fields", n);
        end
        $fclose(fd);
        $display("done");
        $finish;
    end

endmodule
