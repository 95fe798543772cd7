// ----------------------------------------------------------------------------
// rx_model.sv: real-number model of the Haadex receiver
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module rx_model (
    input  real        iphoto,
    output real        vin,
    input  real        vset,
    input  real        ibias,
    input  logic       clk_p,
    input  logic       clk_n,
    input  logic       duty0,
    input  logic       duty1,
    input  logic [5:0] t1a,
    input  logic [5:0] t1b,
    input  logic [5:0] t2a,
    input  logic [5:0] t2b,
    output logic       d1,
    output logic       d2,
    input  real        vdd,
    input  real        vss
);

    // block figures at typ, which haadex.model overrides with its own run's
    parameter real C_VIN         = 585.6e-15; // F, photodiode and receiver load
    parameter real HOLD_GAIN     = 0.998;     // held step over vin step
    parameter real HOLD_PEDESTAL = 7.25e-3;   // V, held less sampled, at vset
    parameter real HOLD_DELAY    = 62.5e-12;  // s, clock edge to hold edge
    parameter real DECIDE_DELAY  = 131.8e-12; // s, hold edge to lat
    parameter real OUTPUT_DELAY  = 639.2e-12; // s, hold edge to d
    parameter real THRESHOLD1    = -4.349e-3; // V, held difference at mid-scale trim, kick excluded
    parameter real KICK1         = 0.283e-3;  // V, threshold moved by the kick during the decision
    parameter real THRESHOLD2    = -4.512e-3; // V, sense amplifier 2
    parameter real KICK2         = -1.272e-3; // V
    parameter real LSB_LOW       = 0.405e-3;  // V a code of b - a, held level 0.72 V
    parameter real LSB_MID       = 0.484e-3;  // at 0.85 V
    parameter real LSB_HIGH      = 0.564e-3;  // at 0.98 V
    parameter real NOISE_RMS     = 1.718e-3;  // V on the held difference
    parameter real LOOP_GAIN     = 17.97;     // A/(V s), vin to sink, integral path
    parameter real LOOP_ZERO     = 0.4306e6;  // Hz
    parameter real LOOP_LAG      = 14e-9;     // s, first-order lag of the OTA's output
    parameter real STEP          = 10e-12;    // s

    // Non-overlap of each duty code at typ (phase_gen), which only moves the decision here
    parameter real NONOVERLAP_0  = 0.39e-9;
    parameter real NONOVERLAP_1  = 0.46e-9;
    parameter real NONOVERLAP_2  = 0.51e-9;
    parameter real NONOVERLAP_3  = 0.58e-9;

    localparam real PS = 1e12;
    localparam real TWO_PI = 6.283185307179586;

    // ------------------------------------------------------------------------
    // Input node and loop
    // ------------------------------------------------------------------------
    // The sink starts on the light that it sees first and vin on vset, as
    // the transistor runs start from the loop's clocked state. The OTA's
    // output lags vin - vset, and the lagged error drives the integral and
    // the proportional path above the zero.
    real isink    = 0.0;
    real integral = 0.0;
    real error_v;
    real lagged   = 0.0;
    real slope    = 0.0;
    real updated  = 0.0;
    bit  started  = 0;

    always #(STEP * PS) begin
        if (!started) begin
            vin      = vset;
            integral = iphoto;
            started  = 1;
        end
        error_v   = vin - vset;
        lagged   += (LOOP_LAG > 0.0 ? 1.0 - $exp(-STEP / LOOP_LAG) : 1.0) * (error_v - lagged);
        integral += LOOP_GAIN * lagged * STEP;
        isink     = integral + LOOP_GAIN / (TWO_PI * LOOP_ZERO) * lagged;
        slope     = (iphoto - isink) / C_VIN;
        vin      += slope * STEP;
        updated   = $realtime / PS;
    end

    // vin between steps, so a hold edge off the step grid reads the ramp
    function automatic real vin_now();
        return vin + slope * ($realtime / PS - updated);
    endfunction

    // ------------------------------------------------------------------------
    // Hold nodes
    // ------------------------------------------------------------------------
    real v1, v2;
    real held1 = 0.0, held2 = 0.0;
    logic phi1_b = 1'b0, phi2_b = 1'b0;
    logic lat1 = 1'b0, lat2 = 1'b0;

    function automatic real sample(input real level);
        return vset + HOLD_GAIN * (level - vset) + HOLD_PEDESTAL;
    endfunction

    function automatic real nonoverlap(input logic [1:0] code);
        case (code)
            2'd0:    return NONOVERLAP_0;
            2'd1:    return NONOVERLAP_1;
            2'd2:    return NONOVERLAP_2;
            default: return NONOVERLAP_3;
        endcase
    endfunction

    // A node tracks vin except while its phase holds it.
    always @* v1 = phi1_b ? held1 : vin;
    always @* v2 = phi2_b ? held2 : vin;

    always @(negedge clk_p) begin
        #(HOLD_DELAY * PS);
        held1  = sample(vin_now());
        phi1_b = 1'b1;
    end

    always @(negedge clk_n) begin
        #(HOLD_DELAY * PS);
        held2  = sample(vin_now());
        phi2_b = 1'b1;
    end

    // Tracking starts a non-overlap after the other node's hold edge. It is
    // the default code's at every code, since the duty code moves only the
    // decision here.
    always @(posedge clk_p) begin
        #((HOLD_DELAY + NONOVERLAP_1) * PS);
        phi1_b = 1'b0;
    end

    always @(posedge clk_n) begin
        #((HOLD_DELAY + NONOVERLAP_1) * PS);
        phi2_b = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Sense amplifiers
    // ------------------------------------------------------------------------
    // .noise estimate: ngspice's devices are silent in a transient, so the
    // noise on the held difference is the noise bench's estimate, drawn from a
    // seeded normal generator, and is on only with +noise_seed=N.
    integer seed;
    bit     noise_on = 0;

    initial noise_on = $value$plusargs("noise_seed=%d", seed);

    function automatic real noise();
        if (!noise_on)
            return 0.0;
        return NOISE_RMS * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // The trim weight grows with the held level, so the LSB is taken on the
    // line through its two nearest measured levels.
    function automatic real lsb(input real level);
        if (level < 0.85)
            return LSB_MID + (LSB_MID - LSB_LOW) * (level - 0.85) / 0.13;
        return LSB_MID + (LSB_HIGH - LSB_MID) * (level - 0.85) / 0.13;
    endfunction

    // A positive shift b - a lowers the threshold (haadex/trim.py).
    function automatic real trim(input logic [5:0] a, input logic [5:0] b, input real level);
        return lsb(level) * ($signed({1'b0, b}) - $signed({1'b0, a}));
    endfunction

    function automatic real decide_delay();
        return DECIDE_DELAY + nonoverlap({duty1, duty0}) - NONOVERLAP_1;
    endfunction

    logic decision1, decision2;

    always @(posedge phi1_b) begin
        #(decide_delay() * PS);
        lat2 = 1'b0;
        lat1 = 1'b1;
        decision1 = held1 - held2 + noise() > THRESHOLD1 + KICK1 - trim(t1a, t1b, (held1 + held2) / 2);
        #((OUTPUT_DELAY - DECIDE_DELAY) * PS);
        d1 = decision1;
    end

    always @(posedge phi2_b) begin
        #(decide_delay() * PS);
        lat1 = 1'b0;
        lat2 = 1'b1;
        decision2 = held2 - held1 + noise() > THRESHOLD2 + KICK2 - trim(t2a, t2b, (held1 + held2) / 2);
        #((OUTPUT_DELAY - DECIDE_DELAY) * PS);
        d2 = decision2;
    end

    initial begin
        d1 = 1'b0;
        d2 = 1'b0;
    end

endmodule
