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

    // Floor in plain arithmetic, because $floor is a system call in Icarus and
    // costs more than the rest of a model step.
    function real floor_of(input real x);
        longint n;
        n = longint'(x);
        return (n > x) ? n - 1 : n;
    endfunction

    // Count rising edges of ph0, that is integer crossings of the ring phase.
    // A powered-down counter is cleared and reads zero.
    task automatic advance(input real earlier, input real later);
        if (!en)
            edges = 0;
        else
            edges = edges + int'(floor_of(later)) - int'(floor_of(earlier));
    endtask

    task automatic sample();
        held = en ? edges[4:0] : 5'd0;
    endtask

    // The retimed count appears between 1 and 7 ns after the reference edge.
    task automatic present();
        cnt = held;
    endtask

endmodule
