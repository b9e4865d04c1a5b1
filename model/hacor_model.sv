// ---------------------------------------------------------------------------
// hacor_model.sv   Real-number model of the Hacor driver
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module hacor_model #(
    // defaults are the model bench's figures at tt
    parameter real    GAIN         = 3.0,
    parameter real    GM1          = 109.93e-6,
    parameter real    CC           = 6.083e-12,
    parameter real    GM_OUT       = 1.3379e-3,
    parameter real    R1           = 181.25e6,
    parameter real    R_OUT        = 50.808e3,
    parameter real    VOUT_MIN     = 0.011926,
    parameter real    VOUT_MAX     = 4.9588,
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

    // flicker as a bank of lags half a decade apart
    localparam int  LAGS     = 13;
    localparam real LAG_LOW  = 1.0;             // Hz
    localparam real LAG_STEP = 3.16227766016838;

    // -----------------------------------------------------------------------
    // Test register
    // -----------------------------------------------------------------------

    logic en, enb, sel_iref, sel_irefb, sel_iq, sel_iqb;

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
        .sel_iqb   (sel_iqb)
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
    // Noise, referred to the input
    // -----------------------------------------------------------------------
    // A sample held for one step has a one-sided density of 2 STEP sigma^2.
    // Lags with equal variance and poles spaced by a ratio r sum to a
    // density of pi sigma^2 / (2 f ln r) between the lowest and highest pole.
    // A lag is drawn every 2^n steps, as seldom as keeps 50 draws in its
    // time constant, because vvp spends most of a step in this loop.

    integer seed = SEED;
    integer tick = 0;
    real    white_sigma;
    real    lag_sigma;
    integer lag_period [LAGS];
    real    lag_pole   [LAGS];
    real    lag_gain   [LAGS];
    real    lag_state  [LAGS];
    real    flicker    = 0.0;
    real    noise_in   = 0.0;

    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) * 1e-6;
    endfunction

    // lags from the highest pole down, so the periods never shrink
    initial begin
        real pole_hz;
        white_sigma = NOISE_WHITE / GAIN / $sqrt(2.0 * STEP);
        lag_sigma   = NOISE_WHITE / GAIN * $sqrt(NOISE_CORNER * $ln(LAG_STEP));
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

    task automatic draw_noise();
        real next;
        if (NOISE_CORNER > 0.0) begin
            for (int k = 0; k < LAGS && tick % lag_period[k] == 0; k++) begin
                next          = lag_pole[k] * lag_state[k] + lag_gain[k] * normal();
                flicker      += next - lag_state[k];
                lag_state[k]  = next;
            end
        end
        noise_in = white_sigma * normal() + flicker;
        tick++;
    endtask

    // -----------------------------------------------------------------------
    // Loop
    // -----------------------------------------------------------------------
    // out is the one state. The pair's current saturates at the tail
    // current and charges the Miller-multiplied Cc, so the slew rate is
    // SLEW_CURRENT / CC, and the class-A source can lift out by IQ at most
    // (the reference paper on indirect feedback compensation, section II,
    // equation 17). Each step is an exponential Euler step, exact while the
    // pair is linear.

    real vout = 0.0;

    initial out = 0.0;

    always #(STEP * 1e9) begin
        real error, current, slope, rate, decay, dv, lift;

        if (NOISE_WHITE > 0.0)
            draw_noise();

        if (en === 1'b1) begin
            // amplifier
            error   = in + noise_in - vout / GAIN;
            current = SLEW_CURRENT * $tanh(GM1 * error / SLEW_CURRENT);
            slope   = GM1 * (1.0 - (current / SLEW_CURRENT) ** 2);
            rate    = OMEGA_P * (A0 * current / GM1 - vout);
            decay   = OMEGA_P * (A0 * slope / (GM1 * GAIN) + 1.0);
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
