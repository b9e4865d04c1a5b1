// ---------------------------------------------------------------------------
// hacor_model.sv   Real-number model of the Hacor driver
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module hacor_model #(
    // defaults are the model bench's figures at tt
    parameter real    FEEDBACK_3   = 0.333333,     // fb / out, range 3
    parameter real    FEEDBACK_5   = 0.2,          // fb / out, range 5
    parameter real    GM1          = 109.93e-6,
    parameter real    CC           = 6.083e-12,
    parameter real    GM_OUT       = 1.3379e-3,
    parameter real    R1           = 181.25e6,
    parameter real    R_OUT        = 50.808e3,
    parameter real    VOUT_MIN     = 0.011926,
    parameter real    VOUT_MAX     = 4.9588,
    parameter real    VOUT_CLAMP   = 4.3,          // output clamp, range 5 only
    parameter real    SLEW_CURRENT = 20.409e-6,
    parameter real    NOISE_WHITE  = 156.79e-9,    // V/sqrt(Hz) at out
    parameter real    NOISE_CORNER = 3564.0,       // Hz
    parameter real    IREF         = 10.137e-6,
    parameter real    IQ           = 186.53e-6,
    parameter integer SEED         = 1
) (
    input  real  in,
    output real  out,
    output real  atest,
    input  logic pd,
    input  logic tck,
    input  logic tdi,
    input  logic tle,
    input  logic por_n
);

    // -----------------------------------------------------------------------
    // Constants
    // -----------------------------------------------------------------------

    localparam real PI    = 3.14159265358979;
    localparam real STEP  = 10e-9;              // s
    localparam real CLOAD = 10e-12;             // load of the specification; its 200 kOhm is in R_OUT

    // Cc is returned to the cascode source, so its current reaches the first
    // stage's output through a current buffer and no feedforward zero forms.
    // For two stages the reference paper on indirect feedback compensation
    // (section II, equations 10 and 11) reduces to these. Their product, the
    // GBW, tends to GM1 / (2 pi CC) as the Miller term dominates C_MILLER.
    localparam real A0       = GM1 * R1 * GM_OUT * R_OUT;
    localparam real C_MILLER = CLOAD + CC + GM_OUT * R1 * CC;
    localparam real POLE_HZ  = 1.0 / (2.0 * PI * R_OUT * C_MILLER);
    localparam real OMEGA_P  = 2.0 * PI * POLE_HZ;

    // loop gain of each range
    localparam real LOOP_GAIN_3 = A0 * FEEDBACK_3;
    localparam real LOOP_GAIN_5 = A0 * FEEDBACK_5;

    // flicker as a bank of lags half a decade apart
    localparam int  LAGS     = 13;
    localparam real LAG_LOW  = 1.0;             // Hz
    localparam real LAG_STEP = 3.16227766016838;

    // -----------------------------------------------------------------------
    // Test register
    // -----------------------------------------------------------------------

    logic en, enb, sel_iref, sel_irefb, sel_iq, sel_iqb, sel_g5, sel_g5b;

    hacor_test test (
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

    always @* begin
        if (sel_iref === 1'b1)
            atest = IREF / 10.0;
        else if (sel_iq === 1'b1)
            atest = IQ / 100.0;
        else
            atest = 0.0;
    end

    // -----------------------------------------------------------------------
    // Unknown controls
    // -----------------------------------------------------------------------
    // A register that never saw a por_n edge (por_n held low from time 0)
    // stays unknown in Icarus, and the model then holds out at 0 V. A
    // control that stays unknown for UNKNOWN_STEPS is reported once, by
    // name, so the usual unknown before a reset at time 0 passes silently.

    localparam int UNKNOWN_STEPS = 100;

    int    unknown_steps    = 0;
    int    unknown_warnings = 0;
    string unknown_controls = "";
    string instance_name;

    initial instance_name = $sformatf("%m");

    function automatic string unknown_names();
        string names;
        names = "";
        if ($isunknown(en))
            names = {names, " en"};
        if ($isunknown(sel_iref))
            names = {names, " sel_iref"};
        if ($isunknown(sel_iq))
            names = {names, " sel_iq"};
        if ($isunknown(sel_g5))
            names = {names, " sel_g5"};
        return names;
    endfunction

    task automatic check_controls();
        string names;
        names = unknown_names();
        if (names == "")
            unknown_steps = 0;
        else
            unknown_steps++;
        if (unknown_steps == UNKNOWN_STEPS) begin
            unknown_warnings++;
            unknown_controls = names.substr(1, names.len() - 1);
            $display("hacor_model: warning: %s: unknown control %s since %0.3f us, out held at 0 V",
                     instance_name, unknown_controls, ($realtime - UNKNOWN_STEPS * STEP * 1e9) / 1000.0);
        end
    endtask

    // -----------------------------------------------------------------------
    // Noise, referred to the input
    // -----------------------------------------------------------------------
    // A sample held for one step has a one-sided density of 2 STEP sigma^2.
    // Lags with equal variance and poles spaced by a ratio r sum to a
    // density of pi sigma^2 / (2 f ln r) between the lowest and highest pole.
    // A lag is drawn every 2^n steps, as seldom as keeps 50 draws in its
    // time constant, because vvp spends most of a step in this loop.
    // NOISE_WHITE is measured in range 3, so it is referred to the input
    // through FEEDBACK_3, and range 5 shows it 5 / 3 times larger at out.

    integer seed;
    integer tick = 0;
    real    white_sigma;
    real    lag_sigma;
    integer lag_period [LAGS];
    real    lag_pole   [LAGS];
    real    lag_gain   [LAGS];
    real    lag_state  [LAGS];
    real    flicker    = 0.0;

    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) * 1e-6;
    endfunction

    // Lags from the highest pole down, so the periods never shrink. seed is
    // set here rather than in its declaration, because Verilator 5's gate
    // optimisation otherwise loses the draws' updates of it.
    initial begin
        real pole_hz;
        seed        = SEED;
        white_sigma = NOISE_WHITE * FEEDBACK_3 / $sqrt(2.0 * STEP);
        lag_sigma   = NOISE_WHITE * FEEDBACK_3 * $sqrt(NOISE_CORNER * $ln(LAG_STEP));
        for (int k = 0; k < LAGS; k++) begin
            pole_hz       = LAG_LOW * LAG_STEP ** (LAGS - 1 - k);
            lag_period[k] = 1;
            while (100.0 * PI * pole_hz * STEP * lag_period[k] * 2 <= 1.0)
                lag_period[k] *= 2;
            lag_pole[k]   = $exp(-2.0 * PI * pole_hz * STEP * lag_period[k]);
            lag_gain[k]   = lag_sigma * $sqrt(1.0 - lag_pole[k] ** 2);
            lag_state[k]  = lag_sigma * normal();
            flicker      += lag_state[k];
        end
    end

    function automatic real draw_noise();
        real next, white;
        if (NOISE_CORNER > 0.0) begin
            for (int k = 0; k < LAGS && tick % lag_period[k] == 0; k++) begin
                next          = lag_pole[k] * lag_state[k] + lag_gain[k] * normal();
                flicker      += next - lag_state[k];
                lag_state[k]  = next;
            end
        end
        white = white_sigma * normal();
        tick++;
        return white + flicker;
    endfunction

    // -----------------------------------------------------------------------
    // Loop
    // -----------------------------------------------------------------------
    // out is the one state. The pair's current saturates at the tail
    // current and charges the Miller-multiplied Cc, so the slew rate is
    // SLEW_CURRENT / CC, and the class-A source can lift out by IQ at most
    // (the reference paper on indirect feedback compensation, section II,
    // equation 17). Each step is an exponential Euler step, exact while the
    // pair is linear. sel_g5 picks the divider tap, as the switches do.

    real vout = 0.0;

    initial out = 0.0;

    always #(STEP * 1e9) begin
        real noise_in, feedback, loop_gain, error, current, slope, rate, decay, dv, lift;

        if (unknown_warnings == 0)
            check_controls();

        noise_in = (NOISE_WHITE > 0.0) ? draw_noise() : 0.0;

        // range
        if (sel_g5 === 1'b1) begin
            feedback  = FEEDBACK_5;
            loop_gain = LOOP_GAIN_5;
        end else begin
            feedback  = FEEDBACK_3;
            loop_gain = LOOP_GAIN_3;
        end

        if (en === 1'b1) begin
            // amplifier
            error   = in + noise_in - feedback * vout;
            current = SLEW_CURRENT * $tanh(GM1 * error / SLEW_CURRENT);
            slope   = GM1 * (1.0 - (current / SLEW_CURRENT) ** 2);
            rate    = OMEGA_P * (A0 * current / GM1 - vout);
            decay   = OMEGA_P * (loop_gain * slope / GM1 + 1.0);
            dv      = rate * (1.0 - $exp(-decay * STEP)) / decay;

            // output source limit and swing
            lift = (IQ - vout / R_OUT) * STEP / (CLOAD + CC);
            if (dv > lift)
                dv = lift;
            vout += dv;
            if (vout > VOUT_MAX)
                vout = VOUT_MAX;
            if (vout < VOUT_MIN)
                vout = VOUT_MIN;

            // range-5 clamp
            if (sel_g5 === 1'b1 && vout > VOUT_CLAMP)
                vout = VOUT_CLAMP;
        end else begin
            // The source is off and the driver, still carrying about IQ,
            // discharges out to VSS.
            vout -= (IQ + vout / R_OUT) * STEP / (CLOAD + CC);
            if (vout < 0.0)
                vout = 0.0;
        end

        out = vout;
    end

endmodule
