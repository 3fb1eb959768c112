// Six-bit sign search of the offset DAC code, one bit a TRIM_CLK.
`timescale 1ns / 1ps

module trim_sar (
    input  logic       TRIM_CLK,
    input  logic       RST_N,
    input  logic       TRIM_EN,
    input  logic       CMP,        // comparator, 1 when OUTP > OUTN
    output logic       TRIM_DONE,
    output logic [5:0] TRIM_CODE
);

    logic       enable_sampled;
    logic       enable_last;
    logic       busy;
    logic [2:0] bit_index;

    // TRIM_EN is asynchronous to TRIM_CLK. It is sampled into one register first, so that an edge
    // that coincides with a clock edge cannot be seen as high by one register and low by another
    // and the start be lost. One stage resolves within the 100 ns clock period.
    wire start = enable_sampled && !enable_last;

    always_ff @(posedge TRIM_CLK or negedge RST_N) begin
        if (!RST_N) begin
            enable_sampled <= 1'b0;
            enable_last    <= 1'b0;
            busy           <= 1'b0;
            bit_index      <= 3'd5;
            TRIM_DONE      <= 1'b0;
            TRIM_CODE      <= 6'd0;
        end else begin
            enable_sampled <= TRIM_EN;
            enable_last    <= enable_sampled;

            // START FROM THE MSB TRIAL
            if (start) begin
                busy      <= 1'b1;
                bit_index <= 3'd5;
                TRIM_DONE <= 1'b0;
                TRIM_CODE <= 6'b100000;

            // KEEP OR CLEAR, THEN NEXT TRIAL
            // OUTP above OUTN means too little current is sunk from INN, so the trial bit stays.
            end else if (busy) begin
                if (!CMP)
                    TRIM_CODE[bit_index] <= 1'b0;
                if (bit_index == 3'd0) begin
                    busy      <= 1'b0;
                    TRIM_DONE <= 1'b1;
                end else begin
                    TRIM_CODE[bit_index - 3'd1] <= 1'b1;
                    bit_index <= bit_index - 3'd1;
                end
            end
        end
    end

endmodule
