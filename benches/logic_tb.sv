// ---------------------------------------------------------------------------
// logic_tb   Test register through the behavioural model
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_tb;

    // Tester timing (ns)
    localparam real TCK_PERIOD   = 100.0;
    localparam real SETUP        = 25.0;
    localparam real TCK_HIGH     = 50.0;
    localparam real RESET_HOLD   = 1000.0;
    localparam real SETTLE_WAIT  = 20000.0;
    localparam real MEASURE_STEP = 10.0;
    localparam int  MEASURES     = 100;
    localparam real TIME_LIMIT   = 20.0e6;

    // Pass bands
    localparam real OUT_BAND     = 10e-3;   // V about in / feedback factor
    localparam real OUT_OFF      = 50e-3;   // V, powered down
    localparam real ATEST_OFF    = 1e-9;    // A, no readout selected
    localparam real IREF_TOL     = 0.03;    // share of IREF / 10
    localparam real IQ_TOL       = 0.10;    // share of IQ / 100

    localparam int  SEED         = 1;

    // DAC levels (V)
    localparam real DAC_LOW      = 0.17;
    localparam real DAC_MID      = 0.75;
    localparam real DAC_HIGH     = 1.33;
    localparam real DAC_HIGH_5   = 0.8;     // top of the range-5 input span

    // Test codes
    localparam logic [3:0] CODE_NORMAL = 4'b0000;
    localparam logic [3:0] CODE_IREF   = 4'b0101;
    localparam logic [3:0] CODE_IQ     = 4'b0110;
    localparam logic [3:0] CODE_OFF    = 4'b1001;
    localparam logic [3:0] CODE_G5     = 4'b1110;

    // Listed codes, normal in the low nibble
    localparam int          CODES  = 5;
    localparam logic [19:0] LISTED = {CODE_G5, CODE_OFF, CODE_IQ, CODE_IREF, CODE_NORMAL};

    // NORMAL is range 3, the reset state
    typedef enum {NORMAL, IREF_READOUT, IQ_READOUT, POWER_DOWN, RANGE_5} mode_t;

    real  in = 0.0;
    real  out, atest;
    logic pd, tck, tdi, tle, por_n;

    hacor_model #(.SEED(SEED)) dut (
        .in    (in),
        .out   (out),
        .atest (atest),
        .pd    (pd),
        .tck   (tck),
        .tdi   (tdi),
        .tle   (tle),
        .por_n (por_n)
    );

    // Second model that never sees a por_n edge
    // Its pins are set by their declarations, which make no event, so its
    // register stays unknown for the whole run.
    real  unreset_in    = DAC_MID;
    real  unreset_out, unreset_atest;
    logic unreset_pd    = 1'b0;
    logic unreset_tck   = 1'b0;
    logic unreset_tdi   = 1'b0;
    logic unreset_tle   = 1'b0;
    logic unreset_por_n = 1'b0;

    hacor_model #(.SEED(SEED), .NOISE_WHITE(0.0)) unreset (
        .in    (unreset_in),
        .out   (unreset_out),
        .atest (unreset_atest),
        .pd    (unreset_pd),
        .tck   (unreset_tck),
        .tdi   (unreset_tdi),
        .tle   (unreset_tle),
        .por_n (unreset_por_n)
    );

    int    failures      = 0;
    int    test_checks   = 0;
    int    test_failures = 0;
    string test_name     = "";

    // Registers as the tester expects them to be
    logic [3:0] expected_shift = 4'b0000;
    logic [3:0] expected_code  = 4'b0000;
    int         expected_edges = 0;

    // ---------------------------------------------------------------------------
    // Expected decode
    // ---------------------------------------------------------------------------

    function automatic mode_t mode_of(input logic [3:0] code);
        case (code)
            CODE_IREF: return IREF_READOUT;
            CODE_IQ:   return IQ_READOUT;
            CODE_OFF:  return POWER_DOWN;
            CODE_G5:   return RANGE_5;
            default:   return NORMAL;
        endcase
    endfunction

    function automatic logic [3:0] reversed(input logic [3:0] code);
        return {code[0], code[1], code[2], code[3]};
    endfunction

    // place of a code bit in shift order
    function automatic string place_of(input int position);
        case (position)
            3:       return "first";
            2:       return "second";
            1:       return "third";
            default: return "last";
        endcase
    endfunction

    // ---------------------------------------------------------------------------
    // Test bookkeeping
    // ---------------------------------------------------------------------------

    task automatic end_test;
        if (test_name != "")
            $display("logic_tb: test %s: %0d checks, %0d failed", test_name, test_checks, test_failures);
        test_name = "";
    endtask

    task automatic start_test(input string name);
        end_test();
        test_name     = name;
        test_checks   = 0;
        test_failures = 0;
    endtask

    task automatic fail(input string what);
        failures++;
        test_failures++;
        $display("logic_tb: %s at %0.1f us: %s", test_name, $realtime / 1000.0, what);
    endtask

    // ---------------------------------------------------------------------------
    // Tester steps
    // ---------------------------------------------------------------------------

    // tdi and tle change 75 ns after one rising edge and 25 ns before the next
    task automatic clock_bit(input logic data, input logic load);
        tdi = data;
        tle = load;
        #(SETUP) tck = 1'b1;
        if (load) begin
            expected_code  = (expected_edges == 4) ? expected_shift : CODE_NORMAL;
            expected_edges = 0;
        end else begin
            expected_shift = {expected_shift[2:0], data};
            expected_edges++;
        end
        #(TCK_HIGH) tck = 1'b0;
        #(TCK_PERIOD - SETUP - TCK_HIGH);
        tdi = 1'b0;
        tle = 1'b0;
    endtask

    // first bit first, which ends as the code's MSB
    task automatic shift_code(input logic [3:0] code);
        for (int position = 3; position >= 0; position--)
            clock_bit(code[position], 1'b0);
    endtask

    task automatic load;
        clock_bit(1'b0, 1'b1);
    endtask

    task automatic load_code(input logic [3:0] code);
        shift_code(code);
        load();
    endtask

    task automatic reset_pulse;
        #(TCK_PERIOD / 2) por_n = 1'b0;
        expected_shift = 4'b0000;
        expected_code  = 4'b0000;
        expected_edges = 0;
        #(RESET_HOLD) por_n = 1'b1;
        #(TCK_PERIOD / 2);
    endtask

    // ---------------------------------------------------------------------------
    // Checks on the model's pins
    // ---------------------------------------------------------------------------

    // mean of out and atest over one aperture, as a tester's meter reads them
    task automatic measure(output real out_mean, output real atest_mean);
        real out_sum = 0.0;
        real atest_sum = 0.0;
        for (int count = 0; count < MEASURES; count++) begin
            #(MEASURE_STEP);
            out_sum   += out;
            atest_sum += atest;
        end
        out_mean   = out_sum / MEASURES;
        atest_mean = atest_sum / MEASURES;
    endtask

    task automatic check_current(input string why, input string readout, input real seen, input real expected,
                                 input real tolerance);
        test_checks++;
        if (!(seen >= expected * (1.0 - tolerance) && seen <= expected * (1.0 + tolerance)))
            fail($sformatf("%s: atest expected the %s, %0.4g A within %0.0f %%, seen %0.4g A",
                           why, readout, expected, tolerance * 100.0, seen));
    endtask

    task automatic check_mode(input mode_t expected, input string why);
        real out_seen, atest_seen, out_expected;
        #(SETTLE_WAIT);
        measure(out_seen, atest_seen);
        if (expected == RANGE_5) begin
            out_expected = in / dut.FEEDBACK_5;
            if (out_expected > dut.VOUT_CLAMP)
                out_expected = dut.VOUT_CLAMP;
        end else begin
            out_expected = in / dut.FEEDBACK_3;
        end

        test_checks++;
        if (expected == POWER_DOWN) begin
            if (!(out_seen >= -OUT_OFF && out_seen <= OUT_OFF))
                fail($sformatf("%s: out expected powered down within %0.0f mV of 0 V, seen %0.4f V",
                               why, OUT_OFF * 1e3, out_seen));
        end else begin
            if (!(out_seen >= out_expected - OUT_BAND && out_seen <= out_expected + OUT_BAND))
                fail($sformatf("%s: out expected %0.4f V within %0.0f mV (in %0.2f V), seen %0.4f V",
                               why, out_expected, OUT_BAND * 1e3, in, out_seen));
        end

        case (expected)
            IREF_READOUT: check_current(why, "reference readout", atest_seen, dut.IREF / 10.0, IREF_TOL);
            IQ_READOUT:   check_current(why, "output-current readout", atest_seen, dut.IQ / 100.0, IQ_TOL);
            default: begin
                test_checks++;
                if (!(atest_seen >= -ATEST_OFF && atest_seen <= ATEST_OFF))
                    fail($sformatf("%s: atest expected no current (below %0.0g A), seen %0.4g A",
                                   why, ATEST_OFF, atest_seen));
            end
        endcase
    endtask

    // pins against the code that the tester's own sequence leaves loaded
    task automatic check_loaded(input string why);
        mode_t expected;
        expected = mode_of(expected_code);
        if (pd)
            expected = POWER_DOWN;
        check_mode(expected, $sformatf("%s, code %b loaded", why, expected_code));
    endtask

    task automatic check_code(input string why);
        test_checks++;
        if (dut.test.code !== expected_code)
            fail($sformatf("%s: code %b expected in the register, seen %b", why, expected_code, dut.test.code));
    endtask

    // A slip must leave the register holding the code that the tester's
    // sequence predicts, and that code must decode to the mode that the
    // sequence names, which is normal unless exactly four bits were taken.
    task automatic check_slip(input logic [3:0] intended, input mode_t expected, input string why);
        mode_t landed;
        landed = mode_of(expected_code);
        check_code(why);
        test_checks++;
        if (landed != expected)
            fail($sformatf("%s: code %b slipped to %b lands in mode %s, %s expected", why, intended,
                           expected_code, landed.name(), expected.name()));
        check_loaded(why);
    endtask

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------

    initial begin
        tck   = 1'b0;
        tdi   = 1'b0;
        tle   = 1'b0;
        pd    = 1'b0;
        por_n = 1'b0;
        in    = DAC_MID;
        #(RESET_HOLD) por_n = 1'b1;

        // Power-up
        start_test("power_up");
        check_mode(NORMAL, "after reset");

        // Normal mode
        start_test("normal");
        load_code(CODE_NORMAL);
        in = DAC_LOW;
        check_mode(NORMAL, "code 0000");
        in = DAC_MID;
        check_mode(NORMAL, "code 0000");
        in = DAC_HIGH;
        check_mode(NORMAL, "code 0000");
        in = DAC_MID;

        // Readouts and power-down
        start_test("reference_readout");
        load_code(CODE_IREF);
        check_mode(IREF_READOUT, "code 0101");

        start_test("output_current_readout");
        load_code(CODE_IQ);
        check_mode(IQ_READOUT, "code 0110");

        start_test("power_down");
        load_code(CODE_OFF);
        check_mode(POWER_DOWN, "code 1001");

        // Range 5, loaded and unloaded
        start_test("range_5");
        load_code(CODE_G5);
        in = DAC_LOW;
        check_mode(RANGE_5, "code 1110");
        in = DAC_MID;
        check_mode(RANGE_5, "code 1110");
        in = DAC_HIGH_5;
        check_mode(RANGE_5, "code 1110");
        in = DAC_HIGH;
        check_mode(RANGE_5, "code 1110, DAC above the range-5 span, out held by the clamp");
        in = DAC_MID;
        check_mode(RANGE_5, "code 1110, back from the clamp");
        load_code(CODE_NORMAL);
        check_mode(NORMAL, "code 0000 after 1110");

        // Every code, unused ones decoding to normal
        start_test("every_code");
        for (int code = 0; code < 16; code++) begin
            load_code(code[3:0]);
            check_mode(mode_of(code[3:0]), $sformatf("code %b", code[3:0]));
        end

        // pd over a loaded code, and a load while pd is asserted
        start_test("pd_override");
        for (int index = 0; index < CODES; index++) begin
            load_code(LISTED[4 * index +: 4]);
            pd = 1'b1;
            check_mode(POWER_DOWN, $sformatf("pd with code %b", LISTED[4 * index +: 4]));
            pd = 1'b0;
            check_mode(mode_of(LISTED[4 * index +: 4]), $sformatf("pd released, code %b", LISTED[4 * index +: 4]));
        end
        pd = 1'b1;
        load_code(CODE_IREF);
        check_mode(POWER_DOWN, "code 0101 loaded under pd");
        pd = 1'b0;
        check_mode(IREF_READOUT, "pd released after loading 0101");

        // pd in range 5 leaves the code in place
        start_test("pd_range_5");
        load_code(CODE_G5);
        pd = 1'b1;
        check_mode(POWER_DOWN, "pd with code 1110");
        check_code("pd with code 1110");
        test_checks++;
        if (dut.sel_g5 !== 1'b1)
            fail($sformatf("pd with code 1110: sel_g5 expected 1, seen %b", dut.sel_g5));
        pd = 1'b0;
        check_mode(RANGE_5, "pd released, code 1110");
        load_code(CODE_NORMAL);
        pd = 1'b1;
        load_code(CODE_G5);
        check_mode(POWER_DOWN, "code 1110 loaded under pd");
        pd = 1'b0;
        check_mode(RANGE_5, "pd released after loading 1110");

        // por_n in the middle of a shift clears both registers
        start_test("reset_mid_shift");
        load_code(CODE_IQ);
        clock_bit(CODE_OFF[3], 1'b0);
        clock_bit(CODE_OFF[2], 1'b0);
        reset_pulse();
        check_mode(NORMAL, "reset after two bits of 1001");
        clock_bit(CODE_OFF[1], 1'b0);
        clock_bit(CODE_OFF[0], 1'b0);
        load();
        check_loaded("last two bits of 1001 after reset");

        load_code(CODE_G5);
        check_mode(RANGE_5, "code 1110 before reset");
        clock_bit(CODE_IREF[3], 1'b0);
        clock_bit(CODE_IREF[2], 1'b0);
        reset_pulse();
        check_code("reset in range 5 after two bits of 0101");
        check_mode(NORMAL, "reset in range 5 after two bits of 0101");

        // Stuck tdi, loaded over range 5
        start_test("stuck_tdi");
        for (int level = 0; level < 2; level++) begin
            load_code(CODE_G5);
            load_code({4{level[0]}});
            check_code($sformatf("tdi stuck at %0d", level));
            check_mode(NORMAL, $sformatf("tdi stuck at %0d", level));
        end

        // Slips
        // Each slip follows the load of a code other than 0000, so a load
        // that takes nothing leaves that code's mode in place and is seen.

        // One extra tck edge after the last bit, with tdi low and high
        start_test("extra_edge");
        for (int index = 0; index < CODES; index++) begin
            for (int level = 0; level < 2; level++) begin
                load_code(CODE_G5);
                shift_code(LISTED[4 * index +: 4]);
                clock_bit(level[0], 1'b0);
                load();
                check_slip(LISTED[4 * index +: 4], NORMAL, $sformatf("extra edge with tdi %0d", level));
            end
        end

        // One tck edge missing at each place, with a stale 0 (after 1110) or
        // a stale 1 (after 0101) left in the shift register
        start_test("missing_edge");
        for (int index = 0; index < CODES; index++) begin
            for (int level = 0; level < 2; level++) begin
                for (int missing = 3; missing >= 0; missing--) begin
                    load_code(level ? CODE_IREF : CODE_G5);
                    for (int position = 3; position >= 0; position--)
                        if (position != missing)
                            clock_bit(LISTED[4 * index + position], 1'b0);
                    load();
                    check_slip(LISTED[4 * index +: 4], NORMAL,
                               $sformatf("%s edge missing with a stale %0d", place_of(missing), level));
                end
            end
        end

        // Bit order reversed, which only 0110 and 1001 survive
        start_test("reversed_order");
        for (int index = 0; index < CODES; index++) begin
            load_code(CODE_G5);
            load_code(reversed(LISTED[4 * index +: 4]));
            check_slip(LISTED[4 * index +: 4], mode_of(reversed(LISTED[4 * index +: 4])), "reversed order");
        end

        // A second load with no shift in between
        start_test("no_shift");
        for (int index = 1; index < CODES; index++) begin
            load_code(LISTED[4 * index +: 4]);
            load();
            check_slip(LISTED[4 * index +: 4], NORMAL, "second load with no shift");
        end

        // 12 edges, ending with a listed code, must not wrap the count to 4,
        // and the next load of four bits must take its code
        start_test("saturated_count");
        for (int index = 0; index < CODES; index++) begin
            load_code(CODE_G5);
            repeat (3) shift_code(LISTED[4 * index +: 4]);
            load();
            check_slip(LISTED[4 * index +: 4], NORMAL, "12 edges before the load");
            load_code(LISTED[4 * index +: 4]);
            check_loaded("four edges after 12");
        end

        // The unreset model warns once, naming its unknown controls
        start_test("unknown_control");
        test_checks++;
        if (unreset.unknown_warnings != 1 || unreset.unknown_controls != "en sel_iref sel_iq sel_g5")
            fail($sformatf("unreset model: one warning naming en sel_iref sel_iq sel_g5 expected, seen %0d naming '%s'",
                           unreset.unknown_warnings, unreset.unknown_controls));
        test_checks++;
        if (unreset_out != 0.0)
            fail($sformatf("unreset model: out expected at 0 V, seen %0.4f V", unreset_out));
        test_checks++;
        if (dut.unknown_warnings != 0)
            fail($sformatf("reset model: no warning expected, seen %0d naming '%s'",
                           dut.unknown_warnings, dut.unknown_controls));

        end_test();
        $display("failures = %0d", failures);
        $finish;
    end

    // A run that outlives its sequence is stopped with no count, which the
    // runner treats as a failed bench.
    initial begin
        #(TIME_LIMIT);
        $fatal(1, "logic_tb: simulated time limit of %0.0f ns reached", TIME_LIMIT);
    end

endmodule
