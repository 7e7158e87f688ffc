// -----------------------------------------------------------------------------
// hoap_sar.sv   Successive-approximation search for the ambient DAC
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module hoap_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       dual,
    input  logic       phase,
    output logic [5:0] code,
    output logic       done,
    output logic       clkc
);

    typedef enum logic [1:0] {
        ARMED,
        SETTLE,
        SEARCH,
        FINISHED
    } stage_t;

    stage_t          stage;
    logic            dual_mode;
    logic            slot;
    logic [1:0][5:0] found;
    logic [1:0][5:0] trial;
    logic            clock_enable;

    logic            next_slot;
    logic [1:0][5:0] next_found;
    logic [1:0][5:0] next_trial;

    // Mode
    // dual is a static input, taken while rst_n is low and held from its
    // release, so that a change of dual needs a reset and its recalibration.
    always_latch begin
        if (!rst_n) dual_mode <= dual;
    end

    // Next state of the searches
    // Each phase has its own code register found, which holds its trial bit
    // during the search, and its own one-hot trial, zero once that search is
    // done. A falling edge applies the decision of the slot that ends to that
    // slot's phase, and the slot that begins takes its phase from the phase
    // input, or phase 0 in one-phase mode.
    always_comb begin
        next_found = found;
        next_trial = trial;
        next_slot  = dual_mode & phase;

        case (stage)
            ARMED:
                if (dual_mode) begin
                    next_found = {2{6'b100000}};
                    next_trial = {2{6'b100000}};
                end

            SETTLE: begin
                next_found[0] = 6'b100000;
                next_trial[0] = 6'b100000;
            end

            SEARCH:
                if (clock_enable) begin
                    next_found[slot] = (cmp ? found[slot] : found[slot] & ~trial[slot])
                                     | (trial[slot] >> 1);
                    next_trial[slot] = trial[slot] >> 1;
                end

            default: ;
        endcase
    end

    // Search sequence
    // One phase waits a settling period after release. Two phases start both
    // searches at the first edge, as the bias settles early in that slot. code
    // shows the register of the slot's phase, and clkc runs in the slot only
    // while that phase has a trial pending.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage        <= ARMED;
            slot         <= 1'b0;
            found        <= '0;
            trial        <= '0;
            code         <= '0;
            done         <= 1'b0;
            clock_enable <= 1'b0;
        end else begin
            case (stage)
                ARMED:
                    if (dual_mode) stage <= SEARCH;
                    else           stage <= SETTLE;

                SETTLE:
                    stage <= SEARCH;

                SEARCH:
                    if (next_trial == '0) begin
                        stage <= FINISHED;
                        done  <= 1'b1;
                    end

                default: ;
            endcase

            found        <= next_found;
            trial        <= next_trial;
            slot         <= next_slot;
            code         <= next_found[next_slot];
            clock_enable <= next_trial[next_slot] != '0;
        end
    end

    // Comparator clock gate
    // The enable flop is clocked on the falling edge, so the enable moves only
    // while clk is low and a plain AND gate passes whole pulses. The flow must
    // keep the clock skew between the flop and the gate below its clk-to-q.
    assign clkc = clk & clock_enable;

endmodule
