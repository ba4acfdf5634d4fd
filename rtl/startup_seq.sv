// ------------------------------------------------------------------------------
// startup_seq.sv    power-up sequence, restarts and lock timeout
// ------------------------------------------------------------------------------

module startup_seq #(
    parameter int TIMEOUT_CYCLES = 1000
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [4:0] wait_charge,
    input  logic [4:0] wait_start,
    input  logic [4:0] wait_ring,
    input  logic       restart,
    input  logic       restart_on_loss,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic       locked,
    input  logic       loss,
    input  logic       rail_error,

    output logic [2:0] state,
    output logic       bias_en,
    output logic       charge,
    output logic       ldo_en,
    output logic       ring_start,
    output logic       search_go,
    output logic       fine_go,
    output logic       error,
    output logic [1:0] error_cause
);

    // ---------------------------------------------------------------- states
    localparam logic [2:0] S_IDLE   = 3'd0;
    localparam logic [2:0] S_CHARGE = 3'd1;
    localparam logic [2:0] S_START  = 3'd2;
    localparam logic [2:0] S_RING   = 3'd3;
    localparam logic [2:0] S_SEARCH = 3'd4;
    localparam logic [2:0] S_FINE   = 3'd5;
    localparam logic [2:0] S_FAIL   = 3'd6;

    localparam logic [1:0] CAUSE_NONE    = 2'd0;
    localparam logic [1:0] CAUSE_RANGE   = 2'd1;
    localparam logic [1:0] CAUSE_RAIL    = 2'd2;
    localparam logic [1:0] CAUSE_TIMEOUT = 2'd3;

    localparam int TW = $clog2(TIMEOUT_CYCLES + 1);

    logic [2:0]    state_next;
    logic [1:0]    cause_next;
    logic          search_go_next, fine_go_next, timer_clear;
    logic [4:0]    timer;
    logic [TW-1:0] unlocked_cycles;
    logic          running, timed_out, rewrite;

    assign running   = state != S_IDLE && state != S_FAIL;
    assign timed_out = unlocked_cycles >= TW'(TIMEOUT_CYCLES);
    assign rewrite   = restart && state >= S_SEARCH;

    // ---------------------------------------------------------------- next state
    always_comb begin
        state_next     = state;
        cause_next     = error_cause;
        search_go_next = 1'b0;
        fine_go_next   = 1'b0;
        timer_clear    = 1'b0;

        if (!enable) begin
            state_next = S_IDLE;
            cause_next = CAUSE_NONE;
        end else if (rewrite) begin
            state_next     = S_SEARCH;
            search_go_next = 1'b1;
            cause_next     = CAUSE_NONE;
        end else if (running && timed_out) begin
            state_next = S_FAIL;
            cause_next = CAUSE_TIMEOUT;
        end else begin
            case (state)
                S_IDLE: begin
                    state_next  = S_CHARGE;
                    timer_clear = 1'b1;
                end
                S_CHARGE:
                    if (timer >= wait_charge) begin
                        state_next  = S_START;
                        timer_clear = 1'b1;
                    end
                S_START:
                    if (timer >= wait_start) begin
                        state_next  = S_RING;
                        timer_clear = 1'b1;
                    end
                S_RING:
                    if (timer >= wait_ring) begin
                        state_next     = S_SEARCH;
                        search_go_next = 1'b1;
                    end
                // the search's last result is stale in the cycle after a go
                S_SEARCH:
                    if (search_go) begin
                        state_next = S_SEARCH;
                    end else if (search_fail) begin
                        state_next = S_FAIL;
                        cause_next = CAUSE_RANGE;
                    end else if (search_done) begin
                        state_next   = S_FINE;
                        fine_go_next = 1'b1;
                    end
                S_FINE:
                    if (rail_error) begin
                        state_next = S_FAIL;
                        cause_next = CAUSE_RAIL;
                    end else if (loss && restart_on_loss) begin
                        state_next     = S_SEARCH;
                        search_go_next = 1'b1;
                    end
                default:
                    state_next = S_FAIL;
            endcase
        end
    end

    // ---------------------------------------------------------------- registers
    // The enables are flops of their own, so a state change never glitches them.
    // The regulator comes up with the bias, following the references as they
    // charge, while start holds the ring; its gate takes about 130 ns to slew
    // from the rail, which would leave vreg still at 0 V if it waited for the
    // charge to end. Start is released wait_start + 1 cycles after the charge,
    // with vreg up, so the ring starts from the release and not from the ramp.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= S_IDLE;
            error_cause <= CAUSE_NONE;
            search_go   <= 1'b0;
            fine_go     <= 1'b0;
            timer       <= '0;
            bias_en     <= 1'b0;
            charge      <= 1'b0;
            ldo_en      <= 1'b0;
            ring_start  <= 1'b0;
            error       <= 1'b0;
        end else begin
            state       <= state_next;
            error_cause <= cause_next;
            search_go   <= search_go_next;
            fine_go     <= fine_go_next;
            timer       <= timer_clear ? 5'd0 : timer + 5'd1;
            bias_en     <= state_next != S_IDLE;
            charge      <= state_next == S_CHARGE;
            ldo_en      <= state_next >= S_CHARGE;
            ring_start  <= state_next == S_CHARGE || state_next == S_START;
            error       <= state_next == S_FAIL;
        end
    end

    // Only lock clears this count, so a hand-over that keeps failing before
    // lock still reaches the timeout however often the search is repeated.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            unlocked_cycles <= '0;
        else if (!enable || state == S_IDLE || locked || rewrite)
            unlocked_cycles <= '0;
        else if (running && !timed_out)
            unlocked_cycles <= unlocked_cycles + 1'b1;
    end

endmodule
