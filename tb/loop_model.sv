// ============================================================================
// loop_model.sv   Behavioural PLL loop around the control logic
// ============================================================================

`timescale 1ns/1fs

module loop_model #(
    parameter real BAND_0_GHZ   = 1.82,
    parameter real STEP_BOTTOM  = 0.074,
    parameter real STEP_TOP     = 0.035,
    parameter real FINE_RANGE   = 0.14,
    parameter real ACQUIRE_NS   = 300.0,
    parameter real UPDATE_NS    = 5.0,
    parameter real PULL_GAIN    = 0.05,
    parameter real OFFSET_PS    = 0.0,
    parameter real JITTER       = 1.0e-3,
    parameter real REF_MHZ      = 100.0
) (
    output logic       REF,
    output logic       FB,
    input  logic       ENABLE,
    input  logic       PRESET,
    input  logic [3:0] BAND,
    input  logic [1:0] NSEL
);

    // ------------------------------------------------------------------------
    // Bench controls
    // ------------------------------------------------------------------------

    real scale        = 1.0;    // band table multiplier
    real ref_ppm      = 0.0;    // reference offset
    bit  ref_running  = 1'b1;
    bit  fb_running   = 1'b1;   // ring or divider dead when low
    bit  slipping     = 1'b0;   // loop railed just short of the target
    real slip_per_256 = 2.1;    // cycles slipped in 256 reference cycles
    real swing_cycles = 0.0;    // peak-to-peak phase swing of FB, 0 for none
    real swing_ns     = 2560.0; // time of each ramp of the swing

    // ------------------------------------------------------------------------
    // Band table
    // ------------------------------------------------------------------------

    // Steps fall linearly from STEP_BOTTOM at band 0 to STEP_TOP at band 15
    real band_ghz [16];

    initial begin
        band_ghz[0] = BAND_0_GHZ;
        for (int b = 1; b < 16; b++)
            band_ghz[b] = band_ghz[b - 1]
                        * (1.0 + STEP_BOTTOM + (STEP_TOP - STEP_BOTTOM) * (b - 1) / 14.0);
    end

    function automatic int divide_ratio(input logic [1:0] nsel);
        case (nsel)
            2'd0:    return 24;
            2'd1:    return 28;
            default: return 32;
        endcase
    endfunction

    function automatic real ref_period_ns();
        return 1.0e3 / (REF_MHZ * (1.0 + ref_ppm * 1.0e-6));
    endfunction

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------

    real last_ref_ns = 0.0;

    initial REF = 1'b0;

    always begin
        if (!ref_running && !REF)
            wait (ref_running);
        #(ref_period_ns() / 2.0) REF = ~REF;
        if (REF)
            last_ref_ns = $realtime;
    end

    // ------------------------------------------------------------------------
    // Ring frequency
    // ------------------------------------------------------------------------

    // ring_ghz is the integral path, which settles on the target with
    // ACQUIRE_NS. pull is the proportional path, set from the phase of each
    // feedback edge against the last REF edge while the loop can pull.
    real ring_ghz = BAND_0_GHZ;
    real pull     = 0.0;
    bit  pulling  = 1'b0;
    real band_now;
    real target;
    real goal;
    bit  in_range;
    real swing_start = -1.0;
    int  ramp;

    always begin
        band_now = scale * band_ghz[$isunknown(BAND) ? 4'd8 : BAND];
        target   = divide_ratio(NSEL) * REF_MHZ * (1.0 + ref_ppm * 1.0e-6) * 1.0e-3;
        in_range = target <= band_now * (1.0 + FINE_RANGE) && target >= band_now * (1.0 - FINE_RANGE);

        if (swing_cycles == 0.0)
            swing_start = -1.0;

        if (PRESET || !ENABLE) begin
            ring_ghz = band_now;
            pulling  = 1'b0;
        end else if (swing_cycles != 0.0) begin
            // The phase ramps up and down by swing_cycles about the phase it
            // had when the swing began, so it starts half way up a ramp.
            if (swing_start < 0.0)
                swing_start = $realtime - 0.5 * swing_ns;
            ramp     = $rtoi(($realtime - swing_start) / swing_ns);
            ring_ghz = target * (1.0 + (ramp % 2 == 0 ? 1.0 : -1.0) * swing_cycles
                     / (swing_ns * REF_MHZ * 1.0e-3));
            pulling  = 1'b0;
        end else if (slipping) begin
            // A slipping loop sits at its rail from the release on
            ring_ghz = target * (1.0 - slip_per_256 / 256.0);
            pulling  = 1'b0;
        end else begin
            if (in_range)
                goal = target;
            else if (target > band_now)
                goal = band_now * (1.0 + FINE_RANGE);
            else
                goal = band_now * (1.0 - FINE_RANGE);
            ring_ghz = ring_ghz + (goal - ring_ghz) * UPDATE_NS / ACQUIRE_NS;
            pulling  = in_range && $realtime - last_ref_ns < 2.0 * ref_period_ns();
        end

        if (!pulling)
            pull = 0.0;

        #(UPDATE_NS);
    end

    // ------------------------------------------------------------------------
    // Feedback
    // ------------------------------------------------------------------------

    int  seed = 7;
    real half_ns;
    real phase_ns;

    initial FB = 1'b0;

    // Each half period carries a little random jitter, so in lock the
    // feedback edges wander either side of REF and meet the window marks
    // from both sides.
    always begin
        half_ns = 0.5 * divide_ratio(NSEL) / (ring_ghz * (1.0 + pull))
                * (1.0 + JITTER * $dist_uniform(seed, -1000, 1000) * 1.0e-3);
        #(half_ns);
        if (fb_running)
            FB = ~FB;
        if (FB && pulling) begin
            phase_ns = $realtime - last_ref_ns - OFFSET_PS * 1.0e-3;
            if (phase_ns > ref_period_ns() / 2.0)
                phase_ns = phase_ns - ref_period_ns();
            pull = PULL_GAIN * phase_ns / ref_period_ns();
        end
    end

endmodule
