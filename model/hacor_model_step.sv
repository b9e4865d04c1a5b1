// ---------------------------------------------------------------------------
// hacor_model_step.sv   Output step of the model, as the step bench
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module hacor_model_step #(
    parameter real    GAIN         = 3.0,
    parameter real    GM1          = 109.93e-6,
    parameter real    CC           = 6.083e-12,
    parameter real    GM_OUT       = 1.3379e-3,
    parameter real    R1           = 181.25e6,
    parameter real    R_OUT        = 50.808e3,
    parameter real    VOUT_MIN     = 0.011926,
    parameter real    VOUT_MAX     = 4.9588,
    parameter real    SLEW_CURRENT = 20.409e-6,
    parameter real    NOISE_WHITE  = 156.79e-9,
    parameter real    NOISE_CORNER = 3564.0,
    parameter real    IREF         = 10.137e-6,
    parameter real    IQ           = 186.53e-6,
    parameter integer SEED         = 1
);

    localparam real LOW  = 0.16667;
    localparam real HIGH = 1.33333;

    real  in, out, atest;
    logic pd, tck, tdi, tle, por_n;

    hacor_model #(
        .GAIN         (GAIN),
        .GM1          (GM1),
        .CC           (CC),
        .GM_OUT       (GM_OUT),
        .R1           (R1),
        .R_OUT        (R_OUT),
        .VOUT_MIN     (VOUT_MIN),
        .VOUT_MAX     (VOUT_MAX),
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

    // DAC edge of 20 ns
    task automatic ramp(real from, real to);
        for (int k = 1; k <= 20; k++)
            #1 in = from + (to - from) * k / 20.0;
    endtask

    // pins: por_n low while VDDL ramps, pd released at 8 us, DAC edges at 20 us and 40 us
    initial begin
        in = LOW; pd = 1; tck = 0; tdi = 0; tle = 0; por_n = 1;
        #10    por_n = 0;
        #2490  por_n = 1;
        #5500  pd = 0;
        #12000 ramp(LOW, HIGH);
        #19980 ramp(HIGH, LOW);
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
