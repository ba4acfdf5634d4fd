// ------------------------------------------------------------------------------
// laneclock_model.sv    closed-loop real-number model around laneclock_ctrl
// ------------------------------------------------------------------------------

`timescale 1ps/1fs

module laneclock_model #(
    parameter real    REF_MHZ          = 100.0,
    parameter real    REF_PPM          = 0.0,
    parameter real    START_PHASE      = 0.0,    // ring cycles at the release of start
    parameter real    RING_SHIFT_MHZ   = 0.0,
    parameter real    RING_SCALE       = 1.0,
    parameter real    RING_JITTER_PS   = 0.3,    // period jitter sigma, estimate
    parameter real    SAMPLE_JITTER_PS = 1.0,    // sampler and reference rms, estimate
    parameter integer SEED             = 1,
    parameter real    VREFLO           = 1.0,
    parameter real    VREFHI           = 1.4,
    parameter real    RING_VMIN        = 0.45,
    parameter real    REG_BW_MHZ       = 40.0,
    parameter real    REG_ZETA         = 0.6,
    parameter real    REF_TAU_FAST_NS  = 15.0,
    parameter real    REF_TAU_SLOW_NS  = 160.0,
    parameter real    REF_CHARGE_ERROR = 0.0,
    parameter real    TDC_DELAY_NS     = 0.5,
    parameter real    CNT_CAPTURE_NS   = 3.0,
    // provisional ring shape until a fitted table is loaded
    parameter real    F_TOP_MHZ        = 1300.0,
    parameter real    BAND_STEP        = 0.0387,
    parameter real    RING_VT          = 0.45,
    parameter real    RING_ALPHA       = 0.742
) (
    input  logic        rst_n,
    input  logic        enable,
    input  logic        bus_wr,
    input  logic [3:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    output logic [15:0] bus_rdata,
    output logic        clk,
    output logic        locked,
    output logic        error,
    output logic [4:0]  band,
    output logic [8:0]  dac
);

    localparam int STEPS = 10;   // model steps a reference cycle

    // ---------------------------------------------------------------- logic
    logic [7:0] tdc_q;
    logic [4:0] cnt;
    logic       bias_en, charge, ldo_en, ring_start, cnt_en;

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

    // ---------------------------------------------------------------- analog blocks
    dac_model #(.VREFLO(VREFLO), .VREFHI(VREFHI)) u_dac (
        .bias_en (bias_en),
        .charge  (charge),
        .ldo_en  (ldo_en),
        .code    (dac)
    );

    ring_model #(.VREFLO(VREFLO), .VREFHI(VREFHI), .VMIN(RING_VMIN)) u_ring (
        .run  (ldo_en && !ring_start),
        .band (band)
    );

    tdc_model u_tdc (
        .q (tdc_q)
    );

    counter_model u_counter (
        .en  (cnt_en),
        .cnt (cnt)
    );

    // ---------------------------------------------------------------- run-time knobs
    // A bench may assign these between or during cases.
    real    ref_ppm     = REF_PPM;
    real    ref_step_ps = 0.0;     // applied once to the next reference period
    real    start_phase = START_PHASE;
    real    tdc_delay_ns  = TDC_DELAY_NS;
    real    cnt_capture_ns = CNT_CAPTURE_NS;

    // ---------------------------------------------------------------- observations
    longint ref_cycle   = 0;
    real    edge_phase  = 0.0;   // ring phase at the last reference edge
    real    cycles_last = 0.0;   // ring cycles in the last reference cycle
    real    cycles_mean = 0.0;   // mean over the last 16 reference cycles
    real    ring_mhz    = 0.0;
    real    vreg        = 0.0;
    real    history [0:15];

    // ---------------------------------------------------------------- set-up
    task automatic setup();
        string path;
        real   value;
        integer number;

        u_ring.scale        = RING_SCALE;
        u_ring.shift_mhz    = RING_SHIFT_MHZ;
        u_ring.jitter_ps    = RING_JITTER_PS;
        u_ring.seed         = SEED;
        u_tdc.jitter_ps     = SAMPLE_JITTER_PS;
        u_tdc.seed          = SEED + 7919;
        u_dac.bandwidth_mhz = REG_BW_MHZ;
        u_dac.zeta          = REG_ZETA;
        u_dac.tau_fast_ns   = REF_TAU_FAST_NS;
        u_dac.tau_slow_ns   = REF_TAU_SLOW_NS;
        u_dac.charge_error  = REF_CHARGE_ERROR;
        u_ring.fill_formula(F_TOP_MHZ, BAND_STEP, RING_VT, RING_ALPHA);

        if ($value$plusargs("ring_table=%s", path))        u_ring.load(path);
        if ($value$plusargs("ref_curve=%s", path))         u_dac.load(path);
        if ($value$plusargs("vreg_noise=%s", path))        u_dac.load_noise(path);
        if ($value$plusargs("ref_ppm=%f", value))          ref_ppm             = value;
        if ($value$plusargs("start_phase=%f", value))      start_phase         = value;
        if ($value$plusargs("ring_shift_mhz=%f", value))   u_ring.shift_mhz    = value;
        if ($value$plusargs("ring_scale=%f", value))       u_ring.scale        = value;
        if ($value$plusargs("ring_jitter_ps=%f", value))   u_ring.jitter_ps    = value;
        if ($value$plusargs("sample_jitter_ps=%f", value)) u_tdc.jitter_ps     = value;
        if ($value$plusargs("reg_bw_mhz=%f", value))       u_dac.bandwidth_mhz = value;
        if ($value$plusargs("reg_zeta=%f", value))         u_dac.zeta          = value;
        if ($value$plusargs("ref_tau_fast_ns=%f", value))  u_dac.tau_fast_ns   = value;
        if ($value$plusargs("ref_tau_slow_ns=%f", value))  u_dac.tau_slow_ns   = value;
        if ($value$plusargs("ref_charge_error=%f", value)) u_dac.charge_error  = value;
        if ($value$plusargs("tdc_delay_ns=%f", value))     tdc_delay_ns        = value;
        if ($value$plusargs("cnt_capture_ns=%f", value))   cnt_capture_ns      = value;
        if ($value$plusargs("seed=%d", number)) begin
            u_ring.seed = number;
            u_tdc.seed  = number + 7919;
        end
    endtask

    // Reset holds the analog blocks powered off, so a bench can run many cases
    // in one simulation.
    task automatic power_off();
        u_dac.clear();
        u_ring.phase = start_phase;
        for (int i = 0; i < 16; i++)
            history[i] = 0.0;
    endtask

    task automatic step(input real dt_ns);
        real earlier;
        if (!rst_n)
            power_off();
        u_dac.advance(dt_ns);
        earlier = u_ring.phase;
        u_ring.advance(dt_ns, u_dac.vreg + u_dac.vreg_noise, start_phase);
        u_counter.advance(earlier, u_ring.phase);
        u_counter.reference(clk);
        ring_mhz = u_ring.freq_mhz;
        vreg     = u_dac.vreg + u_dac.vreg_noise;
    endtask

    task automatic reference_edge();
        real sum;
        cycles_last = u_ring.phase - edge_phase;
        edge_phase  = u_ring.phase;
        history[ref_cycle % 16] = cycles_last;
        sum = 0.0;
        for (int i = 0; i < 16; i++)
            sum = sum + history[i];
        cycles_mean = sum / 16.0;
        ref_cycle   = ref_cycle + 1;
        u_tdc.sample(u_ring.phase, u_ring.freq_mhz);
        u_counter.reference(1'b1);
    endtask

    // ---------------------------------------------------------------- scheduler
    // Every reference period is cut into STEPS equal model steps. The samplers
    // and the counter take the ring state at the edge and present it after
    // their own delays, so the logic sees the timing of the real blocks.
    initial begin : scheduler
        real period_ns, dt_ns;
        int  tdc_step, cnt_step;

        clk = 1'b0;
        setup();
        power_off();
        forever begin
            period_ns   = 1.0e3 / (REF_MHZ * (1.0 + 1.0e-6 * ref_ppm)) + 1.0e-3 * ref_step_ps;
            ref_step_ps = 0.0;
            dt_ns       = period_ns / STEPS;
            tdc_step    = int'($ceil(tdc_delay_ns / dt_ns));
            cnt_step    = int'($ceil(cnt_capture_ns / dt_ns));

            reference_edge();
            clk = 1'b1;
            for (int k = 0; k < STEPS; k++) begin
                if (k == STEPS / 2)
                    clk = 1'b0;
                if (k == tdc_step)
                    u_tdc.present();
                if (k == cnt_step)
                    u_counter.present();
                #(dt_ns * 1.0e3);
                step(dt_ns);
            end
        end
    end

endmodule
