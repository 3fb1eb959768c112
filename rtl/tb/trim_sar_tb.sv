// Top of the trim search's logic bench and reset test.
`timescale 1ns / 1ps

module trim_sar_tb;

    int bench_failures;
    int reset_failures;
    int unknown_outputs;
    bit bench_finished;
    bit reset_finished;

    trim_sar_bench bench (
        .failures(bench_failures),
        .finished(bench_finished)
    );

    trim_sar_reset_test reset_test (
        .failures       (reset_failures),
        .unknown_outputs(unknown_outputs),
        .finished       (reset_finished)
    );

    initial begin
        wait (bench_finished && reset_finished);
        $display("failures = %0d", bench_failures + reset_failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // A bench that hangs must not pass by printing nothing
    initial begin
        #5ms;
        $fatal(1, "the logic bench did not finish within 5 ms");
    end

endmodule
