// -----------------------------------------------------------------------------
// hoap_sar.sv   Successive-approximation search for the ambient DAC
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module hoap_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       done,
    output logic       clkc
);

    typedef enum logic [1:0] {
        ARMED,
        SETTLE,
        SEARCH,
        FINISHED
    } phase_t;

    phase_t     phase;
    logic [5:0] trial;
    logic       clock_enable;

    // Search sequence
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= ARMED;
            trial        <= '0;
            code         <= '0;
            done         <= 1'b0;
            clock_enable <= 1'b0;
        end else begin
            case (phase)
                ARMED: phase <= SETTLE;

                SETTLE: begin
                    phase        <= SEARCH;
                    trial        <= 6'b100000;
                    code         <= 6'b100000;
                    clock_enable <= 1'b1;
                end

                SEARCH: begin
                    code  <= (cmp ? code : code & ~trial) | (trial >> 1);
                    trial <= trial >> 1;
                    if (trial[0]) begin
                        phase        <= FINISHED;
                        done         <= 1'b1;
                        clock_enable <= 1'b0;
                    end
                end

                default: ;
            endcase
        end
    end

    // Comparator clock gate
    // The enable flop is clocked on the falling edge, so the enable moves only
    // while clk is low and a plain AND gate passes whole pulses. The flow must
    // keep the clock skew between the flop and the gate below its clk-to-q.
    assign clkc = clk & clock_enable;

endmodule
