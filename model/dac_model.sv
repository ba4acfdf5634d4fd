// ------------------------------------------------------------------------------
// dac_model.sv    references, R-2R DAC and ring regulator
// ------------------------------------------------------------------------------

`timescale 1ps/1fs

module dac_model #(
    parameter real VREFLO = 1.0,
    parameter real VREFHI = 1.4
) (
    input logic       bias_en,
    input logic       charge,
    input logic       ldo_en,
    input logic [8:0] code
);

    // ---------------------------------------------------------------- fitted constants
    real tau_fast_ns   = 15.0;    // reference filter while fast-charged
    real tau_slow_ns   = 160.0;   // reference filter pole, about 1 MHz
    real charge_error  = 0.0;     // fractional overshoot left by the fast charge
    real bandwidth_mhz = 40.0;    // regulator closed-loop -3 dB
    real zeta          = 0.6;     // regulator damping, from its phase margin
    real tau_off_ns    = 20.0;    // pull-down of vreg when disabled

    // Seeded noise sequence at vreg, shaped to the chain's fitted spectrum.
    // Each case reads it from its own start, so a case sees the same noise
    // whichever simulation runs it.
    localparam int NOISE_SAMPLES = 1 << 16;
    real    noise_table [0:NOISE_SAMPLES-1];
    integer noise_samples = 0;
    real    noise_step_ns = 5.0;
    real    noise_ns      = 0.0;
    real    vreg_noise    = 0.0;   // noise now added at vreg, V

    // Measured start-up of both references from bias enable, as their
    // distance from the operating point in units of the window. Past the
    // last point each closes on zero with its own tail constant. The errors
    // move the code, not the whole output, because the circuit's window sits
    // on a pedestal several times its width.
    localparam int CURVE_POINTS = 1024;
    real    curve_ns   [0:CURVE_POINTS-1];
    real    curve_high [0:CURVE_POINTS-1];
    real    curve_low  [0:CURVE_POINTS-1];
    integer curve_points = 0;
    integer curve_index  = 0;
    real    tau_high_ns  = 300.0;
    real    tau_low_ns   = 300.0;

    // ---------------------------------------------------------------- state
    real since_ns = 0.0;   // time since bias enable
    real settle = 0.0;   // reference level as a share of its final value
    real vdac   = 0.0;
    real vreg   = 0.0;
    real slope  = 0.0;   // dvreg/dt in V/ns

    // Floor in plain arithmetic, because $floor is a system call in Icarus and
    // costs more than the rest of a model step.
    function real floor_of(input real x);
        longint n;
        n = longint'(x);
        return (n > x) ? n - 1 : n;
    endfunction

    function automatic real approach(input real x, input real target, input real dt_ns,
                                     input real tau_ns);
        return target + (x - target) * $exp(-dt_ns / tau_ns);
    endfunction

    // Natural frequency of a second-order response with the given -3 dB bandwidth.
    function automatic real omega_ns();
        real z2, shape;
        z2    = zeta * zeta;
        shape = $sqrt(1.0 - 2.0 * z2 + $sqrt(4.0 * z2 * z2 - 4.0 * z2 + 2.0));
        return 2.0 * 3.14159265358979 * bandwidth_mhz * 1.0e-3 / shape;
    endfunction

    function automatic real noise_at(input real t_ns);
        real    position, fraction;
        integer i;
        if (noise_samples < 2)
            return 0.0;
        position = t_ns / noise_step_ns;
        position = position - noise_samples * floor_of(position / noise_samples);
        i        = int'(floor_of(position));
        fraction = position - i;
        return noise_table[i] + fraction * (noise_table[(i + 1) % noise_samples] - noise_table[i]);
    endfunction

    // ---------------------------------------------------------------- step
    task automatic advance(input real dt_ns);
        real wn, h, settled;

        noise_ns   = noise_ns + dt_ns;
        vreg_noise = noise_at(noise_ns);

        // references and DAC
        since_ns = bias_en ? since_ns + dt_ns : 0.0;
        settled  = VREFLO + code / 512.0 * (VREFHI - VREFLO);
        if (bias_en && curve_points > 1) begin
            vdac   = settled + (VREFHI - VREFLO) * code_error(since_ns, code / 512.0);
            vdac   = (vdac > 0.0) ? vdac : 0.0;
            settle = vdac / settled;
        end else begin
            if (!bias_en)
                settle = approach(settle, 0.0, dt_ns, tau_fast_ns);
            else if (charge)
                settle = approach(settle, 1.0 + charge_error, dt_ns, tau_fast_ns);
            else
                settle = approach(settle, 1.0, dt_ns, tau_slow_ns);
            vdac = settle * settled;
        end

        // regulator
        if (!ldo_en) begin
            vreg  = approach(vreg, 0.0, dt_ns, tau_off_ns);
            slope = 0.0;
            return;
        end
        wn = omega_ns();
        h  = dt_ns / 4.0;
        // Four semi-implicit Euler steps keep wn*h below 0.1 at 60 MHz.
        for (int i = 0; i < 4; i++) begin
            slope = slope + h * (wn * wn * (vdac - vreg) - 2.0 * zeta * wn * slope);
            vreg  = vreg + h * slope;
        end
    endtask

    // Window share by which the DAC output at code share x lies off its
    // settled level. The cursor is kept between calls, because time only
    // moves forward within a case.
    function automatic real code_error(input real t_ns, input real x);
        real high, low, w;
        if (t_ns >= curve_ns[curve_points - 1]) begin
            high = curve_high[curve_points - 1]
                 * $exp(-(t_ns - curve_ns[curve_points - 1]) / tau_high_ns);
            low  = curve_low[curve_points - 1]
                 * $exp(-(t_ns - curve_ns[curve_points - 1]) / tau_low_ns);
        end else begin
            if (t_ns < curve_ns[curve_index])
                curve_index = 0;
            while (curve_index < curve_points - 2 && t_ns > curve_ns[curve_index + 1])
                curve_index = curve_index + 1;
            w    = (t_ns - curve_ns[curve_index])
                 / (curve_ns[curve_index + 1] - curve_ns[curve_index]);
            high = curve_high[curve_index] + w * (curve_high[curve_index + 1] - curve_high[curve_index]);
            low  = curve_low[curve_index] + w * (curve_low[curve_index + 1] - curve_low[curve_index]);
        end
        return low + x * (high - low);
    endfunction

    // File format: point count and the two tail constants in ns, then one
    // line a point with the time from bias enable in ns and the errors of
    // vrefhi and vreflo.
    task automatic load(input string path);
        int  fd, n;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "dac_model: cannot open curve %s", path);
        n = $fscanf(fd, "%d %f %f", curve_points, tau_high_ns, tau_low_ns);
        if (n != 3 || curve_points < 2 || curve_points > CURVE_POINTS
                || tau_high_ns <= 0.0 || tau_low_ns <= 0.0)
            $fatal(1, "dac_model: bad curve header in %s", path);
        for (int i = 0; i < curve_points; i++) begin
            n = $fscanf(fd, "%f %f %f", curve_ns[i], curve_high[i], curve_low[i]);
            if (n != 3)
                $fatal(1, "dac_model: short curve in %s", path);
        end
        $fclose(fd);
        curve_index = 0;
    endtask

    // File format: sample count and step in ns, then one value in volts a line.
    task automatic load_noise(input string path);
        int fd, n;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "dac_model: cannot open noise %s", path);
        n = $fscanf(fd, "%d %f", noise_samples, noise_step_ns);
        if (n != 2 || noise_samples < 2 || noise_samples > NOISE_SAMPLES || noise_step_ns <= 0.0)
            $fatal(1, "dac_model: bad noise header in %s", path);
        for (int i = 0; i < noise_samples; i++) begin
            n = $fscanf(fd, "%f", noise_table[i]);
            if (n != 1)
                $fatal(1, "dac_model: short noise sequence in %s", path);
        end
        $fclose(fd);
    endtask

    // Case starts lie 11.311 us apart, longer than any case and off the
    // sequence's length, so the cases see distinct stretches.
    task automatic noise_start(input integer index);
        noise_ns = 11311.0 * index;
    endtask

    task automatic clear();
        since_ns = 0.0;
        curve_index = 0;
        settle = 0.0;
        vdac   = 0.0;
        vreg   = 0.0;
        slope  = 0.0;
    endtask

endmodule
