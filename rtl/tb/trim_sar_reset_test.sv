// Reset test of the trim search from the unknown power-up state.
`timescale 1ns / 1ps

module trim_sar_reset_test (
    output int failures,
    output int unknown_outputs,
    output bit finished
);

    // Every input starts unknown, as at power-up
    logic       clock;
    logic       reset_n;
    logic       trim_enable;
    logic       receiver_enable;
    logic       cmp;
    logic       done;
    logic       cmp_en;
    logic [5:0] code;
    wire  [7:0] outputs = {cmp_en, done, code};

    bit         checking     = 1'b0;
    bit         in_reset     = 1'b0;
    bit         toggling     = 1'b0;
    bit         reset_failed = 1'b0;
    logic [7:0] ever_unknown = 8'd0;
    int         seed         = 20250;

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

    function automatic string output_name(input int b);
        if (b == 7)
            return "CMP_EN";
        if (b == 6)
            return "TRIM_DONE";
        return $sformatf("TRIM_CODE[%0d]", b);
    endfunction

    function automatic int count_unknown(input logic [7:0] bits);
        int count;
        count = 0;
        for (int b = 0; b < 8; b++)
            count += $isunknown(bits[b]);
        return count;
    endfunction

    // SAMPLING
    // Every output bit is looked at each nanosecond once RST_N has fallen.
    initial while (!finished) begin
        #1;
        if (checking) begin
            for (int b = 0; b < 8; b++)
                if (!ever_unknown[b] && $isunknown(outputs[b])) begin
                    ever_unknown[b] = 1'b1;
                    $display("UNKNOWN %s is %b at %0.0f ns", output_name(b), outputs[b], $realtime);
                end
            if (in_reset && !reset_failed && (code !== 6'd0 || done !== 1'b0 || cmp_en !== 1'b0)) begin
                reset_failed = 1'b1;
                failures++;
                $display("FAIL reset: code %b done %b CMP_EN %b while RST_N is low at %0.0f ns", code, done,
                         cmp_en, $realtime);
            end
        end
    end

    // INPUT TOGGLING
    initial while (!finished) begin
        #7;
        if (toggling)
            trim_enable = $random(seed);
    end

    initial while (!finished) begin
        #13;
        if (toggling)
            receiver_enable = $random(seed);
    end

    initial while (!finished) begin
        #11;
        if (toggling || !in_reset && checking)
            cmp = $random(seed);
    end

    // SEQUENCE
    initial begin
        // Power-up: nothing is known before RST_N falls
        #10;
        if (count_unknown(outputs) != 8) begin
            failures++;
            $display("FAIL reset: the outputs do not start unknown (%b %b %b)", cmp_en, done, code);
        end

        // RST_N falls with the clock, TRIM_EN, EN and CMP unknown
        #10 reset_n = 1'b0;
        in_reset = 1'b1;
        #1 checking = 1'b1;

        // The clock starts while TRIM_EN, EN and CMP stay unknown
        #179 clock = 1'b0;
        fork
            while (!finished)
                #50 clock = ~clock;
        join_none

        // TRIM_EN, EN and CMP toggle under the reset
        #400 toggling = 1'b1;
        #500 toggling = 1'b0;
        trim_enable = 1'b0;
        receiver_enable = 1'b0;

        // RST_N rises between clock edges with CMP still toggling, then EN
        #20 reset_n = 1'b1;
        in_reset = 1'b0;
        #230 receiver_enable = 1'b1;

        // One search on random decisions, once the restart wait has passed
        #350 trim_enable = 1'b1;
        #2000;
        if (done !== 1'b1) begin
            failures++;
            $display("FAIL reset: the search after the reset did not finish (code %b done %b)", code, done);
        end

        unknown_outputs = 0;
        for (int b = 0; b < 8; b++)
            unknown_outputs += ever_unknown[b];
        finished = 1'b1;
    end

endmodule
