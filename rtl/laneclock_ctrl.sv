// ------------------------------------------------------------------------------
// laneclock_ctrl.sv    control logic of the laneclock PLL
// ------------------------------------------------------------------------------

module laneclock_ctrl (
    input  logic        clk,        // reference, 100 MHz
    input  logic        rst_n,      // asynchronous reset, active low
    input  logic        enable,
    input  logic        bus_wr,     // register bus, synchronous to clk
    input  logic [3:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    output logic [15:0] bus_rdata,
    input  logic [7:0]  tdc_q,      // saff outputs, change within 1 ns after the rising clk edge
    // counter, captured 1 to 7 ns after the rising clk edge at the search code,
    // and later than 7 ns at band 31 with DAC code 0 at ss
    input  logic [4:0]  cnt,
    output logic        bias_en,
    output logic        charge,
    output logic        ldo_en,
    output logic        ring_start,
    output logic        cnt_en,
    output logic [4:0]  band,
    output logic [8:0]  dac,
    output logic        locked,
    output logic        error
);

    // ---------------------------------------------------------------- settings
    logic [3:0]  word;
    logic        fixed_dwell, restart_on_loss, override_en, restart;
    logic [8:0]  search_code, delta, travel;
    logic [4:0]  override_band;
    logic [5:0]  cap_coarse, cap_fine;
    logic [11:0] kp_acquire, ki_acquire, kp_track, ki_track;
    logic [7:0]  preset_gain;
    logic [4:0]  wait_charge, wait_start, wait_ring;

    // ---------------------------------------------------------------- internal
    logic [2:0]        sequence_state;
    logic [1:0]        error_cause;
    logic              search_go, fine_go, search_done, search_fail;
    logic [8:0]        search_dac;
    logic [3:0]        search_state;
    logic [11:0]       last_error;
    logic              fine_run, fine_hold;
    logic [2:0]        tdc_phase;
    logic              bubble, ambiguous, clamped_high, clamped_low;
    logic signed [4:0] phase_error;
    logic signed [3:0] phase_slip;
    logic [12:0]       level;
    logic [8:0]        integral_code;
    logic              railed_low, railed_high;
    logic              tracking, loss, rail_error;

    localparam logic [2:0] S_IDLE   = 3'd0;
    localparam logic [2:0] S_SEARCH = 3'd4;
    localparam logic [2:0] S_FINE   = 3'd5;
    localparam logic [2:0] S_FAIL   = 3'd6;

    assign fine_run  = sequence_state == S_FINE && !fine_go;
    assign fine_hold = sequence_state == S_FAIL;

    // ---------------------------------------------------------------- registers
    regs u_regs (
        .clk             (clk),
        .rst_n           (rst_n),
        .bus_wr          (bus_wr),
        .bus_addr        (bus_addr),
        .bus_wdata       (bus_wdata),
        .bus_rdata       (bus_rdata),
        .word            (word),
        .fixed_dwell     (fixed_dwell),
        .restart_on_loss (restart_on_loss),
        .search_code     (search_code),
        .delta           (delta),
        .override_en     (override_en),
        .override_band   (override_band),
        .cap_coarse      (cap_coarse),
        .cap_fine        (cap_fine),
        .kp_acquire      (kp_acquire),
        .ki_acquire      (ki_acquire),
        .kp_track        (kp_track),
        .ki_track        (ki_track),
        .travel          (travel),
        .preset_gain     (preset_gain),
        .wait_charge     (wait_charge),
        .wait_start      (wait_start),
        .wait_ring       (wait_ring),
        .restart         (restart),
        .locked          (locked),
        .error           (error),
        .error_cause     (error_cause),
        .tracking        (tracking),
        .sequence_state  (sequence_state),
        .search_state    (search_state),
        .tdc_phase       (tdc_phase),
        .bubble          (bubble),
        .band            (band),
        .dac             (dac),
        .last_error      (last_error)
    );

    // ---------------------------------------------------------------- sequence
    startup_seq u_sequence (
        .clk             (clk),
        .rst_n           (rst_n),
        .enable          (enable),
        .wait_charge     (wait_charge),
        .wait_start      (wait_start),
        .wait_ring       (wait_ring),
        .restart         (restart),
        .restart_on_loss (restart_on_loss),
        .search_done     (search_done),
        .search_fail     (search_fail),
        .locked          (locked),
        .loss            (loss),
        .rail_error      (rail_error),
        .state           (sequence_state),
        .bias_en         (bias_en),
        .charge          (charge),
        .ldo_en          (ldo_en),
        .ring_start      (ring_start),
        .search_go       (search_go),
        .fine_go         (fine_go),
        .error           (error),
        .error_cause     (error_cause)
    );

    // ---------------------------------------------------------------- search
    band_search u_search (
        .clk           (clk),
        .rst_n         (rst_n),
        .go            (search_go),
        .halt          (sequence_state != S_SEARCH),
        .clear         (sequence_state == S_IDLE),
        .cnt           (cnt),
        .word          (word),
        .fixed_dwell   (fixed_dwell),
        .search_code   (search_code),
        .delta         (delta),
        .cap_coarse    (cap_coarse),
        .cap_fine      (cap_fine),
        .preset_gain   (preset_gain),
        .override_en   (override_en),
        .override_band (override_band),
        .band          (band),
        .code          (search_dac),
        .active        (cnt_en),
        .done          (search_done),
        .fail          (search_fail),
        .search_state  (search_state),
        .last_error    (last_error)
    );

    // ---------------------------------------------------------------- fine loop
    tdc_decode u_tdc (
        .clk          (clk),
        .rst_n        (rst_n),
        .tdc_q        (tdc_q),
        .start        (fine_go),
        .run          (fine_run),
        .phase        (tdc_phase),
        .bubble       (bubble),
        .error        (phase_error),
        .ambiguous    (ambiguous),
        .clamped_high (clamped_high),
        .clamped_low  (clamped_low),
        .slip         (phase_slip)
    );

    pi_filter u_filter (
        .clk           (clk),
        .rst_n         (rst_n),
        .load          (fine_go),
        .load_code     (search_dac),
        .run           (fine_run),
        .tracking      (tracking),
        .error         (phase_error),
        .kp_acquire    (kp_acquire),
        .ki_acquire    (ki_acquire),
        .kp_track      (kp_track),
        .ki_track      (ki_track),
        .level         (level),
        .integral_code (integral_code),
        .railed_low    (railed_low),
        .railed_high   (railed_high)
    );

    sigma_delta u_modulator (
        .clk       (clk),
        .rst_n     (rst_n),
        .load      (!fine_run && !fine_hold),
        .load_code (search_dac),
        .run       (fine_run),
        .level     (level),
        .code      (dac)
    );

    lock_detect u_lock (
        .clk           (clk),
        .rst_n         (rst_n),
        .start         (fine_go),
        .run           (fine_run),
        .error         (phase_error),
        .slip          (phase_slip),
        .ambiguous     (ambiguous),
        .clamped_high  (clamped_high),
        .clamped_low   (clamped_low),
        .railed_low    (railed_low),
        .railed_high   (railed_high),
        .integral_code (integral_code),
        .start_code    (search_dac),
        .travel        (travel),
        .band          (band),
        .locked        (locked),
        .tracking      (tracking),
        .loss          (loss),
        .rail_error    (rail_error)
    );

endmodule
