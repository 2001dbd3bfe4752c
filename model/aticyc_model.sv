// ----------------------------------------------------------------------------
// aticyc_model.sv : converter model, stage model with the sequencer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module aticyc_model #(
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
    input  logic       rst_n,
    input  logic       slow,
    input  real        vin,
    output logic [7:0] dout,
    output logic       dvalid,
    output logic [5:0] wa,
    output logic [5:0] wb,
    output logic       wr,
    output logic       slow_q,
    output real        held
);

    logic cmp_hi;
    logic cmp_lo;

    aticyc_stage_model #(
        .GAIN_FAST_DB     (GAIN_FAST_DB),
        .GAIN_SLOW_DB     (GAIN_SLOW_DB),
        .BETA             (BETA),
        .BETA_HOLD        (BETA_HOLD),
        .FCL_FAST_MHZ     (FCL_FAST_MHZ),
        .FCL_SLOW_MHZ     (FCL_SLOW_MHZ),
        .DAC_DELAY_NS     (DAC_DELAY_NS),
        .VOS_MV           (VOS_MV),
        .CAP_ERROR_A      (CAP_ERROR_A),
        .CAP_ERROR_B      (CAP_ERROR_B),
        .CMP_HI_OFFSET_MV (CMP_HI_OFFSET_MV),
        .CMP_LO_OFFSET_MV (CMP_LO_OFFSET_MV),
        .CMP_DELAY_NS     (CMP_DELAY_NS),
        .FLOAT_MV         (FLOAT_MV),
        .FLOAT_MV_PER_V   (FLOAT_MV_PER_V),
        .FLOAT_DIGIT_MV   (FLOAT_DIGIT_MV),
        .NOISE_RMS_MV     (NOISE_RMS_MV),
        .SWING_V          (SWING_V),
        .SEED             (SEED)
    ) stage (
        .clk    (clk),
        .slow_q (slow_q),
        .wa     (wa),
        .wb     (wb),
        .wr     (wr),
        .vin    (vin),
        .cmp_hi (cmp_hi),
        .cmp_lo (cmp_lo),
        .held   (held)
    );

    aticyc_seq sequencer (
        .clk    (clk),
        .rst_n  (rst_n),
        .slow   (slow),
        .cmp_hi (cmp_hi),
        .cmp_lo (cmp_lo),
        .wa     (wa),
        .wb     (wb),
        .wr     (wr),
        .slow_q (slow_q),
        .dout   (dout),
        .dvalid (dvalid)
    );

endmodule
