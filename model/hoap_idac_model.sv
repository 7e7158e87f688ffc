// -----------------------------------------------------------------------------
// hoap_idac_model.sv   Ambient DAC of the channel model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module hoap_idac_model (
    input  logic [5:0] code,
    input  logic       half,
    input  real        i_bias,
    output real        i_dac
);

    real i_code [64];
    real i_half;
    real i_bias_calibration;

    initial begin
        for (int level = 0; level < 64; level++)
            i_code[level] = hoap_model_params::code_current(level);
        i_half             = hoap_model_params::value("i_half");
        i_bias_calibration = hoap_model_params::value("i_bias");
    end

    // The code currents and the half-step unit were measured at
    // i_bias_calibration and follow the bias in ratio.
    assign i_dac = (i_code[code] + (half ? i_half : 0.0)) * (i_bias / i_bias_calibration);

endmodule
