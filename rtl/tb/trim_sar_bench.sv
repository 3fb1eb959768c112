// Self-checking bench of the trim search against a behavioural chain offset and comparator.
`timescale 1ns / 1ps

module trim_sar_bench (
    output int failures,
    output bit finished
);

    localparam real PERIOD     = 100.0;  // ns, 10 MHz
    localparam real FIRST_EDGE = 50.0;   // ns, rising edge 0
    localparam int  STEP_NA    = 400;    // one DAC step at the input

    logic       clock   = 1'b0;
    logic       reset_n = 1'b0;
    logic       enable  = 1'b0;
    logic       cmp     = 1'b0;
    logic       done;
    logic [5:0] code;

    int  offset_na = 0;     // chain offset at the input, before the DAC
    int  checks    = 0;
    int  cases     = 0;

    // Outputs expected while no search runs
    logic [5:0] held_code = 6'd0;
    logic       held_done = 1'b0;

    trim_sar dut (
        .TRIM_CLK (clock),
        .RST_N    (reset_n),
        .TRIM_EN  (enable),
        .CMP      (cmp),
        .TRIM_DONE(done),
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

    // COMPARATOR
    // The StrongARM fires on the falling edge of TRIM_CLK and its latch holds the decision until
    // the next falling edge. CMP is 1 when OUTP > OUTN, that is while the DAC sinks less than the
    // offset; a residual of exactly zero reads as 0.
    real last_rise        = -1.0;
    real last_output_change = -1.0;

    always @(posedge clock) last_rise = $realtime;

    always @(code or done)
        if (reset_n === 1'b1) begin
            check("timing", $realtime == last_rise, "an output moved away from a TRIM_CLK rising edge");
            last_output_change = $realtime;
        end

    always @(negedge clock) begin
        bit decision;
        if (reset_n === 1'b1 && last_output_change >= 0.0)
            check("timing", $realtime - last_output_change >= PERIOD / 2 - 0.001,
                  "the code changed less than half a clock before the comparator fired");
        decision = offset_na - int'(code) * STEP_NA > 0;
        #1 cmp = decision;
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

    // EDGES
    function automatic real edge_time(input int k);
        return FIRST_EDGE + k * PERIOD;
    endfunction

    // The first rising edge at least 40 ns ahead
    function automatic int next_edge();
        return int'($ceil(($realtime + 40.0 - FIRST_EDGE) / PERIOD));
    endfunction

    task automatic wait_until(input real t);
        if (t > $realtime)
            #(t - $realtime);
    endtask

    task automatic expect_at(input string name, input int k, input logic [5:0] want_code,
                             input logic want_done);
        if (edge_time(k) + 1.0 < $realtime)
            $fatal(1, "%s: edge %0d is already past", name, k);
        wait_until(edge_time(k) + 1.0);
        check(name, code === want_code && done === want_done,
              $sformatf("edge %0d: code %0d done %b, expected code %0d done %b",
                        k, code, done, want_code, want_done));
    endtask

    task automatic expect_held(input string name, input int first, input int last);
        for (int k = first; k <= last; k++)
            expect_at(name, k, held_code, held_done);
    endtask

    task automatic expect_search(input string name, input int start, input int offset);
        int final_value;
        final_value = final_code(offset);
        for (int j = 0; j < 6; j++)
            expect_at(name, start + j, trial_code(final_value, j), 1'b0);
        expect_at(name, start + 6, 6'(final_value), 1'b1);
        held_code = 6'(final_value);
        held_done = 1'b1;
    endtask

    // SEARCHES
    // A case begins with TRIM_EN rising 30 ns before edge k, which samples it, so that nothing
    // moves yet at edge k.
    task automatic start_case(input string name, input int offset, output int k);
        cases++;
        k = next_edge();
        offset_na = offset;
        wait_until(edge_time(k) - 30.0);
        enable = 1'b1;
        expect_held(name, k, k);
    endtask

    // The code holds over edges first to last, with TRIM_EN high, and after TRIM_EN falls.
    task automatic end_case(input string name, input int first, input int last);
        expect_held(name, first, last);
        wait_until(edge_time(last + 1) - 30.0);
        enable = 1'b0;
        expect_held(name, last + 1, last + 2);
    endtask

    task automatic search(input string name, input int offset);
        int k;
        start_case(name, offset, k);
        expect_search(name, k + 1, offset);
        end_case(name, k + 7, k + 7);
    endtask

    task automatic assert_reset(input string name);
        reset_n = 1'b0;
        #1 check(name, code === 6'd0 && done === 1'b0, "RST_N did not clear the outputs at once");
        held_code = 6'd0;
        held_done = 1'b0;
    endtask

    task automatic reset_pulse(input string name);
        int k;
        cases++;
        k = next_edge();
        wait_until(edge_time(k) + 20.0);
        assert_reset(name);
        expect_held(name, k + 1, k + 2);
        wait_until(edge_time(k + 2) + 30.0);
        reset_n = 1'b1;
        expect_held(name, k + 3, k + 5);
    endtask

    // RST_N falls after three decisions and rises three clocks later. Nothing starts if TRIM_EN
    // has fallen by then; TRIM_EN held high through it starts one search, since a high TRIM_EN
    // starts a search.
    task automatic reset_during_search(input string name, input int offset, input bit hold_enable);
        int k;
        start_case(name, offset, k);
        for (int j = 0; j < 3; j++)
            expect_at(name, k + 1 + j, trial_code(final_code(offset), j), 1'b0);
        wait_until(edge_time(k + 3) + 20.0);
        assert_reset(name);
        if (!hold_enable) begin
            wait_until(edge_time(k + 4) - 30.0);
            enable = 1'b0;
        end
        expect_held(name, k + 4, k + 6);
        wait_until(edge_time(k + 6) + 30.0);
        reset_n = 1'b1;
        expect_held(name, k + 7, k + 7);
        if (!hold_enable) begin
            expect_held(name, k + 8, k + 10);
            return;
        end
        expect_search(name, k + 8, offset);
        end_case(name, k + 14, k + 20);
    endtask

    // CASES
    int fractions[6]  = '{1, 100, 200, 300, 399, 400};
    int below[5]      = '{0, -1, -400, -4000, -100000};
    int above[5]      = '{25601, 25800, 26000, 40000, 1000000};
    int skews_ps[9]   = '{-5000, -100, -10, -1, 0, 1, 10, 100, 5000};

    initial begin
        int k;
        int start;
        int offset;
        int previous;
        string name;

        // Power-up: RST_N low over two rising edges, then no search without TRIM_EN
        cases++;
        wait_until(edge_time(1) + 30.0);
        reset_n = 1'b1;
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
        for (int m = k + 7; m < k + 40; m++) begin
            wait_until(edge_time(m) - 30.0);
            offset_na = (m % 2) ? 0 : 30000;
            expect_held(name, m, m);
        end
        end_case(name, k + 40, k + 40);

        // TRIM_EN falls during a search, which runs on
        name = "TRIM_EN falls during a search";
        start_case(name, 13333, k);
        fork
            begin
                wait_until(edge_time(k + 3) - 30.0);
                enable = 1'b0;
            end
            begin
                expect_search(name, k + 1, 13333);
                expect_held(name, k + 7, k + 9);
            end
        join

        // TRIM_EN falls and rises during a search: a fresh search starts from the top bit. The
        // second rise is sampled at edge k + 5 in the first case and at edge k + 6, the first
        // search's last decision, in the second.
        for (int late = 0; late < 2; late++) begin
            name = late ? "TRIM_EN again at the last decision" : "TRIM_EN again during a search";
            previous = 21000;
            offset = 6100;
            start_case(name, previous, k);
            fork
                begin
                    wait_until(edge_time(k + 3 + late) - 30.0);
                    enable = 1'b0;
                    wait_until(edge_time(k + 5 + late) - 30.0);
                    enable = 1'b1;
                    offset_na = offset;
                end
                begin
                    for (int j = 0; j < 5 + late; j++)
                        expect_at(name, k + 1 + j, trial_code(final_code(previous), j), 1'b0);
                    expect_search(name, k + 6 + late, offset);
                end
            join
            end_case(name, k + 12 + late, k + 13 + late);
        end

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
            cases++;
            offset = (7 + 9 * i) * STEP_NA + 150;
            offset_na = offset;
            k = next_edge() + 1;
            fork
                begin
                    wait_until(edge_time(k) + skews_ps[i] / 1000.0);
                    enable = 1'b1;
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
            end_case(name, start + 7, start + 9);
        end

        $display("logic bench: %0d checks in %0d cases, %0d failed", checks, cases, failures);
        finished = 1'b1;
    end

endmodule
