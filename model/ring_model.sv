// ------------------------------------------------------------------------------
// ring_model.sv    real-number ring with band bank and eight phases
// ------------------------------------------------------------------------------

`timescale 1ps/1fs

module ring_model #(
    parameter real VREFLO = 1.0,
    parameter real VREFHI = 1.4,
    parameter real VMIN   = 0.45
) (
    input logic       run,
    input logic [4:0] band
);

    localparam int BANDS  = 32;
    localparam int POINTS = 9;

    // ---------------------------------------------------------------- tuning table
    // f_table[b][i] is the frequency in MHz of band b at DAC code table_code[i],
    // with vreg settled to the DAC output.
    real    f_table [0:BANDS-1][0:POINTS-1];
    real    table_code [0:POINTS-1];
    integer table_points = 0;

    // ---------------------------------------------------------------- run-time state
    real    phase      = 0.0;   // cycles of ph0, rising edge at each integer
    real    freq_mhz   = 0.0;
    real    scale      = 1.0;   // speed factor on the whole table
    real    shift_mhz  = 0.0;   // offset added to a running ring
    real    jitter_ps  = 0.0;   // period jitter sigma, estimate
    logic   dead       = 1'b0;
    integer seed       = 1;

    function automatic real code_of(input real vreg);
        return 512.0 * (vreg - VREFLO) / (VREFHI - VREFLO);
    endfunction

    function automatic real lookup(input int b, input real code);
        int  i;
        real slope;
        i = 0;
        while (i < table_points - 2 && code > table_code[i + 1])
            i = i + 1;
        slope = (f_table[b][i + 1] - f_table[b][i]) / (table_code[i + 1] - table_code[i]);
        return f_table[b][i] + slope * (code - table_code[i]);
    endfunction

    // ---------------------------------------------------------------- frequency
    function automatic real frequency(input real vreg);
        real f;
        if (dead || vreg < VMIN || table_points < 2)
            return 0.0;
        f = lookup(int'(band), code_of(vreg));
        if (f <= 0.0)
            return 0.0;
        f = scale * f + shift_mhz;
        return (f > 0.0) ? f : 0.0;
    endfunction

    // Standard normal deviate from the simulator's seeded generator.
    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // ---------------------------------------------------------------- phase step
    // The ring is held at start_phase while start is high or the regulator is
    // off, and the phase accumulates as a random walk of the period jitter.
    task automatic advance(input real dt_ns, input real vreg, input real start_phase);
        real cycles;
        freq_mhz = frequency(vreg);
        if (!run) begin
            phase = start_phase;
            return;
        end
        cycles = freq_mhz * 1.0e-3 * dt_ns;
        phase  = phase + cycles;
        if (jitter_ps > 0.0 && cycles > 0.0)
            phase = phase + gauss() * jitter_ps * 1.0e-6 * freq_mhz * $sqrt(cycles);
    endtask

    // ---------------------------------------------------------------- table setup
    // Provisional shape f = f_top * ((v - vt)/(VREFHI - vt))^alpha / (1 + step * b),
    // used until a fitted table is loaded.
    task automatic fill_formula(input real f_top, input real step, input real vt, input real alpha);
        real v;
        table_points = POINTS;
        for (int i = 0; i < POINTS; i++) begin
            table_code[i] = (i == POINTS - 1) ? 511.0 : 64.0 * i;
            v = VREFLO + table_code[i] / 512.0 * (VREFHI - VREFLO);
            for (int b = 0; b < BANDS; b++)
                f_table[b][i] = f_top * $pow((v - vt) / (VREFHI - vt), alpha) / (1.0 + step * b);
        end
    endtask

    // File format: point count, the codes, then one line a band: band index and
    // its frequencies in MHz. Any short read stops the simulation.
    task automatic load(input string path);
        int  fd, n, b;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "ring_model: cannot open table %s", path);
        n = $fscanf(fd, "%d", table_points);
        if (n != 1 || table_points < 2 || table_points > POINTS)
            $fatal(1, "ring_model: bad point count in %s", path);
        for (int i = 0; i < table_points; i++) begin
            n = $fscanf(fd, "%f", value);
            if (n != 1)
                $fatal(1, "ring_model: short code list in %s", path);
            table_code[i] = value;
        end
        for (int row = 0; row < BANDS; row++) begin
            n = $fscanf(fd, "%d", b);
            if (n != 1 || b != row)
                $fatal(1, "ring_model: band %0d missing in %s", row, path);
            for (int i = 0; i < table_points; i++) begin
                n = $fscanf(fd, "%f", value);
                if (n != 1)
                    $fatal(1, "ring_model: short row %0d in %s", row, path);
                f_table[row][i] = value;
            end
        end
        $fclose(fd);
    endtask

endmodule
