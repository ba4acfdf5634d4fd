// ------------------------------------------------------------------------------
// pi_filter.sv    two-gear proportional-integral filter, fractional output
// ------------------------------------------------------------------------------

module pi_filter (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              load,
    input  logic [8:0]        load_code,
    input  logic              run,
    input  logic              tracking,
    input  logic signed [4:0] error,
    input  logic [11:0]       kp_acquire,    // 2^-8 code per T/16
    input  logic [11:0]       ki_acquire,    // 2^-12 code per T/16
    input  logic [11:0]       kp_track,
    input  logic [11:0]       ki_track,

    output logic [12:0]       level,         // code with four fractional bits
    output logic [8:0]        integral_code,
    output logic              railed_low,
    output logic              railed_high
);

    // ---------------------------------------------------------------- format
    // The integrator holds twelve fractional bits of a DAC code and is kept
    // within 0 to 511.0, so a railed loop leaves no wound-up excess.
    localparam int F = 12;
    localparam logic signed [23:0] TOP = 24'sd511 <<< F;

    logic [20:0]        integral;
    logic [11:0]        kp, ki;
    logic signed [23:0] proportional_step, integral_step, integral_sum, output_sum;
    logic [20:0]        integral_next;
    logic [12:0]        level_next;

    assign kp = tracking ? kp_track : kp_acquire;
    assign ki = tracking ? ki_track : ki_acquire;

    // A positive error means the ring is ahead, so both paths lower the code.
    assign proportional_step = 24'(error) * 24'(signed'({1'b0, kp})) * 24'sd16;
    assign integral_step     = 24'(error) * 24'(signed'({1'b0, ki}));
    assign integral_sum      = signed'({3'd0, integral}) - integral_step;
    assign integral_next     = integral_sum < 24'sd0 ? 21'd0
                             : integral_sum > TOP    ? TOP[20:0]
                             :                         integral_sum[20:0];
    assign output_sum        = signed'({3'd0, integral_next}) - proportional_step;
    assign level_next        = output_sum < 24'sd0 ? 13'd0
                             : output_sum > TOP    ? TOP[F+8:F-4]
                             :                       output_sum[F+8:F-4];

    // ---------------------------------------------------------------- state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral <= '0;
            level    <= '0;
        end else if (load) begin
            integral <= {load_code, 12'd0};
            level    <= {load_code, 4'd0};
        end else if (run) begin
            integral <= integral_next;
            level    <= level_next;
        end
    end

    assign integral_code = integral[F+8:F];
    assign railed_low    = integral == '0;
    assign railed_high   = integral == TOP[20:0];

endmodule
