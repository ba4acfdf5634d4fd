// ------------------------------------------------------------------------------
// counter_model.sv    5-bit ring edge counter with retiming
// ------------------------------------------------------------------------------

`timescale 1ps/1fs

module counter_model (
    input  logic       en,
    output logic [4:0] cnt
);

    integer edges = 0;
    logic [4:0] held = '0;

    initial cnt = '0;

    // Count rising edges of ph0, that is integer crossings of the ring phase.
    // A powered-down counter is cleared and reads zero.
    task automatic advance(input real earlier, input real later);
        if (!en)
            edges = 0;
        else
            edges = edges + int'($floor(later)) - int'($floor(earlier));
    endtask

    task automatic sample();
        held = en ? edges[4:0] : 5'd0;
    endtask

    // The retimed count appears between 1 and 7 ns after the reference edge.
    task automatic present();
        cnt = held;
    endtask

endmodule
