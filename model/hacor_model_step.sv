// ---------------------------------------------------------------------------
// hacor_model_step.sv   Output step of the model, as the step bench
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module hacor_model_step #(
    parameter real    FEEDBACK_3   = 0.333333,
    parameter real    FEEDBACK_5   = 0.2,
    parameter real    GM1          = 109.93e-6,
    parameter real    CC           = 6.083e-12,
    parameter real    GM_OUT       = 1.3379e-3,
    parameter real    R1           = 181.25e6,
    parameter real    R_OUT        = 50.808e3,
    parameter real    VOUT_MIN     = 0.011926,
    parameter real    VOUT_MAX     = 4.9588,
    parameter real    VOUT_CLAMP   = 4.3,
    parameter real    SLEW_CURRENT = 20.409e-6,
    parameter real    NOISE_WHITE  = 156.79e-9,
    parameter real    NOISE_CORNER = 3564.0,
    parameter real    IREF         = 10.137e-6,
    parameter real    IQ           = 186.53e-6,
    parameter integer SEED         = 1
);

    // DAC levels of each range (V)
    localparam real LOW_3  = 0.16667;
    localparam real HIGH_3 = 1.33333;
    localparam real LOW_5  = 0.17;
    localparam real HIGH_5 = 0.8;

    // tester clock (ns)
    localparam real TCK_PERIOD = 100.0;

    real  in, out, atest;
    logic pd, tck, tdi, tle, por_n;

    hacor_model #(
        .FEEDBACK_3   (FEEDBACK_3),
        .FEEDBACK_5   (FEEDBACK_5),
        .GM1          (GM1),
        .CC           (CC),
        .GM_OUT       (GM_OUT),
        .R1           (R1),
        .R_OUT        (R_OUT),
        .VOUT_MIN     (VOUT_MIN),
        .VOUT_MAX     (VOUT_MAX),
        .VOUT_CLAMP   (VOUT_CLAMP),
        .SLEW_CURRENT (SLEW_CURRENT),
        .NOISE_WHITE  (NOISE_WHITE),
        .NOISE_CORNER (NOISE_CORNER),
        .IREF         (IREF),
        .IQ           (IQ),
        .SEED         (SEED)
    ) dut (
        .in    (in),
        .out   (out),
        .atest (atest),
        .pd    (pd),
        .tck   (tck),
        .tdi   (tdi),
        .tle   (tle),
        .por_n (por_n)
    );

    // parameters as received, which the model bench checks against those it passed
    initial begin
        $display("FEEDBACK_3 = %.10e", FEEDBACK_3);
        $display("FEEDBACK_5 = %.10e", FEEDBACK_5);
        $display("GM1 = %.10e", GM1);
        $display("CC = %.10e", CC);
        $display("GM_OUT = %.10e", GM_OUT);
        $display("R1 = %.10e", R1);
        $display("R_OUT = %.10e", R_OUT);
        $display("VOUT_MIN = %.10e", VOUT_MIN);
        $display("VOUT_MAX = %.10e", VOUT_MAX);
        $display("VOUT_CLAMP = %.10e", VOUT_CLAMP);
        $display("SLEW_CURRENT = %.10e", SLEW_CURRENT);
        $display("NOISE_WHITE = %.10e", NOISE_WHITE);
        $display("NOISE_CORNER = %.10e", NOISE_CORNER);
        $display("IREF = %.10e", IREF);
        $display("IQ = %.10e", IQ);
        $display("SEED = %0d", SEED);
    end

    // DAC edge of 20 ns
    task automatic ramp(real from, real to);
        for (int k = 1; k <= 20; k++)
            #1 in = from + (to - from) * k / 20.0;
    endtask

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

    // Pins: por_n low while VDDL ramps, pd released at 8 us, DAC edges at
    // 20 us and 40 us. +range=5 loads code 1110 at 3 us and steps the DAC
    // over the range-5 input span.
    int  range_number;
    real low, high;

    initial begin
        if (!$value$plusargs("range=%d", range_number))
            range_number = 3;
        if (range_number != 3 && range_number != 5)
            $fatal(1, "+range=%0d is neither 3 nor 5", range_number);
        low  = (range_number == 5) ? LOW_5 : LOW_3;
        high = (range_number == 5) ? HIGH_5 : HIGH_3;

        in = low; pd = 1; tck = 0; tdi = 0; tle = 0; por_n = 1;
        #10   por_n = 0;
        #2490 por_n = 1;
        #500;
        if (range_number == 5)
            load_code(4'b1110);
        else
            #(5 * TCK_PERIOD);
        #4500  pd = 0;
        if (dut.sel_g5 !== (range_number == 5))
            $fatal(1, "range %0d asked for, sel_g5 is %b", range_number, dut.sel_g5);
        #12000 ramp(low, high);
        #19980 ramp(high, low);
    end

    // output table in the layout of ngspice's wrdata, sampled half a model step after each update
    integer file;
    string  path;

    initial begin
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "no +out=FILE given");
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "cannot write %s", path);
        $fdisplay(file, " time            out");
        #5;
        while ($realtime < 60000.0) begin
            $fdisplay(file, " %.12e  %.12e", $realtime * 1e-9, out);
            #10;
        end
        $fclose(file);
        $finish;
    end

endmodule
