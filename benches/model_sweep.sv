// -----------------------------------------------------------------------------
// model_sweep.sv   Channel model calibration over a sweep of ambients
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_sweep;

    // clock and reset as in the channel bench
    localparam real PERIOD_NS     = 80_000.0;
    localparam real HIGH_NS       = 2_000.0;
    localparam real FIRST_RISE_NS = 8_000.0;
    localparam real RELEASE_NS    = 12_000.0;
    localparam real V_REF         = 0.35;

    // done is due at the 8th falling edge after release, and the output is
    // read 8 tau after done, well past the 5 tau of the timing budget
    localparam int  DONE_BOUND    = 12;
    localparam real SETTLE_TAU    = 8.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [5:0] code;
    logic       done;
    logic       clkc;
    logic       cmp;
    real        i_amb = 0.0;
    real        v_ref = V_REF;
    real        v_out;
    real        v_pd;
    bit         watching;
    realtime    done_at;

    hoap_sar sar (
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
    // Clock and monitors
    // =========================================================================

    initial begin
        #(FIRST_RISE_NS);
        forever begin
            clk = 1'b1;
            #(HIGH_NS) clk = 1'b0;
            #(PERIOD_NS - HIGH_NS);
        end
    end

    always @(posedge done) done_at = $realtime;

    // Icarus returns 1 from $isunknown on any concatenation, so the parity
    // reduction is used instead. It is x whenever one bit is x or z.
    always @(code or done or clkc)
        if (watching && (^{code, done, clkc}) === 1'bx)
            $fatal(1, "model_sweep: unknown logic output at ambient %e: code %b done %b clkc %b",
                   i_amb, code, done, clkc);

    // =========================================================================
    // Sweep
    // =========================================================================

    initial begin
        real     from;
        real     to;
        real     step;
        real     settle_ns;
        int      points;
        int      first;
        int      count;
        realtime release_at;

        // Ambient grid
        if (!$value$plusargs("from=%f", from) || !$value$plusargs("to=%f", to)
                || !$value$plusargs("step=%f", step))
            $fatal(1, "model_sweep: run with +from=A +to=A +step=A [+first=N +count=N]");
        if (!(step > 0.0) || to < from)
            $fatal(1, "model_sweep: the sweep from %e to %e in steps of %e is empty", from, to, step);
        points = $rtoi((to - from) / step + 0.5) + 1;
        if (!$value$plusargs("first=%d", first)) first = 0;
        if (!$value$plusargs("count=%d", count)) count = points - first;
        if (first < 0 || count < 1 || first + count > points)
            $fatal(1, "model_sweep: points %0d to %0d lie outside the %0d of the sweep",
                   first, first + count - 1, points);

        settle_ns = SETTLE_TAU * hoap_model_params::value("r_f")
                  * hoap_model_params::value("c_f") * 1e9;

        // rst_n starts unknown, so that its first fall resets the logic
        #1 rst_n = 1'b0;
        #1 watching = 1'b1;

        for (int index = first; index < first + count; index++) begin

            // Reset, ambient and release
            rst_n = 1'b0;
            i_amb = from + index * step;
            @(posedge clk);
            #(RELEASE_NS - FIRST_RISE_NS) rst_n = 1'b1;
            release_at = $realtime;

            // Search
            for (int falls = 0; falls < DONE_BOUND && done !== 1'b1; falls++) begin
                @(negedge clk);
                #1;
            end
            if (done !== 1'b1)
                $fatal(1, "model_sweep: done did not rise within %0d clock periods at ambient %e",
                       DONE_BOUND, i_amb);

            // Settled output
            #(done_at + settle_ns - $realtime);
            if (cmp === 1'bx || v_out - v_out != 0.0 || v_pd - v_pd != 0.0)
                $fatal(1, "model_sweep: unknown output at ambient %e: cmp %b v_out %f v_pd %f",
                       i_amb, cmp, v_out, v_pd);

            $display("ambient %e code %0d done_us %.1f out %.6f",
                     i_amb, code, (done_at - release_at + RELEASE_NS) / 1000.0, v_out);
        end

        $finish(0);
    end

endmodule
