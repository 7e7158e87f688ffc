// -----------------------------------------------------------------------------
// hoap_afe_model.sv   Real-number model of the analog channel hoap_afe
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module hoap_afe_model #(
    parameter real STEP_NS = 100.0
) (
    input  real        i_amb,
    input  real        v_ref,
    output real        v_out,
    input  logic [5:0] code,
    input  logic       done,
    input  logic       clkc,
    output logic       cmp,
    output real        v_pd
);

    real i_dark;
    real i_pd;
    real i_bias;
    real i_dac;

    // ambient and dark current, both sinking from pd
    initial i_dark = hoap_model_params::value("i_dark");
    assign i_pd = i_amb + i_dark;

    // =========================================================================
    // Blocks
    // =========================================================================

    hoap_bias_model bias (
        .i_bias (i_bias)
    );

    hoap_idac_model idac (
        .code   (code),
        .half   (done),
        .i_bias (i_bias),
        .i_dac  (i_dac)
    );

    hoap_tia_model #(
        .STEP_NS (STEP_NS)
    ) tia (
        .i_pd  (i_pd),
        .i_dac (i_dac),
        .out   (v_out),
        .pd    (v_pd)
    );

    hoap_comparator_model comparator (
        .clkc  (clkc),
        .out   (v_out),
        .v_ref (v_ref),
        .cmp   (cmp)
    );

endmodule
