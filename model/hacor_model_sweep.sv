// ---------------------------------------------------------------------------
// hacor_model_sweep.sv   Slow DC sweep of the model against 3 x in
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module hacor_model_sweep;

    localparam real FIRST     = 0.0;
    localparam real LAST      = 1.8;
    localparam real STEP      = 0.01;
    localparam real IN_LOW    = 0.17;         // input range of the specification
    localparam real IN_HIGH   = 1.33;
    localparam real TOLERANCE = 4e-3;         // settling band of the specification

    real  in, out, atest;
    logic pd, tck, tdi, tle, por_n;

    // noise off, so each point is the settled level alone
    hacor_model #(.NOISE_WHITE(0.0)) dut (
        .in    (in),
        .out   (out),
        .atest (atest),
        .pd    (pd),
        .tck   (tck),
        .tdi   (tdi),
        .tle   (tle),
        .por_n (por_n)
    );

    real worst, worst_in, error, clip_low, clip_high;
    int  points;

    initial begin
        in = FIRST; pd = 1; tck = 0; tdi = 0; tle = 0; por_n = 1;
        #10   por_n = 0;
        #2490 por_n = 1;
        #5500 pd = 0;
        #12000;

        // 5 us a point, some 30 closed-loop time constants
        worst = 0.0;
        worst_in = 0.0;
        points = 0;
        for (int k = 0; FIRST + k * STEP <= LAST + 1e-9; k++) begin
            in = FIRST + k * STEP;
            #5000;
            points++;
            if (k == 0)
                clip_low = out;
            clip_high = out;
            if (in >= IN_LOW - 1e-9 && in <= IN_HIGH + 1e-9) begin
                error = out - 3.0 * in;
                if (error < 0.0)
                    error = -error;
                if (error > worst) begin
                    worst = error;
                    worst_in = in;
                end
            end
        end

        $display("points = %0d", points);
        $display("linear_error_mv = %.6f", worst * 1e3);
        $display("linear_error_at_v = %.3f", worst_in);
        $display("out_at_first_v = %.6f", clip_low);
        $display("vout_min_v = %.6f", dut.VOUT_MIN);
        $display("out_at_last_v = %.6f", clip_high);
        $display("vout_max_v = %.6f", dut.VOUT_MAX);

        if (worst > TOLERANCE)
            $fatal(1, "out leaves 3 x in by %.3f mV at in = %.3f V", worst * 1e3, worst_in);
        if (clip_low - dut.VOUT_MIN > 1e-6 || clip_low < dut.VOUT_MIN - 1e-6)
            $fatal(1, "out at in = %.2f V is %.6f V, not the lower limit %.6f V", FIRST, clip_low, dut.VOUT_MIN);
        if (clip_high - dut.VOUT_MAX > 1e-6 || clip_high < dut.VOUT_MAX - 1e-6)
            $fatal(1, "out at in = %.2f V is %.6f V, not the upper limit %.6f V", LAST, clip_high, dut.VOUT_MAX);
        $display("linearity = pass");
        $finish;
    end

endmodule
