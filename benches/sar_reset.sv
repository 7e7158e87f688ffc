// -----------------------------------------------------------------------------
// sar_reset.sv   Reset test of hoap_sar: no unknown output
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_reset;

    localparam int PERIOD_NS = 80_000;
    localparam int HIGH_NS   = 2_000;
    localparam int RUNS      = 8;

    logic       clk   = 1'b0;
    logic       rst_n = 1'bx;
    logic       cmp   = 1'bx;
    logic [5:0] code;
    logic       done;
    logic       clkc;

    int unknown_outputs;
    int checks;
    bit in_reset;

    hoap_sar dut (
        .clk   (clk),
        .rst_n (rst_n),
        .cmp   (cmp),
        .code  (code),
        .done  (done),
        .clkc  (clkc)
    );

    // =========================================================================
    // Clock and comparator
    // =========================================================================

    always begin
        #(PERIOD_NS - HIGH_NS) clk = 1'b1;
        #(HIGH_NS)             clk = 1'b0;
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
    // Power-up, then resets at every phase of the search
    // =========================================================================

    initial begin
        // power-on reset from an unknown level, comparator unknown
        in_reset = 1'b1;
        #(100) rst_n = 1'b0;
        #(1) check("reset asserted at power-up");
        #(3 * PERIOD_NS + 17_000) check("reset held over clock edges");

        for (int run = 0; run < RUNS; run++) begin
            // release at a phase that walks over the clock period
            in_reset = 1'b0;
            #(1_000 + run * 9_700) rst_n = 1'b1;
            #(1) check("reset released");

            // reassert after a growing part of the search, cmp unknown again
            #((run + 1) * PERIOD_NS + run * 5_300);
            in_reset = 1'b1;
            cmp      = 1'bx;
            rst_n    = 1'b0;
            #(1) check("reset asserted");
            #(2 * PERIOD_NS) check("reset held");
        end

        // last release runs the whole search to done
        in_reset = 1'b0;
        rst_n = 1'b1;
        #(12 * PERIOD_NS);
        if (done !== 1'b1)
            $fatal(1, "done never rose after the last release, so the search did not run");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
