// ------------------------------------------------------------------------------
// address_map.sv    register addresses of laneclock_ctrl
// ------------------------------------------------------------------------------

package address_map;

    localparam logic [3:0] A_WORD    = 4'h0;
    localparam logic [3:0] A_MODE    = 4'h1;
    localparam logic [3:0] A_SEARCH  = 4'h2;
    localparam logic [3:0] A_DELTA   = 4'h3;
    localparam logic [3:0] A_BAND    = 4'h4;
    localparam logic [3:0] A_CAPS    = 4'h5;
    localparam logic [3:0] A_KP_ACQ  = 4'h6;
    localparam logic [3:0] A_KI_ACQ  = 4'h7;
    localparam logic [3:0] A_KP_TRK  = 4'h8;
    localparam logic [3:0] A_KI_TRK  = 4'h9;
    localparam logic [3:0] A_TRAVEL  = 4'hA;
    localparam logic [3:0] A_PRESET  = 4'hB;
    localparam logic [3:0] A_STARTUP = 4'hC;
    localparam logic [3:0] A_STATUS  = 4'hD;
    localparam logic [3:0] A_CODES   = 4'hE;
    localparam logic [3:0] A_COUNT   = 4'hF;

endpackage
