// ------------------------------------------------------------------------------
// tdc_model.sv    eight sense-amplifier samplers of the ring phases
// ------------------------------------------------------------------------------

`timescale 1ps/1fs

module tdc_model (
    output logic [7:0] q
);

    real    jitter_ps = 0.0;   // sampler and reference rms, estimate
    integer seed      = 7;
    logic [7:0] held  = '0;

    initial q = '0;

    // Floor in plain arithmetic, because $floor is a system call in Icarus and
    // costs more than the rest of a model step.
    function real floor_of(input real x);
        longint n;
        n = longint'(x);
        return (n > x) ? n - 1 : n;
    endfunction

    // Sample every phase at the reference edge; the outputs follow later by
    // present(), as the real samplers resolve within 1 ns.
    task automatic sample(input real phase, input real freq_mhz);
        real offset, position;
        offset = 0.0;
        if (jitter_ps > 0.0)
            offset = $dist_normal(seed, 0, 1000000) / 1.0e6 * jitter_ps * 1.0e-6 * freq_mhz;
        for (int k = 0; k < 8; k++) begin
            position = phase + offset - k / 8.0;
            position = position - floor_of(position);
            held[k]  = position < 0.5;
        end
    endtask

    task automatic present();
        q = held;
    endtask

endmodule
