// ------------------------------------------------------------------------------
// sigma_delta.sv    first-order modulator onto the 9-bit DAC code
// ------------------------------------------------------------------------------

module sigma_delta (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [8:0]  load_code,
    input  logic        run,
    input  logic [12:0] level,      // code with four fractional bits
    output logic [8:0]  code
);

    logic [3:0] residue;
    logic [4:0] sum;
    logic [9:0] next_code;

    assign sum       = {1'b0, residue} + {1'b0, level[3:0]};
    assign next_code = {1'b0, level[12:4]} + {9'd0, sum[4]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue <= '0;
            code    <= '0;
        end else if (load) begin
            residue <= '0;
            code    <= load_code;
        end else if (run) begin
            residue <= sum[3:0];
            code    <= next_code[9] ? 9'd511 : next_code[8:0];
        end
    end

endmodule
