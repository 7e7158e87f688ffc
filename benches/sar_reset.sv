// -----------------------------------------------------------------------------
// sar_reset.sv   Reset test of hoap_sar: no unknown output
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_reset;

    localparam int PERIOD_NS = 75_000;
    localparam int HIGH_NS   = 2_000;
    localparam int PHASE_NS  = 500;
    localparam int RUNS      = 32;

    logic       clk   = 1'b0;
    logic       rst_n = 1'bx;
    logic       cmp   = 1'bx;
    logic       dual  = 1'bx;
    logic       phase = 1'bx;
    logic [5:0] code;
    logic       done;
    logic       clkc;

    int unknown_outputs;
    int checks;
    int slots;
    bit in_reset;
    bit mode;
    bit blocked;

    hoap_sar dut (
        .clk   (clk),
        .rst_n (rst_n),
        .cmp   (cmp),
        .dual  (dual),
        .phase (phase),
        .code  (code),
        .done  (done),
        .clkc  (clkc)
    );

    // =========================================================================
    // Clock, phase and comparator
    // =========================================================================

    always begin
        #(PERIOD_NS - HIGH_NS) clk = 1'b1;
        #(HIGH_NS)             clk = 1'b0;
    end

    // mode is the level of dual at the last release, so phase stays known
    // after a change of dual until the next reset.
    function automatic logic next_phase();
        slots++;
        next_phase = blocked ? (slots / 6) % 2 != 0 : slots % 2 != 0;
    endfunction

    // unknown under reset and in one-phase mode, moving while clk is high
    always @(posedge clk) begin
        #(PHASE_NS);
        phase = (in_reset || !mode) ? 1'bx : next_phase();
    end

    // unknown while reset is asserted, a fixed pattern of decisions after
    int unsigned pattern = 32'h5a3c_96e1;

    always @(posedge clkc) begin
        if (!in_reset) begin
            cmp     <= pattern[0];
            pattern  = {pattern[0], pattern[31:1]};
        end
    end

    // =========================================================================
    // Checks
    // =========================================================================

    // A parity reduction is x whenever one bit is x or z.
    task automatic check(input string where);
        checks++;
        if ((^{code, done, clkc}) === 1'bx) begin
            unknown_outputs++;
            $display("UNKNOWN %s at %0t: code %b done %b clkc %b", where, $time, code, done, clkc);
        end
    endtask

    always @(code or done or clkc)
        if (rst_n === 1'b0 || rst_n === 1'b1) check("output change");

    always @(posedge clk or negedge clk)
        if (rst_n === 1'b0 || rst_n === 1'b1) #1 check("clock edge");

    // =========================================================================
    // Reset and release
    // =========================================================================

    // dual takes its level a while into the reset, phase is unknown throughout
    task automatic assert_reset(input bit next_mode, input int hold_ns);
        in_reset = 1'b1;
        cmp      = 1'bx;
        phase    = 1'bx;
        rst_n    = 1'b0;
        #(1) check("reset asserted");
        #(hold_ns / 2) dual = next_mode;
        #(1) check("dual set under reset");
        #(hold_ns / 2) check("reset held");
    endtask

    // In two-phase mode phase is driven from the release on, so that the
    // first falling edge takes a known phase.
    task automatic release_reset(input bit schedule_blocked);
        mode     = dual;
        blocked  = schedule_blocked;
        slots    = 0;
        in_reset = 1'b0;
        rst_n    = 1'b1;
        if (mode) phase = next_phase();
        #(1) check("reset released");
    endtask

    // the last release in a mode runs the whole search to done
    task automatic run_to_done(input bit next_mode, input int edges);
        assert_reset(next_mode, 2 * PERIOD_NS);
        release_reset(1'b0);
        #(edges * PERIOD_NS);
        if (done !== 1'b1)
            $fatal(1, "done never rose after the last release with dual %b, so the search did not run",
                   next_mode);
    endtask

    // =========================================================================
    // Power-up, then resets at every point of both searches
    // =========================================================================

    initial begin
        int hold_ns;
        int flip_ns;

        // power-on reset from an unknown level, with cmp, dual and phase unknown
        in_reset = 1'b1;
        #(100) rst_n = 1'b0;
        #(1) check("reset asserted at power-up");
        #(PERIOD_NS + 5_000) check("reset held with dual unknown");
        dual = 1'b1;
        #(2 * PERIOD_NS + 12_000) check("reset held over clock edges");

        for (int run = 0; run < RUNS; run++) begin
            // release at a point that walks over the clock period
            #(1_000 + (run % 8) * 9_700) release_reset(run[0]);

            // Reassert after a growing part of the search. Once done has risen,
            // dual is turned over, which must change nothing until the reset.
            hold_ns = (run % 16) * PERIOD_NS + run * 5_300;
            flip_ns = (mode ? 14 : 9) * PERIOD_NS;
            if (hold_ns > flip_ns + PERIOD_NS) begin
                #(flip_ns);
                if (done !== 1'b1)
                    $fatal(1, "done not yet high when dual was to change in run %0d", run);
                dual = !dual;
                #(1) check("dual changed after done");
                #(hold_ns - flip_ns);
            end else begin
                #(hold_ns);
            end

            // one run in three in one-phase mode
            assert_reset(run % 3 != 1, 2 * PERIOD_NS);
        end

        run_to_done(1'b0, 10);
        run_to_done(1'b1, 15);

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
