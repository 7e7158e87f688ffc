// -----------------------------------------------------------------------------
// model_sweep.sv   Channel model calibration over a sweep of ambients
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_sweep;

    // clock and reset as in the channel bench
    localparam real PERIOD_NS     = 75_000.0;
    localparam real HIGH_NS       = 2_000.0;
    localparam real FIRST_RISE_NS = 8_000.0;
    localparam real RELEASE_NS    = 12_000.0;
    localparam real V_REF         = 0.35;

    // done is due at the 8th falling edge after release, and the output is
    // read 8 tau after done, well past the 5 tau of the timing budget
    localparam int  DONE_BOUND    = 12;
    localparam real SETTLE_TAU    = 8.0;

    // Two phases: done is due at the falling edge that begins slot 13. Each
    // phase is read 0.5 us before clk rises at the end of its second slot
    // from done on, so that the slot ahead of the reading already holds a
    // trimmed output.
    localparam int  BITS          = 6;
    localparam int  DUAL_BOUND    = 20;
    localparam int  READ_SLOT     = 2;
    localparam real PHASE_SET_NS  = 500.0;
    localparam real READ_NS       = 72_500.0;

    // pairs (A, TOTAL - A) unless +total gives another sum
    localparam real TOTAL         = 3.5e-6;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       dual = 1'b0;
    logic       phase = 1'b0;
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
        .dual  (dual),
        .phase (phase),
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

    task automatic check_known(input real ambient);
        if (cmp === 1'bx || v_out - v_out != 0.0 || v_pd - v_pd != 0.0)
            $fatal(1, "model_sweep: unknown output at ambient %e: cmp %b v_out %f v_pd %f",
                   ambient, cmp, v_out, v_pd);
    endtask

    // =========================================================================
    // One phase
    // =========================================================================

    task automatic calibrate(input real ambient);
        realtime release_at;

        // Reset, ambient and release
        rst_n = 1'b0;
        i_amb = ambient;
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
                   DONE_BOUND, ambient);

        // Settled output
        #(done_at + settle_ns() - $realtime);
        check_known(ambient);

        $display("ambient %e code %0d done_us %.1f out %.6f",
                 ambient, code, (done_at - release_at + RELEASE_NS) / 1000.0, v_out);
    endtask

    function automatic real settle_ns();
        return SETTLE_TAU * hoap_model_params::value("r_f")
             * hoap_model_params::value("c_f") * 1e9;
    endfunction

    // =========================================================================
    // Two phases
    // =========================================================================

    // slot 1 and the first block are phase A
    function automatic logic phase_of(int slot, int blocks);
        return ((slot - 1) / blocks) % 2;
    endfunction

    task automatic calibrate_pair(input real ambient_a, input real ambient_b, input int blocks);
        realtime    release_at;
        real        ambient [2];
        real        out [2];
        logic [5:0] found [2];
        int         seen [2];
        int         done_slot;

        ambient   = '{ambient_a, ambient_b};
        seen      = '{0, 0};
        done_slot = 0;

        // Reset, phase A and release
        rst_n = 1'b0;
        phase = 1'b0;
        i_amb = ambient_a;
        @(posedge clk);
        #(RELEASE_NS - FIRST_RISE_NS) rst_n = 1'b1;
        release_at = $realtime;

        for (int slot = 1; seen[0] < READ_SLOT || seen[1] < READ_SLOT; slot++) begin

            // The timing engine sets the phase while clk is high, and the
            // LED switches at the falling edge that begins the slot.
            @(posedge clk);
            #(PHASE_SET_NS) phase = phase_of(slot, blocks);
            @(negedge clk);
            i_amb = ambient[phase];
            #1;

            if (done === 1'b1 && done_slot == 0) done_slot = slot;
            if (done_slot == 0 && slot >= DUAL_BOUND)
                $fatal(1, "model_sweep: done did not rise within %0d slots at ambients %e, %e",
                       DUAL_BOUND, ambient_a, ambient_b);

            // End of slot
            #(READ_NS - 1.0);
            if (done_slot == 0) continue;
            if (seen[phase] == 0) found[phase] = code;
            if (code !== found[phase])
                $fatal(1, "model_sweep: phase %s left code %0d for %0d after done at %e, %e",
                       phase ? "B" : "A", found[phase], code, ambient_a, ambient_b);
            seen[phase]++;
            if (seen[phase] == READ_SLOT) begin
                check_known(ambient[phase]);
                out[phase] = v_out;
            end
        end

        $display("ambient_a %e ambient_b %e code_a %0d code_b %0d done_us %.1f out_a %.6f out_b %.6f",
                 ambient_a, ambient_b, found[0], found[1],
                 (done_at - release_at + RELEASE_NS) / 1000.0, out[0], out[1]);

        // The reset of the next pair starts at a falling edge, as in one phase.
        @(negedge clk);
    endtask

    // =========================================================================
    // Sweep
    // =========================================================================

    initial begin
        real   from;
        real   to;
        real   step;
        real   total;
        real   ambient;
        int    points;
        int    first;
        int    count;
        int    blocks;
        string schedule;

        // Ambient grid
        if (!$value$plusargs("from=%f", from) || !$value$plusargs("to=%f", to)
                || !$value$plusargs("step=%f", step))
            $fatal(1, "model_sweep: run with +from=A +to=A +step=A [+first=N +count=N] %s",
                   "[+dual=interleaved|blocked +total=A]");
        if (!(step > 0.0) || to < from)
            $fatal(1, "model_sweep: the sweep from %e to %e in steps of %e is empty", from, to, step);
        points = $rtoi((to - from) / step + 0.5) + 1;
        if (!$value$plusargs("first=%d", first)) first = 0;
        if (!$value$plusargs("count=%d", count)) count = points - first;
        if (first < 0 || count < 1 || first + count > points)
            $fatal(1, "model_sweep: points %0d to %0d lie outside the %0d of the sweep",
                   first, first + count - 1, points);

        // Mode
        if ($test$plusargs("dual")) begin
            dual = 1'b1;
            if (!$value$plusargs("dual=%s", schedule)) schedule = "";
            if (schedule == "interleaved") blocks = 1;
            else if (schedule == "blocked") blocks = BITS;
            else $fatal(1, "model_sweep: +dual=%s names no schedule, give interleaved or blocked",
                        schedule);
        end
        if (!$value$plusargs("total=%f", total)) total = TOTAL;

        // rst_n starts unknown, so that its first fall resets the logic
        #1 rst_n = 1'b0;
        #1 watching = 1'b1;

        for (int index = first; index < first + count; index++) begin
            ambient = from + index * step;
            if (!dual) begin
                calibrate(ambient);
                continue;
            end

            // B is rounded to 1 fA, so that the last pair's B is zero and not
            // a rounding residue below it.
            calibrate_pair(ambient, $floor((total - ambient) * 1e15 + 0.5) * 1e-15, blocks);
        end

        $finish(0);
    end

endmodule
