// ------------------------------------------------------------------------------
// lock_detect.sv    lock, loss of lock, gear change and rail error
// ------------------------------------------------------------------------------

module lock_detect (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              run,
    input  logic signed [4:0] error,
    input  logic signed [3:0] slip,
    input  logic              ambiguous,
    input  logic              clamped_high,
    input  logic              clamped_low,
    input  logic              railed_low,
    input  logic              railed_high,
    input  logic [8:0]        integral_code,
    input  logic [8:0]        start_code,
    input  logic [8:0]        travel,
    input  logic [4:0]        band,

    output logic              locked,
    output logic              tracking,
    output logic              loss,
    output logic              rail_error
);

    // ---------------------------------------------------------------- thresholds
    localparam int GEAR_COUNT = 32;   // small errors before the tracking gear
    localparam int LOCK_COUNT = 16;   // small errors before lock
    localparam int LOSS_COUNT = 4;    // large errors that drop lock
    localparam int RAIL_COUNT = 16;   // railed cycles of slip that raise the flag
    localparam logic signed [6:0] END_SLIP = 7'sd8;   // T/8 steps of slip at an end band's rail

    logic       small_error, large_error, railed, slipping, too_far;
    logic [5:0] small_run;
    logic [2:0] large_run;
    logic [4:0] free_run, slip_run;
    logic [8:0] distance;
    logic       armed;

    // ---------------------------------------------------------------- end-band slip
    // A word just outside the range slips too slowly for the clamp rule, and
    // its drift can pass for lock. On band 31 at code 0, or band 0 at code
    // 511, the slip is summed while the code stays within a code of the rail;
    // one cycle of net slip the way the rail cannot correct raises the flag.
    // Large errors pinned against that rail do not drop lock, because a new
    // search would only return to the same band.
    logic              end_low, end_high, pinned, end_slipped;
    logic signed [6:0] end_slip, end_slip_sum, end_slip_next;

    assign end_low       = band == 5'd31 && integral_code == 9'd0;
    assign end_high      = band == 5'd0 && integral_code >= 9'd510;
    assign pinned        = (end_low && error > 5'sd0) || (end_high && error < 5'sd0);
    assign end_slip_sum  = end_slip + 7'(slip);
    assign end_slip_next = !(end_low || end_high)   ? 7'sd0
                         : end_slip_sum > END_SLIP  ? END_SLIP
                         : end_slip_sum < -END_SLIP ? -END_SLIP
                         :                            end_slip_sum;
    assign end_slipped   = (end_low && end_slip_next >= END_SLIP)
                        || (end_high && end_slip_next <= -END_SLIP);

    assign small_error = !ambiguous && error <= 5'sd3 && error >= -5'sd3;
    assign large_error = (ambiguous || error >= 5'sd7 || error <= -5'sd7) && !pinned;
    assign railed      = railed_low || railed_high;
    assign slipping    = (railed_high && clamped_low) || (railed_low && clamped_high);
    assign distance    = (integral_code > start_code) ? integral_code - start_code
                                                      : start_code - integral_code;

    // Before lock the code may move only about half a band step from the
    // hand-over. A hand-over outside the acquisition window aliases and pulls
    // the ring towards a neighbouring multiple of the reference, which needs
    // more travel than any hand-over the search can make.
    assign too_far = distance > travel;

    // ---------------------------------------------------------------- runs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            small_run  <= '0;
            large_run  <= '0;
            free_run   <= '0;
            slip_run   <= '0;
            end_slip   <= '0;
            locked     <= 1'b0;
            tracking   <= 1'b0;
            armed      <= 1'b0;
            loss       <= 1'b0;
            rail_error <= 1'b0;
        end else if (start || !run) begin
            small_run  <= '0;
            large_run  <= '0;
            free_run   <= '0;
            slip_run   <= '0;
            end_slip   <= '0;
            locked     <= 1'b0;
            tracking   <= 1'b0;
            armed      <= start;
            loss       <= 1'b0;
            rail_error <= 1'b0;
        end else begin
            loss       <= 1'b0;
            rail_error <= 1'b0;

            small_run <= small_error ? ((small_run == 6'd63) ? small_run : small_run + 6'd1) : 6'd0;
            large_run <= large_error ? ((large_run == 3'd7) ? large_run : large_run + 3'd1) : 3'd0;
            free_run  <= railed ? 5'd0 : ((free_run == 5'd31) ? free_run : free_run + 5'd1);
            slip_run  <= slipping ? ((slip_run == 5'd31) ? slip_run : slip_run + 5'd1) : 5'd0;
            end_slip  <= end_slip_next;

            if (small_run >= 6'(GEAR_COUNT))
                tracking <= 1'b1;

            if (slip_run >= 5'(RAIL_COUNT) || end_slipped) begin
                rail_error <= 1'b1;
                locked     <= 1'b0;
                armed      <= 1'b0;
            end else if (locked) begin
                if (large_run >= 3'(LOSS_COUNT)) begin
                    locked <= 1'b0;
                    loss   <= 1'b1;
                end
            end else if (armed) begin
                if (too_far) begin
                    armed <= 1'b0;
                    loss  <= 1'b1;
                end else if (small_run >= 6'(LOCK_COUNT) && free_run >= 5'(LOCK_COUNT)) begin
                    locked <= 1'b1;
                    armed  <= 1'b0;
                end
            end
        end
    end

endmodule
