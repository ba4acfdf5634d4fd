// ------------------------------------------------------------------------------
// logic_tb.sv    self-checking loop bench around the real-number model
// ------------------------------------------------------------------------------

`timescale 1ps/1fs

module logic_tb;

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

    // ---------------------------------------------------------------- timing
    localparam int US = 100;   // reference cycles a microsecond

    // ---------------------------------------------------------------- bookkeeping
    integer failures    = 0;
    integer cases       = 0;
    integer cycle       = 0;
    integer enable_at   = 0;
    integer lock_at     = -1;
    integer error_at    = -1;
    integer losses      = 0;
    integer searches    = 0;
    integer locked_run  = 0;
    integer wrong_run   = 0;
    integer false_locks = 0;
    logic   locked_before = 1'b0;
    logic   search_before = 1'b0;

    // counter power-up state of the next case
    logic       counter_sync    = 1'b0;
    logic [4:0] counter_count   = '0;
    logic [4:0] counter_capture = '0;

    // A lock counts as false while the ring runs more than 10 MHz from the
    // word for eight cycles in a row, after the first 16 cycles of lock.
    always @(posedge clk) begin
        real ring, target;
        cycle  = cycle + 1;
        ring   = 100.0 * u_model.cycles_mean;
        target = 100.0 * u_model.u_ctrl.word;
        locked_run = locked ? locked_run + 1 : 0;
        if (locked && locked_run > 16 && (ring - target > 10.0 || target - ring > 10.0))
            wrong_run = wrong_run + 1;
        else
            wrong_run = 0;
        if (wrong_run == 8)
            false_locks = false_locks + 1;
        if (locked && !locked_before && lock_at < 0)
            lock_at = cycle;
        if (!locked && locked_before)
            losses = losses + 1;
        if (error && error_at < 0)
            error_at = cycle;
        if (u_model.u_ctrl.cnt_en && !search_before)
            searches = searches + 1;
        locked_before = locked;
        search_before = u_model.u_ctrl.cnt_en;
    end

    // ---------------------------------------------------------------- bus
    task automatic write(input logic [3:0] addr, input logic [15:0] data);
        @(negedge clk);
        bus_wr    = 1'b1;
        bus_addr  = addr;
        bus_wdata = data;
        @(negedge clk);
        bus_wr    = 1'b0;
    endtask

    task automatic wait_cycles(input integer count);
        repeat (count) @(posedge clk);
    endtask

    // ---------------------------------------------------------------- case set-up
    // Every case starts from reset with the preset codes, the given ring and
    // the given word, then enables the macro. The counter has no reset, so
    // each case also sets its power-up state.
    task automatic begin_case(input integer word, input integer fixed, input real scale,
                              input real shift, input logic dead, input real start_phase);
        rst_n = 1'b0;
        enable = 1'b0;
        u_model.u_ring.scale      = scale;
        u_model.u_ring.shift_mhz  = shift;
        u_model.u_ring.dead       = dead;
        u_model.start_phase       = start_phase;
        u_model.u_counter.sync    = counter_sync;
        u_model.u_counter.count   = counter_count;
        u_model.u_counter.capture = counter_capture;
        wait_cycles(4);
        rst_n = 1'b1;
        wait_cycles(2);
        write(A_WORD, 16'(word));
        write(A_MODE, {14'd0, 1'b1, fixed[0]});
        wait_cycles(2);
        lock_at     = -1;
        error_at    = -1;
        losses      = 0;
        searches    = 0;
        false_locks = 0;
        @(negedge clk);
        enable    = 1'b1;
        enable_at = cycle + 1;
    endtask

    task automatic report(input string name, input logic pass, input string detail);
        cases = cases + 1;
        if (!pass)
            failures = failures + 1;
        $display("%-26s %s  %s (lock %0.2f us, error %0.2f us, losses %0d, searches %0d, false locks %0d)",
                 name, pass ? "pass" : "FAIL", detail,
                 lock_at < 0 ? -1.0 : (lock_at - enable_at) / 100.0,
                 error_at < 0 ? -1.0 : (error_at - enable_at) / 100.0,
                 losses, searches, false_locks);
    endtask

    // ---------------------------------------------------------------- outcomes
    // Lock within the budget, then hold it without a loss.
    task automatic expect_lock(input string name, input integer word, input integer fixed,
                               input real scale, input real start_phase, input real limit_us);
        logic pass;
        begin_case(word, fixed, scale, 0.0, 1'b0, start_phase);
        wait_cycles(int'(limit_us * US));
        wait_cycles(2 * US);
        pass = lock_at >= 0 && (lock_at - enable_at) <= int'(limit_us * US) && locked
               && losses == 0 && error_at < 0 && false_locks == 0;
        report(name, pass, $sformatf("word %0d, %s, expect lock within %0.1f us", word,
               fixed ? "fixed" : "adaptive", limit_us));
    endtask

    // The same from a counter that powers up holding its synchroniser high,
    // its count at 0 and a stale capture.
    task automatic expect_lock_held(input string name, input integer word, input integer fixed,
                                    input real scale, input real start_phase, input real limit_us,
                                    input integer capture);
        counter_sync    = 1'b1;
        counter_count   = '0;
        counter_capture = 5'(capture);
        expect_lock(name, word, fixed, scale, start_phase, limit_us);
        counter_sync    = 1'b0;
        counter_capture = '0;
    endtask

    // Raise the error flag within the time-out and never lock.
    task automatic expect_flag(input string name, input integer word, input real scale,
                               input real shift, input logic dead);
        logic pass;
        begin_case(word, 0, scale, shift, dead, 0.25);
        wait_cycles(12 * US);
        pass = error && error_at >= 0 && lock_at < 0 && false_locks == 0;
        report(name, pass, $sformatf("word %0d, expect error flag and no lock", word));
    endtask

    // The hand-over lands outside the acquisition window: the ring jumps as
    // the fine loop starts. No false lock; lock again at the word or flag.
    task automatic expect_recovery(input string name, input integer word, input real jump);
        logic pass;
        begin_case(word, 0, 1.0, 0.0, 1'b0, 0.5);
        // bounded, so a search that never ends fails the case instead of hanging
        for (int i = 0; i < 4 * US && !u_model.u_ctrl.search_done; i++)
            wait_cycles(1);
        u_model.u_ring.shift_mhz = jump;
        wait_cycles(12 * US);
        pass = false_locks == 0 && (error || locked);
        report(name, pass, $sformatf("word %0d, ring %+0.0f MHz at hand-over, expect no false lock, then lock or flag",
               word, jump));
    endtask

    // Lock on an end band 1 MHz inside the range, then let the ring drift
    // at 0.3 MHz a microsecond, which the tracking gear follows, until the
    // word lies 0.5 MHz outside the range (flag from the rail rule, no new
    // search) or 0.5 MHz inside it (lock held).
    task automatic expect_end_drift(input string name, input integer word, input integer end_band,
                                    input real scale, input real drift, input logic outside);
        logic   pass;
        integer moved_at;
        begin_case(word, 0, scale, 0.0, 1'b0, 0.4);
        wait_cycles(3 * US);
        pass = locked && band == 5'(end_band);
        moved_at = cycle;
        for (int k = 1; k <= 500; k++) begin
            u_model.u_ring.shift_mhz = drift * k / 500.0;
            wait_cycles(1);
        end
        wait_cycles(5 * US);
        if (outside)
            pass = pass && error && u_model.u_ctrl.u_sequence.error_cause == 2'd2
                   && searches == 1 && false_locks == 0 && error_at - moved_at <= 9 * US;
        else
            pass = pass && locked && !error && losses == 0 && searches == 1 && false_locks == 0;
        report(name, pass, $sformatf("word %0d locked on band %0d, ring drifts %+0.1f MHz, expect %s",
               word, end_band, drift, outside ? "rail flag, no new search" : "lock held"));
    endtask

    // ---------------------------------------------------------------- cases
    real top_nominal, bottom_nominal;

    initial begin
        wait_cycles(4);
        top_nominal    = u_model.u_ring.lookup(0, 511.0);
        bottom_nominal = u_model.u_ring.lookup(31, 0.0);

        // lock at each word in both modes
        expect_lock("lock_w6_adaptive", 6, 0, 1.0, 0.0, 2.0);
        expect_lock("lock_w7_adaptive", 7, 0, 1.0, 0.3, 2.0);
        expect_lock("lock_w8_adaptive", 8, 0, 1.0, 0.6, 2.0);
        expect_lock("lock_w6_fixed", 6, 1, 1.0, 0.9, 4.0);
        expect_lock("lock_w7_fixed", 7, 1, 1.0, 0.2, 4.0);
        expect_lock("lock_w8_fixed", 8, 1, 1.0, 0.7, 4.0);
        expect_lock("lock_w8_slow_ring", 8, 0, 0.8, 0.4, 2.0);
        expect_lock("lock_w6_fast_ring", 6, 0, 1.25, 0.8, 2.0);

        // counter powered up with a high synchroniser and a stale capture, on
        // the nominal ring and rings 20 % slow and 25 % fast
        for (int ring = 0; ring < 3; ring++)
            for (int capture = 9; capture <= 25; capture += 16)
                for (int word = 6; word <= 8; word++)
                    for (int fixed = 0; fixed <= 1; fixed++)
                        expect_lock_held($sformatf("held%0d_w%0d_%0s_%0s", capture, word,
                                                   fixed ? "fixed" : "adaptive",
                                                   ring == 0 ? "nominal" : ring == 1 ? "slow" : "fast"),
                                         word, fixed, ring == 0 ? 1.0 : ring == 1 ? 0.8 : 1.25,
                                         0.15 * word + 0.01 * capture + 0.1 * ring,
                                         fixed ? 4.0 : 2.0, capture);

        // word change while locked
        begin
            logic pass;
            integer first_lock;
            begin_case(8, 0, 1.0, 0.0, 1'b0, 0.1);
            wait_cycles(3 * US);
            first_lock = lock_at;
            lock_at = -1;
            write(A_WORD, 16'd6);
            enable_at = cycle;
            wait_cycles(4);
            pass = !locked;
            wait_cycles(3 * US);
            pass = pass && first_lock >= 0 && lock_at >= 0 && (lock_at - enable_at) <= 2 * US
                   && locked && searches == 2 && false_locks == 0 && error_at < 0;
            report("word_change_8_to_6", pass, "lock at word 8, write word 6, expect new search and lock within 2 us");
        end

        // hand-over outside the acquisition window
        expect_recovery("handover_60_fast", 8, 60.0);
        expect_recovery("handover_60_slow", 7, -60.0);
        expect_recovery("handover_70_fast", 8, 70.0);
        expect_recovery("handover_70_slow", 7, -70.0);

        // ring 100 MHz off
        begin
            logic pass;
            begin_case(8, 0, 1.0, 100.0, 1'b0, 0.3);
            wait_cycles(5 * US);
            pass = false_locks == 0 && ((locked && losses == 0) || error);
            report("ring_100_fast", pass, "word 8, ring 100 MHz fast from enable, expect lock at the word or flag");
        end
        begin
            logic pass;
            begin_case(7, 0, 1.0, 0.0, 1'b0, 0.3);
            wait_cycles(3 * US);
            for (int step = 1; step <= 100; step++) begin
                u_model.u_ring.shift_mhz = -1.0 * step;
                wait_cycles(1);
            end
            wait_cycles(8 * US);
            pass = false_locks == 0 && (locked || error);
            report("ring_100_slow_drift", pass, "word 7 locked, ring drifts 100 MHz slow in 1 us, expect no false lock, then lock or flag");
        end

        // words outside the range
        expect_flag("word_15_above_range", 15, 1.0, 0.0, 1'b0);
        expect_flag("word_3_below_range", 3, 1.0, 0.0, 1'b0);

        // range ends 0.3 MHz either side of a word
        expect_lock("top_end_0p3_inside", 8, 0, 800.3 / top_nominal, 0.5, 6.0);
        expect_flag("top_end_0p3_outside", 8, 799.7 / top_nominal, 0.0, 1'b0);
        expect_lock("bottom_end_0p3_inside", 6, 0, 599.7 / bottom_nominal, 0.5, 6.0);
        expect_flag("bottom_end_0p3_outside", 6, 600.3 / bottom_nominal, 0.0, 1'b0);

        // range end crossed by a slow drift after lock
        expect_end_drift("bottom_end_drift_out", 6, 31, 599.0 / bottom_nominal, 1.5, 1'b1);
        expect_end_drift("top_end_drift_out", 8, 0, 801.0 / top_nominal, -1.5, 1'b1);
        expect_end_drift("bottom_end_drift_in", 6, 31, 599.0 / bottom_nominal, 0.5, 1'b0);
        expect_end_drift("top_end_drift_in", 8, 0, 801.0 / top_nominal, -0.5, 1'b0);

        // calibration that cannot succeed
        expect_flag("dead_ring", 8, 1.0, 0.0, 1'b1);

        // loss of lock
        begin
            logic pass;
            begin_case(8, 0, 1.0, 0.0, 1'b0, 0.6);
            wait_cycles(3 * US);
            u_model.u_ring.shift_mhz = 30.0;
            wait_cycles(4 * US);
            pass = losses >= 1 && searches >= 2 && locked && false_locks == 0 && error_at < 0;
            report("loss_restart", pass, "word 8 locked, ring steps 30 MHz fast, expect loss, new search and lock");
        end
        begin
            logic pass;
            begin_case(8, 0, 1.0, 0.0, 1'b0, 0.6);
            write(A_MODE, 16'd0);
            wait_cycles(3 * US);
            u_model.u_ring.shift_mhz = 30.0;
            wait_cycles(12 * US);
            pass = losses >= 1 && searches == 1 && !locked && error && false_locks == 0;
            report("loss_no_restart", pass, "restart disabled, ring steps 30 MHz fast, expect loss and time-out flag");
        end

        $display("cases %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
