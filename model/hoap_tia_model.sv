// -----------------------------------------------------------------------------
// hoap_tia_model.sv   Transimpedance stage of the channel model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module hoap_tia_model #(
    parameter real STEP_NS = 100.0
) (
    input  real i_pd,
    input  real i_dac,
    output real out,
    output real pd
);

    typedef enum {LINEAR, RAILED_HIGH, RAILED_LOW} state_t;

    state_t state;

    real r_f;
    real c_f;
    real c_in;
    real v_ground;
    real out_high;
    real out_low;
    real pd_low;
    real pd_high;
    real decay;
    real decay_railed;

    // =========================================================================
    // Linear: pd held at v_ground, out settles through R_f || C_f
    // =========================================================================

    task automatic step_linear();
        real target;

        target = v_ground + r_f * (i_pd - i_dac);
        out    = target + (out - target) * decay;
        pd     = v_ground;

        if (out >= out_high && target > out_high) begin
            out   = out_high;
            state = RAILED_HIGH;
        end else if (out <= out_low && target < out_low) begin
            out   = out_low;
            state = RAILED_LOW;
        end
    endtask

    // =========================================================================
    // Railed: out held at its limit, pd moves with C_f + C_in
    // =========================================================================

    task automatic step_railed(input real limit);
        real target;

        target = limit + r_f * (i_dac - i_pd);
        pd     = target + (pd - target) * decay_railed;

        if (pd < pd_low)  pd = pd_low;
        if (pd > pd_high) pd = pd_high;
    endtask

    // =========================================================================
    // Fixed-step solution
    // =========================================================================

    initial begin
        r_f      = hoap_model_params::value("r_f");
        c_f      = hoap_model_params::value("c_f");
        c_in     = hoap_model_params::value("c_in");
        v_ground = hoap_model_params::value("v_ground");
        out_high = hoap_model_params::value("out_high");
        out_low  = hoap_model_params::value("out_low");
        pd_low   = hoap_model_params::value("pd_low");
        pd_high  = hoap_model_params::value("pd_high");

        decay        = $exp(-STEP_NS * 1e-9 / (r_f * c_f));
        decay_railed = $exp(-STEP_NS * 1e-9 / (r_f * (c_f + c_in)));

        out   = v_ground;
        pd    = v_ground;
        state = LINEAR;

        // A railed stage hands back to the OTA once pd crosses v_ground again.
        forever begin
            #(STEP_NS);
            case (state)
                LINEAR:
                    step_linear();

                RAILED_HIGH: begin
                    step_railed(out_high);
                    if (pd >= v_ground) begin
                        pd    = v_ground;
                        state = LINEAR;
                    end
                end

                RAILED_LOW: begin
                    step_railed(out_low);
                    if (pd <= v_ground) begin
                        pd    = v_ground;
                        state = LINEAR;
                    end
                end
            endcase
        end
    end

endmodule
