// ------------------------------------------------------------------------------
// tdc_decode.sv    sampler bits to unwrapped phase error
// ------------------------------------------------------------------------------

module tdc_decode (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [7:0]        tdc_q,
    input  logic              start,
    input  logic              run,

    output logic [2:0]        phase,
    output logic              bubble,
    output logic signed [4:0] error,       // mid-rise, units of T/16, odd
    output logic              ambiguous,
    output logic              clamped_high,
    output logic              clamped_low,
    output logic signed [3:0] slip         // last unwrapped step, units of T/8
);

    // ---------------------------------------------------------------- capture
    // The samplers settle within 1 ns of the rising edge, which can beat this
    // block's clock insertion delay, so they are taken on the falling edge.
    logic [7:0] sample_fall, sample;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            sample_fall <= '0;
        else
            sample_fall <= tdc_q;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            sample <= '0;
        else
            sample <= sample_fall;
    end

    // ---------------------------------------------------------------- decode
    // Bit k is high while clk_k is high, so a clean word holds four adjacent
    // ones and the phase is the last of them. Runs of three or five come from
    // a sampler pair resolving together at an edge and keep that last one.
    logic [7:0] falling;
    logic [2:0] last_one;
    logic [3:0] ones, edges;
    logic       usable;

    always_comb begin
        last_one = 3'd0;
        ones     = '0;
        edges    = '0;
        for (int k = 0; k < 8; k++) begin
            falling[k] = sample[k] && !sample[(k + 1) % 8];
            ones       = ones + 4'(sample[k]);
            edges      = edges + 4'(falling[k]);
            if (falling[k])
                last_one = 3'(k);
        end
        usable = edges == 4'd1 && ones >= 4'd3 && ones <= 4'd5;
    end

    // ---------------------------------------------------------------- unwrap
    // First differences beyond 3/8 cycle are ambiguous; they follow the last
    // direction of travel. The unwrapped phase is held within one cycle.
    logic [2:0]        previous, difference;
    logic signed [3:0] step;
    logic signed [5:0] sum;
    logic signed [4:0] unwrapped;
    logic              moving_up;

    always_comb begin
        difference = last_one - previous;
        step       = signed'({difference > 3'd4, difference});
        if (step == 4'sd4 && !moving_up)
            step = -4'sd4;
        if (!usable)
            step = 4'sd0;
        sum = 6'(unwrapped) + 6'(step);
        if (sum > 6'sd7)
            sum = 6'sd7;
        else if (sum < -6'sd8)
            sum = -6'sd8;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous  <= '0;
            unwrapped <= '0;
            moving_up <= 1'b0;
            bubble    <= 1'b0;
            ambiguous <= 1'b0;
            slip      <= '0;
        end else if (start) begin
            previous  <= last_one;
            unwrapped <= signed'(5'(last_one) - (last_one[2] ? 5'd8 : 5'd0));
            moving_up <= 1'b0;
            bubble    <= 1'b0;
            ambiguous <= 1'b0;
            slip      <= '0;
        end else if (run) begin
            if (usable)
                previous <= last_one;
            if (step > 4'sd0)
                moving_up <= 1'b1;
            else if (step < 4'sd0)
                moving_up <= 1'b0;
            unwrapped <= 5'(sum);
            bubble    <= ones != 4'd4 || edges != 4'd1;
            ambiguous <= step == 4'sd4 || step == -4'sd4;
            slip      <= step;
        end
    end

    assign phase        = previous;
    assign error        = {unwrapped[3:0], 1'b1};
    assign clamped_high = unwrapped == 5'sd7;
    assign clamped_low  = unwrapped == -5'sd8;

endmodule
