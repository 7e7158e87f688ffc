// -----------------------------------------------------------------------------
// hoap_comparator_model.sv   Clocked comparator of the channel model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module hoap_comparator_model (
    input  logic clkc,
    input  real  out,
    input  real  v_ref,
    output logic cmp
);

    real v_offset;

    initial v_offset = hoap_model_params::value("v_offset");

    // v_offset is the trip point of out - v_ref in the channel, kickback into
    // vref included. The latch powers up undecided, so cmp stays unknown until
    // the first edge.
    always @(posedge clkc) cmp <= out > v_ref + v_offset;

endmodule
