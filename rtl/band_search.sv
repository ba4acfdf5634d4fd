// ------------------------------------------------------------------------------
// band_search.sv    adaptive-dwell binary band search with end-band check
// ------------------------------------------------------------------------------

module band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        go,
    input  logic        halt,
    input  logic        clear,
    input  logic [4:0]  cnt,
    input  logic [3:0]  word,
    input  logic        fixed_dwell,
    input  logic [8:0]  search_code,
    input  logic [8:0]  delta,
    input  logic [5:0]  cap_coarse,
    input  logic [5:0]  cap_fine,
    input  logic [7:0]  preset_gain,
    input  logic        override_en,
    input  logic [4:0]  override_band,

    output logic [4:0]  band,
    output logic [8:0]  code,
    output logic        active,
    output logic        done,
    output logic        fail,
    output logic [3:0]  search_state,
    output logic [11:0] last_error
);

    // ---------------------------------------------------------------- phases
    localparam logic [2:0] P_IDLE  = 3'd0;
    localparam logic [2:0] P_BAND  = 3'd1;   // binary steps 1 to 5
    localparam logic [2:0] P_BAND0 = 3'd2;   // band 0 at the search code
    localparam logic [2:0] P_END   = 3'd3;   // end band at the DAC end code
    localparam logic [2:0] P_DAC   = 3'd4;   // DAC search on the end band

    // The regulator and references need longer than the bank to settle after
    // a code step, so a count after a code change starts later.
    localparam logic [2:0] SETTLE_BAND  = 3'd2;
    localparam logic [2:0] SETTLE_CODE  = 3'd5;

    // The counter has no reset and holds its synchroniser through a disable.
    // Enabled just after the go edge, it can miss that edge and leave a stale
    // capture, so the first count after go discards one more sample.
    localparam logic [2:0] SETTLE_START = 3'd3;

    logic [2:0]         phase;
    logic [2:0]         bit_index;
    logic [4:0]         result;
    logic [2:0]         settle, settle_length;
    logic [5:0]         counted;
    logic signed [11:0] sum;
    logic [4:0]         cnt_sample, cnt_previous;
    logic [8:0]         slow_code, fast_code;

    // ---------------------------------------------------------------- count engine
    logic [4:0]         difference;
    logic signed [11:0] sum_next;
    logic [5:0]         counted_next, cap;
    logic               at_cap, decide, fast, in_window;

    assign difference   = cnt_sample - cnt_previous;
    assign sum_next     = sum + 12'(signed'({1'b0, difference})) - 12'(signed'({1'b0, word}));
    assign counted_next = counted + 6'd1;
    assign cap          = (phase == P_BAND && bit_index != 3'd0) ? cap_coarse : cap_fine;
    assign at_cap       = counted_next >= cap;
    assign decide       = at_cap || (!fixed_dwell && (sum_next >= 12'sd2 || sum_next <= -12'sd2));
    assign fast         = sum_next >= 12'sd0;
    assign in_window    = at_cap && sum_next <= 12'sd1 && sum_next >= -12'sd1;

    // ---------------------------------------------------------------- hand-over codes
    // A count over the whole cap on the chosen band presets the fine loop near
    // the target, at preset_gain quarter codes a count.
    function automatic logic [8:0] preset(input logic [8:0] base, input logic signed [11:0] error_count,
                                          input logic [7:0] gain);
        logic signed [20:0] product;
        logic signed [20:0] target;
        product = 21'(error_count) * 21'(signed'({1'b0, gain}));
        target  = 21'(signed'({1'b0, base})) - (product >>> 2);
        if (target < 21'sd0)
            return 9'd0;
        else if (target > 21'sd511)
            return 9'd511;
        else
            return target[8:0];
    endfunction

    logic [8:0] fine_code;

    assign fine_code = (search_code > delta) ? search_code - delta : 9'd0;

    // ---------------------------------------------------------------- sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase         <= P_IDLE;
            bit_index     <= 3'd4;
            result        <= '0;
            band          <= 5'd16;
            code          <= 9'd0;
            active        <= 1'b0;
            done          <= 1'b0;
            fail          <= 1'b0;
            settle        <= '0;
            settle_length <= SETTLE_BAND;
            counted       <= '0;
            sum           <= '0;
            slow_code     <= '0;
            fast_code     <= '0;
            cnt_sample    <= '0;
            cnt_previous  <= '0;
            last_error    <= '0;
        end else begin
            cnt_sample   <= cnt;
            cnt_previous <= cnt_sample;
            done         <= 1'b0;
            fail         <= 1'b0;

            if (go) begin
                settle        <= '0;
                settle_length <= SETTLE_START;
                counted       <= '0;
                sum           <= '0;
                result        <= '0;
                bit_index     <= 3'd4;
                code          <= search_code;
                if (override_en) begin
                    phase  <= P_IDLE;
                    band   <= override_band;
                    code   <= fine_code;
                    active <= 1'b0;
                    done   <= 1'b1;
                end else begin
                    phase  <= P_BAND;
                    band   <= 5'd16;
                    active <= 1'b1;
                end
            end else if (halt || phase == P_IDLE) begin
                phase  <= P_IDLE;
                active <= 1'b0;
                if (clear) begin
                    band <= 5'd16;
                    code <= search_code;
                end
            end else if (settle < settle_length) begin
                settle <= settle + 3'd1;
            end else if (!decide) begin
                sum     <= sum_next;
                counted <= counted_next;
            end else begin
                // a decision: set up the next count unless this one ends the search
                last_error    <= sum_next;
                settle        <= '0;
                settle_length <= SETTLE_BAND;
                counted       <= '0;
                sum           <= '0;

                case (phase)
                    P_BAND: begin
                        if (bit_index != 3'd0) begin
                            result    <= fast ? band : result;
                            bit_index <= bit_index - 3'd1;
                            band      <= (fast ? band : result) | (5'd1 << (bit_index - 3'd1));
                        end else if (!fast && result == 5'd0) begin
                            // band 0 is never tested by the binary steps
                            phase <= P_BAND0;
                            band  <= 5'd0;
                        end else if (fast && band == 5'd31) begin
                            if (in_window) begin
                                code   <= preset(search_code, sum_next, preset_gain);
                                phase  <= P_IDLE;
                                active <= 1'b0;
                                done   <= 1'b1;
                            end else begin
                                phase         <= P_END;
                                code          <= 9'd0;
                                settle_length <= SETTLE_CODE;
                            end
                        end else begin
                            band   <= fast ? band : result;
                            code   <= (fast && at_cap) ? preset(search_code, sum_next, preset_gain)
                                                       : fine_code;
                            phase  <= P_IDLE;
                            active <= 1'b0;
                            done   <= 1'b1;
                        end
                    end

                    P_BAND0: begin
                        if (in_window || (fast && at_cap)) begin
                            code   <= preset(search_code, sum_next, preset_gain);
                            phase  <= P_IDLE;
                            active <= 1'b0;
                            done   <= 1'b1;
                        end else if (fast) begin
                            code   <= fine_code;
                            phase  <= P_IDLE;
                            active <= 1'b0;
                            done   <= 1'b1;
                        end else begin
                            phase         <= P_END;
                            code          <= 9'd511;
                            settle_length <= SETTLE_CODE;
                        end
                    end

                    P_END: begin
                        // Only a decided count flags the word, because one
                        // count of tie cannot tell a word just inside the range.
                        if (!in_window && (band == 5'd0 ? !fast : fast)) begin
                            phase  <= P_IDLE;
                            active <= 1'b0;
                            fail   <= 1'b1;
                        end else if (in_window) begin
                            code   <= preset(code, sum_next, preset_gain);
                            phase  <= P_IDLE;
                            active <= 1'b0;
                            done   <= 1'b1;
                        end else begin
                            phase         <= P_DAC;
                            slow_code     <= (band == 5'd0) ? search_code : 9'd0;
                            fast_code     <= (band == 5'd0) ? 9'd511 : search_code;
                            code          <= (band == 5'd0) ? 9'((10'(search_code) + 10'd511) >> 1)
                                                            : 9'(search_code >> 1);
                            settle_length <= SETTLE_CODE;
                        end
                    end

                    P_DAC: begin
                        if (in_window) begin
                            code   <= preset(code, sum_next, preset_gain);
                            phase  <= P_IDLE;
                            active <= 1'b0;
                            done   <= 1'b1;
                        end else if (fast ? (code - slow_code <= 9'd1) : (fast_code - code <= 9'd1)) begin
                            phase  <= P_IDLE;
                            active <= 1'b0;
                            done   <= 1'b1;
                        end else begin
                            if (fast) begin
                                fast_code <= code;
                                code      <= 9'((10'(slow_code) + 10'(code)) >> 1);
                            end else begin
                                slow_code <= code;
                                code      <= 9'((10'(code) + 10'(fast_code)) >> 1);
                            end
                            settle_length <= SETTLE_CODE;
                        end
                    end

                    default: begin
                        phase  <= P_IDLE;
                        active <= 1'b0;
                    end
                endcase
            end
        end
    end

    // ---------------------------------------------------------------- status
    always_comb begin
        case (phase)
            P_BAND:  search_state = 4'd5 - {1'b0, bit_index};
            P_BAND0: search_state = 4'd6;
            P_END:   search_state = 4'd7;
            P_DAC:   search_state = 4'd8;
            default: search_state = 4'd0;
        endcase
    end

endmodule
