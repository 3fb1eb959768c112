// Six-bit sign search of the offset DAC code, one bit a TRIM_CLK.
`timescale 1ns / 1ps

module trim_sar (
    input  logic       TRIM_CLK,
    input  logic       RST_N,
    input  logic       TRIM_EN,
    input  logic       CMP,        // comparator, 1 when OUTP > OUTN
    input  logic       EN,
    output logic       TRIM_DONE,
    output logic       CMP_EN,
    output logic [5:0] TRIM_CODE
);

    localparam int WAIT = 10;  // clocks, the 1 us restart of the cores at 10 MHz

    logic       en_first;
    logic       en_synced;
    logic [3:0] wait_count;
    logic       ready;
    logic       enable_sampled;
    logic       enable_last;
    logic       busy;
    logic [2:0] bit_index;
    logic [1:0] commit_wait;
    logic [5:0] decided;
    logic [5:0] kept_code;
    logic       kept_done;

    // TRIM_EN is asynchronous to TRIM_CLK. It is sampled into one register first, so that an edge
    // that coincides with a clock edge cannot be seen as high by one register and low by another
    // and the start be lost. One stage resolves within the 100 ns clock period.
    wire enable_ready = enable_sampled && ready;
    wire start = enable_ready && !enable_last;

    assign CMP_EN = busy;

    // EN SYNCHRONISER AND RESTART WAIT
    // The logic reads EN only from the second register. TRIM_EN counts only once that register has
    // been high for WAIT clocks, so that no search runs on a chain that is still starting.
    always_ff @(posedge TRIM_CLK or negedge RST_N) begin
        if (!RST_N) begin
            en_first   <= 1'b0;
            en_synced  <= 1'b0;
            wait_count <= 4'd0;
            ready      <= 1'b0;
        end else begin
            en_first  <= EN;
            en_synced <= en_first;
            if (!en_synced) begin
                wait_count <= 4'd0;
                ready      <= 1'b0;
            end else if (wait_count == 4'(WAIT - 1))
                ready <= 1'b1;
            else
                wait_count <= wait_count + 4'd1;
        end
    end

    // DECISION ON THE TRIAL BIT
    // OUTP above OUTN means too little current is sunk from INN, so the trial bit stays.
    always_comb begin
        decided = TRIM_CODE;
        if (!CMP)
            decided[bit_index] = 1'b0;
    end

    always_ff @(posedge TRIM_CLK or negedge RST_N) begin
        if (!RST_N) begin
            enable_sampled <= 1'b0;
            enable_last    <= 1'b0;
            busy           <= 1'b0;
            bit_index      <= 3'd5;
            commit_wait    <= 2'd0;
            kept_code      <= 6'd0;
            kept_done      <= 1'b0;
            TRIM_DONE      <= 1'b0;
            TRIM_CODE      <= 6'd0;
        end else begin
            enable_sampled <= TRIM_EN;
            enable_last    <= enable_ready;

            // ABORT TO THE LAST FINISHED CODE
            if (!en_synced) begin
                busy        <= 1'b0;
                commit_wait <= 2'd0;
                TRIM_DONE   <= kept_done;
                TRIM_CODE   <= kept_code;

            // START FROM THE MSB TRIAL
            // A start while a result waits for its commit drops that result, as a start during a
            // search drops the search.
            end else if (start) begin
                busy        <= 1'b1;
                commit_wait <= 2'd0;
                bit_index   <= 3'd5;
                TRIM_DONE   <= 1'b0;
                TRIM_CODE   <= 6'b100000;

            // KEEP OR CLEAR, THEN NEXT TRIAL
            end else if (busy) begin
                TRIM_CODE <= decided;
                if (bit_index == 3'd0) begin
                    busy        <= 1'b0;
                    commit_wait <= 2'd2;
                end else begin
                    TRIM_CODE[bit_index - 3'd1] <= 1'b1;
                    bit_index <= bit_index - 3'd1;
                end

            // COMMIT TWO EDGES AFTER THE LSB
            // EN stops the comparator at once but reaches the abort two edges after it is sampled.
            // The result therefore waits two edges, so that EN sampled low at the LSB edge or
            // earlier aborts the search before its code is kept.
            end else if (commit_wait != 2'd0) begin
                commit_wait <= commit_wait - 2'd1;
                if (commit_wait == 2'd1) begin
                    kept_code <= TRIM_CODE;
                    kept_done <= 1'b1;
                    TRIM_DONE <= 1'b1;
                end
            end
        end
    end

endmodule
