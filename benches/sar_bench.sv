// -----------------------------------------------------------------------------
// sar_bench.sv   Self-checking bench of hoap_sar on the channel model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_bench;

    localparam int  PERIOD_NS   = 75_000;
    localparam int  HIGH_NS     = 2_000;
    localparam int  PHASE_NS    = 500;
    localparam int  PULSES      = 6;
    localparam int  SINGLE_POST = 2;
    localparam int  DUAL_POST   = 8;
    localparam int  MAX_EDGES   = 40;
    localparam int  FLIP_NS     = 30_000;
    localparam real V_REF       = 0.35;

    // Ambients stay a tenth of a step from a code edge, because a trial that
    // follows a railed output, of either phase, settles only to about 2 mV
    // (4 nA) in the 73 us before clkc rises.
    localparam real EDGE_SHARE = 0.1;

    // An m-sequence of length 31, so that one phase often finishes its search
    // while the other still has trials and its slots then run without clkc.
    localparam logic [30:0] SCATTER = 31'b1000010010110011111000110111010;

    typedef enum {UNKNOWN, INTERLEAVED, BLOCKED, SCATTERED} schedule_t;

    // rst_n starts unknown, as at power-up, so that its first fall resets
    // the flops and nothing else does.
    logic       clk   = 1'b0;
    logic       rst_n;
    logic       cmp;
    logic       dual  = 1'bx;
    logic       phase = 1'bx;
    logic [5:0] code;
    logic       done;
    logic       clkc;
    real        i_amb = 0.0;
    real        v_ref = V_REF;
    real        v_out;
    real        v_pd;

    // schedule and currents of the run
    schedule_t  schedule = UNKNOWN;
    int         offset;
    real        current [2];
    string      label;

    // expectations of the slot under way
    logic       slot_phase;
    bit         pending;
    int         slot_pulses;
    int         pulses [2];

    real        ambients [$];
    int         falls;
    int         failures;
    int         runs;
    int         planned_runs;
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
    // Clock, phase schedule and photocurrent
    // =========================================================================

    always begin
        #(PERIOD_NS - HIGH_NS) clk = 1'b1;
        #(HIGH_NS)             clk = 1'b0;
    end

    // Slot n begins at the nth falling edge after release. Before the release
    // falls is 0, so the first slot's phase is set up ahead of it.
    function automatic logic schedule_phase(input int fall);
        int position;
        position = fall - 1 + offset;
        case (schedule)
            INTERLEAVED: schedule_phase = position[0];
            BLOCKED:     schedule_phase = (position / 6) % 2 != 0;
            SCATTERED:   schedule_phase = SCATTER[position % 31];
            default:     schedule_phase = 1'bx;
        endcase
    endfunction

    // phase moves while clk is high, the photocurrent at the falling edge
    always @(posedge clk) begin
        #(PHASE_NS);
        phase = schedule_phase(falls + 1);
    end

    always @(negedge clk)
        i_amb = (phase === 1'b1) ? current[1] : current[0];

    // =========================================================================
    // Monitors
    // =========================================================================

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s at %0t: %s", label, $time, message);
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
        slot_pulses++;
        if (slot_phase === 1'b0 || slot_phase === 1'b1) pulses[slot_phase]++;
        if (clk !== 1'b1)
            fail("clkc rose while clk was low");
        if (!rst_n || !pending)
            fail($sformatf("clkc pulse %0d edges after reset in a phase %b slot with no trial pending",
                           falls, slot_phase));
        else if (!half_step_is(1'b0))
            fail("half-step unit on during the search");
    end

    // A reset may cut a pulse short.
    always @(negedge clkc) begin
        if (clk !== 1'b0 && rst_n === 1'b1)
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

    // the code of a search after some of its decisions
    function automatic logic [5:0] trial_code(input logic [5:0] final_code, input int decided);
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

    // With flip set, dual is turned over one slot after done and the run goes
    // on in its own mode. With abort_edge set, reset falls abort_ns after that
    // edge and the run ends there.
    task automatic run_search(input bit mode, input real current_a, input real current_b,
                              input schedule_t kind, input int kind_offset,
                              input int abort_edge = 0, input int abort_ns = 0,
                              input bit flip = 1'b0);
        int         release_ns;
        int         post_edges;
        int         last_edge;
        int         done_edge;
        int         decided [2];
        bit         started;
        bit         done_expected;
        logic [5:0] final_code [2];
        logic [5:0] code_expected;

        // Reset and release
        rst_n = 1'b0;
        dual  = mode;
        #1;
        runs++;
        watching      = 1'b1;
        schedule      = kind;
        offset        = kind_offset;
        current[0]    = current_a;
        current[1]    = mode ? current_b : current_a;
        i_amb         = current_a;
        if (mode)
            label = $sformatf("run %0d dual, A %e, B %e, %s %0d", runs, current[0], current[1],
                              kind.name(), kind_offset);
        else
            label = $sformatf("run %0d one phase, ambient %e, %s %0d", runs, current[0],
                              kind.name(), kind_offset);
        final_code[0] = search_code(current[0]);
        final_code[1] = search_code(current[1]);
        post_edges    = (mode || flip) ? DUAL_POST : SINGLE_POST;
        falls         = 0;
        decided       = '{0, 0};
        started       = 1'b0;
        done_expected = 1'b0;
        done_edge     = 0;
        pending       = 1'b0;
        slot_phase    = 1'b0;
        slot_pulses   = 0;
        pulses        = '{0, 0};
        @(negedge clk);
        if (code !== '0 || done !== 1'b0 || clkc !== 1'b0)
            fail("outputs not cleared by reset");

        // The release point walks over the whole clock period, high phase included.
        release_ns = 500 + ((runs * 13) % 74) * 1000;
        #(release_ns) rst_n = 1'b1;

        // Edge by edge
        last_edge = MAX_EDGES;
        for (int fall = 1; fall <= last_edge; fall++) begin
            @(negedge clk);
            #1;
            if (falls != fall)
                fail($sformatf("edge count %0d, expected %0d", falls, fall));

            // slot that ended
            if (slot_pulses != int'(pending))
                fail($sformatf("%0d clkc pulses in the phase %b slot ending at edge %0d, expected %0d",
                               slot_pulses, slot_phase, fall, int'(pending)));
            if (pending) decided[slot_phase]++;

            // slot that begins
            slot_phase    = mode ? phase : 1'b0;
            started       = started || mode || fall >= 2;
            done_expected = started && decided[0] == PULSES && (!mode || decided[1] == PULSES);
            pending       = started && decided[slot_phase] < PULSES;
            code_expected = started ? trial_code(final_code[slot_phase], decided[slot_phase]) : '0;
            slot_pulses   = 0;

            if (done !== done_expected)
                fail($sformatf("done %b after edge %0d", done, fall));
            if (code !== code_expected)
                fail($sformatf("code %b after edge %0d in phase %b, expected %b",
                               code, fall, slot_phase, code_expected));
            if (!half_step_is(done_expected))
                fail($sformatf("half-step unit %s after edge %0d in phase %b",
                               done_expected ? "off" : "on", fall, slot_phase));

            if (done_expected && done_edge == 0) begin
                done_edge = fall;
                last_edge = fall + post_edges;
            end

            if (fall == abort_edge) begin
                #(abort_ns) rst_n = 1'b0;
                #1;
                if (code !== '0 || done !== 1'b0 || clkc !== 1'b0)
                    fail($sformatf("outputs not cleared by a reset after edge %0d", fall));
                return;
            end

            if (flip && done_edge > 0 && fall == done_edge + 1)
                #(FLIP_NS) dual = !dual;
        end

        // Result
        if (done_edge == 0)
            fail($sformatf("the schedule completed no search in %0d edges", MAX_EDGES));
        if (done_edge != (mode ? 13 : 8) && !(mode && kind == SCATTERED))
            fail($sformatf("done expected after edge %0d of a schedule without idle slots", done_edge));
        if (pulses[0] != PULSES || pulses[1] != (mode ? PULSES : 0))
            fail($sformatf("%0d and %0d clkc pulses in phases A and B, expected %0d and %0d",
                           pulses[0], pulses[1], PULSES, mode ? PULSES : 0));
        if (code !== final_code[slot_phase])
            fail($sformatf("final code %0d in phase %b, expected %0d",
                           code, slot_phase, final_code[slot_phase]));
    endtask

    // =========================================================================
    // All runs
    // =========================================================================

    initial begin
        int         count;
        int         partner;
        int         position;
        int         select;
        real        top;
        schedule_t  kinds [3];
        int         lengths [3];

        kinds   = '{INTERLEAVED, BLOCKED, SCATTERED};
        lengths = '{2, 12, 31};
        choose_ambients();
        count = ambients.size();
        top   = ambients[count - 1];

        // one-phase, pair, railed, aborted and repeated, and mode-change runs
        planned_runs = 3 * count + (4 * (count / 8 + 1) + 4) + 2 * 28 + 12;
        watchdog_ns  = real'(planned_runs) * (MAX_EDGES + 3) * PERIOD_NS + 20_000.0;

        #(10_000);

        // One phase, with phase unknown or running a schedule it must ignore
        foreach (ambients[index])
            run_search(1'b0, ambients[index], 0.0, schedule_t'(index % 4), index % 31);

        // Two phases, each ambient once in A and once in B in both passes
        for (int pass = 0; pass < 2; pass++) begin
            for (int index = 0; index < count; index++) begin
                partner = pass == 0 ? (55 * index + 17) % count : (91 * index + 60) % count;
                select  = (index + pass) % 3;
                run_search(1'b1, ambients[index], ambients[partner], kinds[select],
                           (index / 3) % lengths[select]);
            end
        end

        // one phase railed while the other searches close to an edge
        run_search(1'b1, 0.0, top, INTERLEAVED, 0);
        run_search(1'b1, top, 0.0, INTERLEAVED, 1);
        run_search(1'b1, 0.0, 0.0, BLOCKED, 3);
        run_search(1'b1, top, top, BLOCKED, 9);
        for (int index = 0; index < count; index += 8) begin
            select = (index / 8) % 3;
            run_search(1'b1, 0.0, ambients[index], kinds[select], index % lengths[select]);
            run_search(1'b1, ambients[index], 0.0, kinds[select], (index + 1) % lengths[select]);
            run_search(1'b1, top, ambients[index], kinds[select], (index + 5) % lengths[select]);
            run_search(1'b1, ambients[index], top, kinds[select], (index + 7) % lengths[select]);
        end

        // Reset in the middle of a dual search, once in the low phase and once
        // while clkc is high, then a whole search
        for (int edge_count = 1; edge_count <= 14; edge_count++) begin
            for (int cut = 0; cut < 2; cut++) begin
                position = (41 * edge_count + 7 * cut) % count;
                select   = (edge_count + cut) % 3;
                run_search(1'b1, ambients[position], ambients[count - 1 - position],
                           kinds[select], edge_count % lengths[select],
                           edge_count, cut ? PERIOD_NS - HIGH_NS + 800 : 20_000);
                run_search(1'b1, ambients[count - 1 - position], ambients[position],
                           kinds[select], (edge_count + 1) % lengths[select]);
            end
        end

        // dual turned over after done takes effect at the next reset only
        for (int round = 0; round < 4; round++) begin
            position = (67 * round + 29) % count;
            select   = round % 3;
            run_search(1'b1, ambients[position], ambients[(position + 50) % count],
                       kinds[select], round % lengths[select], 0, 0, 1'b1);
            run_search(1'b0, ambients[(position + 90) % count], 0.0,
                       kinds[(select + 1) % 3], round, 0, 0, 1'b1);
            run_search(1'b1, ambients[(position + 130) % count], ambients[position],
                       kinds[(select + 2) % 3], (round + 3) % lengths[(select + 2) % 3]);
        end

        $display("runs = %0d", runs);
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
