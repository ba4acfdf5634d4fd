// ------------------------------------------------------------------------------
// counter_model.sv    5-bit ring edge counter with retiming
// ------------------------------------------------------------------------------

`timescale 1ps/1fs

module counter_model (
    input  logic       en,
    output logic [4:0] cnt
);

    // The counter has no reset, and with en low every flop holds, the
    // synchroniser's last reference level included. A bench sets these three
    // as the power-up state.
    logic [4:0] count   = '0;
    logic [4:0] capture = '0;
    logic       sync    = 1'b0;

    initial cnt = '0;

    // Floor in plain arithmetic, because $floor is a system call in Icarus and
    // costs more than the rest of a model step.
    function real floor_of(input real x);
        longint n;
        n = longint'(x);
        return (n > x) ? n - 1 : n;
    endfunction

    // Count rising edges of ph0, that is integer crossings of the ring phase.
    task automatic advance(input real earlier, input real later);
        if (en)
            count = count + 5'(int'(floor_of(later)) - int'(floor_of(earlier)));
    endtask

    // The synchroniser follows the reference only while enabled, and the count
    // is captured where it sees the reference rise. A counter enabled while
    // the reference is high therefore captures at once if its synchroniser
    // held a low, and not before the next rising edge if it held a high.
    task automatic reference(input logic level);
        if (!en)
            return;
        if (level && !sync)
            capture = count;
        sync = level;
    endtask

    // The retimed count appears 1 to 7 ns after the reference edge at the
    // search code, and later than 7 ns at band 31 with DAC code 0 at ss.
    task automatic present();
        cnt = capture;
    endtask

endmodule
