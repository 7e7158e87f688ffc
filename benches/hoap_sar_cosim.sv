// -----------------------------------------------------------------------------
// hoap_sar_cosim.sv   hoap_sar with a power-up reset for d_cosim
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module hoap_sar_cosim_top (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       dual,
    input  logic       phase,
    output logic [5:0] code,
    output logic       done,
    output logic       clkc
);

    logic power_up = 1'b1;
    logic reset_n;

    // Power-up reset
    // Under d_cosim, Icarus sets every input to 0 before any process waits,
    // so a reset held low from time zero has no falling edge and the flops
    // stay unknown. A 1 ns high level at start-up supplies that edge.
    initial #1 power_up = 1'b0;
    assign reset_n = rst_n | power_up;

    // Product logic
    hoap_sar sar (
        .clk   (clk),
        .rst_n (reset_n),
        .cmp   (cmp),
        .dual  (dual),
        .phase (phase),
        .code  (code),
        .done  (done),
        .clkc  (clkc)
    );

endmodule
