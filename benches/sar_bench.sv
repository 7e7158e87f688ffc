// -----------------------------------------------------------------------------
// sar_bench.sv   Self-checking bench of hoap_sar on the channel model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_bench;

    localparam int  PERIOD_NS  = 80_000;
    localparam int  HIGH_NS    = 2_000;
    localparam int  DONE_EDGE  = 8;
    localparam int  LAST_EDGE  = 10;
    localparam int  PULSES     = 6;
    localparam real V_REF      = 0.35;

    // Ambients stay a tenth of a step from a code edge, because the MSB trial
    // that follows a railed output settles only to about 1 mV (2 nA) in 78 us.
    localparam real EDGE_SHARE = 0.1;

    // rst_n starts unknown, as at power-up, so that its first fall resets
    // the flops and nothing else does.
    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp;
    logic [5:0] code;
    logic       done;
    logic       clkc;
    real        i_amb = 0.0;
    real        v_ref = V_REF;
    real        v_out;
    real        v_pd;

    real        ambient;
    real        ambients [$];
    int         falls;
    int         pulses;
    int         failures;
    bit         watching;
    time        last_fall;
    real        watchdog_ns;

    real        i_code [64];
    real        i_dark;
    real        i_half;
    real        threshold;

    hoap_sar dut (
        .clk   (clk),
        .rst_n (rst_n),
        .cmp   (cmp),
        .code  (code),
        .done  (done),
        .clkc  (clkc)
    );

    hoap_afe_model model (
        .i_amb (i_amb),
        .v_ref (v_ref),
        .v_out (v_out),
        .code  (code),
        .done  (done),
        .clkc  (clkc),
        .cmp   (cmp),
        .v_pd  (v_pd)
    );

    // =========================================================================
    // Clock
    // =========================================================================

    always begin
        #(PERIOD_NS - HIGH_NS) clk = 1'b1;
        #(HIGH_NS)             clk = 1'b0;
    end

    // =========================================================================
    // Monitors
    // =========================================================================

    task automatic fail(input string message);
        failures++;
        $display("FAIL ambient %e at %0t: %s", ambient, $time, message);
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

    // The model's DAC current shows whether the half-step unit is on.
    always @(posedge clkc) begin
        pulses++;
        if (clk !== 1'b1)
            fail("clkc rose while clk was low");
        if (!rst_n || done || falls < 2 || falls >= DONE_EDGE)
            fail($sformatf("clkc pulse %0d edges after reset, done %b", falls, done));
        else if (!half_step_is(1'b0))
            fail("half-step unit on during the search");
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
    // Expected results from the model's own parameters
    // =========================================================================

    function automatic bit half_step_is(input bit on);
        real expected = i_code[code] + (on ? i_half : 0.0);
        return (^code) !== 1'bx && model.i_dac - expected < 0.25 * i_half
                                && expected - model.i_dac < 0.25 * i_half;
    endfunction

    // The comparator is high while the ambient and dark current exceed the
    // trial code's current by more than its threshold, and the search keeps
    // each bit on a high decision.
    function automatic logic [5:0] search_code(input real ambient_current);
        logic [5:0] found = '0;
        logic [5:0] trial;
        for (int position = 5; position >= 0; position--) begin
            trial = found | 6'(1 << position);
            if (ambient_current + i_dark - i_code[trial] > threshold) found = trial;
        end
        return found;
    endfunction

    function automatic logic [5:0] expected_code(input logic [5:0] final_code, input int fall);
        int decided;
        if (fall < 2) return '0;
        decided = fall - 2;
        if (decided >= 6) return final_code;
        return (final_code & ~6'((1 << (6 - decided)) - 1)) | 6'(1 << (5 - decided));
    endfunction

    // Both sides of the ambient at which each code starts, the middle of each
    // code, no ambient, and one beyond the full scale.
    task automatic choose_ambients();
        real edge_current;
        real step;

        for (int level = 0; level < 64; level++)
            i_code[level] = hoap_model_params::code_current(level);
        i_dark    = hoap_model_params::value("i_dark");
        i_half    = hoap_model_params::value("i_half");
        threshold = (V_REF + hoap_model_params::value("v_offset")
                     - hoap_model_params::value("v_ground")) / hoap_model_params::value("r_f");

        ambients.push_back(0.0);
        for (int level = 1; level < 64; level++) begin
            edge_current = i_code[level] + threshold - i_dark;
            step         = i_code[level] - i_code[level - 1];
            ambients.push_back(edge_current - EDGE_SHARE * step);
            ambients.push_back(edge_current + EDGE_SHARE * step);
            ambients.push_back(edge_current - 0.5 * step);
        end

        // above the last edge
        edge_current = i_code[63] + threshold - i_dark;
        step         = i_code[63] - i_code[62];
        ambients.push_back(edge_current + 0.5 * step);
        ambients.push_back(edge_current + 5.0 * step);
    endtask

    // =========================================================================
    // One search
    // =========================================================================

    task automatic run_search(input int run, input real ambient_current);
        int         release_ns;
        logic [5:0] final_code;

        // Reset and release
        rst_n = 1'b0;
        #1;
        watching   = 1'b1;
        ambient    = ambient_current;
        i_amb      = ambient_current;
        final_code = search_code(ambient_current);
        falls      = 0;
        pulses     = 0;
        @(negedge clk);
        if (code !== '0 || done !== 1'b0 || clkc !== 1'b0)
            fail("outputs not cleared by reset");

        // The release point walks over the whole clock period, high phase included.
        release_ns = 500 + ((run * 13) % 79) * 1000;
        #(release_ns) rst_n = 1'b1;

        // Edge by edge
        for (int fall = 1; fall <= LAST_EDGE; fall++) begin
            @(negedge clk);
            #1;
            if (falls != fall)
                fail($sformatf("edge count %0d, expected %0d", falls, fall));
            if (done !== (fall >= DONE_EDGE))
                fail($sformatf("done %b after edge %0d", done, fall));
            if (code !== expected_code(final_code, fall))
                fail($sformatf("code %b after edge %0d, expected %b",
                               code, fall, expected_code(final_code, fall)));
        end

        // Result
        if (code !== final_code)
            fail($sformatf("final code %0d, expected %0d", code, final_code));
        if (pulses != PULSES)
            fail($sformatf("%0d clkc pulses, expected %0d", pulses, PULSES));
        if (!half_step_is(1'b1))
            fail("half-step unit off after the search");
    endtask

    // =========================================================================
    // All ambients
    // =========================================================================

    initial begin
        choose_ambients();
        watchdog_ns = ambients.size() * (LAST_EDGE + 4.0) * PERIOD_NS + 20_000.0;

        #(10_000);
        foreach (ambients[run])
            run_search(run, ambients[run]);

        $display("failures = %0d", failures);
        $finish(0);
    end

    // A bench that hangs has not passed, so the watchdog also ends the run
    // with a non-zero exit.
    initial begin
        wait (watchdog_ns > 0.0);
        #(watchdog_ns);
        failures++;
        $display("FAIL watchdog: the bench did not finish");
        $display("failures = %0d", failures);
        $fatal(1, "sar_bench: watchdog");
    end

endmodule
