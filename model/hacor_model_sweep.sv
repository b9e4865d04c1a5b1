// ---------------------------------------------------------------------------
// hacor_model_sweep.sv   Slow DC sweep of the model in both ranges
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module hacor_model_sweep;

    localparam real FIRST      = 0.0;
    localparam real LAST       = 1.8;
    localparam real STEP       = 0.01;
    localparam real IN_LOW     = 0.17;        // input range of the specification
    localparam real IN_HIGH_3  = 1.33;
    localparam real IN_HIGH_5  = 0.8;         // range-5 input span
    localparam real TOLERANCE  = 4e-3;        // settling band of the specification
    localparam real TCK_PERIOD = 100.0;       // ns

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

    // ---------------------------------------------------------------------------
    // Steps
    // ---------------------------------------------------------------------------

    // code shifted in first bit first, then loaded
    task automatic load_code(logic [3:0] code);
        for (int position = 4; position >= 0; position--) begin
            tdi = (position > 0) ? code[position - 1] : 1'b0;
            tle = (position == 0);
            #(TCK_PERIOD / 4) tck = 1;
            #(TCK_PERIOD / 2) tck = 0;
            #(TCK_PERIOD / 4);
        end
        tdi = 0;
        tle = 0;
    endtask

    // 5 us a point, some 30 closed-loop time constants in range 3 and 18 in
    // range 5, against the ideal gain over the input span
    task automatic sweep(input int gain, input real in_high, input real clip_expected);
        real worst, worst_in, error, clip_low, clip_high;
        int  points;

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
            if (in >= IN_LOW - 1e-9 && in <= in_high + 1e-9) begin
                error = out - gain * in;
                if (error < 0.0)
                    error = -error;
                if (error > worst) begin
                    worst = error;
                    worst_in = in;
                end
            end
        end

        $display("range_%0d_points = %0d", gain, points);
        $display("range_%0d_linear_error_mv = %.6f", gain, worst * 1e3);
        $display("range_%0d_linear_error_at_v = %.3f", gain, worst_in);
        $display("range_%0d_out_at_first_v = %.6f", gain, clip_low);
        $display("range_%0d_out_at_last_v = %.6f", gain, clip_high);

        if (worst > TOLERANCE)
            $fatal(1, "range %0d: out leaves %0d x in by %.3f mV at in = %.3f V", gain, gain, worst * 1e3, worst_in);
        if (clip_low - dut.VOUT_MIN > 1e-6 || clip_low < dut.VOUT_MIN - 1e-6)
            $fatal(1, "range %0d: out at in = %.2f V is %.6f V, not the lower limit %.6f V",
                   gain, FIRST, clip_low, dut.VOUT_MIN);
        if (clip_high - clip_expected > 1e-6 || clip_high < clip_expected - 1e-6)
            $fatal(1, "range %0d: out at in = %.2f V is %.6f V, not the upper limit %.6f V",
                   gain, LAST, clip_high, clip_expected);
    endtask

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------

    initial begin
        in = FIRST; pd = 1; tck = 0; tdi = 0; tle = 0; por_n = 1;
        #10   por_n = 0;
        #2490 por_n = 1;
        #5500 pd = 0;
        #12000;

        $display("vout_min_v = %.6f", dut.VOUT_MIN);
        $display("vout_max_v = %.6f", dut.VOUT_MAX);
        $display("vout_clamp_v = %.6f", dut.VOUT_CLAMP);

        // range 3 up to the swing limit, range 5 up to its clamp
        sweep(3, IN_HIGH_3, dut.VOUT_MAX);
        in = FIRST;
        load_code(4'b1110);
        #5000;
        sweep(5, IN_HIGH_5, dut.VOUT_CLAMP);

        $display("linearity = pass");
        $finish;
    end

endmodule
