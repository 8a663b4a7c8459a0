// Tokavel real-number model
`timescale 1ns/1ps

module tokavel_model (
    input  real        vinp,
    input  real        vinn,
    input  logic       clk,
    input  logic       rst_n,
    output logic [30:0] therm,
    output logic [4:0] code
);

    `include "model_params.svh"

    localparam real STEP = 0.004;  // ns

    real  hold_p, hold_n;   // hold nodes
    real  out_p, out_n;     // follower outputs, thp and thn
    real  sample;           // difference at the preamplifiers when c1ltch rises
    real  last_step = 0.0;  // time of the last tracking step
    logic tracking = 1'b1;
    int   seed = NOISE_SEED;

    // Piecewise-linear lookup over the track-and-hold levels
    function automatic int segment(input real x);
        for (int k = 1; k < LEVEL_COUNT - 1; k++)
            if (x < LEVELS[k])
                return k;
        return LEVEL_COUNT - 1;
    endfunction

    function automatic real between(input real x, input int k, input real low, input real high);
        return low + (x - LEVELS[k-1]) * (high - low) / (LEVELS[k] - LEVELS[k-1]);
    endfunction

    function automatic real tau_at(input real level);
        int k = segment(level - VCM);
        return between(level - VCM, k, TAU[k-1], TAU[k]);
    endfunction

    function automatic real follow_at(input real level);
        int k = segment(level - VCM);
        return between(level - VCM, k, FOLLOW[k-1], FOLLOW[k]);
    endfunction

    function automatic real held_at(input real level);
        int k = segment(level - VCM);
        return between(level - VCM, k, HELD[k-1], HELD[k]);
    endfunction

    // Follower: first order towards the held transfer, slew-limited each way
    function automatic real follow(input real out, input real hold);
        real change;
        change = (held_at(hold) - out) * (1.0 - $exp(-STEP * 1.0e-9 / follow_at(hold)));
        if (change > SLEW_UP * STEP * 1.0e-9)
            change = SLEW_UP * STEP * 1.0e-9;
        if (change < -SLEW_DOWN * STEP * 1.0e-9)
            change = -SLEW_DOWN * STEP * 1.0e-9;
        return out + change;
    endfunction

    // Gaussian noise of the sample
    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    initial begin
        hold_p = vinp;
        hold_n = vinn;
        out_p = held_at(vinp);
        out_n = held_at(vinn);
    end

    // Track: dv/dt = (vin - v) / tau(v) on each hold node; the followers run always
    always #(STEP) begin
        if (tracking) begin
            hold_p = hold_p + (vinp - hold_p) * (1.0 - $exp(-STEP * 1.0e-9 / tau_at(hold_p)));
            hold_n = hold_n + (vinn - hold_n) * (1.0 - $exp(-STEP * 1.0e-9 / tau_at(hold_n)));
        end
        out_p = follow(out_p, hold_p);
        out_n = follow(out_n, hold_n);
        last_step = $realtime;
    end

    // Hold when trk falls, sample the followers when c1ltch rises. With the arrays as load only the
    // share HOLD_SHARE of the held difference is left by then, which the followers' own runs miss.
    always @(negedge clk) begin
        #(TRK_DELAY * 1.0e9);

        // Track from the last step up to the sampling instant, which falls between steps
        hold_p = hold_p + (vinp - hold_p) * (1.0 - $exp(-($realtime - last_step) * 1.0e-9 / tau_at(hold_p)));
        hold_n = hold_n + (vinn - hold_n) * (1.0 - $exp(-($realtime - last_step) * 1.0e-9 / tau_at(hold_n)));
        tracking = 1'b0;
        #((LATCH_DELAY - TRK_DELAY) * 1.0e9);
        sample = HOLD_SHARE * (out_p - out_n) + NOISE * gauss();
    end

    always @(posedge clk) begin
        #(TRACK_DELAY * 1.0e9);
        tracking = 1'b1;
    end

    // Decide at c2clk: threshold k sits at its tap difference plus its averaged offsets
    always @(posedge clk) begin
        #(C2CLK_DELAY * 1.0e9);
        for (int k = 0; k < 31; k++)
            therm[k] = sample > THRESHOLDS[k];
    end

    // Encode with the RTL as it is
    encoder encoder (
        .clk   (clk),
        .rst_n (rst_n),
        .therm (therm),
        .code  (code)
    );

endmodule
