// Self-checking bench of the trim search against a behavioural chain offset and comparator.
`timescale 1ns / 1ps

module trim_sar_bench (
    output int failures,
    output bit finished
);

    localparam real PERIOD     = 100.0;  // ns, 10 MHz
    localparam real FIRST_EDGE = 50.0;   // ns, rising edge 0
    localparam int  STEP_NA    = 400;    // one DAC step at the input
    localparam int  SYNC       = 2;      // registers of the EN synchroniser
    localparam int  WAIT       = 10;     // clocks from the synchronised EN to the first sampled TRIM_EN
    localparam int  COMMIT     = 8;      // edges from the MSB trial to TRIM_DONE

    logic       clock           = 1'b0;
    logic       reset_n         = 1'b0;
    logic       trim_enable     = 1'b0;
    logic       receiver_enable = 1'b1;
    logic       cmp             = 1'b0;
    logic       done;
    logic       cmp_en;
    logic [5:0] code;

    int    offset_na = 0;     // chain offset at the input, before the DAC
    int    checks    = 0;
    int    cases     = 0;
    string current   = "power-up";

    // Outputs expected while no search runs
    logic [5:0] held_code = 6'd0;
    logic       held_done = 1'b0;

    // First edge at which a search may set its MSB trial, after RST_N or EN rose
    int earliest_start = 0;

    trim_sar dut (
        .TRIM_CLK (clock),
        .RST_N    (reset_n),
        .TRIM_EN  (trim_enable),
        .CMP      (cmp),
        .EN       (receiver_enable),
        .TRIM_DONE(done),
        .CMP_EN   (cmp_en),
        .TRIM_CODE(code)
    );

    // CLOCK
    initial begin
        #(FIRST_EDGE);
        forever begin
            clock = 1'b1;
            #(PERIOD / 2) clock = 1'b0;
            #(PERIOD / 2);
        end
    end

    // CHECKS
    task automatic check(input string name, input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s (at %0.3f ns)", name, what, $realtime);
        end
    endtask

    task automatic begin_case(input string name);
        cases++;
        current = name;
    endtask

    // COMPARATOR
    // In the receiver the StrongARM is clocked by EN and CMP_EN and the inverted TRIM_CLK, so it
    // fires on a falling edge only inside a search with EN high, and its latch holds the decision
    // otherwise. CMP is 1 when OUTP > OUTN, that is while the DAC sinks less than the offset; a
    // residual of exactly zero reads as 0.
    real last_rise          = -1.0;
    real last_output_change = -1.0;

    always @(posedge clock) last_rise = $realtime;

    always @(code or done or cmp_en)
        if (reset_n === 1'b1) begin
            check(current, $realtime == last_rise, "an output moved away from a TRIM_CLK rising edge");
            last_output_change = $realtime;
        end

    always @(negedge clock) begin
        bit decision;
        if (reset_n === 1'b1)
            check(current, !$isunknown(cmp_en), "CMP_EN is unknown at a falling edge");
        if (reset_n === 1'b1 && receiver_enable === 1'b1 && cmp_en === 1'b1) begin
            if (last_output_change >= 0.0)
                check(current, $realtime - last_output_change >= PERIOD / 2 - 0.001,
                      "the code changed less than half a clock before the comparator fired");
            decision = offset_na - int'(code) * STEP_NA > 0;
            #1 cmp = decision;
        end
    end

    // CMP_EN AT EVERY RISING EDGE
    // CMP_EN is known, never high with TRIM_DONE, and low once SYNC + 1 edges have sampled EN low.
    int low_edges = 0;

    // FINISHED CODES AT EVERY RISING EDGE
    // A code shown with TRIM_DONE high that differs from the last such code is a new result. It
    // may appear only at the second edge after CMP_EN fell, when CMP_EN has been low at three
    // edges, and only from a search whose comparator fired at every decision.
    logic [5:0] finished_code    = 6'd0;
    bit         dead_decision    = 1'b0;
    int         cmp_en_low_edges = 0;

    always @(negedge clock)
        if (reset_n === 1'b1 && cmp_en === 1'b1 && receiver_enable !== 1'b1)
            dead_decision = 1'b1;

    always @(posedge clock) begin
        low_edges = receiver_enable === 1'b1 ? 0 : low_edges + 1;
        #1;
        if (reset_n === 1'b1) begin
            check(current, !$isunknown(cmp_en), "CMP_EN is unknown at a rising edge");
            check(current, !(cmp_en === 1'b1 && done === 1'b1), "CMP_EN is high with TRIM_DONE");
            if (low_edges > SYNC)
                check(current, cmp_en === 1'b0, "CMP_EN is high after the abort");

            cmp_en_low_edges = cmp_en === 1'b1 ? 0 : cmp_en_low_edges + 1;

            // A search starts where CMP_EN is high with the MSB trial alone
            if (cmp_en === 1'b1 && code === 6'b100000)
                dead_decision = 1'b0;
            if (done === 1'b1 && code !== finished_code) begin
                check(current, cmp_en_low_edges == 3,
                      "a new code was marked finished other than two edges after CMP_EN fell");
                check(current, !dead_decision, "a code decided with EN low was marked finished");
                finished_code = code;
            end
        end
    end

    // EXPECTED CODES
    // The search leaves the residual within one step above zero, k * step < offset <= (k + 1) * step,
    // and stops at the ends of the code range.
    function automatic int final_code(input int offset);
        int k;
        if (offset <= 0)
            return 0;
        k = (offset - 1) / STEP_NA;
        return k > 63 ? 63 : k;
    endfunction

    // Before decision j the bits above the trial hold their final values and the trial bit is set.
    function automatic logic [5:0] trial_code(input int final_value, input int j);
        int upper_mask;
        upper_mask = ~((1 << (6 - j)) - 1) & 6'h3f;
        return 6'((final_value & upper_mask) | (1 << (5 - j)));
    endfunction

    // The code after j decisions when only the first made ones were taken with EN high. Every later
    // decision repeats the comparator's held output.
    function automatic logic [5:0] search_code(input int final_value, input int made, input bit held,
                                               input int j);
        logic [5:0] value;
        value = 6'd0;
        for (int i = 0; i < j; i++)
            value[5 - i] = i < made ? final_value[5 - i] : held;
        if (j < 6)
            value[5 - j] = 1'b1;
        return value;
    endfunction

    // EDGES
    function automatic real edge_time(input int k);
        return FIRST_EDGE + k * PERIOD;
    endfunction

    // The first rising edge at least 40 ns ahead
    function automatic int next_edge();
        return int'($ceil(($realtime + 40.0 - FIRST_EDGE) / PERIOD));
    endfunction

    // The first edge ahead that may sample a TRIM_EN and start a search one edge later
    function automatic int ready_edge();
        int k;
        k = next_edge();
        return k < earliest_start - 1 ? earliest_start - 1 : k;
    endfunction

    task automatic wait_until(input real t);
        if (t > $realtime)
            #(t - $realtime);
    endtask

    task automatic expect_at(input string name, input int k, input logic [5:0] want_code,
                             input logic want_done, input logic want_cmp_en);
        if (edge_time(k) + 1.0 < $realtime)
            $fatal(1, "%s: edge %0d is already past", name, k);
        wait_until(edge_time(k) + 1.0);
        check(name, code === want_code && done === want_done && cmp_en === want_cmp_en,
              $sformatf("edge %0d: code %0d done %b CMP_EN %b, expected code %0d done %b CMP_EN %b",
                        k, code, done, cmp_en, want_code, want_done, want_cmp_en));
    endtask

    task automatic expect_trial(input string name, input int k, input logic [5:0] want_code);
        expect_at(name, k, want_code, 1'b0, 1'b1);
    endtask

    // The result shows from the LSB edge with TRIM_DONE low until the commit
    task automatic expect_pending(input string name, input int k, input logic [5:0] want_code);
        expect_at(name, k, want_code, 1'b0, 1'b0);
    endtask

    task automatic expect_held(input string name, input int first, input int last);
        for (int k = first; k <= last; k++)
            expect_at(name, k, held_code, held_done, 1'b0);
    endtask

    task automatic expect_search(input string name, input int start, input int offset);
        int final_value;
        final_value = final_code(offset);
        for (int j = 0; j < 6; j++)
            expect_trial(name, start + j, trial_code(final_value, j));
        for (int k = start + 6; k < start + COMMIT; k++)
            expect_pending(name, k, 6'(final_value));
        expect_at(name, start + COMMIT, 6'(final_value), 1'b1, 1'b0);
        held_code = 6'(final_value);
        held_done = 1'b1;
    endtask

    // EN
    // EN changes 30 ns before edge k, the first edge that samples its new level.
    task automatic raise_enable(output int k);
        k = next_edge();
        wait_until(edge_time(k) - 30.0);
        receiver_enable = 1'b1;
        earliest_start = k + SYNC + WAIT;
    endtask

    task automatic drop_enable(output int k);
        k = next_edge();
        wait_until(edge_time(k) - 30.0);
        receiver_enable = 1'b0;
    endtask

    // SEARCHES
    // A case begins with TRIM_EN rising 30 ns before edge k, which samples it, so that nothing
    // moves yet at edge k. After RST_N or EN rose, it first waits for the restart.
    task automatic start_case(input string name, input int offset, output int k);
        int first;
        begin_case(name);
        first = next_edge();
        k = ready_edge();
        offset_na = offset;
        expect_held(name, first, k - 1);
        wait_until(edge_time(k) - 30.0);
        trim_enable = 1'b1;
        expect_held(name, k, k);
    endtask

    // The code holds over edges first to last, with TRIM_EN high, and after TRIM_EN falls.
    task automatic end_case(input string name, input int first, input int last);
        expect_held(name, first, last);
        wait_until(edge_time(last + 1) - 30.0);
        trim_enable = 1'b0;
        expect_held(name, last + 1, last + 2);
    endtask

    task automatic search(input string name, input int offset);
        int k;
        start_case(name, offset, k);
        expect_search(name, k + 1, offset);
        end_case(name, k + COMMIT + 1, k + COMMIT + 1);
    endtask

    task automatic assert_reset(input string name);
        reset_n = 1'b0;
        #1 check(name, code === 6'd0 && done === 1'b0 && cmp_en === 1'b0,
                 "RST_N did not clear the outputs at once");
        held_code = 6'd0;
        held_done = 1'b0;
    endtask

    task automatic reset_pulse(input string name);
        int k;
        begin_case(name);
        k = next_edge();
        wait_until(edge_time(k) + 20.0);
        assert_reset(name);
        expect_held(name, k + 1, k + 2);
        wait_until(edge_time(k + 2) + 30.0);
        reset_n = 1'b1;
        earliest_start = k + 3 + SYNC + WAIT;
        expect_held(name, k + 3, k + 5);
    endtask

    // RST_N falls after three decisions and rises three clocks later. Nothing starts if TRIM_EN
    // has fallen by then; TRIM_EN held high through it starts one search once the restart wait
    // has passed, since a high TRIM_EN starts a search.
    task automatic reset_during_search(input string name, input int offset, input bit hold_enable);
        int k;
        start_case(name, offset, k);
        for (int j = 0; j < 3; j++)
            expect_trial(name, k + 1 + j, trial_code(final_code(offset), j));
        wait_until(edge_time(k + 3) + 20.0);
        assert_reset(name);
        if (!hold_enable) begin
            wait_until(edge_time(k + 4) - 30.0);
            trim_enable = 1'b0;
        end
        expect_held(name, k + 4, k + 6);
        wait_until(edge_time(k + 6) + 30.0);
        reset_n = 1'b1;
        earliest_start = k + 7 + SYNC + WAIT;
        if (!hold_enable) begin
            expect_held(name, k + 7, k + 10);
            return;
        end
        expect_held(name, k + 7, earliest_start - 1);
        expect_search(name, earliest_start, offset);
        end_case(name, earliest_start + COMMIT, earliest_start + COMMIT + 6);
    endtask

    // EN falls lead ns before edge start + bits, the first edge that samples it low, and the abort
    // takes effect SYNC edges later. The result is kept only if the commit at edge start + COMMIT
    // comes before the abort, which needs EN high at the LSB edge and so at every decision. With a
    // glitch, EN returns after glitch ns, before the next falling edge, and no decision is lost.
    // TRIM_EN held high through it starts one fresh search once the restart wait has passed.
    task automatic abort_search(input string name, input int offset, input int bits, input real lead,
                                input real glitch, input bit hold_enable);
        int  k;
        int  start;
        int  low_edge;
        int  made;
        int  final_value;
        int  back;
        bit  held;
        start_case(name, offset, k);
        start = k + 1;
        low_edge = start + bits;
        final_value = final_code(offset);
        if (glitch > 0.0)
            made = 6;
        else
            made = lead < PERIOD / 2 ? bits : bits - 1;
        if (made < 0)
            made = 0;
        if (made > 6)
            made = 6;
        fork
            begin
                wait_until(edge_time(low_edge) - lead);
                held = cmp;
                receiver_enable = 1'b0;
                if (!hold_enable)
                    trim_enable = 1'b0;
                if (glitch > 0.0) begin
                    #(glitch) receiver_enable = 1'b1;
                    earliest_start = low_edge + 1 + SYNC + WAIT;
                end
            end
            for (int m = start; m < low_edge + SYNC + 3; m++) begin
                wait_until(edge_time(m));
                if (m >= low_edge + SYNC || m - start > COMMIT)
                    expect_held(name, m, m);
                else if (m - start < 6)
                    expect_trial(name, m, search_code(final_value, made, held, m - start));
                else if (m - start < COMMIT)
                    expect_pending(name, m, search_code(final_value, made, held, 6));
                else begin
                    held_code = search_code(final_value, made, held, 6);
                    held_done = 1'b1;
                    expect_held(name, m, m);
                end
            end
        join

        if (glitch == 0.0) begin
            raise_enable(back);
            expect_held(name, back, back + 2);
        end
        if (hold_enable) begin
            expect_held(name, next_edge(), earliest_start - 1);
            expect_search(name, earliest_start, offset);
            end_case(name, earliest_start + COMMIT, earliest_start + COMMIT + 1);
        end
    endtask

    // TRIM_EN falls and rises again during a search, and a fresh search starts from the top bit
    // at edge k + 6 + late, where edge k sampled the first rise. With late 2 and 3 that edge lies
    // in the commit window, and the first search's result is dropped. With abort, EN falls 30 ns
    // before the fresh search's edge 3, and the code returns to the one finished before the case.
    task automatic restart_search(input string name, input int late, input bit abort);
        int k;
        int restart;
        int back;
        int previous;
        int offset;
        bit held;
        previous = 21000;
        offset = abort ? 10100 : 6100;
        start_case(name, previous, k);
        restart = k + 6 + late;
        fork
            begin
                wait_until(edge_time(k + 3 + late) - 30.0);
                trim_enable = 1'b0;
                wait_until(edge_time(restart - 1) - 30.0);
                trim_enable = 1'b1;
                offset_na = offset;
                if (abort) begin
                    wait_until(edge_time(restart + 3) - 30.0);
                    held = cmp;
                    receiver_enable = 1'b0;
                    trim_enable = 1'b0;
                end
            end
            begin
                for (int j = 0; j < 5 + late; j++)
                    if (j < 6)
                        expect_trial(name, k + 1 + j, trial_code(final_code(previous), j));
                    else
                        expect_pending(name, k + 1 + j, 6'(final_code(previous)));
                if (abort)
                    for (int j = 0; j < 3; j++)
                        expect_trial(name, restart + j, trial_code(final_code(offset), j));
                else
                    expect_search(name, restart, offset);
            end
        join

        if (!abort) begin
            end_case(name, restart + COMMIT, restart + COMMIT + 1);
            return;
        end
        for (int j = 3; j < 3 + SYNC; j++)
            expect_trial(name, restart + j, search_code(final_code(offset), 3, held, j));
        expect_held(name, restart + 3 + SYNC, restart + 5 + SYNC);
        raise_enable(back);
        expect_held(name, back, back + 2);
    endtask

    // TRIM_EN rises delay periods after EN, 30 ns before edge back + delay, and falls one period
    // later as a pulse or stays high. It counts only if sampled at edge back + SYNC + WAIT - 1 or
    // later.
    task automatic enable_after_en(input string name, input int offset, input int delay, input bit pulse);
        int low;
        int back;
        int start;
        begin_case(name);
        drop_enable(low);
        expect_held(name, low, low + 3);
        raise_enable(back);
        offset_na = offset;
        fork
            begin
                wait_until(edge_time(back + delay) - 30.0);
                trim_enable = 1'b1;
                if (pulse) begin
                    #(PERIOD) trim_enable = 1'b0;
                end
            end
        join_none
        start = back + delay + 1;
        if (start < earliest_start)
            start = pulse ? -1 : earliest_start;
        if (start < 0) begin
            expect_held(name, back, earliest_start + COMMIT + 2);
            return;
        end
        expect_held(name, back, start - 1);
        expect_search(name, start, offset);
        if (pulse)
            expect_held(name, start + COMMIT + 1, start + COMMIT + 3);
        else
            end_case(name, start + COMMIT + 1, start + COMMIT + 1);
    endtask

    // CASES
    int fractions[6]   = '{1, 100, 200, 300, 399, 400};
    int below[5]       = '{0, -1, -400, -4000, -100000};
    int above[5]       = '{25601, 25800, 26000, 40000, 1000000};
    int skews_ps[9]    = '{-5000, -100, -10, -1, 0, 1, 10, 100, 5000};
    int delays_held[6] = '{1, 5, 9, 10, 11, 12};
    int delays_pulse[5] = '{1, 5, 9, 10, 11};

    initial begin
        int k;
        int m;
        int start;
        int offset;
        int previous;
        string name;

        // Power-up: RST_N low over two rising edges, then no search without TRIM_EN
        begin_case("power-up");
        wait_until(edge_time(1) + 30.0);
        reset_n = 1'b1;
        earliest_start = 2 + SYNC + WAIT;
        expect_held("power-up", 2, 5);

        // Every code, at several points within its step and at its upper end
        for (int c = 0; c < 64; c++)
            foreach (fractions[i])
                search($sformatf("offset %0d nA", c * STEP_NA + fractions[i]), c * STEP_NA + fractions[i]);

        // Beyond both ends of the DAC
        foreach (below[i])
            search($sformatf("offset %0d nA, below the range", below[i]), below[i]);
        foreach (above[i])
            search($sformatf("offset %0d nA, above the range", above[i]), above[i]);

        // A second TRIM_EN after TRIM_DONE runs a fresh search from the top bit
        search("second TRIM_EN, first search", 4200);
        search("second TRIM_EN, second search", 20150);
        search("second TRIM_EN, third search", 4200);

        // TRIM_EN held high: exactly one search, then the code holds while the comparator toggles
        name = "TRIM_EN held high";
        start_case(name, 9900, k);
        expect_search(name, k + 1, 9900);
        for (int n = k + COMMIT + 1; n < k + 40; n++) begin
            wait_until(edge_time(n) - 30.0);
            offset_na = (n % 2) ? 0 : 30000;
            expect_held(name, n, n);
        end
        end_case(name, k + 40, k + 40);

        // TRIM_EN falls during a search, which runs on
        name = "TRIM_EN falls during a search";
        start_case(name, 13333, k);
        fork
            begin
                wait_until(edge_time(k + 3) - 30.0);
                trim_enable = 1'b0;
            end
            begin
                expect_search(name, k + 1, 13333);
                expect_held(name, k + COMMIT + 1, k + COMMIT + 3);
            end
        join

        // TRIM_EN falls and rises again during a search, at the last decision and at both edges of
        // the commit window, then EN aborts the fresh search after each of the last three
        restart_search("TRIM_EN again during a search", 0, 1'b0);
        restart_search("TRIM_EN again at the last decision", 1, 1'b0);
        restart_search("TRIM_EN again one edge after the last decision", 2, 1'b0);
        restart_search("TRIM_EN again at the commit edge", 3, 1'b0);
        restart_search("EN falls after a restart at the last decision", 1, 1'b1);
        restart_search("EN falls after a restart one edge after the last decision", 2, 1'b1);
        restart_search("EN falls after a restart at the commit edge", 3, 1'b1);

        // RST_N during a search, with TRIM_EN low by the time it rises and with TRIM_EN held high
        reset_during_search("RST_N during a search", 17777, 1'b0);
        search("search after RST_N", 17777);
        reset_during_search("RST_N with TRIM_EN held high", 2500, 1'b1);

        // RST_N while the code is held
        search("held code before RST_N", 24100);
        reset_pulse("RST_N on a held code");

        // TRIM_EN rising at or near a clock edge: edge k samples it when it rises before, edge k + 1
        // when after, and either when together. Exactly one search follows.
        foreach (skews_ps[i]) begin
            name = $sformatf("TRIM_EN %0d ps from a clock edge", skews_ps[i]);
            begin_case(name);
            offset = (7 + 9 * i) * STEP_NA + 150;
            offset_na = offset;
            k = ready_edge() + 1;
            fork
                begin
                    wait_until(edge_time(k) + skews_ps[i] / 1000.0);
                    trim_enable = 1'b1;
                end
                begin
                    expect_held(name, k, k);
                    if (skews_ps[i] < 0)
                        start = k + 1;
                    else if (skews_ps[i] > 0)
                        start = k + 2;
                    else begin
                        wait_until(edge_time(k + 1) + 1.0);
                        start = (code === 6'b100000 && done === 1'b0) ? k + 1 : k + 2;
                        $display("%s: the search started at edge k + %0d", name, start - k);
                    end
                    expect_held(name, k + 1, start - 1);
                end
            join
            expect_search(name, start, offset);
            end_case(name, start + COMMIT + 1, start + COMMIT + 3);
        end

        // EN falls during the first searches after RST_N: the code returns to 0 with TRIM_DONE low
        reset_pulse("RST_N before searches that EN aborts");
        abort_search("EN falls at bit 2 after RST_N", 14100, 2, 30.0, 0.0, 1'b0);
        abort_search("EN falls at bit 4 after RST_N", 9500, 4, 70.0, 0.0, 1'b0);

        // EN falls during a search at each bit, 30 ns before a rising edge and 70 ns before it,
        // ahead of the falling edge at which the comparator would fire. The code returns to the last
        // finished one, with TRIM_DONE high, unless the commit comes before the abort.
        search("finished code before EN falls", 22300);
        for (int bits = 0; bits <= 7; bits++) begin
            abort_search($sformatf("EN falls 30 ns before edge %0d of a search", bits),
                         (9 + 6 * bits) * STEP_NA + 250, bits, 30.0, 0.0, 1'b0);
            abort_search($sformatf("EN falls 70 ns before edge %0d of a search", bits),
                         (60 - 7 * bits) * STEP_NA + 50, bits, 70.0, 0.0, 1'b0);
        end

        // EN falls 2 ns before and 2 ns after every half period from 4 to 8 periods into a search.
        // Sampled low at the LSB edge or earlier, it drops the result and the code returns to the
        // last finished one. Falling later, it comes after the last decision, and the result is
        // kept at edge 8. The comparator's latch settles 1 ns after its falling edge, so EN keeps
        // 2 ns away from the edges.
        search("finished code before EN falls late in a search", 23500);
        for (int half = 8; half <= 16; half++) begin
            abort_search($sformatf("EN falls 2 ns before %0.1f periods into a search", half / 2.0),
                         (3 + 7 * (half - 8)) * STEP_NA + 150, (half + 1) / 2,
                         half % 2 ? 52.0 : 2.0, 0.0, 1'b0);
            abort_search($sformatf("EN falls 2 ns after %0.1f periods into a search", half / 2.0),
                         (6 + 7 * (half - 8)) * STEP_NA + 350, half / 2 + 1,
                         half % 2 ? 48.0 : 98.0, 0.0, 1'b0);
        end

        // TRIM_EN held high through EN low: the search aborts and a fresh one follows the wait
        abort_search("TRIM_EN held high through an abort", 3900, 3, 30.0, 0.0, 1'b1);

        // EN falling on a held code leaves it, and TRIM_EN while EN is low is ignored
        search("held code before EN falls", 18700);
        name = "EN falls on a held code";
        begin_case(name);
        drop_enable(m);
        expect_held(name, m, m + 5);

        name = "TRIM_EN pulsed while EN is low";
        begin_case(name);
        offset_na = 5100;
        fork
            begin
                wait_until(edge_time(m + 6) - 30.0);
                trim_enable = 1'b1;
                wait_until(edge_time(m + 7) - 30.0);
                trim_enable = 1'b0;
                wait_until(edge_time(m + 9) - 30.0);
                trim_enable = 1'b1;
                wait_until(edge_time(m + 14) - 30.0);
                trim_enable = 1'b0;
            end
            expect_held(name, m + 6, m + 16);
        join
        raise_enable(k);
        expect_held(name, k, earliest_start + COMMIT + 2);

        // TRIM_EN soon after EN rises: no search before the wait ends, and one after it if held
        foreach (delays_held[i])
            enable_after_en($sformatf("TRIM_EN held high %0d periods after EN", delays_held[i]),
                            (12 + 5 * i) * STEP_NA + 300, delays_held[i], 1'b0);
        foreach (delays_pulse[i])
            enable_after_en($sformatf("TRIM_EN pulsed %0d periods after EN", delays_pulse[i]),
                            (50 - 5 * i) * STEP_NA + 300, delays_pulse[i], 1'b1);

        // EN low for 30 ns between edges during a search, before and after the falling edge
        name = "EN low within a period during a search";
        start_case(name, 15500, k);
        fork
            begin
                wait_until(edge_time(k + 3) + 10.0);
                receiver_enable = 1'b0;
                #30 receiver_enable = 1'b1;
                wait_until(edge_time(k + 5) + 60.0);
                receiver_enable = 1'b0;
                #30 receiver_enable = 1'b1;
            end
            expect_search(name, k + 1, 15500);
        join
        end_case(name, k + COMMIT + 1, k + COMMIT + 3);

        // EN low for 40 ns over a rising edge: that edge samples it, the search aborts and a held
        // TRIM_EN starts one search after a fresh wait
        abort_search("EN low for 40 ns over edge 3 of a search", 7300, 3, 20.0, 40.0, 1'b1);

        // EN high for 30 ns while EN is low, between edges and over an edge, with TRIM_EN high
        name = "EN high within a period while EN is low";
        begin_case(name);
        drop_enable(m);
        offset_na = 19900;
        fork
            begin
                wait_until(edge_time(m + 3) - 30.0);
                trim_enable = 1'b1;
                wait_until(edge_time(m + 5) + 10.0);
                receiver_enable = 1'b1;
                #30 receiver_enable = 1'b0;
                wait_until(edge_time(m + 8) - 20.0);
                receiver_enable = 1'b1;
                #40 receiver_enable = 1'b0;
            end
            expect_held(name, m, m + 8 + SYNC + WAIT + COMMIT);
        join
        wait_until(edge_time(m + 8 + SYNC + WAIT + COMMIT + 1) - 30.0);
        trim_enable = 1'b0;
        raise_enable(k);
        search("search after EN returns", 19900);

        $display("logic bench: %0d checks in %0d cases, %0d failed", checks, cases, failures);
        finished = 1'b1;
    end

endmodule
