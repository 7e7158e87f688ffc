// -----------------------------------------------------------------------------
// hoap_bias_model.sv   Bias current of the channel model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module hoap_bias_model (
    output real i_bias
);

    initial i_bias = hoap_model_params::value("i_bias");

endmodule
