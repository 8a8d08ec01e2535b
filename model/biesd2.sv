`timescale 1ns / 1ps

module biesd2 #(
    parameter real OTA1_GAIN = 3000.0,
    parameter real OTA1_TAU = 12e-9,
    parameter real OTA1_SLEW = 40e6,
    parameter real OTA1_SWING = 0.8,
    parameter real OTA2_GAIN = 3000.0,
    parameter real OTA2_TAU = 12e-9,
    parameter real OTA2_SLEW = 40e6,
    parameter real OTA2_SWING = 0.8,
    parameter real NOISE_WHITE = 15e-6,
    parameter real NOISE_FLICKER = 8e-6,
    parameter real CMP_OFFSET = 0.0,
    parameter real CMP_DELAY = 2.5e-9,
    parameter real WAKE = 1e-6,
    parameter real CHOP_SUPPRESSION = 0.1,
    parameter real CHOP_RESIDUAL = 0.0,
    parameter integer SEED = 1
) (
    input real vinp,
    input real vinn,
    input real vrefp,
    input real vrefn,
    input logic clk,
    input logic pd,
    input logic chop,
    output logic dout,
    output logic doutb
);

    // loop coefficients: Cs1/Ci1, Cs2/Ci2, Cd2/Ci2
    localparam real A1 = 0.25;
    localparam real C2 = 0.5;
    localparam real B2 = 0.25;

    // phase 2 less the non-overlap gap and the delayed edge
    localparam real T_SETTLE = 230e-9;

    localparam real F_CLK = 2e6;
    localparam real OSR = 128.0;
    localparam real F_LOW = 30.0;
    localparam integer RESET_CYCLES = 2;
    localparam integer FLICKER_POLES = 16;
    localparam real PI = 3.14159265358979;

    real y1, y2;
    real x_sampled, y1_sampled;
    real woke_at;
    real flicker_state[FLICKER_POLES];
    integer seed;
    logic enable;
    logic rst;
    logic preset;
    logic decision;
    logic swap;
    integer edges;

    function automatic real gauss();
        gauss = $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real clip(input real value, input real limit);
        clip = value > limit ? limit : (value < -limit ? -limit : value);
    endfunction

    // output after settling for time t: slewing, then one pole
    function automatic real settled(input real step, input real tau, input real slew, input real t);
        real size, t_slew;
        size = step < 0.0 ? -step : step;
        if (size <= slew * tau)
            settled = step * (1.0 - $exp(-t / tau));
        else begin
            t_slew = size / slew - tau;
            if (t_slew >= t)
                settled = (step < 0.0 ? -1.0 : 1.0) * slew * t;
            else
                settled = (step < 0.0 ? -1.0 : 1.0) * (size - slew * tau * $exp(-(t - t_slew) / tau));
        end
    endfunction

    // one integration with finite gain: pole and gain errors of an integrator of ratio a
    function automatic real integrate(input real state, input real charge, input real a,
                                      input real gain, input real tau, input real slew,
                                      input real swing, input real bias);
        real pole, scale, target;
        pole = (1.0 + 1.0 / gain) / (1.0 + (1.0 + a) / gain);
        scale = 1.0 / (1.0 + (1.0 + a) / gain);
        target = pole * state + scale * charge;
        integrate = clip(state + settled(target - state, tau / bias, slew * bias, T_SETTLE), swing);
    endfunction

    // 1/f noise as a sum of octave-spaced first-order processes of equal variance,
    // whose spectrum is K/f with K = variance/ln 2 between the lowest and highest poles
    function automatic real flicker();
        real variance, rho, sum;
        variance = NOISE_FLICKER * NOISE_FLICKER * $ln(2.0) / $ln(F_CLK / (2.0 * OSR) / F_LOW);
        sum = 0.0;
        for (int k = 0; k < FLICKER_POLES; k++) begin
            rho = $exp(-2.0 * PI * (2.0 ** k) / F_CLK);
            flicker_state[k] = rho * flicker_state[k] + $sqrt((1.0 - rho * rho) * variance) * gauss();
            sum += flicker_state[k];
        end
        flicker = sum;
    endfunction

    // chopped, OTA1's 1/f noise moves to fs/2 and leaves a share behind, with a residual offset
    function automatic real chopped(input real noise);
        if (chop === 1'b1)
            chopped = noise * ((swap ? -1.0 : 1.0) + CHOP_SUPPRESSION) + CHOP_RESIDUAL;
        else
            chopped = noise;
    endfunction

    // bias current as a share of its final value, 1% short at WAKE
    function automatic real bias_share();
        real since;
        since = $realtime * 1e-9 - woke_at;
        bias_share = since <= 0.0 ? 1e-3 : 1.0 - $exp(-since * $ln(100.0) / WAKE);
        if (bias_share < 1e-3)
            bias_share = 1e-3;
    endfunction

    initial begin
        seed = SEED;
        for (int k = 0; k < FLICKER_POLES; k++)
            flicker_state[k] = 0.0;
        y1 = 0.0;
        y2 = 0.0;
        woke_at = 0.0;
        enable = 1'b0;
        rst = 1'b1;
        edges = 0;
        preset = 1'b1;
        decision = 1'b1;
        swap = 1'b0;
    end

    // reset sequence, counted in clock edges as in the clock generator
    always @(posedge pd or negedge clk)
        if (pd)
            enable <= 1'b0;
        else
            enable <= 1'b1;

    always @(posedge pd or posedge clk)
        if (pd) begin
            edges <= 0;
            rst <= 1'b1;
        end else if (enable && rst) begin
            edges <= edges + 1;
            rst <= edges + 1 < RESET_CYCLES;
        end

    // chopper state, toggled at the start of each phase 1 while chop is high; as in the clock
    // generator, it is held low until the phase 2 that releases the latch, so the first toggle
    // comes one counted cycle after rst falls
    always @(posedge pd or posedge clk)
        if (pd || preset)
            swap <= 1'b0;
        else
            swap <= chop === 1'b1 ? !swap : 1'b0;

    always @(negedge pd)
        woke_at = $realtime * 1e-9;

    // decision at the start of phase 1; the latch holds q = 1 until the phase 2 after rst
    always @(posedge pd or posedge clk)
        if (pd || rst || preset)
            decision <= 1'b1;
        else
            decision <= #(CMP_DELAY * 1e9) (y2 + CMP_OFFSET > 0.0);

    always @(posedge pd or negedge clk)
        if (pd)
            preset <= 1'b1;
        else if (!rst)
            preset <= 1'b0;

    // a decision still in flight when pd rises must not show
    assign dout = decision | pd;
    assign doutb = ~dout;

    // phase 1 ends with both inputs sampled; in phase 2 both integrators take their
    // charge and the dac follows the decision
    always @(negedge clk) begin
        real reference, feedback;
        x_sampled = vinp - vinn + NOISE_WHITE * $sqrt(OSR) * gauss() + chopped(flicker());
        y1_sampled = y1;
        reference = vrefp - vrefn;
        feedback = dout ? reference : -reference;
        if (pd || rst) begin
            y1 = 0.0;
            y2 = 0.0;
        end else begin
            y2 = integrate(y2, C2 * y1_sampled - B2 * feedback, C2 + B2, OTA2_GAIN, OTA2_TAU,
                           OTA2_SLEW, OTA2_SWING, bias_share());
            y1 = integrate(y1, A1 * (x_sampled - feedback), A1, OTA1_GAIN, OTA1_TAU,
                           OTA1_SLEW, OTA1_SWING, bias_share());
        end
    end

endmodule
