// ------------------------------------------------------------------------------
// regs.sv    register block on the reference-domain bus
// ------------------------------------------------------------------------------

module regs
    import address_map::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bus_wr,
    input  logic [3:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    output logic [15:0] bus_rdata,

    // settings
    output logic [3:0]  word,
    output logic        fixed_dwell,
    output logic        restart_on_loss,
    output logic [8:0]  search_code,
    output logic [8:0]  delta,
    output logic        override_en,
    output logic [4:0]  override_band,
    output logic [5:0]  cap_coarse,
    output logic [5:0]  cap_fine,
    output logic [11:0] kp_acquire,
    output logic [11:0] ki_acquire,
    output logic [11:0] kp_track,
    output logic [11:0] ki_track,
    output logic [8:0]  travel,
    output logic [7:0]  preset_gain,
    output logic [4:0]  wait_charge,
    output logic [4:0]  wait_start,
    output logic [4:0]  wait_ring,
    output logic        restart,

    // status
    input  logic        locked,
    input  logic        error,
    input  logic [1:0]  error_cause,
    input  logic        tracking,
    input  logic [2:0]  sequence_state,
    input  logic [3:0]  search_state,
    input  logic [2:0]  tdc_phase,
    input  logic        bubble,
    input  logic [4:0]  band,
    input  logic [8:0]  dac,
    input  logic [11:0] last_error
);

    // ---------------------------------------------------------------- writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word            <= 4'd8;
            fixed_dwell     <= 1'b0;
            restart_on_loss <= 1'b1;
            search_code     <= 9'd272;
            delta           <= 9'd20;
            override_en     <= 1'b0;
            override_band   <= 5'd16;
            cap_coarse      <= 6'd16;
            cap_fine        <= 6'd32;
            kp_acquire      <= 12'd354;
            ki_acquire      <= 12'd177;
            kp_track        <= 12'd63;
            ki_track        <= 12'd24;
            travel          <= 9'd44;
            preset_gain     <= 8'd19;
            wait_charge     <= 5'd10;
            wait_start      <= 5'd4;
            wait_ring       <= 5'd11;
            restart         <= 1'b0;
        end else begin
            restart <= bus_wr && (bus_addr == A_WORD || bus_addr == A_MODE ||
                                  bus_addr == A_SEARCH || bus_addr == A_DELTA ||
                                  bus_addr == A_BAND);
            if (bus_wr) begin
                case (bus_addr)
                    A_WORD:    word <= bus_wdata[3:0];
                    A_MODE:    {restart_on_loss, fixed_dwell} <= bus_wdata[1:0];
                    A_SEARCH:  search_code <= bus_wdata[8:0];
                    A_DELTA:   delta <= bus_wdata[8:0];
                    A_BAND:    {override_en, override_band} <= {bus_wdata[15], bus_wdata[4:0]};
                    A_CAPS:    {cap_fine, cap_coarse} <= {bus_wdata[13:8], bus_wdata[5:0]};
                    A_KP_ACQ:  kp_acquire <= bus_wdata[11:0];
                    A_KI_ACQ:  ki_acquire <= bus_wdata[11:0];
                    A_KP_TRK:  kp_track <= bus_wdata[11:0];
                    A_KI_TRK:  ki_track <= bus_wdata[11:0];
                    A_TRAVEL:  travel <= bus_wdata[8:0];
                    A_PRESET:  preset_gain <= bus_wdata[7:0];
                    A_STARTUP: {wait_ring, wait_start, wait_charge} <= bus_wdata[14:0];
                    default:   ;
                endcase
            end
        end
    end

    // ---------------------------------------------------------------- reads
    always_comb begin
        case (bus_addr)
            A_WORD:    bus_rdata = {12'd0, word};
            A_MODE:    bus_rdata = {14'd0, restart_on_loss, fixed_dwell};
            A_SEARCH:  bus_rdata = {7'd0, search_code};
            A_DELTA:   bus_rdata = {7'd0, delta};
            A_BAND:    bus_rdata = {override_en, 10'd0, override_band};
            A_CAPS:    bus_rdata = {2'd0, cap_fine, 2'd0, cap_coarse};
            A_KP_ACQ:  bus_rdata = {4'd0, kp_acquire};
            A_KI_ACQ:  bus_rdata = {4'd0, ki_acquire};
            A_KP_TRK:  bus_rdata = {4'd0, kp_track};
            A_KI_TRK:  bus_rdata = {4'd0, ki_track};
            A_TRAVEL:  bus_rdata = {7'd0, travel};
            A_PRESET:  bus_rdata = {8'd0, preset_gain};
            A_STARTUP: bus_rdata = {1'b0, wait_ring, wait_start, wait_charge};
            A_STATUS:  bus_rdata = {tdc_phase, bubble, search_state, sequence_state, error_cause,
                                    tracking, error, locked};
            A_CODES:   bus_rdata = {2'd0, band, dac};
            A_COUNT:   bus_rdata = {4'd0, last_error};
            default:   bus_rdata = 16'd0;
        endcase
    end

endmodule
