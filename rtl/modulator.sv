`timescale 1ps/1fs

// Third-order MASH 1-1-1 on the whole word W = N.F (6 integer bits, 24 fraction bits). Three
// 24-bit accumulators run in cascade, each adding the one before it after its update, and the
// carries are combined as c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3, so the count is the integer
// part plus -3 to +4. A PRBS15 bit dithers the first accumulator while the word has a fraction.
module modulator (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        clear,
    input  logic [29:0] word,
    input  logic        dither,
    output logic [5:0]  n
);

    localparam logic [14:0] SEED = 15'h0001;

    logic [23:0] acc1;
    logic [23:0] acc2;
    logic [23:0] acc3;
    logic [24:0] sum1;
    logic [24:0] sum2;
    logic [24:0] sum3;
    logic        carry2_last;
    logic        carry3_last;
    logic        carry3_before;
    logic [14:0] prbs;
    logic        dither_bit;
    logic [5:0]  n_next;

    // A word with no fraction gets no dither, so N = 32.0 stays at 32 and never reaches 36.
    assign dither_bit = dither && (word[23:0] != '0) && prbs[14];

    // accumulators
    assign sum1 = {1'b0, acc1} + {1'b0, word[23:0]} + 25'(dither_bit);
    assign sum2 = {1'b0, acc2} + {1'b0, sum1[23:0]};
    assign sum3 = {1'b0, acc3} + {1'b0, sum2[23:0]};

    // noise cancellation, offset by 3 so the sum stays unsigned
    assign n_next = word[29:24] - 6'd3
                  + 6'(sum1[24])
                  + 6'(sum2[24]) + 6'(!carry2_last)
                  + 6'(sum3[24]) + 6'(carry3_before)
                  + (carry3_last ? 6'd0 : 6'd2);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            acc1 <= '0;
            acc2 <= '0;
            acc3 <= '0;
            carry2_last <= 1'b0;
            carry3_last <= 1'b0;
            carry3_before <= 1'b0;
            prbs <= SEED;
            n <= '0;
        end else if (clear) begin
            acc1 <= '0;
            acc2 <= '0;
            acc3 <= '0;
            carry2_last <= 1'b0;
            carry3_last <= 1'b0;
            carry3_before <= 1'b0;
            prbs <= SEED;
            n <= word[29:24];
        end else begin
            acc1 <= sum1[23:0];
            acc2 <= sum2[23:0];
            acc3 <= sum3[23:0];
            carry2_last <= sum2[24];
            carry3_last <= sum3[24];
            carry3_before <= carry3_last;
            prbs <= {prbs[13:0], prbs[14] ^ prbs[13]};
            n <= n_next;
        end
    end

endmodule
