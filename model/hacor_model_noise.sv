// ---------------------------------------------------------------------------
// hacor_model_noise.sv   Long output-noise record of the model
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module hacor_model_noise;

    localparam real START  = 20e3;            // ns, settled at mid-scale
    localparam real RECORD = 50e6;            // ns
    localparam real SAMPLE = 100.0;           // ns

    real  in, out, atest;
    logic pd, tck, tdi, tle, por_n;

    hacor_model dut (
        .in    (in),
        .out   (out),
        .atest (atest),
        .pd    (pd),
        .tck   (tck),
        .tdi   (tdi),
        .tle   (tle),
        .por_n (por_n)
    );

    initial begin
        in = 0.75; pd = 1; tck = 0; tdi = 0; tle = 0; por_n = 1;
        #10   por_n = 0;
        #2490 por_n = 1;
        #5500 pd = 0;
    end

    // output table in the layout of ngspice's wrdata
    integer file;
    string  path;

    initial begin
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "no +out=FILE given");
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "cannot write %s", path);
        $fdisplay(file, " time            out");
        #(START + 5.0);
        while ($realtime < START + RECORD) begin
            $fdisplay(file, " %.12e  %.12e", $realtime * 1e-9, out);
            #(SAMPLE);
        end
        $fclose(file);
        $finish;
    end

endmodule
