// -----------------------------------------------------------------------------
// sar_tb.sv   Self-checking testbench for hoap_sar
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_tb;

    localparam int PERIOD_NS = 80_000;
    localparam int HIGH_NS   = 2_000;
    localparam int DONE_EDGE = 8;
    localparam int LAST_EDGE = 10;
    localparam int PULSES    = 6;

    // rst_n starts unknown, as at power-up, so that its first fall resets
    // the flops and nothing else does.
    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp = 1'bx;
    logic [5:0] code;
    logic       done;
    logic       clkc;

    int  ambient;
    int  falls;
    int  pulses;
    int  failures;
    int  case_failures;
    int  passed;
    int  failed;
    bit  watching;
    time last_fall;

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

    // Stands in for the StrongARM latch, which decides at the rising edge of
    // clkc and holds its decision until the next one.
    always @(posedge clkc) cmp <= (ambient >= code);

    // =========================================================================
    // Monitors
    // =========================================================================

    task automatic fail(input string message);
        failures++;
        case_failures++;
        $display("FAIL ambient %0d at %0t: %s", ambient, $time, message);
    endtask

    always @(negedge clk) begin
        last_fall = $time;
        if (rst_n) falls++;
    end

    always @(code) begin
        if (watching && rst_n && $time != last_fall)
            fail($sformatf("code changed to %b away from a falling clk edge", code));
    end

    always @(done) begin
        if (watching && rst_n && $time != last_fall)
            fail("done changed away from a falling clk edge");
    end

    always @(posedge clkc) begin
        pulses++;
        if (clk !== 1'b1)
            fail("clkc rose while clk was low");
        if (!rst_n || done || falls < 2 || falls >= DONE_EDGE)
            fail($sformatf("clkc pulse %0d edges after reset, done %b", falls, done));
    end

    always @(negedge clkc) begin
        if (clk !== 1'b0)
            fail("clkc fell while clk was high");
    end

    // Icarus returns 1 from $isunknown on any concatenation, so the parity
    // reduction is used instead. It is x whenever one bit is x or z.
    always @(code or done or clkc or clk) begin
        if (watching && (^{code, done, clkc}) === 1'bx)
            fail($sformatf("unknown output: code %b done %b clkc %b", code, done, clkc));
    end

    // =========================================================================
    // One search
    // =========================================================================

    function automatic logic [5:0] expected_code(input int ambient_code, input int fall);
        int decided;
        if (fall < 2) return '0;
        decided = fall - 2;
        if (decided >= 6) return 6'(ambient_code);
        return 6'(ambient_code & ~((1 << (6 - decided)) - 1)) | 6'(1 << (5 - decided));
    endfunction

    task automatic run_search(input int ambient_code);
        int release_ns;

        // Reset and release
        rst_n = 1'b0;
        #1;
        watching = 1'b1;
        ambient = ambient_code;
        cmp = 1'bx;
        case_failures = 0;
        falls = 0;
        pulses = 0;
        @(negedge clk);
        if (code !== '0 || done !== 1'b0 || clkc !== 1'b0)
            fail("outputs not cleared by reset");

        // The release point walks over the whole clock period, high phase included.
        release_ns = 500 + ((ambient_code * 13) % 79) * 1000;
        #(release_ns) rst_n = 1'b1;

        // Edge by edge
        for (int fall = 1; fall <= LAST_EDGE; fall++) begin
            @(negedge clk);
            #1;
            if (falls != fall)
                fail($sformatf("edge count %0d, expected %0d", falls, fall));
            if (done !== (fall >= DONE_EDGE))
                fail($sformatf("done %b after edge %0d", done, fall));
            if (code !== expected_code(ambient_code, fall))
                fail($sformatf("code %b after edge %0d, expected %b",
                               code, fall, expected_code(ambient_code, fall)));
        end

        // Result
        if (code !== 6'(ambient_code))
            fail($sformatf("final code %0d", code));
        if (pulses != PULSES)
            fail($sformatf("%0d clkc pulses, expected %0d", pulses, PULSES));

        if (case_failures == 0) passed++;
        else                    failed++;
    endtask

    // =========================================================================
    // All ambient codes
    // =========================================================================

    initial begin
        #(10_000);
        for (int ambient_code = 0; ambient_code < 64; ambient_code++)
            run_search(ambient_code);

        $display("failures = %0d", failures);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

    // Watchdog
    initial begin
        #(64.0 * (LAST_EDGE + 6) * PERIOD_NS);
        $display("FAIL watchdog: the bench did not finish");
        failures++;
        $display("failures = %0d", failures);
        $display("%0d passed, %0d failed", passed, 64 - passed);
        $finish(0);
    end

endmodule
