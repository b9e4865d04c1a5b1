// ---------------------------------------------------------------------------
// reset_tb   Unknown outputs of the test register after reset
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module reset_tb;

    // Tester timing (ns)
    localparam real TCK_PERIOD = 100.0;
    localparam real SETUP      = 25.0;
    localparam real TCK_HIGH   = 50.0;
    localparam real RESET_HOLD = 500.0;
    localparam real SETTLE     = 10.0;
    localparam real SAMPLE     = 5.0;
    localparam real TIME_LIMIT = 100000.0;

    logic tck, tdi, tle, pd, por_n;
    logic en, enb, sel_iref, sel_irefb, sel_iq, sel_iqb, sel_g5, sel_g5b;

    int unknowns = 0;
    bit watching = 0;

    hacor_test dut (
        .tck       (tck),
        .tdi       (tdi),
        .tle       (tle),
        .pd        (pd),
        .por_n     (por_n),
        .en        (en),
        .enb       (enb),
        .sel_iref  (sel_iref),
        .sel_irefb (sel_irefb),
        .sel_iq    (sel_iq),
        .sel_iqb   (sel_iqb),
        .sel_g5    (sel_g5),
        .sel_g5b   (sel_g5b)
    );

    // ---------------------------------------------------------------------------
    // Output samples
    // ---------------------------------------------------------------------------

    task automatic sample(input string when);
        logic [7:0] outputs;
        outputs = {en, enb, sel_iref, sel_irefb, sel_iq, sel_iqb, sel_g5, sel_g5b};
        if ($isunknown(outputs)) begin
            unknowns++;
            $display("reset_tb: %s at %0.1f ns: expected known outputs, seen {en enb sel_iref sel_irefb sel_iq sel_iqb sel_g5 sel_g5b} %b",
                     when, $realtime, outputs);
        end
    endtask

    // every sample step, and every output change in between
    always #(SAMPLE) if (watching) sample("sample");
    always @(en, enb, sel_iref, sel_irefb, sel_iq, sel_iqb, sel_g5, sel_g5b) if (watching) sample("change");

    // The reset state is normal in range 3 with the edge count at 0. A known
    // but wrong level stops the test with no count, which the runner treats
    // as a failed test. Unknown levels are left to the count.
    task automatic check_reset_state(input string when);
        logic [7:0] outputs;
        outputs = {en, enb, sel_iref, sel_irefb, sel_iq, sel_iqb, sel_g5, sel_g5b};
        if (!$isunknown(outputs) && outputs !== 8'b10010101)
            $fatal(1, "reset_tb: %s at %0.1f ns: expected normal in range 3, {en enb sel_iref sel_irefb sel_iq sel_iqb sel_g5 sel_g5b} 10010101, seen %b",
                   when, $realtime, outputs);

        if ($isunknown(dut.count)) begin
            unknowns++;
            $display("reset_tb: %s at %0.1f ns: expected a known edge count, seen %b", when, $realtime, dut.count);
        end else if (dut.count != 3'd0) begin
            $fatal(1, "reset_tb: %s at %0.1f ns: expected the edge count at 0, seen %0d", when, $realtime, dut.count);
        end
    endtask

    task automatic check_range_5(input string when);
        if (sel_g5 !== 1'b1 || sel_g5b !== 1'b0)
            $fatal(1, "reset_tb: %s at %0.1f ns: expected range 5, seen sel_g5 %b sel_g5b %b",
                   when, $realtime, sel_g5, sel_g5b);
    endtask

    // ---------------------------------------------------------------------------
    // Tester steps
    // ---------------------------------------------------------------------------

    task automatic clock_bit(input logic data, input logic load);
        tdi = data;
        tle = load;
        #(SETUP)    tck = 1'b1;
        #(TCK_HIGH) tck = 1'b0;
        #(TCK_PERIOD - SETUP - TCK_HIGH);
    endtask

    task automatic load_code(input logic [3:0] code);
        for (int position = 3; position >= 0; position--)
            clock_bit(code[position], 1'b0);
        clock_bit(1'b0, 1'b1);
    endtask

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------

    initial begin
        // every input and register unknown
        tck   = 1'bx;
        tdi   = 1'bx;
        tle   = 1'bx;
        pd    = 1'bx;
        por_n = 1'bx;
        #(TCK_PERIOD);

        // reset asserted with the tester pins still unknown and toggling
        por_n = 1'b0;
        pd    = 1'b0;
        #(SETTLE) watching = 1;
        repeat (3) begin
            #(TCK_PERIOD / 2) tck = 1'b1;
            #(TCK_PERIOD / 2) tck = 1'bx;
        end

        // tester pins defined, then reset released away from a tck edge
        tck = 1'b0;
        tdi = 1'b0;
        tle = 1'b0;
        #(RESET_HOLD);
        check_reset_state("reset asserted");
        por_n = 1'b1;
        #(TCK_PERIOD);
        check_reset_state("reset released");

        // shifts and loads after release
        load_code(4'b0101);
        load_code(4'b0110);
        pd = 1'b1;
        #(TCK_PERIOD);
        pd = 1'b0;
        load_code(4'b1001);
        load_code(4'b1111);
        load_code(4'b1110);
        check_range_5("code 1110");
        pd = 1'b1;
        #(TCK_PERIOD);
        pd = 1'b0;
        #(TCK_PERIOD);

        // reset in range 5 after three bits, with the tester pins unknown again
        repeat (3) clock_bit(1'b1, 1'b0);
        por_n = 1'b0;
        #(SETTLE);
        tck = 1'bx;
        tdi = 1'bx;
        tle = 1'bx;
        #(RESET_HOLD);
        check_reset_state("reset asserted in range 5");
        tck = 1'b0;
        tdi = 1'b0;
        tle = 1'b0;
        #(TCK_PERIOD);
        por_n = 1'b1;
        #(TCK_PERIOD);
        check_reset_state("reset released after range 5");

        // The first four edges after reset must load their code, which
        // they do not if the three bits before reset are still counted.
        load_code(4'b1110);
        check_range_5("code 1110 after reset");
        load_code(4'b0000);
        #(TCK_PERIOD);

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

    // A run that outlives its sequence is stopped with no count, which the
    // runner treats as a failed test.
    initial begin
        #(TIME_LIMIT);
        $fatal(1, "reset_tb: simulated time limit of %0.0f ns reached", TIME_LIMIT);
    end

endmodule
