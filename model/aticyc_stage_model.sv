// ----------------------------------------------------------------------------
// aticyc_stage_model.sv : real-number model of the analog core
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module aticyc_stage_model #(
    parameter real GAIN_FAST_DB     = 74.0,
    parameter real GAIN_SLOW_DB     = 74.0,
    parameter real BETA             = 0.31,
    parameter real BETA_HOLD        = 0.62,
    parameter real FCL_FAST_MHZ     = 7.5,
    parameter real FCL_SLOW_MHZ     = 0.75,
    parameter real DAC_DELAY_NS     = 20.0,
    parameter real VOS_MV           = 0.0,
    parameter real CAP_ERROR_A      = 0.0,
    parameter real CAP_ERROR_B      = 0.0,
    parameter real CMP_HI_OFFSET_MV = 0.0,
    parameter real CMP_LO_OFFSET_MV = 0.0,
    parameter real CMP_DELAY_NS     = 10.0,
    parameter real FLOAT_MV         = 0.0,
    parameter real FLOAT_MV_PER_V   = 0.0,
    parameter real FLOAT_DIGIT_MV   = 0.0,
    parameter real NOISE_RMS_MV     = 0.2,
    parameter real SWING_V          = 1.0,
    parameter int  SEED             = 1
) (
    input  logic       clk,
    input  logic       slow_q,
    input  logic [5:0] wa,
    input  logic [5:0] wb,
    input  logic       wr,
    input  real        vin,
    output logic       cmp_hi,
    output logic       cmp_lo,
    output real        held
);

    localparam real VREF = 0.8;
    localparam real PI   = 3.14159265358979;

    // switch groups, msb first: TC TI FO SO VI AMP
    localparam logic [5:0] TRACK = 6'b100010;
    localparam logic [5:0] SAMP  = 6'b101100;
    localparam logic [5:0] HOLD  = 6'b011100;
    localparam logic [5:0] AMP   = 6'b011001;

    // ------------------------------------------------------------------------
    // Parameters, each open to a plusarg of its name in lower case
    // ------------------------------------------------------------------------

    real gain_fast_db;
    real gain_slow_db;
    real beta;
    real beta_hold;
    real fcl_fast_mhz;
    real fcl_slow_mhz;
    real dac_delay_ns;
    real vos;
    real cap_error_a;
    real cap_error_b;
    real cmp_hi_offset;
    real cmp_lo_offset;
    real cmp_delay_ns;
    real float_offset;
    real float_per_v;
    real float_digit;
    real noise_rms;
    real swing;
    int  seed;

    function automatic real plusarg_real(string name, real value);
        real given;
        if ($value$plusargs({name, "=%f"}, given))
            return given;
        return value;
    endfunction

    initial begin
        gain_fast_db  = plusarg_real("gain_fast_db", GAIN_FAST_DB);
        gain_slow_db  = plusarg_real("gain_slow_db", GAIN_SLOW_DB);
        beta          = plusarg_real("beta", BETA);
        beta_hold     = plusarg_real("beta_hold", BETA_HOLD);
        fcl_fast_mhz  = plusarg_real("fcl_fast_mhz", FCL_FAST_MHZ);
        fcl_slow_mhz  = plusarg_real("fcl_slow_mhz", FCL_SLOW_MHZ);
        dac_delay_ns  = plusarg_real("dac_delay_ns", DAC_DELAY_NS);
        vos           = plusarg_real("vos_mv", VOS_MV) * 1.0e-3;
        cap_error_a   = plusarg_real("cap_error_a", CAP_ERROR_A);
        cap_error_b   = plusarg_real("cap_error_b", CAP_ERROR_B);
        cmp_hi_offset = plusarg_real("cmp_hi_offset_mv", CMP_HI_OFFSET_MV) * 1.0e-3;
        cmp_lo_offset = plusarg_real("cmp_lo_offset_mv", CMP_LO_OFFSET_MV) * 1.0e-3;
        cmp_delay_ns  = plusarg_real("cmp_delay_ns", CMP_DELAY_NS);
        float_offset  = plusarg_real("float_mv", FLOAT_MV) * 1.0e-3;
        float_per_v   = plusarg_real("float_mv_per_v", FLOAT_MV_PER_V) * 1.0e-3;
        float_digit   = plusarg_real("float_digit_mv", FLOAT_DIGIT_MV) * 1.0e-3;
        noise_rms     = plusarg_real("noise_rms_mv", NOISE_RMS_MV) * 1.0e-3;
        swing         = plusarg_real("swing_v", SWING_V);
        // model_seed, to keep clear of a testbench's own +seed
        seed          = SEED;
        void'($value$plusargs("model_seed=%d", seed));
    end

    // ------------------------------------------------------------------------
    // Stage equations
    // ------------------------------------------------------------------------

    function automatic real closed_loop_gain(real gain_db, real feedback);
        return 1.0 / (1.0 + 1.0 / (10.0 ** (gain_db / 20.0) * feedback));
    endfunction

    function automatic real clip(real value);
        if (value > swing) return swing;
        if (value < -swing) return -swing;
        return value;
    endfunction

    // Input step that the float from S3 to S5 leaves when an amplifying pair
    // hands the loop over, against the output and the digit just decided
    function automatic real float_step(real level, int decided);
        return float_offset + float_per_v * level + float_digit * decided;
    endfunction

    // Gaussian draw with 1 ppm resolution, since $dist_normal works in integers
    function automatic real noise();
        return noise_rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    real        sample_a     = 0.0;
    real        sample_b     = 0.0;
    real        out_start    = 0.0;
    real        out_target   = 0.0;
    real        out_lost     = 0.0;
    real        loop_beta    = 0.0;
    real        loop_fcl_mhz = 1.0;
    real        start_ns     = 0.0;
    real        node_error   = 0.0;
    logic [5:0] role_a       = 6'b0;
    logic [5:0] role_b       = 6'b0;
    logic       in_reset     = 1'b0;
    logic       in_loop      = 1'b0;
    logic       in_amp       = 1'b0;
    int         digit        = 0;
    int         role_errors  = 0;

    initial begin
        cmp_hi = 1'b0;
        cmp_lo = 1'b0;
        held   = 0.0;
    end

    // ------------------------------------------------------------------------
    // Cycle boundary
    // ------------------------------------------------------------------------

    always @(posedge clk) begin
        real amp_ns;
        real gain_db;
        real fcl_mhz;
        real cpi_ratio;
        real target;
        real c;
        logic [5:0] role;
        real sample;
        logic above;
        logic below;

        // output of the ending cycle, first-order settling
        amp_ns = $realtime - start_ns - dac_delay_ns;
        if (amp_ns < 0.0) amp_ns = 0.0;
        if (in_loop)
            held = out_target + (out_start - out_target)
                 * $exp(-2.0 * PI * loop_fcl_mhz * 1.0e-3 * amp_ns);
        else
            held = out_start;

        // step 1: tracking and sampling pairs open their top plates
        if (role_a == TRACK) sample_a = vin + noise();
        if (role_a == SAMP)  sample_a = held + noise();
        // pair B has VCM on its input switches
        if (role_b == TRACK) sample_b = noise();
        if (role_b == SAMP)  sample_b = held + noise();

        // step 2: comparators strobe on the held output
        above  = held > VREF / 4.0 + cmp_hi_offset;
        below  = held < -VREF / 4.0 + cmp_lo_offset;
        digit  = int'(above) - int'(below);
        cmp_hi <= #(cmp_delay_ns) above;
        cmp_lo <= #(cmp_delay_ns) below;

        // Error left on the summing node by the loop that ends: Cpi keeps it
        // into the next feedback phase unless the reset clears it.
        if (in_reset)
            node_error = 0.0;
        else if (in_loop)
            node_error = loop_beta * out_lost + (in_amp ? float_step(held, digit) : 0.0);

        // roles of the new cycle
        role_a   = wa;
        role_b   = wb;
        in_reset = wr;
        in_loop  = 1'b1;
        in_amp   = 1'b0;
        gain_db  = slow_q ? gain_slow_db : gain_fast_db;
        fcl_mhz  = slow_q ? fcl_slow_mhz : fcl_fast_mhz;

        // Cpi / Cf from the amplify feedback factor with Cs = Cf
        cpi_ratio = 1.0 / beta - 2.0;

        // Roles are still unknown before the sequencer is reset. Icarus gives
        // $isunknown of a concatenation as 1, hence the reduction.
        if (^{wa, wb, wr} === 1'bx) begin
            in_loop = 1'b0;
            target  = held;
        end else if (wr && !wa[4] && !wb[4]) begin
            loop_beta = 1.0;
            target    = vos;
        end else if (!wr && wa[4] != wb[4]) begin
            role = wa[4] ? wa : wb;
            c    = 1.0 + (wa[4] ? cap_error_a : cap_error_b);

            // The charge that Cpi kept spreads over Cs and Cf of the pair
            // that closes the loop, and stays with that pair.
            if (wa[4])
                sample_a = sample_a + cpi_ratio * node_error / (1.0 + c);
            else
                sample_b = sample_b + cpi_ratio * node_error / (1.0 + c);
            sample = wa[4] ? sample_a : sample_b;

            if (role == HOLD) begin
                loop_beta = beta_hold;
                target    = closed_loop_gain(gain_db, beta_hold) * sample + vos;
            end else if (role == AMP) begin
                in_amp    = 1'b1;
                loop_beta = beta;
                target    = closed_loop_gain(gain_db, beta)
                          * ((1.0 + c) * sample - c * digit * VREF) + 2.0 * vos;
            end else begin
                role_errors++;
                target = 0.0;
            end
        end else if (!wr && !wa[4] && !wb[4]) begin
            in_loop = 1'b0;
            target  = held;
        end else begin
            role_errors++;
            target = 0.0;
        end

        // new cycle starts from the held output
        out_start    = held;
        out_target   = clip(target);
        out_lost     = target - out_target;
        loop_fcl_mhz = fcl_mhz * loop_beta / beta;
        start_ns     = $realtime;
    end

endmodule
